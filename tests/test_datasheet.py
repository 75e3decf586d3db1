import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from pulse_warden.views import datasheet, libtables, render

REPO = Path(__file__).resolve().parents[1]
LIBERTY = Path(__file__).resolve().parent / "cases" / "liberty"
TT, SS = LIBERTY / "small_tt.lib", LIBERTY / "small_ss.lib"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"

# TEST LAYOUT, kit layer numbers and um
SHAPES = [((1, 0), (0.2, 0.4, 1.7, 1.2)), ((31, 0), (0.0, 2.6, 1.92, 5.04)), ((1, 0), (0.2, 3.0, 1.7, 4.2)),
          ((5, 0), (0.9, 0.2, 1.03, 4.6)), ((8, 0), (0.0, -0.22, 1.92, 0.22)), ((8, 0), (0.0, 4.82, 1.92, 5.26))]


def small_layout(path, cell):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), box in SHAPES:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    top.shapes(layout.layer(8, 25)).insert(db.DText("A", 0.5, 2.0))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def deck_report(folder, cell, deck, rules, checked, findings=(), worst=None):
    record = {"deck": deck, "layout": f"build/gds/{cell}.gds",
              "rules": {rule: {"limit": limit, "unit": unit} for rule, (limit, unit) in rules.items()},
              "cells": [{"cell": cell, "checked": checked,
                         "findings": {rule: sum(finding["rule"] == rule for finding in findings) for rule in rules},
                         "worst": worst or {}, "not_checked": {}, "notes": []}],
              "findings": list(findings)}
    (folder / cell).mkdir(parents=True, exist_ok=True)
    (folder / cell / f"{deck}.json").write_text(json.dumps(record, indent=1) + "\n")


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    root = tmp_path_factory.mktemp("datasheet")
    reports = root / "build" / "reports" / "cells"
    for cell in ("HINV_X1", "TAP"):
        (root / "lef").mkdir(exist_ok=True)
        shutil.copy(REPO / "lef" / f"{cell}.lef", root / "lef")
        (root / "cells" / cell).mkdir(parents=True)
        for suffix in (".cdl", ".guard.toml"):
            shutil.copy(REPO / "cells" / cell / f"{cell}{suffix}", root / "cells" / cell)
        small_layout(root / "build" / "gds" / f"{cell}.gds", cell)
        deck_report(reports, cell, "supply", {"RING.c": (0.0, "rings on another net")}, {"RING.c": 2})
    ring_finding = {"rule": "RING.b", "cell": "HINV_X1", "location": [0, 2.4, 0.3, 2.6], "value": None,
                    "limit": 0.0, "objects": ["ntap1"], "message": "ntap1 ring is open on its left side"}
    deck_report(reports, "HINV_X1", "rings", {"RING.a": (0.0, "openings"), "RING.b": (0.0, "openings")},
                {"RING.a": 1, "RING.b": 1}, findings=[ring_finding])
    deck_report(reports, "HINV_X1", "taps", {"TAP.a": (1.2, "um")}, {"TAP.a": 2}, worst={"TAP.a": 0.795})
    deck_report(reports, "TAP", "rings", {"RING.a": (0.0, "openings"), "RING.b": (0.0, "openings")},
                {"RING.a": 0, "RING.b": 0})
    deck_report(reports, "TAP", "taps", {"TAP.a": (1.2, "um")}, {"TAP.a": 0})
    for cell in ("HINV_X1", "TAP"):
        deck_report(reports, cell, "spacing", {"CRIT.a": (2.0, "um")}, {"CRIT.a": 0})
        deck_report(reports, cell, "collinear", {"COL.a": (0.5, "um")}, {"COL.a": 0})
    return root


def run(root, out, cells=("HINV_X1",), libraries=(TT, SS), reports=True):
    argv = list(cells) + ["--root", str(root), "--out", str(out)]
    for library in libraries:
        argv += ["--lib", str(library)]
    if reports:
        argv += ["--reports", str(root / "build" / "reports" / "cells")]
    return datasheet.main(argv)


@pytest.fixture(scope="module")
def sheets(root, tmp_path_factory):
    out = tmp_path_factory.mktemp("sheets")
    assert run(root, out, cells=("HINV_X1", "TAP")) == 0
    return out


# INTERPOLATION
@pytest.fixture(scope="module")
def hand_arc():
    return libtables.load(LIBERTY / "hand.lib").cell("HAND").pin("Y").timings("A")[0]


def test_grid_point_gives_the_table_value(hand_arc):
    table = hand_arc.table("cell_rise", "time")
    assert table.at(0.05e-9, 0.011e-12) == pytest.approx(0.050e-9, rel=1e-12, abs=0)
    assert table.at(0.25e-9, 0.031e-12) == pytest.approx(0.190e-9, rel=1e-12, abs=0)


