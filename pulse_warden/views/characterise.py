"""Timing, energy, capacitance and leakage of the hlib cells from ngspice on their extracted netlists."""

import argparse
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import function, measure, spice

# GRID
SLEWS = (10e-12, 1e-9)       # s, first and last input transition
LOADS = (1e-15, 100e-15)     # F for a drive of 1, scaled by the cell's drive
FINE = 9                     # points an axis; the even ones form the 5 x 5 grid
BEND = (0.02, 1e-12)         # a midpoint joins the grid when interpolation misses it by both
SETTLE = 40e3                # ohm for a drive of 1; sets the window after each edge
START = 50e-12               # s, first input edge
PROBE = 100e6                # Hz, where a tie cell's output capacitance is read
PRECHARGE = (2e-3, 100e-12)        # S for a drive of 1, and release to edge: a floating output's start

class CharacteriseError(RuntimeError):
    pass


def geometric(low, high, count):
    ratio = (high / low) ** (1 / (count - 1))
    return [float(f"{low * ratio ** step:.4g}") for step in range(count)]


def drive(cell):
    """The drive strength that a cell's name ends in (HINV_X4: 4); loads and settling scale with it."""
    found = re.search(r"_X([1-9]\d*)$", cell)
    if not found:
        raise CharacteriseError(f"{cell}: the name gives no drive (it must end in _X1, _X2, _X4 and so on)")
    return int(found.group(1))


def load_grid(cell, count=FINE):
    strength = drive(cell)
    return geometric(LOADS[0] * strength, LOADS[1] * strength, count)


def window(slew, load, strength):
    ramp = float(f"{measure.THRESHOLDS.ramp(slew):.6g}")
    half = float(f"{2 * ramp + 400e-12 + load * SETTLE / strength:.4g}")
    step = float(f"{min(10e-12, max(1e-12, half / 400)):.3g}")
    return ramp, half, step


def transient(slew, load, strength, state, file, key, rising=True):
    """Parameters of one transient of one input edge at START, which ends a window later.

    ngspice starts every transient at the operating point of its first input vector, so each
    measured edge starts from the cell at rest. An edge that follows another within one run would
    find inner nodes still charged by it and read a different delay.
    """
    ramp, half, step = window(slew, load, strength)
    params = {"ramp": ramp, "cload": load, "t1": START, "p0": int(not rising)}
    params.update({f"v_{name}": int(value) for name, value in state.items()})
    return {"params": params, "half": half, "step": step, "stop": START + half, "file": file, "key": key}


def probes(pin, logic):
    """Waveforms that a transient writes: the switching input, every output, the supply and the input's current."""
    return [f"v({pin.lower()})", *(f"v({name.lower()})" for name in logic.outputs), "i(vdd)", f"i(v{pin.lower()})"]


# JOBS
@dataclass(frozen=True)
class Job:
    cell: str
    corner: spice.Corner
    pin: str | None              # None for the leakage job
    netlist: str
    root: str
    fine: int = FINE

    @property
    def name(self):
        return f"{self.cell} {self.pin or 'leakage'} at {self.corner.name}"


def worker_folder():
    folder = Path(WORK_ROOT) / f"worker-{os.getpid()}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


WORK_ROOT = "build/char/work"                # set by each worker of the pool


def start_worker(work_root):
    global WORK_ROOT
    WORK_ROOT = work_root


def run_job(job):
    try:
        return run_leakage(job) if job.pin is None else run_arcs(job)
    except (measure.MeasureError, spice.SpiceError, function.FunctionError) as error:
        raise CharacteriseError(f"{job.name}: {error}") from None


