"""Nodes, inputs and output of a cell in the flat netlist that signoff extract writes."""

import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    path: Path
    ports: tuple
    inputs: tuple
    output: str
    nodes: tuple                 # every net on a source or drain, supplies aside

    def vectors(self):
        """Every input vector, as a tuple of (input, level) pairs, A=0 B=0 first."""
        for levels in product((0, 1), repeat=len(self.inputs)):
            yield tuple(zip(self.inputs, levels))


def subckt_text(text, name, path):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends\b", text, re.M | re.I | re.S)
    if not found:
        raise NetlistError(f"{path}: no .subckt {name} with its .ends")
    return found.group(1)


def read(path, name):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: missing; run signoff extract first")
    body = subckt_text(path.read_text(errors="replace"), name, path)
    lines = body.splitlines()
    ports = tuple(lines[0].split())
    for supply in SUPPLIES:
        if supply not in ports:
            raise NetlistError(f"{path}: .subckt {name} has no port {supply}")

    # DEVICES
    gates, diffusion = set(), set()
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) != 4:
                raise NetlistError(f"{path}: .subckt {name}, line {number}: unread capacitor '{line.strip()}'")
            continue
        if kind != "X" or len(fields) < 6 or fields[5] not in MOS_MODELS:
            raise NetlistError(f"{path}: .subckt {name}, line {number}: unread device '{line.strip()}'")
        drain, gate, source = fields[1:4]
        gates.add(gate)
        diffusion.update((drain, source))

    signals = [port for port in ports if port not in SUPPLIES]
    outputs = [port for port in signals if port in diffusion]
    inputs = tuple(port for port in signals if port not in diffusion)
    if diffusion and len(outputs) != 1:
        raise NetlistError(f"{path}: .subckt {name} drives {len(outputs)} ports ({' '.join(outputs) or 'none'}), "
                           "and the search takes exactly one output")
    for port in inputs:
        if port not in gates:
            raise NetlistError(f"{path}: .subckt {name}: input {port} reaches no gate")
    nodes = tuple(sorted(net for net in diffusion if net not in SUPPLIES))
    return Cell(name, path, ports, inputs, outputs[0] if outputs else "", nodes)
