"""SEP.a: close parallel runs of the nets of two copies of one group in a routed block."""

import itertools
import os
import sys
import tempfile
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import rules, sidefile
from ..block import netlist as block_netlist
from . import layers as ly
from . import report
from .report import CellResult, Finding

RULE = "SEP.a"
NET = "net"                 # property names that the DEF reader gives its shapes
INSTANCE = "instance"
PIN = "pin"
REACH = 5                   # the margin is searched up to this many times SEP.a's distance
OVER_REACH = "over the reach"
NO_LAYER = "no shared layer"


class SeparationError(ValueError):
    pass


@dataclass(frozen=True)
class Pair:
    group: str
    first: str               # net of the earlier copy
    second: str

    def key(self):
        return self.group, frozenset((self.first, self.second))

    def text(self):
        return f"{self.group}: {self.first} / {self.second}"


# NETS OF THE COPIES
def copy_nets(group, copies, nets, where):
    """Per copy, the signal nets of its instances, and the nets that every copy shares.

    nets maps each signal net to its "INSTANCE PIN" connections. A net on every copy, such as the
    input that all three copies read, cannot be kept apart from itself and is left out. A net on
    some copies but not all joins copies that must be separate, so it stops the deck."""
    by_instance = {}
    for net, connections in nets.items():
        for connection in connections:
            by_instance.setdefault(connection.split(" ")[0], set()).add(net)
    found = [set().union(*(by_instance.get(instance, set()) for instance in copy)) for copy in copies]

    shared = set()
    for net in sorted(set().union(*found)):
        holders = [number for number, copy in enumerate(found) if net in copy]
        if len(holders) == len(found):
            shared.add(net)
        elif len(holders) > 1:
            joined = " and ".join(f"copies[{number}]" for number in holders)
            raise SeparationError(f"{where}: net {net} joins {joined} of group {group} but not all "
                                  f"{len(found)} copies, so those copies are not separate")
    return [sorted(copy - shared) for copy in found], shared


def net_pairs(groups, nets, where):
    """Every pair of nets of two copies of one group, and the nets that the copies share."""
    pairs, shared = [], {}
    for name, copies in groups.items():
        per_copy, common = copy_nets(name, copies, nets, where)
        shared[name] = common
        for first, second in itertools.combinations(per_copy, 2):
            pairs += [Pair(name, one, other) for one, other in itertools.product(first, second)]
    return pairs, shared


def pair_differences(checked, listed):
    """The net pairs that the deck checked and the generator's lists do not give, and the reverse."""
    have = {pair.key(): pair for pair in checked}
    want = {pair.key(): pair for pair in listed}
    found = [f"{have[key].text()} was checked and is not in the lists" for key in have if key not in want]
    found += [f"{want[key].text()} is in the lists and was not checked" for key in want if key not in have]
    return sorted(found)


# LAYOUT
@contextmanager
def reader_messages():
    """Lines that KLayout prints meanwhile. Its LEF/DEF reader warns on standard output and reads on,
    so both output streams are caught at the file descriptor."""
    lines = []
    with tempfile.TemporaryFile() as sink:
        sys.stdout.flush()
        sys.stderr.flush()
        saved = [os.dup(1), os.dup(2)]
        os.dup2(sink.fileno(), 1)
        os.dup2(sink.fileno(), 2)
        try:
            yield lines
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            for descriptor, copy in zip((1, 2), saved):
                os.dup2(copy, descriptor)
                os.close(copy)
            sink.seek(0)
            lines += [line for line in sink.read().decode(errors="replace").splitlines() if line.strip()]


