import re

import pytest

from pulse_warden import rules
from pulse_warden.rules import RuleTableError

LET_ROW = """
[[rule]]
id = "LET.q"
rule = "charge per micron of track per unit LET"
value = {value}
unit = "pC/um per MeV cm2/mg"
derivation = "let_charge"
inputs = {{ pair_energy_ev = 3.6, density_g_cm3 = 2.42, electron_charge_pc = 1.60e-7 }}
rounding = 0.0001
"""
STATED_ROW = """
[[rule]]
id = "COL.a"
rule = "collinearity margin of three nodes of a triplicated group"
value = 0.5
unit = "um"
reason = "stated"
"""
IDS = {"LET.q", "RING.a", "RING.b", "RING.c", "TAP.a", "CRIT.a", "COL.a", "SEP.a", "QCRIT.pulse"}


def write(tmp_path, text):
    path = tmp_path / "rule_table.toml"
    path.write_text(text)
    return path


def refused(path, reason):
    with pytest.raises(RuleTableError, match=re.escape(str(path))) as error:
        rules.load(path)
    assert reason in str(error.value)


# LET.q
def test_let_charge_unrounded():
    assert round(rules.let_charge(3.6, 2.42, 1.60e-7), 5) == 0.01076


def test_let_charge_recomputed():
    rule = rules.load().rule("LET.q")
    assert abs(rules.recompute(rule) - 0.0108) <= rule.rounding / 2


# The report gives about 1 pC per micron at LET 100, and 1 pC for LET 50 over a 2 um collection depth.
@pytest.mark.parametrize("let, depth_um", [(100, 1.0), (50, 2.0)])
def test_let_charge_report_examples(let, depth_um):
    charge = rules.recompute(rules.load().rule("LET.q")) * let * depth_um
    assert charge == pytest.approx(1.0, rel=0.1)


def test_stale_value(tmp_path):
    refused(write(tmp_path, LET_ROW.format(value=0.0109)), "LET.q: value 0.0109 is stale")


def test_value_inside_half_step(tmp_path):
    assert rules.load(write(tmp_path, LET_ROW.format(value=0.01084))).limit("LET.q") == 0.01084


# BROKEN TABLES
def test_missing_table(tmp_path):
    refused(tmp_path / "rule_table.toml", "no such rule table")


def test_empty_table(tmp_path):
    refused(write(tmp_path, ""), "holds no rules")


def test_garbled_table(tmp_path):
    refused(write(tmp_path, "[[rule]\nid = LET.q\n"), "cannot be read")


@pytest.mark.parametrize("text, reason", [
    (STATED_ROW.replace('reason = "stated"', 'reason = "stated"\nderivation = "let_charge"'),
     "COL.a has both a derivation and a reason"),
    (STATED_ROW.replace('reason = "stated"\n', ""), "COL.a has neither a derivation nor a reason"),
    (STATED_ROW.replace('unit = "um"\n', ""), "COL.a has no unit"),
    (STATED_ROW.replace("value = 0.5", 'value = "0.5"'), "COL.a: value must be a number"),
    (STATED_ROW + 'colour = "red"\n', "COL.a: unknown key 'colour'"),
    (STATED_ROW + STATED_ROW, "COL.a is repeated"),
    (LET_ROW.format(value=0.0108).replace('"let_charge"', '"load"'), "LET.q: derivation 'load' is no function"),
], ids=["both", "neither", "no-unit", "text-value", "unknown-key", "repeated", "unknown-derivation"])
def test_broken_row(tmp_path, text, reason):
    refused(write(tmp_path, text), reason)


def test_unknown_id(tmp_path):
    table = rules.load(write(tmp_path, STATED_ROW))
    with pytest.raises(RuleTableError, match=r"no rule 'COL\.b'"):
        table.rule("COL.b")


# SHIPPED TABLE
def test_shipped_table():
    table = rules.load()
    assert set(table.ids()) == IDS and len(table.ids()) == len(IDS)


def test_named_figures():
    table = rules.load()
    assert (table.limit("SEP.a"), table.figure("SEP.a", "length_um")) == (1.0, 10.0)
    assert (table.limit("QCRIT.pulse"), table.figure("QCRIT.pulse", "rise_ps")) == (50.0, 5.0)
    assert table.figure("RING.a", "gap_um") == table.figure("RING.b", "gap_um") == 0.16
