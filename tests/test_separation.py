import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from pulse_warden import cli, rules, sidefile
from pulse_warden.block import netlist as block_netlist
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
    margin = only(record)["worst"]["SEP.a"]
    assert margin == {"distance_inside": 0.999, "distance_at": 1.0, "distance_outside": 1.001}[name]
    assert (margin < 1.0) == bool(found)
    if found:
        finding, = record["findings"]
        assert finding["objects"] == ["buffers", "x_a", "x_b", "Metal2"]
        assert finding["value"] == 12.0 and finding["limit"] == 10.0
        assert "least distance 0.999 um" in finding["message"]


@pytest.mark.parametrize("name, length, found", [("length_inside", 10.001, 1), ("length_at", 10.0, 0),
                                                 ("length_outside", 9.999, 0)])
def test_length_one_step_either_side(tmp_path, gds, name, length, found):
    """At 0.5 um the run is the pair's only one within 5 um, so the margin is 0.5 um once it passes 10 um."""
    record = measure(tmp_path, gds, name)
    assert len(record["findings"]) == found
    assert f"SEP.a: the longest close run is x_a / x_b on Metal2, {length:g} um at 0.5 um or less" in only(record)["notes"]
    if found:
        assert only(record)["worst"]["SEP.a"] == 0.5
    else:
        assert only(record)["worst"] == {} and only(record)["outcomes"] == {"SEP.a": "over the reach"}


def test_two_layers_are_not_summed(tmp_path, gds):
    """6 um on Metal2 and 6 um on Metal3 of one pair, joined by a via on x_a, stay two runs of 6 um."""
    record = measure(tmp_path, gds, "two_layers")
    assert record["findings"] == []

    # the via's Metal2 pad reaches 0.045 um past x_a's wire toward x_b (see test_via_pad_past_its_wire)
    assert f"SEP.a: the longest close run is x_a / x_b on Metal2, 6 um at {0.5 - 0.045:g} um or less" in only(record)["notes"]
    assert only(record)["outcomes"] == {"SEP.a": "over the reach"}


def test_three_runs_sum_past_the_length(tmp_path, gds):
    record = measure(tmp_path, gds, "three_runs")
    finding, = record["findings"]

    # Hand calculation: each wire runs from x = 5.0 to 8.8 um (and so on) and reaches half its
    # 0.2 um width past both ends, so each run faces its neighbour for 3.8 + 0.2 = 4.0 um, under
    # 10 um alone, and the three together face for 12.0 um.
    assert finding["value"] == pytest.approx(3 * (8.8 - 5.0 + 2 * 0.1), abs=1e-9)
    assert finding["objects"] == ["buffers", "x_a", "x_b", "Metal2"]
    assert finding["location"] == [4.9, 12.1, 28.9, 12.6]
    assert only(record)["worst"]["SEP.a"] == 0.5


@pytest.mark.parametrize("name, longest, pair, values", [
    ("pairs_over_ab", 13.0, "x_a / x_b", {"x_b": 13.0, "x_c": 11.0}),
    ("pairs_over_ac", 13.0, "x_a / x_c", {"x_b": 11.0, "x_c": 13.0}),
    ("pairs_under_ab", 9.0, "x_a / x_b", {}),
    ("pairs_under_ac", 9.0, "x_a / x_c", {}),
])
def test_longest_of_two_pairs_in_either_order(tmp_path, gds, name, longest, pair, values):
    record = measure(tmp_path, gds, name)
    assert f"SEP.a: the longest close run is {pair} on Metal2, {longest:g} um at 0.5 um or less" in only(record)["notes"]
    assert {finding["objects"][2]: finding["value"] for finding in record["findings"]} == values


@pytest.mark.parametrize("name, layer", [("layers_over_m2", "Metal2"), ("layers_over_m3", "Metal3")])
def test_longer_layer_of_one_pair_is_the_worst(tmp_path, gds, name, layer):
    record = measure(tmp_path, gds, name)
    assert record["findings"] == [] and only(record)["outcomes"] == {"SEP.a": "over the reach"}
    assert f"SEP.a: the longest close run is x_a / x_b on {layer}, 7 um at 0.5 um or less" in only(record)["notes"]