def test_between_points_matches_the_hand_calculation(hand_arc):
    # 100 ps lies a quarter of the way from 50 to 250 ps, 16 fF a quarter of the way from 11 to 31 fF:
    # 0.5625 * 50 + 0.1875 * 110 + 0.1875 * 90 + 0.0625 * 190 = 77.5 ps
    table = hand_arc.table("cell_rise", "time")
    assert table.at(0.1e-9, 0.016e-12) == pytest.approx(77.5e-12, rel=1e-12, abs=0)


def test_index_from_the_template_and_load_as_first_variable(hand_arc):
    rise = hand_arc.table("cell_rise", "time")
    fall = hand_arc.table("cell_fall", "time")
    assert list(rise.index_1) == pytest.approx([10e-12, 50e-12, 250e-12], rel=1e-6, abs=0)
    assert fall.variables == ("load", "transition")
    assert fall.at(0.1e-9, 0.016e-12) == pytest.approx(77.5e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("transition, load, words", [
    (9.99e-12, 16e-15, "transition 9.99 ps"), (250.01e-12, 16e-15, "transition 250.01 ps"),
    (100e-12, 0.999e-15, "load 0.999 fF"), (100e-12, 31.001e-15, "load 31.001 fF")])
def test_point_just_outside_the_table_fails(hand_arc, transition, load, words):
    with pytest.raises(libtables.LibertyError, match=f"hand.lib: cell HAND, pin Y, timing from A, cell_rise: {words}"):
        hand_arc.table("cell_rise", "time").at(transition, load)


def test_units_are_converted_to_si(tmp_path):
    text = TT.read_text().replace('time_unit : "1ns"', 'time_unit : "100ps"').replace("(1, pf)", "(1, ff)")
    (tmp_path / "scaled.lib").write_text(text)
    library = libtables.load(tmp_path / "scaled.lib", cells=["HINV_X1"])
    assert library.units["time"] == pytest.approx(1e-10, rel=1e-6, abs=0)
    assert library.units["capacitance"] == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert library.cell("HINV_X1").pin("A").number("capacitance", "capacitance") == pytest.approx(3.1e-18, rel=1e-6, abs=0)


# SHEETS
def test_sheet_of_a_logic_cell(root, sheets):
    text = (sheets / "HINV_X1.md").read_text(encoding="utf-8")
    tt, ss = (libtables.shown(path, root, Path.cwd()) for path in (TT, SS))
    assert text.splitlines()[0] == (f"<!-- Generated by pulse_warden.views.datasheet from {tt}, {ss}, "
                                    "lef/HINV_X1.lef, cells/HINV_X1/HINV_X1.guard.toml, build/reports/cells/HINV_X1, "
                                    "build/gds/HINV_X1.gds; do not edit. -->")
    assert str(root) not in text and str(REPO) not in text
    for line in ("HINV_X1 drives Y = !A. Its ptap1 ring is tied to VSS and its ntap1 ring to VDD.",
                 "| Y | `!A` |",
                 "| A | input | signal | 3.10 | 2.98 |",
                 "| VDD | inout | power | - | - |",
                 "| Area | 9.6768 um² |",
                 "| ntap1 | VDD |",
                 "Critical groups: none.",
                 f"| tt | `{tt}` | 1.2 | 25 |",
                 f"| ss | `{ss}` | 1.08 | 125 |",
                 "at an input transition of 50 ps and a load of 10 fF",
                 "| A to Y | tt | 56.5 | 49.7 | 70.7 | 56.8 |",
                 "| A to Y | ss | 90.6 | 79.5 | 124 | 98.9 |",
                 "| A to Y | tt | 1.32 | 1.22 |",
                 "| Cell (cell_leakage_power) | 118 | 2488 |",
                 "| when `!A` | 106 | 2222 |",
                 "The decks report 1 finding in HINV_X1.",
                 "| RING.b | rings | 0 openings | 1 | 1 | - |",
                 "| TAP.a | taps | 1.2 um | 0 | 2 | greatest 0.795 um |",
                 "- RING.b: ntap1 ring is open on its left side",
                 "![HINV_X1 layout](HINV_X1.png)"):
        assert line in text
    assert (sheets / "HINV_X1.png").read_bytes().startswith(PNG_MAGIC)


def test_sheet_of_a_cell_without_logic(sheets):
    text = (sheets / "TAP.md").read_text(encoding="utf-8")
    assert "TAP has no logic." in text
    assert "The Liberty marks it dont_touch and dont_use." in text
    assert "| Cell (cell_leakage_power) | 12.3 | 258 |" in text
    assert "Rules RING.a, RING.b, TAP.a, CRIT.a and COL.a had no object to check in TAP." in text
    assert "## Timing" not in text and "## Internal energy" not in text and "Capacitance" not in text


def test_sheet_lists_the_critical_groups(root, tmp_path):
    copy = tmp_path / "root"
    shutil.copytree(root, copy)
    side = copy / "cells" / "HINV_X1" / "HINV_X1.guard.toml"
    side.write_text(side.read_text() + '\n[[group]]\nname = "pair"\nkind = "redundant"\ncopies = [["A"], ["Y"]]\n')
    assert run(copy, tmp_path / "out") == 0
    text = (tmp_path / "out" / "HINV_X1.md").read_text(encoding="utf-8")
    assert "| pair | redundant | A; Y |" in text and "Critical groups: none." not in text


def test_table_cells_keep_a_function_with_or():
    assert datasheet.markdown_table(["Output", "Function"], [["X", "`A|B`"]])[-1] == "| X | `A\\|B` |"


def test_same_inputs_give_the_same_bytes(root, sheets, tmp_path):
    assert run(root, tmp_path, cells=("HINV_X1", "TAP")) == 0
    for name in ("HINV_X1.md", "HINV_X1.png", "TAP.md", "TAP.png"):
        assert (tmp_path / name).read_bytes() == (sheets / name).read_bytes()


def test_sheet_without_reports_says_so(root, tmp_path):
    assert run(root, tmp_path, reports=False) == 0
    assert "No deck reports were given to this run." in (tmp_path / "HINV_X1.md").read_text(encoding="utf-8")


# FAILURES
def broken(tmp_path, old, new):
    text = TT.read_text()
    assert old in text
    path = tmp_path / "broken_tt.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("case, words", [
    ("missing", "missing_tt.lib: no such Liberty file"),
    ("garbled", "broken_tt.lib: not valid Liberty at or before line 121"),
    ("cell", "broken_tt.lib: no cell HINV_X1"),
    ("table", "broken_tt.lib: cell HINV_X1, pin Y, timing from A: has no cell_fall table"),
    ("unit", "broken_tt.lib: unknown time_unit '1min'"),
    ("range", "broken_tt.lib: cell HINV_X1, pin Y, timing from A, cell_rise: transition 50 ps lies outside"),
])
def test_broken_liberty_fails_and_writes_nothing(root, tmp_path, capsys, case, words):
    if case == "missing":
        library = tmp_path / "missing_tt.lib"
    elif case == "garbled":
        library = tmp_path / "broken_tt.lib"
        library.write_text("\n".join(TT.read_text().splitlines()[:120]) + "\n    pin (A { direction\n")
    elif case == "cell":
        library = broken(tmp_path, "cell (HINV_X1)", "cell (HINV_X2)")
    elif case == "table":
        library = broken(tmp_path, "cell_fall (delay_template)", "cell_fail (delay_template)")
    elif case == "unit":
        library = broken(tmp_path, 'time_unit : "1ns"', 'time_unit : "1min"')
    else:
        library = tmp_path / "broken_tt.lib"
        library.write_text(TT.read_text().replace("0.005, 0.02, 0.04, 0.08", "0.055, 0.06, 0.07, 0.08"))
    out = tmp_path / "out"
    assert run(root, out, libraries=(library, SS)) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and words in error
    assert not out.exists() or not any(out.iterdir())


