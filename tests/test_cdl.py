import os
import re
from pathlib import Path

import pytest

from pulse_warden import cdl
from pulse_warden.cdl import CdlError

REPO = Path(__file__).resolve().parents[1]
NETLISTS = REPO / "tests" / "cases" / "netlists"
IO = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io"

INV = """\
.SUBCKT INV A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=2 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1 m=3
.ENDS
"""


def write(tmp_path, text):
    path = tmp_path / "netlist.cdl"
    path.write_text(text)
    return path


def refused(tmp_path, text, reason):
    path = write(tmp_path, text)
    with pytest.raises(CdlError, match=re.escape(f"{path}: ")) as error:
        cdl.read(path)
    assert reason in str(error.value)


# LINES
def test_continuation_lines(tmp_path):
    netlist = cdl.read(write(tmp_path, """\
.SUBCKT INV A Y
+ VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos
* a comment between the line and its continuation
+ w=0.80u l=0.13u
+ ng=2
.ENDS
"""))
    subckt = netlist.subckt("INV")
    assert subckt.ports == ["A", "Y", "VDD", "VSS"]
    assert subckt.devices[0].params == {"w": "0.80u", "l": "0.13u", "ng": "2"}


def test_nets(tmp_path):
    subckt = cdl.read(write(tmp_path, INV.replace("MN0 Y A VSS", "MN0 Y A mid"))).subckt("inv")
    assert subckt.nets() == ["A", "Y", "VDD", "VSS", "mid"]
    assert subckt.has_net("MID") and subckt.has_port("vdd") and not subckt.has_port("mid")


# PININFO
def test_pininfo(tmp_path):
    subckt = cdl.read(write(tmp_path, INV)).subckt("INV")
    assert subckt.pininfo == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def test_pininfo_over_two_lines(tmp_path):
    text = INV.replace("*.PININFO A:I Y:O VDD:B VSS:B", "*.PININFO A:I Y:O\n*.PININFO VDD:B VSS:B")
    assert list(cdl.read(write(tmp_path, text)).subckt("INV").pininfo) == ["A", "Y", "VDD", "VSS"]


def test_pininfo_without_direction(tmp_path):
    refused(tmp_path, INV.replace("Y:O", "Y:X"), "line 2: PININFO 'Y:X' has no direction I, O or B")


def test_no_pininfo(tmp_path):
    assert cdl.read(write(tmp_path, INV.replace("*.PININFO A:I Y:O VDD:B VSS:B\n", ""))).subckt("INV").pininfo is None


# FINGERS
def test_fingers(tmp_path):
    netlist = cdl.read(write(tmp_path, INV + """\
.SUBCKT PAIR A Y VDD VSS
X0 A mid VDD VSS INV
X1 mid Y VDD VSS inv m=2
.ENDS
.SUBCKT TOP A Y VDD VSS
XP A Y VDD VSS PAIR
MN9 Y A VSS VSS SG13_LV_NMOS w=0.42u l=0.13u
.ENDS
"""))
    assert (netlist.mos_fingers("INV", "nmos"), netlist.mos_fingers("INV", "pmos")) == (2, 3)
    assert (netlist.mos_fingers("PAIR", "nmos"), netlist.mos_fingers("PAIR", "pmos")) == (6, 9)
    assert (netlist.mos_fingers("TOP", "nmos"), netlist.mos_fingers("TOP", "pmos")) == (7, 9)


@pytest.mark.parametrize("text, reason", [
    (INV.replace("sg13_lv_nmos", "nfet_01v8"), "INV/MN0 has the unknown MOS model nfet_01v8"),
    (INV.replace("ng=2", "ng=1.5"), "INV/MN0: ng=1.5 is not a whole number of at least 1"),
    (INV.replace("m=3", "m=0"), "INV/MP0: m=0 is not a whole number of at least 1"),
    (INV + ".SUBCKT TOP A Y VDD VSS\nX0 A Y VDD VSS TOP\n.ENDS\n", "TOP instantiates itself"),
])
def test_bad_fingers(tmp_path, text, reason):
    netlist = cdl.read(write(tmp_path, text))
    with pytest.raises(CdlError, match=re.escape(f"{netlist.path}: ")) as error:
        netlist.mos_fingers(list(netlist.subckts)[-1], "nmos")
    assert reason in str(error.value)


