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
OPTIONAL = {"derivation": str, "inputs": dict, "rounding": NUMBER, "reason": str, "source": str, "stated": NUMBER,
            "bound": str}
# A derived limit with a stated one: which way is tighter, and which way its derivation is rounded
BOUNDS = {"most": (min, math.floor), "least": (max, math.ceil)}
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
    stated: float | None = None      # the stated limit that a derivation may only tighten
    bound: str | None = None         # "most" for a greatest allowed value, "least" for a least one
    references: MappingProxyType = field(default_factory=lambda: MappingProxyType({}))   # input: rule id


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


def threshold_let(let_q, depth_um, qcrit_fc):
    """LET in MeV cm2/mg at which a track through the collection depth frees the critical charge."""
    return qcrit_fc * 1e-3 / (let_q * depth_um)


def critical_track(let_q, design_let, qcrit_fc):
    """Length in um of track at the design LET that frees the critical charge."""
    return qcrit_fc * 1e-3 / (let_q * design_let)


def collection_radius(let_q, depth_um, design_let, qcrit_fc):
    """Farthest distance in um from a junction at which a track square to the die at the design LET upsets its node.

    A junction, taken as a point on the surface, collects all the charge freed in a hemisphere of
    radius depth_um around it. A track square to the die at a distance r from the junction runs inside
    that hemisphere from the surface down to sqrt(depth^2 - r^2), and the node upsets when that length
    of track frees the critical charge. Where the critical track is longer than the depth, no track at
    the design LET upsets any node, and the radius is 0.
    """
    track = critical_track(let_q, design_let, qcrit_fc)
    return math.sqrt(depth_um ** 2 - track ** 2) if track < depth_um else 0.0


def crit_spacing(let_q, depth_um, design_let, qcrit_fc, angle_deg):
    """Least spacing in um of two junctions that no track up to angle_deg from the die's normal upsets together.

    A track that enters the die within the collection radius of the first junction and leans toward
    the second passes within (distance from its entry) x cos(angle) of it, so it upsets both up to a
    spacing of radius x (1 + 1 / cos(angle)), twice the radius for a track square to the die.
    """
    return collection_radius(let_q, depth_um, design_let, qcrit_fc) * (1 + 1 / math.cos(math.radians(angle_deg)))


def col_margin(let_q, depth_um, design_let, qcrit_fc):
    """Least distance in um from a line on the die to a junction at which a grazing track misses its node.

    A track along the surface at a distance d from the junction cuts a chord of 2 x sqrt(depth^2 - d^2)
    through its hemisphere, and the node upsets when that chord frees the critical charge.
    """
    track = critical_track(let_q, design_let, qcrit_fc)
    return math.sqrt(depth_um ** 2 - (track / 2) ** 2) if track < 2 * depth_um else 0.0


DERIVATIONS = {"let_charge": let_charge, "crit_spacing": crit_spacing, "col_margin": col_margin}


def recompute(rule, table=None):
    """The exact value of a derived rule from its inputs; an input that names a rule takes that rule's value."""
    if rule.derivation is None:
        raise RuleTableError(f"{rule.id} is stated, not derived")
    if rule.derivation not in DERIVATIONS:
        raise RuleTableError(f"{rule.id}: derivation {rule.derivation!r} is no function of rules.py")
    inputs = dict(rule.inputs)
    for name, rule_id in rule.references.items():
        if table is None:
            raise RuleTableError(f"{rule.id}: input {name} names {rule_id}, so it needs the table")
        inputs[name] = table.limit(rule_id)
    return DERIVATIONS[rule.derivation](**inputs)


def rounded(value, step, direction=None):
    """value on the grid of step: to the nearest, or with direction math.floor or math.ceil."""
    if direction is None:
        return math.floor(value / step + 0.5) * step
    # A value that lies on the grid up to float error stays there.
    steps = value / step
    near = round(steps)
    return (near if abs(steps - near) < 1e-9 else direction(steps)) * step


