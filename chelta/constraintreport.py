# ----------------------------------------------------------------------
# constraintreport.py: constraint tables and their grid rule
# ----------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import cells, cli, measure
from .checks.energy import GateError
from .report import table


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


def rule_row(name, result):
    """The grid rule's record of one table: rounds, joined points and what it left."""
    for key in ("axes", "added", "middles", "joins", "rounds", "halved"):
        if key not in result:
            raise measure.MeasureError(f"{name}: the stored result has no {key}; run the job "
                                       "again")
    axes = result["axes"]
    size = str(len(axes["related"])) if axes["constrained"] is None else \
        f"{len(axes['related'])} by {len(axes['constrained'])}"
    over = [m for m in result["middles"] if abs(m["error"]) > 0.5 * m["allowed"]]
    if over:
        raise measure.MeasureError(f"{name}: the last round of the rule left {len(over)} "
                                   "midpoints over half the bound")
    first = max(result["joins"], key=lambda m: abs(m["error"]) / m["allowed"], default=None)
    worst = "none" if first is None else \
        f"{1e12 * first['error']:+.2f} ps at {1e9 * first['related_slew']:.4g}, " \
        f"{1e9 * first['constrained_slew']:.4g} ns"
    halved = sorted({(h["axis"], h["low"], h["high"]) for h in result["halved"]})
    halved = "; ".join(f"{axis} {1e9 * low:.4g} to {1e9 * high:.4g}"
                       for axis, low, high in halved) or "none"
    return [name, size, slews_text(result["added"]["related"]),
            slews_text(result["added"]["constrained"]), str(result["rounds"]), worst,
            f"{len(result['middles'])}", halved, str(result["simulations"])]


def cell_section(corner, cell, refined=True):
    """A cell's tables, with the grid rule's record where its grids were refined."""
    grid = cli.gather_constraints(corner, cell)
    lines = [f"## {cells.short_name(cell['name'])}", ""]
    summary = []
    for constraint in cell.get("constraint", []):
        pulse = constraint["timing_type"] == "min_pulse_width"
        for edge in ("rise", "fall"):
            if edge not in constraint:
                continue
            key = (constraint["pin"], constraint["related"], constraint["timing_type"], edge)
            result = grid[key]
            name = f"{constraint['pin']} {constraint['timing_type']} {edge}"
            if refined:
                rule = cli.refinement_result(corner, cell, constraint, edge)
                if rule["axes"] != result.get("axes"):
                    raise measure.MeasureError(f"{name}: the rule ended on another grid than "
                                               "the grid job searched; run chelta grids and "
                                               "the jobs again")
                summary.append(rule_row(name, rule))
            else:
                summary.append(kit_row(name, result))
            outcome = result["outcome"]
            outcome = outcome if isinstance(outcome, str) else ", ".join(outcome)
            states = result["state"] if isinstance(result["state"], str) else \
                " or ".join(result["state"])
            lines += [f"{name}, from {states} ({outcome}), in ps:", "",
                      grid_text(result, pulse), ""]
    if not refined:
        header = ["Table", "Grid", "Simulations"]
        return ["The grids of this cell have not been through the rule. Each table stands on "
                "the kit's index and is left out of the written library. The size and "
                "simulations of each grid job are given first, then the values.", "",
                table(header, summary), ""] + lines[2:], lines[0]
    header = ["Table", "Grid", "Related slews added (ns)", "Constrained slews added (ns)",
              "Rounds", "Worst joined midpoint", "Midpoints of the last round",
              "Intervals halved three times (ns)", "Simulations"]
    return ["The grid rule's record for each table is given first, then the values.", "",
            table(header, summary), ""] + lines[2:], lines[0]


def kit_row(name, result):
    """Size and simulations of a grid job that the rule has not refined."""
    axes = result.get("axes")
    if not axes or "simulations" not in result:
        raise measure.MeasureError(f"{name}: the stored result has no axes or simulations; "
                                   "run the job again")
    size = str(len(axes["related"])) if axes["constrained"] is None else \
        f"{len(axes['related'])} by {len(axes['constrained'])}"
    return [name, size, str(result["simulations"])]


def build(corner, names, command, refined=None):
    description = cells.load()
    lines = [f"<!-- Generated by `{command}`. Do not edit; run the command again instead. -->",
             f"# Chelta {corner} constraints by bisection", "",
             "Each value is the least passing skew or pulse width found by bisection to 0.1 ps "
             "on the netlist of record. Each table starts from the kit's constraint index. The "
             "midpoint of each interval of each axis is searched on every line of the other "
             "axis and compared with the linear value of its neighbours. A midpoint that "
             "misses by more than half the bound (5 % or 2 ps, whichever is larger) joins its "
             "axis, and the rule is applied again, at most three times per interval. Every "
             "midpoint of the last round is within half the bound. An interval halved three "
             "times is not probed again, and the gate's unseen points judge it. A pulse "
             "width's axis also gains, before the rule runs, the slew at which the width "
             "meets its ramp, found by bisecting the slew 12 times.", ""]
    for name in names:
        cell = cells.find(description, name)
        if not cell.get("constraint"):
            raise cells.DescriptionError(f"{cell['name']} has no constraint in the description")
        body, title = cell_section(corner, cell, refined is None or cell["name"] in refined)
        lines += [title, ""] + body
    return "\n".join(lines).rstrip() + "\n"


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
    try:
        text = build(args.corner, args.cells, command, args.refined)
    except (measure.MeasureError, cells.DescriptionError, GateError, KeyError) as error:
        print(f"constraintreport: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