@pytest.mark.parametrize("name", ["gaps_near_far", "gaps_far_near"])
def test_least_distance_of_runs_at_two_gaps(tmp_path, gds, name):
    """Two 6 um runs at 0.3 and 0.7 um sum to 12 um, and the finding gives the nearer gap. The margin is
    the farther gap, because the run at 0.3 um alone faces for only 6 um."""
    record = measure(tmp_path, gds, name)
    finding, = record["findings"]
    assert finding["value"] == 12.0
    assert finding["message"].endswith("least distance 0.3 um")
    assert only(record)["worst"]["SEP.a"] == 0.7


def test_via_pad_past_its_wire(tmp_path, gds):
    """Via2_YX's Metal2 pad is 0.21 um wide and 0.29 um high in the technology LEF, so on a 0.2 um wire
    it reaches 0.045 um past the wire's edge, 1.02 - 0.045 = 0.975 um from x_b, for its 0.21 um width."""
    record = measure(tmp_path, gds, "via_pad")
    assert "SEP.a: the longest close run is x_a / x_b on Metal2, 0.21 um at 0.975 um or less" in only(record)["notes"]

    # The wire either side of the pad faces x_b at 1.02 um, for 12.0 - 0.21 um, so 0.21 um at 0.975 um stays
    # under 10 um and the whole 12.0 um passes it at 1.02 um.
    assert only(record)["worst"]["SEP.a"] == 1.02
    assert ("SEP.a: the margin is 1.02 um, x_a / x_b on Metal2, whose runs at that distance or closer face "
            f"for {(12.0 - 0.21) + 0.21:g} um") in only(record)["notes"]


def test_stacked_via_takes_its_net(tmp_path, gds):
    """Via3_XY stands on Via2_YX and touches no wire of x_a, so it takes its net from the lower via's
    Metal3 pad. Its 0.2 um wide Metal4 pad ends 0.145 um above the wire's centre, 0.5 um below x_b."""
    record = measure(tmp_path, gds, "stacked_via")
    assert only(record)["outcomes"] == {"SEP.a": "over the reach"}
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
    assert "SEP.a sep_case: 2 findings of 3 checked, least 0.5 um [buffers, x_a, x_b, Metal2]" in lines


def test_report_of_a_block_without_a_margin(tmp_path, gds):
    record = measure(tmp_path, gds, "pairs_under_ab")
    assert only(record)["worst"] == {} and "worst_objects" not in only(record)
    lines = (tmp_path / "out" / "separation.txt").read_text().splitlines()
    assert "SEP.a sep_case: 0 findings of 3 checked, no figure: over the reach" in lines
    assert ("sep_case: note: SEP.a: no pair's runs on one layer face for more than 10 um within 5 um, "
            "so the margin is the outcome 'over the reach'") in lines
    assert "sep_case: note: SEP.a: net pairs without a margin: 3 over the reach, 0 with no shared layer" in lines


def bench_figures(tmp_path, gds, name):
    measure(tmp_path, gds, name)
    decks = report.merge([tmp_path / "out" / "separation.json"])
    for deck in report.FIGURES:
        if deck not in decks:
            decks[deck] = {"deck": deck, "layout": [], "rules": {}, "cells": [], "findings": []}
    return report.figures(decks)


def test_bench_figures(tmp_path, gds):
    values = bench_figures(tmp_path, gds, "three_runs")
    assert values["separation_findings"] == 1 and values["separation_checked"] == 3
    assert "block_separation_findings" not in values
    assert values["block_separation_margin_um"] == 0.5


def test_bench_prints_no_margin_for_an_outcome(tmp_path, gds):
    values = bench_figures(tmp_path, gds, "reach_at")
    assert values["separation_findings"] == 0 and "block_separation_margin_um" not in values


def test_without_a_block_the_figures_are_missing():
    decks = {deck: {"deck": deck, "layout": [], "rules": {}, "cells": [], "findings": []}
             for deck in report.FIGURES if deck not in report.BLOCK_ONLY}
    assert "separation_findings" not in report.figures(decks)


