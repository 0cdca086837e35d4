# ----------------------------------------------------------------------
# kitpower.py: kit internal power against Chelta's event energy
# ----------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells
from .cells import DescriptionError
from .kit import Kit, KitError
from .report import table

# The kit prints its Q power index to seven digits and its CLK power and
# timing indices to six (0.1224745 against 0.122474 ns), a gap of 4.1e-6 for
# the same grid point. Indices are matched within 1e-5 to absorb it, which
# still refuses any other grid.
INDEX_TOLERANCE = 1e-5

# Kit units the conversion assumes (energy in 1 V x 1 pF = 1 pJ)
KIT_UNITS = {
    "time_unit":    "1ns",
    "voltage_unit": "1V",
}
KIT_CAPACITANCE = (1.0, "pf")

SLEW_VARIABLE = "input_transition_time"
LOAD_VARIABLE = "total_output_net_capacitance"

EDGES = ("rise", "fall")


class KitPowerError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit tables
# ----------------------------------------------------------------------
@dataclass
class KitPower:
    cell: str
    output: str
    related: str
    slew: np.ndarray          # ns
    load: np.ndarray          # pF
    rise: np.ndarray          # pJ, [slew][load]
    fall: np.ndarray          # pJ, [slew][load]
    clock_slew: np.ndarray    # ns
    clock_rise: np.ndarray    # pJ


@dataclass
class WholeEvent:
    slew: np.ndarray          # ns
    load: np.ndarray          # pF
    rise: np.ndarray          # pJ, [slew][load]
    fall: np.ndarray          # pJ, [slew][load]
    clock: np.ndarray         # pJ, kit CLK rise_power at each Q slew
    vdd: float


def unquote(value):
    return str(value).strip().strip('"')


def attribute(group, name):
    found = [a.value for a in group.attributes if a.name == name]
    return found[0] if found else None


def vector(text, where):
    if isinstance(text, list):
        if len(text) != 1:
            raise KitPowerError(f"{where} is not a single vector")
        text = text[0]
    try:
        numbers = [float(part) for part in unquote(text).split(",")]
    except ValueError:
        raise KitPowerError(f"{where} holds a value that is not a number") from None
    if not all(math.isfinite(number) for number in numbers):
        raise KitPowerError(f"{where} holds a value that is not finite")
    return np.array(numbers)


def lookup_table(group, name, where, dimensions):
    """Index vectors and values of one power table, checked against their sizes."""
    tables = group.get_groups(name)
    if not tables:
        raise KitPowerError(f"{where} has no {name} table")
    if len(tables) > 1:
        raise KitPowerError(f"{where} has {len(tables)} {name} tables")
    found = tables[0]
    where = f"{where} {name}"
    indices = []
    for number in range(1, 3):
        key = f"index_{number}"
        text = attribute(found, key)
        if number <= dimensions and text is None:
            raise KitPowerError(f"{where} has no {key}")
        if number > dimensions and text is not None:
            raise KitPowerError(f"{where} has an {key}, which a {dimensions}-D table must not")
        if text is not None:
            indices.append(vector(text, f"{where} {key}"))
    listed = [a.value for a in found.attributes if a.name == "values"]
    if len(listed) != 1:
        raise KitPowerError(f"{where} has {len(listed)} values attributes, not one")
    rows = listed[0] if isinstance(listed[0], list) else [listed[0]]
    values = [vector(row, f"{where} values") for row in rows]
    template = unquote(found.args[0]) if found.args else ""

    if dimensions == 1:
        if len(values) != 1 or len(values[0]) != len(indices[0]):
            raise KitPowerError(f"{where} values do not match its index_1")
        return indices, values[0], template
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise KitPowerError(f"{where} values do not match its index_1 and index_2")
    return indices, np.array(values), template


def template_variables(library, name):
    templates = [g for g in library.get_groups("power_lut_template") if unquote(g.args[0]) == name]
    if not templates:
        raise KitPowerError(f"kit Liberty has no power_lut_template {name}")
    found = templates[0]
    return [unquote(attribute(found, key)) if attribute(found, key) is not None else None
            for key in ("variable_1", "variable_2")]


def power_group(pin, related, where):
    """The pin's one internal_power group without `when`, for the given related pin."""
    groups = [g for g in pin.get_groups("internal_power")
              if unquote(attribute(g, "related_pin") or "") == related]
    plain = [g for g in groups if attribute(g, "when") is None]
    if not groups:
        raise KitPowerError(f"{where} has no internal_power group")
    if not plain:
        raise KitPowerError(f"{where} has internal_power only with `when`")
    if len(plain) > 1:
        raise KitPowerError(f"{where} has {len(plain)} internal_power groups without `when`")
    return plain[0]


