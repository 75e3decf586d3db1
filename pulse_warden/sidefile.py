"""Side files: the ring supplies and critical node groups of a cell or a routed block."""

import fnmatch
from dataclasses import dataclass
from pathlib import Path

from . import cdl, tomlfile

COPIES = {"redundant": 2, "triplicated": 3}
DEFAULT_RINGS = {"ptap1": "VSS", "ntap1": "VDD"}
GROUP_KEYS = ("name", "kind", "copies")


class SideFileError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    name: str
    kind: str                # redundant or triplicated
    copies: tuple            # per copy, its node names (cell) or instance patterns (block)


@dataclass(frozen=True)
class SideFile:
    path: Path | None        # None for a kit cell's default
    cell: str
    rings: dict              # ptap1 and ntap1 to their supply port
    groups: tuple
    instance_names: tuple | None = None     # X instances of a block's top, None for a cell

    def instances(self, group):
        """Per copy, the sorted instances of the block that its patterns match."""
        name = group if isinstance(group, str) else group.name
        found = [entry for entry in self.groups if entry.name == name]
        if not found:
            raise SideFileError(f"{self.path}: no group {name}")
        if self.instance_names is None:
            raise SideFileError(f"{self.path}: {self.cell} is a cell, so its copies name nodes, not instances")
        copies = []
        for copy in found[0].copies:
            matched = {instance for pattern in copy for instance in matching(self.instance_names, pattern)}
            copies.append(tuple(sorted(matched)))
        return tuple(copies)


# HELPERS
def fail(path, key, problem):
    raise SideFileError(f"{path}: {key}: {problem}")


def text(path, key, value):
    if not isinstance(value, str) or not value.strip():
        fail(path, key, f"must be a non-empty string, not {value!r}")
    return value


def check_keys(path, prefix, table, required, optional=()):
    for key in table:
        if key not in required and key not in optional:
            fail(path, f"{prefix}.{key}" if prefix else key, "unknown key")
    for key in required:
        if key not in table:
            fail(path, f"{prefix}.{key}" if prefix else key, "missing")


def matching(names, pattern):
    return [name for name in names if fnmatch.fnmatchcase(name.upper(), pattern.upper())]


# READING
def load(path, what="side file"):
    data = tomlfile.read(path, SideFileError, what)
    if not data:
        raise SideFileError(f"{path}: holds no settings")
    return data


def find_subckt(path, netlist, name):
    try:
        return netlist.subckt(name)
    except cdl.CdlError as error:
        raise SideFileError(f"{path}: {error}") from None


def read_rings(path, table, subckt, netlist):
    if not isinstance(table, dict):
        fail(path, "rings", "must be a table")
    check_keys(path, "rings", table, tuple(DEFAULT_RINGS))
    for tap in DEFAULT_RINGS:
        supply = text(path, f"rings.{tap}", table[tap])
        if not subckt.has_port(supply):
            fail(path, f"rings.{tap}", f"{supply} is not a port of {subckt.name} in {netlist.path}")
    return {tap: table[tap] for tap in DEFAULT_RINGS}


def read_groups(path, entries):
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        fail(path, "group", "must be an array of tables ([[group]])")
    groups = []
    for index, entry in enumerate(entries):
        key = f"group[{index}]"
        check_keys(path, key, entry, GROUP_KEYS)

        name = text(path, f"{key}.name", entry["name"])
        if any(group.name == name for group in groups):
            fail(path, f"{key}.name", f"another group is already named {name}")

        kind = text(path, f"{key}.kind", entry["kind"])
        if kind not in COPIES:
            fail(path, f"{key}.kind", f"{kind!r} is neither redundant nor triplicated")

        copies = entry["copies"]
        if not isinstance(copies, list) or not all(isinstance(copy, list) for copy in copies):
            fail(path, f"{key}.copies", "must be a list of lists of names")
        if len(copies) != COPIES[kind]:
            fail(path, f"{key}.copies", f"a {kind} group needs exactly {COPIES[kind]} copies, not {len(copies)}")
        for number, copy in enumerate(copies):
            if not copy:
                fail(path, f"{key}.copies[{number}]", "is empty")
            for item in copy:
                text(path, f"{key}.copies[{number}]", item)

        groups.append(Group(name, kind, tuple(tuple(copy) for copy in copies)))
    return tuple(groups)


