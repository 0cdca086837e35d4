# ----------------------------------------------------------------------
# cli.py: chelta command line
# ----------------------------------------------------------------------
import argparse
import json
import resource
import shlex
import sys
from pathlib import Path

from . import cells, constraints, devices, jobs, liberty, measure, refinement, spice, stage
from .checks import constraints as constraint_gate
from .checks import energy
from .checks.energy import GateError
from .kit import Kit, KitError, read_cache, write_cache, write_if_changed
from .search import SearchError

BUILD = Path("build")
LIBRARY = "chelta_sky130_fd_sc_hd__tt_025C_1v80.lib"

VARIANTS = {
    "extracted": {"netlist": BUILD / "extracted", "cells": BUILD / "cells", "lib": BUILD / "lib"},
    "plain": {"netlist": BUILD / "plain", "cells": BUILD / "plain" / "cells",
              "lib": BUILD / "plain" / "lib"},
}


def kit_of(args, description):
    return Kit(args.kit or description["kit"])


def run_dir(corner, variant, cell, job):
    return BUILD / "run" / corner / variant / cells.short_name(cell) / job


def edges(arc):
    return tuple(arc.get("edges", ("rise", "fall")))


def job_names(cache, cell, variant="extracted"):
    names = []
    for arc in cell.get("arc", []):
        slews, _ = cells.arc_axes(cache, cell, arc)
        for kind in ("arc", "midload"):
            names += [f"{kind}_{arc['related']}_{arc['output']}_s{k}" for k in range(len(slews))]
    for pin in jobs.hidden_pins(cell):
        names += [f"hidden_{pin}_{edge}" for edge in ("rise", "fall")
                  if jobs.hidden_states(cell, pin, edge)]
    return names + ["leakage", "capacitance"]


def constraint_job_names(cell):
    """The grid job of each constraint edge, on the netlist of record only."""
    return [constraints.job_name(constraint, edge) for constraint in cell.get("constraint", [])
            for edge in constraints.constraint_edges(constraint)]


def refine_name(job):
    return "refine" + job[len("constraint"):]


def constraint_of(cell, job):
    """The constraint and edge of a grid or refinement job."""
    for constraint in cell.get("constraint", []):
        for edge in constraints.constraint_edges(constraint):
            name = constraints.job_name(constraint, edge)
            if job in (name, refine_name(name)):
                return constraint, edge
    raise cells.DescriptionError(f"{cell['name']} has no constraint job {job}")


def with_edges(constraint, edges):
    return {key: value for key, value in constraint.items()
            if key not in ("rise", "fall") or key in edges}


def chosen_tables(cell, tables):
    """Each constraint of a cell cut to the edges that a --table filter names.

    An entry names PIN-RELATED, PIN-RELATED/TYPE or PIN-RELATED/TYPE/EDGE,
    the constraint item without the cell's name. Without a filter every
    constraint is whole. An entry that names no table of the cell fails, so
    a mistyped filter cannot pass by judging nothing.
    """
    if tables is None:
        return list(cell.get("constraint", []))
    chosen, used = [], set()
    for constraint in cell.get("constraint", []):
        kept = []
        for edge in constraints.constraint_edges(constraint):
            tail = liberty.constraint_item(cell, constraint, edge).split("/", 1)[1]
            named = {entry for entry in tables if tail == entry or tail.startswith(entry + "/")}
            used |= named
            if named:
                kept.append(edge)
        if kept:
            chosen.append(with_edges(constraint, kept))
    unknown = [entry for entry in tables if entry not in used]
    if unknown:
        raise GateError(f"{cell['name']} has no constraint table "
                        f"{', '.join(repr(entry) for entry in unknown)}")
    return chosen


def hidden_slews(cache, cell, pin, edge):
    """Input transitions of a pin's hidden-power table, from the kit's index (s)."""
    from .kit import kit_index

    index, _ = kit_index(cache, cell["name"], f"{pin}///{edge}_power")
    scale = cells.unit_scale(cache["header"]["time_unit"])
    return [value * scale for value in index]


