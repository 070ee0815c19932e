"""Parasitic-tolerant minimum-capacitance sizing of the composite delay-and-add biquad."""

import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import linalg, optimize

BOLTZMANN = 1.380649e-23
CAPACITORS = ("c1", "cs1", "co1", "c3", "c4", "cs2", "co2", "c5", "c6")
SECTIONS = {"caps1": ("c1", "cs1", "co1", "c3"), "caps2": ("c4", "cs2", "co2", "c5", "c6")}
FLOATING = ("x1", "x2")
# Phase ends of the switch-charge terms, named by the phase that ends
PHASE_ENDS = {"ph1": "even", "ph2": "odd"}
OUTPUTS = {"x1": "o1", "x2": "o2"}

# Switching table: (top net, bottom net) in the even phase PH1 and the odd phase PH2
SWITCHING = {
    "c1": {"even": ("x1", "vin"), "odd": ("vcm", "vcm")},
    "cs1": {"even": ("x1", "vss"), "odd": ("o1", "vss")},
    "co1": {"even": ("vcm", "vss"), "odd": ("x1", "vss")},
    "c3": {"even": ("o2", "vcm"), "odd": ("x1", "o1")},
    "c4": {"even": ("x2", "o1"), "odd": ("vcm", "vcm")},
    "cs2": {"even": ("x2", "vss"), "odd": ("o2", "vss")},
    "co2": {"even": ("vcm", "vss"), "odd": ("x2", "vss")},
    "c5": {"even": ("vcm", "o1"), "odd": ("x2", "o2")},
    "c6": {"even": ("vcm", "vin"), "odd": ("x2", "o2")},
}

# MIM capacitance, fF per um2 and per um of edge
MIM_AREA = 1.5
MIM_EDGE = 0.04
GRID_UM = 0.005

# Part name of the request's entries fitted to the ring
REMAINDER = "fitted remainder"


class SizingError(ValueError):
    """The request or the parasitics cannot give a physical design."""


@dataclasses.dataclass(frozen=True)
class Target:
    fs: float
    f0: float
    q: float
    gain: float = 1.0

    def check(self):
        for name in ("fs", "f0", "q", "gain"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise SizingError(f"{name} must be a finite number, not {value!r}")
        if self.fs <= 0 or self.f0 <= 0:
            raise SizingError("fs and f0 must be positive")
        if self.f0 >= self.fs / 2:
            raise SizingError(f"f0 = {self.f0:g} Hz is not below fs/2 = {self.fs / 2:g} Hz")
        if self.q < 0.5:
            raise SizingError(f"Q = {self.q:g} is below 0.5, which this bandpass section does not realize")
        if not 0 < self.gain:
            raise SizingError("the midband gain must be positive")


@dataclasses.dataclass(frozen=True)
class Coefficients:
    hd: float
    a1d: float
    a2d: float


def bilinear_bandpass(target):
    """hD (1 - z^-2) / (1 - a1D z^-1 + a2D z^-2), prewarped so that the peak sits at f0."""
    target.check()
    t = math.tan(math.pi * target.f0 / target.fs)
    denominator = 1 + t / target.q + t * t
    return Coefficients(target.gain * (t / target.q) / denominator, 2 * (1 - t * t) / denominator,
                        (1 - t / target.q + t * t) / denominator)


def minimum_capacitance_m(coefficients):
    """Raut, section 4.4, eqn. 4.17."""
    c = coefficients
    if not 0 < c.hd < 1:
        raise SizingError(f"hD = {c.hd:g} must lie between 0 and 1 for the minimum-capacitance scheme")
    return 1 + math.sqrt((1 - c.hd) * (c.hd + c.a2d)) / c.a1d


def closed_form(coefficients, f1, f2):
    """Raut, section 4.4, eqn. 4.18, with no parasitics and unity gain."""
    c, m = coefficients, minimum_capacitance_m(coefficients)
    c4 = f1 / m
    return {"c1": c.hd * f1, "cs1": (1 - c.hd) * f1, "co1": f2, "c3": m * c.a1d * f2 / (1 - c.hd),
            "c4": c4, "cs2": f1 - c4, "co2": f2, "c5": c.a2d * f2 / (c.a1d * (m - 1)),
            "c6": c.hd * f2 / (c.a1d * (m - 1))}


def section_coefficients(caps, gains=(1.0, 1.0)):
    """A1, A3, B1, B2, B3 of the two sections, from the capacitor ratios alone."""
    g1, g2 = gains
    a1 = caps["c1"] / (caps["c1"] + caps["cs1"])
    a3 = caps["cs1"] / (caps["c1"] + caps["cs1"]) * caps["c3"] / caps["co1"]
    b1 = caps["c4"] / (caps["c4"] + caps["cs2"])
    b2 = (1 - b1) * caps["c5"] / caps["co2"]
    b3 = (1 - b1) * caps["c6"] / caps["co2"]
    return {"A1": a1, "A3": a3, "B1": b1, "B2": b2, "B3": b3}


@dataclasses.dataclass
class Parasitics:
    """Capacitance to ground in farads: fixed on each UGA input node, and riding on each capacitor's top plate.

    Switch charge is keyed by (input node, phase end), with the phase end "ph1" or "ph2". The charge left on the
    node's island for the next phase is charge_fixed + charge_slope (v - VCM), in coulombs and farads, with v the
    node's level at the end of that phase. A slope keyed (input node, phase end, output) follows that output's
    level instead, for a plate held there (C3's top at o2 at the end of PH1).

    Leakage is keyed by (input node, phase), the phase in which the island leaks. The charge that leaks into
    the island over the phase and the gap after it is leak_fixed + leak_slope (v - VCM), with v the node's
    level in that phase.

    Wiring across a capacitor's own plates is keyed by the capacitor. It is part of the capacitor in the charge
    equations, so the MIM drawn is the capacitor less it, and it does not follow the MIM corner.
    """

    node: dict = dataclasses.field(default_factory=lambda: {"x1": 0.0, "x2": 0.0})
    top: dict = dataclasses.field(default_factory=dict)
    charge_fixed: dict = dataclasses.field(default_factory=dict)
    charge_slope: dict = dataclasses.field(default_factory=dict)
    leak_fixed: dict = dataclasses.field(default_factory=dict)
    leak_slope: dict = dataclasses.field(default_factory=dict)
    across: dict = dataclasses.field(default_factory=dict)

    def check(self):
        for where, value in [*self.node.items(), *self.top.items(), *self.across.items()]:
            if not (isinstance(value, (int, float)) and math.isfinite(value)) or value < 0:
                raise SizingError(f"the parasitic at {where} must be a capacitance of zero or more, not {value!r}")
        if unknown := (set(self.node) - set(FLOATING)) | (set(self.top) - set(CAPACITORS)) | \
                (set(self.across) - set(CAPACITORS)):
            raise SizingError(f"parasitics at unknown places: {sorted(unknown)}")
        for kind, terms, sizes in (("fixed switch charge", self.charge_fixed, (2,)),
                                   ("switch-charge slope", self.charge_slope, (2, 3))):
            for key, value in terms.items():
                if not (isinstance(key, tuple) and len(key) in sizes and key[0] in FLOATING and key[1] in PHASE_ENDS
                        and (len(key) == 2 or key[2] in (*FLOATING, *OUTPUTS.values()))):
                    raise SizingError(f"a {kind} at {key!r} is not at an input node (x1, x2) and a phase end "
                                      f"(ph1, ph2)")
                if not (isinstance(value, (int, float)) and math.isfinite(value)):
                    raise SizingError(f"the {kind} at {key[0]} at the end of {key[1]} must be a finite number, "
                                      f"not {value!r}")
        for kind, terms in (("leakage", self.leak_fixed), ("leakage slope", self.leak_slope)):
            for key, value in terms.items():
                if not (isinstance(key, tuple) and len(key) == 2 and key[0] in FLOATING and key[1] in PHASE_ENDS):
                    raise SizingError(f"a {kind} at {key!r} is not at an input node (x1, x2) in a phase (ph1, ph2)")
                if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value)):
                    raise SizingError(f"the {kind} at {key[0]} in {key[1]} must be a finite number, not {value!r}")

    def switch_charge(self, node, phase):
        """(fixed, {level net: slope}) that the switches leave on the node's island as the circuit enters this
        phase."""
        ended = "ph1" if phase == "odd" else "ph2"
        slopes = {}
        for key, value in self.charge_slope.items():
            if key[:2] == (node, ended):
                level = key[2] if len(key) == 3 else node
                slopes[level] = slopes.get(level, 0.0) + value
        return self.charge_fixed.get((node, ended), 0.0), slopes

    def at_node(self, node, phase):
        """What the input node sees in one phase: its own part and the top plates switched onto it."""
        return self.node.get(node, 0.0) + sum(self.top.get(name, 0.0) for name, table in SWITCHING.items()
                                              if table[phase][0] == node)


