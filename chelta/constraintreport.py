# ----------------------------------------------------------------------
# constraintreport.py: constraint tables, grid rule and job counts
# ----------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import astuple, dataclass
from pathlib import Path

from . import cells, cli, constraints, measure
from .checks.energy import GateError
from .report import source_state, table, write_or_fail


# ----------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------
def grid_text(result, pulse):
    """Rows of a constraint table in ps, related slews down, constrained slews across."""
    points = result["points"]
    related = sorted({p["related_slew"] for p in points})
    if pulse:
        values = {p["related_slew"]: p["value"] for p in points}
        rows = [[f"{1e9 * r:.4g}", f"{1e12 * values[r]:.1f}"] for r in related]
        return table(["Related slew (ns)", "Width (ps)"], rows, right=(0, 1))
    constrained = sorted({p["constrained_slew"] for p in points})
    values = {(p["related_slew"], p["constrained_slew"]): p["value"] for p in points}
    if len(values) != len(related) * len(constrained):
        raise measure.MeasureError(f"{result['pin']} {result['timing_type']} {result['edge']} "
                                   "is not a full grid")
    rows = [[f"{1e9 * r:.4g}"] + [f"{1e12 * values[r, c]:.1f}" for c in constrained]
            for r in related]
    header = ["Related \\ constrained (ns)"] + [f"{1e9 * c:.4g}" for c in constrained]
    return table(header, rows, right=tuple(range(len(header))))


def slews_text(values):
    return ", ".join(f"{1e9 * v:.4g}" for v in values) or "none"


def grid_size(axes):
    return str(len(axes["related"])) if axes["constrained"] is None else \
        f"{len(axes['related'])} by {len(axes['constrained'])}"


# ----------------------------------------------------------------------
# Job counts
# ----------------------------------------------------------------------
JOB_COUNTS = ("simulations", "processes", "searched", "point_simulations", "other_runs",
              "second_searches", "other_simulations")
DECISIONS  = ("within", "above", "below")


@dataclass
class Figures:
    simulations: int = 0
    processes: int = 0
    searched: int = 0
    point_simulations: int = 0
    other_runs: int = 0
    second_searches: int = 0
    other_simulations: int = 0
    midpoints: int = 0
    midpoint_simulations: int = 0
    cpu_seconds: float = 0.0

    def __add__(self, other):
        return Figures(*(a + b for a, b in zip(astuple(self), astuple(other))))


def stored(job, result, key):
    if key not in result:
        raise measure.MeasureError(f"{job}: the stored result has no {key}; run the job again")
    return result[key]


def count(job, result, key):
    value = stored(job, result, key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise measure.MeasureError(f"{job}: {key} {value!r} is not a count")
    return value


def job_figures(job, result, rule=False):
    """Simulations, processes and CPU time of a grid job, or of a rule job with its midpoints."""
    seconds = stored(job, result, "cpu_seconds")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) \
            or not math.isfinite(seconds) or seconds < 0:
        raise measure.MeasureError(f"{job}: cpu_seconds {seconds!r} is not a time")
    found = Figures(**{key: count(job, result, key) for key in JOB_COUNTS},
                    cpu_seconds=float(seconds))
    if rule:
        tested = stored(job, result, "tested")
        if not isinstance(tested, list):
            raise measure.MeasureError(f"{job}: tested is not a list of midpoints")
        found.midpoints = len(tested)
        found.midpoint_simulations = count(job, result, "midpoint_simulations")
    return found


def per_point(name, figures):
    # A grid job searches every point it writes, so none searched is a broken result
    if not figures.searched:
        raise measure.MeasureError(f"{name}: no point was searched")
    return f"{figures.point_simulations / figures.searched:.1f}"


def per_midpoint(figures):
    if not figures.midpoints:
        return "none"
    return f"{figures.midpoint_simulations / figures.midpoints:.1f}"


def count_row(name, grid, rule, points):
    both = grid + rule
    return [name, str(both.searched), per_point(name, both), str(both.midpoints),
            per_midpoint(both), str(both.other_runs), str(both.second_searches),
            str(both.other_simulations), set_by(name, points), str(both.processes),
            f"{grid.cpu_seconds:.1f}", f"{rule.cpu_seconds:.1f}"]


def set_by(name, points):
    """How many of a table's points take their value from the reopened start."""
    histories = [p.get("history") for p in points]
    if any(h not in ("first", "reopened") for h in histories):
        raise measure.MeasureError(f"{name}: a stored point names no start history; run the "
                                   "job again")
    return f"{histories.count('reopened')} of {len(histories)}"