# ----------------------------------------------------------------------
# Output stages
# ----------------------------------------------------------------------
STAGE_JOBS = ("levels", "rise", "fall")


def stage_list(description, names):
    """(cell, output, variant) of the inverter check and of every output of the cells."""
    check = description["check"]["inverter"]
    stages = [(check["cell"], check["output"], "plain")]
    for name in names:
        cell = cells.find(description, name)
        for output in dict.fromkeys(arc["output"] for arc in cell.get("arc", [])):
            stages.append((cell["name"], output, "extracted"))
    return stages


def stage_source(description, cell_name, output):
    """Drive resistance and arc whose grid a stage takes."""
    check = description["check"]["inverter"]
    if cell_name == check["cell"]:
        if output != check["output"]:
            raise cells.DescriptionError(f"{cell_name} has no stage on {output}")
        return cells.check_drive(check)["drive_ohm"], {"name": cell_name}, \
            {"kit_table": check["kit_table"]}
    cell = cells.find(description, cell_name)
    arcs = [arc for arc in cell.get("arc", []) if arc["output"] == output]
    if not arcs:
        raise cells.DescriptionError(f"{cell_name} has no arc to {output}")
    return cell["drive_ohm"], cell, arcs[0]


def stage_dir(corner, cell_name, output, job, build=BUILD):
    return Path(build) / "run" / corner / "stage" / f"{cells.short_name(cell_name)}_{output}" / job


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------
def command_kit(args):
    description = cells.load()
    kit = kit_of(args, description)
    names = [c["name"] for c in description["cell"]]
    names += [check["cell"] for check in description.get("check", {}).values()]
    print(write_cache(kit, args.corner, names))


def description_path(cell, build=BUILD):
    return Path(build) / "desc" / f"{cell}.json"


def command_describe(args):
    """One cell's description apart, rewritten only when it changes.

    Each job depends on its own cell's file, so an edit to one cell of the
    description reruns that cell's jobs and no other.
    """
    description = cells.load()
    checks = {check["cell"]: check for check in description.get("check", {}).values()}
    for name in args.cells:
        entry = checks.get(name) or cells.find(description, name)
        text = json.dumps({"kit": description["kit"], "library": description["library"],
                           "cell": entry}, indent=1, sort_keys=True)
        print(write_if_changed(description_path(entry.get("name", name)), text + "\n"))


def command_plain(args):
    description = cells.load()
    kit = kit_of(args, description)
    for cell in args.cells:
        path = VARIANTS["plain"]["netlist"] / f"{kit.full_name(cell)}.spice"
        print(write_if_changed(path, kit.plain_netlist(cell)))


def command_jobs(args):
    description = cells.load()
    kit_of(args, description)
    cache = read_cache(args.corner)
    for name in args.cells:
        cell = cells.find(description, name)
        if args.refine:
            print(" ".join(refine_name(job) for job in constraint_job_names(cell)))
        elif args.written:
            excluded = energy.read_excluded()
            print(" ".join(constraints.job_name(constraint, edge)
                           for constraint in cell.get("constraint", [])
                           for edge in constraints.constraint_edges(constraint)
                           if liberty.constraint_item(cell, constraint, edge) not in excluded))
        elif args.constraints:
            print(" ".join(constraint_job_names(cell)))
        else:
            print(" ".join(job_names(cache, cell, args.variant)))


