"""Junctions of critical nodes, found through the kit LVS cross-reference and never by label."""

from dataclasses import dataclass

import klayout.db as db

from . import lvs as kit_lvs
from .lvs import LvsError

MATCHED = ("Match",)                # a net matched only by ambiguity may be another copy's
CIRCUIT_MATCHED = ("Match", "MatchWithWarning")


@dataclass
class Node:
    name: str                       # schematic net, or INSTANCE/NET for a net inside a block's instance
    copy: int                       # from 0
    polygons: list                  # source and drain diffusion, db.Polygon in the top cell's database units

    def label(self):
        return f"copy {self.copy + 1} {self.name}"


@dataclass
class GroupNodes:
    name: str
    kind: str
    copies: tuple                   # per copy, its nodes
    instances: tuple | None = None  # block: per copy, the instances that it holds


def status(pair):
    value = pair.status()
    for name in ("Match", "MatchWithWarning", "Mismatch", "NoMatch", "Skipped"):
        if value == getattr(db.NetlistCrossReference, name):
            return name
    return "None"


class Database:
    """One kit LVS database: the cross-reference and the junction and tap layers."""

    def __init__(self, path, names):
        self.path = path
        self.lvs = kit_lvs.read(path)
        self.xref = self.lvs.xref()
        self.dbu = self.lvs.internal_layout().dbu
        self.junction_layers = [kit_lvs.layer(self.lvs, names, key, path) for key in ("nsd", "psd")]
        self.tap_layers = [kit_lvs.layer(self.lvs, names, key, path) for key in ("ptap1", "ntap1")]
        self.tapped = {}
        self.cell_junctions = {}

    def circuit_pair(self, name):
        for pair in self.xref.each_circuit_pair():
            if pair.second() is not None and pair.second().name.upper() == name.upper():
                if pair.first() is None or status(pair) not in CIRCUIT_MATCHED:
                    raise LvsError(f"{self.path}: the kit LVS does not match {name} with its CDL "
                                   f"({status(pair)}), so its nodes cannot be mapped")
                return pair
        raise LvsError(f"{self.path}: the cross-reference has no schematic circuit {name}")

    def schematic_nets(self, pair):
        """Schematic net name, upper case, to its net pair."""
        return {net.second().name.upper(): net for net in self.xref.each_net_pair(pair)
                if net.second() is not None and net.second().name}

    def matched_layout_net(self, circuit, pair, node, where):
        """The layout net of a schematic net pair, taken from circuit, the layout netlist's own."""
        if pair is None or pair.first() is None:
            raise LvsError(f"{self.path}: {where}: node {node} has no layout net in the cross-reference")
        if status(pair) not in MATCHED:
            raise LvsError(f"{self.path}: {where}: node {node} is matched as {status(pair)}, not as one sure net")
        return circuit.net_by_cluster_id(pair.first().cluster_id)

    def junctions(self, net, trans=None):
        """The merged source and drain diffusion of a net, read once for each net of a cell."""
        key = (net.circuit().name, net.cluster_id)
        if key not in self.cell_junctions:
            region = db.Region()
            for layer in self.junction_layers:
                region += self.lvs.shapes_of_net(net, layer, True)
            self.cell_junctions[key] = region.merged()
        region = self.cell_junctions[key]
        return list((region if trans is None else region.transformed(trans)).each())

    def has_tap(self, net):
        key = (net.circuit().name, net.cluster_id)
        if key not in self.tapped:
            self.tapped[key] = any(not self.lvs.shapes_of_net(net, layer, True).is_empty() for layer in self.tap_layers)
        return self.tapped[key]


# CELLS
def cell_nodes(database, side):
    """Each group of a cell's side file with the junctions of every node."""
    top = database.circuit_pair(side.cell)
    layout_top = database.lvs.netlist().circuit_by_name(top.first().name)
    nets = database.schematic_nets(top)
    groups = []
    for group in side.groups:
        copies = []
        for number, copy in enumerate(group.copies):
            nodes = []
            for name in copy:
                where = f"{side.path}: group {group.name}, copy {number + 1}"
                net = database.matched_layout_net(layout_top, nets.get(name.upper()), name, where)
                polygons = database.junctions(net)
                if not polygons:
                    raise LvsError(f"{database.path}: {where}: node {name} has no source or drain diffusion")
                nodes.append(Node(name, number, polygons))
            copies.append(tuple(nodes))
        groups.append(GroupNodes(group.name, group.kind, tuple(copies)))
    return groups


