# ----------------------------------------------------------------------
# energy.py: internal energy at unseen points against ngspice
# ----------------------------------------------------------------------
import json
import math
import os
import subprocess
import tomllib
from dataclasses import asdict
from pathlib import Path

import numpy as np

from .. import cells, jobs, measure, spice
from ..refinement import Verdict, midpoints
from ..table import Table, TableError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "checks" / "limits.toml"
EXCLUDED = ROOT / "cells" / "excluded.toml"


class GateError(Exception):
    pass


# ----------------------------------------------------------------------
# Limits and exclusions
# ----------------------------------------------------------------------
def read_limits(path=LIMITS):
    path = Path(path)
    if not path.exists():
        raise GateError(f"limits file {path} is missing")
    try:
        limits = tomllib.loads(path.read_text())["energy"]
        percent, femtojoule = float(limits["percent"]), float(limits["fj"])
        grid = float(limits["grid_fj"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise GateError(f"limits file {path} has no readable [energy] bound: {error}") from None
    if percent <= 0 or femtojoule <= 0 or grid <= 0:
        raise GateError(f"limits file {path}: energy bounds must be positive")
    return {"percent": percent, "joule": femtojoule * 1e-15, "grid": grid * 1e-15}


def read_lead_check(path=LIMITS):
    """The point, edge time and bound of the second simulation at a long lead."""
    path = Path(path)
    if not path.exists():
        raise GateError(f"limits file {path} is missing")
    try:
        entry = tomllib.loads(path.read_text())["energy"]["lead"]
        check = {"cell": str(entry["cell"]), "related": str(entry["related"]),
                 "output": str(entry["output"]), "edge": str(entry["edge"]),
                 "slew": float(entry["slew_ns"]) * 1e-9, "load": float(entry["load_pf"]) * 1e-12,
                 "t1": float(entry["edge_ns"]) * 1e-9, "bound": float(entry["fj"]) * 1e-15}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise GateError(f"limits file {path} has no readable [energy.lead] check: "
                        f"{error}") from None
    if check["edge"] not in ("rise", "fall") or min(check["slew"], check["load"], check["t1"],
                                                    check["bound"]) <= 0:
        raise GateError(f"limits file {path}: [energy.lead] needs rise or fall and positive "
                        "figures")
    return check


def read_stage_limits(path=LIMITS):
    """Bound of the stage's hand check against the through current, in percent."""
    path = Path(path)
    if not path.exists():
        raise GateError(f"limits file {path} is missing")
    try:
        figure = float(tomllib.loads(path.read_text())["stage"]["through_percent"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise GateError(f"limits file {path} has no readable [stage] bound: {error}") from None
    if figure <= 0:
        raise GateError(f"limits file {path}: through_percent must be positive")
    return {"through_percent": figure}


# Why an item is left out: its own gate misses, signoff's check fails it
# while the gate passes, or its grid has not been through the midpoint rule
REASONS = ("gate", "signoff", "grid")


def read_excluded(path=EXCLUDED):
    """Items left out of the written library: {item: {"error": text, "by": reason}}."""
    path = Path(path)
    if not path.exists():
        raise GateError(f"exclusion list {path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("excluded", [])
    except tomllib.TOMLDecodeError as error:
        raise GateError(f"exclusion list {path} is garbled: {error}") from None
    items = {}
    for entry in entries:
        if not entry.get("item") or not entry.get("error"):
            raise GateError(f"exclusion {entry} needs an item and its measured error")
        if entry.get("by", "gate") not in REASONS:
            raise GateError(f"exclusion {entry['item']} names {entry['by']!r}, not one of "
                            f"{', '.join(REASONS)}")
        if entry["item"] in items:
            raise GateError(f"exclusion {entry['item']} is listed twice")
        items[entry["item"]] = {"error": entry["error"], "by": entry.get("by", "gate")}
    return items


def listed_by(excluded, reason):
    """Items of an exclusion mapping left out for one reason."""
    return {item for item, entry in excluded.items() if entry["by"] == reason}


def item_name(cell, arc):
    return f"{cell['name']}/{arc['related']}-{arc['output']}/energy"


# ----------------------------------------------------------------------
# Unseen points and judgement
# ----------------------------------------------------------------------
def unseen_values(index):
    """One third of the way, in log, into the first, a middle and the last interval."""
    index = [float(v) for v in index]
    if len(index) < 2 or any(v <= 0 for v in index) or any(
            b <= a for a, b in zip(index, index[1:])):
        raise GateError(f"index {index} needs two or more increasing positive points")
    intervals = sorted({0, (len(index) - 1) // 2, len(index) - 2})
    return [math.exp(math.log(index[k]) + (math.log(index[k + 1]) - math.log(index[k])) / 3)
            for k in intervals]


def judge(slew, load, edge, table, direct, limits):
    """A table energy against a direct run: 5 % of the run or 2 fJ, the larger."""
    for value in (slew, load, table, direct):
        if not np.isfinite(value):
            raise GateError(f"non-finite figure at {slew:.4g} s, {load:.4g} F, {edge}")
    allowed = max(limits["percent"] / 100 * abs(direct), limits["joule"])
    error = float(table) - float(direct)
    return Verdict(float(slew), float(load), edge, float(table), float(direct), error,
                   allowed, bool(abs(error) <= allowed))


def grid_point(index):
    """The middle point of an index, where the edge check runs."""
    if not index:
        raise GateError("empty index")
    return index[len(index) // 2]


def edge_check(point, tables, units, limits, edges=("rise", "fall")):
    """Each edge of a fresh run at a grid point against its table entry.

    The allowed error is the limits' grid figure, so a swapped rise and fall
    shows even where the two differ by less than the gate's bound.
    """
    verdicts = []
    x1, x2 = point["slew"] / units["time"], point["load"] / units["capacitance"]
    for edge in edges:
        table, direct = tables[f"{edge}_power"].lookup(x1, x2), point[edge]["internal"]
        error = float(table) - float(direct)
        verdicts.append(Verdict(float(point["slew"]), float(point["load"]), edge, float(table),
                                float(direct), error, limits["grid"],
                                bool(abs(error) <= limits["grid"])))
    return verdicts


def worst(verdicts):
    if not verdicts:
        raise GateError("no point was judged")
    return max(verdicts, key=lambda v: v.share)


# ----------------------------------------------------------------------
# Load-axis refinement
# ----------------------------------------------------------------------
def refinement_needs(points, middles, slews, loads, limits, edges=("rise", "fall")):
    """Load midpoints whose energy misses the linear value of its row by half the bound.

    points are the grid measurements and middles the measurements at the load
    midpoints of each row. Each returned midpoint must join the load axis.
    """
    grid = {(round(p["slew"], 18), round(p["load"], 21)): p for p in points}
    needs = []
    for middle in middles:
        row = round(middle["slew"], 18)
        below = max((c for c in loads if c < middle["load"]), default=None)
        above = min((c for c in loads if c > middle["load"]), default=None)
        if below is None or above is None:
            raise GateError(f"load midpoint {middle['load']:.4g} F lies outside the grid")
        try:
            low, high = grid[row, round(below, 21)], grid[row, round(above, 21)]
        except KeyError:
            raise GateError(f"no grid measurement around load midpoint {middle['load']:.4g} F "
                            f"at slew {middle['slew']:.4g} s") from None
        share = (middle["load"] - below) / (above - below)
        for edge in edges:
            linear = low[edge]["internal"] + share * (high[edge]["internal"] -
                                                      low[edge]["internal"])
            verdict = judge(middle["slew"], middle["load"], edge, linear,
                            middle[edge]["internal"], limits)
            if abs(verdict.error) > 0.5 * verdict.allowed:
                needs.append(verdict)
    return needs


# ----------------------------------------------------------------------
# Written tables
# ----------------------------------------------------------------------
def library_units(top, path):
    """SI value of the written library's own time, capacitance and energy units."""
    try:
        time = cells.unit_scale(str(top["time_unit"]))
        volts = cells.unit_scale(str(top["voltage_unit"]))
        number, unit = [a.value for a in top.attributes if a.name == "capacitive_load_unit"][0]
        capacitance = float(number) * cells.unit_scale("1" + str(unit).strip('"'))
    except (KeyError, IndexError, ValueError, TypeError, cells.DescriptionError) as error:
        raise GateError(f"{path} has no readable units: {error}") from None
    return {"time": time, "capacitance": capacitance, "energy": volts * volts * capacitance}


def written_cell(library, cell):
    """The written library's cell group and units."""
    from liberty.parser import parse_liberty

    path = Path(library)
    if not path.exists():
        raise GateError(f"written library {path} is missing")
    try:
        top = parse_liberty(path.read_text())
    except Exception as error:
        raise GateError(f"written library {path} could not be parsed: {error}") from None
    units = library_units(top, path)
    found = [c for c in top.get_groups("cell") if str(c.args[0]).strip('"') == cell["name"]]
    if not found:
        raise GateError(f"{path} has no cell {cell['name']}")
    return found[0], units, path


def written_tables(library, cell, arc, edges=("rise", "fall")):
    """rise_power and fall_power of an arc in J, read by the library's own units."""
    group, units, path = written_cell(library, cell)
    energy_scale = units["energy"]
    pins = [p for p in group.get_groups("pin") if str(p.args[0]).strip('"') == arc["output"]]
    groups = [g for p in pins for g in p.get_groups("internal_power")
              if str(g["related_pin"]).strip('"') == arc["related"]]
    if len(groups) != 1:
        raise GateError(f"{path}: {len(groups)} internal_power groups of {arc['output']} "
                        f"related to {arc['related']} in {cell['name']}, not one")
    tables = {}
    for name in (f"{edge}_power" for edge in edges):
        table = groups[0].get_groups(name)
        if len(table) != 1:
            raise GateError(f"{path}: {cell['name']} {arc['output']} has no single {name}")
        try:
            index_1 = [float(v) for v in table[0].get_array("index_1")[0]]
            index_2 = [float(v) for v in table[0].get_array("index_2")[0]]
            values = np.asarray(table[0].get_array("values"), dtype=float) * energy_scale
            tables[name] = Table(index_1, index_2, values.tolist())
        except (TableError, KeyError, ValueError, TypeError, IndexError) as error:
            raise GateError(f"{path}: {name} of {cell['name']} is garbled: {error}") from None
    return tables, units


def written_hidden(library, cell, pin):
    """A pin's hidden-power tables in the written library, {when: {edge: Table}} in J."""
    group, units, path = written_cell(library, cell)
    pins = [p for p in group.get_groups("pin") if str(p.args[0]).strip('"') == pin]
    if len(pins) != 1:
        raise GateError(f"{path}: {cell['name']} has no single pin {pin}")
    groups = {}
    for group in pins[0].get_groups("internal_power"):
        when = [a.value for a in group.attributes if a.name == "when"]
        if not when:
            raise GateError(f"{path}: an internal_power group of {pin} has no when")
        tables = {}
        for edge in ("rise", "fall"):
            for table in group.get_groups(f"{edge}_power"):
                try:
                    index = [float(v) for v in table.get_array("index_1")[0]]
                    values = np.asarray(table.get_array("values"), dtype=float).ravel()
                    tables[edge] = Table(index, values=(values * units["energy"]).tolist())
                except (TableError, KeyError, ValueError, TypeError, IndexError) as error:
                    raise GateError(f"{path}: {edge}_power of {pin} is garbled: {error}") from None
        groups[str(when[0]).strip('"')] = tables
    return groups, units


def parse_when(when, cell, pin):
    """The state that a hidden group's when names, over every pin but its own."""
    names = [p for p in list(cell["inputs"]) + list(cell["outputs"]) if p != pin]
    state = {}
    for term in when.split("&"):
        term = term.strip()
        name = term.lstrip("!")
        if name not in names or name in state or term.count("!") > 1:
            raise GateError(f"when {when!r} of {pin} has a term {term!r} it cannot use")
        state[name] = 0 if term.startswith("!") else 1
    if set(state) != set(names):
        raise GateError(f"when {when!r} of {pin} does not name {', '.join(sorted(set(names) - set(state)))}")
    return state


def measured_tables(points, slews, loads, scale, edges=("rise", "fall")):
    """Tables an excluded arc would have had, from its stored measurements, in J."""
    from ..liberty import LibertyError, arc_tables

    try:
        tables = arc_tables(points, slews, loads, scale, edges)
    except LibertyError as error:
        raise GateError(f"stored measurements: {error}") from None
    index_1 = [s / scale["time"] for s in slews]
    index_2 = [c / scale["capacitance"] for c in loads]
    return ({f"{edge}_power": Table(index_1, index_2,
                                    (tables[f"{edge}_power"] * scale["energy"]).tolist())
             for edge in edges}, scale)


# ----------------------------------------------------------------------
# Direct runs
# ----------------------------------------------------------------------
def fresh_netlist(cell, folder):
    """A new extraction of the cell, apart from the staged netlist of record.

    signoff refuses two extractions of one cell into one folder at once, and
    the energy and constraint gates of a cell run side by side under make,
    so each gate process extracts into a folder of its own.
    """
    folder = Path(folder) / f"process_{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    status = subprocess.run(["signoff", "extract", "signoff/chelta.toml", cell["name"],
                             "--to", str(folder), "--out", str(folder / "signoff")],
                            cwd=ROOT, capture_output=True, text=True)
    netlist = folder / f"{cell['name']}.spice"
    if status.returncode != 0 or not netlist.exists():
        raise GateError(f"signoff extract of {cell['name']} failed: "
                        f"{(status.stdout + status.stderr).strip()[-300:]}")
    return netlist


def direct_runs(context, cell, arc, pairs):
    try:
        return jobs.arc_runner(arc)(context, cell, arc, pairs)["points"]
    except (measure.MeasureError, spice.SpiceError) as error:
        raise GateError(f"direct run of {cell['name']} failed: {error}") from None


def compare(points, tables, units, limits, edges=("rise", "fall")):
    verdicts = []
    for point in points:
        x1, x2 = point["slew"] / units["time"], point["load"] / units["capacitance"]
        for edge in edges:
            verdicts.append(judge(point["slew"], point["load"], edge,
                                  tables[f"{edge}_power"].lookup(x1, x2),
                                  point[edge]["internal"], limits))
    return verdicts


ENERGY_UNITS = ((1e15, "fJ"), (1e9, "ns"), (1e15, "fF"))


def outcome(item, verdicts, excluded, units=ENERGY_UNITS):
    """Pass, a listed miss, or a failure of the gate, with its line of text.

    units give the scale and name of the figure and of the two axes.
    """
    last = worst(verdicts)
    (scale, unit), (scale_1, unit_1), (scale_2, unit_2) = units
    text = (f"worst {100 * abs(last.error) / max(abs(last.direct), 1e-30):.2f} % "
            f"({scale * abs(last.error):.3f} {unit}, allowed {scale * last.allowed:.3f} {unit}; "
            f"table {scale * last.table:.3f} {unit}, run {scale * last.direct:.3f} {unit}) at "
            f"{scale_1 * last.slew:.4g} {unit_1}, {scale_2 * last.load:.4g} {unit_2}, "
            f"{last.edge}")
    passed = all(v.passed for v in verdicts)
    return judged_outcome(item, passed, text, excluded)


def judged_outcome(item, passed, text, excluded):
    """The gate's word on an item from its pass or miss and its exclusion reason.

    An item left out for signoff's check must still pass its own gate. An
    item left out because its grid was not refined stays out, pass or miss.
    An item left out for its own miss must miss, or it is to be removed.
    """
    if item not in excluded:
        return passed, f"{item}: {'pass' if passed else 'FAIL'}, {text}"
    reason = excluded[item]["by"]
    if reason == "signoff":
        if passed:
            return True, f"{item}: left out for signoff's check, own gate passes ({text})"
        return False, f"{item}: FAIL, left out for signoff's check and misses its own gate ({text})"
    if reason == "grid":
        return True, (f"{item}: left out, grid not refined, "
                      f"{'passes' if passed else 'misses'} ({text})")
    if passed:
        return False, f"{item}: listed as excluded but passes ({text}); remove it"
    return True, f"{item}: listed miss, {text}"


def report(path, item, verdicts, text, roles=None):
    """The gate's file of an item: its summary and every verdict, each with its role."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if roles is not None and len(roles) != len(verdicts):
        raise GateError(f"{item}: {len(roles)} roles for {len(verdicts)} verdicts")
    rows = [dict(asdict(v), share=v.share) for v in verdicts]
    if roles is not None:
        rows = [dict(row, role=role) for row, role in zip(rows, roles)]
    path.write_text(json.dumps({"item": item, "summary": text, "points": rows}, indent=1))


# ----------------------------------------------------------------------
# Arc gate
# ----------------------------------------------------------------------
def check_arc(context, cell, arc, axes, library, limits, excluded, stored, checks):
    """Run an arc at its unseen points and middle grid point, judge it and report it.

    stored(cell, arc) gives the tables of an excluded arc from its stored
    measurements, because such an arc is not in the written library.
    """
    from .. import cells as descriptions

    item = item_name(cell, arc)
    edges = tuple(arc.get("edges", ("rise", "fall")))
    slews, loads = axes

    # The grid point rides in the same ngspice process as the unseen points
    unseen = [(s, c) for s in unseen_values(slews) for c in unseen_values(loads)]
    runs = direct_runs(context, cell, arc, unseen + [(grid_point(slews), grid_point(loads))])
    if item in excluded:
        tables, units = stored(cell, arc)
    else:
        tables, units = written_tables(library, cell, arc, edges)
    verdicts = compare(runs[:-1], tables, units, limits, edges)
    verdicts += edge_check(runs[-1], tables, units, limits, edges)
    passed, text = outcome(item, verdicts, excluded)
    short = descriptions.short_name(cell["name"])
    report(Path(checks) / f"energy_{short}_{arc['related']}_{arc['output']}.json", item,
           verdicts, text)
    return passed, [text]


# ----------------------------------------------------------------------
# Second simulation at a long lead
# ----------------------------------------------------------------------
# The check's point names its index entry to five significant digits
# (162.06 fF for the kit's 162.058 fF)
INDEX_SHARE = 5e-5


def on_index(value, index, what):
    """The one index entry that value names."""
    found = [v for v in index if abs(v - value) <= INDEX_SHARE * abs(v)]
    if len(found) != 1:
        raise GateError(f"{what} {value:.6g} is not a point of the index {index}")
    return found[0]


def lead_verdict(check, table_value, direct):
    error = float(table_value) - float(direct)
    return Verdict(check["slew"], check["load"], check["edge"], float(table_value),
                   float(direct), error, check["bound"], bool(abs(error) <= check["bound"]))


def check_lead(context, cell, arc, axes, library, check, excluded, stored, checks):
    """One grid point run again with its measured edge long after the written state.

    The table's value came from an edge placed by the lead rule, so a rule
    too short for the load shows as a difference here.
    """
    from .. import cells as descriptions

    slews, loads = axes
    slew = on_index(check["slew"], slews, "slew")
    load = on_index(check["load"], loads, "load")
    item = item_name(cell, arc)
    try:
        (point,) = jobs.clock_to_output(context, cell, arc, [(slew, load)],
                                        t1=check["t1"])["points"]
    except (measure.MeasureError, spice.SpiceError) as error:
        raise GateError(f"second simulation of {item} failed: {error}") from None
    if item in excluded:
        tables, units = stored(cell, arc)
    else:
        tables, units = written_tables(library, cell, arc, (check["edge"],))
    table_value = tables[f"{check['edge']}_power"].lookup(slew / units["time"],
                                                          load / units["capacitance"])
    verdict = lead_verdict(check, table_value, point[check["edge"]]["internal"])
    text = (f"{item}: {'pass' if verdict.passed else 'FAIL'}, second simulation with the "
            f"edge at {1e9 * check['t1']:g} ns: table {1e15 * verdict.table:.3f} fJ, run "
            f"{1e15 * verdict.direct:.3f} fJ, difference {1e15 * verdict.error:+.3f} fJ "
            f"against {1e15 * check['bound']:g} fJ at {1e9 * slew:.4g} ns, {1e15 * load:.4g} "
            f"fF, {check['edge']}")
    short = descriptions.short_name(cell["name"])
    report(Path(checks) / f"energy_lead_{short}_{arc['related']}_{arc['output']}.json", item,
           [verdict], text)
    return verdict.passed, [text]


# ----------------------------------------------------------------------
# Hidden-power gate
# ----------------------------------------------------------------------
def _flop_order(cell, state):
    """A state with its pins in the cell's own order, so that its when is unique."""
    order = list(cell["inputs"]) + list(cell["outputs"])
    return {pin: state[pin] for pin in order if pin in state}


def hidden_plan(cell, pin, edge, groups, units):
    """What the hidden gate runs for one edge of a pin, and the table each run is judged by.

    Every still state of the cell's logic is run. It is judged by the group
    whose when names it, or against zero energy where no group does, so a
    when that names the wrong state fails on a value. A group that names a
    state in which the edge moves an output is returned apart, to be run on
    its own. The slews are the unseen points of the group's index and its
    middle point, in seconds, each with its role.
    """
    start = 0 if edge == "rise" else 1

    # Groups keyed by the state they name, whatever the order of their terms
    written, states = {}, {}
    for when, tables in groups.items():
        if edge not in tables:
            continue
        state = _flop_order(cell, dict(parse_when(when, cell, pin), **{pin: start}))
        key = jobs.when_of(state, pin)
        if key in written:
            raise GateError(f"{cell['name']} {pin} has two {edge}_power groups for {key}")
        written[key], states[key] = tables[edge], state
    if not written:
        raise GateError(f"{cell['name']} {pin} has no {edge}_power group")
    index = [float(v) for v in next(iter(written.values())).index_1]
    zero = Table(index, values=[0.0] * len(index))

    still = {}
    for state in jobs.hidden_states(cell, pin, edge):
        state = _flop_order(cell, state)
        still[jobs.when_of(state, pin)] = state
    judged = {when: (state, written.get(when, zero)) for when, state in still.items()}
    moving = {when: state for when, state in states.items() if when not in still}

    slews = [(value * units["time"], "unseen") for value in unseen_values(index)]
    slews.append((grid_point(index) * units["time"], "grid"))
    return judged, moving, slews


def hidden_verdicts(points, roles, tables, units, limits, edge):
    """Each hidden run against its table: the energy bound at unseen slews, the grid figure at the middle one."""
    if len(points) != len(roles):
        raise GateError(f"{len(points)} hidden runs for {len(roles)} planned points")
    verdicts = []
    for point, role in zip(points, roles):
        if point["when"] not in tables:
            raise GateError(f"hidden run in state {point['when']} has no table")
        table = float(tables[point["when"]].lookup(point["slew"] / units["time"]))
        if role == "unseen":
            verdicts.append(judge(point["slew"], 0.0, edge, table, point["energy"], limits))
        elif role == "grid":
            error = table - float(point["energy"])
            verdicts.append(Verdict(float(point["slew"]), 0.0, edge, table,
                                    float(point["energy"]), error, limits["grid"],
                                    bool(abs(error) <= limits["grid"])))
        else:
            raise GateError(f"hidden run has role {role!r}")
    return verdicts


def check_hidden(run_context, cell, pin, edge, groups, units, limits, excluded, checks):
    """Re-simulate a pin's written hidden groups of one edge in the states they name.

    run_context(name) stages a fresh run folder of that name and gives its
    job context.
    """
    from .. import cells as descriptions

    item = f"{cell['name']}/{pin}/hidden/{edge}"
    judged, moving, slews = hidden_plan(cell, pin, edge, groups, units)
    states = [state for state, _ in judged.values()]
    values = [slew for slew, _ in slews]
    try:
        points = jobs.hidden_power(run_context(f"hidden_{pin}_{edge}"), cell, pin, edge,
                                   states, values)["points"]
    except measure.MeasureError as error:
        return False, [f"{item}: FAIL, {error}"]
    roles = [role for _ in states for _, role in slews]
    verdicts = hidden_verdicts(points, roles, {w: t for w, (_, t) in judged.items()}, units,
                               limits, edge)
    passed, text = outcome(item, verdicts, excluded)
    lines = [text]

    # A group named after a state that the edge leaves moving is run in it
    for when, state in moving.items():
        try:
            jobs.hidden_power(run_context(f"hidden_{pin}_{edge}_moving"), cell, pin, edge,
                              [state], values)
            lines.append(f"{item}: FAIL, group {when} names a state in which {pin} "
                         f"{edge} moves an output by the cell's logic, and the run held it")
        except measure.MeasureError as error:
            lines.append(f"{item}: FAIL, group {when}: {' '.join(str(error).split())}")
        passed = False

    short = descriptions.short_name(cell["name"])
    report(Path(checks) / f"hidden_{short}_{pin}_{edge}.json", item, verdicts, lines[0])
    return passed, lines

