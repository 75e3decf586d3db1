"""doc/reports/qcrit.md from the study's records."""

import argparse
import json
import sys
from pathlib import Path

from . import hold, search, study


class ReportError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    try:
        made = json.loads(path.read_text())
        corners = made["corners"]
        for corner in corners.values():
            for record in corner["records"]:
                for key in ("cell", "node", "vector", "sense", "figure_fc", "outcome"):
                    record[key]
            for record in corner.get("holds", []):
                for key in ("cell", "vector", "held", "hold_ns", "outcome", "share", "window_ns", "points"):
                    record[key]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: unreadable study ({error})") from None
    if study.FIRST not in corners:
        raise ReportError(f"{path}: no {study.FIRST} corner")
    return made


def nodes(records):
    """The least record of each cell and node."""
    found = {}
    for record in records:
        found.setdefault((record["cell"], record["node"]), []).append(record)
    return {key: study.least_record(group) for key, group in sorted(found.items())}


def ratio_text(ours, theirs):
    value, bound = study.margin(ours, theirs)
    if value is None:
        return "none", True
    ratio = 1 + value / 100
    return (f"at least {ratio:.2f}" if bound else f"{ratio:.2f}"), value < 0


def kit_table(least):
    rows = ["| hlib cell | least (fC) | kit cell | least (fC) | hlib / kit | |", "| --- | --- | --- | --- | --- | --- |"]
    for ours, kit in study.PAIRS:
        if kit not in least:
            raise ReportError(f"no record of {kit}")
        theirs = study.figure_text(least[kit]).replace(" fC", "")
        if ours not in least:
            rows.append(f"| {ours} | not built | {kit} | {theirs} | | not built |")
            continue
        ratio, miss = ratio_text(least[ours], least[kit])
        rows.append(f"| {ours} | {study.figure_text(least[ours]).replace(' fC', '')} | {kit} | {theirs} | {ratio} | "
                    f"{'miss' if miss else ''} |")
    return rows


def voter_line(least):
    if study.VOTER not in least or study.REFERENCE not in least:
        raise ReportError(f"no record of {study.VOTER} or {study.REFERENCE}")
    voter, reference = least[study.VOTER], least[study.REFERENCE]
    value, bound = study.margin(voter, reference)
    against = (f"{study.VOTER}'s least node is {study.figure_text(voter)} ({voter['node']}, inputs {voter['vector']}) "
               f"against {study.figure_text(reference)} for {study.REFERENCE} ({reference['node']}, inputs {reference['vector']})")
    if value is None:
        return f"{against}, so it has no margin and fails the voter row."
    verdict = "meets" if value >= 0 else "misses"
    return f"{against}, a margin of {'at least ' if bound else ''}{value:+.1f} %, which {verdict} the voter row."


def node_table(records, cells):
    rows = ["| cell | node | least (fC) | inputs | charge | searches |", "| --- | --- | --- | --- | --- | --- |"]
    counts = {}
    for record in records:
        counts[(record["cell"], record["node"])] = counts.get((record["cell"], record["node"]), 0) + 1
    for (cell, node), record in nodes(records).items():
        if cell in cells:
            rows.append(f"| {cell} | {node} | {study.figure_text(record).replace(' fC', '')} | {record['vector']} | "
                        f"{record['sense']} | {counts[(cell, node)]} |")
    return rows


def unpaired_lines(records, least):
    """A cell that the kit has no counterpart of, its driven output set against another hlib cell's least."""
    lines = []
    for cell, other in study.UNPAIRED.items():
        if cell not in least:
            continue
        if other not in least:
            raise ReportError(f"no record of {other}, which {cell} is compared with")
        driven = [record for record in records if record["cell"] == cell and not record.get("held")
                  and record["node"] == record.get("output")]
        if not driven:
            raise ReportError(f"{cell} has no record of its driven output")
        ours = study.least_record(driven)
        value, bound = study.margin(ours, least[other])
        ratio = "no ratio" if value is None else f"a ratio of {'at least ' if bound else ''}{1 + value / 100:.2f}"
        lines.append(f"The kit has no counterpart of {cell}, so its driven output's least figure, "
                     f"{study.figure_text(ours)} ({ours['vector']}), is set against {other}'s least, "
                     f"{study.figure_text(least[other])}: {ratio}.")
    return lines


def held_tables(records, holds):
    """For each cell whose output floats, its driven and held output side by side, and each held case's hold time."""
    cells = sorted({record["cell"] for record in records if record.get("held")})
    if not cells:
        return [], []
    sides = ["| cell | output | driven (fC) | inputs | held (fC) | inputs |", "| --- | --- | --- | --- | --- | --- |"]
    cases = ["| cell | inputs | set by | output (fC) | held for |", "| --- | --- | --- | --- | --- |"]
    for cell in cells:
        outputs = {record.get("output") for record in records if record["cell"] == cell}
        if len(outputs) != 1 or None in outputs:
            raise ReportError(f"{cell} has no single output in its records")
        output = outputs.pop()
        mine = [record for record in records if record["cell"] == cell and record["node"] == output]
        driven = [record for record in mine if not record.get("held")]
        held = sorted((record for record in mine if record.get("held")), key=lambda record: record["vector"])
        if not driven or not held:
            raise ReportError(f"{cell} has no record of {output} in a {'held case' if driven else 'driven vector'}")
        least_driven, least_held = study.least_record(driven), study.least_record(held)
        sides.append(f"| {cell} | {output} | {study.figure_text(least_driven).replace(' fC', '')} | "
                     f"{least_driven['vector']} | {study.figure_text(least_held).replace(' fC', '')} | "
                     f"{least_held['vector']} |")

        # HOLD TIMES
        runs = {record["vector"]: record for record in holds if record["cell"] == cell}
        for record in held:
            run = runs.pop(record["vector"], None)
            if run is None:
                raise ReportError(f"{cell} {record['vector']} has no hold run")
            case = record["held"]
            before = dict(pair.split(":") for pair in case["from"].split())
            edge = "falls" if before.get(case["moved"]) == "1" else "rises"
            kept = run["outcome"] or f"{run['hold_ns'] / 1e3:.3g} us"
            cases.append(f"| {cell} | {record['vector']} | {case['moved']} {edge} from {case['from']} | "
                         f"{study.figure_text(record).replace(' fC', '')} | {kept} |")
        if runs:
            raise ReportError(f"{cell} has a hold run of {', '.join(sorted(runs))} and no search of {output} there")
    return sides, cases


