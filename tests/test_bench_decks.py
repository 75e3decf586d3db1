import importlib.util
import itertools
import json
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from pulse_warden import cdl
from pulse_warden.decks import layers

REPO = Path(__file__).resolve().parents[1]
TEXT = (63, 0)


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("bench_decks", REPO / "scripts" / "bench_decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# SMALL LIBRARY
def library(path, sizes):
    """A GDS of one top cell per (name, width, height) in um, each labelled with its name; the first has a child."""
    layout = db.Layout()
    layout.dbu = 0.001
    activ = layout.layer(1, 0)
    text = layout.layer(*TEXT)
    for index, (name, width, height) in enumerate(sizes):
        cell = layout.create_cell(name)
        cell.shapes(activ).insert(db.DBox(0.1, 0.2, 0.1 + width, 0.2 + height))
        cell.shapes(text).insert(db.DText(name, db.DTrans(0.1 + width / 2, 0.2 + height / 2)))
        if index == 0:
            child = layout.create_cell(f"{name}_via")
            child.shapes(layout.layer(6, 0)).insert(db.DBox(0, 0, 0.16, 0.16))
            cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0.3, 0.4)))
    layout.write(str(path))
    return path


LIBRARY_CDL = """\
* small library
.SUBCKT inv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
.SUBCKT buf A X VDD VSS
X0 A mid VDD VSS inv
X1 mid X VDD VSS inv m=2
.ENDS
.SUBCKT fill VDD VSS
.ENDS
"""


def shapes(cell, layer):
    return list(cell.begin_shapes_rec(layer))


# PLACEMENT
ORDERS = [[("a", 2.0, 1.0), ("b", 1.0, 3.0), ("c", 3.5, 1.0), ("d", 1.0, 1.0)],
          [("a", 1.0, 3.0), ("b", 2.0, 1.0), ("c", 1.0, 1.0), ("d", 3.5, 1.0)]]


@pytest.mark.parametrize("sizes", ORDERS, ids=["tall_second", "tall_first"])
def test_every_cell_is_placed_once_flat_and_apart(bench, tmp_path, sizes):
    source = layers.read_gds(library(tmp_path / "library.gds", sizes))
    layout, placed = bench.place(source, "top", 2.0)
    layout.write(str(tmp_path / "flat.gds"))
    flat = db.Layout()
    flat.read(str(tmp_path / "flat.gds"))

    # ONE FLAT CELL
    assert [cell.name for cell in flat.each_cell()] == ["top"]
    top = flat.top_cell()
    assert top.child_cells() == 0
    assert len(list(top.each_shape(flat.layer(1, 0)))) == len(sizes)
    assert len(list(top.each_shape(flat.layer(6, 0)))) == 1

    # EACH CELL ONCE, INSIDE ITS BOX
    labels = [shape.text_string for shape in top.each_shape(flat.layer(*TEXT))]
    assert sorted(labels) == sorted(name for name, _, _ in sizes)
    for shape in top.each_shape(flat.layer(*TEXT)):
        assert placed[shape.text.string].contains(shape.text.trans.disp.to_p())
    for shape in top.each_shape(flat.layer(1, 0)):
        assert sum(box.contains(shape.box.p1) and box.contains(shape.box.p2) for box in placed.values()) == 1

    # NO OVERLAP
    for first, second in itertools.combinations(placed.values(), 2):
        gap = max(second.left - first.right, first.left - second.right, second.bottom - first.top,
                  first.bottom - second.top)
        assert gap >= 2000


@pytest.mark.parametrize("sizes", [[(2, 1), (2, 3), (2, 1), (2, 1)], [(2, 3), (2, 1), (2, 1), (2, 1)]])
def test_a_row_is_as_high_as_its_tallest_box(bench, sizes):
    assert bench.shelves(sizes, 1) == [(0, 0), (3, 0), (0, 4), (3, 4)]


def test_a_box_that_ends_at_the_row_length_stays_and_one_past_it_starts_a_row(bench):
    # the area is 18, so a row is 4 long
    assert bench.shelves([(2, 2), (3, 2), (2, 2), (2, 2)], 0) == [(0, 0), (0, 2), (0, 4), (2, 4)]


def test_a_cell_without_shapes_is_refused(bench):
    layout = db.Layout()
    layout.create_cell("empty")
    with pytest.raises(bench.BenchError, match="empty holds no shapes"):
        bench.place(layout)


