"""Writes the synthetic switch_charge bench files that the tests of docub.charge read."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
VDD, VCM = 1.2, 0.6
PERIOD = 5e-6
STEP = 0.15
LEVELS = [-2 * STEP, -STEP, 0.0, STEP, 2 * STEP]
LEAD, LENGTH = 2, 6
# The chopper skips its flip after these periods of each level, which leaves each level with both chop
# states in equal numbers at both phase ends
SKIPS = (1, 3)

# Capacitances of the case's request and capacitor netlists, farads
CX1, CX2 = 50e-15, 40e-15
CGAP1, CGAP2 = 30e-15, 25e-15
C3, CP_C3 = 13000e-15, 80e-15
BUILT = {"c1": 140, "cs1": 4400, "co1": 4300, "c3": 13000, "c4": 3000, "cs2": 1500, "co2": 4300, "c5": 4400,
         "c6": 140}

COLUMNS = ["time", "v(ph1)", "v(ph2)", "v(chop)", "v(vcm)", "v(x1)", "v(x2)", "v(xcda1.c1_top)",
           "v(xcda1.c1_bottom)", "v(xcda1.cs1_top)", "v(xcda1.cs1_bottom)", "v(xcda1.co1_top)", "v(xcda1.c3_top)",
           "v(xcda1.c3_bottom)", "v(xcda2.c4_top)", "v(xcda2.c4_bottom)", "v(xcda2.cs2_top)", "v(xcda2.cs2_bottom)",
           "v(xcda2.t2)", "v(xcda2.c5_bottom)", "v(xcda2.c6_bottom)"]


# Known charges in fC against levels in V from VCM

def x1_ph1(level, chop):
    return 1.0 + 2.0 * level + 0.1 * chop


def x1_ph1_o2(level):
    return 0.5 + 40.0 * level


def x1_ph2(level):
    return np.where(level < 0, 5.0 * level, 9.0 * level)


def x2_ph1(level, chop):
    return -3.0 + 1.5 * level - 0.2 * chop


def x2_ph2(level):
    return 6.0 + 10.0 * level + 20.0 * level ** 2


def schedule():
    """(level, chop state) of each period. The lead periods sit far off with a large charge."""
    periods, chop = [], 1.0
    for n in range(LEAD + LENGTH * len(LEVELS)):
        inside = n - LEAD
        level = LEVELS[inside // LENGTH] if inside >= 0 else -0.45
        periods.append((level, chop))
        if not (inside >= 0 and inside % LENGTH in SKIPS):
            chop = -chop
    return periods


def gap_level(x, charge, phase_capacitance, gap_capacitance):
    """Node level in the gap that leaves this charge for the charge equations, which carry the phase capacitance
    at the end level x."""
    return x + (charge + (phase_capacitance - gap_capacitance) * (x - VCM)) / gap_capacitance


def rows():
    plates = {name: VCM for name in COLUMNS[7:]}
    lines = []

    def row(t, ph1, ph2, chop, x1, x2, **moved):
        values = dict(plates)
        values.update({f"v(xcda1.{key})" if key.startswith("c3") else key: value for key, value in moved.items()})
        lines.append([t, ph1, ph2, VDD if chop > 0 else 0.0, VCM, x1, x2] + [values[name] for name in COLUMNS[7:]])

    periods = schedule()
    gap_x1 = gap_x2 = VCM
    for n, (level, chop) in enumerate(periods):
        t = n * PERIOD
        lead = n < LEAD
        after = periods[n + 1][1] if n + 1 < len(periods) else -chop
        x = VCM + level
        top = VCM + level / 2.9
        end_q = {"x1": 1e-15 * (100.0 if lead else x1_ph1(level, chop)),
                 "c3": 1e-15 * x1_ph1_o2(level / 2.9), "x2": 1e-15 * x2_ph1(level, chop)}
        odd_q = {"x1": 1e-15 * (100.0 if lead else x1_ph2(level)), "x2": 1e-15 * x2_ph2(level)}
        gap_top = top + end_q["c3"] / (C3 + CP_C3)

        row(t, 0.0, 0.0, chop, gap_x1, gap_x2)
        row(t + 0.004e-6, VDD, 0.0, chop, x, x, c3_top=top)
        row(t + 2.300e-6, VDD, 0.0, chop, x, x, c3_top=top)
        even_x1, even_x2 = gap_level(x, end_q["x1"], CX1, CGAP1), gap_level(x, end_q["x2"], CX2, CGAP2)
        row(t + 2.304e-6, 0.0, 0.0, chop, even_x1, even_x2, c3_top=gap_top)
        row(t + 2.500e-6, 0.0, 0.0, chop, even_x1, even_x2, c3_top=gap_top)
        row(t + 2.504e-6, 0.0, VDD, chop, x, x)
        row(t + 4.800e-6, 0.0, VDD, chop, x, x)
        gap_x1, gap_x2 = gap_level(x, odd_q["x1"], CX1, CGAP1), gap_level(x, odd_q["x2"], CX2, CGAP2)
        row(t + 4.804e-6, 0.0, 0.0, after, gap_x1, gap_x2)
    # the next PH1 rises, which closes the last end of PH2
    t = len(periods) * PERIOD
    row(t, 0.0, 0.0, after, gap_x1, gap_x2)
    row(t + 0.004e-6, VDD, 0.0, after, VCM, VCM)
    return np.array(lines)


def write(path, names, data):
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<24}" for name in names) + "\n")
        for values in data:
            handle.write("".join(f" {value: .12e} " for value in values) + "\n")


def main():
    write(HERE / "switch_charge.txt", COLUMNS, rows())
    for cell, names in (("caps1", ("c1", "cs1", "co1", "c3")), ("caps2", ("c4", "cs2", "co2", "c5", "c6"))):
        lines = ["* Capacitor values of the switch-charge case"]
        lines += [f"* {name.upper()} solved {BUILT[name]:.3f} fF, built {BUILT[name]:.3f} fF" for name in names]
        (HERE / f"{cell}.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
