# ----------------------------------------------------------------------
# energyreport.py: thesis energy method against simulation
# ----------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import cells, devices, energy, jobs, spice, stage
from .checks.energy import GateError, read_limits, read_stage_limits
from .cli import stage_dir, stage_list
from .kit import Kit, KitError, read_cache
from .report import ReportError, arc_results, field, read_json, section_energy, table

SWEEP_STEP  = 1e-3      # V, input sweep of the through-current deck
CHECK_RAMP  = 20e-9     # s, hand check of the term against the through current
MISSED_RAMP = 1e-9      # s, the plan's hand-check ramp, a listed miss
MEASURES    = {"short_circuit": "direct", "difference": "difference"}


# ----------------------------------------------------------------------
# Simulations and stored results
# ----------------------------------------------------------------------
def through_energy(kit, corner, header, check, folder, ramp):
    """Vdd times the DC through current of an unloaded inverter over one ramp."""
    netlist = Path(folder) / "kit.spice"
    Path(folder).mkdir(parents=True, exist_ok=True)
    netlist.write_text(kit.plain_netlist(check["cell"]))
    spice.stage(folder, netlist)
    context = jobs.Context(kit, corner, header, Path(folder) / "cell.spice", folder)
    ports, nets = jobs.cell_nets(folder, check["cell"])
    jobs.render_and_run(context, "through_current.sp", check["cell"], ports, nets,
                        input_net=nets[check["input"]], step=f"{SWEEP_STEP:g}")
    sweep = devices.read_sweep(Path(folder) / "through.dat")
    level, current = sweep["v-sweep"], -sweep["i(vvpwr)"]
    if len(level) != round(context.vdd / SWEEP_STEP) + 1 or np.any(current < -1e-9):
        raise ReportError(f"{folder}/through.dat is not a whole sweep of drawn current")
    # A linear ramp spends ramp / Vdd seconds per volt, so E = ramp * integral of I dV
    return float(ramp * np.trapezoid(current, level))


def stage_path(build, corner, cell, output, job):
    return stage_dir(corner, cell, output, job, build) / "result.json"


def read_stage(build, corner, cell, output):
    """Levels and both edges of one stage, with the difference added to each point."""
    levels_path = stage_path(build, corner, cell, output, "levels")
    levels = read_json(levels_path, "stage levels")
    for key in ("vtn", "vtp", "beta_n", "beta_p"):
        if not isinstance(levels.get(key), (int, float)):
            raise ReportError(f"{levels_path} has no number '{key}'")
    record = {"cell": cell, "output": output, "levels": levels,
              "beta": devices.stage_beta(levels), "paths": {"levels": levels_path}}
    for edge in ("rise", "fall"):
        path = stage_path(build, corner, cell, output, edge)
        try:
            points = stage.read_points(read_json(path, "stage result"), edge, str(path))
            record[edge] = stage.differenced(points)
        except stage.StageError as error:
            raise ReportError(str(error)) from None
        record["paths"][edge] = path
    return record


def term(record, tau):
    levels = record["levels"]
    return energy.short_circuit_per_edge(record["beta"], tau, levels["vtn"], levels["vtp"])


def label(record):
    return f"{cells.short_name(record['cell'])} {record['output']}"


def run_of(record, corner, job):
    return (f"`chelta stage --corner {corner} --variant {record['levels'].get('variant', '?')} "
            f"{record['cell']} {record['output']} {job}`")


