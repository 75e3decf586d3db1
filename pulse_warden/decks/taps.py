"""TAP.a: the farthest point of each MOS active from contacted tap Activ of its own well."""

import math

import klayout.db as db

from .report import CellResult, Finding

RULE = "TAP.a"
CIRCLE_POINTS = 64
STEPS = 20                       # bisection steps, each halving the bracket


def circle(radius):
    """64-gon inside the circle of radius dbu; each vertex is rounded toward the centre."""
    points = []
    for index in range(CIRCLE_POINTS):
        angle = 2 * math.pi * index / CIRCLE_POINTS
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def covered(active, taps, radius):
    if radius <= 0:
        return (active - taps).is_empty()
    return (active - taps.minkowski_sum(circle(radius))).is_empty()


def farthest(active, taps):
    """Upper bound in dbu of the largest distance from a point of active to taps.

    The inscribed 64-gon, with its vertices rounded inward, reads a distance at most 0.12% and about
    two dbu long, and the bracket's upper end is returned, so the error is always toward a longer distance.
    """
    low = 0
    box = active.bbox() + taps.bbox()
    high = math.ceil(math.hypot(box.width(), box.height())) + 2
    if covered(active, taps, 0):
        return 0
    for _ in range(STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if covered(active, taps, middle):
            high = middle
        else:
            low = middle
    return high


def wells(layers, kind):
    """(well region, contacted taps in it) for each well piece of the MOS kind."""
    if kind == "nmos":
        pieces, taps = layers.pwell, layers.ptap_all
    else:
        pieces, taps = layers.nwell, layers.ntap
    contacted = taps.merged().interacting(layers.cont)
    found = []
    for polygon in pieces.merged().each():
        piece = db.Region(polygon)
        found.append((piece, contacted & piece))
    return found


def check(layers, cell, table):
    limit = table.limit(RULE)
    result = CellResult.of(cell, table, [RULE])
    checked = 0
    worst = None
    for kind in ("nmos", "pmos"):
        actives = getattr(layers, kind)
        for well, taps in wells(layers, kind):
            inside = actives.interacting(well)
            if inside.is_empty():
                continue
            if taps.is_empty():
                checked += inside.count()
                result.findings.append(Finding(
                    RULE, cell, layers.box_um(well.bbox()), None, limit, [f"{'p' if kind == 'nmos' else 'n'}well"],
                    f"{inside.count()} {kind.upper()} actives lie in a well with no contacted tap",
                    [polygon.to_dtype(layers.dbu) for polygon in well.each()]))
                continue
            for polygon in inside.each():
                checked += 1
                distance = layers.um(farthest(db.Region(polygon), taps))
                worst = distance if worst is None else max(worst, distance)
                if distance > limit:
                    result.findings.append(Finding(
                        RULE, cell, layers.box_um(polygon.bbox()), round(distance, 4), limit, [f"{kind} active"],
                        f"{kind.upper()} active reaches {distance:.3f} um from contacted tap of its well",
                        [polygon.to_dtype(layers.dbu)]))
    result.checked[RULE] = checked
    if worst is not None:
        result.worst[RULE] = round(worst, 4)
    return result
