import json
from pathlib import Path

import pytest

from pulse_warden import cdl, cli, sidefile
from pulse_warden.decks import junctions, lvs, report

REPO = Path(__file__).resolve().parents[1]
SOURCE = REPO / "block" / "tmr_chain"
GDS = REPO / "build" / "block" / "tmr_chain" / "6_final.gds"
BUILT = REPO / "build" / "reports" / "block" / "tmr_chain"
DATABASE = BUILT / "lvs" / "tmr_chain"


def built(deck):
    return report.read(BUILT / f"{deck}.json")


# THE BUILT BLOCK
@pytest.mark.parametrize("deck, rule", [("spacing", "CRIT.a"), ("collinear", "COL.a")])
def test_block_report(deck, rule):
    """Four stages of three copies, each copy an inverter output, a buffer output and the buffer's inner node."""
    record = built(deck)
    cell, = record["cells"]
    assert cell["block"] and cell["checked"] == {rule: 4 * 27}
    assert cell["groups"]["mismatch"] == 0 and cell["groups"]["checked"] == 4
    assert record["findings"] == []
    limit = record["rules"][rule]["limit"]
    assert cell["worst"][rule] > limit


@pytest.fixture(scope="module")
def database():
    return junctions.Database(DATABASE / "tmr_chain.lvsdb", lvs.read_names(DATABASE / "layer_names.json"))


@pytest.fixture(scope="module")
def side():
    return sidefile.read_block(SOURCE / "tmr_chain.guard.toml", cdl.read(SOURCE / "tmr_chain.cdl"), "tmr_chain")


def test_copy_takes_every_diffusion_net_of_its_instances(database, side):
    groups = junctions.block_nodes(database, side)
    assert [group.name for group in groups] == ["stage_1", "stage_2", "stage_3", "stage_4"]
    for number, group in enumerate(groups, 1):
        for copy, nodes in zip("abc", group.copies):
            names = sorted(node.name for node in nodes)
            assert names == sorted([f"N_{number}_{copy.upper()}", f"X_{number}_{copy.upper()}",
                                    f"u_{number}_buf_{copy}/NET1"])
            assert all(node.polygons for node in nodes)


def test_junctions_lie_in_their_copy_region(database, side):
    from pulse_warden.block import regions

    boxes = dict(regions.load(SOURCE / "tmr_chain.regions.toml"))["stage_1"]
    group = junctions.block_nodes(database, side)[0]
    for copy, nodes in zip("abc", group.copies):
        x1, y1, x2, y2 = boxes[copy]
        for node in nodes:
            for polygon in node.polygons:
                box = polygon.bbox()
                assert x1 <= box.left * database.dbu and box.right * database.dbu <= x2, node.name
                assert y1 <= box.bottom * database.dbu and box.top * database.dbu <= y2, node.name


# GROUPS AGAINST THE GENERATOR'S LIST
def check(out, groups=None, side_file=SOURCE / "tmr_chain.guard.toml"):
    arguments = ["check", str(GDS), "--cell", "tmr_chain", "--decks", "spacing,collinear", "--block",
                 "--cdl", str(SOURCE / "tmr_chain.cdl"), "--sidefile", str(side_file), "--out", str(out)]
    return cli.main(arguments + (["--groups", str(groups)] if groups else []))


@pytest.fixture
def built_lvs(monkeypatch):
    """The block's kit LVS as make decks ran it, so that each case here reads it and does not rerun it."""
    names = lvs.read_names(DATABASE / "layer_names.json")
    monkeypatch.setattr(lvs, "run", lambda gds, cell, cdl_path, folder: lvs.Run(DATABASE / "tmr_chain.lvsdb", names, 0.0))


def listed(tmp_path, change):
    path = tmp_path / "groups.toml"
    path.write_text(change((SOURCE / "tmr_chain.groups.toml").read_text()))
    return path


def figures(out):
    """The bench's figures, with the cells' ring, supply and tap reports that make decks merged."""
    cells = [REPO / "build" / "reports" / f"{deck}.json" for deck in ("rings", "supply", "taps")]
    return report.figures(report.merge(cells + [out / "spacing.json", out / "collinear.json"]))


@pytest.mark.parametrize("change, mismatch", [
    (lambda text: text, 0),
    (lambda text: text.replace('"stage_2"', '"stage_two"'), 2),
    (lambda text: text.replace('["u_3_inv_a", "u_3_buf_a"]', '["u_3_buf_a"]'), 1),
    (lambda text: text.replace('"u_4_inv_c", "u_4_buf_c"', '"u_4_inv_c", "u_4_buf_c", "u_4_vote"'), 1),
    (lambda text: text.split("[[group]]\nname = \"stage_4\"")[0], 1),
])
def test_groups_checked_against_the_list(built_lvs, tmp_path, change, mismatch):
    assert check(tmp_path / "out", listed(tmp_path, change)) == 0
    values = figures(tmp_path / "out")
    assert values["group_mismatch"] == 2 * mismatch
    assert values["block_spacing_checked"] == values["block_collinear_checked"] == 108


def test_renamed_side_file_group_differs(built_lvs, tmp_path):
    side_file = tmp_path / "tmr_chain.guard.toml"
    side_file.write_text((SOURCE / "tmr_chain.guard.toml").read_text().replace('"stage_1"', '"first"'))
    assert check(tmp_path / "out", SOURCE / "tmr_chain.groups.toml", side_file) == 0
    differences = json.loads((tmp_path / "out" / "spacing.json").read_text())["cells"][0]["groups"]["differences"]
    assert differences == ["first was checked and is not in the list", "stage_1 is in the list and was not checked"]


def test_without_a_list_the_figure_is_missing(built_lvs, tmp_path):
    assert check(tmp_path / "out") == 0
    values = figures(tmp_path / "out")
    assert "group_mismatch" not in values and values["block_spacing_checked"] == 108


@pytest.mark.parametrize("text, reason", [
    (None, "no such list of groups"), ("", "holds no settings"), ('[[group]\nname = "x"\n', "cannot be read as TOML"),
    ('[[group]]\nname = "stage_1"\nkind = "triplicated"\ncopies = [["u_1_*_a"], ["u_1_*_b"], ["u_1_*_c"]]\n',
     "is a pattern"),
])
def test_bad_list_fails_with_no_report(tmp_path, capsys, text, reason):
    path = tmp_path / "groups.toml"
    if text is not None:
        path.write_text(text)
    assert check(tmp_path / "out", path) == 2
    error = capsys.readouterr().err
    assert str(path) in error and reason in error
    assert not (tmp_path / "out").exists() or list((tmp_path / "out").glob("*.json")) == []


def test_side_file_of_a_missing_instance_fails(tmp_path, capsys):
    side_file = tmp_path / "tmr_chain.guard.toml"
    side_file.write_text((SOURCE / "tmr_chain.guard.toml").read_text().replace('"u_2_*_b"', '"u_9_*_b"'))
    assert check(tmp_path / "out", side_file=side_file) == 2
    assert "u_9_*_b matches no instance" in capsys.readouterr().err


def test_block_takes_only_the_group_decks(tmp_path, capsys):
    assert cli.main(["check", str(GDS), "--cell", "tmr_chain", "--decks", "taps", "--block",
                     "--out", str(tmp_path)]) == 2
    assert "only the spacing and collinear decks" in capsys.readouterr().err