def test_a_library_that_has_the_top_cell_already_is_refused(bench, tmp_path):
    source = layers.read_gds(library(tmp_path / "library.gds", [("top", 1.0, 1.0)]))
    with pytest.raises(bench.BenchError, match="already has a cell top"):
        bench.place(source, "top")


def test_a_missing_or_garbled_gds_fails(bench, tmp_path):
    with pytest.raises(layers.LayoutError, match="no such layout"):
        layers.read_gds(tmp_path / "none.gds")
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file")
    with pytest.raises(layers.LayoutError, match="cannot be read"):
        layers.read_gds(tmp_path / "garbled.gds")


# NETLIST
def test_the_netlist_instantiates_each_cell_once(bench, tmp_path):
    (tmp_path / "library.cdl").write_text(LIBRARY_CDL)
    text = bench.top_netlist(tmp_path / "library.cdl", ["buf", "fill", "inv"], "top")
    netlist = cdl.parse(text)
    top = netlist.subckt("top")

    assert sorted(device.model for device in top.devices) == ["buf", "fill", "inv"]
    assert all(device.name[0] == "X" for device in top.devices)
    assert top.ports == ["VDD", "VSS"]
    assert netlist.mos_fingers("top", "nmos") == 2 + 2 * 3
    assert netlist.mos_fingers("top", "pmos") == 1 + 3
    assert text.startswith(LIBRARY_CDL)


def test_a_cell_that_the_cdl_lacks_fails(bench, tmp_path):
    (tmp_path / "library.cdl").write_text(LIBRARY_CDL)
    with pytest.raises(cdl.CdlError, match="no .SUBCKT nand2"):
        bench.top_netlist(tmp_path / "library.cdl", ["inv", "nand2"], "top")


def test_a_cdl_that_has_the_top_already_or_is_garbled_fails(bench, tmp_path):
    (tmp_path / "library.cdl").write_text(LIBRARY_CDL)
    with pytest.raises(bench.BenchError, match="already has a subcircuit INV"):
        bench.top_netlist(tmp_path / "library.cdl", ["buf"], "INV")
    (tmp_path / "garbled.cdl").write_text(".SUBCKT inv A Y\nMN0 Y A VSS\n")
    with pytest.raises(cdl.CdlError, match="MOS MN0 needs four nets"):
        bench.top_netlist(tmp_path / "garbled.cdl", ["inv"], "top")


# KIT FILES
def test_a_missing_pdk_root_fails(bench):
    with pytest.raises(bench.BenchError, match="PDK_ROOT is not set"):
        bench.kit_files({})
    with pytest.raises(bench.BenchError, match="PDK_ROOT is not set"):
        bench.kit_files({"PDK_ROOT": ""})


def test_a_missing_kit_file_fails(bench, tmp_path):
    root = tmp_path / "nokit"
    with pytest.raises(bench.BenchError, match=r"sg13g2_stdcell\.gds: the kit's GDS is missing"):
        bench.kit_files({"PDK_ROOT": str(root)})

    cells = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    (cells / "gds").mkdir(parents=True)
    (cells / "gds" / "sg13g2_stdcell.gds").write_bytes(b"")
    with pytest.raises(bench.BenchError, match="the kit's CDL is missing"):
        bench.kit_files({"PDK_ROOT": str(root)})

    (cells / "cdl").mkdir()
    (cells / "cdl" / "sg13g2_stdcell.cdl").write_text("")
    with pytest.raises(bench.BenchError, match=r"run_drc\.py: the kit's DRC runner is missing"):
        bench.kit_files({"PDK_ROOT": str(root)})


# DECK COUNTS
def deck_report(path, deck, checked, rules):
    record = {"deck": deck, "layout": "flat.gds", "rules": {},
              "cells": [{"cell": "top", "checked": checked, "findings": {}, "worst": {"TAP.a": 1.5},
                         "not_checked": {}, "notes": []}],
              "findings": [{"rule": rule} for rule in rules]}
    path.write_text(json.dumps(record))
    return path


TOTALS = {"RING.a": (2, 2), "RING.b": (1, 1), "TAP.a": (1, 3)}


