import itertools
from pathlib import Path

import pytest

from pulse_warden import cdl
from pulse_warden.layout import recipe
from pulse_warden.views import function

REPO = Path(__file__).resolve().parents[1]

# FUNCTION
TRUTH = {
    "HINV_X1": ("Y", lambda v: not v["A"]),
    "HBUF_X2": ("X", lambda v: v["A"]),
    "HMAJ3_X1": ("X", lambda v: (v["A"] + v["B"] + v["C"]) >= 2),
    "HNAND2_X1": ("Y", lambda v: not (v["A"] and v["B"])),
    "HNOR2_X1": ("Y", lambda v: not (v["A"] or v["B"])),
    "HAOI21_X1": ("Y", lambda v: not ((v["A1"] and v["A2"]) or v["B1"])),
    "HINV_X4": ("Y", lambda v: not v["A"]),
}


@pytest.mark.parametrize("cell", TRUTH)
def test_verilog_model_is_the_cells_function(cell):
    logic = function.read(cell, REPO)
    output, expected = TRUTH[cell]
    assert list(logic.outputs) == [output]
    for bits in itertools.product((False, True), repeat=len(logic.inputs)):
        vector = dict(zip(logic.inputs, bits))
        assert logic.value(output, vector) == bool(expected(vector)), (cell, vector)


# DRAWN SIZES
def drawn(cell):
    """(kind, width of one finger) of every finger the recipe draws, sorted."""
    loaded = recipe.load(REPO / "cells" / cell / "layout.py", cell)
    return sorted((device.kind, round(device.w, 3)) for device in loaded.devices for _ in range(device.nf))


def schematic(cell):
    """(kind, width of one finger) of every finger of the CDL, sorted."""
    fingers = []
    for device in cdl.read(REPO / "cells" / cell / f"{cell}.cdl").subckt(cell).devices:
        kind = "nmos" if "nmos" in device.model.lower() else "pmos"
        width = float(device.params["w"].rstrip("u")) / device.count("ng")
        fingers += [(kind, round(width, 3))] * device.fingers()
    return sorted(fingers)


@pytest.mark.parametrize("cell", TRUTH)
def test_recipe_draws_the_cdls_devices(cell):
    assert drawn(cell) == schematic(cell)
