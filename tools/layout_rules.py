"""Layout latch-up and wide-line spacing checks"""

import argparse
import os
import sys

# Hold numpy's BLAS to one thread before it loads, since its pool spins on every core
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import gdstk  # noqa: E402
import numpy as np  # noqa: E402
from gds_input import read_gds  # noqa: E402

# LU.b layers, after nactiv, pactiv, pwell, ptap and nact_fet in ihp-sg13g2.drc
# N+ area is Activ not pSD or nSD.block, a tie is Activ and pSD, both outside NWell and PWell.block
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# Metal layers of M1.e, M1.f, Mn.e, Mn.f and TM2.bR in the beol decks
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)

METAL_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4",
               METAL5: "Metal5", TOPMETAL2: "TopMetal2"}

LATCHUP_DISTANCE = 20.0

# Wide-line spacing as rule, layer, width above, run above and space
SPACING_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    SPACING_RULES += [(f"M{number}.e", layer, 0.39, 1.0, 0.24), (f"M{number}.f", layer, 10.0, 10.0, 0.6)]
SPACING_RULES.append(("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))

# Half of the 1 nm grid, the margin of every comparison
EPSILON = 0.0005

# Arc tolerance of gdstk's round offsets, about 600 points a circle at 20 um
ROUND_TOLERANCE = 0.1


class RuleError(Exception):
    pass


# Input

def read_layers(path, top):
    """Flat polygons of the top cell, by layer and datatype."""
    library = read_gds(path, RuleError)

    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise RuleError(f"{path} has no cell {top}")
    layers = {}
    for polygon in cells[top].get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return layers


def merged(layers, *keys):
    return gdstk.boolean([polygon for key in keys for polygon in layers.get(key, [])], [], "or")


# Latch-up

def substrate_ties(layers):
    """Contacted p+ active outside NWell and PWell block."""
    wells = layers.get(NWELL, []) + layers.get(PWELL_BLOCK, [])
    pplus = gdstk.boolean(layers.get(ACTIV, []), layers.get(PSD, []), "and")
    contacts = layers.get(CONT, [])
    boxes = np.array([contact.bounding_box() for contact in contacts]).reshape(-1, 4)

    # Keep ties that hold a contact. The deck's ptap takes any p+ active,
    # but one without a contact ties nothing.
    ties = []
    for tie in gdstk.boolean(pplus, wells, "not"):
        (left, bottom), (right, top) = tie.bounding_box()
        near = np.flatnonzero((boxes[:, 0] < right) & (boxes[:, 2] > left)
                              & (boxes[:, 1] < top) & (boxes[:, 3] > bottom))
        if near.size and gdstk.boolean(tie, [contacts[i] for i in near], "and"):
            ties.append(tie)
    return ties


def uncovered(area, ties, distance):
    grown = gdstk.offset(ties, distance, join="round", tolerance=ROUND_TOLERANCE)
    return gdstk.boolean(area, grown, "not")


def check_latchup(layers):
    """Print LU.b and return its violation count."""
    wells = layers.get(NWELL, []) + layers.get(PWELL_BLOCK, [])
    blocks = layers.get(PSD, []) + layers.get(NSD_BLOCK, []) + wells
    nplus = gdstk.boolean(layers.get(ACTIV, []), blocks, "not")
    ties = substrate_ties(layers)
    found = f"LU.b: {len(nplus)} N+ areas outside NWell, {len(ties)} substrate ties"
    if not nplus:
        print(f"{found}, 0 violations")
        return 0
    if not ties:
        print(f"{found}, {len(nplus)} violations, no substrate tie at all")
        return len(nplus)

    # Grow the ties by half a grid step more, which covers the arcs' flats
    violations = len(uncovered(nplus, ties, LATCHUP_DISTANCE + EPSILON))

    # Double the growth until it covers every N+ point, then bisect
    low, high = 0.0, LATCHUP_DISTANCE
    while uncovered(nplus, ties, high):
        low, high = high, 2 * high
    while high - low > 0.001:
        middle = (low + high) / 2
        if uncovered(nplus, ties, middle):
            low = middle
        else:
            high = middle
    print(f"{found}, {violations} violations, farthest N+ point {high:.3f} um from a tie "
          f"(limit {LATCHUP_DISTANCE:g} um)")
    return violations


# Wide-line spacing

def edges(polygons, owners):
    """Start, end and owner of every edge, counterclockwise, keyhole seams dropped."""
    starts, ends, owned = [], [], []
    for polygon, owner in zip(polygons, owners):
        points = polygon.points
        following = np.roll(points, -1, axis=0)
        if np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]) < 0:
            points = points[::-1]
            following = np.roll(points, -1, axis=0)
        starts.append(points)
        ends.append(following)
        owned.append(np.full(len(points), owner))
    if not starts:
        return np.zeros((0, 2)), np.zeros((0, 2)), np.zeros(0, dtype=int)
    start = np.concatenate(starts)
    end = np.concatenate(ends)

    # Drop zero-length edges and seams, which gdstk draws as an edge and its reverse
    keys = [tuple(row) for row in np.rint(np.hstack([start, end]) * 1000).astype(np.int64)]
    present = set(keys)
    keep = [(x1, y1, x0, y0) not in present and (x0, y0) != (x1, y1) for x0, y0, x1, y1 in keys]
    return start[keep], end[keep], np.concatenate(owned)[keep]


