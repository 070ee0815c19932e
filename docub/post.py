"""Figures of the filter benches, read from the waveform files in $SIGNOFF_DIR."""

import argparse
import sys

import numpy as np

from docub import measure, waves

SAMPLE_RATE = 200e3
CARRIER = 10e3
PHASE_OFFSET = 2.5e-6
CHOP_PERIOD = 10e-6
LAST_WINDOW = 1.0e-3
# The filter leaves its parked state at the PH2 edge near 20.8 us
RUN_START = 21e-6
# Swing figures use the samples after this time.
SETTLE_START = 50e-6
# The carrier gain is fitted from GAIN_START to the record's end, together with the decaying
# start-up mode and the first harmonics, and again from GAIN_SHIFT later. At 0.6 Vpp the start-up
# ring is no single mode, so earlier starts or shorter records read the gain up to 3% off.
GAIN_START = 250e-6
GAIN_SHIFT = 100e-6
GAIN_END = 0.8e-3
# At 0.1 Vpp the start-up ring is a single mode of the filter, and a fit from 100 us to 0.5 ms
# read within 0.06% of the one from 250 us to 0.8 ms in the sign-off run of commit 514c82a.
SMALL_GAIN_START = 100e-6
SMALL_GAIN_END = 0.5e-3
POLE_START = (0.969561, 0.313040)
# The regression needs no steady state, only one carrier period of samples from the
# running filter, which takes x1 over its whole swing.
FILTER_SPAN = 1 / CARRIER
LEVEL_COUNT = 5
# A level counts from where TSEL has passed the synchronizer, up to two PH2 periods, and
# the test follower has settled. At slow_cold on commit 6c2cb6d, an average starting 1 us
# after a TESTIN step read 0.08 mV off, and one starting 2 us after it within 0.006 mV.
TSEL_DELAY = 2 / SAMPLE_RATE
LEVEL_SETTLE = 2e-6
# TESTIN levels span x1's swing, 0.3 to 0.9 V at 1.2 V
LEVEL_SPAN = 0.45
OBSERVE_WINDOW = 10e-6
# A new TESTIN level starts where the pin moves by a third of the staircase's step. The
# TESTIN gate's kicks through the tester's 1 kOhm move the pin by several mV within a level.
LEVEL_TOLERANCE = 0.04
LEVEL_RAMP = 0.1e-6
TSEL_GLITCH = 1e-6
THD_SOURCE_AMPLITUDE = 0.4

# Samples right after the step may hold a partly sampled input, so the fit starts two
# periods later, where the recursion has only the constant input left.
RING_SKIP = 2
# The fit needs the whole 0.25 ms record. Cut to 230 us, the slow_cold ring of commit f11f47a
# moved Q by a tenth of its window, and cut to 200 us by a fifth.
RING_SAMPLES = 37


class PostError(ValueError):
    pass



def load(name, *columns):
    data = waves.read(waves.run_folder() / f"{name}.txt")
    data.require("time", *columns)
    return data


def clock_edges(data):
    edges = waves.falling_edges(data.time, data["v(ph1)"])
    if edges.size < 3:
        raise PostError(f"only {edges.size} PH1 falling edges")
    period = np.median(np.diff(edges))
    if abs(period * SAMPLE_RATE - 1) > 0.01:
        raise PostError(f"PH1 period is {period * 1e6:.4g} us, not {1e6 / SAMPLE_RATE:g} us")
    return edges


def last_window(data, edges):
    stop = data.time[-1]
    start = stop - LAST_WINDOW
    if start < data.time[0]:
        raise PostError(f"run is shorter than the {LAST_WINDOW * 1e3:g} ms window")
    return start, edges[edges - waves.SAMPLE_LEAD >= start]


def time_average(time, signal, start, stop):
    inner = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inner], [stop]])
    v = np.interp(t, time, signal)
    return float(np.trapezoid(v, t) / (stop - start))


# Benches

def ring():
    data, running = running_edges()
    first = measure.step_index(waves.sample_before(data.time, data["v(vin)"], running))
    return ring_figures(data, running[first + RING_SKIP:])


