import re

import pytest

from pulse_warden.layout import recipe
from pulse_warden.layout.recipe import RecipeError

IMPORTS = "from pulse_warden.layout.recipe import Mos, Pin, Wire\n\n"


def write(tmp_path, text):
    path = tmp_path / "layout.py"
    path.write_text(IMPORTS + text)
    return path


def refused(path, reason):
    with pytest.raises(RecipeError, match=re.escape(str(path))) as error:
        recipe.load(path)
    assert reason in str(error.value)


# SITES
def test_one_site(tmp_path):
    loaded = recipe.load(write(tmp_path, "SITES = 1\n"))
    assert (loaded.cell, loaded.sites, loaded.width) == (tmp_path.name, 1, 0.48)


def test_zero_sites(tmp_path):
    refused(write(tmp_path, "SITES = 0\n"), "SITES must be at least 1")


# PINS
def test_pin_on_site_grid(tmp_path):
    loaded = recipe.load(write(tmp_path, 'SITES = 4\nPINS = [Pin("A", 0.48, 1.39, 3.25)]\n'))
    assert [(pin.net, pin.x) for pin in loaded.pins] == [("A", 0.48)]


def test_pin_off_site_grid(tmp_path):
    path = write(tmp_path, 'SITES = 4\nPINS = [Pin("A", 0.485, 1.39, 3.25)]\n')
    refused(path, "pin A at x=0.485 is off the 0.48 um grid")


# DEVICES
@pytest.mark.parametrize("x", [0.96, 0.965])
def test_device_on_grid(tmp_path, x):
    loaded = recipe.load(write(tmp_path, f'SITES = 4\nDEVICES = [Mos("MN0", "nmos", x={x}, w=0.80, pad=0.48)]\n'))
    assert loaded.device("MN0").x == x


def test_device_off_grid(tmp_path):
    path = write(tmp_path, 'SITES = 4\nDEVICES = [Mos("MN0", "nmos", x=0.9625, w=0.80, pad=0.48)]\n')
    refused(path, "MN0 has 0.9625 off the 5 nm grid")


# WIRES
def test_wire_square_bend(tmp_path):
    loaded = recipe.load(write(tmp_path, 'SITES = 4\nWIRES = [Wire("Y", 0.26, ((0.72, 0.70), (0.72, 1.18), (1.20, 1.18)))]\n'))
    assert loaded.wires[0].points == ((0.72, 0.70), (0.72, 1.18), (1.20, 1.18))


def test_wire_diagonal(tmp_path):
    path = write(tmp_path, 'SITES = 4\nWIRES = [Wire("Y", 0.26, ((0.72, 0.70), (1.20, 1.18)))]\n')
    refused(path, "wire of Y bends off 90 degrees at (1.2, 1.18)")


# Metal1 from a wire or pin is drawn at 1 nm resolution, so an off-grid edge goes to the GDS unchanged.
@pytest.mark.parametrize("text", [
    'SITES = 3\nWIRES = [Wire("Y", 0.26, ((0.7175, 0.70), (0.7175, 4.30)))]\n',
    'SITES = 3\nPINS = [Pin("Y", 0.96, 1.60, 2.90, width=0.285)]\n',
], ids=["wire-point", "pin-width"])
def test_metal_off_grid(tmp_path, text):
    refused(write(tmp_path, text), "off the 5 nm grid")


# BROKEN FILES
def test_missing_recipe(tmp_path):
    refused(tmp_path / "layout.py", "no such recipe")


@pytest.mark.parametrize("text, reason", [
    ('SITES = 4\nPINS = [Pin("A", 0.48, 1.39, 3.25)\n', "cannot be read: SyntaxError"),
    ('PINS = [Pin("A", 0.48, 1.39, 3.25)]\n', "SITES is missing"),
    ('SITES = "4"\n', "SITES must be int, not str"),
], ids=["syntax", "no-sites", "sites-str"])
def test_broken_recipe(tmp_path, text, reason):
    refused(write(tmp_path, text), reason)


# GATE CONTACTS AND BARS
def test_narrow_gate_contact(tmp_path):
    text = 'SITES = 4\nDEVICES = [Mos("MN0", "nmos", x=0.96, w=0.80, pad=0.48, pad_width=0.16)]\n'
    assert recipe.load(write(tmp_path, text)).device("MN0").pad_width == 0.16


@pytest.mark.parametrize("width, reason", [
    (0.15, "gate contact 0.15 um wide"),
    (0.175, "off the 5 nm grid"),
])
def test_gate_contact_width_refused(tmp_path, width, reason):
    text = f'SITES = 4\nDEVICES = [Mos("MN0", "nmos", x=0.96, w=0.80, pad=0.48, pad_width={width})]\n'
    refused(write(tmp_path, text), reason)


BAR = ('from pulse_warden.layout.recipe import PolyBar\nSITES = 4\n'
       'DEVICES = [Mos("MN0", "nmos", x=0.96, w=0.50, y=0.71, pad=0.48), Mos("M1", "{kind}", x=1.47, w=0.50, pad=1.44)]\n'
       'BARS = [PolyBar(("MN0", "M1"), y={y})]\n')


@pytest.mark.parametrize("kind, y, reason", [
    ("nmos", 0.2875, "off the 5 nm grid"),
    ("pmos", 0.285, "joins NMOS and PMOS"),
])
def test_bar_of_its_own_refused(tmp_path, kind, y, reason):
    refused(write(tmp_path, BAR.format(kind=kind, y=y)), reason)


def test_bar_of_its_own(tmp_path):
    loaded = recipe.load(write(tmp_path, BAR.format(kind="nmos", y=0.285)))
    assert (loaded.bars[0].y, loaded.bars[0].width) == (0.285, 0.13)