def cpu_seconds():
    """CPU time of this job and the ngspice processes that it waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), \
        resource.getrusage(resource.RUSAGE_CHILDREN)
    return round(own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime, 2)


def command_run(args):
    description = cells.load()
    kit = kit_of(args, description)
    cache = read_cache(args.corner)
    cell = cells.find(description, args.cell)
    known = job_names(cache, cell, args.variant)
    if args.variant == "extracted":
        known += constraint_job_names(cell)
        known += [refine_name(job) for job in constraint_job_names(cell)]
    if args.job not in known:
        raise cells.DescriptionError(f"{cell['name']} has no job {args.job}")
    folder = run_dir(args.corner, args.variant, cell["name"], args.job)
    netlist = VARIANTS[args.variant]["netlist"] / f"{cell['name']}.spice"
    spice.stage(folder, netlist)
    context = jobs.Context(kit, args.corner, cache["header"], folder / "cell.spice", folder)

    if args.job.startswith("constraint_"):
        constraint, edge = constraint_of(cell, args.job)
        result = constraints.grid_table(context, cell, constraint, edge,
                                        cells.constraint_axes(cache, cell, constraint, edge))
    elif args.job.startswith("refine_"):
        constraint, edge = constraint_of(cell, args.job)
        grid = constraint_result(args.corner, cell, constraints.job_name(constraint, edge))
        result = constraints.refined_table(
            context, cell, constraint, edge, grid,
            cells.constraint_axes(cache, cell, constraint, added=False),
            constraint_gate.read_limits())
    elif args.job == "leakage":
        result = jobs.leakage(context, cell)
    elif args.job == "capacitance":
        result = jobs.pin_capacitance(context, cell)
    elif args.job.startswith("hidden_"):
        pin, edge = args.job[len("hidden_"):].rsplit("_", 1)
        result = jobs.hidden_power(context, cell, pin, edge, jobs.hidden_states(cell, pin, edge),
                                   hidden_slews(cache, cell, pin, edge))
    else:
        kind, row = args.job.split("_")[0], args.job.split("_")[-1]
        arc = next(a for a in cell["arc"]
                   if args.job == f"{kind}_{a['related']}_{a['output']}_{row}")
        slews, loads = cells.arc_axes(cache, cell, arc)
        if kind == "midload":
            loads = refinement.midpoints(loads)
        slew = slews[int(row[1:])]
        result = jobs.arc_runner(arc)(context, cell, arc, [(slew, load) for load in loads])
    result.update(corner=args.corner, variant=args.variant, netlist=str(netlist),
                  job=args.job, cpu_seconds=cpu_seconds())
    jobs.write_result(folder / "result.json", result)
    print(folder / "result.json")


def command_stages(args):
    for cell, output, variant in stage_list(cells.load(), args.cells):
        print(f"{cell}:{output}:{variant}")


def command_stage(args):
    description = cells.load()
    kit = kit_of(args, description)
    cache = read_cache(args.corner)
    drive, cell, arc = stage_source(description, args.cell, args.output)
    folder = stage_dir(args.corner, args.cell, args.output, args.job)
    netlist = VARIANTS[args.variant]["netlist"] / f"{args.cell}.spice"
    spice.stage(folder, netlist)
    context = jobs.Context(kit, args.corner, cache["header"], folder / "cell.spice", folder)

    if args.job == "levels":
        found = devices.output_stage(netlist.read_text(), args.cell, args.output)
        result = dict(devices.device_levels(context, found), stage=found)
    else:
        slews, loads = cells.arc_axes(cache, cell, arc)
        taus = [jobs.ramp_time(cache["header"], s) for s in slews]
        unseen = [jobs.ramp_time(cache["header"], s) for s in energy.unseen_values(slews)]
        points = stage.stage_points(taus, loads, unseen, energy.unseen_values(loads))
        result = stage.stage_energy(context, args.cell, args.output, args.job, netlist, points,
                                    drive)
        result["slews"] = slews
    result.update(corner=args.corner, variant=args.variant, netlist=str(netlist), job=args.job,
                  cpu_seconds=cpu_seconds())
    jobs.write_result(folder / "result.json", result)
    print(folder / "result.json")


def command_inverter(args):
    description = cells.load()
    kit = kit_of(args, description)
    cache = read_cache(args.corner)
    check = description["check"]["inverter"]
    folder = BUILD / "run" / args.corner / "inverter"
    netlist = folder / "kit.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text(kit.plain_netlist(check["cell"]))
    spice.stage(folder, netlist)
    context = jobs.Context(kit, args.corner, cache["header"], folder / "cell.spice", folder)
    result = jobs.inverter_energy(context, check)
    result.update(job="inverter", cpu_seconds=cpu_seconds())
    jobs.write_result(folder / "result.json", result)
    print(folder / "result.json")


def read_result(path):
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"measurement {path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise measure.MeasureError(f"measurement {path} is garbled: {error}") from None


def gather(cache, corner, variant, cell):
    results = {"arcs": {}}
    for name in job_names(cache, cell, variant):
        result = read_result(run_dir(corner, variant, cell["name"], name) / "result.json")
        if result.get("cell") != cell["name"] or result.get("variant") != variant:
            raise measure.MeasureError(f"measurement of {name} belongs to another cell or variant")
        if name.startswith(("arc_", "midload_")):
            key = (result["related"], result["output"])
            kind = "arcs" if name.startswith("arc_") else "midload"
            results.setdefault(kind, {}).setdefault(key, []).extend(result["points"])
        elif name.startswith("hidden_"):
            results.setdefault("hidden", {})[result["pin"], result["edge"]] = result["points"]
        else:
            results[name] = result
    return results


def constraint_result(corner, cell, name, kind="constraint"):
    """A grid or refinement job's stored result, refused when it belongs to another cell or kind."""
    result = read_result(run_dir(corner, "extracted", cell["name"], name) / "result.json")
    if result.get("cell") != cell["name"] or result.get("kind") != kind:
        raise measure.MeasureError(f"measurement of {name} belongs to another cell or kind")
    return result


