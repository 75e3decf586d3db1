"""Placement recipes: the devices of a cell, their columns and the wires between them."""

import importlib.util
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import template as tp

GATE_PITCH = 0.51            # gate to gate through a shared contact column
COLUMN_OFFSET = 0.255        # gate centre to contact column centre


class RecipeError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str                # nmos or pmos
    x: float                 # centre of the first gate
    w: float                 # width of one finger
    nf: int = 1
    pad: float | None = None     # x of the gate contact; None for a gate joined by poly only
    side: str = "in"         # gate contact toward the other row ("in") or toward the rail ("out")
    y: float | None = None   # Activ edge nearest the rail; default from the template
    gap: float = 0.16        # Activ edge to gate contact; more leaves a Metal1 track between them
    pad_width: float = 0.26  # Metal1 of the gate contact across the gate; 0.16 lets a wire pass 0.34 from the pad

    def column(self, index):
        return self.x - COLUMN_OFFSET + index * GATE_PITCH

    def gate(self, index):
        return self.x + index * GATE_PITCH


@dataclass(frozen=True)
class Wire:
    net: str
    width: float
    points: tuple


@dataclass(frozen=True)
class Strap:
    device: str
    column: int
    rail: str                # VDD or VSS


@dataclass(frozen=True)
class Pin:
    net: str
    x: float
    y1: float
    y2: float
    width: float = 0.29


@dataclass(frozen=True)
class TapColumn:
    """Contacts up a solid tap, tied by Metal1 to the rail of its well."""
    x: float
    rail: str                # VSS for the ptap, VDD for the ntap


@dataclass(frozen=True)
class Jumper:
    """GatPoly between the two inner ring sides, so that a Metal1 net can pass under others."""
    net: str
    x1: float
    x2: float
    y: float = 2.21


@dataclass(frozen=True)
class PolyBar:
    """GatPoly joining gates of one row, on the side of their gate contacts or, with y, at a band of its own."""
    devices: tuple
    y: float | None = None   # centre of a bar away from the gate contacts, such as one under the NMOS row
    width: float = 0.13


@dataclass
class Recipe:
    cell: str
    sites: int
    devices: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    bars: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)
    solid: bool = False
    path: Path | None = None

    @property
    def width(self):
        return self.sites * tp.SITE_WIDTH

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise RecipeError(f"{self.path}: no device {name!r}")


# recipe name: (Recipe field, class of its items)
ITEMS = {"DEVICES": ("devices", Mos), "WIRES": ("wires", Wire), "STRAPS": ("straps", Strap),
         "PINS": ("pins", Pin), "BARS": ("bars", PolyBar), "TAPS": ("taps", TapColumn),
         "JUMPERS": ("jumpers", Jumper)}
REQUIRED = {"SITES": int}
OPTIONAL = {**{name: list for name in ITEMS}, "SOLID": bool}