def run_leakage(job):
    logic = function.read(job.cell, job.root)
    vectors = list(logic.vectors())
    deck = spice.leakage_deck(job.cell, job.netlist, job.corner, logic.inputs, vectors)
    text = spice.run(deck, worker_folder(), "leakage")
    values = {int(index): float(value) for index, value in re.findall(r"^leak_(\d+)\s*=\s*(\S+)", text, re.M)}
    if sorted(values) != list(range(len(vectors))):
        raise measure.MeasureError(f"ngspice printed {len(values)} of {len(vectors)} leakage currents")
    states = []
    for index, vector in enumerate(vectors):
        power = values[index]
        if not math.isfinite(power) or power < 0:
            raise measure.MeasureError(f"leakage of state {index} is {power:g} W")
        states.append({"when": {name: int(value) for name, value in vector.items()}, "power": power})
    found = {"kind": "leakage", "states": states}
    if not logic.inputs and logic.outputs:
        found["outputs"] = run_outputs(job, {name: logic.value(name, {}) for name in logic.outputs})
    elif logic.enables:
        found["outputs"] = floating_outputs(job, logic)
    return found


def floating_outputs(job, logic):
    """Capacitance of each three-state output with its driver off, held at VDD/2: the mean over the
    input vectors in which it floats."""
    found = {}
    for name in logic.enables:
        off = [vector for vector in logic.vectors() if not logic.driven(name, vector)]
        if not off:
            raise measure.MeasureError(f"three-state output {name} is driven in every input vector")
        values = [run_outputs(job, {name: 0.5}, vector)[name] for vector in off]
        found[name] = sum(values) / len(values)
    return found


def run_outputs(job, levels, inputs=None):
    """Capacitance of each output at the share of VDD given, such as a tie cell's at the level it holds."""
    deck = spice.output_deck(job.cell, job.netlist, job.corner, levels, PROBE, inputs)
    text = spice.run(deck, worker_folder(), "outputs")
    found = {}
    for name in levels:
        value = re.findall(rf"^cout_{name.lower()}\s*=\s*(\S+)", text, re.M)
        if len(value) != 1:
            raise measure.MeasureError(f"ngspice printed no output capacitance of {name}")
        capacitance = float(value[0])
        if not math.isfinite(capacitance) or capacitance <= 0:
            raise measure.MeasureError(f"output {name} reads {capacitance:g} F")
        found[name] = capacitance
    return found


def run_arcs(job):
    logic = function.read(job.cell, job.root)
    arcs = [arc for arc in logic.arcs() if arc.pin == job.pin]
    enables = [item for item in logic.enable_arcs() if item[0] == job.pin]
    if not arcs and not enables:
        raise measure.MeasureError(f"{job.pin} switches no output")
    if not arcs:
        return {"kind": "arcs", "pin": job.pin, "arcs": run_enables(job, logic, enables), "quiet": None}
    strength = drive(job.cell)
    slews = geometric(*SLEWS, job.fine)
    loads = load_grid(job.cell, job.fine)
    results = []
    for arc in arcs:
        folder = worker_folder()
        vectors = probes(job.pin, logic)
        points = []
        for state_index, state in enumerate(arc.states):
            for slew_index, slew in enumerate(slews):
                for load_index, load in enumerate(loads):
                    for rising in (True, False):
                        points.append(transient(slew, load, strength, state, f"p{len(points)}.txt",
                                                (state_index, slew_index, load_index), rising))
        deck = spice.transient_deck(job.cell, job.netlist, job.corner, job.pin, logic.inputs, list(logic.outputs),
                                    points, vectors)
        spice.run(deck, folder, f"{job.pin}_{arc.output}")

        # MEASURE EVERY POINT
        vdd = job.corner.vdd
        edges = {}
        output = f"v({arc.output.lower()})"
        for point in points:
            state = arc.states[point["key"][0]]
            rising = not point["params"]["p0"]
            output_rising = logic.value(arc.output, {**state, job.pin: rising})
            wave = measure.read_wave(folder / point["file"], vectors)
            half, load = point["half"], point["params"]["cload"]
            try:
                found = measure.edge(wave, vectors[0], output, vdd=vdd, start=START, stop=START + half, load=load,
                                     output_rising=output_rising, input_rising=rising, source_current=vectors[-1])
            except measure.MeasureError as error:
                raise measure.MeasureError(f"state {state}, input {'rise' if rising else 'fall'}, slew "
                                           f"{point['params']['ramp']:.3g} s ramp, load {load:.3g} F: {error}") from None
            point_edges = edges.setdefault(point["key"], {})
            point_edges["rise" if output_rising else "fall"] = found
            point_edges["input_rise" if rising else "input_fall"] = found
        results.append(tables(arc, slews, loads, edges))
        shutil.rmtree(folder)
    return {"kind": "arcs", "pin": job.pin, "arcs": results, "quiet": run_quiet(job, logic, slews, loads[0])}


