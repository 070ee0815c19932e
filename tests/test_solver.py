import dataclasses
import math
import pathlib

import numpy as np
import pytest

from docub import solver
from docub.solver import Parasitics, SizingError, Target

TARGET = Target(200e3, 10e3, 5.0, 1.0)
KT_105 = solver.BOLTZMANN * (105 + 273.15)


# Independent charge-level simulation, written phase by phase from the switching table

def simulate(caps, parasitics, gains, vin, noise=None):
    """VOUT at the end of each PH1. noise(n, phase) gives the sampled charges joining x1 and x2."""
    c, g1, g2 = caps, *gains
    ct = {name: parasitics.top.get(name, 0.0) for name in solver.CAPACITORS}
    cx1, cx2 = parasitics.node.get("x1", 0.0), parasitics.node.get("x2", 0.0)

    def left(node, end, level, output):
        # charge that the opening switches leave on the node's island, levels against VCM
        return (parasitics.charge_fixed.get((node, end), 0.0) + parasitics.charge_slope.get((node, end), 0.0) * level
                + parasitics.charge_slope.get((node, end, "o2" if node == "x1" else "o1"), 0.0) * output)

    x1e = x2e = vin_e = 0.0
    out = []
    for n, v in enumerate(vin):
        q1, q2 = noise(n, "odd") if noise else (0.0, 0.0)
        q1 += left("x1", "ph1", x1e, g2 * x2e)
        q2 += left("x2", "ph1", x2e, g1 * x1e)
        # PH2: Co1 and C3 onto x1, Co2, C5 and C6 onto x2
        charge1 = (c["c3"] + ct["c3"]) * g2 * x2e + cx1 * x1e + q1
        x1o = charge1 / (c["co1"] + ct["co1"] + c["c3"] * (1 - g1) + ct["c3"] + cx1)
        charge2 = -c["c5"] * g1 * x1e - c["c6"] * vin_e + cx2 * x2e + q2
        x2o = charge2 / (c["co2"] + ct["co2"] + (c["c5"] + c["c6"]) * (1 - g2) + ct["c5"] + ct["c6"] + cx2)

        q1, q2 = noise(n, "even") if noise else (0.0, 0.0)
        q1 += left("x1", "ph2", x1o, g2 * x2o)
        q2 += left("x2", "ph2", x2o, g1 * x1o)
        # PH1: C1 and Cs1 onto x1, C4 and Cs2 onto x2
        charge1 = c["c1"] * v + (c["cs1"] + ct["cs1"]) * g1 * x1o + cx1 * x1o + q1
        x1e = charge1 / (c["c1"] + ct["c1"] + c["cs1"] + ct["cs1"] + cx1)
        charge2 = c["c4"] * g1 * x1e + (c["cs2"] + ct["cs2"]) * g2 * x2o + cx2 * x2o + q2
        x2e = charge2 / (c["c4"] + ct["c4"] + c["cs2"] + ct["cs2"] + cx2)
        vin_e = v
        out.append(g1 * x1e)
    return np.array(out)


def identify(caps, parasitics, gains):
    """(b0, b1, b2, a1, a2) fitted to the simulated response to a seeded random input.

    A constant column takes up the offset of any fixed switch charge.
    """
    rng = np.random.default_rng(7)
    u = rng.standard_normal(400)
    y = simulate(caps, parasitics, gains, u)
    rows = [[y[n - 1], -y[n - 2], u[n], u[n - 1], u[n - 2], 1.0] for n in range(2, len(u))]
    a1, a2, b0, b1, b2, _ = np.linalg.lstsq(np.array(rows), y[2:], rcond=None)[0]
    return b0, b1, b2, a1, a2


def pole_f0(a1, a2, fs=200e3):
    return pole_f0_q(a1, a2, fs)[0]


def pole_f0_q(a1, a2, fs=200e3):
    radius = math.sqrt(a2)
    theta = math.acos(a1 / (2 * radius))
    sigma, omega = -math.log(radius) * fs, theta * fs
    return math.hypot(sigma, omega) / (2 * math.pi), math.hypot(sigma, omega) / (2 * sigma)


PARASITICS = Parasitics({"x1": 24e-15, "x2": 31e-15}, {"c3": 9e-15, "co1": 5e-15, "cs1": 5e-15, "c5": 5e-15,
                                                        "co2": 5e-15, "c4": 4e-15, "cs2": 3e-15, "c1": 3e-15, "c6": 3e-15})
GAINS = (0.9994, 0.9991)


@pytest.fixture(scope="module")
def solved():
    return solver.solve(TARGET, PARASITICS, GAINS)


# Coefficients and closed form

def test_bilinear_coefficients():
    c = solver.bilinear_bandpass(TARGET)
    assert c.hd == pytest.approx(0.029975, abs=1e-6)
    assert c.a1d == pytest.approx(1.845096, abs=1e-6)
    assert c.a2d == pytest.approx(0.940049, abs=1e-6)


def test_ideal_reproduces_closed_form():
    sizing = solver.solve(TARGET)
    ratios = solver.section_coefficients(sizing.caps)
    assert solver.minimum_capacitance_m(sizing.coefficients) == pytest.approx(1.526, abs=5e-4)
    assert sizing.m == pytest.approx(1.526, abs=5e-4)
    assert ratios["A3"] == pytest.approx(2.815, abs=5e-4)
    assert ratios["B1"] == pytest.approx(0.6554, abs=5e-5)
    assert ratios["B2"] == pytest.approx(0.3339, abs=5e-5)
    assert ratios["B3"] == pytest.approx(0.01065, abs=5e-6)
    assert ratios["A1"] == pytest.approx(0.02998, abs=5e-6)
    f1 = sizing.caps["c1"] + sizing.caps["cs1"]
    expected = solver.closed_form(sizing.coefficients, f1, sizing.caps["co1"])
    for name in solver.CAPACITORS:
        assert sizing.caps[name] == pytest.approx(expected[name], rel=1e-7), name
    assert min(sizing.caps.values()) == pytest.approx(sizing.unit, rel=1e-9)


