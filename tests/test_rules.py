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
IDS = {"LET.q", "RING.a", "RING.b", "RING.c", "TAP.a", "CRIT.a", "COL.a", "SEP.a", "QCRIT.pulse", "DEPTH.c",
       "LET.design", "ANGLE.max", "QCRIT.least"}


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


# THE RULE STUDY'S DERIVATIONS
# The least critical charge of hlib at ss, HINV_X1's 21.55 fC, at the design LET of 37 MeV cm2/mg.
STUDY = {"let_q": 0.0108, "depth_um": 2.0, "design_let": 37.0, "qcrit_fc": 21.55}


def test_threshold_let_by_hand():
    # 21.55 fC over 0.0108 pC/um per unit LET and 2 um: 0.02155 / 0.0216 = 0.9977 MeV cm2/mg
    assert rules.threshold_let(0.0108, 2.0, 21.55) == pytest.approx(0.9977, abs=0.0001)


def test_derivations_by_hand():
    # critical track 0.02155 / (0.0108 x 37) = 0.053929 um, radius sqrt(4 - 0.053929^2) = 1.999273 um
    assert rules.critical_track(0.0108, 37.0, 21.55) == pytest.approx(0.053929, abs=1e-6)
    assert rules.collection_radius(**STUDY) == pytest.approx(1.999273, abs=1e-6)
    # square to the die the reach is twice the radius, at 60 degrees three times
    assert rules.crit_spacing(**STUDY, angle_deg=0.0) == pytest.approx(3.998545, abs=1e-6)
    assert rules.crit_spacing(**STUDY, angle_deg=60.0) == pytest.approx(5.997818, abs=1e-6)
    # a grazing chord of 2 x sqrt(4 - d^2) frees the charge down to 0.053929 um: d = sqrt(4 - 0.026965^2)
    assert rules.col_margin(**STUDY) == pytest.approx(1.999818, abs=1e-6)


def test_no_upset_at_the_design_let_gives_no_reach():
    assert rules.collection_radius(0.0108, 2.0, rules.threshold_let(0.0108, 2.0, 21.55), 21.55) == pytest.approx(0, abs=1e-6)
    assert rules.collection_radius(0.0108, 2.0, 0.9, 21.55) == 0.0
    assert rules.crit_spacing(0.0108, 2.0, 0.9, 21.55, 60.0) == 0.0
    # a grazing track has twice the depth to free the charge in
    assert rules.col_margin(0.0108, 2.0, 0.9, 21.55) > 0
    assert rules.col_margin(0.0108, 2.0, 0.45, 21.55) == 0.0


def test_shipped_derivations():
    table = rules.load()
    assert rules.derived(table.rule("CRIT.a"), table)[1] == pytest.approx(6.0)
    assert rules.derived(table.rule("COL.a"), table)[1] == pytest.approx(2.0)
    assert (table.limit("CRIT.a"), table.limit("COL.a"), table.limit("TAP.a")) == (6.0, 2.0, 1.2)
    assert table.rule("CRIT.a").references == {"let_q": "LET.q", "depth_um": "DEPTH.c", "design_let": "LET.design",
                                               "qcrit_fc": "QCRIT.least", "angle_deg": "ANGLE.max"}
    assert table.rule("TAP.a").derivation is None and table.rule("TAP.a").reason


INPUT_ROWS = """
[[rule]]
id = "LET.q"
rule = "charge"
value = 0.0108
unit = "pC/um per MeV cm2/mg"
derivation = "let_charge"
inputs = {{ pair_energy_ev = 3.6, density_g_cm3 = 2.42, electron_charge_pc = 1.60e-7 }}
rounding = 0.0001

[[rule]]
id = "DEPTH.c"
rule = "depth"
value = 2.0
unit = "um"
reason = "stated"

[[rule]]
id = "LET.design"
rule = "design LET"
value = {design_let}
unit = "MeV cm2/mg"
reason = "stated"

[[rule]]
id = "QCRIT.least"
rule = "least critical charge"
value = {qcrit_fc}
unit = "fC"
reason = "measured"

[[rule]]
id = "ANGLE.max"
rule = "angle"
value = 60.0
unit = "deg"
reason = "stated"
"""
DERIVED_ROW = """
[[rule]]
id = "{rule}"
rule = "derived with a stated value"
value = {value}
unit = "um"
stated = {stated}
bound = "least"
derivation = "{derivation}"
inputs = {{ let_q = "LET.q", depth_um = "DEPTH.c", design_let = "LET.design", qcrit_fc = "QCRIT.least"{angle} }}
rounding = 0.005
{reason}"""


