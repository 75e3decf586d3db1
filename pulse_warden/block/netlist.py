import argparse
import json
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import tomlfile

LIST_KEYS = ("design", "supplies", "physical", "ports", "instances", "nets")
OPTIONAL_KEYS = ("rules", "ties")
DIRECTIONS = ("input", "output", "inout", "feedthru")
SUPPLY_USES = ("POWER", "GROUND")

# OPENDB READER
RECORDER = Path(__file__).with_name("odb_record.py")
TAG = "odb-record "        # marks a record line among OpenDB's own messages
TIMEOUT = 600              # seconds for one openroad run
ESCAPE = re.compile(r"\\(.)")
STACK_FRAME = re.compile(r"\d+# ")
PARSER = re.compile(r"^\[WARNING ODB-\d+\] (Error: )?(?=ERROR \((DEF|LEF)PARS-\d+\)|error: )")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Listing:
    path: Path
    design: str
    supplies: tuple
    physical: tuple          # masters the flow may place, such as TAP and FILL
    ties: tuple              # tie-cell masters, which only the netlist may place
    ports: dict              # port to input, output, inout or feedthru
    instances: dict          # instance to master
    nets: dict               # signal net to a frozenset of "INSTANCE PIN" and "PIN PORT"
    rules: dict              # signal net to the non-default rule that it must carry


@dataclass(frozen=True)
class Pin:
    net: str | None
    direction: str           # lower case
    use: str                 # SIGNAL, POWER, GROUND and so on
    special: bool


@dataclass(frozen=True)
class Design:
    path: Path
    name: str
    components: dict         # instance to master
    pins: dict               # port to Pin
    nets: dict               # every net to a frozenset of its connections
    uses: dict               # every net to its signal type
    special_nets: tuple
    rules: dict              # net to its non-default rule, where it has one
    kind: str = "ODB"        # ODB, or DEF read over its LEF

    def supplies(self):
        return set(self.special_nets) | {net for net, use in self.uses.items() if use in SUPPLY_USES}

    def signal_nets(self):
        supplies = self.supplies()
        return {net: connections for net, connections in self.nets.items() if net not in supplies}

    def signal_ports(self):
        supplies = self.supplies()
        return {name: pin for name, pin in self.pins.items()
                if not pin.special and pin.use not in SUPPLY_USES and pin.net not in supplies}


# GENERATOR LIST
def refuse(path, key, problem):
    raise NetlistError(f"{path}: {key}: {problem}")


def one_word(path, key, value):
    if not isinstance(value, str) or len(value.split()) != 1 or value != value.strip():
        refuse(path, key, f"must be one word, not {value!r}")
    return value


def name_list(path, key, value):
    if not isinstance(value, list):
        refuse(path, key, f"must be a list of names, not {value!r}")
    for item in value:
        one_word(path, key, item)
        if value.count(item) > 1:
            refuse(path, key, f"names {item} twice")
    return tuple(value)


def table(path, key, value):
    if not isinstance(value, dict):
        refuse(path, key, "must be a table")
    for name in value:
        one_word(path, f"{key} key", name)
    return value


