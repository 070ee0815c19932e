import numpy as np
import pytest
from scipy.signal import lfilter

from docub import measure

from docub.measure import (MeasurementError, carrier_gain, regression_gain, release_index,
                           ring_fit, step_index, thd_dbc)

FS = 200e3
H_D, A1_D, A2_D = 0.029975, 1.845096, 0.940049


def decay(f0, q, count=200, offset=0.0, chop=0.0, phase=0.4, amplitude=0.05):
    omega_0 = 2 * np.pi * f0
    sigma = omega_0 / (2 * q)
    omega_damped = np.sqrt(omega_0 ** 2 - sigma ** 2)
    n = np.arange(count)
    return (offset + chop * (-1.0) ** n
            + amplitude * np.exp(-sigma * n / FS) * np.cos(omega_damped * n / FS + phase))


# Ringing fit

@pytest.mark.parametrize("f0, q, offset, chop", [
    (10e3, 5.0, 0.0, 0.0),
    (10e3, 3.0, 0.6, 0.0),
    (10e3, 8.0, 0.6, 2e-3),
    (8e3, 3.0, 0.0, -3e-3),
    (12e3, 8.0, 0.55, 1e-3),
])
def test_ring_fit_synthetic_decays(f0, q, offset, chop):
    fit = ring_fit(decay(f0, q, offset=offset, chop=chop), FS)
    assert fit.f0 == pytest.approx(f0, rel=1e-6)
    assert fit.q == pytest.approx(q, rel=1e-6)


def test_ring_fit_uses_undamped_frequency():
    # At Q = 3 the damped frequency is 1.4% below f0, so dropping the term shows.
    fit = ring_fit(decay(10e3, 3.0), FS)
    damped = fit.angle * FS / (2 * np.pi)
    assert damped == pytest.approx(10e3 * np.sqrt(1 - 1 / 36), rel=1e-6)
    assert fit.f0 == pytest.approx(10e3, rel=1e-4)


def test_ring_fit_ideal_filter():
    step = np.full(200, 0.05)
    samples = 0.6 + lfilter([H_D, 0, -H_D], [1, -A1_D, A2_D], step)
    fit = ring_fit(samples, FS)
    assert f"{fit.f0 / 1e3:.3f}" == "10.002"
    assert f"{fit.q:.2f}" == "5.08"


def test_ring_fit_with_noise():
    rng = np.random.default_rng(3)
    samples = decay(10e3, 5.0, offset=0.6, chop=1e-3) + rng.normal(0, 5e-5, 200)
    fit = ring_fit(samples, FS)
    assert fit.f0 == pytest.approx(10e3, rel=2e-3)
    assert fit.q == pytest.approx(5.0, rel=2e-2)


def test_ring_fit_scales_with_sample_rate():
    fit = ring_fit(decay(10e3, 5.0), 2 * FS)
    assert fit.f0 == pytest.approx(20e3, rel=1e-6)
    assert fit.q == pytest.approx(5.0, rel=1e-6)


def test_ring_fit_rejects_growing_ringing():
    n = np.arange(200)
    samples = 0.01 * 1.01 ** n * np.cos(0.3 * n)
    with pytest.raises(MeasurementError, match="does not decay"):
        ring_fit(samples, FS)


@pytest.mark.parametrize("samples", [
    np.full(200, 0.6),
    np.random.default_rng(5).normal(0, 1e-3, 200),
])
def test_ring_fit_rejects_missing_ringing(samples):
    with pytest.raises(MeasurementError):
        ring_fit(samples, FS)


@pytest.mark.parametrize("samples", [
    [],
    decay(10e3, 5.0, count=8),
    np.where(np.arange(200) == 50, np.nan, decay(10e3, 5.0)),
    decay(10e3, 5.0).reshape(20, 10),
])
def test_ring_fit_rejects_bad_input(samples):
    with pytest.raises(MeasurementError):
        ring_fit(samples, FS)


# Input step

@pytest.mark.parametrize("size", [0.3, -0.3, 2e-3])
def test_step_index_finds_the_first_sample_after_the_jump(size):
    samples = 0.6 + np.where(np.arange(40) >= 17, size, 0.0) + 1e-5 * (-1.0) ** np.arange(40)
    assert step_index(samples) == 17


