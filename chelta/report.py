# ----------------------------------------------------------------------
# report.py: Markdown datasheet of one corner's figures
# ----------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells
from .cells import DescriptionError
from .kit import Kit, KitError, read_cache

ROOT = Path(__file__).resolve().parent.parent

# Sign-off configurations and the specification's median bounds (%)
VARIANTS = {
    "extracted": {"config": "chelta",       "bound": 10.0},
    "plain":     {"config": "chelta-plain", "bound": 25.0},
}

# Pooled median against signoff's own figure, in percentage points
MEDIAN_TOLERANCE = 0.01

# Kit comparison classes
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CLASSES = {
    "delay":           ("cell_rise", "cell_fall"),
    "slew":            ("rise_transition", "fall_transition"),
    "cell_rise":       ("cell_rise",),
    "cell_fall":       ("cell_fall",),
    "rise_transition": ("rise_transition",),
    "fall_transition": ("fall_transition",),
}
REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]

# Histogram
BIN_WIDTH = 2.5       # % of signed error
BAR_WIDTH = 12        # characters for the fullest bin

# Energy example
ENERGY_CELL    = "dfxtp_1"
ENERGY_RELATED = "CLK"
ENERGY_OUTPUT  = "Q"

# Inverter hand check limits
SLOPE_LIMIT       = 0.01       # rising supply energy slope over Vdd^2, from 1
CHARGE_LIMIT      = 0.001      # load charge over C_L Vdd, from 1
FALL_GROWTH_STEP  = 100e-15    # F
FALL_GROWTH_LIMIT = 0.5e-15    # J per FALL_GROWTH_STEP

TIMING_COLUMNS = ["run", "cores", "command", "seconds"]


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------
def read_json(path, what):
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{what} {path} is garbled: {error}") from None


def read_csv(path, columns, what):
    """Rows of a CSV file as (line number, dict), with exactly the given header."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{what} {path} is missing")
    try:
        with open(path, newline="") as stream:
            reader = csv.reader(stream)
            rows = [(reader.line_num, row) for row in reader]
    except (csv.Error, UnicodeDecodeError) as error:
        raise ReportError(f"{what} {path} is garbled: {error}") from None
    if not rows or rows[0][1] != columns:
        raise ReportError(f"{what} {path} does not start with the header {','.join(columns)}")
    parsed = []
    for line, row in rows[1:]:
        if not row:
            continue
        if len(row) != len(columns):
            raise ReportError(f"{what} {path} line {line} has {len(row)} fields, "
                              f"not {len(columns)}")
        parsed.append((line, dict(zip(columns, row))))
    if not parsed:
        raise ReportError(f"{what} {path} holds no rows")
    return parsed


def number(text, where):
    try:
        result = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(result):
        raise ReportError(f"{where}: '{text}' is not finite")
    return result


def field(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ReportError(f"{where} has no {key}")
    return mapping[key]


def value(mapping, key, where):
    item = field(mapping, key, where)
    if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
        raise ReportError(f"{where}: {key} is not a finite number")
    return float(item)


# ----------------------------------------------------------------------
# Sign-off report
# ----------------------------------------------------------------------
def read_signoff(path):
    report = read_json(path, "sign-off report")
    for key in ("version", "name", "verdict", "figures", "checks"):
        field(report, key, f"sign-off report {path}")
    if not isinstance(report["checks"], dict) or not isinstance(report["figures"], dict):
        raise ReportError(f"sign-off report {path} has malformed checks or figures")
    for name, check in report["checks"].items():
        field(check, "status", f"sign-off report {path} check {name}")
    return report


def signoff_figure(report, corner, variant):
    key = f"kit_median_error_{corner}_{variant}_pct"
    where = f"sign-off report of {report['name']}"
    return value(report["figures"], key, where)


# ----------------------------------------------------------------------
# Kit comparison
# ----------------------------------------------------------------------
@dataclass
class Entry:
    cell: str
    arc: str
    table: str
    index: tuple
    own: float
    kit: float

    @property
    def error(self):
        return (self.own - self.kit) / self.kit


def read_reference(path):
    entries = []
    for line, row in read_csv(path, REFERENCE_COLUMNS, "kit comparison"):
        where = f"{path} line {line}"
        if row["table"] not in TABLES:
            raise ReportError(f"{where}: unknown table '{row['table']}'")
        try:
            index = tuple(int(part) for part in row["index"].split())
        except ValueError:
            raise ReportError(f"{where}: index '{row['index']}' is not integers") from None
        if not index:
            raise ReportError(f"{where}: index is empty")
        kit = number(row["kit_ps"], where)
        if kit == 0:
            raise ReportError(f"{where}: kit value is zero")
        entries.append(Entry(row["cell"], row["arc"], row["table"], index,
                             number(row["own_ps"], where), kit))
    return entries


def errors_of(entries, tables=TABLES):
    return np.array([entry.error for entry in entries if entry.table in tables])


def statistics(errors):
    """Count, median signed, median absolute and worst absolute error with its position."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ReportError("no entries to take a median of")
    magnitude = np.abs(errors)
    worst = int(np.argmax(magnitude))
    return {"count": int(errors.size), "median": float(np.median(errors)),
            "median_abs": float(np.median(magnitude)), "worst_abs": float(magnitude[worst]),
            "worst_at": worst}