def test_deck_counts_that_match_the_kit_report_are_printed(bench, tmp_path):
    rings = deck_report(tmp_path / "rings.json", "rings", {"RING.a": 2, "RING.b": 1}, ["RING.a", "RING.a", "RING.b"])
    assert bench.deck_counts(rings, "rings", TOTALS) == [
        "RING.a 2 findings of 2 checked (kit report 2 of 2)", "RING.b 1 findings of 1 checked (kit report 1 of 1)"]
    taps = deck_report(tmp_path / "taps.json", "taps", {"TAP.a": 3}, ["TAP.a"])
    assert bench.deck_counts(taps, "taps", TOTALS) == ["TAP.a 1 findings of 3 checked, greatest 1.5 um (kit report 1 of 3)"]


@pytest.mark.parametrize("checked, rules", [({"RING.a": 1, "RING.b": 1}, ["RING.a", "RING.b"]),
                                            ({"RING.a": 3, "RING.b": 1}, ["RING.a", "RING.a", "RING.b"]),
                                            ({"RING.a": 2, "RING.b": 1}, ["RING.a", "RING.a", "RING.a", "RING.b"])],
                         ids=["one_fewer_active", "one_more_active", "one_more_finding"])
def test_ring_counts_unlike_the_kit_report_fail(bench, tmp_path, checked, rules):
    rings = deck_report(tmp_path / "rings.json", "rings", checked, rules)
    with pytest.raises(bench.BenchError, match="not read as the kit's cells"):
        bench.deck_counts(rings, "rings", TOTALS)


@pytest.mark.parametrize("checked, rules", [({"TAP.a": 3}, []), ({"TAP.a": 3}, ["TAP.a", "TAP.a"]),
                                            ({"TAP.a": 2}, ["TAP.a"]), ({"TAP.a": 4}, ["TAP.a"])],
                         ids=["one_finding_fewer", "one_finding_more", "one_fewer_active", "one_more_active"])
def test_tap_counts_unlike_the_kit_report_fail(bench, tmp_path, checked, rules):
    taps = deck_report(tmp_path / "taps.json", "taps", checked, rules)
    with pytest.raises(bench.BenchError, match="not read as the kit's cells"):
        bench.deck_counts(taps, "taps", TOTALS)


def test_a_missing_garbled_or_wrong_deck_report_fails(bench, tmp_path):
    with pytest.raises(bench.BenchError, match="no such deck report"):
        bench.deck_counts(tmp_path / "rings.json", "rings", TOTALS)
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(bench.BenchError, match="cannot be read"):
        bench.deck_counts(tmp_path / "garbled.json", "rings", TOTALS)
    taps = deck_report(tmp_path / "taps.json", "taps", {"TAP.a": 3}, [])
    with pytest.raises(bench.BenchError, match="not rings"):
        bench.deck_counts(taps, "rings", TOTALS)


def test_the_committed_kit_report_gives_the_totals(bench, tmp_path):
    totals = bench.kit_totals()
    assert totals["RING.a"] == (174, 174) and totals["RING.b"] == (153, 153) and totals["TAP.a"][1] == 327
    (tmp_path / "report.txt").write_text("RING.a: 1 findings of 1 objects checked in 1 cells\n"
                                         "RING.b: 1 findings of 1 objects checked in 1 cells\n")
    with pytest.raises(bench.BenchError, match="no totals line for TAP.a"):
        bench.kit_totals(tmp_path / "report.txt")


# KIT DRC
DECKS = ("main", "density", "sg13g2_maximal")


def drc_run(folder, log_text, markers, finished=DECKS, report=True):
    """A run folder as run_drc.py leaves it: a log a deck and one merged report of (rule, count)."""
    folder.mkdir()
    for deck in finished:
        (folder / f"flat_top_{deck}.log").write_text(f"KLayout DRC run for {deck} completed in 1.00 seconds\n")
    if report:
        database = rdb.ReportDatabase("merged")
        cell = database.create_cell("top")
        for rule, count in markers:
            category = database.create_category(rule)
            for index in range(count):
                item = database.create_item(cell.rdb_id(), category.rdb_id())
                item.add_value(db.DBox(index, 0, index + 1, 1))
        database.save(str(folder / "flat_top_full.lyrdb"))
    log = folder.parent / "drc.log"
    log.write_text(log_text)
    return log


