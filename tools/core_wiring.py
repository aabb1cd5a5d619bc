"""Gain core wiring resistance"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

# Hold numpy's BLAS to one thread before it loads, since its pool spins on every core
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import gdstk  # noqa: E402
import numpy as np  # noqa: E402
import scipy.sparse  # noqa: E402
import scipy.sparse.csgraph  # noqa: E402
import scipy.sparse.linalg  # noqa: E402
from gds_input import read_gds  # noqa: E402

# Metals as name, GDS layer and typical sheet resistance in ohm per square.
# Layers after the kit's layer map, sheet resistances after the SG13G2 typical
# interconnect technology file (CONDUCTOR entries, RPSQ) and the SG13G2 Process
# Specification Rev. 1.2, section 2.13 Resistances, Line Width Deltas,
# Temperature Coefficients (RSMET1 to RSMET5, RSTM1, RSTM2).
METALS = [
    ("Metal1", (8, 0), 0.110),
    ("Metal2", (10, 0), 0.088),
    ("Metal3", (30, 0), 0.088),
    ("Metal4", (50, 0), 0.088),
    ("Metal5", (67, 0), 0.088),
    ("TopMetal1", (126, 0), 0.018),
    ("TopMetal2", (134, 0), 0.011),
]

# Vias as name, GDS layer, typical resistance in ohm a cut, and the metals below and above.
# Resistances after the same technology file (VIA entries, RPV) and section 2.14 Contact &
# Via Resistances of the process specification (RVIA1 to RVIA4, RTV1, RTV2).
VIAS = [
    ("Via1", (19, 0), 9.0, "Metal1", "Metal2"),
    ("Via2", (29, 0), 9.0, "Metal2", "Metal3"),
    ("Via3", (49, 0), 9.0, "Metal3", "Metal4"),
    ("Via4", (66, 0), 9.0, "Metal4", "Metal5"),
    ("TopVia1", (125, 0), 2.2, "Metal5", "TopMetal1"),
    ("TopVia2", (133, 0), 1.1, "TopMetal1", "TopMetal2"),
]

# Temperature coefficient of every wiring resistor, per kelvin from the simulator's 27 C.
# Section 2.13 of the process specification gives 3400 to 3800 ppm/K for the metals
# and section 2.14 none for the vias, so take the lower metals' figure for the whole
# resistor rather than leave the hot noise figures about a quarter low.
TEMPERATURE_COEFFICIENT = 3.5e-3

# The contacts (15 ohm on GatPoly, 17 ohm on Activ, section 2.14) lie under the device
# terminals and belong to the device, so the mesh stops at each terminal's Metal1.
METAL_INDEX = {name: index for index, (name, _, _) in enumerate(METALS)}
SHEET = np.array([sheet for _, _, sheet in METALS])
LABEL_TEXTTYPE = 25

# Kit unit and its terminals, found by the labels of its cell
UNIT_CELL = "npn13G2"
UNIT_LIBRARY = Path("libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
UNIT_LABELS = {"collector": "C", "base": "B", "emitter": "E"}
CONTACT = (6, 0)
EMITTER_WINDOW = (33, 0)
OPENINGS = {"collector": CONTACT, "base": CONTACT, "emitter": EMITTER_WINDOW}

# Pairs of the matched nets, and the emitter nets of S1 and S2 in the netlist
PAIRS = [("inp", "inn"), ("ap", "an"), ("outp", "outn"), ("dcp", "dcn"), ("sbp", "sbn"), ("gp", "gn"), ("rp", "rn")]
S1_EMITTER = "e1"
S2_EMITTER = "e2"
UNIT_MODEL = "npn13g2"

# Load nets and the terminal groups on each, named as their nodes in the netlist
LOAD_NETS = ("ap", "an", "outp", "outn")
LOAD_GROUPS = {"collector": "collectors", "emitter": "diodes", "base": "bases"}

# Units moved onto the input and emitter wiring, by base and emitter, to a new base (None
# keeps it) and emitter
PAIR_MOVES = {("inp", S1_EMITTER): ("inp_bases", "e1_p"), ("inn", S1_EMITTER): ("inn_bases", "e1_n"),
              ("ap", S2_EMITTER): (None, "e2_p"), ("an", S2_EMITTER): (None, "e2_n")}

# Every wiring node, with the core net that it splits off
WIRING_NODES = ({new: old for (base, emitter), nodes in PAIR_MOVES.items()
                 for new, old in zip(nodes, (base, emitter)) if new}
                | {f"{net}_{name}": net for net in LOAD_NETS for name in LOAD_GROUPS.values()})

# Largest cell edge of the mesh in um, the 1 nm grid that every edge is snapped to, and the
# largest change in percent of a figure on cells twice as large
STEP = 0.2
GRID = 1000.0
MESH_TOLERANCE = 2.0


def core_net(node):
    """The core net that a node of the rewritten netlist belongs to."""
    return WIRING_NODES.get(node, node)


class WiringError(Exception):
    pass


# Geometry

def is_rectangle(polygon):
    points = polygon.points
    return (len(points) == 4 and len(np.unique(np.round(points[:, 0], 6))) == 2
            and len(np.unique(np.round(points[:, 1], 6))) == 2)


def bounding_boxes(polygons):
    """Left, bottom, right and top of each polygon."""
    boxes = [np.ravel(polygon.bounding_box()) for polygon in polygons]
    return np.array(boxes, dtype=float).reshape(-1, 4)


def snapped(values):
    return np.rint(np.asarray(values, dtype=float) * GRID) / GRID


def pairs_touching(first, second, strict, same=False):
    """Index pairs of boxes that touch (or overlap with area, if strict)."""
    pairs = []
    if len(first) == 0 or len(second) == 0:
        return np.zeros((0, 2), dtype=np.int64)
    margin = -1e-6 if strict else 1e-6
    for start in range(0, len(first), 512):
        block = first[start:start + 512]
        hit = ((block[:, None, 0] < second[None, :, 2] + margin) & (block[:, None, 2] > second[None, :, 0] - margin)
               & (block[:, None, 1] < second[None, :, 3] + margin) & (block[:, None, 3] > second[None, :, 1] - margin))
        rows, columns = np.nonzero(hit)
        rows = rows + start
        if same:
            keep = rows < columns
            rows, columns = rows[keep], columns[keep]
        pairs.append(np.column_stack([rows, columns]))
    return np.concatenate(pairs)


def really_joined(first, second, strict):
    """Exact test for a pair of shapes that are not both rectangles."""
    if strict:
        return bool(gdstk.boolean(first, second, "and"))
    return len(gdstk.boolean(first, second, "or")) == 1


# Layout input

def read_library(path):
    return read_gds(path, WiringError)


def find_cell(library, name, path):
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise WiringError(f"{path} has no cell {name}")
    return cells[name]


def placements(cell, name, matrix=None):
    """Affine matrices of every placement of the named cell below this one."""
    matrix = np.eye(3) if matrix is None else matrix
    found = []
    for reference in cell.references:
        target = reference.cell
        if not isinstance(target, gdstk.Cell):
            continue
        angle = reference.rotation
        scale = reference.magnification
        flip = -1.0 if reference.x_reflection else 1.0
        local = np.array([[scale * np.cos(angle), -scale * np.sin(angle) * flip, 0.0],
                          [scale * np.sin(angle), scale * np.cos(angle) * flip, 0.0],
                          [0.0, 0.0, 1.0]])
        offsets = reference.repetition.get_offsets() if reference.repetition.size else np.zeros((1, 2))
        for offset in offsets:
            local[0, 2], local[1, 2] = reference.origin[0] + offset[0], reference.origin[1] + offset[1]
            placed = matrix @ local
            if target.name == name:
                found.append(placed.copy())
            else:
                found += placements(target, name, placed)
    return found


def transformed(polygon, matrix):
    points = polygon.points @ matrix[:2, :2].T + matrix[:2, 2]
    return gdstk.Polygon(points, polygon.layer, polygon.datatype)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WiringError("PDK_ROOT is not set, so the kit's npn13G2 cell cannot be read")
    return Path(root) / "ihp-sg13g2"


def unit_terminals():
    """Collector, base and emitter shapes on Metal1 of the kit's npn13G2 cell, in its own frame."""
    path = kit_root() / UNIT_LIBRARY
    cell = find_cell(read_library(path), UNIT_CELL, path)
    metal = cell.get_polygons(layer=METALS[0][1][0], datatype=METALS[0][1][1])
    labels = cell.get_labels()
    marks = {CONTACT: cell.get_polygons(layer=CONTACT[0], datatype=CONTACT[1]),
             EMITTER_WINDOW: cell.get_polygons(layer=EMITTER_WINDOW[0], datatype=EMITTER_WINDOW[1])}
    terminals = {}
    for terminal, text in UNIT_LABELS.items():
        origins = [label.origin for label in labels if label.text == text]
        if len(origins) != 1:
            raise WiringError(f"the kit's {UNIT_CELL} has {len(origins)} labels {text}, expected one")
        shapes = [polygon for polygon in metal if polygon.contain(origins[0])]
        if len(shapes) != 1:
            raise WiringError(f"the {text} label of the kit's {UNIT_CELL} lies on {len(shapes)} Metal1 shapes")

        # Check that the collector and base shapes cover contacts and the emitter shape the emitter window
        under = marks[OPENINGS[terminal]]
        if not gdstk.boolean(shapes[0], under, "and"):
            raise WiringError(f"the {terminal} shape of the kit's {UNIT_CELL} covers no device opening")
        terminals[terminal] = shapes[0]
    return terminals, metal


