import os
import re
from pathlib import Path

import pytest

from pulse_warden import cdl, sidefile
from pulse_warden.sidefile import Group, SideFileError

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

RINGS = '[rings]\nptap1 = "VSS"\nntap1 = "VDD"\n'
PAIRS = '[[group]]\nname = "pairs"\nkind = "triplicated"\ncopies = [["N1", "N2"], ["N3", "N4"], ["N5", "Q"]]\n'


def group(copies, name="pairs", kind="triplicated"):
    return f'[[group]]\nname = "{name}"\nkind = "{kind}"\ncopies = {copies}\n'


@pytest.fixture(scope="module")
def triple():
    return cdl.read(CASES / "sidefile_triple.cdl")


@pytest.fixture(scope="module")
def chain():
    return cdl.read(CASES / "sidefile_chain.cdl")


def refused(read, path, key, reason):
    prefix = f"{path}: {key}: " if key else f"{path}: "
    with pytest.raises(SideFileError, match=re.escape(prefix)) as error:
        read(path)
    assert reason in str(error.value)


# HLIB CELLS
CELLS = sorted(path.name for path in (REPO / "cells").iterdir() if path.is_dir())


@pytest.mark.parametrize("cell", CELLS)
def test_committed_side_file(cell):
    folder = REPO / "cells" / cell
    side = sidefile.read_cell(folder / f"{cell}.guard.toml", cdl.read(folder / f"{cell}.cdl"), cell)
    assert (side.cell, side.rings) == (cell, {"ptap1": "VSS", "ntap1": "VDD"})


# CELL SIDE FILES
def test_groups(triple):
    side = sidefile.read_cell(CASES / "sidefile_triple.guard.toml", triple, "TRIPLE")
    assert side.groups == (Group("pairs", "triplicated", (("N1", "N2"), ("N3", "N4"), ("N5", "Q"))),
                           Group("first", "redundant", (("n1",), ("n3",))))


@pytest.mark.parametrize("text, key, reason", [
    ("", "", "holds no settings"),
    ("# no settings\n", "", "holds no settings"),
    ("[rings\nptap1 = ", "", "cannot be read as TOML"),
    (PAIRS, "rings", "missing"),
    ('[rings]\nntap1 = "VDD"\n', "rings.ptap1", "missing"),
    ('[rings]\nptap1 = "VSS"\n', "rings.ntap1", "missing"),
    (RINGS + '[[group]]\nkind = "redundant"\ncopies = [["N1"], ["N3"]]\n', "group[0].name", "missing"),
    (RINGS + '[[group]]\nname = "pair"\ncopies = [["N1"], ["N3"]]\n', "group[0].kind", "missing"),
    (RINGS + '[[group]]\nname = "pair"\nkind = "redundant"\n', "group[0].copies", "missing"),
    (RINGS + "[wells]\n", "wells", "unknown key"),
    (RINGS + 'pwell = "VSS"\n', "rings.pwell", "unknown key"),
    (RINGS + PAIRS + "spacing = 2.0\n", "group[0].spacing", "unknown key"),
    ('rings = "VSS"\n', "rings", "must be a table"),
    ('[rings]\nptap1 = 0\nntap1 = "VDD"\n', "rings.ptap1", "must be a non-empty string"),
    (RINGS + "[group]\nname = \"pairs\"\n", "group", "must be an array of tables"),
    (RINGS + '[[group]]\nname = 3\nkind = "redundant"\ncopies = [["N1"], ["N3"]]\n', "group[0].name",
     "must be a non-empty string"),
    (RINGS + group('"N1"'), "group[0].copies", "must be a list of lists"),
    (RINGS + group('[["N1"], [3], ["N5"]]'), "group[0].copies[1]", "must be a non-empty string"),
    (RINGS + group('[["N1"], ["N3"]]', kind="paired"), "group[0].kind", "neither redundant nor triplicated"),
    ('[rings]\nptap1 = "N1"\nntap1 = "VDD"\n', "rings.ptap1", "N1 is not a port of TRIPLE"),
    ('[rings]\nptap1 = "VSS"\nntap1 = "VPWR"\n', "rings.ntap1", "VPWR is not a port of TRIPLE"),
    (RINGS + group('[["N1"], ["N3"], ["n9"]]'), "group[0].copies[2]", "n9 is not a net of TRIPLE"),
    (RINGS + group('[["N1", "N2"], ["N3", "n2"], ["N5"]]'), "group[0].copies[1]", "n2 is also in copy 0"),
    (RINGS + group('[["N1", "n1"], ["N3"], ["N5"]]'), "group[0].copies[0]", "n1 is named twice"),
    (RINGS + group('[["N1"], ["N3"]]'), "group[0].copies", "a triplicated group needs exactly 3 copies, not 2"),
    (RINGS + group('[["N1"], ["N3"], ["N5"]]', kind="redundant"), "group[0].copies",
     "a redundant group needs exactly 2 copies, not 3"),
    (RINGS + group('[["N1"], [], ["N5"]]'), "group[0].copies[1]", "is empty"),
    (RINGS + PAIRS + group('[["N2"], ["N4"]]', kind="redundant"), "group[1].name", "another group is already named pairs"),
])
def test_bad_cell_side_file(tmp_path, triple, text, key, reason):
    path = tmp_path / "TRIPLE.guard.toml"
    path.write_text(text)
    refused(lambda path: sidefile.read_cell(path, triple, "TRIPLE"), path, key, reason)


