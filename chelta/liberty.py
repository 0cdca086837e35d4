# ----------------------------------------------------------------------
# liberty.py: Liberty writer and library merge
# ----------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from .cells import constraint_item, unit_scale


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------
def scales(header):
    """SI value of one Liberty unit of time, capacitance, energy and power."""
    cap_number, cap_unit = header["capacitive_load_unit"]
    capacitance = cap_number * unit_scale("1" + cap_unit)
    voltage = unit_scale(header["voltage_unit"])
    return {
        "time": unit_scale(header["time_unit"]),
        "capacitance": capacitance,
        "energy": voltage * voltage * capacitance,
        "leakage": unit_scale(header["leakage_power_unit"]),
    }


def number(value):
    if not np.isfinite(value):
        raise LibertyError(f"refusing to write {value}")
    return f"{value:.7g}"


def vector(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


# ----------------------------------------------------------------------
# Text building
# ----------------------------------------------------------------------
class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value, quote=False):
        if isinstance(value, str) and quote:
            value = f'"{value}"'
        elif isinstance(value, bool):
            value = "true" if value else "false"
        elif isinstance(value, (int, float)):
            value = number(value)
        self.line(f"{name} : {value};")

    def open(self, name, *args):
        arguments = ", ".join(f'"{a}"' for a in args)
        self.line(f"{name} ({arguments}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template, index_1, index_2, values):
        self.open(name, template)
        self.line(f"index_1 ({vector(index_1)});")
        if index_2 is not None:
            self.line(f"index_2 ({vector(index_2)});")
            rows = [vector(row) for row in values]
            self.line("values ( \\")
            for k, row in enumerate(rows):
                self.line("  " + row + (", \\" if k < len(rows) - 1 else ");"))
        else:
            self.line(f"values ({vector(values)});")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


# ----------------------------------------------------------------------
# Library header
# ----------------------------------------------------------------------
THRESHOLDS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
]

SUPPLIES = {"VPWR": "primary_power", "VGND": "primary_ground",
            "VPB": "nwell", "VNB": "pwell"}


def library_name(library, condition):
    return f"chelta_{library}__{condition}"


def header(writer, name, kit_header, templates):
    writer.open("library", name)
    writer.line('technology ("cmos");')
    for key in ("delay_model", "time_unit", "voltage_unit", "current_unit",
                "leakage_power_unit", "pulling_resistance_unit"):
        writer.attribute(key, kit_header[key], quote=key != "delay_model")
    cap_number, cap_unit = kit_header["capacitive_load_unit"]
    writer.line(f'capacitive_load_unit ({number(cap_number)}, "{cap_unit}");')
    for key in THRESHOLDS + ["nom_process", "nom_temperature", "nom_voltage"]:
        writer.attribute(key, kit_header[key])

    condition = kit_header["default_operating_conditions"]
    values = kit_header["operating_conditions"][condition]
    writer.open("operating_conditions", condition)
    for key in ("process", "voltage", "temperature"):
        writer.attribute(key, values[key])
    writer.close()
    writer.attribute("default_operating_conditions", condition, quote=True)
    for supply in SUPPLIES:
        writer.line(f'voltage_map ("{supply}", {number(kit_header["voltage_map"][supply])});')

    for template, (kind, variables, index_1, index_2) in templates.items():
        writer.open(kind, template)
        writer.attribute("variable_1", variables[0])
        if index_2 is not None:
            writer.attribute("variable_2", variables[1])
        writer.line(f"index_1 ({vector(index_1)});")
        if index_2 is not None:
            writer.line(f"index_2 ({vector(index_2)});")
        writer.close()


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------
def arc_tables(points, slews, loads, scale, edges=("rise", "fall")):
    """Delay, slew and energy tables of one arc's edges from its measured points."""
    grid = {}
    for point in points:
        grid[(round(point["slew"], 18), round(point["load"], 21))] = point
    tables = {}
    names = {"cell_rise": ("rise", "delay", "time"),
             "cell_fall": ("fall", "delay", "time"),
             "rise_transition": ("rise", "transition", "time"),
             "fall_transition": ("fall", "transition", "time"),
             "rise_power": ("rise", "internal", "energy"),
             "fall_power": ("fall", "internal", "energy")}
    for table, (edge, figure, unit) in names.items():
        if edge not in edges:
            continue
        values = np.empty((len(slews), len(loads)))
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                key = (round(slew, 18), round(load, 21))
                if key not in grid or edge not in grid[key]:
                    raise LibertyError(f"no {edge} measurement at slew {slew:.4g} s, "
                                       f"load {load:.4g} F")
                values[i, j] = grid[key][edge][figure] / scale[unit]
        tables[table] = values
    return tables