# ----------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------
def section_stages(records, corner):
    out = ["## 1. Output stages", "",
           "The output stage of an arc is the nMOS and pMOS whose drains are the output pin, "
           "found by connectivity in the netlist of record (kit SPICE for inv_1). Each stage "
           "is copied out with the capacitors on its gate and output nets into "
           "decks/stage_energy.sp, driven by an ideal ramp of full length tau and loaded by "
           "C_L through its own source. Vtn is the input level at which the nMOS draws 100 nA "
           "times W/L and Vtp the level at which the pMOS falls to that current, both from a DC "
           "sweep of the devices at the corner (decks/device_levels.sp). beta is fitted to "
           "I_D = beta/2 (V_GS - V_T)^2 where the through current flows, and the stage takes "
           "4 beta_n beta_p / (sqrt(beta_n) + sqrt(beta_p))^2.", "",
           f"The figures come from build/run/{corner}/stage/STAGE/levels/result.json of "
           f"`chelta stage --corner {corner} --variant VARIANT CELL OUTPUT levels`.", ""]
    rows = []
    for record in records:
        levels, found = record["levels"], record["levels"]["stage"]
        rows.append([label(record), levels.get("variant", "?"), found["gate"],
                     f"{found['nmos']['w']:g}/{found['nmos']['l']:g} x{len(found['nmos']['fingers'])}",
                     f"{found['pmos']['w']:g}/{found['pmos']['l']:g} x{len(found['pmos']['fingers'])}",
                     f"{levels['vtn']:.4f}", f"{levels['vtp']:.4f}",
                     f"{1e3 * record['beta']:.4f}", f"{1e15 * term(record, 1e-9):.3f}"])
    header = ["Stage", "Netlist", "Gate net", "nMOS W/L (um)", "pMOS W/L (um)", "Vtn (V)",
              "Vtp (V)", "beta (mA/V^2)", "E_sc0/2 at 1 ns (fJ)"]
    return out + [table(header, rows, right=(5, 6, 7, 8)), ""]


def check_point(record, edge, tau):
    points = [p for p in record[edge] if p["role"] == "check" and np.isclose(p["tau"], tau)]
    if len(points) != 1:
        raise ReportError(f"{label(record)} {edge} has no hand-check point at {tau:g} s")
    return points[0]


def section_hand_check(inverter, through, corner, limits):
    bound = limits["through_percent"]
    out = ["## 2. Hand check on inv_1", "",
           "The thesis's term integrates the through current of a stage whose output follows "
           "its DC transfer curve, so at a slow ramp the measured short-circuit energy of each "
           "edge must approach the DC through current of inv_1 integrated over the ramp "
           "(decks/through_current.sp, run by this report). The measured figure is Vdd times "
           "the charge carried forward through the channel of the device that the edge turns "
           "off, at the smallest load of the grid. The check passes within "
           f"{bound:g} % at a {1e9 * CHECK_RAMP:g} ns ramp, which a factor of 2 or the "
           "pair energy E_sc0 in place of E_sc0/2 fails. The plan's check at 1 ns is not met "
           "and is listed in signoff/pending.", "",
           f"The stage figures come from {stage_path('build', corner, inverter['cell'], inverter['output'], 'EDGE')} "
           f"of {run_of(inverter, corner, 'EDGE')}.", ""]
    rows = []
    for ramp in (MISSED_RAMP, CHECK_RAMP):
        dc = through * ramp / MISSED_RAMP
        for edge in ("rise", "fall"):
            point = check_point(inverter, edge, ramp)
            share = point["short_circuit"] / dc - 1
            verdict = ("pass" if abs(share) <= bound / 100 else "miss") \
                if ramp == CHECK_RAMP else "listed miss"
            rows.append([f"{1e9 * ramp:g}", edge, f"{1e15 * point['load']:.2f}",
                         f"{1e15 * dc:.3f}", f"{1e15 * term(inverter, ramp):.3f}",
                         f"{1e15 * point['short_circuit']:.3f}",
                         f"{1e15 * point['difference']:.3f}", f"{100 * share:+.1f}", verdict])
    header = ["Ramp (ns)", "Edge", "Load (fF)", "Through current (fJ)", "E_sc0/2 (fJ)",
              "Measured (fJ)", "Difference (fJ)", "Measured against through (%)", "Result"]
    return out + [table(header, rows, right=(0, 2, 3, 4, 5, 6, 7)), ""]


