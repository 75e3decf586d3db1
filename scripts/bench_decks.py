#!/usr/bin/env python3
"""Times the rings and taps decks against the kit's DRC on the kit's cells, placed flat in one cell, on one core."""

import argparse
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402
import klayout.rdb as rdb  # noqa: E402

from pulse_warden import cdl  # noqa: E402
from pulse_warden.decks import layers, report, rings, taps  # noqa: E402

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
TOP = "sg13g2_stdcell_flat"
KIT_REPORT = ROOT / "doc" / "reports" / "sg13g2_stdcell.txt"
SUPPLIES = ("VDD", "VSS")
DECK_RULES = {"rings": tuple(rule for rule, *_ in rings.KINDS), "taps": (taps.RULE,)}
TARGET = 0.5

# Cells are kept 5 um apart, well past the farthest tap distance of any kit cell (1.725 um) and the
# kit's NWell spacing (NW.b1, 1.8 um), so that no cell changes a deck or DRC result of its neighbours.
GAP = 5.0

# run_drc.py's default rule set on one worker runs these decks one after the other. --density_thr sets
# the KLayout threads of every deck, not only of the density deck, and defaults to all cores.
DRC_DECKS = ("main", "density", "sg13g2_maximal")
DRC_OPTIONS = ("--mp=1", "--density_thr=1")


class BenchError(RuntimeError):
    pass


# KIT FILES
@dataclass
class Kit:
    gds: Path
    cdl: Path
    drc: Path


def kit_files(environ=os.environ):
    root = environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's cells and DRC cannot be found")
    base = Path(root) / KIT
    cells = base / "libs.ref" / LIBRARY
    kit = Kit(cells / "gds" / f"{LIBRARY}.gds", cells / "cdl" / f"{LIBRARY}.cdl",
              base / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py")
    for what, path in (("GDS", kit.gds), ("CDL", kit.cdl), ("DRC runner", kit.drc)):
        if not path.is_file():
            raise BenchError(f"{path}: the kit's {what} is missing (PDK_ROOT={root})")
    return kit


# PLACEMENT
def shelves(sizes, gap):
    """Lower-left corners for boxes of the given (width, height), in rows about as long as the whole is high."""
    area = sum((width + gap) * (height + gap) for width, height in sizes)
    length = math.isqrt(area)
    corners = []
    x = y = row_height = 0
    for width, height in sizes:
        if x > 0 and x + width > length:
            x, y, row_height = 0, y + row_height + gap, 0
        corners.append((x, y))
        x += width + gap
        row_height = max(row_height, height)
    return corners


def place(source, top_name=TOP, gap_um=GAP):
    """A new layout whose one flat cell holds every top cell of source once, and the box of each."""
    names = sorted(cell.name for cell in source.top_cells())
    if top_name in names:
        raise BenchError(f"the layout already has a cell {top_name}")
    boxes = [source.cell(name).bbox() for name in names]
    for name, box in zip(names, boxes):
        if box.empty():
            raise BenchError(f"cell {name} holds no shapes, so it cannot be placed")

    target = db.Layout()
    target.dbu = source.dbu
    top = target.create_cell(top_name)
    corners = shelves([(box.width(), box.height()) for box in boxes], round(gap_um / source.dbu))
    placed = {}
    for name, box, (x, y) in zip(names, boxes, corners):
        child = target.create_cell(name)
        child.copy_tree(source.cell(name))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(x - box.left, y - box.bottom)))
        placed[name] = db.Box(x, y, x + box.width(), y + box.height())

    # Layout.cells() still counts the pruned cells, so the cells left are counted one by one.
    top.flatten(-1, True)
    left = [cell.name for cell in target.each_cell() if cell.cell_index() != top.cell_index()]
    if left:
        raise BenchError(f"{len(left)} cells are left beside {top_name} after flattening, {left[0]} first")
    return target, placed


# NETLIST
def top_netlist(kit_cdl, names, top_name=TOP):
    """The kit's CDL text followed by a subcircuit that instantiates each cell once."""
    netlist = cdl.read(kit_cdl)
    if top_name.upper() in (name.upper() for name in netlist.subckts):
        raise BenchError(f"{kit_cdl}: already has a subcircuit {top_name}")
    lines = [f".SUBCKT {top_name} {' '.join(SUPPLIES)}"]
    for name in names:
        subckt = netlist.subckt(name)
        nets = [port.upper() if port.upper() in SUPPLIES else f"{name}_{port}" for port in subckt.ports]
        lines.append(f"X{name} {' '.join(nets)} {subckt.name}")
    lines.append(f".ENDS {top_name}")

    text = Path(kit_cdl).read_text().rstrip("\n") + "\n\n" + "\n".join(lines) + "\n"
    cdl.parse(text, kit_cdl)
    return text


