import json
import os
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
WRITER = CASES / "write_odbs.py"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LEFS = [FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef", REPO / "lef" / "hlib_site.lef",
        *sorted(path for path in (REPO / "lef").glob("*.lef") if path.name != "hlib_site.lef")]
MATCH = ("tmr_chain: tmr_chain.odb matches the generator's list: 10 instances, 11 nets (1 under a non-default rule), "
         "2 ports, 2 supplies (9 TAP and FILL cells placed by the flow)")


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


TEXT = DEF.read_text()


# CASES
GROUND_IN_NETS = TEXT[:TEXT.index("    - VSS ( PIN VSS )")] + TEXT[TEXT.index("END SPECIALNETS"):]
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
# An ODB holds a pin on one net only, so the extra connection is taken from another net
MOVED_PIN = [("- x_1_a (", "- x_1_a ( u_1_vote_c B ) ("), ("- x_1_b ( u_1_vote_c B ) (", "- x_1_b (")]
OTHER_GROUND = [("- VSS ( PIN VSS )", "- VSSA ( PIN VSS )"), ("+ NET VSS +", "+ NET VSSA +")]

CHANGES = {
    "renamed_net": ([("- n_1_a (", "- n_1_a_1 (")], ["net n_1_a is named n_1_a_1 in the ODB"]),
    "added_buffer": (ADDED_BUFFER, ["instance u_hold_1 (HBUF_X2) is in the ODB but not in the list",
                                    "signal net x_1_a_hold is in the ODB but not in the list",
                                    "net x_1_a has the extra connection u_hold_1 A",
                                    "net x_1_a lacks the connection u_1_vote_a A",
                                    "net x_1_a lacks the connection u_1_vote_b A",
                                    "net x_1_a lacks the connection u_1_vote_c A"]),
    "removed_buffer": (REMOVED_BUFFER, ["instance u_1_buf_c (HBUF_X2) is missing from the ODB",
                                        "net n_1_c lacks the connection u_1_buf_c A",
                                        "net x_1_c lacks the connection u_1_buf_c X"]),
    "other_master": ([("- u_1_buf_b HBUF_X2", "- u_1_buf_b HMAJ3_X1")],
                     ["instance u_1_buf_b is HBUF_X2 in the list but HMAJ3_X1 in the ODB"]),
    "tap_on_signal": ([("- n_1_b (", "- n_1_b ( TAP_TAPCELL_ROW_0_1 VDD ) (")],
                      ["TAP instance TAP_TAPCELL_ROW_0_1 is on signal net n_1_b",
                       "net n_1_b has the extra connection TAP_TAPCELL_ROW_0_1 VDD"]),
    "extra_connection": (MOVED_PIN, ["net x_1_a has the extra connection u_1_vote_c B",
                                     "net x_1_b lacks the connection u_1_vote_c B"]),
    "port_direction": ([("+ NET dout + DIRECTION OUTPUT", "+ NET dout + DIRECTION INPUT")],
                       ["port dout is an input in the ODB but an output in the list"]),
    "design_name": ([("DESIGN tmr_chain ;", "DESIGN tmr_chain_2 ;")],
                    ["the ODB is of design tmr_chain_2, the list of tmr_chain"]),
    "other_ground": (OTHER_GROUND, ["supply net VSSA is not one of the list's supplies (VDD, VSS)",
                                    "supply VSS is not a net of the ODB"]),
    "rule_dropped": ([("( u_1_buf_a X ) + USE SIGNAL + NONDEFAULTRULE sep", "( u_1_buf_a X ) + USE SIGNAL")],
                     ["net x_1_a carries no non-default rule in the ODB but the rule sep in the list"]),
    "rule_added": ([("- n_1_a ( u_1_buf_a A ) ( u_1_inv_a Y ) + USE SIGNAL",
                     "- n_1_a ( u_1_buf_a A ) ( u_1_inv_a Y ) + USE SIGNAL + NONDEFAULTRULE sep")],
                   ["net n_1_a carries the rule sep in the ODB but none in the list"]),
}

SOURCES = {
    "tmr_chain": TEXT,
    "ground_in_nets": edited(GROUND_IN_NETS, [("SPECIALNETS 2 ;", "SPECIALNETS 1 ;"), ("NETS 11 ;", "NETS 12 ;"),
                                              ("END NETS", "    - VSS ( PIN VSS ) + USE GROUND ;\nEND NETS")]),
    "no_block": None,
    **{name: edited(TEXT, changes) for name, (changes, _) in CHANGES.items()},
}