def test_minimum_is_minimum():
    sizing = solver.solve(TARGET)
    f1, f2 = sizing.caps["c1"] + sizing.caps["cs1"], sizing.caps["co1"]
    m0 = solver.minimum_capacitance_m(sizing.coefficients)
    for m in (m0 * 0.97, m0 * 1.03):
        c = sizing.coefficients
        others = {"c3": m * c.a1d * f2 / (1 - c.hd), "c5": c.a2d * f2 / (c.a1d * (m - 1)), "c6": c.hd * f2 / (c.a1d * (m - 1))}
        assert 2 * f1 + 2 * f2 + sum(others.values()) > 2 * f1 + 2 * f2 + sum(sizing.caps[name] for name in others)


# Exact coefficients with parasitics and finite gain

def assert_target(sizing, parasitics):
    """The independent simulation of the sized design gives hD, a1D and a2D to 1e-9, and returns b1."""
    b0, b1, b2, a1, a2 = identify(sizing.caps, parasitics, GAINS)
    c = sizing.coefficients
    assert b0 / c.hd == pytest.approx(1, abs=1e-9)
    assert b2 / c.hd == pytest.approx(-1, abs=1e-9)
    assert a1 == pytest.approx(c.a1d, abs=1e-9)
    assert a2 == pytest.approx(c.a2d, abs=1e-9)
    return b1


def test_solved_design_holds_in_independent_simulation(solved):
    b1 = assert_target(solved, PARASITICS)
    # b1 comes from the memory of x2 and no capacitor of this topology cancels it, so it is only bounded
    assert 0 < -b1 < 5e-3 * solved.coefficients.hd
    assert solver.charge_model(solved.caps, PARASITICS, GAINS).coefficients()[1] == pytest.approx(b1, rel=1e-6)


def test_unsized_design_misses_in_independent_simulation(solved):
    ideal = solver.solve(TARGET, unit=solved.unit).caps
    b0, b1, b2, a1, a2 = identify(ideal, PARASITICS, GAINS)
    assert abs(pole_f0(a1, a2) / 10e3 - 1) > 5e-3


def test_every_capacitor_at_least_one_unit(solved):
    assert min(solved.caps.values()) == pytest.approx(solved.unit, rel=1e-9)
    assert solved.caps["c1"] == pytest.approx(solved.unit, rel=1e-9)
    assert solved.caps["c6"] == pytest.approx(solved.unit, rel=1e-9)


def _f0_shift(caps, parasitics, gains):
    b0, b1, b2, a1, a2 = solver.charge_model(caps, parasitics, gains).coefficients()
    target = solver.bilinear_bandpass(TARGET)
    return pole_f0(a1, a2) / pole_f0(target.a1d, target.a2d) - 1


@pytest.mark.parametrize("node", ["x1", "x2"])
def test_doubled_parasitic_moves_correction_the_right_way(node):
    unit = 150e-15
    ideal = solver.solve(TARGET, unit=unit).caps
    moves = []
    for value in (15e-15, 30e-15):
        parasitics = Parasitics({node: value})
        error = _f0_shift(ideal, parasitics, (1.0, 1.0))
        corrected = solver.solve(TARGET, parasitics, unit=unit).caps
        correction = _f0_shift(corrected, Parasitics(), (1.0, 1.0))
        # The sized capacitors, seen without parasitics, are off by about as much the other way
        assert correction == pytest.approx(-error, rel=0.15)
        moves.append(correction)
    assert moves[1] / moves[0] == pytest.approx(2.0, rel=0.1)


def test_parasitic_at_x2_dominates_as_budgeted():
    unit = 200e-15
    ideal = solver.solve(TARGET, unit=unit).caps
    at_x2 = _f0_shift(ideal, Parasitics({"x2": 10e-15}), (1, 1))
    at_x1 = _f0_shift(ideal, Parasitics({"x1": 10e-15}), (1, 1))
    assert at_x2 == pytest.approx(0.019, rel=0.3)
    assert abs(at_x1) < abs(at_x2) / 5


def test_halved_gain_error_halves_correction():
    unit = 150e-15
    shifts = []
    for error in (2e-3, 1e-3):
        gains = (1 - error, 1 - error)
        corrected = solver.solve(TARGET, gains=gains, unit=unit).caps
        ideal = solver.solve(TARGET, unit=unit).caps
        shifts.append(_f0_shift(corrected, Parasitics(), (1, 1)))
        assert _f0_shift(corrected, Parasitics(), (1, 1)) == pytest.approx(-_f0_shift(ideal, Parasitics(), gains), rel=0.15)
    assert shifts[0] / shifts[1] == pytest.approx(2.0, rel=0.1)


# Switch charge

# About what the first sections left at typical: fF/V and fC by (node, phase end), and C3's top at o2
SLOPES = {("x1", "ph1"): 4e-15, ("x1", "ph1", "o2"): 10e-15, ("x1", "ph2"): 6e-15, ("x2", "ph1"): 3e-15,
          ("x2", "ph2"): 5e-15}
FIXED = {("x1", "ph1"): 2e-15, ("x1", "ph2"): -1.5e-15, ("x2", "ph1"): 1e-15, ("x2", "ph2"): 7e-15}


def with_charge(parasitics, slopes=SLOPES, fixed=FIXED):
    return dataclasses.replace(parasitics, charge_slope=dict(slopes), charge_fixed=dict(fixed))


@pytest.fixture(scope="module")
def solved_with_charge():
    return solver.solve(TARGET, with_charge(PARASITICS), GAINS)


def test_zero_switch_charge_reproduces_result(solved):
    zeros = {key: 0.0 for key in SLOPES}
    again = solver.solve(TARGET, with_charge(PARASITICS, zeros, {key: 0.0 for key in FIXED}), GAINS)
    assert again.unit == solved.unit
    assert again.caps == solved.caps
    assert again.noise_vrms == solved.noise_vrms
    assert solver.charge_model(again.caps, again.parasitics, GAINS).offset == 0.0


