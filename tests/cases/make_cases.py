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
    """Supply ramp, parked filter to 20.8 us, start-up from rest, and a 50 mV step at 50 us."""
    periods, run_period, step_period = 150, 5, 10
    n = np.arange(periods)
    vin = np.where(n >= step_period, 0.65, 0.60)
    running = n >= run_period

    # Start-up kick in the filter's own mode as it leaves the parked state, then the step
    kick = np.where(n == run_period, 0.01, 0.0)
    response = lfilter([H_D, 0, -H_D], [1, -A1_D, A2_D], vin - 0.60)
    start_up = lfilter([1.0], [1, -A1_D, A2_D], kick)
    vout = 0.60 + np.where(running, 2e-3 + 1.5e-3 * alternating(periods), 0.0) + start_up + response

    # PH2 values ring in another mode, so that a post sampling the wrong phase fails.
    vout_ph2 = 0.60 + lfilter([0.05], [1, -1.80, 0.90], vin - 0.60)
    time, ph1, (vin_rows, vout_rows) = clocked(periods, [(vin, vin), (vout, vout_ph2)])

    # VIN and VOUT rise from 0 V with the supply over the first 0.5 us.
    ramp = np.array([0.0, 0.25e-6, 0.5e-6])
    time = np.concatenate([ramp, time[2:]])
    ph1 = np.concatenate([np.zeros(3), ph1[2:]])
    vin_rows = np.concatenate([0.60 * ramp / 0.5e-6, vin_rows[2:]])
    vout_rows = np.concatenate([0.60 * ramp / 0.5e-6, vout_rows[2:]])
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

    # PH2 values: VOUT at another gain and phase, and VCM with a larger spike, so that a post
    # sampling PH2 reads a different gain and error. The source runs on in PH2.
    src_ph2 = 0.60 + 0.30 * np.sin(angle + 2 * np.pi * CARRIER * PERIOD / 2)
    vout_ph2 = 0.60 + 0.20 * np.cos(angle) - 2e-3 * alternating(periods)
    vcm_ph2 = vcm.copy()
    vcm_ph2[-100] += 1.5e-3
    time, ph1, columns = clocked(periods, [(src, src_ph2), (vout, vout_ph2), (vcm, vcm_ph2),
                                           (o2, o2)])
    write(HERE / "post" / "carrier.txt",
          ["time", "v(ph1)", "v(src)", "v(vout)", "v(vcm)", "v(o2)"], [time, ph1, *columns])


def thd():
    periods = 240
    angle = carrier_samples(periods)
    vout = 0.60 + 0.98 * 0.40 * (np.sin(angle) + 1e-3 * np.sin(2 * angle + 0.3)
                                 + 5e-4 * np.cos(3 * angle)) + 1e-3 * alternating(periods)

    # PH2 values at another gain and distortion, so that a post sampling PH2 fails.
    vout_ph2 = 0.60 + 0.70 * 0.40 * (np.sin(angle) + 1e-2 * np.sin(2 * angle))
    time, ph1, (vout_rows,) = clocked(periods, [(vout, vout_ph2)])
    write(HERE / "post" / "thd.txt", ["time", "v(ph1)", "v(vout)"], [time, ph1, vout_rows])


