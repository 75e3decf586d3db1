#!/usr/bin/env python3
"""Times the collinear deck's search against every triple measured one by one, on synthetic triplicated groups."""

import argparse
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
    began, wall = time.process_time(), time.perf_counter()
    result = function(*arguments)
    return result, time.process_time() - began, time.perf_counter() - wall


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--counts", type=int, nargs="+", default=list(COUNTS), help="nodes a copy of each group")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bench" / "bench_collinear.txt")
    options = parser.parse_args(argv)

    table = rules.load()
    lines = [f"synthetic groups of seed {options.seed}, CPU time in s, COL.a {table.limit('COL.a'):g} um",
             "nodes  triples  measured  findings  least     every triple  search  equal"]
    print("\n".join(lines), flush=True)
    same = True
    for count in options.counts:
        group = cases.synthetic(count, options.seed)
        (found, worst, checked), before, _ = timed(cases.exhaustive, [group])
        (pruned, least, covered, notes), after, _ = timed(cases.pruned, [group], table)
        equal = (pruned, least, covered) == (found, worst, checked)
        same = same and equal
        measured = int(notes[0].split()[1])
        lines.append(f"{count:5d}  {checked:7d}  {measured:8d}  {len(found):8d}  {worst:<8g}  "
                     f"{before:12.2f}  {after:6.2f}  {'yes' if equal else 'NO'}")
        print(lines[-1], flush=True)

    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text("".join(line + "\n" for line in lines))
    if not same:
        print("bench_collinear: the search and the triples measured one by one differ", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
