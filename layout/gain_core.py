# Gain core layout

import functools
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"

# MOS devices as name: (type, W um, L um, fingers, drain, gate, source, bulk)
MOS = {
    "MB1": ("pmos", 276, 1.5, 24, "ap", "vbpf", "vcc", "vcc"),
    "MB2": ("pmos", 276, 1.5, 24, "an", "vbpf", "vcc", "vcc"),
    "MT1": ("nmos", 400, 1.5, 40, "t1", "vbn", "gnd", "gnd"),
    "MC1": ("nmos", 400, 0.5, 40, "e1", "vbc", "t1", "gnd"),
    "MB3": ("pmos", 200, 1.5, 20, "outp", "vbpf", "vcc", "vcc"),
    "MB4": ("pmos", 200, 1.5, 20, "outn", "vbpf", "vcc", "vcc"),
    "MT2": ("nmos", 200, 1.5, 20, "t2", "vbn", "gnd", "gnd"),
    "MC2": ("nmos", 200, 0.5, 20, "e2", "vbc", "t2", "gnd"),
    "MT3": ("nmos", 50, 1.5, 5, "t3", "vbn", "gnd", "gnd"),
    "MC3": ("nmos", 50, 0.5, 5, "e3", "vbc", "t3", "gnd"),
    "MI1": ("pmos", 2, 1, 1, "sbp", "gp", "vcc", "vcc"),
    "MI2": ("pmos", 2, 1, 1, "sbn", "gn", "vcc", "vcc"),
    "MS1": ("pmos", 40, 1, 4, "gp", "gp", "sbp", "sbp"),
    "MS2": ("pmos", 40, 1, 4, "gn", "gn", "sbn", "sbn"),
    "MZ1": ("nmos", 1, 6, 1, "gp", "vbn", "gnd", "gnd"),
    "MZ2": ("nmos", 1, 6, 1, "gn", "vbn", "gnd", "gnd"),
    "MH1": ("pmos", 40, 10, 4, "sbp", "vcc", "sbp", "sbp"),
    "MH2": ("pmos", 40, 10, 4, "sbn", "vcc", "sbn", "sbn"),
    "MR1": ("pmos", 10, 1, 5, "rp", "gp", "vcc", "vcc"),
    "MR2": ("pmos", 10, 1, 5, "rn", "gn", "vcc", "vcc"),
    "MY1": ("nmos", 5, 6, 5, "rp", "vbn", "gnd", "gnd"),
    "MY2": ("nmos", 5, 6, 5, "rn", "vbn", "gnd", "gnd"),
    "MK1": ("pmos", 40, 0.5, 4, "gnd", "vclamp", "ap", "vcc"),
    "MK2": ("pmos", 40, 0.5, 4, "gnd", "vclamp", "an", "vcc"),
    "MK3": ("pmos", 40, 0.5, 4, "gnd", "vclamp", "outp", "vcc"),
    "MK4": ("pmos", 40, 0.5, 4, "gnd", "vclamp", "outn", "vcc"),
}

# HBT units as kind: (collector, base, emitter)
Q1, Q2 = ("an", "inp", "e1"), ("ap", "inn", "e1")
D1, D2 = ("vcc", "vcc", "ap"), ("vcc", "vcc", "an")
Q3, Q4 = ("outn", "ap", "e2"), ("outp", "an", "e2")
D3, D4 = ("vcc", "vcc", "outp"), ("vcc", "vcc", "outn")
Q5, Q6 = ("dcp", "ap", "e3"), ("dcn", "an", "e3")
Q7, Q8 = ("vcc", "sbp", "dcp"), ("vcc", "sbn", "dcn")

