"""LEF abstracts written from the cell layouts and the CDL port directions."""

import sys
from pathlib import Path

import klayout.db as db

from .. import cdl, cli
from . import template as tp

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


# READING
def read_macro(path, cell):
    """SIZE and the pins (direction, use) of one macro of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such LEF file")
    size, pins, pin, inside, closed = None, [], None, False, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "MACRO":
            inside = len(words) > 1 and words[1] == cell
        elif not inside:
            continue
        elif words[0] == "SIZE":
            if len(words) < 4 or words[2] != "BY":
                raise LefError(f"{path}: line {number}: SIZE is not 'SIZE width BY height'")
            try:
                size = (float(words[1]), float(words[3]))
            except ValueError:
                raise LefError(f"{path}: line {number}: SIZE {words[1]} BY {words[3]} is not numeric") from None
        elif words[0] == "PIN" and pin is None:
            pin = {"name": words[1], "direction": None, "use": None}
        elif words[0] in ("DIRECTION", "USE") and pin is not None and len(words) > 1:
            pin[words[0].lower()] = words[1].upper()
        elif words[0] == "END" and len(words) > 1:
            if pin is not None and words[1] == pin["name"]:
                pins.append(pin)
                pin = None
            elif words[1] == cell:
                closed = True
                break
    if not closed:
        raise LefError(f"{path}: no complete MACRO {cell}")
    if size is None:
        raise LefError(f"{path}: MACRO {cell} has no SIZE")
    for entry in pins:
        for key in ("direction", "use"):
            if entry[key] is None:
                raise LefError(f"{path}: pin {entry['name']} of {cell} has no {key.upper()}")
    return size, pins


def pin_directions(cdl_path, cell):
    """Port directions from the *.PININFO line of the cell's subcircuit."""
    try:
        subckt = cdl.read(cdl_path).subckt(cell)
    except cdl.CdlError as error:
        raise LefError(str(error)) from None
    if subckt.pininfo is None:
        raise LefError(f"{cdl_path}: {cell} has no *.PININFO line")
    if sorted(subckt.pininfo) != sorted(subckt.ports):
        raise LefError(f"{cdl_path}: PININFO {sorted(subckt.pininfo)} differs from the ports {sorted(subckt.ports)}")
    return [(port, subckt.pininfo[port]) for port in subckt.ports]


def rectangles(region):
    pieces = region.decompose_trapezoids_to_region()
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise LefError(f"a Metal1 shape is not Manhattan: {polygon}")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def number(value):
    text = f"{value * tp.DBU:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rect_line(box):
    return f"        RECT {number(box.left)} {number(box.bottom)} {number(box.right)} {number(box.top)} ;"


def pin_shapes(layout, cell):
    """Metal1 pin shapes of each labelled net."""
    pins = db.Region(cell.begin_shapes_rec(layout.layer(*tp.METAL1_PIN)))
    shapes = {}
    texts = cell.begin_shapes_rec(layout.layer(*tp.METAL1_TEXT))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text():
            point = texts.trans() * db.Point(shape.text.x, shape.text.y)
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            touched = pins.interacting(probe)
            if touched.is_empty():
                raise LefError(f"{cell.name}: label {shape.text_string} lies on no Metal1 pin shape")
            shapes.setdefault(shape.text_string, db.Region()).insert(touched)
        texts.next()
    return {net: region.merged() for net, region in shapes.items()}


def write_macro(gds_path, cdl_path, cell_name):
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell {cell_name}")
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*tp.BOUNDARY))).bbox()
    if boundary.empty():
        raise LefError(f"{gds_path}: {cell_name} has no boundary shape")
    ports = pin_directions(cdl_path, cell_name)
    shapes = pin_shapes(layout, cell)
    missing = [port for port, _ in ports if port not in shapes]
    if missing:
        raise LefError(f"{gds_path}: ports {missing} have no labelled Metal1 pin")
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*tp.METAL1))).merged()
    covered = db.Region()
    for region in shapes.values():
        covered += region
    lines = [f"MACRO {cell_name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {number(boundary.width())} BY {number(boundary.height())} ;",
             "  SYMMETRY X Y ;", "  SITE hlib_site ;"]
    for port, direction in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;"]
        lines.append(f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;")
        if port in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [rect_line(box) for box in rectangles(shapes[port])]
        lines += ["    END", f"  END {port}"]
    obstruction = metal - covered
    if not obstruction.is_empty():
        lines += ["  OBS", "      LAYER Metal1 ;"]
        lines += [rect_line(box) for box in rectangles(obstruction)]
        lines.append("  END")
    lines.append(f"END {cell_name}")
    return "\n".join(lines) + "\n"


def write(cell, root=Path("."), out=None):
    root = Path(root)
    gds = root / "build" / "gds" / f"{cell}.gds"
    cdl = root / "cells" / cell / f"{cell}.cdl"
    for path in (gds, cdl):
        if not path.is_file():
            raise LefError(f"{path}: missing")
    header = [f"# Generated by pulse_warden.layout.lef from the layout of {cell} and its CDL.",
              "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    text = "\n".join(header) + write_macro(gds, cdl, cell) + "\nEND LIBRARY\n"
    out = Path(out) if out else root / "build" / "lef" / f"{cell}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def write_site(root=Path("."), out=None):
    lines = ["# Generated by pulse_warden.layout.lef from the hlib template.",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "SITE hlib_site", "  CLASS CORE ;", "  SYMMETRY Y ;",
             f"  SIZE {tp.SITE_WIDTH:g} BY {tp.HEIGHT:g} ;", "END hlib_site", "", "END LIBRARY"]
    out = Path(out) if out else Path(root) / "build" / "lef" / "hlib_site.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def main(argv=None):
    return cli.per_cell("Write LEF abstracts of hlib cells from their layouts", write, (LefError, OSError),
                        argv=argv)

if __name__ == "__main__":
    sys.exit(main())