def switch_charge_terms():
    """(node, phase end) for each input node and phase end, and (node, phase end, output) where a plate that
    joins the node in the next phase was held at the other section's output, so that its share of the
    charge follows that output's level rather than the node's."""
    terms = []
    for node in FLOATING:
        for end, phase in PHASE_ENDS.items():
            terms.append((node, end))
            following = "odd" if phase == "even" else "even"
            for name, table in SWITCHING.items():
                held = table[phase][0]
                if table[following][0] == node and held in OUTPUTS.values() and held != OUTPUTS[node]:
                    terms.append((node, end, held))
    return tuple(dict.fromkeys(terms))


def _net_rows(gains):
    """Each net as a row over the vector (x1, x2, vin)."""
    g1, g2 = gains
    return {"x1": np.array([1.0, 0, 0]), "x2": np.array([0, 1.0, 0]), "vin": np.array([0, 0, 1.0]),
            "o1": np.array([g1, 0, 0]), "o2": np.array([0, g2, 0]), "vcm": np.zeros(3), "vss": np.zeros(3)}


def _plate_charges(caps, parasitics, phase, nets):
    """{(capacitor, plate): charge row over (x1, x2, vin)} with the plates wired as in this phase."""
    found = {}
    for name, value in caps.items():
        top, bottom = SWITCHING[name][phase]
        across = nets[top] - nets[bottom]
        found[(name, "top")] = value * across + parasitics.top.get(name, 0.0) * nets[top]
        found[(name, "bottom")] = -value * across
    return found


def phase_matrices(caps, parasitics, gains, phase):
    """Charge conservation on x1 and x2 as the circuit enters this phase from the other one.

    Returns (L, R): L (x1, x2, vin)_new = R (x1, x2, vin)_old + injected charge. The switch charge left at the
    end of the other phase adds its slope to R, the leakage in this phase takes its slope from L, and
    fixed_charge() gives both fixed parts.
    """
    other = "odd" if phase == "even" else "even"
    leaking = "ph1" if phase == "even" else "ph2"
    nets = _net_rows(gains)
    new, old = _plate_charges(caps, parasitics, phase, nets), _plate_charges(caps, parasitics, other, nets)
    left, right = np.zeros((2, 3)), np.zeros((2, 3))
    for row, node in enumerate(FLOATING):
        fixed = parasitics.node.get(node, 0.0) * nets[node]
        left[row] += fixed
        right[row] += fixed
        for level, slope in parasitics.switch_charge(node, phase)[1].items():
            right[row] += slope * nets[level]
        left[row] -= parasitics.leak_slope.get((node, leaking), 0.0) * nets[node]
        for (name, plate), charge in new.items():
            if SWITCHING[name][phase][0 if plate == "top" else 1] == node:
                left[row] += charge
                right[row] += old[(name, plate)]
    return left, right


def fixed_charge(parasitics, phase):
    """Fixed switch charge on the islands of x1 and x2 as the circuit enters this phase, and the fixed leakage
    in it."""
    leaking = "ph1" if phase == "even" else "ph2"
    return np.array([parasitics.switch_charge(node, phase)[0] + parasitics.leak_fixed.get((node, leaking), 0.0)
                     for node in FLOATING])