def test_switch_charge_design_holds_in_independent_simulation(solved_with_charge, solved):
    parasitics = with_charge(PARASITICS)
    assert_target(solved_with_charge, parasitics)
    # The slopes must have moved the design, or the test shows nothing
    assert abs(solved_with_charge.caps["c5"] / solved.caps["c5"] - 1) > 1e-3
    b0, b1, b2, a1, a2 = identify(solved.caps, parasitics, GAINS)
    assert abs(a2 - solved.coefficients.a2d) > 1e-4


def test_offset_from_fixed_charge_in_independent_simulation(solved_with_charge):
    parasitics = with_charge(PARASITICS)
    out = simulate(solved_with_charge.caps, parasitics, GAINS, np.zeros(4000))
    offset = solver.charge_model(solved_with_charge.caps, parasitics, GAINS).offset
    assert out[-1] == pytest.approx(offset, rel=1e-9)
    assert abs(offset) > 1e-3
    # each fixed part alone, against the reported mV per fC
    reported = solver.sensitivities(solved_with_charge.caps, parasitics, GAINS, TARGET.fs)
    for key in FIXED:
        alone = with_charge(PARASITICS, SLOPES, {key: 1e-15})
        out = simulate(solved_with_charge.caps, alone, GAINS, np.zeros(4000))
        assert 1e3 * out[-1] == pytest.approx(reported[key][2], rel=1e-6), key


@pytest.mark.parametrize("key", sorted(SLOPES))
def test_doubled_slope_moves_poles_as_reported(solved_with_charge, key):
    """The solved design sits at the target f0 and Q. Doubling one slope, with the capacitors kept, moves f0
    and Q by the reported sensitivity times that slope. The second-order part of a shift of d, as a fraction
    of it, is about d itself (6.4% in Q for 5 fF/V more at x2 at the end of PH2 lands 4.9% above the
    first-order figure), so the tolerance is d plus 1% of the shift."""
    reported = solver.sensitivities(solved_with_charge.caps, with_charge(PARASITICS), GAINS, TARGET.fs)[key]
    doubled = dict(SLOPES)
    doubled[key] *= 2
    b0, b1, b2, a1, a2 = identify(solved_with_charge.caps, with_charge(PARASITICS, doubled), GAINS)
    target = pole_f0_q(solved_with_charge.coefficients.a1d, solved_with_charge.coefficients.a2d)
    moved = pole_f0_q(a1, a2)
    for index in (0, 1):
        shift = 100 * (moved[index] / target[index] - 1)
        expected = reported[index] * SLOPES[key] * 1e15
        assert shift == pytest.approx(expected, rel=abs(expected) / 100 + 0.01, abs=2e-3), (key, index)


def test_sensitivities_agree_with_charge_model_figures(solved):
    """x2 at the end of PH2 weighs most: +1.3% in Q and +0.29% in f0 per fF/V, then x1 at the end of PH2
    (+0.25% in Q) and at the end of PH1 (-0.11% in f0)."""
    found = solver.sensitivities(solved.caps, PARASITICS, GAINS, TARGET.fs)
    assert found[("x2", "ph2")][1] == pytest.approx(1.3, abs=0.05)
    assert found[("x2", "ph2")][0] == pytest.approx(0.29, abs=0.01)
    assert found[("x1", "ph2")][1] == pytest.approx(0.25, abs=0.02)
    assert found[("x1", "ph1")][0] == pytest.approx(-0.11, abs=0.01)


def test_three_ff_per_volt_a_unit_raises_q():
    """3 fF/V on every unit opening onto x1 or x2 (6 and 3 units onto x1, 5 and 3 onto x2) gives Q = 6.5
    and a gain of 1.26 to 1.29 on the design solved without it."""
    sizing = solver.solve(TARGET, PARASITICS, GAINS)
    units = {("x1", "ph2"): 6, ("x1", "ph1"): 3, ("x2", "ph2"): 5, ("x2", "ph1"): 3}
    parasitics = with_charge(PARASITICS, {key: 3e-15 * count for key, count in units.items()}, {})
    model = solver.charge_model(sizing.caps, parasitics, GAINS)
    assert model.f0_q(TARGET.fs)[1] == pytest.approx(6.5, abs=0.1)
    assert 1.25 < abs(model.response(10e3, TARGET.fs)) < 1.29


@pytest.mark.parametrize("field, key, value, words", [
    ("charge_slope", ("x2", "ph2"), float("nan"), "finite"),
    ("charge_fixed", ("x1", "ph1"), float("inf"), "finite"),
    ("charge_slope", ("x1", "ph1"), "3", "finite"),
    ("charge_slope", ("x3", "ph2"), 1e-15, "input node"),
    ("charge_fixed", ("x1", "ph3"), 1e-15, "phase end"),
    ("charge_slope", "x1_ph1", 1e-15, "input node"),
    ("charge_slope", ("x1", "ph1", "vin"), 1e-15, "input node"),
    ("charge_fixed", ("x1", "ph1", "o2"), 1e-15, "input node"),
])
def test_bad_switch_charge_fails(field, key, value, words):
    parasitics = dataclasses.replace(PARASITICS, **{field: {key: value}})
    with pytest.raises(SizingError, match=words):
        solver.solve(TARGET, parasitics, GAINS, unit=150e-15)


REQUEST_HEAD = ('[target]\nfs_hz = 200e3\nf0_hz = 10e3\nq = 5\n[noise]\nvrms = 1.2e-3\ntemperature_c = 105\n'
                '[gain]\nuga1 = 1\nuga2 = 1\n[[parasitic]]\nat = "x1"\nff = 1\nsource = "test"\n')


