import json
import os
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from pulse_warden import cdl, cli, rules, sidefile
from pulse_warden.block import regions
from pulse_warden.decks import collinear, junctions, lvs, run, spacing
from tests.cases import critical

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
CDL = CASES / "critical.cdl"
SIDE = CASES / "critical" / "{cell}.guard.toml"
MATCHING = [case for case in critical.CASES if case not in ("no_node_net", "ambiguous", "twin_stacks")]
TABLE = rules.load()


def findings(record, cell):
    return [finding for finding in record["findings"] if finding["cell"] == cell]


def entry(record, cell):
    found, = [entry for entry in record["cells"] if entry["cell"] == cell]
    return found


# Every cell goes into one run, so that their kit LVS runs share the cores.
@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("critical")
    gds = critical.write(MATCHING, folder / "critical.gds")
    records = run.check(gds, folder / "reports", ["spacing", "collinear"], cells=[critical.cell_name(case) for case in MATCHING],
                        cdl=CDL, sidefile_pattern=SIDE, jobs=os.cpu_count())
    return records["spacing"], records["collinear"], folder


@pytest.fixture(scope="module")
def spaced(cases):
    return cases[0]


@pytest.fixture(scope="module")
def lined(cases):
    return cases[1]


# SPACING
CRIT = TABLE.limit("CRIT.a")


def test_one_grid_step_inside(spaced):
    found, = findings(spaced, "SPACE_INSIDE")
    assert found["rule"] == "CRIT.a" and found["limit"] == CRIT
    assert found["value"] == pytest.approx(CRIT - 0.005, abs=1e-9)
    assert found["objects"] == ["nodes", "copy 1 D1", "copy 2 D2"]
    assert found["location"] == pytest.approx([0.6, 0.0, 0.6 + CRIT - 0.005, 0.5], abs=1e-9)


def test_one_grid_step_outside(spaced):
    assert findings(spaced, "SPACE_OUTSIDE") == []
    assert entry(spaced, "SPACE_OUTSIDE")["checked"] == {"CRIT.a": 1}
    assert entry(spaced, "SPACE_OUTSIDE")["worst"]["CRIT.a"] == pytest.approx(CRIT + 0.005, abs=1e-9)


@pytest.mark.parametrize("cell, nearest", [("SPACE_NEAR_FAR", "copy 3 D3"), ("SPACE_FAR_NEAR", "copy 2 D2")])
def test_least_of_unequal_distances(spaced, cell, nearest):
    values = {finding["objects"][2]: finding["value"] for finding in findings(spaced, cell)}
    assert sorted(values.values()) == pytest.approx([CRIT - 0.10, CRIT - 0.05], abs=1e-9)
    assert values[nearest] == pytest.approx(CRIT - 0.10, abs=1e-9)
    assert entry(spaced, cell)["worst"]["CRIT.a"] == pytest.approx(CRIT - 0.10, abs=1e-9)
    assert entry(spaced, cell)["checked"] == {"CRIT.a": 3}


def test_pair_across_positions(spaced):
    """M1 of copy 1 beside D2 of copy 2, which a comparison of like positions (D1-D2, M1-M2) never makes."""
    found, = findings(spaced, "CROSS_PAIR")
    assert found["objects"] == ["nodes", "copy 1 M1", "copy 2 D2"]
    assert found["value"] == pytest.approx(0.75 * CRIT, abs=1e-9)
    assert entry(spaced, "CROSS_PAIR")["checked"] == {"CRIT.a": 4}


def test_unlabelled_node_is_found_through_the_cross_reference(cases):
    """M1 and M2 carry no label, so only the LVS cross-reference can give their junctions."""
    folder = cases[2] / "reports" / "lvs" / "CROSS_PAIR"
    database = junctions.Database(folder / "CROSS_PAIR.lvsdb", lvs.read_names(folder / "layer_names.json"))
    side = sidefile.read_cell(CASES / "critical" / "CROSS_PAIR.guard.toml", cdl.read(CDL), "CROSS_PAIR")
    group, = junctions.cell_nodes(database, side)
    found = {node.name: [polygon.bbox() for polygon in node.polygons] for copy in group.copies for node in copy}
    expected = critical.JUNCTIONS["CROSS_PAIR"]
    for name in ("D1", "M1", "D2", "M2"):
        assert found[name] == [db.DBox(*expected[name]).to_itype(database.dbu)], name


