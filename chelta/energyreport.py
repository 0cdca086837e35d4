# ----------------------------------------------------------------------
# energyreport.py: thesis energy method against simulation
# ----------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import cells, devices, energy, jobs, spice
from .kit import Kit, KitError, read_cache
from .report import ReportError, arc_results, read_json, section_energy, table

SWEEP_STEP = 1e-3      # V, input sweep of the through-current deck


# ----------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------
def stage_levels(kit, corner, header, cell, arc, netlist, folder):
    """Vtn, Vtp and beta of the stage that drives the arc's output."""
    stage = devices.output_stage(Path(netlist).read_text(), cell["name"], arc["output"])
    spice.stage(folder, netlist)
    context = jobs.Context(kit, corner, header, Path(folder) / "cell.spice", folder)
    return dict(devices.device_levels(context, stage), stage=stage)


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


# ----------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------
def section_devices(levels, inverter, through, ramp):
    stage = levels["stage"]
    beta = devices.stage_beta(levels)
    rows = [["nMOS", stage["nmos"]["model"], f"{stage['nmos']['w']:g}/{stage['nmos']['l']:g}",
             f"{levels['vtn']:.4f}", f"{1e3 * levels['beta_n']:.4f}"],
            ["pMOS", stage["pmos"]["model"], f"{stage['pmos']['w']:g}/{stage['pmos']['l']:g}",
             f"{levels['vtp']:.4f}", f"{1e3 * levels['beta_p']:.4f}"]]
    out = ["## 1. Output stage", "",
           f"The devices that drive {levels['output']} were found in the netlist of record by "
           "connectivity and swept at the corner by decks/device_levels.sp. Vtn is the input "
           "level at which the nMOS draws 100 nA times W/L, and Vtp the level at which the "
           "pMOS falls to that current. Each beta is fitted to I_D = beta/2 (V_GS - V_T)^2 "
           "from 0.1 V of gate drive to half the overlap (Vtp - Vtn) / 2 beyond that, where "
           "the through current flows. The term takes beta = 4 beta_n beta_p / (sqrt(beta_n) "
           "+ sqrt(beta_p))^2, which makes it exact for two unequal square-law devices "
           f"(here {1e3 * beta:.4f} mA/V^2).", "",
           table(["Device", "Model", "W/L (um)", "Level (V)", "beta (mA/V^2)"], rows,
                 right=(3, 4)), ""]
    term = devices.short_circuit_energy(beta, ramp, levels["vtn"], levels["vtp"])
    out += [f"For an unloaded {inverter} at a {1e9 * ramp:g} ns ramp, the thesis's term "
            f"gives {1e15 * term:.3f} fJ per edge (beta/24 tau (Vtp - Vtn)^3, half of the "
            "beta/12 form, which holds a rise and a fall), and the DC through current of "
            f"the same inverter integrated over the ramp (decks/through_current.sp) gives "
            f"{1e15 * through:.3f} fJ. The ratio is {term / through:.3f}. The inverter's "
            "devices are the same as those of the dfxtp_1 output stage.", ""]
    return out