def ring_large():
    data, running = running_edges()

    # The carrier is cut to VDD/2, so the free decay starts at the first sample after the cut
    first = measure.release_index(waves.sample_before(data.time, data["v(vin)"], running))
    return ring_figures(data, running[first + RING_SKIP:])


def running_edges():
    """The ring record and its PH1 edges once the filter runs. VIN rises with the supply and the filter is
    parked until then, so the step or cut is looked for among the PH1 samples after it."""
    data = load("ring", "v(ph1)", "v(vin)", "v(vout)")
    edges = clock_edges(data)
    running = edges[edges - waves.SAMPLE_LEAD >= RUN_START]
    if running.size < 2:
        raise PostError(f"fewer than two PH1 edges after {RUN_START * 1e6:g} us")
    return data, running


def ring_figures(data, after):
    if after.size < RING_SAMPLES:
        raise PostError(f"{after.size} ring samples after the step, {RING_SAMPLES} needed")
    samples = waves.sample_before(data.time, data["v(vout)"], after)
    fit = measure.ring_fit(samples, SAMPLE_RATE)
    return [("f0_khz", fit.f0 / 1e3), ("q", fit.q), ("ring_samples", samples.size)]


def settled_window(data, edges):
    if data.time[-1] < SETTLE_START + 3 / CARRIER:
        raise PostError(f"run ends at {data.time[-1] * 1e6:.4g} us, before three carrier periods after {SETTLE_START * 1e6:g} us")
    return SETTLE_START, edges[edges - waves.SAMPLE_LEAD >= SETTLE_START]


def carrier():
    return carrier_figures(GAIN_START, GAIN_END)


def carrier_small():
    return carrier_figures(SMALL_GAIN_START, SMALL_GAIN_END)


def carrier_figures(gain_start, gain_end):
    data = load("carrier", "v(ph1)", "v(src)", "v(vout)", "v(vcm)", "v(o2)")
    time = data.time
    start, edges = settled_window(data, clock_edges(data))
    if time[-1] < gain_end - waves.SAMPLE_LEAD:
        raise PostError(f"run ends at {time[-1] * 1e6:.4g} us, before the {gain_end * 1e6:g} us that the carrier fit needs")

    fitted = edges[edges - waves.SAMPLE_LEAD >= gain_start]
    source = waves.sample_before(time, data["v(src)"], fitted)
    output = waves.sample_before(time, data["v(vout)"], fitted)
    shift = round(GAIN_SHIFT * SAMPLE_RATE)
    fit = measure.settled_carrier_gain(source, output, SAMPLE_RATE, CARRIER, shift, POLE_START)

    vcm = waves.sample_before(time, data["v(vcm)"], edges)
    window = data.window(start)
    return [
        ("gain", fit.gain),
        ("gain_shift_pct", 100 * fit.shift),
        ("vcm_error_mv", 1e3 * np.max(np.abs(vcm - np.mean(vcm)))),
        ("vout_min", np.min(data["v(vout)"][window])),
        ("vout_max", np.max(data["v(vout)"][window])),
        ("o2_min", np.min(data["v(o2)"][window])),
        ("o2_max", np.max(data["v(o2)"][window])),
    ]


def thd():
    data = load("thd", "v(ph1)", "v(vout)")
    time = data.time
    _, edges = settled_window(data, clock_edges(data))
    output = waves.sample_before(time, data["v(vout)"], edges)

    # The 0.8 Vpp source of the THD row, unless the bench writes it
    amplitude = THD_SOURCE_AMPLITUDE
    if "v(src)" in data:
        source = waves.sample_before(time, data["v(src)"], edges)
        amplitude = measure.carrier_gain(source, SAMPLE_RATE, CARRIER, 1.0)
    return [
        ("thd_dbc", measure.thd_dbc(output, SAMPLE_RATE, CARRIER, pole=POLE_START)),
        ("gain", measure.carrier_gain(output, SAMPLE_RATE, CARRIER, amplitude, pole=POLE_START)),
    ]


