"""Layout of cda2, the drawn core, from its netlists and the kit's PCells."""

import argparse
import json
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "spice" / name for name in ("cda2.sp", "uga.sp", "tg.sp", "caps2.sp")]
TOP = "cda2"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim"}

ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = (50, 25)

GRID = 0.005
TRACK = 0.6
ROW_GAP = 1.2
TAP_EVERY = 12.0
MIM_TRACK = 0.8

# The kit's ntap1 carries nBuLay 0.24 um beyond its Activ, and the deck adds nBuLay 1 um inside every
# NWell edge. Wells reach 1.3 um beyond each tap, so that the two merge without a notch (NBL.a).
WELL_MARGIN = 1.3


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# Netlists

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text, params):
    text = text.strip().strip("{}")
    text = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(meg|[fpnumkg])\b",
                  lambda m: f"({m[1]}*{SUFFIX[m[2].lower()]!r})", text, flags=re.I)
    return float(eval(text, {"__builtins__": {}}, dict(params)))


def read_subcircuits(paths):
    found = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw.strip() and not raw.lstrip().startswith("*"):
                lines.append(raw.split(";")[0])
        name = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name, ports, defaults = words[1], [], {}
                for word in words[2:]:
                    if "=" in word:
                        key, value = word.split("=", 1)
                        defaults[key] = value
                    else:
                        ports.append(word)
                found[name] = {"ports": ports, "defaults": defaults, "body": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                found[name]["body"].append(words)
    return found


def flatten(subcircuits, name, nets=None, params=None, path=""):
    """Devices of a subcircuit as dicts, with their nets named at the top."""
    block = subcircuits[name]
    nets = nets or {port: port for port in block["ports"]}
    scope = {key: number(value, {}) for key, value in block["defaults"].items()}
    scope.update(params or {})
    devices = []
    for words in block["body"]:
        if not words[0].lower().startswith("x"):
            continue
        pins = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        cell, pins = pins[-1], pins[:-1]
        local = [nets.get(pin, f"{path}{pin}") for pin in pins]
        instance = f"{path}{words[0].lower()}"
        if cell in MODELS:
            device = {"name": instance, "kind": MODELS[cell], "nets": local}
            for key in ("w", "l", "ng"):
                if key in values:
                    device[key] = number(values[key], scope)
            device.setdefault("ng", 1)
            devices.append(device)
        elif cell in subcircuits:
            inner = subcircuits[cell]
            if len(inner["ports"]) != len(local):
                raise SystemExit(f"{instance}: {len(local)} nets for the {len(inner['ports'])} ports of {cell}")
            passed = {key: number(value, scope) for key, value in values.items()}
            devices += flatten(subcircuits, cell, dict(zip(inner["ports"], local)), passed, f"{instance}_")
        else:
            raise SystemExit(f"{instance}: no subcircuit or device {cell}")
    return devices


def microns(value):
    return f"{value * 1e6:.4f}".rstrip("0").rstrip(".") + "u"


def pcell_name(device):
    text = f"{device['kind']}_w{microns(device['w'])}_l{microns(device['l'])}"
    if device["kind"] != "cmim":
        text += f"_ng{int(device['ng'])}"
    return text.replace(".", "p")


def pcell_request(devices):
    request = {}
    for device in devices:
        params = {"w": microns(device["w"]), "l": microns(device["l"])}
        if device["kind"] != "cmim":
            params["ng"] = str(int(device["ng"]))
        request[pcell_name(device)] = [pcell_name(device), device["kind"], params]
    request["ntap1"] = ["ntap1", "ntap1", {"w": "1u", "l": "1u"}]
    request["ptap1"] = ["ptap1", "ptap1", {"w": "1u", "l": "1u"}]
    return list(request.values())


# Drawing

class Drawing:
    def __init__(self, library, pcells):
        self.cell = gdstk.Cell(TOP)
        library.add(self.cell)
        self.pcells = pcells
        self.columns = []    # (row, net, x, y_top) Metal2 drops to the channel below the row
        self.mim_pins = []   # (row, net, x, y where the tab leaves the plate, plate) into a MIM channel
        self.wells = []      # (x0, x1, bulk net) of the row being drawn

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, name, x, y):
        self.cell.add(gdstk.Reference(self.pcells[name], (snap(x), snap(y))))

    def via1(self, x, y):
        # Pads taller than the via, for the least Metal1 area on the narrowest stripes
        self.box(METAL[1], x - 0.145, y - 0.18, x + 0.145, y + 0.18)
        self.square(VIA[1], x, y, 0.095)
        self.square(METAL[2], x, y, 0.145)


def shapes(cell, layer):
    return sorted({tuple(map(tuple, polygon.bounding_box())) for polygon in cell.polygons
                   if (polygon.layer, polygon.datatype) == layer})


