import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from docub import measure, post, waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_post(bench, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "docub.post", bench], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    found = []
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        found.append((name, float(value)))
    return found


def write_waves(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f" {value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def copy_waves(source, target, change=None, drop=None):
    data = waves.read(source)
    names = [name for name in data.names if name != drop]
    columns = {name: data[name].copy() for name in names}
    if change:
        change(columns)
    write_waves(target, names, [columns[name] for name in names])


# Waveform files

def test_read_ngspice_wrdata():
    data = waves.read(CASES / "wrdata" / "clock.txt")
    assert data.names == ["time", "v(ph1)", "v(vin)", "v(vout)"]
    assert data["ph1"] is data["V(PH1)"]
    edges = waves.falling_edges(data.time, data["v(ph1)"])
    assert edges == pytest.approx([2.415e-6, 7.415e-6], abs=1e-10)
    assert waves.sample_before(data.time, data["v(vin)"], edges) == pytest.approx([0.7, 0.7])
    late = waves.sample_before(data.time, data["v(vout)"], edges[1:])
    assert late == pytest.approx([0.7 - 0.1 * np.exp(-(7.395 - 1.205))], abs=5e-5)


def test_falling_edges_ignore_rising_edges():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7]) * 1e-6
    clock = np.array([0, 1.2, 1.2, 0, 0, 1.2, 0.9, 0])
    assert waves.falling_edges(time, clock) == pytest.approx([2.5e-6, 6.333333e-6])


def test_sample_before_reads_ahead_of_the_edge():
    time = np.array([0, 1e-6, 1.0e-6 + 1e-9, 3e-6])
    signal = np.array([0.2, 0.2, 0.9, 0.9])
    assert waves.sample_before(time, signal, [1.01e-6]) == pytest.approx([0.2])
    assert waves.sample_before(time, signal, [1.01e-6], lead=5e-9) == pytest.approx([0.9])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(ph1)\n", "fewer than two rows"),
    (" v(ph1) time\n 0 0\n 1 1\n", "must start with 'time'"),
    (" time v(ph1)\n 0 0\n 1e-6\n", "fields"),
    (" time v(ph1)\n 0 0\n 1e-6 abc\n", "not a number"),
    (" time v(ph1)\n 0 0\n 1e-6 nan\n", "non-finite"),
    (" time v(ph1)\n 1e-6 0\n 0 1\n", "not increasing"),
    (" time v(ph1) V(PH1)\n 0 0 0\n 1e-6 1 1\n", "repeated"),
])
def test_read_rejects_garbled_files(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveformError, match=message):
        waves.read(path)


def test_read_rejects_missing_file_and_column(tmp_path):
    with pytest.raises(waves.WaveformError, match="no such"):
        waves.read(tmp_path / "absent.txt")
    data = waves.read(CASES / "wrdata" / "clock.txt")
    with pytest.raises(waves.WaveformError, match="v\\(o2\\)"):
        data.require("v(o2)")
    with pytest.raises(waves.WaveformError):
        data["v(o2)"]


def test_flat_clock_has_no_edges():
    with pytest.raises(waves.WaveformError):
        waves.falling_edges(np.arange(4.0), np.zeros(4))


# Figures of each bench

def test_ring_figures():
    found = dict(figures(run_post("ring", CASES / "post")))
    assert found["f0_khz"] == pytest.approx(10.0016, abs=1e-4)
    assert found["q"] == pytest.approx(5.0824, abs=1e-4)
    assert found["ring_samples"] == 138