def derived(rule, table=None):
    """The derivation rounded as the table states it: toward the tighter side where a stated limit stands."""
    exact = recompute(rule, table)
    direction = BOUNDS[rule.bound][1] if rule.bound else None
    return exact, rounded(exact, rule.rounding, direction)


def in_force(rule, value):
    """The limit that holds of a stated one and a derived one: the tighter."""
    return BOUNDS[rule.bound][0](rule.stated, value)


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
    table = Table(path, MappingProxyType(rules))
    for rule in rules.values():
        if rule.derivation is not None:
            check_value(f"{path}: {rule.id}", rule, table)
    return table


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
    stated = "stated" in row
    if ("bound" in row) != stated:
        raise RuleTableError(f"{where} needs both a stated value and a bound, or neither")
    if stated and not derived:
        raise RuleTableError(f"{where} has a stated value and no derivation to tighten it")
    if stated and row["bound"] not in BOUNDS:
        raise RuleTableError(f"{where}: bound must be one of {', '.join(BOUNDS)}, not {row['bound']!r}")
    if not stated and derived == ("reason" in row):
        state = "both a derivation and a reason" if derived else "neither a derivation nor a reason"
        raise RuleTableError(f"{where} has {state}")
    if derived:
        check_derivation(where, row)
    elif "inputs" in row or "rounding" in row:
        raise RuleTableError(f"{where} is stated, so it takes no inputs or rounding")

    inputs = row.get("inputs", {})
    rule = Rule(id=name, rule=row["rule"], value=float(row["value"]), unit=row["unit"],
                reason=row.get("reason"), derivation=row.get("derivation"),
                inputs=MappingProxyType({key: float(item) for key, item in inputs.items() if is_number(item)}),
                rounding=float(row["rounding"]) if derived else None, source=row.get("source"),
                figures=MappingProxyType({key: float(item) for key, item in figures.items()}),
                stated=float(row["stated"]) if stated else None, bound=row.get("bound"),
                references=MappingProxyType({key: item for key, item in inputs.items() if isinstance(item, str)}))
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
        if not is_number(item) and not isinstance(item, str):
            raise RuleTableError(f"{where}: input {key} must be a number or the id of a rule, not {item!r}")
    expected = set(inspect.signature(function).parameters)
    if set(inputs) != expected:
        raise RuleTableError(f"{where}: {row['derivation']} takes {', '.join(sorted(expected))}, "
                             f"not {', '.join(sorted(inputs))}")


def check_value(where, rule, table):
    for name, rule_id in rule.references.items():
        if rule_id not in table.rules:
            raise RuleTableError(f"{where}: input {name} names {rule_id!r}, which is no rule of the table")
        if table.rules[rule_id].references:
            raise RuleTableError(f"{where}: input {name} names {rule_id}, which takes inputs from other rules itself")
    try:
        exact, target = derived(rule, table)
    except ArithmeticError as error:
        raise RuleTableError(f"{where}: {rule.derivation} fails on its inputs: {error}") from error

    if rule.stated is None:
        # Compare with the recomputation rounded to its step, because the table states the rounded figure.
        # The small tolerance absorbs binary float error at the edge of the step.
        if abs(rule.value - target) > rule.rounding / 2 * (1 + 1e-9):
            raise RuleTableError(f"{where}: value {rule.value:g} is stale, {rule.derivation} gives {exact:.6g}, "
                                 f"which rounds to {target:.6g} at a step of {rule.rounding}")
        return

    # A derived value may only tighten the stated one; a looser one leaves the stated one with its reason.
    force = in_force(rule, target)
    if abs(rule.value - force) > rule.rounding * 1e-6:
        raise RuleTableError(f"{where}: value {rule.value:g} is stale: {rule.derivation} gives {exact:.6g}, "
                             f"{target:.6g} on the grid of {rule.rounding}, and of that and the stated "
                             f"{rule.stated:g} the {rule.bound} allowed value {force:g} holds")
    if force == rule.stated and target != rule.stated and rule.reason is None:
        raise RuleTableError(f"{where}: {rule.derivation} gives {target:g}, looser than the stated {rule.stated:g}, "
                             f"so the stated value needs a written reason")