def hidden_groups(hidden, pin, scale):
    """1-D energy tables of a pin's still events, by when and edge."""
    groups = {}
    for (name, edge), points in hidden.items():
        if name != pin:
            continue
        by_when = {}
        for point in points:
            by_when.setdefault(point["when"], []).append(point)
        for when, rows in by_when.items():
            rows = sorted(rows, key=lambda row: row["slew"])
            index = [row["slew"] / scale["time"] for row in rows]
            values = [row["energy"] / scale["energy"] for row in rows]
            groups.setdefault(when, {})[edge] = (index, values)
    return dict(sorted(groups.items()))


def constraint_tables(cell, measured, scale, excluded=()):
    """Each constrained pin's timing groups: [(constraint, {edge: (index_1, index_2, values)})].

    Values are in the library's time unit. A pulse width has no index_2. An
    edge listed in excluded is left out, and a group with no edge left is
    not written.
    """
    groups = {}
    for constraint in cell.get("constraint", []):
        tables = {}
        for edge in ("rise", "fall"):
            if edge not in constraint or constraint_item(cell, constraint, edge) in excluded:
                continue
            key = (constraint["pin"], constraint["related"], constraint["timing_type"], edge)
            if key not in measured:
                raise LibertyError(f"{cell['name']}: no measurement of {constraint['pin']} "
                                   f"{constraint['timing_type']} {edge}")
            points = measured[key]
            related = sorted({round(p["related_slew"], 18) for p in points})
            pulse = constraint["timing_type"] == "min_pulse_width"
            constrained = None if pulse else sorted({round(p["constrained_slew"], 18)
                                                     for p in points})
            grid = {(round(p["related_slew"], 18),
                     None if pulse else round(p["constrained_slew"], 18)): p["value"]
                    for p in points}
            index_1 = [r / scale["time"] for r in related]
            if pulse:
                values = [grid[r, None] / scale["time"] for r in related]
                tables[edge] = (index_1, None, values)
                continue
            if len(grid) != len(related) * len(constrained):
                raise LibertyError(f"{cell['name']}: {constraint['pin']} "
                                   f"{constraint['timing_type']} {edge} is not a full grid")
            values = [[grid[r, c] / scale["time"] for c in constrained] for r in related]
            tables[edge] = (index_1, [c / scale["time"] for c in constrained], values)
        if tables:
            groups.setdefault(constraint["pin"], []).append((constraint, tables))
    return groups


def hidden_index(hidden, scale):
    """The one input-transition index that every hidden table shares."""
    indices = {tuple(sorted({round(p["slew"] / scale["time"], 12) for p in points}))
               for points in hidden.values()}
    if len(indices) > 1:
        raise LibertyError("hidden-power tables of one cell have different indices")
    return list(next(iter(indices))) if indices else None


def constraint_timing(writer, constraint, tables, templates):
    """One timing group of a constraint, with its rise and fall tables."""
    writer.open("timing")
    writer.attribute("related_pin", constraint["related"], quote=True)
    writer.attribute("timing_type", constraint["timing_type"])
    for edge in ("rise", "fall"):
        if edge not in tables:
            continue
        index_1, index_2, values = tables[edge]
        template = templates["pulse"] if index_2 is None else templates["constraint"]
        writer.table(f"{edge}_constraint", template, index_1, index_2, values)
    writer.close()


def constraint_templates(cell, groups, templates):
    """Names of a cell's constraint templates, added to templates with a first table's index.

    Every table carries its own index, so the template's is only a default.
    """
    short = cell["name"].split("__", 1)[-1]
    names = {"constraint": f"chelta_constraint_{short}", "pulse": f"chelta_pulse_{short}"}
    written = [tables for entries in groups.values() for _, edges in entries
               for tables in edges.values()]
    two = [t for t in written if t[1] is not None]
    one = [t for t in written if t[1] is None]
    if two:
        templates[names["constraint"]] = ("lu_table_template",
                                          ("related_pin_transition", "constrained_pin_transition"),
                                          two[0][0], two[0][1])
    if one:
        templates[names["pulse"]] = ("lu_table_template", ("related_pin_transition",),
                                     one[0][0], None)
    return names