def read_list(path):
    path = Path(path)
    data = tomlfile.read(path, NetlistError, "list file")

    for key in data:
        if key not in LIST_KEYS + OPTIONAL_KEYS:
            refuse(path, key, "unknown key")
    for key in LIST_KEYS:
        if key not in data:
            refuse(path, key, "missing")

    design = one_word(path, "design", data["design"])
    supplies = name_list(path, "supplies", data["supplies"])
    physical = name_list(path, "physical", data["physical"])
    ties = name_list(path, "ties", data.get("ties", []))
    for master in ties:
        if master in physical:
            refuse(path, "ties", f"{master} is also physical, which the flow may place")

    ports = table(path, "ports", data["ports"])
    for port, direction in ports.items():
        if direction not in DIRECTIONS:
            refuse(path, f"ports.{port}", f"{direction!r} is none of {', '.join(DIRECTIONS)}")
        if port in supplies:
            refuse(path, f"ports.{port}", "is a supply, and supply ports are not listed")

    instances = table(path, "instances", data["instances"])
    for instance, master in instances.items():
        one_word(path, f"instances.{instance}", master)

    # connections
    owner = {}
    nets = {}
    for net, connections in table(path, "nets", data["nets"]).items():
        key = f"nets.{net}"
        if net in supplies:
            refuse(path, key, "is a supply, so it belongs in supplies only")
        if not isinstance(connections, list):
            refuse(path, key, "must be a list of connections")
        for connection in connections:
            parts = connection.split() if isinstance(connection, str) else ()
            if len(parts) != 2:
                refuse(path, key, f"{connection!r} is not two words (INSTANCE PIN or PIN PORT)")
            if parts[0] == "PIN":
                if parts[1] not in ports:
                    refuse(path, key, f"{connection!r} names port {parts[1]}, which is not in [ports]")
            elif parts[0] not in instances:
                refuse(path, key, f"{connection!r} names instance {parts[0]}, which is not in [instances]")
            joined = " ".join(parts)
            if joined in owner:
                other = owner[joined]
                refuse(path, key, f"{joined} is named twice" if other == net else f"{joined} is also on net {other}")
            owner[joined] = net
        nets[net] = frozenset(" ".join(connection.split()) for connection in connections)

    for port in ports:
        if f"PIN {port}" not in owner:
            refuse(path, f"ports.{port}", "is on no net")

    # non-default rules
    rules = {}
    for rule, members in table(path, "rules", data.get("rules", {})).items():
        for net in name_list(path, f"rules.{rule}", members):
            if net not in nets:
                refuse(path, f"rules.{rule}", f"{net} is not in [nets]")
            if net in rules:
                refuse(path, f"rules.{rule}", f"{net} already has the rule {rules[net]}")
            rules[net] = rule
    return Listing(path, design, supplies, physical, ties, dict(ports), dict(instances), nets, rules)


# OPENDB RECORDS
# OpenDB keeps the backslashes of a name that a DEF escapes (v_1\[0\]), while the list has none
def unescape(name):
    return ESCAPE.sub(r"\1", name)


def reason(result):
    """The most telling line of a failed openroad run."""
    errors = [line.strip() for line in result.stderr.splitlines() if line.strip()]
    thrown = [line.split("what():", 1)[1].strip() for line in errors if "what():" in line]
    logged = [line.strip() for line in result.stdout.splitlines() if line.startswith("[ERROR")]
    plain = [line for line in errors if not STACK_FRAME.match(line) and line != "Stack trace:"]
    for lines in (thrown, logged, plain):
        if lines:
            return lines[-1]
    return "it printed no message"


def parser_reason(result):
    """The LEF or DEF parser's first complaint and OpenDB's error, which name the file and line."""
    lines = [line.strip() for line in result.stdout.splitlines()]
    parsed = [PARSER.sub("", line) for line in lines if PARSER.search(line)]
    logged = [line for line in lines if line.startswith("[ERROR")]
    found = parsed[:1] + logged[:1]
    return "; ".join(found) if found else reason(result)


