import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from pulse_warden import cli, sidefile
from pulse_warden.decks import report, separation
from pulse_warden.decks.separation import SeparationError
from tests.cases import separation as cases

REPO = Path(__file__).resolve().parents[1]
FOLDER = cases.FOLDER
SIDE = FOLDER / "sep_case.guard.toml"
LIST = FOLDER / "sep_case.list.toml"
GROUPS = FOLDER / "sep_case.groups.toml"
TECH = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
LEFS = [TECH, *(REPO / "lef" / name for name in ("hlib_site.lef", "HBUF_X2.lef", "HMAJ3_X1.lef"))]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "sep_case.gds"
    layout = db.Layout()
    layout.create_cell(cases.DESIGN)
    layout.write(str(path))
    return path


def measure(tmp_path, gds, name, side=SIDE, groups=GROUPS, **options):
    path = cases.write(name, tmp_path / f"{name}.def", **options)
    return separation.run(path, LEFS, side, LIST, groups, gds, tmp_path / "out")


def command(tmp_path, gds, def_path, lefs=LEFS, side=SIDE):
    arguments = ["separation", str(def_path), *(f"--lef={lef}" for lef in lefs), "--sidefile", str(side),
                 "--list", str(LIST), "--groups", str(GROUPS), "--gds", str(gds), "--out", str(tmp_path / "out")]
    return cli.main(arguments)


def only(record):
    cell, = record["cells"]
    return cell


# LIMITS
@pytest.mark.parametrize("name, found", [("distance_inside", 1), ("distance_at", 0), ("distance_outside", 0)])
def test_distance_one_step_either_side(tmp_path, gds, name, found):
    """12 um runs whose facing edges are 0.999, 1.000 and 1.001 um apart; only closer than 1.0 um counts."""
    record = measure(tmp_path, gds, name)
    assert len(record["findings"]) == found
    assert only(record)["worst"]["SEP.a"] == (12.0 if found else 0.0)
    if found:
        finding, = record["findings"]
        assert finding["objects"] == ["buffers", "x_a", "x_b", "Metal2"]
        assert finding["value"] == 12.0 and finding["limit"] == 10.0
        assert "least distance 0.999 um" in finding["message"]


@pytest.mark.parametrize("name, length, found", [("length_inside", 10.001, 1), ("length_at", 10.0, 0),
                                                 ("length_outside", 9.999, 0)])
def test_length_one_step_either_side(tmp_path, gds, name, length, found):
    record = measure(tmp_path, gds, name)
    assert len(record["findings"]) == found
    assert only(record)["worst"]["SEP.a"] == length


def test_two_layers_are_not_summed(tmp_path, gds):
    """6 um on Metal2 and 6 um on Metal3 of one pair, joined by a via on x_a, stay two runs of 6 um."""
    record = measure(tmp_path, gds, "two_layers")
    assert record["findings"] == []
    assert only(record)["worst"]["SEP.a"] == 6.0


def test_three_runs_sum_past_the_length(tmp_path, gds):
    record = measure(tmp_path, gds, "three_runs")
    finding, = record["findings"]

    # Hand calculation: each wire runs from x = 5.0 to 8.8 um (and so on) and reaches half its
    # 0.2 um width past both ends, so each run faces its neighbour for 3.8 + 0.2 = 4.0 um, under
    # 10 um alone, and the three together face for 12.0 um.
    assert finding["value"] == pytest.approx(3 * (8.8 - 5.0 + 2 * 0.1), abs=1e-9)
    assert finding["objects"] == ["buffers", "x_a", "x_b", "Metal2"]
    assert finding["location"] == [4.9, 12.1, 28.9, 12.6]


@pytest.mark.parametrize("name, worst, pair, values", [
    ("pairs_over_ab", 13.0, "x_a / x_b", {"x_b": 13.0, "x_c": 11.0}),
    ("pairs_over_ac", 13.0, "x_a / x_c", {"x_b": 11.0, "x_c": 13.0}),
    ("pairs_under_ab", 9.0, "x_a / x_b", {}),
    ("pairs_under_ac", 9.0, "x_a / x_c", {}),
])
def test_worst_of_two_pairs_in_either_order(tmp_path, gds, name, worst, pair, values):
    record = measure(tmp_path, gds, name)
    assert only(record)["worst"]["SEP.a"] == worst
    assert f"SEP.a: the longest close run is {pair} on Metal2, {worst:g} um at 0.5 um or less" in only(record)["notes"]
    assert {finding["objects"][2]: finding["value"] for finding in record["findings"]} == values


@pytest.mark.parametrize("name, layer", [("layers_over_m2", "Metal2"), ("layers_over_m3", "Metal3")])
def test_longer_layer_of_one_pair_is_the_worst(tmp_path, gds, name, layer):
    record = measure(tmp_path, gds, name)
    assert record["findings"] == [] and only(record)["worst"]["SEP.a"] == 7.0
    assert f"SEP.a: the longest close run is x_a / x_b on {layer}, 7 um at 0.5 um or less" in only(record)["notes"]


