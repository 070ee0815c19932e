"""Standard-cell netlist from Yosys JSON to a SPICE subcircuit of the kit's cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

CELL_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(ValueError):
    pass


def default_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's cell netlists cannot be found")
    return Path(root) / CELL_LIBRARY


def read_cell_pins(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell library")

    # Join continuation lines before reading the .subckt lines
    statements = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    cells = {}
    for statement in statements:
        fields = statement.split()
        if fields and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt in the cell library")
    return cells


def top_module(netlist, name=None):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("no modules in the JSON netlist")
    if name is not None:
        if name not in modules:
            raise NetlistError(f"no module {name} in the JSON netlist")
        return name, modules[name]

    tops = [key for key, module in modules.items()
            if _flag(module.get("attributes", {}).get("top", 0))]
    if len(tops) != 1:
        designs = [key for key, module in modules.items()
                   if not module.get("attributes", {}).get("blackbox") and module.get("cells")]
        if len(designs) != 1:
            raise NetlistError("cannot tell the top module; name it with --top")
        tops = designs
    return tops[0], modules[tops[0]]


def _flag(value):
    if isinstance(value, str):
        return set(value) <= {"0", "1"} and "1" in value
    return bool(value)


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def port_nets(module):
    nets, names = {}, []
    for port, description in module.get("ports", {}).items():
        bits = description.get("bits", [])
        if description.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {port} is neither input nor output")
        for index, bit in enumerate(bits):
            name = spice_name(port if len(bits) == 1 else f"{port}_{index}")
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant {bit}")
            if bit in nets:
                raise NetlistError(f"ports {nets[bit]} and {name} share one net; buffer one of them")
            if name.lower() in (net.lower() for net in [*nets.values(), *SUPPLIES.values()]):
                raise NetlistError(f"port name {name} is used twice")
            nets[bit] = name
            names.append(name)
    if not names:
        raise NetlistError("the top module has no ports")
    return nets, names


def internal_nets(module, nets):
    taken = {name.lower() for name in [*nets.values(), *SUPPLIES.values()]}
    for name, description in sorted(module.get("netnames", {}).items()):
        if description.get("hide_name"):
            continue
        bits = description.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in nets:
                continue
            candidate = spice_name(name if len(bits) == 1 else f"{name}_{index}")
            if candidate.lower() not in taken:
                nets[bit] = candidate
                taken.add(candidate.lower())
    return nets


def instance_line(number, name, cell, pins, nets):
    connections = cell.get("connections", {})
    extra = sorted(set(connections) - set(pins))
    if extra:
        raise NetlistError(f"cell {name} ({cell['type']}) has no pin {' '.join(extra)}")

    nodes = []
    for pin in pins:
        if pin in SUPPLIES:
            nodes.append(SUPPLIES[pin])
            continue
        bits = connections.get(pin, [])
        if len(bits) != 1:
            raise NetlistError(f"pin {pin} of cell {name} ({cell['type']}) is unconnected"
                               if not bits else f"pin {pin} of cell {name} has {len(bits)} bits")
        bit = bits[0]
        if isinstance(bit, str):
            raise NetlistError(f"pin {pin} of cell {name} is tied to constant {bit}; "
                               "map constants to tie cells")
        nodes.append(nets.setdefault(bit, f"n{bit}"))
    return f"x{number} {' '.join(nodes)} {cell['type']}"


def convert(netlist, cells, top=None, command=None):
    name, module = top_module(netlist, top)
    nets, ports = port_nets(module)
    internal_nets(module, nets)

    lines = []
    for number, (instance, cell) in enumerate(sorted(module.get("cells", {}).items()), start=1):
        kind = cell.get("type", "")
        if kind not in cells:
            raise NetlistError(f"cell {instance} is of unknown type {kind!r}")
        lines.append(instance_line(number, instance, cell, cells[kind], nets))
    if not lines:
        raise NetlistError(f"module {name} has no cells")

    driven = set()
    for instance, cell in module["cells"].items():
        if "port_directions" not in cell:
            raise NetlistError(f"cell {instance} has no pin directions; "
                               "read the Liberty before writing the JSON")
        for pin, direction in cell["port_directions"].items():
            if direction == "output":
                driven.update(bit for bit in cell["connections"].get(pin, []))
    for port, description in module["ports"].items():
        if description["direction"] == "output" and not set(description["bits"]) <= driven:
            raise NetlistError(f"output port {port} is driven by no cell")

    header = f"* Generated by {command}" if command else "* Generated by docub.gates"
    subckt = f".subckt {spice_name(name)} {' '.join(ports)} {' '.join(SUPPLIES.values())}"
    return "\n".join([header, subckt, *lines, f".ends {spice_name(name)}"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m docub.gates")
    parser.add_argument("json", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--top")
    parser.add_argument("--library", type=Path)
    arguments = parser.parse_args(argv)
    try:
        cells = read_cell_pins(arguments.library or default_library())
        if not arguments.json.is_file():
            raise NetlistError(f"{arguments.json}: no such JSON netlist")
        try:
            netlist = json.loads(arguments.json.read_text())
        except json.JSONDecodeError as error:
            raise NetlistError(f"{arguments.json}: not JSON ({error})") from None
        command = " ".join(["python3 -m docub.gates", *(argv if argv is not None else sys.argv[1:])])
        text = convert(netlist, cells, arguments.top, command)
    except (NetlistError, OSError) as error:
        print(f"docub.gates: {error}", file=sys.stderr)
        return 1
    arguments.spice.parent.mkdir(parents=True, exist_ok=True)
    arguments.spice.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