@dataclasses.dataclass
class Model:
    """x_even(n) = A x_even(n-1) + b0 vin(n) + b1 vin(n-1); VOUT = g1 x1 at the end of PH1."""

    a: np.ndarray
    b_now: np.ndarray
    b_before: np.ndarray
    odd: tuple
    even: tuple
    gains: tuple
    constant: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(2))

    @property
    def poles(self):
        return np.linalg.eigvals(self.a)

    def f0_q(self, fs):
        """f0 and Q of the pole pair, read as the ring fit reads a damped mode: the natural frequency of
        s = fs ln z, and Q = |s| / (2 sigma)."""
        pole = self.poles[np.argmax(np.abs(np.imag(self.poles)))]
        if abs(pole.imag) == 0:
            raise SizingError("the poles are real, so the design does not ring")
        s = np.log(pole) * fs
        return abs(s) / (2 * math.pi), abs(s) / (-2 * s.real)

    @property
    def offset(self):
        """VOUT less VCM at the end of PH1 in the steady state with VIN at VCM, from the fixed switch charge."""
        x = np.linalg.solve(np.eye(2) - self.a, self.constant)
        return self.gains[0] * x[0]

    def coefficients(self):
        """(b0, b1, b2, a1, a2) of H(z) = (b0 + b1 z^-1 + b2 z^-2) / (1 - a1 z^-1 + a2 z^-2)."""
        a, c = self.a, np.array([self.gains[0], 0.0])
        a1, a2 = np.trace(a), np.linalg.det(a)
        # (I - A z^-1)^-1 = (I + (A - tr A I) z^-1) / (1 - a1 z^-1 + a2 z^-2)
        adjugate = a - a1 * np.eye(2)
        b0 = c @ self.b_now
        b1 = c @ adjugate @ self.b_now + c @ self.b_before
        b2 = c @ adjugate @ self.b_before
        return b0, b1, b2, a1, a2

    def response(self, frequency, fs):
        b0, b1, b2, a1, a2 = self.coefficients()
        z = np.exp(-2j * np.pi * np.asarray(frequency) / fs)
        return (b0 + b1 * z + b2 * z * z) / (1 - a1 * z + a2 * z * z)


def charge_model(caps, parasitics=None, gains=(1.0, 1.0)):
    parasitics = parasitics or Parasitics()
    odd = phase_matrices(caps, parasitics, gains, "odd")
    even = phase_matrices(caps, parasitics, gains, "even")

    def solve(left, right):
        inverse = np.linalg.inv(left[:, :2])
        return inverse @ right[:, :2], inverse @ right[:, 2], -inverse @ left[:, 2]

    odd_state, odd_before, odd_now = solve(*odd)
    even_state, even_before, even_now = solve(*even)
    if np.any(odd_now) or np.any(even_before):
        raise SizingError("VIN reaches the input nodes in the odd phase, which the single-rate model does not cover")
    odd_constant = np.linalg.solve(odd[0][:, :2], fixed_charge(parasitics, "odd"))
    even_constant = np.linalg.solve(even[0][:, :2], fixed_charge(parasitics, "even"))
    return Model(even_state @ odd_state, even_now, even_state @ odd_before, odd, even, tuple(gains),
                 even_state @ odd_constant + even_constant)


def _with_slope(parasitics, key, slope):
    slopes = dict(parasitics.charge_slope)
    slopes[key] = slope
    return dataclasses.replace(parasitics, charge_slope=slopes)


def sensitivities(caps, parasitics, gains, fs, step=0.01e-15):
    """{term: (f0 %, Q % per fF/V of slope, VOUT mV per fC of fixed charge)} about this design, for each term
    of switch_charge_terms(). A term with an output's level has no fixed part of its own, and reads 0 there.

    f0 and Q come from the poles (Model.f0_q), so they are what the ring fit reads for the same two poles.
    """
    found = {}
    base = charge_model(caps, parasitics, gains)
    f0, q = base.f0_q(fs)
    for key in switch_charge_terms():
        slope = parasitics.charge_slope.get(key, 0.0)
        up = charge_model(caps, _with_slope(parasitics, key, slope + step), gains).f0_q(fs)
        down = charge_model(caps, _with_slope(parasitics, key, slope - step), gains).f0_q(fs)
        per_ffv = 1e-15 / (2 * step)
        offset = 0.0
        if len(key) == 2:
            fixed = dict(parasitics.charge_fixed)
            fixed[key] = fixed.get(key, 0.0) + 1e-15
            offset = 1e3 * (charge_model(caps, dataclasses.replace(parasitics, charge_fixed=fixed), gains).offset
                            - base.offset)
        found[key] = (100 * (up[0] - down[0]) / f0 * per_ffv, 100 * (up[1] - down[1]) / q * per_ffv, offset)
    return found


def output_noise(caps, parasitics=None, gains=(1.0, 1.0), temperature_c=27.0):
    """RMS kT/C noise of the VOUT samples, all of it folded below fs/2.

    A plate that leaves a driven net and joins an input node brings a sampled charge of variance kT C.
    """
    parasitics = parasitics or Parasitics()
    model = charge_model(caps, parasitics, gains)
    kt = BOLTZMANN * (temperature_c + 273.15)

    def injected(phase):
        other = "odd" if phase == "even" else "even"
        variance = np.zeros(2)
        for name, table in SWITCHING.items():
            node = table[phase][0]
            if node in FLOATING and table[other][0] not in FLOATING:
                variance[FLOATING.index(node)] += kt * (caps[name] + parasitics.top.get(name, 0.0))
        left = model.even[0] if phase == "even" else model.odd[0]
        inverse = np.linalg.inv(left[:, :2])
        return inverse @ np.diag(variance) @ inverse.T

    even_state = np.linalg.inv(model.even[0][:, :2]) @ model.even[1][:, :2]
    process = even_state @ injected("odd") @ even_state.T + injected("even")
    covariance = linalg.solve_discrete_lyapunov(model.a, process)
    return math.sqrt(model.gains[0] ** 2 * covariance[0, 0])


def _residual(caps, parasitics, gains, coefficients):
    b0, b1, b2, a1, a2 = charge_model(caps, parasitics, gains).coefficients()
    return np.array([b0 / coefficients.hd - 1, b2 / coefficients.hd + 1, a1 - coefficients.a1d, a2 - coefficients.a2d])


def _design(f1, f2, c3, free, parasitics, gains, coefficients, section2=1.0):
    """The capacitors for given F1, F2 and C3, with C1, C4, C5 and C6 solved so that hD, a1D and a2D hold.
    Section 2 is drawn section2 times the size of section 1."""

    def caps_of(values):
        c1, c4, c5, c6 = values
        return {"c1": c1, "cs1": f1 - c1, "co1": f2, "c3": c3, "c4": c4, "cs2": section2 * f1 - c4,
                "co2": section2 * f2, "c5": c5, "c6": c6}

    scale = np.array([f1, section2 * f1, section2 * f2, section2 * f2])
    solution = optimize.least_squares(lambda unit: _residual(caps_of(unit * scale), parasitics, gains, coefficients),
                                      free / scale, xtol=1e-15, ftol=1e-15, gtol=1e-15, method="lm")
    caps = caps_of(solution.x * scale)
    if np.max(np.abs(_residual(caps, parasitics, gains, coefficients))) > 1e-11:
        raise SizingError("the charge equations could not be solved for these parasitics")
    return caps


