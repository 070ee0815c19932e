from pathlib import Path

import numpy as np
import pytest

from docub import charge, solver

CASES = Path("tests/cases/charge")
CASE_ARGS = ["--request", str(CASES / "request.toml"), "--caps", str(CASES / "caps1.sp"), str(CASES / "caps2.sp")]
STEP = 0.15
LEVELS = np.array([-2, -1, 0, 1, 2]) * STEP


def figures(capsys, path=CASES / "switch_charge.txt", extra=()):
    status = charge.main([str(path), *CASE_ARGS, *extra])
    out, err = capsys.readouterr()
    found = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in found.items()}, err


def points(function, repeats=4, chop=None):
    level = np.repeat(LEVELS, repeats)
    chop = np.tile([1.0, -1.0], level.size // 2) if chop is None else chop
    return level, function(level, chop), chop


# Fixed part, slope and spread

def test_line_with_chop_part():
    fixed, slope, spread, chop_part, count = charge.fit_term(*points(lambda v, c: 1.5e-15 - 3e-15 * v + 0.2e-15 * c))
    assert fixed == pytest.approx(1.5e-15, rel=1e-9)
    assert slope == pytest.approx(-3e-15, rel=1e-9)
    assert chop_part == pytest.approx(0.2e-15, rel=1e-9)
    assert spread == pytest.approx(0, abs=1e-24)
    assert count == 5


@pytest.mark.parametrize("below, above", [(5e-15, 9e-15), (9e-15, 5e-15)])
def test_spread_of_two_slopes_in_both_orders(below, above):
    fixed, slope, spread, chop_part, count = charge.fit_term(
        *points(lambda v, c: np.where(v < 0, below * v, above * v)))
    assert spread == pytest.approx(4e-15, rel=1e-9)
    assert slope == pytest.approx((below + above) / 2, rel=1e-9)


@pytest.mark.parametrize("slopes", [[2, 7, 3, 6], [6, 3, 7, 2]])
@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_spread_takes_largest_less_smallest_in_any_order(slopes, order):
    charges = np.cumsum([0, *slopes]) * STEP * 1e-15
    level, values, chop = np.repeat(LEVELS, 2), np.repeat(charges, 2), np.tile([1.0, -1.0], 5)
    fixed, slope, spread, chop_part, count = charge.fit_term(level[order], values[order], chop[order])
    assert spread == pytest.approx(5e-15, rel=1e-9)


def test_single_points_between_levels_are_left_out():
    level, values, chop = points(lambda v, c: 4e-15 * v)
    # a point caught half way between two levels, with a charge far off the line
    level = np.append(level, 0.5 * STEP)
    values = np.append(values, 1e-12)
    chop = np.append(chop, 1.0)
    fixed, slope, spread, chop_part, count = charge.fit_term(level, values, chop)
    assert count == 5
    assert slope == pytest.approx(4e-15, rel=1e-9)


def test_too_few_levels_fail():
    level, values, chop = points(lambda v, c: v * 1e-15)
    with pytest.raises(charge.ChargeError, match="5 needed"):
        charge.fit_term(level[level < STEP * 1.5], values[level < STEP * 1.5], chop[level < STEP * 1.5])


@pytest.mark.parametrize("change, words", [
    (lambda level, values, chop: (level, np.where(level > 0, np.nan, values), chop), "not finite"),
    (lambda level, values, chop: (level, values, chop * 0.5), "neither"),
    (lambda level, values, chop: (level, values[:-1], chop), "shape"),
])
def test_bad_points_fail(change, words):
    with pytest.raises(charge.ChargeError, match=words):
        charge.fit_term(*change(*points(lambda v, c: v * 1e-15)))


def test_budget_sums_absolute_weights():
    spreads = {("x1", "ph1"): 2.0, ("x2", "ph2"): 3.0}
    sensitivities = {("x1", "ph1"): (-0.1, -0.2, 1.0), ("x2", "ph2"): (0.3, 1.3, 6.0)}
    q, f0 = charge.budget(spreads, sensitivities)
    assert q == pytest.approx(0.4 + 3.9)
    assert f0 == pytest.approx(0.2 + 0.9)
    with pytest.raises(charge.ChargeError, match="no spread"):
        charge.budget({("x1", "ph1"): 2.0}, sensitivities)


# Islands

def test_island_pieces():
    assert charge.pieces(("x1", "ph1")) == (["co1"], True)
    assert charge.pieces(("x1", "ph1", "o2")) == (["c3"], False)
    assert charge.pieces(("x1", "ph2")) == (["c1", "cs1"], True)
    assert charge.pieces(("x2", "ph1")) == (["co2", "c5", "c6"], True)
    assert charge.pieces(("x2", "ph2")) == (["c4", "cs2"], True)


# Bench post on the synthetic case

def test_case_known_answers(capsys):
    status, found, err = figures(capsys)
    assert status == 0, err
    expected = {
        "x1_ph1_q0_fc": 1.0, "x1_ph1_slope_ffv": 2.0, "x1_ph1_spread_ffv": 0.0, "x1_ph1_chop_fc": 0.1,
        "x1_ph1_o2_q0_fc": 0.5, "x1_ph1_o2_slope_ffv": 40.0, "x1_ph1_o2_spread_ffv": 0.0,
        "x1_ph2_q0_fc": 0.36, "x1_ph2_slope_ffv": 7.0, "x1_ph2_spread_ffv": 4.0, "x1_ph2_chop_fc": 0.0,
        "x2_ph1_q0_fc": -3.0, "x2_ph1_slope_ffv": 1.5, "x2_ph1_spread_ffv": 0.0, "x2_ph1_chop_fc": -0.2,
        "x2_ph2_q0_fc": 6.9, "x2_ph2_slope_ffv": 10.0, "x2_ph2_spread_ffv": 18.0,
    }
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-5), name
    for term in solver.switch_charge_terms():
        assert found["_".join(term) + "_levels"] == 5

    target, parasitics, gains = charge.read_request(CASES / "request.toml")
    caps = charge.built_capacitors([CASES / "caps1.sp", CASES / "caps2.sp"])
    weights = solver.sensitivities(caps, parasitics, gains, target.fs)
    assert found["q_spread_pct"] == pytest.approx(
        abs(weights[("x1", "ph2")][1]) * 4 + abs(weights[("x2", "ph2")][1]) * 18, rel=1e-5)
    assert found["f0_spread_pct"] == pytest.approx(
        abs(weights[("x1", "ph2")][0]) * 4 + abs(weights[("x2", "ph2")][0]) * 18, rel=1e-5)