def test_missing_side_file(tmp_path, triple):
    refused(lambda path: sidefile.read_cell(path, triple, "TRIPLE"), tmp_path / "TRIPLE.guard.toml", "",
            "no such side file")


def test_cell_not_in_cdl(tmp_path, triple):
    path = tmp_path / "PAIR.guard.toml"
    path.write_text(RINGS)
    refused(lambda path: sidefile.read_cell(path, triple, "PAIR"), path, "", "no .SUBCKT PAIR")


def test_cell_has_no_instances(triple):
    side = sidefile.read_cell(CASES / "sidefile_triple.guard.toml", triple, "TRIPLE")
    with pytest.raises(SideFileError, match="is a cell"):
        side.instances("pairs")


# BLOCK SIDE FILES
def test_block_instances(chain):
    side = sidefile.read_block(CASES / "sidefile_chain.guard.toml", chain, "tmr_chain")
    assert (side.cell, side.rings) == ("tmr_chain", {})
    assert side.instances(side.groups[0]) == (("u_0_a", "u_1_a"), ("u_0_b", "u_1_b"), ("u_0_c", "u_1_c"))


@pytest.mark.parametrize("text, key, reason", [
    (RINGS + group('[["u_*_a"], ["u_*_b"], ["u_*_c"]]'), "rings", "a block takes no rings"),
    (group('[["u_*_a"], ["u_*_b"], ["u_2_*"]]'), "group[0].copies[2]", "u_2_* matches no instance of tmr_chain"),
    (group('[["u_*_a"], ["u_0_*"], ["u_*_c"]]'), "group[0].copies[1]", "instance u_0_a (u_0_*) is also in copy 0"),
    (group('[["u_*_a"], ["u_*_b"], ["u_*_c"]]', kind="redundant"), "group[0].copies",
     "a redundant group needs exactly 2 copies, not 3"),
    (group('[["u_*_a"], ["u_*_b"]]') + "voter = \"u_v\"\n", "group[0].voter", "unknown key"),
    ("[floorplan]\n", "floorplan", "unknown key"),
    ("group = []\n", "group", "needs at least one group"),
])
def test_bad_block_side_file(tmp_path, chain, text, key, reason):
    path = tmp_path / "tmr_chain.guard.toml"
    path.write_text(text)
    refused(lambda path: sidefile.read_block(path, chain, "tmr_chain"), path, key, reason)


