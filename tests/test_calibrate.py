import dataclasses
import math
from pathlib import Path

import pytest

from docub import calibrate, charge, solver, waves

CASES = Path("tests/cases/charge")


@pytest.fixture(scope="module")
def case():
    target, parasitics, gains = charge.read_request(CASES / "request.toml")
    caps = charge.built_capacitors([CASES / "caps1.sp", CASES / "caps2.sp"])
    gap = charge.read_gap(CASES / "request.toml")
    return waves.read(CASES / "switch_charge.txt"), caps, parasitics, gains, target.fs, gap


def model_with(case, remainder_ff):
    data, caps, parasitics, gains, fs, gap = case
    added = dict(zip(solver.FLOATING, (value * 1e-15 for value in remainder_ff)))
    moved = dataclasses.replace(parasitics, node={node: parasitics.node[node] + added[node] for node in added})
    figures = dict(charge.measure(data, caps, moved, gains, fs, {**gap, "remainder": added}))
    return solver.charge_model(caps, calibrate.with_terms(moved, figures), gains)


@pytest.mark.parametrize("remainder_ff", [(4.0, 2.0), (-3.0, 6.0)])
def test_fit_finds_the_remainders_behind_f0_and_q(case, remainder_ff):
    known = model_with(case, remainder_ff)
    f0, q = known.f0_q(case[4])
    fitted, figures, model = calibrate.fit(*case, f0, q)
    assert fitted["x1"] == pytest.approx(remainder_ff[0] * 1e-15, abs=1e-20)
    assert fitted["x2"] == pytest.approx(remainder_ff[1] * 1e-15, abs=1e-20)
    assert model.f0_q(case[4]) == pytest.approx((f0, q), rel=1e-9)
    assert "x1_ph2_slope_ffv" in figures


@pytest.mark.parametrize("f0, q", [(math.nan, 5.0), (10e3, -1.0), (10e3, True), (0.0, 5.0)])
def test_bad_targets_fail(case, f0, q):
    with pytest.raises(calibrate.CalibrationError):
        calibrate.fit(*case, f0, q)


def test_compression_is_the_carrier_over_the_model(case):
    model = model_with(case, (0.0, 0.0))
    small = abs(model.response(calibrate.CARRIER_HZ, case[4]))
    assert calibrate.compression(model, case[4], 0.9 * small) == pytest.approx(0.9, rel=1e-12)
    for bad in (math.inf, 0.0, None):
        with pytest.raises(calibrate.CalibrationError):
            calibrate.compression(model, case[4], bad)


REQUEST = """# request
[target]
fs_hz = 200e3
gain = 1

[gain]
uga1 = 1.0

[[parasitic]]
at = "x1"
part = "fitted remainder"
ff = 1.0
source = "old"

[[parasitic]]
at = "x2"
part = "fitted remainder"
ff = 2.0
source = "old"

[[switch_charge]]
at = "x1"
end = "ph1"
q0_fc = 0
slope_ffv = 0
source = "old"

[[switch_charge]]
at = "x1"
end = "ph1"
level = "o2"
q0_fc = 0
slope_ffv = 0
source = "old"

[[switch_charge]]
at = "x1"
end = "ph2"
q0_fc = 0
slope_ffv = 0
source = "old"

[[switch_charge]]
at = "x2"
end = "ph1"
q0_fc = 0
slope_ffv = 0
source = "old"

[[switch_charge]]
at = "x2"
end = "ph2"
q0_fc = 0
slope_ffv = 0
source = "old"
"""


def figures_of(values):
    found = {}
    for index, term in enumerate(solver.switch_charge_terms()):
        found["_".join(term) + "_q0_fc"] = values[index]
        found["_".join(term) + "_slope_ffv"] = -10 * values[index]
    return found


def test_rewrite_sets_each_block():
    text = calibrate.rewrite(REQUEST, {"x1": 5e-15, "x2": -7e-15}, figures_of([1, 2, 3, 4, 5]), (9.9e3, 4.7), 1.06,
                             ("run A", "run B"))
    blocks = text.split("\n\n")
    assert blocks[0].endswith("\ngain = 1.06") and blocks[1] == "[gain]\nuga1 = 1.0"
    assert "ff = 5\n" in blocks[2] and "ff = -7\n" in blocks[3]
    assert "q0_fc = 1\nslope_ffv = -10\n" in blocks[4]
    assert 'level = "o2"\nq0_fc = 2\nslope_ffv = -20\n' in blocks[5]
    assert "q0_fc = 5\nslope_ffv = -50\n" in blocks[8]
    assert "9.9 kHz" in blocks[2] and "Q (4.7) at typical, run B" in blocks[2] and "run A" in blocks[8]
    assert '"old"' not in text


