import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from pulse_warden.views import characterise, function, liberty, libtables, measure, spice, verilog

CASES = Path(__file__).parent / "cases" / "char"
REPO = Path(__file__).resolve().parents[1]
CELL = "TINV_X1"
POINT = (1, 1)               # fine indices of the 3 x 3 test grid: 100 ps and 10 fF


def make_root(path, cell=CELL, width=1.92):
    """A project root that holds one test cell's model, a LEF of its size and the test limits."""
    (path / "cells" / cell).mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{cell}.v", path / "cells" / cell)
    (path / "signoff").mkdir(exist_ok=True)
    shutil.copy(CASES / "limits.toml", path / spice.LIMITS)
    (path / "build" / "lef").mkdir(parents=True, exist_ok=True)
    (path / "build" / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE {width:g} BY 5.04 ;\nEND {cell}\n")
    return path


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    root = make_root(tmp_path_factory.mktemp("char"))
    written = characterise.characterise([CELL], root, root / "build" / "char", str(CASES / "{cell}.spice"),
                                        processes=2, fine=3)
    assert [path.name for path in written] == [f"{CELL}.json"]
    return root, json.loads(written[0].read_text())


# LOGIC
def test_majority_arcs_and_side_states():
    logic = function.parse("module M (A, B, C, X);\n input A, B, C;\n output X;\n"
                           " assign X = (A & B) | (B & C) | (A & C);\nendmodule\n", "M")
    arcs = {arc.pin: arc for arc in logic.arcs()}
    assert arcs["A"].sense == "positive_unate"
    assert arcs["A"].states == [{"B": False, "C": True}, {"B": True, "C": False}]
    assert logic.quiet("A") == [{"B": False, "C": False}, {"B": True, "C": True}]
    assert logic.functions["X"] == "(A&B)|(B&C)|(A&C)"


def test_exclusive_or_is_non_unate():
    logic = function.parse("module X2 (A, B, Y);\n input A;\n input B;\n output Y;\n assign Y = A ^ B;\nendmodule", "X2")
    assert {arc.sense for arc in logic.arcs()} == {"non_unate"}


@pytest.mark.parametrize("body, message", [
    ("input A;\n output Y;\n assign Y = ~Q;", "not an input"),
    ("input A;\n output Y;\n", "has no assign"),
    ("input A;\n output Y;\n assign Y = A +;", "not read"),
    ("input A;\n output Y;\n assign Y = (A;", "does not parse"),
])
def test_garbled_models_fail(body, message):
    with pytest.raises(function.FunctionError, match=message):
        function.parse(f"module T (A, Y);\n {body}\nendmodule\n", "T")


def test_constant_outputs_read_as_tie_functions():
    high = function.parse("module T (HI);\n output HI;\n assign HI = 1'b1;\nendmodule\n", "T")
    low = function.parse("module T (LO);\n output LO;\n assign LO = 1'b0;\nendmodule\n", "T")
    assert (high.inputs, high.functions, high.arcs(), list(high.vectors())) == ([], {"HI": "1"}, [], [{}])
    assert high.value("HI", {}) is True and low.value("LO", {}) is False
    assert low.functions == {"LO": "0"}


def test_constant_of_more_than_one_bit_fails():
    with pytest.raises(function.FunctionError, match="not read"):
        function.parse("module T (HI);\n output HI;\n assign HI = 2'b1;\nendmodule\n", "T")


# DRIVE
@pytest.mark.parametrize("cell, strength", [("HINV_X1", 1), ("HBUF_X2", 2), ("HINV_X4", 4)])
def test_drive_is_read_from_the_name(cell, strength):
    assert characterise.drive(cell) == strength


@pytest.mark.parametrize("cell", ["TIEHI", "HINV_XL", "HINV_X0", "HINV_X4B"])
def test_name_without_a_drive_fails(cell):
    with pytest.raises(characterise.CharacteriseError, match="gives no drive"):
        characterise.drive(cell)


def test_load_index_scales_with_the_drive():
    one, four = characterise.load_grid("HINV_X1", 5), characterise.load_grid("HINV_X4", 5)
    assert one[0] == pytest.approx(1e-15) and one[-1] == pytest.approx(100e-15)
    assert four == pytest.approx([4 * load for load in one], rel=1e-3)


# GRID
def test_linear_table_gets_no_extra_point():
    index = [1.0, 2.0, 3.0, 4.0, 5.0]
    table = [[row * 1e-10 + column * 1e-11 for column in index] for row in index]
    assert characterise.bends([table], index, axis=0) == [0, 2, 4]
    assert characterise.bends([table], index, axis=1) == [0, 2, 4]


def test_bend_just_past_the_limit_adds_its_midpoint():
    index = [1.0, 2.0, 3.0]
    for miss, added in ((0.0199, False), (0.0201, True)):
        # the midpoint lies `miss` of itself off the line through its neighbours, and far above 1 ps
        middle = 100e-12 / (1 - miss)
        table = [[0.0], [middle], [200e-12]]
        assert (1 in characterise.bends([table], index, axis=0)) is added


def test_geometric_grid_by_count():
    assert characterise.geometric(10e-12, 1e-9, 5) == [1e-11, 3.162e-11, 1e-10, 3.162e-10, 1e-9]


# NETLISTS AND NGSPICE
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.ports(tmp_path / "none.spice", CELL)


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt OTHER A Y VDD VSS\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no .subckt"):
        spice.ports(path, CELL)


def test_truncated_netlist_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text((CASES / f"{CELL}.spice").read_text().replace(".ends TINV_X1\n", ""))
    with pytest.raises(spice.SpiceError, match="no .ends"):
        spice.ports(path, CELL)


def test_ngspice_failure_stops_the_run(tmp_path):
    root = make_root(tmp_path)
    with pytest.raises(characterise.CharacteriseError, match="ngspice failed"):
        characterise.characterise([CELL], root, root / "build" / "char", str(CASES / "garbled.spice"),
                                  processes=2, fine=3)
    assert not list((root / "build" / "char").glob("*/*.json"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* empty\n.end\n", tmp_path / "run")


def test_wrong_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.spiceinit()


def test_library_name_of_a_corner():
    assert spice.Corner("ss", "ss", 1.08, 125).library == "hlib_ss_1p08V_125C"


def test_makefile_names_the_corners_of_the_limits():
    root = Path(__file__).parents[1]
    makefile = (root / "Makefile").read_text()
    corners = spice.corners(root / spice.LIMITS)
    names = re.search(r"^LIBRARIES := (.*)$", makefile, re.M).group(1).split()
    assert names == [corner.library for corner in corners]
    names = re.search(r"^CORNERS := (.*)$", makefile, re.M).group(1).split()
    assert names == [corner.name for corner in corners]


# A WHOLE RUN
def test_record_of_the_test_inverter(characterised):
    root, record = characterised
    arc, = record["arcs"]
    assert (arc["pin"], arc["output"], arc["sense"]) == ("A", "Y", "negative_unate")
    for sense in ("rise", "fall"):
        delay = arc[sense]["delay"]
        assert all(value > 0 for row in delay for value in row)
        assert delay[0][2] > delay[0][0] and delay[2][0] > delay[0][0]
    assert 2e-15 < arc["charge"]["rise"] / 1.2 < 6e-15
    assert len(record["leakage"]) == 2


def test_liberty_of_the_test_inverter(characterised):
    root, record = characterised
    corner, = spice.corners(root / spice.LIMITS)
    path = liberty.write([CELL], corner, root)
    text = path.read_text()
    assert text.startswith("/* Generated by pulse_warden.views.liberty")
    cell = parse_liberty(text).get_group("cell", CELL)
    assert float(cell["area"]) == pytest.approx(1.92 * 5.04)
    timing = cell.get_group("pin", "Y").get_group("timing")
    values = timing.get_group("cell_fall").get_array("values")
    arc = record["arcs"][0]
    rows, columns = arc["grid_slews"], arc["grid_loads"]
    assert values[0][0] == pytest.approx(arc["fall"]["delay"][rows[0]][columns[0]] * 1e9, rel=1e-5)

    block = verilog.specify(verilog.paths(verilog.load(path), CELL))
    rise, fall = (float(value) for value in re.search(r"= \(([\d.]+), ([\d.]+)\)", block).groups())
    table = timing.get_group("cell_rise").get_array("values")
    assert table.min() <= rise <= table.max()


def test_record_missing_a_part_fails(characterised, tmp_path):
    root, record = characterised
    record = dict(record)
    del record["leakage"]
    path = tmp_path / "tt" / f"{CELL}.json"
    path.parent.mkdir()
    path.write_text(json.dumps(record))
    with pytest.raises(liberty.LibertyError, match="no leakage"):
        liberty.read_record(path)


# SECOND SIMULATIONS
def own_deck(body, corner):
    return "\n".join([f"* second simulation of {CELL}", *spice.header(corner),
                      f".include {CASES / (CELL + '.spice')}", "vdd vdd 0 {vdd}", "vss vss 0 0",
                      f"xdut a y vdd vss {CELL}", *body, ".end"]) + "\n"


def measured(text, name):
    return float(re.search(rf"^{name}\s*=\s*(\S+)", text, re.M).group(1))


def test_energy_against_ngspice_integration(characterised, tmp_path):
    """ngspice integrates the supply current itself, and the test takes off the load's C V^2."""
    root, record = characterised
    corner, = spice.corners(root / spice.LIMITS)
    arc = record["arcs"][0]
    slew, load = arc["slews"][POINT[0]], arc["loads"][POINT[1]]
    ramp = slew / 0.6
    energies = {}
    for edge, levels in (("fall", "0 1.2"), ("rise", "1.2 0")):
        low, high = levels.split()
        body = [f"va a 0 pwl(0 {low} 100p {low} {100e-12 + ramp:.6g} {high})", f"cl y 0 {load:g}",
                ".control", "tran 1p 2.1n",
                "meas tran charge integ i(vdd) from=100p to=2.1n",
                "meas tran before find i(vdd) at=100p", "meas tran after find i(vdd) at=2.1n", ".endc"]
        text = spice.run(own_deck(body, corner), tmp_path / edge)
        drawn = -measured(text, "charge") * 1.2
        switch = 100e-12 + ramp / 2
        leakage = -(measured(text, "before") * (switch - 100e-12) + measured(text, "after") * (2.1e-9 - switch)) * 1.2
        energies[edge] = drawn - leakage - (load * 1.2 ** 2 if edge == "rise" else 0.0)
    for edge in ("rise", "fall"):
        own = arc[edge]["energy"][POINT[0]][POINT[1]]
        assert own == pytest.approx(energies[edge], rel=0.03, abs=0.05e-15)
    # a rising output draws C V^2 = 14.4 fJ for the 10 fF load besides its own few fJ
    assert 0 < arc["rise"]["energy"][POINT[0]][POINT[1]] < 0.5 * load * 1.2 ** 2


def test_leakage_against_a_held_transient(characterised, tmp_path):
    root, record = characterised
    corner, = spice.corners(root / spice.LIMITS)
    for state in record["leakage"]:
        level = 1.2 * state["when"]["A"]
        body = [f"va a 0 {level:g}", ".control", "tran 10p 1n",
                "meas tran supply avg i(vdd) from=0.5n to=1n", "meas tran gate avg i(va) from=0.5n to=1n", ".endc"]
        text = spice.run(own_deck(body, corner), tmp_path / f"held{state['when']['A']}")
        power = -(1.2 * measured(text, "supply") + level * measured(text, "gate"))
        assert state["power"] == pytest.approx(power, rel=0.02, abs=0)
    path = liberty.write([CELL], corner, root)
    cell = parse_liberty(path.read_text()).get_group("cell", CELL)
    mean = sum(state["power"] for state in record["leakage"]) / 2
    assert float(cell["cell_leakage_power"]) == pytest.approx(mean * 1e12, rel=1e-4)


def test_record_without_arcs_fails(characterised, tmp_path):
    root, record = characterised
    corner, = spice.corners(root / spice.LIMITS)
    logic = function.read(CELL, root)
    with pytest.raises(liberty.LibertyError, match="no measured arc"):
        liberty.cell_group(dict(record, arcs=[]), logic, 9.6768)


def test_filler_with_pins_fails(characterised):
    root, record = characterised
    with pytest.raises(liberty.LibertyError, match="filler"):
        liberty.cell_group(record, function.read(CELL, root), 9.6768, filler=True)


# AN AOI21
AOI21 = "module A (A1, A2, B1, Y);\n input A1, A2, B1;\n output Y;\n assign Y = ~((A1 & A2) | B1);\nendmodule\n"


def test_aoi21_arcs_and_side_states():
    logic = function.parse(AOI21, "A")
    arcs = {arc.pin: arc for arc in logic.arcs()}
    assert {arc.sense for arc in arcs.values()} == {"negative_unate"}
    assert arcs["A1"].states == [{"A2": True, "B1": False}]
    assert arcs["A2"].states == [{"A1": True, "B1": False}]
    assert arcs["B1"].states == [{"A1": False, "A2": False}, {"A1": False, "A2": True}, {"A1": True, "A2": False}]


@pytest.mark.parametrize("delays", [(30e-12, 45e-12, 40e-12), (45e-12, 40e-12, 30e-12), (40e-12, 30e-12, 45e-12)])
def test_slowest_of_unequal_side_states_in_any_order(delays):
    # the three side states of B1, each with its own delay; the slowest is picked wherever it stands
    from types import SimpleNamespace

    from pulse_warden.views import measure

    states = function.parse(AOI21, "A").arcs()[2].states
    candidates = [(state, SimpleNamespace(delay=delay)) for state, delay in zip(states, delays)]
    state, edge = measure.slowest(candidates)
    assert edge.delay == 45e-12 and state == states[delays.index(45e-12)]


# QUIET EDGES WITH NO PATH FROM VDD
# With A1 and A2 high, HAOI21_X1's PMOS to VDD are off. A B1 rise couples charge into VDD, and a B1 fall
# soon after it draws the same charge back. From rest the fall draws more, because net2 leaks up to
# about 1.17 V while B1 is high, and as B1's PMOS let it down toward their threshold, the NWell feeds
# net2's junction. The Liberty takes each edge from rest, and a second ngspice run of the extracted
# cell integrates the supply current over the characteriser's window, less leakage taken as it does.
QUIET_DECK = """* B1 quiet edges of HAOI21_X1, A1 = A2 = 1
.lib {models} mos_tt
.temp 25
.include "{netlist}"
xdut a1 a2 b1 y vdd vss HAOI21_X1
vvdd vdd 0 1.2
vvss vss 0 0
va1 a1 0 1.2
va2 a2 0 1.2
vb1 b1 0 pwl({edges})
cload y 0 1f
.control
tran 0.25p 4n
{measures}
quit
.endc
.end
"""
RAMP = 10e-12 / 0.6                   # s, the 10 ps slew of the Liberty's first point
WINDOW = 2 * RAMP + 400e-12 + 1e-15 * 40e3


def quiet_energies(tmp_path, name, edges, starts):
    """Energy from VDD of each edge that starts at one of starts, over the window that follows it, less
    the current at its start until the input's midpoint and the current at its end after that, and
    net2's level at the first start."""
    import subprocess

    folder = tmp_path / name
    folder.mkdir()
    netlist = REPO / "build" / "extracted" / "HAOI21_X1.spice"
    models = spice.pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    measures = [f"meas tran rest find v(xdut.net2) at={starts[0]:.6g}"]
    for index, begin in enumerate(starts):
        measures += [f"meas tran q{index} integ i(vvdd) from={begin:.6g} to={begin + WINDOW:.6g}",
                     f"meas tran before{index} find i(vvdd) at={begin:.6g}",
                     f"meas tran after{index} find i(vvdd) at={begin + WINDOW:.6g}"]
    (folder / "b1.sp").write_text(QUIET_DECK.format(models=models, netlist=netlist, edges=edges,
                                                    measures="\n".join(measures)))
    (folder / ".spiceinit").write_text(spice.spiceinit())
    out = subprocess.run(["ngspice", "-b", "b1.sp"], cwd=folder, capture_output=True, text=True, check=True).stdout
    energies = []
    for index, begin in enumerate(starts):
        charge, before, after = (float(re.search(rf"^{key}{index}\s*=\s*(\S+)", out, re.M)[1])
                                 for key in ("q", "before", "after"))
        leakage = before * RAMP / 2 + after * (WINDOW - RAMP / 2)
        energies.append(-(charge - leakage) * 1.2)
    return energies, float(re.search(r"^rest\s*=\s*(\S+)", out, re.M)[1])


def test_quiet_energy_of_an_edge_with_no_path_from_vdd(tmp_path):
    (rise,), _ = quiet_energies(tmp_path, "rise", f"0 0 1n 0 {1e-9 + RAMP:.6g} 1.2", [1e-9])
    (fall,), rest = quiet_energies(tmp_path, "fall", f"0 1.2 1n 1.2 {1e-9 + RAMP:.6g} 0", [1e-9])
    both, _ = quiet_energies(tmp_path, "both", f"0 0 1n 0 {1e-9 + RAMP:.6g} 1.2 2n 1.2 {2e-9 + RAMP:.6g} 0",
                             [1e-9, 2e-9])
    assert 1.1 < rest < 1.2

    # a fall 1 ns after the rise draws back what the rise pushed in, over 0.3 fC each, to within 1 %
    assert both[0] < -0.3e-15 * 1.2 and both[1] > 0.3e-15 * 1.2
    assert abs(both[0] + both[1]) < 0.01 * abs(both[0])
    # from rest the fall also feeds net2's junction, over 1 fJ more
    assert 1e-15 < fall + rise < 2e-15

    cell = libtables.load(REPO / "lib" / "hlib_tt_1p20V_25C.lib").cell("HAOI21_X1")
    power, = cell.pin("B1").internal_power()
    for kind, energy in (("rise_power", rise), ("fall_power", fall)):
        table = power.table(kind, "energy")
        assert table.index_1[0] == pytest.approx(10e-12)
        assert float(table.values[0]) == pytest.approx(energy, rel=0.03, abs=0.03e-15)


# A TIE CELL
TIE = "TTIEHI"


def characterise_tie(root, netlist):
    make_root(root, TIE)
    written, = characterise.characterise([TIE], root, root / "build" / "char", str(netlist), processes=1, fine=3)
    return json.loads(written.read_text())


@pytest.fixture(scope="module")
def tied(tmp_path_factory):
    root = tmp_path_factory.mktemp("tie")
    return root, characterise_tie(root, CASES / f"{TIE}.spice")


def test_tie_record_has_leakage_and_output_capacitance(tied):
    root, record = tied
    assert record["arcs"] == [] and record["quiet"] == {}
    state, = record["leakage"]
    assert state["when"] == {} and state["power"] > 0
    assert 2e-15 < record["outputs"]["HI"] < 10e-15


def test_tie_output_capacitance_against_its_wire(tied, tmp_path):
    """Taking the netlist's 2 fF wire capacitor away must take 2 fF off the figure."""
    root, record = tied
    bare = tmp_path / f"{TIE}.spice"
    bare.write_text((CASES / f"{TIE}.spice").read_text().replace("Cw0 HI VSS 2f\n", ""))
    without = characterise_tie(tmp_path / "bare", bare)
    assert record["outputs"]["HI"] - without["outputs"]["HI"] == pytest.approx(2e-15, rel=0.01)


def test_tie_liberty_read_back(tied):
    root, record = tied
    corner, = spice.corners(root / spice.LIMITS)
    path = liberty.write([TIE], corner, root)
    cell = libtables.load(path).cell(TIE)
    pin, = cell.pins()
    assert (pin.name, pin.direction, pin.text("function")) == ("HI", "output", "1")
    assert pin.timings() == [] and pin.internal_power() == [] and not pin.has("max_capacitance")
    assert pin.number("capacitance", "capacitance") == pytest.approx(record["outputs"]["HI"], rel=1e-5)
    assert cell.leakage_states() == []
    assert cell.leakage() == pytest.approx(record["leakage"][0]["power"], rel=1e-5)


def test_tie_record_without_output_capacitance_fails(tied):
    root, record = tied
    logic = function.read(TIE, root)
    with pytest.raises(liberty.LibertyError, match="no measured capacitance"):
        liberty.cell_group({key: value for key, value in record.items() if key != "outputs"}, logic, 9.6768)


# A THREE-STATE OUTPUT
TAG = "module T (A, B, Y);\n input A, B;\n output Y;\n assign Y = (A == B) ? ~A : 1'bz;\nendmodule\n"


def test_three_state_enable_against_the_function_for_every_input_pair():
    logic = function.parse(TAG, "T")
    expected = {(False, False): True, (False, True): None, (True, False): None, (True, True): False}
    for (a, b), level in expected.items():
        assert logic.driven("Y", {"A": a, "B": b}) == (level is not None)
        assert logic.value("Y", {"A": a, "B": b}) == level
    assert logic.functions == {"Y": "!A"} and logic.three_state("Y") == "(!A&B)|(A&!B)"


def test_three_state_gate_has_enable_arcs_only():
    logic = function.parse(TAG, "T")
    assert logic.arcs() == [] and logic.quiet("A") == [] and logic.quiet("B") == []
    assert logic.enable_arcs() == [("A", "Y", [({"B": False}, True, False), ({"B": True}, False, True)]),
                                   ("B", "Y", [({"A": False}, True, False), ({"A": True}, False, True)])]


@pytest.mark.parametrize("condition", ["A = B", "A != B", "(A"])
def test_garbled_three_state_condition_fails(condition):
    with pytest.raises(function.FunctionError):
        function.parse(TAG.replace("(A == B)", f"({condition})"), "T")


# A THREE-STATE CELL
THREE = "TTAG_X1"
EPSILON_OXIDE = 3.9 * 8.854e-12
OXIDE, OVERLAP = 2.2404e-9, 2.9423e-8                 # m: toxo and lov of sg13g2_lv_nmos in the kit's PSP cards
# JUNCAP2 bottom, STI and gate-edge zero-bias capacitance, built-in voltage and grading, from the same cards
JUNCTIONS = {"nmos": ((0.00097636, 0.70829, 0.31309), (2.5279e-11, 0.79368, 0.27362), (3e-11, 2.0, 0.5424)),
             "pmos": ((0.00086306, 0.7686, 0.3618), (3.1915e-11, 1.7036, 0.2548), (2.7474e-11, 1.399, 0.6475))}


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def si(text):
    number, suffix = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower()).groups()
    return float(number) * SUFFIXES[suffix]


def spice_devices(path, cell):
    """(kind, drain, gate, source, parameters in SI) of each MOS, and (net, net, F) of each capacitor."""
    body = re.search(rf"^\.subckt {cell}\b.*?\n(.*?)^\.ends", Path(path).read_text(), re.M | re.S | re.I)[1]
    devices, capacitors = [], []
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0].upper() == "C":
            capacitors.append((fields[1], fields[2], si(fields[3])))
            continue
        params = {key.lower(): si(value) for key, value in (field.split("=") for field in fields[6:])}
        kind = "nmos" if "nmos" in fields[5] else "pmos"
        devices.append((kind, fields[1], fields[2], fields[3], params))
    return devices, capacitors


def junction(kind, area, perimeter, width, reverse):
    (bottom, v_bottom, p_bottom), (sti, v_sti, p_sti), (gate, v_gate, p_gate) = JUNCTIONS[kind]
    return (bottom * area / (1 + reverse / v_bottom) ** p_bottom + sti * (perimeter - width) / (1 + reverse / v_sti) ** p_sti
            + gate * width / (1 + reverse / v_gate) ** p_gate)


def floating_capacitance_by_hand(path, cell, output, off_vectors, vdd):
    """Junctions and gate overlaps of every diffusion on the output's net, and on every net that an
    on device joins to it, at VDD/2 of reverse bias, and the wire capacitors from those nets to others;
    the mean over the vectors that float it. The channel of such an on device is left out: its gate
    stands only VDD/2 from its source, a threshold or so, where the inversion charge is small (at full
    oxide capacitance it would add 2.3 fF to TTAG_X1's 4.2 fF and 4.6 fF to HTAG2_X1's 7.0 fF)."""
    devices, capacitors = spice_devices(path, cell)
    oxide = EPSILON_OXIDE / OXIDE
    totals = []
    for vector in off_vectors:
        levels = {name.lower(): value for name, value in vector.items()}

        def on(kind, gate):
            return levels.get(gate.lower()) == (kind == "nmos")
        nets, grown = {output}, True
        while grown:
            grown = False
            for kind, drain, gate, source, _ in devices:
                if on(kind, gate) and (drain in nets) != (source in nets) and {drain, source} - {"VDD", "VSS"} == {drain, source}:
                    nets |= {drain, source}
                    grown = True
        total = sum(value for first, second, value in capacitors if (first in nets) != (second in nets))
        for kind, drain, gate, source, params in devices:
            width = params["w"]
            for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if terminal in nets:
                    total += junction(kind, params[area], params[perimeter], width, vdd / 2) + oxide * OVERLAP * width
        totals.append(total)
    return sum(totals) / len(totals)


@pytest.fixture(scope="module")
def three_state(tmp_path_factory):
    root = make_root(tmp_path_factory.mktemp("three"), THREE, 2.88)
    written, = characterise.characterise([THREE], root, root / "build" / "char", str(CASES / "{cell}.spice"),
                                         processes=2, fine=3)
    return root, json.loads(written.read_text())


def test_three_state_record_holds_enable_and_disable_arcs(three_state):
    root, record = three_state
    kinds = sorted((arc["pin"], arc["timing_type"], arc["sense"]) for arc in record["arcs"])
    assert kinds == [("A", "three_state_disable", "non_unate"), ("A", "three_state_enable", "non_unate"),
                     ("B", "three_state_disable", "non_unate"), ("B", "three_state_enable", "non_unate")]
    for arc in record["arcs"]:
        assert all(value > 0 for row in arc["rise"]["transition"] for value in row)
        assert arc["charge"]["rise"] > 0 and arc["charge"]["fall"] > 0


def test_three_state_liberty_read_back(three_state):
    root, record = three_state
    corner, = spice.corners(root / spice.LIMITS)
    cell = libtables.load(liberty.write([THREE], corner, root)).cell(THREE)
    pin = cell.pin("Y")
    assert pin.text("three_state") == "(!A&B)|(A&!B)" and pin.text("function") == "!A"
    assert pin.number("capacitance", "capacitance") == pytest.approx(record["outputs"]["Y"], rel=1e-5)
    kinds = sorted((timing.text("related_pin"), timing.text("timing_type")) for timing in pin.timings())
    assert kinds == [("A", "three_state_disable"), ("A", "three_state_enable"),
                     ("B", "three_state_disable"), ("B", "three_state_enable")]
    assert len(pin.internal_power()) == 2


def test_driver_off_capacitance_against_a_hand_calculation(three_state):
    """Junctions, overlaps and the 1 fF wire; the on device's channel, left out of the hand figure,
    puts the simulated one a little above it."""
    root, record = three_state
    logic = function.read(THREE, root)
    off = [vector for vector in logic.vectors() if not logic.driven("Y", vector)]
    hand = floating_capacitance_by_hand(CASES / f"{THREE}.spice", THREE, "Y", off, 1.2)
    assert 0.65 < record["outputs"]["Y"] / hand < 1.35
    assert not 0.65 < 2 * record["outputs"]["Y"] / hand < 1.35 and not 0.65 < record["outputs"]["Y"] / hand / 2 < 1.35


@pytest.mark.parametrize("states, side, sense", [
    ([({"A": 0}, True, False)], "enable", "negative_unate"),       # an active-low enable
    ([({"A": 0}, True, False)], "disable", "positive_unate"),
    ([({"A": 0}, True, True)], "enable", "positive_unate"),
    ([({"B": 0}, True, False), ({"B": 1}, False, True)], "enable", "non_unate"),
    ([({"B": 1}, False, True), ({"B": 0}, True, False)], "disable", "non_unate"),
])
def test_three_state_sense_follows_the_driver_against_the_pin(states, side, sense):
    assert characterise.three_state_sense(states, side) == sense


def synthetic(level, move_at, before=None, tau=200e-12):
    """A pulled output that stands at its driven rail (or before) and leaves it exponentially from move_at,
    after an input edge that crosses VDD/2 at 100 ps."""
    time = np.linspace(0, 3e-9, 30001)
    start = (1.2 if level else 0.0) if before is None else before
    target = 0.0 if level else 1.2
    output = np.where(time < move_at, start, target + (start - target) * np.exp(-(time - move_at) / tau))
    source = np.clip((time - 50e-12) / 100e-12, 0, 1) * 1.2
    return {"time": time, "v(a)": source, "v(y)": output}


@pytest.mark.parametrize("level", [True, False])
def test_disable_delay_against_the_exponential(level):
    delay, transition = measure.disable(synthetic(level, 150e-12), "v(a)", "v(y)", 1.2, 0.0, 3e-9, level, True)
    assert delay == pytest.approx(50e-12 + 200e-12 * math.log(1 / 0.9), abs=0.2e-12)
    assert transition == pytest.approx(200e-12 * math.log(4), abs=0.5e-12)


@pytest.mark.parametrize("before, fails", [(0.901, False), (0.899, True)])
def test_disable_refuses_an_output_that_was_not_driven(before, fails):
    wave = synthetic(True, 150e-12, before=before)
    if fails:
        with pytest.raises(measure.MeasureError, match="not near its driven rail"):
            measure.disable(wave, "v(a)", "v(y)", 1.2, 0.0, 3e-9, True, True)
    else:
        measure.disable(wave, "v(a)", "v(y)", 1.2, 0.0, 3e-9, True, True)


def test_disable_of_an_output_that_never_leaves_fails():
    wave = synthetic(True, 5e-9)
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.disable(wave, "v(a)", "v(y)", 1.2, 0.0, 3e-9, True, True)


def test_disable_delay_against_a_second_simulation(three_state, tmp_path):
    """ngspice measures the pulled output itself, from a deck of its own."""
    root, record = three_state
    corner, = spice.corners(root / spice.LIMITS)
    arc = next(arc for arc in record["arcs"] if arc["pin"] == "A" and arc["timing_type"] == "three_state_disable")
    slew, load = arc["slews"][1], arc["loads"][1]
    ramp = measure.THRESHOLDS.ramp(slew)
    # rise of a disable arc: Y driven to 0 (A=B=1) and let go by A falling, pulled up through 40 kOhm
    body = [f"va a 0 pwl(0 1.2 100p 1.2 {100e-12 + ramp:.6g} 0)", "vb b 0 1.2", f"cl y 0 {load:g}",
            "rp y vdd 40k", ".control", "tran 1p 8n",
            "meas tran v0 find v(y) at=100p", "meas tran tin when v(a)=0.6 fall=1",
            "let target = v0 + 0.12", "meas tran tout when v(y)=target rise=1", "print tout-tin", ".endc"]
    text = "\n".join([f"* second simulation of {THREE}", *spice.header(corner),
                      f".include {CASES / (THREE + '.spice')}", "vdd vdd 0 {vdd}", "vss vss 0 0",
                      f"xdut a b y vdd vss {THREE}", *body, ".end"]) + "\n"
    delay = measured(spice.run(text, tmp_path), r"tout-tin")
    assert arc["rise"]["delay"][1][1] == pytest.approx(delay, rel=0.03, abs=1e-12)


def test_driver_off_capacitance_of_htag2_against_a_hand_calculation():
    """The same hand calculation on HTAG2_X1 as signoff extracts it, against the committed Liberty."""
    netlist = REPO / "build" / "extracted" / "HTAG2_X1.spice"
    logic = function.read("HTAG2_X1", REPO)
    off = [vector for vector in logic.vectors() if not logic.driven("Y", vector)]
    for library, vdd in (("hlib_tt_1p20V_25C", 1.2), ("hlib_ss_1p08V_125C", 1.08)):
        figure = libtables.load(REPO / "lib" / f"{library}.lib").cell("HTAG2_X1").pin("Y").number("capacitance",
                                                                                                "capacitance")
        hand = floating_capacitance_by_hand(netlist, "HTAG2_X1", "Y", off, vdd)
        assert 0.65 < figure / hand < 1.35, (library, figure, hand)