def test_markers_open_over_layout(cases):
    import klayout.rdb as rdb

    for deck, record in zip(("spacing", "collinear"), cases[:2]):
        markers = rdb.ReportDatabase("")
        markers.load(str(cases[2] / "reports" / f"{deck}.lyrdb"))
        assert markers.num_items() == len(record["findings"]) > 0
        assert Path(markers.original_file).name == "critical.gds"


# COLLINEAR
COL = TABLE.limit("COL.a")


def test_margin_one_grid_step_inside(lined):
    found, = findings(lined, "COL_INSIDE")
    assert found["rule"] == "COL.a" and found["limit"] == COL
    assert found["objects"] == ["nodes", "copy 1 D1", "copy 2 D2", "copy 3 D3"]
    # the middle junction's bottom edge is 2 x (COL.a - 0.005) over the outer ones' tops, so the
    # best line is horizontal, halfway between
    assert found["value"] == pytest.approx(COL - 0.005, abs=1e-9)


def test_margin_one_grid_step_outside(lined):
    assert findings(lined, "COL_OUTSIDE") == []
    assert entry(lined, "COL_OUTSIDE")["worst"]["COL.a"] == pytest.approx(COL + 0.005, abs=1e-9)
    assert entry(lined, "COL_OUTSIDE")["checked"] == {"COL.a": 1}


def test_triple_on_a_diagonal(lined):
    found, = findings(lined, "COL_DIAGONAL")
    assert found["value"] == 0.0


def test_unequal_junctions_in_both_orders(lined):
    first, = findings(lined, "COL_UNEQUAL")
    second, = findings(lined, "COL_UNEQUAL_MIRRORED")
    assert first["value"] == pytest.approx(second["value"], abs=1e-9)
    boxes = {name: box for name, box in critical.JUNCTIONS["COL_UNEQUAL"].items()}
    sampled, bound, _ = regions.collinear_margin(boxes)
    assert bound - 1e-6 <= first["value"] <= sampled


def test_pair_groups_have_no_triple(lined):
    cell = entry(lined, "SPACE_INSIDE")
    assert cell["checked"] == {"COL.a": 0} and cell["not_checked"] == {}
    assert cell["notes"] == ["COL.a: the side file names no triplicated group"]


# GEOMETRY
class Node:
    def __init__(self, name, copy, *boxes):
        self.name, self.copy = name, copy
        self.polygons = [db.Polygon(db.DBox(*box).to_itype(0.001)) for box in boxes]

    def label(self):
        return f"copy {self.copy + 1} {self.name}"


def test_three_squares_by_hand():
    """Squares of 1 um at x 0, 10 and 20 um, the middle one raised by 3 um: a horizontal line halfway
    between the outer tops (1 um) and the middle bottom (3 um) passes 1 um from each."""
    nodes = [Node("a", 0, (0, 0, 1, 1)), Node("b", 1, (10, 3, 11, 4)), Node("c", 2, (20, 0, 21, 1))]
    value, polygons, ends = collinear.triple_margin(nodes, 0.001)
    assert value == pytest.approx(1.0, abs=1e-9)
    assert abs(ends[0].y - 2.0) < 1e-6 and abs(ends[1].y - 2.0) < 1e-6


def test_points_of_a_triangle_by_hand():
    """For three points the best line lies halfway along the least altitude: 3-4-5 triangle, 2.4 / 2."""
    nodes = [Node("a", 0, (0, 0, 0.005, 0.005)), Node("b", 1, (3, 0, 3.005, 0.005)), Node("c", 2, (0, 4, 0.005, 4.005))]
    value, _, _ = collinear.triple_margin(nodes, 0.001)
    assert value == pytest.approx(1.2, abs=0.005)


