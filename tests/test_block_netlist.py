import re
import subprocess
import sys
from pathlib import Path

import pytest

from pulse_warden.block import netlist
from pulse_warden.block.netlist import NetlistError

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "block"
LIST = CASES / "tmr_chain.toml"
DEF = CASES / "tmr_chain.def"
TEXT = DEF.read_text()
MATCH = ("tmr_chain: tmr_chain.def matches the generator's list: 10 instances, 11 nets (1 under a non-default rule), 2 ports, 2 supplies "
         "(9 TAP and FILL cells placed by the flow)")


def edited(text, changes):
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def written(tmp_path, source, changes, name):
    path = tmp_path / name
    path.write_text(edited(source.read_text(), changes))
    return path


def refused(read, path, reason):
    with pytest.raises(NetlistError, match=re.escape(f"{path}: ")) as error:
        read(path)
    assert reason in str(error.value)


# UNCHANGED BLOCK
def test_unchanged_def_matches():
    listing = netlist.read_list(LIST)
    design = netlist.read_def(DEF)
    assert netlist.compare(listing, design) == []
    assert design.nets["v_1[0]"] == frozenset({"u_out_vote A", "u_1_vote_a X"})
    assert design.supplies() == {"VDD", "VSS"}
    assert netlist.summary(listing, design) == MATCH


# EQUIVALENT FORMS
GROUND_IN_NETS = TEXT[:TEXT.index("    - VSS ( PIN VSS )")] + TEXT[TEXT.index("END SPECIALNETS"):]


@pytest.mark.parametrize("text", [
    edited(GROUND_IN_NETS, [("SPECIALNETS 2 ;", "SPECIALNETS 1 ;"), ("NETS 11 ;", "NETS 12 ;"),
                            ("END NETS", "    - VSS ( PIN VSS ) + USE GROUND ;\nEND NETS")]),
    edited(TEXT, [("PINS 4 ;", "PROPERTYDEFINITIONS\n    COMPONENTPIN text STRING ;\n"
                              "END PROPERTYDEFINITIONS\nPINS 4 ;")]),
    edited(TEXT, [("( u_1_buf_a A )", "( u_1_buf_a A + SYNTHESIZED )")]),
    "# hand edit\n" + edited(TEXT, [("DESIGN tmr_chain ;", "DESIGN tmr_chain ; # block")]),
], ids=["ground_in_nets", "property_definitions", "synthesized", "comments"])
def test_equivalent_def_matches(tmp_path, text):
    path = tmp_path / "6_final.def"
    path.write_text(text)
    assert netlist.compare(netlist.read_list(LIST), netlist.read_def(path)) == []


# CHANGES BY THE FLOW
ADDED_BUFFER = [
    ("COMPONENTS 19 ;", "COMPONENTS 20 ;"),
    ("    - u_1_buf_c HBUF_X2", "    - u_hold_1 HBUF_X2 + PLACED ( 26880 5040 ) N ;\n    - u_1_buf_c HBUF_X2"),
    ("NETS 11 ;", "NETS 12 ;"),
    ("- x_1_a ( u_1_vote_c A ) ( u_1_vote_b A ) ( u_1_vote_a A ) ( u_1_buf_a X )",
     "- x_1_a ( u_hold_1 A ) ( u_1_buf_a X )"),
    ("END NETS",
     "    - x_1_a_hold ( u_1_vote_c A ) ( u_1_vote_b A ) ( u_1_vote_a A ) ( u_hold_1 X ) + USE SIGNAL ;\nEND NETS"),
]
REMOVED_BUFFER = [
    ("COMPONENTS 19 ;", "COMPONENTS 18 ;"),
    ("    - u_1_buf_c HBUF_X2 + PLACED ( 15840 5040 ) N ;\n", ""),
    ("- n_1_c ( u_1_buf_c A ) ", "- n_1_c "),
    (" ( u_1_buf_c X )", ""),
]
OTHER_GROUND = [("- VSS ( PIN VSS )", "- VSSA ( PIN VSS )"), ("+ NET VSS +", "+ NET VSSA +")]


