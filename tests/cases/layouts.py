import argparse
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import klayout.db as db

from pulse_warden.layout.template import ACTIV, CONT, DBU, GATPOLY, METAL1, NWELL, PSD
from pulse_warden.layout.template import METAL1_TEXT as METAL1_LABEL

GRID = 5                        # dbu

# DRAWING SIZES, um
SIDE = 0.30                     # ring side, one row of contacts
CONTACT = 0.16
CONTACT_PITCH = 0.36
PSD_OVER_ACTIV = 0.03
NWELL_OVER_ACTIV = 0.24
GATE_LENGTH = 0.13
POLY_ENDCAP = 0.18
DEVICE_WIDTH = 0.80             # Activ along x, across the gate
DEVICE_HEIGHT = 0.50            # Activ along y, the channel width
DEVICE_SPACE = 0.40
CROSSING = 0.40                 # gap or poly line, from the left end of the hole
RAIL = 0.44


def dbu(value):
    """Database units of a length in um, which must lie on the 5 nm grid."""
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-9 or units % GRID:
        raise ValueError(f"{value} um is off the {GRID} nm grid")
    return units


@dataclass(frozen=True)
class Hole:
    left: float
    bottom: float
    width: float
    height: float

    def box(self):
        return db.Box(dbu(self.left), dbu(self.bottom), dbu(self.left + self.width), dbu(self.bottom + self.height))


def draw(cell, layer, shapes):
    cell.shapes(cell.layout().layer(*layer)).insert(shapes)


def box(left, bottom, right, top):
    return db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top))


def contact_row(cell, row):
    """Contacts centred in a tap box of one contact row."""
    size, pitch = dbu(CONTACT), dbu(CONTACT_PITCH)
    enclosure = (row.height() - size) // 2
    count = (row.width() - 2 * enclosure - size) // pitch + 1
    start = row.left + (row.width() - (count - 1) * pitch - size) // 2
    start -= start % GRID
    bottom = row.bottom + enclosure
    bottom -= bottom % GRID
    for index in range(count):
        left = start + index * pitch
        draw(cell, CONT, db.Box(left, bottom, left + size, bottom + size))


# TAPS
def tap(cell, kind, activ, contacts=(), hollow_well=False):
    """Tap Activ with its pSD or NWell, and one row of contacts in each box of contacts."""
    draw(cell, ACTIV, activ)
    if kind == "ptap":
        draw(cell, PSD, activ.sized(dbu(PSD_OVER_ACTIV)))
    elif hollow_well:
        draw(cell, NWELL, activ.sized(dbu(NWELL_OVER_ACTIV)))
    else:
        draw(cell, NWELL, db.Region(activ.bbox().enlarged(dbu(NWELL_OVER_ACTIV))))
    for row in contacts:
        contact_row(cell, row)


