"""The rule table: every limit of the decks, each with its derivation or its written reason."""

import inspect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from types import MappingProxyType

from . import tomlfile

DEFAULT = Path(__file__).resolve().parents[1] / "rules" / "rule_table.toml"

NUMBER = (int, float)
REQUIRED = {"id": str, "rule": str, "value": NUMBER, "unit": str}
OPTIONAL = {"derivation": str, "inputs": dict, "rounding": NUMBER, "reason": str, "source": str}
FIGURE = re.compile(r"[a-z]+(_[a-z]+)*_(um|ps|pc|ff)")    # a named figure carries its unit in its name


class RuleTableError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    id: str
    rule: str
    value: float
    unit: str
    reason: str | None = None
    derivation: str | None = None
    inputs: MappingProxyType = field(default_factory=lambda: MappingProxyType({}))
    rounding: float | None = None
    source: str | None = None
    figures: MappingProxyType = field(default_factory=lambda: MappingProxyType({}))


@dataclass(frozen=True)
class Table:
    path: Path
    rules: MappingProxyType

    def ids(self):
        return tuple(self.rules)

    def rule(self, rule_id):
        if rule_id not in self.rules:
            raise RuleTableError(f"{self.path}: no rule {rule_id!r}")
        return self.rules[rule_id]

    def limit(self, rule_id):
        return self.rule(rule_id).value

    def figure(self, rule_id, name):
        figures = self.rule(rule_id).figures
        if name not in figures:
            raise RuleTableError(f"{self.path}: {rule_id} has no figure {name!r}")
        return figures[name]


# DERIVATIONS
def let_charge(pair_energy_ev, density_g_cm3, electron_charge_pc):
    """Charge freed along one micron of silicon, in pC/um per MeV cm2/mg."""
    mass_per_um = density_g_cm3 * 1e3 * 1e-4                 # mg/cm2
    pairs = mass_per_um * 1e6 / pair_energy_ev
    return pairs * electron_charge_pc


DERIVATIONS = {"let_charge": let_charge}


def recompute(rule):
    if rule.derivation is None:
        raise RuleTableError(f"{rule.id} is stated, not derived")
    if rule.derivation not in DERIVATIONS:
        raise RuleTableError(f"{rule.id}: derivation {rule.derivation!r} is no function of rules.py")
    return DERIVATIONS[rule.derivation](**rule.inputs)


def rounded(value, step):
    return math.floor(value / step + 0.5) * step


# LOADING
def is_number(item):
    return isinstance(item, NUMBER) and not isinstance(item, bool) and math.isfinite(item)


def load(path=DEFAULT):
    path = Path(path)
    document = tomlfile.read(path, RuleTableError, "rule table")

    extra = sorted(set(document) - {"rule"})
    if extra:
        raise RuleTableError(f"{path}: unknown key {extra[0]!r}")
    rows = document.get("rule")
    if not rows:
        raise RuleTableError(f"{path}: holds no rules")
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise RuleTableError(f"{path}: rule must be an array of tables")

    rules = {}
    for index, row in enumerate(rows, start=1):
        rule = parse(path, index, row)
        if rule.id in rules:
            raise RuleTableError(f"{path}: {rule.id} is repeated")
        rules[rule.id] = rule
    return Table(path, MappingProxyType(rules))


def parse(path, index, row):
    name = row["id"] if isinstance(row.get("id"), str) else f"rule {index}"
    where = f"{path}: {name}"

    # KEYS AND TYPES
    for key in REQUIRED:
        if key not in row:
            raise RuleTableError(f"{where} has no {key}")
    figures = {}
    for key, item in row.items():
        kind = REQUIRED.get(key) or OPTIONAL.get(key)
        if kind is None and FIGURE.fullmatch(key):
            kind = NUMBER
            figures[key] = item
        if kind is None:
            raise RuleTableError(f"{where}: unknown key {key!r}")
        if kind is NUMBER and not is_number(item):
            raise RuleTableError(f"{where}: {key} must be a number, not {item!r}")
        if kind is not NUMBER and not isinstance(item, kind):
            raise RuleTableError(f"{where}: {key} must be {kind.__name__}, not {item!r}")

    # DERIVATION OR REASON
    derived = "derivation" in row
    if derived == ("reason" in row):
        state = "both a derivation and a reason" if derived else "neither a derivation nor a reason"
        raise RuleTableError(f"{where} has {state}")
    if derived:
        check_derivation(where, row)
    elif "inputs" in row or "rounding" in row:
        raise RuleTableError(f"{where} is stated, so it takes no inputs or rounding")

    rule = Rule(id=name, rule=row["rule"], value=float(row["value"]), unit=row["unit"],
                reason=row.get("reason"), derivation=row.get("derivation"),
                inputs=MappingProxyType({key: float(item) for key, item in row.get("inputs", {}).items()}),
                rounding=float(row["rounding"]) if derived else None, source=row.get("source"),
                figures=MappingProxyType({key: float(item) for key, item in figures.items()}))
    if derived:
        check_value(where, rule)
    return rule


def check_derivation(where, row):
    function = DERIVATIONS.get(row["derivation"])
    if function is None:
        raise RuleTableError(f"{where}: derivation {row['derivation']!r} is no function of rules.py "
                             f"(known: {', '.join(DERIVATIONS)})")
    for key in ("inputs", "rounding"):
        if key not in row:
            raise RuleTableError(f"{where} is derived and has no {key}")
    if row["rounding"] <= 0:
        raise RuleTableError(f"{where}: rounding must be positive, not {row['rounding']}")
    inputs = row["inputs"]
    for key, item in inputs.items():
        if not is_number(item):
            raise RuleTableError(f"{where}: input {key} must be a number, not {item!r}")
    expected = set(inspect.signature(function).parameters)
    if set(inputs) != expected:
        raise RuleTableError(f"{where}: {row['derivation']} takes {', '.join(sorted(expected))}, "
                             f"not {', '.join(sorted(inputs))}")


def check_value(where, rule):
    try:
        exact = recompute(rule)
    except ArithmeticError as error:
        raise RuleTableError(f"{where}: {rule.derivation} fails on its inputs: {error}") from error
    target = rounded(exact, rule.rounding)

    # Compare with the recomputation rounded to its step, because the table states the rounded figure.
    # The small tolerance absorbs binary float error at the edge of the step.
    if abs(rule.value - target) > rule.rounding / 2 * (1 + 1e-9):
        raise RuleTableError(f"{where}: value {rule.value} is stale, {rule.derivation} gives {exact:.6g}, "
                             f"which rounds to {target:.6g} at a step of {rule.rounding}")
