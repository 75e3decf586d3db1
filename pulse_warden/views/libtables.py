"""Liberty reading for the hlib views: cells, pins, arcs and their tables, in SI units."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import ExceptionWithLineNum, LibertyParser, LibertyParserError
from liberty.types import EscapedString

# STATED POINT of the datasheets and the kit report
SLEW = 50e-12                   # s, input transition
LOAD = 10e-15                   # F, output load

# UNIT PREFIXES
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
BASE_UNITS = {"time": "s", "capacitance": "f", "leakage": "w", "voltage": "v"}
UNIT_ATTRIBUTES = {"time": "time_unit", "capacitance": "capacitive_load_unit",
                   "leakage": "leakage_power_unit", "voltage": "voltage_unit"}

# TABLE VARIABLES
VARIABLES = {"input_net_transition": "transition", "input_transition_time": "transition",
             "total_output_net_capacitance": "load"}
POWER_TABLES = ("rise_power", "fall_power", "power")


class LibertyError(ValueError):
    pass


def plain(value):
    """Text of a parsed value, without the quotes of an escaped string."""
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def significant(value, digits=3):
    """Fixed-point text of a number with at least the given significant digits."""
    if not math.isfinite(value):
        raise LibertyError(f"{value} is not a finite number")
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return "0" if float(text) == 0 else text


def shown(path, *bases):
    """A path as generated text may carry it: relative to a base, under $PDK_ROOT, or its bare name."""
    path = Path(path).resolve()
    pdk = os.environ.get("PDK_ROOT")
    for base in bases:
        try:
            return path.relative_to(Path(base).resolve()).as_posix()
        except ValueError:
            pass
    if pdk:
        try:
            return "$PDK_ROOT/" + path.relative_to(Path(pdk).resolve()).as_posix()
        except ValueError:
            pass
    return path.name


# UNITS
def scale(text, quantity, where):
    """SI factor of a unit such as "1ns", "100ps" or "1pW"."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]+)\s*", text)
    base = BASE_UNITS[quantity]
    if match:
        unit = match.group(2).lower()
        if unit.endswith(base) and unit[:-len(base)] in PREFIXES:
            return float(match.group(1)) * PREFIXES[unit[:-len(base)]]
    raise LibertyError(f"{where}: unknown {UNIT_ATTRIBUTES[quantity]} {text!r}")


def read_units(path, group):
    units = {}
    for quantity, key in UNIT_ATTRIBUTES.items():
        values = group.get_attributes(key)
        if len(values) != 1:
            raise LibertyError(f"{path}: library has {len(values)} {key} attributes, needs exactly one")
        value = values[0]
        if quantity == "capacitance":
            if not isinstance(value, list) or len(value) != 2:
                raise LibertyError(f"{path}: unknown capacitive_load_unit {value!r}")
            try:
                multiple = float(plain(value[0]))
            except ValueError:
                raise LibertyError(f"{path}: unknown capacitive_load_unit {value!r}") from None
            units[quantity] = multiple * scale(f"1{plain(value[1])}", quantity, path)
        else:
            units[quantity] = scale(plain(value), quantity, path)

    # Internal power tables hold energy in capacitance times voltage squared.
    units["energy"] = units["capacitance"] * units["voltage"] ** 2
    return units


# TABLES
def numbers(strings, where):
    values = []
    for text in strings:
        for word in re.split(r"[,\s\\]+", plain(text).strip()):
            if not word:
                continue
            try:
                values.append(float(word))
            except ValueError:
                raise LibertyError(f"{where}: {word!r} is not a number") from None
    return values


def bracket(index, value, where, variable):
    """Lower index position and weight of value, refusing a value outside the index."""
    low, high = float(index[0]), float(index[-1])
    slack = 1e-9 * max(abs(low), abs(high))
    if value < low - slack or value > high + slack:
        raise LibertyError(f"{where}: {variable} {quantity_text(variable, value)} lies outside the table, "
                           f"which spans {quantity_text(variable, low)} to {quantity_text(variable, high)}")
    if len(index) == 1:
        return 0, 0.0
    value = min(max(value, low), high)
    position = min(int(np.searchsorted(index, value, side="right")) - 1, len(index) - 2)
    return position, (value - index[position]) / (index[position + 1] - index[position])