BOXES = [
    [(0, 0, 1, 1), (5, 2, 6, 2.5), (9, -1, 9.5, 3)],
    [(0, 0, 0.6, 0.5), (3.2, 7.1, 4.0, 7.4), (-5, 2, -4.4, 2.5)],
    [(0, 0, 4, 0.2), (6, 1, 6.2, 5), (1, 6, 1.5, 6.5)],
    [(10, 10, 12, 11), (0, 0, 0.3, 0.3), (20.5, 21, 21, 21.3)],
    [(0, 0, 0.5, 0.5), (1, 2.5, 1.5, 3), (3, 0.2, 3.5, 0.7)],
]


@pytest.mark.parametrize("boxes", BOXES)
def test_exact_margin_against_the_region_sweep(boxes):
    """The region check finds the margin by a sweep with a Lipschitz bound, a second method."""
    nodes = [Node(str(index), index, box) for index, box in enumerate(boxes)]
    value, _, _ = collinear.triple_margin(nodes, 0.001)
    sampled, bound, _ = regions.collinear_margin({str(index): box for index, box in enumerate(boxes)})
    assert bound - 1e-6 <= value <= sampled + 1e-6


def test_node_of_two_junctions_takes_the_nearer():
    far_only = [Node("a", 0, (0, 0, 1, 1)), Node("b", 1, (10, 5, 11, 6)), Node("c", 2, (20, 0, 21, 1))]
    with_near = [Node("a", 0, (0, 0, 1, 1)), Node("b", 1, (10, 5, 11, 6), (10, 0, 11, 1)), Node("c", 2, (20, 0, 21, 1))]
    assert collinear.triple_margin(far_only, 0.001)[0] == pytest.approx(2.0, abs=1e-9)
    assert collinear.triple_margin(with_near, 0.001)[0] == 0.0
    assert collinear.triple_margin(list(reversed(with_near)), 0.001)[0] == 0.0


@pytest.mark.parametrize("first, second, expected", [
    ((0, 0, 1, 1), (3, 0, 4, 1), 2.0),
    ((0, 0, 1, 1), (4, 5, 5, 6), 5.0),            # corner to corner, 3-4-5
    ((4, 5, 5, 6), (0, 0, 1, 1), 5.0),
    ((0, 0, 1, 1), (1, 0, 2, 1), 0.0),            # abutting
    ((0, 0, 2, 2), (1, 1, 3, 3), 0.0),            # overlapping
])
def test_polygon_distance(first, second, expected):
    one, other = (db.Polygon(db.DBox(*box).to_itype(0.001)) for box in (first, second))
    assert spacing.polygon_distance(one, other) * 0.001 == pytest.approx(expected, abs=1e-9)


def test_spacing_picks_the_least_in_both_orders():
    def group(*copies):
        return junctions.GroupNodes("g", "triplicated", tuple((node,) for node in copies))
    # b and c lie 1.9 and 1.8 um beyond either end of a long a, and 13.7 um from each other
    near, far = Node("b", 1, (11.9, 0, 12.9, 1)), Node("c", 2, (-2.8, 0, -1.8, 1))
    first = Node("a", 0, (0, 0, 10, 1))
    for order in ((first, near, far), (first, far, near)):
        result = spacing.check([group(*order)], "T", TABLE, 0.001, lambda box: [box.left, box.bottom, box.right, box.top])
        expected = [1.9, 1.8] if order[1] is near else [1.8, 1.9]
        assert [finding.value for finding in result.findings] == expected
        assert result.worst["CRIT.a"] == 1.8 and result.checked["CRIT.a"] == 3


# BAD INPUTS
def check(gds, out, cdl=CDL, side=SIDE, cell="SPACE_OUTSIDE"):
    return cli.main(["check", str(gds), "--cell", cell, "--decks", "spacing,collinear", "--cdl", str(cdl),
                     "--sidefile", str(side), "--out", str(out)])


def reports(folder):
    return sorted(path.name for path in folder.glob("*") if path.suffix in (".json", ".lyrdb", ".txt"))


@pytest.fixture(scope="module")
def outside(tmp_path_factory):
    return critical.write(["space_outside", "no_node_net", "ambiguous"], tmp_path_factory.mktemp("outside") / "outside.gds")