# MARGIN
def bisection(def_path, lefs=LEFS, side=SIDE, listing=LIST):
    """The block's margin found again with a check of its own at every trial distance: per pair and shared
    layer, a check at the reach and then a bisection over whole grid steps for the farthest distance
    whose runs closer than it face for no more than the length. Returns the margin in um and its nets
    and layer, or None."""
    design, units, layers = block_netlist.read_def(def_path, lefs)
    layout = separation.read_layout(def_path, lefs, units)
    physical = set(block_netlist.read_list(listing).physical)
    names = sorted(instance for instance, master in design.components.items() if master not in physical)
    side = sidefile.read_block_names(side, names, design.name, "the test")
    pairs, _ = separation.net_pairs({group.name: side.instances(group) for group in side.groups},
                                    design.signal_nets(), "the test")
    wanted = {net for pair in pairs for net in (pair.first, pair.second)}
    shapes, _ = separation.net_shapes(layout, design, layers, wanted)
    reach, most = 5 * units, 10 * units

    def faces(first, second, distance):
        found = first.separation_check(second, distance, False, db.Metrics.Projection).each()
        return sum(min(pair.first.length(), pair.second.length()) for pair in found)

    best = None
    for pair in pairs:
        for layer in layers:
            first, second = shapes[pair.first].get(layer), shapes[pair.second].get(layer)
            if first is None or second is None or faces(first, second, reach) <= most:
                continue
            low, high = 0, reach
            while high - low > 1:
                middle = (low + high) // 2
                if faces(first, second, middle) > most:
                    high = middle
                else:
                    low = middle
            if best is None or low < best[0]:
                best = (low, [pair.first, pair.second, layer])
    return None if best is None else (best[0] / units, best[1])


def margin_of(tmp_path, gds, name):
    """The deck's margin and its nets and layer, after checking them against the bisection."""
    record = measure(tmp_path, gds, name)
    cell = only(record)
    found = None
    if "SEP.a" in cell["worst"]:
        found = (cell["worst"]["SEP.a"], cell["worst_objects"]["SEP.a"][1:])
    assert bisection(tmp_path / f"{name}.def") == found
    return record, found


def test_short_near_run_does_not_set_the_margin(tmp_path, gds):
    """2 um at 0.9 um stays under 10 um, and with the 12 um at 1.5 um the runs face for 14 um."""
    record, found = margin_of(tmp_path, gds, "margin_short_near")
    assert found == (1.5, ["x_a", "x_b", "Metal2"]) and record["findings"] == []
    assert (f"SEP.a: the margin is 1.5 um, x_a / x_b on Metal2, whose runs at that distance or closer "
            f"face for {2.0 + 12.0:g} um") in only(record)["notes"]


def test_long_run_inside_the_distance_is_a_finding(tmp_path, gds):
    """12 um at 0.95 um passes 10 um at once, so the margin lies under 1.0 um and there is a finding."""
    record, found = margin_of(tmp_path, gds, "margin_long_near")
    assert found == (0.95, ["x_a", "x_b", "Metal2"])
    finding, = record["findings"]
    assert finding["value"] == 12.0 and finding["message"].endswith("least distance 0.95 um")


@pytest.mark.parametrize("name, objects", [
    ("margin_runs_near_far", ["x_a", "x_b", "Metal2"]),
    ("margin_runs_far_near", ["x_a", "x_b", "Metal2"]),
    ("margin_pairs_ab", ["x_a", "x_b", "Metal2"]),
    ("margin_pairs_ac", ["x_a", "x_c", "Metal2"]),
    ("margin_layers_m2", ["x_a", "x_b", "Metal2"]),
    ("margin_layers_m3", ["x_a", "x_b", "Metal3"]),
])
def test_margin_takes_the_nearer_of_two_runs_in_either_order(tmp_path, gds, name, objects):
    """12 um at 1.3 um and 12 um at 1.7 um: the nearer run alone passes 10 um, so the margin is 1.3 um,
    whether the two runs belong to one pair and layer, to two pairs or to two layers."""
    record, found = margin_of(tmp_path, gds, name)
    assert found == (1.3, objects) and record["findings"] == []