def run_openroad(paths, lefs=None):
    """The records of the ODB files, in their order, or with lefs the record of one DEF read over them."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise NetlistError(f"{paths[0]}: cannot be read, because openroad is not on PATH")
    command = [openroad, "-python", "-exit", "-no_init", "-no_splash", str(RECORDER)]
    if lefs is None:
        command += [str(path.absolute()) for path in paths]
    else:
        command += ["--def", str(paths[0].absolute()), *(str(Path(lef).absolute()) for lef in lefs)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=TIMEOUT, check=False)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"{paths[0]}: openroad did not finish reading within {TIMEOUT} s") from None
    except OSError as error:
        raise NetlistError(f"{paths[0]}: cannot start openroad: {error}") from None

    records = []
    for line in result.stdout.splitlines():
        if line.startswith(TAG):
            path = paths[min(len(records), len(paths) - 1)]
            try:
                records.append(json.loads(line[len(TAG):]))
            except json.JSONDecodeError as error:
                raise NetlistError(f"{path}: openroad printed a garbled record: {error}") from None

    # OpenDB aborts the whole process on the first file that it cannot read, so the file that
    # failed is the one after the last record
    if result.returncode != 0:
        path = paths[min(len(records), len(paths) - 1)]
        ended = f"signal {-result.returncode}" if result.returncode < 0 else f"exit {result.returncode}"
        told = reason(result) if lefs is None else parser_reason(result)
        raise NetlistError(f"{path}: openroad failed to read it ({ended}): {told}")
    if len(records) < len(paths):
        raise NetlistError(f"{paths[len(records)]}: openroad printed no record for it")
    if len(records) > len(paths):
        raise NetlistError(f"{paths[0]}: openroad printed {len(records)} records for {len(paths)} files")
    return records


def garbled(path, problem):
    raise NetlistError(f"{path}: openroad's record is garbled: {problem}")


def expect(path, value, kind, where):
    if kind is dict:
        if isinstance(value, dict) and all(isinstance(key, str) and key for key in value):
            return value
    elif isinstance(value, kind) and value != "":
        return value
    garbled(path, f"{where} is {value!r}")


def fields(path, value, keys, where):
    expect(path, value, dict, where)
    if set(value) != set(keys):
        garbled(path, f"{where} has the keys {', '.join(sorted(value))}, not {', '.join(keys)}")
    return value


def unescaped(path, names, what):
    """Each name to its form without escapes, refusing two names that become one."""
    seen = {}
    for name in names:
        plain = unescape(name)
        if plain in seen:
            raise NetlistError(f"{path}: the {what} {seen[plain]} and {name} are both {plain} without escapes")
        seen[plain] = name
    return {name: plain for plain, name in seen.items()}


def design_from_record(path, record, kind="ODB", extra=()):
    expect(path, record, dict, "the record")
    if record.get("path") != str(path.absolute()):
        garbled(path, f"it is of {record.get('path')!r}")
    if "block" in record and record["block"] is None:
        raise NetlistError(f"{path}: the {kind} holds no block")
    fields(path, record, ("path", "block", "instances", "ports", "nets", *extra), "the record")

    name = unescape(expect(path, record["block"], str, "the block name"))

    # instances
    placed = expect(path, record["instances"], dict, "the instances")
    instance_names = unescaped(path, placed, "instances")
    components = {instance_names[instance]: expect(path, master, str, f"the master of {instance}")
                  for instance, master in placed.items()}

    # nets
    entries = expect(path, record["nets"], dict, "the nets")
    net_names = unescaped(path, entries, "nets")
    nets, uses, rules, special_nets = {}, {}, {}, []
    for net, entry in entries.items():
        where = f"net {net}"
        fields(path, entry, ("connections", "use", "special", "rule"), where)
        connections = set()
        for connection in expect(path, entry["connections"], list, f"the connections of {where}"):
            if (not isinstance(connection, list) or len(connection) != 2
                    or not all(isinstance(part, str) and part for part in connection)):
                garbled(path, f"{where} has the connection {connection!r}")
            connections.add(" ".join(unescape(part) for part in connection))
        plain = net_names[net]
        nets[plain] = frozenset(connections)
        uses[plain] = expect(path, entry["use"], str, f"the use of {where}")
        if expect(path, entry["special"], bool, f"the special flag of {where}"):
            special_nets.append(plain)
        if entry["rule"] is not None:
            rules[plain] = expect(path, entry["rule"], str, f"the rule of {where}")

    # ports
    terms = expect(path, record["ports"], dict, "the ports")
    port_names = unescaped(path, terms, "ports")
    pins = {}
    for port, entry in terms.items():
        where = f"port {port}"
        fields(path, entry, ("net", "direction", "use", "special"), where)
        net = entry["net"]
        if net is not None and expect(path, net, str, f"the net of {where}") not in entries:
            garbled(path, f"{where} names net {net}, which the record does not hold")
        direction = expect(path, entry["direction"], str, f"the direction of {where}").lower()
        if direction not in DIRECTIONS:
            garbled(path, f"{where} has the direction {entry['direction']!r}")
        use = expect(path, entry["use"], str, f"the use of {where}")
        special = expect(path, entry["special"], bool, f"the special flag of {where}")
        pins[port_names[port]] = Pin(net_names.get(net), direction, use, special)
    return Design(path, name, components, pins, nets, uses, tuple(special_nets), rules, kind)


def read_odbs(paths):
    """One Design for each ODB, all read by one openroad process."""
    paths = [Path(path) for path in paths]
    for path in paths:
        if not path.is_file():
            raise NetlistError(f"{path}: no such ODB file")
    return [design_from_record(path, record) for path, record in zip(paths, run_openroad(paths))]


def read_odb(path):
    return read_odbs([path])[0]


def read_def(path, lefs):
    """The Design of a DEF read by OpenDB over its LEF files (technology first), with the DEF's
    database units per micron and the technology's routing layers in their order."""
    path = Path(path)
    for source, what in ((path, "DEF"), *((Path(lef), "LEF") for lef in lefs)):
        if not source.is_file():
            raise NetlistError(f"{source}: no such {what} file")
    if not lefs:
        raise NetlistError(f"{path}: a DEF is read over its LEF files, and none was given")
    record = run_openroad([path], lefs)[0]
    design = design_from_record(path, record, "DEF", ("units", "layers"))
    units = record["units"]
    if not isinstance(units, int) or isinstance(units, bool) or units <= 0:
        garbled(path, f"the DEF units are {units!r}")
    layers = expect(path, record["layers"], list, "the routing layers")
    if not all(isinstance(layer, str) and layer for layer in layers):
        garbled(path, f"the routing layers are {layers!r}")
    return design, units, tuple(layers)


