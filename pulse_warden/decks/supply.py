"""RING.c: each tap ring on the supply that the side file names, as the kit's LVS connects it."""

import klayout.db as db

from . import lvs as kit_lvs
from .lvs import LvsError
from .report import CellResult, Finding

RULE = "RING.c"

def inside_point(polygon):
    """A point strictly inside a polygon: the centre of its first trapezoid."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def kit_taps(database, names, cell):
    """(kind, polygon, ports on its net, net name) of every tap in the kit's LVS database, or None
    when the database has no circuit for the cell."""
    lvs = kit_lvs.read(database)
    circuit = lvs.netlist().circuit_by_name(cell)
    if circuit is None:
        return None
    ports = {}
    for pin in circuit.each_pin():
        net = circuit.net_for_pin(pin)
        if net is not None:
            ports.setdefault(net.cluster_id, set()).add(pin.name())
    taps = []
    for kind in ("ptap1", "ntap1"):
        region = kit_lvs.layer(lvs, names, kind, database)
        for polygon in region.merged().each():
            net = lvs.probe_net(region, inside_point(polygon))
            found = ports.get(net.cluster_id, set()) if net is not None else set()
            taps.append((kind, polygon, found, net.expanded_name() if net is not None else "no net"))
    return taps


# OWN CONNECTIVITY
# GDS layer of each conductor above the taps, and of the labels on it
CONDUCTORS = [("cont", (6, 0), None), ("metal1", (8, 0), (8, 25)), ("via1", (19, 0), None),
              ("metal2", (10, 0), (10, 25)), ("via2", (29, 0), None), ("metal3", (30, 0), (30, 25)),
              ("via3", (49, 0), None), ("metal4", (50, 0), (50, 25)), ("via4", (66, 0), None),
              ("metal5", (67, 0), (67, 25)), ("topvia1", (125, 0), None), ("topmetal1", (126, 0), (126, 25)),
              ("topvia2", (133, 0), None), ("topmetal2", (134, 0), (134, 25))]


def own_taps(layers, cell):
    """The same tap nets through klayout.db's own extraction: taps, wells, contacts, metals and their labels."""
    layout = layers.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layers.cell, []))
    regions = {"ptap1": layers.ptap_all, "ntap1": layers.ntap}
    for name, region in (*regions.items(), ("pwell", layers.pwell), ("nwell", layers.nwell), ("poly", layers.gatpoly)):
        l2n.register(region, name)
    l2n.connect(layers.pwell, layers.ptap_all)
    l2n.connect(layers.nwell, layers.ntap)
    below, labels = None, []
    for name, spec, text in CONDUCTORS:
        index = layout.find_layer(*spec)
        conductor = l2n.make_layer(index if index is not None else layout.layer(*spec), name)
        l2n.connect(conductor)
        if below is None:
            for tap in (layers.ptap_all, layers.ntap, layers.gatpoly):
                l2n.connect(tap, conductor)
        else:
            l2n.connect(below, conductor)
        if text is not None:
            label = l2n.make_text_layer(layout.layer(*text), f"{name}_label")
            l2n.connect(conductor, label)
            labels.append(label)
        below = conductor
    l2n.extract_netlist()

    taps = []
    for kind, region in regions.items():
        for polygon in region.merged().each():
            net = l2n.probe_net(region, inside_point(polygon))
            found = set()
            if net is not None:
                for label in labels:
                    found |= {text.string for text in l2n.shapes_of_net(net, label, True).each()}
            taps.append((kind, polygon, found, net.expanded_name() if net is not None else "no net"))
    return taps


def check(gds, cdl, sidefile, layers, cell, table, folder, has_rings):
    result = CellResult.of(cell, table, [RULE])
    if not any(has_rings.values()) and sidefile.path is None:
        result.not_checked[RULE] = "no closed tap ring, and a default side file names no taps of its own"
        result.checked[RULE] = 0
        return result
    done = kit_lvs.run(gds, cell, cdl, folder)
    taps = kit_taps(done.database, done.layer_names, cell)
    if taps is None:
        # The kit's LVS purges a circuit with no devices (TAP, FILL), so its database holds no tap nets.
        # A cell with transistors must never lose its circuit, so that is an error and not a case for this.
        if not (layers.nmos.is_empty() and layers.pmos.is_empty()):
            raise LvsError(f"{cell}: the kit LVS database {done.database} has no circuit {cell}, "
                           "although the cell holds MOS devices")
        taps = own_taps(layers, cell)
        result.notes.append("tap nets from klayout.db's own extraction, because the kit LVS keeps no circuit "
                            "for a cell without devices")
    checked = 0
    for kind, supply in sidefile.rings.items():
        mine = [(polygon, ports, name) for tap_kind, polygon, ports, name in taps if tap_kind == kind]
        others = {port for other, port in sidefile.rings.items() if port.upper() != supply.upper()}
        if not mine:
            result.findings.append(Finding(
                RULE, cell, layers.box_um(layers.cell.bbox()), None, supply, [kind],
                f"the side file names a {kind} ring on {supply}, and there is no {kind} tap"))
            continue
        for polygon, ports, name in mine:
            checked += 1
            upper = {port.upper() for port in ports}
            wrong = []
            if supply.upper() not in upper:
                wrong.append(f"it is on net {name}, not on {supply}")
            wrong += [f"it is also on {other}" for other in sorted(others) if other.upper() in upper]
            if wrong:
                result.findings.append(Finding(
                    RULE, cell, layers.box_um(polygon.bbox()), None, supply, [kind, name],
                    f"{kind} tap: " + ", ".join(wrong), [polygon.to_dtype(layers.dbu)]))
    result.checked[RULE] = checked
    return result
