"""Figures of the sampled filter output and of the amplifier waveforms."""

from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares


class MeasurementError(ValueError):
    pass


class RingFit(NamedTuple):
    f0: float
    q: float
    radius: float
    angle: float
    residual: float


def _samples(values, name, minimum):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a non-finite value")
    return array


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be positive, got {value}")
    return value


def _alternating(count):
    return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


# Damped ringing

def _ring_basis(radius, angle, count):
    n = np.arange(count)
    decay = radius ** n
    return np.column_stack([
        np.ones(count), _alternating(count),
        decay * np.cos(angle * n), decay * np.sin(angle * n)])


def _ring_start(samples):
    # Differencing two samples apart removes the offset and the fs/2 term, which leaves
    # a pure damped sinusoid for a second-order linear prediction.
    w = samples[2:] - samples[:-2]
    predictors = np.column_stack([w[1:-1], w[:-2]])
    (p1, p2), *_ = np.linalg.lstsq(predictors, w[2:], rcond=None)
    radius = np.sqrt(-p2) if p2 < 0 else 0.9
    cosine = np.clip(p1 / (2 * radius), -0.99, 0.99)
    return min(radius, 0.999), np.arccos(cosine)


def ring_fit(samples, fs, max_residual=0.05):
    y = _samples(samples, "ring samples", 12)
    fs = _positive(fs, "fs")

    def residual(params):
        basis = _ring_basis(*params, y.size)
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return basis @ coefficients - y

    start = _ring_start(y)
    fit = least_squares(residual, start, bounds=([1e-3, 1e-3], [1.5, np.pi - 1e-3]),
                        x_scale=[0.01, 0.01], xtol=1e-14, ftol=1e-14, gtol=1e-14,
                        max_nfev=2000)
    radius, angle = fit.x

    # Fit quality against the size of the ringing
    basis = _ring_basis(radius, angle, y.size)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    ringing = basis[:, 2:] @ coefficients[2:]
    scale = np.sqrt(np.mean(ringing ** 2))
    if scale == 0:
        raise MeasurementError("no ringing in the samples")
    relative = np.sqrt(np.mean(fit.fun ** 2)) / scale
    if relative > max_residual:
        raise MeasurementError(
            f"ringing fit residual {relative:.3g} of the ringing exceeds {max_residual}")
    if radius >= 1:
        raise MeasurementError(f"ringing does not decay (pole radius {radius:.6f})")

    sigma = -np.log(radius) * fs
    omega_damped = angle * fs
    omega_0 = np.hypot(omega_damped, sigma)
    return RingFit(float(omega_0 / (2 * np.pi)), float(omega_0 / (2 * sigma)),
                   float(radius), float(angle), float(relative))


# Input step

def step_index(samples, min_step=1e-3, max_other=0.1):
    """Index of the first sample after the one largest jump between consecutive samples."""
    y = _samples(samples, "step samples", 3)
    jumps = np.abs(np.diff(y))
    index = int(np.argmax(jumps))
    if jumps[index] < min_step:
        raise MeasurementError(f"largest jump {jumps[index]:.3g} is below {min_step:g}, no step")
    others = np.delete(jumps, index)
    if np.max(others) > max_other * jumps[index]:
        raise MeasurementError(
            f"a second jump of {np.max(others):.3g} beside the step of {jumps[index]:.3g}")
    return index + 1


def release_index(samples, min_step=1e-3, min_after=8):
    """Index of the first sample after a moving input is cut to a constant."""
    y = _samples(samples, "release samples", 3)
    jumps = np.abs(np.diff(y))
    moving = np.nonzero(jumps >= min_step)[0]
    if moving.size == 0:
        raise MeasurementError(f"no jump of at least {min_step:g}, so the input never moves")
    index = int(moving[-1])
    before = jumps[:index]
    if before.size and jumps[index] <= np.max(before):
        raise MeasurementError(
            f"the last jump of {jumps[index]:.3g} is no larger than the {np.max(before):.3g} "
            "before it, so the input is not cut")
    if y.size - (index + 1) < min_after:
        raise MeasurementError(
            f"{y.size - (index + 1)} samples after the cut, {min_after} needed")
    return index + 1


# Carrier and harmonics

def _whole_periods(y, fs, f_carrier):
    per_sample = f_carrier / fs
    for count in range(y.size, 0, -1):
        periods = count * per_sample
        if periods >= 1 and abs(periods - round(periods)) < 1e-9:
            return y[-count:]
    raise MeasurementError(
        f"{y.size} samples hold no whole number of {f_carrier:g} Hz periods at {fs:g} Hz")


def _harmonic_basis(count, fs, f_carrier, harmonics):
    n = np.arange(count)
    columns = [np.ones(count), _alternating(count)]
    for k in harmonics:
        phase = 2 * np.pi * k * f_carrier / fs * n
        columns += [np.cos(phase), np.sin(phase)]
    return np.column_stack(columns)


