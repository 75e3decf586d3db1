"""Layers of an IHP SG13G2 cell, derived as the kit's LVS derives them."""

import fnmatch
import os
import re
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"

# DRAWN LAYERS (GDS layer, datatype), as the kit's LVS reads them
DRAWN = {
    "activ": [(1, 0), (1, 22)],             # drawing and filler
    "gatpoly": [(5, 0), (5, 22)],
    "cont": [(6, 0)],
    "nsd_block": [(7, 21)],
    "psd": [(14, 0)],
    "res": [(24, 0)],
    "nwell": [(31, 0)],
    "edgeseal": [(39, 0)],
    "pwell_block": [(46, 21)],
    "digisub": [(60, 0)],
    "recog_diode": [(99, 31)],
    "polyres": [(128, 0)],
}
TEXT = (63, 0)


class LayoutError(ValueError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the kit's layers and LVS deck cannot be found")
    path = Path(root) / KIT
    if not path.is_dir():
        raise LayoutError(f"no {KIT} under PDK_ROOT={root}")
    return path


def known_layers():
    """Every layer and datatype of the kit's layer properties."""
    path = kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise LayoutError(f"{path}: the kit's layer properties are missing")
    found = {tuple(map(int, pair)) for pair in re.findall(r"<source>(\d+)/(\d+)</source>", path.read_text())}
    if not found:
        raise LayoutError(f"{path}: no layer read")
    return found


def read_gds(path):
    """A layout whose every layer the kit knows; anything else stops the deck."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read: {str(error).splitlines()[0]}") from None
    if layout.cells() == 0:
        raise LayoutError(f"{path}: holds no cell")
    known = known_layers()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known:
            if any(not cell.shapes(index).is_empty() for cell in layout.each_cell()):
                raise LayoutError(f"{path}: layer {info.layer}/{info.datatype} is not a layer of {KIT}")
    return layout


def case_insensitive(pattern):
    return "".join(f"[{char.lower()}{char.upper()}]" if char.isalpha() else char for char in pattern)


class Layers:
    """Derived layers of one cell, flat, in database units."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        drawn = {name: self.drawn(specs) for name, specs in DRAWN.items()}
        self.__dict__.update(drawn)
        self.texts = self.read_texts()

        # WELLS
        chip = db.Region(cell.bbox())
        digisub_gap = self.digisub - self.digisub.sized(-1)
        self.pwell = chip - self.pwell_block - self.nwell - digisub_gap

        # ACTIVE AND GATES
        self.nactiv = self.activ - (self.psd + self.nsd_block)
        self.pactiv = self.activ & self.psd
        res_mark = self.polyres + self.res
        self.tgate = (self.gatpoly & self.activ) - res_mark
        self.ngate = self.nactiv & self.tgate
        self.pgate = self.pactiv & self.tgate

        # TAPS
        ntap1_mark = self.nwell.interacting(self.labelled("well"))
        self.ntap = (self.nactiv & self.nwell) - ntap1_mark - self.recog_diode - self.gatpoly
        self.ptap_all = (self.pactiv & self.pwell) - self.recog_diode - self.gatpoly
        self.ptap_rings = self.ptap_all - self.edgeseal

        # MOS ACTIVE
        self.nmos = (self.nactiv - self.nwell).merged().interacting(self.ngate)
        self.pmos = (self.pactiv & self.nwell).merged().interacting(self.pgate)

    def drawn(self, specs):
        region = db.Region()
        for layer, datatype in specs:
            index = self.layout.find_layer(layer, datatype)
            if index is not None:
                region += db.Region(self.cell.begin_shapes_rec(index))
        return region.merged()

    def read_texts(self):
        index = self.layout.find_layer(*TEXT)
        return db.Texts() if index is None else db.Texts(self.cell.begin_shapes_rec(index))

    def labelled(self, pattern):
        wanted = case_insensitive(pattern)
        chosen = db.Texts()
        for text in self.texts.each():
            if fnmatch.fnmatchcase(text.string, wanted):
                chosen.insert(text)
        return chosen

    def um(self, value):
        return value * self.dbu

    def box_um(self, box):
        return [round(self.um(box.left), 4), round(self.um(box.bottom), 4),
                round(self.um(box.right), 4), round(self.um(box.top), 4)]