@pytest.mark.parametrize("change", [
    lambda text: text.replace('end = "ph2"\nq0_fc = 0\nslope_ffv = 0\nsource = "old"\n', "", 1),
    lambda text: text + '\n[[switch_charge]]\nat = "x2"\nend = "ph2"\nq0_fc = 0\nslope_ffv = 0\nsource = "old"\n',
    lambda text: text.replace('part = "fitted remainder"', 'part = "wiring"', 1),
    lambda text: text.replace("gain = 1\n", "", 1),
])
def test_rewrite_needs_one_block_a_term(change):
    with pytest.raises(calibrate.CalibrationError, match="one needed|no gain"):
        calibrate.rewrite(change(REQUEST), {"x1": 5e-15, "x2": 7e-15}, figures_of([1, 2, 3, 4, 5]), (9.9e3, 4.7), 1.06,
                          ("run A", "run B"))


def test_main_fails_on_missing_waves(tmp_path, capsys):
    status = calibrate.main([str(tmp_path / "absent.txt"), "--f0-khz", "10", "--q", "5", "--carrier-gain", "1",
                             "--waves-run", "A", "--filter-run", "B", "--request", str(CASES / "request.toml"),
                             "--caps", str(CASES / "caps1.sp"), str(CASES / "caps2.sp")])
    assert status == 1 and "docub.calibrate" in capsys.readouterr().err


@pytest.mark.parametrize("remainder_ff", [(4.0, 2.0), (-3.0, 6.0)])
def test_fit_holds_the_request_terms_without_waves(case, remainder_ff):
    _, caps, parasitics, gains, fs, gap = case
    held = gap["remainder"]
    moved = dataclasses.replace(parasitics, node={
        node: parasitics.node[node] - held[node] + value * 1e-15 for node, value in zip(solver.FLOATING, remainder_ff)})
    f0, q = solver.charge_model(caps, moved, gains).f0_q(fs)
    fitted, figures, model = calibrate.fit(None, caps, parasitics, gains, fs, gap, f0, q)
    assert fitted["x1"] == pytest.approx(remainder_ff[0] * 1e-15, abs=1e-20)
    assert fitted["x2"] == pytest.approx(remainder_ff[1] * 1e-15, abs=1e-20)
    assert figures == {}
    assert calibrate.rewrite(REQUEST, fitted, figures, (f0, q), 1.0, (None, "run B")).count('source = "old"') == 5


def test_main_needs_waves_and_their_run_together(capsys):
    status = calibrate.main(["--f0-khz", "10", "--q", "5", "--carrier-gain", "1", "--waves-run", "A",
                             "--filter-run", "B", "--request", str(CASES / "request.toml"),
                             "--caps", str(CASES / "caps1.sp"), str(CASES / "caps2.sp")])
    assert status == 1 and "or neither" in capsys.readouterr().err


CORNER = """
[[corner]]
name = "slow_cold"

[[corner.parasitic]]
at = "x1"
part = "fitted remainder"
ff = 1.0
source = "old"

[[corner.parasitic]]
at = "x2"
part = "fitted remainder"
ff = 2.0
source = "old"
"""


def test_rewrite_sets_the_corner_remainders():
    text = calibrate.rewrite(REQUEST + CORNER, {"x1": 5e-15, "x2": -7e-15}, {}, (9.9e3, 4.7), 1.06, (None, "run B"))
    corner = text.split("[[corner]]")[1]
    assert "ff = 5\n" in corner and "ff = -7\n" in corner and '"old"' not in corner
    with pytest.raises(calibrate.CalibrationError, match="one each needed"):
        calibrate.rewrite(REQUEST + CORNER.replace('at = "x2"', 'at = "x1"'), {"x1": 5e-15, "x2": -7e-15}, {},
                          (9.9e3, 4.7), 1.06, (None, "run B"))
