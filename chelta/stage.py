# ----------------------------------------------------------------------
# stage.py: output stage copied out of a cell, and its energy
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from . import devices, measure, spice
from .jobs import max_step, settle_time, sweep_lines

SUBCKT         = "chelta_stage"
SHORTEST_RAMP  = 1e-12     # s, reference ramp of the differenced energy
START          = 1e-9      # s, the gate ramp starts here
SETTLED_SHARE  = 1e-3      # output within this share of Vdd of its rail at the end
GATE_CHARGE    = 5e-3      # gate charge of every point within this share of their median
CHECK_RAMPS    = (1e-9, 20e-9)    # s, hand-check ramps at the smallest load
RAILS          = {"vpwr": "vpwr", "vpb": "vpwr", "vgnd": "vgnd", "vnb": "vgnd"}


class StageError(Exception):
    pass


# ----------------------------------------------------------------------
# Stage netlist
# ----------------------------------------------------------------------
def _reoriented(words, output):
    """Device words with the drain on the output, diffusion figures swapped with it."""
    positional = [w for w in words if "=" not in w]
    drain, gate, source, bulk = positional[1:5]
    parameters = [w for w in words if "=" in w]
    if drain.lower() == output.lower():
        return drain, gate, source, bulk, positional[5], parameters
    if source.lower() != output.lower():
        raise StageError(f"{words[0]} has no terminal on {output}")

    # The devices are symmetric, so drain and source swap with their areas
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    swapped = []
    for word in parameters:
        key, value = word.split("=", 1)
        swapped.append(f"{swap.get(key.lower(), key)}={value}")
    return source, gate, drain, bulk, positional[5], swapped


def stage_netlist(netlist_text, cell, output):
    """The output stage as a subcircuit (in out vpwr vgnd) and its devices.

    The devices are those with one diffusion on the output and the other on
    a rail. Each is written with its drain on the output, so that its
    channel current has one sense.
    Capacitors on the gate or the output net are kept. Their far end goes
    to its rail, or to vgnd where it is another net of the cell, which is
    taken as quiet during the stage's edge.
    """
    stage = devices.output_stage(netlist_text, cell, output)
    gate = stage["gate"].lower()
    names = {name.lower(): kind for kind in ("nmos", "pmos") for name in stage[kind]["devices"]}
    nets = dict(RAILS, **{gate: "in", output.lower(): "out"})

    body, placed = [], []
    for line in devices.subckt_lines(netlist_text, cell)[1:]:
        words = line.split()
        name = words[0].lower()
        if name in names:
            _, _, source, bulk, model, parameters = _reoriented(words, output)
            rail = source.lower()
            if rail not in RAILS or bulk.lower() not in RAILS:
                raise StageError(f"{words[0]} has source {source} and bulk {bulk}, not rails")
            body.append(" ".join([words[0], "out", "in", RAILS[rail], RAILS[bulk.lower()],
                                  model] + parameters))
            placed.append({"name": words[0], "kind": names[name], "model": model})
        elif name[0] == "c":
            ends = [words[1].lower(), words[2].lower()]
            if gate not in ends and output.lower() not in ends:
                continue
            ends = [nets.get(end, "vgnd") for end in ends]
            if ends[0] != ends[1]:
                body.append(" ".join([words[0]] + ends + words[3:]))
        elif name[0] in "rl" and ({words[1].lower(), words[2].lower()} & {gate, output.lower()}):
            raise StageError(f"{words[0]} is a {name[0].upper()} on the stage's nets, which "
                             "the stage copy does not handle")
    missing = set(names) - {p["name"].lower() for p in placed}
    if missing:
        raise StageError(f"devices {', '.join(sorted(missing))} were not copied")
    text = "\n".join([f"* {cell} {output} output stage, copied by chelta",
                      f".subckt {SUBCKT} in out vpwr vgnd", *body, ".ends", ""])
    return stage, placed, text


