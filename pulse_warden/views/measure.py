"""Delay, transition, charge and energy read from ngspice waveforms."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing, as the Liberty header states them."""
    input: float = 0.5
    output: float = 0.5
    lower: float = 0.2
    upper: float = 0.8
    derate: float = 1.0

    def ramp(self, slew):
        """Full 0 to 100 % time of the straight input ramp whose transition is slew."""
        return slew * self.derate / (self.upper - self.lower)


THRESHOLDS = Thresholds()
SETTLED = 0.01                                   # share of the swing left at the end of a window
QUIET = 0.1                                      # share of VDD that an edge switching no output may move one


# WAVEFORMS
def read_wave(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform, the simulation did not write it")
    with path.open() as stream:
        header = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: garbled waveform ({error})") from None
    wanted = ["time"] + list(names)
    if [name.lower() for name in header] != [name.lower() for name in wanted]:
        raise MeasureError(f"{path}: columns {' '.join(header)}, expected {' '.join(wanted)}")
    if data.shape[0] < 3 or data.shape[1] != len(wanted):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, too few to measure")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: waveform holds values that are not numbers")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(wanted)}


def crossing(time, value, level, rising, start, stop, what="signal"):
    """First time in [start, stop] at which value passes level in the given sense."""
    shifted = value - level
    if rising:
        passes = (shifted[:-1] < 0) & (shifted[1:] >= 0)
    else:
        passes = (shifted[:-1] > 0) & (shifted[1:] <= 0)
    inside = passes & (time[1:] >= start) & (time[:-1] <= stop)
    found = np.nonzero(inside)[0]
    if found.size == 0:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"{what} does not {sense} through {level:.4g} V between {start:.4g} s and {stop:.4g} s")
    index = found[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def sample(time, value, at):
    return float(np.interp(at, time, value))


def integral(time, value, start, stop):
    """Trapezoid integral of value over [start, stop], the ends interpolated."""
    slack = 1e-6 * (time[-1] - time[0])
    if time[-1] < stop <= time[-1] + slack:
        stop = time[-1]
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    values = np.concatenate(([sample(time, value, start)], value[inner], [sample(time, value, stop)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def leakage(current, time, vdd, start, switch, stop):
    """Static energy of a window: the old state's current up to the input's switching point, the new one's after."""
    before = -sample(time, current, start)
    after = -sample(time, current, stop)
    return vdd * (before * (switch - start) + after * (stop - switch))


# ONE EDGE
@dataclass
class Edge:
    delay: float                     # s, input to output threshold
    transition: float                # s, between the slew thresholds
    energy: float                    # J from VDD, less leakage and the load's CV^2
    charge: float                    # C into the switching input


def edge(wave, source, output, vdd, start, stop, output_rising, input_rising, load, supply="i(vdd)",
         source_current=None, thresholds=THRESHOLDS):
    """Figures of the output edge caused by the input edge that starts at start; the window ends at stop."""
    time = wave["time"]
    drive, answer = wave[source], wave[output]
    t_in = crossing(time, drive, thresholds.input * vdd, input_rising, start, stop, source)
    t_out = crossing(time, answer, thresholds.output * vdd, output_rising, start, stop, output)
    low = crossing(time, answer, thresholds.lower * vdd, output_rising, start, stop, output)
    high = crossing(time, answer, thresholds.upper * vdd, output_rising, start, stop, output)
    transition = (high - low) if output_rising else (low - high)

    final = vdd if output_rising else 0.0
    left = abs(answer[-1] - final) if stop >= time[-1] else abs(sample(time, answer, stop) - final)
    if left > SETTLED * vdd:
        raise MeasureError(f"{output} is {left:.3g} V from its rail at the end of the window; the window is too short")
    if abs(sample(time, drive, stop) - (vdd if input_rising else 0.0)) > SETTLED * vdd:
        raise MeasureError(f"{source} has not reached its rail at the end of the window")

    drawn = -integral(time, wave[supply], start, stop) * vdd
    energy = drawn - leakage(wave[supply], time, vdd, start, t_in, stop) - (load * vdd * vdd if output_rising else 0.0)

    charge = float("nan")
    if source_current:
        charge = -integral(time, wave[source_current], start, stop)
        if (charge > 0) != input_rising:
            raise MeasureError(f"charge into {source} has the wrong sign for a {'rising' if input_rising else 'falling'} input")
    return Edge(t_out - t_in, transition, energy, charge)


def disable(wave, source, output, vdd, start, stop, level, input_rising, move=0.1, thresholds=THRESHOLDS):
    """Delay from the input's threshold until a pulled output has moved by move x VDD from where
    it stood at the edge, the driver having let go of it, and the output's transition between the
    slew thresholds of its swing from there to the other rail; level is the output's driven level."""
    time = wave["time"]
    t_in = crossing(time, wave[source], thresholds.input * vdd, input_rising, start, stop, source)
    before = sample(time, wave[output], start)
    if abs(before - (vdd if level else 0.0)) > 0.25 * vdd:
        raise MeasureError(f"{output} stands at {before:.3g} V before the edge, not near its driven rail")
    target = before - move * vdd if level else before + move * vdd
    t_out = crossing(time, wave[output], target, not level, start, stop, output)
    far = 0.0 if level else vdd
    begin = crossing(time, wave[output], before + (far - before) * thresholds.lower, not level, start, stop, output)
    end = crossing(time, wave[output], before + (far - before) * thresholds.upper, not level, start, stop, output)
    return t_out - t_in, end - begin


def quiet_move(wave, outputs, start, stop):
    """Greatest swing in V of any output over a window, for an input edge that should leave them all."""
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds no sample")
    return max(float(np.max(wave[output][inside]) - np.min(wave[output][inside])) for output in outputs)


def input_energy(wave, source, vdd, start, stop, input_rising, supply="i(vdd)"):
    """Energy from VDD of an input edge, less leakage, whatever the outputs do."""
    time = wave["time"]
    t_in = crossing(time, wave[source], 0.5 * vdd, input_rising, start, stop, source)
    drawn = -integral(time, wave[supply], start, stop) * vdd
    return drawn - leakage(wave[supply], time, vdd, start, t_in, stop)


# SIDE STATES
def slowest(candidates):
    """The (state, edge) pair of greatest delay; the first one wins a tie."""
    if not candidates:
        raise MeasureError("no side state was measured")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[1].delay > best[1].delay:
            best = candidate
    return best