def run_enables(job, logic, enables):
    """Three-state arcs of one pin: the edge that turns the driver on, with the output starting at the
    other rail, and the edge that turns it off, each in every side state that does so.

    The enable deck holds the floating output at the other rail from the operating point until
    PRECHARGE before the edge, so inner nodes that the driver's off devices cut from the supplies
    have settled against that rail. The edge that turns the driver off runs in a second deck, in which
    a resistor of SETTLE / drive pulls the output toward the other rail. Its delay is the time until
    the output has moved 10 % of VDD, and the same run gives that edge's energy and input charge.
    """
    strength = drive(job.cell)
    slews = geometric(*SLEWS, job.fine)
    loads = load_grid(job.cell, job.fine)
    vdd = job.corner.vdd
    results = []
    for pin, output, states in enables:
        folder = worker_folder()
        vectors = probes(pin, logic)
        net = f"v({output.lower()})"
        decks = {"enable": [], "disable": []}
        for state_index, (state, level, enabled_at) in enumerate(states):
            for slew_index, slew in enumerate(slews):
                for load_index, load in enumerate(loads):
                    key = (state_index, slew_index, load_index)
                    on = transient(slew, load, strength, state, f"e{len(decks['enable'])}.txt", key, enabled_at)
                    conductance, wait = PRECHARGE
                    on["params"].update({f"yic_{output}": int(not level), "gpre": conductance * strength,
                                         "tpre": START, "t1": START + wait})
                    on["stop"] += wait
                    off = transient(slew, load, strength, state, f"d{len(decks['disable'])}.txt", key,
                                    not enabled_at)
                    # the pulled output must get past the far slew threshold within the window
                    off["params"].update({f"ypull_{output}": int(not level), "rpull": SETTLE / strength})
                    off["half"] *= 3
                    off["stop"] = START + off["half"]
                    decks["enable"].append(on)
                    decks["disable"].append(off)
        for kind, points in decks.items():
            deck = spice.transient_deck(job.cell, job.netlist, job.corner, pin, logic.inputs, list(logic.outputs),
                                        points, vectors, held=[output] if kind == "enable" else [],
                                        pulled=[output] if kind == "disable" else [])
            spice.run(deck, folder, f"{pin}_{output}_{kind}")

        # MEASURE EVERY POINT
        edges = {}
        for on_point, off_point in zip(decks["enable"], decks["disable"]):
            state, level, enabled_at = states[on_point["key"][0]]
            half, load, begin = on_point["half"], on_point["params"]["cload"], on_point["params"]["t1"]
            pulled_half = off_point["half"]
            try:
                wave = measure.read_wave(folder / on_point["file"], vectors)
                on = measure.edge(wave, vectors[0], net, vdd=vdd, load=load, start=begin, stop=begin + half,
                                  output_rising=level, input_rising=enabled_at, source_current=vectors[-1])
                pulled = measure.read_wave(folder / off_point["file"], vectors)
                delay, transition = measure.disable(pulled, vectors[0], net, vdd, START, START + pulled_half, level,
                                                    not enabled_at)
                # the output leaves its rail on the pull, so this is no quiet edge
                energy = measure.input_energy(pulled, vectors[0], vdd, START, START + pulled_half, not enabled_at)
                charge = -measure.integral(pulled["time"], pulled[vectors[-1]], START, START + pulled_half)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{pin} to {output} in state {state}, slew {on_point['params']['ramp']:.3g} s "
                                           f"ramp, load {load:.3g} F: {error}") from None
            off = measure.Edge(delay, transition, energy, charge)
            rising, falling = (on, off) if enabled_at else (off, on)
            edges[on_point["key"]] = {"enable": on, "disable": off, "input_rise": rising, "input_fall": falling}
        for kind in ("three_state_enable", "three_state_disable"):
            results.append(enable_tables(kind, pin, output, states, slews, loads, edges))
        shutil.rmtree(folder)
    return results


