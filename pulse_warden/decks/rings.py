"""RING.a and RING.b: every MOS active inside a closed tap ring of its kind."""

import klayout.db as db

from .report import CellResult, Finding

# rule, MOS kind, ring layer, ring name
KINDS = [("RING.a", "nmos", "ptap_rings", "ptap1"), ("RING.b", "pmos", "ntap", "ntap1")]


def rings(region):
    """Merged tap polygons that have a hole.

    The merge keeps minimum coherence, so two sides that touch only at a corner point stay two
    polygons and the ring they would close counts as open.
    """
    return [polygon for polygon in region.merged(True, 0).each() if polygon.holes() > 0]


def ring_holes(region):
    holes = db.Region()
    for polygon in rings(region):
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return holes


def has_rings(layers):
    return {name: bool(rings(getattr(layers, layer))) for _, _, layer, name in KINDS}


def check(layers, netlist, cell, table):
    result = CellResult.of(cell, table, [rule for rule, *_ in KINDS])
    for rule, kind, layer, name in KINDS:
        actives = getattr(layers, kind)
        # Poly across a tap is a gate with no source or drain, so only gates on MOS active count.
        gates = (getattr(layers, "ngate" if kind == "nmos" else "pgate") & actives).count()
        wanted = netlist.mos_fingers(cell, kind)
        result.checked[rule] = actives.count()

        # COUNT AGAINST THE CDL
        if gates != wanted:
            box = (actives.bbox() if not actives.is_empty() else layers.cell.bbox())
            result.findings.append(Finding(
                rule, cell, layers.box_um(box), gates, wanted, [f"{kind} gates"],
                f"the layout has {gates} {kind.upper()} gates and the CDL {wanted}, so the layers were not read as drawn"))

        # ENCLOSURE
        holes = ring_holes(getattr(layers, layer))
        for polygon in actives.not_inside(holes).each():
            result.findings.append(Finding(
                rule, cell, layers.box_um(polygon.bbox()), 1, table.limit(rule), [f"{kind} active"],
                f"{kind.upper()} active is not inside a closed {name} ring",
                [polygon.to_dtype(layers.dbu)]))
    return result