def read_layout(path, lefs, units):
    """The routed DEF through KLayout's reader, its shapes tagged with their nets and pins."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(Path(lef).resolve()) for lef in lefs]
    config.read_lef_with_def = False
    config.dbu = 1.0 / units
    config.produce_net_names = True
    config.net_property_name = NET
    config.instance_property_name = INSTANCE
    config.pin_property_name = PIN

    # The cells' LEF name FOREIGN GDS cells, which are not loaded here, so their pins come from the LEF
    config.macro_resolution_mode = 1

    layout = db.Layout()
    try:
        with reader_messages() as messages:
            layout.read(str(path), options)
    except RuntimeError as error:
        raise SeparationError(f"{path}: KLayout cannot read it: {error}") from None
    if messages:
        more = f" (and {len(messages) - 1} more)" if len(messages) > 1 else ""
        raise SeparationError(f"{path}: KLayout's reader warned: {messages[0].strip()}{more}")
    if len(layout.top_cells()) != 1:
        raise SeparationError(f"{path}: KLayout read {len(layout.top_cells())} top cells, not one")
    return layout


def layer_indexes(layout, names, suffix=""):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.name and info.name.endswith(suffix):
            name = info.name[:len(info.name) - len(suffix)] if suffix else info.name
            if name in names:
                found[name] = index
    return found


def net_shapes(layout, design, layers, wanted):
    """Per net of wanted and per routing layer, the Region of its wires, block pins, via pads and cell pins,
    and the nets that have routing of their own."""
    top = layout.top_cell()
    routing = layer_indexes(layout, layers)
    pins = layer_indexes(layout, layers, ".PIN")
    shapes = {net: {} for net in wanted}
    routed = set()

    def add(net, layer, polygon):
        shapes[net].setdefault(layer, db.Region()).insert(polygon)

    # wires and block pins
    for layer in layers:
        for index, is_wire in ((routing.get(layer), True), (pins.get(layer), False)):
            if index is None:
                continue
            for shape in top.shapes(index).each():
                net = shape.property(NET)
                if net in wanted and not shape.is_text():
                    add(net, layer, shape.polygon)
                    if is_wire:
                        routed.add(net)

    # cell pins, by the DEF's connections
    pin_net = {}
    for net in wanted:
        for connection in design.nets[net]:
            instance, pin = connection.split(" ")
            if instance != "PIN":
                pin_net[(instance, pin)] = net
    vias = []
    for instance in top.each_inst():
        name = instance.property(INSTANCE)
        if name is None:
            vias.append(instance)
            continue
        for layer, index in pins.items():
            for shape in instance.cell.shapes(index).each():
                net = pin_net.get((name, shape.property(PIN)))
                if net is not None and not shape.is_text():
                    add(net, layer, shape.polygon.transformed(instance.cplx_trans))

    # via pads, each given to the one net whose metal it overlaps; stacked vias take more than one pass
    pads = []
    for via in vias:
        found = {}
        for layer, index in routing.items():
            region = db.Region(via.cell.begin_shapes_rec(index)).transformed(via.cplx_trans)
            if not region.is_empty():
                found[layer] = region
        pads.append((via, found))
    while pads:
        left = []
        for via, found in pads:
            owners = set()
            for layer, region in found.items():
                for net in wanted:
                    metal = shapes[net].get(layer)
                    if metal is not None and metal.bbox().overlaps(region.bbox()) \
                            and not region.overlapping(metal).is_empty():
                        owners.add(net)
            if len(owners) > 1:
                raise SeparationError(f"the via {via.cell.name} at ({via.trans.disp.x * layout.dbu:g}, "
                                      f"{via.trans.disp.y * layout.dbu:g}) overlaps the nets {', '.join(sorted(owners))}")
            if owners:
                net = owners.pop()
                for layer, region in found.items():
                    shapes[net].setdefault(layer, db.Region()).insert(region)
            else:
                left.append((via, found))
        if len(left) == len(pads):
            break
        pads = left
    return {net: {layer: region.merged() for layer, region in found.items()} for net, found in shapes.items()}, routed


# MEASURE
def runs(first, second, distance):
    """Edge pairs of two nets' metal on one layer that face each other closer than distance."""
    return list(first.separation_check(second, distance, False, db.Metrics.Projection).each())


def projection(pair):
    """The length over which two edges of a pair face each other: the shorter of the two clipped edges."""
    return min(pair.first.length(), pair.second.length())