# ODB FILES
@pytest.fixture(scope="module")
def odbs(tmp_path_factory):
    """Every case written as an ODB by one openroad process."""
    folder = tmp_path_factory.mktemp("odb")
    cases = []
    for name, text in SOURCES.items():
        source = ""
        if text is not None:
            source = folder / f"{name}.def"
            source.write_text(text)
        cases.append([str(source), str(folder / f"{name}.odb")])
    job = folder / "job.json"
    job.write_text(json.dumps({"lefs": [str(path) for path in LEFS], "cases": cases}))

    command = ["openroad", "-python", "-exit", "-no_init", "-no_splash", str(WRITER), str(job)]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300,
                            check=False)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return {name: folder / f"{name}.odb" for name in SOURCES}


@pytest.fixture(scope="module")
def designs(odbs):
    """Every readable case, read by one openroad process."""
    names = [name for name in odbs if name != "no_block"]
    return dict(zip(names, netlist.read_odbs([odbs[name] for name in names])))


# UNCHANGED BLOCK
def test_unchanged_odb_matches(designs):
    listing = netlist.read_list(LIST)
    design = designs["tmr_chain"]
    assert netlist.compare(listing, design) == []
    assert design.nets["v_1[0]"] == frozenset({"u_out_vote A", "u_1_vote_a X"})
    assert design.supplies() == {"VDD", "VSS"}
    assert netlist.summary(listing, design) == MATCH


def test_def_reads_as_its_odb(designs, tmp_path):
    """The DEF read over the LEF gives the design of its ODB, with the units and routing layers."""
    design, units, layers = netlist.read_def(DEF, LEFS)
    odb_design = designs["tmr_chain"]
    assert design.kind == "DEF" and odb_design.kind == "ODB"
    assert (design.name, design.components, design.pins, design.nets, design.rules) == \
        (odb_design.name, odb_design.components, odb_design.pins, odb_design.nets, odb_design.rules)
    assert units == 1000 and layers[:2] == ("Metal1", "Metal2") and layers[-1] == "TopMetal2"

    path = tmp_path / "renamed.def"
    path.write_text(edited(TEXT, CHANGES["renamed_net"][0]))
    renamed, _, _ = netlist.read_def(path, LEFS)
    assert netlist.compare(netlist.read_list(LIST), renamed) == ["net n_1_a is named n_1_a_1 in the DEF"]


def test_ground_in_nets_matches(designs):
    design = designs["ground_in_nets"]
    assert "VSS" not in design.special_nets and design.uses["VSS"] == "GROUND"
    assert netlist.compare(netlist.read_list(LIST), design) == []


# CHANGES BY THE FLOW
@pytest.mark.parametrize("name", CHANGES)
def test_change_is_found(designs, name):
    assert netlist.compare(netlist.read_list(LIST), designs[name]) == CHANGES[name][1]


# UNREADABLE ODB
def test_missing_odb_fails(tmp_path):
    refused(netlist.read_odb, tmp_path / "6_final.odb", "no such ODB file")


@pytest.mark.parametrize("keep", [0.5, -1], ids=["half", "last_byte"])
def test_truncated_odb_fails(odbs, tmp_path, keep):
    data = odbs["tmr_chain"].read_bytes()
    path = tmp_path / "6_final.odb"
    path.write_bytes(data[:int(len(data) * keep)] if keep > 0 else data[:keep])
    refused(netlist.read_odb, path, "openroad failed to read it (signal 6): odb file")


@pytest.mark.parametrize("data", [b"", DEF.read_bytes()], ids=["empty", "def"])
def test_other_file_fails(tmp_path, data):
    path = tmp_path / "6_final.odb"
    path.write_bytes(data)
    refused(netlist.read_odb, path, "openroad failed to read it (signal 6)")


def test_odb_without_block_fails(odbs):
    refused(netlist.read_odb, odbs["no_block"], "the ODB holds no block")


def test_failed_file_of_several_is_named(odbs, tmp_path):
    path = tmp_path / "6_final.odb"
    path.write_bytes(b"not an odb")
    with pytest.raises(NetlistError, match=re.escape(f"{path}: openroad failed to read it")):
        netlist.read_odbs([odbs["tmr_chain"], path, odbs["renamed_net"]])