@dataclasses.dataclass
class Sizing:
    target: Target
    coefficients: Coefficients
    unit: float
    caps: dict
    parasitics: Parasitics
    gains: tuple
    noise_vrms: float
    budget_vrms: float
    noise_temperature_c: float
    requested: Target = None
    section2: float = 1.0

    @property
    def total(self):
        return sum(self.caps.values())

    @property
    def m(self):
        return section_coefficients(self.caps)["A3"] / self.coefficients.a1d

    def model(self):
        return charge_model(self.caps, self.parasitics, self.gains)


def size(target, unit, parasitics=None, gains=(1.0, 1.0), m=None, section2=1.0):
    """Minimum total capacitance at the given unit, with the coefficients exact in the charge equations.

    As in Raut's scheme, C1 + Cs1 = C4 + Cs2 = F1 and Co1 = Co2 = F2, C3 sets the free split of a1D between
    the sections, and the two smallest capacitors, C1 and C6, sit at one unit. Given m, C3 takes the closed
    form's share m a1D F2 / (1 - hD) instead of the least total. Given section2, section 2 is that many times
    larger: C4 + Cs2 = section2 F1 and Co2 = section2 F2, and the smaller section's C1 or C6 sits at one unit.
    """
    parasitics = parasitics or Parasitics()
    parasitics.check()
    coefficients = bilinear_bandpass(target)
    _check_gains(gains)
    if not (isinstance(unit, (int, float)) and unit > 0):
        raise SizingError(f"the unit capacitance must be positive, not {unit!r}")
    if m is not None and not (isinstance(m, (int, float)) and m > 1):
        raise SizingError(f"m must be a number above 1, not {m!r}")
    if not (isinstance(section2, (int, float)) and 0.2 <= section2 <= 5):
        raise SizingError(f"the scale of section 2 must lie between 0.2 and 5, not {section2!r}")

    # The smaller section's smallest capacitor sits at one unit
    first, second = unit * max(1.0, 1 / section2), unit * max(1.0, section2)
    f1 = first / coefficients.hd
    ideal = closed_form(coefficients, f1, f1)
    f2 = second / section2 / ideal["c6"] * f1

    def inner(f1, f2):
        start = closed_form(coefficients, f1, f2)
        free = np.array([start[name] * (section2 if name != "c1" else 1) for name in ("c1", "c4", "c5", "c6")])
        if m is not None:
            c3 = m * coefficients.a1d * f2 / (1 - coefficients.hd)
            return _design(f1, f2, c3, free, parasitics, gains, coefficients, section2)

        def total(c3):
            try:
                return sum(_design(f1, f2, c3, free, parasitics, gains, coefficients, section2).values())
            except SizingError:
                return math.inf

        found = optimize.minimize_scalar(total, bounds=(0.8 * start["c3"], 1.25 * start["c3"]), method="bounded",
                                         options={"xatol": 1e-7 * start["c3"]})
        if not math.isfinite(found.fun):
            raise SizingError("no C3 near the closed form solves the charge equations with these parasitics")
        return _design(f1, f2, found.x, free, parasitics, gains, coefficients, section2)

    # F1 and F2 scale C1 and C6 almost in proportion, so a few fixed-point steps put both at their units
    for _ in range(30):
        caps = inner(f1, f2)
        if max(abs(caps["c1"] / first - 1), abs(caps["c6"] / second - 1)) < 1e-9:
            break
        f1, f2 = f1 * first / caps["c1"], f2 * second / caps["c6"]
    else:
        raise SizingError("C1 and C6 did not settle at their units")
    if short := [name for name in CAPACITORS if caps[name] < unit * (1 - 1e-9)]:
        raise SizingError(f"{', '.join(short)} fall below one unit with these parasitics")
    return caps


def solve(target, parasitics=None, gains=(1.0, 1.0), noise_vrms=1.2e-3, noise_temperature_c=105.0, unit=None):
    """Size the filter. Without a unit, the smallest unit that meets the kT/C budget is found."""
    parasitics = parasitics or Parasitics()
    if not (isinstance(noise_vrms, (int, float)) and noise_vrms > 0):
        raise SizingError("the noise budget must be a positive voltage")
    coefficients = bilinear_bandpass(target)
    if unit is None:
        unit = 200e-15
        for _ in range(8):
            caps = size(target, unit, parasitics, gains)
            noise = output_noise(caps, parasitics, gains, noise_temperature_c)
            if abs(noise / noise_vrms - 1) < 1e-6:
                break
            unit *= (noise / noise_vrms) ** 2
        else:
            raise SizingError("the unit capacitance did not settle on the kT/C budget in 8 steps")
    else:
        caps = size(target, unit, parasitics, gains)
        noise = output_noise(caps, parasitics, gains, noise_temperature_c)
    return Sizing(target, coefficients, unit, caps, parasitics, tuple(gains), noise, noise_vrms, noise_temperature_c)


# Corners

CORNERS = ("typical", "slow_cold", "fast_hot")
# Corner budget of the prediction: f0 within 2.5% and Q within 4.5 to 5.5
F0_WINDOW = 0.025
Q_HALF_WINDOW = 0.5


@dataclasses.dataclass
class Corner:
    """A corner's MIM area capacitance against typical, and its parasitics, switch charge, leakage and UGA
    gains."""

    name: str
    mim_scale: float
    parasitics: Parasitics
    gains: tuple

    def check(self):
        scale = self.mim_scale
        if isinstance(scale, bool) or not (isinstance(scale, (int, float)) and 0.5 < scale < 1.5):
            raise SizingError(f"the MIM scale of {self.name} must lie between 0.5 and 1.5, not {scale!r}")
        self.parasitics.check()
        _check_gains(self.gains)


def _check_gains(gains):
    for gain in gains:
        # A follower's gain sits a little above 1 where its summing stage is not balanced
        if isinstance(gain, bool) or not (isinstance(gain, (int, float)) and 0.5 < gain < 1.05):
            raise SizingError(f"a UGA gain of {gain!r} is outside 0.5 to 1.05")


def area_fraction(unit):
    """Share of a unit cell's capacitance that is area, the part that follows the MIM corner."""
    side = _square_for(unit)
    return MIM_AREA * side * side * 1e-15 / mim_capacitance(side, side)


def at_corner(caps, unit, mim_scale, across=None):
    """The capacitors at a corner's MIM area capacitance. The edge part of each unit cell and the wiring across
    the plates stay."""
    across = across or {}
    factor = 1 + (mim_scale - 1) * area_fraction(unit)
    return {name: (value - across.get(name, 0.0)) * factor + across.get(name, 0.0) for name, value in caps.items()}