@pytest.mark.parametrize("changes, expected", [
    ([("- n_1_a (", "- n_1_a_1 (")], ["net n_1_a is named n_1_a_1 in the DEF"]),
    (ADDED_BUFFER, ["instance u_hold_1 (HBUF_X2) is in the DEF but not in the list",
                    "signal net x_1_a_hold is in the DEF but not in the list",
                    "net x_1_a has the extra connection u_hold_1 A",
                    "net x_1_a lacks the connection u_1_vote_a A",
                    "net x_1_a lacks the connection u_1_vote_b A",
                    "net x_1_a lacks the connection u_1_vote_c A"]),
    (REMOVED_BUFFER, ["instance u_1_buf_c (HBUF_X2) is missing from the DEF",
                      "net n_1_c lacks the connection u_1_buf_c A",
                      "net x_1_c lacks the connection u_1_buf_c X"]),
    ([("- u_1_buf_b HBUF_X2", "- u_1_buf_b HINV_X1")],
     ["instance u_1_buf_b is HBUF_X2 in the list but HINV_X1 in the DEF"]),
    ([("- n_1_b (", "- n_1_b ( TAP_TAPCELL_ROW_0_1 VDD ) (")],
     ["TAP instance TAP_TAPCELL_ROW_0_1 is on signal net n_1_b",
      "net n_1_b has the extra connection TAP_TAPCELL_ROW_0_1 VDD"]),
    ([("- x_1_a (", "- x_1_a ( u_1_vote_c B ) (")], ["net x_1_a has the extra connection u_1_vote_c B"]),
    ([("+ NET dout + DIRECTION OUTPUT", "+ NET dout + DIRECTION INPUT")],
     ["port dout is an input in the DEF but an output in the list"]),
    ([("DESIGN tmr_chain ;", "DESIGN tmr_chain_2 ;")], ["the DEF is of design tmr_chain_2, the list of tmr_chain"]),
    (OTHER_GROUND, ["supply net VSSA is not one of the list's supplies (VDD, VSS)",
                    "supply VSS is in neither SPECIALNETS nor NETS"]),
    ([("( u_1_buf_a X ) + USE SIGNAL + NONDEFAULTRULE sep", "( u_1_buf_a X ) + USE SIGNAL")],
     ["net x_1_a carries no non-default rule in the DEF but the rule sep in the list"]),
    ([("- n_1_a ( u_1_buf_a A ) ( u_1_inv_a Y ) + USE SIGNAL", "- n_1_a ( u_1_buf_a A ) ( u_1_inv_a Y ) + USE SIGNAL "
      "+ NONDEFAULTRULE sep")],
     ["net n_1_a carries the rule sep in the DEF but none in the list"]),
], ids=["renamed_net", "added_buffer", "removed_buffer", "other_master", "tap_on_signal", "extra_connection",
        "port_direction", "design_name", "other_ground", "rule_dropped", "rule_added"])
def test_change_is_found(tmp_path, changes, expected):
    design = netlist.read_def(written(tmp_path, DEF, changes, "6_final.def"))
    assert netlist.compare(netlist.read_list(LIST), design) == expected


# UNREADABLE DEF
@pytest.mark.parametrize("text, reason", [
    (TEXT[:TEXT.index("- x_1_b") + 40], "NETS (line 86) has no END NETS, and the file ends inside a statement"),
    (TEXT[:TEXT.index("END NETS")], "NETS (line 86) has no END NETS"),
    (TEXT[:TEXT.index("END DESIGN")], "no END DESIGN"),
    (edited(TEXT, [("END COMPONENTS\n", "")]), "COMPONENTS (line 29) has no END COMPONENTS before line 49"),
    (edited(TEXT, [("END PINS\n", "")]), "PINS (line 50) has no END PINS before line 67"),
    (edited(TEXT, [("END SPECIALNETS\n", "")]), "SPECIALNETS (line 68) has no END SPECIALNETS before line 85"),
    (edited(TEXT, [("END NETS\n", "")]), "NETS (line 86) has no END NETS before line 130"),
    (edited(TEXT, [("COMPONENTS 19 ;", "COMPONENTS 20 ;")]),
     "line 29: the COMPONENTS header announces 20 entries, but the section holds 19"),
    (edited(TEXT, [("NETS 11 ;", "NETS 10 ;")]),
     "line 86: the NETS header announces 10 entries, but the section holds 11"),
    (edited(TEXT, [("ROW ROW_1", "ROWS ROW_1")]), "line 8: cannot parse ROWS ROW_1"),
    (edited(TEXT, [("( u_1_buf_a A )", "( u_1_buf_a )")]), "cannot parse a connection of net n_1_a"),
    (edited(TEXT, [("- u_1_inv_b HINV_X1 +", "- u_1_inv_b +")]), "cannot parse this component"),
    (edited(TEXT, [("- din + NET din +", "- din +")]), "pin din has no + NET"),
    (edited(TEXT, [("( u_1_buf_b A )", "( u_9_buf_b A )")]),
     "net n_1_b connects u_9_buf_b, which is not in COMPONENTS"),
], ids=["inside_net", "before_end_nets", "before_end_design", "end_components", "end_pins", "end_specialnets",
        "end_nets", "count_above", "count_below", "statement", "connection", "component", "pin", "unknown_instance"])
