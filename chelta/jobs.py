# ----------------------------------------------------------------------
# jobs.py: characterisation jobs, one deck and one ngspice each
# ----------------------------------------------------------------------
import itertools
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import devices, measure, spice
from .cells import check_drive, unit_scale
from .kit import Kit

SHARP_EDGE = 20e-12     # settling sequences use this edge, never a measured one

# Every output edge into a load settles within SETTLE_BASE plus SETTLE_RC
# time constants of the cell's drive into it. The same rule places the next
# stimulus after a measured edge and the measured edge after the edge that
# wrote the state: a fixed 3 ns lead left dfxtp_1's Q 3.75 mV off its rail
# at 162 fF when the window opened, and its rise_power 0.9 fJ high.
SETTLE_BASE = 2e-9
SETTLE_RC   = 12
WRITE_END   = 2e-9      # after the writing pulse (0.5 to 1.5 ns) and its own tail
# The data moves this long before the measured clock edge. edfxtp_1 still
# drew 54.9 nA 0.8 ns after its data edge, above the 52.9 nA at which its
# clock edge's window closes, so the 1 ns of the first decks was too short.
DATA_LEAD   = 2e-9

# The data returns to its old level between the two measured clock edges.
# sdfxtp_2 still drew 140 nA from that edge 1.2 ns later, above the quiet
# threshold of the next event's window, so the second edge waits longer.
DATA_GAP   = 3.5e-9


@dataclass
class Context:
    kit: Kit
    corner: str
    header: dict
    netlist: Path
    run_dir: Path

    @property
    def vdd(self):
        return self.kit.corner(self.corner).vdd

    def fields(self, cell):
        corner = self.kit.corner(self.corner)
        return {"models": str(self.kit.models()), "section": corner.process,
                "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}", "cell": cell}


# ----------------------------------------------------------------------
# Thresholds and driver waveform
# ----------------------------------------------------------------------
def thresholds(header, rising):
    edge = "rise" if rising else "fall"
    return {
        "input": header[f"input_threshold_pct_{edge}"] / 100,
        "output": header[f"output_threshold_pct_{edge}"] / 100,
        "lower": header[f"slew_lower_threshold_pct_{edge}"] / 100,
        "upper": header[f"slew_upper_threshold_pct_{edge}"] / 100,
        "derate": header["slew_derate_from_library"],
    }


def settle_time(drive_ohm, load):
    """Time for an output edge into load to settle, from the cell's drive (s)."""
    if not drive_ohm >= 0 or not load >= 0:
        raise measure.MeasureError(f"drive {drive_ohm!r} ohm and load {load!r} F give no "
                                   "settling time")
    return SETTLE_BASE + SETTLE_RC * drive_ohm * load


def lead_time(drive_ohm, load):
    """Time of the measured edge in a deck whose writing pulse rises at 0.5 ns."""
    return WRITE_END + settle_time(drive_ohm, load)


def ramp_time(header, slew):
    """Full rail-to-rail time of the driver ramp whose table slew is slew (s)."""
    waveform = header["driver_waveform"]
    scale = unit_scale(header["time_unit"])
    slews = np.array(waveform["slew"]) * scale
    times = np.array(waveform["time"]) * scale
    voltage = waveform["voltage"]
    if voltage[0] != 0.0 or voltage[-1] != 1.0:
        raise measure.MeasureError("driver waveform does not span the rails")
    # Only a straight ramp is driven, so each row must be linear in voltage
    for row in times:
        if not np.allclose(row, np.array(voltage) * row[-1], rtol=1e-5, atol=1e-15):
            raise measure.MeasureError("driver waveform is not a straight ramp")
    full = np.interp(slew, slews, times[:, -1]) if slews[0] <= slew <= slews[-1] else None
    if full is None:
        # A straight ramp's full time is proportional to its slew
        full = slew * times[-1, -1] / slews[-1]
    return float(full)


# A 10 ps step put the 20 % to 80 % time of an 18 ps output edge 2 ps high.
# The step is therefore held to 1 ps, which agrees with 0.5 ps to 0.03 ps,
# and is let grow with the output's time constant at large loads.
def max_step(drive_ohm, load):
    return float(np.clip(drive_ohm * load / 50, 1e-12, 10e-12))


# The output stage's own input ramp, as the thesis's term takes it: the
# 10 % to 90 % time of its gate node in the cell's transient, over 0.8
STAGE_RAMP_SHARES = (0.1, 0.9)