def pooled_median(entries):
    return float(np.median(np.abs(errors_of(entries))))


def check_pooled(entries, figure, run):
    """Refuse a pooled median (%) that differs from signoff's figure by more than the tolerance."""
    pooled = 100 * pooled_median(entries)
    if abs(pooled - figure) > MEDIAN_TOLERANCE:
        raise ReportError(f"pooled median {pooled:.4f} % differs from {figure:.4f} % of {run} "
                          f"by more than {MEDIAN_TOLERANCE} percentage points")
    return pooled


def bin_of(error):
    """Histogram bin of a signed error (fraction), counted from 0 in steps of BIN_WIDTH %."""
    # Round before the floor, because an error on an edge can compute just
    # below it (0.1025 against 0.1 gives 2.4999999999999883 %) and must land
    # in the bin above.
    return math.floor(round(100 * error / BIN_WIDTH, 9))


def histogram(errors):
    return Counter(bin_of(error) for error in errors)


# ----------------------------------------------------------------------
# Chelta's measurements
# ----------------------------------------------------------------------
def read_result(path, cell, variant):
    """One job's result.json, refused when it belongs to another cell or netlist."""
    result = read_json(path, "measurement")
    if (field(result, "cell", str(path)) != cell["name"]
            or field(result, "variant", str(path)) != variant):
        raise ReportError(f"{path} belongs to another cell or netlist")
    return result


def arc_results(build, corner, cell, arc):
    """Points of every slew job of one extracted arc as a [slew][load] grid."""
    try:
        slews, loads = cells.arc_axes(read_cache(corner, build), cell, arc)
    except (KitError, KeyError) as error:
        raise ReportError(f"grid of {cell['name']} is unknown: {error}") from None
    if not slews or not loads:
        raise ReportError(f"grid of {cell['name']} is empty")

    folder = Path(build) / "run" / corner / "extracted" / cells.short_name(cell["name"])
    grid = []
    for row, slew in enumerate(slews):
        path = folder / f"arc_{arc['related']}_{arc['output']}_s{row}" / "result.json"
        points = field(read_result(path, cell, "extracted"), "points", str(path))
        if not isinstance(points, list) or len(points) != len(loads):
            raise ReportError(f"{path} does not hold {len(loads)} points")
        for point, load in zip(points, loads):
            if not (math.isclose(value(point, "slew", str(path)), slew, rel_tol=1e-6)
                    and math.isclose(value(point, "load", str(path)), load, rel_tol=1e-6)):
                raise ReportError(f"{path} holds a point off the grid of {cell['name']}")
            for edge in arc.get("edges", ("rise", "fall")):
                for key in ("supply_charge", "stored", "dissipated", "internal"):
                    value(field(point, edge, str(path)), key, f"{path} {edge}")
        grid.append(points)
    return grid


