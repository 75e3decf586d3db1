"""Builds build/gds/CELL.gds from cells/CELL/layout.py."""

import sys
from pathlib import Path

import klayout.db as db

from .. import cli
from . import magic
from . import recipe as rc
from . import template as tp

PAD = tp.CONTACT_POLY
PAD_METAL = 0.26
COLUMN_METAL = 0.26
ENDCAP = 0.18                # Gat.c, as the kit's device generator draws it
POLY_SPACE = 0.18            # Gat.b


def activ_edges(device, generated):
    """Bottom and top of the device's Activ in um, after placement."""
    height = generated.activ.height() * tp.DBU
    if device.kind == "nmos":
        bottom = tp.NMOS_BOTTOM if device.y is None else device.y
        return bottom, bottom + height
    top = tp.PMOS_TOP if device.y is None else device.y
    return top - height, top


def contact_band(device, edges):
    """y of the bottom and top of the gate contact of a device."""
    bottom, top = edges
    toward_top = (device.kind == "nmos") == (device.side == "in")
    if toward_top:
        return top + device.gap, top + device.gap + tp.CONT_SIZE
    return bottom - device.gap - tp.CONT_SIZE, bottom - device.gap


def tap_contacts(rail):
    """y centres of the contacts of a tap column to VSS or VDD."""
    if rail == "VSS":
        return [0.42 + 0.34 * index for index in range(5)]
    return [tp.NTAP_INNER[0] + 0.15 + 0.34 * index for index in range(7)]


def column_reach(rail):
    """Bottom and top of a tap column's Metal1, which runs from its contacts into its rail."""
    centres = tap_contacts(rail)
    half = tp.CONT_SIZE / 2
    if rail == "VSS":
        return 0, centres[-1] + half + tp.METAL1_ENDCAP
    return centres[0] - half - tp.METAL1_ENDCAP, tp.HEIGHT


