import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from pulse_warden.layout import build, lef

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def nm(value):
    return round(float(value) * 1000)


def parse(text):
    macro = {"pins": {}, "obs": {"rects": []}}
    section = macro
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            section = macro["pins"][words[1]] = {"rects": []}
        elif words[0] == "OBS":
            section = macro["obs"]
        elif words[0] == "RECT":
            section["rects"].append(db.Box(*(nm(value) for value in words[1:5])))
        elif words[0] in ("SIZE", "SITE", "DIRECTION", "USE"):
            section[words[0]] = " ".join(words[1:])
    return macro


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    root = tmp_path_factory.mktemp("lef")
    shutil.copytree(REPO / "cells" / "HINV_X1", root / "cells" / "HINV_X1")
    build.build("HINV_X1", root=root)
    return root


@pytest.fixture(scope="module")
def macro(root):
    return parse(lef.write("HINV_X1", root=root).read_text())


# MACRO
def test_size_and_site(macro):
    assert macro["SIZE"] == "1.92 BY 5.04"
    assert macro["SITE"] == "hlib_site"


@pytest.mark.parametrize("pin, direction, use", [
    ("A", "INPUT", "SIGNAL"),
    ("Y", "OUTPUT", "SIGNAL"),
    ("VDD", "INOUT", "POWER"),
    ("VSS", "INOUT", "GROUND"),
])
def test_pin(macro, pin, direction, use):
    assert (macro["pins"][pin]["DIRECTION"], macro["pins"][pin]["USE"]) == (direction, use)


def test_pin_names(macro):
    assert list(macro["pins"]) == ["A", "Y", "VDD", "VSS"]


def test_abstract_covers_metal1(root, macro):
    layout = db.Layout()
    layout.read(str(root / "build" / "gds" / "HINV_X1.gds"))
    cell = layout.cell("HINV_X1")
    metal = db.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged()

    sections = [macro["obs"], *macro["pins"].values()]
    abstract = db.Region([rect for section in sections for rect in section["rects"]]).merged()
    assert (metal - abstract).is_empty()
    assert abstract.area() == metal.area()


# ERRORS
@pytest.mark.parametrize("case, reason", [
    ("no_pininfo.cdl", "HINV_X1 has no *.PININFO line"),
    ("pininfo_extra_port.cdl", "differs from the ports"),
])
def test_bad_cdl(root, tmp_path, case, reason):
    shutil.copytree(root / "build" / "gds", tmp_path / "build" / "gds")
    cdl = tmp_path / "cells" / "HINV_X1" / "HINV_X1.cdl"
    cdl.parent.mkdir(parents=True)
    shutil.copy(CASES / case, cdl)
    with pytest.raises(lef.LefError, match=re.escape(str(cdl))) as error:
        lef.write("HINV_X1", root=tmp_path)
    assert reason in str(error.value)
    assert not (tmp_path / "build" / "lef").exists()


def test_missing_gds(tmp_path):
    shutil.copytree(REPO / "cells" / "HINV_X1", tmp_path / "cells" / "HINV_X1")
    gds = tmp_path / "build" / "gds" / "HINV_X1.gds"
    with pytest.raises(lef.LefError, match=re.escape(f"{gds}: missing")):
        lef.write("HINV_X1", root=tmp_path)
    assert not (tmp_path / "build" / "lef").exists()


# READING
MACRO = "MACRO INV\n  SIZE 1.92 BY 5.04 ;\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n  END A\nEND INV\n"


def test_read_macro_size_and_pins(tmp_path):
    path = tmp_path / "INV.lef"
    path.write_text(MACRO)
    size, pins = lef.read_macro(path, "INV")
    assert size == (1.92, 5.04)
    assert pins == [{"name": "A", "direction": "INPUT", "use": "SIGNAL"}]


@pytest.mark.parametrize("text, message", [
    (MACRO.replace("END INV\n", ""), "no complete MACRO INV"),
    (MACRO.replace("  SIZE 1.92 BY 5.04 ;\n", ""), "has no SIZE"),
    (MACRO.replace("1.92", "wide"), "not numeric"),
    (MACRO.replace("    USE SIGNAL ;\n", ""), "has no USE"),
])
def test_read_macro_refuses_a_broken_macro(tmp_path, text, message):
    path = tmp_path / "INV.lef"
    path.write_text(text)
    with pytest.raises(lef.LefError, match=message):
        lef.read_macro(path, "INV")
