"""Deck reports: JSON, KLayout marker databases and the summary lines."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

# BENCH FIGURES: deck name, prefix of its figures
FIGURES = {"rings": "ring", "supply": "supply", "taps": "tap", "spacing": "spacing", "collinear": "collinear",
           "separation": "separation"}
BLOCK_ONLY = ("separation",)        # reads a routed block only, so a run on cells alone has no report of it


class ReportError(ValueError):
    pass


@dataclass
class Finding:
    rule: str
    cell: str
    location: list                  # x1, y1, x2, y2 in um
    value: float | None
    limit: float | str
    objects: list
    message: str
    polygons: list = field(default_factory=list, repr=False)     # DPolygon in um, for the markers
    outcome: str | None = None      # why a finding has no value

    def record(self):
        return {"rule": self.rule, "cell": self.cell, "location": self.location, "value": self.value,
                "limit": self.limit, "objects": self.objects, "message": self.message, "outcome": self.outcome}

    def line(self):
        value = (self.outcome or "-") if self.value is None else f"{self.value:g}"
        where = "({:g}, {:g}; {:g}, {:g})".format(*self.location)
        return (f"{self.rule} {self.cell} {where} value {value} limit {self.limit} "
                f"[{', '.join(self.objects)}] {self.message}")


@dataclass
class CellResult:
    """One deck on one cell: what it checked, what it found and what it could not check."""
    cell: str
    rules: dict                     # rule id: {"limit": ..., "unit": ...}
    checked: dict = field(default_factory=dict)
    findings: list = field(default_factory=list)
    not_checked: dict = field(default_factory=dict)     # rule id: reason
    worst: dict = field(default_factory=dict)           # rule id: worst measured value
    worst_objects: dict = field(default_factory=dict)   # rule id: the objects of that value
    outcomes: dict = field(default_factory=dict)        # rule id: why there is no worst value
    notes: list = field(default_factory=list)
    block: bool = False
    groups: dict | None = None      # a block's groups against the generator's list

    @classmethod
    def of(cls, cell, table, rule_ids, least=False):
        """least: the rule's worst value is its least one, as for a spacing."""
        rules = {}
        for rule in rule_ids:
            rules[rule] = {"limit": table.limit(rule), "unit": table.rule(rule).unit}
            if least:
                rules[rule]["worst"] = "least"
        return cls(cell, rules)

    def count(self, rule):
        return sum(finding.rule == rule for finding in self.findings)


def deck_record(deck, layout_path, results):
    rules = {}
    for result in results:
        rules.update(result.rules)
    return {
        "deck": deck,
        "layout": str(layout_path),
        "rules": rules,
        "cells": [cell_record(result) for result in results],
        "findings": [finding.record() for result in results for finding in result.findings],
    }


def worst_word(limits):
    """How a rule's worst value is named: greatest, or least for a spacing."""
    return limits.get("worst", "greatest")


def cell_record(result):
    record = {"cell": result.cell,
              "checked": result.checked,
              "findings": {rule: result.count(rule) for rule in result.rules},
              "worst": result.worst,
              "not_checked": result.not_checked,
              "notes": result.notes}
    if result.worst_objects:
        record["worst_objects"] = result.worst_objects
    if result.outcomes:
        record["outcomes"] = result.outcomes
    if result.block:
        record["block"] = True
        record["groups"] = result.groups
    return record


def write_markers(path, deck, layout_path, results):
    database = rdb.ReportDatabase(f"pulse-warden {deck}")
    database.generator = f"pulse-warden check --decks {deck}"
    database.original_file = str(Path(layout_path).resolve())
    if len(results) == 1:
        database.top_cell_name = results[0].cell
    categories = {}
    for result in results:
        cell = database.create_cell(result.cell)
        for rule, limits in result.rules.items():
            if rule not in categories:
                categories[rule] = database.create_category(rule)
                categories[rule].description = f"limit {limits['limit']} {limits['unit']}"
        for finding in result.findings:
            item = database.create_item(cell.rdb_id(), categories[finding.rule].rdb_id())
            shapes = finding.polygons or [db.DPolygon(db.DBox(*finding.location))]
            for polygon in shapes:
                item.add_value(polygon)
            item.add_value(finding.line())
    database.save(str(path))


def remove(out, deck):
    """Deletes an earlier run's report of one deck, so that a failed run leaves none."""
    for suffix in ("json", "lyrdb", "txt"):
        (Path(out) / f"{deck}.{suffix}").unlink(missing_ok=True)


