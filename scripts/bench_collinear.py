#!/usr/bin/env python3
"""Times the collinear deck's search against every triple measured one by one, on synthetic triplicated groups."""

import argparse
import importlib.util
import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pulse_warden import rules  # noqa: E402
from tests.cases import collinear as cases  # noqa: E402

COUNTS = (10, 20, 40)
SEED = 1


def timed(function, *arguments):
    began = time.process_time()
    result = function(*arguments)
    return result, time.process_time() - began


def earlier_deck(path, table):
    """The check of a collinear.py taken from an earlier commit, run over every triple as that deck did."""
    spec = importlib.util.spec_from_file_location("pulse_warden.decks.collinear_before", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    def measure(groups):
        result = module.check(groups, "T", table, cases.DBU, cases.box_um)
        found = [(finding.objects, finding.value, finding.location) for finding in result.findings]
        return found, result.worst.get("COL.a", math.inf), result.checked["COL.a"]

    return measure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--counts", type=int, nargs="+", default=list(COUNTS), help="nodes a copy of each group")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--before", type=Path,
                        help="collinear.py of an earlier commit to time in place of the triples measured one by one")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bench" / "bench_collinear.txt")
    options = parser.parse_args(argv)

    table = rules.load()
    before = cases.exhaustive
    if options.before:
        if not options.before.is_file():
            parser.error(f"{options.before}: no such file")
        before = earlier_deck(options.before, table)
    lines = [f"synthetic groups of seed {options.seed}, CPU time in s, COL.a {table.limit('COL.a'):g} um, "
             f"before: {options.before or 'every triple measured one by one'}",
             "nodes  triples  measured  findings  least     before  search  equal"]
    print("\n".join(lines), flush=True)
    same = True
    for count in options.counts:
        group = cases.synthetic(count, options.seed)
        (found, worst, checked), earlier = timed(before, [group])
        (pruned, least, covered, notes), after = timed(cases.pruned, [group], table)
        equal = (pruned, least, covered) == (found, worst, checked)
        same = same and equal
        measured = int(notes[0].split()[1])
        lines.append(f"{count:5d}  {checked:7d}  {measured:8d}  {len(found):8d}  {worst:<8g}  "
                     f"{earlier:6.2f}  {after:6.2f}  {'yes' if equal else 'NO'}")
        print(lines[-1], flush=True)

    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text("".join(line + "\n" for line in lines))
    if not same:
        print("bench_collinear: the search and the earlier measurement differ", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
