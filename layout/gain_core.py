# Gain core layout

import functools
import math
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"

# MOS devices as name: (type, W um, L um, fingers, drain, gate, source, bulk)
MOS = {
    "MB1": ("pmos", 726, 3, 30, "ap", "vbpf", "vcc", "vcc"),
    "MB2": ("pmos", 726, 3, 30, "an", "vbpf", "vcc", "vcc"),
    "MT1": ("nmos", 500, 1.5, 50, "t1", "vbn", "gnd", "gnd"),
    "MC1": ("nmos", 500, 0.5, 50, "e1", "vbc", "t1", "gnd"),
    "MB3": ("pmos", 800, 3, 40, "outp", "vbpf", "vcc", "vcc"),
    "MB4": ("pmos", 800, 3, 40, "outn", "vbpf", "vcc", "vcc"),
    "MT2": ("nmos", 400, 1.5, 40, "t2", "vbn", "gnd", "gnd"),
    "MC2": ("nmos", 400, 0.5, 40, "e2", "vbc", "t2", "gnd"),
    "MT3": ("nmos", 100, 1.5, 10, "t3", "vbn", "gnd", "gnd"),
    "MC3": ("nmos", 100, 0.5, 10, "e3", "vbc", "t3", "gnd"),
    "MI1": ("pmos", 4, 1, 2, "sbp", "gp", "vcc", "vcc"),
    "MI2": ("pmos", 4, 1, 2, "sbn", "gn", "vcc", "vcc"),
    "MS1": ("pmos", 80, 1, 8, "gp", "gp", "sbp", "sbp"),
    "MS2": ("pmos", 80, 1, 8, "gn", "gn", "sbn", "sbn"),
    "MZ1": ("nmos", 2, 6, 2, "gp", "vbn", "gnd", "gnd"),
    "MZ2": ("nmos", 2, 6, 2, "gn", "vbn", "gnd", "gnd"),
    "MH1": ("pmos", 80, 10, 8, "sbp", "vcc", "sbp", "sbp"),
    "MH2": ("pmos", 80, 10, 8, "sbn", "vcc", "sbn", "sbn"),
    "MR1": ("pmos", 20, 1, 10, "rp", "gp", "vcc", "vcc"),
    "MR2": ("pmos", 20, 1, 10, "rn", "gn", "vcc", "vcc"),
    "MY1": ("nmos", 10, 6, 10, "rp", "vbn", "gnd", "gnd"),
    "MY2": ("nmos", 10, 6, 10, "rn", "vbn", "gnd", "gnd"),
    "MK1": ("pmos", 80, 0.5, 8, "gnd", "vclamp", "ap", "vcc"),
    "MK2": ("pmos", 80, 0.5, 8, "gnd", "vclamp", "an", "vcc"),
    "MK3": ("pmos", 80, 0.5, 8, "gnd", "vclamp", "outp", "vcc"),
    "MK4": ("pmos", 80, 0.5, 8, "gnd", "vclamp", "outn", "vcc"),
}

# HBT units as kind: (collector, base, emitter)
Q1, Q2 = ("an", "inp", "e1"), ("ap", "inn", "e1")
D1, D2 = ("vcc", "vcc", "ap"), ("vcc", "vcc", "an")
Q3, Q4 = ("outn", "ap", "e2"), ("outp", "an", "e2")
D3, D4 = ("vcc", "vcc", "outp"), ("vcc", "vcc", "outn")
Q5, Q6 = ("dcp", "ap", "e3"), ("dcn", "an", "e3")
Q7, Q8 = ("vcc", "sbp", "dcp"), ("vcc", "sbn", "dcn")

# Pair nets, each drawn as the mirror image of the other about x = 0
PAIRS = [("inp", "inn"), ("ap", "an"), ("outp", "outn"), ("dcp", "dcn"), ("sbp", "sbn"), ("gp", "gn"), ("rp", "rn")]
MIRROR = {p: n for p, n in PAIRS} | {n: p for p, n in PAIRS}
RIGHT = {n for _, n in PAIRS}

# HBT arrays as rows of kinds bottom to top, the kinds, and the track widths by use or net
# Each row read backwards is the same row with its kinds swapped, so the right half mirrors the
# left with the pair nets swapped and every row holds both kinds of its group. A row taken with
# its swapped twin, or an 8-unit row alone, puts both kinds' centroids on the same point.
# A diode row sits between two transistor rows whose collectors face it, and the three share
# two load tracks on each side, so that the diode current reaches the collectors along the track.
ARRAYS = {
    "s1": (["CDDCDCDCCD", "ABBABABAAB", "DCCDCDCDDC", "DCCDCDCDDC", "BAABABABBA", "CDDCDCDCCD"],
           {"A": D1, "B": D2, "C": Q1, "D": Q2}, {"base": 2.0, "load": 2.75}),
    "s2": (["CDDCDCCD", "ABBABAAB", "DCCDCDDC", "DCCDCDDC", "BAABABBA", "CDDCDCCD"],
           {"A": D3, "B": D4, "C": Q3, "D": Q4}, {"base": 2.0, "load": 2.75}),
    "sense": (["ABBABAAB", "CDDCDCCD"], {"A": Q5, "B": Q6, "C": Q7, "D": Q8}, {"collector": 0.8, "base": 0.8, "ap": 1.5}),
}