def draw_device(drawing, device, x, row):
    """A MOS device with its Activ from x; returns the next free x."""
    cell = drawing.pcells[pcell_name(device)]
    boxes = shapes(cell, ACTIV)
    activ = (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)), (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))
    left = x - activ[0][0]
    drawing.place(pcell_name(device), left, 0)
    height = activ[1][1]
    drain, gate, source, _ = device["nets"]

    # Source and drain stripes drop from their bottom ends
    stripes = shapes(cell, METAL[1])
    for index, (low, high) in enumerate(sorted(stripes)):
        center = left + (low[0] + high[0]) / 2
        y = min(0.2, height / 2)
        drawing.via1(center, y)
        drawing.columns.append((row, source if index % 2 == 0 else drain, center, y))

    # Gates contacted above the Activ and joined on Metal1
    right = left + activ[1][0]
    column = right + 0.55
    contact = height + 0.45
    gates = sorted(b for b in shapes(cell, POLY) if b[1][1] > height)
    for low, high in gates:
        center = left + (low[0] + high[0]) / 2
        half = max(0.15, (high[0] - low[0]) / 2)
        drawing.box(POLY, left + low[0], height, left + high[0], contact + 0.15)
        drawing.box(POLY, center - half, contact - 0.15, center + half, contact + 0.15)
        drawing.square(CONT, center, contact, 0.08)
    first = left + (gates[0][0][0] + gates[0][1][0]) / 2
    drawing.box(METAL[1], first - 0.145, contact - 0.145, column + 0.145, contact + 0.145)
    drawing.via1(column, contact)
    drawing.columns.append((row, gate, column, contact))
    return column + 0.75, contact + 0.15


def draw_tap(drawing, kind, net, x, row):
    drawing.place(kind, x, 0)
    drawing.via1(x + 0.5, 0.5)
    drawing.columns.append((row, net, x + 0.5, 0.5))
    return x + 1.0


def draw_row(drawing, devices, row, kind):
    """One row of MOS devices in their order, a well for each run of one bulk net, with taps within
    reach of each device."""
    runs = []
    for device in devices:
        if runs and runs[-1][0] == device["nets"][3]:
            runs[-1][1].append(device)
        else:
            runs.append((device["nets"][3], [device]))
    x, top = 0.0, 1.0
    for bulk, members in runs:
        start = x
        tap = "ntap1" if kind == "pmos" else "ptap1"
        x = draw_tap(drawing, tap, bulk, x, row) + 0.8
        last_tap = x
        for device in members:
            if x - last_tap > TAP_EVERY:
                x = draw_tap(drawing, tap, bulk, x, row) + 0.8
                last_tap = x
            x, height = draw_device(drawing, device, x, row)
            top = max(top, height)
        x = draw_tap(drawing, tap, bulk, x + 0.3, row)
        if kind == "pmos":
            drawing.wells.append((start - WELL_MARGIN, x + WELL_MARGIN, bulk))
            x += 2 * WELL_MARGIN + 2.0
        else:
            x += 0.8
    return x, top


def common_centroid(units, columns, rows, allowed=None):
    """Slots for units given as (capacitor, size, device), each capacitor centred on the array.

    Equal units of one capacitor go out in point-symmetric pairs, ring by ring from the centre. An
    odd unit, or a trimmed unit of another size, sits next to the centre, the one with the largest
    share of its capacitor in the middle slot. Left-over units of one capacitor face each other
    across the centre, and the pairs that would move their capacitors most take the nearest slots.
    The allowed slots, if given, must be point-symmetric.
    """
    center = ((columns - 1) / 2, (rows - 1) / 2)
    slots = sorted(((c, r) for c in range(columns) for r in range(rows) if allowed is None or (c, r) in allowed),
                   key=lambda s: (round(math.hypot(s[0] - center[0], s[1] - center[1]), 6), math.atan2(s[1] - center[1], s[0] - center[0])))
    mirror = {slot: (columns - 1 - slot[0], rows - 1 - slot[1]) for slot in slots}
    pairs, seen, middle = [], set(), None
    for slot in slots:
        if slot in seen:
            continue
        seen |= {slot, mirror[slot]}
        if mirror[slot] == slot:
            middle = slot
        else:
            pairs.append((slot, mirror[slot]))

    # Pairs of equal units, and what is left over
    total = defaultdict(float)
    groups = defaultdict(list)
    for unit in units:
        total[unit[0]] += unit[1] ** 2
        groups[(unit[0], unit[1])].append(unit)
    paired, left = defaultdict(list), []
    for (name, _), members in sorted(groups.items()):
        if len(members) % 2:
            left.append(members.pop())
        paired[name] += [members[i:i + 2] for i in range(0, len(members), 2)]
    left.sort(key=lambda unit: -unit[1] ** 2 / total[unit[0]])

    # Left-over units at and next to the centre
    placed, free = {}, list(pairs)
    if middle is not None and left:
        placed[middle] = left.pop(0)
    couples, singles = [], []
    for name in dict.fromkeys(unit[0] for unit in left):
        members = sorted((unit for unit in left if unit[0] == name), key=lambda unit: -unit[1])
        while len(members) > 1:
            couples.append((members.pop(0), members.pop(0)))
        singles += members
    couples += [tuple(singles[i:i + 2]) for i in range(0, len(singles), 2)]

    def shift(couple):
        if len(couple) == 2 and couple[0][0] == couple[1][0]:
            return abs(couple[0][1] ** 2 - couple[1][1] ** 2) / total[couple[0][0]]
        return sum(unit[1] ** 2 / total[unit[0]] for unit in couple)

    for couple in sorted(couples, key=lambda couple: -shift(couple)):
        for slot, unit in zip(free.pop(0), couple):
            placed[slot] = unit

    # Pairs dealt ring by ring, the capacitor least served so far first
    count = {name: len(members) for name, members in paired.items()}
    while any(paired.values()):
        name = max((n for n in paired if paired[n]), key=lambda n: (len(paired[n]) / count[n], count[n]))
        a, b = free.pop(0)
        placed[a], placed[b] = paired[name].pop(0)
    return placed


