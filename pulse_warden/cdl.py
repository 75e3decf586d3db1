"""CDL and SPICE netlists: subcircuits, their ports, port directions, nets and devices."""

import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_LVS = Path("libs.tech") / "klayout" / "tech" / "lvs"
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
TAG = re.compile(r"\$\[([A-Za-z_][\w.]*)\]")


class CdlError(ValueError):
    pass


# KIT DEVICE CLASSES
INCLUDE = re.compile(r"^\s*#\s*%include\s+(\S+_extraction\.lvs)\s*$", re.MULTILINE)
EXTRACT = re.compile(r"extract_devices\(\s*(?:(\w+)\(\s*'([^']+)'|(\w+)\.new\(\s*'([^']+)')")
WELL = re.compile(r"'W'\s*=>\s*(\w+)")


def kit_devices():
    """Device classes of the kit's LVS by lower-case name: nmos or pmos for MOS, else the group
    of the rule deck that extracts it (tap, diode, esd, res, cap, bjt, ind)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CdlError("PDK_ROOT is not set, so the kit's device classes cannot be read")
    return read_kit_devices(Path(root) / KIT / KIT_LVS)


@functools.cache
def read_kit_devices(folder):
    deck = folder / "sg13g2.lvs"
    if not deck.is_file():
        raise CdlError(f"{deck}: the kit's LVS deck is missing, so its device classes cannot be read")
    includes = INCLUDE.findall(deck.read_text())
    if not includes:
        raise CdlError(f"{deck}: includes no extraction rule deck")

    classes = {}
    for name in includes:
        path = folder / name
        if not path.is_file():
            raise CdlError(f"{path}: included by {deck} and missing")
        group = path.name.removesuffix("_extraction.lvs")
        text = "\n".join(line for line in path.read_text().splitlines() if not line.lstrip().startswith("#"))
        calls = list(EXTRACT.finditer(text))
        for index, call in enumerate(calls):
            factory = call.group(1) or call.group(3)
            device = (call.group(2) or call.group(4)).lower()
            kind = group
            if factory == "mos4":
                # An NMOS sits in the p-well and a PMOS in the n-well, which the bulk terminal names.
                end = calls[index + 1].start() if index + 1 < len(calls) else len(text)
                well = WELL.search(text, call.end(), end)
                layer = well.group(1) if well else ""
                if layer.startswith("pwell"):
                    kind = "nmos"
                elif layer.startswith("nwell"):
                    kind = "pmos"
                else:
                    raise CdlError(f"{path}: MOS {device} has no well terminal of pwell or nwell")
            classes[device] = kind
    if not any(kind in ("nmos", "pmos") for kind in classes.values()):
        raise CdlError(f"{folder}: the kit's extraction rule decks name no MOS")
    return classes


def mos_kind(model):
    kind = kit_devices().get(model.lower())
    return kind if kind in ("nmos", "pmos") else None


# NETLIST
@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict
    line: int = 0

    def count(self, key):
        """A whole-number parameter such as ng or m, 1 when absent."""
        value = self.params.get(key, "1")
        try:
            number = float(value)
        except ValueError:
            number = 0.0
        if number < 1 or not number.is_integer():
            raise CdlError(f"{self.name}: {key}={value} is not a whole number of at least 1")
        return int(number)

    def fingers(self):
        """Gate fingers of a MOS: ng times m."""
        return self.count("ng") * self.count("m")

    def is_call(self):
        return self.name[0].upper() == "X"


@dataclass
class Subckt:
    name: str
    ports: list
    pininfo: dict | None = None
    devices: list = field(default_factory=list)
    path: Path | None = None

    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys(device.nets))
        return list(found)

    def has_net(self, name):
        return name.upper() in (net.upper() for net in self.nets())

    def has_port(self, name):
        return name.upper() in (port.upper() for port in self.ports)


@dataclass
class Netlist:
    paths: tuple
    subckts: dict
    by_name: dict = field(init=False, repr=False)

    def __post_init__(self):
        self.by_name = {key.upper(): subckt for key, subckt in self.subckts.items()}

    @property
    def path(self):
        return self.paths[0] if len(self.paths) == 1 else " + ".join(str(path) for path in self.paths)

    def find(self, name):
        return self.by_name.get(name.upper())

    def subckt(self, name):
        subckt = self.find(name)
        if subckt is None:
            raise CdlError(f"{self.path}: no .SUBCKT {name}")
        return subckt

    def mos_fingers(self, name, kind, seen=()):
        """NMOS or PMOS gate fingers of a subcircuit, through its calls of others in the files and of
        the kit's MOS."""
        if kind not in ("nmos", "pmos"):
            raise CdlError(f"MOS kind {kind!r} is neither nmos nor pmos")
        if name.upper() in seen:
            raise CdlError(f"{self.path}: {name} instantiates itself")
        subckt = self.subckt(name)
        total = 0
        for device in subckt.devices:
            letter = device.name[0].upper()
            if letter not in "MX":
                continue
            inner = self.find(device.model) if letter == "X" else None
            found = None if inner else mos_kind(device.model)
            if letter == "M" and found is None:
                raise CdlError(f"{subckt.path}: {subckt.name}/{device.name} has the unknown MOS model {device.model}")
            if letter == "X" and inner is None and found is None:
                if device.model.lower() in kit_devices():
                    continue
                raise CdlError(f"{subckt.path}: line {device.line}: {subckt.name}/{device.name} calls {device.model}, "
                               f"which is neither a subcircuit of {self.path} nor a device of the kit")
            try:
                multiplier = device.fingers() if found else device.count("m")
            except CdlError as error:
                raise CdlError(f"{subckt.path}: {subckt.name}/{error}") from None
            if found:
                total += multiplier * (found == kind)
            else:
                total += multiplier * self.mos_fingers(inner.name, kind, seen + (subckt.name.upper(),))
        return total


