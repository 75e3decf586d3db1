import argparse
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import rules, sidefile, tomlfile
from ..layout import lef

STEPS = 16384            # coarse directions over half a turn
ROUNDS = 40              # bisections of the intervals near the least margin
WIDEST = 65536           # most intervals kept in one round
TARGET = 1e-6            # um, widest undecided band accepted
ROUNDING = 1e-9          # um, added to the band for float error in the projections
REACH = 1e5              # um, largest coordinate the rounding allowance holds for


class RegionError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    theta: float         # direction of the unit normal, rad in [0, pi)
    offset: float        # um, the line holds every point p with p . n = offset
    points: tuple        # two points on the line, either side of the boxes

    @property
    def angle(self):
        """Direction of the line itself, degrees in [0, 180)."""
        return math.degrees(self.theta + math.pi / 2) % 180.0


@dataclass
class Result:
    spacing: float
    pair: tuple
    crit: float
    col: float
    margin: float | None = None      # least sampled margin, None for a redundant pair
    bound: float | None = None       # true margin lies at or above this
    line: Line | None = None
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


# INPUT
def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def boxes_of(boxes):
    if not isinstance(boxes, dict):
        raise RegionError(f"regions must be a table of copy name to box, not {boxes!r}")
    if len(boxes) not in (2, 3):
        raise RegionError(f"a group takes two or three regions, not {len(boxes)}")

    checked = {}
    for name, box in boxes.items():
        if not isinstance(name, str) or not name:
            raise RegionError(f"region name must be a non-empty string, not {name!r}")
        if not isinstance(box, (list, tuple)) or len(box) != 4 or not all(number(item) for item in box):
            raise RegionError(f"region {name} must be four numbers x1, y1, x2, y2, not {box!r}")
        x1, y1, x2, y2 = (float(item) for item in box)
        if not (x1 < x2 and y1 < y2):
            raise RegionError(f"region {name} is degenerate, it needs x1 < x2 and y1 < y2: {list(box)}")
        if max(abs(item) for item in (x1, y1, x2, y2)) > REACH:
            raise RegionError(f"region {name} lies beyond {REACH:g} um, where the margin cannot be bounded")
        checked[name] = (x1, y1, x2, y2)
    return checked


def limit(value, rule_id):
    if value is None:
        return rules.load().limit(rule_id)
    if not number(value) or value < 0:
        raise RegionError(f"{rule_id} must be a non-negative number of um, not {value!r}")
    return float(value)


# SPACING
def distance(first, second):
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def least_spacing(boxes):
    best = None
    for first, second in itertools.combinations(sorted(boxes), 2):
        gap = distance(boxes[first], boxes[second])
        if best is None or gap < best[0]:
            best = (gap, (first, second))
    return best


# COLLINEAR MARGIN
class Projection:
    """Largest box distance of the best line for each normal direction, about the centre of the boxes."""

    def __init__(self, boxes):
        corners = np.array([(x, y) for x1, y1, x2, y2 in boxes for x in (x1, x2) for y in (y1, y2)])
        self.centre = (corners.min(axis=0) + corners.max(axis=0)) / 2
        self.lipschitz = float(np.hypot(*(corners - self.centre).T).max())
        self.middles = np.array([((x1 + x2) / 2, (y1 + y2) / 2) for x1, y1, x2, y2 in boxes]) - self.centre
        self.halves = np.array([((x2 - x1) / 2, (y2 - y1) / 2) for x1, y1, x2, y2 in boxes])

    def spans(self, theta):
        cos, sin = np.cos(theta), np.sin(theta)
        centres = np.outer(self.middles[:, 0], cos) + np.outer(self.middles[:, 1], sin)
        radii = np.outer(self.halves[:, 0], np.abs(cos)) + np.outer(self.halves[:, 1], np.abs(sin))
        return (centres - radii).max(axis=0), (centres + radii).min(axis=0)

    def __call__(self, theta):
        low, high = self.spans(theta)
        return np.maximum(0.0, (low - high) / 2)

    def line(self, theta):
        low, high = self.spans(np.array([theta]))
        middle = float(low[0] + high[0]) / 2
        normal = np.array([math.cos(theta), math.sin(theta)])
        along = np.array([-normal[1], normal[0]])
        foot = self.centre + middle * normal
        ends = (foot - self.lipschitz * along, foot + self.lipschitz * along)
        return Line(theta, float(middle + self.centre @ normal), tuple(tuple(float(item) for item in end) for end in ends))


