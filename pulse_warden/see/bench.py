"""The qcrit bench of signoff: one corner's searches on the netlists that signoff passes in."""

import json
import os
import sys
from pathlib import Path

from ..views import spice
from . import hold, netlist, search, simulator, study

STUDY = Path("build/reports/qcrit.json")


class BenchError(RuntimeError):
    pass


def environment():
    found = {}
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; signoff runs this bench")
        found[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise BenchError(f"{name} names {found[name]}, which is missing")
    return found


def hlib_cells(path):
    """The bench's cells in signoff's netlist, and the load cell among them."""
    text = Path(path).read_text(errors="replace")
    names = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt ") and len(line.split()) > 1]
    if simulator.LOAD_CELL not in names:
        raise BenchError(f"{path} has no .subckt {simulator.LOAD_CELL}, the load of every search")
    cells = [netlist.read(path, name) for name in names]
    load = next(cell for cell in cells if cell.name == simulator.LOAD_CELL)
    return [cell for cell in cells if cell.nodes], load


def kit_cells(folder=study.EXTRACTED):
    return [netlist.read(Path(folder) / f"{name}.spice", name) for name in study.KIT]


def starts(corner, cells, found, path=STUDY):
    """The first corner's figures of the study, for the cells whose netlist it measured unchanged.

    found gives each cell's cases (study.cases), whose text names a record's vector.
    """
    if corner == study.FIRST or not Path(path).is_file():
        return {}, f"{corner} searches start from the whole bracket"
    try:
        made = json.loads(Path(path).read_text())
        records = made["corners"][study.FIRST]["records"]
        digests = made["digests"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: unreadable study ({error})") from None
    same = {cell.name for cell in cells if digests.get(cell.name) == study.digest(cell)}
    figures = {}
    by_text = {cell.name: {study.vector_text(vector, case): (vector, case) for vector, case in found[cell.name]}
               for cell in cells}
    for record in records:
        if record["cell"] in same and record["figure_fc"] is not None:
            case = by_text[record["cell"]].get(record["vector"])
            if case is None:
                raise BenchError(f"{path}: {record['cell']} has no inputs {record['vector']}")
            figures[(record["cell"], record["node"], *case)] = record["figure_fc"] * 1e-15
    other = sorted(cell.name for cell in cells if cell.name not in same)
    note = f"{corner} searches start from the {study.FIRST} figures of {path}"
    if other:
        note += f", except for {' '.join(other)}, whose netlist it did not measure"
    return figures, note


def name(cell):
    return cell.lower()


def margin_lines(figure, ours, theirs):
    """The margin as a figure, or a line that says why there is none."""
    value, bound = study.margin(ours, theirs)
    against = f"{ours['cell']} over {theirs['cell']}"
    if value is None:
        return [f"# {against}: no margin, {study.figure_text(ours)} against {study.figure_text(theirs)}"]
    out = [f"{figure} = {value:.2f}"]
    if bound:
        out.append(f"# {against}: at least, since it has no upset up to Qmax")
    return out


def lines(records, corner, note, holds=()):
    """The figures that signoff reads, and a line for each cell on its least node."""
    least = study.summary(records)
    out = [f"# qcrit at {corner}: {len(records)} searches; {note}"]
    for cell, record in sorted(least.items()):
        where = f"node {record['node']}, inputs {record['vector']}, charge {record['sense']}"
        if record["outcome"]:
            out.append(f"# {cell}: {record['outcome']} at {where}; no figure")
        else:
            out.append(f"{name(cell)}_fc = {record['figure_fc']:.3f}")
            out.append(f"# {cell}: least {record['figure_fc']:.2f} fC at {where}")

    # VOTER
    if study.VOTER in least and study.REFERENCE in least:
        out += margin_lines("voter_margin_pct", least[study.VOTER], least[study.REFERENCE])

    # KIT PAIRS
    for ours, kit in study.PAIRS:
        if kit not in least:
            raise BenchError(f"no record of {kit}, the counterpart of {ours}")
        if ours not in least:
            out.append(f"# {ours}: not built; {kit} least {study.figure_text(least[kit])}")
            continue
        out += margin_lines(f"{name(ours)}_over_kit_pct", least[ours], least[kit])

    # HELD OUTPUTS
    for record in holds:
        where = f"# {record['cell']} {record['vector']}"
        if record["outcome"]:
            out.append(f"{where}: {record['outcome']}")
        else:
            out.append(f"{where}: leaves {record['share'] * 100:g} % of VDD from its rail "
                       f"{record['hold_ns'] / 1e3:.3g} us after the split")
    return out


def main():
    try:
        env = environment()
        corner = env["SIGNOFF_CORNER"]
        ours, load = hlib_cells(env["SIGNOFF_NETLIST"])
        theirs = kit_cells()
        cells = [*ours, *theirs]
        found = study.cases(cells)
        figures, note = starts(corner, cells, found)
        header = [f".include {Path(env['SIGNOFF_HEADER']).resolve()}"]
        jobs = list(study.jobs(cells, load, corner, header, found, figures))
        done = study.run_pool(jobs, work_root=str(Path(env["SIGNOFF_DIR"]) / "work"))
    except (BenchError, study.StudyError, netlist.NetlistError, spice.SpiceError, search.SearchError,
            simulator.SimulationError, hold.HoldError) as error:
        print(f"qcrit bench: {error}", file=sys.stderr)
        return 1
    records = [record for job, record in done if isinstance(job, study.Job)]
    holds = sorted((record for job, record in done if isinstance(job, study.HoldJob)),
                   key=lambda record: (record["cell"], record["vector"]))
    Path(env["SIGNOFF_DIR"], "qcrit.json").write_text(json.dumps(records, indent=1) + "\n")
    Path(env["SIGNOFF_DIR"], "qcrit_hold.json").write_text(json.dumps(holds, indent=1) + "\n")
    print("\n".join(lines(records, corner, note, holds)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
