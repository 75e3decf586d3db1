"""The qcrit bench of signoff: one corner's searches on the netlists that signoff passes in."""

import json
import os
import sys
from pathlib import Path

from ..views import spice
from . import netlist, search, simulator, study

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


def starts(corner, cells, path=STUDY):
    """The first corner's figures of the study, for the cells whose netlist it measured unchanged."""
    if corner == study.FIRST or not Path(path).is_file():
        return {}, f"{corner} searches start from the whole bracket"
    try:
        made = json.loads(Path(path).read_text())
        records = made["corners"][study.FIRST]["records"]
        digests = made["digests"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: unreadable study ({error})") from None
    same = {cell.name for cell in cells if digests.get(cell.name) == study.digest(cell)}
    found = {}
    by_vector = {cell.name: {study.vector_text(vector): vector for vector in cell.vectors()} for cell in cells}
    for record in records:
        if record["cell"] in same and record["figure_fc"] is not None:
            vector = by_vector[record["cell"]].get(record["vector"])
            if vector is None:
                raise BenchError(f"{path}: {record['cell']} has no inputs {record['vector']}")
            found[(record["cell"], record["node"], vector)] = record["figure_fc"] * 1e-15
    other = sorted(cell.name for cell in cells if cell.name not in same)
    note = f"{corner} searches start from the {study.FIRST} figures of {path}"
    if other:
        note += f", except for {' '.join(other)}, whose netlist it did not measure"
    return found, note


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


def lines(records, corner, note):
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
    return out


def main():
    try:
        env = environment()
        corner = env["SIGNOFF_CORNER"]
        ours, load = hlib_cells(env["SIGNOFF_NETLIST"])
        theirs = kit_cells()
        cells = [*ours, *theirs]
        found, note = starts(corner, cells)
        header = [f".include {Path(env['SIGNOFF_HEADER']).resolve()}"]
        jobs = [study.Job(corner, tuple(header), cell, load, node, vector, found.get((cell.name, node, vector)))
                for cell in cells for node in cell.nodes for vector in cell.vectors()]
        records = [record for _, record in study.run_pool(jobs, work_root=str(Path(env["SIGNOFF_DIR"]) / "work"))]
    except (BenchError, study.StudyError, netlist.NetlistError, spice.SpiceError, search.SearchError,
            simulator.SimulationError) as error:
        print(f"qcrit bench: {error}", file=sys.stderr)
        return 1
    Path(env["SIGNOFF_DIR"], "qcrit.json").write_text(json.dumps(records, indent=1) + "\n")
    print("\n".join(lines(records, corner, note)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