# Spines beside the arrays on the left, innermost first, mirrored on the right
# A load net has a spine on both sides, its mirror net's spine next outward, so that every
# load track is fed from both ends.
SPINES = ["e1", "e2", "e3", "vcc", "dcp", "outp", "ap", "sbp", "inp"]
SPINE_WIDTH = {"inp": 4.0, "inn": 4.0, "ap": 6.0, "an": 6.0, "outp": 2.5, "outn": 2.5}
LOADS = {"ap", "outp"}

# Load nets as net: the array whose spine is the hub, where the port pin and the trunk riser sit
# The spines of the same net in the other arrays line up with the hub's and join it on TopMetal1.
HUBS = {"ap": "s1", "an": "s1", "outp": "s2", "outn": "s2"}
LINKED = {"ap", "an"}

# Pairs whose metal 2 tracks are doubled on metal 3, with a bridge twice as long where they cross
DOUBLED = {"ap", "outp", "inp"}

# Spines stacked up to Metal5, and those also covered by TopMetal1
STACKED = {"ap", "an", "outp", "outn", "inp", "inn"}
TOPPED = {"ap", "an", "inp", "inn"}

# Floor plan, bottom to top
# A stripe of left devices gets their mirror partners on the right, and any other stripe is centred.
STRIPES = [
    ["MY1", "MZ1"],
    ["MT1", "MC1"],
    ["MT2", "MC2", "MT3", "MC3"],
    ["s1"],
    ["s2"],
    ["sense"],
    ["MK1", "MB1"],
    ["MK3", "MB3"],
    ["MH1", "MS1", "MI1", "MR1"],
]

# Blocks that abut their left neighbour, so that the shift diode and its hold capacitor share one well
ABUT = {"MS1"}

# Trunks on the left, innermost first, mirrored on the right
TRUNKS = ["ap", "outp", "sbp", "gp", "rp", "e1", "e2", "e3", "vbn", "vbc", "vbpf", "vclamp", "vcc", "gnd"]
ORDER = ["vcc", "gnd", "vbn", "vbc", "vbpf", "vclamp", "e1", "e2", "e3", "t1", "t2", "t3", "ap", "outp", "sbp", "gp", "rp"]
PORTS = ["vcc", "gnd", "inp", "inn", "ap", "an", "outp", "outn", "rp", "rn", "vbn", "vbc", "vbpf", "vclamp"]
PADS = {"inp", "inn"}
WIDE = {"vcc": 2.0, "gnd": 2.0}
PIN = 3.0

# Layers
ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIA = [None, (19, 0), (29, 0), (49, 0), (66, 0)]
TOP_METAL, TOP_VIA = (126, 0), (125, 0)

# Pitches in um
WIRE = 0.8
PITCH = 1.4
GAP = 2.5
UNIT_X = 6.7
ROW_MIN = 7.6
BAND_GAP = 2.0
SPACE = 0.3
STRAP = 0.9
EMITTER_TRACK = 0.55
CUT, CUT_PITCH, CUT_MARGIN = 0.19, 0.48, 0.06
TOP_CUT, TOP_PITCH, TOP_MARGIN = 0.42, 0.84, 0.42
TOP_INSET = 0.6
RAIL = 0.4

# Edges of the kit's npn13G2 in its own frame, from its origin
# The emitter pad, diffusion and pSD are given up and down, and the collector strip above and
# the base strip below by their inner and outer edges.
EMITTER = (0.77, 0.785)
COLLECTOR_STRIP = (1.01, 1.25)
BASE_STRIP = (1.02, 1.26)
DIFFUSION = (3.58, 3.13)
SELECT = (3.78, 3.33)
DUMMY_METAL = 1.26

library = gdstk.Library("nascent_gain")
top = gdstk.Cell("gain_core")
library.add(top)

# Spines covered by TopMetal1, as (side, net): [(x, half width, low, high)]
SPANS = {}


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


