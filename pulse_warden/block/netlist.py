import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import tomlfile

LIST_KEYS = ("design", "supplies", "physical", "ports", "instances", "nets")
OPTIONAL_KEYS = ("rules",)
DIRECTIONS = ("input", "output", "inout", "feedthru")
SUPPLY_USES = ("POWER", "GROUND")

# top-level DEF statements that carry nothing we compare
PASSED_STATEMENTS = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "UNITS", "DIEAREA", "ROW", "TRACKS", "GCELLGRID",
                     "HISTORY", "TECHNOLOGY", "NAMESCASESENSITIVE", "COMPONENTMASKSHIFT"}

# sections headed by their entry count
COUNTED_SECTIONS = {"VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "COMPONENTS", "PINS", "PINPROPERTIES",
                    "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS"}
REQUIRED_SECTIONS = ("COMPONENTS", "NETS")
STARTS = PASSED_STATEMENTS | COUNTED_SECTIONS | {"DESIGN", "PROPERTYDEFINITIONS"}

# A backslash escapes the next character, and a lone one at the end of a line stays in its token
TOKEN = re.compile(r'"[^"]*"|(?:\\.?|[^\s\\])+')
ESCAPE = re.compile(r"\\(.)")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Listing:
    path: Path
    design: str
    supplies: tuple
    physical: tuple          # masters the flow may place, such as TAP and FILL
    ports: dict              # port to input, output, inout or feedthru
    instances: dict          # instance to master
    nets: dict               # signal net to a frozenset of "INSTANCE PIN" and "PIN PORT"
    rules: dict              # signal net to the non-default rule that it must carry


@dataclass(frozen=True)
class Pin:
    net: str
    direction: str | None    # lower case, None when the DEF gives none
    special: bool


@dataclass(frozen=True)
class Design:
    path: Path
    name: str
    components: dict         # instance to master
    pins: dict               # port to Pin
    nets: dict               # every NETS entry to a frozenset of its connections
    uses: dict               # every NETS entry to its USE, SIGNAL when not given
    special_nets: tuple
    rules: dict              # NETS entry to its NONDEFAULTRULE, where it has one

    def supplies(self):
        return set(self.special_nets) | {net for net, use in self.uses.items() if use in SUPPLY_USES}

    def signal_nets(self):
        supplies = self.supplies()
        return {net: connections for net, connections in self.nets.items() if net not in supplies}

    def signal_ports(self):
        supplies = self.supplies()
        return {name: pin for name, pin in self.pins.items() if not pin.special and pin.net not in supplies}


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
    return Listing(path, design, supplies, physical, dict(ports), dict(instances), nets, rules)


# DEF TOKENS AND STATEMENTS
def unescape(name):
    return ESCAPE.sub(r"\1", name)


def tokens(text):
    for number, line in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(line):
            token = match.group()
            if token.startswith("#"):
                break
            yield token, number


def statements(text):
    """Yields (words, first line, complete); END X and PROPERTYDEFINITIONS end without a semicolon."""
    current = []
    start = 0
    for token, number in tokens(text):
        if not current:
            start = number
        if token == ";":
            yield current, start, True
            current = []
            continue
        current.append(token)
        if current == ["PROPERTYDEFINITIONS"] or (current[0] == "END" and len(current) == 2):
            yield current, start, True
            current = []
    if current:
        yield current, start, False


def fail(path, line, problem):
    raise NetlistError(f"{path}: line {line}: {problem}")


def shown(words, limit=6):
    text = " ".join(words[:limit])
    return text + " ..." if len(words) > limit else text


def section(path, stream, header, line):
    name = header[0]
    if len(header) != 2 or not header[1].isdigit():
        fail(path, line, f"cannot parse the {name} header: {shown(header)}")
    entries = []
    for words, number, complete in stream:
        if words == ["END", name]:
            break
        if not complete:
            raise NetlistError(f"{path}: {name} (line {line}) has no END {name}, "
                               f"and the file ends inside a statement at line {number}")
        if words and (words[0] in STARTS or words[0] == "END"):
            raise NetlistError(f"{path}: {name} (line {line}) has no END {name} before line {number}")
        if not words or words[0] != "-" or len(words) < 2:
            fail(path, number, f"cannot parse this {name} entry: {shown(words)}")
        entries.append((words, number))
    else:
        raise NetlistError(f"{path}: {name} (line {line}) has no END {name}")
    if len(entries) != int(header[1]):
        fail(path, line, f"the {name} header announces {header[1]} entries, but the section holds {len(entries)}")
    return entries