VIOLATIONS = "ERROR | Violations were detected in the layout.\nINFO | Total DRC Run time: 9.00 seconds\n"
CLEAN = "INFO | No DRC violations detected in the layout.\nINFO | Total DRC Run time: 9.00 seconds\n"
CRASH = "Traceback (most recent call last):\nsubprocess.CalledProcessError: returned non-zero exit status 1.\n"


def test_a_drc_run_with_violations_gives_its_markers_and_rules(bench, tmp_path):
    log = drc_run(tmp_path / "drc", VIOLATIONS, [("M2.j", 1), ("M1.j", 2), ("Act.a", 0)])
    assert bench.drc_markers(1, log, tmp_path / "drc", "flat.gds", "top") == (3, ["M1.j", "M2.j"])


def test_a_clean_drc_run_gives_no_markers(bench, tmp_path):
    log = drc_run(tmp_path / "drc", CLEAN, [("M1.j", 0)])
    assert bench.drc_markers(0, log, tmp_path / "drc", "flat.gds", "top") == (0, [])


@pytest.mark.parametrize("code, text, markers", [
    (1, CRASH, [("M1.j", 1)]),
    (2, VIOLATIONS, [("M1.j", 1)]),
    (-9, "", [("M1.j", 1)]),
    (0, CLEAN, [("M1.j", 1)]),
    (1, VIOLATIONS, [("M1.j", 0)]),
    (1, CLEAN, [("M1.j", 1)]),
], ids=["crash", "exit_2", "killed", "clean_exit_with_markers", "violations_without_markers", "exit_1_said_clean"])
def test_a_failed_or_inconsistent_drc_run_fails(bench, tmp_path, code, text, markers):
    log = drc_run(tmp_path / "drc", text, markers)
    with pytest.raises(bench.BenchError, match="run_drc.py (failed|exited)"):
        bench.drc_markers(code, log, tmp_path / "drc", "flat.gds", "top")


def test_a_drc_deck_that_did_not_finish_fails(bench, tmp_path):
    log = drc_run(tmp_path / "drc", VIOLATIONS, [("M1.j", 1)], finished=("main", "density"))
    with pytest.raises(bench.BenchError, match="did not finish its sg13g2_maximal deck"):
        bench.drc_markers(1, log, tmp_path / "drc", "flat.gds", "top")


def test_a_missing_or_garbled_drc_report_fails(bench, tmp_path):
    log = drc_run(tmp_path / "drc", VIOLATIONS, [], report=False)
    with pytest.raises(bench.BenchError, match="no readable report"):
        bench.drc_markers(1, log, tmp_path / "drc", "flat.gds", "top")
    (tmp_path / "drc" / "flat_top_full.lyrdb").write_text("<report-database>")
    with pytest.raises(bench.BenchError, match="no readable report"):
        bench.drc_markers(1, log, tmp_path / "drc", "flat.gds", "top")


# RATIO
def runs(bench, **changes):
    made = [bench.Run("rings", 1.2, 1.0, ["RING.a 2 findings of 2 checked"]), bench.Run("taps", 4.1, 4.0),
            bench.Run("kit DRC", 10.5, 10.0)]
    for run in made:
        for key, value in changes.get(run.name.replace(" ", "_"), {}).items():
            setattr(run, key, value)
    return made


def test_the_ratio_is_of_cpu_times(bench):
    lines = bench.result_lines(runs(bench))
    assert lines == ["rings: 1.2 s wall, 1.0 s CPU; RING.a 2 findings of 2 checked", "taps: 4.1 s wall, 4.0 s CPU",
                     "kit DRC: 10.5 s wall, 10.0 s CPU",
                     "flat ratio (rings + taps) / kit DRC = 0.500 in CPU time, target at most 0.5"]
    assert bench.result_lines(runs(bench), "gcd")[-1].startswith("gcd ratio")


@pytest.mark.parametrize("deck", ["rings", "taps"])
def test_a_failed_deck_run_gives_no_run(bench, tmp_path, deck):
    with pytest.raises(bench.BenchError, match=f"the {deck} deck exited with 2"):
        bench.run_deck(deck, tmp_path / "none.gds", tmp_path / "none.cdl", tmp_path, 0, bench.block_counts)