def cuts(level, x0, y0, x1, y1):
    """Fills a rectangle with an array of vias from metal level to the one above."""
    (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
    columns = int((x1 - x0 - 2 * CUT_MARGIN - CUT) / CUT_PITCH + 1e-6) + 1
    rows = int((y1 - y0 - 2 * CUT_MARGIN - CUT) / CUT_PITCH + 1e-6) + 1
    if min(x1 - x0, y1 - y0) < CUT + 2 * CUT_MARGIN:
        raise SystemExit(f"no room for a via{level} in {x1 - x0:.3f} by {y1 - y0:.3f} um")
    for column in range(columns):
        for row in range(rows):
            square(VIA[level], (x0 + x1) / 2 + CUT_PITCH * (column - (columns - 1) / 2),
                   (y0 + y1) / 2 + CUT_PITCH * (row - (rows - 1) / 2), CUT)


def top_cuts(x0, y0, x1, y1):
    """Fills a TopMetal1 rectangle with an array of TopVia1 cuts inside its enclosure."""
    (x0, x1), (y0, y1) = sorted((x0, x1)), sorted((y0, y1))
    room = TOP_CUT + 2 * TOP_MARGIN
    if min(x1 - x0, y1 - y0) < room:
        raise SystemExit(f"no room for a TopVia1 in {x1 - x0:.3f} by {y1 - y0:.3f} um")
    columns = int((x1 - x0 - room) / TOP_PITCH + 1e-6) + 1
    rows = int((y1 - y0 - room) / TOP_PITCH + 1e-6) + 1

    # Start from a grid point, since rounding each cut alone can take 5 nm off the space
    left = snap((x0 + x1) / 2 - TOP_PITCH * (columns - 1) / 2)
    bottom = snap((y0 + y1) / 2 - TOP_PITCH * (rows - 1) / 2)
    for column in range(columns):
        for row in range(rows):
            square(TOP_VIA, left + TOP_PITCH * column, bottom + TOP_PITCH * row, TOP_CUT)


def contacts(x0, x1, y):
    """Contacts in a row about y, about 0.8 um apart."""
    x0, x1 = sorted((x0, x1))
    count = max(1, int((x1 - x0) / 0.8))
    for index in range(count):
        square(CONT, x0 + (x1 - x0) * (index + 0.5) / count, y, 0.16)


def mirrored(unit):
    return tuple(MIRROR.get(net, net) for net in unit)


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


def band(x0, x1, y, joints=True):
    """Draws a substrate tie along y and returns its two ground joints on metal 3, if it has them."""
    box(PSD, x0, y - 0.5, x1, y + 0.5)
    box(ACTIV, x0 + 0.2, y - 0.3, x1 - 0.2, y + 0.3)
    box(METAL[1], x0 + 0.2, y - 0.3, x1 - 0.2, y + 0.3)
    contacts(x0 + 0.3, x1 - 0.3, y)
    if not joints:
        return []
    for x in (x0 + 0.4, x1 - 0.4):
        stack(x, y, 1, 3)
    return [("gnd", x0 + 0.4, y), ("gnd", x1 - 0.4, y)]


# MOS device with its gate bar, tap and drain and source bars
def active(cell):
    """Length and finger width of a PCell's diffusion, which starts at its origin."""
    return max(shapes(cell, ACTIV), key=lambda corners: corners[1][0] * corners[1][1])[1]


def partner(name):
    """The device whose terminals are this one's with every pair net swapped."""
    kind, w, l, ng, *nets = MOS[name]
    return next(other for other, (*size, _, _, _, _) in MOS.items()
                if tuple(size) == (kind, w, l, ng) and tuple(MOS[other][4:]) == mirrored(nets))


def top_tap(kind, finger):
    """Whether a device needs a second well tap above it, since its far diffusion lies over 20 um from the lower one."""
    return kind == "pmos" and finger > 15


def mos_size(name):
    kind, w, l, ng, *_ = MOS[name]
    length, finger = active(pcell(kind, w, l, ng))
    return max(length + 0.6, 5.4) + 0.8, finger + (7.1 if top_tap(kind, finger) else 5.4)


def mos(name, x0, y0, flip=False):
    """Draws a device from its lower left corner, mirrored if flip, and returns its risers as (net, x, y)."""
    kind, w, l, ng, drain, gate, source, bulk = MOS[name]
    cell = pcell(kind, w, l, ng)
    length, finger = active(cell)
    width = max(length + 0.6, 5.4)
    base = y0 + 2.9

    # Measure along the device from its left edge, or from its right edge if flipped
    def at(u):
        return x0 + width + 0.8 - u if flip else x0 + u

    if flip:
        top.add(gdstk.Reference(cell, (at(0.7), base), rotation=math.pi, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (at(0.7), base)))

    # Tie the gates
    fingers = [(at(low[0] + 0.7), at(high[0] + 0.7)) for low, high in shapes(cell, POLY)]
    for left, right in fingers:
        box(POLY, left, base - 0.6, right, base - 0.1)
        square(CONT, (left + right) / 2, base - 0.8, 0.16)
    box(POLY, fingers[0][0], base - 1.0, fingers[-1][1], base - 0.6)
    box(METAL[1], at(0.5), base - 1.05, at(width + 0.3), base - 0.55)

    # Draw the bulk tap
    box(ACTIV, at(0.7), base - 2.3, at(width + 0.1), base - 1.9)
    box(METAL[1], at(0.5), base - 2.3, at(width + 0.3), base - 1.9)
    contacts(at(0.7), at(width + 0.1), base - 2.1)
    ceiling = base + finger + 0.62
    if top_tap(kind, finger):
        tap = base + finger + 3.2
        box(ACTIV, at(0.7), tap - 0.2, at(width + 0.1), tap + 0.2)
        box(METAL[1], at(0.5), tap - 0.2, at(width + 0.3), tap + 0.2)
        contacts(at(0.7), at(width + 0.1), tap)
        ceiling = tap + 0.9
    if kind == "nmos":
        box(PSD, at(0.3), base - 2.5, at(width + 0.5), base - 1.7)
    else:
        box(NWELL, at(0), y0 - 0.1, at(width + 0.8), ceiling)
    box(TGO, at(0), base - 2.7, at(width + 0.8), ceiling)

    # Join sources and drains in two bars
    for index, (low, high) in enumerate(shapes(cell, METAL[1])):
        middle = at((low[0] + high[0]) / 2 + 0.7)
        height = 0.9 if index % 2 == 0 else 2.1
        box(METAL[1], middle - 0.145, base + finger - 0.1, middle + 0.145, base + finger + height + 0.2)
        square(VIA[1], middle, base + finger + height, 0.19)
    box(METAL[2], at(0.5), base + finger + 0.5, at(width + 0.3), base + finger + 1.3)
    box(METAL[2], at(0.5), base + finger + 1.7, at(width + 0.3), base + finger + 2.5)

    # Bring each terminal up to metal 3
    ends = [(source, at(1.0), base + finger + 0.9, 2), (gate, at(2.4), base - 0.8, 1),
            (bulk, at(3.8), base - 2.1, 1), (drain, at(width - 0.2), base + finger + 2.1, 2)]
    for net, x, y, low in ends:
        stack(x, y, low, 3)

    # Join the upper tap to the bulk riser, which passes over it
    if top_tap(kind, finger):
        stack(at(3.8), base + finger + 3.2, 1, 3)
    return [(net, x, y) for net, x, y, _ in ends]


# HBT array with dummies, tracks, spines and substrate bands
class Array:
    def __init__(self, key):
        self.key = key
        self.rows, self.kinds, self.widths = ARRAYS[key]
        self.swap = {letter: next(other for other, unit in self.kinds.items() if unit == mirrored(self.kinds[letter]))
                     for letter in self.kinds}
        for row in self.rows:
            if row[::-1] != "".join(self.swap[letter] for letter in row):
                raise SystemExit(f"{key}: row {row} is not its own mirror image with the kinds swapped")

        # Check that each kind's centroid lies on the centre line, where its mirror kind's lies too
        for letter in self.kinds:
            columns = [column for row in self.rows for column, other in enumerate(row) if other == letter]
            if abs(sum(columns) / len(columns) - (len(self.rows[0]) - 1) / 2) > 1e-9:
                raise SystemExit(f"{key}: the units of kind {letter} are off the centre line")

        # Turn each transistor row above a diode row over, so that its collectors face the diodes
        count = len(self.rows) + 2
        self.diode = [False] + [all(self.kinds[letter][0] == self.kinds[letter][1] for letter in row)
                                for row in self.rows] + [False]
        self.flip = [index < count - 1 and self.diode[index - 1] for index in range(count)]
        for index in range(1, count - 1):
            if not self.diode[index] and self.diode[index - 1] and self.diode[index + 1]:
                raise SystemExit(f"{key}: transistor row {index} lies between two diode rows")

        # Size each gap between rows for its tracks, with a substrate tie across the middle gap
        # The tie keeps every collector contact of the units within 20 um of a tie.
        self.split = count // 2 if count > 4 else count
        self.gaps = [self.plan(index) for index in range(count - 1)]
        shared = [gap["size"] for gap in self.gaps if gap["shared"]]
        for gap in self.gaps:
            if gap["shared"]:
                gap["size"] = max(shared)
        self.ys = [4.7]
        for gap in self.gaps:
            self.ys.append(self.ys[-1] + gap["size"])
        self.columns = len(self.rows[0]) + 2
        self.xs = [(column - (self.columns - 1) / 2) * UNIT_X for column in range(self.columns)]

        # Place the spines outward from the dummy columns, lining linked nets up with the hub array
        nets = {net for unit in self.kinds.values() for net in unit}
        left = [net for net in SPINES if net in nets and net not in RIGHT]
        if {net for net in nets if net not in RIGHT} - set(left):
            raise SystemExit(f"{key}: no spine place for {sorted(set(nets) - set(left) - RIGHT)}")
        reference = Array("s1").spines if key != "s1" else {}
        self.spines = {}
        edge = self.xs[0] - UNIT_X / 2 - 0.6
        for net in left:
            for name in [net, MIRROR[net]] if net in LOADS else [net]:
                half = SPINE_WIDTH.get(name, 1.0) / 2
                x = edge - half
                if name in LINKED and ("L", name) in reference:
                    if x < reference["L", name][0] - 1e-9:
                        raise SystemExit(f"{key}: spine {name} lies outside the hub's at {reference['L', name][0]:.2f} um")
                    x = reference["L", name][0]
                self.spines["L", name] = (x, half)
                self.spines["R", MIRROR.get(name, name)] = (-x, half)
                edge = x - half - 0.6
        self.edge = -edge
        self.joints = {place: [] for place in self.spines}

    def nets(self, row, terminal):
        return list(dict.fromkeys(self.kinds[letter][terminal] for letter in row))

    def size(self):
        return 2 * self.edge, self.ys[-1] + 4.7

    def upward(self, index, direction):
        """Whether a direction points up in the unit's own frame, which is turned over in flipped rows."""
        return (direction > 0) != self.flip[index]

    def edge_of(self, index, direction):
        """Distance from a row's centre to its last metal toward a gap, the emitter pad or a dummy's short."""
        if index in (0, len(self.rows) + 1):
            return DUMMY_METAL
        return EMITTER[0] if self.upward(index, direction) else EMITTER[1]

    def face(self, index, direction):
        """The terminal a row turns toward a gap, jog for the emitter pads of a diode row."""
        if index in (0, len(self.rows) + 1):
            return None
        if self.diode[index]:
            return "jog"
        return 0 if self.upward(index, direction) else 1

    def pair(self, index, terminal):
        """The net of a row's terminal that runs on the inner track on the left."""
        nets = self.nets(self.rows[index - 1], terminal)
        return next(net for net in nets if net not in RIGHT)

    def width(self, index, terminal):
        """Track width of a row's terminal, wider for the nets that ask for it."""
        return self.widths.get(self.pair(index, terminal), self.widths["collector" if terminal == 0 else "base"])

    def plan(self, index):
        """Tracks and height of the gap above row index."""
        lower, upper = self.face(index, 1), self.face(index + 1, -1)
        gap = {"shared": "jog" in (lower, upper), "extent": {}}
        if gap["shared"]:
            transistor, diode = (index, index + 1) if upper == "jog" else (index + 1, index)
            if self.face(transistor, 1 if transistor == index else -1) != 0:
                raise SystemExit(f"{self.key}: diode row {diode} faces no collectors")

            # Put the p net inner on the left below a diode row and the n net above it, so that
            # each diode on either half of the row finds its own net on the nearer track above or below
            p = self.pair(transistor, 0)
            gap.update(transistor=transistor, diode=diode, width=self.widths["load"],
                       first=p if diode == index + 1 else MIRROR[p])
            toward = 1 if transistor == index else -1
            size = self.edge_of(transistor, toward) + self.edge_of(diode, -toward) + 3 * SPACE + 2 * gap["width"]
        else:
            size = self.edge_of(index, 1) + self.edge_of(index + 1, -1) + SPACE
            for row, face, direction in ((index, lower, 1), (index + 1, upper, -1)):
                if face is None:
                    gap["extent"][row] = self.edge_of(row, direction)
                    continue
                width = self.width(row, face)
                tracks = len(self.nets(self.rows[row - 1], face))
                gap["extent"][row] = self.edge_of(row, direction) + tracks * (width + SPACE)
                size += tracks * (width + SPACE)
        diffusion = [DIFFUSION[0 if self.upward(index, 1) else 1], DIFFUSION[0 if self.upward(index + 1, -1) else 1]]
        clear = sum(diffusion) + ROW_MIN - sum(DIFFUSION)
        if index == self.split - 1:
            size, clear = size + BAND_GAP, clear + BAND_GAP
        gap["size"] = max(size, clear)
        return gap

    def track_y(self, ys, index, direction, number, width):
        return ys[index] + direction * (self.edge_of(index, direction) + SPACE + width / 2 + number * (width + SPACE))

    def reach(self, net, side, default):
        """Outer edge of a net's spine on one side, or the default where it has none."""
        if (side, net) not in self.spines:
            return default
        x, half = self.spines[side, net]
        return x - half if side == "L" else x + half

    def join_side(self, side, net, y, half, level):
        """Ends a track of metal level at the spine of its net on one side, with a via array."""
        if (side, net) in self.spines:
            x, width = self.spines[side, net]
            cuts(level if level == 2 else 3, x - width, y - half, x + width, y + half)
            self.joints[side, net].append((y - half, y + half))

    def join(self, net, y, half, level):
        for side in "LR":
            self.join_side(side, net, y, half, level)

    def crossover(self, first, inner, outer, width, level, jogs):
        """Runs a pair of tracks that swap places at x = 0, first inner on the left and its mirror inner on the right.

        One net jogs across on the track metal and the other bridges over it on the metal above.
        Which one jogs alternates along each pair, so that both see the same metal. Each track
        runs on to its net's spine at either end where the net has one.
        """
        second = MIRROR[first]
        metal, above = METAL[level], METAL[level + 1]
        half = width / 2
        key = first if first not in RIGHT else second
        doubled = level == 2 and key in DOUBLED
        jog, gap, length = half, half + 0.35, max(1.0, (2 if doubled else 1) * width)
        count = jogs.setdefault(key, 0)
        jogs[key] += 1
        first_jogs = (count % 2 == 0) == (first == key)
        left, right = self.xs[1] - STRAP, self.xs[-2] + STRAP
        if first_jogs:
            (first_end, first_start), (second_end, second_start) = (jog, -jog), (-gap, gap)
        else:
            (first_end, first_start), (second_end, second_start) = (-gap, gap), (jog, -jog)
        box(metal, self.reach(first, "L", left), inner - half, first_end, inner + half)
        box(metal, first_start, outer - half, self.reach(first, "R", right), outer + half)
        box(metal, self.reach(second, "L", left), outer - half, second_end, outer + half)
        box(metal, second_start, inner - half, self.reach(second, "R", right), inner + half)
        low, high = min(inner, outer) - half, max(inner, outer) + half
        box(metal, -jog, low, jog, high)
        bridged = (outer, inner) if first_jogs else (inner, outer)
        box(above, -gap - length, low, gap + length, high)
        cuts(level, -gap - length, bridged[0] - half, -gap, bridged[0] + half)
        cuts(level, gap, bridged[1] - half, gap + length, bridged[1] + half)
        self.join_side("L", first, inner, half, level)
        self.join_side("R", first, outer, half, level)
        self.join_side("L", second, outer, half, level)
        self.join_side("R", second, inner, half, level)
        if doubled:
            middle = gap + length + 0.3
            self.overlay(inner, half, self.reach(first, "L", left), -middle)
            self.overlay(outer, half, middle, self.reach(first, "R", right))
            self.overlay(outer, half, self.reach(second, "L", left), -middle)
            self.overlay(inner, half, middle, self.reach(second, "R", right))

    def overlay(self, y, half, start, end):
        """Doubles a metal 2 track inside the array on metal 3, short of the spines and any bridge."""
        edge = -self.xs[0] + UNIT_X / 2
        start, end = max(start, -edge), min(end, edge)
        if end - start > 1.0:
            box(METAL[3], start, y - half, end, y + half)
            cuts(2, start, y - half, end, y + half)

    def draw(self, y0, npn, jogs):
        """Draws the array from its lower edge and returns its risers."""
        gaps = " ".join(f"{gap['size']:.2f}" for gap in self.gaps)
        print(f"  {self.key}: {len(self.rows)} rows of {len(self.rows[0])} units inside a ring of dummies, "
              f"row gaps {gaps} um")
        ys = [y0 + y for y in self.ys]
        for row, y in enumerate(ys):
            for x in self.xs:
                top.add(gdstk.Reference(npn, (x, y), x_reflection=self.flip[row]))

        # Short every dummy onto the ground columns and rows
        # A dummy shorted on its emitter net instead idles with the self-heating that the
        # extracted netlist gives every unit, and stalls the operating point at -20 C.
        for row, y in enumerate(ys):
            edge = row in (0, len(ys) - 1)
            for column, x in enumerate(self.xs):
                if edge or column in (0, len(self.xs) - 1):
                    box(METAL[1], x - 0.925, y - DUMMY_METAL, x + 0.925, y + DUMMY_METAL)
            if edge:
                box(METAL[1], self.xs[0], y - 0.4, self.xs[-1], y + 0.4)

        for row, pattern in enumerate(self.rows, start=1):
            y = ys[row]
            units = [self.kinds[letter] for letter in pattern]
            if self.diode[row]:
                self.diodes(row, ys, units)
                continue

            # Take collectors and bases to their tracks, or to the load tracks shared with a diode row
            for terminal in (0, 1):
                direction = 1 if self.upward(row, 1) == (terminal == 0) else -1
                gap = self.gaps[row if direction > 0 else row - 1]
                nets = self.nets(pattern, terminal)
                if gap["shared"]:
                    width, first, count = gap["width"], gap["first"], 2
                else:
                    width, first, count = self.width(row, terminal), self.pair(row, terminal), len(nets)
                tracks = [self.track_y(ys, row, direction, number, width) for number in range(count)]
                if count == 1:
                    box(METAL[2], self.reach(first, "L", self.xs[1] - STRAP), tracks[0] - width / 2,
                        self.reach(first, "R", self.xs[-2] + STRAP), tracks[0] + width / 2)
                    self.join(first, tracks[0], width / 2, 2)
                    if first in DOUBLED:
                        self.overlay(tracks[0], width / 2, self.reach(first, "L", self.xs[1] - STRAP),
                                     self.reach(first, "R", self.xs[-2] + STRAP))
                else:
                    self.crossover(first, tracks[0], tracks[1], width, 2, jogs)

                # Stop the straps 0.25 um short of a facing diode row's rail
                # The rail is wide enough that M1.e asks 0.22 um beside it, not 0.18 um.
                limit = None
                if gap["shared"]:
                    diode = gap["diode"]
                    strip = COLLECTOR_STRIP[1] if self.upward(diode, -direction) else BASE_STRIP[1]
                    limit = ys[diode] - direction * (strip + RAIL + 0.25)
                for x, unit in zip(self.xs[1:-1], units):
                    inner = unit[terminal] == (first if x < 0 else MIRROR.get(first, first))
                    track = tracks[0 if inner or count == 1 else 1]
                    strip = y + direction * (COLLECTOR_STRIP[0] if terminal == 0 else BASE_STRIP[0])
                    far = track + direction * width / 2
                    if limit is not None and (far - limit) * direction > 0:
                        far = limit
                    box(METAL[1], x - STRAP, strip, x + STRAP, far)
                    cuts(1, x - STRAP, track - direction * width / 2, x + STRAP, far)

            # Join the emitters of one net on metal 2 and 3, and lift the ends over the dummies on metal 4
            nets = self.nets(pattern, 2)
            low, high = y - self.edge_of(row, -1), y + self.edge_of(row, 1)
            if len(nets) == 1:
                net = nets[0]
                box(METAL[2], self.xs[1] - 0.925, low, self.xs[-2] + 0.925, high)
                box(METAL[3], self.xs[1] - 0.925, low, self.xs[-2] + 0.925, high)
                for x in self.xs[1:-1]:
                    cuts(2, x - 0.925, low, x + 0.925, high)
                for side, x in (("L", self.xs[1]), ("R", self.xs[-2])):
                    cuts(3, x - 0.925, low, x + 0.925, high)
                    box(METAL[4], x + (0.925 if side == "L" else -0.925), low, self.reach(net, side, x), high)
                self.join(net, (low + high) / 2, (high - low) / 2, 4)
            else:
                # Join emitters of two nets on a pair of metal 4 tracks over the row
                first = self.pair(row, 2)
                half = EMITTER_TRACK / 2
                centre = (low + high) / 2
                lower, upper = centre - 0.17 - half, centre + 0.17 + half
                self.crossover(first, lower, upper, EMITTER_TRACK, 4, jogs)
                for x, unit in zip(self.xs[1:-1], units):
                    track = lower if unit[2] == (first if x < 0 else MIRROR[first]) else upper
                    box(METAL[3], x - STRAP, track - half, x + STRAP, track + half)
                    cuts(2, x - STRAP, track - half, x + STRAP, track + half)
                    cuts(3, x - STRAP, track - half, x + STRAP, track + half)

        # Tie the substrate below and above, and join the dummy columns to it
        bands = (y0 + 0.5, ys[-1] + 4.2)
        band(self.xs[0] - UNIT_X / 2, self.xs[-1] + UNIT_X / 2, bands[0], joints=False)
        risers = band(self.xs[0] - UNIT_X / 2, self.xs[-1] + UNIT_X / 2, bands[1])
        if self.split < len(ys):
            index = self.split - 1
            extent = self.gaps[index]["extent"]
            below, above = ys[index] + extent[index], ys[index + 1] - extent[index + 1]
            band(self.xs[0] - UNIT_X / 2, self.xs[-1] + UNIT_X / 2, (below + above) / 2, joints=False)

            # Fill the pSD between the tie and the units, whose pSD would otherwise leave a notch
            box(PSD, self.xs[0] - UNIT_X / 2, ys[index] + SELECT[0 if self.upward(index, 1) else 1],
                self.xs[-1] + UNIT_X / 2, ys[index + 1] - SELECT[0 if self.upward(index + 1, -1) else 1])
        for x in (self.xs[0], self.xs[-1]):
            box(METAL[1], x - 0.4, bands[0], x + 0.4, bands[1])

        # Draw the spines over their joints, and rise from those whose nets leave the array
        for (side, net), joints in self.joints.items():
            if not joints:
                continue
            x, half = self.spines[side, net]
            low, high = min(y for y, _ in joints), max(y for _, y in joints)

            # Lengthen a short stacked spine, so that its TopVia1 array has room
            if net in STACKED and high - low < 2 * PIN:
                low, high = (low + high) / 2 - PIN, (low + high) / 2 + PIN
            box(METAL[3], x - half, low, x + half, high)
            if net in STACKED:
                for level in (3, 4):
                    box(METAL[level + 1], x - half, low, x + half, high)
                    cuts(level, x - half, low, x + half, high)
            if net in TOPPED:
                SPANS.setdefault((side, net), []).append((x, half, low, high))
            home = (side == "L") == (net not in RIGHT)
            if net in HUBS:
                if HUBS[net] == self.key and home:
                    self.pin(net, x, (low + high) / 2)
                    risers.append((net, x, high))
            elif net not in PADS and not self.internal(net):
                risers.append((net, x, high))
        return risers

    def diodes(self, row, ys, units):
        """Ties a diode row's collectors and bases on rails to vcc, and takes each emitter to its load track."""
        y = ys[row]
        up = COLLECTOR_STRIP if self.upward(row, 1) else BASE_STRIP
        down = BASE_STRIP if self.upward(row, 1) else COLLECTOR_STRIP
        bottom, ceiling = y - down[1] - RAIL, y + up[1] + RAIL

        # Join the strips on two rails, with rungs between the units
        first, last = self.xs[1] - UNIT_X / 2, self.xs[-2] + UNIT_X / 2
        box(METAL[1], first, y + up[0], last, ceiling)
        box(METAL[1], first, bottom, last, y - down[0])
        for x in self.xs[1:-2]:
            box(METAL[1], x + UNIT_X / 2 - 0.4, bottom, x + UNIT_X / 2 + 0.4, ceiling)

        # Lift each end over the dummies to the vcc spine
        low, high = y - self.edge_of(row, -1), y + self.edge_of(row, 1)
        for side, x in (("L", self.xs[1] - UNIT_X / 2), ("R", self.xs[-2] + UNIT_X / 2)):
            box(METAL[1], x - 1.2, bottom, x + 1.2, ceiling)
            for level in (2, 3):
                box(METAL[level], x - 1.0, low, x + 1.0, high)
            for level in (1, 2, 3):
                cuts(level, x - 1.0, low, x + 1.0, high)
            box(METAL[4], x + (1.0 if side == "L" else -1.0), low, self.reach("vcc", side, x), high)
        self.join("vcc", (low + high) / 2, (high - low) / 2, 4)

        # Jog each emitter pad onto the nearer track of its net
        for x, unit in zip(self.xs[1:-1], units):
            net = unit[2]
            p = net if net not in RIGHT else MIRROR[net]
            down_jog = (net != p) == (x < 0)
            gap = self.gaps[row - 1 if down_jog else row]
            direction = 1 if gap["transistor"] < row else -1
            track = self.track_y(ys, gap["transistor"], direction, 1, gap["width"])
            edge = y - self.edge_of(row, -1) if down_jog else y + self.edge_of(row, 1)
            box(METAL[2], x - 0.925, edge, x + 0.925, track)

    def pin(self, net, x, y):
        """Draws the port pin of a load net on its hub spine, on metal 5."""
        square(METAL[5], x, y, PIN)
        top.add(gdstk.Label(net, (x, y), layer=METAL[5][0], texttype=25))

    def internal(self, net):
        """Whether a net joins nothing outside this array."""
        return net not in PORTS and not any(net in MOS[name][4:] for name in MOS) \
            and not any(net in unit for key, (_, kinds, _) in ARRAYS.items() if key != self.key
                        for unit in kinds.values())


def size(block):
    return Array(block).size() if block in ARRAYS else mos_size(block)


def stripe_width(stripe):
    widths = sum(size(block)[0] + GAP * (block not in ABUT) for block in stripe) - GAP
    return 2 * widths + GAP if paired(stripe) else widths


def paired(stripe):
    return stripe[0] in MOS and partner(stripe[0]) != stripe[0]


def nets_of(block):
    if block in MOS:
        return set(MOS[block][4:])
    array = Array(block)
    return {net for unit in array.kinds.values() for net in unit if not array.internal(net)} | {"gnd"}


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    npn = kit_npn()

    # Size the stripes and place the trunks
    print("sizing devices")
    widths = [stripe_width(stripe) for stripe in STRIPES]
    for stripe in STRIPES:
        for block in stripe:
            if paired(stripe):
                print(f"  {block} and its mirror {partner(block)}")
    uses = {}
    for stripe in STRIPES:
        found = set()
        for block in stripe:
            found |= nets_of(block)
            if paired(stripe):
                found |= nets_of(partner(block))
        for net in found:
            uses[net] = uses.get(net, 0) + 1
    trunked = {net for net, count in uses.items() if count > 1 or (net in PORTS and net not in PADS)}
    missing = {MIRROR.get(net, net) if net in RIGHT else net for net in trunked} - set(TRUNKS)
    if missing:
        raise SystemExit(f"no trunk place for {sorted(missing)}")
    inner = max(widths) / 2 + 2.0
    trunks, x = {}, inner
    for net in TRUNKS:
        if net not in trunked and MIRROR.get(net) not in trunked:
            continue
        half = WIDE.get(net, WIRE) / 2
        trunks.setdefault(net, []).append(-x - half)
        trunks.setdefault(MIRROR.get(net, net), []).append(x + half)
        x += 2 * half + 0.6
    taps = {net: [] for net in trunks}

    # Place each stripe and route its channel
    y, jogs = 0.0, {}
    for stripe, width in zip(STRIPES, widths):
        print(f"placing {' '.join(stripe)}")
        risers, height = [], 0.0

        # Give wells a substrate tie below them, since their stripes have none
        if any(block in MOS and MOS[block][0] == "pmos" for block in stripe):
            risers += band(-width / 2 - 1.4, width / 2 + 1.4, y + 0.5)
            y += 2.5
        if paired(stripe):
            x = -width / 2
            for block in stripe:
                block_width, block_height = size(block)
                x -= GAP * (block in ABUT)
                risers += mos(block, x, y) + mos(partner(block), -x - block_width, y, flip=True)
                x += block_width + GAP
                height = max(height, block_height)
        else:
            x = -width / 2
            for block in stripe:
                block_width, block_height = size(block)
                if block in ARRAYS:
                    risers += Array(block).draw(y, npn, jogs)
                else:
                    risers += mos(block, x, y)
                x += block_width + GAP
                height = max(height, block_height)

        # Run one metal 4 track for each net above the stripe, p and n nets sharing one
        names = sorted({MIRROR[net] if net in RIGHT else net for net, _, _ in risers}, key=ORDER.index)
        for index, name in enumerate(names):
            track = y + height + 1.0 + PITCH * index
            for net in {name, MIRROR.get(name, name)}:
                places = [x for other, x, _ in risers if other == net]
                if not places:
                    continue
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
                if net in MIRROR and (max(ends) > -0.5 if net not in RIGHT else min(ends) < 0.5):
                    raise SystemExit(f"net {net} crosses the axis in stripe {stripe}")
                box(METAL[4], min(ends) - WIRE / 2, track - WIRE / 2, max(ends) + WIRE / 2, track + WIRE / 2)
        y += height + 1.0 + PITCH * len(names) + 1.0

    # Draw the trunks and label the ports
    print("drawing trunks")
    for net, places in trunks.items():
        if not taps[net]:
            raise SystemExit(f"trunk {net} reaches nothing")
        half = WIDE.get(net, WIRE) / 2
        for x in places:
            box(METAL[5], x - half, min(taps[net]) - WIRE / 2, x + half, max(taps[net]) + WIRE / 2)
        if net in PORTS and net not in HUBS:
            top.add(gdstk.Label(net, (places[0], (min(taps[net]) + max(taps[net])) / 2), layer=METAL[5][0], texttype=25))

    # Feed the inputs from the lower edge
    # Each input comes in on Metal5 under TopMetal1 to its spine in S1, with its pin at the edge.
    print("drawing the input feeds and the TopMetal1 links")
    (_, bottom), _ = top.bounding_box()
    for (side, net), spans in SPANS.items():
        if net in PADS:
            x, half, low, _ = spans[0]
            spans.append((x, half, bottom, low))
            square(METAL[5], x, bottom + PIN / 2, PIN)
            top.add(gdstk.Label(net, (x, bottom + PIN / 2), layer=METAL[5][0], texttype=25))

    # Cover each stacked spine with TopMetal1 and Metal5, one bar over the same net's spines in every array
    for (side, net), spans in SPANS.items():
        x, half = spans[0][:2]
        if any(abs(other - x) > 1e-6 for other, *_ in spans):
            raise SystemExit(f"the {net} spines on side {side} do not line up")
        low, high = min(span[2] for span in spans), max(span[3] for span in spans)
        box(METAL[5], x - half, low, x + half, high)
        box(TOP_METAL, x - half + TOP_INSET, low, x + half - TOP_INSET, high)
        for _, _, low, high in spans:
            top_cuts(x - half + TOP_INSET, low, x + half - TOP_INSET, high)

    # Write the library
    (left, bottom), (right, upper) = top.bounding_box()
    print(f"gain_core is {right - left:.1f} um by {upper - bottom:.1f} um, {(right - left) * (upper - bottom):.0f} um2")
    library.write_gds(str(BUILD / "gain_core.gds"))
    print(f"wrote {BUILD / 'gain_core.gds'}")


if __name__ == "__main__":
    main()