def testmode():
    """TSEL 00 for 48 periods, 01 and 10 for five levels each (5, 3, 3, 3 and 3 periods),
    11 for 5 periods."""
    rng = np.random.default_rng(7)
    run, levels = 48, [0.30, 0.45, 0.60, 0.75, 0.90]
    level_periods = [5, 3, 3, 3, 3]
    test = sum(level_periods)
    periods = run + 2 * test + 5
    chop = alternating(periods)
    code = np.concatenate([np.zeros(run), np.ones(test), np.full(test, 2), np.full(5, 3)])
    vcm = np.full(periods, 0.60)

    # Running filter: UGA1 gain 0.998, UGA2 gain 0.996, and a wrong gain while parked to 20 us
    x1 = [0.60 + 0.2 * rng.uniform(-1, 1, periods) for _ in range(2)]
    x2 = [0.60 + 0.2 * rng.uniform(-1, 1, periods) for _ in range(2)]
    parked = np.arange(periods) < 4
    o1 = [np.where(parked, 0.5, 0.998) * x + 1e-3 + 4e-3 * chop for x in x1]
    o2 = [np.where(parked, 0.5, 0.996) * x - 2e-3 - 3e-3 * chop for x in x2]

    # Test mode. Each level settles in the PH1 rows of its first period, or of its first three
    # while TSEL passes the synchronizer.
    testin = np.full(periods, 0.60)
    testout = vcm.copy()
    settling = np.zeros(periods)
    for uga, (start, gain, offset) in enumerate([(run, 0.9985, 1.5e-3),
                                                 (run + test, 0.9935, -2.5e-3)]):
        first = start
        for level, count in zip(levels, level_periods):
            span = slice(first, first + count)
            testin[span] = level
            testout[span] = gain * level + offset + 3e-3 * chop[span]
            settling[first:first + count - 2] = 5e-3 * (uga + 1)
            first += count

    # Observe: VCM on TESTOUT, settling first, then +0.7, -0.4 and +0.2 mV in the last 10 us
    observe = run + 2 * test
    testout[observe:] = vcm[observe:] + 5e-3
    testout[-3:] = vcm[-3:] + np.array([0.7e-3, -0.4e-3, 0.2e-3])

    tsel0 = VDD * (code % 2)
    tsel1 = VDD * (code // 2)
    same = [(tsel0, tsel0), (tsel1, tsel1), (testin, testin), (testout + settling, testout)]
    time, ph1, columns = clocked(periods, same + [
        tuple(x1), tuple(o1), tuple(x2), tuple(o2), (vcm, vcm)])
    write(HERE / "post" / "testmode.txt",
          ["time", "v(ph1)", "v(tsel0)", "v(tsel1)", "v(testin)", "v(testout)",
           "v(x1)", "v(o1)", "v(x2)", "v(o2)", "v(vcm)"], [time, ph1, *columns])


# Settling case: PH2 windows with the output ends and the exponential time constants of
# each capacitor, so that every judged step settles in tau ln(1000).
SETTLE_RISES = [0.5e-6, 5.5e-6, 10.5e-6, 15.5e-6, 20.5e-6]
SETTLE_O1 = [0.35, 0.85, 0.35, 0.35, 0.85]
SETTLE_O2 = [0.85, 0.35, 0.85, 0.85, 0.35]
SETTLE_TAU_C3 = [0.05e-6, 0.10e-6, 0.15e-6, 0.04e-6, 0.05e-6]
SETTLE_TAU_C5 = [0.05e-6, 0.12e-6, 0.08e-6, 0.04e-6, 0.20e-6]


def settled_capacitor(time, ends, taus):
    voltage = np.full(time.size, 0.0)
    for i, rise in enumerate(SETTLE_RISES):
        step = ends[i] - ends[i - 1] if i else 0.1
        final = 1e-3 * (i + 1)
        start = final - (step if step else 0.1)
        inside = (time >= rise) & (time < rise + 2.3e-6)
        voltage[inside] = final + (start - final) * np.exp(-(time[inside] - rise) / taus[i])
        following = time >= rise + 2.3e-6
        voltage[following] = final
    return voltage


def settle():
    time = np.arange(0, 25e-6 + 1e-9, 5e-9)
    ph2 = np.zeros(time.size)
    o1 = np.full(time.size, SETTLE_O1[0])
    o2 = np.full(time.size, SETTLE_O2[0])
    for i, rise in enumerate(SETTLE_RISES):
        ph2[(time >= rise) & (time < rise + 2.3e-6)] = VDD
        o1[time >= rise] = SETTLE_O1[i]
        o2[time >= rise] = SETTLE_O2[i]
    c3 = settled_capacitor(time, SETTLE_O1, SETTLE_TAU_C3)
    c5 = settled_capacitor(time, SETTLE_O2, SETTLE_TAU_C5)
    write(HERE / "post" / "settle.txt", ["time", "v(ph2)", "c3", "v(o1)", "c5", "v(o2)"],
          [time, ph2, c3, o1, c5, o2])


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
