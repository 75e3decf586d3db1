import itertools
import math
import os
import random

import numpy as np
import pytest

from pulse_warden import cdl, rules, sidefile
from pulse_warden.decks import collinear, junctions, lvs, run
from pulse_warden.decks.junctions import GroupNodes, Node
from tests.cases import collinear as cases
from tests.cases import critical
from tests.test_critical import CASES, CDL, MATCHING, SIDE

TABLE = rules.load()
COL = TABLE.limit("COL.a")


def node(name, copy, *boxes):
    return Node(name, copy, [cases.polygon(box) for box in boxes])


def in_line(name, gap, *extra):
    """0.6 x 0.5 um junctions at x = 0, 5 and 10 um, the middle one's bottom gap over the outer ones'
    tops, so that the margin is gap / 2 along a horizontal line. extra holds more boxes for copy 2."""
    copies = ((node("A", 0, (0.0, 0.0, 0.6, 0.5)),),
              (node("B", 1, (5.0, 0.5 + gap, 5.6, 1.0 + gap)),) + tuple(node(f"B{index}", 1, box)
                                                                   for index, box in enumerate(extra)),
              (node("C", 2, (10.0, 0.0, 10.6, 0.5)),))
    return GroupNodes(name, "triplicated", copies)


def values(groups):
    found, worst, _, _ = cases.pruned(groups, TABLE)
    return [value for _, value, _ in found], worst


# DESIGN REVIEW E2
FIRST = in_line("first", 0.20)          # margin 0.10 um
SECOND = in_line("second", 0.60)        # margin 0.30 um


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)], ids=["least-first", "least-last"])
def test_bound_between_least_and_limit(monkeypatch, order):
    """Triple 2's bound of 0.25 um exceeds the 0.10 um already found but not COL.a, so it is still measured."""
    exact = collinear.bounds
    monkeypatch.setattr(collinear, "bounds", lambda combinations, dbu: np.minimum(exact(combinations, dbu), 0.25))
    found, worst = values(list(order))
    assert sorted(found) == pytest.approx([0.10, 0.30], abs=1e-9)
    assert worst == pytest.approx(0.10, abs=1e-9)


@pytest.mark.parametrize("order", ["least-first", "least-last"])
def test_hull_of_a_set_between_least_and_limit(order):
    """Copy 2 of the second group holds B at 0.30 um and a thin B0 at 0.25 um, whose hull with B gives 0.25 um."""
    second = in_line("second", 0.60, (5.0, 1.0, 5.6, 1.05))
    roots = tuple(collinear.node_sets(copy) for copy in second.copies)
    assert collinear.bounds([roots], cases.DBU)[0] == pytest.approx(0.25, abs=1e-9)
    groups = [FIRST, second] if order == "least-first" else [second, FIRST]
    found, worst, checked, _ = cases.pruned(groups, TABLE)
    assert sorted(value for _, value, _ in found) == pytest.approx([0.10, 0.25, 0.30], abs=1e-9)
    assert (found, worst, checked) == cases.exhaustive(groups)


@pytest.mark.parametrize("bound, least, passed", [
    (COL, math.inf, False),
    (COL + 2e-6, math.inf, False),              # past the limit, but nothing measured yet
    (COL + 2e-6, COL - 0.1, True),
    (COL - 2e-6, COL - 0.1, False),
    (COL + 0.5, COL + 0.5, False),              # at the least margin
    (COL + 0.5 + 2e-6, COL + 0.5, True),
    (COL + 0.5 - 2e-6, COL + 0.5, False),
])
def test_passed_over_only_past_both(bound, least, passed):
    search = collinear.Search(cases.DBU, COL)
    search.worst = least
    assert search.passed_over(bound) is passed


def test_garbled_bound_stops_the_search():
    search = collinear.Search(cases.DBU, COL)
    search.worst = 0.0
    with pytest.raises(ValueError):
        search.passed_over(math.nan)


