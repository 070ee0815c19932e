import os
import stat
from pathlib import Path

import pytest

from docub import loop

CASES = Path(__file__).resolve().parent / "cases" / "loop"
ROOT = Path(__file__).resolve().parents[1]


def section(text, name=loop.OPENED):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start:end + 1]


# Opening the output

def test_flat_section_moves_the_output_devices_and_miller_capacitor():
    opened, moved = loop.open_output((CASES / "flat.spice").read_text())
    assert moved == ["X0", "X1", "X2"]
    lines = section(opened)
    assert lines[0] == ".subckt cda2_open o1 x2 inn o2 vdd vss amp"
    assert lines[1].startswith("X0 amp xuga_gate_p vdd vdd sg13_lv_pmos ad=3.4p")
    assert lines[2].startswith("X1 amp xuga_gate_n vss vss")
    assert lines[3] == "X2 xuga_zero_p amp cap_cmim l=20u w=20u"


def test_flat_section_keeps_switches_wiring_and_mixed_devices_on_the_output():
    opened, _ = loop.open_output((CASES / "flat.spice").read_text())
    lines = section(opened)
    assert "X3 c5_bottom p2_b o2 vdd sg13_lv_pmos w=2.5u l=0.4u" in lines
    # a device on the output and a switch's net is no part of the amplifier
    assert "X4 o2 xuga_gate_p c5_bottom vss sg13_lv_nmos w=1u l=0.4u" in lines
    assert "C0 o2 vss 12.5f" in lines
    assert "C1 o2 xuga_gate_p 1.5f" in lines
    assert "X5 xuga_fold_pa xuga_gate_a xuga_tail_p xuga_tail_p sg13_lv_pmos w=1.8u l=0.65u" in lines
    assert sum(" amp " in f" {line} " for line in lines) == 4


def test_schematic_section_moves_the_amplifier_instance_and_keeps_its_cells():
    text = (CASES / "hierarchical.spice").read_text()
    opened, moved = loop.open_output(text)
    assert moved == ["xuga"]
    lines = section(opened)
    assert "xuga x2 inn amp ch ch_b ib vdd vss uga" in lines
    assert "xswitch c5_bottom o2 p2 p2_b vdd vss tg wn=1u wp=2.5u" in lines
    assert section(opened, "uga")[1] == "Xpout out gate_p vdd vdd sg13_lv_pmos w=10u l=0.5u"
    assert loop.defined(text) == {"uga", "cda2"}


@pytest.mark.parametrize("case, words", [
    ("no_amplifier.spice", "no device of xuga drives o2"),
    ("no_ends.spice", "has no .ends"),
    ("no_output.spice", "has no port o2"),
])
def test_broken_sections_fail(case, words):
    with pytest.raises(loop.LoopError, match=words):
        loop.open_output((CASES / case).read_text())


def test_missing_or_doubled_section_fails():
    text = (CASES / "flat.spice").read_text()
    with pytest.raises(loop.LoopError, match="found 0"):
        loop.open_output(text.replace("cda2", "cda1"))
    with pytest.raises(loop.LoopError, match="found 2"):
        loop.open_output(text + text)
    with pytest.raises(loop.LoopError, match="already has a net amp"):
        loop.open_output(text.replace("c5_bottom", "amp"))
    with pytest.raises(loop.LoopError, match="unknown kind"):
        loop.open_output(text.replace("C0 o2 vss", "D0 o2 vss"))
    with pytest.raises(loop.LoopError, match="continuation"):
        loop.open_output("+ x2 inn\n" + text)


# Deck

def write_header(folder, vdd="1.32"):
    header = folder / "header.spice"
    header.write_text(f"* fast_hot\n.temp 105\n.param vdd={vdd}\n")
    return header


def test_deck_takes_the_header_the_opened_section_and_only_missing_cells(tmp_path):
    header = write_header(tmp_path)
    cells = loop.library_files(ROOT / "signoff" / "common" / "filter.toml")
    text = loop.deck_text(CASES / "deck.sp", header, tmp_path / "cda2_open.spice", cells, {"uga", "tg"})
    lines = text.splitlines()
    assert lines[:3] == ["Loop deck, cut down", f".include {header}", f".include {tmp_path / 'cda2_open.spice'}"]
    assert f".include {ROOT / 'spice' / 'tmux.sp'}" in lines
    assert f".include {ROOT / 'spice' / 'uga.sp'}" not in lines
    assert f".include {ROOT / 'spice' / 'cda1.sp'}" in lines