def excess(found, most):
    """The least distance at which the edge pairs at it or nearer face for more than most, with that
    summed length, or None where all of found together stay within most."""
    total = 0
    for distance, group in itertools.groupby(sorted(found, key=db.EdgePair.distance), key=db.EdgePair.distance):
        total += sum(projection(edge_pair) for edge_pair in group)
        if total > most + 1e-6:
            return distance, total
    return None


def check_manhattan(shapes, where, dbu):
    """Between Manhattan edges in projection metrics, an edge pair and its facing length do not depend on the
    check's distance, so one check at the reach gives the summed length at every nearer distance. A slanted
    edge would be clipped by the distance itself, so such metal stops the deck."""
    for net in sorted(shapes):
        for layer, region in sorted(shapes[net].items()):
            slanted = region.non_rectilinear()
            if not slanted.is_empty():
                raise SeparationError(f"{where}: {net} has metal on {layer} that is not Manhattan, at "
                                      f"{slanted.bbox().to_dtype(dbu)}, so its margin cannot be read from one check")


def measure(name, shapes, layers, pairs, table, where, dbu):
    """The CellResult of SEP.a over the net pairs, from each net's metal per layer (net_shapes)."""
    result = CellResult.of(name, table, [RULE])
    rule = table.rule(RULE)
    distance = rule.value
    length = table.figure(RULE, "length_um")
    spacing = round(distance / dbu)
    if abs(spacing * dbu - distance) > 1e-9:
        raise SeparationError(f"{where}: SEP.a's distance {distance:g} um is off the DEF's grid of {dbu:g} um")
    reach = REACH * spacing
    result.rules[RULE] = {"limit": length, "unit": "um", "distance": distance, "worst": "least",
                          "reach": round(reach * dbu, 6)}
    most = length / dbu
    check_manhattan(shapes, where, dbu)

    worst = 0.0
    longest = None
    margin = None               # distance, summed length, pair, layer
    outcomes = {OVER_REACH: 0, NO_LAYER: 0}
    for pair in pairs:
        common = [layer for layer in layers if layer in shapes[pair.first] and layer in shapes[pair.second]]
        measured = False
        for layer in common:
            first, second = shapes[pair.first][layer], shapes[pair.second][layer]
            touching = first.interacting(second)
            if not touching.is_empty():
                overlap = first & second
                box = (touching if overlap.is_empty() else overlap).bbox()
                raise SeparationError(f"{where}: {pair.first} and {pair.second} of group {pair.group} touch on {layer} "
                                      f"at {box.to_dtype(dbu)}, which shorts two copies")

            # margin
            found = runs(first, second, reach)
            crossing = excess(found, most)
            if crossing is not None:
                measured = True
                if margin is None or crossing[0] < margin[0]:
                    margin = (*crossing, pair, layer)

            # findings
            close = [edge_pair for edge_pair in found if edge_pair.distance() < spacing]
            if not close:
                continue
            total = sum(projection(edge_pair) for edge_pair in close)
            summed = round(total * dbu, 6)
            least = min(edge_pair.distance() for edge_pair in close) * dbu
            if summed > worst:
                worst = summed
                longest = f"{pair.first} / {pair.second} on {layer}, {summed:g} um at {least:g} um or less"
            if total <= most + 1e-6:
                continue
            box = db.Box()
            for edge_pair in close:
                box += edge_pair.bbox()
            result.findings.append(Finding(
                RULE, name, [round(value * dbu, 4) for value in (box.left, box.bottom, box.right, box.top)],
                summed, length, [pair.group, pair.first, pair.second, layer],
                f"{pair.first} and {pair.second} run {summed:g} um closer than {distance:g} um on {layer}, "
                f"longer than {length:g} um; least distance {least:g} um",
                [edge_pair.polygon(0).to_dtype(dbu) for edge_pair in close]))
        if not measured:
            outcomes[OVER_REACH if common else NO_LAYER] += 1

    result.checked[RULE] = len(pairs)
    result.block = True
    if longest:
        result.notes.append(f"{RULE}: the longest close run is {longest}")
    else:
        result.notes.append(f"{RULE}: no two nets of different copies come closer than {distance:g} um on one layer")

    # block margin
    if margin is not None:
        at, total, pair, layer = margin
        result.worst[RULE] = round(at * dbu, 6)
        result.worst_objects[RULE] = [pair.group, pair.first, pair.second, layer]
        result.notes.append(f"{RULE}: the margin is {at * dbu:g} um, {pair.first} / {pair.second} on {layer}, "
                            f"whose runs at that distance or closer face for {round(total * dbu, 6):g} um")
    elif pairs:
        outcome = OVER_REACH if outcomes[OVER_REACH] else NO_LAYER
        result.outcomes[RULE] = outcome
        result.notes.append(f"{RULE}: no pair's runs on one layer face for more than {length:g} um within "
                            f"{reach * dbu:g} um, so the margin is the outcome '{outcome}'")
    if any(outcomes.values()):
        result.notes.append(f"{RULE}: net pairs without a margin: {outcomes[OVER_REACH]} {OVER_REACH}, "
                            f"{outcomes[NO_LAYER]} with {NO_LAYER}")
    return result