# RUNS
@dataclass
class Run:
    name: str
    wall: float
    cpu: float
    counts: list = field(default_factory=list)

    def line(self):
        counts = "; ".join(self.counts)
        return f"{self.name}: {self.wall:.1f} s wall, {self.cpu:.1f} s CPU" + (f"; {counts}" if counts else "")


def timed(command, log):
    """Exit code, wall time and CPU time of the command and every process it waited for."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = time.perf_counter()
    try:
        with open(log, "w") as handle:
            code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    except OSError as error:
        raise BenchError(f"{command[0]} cannot be started: {error}") from None
    wall = time.perf_counter() - began
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return code, wall, cpu


def tail(log, lines=15):
    text = Path(log).read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def pinned(core, command):
    return ["taskset", "-c", str(core), *map(str, command)]


# DECK COUNTS
def kit_totals(path=KIT_REPORT):
    """Findings and objects checked per rule, from the totals of the committed kit report."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no kit report to compare the counts with")
    totals = {}
    for match in re.finditer(r"^(\S+): (\d+) findings of (\d+) objects checked", path.read_text(), re.MULTILINE):
        totals[match[1]] = (int(match[2]), int(match[3]))
    wanted = [rule for rules in DECK_RULES.values() for rule in rules]
    missing = [rule for rule in wanted if rule not in totals]
    if missing:
        raise BenchError(f"{path}: no totals line for {', '.join(missing)}")
    return totals


def deck_counts(path, deck, totals):
    """Count lines of one deck's report; a count of findings or of objects checked unlike the kit report's fails."""
    try:
        record = report.read(path)
    except report.ReportError as error:
        raise BenchError(str(error)) from None
    if record["deck"] != deck:
        raise BenchError(f"{path}: is a report of the {record['deck']} deck, not {deck}")
    lines = []
    for rule in DECK_RULES[deck]:
        found = sum(finding.get("rule") == rule for finding in record["findings"])
        checked = sum(cell["checked"].get(rule, 0) for cell in record["cells"])
        worst = [cell["worst"][rule] for cell in record["cells"] if rule in cell.get("worst", {})]
        kit_found, kit_checked = totals[rule]
        line = f"{rule} {found} findings of {checked} checked"
        if worst:
            line += f", greatest {max(worst):g} um"
        lines.append(line + f" (kit report {kit_found} of {kit_checked})")

        if (found, checked) != (kit_found, kit_checked):
            raise BenchError(f"{path}: {rule} has {found} findings of {checked} checked and the kit report "
                             f"{kit_found} of {kit_checked}, so the flat layout was not read as the kit's cells")
    return lines


def run_deck(deck, gds, netlist, out, core, totals):
    folder = out / deck
    log = out / f"{deck}.log"
    command = [sys.executable, "-m", "pulse_warden.cli", "check", gds, "--cdl", netlist, "--decks", deck,
               "--out", folder]
    code, wall, cpu = timed(pinned(core, command), log)
    if code != 0:
        raise BenchError(f"the {deck} deck exited with {code}, see {log}:\n{tail(log)}")
    return Run(deck, wall, cpu, deck_counts(folder / f"{deck}.json", deck, totals))