def cell_text(writer, cell, area, results, slews, loads, scale, templates, excluded=()):
    """One cell group. results holds the arc, leakage and capacitance data.

    excluded names the arcs whose energy missed its gate, as
    CELL/RELATED-OUTPUT/energy. Their internal_power is left out.
    """
    writer.open("cell", cell["name"])
    writer.attribute("area", area)
    writer.attribute("cell_footprint", cell["footprint"], quote=True)

    for supply, kind in SUPPLIES.items():
        writer.open("pg_pin", supply)
        writer.attribute("pg_type", kind)
        writer.attribute("voltage_name", supply, quote=True)
        writer.close()

    states = results["leakage"]["states"]
    if not states:
        raise LibertyError(f"{cell['name']}: no leakage state measured")
    powers = [s["power"] / scale["leakage"] for s in states]
    for state, power in zip(states, powers):
        writer.open("leakage_power")
        writer.attribute("when", state["when"], quote=True)
        writer.attribute("value", power)
        writer.attribute("related_pg_pin", "VPWR", quote=True)
        writer.close()
    writer.attribute("cell_leakage_power", float(np.mean(powers)))

    storage = {"ff": ("clear", "preset", "clocked_on", "next_state"),
               "latch": ("clear", "preset", "enable", "data_in")}
    for kind, keys in storage.items():
        if kind not in cell:
            continue
        writer.open(kind, *cell[kind]["state"])
        for key in keys:
            if key in cell[kind]:
                writer.attribute(key, cell[kind][key], quote=True)
        writer.close()
    if "statetable" in cell:
        table = cell["statetable"]
        writer.attribute("clock_gating_integrated_cell", cell["clock_gating"], quote=True)
        writer.open("statetable", table["inputs"], table["state"])
        writer.attribute("table", table["table"], quote=True)
        writer.close()
        writer.open("pin", table["state"])
        writer.attribute("direction", "internal")
        writer.attribute("internal_node", table["state"], quote=True)
        writer.close()

    capacitances = results["capacitance"]["pins"]
    constraint_groups = constraint_tables(cell, results.get("constraints", {}), scale, excluded)
    for pin in cell["inputs"]:
        if pin not in capacitances:
            raise LibertyError(f"{cell['name']}: no capacitance measured for {pin}")
        rise = capacitances[pin]["rise"] / scale["capacitance"]
        fall = capacitances[pin]["fall"] / scale["capacitance"]
        writer.open("pin", pin)
        writer.attribute("direction", "input")
        if pin == cell.get("clock"):
            writer.attribute("clock", True)
        for attribute in cell.get("pin_attributes", {}).get(pin, []):
            writer.attribute(attribute, True)
        writer.attribute("capacitance", max(rise, fall))
        writer.attribute("rise_capacitance", rise)
        writer.attribute("fall_capacitance", fall)
        writer.attribute("max_transition", slews[-1] / scale["time"])
        writer.attribute("related_power_pin", "VPWR", quote=True)
        writer.attribute("related_ground_pin", "VGND", quote=True)
        for constraint, tables in constraint_groups.get(pin, []):
            constraint_timing(writer, constraint, tables, templates)
        for when, tables in hidden_groups(results.get("hidden", {}), pin, scale).items():
            writer.open("internal_power")
            writer.attribute("when", when, quote=True)
            writer.attribute("related_pg_pin", "VPWR", quote=True)
            for edge in ("rise", "fall"):
                if edge in tables:
                    index, values = tables[edge]
                    writer.table(f"{edge}_power", templates["hidden"], index, None, values)
            writer.close()
        writer.close()

    for pin, function in cell["outputs"].items():
        writer.open("pin", pin)
        writer.attribute("direction", "output")
        writer.attribute(cell.get("output_function", "function"), function, quote=True)
        for attribute in cell.get("pin_attributes", {}).get(pin, []):
            writer.attribute(attribute, True)
        writer.attribute("max_capacitance", loads[-1] / scale["capacitance"])
        writer.attribute("related_power_pin", "VPWR", quote=True)
        writer.attribute("related_ground_pin", "VGND", quote=True)
        for arc in cell["arc"]:
            if arc["output"] != pin:
                continue
            edges = tuple(arc.get("edges", ("rise", "fall")))
            tables = arc_tables(results["arcs"][arc["related"], pin], slews, loads, scale,
                                edges)
            index_1 = [s / scale["time"] for s in slews]
            index_2 = [c / scale["capacitance"] for c in loads]
            writer.open("timing")
            writer.attribute("related_pin", arc["related"], quote=True)
            writer.attribute("timing_type", arc["timing_type"])
            writer.attribute("timing_sense", arc["timing_sense"])
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if name in tables:
                    writer.table(name, templates["delay"], index_1, index_2, tables[name])
            writer.close()
            if f"{cell['name']}/{arc['related']}-{pin}/energy" in excluded:
                continue
            writer.open("internal_power")
            writer.attribute("related_pin", arc["related"], quote=True)
            writer.attribute("related_pg_pin", "VPWR", quote=True)
            for name in ("rise_power", "fall_power"):
                if name in tables:
                    writer.table(name, templates["power"], index_1, index_2, tables[name])
            writer.close()
        writer.close()
    writer.close()