def stage_gate_vector(run_dir, cell_name, output):
    """ngspice vector of the gate node of the stage that drives output."""
    text = (Path(run_dir) / "cell.spice").read_text()
    try:
        gate = devices.output_stage(text, cell_name, output)["gate"]
    except devices.DeviceError as error:
        raise measure.MeasureError(f"{cell_name} {output}: {error}") from None
    return f"v(xdut.{gate.lower()})"


def stage_ramp(time, gate, vdd, output_rising, edge, limit):
    """Full ramp time of the stage's gate edge, which moves against the output."""
    low, high = STAGE_RAMP_SHARES
    swing = measure.transition(time, gate, vdd, not output_rising, low, high, 1.0, edge, limit)
    return swing / (high - low)


# ----------------------------------------------------------------------
# Deck plumbing
# ----------------------------------------------------------------------
def cell_nets(run_dir, cell_name):
    """Ports of the staged subcircuit and the deck net of each, supplies tied."""
    ports = spice.subckt_ports((Path(run_dir) / "cell.spice").read_text(), cell_name)
    nets = {p: p.lower() for p in ports}
    nets.update(VPWR="vpwr", VPB="vpwr", VGND="vgnd", VNB="vgnd")
    return ports, nets


def pwl_sources(waves, nets):
    return "\n".join(
        f"V{pin.lower()} {nets[pin]} 0 PWL(" +
        " ".join(f"{t:.10g} {v:.10g}" for t, v in _monotonic(points)) + ")"
        for pin, points in waves.items())


def render_and_run(context, template, cell_name, ports, nets, **fields):
    deck = spice.render(template, **context.fields(cell_name),
                        instance=spice.instance("Xdut", cell_name, ports, nets), **fields)
    (Path(context.run_dir) / "deck.sp").write_text(deck)
    spice.run(context.run_dir)


def sweep_lines(params, stop, step, file, vectors, saves=()):
    """One point of a parameter sweep: new values, a transient and its data.

    saves are device vectors such as a channel current. reset rebuilds the
    devices, and a save made before it reads a stale value, so they are
    saved again after it.
    """
    lines = [f"alterparam {name}={value:.10g}" for name, value in params.items()]
    lines.append("reset")
    if saves:
        lines.append(f"save all {' '.join(saves)}")
    return lines + [spice.tran_line(stop, step),
                    f"wrdata {file} {vectors} i(vvpwr) i(vload)", "destroy all"]


def reduce_points(run_dir, points, reducer):
    """Read each point's wrdata file and reduce it, naming the point on failure."""
    results = []
    for point in points:
        where = f"{run_dir / 'deck.sp'} at slew {point['slew']:.4g} s, load {point['load']:.4g} F"
        try:
            data = spice.read_wrdata(run_dir / point["file"], point["stop"])
            results.append(reducer(data, point))
        except (measure.MeasureError, spice.SpiceError) as error:
            raise measure.MeasureError(f"{where}: {error}") from None
    return results


# ----------------------------------------------------------------------
# Clocked arc of a flip-flop: delay, slew and energy
# ----------------------------------------------------------------------
def clock_to_output(context, cell, arc, pairs, t1=None):
    """Both output edges at every (slew, load) pair, in one ngspice process.

    t1 is the time of the first measured clock edge. It follows the load by
    lead_time unless given, which a second simulation at a longer lead does.
    """
    run_dir = Path(context.run_dir)
    ports, nets = cell_nets(run_dir, cell["name"])
    vdd = context.vdd
    gate = stage_gate_vector(run_dir, cell["name"], arc["output"])

    points, sweep = [], []
    for index, (slew, load) in enumerate(pairs):
        ramp = ramp_time(context.header, slew)
        settle = settle_time(cell["drive_ohm"], load)
        first = lead_time(cell["drive_ohm"], load) if t1 is None else t1
        if first < lead_time(cell["drive_ohm"], load):
            raise measure.MeasureError(f"a clock edge at {first:.4g} s comes before the state "
                                       f"written into {load:.4g} F has settled")
        t2 = first + 2 * ramp + settle + DATA_GAP
        stop = t2 + ramp + settle
        name = f"point_{index:03d}.dat"
        points.append(dict(slew=slew, load=load, ramp=ramp, settle=settle,
                           t1=first, t2=t2, stop=stop, file=name))
        vectors = " ".join(f"v({nets[p]})" for p in (arc["related"], cell["data"], arc["output"]))
        vectors += f" {gate}"
        sweep += sweep_lines(dict(ramp=ramp, cl=load, settle=settle, t1=first, t2=t2), stop,
                             max_step(cell["drive_ohm"], load), name, vectors)

    render_and_run(context, "clock_to_output.sp", cell["name"], ports, nets,
                   related=arc["related"], output=arc["output"],
                   output_net=nets[arc["output"]], related_net=nets[arc["related"]],
                   data_net=nets[cell["data"]], data_old="0", data_new=f"{vdd:g}",
                   data_gap=f"{DATA_GAP:g}", data_lead=f"{DATA_LEAD:g}",
                   side_sources=side_sources(cell, nets, vdd), sweep="\n".join(sweep))

    results = reduce_points(run_dir, points, lambda data, point: _reduce_clocked(
        context.header, vdd, data, nets, cell, arc, point, gate))
    return {"kind": "clock_to_output", "cell": cell["name"], "related": arc["related"],
            "output": arc["output"], "points": results}


