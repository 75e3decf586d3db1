"""Metal1 space beside wide lines (the kit's rule M1.e), judged over the whole parallel run."""

import argparse
import itertools
import json
import sys
from dataclasses import dataclass
from typing import NamedTuple
from pathlib import Path

import klayout.db as db

from ..decks import layers
from . import template

RULE = "M1.e"
KEYS = {"space": "M1_e", "width": "M1_e_w", "run": "M1_e_cr"}
FLIPS = list(itertools.product((False, True), repeat=2))      # left and right cell mirrored about their y axis


class WideSpaceError(ValueError):
    pass


@dataclass(frozen=True)
class Limits:
    space: float                  # um, least space beside a wide line
    width: float                  # um, a line wider than this is wide
    run: float                    # um, a parallel run longer than this is held to space
    source: str


class RowCell(NamedTuple):
    name: str
    metal: db.Region              # boundary's lower left corner at the origin
    width: int                    # database units
    dbu: float


@dataclass(frozen=True)
class Finding:
    where: str
    box: tuple                    # um, the space between the facing edges
    run: float                    # um
    space: float                  # um, least over the run

    def line(self, limits):
        x1, y1, x2, y2 = self.box
        return (f"{self.where}: {RULE} {self.space:.3f} um over a run of {self.run:.3f} um in ({x1:g}, {y1:g}; "
                f"{x2:g}, {y2:g}), under {limits.space:g} um beside a line wider than {limits.width:g} um")


# LIMITS
def rule_files():
    """The JSON files that the kit's run_drc.py reads its values from, in its own order."""
    drc = layers.kit_root() / "libs.tech" / "klayout" / "tech" / "drc"
    return [drc.parent.parent / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json",
            drc / "rule_decks" / "sg13g2_tech_default.json"]


def read_limits(paths=None):
    paths = rule_files() if paths is None else [Path(path) for path in paths]
    for path in paths:
        if path.is_file():
            break
    else:
        raise WideSpaceError("none of the kit's DRC value files is there: " + ", ".join(map(str, paths)))
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        values = {name: float(rules[key]) for name, key in KEYS.items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise WideSpaceError(f"{path}: no {RULE} values can be read ({type(error).__name__}: {error})") from None
    if min(values.values()) <= 0:
        raise WideSpaceError(f"{path}: {RULE} values must be positive, not {values}")
    return Limits(source=str(path), **values)


# MEASUREMENT
def wide_lines(metal, dbu, limits):
    half = round(limits.width / 2 / dbu)
    return metal.merged().sized(-half).sized(half)


def findings(metal, dbu, limits, where):
    """Edge pairs closer than the space to a wide part, joined where they touch, over the longest run on either side.

    The kit's deck filters each edge pair by its own projection, so a line that faces two wide parts
    of one polygon in turn (a pin beside a wire) passes there however long the two runs are together.
    """
    metal = metal.merged()
    wide = wide_lines(metal, dbu, limits)
    pairs = [(pair, pair.polygon(0)) for pair in
             metal.separation_check(wide, round(limits.space / dbu), False, db.Region.Projection, None, 1, None).each()]

    found = []
    placed = 0
    for cluster in db.Region([polygon for _, polygon in pairs]).merged().each():
        members = [pair for pair, polygon in pairs if cluster.inside(polygon.bbox().center())]
        placed += len(members)
        runs = [db.Edges([pair.first for pair in members]), db.Edges([pair.second for pair in members])]
        run = max(edge.length() for edges in runs for edge in edges.merged().each())
        if run <= round(limits.run / dbu):
            continue
        box = cluster.bbox()
        found.append(Finding(where, tuple(round(value * dbu, 4) for value in (box.left, box.bottom, box.right, box.top)),
                             round(run * dbu, 4), round(min(pair.distance() for pair in members) * dbu, 4)))
    if placed != len(pairs):
        raise WideSpaceError(f"{where}: {len(pairs)} edge pairs, of which {placed} fall in a joined run")
    return sorted(found, key=lambda finding: (finding.box[1], finding.box[0]))


def metal1(layout, cell, name):
    index = layout.find_layer(*template.METAL1)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise WideSpaceError(f"{name}: no Metal1 to check")
    return region


def read(path):
    try:
        layout = layers.read_gds(path)
    except layers.LayoutError as error:
        raise WideSpaceError(str(error)) from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WideSpaceError(f"{path}: {len(tops)} top cells, where one is expected")
    return layout, tops[0]


# LAYOUTS
def check_layout(path, limits):
    layout, top = read(path)
    return findings(metal1(layout, top, top.name), layout.dbu, limits, top.name)


def row_cell(path):
    layout, top = read(path)
    boundary_index = layout.find_layer(*template.BOUNDARY)
    boundary = db.Region() if boundary_index is None else db.Region(top.begin_shapes_rec(boundary_index))
    if boundary.is_empty():
        raise WideSpaceError(f"{path}: {top.name} has no boundary shape, so it cannot be abutted")
    box = boundary.bbox()
    metal = metal1(layout, top, top.name).moved(-box.left, -box.bottom)
    return RowCell(top.name, metal, box.width(), layout.dbu)


def check_abutment(paths, limits):
    """Every ordered pair of row cells side by side, each as drawn and mirrored about its vertical axis."""
    if not paths:
        raise WideSpaceError("no row cell to abut")
    cells = [row_cell(path) for path in paths]
    if len({cell.dbu for cell in cells}) != 1:
        raise WideSpaceError("the cells do not share one database unit")
    found = []
    for (left, right), flips in itertools.product(itertools.product(cells, repeat=2), FLIPS):
        placed = db.Region()
        x = 0
        for cell, flip in zip((left, right), flips):
            shape = cell.metal.transformed(db.Trans(db.Trans.M90, cell.width, 0)) if flip else cell.metal
            placed += shape.moved(x, 0)
            x += cell.width
        where = " | ".join(f"{cell.name}{' FN' if flip else ''}" for cell, flip in zip((left, right), flips))
        found += findings(placed, left.dbu, limits, where)
    return found


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pulse_warden.layout.wide_space",
                                     description=f"{RULE} over whole parallel runs, on layouts or abutted row cells")
    parser.add_argument("gds", nargs="+", help="layouts, one top cell each")
    parser.add_argument("--abut", action="store_true",
                        help="also place every ordered pair of the cells side by side, each as drawn and mirrored")
    args = parser.parse_args(argv)
    try:
        limits = read_limits()
        found = [finding for path in args.gds for finding in check_layout(path, limits)]
        if args.abut:
            found += check_abutment(args.gds, limits)
    except WideSpaceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for finding in found:
        print(finding.line(limits))
    checked = len(args.gds) + (len(FLIPS) * len(args.gds) ** 2 if args.abut else 0)
    print(f"{RULE}: {len(found)} findings in {checked} layouts ({limits.space:g} um beside lines wider than "
          f"{limits.width:g} um over runs of more than {limits.run:g} um, from {limits.source})")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