def ring(cell, kind, hole, side=SIDE, gap=0.0, poly=False, open_left=False, contacts="bottom",
         hollow_well=False, corner=None):
    """A ptap or ntap ring around hole, contacted along one side.

    A gap opens the top side and a poly line crosses it, both CROSSING from the left end of the hole.
    An open ring has no left side, and its top and bottom sides end at the left edge of the hole.
    A corner notch takes out the left corner square on the side away from the contacts, all but a
    strip of the given width along the inner edge, so a width of 0 leaves the two sides touching at a point.
    """
    inner = hole.box()
    width = dbu(side)
    outer = db.Box(inner.left if open_left else inner.left - width, inner.bottom - width,
                   inner.right + width, inner.top + width)
    activ = db.Region(outer) - db.Region(inner)

    crossing = inner.left + dbu(CROSSING)
    if gap:
        half = dbu(gap) // 2
        activ -= db.Region(db.Box(crossing - half, inner.top, crossing + half, outer.top))
    if poly:
        half, endcap = dbu(GATE_LENGTH) // 2, dbu(POLY_ENDCAP)
        draw(cell, GATPOLY, db.Box(crossing - half, inner.top - endcap, crossing + half, outer.top + endcap))
    if corner is not None:
        kept = dbu(corner)
        if contacts == "bottom":
            activ -= db.Region(db.Box(outer.left, inner.top + kept, inner.left, outer.top))
        else:
            activ -= db.Region(db.Box(outer.left, outer.bottom, inner.left, inner.bottom - kept))

    rows = {"bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "top": db.Box(outer.left, inner.top, outer.right, outer.top)}
    tap(cell, kind, activ, [rows[contacts]], hollow_well)
    return outer


def strip(cell, kind, left, bottom, right, top, contacted=True):
    activ = box(left, bottom, right, top)
    tap(cell, kind, db.Region(activ), [activ] if contacted else [])


# DEVICES
def mos(cell, kind, left, bottom, width=DEVICE_WIDTH, height=DEVICE_HEIGHT):
    """Activ box with one GatPoly line across it. A PMOS gets its pSD here and its NWell from the caller."""
    activ = box(left, bottom, left + width, bottom + height)
    draw(cell, ACTIV, activ)
    centre, half, endcap = activ.center().x, dbu(GATE_LENGTH) // 2, dbu(POLY_ENDCAP)
    draw(cell, GATPOLY, db.Box(centre - half, activ.bottom - endcap, centre + half, activ.top + endcap))
    if kind == "pmos":
        draw(cell, PSD, activ.enlarged(dbu(PSD_OVER_ACTIV)))
    return activ


def hole_width(devices, margin):
    return 2 * margin + devices * DEVICE_WIDTH + (devices - 1) * DEVICE_SPACE


def row_of_mos(cell, kind, hole, devices, margin):
    """Devices side by side, centred in the height of the hole."""
    bottom = hole.bottom + (hole.height - DEVICE_HEIGHT) / 2
    for index in range(devices):
        mos(cell, kind, round(hole.left + margin + index * (DEVICE_WIDTH + DEVICE_SPACE), 3), round(bottom, 3))


def label(cell, text, x, y):
    draw(cell, METAL1_LABEL, db.Text(text, dbu(x), dbu(y)))


# RING CELLS
def pair(layout, name, nmos=1, gap=0.0, poly=False, ptap_port=None, corner=None):
    """A ptap ring around nmos NMOS and an ntap ring around one PMOS above it.

    With ptap_port, Metal1 rails cover the contacted sides, the top one labelled VDD. The bottom rail is
    labelled ptap_port, or for VDD joined to the top rail by a strap up the left edge.
    """
    cell = layout.create_cell(name)
    margin = 0.5
    width = hole_width(nmos, margin)
    lower = Hole(SIDE, SIDE, width, 1.4)
    upper = Hole(SIDE, 2.9, width, 1.4)
    ring(cell, "ptap", lower, gap=gap, poly=poly, contacts="bottom", corner=corner)
    ring(cell, "ntap", upper, contacts="top", corner=corner)
    row_of_mos(cell, "nmos", lower, nmos, margin)
    row_of_mos(cell, "pmos", upper, 1, margin)

    if ptap_port is not None:
        right = width + 2 * SIDE
        low, high = SIDE / 2, upper.bottom + upper.height + SIDE / 2
        draw(cell, METAL1, box(0, low - RAIL / 2, right, low + RAIL / 2))
        draw(cell, METAL1, box(0, high - RAIL / 2, right, high + RAIL / 2))
        label(cell, "VDD", right / 2, high)
        if ptap_port == "VDD":
            draw(cell, METAL1, box(0, low, SIDE, high))
        else:
            label(cell, ptap_port, right / 2, low)
    return cell


def open_edge(layout, name):
    """A ptap ring with no side on the left cell edge, closed only by a mirrored neighbour."""
    cell = layout.create_cell(name)
    hole = Hole(0.0, SIDE, 1.5, 1.4)
    ring(cell, "ptap", hole, open_left=True)
    row_of_mos(cell, "nmos", hole, 1, 0.4)
    return cell


def abutted(layout, name, child="OPEN_EDGE"):
    """child beside its own mirror image about the y axis."""
    cell = layout.create_cell(name)
    inner = layout.cell(child) or open_edge(layout, child)
    cell.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Trans.M90, 0, 0)))
    return cell


def nmos_in_ntap(layout, name):
    """An NMOS in the hole of an ntap ring whose NWell covers the ring only."""
    cell = layout.create_cell(name)
    hole = Hole(SIDE, SIDE, 1.8, 1.4)
    ring(cell, "ntap", hole, hollow_well=True)
    row_of_mos(cell, "nmos", hole, 1, 0.5)
    return cell


