"""TAP.a: the farthest point of each MOS active from contacted tap Activ of its own well."""

import math

import klayout.db as db

from .report import CellResult, Finding

RULE = "TAP.a"
CIRCLE_POINTS = 64
STEPS = 20                       # bisection steps, each halving the bracket
CAP = 4                          # window of an active: its box grown by CAP times TAP.a
OVER_CAP = "over the cap"
NO_TAP = "no contacted tap"


def circle(radius):
    """64-gon inside the circle of radius dbu; each vertex is rounded toward the centre."""
    points = []
    for index in range(CIRCLE_POINTS):
        angle = 2 * math.pi * index / CIRCLE_POINTS
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def covered(active, taps, radius):
    """Whether taps grown by the circle of radius cover active.

    Only a tap within radius of the active can cover a point of it, so the taps are clipped to the
    active's box grown by radius first, which keeps each Minkowski sum small as the bracket closes.
    """
    box = active.bbox().enlarged(radius, radius)
    near = taps.clipped(box)
    if radius <= 0:
        return (active - near).is_empty()
    return (active - near.minkowski_sum(circle(radius))).is_empty()


def farthest(active, taps, cap):
    """Upper bound in dbu of the largest distance from a point of active to taps (an Index), None past cap.

    The inscribed 64-gon, with its vertices rounded inward, reads a distance at most 0.12% and about
    two dbu long, and the bracket's upper end is returned, so the error is always toward a longer distance.
    """
    if covered(active, taps, 0):
        return 0
    if not covered(active, taps, cap):
        return None
    low, high = 0, cap
    for _ in range(STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if covered(active, taps, middle):
            high = middle
        else:
            low = middle
    return high


class Index:
    """Polygons of a region, looked up by box through the box tree of a shape container."""

    def __init__(self, region):
        self.shapes = db.Shapes()
        self.shapes.insert(region)

    def touching(self, box):
        found = db.Region()
        for shape in self.shapes.each_touching(box):
            found.insert(shape.polygon)
        return found

    def clipped(self, box):
        return self.touching(box) & db.Region(box)


def wells(layers, kind):
    """(well piece, its contacted taps) for each well piece of the MOS kind."""
    if kind == "nmos":
        pieces, taps = layers.pwell, layers.ptap_all
    else:
        pieces, taps = layers.nwell, layers.ntap
    contacted = Index(taps.merged().interacting(layers.cont))
    for polygon in pieces.merged().each():
        piece = db.Region(polygon)
        yield piece, contacted.touching(polygon.bbox()) & piece


def check(layers, cell, table):
    limit = table.limit(RULE)
    cap = round(CAP * limit / layers.dbu)
    result = CellResult.of(cell, table, [RULE])
    checked = 0
    over = 0
    worst = None
    for kind in ("nmos", "pmos"):
        actives = Index(getattr(layers, kind))
        for well, taps in wells(layers, kind):
            inside = actives.touching(well.bbox()).interacting(well)
            if inside.is_empty():
                continue
            checked += inside.count()
            if taps.is_empty():
                result.findings.append(Finding(
                    RULE, cell, layers.box_um(well.bbox()), None, limit, [f"{'p' if kind == 'nmos' else 'n'}well"],
                    f"{inside.count()} {kind.upper()} actives lie in a well with no contacted tap",
                    [polygon.to_dtype(layers.dbu) for polygon in well.each()], NO_TAP))
                continue

            # Taps beyond the window, the active's box grown by the cap, are left out. Every point of
            # the active lies at least the cap inside it, so a distance up to the cap is the same as
            # against every tap of the well.
            near = Index(taps)
            for polygon in inside.each():
                distance = farthest(db.Region(polygon), near, cap)
                if distance is None:
                    over += 1
                    result.findings.append(Finding(
                        RULE, cell, layers.box_um(polygon.bbox()), None, limit, [f"{kind} active"],
                        f"{kind.upper()} active has points farther than the cap of {layers.um(cap):g} um "
                        f"from contacted tap of its well", [polygon.to_dtype(layers.dbu)], OVER_CAP))
                    continue
                distance = layers.um(distance)
                worst = distance if worst is None else max(worst, distance)
                if distance > limit:
                    result.findings.append(Finding(
                        RULE, cell, layers.box_um(polygon.bbox()), round(distance, 4), limit, [f"{kind} active"],
                        f"{kind.upper()} active reaches {distance:.3f} um from contacted tap of its well",
                        [polygon.to_dtype(layers.dbu)]))
    result.checked[RULE] = checked
    if worst is not None:
        result.worst[RULE] = round(worst, 4)
    if over:
        result.notes.append(f"{over} MOS actives reach past the cap of {layers.um(cap):g} um, "
                            f"so the greatest distance has no figure for them")
    return result
