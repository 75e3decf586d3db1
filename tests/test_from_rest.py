import math
import os
import re
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from pulse_warden.views import characterise, function, libtables, spice

# Every combinational and enable arc of the library is simulated again from rest at the least load
# of its table, from an ngspice deck of this file's own, and held to the committed Liberty.
REPO = Path(__file__).resolve().parents[1]
CELLS = ["HINV_X1", "HBUF_X2", "HMAJ3_X1", "HNAND2_X1", "HNOR2_X1", "HAOI21_X1", "HINV_X4", "HTAG2_X1"]
SLEWS = (10e-12, 100e-12, 1e-9)
TOLERANCE = (0.05, 2e-12)            # share of the table entry, or s, whichever is larger
EDGE_AT = 200e-12                    # s, start of the input ramp
HOLD = (2e-3, 100e-12)               # S for a drive of 1, and how long before the ramp the hold lets go


class FromRestError(ValueError):
    pass


def cases(logic):
    """(pin, output, timing type, side state, pin's start level, output's final level) of every edge
    that a table describes: both edges of each combinational arc in each side state, and each edge
    that turns a three-state driver on, from the other rail."""
    found = []
    for arc in logic.arcs():
        for state in arc.states:
            for start in (False, True):
                found.append((arc.pin, arc.output, "combinational", state, start,
                              logic.value(arc.output, {**state, arc.pin: not start})))
    for pin, output, states in logic.enable_arcs():
        for state, level, enabled_at in states:
            found.append((pin, output, "three_state_enable", state, not enabled_at, level))
    return found


