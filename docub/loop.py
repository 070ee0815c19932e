"""UGA2's loop opened at its output inside a netlist of cda2, and the loop-gain deck run on it."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SECTION = "cda2"
OPENED = "cda2_open"
AMPLIFIER = "xuga"
OUTPUT = "o2"
# The opened output's driven side, a new last port of the opened section
DRIVEN = "amp"
SUPPLIES = {"vdd", "vss"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# ngspice warns that gmin and source stepping failed before its transient operating point takes
# over, and says so again if that fails too, so a warning alone voids nothing.
ERROR = re.compile(r"^\s*(error|fatal)\b|^(?!\s*warning\b).*\bfailed\b|\bnot found\b|timestep too small", re.IGNORECASE)


class LoopError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined, comments and blanks dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LoopError(f"continuation with no line before it: {line!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def device_nets(fields):
    """Count of the leading fields of an instance line that are nets."""
    nets = [field for field in fields[1:] if "=" not in field]
    if fields[0][0] in "Xx":
        # the last field before the parameters is the model or subcircuit
        return len(nets) - 1
    if fields[0][0] in "CcRr":
        return 2
    raise LoopError(f"device of an unknown kind: {' '.join(fields)!r}")


def belongs_to_amplifier(fields, count):
    """An instance of the amplifier itself, or a device of its flattened netlist on the output."""
    if fields[0].lower() == AMPLIFIER:
        return True
    if fields[0][0] not in "Xx":
        return False
    nets = fields[1:1 + count]
    others = [net for net in nets if net != OUTPUT]
    return (OUTPUT in nets and any(net.startswith(AMPLIFIER + "_") for net in others)
            and all(net.startswith(AMPLIFIER + "_") or net in SUPPLIES for net in others))


def open_output(text):
    """The netlist with the section as OPENED, the amplifier's side of the output on a new last port.

    Wiring capacitors stay on the output, with the switches and the loads. Other subcircuits are kept.
    """
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if line.split()[0].lower() == ".subckt" and line.split()[1:2] == [SECTION]]
    if len(starts) != 1:
        raise LoopError(f"expected one .subckt {SECTION}, found {len(starts)}")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].split()[0].lower() == ".ends"]
    if not ends:
        raise LoopError(f".subckt {SECTION} has no .ends")
    end = ends[0]
    header = lines[start].split()
    if OUTPUT not in header[2:]:
        raise LoopError(f"{SECTION} has no port {OUTPUT}")
    if DRIVEN in header[2:]:
        raise LoopError(f"{SECTION} already has a net {DRIVEN}")

    body, moved = [], []
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields[0].startswith("."):
            raise LoopError(f"unexpected control line inside {SECTION}: {line!r}")
        if DRIVEN in fields:
            raise LoopError(f"{SECTION} already has a net {DRIVEN}: {line!r}")
        count = device_nets(fields)
        if belongs_to_amplifier(fields, count):
            fields = [fields[0]] + [DRIVEN if net == OUTPUT else net for net in fields[1:1 + count]] + fields[1 + count:]
            moved.append(fields[0])
        body.append(" ".join(fields))
    if not moved:
        raise LoopError(f"no device of {AMPLIFIER} drives {OUTPUT}")
    opened = [f".subckt {OPENED} " + " ".join(header[2:] + [DRIVEN])] + body + [f".ends {OPENED}"]
    return "\n".join(lines[:start] + opened + lines[end + 1:]) + "\n", moved


def defined(text):
    """Names of the subcircuits that a netlist defines."""
    return {line.split()[1] for line in logical_lines(text) if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}


def library_files(config):
    """Schematic of each leaf cell of a configuration's [library], as signoff gives them to a plain deck."""
    try:
        library = tomllib.loads(Path(config).read_text())["library"]
        return {cell: [ROOT / pattern.format(cell=cell) for pattern in library["schematic"]] for cell in library["cells"]}
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise LoopError(f"{config} gives no [library] cells and schematic: {error}") from error


def deck_text(deck, header, section, cells, present=()):
    """The deck with the corner's header, the opened netlist and the leaf cells it lacks, includes made absolute.

    The header's parameters come again after the deck's own, which would otherwise set vdd at every corner.
    """
    lines = deck.read_text().splitlines()
    if not lines:
        raise LoopError(f"{deck} is empty")
    corner = [line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param")]
    if not any(re.match(r"\.param\s+vdd\s*=", line, re.IGNORECASE) for line in corner):
        raise LoopError(f"{header} sets no vdd")
    out = [lines[0], f".include {header}"]
    out.append(f".include {section}")
    out += [f".include {path}" for cell, paths in cells.items() if cell not in present for path in paths]
    placed = False
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        if not placed and re.match(r"^\s*\.(control|end)\b", line, re.IGNORECASE):
            out += corner
            placed = True
        out.append(line)
    if not placed:
        raise LoopError(f"{deck} has no .control or .end")
    return "\n".join(out) + "\n"


def figures(output, messages=""):
    """Printed figures of an ngspice run, or LoopError where it failed."""
    for line in (output + "\n" + messages).splitlines():
        if ERROR.search(line):
            raise LoopError(f"ngspice reported: {line.strip()}")
    found = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            if not NUMBER.fullmatch(match.group(2)):
                raise LoopError(f"figure with no number: {line.strip()}")
            found.append((match.group(1), float(match.group(2))))
    if not found:
        raise LoopError("the run printed no figure")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m docub.loop", description=__doc__)
    parser.add_argument("deck", help="loop-gain deck, with the cells it needs and the opened section")
    parser.add_argument("--library", required=True, help="configuration whose [library] gives the leaf cells")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"loop: {missing} is not set; run as a signoff command bench", file=sys.stderr)
        return 2
    try:
        text = netlist.read_text()
        opened, moved = open_output(text)
        print(f"loop: {OUTPUT} opened at {' '.join(moved)}", file=sys.stderr)
        section = folder / f"{OPENED}.spice"
        section.write_text(opened)
        run = folder / "run.sp"
        cells = library_files(args.library)
        run.write_text(deck_text(Path(args.deck).resolve(), header, section, cells, defined(text)))
        result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode:
            raise LoopError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
        for name, value in figures(result.stdout, result.stderr):
            print(f"{name} = {value:.6g}")
    except (LoopError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