def refinement_result(corner, cell, constraint, edge):
    """The midpoint rule's result of a constraint edge."""
    return constraint_result(corner, cell, refine_name(constraints.job_name(constraint, edge)),
                             "refinement")


def gather_constraints(corner, cell):
    """Grid job result of every constraint edge, keyed by pin, related, type, edge."""
    grid = {}
    for name in constraint_job_names(cell):
        result = constraint_result(corner, cell, name)
        grid[result["pin"], result["related"], result["timing_type"], result["edge"]] = result
    return grid


def grid_result(corner, cell, constraint, edge, cache):
    """A grid job's stored result, refused when it was searched on another grid.

    A result left from before a slew was recorded must not stand for the
    recorded grid, whichever command reads it.
    """
    name = constraints.job_name(constraint, edge)
    result = constraint_result(corner, cell, name)
    if result.get("edge") != edge:
        raise measure.MeasureError(f"stored result of {name} belongs to another edge")
    related, constrained = cells.constraint_axes(cache, cell, constraint, edge)
    axes = result.get("axes") or {}

    def same(found, wanted):
        return found is not None and len(found) == len(wanted) and all(
            cells.on_axis(f, [w]) for f, w in zip(found, wanted))

    if not same(axes.get("related"), related) or (
            constrained is None and axes.get("constrained") is not None) or (
            constrained is not None and not same(axes.get("constrained"), constrained)):
        raise measure.MeasureError(f"stored result of {name} was searched on another grid "
                                   "than the description's; run its job again")
    return result


def written_constraints(corner, cell, excluded, cache):
    """Grid results of every constraint edge that the library is to carry.

    An edge listed as excluded is not read, so a build that ran no job for
    it writes the same library as one that did.
    """
    found = {}
    for constraint in cell.get("constraint", []):
        for edge in constraints.constraint_edges(constraint):
            if liberty.constraint_item(cell, constraint, edge) in excluded:
                continue
            result = grid_result(corner, cell, constraint, edge, cache)
            found[constraint["pin"], constraint["related"], constraint["timing_type"], edge] = \
                result["points"]
    return found


def write_tables(path, command, corner, description, cache, cell, excluded, tables):
    """The constraint groups that tables names, alone in one cell of a library.

    Only their grid jobs are read. A listed table is left out as in the
    whole library, and the gate judges it on its grid job.
    """
    cell = dict(cell, constraint=chosen_tables(cell, tables))
    measured = written_constraints(corner, cell, excluded, cache)
    if not measured:
        raise GateError(f"{cell['name']}: every table that --table names is left out of the "
                        "library, so there is nothing to write")
    return liberty.write_constraint_library(path, command, cache["header"],
                                            description["library"], cell, measured, excluded)