# TAP DISTANCE CELLS
def far_devices(layout, name, distances, hole_height=2.6):
    """NMOS side by side in one contacted ptap ring, the top edge of each its distance above the hole.

    Every other side of the hole lies at least half the hole height away, so each distance is that of
    the farthest point of its device from the ring.
    """
    cell = layout.create_cell(name)
    margin = hole_height / 2
    for distance in distances:
        if not DEVICE_HEIGHT + POLY_ENDCAP <= distance < margin:
            raise ValueError(f"{distance} um does not fit a hole {hole_height} um high")
    hole = Hole(SIDE, SIDE, hole_width(len(distances), margin), hole_height)
    ring(cell, "ptap", hole)
    for index, distance in enumerate(distances):
        left = hole.left + margin + index * (DEVICE_WIDTH + DEVICE_SPACE)
        mos(cell, "nmos", round(left, 3), round(hole.bottom + distance - DEVICE_HEIGHT, 3))
    return cell


def diagonal(layout, name, x=0.9, y=0.9, mirror=None, kind="nmos"):
    """A contacted tap strip ending at the origin, and a MOS whose far corner is at (x, y).

    An NMOS gets a ptap strip, and a PMOS an ntap strip in one NWell with it. mirror "x" mirrors the
    cell about the x axis and "y" about the y axis.
    """
    cell = layout.create_cell(name)
    strip(cell, "ptap" if kind == "nmos" else "ntap", -2.0, -SIDE, 0.0, 0.0)
    mos(cell, kind, round(x - DEVICE_WIDTH, 3), round(y - DEVICE_HEIGHT, 3))
    if kind == "pmos":
        draw(cell, NWELL, box(-2.0 - NWELL_OVER_ACTIV, -SIDE - NWELL_OVER_ACTIV, x + NWELL_OVER_ACTIV,
                              y + NWELL_OVER_ACTIV))
    if mirror is not None:
        cell.transform(db.Trans(db.Trans.M0 if mirror == "x" else db.Trans.M90, 0, 0))
    return cell


def corner_tap(layout, name, overlap=0.0):
    """A contacted ptap strip ending at the origin, an uncontacted ptap box beside it from the origin, and an
    NMOS nearer the box.

    With no overlap the box meets the strip only at the origin. An overlap takes the box that far below
    the origin, so that the two share an edge of that length.
    """
    cell = layout.create_cell(name)
    strip(cell, "ptap", -2.0, -SIDE, 0.0, 0.0)
    strip(cell, "ptap", 0.0, -overlap, 0.6, SIDE, contacted=False)
    mos(cell, "nmos", 0.7, 0.4)
    return cell


def between_strips(layout, name, left=0.2, right=0.3):
    """A 1.6 x 0.5 um PMOS between contacted ntap strips left and right of it, in one NWell.

    The strips reach 1 um above and below the device, so its farthest point lies on the line where
    the two distances are equal, (1.6 + left + right) / 2 from either strip.
    """
    cell = layout.create_cell(name)
    width = 1.6
    active = mos(cell, "pmos", 0.0, 0.0, width=width)
    strips = [(-left - SIDE, -left), (width + right, width + right + SIDE)]
    for low, high in strips:
        activ = box(low, -1.0, high, DEVICE_HEIGHT + 1.0)
        contacts = db.Box(activ.left, active.bottom, activ.right, active.bottom + dbu(SIDE))
        tap(cell, "ntap", db.Region(activ), [contacts])
    draw(cell, NWELL, box(strips[0][0] - NWELL_OVER_ACTIV, -1.0 - NWELL_OVER_ACTIV,
                          strips[1][1] + NWELL_OVER_ACTIV, DEVICE_HEIGHT + 1.0 + NWELL_OVER_ACTIV))
    return cell


def tap_above(layout, name, distance):
    """An NMOS under a contacted ptap strip 2 um wider on each side, its bottom edge distance below the strip."""
    cell = layout.create_cell(name)
    mos(cell, "nmos", 0.0, 0.0)
    strip(cell, "ptap", -2.0, distance, DEVICE_WIDTH + 2.0, distance + SIDE)
    return cell


def uncontacted(layout, name, distance=1.3):
    """An NMOS between an uncontacted ptap strip close below and a contacted one distance above it."""
    cell = layout.create_cell(name)
    mos(cell, "nmos", 0.0, 0.0)
    strip(cell, "ptap", -0.5, -0.6, 1.3, -SIDE, contacted=False)
    strip(cell, "ptap", -0.5, distance, 1.3, distance + SIDE)
    return cell


