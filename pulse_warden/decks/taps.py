"""TAP.a: the farthest point of each MOS active from contacted tap Activ of its own well.

The distance from a point to the contacted taps is 1-Lipschitz, and over a convex piece of an active the
distance to one tap edge is greatest at a vertex of the piece. A branch and bound over convex pieces of
each active therefore brackets the farthest point with exact point-to-edge distances: the lower bound is
the greatest distance found at a vertex, and the upper bound of a piece is, over the tap edges, the least
of that edge's greatest distance to the piece's vertices. The piece with the greatest upper bound is cut
in two until the bounds lie within TOLERANCE of each other and on one side of the limit and of the cap.
The figure is the upper bound rounded up to 0.1 nm, so it is never under the true distance and at most
1 nm over it, and a finding needs the lower bound past the limit.
"""

import heapq
import math
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from .report import CellResult, Finding

RULE = "TAP.a"
CAP = 4                          # window of an active: its box grown by CAP times TAP.a
TOLERANCE = 0.0005               # um between the bounds of a figure, so that with its rounding up it stays within 1 nm
CUTS = 20000                     # most pieces cut for one active before it is undecided
OVER_CAP = "over the cap"
NO_TAP = "no contacted tap"
UNDECIDED = "undecided"

# A distance this close over a limit, in dbu, counts as on it. Between points of the grid and Manhattan
# edges a distance over the limit is over it by at least 1 / (2 x limit) dbu, far more than this, so the
# margin only absorbs the rounding of floating point, which can put a distance that equals the limit 1e-13 over.
EPSILON = 1e-6


class Edges:
    """Edges of the contacted taps of a well, looked up by box through a box tree."""

    def __init__(self, region):
        self.shapes = db.Shapes()
        self.shapes.insert(region.edges())

    def near(self, box):
        """(n, 4) array of x1, y1, x2, y2 of the edges that touch box."""
        found = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                 for edge in (shape.edge for shape in self.shapes.each_touching(box))]
        return np.array(found, dtype=float).reshape(-1, 4)


def distances(points, edges):
    """(points, edges) matrix of Euclidean distances from each point to each edge segment."""
    x1, y1, x2, y2 = edges.T
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    px, py = points[:, :1], points[:, 1:]
    along = np.clip(((px - x1) * dx + (py - y1) * dy) / np.where(length > 0, length, 1), 0, 1)
    return np.hypot(px - x1 - along * dx, py - y1 - along * dy)


def clip(points, axis, at, keep_low):
    """The part of a convex polygon (vertex array) on one side of the line where coordinate axis is at."""
    kept = []
    count = len(points)
    for index in range(count):
        here, there = points[index], points[(index + 1) % count]
        inside_here = here[axis] <= at if keep_low else here[axis] >= at
        inside_there = there[axis] <= at if keep_low else there[axis] >= at
        if inside_here:
            kept.append(here)
        if inside_here != inside_there:
            share = (at - here[axis]) / (there[axis] - here[axis])
            kept.append(here + share * (there - here))
    return np.array(kept).reshape(-1, 2)


def halves(points, axis, at):
    """A convex piece cut in two where coordinate axis (0 for x, 1 for y) is at."""
    return [piece for piece in (clip(points, axis, at, True), clip(points, axis, at, False)) if len(piece) >= 3]


def cut_places(points, edges, table, axis, nearest=4):
    """Where to try a cut across axis: the middle of the piece, and each line halfway between two parallel
    edges across that axis, among the edges that bound the piece best, that runs through the piece.

    Where the farthest points lie halfway between two parallel tap edges, a cut on that line closes the
    bounds at once, where halving would only approach it.
    """
    low, high = points[:, axis].min(), points[:, axis].max()
    places = [(low + high) / 2]
    best = np.argsort(table.max(axis=0))[:nearest]
    # an edge across the axis keeps that coordinate at both ends (columns x1, y1, x2, y2)
    lines = sorted({float(edges[index, axis]) for index in best if edges[index, axis] == edges[index, axis + 2]})
    for first in range(len(lines)):
        for second in range(first + 1, len(lines)):
            middle = (lines[first] + lines[second]) / 2
            if low < middle < high:
                places.append(middle)
    return places


