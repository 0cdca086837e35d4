# ----------------------------------------------------------------------
# constraints.py: setup, hold and pulse width at unseen points
# ----------------------------------------------------------------------
import json
import math
import tomllib
from pathlib import Path

import numpy as np

from .. import constraints, measure, refinement, spice
from ..refinement import GridError, Verdict
from ..search import RESOLUTION, SearchError
from ..table import Table, TableError
from .energy import LIMITS, GateError, outcome, report, unseen_values, written_cell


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
    try:
        return refinement.judge(related, constrained, edge, table, direct, limits)
    except GridError as error:
        raise GateError(str(error)) from None


def item_name(cell, constraint, edge):
    from ..liberty import constraint_item

    return constraint_item(cell, constraint, edge)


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
        try:
            closed = refinement.closed_intervals(axis, kit_axis)
        except GridError as error:
            raise GateError(str(error)) from None
        return [math.exp(math.log(a) + (math.log(b) - math.log(a)) / 3)
                for k, (a, b) in enumerate(zip(axis, axis[1:]))
                if k not in covered and any(refinement.same(a, low) and refinement.same(b, high)
                                            for low, high in closed)]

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


# ----------------------------------------------------------------------
# Pulse widths on their ramp
# ----------------------------------------------------------------------
def on_ramp(width, ramp):
    """Whether a width is its ramp, to the search's resolution.

    The search never returns a width below its ramp, so one is refused.
    """
    if width < ramp - RESOLUTION:
        raise GateError(f"width {1e12 * width:.3f} ps lies below its ramp of "
                        f"{1e12 * ramp:.3f} ps")
    return width - ramp <= RESOLUTION


