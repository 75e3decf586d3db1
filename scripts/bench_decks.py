#!/usr/bin/env python3
"""Times the rings and taps decks against the kit's DRC on one core, on two layouts: the kit's cells placed flat
in one cell, and the flow's own gcd example for ihp-sg13g2, routed into build/."""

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
DRC_OPTIONS = ("--run_mode=deep", "--mp=1", "--density_thr=1")

# THE ROUTED BLOCK: the flow's own example, run as the flow ships it
GCD = "gcd"
GCD_CONFIG = Path("designs") / "ihp-sg13g2" / GCD / "config.mk"
GCD_RESULTS = Path("results") / "ihp-sg13g2" / GCD / "base"
COUNT_OBJECTS = ("nmos gates", "pmos gates")        # the rings deck's device count against the CDL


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


def deck_record(path, deck):
    try:
        record = report.read(path)
    except report.ReportError as error:
        raise BenchError(str(error)) from None
    if record["deck"] != deck:
        raise BenchError(f"{path}: is a report of the {record['deck']} deck, not {deck}")
    return record


def rule_counts(record, rule):
    """Findings, objects checked and the line that says both, with the greatest figure where there is one."""
    found = sum(finding.get("rule") == rule for finding in record["findings"])
    checked = sum(cell["checked"].get(rule, 0) for cell in record["cells"])
    worst = [cell["worst"][rule] for cell in record["cells"] if rule in cell.get("worst", {})]
    line = f"{rule} {found} findings of {checked} checked" + (f", greatest {max(worst):g} um" if worst else "")
    return found, checked, line


def deck_counts(path, deck, totals):
    """Count lines of one deck's report; a count of findings or of objects checked unlike the kit report's fails."""
    record = deck_record(path, deck)
    lines = []
    for rule in DECK_RULES[deck]:
        found, checked, line = rule_counts(record, rule)
        kit_found, kit_checked = totals[rule]
        lines.append(line + f" (kit report {kit_found} of {kit_checked})")
        if (found, checked) != (kit_found, kit_checked):
            raise BenchError(f"{path}: {rule} has {found} findings of {checked} checked and the kit report "
                             f"{kit_found} of {kit_checked}, so the flat layout was not read as the kit's cells")
    return lines


def block_counts(path, deck):
    """Count lines of one deck's report on the routed block; a device-count finding fails."""
    record = deck_record(path, deck)
    for finding in record["findings"]:
        if any(name in COUNT_OBJECTS for name in finding.get("objects", [])):
            raise BenchError(f"{path}: the {deck} deck found a device count unlike the CDL's "
                             f"({finding.get('message')}), so the layout was not read as the netlist")
    return [rule_counts(record, rule)[2] for rule in DECK_RULES[deck]]


def run_deck(deck, gds, netlist, out, core, counts, folder_name=None):
    """One timed deck run; counts reads its report and stops the bench on what it must not hold."""
    folder = out / (folder_name or deck)
    log = out / f"{folder_name or deck}.log"
    command = [sys.executable, "-m", "pulse_warden.cli", "check", gds, "--cdl", netlist, "--decks", deck,
               "--out", folder]
    code, wall, cpu = timed(pinned(core, command), log)
    if code != 0:
        raise BenchError(f"the {deck} deck exited with {code}, see {log}:\n{tail(log)}")
    return Run(deck, wall, cpu, counts(folder / f"{deck}.json", deck))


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


def run_drc(kit, python, gds, out, core, top_name=TOP, name="drc"):
    run_dir = out / name
    log = out / f"{name}.log"
    shutil.rmtree(run_dir, ignore_errors=True)
    command = [python, kit.drc, f"--path={gds}", f"--topcell={top_name}", f"--run_dir={run_dir}", *DRC_OPTIONS]
    code, wall, cpu = timed(pinned(core, command), log)
    markers, rules = drc_markers(code, log, run_dir, gds, top_name)
    return Run("kit DRC", wall, cpu, [f"{markers} markers of {len(rules)} rules ({', '.join(rules) or 'none'})"])


# RESULT
def result_lines(runs, layout="flat"):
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
        f"{layout} ratio (rings + taps) / kit DRC = {ratio:.3f} in CPU time, target at most {TARGET:g}"]


def md5(path):
    return hashlib.md5(Path(path).read_bytes()).hexdigest()


# THE ROUTED BLOCK
def flow_home(environ=os.environ):
    home = environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set, so the flow's gcd example cannot be run")
    for path in (Path(home) / "Makefile", Path(home) / GCD_CONFIG):
        if not path.is_file():
            raise BenchError(f"{path}: the flow's file is missing (FLOW_HOME={home})")
    return Path(home)


