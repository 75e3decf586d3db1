import json
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from pulse_warden import cli, rules
from pulse_warden.decks import layers as ly
from pulse_warden.decks import run, taps
from tests.cases import layouts

REPO = Path(__file__).resolve().parents[1]
STRIP_ENDS = ["strip_end_in", "strip_end_in_x", "strip_end_in_y", "strip_end_out", "strip_end_out_x",
              "strip_end_out_y"]
NAMES = ["near_nmos", "far_nmos", "near_far", "far_near", "diagonal", "uncontacted", "bare_well", "between_strips",
         "between_strips_mirrored", "cap_inside", "cap_outside", "beyond_cap", *STRIP_ENDS, "strip_end_pmos", "corner_tap",
         "edge_tap"]
LIMIT = rules.load().limit("TAP.a")
STEP = 0.005                    # one grid step
CAP = 4 * LIMIT


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return layouts.write(NAMES, tmp_path_factory.mktemp("taps") / "taps.gds")


@pytest.fixture(scope="module")
def report(gds):
    return run.check(gds, gds.parent / "reports", ["taps"])["taps"]


def findings(report, cell):
    return [finding for finding in report["findings"] if finding["cell"] == cell]


def entry(report, cell):
    found, = [entry for entry in report["cells"] if entry["cell"] == cell]
    return found


# EITHER SIDE OF THE LIMIT
def test_one_step_inside(report):
    assert findings(report, "NEAR_NMOS") == []
    assert entry(report, "NEAR_NMOS")["worst"]["TAP.a"] == pytest.approx(LIMIT - STEP)


def test_one_step_outside_from_command_line(tmp_path):
    gds = tmp_path / "far_nmos.gds"
    subprocess.run([sys.executable, "-m", "tests.cases.layouts", "far_nmos", str(gds)], cwd=REPO, check=True)
    assert cli.main(["check", str(gds), "--decks", "taps", "--out", str(tmp_path)]) == 0

    report = json.loads((tmp_path / "taps.json").read_text())
    found, = report["findings"]
    assert (found["cell"], found["rule"]) == ("FAR_NMOS", "TAP.a")
    assert found["value"] == pytest.approx(LIMIT + STEP)


# EUCLIDEAN DISTANCE
def test_diagonal_corner(gds, report):
    layout = ly.read_gds(gds)
    layers = ly.Layers(layout, layout.cell("DIAGONAL"))
    squared = layers.ptap_all.sized(layouts.dbu(LIMIT))
    assert (layers.nmos - squared).is_empty()

    expected = math.sqrt(0.9 ** 2 + 0.9 ** 2)
    found, = findings(report, "DIAGONAL")
    assert expected <= found["value"] <= expected * 1.002 + 0.002


# WORST OF SEVERAL
@pytest.mark.parametrize("cell, distances", [("NEAR_FAR", [1.25, 1.35]), ("FAR_NEAR", [1.35, 1.25])])
def test_unequal_devices(report, cell, distances):
    left_to_right = sorted(findings(report, cell), key=lambda finding: finding["location"][0])
    assert [finding["value"] for finding in left_to_right] == pytest.approx(distances)
    assert entry(report, cell)["worst"]["TAP.a"] == pytest.approx(max(distances))


# A window grown only until it holds the nearer strip reads 1.6 + 0.2 = 1.8 um in either image.
@pytest.mark.parametrize("cell", ["BETWEEN_STRIPS", "BETWEEN_STRIPS_MIRRORED"])
def test_farthest_point_between_two_taps(report, cell):
    expected = (1.6 + 0.2 + 0.3) / 2
    assert findings(report, cell) == []
    assert expected <= entry(report, cell)["worst"]["TAP.a"] <= expected * 1.002 + 0.002


# THE CAP OF THE WINDOW
def test_one_step_inside_the_cap_has_a_figure(report):
    found, = findings(report, "CAP_INSIDE")
    assert found["value"] == pytest.approx(CAP - STEP)
    assert found["outcome"] is None


