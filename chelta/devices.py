# ----------------------------------------------------------------------
# devices.py: output-stage thresholds, beta and short-circuit term
# ----------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from . import spice

THRESHOLD_PER_SQUARE = 100e-9   # A per W/L, constant-current threshold rule
SWEEP_STEP           = 1e-3     # V, gate sweep of the device deck
FIT_DRIVE_START      = 0.1      # V of gate drive above the threshold
FIT_POINTS_MIN       = 20       # sweep points the beta fit needs
SIZE_RANGE_UM        = (0.01, 1000.0)

SPICE_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
                "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$",
                    re.I)


class DeviceError(Exception):
    pass


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------
def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise DeviceError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SPICE_SUFFIX.get(suffix, 1.0)


def subckt_lines(netlist_text, cell):
    """Logical lines of one subcircuit, continuations joined, comments dropped."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
            lines = [line]
        elif inside and keyword == ".ends":
            return lines
        elif inside:
            lines.append(line)
    if inside:
        raise DeviceError(f"subckt {cell} has no .ends")
    raise DeviceError(f"netlist has no .subckt {cell}")


def transistors(lines):
    """Every MOSFET of the subcircuit: name, nets, model and sizes in um."""
    devices = []
    for line in lines[1:]:
        if line[0].lower() not in "mx":
            continue
        words = line.split()
        positional = [w for w in words if "=" not in w]
        parameters = dict(w.split("=", 1) for w in words if "=" in w)
        parameters = {k.lower(): v for k, v in parameters.items()}
        model = positional[-1]
        is_fet = re.search(r"[np]fet", model, re.I)
        if len(positional) != 6:
            if is_fet:
                raise DeviceError(f"transistor line has {len(positional) - 2} nets, not 4: {line}")
            continue
        if not is_fet:
            continue
        if "w" not in parameters or "l" not in parameters:
            raise DeviceError(f"transistor {words[0]} has no w or l")
        if spice_number(parameters.get("nf", "1")) != 1:
            raise DeviceError(f"transistor {words[0]} has nf={parameters['nf']}, "
                              "which is not handled")
        count = spice_number(parameters.get("m", parameters.get("mult", "1")))
        if count < 1 or count != int(count):
            raise DeviceError(f"transistor {words[0]} has multiplier {count:g}")
        width, length = spice_number(parameters["w"]), spice_number(parameters["l"])

        # Both spellings (0.65 and 650000u) are in um under the models' scale=1e-6
        low, high = SIZE_RANGE_UM
        for what, value in (("w", width), ("l", length)):
            if not low <= value <= high:
                raise DeviceError(f"transistor {words[0]}: {what}={value:g} um lies outside "
                                  f"{low:g} to {high:g} um")
        drain, gate, source, bulk = positional[1:5]
        devices.append({"name": words[0], "drain": drain, "gate": gate, "source": source,
                        "bulk": bulk, "model": model, "w": width, "l": length,
                        "count": int(count)})
    return devices


# ----------------------------------------------------------------------
# Output stage
# ----------------------------------------------------------------------
def _merge(devices, kind, output, rail):
    if not devices:
        raise DeviceError(f"no {kind} connects {output} to {rail}")
    for device in devices:
        if kind not in device["model"].lower():
            raise DeviceError(f"{device['name']} connects {output} to {rail} "
                              f"but its model {device['model']} is not an {kind}")
    models = {d["model"] for d in devices}
    lengths = {d["l"] for d in devices}
    if len(models) > 1 or len(lengths) > 1:
        raise DeviceError(f"{kind} fingers on {output} differ in model or length: "
                          f"{', '.join(d['name'] for d in devices)}")
    fingers = [d["w"] for d in devices for _ in range(d["count"])]
    return {"model": models.pop(), "w": float(sum(fingers)), "l": lengths.pop(),
            "fingers": fingers, "devices": [d["name"] for d in devices]}


def output_stage(netlist_text, cell, output, ground="VGND", supply="VPWR"):
    """nMOS and pMOS driving an output, by connectivity, fingers merged."""
    lines = subckt_lines(netlist_text, cell)
    ports = spice.subckt_ports("\n".join(lines), cell)
    if output.lower() not in (p.lower() for p in ports):
        raise DeviceError(f"{output} is not a port of {cell}")

    sides = {"nfet": [], "pfet": []}
    for device in transistors(lines):
        ends = sorted([device["drain"].lower(), device["source"].lower()])
        if ends == sorted([output.lower(), ground.lower()]):
            sides["nfet"].append(device)
        elif ends == sorted([output.lower(), supply.lower()]):
            sides["pfet"].append(device)
    nmos = _merge(sides["nfet"], "nfet", output, ground)
    pmos = _merge(sides["pfet"], "pfet", output, supply)

    gates = {d["gate"] for d in sides["nfet"] + sides["pfet"]}
    if len(gates) != 1:
        raise DeviceError(f"{cell} {output} is driven by {len(gates)} gate nets "
                          f"({', '.join(sorted(gates))}), not by one inverter")
    return {"cell": cell, "output": output, "gate": gates.pop(), "nmos": nmos, "pmos": pmos}


# ----------------------------------------------------------------------
# Levels and beta from a DC sweep
# ----------------------------------------------------------------------
def threshold_current(device):
    return THRESHOLD_PER_SQUARE * device["w"] / device["l"]


def _level(level, current, target, rising):
    """First input level at which the current reaches target in the given sense."""
    if rising:
        hits = np.nonzero((current[:-1] < target) & (current[1:] >= target))[0]
    else:
        hits = np.nonzero((current[:-1] > target) & (current[1:] <= target))[0]
    if len(hits) == 0:
        return None
    k = hits[0]
    share = (target - current[k]) / (current[k + 1] - current[k])
    return float(level[k] + share * (level[k + 1] - level[k]))


def _beta(drive, current, top, name):
    """Square-law fit I = beta/2 x^2 over gate drives FIT_DRIVE_START to top."""
    inside = (drive >= FIT_DRIVE_START - 1e-9) & (drive <= top + 1e-9)
    if np.count_nonzero(inside) < FIT_POINTS_MIN:
        raise DeviceError(f"{name}: {np.count_nonzero(inside)} sweep points between "
                          f"{FIT_DRIVE_START:g} V and {top:.4g} V of gate drive, too few to fit")
    x, y = drive[inside], current[inside]
    solution = np.linalg.lstsq((x ** 2 / 2)[:, None], y, rcond=None)[0]
    beta = float(solution[0])
    if not math.isfinite(beta) or beta <= 0:
        raise DeviceError(f"{name}: fitted beta {beta!r} is not a positive number")
    residual = float(np.sqrt(np.mean((y - beta / 2 * x ** 2) ** 2)) / np.max(np.abs(y)))
    return beta, [FIT_DRIVE_START, float(top)], residual


def fit_top(vtn, vtp):
    """Gate drive at which the beta fit ends (V)."""
    return FIT_DRIVE_START + (vtp - vtn) / 2


def levels_from_sweep(level, current_n, current_p, vdd, stage):
    """Vtn, Vtp and both betas from drain currents against the common input."""
    level, current_n, current_p = (np.asarray(a, dtype=float)
                                   for a in (level, current_n, current_p))
    if not (level.shape == current_n.shape == current_p.shape) or level.ndim != 1:
        raise DeviceError("sweep columns differ in length")
    if len(level) < 2 or not all(np.all(np.isfinite(a)) for a in (level, current_n, current_p)):
        raise DeviceError("sweep is empty or holds NaN or infinite values")
    if np.any(np.diff(level) <= 0) or abs(level[0]) > 1e-9 or abs(level[-1] - vdd) > 1e-6:
        raise DeviceError(f"sweep runs {level[0]:.4g} V to {level[-1]:.4g} V, "
                          f"not 0 to {vdd:g} V upwards")

    # Thresholds by the constant-current rule
    target_n, target_p = threshold_current(stage["nmos"]), threshold_current(stage["pmos"])
    if current_n[0] >= target_n:
        raise DeviceError(f"nMOS already draws {current_n[0]:.4g} A at 0 V, "
                          f"above its threshold current {target_n:.4g} A")
    if current_p[0] <= target_p:
        raise DeviceError(f"pMOS draws only {current_p[0]:.4g} A at 0 V, "
                          f"below its threshold current {target_p:.4g} A")
    vtn = _level(level, current_n, target_n, rising=True)
    if vtn is None:
        raise DeviceError(f"nMOS current never rises through {target_n:.4g} A")
    vtp = _level(level, current_p, target_p, rising=False)
    if vtp is None:
        raise DeviceError(f"pMOS current never falls through {target_p:.4g} A")
    if vtn >= vtp:
        raise DeviceError(f"nMOS level {vtn:.4f} V is not below the pMOS level {vtp:.4f} V, "
                          "so the devices look swapped")

    # Square law in saturation, V_T held at the constant-current value, fitted
    # where the through current flows: up to half the overlap past 0.1 V. A fit
    # up to Vdd put the inv_1 term at 0.60 of its through current.
    top = fit_top(vtn, vtp)
    beta_n, range_n, residual_n = _beta(level - vtn, current_n, top, "nMOS")
    beta_p, range_p, residual_p = _beta(vtp - level, current_p, top, "pMOS")
    return {"vdd": vdd, "vtn": vtn, "vtp": vtp, "beta_n": beta_n, "beta_p": beta_p,
            "threshold_n": target_n, "threshold_p": target_p,
            "fit_range_n": range_n, "fit_range_p": range_p,
            "residual_n": residual_n, "residual_p": residual_p}


def read_sweep(path):
    """Columns of a DC wrdata file, first column v-sweep."""
    try:
        return spice.read_wrdata(path, scale="v-sweep")
    except spice.SpiceError as error:
        raise DeviceError(str(error)) from None


# ----------------------------------------------------------------------
# Device deck
# ----------------------------------------------------------------------
def _placement(device, kind):
    widths = set(device["fingers"])
    if len(widths) != 1:
        raise DeviceError(f"{kind} fingers differ in width ({', '.join(map(str, widths))})")

    # One instance of the finger width with m= fingers, because the kit's
    # models are binned by width and one wide device draws about 9 % more.
    return {f"{kind}_model": device["model"], f"{kind}_w": f"{widths.pop():.6g}",
            f"{kind}_l": f"{device['l']:.6g}", f"{kind}_m": str(len(device["fingers"]))}


def device_levels(context, stage):
    """Render and run the device deck for a stage, then reduce its sweep."""
    run_dir = Path(context.run_dir)
    init = run_dir / ".spiceinit"
    if not init.exists() or "num_threads=1" not in init.read_text():
        raise DeviceError(f"{run_dir} has no .spiceinit with num_threads=1; stage it first")

    fields = dict(context.fields(stage["cell"]), output=stage["output"],
                  step=f"{SWEEP_STEP:g}", **_placement(stage["nmos"], "nmos"),
                  **_placement(stage["pmos"], "pmos"))
    (run_dir / "deck.sp").write_text(spice.render("device_levels.sp", **fields))
    spice.run(run_dir)

    data = read_sweep(run_dir / "levels.dat")
    for name in ("i(vdn)", "i(vdp)"):
        if name not in data:
            raise DeviceError(f"{run_dir / 'levels.dat'} has no column {name}")
    expected = round(context.vdd / SWEEP_STEP) + 1
    if len(data["v-sweep"]) != expected:
        raise DeviceError(f"{run_dir / 'levels.dat'} has {len(data['v-sweep'])} points, "
                          f"not {expected}")
    try:
        levels = levels_from_sweep(data["v-sweep"], data["i(vdn)"], data["i(vdp)"],
                                   context.vdd, stage)
    except DeviceError as error:
        raise DeviceError(f"{run_dir / 'deck.sp'}: {error}") from None
    return dict(levels, cell=stage["cell"], output=stage["output"], gate=stage["gate"])


# ----------------------------------------------------------------------
# Short-circuit term
# ----------------------------------------------------------------------
def stage_beta(levels):
    """beta that makes the thesis's term exact for two unequal square-law devices.

    The through current follows the smaller of the two saturation currents.
    Its integral over the overlap equals beta/24 tau (Vtp - Vtn)^3 with
    beta = 4 beta_n beta_p / (sqrt(beta_n) + sqrt(beta_p))^2, which is beta
    itself when the two are equal.
    """
    beta_n, beta_p = levels["beta_n"], levels["beta_p"]
    return 4 * beta_n * beta_p / (math.sqrt(beta_n) + math.sqrt(beta_p)) ** 2


def short_circuit_energy(beta, tau, vtn, vtp):
    """Short-circuit energy of one input edge of full ramp time tau (J)."""
    for name, value in (("beta", beta), ("tau", tau)):
        if not math.isfinite(value) or value <= 0:
            raise DeviceError(f"{name} {value!r} is not a positive number")
    if not (math.isfinite(vtn) and math.isfinite(vtp)):
        raise DeviceError(f"levels {vtn!r} V and {vtp!r} V are not both finite")
    if vtp <= vtn:
        return 0.0

    # beta/12 tau (Vtp - Vtn)^3 is the energy of a rise and fall pair when
    # I_D = beta/2 (V_GS - V_T)^2, so one edge takes half of it.
    return beta / 24 * tau * (vtp - vtn) ** 3