class Builder:
    def __init__(self, recipe, device_folder):
        self.recipe = recipe
        self.layout = db.Layout()
        self.layout.dbu = tp.DBU
        self.cell = self.layout.create_cell(recipe.cell)
        self.template = tp.Template(self.layout, self.cell, recipe.sites, solid=recipe.solid)
        self.device_folder = Path(device_folder)
        self.placed = {}
        self.spans = {}

    def add(self, spec, shape):
        self.cell.shapes(self.layout.layer(*spec)).insert(shape)

    def build(self):
        self.template.draw()
        self.place_devices()
        for bar in self.recipe.bars:
            self.draw_bar(bar)
        for strap in self.recipe.straps:
            self.draw_strap(strap)
        for tap in self.recipe.taps:
            self.draw_tap(tap)
        for jumper in self.recipe.jumpers:
            self.draw_jumper(jumper)
        for wire in self.recipe.wires:
            self.draw_wire(wire)
        self.draw_pins()
        self.merge()
        return self.layout

    # DEVICES
    def place_devices(self):
        wanted = [(d.kind, d.w, d.nf) for d in self.recipe.devices]
        if not wanted:
            return
        paths = magic.generate(wanted, self.device_folder)
        for device in self.recipe.devices:
            generated = magic.Device(paths[magic.device_key(device.kind, device.w, device.nf)], device.nf)
            edges = activ_edges(device, generated)
            shift = db.Trans(tp.um(device.x) - generated.gates[0], tp.um(edges[0]) - generated.activ.bottom)
            placed = generated.activ.transformed(shift)
            self.check_fit(device, edges, (placed.left * tp.DBU, placed.right * tp.DBU))
            for spec, region in generated.regions.items():
                self.cell.shapes(self.layout.layer(*spec)).insert(region.transformed(shift))
            self.placed[device.name] = edges
            self.spans[device.name] = (placed.left * tp.DBU, placed.right * tp.DBU)
            if device.pad is not None:
                self.draw_pad(device, edges)

    def check_fit(self, device, edges, span):
        """Stops a device or gate contact that would reach its tap ring."""
        width = self.recipe.width
        where = f"{self.recipe.path}: {device.name}"
        activ_left, activ_right = span
        if device.kind == "nmos":
            side, low, high = tp.NMOS_LEFT, tp.NMOS_BOTTOM, tp.NMOS_TOP
            poly_low = tp.PTAP_OUTER[1] + tp.POLY_TO_TAP
            poly_high = tp.PTAP_INNER[0] - tp.POLY_TO_TAP
            poly_side = tp.PTAP_SIDE + tp.POLY_TO_TAP
        else:
            side, low, high = tp.PMOS_LEFT, tp.PMOS_BOTTOM, tp.PMOS_TOP
            poly_low = tp.NTAP_INNER[1] + tp.POLY_TO_TAP
            poly_high = tp.NTAP_OUTER[0] - tp.POLY_TO_TAP
            poly_side = tp.NTAP_SIDE + tp.POLY_TO_TAP
        eps = 1e-6
        if activ_left < side - eps or activ_right > width - side + eps:
            raise rc.RecipeError(f"{where} Activ spans x {activ_left:.3f} to {activ_right:.3f}, "
                                 f"outside {side:.3f} to {width - side:.3f}")
        if edges[0] < low - eps or edges[1] > high + eps:
            raise rc.RecipeError(f"{where} Activ spans y {edges[0]:.3f} to {edges[1]:.3f}, "
                                 f"outside {low:.3f} to {high:.3f}")
        if device.pad is None:
            return
        band = self.poly_band(device, edges)
        if band[0] < poly_low - eps or band[1] > poly_high + eps:
            raise rc.RecipeError(f"{where} gate contact GatPoly spans y {band[0]:.3f} to {band[1]:.3f}, "
                                 f"outside {poly_low:.3f} to {poly_high:.3f}")
        if device.pad - PAD / 2 < poly_side - eps or device.pad + PAD / 2 > width - poly_side + eps:
            raise rc.RecipeError(f"{where} gate contact at x {device.pad} reaches the ring side")

    def poly_band(self, device, edges):
        low, high = contact_band(device, edges)
        return low - tp.CONT_OVER_POLY, high + tp.CONT_OVER_POLY

    def draw_pad(self, device, edges):
        low, high = contact_band(device, edges)
        band = self.poly_band(device, edges)
        gates = [device.gate(index) for index in range(device.nf)]
        left = min(gates + [device.pad]) - 0.065
        right = max(gates + [device.pad]) + 0.065
        self.add(tp.GATPOLY, tp.box(min(left, device.pad - PAD / 2), band[0],
                                    max(right, device.pad + PAD / 2), band[1]))
        self.join_gates(device, edges, band)
        half = tp.CONT_SIZE / 2
        centre = (low + high) / 2
        self.add(tp.CONT, tp.box(device.pad - half, low, device.pad + half, high))
        across, along = device.pad_width / 2, PAD_METAL / 2
        self.add(tp.METAL1, tp.box(device.pad - across, centre - along, device.pad + across, centre + along))

    def join_gates(self, device, edges, band):
        """Extends each gate finger from its Activ to the poly band."""
        bottom, top = edges
        for index in range(device.nf):
            x = device.gate(index)
            if band[0] >= top:
                self.add(tp.GATPOLY, tp.box(x - 0.065, top, x + 0.065, band[1]))
            else:
                self.add(tp.GATPOLY, tp.box(x - 0.065, band[0], x + 0.065, bottom))

    def draw_bar(self, bar):
        devices = [self.recipe.device(name) for name in bar.devices]
        if bar.y is not None:
            band = (bar.y - bar.width / 2, bar.y + bar.width / 2)
            gates = [d.gate(i) for d in devices for i in range(d.nf)]
            self.check_bar(bar, devices[0].kind, band, (min(gates) - 0.065, max(gates) + 0.065))
        else:
            padded = [d for d in devices if d.pad is not None]
            bands = {tuple(round(v, 6) for v in self.poly_band(d, self.placed[d.name])) for d in padded}
            if len(bands) != 1:
                raise rc.RecipeError(f"{self.recipe.path}: a poly bar needs a device with a pad, "
                                     f"and its padded devices need one contact band")
            band = bands.pop()
        gates = [d.gate(i) for d in devices for i in range(d.nf)]
        self.add(tp.GATPOLY, tp.box(min(gates) - 0.065, band[0], max(gates) + 0.065, band[1]))
        for device in devices:
            self.join_gates(device, self.placed[device.name], band)

    def check_bar(self, bar, kind, band, span):
        """Stops a bar of its own band that would reach a tap ring or a device of its row."""
        if kind == "nmos":
            limits = (tp.PTAP_OUTER[1] + tp.POLY_TO_TAP, tp.PTAP_INNER[0] - tp.POLY_TO_TAP)
        else:
            limits = (tp.NTAP_INNER[1] + tp.POLY_TO_TAP, tp.NTAP_OUTER[0] - tp.POLY_TO_TAP)
        eps = 1e-6
        if band[0] < limits[0] - eps or band[1] > limits[1] + eps:
            raise rc.RecipeError(f"{self.recipe.path}: poly bar of {bar.devices} spans y {band[0]:.3f} to "
                                 f"{band[1]:.3f}, outside {limits[0]:.3f} to {limits[1]:.3f}")
        for device in self.recipe.devices:
            if device.kind != kind:
                continue
            # a gate of another device ends ENDCAP past its Activ and keeps Gat.b from the bar
            clear = tp.POLY_TO_TAP if device.name in bar.devices else ENDCAP + POLY_SPACE
            bottom, top = self.placed[device.name]
            left, right = self.spans[device.name]
            if left > span[1] + clear - eps or right < span[0] - clear + eps:
                continue
            if band[0] < top + clear - eps and band[1] > bottom - clear + eps:
                raise rc.RecipeError(f"{self.recipe.path}: poly bar of {bar.devices} comes within {clear} um "
                                     f"of the Activ of {device.name}")

    # METAL1
    def draw_strap(self, strap):
        device = self.recipe.device(strap.device)
        bottom, top = self.placed[device.name]
        x = device.column(strap.column)
        half = COLUMN_METAL / 2
        if strap.rail == "VSS":
            self.add(tp.METAL1, tp.box(x - half, 0, x + half, bottom + 0.2))
        else:
            self.add(tp.METAL1, tp.box(x - half, top - 0.2, x + half, tp.HEIGHT))

    def draw_jumper(self, jumper):
        half = PAD / 2
        self.add(tp.GATPOLY, tp.box(jumper.x1 - half, jumper.y - half, jumper.x2 + half, jumper.y + half))
        for x in (jumper.x1, jumper.x2):
            cont = tp.CONT_SIZE / 2
            metal = PAD_METAL / 2
            self.add(tp.CONT, tp.box(x - cont, jumper.y - cont, x + cont, jumper.y + cont))
            self.add(tp.METAL1, tp.box(x - metal, jumper.y - metal, x + metal, jumper.y + metal))

    def draw_tap(self, tap):
        half = tp.CONT_SIZE / 2
        centres = tap_contacts(tap.rail)
        reach = column_reach(tap.rail)
        for y in centres:
            self.add(tp.CONT, tp.box(tap.x - half, y - half, tap.x + half, y + half))
        metal = COLUMN_METAL / 2
        self.add(tp.METAL1, tp.box(tap.x - metal, reach[0], tap.x + metal, reach[1]))

    def draw_wire(self, wire):
        half = wire.width / 2
        for (x1, y1), (x2, y2) in zip(wire.points, wire.points[1:]):
            self.add(tp.METAL1, tp.box(min(x1, x2) - half, min(y1, y2) - half,
                                       max(x1, x2) + half, max(y1, y2) + half))

    def draw_pins(self):
        width = self.recipe.width
        rails = {"VSS": 0.0, "VDD": tp.HEIGHT}
        for net, y in rails.items():
            shape = tp.box(0, y - tp.RAIL_WIDTH / 2, width, y + tp.RAIL_WIDTH / 2)
            self.add(tp.METAL1_PIN, shape)
            self.label(net, width / 2, y)
        for pin in self.recipe.pins:
            shape = tp.box(pin.x - pin.width / 2, pin.y1, pin.x + pin.width / 2, pin.y2)
            self.add(tp.METAL1, shape)
            self.add(tp.METAL1_PIN, shape)
            self.label(pin.net, pin.x, (pin.y1 + pin.y2) / 2)

    def label(self, net, x, y):
        text = db.Text(net, db.Trans(tp.um(x), tp.um(y)))
        self.cell.shapes(self.layout.layer(*tp.METAL1_TEXT)).insert(text)

    def merge(self):
        for spec in (tp.ACTIV, tp.GATPOLY, tp.CONT, tp.METAL1, tp.METAL1_PIN, tp.PSD, tp.NWELL):
            index = self.layout.layer(*spec)
            shapes = self.cell.shapes(index)
            region = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(region)


def build(cell, root=Path("."), out=None):
    root = Path(root)
    recipe = rc.load(root / "cells" / cell / "layout.py", cell)
    builder = Builder(recipe, root / "build" / "magic" / cell)
    layout = builder.build()
    out = Path(out) if out else root / "build" / "gds" / f"{cell}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def main(argv=None):
    return cli.per_cell("Build hlib cell layouts from their recipes", build,
                        (rc.RecipeError, magic.MagicError, ValueError), argv=argv)

if __name__ == "__main__":
    sys.exit(main())
