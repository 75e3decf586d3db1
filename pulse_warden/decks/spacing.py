"""CRIT.a: edge spacing between the junctions of every node of one copy and every node of each other copy."""

import itertools
import math

import klayout.db as db
import numpy as np

from .report import CellResult, Finding

RULE = "CRIT.a"
COPIES = (2, 3)             # every group has pairs of copies


def vertices(polygon):
    return np.array([(point.x, point.y) for point in polygon.each_point_hull()], dtype=float)


def point_to_edges(points, corners):
    """Least distance from each point to the edges of a polygon given by its corners, in their units."""
    starts = corners
    ends = np.roll(corners, -1, axis=0)
    along = ends - starts
    length = (along ** 2).sum(axis=1)
    length[length == 0] = 1.0
    offset = points[:, None, :] - starts[None, :, :]
    share = np.clip((offset * along[None, :, :]).sum(axis=2) / length[None, :], 0.0, 1.0)
    nearest = starts[None, :, :] + share[:, :, None] * along[None, :, :]
    return np.hypot(*(points[:, None, :] - nearest).transpose(2, 0, 1))


def polygon_distance(first, second):
    """Least edge distance between two polygons in database units; 0 where they touch or overlap."""
    if first.bbox().touches(second.bbox()) and not db.Region(first).interacting(db.Region(second)).is_empty():
        return 0.0
    points, other = vertices(first), vertices(second)
    return float(min(point_to_edges(points, other).min(), point_to_edges(other, points).min()))


def between(first, second):
    """The box between two boxes: their gap along an axis where they are apart, else their overlap."""
    def span(low_a, high_a, low_b, high_b):
        if high_a <= low_b:
            return high_a, low_b
        if high_b <= low_a:
            return high_b, low_a
        return max(low_a, low_b), min(high_a, high_b)
    left, right = span(first.left, first.right, second.left, second.right)
    bottom, top = span(first.bottom, first.top, second.bottom, second.top)
    return db.Box(left, bottom, right, top)


def least(first, second):
    """(distance, polygon of first, polygon of second) of the closest junctions of two nodes."""
    best = None
    for one, other in itertools.product(first.polygons, second.polygons):
        distance = polygon_distance(one, other)
        if best is None or distance < best[0]:
            best = (distance, one, other)
    return best


def check(groups, cell, table, dbu, box_um):
    result = CellResult.of(cell, table, [RULE], least=True)
    limit = table.limit(RULE)
    reach = round(limit / dbu, 3)
    checked = 0
    worst = math.inf
    for group in groups:
        for first, second in itertools.combinations(group.copies, 2):
            for one, other in itertools.product(first, second):
                distance, near, far = least(one, other)
                checked += 1
                value = math.floor(distance * dbu * 1e6 + 1e-3) / 1e6      # rounded down to 1e-6 um
                worst = min(worst, value)
                if distance < reach:
                    gap = between(near.bbox(), far.bbox())
                    result.findings.append(Finding(
                        RULE, cell, box_um(gap), value, limit, [group.name, one.label(), other.label()],
                        f"junctions of {one.name} and {other.name} are {value:g} um apart, closer than {limit:g} um",
                        [polygon.to_dtype(dbu) for polygon in (near, far)] + [db.DPolygon(gap.to_dtype(dbu))]))
    result.checked[RULE] = checked
    if checked:
        result.worst[RULE] = worst
    return result