def centroid_offsets(placed, columns, rows, pitch, position=None):
    """Distance of each capacitor's area centroid from the array's centre, in um.

    Slots stand on a square pitch unless position gives each slot's place from the centre.
    """
    position = position or (lambda column, row: ((column - (columns - 1) / 2) * pitch, (row - (rows - 1) / 2) * pitch))
    sums = defaultdict(lambda: [0.0, 0.0, 0.0])
    for (column, row), (name, size, _) in placed.items():
        area = size ** 2
        x, y = position(column, row)
        sums[name][0] += area
        sums[name][1] += area * x
        sums[name][2] += area * y
    return {name: math.hypot(x / area, y / area) for name, (area, x, y) in sums.items()}


# Order of the tracks in every channel and of the lines in the spine, which run side by side for up
# to 300 um. The input node and the top plates keep off the spine and the MIM channels, and their
# short tracks in the switch rows' channels have a free track either side. Cs2's bottom plate,
# which floats once pb has opened, lies between steady nets. UGA2's bias input lies beside vdd, and
# vcm parts C6's bottom plate from UGA2's inner nets, which come next in the spine. With C6's plate
# between ib and UGA2's class-AB node they took 12 and 13 fF from it.
NET_ORDER = [
    "p1", "p1_b", "p1n", "p1n_b", "p1e", "p1e_b", "p2", "p2_b", "p2n", "p2n_b", "p2e", "p2e_b", "pb",
    "ch", "ch_b", "test2", "test2_b", "testin", "o1", "vin", "inn", "o2",
    "vdd", "ib", "x2", "cs2_top", "cs2_bottom", "vss", "c4_bottom", "c4_top", "t2", "c5_bottom",
    "c6_bottom", "vcm",
]

# Each top-plate net takes whole columns of the array and joins its plates on TopMetal1 straight
# across the gaps. Its switches stand in two rows right above the array, where it drops to the
# column nearest the centre in each run of its columns.
TOP_PLATES = ("t2", "c4_top", "cs2_top")
SENSITIVE = {"x2", *TOP_PLATES}
BRIDGE = 0.82

# Columns of different top plates stand further apart, which cuts the coupling between the facing
# edges of their plates by about 40%.
NET_GAP = 2.2

# Below the switch rows the input node and the top plates come first, so that their Metal2 drops
# are short and cross no other track, with steady nets between them.
SWITCH_ORDER = ("x2", "vss", "cs2_top", "vdd", "c4_top", "vcm", "t2")

# The output's tracks run to the spine beside the inputs and the clocks, and are spaced in every
# channel too, which took about 30 fF from it.
SPACED = SENSITIVE | {"o2"}

# UGA2's devices by row, each from left to right, with the section's other switches at the bar.
# Its bias stands above its signal path, which runs from the output stage on the left to the input
# pairs at the spine, so that devices on one inner net stand side by side or one above the other.
# The devices on ib stand nearest the spine, since ib's tracks run to it.
UGA_ROWS = [
    ("pmos", "xpabr xpoutr xpvp xpcp | xpabn xpcn xpvn xpnref xpref"),
    ("nmos", "xnoutr xnabr xnabp xnvp xncp | xncn xnvn xnref"),
    ("pmos", "xpouta xpoutb xpoutc xpoutd xswpc xswpb xzp xpab xpfl xswpa xswpd xpda xp1 xp2 xpdb"
             " xpcasa xpcasb xcp1 xcp4 xptopa xptopb xptail"),
    ("nmos", "xnouta xzn xnab xswnc xswnb xswna xswnd xswng xswnf xswne xswnh xncasa xnbota xnbotb xncasb"
             " xnda xn1 xntail xn2 xndb xcn1 xcn4"),
]
UGA = "xuga_"