def check(design, layout, layers, side, pairs, shared, table, where):
    wanted = {net for pair in pairs for net in (pair.first, pair.second)}
    shapes, routed = net_shapes(layout, design, layers, wanted)
    unrouted = sorted(wanted - routed)
    if unrouted:
        raise SeparationError(f"{where}: the group nets {', '.join(unrouted)} have no routing in the DEF as "
                              f"KLayout reads it, so their pairs cannot be measured")
    result = measure(design.name, shapes, layers, pairs, table, where, layout.dbu)
    for group in side.groups:
        common = sorted(shared.get(group.name, ()))
        if common:
            verb = "reaches every copy and is" if len(common) == 1 else "reach every copy and are"
            result.notes.append(f"{RULE}: {group.name}: {', '.join(common)} {verb} not compared")
    return result


# ENTRY POINT
def check_gds(path, top):
    """The routed GDS over which the markers open must hold the block."""
    if ly.read_gds(path).cell(top) is None:
        raise SeparationError(f"{path}: holds no cell {top}, so the markers would not open over the block")


def run(def_path, lefs, side_path, list_path, groups_path, gds, out, rule_table=rules.DEFAULT):
    """The SEP.a report of one routed block; any error raises before the report is written."""
    report.remove(out, "separation")
    def_path, gds = Path(def_path), Path(gds)
    table = rules.load(rule_table)

    # net list
    listing = block_netlist.read_list(list_path)
    design, units, layers = block_netlist.read_def(def_path, lefs)
    differences = block_netlist.compare(listing, design)
    if differences:
        raise SeparationError(f"{def_path}: the DEF's nets differ from the generator's list {list_path}: "
                              + "; ".join(differences))

    # groups
    physical = set(listing.physical)
    names = sorted(instance for instance, master in design.components.items() if master not in physical)
    side = sidefile.read_block_names(side_path, names, design.name, f"{design.name} in {def_path}")
    nets = design.signal_nets()
    pairs, shared = net_pairs({group.name: side.instances(group) for group in side.groups}, nets, str(side.path))
    listed, _ = net_pairs({name: copies for name, (_, copies) in sidefile.read_list(groups_path).items()},
                          listing.nets, str(groups_path))
    found = pair_differences(pairs, listed)
    if found:
        raise SeparationError(f"{def_path}: the net pairs to check differ from those of the generator's lists "
                              f"{groups_path} and {list_path}: " + "; ".join(found))
    if not pairs:
        raise SeparationError(f"{side.path}: its groups give no pair of nets of two copies, so SEP.a has nothing to measure")

    # geometry
    check_gds(gds, design.name)
    layout = read_layout(def_path, lefs, units)
    if layout.top_cell().name != design.name:
        raise SeparationError(f"{def_path}: KLayout reads the top cell {layout.top_cell().name}, OpenDB the block {design.name}")
    result = check(design, layout, layers, side, pairs, shared, table, str(def_path))
    result.notes.append(f"{RULE}: {len(pairs)} net pairs of {len(side.groups)} groups, as the generator's lists "
                        f"{groups_path} and {list_path} give them, measured on {def_path}")
    return report.write(out, "separation", gds, [result])