def write(out, deck, layout_path, results):
    """DECK.json, DECK.lyrdb and DECK.txt in the folder out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    record = deck_record(deck, layout_path, results)
    (out / f"{deck}.json").write_text(json.dumps(record, indent=1) + "\n")
    write_markers(out / f"{deck}.lyrdb", deck, layout_path, results)
    (out / f"{deck}.txt").write_text("".join(line + "\n" for line in summary_lines(record)))
    return record


def summary_lines(record):
    lines = []
    for finding in record["findings"]:
        lines.append(Finding(**finding).line())
    for cell in record["cells"]:
        for rule in sorted(cell["findings"]):
            if rule in cell["not_checked"]:
                lines.append(f"{rule} {cell['cell']}: not checked, {cell['not_checked'][rule]}")
                continue
            worst = cell["worst"].get(rule)
            limits = record["rules"][rule]
            extra = "" if worst is None else f", {worst_word(limits)} {worst:g} {limits['unit']}"
            if rule in cell.get("worst_objects", {}):
                extra += f" [{', '.join(cell['worst_objects'][rule])}]"
            if rule in cell.get("outcomes", {}):
                extra += f", no figure: {cell['outcomes'][rule]}"
            lines.append(f"{rule} {cell['cell']}: {cell['findings'][rule]} findings of "
                         f"{cell['checked'].get(rule, 0)} checked{extra}")
        lines += [f"{cell['cell']}: note: {note}" for note in cell.get("notes", [])]
        groups = cell.get("groups")
        if groups is not None:
            lines.append(f"{cell['cell']}: {groups['checked']} groups checked against {groups['list']}, "
                         f"{groups['mismatch']} differ")
            lines += [f"{cell['cell']}: group difference: {text}" for text in groups["differences"]]
    return lines


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such deck report")
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: cannot be read: {error}") from None
    for key in ("deck", "rules", "cells", "findings"):
        if key not in record:
            raise ReportError(f"{path}: has no {key}")
    if record["deck"] not in FIGURES:
        raise ReportError(f"{path}: unknown deck {record['deck']!r}")
    return record


def merge(paths):
    """The records of several reports, by deck, and the bench's figures."""
    decks = {}
    for path in paths:
        record = read(path)
        merged = decks.setdefault(record["deck"], {"deck": record["deck"], "layout": [], "rules": {},
                                                   "cells": [], "findings": []})
        merged["layout"].append(record["layout"])
        merged["rules"].update(record["rules"])
        merged["cells"] += record["cells"]
        merged["findings"] += record["findings"]
    return decks


def figures(decks):
    """Count of findings and of objects checked, per deck, and where a block was checked, its own
    counts and the groups that differ from its generator's list. That last count is left out when
    a block was checked without the list, and the separation counts when no block was read, so
    that a bench row bound to either fails. A block's SEP.a margin is given where it has one."""
    values = {}
    for deck, prefix in FIGURES.items():
        if deck not in decks and deck in BLOCK_ONLY:
            continue
        if deck not in decks:
            raise ReportError(f"no report of the {deck} deck")
        record = decks[deck]
        checked = sum(count for cell in record["cells"] for count in cell["checked"].values())
        values[f"{prefix}_findings"] = len(record["findings"])
        values[f"{prefix}_checked"] = checked

    listed = []
    for deck, prefix in FIGURES.items():
        if deck in BLOCK_ONLY:
            continue
        blocks = [cell for cell in decks[deck]["cells"] if cell.get("block")]
        if not blocks:
            continue
        names = {cell["cell"] for cell in blocks}
        values[f"block_{prefix}_findings"] = sum(finding["cell"] in names for finding in decks[deck]["findings"])
        values[f"block_{prefix}_checked"] = sum(count for cell in blocks for count in cell["checked"].values())
        listed += [cell["groups"] for cell in blocks]
    if listed and all(groups is not None for groups in listed):
        values["group_mismatch"] = sum(groups["mismatch"] for groups in listed)

    # SEP.a margin, only where a block has a figure rather than an outcome
    margins = [cell["worst"]["SEP.a"] for cell in decks.get("separation", {}).get("cells", [])
               if cell.get("block") and "SEP.a" in cell["worst"]]
    if margins:
        values["block_separation_margin_um"] = min(margins)
    return values


def table_lines(decks):
    """One row a cell: findings of checked objects per rule, and the greatest value where one is measured."""
    rules, rows = [], {}
    for record in decks.values():
        for rule in record["rules"]:
            rules.append(rule)
        for cell in record["cells"]:
            row = rows.setdefault(cell["cell"], {})
            for rule in cell["findings"]:
                if rule in cell["not_checked"]:
                    row[rule] = "not checked"
                    continue
                text = f"{cell['findings'][rule]} of {cell['checked'].get(rule, 0)}"
                if rule in cell["worst"]:
                    text += f", {cell['worst'][rule]:g} {record['rules'][rule]['unit']}"
                row[rule] = text
    rules = sorted(dict.fromkeys(rules))
    width = max(len(name) for name in rows) if rows else 4
    columns = [max(len(rule), *(len(row.get(rule, "")) for row in rows.values())) for rule in rules]
    lines = [("cell".ljust(width) + "".join(f"  {rule.ljust(size)}" for rule, size in zip(rules, columns))).rstrip()]
    for name in sorted(rows):
        lines.append(name.ljust(width) + "".join(f"  {rows[name].get(rule, '-').ljust(size)}"
                                                 for rule, size in zip(rules, columns)).rstrip())

    # TOTALS AND REASONS
    lines.append("")
    for record in decks.values():
        for rule in sorted(record["rules"]):
            found = sum(finding["rule"] == rule for finding in record["findings"])
            checked = sum(cell["checked"].get(rule, 0) for cell in record["cells"] if rule not in cell["not_checked"])
            reasons = {}
            for cell in record["cells"]:
                if rule in cell["not_checked"]:
                    reasons.setdefault(cell["not_checked"][rule], []).append(cell["cell"])
            lines.append(f"{rule}: {found} findings of {checked} objects checked in "
                         f"{len(record['cells']) - sum(map(len, reasons.values()))} cells")
            lines += [f"{rule}: not checked in {len(cells)} cells, {reason}" for reason, cells in reasons.items()]
    return lines