@pytest.mark.parametrize("table, entry, words", [
    ("switch_charge", 'at = "x3"\nend = "ph2"\nq0_fc = 1\nslope_ffv = 1\nsource = "test"', "input node"),
    ("switch_charge", 'at = "x2"\nend = "PH3"\nq0_fc = 1\nslope_ffv = 1\nsource = "test"', "phase end"),
    ("switch_charge", 'at = "x2"\nend = "ph2"\nq0_fc = nan\nslope_ffv = 1\nsource = "test"', "finite"),
    ("switch_charge", 'at = "x2"\nend = "ph2"\nslope_ffv = 1\nsource = "test"', "finite"),
    ("switch_charge", 'at = "x2"\nend = "ph2"\nq0_fc = 1\nslope_ffv = "1"\nsource = "test"', "finite"),
    ("switch_charge", 'at = "x2"\nend = "ph2"\nq0_fc = 1\nslope_ffv = 1', "source"),
    ("switch_charge", 'at = "x2"\nend = "ph2"\nlevel = "o1"\nq0_fc = 1\nslope_ffv = 1\nsource = "test"', "no plate"),
    ("leakage", 'at = "x3"\nphase = "ph1"\nna = 1\nslope_nav = 1\nsource = "test"', "input node"),
    ("leakage", 'at = "x1"\nphase = "ph3"\nna = 1\nslope_nav = 1\nsource = "test"', "phase"),
    ("leakage", 'at = "x1"\nphase = "ph1"\nna = nan\nslope_nav = 1\nsource = "test"', "finite"),
    ("leakage", 'at = "x1"\nphase = "ph1"\nslope_nav = 1\nsource = "test"', "finite"),
    ("leakage", 'at = "x1"\nphase = "ph1"\nna = 1\nslope_nav = 1', "source"),
])
def test_request_bad_entry_fails(tmp_path, table, entry, words):
    path = tmp_path / "request.toml"
    path.write_text(REQUEST_HEAD + f"[[{table}]]\n" + entry + "\n")
    with pytest.raises(SizingError, match=words):
        solver.read_request(path)


def test_request_switch_charge_reaches_record(tmp_path):
    path = tmp_path / "request.toml"
    path.write_text(REQUEST_HEAD + '[[switch_charge]]\nat = "x2"\nend = "ph2"\nq0_fc = 7\nslope_ffv = 2.5\n'
                    'source = "switch_charge bench, typical"\n[[switch_charge]]\nat = "x2"\nend = "ph2"\n'
                    'q0_fc = -1\nslope_ffv = 0.5\nsource = "second part"\n')
    target, parasitics, *_ = solver.read_request(path)
    assert parasitics.charge_slope == {("x2", "ph2"): pytest.approx(3e-15)}
    assert parasitics.charge_fixed == {("x2", "ph2"): pytest.approx(6e-15)}
    assert solver.main([str(path), "--netlists", str(tmp_path), "--record", str(tmp_path / "record.md")]) == 0
    record = (tmp_path / "record.md").read_text()
    assert "| x2 | PH2 | x2 | 7.000 | 2.500 | switch_charge bench, typical |" in record
    assert "Q % per fF/V" in record and "VOUT offset of" in record


# kT/C noise

def test_noise_scales_with_unit():
    small = solver.solve(TARGET, unit=100e-15)
    large = solver.solve(TARGET, unit=400e-15)
    assert small.noise_vrms / large.noise_vrms == pytest.approx(2.0, rel=1e-6)


def test_unit_meets_noise_budget(solved):
    assert solved.noise_vrms == pytest.approx(1.2e-3, rel=1e-5)
    assert 80e-15 < solved.unit < 400e-15


def test_noise_against_independent_monte_carlo():
    sizing = solver.solve(TARGET, PARASITICS, GAINS, unit=150e-15)
    caps, rng = sizing.caps, np.random.default_rng(11)
    joining = {"odd": (("co1", "c3"), ("co2", "c5", "c6")), "even": (("c1", "cs1"), ("c4", "cs2"))}

    def noise(n, phase):
        return tuple(sum(rng.standard_normal() * math.sqrt(KT_105 * (caps[name] + PARASITICS.top.get(name, 0.0)))
                         for name in names) for names in joining[phase])

    out = simulate(caps, PARASITICS, GAINS, np.zeros(40000), noise)
    measured = np.std(out[2000:])
    predicted = solver.output_noise(caps, PARASITICS, GAINS, 105.0)
    assert measured == pytest.approx(predicted, rel=0.05)


# Inputs that must fail

@pytest.mark.parametrize("target, words", [
    (Target(200e3, 10e3, 0.4), "below 0.5"),
    (Target(200e3, 100e3, 5.0), "fs/2"),
    (Target(200e3, 120e3, 5.0), "fs/2"),
    (Target(200e3, float("nan"), 5.0), "finite"),
    (Target(-200e3, 10e3, 5.0), "positive"),
])
def test_non_physical_target_fails(target, words):
    with pytest.raises(SizingError, match=words):
        solver.solve(target)


def test_negative_parasitic_fails():
    with pytest.raises(SizingError, match="zero or more"):
        solver.solve(TARGET, Parasitics({"x1": -1e-15, "x2": 0.0}))


@pytest.mark.parametrize("part, ff, fails", [("fitted remainder", -3.0, False), ("wiring", -3.0, True),
                                               ("fitted remainder", float("nan"), True)])
def test_only_a_fitted_remainder_may_be_negative(tmp_path, part, ff, fails):
    request = tmp_path / "request.toml"
    request.write_text(pathlib.Path("tests/cases/sizing_request.toml").read_text() + f"""
[[parasitic]]
at = "x1"
part = "{part}"
ff = {ff}
source = "test case"
""")
    if fails:
        with pytest.raises(SizingError, match="zero or more"):
            solver.read_request(request)
        return
    base = solver.read_request(pathlib.Path("tests/cases/sizing_request.toml"))[1]
    assert solver.read_request(request)[1].node["x1"] == pytest.approx(base.node["x1"] - 3e-15, abs=1e-21)


def test_unknown_place_fails():
    with pytest.raises(SizingError, match="unknown"):
        solver.solve(TARGET, Parasitics({"x3": 1e-15}))


