"""Switch-charge terms, fitted remainders and target gain of the sizing request, from runs on the built capacitors."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from scipy import optimize

from docub import charge, solver, waves

CARRIER_HZ = 10e3


class CalibrationError(ValueError):
    pass


def with_terms(parasitics, figures):
    """The parasitics with the switch-charge terms of the bench figures in place of the request's."""
    fixed, slopes = {}, {}
    for term in solver.switch_charge_terms():
        prefix = "_".join(term)
        fixed[term[:2]] = fixed.get(term[:2], 0.0) + figures[f"{prefix}_q0_fc"] * 1e-15
        slopes[term] = figures[f"{prefix}_slope_ffv"] * 1e-15
    return dataclasses.replace(parasitics, charge_fixed=fixed, charge_slope=slopes)


def fit(data, caps, parasitics, gains, fs, gap, f0_hz, q):
    """(remainders, figures, model) such that the charge equations with the bench terms give the ring's f0 and
    Q. The terms are read again at each trial, since a node's own piece counts its jump at the gap capacitance
    with the remainder. With no waves the request's own switch-charge terms are held."""
    for value, name in ((f0_hz, "f0"), (q, "Q")):
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise CalibrationError(f"the {name} must be a positive finite number, not {value!r}")
    held = gap["remainder"]
    base = {node: parasitics.node[node] - held[node] for node in solver.FLOATING}

    def read(values):
        remainder = {node: value * 1e-15 for node, value in zip(solver.FLOATING, values)}
        trial = dataclasses.replace(parasitics, node={node: base[node] + remainder[node] for node in solver.FLOATING})
        if data is None:
            return {}, solver.charge_model(caps, trial, gains)
        figures = dict(charge.terms(data, caps, trial, {**gap, "remainder": remainder})[0])
        return figures, solver.charge_model(caps, with_terms(trial, figures), gains)

    def misfit(values):
        try:
            found_f0, found_q = read(values)[1].f0_q(fs)
        except solver.SizingError:
            # real poles, far from any ringing filter
            return [1e3, 1e3]
        return [found_f0 / f0_hz - 1, found_q / q - 1]

    found = optimize.least_squares(misfit, [held[node] * 1e15 for node in solver.FLOATING], xtol=1e-15, ftol=1e-15,
                                   gtol=1e-15)
    if max(abs(error) for error in found.fun) > 1e-9:
        raise CalibrationError("no remainders give both the f0 and the Q")
    figures, model = read(found.x)
    return {node: value * 1e-15 for node, value in zip(solver.FLOATING, found.x)}, figures, model


def compression(model, fs, carrier_gain):
    """The carrier gain at the row's swing over the charge equations' gain at the carrier."""
    if isinstance(carrier_gain, bool) or not (isinstance(carrier_gain, (int, float)) and math.isfinite(carrier_gain)
                                              and carrier_gain > 0):
        raise CalibrationError(f"the carrier gain must be a positive finite number, not {carrier_gain!r}")
    return carrier_gain / abs(model.response(CARRIER_HZ, fs))


# Request

def _replace_block(text, header, match, values, source):
    """Set the values and the source of the one block that has these fields."""
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    hits = [index for index, block in enumerate(blocks) if block.startswith(f"[[{header}]]")
            and all(re.search(rf'(?m)^{key} = "{value}"$', block) for key, value in match.items())
            and not (header == "switch_charge" and "level" not in match and re.search(r"(?m)^level = ", block))]
    if len(hits) != 1:
        raise CalibrationError(f"{len(hits)} [[{header}]] blocks with {match}, one needed")
    block = blocks[hits[0]]
    for key, value in values.items():
        block, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value:.5g}", block)
        if count != 1:
            raise CalibrationError(f"the [[{header}]] block with {match} has no {key}")
    blocks[hits[0]] = re.sub(r'(?m)^source = ".*"$', f'source = "{source}"', block)
    return "".join(blocks)


