"""Critical charge of every node and input vector of hlib's cells and the kit's, at each corner."""

import argparse
import hashlib
import json
import os
import shutil
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from ..views import spice
from . import hold, netlist, search, simulator

HLIB = ("HINV_X1", "HBUF_X2", "HMAJ3_X1", "HNAND2_X1", "HNOR2_X1", "HAOI21_X1", "HINV_X4", "TIEHI", "TIELO",
        "HTAG2_X1")
PAIRS = (                                # hlib cell and its kit counterpart
    ("HINV_X1", "sg13g2_inv_1"),
    ("HBUF_X2", "sg13g2_buf_2"),
    ("HNAND2_X1", "sg13g2_nand2_1"),
    ("HNOR2_X1", "sg13g2_nor2_1"),
    ("HAOI21_X1", "sg13g2_a21oi_1"),
    ("HINV_X4", "sg13g2_inv_4"),
    ("TIEHI", "sg13g2_tiehi"),
    ("TIELO", "sg13g2_tielo"),
)
KIT = tuple(kit for _, kit in PAIRS)
UNPAIRED = {"HTAG2_X1": "HNAND2_X1"}     # hlib cell without a kit counterpart: the hlib cell its driven output is set against
VOTER, REFERENCE = "HMAJ3_X1", "HINV_X1"
FIRST = "tt"                             # later corners start from this one's figures
EXTRACTED = Path("build/extracted")
ROOT = Path(".")                         # holds cells/CELL/CELL.v of every cell that is not the kit's
WORK_ROOT = "build/qcrit/work"


class StudyError(RuntimeError):
    pass


def digest(cell):
    """Hash of the cell's .subckt text, so a start is taken only from the same netlist."""
    text = netlist.subckt_text(Path(cell.path).read_text(errors="replace"), cell.name, cell.path)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def vector_text(vector, case=None):
    return hold.case_text(vector, case)


# JOBS
@dataclass(frozen=True)
class Job:
    corner: str
    header: tuple
    cell: netlist.Cell
    load: netlist.Cell
    node: str
    vector: tuple
    start: float | None = None
    held: hold.Held | None = None

    def key(self):
        return (self.cell.name, self.node, self.vector, self.held)


@dataclass(frozen=True)
class HoldJob:
    corner: str
    header: tuple
    cell: netlist.Cell
    load: netlist.Cell
    vector: tuple
    held: hold.Held


def worker_folder():
    folder = Path(WORK_ROOT) / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def start_worker(work_root):
    global WORK_ROOT
    WORK_ROOT = work_root


def history(case):
    if case is None:
        return None
    return {"from": vector_text(case.before), "moved": case.moved, "level": case.level}


def run_job(job):
    if isinstance(job, HoldJob):
        return run_hold(job)
    strike = simulator.Strike(job.cell, job.load, job.node, job.vector, job.held)
    with simulator.Session(strike, job.header, worker_folder()) as session:
        result = search.search(session.trial, start=job.start)
        level, output = session.level, session.output
        sense = session.sense
    return {
        "cell": job.cell.name, "node": job.node, "output": job.cell.output,
        "vector": vector_text(job.vector, job.held), "held": history(job.held),
        "level_v": round(level, 6), "output_v": round(output, 6),
        "sense": "removed" if sense < 0 else "added",
        "figure_fc": None if result.figure is None else result.figure * 1e15,
        "low_fc": None if result.low is None else result.low * 1e15,
        "outcome": result.outcome, "start_fc": None if job.start is None else job.start * 1e15,
        "trials": [[charge * 1e15, upset] for charge, upset in result.trials],
    }


def run_hold(job):
    strike = simulator.Strike(job.cell, job.load, job.cell.output, job.vector, job.held)
    with simulator.Session(strike, job.header, worker_folder()) as session:
        seconds, outcome = session.held_for()
    return {
        "cell": job.cell.name, "vector": vector_text(job.vector, job.held), "held": history(job.held),
        "hold_ns": None if seconds is None else seconds * 1e9, "outcome": outcome,
        "window_ns": hold.WINDOW * 1e9, "points": hold.POINTS, "share": hold.SHARE,
    }


def cases(cells, root=ROOT):
    """{cell: [(vector, Held or None)]}, from each model; a kit cell is driven in every vector."""
    return {cell.name: hold.cases(cell, hold.model(cell, root, KIT)) for cell in cells}


def jobs(cells, load, corner, header, found, starts=None):
    """A search of every node in every case of found (see cases), and a hold run of every held case."""
    starts = starts or {}
    for cell in cells:
        for node in cell.nodes:
            for vector, case in found[cell.name]:
                yield Job(corner, tuple(header), cell, load, node, vector, starts.get((cell.name, node, vector, case)),
                          case)
    for cell in cells:
        for vector, case in found[cell.name]:
            if case is not None:
                yield HoldJob(corner, tuple(header), cell, load, vector, case)


def workers():
    return len(os.sched_getaffinity(0))


def run_pool(first_jobs, follow=None, work_root=WORK_ROOT):
    """Runs the jobs in a pool of one worker a core; follow(job, record) may give a job to run next."""
    records, failures = [], []
    Path(work_root).mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(max_workers=workers(), initializer=start_worker, initargs=(work_root,)) as pool:
        running = {pool.submit(run_job, job): job for job in first_jobs}
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                job = running.pop(future)
                try:
                    record = future.result()
                except (simulator.SimulationError, search.SearchError, netlist.NetlistError, spice.SpiceError,
                        hold.HoldError) as error:
                    failures.append(f"{job.corner}: {error}")
                    continue
                record["corner"] = job.corner
                records.append((job, record))
                following = follow(job, record) if follow else None
                if following is not None:
                    running[pool.submit(run_job, following)] = following
    if failures:
        raise StudyError("\n".join(failures))
    shutil.rmtree(work_root, ignore_errors=True)
    return records


