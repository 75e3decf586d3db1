import sys
from dataclasses import dataclass
from functools import partial

import klayout.db as db

from pulse_warden import rules
from pulse_warden.layout.template import DBU
from tests.cases import layouts
from tests.cases.layouts import (ACTIV, CONT, CONTACT, GATE_LENGTH, GATPOLY, GRID, METAL1, METAL1_LABEL,
                                 POLY_ENDCAP, PSD, PSD_OVER_ACTIV, dbu, draw)

# DRAWING SIZES, um
SOURCE = 0.30                   # n+ source between the last gate and its butted ptap
TAP = 0.45                      # butted ptap, long enough for the 0.25 um2 pSD area rule
PAD_OVER_CONTACT = 0.07         # Metal1 pad of 0.30, which meets the 0.09 um2 area rule

TABLE = rules.load()
CRIT = TABLE.limit("CRIT.a")
COL = TABLE.limit("COL.a")
STEP = 0.005                    # one grid step


@dataclass(frozen=True)
class Stack:
    """An NMOS stack that starts at a node junction and runs toward one side.

    Each inner diffusion sits between two gates, and the source after the last gate is butted to
    a ptap, so it lies on the pwell net with no metal. Gates float and are nets of their own.
    """
    node: str
    junction: tuple             # x1, y1, x2, y2 in um
    toward: str                 # left, right, down or up
    inner: tuple = ()           # (node, length in um) of each diffusion between gates
    labelled: bool = True


# GEOMETRY
def beyond(piece, toward, length):
    """The box of the given length in dbu that abuts piece on its side toward."""
    if toward == "left":
        return db.Box(piece.left - length, piece.bottom, piece.left, piece.top)
    if toward == "right":
        return db.Box(piece.right, piece.bottom, piece.right + length, piece.top)
    if toward == "down":
        return db.Box(piece.left, piece.bottom - length, piece.right, piece.bottom)
    if toward == "up":
        return db.Box(piece.left, piece.top, piece.right, piece.top + length)
    raise ValueError(f"no side {toward!r}, choose from left, right, down or up")


def across(piece, toward, length):
    """piece widened by length on both sides across the direction of the stack."""
    return piece.enlarged(0, length) if toward in ("left", "right") else piece.enlarged(length, 0)


def pieces(stack):
    """Node diffusions, gates, source and tap of a stack, in dbu."""
    junction = db.Box(*(dbu(value) for value in stack.junction))
    nodes, gates = {stack.node: junction}, []
    piece = junction
    for name, length in stack.inner + ((None, SOURCE),):
        gates.append(beyond(piece, stack.toward, dbu(GATE_LENGTH)))
        piece = beyond(gates[-1], stack.toward, dbu(length))
        if name is not None:
            nodes[name] = piece
    return nodes, gates, piece, beyond(piece, stack.toward, dbu(TAP))


# DRAWING
def pad(cell, piece, name):
    """A contact in the middle of piece, a Metal1 pad over it and the label name."""
    centre = piece.center()
    x, y = centre.x - centre.x % GRID, centre.y - centre.y % GRID
    half = dbu(CONTACT) // 2
    contact = db.Box(x - half, y - half, x + half, y + half)
    draw(cell, CONT, contact)
    draw(cell, METAL1, contact.enlarged(dbu(PAD_OVER_CONTACT)))
    draw(cell, METAL1_LABEL, db.Text(name, db.Trans(db.Vector(x, y))))


def nmos_stack(cell, stack, ground=False):
    nodes, gates, source, tap = pieces(stack)
    junction = nodes[stack.node]
    draw(cell, ACTIV, junction + tap)
    for gate in gates:
        draw(cell, GATPOLY, across(gate, stack.toward, dbu(POLY_ENDCAP)))

    # pSD must end on the source edge, because the kit LVS joins source and tap only where they butt
    overlap = dbu(PSD_OVER_ACTIV)
    draw(cell, PSD, across(beyond(source, stack.toward, dbu(TAP) + overlap), stack.toward, overlap))

    if stack.labelled:
        pad(cell, junction, stack.node)
    if ground:
        pad(cell, tap, "VSS")


def critical(layout, name, stacks):
    """The stacks of one cell. The first stack's tap carries the VSS port."""
    cell = layout.create_cell(name)
    for index, stack in enumerate(stacks):
        nmos_stack(cell, stack, ground=index == 0)
    return cell


def junctions(stacks):
    """Each node's junction box in um."""
    found = {}
    for stack in stacks:
        for node, piece in pieces(stack)[0].items():
            found[node] = tuple(round(value * DBU, 3) for value in (piece.left, piece.bottom, piece.right, piece.top))
    return found


# SPACING CELLS
def pair(gap):
    return (Stack("D1", (0.0, 0.0, 0.6, 0.5), "left"),
            Stack("D2", (0.6 + gap, 0.0, 1.2 + gap, 0.5), "right"))


def triple(right_gap, left_gap):
    """D1 with its gate below, D2 to its right and D3 to its left at the given gaps."""
    return (Stack("D1", (0.0, 0.0, 0.6, 0.5), "down"),
            Stack("D2", (0.6 + right_gap, 0.0, 1.2 + right_gap, 0.5), "right"),
            Stack("D3", (-0.6 - left_gap, 0.0, -left_gap, 0.5), "left"))


def on_grid(value):
    return round(round(value / STEP) * STEP, 3)


