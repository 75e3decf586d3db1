"""Logic of a cell, read from the continuous assignments of its Verilog model."""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path


class FunctionError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:1'b([01])|([A-Za-z_][A-Za-z0-9_]*)|(.))")


@dataclass
class Arc:
    pin: str
    output: str
    sense: str                                  # positive_unate, negative_unate or non_unate
    states: list = field(default_factory=list)  # side inputs, one dict a sensitising state


@dataclass
class Logic:
    cell: str
    inputs: list
    outputs: dict                               # output name: expression in Python form
    functions: dict = field(default_factory=dict)  # output name: Liberty function
    enables: dict = field(default_factory=dict)    # three-state output: condition under which it is driven

    def driven(self, output, vector):
        if output not in self.enables:
            return True
        return bool(eval(self.enables[output], {"__builtins__": {}}, dict(vector)))

    def value(self, output, vector):
        """The output's level, or None where a three-state output floats."""
        if not self.driven(output, vector):
            return None
        return bool(eval(self.outputs[output], {"__builtins__": {}}, dict(vector)))

    def three_state(self, output):
        """Liberty's three_state of an output: the input states in which it floats, or None."""
        if output not in self.enables:
            return None
        terms = [when(vector) for vector in self.vectors() if not self.driven(output, vector)]
        if not terms:
            return None
        return "|".join(f"({term})" for term in terms)

    def vectors(self):
        for bits in itertools.product((False, True), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def side_states(self, pin):
        side = [name for name in self.inputs if name != pin]
        for bits in itertools.product((False, True), repeat=len(side)):
            yield dict(zip(side, bits))

    def switches(self, output, pin, state):
        """An edge on pin moves a driven output from one level to the other."""
        low, high = self.value(output, {**state, pin: False}), self.value(output, {**state, pin: True})
        return low is not None and high is not None and low != high

    def toggles(self, output, pin, state):
        """An edge on pin turns a three-state output's driver on one way and off the other."""
        return self.driven(output, {**state, pin: False}) != self.driven(output, {**state, pin: True})

    def arcs(self):
        found = []
        for output in self.outputs:
            for pin in self.inputs:
                states = [state for state in self.side_states(pin) if self.switches(output, pin, state)]
                if not states:
                    continue
                senses = {"positive_unate" if self.value(output, {**state, pin: True}) else "negative_unate"
                          for state in states}
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append(Arc(pin, output, sense, states))
        return found

    def enable_arcs(self):
        """(pin, output, [(side state, level the enabled output takes, pin's level when enabled)])."""
        found = []
        for output in self.enables:
            for pin in self.inputs:
                states = []
                for state in self.side_states(pin):
                    if self.toggles(output, pin, state):
                        level = self.driven(output, {**state, pin: True})
                        states.append((state, self.value(output, {**state, pin: level}), level))
                if states:
                    found.append((pin, output, states))
        return found

    def quiet(self, pin):
        """Side states under which an edge on pin switches no output and turns no driver on or off."""
        return [state for state in self.side_states(pin)
                if not any(self.switches(output, pin, state) or self.toggles(output, pin, state)
                           for output in self.outputs)]


def when(vector):
    return "&".join(name if value else f"!{name}" for name, value in vector.items())


# VERILOG
THREE_STATE = re.compile(r"^\s*\((?P<condition>[^?]+)\)\s*\?\s*(?P<value>[^:]+?)\s*:\s*1'bz\s*$")


def translate(expression, names, where):
    """Verilog operators to Python ones over the known names."""
    words = []
    for match in TOKEN.finditer(expression):
        constant, name, symbol = match.groups()
        if constant:
            words.append(" True " if constant == "1" else " False ")
        elif name:
            if name not in names:
                raise FunctionError(f"{where}: '{name}' is not an input of the module")
            words.append(name)
        elif symbol in "~!":
            words.append(" not ")
        elif symbol == "&":
            words.append(" and ")
        elif symbol == "|":
            words.append(" or ")
        elif symbol == "^":
            words.append(" ^ ")
        elif symbol == "=":
            words.append("=")
        elif symbol in "()":
            words.append(symbol)
        elif symbol.strip():
            raise FunctionError(f"{where}: operator '{symbol}' is not read")
    text = "".join(words).strip()
    try:
        compile(text, where, "eval")
    except SyntaxError as error:
        raise FunctionError(f"{where}: expression '{expression.strip()}' does not parse") from error
    return text


def parse(text, cell, where="<verilog>"):
    body = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise FunctionError(f"{where}: no module {cell}")
    code = re.sub(r"//[^\n]*", "", body.group(2))
    inputs = [name for line in re.findall(r"\binput\s+([^;]+);", code) for name in re.split(r"\s*,\s*", line.strip())]
    declared = [name for line in re.findall(r"\boutput\s+([^;]+);", code) for name in re.split(r"\s*,\s*", line.strip())]
    outputs, functions, enables = {}, {}, {}
    for name, expression in re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]+);", code):
        if name not in declared:
            raise FunctionError(f"{where}: assignment to {name}, which is not an output")
        three_state = THREE_STATE.match(expression)
        if three_state:
            enables[name] = translate(three_state["condition"], inputs, f"{where}: assign {name}")
            expression = three_state["value"]
        outputs[name] = translate(expression, inputs, f"{where}: assign {name}")
        functions[name] = re.sub(r"1'b([01])", r"\1", re.sub(r"\s+", "", expression)).replace("~", "!")
    missing = [name for name in declared if name not in outputs]
    if missing:
        raise FunctionError(f"{where}: output {', '.join(missing)} has no assign")
    return Logic(cell, inputs, outputs, functions, enables)


def read(cell, root=Path(".")):
    path = Path(root) / "cells" / cell / f"{cell}.v"
    if not path.is_file():
        raise FunctionError(f"{path}: missing")
    return parse(path.read_text(), cell, str(path))