def check_units(library, path):
    for name, unit in KIT_UNITS.items():
        found = attribute(library, name)
        if found is None or unquote(found).lower() != unit.lower():
            raise KitPowerError(f"kit Liberty {path} {name} is {found}, not {unit}")
    found = attribute(library, "capacitive_load_unit")
    if (not isinstance(found, list) or len(found) != 2 or float(found[0]) != KIT_CAPACITANCE[0]
            or unquote(found[1]).lower() != KIT_CAPACITANCE[1]):
        raise KitPowerError(f"kit Liberty {path} capacitive_load_unit is {found}, not 1 pf")

    # Without the split model the Q tables would not hold 1/2 C_L Vdd^2 on
    # both edges, and the conversion below would be wrong.
    split = attribute(library, "switching_power_split_model")
    if split is None or unquote(split).lower() != "true":
        raise KitPowerError(f"kit Liberty {path} does not set switching_power_split_model true")


def read_kit_power(liberty_path, cell, output="Q", related="CLK"):
    """Q rise and fall power (pJ on slew ns by load pF) and the CLK rise power (pJ on slew ns)."""
    from liberty.parser import LibertyParser

    path = Path(liberty_path)
    if not path.exists():
        raise KitPowerError(f"kit Liberty {path} is missing")
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: unquote(name) == cell)
    try:
        library = parser.parse_liberty(path.read_text())
    except Exception as error:
        raise KitPowerError(f"kit Liberty {path} could not be parsed: {error}") from error
    check_units(library, path)

    found = [g for g in library.get_groups("cell") if unquote(g.args[0]) == cell]
    if not found:
        raise KitPowerError(f"kit Liberty {path} has no cell {cell}")
    pins = {unquote(pin.args[0]): pin for pin in found[0].get_groups("pin")}
    for name in (output, related):
        if name not in pins:
            raise KitPowerError(f"kit cell {cell} has no pin {name}")

    # Q tables
    where = f"kit cell {cell} pin {output} related {related}"
    group = power_group(pins[output], related, where)
    tables = {}
    for edge in EDGES:
        indices, values, template = lookup_table(group, f"{edge}_power", where, 2)
        if template_variables(library, template) != [SLEW_VARIABLE, LOAD_VARIABLE]:
            raise KitPowerError(f"{where} {edge}_power template {template} is not "
                                f"{SLEW_VARIABLE} by {LOAD_VARIABLE}")
        tables[edge] = indices, values
    (rise_slew, rise_load), rise = tables["rise"]
    (fall_slew, fall_load), fall = tables["fall"]
    if not (np.array_equal(rise_slew, fall_slew) and np.array_equal(rise_load, fall_load)):
        raise KitPowerError(f"{where} rise_power and fall_power have different indices")

    # CLK table
    where = f"kit cell {cell} pin {related}"
    group = power_group(pins[related], "", where)
    (clock_slew,), clock_rise, template = lookup_table(group, "rise_power", where, 1)
    if template_variables(library, template)[0] != SLEW_VARIABLE:
        raise KitPowerError(f"{where} rise_power template {template} is not {SLEW_VARIABLE}")

    return KitPower(cell, output, related, rise_slew, rise_load, rise, fall,
                    clock_slew, clock_rise)


# ----------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------
def half_swing_energy(load, vdd):
    """1/2 C_L Vdd^2, in pJ for a load in pF and Vdd in V."""
    return 0.5 * load * vdd**2


def matching(index, target):
    """Position of target in index within INDEX_TOLERANCE, or None."""
    hits = [k for k, value in enumerate(index)
            if math.isclose(value, target, rel_tol=INDEX_TOLERANCE)]
    if len(hits) > 1:
        raise KitPowerError(f"index {list(index)} holds {target:g} more than once")
    return hits[0] if hits else None