def deck(cell, corner, logic, netlist, load, points):
    """One ngspice deck that runs every point from the operating point of its first input vector;
    a held output is tied to the other rail through a switch until HOLD[1] before the ramp."""
    order = spice.ports(netlist, cell)
    strength = characterise.drive(cell)
    held = list(logic.enables)
    lines = [f"* {cell} from rest at {corner.name}", *spice.header(corner), f".include {netlist}"]
    params = {"ramp": 1e-11, "stop": 1e-9, "hold": 0}
    for name in logic.inputs:
        params.update({f"a0_{name}": 0, f"a1_{name}": 0})
    params.update({f"rail_{name}": 0 for name in held})
    lines.append(".param " + " ".join(f"{name}={value:g}" for name, value in params.items()))
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0"]
    for name in logic.inputs:
        lines.append(f"v{name.lower()} {name.lower()} 0 pwl(0 {{a0_{name}*vdd}} {EDGE_AT:g} {{a0_{name}*vdd}} "
                     f"{{{EDGE_AT:g}+ramp}} {{a1_{name}*vdd}})")
    lines.append(f"xdut {' '.join(name.lower() for name in order)} {cell}")
    for name in logic.outputs:
        lines.append(f"c{name.lower()} {name.lower()} 0 {load:g}")
    if held:
        release = EDGE_AT - HOLD[1]
        lines.append(f"vhold hold 0 pwl(0 {{hold}} {release - 1e-12:g} {{hold}} {release:g} 0)")
        lines.append(f".model holdswitch sw vt=0.5 vh=0 ron={1 / (HOLD[0] * strength):g} roff=1e12")
    for name in held:
        lines += [f"vrail_{name.lower()} rail_{name.lower()} 0 {{rail_{name}*vdd}}",
                  f"shold_{name.lower()} {name.lower()} rail_{name.lower()} hold 0 holdswitch"]

    lines.append(".control")
    for index, (case, slew) in enumerate(points):
        pin, output, kind, state, start, level = case
        ramp = slew / 0.6
        values = {"ramp": ramp, "hold": int(kind == "three_state_enable")}
        for name in logic.inputs:
            first = start if name == pin else state[name]
            values.update({f"a0_{name}": int(first), f"a1_{name}": int(not first if name == pin else first)})
        values.update({f"rail_{name}": int(not level) for name in held})
        stop = EDGE_AT + 2 * ramp + 400e-12 + load * characterise.SETTLE / strength
        step = min(2e-12, max(0.2e-12, ramp / 100))
        lines += [f"alterparam {name}={value:g}" for name, value in values.items()]
        sense = "rise" if level else "fall"
        half, low, high = (share * corner.vdd for share in (0.5, 0.2, 0.8))
        lines += ["reset", f"tran {step:g} {stop:g}",
                  f"meas tran tin_{index} when v({pin.lower()})={half:g} cross=1",
                  f"meas tran tout_{index} when v({output.lower()})={half:g} {sense}=1",
                  f"meas tran tlow_{index} when v({output.lower()})={low:g} {sense}=1",
                  f"meas tran thigh_{index} when v({output.lower()})={high:g} {sense}=1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(text, count):
    """Delay and transition of each point from the deck's measures; a missing or garbled one fails."""
    found = {}
    for name, index, value in re.findall(r"^(tin|tout|tlow|thigh)_(\d+)\s*=\s*(\S+)", text, re.M):
        try:
            found[(name, int(index))] = float(value)
        except ValueError:
            raise FromRestError(f"measure {name}_{index} reads {value!r}") from None
    points = []
    for index in range(count):
        missing = [name for name in ("tin", "tout", "tlow", "thigh") if (name, index) not in found]
        if missing:
            raise FromRestError(f"point {index}: no {', '.join(missing)} in the ngspice output")
        values = [found[(name, index)] for name in ("tin", "tout", "tlow", "thigh")]
        if not all(math.isfinite(value) for value in values):
            raise FromRestError(f"point {index}: a measure is not a number")
        tin, tout, low, high = values
        points.append((tout - tin, abs(high - low)))
    return points


def slowest(measured):
    """(delay, transition) of the side state of greatest delay; the first wins a tie."""
    if not measured:
        raise FromRestError("no side state was measured")
    best = measured[0]
    for candidate in measured[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best


def within(simulated, table):
    return abs(simulated - table) <= max(TOLERANCE[0] * abs(table), TOLERANCE[1])


def grid_point(index, value, what):
    for position, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=1e-6):
            return position
    raise FromRestError(f"{what} {value:g} is not a point of the table's index")


def simulate(cell, corner):
    """Every edge of the cell at its least load and the three slews: {(pin, output, kind, output
    rises, slew): [(delay, transition) a side state]}, and that load."""
    logic = function.read(cell, REPO)
    netlist = (REPO / "build" / "extracted" / f"{cell}.spice").resolve()
    library = libtables.load(REPO / "lib" / f"{corner.library}.lib", [cell])
    loads = {timing.table("cell_rise", "time").index_2[0]
             for pin in library.cell(cell).pins() for timing in pin.timings()}
    if len(loads) != 1:
        raise FromRestError(f"{cell}: the tables' least loads differ ({sorted(loads)})")
    load = loads.pop()
    points = [(case, slew) for case in cases(logic) for slew in SLEWS]
    with tempfile.TemporaryDirectory(prefix=f"from_rest_{cell}_{corner.name}_") as folder:
        text = spice.run(deck(cell, corner, logic, netlist, load, points), folder, "from_rest")
    measured = {}
    for ((pin, output, kind, state, start, level), slew), point in zip(points, read_points(text, len(points))):
        measured.setdefault((pin, output, kind, level, slew), []).append(point)
    return measured, load


def timing_type(item):
    return item.text("timing_type") if item.has("timing_type") else "combinational"


def compare(cell, corner, measured, load):
    """Each table entry against the slowest side state from rest: a line for every miss, and one for
    every combinational or enable arc of the Liberty that was not simulated."""
    library = libtables.load(REPO / "lib" / f"{corner.library}.lib", [cell])
    misses, checked = [], 0
    arcs = {(timing.text("related_pin"), pin.name, timing_type(timing)) for pin in library.cell(cell).pins()
            for timing in pin.timings() if timing_type(timing) != "three_state_disable"}
    simulated_arcs = {(pin, output, kind) for pin, output, kind, _, _ in measured}
    misses += [f"{cell} {pin} to {output} {kind} is in the Liberty but was not simulated"
               for pin, output, kind in sorted(arcs - simulated_arcs)]
    for (pin, output, kind, rises, slew), states in sorted(measured.items()):
        timings = [item for item in library.cell(cell).pin(output).timings(pin) if timing_type(item) == kind]
        if len(timings) != 1:
            raise FromRestError(f"{cell} {pin} to {output}: {len(timings)} {kind} timing groups")
        delay, transition = slowest(states)
        sense = "rise" if rises else "fall"
        for table_kind, simulated in ((f"cell_{sense}", delay), (f"{sense}_transition", transition)):
            table = timings[0].table(table_kind, "time")
            row = grid_point(table.index_1, slew, f"{table_kind} slew")
            column = grid_point(table.index_2, load, f"{table_kind} load")
            entry = float(table.values[row][column])
            checked += 1
            if not within(simulated, entry):
                misses.append(f"{cell} {pin} to {output} {kind} {table_kind} at {slew * 1e12:g} ps, "
                              f"{load * 1e15:g} fF, {corner.name}: from rest {simulated * 1e12:.2f} ps, "
                              f"table {entry * 1e12:.2f} ps")
    return misses, checked


# COMPARISON
@pytest.mark.parametrize("simulated, table, holds", [
    (104.99e-12, 100e-12, True), (105.01e-12, 100e-12, False), (94.99e-12, 100e-12, False),
    (11.99e-12, 10e-12, True), (12.01e-12, 10e-12, False), (7.99e-12, 10e-12, False),
])
def test_tolerance_just_past_each_limit(simulated, table, holds):
    assert within(simulated, table) is holds


@pytest.mark.parametrize("measured", [[(30e-12, 5e-12), (45e-12, 9e-12)], [(45e-12, 9e-12), (30e-12, 5e-12)]])
def test_slowest_state_in_either_order(measured):
    assert slowest(measured) == (45e-12, 9e-12)


def test_missing_measure_fails():
    text = "tin_0 = 1e-10\ntout_0 = 1.2e-10\ntlow_0 = 1.1e-10\n"
    with pytest.raises(FromRestError, match="no thigh"):
        read_points(text, 1)


def test_garbled_measure_fails():
    with pytest.raises(FromRestError, match="reads"):
        read_points("tin_0 = 1e-10\ntout_0 = 1.2e-1x\ntlow_0 = 1e-10\nthigh_0 = 1e-10\n", 1)


def test_slew_off_the_grid_fails():
    with pytest.raises(FromRestError, match="not a point"):
        grid_point([10e-12, 31.6e-12, 100e-12], 50e-12, "slew")


def test_arc_of_the_liberty_left_unsimulated_fails():
    corner = spice.corners(REPO / spice.LIMITS)[0]
    misses, checked = compare("HINV_X1", corner, {}, 1e-15)
    assert checked == 0 and misses == ["HINV_X1 A to Y combinational is in the Liberty but was not simulated"]


# EVERY CELL AT EVERY CORNER
def run_one(item):
    cell, corner = item
    return simulate(cell, corner)


@pytest.fixture(scope="module")
def from_rest():
    corners = spice.corners(REPO / spice.LIMITS)
    items = [(cell, corner) for corner in corners for cell in CELLS]
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(run_one, items))
    return dict(zip(((cell, corner.name) for cell, corner in items), zip(items, results)))


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", CELLS)
def test_tables_hold_from_rest_at_the_least_load(from_rest, cell, corner):
    (_, found), (measured, load) = from_rest[(cell, corner)]
    misses, checked = compare(cell, found, measured, load)
    assert checked >= 2 * len(SLEWS)
    assert not misses, "\n".join(misses)
