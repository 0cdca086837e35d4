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
from .checks import constraints as constraint_gate
from .checks.energy import GateError, Verdict, read_excluded
from .constraints import StimulusError, constraint_edges, family
from .kit import Kit, KitError, read_cache
from .libchange import TIMING_LIMIT, LibChangeError, compare_build
from .liberty import constraint_item

ROOT = Path(__file__).resolve().parent.parent

# Sign-off configurations and the specification's median bounds (%)
VARIANTS = {
    "extracted": {"config": "chelta",       "bound": 10.0, "scope": "CI sample, extracted"},
    "plain":     {"config": "chelta-plain", "bound": 25.0, "scope": "plain netlists"},
}

# Further sign-off configurations, reported only when this build ran them
FURTHER_RUNS = {
    "chelta-full":      "every cell of the set, extracted",
    "chelta-committed": "the committed per-cell Liberty",
}

# CI sample, whose results every report needs
SAMPLE = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlclkp_1")

# Pooled median against signoff's own figure, in percentage points
MEDIAN_TOLERANCE = 0.01

# Kit comparison classes
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CLASSES = {
    "delay":           ("cell_rise", "cell_fall"),
    "slew":            ("rise_transition", "fall_transition"),
    "cell_rise":       ("cell_rise",),
    "cell_fall":       ("cell_fall",),
    "rise_transition": ("rise_transition",),
    "fall_transition": ("fall_transition",),
}
REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]

# Constraint gate classes, in the order of the report's columns
CONSTRAINT_CLASSES = ("setup", "hold", "recovery", "removal", "min_pulse_width")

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
def read_signoff(path, name=None):
    """A run's report.json, refused when it names another configuration."""
    report = read_json(path, "sign-off report")
    for key in ("version", "name", "verdict", "figures", "checks"):
        field(report, key, f"sign-off report {path}")
    if name is not None and report["name"] != name:
        raise ReportError(f"sign-off report {path} names the run {report['name']}, not {name}")
    if not isinstance(report["checks"], dict) or not isinstance(report["figures"], dict):
        raise ReportError(f"sign-off report {path} has malformed checks or figures")
    for check_name, check in report["checks"].items():
        where = f"sign-off report {path} check {check_name}"
        field(check, "status", where)
        items = check.get("items", [])
        if not isinstance(items, list):
            raise ReportError(f"{where} has malformed items")
        for item in items:
            for key in ("name", "status", "text"):
                field(item, key, f"{where} item")
    return report


def item_status(item, release):
    """An item's status, with a missed item on the pending list shown as open."""
    if item["status"] != "pass" and "pending" in item and (not release or item.get("may_stand")):
        return "open"
    return item["status"]


def missed_items(report):
    """(check, item name, status, text) of every item that did not pass."""
    release = bool(report.get("release"))
    missed = []
    for check_name, check in report["checks"].items():
        for item in check.get("items", []):
            status = item_status(item, release)
            if status != "pass":
                text = item["text"]
                if "pending" in item:
                    text += f" (pending: {item['pending']})"
                missed.append((check_name, item["name"], status, text))
    return missed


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
        # A hold below zero is above the kit's when it is nearer zero
        return (self.own - self.kit) / abs(self.kit)


def read_reference(path):
    entries = []
    for line, row in read_csv(path, REFERENCE_COLUMNS, "kit comparison"):
        where = f"{path} line {line}"
        if row["table"] not in TABLES + CONSTRAINT_TABLES:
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


def run_folder(build, corner, variant, cell):
    return Path(build) / "run" / corner / variant / cells.short_name(cell["name"])


def cell_set(build, corner, description):
    """Cells of the description with an extracted run folder, and those without one."""
    listed = description.get("cell", [])
    names = [cell["name"] for cell in listed]
    for name in SAMPLE:
        if name not in names:
            raise ReportError(f"sample cell {name} is not in the cell description")

    built, absent = [], []
    for cell in listed:
        folder = run_folder(build, corner, "extracted", cell)
        if folder.is_dir():
            built.append(cell)
        elif cell["name"] in SAMPLE:
            raise ReportError(f"sample cell {cells.short_name(cell['name'])} has no results, "
                              f"because {folder} is missing")
        else:
            absent.append(cell)
    return built, absent


def internal_summary(grid, edge):
    """Point count and least, median and greatest internal energy (J) of one output edge."""
    energies = np.array([point[edge]["internal"] for row in grid for point in row], dtype=float)
    if energies.size == 0:
        raise ReportError("no grid points to summarise")
    return {"points": int(energies.size), "least": float(energies.min()),
            "median": float(np.median(energies)), "greatest": float(energies.max())}


def hidden_jobs(folder, cell):
    """(pin, edge, job folder) of every hidden job of one cell's run."""
    jobs = []
    for path in sorted(folder.glob("hidden_*")):
        if not path.is_dir():
            continue
        pin, _, edge = path.name[len("hidden_"):].rpartition("_")
        if pin not in cell["inputs"] or edge not in ("rise", "fall"):
            raise ReportError(f"{path} names no input pin and edge of {cell['name']}")
        jobs.append((pin, edge, path))
    return jobs


def read_hidden(path, cell, pin, edge):
    """Slew index (s) and energy (J) by slew for each when of one hidden job."""
    result = read_result(path, cell, "extracted")
    where = str(path)
    if (field(result, "kind", where) != "hidden_power" or field(result, "pin", where) != pin
            or field(result, "edge", where) != edge):
        raise ReportError(f"{path} is not the hidden-power result of {pin} {edge}")
    points = field(result, "points", where)
    if not isinstance(points, list) or not points:
        raise ReportError(f"{path} holds no points")

    groups = {}
    for point in points:
        when = field(point, "when", where)
        if not isinstance(when, str) or not when:
            raise ReportError(f"{path} holds a point whose when is not a condition")
        slew = value(point, "slew", where)
        group = groups.setdefault(when, {})
        if slew in group:
            raise ReportError(f"{path} holds two points of {when} at slew {slew:g} s")
        group[slew] = value(point, "energy", where)

    # Every when must cover the same slews, because a cell's hidden tables share one index
    index = sorted({slew for group in groups.values() for slew in group})
    for when, group in groups.items():
        if sorted(group) != index:
            raise ReportError(f"{path}: {when} does not cover every slew of the index")
    return index, groups


