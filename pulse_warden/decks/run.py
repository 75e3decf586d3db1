"""Runs a set of decks on the cells of one GDS and writes their reports."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cdl as cdl_reader
from .. import rules, sidefile
from ..block import netlist as block_netlist
from . import collinear, junctions, report, rings, separation, spacing, supply, taps
from . import layers as ly
from . import lvs as kit_lvs

DECKS = ("rings", "supply", "taps", "spacing", "collinear")
GROUP_DECKS = {"spacing": spacing, "collinear": collinear}
DECK_RULES = {"rings": [rule for rule, *_ in rings.KINDS], "supply": [supply.RULE], "taps": [taps.RULE],
              "spacing": [spacing.RULE], "collinear": [collinear.RULE]}
ERRORS = (ly.LayoutError, cdl_reader.CdlError, sidefile.SideFileError, rules.RuleTableError,
          kit_lvs.LvsError, report.ReportError, separation.SeparationError, block_netlist.NetlistError)


def expand(pattern, cell):
    return Path(str(pattern).replace("{cell}", cell))


def top_cells(layout):
    return sorted(cell.name for cell in layout.top_cells())


def read_cell_list(path):
    """Cell names, one a line; blank lines and lines from # on are left out."""
    path = Path(path)
    if not path.is_file():
        raise report.ReportError(f"{path}: no such cell list")
    names = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.partition("#")[0].split()
        if len(words) > 1:
            raise report.ReportError(f"{path}: line {number}: one cell name a line, not {line.strip()!r}")
        if words and words[0] in names:
            raise report.ReportError(f"{path}: line {number}: {words[0]} is listed twice")
        names += words
    if not names:
        raise report.ReportError(f"{path}: names no cell")
    return names


def left_out(layout, names, cell_list, decks, table):
    """A result that lists each cell of the layout outside the cell list as not checked, per deck."""
    reason = f"not in the cell list {Path(cell_list).name}"
    results = {deck: [] for deck in decks}
    for name in sorted(cell.name for cell in layout.each_cell() if cell.name not in names):
        for deck in decks:
            result = report.CellResult.of(name, table, DECK_RULES[deck], least=deck in GROUP_DECKS)
            for rule in DECK_RULES[deck]:
                result.checked[rule] = 0
                result.not_checked[rule] = reason
            results[deck].append(result)
    return results


class Job:
    """One cell or block of the layout with its CDL and side file."""

    def __init__(self, gds, layout, cell, cdl, sidefile_pattern, default_sidefile, decks, block=False):
        if layout.cell(cell) is None:
            raise ly.LayoutError(f"{gds}: no cell {cell}")
        self.gds, self.cell, self.block = gds, cell, block
        self.layers = None
        if {"rings", "supply", "taps"} & set(decks):
            self.layers = ly.Layers(layout, layout.cell(cell))
        self.netlist = None
        self.cdl = []
        if {"rings", "supply", *GROUP_DECKS} & set(decks):
            if not cdl:
                raise cdl_reader.CdlError(f"{cell}: the {', '.join(decks)} decks need a CDL (--cdl)")
            self.cdl = [expand(pattern, cell) for pattern in cdl]
            self.netlist = cdl_reader.read(self.cdl)
            self.netlist.subckt(cell)
        self.side = None
        if {"supply", *GROUP_DECKS} & set(decks):
            if default_sidefile:
                self.side = sidefile.default(self.netlist, cell)
            elif sidefile_pattern is None:
                raise sidefile.SideFileError(f"{cell}: the {', '.join(decks)} decks need a side file "
                                             "(--sidefile or --default-sidefiles)")
            elif block:
                self.side = sidefile.read_block(expand(sidefile_pattern, cell), self.netlist, cell)
            else:
                self.side = sidefile.read_cell(expand(sidefile_pattern, cell), self.netlist, cell)


    def schematic(self, folder):
        """The one CDL file that the kit's LVS reads: the file given, or the files given joined in order."""
        if len(self.cdl) == 1:
            return self.cdl[0]
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        joined = folder / f"{self.cell}.joined.cdl"
        joined.write_text("".join(path.read_text().rstrip("\n") + "\n\n" for path in self.cdl))
        return joined


def checked_groups(groups, copies):
    """The groups whose every copy gave a node, by name, with their instances."""
    return {group.name: (group.kind, group.instances) for group in groups
            if len(group.copies) in copies and all(group.copies)}