# COMPARISON
def article(word):
    return "an" if word[0] in "aeiou" else "a"


def compare(listing, design):
    differences = []
    if design.name != listing.design:
        differences.append(f"the {design.kind} is of design {design.name}, the list of {listing.design}")

    # instances
    for instance, master in sorted(listing.instances.items()):
        placed = design.components.get(instance)
        if placed is None:
            if master not in listing.ties:
                differences.append(f"instance {instance} ({master}) is missing from the {design.kind}")
        elif placed != master:
            differences.append(f"instance {instance} is {master} in the list but {placed} in the {design.kind}")
    for instance, master in sorted(design.components.items()):
        if instance not in listing.instances and master not in listing.physical + listing.ties:
            differences.append(f"instance {instance} ({master}) is in the {design.kind} but not in the list")

    # signal nets
    placed_nets = design.signal_nets()
    for net, connections in sorted(placed_nets.items()):
        for connection in sorted(connections):
            instance = connection.split(" ")[0]
            master = design.components.get(instance)
            if instance != "PIN" and master in listing.physical:
                differences.append(f"{master} instance {instance} is on signal net {net}")

    missing = sorted(set(listing.nets) - set(placed_nets))
    added = sorted(set(placed_nets) - set(listing.nets))
    for net in list(missing):
        renamed = [other for other in added if listing.nets[net] and placed_nets[other] == listing.nets[net]]
        if renamed:
            differences.append(f"net {net} is named {renamed[0]} in the {design.kind}")
            missing.remove(net)
            added.remove(renamed[0])
    differences += [f"net {net} is missing from the {design.kind}" for net in missing]
    differences += [f"signal net {net} is in the {design.kind} but not in the list" for net in added]
    for net in sorted(set(listing.nets) & set(placed_nets)):
        for connection in sorted(placed_nets[net] - listing.nets[net]):
            differences.append(f"net {net} has the extra connection {connection}")
        for connection in sorted(listing.nets[net] - placed_nets[net]):
            differences.append(f"net {net} lacks the connection {connection}")

    # ports
    placed_ports = design.signal_ports()
    for port, direction in sorted(listing.ports.items()):
        pin = placed_ports.get(port)
        if pin is None:
            differences.append(f"port {port} is missing from the {design.kind}")
        elif pin.direction != direction:
            differences.append(f"port {port} is {article(pin.direction)} {pin.direction} in the {design.kind} "
                               f"but {article(direction)} {direction} in the list")
    for port, pin in sorted(placed_ports.items()):
        if port not in listing.ports:
            differences.append(f"port {port} is in the {design.kind} but not in the list")
        elif f"PIN {port}" not in design.nets.get(pin.net, ()):
            differences.append(f"port {port} names net {pin.net}, which does not connect PIN {port}")

    differences += tie_differences(listing, design)

    # non-default rules
    for net in sorted(set(listing.nets) & set(placed_nets)):
        wanted, placed = listing.rules.get(net), design.rules.get(net)
        if wanted != placed:
            differences.append(f"net {net} carries {f'the rule {placed}' if placed else 'no non-default rule'} "
                               f"in the {design.kind} but {f'the rule {wanted}' if wanted else 'none'} in the list")

    # supplies
    placed_supplies = design.supplies()
    for net in sorted(placed_supplies - set(listing.supplies)):
        differences.append(f"supply net {net} is not one of the list's supplies ({', '.join(listing.supplies)})")
    for net in listing.supplies:
        if net not in placed_supplies:
            differences.append(f"supply {net} is not a net of the {design.kind}")
    return differences