def uncounted_section(path, stream, name, line):
    for words, number, complete in stream:
        if words == ["END", name]:
            return
        if not complete:
            break
    raise NetlistError(f"{path}: {name} (line {line}) has no END {name}")


def options(path, line, words):
    """Splits '+ KEY value ...' groups outside parentheses."""
    if words and words[0] != "+":
        fail(path, line, f"cannot parse {shown(words)}")
    groups = []
    depth = 0
    for token in words:
        if token == "+" and depth == 0:
            groups.append([])
            continue
        depth += {"(": 1, ")": -1}.get(token, 0)
        if depth < 0:
            fail(path, line, f"unbalanced parentheses in {shown(words)}")
        groups[-1].append(token)
    if depth:
        fail(path, line, f"unbalanced parentheses in {shown(words)}")
    return groups


def option(groups, key):
    values = [group[1:] for group in groups if group and group[0] == key]
    return values[0] if values else None


# DEF SECTIONS
def read_components(path, entries):
    components = {}
    for words, line in entries:
        if len(words) < 3 or words[2] in ("+", "(", ")"):
            fail(path, line, f"cannot parse this component: {shown(words)}")
        options(path, line, words[3:])
        name = unescape(words[1])
        if name in components:
            fail(path, line, f"component {name} is named twice")
        components[name] = unescape(words[2])
    return components


def read_pins(path, entries):
    pins = {}
    for words, line in entries:
        name = unescape(words[1])
        groups = options(path, line, words[2:])
        net = option(groups, "NET")
        direction = option(groups, "DIRECTION")
        if net is None or len(net) != 1:
            fail(path, line, f"pin {name} has no + NET")
        if direction is not None and (len(direction) != 1 or direction[0].lower() not in DIRECTIONS):
            fail(path, line, f"pin {name} has the unknown direction {' '.join(direction)}")
        if name in pins:
            fail(path, line, f"pin {name} is named twice")
        special = any(group == ["SPECIAL"] for group in groups)
        pins[name] = Pin(unescape(net[0]), direction[0].lower() if direction else None, special)
    return pins


def read_nets(path, entries):
    nets = {}
    uses = {}
    rules = {}
    for words, line in entries:
        name = unescape(words[1])
        if name == "MUSTJOIN":
            fail(path, line, "MUSTJOIN nets are not read")
        if name in nets:
            fail(path, line, f"net {name} is named twice")

        # connections stop at the first + outside parentheses, and routing follows
        connections = set()
        index = 2
        while index < len(words) and words[index] == "(":
            close = words.index(")", index) if ")" in words[index:] else None
            inner = words[index + 1:close] if close else []
            if len(inner) != 2 and inner[2:] != ["+", "SYNTHESIZED"]:
                fail(path, line, f"cannot parse a connection of net {name}: {shown(words[index:])}")
            connection = f"{unescape(inner[0])} {unescape(inner[1])}"
            if connection in connections:
                fail(path, line, f"net {name} names {connection} twice")
            connections.add(connection)
            index = close + 1

        groups = options(path, line, words[index:])
        use = option(groups, "USE")
        rule = option(groups, "NONDEFAULTRULE")
        if rule is not None and len(rule) != 1:
            fail(path, line, f"net {name} has a NONDEFAULTRULE that is not one name")
        nets[name] = frozenset(connections)
        uses[name] = use[0] if use else "SIGNAL"
        if rule:
            rules[name] = unescape(rule[0])
    return nets, uses, rules


def read_special_nets(path, entries):
    names = []
    for words, line in entries:
        name = unescape(words[1])
        if name in names:
            fail(path, line, f"special net {name} is named twice")
        names.append(name)
    return tuple(names)