def check_unit_copy(library, kit_metal, path):
    """Refuse a layout whose npn13G2 cell differs from the kit's on Metal1."""
    cell = find_cell(library, UNIT_CELL, path)
    drawn = cell.get_polygons(layer=METALS[0][1][0], datatype=METALS[0][1][1])
    key = sorted(tuple(box) for box in snapped(bounding_boxes(drawn)).tolist())
    if key != sorted(tuple(box) for box in snapped(bounding_boxes(kit_metal)).tolist()):
        raise WiringError(f"the {UNIT_CELL} cell in {path} differs from the kit's on Metal1")


class Layout:
    """Conductors of the drawn core, their connectivity, its units and its port labels."""

    def __init__(self, path, cell_name):
        started = time.time()
        library = read_library(path)
        cell = find_cell(library, cell_name, path)
        self.path = path

        # Flatten the conductors
        self.shapes, self.kinds = [], []
        for name, (layer, datatype), _ in METALS:
            for polygon in cell.get_polygons(layer=layer, datatype=datatype):
                self.shapes.append(polygon)
                self.kinds.append(name)
        for name, (layer, datatype), *_ in VIAS:
            for polygon in cell.get_polygons(layer=layer, datatype=datatype):
                self.shapes.append(polygon)
                self.kinds.append(name)
        if not self.shapes:
            raise WiringError(f"cell {cell_name} of {path} holds no metal or via shapes")
        self.kinds = np.array(self.kinds)
        self.boxes = snapped(bounding_boxes(self.shapes))
        self.rectangles = np.array([is_rectangle(polygon) for polygon in self.shapes])
        print(f"read {path}, cell {cell_name}, {len(self.shapes)} metal and via shapes")

        # Place the unit terminals
        terminals, kit_metal = unit_terminals()
        matrices = placements(cell, UNIT_CELL)
        if matrices:
            check_unit_copy(library, kit_metal, path)
        self.units = [{terminal: transformed(shape, matrix) for terminal, shape in terminals.items()}
                      for matrix in matrices]
        print(f"found {len(self.units)} {UNIT_CELL} units")

        self.labels = cell.get_labels()
        self.component = self.connect()
        print(f"traced {self.component.max() + 1} nets in {time.time() - started:.1f} s")

    def connect(self):
        """Net number of every shape, joined through touching metal and overlapping cuts."""
        pairs = []
        for name, *_ in METALS:
            index = np.flatnonzero(self.kinds == name)
            found = pairs_touching(self.boxes[index], self.boxes[index], strict=False, same=True)
            pairs.append(index[found])
        for name, _, _, lower, upper in VIAS:
            cuts = np.flatnonzero(self.kinds == name)
            for metal in (lower, upper):
                index = np.flatnonzero(self.kinds == metal)
                found = pairs_touching(self.boxes[cuts], self.boxes[index], strict=True)
                pairs.append(np.column_stack([cuts[found[:, 0]], index[found[:, 1]]]))
        pairs = np.concatenate(pairs)

        # Confirm the pairs of shapes that are not both rectangles exactly
        loose = ~(self.rectangles[pairs[:, 0]] & self.rectangles[pairs[:, 1]])
        if loose.any():
            cut = np.isin(self.kinds[pairs[:, 0]], [name for name, *_ in VIAS])
            keep = np.ones(len(pairs), dtype=bool)
            for row in np.flatnonzero(loose):
                first, second = pairs[row]
                keep[row] = really_joined(self.shapes[first], self.shapes[second], strict=cut[row])
            pairs = pairs[keep]
        count = len(self.shapes)
        graph = scipy.sparse.coo_matrix((np.ones(len(pairs)), (pairs[:, 0], pairs[:, 1])), shape=(count, count))
        _, component = scipy.sparse.csgraph.connected_components(graph, directed=False)
        return component

    def shape_index(self, kind, polygon):
        """Index of the flattened shape drawn exactly as the polygon."""
        box = snapped(np.ravel(polygon.bounding_box()))
        found = np.flatnonzero((self.kinds == kind) & np.all(np.abs(self.boxes - box) < 1e-6, axis=1))
        if not len(found):
            raise WiringError(f"no {kind} shape at {box.tolist()} in {self.path}")
        return found[0]

    def port(self, net):
        """Kind and index of the unmerged shape under the port's label."""
        labels = [label for label in self.labels if label.text == net and label.texttype == LABEL_TEXTTYPE]
        if not labels:
            raise WiringError(f"port {net} has no label (text {net}, texttype {LABEL_TEXTTYPE}) in {self.path}")
        if len(labels) > 1:
            raise WiringError(f"port {net} has {len(labels)} labels, expected one")
        label = labels[0]
        kind = next((name for name, (layer, _), _ in METALS if layer == label.layer), None)
        if kind is None:
            raise WiringError(f"the label of port {net} is on layer {label.layer}, which is no metal")

        # Take the smallest shape under the label, which is the pin pad where outside wiring lands
        x, y = label.origin
        near = np.flatnonzero((self.kinds == kind) & (self.boxes[:, 0] <= x + 1e-6) & (self.boxes[:, 2] >= x - 1e-6)
                              & (self.boxes[:, 1] <= y + 1e-6) & (self.boxes[:, 3] >= y - 1e-6))
        under = [index for index in near if self.shapes[index].contain((x, y))]
        if not under:
            raise WiringError(f"the label of port {net} at ({x:g}, {y:g}) lies on no {kind} shape")
        return kind, min(under, key=lambda index: self.shapes[index].area()), len(under)

    def unit_net(self, unit, terminal):
        return self.component[self.shape_index("Metal1", unit[terminal])]

    def net_shapes(self, net):
        index = np.flatnonzero(self.component == net)
        return [(self.kinds[i], self.shapes[i]) for i in index]