def track_order(net):
    return (NET_ORDER.index(net), net) if net in NET_ORDER else (len(NET_ORDER), net)


def channel_slots(nets, first=(), spaced=SENSITIVE):
    """Track of each net in a channel, counted from its top, and the number of tracks."""
    slots, index, free = {}, 0, True
    for net in sorted(nets, key=lambda net: (first.index(net), "") if net in first else (len(first), track_order(net))):
        if net in spaced and not free:
            index += 1
        slots[net] = index
        index += 1
        free = net in spaced
        if free:
            index += 1
    return slots, index


def stripes(units):
    """Top-plate net of each array column, mirror-symmetric, and the number of rows.

    The net with the fewest units takes the middle column, and each other net a pair of runs of
    columns, one either side, outwards in order of size.
    """
    counts = defaultdict(int)
    for unit in units:
        counts[unit[2]["nets"][0]] += 1
    nets = sorted(counts, key=lambda net: (counts[net], net))
    rows = max([counts[nets[0]]] + [math.ceil(counts[net] / 2) for net in nets[1:-1]])
    half = []
    for net in nets[1:]:
        half += [net] * math.ceil(counts[net] / (2 * rows))
    return half[::-1] + [nets[0]] + half, rows


def draw_mim_row(drawing, units, y_base, row, centers, tabbed=None):
    """MIM units in one row with their bottoms at y_base; tabs reach down into the channel below.

    Without a set of tabbed columns, every unit has a top and a bottom tab. With one, only the
    units in it have a bottom tab, and none a top tab. Each plate is returned as its MIM box, its
    nets and the box of its TopMetal1, whose inset from the MIM edge the kit varies with the size.
    """
    plates = {}
    for column, unit in units:
        device = unit[2]
        size = device["w"] * 1e6
        x = centers[column] - size / 2
        drawing.place(pcell_name(device), x, y_base)
        top, bottom = device["nets"]
        center = x + size / 2
        if tabbed is None:
            drawing.mim_pins.append((row, top, center - min(2.0, size / 2 - 1.31), y_base + 1.0, "top"))
            drawing.mim_pins.append((row, bottom, center + min(2.0, size / 2 + 0.3), y_base - 0.3, "bottom"))
        elif column in tabbed:
            drawing.mim_pins.append((row, bottom, center + bottom_offset(size), y_base - 0.3, "bottom"))
        boxes = shapes(drawing.pcells[pcell_name(device)], METAL[6])
        cover = (x + min(b[0][0] for b in boxes), y_base + min(b[0][1] for b in boxes),
                 x + max(b[1][0] for b in boxes), y_base + max(b[1][1] for b in boxes))
        plates[column] = (x, y_base, x + size, y_base + size, top, bottom, cover)
    return plates


def bottom_offset(size):
    """Bottom tabs and bottom-plate bridges stand this far right of a unit's centre, clear of the
    TopMetal1 bridge down the column's centre."""
    return snap(min(4.0, size / 2 + 0.3))


def overlap(plate, across):
    """How far a TopMetal1 join reaches into a plate, across its height (False) or its width (True).

    A trimmed unit's TopMetal1 can be narrower than the join. A join then runs over the whole of it,
    since the plate alone between two joins breaks the TopMetal1 width and space rules.
    """
    left, bottom, right, top = plate[6]
    if min(right - left, top - bottom) < 2 * BRIDGE:
        return right - left if across else top - bottom
    return 0.5


def join_columns(drawing, plates, a, b, filled, centers, middle):
    """TopMetal1 from a plate in column a to one in column b, in the same row where both have one.

    Otherwise the join runs across in the row of column a's plate to the centre of column b, and
    then along column b to its plate. Rows of column b between the two are empty, or a closer pair
    would have been taken.
    """
    pairs = [(ra, rb) for ra in filled[a] for rb in filled[b]]
    ra, rb = min(pairs, key=lambda pair: (abs(pair[0] - pair[1]), abs(sum(pair) / 2 - middle)))
    left, right = plates[(a, ra)], plates[(b, rb)]
    if ra == rb:
        # on the grid, or snapping both edges of the join takes it under the TopMetal1 width
        y = snap((max(left[6][1], right[6][1]) + min(left[6][3], right[6][3])) / 2)
        drawing.box(METAL[6], left[6][2] - overlap(left, True), y - BRIDGE,
                    right[6][0] + overlap(right, True), y + BRIDGE)
        return
    y = snap((left[6][1] + left[6][3]) / 2)
    x = centers[b]
    drawing.box(METAL[6], left[6][2] - overlap(left, True), y - BRIDGE, x + BRIDGE, y + BRIDGE)
    if rb < ra:
        drawing.box(METAL[6], x - BRIDGE, right[6][3] - overlap(right, False), x + BRIDGE, y + BRIDGE)
    else:
        drawing.box(METAL[6], x - BRIDGE, y - BRIDGE, x + BRIDGE, right[6][1] + overlap(right, False))


