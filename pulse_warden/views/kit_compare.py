"""Area, delay and leakage of hlib cells against the kit's cells of the same function."""

import argparse
import os
import sys
from pathlib import Path

from . import libtables as lt

PAIRS = (("HINV_X1", "sg13g2_inv_1"), ("HBUF_X2", "sg13g2_buf_2"))
RELATED = "A"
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


def figures(cell):
    """Area, delays of the arc from A and leakage of a cell with one output."""
    outputs = [pin for pin in cell.pins() if pin.direction == "output"]
    if len(outputs) != 1:
        cell.fail(f"has {len(outputs)} outputs, where the comparison needs exactly one")
    timings = outputs[0].timings(RELATED)
    if len(timings) != 1:
        cell.fail(f"has {len(timings)} timing groups from {RELATED} to {outputs[0].name}, needs exactly one")
    rise = timings[0].table("cell_rise", "time").at(lt.SLEW, lt.LOAD)
    fall = timings[0].table("cell_fall", "time").at(lt.SLEW, lt.LOAD)
    return {"output": outputs[0].name, "area": cell.number("area"), "rise": rise, "fall": fall,
            "worse": lt.worse(rise, fall), "leakage": cell.leakage()}


def pico(value):
    return lt.significant(value * 1e12)


def ratio(hlib, kit, what, corner_name):
    if kit <= 0:
        raise CompareError(f"the {what} at {corner_name} is {kit:g}, so no ratio can be taken")
    return f"{hlib / kit:.2f}"


def compare(tt, ss, out, pdk_root=None):
    """Writes the report to out once every figure has been read."""
    hlib_paths = {"tt": Path(tt), "ss": Path(ss)}
    for path in hlib_paths.values():
        if not path.is_file():
            raise CompareError(f"{path}: no such Liberty file")
    hlib_cells = [name for name, _ in PAIRS]
    hlib = {key: lt.load(path, cells=hlib_cells) for key, path in hlib_paths.items()}
    for library in hlib.values():
        for name in hlib_cells:
            library.cell(name)
    paths = kit_paths(pdk_root)
    kit = {key: lt.load(path, cells=[name for _, name in PAIRS]) for key, path in paths.items()}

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
    for hlib_name, kit_name in PAIRS:
        values = {key: (figures(hlib[key].cell(hlib_name)), figures(kit[key].cell(kit_name))) for key in KIT_CORNERS}
        rows = []
        for key, (ours, theirs) in values.items():
            rows.append(["Area (um²)", key, f"{ours['area']:g}", f"{theirs['area']:g}",
                         ratio(ours["area"], theirs["area"], f"area of {kit_name}", key)])
        for key, (ours, theirs) in values.items():
            rows.append(["Worse delay (ps)", key, *(f"{pico(side['worse'][0])} ({side['worse'][1]})"
                                                    for side in (ours, theirs)),
                         ratio(ours["worse"][0], theirs["worse"][0], f"delay of {kit_name}", key)])
        for edge in ("rise", "fall", "leakage"):
            for key, (ours, theirs) in values.items():
                label = "Leakage (pW)" if edge == "leakage" else f"{edge.capitalize()} delay (ps)"
                rows.append([label, key, pico(ours[edge]), pico(theirs[edge]),
                             ratio(ours[edge], theirs[edge], f"{edge} of {kit_name}", key)])

        ours, theirs = values["tt"]
        if ours["output"] == theirs["output"]:
            arc = f"The arc is {RELATED} to {ours['output']} in both cells."
        else:
            arc = (f"The arc is {RELATED} to {ours['output']} in {hlib_name} "
                   f"and {RELATED} to {theirs['output']} in {kit_name}.")
        sections += [f"## {hlib_name} against {kit_name}", "", arc, "",
                     f"| Figure | Corner | {hlib_name} | {kit_name} | Ratio |",
                     "| --- | --- | ---: | ---: | ---: |"]
        sections += ["| " + " | ".join(row) + " |" for row in rows]
        sections.append("")

    # TEXT
    shown = {key: lt.shown(path, cwd) for key, path in hlib_paths.items()}
    sources = [shown["tt"], shown["ss"]] + [lt.shown(path, cwd) for path in paths.values()]
    command = f"python -m pulse_warden.views.kit_compare --tt {shown['tt']} --ss {shown['ss']}"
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
              "A ratio is hlib over kit.", ""]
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
    args = parser.parse_args(argv)
    try:
        print(compare(args.tt, args.ss, args.out))
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
