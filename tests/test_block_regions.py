import math
from pathlib import Path

import pytest

from pulse_warden import rules
from pulse_warden.block import regions
from pulse_warden.block.regions import RegionError

CASES = Path(__file__).resolve().parent / "cases" / "regions"
TABLE = rules.load()
CRIT = TABLE.limit("CRIT.a")
COL = TABLE.limit("COL.a")

TRIANGLE = {"a": (10.08, 30.24, 28.08, 45.36), "b": (41.28, 80.64, 59.28, 95.76), "c": (72.48, 30.24, 90.48, 45.36)}


def raised(height):
    """Unit squares CRIT.a + 1 um apart in x, the middle one lifted so its bottom sits at height."""
    gap = CRIT + 1
    return {"a": (0, 0, 1, 1), "b": (1 + gap, height, 2 + gap, height + 1), "c": (2 + 2 * gap, 0, 3 + 2 * gap, 1)}


# SPACING
@pytest.mark.parametrize("delta, passed", [(-0.01, False), (0.01, True)])
def test_spacing_at_limit(delta, passed):
    gap = CRIT + delta
    result = regions.check({"a": (0, 0, 1, 1), "b": (1 + gap, 0, 2 + gap, 1)})
    assert result.spacing == pytest.approx(gap, abs=1e-9)
    assert result.margin is None
    assert result.passed is passed


@pytest.mark.parametrize("boxes, pair", [
    ({"a": (0, 0, 1, 1), "b": (4, 0, 5, 1), "c": (10, 0, 11, 1)}, ("a", "b")),
    ({"c": (10, 0, 11, 1), "b": (4, 0, 5, 1), "a": (0, 0, 1, 1)}, ("a", "b")),
    ({"a": (10, 0, 11, 1), "b": (4, 0, 5, 1), "c": (0, 0, 1, 1)}, ("b", "c")),
])
def test_least_spacing_any_order(boxes, pair):
    result = regions.check(boxes)
    assert (result.spacing, result.pair) == (3.0, pair)


def test_overlap():
    result = regions.check({"a": (0, 0, 2, 2), "b": (1, 1, 3, 3), "c": (20, 0, 22, 2)})
    assert result.spacing == 0.0
    assert any("below CRIT.a" in failure for failure in result.failures)


# COLLINEAR MARGIN
@pytest.mark.parametrize("delta, passed", [(-0.01, False), (0.01, True)])
def test_margin_at_limit(delta, passed):
    # the best line is horizontal, halfway between the outer tops and the middle bottom
    margin = COL + delta
    result = regions.check(raised(1 + 2 * margin))
    assert result.margin == pytest.approx(margin, abs=1e-4)
    assert result.line.angle == pytest.approx(0.0, abs=0.01)
    assert result.passed is passed


def test_in_line():
    result = regions.check({"a": (0, 0, 1, 1), "b": (5, 0, 6, 1), "c": (10, 0, 11, 1)})
    assert result.margin == 0.0
    assert any("at or below COL.a" in failure for failure in result.failures)


def test_triangle():
    result = regions.check(TRIANGLE)
    assert result.passed
    assert result.margin > 5 * COL          # 14.9 um on this fixture
    assert result.margin - result.bound < 1e-3 * 1e-3


def test_diagonal():
    # In units of size, along the normal (-1, 1)/sqrt 2 the end squares span [-1, 1]/sqrt 2 and the middle
    # one [3, 5]/sqrt 2, so the best line is y = x + 2 size and its margin is size/sqrt 2, over COL.a.
    size = 2 * COL
    boxes = {"a": (0, 0, 1, 1), "b": (3, 7, 4, 8), "c": (10, 10, 11, 11)}
    result = regions.check({name: tuple(size * value for value in box) for name, box in boxes.items()})
    assert result.margin == pytest.approx(size / math.sqrt(2), abs=1e-4)
    assert result.line.angle == pytest.approx(45.0, abs=0.01)
    for x, y in result.line.points:
        assert y - x == pytest.approx(2 * size, abs=1e-4)
    assert result.passed


def test_undecided():
    result = regions.check(raised(2.0), col=0.5 - 1e-7)
    assert result.bound <= result.col < result.margin
    assert not result.passed
    assert "undecided" in result.failures[0]