def section_term(records, corner):
    out = ["## 4. Short-circuit energy against the term", "",
           "The term E_sc0/2 = beta/24 tau (Vtp - Vtn)^3 is stated for one edge at zero load, "
           "so it is set beside the measured short-circuit energy across ramp and load and is "
           "never a pass mark. Two measured figures are given for each edge. Direct is Vdd "
           "times the channel charge that the switched-off device carries from its rail to the "
           "output. Difference is the plan's E_int(tau, C_L) - E_int(1 ps, C_L) on the same "
           "stage. The difference also holds the gate-drain coupling charge, which the still "
           "conducting device feeds from its own rail at moderate ramps and the other device "
           "feeds at 1 ps, when the output is kicked past the rail (-0.80 V on inv_1 at "
           "0.5 fF), so it goes negative wherever that term outweighs the short-circuit "
           "energy.", "",
           f"The points come from build/run/{corner}/stage/STAGE/EDGE/result.json of "
           f"`chelta stage --corner {corner} --variant VARIANT CELL OUTPUT EDGE`, at the "
           "smallest and largest load of each grid.", ""]
    for record in records:
        grid = {e: [p for p in record[e] if p["role"] == "grid"] for e in ("rise", "fall")}
        loads = sorted({p["load"] for p in grid["rise"]})
        rows = []
        for load in (loads[0], loads[-1]):
            taus = sorted({p["tau"] for p in grid["rise"] if p["load"] == load})
            for tau in taus:
                row = [f"{1e15 * load:.4g}", f"{1e9 * tau:.4g}", f"{1e15 * term(record, tau):.3f}"]
                for edge in ("rise", "fall"):
                    point = next(p for p in grid[edge] if p["load"] == load and p["tau"] == tau)
                    row += [f"{1e15 * point['short_circuit']:.3f}",
                            f"{1e15 * point['difference']:+.3f}"]
                rows.append(row)
        lowest = {e: min(grid[e], key=lambda p: p["difference"]) for e in ("rise", "fall")}
        negative = {e: sum(p["difference"] < 0 for p in grid[e]) for e in ("rise", "fall")}
        out += [f"### {label(record)}", "",
                f"The difference is negative at {negative['rise']} of {len(grid['rise'])} grid "
                f"points on the rise edge (least {1e15 * lowest['rise']['difference']:+.3f} fJ) "
                f"and at {negative['fall']} of {len(grid['fall'])} on the fall edge (least "
                f"{1e15 * lowest['fall']['difference']:+.3f} fJ).", "",
                table(["Load (fF)", "tau (ns)", "E_sc0/2 (fJ)", "Rise direct (fJ)",
                       "Rise difference (fJ)", "Fall direct (fJ)", "Fall difference (fJ)"],
                      rows, right=tuple(range(7))), ""]
    return out


def fit_one(record, edge, key, limits):
    levels = record["levels"]
    grid = [p for p in record[edge] if p["role"] == "grid"]
    unseen = [p for p in record[edge] if p["role"] == "unseen"]
    fit = energy.fit_stage(grid, record["beta"], levels["vtn"], levels["vtp"], levels["vdd"],
                           edge, key=key)
    return fit, energy.error_table(fit, unseen, limits, key=key)