def _harmonic_fit(samples, fs, f_carrier, harmonics, pole=None):
    """Amplitude of each harmonic. With a pole (radius, angle) as a start, a decaying mode of
    the filter is fitted alongside, so the samples need not wait for the start-up to die out."""
    y = _samples(samples, "output samples", 4)
    fs = _positive(fs, "fs")
    f_carrier = _positive(f_carrier, "carrier frequency")
    for k in harmonics:
        if not 0 < k * f_carrier < fs / 2:
            raise MeasurementError(
                f"harmonic {k} at {k * f_carrier:g} Hz is not below fs/2 = {fs / 2:g} Hz")
    y = _whole_periods(y, fs, f_carrier)
    basis = _harmonic_basis(y.size, fs, f_carrier, harmonics)

    if pole is not None:
        steady = basis

        def with_mode(params):
            return np.column_stack([steady, _ring_basis(*params, y.size)[:, 2:]])

        def residual(params):
            full = with_mode(params)
            coefficients, *_ = np.linalg.lstsq(full, y, rcond=None)
            return full @ coefficients - y

        radius, angle = pole
        if not (0 < radius < 1 and 0 < angle < np.pi):
            raise MeasurementError(f"pole start {pole!r} is not a decaying oscillation")
        fit = least_squares(residual, [radius, angle], bounds=([1e-3, 1e-3], [0.9999, np.pi - 1e-3]),
                            x_scale=[0.01, 0.01], xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
        basis = with_mode(fit.x)

    if y.size < basis.shape[1]:
        raise MeasurementError(f"{y.size} samples for {basis.shape[1]} fitted terms")
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("harmonic fit is singular")
    count = 2 * len(harmonics)
    return np.hypot(coefficients[2:2 + count:2], coefficients[3:3 + count:2])


def carrier_gain(samples, fs, f_carrier, source_amplitude, pole=None):
    source_amplitude = _positive(source_amplitude, "source amplitude")
    (amplitude,) = _harmonic_fit(samples, fs, f_carrier, [1], pole)
    return float(amplitude / source_amplitude)


class CarrierFit(NamedTuple):
    gain: float
    shift: float


def settled_carrier_gain(source, output, fs, f_carrier, shift, pole, harmonics=(1, 2, 3)):
    """Gain at the carrier, fitted with the decaying start-up mode and the output's first harmonics,
    and its relative change when the fit starts shift samples later.

    The carrier lies close to the filter's pole, and harmonics left out of the fit pull the mode, so
    only a record over which the start can move without changing the gain gives a settled figure.
    """
    source = _samples(source, "source samples", 4)
    output = _samples(output, "output samples", 4)
    if source.size != output.size:
        raise MeasurementError(f"source has {source.size} samples and output {output.size}")
    if isinstance(shift, bool) or not isinstance(shift, (int, np.integer)) or not 0 < shift < source.size:
        raise MeasurementError(f"shift must be a whole number of samples inside the record, got {shift!r}")

    gains = []
    for first in (0, shift):
        (amplitude,) = _harmonic_fit(source[first:], fs, f_carrier, [1])
        if amplitude <= 1e-6 * np.max(np.abs(source)):
            raise MeasurementError("no carrier in the source")
        amplitudes = _harmonic_fit(output[first:], fs, f_carrier, harmonics, pole)
        if amplitudes[0] <= 1e-6 * np.max(np.abs(output)):
            raise MeasurementError("no carrier in the output")
        gains.append(amplitudes[0] / amplitude)
    return CarrierFit(float(gains[0]), float(abs(gains[1] / gains[0] - 1)))


def thd_dbc(samples, fs, f_carrier, highest=9, pole=None):
    amplitudes = _harmonic_fit(samples, fs, f_carrier, range(1, highest + 1), pole)
    if amplitudes[0] <= 1e-6 * np.max(np.abs(samples)):
        raise MeasurementError("no carrier in the samples")
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2))
    if distortion == 0:
        raise MeasurementError("harmonics are exactly zero, THD is undefined")
    return float(20 * np.log10(distortion / amplitudes[0]))


# Gain by regression

def regression_gain(x, y, chop=None):
    x = _samples(x, "x", 3)
    y = _samples(y, "y", 3)
    if x.size != y.size:
        raise MeasurementError(f"x has {x.size} values and y has {y.size}")
    columns = [x, np.ones(x.size)]
    if chop is not None:
        chop = np.asarray(chop)
        if chop.shape != x.shape:
            raise MeasurementError("chop states differ in length from x")
        states = np.unique(chop)
        if states.size != 2:
            raise MeasurementError(f"chop must take exactly two states, found {states.size}")
        columns.append(np.where(chop == states[1], 1.0, -1.0))
    basis = np.column_stack(columns)
    if x.size <= basis.shape[1]:
        raise MeasurementError(f"{x.size} points for {basis.shape[1]} fitted terms")
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("x does not vary independently of the other terms")
    return float(coefficients[0])
