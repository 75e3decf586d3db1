"""One-page datasheets of the hlib cells, from their Liberty, LEF, side file, deck reports and layout."""

import argparse
import itertools
import json
import os
import sys
from pathlib import Path

from .. import cdl, sidefile
from ..layout import lef
from ..decks import report
from ..see import study as see_study
from . import function
from . import libtables as lt
from . import render

CORNER_WORDS = ("tt", "ss", "ff", "sf", "fs", "typ", "slow", "fast")
FLAGS = ("dont_touch", "dont_use", "is_filler_cell")
ERRORS = (ValueError, OSError)


class DatasheetError(ValueError):
    pass


# FORMATTING
def markdown_table(header, rows, numeric_from=None):
    align = ["---" if numeric_from is None or column < numeric_from else "---:" for column in range(len(header))]
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join(align) + " |"]
    # A Liberty function holds "|", which would end the cell, even within backquotes.
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def pico(value):
    return lt.significant(value * 1e12)


def femto(value):
    return lt.significant(value * 1e15)


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def floating_words(output, condition, inputs):
    """Where a three-state output is driven, where it floats, and the same for the function table, from
    its Liberty three_state."""
    try:
        expression = function.translate(condition, inputs, f"three_state of {output}")
    except function.FunctionError as error:
        raise DatasheetError(str(error)) from None
    vectors = [dict(zip(inputs, bits)) for bits in itertools.product((False, True), repeat=len(inputs))]
    floats = [bool(eval(expression, {"__builtins__": {}}, vector)) for vector in vectors]
    for first, second in itertools.combinations(inputs, 2):
        if floats == [vector[first] != vector[second] for vector in vectors]:
            return (f"where {first} equals {second}", "where they differ",
                    f"where {first} and {second} differ (`{condition}`)")
    return f"where `{condition}` is false", "where it is true", f"where `{condition}` is true"


def rules_named(rules):
    return ("Rule " if len(rules) == 1 else "Rules ") + listing(rules)


def um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


# DECK REPORTS
def deck_results(folder, cell):
    """Per rule of each deck: rule, deck, limit, findings, checked, worst; and the findings' messages."""
    rows, messages, found, unchecked, empty = [], [], 0, [], []
    for deck in report.FIGURES:
        if deck in report.BLOCK_ONLY:
            continue
        path = Path(folder) / cell / f"{deck}.json"
        record = report.read(path)
        entries = [entry for entry in record["cells"] if entry["cell"] == cell]
        if len(entries) != 1:
            raise DatasheetError(f"{path}: holds {len(entries)} results of {cell}, needs exactly one")
        entry = entries[0]
        for rule in sorted(entry["findings"]):
            if rule not in record["rules"]:
                raise DatasheetError(f"{path}: rule {rule} has no limit")
            limit = record["rules"][rule]
            value = limit["limit"]
            limit_text = f"{value:g} {limit['unit']}" if isinstance(value, (int, float)) else f"{value} {limit['unit']}"
            if rule in entry["not_checked"]:
                rows.append([rule, deck, limit_text, f"not checked, {entry['not_checked'][rule]}", "-", "-"])
                unchecked.append(rule)
                continue
            if rule not in entry["checked"]:
                raise DatasheetError(f"{path}: rule {rule} has findings but no count of objects checked")
            worst = entry["worst"].get(rule)
            shown = "-" if worst is None else f"{report.worst_word(limit)} {worst:g} {limit['unit']}"
            rows.append([rule, deck, limit_text, str(entry["findings"][rule]), str(entry["checked"][rule]), shown])
            found += entry["findings"][rule]
            if entry["checked"][rule] == 0:
                empty.append(rule)
        messages += [f"{finding['rule']}: {finding['message']}" for finding in record["findings"]
                     if finding["cell"] == cell]
    return rows, messages, found, unchecked, empty


# LIBERTY
def corner_label(library):
    for word in library.name.split("_"):
        if word.lower() in CORNER_WORDS:
            return word
    return library.name


def matched(corners, items, what, cell):
    """The items of each corner by key, refusing corners that differ in their keys."""
    first = list(items[0])
    for (label, _), keys in zip(corners[1:], items[1:]):
        if set(keys) != set(first):
            raise DatasheetError(f"{cell}: the {corners[0][0]} and {label} Liberty differ in their {what}: "
                                 f"{sorted(first)} against {sorted(keys)}")
    return first