def _reduce_clocked(header, vdd, data, nets, cell, arc, point, gate):
    clock = data[f"v({nets[arc['related']]})"]
    output = data[f"v({nets[arc['output']]})"]
    events = {"rise": (point["t1"], point["t1"] + point["ramp"] + point["settle"], True),
              "fall": (point["t2"], point["stop"], False)}
    result = {"slew": point["slew"], "load": point["load"]}
    for name, (edge, limit, rising) in events.items():
        result[name] = reduce_event(header, vdd, data, clock, True, output, rising, edge, limit,
                                    point["load"], f"{arc['output']} {name}", data[gate])
    return result


def reduce_event(header, vdd, data, driver, driver_rising, output, rising, edge, limit, load,
                 label, gate):
    """Delay, slew, stage ramp and thesis split of one output edge caused by one input ramp."""
    time = data["time"]
    supply, load_current = data["i(vvpwr)"], data["i(vload)"]
    levels = thresholds(header, rising)
    measure.check_level(time, output, edge - measure.WINDOW_LEAD, 0.0 if rising else vdd, vdd,
                        f"{label} before its edge")
    delay = measure.delay(time, driver, output, vdd, driver_rising, rising,
                          levels["input"], levels["output"], edge - 1e-12, limit)
    slew = measure.transition(time, output, vdd, rising, levels["lower"], levels["upper"],
                              levels["derate"], edge, limit)
    energy = measure.event_energy(time, supply, load_current, vdd, edge, limit, rising, load,
                                  {label: (output, 0.0 if rising else vdd)})
    measure.check_level(time, output, energy.window.stop, vdd if rising else 0.0, vdd,
                        f"{label} at the end of its window")
    ramp = stage_ramp(time, gate, vdd, rising, edge, limit)
    return {"delay": delay, "transition": slew, "stage_ramp": ramp, "internal": energy.internal,
            "supply_charge": energy.supply_charge, "load_charge": energy.load_charge,
            "stored": energy.stored, "dissipated": energy.dissipated,
            "window": [energy.window.start, energy.window.stop]}


# ----------------------------------------------------------------------
# Asynchronous clear of a flip-flop
# ----------------------------------------------------------------------
def clear_to_output(context, cell, arc, pairs):
    """Output fall on the clear pin's falling ramp, after a clock wrote a 1."""
    run_dir = Path(context.run_dir)
    ports, nets = cell_nets(run_dir, cell["name"])
    vdd = context.vdd
    gate = stage_gate_vector(run_dir, cell["name"], arc["output"])

    points, sweep = [], []
    for index, (slew, load) in enumerate(pairs):
        ramp = ramp_time(context.header, slew)
        settle = settle_time(cell["drive_ohm"], load)
        t1 = lead_time(cell["drive_ohm"], load)
        stop = t1 + ramp + settle
        name = f"point_{index:03d}.dat"
        points.append(dict(slew=slew, load=load, ramp=ramp, settle=settle, t1=t1, stop=stop,
                           file=name))
        vectors = " ".join(f"v({nets[p]})" for p in (arc["related"], cell["clock"],
                                                      cell["data"], arc["output"]))
        vectors += f" {gate}"
        sweep += sweep_lines(dict(ramp=ramp, cl=load, t1=t1), stop,
                             max_step(cell["drive_ohm"], load), name, vectors)

    render_and_run(context, "clear_to_output.sp", cell["name"], ports, nets,
                   related=arc["related"], output=arc["output"],
                   output_net=nets[arc["output"]], related_net=nets[arc["related"]],
                   clock_net=nets[cell["clock"]], data_net=nets[cell["data"]],
                   side_sources=side_sources(cell, nets, vdd, skip=arc["related"]),
                   sweep="\n".join(sweep))

    def reducer(data, point):
        fall = reduce_event(context.header, vdd, data, data[f"v({nets[arc['related']]})"], False,
                            data[f"v({nets[arc['output']]})"], False, point["t1"], point["stop"],
                            point["load"], f"{arc['output']} fall", data[gate])
        return {"slew": point["slew"], "load": point["load"], "fall": fall}

    results = reduce_points(run_dir, points, reducer)
    return {"kind": "clear_to_output", "cell": cell["name"], "related": arc["related"],
            "output": arc["output"], "points": results}