# HBT arrays as rows of kinds, the nets taken out on the left, and those on the right
# Every row gets a dummy unit at each end.
ARRAYS = {
    "s1": (["ABBAABBA", "BAABBAAB", "BAABBAAB", "ABBAABBA"], {"A": Q1, "B": Q2}, ["an", "inp", "e1"], ["ap", "inn", "e1"]),
    "d12": (["AAAA", "BBBB", "BBBB", "AAAA"], {"A": D1, "B": D2}, ["an", "vcc"], ["ap", "vcc"]),
    "s2": (["ABBAABBA", "BAABBAAB"], {"A": Q3, "B": Q4}, ["outp", "an", "e2"], ["outn", "ap", "e2"]),
    "dummy": (["ABBA"], {"A": Q5, "B": Q6}, ["dcn", "an", "e3"], ["dcp", "ap", "e3"]),
    "sense": (["BBAA", "CCDD", "CCDD"], {"A": Q7, "B": Q8, "C": D3, "D": D4}, ["outp", "dcn", "sbn", "vcc"], ["outn", "dcp", "sbp", "vcc"]),
}

# Floor plan, bottom to top, each stripe left to right
STRIPES = [
    ["MZ2", "MY2", "MY1", "MZ1"],
    ["MT1", "MC1"],
    ["MT3", "MC3", "MT2", "MC2"],
    ["s1"],
    ["d12", "s2"],
    ["dummy", "sense"],
    ["MK2", "MB2", "MB1", "MK1"],
    ["MK3", "MB3", "MB4", "MK4"],
    ["MH2", "MS2", "MI2", "MR2", "MR1", "MI1", "MS1", "MH1"],
]

# Blocks that abut their left neighbour, so that the shift diode and its hold capacitor share one well
ABUT = {"MS2", "MH1"}

# Trunks on either side, innermost first, and the ports
LEFT = ["inp", "an", "outp", "dcn", "sbn", "gn", "rn"]
RIGHT = ["inn", "ap", "outn", "dcp", "sbp", "gp", "rp"]
BOTH = ["e1", "e2", "e3", "vbn", "vbc", "vbpf", "vclamp", "vcc", "gnd"]
ORDER = BOTH + LEFT + RIGHT + ["t1", "t2", "t3"]
PORTS = ["vcc", "gnd", "inp", "inn", "ap", "an", "outp", "outn", "rp", "rn", "vbn", "vbc", "vbpf", "vclamp"]
WIDE = {"vcc": 2.0, "gnd": 2.0}

# Layers
ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIA = [None, (19, 0), (29, 0), (49, 0), (66, 0)]

# Pitches in um
WIRE = 0.8
PITCH = 1.4
UNIT_X = 6.7
UNIT_Y = 7.6
COLLECTOR_TRACKS = [2.0, 3.2]
BASE_TRACKS = [-1.9, -3.1]
GAP = 2.5

library = gdstk.Library("nascent_gain")
top = gdstk.Cell("gain_core")
library.add(top)


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high):
    """Pads from metal low to metal high, joined by four vias at each step."""
    for level in range(low, high + 1):
        square(METAL[level], x, y, WIRE)
    for level in range(low, high):
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                square(VIA[level], x + dx, y + dy, 0.19)


def contacts(x0, x1, y):
    """Contacts in a row about y, about 0.8 um apart."""
    count = max(1, int((x1 - x0) / 0.8))
    for index in range(count):
        square(CONT, x0 + (x1 - x0) * (index + 0.5) / count, y, 0.16)