class Search:
    """Branch and bound of the farthest point of convex pieces from a set of edges, in dbu."""

    def __init__(self, pieces, edges):
        self.edges = edges
        self.low = -math.inf
        self.heap = []
        self.cuts = 0
        self.pushed = 0
        for points in pieces:
            self.push(points, self.bound(points))

    def bound(self, points):
        """Upper bound of the piece; its vertices, which lie in the active, raise the lower bound."""
        table = distances(points, self.edges)
        self.low = max(self.low, float(table.min(axis=1).max()))
        return float(table.max(axis=0).min())

    def push(self, points, high):
        self.pushed += 1
        heapq.heappush(self.heap, (-high, self.pushed, points))

    @property
    def high(self):
        return -self.heap[0][0] if self.heap else self.low

    def decided(self, tolerance, thresholds):
        if self.high - self.low > tolerance:
            return False
        return all(self.high <= limit + EPSILON or self.low > limit + EPSILON for limit in thresholds)

    def cut(self, points):
        """Cuts a piece across x or across y, whichever leaves the lower greater bound of its halves.

        Where the farthest points lie along a line between two parallel tap edges, only cuts across
        that line close the bounds, so the cut is chosen by its effect, and only on a tie by the piece's shape.
        """
        table = distances(points, self.edges)
        best = None
        for axis in (0, 1):
            for at in cut_places(points, self.edges, table, axis):
                parts = [(piece, self.bound(piece)) for piece in halves(points, axis, at)]
                # the lower greater bound of the halves first, then the lower lesser one, then the longer side
                highs = sorted((high for _, high in parts), reverse=True) or [-math.inf]
                key = (highs[0], highs[-1], -np.ptp(points[:, axis]))
                if best is None or key < best[0]:
                    best = (key, parts)
        for piece, high in best[1]:
            self.push(piece, high)

    def run(self, tolerance, thresholds, cap, cuts=CUTS):
        """Cuts pieces until decided; False when the count of cuts runs out first."""
        while not self.decided(tolerance, thresholds):
            if self.low > cap + EPSILON:
                return True
            if self.cuts >= cuts:
                return False
            _, _, points = heapq.heappop(self.heap)
            self.cuts += 1
            self.cut(points)
        return True


def pieces(polygon):
    """Convex pieces of a polygon, as float vertex arrays in dbu."""
    found = []
    for piece in polygon.decompose_trapezoids(0):
        found.append(np.array([(point.x, point.y) for point in piece.each_point()], dtype=float))
    return found


def farthest(polygon, taps, limit, cap, tolerance, cuts=None):
    """(low, high) bounds in dbu of the farthest point of polygon from the edges in taps (an Edges).

    high is None for an active farther than the cap at some point, and low is None for an active whose
    bounds still straddle the limit or the cap after the given count of cuts.
    """
    box = polygon.bbox().enlarged(cap, cap)
    edges = taps.near(box)
    if len(edges) == 0:
        return math.inf, None
    search = Search(pieces(polygon), edges)
    if not search.run(tolerance, (limit, cap), cap, CUTS if cuts is None else cuts):
        return None, search.high
    if search.low > cap + EPSILON:
        return search.low, None
    return search.low, search.high


def contacted_taps(taps, cont):
    """Tap pieces that hold a contact. Pieces that meet only at a corner point stay apart (minimum coherence)."""
    return taps.merged(True, 0).interacting(cont)


def wells(layers, kind):
    """(well piece, its contacted taps) for each well piece of the MOS kind."""
    if kind == "nmos":
        well_pieces, taps = layers.pwell, layers.ptap_all
    else:
        well_pieces, taps = layers.nwell, layers.ntap
    contacted = db.Shapes()
    contacted.insert(contacted_taps(taps, layers.cont))
    for polygon in well_pieces.merged().each():
        near = db.Region()
        for shape in contacted.each_touching(polygon.bbox()):
            near.insert(shape.polygon)
        yield db.Region(polygon), near & db.Region(polygon)