# ERRORS
@pytest.mark.parametrize("text, reason", [
    (INV.replace("MN0 Y A VSS VSS", "MN0 Y A VSS"), "line 3: MOS MN0 needs four nets and a model"),
    (INV.replace("w=1.60u", "w= 1.60u"), "line 3: MN0 has a parameter 'w=' with no name or value"),
    (INV.replace("l=0.13u ng=2", "l=0.13u 2"), "line 3: MN0 has '2' after its parameters"),
    (INV.replace("MN0", "VN0"), "line 3: unknown element VN0"),
    (INV.replace(".ENDS", ".ENDS BUF"), "line 5: .ENDS BUF closes INV"),
    ("+ A Y\n" + INV, "line 1: continuation with nothing before it"),
    (".INCLUDE inv.cdl\n" + INV, "line 1: unknown control line .INCLUDE"),
    (INV + INV, "line 10: INV is defined twice"),
    (INV.replace(".ENDS\n", ""), "INV has no .ENDS"),
    ("* nothing here\n", "no .SUBCKT"),
])
def test_garbled(tmp_path, text, reason):
    refused(tmp_path, text, reason)


def test_missing_file(tmp_path):
    with pytest.raises(CdlError, match=re.escape(f"{tmp_path / 'absent.cdl'}: no such CDL file")):
        cdl.read(tmp_path / "absent.cdl")


def test_missing_subckt(tmp_path):
    netlist = cdl.read(write(tmp_path, INV))
    with pytest.raises(CdlError, match=re.escape(f"{netlist.path}: no .SUBCKT BUF")):
        netlist.subckt("BUF")


# KIT DEVICE CLASSES
def test_kit_device_classes():
    classes = cdl.kit_devices()
    assert {name: classes[name] for name in ("ptap1", "ntap1", "dantenna", "dpantenna", "rppd")} == {
        "ptap1": "tap", "ntap1": "tap", "dantenna": "diode", "dpantenna": "diode", "rppd": "res"}
    assert {name: classes[name] for name in ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos")} == {
        "sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmos"}


def test_kit_classes_need_the_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(CdlError, match="the kit's LVS deck is missing"):
        cdl.kit_devices()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CdlError, match="PDK_ROOT is not set"):
        cdl.kit_devices()


def fake_kit(root, extraction):
    lvs = root / "ihp-sg13g2" / cdl.KIT_LVS
    (lvs / "rule_decks").mkdir(parents=True)
    (lvs / "sg13g2.lvs").write_text("  # %include rule_decks/mos_extraction.lvs\n")
    (lvs / "rule_decks" / "mos_extraction.lvs").write_text(extraction)


@pytest.mark.parametrize("extraction, reason", [
    ("extract_devices(mos4('sg13_lv_nmos'), { 'SD' => nsd_fet, 'G' => ngate_lv })\n", "has no well terminal"),
    ("# extract_devices(mos4('sg13_lv_nmos'), { 'W' => pwell })\n", "name no MOS"),
])
def test_garbled_kit_classes_fail(tmp_path, monkeypatch, extraction, reason):
    fake_kit(tmp_path, extraction)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CdlError, match=reason):
        cdl.kit_devices()