def arcs(cell):
    found = {}
    for pin in cell.pins():
        for timing in pin.timings():
            when = timing.text("when") if timing.has("when") else ""
            kind = timing.text("timing_type") if timing.has("timing_type") else "combinational"
            key = (timing.text("related_pin"), pin.name, when, THREE_STATE.get(kind, ""))
            if key in found:
                timing.fail("is a second timing group of the same arc")
            found[key] = timing
    return found


def energies(cell):
    found = {}
    for pin in cell.pins():
        for power in pin.internal_power():
            related = power.text("related_pin") if power.has("related_pin") else ""
            when = power.text("when") if power.has("when") else ""
            key = (related, pin.name, when)
            if key in found:
                power.fail("is a second internal_power group of the same arc")
            found[key] = power
    return found


THREE_STATE = {"three_state_enable": "enable", "three_state_disable": "disable"}


def arc_label(key):
    related, pin, when, *kind = key
    label = f"{related} to {pin}" if related else f"{pin} input"
    label += f" ({kind[0]})" if kind and kind[0] else ""
    return label + (f" when {when}" if when else "")


def leakage_states(cell):
    found = {}
    for when, value in cell.leakage_states():
        if when in found:
            cell.fail(f"has two leakage_power groups when {when or 'no condition'}")
        found[when] = value
    return found


# SHEET
def critical_charge(name, made):
    """Lines of the critical-charge section, from the study of make qcrit."""
    lines = ["## Critical charge", ""]
    if made is None:
        return lines + ["No critical-charge study was given to this run.", ""]
    pairs = dict(see_study.PAIRS)
    against = pairs.get(name) or (see_study.REFERENCE if name == see_study.VOTER else None)
    rows = []
    for label, corner in made["corners"].items():
        least = see_study.summary(corner["records"])
        if name not in least:
            continue
        own = least[name]
        row = [label, see_study.figure_text(own).replace(" fC", ""), own["node"], own["vector"] or "none", own["sense"]]
        if against is None:
            row += ["-", "-", "-"]
        elif against not in least:
            raise DatasheetError(f"the critical-charge study has no record of {against}")
        else:
            value, bound = see_study.margin(own, least[against])
            ratio = "none" if value is None else f"{'at least ' if bound else ''}{1 + value / 100:.2f}"
            row += [against, see_study.figure_text(least[against]).replace(" fC", ""), ratio]
        rows.append(row)
    if not rows:
        return lines + [f"{name} has no MOS source or drain, so it has no node to strike.", ""]
    if name in see_study.UNPAIRED:
        lines.append(f"The kit has no counterpart of {name}. `doc/reports/qcrit.md` sets its driven output against "
                     f"{see_study.UNPAIRED[name]}'s least figure.")
        lines.append("")
    lines.append(f"The least charge over every node and input vector of {name} that moves its output across "
                 f"VDD/2, with the output driving {made['load']} (`make qcrit`, doc/reports/qcrit.md).")
    if name == see_study.VOTER:
        lines.append(f"One strike on the voter defeats all three copies, so its least figure must be at least "
                     f"{see_study.REFERENCE}'s.")
    lines.append("")
    lines += markdown_table(["Corner", "Least (fC)", "Node", "Inputs", "Charge", "Against", "Its least (fC)",
                             "Ratio"], rows)
    return lines + [""] + held_levels(name, made)


def held_levels(name, made):
    """How long each held level of a floating output stays near its rail at the slowest corner of the study."""
    corner = "ss" if "ss" in made["corners"] else list(made["corners"])[-1]
    runs = [run for run in made["corners"][corner].get("holds", []) if run["cell"] == name]
    if not runs:
        return []
    share, window = runs[0]["share"], runs[0]["window_ns"]
    rows = [[run["vector"], run["outcome"] or f"{run['hold_ns'] / 1e3:.3g} us"] for run in runs]
    lines = [f"Where the inputs leave the output floating, at {corner} and with no strike, each held level stays within "
             f"{share * 100:g} % of VDD of its rail for the time below after the edge that sets it, with the output "
             f"driving {made['load']}, from the driven vector at its operating point, in a run of {window / 1e3:g} us "
             "(`make qcrit`). A lighter load, or inner nodes charged by earlier edges, holds the level for less time.",
             ""]
    return lines + markdown_table(["Inputs", "Held for"], rows) + [""]