def run_flow(flow, work, cores, make="make"):
    """Runs the flow's gcd example into work and returns its final GDS and ODB; a failed run stops the bench."""
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = [make, "-j1", "-C", work, "-f", flow / "Makefile", f"DESIGN_CONFIG={flow / GCD_CONFIG}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow}", f"NUM_CORES={cores}"]
    try:
        with open(log, "w") as handle:
            code = subprocess.run(list(map(str, command)), stdout=handle, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise BenchError(f"{make} cannot be started: {error}") from None
    if code != 0:
        raise BenchError(f"the flow's {GCD} run failed with exit {code}, see {log}:\n{tail(log)}")
    final = {suffix: work / GCD_RESULTS / f"6_final.{suffix}" for suffix in ("gds", "odb")}
    for path in final.values():
        if not path.is_file():
            raise BenchError(f"{path}: the flow's {GCD} run left no final file")
    return final["gds"], final["odb"]


def block_netlist(odb, kit_cdl, out, openroad="openroad"):
    """The kit's CDL followed by the block's, from OpenROAD's write_cdl with the fillers, whose decaps hold MOS."""
    written = out / f"{GCD}.write_cdl.cdl"
    written.unlink(missing_ok=True)
    script = out / "write_cdl.tcl"
    script.write_text(f"read_db {{{odb}}}\nwrite_cdl -include_fillers -masters {{{kit_cdl}}} {{{written}}}\n")
    log = out / "write_cdl.log"
    try:
        with open(log, "w") as handle:
            code = subprocess.run([openroad, "-no_init", "-exit", str(script)], stdout=handle,
                                  stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise BenchError(f"{openroad} cannot be started: {error}") from None
    if code != 0:
        raise BenchError(f"OpenROAD's write_cdl exited with {code}, see {log}:\n{tail(log)}")
    if not written.is_file():
        raise BenchError(f"{written}: OpenROAD's write_cdl wrote no CDL, see {log}")
    text = Path(kit_cdl).read_text().rstrip("\n") + "\n\n" + written.read_text()
    netlist = cdl.parse(text, written)
    netlist.subckt(GCD)
    path = out / f"{GCD}.cdl"
    path.write_text(text)
    return path


def timed_runs(gds, netlist, out, core, counts, kit, drc_python, top_name, layout):
    runs = []
    for deck in DECK_RULES:
        runs.append(run_deck(deck, gds, netlist, out, core, counts))
        print(runs[-1].line(), flush=True)
    runs.append(run_drc(kit, drc_python, gds, out, core, top_name))
    print(runs[-1].line(), flush=True)
    results = result_lines(runs, layout)
    print(results[-1], flush=True)
    return results


def block_bench(out, core, kit, drc_python, flow, cores, make="make", openroad="openroad"):
    """The rings and taps decks and the kit's DRC on the flow's gcd example, routed into out."""
    gds, odb = run_flow(flow, out / "flow", cores, make)
    netlist = block_netlist(odb, kit.cdl, out, openroad)
    layout = layers.read_gds(gds)
    size = layout.cell(GCD).dbbox() if layout.cell(GCD) else None
    if size is None:
        raise BenchError(f"{gds}: holds no cell {GCD}")
    lines = [f"{GCD} of {flow / GCD_CONFIG}, routed by the flow on {cores} cores ({size.width():g} x "
             f"{size.height():g} um), its CDL from write_cdl -include_fillers; each timed run on core {core}"]
    print(lines[0], flush=True)
    return lines + timed_runs(gds, netlist, out, core, block_counts, kit, drc_python, GCD, GCD)


def bench(out, core, drc_python, gap=GAP, environ=os.environ, cores=None):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "bench_decks.txt").unlink(missing_ok=True)

    # CHECKS BEFORE ANY RUN
    kit = kit_files(environ)
    flow = flow_home(environ)
    if not drc_python:
        raise BenchError("PYTHON_EXE is not set, and run_drc.py needs a Python with the klayout module")
    if shutil.which(drc_python) is None:
        raise BenchError(f"{drc_python}: the Python of run_drc.py cannot be run")
    for tool, why in (("taskset", "the runs cannot be held to one core"), ("openroad", "write_cdl cannot run"),
                      ("make", "the flow cannot run")):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH, so {why}")
    totals = kit_totals()

    # FLAT LAYOUT AND NETLIST
    source = layers.read_gds(kit.gds)
    layout, placed = place(source, gap_um=gap)
    gds = out / f"{TOP}.gds"
    netlist = out / f"{TOP}.cdl"
    layout.write(str(gds))
    netlist.write_text(top_netlist(kit.cdl, sorted(placed)))
    size = layout.top_cell().dbbox()

    lines = [f"rings.py md5 {md5(ROOT / 'pulse_warden/decks/rings.py')}, "
             f"taps.py md5 {md5(ROOT / 'pulse_warden/decks/taps.py')}",
             f"run_drc.py {' '.join(DRC_OPTIONS)}, default rule set, CPU time with child processes included",
             f"{len(placed)} cells of {LIBRARY} placed flat in {TOP} ({size.width():g} x {size.height():g} um), "
             f"{gap:g} um apart, each run on core {core}"]
    for line in lines:
        print(line, flush=True)

    # TIMED RUNS
    def flat_counts(path, deck):
        return deck_counts(path, deck, totals)

    flat = timed_runs(gds, netlist, out, core, flat_counts, kit, drc_python, TOP, "flat")
    block = block_bench(out / GCD, core, kit, drc_python, flow, cores or os.cpu_count())
    ratios = [flat[-1], block[-1]]
    (out / "bench_decks.txt").write_text("".join(line + "\n" for line in lines + flat + block))
    print("\n".join(ratios))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the rings and taps decks against the kit's DRC, on one core")
    parser.add_argument("--out", default="build/bench", help="folder of the layout, logs and bench_decks.txt")
    parser.add_argument("--core", type=int, default=0, help="the one core of every run")
    parser.add_argument("--drc-python", default=os.environ.get("PYTHON_EXE"), help="Python of run_drc.py")
    parser.add_argument("--gap", type=float, default=GAP, help="space between the placed cells in um")
    parser.add_argument("--flow-cores", type=int, default=os.cpu_count(), help="cores of the flow's gcd run")
    args = parser.parse_args(argv)
    if args.gap < 0:
        parser.error("--gap must not be negative")
    try:
        bench(ROOT / args.out, args.core, args.drc_python, args.gap, cores=args.flow_cores)
    except (BenchError, cdl.CdlError, layers.LayoutError) as error:
        print(f"bench-decks: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