def current_vector(device):
    """ngspice name of a copied device's channel current inside the stage."""
    return f"@m.xstage.{device['name'].lower()}.m{device['model'].lower()}[id]"


# ----------------------------------------------------------------------
# Points of a stage job
# ----------------------------------------------------------------------
def stage_points(taus, loads, unseen_taus, unseen_loads):
    """(role, tau, load) of a stage job: grid, unseen, hand check and references."""
    points = [("grid", t, c) for t in taus for c in loads]
    points += [("unseen", t, c) for t in unseen_taus for c in unseen_loads]
    points += [("check", t, min(loads)) for t in CHECK_RAMPS]
    points += [("reference", SHORTEST_RAMP, c) for c in sorted(set(loads) | set(unseen_loads))]
    return points


# ----------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------
def forward_charge(time, current, output, rail, output_rising):
    """Charge carried from the rail side through the switched-off device.

    ngspice gives the magnitude of a channel current in either sense, so the
    sense is taken from the output against the rail. On a rising output the
    nMOS conducts forward while the output is above VGND, and on a falling
    output the pMOS while it is below VPWR. The reverse part, which feeds the
    gate's coupling charge from the rail, is left out.
    """
    time, current, output = measure._check(time, current, output)
    if np.any(current < 0):
        raise StageError("channel current magnitude is negative")
    forward = output > rail if output_rising else output < rail
    return measure.integral(time, np.where(forward, current, 0.0), time[0], time[-1])


def reduce_point(data, point, vdd, channels):
    """Energies of one stage edge from its wrdata columns."""
    rising = point["edge"] == "rise"
    time, output = data["time"], data["v(out)"]
    new = vdd if rising else 0.0
    end = float(output[-1])
    if abs(end - new) > SETTLED_SHARE * vdd:
        raise StageError(f"output ends at {end:.4f} V, not within {SETTLED_SHARE:.1%} of Vdd "
                         f"of {new:g} V")
    # The stage starts from its operating point, so only its output is read
    measure.check_rails(time, {"out": (output, vdd - new)}, START - measure.WINDOW_LEAD, vdd,
                        "stage output before the ramp")

    # Charges from the integrators, over the whole run from just before the ramp
    def charge(name):
        wave = data[name]
        return float(wave[-1] - np.interp(START - measure.WINDOW_LEAD, time, wave)) * 1e-15

    supply_charge = -charge("v(qsupply)")
    load_charge = charge("v(qload)")
    internal = vdd * (supply_charge - load_charge) if rising else vdd * supply_charge
    current = sum(data[name] for name in channels)
    if np.ptp(current) == 0:
        raise StageError("channel current never changes, so its save is stale")
    forward = forward_charge(time, current, output, 0.0 if rising else vdd, rising)
    return dict(point, internal=internal, supply_charge=supply_charge, load_charge=load_charge,
                gate_charge=charge("v(qgate)"), channel_charge=forward,
                short_circuit=vdd * forward)


def check_gate_charge(points):
    """Every point must move the same gate charge, or charge was not conserved."""
    charges = np.array([p["gate_charge"] for p in points])
    middle = float(np.median(charges))
    if middle == 0 or not np.all(np.isfinite(charges)):
        raise StageError("gate charge is zero or not finite")
    worst = int(np.argmax(np.abs(charges - middle)))
    if abs(charges[worst] - middle) > GATE_CHARGE * abs(middle):
        point = points[worst]
        raise StageError(f"gate charge {1e15 * charges[worst]:.4f} fC at tau "
                         f"{point['tau']:.4g} s, {point['load']:.4g} F is off the median "
                         f"{1e15 * middle:.4f} fC by more than {GATE_CHARGE:.1%}")


def differenced(points):
    """E_int(tau, C_L) less E_int(SHORTEST_RAMP, C_L) for every point but the references."""
    references = {p["load"]: p["internal"] for p in points if p["role"] == "reference"}
    out = []
    for point in points:
        if point["role"] == "reference":
            continue
        if point["load"] not in references:
            raise StageError(f"no {SHORTEST_RAMP:g} s reference at load {point['load']:.4g} F")
        out.append(dict(point, difference=point["internal"] - references[point["load"]]))
    return out


