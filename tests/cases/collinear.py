import itertools
import math
import random

import klayout.db as db

from pulse_warden import rules
from pulse_warden.decks import collinear
from pulse_warden.decks.junctions import GroupNodes, Node

DBU = 0.001
STEP = 0.005                    # um, drawing grid
COL = rules.load().limit("COL.a")

# COPY REGIONS, um: a and c side by side, b above the gap between them, as in tmr_xor
REGIONS = ((0.0, 0.0, 34.0, 30.0), (39.0, 45.0, 73.0, 75.0), (78.0, 0.0, 112.0, 30.0))
LINED_Y = -4.0                  # first row of lined-up nodes, under a and c
LINED_PITCH = 3.0


def on_grid(value):
    return round(round(value / STEP) * STEP, 3)


def polygon(box):
    return db.Polygon(db.DBox(*box).to_itype(DBU))


def junction(random_draw, x, y):
    """A junction rectangle of 0.3 to 1.5 by 0.3 to 0.8 um near (x, y)."""
    width, height = on_grid(random_draw.uniform(0.3, 1.5)), on_grid(random_draw.uniform(0.3, 0.8))
    left, bottom = on_grid(x + random_draw.uniform(-1.5, 1.5)), on_grid(y + random_draw.uniform(-1.5, 1.5))
    return polygon((left, bottom, left + width, bottom + height))


def synthetic(count, seed=1, lined=3, name="synthetic"):
    """A triplicated group of count nodes a copy, each of one to three random junctions in its copy's region.

    The last lined nodes of each copy lie on horizontal rows under the regions, each row's junctions
    raised at random by up to 0.8 COL.a, so their triples fail along with any chance alignments of
    the others. The row before them holds a triple exactly at COL.a, 0.6 x 0.5 um boxes with the middle
    one's bottom 2 COL.a over the outer ones' tops.
    """
    draw = random.Random(seed)
    copies = []
    for number, (x1, y1, x2, y2) in enumerate(REGIONS):
        nodes = []
        for index in range(count - lined - 1):
            x, y = draw.uniform(x1 + 1.5, x2 - 3.0), draw.uniform(y1 + 1.5, y2 - 2.5)
            nodes.append(Node(f"N{index}", number, [junction(draw, x, y) for _ in range(draw.randint(1, 3))]))

        middle = on_grid((x1 + x2) / 2)
        raised = 0.5 + 2 * COL if number == 1 else 0.0
        edge = polygon((middle, LINED_Y + raised, middle + 0.6, LINED_Y + raised + 0.5))
        nodes.append(Node("EDGE", number, [edge]))

        for row in range(lined):
            y = on_grid(LINED_Y - LINED_PITCH * (row + 1) + draw.uniform(0.0, 0.8 * COL))
            x = on_grid(draw.uniform(x1 + 1.5, x2 - 3.0))
            nodes.append(Node(f"L{row}", number, [polygon((x, y, x + 0.6, y + 0.5))]))
        copies.append(tuple(nodes))
    return GroupNodes(name, "triplicated", tuple(copies))


def box_um(box):
    return [round(value * DBU, 4) for value in (box.left, box.bottom, box.right, box.top)]


def exhaustive(groups, limit=COL, dbu=DBU):
    """Every triple measured one by one, as the deck did before its search: findings as (objects, value,
    location), the least margin and the count of triples."""
    found, worst, checked = [], math.inf, 0
    for group in groups:
        if len(group.copies) != 3:
            continue
        for nodes in itertools.product(*group.copies):
            value, polygons, _ = collinear.triple_margin(nodes, dbu)
            checked += 1
            value = math.floor((value + 1e-9) * 1e6) / 1e6
            worst = min(worst, value)
            if value <= limit + 1e-9:
                box = db.Box()
                for shape in polygons:
                    box += shape.bbox()
                found.append(([group.name] + [node.label() for node in nodes], value, box_um(box)))
    return found, worst, checked


def pruned(groups, table, dbu=DBU):
    """The deck's own result in the same form, with the count of triples it measured."""
    result = collinear.check(groups, "T", table, dbu, box_um)
    found = [(finding.objects, finding.value, finding.location) for finding in result.findings]
    return found, result.worst.get("COL.a", math.inf), result.checked["COL.a"], result.notes