@pytest.mark.parametrize("gains", [(0.5, 1.0), (1.0, 1.2), (float("nan"), 1.0), (0.999, -1.0)])
def test_non_physical_gain_fails(gains):
    with pytest.raises(SizingError, match="gain"):
        solver.solve(TARGET, gains=gains, unit=150e-15)


def test_request_file_missing_section_fails(tmp_path):
    path = tmp_path / "request.toml"
    path.write_text('[target]\nfs_hz = 200e3\nf0_hz = 10e3\nq = 5\n')
    with pytest.raises(SizingError, match="lacks"):
        solver.read_request(path)


def test_request_file_garbled_fails(tmp_path):
    path = tmp_path / "request.toml"
    path.write_text("[target\nfs_hz = \n")
    with pytest.raises(SizingError):
        solver.read_request(path)
    with pytest.raises(SizingError):
        solver.read_request(tmp_path / "absent.toml")


# Netlist and record

def test_realized_capacitors(solved):
    for name, value in solved.caps.items():
        pieces = solver.realize(value, solved.unit)
        built = sum(solver.mim_capacitance(*piece) for piece in pieces)
        assert built == pytest.approx(value, rel=2e-3, abs=0.5e-15), name
    assert len(solver.realize(solved.caps["c1"], solved.unit)) == 1


def test_small_rest_goes_into_the_last_unit():
    unit = 135e-15
    cell = solver.mim_capacitance(*solver.realize(unit, unit)[0])
    for value in (21 * cell + 0.01 * cell, 21 * cell + 0.3 * cell, 3 * cell + 1e-18):
        pieces = solver.realize(value, unit)
        built = sum(solver.mim_capacitance(*piece) for piece in pieces)
        assert built == pytest.approx(value, abs=0.1e-15)
    assert len(solver.realize(21 * cell + 0.01 * cell, unit)) == 21
    assert len(solver.realize(21 * cell + 0.3 * cell, unit)) == 22


def test_main_writes_netlists_and_record(tmp_path):
    status = solver.main(["tests/cases/sizing_request.toml", "--netlists", str(tmp_path), "--record", str(tmp_path / "record.md")])
    assert status == 0
    caps1 = (tmp_path / "caps1.sp").read_text()
    assert caps1.startswith("* Generated by python3 -m docub.solver")
    assert ".subckt caps1 c1_top c1_bottom cs1_top cs1_bottom co1_top co1_bottom c3_top c3_bottom" in caps1
    assert "m=" not in caps1
    caps2 = (tmp_path / "caps2.sp").read_text()
    assert caps2.count("cap_cmim") > 20
    record = (tmp_path / "record.md").read_text()
    assert "wiring estimate" in record and "| x2 |" in record


def test_main_fails_on_bad_request(tmp_path, capsys):
    path = tmp_path / "request.toml"
    path.write_text('[target]\nfs_hz = 200e3\nf0_hz = 150e3\nq = 5\n[noise]\nvrms = 1.2e-3\ntemperature_c = 105\n'
                    '[gain]\nuga1 = 1\nuga2 = 1\n[[parasitic]]\nat = "x1"\nff = 1\nsource = "test"\n')
    assert solver.main([str(path), "--netlists", str(tmp_path), "--record", str(tmp_path / "r.md")]) == 1
    assert "fs/2" in capsys.readouterr().err


def test_request_wiring_matches_wire_loads():
    """Section 1's wiring in the request is the estimate that the simulations carry, and section 2's comes
    from its extraction."""
    import re
    import tomllib
    from pathlib import Path

    loads = {}
    for name, node, value in re.findall(r"(?m)^c(\w+) (\w+) vss ([\d.]+)f$", Path("spice/wires.sp").read_text()):
        loads[node.removesuffix("_top")] = float(value)
    request = tomllib.loads(Path("design/sizing.toml").read_text())
    wiring = [entry for entry in request["parasitic"] if entry["part"] == "wiring"]
    first = {entry["at"]: entry["ff"] for entry in wiring if entry["at"] in ("x1", "c1", "cs1", "co1", "c3")}
    assert loads and first == pytest.approx(loads)
    second = [entry for entry in request["parasitic"] if entry["at"] in ("x2", "c4", "cs2", "co2", "c5", "c6")
              and "wiring" in entry["part"]]
    assert {entry["at"] for entry in second} == {"x2", "c4", "cs2", "co2", "c5", "c6"}
    assert all("extraction of cda2" in entry["source"] for entry in second)


# Leakage and corners

LEAK_FIXED = {("x1", "ph1"): 3e-15, ("x1", "ph2"): 1e-15, ("x2", "ph1"): 2e-15, ("x2", "ph2"): 4e-15}
LEAK_SLOPES = {("x1", "ph1"): -20e-15, ("x1", "ph2"): -8e-15, ("x2", "ph1"): -12e-15, ("x2", "ph2"): -25e-15}


def simulate_leaking(caps, parasitics, gains, vin):
    """VOUT at the end of each PH1, with each island taking leak_fixed + leak_slope v over its phase, v being the
    node's level at the end of that phase."""
    c, g1, g2 = caps, *gains
    ct = {name: parasitics.top.get(name, 0.0) for name in solver.CAPACITORS}
    cx1, cx2 = parasitics.node["x1"], parasitics.node["x2"]
    fixed, slope = parasitics.leak_fixed, parasitics.leak_slope
    x1e = x2e = vin_e = 0.0
    out = []
    for v in vin:
        # PH2: the leaked charge is fixed + slope x, so the slope sits beside the island's capacitance
        charge1 = (c["c3"] + ct["c3"]) * g2 * x2e + cx1 * x1e + fixed[("x1", "ph2")]
        x1o = charge1 / (c["co1"] + ct["co1"] + c["c3"] * (1 - g1) + ct["c3"] + cx1 - slope[("x1", "ph2")])
        charge2 = -c["c5"] * g1 * x1e - c["c6"] * vin_e + cx2 * x2e + fixed[("x2", "ph2")]
        x2o = charge2 / (c["co2"] + ct["co2"] + (c["c5"] + c["c6"]) * (1 - g2) + ct["c5"] + ct["c6"] + cx2
                         - slope[("x2", "ph2")])
        # PH1
        charge1 = c["c1"] * v + (c["cs1"] + ct["cs1"]) * g1 * x1o + cx1 * x1o + fixed[("x1", "ph1")]
        x1e = charge1 / (c["c1"] + ct["c1"] + c["cs1"] + ct["cs1"] + cx1 - slope[("x1", "ph1")])
        charge2 = c["c4"] * g1 * x1e + (c["cs2"] + ct["cs2"]) * g2 * x2o + cx2 * x2o + fixed[("x2", "ph1")]
        x2e = charge2 / (c["c4"] + ct["c4"] + c["cs2"] + ct["cs2"] + cx2 - slope[("x2", "ph1")])
        vin_e = v
        out.append(g1 * x1e)
    return np.array(out)