def group_decks(job, decks, table, folder, listed):
    """The spacing and collinear decks on one job, from one kit LVS run."""
    wanted = [deck for deck in GROUP_DECKS if deck in decks]
    if not job.side.groups:
        results = {}
        for deck in wanted:
            rule = GROUP_DECKS[deck].RULE
            results[deck] = report.CellResult.of(job.cell, table, [rule], least=True)
            results[deck].checked[rule] = 0
            results[deck].notes.append(f"{rule}: the side file names no critical group")
        return results

    done = kit_lvs.run(job.gds, job.cell, job.schematic(folder), folder)
    print(f"{job.cell}: the kit LVS took {done.seconds:.1f} s", flush=True)
    database = junctions.Database(done.database, done.layer_names)
    if job.block:
        groups = junctions.block_nodes(database, job.side)
    else:
        groups = junctions.cell_nodes(database, job.side)

    def box_um(box):
        return [round(value * database.dbu, 4) for value in (box.left, box.bottom, box.right, box.top)]

    results = {}
    for deck in wanted:
        module = GROUP_DECKS[deck]
        result = module.check(groups, job.cell, table, database.dbu, box_um)
        if job.block:
            result.block = True
            if listed is not None:
                path, entries = listed
                checked = checked_groups(groups, module.COPIES)
                expected = {name: entry for name, entry in entries.items()
                            if sidefile.COPIES[entry[0]] in module.COPIES}
                found = sidefile.differences(checked, expected)
                result.groups = {"list": str(path), "checked": len(checked), "mismatch": len(found),
                                 "differences": found}
        results[deck] = result
    return results


def check(gds, out, decks=DECKS, cells=None, cdl=None, sidefile_pattern=None, default_sidefiles=False,
          rule_table=rules.DEFAULT, jobs=None, block=False, groups=None, cell_list=None):
    """Every deck asked for on every cell; an error raises before any report is written.

    With block, each cell is a routed block whose side file names instances, and groups is the
    generator's list of groups that the spacing and collinear decks compare with what they checked.
    With cell_list, the cells that it names are checked, and every other cell of the layout is
    reported as not checked.
    """
    out = Path(out)
    unknown = set(decks) - set(DECKS)
    if unknown or not decks:
        raise report.ReportError(f"unknown decks {sorted(unknown)}; choose from {', '.join(DECKS)}")
    if block and (set(decks) - set(GROUP_DECKS) or default_sidefiles):
        raise report.ReportError("a block takes only the spacing and collinear decks, with its own side file")
    if groups is not None and not block:
        raise report.ReportError("a list of groups (--groups) is a block's, so it needs --block")
    for deck in decks:
        report.remove(out, deck)
    if cell_list is not None and (cells or block):
        raise report.ReportError("a cell list (--cell-list) takes the place of --cell, and a block has no cell list")

    if isinstance(cdl, (str, Path)):
        cdl = [cdl]
    table = rules.load(rule_table)
    listed = None if groups is None else (groups, sidefile.read_list(groups))
    layout = ly.read_gds(gds)
    names = cells or top_cells(layout)
    results = {deck: [] for deck in decks}
    if cell_list is not None:
        names = read_cell_list(cell_list)
        results = left_out(layout, names, cell_list, decks, table)
    work = [Job(gds, layout, name, cdl, sidefile_pattern, default_sidefiles, decks, block) for name in names]

    for job in work:
        if "rings" in decks:
            results["rings"].append(rings.check(job.layers, job.netlist, job.cell, table))
        if "taps" in decks:
            results["taps"].append(taps.check(job.layers, job.cell, table))
    if "supply" in decks:
        def one(job):
            folder = out / "lvs" / job.cell
            return supply.check(job.gds, job.schematic(folder), job.side, job.layers, job.cell, table,
                                folder, rings.has_rings(job.layers))
        with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
            results["supply"] += list(pool.map(one, work))
    if set(GROUP_DECKS) & set(decks):
        def grouped(job):
            return group_decks(job, decks, table, out / "lvs" / job.cell, listed)
        with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
            for found in pool.map(grouped, work):
                for deck, result in found.items():
                    results[deck].append(result)

    return {deck: report.write(out, deck, gds, results[deck]) for deck in decks}


def summarise(paths, out):
    """Merges deck reports into out/DECK.json and out/summary.txt; returns the bench figures."""
    out = Path(out)
    (out / "summary.txt").unlink(missing_ok=True)
    decks = report.merge(paths)
    figures = report.figures(decks)
    lines = []
    for deck, record in decks.items():
        (out / f"{deck}.json").write_text(report.json.dumps(record, indent=1) + "\n")
        lines += report.summary_lines(record)
    lines += [f"{name} = {value}" for name, value in figures.items()]
    (out / "summary.txt").write_text("".join(line + "\n" for line in lines))
    return figures


def table(paths):
    return "\n".join(report.table_lines(report.merge(paths)))
