"""The kit's KLayout LVS on one cell or block, and what the decks read from its database."""

import json
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import layers as ly

LVS_MINUTES = 10                  # hang guard for one KLayout LVS run

# Runs the kit's LVS deck as it is, then records which of its layers hold the taps and the
# source and drain diffusion, because the database names derived layers only by number.
RUNSET = """# %include {deck}

require 'json'
File.write($layer_names, JSON.generate({{
  "ptap1" => l2n_data.layer_name(ptap.data),
  "ntap1" => l2n_data.layer_name(ntap.data),
  "nsd" => l2n_data.layer_name(nsd_fet.data),
  "psd" => l2n_data.layer_name(psd_fet.data),
}}))
"""
LAYERS = ("ptap1", "ntap1", "nsd", "psd")


class LvsError(RuntimeError):
    pass


def kit_deck():
    deck = ly.kit_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "sg13g2.lvs"
    if not deck.is_file():
        raise LvsError(f"{deck}: the kit's LVS deck is missing")
    return deck


@dataclass
class Run:
    database: Path
    layer_names: dict
    seconds: float


def run(gds, cell, cdl, folder):
    """The kit's LVS on one cell in deep mode, in its own folder."""
    if shutil.which("klayout") is None:
        raise LvsError("klayout is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runset = folder / "kit.lvs"
    runset.write_text(RUNSET.format(deck=kit_deck()))
    database, names, log = folder / f"{cell}.lvsdb", folder / "layer_names.json", folder / "lvs.log"
    for stale in (database, names):
        stale.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(runset), "-rd", "run_mode=deep",
               "-rd", f"input={Path(gds).resolve()}", "-rd", f"topcell={cell}",
               "-rd", f"schematic={Path(cdl).resolve()}", "-rd", f"report={database}",
               "-rd", f"target_netlist={folder / (cell + '_extracted.cir')}",
               "-rd", f"log={folder / 'kit.log'}", "-rd", f"layer_names={names}"]
    began = time.monotonic()
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=folder,
                                  timeout=LVS_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise LvsError(f"{cell}: the kit LVS ran over {LVS_MINUTES} minutes; see {log}") from None
    if done.returncode != 0 or not database.is_file() or not names.is_file():
        raise LvsError(f"{cell}: the kit LVS failed (exit {done.returncode}); see {log}")
    return Run(database, read_names(names), time.monotonic() - began)


def read_names(path):
    try:
        names = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LvsError(f"{path}: cannot be read: {error}") from None
    if not isinstance(names, dict) or any(not isinstance(names.get(key), str) for key in LAYERS):
        raise LvsError(f"{path}: needs the layer names of {', '.join(LAYERS)}")
    return names


def read(database):
    """The LVS database; a missing, empty or garbled file is an error."""
    database = Path(database)
    if not database.is_file() or database.stat().st_size == 0:
        raise LvsError(f"{database}: no LVS database")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(database))
    except RuntimeError as error:
        raise LvsError(f"{database}: cannot be read: {str(error).splitlines()[0]}") from None
    if lvs.netlist() is None or lvs.xref() is None or lvs.reference is None:
        raise LvsError(f"{database}: holds no layout netlist, schematic and cross-reference")
    return lvs


def layer(lvs, names, key, database):
    region = lvs.layer_by_name(names[key])
    if region is None:
        raise LvsError(f"{database}: no layer {names[key]} for {key}")
    return region
