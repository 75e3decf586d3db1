import os
import re
import tomllib
from pathlib import Path

import pytest

from pulse_warden.layout import railcap
from pulse_warden.layout import recipe as rc

REPO = Path(__file__).resolve().parents[1]
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

# Hand figures in aF, which Magic's extraction of the cells as drawn also gives
FILL_AF = 45.157
TAP_AF = 187.843

# TAP with the fault rail_cut, as the supply_cap bench read it
RAIL_CUT_FF = 0.18292


def spec_rows():
    config = tomllib.loads((REPO / "signoff" / "hlib.toml").read_text())
    return {row["name"]: row for row in config["spec"]}


# HAND FIGURES
def test_fill():
    assert railcap.supply_cap_af(1) == pytest.approx(FILL_AF, abs=0.001)


def test_tap():
    assert railcap.supply_cap_af(2, [0.48]) == pytest.approx(TAP_AF, abs=0.001)


@pytest.mark.parametrize("cell, figure", [("TAP", TAP_AF), ("FILL", FILL_AF)])
def test_from_recipe(cell, figure):
    assert railcap.cell_cap_ff(cell, REPO) == pytest.approx(figure / 1000, abs=1e-6)


def test_column_either_side():
    assert railcap.supply_cap_af(4, [0.48]) == pytest.approx(railcap.supply_cap_af(4, [1.44]), abs=1e-9)


def test_wider_fill_holds_more():
    assert railcap.supply_cap_af(2) > railcap.supply_cap_af(1)


# SPEC ROWS
@pytest.mark.parametrize("row, cell", [("tap_cap", "TAP"), ("fill_cap", "FILL")])
def test_bounds_in_hlib_toml(row, cell):
    spec = spec_rows()[row]
    assert spec["cell"] == cell
    assert spec["figure"] == f"supply_cap.{row}_ff"
    assert (spec["min"], spec["max"]) == railcap.bounds(cell, REPO)


@pytest.mark.parametrize("row, figure", [("tap_cap", TAP_AF), ("fill_cap", FILL_AF)])
def test_bounds_hold_the_figure_and_refuse_a_factor_of_two(row, figure):
    spec = spec_rows()[row]
    assert spec["min"] < figure / 1000 < spec["max"]
    assert figure / 2000 < spec["min"] and spec["max"] < figure / 500


def test_bounds_refuse_the_rail_cut():
    assert RAIL_CUT_FF < spec_rows()["tap_cap"]["min"]


def test_bounds_are_the_tolerance_rounded():
    figure = railcap.cell_cap_ff("TAP", REPO)
    low, high = railcap.bounds("TAP", REPO)
    assert low == pytest.approx(figure * (1 - railcap.TOLERANCE), abs=5e-6)
    assert high == pytest.approx(figure * (1 + railcap.TOLERANCE), abs=5e-6)


# COEFFICIENTS
def test_coefficients_match_the_kit():
    text = TECH.read_text()
    sections = re.split(r"^variants ", text, flags=re.MULTILINE)
    nominal = next(section for section in sections if section.startswith("()\n") and "defaultareacap" in section)

    def value(pattern):
        found = re.search(pattern + r"\s+([-\d.]+)", nominal)
        assert found, pattern
        return float(found.group(1))

    assert value(r"defaultareacap\s+allm1 metal1") == railcap.AREA
    assert value(r"defaultperimeter\s+allm1 metal1") == railcap.PERIMETER
    assert value(r"defaultoverlap\s+allm1 metal1 alldifflvnonfet active") == railcap.DIFF_AREA
    assert value(r"defaultsideoverlap\s+allm1 metal1 alldifflvnonfet active") == railcap.DIFF_PERIMETER
    assert re.search(r"defaultsidewall\s+allm1 metal1\s+([\d.]+)\s+-0\.057", nominal).group(1) == str(railcap.SIDEWALL)
    assert float(re.search(r"^\s*sidehalo\s+(\S+)", text, flags=re.MULTILINE).group(1)) == railcap.HALO


# BAD INPUT
@pytest.mark.parametrize("sites", [0, -1, 1.5, "2", True, None])
def test_bad_sites(sites):
    with pytest.raises(ValueError, match="whole number of sites"):
        railcap.supply_cap_af(sites)


@pytest.mark.parametrize("x", [0.13, 0.83])
def test_column_at_the_cell_edge(x):
    assert railcap.supply_cap_af(2, [x]) > 0


@pytest.mark.parametrize("x", [0.125, 0.835])
def test_column_past_the_cell_edge(x):
    with pytest.raises(ValueError, match="does not fit"):
        railcap.supply_cap_af(2, [x])


def test_two_column_pairs():
    with pytest.raises(ValueError, match="one pair"):
        railcap.supply_cap_af(4, [0.48, 1.44])


def test_cell_with_devices():
    with pytest.raises(ValueError, match="solid cells without devices"):
        railcap.cell_cap_ff("HINV_X1", REPO)


def test_unpaired_column(tmp_path):
    recipe = tmp_path / "cells" / "ODD" / "layout.py"
    recipe.parent.mkdir(parents=True)
    recipe.write_text('from pulse_warden.layout.recipe import TapColumn\n\nSITES = 2\nSOLID = True\n'
                      'TAPS = [TapColumn(0.48, "VSS"), TapColumn(0.48, "VSS")]\n')
    with pytest.raises(ValueError, match="not one to VSS and one to VDD"):
        railcap.cell_cap_ff("ODD", tmp_path)


def test_missing_recipe(tmp_path):
    with pytest.raises(rc.RecipeError, match="no such recipe"):
        railcap.cell_cap_ff("TAP", tmp_path)


def test_garbled_recipe(tmp_path):
    recipe = tmp_path / "cells" / "TAP" / "layout.py"
    recipe.parent.mkdir(parents=True)
    recipe.write_text("SITES = 2\nSOLID = True\nTAPS = [\n")
    with pytest.raises(rc.RecipeError, match="cannot be read"):
        railcap.cell_cap_ff("TAP", tmp_path)


def test_command_line(capsys):
    assert railcap.main(["NOCELL"]) == 1
    assert "no such recipe" in capsys.readouterr().err
    assert railcap.main([]) == 2