# Mesh

def grid_lines(coordinates, step):
    """Every edge coordinate, with lines added so that no gap exceeds the step."""
    edges = np.unique(snapped(coordinates))
    gaps = np.diff(edges)
    counts = np.maximum(1, np.ceil(gaps / step - 1e-9)).astype(np.int64)
    first = np.repeat(np.cumsum(counts) - counts, counts)
    index = np.arange(counts.sum()) - first
    lines = np.repeat(edges[:-1], counts) + np.repeat(gaps / counts, counts) * index
    return np.append(lines, edges[-1])


class Mesh:
    """Resistor mesh of conductors on one grid, with terminals collapsed to one node each."""

    def __init__(self, shapes, terminals, step=STEP):
        started = time.time()
        shapes = list(shapes) + list(terminals)
        metals = [(METAL_INDEX[kind], polygon) for kind, polygon in shapes if kind in METAL_INDEX]
        if not metals:
            raise WiringError("the traced net has no metal")

        # Lay grid lines on every metal edge only. Cuts are spread over the cells they
        # overlap, since their own edges would crowd the grid under every via array.
        boxes = snapped(bounding_boxes([polygon for _, polygon in metals]))
        rectangles = [is_rectangle(polygon) for _, polygon in metals]
        corners = [polygon.points for (_, polygon), plain in zip(metals, rectangles) if not plain]
        xs = np.concatenate([boxes[:, 0], boxes[:, 2]] + [points[:, 0] for points in corners])
        ys = np.concatenate([boxes[:, 1], boxes[:, 3]] + [points[:, 1] for points in corners])
        self.xs, self.ys = grid_lines(xs, step), grid_lines(ys, step)
        self.columns, self.rows = len(self.xs) - 1, len(self.ys) - 1
        self.plane = self.columns * self.rows
        self.dx, self.dy = np.diff(self.xs), np.diff(self.ys)

        # Rasterise the metals
        cells = [self.cells(level, polygon, box, plain)
                 for (level, polygon), box, plain in zip(metals, boxes, rectangles)]
        present = np.unique(np.concatenate(cells))
        self.present = present
        count = len(present)

        # Join neighbours in each metal
        first, second, half_first, half_second, width, sheet = [], [], [], [], [], []
        column = present % self.columns
        row = (present // self.columns) % self.rows
        level = present // self.plane
        for along_x in (True, False):
            if along_x:
                candidate = column < self.columns - 1
                neighbour = present[candidate] + 1
            else:
                candidate = row < self.rows - 1
                neighbour = present[candidate] + self.columns
            position = np.minimum(np.searchsorted(present, neighbour), count - 1)
            found = present[position] == neighbour
            here = np.flatnonzero(candidate)[found]
            there = position[found]
            if along_x:
                half_first.append(self.dx[column[here]] / 2)
                half_second.append(self.dx[column[here] + 1] / 2)
                width.append(self.dy[row[here]])
            else:
                half_first.append(self.dy[row[here]] / 2)
                half_second.append(self.dy[row[here] + 1] / 2)
                width.append(self.dx[column[here]])
            first.append(here)
            second.append(there)
            sheet.append(SHEET[level[here]])
        first, second = np.concatenate(first), np.concatenate(second)
        half_first, half_second = np.concatenate(half_first), np.concatenate(half_second)
        width, sheet = np.concatenate(width), np.concatenate(sheet)

        # Collapse each terminal into one node
        node = np.arange(count)
        self.terminals = []
        for number, (kind, polygon) in enumerate(terminals):
            box = snapped(np.ravel(polygon.bounding_box()))
            inside = np.searchsorted(present, self.cells(METAL_INDEX[kind], polygon, box, is_rectangle(polygon)))
            if np.any(node[inside] >= count):
                raise WiringError(f"terminal {number} overlaps another terminal")
            node[inside] = count + number
            self.terminals.append(count + number)

        # Let a terminal's side of a joint count no length, since the terminal is one node
        half_first = np.where(node[first] >= count, 0.0, half_first)
        half_second = np.where(node[second] >= count, 0.0, half_second)
        same = node[first] == node[second]
        if np.any((half_first + half_second == 0) & ~same):
            raise WiringError("two terminals touch each other")
        conductance = width[~same] / (sheet[~same] * (half_first[~same] + half_second[~same]))
        first, second = node[first[~same]], node[second[~same]]

        # Join the metals through each cut
        cut_first, cut_second, cut_conductance = self.cuts(shapes, present, node)
        apart = cut_first != cut_second
        first = np.concatenate([first, cut_first[apart]])
        second = np.concatenate([second, cut_second[apart]])
        conductance = np.concatenate([conductance, cut_conductance[apart]])

        # Number the nodes that remain
        size = count + len(terminals)
        used = np.zeros(size, dtype=bool)
        used[first] = used[second] = True
        used[self.terminals] = True
        renumber = np.cumsum(used) - 1
        self.terminals = renumber[self.terminals]
        first, second = renumber[first], renumber[second]
        nodes = int(used.sum())
        rows = np.concatenate([first, second, first, second])
        columns = np.concatenate([second, first, first, second])
        values = np.concatenate([-conductance, -conductance, conductance, conductance])
        self.matrix = scipy.sparse.coo_matrix((values, (rows, columns)), shape=(nodes, nodes)).tocsr()
        self.nodes = nodes
        self.time = time.time() - started

    def cells(self, level, polygon, box, rectangle):
        """Flat numbers of the cells of one metal whose centres lie in the polygon."""
        left, bottom, right, top = box
        columns = np.arange(np.searchsorted(self.xs, left - 1e-6), np.searchsorted(self.xs, right - 1e-6))
        rows = np.arange(np.searchsorted(self.ys, bottom - 1e-6), np.searchsorted(self.ys, top - 1e-6))
        flat = (rows[:, None] * self.columns + columns[None, :]).ravel()
        if not rectangle and len(flat):
            column, row = flat % self.columns, flat // self.columns
            centres = np.column_stack([(self.xs[column] + self.xs[column + 1]) / 2,
                                       (self.ys[row] + self.ys[row + 1]) / 2])
            flat = flat[np.array(gdstk.inside(centres, [polygon]), dtype=bool)]
        return level * self.plane + flat

    def cuts(self, shapes, present, node):
        """Node pairs and conductances of the via cuts, each cut spread over the cells it overlaps.

        A cut drawn twice counts once. A cut that is not a rectangle counts by its bounding box.
        """
        count = len(present)
        first, second, conductance = [np.zeros(0, dtype=np.int64)], [np.zeros(0, dtype=np.int64)], [np.zeros(0)]
        vias = {name: (resistance, METAL_INDEX[lower], METAL_INDEX[upper])
                for name, _, resistance, lower, upper in VIAS}
        seen = set()
        for kind, polygon in shapes:
            if kind not in vias:
                continue
            box = tuple(snapped(np.ravel(polygon.bounding_box())).tolist())
            if (kind, box) in seen:
                continue
            seen.add((kind, box))
            resistance, lower, upper = vias[kind]
            left, bottom, right, top = box

            # Find the overlap of the cut with each cell under it
            columns = np.arange(max(np.searchsorted(self.xs, left, "right") - 1, 0),
                                min(np.searchsorted(self.xs, right, "left"), self.columns))
            rows = np.arange(max(np.searchsorted(self.ys, bottom, "right") - 1, 0),
                             min(np.searchsorted(self.ys, top, "left"), self.rows))
            across = np.clip(np.minimum(right, self.xs[columns + 1]) - np.maximum(left, self.xs[columns]), 0, None)
            up = np.clip(np.minimum(top, self.ys[rows + 1]) - np.maximum(bottom, self.ys[rows]), 0, None)
            share = (up[:, None] * across[None, :]).ravel() / ((right - left) * (top - bottom)) / resistance
            flat = (rows[:, None] * self.columns + columns[None, :]).ravel()
            below, above = lower * self.plane + flat, upper * self.plane + flat
            low = np.minimum(np.searchsorted(present, below), count - 1)
            high = np.minimum(np.searchsorted(present, above), count - 1)
            both = (present[low] == below) & (present[high] == above) & (share > 0)
            first.append(node[low[both]])
            second.append(node[high[both]])
            conductance.append(share[both])
        return np.concatenate(first), np.concatenate(second), np.concatenate(conductance)

    def solve(self, injected, reference):
        """Node voltages for currents into the terminals, one terminal held at 0 V."""
        return self.solve_each([injected], reference)[0]

    def solve_each(self, injections, reference):
        """Terminal voltages for each set of terminal currents, on one factorisation."""
        ground = self.terminals[reference]
        _, component = scipy.sparse.csgraph.connected_components(self.matrix, directed=False)
        for injected in injections:
            for number in injected:
                if component[self.terminals[number]] != component[ground]:
                    raise WiringError(f"terminal {number} is not joined to the reference in the mesh")

        # Keep the reference's island, since floating islands leave the matrix singular
        keep = np.flatnonzero((component == component[ground]) & (np.arange(self.nodes) != ground))
        position = np.full(self.nodes, -1)
        position[keep] = np.arange(len(keep))
        currents = np.zeros((len(keep), len(injections)))
        for column, injected in enumerate(injections):
            for number, current in injected.items():
                if number != reference:
                    currents[position[self.terminals[number]], column] += current

        # Order for a symmetric matrix, which fills in far less than the default
        factor = scipy.sparse.linalg.splu(self.matrix[keep][:, keep].tocsc(), permc_spec="MMD_AT_PLUS_A",
                                          options={"SymmetricMode": True})
        voltages = np.zeros((self.nodes, len(injections)))
        voltages[keep] = factor.solve(currents)
        return voltages[self.terminals].T


def path_resistance(shapes, port, terminals, step=STEP):
    """Mean terminal voltage over the total current, equal currents in and all out at the port."""
    mesh = Mesh(shapes, [port] + list(terminals), step)
    share = 1.0 / len(terminals)
    voltages = mesh.solve({number: share for number in range(1, len(terminals) + 1)}, reference=0)
    return float(np.mean(voltages[1:])), mesh


def differential_resistance(shapes, positive, negative, step=STEP):
    """Difference of the two groups' mean voltages for 1 A in equally at one and out equally at the other."""
    mesh = Mesh(shapes, list(positive) + list(negative), step)
    injected = {number: 1.0 / len(positive) for number in range(len(positive))}
    injected |= {len(positive) + number: -1.0 / len(negative) for number in range(len(negative))}
    voltages = mesh.solve(injected, reference=len(positive))
    return float(np.mean(voltages[:len(positive)]) - np.mean(voltages[len(positive):])), mesh


def star_resistances(shapes, port, hub, groups, step=STEP):
    """Resistance from the hub group to each other group and to the port, on one mesh.

    Each figure is the difference of the hub's and the group's mean terminal voltages
    for 1 A in equally at every hub terminal and out equally at every group terminal.
    The star leaves out what two outer groups share beyond the hub, so the path between
    them is only roughly the sum of their two figures.
    """
    terminals, numbers = [port] + list(hub), {}
    for name, members in groups.items():
        numbers[name] = range(len(terminals), len(terminals) + len(members))
        terminals += list(members)
    mesh = Mesh(shapes, terminals, step)
    hub_numbers = range(1, len(hub) + 1)
    injections = []
    for name in groups:
        injected = {number: 1.0 / len(hub) for number in hub_numbers}
        injections.append(injected | {number: -1.0 / len(numbers[name]) for number in numbers[name]})
    injections.append({number: 1.0 / len(hub) for number in hub_numbers})
    voltages = mesh.solve_each(injections, reference=0)
    figures = {}
    for row, name in enumerate(groups):
        figures[name] = float(np.mean(voltages[row][hub_numbers]) - np.mean(voltages[row][numbers[name]]))
    figures["port"] = float(np.mean(voltages[-1][hub_numbers]))
    return figures, mesh


# Figures of the core

def reached_units(layout, net):
    """Port shape and the units whose bases the port's net reaches."""
    kind, index, under = layout.port(net)
    traced = layout.component[index]
    units = [unit for unit in layout.units if layout.unit_net(unit, "base") == traced]
    (left, bottom), (right, top) = layout.shapes[index].bounding_box()
    among = f", the smallest of {under} under the label" if under > 1 else ""
    print(f"port {net}: {kind} shape ({left:g}, {bottom:g}) to ({right:g}, {top:g}){among}, "
          f"{np.sum(layout.component == traced)} shapes traced, {len(units)} unit bases reached")
    if not units:
        raise WiringError(f"port {net} reaches no {UNIT_CELL} base")
    return (kind, layout.shapes[index]), units


def emitter_groups(layout, units):
    """Units grouped by emitter net, largest group first."""
    groups = {}
    for unit in units:
        groups.setdefault(layout.unit_net(unit, "emitter"), []).append(unit)
    return sorted(groups.items(), key=lambda item: -len(item[1]))


def checked(name, solve, step):
    """Figure at the step, checked against the same figure on cells twice as large.

    A solve that gives several figures by name has each of them checked.
    """
    started = time.time()
    resistance, mesh = solve(step)
    coarse, _ = solve(2 * step)
    single = not isinstance(resistance, dict)
    if single:
        resistance, coarse = {name: resistance}, {name: coarse}
    for label, value in resistance.items():
        if not value > 0:
            raise WiringError(f"{label} comes out at {value:.3g} ohm, so the traced metal does not join its terminals")
        change = 100.0 * abs(coarse[label] - value) / value
        print(f"{label}: {mesh.nodes} nodes, {value:.4f} ohm, {change:.2f}% apart on {2 * step:g} um cells")
        if change > MESH_TOLERANCE:
            raise WiringError(f"{label} moves by {change:.1f}% between {step:g} and {2 * step:g} um cells, "
                              f"more than {MESH_TOLERANCE:g}%, so give a smaller --step")
    print(f"{name}: solved in {time.time() - started:.1f} s")
    return resistance[name] if single else resistance


def input_path(layout, net, port, units, step):
    shapes = layout.net_shapes(layout.component[layout.shape_index(*port)])
    bases = [("Metal1", unit["base"]) for unit in units]
    return checked(f"input path {net} to {len(units)} bases",
                   lambda size: path_resistance(shapes, port, bases, size), step)


def emitter_path(layout, name, positive, negative, step):
    shapes = layout.net_shapes(layout.unit_net(positive[0], "emitter"))
    positive = [("Metal1", unit["emitter"]) for unit in positive]
    negative = [("Metal1", unit["emitter"]) for unit in negative]
    return checked(f"emitter path {name}, {len(positive)} emitters a side",
                   lambda size: differential_resistance(shapes, positive, negative, size), step)


def load_groups(layout, net):
    """Port shape and the units with a collector, emitter or base on the port's net."""
    kind, index, under = layout.port(net)
    traced = layout.component[index]
    groups = {terminal: [unit for unit in layout.units if layout.unit_net(unit, terminal) == traced]
              for terminal in LOAD_GROUPS}
    (left, bottom), (right, top) = layout.shapes[index].bounding_box()
    among = f", the smallest of {under} under the label" if under > 1 else ""
    found = ", ".join(f"{len(units)} {LOAD_GROUPS[terminal]}" for terminal, units in groups.items())
    print(f"load net {net}: {kind} shape ({left:g}, {bottom:g}) to ({right:g}, {top:g}){among}, "
          f"{np.sum(layout.component == traced)} shapes traced, {found}")
    for terminal in ("collector", "emitter"):
        if not groups[terminal]:
            raise WiringError(f"port {net} reaches no {UNIT_CELL} {terminal}")
    return (kind, layout.shapes[index]), groups


def load_path(layout, net, port, groups, step):
    """Star figures of a load net, from its collectors to its diodes, its bases and its port."""
    shapes = layout.net_shapes(layout.component[layout.shape_index(*port)])
    hub = [("Metal1", unit["collector"]) for unit in groups["collector"]]
    others = {LOAD_GROUPS[terminal]: [("Metal1", unit[terminal]) for unit in groups[terminal]]
              for terminal in ("emitter", "base") if groups[terminal]}
    labels = {name: f"load net {net}, {len(hub)} collectors to {len(members)} {name}"
              for name, members in others.items()}
    labels["port"] = f"load net {net}, {len(hub)} collectors to the port"

    def solve(size):
        figures, mesh = star_resistances(shapes, port, hub, others, size)
        return {labels[name]: value for name, value in figures.items()}, mesh

    figures = checked(f"load net {net}", solve, step)
    return {name: figures[label] for name, label in labels.items()}


def same_count(name, first, second):
    if len(first) != len(second):
        raise WiringError(f"{name} has {len(first)} units on one side and {len(second)} on the other")


def joined(layout, ports, first, second):
    if layout.component[layout.shape_index(*ports[first])] == layout.component[layout.shape_index(*ports[second])]:
        raise WiringError(f"ports {first} and {second} are joined in the drawn metal")


def core_figures(gds, cell, step=STEP):
    """Input paths, emitter paths of S1 and S2 and the load nets' stars in ohm, with the unit counts."""
    layout = Layout(gds, cell)

    # Input path and S1
    ports, s1 = {}, {}
    for net in ("inp", "inn"):
        ports[net], s1[net] = reached_units(layout, net)
    joined(layout, ports, "inp", "inn")
    same_count("S1", s1["inp"], s1["inn"])
    nets = {layout.unit_net(unit, "emitter") for unit in s1["inp"] + s1["inn"]}
    if len(nets) != 1:
        raise WiringError(f"the S1 units reached from inp and inn sit on {len(nets)} emitter nets, expected one")

    # S2, the larger emitter group under ap and an
    s2 = {}
    for net in ("ap", "an"):
        ports[net], units = reached_units(layout, net)
        groups = emitter_groups(layout, units)
        if len(groups) > 1 and len(groups[0][1]) == len(groups[1][1]):
            raise WiringError(f"the units under {net} split into emitter groups of equal size, so S2 is ambiguous")
        s2[net] = groups[0]
        print(f"port {net}: emitter groups of {', '.join(str(len(group)) for _, group in groups)} units, "
              f"S2 is the group of {len(groups[0][1])}")
    joined(layout, ports, "ap", "an")
    if s2["ap"][0] != s2["an"][0]:
        raise WiringError("the largest emitter groups under ap and an are on different nets")
    same_count("S2", s2["ap"][1], s2["an"][1])

    figures = {
        "input_wiring_inp_ohm": input_path(layout, "inp", ports["inp"], s1["inp"], step),
        "input_wiring_inn_ohm": input_path(layout, "inn", ports["inn"], s1["inn"], step),
        "emitter_wiring_s1_ohm": emitter_path(layout, "S1", s1["inp"], s1["inn"], step),
        "emitter_wiring_s2_ohm": emitter_path(layout, "S2", s2["ap"][1], s2["an"][1], step),
    }
    counts = {"s1": len(s1["inp"]), "s2": len(s2["ap"][1])}

    # Load nets, each driven by the pair whose other input the opposite port reaches
    drivers = {"ap": ("S1", s1["inn"]), "an": ("S1", s1["inp"]), "outp": ("S2", s2["an"][1]),
               "outn": ("S2", s2["ap"][1])}
    loads = {}
    for net, (pair, units) in drivers.items():
        ports[net], loads[net] = load_groups(layout, net)
        if {id(unit) for unit in loads[net]["collector"]} != {id(unit) for unit in units}:
            raise WiringError(f"the {len(loads[net]['collector'])} collectors on {net} are not the {len(units)} "
                              f"{pair} units that drive it")
    joined(layout, ports, "outp", "outn")
    for first, second in (("ap", "an"), ("outp", "outn")):
        for terminal, name in LOAD_GROUPS.items():
            same_count(f"the {name} group of {first} and {second}", loads[first][terminal], loads[second][terminal])

    for net in LOAD_NETS:
        for name, value in load_path(layout, net, ports[net], loads[net], step).items():
            figures[f"load_wiring_{net}_{name}_ohm"] = value
        for terminal in LOAD_GROUPS:
            counts[(terminal, net)] = len(loads[net][terminal])
    return figures, counts


# Netlist

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def read_netlist(path):
    """Logical lines of a netlist, each as (first physical line number, text), continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no netlist at {path}")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        if raw.lstrip().startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*"):
                raise WiringError(f"{path} line {number}: continuation with no element before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw.lstrip()[1:].strip())
        else:
            lines.append((number, raw.rstrip()))
    return lines


def parse_element(path, number, text):
    """Kind and fields of one logical line, refusing what this script does not know."""
    words = text.split()
    if not words or words[0].startswith("*"):
        return "comment", words
    head = words[0].lower()
    if head in (".subckt", ".ends", ".end"):
        return head, words
    if head[0] in "cr":
        if len(words) < 4 or spice_number(words[3]) is None or any("=" not in word for word in words[4:]):
            raise WiringError(f"{path} line {number}: cannot parse {text.strip()!r}")
        return head[0], words
    if head[0] == "x":
        plain = [word for word in words if "=" not in word]
        if len(plain) < 3 or any("=" not in word for word in words[len(plain):]):
            raise WiringError(f"{path} line {number}: cannot parse {text.strip()!r}")
        return "x", words
    raise WiringError(f"{path} line {number}: cannot parse {text.strip()!r}")


def unit_nodes(words):
    """Collector, base and emitter of an npn13G2 instance, or None for other instances."""
    plain = [word for word in words if "=" not in word]
    if plain[-1].lower() != UNIT_MODEL:
        return None
    if len(plain) != 6:
        raise WiringError(f"npn13G2 instance {words[0]} has {len(plain) - 2} nodes, expected four")
    return plain[1:4]


def pair_capacitances(path):
    """Total capacitance of each pair net in F, to every other net and ground."""
    totals = {}
    for number, text in read_netlist(path):
        kind, words = parse_element(path, number, text)
        if kind == "c":
            value = spice_number(words[3])
            for net in {words[1], words[2]}:
                totals[net] = totals.get(net, 0.0) + value
    missing = [net for pair in PAIRS for net in pair if net not in totals]
    if missing:
        raise WiringError(f"{path} has no capacitance on {', '.join(missing)}")
    return {net: totals[net] for pair in PAIRS for net in pair}


def capacitance_figures(path):
    totals = pair_capacitances(path)
    figures = {}
    largest = 0.0
    for first, second in PAIRS:
        figures[f"capacitance_{first}_ff"] = totals[first] * 1e15
        figures[f"capacitance_{second}_ff"] = totals[second] * 1e15
        mismatch = 100.0 * abs(totals[first] - totals[second]) / max(totals[first], totals[second])
        figures[f"capacitance_mismatch_{first}_{second}_pct"] = mismatch
        largest = max(largest, mismatch)
    figures["capacitance_mismatch_largest_pct"] = largest
    return figures


def moved_unit(nodes):
    """Collector, base and emitter of a unit after every move, and the moves made."""
    collector, base, emitter = nodes
    terminals = {"collector": collector, "base": base, "emitter": emitter}
    moves = []

    # Move the S1 and S2 units onto their input and emitter wiring
    if (base, emitter) in PAIR_MOVES:
        pair_base, pair_emitter = PAIR_MOVES[(base, emitter)]
        terminals["base"] = pair_base or base
        terminals["emitter"] = pair_emitter
        moves.append((base, emitter))

    # Move every terminal on a load net to its group's node
    for terminal, net in zip(("collector", "base", "emitter"), nodes):
        if net in LOAD_NETS:
            terminals[terminal] = f"{net}_{LOAD_GROUPS[terminal]}"
            moves.append((terminal, net))
    return [terminals["collector"], terminals["base"], terminals["emitter"]], moves


def wiring_resistors(figures):
    """Name, nodes and value of every wiring resistor."""
    half_s1 = figures["emitter_wiring_s1_ohm"] / 2
    half_s2 = figures["emitter_wiring_s2_ohm"] / 2
    resistors = [
        ("Rwiring_inp", "inp", "inp_bases", figures["input_wiring_inp_ohm"]),
        ("Rwiring_inn", "inn", "inn_bases", figures["input_wiring_inn_ohm"]),
        ("Rwiring_e1_p", "e1_p", S1_EMITTER, half_s1),
        ("Rwiring_e1_n", "e1_n", S1_EMITTER, half_s1),
        ("Rwiring_e2_p", "e2_p", S2_EMITTER, half_s2),
        ("Rwiring_e2_n", "e2_n", S2_EMITTER, half_s2),
    ]
    for net in LOAD_NETS:
        for name in ("diodes", "bases"):
            if f"load_wiring_{net}_{name}_ohm" in figures:
                resistors.append((f"Rwiring_{net}_{name}", f"{net}_collectors", f"{net}_{name}",
                                  figures[f"load_wiring_{net}_{name}_ohm"]))
        resistors.append((f"Rwiring_{net}_port", f"{net}_collectors", net, figures[f"load_wiring_{net}_port_ohm"]))
    return resistors


def rewrite(path, out, figures, counts, gds):
    """Write the netlist with the wiring resistors and the units moved onto them."""
    lines = read_netlist(path)

    # Move each unit by its terminals
    moved = {key: 0 for key in PAIR_MOVES}
    moved |= {(terminal, net): 0 for net in LOAD_NETS for terminal in LOAD_GROUPS}
    written, ends, units = [], None, 0
    for number, text in lines:
        kind, words = parse_element(path, number, text)
        if kind in ("c", "r", "x") and WIRING_NODES.keys() & set(words[1:]):
            raise WiringError(f"{path} line {number}: the netlist already holds wiring nodes")
        if kind == ".ends" and ends is None:
            ends = len(written)
        if kind == "x":
            nodes = unit_nodes(words)
            if nodes:
                terminals, moves = moved_unit(nodes)
                if moves:
                    words = [words[0], *terminals] + words[4:]
                    text = " ".join(words)
                    units += 1
                for key in moves:
                    moved[key] += 1
        written.append(text)
    if ends is None:
        raise WiringError(f"{path} has no .ends, so the resistors have no subcircuit to go in")

    # Check the moved units against the units traced in the GDS
    for base, emitter in PAIR_MOVES:
        count = counts["s1" if emitter == S1_EMITTER else "s2"]
        if moved[(base, emitter)] != count:
            raise WiringError(f"{path} has {moved[(base, emitter)]} npn13G2 units with base {base} and emitter "
                              f"{emitter}, the GDS {count}")
    for net in LOAD_NETS:
        for terminal in LOAD_GROUPS:
            if moved[(terminal, net)] != counts[(terminal, net)]:
                raise WiringError(f"{path} has {moved[(terminal, net)]} npn13G2 units with the {terminal} on {net}, "
                                  f"the GDS {counts[(terminal, net)]}")

    resistors = [f"{name} {first} {second} {value:.6g} tc1={TEMPERATURE_COEFFICIENT:g}"
                 for name, first, second, value in wiring_resistors(figures)]
    header = [
        f"* Wiring resistors generated by tools/core_wiring.py from the drawn GDS {gds}",
        f"* Input path inp to its {counts['s1']} S1 bases {figures['input_wiring_inp_ohm']:.4f} ohm, "
        f"inn {figures['input_wiring_inn_ohm']:.4f} ohm",
        f"* S1 emitters {figures['emitter_wiring_s1_ohm']:.4f} ohm between the sides, half from e1_p and half from e1_n to e1",
        f"* S2 emitters {figures['emitter_wiring_s2_ohm']:.4f} ohm between the sides, half from e2_p and half from e2_n to e2",
    ]
    for net in LOAD_NETS:
        parts = [f"{figures[f'load_wiring_{net}_diodes_ohm']:.4f} ohm to its {counts[('emitter', net)]} diodes"]
        if f"load_wiring_{net}_bases_ohm" in figures:
            parts.append(f"{figures[f'load_wiring_{net}_bases_ohm']:.4f} ohm to its {counts[('base', net)]} bases")
        parts.append(f"{figures[f'load_wiring_{net}_port_ohm']:.4f} ohm to the port")
        header.append(f"* Load net {net} from its {counts[('collector', net)]} collectors at {net}_collectors, "
                      + ", ".join(parts))
    header.append(f"* Each at 27 C, rising by {TEMPERATURE_COEFFICIENT * 1e6:.0f} ppm/K")
    start = 1 if written and written[0].lstrip().startswith("*") else 0
    text = written[:start] + header + written[start:ends] + resistors + written[ends:]
    out = Path(out)
    temporary = out.with_name(out.name + ".wiring")
    temporary.write_text("\n".join(text) + "\n")
    os.replace(temporary, out)
    print(f"wrote {out} with {len(resistors)} wiring resistors, {units} units moved")


# Main

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["report", "rewrite"],
                        help="report prints the figures, rewrite also puts the resistors into the netlist")
    parser.add_argument("gds", help="drawn GDS of the core")
    parser.add_argument("netlist", help="extracted netlist of the core")
    parser.add_argument("--cell", default="gain_core", help="top cell")
    parser.add_argument("--out", help="netlist to write, by default the one read")
    parser.add_argument("--step", type=float, default=STEP, help="largest mesh cell edge in um")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        figures, counts = core_figures(args.gds, args.cell, args.step)
        capacitances = capacitance_figures(args.netlist)
        if args.command == "rewrite":
            rewrite(args.netlist, args.out or args.netlist, figures, counts, args.gds)
    except WiringError as error:
        print(f"core_wiring: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    print_figures(capacitances)
    print(f"core wiring done in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
