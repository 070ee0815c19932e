import re
import subprocess
import tomllib
from pathlib import Path

SHARED = "signoff/common/filter.toml"
CONFIG = tomllib.loads(Path(SHARED).read_text())


def kit_cells(path):
    return set(re.findall(r"\b(sg13g2_\w+)$", Path(path).read_text(), re.M))


def test_every_standard_cell_of_the_test_control_runs_extracted():
    """A cell that synthesis brings in without an entry would run from its plain netlist."""
    netlist = Path("build/tctl/tctl.sp")
    if not netlist.exists():
        subprocess.run(["make", "tctl"], check=True)
    used = kit_cells(netlist)
    extracted = {cell["name"] for cell in CONFIG["cell"] if cell.get("parasitics") == "c"}
    assert used and used <= extracted, sorted(used - extracted)


def test_every_standard_cell_of_the_analog_blocks_runs_extracted():
    used = set().union(*(kit_cells(path) for path in Path("spice").glob("*.sp")))
    extracted = {cell["name"] for cell in CONFIG["cell"] if cell.get("parasitics") == "c"}
    assert "sg13g2_buf_1" in used
    assert used <= extracted, sorted(used - extracted)


def test_every_output_of_the_test_control_reaches_the_core_through_a_kit_buffer():
    """The co-simulated test control must drive no analog block straight from its bridge."""
    top = Path("spice/docub.sp").read_text()
    core = re.search(r"^\.subckt docub_core ([^\n]*)\n(.*?)^\.ends", top, re.M | re.S)
    assert core
    outputs = ("chop", "run", "test1", "test2", "observe", "clear")
    for output in outputs:
        assert f"{output}_logic" in core.group(1).split()
        users = [line.split() for line in core.group(2).splitlines()
                 if f"{output}_logic" in line.split()]
        assert users == [[f"x{output}_buffer", output, f"{output}_logic", "vdd", "vss", "sg13g2_buf_1"]]


def test_filter_benches_run_the_analog_core_with_the_co_simulated_test_control():
    rig = Path("benches/filter_rig.sp").read_text()
    assert 'simulation="ivlng"' in rig
    assert "$ROOT/build/tctl/tctl_cosim.vvp" in rig
    assert re.search(r"^\+ vdd vss docub_core$", rig, re.M)
    assert "xtrtol=7" in " ".join(CONFIG["spice"]["init"])


def test_filter_benches_may_run_an_hour():
    minutes = {bench["name"]: bench.get("minutes", 30) for bench in CONFIG["bench"]}
    for name in ("carrier", "ring", "testmode", "thd"):
        assert minutes[name] >= 60, name


def test_both_filter_configurations_take_the_shared_cells_and_benches():
    for name in ("docub", "mismatch"):
        include = tomllib.loads(Path(f"signoff/{name}.toml").read_text())["include"]
        assert SHARED in ([include] if isinstance(include, str) else include), name


def test_mismatch_corner_is_the_locked_one():
    """The mismatch configuration holds a copy of the locked slow_cold corner, which must not drift."""
    locked = tomllib.loads(Path("signoff/docub.limits.toml").read_text())
    mismatch = tomllib.loads(Path("signoff/mismatch.toml").read_text())
    corners = {corner["name"]: corner for corner in locked["corner"]}
    assert [corner["name"] for corner in mismatch["corner"]] == ["slow_cold"]
    assert mismatch["corner"][0] == corners["slow_cold"]
    for key in ("kind", "kit", "models"):
        assert mismatch[key] == locked[key], key