def test_step_index_takes_the_largest_jump_in_either_order():
    small_first = np.concatenate([np.full(10, 0.60), np.full(10, 0.62), np.full(10, 0.92)])
    assert step_index(small_first, max_other=0.1) == 20
    large_first = np.concatenate([np.full(10, 0.60), np.full(10, 0.90), np.full(10, 0.92)])
    assert step_index(large_first, max_other=0.1) == 10


# Cut of a moving input

@pytest.mark.parametrize("phase", [0.25, 0.75])
def test_release_index_finds_the_sample_after_the_cut(phase):
    moving = 0.6 + 0.45 * np.sin(2 * np.pi * (np.arange(45) / 20 + phase - 44 / 20))
    samples = np.concatenate([moving, np.full(30, 0.6)])
    assert release_index(samples) == 45


@pytest.mark.parametrize("samples, message", [
    (np.full(30, 0.6), "never moves"),
    (np.concatenate([0.6 + 0.45 * np.sin(2 * np.pi * ((np.arange(40) - 39) / 20 + 0.02)),
                     np.full(30, 0.6)]), "not cut"),
    (np.concatenate([0.6 + 0.45 * np.sin(2 * np.pi * (np.arange(45) / 20 + 0.25 - 44 / 20)),
                     np.full(5, 0.6)]), "8 needed"),
    (np.where(np.arange(30) == 4, np.inf, 0.6), "non-finite"),
])
def test_release_index_rejects_bad_input(samples, message):
    with pytest.raises(MeasurementError, match=message):
        release_index(samples)


@pytest.mark.parametrize("samples, message", [
    (np.full(30, 0.6), "no step"),
    (np.concatenate([np.full(10, 0.6), np.full(10, 0.9), np.full(10, 0.7)]), "second jump"),
    (np.concatenate([np.full(10, 0.6), np.full(10, 0.9)])[:2], "at least 3"),
    (np.where(np.arange(30) == 4, np.nan, 0.6), "non-finite"),
])
def test_step_index_rejects_bad_input(samples, message):
    with pytest.raises(MeasurementError, match=message):
        step_index(samples)


# Carrier gain and THD

def carrier(amplitude, count=200, harmonics=(), chop=0.0, phase=0.7):
    angle = 2 * np.pi * 10e3 * np.arange(count) / FS + phase
    wave = 0.6 + amplitude * np.sin(angle) + chop * (-1.0) ** np.arange(count)
    for k, relative in harmonics:
        wave += amplitude * relative * np.cos(k * angle + 0.2 * k)
    return wave


def test_carrier_gain_known_amplitude():
    assert carrier_gain(carrier(0.291, chop=2e-3), FS, 10e3, 0.3) == pytest.approx(0.97, abs=1e-9)


def test_carrier_gain_trims_to_whole_periods_from_the_end():
    samples = carrier(0.291, count=215)
    samples[:15] += 0.2
    assert carrier_gain(samples, FS, 10e3, 0.3) == pytest.approx(0.97, abs=1e-9)


def test_carrier_gain_ignores_other_frequencies():
    n = np.arange(200)
    samples = carrier(0.15) + 0.1 * np.sin(2 * np.pi * 20e3 * n / FS)
    assert carrier_gain(samples, FS, 10e3, 0.3) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("samples, f_carrier, amplitude", [
    (carrier(0.3, count=15), 10e3, 0.3),
    (carrier(0.3), 10e3, 0.0),
    (carrier(0.3), 10e3, -0.3),
    (carrier(0.3), 120e3, 0.3),
    (np.where(np.arange(200) == 7, np.inf, carrier(0.3)), 10e3, 0.3),
])
def test_carrier_gain_rejects_bad_input(samples, f_carrier, amplitude):
    with pytest.raises(MeasurementError):
        carrier_gain(samples, FS, f_carrier, amplitude)


def test_thd_known_harmonics():
    samples = carrier(0.4, harmonics=[(2, 1e-3), (3, 5e-4)], chop=5e-3)
    assert thd_dbc(samples, FS, 10e3) == pytest.approx(20 * np.log10(np.hypot(1e-3, 5e-4)),
                                                        abs=1e-6)


