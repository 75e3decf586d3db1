import shutil
from pathlib import Path

import klayout.db as db
import pytest

from pulse_warden.layout import build

REPO = Path(__file__).resolve().parents[1]
CELLS = ("HINV_X1", "HBUF_X2")


def nm(value):
    return round(value * 1000)


class Gds:
    def __init__(self, path, cell):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(cell)

    def region(self, layer, datatype=0):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(layer, datatype))).merged()

    def labels(self):
        found = []
        shapes = self.cell.begin_shapes_rec(self.layout.layer(8, 25))
        while not shapes.at_end():
            text = shapes.shape().text
            found.append((text.string, shapes.trans() * db.Point(text.x, text.y)))
            shapes.next()
        return found


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    root = tmp_path_factory.mktemp("template")
    for cell in CELLS:
        shutil.copytree(REPO / "cells" / cell, root / "cells" / cell)
        build.build(cell, root=root)
    return root


@pytest.fixture(scope="module")
def hinv(root):
    return Gds(root / "build" / "gds" / "HINV_X1.gds", "HINV_X1")


# OUTLINE
def test_boundary(hinv):
    boundary = hinv.region(189, 4).bbox()
    assert boundary == db.Box(0, 0, nm(1.92), nm(5.04))
    assert boundary.width() % nm(0.48) == 0


@pytest.mark.parametrize("cell", CELLS)
def test_no_metal2_or_via1(root, cell):
    gds = Gds(root / "build" / "gds" / f"{cell}.gds", cell)
    assert gds.region(10).is_empty()
    assert gds.region(19).is_empty()


@pytest.mark.parametrize("cell", CELLS)
def test_nwell_bottom(root, cell):
    nwell = Gds(root / "build" / "gds" / f"{cell}.gds", cell).region(31)
    assert nwell.bbox().bottom == nm(2.23)


# RAILS
@pytest.mark.parametrize("low, high", [(-0.22, 0.22), (4.82, 5.26)], ids=["VSS", "VDD"])
def test_rail(hinv, low, high):
    metal = hinv.region(8)
    width = nm(1.92)
    assert (db.Region(db.Box(0, nm(low), width, nm(high))) - metal).is_empty()
    assert (metal.bbox().left, metal.bbox().right) == (0, width)

    # A strip 5 nm past either edge must not be solid metal, or the rail is wider than drawn.
    for strip in (db.Box(0, nm(low) - 5, width, nm(low)), db.Box(0, nm(high), width, nm(high) + 5)):
        assert not (db.Region(strip) - metal).is_empty()


@pytest.mark.parametrize("rail_y", [0.0, 5.04], ids=["VSS", "VDD"])
def test_rail_covers_tap_contacts(hinv, rail_y):
    rail = hinv.region(8) & db.Region(db.Box(0, nm(rail_y - 0.22), nm(1.92), nm(rail_y + 0.22)))
    contacts = db.Region([contact for contact in hinv.region(6).each()
                          if abs(contact.bbox().center().y - nm(rail_y)) < nm(0.2)])
    assert contacts.count() == 4
    assert (contacts - rail).is_empty()


# PINS
@pytest.mark.parametrize("cell, centres", [
    ("HINV_X1", {"A": 0.48, "Y": 1.44}),
    ("HBUF_X2", {"A": 0.48, "X": 2.40}),
], ids=CELLS)
def test_signal_pins_on_site_grid(root, cell, centres):
    gds = Gds(root / "build" / "gds" / f"{cell}.gds", cell)
    pins = gds.region(8, 2)
    found = {}
    for net, point in gds.labels():
        if net not in ("VDD", "VSS"):
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found[net] = [shape.bbox().center().x for shape in pins.interacting(probe).each()]
    assert found == {net: [nm(x)] for net, x in centres.items()}
    assert all(x % nm(0.48) == 0 for xs in found.values() for x in xs)


# TAP RINGS
@pytest.mark.parametrize("rail_y, below", [(0.0, True), (5.04, False)], ids=["ptap", "ntap"])
def test_tap_ring_closed(hinv, rail_y, below):
    activ = list(hinv.region(1).each())
    rings = [shape for shape in activ if shape.bbox().bottom < nm(rail_y) < shape.bbox().top]
    assert len(rings) == 1
    ring = rings[0]
    assert ring.holes() == 1

    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    nwell = nm(2.23)
    devices = db.Region([shape for shape in activ if shape != ring
                         and (shape.bbox().top < nwell if below else shape.bbox().bottom > nwell)])
    assert devices.count() == 1
    assert (devices - hole).is_empty()
