import json
import re
import tomllib
from pathlib import Path

import pytest

from pulse_warden.views import characterise, function, spice

# An edge that switches no output may move one by at most measure.QUIET of VDD. A cell that misses
# this stands in signoff/pending as char:quiet:CELL/PIN/EDGE until it is redrawn.
REPO = Path(__file__).resolve().parents[1]
ROW = re.compile(r"^char:quiet:([^/\s]+)/([^/\s]+)/(rise|fall)\s")


def rows(text):
    """(cell, pin, edge) of each quiet-edge row of a pending list."""
    found = set()
    for line in text.splitlines():
        if line.startswith("char:quiet:"):
            match = ROW.match(line)
            if not match:
                raise ValueError(f"pending row not read: {line}")
            found.add(match.groups())
    return found


def judge(records, listed):
    """A line for each quiet edge over the limit that has no row, and for each row whose edge is
    within the limit at every corner."""
    missed = {}
    for record in records:
        for pin, edge, state, move in characterise.quiet_misses(record):
            missed.setdefault((record["cell"], pin, edge), []).append(
                f"{record['corner']['name']} {move:.1%} with {state}")
    lines = [f"{cell} {pin} {edge} moves its output past the limit ({'; '.join(found)}) and has no row"
             for (cell, pin, edge), found in sorted(missed.items()) if (cell, pin, edge) not in listed]
    lines += [f"char:quiet:{cell}/{pin}/{edge} stands, but the edge is within the limit at every corner"
              for cell, pin, edge in sorted(listed - set(missed))]
    return lines


def record(cell="T", corner="tt", move=0.05, edge="fall"):
    moves = {"rise": 0.01, "fall": 0.01}
    moves[edge] = move
    return {"cell": cell, "corner": {"name": corner},
            "quiet": {"B": {"states": [{"A": 1}], "moves": [moves]}}}


@pytest.mark.parametrize("move, missed", [(0.0999, False), (0.1001, True)])
def test_move_just_past_the_limit(move, missed):
    assert bool(judge([record(move=move)], set())) is missed


def test_listed_miss_passes_and_a_stale_row_fails():
    assert judge([record(move=0.12), record(corner="ss", move=0.09)], {("T", "B", "fall")}) == []
    assert judge([record(move=0.09)], {("T", "B", "fall")}) == [
        "char:quiet:T/B/fall stands, but the edge is within the limit at every corner"]
    assert judge([record(move=0.12, edge="rise")], {("T", "B", "fall")}) != []


def test_record_without_moves_fails():
    bare = record()
    del bare["quiet"]["B"]["moves"]
    with pytest.raises(characterise.CharacteriseError, match="no output move"):
        judge([bare], set())


def test_garbled_row_fails():
    with pytest.raises(ValueError, match="not read"):
        rows("char:quiet:HAOI21_X1/B1 no edge\n")


def test_quiet_edges_of_the_library():
    config = tomllib.loads((REPO / "signoff" / "hlib.toml").read_text())
    records = []
    for corner in spice.corners(REPO / spice.LIMITS):
        for cell in config["library"]["cells"]:
            path = REPO / "build" / "char" / corner.name / f"{cell}.json"
            assert path.is_file(), f"{path} is missing; run make lib"
            records.append(json.loads(path.read_text()))
            logic = function.read(cell, REPO)
            quiet = [pin for pin in logic.inputs if logic.quiet(pin)]
            assert sorted(records[-1]["quiet"]) == sorted(quiet), f"{path}: quiet edges of {quiet} expected"
    lines = judge(records, rows((REPO / "signoff" / "pending").read_text()))
    assert not lines, "\n".join(lines)