def total_row(label, figures, refined=True):
    return [label, str(figures.simulations), str(figures.other_simulations),
            str(figures.second_searches), str(figures.searched),
            str(figures.midpoints) if refined else "not refined", str(figures.processes),
            f"{figures.cpu_seconds:.1f}"]


# ----------------------------------------------------------------------
# Grid rule
# ----------------------------------------------------------------------
def rule_row(name, result):
    """The grid rule's record of one table: rounds, midpoints tested and joined, what it left.

    The rule stops when no midpoint joins, and a midpoint of an interval
    halved three times is never tested, so every midpoint of the last round
    must have been decided within its window.
    """
    for key in ("axes", "added", "tested", "middles", "joins", "rounds", "halved"):
        if key not in result:
            raise measure.MeasureError(f"{name}: the stored result has no {key}; run the job "
                                       "again")
    for middle in result["tested"]:
        if middle.get("decision") not in DECISIONS:
            raise measure.MeasureError(f"{name}: midpoint decision {middle.get('decision')!r} "
                                       f"is not one of {', '.join(DECISIONS)}")
    left = [m for m in result["middles"] if m.get("decision") != "within"]
    if left:
        raise measure.MeasureError(f"{name}: the last round of the rule left {len(left)} "
                                   "midpoints outside their window")
    halved = sorted({(h["axis"], h["low"], h["high"]) for h in result["halved"]})
    halved = "; ".join(f"{axis} {1e9 * low:.4g} to {1e9 * high:.4g}"
                       for axis, low, high in halved) or "none"
    return [name, grid_size(result["axes"]), slews_text(result["added"]["related"]),
            slews_text(result["added"]["constrained"]), str(result["rounds"]),
            str(len(result["tested"])), str(len(result["joins"])), str(len(result["middles"])),
            halved]


def kit_row(name, result, grid):
    """Size and counts of a grid job that the rule has not refined."""
    axes = result.get("axes")
    if not axes:
        raise measure.MeasureError(f"{name}: the stored result has no axes; run the job again")
    return [name, grid_size(axes), str(grid.searched), str(grid.simulations),
            per_point(name, grid), str(grid.processes), f"{grid.cpu_seconds:.1f}"]


# ----------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------
RULE_HEADER  = ["Table", "Grid", "Related slews beyond the kit (ns)",
                "Constrained slews beyond the kit (ns)",
                "Rounds", "Midpoints tested", "Midpoints joined",
                "Midpoints of the last round", "Intervals halved three times (ns)"]
COUNT_HEADER = ["Table", "Points searched", "Simulations per point", "Midpoints",
                "Simulations per midpoint", "Other history runs", "Second searches",
                "Other history simulations", "Points from the reopened start", "Processes",
                "CPU, grid (s)", "CPU, rule (s)"]
KIT_HEADER   = ["Table", "Grid", "Points searched", "Simulations", "Simulations per point",
                "Processes", "CPU (s)"]
TOTAL_HEADER = ["Cell", "Simulations", "Other history simulations", "Second searches",
                "Points searched", "Midpoints", "Processes", "CPU (s)"]