# OPENROAD ITSELF
def test_openroad_not_on_path(odbs, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    refused(netlist.read_odb, odbs["tmr_chain"], "cannot be read, because openroad is not on PATH")


RECORD = {
    "block": "tmr_chain",
    "instances": {"u_1_inv_a": "HINV_X1", "u_1_buf_a": "HBUF_X2"},
    "ports": {"din": {"net": "din", "direction": "INPUT", "use": "SIGNAL", "special": False},
              "VSS": {"net": "VSS", "direction": "INOUT", "use": "GROUND", "special": True}},
    "nets": {"din": {"connections": [["PIN", "din"], ["u_1_inv_a", "A"]], "use": "SIGNAL", "special": False,
                     "rule": None},
             "n_1_a": {"connections": [["u_1_inv_a", "Y"], ["u_1_buf_a", "A"]], "use": "SIGNAL", "special": False,
                       "rule": "sep"},
             "VSS": {"connections": [["PIN", "VSS"]], "use": "GROUND", "special": True, "rule": None}},
}


def fake_openroad(folder, output, code=0, delay=0):
    """An openroad on PATH that prints output, with @PATH@ for the ODB it is given, and exits with code."""
    folder.mkdir()
    script = folder / "openroad"
    script.write_text(f"#!{sys.executable}\nimport sys, time\ntime.sleep({delay})\n"
                      f"sys.stdout.write({output!r}.replace('@PATH@', sys.argv[-1]))\nsys.exit({code})\n")
    script.chmod(0o755)
    return str(folder)


def record_line(**changes):
    record = {"path": "@PATH@", **json.loads(json.dumps(RECORD))}
    record.update(changes)
    return netlist.TAG + json.dumps(record) + "\n"


def test_fake_openroad_record_is_read(odbs, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_openroad(tmp_path / "bin", "[INFO ODB-0001] a message\n" + record_line()))
    design = netlist.read_odb(odbs["tmr_chain"])
    assert design.components == {"u_1_inv_a": "HINV_X1", "u_1_buf_a": "HBUF_X2"}
    assert design.nets["n_1_a"] == frozenset({"u_1_inv_a Y", "u_1_buf_a A"})
    assert design.rules == {"n_1_a": "sep"} and design.supplies() == {"VSS"}
    assert design.signal_ports() == {"din": netlist.Pin("din", "input", "SIGNAL", False)}


NETS = RECORD["nets"]


@pytest.mark.parametrize("output, code, reason", [
    ("[ERROR ODB-0421] DEF parser returns an error!\n", 1, "openroad failed to read it (exit 1): [ERROR ODB-0421]"),
    (record_line(), 3, "openroad failed to read it (exit 3)"),
    ("", 0, "openroad printed no record for it"),
    (record_line() + record_line(), 0, "openroad printed 2 records for 1 files"),
    (record_line()[:-30] + "\n", 0, "openroad printed a garbled record"),
    (record_line(path="/elsewhere/6_final.odb"), 0, "record is garbled: it is of '/elsewhere/6_final.odb'"),
    (record_line(instances=["u_1_inv_a"]), 0, "record is garbled: the instances is ['u_1_inv_a']"),
    (record_line(instances={"u_1_inv_a": ""}), 0, "record is garbled: the master of u_1_inv_a is ''"),
    (record_line(nets={**NETS, "din": {"connections": [["u_1_inv_a"]], "use": "SIGNAL", "special": False,
                                       "rule": None}}), 0, "net din has the connection ['u_1_inv_a']"),
    (record_line(nets={**NETS, "din": {"connections": [], "use": "SIGNAL", "special": "no", "rule": None}}), 0,
     "the special flag of net din is 'no'"),
    (record_line(nets={**NETS, "din": {"connections": [], "use": "SIGNAL", "special": False}}), 0,
     "net din has the keys connections, special, use, not connections, use, special, rule"),
    (record_line(ports={"din": {"net": "din", "direction": "SIDEWAYS", "use": "SIGNAL", "special": False}}), 0,
     "port din has the direction 'SIDEWAYS'"),
    (record_line(ports={"din": {"net": "dinn", "direction": "INPUT", "use": "SIGNAL", "special": False}}), 0,
     "port din names net dinn, which the record does not hold"),
    (record_line(nets={**NETS, "v\\[0\\]": NETS["din"], "v[0]": NETS["din"]}), 0,
     "the nets v\\[0\\] and v[0] are both v[0] without escapes"),
    (record_line(nets=None), 0, "record is garbled: the nets is None"),
    (record_line()[:-2] + ', "die": []}\n', 0, "the record has the keys block, die, instances, nets, path, ports"),
], ids=["error_exit", "record_then_exit", "no_record", "two_records", "cut_record", "other_path", "instances_type",
        "empty_master", "connection", "special_type", "net_keys", "direction", "port_net", "escapes", "null",
        "record_keys"])
def test_unexpected_output_fails(odbs, tmp_path, monkeypatch, output, code, reason):
    monkeypatch.setenv("PATH", fake_openroad(tmp_path / "bin", output, code))
    refused(netlist.read_odb, odbs["tmr_chain"], reason)


def test_openroad_time_out_fails(odbs, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_openroad(tmp_path / "bin", record_line(), delay=3))
    monkeypatch.setattr(netlist, "TIMEOUT", 1)
    refused(netlist.read_odb, odbs["tmr_chain"], "openroad did not finish reading within 1 s")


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
def test_command_line_passes(odbs):
    command = [sys.executable, "-m", "pulse_warden.block.netlist", "--list", str(LIST), "--odb", str(odbs["tmr_chain"])]
    result = subprocess.run(command, capture_output=True, text=True, check=False, cwd=REPO)
    assert (result.returncode, result.stdout, result.stderr) == (0, MATCH + "\n", "")


def test_command_line_difference(odbs, capsys):
    assert netlist.main(["--list", str(LIST), "--odb", str(odbs["other_master"])]) == 1
    assert capsys.readouterr().out == "instance u_1_buf_b is HBUF_X2 in the list but HMAJ3_X1 in the ODB\n"


@pytest.mark.parametrize("list_text, odb_name, reason", [
    (None, "absent.odb", "absent.odb: no such ODB file"),
    ("", "tmr_chain.odb", "tmr_chain.toml: design: missing"),
    ("design = ", "tmr_chain.odb", "tmr_chain.toml: cannot be read as TOML"),
], ids=["missing_odb", "empty_list", "garbled_list"])
def test_command_line_unreadable(odbs, tmp_path, capsys, list_text, odb_name, reason):
    listing = LIST
    if list_text is not None:
        listing = tmp_path / "tmr_chain.toml"
        listing.write_text(list_text)
    assert netlist.main(["--list", str(listing), "--odb", str(odbs["tmr_chain"].with_name(odb_name))]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: ") and reason in output.err


# TIE CELLS
TIES = CASES / "ties.toml"


def tie_design(changes=(), added=None, removed=()):
    """The design of ties.toml as an ODB would give it, with instances and connections changed."""
    listing = netlist.read_list(TIES)
    components = {name: master for name, master in listing.instances.items() if name not in removed}
    components.update(added or {})
    nets = {net: set(connections) for net, connections in listing.nets.items()}
    for net, connection, add in changes:
        nets.setdefault(net, set())
        (nets[net].add if add else nets[net].discard)(connection)
    nets = {net: frozenset(connections) for net, connections in nets.items() if connections}
    nets.update({"VDD": frozenset(), "VSS": frozenset()})
    uses = {net: "SIGNAL" for net in nets}
    uses.update({"VDD": "POWER", "VSS": "GROUND"})
    pins = {"din": netlist.Pin("din", "input", "SIGNAL", False), "dout": netlist.Pin("dout", "output", "SIGNAL", False)}
    return listing, netlist.Design(TIES, "ties", components, pins, nets, uses, ("VDD", "VSS"), {})


# The added case is what the flow's tie repair does: a new tie cell for the load, and the old one unloaded.
TIE_CHANGES = {
    "added": (dict(changes=[("hi_a", "u_cfg_a A2", False), ("hi_b", "u_cfg_a A2", True), ("hi_b", "u_tiehi_b HI", True)],
                   added={"u_tiehi_b": "TIEHI"}),
              ["signal net hi_b is in the ODB but not in the list", "net hi_a lacks the connection u_cfg_a A2",
               "tie cell u_tiehi_b (TIEHI) was added by the flow",
               "tie cell u_tiehi_a has a fan-out of 0 in the ODB, 1 in the list"]),
    "removed": (dict(changes=[("lo_a", "u_tielo_a LO", False)], removed=["u_tielo_a"]),
                ["net lo_a lacks the connection u_tielo_a LO", "tie cell u_tielo_a (TIELO) was removed by the flow"]),
    "moved": (dict(changes=[("hi_a", "u_tiehi_a HI", False), ("lo_a", "u_tiehi_a HI", True)]),
              ["net hi_a lacks the connection u_tiehi_a HI", "net lo_a has the extra connection u_tiehi_a HI",
               "tie cell u_tiehi_a drives lo_a in the ODB, hi_a in the list",
               "tie cell u_tielo_a has a fan-out of 2 in the ODB, 1 in the list"]),
    "fanout": (dict(changes=[("hi_a", "u_cfg_a A1", True), ("din", "u_cfg_a A1", False)]),
               ["net din lacks the connection u_cfg_a A1", "net hi_a has the extra connection u_cfg_a A1",
                "tie cell u_tiehi_a has a fan-out of 2 in the ODB, 1 in the list"]),
}


def test_unchanged_ties_match():
    listing, design = tie_design()
    assert netlist.compare(listing, design) == []


@pytest.mark.parametrize("name", TIE_CHANGES)
def test_tie_change_is_found(name):
    changes, expected = TIE_CHANGES[name]
    listing, design = tie_design(**changes)
    assert netlist.compare(listing, design) == expected


def test_tie_master_that_is_also_physical_fails(tmp_path):
    path = written(tmp_path, TIES, [('ties = ["TIEHI", "TIELO"]', 'ties = ["TIEHI", "FILL"]')], "ties.toml")
    refused(netlist.read_list, path, "ties: FILL is also physical")