def tie_fanout(nets, instance):
    """The net on a tie instance and the count of other connections on it, or (None, 0)."""
    for net, connections in nets.items():
        if any(connection.split(" ")[0] == instance for connection in connections):
            return net, len([connection for connection in connections if connection.split(" ")[0] != instance])
    return None, 0


def tie_differences(listing, design):
    """Tie cells that the flow added, removed or moved, or whose fan-out is not the generator's."""
    differences = []
    listed = {instance for instance, master in listing.instances.items() if master in listing.ties}
    placed = {instance for instance, master in design.components.items() if master in listing.ties}
    placed_nets = design.signal_nets()
    for instance in sorted(placed - set(listing.instances)):
        differences.append(f"tie cell {instance} ({design.components[instance]}) was added by the flow")
    for instance in sorted(listed - set(design.components)):
        differences.append(f"tie cell {instance} ({listing.instances[instance]}) was removed by the flow")
    for instance in sorted(listed & placed):
        wanted, wanted_fanout = tie_fanout(listing.nets, instance)
        found, found_fanout = tie_fanout(placed_nets, instance)
        if found != wanted:
            differences.append(f"tie cell {instance} drives {found or 'no net'} in the {design.kind}, "
                               f"{wanted} in the list")
        elif found_fanout != wanted_fanout:
            differences.append(f"tie cell {instance} has a fan-out of {found_fanout} in the {design.kind}, "
                               f"{wanted_fanout} in the list")
    return differences


def summary(listing, design):
    physical = sum(1 for instance, master in design.components.items()
                   if instance not in listing.instances and master in listing.physical)
    names = list(listing.physical)
    kinds = " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)
    placed = f" ({physical} {kinds} cells placed by the flow)" if names else ""
    return (f"{listing.design}: {design.path.name} matches the generator's list: {len(listing.instances)} instances, "
            f"{len(listing.nets)} nets ({len(listing.rules)} under a non-default rule), {len(listing.ports)} ports, "
            f"{len(listing.supplies)} supplies{placed}")


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pulse_warden.block.netlist",
                                     description="Compare the final ODB of a routed block with the generator's list")
    parser.add_argument("--list", required=True, help="the generator's list of the block (TOML)")
    parser.add_argument("--odb", required=True, help="final ODB of the flow (6_final.odb)")
    args = parser.parse_args(argv)
    try:
        listing = read_list(args.list)
        design = read_odb(args.odb)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    differences = compare(listing, design)
    for difference in differences:
        print(difference)
    if differences:
        return 1
    print(summary(listing, design))
    return 0


if __name__ == "__main__":
    sys.exit(main())