def test_thd_counts_ninth_but_not_tenth_harmonic():
    assert thd_dbc(carrier(0.4, harmonics=[(9, 1e-2), (2, 1e-6)]), FS, 10e3) == pytest.approx(
        -40.0, abs=1e-4)
    assert thd_dbc(carrier(0.4, harmonics=[(2, 1e-3)], chop=0.01), FS, 10e3) == pytest.approx(
        -60.0, abs=1e-6)


@pytest.mark.parametrize("samples, f_carrier", [
    (carrier(0.4, count=10), 10e3),
    (carrier(0.4), 12e3),
    (np.full(200, 0.6), 10e3),
    ("garbled", 10e3),
])
def test_thd_rejects_bad_input(samples, f_carrier):
    with pytest.raises(MeasurementError):
        thd_dbc(samples, FS, f_carrier)


# Regression gain

def chopped(gain, count=60, start=0):
    rng = np.random.default_rng(11)
    chop = (np.arange(count) + start) % 2
    x = 0.6 + 0.2 * rng.uniform(-1, 1, count) + 0.05 * chop
    y = gain * x + 0.01 + 0.004 * np.where(chop == 1, 1, -1)
    return x, y, chop


@pytest.mark.parametrize("start", [0, 1])
def test_regression_gain_with_chop(start):
    x, y, chop = chopped(0.998, start=start)
    assert regression_gain(x, y, chop) == pytest.approx(0.998, abs=1e-12)


def test_regression_gain_needs_the_chop_term():
    x, y, chop = chopped(0.998)
    assert abs(regression_gain(x, y) - 0.998) > 1e-3


def test_regression_gain_sign_and_plain_fit():
    x = np.array([0.3, 0.5, 0.7, 0.9])
    assert regression_gain(x, 0.6 - 0.5 * (x - 0.6)) == pytest.approx(-0.5, abs=1e-12)
    assert regression_gain(x, 2 * x + 0.1) == pytest.approx(2.0, abs=1e-12)


@pytest.mark.parametrize("case", ["one state", "lengths", "flat x", "nan", "two points",
                                  "chop length"])
def test_regression_gain_rejects_bad_input(case):
    x, y, chop = chopped(0.998)
    if case == "one state":
        chop = np.zeros(x.size)
    elif case == "lengths":
        y = y[:-1]
    elif case == "flat x":
        x = np.full(x.size, 0.6)
    elif case == "nan":
        y[3] = np.nan
    elif case == "two points":
        x, y, chop = x[:2], y[:2], None
    elif case == "chop length":
        chop = chop[:-1]
    with pytest.raises(MeasurementError):
        regression_gain(x, y, chop)


# Carrier with the start-up still ringing

def _carrier_with_mode(gain, count=100, mode=0.3, f_mode=9.95e3, q=5.0):
    fs, n = 200e3, np.arange(count)
    sigma = np.pi * f_mode / q
    radius, angle = np.exp(-sigma / fs), 2 * np.pi * f_mode / fs
    steady = 0.6 + 0.3 * gain * np.sin(2 * np.pi * 10e3 / fs * n + 0.4) + 2e-3 * (-1) ** n
    return steady + mode * radius ** n * np.cos(angle * n + 1.1)


@pytest.mark.parametrize("gain", [0.98, 0.49, 1.96])
def test_carrier_gain_through_start_up_ringing(gain):
    samples = _carrier_with_mode(gain)
    start = (np.sqrt(0.94), 0.313)
    assert measure.carrier_gain(samples, 200e3, 10e3, 0.3, pole=start) == pytest.approx(gain, rel=1e-6)
    # Without the mode in the fit, the start-up ringing spoils the figure
    assert abs(measure.carrier_gain(samples, 200e3, 10e3, 0.3) / gain - 1) > 0.02


def test_carrier_gain_rejects_a_growing_pole_start():
    with pytest.raises(measure.MeasurementError, match="decaying"):
        measure.carrier_gain(_carrier_with_mode(1.0), 200e3, 10e3, 0.3, pole=(1.2, 0.3))


def test_thd_through_start_up_ringing():
    fs, n = 200e3, np.arange(100)
    phase = 2 * np.pi * 10e3 / fs * n
    samples = 0.3 * np.sin(phase) + 3e-4 * np.sin(3 * phase) + _carrier_with_mode(0.0)
    thd = measure.thd_dbc(samples, fs, 10e3, pole=(np.sqrt(0.94), 0.313))
    assert thd == pytest.approx(20 * np.log10(1e-3), abs=0.01)