@pytest.mark.parametrize("name, found", [("reach_inside", (4.999, ["x_a", "x_b", "Metal2"])), ("reach_at", None),
                                         ("reach_outside", None)])
def test_reach_one_step_either_side(tmp_path, gds, name, found):
    """12 um at 4.999 um lies inside five times SEP.a's distance; at 5.0 um and beyond the run is not
    closer than the reach, and the pair has no other run there."""
    record, margin = margin_of(tmp_path, gds, name)
    assert margin == found
    if found is None:
        assert only(record)["outcomes"] == {"SEP.a": "over the reach"}
        assert "SEP.a: net pairs without a margin: 3 over the reach, 0 with no shared layer" in only(record)["notes"]


def test_nets_on_separate_layers_have_no_margin(tmp_path, gds):
    """x_a's Metal2 run lies under x_b's Metal3 run. Within 5 um the two nets meet only at the voter's A and B
    pins on Metal1, 4.085 um apart over 0.45 um, far short of 10 um."""
    record, found = margin_of(tmp_path, gds, "separate_layers")
    assert found is None and record["findings"] == []
    assert only(record)["outcomes"] == {"SEP.a": "over the reach"}


def test_pair_without_a_shared_layer():
    """Every net of a routed hlib block reaches a Metal1 pin, so two nets that share no layer are given as shapes."""
    pairs = [separation.Pair("buffers", "x_a", "x_b")]
    result = separation.measure("shapes", cases.shapes("separate_layers"), ("Metal1", "Metal2", "Metal3"), pairs,
                                rules.load(rules.DEFAULT), "the test", 0.001)
    assert result.findings == [] and result.worst == {}
    assert result.outcomes == {"SEP.a": "no shared layer"}
    assert "SEP.a: net pairs without a margin: 0 over the reach, 1 with no shared layer" in result.notes


# WHAT STOPS THE DECK
def refused(tmp_path, function, *arguments, match, **options):
    (tmp_path / "out").mkdir(exist_ok=True)
    (tmp_path / "out" / "separation.json").write_text("from an earlier run\n")
    with pytest.raises(ValueError, match=match):
        function(*arguments, **options)
    assert not (tmp_path / "out" / "separation.json").exists()


def test_touching_copies_stop(tmp_path, gds):
    refused(tmp_path, measure, tmp_path, gds, "touching", match="x_a and x_b of group buffers touch on Metal2")


def test_slanted_pin_stops(tmp_path, gds):
    """A slanted edge's clipped length depends on the check's distance, so one check cannot give the margin.
    HBUF_X2's X pin here has a slanted top, 2.6 um high at its left side and 2.9 um at its right."""
    lef = tmp_path / "HBUF_X2.lef"
    lef.write_text(LEFS[2].read_text().replace("RECT 2.255 1.6 2.545 2.9 ;", "POLYGON 2.255 1.6 2.545 1.6 2.545 2.9 2.255 2.6 ;"))
    path = cases.write("three_runs", tmp_path / "three_runs.def")
    lefs = [*LEFS[:2], lef, LEFS[3]]
    refused(tmp_path, separation.run, path, lefs, SIDE, LIST, GROUPS, gds, tmp_path / "out",
            match=r"x_a has metal on Metal1 that is not Manhattan, at \(4\.655,1\.6;4\.945,2\.9\)")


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



def test_block_margin_against_a_bisection():
    """tmr_xor's margin in the report against separate checks on the final DEF that it measured."""
    record = json.loads((REPO / "build" / "reports" / "block" / "tmr_xor" / "separation.json").read_text())
    cell = only(record)
    platform = REPO / "build" / "platform" / "hlib" / "lef"
    block = REPO / "block" / "tmr_xor"
    found = bisection(REPO / "build" / "block" / "tmr_xor" / "6_final.def", [platform / "sg13g2_tech.lef", platform / "hlib.lef"],
                      block / "tmr_xor.guard.toml", block / "tmr_xor.list.toml")
    assert found is not None and found == (cell["worst"]["SEP.a"], cell["worst_objects"]["SEP.a"][1:])
    assert (found[0] < 1.0) == bool(record["findings"])