def leaking(parasitics, fixed=LEAK_FIXED, slopes=LEAK_SLOPES):
    return dataclasses.replace(parasitics, leak_fixed=dict(fixed), leak_slope=dict(slopes))


def test_leakage_in_independent_simulation(solved):
    """The charge model with leakage gives the poles and the offset of a phase-by-phase simulation, and the
    leakage moves the poles by far more than the tolerance."""
    parasitics = leaking(PARASITICS)
    rng = np.random.default_rng(5)
    u = rng.standard_normal(400)
    y = simulate_leaking(solved.caps, parasitics, GAINS, u)
    rows = [[y[n - 1], -y[n - 2], u[n], u[n - 1], u[n - 2], 1.0] for n in range(2, len(u))]
    a1, a2, *_ = np.linalg.lstsq(np.array(rows), y[2:], rcond=None)[0]
    model = solver.charge_model(solved.caps, parasitics, GAINS)
    assert pole_f0_q(a1, a2) == pytest.approx(model.f0_q(TARGET.fs), rel=1e-8)
    still = simulate_leaking(solved.caps, parasitics, GAINS, np.zeros(4000))
    assert still[-1] == pytest.approx(model.offset, rel=1e-9)
    f0, q = model.f0_q(TARGET.fs)
    assert abs(f0 / TARGET.f0 - 1) > 0.01 and abs(q / TARGET.q - 1) > 0.02


def test_leakage_slope_against_its_sign_and_size(solved):
    """Charge that leaks out in proportion to the level holds the island back like a capacitance of its own.
    At x2 in PH2, -5 fF/V moves f0 and Q exactly as 5 fF more on Co2's top would, and doubling it about
    doubles the shift."""
    base = solver.charge_model(solved.caps, PARASITICS, GAINS).f0_q(TARGET.fs)
    alone = {("x2", "ph2"): -5e-15}
    shifted = solver.charge_model(solved.caps, leaking(PARASITICS, {}, alone), GAINS).f0_q(TARGET.fs)
    top = dict(PARASITICS.top)
    top["co2"] += 5e-15
    larger = dataclasses.replace(PARASITICS, top=top)
    assert shifted == pytest.approx(solver.charge_model(solved.caps, larger, GAINS).f0_q(TARGET.fs), rel=1e-9)
    doubled = solver.charge_model(solved.caps, leaking(PARASITICS, {}, {("x2", "ph2"): -10e-15}), GAINS).f0_q(
        TARGET.fs)
    for index in (0, 1):
        once, twice = shifted[index] - base[index], doubled[index] - base[index]
        assert abs(once) > 1e-4 * base[index]
        assert twice / once == pytest.approx(2, rel=0.05)


def test_request_leakage_reaches_charge_over_half_a_period(tmp_path):
    path = tmp_path / "request.toml"
    path.write_text(REQUEST_HEAD + '[[leakage]]\nat = "x1"\nphase = "ph1"\nna = 1.5\nslope_nav = -8\n'
                    'source = "leakage bench"\n')
    target, parasitics, *_ = solver.read_request(path)
    # 1.5 nA over 2.5 us is 3.75 fC
    assert parasitics.leak_fixed == {("x1", "ph1"): pytest.approx(3.75e-15)}
    assert parasitics.leak_slope == {("x1", "ph1"): pytest.approx(-20e-15)}


def corner_set(cold_node=(20e-15, 28e-15), hot_node=(30e-15, 36e-15), hot_gains=(0.9990, 0.9992)):
    cold = dataclasses.replace(PARASITICS, node={"x1": cold_node[0], "x2": cold_node[1]})
    hot = leaking(dataclasses.replace(PARASITICS, node={"x1": hot_node[0], "x2": hot_node[1]}))
    return {"typical": solver.Corner("typical", 1.0, PARASITICS, GAINS),
            "slow_cold": solver.Corner("slow_cold", 1.1, cold, GAINS),
            "fast_hot": solver.Corner("fast_hot", 0.9, hot, hot_gains)}


def test_mim_scale_against_scaled_capacitors(solved):
    """The charge equations are homogeneous in capacitance, so the capacitors' area part scaled by s gives the
    poles of the capacitors as drawn with every parasitic, switch charge and leakage divided by the factor
    that the drawn capacitors change by."""
    unit = solved.unit
    for scale in (0.9, 1.1):
        corners = {name: solver.Corner(name, scale if name == "fast_hot" else 1.0, leaking(PARASITICS), GAINS)
                   for name in solver.CORNERS}
        found = solver.predict(solved.caps, unit, corners, TARGET.fs)["fast_hot"]
        factor = 1 + (scale - 1) * solver.area_fraction(unit)
        assert 0.9 * abs(scale - 1) < abs(factor - 1) < abs(scale - 1)
        divided = Parasitics({key: value / factor for key, value in PARASITICS.node.items()},
                             {key: value / factor for key, value in PARASITICS.top.items()},
                             leak_fixed={key: value / factor for key, value in LEAK_FIXED.items()},
                             leak_slope={key: value / factor for key, value in LEAK_SLOPES.items()})
        assert found == pytest.approx(solver.charge_model(solved.caps, divided, GAINS).f0_q(TARGET.fs), rel=1e-9)
        # and the drawn pieces, each with its own edge, change by that factor to within 0.1%
        drawn = solver.built(solved.caps, unit, scale)
        typical = solver.built(solved.caps, unit)
        for name in solver.CAPACITORS:
            assert drawn[name] / typical[name] == pytest.approx(factor, rel=1e-3), name
    # a smaller MIM leaves the parasitics larger against it: f0 rises at 0.9 and falls at 1.1
    corners = corner_set((24e-15, 31e-15), (24e-15, 31e-15), GAINS)
    corners["fast_hot"] = solver.Corner("fast_hot", 0.9, PARASITICS, GAINS)
    found = solver.predict(solved.caps, unit, corners, TARGET.fs)
    assert found["fast_hot"][0] > found["typical"][0] > found["slow_cold"][0]