# BAD INPUT
@pytest.mark.parametrize("boxes, reason", [
    ({"a": (0, 0, 0, 1), "b": (5, 0, 6, 1), "c": (10, 0, 11, 1)}, "degenerate"),
    ({"a": (0, 0, 1, 1)}, "not 1"),
    ({name: (10 * index, 0, 10 * index + 1, 1) for index, name in enumerate("abcd")}, "not 4"),
    ({"a": (0, 0, 1, 1), "b": (5, 0, 6), "c": (10, 0, 11, 1)}, "four numbers"),
    ({"a": (0, 0, 1, 1), "b": (5, 0, 6, 1), "c": (2e5, 0, 2e5 + 1, 1)}, "beyond"),
])
def test_refused(boxes, reason):
    with pytest.raises(RegionError, match=reason):
        regions.check(boxes)


def test_bound_not_met(monkeypatch):
    monkeypatch.setattr(regions, "ROUNDS", 0)
    with pytest.raises(RegionError, match="cannot be bounded"):
        regions.check(TRIANGLE)


# COMMAND LINE
@pytest.mark.parametrize("name, code, lines", [("stage.toml", 0, 2), ("in_line.toml", 1, 2)])
def test_command(capsys, name, code, lines):
    assert regions.main([str(CASES / name)]) == code
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == lines
    assert printed[0].startswith("stage_1: spacing") and printed[0].endswith(", pass")


@pytest.mark.parametrize("name", ["missing.toml", "garbled.toml", "no_regions.toml"])
def test_command_bad_file(capsys, name):
    assert regions.main([str(CASES / name)]) == 2
    assert capsys.readouterr().err.startswith("error: ")


# SIZE
REPO = Path(__file__).resolve().parents[1]
LIST = """design = "t"
[instances]
u_a0 = "HINV_X1"
u_a1 = "HINV_X1"
u_b0 = "HINV_X1"
u_b1 = "HINV_X1"
u_c0 = "HINV_X1"
u_c1 = "HINV_X1"
"""
GROUPS = """[[group]]
name = "g"
kind = "triplicated"
copies = [["u_a0", "u_a1"], ["u_b0", "u_b1"], ["u_c0", "u_c1"]]
"""


def sizing(tmp_path):
    (tmp_path / "t.list.toml").write_text(LIST)
    (tmp_path / "t.groups.toml").write_text(GROUPS)
    return tmp_path / "t.groups.toml", tmp_path / "t.list.toml"


def test_copy_area_from_the_lef(tmp_path):
    groups, listed = sizing(tmp_path)
    # two HINV_X1 of 1.92 x 5.04 um each
    assert regions.copy_areas(groups, listed, REPO / "lef") == pytest.approx([2 * 9.6768] * 3)


@pytest.mark.parametrize("width, fails", [(29.8, False), (29.7, True)])
def test_region_just_big_enough_or_not(tmp_path, width, fails):
    # 19.3536 um2 at a density of 0.65 needs 29.775 um2, so a region 1 um high and 29.8 um wide holds it
    groups, listed = sizing(tmp_path)
    areas = regions.copy_areas(groups, listed, REPO / "lef")
    boxes = {"a": (0, 0, width, 1), "b": (0, 10, 30, 11), "c": (0, 20, 30, 21)}
    failures = regions.check_size(boxes, areas, 0.65)
    assert bool(failures) is fails
    if fails:
        assert failures == ["region a holds 19.4 um2 of cells, over 0.65 of its 29.7 um2"]


def test_missing_lef_or_instance_fails(tmp_path):
    groups, listed = sizing(tmp_path)
    with pytest.raises(RegionError, match="no such LEF file"):
        regions.copy_areas(groups, listed, tmp_path)
    listed.write_text(LIST.replace('u_c1 = "HINV_X1"\n', ""))
    with pytest.raises(RegionError, match="no instance u_c1 of group g"):
        regions.copy_areas(groups, listed, REPO / "lef")


@pytest.mark.parametrize("text", ["", "density = 1.5\n", 'density = "0.65"\n'])
def test_missing_or_wrong_density_fails(tmp_path, text):
    path = tmp_path / "r.toml"
    path.write_text(text + '[[group]]\nname = "g"\nregions = { a = [0, 0, 1, 1], b = [5, 0, 6, 1] }\n')
    with pytest.raises(RegionError, match="density must be a number"):
        regions.load_density(path)
