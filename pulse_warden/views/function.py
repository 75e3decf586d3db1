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

    def value(self, output, vector):
        return bool(eval(self.outputs[output], {"__builtins__": {}}, dict(vector)))

    def vectors(self):
        for bits in itertools.product((False, True), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def side_states(self, pin):
        side = [name for name in self.inputs if name != pin]
        for bits in itertools.product((False, True), repeat=len(side)):
            yield dict(zip(side, bits))

    def switches(self, output, pin, state):
        return self.value(output, {**state, pin: False}) != self.value(output, {**state, pin: True})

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

    def quiet(self, pin):
        """Side states under which an edge on pin switches no output."""
        return [state for state in self.side_states(pin)
                if not any(self.switches(output, pin, state) for output in self.outputs)]


# VERILOG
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
    outputs, functions = {}, {}
    for name, expression in re.findall(r"\bassign\s+(\w+)\s*=\s*([^;]+);", code):
        if name not in declared:
            raise FunctionError(f"{where}: assignment to {name}, which is not an output")
        outputs[name] = translate(expression, inputs, f"{where}: assign {name}")
        functions[name] = re.sub(r"1'b([01])", r"\1", re.sub(r"\s+", "", expression)).replace("~", "!")
    missing = [name for name in declared if name not in outputs]
    if missing:
        raise FunctionError(f"{where}: output {', '.join(missing)} has no assign")
    return Logic(cell, inputs, outputs, functions)


def read(cell, root=Path(".")):
    path = Path(root) / "cells" / cell / f"{cell}.v"
    if not path.is_file():
        raise FunctionError(f"{path}: missing")
    return parse(path.read_text(), cell, str(path))