# BLOCKS
def block_nodes(database, side):
    """Each group of a block's side file with every diffusion net of its copies' instances.

    A net of an instance that reaches a pin is named by the block's net on that pin, and the
    junctions of one block net inside one copy are one node. Supplies, the nets that hold a tap
    in the instance or anywhere on their block net, are left out.
    """
    top = database.circuit_pair(side.cell)
    instances = {pair.second().name.upper(): pair for pair in database.xref.each_subcircuit_pair(top)
                 if pair.second() is not None}

    # The cross-reference hands out read-only circuits whose nets have lost their circuit, and
    # shapes_of_net fails on those, so each instance is looked up again in the layout netlist.
    layout_top = database.lvs.netlist().circuit_by_name(top.first().name)
    net_status = {pair.first().cluster_id: status(pair) for pair in database.xref.each_net_pair(top)
                  if pair.first() is not None}
    twins = {}
    for subcircuit in layout_top.each_subcircuit():
        twins.setdefault(pin_nets(subcircuit), []).append(subcircuit.id())
    groups = []
    for group in side.groups:
        copies = []
        members = side.instances(group)
        for number, names in enumerate(members):
            where = f"{side.path}: group {group.name}, copy {number + 1}"
            nodes = {}
            for instance in names:
                pair = instances.get(instance.upper())
                # An instance paired only by ambiguity may be the same cell of another copy.
                if pair is None or pair.first() is None or status(pair) not in MATCHED:
                    raise LvsError(f"{database.path}: {where}: instance {instance} has no surely matched "
                                   "layout instance in the cross-reference")
                subcircuit = layout_top.subcircuit_by_id(pair.first().id())
                surely_paired(database, subcircuit, instance, where, net_status, twins)
                for name, polygons in instance_nets(database, subcircuit, instance, where):
                    nodes.setdefault(name, []).extend(polygons)
            copies.append(tuple(Node(name, number, polygons) for name, polygons in sorted(nodes.items())))
        groups.append(GroupNodes(group.name, group.kind, tuple(copies), members))
    return groups


def pin_nets(subcircuit):
    circuit = subcircuit.circuit_ref()
    nets = []
    for pin in circuit.each_pin():
        net = subcircuit.net_for_pin(pin.id())
        nets.append((pin.id(), None if net is None else net.cluster_id))
    return circuit.name, tuple(nets)


def surely_paired(database, subcircuit, instance, where, net_status, twins):
    """LVS reports a pair of alike instances as matched even when their nets cannot tell them apart,
    so an instance is refused when another instance of its cell sits on the same nets, or when a
    net on one of its pins is matched only by ambiguity."""
    if len(twins[pin_nets(subcircuit)]) > 1:
        raise LvsError(f"{database.path}: {where}: instance {instance} has the nets of another "
                       f"{subcircuit.circuit_ref().name} on every pin, so LVS pairs it only by ambiguity")
    for pin in subcircuit.circuit_ref().each_pin():
        net = subcircuit.net_for_pin(pin.id())
        if net is not None and net_status.get(net.cluster_id) not in MATCHED:
            raise LvsError(f"{database.path}: {where}: pin {pin.name()} of instance {instance} is on net "
                           f"{net.expanded_name()}, which is not matched as one sure net")


def instance_nets(database, subcircuit, instance, where):
    """(node name, junctions in the block's coordinates) of each diffusion net of one instance."""
    circuit = subcircuit.circuit_ref()
    if database.xref.other_circuit_for(circuit) is None:
        raise LvsError(f"{database.path}: {where}: cell {circuit.name} of {instance} has no schematic circuit")
    trans = subcircuit.trans.to_itrans(database.dbu)
    found = []
    for net in circuit.each_net():
        polygons = database.junctions(net, trans)
        if not polygons or database.has_tap(net):
            continue
        outer = [subcircuit.net_for_pin(pin.pin_id()) for pin in net.each_pin()]
        outer = [block_net for block_net in outer if block_net is not None]
        if any(database.has_tap(block_net) for block_net in outer):
            continue
        if outer:
            schematic = database.xref.other_net_for(outer[0])
            label = None if schematic is None else schematic.name
        else:
            schematic = database.xref.other_net_for(net)
            label = None if schematic is None else f"{instance}/{schematic.name}"
        if not label:
            raise LvsError(f"{database.path}: {where}: net {net.expanded_name()} of {instance} has no schematic net")
        found.append((label, polygons))
    return found