@pytest.mark.parametrize("kind, text", [
    ("gds", None), ("gds", ""), ("gds", "garbled"),
    ("cdl", None), ("cdl", ""), ("cdl", ".SUBCKT SPACE_OUTSIDE D1 D2 VSS\nMN1 D1 G1\n.ENDS\n"),
    ("side", None), ("side", ""), ("side", '[rings\nptap1 = "VSS"\n'),
    ("side", '[rings]\nptap1 = "VSS"\nntap1 = "VSS"\n[[group]]\nname = "nodes"\nkind = "redundant"\n'
             'copies = [["D1"], ["NOWHERE"]]\n'),
])
def test_bad_input_fails_with_no_report(outside, tmp_path, capsys, kind, text):
    path = tmp_path / f"bad.{kind}"
    if text == "garbled":
        path.write_bytes(outside.read_bytes()[:300])
    elif text is not None:
        path.write_text(text)
    inputs = {"gds": outside, "cdl": CDL, "side": SIDE} | {kind: path}
    out = tmp_path / "reports"
    assert check(inputs["gds"], out, inputs["cdl"], inputs["side"]) == 2
    assert str(path) in capsys.readouterr().err
    assert reports(out) == []


def test_lvs_mismatch_stops_the_deck(outside, tmp_path, capsys):
    assert check(outside, tmp_path, cell="NO_NODE_NET") == 2
    assert "does not match NO_NODE_NET" in capsys.readouterr().err
    assert reports(tmp_path) == []


def test_node_matched_only_by_ambiguity_stops_the_deck(outside, tmp_path, capsys):
    """Two alike stacks without labels: LVS pairs D1 and D2 by ambiguity, and either copy could be either."""
    assert check(outside, tmp_path, cell="AMBIGUOUS") == 2
    assert "is matched as MatchWithWarning, not as one sure net" in capsys.readouterr().err
    assert reports(tmp_path) == []


def test_alike_instances_stop_the_block_deck(tmp_path, capsys):
    """LVS calls two instances on the same nets matched, although either could be either copy."""
    gds = critical.write(["twin_stacks"], tmp_path / "twins.gds")
    assert cli.main(["check", str(gds), "--cell", "TWIN_STACKS", "--decks", "spacing", "--block", "--cdl", str(CDL),
                     "--sidefile", str(SIDE), "--out", str(tmp_path / "reports")]) == 2
    assert "has the nets of another STACK on every pin" in capsys.readouterr().err
    assert reports(tmp_path / "reports") == []


def kit_run(folder):
    """The kit LVS of SPACE_OUTSIDE, run once, for the cases that spoil its database."""
    gds = critical.write(["space_outside"], folder / "outside.gds")
    return lvs.run(gds, "SPACE_OUTSIDE", CDL, folder / "lvs")


@pytest.fixture(scope="module")
def outside_lvs(tmp_path_factory):
    return kit_run(tmp_path_factory.mktemp("outside_lvs"))


@pytest.mark.parametrize("spoil", ["missing", "empty", "garbled", "no layer names", "other cell"])
def test_bad_cross_reference_fails_with_no_report(outside, outside_lvs, tmp_path, monkeypatch, capsys, spoil):
    database = tmp_path / "SPACE_OUTSIDE.lvsdb"
    names = dict(outside_lvs.layer_names)
    if spoil == "empty":
        database.write_text("")
    elif spoil == "garbled":
        database.write_text(outside_lvs.database.read_text()[:2000])
    elif spoil != "missing":
        shutil.copy(outside_lvs.database, database)
    if spoil == "no layer names":
        names["nsd"] = "l999"
    if spoil == "other cell":
        database.write_text(outside_lvs.database.read_text().replace("SPACE_OUTSIDE", "SPACE_ELSEWHERE"))
    monkeypatch.setattr(lvs, "run", lambda gds, cell, cdl, folder: lvs.Run(database, names, 0.0))

    assert check(outside, tmp_path / "reports") == 2
    assert str(database) in capsys.readouterr().err
    assert reports(tmp_path / "reports") == []


def test_layer_names_must_be_complete(tmp_path):
    path = tmp_path / "layer_names.json"
    path.write_text(json.dumps({"ptap1": "l3", "ntap1": "l5", "nsd": "l8"}))
    with pytest.raises(lvs.LvsError, match="psd"):
        lvs.read_names(path)
    path.write_text("{")
    with pytest.raises(lvs.LvsError, match="cannot be read"):
        lvs.read_names(path)