@pytest.mark.parametrize("name", ["gaps_near_far", "gaps_far_near"])
def test_least_distance_of_runs_at_two_gaps(tmp_path, gds, name):
    """Two 6 um runs at 0.3 and 0.7 um sum to 12 um, and the finding gives the nearer gap."""
    finding, = measure(tmp_path, gds, name)["findings"]
    assert finding["value"] == 12.0
    assert finding["message"].endswith("least distance 0.3 um")


def test_via_pad_past_its_wire(tmp_path, gds):
    """Via2_YX's Metal2 pad is 0.21 um wide and 0.29 um high in the technology LEF, so on a 0.2 um wire
    it reaches 0.045 um past the wire's edge, 1.02 - 0.045 = 0.975 um from x_b, for its 0.21 um width."""
    record = measure(tmp_path, gds, "via_pad")
    assert only(record)["worst"]["SEP.a"] == pytest.approx(0.21, abs=1e-9)
    assert "SEP.a: the longest close run is x_a / x_b on Metal2, 0.21 um at 0.975 um or less" in only(record)["notes"]


def test_stacked_via_takes_its_net(tmp_path, gds):
    """Via3_XY stands on Via2_YX and touches no wire of x_a, so it takes its net from the lower via's
    Metal3 pad. Its 0.2 um wide Metal4 pad ends 0.145 um above the wire's centre, 0.5 um below x_b."""
    record = measure(tmp_path, gds, "stacked_via")
    assert only(record)["worst"]["SEP.a"] == pytest.approx(0.2, abs=1e-9)
    assert "SEP.a: the longest close run is x_a / x_b on Metal4, 0.2 um at 0.5 um or less" in only(record)["notes"]


def test_net_common_to_every_copy_is_left_out(tmp_path, gds):
    record = measure(tmp_path, gds, "distance_outside")
    cell = only(record)
    assert cell["checked"] == {"SEP.a": 3}
    assert "SEP.a: buffers: din reaches every copy and is not compared" in cell["notes"]


def test_report_and_markers(tmp_path, gds):
    import klayout.rdb as rdb

    record = measure(tmp_path, gds, "pairs_over_ab")
    markers = rdb.ReportDatabase("")
    markers.load(str(tmp_path / "out" / "separation.lyrdb"))
    assert markers.num_items() == 2
    assert markers.top_cell_name == cases.DESIGN and Path(markers.original_file) == gds.resolve()
    assert record["layout"] == str(gds)
    lines = (tmp_path / "out" / "separation.txt").read_text().splitlines()
    assert "SEP.a sep_case: 2 findings of 3 checked, greatest 13 um" in lines


def test_bench_figures(tmp_path, gds):
    measure(tmp_path, gds, "three_runs")
    decks = report.merge([tmp_path / "out" / "separation.json"])
    for deck in report.FIGURES:
        if deck not in decks:
            decks[deck] = {"deck": deck, "layout": [], "rules": {}, "cells": [], "findings": []}
    values = report.figures(decks)
    assert values["separation_findings"] == 1 and values["separation_checked"] == 3
    assert "block_separation_findings" not in values


def test_without_a_block_the_figures_are_missing():
    decks = {deck: {"deck": deck, "layout": [], "rules": {}, "cells": [], "findings": []}
             for deck in report.FIGURES if deck not in report.BLOCK_ONLY}
    assert "separation_findings" not in report.figures(decks)


# WHAT STOPS THE DECK
def refused(tmp_path, function, *arguments, match, **options):
    (tmp_path / "out").mkdir(exist_ok=True)
    (tmp_path / "out" / "separation.json").write_text("from an earlier run\n")
    with pytest.raises(ValueError, match=match):
        function(*arguments, **options)
    assert not (tmp_path / "out" / "separation.json").exists()


def test_touching_copies_stop(tmp_path, gds):
    refused(tmp_path, measure, tmp_path, gds, "touching", match="x_a and x_b of group buffers touch on Metal2")


def test_unrouted_net_stops(tmp_path, gds):
    refused(tmp_path, measure, tmp_path, gds, "three_runs", unrouted=("x_c",),
            match="the group nets x_c have no routing")


def test_net_that_joins_two_copies_stops(tmp_path, gds):
    side = tmp_path / "joined.guard.toml"
    side.write_text(SIDE.read_text().replace('["u_a*"]', '["u_a*", "u_v"]'))
    refused(tmp_path, measure, tmp_path, gds, "three_runs", side, match=r"net x_b joins copies\[0\] and copies\[1\] of group buffers")


def test_def_nets_unlike_the_list_stop(tmp_path, gds):
    path = cases.write("three_runs", tmp_path / "renamed.def")
    path.write_text(path.read_text().replace("- x_c (", "- x_c_1 ("))
    refused(tmp_path, separation.run, path, LEFS, SIDE, LIST, GROUPS, gds, tmp_path / "out",
            match="the DEF's nets differ from the generator's list .*net x_c is named x_c_1 in the DEF")


