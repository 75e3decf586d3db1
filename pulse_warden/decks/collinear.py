"""COL.a: how close one straight line comes to a junction of every copy of a triplicated group.

For three convex polygons and a line direction, the best line lies halfway between the largest
lower end and the least upper end of their projections on the normal. Between two directions at
which some pair of vertices lines up along the normal, the support vertices do not change, so the
gap is one sinusoid and its least value lies at an end. Evaluating every such direction therefore
gives the exact minimum, with no sweep and no error bound. A line's distance to a polygon equals
its distance to the polygon's hull, and a node with several junctions takes its nearest one.
"""

import itertools
import math

import klayout.db as db
import numpy as np

from .report import CellResult, Finding

RULE = "COL.a"
COPIES = (3,)               # only a triplicated group has triples
FIXED = np.array([0.0, math.pi / 4, math.pi / 2, 3 * math.pi / 4])   # keeps every arc under a half turn
ROUNDING = 1e-9             # um, float error allowed toward a finding
WORK = 4_000_000             # projections evaluated at once


def hull(polygon, dbu):
    return np.array([(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()], dtype=float)


def padded(hulls, size):
    """Hulls as one array, each padded to size vertices by repeating its last one."""
    return np.stack([np.vstack([points, np.repeat(points[-1:], size - len(points), axis=0)]) for points in hulls])


def margins(first, second, third):
    """Least largest distance over all lines, for each choice of one polygon from each node.

    Each argument is an array (choices, vertices, 2) in um, relative to a common centre.
    Returns the margins, the normal direction and the line offset of each choice.
    """
    points = np.concatenate([first, second, third], axis=1)
    size = first.shape[1]
    delta = points[:, None, :, :] - points[:, :, None, :]
    angles = (np.arctan2(delta[..., 1], delta[..., 0]) + math.pi / 2).reshape(len(points), -1)
    angles = np.concatenate([angles, np.broadcast_to(FIXED, (len(points), len(FIXED)))], axis=1) % math.pi
    normals = np.stack([np.cos(angles), np.sin(angles)], axis=-1)
    projected = np.einsum("cvd,ckd->ckv", points, normals)
    spans = projected.reshape(len(points), angles.shape[1], 3, size)
    lower, upper = spans.min(axis=3), spans.max(axis=3)
    gap = lower.max(axis=2) - upper.min(axis=2)
    best = gap.argmin(axis=1)
    rows = np.arange(len(points))
    offset = (lower.max(axis=2)[rows, best] + upper.min(axis=2)[rows, best]) / 2
    return np.maximum(0.0, gap[rows, best] / 2), angles[rows, best], offset


def triple_margin(nodes, dbu):
    """(margin in um, polygons chosen, line as two DPoints) of one node from each of three copies."""
    hulls = [[hull(polygon, dbu) for polygon in node.polygons] for node in nodes]
    everything = np.vstack([points for node in hulls for points in node])
    centre = (everything.min(axis=0) + everything.max(axis=0)) / 2
    reach = float(np.hypot(*(everything - centre).T).max())
    size = max(len(points) for node in hulls for points in node)
    arrays = [padded(node, size) - centre for node in hulls]

    best = None
    choices = list(itertools.product(*(range(len(node)) for node in hulls)))
    batch = max(1, WORK // (3 * size) ** 3)
    for start in range(0, len(choices), batch):
        chosen = np.array(choices[start:start + batch])
        values, angles, offsets = margins(*(arrays[k][chosen[:, k]] for k in range(3)))
        index = int(values.argmin())
        if best is None or values[index] < best[0]:
            best = (float(values[index]), tuple(chosen[index]), float(angles[index]), float(offsets[index]))

    value, chosen, angle, offset = best
    normal = np.array([math.cos(angle), math.sin(angle)])
    along = np.array([-normal[1], normal[0]])
    foot = centre + offset * normal
    ends = [db.DPoint(*(foot + sign * reach * along)) for sign in (-1, 1)]
    polygons = [node.polygons[index] for node, index in zip(nodes, chosen)]
    return value, polygons, ends


def check(groups, cell, table, dbu, box_um):
    result = CellResult.of(cell, table, [RULE], least=True)
    limit = table.limit(RULE)
    checked = 0
    worst = math.inf
    for group in groups:
        if len(group.copies) not in COPIES:
            continue
        for nodes in itertools.product(*group.copies):
            value, polygons, ends = triple_margin(nodes, dbu)
            checked += 1
            value = math.floor((value + ROUNDING) * 1e6) / 1e6      # rounded down to 1e-6 um
            worst = min(worst, value)
            if value <= limit + ROUNDING:
                box = db.Box()
                for polygon in polygons:
                    box += polygon.bbox()
                result.findings.append(Finding(
                    RULE, cell, box_um(box), value, limit, [group.name] + [node.label() for node in nodes],
                    f"a line passes within {value:g} um of {', '.join(node.name for node in nodes)}, "
                    f"at or below {limit:g} um",
                    [polygon.to_dtype(dbu) for polygon in polygons] + [db.DEdge(*ends)]))
    result.checked[RULE] = checked
    if checked:
        result.worst[RULE] = worst
    elif not any(len(group.copies) in COPIES for group in groups):
        result.notes.append(f"{RULE}: the side file names no triplicated group")
    return result