def test_a_missing_run_or_a_drc_without_time_gives_no_ratio(bench):
    with pytest.raises(bench.BenchError, match="no taps run"):
        bench.result_lines([run for run in runs(bench) if run.name != "taps"])
    with pytest.raises(bench.BenchError, match="0 s of CPU time"):
        bench.result_lines(runs(bench, kit_DRC={"cpu": 0.0}))


# THE ROUTED BLOCK: the flow, write_cdl and the device count, as runs of stand-in tools
def stand_in(path, text):
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(0o755)
    return path


def fake_flow(root, recipe):
    """A FLOW_HOME whose Makefile runs recipe, with the gcd config the bench looks for."""
    (root / "designs" / "ihp-sg13g2" / "gcd").mkdir(parents=True)
    (root / "designs" / "ihp-sg13g2" / "gcd" / "config.mk").write_text("export DESIGN_NAME = gcd\n")
    (root / "Makefile").write_text(f"all:\n\t{recipe}\n")
    return root


def test_a_missing_flow_home_fails(bench, tmp_path):
    with pytest.raises(bench.BenchError, match="FLOW_HOME is not set"):
        bench.flow_home({})
    with pytest.raises(bench.BenchError, match="the flow's file is missing"):
        bench.flow_home({"FLOW_HOME": str(tmp_path)})


def test_a_failed_flow_run_stops_the_bench(bench, tmp_path):
    flow = fake_flow(tmp_path / "flow", "echo placement failed; exit 3")
    assert bench.flow_home({"FLOW_HOME": str(flow)}) == flow
    with pytest.raises(bench.BenchError, match=r"(?s)the flow's gcd run failed with exit 2.*placement failed"):
        bench.run_flow(flow, tmp_path / "work", 1)


def test_a_flow_run_without_final_files_stops_the_bench(bench, tmp_path):
    flow = fake_flow(tmp_path / "flow", "true")
    with pytest.raises(bench.BenchError, match="6_final.gds: the flow's gcd run left no final file"):
        bench.run_flow(flow, tmp_path / "work", 1)


def test_a_missing_write_cdl_output_stops_the_bench(bench, tmp_path):
    openroad = stand_in(tmp_path / "openroad", "exit 0\n")
    (tmp_path / "kit.cdl").write_text(LIBRARY_CDL)
    with pytest.raises(bench.BenchError, match="write_cdl wrote no CDL"):
        bench.block_netlist(tmp_path / "6_final.odb", tmp_path / "kit.cdl", tmp_path, str(openroad))
    failing = stand_in(tmp_path / "failing", "echo no such file 6_final.odb; exit 1\n")
    with pytest.raises(bench.BenchError, match="write_cdl exited with 1"):
        bench.block_netlist(tmp_path / "6_final.odb", tmp_path / "kit.cdl", tmp_path, str(failing))


def test_write_cdl_output_follows_the_kit_cdl(bench, tmp_path):
    top = ".SUBCKT gcd A Y VDD VSS\nX0 A Y VDD VSS inv\n.ENDS\n"
    openroad = stand_in(tmp_path / "openroad", f"printf '{top}' > {tmp_path / 'gcd.write_cdl.cdl'}\n")
    (tmp_path / "kit.cdl").write_text(LIBRARY_CDL)
    path = bench.block_netlist(tmp_path / "6_final.odb", tmp_path / "kit.cdl", tmp_path, str(openroad))
    assert cdl.read(path).mos_fingers("gcd", "nmos") == 2
    assert "-include_fillers" in (tmp_path / "write_cdl.tcl").read_text()


def test_a_device_count_finding_stops_the_bench(bench, tmp_path):
    from tests.cases import layouts
    gds = layouts.write(["extra_nmos"], tmp_path / "extra.gds")
    with pytest.raises(bench.BenchError, match="device count unlike the CDL's"):
        bench.run_deck("rings", gds, REPO / "tests" / "cases" / "rings.cdl", tmp_path, 0, bench.block_counts)


def test_a_block_report_without_count_findings_gives_its_lines(bench, tmp_path):
    from tests.cases import layouts
    gds = layouts.write(["pair"], tmp_path / "pair.gds")
    run = bench.run_deck("rings", gds, REPO / "tests" / "cases" / "rings.cdl", tmp_path, 0, bench.block_counts)
    assert run.counts == ["RING.a 0 findings of 1 checked", "RING.b 0 findings of 1 checked"]