# Carrier beside a close start-up mode

def _start_up_record(gain, ring=0.25, other=(9.95e3, 5.0, 0.05), second_dbc=-42.0, start=50e-6,
                     stop=360e-6, sign=1.0):
    """Source and output from start to stop. The carrier starts at 21 us with the filter's mode
    (9.787 kHz, Q = 5.506) and a weaker one beside it, which no single fitted mode matches."""
    n = np.arange(round(start * FS), round(stop * FS))
    time = n / FS - 21e-6
    phase = 2 * np.pi * 10e3 * time
    source = 0.6 + 0.3 * np.sin(phase)
    carrier = sign * gain * 0.3 * (np.sin(phase - 0.3) + 10 ** (second_dbc / 20) * np.sin(2 * phase + 1.1))
    modes = 0.0
    for f0, q, amplitude, offset in ((9.787e3, 5.506, ring, 0.4), (*other, -1.0)):
        sigma = np.pi * f0 / q
        omega = np.sqrt((2 * np.pi * f0) ** 2 - sigma ** 2)
        modes = modes + amplitude * np.exp(-sigma * time) * np.cos(omega * time + offset)
    return source, 0.6 + carrier + modes + 2e-3 * (-1.0) ** n


POLE_START = (0.969561, 0.313040)


# The fit of the CI window with the carrier alone beside the mode, as the carrier post made it,
# read the typical corner's settled gain 1% low
def test_free_pole_fit_without_the_harmonics_misses_the_carrier():
    source, output = _start_up_record(1.0536)
    gain = measure.carrier_gain(output, FS, 10e3, 0.3, pole=POLE_START)
    assert abs(gain / 1.0536 - 1) > 0.005


@pytest.mark.parametrize("gain, ring", [(1.0536, 0.25), (0.5, 0.4), (1.9, 0.15)])
def test_settled_carrier_gain_beside_a_close_start_up_mode(gain, ring):
    source, output = _start_up_record(gain, ring)
    fit = measure.settled_carrier_gain(source, output, FS, 10e3, 20, POLE_START)
    assert fit.gain == pytest.approx(gain, rel=3e-4)
    assert fit.shift < 1e-3


def test_settled_carrier_gain_reads_the_shift_of_an_unsettled_record():
    source, output = _start_up_record(1.0536, other=(9.5e3, 8.0, 0.2))
    fit = measure.settled_carrier_gain(source, output, FS, 10e3, 20, POLE_START)
    assert fit.shift > 2e-3


def test_settled_carrier_gain_shift_in_both_orders():
    first = _start_up_record(1.0536, other=(9.5e3, 8.0, 0.2))
    second = _start_up_record(1.0536, other=(9.5e3, 8.0, 0.2), start=150e-6)
    early = measure.settled_carrier_gain(*first, FS, 10e3, 20, POLE_START)
    late = measure.settled_carrier_gain(*second, FS, 10e3, 20, POLE_START)
    assert early.shift > 0 and late.shift > 0
    assert early.shift != pytest.approx(late.shift, rel=0.1)


def test_settled_carrier_gain_is_positive_for_an_inverted_output():
    source, output = _start_up_record(0.8, sign=-1.0)
    fit = measure.settled_carrier_gain(source, output, FS, 10e3, 20, POLE_START)
    assert fit.gain == pytest.approx(0.8, rel=3e-4)


@pytest.mark.parametrize("case", ["nan", "lengths", "flat output", "flat source", "no shift", "long shift",
                                  "fractional shift", "bad pole"])
def test_settled_carrier_gain_rejects_bad_input(case):
    source, output = _start_up_record(1.0)
    shift, pole = 20, POLE_START
    if case == "nan":
        output[30] = np.nan
    elif case == "lengths":
        output = output[:-1]
    elif case == "flat output":
        output = np.full(output.size, 0.6)
    elif case == "flat source":
        source = np.full(source.size, 0.6)
    elif case == "no shift":
        shift = 0
    elif case == "long shift":
        shift = source.size
    elif case == "fractional shift":
        shift = 20.5
    elif case == "bad pole":
        pole = (1.2, 0.3)
    with pytest.raises(MeasurementError):
        measure.settled_carrier_gain(source, output, FS, 10e3, shift, pole)