def write_cell_library(path, command, kit_header, library, cell, area, results, slews, loads,
                       excluded=()):
    scale = scales(kit_header)
    # Cells of a merged library have grids of their own, so the templates
    # carry the cell's name
    short = cell["name"].split("__", 1)[-1]
    delay_template = f"chelta_delay_{short}"
    power_template = f"chelta_energy_{short}"
    hidden_template = f"chelta_hidden_{short}"
    index_1 = [s / scale["time"] for s in slews]
    index_2 = [c / scale["capacitance"] for c in loads]
    templates = {
        delay_template: ("lu_table_template",
                         ("input_net_transition", "total_output_net_capacitance"),
                         index_1, index_2),
        power_template: ("power_lut_template",
                         ("input_transition_time", "total_output_net_capacitance"),
                         index_1, index_2),
    }
    hidden = hidden_index(results.get("hidden", {}), scale)
    if hidden:
        templates[hidden_template] = ("power_lut_template", ("input_transition_time",),
                                      hidden, None)

    names = constraint_templates(
        cell, constraint_tables(cell, results.get("constraints", {}), scale, excluded),
        templates)
    writer = Writer()
    writer.line(f"/* Generated by `{command}` from Chelta's own ngspice runs. Do not edit. */")
    name = library_name(library, kit_header["default_operating_conditions"])
    header(writer, name, kit_header, templates)
    cell_text(writer, cell, area, results, slews, loads, scale,
              dict(names, delay=delay_template, power=power_template, hidden=hidden_template),
              excluded)
    writer.close()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(writer.text())
    return path


def write_constraint_library(path, command, kit_header, library, cell, measured, excluded=()):
    """A library of one cell that holds the given constraint groups and nothing else.

    It serves the constraint gate where a planted fault builds a few tables
    alone, without the delay, energy, leakage and capacitance jobs.
    """
    scale = scales(kit_header)
    groups = constraint_tables(cell, measured, scale, excluded)
    if not groups:
        raise LibertyError(f"{cell['name']}: no constraint table to write")
    templates = {}
    names = constraint_templates(cell, groups, templates)
    writer = Writer()
    writer.line(f"/* Generated by `{command}` from Chelta's own ngspice runs. Constraint "
                "tables only, for the constraint gate. Do not edit. */")
    header(writer, library_name(library, kit_header["default_operating_conditions"]),
           kit_header, templates)
    writer.open("cell", cell["name"])
    for pin, entries in groups.items():
        writer.open("pin", pin)
        writer.attribute("direction", "input")
        for constraint, tables in entries:
            constraint_timing(writer, constraint, tables, names)
        writer.close()
    writer.close()
    writer.close()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(writer.text())
    return path


# ----------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------
def split_library(text, source):
    """Header lines, cell groups and closing brace of a library written here."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(r"^  cell \(", line)]
    if not starts or lines[-1] != "}":
        raise LibertyError(f"{source} is not a library written by Chelta")
    head = lines[1:starts[0]]
    body = lines[starts[0]:-1]
    return head, body


def merge(paths, output, command):
    """One library from per-cell files whose headers must agree, templates aside."""
    if not paths:
        raise LibertyError("no cell libraries to merge")
    heads, bodies, templates = None, [], []
    for path in sorted(paths):
        head, body = split_library(Path(path).read_text(), path)
        plain, own = _templates(head)
        if heads is None:
            heads = plain
        elif plain != heads:
            raise LibertyError(f"{path} has another header than the first library")
        for block in own:
            if block not in templates:
                templates.append(block)
        bodies.append(body)
    lines = [f"/* Generated by `{command}` from Chelta's per-cell libraries. Do not edit. */"]
    lines += heads
    for block in templates:
        lines += block
    for body in bodies:
        lines += body
    lines.append("}")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")


def _templates(head):
    plain, blocks, block = [], [], None
    for line in head:
        if re.match(r"^  (lu_table_template|power_lut_template) \(", line):
            block = [line]
            continue
        if block is not None:
            block.append(line)
            if line == "  }":
                blocks.append(block)
                block = None
            continue
        plain.append(line)
    return plain, blocks