def command_write(args):
    description = cells.load()
    kit = kit_of(args, description)
    cache = read_cache(args.corner)
    cell = cells.find(description, args.cell)
    excluded = energy.read_excluded()
    if args.tables is not None:
        if args.variant != "extracted" or args.no_constraints or args.out is None:
            raise cells.DescriptionError("--table writes constraint tables of the extracted "
                                         "netlist, and needs --out")
        command = "chelta " + " ".join(shlex.quote(a) for a in sys.argv[1:])
        print(write_tables(args.out, command, args.corner, description, cache, cell, excluded,
                           args.tables))
        return
    if args.variant != "extracted" or args.no_constraints:
        cell = dict(cell, constraint=[])
    results = gather(cache, args.corner, args.variant, cell)
    results["constraints"] = written_constraints(args.corner, cell, excluded, cache)
    axes = {tuple(map(tuple, cells.arc_axes(cache, cell, arc))) for arc in cell["arc"]}
    if len(axes) != 1:
        raise cells.DescriptionError(f"{cell['name']}: arcs with different grids are not written yet")
    slews, loads = next(iter(axes))
    limits = energy.read_limits()
    for arc in cell["arc"]:
        key = (arc["related"], arc["output"])
        needs = energy.refinement_needs(results["arcs"][key], results["midload"][key],
                                        slews, loads, limits, edges(arc))
        if needs:
            where = ", ".join(f"{1e15 * v.load:.4g} fF at {1e9 * v.slew:.4g} ns {v.edge} "
                              f"({1e15 * v.error:+.3f} fJ)" for v in needs)
            raise cells.DescriptionError(
                f"{cell['name']} {arc['related']} to {arc['output']}: the energy between "
                f"grid loads misses half the bound at {where}; add these loads to added_loads "
                "with that reason")
    out = args.out or VARIANTS[args.variant]["cells"] / args.corner / f"{cell['name']}.lib"
    command = "chelta " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    liberty.write_cell_library(out, command, cache["header"], description["library"], cell,
                               kit.area(cell["name"]), results, list(slews), list(loads),
                               excluded=excluded)
    print(out)


def gate_runs(kit, corner, header, cell):
    """A gate's run folders for a cell, each staged with one fresh extraction."""
    short = cells.short_name(cell["name"])
    netlist = energy.fresh_netlist(cell, BUILD / "gate" / corner / "extracted")

    def run_context(job):
        folder = BUILD / "gate" / corner / short / job
        spice.stage(folder, netlist)
        return jobs.Context(kit, corner, header, folder / "cell.spice", folder)
    return run_context


def command_check_energy(args):
    description = cells.load()
    kit = kit_of(args, description)
    cache = read_cache(args.corner)
    header = cache["header"]
    scale = liberty.scales(header)
    limits = energy.read_limits()
    lead = energy.read_lead_check()
    excluded = energy.read_excluded()
    library = Path(args.library or VARIANTS["extracted"]["lib"] / args.corner / LIBRARY)
    checks = BUILD / "checks" / args.corner

    def stored(cell, arc):
        results = gather(cache, args.corner, "extracted", cell)
        slews, loads = cells.arc_axes(cache, cell, arc)
        return energy.measured_tables(results["arcs"][arc["related"], arc["output"]], slews,
                                      loads, scale, edges(arc))

    failures = 0
    for name in args.cells:
        cell = cells.find(description, name)
        run_context = gate_runs(kit, args.corner, header, cell)
        outcomes = []
        for arc in cell.get("arc", []):
            context = run_context(f"energy_{arc['related']}_{arc['output']}")
            outcomes.append(energy.check_arc(context, cell, arc, cells.arc_axes(cache, cell, arc),
                                             library, limits, excluded, stored, checks))
            if (lead["cell"], lead["related"], lead["output"]) == \
                    (cell["name"], arc["related"], arc["output"]):
                outcomes.append(energy.check_lead(
                    run_context(f"energy_lead_{arc['related']}_{arc['output']}"), cell, arc,
                    cells.arc_axes(cache, cell, arc), library, lead, excluded, stored, checks))
        if cell["name"] == lead["cell"] and not any(
                (a["related"], a["output"]) == (lead["related"], lead["output"])
                for a in cell.get("arc", [])):
            raise energy.GateError(f"{cell['name']} has no arc {lead['related']} to "
                                   f"{lead['output']} for the second simulation")
        for pin in jobs.hidden_pins(cell):
            groups, units = energy.written_hidden(library, cell, pin)
            for edge in ("rise", "fall"):
                if not jobs.hidden_states(cell, pin, edge):
                    continue
                outcomes.append(energy.check_hidden(run_context, cell, pin, edge, groups, units,
                                                    limits, excluded, checks))
        for passed, lines in outcomes:
            for line in lines:
                print(f"energy: {line}")
            failures += not passed
    if failures:
        raise energy.GateError(f"{failures} energy item(s) failed")