def enabled_to_output(context, cell, arc, pairs):
    """Output edges that follow both ramps of the related pin, its enable held high.

    This is a clock gate's clock to output with the latch holding 1, and a
    transparent latch's data to output.
    """
    run_dir = Path(context.run_dir)
    ports, nets = cell_nets(run_dir, cell["name"])
    vdd = context.vdd
    gate = stage_gate_vector(run_dir, cell["name"], arc["output"])
    enable = arc.get("enable")
    if enable not in cell["inputs"] or enable == arc["related"]:
        raise measure.MeasureError(f"{cell['name']} {arc['related']} to {arc['output']} "
                                   f"needs an enable pin other than its own, not {enable!r}")

    points, sweep = [], []
    for index, (slew, load) in enumerate(pairs):
        ramp = ramp_time(context.header, slew)
        settle = settle_time(cell["drive_ohm"], load)
        t1 = lead_time(cell["drive_ohm"], load)
        t2 = t1 + ramp + settle
        stop = t2 + ramp + settle
        name = f"point_{index:03d}.dat"
        points.append(dict(slew=slew, load=load, t1=t1, t2=t2, stop=stop, file=name))
        vectors = " ".join(f"v({nets[p]})" for p in (arc["related"], enable, arc["output"]))
        vectors += f" {gate}"
        sweep += sweep_lines(dict(ramp=ramp, cl=load, settle=settle, t1=t1), stop,
                             max_step(cell["drive_ohm"], load), name, vectors)

    render_and_run(context, "enabled_to_output.sp", cell["name"], ports, nets,
                   related=arc["related"], output=arc["output"],
                   output_net=nets[arc["output"]], related_net=nets[arc["related"]],
                   enable_net=nets[enable],
                   side_sources=side_sources(cell, nets, vdd, skip=(arc["related"], enable)),
                   sweep="\n".join(sweep))

    def reducer(data, point):
        related = data[f"v({nets[arc['related']]})"]
        output = data[f"v({nets[arc['output']]})"]
        result = {"slew": point["slew"], "load": point["load"]}
        result["rise"] = reduce_event(context.header, vdd, data, related, True, output, True,
                                      point["t1"], point["t2"], point["load"],
                                      f"{arc['output']} rise", data[gate])
        result["fall"] = reduce_event(context.header, vdd, data, related, False, output, False,
                                      point["t2"], point["stop"], point["load"],
                                      f"{arc['output']} fall", data[gate])
        return result

    results = reduce_points(run_dir, points, reducer)
    return {"kind": "enabled_to_output", "cell": cell["name"], "related": arc["related"],
            "output": arc["output"], "points": results}


def arc_runner(arc):
    """The job that measures an arc of the given timing type."""
    runners = {"rising_edge": clock_to_output, "clear": clear_to_output,
               "combinational": enabled_to_output}
    if arc["timing_type"] not in runners:
        raise measure.MeasureError(f"no job measures a {arc['timing_type']} arc")
    return runners[arc["timing_type"]]


