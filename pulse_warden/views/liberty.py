"""Liberty of the hlib cells, written from the characteriser's records with liberty-parser."""

import argparse
import json
import sys
from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from ..layout import lef
from . import function, spice
from .function import when


class LibertyError(ValueError):
    pass


NS, PF, PJ, PW = 1e9, 1e12, 1e12, 1e12


def text(value):
    return EscapedString(value)


def figure(value):
    return float(f"{value:.6g}")


def row(values, scale):
    return ", ".join(f"{value * scale:.6g}" for value in values)


def table(kind, template, index_1, index_2, values, scale):
    group = Group(kind, args=[template])
    group.attributes += [Attribute("index_1", [text(row(index_1, NS))]),
                         Attribute("index_2", [text(row(index_2, PF))]),
                         Attribute("values", [text(row(line, scale)) for line in values])]
    return group


def area(cell, path):
    try:
        width, height = lef.read_macro(path, cell)[0]
    except lef.LefError as error:
        raise LibertyError(str(error)) from None
    return width * height


# RECORDS
def read_record(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from None
    for key in ("cell", "corner", "arcs", "leakage", "thresholds"):
        if key not in record or record[key] is None:
            raise LibertyError(f"{path}: no {key}")
    if not record["leakage"]:
        raise LibertyError(f"{path}: no leakage state")
    return record


def pick(values, rows, columns):
    return [[values[i][j] for j in columns] for i in rows]


# CELLS
def cell_group(record, logic, cell_area, filler=False):
    vdd = record["corner"]["vdd"]
    cell = Group("cell", args=[record["cell"]])
    leakage = record["leakage"]
    mean = sum(state["power"] for state in leakage) / len(leakage)
    cell.attributes += [Attribute("area", figure(cell_area)), Attribute("cell_leakage_power", figure(mean * PW))]
    if filler and (logic.inputs or logic.outputs):
        raise LibertyError(f"{record['cell']}: a filler cell has no logic, but this one has pins")
    if not logic.inputs and not logic.outputs:
        cell.attributes += [Attribute("dont_touch", "true"), Attribute("dont_use", "true")]
        if filler:
            cell.attributes.append(Attribute("is_filler_cell", "true"))
    if logic.inputs:
        for state in leakage:
            group = Group("leakage_power")
            group.attributes += [Attribute("when", text(when(state["when"]))), Attribute("value", figure(state["power"] * PW))]
            cell.groups.append(group)

    # INPUTS
    arcs = record["arcs"]
    for pin in logic.inputs:
        own = [arc for arc in arcs if arc["pin"] == pin]
        if not own:
            raise LibertyError(f"{record['cell']}: input {pin} has no measured arc")
        rise = max(arc["charge"]["rise"] for arc in own) / vdd
        fall = max(arc["charge"]["fall"] for arc in own) / vdd
        group = Group("pin", args=[pin])
        group.attributes += [Attribute("direction", "input"),
                             Attribute("capacitance", figure((rise + fall) / 2 * PF)),
                             Attribute("rise_capacitance", figure(rise * PF)),
                             Attribute("fall_capacitance", figure(fall * PF)),
                             Attribute("max_transition", figure(max(own[0]["slews"]) * NS))]
        quiet = record.get("quiet", {}).get(pin)
        if quiet:
            rows = own[0]["grid_slews"]
            power = Group("internal_power")
            power.attributes.append(Attribute("when", text("|".join(f"({when(state)})" for state in quiet["states"]))))
            for kind in ("rise", "fall"):
                energy = Group(f"{kind}_power", args=[f"passive_{len(rows)}"])
                energy.attributes += [Attribute("index_1", [text(row([quiet["slews"][i] for i in rows], NS))]),
                                      Attribute("values", [text(row([quiet[kind][i] for i in rows], PJ))])]
                power.groups.append(energy)
            group.groups.append(power)
        cell.groups.append(group)

    # OUTPUTS
    for output in logic.outputs:
        own = [arc for arc in arcs if arc["output"] == output]
        if logic.inputs and not own:
            raise LibertyError(f"{record['cell']}: output {output} has no measured arc")
        group = Group("pin", args=[output])
        group.attributes += [Attribute("direction", "output"), Attribute("function", text(logic.functions[output]))]
        held = record.get("outputs", {}).get(output)
        floats = logic.three_state(output)
        if floats:
            group.attributes.append(Attribute("three_state", text(floats)))
        if not logic.inputs or floats:
            if held is None:
                kind = "a three-state output" if floats else "a cell without inputs"
                raise LibertyError(f"{record['cell']}: output {output} of {kind} has no measured capacitance")
            group.attributes.append(Attribute("capacitance", figure(held * PF)))
        if own:
            group.attributes.append(Attribute("max_capacitance", figure(min(max(arc["loads"]) for arc in own) * PF)))
        for arc in own:
            rows, columns = arc["grid_slews"], arc["grid_loads"]
            slews = [arc["slews"][i] for i in rows]
            loads = [arc["loads"][j] for j in columns]
            template = f"delay_{len(slews)}x{len(loads)}"
            timing = Group("timing")
            timing.attributes += [Attribute("related_pin", text(arc["pin"])),
                                  Attribute("timing_sense", arc["sense"]),
                                  Attribute("timing_type", arc.get("timing_type", "combinational"))]
            for kind, sense, key in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
                                     ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition")):
                timing.groups.append(table(kind, template, slews, loads, pick(arc[sense][key], rows, columns), NS))
            group.groups.append(timing)
            if arc.get("timing_type") == "three_state_disable":
                continue
            power = Group("internal_power")
            power.attributes.append(Attribute("related_pin", text(arc["pin"])))
            for kind, sense in (("rise_power", "rise"), ("fall_power", "fall")):
                power.groups.append(table(kind, f"energy_{len(slews)}x{len(loads)}", slews, loads,
                                          pick(arc[sense]["energy"], rows, columns), PJ))
            group.groups.append(power)
        cell.groups.append(group)
    return cell


# LIBRARY
def library_group(corner, records, logics, areas, fillers=()):
    thresholds = records[0]["thresholds"]
    library = Group("library", args=[corner.library])
    library.attributes += [
        Attribute("comment", text(f"hlib at {corner.name}, characterised with ngspice on the netlists of signoff extract")),
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", text("1ns")),
        Attribute("voltage_unit", text("1V")),
        Attribute("current_unit", text("1uA")),
        Attribute("leakage_power_unit", text("1pW")),
        Attribute("pulling_resistance_unit", text("1kohm")),
        Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("input_threshold_pct_rise", figure(thresholds["input"] * 100)),
        Attribute("input_threshold_pct_fall", figure(thresholds["input"] * 100)),
        Attribute("output_threshold_pct_rise", figure(thresholds["output"] * 100)),
        Attribute("output_threshold_pct_fall", figure(thresholds["output"] * 100)),
        Attribute("slew_lower_threshold_pct_rise", figure(thresholds["lower"] * 100)),
        Attribute("slew_lower_threshold_pct_fall", figure(thresholds["lower"] * 100)),
        Attribute("slew_upper_threshold_pct_rise", figure(thresholds["upper"] * 100)),
        Attribute("slew_upper_threshold_pct_fall", figure(thresholds["upper"] * 100)),
        Attribute("slew_derate_from_library", figure(thresholds["derate"])),
        Attribute("nom_process", 1),
        Attribute("nom_temperature", figure(corner.temp)),
        Attribute("nom_voltage", figure(corner.vdd)),
        Attribute("default_operating_conditions", corner.library),
    ]
    conditions = Group("operating_conditions", args=[corner.library])
    conditions.attributes += [Attribute("process", 1), Attribute("temperature", figure(corner.temp)),
                              Attribute("voltage", figure(corner.vdd))]
    library.groups.append(conditions)

    sizes = sorted({(len(arc["grid_slews"]), len(arc["grid_loads"])) for record in records for arc in record["arcs"]})
    for rows, columns in sizes:
        delay = Group("lu_table_template", args=[f"delay_{rows}x{columns}"])
        delay.attributes += [Attribute("variable_1", "input_net_transition"),
                             Attribute("variable_2", "total_output_net_capacitance")]
        energy = Group("power_lut_template", args=[f"energy_{rows}x{columns}"])
        energy.attributes += [Attribute("variable_1", "input_transition_time"),
                              Attribute("variable_2", "total_output_net_capacitance")]
        library.groups += [delay, energy]

    for size in sorted({len(record["arcs"][0]["grid_slews"]) for record in records if record.get("quiet")}):
        passive = Group("power_lut_template", args=[f"passive_{size}"])
        passive.attributes.append(Attribute("variable_1", "input_transition_time"))
        library.groups.append(passive)

    for record in records:
        cell = record["cell"]
        library.groups.append(cell_group(record, logics[cell], areas[cell], cell in fillers))
    return library


def write(cells, corner, root=".", records="build/char", lefs="build/lef/{cell}.lef", out="build/lib", fillers=()):
    root = Path(root)
    found, logics, areas = [], {}, {}
    for cell in cells:
        record = read_record(root / records / corner.name / f"{cell}.json")
        if record["cell"] != cell or record["corner"]["name"] != corner.name:
            raise LibertyError(f"{cell} at {corner.name}: the record is of {record['cell']} at {record['corner']['name']}")
        if abs(record["corner"]["vdd"] - corner.vdd) > 1e-9 or abs(record["corner"]["temp"] - corner.temp) > 1e-9:
            raise LibertyError(f"{cell} at {corner.name}: the record was made at another supply or temperature")
        found.append(record)
        logics[cell] = function.read(cell, root)
        areas[cell] = area(cell, root / lefs.format(cell=cell))
    unknown = [cell for cell in fillers if cell not in cells]
    if unknown:
        raise LibertyError(f"filler {', '.join(unknown)} is not among the cells")
    group = library_group(corner, found, logics, areas, fillers)
    path = root / out / f"{corner.library}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"/* Generated by pulse_warden.views.liberty from {records}/{corner.name}/*.json, which "
             "pulse_warden.views.characterise made. */", str(group)]
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the hlib Liberty of every corner from the characteriser's records")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", default=".")
    parser.add_argument("--records", default="build/char")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--filler", action="append", default=[], help="a cell that is written as a filler")
    args = parser.parse_args(argv)
    try:
        for corner in spice.corners(Path(args.root) / spice.LIMITS):
            print(write(args.cells, corner, args.root, args.records, out=args.out, fillers=args.filler))
    except (LibertyError, spice.SpiceError, function.FunctionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