def tsel_segments(data):
    threshold = waves.clock_high(data["v(ph1)"]) / 2
    code = (data["v(tsel1)"] > threshold) * 2 + (data["v(tsel0)"] > threshold)
    cuts = np.nonzero(np.diff(code))[0] + 1
    segments = {}
    for run in np.split(np.arange(code.size), cuts):
        value = int(code[run[0]])

        # Both pins of a change may cross the threshold a few samples apart.
        if data.time[run[-1]] - data.time[run[0]] < TSEL_GLITCH:
            continue
        if value in segments:
            raise PostError(f"TSEL = {value:02b} appears in more than one segment")
        segments[value] = (data.time[run[0]], data.time[run[-1]])
    missing = [f"{value:02b}" for value in range(4) if value not in segments]
    if missing:
        raise PostError(f"no segment with TSEL = {' '.join(missing)}")
    return segments


def filter_gains(data, edges, start, stop):
    time = data.time
    index = np.nonzero((edges - waves.SAMPLE_LEAD >= max(start, RUN_START))
                       & (edges + PHASE_OFFSET <= stop))[0]
    if index.size < 4:
        raise PostError(f"only {index.size} clock periods in the running segment")
    ph1, ph2 = edges[index], edges[index] + PHASE_OFFSET
    if ph2[-1] - ph1[0] < FILTER_SPAN:
        raise PostError(f"running filter sampled over {(ph2[-1] - ph1[0]) * 1e6:.4g} us, "
                        f"less than {FILTER_SPAN * 1e6:g} us")

    # The chopper flips at each PH2 end, so both samples of one period share a state.
    chop = np.concatenate([index % 2, index % 2])
    gains = []
    for x, o in (("v(x1)", "v(o1)"), ("v(x2)", "v(o2)")):
        inputs = np.concatenate([waves.sample_before(time, data[x], ph1),
                                 waves.sample_before(time, data[x], ph2)])
        outputs = np.concatenate([waves.sample_before(time, data[o], ph1),
                                  waves.sample_before(time, data[o], ph2)])
        gains.append(measure.regression_gain(inputs, outputs, chop))
    return gains


def levels(data, start, stop):
    time, testin = data.time, data["v(testin)"]
    supply = waves.clock_high(data["v(ph1)"])
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    plateaus, first = [], inside[0]
    reference = testin[first]
    for i in inside[1:]:
        # The first samples of a level may fall on the tester's 10 ns step, so the level's
        # reference follows the pin for LEVEL_RAMP.
        if time[i] - time[first] < LEVEL_RAMP:
            reference = testin[i]
        elif abs(testin[i] - reference) > LEVEL_TOLERANCE * supply:
            plateaus.append((first, i - 1))
            first, reference = i, testin[i]
    plateaus.append((first, inside[-1]))

    # Each level is averaged over the last whole chop period of its plateau.
    average = CHOP_PERIOD
    inputs, outputs = [], []
    for first, last in plateaus:
        end = time[last]
        if end - average < max(time[first], start + TSEL_DELAY) + LEVEL_SETTLE:
            continue
        inputs.append(time_average(time, testin, end - average, end))
        outputs.append(time_average(time, data["v(testout)"], end - average, end))
    if len(inputs) < LEVEL_COUNT:
        raise PostError(f"{len(inputs)} TESTIN levels settled for a {average * 1e6:g} us average, "
                        f"{LEVEL_COUNT} needed")
    if max(inputs) - min(inputs) < LEVEL_SPAN * supply:
        raise PostError(f"TESTIN levels span {max(inputs) - min(inputs):.3g} V, less than "
                        f"{LEVEL_SPAN:g} of the {supply:.3g} V supply")
    return np.array(inputs), np.array(outputs)