def side_sources(cell, nets, vdd, skip=()):
    """Fixed levels of the pins that an arc holds still, such as an inactive clear."""
    skip = (skip,) if isinstance(skip, str) else tuple(skip)
    lines = []
    for pin, level in cell.get("side", {}).items():
        if pin not in skip:
            lines.append(f"V{pin.lower()} {nets[pin]} 0 {level * vdd:g}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Inverter energy hand check
# ----------------------------------------------------------------------
def inverter_energy(context, check):
    """Rising and falling supply charge of an inverter at each load."""
    run_dir = Path(context.run_dir)
    check_drive(check)
    cell = check["cell"]
    ports, nets = cell_nets(run_dir, cell)
    vdd = context.vdd
    ramp = ramp_time(context.header, check["slew"])
    t1 = 1e-9

    points, sweep = [], []
    for index, load in enumerate(check["loads"]):
        settle = settle_time(check["drive_ohm"], load)
        t2 = t1 + ramp + settle
        stop = t2 + ramp + settle
        name = f"point_{index:03d}.dat"
        points.append(dict(load=load, t1=t1, t2=t2, stop=stop, ramp=ramp, file=name))
        sweep += sweep_lines(dict(ramp=ramp, cl=load, settle=settle), stop,
                             max_step(check["drive_ohm"], load), name,
                             f"v({nets[check['input']]}) v({nets[check['output']]})")
    render_and_run(context, "inverter_energy.sp", cell, ports, nets,
                   output_net=nets[check["output"]], input_net=nets[check["input"]],
                   sweep="\n".join(sweep))

    results = []
    for point in points:
        data = spice.read_wrdata(run_dir / point["file"], point["stop"])
        time = data["time"]
        supply, load = data["i(vvpwr)"], data["i(vload)"]
        output = data[f"v({nets[check['output']]})"]
        where = f"{run_dir / 'deck.sp'} at load {point['load']:.4g} F"
        try:
            rise = measure.event_energy(time, supply, load, vdd, point["t1"], point["t2"], True,
                                        point["load"], {check["output"]: (output, 0.0)})
            fall = measure.event_energy(time, supply, load, vdd, point["t2"], point["stop"],
                                        False, point["load"], {check["output"]: (output, vdd)})
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{where}: {error}") from None
        results.append({"load": point["load"],
                        "rise_supply_energy": vdd * rise.supply_charge,
                        "rise_load_charge": rise.load_charge,
                        "fall_supply_energy": vdd * fall.supply_charge,
                        "fall_load_charge": fall.load_charge})
    return {"kind": "inverter_energy", "cell": cell, "vdd": vdd, "points": results}


# ----------------------------------------------------------------------
# Leakage by state
# ----------------------------------------------------------------------
# Internal nodes settle through subthreshold currents, which still draw
# about 3 nA 5 ns after the edges against about 10 pA of leakage, so each
# state is held for 100 us and must agree with its value halfway.
HOLD_TIME       = 100e-6
LEAKAGE_SETTLED = 0.05


def cell_states(cell):
    """Every legal level of the inputs and the stored output, as dicts of 0 and 1."""
    pins = list(cell["inputs"]) + list(cell["outputs"])
    states = [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]
    return [state for state in states if legal(cell.get("legal", ""), state)]


def legal(expression, state):
    """Value of a Liberty-style expression (!, &, |, parentheses) in a state."""
    if not expression:
        return True
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    words = [w for w in text.replace("(", " ").replace(")", " ").split()
             if w not in ("not", "and", "or")]
    unknown = [w for w in words if w not in state]
    if unknown:
        raise measure.MeasureError(f"legal expression {expression!r} names {', '.join(unknown)}")
    return bool(eval(text, {"__builtins__": {}}, dict(state)))


def when_text(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def capture_sequence(cell, state, start, vdd):
    """PWL points per input that write state into a flip-flop or a latch.

    The clock (a latch's enable) first captures the wanted output with the
    side pins at their levels and the data equal to it. Then the clock and
    the other inputs move to their levels. A high clock is reached on the
    capturing edge itself, so the data may move after it without being
    captured.
    """
    clock, data = cell["clock"], cell["data"]
    output = next(iter(cell["outputs"]))
    stored = state[output]
    capture = {pin: state[pin] for pin in cell["inputs"]}
    capture.update(cell.get("side", {}), **{clock: 1, data: stored})
    if stored_after(cell, dict(capture, **{clock: 0, output: 1 - stored}), clock,
                    "rise") != stored:
        raise measure.MeasureError(f"{cell['name']}: the capture levels do not write "
                                   f"{output}={stored}")

    waves = {pin: [(start, capture[pin] * vdd)] for pin in cell["inputs"]}
    waves[clock] = [(start, 0.0)]
    rise = start + 1e-9
    waves[clock] += [(rise, 0.0), (rise + SHARP_EDGE, vdd)]
    if not state[clock]:
        waves[clock] += [(rise + 1e-9, vdd), (rise + 1e-9 + SHARP_EDGE, 0.0)]
    move = rise + 2e-9
    for pin in cell["inputs"]:
        if pin != clock:
            waves[pin] += [(move, capture[pin] * vdd), (move + SHARP_EDGE, state[pin] * vdd)]
    return waves, move + SHARP_EDGE


def gate_state_sequence(cell, state, start, vdd):
    """PWL points that write a state into a clock gate's latch and output.

    The latch takes the enable while the clock is low. With the clock high
    the output shows the latched level, so that level is set before the
    clock rises and the enable moves to its own level after.
    """
    clock, enable = cell["clock"], cell["data"]
    output = next(iter(cell["outputs"]))
    latched = state[output] if state[clock] else state[enable]
    waves = {clock: [(start, 0.0)], enable: [(start, latched * vdd)]}
    rise = start + 1e-9
    if state[clock]:
        waves[clock] += [(rise, 0.0), (rise + SHARP_EDGE, vdd)]
    move = rise + 1e-9
    waves[enable] += [(move, latched * vdd), (move + SHARP_EDGE, state[enable] * vdd)]
    return waves, move + SHARP_EDGE


def state_sequence(cell, state, start, vdd):
    if cell.get("kind") == "clock_gate":
        return gate_state_sequence(cell, state, start, vdd)
    return capture_sequence(cell, state, start, vdd)


# Start histories of a constraint search: the storing element opened once
# from the operating point, or closed on the stored level and opened again
FIRST, REOPENED = "first", "reopened"
HISTORIES = (FIRST, REOPENED)
REOPEN_PULSE = (1e-9, 2e-9)     # clock pulse edges after the start


def reopened_sequence(cell, state, start, vdd):
    """The state sequence after one clock pulse at the levels it starts from.

    Every sequence starts with the clock low and the data at the level it
    stores, so the pulse closes each latch of the cell on that level and
    opens it again. A node of a feedback stack keeps the charge of that
    closed phase, as in a running circuit, and the sequence then writes
    the state as it does from the operating point.
    """
    first, written = state_sequence(cell, state, start + REOPEN_PULSE[1] + SHARP_EDGE, vdd)
    clock = cell["clock"]
    if first[clock][0][1] != 0.0:
        raise measure.MeasureError(f"{cell['name']}: the state sequence does not start with "
                                   f"{clock} low")
    rise, fall = (start + t for t in REOPEN_PULSE)
    waves = {pin: [(start, points[0][1])] + points for pin, points in first.items()}
    waves[clock] = [(start, 0.0), (rise, 0.0), (rise + SHARP_EDGE, vdd), (fall, vdd),
                    (fall + SHARP_EDGE, 0.0)] + first[clock]
    return waves, written


def history_sequence(cell, state, start, vdd, history):
    if history == FIRST:
        return state_sequence(cell, state, start, vdd)
    if history == REOPENED:
        return reopened_sequence(cell, state, start, vdd)
    raise measure.MeasureError(f"no start history {history!r}; the histories are "
                               f"{', '.join(HISTORIES)}")


def leakage(context, cell):
    run_dir = Path(context.run_dir)
    ports, nets = cell_nets(run_dir, cell["name"])
    vdd = context.vdd
    output = next(iter(cell["outputs"]))

    states = cell_states(cell)
    waves = {pin: [] for pin in cell["inputs"]}
    samples, start = [], 0.0
    for state in states:
        segment, written = state_sequence(cell, state, start, vdd)
        for pin, points in segment.items():
            waves[pin] += points
        end = written + HOLD_TIME
        samples.append((state, written, end))
        for pin in cell["inputs"]:
            waves[pin].append((end, state[pin] * vdd))
        start = end + 0.1e-9
    stop = samples[-1][2]
    vectors = " ".join(f"v({nets[p]})" for p in list(cell["inputs"]) + [output])
    sweep = [spice.tran_line(stop, HOLD_TIME / 20), f"wrdata leakage.dat {vectors} i(vvpwr)"]
    render_and_run(context, "leakage.sp", cell["name"], ports, nets,
                   sources=pwl_sources(waves, nets), sweep="\n".join(sweep))

    data = spice.read_wrdata(run_dir / "leakage.dat", stop)
    time = data["time"]
    results = []
    for state, written, end in samples:
        where = f"{run_dir / 'deck.sp'} in state {when_text(state)}"
        try:
            for pin in list(cell["inputs"]) + [output]:
                measure.check_level(time, data[f"v({nets[pin]})"], end - 0.1e-9,
                                    state[pin] * vdd, vdd, pin)
            # The current is read where the output has long settled on its rail
            measure.check_rails(time, {output: (data[f"v({nets[output]})"], state[output] * vdd)},
                                end - 0.01 * HOLD_TIME, vdd, "leakage reading")
            measure.check_still(time, data[f"v({nets[output]})"], written, end, vdd, output)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{where}: {error}") from None
        current = -float(np.interp(end - 0.01 * HOLD_TIME, time, data["i(vvpwr)"]))
        halfway = -float(np.interp(written + 0.5 * HOLD_TIME, time, data["i(vvpwr)"]))
        if current <= 0 or abs(halfway - current) > LEAKAGE_SETTLED * current:
            raise measure.MeasureError(
                f"{where}: supply current {halfway:.4g} A halfway through the hold and "
                f"{current:.4g} A at its end, so it has not settled")
        results.append({"when": when_text(state), "state": state, "power": vdd * current})
    return {"kind": "leakage", "cell": cell["name"], "states": results}


def _monotonic(points):
    """Drop PWL points that do not advance in time (a segment's first point)."""
    out = []
    for t, v in points:
        if out and t <= out[-1][0]:
            if t == out[-1][0] and v == out[-1][1]:
                continue
            raise measure.MeasureError(f"stimulus time {t:.4g} s does not increase")
        out.append((t, v))
    return out


# ----------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------
def pin_capacitance(context, cell):
    """Charge over swing of each input, rise and fall apart, output held."""
    run_dir = Path(context.run_dir)
    ports, nets = cell_nets(run_dir, cell["name"])
    vdd = context.vdd
    clock, data = cell["clock"], cell["data"]
    output = next(iter(cell["outputs"]))
    ramp = ramp_time(context.header, cell["capacitance_slew"])

    # Q is written to 0, then D moves with the clock low, the clock moves
    # with D equal to Q and a side pin such as a clear moves with Q at 0,
    # so the output never switches.
    side = cell.get("side", {})
    waves = {clock: [(0, 0), (0.5e-9, 0), (0.5e-9 + SHARP_EDGE, vdd),
                     (1.5e-9, vdd), (1.5e-9 + SHARP_EDGE, 0)],
             data: [(0, 0)]}
    moves = [(data, True), (data, False), (clock, True), (clock, False)]
    for pin, inactive in side.items():
        waves[pin] = [(0, inactive * vdd)]
        moves += [(pin, not inactive), (pin, bool(inactive))]
    # The output is unloaded, so the lead rule gives its base time
    edges, t = [], lead_time(cell["drive_ohm"], 0.0)
    for pin, rising in moves:
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        waves[pin] += [(t, low), (t + ramp, high)]
        edges.append((pin, rising, t))
        t += ramp + 3e-9
    stop = t
    pins = [clock, data] + list(side)
    vectors = " ".join(f"v({nets[p]})" for p in pins + [output])
    currents = " ".join(f"i(v{p.lower()})" for p in pins)
    sweep = [spice.tran_line(stop, max_step(0, 0)), f"wrdata capacitance.dat {vectors} {currents}"]
    render_and_run(context, "pin_capacitance.sp", cell["name"], ports, nets,
                   sources=pwl_sources(waves, nets), sweep="\n".join(sweep))

    wave = spice.read_wrdata(run_dir / "capacitance.dat", stop)
    time = wave["time"]
    measure.check_still(time, wave[f"v({nets[output]})"], 2.5e-9, stop, vdd, output)
    results = {}
    for pin, rising, start in edges:
        measure.check_rails(time, {output: (wave[f"v({nets[output]})"], 0.0)},
                            start - measure.WINDOW_LEAD, vdd, f"{pin} ramp's opening")
        charge = -measure.integral(time, wave[f"i(v{pin.lower()})"], start - 0.2e-9,
                                   start + ramp + 1e-9)
        capacitance = charge / vdd if rising else -charge / vdd
        if capacitance <= 0:
            raise measure.MeasureError(f"{pin} drew no charge on its "
                                       f"{'rising' if rising else 'falling'} ramp")
        results.setdefault(pin, {})["rise" if rising else "fall"] = capacitance
    return {"kind": "pin_capacitance", "cell": cell["name"], "slew": cell["capacitance_slew"],
            "pins": results}


# ----------------------------------------------------------------------
# Hidden power
# ----------------------------------------------------------------------
# A measured edge comes this long after the last edge that wrote the state,
# because the tail of that edge stays above the quiet threshold that a small
# hidden event sets for itself: sdfxtp_2 still drew 5.5 nA 9.8 ns after the
# edges that wrote !CLK&D&SCD&SCE&!Q, above the 5 nA floor. The output is
# unloaded, so the lead rule alone would give 2 ns.
HIDDEN_GAP = 20e-9

# No output edge is timed here, so the step need not follow one
HIDDEN_STEP = 10e-12


def stored_after(cell, state, pin, edge):
    """Level of the output after an edge of pin in state, from the cell's logic."""
    output = next(iter(cell["outputs"]))
    after = dict(state, **{pin: 1 if edge == "rise" else 0})

    # Clock gate: the output is the clock and the level latched while it was low
    if cell.get("kind") == "clock_gate":
        clock, enable = cell["clock"], cell["data"]
        if not after[clock]:
            return 0
        return state[output] if state[clock] else state[enable]

    if "latch" in cell:
        latch = cell["latch"]
        if legal(latch["enable"], after):
            return int(legal(latch["data_in"], after))
        return state[output]

    ff = cell["ff"]
    inside = {ff["state"][0]: state[output], ff["state"][1]: 1 - state[output]}
    if "clear" in ff and legal(ff["clear"], after):
        return 0
    if "preset" in ff and legal(ff["preset"], after):
        return 1
    if pin == ff["clocked_on"] and edge == "rise":
        return int(legal(ff["next_state"], dict(state, **inside)))
    return state[output]


def hidden_pins(cell):
    return list(cell.get("hidden", cell["inputs"]))


def hidden_states(cell, pin, edge):
    """Legal states before an edge of pin in which every output stays still."""
    output = next(iter(cell["outputs"]))
    start = 0 if edge == "rise" else 1
    return [state for state in cell_states(cell)
            if state[pin] == start and stored_after(cell, state, pin, edge) == state[output]]


def when_of(state, pin):
    return when_text({name: level for name, level in state.items() if name != pin})


def hidden_power(context, cell, pin, edge, states, slews):
    """Supply energy of pin's edge in each state and slew, every output held."""
    run_dir = Path(context.run_dir)
    ports, nets = cell_nets(run_dir, cell["name"])
    vdd = context.vdd
    output = next(iter(cell["outputs"]))
    inputs = list(cell["inputs"])
    rising = edge == "rise"

    points, sweep = [], []
    for index, (state, slew) in enumerate(itertools.product(states, slews)):
        ramp = ramp_time(context.header, slew)
        waves, written = state_sequence(cell, state, 0.0, vdd)
        waves = {p: _monotonic(waves.get(p, [(0.0, state[p] * vdd)])) for p in inputs}
        start = written + HIDDEN_GAP
        stop = start + ramp + 2e-9 + HIDDEN_GAP
        for name in inputs:
            level = state[name] * vdd
            waves[name].append((start, level))
            if name == pin:
                waves[name].append((start + ramp, vdd if rising else 0.0))
            waves[name].append((stop, waves[name][-1][1]))
        file = f"point_{index:03d}.dat"
        points.append(dict(state=state, slew=slew, ramp=ramp, start=start, stop=stop, file=file))
        for name in inputs:
            values = " ".join(f"{t:.10g} {v:.10g}" for t, v in _monotonic(waves[name]))
            sweep.append(f"alter @v{name.lower()}[pwl] = [ {values} ]")
        vectors = " ".join(f"v({nets[p]})" for p in inputs + [output])
        # No reset here, because it would reload the sources and drop the alters
        sweep += [spice.tran_line(stop, HIDDEN_STEP),
                  f"wrdata {file} {vectors} i(vvpwr)", "destroy all"]

    sources = "\n".join(f"V{name.lower()} {nets[name]} 0 PWL(0 0 1e-9 0)" for name in inputs)
    render_and_run(context, "hidden_power.sp", cell["name"], ports, nets, pin=pin, edge=edge,
                   sources=sources, sweep="\n".join(sweep))

    results = []
    for point in points:
        where = (f"{run_dir / 'deck.sp'}: {pin} {edge} in {when_text(point['state'])} at slew "
                 f"{point['slew']:.4g} s")
        try:
            data = spice.read_wrdata(run_dir / point["file"], point["stop"])
            time, supply = data["time"], data["i(vvpwr)"]
            for name in inputs + [output]:
                measure.check_level(time, data[f"v({nets[name]})"], point["start"],
                                    point["state"][name] * vdd, vdd, f"{name} before the edge")
            energy = measure.event_energy(
                time, supply, np.zeros_like(time), vdd, point["start"], point["stop"], False,
                0.0, {output: (data[f"v({nets[output]})"], point["state"][output] * vdd)})
            swing = measure.check_still(time, data[f"v({nets[output]})"], point["start"],
                                        energy.window.stop, vdd, output)
        except (measure.MeasureError, spice.SpiceError) as error:
            raise measure.MeasureError(f"{where}: {error}") from None
        results.append({"state": point["state"], "when": when_of(point["state"], pin),
                        "slew": point["slew"], "energy": energy.internal, "swing": swing,
                        "window": [energy.window.start, energy.window.stop]})
    return {"kind": "hidden_power", "cell": cell["name"], "pin": pin, "edge": edge,
            "points": results}


def write_result(path, result):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
