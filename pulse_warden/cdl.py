"""CDL netlists: subcircuits, their ports, port directions, nets and devices."""

from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmos"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class CdlError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict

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


@dataclass
class Subckt:
    name: str
    ports: list
    pininfo: dict | None = None
    devices: list = field(default_factory=list)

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
    path: Path
    subckts: dict

    def subckt(self, name):
        for key, subckt in self.subckts.items():
            if key.upper() == name.upper():
                return subckt
        raise CdlError(f"{self.path}: no .SUBCKT {name}")

    def mos_fingers(self, name, kind, seen=()):
        """NMOS or PMOS gate fingers of a subcircuit, through its instances of others in the file."""
        if kind not in ("nmos", "pmos"):
            raise CdlError(f"MOS kind {kind!r} is neither nmos nor pmos")
        if name.upper() in seen:
            raise CdlError(f"{self.path}: {name} instantiates itself")
        subckt = self.subckt(name)
        total = 0
        for device in subckt.devices:
            letter = device.name[0].upper()
            model = device.model.lower()
            if letter == "M" and model not in MOS_MODELS:
                raise CdlError(f"{self.path}: {subckt.name}/{device.name} has the unknown MOS model {device.model}")
            if letter not in "MX":
                continue
            try:
                multiplier = device.fingers() if model in MOS_MODELS else device.count("m")
            except CdlError as error:
                raise CdlError(f"{self.path}: {subckt.name}/{error}") from None
            if model in MOS_MODELS:
                total += multiplier * (MOS_MODELS[model] == kind)
            else:
                total += multiplier * self.mos_fingers(device.model, kind, seen + (subckt.name.upper(),))
        return total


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
    params = {}
    positional = []
    tagged = None
    for word in words[1:]:
        if word.upper() == "$PINS":
            raise CdlError(f"line {number}: {name} connects its pins by name ($PINS), which is not supported")
        if word.startswith("$[") and word.endswith("]") and len(word) > 3:
            tagged = word[2:-1]
        elif "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise CdlError(f"line {number}: {name} has a parameter {word!r} with no name or value")
            params[key.lower()] = value
        elif word == "/":
            continue
        else:
            if params:
                raise CdlError(f"line {number}: {name} has {word!r} after its parameters")
            positional.append(word)
    letter = name[0].upper()
    if letter in "MX" and tagged is not None:
        raise CdlError(f"line {number}: {name} has a model tag $[{tagged}], which MOS and instance lines do not take")
    if letter == "M":
        if len(positional) != 5:
            raise CdlError(f"line {number}: MOS {name} needs four nets and a model, has {positional}")
        return Device(name, positional[:4], positional[4], params)
    if letter == "X":
        if len(positional) < 1:
            raise CdlError(f"line {number}: instance {name} names no subcircuit")
        return Device(name, positional[:-1], positional[-1], params)
    if letter == "Q":
        nets, model = (positional, tagged) if tagged else (positional[:-1], positional[-1] if positional else "")
        if len(nets) not in (3, 4):
            raise CdlError(f"line {number}: bipolar {name} needs three or four nets and a model")
        return Device(name, nets, model, params)
    if letter in "RCDL":
        if len(positional) < 2:
            raise CdlError(f"line {number}: {name} needs two nets")
        model = tagged if tagged is not None else positional[2] if len(positional) > 2 else ""
        return Device(name, positional[:2], model, params)
    raise CdlError(f"line {number}: unknown element {name}")


def parse(text, path="<cdl>"):
    subckts = {}
    current = None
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
                current = Subckt(words[1], ports)
            elif head == ".ENDS":
                if current is None:
                    raise CdlError(f"line {number}: .ENDS with no .SUBCKT")
                if len(words) > 1 and words[1].upper() != current.name.upper():
                    raise CdlError(f"line {number}: .ENDS {words[1]} closes {current.name}")
                if current.name.upper() in (name.upper() for name in subckts):
                    raise CdlError(f"line {number}: {current.name} is defined twice")
                subckts[current.name] = current
                current = None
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
    if not subckts:
        raise CdlError(f"{path}: no .SUBCKT")
    return Netlist(Path(path), subckts)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such CDL file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CdlError(f"{path}: cannot be read: {error}") from error
    return parse(text, path)
