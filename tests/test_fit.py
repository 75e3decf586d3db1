import pytest

from pulse_warden.layout import build
from pulse_warden.layout.recipe import RecipeError

RECIPE = """from pulse_warden.layout.recipe import Mos
SITES = 4
DEVICES = [Mos("M0", "{kind}", x={x}, w={w}, pad={pad})]
"""


def build_one(root, kind, x, w, pad=0.48):
    folder = root / "cells" / "T"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "layout.py").write_text(RECIPE.format(kind=kind, x=x, w=w, pad=pad))
    return build.build("T", root=root)


# GATE CONTACT AGAINST THE INNER RING SIDE
@pytest.mark.parametrize("kind, w, fits", [
    ("nmos", 0.80, True),
    ("nmos", 0.81, False),
    ("pmos", 1.48, True),
    ("pmos", 1.49, False),
])
def test_widest_device_with_its_gate_contact(tmp_path, kind, w, fits):
    if fits:
        assert build_one(tmp_path, kind, 0.96, w).is_file()
    else:
        with pytest.raises(RecipeError, match="gate contact GatPoly"):
            build_one(tmp_path, kind, 0.96, w)


# ACTIV AGAINST THE RING SIDE
@pytest.mark.parametrize("kind, x, fits", [
    ("nmos", 0.865, True),        # Activ from 0.46 um, pSD.d from the ptap side
    ("nmos", 0.860, False),
    ("pmos", 0.765, True),        # Activ from 0.36 um, pSD.c inside the PMOS pSD
    ("pmos", 0.760, False),
])
def test_activ_against_ring_side(tmp_path, kind, x, fits):
    if fits:
        assert build_one(tmp_path, kind, x, 0.50, pad=1.44).is_file()
    else:
        with pytest.raises(RecipeError, match="Activ spans x"):
            build_one(tmp_path, kind, x, 0.50, pad=1.44)