def test_worst_corner_in_both_orders():
    first = {"typical": (10.0e3, 5.0), "slow_cold": (9.8e3, 5.1), "fast_hot": (10.4e3, 4.9)}
    second = {"typical": (10.0e3, 5.0), "slow_cold": (10.4e3, 4.9), "fast_hot": (9.8e3, 5.1)}
    assert solver.worst_corner(first, TARGET) == ("fast_hot", pytest.approx(0.04 / 0.025))
    assert solver.worst_corner(second, TARGET) == ("slow_cold", pytest.approx(0.04 / 0.025))
    # Q outside its window outweighs a smaller f0 error
    third = {"typical": (10.0e3, 5.0), "slow_cold": (10.2e3, 5.0), "fast_hot": (10.0e3, 4.3)}
    assert solver.worst_corner(third, TARGET) == ("fast_hot", pytest.approx(1.4))


@pytest.mark.parametrize("swap", [False, True])
def test_size_for_corners_centres_unequal_corners(swap):
    """With slow_cold's node parasitics below typical and fast_hot's above, and the other way round, the worst
    corner is the one whose f0 lies furthest from typical, and the design target centres the corners."""
    low, high = (20e-15, 28e-15), (30e-15, 36e-15)
    corners = corner_set(*((high, low) if swap else (low, high)))
    caps, design, found = solver.size_for_corners(TARGET, 150e-15, corners, m=1.526)
    f0s = [f0 for f0, _ in found.values()]
    qs = [q for _, q in found.values()]
    assert max(f0s) + min(f0s) == pytest.approx(2 * TARGET.f0, rel=1e-6)
    assert max(qs) + min(qs) == pytest.approx(2 * TARGET.q, rel=1e-6)
    assert design.f0 != pytest.approx(TARGET.f0, rel=1e-3)
    name, error = solver.worst_corner(found, TARGET)
    assert error > 0.1
    # exact at typical would be worse
    exact = solver.predict(solver.size(TARGET, 150e-15, PARASITICS, GAINS, 1.526), 150e-15, corners, TARGET.fs)
    assert solver.worst_corner(exact, TARGET)[1] > error


def test_choose_takes_the_least_worst_within_the_total():
    corners = corner_set()
    tried, best = solver.choose(TARGET, 150e-15, corners, (1.3, 1.526, 1.8), (0.8, 1.0, 1.25), 1)
    assert len(tried) == 9
    assert best.error == min(choice.error for choice in tried)
    total = sorted(choice.total for choice in tried)[4]
    tried, within = solver.choose(TARGET, 150e-15, corners, (1.3, 1.526, 1.8), (0.8, 1.0, 1.25), total)
    assert within.total <= total
    assert within.error == min(choice.error for choice in tried if choice.total <= total)
    with pytest.raises(SizingError, match="within 1 pF"):
        solver.choose(TARGET, 150e-15, corners, (1.526,), (1.0,), 1e-12)


def test_missing_corner_fails():
    corners = corner_set()
    del corners["slow_cold"]
    with pytest.raises(SizingError, match="no terms for the corner slow_cold"):
        solver.predict({}, 150e-15, corners, TARGET.fs)


CORNER_REQUEST = "tests/cases/sizing_corners.toml"


def test_plan_reads_every_corner():
    plan = solver.read_plan(CORNER_REQUEST)
    assert set(plan.corners) == set(solver.CORNERS)
    hot = plan.corners["fast_hot"]
    assert hot.mim_scale == 0.9 and hot.gains == (0.999, 0.9992)
    assert hot.parasitics.node["x1"] == pytest.approx(14e-15)
    assert hot.parasitics.leak_slope[("x2", "ph2")] == pytest.approx(-10e-9 / 400e3)
    assert plan.corners["slow_cold"].parasitics.charge_slope[("x1", "ph1", "o2")] == pytest.approx(-0.5e-15)
    assert plan.rings["typical"][:2] == (10.0e3, 5.0)


def request_without(text, block, fields):
    """The corner request with the first block of this header that has these fields left out."""
    parts = text.split("\n\n")
    for index, part in enumerate(parts):
        if part.startswith(block) and all(field in part for field in fields):
            # a corner goes with its own tables
            following = index + 1
            while block == "[[corner]]" and following < len(parts) and parts[following].startswith("[[corner."):
                following += 1
            return "\n\n".join(parts[:index] + parts[following:])
    raise AssertionError(f"no {block} with {fields}")


@pytest.mark.parametrize("block, fields, words", [
    ("[[corner.leakage]]", ('at = "x2"', 'phase = "ph2"'), "fast_hot lacks the leakage at x2 in PH2"),
    ("[[leakage]]", ('at = "x1"', 'phase = "ph1"'), "typical lacks the leakage at x1 in PH1"),
    ("[[corner.switch_charge]]", ('level = "o2"',), "fast_hot lacks the switch charge at X1 PH1 O2"),
    ("[[corner.parasitic]]", ('at = "c3"',), "fast_hot lacks a parasitic at c3"),
    ("[[corner]]", ('name = "slow_cold"',), "no terms for the corner slow_cold"),
])
def test_missing_corner_term_fails(tmp_path, block, fields, words):
    from pathlib import Path

    path = tmp_path / "request.toml"
    path.write_text(request_without(Path(CORNER_REQUEST).read_text(), block, fields))
    with pytest.raises(SizingError, match=words):
        solver.read_plan(path)