def testmode():
    data = load("testmode", "v(ph1)", "v(tsel0)", "v(tsel1)", "v(testin)", "v(testout)",
                "v(x1)", "v(x2)", "v(o2)", "v(vcm)")
    data.alias("v(o1)", "v(vout)")
    segments = tsel_segments(data)
    filter_gain = filter_gains(data, clock_edges(data), *segments[0b00])

    figures = []
    for uga, code, in_filter in ((1, 0b01, filter_gain[0]), (2, 0b10, filter_gain[1])):
        test_gain = measure.regression_gain(*levels(data, *segments[code]))
        figures += [
            (f"uga{uga}_filter_gain", in_filter),
            (f"uga{uga}_test_gain", test_gain),
            ("gain_error_pct", 100 * abs(test_gain / in_filter - 1)),
        ]

    start, stop = segments[0b11]
    if stop - OBSERVE_WINDOW < start + TSEL_DELAY + LEVEL_SETTLE:
        raise PostError(f"TSEL = 11 lasts {(stop - start) * 1e6:.4g} us, less than "
                        f"{(TSEL_DELAY + LEVEL_SETTLE + OBSERVE_WINDOW) * 1e6:g} us")
    window = data.window(stop - OBSERVE_WINDOW, stop)
    error = data["v(testout)"][window] - data["v(vcm)"][window]
    figures.append(("observe_error_mv", 1e3 * np.max(np.abs(error))))
    return figures


SETTLE_TOLERANCE = 1e-3
SETTLE_MIN_STEP = 0.4
SETTLE_TAIL = 0.1


def settle():
    return settle_figures("settle", (("c3", "v(o1)"), ("c5", "v(o2)")))


def core_settle():
    return settle_figures("core_settle", (("c5", "v(o2)"),))


def settle_figures(name, pairs):
    data = load(name, "v(ph2)", *(column for pair in pairs for column in pair))
    time, clock = data.time, data["v(ph2)"]
    level = waves.clock_high(clock) / 2
    rises = waves.falling_edges(time, -clock, -level)
    falls = waves.falling_edges(time, clock, level)

    # PH2 windows from each rising edge to the falling edge that follows it
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((rise, later[0]))
    if len(windows) < 3:
        raise PostError(f"only {len(windows)} whole PH2 windows")

    figures = []
    for capacitor, output in pairs:
        ends = waves.sample_before(time, data[output], np.array([fall for _, fall in windows]))
        count = 0
        for i in range(1, len(windows)):
            step = ends[i] - ends[i - 1]
            if abs(step) < SETTLE_MIN_STEP:
                continue
            rise, fall = windows[i]
            inside = (time >= rise) & (time <= fall - waves.SAMPLE_LEAD)
            t, v = time[inside], data[capacitor][inside]
            if t.size < 10:
                raise PostError(f"too few samples of {capacitor} in the PH2 window at {rise * 1e6:.4g} us")
            band = SETTLE_TOLERANCE * abs(step)
            error = np.abs(v - v[-1]) - band

            # The last tenth of the window must already sit inside the band.
            tail = t >= t[-1] - SETTLE_TAIL * (t[-1] - t[0])
            if np.any(error[tail] > 0):
                raise PostError(f"{capacitor} not settled by the end of the PH2 window at {rise * 1e6:.4g} us")
            outside = np.nonzero(error > 0)[0]
            if outside.size == 0:
                entry = t[0]
            else:
                j = outside[-1]
                entry = t[j] + error[j] / (error[j] - error[j + 1]) * (t[j + 1] - t[j])
            figures.append(("settle_us", 1e6 * (entry - rise)))
            count += 1
        if count < 2:
            raise PostError(f"{output} steps by {SETTLE_MIN_STEP:g} V or more in only {count} PH2 windows")
    return figures


BENCHES = {"ring": ring, "ring_large": ring_large, "carrier": carrier, "carrier_small": carrier_small, "thd": thd,
           "testmode": testmode, "settle": settle, "core_settle": core_settle}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m docub.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args(argv).bench
    try:
        figures = BENCHES[bench]()
    except (OSError, ValueError) as error:
        print(f"docub.post {bench}: {error}", file=sys.stderr)
        return 1
    return waves.print_figures(f"docub.post {bench}", figures)


if __name__ == "__main__":
    sys.exit(main())
