import re

import pytest

from pulse_warden import cdl
from pulse_warden.cdl import CdlError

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
    (INV + ".SUBCKT TOP A Y VDD VSS\nX0 A Y VDD VSS BUF\n.ENDS\n", "no .SUBCKT BUF"),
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