def _replace_corner_remainders(text, node, value, source):
    """Set the fitted remainder of the node in every [[corner]] table, which holds the typical corner's."""
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    corners = sum(block.startswith("[[corner]]") for block in blocks)
    hits = [index for index, block in enumerate(blocks) if block.startswith("[[corner.parasitic]]")
            and re.search(rf'(?m)^at = "{node}"$', block) and re.search(rf'(?m)^part = "{charge.REMAINDER}"$', block)]
    if len(hits) != corners:
        raise CalibrationError(f"{len(hits)} fitted remainders at {node} in {corners} [[corner]] tables, one each needed")
    for index in hits:
        block = re.sub(r"(?m)^ff = .*$", f"ff = {value:.5g}", blocks[index])
        blocks[index] = re.sub(r'(?m)^source = ".*"$', f'source = "{source}"', block)
    return "".join(blocks)


def _replace_target_gain(text, gain):
    head, found, rest = text.partition("\n[target]\n")
    if not found:
        raise CalibrationError("the request has no [target] table")
    table, brace, tail = rest.partition("\n[")
    table, count = re.subn(r"(?m)^gain = .*$", f"gain = {gain:.5g}", table)
    if count != 1:
        raise CalibrationError("the [target] table has no gain")
    return head + found + table + brace + tail


def rewrite(text, fitted, figures, ring, gain, runs):
    """The request with the bench terms, the remainders fitted to the ring's (f0, Q) and the target gain. The runs
    are (the switch_charge run, the ring and carrier runs), for the sources. With no bench figures the request's
    switch-charge entries stay."""
    for term in solver.switch_charge_terms() if figures else ():
        prefix = "_".join(term)
        match = {"at": term[0], "end": term[1], **({"level": term[2]} if len(term) == 3 else {})}
        text = _replace_block(text, "switch_charge", match,
                              {"q0_fc": figures[f"{prefix}_q0_fc"], "slope_ffv": figures[f"{prefix}_slope_ffv"]},
                              f"switch_charge bench, typical, {runs[0]}")
    for node in solver.FLOATING:
        source = (f"fitted so that the charge equations with the other entries give the ring's f0 "
                  f"({ring[0] / 1e3:.5g} kHz) and Q ({ring[1]:.5g}) at typical, {runs[1]}")
        text = _replace_block(text, "parasitic", {"at": node, "part": charge.REMAINDER}, {"ff": fitted[node] * 1e15},
                              source)
        text = _replace_corner_remainders(text, node, fitted[node] * 1e15, source)
    return _replace_target_gain(text, gain)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m docub.calibrate", description=__doc__)
    parser.add_argument("waves", nargs="?",
                        help="waveform file of the switch_charge bench at typical (none holds the request's terms)")
    parser.add_argument("--f0-khz", type=float, required=True, help="the ring's f0 at typical")
    parser.add_argument("--q", type=float, required=True, help="the ring's Q at typical")
    parser.add_argument("--carrier-gain", type=float, required=True, help="the carrier gain at typical")
    parser.add_argument("--waves-run", help="the run that gave the waves, for the sources")
    parser.add_argument("--filter-run", required=True, help="the runs that gave the ring and carrier, for the sources")
    parser.add_argument("--request", default=str(charge.REQUEST))
    parser.add_argument("--caps", nargs=2, default=[str(path) for path in charge.CAPACITOR_NETLISTS])
    parser.add_argument("--write", action="store_true", help="write the values into the request")
    args = parser.parse_args(argv)
    if (args.waves is None) != (args.waves_run is None):
        print("docub.calibrate: give both the waves and --waves-run, or neither", file=sys.stderr)
        return 1
    try:
        data = waves.read(Path(args.waves)) if args.waves else None
        target, parasitics, gains = charge.read_request(args.request)
        fitted, figures, model = fit(data, charge.built_capacitors(args.caps), parasitics, gains, target.fs,
                                     charge.read_gap(args.request), args.f0_khz * 1e3, args.q)
        factor = compression(model, target.fs, args.carrier_gain)
        text = rewrite(Path(args.request).read_text(), fitted, figures, (args.f0_khz * 1e3, args.q), 1 / factor,
                       (args.waves_run, args.filter_run))
    except (OSError, ValueError) as error:
        print(f"docub.calibrate: {error}", file=sys.stderr)
        return 1
    for node in solver.FLOATING:
        print(f"{node}_remainder_ff = {fitted[node] * 1e15:.5g}")
    print(f"model_carrier_gain = {abs(model.response(CARRIER_HZ, target.fs)):.5g}")
    print(f"compression = {factor:.5g}")
    print(f"target_gain = {1 / factor:.5g}")
    if args.write:
        Path(args.request).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