def test_kit_mos_from_the_well_terminal(tmp_path, monkeypatch):
    fake_kit(tmp_path, "extract_devices(mos4('nx'), { 'SD' => nsd_fet, 'W' => pwell })\n"
                       "extract_devices(mos4('px'),\n  { 'W' => nwell_drw, 'SD' => psd_fet })\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cdl.kit_devices() == {"nx": "nmos", "px": "pmos"}


# DIALECTS
@pytest.fixture(scope="module")
def dialects():
    return cdl.read(NETLISTS / "dialects.cdl")


def test_cdl_forms(dialects):
    subckt = dialects.subckt("CDL_FORMS")
    devices = {device.name: device for device in subckt.devices}
    assert (devices["XR0"].nets, devices["XR0"].model) == (["VSS", "sub!"], "ptap1")
    assert (devices["XM1"].nets, devices["XM1"].model) == (["Y", "A", "VDD", "VDD"], "sg13_lv_pmos")
    assert (devices["DD0"].nets, devices["DD0"].model) == (["sub!", "A"], "dantenna")
    assert (devices["RR0"].nets, devices["RR0"].model) == (["A", "n1", "sub!"], "res_rppd")
    assert devices["RR0"].params["b"] == "0"
    assert (dialects.mos_fingers("CDL_FORMS", "nmos"), dialects.mos_fingers("CDL_FORMS", "pmos")) == (3, 4)


def test_spice_forms(dialects):
    subckt = dialects.subckt("SPICE_FORMS")
    devices = {device.name: device for device in subckt.devices}
    assert (devices["XR"].nets, devices["XR"].model) == (["A", "n1", "sub!"], "rppd")
    assert (devices["XDN"].nets, devices["XDN"].model) == (["VSS", "A"], "dantenna")
    assert (dialects.mos_fingers("SPICE_FORMS", "nmos"), dialects.mos_fingers("SPICE_FORMS", "pmos")) == (1, 1)


@pytest.mark.parametrize("line, reason", [
    ("RR1 A n2 5K $SUB=sub! $[res_rppd m=1", "line 2: RR1 has a garbled model tag '$[res_rppd'"),
    ("RR1 A n2 5K $SUB=sub! $[] m=1", "line 2: RR1 has a garbled model tag '$[]'"),
    ("RR1 A n2 5K $[res_rppd]] m=1", "line 2: RR1 has a garbled model tag '$[res_rppd]]'"),
    ("RR1 A n2 5K $[rppd] $[res_rppd] m=1", "line 2: RR1 has two model tags"),
    ("RR1 A n2 5K $SUB= $[res_rppd] m=1", "line 2: RR1 has '$SUB=', which only a resistor takes, with a net"),
    ("MN1 Y A VSS VSS sg13_lv_nmos $SUB=sub! w=1u", "line 2: MN1 has '$SUB=sub!', which only a resistor takes"),
    ("XR2 VSS sub! / ptap1 ntap1 w=1u", "line 2: XR2 needs exactly one model name after its '/'"),
    ("XR2 VSS sub! / / ptap1 w=1u", "line 2: XR2 has a '/' where no model name follows its nets"),
    ("XR2 VSS sub! w=1u / ptap1", "line 2: XR2 has a '/' where no model name follows its nets"),
    ("MN1 Y A VSS VSS / sg13_lv_nmos w=1u", "line 2: MN1 has a '/' where no model name follows its nets"),
    ("XM2 Y A VSS sg13_lv_nmos w=1u", "line 2: MOS XM2 needs four nets"),
])
def test_garbled_dialect(tmp_path, line, reason):
    refused(tmp_path, f".SUBCKT CELL A Y VDD VSS\n{line}\n.ENDS\n", reason)


# SEVERAL FILES
MASTERS = [REPO / "cells" / cell / f"{cell}.cdl" for cell in ("HINV_X1", "HNAND2_X1")]


def fingers(paths, cell):
    netlist = cdl.read(paths)
    return netlist.mos_fingers(cell, "nmos"), netlist.mos_fingers(cell, "pmos")


def test_routed_netlist_with_its_masters():
    inverter, nand = fingers(MASTERS[0], "HINV_X1"), fingers(MASTERS[1], "HNAND2_X1")
    expected = (nand[0] + 2 * inverter[0], nand[1] + 2 * inverter[1])
    assert fingers([NETLISTS / "pair_routed.cdl", *MASTERS], "pair") == expected == (6, 4)
    assert fingers([*MASTERS, NETLISTS / "pair_routed.cdl"], "pair") == expected


def test_routed_netlist_alone_stops_at_its_first_call():
    path = NETLISTS / "pair_routed.cdl"
    with pytest.raises(CdlError) as error:
        cdl.read(path)
    assert str(error.value) == (f"{path}: line 3: Xu1 calls HNAND2_X1, which is neither a subcircuit of {path} "
                                "nor a device of the kit")


def test_unknown_call_in_the_second_file_names_its_line(tmp_path):
    second = tmp_path / "second.cdl"
    second.write_text("* top\n.SUBCKT TOP A Y VDD VSS\nX0 A m VDD VSS INV\nX1 m Y VDD VSS BUF\n.ENDS\n")
    first = write(tmp_path, INV)
    with pytest.raises(CdlError, match=re.escape(f"{second}: line 4: X1 calls BUF, which is neither a subcircuit "
                                                 f"of {first} + {second} nor a device of the kit")):
        cdl.read([first, second])


def test_unknown_call_without_the_kit_fails(tmp_path, monkeypatch):
    path = write(tmp_path, ".SUBCKT TOP A VSS\nXR0 VSS sub! / ptap1 w=1u\n.ENDS\n")
    assert cdl.read(path).subckt("TOP").devices[0].model == "ptap1"
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(CdlError, match="the kit's LVS deck is missing"):
        cdl.read(path)


def test_subcircuit_in_two_files_fails(tmp_path):
    first = write(tmp_path, INV)
    second = tmp_path / "again.cdl"
    second.write_text("* again\n" + INV)
    with pytest.raises(CdlError, match=re.escape(f"{second}: line 6: INV is defined twice, first in {first}")):
        cdl.read([first, second])


def test_missing_second_file(tmp_path):
    with pytest.raises(CdlError, match=re.escape(f"{tmp_path / 'absent.cdl'}: no such CDL file")):
        cdl.read([write(tmp_path, INV), tmp_path / "absent.cdl"])


# THE KIT'S IO NETLISTS
def counted_in_text(path, cell):
    """NMOS and PMOS fingers, taps and diodes of one subcircuit, counted on its lines of text."""
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        words = raw.split()
        if words and words[0].upper() == ".SUBCKT":
            inside = words[1] == cell
        elif inside and words and words[0].upper() == ".ENDS":
            break
        elif inside and words and words[0].startswith("+"):
            lines[-1] += " " + raw[1:]
        elif inside and words and not words[0].startswith("*"):
            lines.append(raw)
    found = {"nmos": 0, "pmos": 0, "tap": 0, "diode": 0}
    for line in lines:
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        for model in words:
            if re.fullmatch(r"sg13_[lh]v_[np]mos", model):
                found[model[-4:]] += int(params.get("ng", 1)) * int(params.get("m", 1))
            elif model in ("ptap1", "ntap1"):
                found["tap"] += 1
            elif model in ("dantenna", "dpantenna"):
                found["diode"] += 1
    return found


def counted_by_reader(netlist, cell):
    found = {kind: netlist.mos_fingers(cell, kind) for kind in ("nmos", "pmos")}
    kinds = [cdl.kit_devices().get(device.model.lower()) for device in netlist.subckt(cell).devices]
    return found | {"tap": kinds.count("tap"), "diode": kinds.count("diode")}


@pytest.mark.parametrize("netlist, cell, expected", [
    ("cdl/sg13g2_io.cdl", "sg13g2_Clamp_N15N15D", {"nmos": 15, "pmos": 0, "tap": 1, "diode": 1}),
    ("cdl/sg13g2_io.cdl", "sg13g2_Clamp_P15N15D", {"nmos": 0, "pmos": 30, "tap": 1, "diode": 1}),
    ("cdl/sg13g2_io.cdl", "sg13g2_LevelUp", {"nmos": 4, "pmos": 4, "tap": 1, "diode": 0}),
    ("spice/sg13g2_io.spi", "sg13g2_Clamp_N15N15D", {"nmos": 15, "pmos": 0, "tap": 0, "diode": 1}),
    ("spice/sg13g2_io.spi", "sg13g2_Clamp_P15N15D", {"nmos": 0, "pmos": 30, "tap": 0, "diode": 1}),
    ("spice/sg13g2_io.spi", "sg13g2_LevelUp", {"nmos": 4, "pmos": 4, "tap": 0, "diode": 0}),
])
def test_io_netlists_of_the_kit(netlist, cell, expected):
    path = IO / netlist
    assert counted_in_text(path, cell) == expected
    assert counted_by_reader(cdl.read(path), cell) == expected


@pytest.mark.parametrize("netlist", ["cdl/sg13g2_io.cdl", "spice/sg13g2_io.spi"])
def test_io_netlists_read_whole(netlist):
    read = cdl.read(IO / netlist)
    for cell in (IO / "doc" / "sg13g2_io.celllist").read_text().split():
        for kind in ("nmos", "pmos"):
            read.mos_fingers(cell, kind)