def test_pairs_unlike_the_group_list_stop(tmp_path, gds):
    groups = tmp_path / "groups.toml"
    groups.write_text('[[group]]\nname = "buffers"\nkind = "redundant"\ncopies = [["u_a"], ["u_b"]]\n')
    refused(tmp_path, measure, tmp_path, gds, "three_runs", groups=groups,
            match="buffers: x_a / x_c was checked and is not in the lists")


def test_no_pair_to_measure_stops(tmp_path, gds, monkeypatch):
    """Zero findings of zero pairs would pass the spec row, so a block whose groups give no pair stops."""
    monkeypatch.setattr(separation, "net_pairs", lambda groups, nets, where: ([], {}))
    refused(tmp_path, measure, tmp_path, gds, "three_runs", match="give no pair of nets of two copies")


def test_reader_warning_stops(tmp_path):
    """KLayout reads a DEF whose cells its LEF lacks, and only warns, so the warning stops the deck."""
    path = cases.write("three_runs", tmp_path / "three_runs.def")
    with pytest.raises(SeparationError, match="KLayout's reader warned: .*HBUF_X2"):
        separation.read_layout(path, [TECH], 1000)


def test_gds_without_the_block_stops(tmp_path):
    gds = tmp_path / "other.gds"
    refused(tmp_path, measure, tmp_path, gds, "three_runs", match="other.gds: no such layout")
    layout = db.Layout()
    layout.create_cell("OTHER")
    layout.write(str(gds))
    refused(tmp_path, measure, tmp_path, gds, "three_runs", match="holds no cell sep_case")


# UNREADABLE INPUTS
def truncated(path, fraction=0.6):
    text = path.read_text()
    return text[:int(len(text) * fraction)]


def inputs(tmp_path):
    def_path = cases.write("three_runs", tmp_path / "block.def")
    lef = tmp_path / "HMAJ3_X1.lef"
    lef.write_text(LEFS[-1].read_text())
    side = tmp_path / "block.guard.toml"
    side.write_text(SIDE.read_text())
    return {"def": def_path, "lef": lef, "side": side}


DAMAGE = {
    "def missing": ("def", None, "no such DEF file"),
    "def truncated": ("def", truncated, "ERROR (DEFPARS-"),
    "def without its end": ("def", lambda path: path.read_text().replace("END DESIGN\n", ""), "Incomplete def file"),
    "def garbled": ("def", lambda path: path.read_text().replace("( u_a X )", "( u_a X ) )) (("),
                    "Def parser has encountered an error"),
    "lef missing": ("lef", None, "no such LEF file"),
    "lef truncated": ("lef", truncated, "Lef parser has encountered an error"),
    "lef garbled": ("lef", lambda path: path.read_text().replace(" BY 5.04 ;", " BY ;"),
                    "Lef parser has encountered an error"),
    "side file missing": ("side", None, "no such side file"),
    "side file truncated": ("side", lambda path: path.read_text()[:40], "cannot be read as TOML"),
    "side file garbled": ("side", lambda path: path.read_text().replace("triplicated", "fourfold"),
                          "is neither redundant nor triplicated"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_unreadable_input_fails_with_no_report(tmp_path, gds, capsys, damage):
    which, change, reason = DAMAGE[damage]
    files = inputs(tmp_path)
    path = files[which]
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path))
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "separation.json").write_text("from an earlier run\n")

    assert command(tmp_path, gds, files["def"], [*LEFS[:-1], files["lef"]], files["side"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("pulse-warden: error: ") and str(path) in error and reason in error
    assert list((tmp_path / "out").iterdir()) == []


def test_side_file_helpers_agree():
    """The DEF's instance names take the side file as the block CDL's do."""
    side = sidefile.read_block_names(SIDE, ["u_a", "u_b", "u_c", "u_v"], cases.DESIGN, "the test")
    assert side.instances("buffers") == (("u_a",), ("u_b",), ("u_c",))
    with pytest.raises(sidefile.SideFileError, match="u_a\\* matches no instance of the test"):
        sidefile.read_block_names(SIDE, ["u_b", "u_c"], cases.DESIGN, "the test")


# THE BUILT BLOCK
def test_block_report():
    """tmr_xor: the net pairs of different copies in each group, as the generator's lists give them."""
    path = REPO / "build" / "reports" / "block" / "tmr_xor" / "separation.json"
    record = json.loads(path.read_text())
    cell = only(record)
    # the tree: 28 signal nets a copy; the parity stage: 8 a copy (v0, v1, l3x_o, par, hi, lo, npar, cpar),
    # the voted nets that reach all three copies left out
    assert cell["block"] and cell["checked"] == {"SEP.a": 3 * 28 ** 2 + 3 * 8 ** 2}
    assert record["findings"] == []
