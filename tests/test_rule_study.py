from pathlib import Path

import pytest

from pulse_warden import rule_study, rules
from pulse_warden.rule_study import StudyError

REPO = Path(__file__).resolve().parents[1]
REPORT = REPO / "doc" / "reports" / "qcrit.md"
GDS = REPO / "build" / "gds"


@pytest.fixture(scope="module")
def result():
    return rule_study.run(REPORT, GDS, rules.load())


def copy(tmp_path, change):
    path = tmp_path / "qcrit.md"
    path.write_text(change(REPORT.read_text()))
    return path


# FIGURES
def test_least_of_hlib_at_ss(result):
    assert result["least"] == (10.10, "HTAG2_X1", "Y")
    assert result["hlib"]["ss"]["HMAJ3_X1"] == (25.71, "X", "added")


def test_threshold_let_by_hand(result):
    # HINV_X1 at ss: 21.55 fC over 0.0108 pC/um per unit LET and 2 um of depth is 0.9977 MeV cm2/mg,
    # so a figure off by a factor of 2 either way misses the band.
    figure, _, _ = result["hlib"]["ss"]["HINV_X1"]
    assert figure == 21.55
    assert 0.99 < rules.threshold_let(rules.load().limit("LET.q"), 2.0, figure) < 1.01


def test_least_in_both_orders(tmp_path):
    # HBUF_X2's nodes are X (34.67 fC) then net1 (23.56 fC) at ss; the least is taken whatever their order.
    def swap(text):
        first, second = "| HBUF_X2 | X | 34.67 | A:1 | removed | 2 |", "| HBUF_X2 | net1 | 23.56 | A:0 | removed | 2 |"
        assert first + "\n" + second in text
        return text.replace(first + "\n" + second, second + "\n" + first)

    for path in (REPORT, copy(tmp_path, swap)):
        assert rule_study.least(path, ["HBUF_X2"], "ss", "hlib") == {"HBUF_X2": (23.56, "net1", "removed")}


def test_template_bound(result):
    assert result["template"]["nmos"][0] == pytest.approx(0.795)
    assert result["template"]["pmos"][0] == pytest.approx(1.135)


def test_written_study(result):
    text = rule_study.write(result, rules.load(), "doc/reports/qcrit.md")
    assert "| CRIT.a | 5.9995 | 6 | 2 | 6 |" in text
    assert "| COL.a | 2.0000 | 2 | 0.5 | 2 |" in text
    assert "| HINV_X1 | 31.48 fC (Y, removed), 1.46 | 21.55 fC (Y, removed), 1.00 |" in text
    assert "| HMAJ3_X1 | 36.65 fC (xn, removed), 1.70 | 25.71 fC (X, added), 1.19 |" in text


# MISSING OR GARBLED INPUT
def test_missing_report(tmp_path):
    with pytest.raises(StudyError, match="no critical-charge report"):
        rule_study.least(tmp_path / "qcrit.md", ["HINV_X1"], "ss", "hlib")


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("| HMAJ3_X1 |", "| HMAJ4_X1 |"), "HMAJ3_X1 is missing from the ss table"),
    (lambda text: text.replace("## ss (", "## slow ("), "no ss section"),
    (lambda text: text.replace("| HINV_X1 | Y | 21.55 |", "| HINV_X1 | Y | 21,55 |"), "neither a number nor an outcome"),
    (lambda text: text.replace("| HINV_X1 | Y | 21.55 | A:0 | removed | 2 |", "| HINV_X1 | Y | 21.55 | A:0 |"),
     "cannot read the row"),
    (lambda text: text.replace("| HINV_X1 | Y | 21.55 |", "| HINV_X1 | Y | upset below Qmin |"),
     "HINV_X1 node Y upsets below Qmin at ss"),
    (lambda text: text.replace("| HINV_X1 | Y | 21.55 |", "| HINV_X1 | Y | no upset up to Qmax |"),
     "HINV_X1 does not upset up to Qmax at ss"),
], ids=["cell-missing", "corner-missing", "garbled-figure", "short-row", "upset-below", "no-upset"])
def test_broken_report(tmp_path, change, reason):
    with pytest.raises(StudyError, match=reason):
        rule_study.least(copy(tmp_path, change), rule_study.HLIB, "ss", "hlib")


def test_table_input_unlike_the_report(tmp_path):
    table = tmp_path / "rule_table.toml"
    text = rules.DEFAULT.read_text()
    assert text.count("value = 10.10\n") == 1
    table.write_text(text.replace("value = 10.10\n", "value = 10.15\n"))
    with pytest.raises(StudyError, match=r"QCRIT.least is 10.15 fC, but the least critical charge of hlib at ss .* is 10.10"):
        rule_study.run(REPORT, GDS, rules.load(table))


def test_missing_gds(tmp_path):
    with pytest.raises(Exception, match="no such layout"):
        rule_study.template_bound(tmp_path, ["HINV_X1"], rules.load())


def test_command_writes_nothing_on_error(tmp_path, capsys):
    out = tmp_path / "rule_study.md"
    assert rule_study.main(["--qcrit", str(tmp_path / "none.md"), "--out", str(out)]) == 1
    assert not out.exists()
    assert "no critical-charge report" in capsys.readouterr().err