# PARSING
def logical_lines(text):
    """Lines with + continuations joined, comments other than *.PININFO dropped, numbered from 1."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise CdlError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line.startswith("*") and not line.upper().startswith("*.PININFO"):
            continue
        else:
            lines.append((number, line))
    return lines


def parse_device(number, words):
    name = words[0]
    letter = name[0].upper()
    params = {}
    positional = []
    tagged = substrate = None
    slash = None
    for word in words[1:]:
        upper = word.upper()
        if upper == "$PINS":
            raise CdlError(f"line {number}: {name} connects its pins by name ($PINS), which is not supported")
        if word.startswith("$["):
            match = TAG.fullmatch(word)
            if match is None:
                raise CdlError(f"line {number}: {name} has a garbled model tag {word!r}")
            if tagged is not None:
                raise CdlError(f"line {number}: {name} has two model tags")
            tagged = match.group(1)
        elif upper.startswith("$SUB="):
            substrate = word[5:]
            if letter != "R" or not substrate or substrate.startswith("$"):
                raise CdlError(f"line {number}: {name} has {word!r}, which only a resistor takes, with a net")
        elif "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise CdlError(f"line {number}: {name} has a parameter {word!r} with no name or value")
            params[key.lower()] = value
        elif word == "/":
            if letter != "X" or slash is not None or params:
                raise CdlError(f"line {number}: {name} has a '/' where no model name follows its nets")
            slash = len(positional)
        else:
            if params:
                raise CdlError(f"line {number}: {name} has {word!r} after its parameters")
            positional.append(word)
    if slash is not None and len(positional) != slash + 1:
        raise CdlError(f"line {number}: {name} needs exactly one model name after its '/'")
    if letter in "MX" and tagged is not None:
        raise CdlError(f"line {number}: {name} has a model tag $[{tagged}], which MOS and instance lines do not take")
    if letter == "M":
        if len(positional) != 5:
            raise CdlError(f"line {number}: MOS {name} needs four nets and a model, has {positional}")
        return Device(name, positional[:4], positional[4], params, number)
    if letter == "X":
        if len(positional) < 1:
            raise CdlError(f"line {number}: instance {name} names no subcircuit")
        return Device(name, positional[:-1], positional[-1], params, number)
    if letter == "Q":
        nets, model = (positional, tagged) if tagged else (positional[:-1], positional[-1] if positional else "")
        if len(nets) not in (3, 4):
            raise CdlError(f"line {number}: bipolar {name} needs three or four nets and a model")
        return Device(name, nets, model, params, number)
    if letter in "RCDL":
        if len(positional) < 2:
            raise CdlError(f"line {number}: {name} needs two nets")
        model = tagged if tagged is not None else positional[2] if len(positional) > 2 else ""
        nets = positional[:2] + ([substrate] if substrate else [])
        return Device(name, nets, model, params, number)
    raise CdlError(f"line {number}: unknown element {name}")


def parse_into(subckts, text, path):
    """Adds the subcircuits of one file to subckts, by upper-case name, which may hold those of earlier files."""
    current = None
    found = 0
    try:
        for number, line in logical_lines(text):
            words = line.split()
            head = words[0].upper()
            if head == ".SUBCKT":
                if current is not None:
                    raise CdlError(f"line {number}: .SUBCKT inside {current.name}")
                if len(words) < 2:
                    raise CdlError(f"line {number}: .SUBCKT with no name")
                ports = [word for word in words[2:] if "=" not in word and word.upper() != "PARAMS:"]
                current = Subckt(words[1], ports, path=path)
            elif head == ".ENDS":
                if current is None:
                    raise CdlError(f"line {number}: .ENDS with no .SUBCKT")
                if len(words) > 1 and words[1].upper() != current.name.upper():
                    raise CdlError(f"line {number}: .ENDS {words[1]} closes {current.name}")
                earlier = subckts.get(current.name.upper())
                if earlier is not None:
                    where = "" if earlier.path == path else f", first in {earlier.path}"
                    raise CdlError(f"line {number}: {current.name} is defined twice{where}")
                subckts[current.name.upper()] = current
                current = None
                found += 1
            elif head == "*.PININFO":
                if current is None:
                    raise CdlError(f"line {number}: *.PININFO outside a .SUBCKT")
                if current.pininfo is None:
                    current.pininfo = {}
                for item in words[1:]:
                    port, _, code = item.partition(":")
                    if code.upper() not in DIRECTIONS:
                        raise CdlError(f"line {number}: PININFO {item!r} has no direction I, O or B")
                    if port in current.pininfo:
                        raise CdlError(f"line {number}: PININFO names {port} twice")
                    current.pininfo[port] = DIRECTIONS[code.upper()]
            elif head.startswith("."):
                if head in (".END", ".GLOBAL", ".PARAM", ".OPTION", ".OPTIONS"):
                    continue
                raise CdlError(f"line {number}: unknown control line {words[0]}")
            elif current is None:
                raise CdlError(f"line {number}: {words[0]} outside a .SUBCKT")
            else:
                current.devices.append(parse_device(number, words))
        if current is not None:
            raise CdlError(f"{current.name} has no .ENDS")
    except CdlError as error:
        raise CdlError(f"{path}: {error}") from None
    if not found:
        raise CdlError(f"{path}: no .SUBCKT")


def resolve(netlist):
    """Every call must name a subcircuit of the files or a device of the kit's LVS."""
    kit = None
    for subckt in netlist.subckts.values():
        for device in subckt.devices:
            if not device.is_call() or netlist.find(device.model) is not None:
                continue
            if kit is None:
                kit = kit_devices()
            kind = kit.get(device.model.lower())
            if kind is None:
                raise CdlError(f"{subckt.path}: line {device.line}: {device.name} calls {device.model}, which is "
                               f"neither a subcircuit of {netlist.path} nor a device of the kit")
            if kind in ("nmos", "pmos") and len(device.nets) != 4:
                raise CdlError(f"{subckt.path}: line {device.line}: MOS {device.name} needs four nets, "
                               f"has {device.nets}")
    return netlist


def parse(text, path="<cdl>"):
    subckts = {}
    parse_into(subckts, text, Path(path))
    return resolve(netlist_of((Path(path),), subckts))


def read(paths):
    """One netlist file, or several read as one, as a block's netlist with its masters'."""
    paths = [Path(paths)] if isinstance(paths, (str, Path)) else [Path(path) for path in paths]
    if not paths:
        raise CdlError("no netlist file given")
    subckts = {}
    for path in paths:
        if not path.is_file():
            raise CdlError(f"{path}: no such CDL file")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise CdlError(f"{path}: cannot be read: {error}") from error
        parse_into(subckts, text, path)
    return resolve(netlist_of(tuple(paths), subckts))


def netlist_of(paths, subckts):
    return Netlist(paths, {subckt.name: subckt for subckt in subckts.values()})
