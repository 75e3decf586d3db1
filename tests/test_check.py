from pathlib import Path

import klayout.db as db
import pytest

from pulse_warden import cli
from pulse_warden.decks import run
from tests.cases import layouts

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
HINV = REPO / "cells" / "HINV_X1"
INPUTS = {"gds": REPO / "build" / "gds" / "HINV_X1.gds", "cdl": HINV / "HINV_X1.cdl",
          "sidefile": HINV / "HINV_X1.guard.toml", "rules": REPO / "rules" / "rule_table.toml"}
GARBLED = {
    "cdl": ".SUBCKT HINV_X1 A Y VDD VSS\nMN0 Y A VSS\n.ENDS\n",
    "sidefile": '[rings\nptap1 = "VSS"\n',
    "rules": '[[rule]]\nid = "TAP.a"\nvalue =\n',
}


def reports(folder):
    return sorted(path.name for path in folder.glob("*") if path.suffix in (".json", ".lyrdb", ".txt"))


def stale(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for deck in run.DECKS:
        for suffix in ("json", "lyrdb", "txt"):
            (folder / f"{deck}.{suffix}").write_text("from an earlier run\n")


def check(inputs, out, *extra):
    return cli.main(["check", str(inputs["gds"]), "--cdl", str(inputs["cdl"]), "--sidefile", str(inputs["sidefile"]),
                     "--rules", str(inputs["rules"]), "--out", str(out), *extra])


# BAD INPUT FILES
def bad_file(kind, fault, folder):
    path = folder / f"bad{INPUTS[kind].suffix}"
    if fault == "empty":
        path.write_text("")
    elif fault == "garbled" and kind == "gds":
        path.write_bytes(INPUTS["gds"].read_bytes()[:300])
    elif fault == "garbled":
        path.write_text(GARBLED[kind])
    return path


@pytest.mark.parametrize("fault", ["missing", "empty", "garbled"])
@pytest.mark.parametrize("kind", ["gds", "cdl", "sidefile", "rules"])
def test_bad_input(tmp_path, capsys, kind, fault):
    path = bad_file(kind, fault, tmp_path)
    out = tmp_path / "reports"
    stale(out)
    assert check(INPUTS | {kind: path}, out) == 2
    assert str(path) in capsys.readouterr().err
    assert reports(out) == []


def test_layer_unknown_to_kit(tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(INPUTS["gds"]))
    layout.top_cell().shapes(layout.layer(250, 250)).insert(db.Box(0, 0, 480, 480))
    gds = tmp_path / "HINV_X1.gds"
    layout.write(str(gds))
    out = tmp_path / "reports"
    stale(out)

    assert check(INPUTS | {"gds": gds}, out) == 2
    assert "250/250" in capsys.readouterr().err
    assert reports(out) == []


def test_unknown_deck(tmp_path, capsys):
    assert check(INPUTS, tmp_path, "--decks", "rings,nodeck") == 2
    assert "nodeck" in capsys.readouterr().err
    assert reports(tmp_path) == []


# SUMMARY
@pytest.fixture(scope="module")
def two_cells(tmp_path_factory):
    """Reports of two check runs: DIAGONAL with no ring, and SUPPLY_VDD with its ptap1 ring on VDD."""
    folder = tmp_path_factory.mktemp("summary")
    gds = layouts.write(["diagonal", "supply_vdd"], folder / "cells.gds")
    cdl = str(CASES / "supply.cdl")
    assert cli.main(["check", str(gds), "--cell", "DIAGONAL", "--cdl", cdl, "--default-sidefiles",
                     "--out", str(folder / "diagonal")]) == 0
    assert cli.main(["check", str(gds), "--cell", "SUPPLY_VDD", "--cdl", cdl,
                     "--sidefile", str(CASES / "supply.guard.toml"), "--out", str(folder / "supply_vdd")]) == 0
    return sorted(folder.glob("*/*.json"))


def test_summary_figures(two_cells, tmp_path, capsys):
    capsys.readouterr()
    assert cli.main(["summary", *map(str, two_cells), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["ring_findings = 1", "ring_checked = 3", "supply_findings = 1", "supply_checked = 2",
                       "tap_findings = 1", "tap_checked = 3", "spacing_findings = 0", "spacing_checked = 0",
                       "collinear_findings = 0", "collinear_checked = 0"]
    assert (tmp_path / "summary.txt").read_text().splitlines()[-10:] == printed


@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_summary_bad_report(two_cells, tmp_path, capsys, fault):
    path = tmp_path / "taps.json"
    if fault == "garbled":
        path.write_text(two_cells[0].read_text()[:100])
    (tmp_path / "summary.txt").write_text("from an earlier run\n")

    assert cli.main(["summary", *map(str, two_cells[1:]), str(path), "--out", str(tmp_path)]) == 2
    assert str(path) in capsys.readouterr().err
    assert not (tmp_path / "summary.txt").exists()


# MARKERS AND COMMAND
def test_markers_open_over_layout(two_cells):
    import klayout.rdb as rdb

    folder = two_cells[0].parent.parent / "supply_vdd"
    for deck in run.DECKS:
        record = run.report.read(folder / f"{deck}.json")
        markers = rdb.ReportDatabase("")
        markers.load(str(folder / f"{deck}.lyrdb"))
        assert markers.num_items() == len(record["findings"])
        assert markers.top_cell_name == "SUPPLY_VDD"
        assert Path(markers.original_file).name == "cells.gds"


def test_fail_on_findings(tmp_path):
    gds = layouts.write(["diagonal"], tmp_path / "diagonal.gds")
    arguments = ["check", str(gds), "--decks", "taps", "--out", str(tmp_path / "reports")]
    assert cli.main(arguments) == 0
    assert cli.main(arguments + ["--fail-on-findings"]) == 1


def test_console_script():
    from importlib.metadata import entry_points

    script, = [entry for entry in entry_points(group="console_scripts") if entry.name == "pulse-warden"]
    assert script.load() is cli.main


# CELL LIST
@pytest.fixture(scope="module")
def listed_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("listed")
    return layouts.write(["diagonal", "supply_vdd"], folder / "cells.gds")


def test_cell_list_reports_the_others_as_not_checked(listed_cells, tmp_path):
    cell_list = tmp_path / "cells.txt"
    cell_list.write_text("# checked here\nDIAGONAL\n\n")
    assert cli.main(["check", str(listed_cells), "--decks", "rings,taps", "--cdl", str(CASES / "supply.cdl"),
                     "--cell-list", str(cell_list), "--out", str(tmp_path)]) == 0
    for deck, rules in (("rings", ["RING.a", "RING.b"]), ("taps", ["TAP.a"])):
        cells = {cell["cell"]: cell for cell in run.report.read(tmp_path / f"{deck}.json")["cells"]}
        assert sorted(cells) == ["DIAGONAL", "SUPPLY_VDD"]
        assert cells["DIAGONAL"]["not_checked"] == {}
        assert cells["SUPPLY_VDD"]["not_checked"] == {rule: "not in the cell list cells.txt" for rule in rules}
    lines = run.table([tmp_path / "rings.json", tmp_path / "taps.json"]).splitlines()
    assert "TAP.a: not checked in 1 cells, not in the cell list cells.txt" in lines
    assert [line.split()[:2] for line in lines if line.startswith("SUPPLY_VDD")] == [["SUPPLY_VDD", "not"]]


@pytest.mark.parametrize("text, extra, reason", [
    (None, [], "no such cell list"),
    ("# nothing\n", [], "names no cell"),
    ("DIAGONAL\nDIAGONAL\n", [], "line 2: DIAGONAL is listed twice"),
    ("DIAGONAL SUPPLY_VDD\n", [], "line 1: one cell name a line"),
    ("NOCELL\n", [], "no cell NOCELL"),
    ("DIAGONAL\n", ["--cell", "DIAGONAL"], "takes the place of --cell"),
])
def test_bad_cell_list(listed_cells, tmp_path, capsys, text, extra, reason):
    cell_list = tmp_path / "cells.txt"
    if text is not None:
        cell_list.write_text(text)
    out = tmp_path / "reports"
    stale(out)
    assert cli.main(["check", str(listed_cells), "--decks", "taps", "--cell-list", str(cell_list),
                     "--out", str(out), *extra]) == 2
    assert reason in capsys.readouterr().err
    assert not any(name.startswith("taps.") for name in reports(out))


# SEVERAL NETLISTS
@pytest.fixture(scope="module")
def routed_pair(tmp_path_factory):
    """HNAND2_X1 and two HINV_X1 abutted in one cell, as tests/cases/netlists/pair_routed.cdl connects them."""
    layout = db.Layout()
    for cell in ("HNAND2_X1", "HINV_X1"):
        layout.read(str(REPO / "build" / "gds" / f"{cell}.gds"))
    top = layout.create_cell("pair")
    x = 0
    for name in ("HNAND2_X1", "HINV_X1", "HINV_X1"):
        cell = layout.cell(name)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
        x += cell.bbox().width()
    path = tmp_path_factory.mktemp("pair") / "pair.gds"
    layout.write(str(path))
    return path


def test_routed_cell_read_with_its_masters(routed_pair, tmp_path):
    netlists = [CASES / "netlists" / "pair_routed.cdl", HINV / "HINV_X1.cdl",
                REPO / "cells" / "HNAND2_X1" / "HNAND2_X1.cdl"]
    arguments = ["check", str(routed_pair), "--cell", "pair", "--decks", "rings", "--out", str(tmp_path)]
    assert cli.main(arguments + [item for path in netlists for item in ("--cdl", str(path))]) == 0
    cell, = run.report.read(tmp_path / "rings.json")["cells"]
    assert (cell["checked"], cell["findings"]) == ({"RING.a": 3, "RING.b": 3}, {"RING.a": 0, "RING.b": 0})


def test_routed_cell_without_its_masters_fails(routed_pair, tmp_path, capsys):
    routed = CASES / "netlists" / "pair_routed.cdl"
    assert cli.main(["check", str(routed_pair), "--cell", "pair", "--decks", "rings", "--cdl", str(routed),
                     "--cdl", str(HINV / "HINV_X1.cdl"), "--out", str(tmp_path)]) == 2
    assert f"{routed}: line 3: Xu1 calls HNAND2_X1" in capsys.readouterr().err
    assert reports(tmp_path) == []
