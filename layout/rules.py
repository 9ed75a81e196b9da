#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

# LAYERS
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
# Layers follow the derivations of the SG13G2 layout rules, section on special layer configuration,
# and the distances are the specification's numbers, which agree with the rule tables.
LU_B_REACH = 20.0


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


SPACE_RULES = (
    SpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(SpaceRule("Mn.e", f"Metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)),
    *(SpaceRule("Mn.f", f"Metal{level}", 10.0, 10.0, 0.6) for level in range(2, 6)),
    SpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)

# The tie search stops at half a grid step, so an area exactly at the limit passes.
RESOLUTION_DBU = 0.5


class RuleError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    layer: str
    x: float
    y: float
    text: str

    def __str__(self):
        return f"{self.rule} {self.layer} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


# LAYOUT

class Flat:
    """Merged, flattened shapes of one cell, by GDS layer and datatype."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self._cache = {}

    def region(self, layer):
        if layer not in self._cache:
            index = self.layout.find_layer(*layer)
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self._cache[layer] = region.merged()
        return self._cache[layer]

    def dbu_of(self, microns):
        return int(round(microns / self.dbu))


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"{path}: cannot read the layout ({error})") from None

    # Cell choice
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
        return Flat(layout, cell)
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: the layout has no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path}: more than one top cell ({names}), choose one with --cell")
    return Flat(layout, tops[0])


# DERIVED LAYERS

def nplus_active(flat):
    activ = flat.region(ACTIV)
    implant = flat.region(PSD) + flat.region(NSD_BLOCK)
    return ((activ - implant) + (activ & flat.region(NSD))).merged()


def pplus_active(flat):
    return flat.region(ACTIV) & flat.region(PSD)


def in_pwell(flat, region):
    outside_wells = region - (flat.region(NWELL) + flat.region(PWELL_BLOCK))
    return (outside_wells + (region & flat.region(PWELL))).merged()


# DISTANCE TO TIES

def segment_distances(points, segments):
    """Distance from each point to the nearest of the segments (x1, y1, x2, y2)."""
    start = segments[:, :2]
    delta = segments[:, 2:] - start
    length2 = np.maximum((delta ** 2).sum(axis=1), 1e-12)
    nearest = np.empty(len(points))
    chunk = max(1, 2_000_000 // len(segments))
    for first in range(0, len(points), chunk):
        offset = points[first:first + chunk, None, :] - start
        along = np.clip((offset * delta).sum(axis=2) / length2, 0.0, 1.0)
        gap = offset - along[..., None] * delta
        nearest[first:first + chunk] = np.sqrt((gap ** 2).sum(axis=2)).min(axis=1)
    return nearest


def trapezoids_of(polygon):
    """Rows of (y0, y1, left x at y0, right x at y0, left x at y1, right x at y1)."""
    rows = []
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        points = [(point.x, point.y) for point in piece.each_point()]
        low = min(y for _, y in points)
        high = max(y for _, y in points)
        bottom = [x for x, y in points if y == low]
        top = [x for x, y in points if y == high]
        rows.append((low, high, min(bottom), max(bottom), min(top), max(top)))
    return np.array(rows, dtype=float)


def corners(pieces):
    """The four corners of each trapezoid as an array (pieces, 4, 2)."""
    low, high, bottom_left, bottom_right, top_left, top_right = pieces.T
    return np.stack([
        np.stack([bottom_left, low], axis=1),
        np.stack([bottom_right, low], axis=1),
        np.stack([top_right, high], axis=1),
        np.stack([top_left, high], axis=1),
    ], axis=1)


def split(pieces):
    """Halves every trapezoid across its longer extent."""
    low, high, bottom_left, bottom_right, top_left, top_right = pieces.T
    tall = (high - low) >= np.maximum(bottom_right - bottom_left, top_right - top_left)

    middle = (low + high) / 2
    middle_left = (bottom_left + top_left) / 2
    middle_right = (bottom_right + top_right) / 2
    lower = np.stack([low, middle, bottom_left, bottom_right, middle_left, middle_right], axis=1)
    upper = np.stack([middle, high, middle_left, middle_right, top_left, top_right], axis=1)

    bottom_centre = (bottom_left + bottom_right) / 2
    top_centre = (top_left + top_right) / 2
    left = np.stack([low, high, bottom_left, bottom_centre, top_left, top_centre], axis=1)
    right = np.stack([low, high, bottom_centre, bottom_right, top_centre, top_right], axis=1)

    return np.concatenate([lower[tall], upper[tall], left[~tall], right[~tall]])


def farthest_point(pieces, segments, limit):
    """Largest distance from the area to the segments, and where it occurs.

    The search stops early once no part of the area can lie beyond the limit."""
    # Corners as first witnesses
    points = corners(pieces).reshape(-1, 2)
    values = segment_distances(points, segments)
    best = int(np.argmax(values))
    farthest, where = values[best], points[best]

    while len(pieces):
        vertices = corners(pieces)
        centres = vertices.mean(axis=1)
        radii = np.sqrt(((vertices - centres[:, None, :]) ** 2).sum(axis=2)).max(axis=1)
        values = segment_distances(centres, segments)
        best = int(np.argmax(values))
        if values[best] > farthest:
            farthest, where = values[best], centres[best]

        # A piece is kept only while it could still beat both the best point and the limit.
        bound = max(farthest, limit) + RESOLUTION_DBU
        pieces = split(pieces[values + radii > bound])
    return farthest, where


def lu_b(flat):
    # N+ areas and ties in PWell
    nplus = in_pwell(flat, nplus_active(flat))
    ties = in_pwell(flat, pplus_active(flat))
    areas = (nplus - ties).merged()
    reach = flat.dbu_of(LU_B_REACH)
    found = []

    segments = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()], dtype=float)
    for area in areas.each():
        box = area.bbox()
        if len(segments) == 0:
            centre = box.center()
            found.append(Violation("LU.b", "N+Activ", centre.x * flat.dbu, centre.y * flat.dbu,
                                   "no substrate tie in the cell"))
            continue

        # Quick pass near a tie
        centre = np.array([[box.center().x, box.center().y]], dtype=float)
        half_diagonal = np.hypot(box.width(), box.height()) / 2
        bound = segment_distances(centre, segments)[0] + half_diagonal
        if bound <= reach:
            continue

        # Tie edges within the bound
        near = ((np.minimum(segments[:, 0], segments[:, 2]) <= box.right + bound)
                & (np.maximum(segments[:, 0], segments[:, 2]) >= box.left - bound)
                & (np.minimum(segments[:, 1], segments[:, 3]) <= box.top + bound)
                & (np.maximum(segments[:, 1], segments[:, 3]) >= box.bottom - bound))
        distance, where = farthest_point(trapezoids_of(area), segments[near], reach)
        if distance > reach:
            found.append(Violation(
                "LU.b", "N+Activ", where[0] * flat.dbu, where[1] * flat.dbu,
                f"{distance * flat.dbu:.3f} um from the nearest substrate tie, limit {LU_B_REACH:g} um"))
    return found


# WIDE-LINE SPACING

def side_key(edge):
    """Line and facing of an edge, shared by every collinear edge that faces the same way."""
    dx, dy = edge.dx(), edge.dy()
    step = np.gcd(abs(dx), abs(dy)) or 1
    dx, dy = dx // step, dy // step
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def runs_beside(pairs, run):
    """Stretches along a wide side where the space stays below the limit over more than the run."""
    # Pairs by wide side
    groups = {}
    for pair in pairs.each():
        groups.setdefault(side_key(pair.first), []).append(pair)

    stretches = []
    for (dx, dy, _), members in groups.items():
        norm = np.hypot(dx, dy)
        spans = []
        for pair in members:
            ends = sorted((point.x * dx + point.y * dy) / norm for point in (pair.first.p1, pair.first.p2))
            spans.append((ends[0], ends[1], pair))
        spans.sort(key=lambda span: span[0])

        start, end, chain = spans[0][0], spans[0][1], [spans[0][2]]
        for low, high, pair in spans[1:]:
            if low > end:
                stretches.append((end - start, chain))
                start, end, chain = low, high, []
            end = max(end, high)
            chain.append(pair)
        stretches.append((end - start, chain))

    # Runs above the limit
    runs = []
    for length, chain in stretches:
        if length <= run:
            continue
        box = db.Box()
        for pair in chain:
            box += pair.bbox()
        runs.append((box, min(pair.distance() for pair in chain), length))
    return runs


def clusters(boxes):
    """Indices of overlapping boxes, grouped, so a gap seen from both of its sides counts once."""
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    active = []
    for index in sorted(range(len(boxes)), key=lambda item: boxes[item].left):
        active = [other for other in active if boxes[other].right > boxes[index].left]
        for other in active:
            if boxes[other].overlaps(boxes[index]):
                parent[root(other)] = root(index)
        active.append(index)

    groups = {}
    for index in range(len(boxes)):
        groups.setdefault(root(index), []).append(index)
    return list(groups.values())


def wide_space(flat):
    found = []
    for rule in SPACE_RULES:
        metal = flat.region(METALS[rule.layer])
        if metal.is_empty():
            continue

        # TopMetal2 inside IND is exempt from TM2.bR by the note to that rule.
        candidates = metal - flat.region(IND) if rule.name == "TM2.bR" else metal
        half = flat.dbu_of(rule.width) // 2
        wide = candidates.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Only the sides of the wide part that are metal edges count, not its joins to narrower metal.
        sides = wide.edges() & metal.edges()

        # Facing metal below the space
        space = flat.dbu_of(rule.space)
        pairs = sides.separation_check(metal.edges(), space, False, db.Metrics.Projection)
        runs = runs_beside(pairs, flat.dbu_of(rule.run))

        # One marker per gap
        for group in clusters([box for box, _, _ in runs]):
            box = db.Box()
            for index in group:
                box += runs[index][0]
            gap = min(runs[index][1] for index in group)
            length = max(runs[index][2] for index in group)
            centre = box.center()
            found.append(Violation(
                rule.name, rule.layer, centre.x * flat.dbu, centre.y * flat.dbu,
                f"space {gap * flat.dbu:.3f} um over a run of {length * flat.dbu:.3f} um beside a line wider "
                f"than {rule.width:g} um, minimum {rule.space:g} um"))
    return found


# COMMAND LINE

def check(path, cell_name=None):
    flat = load(path, cell_name)
    has_metal = any(not flat.region(layer).is_empty() for layer in METALS.values())
    if nplus_active(flat).is_empty() and not has_metal:
        raise RuleError(f"{path}: cell {flat.cell.name} has no N+ active and no metal, nothing to check")
    return lu_b(flat), wide_space(flat)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a layout.")
    parser.add_argument("layout", help="GDS or OASIS file")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    options = parser.parse_args(argv)

    try:
        latchup, spacing = check(options.layout, options.cell)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_space_violations = {len(spacing)}")
    for violation in latchup + spacing:
        print(violation)
    return 1 if latchup or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