def three_state_sense(states, side):
    """The sense of the driver turning on (side "enable") or off against the pin's edge, as for an
    enable pin: positive where only a rising pin does it, negative where only a falling one does."""
    rising = {enabled_at == (side == "enable") for _, _, enabled_at in states}
    return "non_unate" if len(rising) > 1 else ("positive_unate" if rising.pop() else "negative_unate")


def enable_tables(kind, pin, output, states, slews, loads, edges):
    """The slowest state at every point, per output edge; a disable edge's rise is from 0 and its fall from 1,
    as Liberty names them, and the pin capacitance from the charges of both input edges."""
    side = "enable" if kind == "three_state_enable" else "disable"
    found = {"pin": pin, "output": output, "timing_type": kind, "slews": slews, "loads": loads,
             "states": [{name: int(value) for name, value in state.items()} for state, _, _ in states]}
    for sense in ("rise", "fall"):
        # an enable edge rises to 1; a disable edge "rises" away from 0
        wanted = [index for index, (_, level, _) in enumerate(states) if (level == (sense == "rise")) == (side == "enable")]
        if not wanted:
            raise measure.MeasureError(f"{pin} to {output}: no state gives a {sense} edge of {side}")
        found[sense] = slowest_grid(slews, loads, lambda slew_index, load_index: [
            (index, edges[(index, slew_index, load_index)][side]) for index in wanted])
    found["sense"] = three_state_sense(states, side)

    # PIN CAPACITANCE
    slew_index, load_index = len(slews) // 2, 0
    found["charge"] = {"rise": max(edges[(index, slew_index, load_index)]["input_rise"].charge for index in range(len(states))),
                       "fall": max(-edges[(index, slew_index, load_index)]["input_fall"].charge for index in range(len(states)))}
    found["grid_slews"] = bends([found["rise"]["delay"], found["fall"]["delay"]], slews, axis=0)
    found["grid_loads"] = bends([found["rise"]["delay"], found["fall"]["delay"]], loads, axis=1)
    return found


def run_quiet(job, logic, slews, load):
    """Energy of input edges that switch no output, per slew, in the state that costs most."""
    states = logic.quiet(job.pin)
    if not states:
        return None

    folder = worker_folder()
    strength = drive(job.cell)
    vectors = probes(job.pin, logic)
    points = []
    for state_index, state in enumerate(states):
        for slew_index, slew in enumerate(slews):
            for rising in (True, False):
                points.append(transient(slew, load, strength, state, f"q{len(points)}.txt", (state_index, slew_index),
                                        rising))
    deck = spice.transient_deck(job.cell, job.netlist, job.corner, job.pin, logic.inputs, list(logic.outputs),
                                points, vectors)
    spice.run(deck, folder, f"{job.pin}_quiet")

    energies = {}
    moves = [{"rise": 0.0, "fall": 0.0} for _ in states]
    outputs = [f"v({name.lower()})" for name in logic.outputs]
    for point in points:
        wave = measure.read_wave(folder / point["file"], vectors)
        half = point["half"]
        rising = not point["params"]["p0"]
        edge = "rise" if rising else "fall"
        try:
            energy = measure.input_energy(wave, vectors[0], job.corner.vdd, START, START + half, rising)
            move = measure.quiet_move(wave, outputs, START, START + half) / job.corner.vdd
        except measure.MeasureError as error:
            raise measure.MeasureError(f"quiet state {states[point['key'][0]]}, input {edge}: {error}") from None
        energies.setdefault(point["key"], [None, None])[0 if rising else 1] = energy
        state_moves = moves[point["key"][0]]
        state_moves[edge] = max(state_moves[edge], move)
    shutil.rmtree(folder)

    # COSTLIEST STATE PER SLEW
    rise, fall = [], []
    for slew_index in range(len(slews)):
        pairs = [energies[(state_index, slew_index)] for state_index in range(len(states))]
        worst = max(pairs, key=sum)
        rise.append(worst[0])
        fall.append(worst[1])
    return {"states": [{name: int(value) for name, value in state.items()} for state in states],
            "slews": slews, "load": load, "rise": rise, "fall": fall, "moves": moves}


