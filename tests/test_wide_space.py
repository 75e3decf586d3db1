import json
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from pulse_warden.layout import template, wide_space

REPO = Path(__file__).resolve().parents[1]
CELLS = tomllib.loads((REPO / "signoff" / "hlib.toml").read_text())["library"]["cells"]
BLOCK = REPO / "build" / "block" / "tmr_xor" / "6_final.gds"
LIMITS = wide_space.Limits(space=0.22, width=0.30, run=1.00, source="test")


def um(value):
    return round(value * 1000)


def metal(*boxes):
    return db.Region([db.Box(*(um(value) for value in box)) for box in boxes])


def beside(width=0.31, space=0.215, run=1.005):
    """A wide line 2 um high and a 0.16 um line beside it over the run."""
    return metal((0, 0, width, 2.0), (width + space, 0.5, width + space + 0.16, 0.5 + run))


def found(region):
    return wide_space.findings(region, 0.001, LIMITS, "case")


# LIMITS
def test_limits_are_the_kits():
    limits = wide_space.read_limits()
    assert (limits.space, limits.width, limits.run) == (0.22, 0.30, 1.00)
    assert Path(limits.source).is_file()


def test_limits_missing_or_garbled(tmp_path):
    with pytest.raises(wide_space.WideSpaceError, match="none of the kit's DRC value files"):
        wide_space.read_limits([tmp_path / "nokit.json"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"drc_rules": {"M1_e": 0.22, ')
    with pytest.raises(wide_space.WideSpaceError, match="no M1.e values"):
        wide_space.read_limits([garbled])
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3}}))
    with pytest.raises(wide_space.WideSpaceError, match="M1_e_cr"):
        wide_space.read_limits([short])
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps({"drc_rules": {"M1_e": "wide", "M1_e_w": 0.3, "M1_e_cr": 1.0}}))
    with pytest.raises(wide_space.WideSpaceError, match="no M1.e values"):
        wide_space.read_limits([wrong])


# EACH LIMIT
def test_just_past_every_limit():
    finding, = found(beside())
    assert finding.space == 0.215 and finding.run == 1.005
    assert finding.box == (0.31, 0.5, 0.525, 1.505)


@pytest.mark.parametrize("case", [dict(space=0.22), dict(run=1.0), dict(width=0.30)])
def test_at_each_limit(case):
    assert found(beside(**case)) == []


def test_both_lines_narrow():
    assert found(metal((0, 0, 0.16, 2.0), (0.34, 0, 0.50, 2.0))) == []


# RUNS
def pin_beside_wire(flip=False):
    """A line that faces two wide parts of one polygon in turn, each under the run, 1.3 um together."""
    boxes = [(1.085, 0.55, 1.345, 2.33), (1.295, 1.60, 1.585, 2.90), (1.45, 2.12, 1.61, 3.15),
             (1.79, 1.39, 2.05, 2.97)]
    if flip:
        boxes = [(x1, 5.0 - y2, x2, 5.0 - y1) for x1, y1, x2, y2 in boxes]
    return metal(*boxes)


@pytest.mark.parametrize("flip", [False, True])
def test_run_merged_over_two_wide_parts(flip):
    """The least space of the run is that of the nearer part, whichever end of the run it lies at."""
    finding, = found(pin_beside_wire(flip))
    assert finding.run == 1.3 and finding.space == 0.18
    assert finding.box == ((1.585, 2.1, 1.79, 3.4) if flip else (1.585, 1.6, 1.79, 2.9))


def test_separate_lines_are_separate_runs():
    """Two lines along one wide line, 0.6 um each with a gap between, each under the run."""
    assert found(metal((0, 0, 0.4, 3.0), (0.6, 0.2, 0.76, 0.8), (0.6, 1.2, 0.76, 1.8))) == []
    assert len(found(metal((0, 0, 0.4, 3.0), (0.6, 0.2, 0.76, 1.3), (0.6, 1.7, 0.76, 2.8)))) == 2


def test_wide_line_on_either_side():
    left = found(metal((0, 0, 0.4, 2.0), (0.6, 0, 0.76, 2.0)))
    right = found(metal((0.96, 0, 1.36, 2.0), (0.6, 0, 0.76, 2.0)))
    assert [finding.box for finding in left] == [(0.4, 0, 0.6, 2.0)]
    assert [finding.box for finding in right] == [(0.76, 0, 0.96, 2.0)]