def test_lead_periods_are_left_out(capsys):
    # The lead periods carry 100 fC on x1, which would swamp the slope if they were read
    status, found, err = figures(capsys)
    assert abs(found["x1_ph2_q0_fc"]) < 1


def _rewrite(tmp_path, change):
    lines = (CASES / "switch_charge.txt").read_text().splitlines()
    path = tmp_path / "switch_charge.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[:1], "fewer than two rows"),
    (lambda lines: [lines[0].replace("v(xcda1.c3_top)", "v(xcda1.c3_tip)")] + lines[1:], "c3_top"),
    (lambda lines: lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:], "not a number"),
    (lambda lines: lines[:200], "levels"),
])
def test_garbled_case_fails(tmp_path, capsys, change, words):
    status, found, err = figures(capsys, _rewrite(tmp_path, change))
    assert status == 1
    assert words in err
    assert not found


def test_chop_that_does_not_toggle_fails(tmp_path, capsys):
    def stuck(lines):
        names = lines[0].split()
        column = names.index("v(chop)")
        fixed = [lines[0]]
        for line in lines[1:]:
            fields = line.split()
            fields[column] = "1.2"
            fixed.append(" ".join(fields))
        return fixed

    status, found, err = figures(capsys, _rewrite(tmp_path, stuck))
    assert status == 1
    assert not found


def test_built_capacitors_take_the_wiring_across_their_plates(tmp_path):
    (tmp_path / "caps2.sp").write_text(
        "* C4 solved 3556.929 fF, built 3536.404 fF, with 20.530 fF of wiring across its plates\n"
        "* CS2 solved 1291.592 fF, built 1284.315 fF, with 7.250 fF of wiring across its plates\n"
        "* CO2 solved 3400.000 fF, built 3400.000 fF\n"
        "* C5 solved 4400.000 fF, built 4370.000 fF, with 30.000 fF of wiring across its plates\n"
        "* C6 solved 140.000 fF, built 139.000 fF, with 1.000 fF of wiring across its plates\n")
    caps = charge.built_capacitors([CASES / "caps1.sp", tmp_path / "caps2.sp"])
    assert caps["c4"] == pytest.approx(3556.934e-15, abs=1e-20)
    assert caps["cs2"] == pytest.approx(1291.565e-15, abs=1e-20)
    assert caps["co2"] == pytest.approx(3400e-15, abs=1e-20)
    assert caps["c1"] == pytest.approx(140e-15, abs=1e-20)


def test_missing_inputs_fail(tmp_path, capsys, monkeypatch):
    status, found, err = figures(capsys, tmp_path / "absent.txt")
    assert status == 1 and "no such waveform file" in err

    (tmp_path / "caps1.sp").write_text("* C1 solved 1.000 fF, built 1.000 fF\n")
    status = charge.main([str(CASES / "switch_charge.txt"), "--request", str(CASES / "request.toml"),
                          "--caps", str(tmp_path / "caps1.sp"), str(CASES / "caps2.sp")])
    assert status == 1 and "no built value of cs1" in capsys.readouterr().err

    status = charge.main([str(CASES / "switch_charge.txt"), "--request", str(tmp_path / "absent.toml"),
                          "--caps", str(CASES / "caps1.sp"), str(CASES / "caps2.sp")])
    assert status == 1

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert charge.main(CASE_ARGS) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace('[[gap]]\nat = "x2"', '[[skipped]]\nat = "x2"'), "no gap capacitance of x2"),
    (lambda text: text.replace("ff = 30", "ff = -30", 1), "gap capacitance"),
    (lambda text: text.replace('at = "x1"\nff = 30', 'at = "x3"\nff = 30', 1), "gap capacitance"),
])
def test_bad_gap_capacitance_fails(tmp_path, capsys, change, words):
    request = tmp_path / "request.toml"
    request.write_text(change((CASES / "request.toml").read_text()))
    status = charge.main([str(CASES / "switch_charge.txt"), "--request", str(request),
                          "--caps", str(CASES / "caps1.sp"), str(CASES / "caps2.sp")])
    assert status == 1 and words in capsys.readouterr().err