def energy_rows(grid, vdd):
    """Thesis split at the first, middle and last grid point, both edges, in J."""
    rows = []
    last = len(grid) - 1, len(grid[0]) - 1
    picks = sorted({(0, 0), (last[0] // 2, last[1] // 2), last})
    for row, column in picks:
        point = grid[row][column]
        for edge in ("rise", "fall"):
            measured = point[edge]
            rows.append({"row": row, "slew": point["slew"], "load": point["load"], "edge": edge,
                         "supply": vdd * measured["supply_charge"],
                         "stored": measured["stored"], "dissipated": measured["dissipated"],
                         "internal": measured["internal"]})
    return rows


def optional_json(path, what):
    return read_json(path, what) if Path(path).exists() else None


def leakage_states(result, path):
    listed = field(result, "states", str(path))
    if not isinstance(listed, list):
        raise ReportError(f"{path}: states is not a list")
    states = {}
    for state in listed:
        states[field(state, "when", str(path))] = value(state, "power", str(path))
    if not states:
        raise ReportError(f"{path} holds no states")
    return states


def pin_capacitances(result, path):
    pins = field(result, "pins", str(path))
    if not isinstance(pins, dict) or not pins:
        raise ReportError(f"{path} holds no pins")
    return {(pin, edge): value(entry, edge, f"{path} pin {pin}")
            for pin, entry in pins.items() for edge in ("rise", "fall")}


# ----------------------------------------------------------------------
# Inverter hand check
# ----------------------------------------------------------------------
def slope(x, y):
    """Least-squares slope of y against x."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or np.ptp(x) == 0:
        raise ReportError("a slope needs at least two distinct loads")
    return float(np.polyfit(x, y, 1)[0])


def read_inverter(result, path):
    where = str(path)
    if field(result, "kind", where) != "inverter_energy":
        raise ReportError(f"{path} is not an inverter_energy result")
    vdd = value(result, "vdd", where)
    points = field(result, "points", where)
    if vdd <= 0 or not isinstance(points, list) or len(points) < 2:
        raise ReportError(f"{path} needs a positive vdd and at least two points")
    keys = ("load", "rise_supply_energy", "rise_load_charge", "fall_supply_energy",
            "fall_load_charge")
    columns = {key: np.array([value(point, key, where) for point in points]) for key in keys}
    if np.any(columns["load"] <= 0):
        raise ReportError(f"{path} holds a load that is not positive")
    return vdd, columns


def inverter_check(vdd, columns):
    loads = columns["load"]
    ratio = slope(loads, columns["rise_supply_energy"]) / vdd**2
    growth = slope(loads, columns["fall_supply_energy"]) * FALL_GROWTH_STEP
    rise_charge = columns["rise_load_charge"] / (loads * vdd)
    fall_charge = -columns["fall_load_charge"] / (loads * vdd)
    return {"ratio": ratio, "ratio_pass": abs(ratio - 1) <= SLOPE_LIMIT,
            "growth": growth, "growth_pass": abs(growth) <= FALL_GROWTH_LIMIT,
            "rise_charge": rise_charge, "fall_charge": fall_charge,
            "rise_charge_pass": np.abs(rise_charge - 1) <= CHARGE_LIMIT}


# ----------------------------------------------------------------------
# Timings
# ----------------------------------------------------------------------
def read_timings(path):
    rows = []
    for line, row in read_csv(path, TIMING_COLUMNS, "timing table"):
        where = f"{path} line {line}"
        try:
            cores = int(row["cores"])
        except ValueError:
            raise ReportError(f"{where}: cores '{row['cores']}' is not an integer") from None
        seconds = number(row["seconds"], where)
        if cores < 1 or seconds < 0:
            raise ReportError(f"{where}: cores or seconds out of range")
        rows.append({"run": row["run"], "cores": cores, "command": row["command"],
                     "seconds": seconds})
    return rows


# ----------------------------------------------------------------------
# Tools and source state
# ----------------------------------------------------------------------
def command_output(command):
    if shutil.which(command[0]) is None:
        return None
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return result


def source_state():
    """Commit and working tree state as two table values."""
    head = command_output(["git", "rev-parse", "--short", "HEAD"])
    if head is None:
        return "not read (git did not run)", "not read (git did not run)"
    commit = head.stdout.strip() if head.returncode == 0 else "none (no commit yet)"
    status = command_output(["git", "status", "--porcelain"])
    if status is None or status.returncode != 0:
        return commit, "not read (git status failed)"
    return commit, "present" if status.stdout.strip() else "none"


def ngspice_version():
    result = command_output(["ngspice", "-v"])
    if result is None:
        return None
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    return match.group(0) if match else None


# ----------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------
def table(header, rows, right=()):
    """Markdown table, padded so that the columns line up in the source."""
    rows = [[str(cell).replace("|", "\\|") for cell in row] for row in rows]
    widths = [max(len(header[k]), *(len(row[k]) for row in rows)) if rows else len(header[k])
              for k in range(len(header))]

    def line(cells):
        padded = [cell.rjust(width) if k in right else cell.ljust(width)
                  for k, (cell, width) in enumerate(zip(cells, widths))]
        return "| " + " | ".join(padded) + " |"

    rule = ["-" * (width - 1) + (":" if k in right else "-") for k, width in enumerate(widths)]
    return "\n".join([line(header), "| " + " | ".join(rule) + " |"] + [line(r) for r in rows])


def signed(percent):
    return f"{percent:+.2f}"


def run_name(variant):
    return f"signoff run signoff/{VARIANTS[variant]['config']}.toml"


def bin_label(index):
    low = index * BIN_WIDTH
    return f"{low:+.1f} to {low + BIN_WIDTH:+.1f}"


def histogram_table(errors_by_class):
    counts = {name: histogram(errors) for name, errors in errors_by_class.items()}
    used = [index for counter in counts.values() for index in counter]
    fullest = max(count for counter in counts.values() for count in counter.values())
    rows = []
    for index in range(min(used), max(used) + 1):
        row = [bin_label(index)]
        for name in errors_by_class:
            count = counts[name][index]
            bar = "#" * math.ceil(BAR_WIDTH * count / fullest)
            row.append(f"{count:3d} {bar}".rstrip())
        rows.append(row)
    return table(["Signed error (%)"] + list(errors_by_class), rows)


# ----------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------
def section_runs(reports, corner):
    out = ["## 1. Runs", "",
           "The kit comparison figures were read from the sign-off runs listed below. "
           "Each run wrote its report.json under build/signoff.", ""]
    rows = [[variant, f"`{run_name(variant)}`", report["version"], report["verdict"]]
            for variant, report in reports.items()]
    out += [table(["Netlist", "Run", "signoff version", "Verdict"], rows), ""]

    names = sorted({name for report in reports.values() for name in report["checks"]})
    out += ["The checks of each run ended as follows (n/a marks a check that the run "
            "did not apply).", ""]
    rows = [[name] + [report["checks"].get(name, {}).get("status", "absent")
                      for report in reports.values()] for name in names]
    header = ["Check"] + [VARIANTS[variant]["config"] for variant in reports]
    out += [table(header, rows), ""]

    commit, changes = source_state()
    version = ngspice_version()
    out += ["The source and tools at the time of this report are listed below. Chelta's own "
            f"figures come from the jobs under build/run/{corner}.", ""]
    rows = [["Source commit (`git rev-parse --short HEAD`)", commit],
            ["Uncommitted changes (`git status --porcelain`)", changes],
            ["Simulator (`ngspice -v`)", version or "not read (ngspice did not run)"]]
    out += [table(["Item", "Value"], rows), ""]
    return out


def section_kit(references, reports, corner):
    out = ["## 2. Kit comparison", "",
           "Every entry of the kit's delay and slew tables is compared with Chelta's value at "
           "the same index. The signed error is (own - kit) / kit. `signoff` pools the absolute "
           "errors of delays and slews over every cell into one median, which is bounded at "
           "10 % for the extracted netlists and 25 % for the plain ones.", ""]
    for part, (variant, entries) in enumerate(references.items(), start=1):
        run = run_name(variant)
        out += [f"### 2.{part} {variant.capitalize()} netlists", "",
                f"Table 2.{part}a gives the errors of each class from models/reference."
                f"{corner}.csv of `{run}`.", ""]
        rows = []
        for name, tables in CLASSES.items():
            chosen = [entry for entry in entries if entry.table in tables]
            stats = statistics([entry.error for entry in chosen])
            worst = chosen[stats["worst_at"]]
            rows.append([name, stats["count"], signed(100 * stats["median"]),
                         f"{100 * stats['median_abs']:.2f}", f"{100 * stats['worst_abs']:.2f}",
                         f"{cells.short_name(worst.cell)} {worst.table} "
                         f"({' '.join(map(str, worst.index))})"])
        header = ["Class", "Entries", "Median signed (%)", "Median absolute (%)",
                  "Worst absolute (%)", "Worst entry (index)"]
        out += [table(header, rows, right=(1, 2, 3, 4)), ""]

        out += [f"Table 2.{part}b counts the signed errors from the same file in bins "
                f"of {BIN_WIDTH} %, each bin holding its lower edge.", ""]
        errors = {name: [entry.error for entry in entries if entry.table in tables]
                  for name, tables in CLASSES.items()}
        out += [histogram_table(errors), ""]

    out += ["The pooled medians below are recomputed from the same files and agree with the "
            f"figure of each report.json to within {MEDIAN_TOLERANCE} percentage points.", ""]
    rows = []
    for variant, entries in references.items():
        report = reports[variant]
        figure = signoff_figure(report, corner, variant)
        pooled = check_pooled(entries, figure, run_name(variant))
        status = field(report["checks"], "reference", f"sign-off report of {report['name']}")
        rows.append([variant, f"`{run_name(variant)}`", len(entries), f"{pooled:.2f}",
                     f"{figure:.2f}", f"{VARIANTS[variant]['bound']:.0f}", status["status"]])
    header = ["Netlist", "Run", "Entries", "Pooled median (%)", "signoff figure (%)",
              "Bound (%)", "signoff reference check"]
    out += [table(header, rows, right=(2, 3, 4, 5)), ""]
    return out


def section_energy(grid, vdd, corner, cell, heading="## 3. Internal energy"):
    short = cells.short_name(cell["name"])
    job = f"arc_{ENERGY_RELATED}_{ENERGY_OUTPUT}_s"
    out = [heading, "",
           f"The supply energy of a {ENERGY_RELATED} to {ENERGY_OUTPUT} event of {short} is "
           f"Vdd times the charge drawn from VPWR over the event window, with no leakage "
           f"subtracted (Vdd = {vdd:g} V). On a rising "
           "output it splits into the stored half and the dissipated half of "
           "C_L Vdd^2 and the internal energy, and on a falling output it is all internal "
           "energy. The internal energy is the supply charge less the load charge, times Vdd.",
           "",
           f"The table gives the split at the first, middle and last point of the grid, from "
           f"build/run/{corner}/extracted/{short}/{job}N/result.json of "
           f"`chelta run --corner {corner} --variant extracted {cell['name']} {job}N`.", ""]
    rows = [[f"{job}{row['row']}", f"{1e9 * row['slew']:.4f}", f"{1e15 * row['load']:.2f}",
             row["edge"], f"{1e15 * row['supply']:.3f}", f"{1e15 * row['stored']:.3f}",
             f"{1e15 * row['dissipated']:.3f}", f"{1e15 * row['internal']:.3f}"]
            for row in energy_rows(grid, vdd)]
    header = ["Job", "Slew (ns)", "Load (fF)", "Output", "Supply (fJ)", "Stored (fJ)",
              "Dissipated (fJ)", "Internal (fJ)"]
    out += [table(header, rows, right=(1, 2, 4, 5, 6, 7)), ""]
    return out


def static_figures(build, corner, cell, job, reader):
    """Figures of one job on each netlist. The plain result may be absent."""
    figures = {}
    for variant in VARIANTS:
        path = (Path(build) / "run" / corner / variant / cells.short_name(cell["name"]) / job
                / "result.json")
        if variant != "extracted" and not path.exists():
            continue
        figures[variant] = reader(read_result(path, cell, variant), path)
    return figures


def figure_text(figures, variant, key, scale, digits):
    if variant not in figures:
        return "not run"
    if key not in figures[variant]:
        return "absent"
    return f"{scale * figures[variant][key]:.{digits}f}"


def section_static(build, corner, cell):
    short = cells.short_name(cell["name"])
    leakage = static_figures(build, corner, cell, "leakage", leakage_states)
    capacitance = static_figures(build, corner, cell, "capacitance", pin_capacitances)
    path = Path(build) / "run" / corner / "extracted" / short / "capacitance" / "result.json"
    slew = value(read_result(path, cell, "extracted"), "slew", str(path))

    out = ["## 4. Leakage and pin capacitance", "",
           f"Leakage of {short} was measured by the leakage job in every state of its inputs "
           "and stored output, on each netlist, and is given in pW.", ""]
    states = list(dict.fromkeys(key for figures in leakage.values() for key in figures))
    rows = [[f"`{state}`"] + [figure_text(leakage, variant, state, 1e12, 2)
                              for variant in VARIANTS] for state in states]
    out += [table(["State"] + [f"{variant} (pW)" for variant in VARIANTS], rows,
                  right=(1, 2)), ""]

    out += [f"Input pin capacitance of {short} was measured by the capacitance job with a "
            f"{1e9 * slew:.4f} ns input ramp, and is given in fF.", ""]
    keys = list(dict.fromkeys(key for figures in capacitance.values() for key in figures))
    rows = [[pin, edge] + [figure_text(capacitance, variant, (pin, edge), 1e15, 4)
                           for variant in VARIANTS] for pin, edge in keys]
    out += [table(["Pin", "Edge"] + [f"{variant} (fF)" for variant in VARIANTS], rows,
                  right=(2, 3)), ""]

    missing = [job for job, figures in (("leakage", leakage), ("capacitance", capacitance))
               if "plain" not in figures]
    if missing:
        out += [f"The plain figures marked not run have no result under "
                f"build/run/{corner}/plain/{short} (jobs {', '.join(missing)}).", ""]
    return out


def section_inverter(build, corner):
    path = Path(build) / "run" / corner / "inverter" / "result.json"
    out = ["## 5. Inverter hand check", ""]
    result = optional_json(path, "inverter measurement")
    if result is None:
        return out + [f"The inverter hand check was not run, because {path} is missing "
                      f"(`chelta inverter --corner {corner}` writes it). No figure is given.", ""]

    vdd, columns = read_inverter(result, path)
    check = inverter_check(vdd, columns)
    mark = {True: "pass", False: "miss"}
    out += [f"An inverter drives a capacitor C_L through its own 0 V source. The figures "
            f"come from {path}, written by `chelta inverter --corner {corner}` "
            f"(Vdd = {vdd:g} V). The rising supply energy must grow by C_L Vdd^2, the load must "
            "take C_L Vdd from VPWR on the rising edge, and the falling supply energy must "
            "hardly depend on C_L. The slope is the least-squares line through every point.",
            ""]
    rows = [["Rising supply energy slope over Vdd^2", f"{check['ratio']:.4f}",
             f"1 +/- {SLOPE_LIMIT:g}", mark[check["ratio_pass"]]],
            [f"Falling supply energy change per {1e15 * FALL_GROWTH_STEP:.0f} fF (fJ)",
             f"{1e15 * check['growth']:+.4f}",
             f"at most {1e15 * FALL_GROWTH_LIMIT:g} in size", mark[check["growth_pass"]]]]
    out += [table(["Figure", "Value", "Limit", "Result"], rows, right=(1,)), ""]

    out += [f"The load charge of each point is given over C_L Vdd. The rising edge's is held "
            f"to 1 +/- {CHARGE_LIMIT:g}. The falling load drains to VGND, mostly after the "
            "supply current has gone quiet, so its charge over the event window is shown "
            "negated and is no figure of the method.", ""]
    rows = [[f"{1e15 * load:.1f}", f"{rise:.5f}", mark[bool(rise_pass)], f"{fall:.5f}"]
            for load, rise, rise_pass, fall in zip(
                columns["load"], check["rise_charge"], check["rise_charge_pass"],
                check["fall_charge"])]
    header = ["C_L (fF)", "Rise", "Rise result", "Fall, within the window"]
    out += [table(header, rows, right=(0, 1, 3)), ""]
    return out


def section_gate(build, corner):
    out = ["## 6. Energy gate", ""]
    folder = Path(build) / "checks" / corner
    paths = sorted(folder.glob("energy_*.json")) + sorted(folder.glob("hidden_*.json"))
    if not paths:
        return out + [f"The energy gate was not run, because no build/checks/{corner}/energy_*.json "
                      "is present (`chelta check energy` writes them). No figure is given.", ""]
    out += ["`chelta check energy` runs each arc and each written hidden-power group at the "
            "fixed unseen points (one third of the way, in the logarithm of the index, into the "
            "first, a middle and the last interval of each axis) on a fresh `signoff extract` "
            "of the cell, and compares the energy with the written tables as OpenSTA "
            "interpolates them. The bound is 5 % or 2 fJ, whichever is larger. The last points "
            "of each item lie on the middle grid point, where each edge must repeat within "
            "0.2 fJ. A hidden group is run in the state its `when` names, and an output that "
            "moves by more than 10 % of Vdd fails it. Load is 0 for a hidden group.", ""]
    for path in paths:
        result = read_json(path, "energy gate result")
        field(result, "item", path)
        out += [f"{field(result, 'summary', path)} (from {path}).", ""]
        rows = []
        for point in field(result, "points", path):
            rows.append([f"{1e9 * value(point, 'slew', path):.4g}",
                         f"{1e15 * value(point, 'load', path):.4g}", field(point, "edge", path),
                         f"{1e15 * value(point, 'table', path):.3f}",
                         f"{1e15 * value(point, 'direct', path):.3f}",
                         f"{1e15 * value(point, 'error', path):+.3f}",
                         f"{1e15 * value(point, 'allowed', path):.3f}",
                         "pass" if field(point, "passed", path) else "miss"])
        header = ["Slew (ns)", "Load (fF)", "Edge", "Table (fJ)", "Direct (fJ)", "Error (fJ)",
                  "Allowed (fJ)", "Result"]
        out += [table(header, rows, right=(0, 1, 3, 4, 5, 6)), ""]
    return out


def section_kit_power(build, corner):
    out = ["## 7. Kit power comparison", ""]
    path = Path(build) / "reports" / f"kit_power_{corner}.json"
    result = optional_json(path, "kit power comparison")
    if result is None:
        return out + [f"The kit power comparison was not run, because {path} is missing "
                      f"(`python -m chelta.kitpower` writes it). No figure is given.", ""]
    out += ["Each kit output table is converted to the internal energy of the whole event "
            "(rise less 1/2 C_L Vdd^2, fall plus 1/2 C_L Vdd^2, each plus the related pin's "
            "own power for the edge that causes the event), and each still state's hidden "
            "energy is compared with the kit's table of its pin and edge. The comparison was "
            f"made by `{field(result, 'command', path)}`, whose grids are in "
            f"kit_power_{corner}.md. The signed error is (Chelta - kit) / |kit|. This is "
            "reported, not gated.", ""]
    rows = []
    for cell, compared in field(result, "cells", path).items():
        for stats in field(compared, "classes", path):
            rows.append([cell.split("__")[-1], field(stats, "class", path),
                         field(stats, "count", path),
                         signed(100 * value(stats, "median", path)),
                         f"{100 * value(stats, 'median_abs', path):.2f}",
                         f"{100 * value(stats, 'worst_abs', path):.2f}",
                         field(stats, "where", path)])
    header = ["Cell", "Class", "Points", "Median signed (%)", "Median absolute (%)",
              "Worst absolute (%)", "Worst point"]
    return out + [table(header, rows, right=(2, 3, 4, 5)), ""]


def section_budget(path):
    out = ["## 8. Budget", ""]
    if not Path(path).exists():
        return out + [f"No timed run is recorded, because {path} is missing.", ""]
    rows = [[row["run"], row["cores"], f"`{row['command']}`", f"{row['seconds']:.1f}",
             f"{row['seconds'] / 60:.1f}"] for row in read_timings(path)]
    out += [f"The timed runs below were read from {path}.", ""]
    out += [table(["Run", "Cores", "Command", "Seconds", "Minutes"], rows,
                  right=(1, 3, 4)), ""]
    return out


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def energy_arc(description):
    cell = cells.find(description, ENERGY_CELL)
    for arc in cell.get("arc", []):
        if arc["related"] == ENERGY_RELATED and arc["output"] == ENERGY_OUTPUT:
            return cell, arc
    raise ReportError(f"{ENERGY_CELL} has no {ENERGY_RELATED} to {ENERGY_OUTPUT} arc")


def build_report(corner, build="build", timing=None):
    build = Path(build)
    timing = Path(timing) if timing else Path("reports") / f"timing.{corner}.csv"

    # Required inputs
    reports, references = {}, {}
    for variant, setup in VARIANTS.items():
        folder = build / "signoff" / setup["config"]
        reports[variant] = read_signoff(folder / "report.json")
        references[variant] = read_reference(folder / "models" / f"reference.{corner}.csv")

    description = cells.load()
    cell, arc = energy_arc(description)
    vdd = Kit(field(description, "kit", "cell description")).corner(corner).vdd
    grid = arc_results(build, corner, cell, arc)

    lines = [f"<!-- Generated by `python -m chelta.report --corner {corner}`. "
             "Do not edit; run the command again instead. -->",
             f"# Chelta {corner} characterisation report", "",
             f"This datasheet gathers the {corner} figures of the Chelta library of "
             f"{description.get('library', 'sky130_fd_sc_hd')} sequential cells. Each figure "
             "names the run that made it.", ""]
    lines += section_runs(reports, corner)
    lines += section_kit(references, reports, corner)
    lines += section_energy(grid, vdd, corner, cell)
    lines += section_static(build, corner, cell)
    lines += section_inverter(build, corner)
    lines += section_gate(build, corner)
    lines += section_kit_power(build, corner)
    lines += section_budget(timing)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chelta.report",
                                     description="Write the Markdown report of one corner.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True, help="Markdown file to write")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder")
    parser.add_argument("--timing", type=Path, help="timing table (reports/timing.CORNER.csv)")
    args = parser.parse_args(argv)

    try:
        text = build_report(args.corner, args.build, args.timing)
    except (ReportError, KitError, DescriptionError) as error:
        print(f"report: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