def convert(kit, vdd):
    """Whole-event internal energy (pJ) on the kit's Q grid."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise KitPowerError(f"supply {vdd!r} is not a positive voltage")
    clock = []
    for slew in kit.slew:
        position = matching(kit.clock_slew, slew)
        if position is None:
            raise KitPowerError(f"kit cell {kit.cell} {kit.related} rise_power index "
                                f"{', '.join(f'{s:.7g}' for s in kit.clock_slew)} ns "
                                f"has no {kit.output} slew {slew:.7g} ns")
        clock.append(kit.clock_rise[position])
    clock = np.array(clock)

    half = half_swing_energy(kit.load[np.newaxis, :], vdd)
    rise = kit.rise - half + clock[:, np.newaxis]
    fall = kit.fall + half + clock[:, np.newaxis]
    return WholeEvent(kit.slew.copy(), kit.load.copy(), rise, fall, clock, float(vdd))


# ----------------------------------------------------------------------
# Chelta's measurements
# ----------------------------------------------------------------------
def finite(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise KitPowerError(f"{where} has no {key}")
    item = mapping[key]
    if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
        raise KitPowerError(f"{where}: {key} is not a finite number")
    return float(item)


def job_number(path):
    return int(re.search(r"_s(\d+)$", path.parent.name).group(1))


def read_chelta_points(build, corner, cell, output="Q", related="CLK"):
    """Points of every slew job of one extracted arc."""
    folder = Path(build) / "run" / corner / "extracted" / cells.short_name(cell)
    job = f"arc_{related}_{output}_s"
    paths = [path for path in folder.glob(f"{job}*/result.json")
             if re.fullmatch(rf"{re.escape(job)}\d+", path.parent.name)]
    if not paths:
        raise KitPowerError(f"no result under {folder}/{job}N")

    points = []
    for path in sorted(paths, key=job_number):
        try:
            result = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise KitPowerError(f"{path} is garbled: {error}") from None
        if not isinstance(result, dict):
            raise KitPowerError(f"{path} is garbled: not an object")
        expected = {"cell": cell, "variant": "extracted", "related": related, "output": output}
        for key, wanted in expected.items():
            if result.get(key) != wanted:
                raise KitPowerError(f"{path}: {key} is {result.get(key)!r}, not {wanted!r}")
        listed = result.get("points")
        if not isinstance(listed, list) or not listed:
            raise KitPowerError(f"{path} holds no points")
        points += listed
    return points


def check_point(point, where):
    slew = finite(point, "slew", where)
    load = finite(point, "load", where)
    energies = {edge: finite(point.get(edge) if isinstance(point, dict) else None,
                             "internal", f"{where} {edge}") for edge in EDGES}
    return slew, load, energies


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
def summary(records):
    errors = np.array([record["error"] for record in records])
    magnitude = np.abs(errors)
    worst = int(np.argmax(magnitude))
    return {"count": len(records), "median": float(np.median(errors)),
            "median_abs": float(np.median(magnitude)), "worst_abs": float(magnitude[worst]),
            "worst": records[worst]}


def compare(chelta_points, converted, vdd):
    """Signed error and difference per point and class, with medians and the worst point."""
    if not math.isclose(converted.vdd, vdd, rel_tol=1e-9):
        raise KitPowerError(f"kit values were converted at {converted.vdd:g} V, not {vdd:g} V")
    if not isinstance(chelta_points, list) or not chelta_points:
        raise KitPowerError("no Chelta points to compare")

    # Pair each point with one grid entry
    measured = {}
    for number, point in enumerate(chelta_points):
        slew, load, energies = check_point(point, f"Chelta point {number}")
        row = matching(converted.slew, 1e9 * slew)
        column = matching(converted.load, 1e12 * load)
        if row is None or column is None:
            raise KitPowerError(f"Chelta point at {1e9 * slew:g} ns, {1e12 * load:g} pF "
                                "is not on the kit grid")
        if (row, column) in measured:
            raise KitPowerError(f"Chelta holds the point at {1e9 * slew:g} ns, "
                                f"{1e12 * load:g} pF more than once")
        measured[row, column] = energies
    absent = [(row, column) for row in range(len(converted.slew))
              for column in range(len(converted.load)) if (row, column) not in measured]
    if absent:
        row, column = absent[0]
        raise KitPowerError(f"kit point at {converted.slew[row]:g} ns, "
                            f"{converted.load[column]:g} pF has no Chelta value "
                            f"({len(absent)} kit points in all)")

    # Errors per class
    result = {}
    for edge in EDGES:
        kit_values = getattr(converted, edge)
        records = []
        for (row, column), energies in sorted(measured.items()):
            kit = 1e3 * kit_values[row, column]
            own = 1e15 * energies[edge]
            if kit == 0:
                raise KitPowerError(f"converted kit {edge} at {converted.slew[row]:g} ns, "
                                    f"{converted.load[column]:g} pF is zero")
            records.append({"slew": float(converted.slew[row]),
                            "load": float(converted.load[column]),
                            "chelta": own, "kit": kit, "difference": own - kit,
                            "error": (own - kit) / abs(kit)})
        result[edge] = {"points": records, **summary(records)}
    return result


# ----------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------
def percent(fraction):
    return f"{100 * fraction:+.2f}"


def at(record):
    return f"{record['slew']:.7g} ns, {1e3 * record['load']:.7g} fF"


def section(comparison, cell, corner, vdd, liberty, build, command):
    short = cells.short_name(cell)
    lines = [f"<!-- Generated by `{command}`. Do not edit; run the command again instead. -->",
             f"## Kit internal power of {short} ({corner})", "",
             f"Chelta's rise_power and fall_power of Q (related pin CLK) are the internal energy "
             "of the whole CLK event that moves Q. The kit's tables split the energy otherwise, "
             "so each kit value is converted before it is compared. The Q rise_power has "
             "1/2 C_L Vdd^2 subtracted and the Q fall_power has it added, and the kit's CLK "
             f"rise_power at the same clock slew is added to both (Vdd = {vdd:g} V, C_L from the "
             f"kit's load index). The kit values come from {liberty} and Chelta's from "
             f"{build}/run/{corner}/extracted/{short}/arc_CLK_Q_sN/result.json. The signed error "
             "is (Chelta - kit) / |kit|.", ""]

    lines += ["The errors of each class over the whole grid are summarised below.", ""]
    rows = []
    for edge in EDGES:
        stats = comparison[edge]
        rows.append([edge, stats["count"], percent(stats["median"]),
                     f"{100 * stats['median_abs']:.2f}", f"{100 * stats['worst_abs']:.2f}",
                     at(stats["worst"])])
    header = ["Class", "Points", "Median signed (%)", "Median absolute (%)",
              "Worst absolute (%)", "Worst point"]
    lines += [table(header, rows, right=(1, 2, 3, 4)), ""]

    lines += ["Every point of the grid is listed below, with energies in fJ and the "
              "difference taken as Chelta less kit.", ""]
    rows = []
    for rise, fall in zip(comparison["rise"]["points"], comparison["fall"]["points"]):
        rows.append([f"{rise['slew']:.7g}", f"{1e3 * rise['load']:.7g}"]
                    + [text for record in (rise, fall)
                       for text in (f"{record['chelta']:.3f}", f"{record['kit']:.3f}",
                                    f"{record['difference']:+.3f}", percent(record["error"]))])
    header = ["Slew (ns)", "Load (fF)",
              "Rise Chelta", "Rise kit", "Rise difference", "Rise error (%)",
              "Fall Chelta", "Fall kit", "Fall difference", "Fall error (%)"]
    lines += [table(header, rows, right=tuple(range(10))), ""]
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def command_line(args):
    words = ["python -m chelta.kitpower", "--corner", args.corner, "--cell", args.cell,
             "--build", str(args.build), "--out", str(args.out)]
    if args.liberty:
        words += ["--liberty", str(args.liberty)]
    return " ".join(words)


def run(args):
    description = cells.load()
    if "kit" not in description:
        raise KitPowerError("cell description names no kit")
    kit = Kit(description["kit"])
    cell = kit.full_name(args.cell)
    vdd = kit.corner(args.corner).vdd
    liberty = Path(args.liberty) if args.liberty else kit.liberty(args.corner)

    points = read_chelta_points(args.build, args.corner, cell)
    converted = convert(read_kit_power(liberty, cell), vdd)
    comparison = compare(points, converted, vdd)
    summary = {"command": command_line(args), "cell": cell, "corner": args.corner,
               "classes": {edge: {key: comparison[edge][key] for key in
                                  ("count", "median", "median_abs", "worst_abs", "worst")}
                           for edge in EDGES}}
    return (section(comparison, cell, args.corner, vdd, liberty, args.build,
                    command_line(args)), summary)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m chelta.kitpower",
        description="Compare Chelta's CLK to Q internal energy with the kit's converted tables.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder")
    parser.add_argument("--out", type=Path, required=True, help="Markdown file to write")
    parser.add_argument("--liberty", type=Path, help="kit Liberty (default: the corner's)")
    args = parser.parse_args(argv)

    try:
        text, summary = run(args)
    except (KitPowerError, KitError, DescriptionError) as error:
        print(f"kitpower: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"kitpower: {type(error).__name__}: {' '.join(str(error).split())}",
              file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    args.out.with_suffix(".json").write_text(json.dumps(summary, indent=1))
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
