import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pulse_warden import cdl
from pulse_warden.layout import recipe
from pulse_warden.views import function, spice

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
    "TIEHI": ("HI", lambda v: True),
    "TIELO": ("LO", lambda v: False),
    "HTAG2_X1": ("Y", lambda v: (not v["A"]) if v["A"] == v["B"] else None),     # None: Y floats
}


@pytest.mark.parametrize("cell", TRUTH)
def test_verilog_model_is_the_cells_function(cell):
    logic = function.read(cell, REPO)
    output, expected = TRUTH[cell]
    assert list(logic.outputs) == [output]
    for bits in itertools.product((False, True), repeat=len(logic.inputs)):
        vector = dict(zip(logic.inputs, bits))
        wanted = expected(vector)
        assert logic.value(output, vector) == (None if wanted is None else bool(wanted)), (cell, vector)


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


# TIE CELLS
TIE_DECK = REPO / "tests" / "cases" / "ties" / "ties_dc.sp"
TIE_CELLS = ("TIEHI", "TIELO")
EXTRACTED = REPO / "build" / "extracted"
SETTLED = 0.01                   # share of VDD from the rail
VALUES = ("v(hi_free)", "v(lo_free)", "v(hi_forced)", "v(lo_forced)",
          "hi_held", "lo_held", "hi_back", "lo_back", "hi_free_end", "lo_free_end")


def run_ties(folder, netlists=EXTRACTED):
    """Every value that the tie deck prints at tt, from the netlists found in netlists."""
    folder.mkdir(parents=True, exist_ok=True)
    tt = next(corner for corner in spice.corners() if corner.name == "tt")
    (folder / "header.spice").write_text("\n".join(spice.header(tt)) + "\n")
    (folder / ".spiceinit").write_text(spice.spiceinit())
    for cell in TIE_CELLS:
        if (netlists / f"{cell}.spice").is_file():
            shutil.copy(netlists / f"{cell}.spice", folder)
    shutil.copy(TIE_DECK, folder)
    run = subprocess.run(["ngspice", "-b", TIE_DECK.name], cwd=folder, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"error|failed|aborted", text, re.I):
        raise RuntimeError(f"ngspice failed on the tie deck (exit {run.returncode}):\n{text[-2000:]}")
    found = {}
    for name, value in re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        if name in found:
            raise RuntimeError(f"{name} printed twice")
        found[name] = float(value)
    missing = [name for name in VALUES if name not in found]
    if missing:
        raise RuntimeError(f"the tie deck printed no {' '.join(missing)}")
    return found, tt.vdd


def settled(value, rail, vdd):
    return abs(value - rail) <= SETTLED * vdd


def test_tie_cells_hold_their_rails_and_return_to_them(tmp_path):
    found, vdd = run_ties(tmp_path)
    for name in ("v(hi_free)", "hi_free_end", "hi_back"):
        assert settled(found[name], vdd, vdd), (name, found[name])
    for name in ("v(lo_free)", "lo_free_end", "lo_back"):
        assert settled(found[name], 0, vdd), (name, found[name])

    # the switches really held each output on the other rail before they opened
    for name in ("v(hi_forced)", "hi_held"):
        assert settled(found[name], 0, vdd), (name, found[name])
    for name in ("v(lo_forced)", "lo_held"):
        assert settled(found[name], vdd, vdd), (name, found[name])


def test_settled_is_one_percent_of_vdd_from_either_rail():
    assert settled(0.0119, 0, 1.2) and not settled(0.0121, 0, 1.2)
    assert settled(1.1881, 1.2, 1.2) and not settled(1.1879, 1.2, 1.2)


def test_tie_deck_fails_without_a_netlist(tmp_path):
    (tmp_path / "netlists").mkdir()
    shutil.copy(EXTRACTED / "TIEHI.spice", tmp_path / "netlists")
    with pytest.raises(RuntimeError, match="exit 1"):
        run_ties(tmp_path / "run", tmp_path / "netlists")


def test_tie_deck_fails_on_a_garbled_netlist(tmp_path):
    (tmp_path / "netlists").mkdir()
    shutil.copy(EXTRACTED / "TIEHI.spice", tmp_path / "netlists")
    text = (EXTRACTED / "TIELO.spice").read_text()
    (tmp_path / "netlists" / "TIELO.spice").write_text(text.replace("sg13_lv_nmos", "sg13_lv_nmo", 1))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_ties(tmp_path / "run", tmp_path / "netlists")