def bottom_groups(placed, columns, rows):
    """Runs of units down each column with one bottom plate, which Metal5 joins, lowest unit first."""
    groups = []
    for column in range(columns):
        stack = [r for r in range(rows) if (column, r) in placed]
        for r in stack:
            bottom = placed[(column, r)][2]["nets"][1]
            if groups and groups[-1][0] == column and placed[(column, groups[-1][1][-1])][2]["nets"][1] == bottom:
                groups[-1][1].append(r)
            else:
                groups.append((column, [r]))
    return groups


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--request", help="write the PCells that the layout needs as JSON")
    parser.add_argument("--pcells", help="GDS of the PCells, from scripts/ihp_pcells.py")
    parser.add_argument("--gds", help="write the layout")
    args = parser.parse_args()

    subcircuits = read_subcircuits(NETLISTS)
    devices = flatten(subcircuits, TOP)
    if args.request:
        Path(args.request).parent.mkdir(parents=True, exist_ok=True)
        Path(args.request).write_text(json.dumps(pcell_request(devices), indent=1) + "\n")
    if not args.gds:
        return

    kit = gdstk.read_gds(args.pcells)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    pcells = {cell.name: cell for cell in kit.cells if not cell.name.startswith("$$$")}
    for cell in pcells.values():
        library.add(cell)
    drawing = Drawing(library, pcells)
    mos = [d for d in devices if d["kind"] in ("nmos", "pmos")]
    array = [d for d in devices if d["kind"] == "cmim" and d["name"].startswith("xcaps_")]
    others = [d for d in devices if d["kind"] == "cmim" and d not in array]

    # MIM array in columns of one top plate each, common centroid within each net's columns
    units = [(re.sub(r"_\d+$", "", d["name"]), d["w"], d) for d in array]
    column_nets, count_rows = stripes(units)
    columns = len(column_nets)
    placed = {}
    for net in sorted(set(column_nets)):
        allowed = {(c, r) for c, name in enumerate(column_nets) if name == net for r in range(count_rows)}
        placed.update(common_centroid([u for u in units if u[2]["nets"][0] == net], columns, count_rows, allowed))
    size = max(d["w"] for d in array) * 1e6
    # an even number of grid steps, so that column centres stay on the grid
    pitch = 2 * snap((size + 2.8) / 2)
    centers = [pitch / 2]
    for column in range(1, columns):
        centers.append(snap(centers[-1] + pitch + (NET_GAP if column_nets[column] != column_nets[column - 1] else 0.0)))
    middle = (centers[0] + centers[-1]) / 2

    # Bottom plates joined on Metal5 down each column, where neighbours share one, so that only the
    # lowest unit of each run has a tab to a track
    groups = bottom_groups(placed, columns, count_rows)
    tabbed = defaultdict(set)
    for column, run in groups:
        tabbed[run[0]].add(column)
    tracks_in_array = max(len({placed[(c, r)][2]["nets"][1] for c in tabbed[r]}) for r in range(count_rows))
    row_pitch = snap(0.6 + size + 1.0 + MIM_TRACK * tracks_in_array + 0.6)

    def position(column, row):
        return centers[column] - middle, (row - (count_rows - 1) / 2) * row_pitch

    for name, offset in sorted(centroid_offsets(placed, columns, count_rows, pitch, position).items()):
        print(f"{name.removeprefix('xcaps_x')}: centroid {offset:.3f} um from the array's centre")
    mim_rows = [([(c, placed[(c, r)]) for c in range(columns) if (c, r) in placed], centers, r)
                for r in reversed(range(count_rows))]
    if others:
        own_pitch = snap(max(d["w"] for d in others) * 1e6 + 2.8)
        mim_rows.append(([(i, ("own", d["w"], d)) for i, d in enumerate(others)],
                         [(i + 0.5) * own_pitch for i in range(len(others))], None))
    width = max(centers[-1] + pitch / 2, len(others) * own_pitch if others else 0.0)

    # Device rows as in UGA_ROWS, flush with the array's right edge. Every terminal drops on Metal2
    # to its net's Metal3 track in the channel below its row, and the tracks of nets that leave the
    # device rows run right to the net's Metal4 line in the spine. The switches of the top plates
    # and the devices on x2 stand in a PMOS and an NMOS row of their own, centred right above the
    # array, in the order of their top plates' columns.
    first_drop = {}
    for column, net in enumerate(column_nets):
        first_drop.setdefault(net, column)
    named = {d["name"]: d for d in mos}
    rows = []
    for kind, names in UGA_ROWS:
        switches = sorted((d for d in mos if d["kind"] == kind and not d["name"].startswith(UGA)
                           and not SENSITIVE & set(d["nets"][:3])), key=lambda d: d["name"])
        before, bar, after = names.partition("|")
        part = [named[UGA + name] for name in before.split()] + (switches if bar else [])
        rows.append((kind, part + [named[UGA + name] for name in after.split()], False))
    drawn = {d["name"] for _, part, _ in rows for d in part}
    if missing := sorted(d["name"] for d in mos if d["name"] not in drawn and not SENSITIVE & set(d["nets"][:3])):
        raise SystemExit(f"devices in no row: {missing}")
    for kind in ("pmos", "nmos"):
        def order(device):
            touched = [first_drop[net] for net in device["nets"][:3] if net in TOP_PLATES]
            return (min(touched) if touched else columns, device["nets"][3], device["name"])
        rows.append((kind, sorted((d for d in mos if d["kind"] == kind and SENSITIVE & set(d["nets"][:3])), key=order), True))

    channels, shields = {}, []
    y_top, right = 0.0, width
    for row, (kind, part, centred) in enumerate(rows):
        row_cell = gdstk.Cell(f"{TOP}_row{row}")
        library.add(row_cell)
        outer, drawing.cell = drawing.cell, row_cell
        first = len(drawing.columns)
        drawing.wells = []
        x_end, height = draw_row(drawing, part, row, kind)
        well_top = max(max(d["w"] * 1e6 / d["ng"] for d in part) + 0.4, 1.0 + WELL_MARGIN)
        for x0, x1, _ in drawing.wells:
            drawing.box(NWELL, x0, -WELL_MARGIN, x1, well_top)
        drawing.cell = outer
        y_row = snap(y_top - height)
        x_row = snap(middle - x_end / 2) if centred else snap(max(width - x_end, 0.0))
        drawing.cell.add(gdstk.Reference(row_cell, (x_row, y_row)))
        drawing.columns[first:] = [(r, net, x + x_row, y + y_row) for r, net, x, y in drawing.columns[first:]]
        slots, count = channel_slots({net for _, net, _, _ in drawing.columns[first:]} | {"vdd", "vss", "vcm"},
                                     SWITCH_ORDER if centred else (), SPACED)
        shields += [(row, net, min(x for _, _, x, _ in drawing.columns[first:])) for net in ("vdd", "vss", "vcm")]
        channel_top = y_row - 1.0
        channels[row] = {net: snap(channel_top - TRACK * (i + 1)) for net, i in slots.items()}
        y_top = channel_top - TRACK * (count + 1) - ROW_GAP
        right = max(right, x_row + x_end)
    switch_rows = [row for row, (_, _, centred) in enumerate(rows) if centred]

    # Drops of the top plates land on TopMetal1 between the switch rows and the array
    landing = snap(y_top)
    y_top = landing - 1.0

    # MIM rows, each over a channel for its bottom plates, and UGA2's own capacitors below
    plates = {}
    for index, (units_in_row, row_centers, grid_row) in enumerate(mim_rows):
        row = len(rows) + index
        in_array = grid_row is not None
        row_size = size if in_array else max(unit[2]["w"] * 1e6 for _, unit in units_in_row)
        y_base = snap(y_top - 0.6 - row_size)
        if in_array:
            drawn = draw_mim_row(drawing, units_in_row, y_base, row, row_centers, tabbed[grid_row])
            plates.update({(column, grid_row): plate for column, plate in drawn.items()})
            nets = sorted({pin[1] for pin in drawing.mim_pins if pin[0] == row}, key=track_order)
            channel_top = y_base - 1.0
            channels[row] = {net: snap(channel_top - MIM_TRACK * (i + 0.5)) for i, net in enumerate(nets)}
            y_top = snap(y_top - row_pitch)
        else:
            draw_mim_row(drawing, units_in_row, y_base, row, row_centers)
            steady = ("vss", "vcm")
            nets = sorted({pin[1] for pin in drawing.mim_pins if pin[0] == row} | set(steady), key=track_order)
            shields += [(row, net, row_centers[0] - own_pitch / 2) for net in steady]
            channel_top = y_base - 0.6 - 1.2
            channels[row] = {net: snap(channel_top - MIM_TRACK * (i + 0.5)) for i, net in enumerate(nets)}
            y_top = channel_top - MIM_TRACK * len(nets) - 0.82 - 1.8

    # Bottom-plate bridges
    for column, run in groups:
        for low, high in zip(run, run[1:]):
            low, high = plates[(column, low)], plates[(column, high)]
            x = centers[column] + bottom_offset(min(low[2] - low[0], high[2] - high[0]))
            drawing.box(METAL[5], x - 0.2, low[3] + 0.5, x + 0.2, high[1] - 0.5)

    # Top plates joined on TopMetal1 down each column, and across neighbouring columns of one net
    # in the rows nearest the middle
    filled = {column: [r for r in range(count_rows) if (column, r) in plates] for column in range(columns)}
    for column in range(columns):
        stack = [plates[(column, r)] for r in filled[column]]
        x = centers[column]
        for low, high in zip(stack, stack[1:]):
            drawing.box(METAL[6], x - BRIDGE, low[6][3] - overlap(low, False), x + BRIDGE,
                        high[6][1] + overlap(high, False))
    for net in TOP_PLATES:
        used = [c for c in range(columns) if column_nets[c] == net and filled[c]]
        for a, b in zip(used, used[1:]):
            if any(column_nets[c] != net for c in range(a, b)):
                continue
            join_columns(drawing, plates, a, b, filled, centers, (count_rows - 1) / 2)

    # Drops, one for each run of a net's columns, at the column nearest the middle
    drops = defaultdict(list)
    column = 0
    while column < columns:
        end = column
        while end + 1 < columns and column_nets[end + 1] == column_nets[column]:
            end += 1
        nearest = min((c for c in range(column, end + 1) if filled[c]), key=lambda c: abs(c - (columns - 1) / 2))
        drops[column_nets[column]].append(nearest)
        column = end + 1

    # Metal2 drops onto the tracks
    extent = defaultdict(list)
    for row, net, x, y in drawing.columns:
        track = channels[row][net]
        drawing.box(METAL[2], x - 0.1, track, x + 0.1, y)
        drawing.square(METAL[2], x, track, 0.145)
        drawing.square(VIA[2], x, track, 0.095)
        drawing.square(METAL[3], x, track, 0.145)
        extent[(row, net)].append(x)

    # MIM tabs down to the tracks through the upper metals
    for row, net, x, edge, kind in drawing.mim_pins:
        track = channels[row][net]
        if kind == "top":
            drawing.box(METAL[6], x - 0.82, track - 0.82, x + 0.82, edge)
            drawing.square(VIA[5], x, track, 0.21)
            drawing.square(METAL[5], x, track, 0.31)
        else:
            drawing.box(METAL[5], x - 0.2, track - 0.2, x + 0.2, edge)
        drawing.square(VIA[4], x, track, 0.095)
        drawing.square(METAL[4], x, track, 0.19)
        drawing.square(VIA[3], x, track, 0.095)
        drawing.square(METAL[3], x, track, 0.145)
        extent[(row, net)].append(x)

    # Top plates from the switch rows down to their columns: the lowest channel's track spans all of
    # a net's drops, and a track above joins the drop nearest its pins
    def stitch(x, y0, y1, vias):
        drawing.box(METAL[4], x - 0.145, min(y0, y1), x + 0.145, max(y0, y1))
        for y in vias:
            drawing.square(METAL[3], x, y, 0.145)
            drawing.square(VIA[3], x, y, 0.095)
            drawing.box(METAL[4], x - 0.145, y - 0.26, x + 0.145, y + 0.26)

    upper, lower = switch_rows
    landings = []
    for net in TOP_PLATES:
        xs = [centers[column] for column in drops[net]]
        extent[(lower, net)] += xs
        nearest = min(xs, key=lambda x: abs(x - sum(extent[(upper, net)]) / len(extent[(upper, net)])))
        extent[(upper, net)].append(nearest)
        for x, column in zip(xs, drops[net]):
            tracks = [channels[lower][net]] + ([channels[upper][net]] if x == nearest else [])
            stitch(x, max(tracks), landing, tracks)
            top_plate = plates[(column, filled[column][-1])]
            landings.append((x, top_plate))
    for x, top_plate in sorted(landings):
        drawing.square(METAL[4], x, landing, 0.19)
        drawing.square(VIA[4], x, landing, 0.095)
        drawing.square(METAL[5], x, landing, 0.31)
        drawing.square(VIA[5], x, landing, 0.21)
        drawing.box(METAL[6], x - BRIDGE, top_plate[6][3] - 0.5, x + BRIDGE, landing + 0.63)

    # The input node joins its two tracks at its pin nearest the middle that is clear of the drops
    clear = [x for x in extent[(upper, "x2")] if all(abs(x - centers[c]) > 1.0 for cs in drops.values() for c in cs)]
    x = min(clear, key=lambda x: abs(x - middle))
    extent[(lower, "x2")].append(x)
    stitch(x, channels[upper]["x2"], channels[lower]["x2"], [channels[upper]["x2"], channels[lower]["x2"]])
    drawing.cell.add(gdstk.Label("x2", (x, (channels[upper]["x2"] + channels[lower]["x2"]) / 2), layer=LABEL[0], texttype=LABEL[1]))
    labelled = {"x2"}

    # Tracks of steady nets the length of every channel, as shields
    for row, net, x in shields:
        extent[(row, net)].append(x)

    # Tracks of the input node and top plates span their pins alone
    for (row, net), xs in extent.items():
        if net in SENSITIVE:
            track = channels[row][net]
            drawing.box(METAL[3], min(xs) - 0.145, track - 0.1, max(xs) + 0.145, track + 0.1)
            # pads closer than a track pitch merge, with no notch between them
            for a, b in zip(sorted(xs), sorted(xs)[1:]):
                if b - a < TRACK:
                    drawing.box(METAL[3], a, track - 0.145, b, track + 0.145)

    # Nets that stay within the device rows keep off the spine. Their tracks span their pins, and a
    # Metal4 riser near the pins joins their tracks in different rows.
    ports = subcircuits[TOP]["ports"]
    device_rows = {row for row, (_, _, centred) in enumerate(rows) if not centred}
    held = defaultdict(set)
    for row, net in extent:
        held[net].add(row)
    local = {net for net, used in held.items() if used <= device_rows and net not in ports and net not in SENSITIVE}
    risers = {}
    for net in sorted(net for net in local if len(held[net]) > 1):
        spans = [(min(extent[(row, net)]), max(extent[(row, net)])) for row in held[net]]
        pads = [x for row in held[net] for x in extent[(row, net)]]
        low, high = min(a for a, _ in spans), max(b for _, b in spans)
        # clear of other risers and of the net's own pads, so that vias do not stack
        free = [x for x in (snap(low + 0.05 * i) for i in range(int((high - low) / 0.05) + 1))
                if all(abs(x - other) >= TRACK for other in [*risers.values(), *pads])]
        if not free:
            raise SystemExit(f"no place for the riser of {net} between {low} and {high} um")
        risers[net] = min(free, key=lambda x: (sum(max(a - x, 0.0, x - b) for a, b in spans), abs(x - (low + high) / 2)))
        for row in held[net]:
            extent[(row, net)].append(risers[net])
    for (row, net), xs in extent.items():
        if net in local:
            track = channels[row][net]
            drawing.box(METAL[3], min(xs) - 0.145, track - 0.1, max(xs) + 0.145, track + 0.1)
    for net, x in risers.items():
        ys = [channels[row][net] for row in held[net]]
        for y in ys:
            drawing.square(METAL[3], x, y, 0.145)
            drawing.square(VIA[3], x, y, 0.095)
            drawing.box(METAL[4], x - 0.145, y - 0.26, x + 0.145, y + 0.26)
        drawing.box(METAL[4], x - 0.1, min(ys), x + 0.1, max(ys))

    # Other tracks to the spine, spine lines and port labels
    order = sorted({net for tracks in channels.values() for net in tracks} - SENSITIVE - local, key=track_order)
    spine = {net: snap(right + 3.0 + TRACK * i) for i, net in enumerate(order)}
    reach = defaultdict(list)
    for (row, net), xs in extent.items():
        if net in SENSITIVE or net in local:
            continue
        track = channels[row][net]
        drawing.box(METAL[3], min(xs) - 0.145, track - 0.1, spine[net], track + 0.1)
        drawing.square(METAL[3], spine[net], track, 0.145)
        drawing.square(VIA[3], spine[net], track, 0.095)
        # tall enough for the least Metal4 area where a net has one track
        drawing.box(METAL[4], spine[net] - 0.145, track - 0.26, spine[net] + 0.145, track + 0.26)
        reach[net].append(track)
    for net, ys in reach.items():
        drawing.box(METAL[4], spine[net] - 0.1, min(ys), spine[net] + 0.1, max(ys))
        if net in ports:
            drawing.cell.add(gdstk.Label(net, (spine[net], max(ys)), layer=LABEL[0], texttype=LABEL[1]))
    if missing := [net for net in ports if net not in reach and net not in labelled]:
        raise SystemExit(f"ports that no device reaches: {missing}")

    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)


if __name__ == "__main__":
    sys.exit(main())