def test_missing_deck_report_fails(root, tmp_path, capsys):
    reports = tmp_path / "reports"
    shutil.copytree(root / "build" / "reports" / "cells", reports)
    (reports / "HINV_X1" / "taps.json").unlink()
    argv = ["HINV_X1", "--root", str(root), "--out", str(tmp_path / "out"), "--lib", str(TT), "--lib", str(SS),
            "--reports", str(reports)]
    assert datasheet.main(argv) == 1
    assert "taps.json: no such deck report" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# RENDERING
def test_render_writes_a_png(tmp_path):
    gds = small_layout(tmp_path / "small.gds", "SMALL")
    picture = render.render(gds, "SMALL", tmp_path / "small.png")
    data = picture.read_bytes()
    assert data.startswith(PNG_MAGIC) and 0 < len(data) < 100_000


def test_render_of_a_missing_cell_fails(tmp_path):
    gds = small_layout(tmp_path / "small.gds", "SMALL")
    with pytest.raises(render.RenderError, match="small.gds: no cell OTHER"):
        render.render(gds, "OTHER", tmp_path / "other.png")
    assert not (tmp_path / "other.png").exists()


# CRITICAL CHARGE
def study_record(cell, node, figure=None, outcome=None, vector="A:0"):
    return {"cell": cell, "node": node, "vector": vector, "sense": "removed", "figure_fc": figure, "outcome": outcome,
            "low_fc": figure}