def ceil_um(layers, value):
    """A distance in dbu as um, rounded up to 0.1 nm so that the figure stays on the long side.

    The product is first rounded to 1e-6 of 0.1 nm, so that 1630 dbu, which is 1.6300000000000001 um in
    floating point, stays 1.63 um.
    """
    return math.ceil(round(layers.um(value) * 1e4, 6)) / 1e4


@dataclass
class Measured:
    """One MOS active, or one well with no contacted tap (polygon None), and its bounds in dbu."""
    kind: str
    well: db.Region
    polygon: db.Polygon | None = None
    low: float | None = None
    high: float | None = None
    count: int = 1                   # actives in a well with no contacted tap


def measure(layers, limit, cap, tolerance):
    """Every MOS active of the layers with the bounds of its farthest point from contacted tap of its well.

    limit, cap and tolerance are in dbu. Active and tap Activ are disjoint layers, so no point of an
    active lies inside a tap, and its distance is the least distance to a tap edge. Edges beyond the
    window, the active's box grown by the cap, are left out: every point of the active lies at least the
    cap inside it, so a distance up to the cap is the same as against every tap of the well.
    """
    for kind in ("nmos", "pmos"):
        actives = db.Shapes()
        actives.insert(getattr(layers, kind))
        for well, taps in wells(layers, kind):
            inside = db.Region()
            for shape in actives.each_touching(well.bbox()):
                inside.insert(shape.polygon)
            inside = inside.interacting(well)
            if inside.is_empty():
                continue
            if taps.is_empty():
                yield Measured(kind, well, count=inside.count())
                continue
            edges = Edges(taps)
            for polygon in inside.each():
                yield Measured(kind, well, polygon, *farthest(polygon, edges, limit, cap, tolerance))


def check(layers, cell, table):
    limit_um = table.limit(RULE)
    limit = limit_um / layers.dbu
    cap = round(CAP * limit_um / layers.dbu)
    result = CellResult.of(cell, table, [RULE])
    checked = over = undecided = 0
    worst = None
    for item in measure(layers, limit, cap, TOLERANCE / layers.dbu):
        kind = item.kind
        if item.polygon is None:
            checked += item.count
            result.findings.append(Finding(
                RULE, cell, layers.box_um(item.well.bbox()), None, limit_um, [f"{'p' if kind == 'nmos' else 'n'}well"],
                f"{item.count} {kind.upper()} actives lie in a well with no contacted tap",
                [polygon.to_dtype(layers.dbu) for polygon in item.well.each()], NO_TAP))
            continue
        checked += 1

        def finding(value, message, outcome=None):
            result.findings.append(Finding(RULE, cell, layers.box_um(item.polygon.bbox()), value, limit_um,
                                           [f"{kind} active"], f"{kind.upper()} active {message}",
                                           [item.polygon.to_dtype(layers.dbu)], outcome))

        if item.low is None:
            undecided += 1
            finding(None, f"still has bounds of its farthest point on both sides of the limit or the cap "
                          f"after {CUTS} cuts", UNDECIDED)
        elif item.high is None:
            over += 1
            finding(None, f"has points farther than the cap of {layers.um(cap):g} um from contacted tap of its "
                          f"well", OVER_CAP)
        else:
            distance = ceil_um(layers, item.high)
            worst = distance if worst is None else max(worst, distance)
            if item.low > limit + EPSILON:
                finding(distance, f"reaches {distance:.4f} um from contacted tap of its well")
    result.checked[RULE] = checked
    if worst is not None:
        result.worst[RULE] = worst
    if over:
        result.notes.append(f"{over} MOS actives reach past the cap of {layers.um(cap):g} um, "
                            f"so the greatest distance has no figure for them")
    if undecided:
        result.notes.append(f"{undecided} MOS actives are undecided after {CUTS} cuts each")
    return result
