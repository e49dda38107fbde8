# ---------------------------------------------------------------------------
# rules.py : tie distance and wide-line space of drawn cells
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np


# ---------------------------------------------------------------------------
# Layers and limits
# ---------------------------------------------------------------------------

ACTIV           = (1, 0)
NSD_BLOCK       = (7, 21)
PSD             = (14, 0)
NWELL           = (31, 0)
PWELL_BLOCK     = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE_UM = 20.0
DISK_VERTICES   = 256
GDS_HEADER      = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class WideRule:
    name:  str
    layer: str
    width: float
    run:   float
    space: float


WIDE_RULES = (
    WideRule("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    WideRule("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    WideRule("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    WideRule("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    WideRule("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    WideRule("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    WideRule("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    WideRule("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    WideRule("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    WideRule("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    WideRule("TM2.bR", "TopMetal2", 5.0,   50.0, 5.0),
)


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    rule:  str
    x:     float
    y:     float
    value: float
    limit: float

    def __str__(self):
        relation = "over" if self.rule == "LU.b" else "under"
        return (f"{self.rule} at ({self.x:.3f}, {self.y:.3f}) um: "
                f"{self.value:.3f} um, {relation} {self.limit:g} um")


@dataclass
class RuleResult:
    worst:      float
    where:      tuple
    violations: list = field(default_factory=list)


@dataclass
class CellReport:
    cell:       str
    tie:        RuleResult | None
    wide_space: RuleResult

    @property
    def violations(self):
        return (self.tie.violations if self.tie else []) + self.wide_space.violations


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_cell(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from error

    name = cell_name or path.stem
    if not layout.has_cell(name):
        raise LayoutError(f"{path}: no cell {name}")
    return layout, layout.cell(name)


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


# ---------------------------------------------------------------------------
# LU.b: N+ to substrate tie distance
# ---------------------------------------------------------------------------

def circle(radius):
    # Vertices sit on the circle, so a measured distance is at most
    # radius * (1 - cos(pi / DISK_VERTICES)) too large (under 2 nm at 20 um).
    step = 2 * math.pi / DISK_VERTICES
    return [(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
            for k in range(DISK_VERTICES + 1)]


def grown(ties, radius):
    # Rectangles are grown into rounded rectangles here because KLayout's
    # general Minkowski sum takes about a second per call on a drawn cell.
    points = circle(radius)
    disk = db.Polygon([db.Point(x, y) for x, y in points[:-1]])
    quarter = DISK_VERTICES // 4
    region = db.Region()
    for polygon in ties.each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                region.insert(db.Polygon(piece).minkowski_sum(disk, False))
                continue
            box = piece.bbox()
            corners = ((box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom))
            region.insert(db.Polygon([db.Point(x + dx, y + dy)
                                      for q, (x, y) in enumerate(corners)
                                      for dx, dy in points[q * quarter:(q + 1) * quarter + 1]]))
    region.merge()
    return region


def uncovered(area, ties, radius):
    return area - grown(ties, radius)


def farthest(area, ties, low=0, high=None):
    # Smallest growth of the ties that covers the area, by bisection to one
    # database unit. What is left uncovered just below it marks the spot.
    if high is None:
        high = (area + ties).bbox().perimeter() // 2 + 2
    rest = uncovered(area, ties, low) if low else area
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(area, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high, rest.bbox().center()


def split_activ(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    no_pwell = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    psd = shapes(layout, cell, PSD)
    nplus = activ - psd - shapes(layout, cell, NSD_BLOCK) - no_pwell
    ties = (activ & psd) - no_pwell
    return activ, nplus, ties


def tie_areas(layout, cell):
    activ, nplus, ties = split_activ(layout, cell)
    if activ.is_empty():
        raise LayoutError(f"{cell.name}: no Activ shapes, LU.b cannot be measured")
    if nplus.is_empty():
        raise LayoutError(f"{cell.name}: no N+ area outside NWell, LU.b cannot be measured")
    return nplus, ties


def without_nplus(layout, cell):
    """Confirms a cell declared to hold no N+ area outside NWell (passives only)."""
    _, nplus, _ = split_activ(layout, cell)
    if not nplus.is_empty():
        centre = nplus.bbox().center()
        raise LayoutError(f"{cell.name}: declared without N+ area, but N+ lies at "
                          f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})")
    return None


def tie_distance(layout, cell):
    nplus, ties = tie_areas(layout, cell)
    dbu = layout.dbu

    if ties.is_empty():
        violations = [Violation("LU.b", box.center().x * dbu, box.center().y * dbu, math.inf, TIE_DISTANCE_UM)
                      for box in (polygon.bbox() for polygon in nplus.each())]
        return RuleResult(math.inf, (violations[0].x, violations[0].y), violations)

    worst, spot = farthest(nplus, ties)
    result = RuleResult(worst * dbu, (spot.x * dbu, spot.y * dbu))

    # Each area beyond the limit is measured on its own, against the ties
    # that can be nearest to it, between the limit and the worst distance.
    limit = to_dbu(layout, TIE_DISTANCE_UM)
    for polygon in nplus.interacting(uncovered(nplus, ties, limit)).each():
        area = db.Region(polygon)
        near = ties.interacting(db.Region(polygon.bbox().enlarged(worst + 2, worst + 2)))
        distance, spot = farthest(area, near, limit, worst + 2)
        result.violations.append(Violation("LU.b", spot.x * dbu, spot.y * dbu, distance * dbu, TIE_DISTANCE_UM))
    return result


# ---------------------------------------------------------------------------
# Wide-line space
# ---------------------------------------------------------------------------

def sides(edges, where):
    # Polygon hulls run clockwise, so the outward normal of an edge from
    # (x1, y1) to (x2, y2) is (y1 - y2, x2 - x1). Sides are keyed by the
    # axis of that normal and its sign.
    grouped = {}
    for edge in edges.each():
        x1, y1, x2, y2 = edge.x1, edge.y1, edge.x2, edge.y2
        if x1 != x2 and y1 != y2:
            raise LayoutError(f"{where}: edge {edge} is not Manhattan")
        if x1 == x2:
            key, position, span = (0, 1 if y1 > y2 else -1), x1, sorted((y1, y2))
        else:
            key, position, span = (1, 1 if x2 > x1 else -1), y1, sorted((x1, x2))
        grouped.setdefault(key, []).append((position, *span))
    return {key: np.array(rows, dtype=float) for key, rows in grouped.items()}


def wide_pairs(metal, rule, dbu, where):
    # Opening by half the width keeps only lines wider than the limit,
    # because a line of exactly that width shrinks to nothing.
    half = int(round(rule.width / dbu / 2))
    wide = metal.sized(-half).sized(half) & metal
    wide_sides = sides(wide.edges() & metal.edges(), where)
    metal_sides = sides(metal.edges(), where)

    run_limit = int(round(rule.run / dbu))
    pairs = []
    for (axis, sign), wide_rows in wide_sides.items():
        facing = metal_sides.get((axis, -sign))
        if facing is None:
            continue
        for position, low, high in wide_rows:
            gap = sign * (facing[:, 0] - position)
            start = np.maximum(low, facing[:, 1])
            end = np.minimum(high, facing[:, 2])
            for j in np.nonzero((gap > 0) & (end - start > run_limit))[0]:
                along = float(position + facing[j, 0]) / 2
                across = float(start[j] + end[j]) / 2
                pairs.append((int(gap[j]), *((along, across) if axis == 0 else (across, along))))
    return pairs


def wide_space(layout, cell):
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    if all(region.is_empty() for region in metals.values()):
        raise LayoutError(f"{cell.name}: no shapes on Metal1 to TopMetal2, wide-line space cannot be measured")

    dbu = layout.dbu
    result = RuleResult(math.inf, None)
    found = {}
    for rule in WIDE_RULES:
        metal = metals[rule.layer]
        if metal.is_empty():
            continue
        for gap, x, y in wide_pairs(metal, rule, dbu, f"{cell.name} {rule.layer}"):
            if gap * dbu < result.worst:
                result.worst, result.where = gap * dbu, (x * dbu, y * dbu)
            # Two wide lines see each other from both sides, so each gap is kept once.
            if gap < to_dbu(layout, rule.space):
                found[(rule.name, x, y)] = Violation(rule.name, x * dbu, y * dbu, gap * dbu, rule.space)
    result.violations = list(found.values())
    return result


# ---------------------------------------------------------------------------
# Both rules
# ---------------------------------------------------------------------------

def check(path, cell_name=None, nplus=True):
    """Both rules on one cell. With nplus false the cell must hold no N+ area
    outside NWell, and LU.b, which then has nothing to measure, is left out."""
    layout, cell = read_cell(path, cell_name)
    tie = tie_distance(layout, cell) if nplus else without_nplus(layout, cell)
    return CellReport(cell.name, tie, wide_space(layout, cell))