def section_term(grid, levels, slews, loads):
    beta = devices.stage_beta(levels)
    out = ["## 3. Short-circuit term against simulation", "",
           "The term is stated for zero load, so it is set beside the measured internal "
           "energy across slew and load and is never a pass mark. The slew-dependent part of "
           "a measurement is its change from the fastest slew at the same load. The ramp "
           "time tau is the full ramp of the driver (slew / 0.6). Note that the gate of the "
           "output stage is an inner node of the cell, whose edge is set by the cell's own "
           "drive, so the CLK ramp is not the input ramp that the term assumes.", ""]
    rows = []
    for load in (loads[0], loads[len(loads) // 2], loads[-1]):
        base = grid[slews[0], load]
        for slew in slews:
            point = grid[slew, load]
            tau = point["ramp"]
            term = devices.short_circuit_energy(beta, tau, levels["vtn"], levels["vtp"])
            rows.append([f"{1e15 * load:.4g}", f"{1e9 * slew:.4g}", f"{1e9 * tau:.4g}",
                         f"{1e15 * term:.3f}"]
                        + [f"{1e15 * point[e]['internal']:.3f}" for e in ("rise", "fall")]
                        + [f"{1e15 * (point[e]['internal'] - base[e]['internal']):+.3f}"
                           for e in ("rise", "fall")])
    header = ["Load (fF)", "Slew (ns)", "tau (ns)", "E_sc0 (fJ)", "Rise (fJ)", "Fall (fJ)",
              "Rise change (fJ)", "Fall change (fJ)"]
    return out + [table(header, rows, right=tuple(range(8))), ""]


def section_fit(grid, levels, vdd, unseen):
    beta = devices.stage_beta(levels)
    out = ["## 4. Load-aware correction", "",
           "E_int = E_nodes + E_sc0 / (1 + a x^b) with x = C_L / (beta tau Vdd) is fitted "
           "with lmfit to every grid point of each edge, from fixed starting values, with a "
           "and b bounded. A fit that does not finish, whose errors cannot be estimated or "
           "whose parameter ends on a bound is refused and no parameter is given.", ""]
    rows, fits = [], {}
    for edge in ("rise", "fall"):
        points = [{"tau": p["ramp"], "load": p["load"], "internal": p[edge]["internal"]}
                  for p in grid.values()]
        try:
            fit = energy.fit_load_aware(points, beta, levels["vtn"], levels["vtp"], vdd, edge)
        except energy.FitError as error:
            rows.append([edge, "refused", str(error)])
            continue
        fits[edge] = fit
        rows.append([edge, "fitted",
                     f"E_nodes {1e15 * fit.e_nodes:.3f} +/- {1e15 * fit.e_nodes_error:.3f} fJ, "
                     f"a {fit.a:.4g} +/- {fit.a_error:.2g}, b {fit.b:.4g} +/- {fit.b_error:.2g}, "
                     f"RMS {1e15 * fit.rms:.3f} fJ over {fit.count} points"])
    out += [table(["Edge", "Outcome", "Parameters or reason"], rows), ""]
    for edge, fit in fits.items():
        table_rows = energy.error_table(fit, [{"tau": p["ramp"], "load": p["load"],
                                                "internal": p[edge]["internal"]}
                                               for p in unseen])
        worst = table_rows.worst
        out += [f"On the unseen points of the energy gate the {edge} model's worst error is "
                f"{worst.error:+.3f} fJ ({worst.error_percent:+.2f} %).", ""]
    return out, fits


def plot(grid, slews, loads, levels, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    beta = devices.stage_beta(levels)
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    for axis, edge in zip(axes, ("rise", "fall")):
        for load in loads:
            axis.plot([1e9 * s for s in slews],
                      [1e15 * grid[s, load][edge]["internal"] for s in slews],
                      marker="o", label=f"{1e15 * load:.3g} fF")
        base = [1e15 * grid[slews[0], loads[0]][edge]["internal"]] * len(slews)
        term = [1e15 * devices.short_circuit_energy(beta, grid[s, loads[0]]["ramp"],
                                                    levels["vtn"], levels["vtp"])
                for s in slews]
        axis.plot([1e9 * s for s in slews], np.add(base, term), "k--",
                  label="fastest + E_sc0")
        axis.set_xscale("log")
        axis.set_xlabel("CLK slew (ns)")
        axis.set_title(f"Q {edge}")
    axes[0].set_ylabel("internal energy (fJ)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def build(corner, cell_name, build_dir, out):
    build_dir = Path(build_dir)
    description = cells.load()
    kit = Kit(description["kit"])
    cache = read_cache(corner, build_dir)
    vdd = kit.corner(corner).vdd
    cell = cells.find(description, cell_name)
    arc = cell["arc"][0]
    slews, loads = cells.arc_axes(cache, cell, arc)
    rows = arc_results(build_dir, corner, cell, arc)
    grid = {}
    for slew, row in zip(slews, rows):
        for load, point in zip(loads, row):
            grid[slew, load] = dict(point, ramp=jobs.ramp_time(cache["header"], slew))

    short = cells.short_name(cell["name"])
    levels = stage_levels(kit, corner, cache["header"], cell, arc,
                          build_dir / "extracted" / f"{cell['name']}.spice",
                          build_dir / "run" / corner / "extracted" / short / "devices")
    check = description["check"]["inverter"]
    ramp = 1e-9
    through = through_energy(kit, corner, cache["header"], check,
                             build_dir / "run" / corner / "through_current", ramp)

    gate = build_dir / "checks" / corner / f"energy_{short}_{arc['related']}_{arc['output']}.json"
    unseen = []
    for row in read_json(gate, "energy gate result")["points"]:
        if row["edge"] == "rise":
            match = next(r for r in read_json(gate, "energy gate result")["points"]
                         if r["edge"] == "fall" and r["slew"] == row["slew"]
                         and r["load"] == row["load"])
            unseen.append({"slew": row["slew"], "load": row["load"],
                           "ramp": jobs.ramp_time(cache["header"], row["slew"]),
                           "rise": {"internal": row["direct"]},
                           "fall": {"internal": match["direct"]}})

    command = f"python -m chelta.energyreport --corner {corner} --cell {cell['name']}"
    lines = [f"<!-- Generated by `{command}`. Do not edit; run the command again instead. -->",
             f"# Energy method on {short} ({corner})", "",
             "This report sets the reference thesis's short-circuit term and the load-aware "
             f"correction beside Chelta's ngspice measurements of {short} CLK to Q (the "
             f"jobs under build/run/{corner}/extracted/{short}). The plot is written beside "
             f"it as energy_{corner}.png and is not committed.", ""]
    lines += section_devices(levels, check["cell"], through, ramp)
    lines += section_energy(rows, vdd, corner, cell, heading="## 2. Thesis split")
    lines += section_term(grid, levels, slews, loads)
    fit_lines, _ = section_fit(grid, levels, vdd, unseen)
    lines += fit_lines
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
    plot(grid, slews, loads, levels, out.with_suffix(".png"))
    record = {"levels": {k: v for k, v in levels.items() if k != "stage"},
              "through_energy": through, "ramp": ramp}
    out.with_suffix(".json").write_text(json.dumps(record, indent=1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m chelta.energyreport")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        build(args.corner, args.cell, args.build, args.out)
    except (ReportError, KitError, cells.DescriptionError, devices.DeviceError,
            energy.EnergyError, spice.SpiceError) as error:
        print(f"energyreport: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
