"""Writes the synthetic waveform files that the post-processing tests read."""

from pathlib import Path

import numpy as np
from scipy.signal import lfilter

HERE = Path(__file__).parent
VDD = 1.2
PERIOD = 5e-6
CARRIER = 10e3

# Ideal bilinear bandpass at 200 kHz
H_D, A1_D, A2_D = 0.029975, 1.845096, 0.940049

# Row offsets within a period and the phase whose value each row holds. PH1 falls at
# 2.305 us, so its sample 20 ns earlier and the PH2 sample at 4.685 us both land on
# flat stretches and read the held values exactly.
ROWS = [(0.005e-6, 0.0, 1), (0.010e-6, VDD, 1), (2.300e-6, VDD, 1),
        (2.310e-6, 0.0, 1), (2.320e-6, 0.0, 2), (4.990e-6, 0.0, 2)]
PH1_SAMPLE = 2.285e-6


def write(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    data = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            handle.write("".join(f" {value: .8e} " for value in row) + "\n")


def clocked(periods, values):
    """Rows for each period from per-period (PH1 value, PH2 value) pairs of each signal."""
    time, ph1, columns = [], [], [[] for _ in values]
    for k in range(periods):
        for offset, clock, phase in ROWS:
            time.append(k * PERIOD + offset)
            ph1.append(clock)
            for column, (first, second) in zip(columns, values):
                column.append(first[k] if phase == 1 else second[k])
    return np.array(time), np.array(ph1), [np.array(column) for column in columns]


def alternating(periods):
    return np.where(np.arange(periods) % 2 == 0, 1.0, -1.0)


def ring():
    periods, step_period = 150, 10
    vin = np.where(np.arange(periods) >= step_period, 0.65, 0.60)
    response = lfilter([H_D, 0, -H_D], [1, -A1_D, A2_D], vin - 0.60)
    vout = 0.60 + 2e-3 + 1.5e-3 * alternating(periods) + response
    time, ph1, (vin_rows, vout_rows) = clocked(periods, [(vin, vin), (vout, vout)])
    write(HERE / "post" / "ring.txt", ["time", "v(ph1)", "v(vin)", "v(vout)"],
          [time, ph1, vin_rows, vout_rows])


def carrier_samples(periods, phase_shift=0.0):
    # Carrier phase is zero at the first PH1 sample, so samples land on both peaks.
    t = np.arange(periods) * PERIOD + PH1_SAMPLE
    return 2 * np.pi * CARRIER * (t - PH1_SAMPLE) + phase_shift


def carrier():
    periods = 240
    angle = carrier_samples(periods)
    src = 0.60 + 0.30 * np.sin(angle)
    vout = 0.60 + 0.291 * np.sin(angle) + 2e-3 * alternating(periods)
    o2 = 0.60 - 0.25 * np.cos(angle)
    vcm = np.full(periods, 0.60)
    vcm[-150] += 0.8e-3
    vcm[-60] -= 0.5e-3
    vcm[5] -= 3.0e-3
    time, ph1, columns = clocked(periods, [(v, v) for v in (src, vout, vcm, o2)])
    write(HERE / "post" / "carrier.txt",
          ["time", "v(ph1)", "v(src)", "v(vout)", "v(vcm)", "v(o2)"], [time, ph1, *columns])


def thd():
    periods = 240
    angle = carrier_samples(periods)
    vout = 0.60 + 0.98 * 0.40 * (np.sin(angle) + 1e-3 * np.sin(2 * angle + 0.3)
                                 + 5e-4 * np.cos(3 * angle)) + 1e-3 * alternating(periods)
    time, ph1, (vout_rows,) = clocked(periods, [(vout, vout)])
    write(HERE / "post" / "thd.txt", ["time", "v(ph1)", "v(vout)"], [time, ph1, vout_rows])


def testmode():
    """TSEL 00 for 40 periods, 01 and 10 for four 8-period levels each, 11 for 8 periods."""
    rng = np.random.default_rng(7)
    run, level_periods, levels = 40, 8, [0.30, 0.50, 0.70, 0.90]
    test = level_periods * len(levels)
    periods = run + 2 * test + 8
    chop = alternating(periods)
    code = np.concatenate([np.zeros(run), np.ones(test), np.full(test, 2), np.full(8, 3)])
    vcm = np.full(periods, 0.60)

    # Running filter: UGA1 gain 0.998, UGA2 gain 0.996, and a wrong gain in the skipped 0.1 ms
    x1 = [0.60 + 0.2 * rng.uniform(-1, 1, periods) for _ in range(2)]
    x2 = [0.60 + 0.2 * rng.uniform(-1, 1, periods) for _ in range(2)]
    early = np.arange(periods) < 20
    o1 = [np.where(early, 0.5, 0.998) * x + 1e-3 + 4e-3 * chop for x in x1]
    o2 = [np.where(early, 0.5, 0.996) * x - 2e-3 - 3e-3 * chop for x in x2]

    # Test mode: levels of 40 us, settling error in the first two periods of each level
    testin = np.full(periods, 0.60)
    testout = vcm.copy()
    settling = np.zeros(periods)
    for uga, (start, gain, offset) in enumerate([(run, 0.9985, 1.5e-3),
                                                 (run + test, 0.9935, -2.5e-3)]):
        for i, level in enumerate(levels):
            first = start + i * level_periods
            span = slice(first, first + level_periods)
            testin[span] = level
            testout[span] = gain * level + offset + 3e-3 * chop[span]
            settling[first:first + 2] = 5e-3 * (uga + 1)
    testout += settling

    # Observe: VCM on TESTOUT, settling first, then +0.7, -0.4 and +0.2 mV in the last 10 us
    observe = run + 2 * test
    testout[observe:] = vcm[observe:] + 5e-3
    testout[-3:] = vcm[-3:] + np.array([0.7e-3, -0.4e-3, 0.2e-3])

    tsel0 = VDD * (code % 2)
    tsel1 = VDD * (code // 2)
    same = [(tsel0, tsel0), (tsel1, tsel1), (testin, testin), (testout, testout)]
    time, ph1, columns = clocked(periods, same + [
        tuple(x1), tuple(o1), tuple(x2), tuple(o2), (vcm, vcm)])
    write(HERE / "post" / "testmode.txt",
          ["time", "v(ph1)", "v(tsel0)", "v(tsel1)", "v(testin)", "v(testout)",
           "v(x1)", "v(o1)", "v(x2)", "v(o2)", "v(vcm)"], [time, ph1, *columns])


def settle():
    grid = np.arange(0, 11e-6 + 1e-9, 5e-9)
    time = np.unique(np.concatenate([grid, [1.0e-6, 1.001e-6, 6.0e-6, 6.001e-6]]))
    edges = [(1.0005e-6, 0.30, 0.80, 0.10e-6), (6.0005e-6, 0.80, 0.30, 0.15e-6)]
    vin = np.interp(time, [0, 1.0e-6, 1.001e-6, 6.0e-6, 6.001e-6, 11e-6],
                    [0.30, 0.30, 0.80, 0.80, 0.30, 0.30])
    load = np.full(time.size, 0.30)
    for edge, low, high, tau in edges:
        after = time >= edge
        load[after] = high + (low - high) * np.exp(-(time[after] - edge) / tau)
    write(HERE / "post" / "settle.txt", ["time", "v(in)", "v(load)"], [time, vin, load])


def garbled():
    source = (HERE / "post" / "ring.txt").read_text().splitlines()
    source[40] = source[40].replace("e-0", "x-0", 1)
    path = HERE / "garbled" / "ring.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(source) + "\n")


if __name__ == "__main__":
    ring()
    carrier()
    thd()
    testmode()
    settle()
    garbled()