def test_unreadable_def_fails(tmp_path, text, reason):
    path = tmp_path / "6_final.def"
    path.write_text(text)
    refused(netlist.read_def, path, reason)


def test_missing_def_fails(tmp_path):
    refused(netlist.read_def, tmp_path / "6_final.def", "no such DEF file")


# GARBLED LIST
@pytest.mark.parametrize("changes, reason", [
    ([('design = "tmr_chain"', 'design = "tmr_chain')], "cannot be read as TOML"),
    ([('design = "tmr_chain"\n', "")], "design: missing"),
    ([('design = "tmr_chain"', 'design = "tmr_chain"\nversion = 1')], "version: unknown key"),
    ([('physical = ["TAP", "FILL"]', 'physical = "TAP"')], "physical: must be a list of names"),
    ([('dout = "output"', 'dout = "outbound"')], "ports.dout: 'outbound' is none of input, output"),
    ([('"u_1_inv_a Y", "u_1_buf_a A"', '"u_1_inv_a Y", "u_1_bufa A"')],
     "nets.n_1_a: 'u_1_bufa A' names instance u_1_bufa, which is not in [instances]"),
    ([('"u_1_inv_a Y", "u_1_buf_a A"', '"u_1_inv_a Y A", "u_1_buf_a A"')],
     "nets.n_1_a: 'u_1_inv_a Y A' is not two words"),
    ([('"u_1_inv_a Y", "u_1_buf_a A"', '"u_1_inv_a Y", "u_1_buf_a A", "u_1_buf_a  A"')],
     "nets.n_1_a: u_1_buf_a A is named twice"),
    ([('"u_1_inv_b Y", "u_1_buf_b A"', '"u_1_inv_b Y", "u_1_buf_b A", "u_1_buf_a A"')],
     "nets.n_1_b: u_1_buf_a A is also on net n_1_a"),
    ([('sep = ["x_1_a"]', 'sep = ["x_9_a"]')], "rules.sep: x_9_a is not in [nets]"),
    ([('sep = ["x_1_a"]', 'sep = ["x_1_a"]\nwide = ["x_1_a"]')], "rules.wide: x_1_a already has the rule sep"),
], ids=["toml", "missing_key", "unknown_key", "type", "direction", "unknown_instance", "three_words",
        "twice", "two_nets", "rule_unknown_net", "rule_twice"])
def test_garbled_list_fails(tmp_path, changes, reason):
    refused(netlist.read_list, written(tmp_path, LIST, changes, "tmr_chain.toml"), reason)


def test_missing_list_fails(tmp_path):
    refused(netlist.read_list, tmp_path / "tmr_chain.toml", "no such list file")


# COMMAND LINE
def test_command_line_passes():
    command = [sys.executable, "-m", "pulse_warden.block.netlist", "--list", str(LIST), "--def", str(DEF)]
    result = subprocess.run(command, capture_output=True, text=True, check=False, cwd=REPO)
    assert (result.returncode, result.stdout, result.stderr) == (0, MATCH + "\n", "")


def test_command_line_difference(tmp_path, capsys):
    path = written(tmp_path, DEF, [("- u_1_buf_b HBUF_X2", "- u_1_buf_b HINV_X1")], "6_final.def")
    assert netlist.main(["--list", str(LIST), "--def", str(path)]) == 1
    assert capsys.readouterr().out == "instance u_1_buf_b is HBUF_X2 in the list but HINV_X1 in the DEF\n"


@pytest.mark.parametrize("list_text, def_name, reason", [
    (None, "absent.def", "absent.def: no such DEF file"),
    ("", DEF.name, "tmr_chain.toml: design: missing"),
    ("design = ", DEF.name, "tmr_chain.toml: cannot be read as TOML"),
], ids=["missing_def", "empty_list", "garbled_list"])
def test_command_line_unreadable(tmp_path, capsys, list_text, def_name, reason):
    listing = LIST
    if list_text is not None:
        listing = tmp_path / "tmr_chain.toml"
        listing.write_text(list_text)
    assert netlist.main(["--list", str(listing), "--def", str(CASES / def_name)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: ") and reason in output.err