# INPUTS
def write(path, boxes, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)
    shapes = cell.shapes(layout.layer(*template.METAL1))
    for box in boxes:
        shapes.insert(db.Box(*(um(value) for value in box)))
    if boundary:
        cell.shapes(layout.layer(*template.BOUNDARY)).insert(db.Box(0, 0, um(0.96), um(5.04)))
    layout.write(str(path))
    return path


def test_missing_garbled_and_empty_layouts(tmp_path):
    with pytest.raises(wide_space.WideSpaceError, match="no such layout"):
        wide_space.check_layout(tmp_path / "nokit.gds", LIMITS)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(wide_space.WideSpaceError, match="cannot be read"):
        wide_space.check_layout(garbled, LIMITS)
    empty = write(tmp_path / "EMPTY.gds", [])
    with pytest.raises(wide_space.WideSpaceError, match="no Metal1 to check"):
        wide_space.check_layout(empty, LIMITS)


def test_abutment_needs_cells_with_a_boundary(tmp_path):
    with pytest.raises(wide_space.WideSpaceError, match="no row cell"):
        wide_space.check_abutment([], LIMITS)
    bare = write(tmp_path / "BARE.gds", [(0, -0.22, 0.96, 0.22)], boundary=False)
    with pytest.raises(wide_space.WideSpaceError, match="no boundary shape"):
        wide_space.check_abutment([bare], LIMITS)


def test_abutment_finds_a_run_across_the_junction(tmp_path):
    """A wide line at one cell's right side and a line at the other's left, 0.2 um apart once abutted, and the mirror image."""
    wide_side = write(tmp_path / "WIDE.gds", [(0.56, 1.0, 0.96, 3.0)])
    thin_side = write(tmp_path / "THIN.gds", [(0.2, 1.0, 0.36, 3.0)])
    assert wide_space.check_layout(wide_side, LIMITS) == wide_space.check_layout(thin_side, LIMITS) == []
    wheres = [finding.where for finding in wide_space.check_abutment([wide_side, thin_side], LIMITS)]
    assert wheres == ["WIDE | THIN", "THIN FN | WIDE FN"]


def test_command_line(tmp_path, capsys):
    clean = write(tmp_path / "CLEAN.gds", [(0, -0.22, 0.96, 0.22)])
    close = write(tmp_path / "CLOSE.gds", [(0.0, 1.0, 0.4, 3.0), (0.6, 1.0, 0.76, 3.0)])
    assert wide_space.main([str(clean), "--abut"]) == 0
    assert wide_space.main([str(close)]) == 1
    assert "CLOSE: M1.e 0.200 um over a run of 2.000 um" in capsys.readouterr().out
    assert wide_space.main([str(tmp_path / "nokit.gds")]) == 2


def test_wide_lines():
    assert wide_space.wide_lines(beside(), 0.001, LIMITS).area() == um(0.31) * um(2.0)
    assert wide_space.wide_lines(beside(width=0.30), 0.001, LIMITS).is_empty()


# HLIB
def test_every_cell_and_every_abutted_pair():
    """Each cell's two rails are wide lines, so every cell has something to measure."""
    paths = [REPO / "build" / "gds" / f"{cell}.gds" for cell in CELLS]
    assert len(set(paths)) == len(CELLS) > 1
    for path in paths:
        cell = wide_space.row_cell(path)
        assert wide_space.wide_lines(cell.metal, cell.dbu, wide_space.read_limits()).count() >= 2, cell.name
    findings = [finding for path in paths for finding in wide_space.check_layout(path, wide_space.read_limits())]
    findings += wide_space.check_abutment(paths, wide_space.read_limits())
    assert [finding.line(LIMITS) for finding in findings] == []


def test_routed_block():
    """The block's rails are wide lines, so there is something to measure."""
    layout, top = wide_space.read(BLOCK)
    metal = wide_space.metal1(layout, top, top.name)
    assert wide_space.wide_lines(metal, layout.dbu, wide_space.read_limits()).count() >= 19
    assert [finding.line(LIMITS) for finding in wide_space.check_layout(BLOCK, wide_space.read_limits())] == []
