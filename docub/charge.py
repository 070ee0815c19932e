"""Switch charge left on the input nodes at each phase end, from the switch_charge bench."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from docub import solver, waves

REQUEST = Path("design/sizing.toml")
REMAINDER = solver.REMAINDER
CAPACITOR_NETLISTS = (Path("spice/caps1.sp"), Path("spice/caps2.sp"))

# The first periods leave park and start the first level
LEAD_PERIODS = 2
# Before the first line of the next phase rises, every switch of the island is open
GAP_LEAD = 10e-9
# Points closer than this in level belong to one level, and a level needs two of them. A single point
# sits where a level change caught one phase end half way, and its slopes to its neighbours span too
# little level to read.
LEVEL_GAP = 0.02
MINIMUM_POINTS = 2
MINIMUM_LEVELS = 5

# Probed nets of each capacitor's plates, with None for VSS
PLATES = {
    "c1": ("xcda1.c1_top", "xcda1.c1_bottom"),
    "cs1": ("xcda1.cs1_top", "xcda1.cs1_bottom"),
    "co1": ("xcda1.co1_top", None),
    "c3": ("xcda1.c3_top", "xcda1.c3_bottom"),
    "c4": ("xcda2.c4_top", "xcda2.c4_bottom"),
    "cs2": ("xcda2.cs2_top", "xcda2.cs2_bottom"),
    "co2": ("xcda2.t2", None),
    "c5": ("xcda2.t2", "xcda2.c5_bottom"),
    "c6": ("xcda2.t2", "xcda2.c6_bottom"),
}
NEXT = {"ph1": "odd", "ph2": "even"}


class ChargeError(ValueError):
    pass


def island(node, end):
    """Capacitors whose tops join the node in the phase after this phase end."""
    return [name for name, table in solver.SWITCHING.items() if table[NEXT[end]][0] == node]


def pieces(term):
    """Capacitors of the term's island whose charge the term takes, and whether the node's own piece is one.

    A plate held at the other section's output belongs to the term of that output's level alone."""
    node, end = term[:2]
    ended = solver.PHASE_ENDS[end]
    crossing = {name: solver.SWITCHING[name][ended][0] for name in island(node, end)}
    crossing = {name: held for name, held in crossing.items()
                if held in solver.OUTPUTS.values() and held != solver.OUTPUTS[node]}
    if len(term) == 3:
        return [name for name, held in crossing.items() if held == term[2]], False
    return [name for name in island(node, end) if name not in crossing], True


# Request and built capacitors

def built_capacitors(paths=CAPACITOR_NETLISTS):
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ChargeError(f"{path}: {error.strerror}") from None
        # The wiring across a drawn capacitor's plates is in the extracted section, so it counts with the MIM
        for name, value, across in re.findall(
                r"(?m)^\* (\w+) solved [\d.]+ fF, built ([\d.]+) fF(?:, with ([\d.]+) fF of wiring across its plates)?$",
                text):
            found[name.lower()] = (float(value) + float(across or 0.0)) * 1e-15
    if missing := [name for name in solver.CAPACITORS if name not in found]:
        raise ChargeError(f"no built value of {', '.join(missing)} in {' '.join(str(p) for p in paths)}")
    return found


def read_request(path=REQUEST):
    try:
        target, parasitics, gains, *_ = solver.read_request(path)
    except solver.SizingError as error:
        raise ChargeError(str(error)) from None
    return target, parasitics, gains


def read_gap(path=REQUEST):
    """{"node": {input node: capacitance}, "remainder": {input node: capacitance}} in farads: each input node's
    capacitance with every switch open, and the request's fitted remainder on it, zero where it has none."""
    try:
        table = tomllib.loads(Path(path).read_text())
        sources = solver.read_request(path)[5]
    except (OSError, tomllib.TOMLDecodeError, solver.SizingError) as error:
        raise ChargeError(f"{path}: {error}") from None
    remainder = {node: 0.0 for node in solver.FLOATING}
    for where, part, value, _ in sources:
        if part == REMAINDER and where in remainder:
            remainder[where] += value
    found = {}
    for entry in table.get("gap", []):
        where, value = entry.get("at"), entry.get("ff")
        if where not in solver.FLOATING or isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not value > 0 or not entry.get("source"):
            raise ChargeError(f"{path}: the gap capacitance {entry!r} needs an input node (x1, x2), ff above zero "
                              f"and a source")
        found[where] = value * 1e-15
    if missing := [node for node in solver.FLOATING if node not in found]:
        raise ChargeError(f"{path}: no gap capacitance of {', '.join(missing)}")
    return {"node": found, "remainder": remainder}