def check_references(path, components, pins, nets, special_nets):
    for net, connections in nets.items():
        for connection in connections:
            owner, terminal = connection.split(" ", 1)
            if owner == "PIN" and terminal not in pins:
                raise NetlistError(f"{path}: net {net} connects PIN {terminal}, which is not in PINS")
            if owner not in ("PIN", "*") and owner not in components:
                raise NetlistError(f"{path}: net {net} connects {owner}, which is not in COMPONENTS")
    for name, pin in pins.items():
        if pin.net not in nets and pin.net not in special_nets:
            raise NetlistError(f"{path}: pin {name} names net {pin.net}, which is in neither NETS nor SPECIALNETS")


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such DEF file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read: {error}") from None

    name = None
    sections = {}
    finished = False
    stream = statements(text)
    for words, line, complete in stream:
        if not complete:
            fail(path, line, f"the file ends inside a statement: {shown(words)}")
        if finished:
            fail(path, line, f"{shown(words)} follows END DESIGN")
        keyword = words[0] if words else ""
        if words == ["END", "DESIGN"]:
            finished = True
        elif keyword == "DESIGN":
            if name is not None or len(words) != 2:
                fail(path, line, f"cannot parse {shown(words)}")
            name = unescape(words[1])
        elif keyword in COUNTED_SECTIONS:
            if keyword in sections:
                fail(path, line, f"a second {keyword} section")
            sections[keyword] = section(path, stream, words, line)
        elif keyword == "PROPERTYDEFINITIONS" and len(words) == 1:
            uncounted_section(path, stream, keyword, line)
        elif keyword not in PASSED_STATEMENTS:
            fail(path, line, f"cannot parse {shown(words) or 'an empty statement'}")

    if not finished:
        raise NetlistError(f"{path}: no END DESIGN")
    if name is None:
        raise NetlistError(f"{path}: no DESIGN statement")
    for keyword in REQUIRED_SECTIONS:
        if keyword not in sections:
            raise NetlistError(f"{path}: no {keyword} section")

    components = read_components(path, sections["COMPONENTS"])
    pins = read_pins(path, sections.get("PINS", []))
    nets, uses, rules = read_nets(path, sections["NETS"])
    special_nets = read_special_nets(path, sections.get("SPECIALNETS", []))
    check_references(path, components, pins, nets, special_nets)
    return Design(path, name, components, pins, nets, uses, special_nets, rules)


# COMPARISON
def article(word):
    return "an" if word[0] in "aeiou" else "a"


def compare(listing, design):
    differences = []
    if design.name != listing.design:
        differences.append(f"the DEF is of design {design.name}, the list of {listing.design}")

    # instances
    for instance, master in sorted(listing.instances.items()):
        placed = design.components.get(instance)
        if placed is None:
            differences.append(f"instance {instance} ({master}) is missing from the DEF")
        elif placed != master:
            differences.append(f"instance {instance} is {master} in the list but {placed} in the DEF")
    for instance, master in sorted(design.components.items()):
        if instance not in listing.instances and master not in listing.physical:
            differences.append(f"instance {instance} ({master}) is in the DEF but not in the list")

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
            differences.append(f"net {net} is named {renamed[0]} in the DEF")
            missing.remove(net)
            added.remove(renamed[0])
    differences += [f"net {net} is missing from the DEF" for net in missing]
    differences += [f"signal net {net} is in the DEF but not in the list" for net in added]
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
            differences.append(f"port {port} is missing from the DEF")
        elif pin.direction is None:
            differences.append(f"port {port} has no direction in the DEF "
                               f"but is {article(direction)} {direction} in the list")
        elif pin.direction != direction:
            differences.append(f"port {port} is {article(pin.direction)} {pin.direction} in the DEF "
                               f"but {article(direction)} {direction} in the list")
    for port, pin in sorted(placed_ports.items()):
        if port not in listing.ports:
            differences.append(f"port {port} is in the DEF but not in the list")
        elif f"PIN {port}" not in design.nets.get(pin.net, ()):
            differences.append(f"port {port} names net {pin.net}, which does not connect PIN {port}")

    # non-default rules
    for net in sorted(set(listing.nets) & set(placed_nets)):
        wanted, placed = listing.rules.get(net), design.rules.get(net)
        if wanted != placed:
            differences.append(f"net {net} carries {f'the rule {placed}' if placed else 'no non-default rule'} "
                               f"in the DEF but {f'the rule {wanted}' if wanted else 'none'} in the list")

    # supplies
    placed_supplies = design.supplies()
    for net in sorted(placed_supplies - set(listing.supplies)):
        differences.append(f"supply net {net} is not one of the list's supplies ({', '.join(listing.supplies)})")
    for net in listing.supplies:
        if net not in placed_supplies:
            differences.append(f"supply {net} is in neither SPECIALNETS nor NETS")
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
                                     description="Compare the final DEF of a routed block with the generator's list")
    parser.add_argument("--list", required=True, help="the generator's list of the block (TOML)")
    parser.add_argument("--def", required=True, dest="def_file", help="final DEF of the flow (6_final.def)")
    args = parser.parse_args(argv)
    try:
        listing = read_list(args.list)
        design = read_def(args.def_file)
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