def table_text(rule="CRIT.a", value=6.0, stated=2.0, design_let=37.0, qcrit_fc=21.55, reason=""):
    derivation, angle = ("crit_spacing", ', angle_deg = "ANGLE.max"') if rule == "CRIT.a" else ("col_margin", "")
    return (INPUT_ROWS.format(design_let=design_let, qcrit_fc=qcrit_fc)
            + DERIVED_ROW.format(rule=rule, value=value, stated=stated, derivation=derivation, angle=angle,
                                 reason=reason))


# A least limit rounds up to the grid. At 60 degrees CRIT.a reaches at most three times the depth, 6 um,
# and COL.a at most the depth, 2 um, so the cases lie either side of the step below.
def qcrit_for(rule, value, let_q=0.0108, depth=2.0, design_let=37.0):
    if rule == "CRIT.a":
        track = (depth ** 2 - (value / 3) ** 2) ** 0.5
    else:
        track = 2 * (depth ** 2 - value ** 2) ** 0.5
    return track * let_q * design_let * 1e3


@pytest.mark.parametrize("rule, derived, value", [
    ("CRIT.a", 5.995 - 1e-4, 5.995), ("CRIT.a", 5.995 + 1e-4, 6.0),
    ("COL.a", 1.995 - 1e-4, 1.995), ("COL.a", 1.995 + 1e-4, 2.0),
])
def test_rounding_limit(tmp_path, rule, derived, value):
    qcrit = f"{qcrit_for(rule, derived):.9f}"
    stated = 2.0 if rule == "CRIT.a" else 0.5
    assert rules.load(write(tmp_path, table_text(rule, value, stated, qcrit_fc=qcrit))).limit(rule) == value
    other = round(value + (0.005 if value % 0.01 else -0.005), 3)
    refused(write(tmp_path, table_text(rule, other, stated, qcrit_fc=qcrit)), f"{rule}: value {other:g} is stale")


def test_looser_derivation_keeps_the_stated_value_with_a_reason(tmp_path):
    # at a design LET just over the threshold the grazing chord reaches 1.26 um, looser than a stated 1.5 um
    design = f"{rules.threshold_let(0.0108, 2.0, 21.55) / 2 * 1.3:.6f}"
    text = table_text("COL.a", 1.5, 1.5, design_let=design, reason='reason = "kept"')
    assert rules.load(write(tmp_path, text)).limit("COL.a") == 1.5
    refused(write(tmp_path, table_text("COL.a", 1.5, 1.5, design_let=design)),
            "looser than the stated 1.5, so the stated value needs a written reason")


def test_never_eased_to_the_stated_value(tmp_path):
    refused(write(tmp_path, table_text("CRIT.a", 2.0, 2.0, reason='reason = "kept"')), "CRIT.a: value 2 is stale")
    refused(write(tmp_path, table_text("COL.a", 0.5, 0.5, reason='reason = "kept"')), "COL.a: value 0.5 is stale")


def test_an_input_moves_the_limit(tmp_path):
    # HMAJ3_X1's 25.71 fC in place of HINV_X1's 21.55 fC shortens the reach only a little
    assert rules.load(write(tmp_path, table_text(qcrit_fc=25.71))).limit("CRIT.a") == 6.0
    refused(write(tmp_path, table_text(qcrit_fc=430.0)), "CRIT.a: value 6 is stale")


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace('bound = "least"\n', ""), "needs both a stated value and a bound"),
    (lambda text: text.replace('bound = "least"', 'bound = "up"'), "bound must be one of most, least"),
    (lambda text: text.replace('let_q = "LET.q"', 'let_q = "LET.z"'), "names 'LET.z', which is no rule"),
    (lambda text: text.replace('let_q = "LET.q"', "let_q = true"), "must be a number or the id of a rule"),
    (lambda text: text.replace('stated = 2.0\n', "stated = 2.0\n").replace('id = "DEPTH.c"', 'id = "DEPTH.d"'),
     "names 'DEPTH.c', which is no rule"),
], ids=["no-bound", "unknown-bound", "unknown-reference", "boolean-input", "missing-input-row"])
def test_broken_derived_row(tmp_path, change, reason):
    refused(write(tmp_path, change(table_text())), reason)
