import klayout.db as db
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


# POLY BAR UNDER THE NMOS ROW
UNDER = """from pulse_warden.layout.recipe import Mos, PolyBar
SITES = 6
DEVICES = [
    Mos("M0", "nmos", x=0.96, w=0.50, y=0.71, pad=0.48),
    Mos("M1", "nmos", x=1.47, w=0.50, y=0.71, pad=1.44),
    Mos("M2", "nmos", x=1.98, w=0.50, y=0.71),
]
BARS = [PolyBar(("M0", "M2"), y={y})]
"""


def build_under(root, y):
    folder = root / "cells" / "T"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "layout.py").write_text(UNDER.format(y=y))
    return build.build("T", root=root)


# The bar passes under M1, whose gate ends 0.18 um below its Activ at 0.71 um and keeps Gat.b from the bar.
@pytest.mark.parametrize("y, reason", [
    (0.285, None),
    (0.29, "comes within 0.36 um of the Activ of M1"),
    (0.28, "outside 0.220 to 1.670"),
])
def test_bar_under_the_row(tmp_path, y, reason):
    if reason is None:
        assert build_under(tmp_path, y).is_file()
    else:
        with pytest.raises(RecipeError, match=reason):
            build_under(tmp_path, y)


def test_bar_with_two_contact_bands(tmp_path):
    folder = tmp_path / "cells" / "T"
    folder.mkdir(parents=True)
    (folder / "layout.py").write_text(
        "from pulse_warden.layout.recipe import Mos, PolyBar\nSITES = 5\n"
        'DEVICES = [Mos("M0", "nmos", x=0.96, w=0.50, pad=0.48), Mos("M1", "nmos", x=1.47, w=0.50, pad=1.44, gap=0.20)]\n'
        'BARS = [PolyBar(("M0", "M1"))]\n')
    with pytest.raises(RecipeError, match="one contact band"):
        build.build("T", root=tmp_path)


@pytest.mark.parametrize("width", [0.16, 0.26])
def test_gate_contact_metal(tmp_path, width):
    folder = tmp_path / "cells" / "T"
    folder.mkdir(parents=True)
    (folder / "layout.py").write_text(
        'from pulse_warden.layout.recipe import Mos\nSITES = 4\n'
        f'DEVICES = [Mos("M0", "nmos", x=0.96, w=0.50, pad=0.48, pad_width={width})]\n')
    layout = db.Layout()
    layout.read(str(build.build("T", root=tmp_path)))
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(8, 0))).merged()
    pad = [box for box in (polygon.bbox() for polygon in metal.each()) if box.center().x == 480]
    assert [box.width() * layout.dbu for box in pad] == [pytest.approx(width)]