def section_fit(records, corner, limits):
    out = ["## 5. Load-aware correction", "",
           "E_sc = (E_sc0/2) / (1 + a x^b) with x = C_L / (beta tau Vdd) is fitted with lmfit "
           "to the grid points of each stage and edge, from a = b = 1, with a in 1e-4 to 1e4 "
           "and b in 0.05 to 5. A fit that does not converge in 2000 evaluations, whose errors "
           "cannot be estimated or whose a or b ends within 1 % of a bound is refused, and no "
           "parameter is given. Each accepted fit is compared with direct stage runs at the "
           "unseen points, one third of the way (in the logarithm of the index) into the "
           "first, a middle and the last interval of each axis, none of them a grid point. "
           f"The worst of them is the one that uses most of the energy bound ({limits['percent']:g} % "
           f"or {1e15 * limits['joule']:g} fJ, whichever is larger), which is reported here "
           "and is not a pass mark.", "",
           f"The points come from build/run/{corner}/stage/STAGE/EDGE/result.json, as in "
           "section 4.", ""]
    rows, fits = [], {}
    for record in records:
        for edge in ("rise", "fall"):
            for key, name in MEASURES.items():
                where = [label(record), edge, name]
                try:
                    fit, errors = fit_one(record, edge, key, limits)
                except energy.FitError as error:
                    rows.append(where + ["refused", "", "", "", "", str(error)])
                    continue
                fits[record["cell"], record["output"], edge, key] = fit
                worst = errors.worst
                rows.append(where + [
                    "fitted", f"{fit.a:.4g} +/- {fit.a_error:.2g}",
                    f"{fit.b:.4g} +/- {fit.b_error:.2g}", f"{1e15 * fit.rms:.3f}",
                    f"{1e15 * worst.error:+.3f} fJ ({100 * worst.error / abs(worst.measured):+.1f} %)",
                    f"at {1e9 * worst.tau:.4g} ns, {1e15 * worst.load:.4g} fF, "
                    f"{100 * worst.share:.0f} % of the bound"])
    header = ["Stage", "Edge", "Figure", "Outcome", "a", "b", "RMS (fJ)", "Worst unseen",
              "Where, or reason"]
    return out + [table(header, rows), ""], fits


def explained(total, part):
    """Share of the spread of total over the grid that part accounts for."""
    total, rest = np.asarray(total), np.asarray(total) - np.asarray(part)
    spread = float(np.var(total))
    return 1 - float(np.var(rest)) / spread if spread > 0 else float("nan")


def section_split(build, corner, description, names, fits):
    out = ["## 6. Cell split", "",
           "The cell's internal energy of each arc is split as E_int = E_nodes + E_sc, with "
           "E_sc from the stage's direct fit at the stage's own ramp and the load. That ramp, "
           "tau_stage, is the 10 % to 90 % time of the stage's gate node in the same "
           "characterisation transient, divided by 0.8. E_nodes is the rest. The share "
           "explained is 1 - var(E_nodes) / var(E_int) over the grid, so it is the part of the "
           "cell's change over slew and load that the stage model accounts for. Nothing here "
           "is a pass mark.", "",
           f"The cell figures come from build/run/{corner}/extracted/CELL/arc_RELATED_OUTPUT_sN/"
           f"result.json of `chelta run --corner {corner} --variant extracted CELL "
           "arc_RELATED_OUTPUT_sN`.", ""]
    rows = []
    for name in names:
        cell = cells.find(description, name)
        for arc in cell.get("arc", []):
            grid = [p for row in arc_results(build, corner, cell, arc) for p in row]
            for edge in tuple(arc.get("edges", ("rise", "fall"))):
                where = [f"{cells.short_name(cell['name'])} {arc['related']} to {arc['output']}",
                         edge]
                fit = fits.get((cell["name"], arc["output"], edge, "short_circuit"))
                if fit is None:
                    rows.append(where + ["", "", "", "", "", "no split: the stage fit is refused"])
                    continue
                ramps = np.array([field(p[edge], "stage_ramp", cell["name"]) for p in grid])
                loads = np.array([p["load"] for p in grid])
                internal = np.array([p[edge]["internal"] for p in grid])
                short = np.asarray(fit.predict(ramps, loads), dtype=float)
                nodes = internal - short
                rows.append(where + [
                    f"{1e12 * ramps.min():.1f} to {1e12 * ramps.max():.1f}",
                    f"{1e15 * internal.min():.2f} to {1e15 * internal.max():.2f}",
                    f"{1e15 * short.min():.3f} to {1e15 * short.max():.3f}",
                    f"{1e15 * nodes.min():.2f} to {1e15 * nodes.max():.2f}",
                    f"{100 * explained(internal, short):+.1f}", ""])
    header = ["Arc", "Edge", "tau_stage (ps)", "E_int (fJ)", "E_sc (fJ)", "E_nodes (fJ)",
              "Share explained (%)", "Note"]
    return out + [table(header, rows, right=(6,)), ""]