def bare_well(layout, name):
    """A PMOS in an NWell with no tap."""
    cell = layout.create_cell(name)
    draw(cell, NWELL, box(0.0, 0.0, 1.8, 1.4))
    mos(cell, "pmos", 0.5, 0.45)
    return cell


# NAMED CASES
CASES = {
    "pair": partial(pair, name="PAIR"),
    "two_nmos": partial(pair, name="TWO_NMOS", nmos=2),
    "extra_nmos": partial(pair, name="EXTRA_NMOS"),
    "gap_160": partial(pair, name="GAP_160", gap=0.16),
    "gap_210": partial(pair, name="GAP_210", gap=0.21),
    "poly_across": partial(pair, name="POLY_ACROSS", poly=True),
    "corner_point": partial(pair, name="CORNER_POINT", corner=0.0),
    "corner_notch": partial(pair, name="CORNER_NOTCH", corner=0.005),
    "open_edge": partial(open_edge, name="OPEN_EDGE"),
    "open_edge_pair": partial(abutted, name="OPEN_EDGE_PAIR"),
    "nmos_in_ntap": partial(nmos_in_ntap, name="NMOS_IN_NTAP"),
    "near_nmos": partial(far_devices, name="NEAR_NMOS", distances=[1.195]),
    "far_nmos": partial(far_devices, name="FAR_NMOS", distances=[1.205]),
    "near_far": partial(far_devices, name="NEAR_FAR", distances=[1.25, 1.35], hole_height=3.0),
    "far_near": partial(far_devices, name="FAR_NEAR", distances=[1.35, 1.25], hole_height=3.0),
    "diagonal": partial(diagonal, name="DIAGONAL"),
    "strip_end_in": partial(diagonal, name="STRIP_END_IN", x=0.84, y=0.845),
    "strip_end_in_x": partial(diagonal, name="STRIP_END_IN_X", x=0.84, y=0.845, mirror="x"),
    "strip_end_in_y": partial(diagonal, name="STRIP_END_IN_Y", x=0.84, y=0.845, mirror="y"),
    "strip_end_out": partial(diagonal, name="STRIP_END_OUT", x=0.855, y=0.855),
    "strip_end_out_x": partial(diagonal, name="STRIP_END_OUT_X", x=0.855, y=0.855, mirror="x"),
    "strip_end_out_y": partial(diagonal, name="STRIP_END_OUT_Y", x=0.855, y=0.855, mirror="y"),
    "strip_end_pmos": partial(diagonal, name="STRIP_END_PMOS", x=0.88, y=0.88, kind="pmos"),
    "corner_tap": partial(corner_tap, name="CORNER_TAP"),
    "edge_tap": partial(corner_tap, name="EDGE_TAP", overlap=0.005),
    "uncontacted": partial(uncontacted, name="UNCONTACTED"),
    "between_strips": partial(between_strips, name="BETWEEN_STRIPS"),
    "between_strips_mirrored": partial(between_strips, name="BETWEEN_STRIPS_MIRRORED", left=0.3, right=0.2),
    "cap_inside": partial(tap_above, name="CAP_INSIDE", distance=4.795),
    "cap_outside": partial(tap_above, name="CAP_OUTSIDE", distance=4.805),
    "beyond_cap": partial(tap_above, name="BEYOND_CAP", distance=6.0),
    "bare_well": partial(bare_well, name="BARE_WELL"),
    "supply_vdd": partial(pair, name="SUPPLY_VDD", ptap_port="VDD"),
    "supply_vss": partial(pair, name="SUPPLY_VSS", ptap_port="VSS"),
}


def cell_name(case, table=None):
    table = CASES if table is None else table
    if case not in table:
        raise ValueError(f"no case {case}, choose from {', '.join(table)}")
    return table[case].keywords["name"]


def build(cases, table=None):
    table = CASES if table is None else table
    layout = db.Layout()
    layout.dbu = DBU
    for case in cases:
        if layout.cell(cell_name(case, table)) is None:
            table[case](layout)
    return layout


def write(cases, path, table=None):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    build(cases, table).write(str(path))
    return path


def main(argv=None, table=None, description="Write one small SG13G2 test layout to GDS"):
    table = CASES if table is None else table
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("case", choices=sorted(table))
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    write([args.case], args.gds, table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