def collinear_margin(boxes):
    """Least margin over sampled directions, a lower bound of the true margin, and the best line."""
    projection = Projection(list(boxes.values()))
    slope = projection.lipschitz

    # COARSE SAMPLES
    theta = np.arange(STEPS + 1) * (math.pi / STEPS)
    values = projection(theta)
    index = int(values.argmin())
    best, best_theta = float(values[index]), float(theta[index])
    starts, ends = theta[:-1], theta[1:]
    first, second = values[:-1], values[1:]
    floor = math.inf

    # REFINEMENT
    # Each interval is bounded below by its Lipschitz cone. An interval whose cone stays within
    # the band of the best sample is dropped, and its cone is kept in floor for the final bound.
    for attempt in range(ROUNDS + 1):
        cones = np.maximum(0.0, (first + second) / 2 - slope * (ends - starts) / 2)
        wide = cones < best - (TARGET - ROUNDING)
        if (~wide).any():
            floor = min(floor, float(cones[~wide].min()))
        starts, ends, first, second = starts[wide], ends[wide], first[wide], second[wide]
        if starts.size == 0:
            break
        if starts.size > WIDEST or attempt == ROUNDS:
            raise RegionError(f"collinear margin cannot be bounded within {TARGET:g} um "
                              f"after {ROUNDS} rounds ({starts.size} intervals open)")

        middles = (starts + ends) / 2
        middle_values = projection(middles)
        index = int(middle_values.argmin())
        if middle_values[index] < best:
            best, best_theta = float(middle_values[index]), float(middles[index])
        starts, ends = np.concatenate([starts, middles]), np.concatenate([middles, ends])
        first, second = np.concatenate([first, middle_values]), np.concatenate([middle_values, second])

    bound = max(0.0, min(floor, best) - ROUNDING)
    return best, bound, projection.line(best_theta % math.pi)


# CHECK
def check(boxes, crit=None, col=None):
    boxes = boxes_of(boxes)
    crit = limit(crit, "CRIT.a")
    col = limit(col, "COL.a")

    spacing, pair = least_spacing(boxes)
    result = Result(spacing=spacing, pair=pair, crit=crit, col=col)
    if spacing < crit:
        result.failures.append(f"spacing {spacing:.3f} um of {pair[0]}-{pair[1]} is below CRIT.a {crit:.3f} um")
    if len(boxes) == 2:
        return result

    result.margin, result.bound, result.line = collinear_margin(boxes)
    if result.margin <= col:
        result.failures.append(f"margin {result.margin:.4f} um is at or below COL.a {col:.3f} um")
    elif result.bound <= col:
        result.failures.append(f"margin {result.margin:.7f} um is undecided against COL.a {col:.3f} um, "
                               f"the true margin may be as low as {result.bound:.7f} um")
    return result


def summary(result, name="regions"):
    text = f"{name}: spacing {result.spacing:.3f} um ({result.pair[0]}-{result.pair[1]}) against CRIT.a {result.crit:.3f} um"
    if result.margin is not None:
        text += (f", margin {result.margin:.4f} um (line at {result.line.angle:.2f} deg) "
                 f"against COL.a {result.col:.3f} um")
    return text + (", pass" if result.passed else ", FAIL: " + "; ".join(result.failures))


def report(result, name="regions", file=None):
    print(summary(result, name), file=file or sys.stdout)