def command_check_constraints(args):
    description = cells.load()
    kit = kit_of(args, description)
    cache = read_cache(args.corner)
    header = cache["header"]
    limits = constraint_gate.read_limits()
    excluded = energy.read_excluded()
    library = Path(args.library or VARIANTS["extracted"]["lib"] / args.corner / LIBRARY)
    checks = BUILD / "checks" / args.corner

    # Every cell's filter and fixed points are settled before the first run
    chosen = {name: chosen_tables(cells.find(description, name), args.tables)
              for name in args.cells}
    points = fixed_points(description, chosen, constraint_gate.read_points(), args.points)

    failures = 0
    for name in args.cells:
        cell = cells.find(description, name)
        if args.points and not points[name]:
            continue
        run_context = gate_runs(kit, args.corner, header, cell)
        def stored(constraint, edge):
            return grid_result(args.corner, cell, constraint, edge, cache)["points"]

        for constraint, point in points[name]:
            passed, lines = constraint_gate.check_point(run_context, cell, constraint, point,
                                                        library, limits, excluded, checks,
                                                        stored)
            for line in lines:
                print(f"constraints: {line}")
            failures += not passed
        if args.points:
            continue

        for constraint in chosen[name]:
            if args.written:
                listed = [edge for edge in constraints.constraint_edges(constraint)
                          if liberty.constraint_item(cell, constraint, edge) in excluded]
                for edge in listed:
                    print(f"constraints: {liberty.constraint_item(cell, constraint, edge)}: "
                          "not run here, a listed miss that make signoff-full gates")
                constraint = {key: value for key, value in constraint.items()
                              if key not in listed}
                if not any(edge in constraint for edge in ("rise", "fall")):
                    continue
            kit_axes = cells.constraint_axes(cache, cell, constraint, added=False)
            for passed, lines in constraint_gate.check_constraint(
                    run_context, cell, constraint, kit_axes, library, limits, excluded, checks,
                    stored, lambda slew: jobs.ramp_time(header, slew)):
                for line in lines:
                    print(f"constraints: {line}")
                failures += not passed
    if failures:
        raise energy.GateError(f"{failures} constraint item(s) failed")


def fixed_points(description, chosen, fixed, required):
    """The fixed points of each cell's chosen tables; every point must name a table."""
    for point in fixed:
        cell = cells.find(description, point["cell"])
        if not cell_points(cell, cell.get("constraint", []), [point]):
            raise GateError(f"fixed constraint point {point['item']} names no described table")
    points = {name: cell_points(cells.find(description, name), tables, fixed)
              for name, tables in chosen.items()}
    if required and not any(points.values()):
        raise GateError(f"no fixed constraint point names a chosen table of "
                        f"{', '.join(chosen)}")
    return points


def cell_points(cell, chosen, fixed):
    """The fixed points of a cell's chosen tables, each with its constraint."""
    found = []
    for point in fixed:
        if point["cell"] != cell["name"]:
            continue
        owners = [constraint for constraint in chosen
                  if (constraint["pin"], constraint["related"], constraint["timing_type"]) ==
                  (point["pin"], point["related"], point["timing_type"])
                  and point["edge"] in constraint]
        if owners:
            found.append((owners[0], point))
    return found


