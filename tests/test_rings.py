from pathlib import Path

import klayout.db as db
import pytest

from pulse_warden.decks import layers as ly
from pulse_warden.decks import run
from tests.cases import layouts

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["pair", "two_nmos", "extra_nmos", "gap_160", "gap_210", "poly_across", "corner_point", "corner_notch",
         "open_edge", "open_edge_pair", "nmos_in_ntap"]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return layouts.write(NAMES, tmp_path_factory.mktemp("rings") / "rings.gds")


@pytest.fixture(scope="module")
def report(gds):
    cells = [layouts.cell_name(name) for name in NAMES]
    return run.check(gds, gds.parent / "reports", ["rings"], cells=cells, cdl=CASES / "rings.cdl")["rings"]


def findings(report, cell, rule=None):
    return [finding for finding in report["findings"] if finding["cell"] == cell and rule in (None, finding["rule"])]


def checked(report, cell):
    entry, = [entry for entry in report["cells"] if entry["cell"] == cell]
    return entry["checked"]


def enclosure(report, cell):
    """The RING.a findings of NMOS actives outside every ptap1 ring."""
    return [finding for finding in findings(report, cell, "RING.a") if finding["objects"] == ["nmos active"]]


# CLOSED RINGS
def test_closed_rings_are_clean(report):
    assert findings(report, "PAIR") == []
    assert checked(report, "PAIR") == {"RING.a": 1, "RING.b": 1}


def test_checked_counts_are_mos_actives(report):
    assert findings(report, "TWO_NMOS") == []
    assert checked(report, "TWO_NMOS") == {"RING.a": 2, "RING.b": 1}


# OPENINGS
@pytest.mark.parametrize("cell, gap", [("GAP_160", 0.16), ("GAP_210", 0.21)])
def test_gap_opens_ring(gds, report, cell, gap):
    layout = ly.read_gds(gds)
    ring = ly.Layers(layout, layout.cell(cell)).ptap_rings
    box = ring.bbox()
    top_side = db.Region(db.Box(box.left, box.top - layouts.dbu(layouts.SIDE), box.right, box.top))
    assert (top_side - ring).bbox().width() == layouts.dbu(gap)

    assert len(enclosure(report, cell)) == 1
    assert findings(report, cell) == enclosure(report, cell)


def test_poly_across_opens_ring(report):
    assert len(enclosure(report, "POLY_ACROSS")) == 1


def test_poly_across_ptap_ring_is_no_pmos(report):
    assert findings(report, "POLY_ACROSS", "RING.b") == []


# Sides that meet only at a corner point stay apart, so both rings are open. A strip one grid
# step wide keeps the sides joined along an edge, and the rings are closed.
def test_sides_meeting_at_a_point_open_both_rings(gds, report):
    layout = ly.read_gds(gds)
    layers = ly.Layers(layout, layout.cell("CORNER_POINT"))
    for ring in (layers.ptap_rings, layers.ntap):
        assert [polygon.holes() for polygon in ring.merged().each()] == [1]

    assert len(enclosure(report, "CORNER_POINT")) == 1
    pmos, = findings(report, "CORNER_POINT", "RING.b")
    assert pmos["objects"] == ["pmos active"]
    assert len(findings(report, "CORNER_POINT")) == 2


def test_corner_notch_one_step_wide_keeps_rings_closed(report):
    assert findings(report, "CORNER_NOTCH") == []
    assert checked(report, "CORNER_NOTCH") == {"RING.a": 1, "RING.b": 1}


def test_ring_open_on_cell_edge(report):
    assert len(enclosure(report, "OPEN_EDGE")) == 1
    assert findings(report, "OPEN_EDGE") == enclosure(report, "OPEN_EDGE")


def test_mirrored_neighbour_closes_open_edge(report):
    assert findings(report, "OPEN_EDGE_PAIR") == []
    assert checked(report, "OPEN_EDGE_PAIR")["RING.a"] == 2


# WRONG RING
def test_nmos_in_ntap_ring(report):
    assert len(enclosure(report, "NMOS_IN_NTAP")) == 1
    assert findings(report, "NMOS_IN_NTAP") == enclosure(report, "NMOS_IN_NTAP")


# COUNT AGAINST THE CDL
def test_cdl_with_extra_nmos(report):
    found, = findings(report, "EXTRA_NMOS")
    assert (found["rule"], found["value"], found["limit"]) == ("RING.a", 1, 2)
    assert "1 NMOS" in found["message"] and "CDL 2" in found["message"]
