import json
from pathlib import Path

import pytest

from pulse_warden import cli
from pulse_warden.decks import run
from tests.cases import layouts

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


def findings(report, cell):
    return [finding for finding in report["findings"] if finding["cell"] == cell]


def entry(report, cell):
    found, = [entry for entry in report["cells"] if entry["cell"] == cell]
    return found


# Both cells go into one run, so that their two kit LVS runs share the cores.
@pytest.fixture(scope="module")
def rails(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply")
    gds = layouts.write(["supply_vdd", "supply_vss"], folder / "supply.gds")
    return run.check(gds, folder / "reports", ["supply"], cdl=CASES / "supply.cdl",
                     sidefile_pattern=CASES / "supply.guard.toml", jobs=2)["supply"]


@pytest.fixture(scope="module")
def tap_cell(tmp_path_factory):
    cells = REPO / "cells" / "TAP"
    return run.check(REPO / "build" / "gds" / "TAP.gds", tmp_path_factory.mktemp("tap"), ["supply"],
                     cdl=cells / "TAP.cdl", sidefile_pattern=cells / "TAP.guard.toml")["supply"]


# RING ON A PORT
def test_ptap_ring_on_vdd(rails):
    found, = findings(rails, "SUPPLY_VDD")
    assert (found["rule"], found["limit"], found["objects"][0]) == ("RING.c", "VSS", "ptap1")
    assert "VDD" in found["message"]
    assert entry(rails, "SUPPLY_VDD")["checked"] == {"RING.c": 2}


def test_ptap_ring_on_vss(rails):
    assert findings(rails, "SUPPLY_VSS") == []
    assert entry(rails, "SUPPLY_VSS")["checked"] == {"RING.c": 2}


# NO DEVICE
def test_cell_without_devices(tap_cell):
    assert tap_cell["findings"] == []
    cell = entry(tap_cell, "TAP")
    assert cell["checked"] == {"RING.c": 2}
    assert any("own extraction" in note for note in cell["notes"])


# NO RING
def test_default_side_file_without_rings(tmp_path):
    gds = layouts.write(["diagonal"], tmp_path / "diagonal.gds")
    argv = ["check", str(gds), "--decks", "supply", "--cdl", str(CASES / "supply.cdl"), "--default-sidefiles",
            "--out", str(tmp_path / "reports")]
    assert cli.main(argv) == 0

    cell = entry(json.loads((tmp_path / "reports" / "supply.json").read_text()), "DIAGONAL")
    assert cell["checked"] == {"RING.c": 0}
    assert "no closed tap ring" in cell["not_checked"]["RING.c"]
    assert not (tmp_path / "reports" / "lvs").exists()


# LOST CIRCUIT
def test_lost_circuit_of_cell_with_devices(tmp_path, monkeypatch):
    from pulse_warden.decks import supply

    monkeypatch.setattr(supply, "kit_taps", lambda database, names, cell: None)
    cells = REPO / "cells" / "HINV_X1"
    with pytest.raises(supply.LvsError, match="holds MOS devices"):
        run.check(REPO / "build" / "gds" / "HINV_X1.gds", tmp_path, ["supply"], cdl=cells / "HINV_X1.cdl",
                  sidefile_pattern=cells / "HINV_X1.guard.toml")
    assert not (tmp_path / "supply.json").exists()


# SEVERAL NETLISTS
def test_kit_lvs_reads_the_netlists_joined(tmp_path):
    cells = REPO / "cells"
    netlists = [cells / "HNAND2_X1" / "HNAND2_X1.cdl", cells / "HINV_X1" / "HINV_X1.cdl"]
    report = run.check(REPO / "build" / "gds" / "HINV_X1.gds", tmp_path, ["supply"], cdl=netlists,
                       sidefile_pattern=cells / "HINV_X1" / "HINV_X1.guard.toml", jobs=1)["supply"]
    assert report["findings"] == []
    assert entry(report, "HINV_X1")["checked"] == {"RING.c": 2}
    joined = (tmp_path / "lvs" / "HINV_X1" / "HINV_X1.joined.cdl").read_text()
    assert joined.index(".SUBCKT HNAND2_X1") < joined.index(".SUBCKT HINV_X1")