def grid_record(corner, cell, cache):
    """The slews beyond the kit's index that each refinement job ended on, by table."""
    record = {}
    for constraint in cell.get("constraint", []):
        kit_related, kit_constrained = cells.constraint_axes(cache, cell, constraint, added=False)
        for edge in constraints.constraint_edges(constraint):
            axes = refinement_result(corner, cell, constraint, edge)["axes"]
            record[cells.constraint_item(cell, constraint, edge)] = {
                "related": [r for r in axes["related"] if not cells.on_axis(r, kit_related)],
                "constrained": [c for c in axes["constrained"] or []
                                if not cells.on_axis(c, kit_constrained or [])]}
    return record


def grid_text(record, command, refined):
    lines = ["# " + "-" * 70, "# constraint_grids.toml: slews added by the midpoint rule",
             "# " + "-" * 70, "# Generated from the refinement jobs' results by",
             f"#   {command}",
             "# Each grid job starts from these slews and the kit's index. cells",
             "# names the cells whose refinement the record holds. Do not edit; run",
             "# the command again.", "",
             "cells = [" + ", ".join(f'"{name}"' for name in refined) + "]", ""]
    for item in sorted(record):
        entry = record[item]
        lines += [f'["{item}"]',
                  "related     = [" + ", ".join(repr(v) for v in entry["related"]) + "]",
                  "constrained = [" + ", ".join(repr(v) for v in entry["constrained"]) + "]",
                  ""]
    return "\n".join(lines)


def command_grids(args):
    """Record or compare the grids that the constraint jobs of cells ended on."""
    description = cells.load()
    cache = read_cache(args.corner)
    record = cells.read_toml(cells.GRIDS, "constraint grid record")
    refined = record.pop("cells", None)
    if not isinstance(refined, list):
        raise GateError(f"{cells.GRIDS} names no list of refined cells")
    names = [cells.find(description, name)["name"] for name in args.cells]
    found = {}
    for name in names:
        cell = cells.find(description, name)
        found.update(grid_record(args.corner, cell, cache))
    if args.check:
        stray = [name for name in names if name not in refined]
        if stray:
            raise GateError(f"{cells.GRIDS} holds no refinement of {', '.join(stray)}")
        differ = [item for item in sorted(found) if record.get(item, {"related": [],
                  "constrained": []}) != found[item]]
        if differ:
            raise GateError(f"{cells.GRIDS} differs from the build in {', '.join(differ)}; "
                            "run chelta grids and commit the file")
        print(f"grids: {len(found)} tables agree with {cells.GRIDS}")
        return
    for name in names:
        record = {item: entry for item, entry in record.items()
                  if not item.startswith(name + "/")}
    record.update({item: entry for item, entry in found.items()
                   if entry["related"] or entry["constrained"]})
    refined = sorted(set(refined) | set(names))
    command = "chelta grids --corner " + args.corner + " " + " ".join(args.cells)
    print(write_if_changed(cells.GRIDS, grid_text(record, command, refined)))


def command_merge(args):
    command = "chelta " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    liberty.merge(args.inputs, args.output, command)
    print(args.output)