def cross_pair(limit):
    """M1 of copy 1 lies 0.75 x limit under D2 of copy 2, and every other pair of the two copies is over limit.

    D2 sits over the far end of M1, far enough right of D1 and tall enough that M2, above it, clears M1.
    """
    gap = on_grid(0.75 * limit)
    left = on_grid(0.6 + (limit ** 2 - gap ** 2) ** 0.5 + 0.3)
    height = on_grid(max(0.6, 0.25 * limit + 0.2))
    m1 = on_grid(left + 0.5 + 0.3 - 0.6 - GATE_LENGTH)
    return (Stack("D1", (0.0, 0.0, 0.6, 0.5), "right", inner=(("M1", m1),)),
            Stack("D2", (left, 0.5 + gap, on_grid(left + 0.5), on_grid(0.5 + gap + height)), "up",
                  inner=(("M2", 0.6),)))


CROSS_PAIR = cross_pair(CRIT)


# D1 and D2 carry no label and their stacks are alike, so LVS can pair them only by ambiguity
AMBIGUOUS = (Stack("D1", (0.0, 0.0, 0.6, 0.5), "left", labelled=False),
             Stack("D2", (3.0, 0.0, 3.6, 0.5), "right", labelled=False))


# COLLINEAR CELLS
def in_line(middle):
    """Three junctions with their gates below, the middle one raised to the given bottom edge.

    The outer junctions are 0.5 um high, so the best line is horizontal, (middle - 0.5) / 2 from each.
    """
    return (Stack("D1", (0.0, 0.0, 0.6, 0.5), "down"),
            Stack("D2", (5.0, middle, 5.6, middle + 0.5), "down"),
            Stack("D3", (10.0, 0.0, 10.6, 0.5), "down"))


DIAGONAL = (Stack("D1", (0.0, 0.0, 0.6, 0.5), "down"),
            Stack("D2", (4.0, 4.0, 4.6, 4.5), "down"),
            Stack("D3", (8.0, 8.0, 8.6, 8.5), "down"))

UNEQUAL = (Stack("D1", (0.0, 0.0, 0.6, 1.2), "left"),
           Stack("D2", (5.0, 1.6, 5.6, 2.1), "down"),
           Stack("D3", (10.0, 0.0, 10.6, 0.5), "down"))

UNEQUAL_MIRRORED = (Stack("D1", (10.0, 0.0, 10.6, 1.2), "right"),
                    Stack("D2", (5.0, 1.6, 5.6, 2.1), "down"),
                    Stack("D3", (0.0, 0.0, 0.6, 0.5), "down"))


# BLOCK CASE
def twin_stacks(layout, name):
    """Two instances of one unlabelled stack, alike down to their nets, as two copies of a block."""
    stack = layout.cell("STACK") or critical(layout, "STACK", (Stack("D", (0.0, 0.0, 0.6, 0.5), "left", labelled=False),))
    cell = layout.create_cell(name)
    for offset in (0.0, 5.0):
        cell.insert(db.CellInstArray(stack.cell_index(), db.Trans(db.Vector(dbu(offset), 0))))
    for text in stack.shapes(layout.layer(*METAL1_LABEL)).each():
        draw(cell, METAL1_LABEL, db.Text(text.text.string, text.text.trans))
    return cell


# NAMED CASES
CASES = {
    "space_inside": partial(critical, name="SPACE_INSIDE", stacks=pair(round(CRIT - STEP, 3))),
    "space_outside": partial(critical, name="SPACE_OUTSIDE", stacks=pair(round(CRIT + STEP, 3))),
    "space_near_far": partial(critical, name="SPACE_NEAR_FAR", stacks=triple(round(CRIT - 0.05, 3), round(CRIT - 0.10, 3))),
    "space_far_near": partial(critical, name="SPACE_FAR_NEAR", stacks=triple(round(CRIT - 0.10, 3), round(CRIT - 0.05, 3))),
    "cross_pair": partial(critical, name="CROSS_PAIR", stacks=CROSS_PAIR),
    "col_inside": partial(critical, name="COL_INSIDE", stacks=in_line(round(0.5 + 2 * (COL - STEP), 3))),
    "col_outside": partial(critical, name="COL_OUTSIDE", stacks=in_line(round(0.5 + 2 * (COL + STEP), 3))),
    "col_diagonal": partial(critical, name="COL_DIAGONAL", stacks=DIAGONAL),
    "col_unequal": partial(critical, name="COL_UNEQUAL", stacks=UNEQUAL),
    "col_unequal_mirrored": partial(critical, name="COL_UNEQUAL_MIRRORED", stacks=UNEQUAL_MIRRORED),
    "no_node_net": partial(critical, name="NO_NODE_NET", stacks=pair(round(CRIT + STEP, 3))),
    "ambiguous": partial(critical, name="AMBIGUOUS", stacks=AMBIGUOUS),
    "twin_stacks": partial(twin_stacks, name="TWIN_STACKS"),
}

JUNCTIONS = {case.keywords["name"]: junctions(case.keywords["stacks"]) for case in CASES.values()
             if "stacks" in case.keywords}


def cell_name(case):
    return layouts.cell_name(case, CASES)


def write(cases, path):
    return layouts.write(cases, path, CASES)


if __name__ == "__main__":
    sys.exit(layouts.main(table=CASES, description="Write one small SG13G2 critical node test layout to GDS"))
