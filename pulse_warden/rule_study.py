"""The rule study: threshold LET of every cell, and CRIT.a and COL.a against the measured critical charge.

It reads the committed critical-charge report (doc/reports/qcrit.md), the rule table and, for the
template's own bound on tap distance, the taps deck on hlib's GDS, and writes doc/reports/rule_study.md.
A figure that it needs and cannot read stops it; nothing falls back to a default.
"""

import argparse
import math
import re
import sys
from pathlib import Path

from . import rules
from .decks import layers as ly
from .decks import taps
from .see import search, study

HLIB = study.HLIB                      # hlib's cells with logic, whose least figure bounds the rules
KIT = study.KIT
CORNERS = ("tt", "ss")
RULE_CORNER = "ss"                     # the corner whose least critical charge the rules take
DERIVED = ("CRIT.a", "COL.a")
LEAST = "QCRIT.least"                 # the rule table's copy of the least figure
TABLES = {"hlib": "Every node of hlib at {corner}", "kit": "Every node of the kit's cells at {corner}"}
ROW = re.compile(r"\| (\S+) \| (\S+) \| ([^|]+?) \| ([^|]+?) \| (removed|added) \| (\d+) \|")
TOLERANCE_FC = 0.005                   # the report gives figures to 0.01 fC


class StudyError(ValueError):
    pass


# THE CRITICAL-CHARGE REPORT
def section(text, corner, path):
    """The text of one corner's section of the report."""
    heads = list(re.finditer(r"^## (\w+) \(", text, re.MULTILINE))
    for index, head in enumerate(heads):
        if head[1] == corner:
            end = heads[index + 1].start() if index + 1 < len(heads) else len(text)
            return text[head.end():end]
    raise StudyError(f"{path}: no {corner} section")


def node_rows(text, title, path):
    """(cell, node, figure or outcome, sense) of each row of the node table under title."""
    start = text.find(title)
    if start < 0:
        raise StudyError(f"{path}: no table '{title}'")
    lines = text[start:].splitlines()[1:]
    while lines and not lines[0].strip():
        lines.pop(0)
    if len(lines) < 2 or not lines[0].startswith("| cell | node |"):
        raise StudyError(f"{path}: the table '{title}' has no header")
    rows = []
    for line in lines[2:]:
        if not line.strip():
            break
        match = ROW.fullmatch(line.strip())
        if match is None:
            raise StudyError(f"{path}: cannot read the row {line.strip()!r} of '{title}'")
        cell, node, figure = match[1], match[2], match[3].strip()
        if figure in (search.NO_UPSET, search.UPSET_BELOW):
            rows.append((cell, node, figure, match[5]))
            continue
        try:
            value = float(figure)
        except ValueError:
            raise StudyError(f"{path}: {cell} node {node} has the figure {figure!r}, neither a number nor an "
                             f"outcome") from None
        if not math.isfinite(value) or value <= 0:
            raise StudyError(f"{path}: {cell} node {node} has the figure {figure!r}")
        rows.append((cell, node, value, match[5]))
    if not rows:
        raise StudyError(f"{path}: the table '{title}' has no rows")
    return rows


def least(path, cells, corner, kind):
    """{cell: (least figure in fC, node, sense)} at one corner; every cell must be there with a figure.

    A node that upsets below Qmin stops the study, because the cell's figure would be overstated. A node
    that does not upset up to Qmax is left out of the least, and a cell with no other node stops it.
    """
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no critical-charge report; run make qcrit")
    text = path.read_text(errors="replace")
    rows = node_rows(section(text, corner, path), TABLES[kind].format(corner=corner), path)
    found = {}
    for cell in cells:
        mine = [(figure, node, sense) for name, node, figure, sense in rows if name == cell]
        if not mine:
            raise StudyError(f"{path}: {cell} is missing from the {corner} table")
        below = [node for figure, node, _ in mine if figure == search.UPSET_BELOW]
        if below:
            raise StudyError(f"{path}: {cell} node {below[0]} upsets below Qmin at {corner}, so it has no figure")
        numbers = [row for row in mine if not isinstance(row[0], str)]
        if not numbers:
            raise StudyError(f"{path}: {cell} does not upset up to Qmax at {corner}, so it has no least figure")
        found[cell] = min(numbers)
    return found


# THE TEMPLATE'S BOUND ON TAP DISTANCE
def template_bound(gds_folder, cells, table):
    """{kind: (greatest distance in um over hlib's cells, cell)} from the taps deck's own measure."""
    limit_um = table.limit(taps.RULE)
    worst = {}
    for cell in cells:
        layout = ly.read_gds(Path(gds_folder) / f"{cell}.gds")
        layers = ly.Layers(layout, layout.top_cell())
        cap = round(taps.CAP * limit_um / layers.dbu)
        for item in taps.measure(layers, limit_um / layers.dbu, cap, taps.TOLERANCE / layers.dbu):
            if item.polygon is None or item.low is None or item.high is None:
                raise StudyError(f"{cell}: the taps deck has no figure for a {item.kind.upper()} active")
            distance = taps.ceil_um(layers, item.high)
            if distance > worst.get(item.kind, (-1.0, ""))[0]:
                worst[item.kind] = (distance, cell)
    for kind in ("nmos", "pmos"):
        if kind not in worst:
            raise StudyError(f"no {kind.upper()} active in {', '.join(cells)}")
    return worst