def made_study(*records):
    return {"load": "4 x HINV_X1", "path": "build/reports/qcrit.json",
            "corners": {"tt": {"records": list(records)}, "ss": {"records": [dict(found) for found in records]}}}


def test_critical_charge_against_the_kit_counterpart():
    made = made_study(study_record("HINV_X1", "Y", 27.0), study_record("HINV_X1", "Y", 30.0, vector="A:1"),
                      study_record("sg13g2_inv_1", "Y", 30.0))
    lines = datasheet.critical_charge("HINV_X1", made)
    assert "| tt | 27.00 | Y | A:0 | removed | sg13g2_inv_1 | 30.00 | 0.90 |" in lines
    assert "| ss | 27.00 | Y | A:0 | removed | sg13g2_inv_1 | 30.00 | 0.90 |" in lines


def test_critical_charge_of_the_voter_and_of_a_cell_without_nodes():
    made = made_study(study_record("HMAJ3_X1", "xn", 30.0), study_record("HINV_X1", "Y", 27.0))
    lines = datasheet.critical_charge("HMAJ3_X1", made)
    assert "| tt | 30.00 | xn | A:0 | removed | HINV_X1 | 27.00 | 1.11 |" in lines
    assert any("defeats all three copies" in line for line in lines)
    assert "TAP has no MOS source or drain, so it has no node to strike." in datasheet.critical_charge("TAP", made)
    assert "No critical-charge study was given to this run." in datasheet.critical_charge("TAP", None)


def test_critical_charge_without_the_counterpart_or_with_a_garbled_study(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no record of sg13g2_inv_1"):
        datasheet.critical_charge("HINV_X1", made_study(study_record("HINV_X1", "Y", 27.0)))
    path = tmp_path / "qcrit.json"
    path.write_text('{"corners": {}}')
    with pytest.raises(datasheet.DatasheetError, match="unreadable critical-charge study"):
        datasheet.load_study(path)


def test_held_levels_come_from_the_slow_corner():
    run = {"cell": "HTAG2_X1", "share": 0.1, "window_ns": 1e6, "points": 20000}
    made = {"load": "4 x HINV_X1",
            "corners": {"tt": {"holds": [dict(run, vector="A:0 B:1 held 1", hold_ns=28400.0, outcome=None)]},
                        "ss": {"holds": [dict(run, vector="A:0 B:1 held 1", hold_ns=None, outcome="held past 1000 us"),
                                         dict(run, vector="A:1 B:0 held 0", hold_ns=2850.0, outcome=None)]}}}
    text = "\n".join(datasheet.held_levels("HTAG2_X1", made))
    assert "at ss and with no strike" in text and "within 10 % of VDD" in text
    assert "with the output driving 4 x HINV_X1, from the driven vector at its operating point" in text
    assert "A lighter load, or inner nodes charged by earlier edges, holds the level for less time." in text
    assert "| A:0 B:1 held 1 | held past 1000 us |" in text and "| A:1 B:0 held 0 | 2.85 us |" in text
    assert datasheet.held_levels("HINV_X1", made) == []


# THREE-STATE OUTPUTS
@pytest.mark.parametrize("condition", ["(!A&B)|(A&!B)", "(A&!B)|(!A&B)", "A^B"])
def test_output_floating_where_two_inputs_differ(condition):
    assert datasheet.floating_words("Y", condition, ["A", "B"]) == (
        "where A equals B", "where they differ", f"where A and B differ (`{condition}`)")


def test_output_floating_under_another_condition():
    driven, floats, table = datasheet.floating_words("Y", "!EN", ["A", "EN"])
    assert (driven, floats, table) == ("where `!EN` is false", "where it is true", "where `!EN` is true")


@pytest.mark.parametrize("condition, words", [("(A&", "does not parse"), ("A&Q", "not an input")])
def test_garbled_three_state_fails(condition, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.floating_words("Y", condition, ["A", "B"])


def test_datasheet_of_htag2_gives_where_its_output_floats():
    text = (Path(__file__).resolve().parents[1] / "doc" / "datasheets" / "HTAG2_X1.md").read_text()
    assert "HTAG2_X1 drives Y = !A where A equals B, and Y floats where they differ." in text
    assert "| Y | `!A` | where A and B differ (`(!A&B)\\|(A&!B)`) |" in text

