"""Held cases of a cell whose output floats in some input vectors, and how long a held level lasts."""

import math
from dataclasses import dataclass
from pathlib import Path

from ..views import function

SPLIT = 200e-12              # s, the moved input's 50 % point
RAMP = 20e-12                # s, the moved input's whole edge
AFTER = 200e-12              # s, from the split to the strike
SHARE = 0.1                  # of VDD; the held level is lost once the output leaves this band around its rail
WINDOW = 1e-3                # s, from the split, of the run without a strike
POINTS = 20000               # greatest time step of that run is WINDOW / POINTS


class HoldError(ValueError):
    pass


@dataclass(frozen=True)
class Held:
    before: tuple                # (input, level) pairs of the driven vector that sets the output
    moved: str                   # the input whose edge leaves the output floating
    level: int                   # level that the output holds

    def after(self):
        return tuple((name, 1 - level if name == self.moved else level) for name, level in self.before)


# CASES
def model(cell, root=Path("."), kit=()):
    """The cell's logic from cells/CELL/CELL.v under root; None for a kit cell, which has no model."""
    if cell.name in kit:
        return None
    try:
        logic = function.read(cell.name, root)
    except function.FunctionError as error:
        raise HoldError(f"{cell.name}: {error}") from None
    if sorted(logic.inputs) != sorted(cell.inputs):
        raise HoldError(f"{cell.name}: the model's inputs ({' '.join(logic.inputs) or 'none'}) differ from the "
                         f"netlist's ({' '.join(cell.inputs) or 'none'})")
    if list(logic.outputs) != [cell.output]:
        raise HoldError(f"{cell.name}: the model assigns {' '.join(logic.outputs) or 'nothing'}, and the netlist's "
                         f"output is {cell.output}")
    return logic


def cases(cell, logic):
    """(vector, Held or None) of every input vector; a vector in which the output floats gives one case a level.

    A level is reached from a driven vector by moving one input, the first such input in port order.
    """
    found = []
    for vector in cell.vectors():
        if logic is None or logic.driven(cell.output, dict(vector)):
            found.append((vector, None))
            continue
        levels = {}
        for name, level in vector:
            before = tuple((other, 1 - value if other == name else value) for other, value in vector)
            if logic.driven(cell.output, dict(before)):
                held = int(logic.value(cell.output, dict(before)))
                levels.setdefault(held, Held(before, name, held))
        if not levels:
            raise HoldError(f"{cell.name}: {cell.output} floats at {vector_text(vector)}, and no edge of one input "
                             "comes from a vector that drives it")
        found += [(vector, levels[level]) for level in sorted(levels)]
    return found


def vector_text(vector):
    return " ".join(f"{name}:{level}" for name, level in vector)


def case_text(vector, held=None):
    # A cell with no input has one empty vector. It is written as a word, because an empty column
    # in the report's node table cannot be read back by the rule study.
    text = vector_text(vector) or "none"
    return text if held is None else f"{text} held {held.level}"


# HOLD TIME
def outcome(window=WINDOW):
    return f"held past {window * 1e6:g} us"


def hold_time(times, volts, vdd, level, split=SPLIT, window=WINDOW):
    """Seconds from the split until the output first moves more than SHARE of VDD from its held rail
    toward the other one. An output pushed past its own rail by the split's coupling still holds its level.

    Returns (seconds, None), or (None, outcome) when it stays in the band to the window's end. The
    crossing is interpolated between samples.
    """
    times, volts = list(times), list(volts)
    if len(times) != len(volts) or len(times) < 2:
        raise HoldError(f"a waveform of {len(times)} times and {len(volts)} values")
    if not all(math.isfinite(value) for value in (*times, *volts)):
        raise HoldError("a waveform with a value that is not a number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise HoldError("a waveform whose times do not rise")
    if not (vdd > 0 and math.isfinite(vdd)) or level not in (0, 1):
        raise HoldError(f"no hold time for level {level!r} at VDD {vdd!r}")
    stop = split + window
    if times[0] > split or times[-1] < stop * (1 - 1e-9):
        raise HoldError(f"a waveform from {times[0]:.4g} to {times[-1]:.4g} s does not span {split:.4g} to {stop:.4g} s")

    rail = vdd * level
    band = SHARE * vdd
    after = [index for index, time in enumerate(times) if time > split]
    first = after[0]
    share = (split - times[first - 1]) / (times[first] - times[first - 1])
    points = [(split, volts[first - 1] + share * (volts[first] - volts[first - 1]))]
    points += [(times[index], volts[index]) for index in after if times[index] <= stop]
    toward = -1.0 if level else 1.0             # the direction of the other rail

    def lost(value):
        return toward * (value - rail) - band

    if lost(points[0][1]) > 0:
        return 0.0, None

    for (early, inside), (late, value) in zip(points, points[1:]):
        outside = lost(value)
        if outside <= 0:
            continue
        margin = -lost(inside)
        return early + (late - early) * margin / (margin + outside) - split, None
    return None, outcome(window)


def read_waveform(path):
    """Times and values of a two-column ngspice wrdata file with its vector names on the first line."""
    path = Path(path)
    if not path.is_file():
        raise HoldError(f"{path}: missing waveform")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or len(lines[0].split()) != 2 or lines[0].split()[0] != "time":
        raise HoldError(f"{path}: no line of vector names at the top")
    times, volts = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = (float(field) for field in fields)
        except ValueError:
            raise HoldError(f"{path}, line {number}: '{line.strip()}' is not a time and a value") from None
        times.append(time)
        volts.append(value)
    if not times:
        raise HoldError(f"{path}: an empty waveform")
    return times, volts
