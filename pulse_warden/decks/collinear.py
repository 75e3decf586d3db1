"""COL.a: how close one straight line comes to a junction of every copy of a triplicated group.

For three convex polygons and a line direction, the best line lies halfway between the largest
lower end and the least upper end of their projections on the normal. Between two directions at
which some pair of vertices lines up along the normal, the support vertices do not change, so the
gap is one sinusoid and its least value lies at an end. Evaluating every such direction therefore
gives the exact minimum, with no sweep and no error bound. A line's distance to a polygon equals
its distance to the polygon's hull, and a node with several junctions takes its nearest one.

A line's distance to a set of junctions is at least its distance to their hull, so the margin of
three hulls bounds every triple drawn from the three sets from below. Each copy's nodes are halved
by position down to single nodes, and a combination of three sets is passed over only when its
bound, rounded as a finding would be, exceeds both the limit and the least margin measured so far.
Neither a finding nor the least margin can then lie among the triples passed over, in whatever
order the combinations are taken.
"""

import heapq
import itertools
import math
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from .report import CellResult, Finding

RULE = "COL.a"
COPIES = (3,)               # only a triplicated group has triples
FIXED = np.array([0.0, math.pi / 4, math.pi / 2, 3 * math.pi / 4])   # keeps every arc under a half turn
ROUNDING = 1e-9             # um, float error allowed toward a finding
WORK = 4_000_000             # projections evaluated at once
SLACK = 1e-9                # um, float error between a hull bound and an exact margin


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


def rounded(value):
    """Rounded down to 1e-6 um, after ROUNDING toward a finding."""
    return math.floor((value + ROUNDING) * 1e6) / 1e6


# NODE SETS
def cross(origin, first, second):
    return (first[0] - origin[0]) * (second[1] - origin[1]) - (first[1] - origin[1]) * (second[0] - origin[0])


def outer_hull(points):
    """Convex hull of integer points, counter-clockwise, by the monotone chain, so exact in dbu."""
    points = sorted(set(points))
    if len(points) < 3:
        return points

    def chain(sequence):
        kept = []
        for point in sequence:
            while len(kept) >= 2 and cross(kept[-2], kept[-1], point) <= 0:
                kept.pop()
            kept.append(point)
        return kept[:-1]

    return chain(points) + chain(reversed(points))


@dataclass(frozen=True)
class NodeSet:
    members: tuple          # indices of the copy's nodes
    corners: tuple          # hull of every junction of the members, in dbu
    extent: float           # diagonal of the hull's box, in dbu
    halves: tuple = ()


def node_set(members, corners, halves=()):
    xs, ys = [point[0] for point in corners], [point[1] for point in corners]
    return NodeSet(tuple(members), tuple(corners), math.hypot(max(xs) - min(xs), max(ys) - min(ys)), halves)


def node_sets(nodes):
    """The copy's nodes halved by the position of their centres, along the wider spread, down to single nodes."""
    corners, centres = [], []
    for node in nodes:
        if not node.polygons:
            raise ValueError(f"{node.label()} has no junction, so its triples cannot be measured")
        points = [(point.x, point.y) for polygon in node.polygons for point in polygon.each_point_hull()]
        corners.append(outer_hull(points))
        box = db.Box()
        for polygon in node.polygons:
            box += polygon.bbox()
        centres.append((box.center().x, box.center().y))

    def build(members):
        if len(members) == 1:
            return node_set(members, corners[members[0]])
        spreads = [max(centres[index][axis] for index in members) - min(centres[index][axis] for index in members)
                   for axis in (0, 1)]
        axis = 0 if spreads[0] >= spreads[1] else 1
        ordered = sorted(members, key=lambda index: (centres[index][axis], index))
        halves = (build(ordered[:len(ordered) // 2]), build(ordered[len(ordered) // 2:]))
        return node_set(members, outer_hull(halves[0].corners + halves[1].corners), halves)

    return build(list(range(len(nodes))))


def bounds(combinations, dbu):
    """The margin of the three hulls of each combination of node sets, in um."""
    size = max(len(subset.corners) for combination in combinations for subset in combination)
    arrays = []
    for combination in combinations:
        hulls = [np.array(subset.corners, dtype=float) * dbu for subset in combination]
        everything = np.vstack(hulls)
        centre = (everything.min(axis=0) + everything.max(axis=0)) / 2
        arrays.append(padded([points - centre for points in hulls], size))
    stacked = np.stack(arrays)
    return margins(stacked[:, 0], stacked[:, 1], stacked[:, 2])[0]


def count(combination):
    return math.prod(len(subset.members) for subset in combination)


# SEARCH
class Search:
    """Best first over combinations of node sets, shared by the groups of one cell."""

    def __init__(self, dbu, limit):
        self.dbu, self.limit = dbu, limit
        self.worst = math.inf
        self.covered = 0
        self.measured = 0

    def passed_over(self, bound):
        floor = rounded(bound - SLACK)
        return floor > self.limit + ROUNDING and floor > self.worst

    def group(self, copies):
        """Every triple of one group, as (indices, margin, polygons, line ends) of each finding in product order."""
        found = []
        roots = tuple(node_sets(nodes) for nodes in copies)
        queue = [(bounds([roots], self.dbu)[0], 0, roots)]
        order = itertools.count(1)
        while queue:
            bound, _, combination = heapq.heappop(queue)

            # every combination left has a bound at least this large
            if self.passed_over(bound):
                self.covered += count(combination) + sum(count(entry[2]) for entry in queue)
                break

            if all(not subset.halves for subset in combination):
                indices = tuple(subset.members[0] for subset in combination)
                value, polygons, ends = triple_margin([nodes[index] for nodes, index in zip(copies, indices)], self.dbu)
                value = rounded(value)
                self.measured += 1
                self.covered += 1
                self.worst = min(self.worst, value)
                if value <= self.limit + ROUNDING:
                    found.append((indices, value, polygons, ends))
                continue

            widest = max((position for position, subset in enumerate(combination) if subset.halves),
                         key=lambda position: combination[position].extent)
            children = [combination[:widest] + (half,) + combination[widest + 1:]
                        for half in combination[widest].halves]
            for child, value in zip(children, bounds(children, self.dbu)):
                if self.passed_over(value):
                    self.covered += count(child)
                else:
                    heapq.heappush(queue, (float(value), next(order), child))
        return sorted(found, key=lambda finding: finding[0])


def check(groups, cell, table, dbu, box_um):
    result = CellResult.of(cell, table, [RULE], least=True)
    limit = table.limit(RULE)
    search = Search(dbu, limit)
    for group in groups:
        if len(group.copies) not in COPIES or not all(group.copies):
            continue
        for indices, value, polygons, ends in search.group(group.copies):
            nodes = [copy[index] for copy, index in zip(group.copies, indices)]
            box = db.Box()
            for polygon in polygons:
                box += polygon.bbox()
            result.findings.append(Finding(
                RULE, cell, box_um(box), value, limit, [group.name] + [node.label() for node in nodes],
                f"a line passes within {value:g} um of {', '.join(node.name for node in nodes)}, "
                f"at or below {limit:g} um",
                [polygon.to_dtype(dbu) for polygon in polygons] + [db.DEdge(*ends)]))
    result.checked[RULE] = search.covered
    if search.covered:
        result.worst[RULE] = search.worst
        result.notes.append(f"{RULE}: {search.measured} of {search.covered} triples were measured exactly, "
                            "and the hulls of their node sets cleared the rest")
    elif not any(len(group.copies) in COPIES for group in groups):
        result.notes.append(f"{RULE}: the side file names no triplicated group")
    return result