# THE STUDY
def run(qcrit_path, gds_folder, table):
    hlib = {corner: least(qcrit_path, HLIB, corner, "hlib") for corner in CORNERS}
    kit = {corner: least(qcrit_path, KIT, corner, "kit") for corner in CORNERS}
    cell, (figure, node, _) = min(hlib[RULE_CORNER].items(), key=lambda item: item[1])
    stated = table.limit(LEAST)
    if abs(stated - figure) > TOLERANCE_FC:
        raise StudyError(f"{table.path}: {LEAST} is {stated:g} fC, but the least critical charge of hlib at "
                         f"{RULE_CORNER} in {qcrit_path} is {figure:.2f} fC ({cell} {node})")
    return {"hlib": hlib, "kit": kit, "least": (figure, cell, node),
            "template": template_bound(gds_folder, [*HLIB, "TAP", "FILL"], table)}


def threshold_rows(found, let_q, depth_um):
    rows = []
    for cell in found["tt"]:
        figures = [found[corner][cell] for corner in CORNERS]
        cells = [f"{figure:.2f} fC ({node}, {sense}), {rules.threshold_let(let_q, depth_um, figure):.2f}"
                 for figure, node, sense in figures]
        rows.append(f"| {cell} | " + " | ".join(cells) + " |")
    return rows


def write(result, table, qcrit_path):
    let_q, depth, design = table.limit("LET.q"), table.limit("DEPTH.c"), table.limit("LET.design")
    angle = table.limit("ANGLE.max")
    figure, cell, node = result["least"]
    track = rules.critical_track(let_q, design, figure)
    radius = rules.collection_radius(let_q, depth, design, figure)
    out = ["<!-- Generated by make rule-study (python -m pulse_warden.rule_study); do not edit. -->", "",
           "# Rule study", "",
           f"The figures of `doc/rules.rst`, from `{qcrit_path}`, the rule table `rules/rule_table.toml` and the "
           "taps deck on hlib's GDS. A cell's figure is its least critical charge over its nodes and input vectors, "
           "with that node and whether the strike removed charge (a node at 1, collected by an NMOS drain) or added "
           "it (a node at 0, collected by a PMOS drain). Its threshold LET is the LET at which a track through the "
           "collection depth frees that charge.",
           "", "## Inputs", "",
           "| input | value |", "| --- | --- |",
           f"| LET.q | {let_q:g} pC/um per MeV cm2/mg |",
           f"| collection depth (DEPTH.c) | {depth:g} um |",
           f"| design LET (LET.design) | {design:g} MeV cm2/mg |",
           f"| steepest track guarded by CRIT.a (ANGLE.max) | {angle:g} deg from the normal |",
           f"| least critical charge of hlib at {RULE_CORNER} (QCRIT.least) | {figure:.2f} fC ({cell}, node {node}) |",
           "", "## Threshold LET", "",
           f"Threshold LET = critical charge / (LET.q x {depth:g} um), in MeV cm2/mg.", "",
           "| cell | tt: least, threshold LET | ss: least, threshold LET |", "| --- | --- | --- |",
           *threshold_rows(result["hlib"], let_q, depth), *threshold_rows(result["kit"], let_q, depth),
           "", "## Derived limits", "",
           f"Critical track at the design LET: {figure:.2f} fC / (LET.q x {design:g}) = {track:.4f} um. "
           f"Collection radius of a track square to the die: sqrt({depth:g}^2 - {track:.4f}^2) = {radius:.4f} um.", "",
           "| rule | derived (um) | on the grid | stated (um) | in force (um) |", "| --- | --- | --- | --- | --- |"]
    for rule_id in DERIVED:
        rule = table.rule(rule_id)
        exact, grid = rules.derived(rule, table)
        out.append(f"| {rule_id} | {exact:.4f} | {grid:g} | {rule.stated:g} | {rule.value:g} |")
    out += ["", "## The template's own bound on tap distance", "",
            "The farthest point of any MOS active of hlib's cells from contacted tap of its well, from the taps deck.", "",
            "| MOS | greatest distance (um) | cell |", "| --- | --- | --- |"]
    for kind in ("nmos", "pmos"):
        distance, where = result["template"][kind]
        out.append(f"| {kind.upper()} | {distance:g} | {where} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pulse_warden.rule_study", description=__doc__.splitlines()[0])
    parser.add_argument("--qcrit", default="doc/reports/qcrit.md", help="the critical-charge report")
    parser.add_argument("--gds", default="build/gds", help="folder of hlib's GDS")
    parser.add_argument("--rules", default=str(rules.DEFAULT), help="rule table")
    parser.add_argument("--out", default="build/reports/rule_study.md")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.unlink(missing_ok=True)
    try:
        table = rules.load(args.rules)
        result = run(args.qcrit, args.gds, table)
        text = write(result, table, args.qcrit)
    except (StudyError, rules.RuleTableError, ly.LayoutError) as error:
        print(f"rule-study: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