def quantity_text(variable, value):
    if variable == "transition":
        return f"{value * 1e12:g} ps"
    return f"{value * 1e15:g} fF"


@dataclass(frozen=True)
class Table:
    where: str
    variables: tuple                # "transition" or "load", one per axis
    indexes: tuple                  # numpy arrays in s or F
    values: np.ndarray              # SI

    @property
    def index_1(self):
        return self.indexes[0] if self.indexes else None

    @property
    def index_2(self):
        return self.indexes[1] if len(self.indexes) > 1 else None

    def at(self, transition, load):
        """Value at an input transition and load, interpolated linearly along each axis in turn."""
        point = {"transition": transition, "load": load}
        result = self.values
        for variable, index in zip(self.variables, self.indexes):
            position, weight = bracket(index, point[variable], self.where, variable)
            if len(index) == 1:
                result = result[0]
            else:
                result = (1 - weight) * result[position] + weight * result[position + 1]
        return float(result)


# LIBRARY ITEMS
class Item:
    """A Liberty group of a library, with the words that name it in messages."""

    def __init__(self, library, group, where):
        self.library = library
        self.group = group
        self.where = where

    @property
    def name(self):
        return plain(self.group.args[0]) if self.group.args else ""

    def fail(self, problem):
        raise LibertyError(f"{self.library.path}: {self.where}: {problem}")

    def has(self, key):
        return bool(self.group.get_attributes(key))

    def text(self, key):
        values = self.group.get_attributes(key)
        if not values:
            self.fail(f"has no {key}")
        if len(values) > 1:
            self.fail(f"has {len(values)} {key} attributes")
        return plain(values[0])

    def number(self, key, quantity=None):
        text = self.text(key)
        try:
            value = float(text)
        except ValueError:
            self.fail(f"{key} {text!r} is not a number")
        if not math.isfinite(value):
            self.fail(f"{key} {text!r} is not a finite number")
        return value * self.library.units[quantity] if quantity else value

    def flag(self, key):
        return self.has(key) and self.text(key).lower() == "true"

    def children(self, kind, label=None):
        items = []
        for group in self.group.get_groups(kind):
            words = " ".join([label or kind] + [plain(arg) for arg in group.args])
            items.append(Item(self.library, group, f"{self.where}, {words}"))
        return items

    def table(self, kind, quantity):
        found = self.group.get_groups(kind)
        if not found:
            self.fail(f"has no {kind} table")
        if len(found) > 1:
            self.fail(f"has {len(found)} {kind} tables")
        return self.library.table(found[0], f"{self.library.path}: {self.where}, {kind}", kind, quantity)


class Cell(Item):
    def pins(self):
        return [Pin(self.library, item.group, item.where) for item in self.children("pin")]

    def pin(self, name):
        found = [pin for pin in self.pins() if pin.name == name]
        if not found:
            self.fail(f"has no pin {name}")
        return found[0]

    def leakage(self):
        return self.number("cell_leakage_power", "leakage")

    def leakage_states(self):
        """(when, W) of each leakage_power group; a group without when is the default state."""
        states = []
        for item in self.children("leakage_power"):
            when = item.text("when") if item.has("when") else ""
            states.append((when, item.number("value", "leakage")))
        return states


class Pin(Item):
    @property
    def direction(self):
        return self.text("direction").lower()

    def timings(self, related=None):
        found = []
        for item in self.children("timing"):
            pins = item.text("related_pin").split()
            item.where = f"{self.where}, timing from {' '.join(pins)}"
            if item.has("when"):
                item.where += f" when {item.text('when')}"
            if related is None or related in pins:
                found.append(item)
        return found

    def internal_power(self):
        items = self.children("internal_power")
        for item in items:
            if item.has("related_pin"):
                item.where = f"{self.where}, internal_power from {item.text('related_pin')}"
        return items