# ----------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------
def parser():
    top = argparse.ArgumentParser(prog="chelta")
    top.add_argument("--kit", help="kit name (default: the cell description's)")
    sub = top.add_subparsers(dest="command", required=True)

    p = sub.add_parser("kit", help="cache the kit Liberty header and indices")
    p.add_argument("--corner", default="tt")
    p.set_defaults(func=command_kit)

    p = sub.add_parser("describe", help="write each cell's description apart")
    p.add_argument("cells", nargs="+")
    p.set_defaults(func=command_describe)

    p = sub.add_parser("plain", help="stage kit SPICE netlists (plain variant)")
    p.add_argument("cells", nargs="+")
    p.set_defaults(func=command_plain)

    p = sub.add_parser("jobs", help="list the jobs of cells")
    p.add_argument("--corner", default="tt")
    p.add_argument("--variant", default="extracted", choices=VARIANTS)
    p.add_argument("--constraints", action="store_true", help="the constraint grid jobs instead")
    p.add_argument("--refine", action="store_true", help="the constraint refinement jobs instead")
    p.add_argument("--written", action="store_true",
                   help="the grid jobs of the constraint edges that the library carries")
    p.add_argument("cells", nargs="+")
    p.set_defaults(func=command_jobs)

    p = sub.add_parser("run", help="run one job")
    p.add_argument("--corner", default="tt")
    p.add_argument("--variant", default="extracted", choices=VARIANTS)
    p.add_argument("cell")
    p.add_argument("job")
    p.set_defaults(func=command_run)

    p = sub.add_parser("stages", help="list the output stages studied with the cells")
    p.add_argument("cells", nargs="*")
    p.set_defaults(func=command_stages)

    p = sub.add_parser("stage", help="run one output-stage job")
    p.add_argument("--corner", default="tt")
    p.add_argument("--variant", default="extracted", choices=VARIANTS)
    p.add_argument("cell")
    p.add_argument("output")
    p.add_argument("job", choices=STAGE_JOBS)
    p.set_defaults(func=command_stage)

    p = sub.add_parser("inverter", help="inverter supply energy hand check")
    p.add_argument("--corner", default="tt")
    p.set_defaults(func=command_inverter)

    p = sub.add_parser("write", help="write one cell's Liberty from its measurements")
    p.add_argument("--corner", default="tt")
    p.add_argument("--variant", default="extracted", choices=VARIANTS)
    p.add_argument("--no-constraints", action="store_true",
                   help="leave every constraint group out (the CI sample's other cells)")
    p.add_argument("--out", type=Path, help="Liberty file (default: build/cells/CORNER/CELL.lib)")
    p.add_argument("--table", action="append", dest="tables", metavar="TABLE",
                   help="only this constraint table (PIN-RELATED[/TYPE[/EDGE]], repeatable), "
                        "from its grid jobs alone, for the constraint gate; needs --out")
    p.add_argument("cell")
    p.set_defaults(func=command_write)

    p = sub.add_parser("check", help="run one of Chelta's own gates")
    check = p.add_subparsers(dest="gate", required=True)
    g = check.add_parser("energy", help="internal energy at unseen points")
    g.add_argument("--corner", default="tt")
    g.add_argument("--library", help="written library (default: the CI sample's)")
    g.add_argument("cells", nargs="+")
    g.set_defaults(func=command_check_energy)

    g = check.add_parser("constraints", help="setup, hold and pulse width at unseen points")
    g.add_argument("--corner", default="tt")
    g.add_argument("--library", help="written library (default: the CI sample's)")
    g.add_argument("--written", action="store_true",
                   help="only the edges that the library carries, not the listed misses")
    g.add_argument("--table", action="append", dest="tables", metavar="TABLE",
                   help="only this table (PIN-RELATED[/TYPE[/EDGE]], repeatable), which every "
                        "cell must have")
    g.add_argument("--points", action="store_true",
                   help="only the fixed points of checks/limits.toml, not the tables' own")
    g.add_argument("cells", nargs="+")
    g.set_defaults(func=command_check_constraints)

    p = sub.add_parser("grids", help="record the constraint grids that the jobs ended on")
    p.add_argument("--corner", default="tt")
    p.add_argument("--check", action="store_true", help="compare with the record instead")
    p.add_argument("cells", nargs="+")
    p.set_defaults(func=command_grids)

    p = sub.add_parser("merge", help="merge per-cell libraries")
    p.add_argument("output")
    p.add_argument("inputs", nargs="+")
    p.set_defaults(func=command_merge)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.func(args)
    except (KitError, cells.DescriptionError, measure.MeasureError, spice.SpiceError,
            liberty.LibertyError, GateError, devices.DeviceError, stage.StageError,
            constraints.StimulusError, SearchError) as error:
        print(f"chelta: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