# KIT DRC
def drc_markers(code, log, run_dir, gds, top_name=TOP):
    """Markers and the rules that have them, of a run_drc.py run; exit 1 counts as violations only when the log and report agree."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    if code not in (0, 1) or "Total DRC Run time" not in text:
        raise BenchError(f"run_drc.py failed with exit {code}, see {log}:\n{tail(log) if text else '(no log)'}")

    stem = f"{Path(gds).stem}_{top_name}"
    for deck in DRC_DECKS:
        deck_log = Path(run_dir) / f"{stem}_{deck}.log"
        if not deck_log.is_file() or "completed in" not in deck_log.read_text(errors="replace"):
            raise BenchError(f"run_drc.py did not finish its {deck} deck, see {deck_log}")

    # run_drc.py merges the reports of its decks into one and removes the others.
    path = Path(run_dir) / f"{stem}_full.lyrdb"
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise BenchError(f"run_drc.py left no readable report: {str(error).splitlines()[0]}") from None
    markers = database.num_items()
    rules = sorted(category.name() for category in database.each_category() if category.num_items() > 0)

    said = "Violations were detected" in text if code else "No DRC violations detected" in text
    if not said or bool(markers) != bool(code):
        raise BenchError(f"run_drc.py exited with {code} and its report holds {markers} markers, see {log}")
    return markers, rules


def run_drc(kit, python, gds, out, core, top_name=TOP):
    run_dir = out / "drc"
    log = out / "drc.log"
    shutil.rmtree(run_dir, ignore_errors=True)
    command = [python, kit.drc, f"--path={gds}", f"--topcell={top_name}", f"--run_dir={run_dir}", *DRC_OPTIONS]
    code, wall, cpu = timed(pinned(core, command), log)
    markers, rules = drc_markers(code, log, run_dir, gds, top_name)
    return Run("kit DRC", wall, cpu, [f"{markers} markers of {len(rules)} rules ({', '.join(rules) or 'none'})"])


# RESULT
def result_lines(runs):
    """A line a run and the ratio; a missing run gives no ratio."""
    by_name = {run.name: run for run in runs}
    for name in ("rings", "taps", "kit DRC"):
        if name not in by_name:
            raise BenchError(f"no {name} run, so no ratio")
    rings, taps, drc = by_name["rings"], by_name["taps"], by_name["kit DRC"]
    if drc.cpu <= 0:
        raise BenchError(f"the kit DRC took {drc.cpu:g} s of CPU time, so no ratio")
    ratio = (rings.cpu + taps.cpu) / drc.cpu
    return [run.line() for run in runs] + [
        f"ratio (rings + taps) / kit DRC = {ratio:.3f} in CPU time, target at most {TARGET:g}"]


def md5(path):
    return hashlib.md5(Path(path).read_bytes()).hexdigest()


def bench(out, core, drc_python, gap=GAP, environ=os.environ):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "bench_decks.txt").unlink(missing_ok=True)

    # CHECKS BEFORE ANY RUN
    kit = kit_files(environ)
    if not drc_python:
        raise BenchError("PYTHON_EXE is not set, and run_drc.py needs a Python with the klayout module")
    if shutil.which(drc_python) is None:
        raise BenchError(f"{drc_python}: the Python of run_drc.py cannot be run")
    if shutil.which("taskset") is None:
        raise BenchError("taskset is not on PATH, so the runs cannot be held to one core")
    totals = kit_totals()

    # FLAT LAYOUT AND NETLIST
    source = layers.read_gds(kit.gds)
    layout, placed = place(source, gap_um=gap)
    gds = out / f"{TOP}.gds"
    netlist = out / f"{TOP}.cdl"
    layout.write(str(gds))
    netlist.write_text(top_netlist(kit.cdl, sorted(placed)))
    size = layout.top_cell().dbbox()

    lines = [f"{len(placed)} cells of {LIBRARY} placed flat in {TOP} ({size.width():g} x {size.height():g} um), "
             f"{gap:g} um apart, each run on core {core}",
             f"rings.py md5 {md5(ROOT / 'pulse_warden/decks/rings.py')}, "
             f"taps.py md5 {md5(ROOT / 'pulse_warden/decks/taps.py')}",
             f"run_drc.py {' '.join(DRC_OPTIONS)}, default rule set"]
    for line in lines:
        print(line, flush=True)

    # TIMED RUNS
    runs = []
    for deck in DECK_RULES:
        runs.append(run_deck(deck, gds, netlist, out, core, totals))
        print(runs[-1].line(), flush=True)
    runs.append(run_drc(kit, drc_python, gds, out, core))
    print(runs[-1].line(), flush=True)

    results = result_lines(runs)
    print(results[-1])
    (out / "bench_decks.txt").write_text("".join(line + "\n" for line in lines + results))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the rings and taps decks against the kit's DRC, on one core")
    parser.add_argument("--out", default="build/bench", help="folder of the layout, logs and bench_decks.txt")
    parser.add_argument("--core", type=int, default=0, help="the one core of every run")
    parser.add_argument("--drc-python", default=os.environ.get("PYTHON_EXE"), help="Python of run_drc.py")
    parser.add_argument("--gap", type=float, default=GAP, help="space between the placed cells in um")
    args = parser.parse_args(argv)
    if args.gap < 0:
        parser.error("--gap must not be negative")
    try:
        bench(ROOT / args.out, args.core, args.drc_python, args.gap)
    except (BenchError, cdl.CdlError, layers.LayoutError) as error:
        print(f"bench-decks: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