# SUMMARY
def result_of(record):
    figure, low = record["figure_fc"], record.get("low_fc")
    return search.Result(figure=None if figure is None else figure * 1e-15, outcome=record["outcome"],
                         low=None if low is None else low * 1e-15)


def least_record(records):
    return search.least(records, result=result_of)


def figure_text(record):
    return record["outcome"] if record["outcome"] else f"{record['figure_fc']:.2f} fC"


def margin(record, reference):
    """Percent by which a record's figure surely exceeds a reference's, or None where an outcome decides it.

    The record's greatest charge seen not to upset is set against the reference's least charge seen
    to upset, so the margin is a lower bound whatever the bisections' steps, and a margin of zero or
    more proves the record at least as hard. A record with no upset up to Qmax counts from Qmax, and
    the second value says so.
    """
    if record["outcome"] == search.UPSET_BELOW or reference["outcome"] is not None:
        return None, False
    if record["outcome"] == search.NO_UPSET:
        return (search.QMAX * 1e15 / reference["figure_fc"] - 1) * 100, True
    if record.get("low_fc") is None:
        raise StudyError(f"{record['cell']} node {record['node']} has a figure and no low end")
    return (record["low_fc"] / reference["figure_fc"] - 1) * 100, False


def summary(records):
    """The least record of each cell."""
    cells = {}
    for record in records:
        cells.setdefault(record["cell"], []).append(record)
    return {cell: least_record(found) for cell, found in cells.items()}


def node_summary(records):
    """The least record of each node of each cell, over its input vectors."""
    nodes = {}
    for record in records:
        nodes.setdefault(record["cell"], {}).setdefault(record["node"], []).append(record)
    return {cell: {node: least_record(found) for node, found in sorted(held.items())} for cell, held in nodes.items()}


# STUDY
def read_cells(names, folder=EXTRACTED):
    cells = [netlist.read(folder / f"{name}.spice", name) for name in names]
    load = netlist.read(folder / f"{simulator.LOAD_CELL}.spice", simulator.LOAD_CELL)
    return cells, load


def study(names, corners, folder=EXTRACTED, work_root=WORK_ROOT, root=ROOT):
    """Every search at the first corner, and each later corner's search started from its result."""
    cells, load = read_cells(names, folder)
    found = cases(cells, root)
    first, later = corners[0], corners[1:]
    if first.name != FIRST:
        raise StudyError(f"the first corner is {first.name}, not {FIRST}")
    headers = {corner.name: spice.header(corner) for corner in corners}
    figures = {}

    def follow(job, record):
        index = [corner.name for corner in corners].index(job.corner)
        if index + 1 == len(corners):
            return None
        corner = corners[index + 1]
        if isinstance(job, HoldJob):
            return HoldJob(corner.name, tuple(headers[corner.name]), job.cell, job.load, job.vector, job.held)
        if record["figure_fc"] is not None:
            figures[job.key()] = record["figure_fc"] * 1e-15
        return Job(corner.name, tuple(headers[corner.name]), job.cell, job.load, job.node, job.vector,
                   figures.get(job.key()) if job.corner == FIRST else job.start, job.held)

    began = time.monotonic()
    records = run_pool(list(jobs(cells, load, first.name, headers[first.name], found)), follow, work_root)
    elapsed = time.monotonic() - began
    result = {
        "load": f"{simulator.LOADS} x {simulator.LOAD_CELL}",
        "bracket_fc": [search.QMIN * 1e15, search.QMAX * 1e15], "steps": search.STEPS,
        "digests": {cell.name: digest(cell) for cell in cells},
        "corners": {},
        "seconds": round(elapsed, 1), "workers": workers(),
    }
    for corner in corners:
        mine = [(job, record) for job, record in records if record["corner"] == corner.name]
        strikes = sorted((record for job, record in mine if isinstance(job, Job)),
                         key=lambda record: (record["cell"], record["node"], record["vector"]))
        holds = sorted((record for job, record in mine if isinstance(job, HoldJob)),
                       key=lambda record: (record["cell"], record["vector"]))
        result["corners"][corner.name] = {"vdd": corner.vdd, "temp": corner.temp, "records": strikes, "holds": holds}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pulse_warden.see.study")
    parser.add_argument("cells", nargs="*", default=[*HLIB, *KIT])
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--out", default="build/reports/qcrit.json")
    parser.add_argument("--root", default=str(ROOT), help="the folder that holds cells/CELL/CELL.v")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.unlink(missing_ok=True)
    try:
        result = study(args.cells, spice.corners(), Path(args.extracted), root=Path(args.root))
    except (StudyError, netlist.NetlistError, spice.SpiceError, search.SearchError, hold.HoldError) as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    searches = sum(len(corner["records"]) for corner in result["corners"].values())
    holds = sum(len(corner["holds"]) for corner in result["corners"].values())
    print(f"qcrit: {searches} searches and {holds} hold runs in {result['seconds']:.0f} s on {result['workers']} "
          f"workers, into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