def sheet(name, corners, root, reports=None, qcrit=None):
    """Text of the datasheet of one cell; corners is a list of (label, Library)."""
    root = Path(root)
    lef_path = root / "lef" / f"{name}.lef"
    side_path = root / "cells" / name / f"{name}.guard.toml"
    cdl_path = root / "cells" / name / f"{name}.cdl"
    gds_path = root / "build" / "gds" / f"{name}.gds"
    if not gds_path.is_file():
        raise DatasheetError(f"{gds_path}: no such layout")

    size, lef_pins = lef.read_macro(lef_path, name)
    side = sidefile.read_cell(side_path, cdl.read(cdl_path), name)
    cells = [(label, library.cell(name)) for label, library in corners]
    labels = [label for label, _ in corners]

    # PINS AGAINST THE LEF
    pin_sets = [[(pin.name, pin.direction) for pin in cell.pins()] for _, cell in cells]
    matched(corners, pin_sets, "pins", name)
    liberty_pins = dict(pin_sets[0])
    signals = [pin for pin in lef_pins if pin["use"] == "SIGNAL"]
    for pin in signals:
        if pin["name"] not in liberty_pins:
            raise DatasheetError(f"{corners[0][1].path}: cell {name} has no pin {pin['name']}, which its LEF has")
        if liberty_pins[pin["name"]] != pin["direction"].lower():
            raise DatasheetError(f"{name}: pin {pin['name']} is {pin['direction']} in {lef_path} but "
                                 f"{liberty_pins[pin['name']]} in {corners[0][1].path}")
    extra = sorted(set(liberty_pins) - {pin["name"] for pin in signals})
    if extra:
        raise DatasheetError(f"{corners[0][1].path}: cell {name} has pins {extra}, which its LEF has not as signals")
    logic = bool(liberty_pins)
    tie = logic and "input" not in liberty_pins.values()

    sources = [lt.shown(library.path, root, Path.cwd()) for _, library in corners]
    sources += [lt.shown(path, root) for path in (lef_path, side_path)]
    if reports is not None:
        sources.append(lt.shown(Path(reports) / name, root, Path.cwd()))
    sources.append(lt.shown(gds_path, root))
    if qcrit is not None:
        sources.append(lt.shown(Path(qcrit["path"]), root, Path.cwd()))
    lines = [f"<!-- Generated by pulse_warden.views.datasheet from {', '.join(sources)}; do not edit. -->",
             f"# {name}", ""]

    # INTRODUCTION
    rings = f"Its ptap1 ring is tied to {side.rings['ptap1']} and its ntap1 ring to {side.rings['ntap1']}."
    flags = []
    for flag in FLAGS:
        values = {cell.flag(flag) for _, cell in cells}
        if len(values) > 1:
            raise DatasheetError(f"{name}: the corners differ in {flag}")
        if values.pop():
            flags.append(flag)
    functions = {}
    for pin in cells[0][1].pins():
        if pin.direction == "output":
            texts = {cell.pin(pin.name).text("function") for _, cell in cells}
            if len(texts) > 1:
                raise DatasheetError(f"{name}: the corners differ in the function of {pin.name}: {sorted(texts)}")
            functions[pin.name] = texts.pop()
    if logic and not functions:
        raise DatasheetError(f"{corners[0][1].path}: cell {name} has pins but no output")
    inputs = [pin for pin, direction in liberty_pins.items() if direction == "input"]
    three_states = {}
    for pin in functions:
        texts = {cell.pin(pin).text("three_state") if cell.pin(pin).has("three_state") else None for _, cell in cells}
        if len(texts) > 1:
            raise DatasheetError(f"{name}: the corners differ in the three_state of {pin}")
        condition = texts.pop()
        if condition is not None:
            three_states[pin] = floating_words(pin, condition, inputs)
    if logic:
        drives = listing(f"{pin} = {logic_text} {three_states[pin][0]}, and {pin} floats {three_states[pin][1]}"
                         if pin in three_states else f"{pin} = {logic_text}" for pin, logic_text in functions.items())
        lines.append(f"{name} drives {drives}. {rings}")
    else:
        lines.append(f"{name} has no logic. {rings}")
    if flags:
        lines.append(f"The Liberty marks it {listing(flags)}.")
    lines.append("")

    # FUNCTION
    if logic:
        lines += ["## Function", ""]
        if three_states:
            rows = [[pin, f"`{logic_text}`", three_states[pin][2] if pin in three_states else "never"]
                    for pin, logic_text in functions.items()]
            lines += markdown_table(["Output", "Function", "Floats"], rows)
        else:
            lines += markdown_table(["Output", "Function"], [[pin, f"`{logic_text}`"] for pin, logic_text in functions.items()])
        lines.append("")

    # PORTS
    lines += ["## Ports", ""]
    rows = []
    for pin in lef_pins:
        row = [pin["name"], pin["direction"].lower(), pin["use"].lower()]
        if logic:
            if pin["use"] == "SIGNAL" and cells[0][1].pin(pin["name"]).has("capacitance"):
                row += [femto(cell.pin(pin["name"]).number("capacitance", "capacitance")) for _, cell in cells]
            else:
                row += ["-"] * len(cells)
        rows.append(row)
    header = ["Port", "Direction", "Use"]
    if logic:
        header += [f"Capacitance {label} (fF)" for label in labels]
    lines += markdown_table(header, rows, numeric_from=3)
    if tie:
        lines += ["", "Capacitance is the Liberty `capacitance` of the output, held at the level that it ties."]
    elif logic and any(cell.pin(name).has("three_state") for _, cell in cells[:1] for name in liberty_pins
                       if liberty_pins[name] == "output"):
        lines += ["", "Capacitance is the Liberty `capacitance` of each input, and of the three-state output with "
                      "its driver off, held at VDD/2."]
    elif logic:
        lines += ["", "Capacitance is the Liberty `capacitance` of each input."]
    lines.append("")

    # SIZE
    width, height = size
    areas = [cell.number("area") for _, cell in cells]
    lines += ["## Size", ""]
    rows = [["Width", f"{um(width)} um"], ["Height", f"{um(height)} um"], ["Area", f"{um(width * height)} um²"]]
    rows += [[f"Liberty area, {label}", f"{um(area)} um²"] for label, area in zip(labels, areas)]
    lines += markdown_table(["Figure", "Value"], rows, numeric_from=1)
    lines.append("")

    # GUARD RINGS
    lines += ["## Guard rings", ""]
    lines += markdown_table(["Ring", "Supply"], [[tap, supply] for tap, supply in side.rings.items()])
    lines.append("")
    if side.groups:
        lines += ["Critical groups:", ""]
        lines += markdown_table(["Group", "Kind", "Copies"],
                                [[group.name, group.kind, "; ".join(", ".join(copy) for copy in group.copies)]
                                 for group in side.groups])
    else:
        lines.append("Critical groups: none.")
    lines.append("")

    # CORNERS
    lines += ["## Corners", ""]
    rows = []
    for label, library in corners:
        voltage = library.top.number("nom_voltage", "voltage")
        temperature = library.top.number("nom_temperature")
        rows.append([label, f"`{lt.shown(library.path, root, Path.cwd())}`", f"{voltage:g}", f"{temperature:g}"])
    lines += markdown_table(["Corner", "Liberty", "Voltage (V)", "Temperature (°C)"], rows, numeric_from=2)
    lines.append("")

    if tie:
        lines += ["## Timing", "", f"{name} has no input, so it has no timing arc and no internal energy.", ""]
    elif logic:
        point = f"an input transition of {lt.SLEW * 1e12:g} ps and a load of {lt.LOAD * 1e15:g} fF"

        # TIMING
        timing = [arcs(cell) for _, cell in cells]
        keys = matched(corners, timing, "timing arcs", name)
        if not keys:
            raise DatasheetError(f"{corners[0][1].path}: cell {name} has pins but no timing arc")
        lines += ["## Timing", "",
                  f"Every figure is read at {point}, interpolated bilinearly in its table as a static timing tool "
                  "does.", ""]
        rows = []
        for key in keys:
            for label, found in zip(labels, timing):
                arc = found[key]
                figures = [arc.table(kind, "time").at(lt.SLEW, lt.LOAD)
                           for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
                rows.append([arc_label(key), label] + [pico(value) for value in figures])
        lines += markdown_table(["Arc", "Corner", "Rise delay (ps)", "Fall delay (ps)", "Rise transition (ps)",
                                 "Fall transition (ps)"], rows, numeric_from=2)
        lines.append("")

        # INTERNAL ENERGY
        power = [energies(cell) for _, cell in cells]
        keys = matched(corners, power, "internal_power groups", name)
        lines += ["## Internal energy", ""]
        if keys:
            lines += [f"Energy per edge from the rise_power and fall_power tables, at {point}.", ""]
            rows = []
            for key in keys:
                for label, found in zip(labels, power):
                    figures = [found[key].table(kind, "energy").at(lt.SLEW, lt.LOAD)
                               for kind in ("rise_power", "fall_power")]
                    rows.append([arc_label(key), label] + [femto(value) for value in figures])
            lines += markdown_table(["Arc", "Corner", "Rise (fJ)", "Fall (fJ)"], rows, numeric_from=2)
        else:
            lines.append("The Liberty has no internal_power groups for this cell.")
        lines.append("")

    # LEAKAGE
    states = [leakage_states(cell) for _, cell in cells]
    keys = matched(corners, states, "leakage states", name)
    lines += ["## Leakage", ""]
    rows = [["Cell (cell_leakage_power)"] + [pico(cell.leakage()) for _, cell in cells]]
    rows += [[f"when `{when}`" if when else "default state"] + [pico(found[when]) for found in states]
             for when in keys]
    lines += markdown_table(["State"] + [f"{label} (pW)" for label in labels], rows, numeric_from=1)
    lines.append("")

    # DECK RESULTS
    lines += ["## Deck results", ""]
    if reports is None:
        lines += ["No deck reports were given to this run.", ""]
    else:
        rows, messages, found, unchecked, empty = deck_results(reports, name)
        if found:
            lines.append(f"The decks report {found} finding{'' if found == 1 else 's'} in {name}.")
        else:
            lines.append(f"The decks found nothing in {name}.")
        if unchecked:
            lines.append(f"{rules_named(unchecked)} could not be checked, so the decks prove nothing for them here.")
        if empty:
            lines.append(f"{rules_named(empty)} had no object to check in {name}.")
        lines.append("")
        lines += markdown_table(["Rule", "Deck", "Limit", "Findings", "Checked", "Worst"], rows)
        lines.append("")
        if messages:
            lines += [f"- {message}" for message in messages]
            lines.append("")

    lines += critical_charge(name, qcrit)

    # LAYOUT
    lines += ["## Layout", "", f"![{name} layout]({name}.png)", ""]
    return "\n".join(lines), gds_path


# WRITING
def replace(path, write):
    """Writes through a temporary file beside path, so that a failure leaves no partial file."""
    path = Path(path)
    temporary = path.with_name(f".{path.stem}.tmp{path.suffix}")
    try:
        write(temporary)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


def load_corners(libraries, cells):
    corners = []
    for path in libraries:
        library = lt.load(path, cells=cells)
        label = corner_label(library)
        if label in [known for known, _ in corners]:
            raise DatasheetError(f"{path}: a second Liberty of corner {label}")
        corners.append((label, library))
    return corners


def load_study(path):
    try:
        made = json.loads(Path(path).read_text())
        made["corners"], made["load"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable critical-charge study ({error})") from None
    made["path"] = str(path)
    return made


def write(cells, libraries, out, root=".", reports=None, properties=None, qcrit=None):
    """Datasheets and pictures of the cells; nothing is written until every sheet has been read."""
    if not libraries:
        raise DatasheetError("no Liberty given")
    corners = load_corners(libraries, cells)
    made = None if qcrit is None else load_study(qcrit)
    sheets = [(name, *sheet(name, corners, root, reports, made)) for name in cells]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text, gds in sheets:
        written.append(replace(out / f"{name}.png", lambda path: render.render(gds, name, path, properties)))
        written.append(replace(out / f"{name}.md", lambda path: path.write_text(text + "\n", encoding="utf-8")))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one-page datasheets of hlib cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", action="append", required=True, dest="libraries",
                        help="Liberty of one corner; give one per corner, in the order of the columns")
    parser.add_argument("--out", default="doc/datasheets", help="folder of CELL.md and CELL.png")
    parser.add_argument("--reports", help="folder of the deck reports, one subfolder a cell")
    parser.add_argument("--qcrit", help="the critical-charge study of make qcrit")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        for path in write(args.cells, args.libraries, args.out, root=args.root, reports=args.reports,
                          qcrit=args.qcrit):
            print(path)
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