# AGAINST EVERY TRIPLE MEASURED
@pytest.mark.parametrize("count, seed", [(6, 1), (9, 2), (12, 3)])
def test_synthetic_group(count, seed):
    group = cases.synthetic(count, seed)
    found, worst, checked, notes = cases.pruned([group], TABLE)
    assert (found, worst, checked) == cases.exhaustive([group])
    assert checked == count ** 3
    at_limit = [value for objects, value, _ in found if objects[1:] == ["copy 1 EDGE", "copy 2 EDGE", "copy 3 EDGE"]]
    assert at_limit == [COL]
    measured = int(notes[0].split()[1])
    assert notes == [f"COL.a: {measured} of {checked} triples were measured exactly, "
                     "and the hulls of their node sets cleared the rest"]
    assert len(found) <= measured < checked


def test_search_order_does_not_change_the_result():
    """Shuffled copies split into other sets and meet the failing triples in another order."""
    group = cases.synthetic(10, seed=5)
    found, worst, checked, _ = cases.pruned([group], TABLE)
    shuffle = random.Random(7)
    for _ in range(3):
        copies = tuple(tuple(shuffle.sample(copy, len(copy))) for copy in group.copies)
        again, least, count, _ = cases.pruned([GroupNodes(group.name, group.kind, copies)], TABLE)
        assert sorted(again) == sorted(found) and least == worst and count == checked


def test_least_over_groups_in_both_orders():
    first, second = cases.synthetic(6, seed=8, lined=0, name="one"), cases.synthetic(6, seed=9, lined=0, name="two")
    results = [cases.pruned(order, TABLE) for order in ([first, second], [second, first])]
    assert results[0][1] == results[1][1] == cases.exhaustive([first, second])[1]
    assert sorted(results[0][0]) == sorted(results[1][0])


def test_bound_never_exceeds_a_triple_it_holds():
    group = cases.synthetic(8, seed=11)
    roots = [collinear.node_sets(copy) for copy in group.copies]

    def every(subset):
        yield subset
        for half in subset.halves:
            yield from every(half)

    pools = [list(every(root)) for root in roots]
    draw = random.Random(12)
    for _ in range(60):
        combination = tuple(draw.choice(pool) for pool in pools)
        bound = collinear.bounds([combination], cases.DBU)[0]
        least = min(collinear.triple_margin([copy[index] for copy, index in zip(group.copies, indices)], cases.DBU)[0]
                    for indices in itertools.product(*(subset.members for subset in combination)))
        assert bound <= least + collinear.SLACK


# THE TEST CELLS
@pytest.fixture(scope="module")
def lined_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("collinear")
    names = [case for case in MATCHING if case.startswith("col_")]
    gds = critical.write(names, folder / "collinear.gds")
    cells = [critical.cell_name(case) for case in names]
    record = run.check(gds, folder / "reports", ["collinear"], cells=cells, cdl=CDL, sidefile_pattern=SIDE,
                       jobs=os.cpu_count())["collinear"]
    return record, folder, cells


def test_test_cells_against_every_triple(lined_cells):
    record, folder, cells = lined_cells
    netlist = cdl.read(CDL)
    for cell in cells:
        lvs_folder = folder / "reports" / "lvs" / cell
        database = junctions.Database(lvs_folder / f"{cell}.lvsdb", lvs.read_names(lvs_folder / "layer_names.json"))
        side = sidefile.read_cell(CASES / "critical" / f"{cell}.guard.toml", netlist, cell)
        groups = junctions.cell_nodes(database, side)
        found, worst, checked = cases.exhaustive(groups, dbu=database.dbu)
        entry, = [entry for entry in record["cells"] if entry["cell"] == cell]
        reported = [(finding["objects"], finding["value"], finding["location"]) for finding in record["findings"]
                    if finding["cell"] == cell]
        assert reported == found, cell
        assert entry["worst"]["COL.a"] == worst and entry["checked"]["COL.a"] == checked, cell


# BAD INPUT
def test_node_without_junction_fails():
    group = in_line("first", 0.20)
    empty = GroupNodes("empty", "triplicated", group.copies[:2] + ((Node("C", 2, []),),))
    with pytest.raises(ValueError, match="copy 3 C has no junction"):
        cases.pruned([empty], TABLE)