# Samples at the phase ends

def rising_edges(time, clock):
    high = waves.clock_high(clock)
    return waves.falling_edges(time, high - np.asarray(clock), high / 2)


def phase_ends(data):
    """{end: [(t_end, t_gap)]} for each phase end after the lead-in, with the gap sample taken just before
    the next phase rises."""
    time = data.time
    ph1, ph2 = data["v(ph1)"], data["v(ph2)"]
    rises = {"ph1": rising_edges(time, ph1), "ph2": rising_edges(time, ph2)}
    if rises["ph1"].size <= LEAD_PERIODS:
        raise ChargeError(f"only {rises['ph1'].size} PH1 periods, more than {LEAD_PERIODS} needed")
    start = rises["ph1"][LEAD_PERIODS]
    found = {}
    for end, clock, following in (("ph1", ph1, "ph2"), ("ph2", ph2, "ph1")):
        pairs = []
        for fall in waves.falling_edges(time, clock):
            later = rises[following][rises[following] > fall]
            if fall > start and later.size:
                pairs.append((fall - waves.SAMPLE_LEAD, later[0] - GAP_LEAD))
        if not pairs:
            raise ChargeError(f"no complete end of {end.upper()} after the lead-in")
        found[end] = np.array(pairs)
    return found


def _at(data, name, times):
    if name is None:
        return np.zeros(len(times))
    return waves.sample_before(data.time, data[f"v({name})"], times, lead=0.0)


def island_charge(data, term, pairs, caps, parasitics, gap):
    """Charge of the term's pieces of the island at the gap beyond what the linear capacitances give from the
    voltages at the phase end, and the term's level at the phase end (the node's, or the held plate's).

    The node's own piece is the charge that the node holds in the gap less what the charge equations carry on
    its phase capacitance. The jump counts at the gap capacitance with the fitted remainder, which stays on the
    node in every state, and the rest of the phase capacitance leaves with the opened switches at the end level.

    A capacitor released on both plates (C3 after PH1, Cs1 and Cs2 after PH2) floats on its parasitics alone and
    jumps by tens of mV, so its charge rests on the request's top-plate parasitic far more than the others do.
    """
    node, end = term[:2]
    t_end, t_gap = pairs[:, 0], pairs[:, 1]
    names, own = pieces(term)
    if not names and not own:
        raise ChargeError(f"no plate of the island of {node} after {end.upper()} is held at {term[2]}")
    level = _at(data, node if own else PLATES[names[0]][0], t_end)
    charge = np.zeros(len(t_end))
    if own:
        vcm = _at(data, "vcm", t_end)
        kept = gap["node"][node] + gap["remainder"][node]
        charge += kept * (_at(data, node, t_gap) - level)
        charge -= (parasitics.node.get(node, 0.0) - kept) * (level - vcm)
    for name in names:
        top, bottom = PLATES[name]
        across_end = _at(data, top, t_end) - _at(data, bottom, t_end)
        across_gap = _at(data, top, t_gap) - _at(data, bottom, t_gap)
        charge += caps[name] * (across_gap - across_end)
        charge += parasitics.top.get(name, 0.0) * (_at(data, top, t_gap) - _at(data, top, t_end))
    return level, charge


def chop_states(data, end, pairs):
    """+1 or -1 for the chop state at each phase end, and which of them the chopper left in the gap."""
    chop = data["v(chop)"]
    high = waves.clock_high(data["v(ph1)"])
    before = _at(data, "chop", pairs[:, 0]) > high / 2
    after = _at(data, "chop", pairs[:, 1]) > high / 2
    if chop.min() > high / 2 or chop.max() < high / 2:
        raise ChargeError("the chop input does not toggle")
    flipped = before != after
    # The chopper flips in the gap after PH2 alone, and a period where the bench skips the flip is dropped
    keep = flipped if end == "ph2" else ~flipped
    return np.where(before, 1.0, -1.0), keep


# Fixed part, slope and spread