def cell_section(corner, cell, refined=True):
    """A cell's tables, with the grid rule's record where its grids were refined.

    Returns the body, the title and the summed counts of the cell's jobs.
    """
    grid = cli.gather_constraints(corner, cell)
    lines = [f"## {cells.short_name(cell['name'])}", ""]
    summary, counts, total = [], [], Figures()
    for constraint in cell.get("constraint", []):
        pulse = constraint["timing_type"] == "min_pulse_width"
        for edge in ("rise", "fall"):
            if edge not in constraint:
                continue
            key = (constraint["pin"], constraint["related"], constraint["timing_type"], edge)
            result = grid[key]
            name = f"{constraint['pin']} {constraint['timing_type']} {edge}"
            job = constraints.job_name(constraint, edge)
            figures = job_figures(job, result)
            if refined:
                rule = cli.refinement_result(corner, cell, constraint, edge)
                if rule["axes"] != result.get("axes"):
                    raise measure.MeasureError(f"{name}: the rule ended on another grid than "
                                               "the grid job searched; run chelta grids and "
                                               "the jobs again")
                rule_figures = job_figures(cli.refine_name(job), rule, rule=True)
                summary.append(rule_row(name, rule))
                counts.append(count_row(name, figures, rule_figures, result["points"]))
                figures = figures + rule_figures
            else:
                summary.append(kit_row(name, result, figures))
            total = total + figures
            outcome = result["outcome"]
            outcome = outcome if isinstance(outcome, str) else ", ".join(outcome)
            states = result["state"] if isinstance(result["state"], str) else \
                " or ".join(result["state"])
            lines += [f"{name}, from {states} ({outcome}), in ps:", "",
                      grid_text(result, pulse), ""]
    if not refined:
        return ["The grids of this cell have not been through the rule. Each table stands on "
                "the kit's index and is left out of the written library. The size and counts "
                "of each grid job are given first, then the values.", "",
                table(KIT_HEADER, summary, right=tuple(range(2, 7))), ""] + lines[2:], \
            lines[0], total
    return ["The grid rule's record for each table is given first.", "",
            table(RULE_HEADER, summary), "",
            "The counts below cover the grid job and the rule job of each table. Simulations "
            "per point are taken over the points searched in both jobs, and simulations per "
            "midpoint over every midpoint that the rule decided. Each start state is searched "
            "in one history at a point, and the other history is run once at the skew found "
            "(a check) or, at a midpoint, at its upper skew. A check that fails is searched "
            "on upwards (a second search). The other history's simulations are counted in "
            "both columns before them. The last count gives the grid points whose value is "
            "the search of the reopened start, in which each latch has closed on its stored "
            "level and opened again. At those points the first start passed at that value or "
            "was searched to a smaller one.", "",
            table(COUNT_HEADER, counts, right=tuple(range(1, 12))), ""] + lines[2:], \
        lines[0], total


def totals_section(totals):
    """Counts of every grid and rule job, by cell and for the whole library."""
    rows = [total_row(cells.short_name(name), figures, refined)
            for name, (figures, refined) in totals.items()]
    everything = sum((figures for figures, _ in totals.values()), Figures())
    rows.append(total_row("All cells", everything))
    return ["## Totals", "",
            "The simulations (with those of the other history apart), second searches, "
            "searched points, decided midpoints, ngspice processes and CPU time of every grid "
            "and rule job are summed below for each cell and for the library.", "",
            table(TOTAL_HEADER, rows, right=tuple(range(1, 8))), ""]


def build(corner, names, command, refined=None):
    description = cells.load()
    lines = [f"<!-- Generated by `{command}`. Do not edit; run the command again instead. -->",
             f"# Chelta {corner} constraints by bisection", "",
             "Source commit: {}, uncommitted changes: {}.".format(*source_state()), "",
             "Each value is the least passing skew or pulse width found by bisection to 0.1 ps "
             "on the netlist of record. Each table's grid is the kit's constraint index with "
             "the slews that the rule has recorded in cells/constraint_grids.toml, and the rule "
             "is applied to that grid again, so that it only adds slews (an entry taken out of "
             "the record starts the table from the kit's index). The "
             "midpoint of each interval of each axis is taken on every line of the other axis "
             "and decided by two skews, the linear value of its neighbours less and plus half "
             "the bound (5 % or 2 ps, whichever is larger). Every start state is run at both "
             "skews. Where the value lies between them, the midpoint stays out. Otherwise it "
             "joins its axis, its line is searched, and the rule is applied again, at most "
             "three times per interval. No midpoint of the last round joins. An interval "
             "halved three times is not probed again, and the gate's unseen points judge it. "
             "A pulse width's axis also gains, before the rule runs, the slew at which the "
             "width meets its ramp, found by bisecting the slew 12 times. CPU time covers "
             "each job's own process and the ngspice processes that it ran.", ""]
    totals = {}
    for name in names:
        cell = cells.find(description, name)
        if not cell.get("constraint"):
            raise cells.DescriptionError(f"{cell['name']} has no constraint in the description")
        chosen = refined is None or cell["name"] in refined
        body, title, total = cell_section(corner, cell, chosen)
        lines += [title, ""] + body
        totals[cell["name"]] = (total, chosen)
    lines += totals_section(totals)
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chelta.constraintreport",
                                     description="Write the constraint tables and grid rule.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--refined", nargs="+",
                        help="cells whose grids the rule refined (default: every cell)")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    command = (f"python -m chelta.constraintreport --corner {args.corner} --cells "
               f"{' '.join(args.cells)}"
               + (f" --refined {' '.join(args.refined)}" if args.refined else "")
               + f" --out {args.out}")
    return write_or_fail("constraintreport", args.out,
                         lambda: build(args.corner, args.cells, command, args.refined),
                         (measure.MeasureError, cells.DescriptionError, GateError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