@pytest.mark.parametrize("cell", ["CAP_OUTSIDE", "BEYOND_CAP"])
def test_past_the_cap_has_no_figure(report, cell):
    found, = findings(report, cell)
    assert (found["value"], found["outcome"], found["objects"]) == (None, "over the cap", ["nmos active"])
    assert "TAP.a" not in entry(report, cell)["worst"]
    assert entry(report, cell)["checked"]["TAP.a"] == 1


# WELLS AND TAPS
def test_well_without_tap(report):
    found, = findings(report, "BARE_WELL")
    assert (found["value"], found["outcome"], found["objects"]) == (None, "no contacted tap", ["nwell"])
    assert "TAP.a" not in entry(report, "BARE_WELL")["worst"]


def test_uncontacted_tap_is_no_tap(report):
    found, = findings(report, "UNCONTACTED")
    assert found["value"] == pytest.approx(1.3)


# HLIB
HLIB = ["HINV_X1", "HBUF_X2", "HMAJ3_X1", "TAP", "FILL"]


@pytest.fixture(scope="module")
def hlib(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hlib")
    return {cell: run.check(REPO / "build" / "gds" / f"{cell}.gds", folder / cell, ["taps"])["taps"] for cell in HLIB}


@pytest.mark.parametrize("cell", HLIB)
def test_hlib_cell_is_clean(hlib, cell):
    assert hlib[cell]["findings"] == []


def test_template_pmos_bound(hlib):
    assert entry(hlib["HBUF_X2"], "HBUF_X2")["worst"]["TAP.a"] == pytest.approx(1.135, abs=0.002)


# STRIP ENDS (E1): a corner of the active diagonal from the end of a contacted strip, either side of the
# limit, each as drawn and mirrored about either axis. A square sizing of the strip by the limit would
# cover the corner at 1.209 um, and a chamfered one leave the corner at 1.191 um outside.
@pytest.mark.parametrize("case", STRIP_ENDS)
def test_strip_end(report, case):
    x, y = (0.84, 0.845) if "_in" in case else (0.855, 0.855)
    expected = math.hypot(x, y)                     # 1.19148 or 1.20915 um from the strip's end
    cell = layouts.cell_name(case)
    value = entry(report, cell)["worst"]["TAP.a"]
    assert expected <= value <= expected + 0.001
    assert [finding["value"] for finding in findings(report, cell)] == ([] if expected < LIMIT else [value])


# The case of review finding E1: an ntap strip's end and a PMOS corner at (0.88, 0.88), 1.245 um apart.
def test_strip_end_pmos(report):
    expected = math.hypot(0.88, 0.88)
    found, = findings(report, "STRIP_END_PMOS")
    assert (found["objects"], found["outcome"]) == (["pmos active"], None)
    assert expected <= found["value"] <= expected + 0.001


# TAPS THAT MEET AT A POINT
def test_piece_meeting_at_a_point_is_not_contacted(report):
    # The uncontacted box beside the strip is nearer, but only the strip's end at the origin counts.
    expected = math.hypot(1.5, 0.9)                 # 1.74929 um
    found, = findings(report, "CORNER_TAP")
    assert expected <= found["value"] <= expected + 0.001


def test_piece_sharing_an_edge_is_contacted(report):
    expected = math.hypot(1.5 - 0.6, 0.9 - 0.3)     # 1.08167 um, from the box's far corner
    assert findings(report, "EDGE_TAP") == []
    assert expected <= entry(report, "EDGE_TAP")["worst"]["TAP.a"] <= expected + 0.001


# UNDECIDED
def test_undecided_is_a_finding(gds, monkeypatch, tmp_path):
    monkeypatch.setattr(taps, "CUTS", 0)
    report = run.check(gds, tmp_path, ["taps"])["taps"]
    found, = findings(report, "BETWEEN_STRIPS")
    assert (found["value"], found["outcome"]) == (None, "undecided")


# THE BRANCH AND BOUND AGAINST MINKOWSKI SUMS
# The deck's earlier method: the taps grown by an inscribed 64-gon cover the active, bisected on the radius.
# Its figure is at most 0.12 % and about two dbu over the true distance, and never under it.
def inscribed(radius):
    return db.Polygon([db.Point(math.trunc(radius * math.cos(2 * math.pi * index / 64)),
                                math.trunc(radius * math.sin(2 * math.pi * index / 64))) for index in range(64)])


def minkowski(active, near, cap):
    def covered(radius):
        clipped = near & db.Region(active.bbox().enlarged(radius, radius))
        grown = clipped if radius == 0 else clipped.minkowski_sum(inscribed(radius))
        return (active - grown).is_empty()

    if covered(0):
        return 0
    if not covered(cap):
        return None
    low, high = 0, cap
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


def compare_methods(layout, cell):
    layers = ly.Layers(layout, cell)
    limit, cap = LIMIT / layers.dbu, round(CAP / layers.dbu)
    compared = 0
    for kind in ("nmos", "pmos"):
        for well, near in taps.wells(layers, kind):
            if near.is_empty():
                continue
            edges = taps.Edges(near)
            for polygon in getattr(layers, kind).interacting(well).each():
                low, high = taps.farthest(polygon, edges, limit, cap, taps.TOLERANCE / layers.dbu)
                old = minkowski(db.Region(polygon), near, cap)
                compared += 1
                if old is None or high is None:
                    assert old is None and high is None, (cell.name, polygon, old, low, high)
                    continue
                # new: true <= high <= true + 0.5 nm; old: true <= old <= 1.0012 x true + 2 dbu
                assert high - 1 <= old <= high * 1.0012 + 2, (cell.name, polygon, old, low, high)
    return compared


def test_against_minkowski_on_the_test_layouts(gds):
    layout = ly.read_gds(gds)
    assert sum(compare_methods(layout, layout.cell(layouts.cell_name(name))) for name in NAMES) > len(NAMES)


def test_against_minkowski_on_hlib():
    counted = 0
    for cell in HLIB:
        layout = ly.read_gds(REPO / "build" / "gds" / f"{cell}.gds")
        counted += compare_methods(layout, layout.top_cell())
    assert counted == 8                 # merged strips: two in each of HINV_X1, HMAJ3_X1, four in HBUF_X2


def test_against_minkowski_on_the_kit():
    layout = ly.read_gds(ly.kit_root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds")
    assert sum(compare_methods(layout, cell) for cell in layout.top_cells()) == 327


# THE SEARCH ON ITS OWN, in dbu
def test_farthest_line_between_parallel_diagonal_edges():
    # A 1 um square between the lines x + y = -500 and x + y = 2500 dbu: its diagonal from (0, 1000) to
    # (1000, 0) lies 1500 / sqrt(2) from both, and no cut across x or y lies along it.
    square = [np.array([[0, 0], [0, 1000], [1000, 1000], [1000, 0]], dtype=float)]
    edges = np.array([[-3000, 2500, 2500, -3000], [5500, -3000, -3000, 5500]], dtype=float)
    search = taps.Search(square, edges)
    assert search.run(0.5, (1200, 4800), 4800)
    expected = 1500 / math.sqrt(2)
    assert search.low <= expected + 1e-9 and expected <= search.high <= expected + 0.5


def test_farthest_vertex_of_a_triangle():
    triangle = [np.array([[0, 0], [0, 1000], [1000, 0]], dtype=float)]
    search = taps.Search(triangle, np.array([[-5000, -100, 5000, -100]], dtype=float))
    assert search.run(0.5, (1200, 4800), 4800)
    assert (search.low, search.high, search.cuts) == (1100, 1100, 0)
