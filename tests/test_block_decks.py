import json
from pathlib import Path

import pytest

from pulse_warden import cdl, cli, sidefile
from pulse_warden.decks import junctions, lvs, report

REPO = Path(__file__).resolve().parents[1]
SOURCE = REPO / "block" / "tmr_xor"
GDS = REPO / "build" / "block" / "tmr_xor" / "6_final.gds"
BUILT = REPO / "build" / "reports" / "block" / "tmr_xor"
DATABASE = BUILT / "lvs" / "tmr_xor"
# every diffusion net of a copy: 76 in the tree and 43 in the parity stage
NODES = {"tree": 76, "parity": 43}
PAIRS = sum(3 * count ** 2 for count in NODES.values())
TRIPLES = sum(count ** 3 for count in NODES.values())


def built(deck):
    return report.read(BUILT / f"{deck}.json")


# THE BUILT BLOCK
@pytest.mark.parametrize("deck, rule, count", [("spacing", "CRIT.a", PAIRS), ("collinear", "COL.a", TRIPLES)])
def test_block_report(deck, rule, count):
    """Node pairs of every two copies and node triples of the three copies, in both groups."""
    record = built(deck)
    cell, = record["cells"]
    assert cell["block"] and cell["checked"] == {rule: count}
    assert cell["groups"]["mismatch"] == 0 and cell["groups"]["checked"] == 2
    assert record["findings"] == []
    limit = record["rules"][rule]["limit"]
    assert cell["worst"][rule] > limit


@pytest.fixture(scope="module")
def database():
    return junctions.Database(DATABASE / "tmr_xor.lvsdb", lvs.read_names(DATABASE / "layer_names.json"))


@pytest.fixture(scope="module")
def side():
    return sidefile.read_block(SOURCE / "tmr_xor.guard.toml", cdl.read(SOURCE / "tmr_xor.cdl"), "tmr_xor")


def test_copy_takes_every_diffusion_net_of_its_instances(database, side):
    groups = junctions.block_nodes(database, side)
    assert [group.name for group in groups] == ["tree", "parity"]
    for group in groups:
        for copy, nodes in zip("abc", group.copies):
            names = {node.name for node in nodes}
            assert len(names) == NODES[group.name]
            assert all(node.polygons for node in nodes)
            if group.name == "tree":
                # the buffers' outputs, an inner net of a NAND2 and the two voted nets
                assert {f"B0_{copy.upper()}", f"u_l1x0_n0_{copy}/N1", f"L2_0_{copy.upper()}", f"L2_1_{copy.upper()}"} <= names
            else:
                assert {f"V0_{copy.upper()}", f"NPAR_{copy.upper()}", f"u_v0_{copy}/XN"} <= names


def test_junctions_lie_in_their_copy_region(database, side):
    from pulse_warden.block import regions

    boxes = dict(regions.load(SOURCE / "tmr_xor.regions.toml"))["tree"]
    group = junctions.block_nodes(database, side)[0]
    for copy, nodes in zip("abc", group.copies):
        x1, y1, x2, y2 = boxes[copy]
        for node in nodes:
            for polygon in node.polygons:
                box = polygon.bbox()
                assert x1 <= box.left * database.dbu and box.right * database.dbu <= x2, node.name
                assert y1 <= box.bottom * database.dbu and box.top * database.dbu <= y2, node.name


# GROUPS AGAINST THE GENERATOR'S LIST
# These cases run the spacing deck alone. Both decks compare their groups with the list through the
# same code (decks/run.py).
def check(out, groups=None, side_file=SOURCE / "tmr_xor.guard.toml"):
    arguments = ["check", str(GDS), "--cell", "tmr_xor", "--decks", "spacing", "--block",
                 "--cdl", str(SOURCE / "tmr_xor.cdl"), "--sidefile", str(side_file), "--out", str(out)]
    return cli.main(arguments + (["--groups", str(groups)] if groups else []))


@pytest.fixture
def built_lvs(monkeypatch):
    """The block's kit LVS as make decks ran it, so that each case here reads it and does not rerun it."""
    names = lvs.read_names(DATABASE / "layer_names.json")
    monkeypatch.setattr(lvs, "run", lambda gds, cell, cdl_path, folder: lvs.Run(DATABASE / "tmr_xor.lvsdb", names, 0.0))


def listed(tmp_path, change):
    path = tmp_path / "groups.toml"
    path.write_text(change((SOURCE / "tmr_xor.groups.toml").read_text()))
    return path


def figures(out):
    """The bench's figures, with the cells' ring, supply and tap reports and the block's collinear report
    that make decks wrote, and the spacing report of this case."""
    cells = [REPO / "build" / "reports" / f"{deck}.json" for deck in ("rings", "supply", "taps")]
    return report.figures(report.merge(cells + [out / "spacing.json", BUILT / "collinear.json"]))


@pytest.mark.parametrize("change, mismatch", [
    (lambda text: text, 0),
    (lambda text: text.replace('"parity"', '"vote"'), 2),
    (lambda text: text.replace('"u_l3x_nor_a", ', ""), 1),
    (lambda text: text.replace('"u_inv_c"', '"u_inv_c", "u_vote"'), 1),
    (lambda text: text.split("[[group]]\nname = \"parity\"")[0], 1),
], ids=["same", "renamed", "instance-dropped", "instance-added", "group-dropped"])
def test_groups_checked_against_the_list(built_lvs, tmp_path, change, mismatch):
    assert check(tmp_path / "out", listed(tmp_path, change)) == 0
    values = figures(tmp_path / "out")
    assert values["group_mismatch"] == mismatch
    assert values["block_spacing_checked"] == PAIRS


def test_renamed_side_file_group_differs(built_lvs, tmp_path):
    side_file = tmp_path / "tmr_xor.guard.toml"
    side_file.write_text((SOURCE / "tmr_xor.guard.toml").read_text().replace('"tree"', '"first"'))
    assert check(tmp_path / "out", SOURCE / "tmr_xor.groups.toml", side_file) == 0
    differences = json.loads((tmp_path / "out" / "spacing.json").read_text())["cells"][0]["groups"]["differences"]
    assert differences == ["first was checked and is not in the list", "tree is in the list and was not checked"]


def test_without_a_list_the_figure_is_missing(built_lvs, tmp_path):
    assert check(tmp_path / "out") == 0
    values = figures(tmp_path / "out")
    assert "group_mismatch" not in values and values["block_spacing_checked"] == PAIRS


@pytest.mark.parametrize("text, reason", [
    (None, "no such list of groups"), ("", "holds no settings"), ('[[group]\nname = "x"\n', "cannot be read as TOML"),
    ('[[group]]\nname = "tree"\nkind = "triplicated"\ncopies = [["u_ib*_a"], ["u_ib*_b"], ["u_ib*_c"]]\n',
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
    side_file = tmp_path / "tmr_xor.guard.toml"
    side_file.write_text((SOURCE / "tmr_xor.guard.toml").read_text().replace('"u_inv_b"', '"u_inv_x"'))
    assert check(tmp_path / "out", side_file=side_file) == 2
    assert "u_inv_x matches no instance" in capsys.readouterr().err


def test_block_takes_only_the_group_decks(tmp_path, capsys):
    assert cli.main(["check", str(GDS), "--cell", "tmr_xor", "--decks", "taps", "--block",
                     "--out", str(tmp_path)]) == 2
    assert "only the spacing and collinear decks" in capsys.readouterr().err