def load(path, cell=None):
    """Read cells/CELL/layout.py; every problem is a RecipeError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise RecipeError(f"{path}: no such recipe")
    spec = importlib.util.spec_from_file_location(f"recipe_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:                      # a recipe is user code: report any failure
        raise RecipeError(f"{path}: cannot be read: {type(error).__name__}: {error}") from error
    values = {}
    for name, kind in {**REQUIRED, **OPTIONAL}.items():
        if not hasattr(module, name):
            if name in REQUIRED:
                raise RecipeError(f"{path}: {name} is missing")
            continue
        value = getattr(module, name)
        if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
            raise RecipeError(f"{path}: {name} must be {kind.__name__}, not {type(value).__name__}")
        values[name] = value
    items = {field_name: list(values.get(name, [])) for name, (field_name, _) in ITEMS.items()}
    recipe = Recipe(cell=cell or path.parent.name, sites=values["SITES"], solid=values.get("SOLID", False),
                    path=path, **items)
    check(recipe)
    return recipe


def check(recipe):
    where = recipe.path
    if recipe.sites < 1:
        raise RecipeError(f"{where}: SITES must be at least 1")
    for name, (field_name, kind) in ITEMS.items():
        for item in getattr(recipe, field_name):
            if not isinstance(item, kind):
                raise RecipeError(f"{where}: {name} holds {item!r}, not a {kind.__name__}")
    names = [device.name for device in recipe.devices]
    if len(names) != len(set(names)):
        raise RecipeError(f"{where}: device names repeat")
    for device in recipe.devices:
        if device.kind not in ("nmos", "pmos"):
            raise RecipeError(f"{where}: {device.name} has kind {device.kind!r}")
        if device.side not in ("in", "out"):
            raise RecipeError(f"{where}: {device.name} has side {device.side!r}")
        if device.gap < 0.14:                        # Cnt.e
            raise RecipeError(f"{where}: {device.name} has its gate contact {device.gap} um from Activ")
        if device.nf < 1 or not 0.15 <= device.w <= 1.5:
            raise RecipeError(f"{where}: {device.name} has w={device.w} nf={device.nf}")
        optional = tuple(value for value in (device.pad, device.y) if value is not None)
        if not tp.CONT_SIZE - 1e-9 <= device.pad_width <= 0.5:
            raise RecipeError(f"{where}: {device.name} has a gate contact {device.pad_width} um wide")
        for value in (device.x, device.w, device.gap, device.pad_width / 2) + optional:
            if not math.isfinite(value) or not tp.on_grid(value):
                raise RecipeError(f"{where}: {device.name} has {value} off the 5 nm grid")
    for strap in recipe.straps:
        if strap.rail not in ("VDD", "VSS"):
            raise RecipeError(f"{where}: strap to {strap.rail!r}")
        device = recipe.device(strap.device)
        if not 0 <= strap.column <= device.nf:
            raise RecipeError(f"{where}: {strap.device} has no column {strap.column}")
    for wire in recipe.wires:
        for value in (wire.width / 2,) + tuple(v for point in wire.points for v in point):
            if not tp.on_grid(value):
                raise RecipeError(f"{where}: wire of {wire.net} has {value} off the 5 nm grid")
        if len(wire.points) < 2:
            raise RecipeError(f"{where}: wire of {wire.net} needs two points")
        for (x1, y1), (x2, y2) in zip(wire.points, wire.points[1:]):
            if x1 != x2 and y1 != y2:
                raise RecipeError(f"{where}: wire of {wire.net} bends off 90 degrees at {(x2, y2)}")
    for pin in recipe.pins:
        for value in (pin.x - pin.width / 2, pin.x + pin.width / 2, pin.y1, pin.y2):
            if not tp.on_grid(value):
                raise RecipeError(f"{where}: pin {pin.net} has an edge at {value}, off the 5 nm grid")
        if abs(pin.x / tp.SITE_WIDTH - round(pin.x / tp.SITE_WIDTH)) > 1e-6:
            raise RecipeError(f"{where}: pin {pin.net} at x={pin.x} is off the {tp.SITE_WIDTH} um grid")
        if not 0 < pin.x < recipe.width:
            raise RecipeError(f"{where}: pin {pin.net} at x={pin.x} is outside the cell")
    for tap in recipe.taps:
        if tap.rail not in ("VDD", "VSS"):
            raise RecipeError(f"{where}: tap column to {tap.rail!r}")
        if not recipe.solid:
            raise RecipeError(f"{where}: tap columns need SOLID = True")
    low = tp.PTAP_INNER[1] + tp.POLY_TO_TAP + tp.CONTACT_POLY / 2
    high = tp.NTAP_INNER[0] - tp.POLY_TO_TAP - tp.CONTACT_POLY / 2
    for jumper in recipe.jumpers:
        for value in (jumper.x1, jumper.x2, jumper.y):
            if not tp.on_grid(value):
                raise RecipeError(f"{where}: jumper of {jumper.net} has {value} off the 5 nm grid")
        if not low - 1e-9 <= jumper.y <= high + 1e-9:
            raise RecipeError(f"{where}: jumper of {jumper.net} at y={jumper.y} touches a ring")
    for bar in recipe.bars:
        for name in bar.devices:
            recipe.device(name)
        if bar.y is not None:
            for value in (bar.y, bar.width / 2):
                if not tp.on_grid(value):
                    raise RecipeError(f"{where}: poly bar of {bar.devices} has {value} off the 5 nm grid")
            kinds = {recipe.device(name).kind for name in bar.devices}
            if len(kinds) != 1:
                raise RecipeError(f"{where}: poly bar of {bar.devices} joins NMOS and PMOS")