# SIZE
def copy_areas(groups_path, list_path, lef_folder):
    """Cell area in um2 of each copy's instances over every group, in the order of the copies."""
    listed = sidefile.read_list(groups_path)
    document = tomlfile.read(list_path, RegionError, "list of the block")
    cells = document.get("instances")
    if not isinstance(cells, dict):
        raise RegionError(f"{list_path}: no [instances] table")
    sizes, areas = {}, None
    for name, (_, copies) in listed.items():
        areas = areas or [0.0] * len(copies)
        if len(copies) != len(areas):
            raise RegionError(f"{groups_path}: group {name} has {len(copies)} copies, another {len(areas)}")
        for index, copy in enumerate(copies):
            for instance in copy:
                if instance not in cells:
                    raise RegionError(f"{list_path}: no instance {instance} of group {name}")
                cell = cells[instance]
                if cell not in sizes:
                    try:
                        width, height = lef.read_macro(Path(lef_folder) / f"{cell}.lef", cell)[0]
                    except lef.LefError as error:
                        raise RegionError(str(error)) from None
                    sizes[cell] = width * height
                areas[index] += sizes[cell]
    return areas


def check_size(boxes, areas, density):
    """Failures of regions too small to hold their copy's cells at the placement density."""
    failures = []
    if len(boxes) != len(areas):
        return [f"{len(boxes)} regions for {len(areas)} copies"]
    for (name, (x1, y1, x2, y2)), area in zip(boxes.items(), areas):
        room = (x2 - x1) * (y2 - y1) * density
        if area > room:
            failures.append(f"region {name} holds {area:.1f} um2 of cells, over {density:g} of its "
                            f"{(x2 - x1) * (y2 - y1):.1f} um2")
    return failures


# GROUP FILE
def load_density(path):
    document = tomlfile.read(Path(path), RegionError, "region file")
    density = document.get("density")
    if not number(density) or not 0 < density <= 1:
        raise RegionError(f"{path}: density must be a number in (0, 1], not {density!r}")
    return float(density)


def load(path):
    path = Path(path)
    document = tomlfile.read(path, RegionError, "region file")

    extra = sorted(set(document) - {"group", "density"})
    if extra:
        raise RegionError(f"{path}: unknown key {extra[0]!r}")
    groups = document.get("group")
    if not groups or not isinstance(groups, list) or not all(isinstance(group, dict) for group in groups):
        raise RegionError(f"{path}: needs one or more [[group]] tables")

    loaded = []
    for index, group in enumerate(groups, start=1):
        where = f"{path}: group {index}"
        if set(group) != {"name", "regions"}:
            raise RegionError(f"{where} must have exactly the keys name and regions, not {sorted(group)}")
        if not isinstance(group["name"], str) or not group["name"]:
            raise RegionError(f"{where}: name must be a non-empty string")
        try:
            loaded.append((group["name"], boxes_of(group["regions"])))
        except RegionError as error:
            raise RegionError(f"{path}: {group['name']}: {error}") from None
    return loaded


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pulse_warden.block.regions",
                                     description="Check the placement regions of critical groups for spacing and collinearity")
    parser.add_argument("file", help="TOML file of [[group]] tables with name and regions")
    parser.add_argument("--groups", help="the generator's list of groups, to size the regions")
    parser.add_argument("--list", help="the block's list of instances and their cells")
    parser.add_argument("--lef", help="folder of the cells' LEF")
    args = parser.parse_args(argv)
    sizing = (args.groups, args.list, args.lef)
    if any(sizing) and not all(sizing):
        parser.error("--groups, --list and --lef go together")
    try:
        loaded = load(args.file)
        results = [(name, check(boxes)) for name, boxes in loaded]
        if all(sizing):
            areas = copy_areas(args.groups, args.list, args.lef)
            density = load_density(args.file)
            for (name, boxes), (_, result) in zip(loaded, results):
                result.failures += check_size(boxes, areas, density)
    except (RegionError, rules.RuleTableError, sidefile.SideFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, result in results:
        report(result, name)
    if all(sizing):
        print(f"sizes: each copy holds {areas[0]:.1f} um2 of cells, at most {density:g} of its region")
    return 0 if all(result.passed for _, result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