def hidden_summary(index, energies):
    """Energy at the middle slew of the index and the least and greatest over every slew (J).

    With an even number of slews the lower of the two middle ones is taken.
    """
    middle = index[(len(index) - 1) // 2]
    values = [energies[slew] for slew in index]
    return {"slews": len(index), "middle_slew": middle, "middle": energies[middle],
            "least": min(values), "greatest": max(values)}


def leakage_summary(states):
    """State count and least, mean and greatest leakage (W)."""
    powers = np.array(list(states.values()), dtype=float)
    return {"states": int(powers.size), "least": float(powers.min()),
            "mean": float(powers.mean()), "greatest": float(powers.max())}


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
# Constraint gate
# ----------------------------------------------------------------------
# Library column by the reason a table is left out, None where it is written
LIBRARY = {None:      "written",
           "gate":    "listed miss",
           "signoff": "left out for signoff",
           "grid":    "left out, grid not refined"}

# Gate column by the same reason, for judged unseen points that pass and miss
OUTCOMES = {
    None:      {True: "pass",                         False: "FAIL"},
    "gate":    {True: "FAIL, listed but passes",      False: "listed miss"},
    "signoff": {True: "pass",                         False: "FAIL, own gate misses"},
    "grid":    {True: "left out, not refined (pass)", False: "left out, not refined (miss)"},
}

ROLES = ("unseen", "ramp", "grid")
ALL_ON_RAMP = "FAIL, every unseen run returned its ramp"
GRID_MISS = "FAIL at the grid point"


@dataclass
class GateTable:
    cell: dict
    constraint: dict
    edge: str
    item: str
    reason: str            # why the table is left out, None where it is written
    path: Path
    unseen: list = None    # judged unseen Verdicts, None where the gate did not run the table
    ramp: list = None      # unseen Verdicts on the ramp, not judged
    grid: Verdict = None

    @property
    def kind(self):
        try:
            return family(self.constraint["timing_type"])
        except StimulusError as error:
            raise ReportError(f"{self.item}: {error}") from None

    @property
    def library(self):
        return LIBRARY[self.reason]

    @property
    def worst(self):
        """The judged point with the greatest error over its allowed error, if any."""
        return max(self.unseen, key=lambda verdict: verdict.share, default=None)

    @property
    def judged(self):
        """Judged unseen points out of those run, with those on the ramp."""
        ramp = len(self.ramp or [])
        text = f"{len(self.unseen)} of {len(self.unseen) + ramp}"
        return text + f", {ramp} on the ramp" if ramp else text

    @property
    def result(self):
        """The gate's outcome for the table, as chelta check constraints judges it."""
        if self.unseen is None:
            return "not run by the gate in this build"
        if not self.grid.passed:
            return GRID_MISS
        if not self.unseen:
            return ALL_ON_RAMP
        return OUTCOMES[self.reason][all(verdict.passed for verdict in self.unseen)]


def relative_error(verdict):
    """Table less run over the size of the run, or None where the run is exactly 0."""
    return verdict.error / abs(verdict.direct) if verdict.direct else None


def read_gate_limits(excluded_path=None):
    """Constraint bounds and the listed items, each with its error and reason."""
    try:
        limits = constraint_gate.read_limits()
        excluded = read_excluded() if excluded_path is None else read_excluded(excluded_path)
    except GateError as error:
        raise ReportError(str(error)) from None
    return limits, excluded


def read_constraint_gate(path, item, edge, limits, pulse):
    """Judged unseen verdicts, on-the-ramp verdicts and grid verdict of one gate file.

    The file is refused where a point's role, bound or pass disagrees with
    the gate's rules or with the bounds of the limits file.
    """
    result = read_json(path, "constraint gate result")
    if field(result, "item", str(path)) != item:
        raise ReportError(f"{path} holds the item {result['item']}, not {item}")
    points = field(result, "points", str(path))
    if not isinstance(points, list) or len(points) < 2:
        raise ReportError(f"{path} does not hold unseen points and a grid point")

    verdicts = {role: [] for role in ROLES}
    for position, point in enumerate(points):
        where = f"{path} point {position}"
        role = field(point, "role", where)
        if role not in ROLES:
            raise ReportError(f"{where}: role {role!r} is not one of {', '.join(ROLES)}")
        if role == "ramp" and not pulse:
            raise ReportError(f"{where}: only a pulse width has runs on the ramp")
        if (role == "grid") != (position == len(points) - 1):
            raise ReportError(f"{path}: the grid point is not exactly one and last")

        figures = {key: value(point, key, where)
                   for key in ("slew", "load", "table", "direct", "error", "allowed")}
        passed = field(point, "passed", where)
        if field(point, "edge", where) != edge or not isinstance(passed, bool):
            raise ReportError(f"{where} is not a verdict of the {edge} edge")
        if not math.isclose(figures["error"], figures["table"] - figures["direct"],
                            rel_tol=1e-9, abs_tol=1e-18):
            raise ReportError(f"{where}: error is not the table less the run")

        # A run on the ramp keeps the bound of an unseen point
        if role == "grid":
            bound, name = limits["grid"], "grid figure"
        else:
            bound, name = max(limits["percent"] / 100 * abs(figures["direct"]),
                              limits["second"]), "bound"
        if not math.isclose(figures["allowed"], bound, rel_tol=1e-9):
            raise ReportError(f"{where}: allowed {1e12 * figures['allowed']:.3f} ps is not the "
                              f"{name} of the limits file ({1e12 * bound:.3f} ps) for a "
                              f"{role} point")
        if passed != (abs(figures["error"]) <= figures["allowed"]):
            raise ReportError(f"{where}: passed does not agree with the error and its bound")
        verdicts[role].append(Verdict(figures["slew"], figures["load"], edge,
                                      figures["table"], figures["direct"], figures["error"],
                                      figures["allowed"], passed))
    return verdicts["unseen"], verdicts["ramp"], verdicts["grid"][0]


def gate_tables(build, corner, description, limits, excluded):
    """Every described constraint table with its gate verdicts, where the gate ran it."""
    folder = Path(build) / "checks" / corner
    tables = []
    for cell in description.get("cell", []):
        short = cells.short_name(cell["name"])
        for constraint in cell.get("constraint", []):
            try:
                edges = constraint_edges(constraint)
            except StimulusError as error:
                raise ReportError(f"{cell['name']}: {error}") from None
            pulse = constraint["timing_type"] == "min_pulse_width"
            for edge in edges:
                item = constraint_item(cell, constraint, edge)
                reason = excluded[item]["by"] if item in excluded else None
                if reason not in LIBRARY:
                    raise ReportError(f"{item} is left out for an unknown reason {reason!r}")
                path = folder / (f"constraint_{short}_{constraint['pin']}_"
                                 f"{constraint['timing_type']}_{edge}.json")
                entry = GateTable(cell, constraint, edge, item, reason, path)
                if path.exists():
                    entry.unseen, entry.ramp, entry.grid = read_constraint_gate(
                        path, item, edge, limits, pulse)
                tables.append(entry)
    return tables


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
def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def section_runs(reports, further, built, absent, build, corner):
    out = ["## 1. Runs", "",
           "The sign-off runs below were read from their report.json under build/signoff. "
           "The two CI runs carry the kit comparison and must be present. The others are "
           "given when this build ran them.", ""]
    runs = {VARIANTS[variant]["config"]: report for variant, report in reports.items()}
    rows = [[f"`{run_name(variant)}`", VARIANTS[variant]["scope"], report["version"],
             report["verdict"]] for variant, report in reports.items()]
    for name, report in further.items():
        command = f"`signoff run signoff/{name}.toml`"
        if report is None:
            rows.append([command, FURTHER_RUNS[name], "none", "not run in this build"])
        else:
            runs[name] = report
            rows.append([command, FURTHER_RUNS[name], report["version"], report["verdict"]])
    out += [table(["Run", "Scope", "signoff version", "Verdict"], rows), ""]

    for name in (name for name, report in further.items() if report is None):
        out += [f"The configuration {name} was not run in this build, because "
                f"build/signoff/{name}/report.json is missing. None of its checks, items or "
                "figures is given.", ""]

    names = sorted({name for report in runs.values() for name in report["checks"]})
    out += ["The checks of each run read ended as follows (n/a marks a check that the run "
            "did not apply).", ""]
    rows = [[name] + [report["checks"].get(name, {}).get("status", "absent")
                      for report in runs.values()] for name in names]
    out += [table(["Check"] + list(runs), rows), ""]

    for name, report in runs.items():
        left_out = report.get("not_run") or []
        if left_out:
            out += [f"The run {name} left out the checks {listing(left_out)}.", ""]

    missed = [[name, *item] for name, report in runs.items() for item in missed_items(report)]
    if missed:
        out += ["Every item of those runs that failed, could not run or stands open on the "
                "pending list is given below with its text.", ""]
        out += [table(["Run", "Check", "Item", "Status", "Text"], missed), ""]
    else:
        out += ["Every item of the runs read passed.", ""]

    rows = [[name, figure, f"{value(report['figures'], figure, f'figures of {name}'):.4f}"]
            for name, report in runs.items() for figure in report["figures"]]
    if rows:
        out += ["The figures recorded by each run are listed below.", ""]
        out += [table(["Run", "Figure", "Value"], rows, right=(2,)), ""]

    out += section_cells(built, absent, build, corner)

    commit, changes = source_state()
    version = ngspice_version()
    out += ["The source and tools at the time of this report are listed below. Chelta's own "
            f"figures come from the jobs under build/run/{corner}.", ""]
    rows = [["Source commit (`git rev-parse --short HEAD`)", commit],
            ["Uncommitted changes (`git status --porcelain`)", changes],
            ["Simulator (`ngspice -v`)", version or "not read (ngspice did not run)"]]
    out += [table(["Item", "Value"], rows), ""]
    return out


def section_cells(built, absent, build, corner):
    out = [f"The cells of the description and the run folders found for them under "
           f"build/run/{corner} are listed below. The CI sample must be built. The other "
           "cells are built by the full library.", ""]
    rows = []
    for cell in built + absent:
        short = cells.short_name(cell["name"])
        group = "CI sample" if cell["name"] in SAMPLE else "full set"
        extracted = "built" if cell in built else "not built in this run"
        plain = "built" if run_folder(build, corner, "plain", cell).is_dir() else "not run"
        rows.append([short, group, extracted, plain])
    out += [table(["Cell", "Set", "Extracted", "Plain"], rows), ""]
    if absent:
        names = listing([cells.short_name(cell["name"]) for cell in absent])
        out += [f"Not built in this run, having no extracted run folder: {names}. No figure "
                "of these cells is given below.", ""]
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
        constrained = [entry.error for entry in entries if entry.table in CONSTRAINT_TABLES]
        if constrained:
            stats = statistics(constrained)
            out += [f"The same file holds {stats['count']} constraint entries (rise_constraint "
                    f"and fall_constraint) of the written constraint tables, with a median "
                    f"signed error of {signed(100 * stats['median'])} % and a median absolute "
                    f"error of {100 * stats['median_abs']:.2f} % against the kit. `signoff` "
                    "does not judge them, and they are not pooled with delays and slews.", ""]
        else:
            out += ["The file holds no constraint entry.", ""]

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


def section_internal(build, corner, built):
    out = ["## 3. Internal energy", "",
           "### 3.1 Every cell and arc", "",
           "The internal energy of each arc and output edge of every built cell is summarised "
           "below over the arc's whole grid of slews and loads, in fJ. The jobs named in each "
           f"row are the folders build/run/{corner}/extracted/CELL/JOB, each written by "
           f"`chelta run --corner {corner} --variant extracted CELL JOB`, and the "
           "internal energy is read from their result.json.", ""]
    rows = []
    for cell in built:
        short = cells.short_name(cell["name"])
        for arc in cell.get("arc", []):
            grid = arc_results(build, corner, cell, arc)
            job = f"arc_{arc['related']}_{arc['output']}_s"
            jobs = f"{job}0" if len(grid) == 1 else f"{job}0 to {job}{len(grid) - 1}"
            for edge in arc.get("edges", ("rise", "fall")):
                summary = internal_summary(grid, edge)
                rows.append([short, f"{arc['related']} to {arc['output']}", edge,
                             summary["points"], f"{1e15 * summary['least']:.3f}",
                             f"{1e15 * summary['median']:.3f}",
                             f"{1e15 * summary['greatest']:.3f}", jobs])
    header = ["Cell", "Arc", "Output", "Points", "Least (fJ)", "Median (fJ)", "Greatest (fJ)",
              "Jobs"]
    out += [table(header, rows, right=(3, 4, 5, 6)), ""]
    return out


def section_hidden(build, corner, built):
    out = ["## 4. Hidden energy", "",
           "The hidden energy of an input edge that moves no output is Vdd times the charge "
           "drawn from VPWR over the event window, in the state that its `when` names. It can "
           "be negative where the edge returns charge to the supply. Each row "
           "gives it at the middle slew of the job's index (the lower of the two middle slews "
           "when the index has an even count), and the least and greatest over every slew of "
           "the index, in fJ. The figures of each cell are read from "
           f"build/run/{corner}/extracted/CELL/hidden_PIN_EDGE/result.json, written by "
           f"`chelta run --corner {corner} --variant extracted CELL hidden_PIN_EDGE`.", ""]
    uncovered, number = [], 0
    for cell in built:
        short = cells.short_name(cell["name"])
        jobs = hidden_jobs(run_folder(build, corner, "extracted", cell), cell)
        ran = {(pin, edge) for pin, edge, _ in jobs}
        edges = [f"{pin} {edge}" for pin in cell["inputs"] for edge in ("rise", "fall")
                 if (pin, edge) not in ran]
        if edges:
            uncovered.append(f"- {short}: {', '.join(edges)}")
        if not jobs:
            continue
        number += 1

        rows = []
        for pin, edge, folder in jobs:
            index, groups = read_hidden(folder / "result.json", cell, pin, edge)
            for when, energies in groups.items():
                summary = hidden_summary(index, energies)
                rows.append([folder.name, f"`{when}`", summary["slews"],
                             f"{1e9 * summary['middle_slew']:.4f}",
                             f"{1e15 * summary['middle']:.3f}", f"{1e15 * summary['least']:.3f}",
                             f"{1e15 * summary['greatest']:.3f}"])
        out += [f"Table 4.{number} gives the hidden energy of {short}.", ""]
        header = ["Job", "When", "Slews", "Middle slew (ns)", "At middle (fJ)", "Least (fJ)",
                  "Greatest (fJ)"]
        out += [table(header, rows, right=(2, 3, 4, 5, 6)), ""]

    if uncovered:
        out += ["These input edges of the built cells have no hidden job folder, so no hidden "
                "energy is given for them:", ""]
        out += uncovered + [""]
    return out


def section_energy(grid, vdd, corner, cell, heading="### 3.2 Worked example"):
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
    """Figures of one job on each netlist. Plain figures exist only where a plain run does."""
    figures = {}
    for variant in VARIANTS:
        folder = run_folder(build, corner, variant, cell)
        if variant != "extracted" and not folder.is_dir():
            continue
        path = folder / job / "result.json"
        figures[variant] = reader(read_result(path, cell, variant), path)
    return figures


def figure_text(figures, variant, key, scale, digits):
    if variant not in figures:
        return "not run"
    if key not in figures[variant]:
        return "absent"
    return f"{scale * figures[variant][key]:.{digits}f}"


def section_static(build, corner, built):
    leakage, capacitance, slews = {}, {}, {}
    for cell in built:
        short = cells.short_name(cell["name"])
        leakage[short] = static_figures(build, corner, cell, "leakage", leakage_states)
        capacitance[short] = static_figures(build, corner, cell, "capacitance", pin_capacitances)
        path = run_folder(build, corner, "extracted", cell) / "capacitance" / "result.json"
        slews[short] = value(read_result(path, cell, "extracted"), "slew", str(path))

    out = ["## 5. Leakage and pin capacitance", "",
           "Leakage was measured by each cell's leakage job in every legal state of its inputs "
           "and stored output, and pin capacitance by its capacitance job. The figures are "
           f"read from build/run/{corner}/NETLIST/CELL/JOB/result.json, written by "
           f"`chelta run --corner {corner} --variant NETLIST CELL JOB`. A cell has plain "
           f"figures only where build/run/{corner}/plain/CELL exists, and is marked not run "
           "elsewhere.", "",
           "### 5.1 Leakage", "",
           "Table 5.1 gives the least, mean and greatest leakage over the states of each "
           "cell, in pW.", ""]
    rows = []
    for short, figures in leakage.items():
        for variant in VARIANTS:
            if variant not in figures:
                rows.append([short, variant] + ["not run"] * 4)
                continue
            summary = leakage_summary(figures[variant])
            rows.append([short, variant, summary["states"], f"{1e12 * summary['least']:.2f}",
                         f"{1e12 * summary['mean']:.2f}", f"{1e12 * summary['greatest']:.2f}"])
    header = ["Cell", "Netlist", "States", "Least (pW)", "Mean (pW)", "Greatest (pW)"]
    out += [table(header, rows, right=(2, 3, 4, 5)), ""]

    number = 1
    for short, figures in leakage.items():
        number += 1
        out += [f"Table 5.{number} gives the leakage of {short} in each state, in pW.", ""]
        states = list(dict.fromkeys(key for result in figures.values() for key in result))
        rows = [[f"`{state}`"] + [figure_text(figures, variant, state, 1e12, 2)
                                  for variant in VARIANTS] for state in states]
        out += [table(["State"] + [f"{variant} (pW)" for variant in VARIANTS], rows,
                      right=(1, 2)), ""]

    out += ["### 5.2 Pin capacitance", "",
            f"Table 5.{number + 1} gives the input pin capacitance of each cell, in fF, "
            "measured with the "
            "input ramp of its capacitance job.", ""]
    rows = []
    for short, figures in capacitance.items():
        keys = list(dict.fromkeys(key for result in figures.values() for key in result))
        rows += [[short, pin, edge, f"{1e9 * slews[short]:.4f}"]
                 + [figure_text(figures, variant, (pin, edge), 1e15, 4) for variant in VARIANTS]
                 for pin, edge in keys]
    header = ["Cell", "Pin", "Edge", "Ramp (ns)"] + [f"{variant} (fF)" for variant in VARIANTS]
    out += [table(header, rows, right=(3, 4, 5)), ""]
    return out


def section_inverter(build, corner):
    path = Path(build) / "run" / corner / "inverter" / "result.json"
    out = ["## 6. Inverter hand check", ""]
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
    out = ["## 7. Energy gate", ""]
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


def section_constraints(build, corner, description, runs, excluded_path=None):
    limits, excluded = read_gate_limits(excluded_path)
    tables = gate_tables(build, corner, description, limits, excluded)
    folder = Path(build) / "checks" / corner
    listed = excluded_path or "cells/excluded.toml"
    bound = (f"{limits['percent']:g} % of the run or {1e12 * limits['second']:g} ps, "
             "whichever is larger")
    out = ["## 8. Constraints", "",
           "`chelta check constraints` runs each constraint table on a fresh `signoff extract` "
           "of the cell and compares every run with the table as OpenSTA interpolates it. The "
           "unseen points lie one third of the way, in the logarithm of the slew, into the "
           "first, a middle and the last interval of each axis, and one more lies in every "
           "interval that the midpoint rule halved as often as it may. The grid point is the "
           "middle point of the table's own grid, where the table holds a measurement of its "
           f"own. An unseen point passes within {bound}. The grid point must repeat within "
           f"{1e12 * limits['grid']:g} ps. The bounds are read from checks/limits.toml.", "",
           "A pulse width has a single axis, and a width that equals its ramp is the ramp "
           "whatever the netlist, so the pulse gate places its points by the widths that the "
           "table holds. The grid point is the middle one of the slews whose width is above "
           "its ramp. The three unseen points lie in the first, a middle and the last of the "
           "intervals below the first slew whose width meets its ramp, or of every interval "
           "where none does. Where fewer than three intervals lie there, the three points "
           "share them, evenly spaced in the logarithm inside each. A run that returns its "
           "ramp is on the ramp and is not judged, because it proves nothing about the table. "
           "A pulse table with no judged unseen point fails.", "",
           f"A table that {listed} lists is left out of the written library and is judged "
           "against the table of its stored grid. The reason that its entry gives (`by`) sets "
           "the outcome. A table left out for its own miss (`gate`, the default) stands as a "
           "listed miss while it misses and fails once it passes. A table left out for "
           "signoff's check (`signoff`) must still pass its own gate. A table left out because "
           "its grid has not been through the midpoint rule (`grid`) stays out and is "
           "reported as not refined, whether its unseen points pass or miss. The grid point "
           "must repeat whatever the reason.", ""]

    # Gate results of each table
    out += ["### 8.1 Gate results", "",
            f"Each table's figures are read from {folder}/constraint_SHORT_PIN_TYPE_EDGE.json, "
            "where SHORT is the cell's name without its library prefix, written by `chelta "
            f"check constraints --corner {corner} CELL`. CI gates part of the tables and "
            "`make signoff-full` gates them all. A table without a file is marked not run by "
            "the gate in this build and is never counted as a pass.", ""]
    if not tables:
        return out + ["The cell description holds no constraint table, so no figure is "
                      "given.", ""]

    out += ["Table 8.1 gives, for each table, how many unseen runs were judged out of those "
            "made and how many returned their ramp, and how many judged points lie within the "
            "bound. It gives the worst judged point as the gate ranks them (by the error over "
            "its allowed error), in ps and in percent of the run, and the error of the repeat "
            "at the grid point. Every error is the table less the run, and a percentage is "
            "taken over the size of the run, so a table above the run is positive.", ""]
    rows = []
    for entry in tables:
        row = [cells.short_name(entry.cell["name"]), entry.constraint["pin"],
               entry.constraint["related"], entry.constraint["timing_type"], entry.edge,
               entry.library]
        if entry.unseen is None:
            rows.append(row + ["not run"] * 5 + [entry.result])
            continue
        worst = entry.worst
        if worst is None:
            figures = ["none"] * 3
        else:
            share = relative_error(worst)
            within = sum(verdict.passed for verdict in entry.unseen)
            figures = [f"{within} of {len(entry.unseen)}", f"{1e12 * worst.error:+.3f}",
                       "run is 0 ps" if share is None else signed(100 * share)]
        rows.append(row + [entry.judged] + figures + [f"{1e12 * entry.grid.error:+.3f}",
                                                      entry.result])
    header = ["Cell", "Pin", "Related", "Timing type", "Edge", "Library", "Judged",
              "Within bound", "Worst (ps)", "Worst (%)", "Repeat (ps)", "Gate"]
    out += [table(header, rows, right=(8, 9, 10)), ""]

    # Tally, with every kind of failure apart
    results = Counter(entry.result for entry in tables)
    failed = sum(count for result, count in results.items() if result.startswith("FAIL"))
    unrefined = [results[OUTCOMES["grid"][passed]] for passed in (True, False)]
    tally = (f"Of the {len(tables)} tables, {results['pass']} passed, "
             f"{results['listed miss']} stand as listed misses, {sum(unrefined)} are left out "
             f"on grids not yet refined ({unrefined[0]} within the bound and {unrefined[1]} "
             f"missing it), {failed} failed and {results['not run by the gate in this build']} "
             "were not run by the gate in this build.")
    if failed:
        tally += (f" Of those that failed, {results['FAIL']} missed the bound in the written "
                  f"library, {results[OUTCOMES['gate'][True]]} are listed as misses but pass, "
                  f"{results[OUTCOMES['signoff'][False]]} are left out for signoff and miss "
                  f"their own gate, {results[ALL_ON_RAMP]} returned their ramp at every unseen "
                  f"run and {results[GRID_MISS]} did not repeat at the grid point.")
    out += [tally, ""]

    stray = sorted(set(folder.glob("constraint_*.json")) - {entry.path for entry in tables})
    if stray:
        out += ["These gate files name no described table and were not read: "
                f"{listing([path.name for path in stray])}.", ""]

    # Signed errors by class, of judged points only
    run = [entry for entry in tables if entry.unseen is not None]
    points = {name: [verdict for entry in run if entry.kind == name for verdict in entry.unseen]
              for name in CONSTRAINT_CLASSES}
    points = {"all": [verdict for verdicts in points.values() for verdict in verdicts], **points}
    measured = {name: verdicts for name, verdicts in points.items() if verdicts}
    out += ["### 8.2 Error histogram", ""]
    if not measured:
        return out + ["No unseen point was judged in this build, so no histogram or share "
                      "is given.", ""] + constraint_median(runs, corner) + \
            fixed_points(build, corner, limits)

    empty = [name for name in CONSTRAINT_CLASSES if name not in measured]
    if empty:
        classes, pronoun = ("class", "it") if len(empty) == 1 else ("classes", "them")
        out += [f"No point of the {classes} {listing(empty)} was judged in this build, so "
                f"no column or figure is given for {pronoun} below.", ""]

    errors = {name: [relative_error(v) for v in verdicts if v.direct]
              for name, verdicts in measured.items()}
    out += ["Table 8.2 counts the signed errors (%) of every judged unseen point of the files "
            f"read for Table 8.1 in bins of {BIN_WIDTH} %, each bin holding its lower edge. A "
            "run on the ramp is not judged and is not counted here or in Table 8.3.", ""]
    zero = len(measured["all"]) - len(errors["all"])
    if zero:
        out += [f"{zero} points have a run of exactly 0 ps and so no percentage. They are "
                "left out of the histogram and counted in Table 8.3.", ""]
    counted = {name: values for name, values in errors.items() if values}
    if counted:
        out += [histogram_table(counted), ""]

    out += [f"Table 8.3 gives the share of judged unseen points within the bound ({bound}) in "
            "each class.", ""]
    rows = []
    for name, verdicts in measured.items():
        within = sum(verdict.passed for verdict in verdicts)
        rows.append([name, len(verdicts), within, f"{100 * within / len(verdicts):.1f}"])
    out += [table(["Class", "Points", "Within bound", "Share (%)"], rows, right=(1, 2, 3)), ""]
    return out + constraint_median(runs, corner) + fixed_points(build, corner, limits)


def read_point(path, point, limits):
    """The verdict of one fixed point's gate file, refused where it disagrees with the bound."""
    result = read_json(path, "fixed point result")
    where = str(path)
    if field(result, "item", where) != point["item"] or \
            field(result, "history", where) != point["history"]:
        raise ReportError(f"{path} holds another point than {point['item']} "
                          f"({point['history']})")
    points = field(result, "points", where)
    if not isinstance(points, list) or len(points) != 1:
        raise ReportError(f"{path} does not hold one verdict")
    figures = {key: value(points[0], key, where)
               for key in ("slew", "load", "table", "direct", "error", "allowed")}
    passed = field(points[0], "passed", where)
    bound = max(limits["percent"] / 100 * abs(figures["direct"]), limits["second"])
    if not isinstance(passed, bool) or not math.isclose(figures["allowed"], bound,
                                                        rel_tol=1e-9) or \
            not math.isclose(figures["error"], figures["table"] - figures["direct"],
                             rel_tol=1e-9, abs_tol=1e-18) or \
            passed != (abs(figures["error"]) <= figures["allowed"]):
        raise ReportError(f"{path}: the verdict disagrees with its figures or the bound")
    if not all(math.isclose(figures[key], wanted, rel_tol=1e-9)
               for key, wanted in zip(("slew", "load"), point["slews"])):
        raise ReportError(f"{path} was run at other slews than the limits file gives")
    return figures, passed, str(field(result, "library", where))


def fixed_points(build, corner, limits):
    """Each fixed point of the limits file with the verdict that the gate last wrote."""
    try:
        fixed = constraint_gate.read_points()
    except GateError as error:
        raise ReportError(str(error)) from None
    folder = Path(build) / "checks" / corner
    out = ["### 8.4 Fixed points", "",
           "Each fixed point of checks/limits.toml is searched from one start history alone on "
           "a fresh extraction and judged against the table by the bound of the unseen points. "
           "`make gates` runs them on the merged committed files and `make signoff-full` with "
           "each cell's tables. Table 8.5 gives the verdict that the gate last wrote in "
           f"{folder}/point_*.json, with the library that it read.", ""]
    rows = []
    for point in fixed:
        path = constraint_gate.point_path(folder, point)
        slews = f"{1e9 * point['slews'][0]:.4g}, {1e9 * point['slews'][1]:.4g}"
        if not path.exists():
            rows.append([point["item"], point["history"], slews] + ["not run"] * 5)
            continue
        figures, passed, library = read_point(path, point, limits)
        rows.append([point["item"], point["history"], slews,
                     f"{1e12 * figures['table']:.3f}", f"{1e12 * figures['direct']:.3f}",
                     f"{1e12 * figures['error']:+.3f}", f"{1e12 * figures['allowed']:.3f}",
                     f"{'pass' if passed else 'FAIL'} ({library})"])
    header = ["Table", "Start", "Slews (ns)", "Table (ps)", "Run (ps)", "Error (ps)",
              "Allowed (ps)", "Gate (library)"]
    return out + [table(header, rows, right=(3, 4, 5, 6)), ""]


def constraint_median(runs, corner):
    key = f"kit_median_error_{corner}_constraints_pct"
    out = ["### 8.3 Median against the kit", "",
           "The reference check of `signoff run` compares the written constraint tables with "
           f"the kit's and records the median absolute error as {key} in the figures of the "
           "run's build/signoff/RUN/report.json. signoff judges it only where a [[goal]] of the "
           "configuration bounds it, and otherwise notes it. Table 8.4 gives the figure of each "
           "run read, with the run's goals check and the reference check's note on "
           "constraints.", ""]
    rows = []
    for name, report in runs.items():
        if report is None:
            rows.append([name] + ["not run in this build"] * 3)
            continue
        figure = (f"{signoff_figure(report, corner, 'constraints'):.2f}"
                  if key in report["figures"] else "absent from report.json")
        checks = report["checks"]
        notes = [note for note in checks.get("reference", {}).get("notes", [])
                 if isinstance(note, str) and "constraint" in note]
        rows.append([name, figure, checks.get("goals", {}).get("status", "absent"),
                     " ".join(notes) or "none"])
    header = ["Run", "Median (%)", "goals check", "Note of the reference check"]
    out += [table(header, rows, right=(1,)), ""]
    if not any(report is not None and key in report["figures"] for report in runs.values()):
        out += [f"No run read records {key}, so no constraint median is given.", ""]
    return out


def section_kit_power(build, corner):
    out = ["## 9. Kit power comparison", ""]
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


def section_budget(path, build, corner):
    # chelta.timing imports this module, so it is imported here
    from .timing import CELL_HEADER, CLASS_HEADER, cell_rows, class_rows, read_jobs

    out = ["## 10. Budget", "", "### 10.1 Timed runs", ""]
    if Path(path).exists():
        rows = [[row["run"], row["cores"], f"`{row['command']}`", f"{row['seconds']:.1f}",
                 f"{row['seconds'] / 60:.1f}"] for row in read_timings(path)]
        out += [f"The timed runs below were read from {path}.", ""]
        out += [table(["Run", "Cores", "Command", "Seconds", "Minutes"], rows,
                      right=(1, 3, 4)), ""]
    else:
        out += [f"No timed run is recorded, because {path} is missing.", ""]

    jobs = read_jobs(build, corner)
    out += ["### 10.2 CPU time of the jobs", "",
            f"Every job under build/run/{corner} records in its result.json the CPU time of "
            "its own process and of the ngspice processes that it ran. A result without it "
            "stops this report. Table 10.1 gives the jobs and CPU time of each make target "
            f"class, {len(jobs)} jobs in all. `python -m chelta.timing --corner {corner}` "
            f"writes the same figures with each class of each cell in "
            f"build/reports/timing_{corner}.md.", "",
            table(CLASS_HEADER, class_rows(jobs), right=(1, 2, 3, 4)), "",
            "Table 10.2 gives them by cell and netlist.", "",
            table(CELL_HEADER, cell_rows(jobs), right=(2, 3, 4, 5)), ""]
    return out


def change_place(change):
    place = change.place
    return [cells.short_name(change.cell), place.pin, place.related or "none",
            f"`{place.when}`" if place.when else "none"]


def change_point(change):
    return [f"{1e9 * change.slew:.4f}" if change.slew is not None else "none",
            f"{1e15 * change.load:.2f}" if change.load is not None else "none"]


def change_percent(change, digits):
    return "base is 0" if change.percent is None else f"{change.percent:+.{digits}f}"


def section_change(build, corner, built, base):
    out = ["## 11. Change from the base library", ""]
    if base is None:
        return out + ["No base revision was given (`--base REV`), so no change from a "
                      "previous library is given.", ""]

    folder = Path(build) / "cells" / corner
    written = {cell["name"]: folder / f"{cell['name']}.lib" for cell in built}
    unwritten = [name for name, path in written.items() if not path.exists()]
    written = {name: path for name, path in written.items() if path.exists()}
    change = compare_build(base, written, corner)
    commit, _ = source_state()

    named = change.revision if change.revision == change.commit else \
        f"{change.revision} (commit {change.commit})"
    out += [f"The per-cell Liberty files that this build wrote (build/cells/{corner}/CELL.lib) "
            f"are compared with the committed files lib/{corner}/CELL.lib of the base "
            f"revision {named}, read by `git show`. The build's source commit is {commit}, "
            "and Section 1 tells whether it had uncommitted changes. Every figure is the "
            "build less the base, "
            "read in each file's own units, and a percentage is taken over the size of the "
            "base value. A table whose index differs between the two files is marked grid "
            "changed and given no figure.", ""]
    short = [cells.short_name(name) for name in change.compared]
    out += [f"Cells compared: {listing(short)}." if short else
            "No cell has a Liberty file both in this build and at the base revision, so no "
            "table is compared.", ""]
    if unwritten:
        out += ["These built cells have no Liberty file in this build and are not compared: "
                f"{listing([cells.short_name(name) for name in unwritten])}.", ""]
    base_only = [cells.short_name(name) for name in change.base_only if name not in unwritten]
    if base_only:
        out += ["These cells have a committed file at the base revision but were not built: "
                f"{listing(base_only)}.", ""]
    if change.build_only:
        out += ["These cells have a file in this build but none at the base revision: "
                f"{listing([cells.short_name(name) for name in change.build_only])}.", ""]
    if not short:
        return out

    # Energy at the largest load
    out += ["### 11.1 Energy at the largest load", "",
            "Table 11.1 gives each rise_power and fall_power table that has a load axis "
            "at the largest load of its index, at the slew where the change is greatest in "
            "size, in fJ.", ""]
    rows = []
    for entry in change.energy:
        row = change_place(entry) + [entry.place.edge]
        if entry.status != "compared":
            rows.append(row + [entry.status] + [""] * 5)
            continue
        rows.append(row + change_point(entry) + [
            f"{1e15 * entry.old:.3f}", f"{1e15 * entry.new:.3f}",
            f"{1e15 * entry.difference:+.3f}", change_percent(entry, 2)])
    header = ["Cell", "Pin", "Related", "When", "Edge", "Slew (ns)", "Load (fF)", "Base (fJ)",
              "Build (fJ)", "Change (fJ)", "Change (%)"]
    out += [table(header, rows, right=(5, 6, 7, 8, 9, 10)) if rows else
            "The compared cells hold no internal power table with a load axis.", ""]

    # Delay and slew
    limit = 100 * TIMING_LIMIT
    out += ["### 11.2 Delay and slew", ""]
    if not change.timing:
        return out + [f"None of the {change.timing_compared} delay and slew tables compared "
                      f"moved by more than {limit:g} % of its base value at any point.", ""]
    out += [f"Table 11.2 lists the delay and slew tables (cell_rise, cell_fall, "
            f"rise_transition and fall_transition) in which some point moved by more than "
            f"{limit:g} % of its base value, out of {change.timing_compared} compared, with "
            "the point of the greatest relative move. Values are in ps, and a table only in "
            "one file or with a changed grid is always listed.", ""]
    rows = []
    for entry in change.timing:
        row = change_place(entry) + [entry.place.timing_type, entry.place.table]
        if entry.status != "compared":
            rows.append(row + [entry.status] + [""] * 4)
            continue
        rows.append(row + change_point(entry) + [f"{1e12 * entry.old:.3f}",
                                                  f"{1e12 * entry.new:.3f}",
                                                  change_percent(entry, 3)])
    header = ["Cell", "Pin", "Related", "When", "Timing type", "Table", "Slew (ns)",
              "Load (fF)", "Base (ps)", "Build (ps)", "Change (%)"]
    return out + [table(header, rows, right=(6, 7, 8, 9, 10)), ""]


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def energy_arc(description):
    cell = cells.find(description, ENERGY_CELL)
    for arc in cell.get("arc", []):
        if arc["related"] == ENERGY_RELATED and arc["output"] == ENERGY_OUTPUT:
            return cell, arc
    raise ReportError(f"{ENERGY_CELL} has no {ENERGY_RELATED} to {ENERGY_OUTPUT} arc")


def build_report(corner, build="build", timing=None, description=None, excluded=None,
                 base=None):
    build = Path(build)
    timing = Path(timing) if timing else Path("reports") / f"timing.{corner}.csv"

    # CI runs
    reports, references = {}, {}
    for variant, setup in VARIANTS.items():
        folder = build / "signoff" / setup["config"]
        reports[variant] = read_signoff(folder / "report.json", setup["config"])
        references[variant] = read_reference(folder / "models" / f"reference.{corner}.csv")

    # Further runs
    further = {}
    for name in FURTHER_RUNS:
        path = build / "signoff" / name / "report.json"
        further[name] = read_signoff(path, name) if path.exists() else None

    description = cells.load(description) if description else cells.load()
    built, absent = cell_set(build, corner, description)
    cell, arc = energy_arc(description)
    vdd = Kit(field(description, "kit", "cell description")).corner(corner).vdd

    command = f"python -m chelta.report --corner {corner}" + (f" --base {base}" if base else "")
    lines = [f"<!-- Generated by `{command}`. "
             "Do not edit; run the command again instead. -->",
             f"# Chelta {corner} characterisation report", "",
             f"This datasheet gathers the {corner} figures of the Chelta library of "
             f"{description.get('library', 'sky130_fd_sc_hd')} sequential cells. Each figure "
             "names the run that made it.", ""]
    lines += section_runs(reports, further, built, absent, build, corner)
    lines += section_kit(references, reports, corner)
    lines += section_internal(build, corner, built)
    lines += section_energy(arc_results(build, corner, cell, arc), vdd, corner, cell)
    lines += section_hidden(build, corner, built)
    lines += section_static(build, corner, built)
    lines += section_inverter(build, corner)
    lines += section_gate(build, corner)
    runs = {VARIANTS[variant]["config"]: report for variant, report in reports.items()}
    lines += section_constraints(build, corner, description, {**runs, **further}, excluded)
    lines += section_kit_power(build, corner)
    lines += section_budget(timing, build, corner)
    lines += section_change(build, corner, built, base)
    return "\n".join(lines).rstrip() + "\n"



def write_or_fail(name, out, produce, errors):
    """Write the text of produce() to out, or print the error it raised and return 1."""
    try:
        text = produce()
    except errors as error:
        print(f"{name}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chelta.report",
                                     description="Write the Markdown report of one corner.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True, help="Markdown file to write")
    parser.add_argument("--build", type=Path, default=Path("build"), help="build folder")
    parser.add_argument("--timing", type=Path, help="timing table (reports/timing.CORNER.csv)")
    parser.add_argument("--description", type=Path,
                        help="cell description (cells/sky130_fd_sc_hd.toml)")
    parser.add_argument("--excluded", type=Path,
                        help="list of items left out of the library (cells/excluded.toml)")
    parser.add_argument("--base", help="Git revision whose lib/CORNER/*.lib the build's "
                                       "per-cell Liberty is compared with")
    args = parser.parse_args(argv)

    return write_or_fail("report", args.out,
                         lambda: build_report(args.corner, args.build, args.timing,
                                              args.description, args.excluded, args.base),
                         (ReportError, KitError, DescriptionError, LibChangeError))


if __name__ == "__main__":
    sys.exit(main())