# Kit parts
def kit_npn():
    kit = gdstk.read_gds(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    npn = next(cell for cell in kit.cells if cell.name == "npn13G2")
    for cell in [npn, *npn.dependencies(True)]:
        library.add(cell)
    return npn


@functools.cache
def pcell(kind, w, l, ng):
    """The kit's PCell for one MOS size, drawn by KLayout once and kept in build/layout/pcells."""
    finger = w / ng
    if abs(finger * 100 - round(finger * 100)) > 1e-6 or finger < 0.3:
        raise SystemExit(f"finger width {finger} um is under 0.3 um or off the 10 nm grid; the PCell would draw no contacts")
    name = f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    path, script = BUILD / "pcells" / f"{name}.gds", ROOT / "layout/pcell.py"
    if not path.exists() or path.stat().st_mtime < script.stat().st_mtime:
        print(f"drawing {name} in KLayout")
        path.parent.mkdir(parents=True, exist_ok=True)
        device = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
        values = [f"device={device}", f"w={w:g}u", f"l={l:g}u", f"ng={ng}", f"name={name}", f"out={path}"]
        subprocess.run(["klayout", "-zz", *[part for value in values for part in ("-rd", value)], "-r", str(script)],
                       env=os.environ | {"KLAYOUT_PATH": str(KIT / "libs.tech/klayout")}, check=True)
    cell = gdstk.read_gds(str(path)).cells[0]
    library.add(cell)
    return cell


def shapes(cell, layer):
    """Bounding boxes of a cell's shapes on one layer, left to right."""
    found = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return sorted(found, key=lambda corners: corners[0][0])


def band(x0, x1, y):
    """Draws a substrate tie along y; returns its two ground joints on metal 3."""
    box(PSD, x0, y - 0.5, x1, y + 0.5)
    box(ACTIV, x0 + 0.2, y - 0.3, x1 - 0.2, y + 0.3)
    box(METAL[1], x0 + 0.2, y - 0.3, x1 - 0.2, y + 0.3)
    contacts(x0 + 0.3, x1 - 0.3, y)
    for x in (x0 + 0.4, x1 - 0.4):
        stack(x, y, 1, 3)
    return [("gnd", x0 + 0.4, y), ("gnd", x1 - 0.4, y)]


# MOS device with its gate bar, tap and drain and source bars
def active(cell):
    """Length and finger width of a PCell's diffusion, which starts at its origin."""
    return max(shapes(cell, ACTIV), key=lambda corners: corners[1][0] * corners[1][1])[1]


def mos_size(name):
    kind, w, l, ng, *_ = MOS[name]
    length, finger = active(pcell(kind, w, l, ng))
    return max(length + 0.6, 5.4) + 0.8, finger + 5.4


def mos(name, x0, y0):
    """Draws a device from its lower left corner; returns its risers as (net, x, y)."""
    kind, w, l, ng, drain, gate, source, bulk = MOS[name]
    cell = pcell(kind, w, l, ng)
    length, finger = active(cell)
    width = max(length + 0.6, 5.4)
    x0 += 0.4
    base = y0 + 2.9
    top.add(gdstk.Reference(cell, (x0 + 0.3, base)))

    # Tie the gates
    fingers = [(low[0] + x0 + 0.3, high[0] + x0 + 0.3) for low, high in shapes(cell, POLY)]
    for left, right in fingers:
        box(POLY, left, base - 0.6, right, base - 0.1)
        square(CONT, (left + right) / 2, base - 0.8, 0.16)
    box(POLY, fingers[0][0], base - 1.0, fingers[-1][1], base - 0.6)
    box(METAL[1], x0 + 0.1, base - 1.05, x0 + width - 0.1, base - 0.55)

    # Draw the bulk tap
    box(ACTIV, x0 + 0.3, base - 2.3, x0 + width - 0.3, base - 1.9)
    box(METAL[1], x0 + 0.1, base - 2.3, x0 + width - 0.1, base - 1.9)
    contacts(x0 + 0.3, x0 + width - 0.3, base - 2.1)
    if kind == "nmos":
        box(PSD, x0 - 0.1, base - 2.5, x0 + width + 0.1, base - 1.7)
    else:
        box(NWELL, x0 - 0.4, y0 - 0.1, x0 + width + 0.4, base + finger + 0.62)
    box(TGO, x0 - 0.4, base - 2.7, x0 + width + 0.4, base + finger + 0.62)

    # Join sources and drains in two bars
    for index, (low, high) in enumerate(shapes(cell, METAL[1])):
        middle = (low[0] + high[0]) / 2 + x0 + 0.3
        height = 0.9 if index % 2 == 0 else 2.1
        box(METAL[1], middle - 0.145, base + finger - 0.1, middle + 0.145, base + finger + height + 0.2)
        square(VIA[1], middle, base + finger + height, 0.19)
    box(METAL[2], x0 + 0.1, base + finger + 0.5, x0 + width - 0.1, base + finger + 1.3)
    box(METAL[2], x0 + 0.1, base + finger + 1.7, x0 + width - 0.1, base + finger + 2.5)

    # Bring each terminal up to metal 3
    ends = [(source, x0 + 0.6, base + finger + 0.9, 2), (gate, x0 + 2.0, base - 0.8, 1),
            (bulk, x0 + 3.4, base - 2.1, 1), (drain, x0 + width - 0.6, base + finger + 2.1, 2)]
    for net, x, y, low in ends:
        stack(x, y, low, 3)
    return [(net, x, y) for net, x, y, _ in ends]


# HBT array with dummies, tracks, spines and substrate bands
def array_size(key):
    rows, _, left, right = ARRAYS[key]
    width = 0.4 + PITCH * (len(left) + len(right) + 1) + 2 * 1.4 + UNIT_X * (len(rows[0]) + 2) + 0.4
    return width, 8.4 + UNIT_Y * (len(rows) - 1) + 1.0


def hbt_array(key, x0, y0, npn):
    rows, kinds, left, right = ARRAYS[key]
    width, height = array_size(key)
    spines = {("L", net): x0 + 0.4 + PITCH * (len(left) - index) for index, net in enumerate(left)}
    spines |= {("R", net): x0 + width - 0.4 - PITCH * (len(right) - index) for index, net in enumerate(right)}
    first = x0 + 0.4 + PITCH * len(left) + 1.4 + UNIT_X / 2
    last = first + UNIT_X * (len(rows[0]) + 1)
    joints = []

    def reach(net, low, high, y):
        """Extends a metal 2 track from the units to the spines of its net."""
        ends = [spines[side, net] for side in "LR" if (side, net) in spines]
        if not ends:
            raise SystemExit(f"{key}: net {net} has no spine")
        box(METAL[2], min(low, *ends), y - WIRE / 2, max(high, *ends), y + WIRE / 2)
        for x in ends:
            stack(x, y, 2, 3)
            joints.append((net, x, y))

    for row, pattern in enumerate(rows):
        y = y0 + 4.7 + UNIT_Y * row
        units = [kinds[kind] for kind in pattern]
        emitters = [unit[2] for unit in units]
        places = [first + UNIT_X * column for column in range(len(units) + 2)]
        for x in places:
            top.add(gdstk.Reference(npn, (x, y)))

        # Short each dummy onto the ground column
        # A dummy shorted on its emitter net instead idles with the self-heating that the
        # extracted netlist gives every unit, and stalls the operating point at -20 C.
        for x in (places[0], places[-1]):
            box(METAL[1], x - 0.925, y - 1.25, x + 0.925, y + 1.26)

        # Join emitters in runs and lift the end ones over the dummies on metal 4
        start = 0
        for end in range(1, len(units) + 1):
            if end == len(units) or emitters[end] != emitters[start]:
                net, low, high = emitters[start], places[start + 1], places[end]
                box(METAL[2], low, y - WIRE / 2, high, y + WIRE / 2)
                exits = [(side, x) for side, x, touches in (("L", low, start == 0), ("R", high, end == len(units)))
                         if touches and (side, net) in spines]
                if not exits:
                    raise SystemExit(f"{key}: the emitter run of {net} in row {row} reaches no spine")
                for side, x in exits:
                    stack(x, y, 2, 4)
                    box(METAL[4], min(x, spines[side, net]), y - WIRE / 2, max(x, spines[side, net]), y + WIRE / 2)
                    stack(spines[side, net], y, 3, 4)
                    joints.append((net, spines[side, net], y))
                start = end

        # Take collectors up and bases down to their tracks
        for terminal, offsets, edge in ((0, COLLECTOR_TRACKS, 1.02), (1, BASE_TRACKS, -1.01)):
            nets = list(dict.fromkeys(unit[terminal] for unit in units))
            if len(nets) > len(offsets):
                raise SystemExit(f"{key}: row {row} needs more than two tracks")
            for net, offset in zip(nets, offsets):
                placed = [x for x, unit in zip(places[1:-1], units) if unit[terminal] == net]
                for x in placed:
                    box(METAL[1], x - 0.4, y + edge, x + 0.4, y + offset + (WIRE / 2 if offset > 0 else -WIRE / 2))
                    stack(x, y + offset, 1, 2)
                reach(net, min(placed), max(placed), y + offset)

    # Tie the substrate below and above, and join the dummy columns to it
    bands = (y0 + 0.5, y0 + 4.7 + UNIT_Y * (len(rows) - 1) + 4.2)
    for y in bands:
        joints += band(x0, x0 + width, y)
    for x in (first, last):
        box(METAL[1], x - 0.4, bands[0], x + 0.4, bands[1])

    # Draw spines over their joints
    risers = []
    for net, x in {(net, x) for net, x, _ in joints}:
        heights = [y for other, place, y in joints if (other, place) == (net, x)]
        box(METAL[3], x - WIRE / 2, min(heights) - WIRE / 2, x + WIRE / 2, max(heights) + WIRE / 2)
        risers.append((net, x, min(heights)))
    return risers


def size(block):
    return array_size(block) if block in ARRAYS else mos_size(block)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    npn = kit_npn()

    # Size the stripes and place the trunks
    print("sizing devices")
    widths = [sum(size(block)[0] + GAP * (block not in ABUT) for block in stripe) - GAP for stripe in STRIPES]
    inner = max(widths) / 2 + 2.0
    trunks, x = {}, -inner
    for net in LEFT + BOTH:
        half = WIDE.get(net, WIRE) / 2
        trunks.setdefault(net, []).append(x - half)
        x -= 2 * half + 0.6
    x = inner
    for net in RIGHT + BOTH:
        half = WIDE.get(net, WIRE) / 2
        trunks.setdefault(net, []).append(x + half)
        x += 2 * half + 0.6
    taps = {net: [] for net in trunks}

    # Place each stripe and route its channel
    y = 0.0
    for stripe, width in zip(STRIPES, widths):
        print(f"placing {' '.join(stripe)}")
        x, risers, height = -width / 2, [], 0.0

        # Give wells a substrate tie below them, since their stripes have none
        if any(block in MOS and MOS[block][0] == "pmos" for block in stripe):
            risers += band(-width / 2 - 1.4, width / 2 + 1.4, y + 0.5)
            y += 2.5
        for block in stripe:
            block_width, block_height = size(block)
            x -= GAP * (block in ABUT)
            risers += hbt_array(block, x, y, npn) if block in ARRAYS else mos(block, x, y)
            x += block_width + GAP
            height = max(height, block_height)

        # Run one metal 4 track for each net above the stripe
        nets = sorted({net for net, _, _ in risers}, key=ORDER.index)
        for index, net in enumerate(nets):
            track = y + height + 1.0 + PITCH * index
            places = [x for other, x, _ in risers if other == net]
            for other, x, low in risers:
                if other == net:
                    box(METAL[3], x - WIRE / 2, low, x + WIRE / 2, track + WIRE / 2)
                    stack(x, track, 3, 4)
            for x in trunks.get(net, []):
                stack(x, track, 4, 5)
                taps[net].append(track)
            ends = places + trunks.get(net, [])
            if len(ends) < 2:
                raise SystemExit(f"net {net} has one end only in stripe {stripe}")
            box(METAL[4], min(ends) - WIRE / 2, track - WIRE / 2, max(ends) + WIRE / 2, track + WIRE / 2)
        y += height + 1.0 + PITCH * len(nets) + 1.0

    # Draw the trunks and label the ports
    print("drawing trunks")
    for net, places in trunks.items():
        if not taps[net]:
            raise SystemExit(f"trunk {net} reaches nothing")
        half = WIDE.get(net, WIRE) / 2
        for x in places:
            box(METAL[5], x - half, min(taps[net]) - WIRE / 2, x + half, max(taps[net]) + WIRE / 2)
        if net in PORTS:
            top.add(gdstk.Label(net, (places[0], (min(taps[net]) + max(taps[net])) / 2), layer=METAL[5][0], texttype=25))

    # Write the library
    (left, bottom), (right, upper) = top.bounding_box()
    print(f"gain_core is {right - left:.1f} um by {upper - bottom:.1f} um, {(right - left) * (upper - bottom):.0f} um2")
    library.write_gds(str(BUILD / "gain_core.gds"))
    print(f"wrote {BUILD / 'gain_core.gds'}")


if __name__ == "__main__":
    main()