def directions(start, end):
    """Whole-degree direction of each edge, which groups parallel edges drawn on the grid."""
    angle = np.degrees(np.arctan2(end[:, 1] - start[:, 1], end[:, 0] - start[:, 0]))
    return np.rint(angle).astype(int) % 360


def facing_pairs(wide, owners, metal, run_limit, space_limit):
    """Closest space and its run, and a marker of each space under the limit, over runs above the limit.

    Only parallel edges face each other, which covers Manhattan and 45 degree wiring. Shapes
    between two facing edges do not shield them, which errs on the strict side.
    """
    wide_start, wide_end, wide_owner = edges(wide, owners)
    metal_start, metal_end, metal_owner = edges(metal, range(len(metal)))
    wide_direction = directions(wide_start, wide_end)
    metal_direction = directions(metal_start, metal_end)
    closest = (np.inf, 0.0)
    markers = []
    for degrees in np.unique(wide_direction):
        angle = np.radians(degrees)
        tangent = np.array([np.cos(angle), np.sin(angle)])
        normal = np.array([tangent[1], -tangent[0]])

        # Turn both sets into the frame of the wide edges, whose outer side is up
        ahead = wide_start[wide_direction == degrees]
        behind = wide_end[wide_direction == degrees]
        owner = wide_owner[wide_direction == degrees]
        back = metal_direction == (degrees + 180) % 360
        line = metal_owner[back]
        wide_low, wide_high = ahead @ tangent, behind @ tangent
        wide_height = np.maximum(ahead @ normal, behind @ normal)
        metal_low, metal_high = metal_end[back] @ tangent, metal_start[back] @ tangent
        metal_height = np.minimum(metal_end[back] @ normal, metal_start[back] @ normal)

        # Compare in blocks of wide edges to bound the memory
        for first in range(0, len(wide_low), 256):
            block = slice(first, first + 256)
            space = metal_height[None, :] - wide_height[block, None]
            low = np.maximum(wide_low[block, None], metal_low[None, :])
            high = np.minimum(wide_high[block, None], metal_high[None, :])
            other = owner[block, None] != line[None, :]
            facing = other & (space > EPSILON) & (high - low > run_limit + EPSILON)
            if not facing.any():
                continue
            row, column = np.unravel_index(np.argmin(np.where(facing, space, np.inf)), space.shape)
            if space[row, column] < closest[0]:
                closest = (space[row, column], high[row, column] - low[row, column])

            # Mark each space under the limit between the two edges
            rows, columns = np.nonzero(facing & (space < space_limit - EPSILON))
            for row, column in zip(rows, columns):
                gap, left, right = space[row, column], low[row, column], high[row, column]
                base = wide_height[first + row]
                markers.append(gdstk.Polygon([
                    tangent * left + normal * base, tangent * right + normal * base,
                    tangent * right + normal * (base + gap), tangent * left + normal * (base + gap)]))
    return closest, markers


def check_spacing(layers, rule, layer, width, run, space):
    """Print one wide-line spacing rule and return its violation count."""
    if layer not in layers:
        print(f"{rule}: no {METAL_NAMES[layer]} shapes, not judged")
        return 0
    metal = merged(layers, layer)

    # Size each line down and up by half the width, as the deck does, so a line of exactly
    # the width is not wide. Leave inductors out of wide TopMetal2, as TM2.bR does.
    wide, owners = [], []
    for index, line in enumerate(metal):
        drawn = [line]
        if layer == TOPMETAL2:
            drawn = gdstk.boolean(line, layers.get(IND, []), "not")
        parts = gdstk.offset(gdstk.offset(drawn, -width / 2, join="miter"), width / 2, join="miter")
        wide += parts
        owners += [index] * len(parts)

    # Judge the space from each wide part to other lines where the projections of the facing
    # edges overlap by more than the run. Notches within one line are left to the plain space
    # rule, as in the deck.
    (gap, length), markers = facing_pairs(wide, owners, metal, run, space)
    violations = len(gdstk.boolean(markers, [], "or"))
    found = f"{rule}: {len(wide)} {METAL_NAMES[layer]} parts wider than {width:g} um, {violations} violations"
    limit = f"(limit {space:g} um over a run above {run:g} um)"
    if np.isinf(gap):
        print(f"{found}, no neighbour over the run {limit}")
    else:
        print(f"{found}, closest {gap:.3f} um over a run of {length:.3f} um {limit}")
    return violations


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("top", help="top cell")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.gds}, cell {args.top}")
        layers = read_layers(args.gds, args.top)
        print(f"flattened {sum(len(shapes) for shapes in layers.values())} polygons on {len(layers)} layers")
        if ACTIV not in layers:
            raise RuleError(f"cell {args.top} has no Activ {ACTIV[0]}/{ACTIV[1]}")
        if not any(layer in layers for layer in METAL_NAMES):
            raise RuleError(f"cell {args.top} has no metal of {', '.join(METAL_NAMES.values())}")

        violations = check_latchup(layers)
        for rule in SPACING_RULES:
            violations += check_spacing(layers, *rule)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    if violations:
        print(f"layout rules FAIL, {violations} violations")
        return 1
    print("layout rules PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