def pulse_plan(related, widths, ramp):
    """Judged axis and grid slew of a pulse table.

    A width on its ramp is the ramp whatever the netlist, so the unseen
    points lie among the intervals below the first slew whose width meets
    its ramp, where the width bends, and the grid point is the middle one
    of the slews whose width is above its ramp. widths are the table's own
    values at related, and ramp(slew) gives the full ramp.
    """
    if len(widths) != len(related):
        raise GateError(f"{len(widths)} pulse widths for {len(related)} slews")
    above = [slew for slew, width in zip(related, widths) if not on_ramp(width, ramp(slew))]
    if not above:
        raise GateError("no grid width lies above its ramp")
    meets = next((k for k, (slew, width) in enumerate(zip(related, widths))
                  if on_ramp(width, ramp(slew))), None)
    judged = related if meets is None else related[:meets + 1]
    if len(judged) < 2:
        raise GateError(f"the width meets its ramp at the first slew {1e9 * related[0]:.4g} ns, "
                        "so no interval lies below it")
    return judged, above[len(above) // 2]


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
    if not points:
        raise GateError("no stored constraint result")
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


# ----------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------
def table_plan(table, units, kit_axes, pulse, ramp):
    """Unseen pairs and the grid pair of one table, on its own grid."""
    axes = table_axes(table, units)
    if not pulse:
        return unseen_pairs(*axes) + halved_pairs(axes, kit_axes), grid_pair(*axes)
    widths = [float(v) for v in table.values]
    judged, grid = pulse_plan(axes[0], widths, ramp)
    closed = halved_pairs((axes[0], None), kit_axes)
    unseen = [(slew, slew) for slew in pulse_unseen(judged)]
    unseen += [pair for pair in closed if pair[0] < judged[-1] and pair not in unseen]
    return unseen, (grid, grid)


# Points a pulse table's unseen runs share out among fewer than three
# intervals below its ramp corner
PULSE_SHARES = {1: (3,), 2: (2, 1)}


def pulse_unseen(judged):
    """Three unseen slews below a pulse's ramp corner.

    With three intervals or more they are the first, a middle and the last
    interval's, a third of the way in. Below most corners the rule leaves
    one or two intervals, so the three slews share them, evenly spaced in
    the logarithm inside each, and never on a grid slew.
    """
    count = len(judged) - 1
    if count >= 3:
        return unseen_values(judged)
    if count < 1:
        raise GateError("no interval lies below the ramp corner")
    slews = []
    for (low, high), share in zip(zip(judged, judged[1:]), PULSE_SHARES[count]):
        step = (math.log(high) - math.log(low)) / (share + 1)
        slews += [math.exp(math.log(low) + step * (k + 1)) for k in range(share)]
    return slews


def roles(points, pulse, ramp):
    """unseen or ramp for each unseen run: a pulse run that returns its ramp proves nothing."""
    if not pulse:
        return ["unseen"] * len(points)
    return ["ramp" if on_ramp(p["value"], ramp(p["related_slew"])) else "unseen"
            for p in points]


def check_constraint(run_context, cell, constraint, kit_axes, library, limits, excluded, checks,
                     stored, ramp):
    """Each edge of a constraint at its unseen points and a grid point.

    The points are placed on each table's own grid, as written or, for an
    excluded edge, as stored by its job, and one more lies in every interval
    that the rule halved as often as it may. The unseen points are judged by
    the bound and may stand as a listed miss. The grid point must repeat
    within the grid figure in every case. ramp(slew) gives a pulse's full
    ramp.
    """
    from .. import cells as descriptions

    pulse = constraint["timing_type"] == "min_pulse_width"
    edges = constraints.constraint_edges(constraint)
    written = [e for e in edges if item_name(cell, constraint, e) not in excluded]
    tables, units = written_tables(library, cell, constraint, written) if written else ({}, {})
    results = []
    for edge in edges:
        item = item_name(cell, constraint, edge)

        # An older run's file must not stand for a run that fails below
        short = descriptions.short_name(cell["name"])
        path = Path(checks) / (f"constraint_{short}_{constraint['pin']}_"
                               f"{constraint['timing_type']}_{edge}.json")
        path.unlink(missing_ok=True)
        try:
            if edge in written:
                table, table_units = tables[edge], units
            else:
                table, table_units = measured_tables(stored(constraint, edge), pulse), \
                    {"time": 1e-9}
            unseen, grid_slews = table_plan(table, table_units, kit_axes, pulse, ramp)
        except GateError as error:
            results.append((False, [f"{item}: FAIL, {' '.join(str(error).split())}"]))
            continue

        job = f"constraint_{constraint['pin']}_{constraint['timing_type']}_{edge}"
        try:
            points = constraints.constraint_table(run_context(job), cell, constraint, edge,
                                                  unseen + [grid_slews])["points"]
        except (measure.MeasureError, spice.SpiceError, SearchError,
                constraints.StimulusError) as error:
            results.append((False, [f"{item}: FAIL, direct run: {' '.join(str(error).split())}"]))
            continue
        if len(points) != len(unseen) + 1:
            results.append((False, [f"{item}: FAIL, {len(points)} direct runs for "
                                    f"{len(unseen) + 1} points"]))
            continue
        verdicts = compare(points[:-1], table, table_units, limits, edge, pulse)
        kinds = roles(points[:-1], pulse, ramp)
        judged = [v for v, kind in zip(verdicts, kinds) if kind == "unseen"]
        if judged:
            passed, text = constraint_outcome(item, judged, excluded)
        else:
            passed, text = False, f"{item}: FAIL, every unseen run returned its ramp"
        on_ramps = kinds.count("ramp")
        if on_ramps:
            text += f"; {on_ramps} of {len(kinds)} unseen runs on the ramp, not judged"
        lines = [text]
        grid = grid_check(points[-1], table, table_units, limits, edge, pulse)
        if not grid.passed:
            passed = False
            lines.append(f"{item}: FAIL, grid point {1e9 * grid.slew:.4g} ns, "
                         f"{1e9 * grid.load:.4g} ns: table {1e12 * grid.table:.3f} ps, run "
                         f"{1e12 * grid.direct:.3f} ps, allowed {1e12 * grid.allowed:.3f} ps")
        report(path, item, verdicts + [grid], text, kinds + ["grid"])
        results.append((passed, lines))
    return results


CONSTRAINT_UNITS = ((1e12, "ps"), (1e9, "ns"), (1e9, "ns"))


def constraint_outcome(item, verdicts, excluded):
    return outcome(item, verdicts, excluded, CONSTRAINT_UNITS)


# ----------------------------------------------------------------------
# Fixed points
# ----------------------------------------------------------------------
def read_points(path=LIMITS):
    """The fixed points of [[constraints.point]], each searched from one start history."""
    from ..jobs import HISTORIES

    path = Path(path)
    if not path.exists():
        raise GateError(f"limits file {path} is missing")
    try:
        entries = tomllib.loads(path.read_text())["constraints"]["point"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise GateError(f"limits file {path} has no [[constraints.point]] list: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise GateError(f"limits file {path}: [[constraints.point]] holds no point")
    points = []
    for entry in entries:
        try:
            cell, pins, timing_type, edge = str(entry["table"]).split("/")
            pin, related = pins.split("-")
            history = str(entry["history"])
            slews = float(entry["related_ns"]) * 1e-9, float(entry["constrained_ns"]) * 1e-9
        except (KeyError, TypeError, ValueError) as error:
            raise GateError(f"limits file {path}: constraint point {entry!r} is garbled: "
                            f"{error}") from None
        if history not in HISTORIES or edge not in ("rise", "fall") or \
                not all(math.isfinite(s) and s > 0 for s in slews) or \
                set(entry) != {"table", "history", "related_ns", "constrained_ns"}:
            raise GateError(f"limits file {path}: constraint point {entry!r} needs a table "
                            "CELL/PIN-RELATED/TYPE/EDGE, a history among "
                            f"{', '.join(HISTORIES)} and positive slews, and nothing else")
        points.append({"item": entry["table"], "cell": cell, "pin": pin, "related": related,
                       "timing_type": timing_type, "edge": edge, "history": history,
                       "slews": slews})
    return points


def point_path(checks, point):
    from .. import cells as descriptions

    return Path(checks) / (f"point_{descriptions.short_name(point['cell'])}_{point['pin']}_"
                           f"{point['timing_type']}_{point['edge']}_{point['history']}.json")


def check_point(run_context, cell, constraint, point, library, limits, excluded, checks, stored):
    """A fixed point searched from its own start history alone, against the table.

    The table must cover every start, so the point is judged by the unseen
    points' bound wherever it lies on the grid.
    """
    item, edge = point["item"], point["edge"]
    pulse = constraint["timing_type"] == "min_pulse_width"
    path = point_path(checks, point)
    path.unlink(missing_ok=True)
    where = (f"{item} from the {point['history']} start at {1e9 * point['slews'][0]:.4g} ns, "
             f"{1e9 * point['slews'][1]:.4g} ns")
    try:
        if item in excluded:
            table, units = measured_tables(stored(constraint, edge), pulse), {"time": 1e-9}
        else:
            tables, units = written_tables(library, cell, constraint, [edge])
            table = tables[edge]
    except GateError as error:
        return False, [f"{where}: FAIL, {' '.join(str(error).split())}"]
    related, constrained = point["slews"]
    if pulse and not refinement.same(related, constrained):
        return False, [f"{where}: FAIL, a pulse width takes one slew"]
    job = f"point_{constraint['pin']}_{constraint['timing_type']}_{edge}_{point['history']}"
    try:
        (found,) = constraints.constraint_table(run_context(job), cell, constraint, edge,
                                                [(related, constrained)],
                                                (point["history"],))["points"]
    except (measure.MeasureError, spice.SpiceError, SearchError,
            constraints.StimulusError) as error:
        return False, [f"{where}: FAIL, direct run: {' '.join(str(error).split())}"]
    verdict = judge(related, constrained, edge,
                    lookup(table, units, related, constrained, pulse), found["value"], limits)
    passed, text = constraint_outcome(item, [verdict], excluded)
    text = text.replace(f"{item}: ", f"{where}: ", 1)
    report(path, item, [verdict], text, [f"point ({point['history']})"])
    record = json.loads(path.read_text())
    record.update(history=point["history"], library=str(library), passed=passed)
    path.write_text(json.dumps(record, indent=1))
    return passed, [text]