def quiet_misses(record):
    """(pin, edge, state, share of VDD) of every quiet edge of a record that moves an output by more
    than measure.QUIET, the greatest over the slews at the least load."""
    found = []
    for pin, quiet in sorted(record["quiet"].items()):
        if len(quiet.get("moves", [])) != len(quiet["states"]):
            raise CharacteriseError(f"{record['cell']} {pin}: the record has no output move for each quiet state")
        for state, moves in zip(quiet["states"], quiet["moves"]):
            for edge in ("rise", "fall"):
                if moves[edge] > measure.QUIET:
                    found.append((pin, edge, state, moves[edge]))
    return found


def tables(arc, slews, loads, edges):
    """Slowest side state at every point, per output edge, and the grid with its bends."""
    found = {"pin": arc.pin, "output": arc.output, "sense": arc.sense,
             "states": [{name: int(value) for name, value in state.items()} for state in arc.states],
             "slews": slews, "loads": loads}
    for sense in ("rise", "fall"):
        found[sense] = slowest_grid(slews, loads, lambda slew_index, load_index: [
            (state_index, edges[(state_index, slew_index, load_index)][sense]) for state_index in range(len(arc.states))])

    # PIN CAPACITANCE
    slew_index, load_index = len(slews) // 2, 0
    charges = {"rise": [], "fall": []}
    for state_index in range(len(arc.states)):
        point = edges[(state_index, slew_index, load_index)]
        charges["rise"].append(point["input_rise"].charge)
        charges["fall"].append(-point["input_fall"].charge)
    found["charge"] = {sense: max(values) for sense, values in charges.items()}
    found["grid_slews"] = bends([found["rise"]["delay"], found["fall"]["delay"]], slews, axis=0)
    found["grid_loads"] = bends([found["rise"]["delay"], found["fall"]["delay"]], loads, axis=1)
    return found


def slowest_grid(slews, loads, candidates):
    """Delay, transition, energy and the state chosen at every point: the slowest of candidates(slew, load)."""
    tables = {"delay": [], "transition": [], "energy": [], "state": []}
    for slew_index in range(len(slews)):
        rows = {key: [] for key in tables}
        for load_index in range(len(loads)):
            state, edge = measure.slowest(candidates(slew_index, load_index))
            for key, value in zip(tables, (edge.delay, edge.transition, edge.energy, state)):
                rows[key].append(value)
        for key in tables:
            tables[key].append(rows[key])
    return tables


def bends(tables, index, axis):
    """Even fine points, and each odd one where linear interpolation of its neighbours misses."""
    chosen = list(range(0, len(index), 2))
    for middle in range(1, len(index) - 1, 2):
        share = (index[middle] - index[middle - 1]) / (index[middle + 1] - index[middle - 1])
        worst = False
        for table in tables:
            for other in range(0, len(table[0] if axis == 0 else table), 2):
                pick = (lambda k: table[k][other]) if axis == 0 else (lambda k: table[other][k])
                low, mid, high = pick(middle - 1), pick(middle), pick(middle + 1)
                miss = abs(low + (high - low) * share - mid)
                if miss > BEND[0] * abs(mid) and miss > BEND[1]:
                    worst = True
        if worst:
            chosen.append(middle)
    return sorted(chosen)