def plot(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(records), 2, figsize=(10, 3.2 * len(records)),
                                squeeze=False)
    for row, record in zip(axes, records):
        for axis, edge in zip(row, ("rise", "fall")):
            grid = [p for p in record[edge] if p["role"] == "grid"]
            for load in sorted({p["load"] for p in grid}):
                chosen = sorted((p for p in grid if p["load"] == load), key=lambda p: p["tau"])
                axis.plot([1e9 * p["tau"] for p in chosen],
                          [1e15 * p["short_circuit"] for p in chosen], marker="o",
                          label=f"{1e15 * load:.3g} fF")
            taus = sorted({p["tau"] for p in grid})
            axis.plot([1e9 * t for t in taus], [1e15 * term(record, t) for t in taus], "k--",
                      label="E_sc0/2")
            axis.set_xscale("log")
            axis.set_yscale("symlog", linthresh=0.01)
            axis.set_xlabel("tau (ns)")
            axis.set_title(f"{label(record)} {edge}")
        row[0].set_ylabel("short-circuit energy (fJ)")
        row[1].legend(fontsize=6)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def build(corner, cell_name, names, build_dir, out):
    build_dir = Path(build_dir)
    description = cells.load()
    kit = Kit(description["kit"])
    cache = read_cache(corner, build_dir)
    vdd = kit.corner(corner).vdd
    limits = dict(read_limits(), **read_stage_limits())

    records = [read_stage(build_dir, corner, cell, output)
               for cell, output, _ in stage_list(description, names)]
    check = description["check"]["inverter"]
    through = through_energy(kit, corner, cache["header"], check,
                             build_dir / "run" / corner / "through_current", MISSED_RAMP)

    cell = cells.find(description, cell_name)
    arc = cell["arc"][0]
    command = (f"python -m chelta.energyreport --corner {corner} --cell {cell['name']} "
               f"--cells {' '.join(names)}")
    lines = [f"<!-- Generated by `{command}`. Do not edit; run the command again instead. -->",
             f"# Energy method ({corner})", "",
             "This report sets the reference thesis's short-circuit term and the load-aware "
             "correction beside Chelta's ngspice measurements of the output stages of inv_1 and "
             "of the cells built, and splits each cell's internal energy with the fitted stage "
             f"model. The plot is written beside it as energy_{corner}.png and is not "
             "committed.", ""]
    lines += section_stages(records, corner)
    lines += section_hand_check(records[0], through, corner, limits)
    lines += section_energy(arc_results(build_dir, corner, cell, arc), vdd, corner, cell,
                            heading="## 3. Thesis split")
    lines += section_term(records, corner)
    fit_lines, fits = section_fit(records, corner, limits)
    lines += fit_lines
    lines += section_split(build_dir, corner, description, names, fits)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
    plot(records, out.with_suffix(".png"))
    summary = {"through_energy": through, "ramp": MISSED_RAMP,
               "fits": [{"cell": c, "output": o, "edge": e, "figure": MEASURES[k],
                         "a": f.a, "a_error": f.a_error, "b": f.b, "b_error": f.b_error,
                         "rms": f.rms} for (c, o, e, k), f in fits.items()]}
    out.with_suffix(".json").write_text(json.dumps(summary, indent=1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chelta.energyreport")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True, help="cell of the thesis split section")
    parser.add_argument("--cells", nargs="+", required=True, help="cells whose stages to study")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        build(args.corner, args.cell, args.cells, args.build, args.out)
    except (ReportError, KitError, cells.DescriptionError, devices.DeviceError,
            energy.EnergyError, spice.SpiceError, GateError) as error:
        print(f"energyreport: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