class Library:
    def __init__(self, path, group):
        self.path = Path(path)
        self.group = group
        if group.group_name != "library":
            raise LibertyError(f"{self.path}: the top group is {group.group_name}, not library")
        self.units = read_units(self.path, group)
        self.top = Item(self, group, "library")

    @property
    def name(self):
        return self.top.name

    def cell_names(self):
        return [plain(group.args[0]) for group in self.group.get_groups("cell") if group.args]

    def cell(self, name):
        found = [group for group in self.group.get_groups("cell") if group.args and plain(group.args[0]) == name]
        if not found:
            raise LibertyError(f"{self.path}: no cell {name}")
        if len(found) > 1:
            raise LibertyError(f"{self.path}: cell {name} is defined {len(found)} times")
        return Cell(self, found[0], f"cell {name}")

    def template(self, name, kind, where):
        kinds = ("power_lut_template", "lu_table_template")
        if kind not in POWER_TABLES:
            kinds = kinds[::-1]
        for group_name in kinds:
            found = [group for group in self.group.get_groups(group_name)
                     if group.args and plain(group.args[0]) == name]
            if found:
                return found[0]
        raise LibertyError(f"{where}: no template {name} in the library")

    def table(self, group, where, kind, quantity):
        name = plain(group.args[0]) if group.args else "scalar"
        rows = group.get_attributes("values")
        if len(rows) != 1:
            raise LibertyError(f"{where}: needs exactly one values attribute, has {len(rows)}")
        rows = [numbers([row], f"{where}, values") for row in (rows[0] if isinstance(rows[0], list) else rows)]
        if name == "scalar":
            if len(rows) != 1 or len(rows[0]) != 1:
                raise LibertyError(f"{where}: a scalar table needs exactly one value")
            return Table(where, (), (), np.array(rows[0][0] * self.units[quantity]))
        template = self.template(name, kind, where)

        variables, indexes = [], []
        for axis in (1, 2, 3):
            variable = template.get_attributes(f"variable_{axis}")
            if not variable:
                break
            variable = plain(variable[0])
            if axis == 3 or variable not in VARIABLES:
                raise LibertyError(f"{where}: template {name} has variable_{axis} {variable}, "
                                   "which is neither an input transition nor an output load")
            key = f"index_{axis}"
            source = group.get_attributes(key) or template.get_attributes(key)
            if not source:
                raise LibertyError(f"{where}: {key} is given neither in the table nor in template {name}")
            unit = self.units["time" if VARIABLES[variable] == "transition" else "capacitance"]
            index = np.array(numbers(source[0], f"{where}, {key}")) * unit
            if len(index) == 0 or np.any(np.diff(index) <= 0):
                raise LibertyError(f"{where}: {key} must hold rising values")
            variables.append(VARIABLES[variable])
            indexes.append(index)
        if not variables:
            raise LibertyError(f"{where}: template {name} has no variable_1")
        if len(set(variables)) != len(variables):
            raise LibertyError(f"{where}: template {name} names {variables[0]} twice")

        # A one-axis table may write its values on one line or one a line.
        shape = tuple(len(index) for index in indexes)
        if len(shape) == 1:
            rows = [[value for row in rows for value in row]]
            fits = len(rows[0]) == shape[0]
        else:
            fits = len(rows) == shape[0] and all(len(row) == shape[1] for row in rows)
        if not fits:
            raise LibertyError(f"{where}: values do not fit the index, which needs {' by '.join(map(str, shape))}")
        values = np.array(rows[0] if len(shape) == 1 else rows)
        return Table(where, tuple(variables), tuple(indexes), values * self.units[quantity])


# LOADING
PARSED = {}                     # (file, mtime, size, cells): library group


def load(path, cells=None):
    """The library of a Liberty file; with cells given, only those cells are kept."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")

    # The kit's Liberty takes seconds to parse, so its parsed groups are kept for as long as its file is unchanged.
    status = path.stat()
    key = (str(path.resolve()), status.st_mtime_ns, status.st_size, None if cells is None else tuple(sorted(cells)))
    if key in PARSED:
        return Library(path, PARSED[key])
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot be read: {error}") from None
    parser = LibertyParser()
    if cells is not None:
        wanted = set(cells)
        parser.set_cell_name_filter(lambda name: plain(name) in wanted)
    try:
        group = parser.parse_liberty(text)
    except ExceptionWithLineNum as error:
        # The parser counts lines where its lookahead has got to, which can be past the fault.
        raise LibertyError(f"{path}: not valid Liberty at or before line {error.line_num + 1} ({error.e!r})") from None
    except LibertyParserError as error:
        raise LibertyError(f"{path}: not valid Liberty ({error})") from None
    library = Library(path, group)
    PARSED[key] = group
    return library


def worse(rise, fall):
    """The greater of a rise and a fall figure, with the edge it belongs to."""
    return (rise, "rise") if rise >= fall else (fall, "fall")