# WHOLE LIBRARY
def jobs_of(cells, corners, root, netlists, fine=FINE):
    found = []
    for corner in corners:
        for cell in cells:
            netlist = str(Path(root) / netlists.format(cell=cell))
            logic = function.read(cell, root)
            found.append(Job(cell, corner, None, netlist, str(root), fine))
            pins = dict.fromkeys([*(arc.pin for arc in logic.arcs()), *(item[0] for item in logic.enable_arcs())])
            if pins:
                drive(cell)
            found += [Job(cell, corner, pin, netlist, str(root), fine) for pin in pins]
    return found


def workers():
    return len(os.sched_getaffinity(0))


def characterise(cells, root=".", out="build/char", netlists="build/extracted/{cell}.spice", limits=None,
                 processes=None, fine=FINE):
    root = Path(root)
    corners = spice.corners(limits or root / spice.LIMITS)
    for cell in cells:
        spice.ports(root / netlists.format(cell=cell), cell)
    if fine < 3 or fine % 2 == 0:
        raise CharacteriseError(f"an axis needs an odd count of at least 3 points, not {fine}")
    jobs = jobs_of(cells, corners, root, netlists, fine)
    for corner in corners:
        for cell in cells:
            (Path(out) / corner.name / f"{cell}.json").unlink(missing_ok=True)
    work = Path(out) / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    results = {}
    with ProcessPoolExecutor(max_workers=processes or workers(), initializer=start_worker,
                             initargs=(str(work.resolve()),)) as pool:
        futures = {pool.submit(run_job, job): job for job in jobs}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        if pending:
            pool.shutdown(wait=False, cancel_futures=True)
        for future in done:
            error = future.exception()
            if error:
                raise CharacteriseError(str(error))
        for future, job in futures.items():
            results[job] = future.result()

    written = []
    for corner in corners:
        for cell in cells:
            record = {"cell": cell, "corner": vars(corner), "library": corner.library,
                      "netlist": netlists.format(cell=cell), "thresholds": vars(measure.THRESHOLDS),
                      "arcs": [], "quiet": {}, "leakage": None}
            for job, result in results.items():
                if job.cell != cell or job.corner != corner:
                    continue
                if result["kind"] == "leakage":
                    record["leakage"] = result["states"]
                    if "outputs" in result:
                        record["outputs"] = result["outputs"]
                else:
                    record["arcs"] += result["arcs"]
                    if result["quiet"]:
                        record["quiet"][result["pin"]] = result["quiet"]
            record["arcs"].sort(key=lambda arc: (arc["output"], arc["pin"]))
            path = Path(out) / corner.name / f"{cell}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(record, indent=1) + "\n")
            written.append(path)
    shutil.rmtree(work)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise hlib cells with ngspice at the corners of the limits file")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice", help="{cell} stands for the cell name")
    parser.add_argument("--jobs", type=int, help="ngspice processes at once (default: the cores this process may use)")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        written = characterise(args.cells, args.root, args.out, args.netlists, processes=args.jobs)
        for path in written:
            print(path)
            record = json.loads(path.read_text())
            for pin, edge, state, move in quiet_misses(record):
                print(f"{record['cell']} {pin} {edge} with {function.when(state)} at {record['corner']['name']}: "
                      f"an output moves {move:.1%} of VDD, over the {measure.QUIET:.0%} that an edge switching "
                      "no output may move it")
    except (CharacteriseError, spice.SpiceError, function.FunctionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"characterisation took {time.monotonic() - began:.0f} s on {args.jobs or workers()} processes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
