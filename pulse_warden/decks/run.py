"""Runs a set of decks on the cells of one GDS and writes their reports."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cdl as cdl_reader
from .. import rules, sidefile
from . import layers as ly
from . import report, rings, supply, taps

DECKS = ("rings", "supply", "taps")
ERRORS = (ly.LayoutError, cdl_reader.CdlError, sidefile.SideFileError, rules.RuleTableError,
          supply.LvsError, report.ReportError)


def expand(pattern, cell):
    return Path(str(pattern).replace("{cell}", cell))


def top_cells(layout):
    return sorted(cell.name for cell in layout.top_cells())


class Job:
    """One cell of the layout with its CDL and side file."""

    def __init__(self, gds, layout, cell, cdl, sidefile_pattern, default_sidefile, decks):
        if layout.cell(cell) is None:
            raise ly.LayoutError(f"{gds}: no cell {cell}")
        self.gds, self.cell = gds, cell
        self.layers = ly.Layers(layout, layout.cell(cell))
        self.netlist = None
        self.cdl = None
        if {"rings", "supply"} & set(decks):
            if cdl is None:
                raise cdl_reader.CdlError(f"{cell}: the rings and supply decks need a CDL (--cdl)")
            self.cdl = expand(cdl, cell)
            self.netlist = cdl_reader.read(self.cdl)
            self.netlist.subckt(cell)
        self.side = None
        if "supply" in decks:
            if default_sidefile:
                self.side = sidefile.default(self.netlist, cell)
            elif sidefile_pattern is None:
                raise sidefile.SideFileError(f"{cell}: the supply deck needs a side file (--sidefile or --default-sidefiles)")
            else:
                self.side = sidefile.read_cell(expand(sidefile_pattern, cell), self.netlist, cell)


def check(gds, out, decks=DECKS, cells=None, cdl=None, sidefile_pattern=None, default_sidefiles=False,
          rule_table=rules.DEFAULT, jobs=None):
    """Every deck asked for on every cell; an error raises before any report is written."""
    out = Path(out)
    unknown = set(decks) - set(DECKS)
    if unknown or not decks:
        raise report.ReportError(f"unknown decks {sorted(unknown)}; choose from {', '.join(DECKS)}")
    for deck in decks:
        for suffix in ("json", "lyrdb", "txt"):
            (out / f"{deck}.{suffix}").unlink(missing_ok=True)

    table = rules.load(rule_table)
    layout = ly.read_gds(gds)
    names = cells or top_cells(layout)
    work = [Job(gds, layout, name, cdl, sidefile_pattern, default_sidefiles, decks) for name in names]

    results = {deck: [] for deck in decks}
    for job in work:
        if "rings" in decks:
            results["rings"].append(rings.check(job.layers, job.netlist, job.cell, table))
        if "taps" in decks:
            results["taps"].append(taps.check(job.layers, job.cell, table))
    if "supply" in decks:
        def one(job):
            return supply.check(job.gds, job.cdl, job.side, job.layers, job.cell, table,
                                out / "lvs" / job.cell, rings.has_rings(job.layers))
        with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
            results["supply"] = list(pool.map(one, work))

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