@pytest.mark.parametrize("old, new, words", [
    ("mim_scale = 0.9\n", "", "mim_scale"),
    ("uga2 = 0.9992\n", "", "UGA gains"),
    ("mim_scale = 0.9\n", "mim_scale = 2.0\n", "between 0.5 and 1.5"),
    ('name = "fast_hot"', 'name = "hot"', "not one of"),
    ("m = [1.4, 1.526]", "m = []", "lists of numbers"),
])
def test_garbled_corner_fails(tmp_path, old, new, words):
    from pathlib import Path

    text = Path(CORNER_REQUEST).read_text()
    assert old in text
    path = tmp_path / "request.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizingError, match=words):
        solver.read_plan(path)


def test_main_writes_corner_prediction(tmp_path):
    record = tmp_path / "record.md"
    assert solver.main([CORNER_REQUEST, "--netlists", str(tmp_path), "--record", str(record)]) == 0
    text = record.read_text()
    assert "## Corners" in text
    plan = solver.read_plan(CORNER_REQUEST)
    caps = {}
    for cell in ("caps1", "caps2"):
        for name, value in __import__("re").findall(r"(?m)^\* (\w+) solved ([\d.]+) fF",
                                                      (tmp_path / f"{cell}.sp").read_text()):
            caps[name.lower()] = float(value) * 1e-15
    unit = float(__import__("re").search(r"The unit is ([\d.]+) fF", text).group(1)) * 1e-15
    found = solver.predict_built(caps, unit, plan.corners, TARGET.fs)
    f0, q = found["fast_hot"]
    assert f"| fast_hot | {f0 / 1e3:.4f} | {100 * (f0 / TARGET.f0 - 1):+.2f} | {q:.3f} | not run | not run |" in text
    f0, q = found["typical"]
    assert f"| typical | {f0 / 1e3:.4f} | {100 * (f0 / TARGET.f0 - 1):+.2f} | {q:.3f} | 10.000 | 5.000 |" in text


@pytest.mark.parametrize("swap", [False, True])
def test_worst_predicted_corner_follows_the_larger_change(solved, swap):
    """8 fF more at x2 at one corner and 3 fF less at the other: the corner with 8 fF is the worst, whichever
    it is."""
    more = dataclasses.replace(PARASITICS, node={"x1": 24e-15, "x2": 39e-15})
    less = dataclasses.replace(PARASITICS, node={"x1": 24e-15, "x2": 28e-15})
    cold, hot = (less, more) if swap else (more, less)
    corners = {"typical": solver.Corner("typical", 1.0, PARASITICS, GAINS),
               "slow_cold": solver.Corner("slow_cold", 1.0, cold, GAINS),
               "fast_hot": solver.Corner("fast_hot", 1.0, hot, GAINS)}
    found = solver.predict(solved.caps, solved.unit, corners, TARGET.fs)
    assert solver.worst_corner(found, TARGET)[0] == ("fast_hot" if swap else "slow_cold")


# Wiring across a capacitor's plates

def test_wiring_across_plates_is_drawn_less_and_stays_at_a_corner(solved):
    """22 fF across C4 is part of C4: the MIM drawn is C4 less it, and at a MIM corner only the MIM part moves."""
    unit, across = solved.unit, {"c4": 22e-15}
    plain = solver.built(solved.caps, unit)
    wired = solver.built(solved.caps, unit, across=across)
    drawn = solver.built({"c4": solved.caps["c4"] - 22e-15}, unit)["c4"]
    assert wired["c4"] == pytest.approx(drawn + 22e-15, rel=1e-12)
    assert wired["c4"] == pytest.approx(plain["c4"], abs=0.02 * unit)
    assert wired["c1"] == plain["c1"]
    low = solver.built(solved.caps, unit, 0.9, across)["c4"]
    assert low - 22e-15 == pytest.approx(solver.built({"c4": solved.caps["c4"] - 22e-15}, unit, 0.9)["c4"],
                                         rel=1e-12)
    factor = 1 + (0.9 - 1) * solver.area_fraction(unit)
    scaled = solver.at_corner(solved.caps, unit, 0.9, across)
    assert scaled["c4"] == pytest.approx((solved.caps["c4"] - 22e-15) * factor + 22e-15, rel=1e-12)
    assert scaled["c5"] == pytest.approx(solved.caps["c5"] * factor, rel=1e-12)


def test_wiring_across_plates_reaches_the_netlist(tmp_path):
    request = tmp_path / "request.toml"
    request.write_text(pathlib.Path("tests/cases/sizing_request.toml").read_text() + """
[[parasitic]]
at = "c4"
part = "wiring across its plates"
ff = 22.0
across = true
source = "test case"
""")
    target, parasitics, gains, vrms, temperature, *_ = solver.read_request(request)
    assert parasitics.across == {"c4": pytest.approx(22e-15)}
    sizing = solver.solve(target, parasitics, gains, vrms, temperature)
    solver.write_netlist(sizing, "caps2", tmp_path / "caps2.sp", "test")
    text = (tmp_path / "caps2.sp").read_text()
    assert "with 22.000 fF of wiring across its plates" in text


@pytest.mark.parametrize("at, ff, words", [("x2", 5.0, "not at a capacitor"), ("c9", 5.0, "not at a capacitor"),
                                           ("c4", -1.0, "zero or more")])
def test_bad_wiring_across_plates_fails(tmp_path, at, ff, words):
    request = tmp_path / "request.toml"
    request.write_text(pathlib.Path("tests/cases/sizing_request.toml").read_text() + f"""
[[parasitic]]
at = "{at}"
ff = {ff}
across = true
source = "test case"
""")
    with pytest.raises(SizingError, match=words):
        solver.read_request(request)
