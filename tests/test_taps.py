import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from pulse_warden import cli, rules
from pulse_warden.decks import layers as ly
from pulse_warden.decks import run
from tests.cases import layouts

REPO = Path(__file__).resolve().parents[1]
NAMES = ["near_nmos", "near_far", "far_near", "diagonal", "uncontacted", "bare_well", "between_strips",
         "between_strips_mirrored", "cap_inside", "cap_outside", "beyond_cap"]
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
