"""Transistors from the kit's Magic device generators, run in batch."""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

DEVICE_NAMES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
TIMEOUT = 300


class MagicError(RuntimeError):
    pass


def device_key(kind, width, fingers):
    return f"{kind}_w{int(round(width * 1000))}_nf{fingers}"


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set, so the kit's Magic set-up cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic set-up at {path}")
    return path


def tcl_script(devices):
    """Magic Tcl that draws each device in a cell of its own and writes its GDS."""
    lines = []
    for kind, width, fingers in devices:
        key = device_key(kind, width, fingers)
        name = DEVICE_NAMES[kind]
        lines += [
            f"load {key} -silent",
            "box 0 0 0 0",
            f"set pars [sg13g2::{name}_defaults]",
            f"dict set pars w {width:.3f}",
            f"dict set pars nf {fingers}",
            # gate contacts and vias are drawn by the template builder, not here
            "dict set pars topc 0",
            "dict set pars botc 0",
            "dict set pars viasrc 0",
            "dict set pars viadrn 0",
            "dict set pars viagate 0",
            "dict set pars doports 0",
            f"magic::gencell sg13g2::{name} {key}_dev {{*}}$pars",
            "select top cell",
            f"gds write {key}.gds",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def generate(devices, folder):
    """Draw every (kind, width, fingers) in one Magic run; returns key -> GDS path."""
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    unique = sorted(set(devices))
    for kind, _, _ in unique:
        if kind not in DEVICE_NAMES:
            raise MagicError(f"unknown device kind {kind!r}")
    script = folder / "devices.tcl"
    script.write_text(tcl_script(unique))
    for stale in folder.glob("*.gds"):
        stale.unlink()
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name]
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                             stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"Magic did not finish within {TIMEOUT} s in {folder}") from error
    (folder / "magic.out").write_text(run.stdout + run.stderr)
    paths = {}
    for kind, width, fingers in unique:
        key = device_key(kind, width, fingers)
        path = folder / f"{key}.gds"
        if not path.is_file():
            raise MagicError(f"Magic wrote no {path.name}; see {folder / 'magic.out'}")
        paths[key] = path
    return paths


class Device:
    """Geometry of one generated transistor, with its Activ and gates located."""

    KEEP = [(1, 0), (5, 0), (6, 0), (8, 0)]     # Activ, GatPoly, Cont, Metal1

    def __init__(self, path, fingers):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        self.layout = layout
        self.cell = top
        self.regions = {}
        for spec in self.KEEP:
            index = layout.find_layer(*spec)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[spec] = region.merged()
        activ = self.regions[(1, 0)]
        if activ.is_empty():
            raise MagicError(f"{path}: the generated device has no Activ")
        self.activ = activ.bbox()
        gates = (self.regions[(5, 0)] & activ).merged()
        centres = sorted(polygon.bbox().center().x for polygon in gates.each())
        if len(centres) != fingers:
            raise MagicError(f"{path}: expected {fingers} gates, found {len(centres)}")
        self.gates = centres
