"""Area, delay and leakage of hlib cells against the kit's cells of the same function."""

import argparse
import json
import os
import sys
from pathlib import Path

from ..see import study as see_study
from . import libtables as lt

# The pairs are the study's; each has the input of its compared arc, and a tie cell has none.
RELATED = {"HAOI21_X1": "A1", "TIEHI": None, "TIELO": None}
PAIRS = tuple((ours, kit, RELATED.get(ours, "A")) for ours, kit in see_study.PAIRS)
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_CORNERS = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
ERRORS = (ValueError, OSError)

# MEASUREMENT THRESHOLDS, with the defaults Liberty gives them when absent
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}


class CompareError(ValueError):
    pass


def kit_paths(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    paths = {corner: Path(root) / KIT_LIBERTY / name for corner, name in KIT_CORNERS.items()}
    for path in paths.values():
        if not path.is_file():
            raise CompareError(f"{path}: no such Liberty file in the kit")
    return paths


def thresholds(library):
    return {key: library.top.number(key) if library.top.has(key) else default for key, default in THRESHOLDS.items()}


def corner(library):
    return library.top.number("nom_voltage", "voltage"), library.top.number("nom_temperature")


def figures(cell, related):
    """Area, delays, internal energy of the arc from related and leakage of a cell with one output.

    The energy is the mean of the rise and fall energy, and where the Liberty gives the arc's energy
    for several side states (`when`), the greatest of them. A tie cell (related None) has area and
    leakage only, and must have no arc.
    """
    outputs = [pin for pin in cell.pins() if pin.direction == "output"]
    if len(outputs) != 1:
        cell.fail(f"has {len(outputs)} outputs, where the comparison needs exactly one")
    if related is None:
        if outputs[0].timings():
            cell.fail(f"has a timing group on {outputs[0].name}, where a tie cell has none")
        return {"output": outputs[0].name, "area": cell.number("area"), "leakage": cell.leakage()}
    timings = outputs[0].timings(related)
    if len(timings) != 1:
        cell.fail(f"has {len(timings)} timing groups from {related} to {outputs[0].name}, needs exactly one")
    rise = timings[0].table("cell_rise", "time").at(lt.SLEW, lt.LOAD)
    fall = timings[0].table("cell_fall", "time").at(lt.SLEW, lt.LOAD)
    powers = [power for power in outputs[0].internal_power()
              if power.has("related_pin") and related in power.text("related_pin").split()]
    if not powers:
        cell.fail(f"has no internal_power group from {related} to {outputs[0].name}")
    energy = max((power.table("rise_power", "energy").at(lt.SLEW, lt.LOAD)
                  + power.table("fall_power", "energy").at(lt.SLEW, lt.LOAD)) / 2 for power in powers)
    return {"output": outputs[0].name, "area": cell.number("area"), "rise": rise, "fall": fall,
            "worse": lt.worse(rise, fall), "leakage": cell.leakage(), "energy": energy}


def least_charges(path, names):
    """{corner: {cell: {node: least record}}} of the critical-charge study of make qcrit."""
    try:
        made = json.loads(Path(path).read_text())
        corners = {key: see_study.node_summary(corner["records"]) for key, corner in made["corners"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CompareError(f"{path}: unreadable critical-charge study ({error})") from None
    for key in KIT_CORNERS:
        if key not in corners:
            raise CompareError(f"{path}: no {key} corner")
        missing = [name for name in names if name not in corners[key]]
        if missing:
            raise CompareError(f"{path}: no record of {', '.join(missing)} at {key}")
    return corners


def femto(value):
    return lt.significant(value * 1e15)


def pico(value):
    return lt.significant(value * 1e12)


def ratio(hlib, kit, what, corner_name):
    if kit <= 0:
        raise CompareError(f"the {what} at {corner_name} is {kit:g}, so no ratio can be taken")
    return f"{hlib / kit:.2f}"


def compare(tt, ss, out, pdk_root=None, qcrit=None, cells=None):
    """Writes the report to out once every figure has been read; cells limits it to some hlib cells."""
    pairs = PAIRS if cells is None else [pair for pair in PAIRS if pair[0] in cells]
    unknown = sorted(set(cells or ()) - {pair[0] for pair in PAIRS})
    if unknown:
        raise CompareError(f"{', '.join(unknown)} has no kit counterpart to compare with")
    hlib_paths = {"tt": Path(tt), "ss": Path(ss)}
    for path in hlib_paths.values():
        if not path.is_file():
            raise CompareError(f"{path}: no such Liberty file")
    hlib_cells = [name for name, _, _ in pairs]
    hlib = {key: lt.load(path, cells=hlib_cells) for key, path in hlib_paths.items()}
    for library in hlib.values():
        for name in hlib_cells:
            library.cell(name)
    paths = kit_paths(pdk_root)
    kit = {key: lt.load(path, cells=[name for _, name, _ in pairs]) for key, path in paths.items()}
    charges = None if qcrit is None else least_charges(qcrit, [name for pair in pairs for name in pair[:2]])

    # CORNERS
    cwd = Path.cwd()
    corner_rows, notes = [], []
    for key in KIT_CORNERS:
        ours, theirs = corner(hlib[key]), corner(kit[key])
        if any(abs(a - b) > 1e-6 * max(1.0, abs(b)) for a, b in zip(ours, theirs)):
            raise CompareError(f"{hlib[key].path} is at {ours[0]:g} V and {ours[1]:g} °C, but the kit's "
                               f"{key} Liberty {paths[key].name} is at {theirs[0]:g} V and {theirs[1]:g} °C")
        corner_rows.append([key, f"`{lt.shown(hlib_paths[key], cwd)}`", f"`{lt.shown(paths[key], cwd)}`",
                            f"{ours[0]:g}", f"{ours[1]:g}"])
        ours, theirs = thresholds(hlib[key]), thresholds(kit[key])
        differing = [name for name in THRESHOLDS if abs(ours[name] - theirs[name]) > 1e-9]
        if differing:
            notes.append(f"At {key} the libraries measure differently ("
                         + ", ".join(f"{name} {ours[name]:g} in hlib, {theirs[name]:g} in the kit"
                                     for name in differing)
                         + "), so their delays are not strictly comparable.")

    # FIGURES
    sections = []
    for hlib_name, kit_name, related in pairs:
        values = {key: (figures(hlib[key].cell(hlib_name), related), figures(kit[key].cell(kit_name), related))
                  for key in KIT_CORNERS}
        rows = []
        for key, (ours, theirs) in values.items():
            rows.append(["Area (um²)", key, f"{ours['area']:g}", f"{theirs['area']:g}",
                         ratio(ours["area"], theirs["area"], f"area of {kit_name}", key)])
        if related is not None:
            for key, (ours, theirs) in values.items():
                rows.append(["Worse delay (ps)", key, *(f"{pico(side['worse'][0])} ({side['worse'][1]})"
                                                        for side in (ours, theirs)),
                             ratio(ours["worse"][0], theirs["worse"][0], f"delay of {kit_name}", key)])
        edges = ("rise", "fall", "leakage", "energy") if related is not None else ("leakage",)
        for edge in edges:
            for key, (ours, theirs) in values.items():
                label = {"leakage": "Leakage (pW)", "energy": "Internal energy (fJ)"}.get(
                    edge, f"{edge.capitalize()} delay (ps)")
                shown = femto if edge == "energy" else pico
                rows.append([label, key, shown(ours[edge]), shown(theirs[edge]),
                             ratio(ours[edge], theirs[edge], f"{edge} of {kit_name}", key)])
        node_rows = []
        if charges is not None:
            for key in KIT_CORNERS:
                least = {name: see_study.least_record(list(charges[key][name].values()))
                         for name in (hlib_name, kit_name)}
                ours, theirs = least[hlib_name], least[kit_name]
                value, bound = see_study.margin(ours, theirs)
                shown = "none" if value is None else f"{'at least ' if bound else ''}{1 + value / 100:.2f}"
                rows.append(["Least critical charge (fC)", key, see_study.figure_text(ours).replace(" fC", ""),
                             see_study.figure_text(theirs).replace(" fC", ""), shown])
            for name in (hlib_name, kit_name):
                for node in charges["tt"][name]:
                    records = [charges[key][name].get(node) for key in KIT_CORNERS]
                    if None in records:
                        raise CompareError(f"{qcrit}: {name} node {node} is not measured at every corner")
                    node_rows.append([name, node, *(see_study.figure_text(record).replace(" fC", "")
                                                    for record in records)])

        ours, theirs = values["tt"]
        if related is None:
            arc = f"Tie cells have no arc, so only area and leakage are compared ({ours['output']} and {theirs['output']})."
        elif ours["output"] == theirs["output"]:
            arc = f"The arc is {related} to {ours['output']} in both cells."
        else:
            arc = (f"The arc is {related} to {ours['output']} in {hlib_name} "
                   f"and {related} to {theirs['output']} in {kit_name}.")
        sections += [f"## {hlib_name} against {kit_name}", "", arc, "",
                     f"| Figure | Corner | {hlib_name} | {kit_name} | Ratio |",
                     "| --- | --- | ---: | ---: | ---: |"]
        sections += ["| " + " | ".join(row) + " |" for row in rows]
        if node_rows:
            sections += ["", "The least critical charge of each node, over its input vectors:", "",
                         "| Cell | Node | " + " | ".join(f"{key} (fC)" for key in KIT_CORNERS) + " |",
                         "| --- | --- | " + " | ".join("---:" for _ in KIT_CORNERS) + " |"]
            sections += ["| " + " | ".join(row) + " |" for row in node_rows]
        sections.append("")

    # TEXT
    shown = {key: lt.shown(path, cwd) for key, path in hlib_paths.items()}
    sources = [shown["tt"], shown["ss"]] + [lt.shown(path, cwd) for path in paths.values()]
    command = f"python -m pulse_warden.views.kit_compare --tt {shown['tt']} --ss {shown['ss']}"
    if qcrit is not None:
        command += f" --qcrit {lt.shown(Path(qcrit), cwd)}"
    if cells is not None:
        command += f" --cells {' '.join(cells)}"
    if all(Path(text).parts[0] == "lib" for text in shown.values()):
        run = "the Liberty files committed in lib/, made by `make lib`"
    else:
        run = f"the hlib Liberty files {shown['tt']} and {shown['ss']}"
    units = []
    for label, side in (("hlib", hlib), ("the kit", kit)):
        names = sorted({library.top.text("leakage_power_unit") for library in side.values()})
        units.append(f"{' and '.join(names)} in {label}")
    units = " and ".join(units)
    lines = [f"<!-- Generated by pulse_warden.views.kit_compare from {', '.join(sources)}; do not edit. -->",
             "# hlib against the kit's standard cells", "",
             f"This report is generated by `{command}` from {run}, and from the kit's Liberty of the same corners.", "",
             "We compare the hardened cells with the kit's cells of the same function and drive at the "
             "typical and the slow corner.", "",
             "| Corner | hlib Liberty | Kit Liberty | Voltage (V) | Temperature (°C) |",
             "| --- | --- | --- | ---: | ---: |"]
    lines += ["| " + " | ".join(row) + " |" for row in corner_rows]
    lines += ["",
              f"Every delay is read at an input transition of {lt.SLEW * 1e12:g} ps and a load of "
              f"{lt.LOAD * 1e15:g} fF, interpolated bilinearly in its table as a static timing tool does. "
              "The worse delay is the greater of rise and fall. Area is the Liberty `area`, and leakage the "
              f"`cell_leakage_power`, converted from each library's leakage_power_unit ({units}). "
              "The internal energy is the mean of the arc's rise_power and fall_power at the same point, the "
              "greatest over its side states where the Liberty gives several. A ratio is hlib over kit."]
    if charges is not None:
        lines += ["The least critical charge over every node and input vector comes from the study of `make qcrit` "
                  f"(`{lt.shown(Path(qcrit), cwd)}`), and its ratio sets hlib's greatest charge seen not to upset "
                  "against the kit cell's least charge seen to upset, so it is a lower bound."]
    else:
        lines += ["No critical-charge study was given to this run, so the report has no critical charge."]
    lines.append("")
    if notes:
        lines += notes + [""]
    lines += sections
    text = "\n".join(lines).rstrip("\n") + "\n"

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.name}.tmp")
    try:
        temporary.write_text(text, encoding="utf-8")
        os.replace(temporary, out)
    finally:
        temporary.unlink(missing_ok=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare hlib cells with the kit's standard cells")
    parser.add_argument("--tt", required=True, help="hlib Liberty at 1.2 V and 25 °C")
    parser.add_argument("--ss", required=True, help="hlib Liberty at 1.08 V and 125 °C")
    parser.add_argument("--out", default="doc/reports/kit_compare.md")
    parser.add_argument("--qcrit", help="the critical-charge study of make qcrit (build/reports/qcrit.json)")
    parser.add_argument("--cells", nargs="+", help="hlib cells to compare (default: every pair)")
    args = parser.parse_args(argv)
    try:
        print(compare(args.tt, args.ss, args.out, qcrit=args.qcrit, cells=args.cells))
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