def test_corner_supply_comes_after_the_decks_own(tmp_path):
    lines = loop.deck_text(CASES / "deck.sp", write_header(tmp_path), tmp_path / "cda2_open.spice", {}).splitlines()
    own, corner, control = lines.index(".param vdd=1.2"), lines.index(".param vdd=1.32"), lines.index(".control")
    assert own < corner < control


def test_header_without_a_supply_or_deck_without_control_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* fast_hot\n.temp 105\n")
    with pytest.raises(loop.LoopError, match="sets no vdd"):
        loop.deck_text(CASES / "deck.sp", header, tmp_path / "cda2_open.spice", {})
    deck = tmp_path / "deck.sp"
    deck.write_text("Loop deck with no end\n.param vdd=1.2\n")
    with pytest.raises(loop.LoopError, match="no .control or .end"):
        loop.deck_text(deck, write_header(tmp_path), tmp_path / "cda2_open.spice", {})


def test_leaf_cells_come_from_the_filter_configuration():
    cells = loop.library_files(ROOT / "signoff" / "common" / "filter.toml")
    assert cells["uga"] == [ROOT / "spice" / "uga.sp"]
    assert {"tmux", "bias", "vcmbuf", "tg", "caps1"} <= set(cells)
    assert "cda2" not in cells


def test_configuration_without_a_library_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[spice]\noptions = "reltol=1e-4"\n')
    with pytest.raises(loop.LoopError, match="no \\[library\\]"):
        loop.library_files(config)
    config.write_text("[library\n")
    with pytest.raises(loop.LoopError):
        loop.library_files(config)


# Figures of a run

def test_stepping_warnings_before_a_transient_operating_point_pass():
    output = "Warning: Dynamic gmin stepping failed\nNote: Transient op finished successfully\nphase_margin_deg = 54.78\n"
    assert loop.figures(output) == [("phase_margin_deg", 54.78)]


def test_figures_are_read_in_order():
    output = "Circuit: loop\ncrossing = 4.64e+06\nphase_margin_deg = 47.4107\nunity_gain_mhz = 4.64\n"
    assert loop.figures(output) == [("crossing", 4.64e6), ("phase_margin_deg", 47.4107), ("unity_gain_mhz", 4.64)]


@pytest.mark.parametrize("output, messages", [
    ("phase_margin_deg = 47.4\n", "Error: unknown subckt: xcda2\n"),
    ("meas ac crossing failed!\nphase_margin_deg = 47.4\n", ""),
    ("Warning: source stepping failed\nTransient op failed\nphase_margin_deg = 47.4\n", ""),
    ("Circuit: loop\n", ""),
    ("phase_margin_deg = nan\n", ""),
    ("crossing = 4.6e6\nphase_margin_deg = \n", ""),
    ("crossing = 4.6e6\nphase_margin_deg = 4x7\n", ""),
])
def test_failed_or_empty_runs_fail(output, messages):
    with pytest.raises(loop.LoopError):
        loop.figures(output, messages)


# Command

def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


def command_environment(tmp_path, monkeypatch, body):
    run = tmp_path / "run"
    run.mkdir()
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, body)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "flat.spice"))
    return run


def test_command_prints_the_run_figures(tmp_path, monkeypatch, capsys):
    run = command_environment(tmp_path, monkeypatch, 'echo "phase_margin_deg = 51.25"\n')
    assert loop.main([str(CASES / "deck.sp"), "--library", str(ROOT / "signoff" / "common" / "filter.toml")]) == 0
    assert capsys.readouterr().out == "phase_margin_deg = 51.25\n"
    assert ".subckt cda2_open" in (run / "cda2_open.spice").read_text()
    assert (run / "run.sp").read_text().startswith("Loop deck, cut down\n")


def test_command_fails_when_ngspice_fails(tmp_path, monkeypatch):
    command_environment(tmp_path, monkeypatch, 'echo "phase_margin_deg = 51.25"\nexit 1\n')
    assert loop.main([str(CASES / "deck.sp"), "--library", str(ROOT / "signoff" / "common" / "filter.toml")]) == 1


def test_command_fails_on_a_broken_section(tmp_path, monkeypatch):
    command_environment(tmp_path, monkeypatch, 'echo "phase_margin_deg = 51.25"\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "no_amplifier.spice"))
    assert loop.main([str(CASES / "deck.sp"), "--library", str(ROOT / "signoff" / "common" / "filter.toml")]) == 1


def test_command_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert loop.main([str(CASES / "deck.sp"), "--library", str(ROOT / "signoff" / "common" / "filter.toml")]) == 2