# ----------------------------------------------------------------------
# Job
# ----------------------------------------------------------------------
def stage_energy(context, cell, output, edge, netlist, points, drive_ohm):
    """Run one edge of a stage at every (role, tau, load) point in one ngspice."""
    if edge not in ("rise", "fall"):
        raise StageError(f"edge {edge!r} is not rise or fall")
    run_dir = Path(context.run_dir)
    stage, placed, text = stage_netlist(Path(netlist).read_text(), cell, output)
    (run_dir / "stage.spice").write_text(text)
    off = "nmos" if edge == "rise" else "pmos"
    channels = [current_vector(d) for d in placed if d["kind"] == off]
    vdd = context.vdd

    sweep, records = [], []
    vectors = "v(in) v(out) v(qsupply) v(qload) v(qgate) " + " ".join(channels)
    for index, (role, tau, load) in enumerate(points):
        for name, value in (("tau", tau), ("load", load)):
            if not math.isfinite(value) or value <= 0:
                raise StageError(f"{name} {value!r} of a {role} point is not positive")
        stop = START + tau + settle_time(drive_ohm, load)
        file = f"point_{index:03d}.dat"
        records.append({"role": role, "tau": tau, "load": load, "edge": edge, "stop": stop,
                        "file": file})
        sweep += sweep_lines(dict(tau=tau, cl=load), stop, max_step(drive_ohm, load), file,
                             vectors, saves=channels)

    old, new = (f"{vdd:g}", "0") if edge == "rise" else ("0", f"{vdd:g}")
    deck = spice.render("stage_energy.sp", **context.fields(cell), output=output, edge=edge,
                        gate_old=old, gate_new=new, start=f"{START:g}",
                        sweep="\n".join(sweep))
    (run_dir / "deck.sp").write_text(deck)
    spice.run(run_dir)

    results = []
    for record in records:
        where = (f"{run_dir / 'deck.sp'} at tau {record['tau']:.4g} s, "
                 f"load {record['load']:.4g} F, {edge}")
        try:
            data = spice.read_wrdata(run_dir / record["file"], record["stop"])
            for name in ["v(out)", "v(qsupply)", "v(qload)", "v(qgate)"] + channels:
                if name not in data:
                    raise StageError(f"{record['file']} has no column {name}")
            point = {k: record[k] for k in ("role", "tau", "load", "edge")}
            results.append(reduce_point(data, point, vdd, channels))
        except (StageError, measure.MeasureError, spice.SpiceError) as error:
            raise StageError(f"{where}: {error}") from None
    check_gate_charge(results)
    return {"kind": "stage_energy", "cell": cell, "output": output, "edge": edge,
            "gate": stage["gate"], "devices": placed, "points": results}


# ----------------------------------------------------------------------
# Stored results
# ----------------------------------------------------------------------
POINT_KEYS = ("role", "tau", "load", "internal", "short_circuit")


def read_points(result, edge, where):
    """Points of a stored stage result, refused when missing or garbled."""
    if not isinstance(result, dict) or result.get("kind") != "stage_energy":
        raise StageError(f"{where} is not a stage result")
    if result.get("edge") != edge:
        raise StageError(f"{where} holds edge {result.get('edge')!r}, not {edge}")
    points = result.get("points")
    if not isinstance(points, list) or not points:
        raise StageError(f"{where} has no points")
    for k, point in enumerate(points):
        for key in POINT_KEYS:
            if not isinstance(point, dict) or key not in point:
                raise StageError(f"{where} point {k} has no '{key}'")
        for key in POINT_KEYS[1:]:
            value = point[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise StageError(f"{where} point {k}: '{key}' is {value!r}")
        if point["role"] not in ("grid", "unseen", "check", "reference"):
            raise StageError(f"{where} point {k} has role {point['role']!r}")
    return points