# KIT CELLS
def test_default(chain):
    side = sidefile.default(chain, "hinv_x1")
    assert (side.path, side.rings, side.groups) == (None, {"ptap1": "VSS", "ntap1": "VDD"}, ())


def test_default_without_supplies(tmp_path):
    path = tmp_path / "kit.cdl"
    path.write_text(".SUBCKT inv_1 A Y VPWR VGND\nMN0 Y A VGND VGND sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(SideFileError, match=re.escape("inv_1: has no side file and no VSS port")):
        sidefile.default(cdl.read(path), "inv_1")


def test_default_of_lower_case_supplies(tmp_path):
    path = tmp_path / "kit.cdl"
    path.write_text(".SUBCKT io_inv i nq vdd vss\nMN0 nq i vss sub! sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    side = sidefile.default(cdl.read(path), "io_inv")
    assert (side.path, side.rings, side.groups) == (None, {"ptap1": "vss", "ntap1": "vdd"}, ())


IO_CDL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"


def test_default_of_a_kit_io_cell():
    side = sidefile.default(cdl.read(IO_CDL), "sg13g2_io_inv_x1")
    assert side.rings == {"ptap1": "vss", "ntap1": "vdd"}


def test_default_of_a_kit_clamp_fails():
    with pytest.raises(SideFileError) as error:
        sidefile.default(cdl.read(IO_CDL), "sg13g2_Clamp_N15N15D")
    assert str(error.value) == (f"sg13g2_Clamp_N15N15D: has no side file and no VSS port, in any case, in {IO_CDL} "
                                "for its ptap1 ring (its ports: gate iovss pad)")


def test_default_with_supplies_that_differ_in_case(tmp_path):
    path = tmp_path / "kit.cdl"
    path.write_text(".SUBCKT two A VDD VSS vss\nMN0 A A VSS vss sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    with pytest.raises(SideFileError, match=re.escape("its ports VSS and vss differ only in case")):
        sidefile.default(cdl.read(path), "two")


# GENERATOR'S LIST OF GROUPS
LIST = '[[group]]\nname = "stage_1"\nkind = "redundant"\ncopies = [["u_a", "v_a"], ["u_b"]]\n'


def test_list_of_groups(tmp_path):
    path = tmp_path / "groups.toml"
    path.write_text(LIST)
    assert sidefile.read_list(path) == {"stage_1": ("redundant", (("u_a", "v_a"), ("u_b",)))}


@pytest.mark.parametrize("text, key, reason", [
    ("", "", "holds no settings"),
    ("group = []\n", "group", "the list names no group"),
    ('[[group]]\nname = "s"\nkind = "redundant"\ncopies = [["u_a"]]\n', "group[0].copies", "exactly 2 copies"),
    ('[[group]]\nname = "s"\nkind = "redundant"\ncopies = [["u_*"], ["v"]]\n', "group[0].copies[0]", "is a pattern"),
    (LIST + 'extra = 1\n', "group[0].extra", "unknown key"),
])
def test_bad_list_of_groups(tmp_path, text, key, reason):
    path = tmp_path / "groups.toml"
    path.write_text(text)
    refused(sidefile.read_list, path, key, reason)


def test_differences_in_both_orders():
    listed = {"s1": ("triplicated", (("a1", "a2"), ("b1",), ("c1",))), "s2": ("redundant", (("x",), ("y",)))}
    same = {"s1": ("triplicated", (("b1",), ("A2", "a1"), ("c1",))), "s2": ("redundant", (("y",), ("x",)))}
    assert sidefile.differences(same, listed) == []
    fewer = {"s1": ("triplicated", (("a1",), ("b1",), ("c1",)))}
    found = sidefile.differences(fewer, listed)
    assert len(found) == 2 and "s2 is in the list and was not checked" in found
    assert sidefile.differences(listed, fewer)[-1] == "s2 was checked and is not in the list"