def check_nodes(path, groups, subckt, netlist):
    for index, group in enumerate(groups):
        owner = {}
        for number, copy in enumerate(group.copies):
            key = f"group[{index}].copies[{number}]"
            for node in copy:
                if not subckt.has_net(node):
                    fail(path, key, f"{node} is not a net of {subckt.name} in {netlist.path}")
                if node.upper() in owner:
                    other = owner[node.upper()]
                    fail(path, key, f"{node} is named twice in this copy" if other == number
                         else f"{node} is also in copy {other}")
                owner[node.upper()] = number


def check_instances(path, groups, names, where):
    for index, group in enumerate(groups):
        owner = {}
        for number, copy in enumerate(group.copies):
            key = f"group[{index}].copies[{number}]"
            for pattern in copy:
                matched = matching(names, pattern)
                if not matched:
                    fail(path, key, f"{pattern} matches no instance of {where}")
                for instance in matched:
                    other = owner.setdefault(instance, number)
                    if other != number:
                        fail(path, key, f"instance {instance} ({pattern}) is also in copy {other}")


# ENTRY POINTS
def read_cell(path, netlist, cell):
    path = Path(path)
    data = load(path)
    check_keys(path, "", data, ("rings",), ("group",))
    subckt = find_subckt(path, netlist, cell)
    rings = read_rings(path, data["rings"], subckt, netlist)
    groups = read_groups(path, data.get("group", []))
    check_nodes(path, groups, subckt, netlist)
    return SideFile(path, cell, rings, groups)


def read_block(path, netlist, top):
    """A block's side file against the instances of its top in the block CDL."""
    path = Path(path)
    subckt = find_subckt(path, netlist, top)

    # CDL instance names carry the element letter X, which the block's Verilog and DEF names lack
    names = tuple(device.name[1:] for device in subckt.devices if device.name[0].upper() == "X")
    return read_block_names(path, names, top, f"{subckt.name} in {netlist.path}")


def read_block_names(path, names, top, where):
    """A block's side file against the instance names of its top, which where describes."""
    path = Path(path)
    data = load(path)
    if "rings" in data:
        fail(path, "rings", "a block takes no rings, because its rings are those of its cells")
    check_keys(path, "", data, ("group",))
    groups = read_groups(path, data["group"])
    if not groups:
        fail(path, "group", "a block side file needs at least one group")
    check_instances(path, groups, names, where)
    return SideFile(path, top, {}, groups, tuple(names))


# GENERATOR'S LIST
def read_list(path):
    """A block generator's list of groups: name to kind and, per copy, its instances."""
    path = Path(path)
    data = load(path, "list of groups")
    check_keys(path, "", data, ("group",))
    groups = read_groups(path, data["group"])
    if not groups:
        fail(path, "group", "the list names no group")
    for index, group in enumerate(groups):
        for number, copy in enumerate(group.copies):
            for name in copy:
                if any(char in name for char in "*?["):
                    fail(path, f"group[{index}].copies[{number}]", f"{name} is a pattern, and the list names instances")
    return {group.name: (group.kind, tuple(tuple(copy) for copy in group.copies)) for group in groups}


def differences(checked, listed):
    """What differs between the groups that a deck checked and a generator's list, one line a group."""
    def canonical(kind, copies):
        return kind, sorted(sorted(name.upper() for name in copy) for copy in copies)
    found = []
    for name in sorted(set(checked) | set(listed)):
        if name not in listed:
            found.append(f"{name} was checked and is not in the list")
        elif name not in checked:
            found.append(f"{name} is in the list and was not checked")
        elif canonical(*checked[name]) != canonical(*listed[name]):
            found.append(f"{name} was checked as {checked[name][0]} {format_copies(checked[name][1])}, "
                         f"the list has {listed[name][0]} {format_copies(listed[name][1])}")
    return found


def format_copies(copies):
    return " | ".join(" ".join(sorted(copy)) for copy in copies)


def default(netlist, cell):
    """Side file of a kit cell that has none of its own: rings on its VSS and VDD ports, found with
    case aside, and no groups."""
    try:
        subckt = netlist.subckt(cell)
    except cdl.CdlError as error:
        raise SideFileError(f"{cell}: has no side file and cannot take the default one: {error}") from None
    rings = {}
    for tap, supply in DEFAULT_RINGS.items():
        ports = [port for port in subckt.ports if port.upper() == supply]
        if not ports:
            raise SideFileError(f"{cell}: has no side file and no {supply} port, in any case, in {netlist.path} "
                                f"for its {tap} ring (its ports: {' '.join(subckt.ports) or 'none'})")
        if len(ports) > 1:
            raise SideFileError(f"{cell}: has no side file, and its ports {' and '.join(ports)} differ only in "
                                f"case, so its {tap} ring has no one supply")
        rings[tap] = ports[0]
    return SideFile(None, cell, rings, ())