def fit_term(level, charge, chop, level_gap=LEVEL_GAP, minimum_levels=MINIMUM_LEVELS, minimum_points=MINIMUM_POINTS):
    """(fixed part, mean slope, slope spread, chop part, level count) of charge = fixed + slope level
    + chop part * chop, with level taken from VCM. The spread is the largest less the smallest slope between
    adjacent levels, each level averaged with the chop part removed."""
    level, charge, chop = (np.asarray(values, dtype=float) for values in (level, charge, chop))
    if not (level.shape == charge.shape == chop.shape and level.ndim == 1):
        raise ChargeError("levels, charges and chop states differ in shape")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(charge)) and np.all(np.isfinite(chop))):
        raise ChargeError("a level, charge or chop state is not finite")
    if not np.all(np.abs(chop) == 1):
        raise ChargeError("a chop state is neither +1 nor -1")
    order = np.argsort(level, kind="stable")
    level, charge, chop = level[order], charge[order], chop[order]
    groups = np.split(np.arange(level.size), np.nonzero(np.diff(level) > level_gap)[0] + 1)
    groups = [group for group in groups if group.size >= minimum_points]
    if len(groups) < minimum_levels:
        raise ChargeError(f"{len(groups)} levels of {minimum_points} points or more, at least {minimum_levels} needed")
    kept = np.concatenate(groups)
    level, charge, chop = level[kept], charge[kept], chop[kept]
    groups = np.split(np.arange(level.size), np.cumsum([group.size for group in groups])[:-1])

    basis = [np.ones_like(level), level]
    if np.any(chop > 0) and np.any(chop < 0):
        basis.append(chop)
    solution, *_ = np.linalg.lstsq(np.column_stack(basis), charge, rcond=None)
    fixed, slope = solution[:2]
    chop_part = solution[2] if len(solution) > 2 else 0.0

    means = [(level[group].mean(), (charge[group] - chop_part * chop[group]).mean()) for group in groups]
    slopes = [(q1 - q0) / (v1 - v0) for (v0, q0), (v1, q1) in zip(means, means[1:])]
    return float(fixed), float(slope), float(max(slopes) - min(slopes)), float(chop_part), len(groups)


def budget(spreads, sensitivities):
    """Spreads in fF/V weighted by the sensitivities (f0 %, Q % per fF/V), summed as absolute values."""
    if missing := set(sensitivities) - set(spreads):
        raise ChargeError(f"no spread for {sorted(missing)}")
    f0 = sum(abs(sensitivities[key][0] * spreads[key]) for key in sensitivities)
    q = sum(abs(sensitivities[key][1] * spreads[key]) for key in sensitivities)
    return q, f0


# Bench

def terms(data, caps, parasitics, gap):
    """Figures of each switch-charge term as (name, value) pairs, and {term: spread in fF/V}."""
    ends = phase_ends(data)
    figures, spreads = [], {}
    for term in solver.switch_charge_terms():
        pairs = ends[term[1]]
        level, charge = island_charge(data, term, pairs, caps, parasitics, gap)
        chop, keep = chop_states(data, term[1], pairs)
        vcm = _at(data, "vcm", pairs[:, 0])
        prefix = "_".join(term)
        try:
            fixed, slope, spread, chop_part, count = fit_term(level[keep] - vcm[keep], charge[keep], chop[keep])
        except ChargeError as error:
            raise ChargeError(f"{prefix}: {error}") from None
        figures += [(f"{prefix}_q0_fc", 1e15 * fixed), (f"{prefix}_slope_ffv", 1e15 * slope),
                    (f"{prefix}_spread_ffv", 1e15 * spread), (f"{prefix}_chop_fc", 1e15 * chop_part),
                    (f"{prefix}_levels", count)]
        spreads[term] = 1e15 * spread
    return figures, spreads


def measure(data, caps, parasitics, gains, fs, gap):
    """Figures as (name, value) pairs."""
    figures, spreads = terms(data, caps, parasitics, gap)
    q, f0 = budget(spreads, solver.sensitivities(caps, parasitics, gains, fs))
    return figures + [("q_spread_pct", q), ("f0_spread_pct", f0)]



def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m docub.charge", description=__doc__)
    parser.add_argument("waves", nargs="?", help="waveform file (default: switch_charge.txt in $SIGNOFF_DIR)")
    parser.add_argument("--request", default=str(REQUEST))
    parser.add_argument("--caps", nargs=2, default=[str(path) for path in CAPACITOR_NETLISTS])
    args = parser.parse_args(argv)
    try:
        path = Path(args.waves) if args.waves else waves.run_folder() / "switch_charge.txt"
        data = waves.read(path)
        target, parasitics, gains = read_request(args.request)
        figures = measure(data, built_capacitors(args.caps), parasitics, gains, target.fs, read_gap(args.request))
    except (OSError, ValueError) as error:
        print(f"docub.charge: {error}", file=sys.stderr)
        return 1
    return waves.print_figures("docub.charge", figures)


if __name__ == "__main__":
    sys.exit(main())