def test_ring_step_in_both_directions(tmp_path, monkeypatch, capsys):
    def mirror(columns):
        columns["v(vin)"] = np.where(columns["time"] > 1e-6, 1.2 - columns["v(vin)"],
                                     columns["v(vin)"])
        columns["v(vout)"] = 1.2 - columns["v(vout)"]

    copy_waves(CASES / "post" / "ring.txt", tmp_path / "ring.txt", mirror)
    code, output = call_post("ring", tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    found = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(found["f0_khz"]) == pytest.approx(10.0016, abs=1e-4)
    assert float(found["q"]) == pytest.approx(5.0824, abs=1e-4)


def test_ring_ignores_the_supply_ramp(tmp_path, monkeypatch, capsys):
    """VIN rises from 0 V with the supply, by far more than the step, before the filter runs."""
    data = waves.read(CASES / "post" / "ring.txt")
    assert data["v(vin)"][0] == 0.0
    assert np.max(data["v(vin)"]) - np.min(data["v(vin)"]) > 10 * 0.05


def test_short_ring_run_fails(tmp_path, monkeypatch, capsys):
    data = waves.read(CASES / "post" / "ring.txt")
    edges = post.clock_edges(data)
    running = edges[edges - waves.SAMPLE_LEAD >= post.RUN_START]
    first = measure.step_index(waves.sample_before(data.time, data["v(vin)"], running))

    # one sample fewer than the post needs
    last = running[first + post.RING_SKIP + post.RING_SAMPLES - 2]
    keep = data.time < last + 1e-6
    write_waves(tmp_path / "ring.txt", data.names, [data[name][keep] for name in data.names])
    code, output = call_post("ring", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert output.out == ""
    assert f"{post.RING_SAMPLES - 1} ring samples" in output.err


@pytest.mark.parametrize("carrier", [0.0, 0.02])
def test_ring_large_fits_after_the_cut(carrier, tmp_path, monkeypatch, capsys):
    def edit(columns):
        time, vin = columns["time"], columns["v(vin)"]
        # A 10 kHz carrier, smaller than the step, rides on VIN from 25 us until the step
        moving = (time > 25e-6) & (time < 50e-6)
        vin[moving] += carrier * np.sin(2 * np.pi * 10e3 * time[moving])

    copy_waves(CASES / "post" / "ring.txt", tmp_path / "ring.txt", edit)
    code, output = call_post("ring_large", tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    found = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(found["f0_khz"]) == pytest.approx(10.0016, abs=1e-4)
    assert float(found["q"]) == pytest.approx(5.0824, abs=1e-4)
    assert float(found["ring_samples"]) == 138


# VIN from 1 us on, the second step at 400 us, or a step while the filter is parked
CHANGES = {"flat": (1e-6, 0.60), "later step": (400e-6, 0.62), "later small step": (400e-6, 0.66),
           "step while parked": (12e-6, 0.65)}


@pytest.mark.parametrize("bench, change, message", [
    ("ring", "flat", "no step"),
    ("ring", "later step", "second jump"),
    ("ring", "step while parked", "no step"),
    ("ring_large", "flat", "never moves"),
    ("ring_large", "later small step", "not cut"),
])
def test_ring_without_one_step_or_cut_fails(bench, change, message, tmp_path, monkeypatch, capsys):
    def edit(columns):
        after, level = CHANGES[change]
        columns["v(vin)"][columns["time"] > after] = level

    copy_waves(CASES / "post" / "ring.txt", tmp_path / "ring.txt", edit)
    code, output = call_post(bench, tmp_path, monkeypatch, capsys)
    assert code != 0
    assert output.out == ""
    assert message in output.err


@pytest.mark.parametrize("bench, column", [("carrier", "v(vout)"), ("thd", "v(vout)"),
                                           ("ring", "v(vout)")])
def test_cases_differ_between_phases(bench, column):
    """A post that samples PH2 in place of PH1 reads other figures from these cases."""
    data = waves.read(CASES / "post" / f"{bench}.txt")
    edges = post.clock_edges(data)[:-1]
    ph1 = waves.sample_before(data.time, data[column], edges)
    ph2 = waves.sample_before(data.time, data[column], edges + post.PHASE_OFFSET)
    assert np.max(np.abs(ph1 - ph2)) > 0.05


def test_carrier_figures():
    found = dict(figures(run_post("carrier", CASES / "post")))
    assert found["gain"] == pytest.approx(0.97, abs=1e-6)
    assert found["gain_shift_pct"] == pytest.approx(0.0, abs=1e-6)
    # 230 samples after the settling start, with +0.8 and -0.5 mV spikes among them
    assert found["vcm_error_mv"] == pytest.approx(0.8 - 0.3 / 230, abs=1e-5)
    assert found["vout_min"] == pytest.approx(0.307, abs=1e-6)
    assert found["vout_max"] == pytest.approx(0.889, abs=1e-6)
    assert found["o2_min"] == pytest.approx(0.35, abs=1e-6)
    assert found["o2_max"] == pytest.approx(0.85, abs=1e-6)


def test_carrier_small_figures():
    found = dict(figures(run_post("carrier_small", CASES / "post")))
    assert found["gain"] == pytest.approx(0.97, abs=1e-6)
    assert found["gain_shift_pct"] == pytest.approx(0.0, abs=1e-6)


def test_carrier_small_fits_a_half_millisecond_record(tmp_path, monkeypatch, capsys):
    data = waves.read(CASES / "post" / "carrier.txt")
    keep = data.time < 0.52e-3
    write_waves(tmp_path / "carrier.txt", data.names, [data[name][keep] for name in data.names])
    code, output = call_post("carrier_small", tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    found = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(found["gain"]) == pytest.approx(0.97, abs=1e-6)

    code, output = call_post("carrier", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "carrier fit needs" in output.err


def test_thd_figures():
    found = dict(figures(run_post("thd", CASES / "post")))
    assert found["thd_dbc"] == pytest.approx(20 * np.log10(np.hypot(1e-3, 5e-4)), abs=1e-4)
    assert found["gain"] == pytest.approx(0.98, abs=1e-6)


def test_testmode_figures():
    found = figures(run_post("testmode", CASES / "post"))
    assert [name for name, _ in found] == [
        "uga1_filter_gain", "uga1_test_gain", "gain_error_pct",
        "uga2_filter_gain", "uga2_test_gain", "gain_error_pct", "observe_error_mv"]
    values = [value for _, value in found]
    assert values[0] == pytest.approx(0.998, abs=1e-7)
    assert values[1] == pytest.approx(0.9985, abs=1e-7)
    assert values[2] == pytest.approx(100 * (0.9985 / 0.998 - 1), abs=1e-5)
    assert values[3] == pytest.approx(0.996, abs=1e-7)
    assert values[4] == pytest.approx(0.9935, abs=1e-7)
    assert values[5] == pytest.approx(100 * (1 - 0.9935 / 0.996), abs=1e-5)
    assert values[6] == pytest.approx(0.7, abs=1e-6)


def test_settle_figures():
    found = figures(run_post("settle", CASES / "post"))
    assert [name for name, _ in found] == ["settle_us"] * 6
    expected = np.array([0.10, 0.15, 0.05, 0.12, 0.08, 0.20]) * np.log(1e3)
    assert [value for _, value in found] == pytest.approx(expected, abs=5e-3)


def test_settle_in_both_orders(tmp_path, monkeypatch, capsys):
    def swap(columns):
        columns["c3"], columns["c5"] = columns["c5"].copy(), columns["c3"].copy()
        columns["v(o1)"], columns["v(o2)"] = columns["v(o2)"].copy(), columns["v(o1)"].copy()

    copy_waves(CASES / "post" / "settle.txt", tmp_path / "settle.txt", swap)
    code, output = call_post("settle", tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    values = [float(line.split(" = ")[1]) for line in output.out.splitlines()]
    expected = np.array([0.12, 0.08, 0.20, 0.10, 0.15, 0.05]) * np.log(1e3)
    assert values == pytest.approx(expected, abs=5e-3)


def test_settle_unsettled_window_fails(tmp_path, monkeypatch, capsys):
    def ringing(columns):
        time = columns["time"]
        late = (time > 7.55e-6) & (time < 7.7e-6)
        columns["c3"][late] += 0.01

    copy_waves(CASES / "post" / "settle.txt", tmp_path / "settle.txt", ringing)
    code, output = call_post("settle", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert output.out == ""
    assert "not settled" in output.err


def test_settle_without_steps_fails(tmp_path, monkeypatch, capsys):
    def flat(columns):
        columns["v(o2)"][:] = 0.6

    copy_waves(CASES / "post" / "settle.txt", tmp_path / "settle.txt", flat)
    code, output = call_post("settle", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert output.out == ""
    assert "v(o2)" in output.err


def test_core_settle_judges_c5_alone(tmp_path, monkeypatch, capsys):
    data = waves.read(CASES / "post" / "settle.txt")
    names = ["time", "v(ph2)", "c5", "v(o2)"]
    write_waves(tmp_path / "core_settle.txt", names, [data[name] for name in names])
    code, output = call_post("core_settle", tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    values = [float(line.split(" = ")[1]) for line in output.out.splitlines()]
    expected = np.array([0.12, 0.08, 0.20]) * np.log(1e3)
    assert values == pytest.approx(expected, abs=5e-3)


# Worst picks in both orders

def call_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    return code, capsys.readouterr()


def test_vcm_error_in_both_orders(tmp_path, monkeypatch, capsys):
    def reverse(columns):
        columns["v(vcm)"] = 1.2 - columns["v(vcm)"]

    copy_waves(CASES / "post" / "carrier.txt", tmp_path / "carrier.txt", reverse)
    code, output = call_post("carrier", tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    found = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(found["vcm_error_mv"]) == pytest.approx(0.8 - 0.3 / 230, abs=1e-5)


def test_observe_error_in_both_orders(tmp_path, monkeypatch, capsys):
    def reverse(columns):
        columns["v(testout)"] = 2 * columns["v(vcm)"] - columns["v(testout)"]

    copy_waves(CASES / "post" / "testmode.txt", tmp_path / "testmode.txt", reverse)
    code, output = call_post("testmode", tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    assert output.out.splitlines()[-1] == "observe_error_mv = 0.7"


def test_thd_uses_written_source(tmp_path, monkeypatch, capsys):
    copy_waves(CASES / "post" / "carrier.txt", tmp_path / "thd.txt")
    code, output = call_post("thd", tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    assert "gain = 0.97" in output.out.splitlines()


# Missing and garbled inputs

@pytest.mark.parametrize("bench", sorted(post.BENCHES))
def test_missing_file_fails(bench, tmp_path):
    result = run_post(bench, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such waveform file" in result.stderr


def test_unset_run_folder_fails():
    result = run_post("ring", None)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_garbled_file_fails():
    result = run_post("ring", CASES / "garbled")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a number" in result.stderr


@pytest.mark.parametrize("bench, column", [
    ("ring", "v(vin)"), ("carrier", "v(o2)"), ("thd", "v(ph1)"), ("testmode", "v(x2)"),
    ("settle", "c3"),
])
def test_missing_column_fails(bench, column, tmp_path, monkeypatch, capsys):
    copy_waves(CASES / "post" / f"{bench}.txt", tmp_path / f"{bench}.txt", drop=column)
    code, output = call_post(bench, tmp_path, monkeypatch, capsys)
    assert code != 0
    assert output.out == ""
    assert column in output.err


def test_missing_tsel_segment_fails(tmp_path, monkeypatch, capsys):
    def no_observe(columns):
        both = (columns["v(tsel0)"] > 0.6) & (columns["v(tsel1)"] > 0.6)
        columns["v(tsel0)"][both] = 0.0

    copy_waves(CASES / "post" / "testmode.txt", tmp_path / "testmode.txt", no_observe)
    code, output = call_post("testmode", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert output.out == ""
    assert "TSEL" in output.err


@pytest.mark.parametrize("change, message", [
    ("four levels", "5 needed"),
    ("narrow levels", "span"),
    ("short filter run", "less than 100 us"),
    ("unsettled level", "5 needed"),
    ("level before the synchronizer", "5 needed"),
    ("short observe", "less than 22 us"),
])
def test_testmode_needs_levels_and_a_long_filter_run(change, message, tmp_path, monkeypatch,
                                                     capsys):
    def edit(columns):
        time, testin = columns["time"], columns["v(testin)"]
        if change == "four levels":
            # The fourth level of UGA2 joins the third
            third = np.isclose(testin, 0.60) & (time > 300e-6) & (time < 420e-6)
            level = np.max(testin[third]) if third.any() else 0.60
            testin[np.isclose(testin, 0.75) & (time > 300e-6) & (time < 420e-6)] = level
        elif change == "narrow levels":
            testin[:] = 0.60 + 0.5 * (testin - 0.60)
        elif change == "short filter run":
            # UGA1's test segment starts at 110 us
            columns["v(tsel0)"][(time > 110e-6) & (time < 240e-6)] = 1.2
        elif change == "unsettled level":
            # UGA1's second level starts 5 us late and holds for 10 us, the length of its average
            late = (time > 265e-6) & (time < 269e-6)
            testin[late] = testin[np.searchsorted(time, 264e-6)]
        elif change == "level before the synchronizer":
            # UGA1's test segment starts 10 us into its first level
            columns["v(tsel0)"][(time > 239e-6) & (time < 250e-6)] = 0.0
        else:
            # TSEL = 11 starts 10 us late
            columns["v(tsel0)"][(time > 409e-6) & (time < 420e-6)] = 0.0

    copy_waves(CASES / "post" / "testmode.txt", tmp_path / "testmode.txt", edit)
    code, output = call_post("testmode", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert output.out == ""
    assert message in output.err


def assert_edited_testmode_reads_the_same(edit, tmp_path, monkeypatch, capsys):
    copy_waves(CASES / "post" / "testmode.txt", tmp_path / "testmode.txt", edit)
    code, output = call_post("testmode", tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    found = dict(line.split(" = ") for line in output.out.splitlines())
    expected = dict(figures(run_post("testmode", CASES / "post")))
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert float(found[name]) == pytest.approx(value, rel=1e-3, abs=1e-4)


def test_testmode_levels_hold_through_a_kick(tmp_path, monkeypatch, capsys):
    def edit(columns):
        time, testin = columns["time"], columns["v(testin)"]
        # The pin sits 8 mV off for 3 us early in UGA2's last level, as a TESTIN kick leaves it,
        # which splits the 15 us level into pieces shorter than the 10 us average at a 5 mV tolerance
        kick = (time > 396e-6) & (time < 399e-6) & np.isclose(testin, 0.9, atol=0.02)
        assert kick.any()
        testin[kick] += 8e-3

    assert_edited_testmode_reads_the_same(edit, tmp_path, monkeypatch, capsys)


def test_testmode_level_starting_on_the_step(tmp_path, monkeypatch, capsys):
    def edit(columns):
        time, testin = columns["time"], columns["v(testin)"]
        # UGA1's third level starts 45 mV short of its value, as on the tester's step, and a
        # 5 mV kick 5 us later sits 50 mV from that first sample
        first = np.searchsorted(time, 280e-6)
        assert np.isclose(testin[first], 0.60)
        testin[first] = 0.555
        kick = np.isclose(time, 284.99e-6, rtol=0, atol=1e-9)
        assert kick.sum() == 1
        testin[kick] += 5e-3

    assert_edited_testmode_reads_the_same(edit, tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("bench, end, message", [("carrier", 0.3e-3, "before three carrier periods"),
                                                 ("carrier", 0.7e-3, "carrier fit needs"),
                                                 ("carrier_small", 0.45e-3, "carrier fit needs")])
def test_short_carrier_run_fails(bench, end, message, tmp_path, monkeypatch, capsys):
    data = waves.read(CASES / "post" / "carrier.txt")
    keep = data.time < end
    write_waves(tmp_path / "carrier.txt", data.names, [data[name][keep] for name in data.names])
    code, output = call_post(bench, tmp_path, monkeypatch, capsys)
    assert code != 0
    assert output.out == ""
    assert message in output.err


def test_wrong_clock_rate_fails(tmp_path, monkeypatch, capsys):
    def slow(columns):
        columns["time"] = 2 * columns["time"]

    copy_waves(CASES / "post" / "ring.txt", tmp_path / "ring.txt", slow)
    code, output = call_post("ring", tmp_path, monkeypatch, capsys)
    assert code != 0
    assert output.out == ""
    assert "period" in output.err


# Probe names as the benches write them

def test_inner_probe_answers_for_its_net(tmp_path):
    path = tmp_path / "inner.txt"
    write_waves(path, ["time", "v(xdut.o2)", "v(xdut.vcm)", "v(xdut.x1.vcm)"],
                [np.array([0.0, 1e-6]), np.array([0.1, 0.2]), np.array([0.3, 0.4]),
                 np.array([0.5, 0.6])])
    data = waves.read(path)
    assert list(data["v(o2)"]) == [0.1, 0.2]
    with pytest.raises(waves.WaveformError, match="matches"):
        data["v(vcm)"]
    assert list(data["v(x1.vcm)"]) == [0.5, 0.6]


def test_testmode_reads_bench_names(tmp_path, monkeypatch, capsys):
    data = waves.read(CASES / "post" / "testmode.txt")
    renamed = {"v(o1)": "v(vout)", "v(x1)": "v(xdut.x1)", "v(x2)": "v(xdut.x2)",
               "v(o2)": "v(xdut.o2)", "v(vcm)": "v(xdut.vcm)"}
    write_waves(tmp_path / "testmode.txt", [renamed.get(name, name) for name in data.names],
                [data[name] for name in data.names])
    code, output = call_post("testmode", tmp_path, monkeypatch, capsys)
    assert code == 0, output.err
    expected = run_post("testmode", CASES / "post").stdout
    assert output.out == expected