def before_table(before, least_by_corner):
    rows = ["| cell | corner | before (fC) | node | after (fC) | node |", "| --- | --- | --- | --- | --- | --- |"]
    for corner, cells in before["least"].items():
        for cell, old in cells.items():
            new = least_by_corner[corner].get(cell)
            if new is None:
                raise ReportError(f"no record of {cell} at {corner} to set against the earlier sizes")
            rows.append(f"| {cell} | {corner} | {old['figure']} | {old['node']} | "
                        f"{study.figure_text(new).replace(' fC', '')} | {new['node']} |")
    return rows


def write(made, before=None):
    out = ["<!-- Generated by make qcrit (python -m pulse_warden.see.report); do not edit. -->", "",
           "# Critical charge of hlib and of the kit's cells", ""]
    out += [f"We strike every node of each cell, at every input vector, with the double-exponential current of "
            f"QCRIT.pulse (rise 5 ps, fall 50 ps) on the netlist that `signoff extract` writes, the cell's output "
            f"driving {made['load']}. The charge is removed from a node at 1 and added to a node at 0. Both ends "
            f"of the bracket, {made['bracket_fc'][0]:g} to {made['bracket_fc'][1]:g} fC, are simulated first, then "
            f"{made['steps']} geometric bisection steps find the least charge that moves the output across VDD/2. "
            f"The ss searches start from the tt figure of the same node and vector. A cell's figure is the least "
            f"over its nodes and vectors. A margin or ratio sets a cell's greatest charge seen not to upset "
            f"against the other cell's least charge seen to upset, so it is a lower bound.", "",
           "This file is made by `make qcrit` on the netlists of the commit that holds it, and signoff's rebuilt "
           "check holds it equal to a fresh run.", ""]
    least_by_corner = {}
    for corner, data in made["corners"].items():
        records = data["records"]
        least = study.summary(records)
        least_by_corner[corner] = least
        out += [f"## {corner} ({data['vdd']:g} V, {data['temp']:g} C)", ""]
        out += [voter_line(least), ""]
        out += kit_table(least) + [""]
        out += [f"Every node of hlib at {corner}, with the input vector of its least figure:", ""]
        out += node_table(records, study.HLIB) + [""]
        out += [f"Every node of the kit's cells at {corner}:", ""]
        out += node_table(records, study.KIT) + [""]
        sides, cases = held_tables(records, data.get("holds", []))
        if sides:
            run = data["holds"][0]
            out += [f"Where the inputs leave an output floating, its level at {corner} is set by a driven vector and "
                    f"one input edge, and the strike comes {hold.AFTER * 1e12:g} ps after that edge. The least "
                    f"figure of the output over its driven vectors and over its held cases:", ""]
            out += sides + [""]
            out += unpaired_lines(records, least) + [""]
            out += [f"Each held case, with the time from its edge until the output, with no strike, first moves "
                    f"more than {run['share'] * 100:g} % of VDD from its rail, in a run of "
                    f"{run['window_ns'] / 1e3:g} us with steps of at most {run['window_ns'] / run['points']:g} ns:", ""]
            out += cases + [""]
    if before is not None:
        out += ["## Sizes", "", before["about"], ""]
        out += before_table(before, least_by_corner) + [""]
    return "\n".join(out)


def keep(made, about):
    """The least figure of each hlib cell, to be set against a later study."""
    least = {}
    for corner, data in made["corners"].items():
        least[corner] = {cell: {"figure": study.figure_text(record).replace(" fC", ""), "node": record["node"]}
                         for cell, record in sorted(study.summary(data["records"]).items()) if cell in study.HLIB}
    return {"about": about, "least": least}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pulse_warden.see.report")
    parser.add_argument("study")
    parser.add_argument("--out", required=True)
    parser.add_argument("--before", help="least figures of an earlier study, from --keep")
    parser.add_argument("--keep", metavar="ABOUT", help="write the least figures of the study, with this note, to --out")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.unlink(missing_ok=True)
    try:
        made = read(args.study)
        if args.keep:
            out.write_text(json.dumps(keep(made, args.keep), indent=1) + "\n")
            return 0
        before = json.loads(Path(args.before).read_text()) if args.before else None
        text = write(made, before)
    except (ReportError, search.SearchError, OSError, ValueError, KeyError) as error:
        print(f"qcrit report: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
