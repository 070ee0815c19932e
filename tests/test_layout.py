import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cda2_layout", ROOT / "scripts" / "cda2_layout.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)


def units_of(counts):
    return [(name, size, None) for name, sizes in counts.items() for size in sizes]


# Common-centroid placement

def test_even_capacitors_are_centred_exactly():
    units = units_of({"a": [10] * 8, "b": [10] * 12, "c": [10] * 4})
    placed = layout.common_centroid(units, 5, 5)
    assert len(placed) == len(units)
    offsets = layout.centroid_offsets(placed, 5, 5, 12.0)
    assert max(offsets.values()) == pytest.approx(0, abs=1e-9)


def test_lone_unit_takes_the_middle_slot():
    units = units_of({"a": [10] * 8, "single": [10], "b": [10] * 7 + [4]})
    placed = layout.common_centroid(units, 5, 5)
    assert placed[(2, 2)][0] == "single"
    assert sorted(unit[:2] for unit in placed.values()) == sorted(unit[:2] for unit in units)


def test_section_capacitors_lie_near_the_centre():
    subcircuits = layout.read_subcircuits(layout.NETLISTS)
    devices = layout.flatten(subcircuits, layout.TOP)
    array = [d for d in devices if d["kind"] == "cmim" and d["name"].startswith("xcaps_")]
    units = [(d["name"].rsplit("_", 1)[0], d["w"], d) for d in array]
    # eleven columns, and as many rows as the present capacitors need
    rows = -(-len(units) // 11)
    placed = layout.common_centroid(units, 11, rows)
    assert len(placed) == len(units)
    offsets = layout.centroid_offsets(placed, 11, rows, 12.6)
    # a tenth of the pitch
    assert max(offsets.values()) < 1.26, offsets


def section_units():
    subcircuits = layout.read_subcircuits(layout.NETLISTS)
    devices = layout.flatten(subcircuits, layout.TOP)
    array = [d for d in devices if d["kind"] == "cmim" and d["name"].startswith("xcaps_")]
    return [(d["name"].rsplit("_", 1)[0], d["w"], d) for d in array]


# Columns of top plates

def test_columns_are_mirrored_and_hold_every_unit():
    units = section_units()
    column_nets, rows = layout.stripes(units)
    assert column_nets == column_nets[::-1]
    counts = {}
    for unit in units:
        counts[unit[2]["nets"][0]] = counts.get(unit[2]["nets"][0], 0) + 1
    assert column_nets[len(column_nets) // 2] == min(counts, key=counts.get)
    for net, count in counts.items():
        assert column_nets.count(net) * rows >= count, net


def test_capacitors_in_columns_lie_near_the_centre():
    units = section_units()
    column_nets, rows = layout.stripes(units)
    placed = {}
    for net in set(column_nets):
        allowed = {(c, r) for c, name in enumerate(column_nets) if name == net for r in range(rows)}
        placed.update(layout.common_centroid([u for u in units if u[2]["nets"][0] == net], len(column_nets), rows, allowed))
    assert len(placed) == len(units)
    assert all(placed[(c, r)][2]["nets"][0] == column_nets[c] for c, r in placed)
    offsets = layout.centroid_offsets(placed, len(column_nets), rows, 12.6)
    # a tenth of the pitch, for every capacitor of more than one unit
    singles = {name for name in offsets if sum(u[0] == name for u in units) == 1}
    assert max(v for name, v in offsets.items() if name not in singles) < 1.26, offsets


def test_columns_hold_every_unit_of_an_unequal_set():
    sizes = {
        ("co2", "t2", "vss"): [9.8] * 30 + [6.1],
        ("c5", "t2", "c5_bottom"): [9.8] * 20 + [9.2],
        ("c6", "t2", "c6_bottom"): [9.8] * 2,
        ("c4", "c4_top", "c4_bottom"): [9.8] * 17 + [3.9],
        ("cs2", "cs2_top", "cs2_bottom"): [9.8] * 5 + [8.4],
    }
    units = [(name, size, {"nets": [top, bottom]}) for (name, top, bottom), group in sizes.items() for size in group]
    column_nets, rows = layout.stripes(units)
    assert column_nets == column_nets[::-1]
    placed = {}
    for net in set(column_nets):
        allowed = {(c, r) for c, name in enumerate(column_nets) if name == net for r in range(rows)}
        found = layout.common_centroid([u for u in units if u[2]["nets"][0] == net], len(column_nets), rows, allowed)
        assert not set(found) & set(placed)
        placed.update(found)
    assert sorted((u[0], u[1]) for u in placed.values()) == sorted((u[0], u[1]) for u in units)
    assert all(placed[(c, r)][2]["nets"][0] == column_nets[c] for c, r in placed)

    # every column of a net holds a unit, so that its plates can be joined
    for column in range(len(column_nets)):
        assert any((column, r) in placed for r in range(rows)), column


# TopMetal1 joins

def test_join_runs_over_a_plate_narrower_than_itself():
    wide = (0, 0, 10, 10, "t", "b", (0.5, 0.5, 9.5, 9.5))
    trimmed = (0, 0, 2.02, 2.02, "t", "b", (0.38, 0.42, 1.64, 1.68))
    assert layout.overlap(wide, False) == pytest.approx(0.5)
    assert layout.overlap(wide, True) == pytest.approx(0.5)
    assert layout.overlap(trimmed, False) == pytest.approx(1.26)
    assert layout.overlap(trimmed, True) == pytest.approx(1.26)


def test_join_over_a_tall_narrow_plate_spans_its_whole_length():
    plate = (0, 0, 2, 6, "t", "b", (0.4, 0.4, 1.6, 5.6))
    assert layout.overlap(plate, False) == pytest.approx(5.2)
    assert layout.overlap(plate, True) == pytest.approx(1.2)


def test_bottom_runs_share_one_net_and_cover_every_unit():
    units = units_of({"a": [10] * 6})
    for index, unit in enumerate(units):
        units[index] = (unit[0], unit[1], {"nets": ["top", "vss" if index % 3 else "bottom"]})
    placed = {(0, r): units[r] for r in range(4)} | {(1, 0): units[4], (1, 2): units[5]}
    groups = layout.bottom_groups(placed, 2, 4)
    assert sorted((c, r) for c, run in groups for r in run) == sorted(placed)
    for column, run in groups:
        assert len({placed[(column, r)][2]["nets"][1] for r in run}) == 1
        assert run == sorted(run)


# t2 comes last without vcm, and then its free track below counts in the channel
@pytest.mark.parametrize("nets, spare", [({"vdd", "x2", "vss", "t2", "vcm", "p1"}, 1),
                                         ({"vdd", "x2", "vss", "t2", "p1"}, 2)])
def test_sensitive_tracks_have_a_free_track_either_side(nets, spare):
    slots, count = layout.channel_slots(nets)
    used = set(slots.values())
    for net in ("x2", "t2"):
        assert slots[net] - 1 not in used and slots[net] + 1 not in used
    assert count == max(used) + spare


# Netlists

def test_flattened_section_has_every_device():
    subcircuits = layout.read_subcircuits(layout.NETLISTS)
    devices = layout.flatten(subcircuits, layout.TOP)
    kinds = [d["kind"] for d in devices]
    drawn = Path("spice/caps2.sp").read_text().count(" cap_cmim ")
    assert drawn > 10
    assert kinds.count("cmim") == drawn + 2
    assert {d["name"] for d in devices} >= {"xuga_xn1", "xtestin_xn", "xt2_x2_xp"}
    gate = next(d for d in devices if d["name"] == "xt2_x2_xp")
    assert gate["nets"] == ["t2", "p2n_b", "x2", "vdd"]
    assert gate["w"] == pytest.approx(1.25e-6)


# Planted layout fault

def test_layout_fault_applies_to_a_copy(tmp_path):
    patch = ROOT / "tests" / "faults" / "mim_top_via.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    (tmp_path / "scripts").mkdir()
    shutil.copy(ROOT / "scripts" / "cda2_layout.py", tmp_path / "scripts")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "if index > 0:" in (tmp_path / "scripts" / "cda2_layout.py").read_text()
