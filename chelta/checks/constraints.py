# ----------------------------------------------------------------------
# constraints.py: setup, hold and pulse width at unseen points
# ----------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import numpy as np

from .. import constraints, measure, spice
from ..search import SearchError
from ..table import Table, TableError
from .energy import (LIMITS, GateError, Verdict, outcome, report, unseen_values,
                     written_cell)


# ----------------------------------------------------------------------
# Limits and judgement
# ----------------------------------------------------------------------
def read_limits(path=LIMITS):
    path = Path(path)
    if not path.exists():
        raise GateError(f"limits file {path} is missing")
    try:
        limits = tomllib.loads(path.read_text())["constraints"]
        percent, picoseconds = float(limits["percent"]), float(limits["ps"])
        grid = float(limits["grid_ps"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise GateError(f"limits file {path} has no readable [constraints] bound: "
                        f"{error}") from None
    if percent <= 0 or picoseconds <= 0 or grid <= 0:
        raise GateError(f"limits file {path}: constraint bounds must be positive")
    return {"percent": percent, "second": picoseconds * 1e-12, "grid": grid * 1e-12}


def judge(related, constrained, edge, table, direct, limits):
    """A table value against a direct run: 5 % of the run or 2 ps, the larger."""
    for value in (related, constrained, table, direct):
        if not np.isfinite(value):
            raise GateError(f"non-finite figure at {related:.4g} s, {constrained:.4g} s, {edge}")
    allowed = max(limits["percent"] / 100 * abs(direct), limits["second"])
    error = float(table) - float(direct)
    return Verdict(float(related), float(constrained), edge, float(table), float(direct),
                   error, allowed, bool(abs(error) <= allowed))


def item_name(cell, constraint, edge):
    from ..liberty import constraint_item

    return constraint_item(cell, constraint, edge)


# ----------------------------------------------------------------------
# Grid refinement
# ----------------------------------------------------------------------
MAX_REFINEMENTS = 3       # halvings of each interval of the kit's index


def interval_depth(kit_axis, low, high):
    """How many times the rule has halved the kit interval that holds low to high."""
    for start, end in zip(kit_axis, kit_axis[1:]):
        if start - 1e-18 <= low and high <= end + 1e-18:
            if not high > low:
                raise GateError(f"interval {low:.4g} to {high:.4g} s is empty")
            return max(0, math.ceil(math.log2((end - start) / (high - low)) - 1e-6))
    raise GateError(f"interval {low:.4g} to {high:.4g} s lies outside the kit index {kit_axis}")


def midpoint_pairs(related, constrained, kit_related, kit_constrained):
    """Midpoints that the rule probes: each interval not yet halved three times, on every line.

    A pulse width's midpoint takes the same slew on both axes.
    """
    def open_middles(axis, kit_axis):
        return [0.5 * (a + b) for a, b in zip(axis, axis[1:])
                if interval_depth(kit_axis, a, b) < MAX_REFINEMENTS]

    if constrained is None:
        return [(r, r) for r in open_middles(related, kit_related)]
    pairs = [(r, c) for r in related for c in open_middles(constrained, kit_constrained)]
    return pairs + [(r, c) for r in open_middles(related, kit_related) for c in constrained]


def midpoint_verdicts(points, middles, limits, pulse=False):
    """Each midpoint against the linear value of its two grid neighbours, with its axis.

    points hold the grid and middles the midpoints of intervals of either
    axis, each on a grid line of the other.
    """
    def key(related, constrained):
        return (round(related, 18), None if pulse else round(constrained, 18))

    grid = {key(p["related_slew"], p["constrained_slew"]): p["value"] for p in points}
    related = sorted({k[0] for k in grid})
    constrained = None if pulse else sorted({k[1] for k in grid})
    verdicts = []
    for middle in middles:
        r, c = key(middle["related_slew"], middle["constrained_slew"])
        if r in related:
            if pulse:
                raise GateError(f"pulse midpoint {r:.4g} s lies on the grid")
            axis, along, fixed = constrained, c, r
            corner = lambda value: grid.get((fixed, value))
        else:
            axis, along, fixed = related, r, c
            corner = lambda value: grid.get((value, fixed))
        below = max((v for v in axis if v < along), default=None)
        above = min((v for v in axis if v > along), default=None)
        if below is None or above is None or corner(below) is None or corner(above) is None:
            raise GateError(f"midpoint at {r:.4g} s, {c} has no grid values around it")
        share = (along - below) / (above - below)
        linear = corner(below) + share * (corner(above) - corner(below))
        verdict = judge(middle["related_slew"], middle["constrained_slew"], "", linear,
                        middle["value"], limits)
        verdicts.append((verdict, "related" if r not in related else "constrained"))
    return verdicts


def over_half(verdict):
    return abs(verdict.error) > 0.5 * verdict.allowed


def refinement_needs(points, middles, limits, pulse=False):
    """Midpoints whose value misses the linear value of their neighbours by half the bound.

    Each returned verdict's midpoint must join its axis.
    """
    return [(verdict, axis) for verdict, axis in midpoint_verdicts(points, middles, limits, pulse)
            if over_half(verdict)]


# ----------------------------------------------------------------------
# Written tables
# ----------------------------------------------------------------------
def written_tables(library, cell, constraint, edges=None):
    """rise_constraint and fall_constraint of a constraint in s, by edge."""
    group, units, path = written_cell(library, cell)
    pins = [p for p in group.get_groups("pin") if str(p.args[0]).strip('"') == constraint["pin"]]
    if len(pins) != 1:
        raise GateError(f"{path}: {cell['name']} has no single pin {constraint['pin']}")
    timings = [t for t in pins[0].get_groups("timing")
               if str(t["related_pin"]).strip('"') == constraint["related"]
               and str(t["timing_type"]).strip('"') == constraint["timing_type"]]
    if len(timings) != 1:
        raise GateError(f"{path}: {len(timings)} {constraint['timing_type']} groups of "
                        f"{constraint['pin']} related to {constraint['related']}, not one")
    tables = {}
    for edge in edges or constraints.constraint_edges(constraint):
        found = timings[0].get_groups(f"{edge}_constraint")
        if len(found) != 1:
            raise GateError(f"{path}: {constraint['pin']} {constraint['timing_type']} has no "
                            f"single {edge}_constraint")
        try:
            index_1 = [float(v) for v in found[0].get_array("index_1")[0]]
            values = np.asarray(found[0].get_array("values"), dtype=float) * units["time"]
            if constraint["timing_type"] == "min_pulse_width":
                tables[edge] = Table(index_1, values=values.ravel().tolist())
            else:
                index_2 = [float(v) for v in found[0].get_array("index_2")[0]]
                tables[edge] = Table(index_1, index_2, values.tolist())
        except (TableError, KeyError, ValueError, TypeError, IndexError) as error:
            raise GateError(f"{path}: {edge}_constraint of {constraint['pin']} is garbled: "
                            f"{error}") from None
    return tables, units


def lookup(table, units, related, constrained, pulse):
    if pulse:
        return float(table.lookup(related / units["time"]))
    return float(table.lookup(related / units["time"], constrained / units["time"]))


# ----------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------
def unseen_pairs(related, constrained):
    """The fixed unseen points of a table: every pair of each axis's unseen values."""
    if constrained is None:
        return [(value, value) for value in unseen_values(related)]
    return [(r, c) for r in unseen_values(related) for c in unseen_values(constrained)]


def halved_pairs(axes, kit_axes):
    """One unseen point in each interval that the rule stopped halving.

    The point lies a third of the way into the interval, in the logarithm,
    on the middle unseen value of the other axis. Intervals that the fixed
    list already covers are left to it.
    """
    def thirds(axis, kit_axis):
        covered = {0, (len(axis) - 1) // 2, len(axis) - 2}
        return [math.exp(math.log(a) + (math.log(b) - math.log(a)) / 3)
                for k, (a, b) in enumerate(zip(axis, axis[1:]))
                if k not in covered and interval_depth(kit_axis, a, b) >= MAX_REFINEMENTS]

    related, constrained = axes
    if constrained is None:
        return [(r, r) for r in thirds(related, kit_axes[0])]
    middle_related = unseen_values(related)[len(unseen_values(related)) // 2]
    middle_constrained = unseen_values(constrained)[len(unseen_values(constrained)) // 2]
    return ([(r, middle_constrained) for r in thirds(related, kit_axes[0])] +
            [(middle_related, c) for c in thirds(constrained, kit_axes[1])])


def grid_pair(related, constrained):
    """The middle grid point, where the table holds a measurement of its own."""
    middle = related[len(related) // 2]
    if constrained is None:
        return (middle, middle)
    return (middle, constrained[len(constrained) // 2])


def compare(points, table, units, limits, edge, pulse):
    return [judge(p["related_slew"], p["constrained_slew"], edge,
                  lookup(table, units, p["related_slew"], p["constrained_slew"], pulse),
                  p["value"], limits) for p in points]


def grid_check(point, table, units, limits, edge, pulse):
    """A fresh run at a grid point against its table entry, within the grid figure.

    The table holds its own measurement there, so this catches a netlist or
    a state that differs from the fresh extraction's, whatever the grid.
    """
    value = lookup(table, units, point["related_slew"], point["constrained_slew"], pulse)
    error = value - float(point["value"])
    return Verdict(float(point["related_slew"]), float(point["constrained_slew"]), edge,
                   value, float(point["value"]), error, limits["grid"],
                   bool(abs(error) <= limits["grid"]))


def measured_tables(points, pulse):
    """A table from stored grid results, in s on an index in ns, for an excluded edge."""
    related = sorted({p["related_slew"] for p in points})
    try:
        if pulse:
            values = {p["related_slew"]: p["value"] for p in points}
            return Table([r * 1e9 for r in related], values=[values[r] for r in related])
        constrained = sorted({p["constrained_slew"] for p in points})
        values = {(p["related_slew"], p["constrained_slew"]): p["value"] for p in points}
        return Table([r * 1e9 for r in related], [c * 1e9 for c in constrained],
                     [[values[r, c] for c in constrained] for r in related])
    except (KeyError, TableError) as error:
        raise GateError(f"stored constraint results are not a full grid: {error}") from None


def table_axes(table, units):
    """Related and constrained slews of a table's own index, in s."""
    related = [float(v) * units["time"] for v in table.index_1]
    if table.index_2 is None:
        return related, None
    return related, [float(v) * units["time"] for v in table.index_2]


def check_constraint(run_context, cell, constraint, kit_axes, library, limits, excluded, checks,
                     stored):
    """Each edge of a constraint at its unseen points and its middle grid point.

    The points are placed on each table's own grid, as written or, for an
    excluded edge, as stored by its job, and one more lies in every interval
    that the rule halved as often as it may. The unseen points are judged by
    the bound and may stand as a listed miss. The grid point must repeat
    within the grid figure in every case.
    """
    from .. import cells as descriptions

    pulse = constraint["timing_type"] == "min_pulse_width"
    edges = constraints.constraint_edges(constraint)
    written = [e for e in edges if item_name(cell, constraint, e) not in excluded]
    tables, units = written_tables(library, cell, constraint, written) if written else ({}, {})
    results = []
    for edge in edges:
        item = item_name(cell, constraint, edge)
        if edge in written:
            table, table_units = tables[edge], units
        else:
            table, table_units = measured_tables(stored(constraint, edge), pulse), {"time": 1e-9}
        axes = table_axes(table, table_units)
        pairs = unseen_pairs(*axes) + halved_pairs(axes, kit_axes) + [grid_pair(*axes)]

        # An older run's file must not stand for a run that fails below
        short = descriptions.short_name(cell["name"])
        path = Path(checks) / (f"constraint_{short}_{constraint['pin']}_"
                               f"{constraint['timing_type']}_{edge}.json")
        path.unlink(missing_ok=True)
        job = f"constraint_{constraint['pin']}_{constraint['timing_type']}_{edge}"
        try:
            points = constraints.constraint_table(run_context(job), cell, constraint, edge,
                                                  pairs)["points"]
        except (measure.MeasureError, spice.SpiceError, SearchError,
                constraints.StimulusError) as error:
            results.append((False, [f"{item}: FAIL, direct run: {' '.join(str(error).split())}"]))
            continue
        verdicts = compare(points[:-1], table, table_units, limits, edge, pulse)
        passed, text = constraint_outcome(item, verdicts, excluded)
        lines = [text]
        grid = grid_check(points[-1], table, table_units, limits, edge, pulse)
        if not grid.passed:
            passed = False
            lines.append(f"{item}: FAIL, grid point {1e9 * grid.slew:.4g} ns, "
                         f"{1e9 * grid.load:.4g} ns: table {1e12 * grid.table:.3f} ps, run "
                         f"{1e12 * grid.direct:.3f} ps, allowed {1e12 * grid.allowed:.3f} ps")
        report(path, item, verdicts + [grid], text)
        results.append((passed, lines))
    return results


CONSTRAINT_UNITS = ((1e12, "ps"), (1e9, "ns"), (1e9, "ns"))


def constraint_outcome(item, verdicts, excluded):
    return outcome(item, verdicts, excluded, CONSTRAINT_UNITS)
