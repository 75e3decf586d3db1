import dataclasses
import json
import os
import re
from pathlib import Path

import pytest

from pulse_warden import rule_study
from pulse_warden.see import bench, hold, netlist, report, search, simulator, study
from pulse_warden.views import libtables, spice

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "qcrit"
CELLS = CASES / "cells.spice"
TT = next(corner for corner in spice.corners() if corner.name == "tt")


@pytest.fixture(autouse=True)
def pdk(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def threshold(limit, calls=None):
    def trial(charge):
        if calls is not None:
            calls.append(charge)
        return charge >= limit
    return trial


# SEARCH
def test_both_ends_first_then_ten_steps():
    calls = []
    result = search.search(threshold(10e-15, calls))
    assert calls[:2] == [search.QMAX, search.QMIN]
    assert len(calls) == 2 + search.STEPS
    assert result.outcome is None
    assert result.low < 10e-15 <= result.figure
    assert result.figure / result.low == pytest.approx((search.QMAX / search.QMIN) ** (1 / 2 ** search.STEPS), rel=1e-9)


def test_top_that_does_not_upset_is_an_outcome():
    calls = []
    result = search.search(threshold(1.0, calls))
    assert result.outcome == search.NO_UPSET
    assert result.figure is None
    assert calls == [search.QMAX]


def test_bottom_that_upsets_is_an_outcome():
    result = search.search(threshold(0.0))
    assert result.outcome == search.UPSET_BELOW
    assert result.figure is None
    assert [charge for charge, _ in result.trials] == [search.QMAX, search.QMIN]


def test_just_inside_each_end():
    assert search.search(threshold(search.QMAX)).figure == search.QMAX
    assert search.search(threshold(search.QMAX * 1.001)).outcome == search.NO_UPSET
    assert search.search(threshold(search.QMIN * 1.001)).figure is not None
    assert search.search(threshold(search.QMIN)).outcome == search.UPSET_BELOW


def test_start_narrows_the_bracket():
    calls = []
    result = search.search(threshold(12e-15, calls), start=10e-15)
    assert calls[:2] == [20e-15, 5e-15]
    assert len(calls) == 2 + search.STEPS
    assert result.figure / result.low == pytest.approx(4 ** (1 / 2 ** search.STEPS), rel=1e-9)


def test_start_widens_when_an_end_does_not_hold():
    calls = []
    result = search.search(threshold(50e-15, calls), start=10e-15)
    assert calls[:2] == [20e-15, search.QMAX]
    assert result.low < 50e-15 <= result.figure
    calls = []
    result = search.search(threshold(2e-15, calls), start=10e-15)
    assert calls[:3] == [20e-15, 5e-15, search.QMIN]
    assert result.low < 2e-15 <= result.figure
    assert search.search(threshold(0.1e-15), start=10e-15).outcome == search.UPSET_BELOW


def test_start_outside_the_bracket_fails():
    with pytest.raises(search.SearchError, match="outside the bracket"):
        search.search(threshold(10e-15), start=300e-15)


def test_undecided_trial_fails():
    with pytest.raises(search.SearchError, match="not a decision"):
        search.search(lambda charge: None)


def results(*figures):
    return [search.Result(outcome=figure) if isinstance(figure, str) else search.Result(figure=figure)
            for figure in figures]


def test_least_in_both_orders():
    first, second = results(12e-15, 9e-15)
    assert search.least([first, second]) is second
    assert search.least([second, first]) is second


def test_least_takes_outcomes_by_their_sense():
    below, figure, above = results(search.UPSET_BELOW, 9e-15, search.NO_UPSET)
    assert search.least([figure, below]) is below
    assert search.least([below, figure]) is below
    assert search.least([above, figure]) is figure
    assert search.least([figure, above]) is figure
    with pytest.raises(search.SearchError):
        search.least([])


# NETLIST
def test_nodes_inputs_and_output():
    cell = netlist.read(CELLS, "TNAND2")
    assert cell.inputs == ("A", "B")
    assert cell.output == "Y"
    assert cell.nodes == ("Y", "mid")
    assert len(list(cell.vectors())) == 4


@pytest.mark.parametrize("name, message", [
    ("TWO_OUT", "drives 2 ports"),
    ("DEAD_INPUT", "input B reaches no gate"),
    ("NO_SUPPLY", "no port VSS"),
    ("GARBLED", "unread device"),
    ("NOKIT_CELL", "no .subckt"),
])
def test_netlists_that_stop_the_search(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(CELLS, name)


def test_missing_and_truncated_netlists():
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.read(CASES / "nothing.spice", "HINV_X1")
    with pytest.raises(netlist.NetlistError, match="no .subckt HINV_X1 with its .ends"):
        netlist.read(CASES / "truncated.spice", "HINV_X1")


# SIMULATION
def strike(name, node, levels):
    cell = netlist.read(CELLS, name)
    load = netlist.read(CELLS, "HINV_X1")
    return simulator.Strike(cell, load, node, tuple(zip(cell.inputs, levels)))


FEMTO = 1e15                 # compare in fC, because pytest.approx allows 1e-12 absolute by default


def test_injected_charge_is_amplitude_times_fall_less_rise(tmp_path):
    charge = 10e-15
    amplitude = charge / (simulator.FALL - simulator.RISE)
    with simulator.Session(strike("HINV_X1", "Y", (0,)), spice.header(TT), tmp_path) as session:
        session.operating_point()
        assert session.sense == -1
        injected = session.injected(charge)
    assert injected * FEMTO == pytest.approx(-amplitude * (simulator.FALL - simulator.RISE) * FEMTO, rel=0.01)
    with simulator.Session(strike("HINV_X1", "Y", (1,)), spice.header(TT), tmp_path) as session:
        assert session.injected(charge) * FEMTO == pytest.approx(10.0, rel=0.01)


def upset_by_formula(folder, charge):
    """A batch run of its own, with the double exponential written out as a behavioural source."""
    text, target = simulator.deck(strike("HINV_X1", "Y", (0,)), spice.header(TT))
    amplitude = charge / (simulator.FALL - simulator.RISE)
    shifted = "(time-50e-12)"
    source = (f"bstrike 0 strike i = -{amplitude:.6g}*(exp(-{shifted}/50e-12)-exp(-{shifted}/5e-12))"
              f"*u{shifted}")
    lines = [source if line.startswith("istrike") else line for line in text.splitlines() if line != ".end"]
    lines += [".control", "tran 1e-12 1.5e-9", "meas tran out_min min v(y)", "meas tran injected integ i(vstrike)",
              ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, f"formula_{charge * FEMTO:.3f}")
    values = dict(re.findall(r"^(out_min|injected)\s*=\s*(\S+)", log, re.M))
    assert float(values["injected"]) * FEMTO == pytest.approx(-charge * FEMTO, rel=0.01)
    return float(values["out_min"]) < 0.6


def test_figure_against_a_second_simulation(tmp_path):
    """Both sides of the search's figure in a run that shares no source element, pipe or bisection with it."""
    with simulator.Session(strike("HINV_X1", "Y", (0,)), spice.header(TT), tmp_path) as session:
        figure = search.search(session.trial).figure
    assert 10.0 < figure * FEMTO < 60.0
    assert not upset_by_formula(tmp_path, figure * 0.97)
    assert upset_by_formula(tmp_path, figure * 1.03)


def test_real_bracket_outcomes(tmp_path):
    with simulator.Session(strike("HINV_X1", "Y", (0,)), spice.header(TT), tmp_path) as session:
        assert search.search(session.trial, qmax=2e-15, qmin=1e-15).outcome == search.NO_UPSET
        assert search.search(session.trial, qmax=190e-15, qmin=150e-15).outcome == search.UPSET_BELOW


def test_inner_node_of_a_stack(tmp_path):
    with simulator.Session(strike("TNAND2", "mid", (1, 0)), spice.header(TT), tmp_path) as session:
        result = search.search(session.trial)
        assert session.sense == -1
    assert result.figure is not None or result.outcome == search.NO_UPSET


def test_ngspice_error_stops_the_search(tmp_path):
    with simulator.Session(strike("NO_MODEL", "Y", (0,)), spice.header(TT), tmp_path) as session:
        with pytest.raises(simulator.SimulationError, match="ngspice"):
            session.trial(10e-15)


def test_output_off_the_rails_stops_the_search(tmp_path):
    with simulator.Session(strike("HALF", "Y", (0,)), spice.header(TT), tmp_path) as session:
        with pytest.raises(simulator.SimulationError, match="not at a rail"):
            session.trial(10e-15)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(simulator.SimulationError, match="not on PATH"):
        simulator.Session(strike("HINV_X1", "Y", (0,)), spice.header(TT), tmp_path)


# SUMMARY, BENCH AND REPORT
def record(cell, node, figure=None, outcome=None, vector="A:0", low=None):
    return {"cell": cell, "node": node, "vector": vector, "sense": "removed",
            "figure_fc": figure, "outcome": outcome, "low_fc": figure if low is None else low}


def test_margin_of_figures_and_outcomes():
    reference = record("HINV_X1", "Y", 20.0)
    assert study.margin(record("HMAJ3_X1", "xn", 22.0), reference) == (pytest.approx(10.0), False)
    assert study.margin(record("HMAJ3_X1", "xn", 18.0), reference) == (pytest.approx(-10.0), False)
    assert study.margin(record("HMAJ3_X1", "xn", outcome=search.UPSET_BELOW), reference) == (None, False)
    value, bound = study.margin(record("HMAJ3_X1", "xn", outcome=search.NO_UPSET), reference)
    assert bound and value == pytest.approx(900.0)
    assert study.margin(record("HMAJ3_X1", "xn", 22.0), record("HINV_X1", "Y", outcome=search.NO_UPSET)) == (None, False)


def test_margin_counts_from_the_low_end():
    """Figures 0.4 % apart on one grid say nothing of which cell is harder; the low end against the figure does."""
    reference = record("HINV_X1", "Y", 27.0, low=26.9)
    value, _ = study.margin(record("HMAJ3_X1", "xn", 27.1, low=26.95), reference)
    assert value == pytest.approx((26.95 / 27.0 - 1) * 100) and value < 0
    assert study.margin(record("HMAJ3_X1", "xn", 27.2, low=27.0), reference)[0] == pytest.approx(0.0)
    broken = record("HMAJ3_X1", "xn", 27.1)
    broken["low_fc"] = None
    with pytest.raises(study.StudyError, match="no low end"):
        study.margin(broken, reference)


def test_least_by_the_low_end_in_both_orders():
    first, second = record("HMAJ3_X1", "xn", 20.0, low=19.0), record("HMAJ3_X1", "m1", 19.9, low=19.8)
    assert study.least_record([first, second]) is first
    assert study.least_record([second, first]) is first


def figures(lines):
    return {name.strip(): float(value) for line in lines if not line.startswith("#")
            for name, value in [line.split("=")]}


KIT_RECORDS = [record(kit, "Y", 25.0) for kit in study.KIT]


def test_bench_prints_the_least_node_in_both_orders():
    records = [record("HMAJ3_X1", "xn", 14.0), record("HMAJ3_X1", "X", 28.0), record("HINV_X1", "Y", 27.0),
               *KIT_RECORDS]
    for order in (records, records[::-1]):
        printed = figures(bench.lines(order, "tt", "a note"))
        assert printed["hmaj3_x1_fc"] == 14.0
        assert printed["voter_margin_pct"] == pytest.approx((14.0 / 27.0 - 1) * 100, abs=0.01)
        assert printed["hinv_x1_over_kit_pct"] == pytest.approx(8.0)


def test_bench_prints_no_margin_for_an_upset_below_qmin():
    records = [record("HMAJ3_X1", "xn", outcome=search.UPSET_BELOW), record("HMAJ3_X1", "X", 28.0),
               record("HINV_X1", "Y", 27.0), *KIT_RECORDS]
    lines = bench.lines(records, "tt", "a note")
    assert "voter_margin_pct" not in figures(lines)
    assert "hmaj3_x1_fc" not in figures(lines)
    assert any("upset below Qmin" in line for line in lines)


def test_bench_without_a_kit_record():
    with pytest.raises(bench.BenchError, match="no record of sg13g2_inv_1"):
        bench.lines([record("HINV_X1", "Y", 27.0)], "tt", "a note")


def test_bench_without_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


def test_bench_with_a_netlist_without_the_load(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "cells.spice").read_text().replace("HINV_X1", "OTHER_INV"))
    with pytest.raises(bench.BenchError, match="no .subckt HINV_X1"):
        bench.hlib_cells(path)


def test_starts_only_from_the_same_netlist(tmp_path):
    cell = netlist.read(CELLS, "TNAND2")
    cases = {"TNAND2": hold.cases(cell, None)}
    made = {"digests": {"TNAND2": study.digest(cell)},
            "corners": {"tt": {"records": [record("TNAND2", "Y", 12.0, vector="A:1 B:1")]}}}
    path = tmp_path / "qcrit.json"
    path.write_text(json.dumps(made))
    found, note = bench.starts("ss", [cell], cases, path)
    assert list(found) == [("TNAND2", "Y", (("A", 1), ("B", 1)), None)]
    assert list(found.values())[0] * 1e15 == pytest.approx(12.0)
    made["digests"]["TNAND2"] = "other"
    path.write_text(json.dumps(made))
    found, note = bench.starts("ss", [cell], cases, path)
    assert found == {} and "did not measure" in note
    path.write_text("{garbled")
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.starts("ss", [cell], cases, path)


def made_study(tmp_path, drop=None):
    records = [record("HINV_X1", "Y", 27.0), record("HBUF_X2", "net1", 28.0), record("HMAJ3_X1", "xn", 30.0),
               *(record(kit, "Y", 25.0) for kit in study.KIT)]
    records = [found for found in records if found["cell"] != drop]
    made = {"load": "4 x HINV_X1", "bracket_fc": [0.5, 200.0], "steps": 10,
            "corners": {"tt": {"vdd": 1.2, "temp": 25, "records": records}}}
    path = tmp_path / "qcrit.json"
    path.write_text(json.dumps(made))
    return path


def test_report_marks_misses_and_cells_not_built(tmp_path):
    path = made_study(tmp_path)
    text = report.write(report.read(path))
    assert "| HNAND2_X1 | not built | sg13g2_nand2_1 | 25.00 | | not built |" in text
    assert "| HINV_X1 | 27.00 | sg13g2_inv_1 | 25.00 | 1.08 |  |" in text
    assert "a margin of +11.1 %, which meets the voter row" in text
    made = json.loads(path.read_text())
    made["corners"]["tt"]["records"][0].update(figure_fc=24.0, low_fc=24.0)
    path.write_text(json.dumps(made))
    assert "| HINV_X1 | 24.00 | sg13g2_inv_1 | 25.00 | 0.96 | miss |" in report.write(report.read(path))


def test_report_of_a_missing_kit_cell_or_garbled_study(tmp_path):
    with pytest.raises(report.ReportError, match="no record of sg13g2_buf_2"):
        report.write(report.read(made_study(tmp_path, drop="sg13g2_buf_2")))
    path = tmp_path / "garbled.json"
    path.write_text('{"corners": {"tt": {"records": [{"cell": "HINV_X1"}]}}}')
    with pytest.raises(report.ReportError, match="unreadable"):
        report.read(path)
    assert report.main([str(tmp_path / "none.json"), "--out", str(tmp_path / "out.md")]) == 1


def test_cell_with_no_input_reads_back_from_the_report(tmp_path):
    cell = netlist.read(CELLS, "TTIEHI")
    assert (cell.inputs, cell.output, cell.nodes) == ((), "HI", ("HI", "n1"))
    assert list(cell.vectors()) == [()]
    load = netlist.read(CELLS, "HINV_X1")
    jobs = [study.Job("tt", tuple(spice.header(TT)), cell, load, node, ()) for node in cell.nodes]
    records = {found["node"]: found for _, found in study.run_pool(jobs, work_root=str(tmp_path / "work"))}
    assert records["HI"]["sense"] == "removed" and 10.0 < records["HI"]["figure_fc"] < 60.0
    assert records["n1"]["outcome"] == search.NO_UPSET
    rows = report.node_table(list(records.values()), ["TTIEHI"])[2:]
    assert [rule_study.ROW.fullmatch(row)[4] for row in rows] == ["none", "none"]


# WHOLE RUNS
def test_study_of_a_missing_netlist_writes_nothing(tmp_path, capsys):
    out = tmp_path / "qcrit.json"
    out.write_text("stale")
    assert study.main(["HINV_X1", "--extracted", str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()
    assert "missing; run signoff extract first" in capsys.readouterr().err


def test_pool_with_an_ngspice_error_gives_no_record(tmp_path):
    load = netlist.read(CELLS, "HINV_X1")
    good = study.Job("tt", tuple(spice.header(TT)), load, load, "Y", (("A", 0),))
    broken = study.Job("tt", tuple(spice.header(TT)), netlist.read(CELLS, "NO_MODEL"), load, "Y", (("A", 0),))
    with pytest.raises(study.StudyError, match="NO_MODEL node Y"):
        study.run_pool([good, broken], work_root=str(tmp_path / "work"))
    assert (tmp_path / "work").is_dir()


def test_bench_with_a_garbled_netlist(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "cells.spice"
    garbled.write_text((CASES / "cells.spice").read_text().replace("X1 Y A VSS VSS sg13_lv_nmos", "X1 Y A VSS", 1))
    header = tmp_path / "header.spice"
    header.write_text("\n".join(spice.header(TT)) + "\n")
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(garbled)),
                        ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    assert bench.main() == 1
    assert "unread device" in capsys.readouterr().err
    assert not (tmp_path / "qcrit.json").exists()


# HAND ESTIMATE
def restoring_current(folder):
    """HINV_X1's PMOS current with A at 0 and Y held at VDD/2, from a DC run of its own."""
    lines = ["* restoring current of HINV_X1", *spice.header(TT), f".include {CELLS}",
             "vdd vdd 0 {vdd}", "va a 0 0", "vy y 0 {vdd/2}", "xinv a y vdd 0 HINV_X1",
             ".control", "op", "print i(vy)", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, "restoring")
    return abs(float(re.search(r"^i\(vy\)\s*=\s*(\S+)", log, re.M).group(1)))


def test_figure_against_a_hand_estimate(tmp_path):
    """C times VDD/2 plus the restoring current over the fall time, with C from the committed Liberty.

    The estimate runs at about two thirds of the figure, because the strike must also outlast the
    restoring current's own rise. A doubled or halved figure, or a lost load, falls out of the band.
    """
    library = libtables.load(REPO / "lib" / "hlib_tt_1p20V_25C.lib", cells=["HINV_X1"])
    pin = library.cell("HINV_X1").pin("A").number("capacitance", "capacitance")
    node = 1e-15                                              # the hand netlist's wiring on Y
    capacitance = simulator.LOADS * pin + node
    estimate = capacitance * TT.vdd / 2 + restoring_current(tmp_path) * simulator.FALL
    with simulator.Session(strike("HINV_X1", "Y", (0,)), spice.header(TT), tmp_path) as session:
        figure = search.search(session.trial).figure
    ratio = estimate / figure
    assert 0.5 < ratio < 0.85
    assert not 0.5 < ratio / 2 < 0.85 and not 0.5 < ratio * 2 < 0.85


# HELD OUTPUTS
def ttag():
    cell = netlist.read(CELLS, "TTAG")
    return cell, hold.cases(cell, hold.model(cell, CASES))


def test_held_cases_come_from_the_model():
    cell, cases = ttag()
    texts = [study.vector_text(vector, case) for vector, case in cases]
    assert texts == ["A:0 B:0", "A:0 B:1 held 0", "A:0 B:1 held 1", "A:1 B:0 held 0", "A:1 B:0 held 1", "A:1 B:1"]
    held = {study.vector_text(vector, case): case for vector, case in cases if case is not None}
    assert held["A:0 B:1 held 1"] == hold.Held((("A", 0), ("B", 0)), "B", 1)
    assert held["A:0 B:1 held 0"] == hold.Held((("A", 1), ("B", 1)), "A", 0)
    assert held["A:1 B:0 held 1"] == hold.Held((("A", 0), ("B", 0)), "A", 1)
    assert held["A:1 B:0 held 0"] == hold.Held((("A", 1), ("B", 1)), "B", 0)
    assert all(case.after() == vector for vector, case in cases if case is not None)


def test_kit_cell_is_driven_in_every_vector():
    cell = dataclasses.replace(netlist.read(CELLS, "TTAG"), name=study.KIT[2])
    assert study.cases([cell], CASES)[cell.name] == [(vector, None) for vector in cell.vectors()]


def test_model_whose_ports_differ_from_the_netlist(tmp_path):
    model = tmp_path / "cells" / "TTAG" / "TTAG.v"
    model.parent.mkdir(parents=True)
    text = (CASES / "cells" / "TTAG" / "TTAG.v").read_text()
    model.write_text(text.replace("(A, B, Y)", "(A, C, Y)").replace("input B", "input C").replace("== B", "== C"))
    with pytest.raises(hold.HoldError, match="the model's inputs"):
        hold.model(netlist.read(CELLS, "TTAG"), tmp_path)
    model.write_text(text.replace("Y", "Z"))
    with pytest.raises(hold.HoldError, match="the model assigns Z"):
        hold.model(netlist.read(CELLS, "TTAG"), tmp_path)


def ttag_study(folder, root=CASES):
    folder.mkdir(exist_ok=True)
    for name in ("TTAG", "HINV_X1"):
        (folder / f"{name}.spice").write_text(CELLS.read_text())
    return ["TTAG", "--extracted", str(folder), "--root", str(root), "--out", str(folder / "qcrit.json")]


def test_study_of_a_cell_without_its_model(tmp_path, capsys):
    (tmp_path / "cells").mkdir()
    arguments = ttag_study(tmp_path / "extracted", tmp_path)
    Path(arguments[-1]).write_text("stale")
    assert study.main(arguments) == 1
    assert "TTAG.v: missing" in capsys.readouterr().err
    assert not (tmp_path / "extracted" / "qcrit.json").exists()


def test_study_of_a_model_that_does_not_parse(tmp_path, capsys):
    model = tmp_path / "cells" / "TTAG" / "TTAG.v"
    model.parent.mkdir(parents=True)
    model.write_text((CASES / "cells" / "TTAG" / "TTAG.v").read_text().replace("endmodule", ""))
    assert study.main(ttag_study(tmp_path / "extracted", tmp_path)) == 1
    assert "no module TTAG" in capsys.readouterr().err
    assert not (tmp_path / "extracted" / "qcrit.json").exists()


# HOLD TIME
VDD = 1.2
MICRO = 1e-6


def waveform(level, low_end, leave=5 * MICRO):
    """A held level that steps away from its rail by low_end volts over 1 us from leave after the split."""
    rail = VDD * level
    away = -low_end if level else low_end
    times = [0.0, hold.SPLIT, hold.SPLIT + leave, hold.SPLIT + leave + MICRO, hold.SPLIT + hold.WINDOW]
    return times, [rail, rail, rail, rail + away, rail + away]


@pytest.mark.parametrize("level", [1, 0])
def test_hold_time_just_outside_the_band(level):
    seconds, outcome = hold.hold_time(*waveform(level, 0.121), VDD, level)
    assert outcome is None
    assert seconds / MICRO == pytest.approx(5 + 0.12 / 0.121, rel=1e-9)


@pytest.mark.parametrize("level", [1, 0])
def test_hold_time_just_inside_the_band(level):
    assert hold.hold_time(*waveform(level, 0.119), VDD, level) == (None, "held past 1000 us")


@pytest.mark.parametrize("level", [1, 0])
def test_hold_time_past_the_outer_side_of_the_rail(level):
    """Coupling that pushes the output past its own rail leaves it holding its level."""
    times, volts = waveform(level, -0.3)
    assert hold.hold_time(times, volts, VDD, level) == (None, "held past 1000 us")


def test_hold_time_from_past_the_rail_back_through_the_band():
    times = [0.0, hold.SPLIT, hold.SPLIT + 5 * MICRO, hold.SPLIT + 6 * MICRO, hold.SPLIT + hold.WINDOW]
    volts = [1.33, 1.33, 1.33, 1.0, 1.0]
    # from 1.33 V down to 1.0 V over 1 us, through 1.08 V at 0.25 / 0.33 of the way
    assert hold.hold_time(times, volts, VDD, 1)[0] / MICRO == pytest.approx(5 + 0.25 / 0.33, rel=1e-9)


def test_hold_time_of_a_level_that_never_moves():
    times = [0.0, hold.SPLIT + hold.WINDOW]
    assert hold.hold_time(times, [0.0, 0.0], VDD, 0) == (None, "held past 1000 us")
    assert hold.hold_time(times, [0.0, 0.0], VDD, 0, window=hold.WINDOW / 2) == (None, "held past 500 us")


def test_hold_time_of_a_level_lost_before_the_split():
    times = [0.0, hold.SPLIT / 2, hold.SPLIT + hold.WINDOW]
    assert hold.hold_time(times, [1.2, 1.0, 1.0], VDD, 1) == (0.0, None)


@pytest.mark.parametrize("times, volts, message", [
    ([], [], "0 times"),
    ([0.0, 1e-9], [1.2], "2 times and 1 values"),
    ([0.0, hold.SPLIT + hold.WINDOW], [1.2, float("nan")], "not a number"),
    ([0.0, 1e-9, 1e-9, hold.SPLIT + hold.WINDOW], [1.2] * 4, "do not rise"),
    ([0.0, hold.SPLIT + hold.WINDOW / 2], [1.2, 1.2], "does not span"),
    ([hold.SPLIT * 2, hold.SPLIT + hold.WINDOW], [1.2, 1.2], "does not span"),
])
def test_hold_time_of_a_broken_waveform(times, volts, message):
    with pytest.raises(hold.HoldError, match=message):
        hold.hold_time(times, volts, VDD, 1)


def test_missing_and_garbled_waveform_files(tmp_path):
    with pytest.raises(hold.HoldError, match="missing waveform"):
        hold.read_waveform(tmp_path / "hold.txt")
    path = tmp_path / "hold.txt"
    path.write_text(" time v(y)\n 0.0 1.2\n 1e-9 1.2 3\n")
    with pytest.raises(hold.HoldError, match="line 3"):
        hold.read_waveform(path)
    path.write_text(" time v(y)\n")
    with pytest.raises(hold.HoldError, match="empty"):
        hold.read_waveform(path)
    path.write_text(" 0.0 1.2\n 1e-9 1.1\n")
    with pytest.raises(hold.HoldError, match="no line of vector names"):
        hold.read_waveform(path)
    path.write_text(" time v(y)\n 0.0 1.2\n 1e-9 1.1\n")
    assert hold.read_waveform(path) == ([0.0, 1e-9], [1.2, 1.1])


# HELD OUTPUT OF TTAG
@pytest.fixture(scope="module")
def ttag_made(tmp_path_factory):
    """The study of TTAG at tt and ss, each ss search started from its tt figure."""
    folder = tmp_path_factory.mktemp("ttag")
    arguments = ttag_study(folder / "extracted")
    assert study.main(arguments) == 0
    return json.loads(Path(arguments[-1]).read_text())


def output_records(made, corner):
    return {found["vector"]: found for found in made["corners"][corner]["records"] if found["node"] == "Y"}


def test_held_output_search_at_tt(ttag_made):
    found = output_records(ttag_made, "tt")
    assert found["A:0 B:1 held 1"]["sense"] == "removed" and found["A:1 B:0 held 1"]["sense"] == "removed"
    assert found["A:0 B:1 held 0"]["sense"] == "added" and found["A:1 B:0 held 0"]["sense"] == "added"
    for text in ("A:0 B:1 held 1", "A:1 B:0 held 1"):
        assert found[text]["output_v"] > 0.9 * TT.vdd
    held = [found[text] for text in found if "held" in text]
    driven = [found["A:0 B:0"], found["A:1 B:1"]]
    assert all(2.0 < record["figure_fc"] < 60.0 for record in held + driven)
    least = study.summary(ttag_made["corners"]["tt"]["records"])["TTAG"]
    assert least["node"] == "Y" and least["held"] is not None


def test_every_node_in_every_case(ttag_made):
    for corner in ("tt", "ss"):
        records = ttag_made["corners"][corner]["records"]
        assert len(records) == 3 * 6
        assert {(found["node"], found["vector"]) for found in records} == {
            (node, text) for node in ("Y", "nmid", "pmid") for text in
            ("A:0 B:0", "A:1 B:1", "A:0 B:1 held 0", "A:0 B:1 held 1", "A:1 B:0 held 0", "A:1 B:0 held 1")}


def test_ss_held_searches_start_from_tt(ttag_made):
    first, later = output_records(ttag_made, "tt"), output_records(ttag_made, "ss")
    for text, found in later.items():
        assert found["start_fc"] == pytest.approx(first[text]["figure_fc"])


def test_hold_time_of_ttag_at_tt_and_ss(ttag_made):
    for corner in ("tt", "ss"):
        holds = ttag_made["corners"][corner]["holds"]
        assert [found["vector"] for found in holds] == ["A:0 B:1 held 0", "A:0 B:1 held 1", "A:1 B:0 held 0",
                                                        "A:1 B:0 held 1"]
        for found in holds:
            assert (found["hold_ns"] is None) != (found["outcome"] is None)
            assert found["hold_ns"] is None or 0 < found["hold_ns"] < hold.WINDOW * 1e9
    tt = {found["vector"]: found for found in ttag_made["corners"]["tt"]["holds"]}
    ss = {found["vector"]: found for found in ttag_made["corners"]["ss"]["holds"]}
    assert ss["A:0 B:1 held 0"]["hold_ns"] < tt["A:0 B:1 held 0"]["hold_ns"]


def test_report_sets_the_held_output_beside_the_driven_one(ttag_made):
    for corner, data in ttag_made["corners"].items():
        sides, cases = report.held_tables(data["records"], data["holds"])
        found = output_records(ttag_made, corner)
        driven = study.least_record([found["A:0 B:0"], found["A:1 B:1"]])
        held = study.least_record([record for text, record in found.items() if "held" in text])
        assert sides[2:] == [f"| TTAG | Y | {driven['figure_fc']:.2f} | {driven['vector']} | "
                             f"{held['figure_fc']:.2f} | {held['vector']} |"]
        assert len(cases) == 2 + 4
        assert cases[3].startswith(f"| TTAG | A:0 B:1 held 1 | B rises from A:0 B:0 | {found['A:0 B:1 held 1']['figure_fc']:.2f} |")
        assert cases[2].startswith("| TTAG | A:0 B:1 held 0 | A falls from A:1 B:1 |")
        rows = report.node_table(data["records"], ["TTAG"])[2:]
        assert [rule_study.ROW.fullmatch(row)[2] for row in rows] == ["Y", "nmid", "pmid"]


def test_report_without_a_hold_run(ttag_made):
    data = ttag_made["corners"]["tt"]
    with pytest.raises(report.ReportError, match="A:1 B:0 held 1 has no hold run"):
        report.held_tables(data["records"], data["holds"][:-1])


def test_bench_starts_held_cases_from_tt(tmp_path, ttag_made):
    cell, cases = ttag()
    made = dict(ttag_made, digests={"TTAG": study.digest(cell)})
    path = tmp_path / "qcrit.json"
    path.write_text(json.dumps(made))
    found, _ = bench.starts("ss", [cell], {"TTAG": cases}, path)
    case = hold.Held((("A", 0), ("B", 0)), "B", 1)
    assert found[("TTAG", "Y", (("A", 0), ("B", 1)), case)] * 1e15 == pytest.approx(
        output_records(ttag_made, "tt")["A:0 B:1 held 1"]["figure_fc"])
    assert len(found) == sum(record["figure_fc"] is not None for record in made["corners"]["tt"]["records"])
    made["corners"]["tt"]["records"][0]["vector"] = "A:0 B:1 held 2"
    path.write_text(json.dumps(made))
    with pytest.raises(bench.BenchError, match="no inputs A:0 B:1 held 2"):
        bench.starts("ss", [cell], {"TTAG": cases}, path)


def test_held_output_not_at_its_level_stops_the_search(tmp_path):
    cell = netlist.read(CELLS, "TTAG")
    wrong = hold.Held((("A", 0), ("B", 0)), "B", 0)
    strike = simulator.Strike(cell, netlist.read(CELLS, "HINV_X1"), "Y", wrong.after(), wrong)
    with simulator.Session(strike, spice.header(TT), tmp_path) as session:
        with pytest.raises(simulator.SimulationError, match="not held at 0"):
            session.trial(10e-15)


def test_report_of_a_floating_output_and_of_cells_without_one(tmp_path, ttag_made):
    plain = report.write(report.read(made_study(tmp_path)))
    assert "floating" not in plain and "held" not in plain
    made = json.loads(made_study(tmp_path).read_text())
    made["corners"]["tt"]["records"] += ttag_made["corners"]["tt"]["records"]
    made["corners"]["tt"]["holds"] = ttag_made["corners"]["tt"]["holds"]
    path = tmp_path / "with_ttag.json"
    path.write_text(json.dumps(made))
    text = report.write(report.read(path))
    assert text.count("| TTAG |") == 1 + 4
    assert "in a run of 1000 us with steps of at most 50 ns" in text
    del made["corners"]["tt"]["holds"][0]["share"]
    path.write_text(json.dumps(made))
    with pytest.raises(report.ReportError, match="unreadable"):
        report.read(path)


def test_bench_prints_hold_times_as_notes(ttag_made):
    records = [*ttag_made["corners"]["ss"]["records"], record("HINV_X1", "Y", 27.0), *KIT_RECORDS]
    lines = bench.lines(records, "ss", "a note", ttag_made["corners"]["ss"]["holds"])
    held = [line for line in lines if line.startswith("# TTAG A:")]
    assert held[1] == "# TTAG A:0 B:1 held 1: held past 1000 us"
    assert held[0].startswith("# TTAG A:0 B:1 held 0: leaves 10 % of VDD from its rail ")
    assert figures(lines)["ttag_fc"] == pytest.approx(study.summary(records)["TTAG"]["figure_fc"], abs=1e-3)


# A CELL WITHOUT A KIT COUNTERPART
def unpaired_record(cell, node, vector, figure, low, held=None):
    return {"cell": cell, "node": node, "vector": vector, "output": "Y", "held": held, "sense": "removed",
            "figure_fc": figure, "low_fc": low, "outcome": None, "level_v": 1.2, "output_v": 1.2}


def test_driven_output_of_a_cell_without_counterpart_against_its_stand_in():
    records = [unpaired_record("HTAG2_X1", "Y", "A:0 B:0", 33.38, 33.18),
               unpaired_record("HTAG2_X1", "Y", "A:0 B:1 held 1", 5.0, 4.9, held={"from": "A:0 B:0", "moved": "B"}),
               unpaired_record("HNAND2_X1", "Y", "A:1 B:1", 29.52, 29.30)]
    least = study.summary(records)
    line, = report.unpaired_lines(records, least)
    assert "driven output's least figure, 33.38 fC (A:0 B:0), is set against HNAND2_X1's least, 29.52 fC" in line
    assert line.endswith("a ratio of 1.12.")
    with pytest.raises(report.ReportError, match="no record of HNAND2_X1"):
        report.unpaired_lines(records[:2], study.summary(records[:2]))