def _need_corners(corners):
    if missing := [name for name in CORNERS if name not in corners]:
        raise SizingError(f"no terms for the corner{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    for corner in corners.values():
        corner.check()


def predict(caps, unit, corners, fs):
    """{corner: (f0, Q)} from the charge equations fed with each corner's own terms."""
    _need_corners(corners)
    return {name: charge_model(at_corner(caps, unit, corner.mim_scale, corner.parasitics.across), corner.parasitics,
                               corner.gains).f0_q(fs)
            for name, corner in corners.items()}


def corner_error(f0, q, target):
    """The f0 error over 2.5% or the Q error over half the 4.5 to 5.5 window, whichever is larger."""
    return max(abs(f0 / target.f0 - 1) / F0_WINDOW, abs(q - target.q) / Q_HALF_WINDOW)


def worst_corner(predictions, target):
    """(corner, error) of the corner whose prediction lies furthest out of the window."""
    if not predictions:
        raise SizingError("no corner to judge")
    errors = {name: corner_error(f0, q, target) for name, (f0, q) in predictions.items()}
    name = max(errors, key=errors.get)
    return name, errors[name]


def size_for_corners(target, unit, corners, m=None, section2=1.0, steps=12):
    """(capacitors, design target, predictions) with the capacitors exact at typical for a design f0 and Q
    that centre the corners' f0 and Q on the target. With the shifts between corners nearly fixed, that
    makes the worst corner least."""
    _need_corners(corners)
    typical = corners["typical"]
    design = target
    for _ in range(steps):
        caps = size(design, unit, typical.parasitics, typical.gains, m, section2)
        found = predict(caps, unit, corners, target.fs)
        f0s = [f0 / design.f0 for f0, _ in found.values()]
        qs = [q / design.q for _, q in found.values()]
        centred = Target(target.fs, 2 * target.f0 / (max(f0s) + min(f0s)), 2 * target.q / (max(qs) + min(qs)),
                         target.gain)
        if abs(centred.f0 / design.f0 - 1) < 1e-7 and abs(centred.q / design.q - 1) < 1e-7:
            return caps, design, found
        design = centred
    raise SizingError(f"the design f0 and Q did not settle in {steps} steps")


@dataclasses.dataclass
class Choice:
    m: float
    section2: float
    total: float
    worst: str
    error: float
    caps: dict
    design: Target
    predictions: dict


def choose(target, unit, corners, m_values, section2_values, total_max, noise=None):
    """Every (m, section 2 scale) tried, as Choice, and the one with the least worst corner within the total
    MIM. Given noise as (budget in V rms, temperature in C), a choice must also meet the kT/C budget at
    typical."""
    tried = []
    for m in m_values:
        for section2 in section2_values:
            try:
                caps, design, found = size_for_corners(target, unit, corners, m, section2)
            except SizingError:
                continue
            if noise is not None:
                typical = corners["typical"]
                if output_noise(caps, typical.parasitics, typical.gains, noise[1]) > noise[0] * (1 + 1e-6):
                    continue
            tried.append(Choice(m, section2, sum(caps.values()), *worst_corner(found, target), caps, design, found))
    allowed = [choice for choice in tried if choice.total <= total_max]
    if not allowed:
        raise SizingError(f"no choice of m and section 2 scale stays within {total_max * 1e12:g} pF of MIM")
    return tried, min(allowed, key=lambda choice: choice.error)


def size_corners(target, plan, noise_vrms, noise_temperature_c):
    """The Sizing of the least worst corner over the plan's unit scales, m and section 2 scales, and every
    choice tried as (unit, Choice). The unit scales multiply the least unit that meets the kT/C budget at m0."""
    typical = plan.corners["typical"]
    least = solve(target, typical.parasitics, typical.gains, noise_vrms, noise_temperature_c).unit
    tried, best = [], None
    for scale in plan.unit_scales:
        unit = least * scale
        try:
            found, choice = choose(target, unit, plan.corners, plan.m_values, plan.section2_values, plan.total_max,
                                   (noise_vrms, noise_temperature_c))
        except SizingError:
            continue
        tried += [(unit, each) for each in found]
        if best is None or choice.error < best[1].error:
            best = (unit, choice)
    if best is None:
        raise SizingError(f"no unit, m and section 2 scale meet the noise budget within "
                          f"{plan.total_max * 1e12:g} pF of MIM")
    unit, choice = best
    noise = output_noise(choice.caps, typical.parasitics, typical.gains, noise_temperature_c)
    sizing = Sizing(choice.design, bilinear_bandpass(choice.design), unit, choice.caps, typical.parasitics,
                    tuple(typical.gains), noise, noise_vrms, noise_temperature_c, target, choice.section2)
    return sizing, tried


def built(caps, unit, mim_scale=1.0, across=None):
    """The capacitors as drawn in cap_cmim, at a corner's MIM area capacitance, with the wiring across their
    plates."""
    across = across or {}
    return {name: sum(mim_capacitance(*piece, area_scale=mim_scale)
                      for piece in realize(value - across.get(name, 0.0), unit)) + across.get(name, 0.0)
            for name, value in caps.items()}


def predict_built(caps, unit, corners, fs):
    """{corner: (f0, Q)} of the drawn capacitors, each piece at the corner's MIM area capacitance."""
    _need_corners(corners)
    return {name: charge_model(built(caps, unit, corner.mim_scale, corner.parasitics.across), corner.parasitics,
                               corner.gains).f0_q(fs)
            for name, corner in corners.items()}


# Realization in cap_cmim

def mim_capacitance(width_um, length_um, area_scale=1.0):
    return (area_scale * MIM_AREA * width_um * length_um + MIM_EDGE * 2 * (width_um + length_um)) * 1e-15


def _square_for(capacitance):
    """Side of a square MIM of this capacitance, on the grid."""
    femto = capacitance * 1e15
    side = (-4 * MIM_EDGE + math.sqrt(16 * MIM_EDGE ** 2 + 4 * MIM_AREA * femto)) / (2 * MIM_AREA)
    return round(side / GRID_UM) * GRID_UM


def realize(capacitance, unit):
    """Whole units of a square unit cell, and one smaller square for the rest, as (width, length) pairs in um."""
    side = _square_for(unit)
    if side < 2.0:
        raise SizingError(f"a unit of {unit * 1e15:.1f} fF is below the smallest MIM the rules allow")
    cell = mim_capacitance(side, side)
    count = int(capacitance / cell + 1e-9)
    pieces = [(side, side)] * count
    rest = capacitance - count * cell
    rest_side = _square_for(rest) if rest > 0.02 * cell else 0.0
    if rest_side >= 2.0:
        pieces.append((rest_side, rest_side))
    elif rest > 0 and count:
        # A rest too small for a square of its own goes into the last unit, since the filter moves by
        # several percent for 0.1% on some capacitors.
        grown = _square_for(rest + cell)
        pieces[-1] = (grown, grown)
    return pieces


def write_netlist(sizing, cell, path, generator):
    names = SECTIONS[cell]
    ports = " ".join(f"{name}_top {name}_bottom" for name in names)
    lines = [f"* Generated by {generator}; do not edit.", f".subckt {cell} {ports}"]
    for name in names:
        across = sizing.parasitics.across.get(name, 0.0)
        pieces = realize(sizing.caps[name] - across, sizing.unit)
        built = sum(mim_capacitance(*piece) for piece in pieces)
        wiring = f", with {across * 1e15:.3f} fF of wiring across its plates" if across else ""
        lines.append(f"* {name.upper()} solved {sizing.caps[name] * 1e15:.3f} fF, built {built * 1e15:.3f} fF{wiring}")
        for index, (width, length) in enumerate(pieces):
            lines.append(f"x{name}_{index} {name}_top {name}_bottom cap_cmim w={width:.3f}u l={length:.3f}u")
    lines += [f".ends {cell}", ""]
    Path(path).write_text("\n".join(lines))


def corner_lines(sizing, plan, tried):
    """The record's corner section: each corner's terms, the prediction on the drawn capacitors beside any ring
    run, and the best choice at each unit."""
    requested = sizing.requested or sizing.target
    found = predict_built(sizing.caps, sizing.unit, plan.corners, requested.fs)
    lines = ["## Corners", "",
             f"Each corner's own MIM area capacitance, parasitics, switch charge, leakage and UGA gains feed the "
             f"charge equations. The capacitors are exact at typical for a design f0 of "
             f"{sizing.target.f0 / 1e3:.4f} kHz and Q of {sizing.target.q:.4f}, which centre the corners on the "
             f"target, so that the worst corner lies least outside f0 within {100 * F0_WINDOW:g}% and Q within "
             f"{requested.q - Q_HALF_WINDOW:g} to {requested.q + Q_HALF_WINDOW:g}.", "",
             "| Corner | MIM scale | UGA1 gain | UGA2 gain | x1 PH1 fF | x1 PH2 fF | x2 PH1 fF | x2 PH2 fF |",
             "|---|---|---|---|---|---|---|---|"]
    for name in CORNERS:
        corner = plan.corners[name]
        nodes = [corner.parasitics.at_node(node, phase) * 1e15 for node in FLOATING for phase in ("even", "odd")]
        lines.append(f"| {name} | {corner.mim_scale:.3f} | {corner.gains[0]:.5f} | {corner.gains[1]:.5f} | "
                     + " | ".join(f"{value:.2f}" for value in nodes) + " |")
    lines += ["", "Leakage into each island, as a current at VCM and its slope against the node's level:", "",
              "| Corner | Input node | Phase | nA | nA/V | Source |", "|---|---|---|---|---|---|"]
    for name in CORNERS:
        lines += [f"| {name} | {node} | {phase.upper()} | {current * 1e9:+.4f} | {slope * 1e9:+.3f} | {source} |"
                  for node, phase, current, slope, source in plan.leak_sources[name]]
    lines += ["", "Prediction of the drawn capacitors, and the ring runs that check it:", "",
              "| Corner | f0 kHz | f0 error % | Q | Ring f0 kHz | Ring Q |", "|---|---|---|---|---|---|"]
    for name in CORNERS:
        f0, q = found[name]
        ring = plan.rings.get(name)
        measured = f"{ring[0] / 1e3:.3f} | {ring[1]:.3f}" if ring else "not run | not run"
        lines.append(f"| {name} | {f0 / 1e3:.4f} | {100 * (f0 / requested.f0 - 1):+.2f} | {q:.3f} | {measured} |")
    if plan.rings:
        lines += ["", "Ring runs:", ""] + [f"- {name}: {plan.rings[name][2]}" for name in CORNERS if name in plan.rings]
    lines += ["", f"Best choice at each unit within {plan.total_max * 1e12:g} pF, with the error of the worst corner as "
              f"a share of its window:", "",
              "| Unit fF | m | Section 2 scale | Total pF | Worst corner | Error |", "|---|---|---|---|---|---|"]
    for unit in dict.fromkeys(unit for unit, _ in tried):
        allowed = [choice for each, choice in tried if each == unit and choice.total <= plan.total_max]
        if allowed:
            choice = min(allowed, key=lambda each: each.error)
            lines.append(f"| {unit * 1e15:.2f} | {choice.m:.3f} | {choice.section2:.3f} | {choice.total * 1e12:.2f} | "
                         f"{choice.worst} | {choice.error:.3f} |")
    return lines + [""]


def write_record(sizing, sources, path, generator, charge_sources=(), corners=()):
    model = sizing.model()
    b0, b1, b2, a1, a2 = model.coefficients()
    ratios = section_coefficients(sizing.caps, sizing.gains)
    c = sizing.coefficients
    requested = sizing.requested or sizing.target
    lines = [f"# Capacitor sizing record", "", f"Generated by {generator}; do not edit.", "",
             "## Request", "",
             "| Quantity | Value |", "|---|---|",
             f"| fs | {requested.fs / 1e3:g} kHz |", f"| f0 | {requested.f0 / 1e3:g} kHz |",
             f"| Q | {requested.q:g} |", f"| Midband gain | {requested.gain:g} |",
             *([f"| Design f0, Q at typical | {sizing.target.f0 / 1e3:.4f} kHz, {sizing.target.q:.4f} |",
                f"| Section 2 scale | {sizing.section2:.3f} |"] if sizing.requested else []),
             f"| hD, a1D, a2D | {c.hd:.6f}, {c.a1d:.6f}, {c.a2d:.6f} |",
             f"| UGA gains | {sizing.gains[0]:.5f}, {sizing.gains[1]:.5f} |",
             f"| kT/C budget | {sizing.budget_vrms * 1e3:.3f} mV rms at {sizing.noise_temperature_c:g} C |", "",
             "## Parasitics assumed", "",
             "| Place | Part | fF | Source |", "|---|---|---|---|"]
    lines += [f"| {where} | {part} | {value * 1e15:.2f} | {source} |" for where, part, value, source in sources]
    lines += ["", "| Input node | PH1 fF | PH2 fF |", "|---|---|---|"]
    lines += [f"| {node} | {sizing.parasitics.at_node(node, 'even') * 1e15:.2f} | "
              f"{sizing.parasitics.at_node(node, 'odd') * 1e15:.2f} |" for node in FLOATING]
    lines += ["", "## Switch charge assumed", ""]
    if charge_sources:
        lines += ["The charge left on an input node's island for the next phase is the fixed part plus the slope "
                  "times a level less VCM at the end of the phase. The level is the node's own, or the output at "
                  "which a plate of the island was held.", "",
                  "| Input node | Phase end | Level | Fixed fC | Slope fF/V | Source |", "|---|---|---|---|---|---|"]
        lines += [f"| {node} | {end.upper()} | {level} | {fixed * 1e15:.3f} | {slope * 1e15:.3f} | {source} |"
                  for node, end, level, fixed, slope, source in charge_sources]
    else:
        lines.append("No switch charge is assumed.")
    f0, q = model.f0_q(sizing.target.fs)
    lines += ["", "Sensitivities of the solved design, with f0 and Q read from the poles of the charge equations as "
              "the ring fit reads one damped mode:", "",
              "| Input node | Phase end | Level | f0 % per fF/V | Q % per fF/V | VOUT mV per fC |",
              "|---|---|---|---|---|---|"]
    for key, (df0, dq, dvout) in sensitivities(sizing.caps, sizing.parasitics, sizing.gains,
                                               sizing.target.fs).items():
        node, end, level = (*key, key[0]) if len(key) == 2 else key
        offset = f"{dvout:+.4f}" if len(key) == 2 else f"as {node} at {end.upper()}"
        lines.append(f"| {node} | {end.upper()} | {level} | {df0:+.4f} | {dq:+.4f} | {offset} |")
    lines += ["", f"The poles give f0 = {f0 / 1e3:.4f} kHz and Q = {q:.4f}. The fixed parts give a VOUT offset of "
              f"{model.offset * 1e3:+.3f} mV at the end of PH1 with VIN at VCM."]
    lines += ["", "## Capacitors", "", f"The unit is {sizing.unit * 1e15:.2f} fF and the total "
              f"{sizing.total * 1e12:.2f} pF, with m = {sizing.m:.4f}.", "",
              "| Capacitor | Solved fF | Wiring across fF | Units | Built fF |", "|---|---|---|---|---|"]
    for name in CAPACITORS:
        across = sizing.parasitics.across.get(name, 0.0)
        pieces = realize(sizing.caps[name] - across, sizing.unit)
        built = sum(mim_capacitance(*piece) for piece in pieces)
        lines.append(f"| {name.upper()} | {sizing.caps[name] * 1e15:.3f} | {across * 1e15:.3f} | "
                     f"{(sizing.caps[name] - across) / sizing.unit:.3f} | {built * 1e15:.3f} |")
    lines += ["", "## Result in the charge equations", "",
              "| Coefficient | Value |", "|---|---|",
              f"| b0 / hD | {b0 / c.hd:.12f} |", f"| b1 (no capacitor can cancel it) | {b1:.3e} |",
              f"| b2 / hD | {b2 / c.hd:.12f} |", f"| a1 | {a1:.12f} |", f"| a2 | {a2:.12f} |",
              f"| kT/C noise at VOUT | {sizing.noise_vrms * 1e3:.4f} mV rms |",
              "", "Ratios without parasitics: " + ", ".join(f"{key} = {value:.5f}" for key, value in ratios.items()), ""]
    Path(path).write_text("\n".join(lines + list(corners)))


# Request file

def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _read_terms(table, path, fs, label=""):
    """Parasitics, their sources, switch-charge sources and leakage sources of one set of [[parasitic]],
    [[switch_charge]] and [[leakage]] entries."""
    parasitics, sources, charge_sources, leak_sources = Parasitics({"x1": 0.0, "x2": 0.0}, {}), [], [], []
    for entry in table.get("switch_charge", []):
        where, end, fixed, slope = entry.get("at"), entry.get("end"), entry.get("q0_fc"), entry.get("slope_ffv")
        level = entry.get("level", where)
        if where not in FLOATING or end not in PHASE_ENDS:
            raise SizingError(f"{path}: {label}the switch charge {entry!r} is not at an input node (x1, x2) and a "
                              f"phase end (ph1, ph2)")
        if level not in (where, *(term[2] for term in switch_charge_terms() if term[:2] == (where, end) and
                                   len(term) == 3)):
            raise SizingError(f"{path}: {label}the switch charge {entry!r} has a level that no plate of that island "
                              f"holds")
        if not (_number(fixed) and _number(slope)):
            raise SizingError(f"{path}: {label}the switch charge {entry!r} needs q0_fc and slope_ffv as finite numbers")
        if not entry.get("source"):
            raise SizingError(f"{path}: {label}the switch charge {entry!r} needs a source")
        key = (where, end)
        parasitics.charge_fixed[key] = parasitics.charge_fixed.get(key, 0.0) + fixed * 1e-15
        key = key if level == where else (where, end, level)
        parasitics.charge_slope[key] = parasitics.charge_slope.get(key, 0.0) + slope * 1e-15
        charge_sources.append((where, end, level, fixed * 1e-15, slope * 1e-15, entry["source"]))
    for entry in table.get("leakage", []):
        where, phase, current, slope = entry.get("at"), entry.get("phase"), entry.get("na"), entry.get("slope_nav")
        if where not in FLOATING or phase not in PHASE_ENDS:
            raise SizingError(f"{path}: {label}the leakage {entry!r} is not at an input node (x1, x2) in a phase "
                              f"(ph1, ph2)")
        if not (_number(current) and _number(slope)) or not entry.get("source"):
            raise SizingError(f"{path}: {label}the leakage {entry!r} needs na and slope_nav as finite numbers and a "
                              f"source")
        if (where, phase) in parasitics.leak_fixed:
            raise SizingError(f"{path}: {label}two leakage entries at {where} in {phase}")
        # A phase and the gap after it last half a clock period
        parasitics.leak_fixed[(where, phase)] = current * 1e-9 / (2 * fs)
        parasitics.leak_slope[(where, phase)] = slope * 1e-9 / (2 * fs)
        leak_sources.append((where, phase, current * 1e-9, slope * 1e-9, entry["source"]))
    for entry in table.get("parasitic", []):
        where, value = entry.get("at"), entry.get("ff")
        # A fitted remainder corrects the node's other entries and may take either sign
        fitted = entry.get("part") == REMAINDER and where in FLOATING
        if not _number(value) or (value < 0 and not fitted) or not entry.get("source"):
            raise SizingError(f"{path}: {label}the parasitic {entry!r} needs ff (zero or more) and a source")
        if entry.get("across"):
            if where not in CAPACITORS:
                raise SizingError(f"{path}: {label}wiring across the plates at {where!r} is not at a capacitor")
            parasitics.across[where] = parasitics.across.get(where, 0.0) + value * 1e-15
        elif where in FLOATING:
            parasitics.node[where] += value * 1e-15
        elif where in CAPACITORS:
            parasitics.top[where] = parasitics.top.get(where, 0.0) + value * 1e-15
        else:
            raise SizingError(f"{path}: {label}a parasitic at {where!r} is at neither x1, x2 nor a capacitor's top "
                              f"plate")
        sources.append((where, entry.get("part", ""), value * 1e-15, entry["source"]))
    return parasitics, sources, charge_sources, leak_sources


def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None


def read_request(path):
    """The typical corner's request: target, parasitics, gains, noise budget and temperature, parasitic sources
    and switch-charge sources."""
    table = _load(path)
    try:
        request = table["target"]
        target = Target(request["fs_hz"], request["f0_hz"], request["q"], request.get("gain", 1.0))
        noise = table["noise"]
        gains = (table["gain"]["uga1"], table["gain"]["uga2"])
        table["parasitic"]
    except KeyError as error:
        raise SizingError(f"{path} lacks {error}") from None
    target.check()
    parasitics, sources, charge_sources, _ = _read_terms(table, path, target.fs)
    return target, parasitics, gains, noise["vrms"], noise["temperature_c"], sources, charge_sources


@dataclasses.dataclass
class Plan:
    """The corners and what the solver may choose: unit scales over the kT/C unit, m, section 2 scales and the
    total MIM. rings holds (f0, Q, source) of ring runs by corner."""

    corners: dict
    unit_scales: tuple
    m_values: tuple
    section2_values: tuple
    total_max: float
    rings: dict
    leak_sources: dict


def read_plan(path):
    """The request's corners, with the typical corner from its top-level entries and the others from its
    [[corner]] tables. Every corner must carry the places and terms that the typical corner carries, a MIM scale,
    both UGA gains and leakage at each input node in each phase."""
    table = _load(path)
    target, typical, gains, *_, sources, _ = read_request(path)
    try:
        choice = table["choice"]
        plan = (tuple(choice["unit_scales"]), tuple(choice["m"]), tuple(choice["section2"]), choice["mim_max_pf"] * 1e-12)
    except (KeyError, TypeError) as error:
        raise SizingError(f"{path}: the [choice] table lacks {error}") from None
    if not all(values and all(_number(value) for value in values) for values in plan[:3]) or not _number(plan[3]):
        raise SizingError(f"{path}: the [choice] table needs lists of numbers and a number for mim_max_pf")
    places = {"typical": {where for where, *_ in sources}}
    corners = {"typical": Corner("typical", 1.0, typical, tuple(gains))}
    leak_sources = {"typical": _read_terms(table, path, target.fs)[3]}
    for entry in table.get("corner", []):
        name = entry.get("name")
        if name not in CORNERS[1:] or name in corners:
            raise SizingError(f"{path}: a [[corner]] named {name!r} is not one of {', '.join(CORNERS[1:])} or "
                              f"repeats")
        label = f"at {name}, "
        if not _number(entry.get("mim_scale")) or not entry.get("mim_source"):
            raise SizingError(f"{path}: {label}the corner needs mim_scale and mim_source")
        if not (_number(entry.get("uga1")) and _number(entry.get("uga2"))) or not entry.get("gain_source"):
            raise SizingError(f"{path}: {label}the corner needs the UGA gains uga1 and uga2 and a gain_source")
        parasitics, found, _, leak_sources[name] = _read_terms(entry, path, target.fs, label)
        corners[name] = Corner(name, entry["mim_scale"], parasitics, (entry["uga1"], entry["uga2"]))
        places[name] = {where for where, *_ in found}
    _need_corners(corners)
    for name, corner in corners.items():
        held = corner.parasitics
        missing = [f"a parasitic at {where}" for where in (*FLOATING, *CAPACITORS)
                   if where in places["typical"] and where not in places[name]]
        missing += [f"the switch charge at {' '.join(key).upper()}" for key in switch_charge_terms()
                    if key not in held.charge_slope]
        missing += [f"the leakage at {node} in {phase.upper()}" for node in FLOATING for phase in PHASE_ENDS
                    if (node, phase) not in held.leak_fixed]
        if missing:
            raise SizingError(f"{path}: the corner {name} lacks {', '.join(missing)}")
    rings = {}
    for entry in table.get("ring", []):
        corner, f0, q = entry.get("corner"), entry.get("f0_khz"), entry.get("q")
        if corner not in CORNERS or not (_number(f0) and _number(q)) or not entry.get("source"):
            raise SizingError(f"{path}: the ring {entry!r} needs a corner, f0_khz, q and a source")
        rings[corner] = (f0 * 1e3, q, entry["source"])
    return Plan(corners, *plan, rings, leak_sources)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m docub.solver", description=__doc__)
    parser.add_argument("request", help="TOML with the target, noise budget, UGA gains and parasitics")
    parser.add_argument("--netlists", required=True, help="folder for caps1.sp and caps2.sp")
    parser.add_argument("--record", required=True, help="Markdown record of what was assumed")
    args = parser.parse_args(argv)
    generator = "python3 -m docub.solver " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        target, parasitics, gains, noise, temperature, sources, charge_sources = read_request(args.request)
        corners = ()
        if "choice" in _load(args.request):
            plan = read_plan(args.request)
            sizing, tried = size_corners(target, plan, noise, temperature)
            corners = corner_lines(sizing, plan, tried)
        else:
            sizing = solve(target, parasitics, gains, noise, temperature)
    except SizingError as error:
        print(f"solver: {error}", file=sys.stderr)
        return 1
    for cell in SECTIONS:
        write_netlist(sizing, cell, Path(args.netlists) / f"{cell}.sp", generator)
    write_record(sizing, sources, args.record, generator, charge_sources, corners)
    print(f"unit {sizing.unit * 1e15:.2f} fF, total {sizing.total * 1e12:.2f} pF, noise {sizing.noise_vrms * 1e3:.3f} mV, "
          f"VOUT offset {sizing.model().offset * 1e3:+.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
