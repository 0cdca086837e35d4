# ----------------------------------------------------------------------
# constraints.py: setup, hold and pulse width by bisection
# ----------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import jobs, measure, refinement, search, spice
from .search import Outcome, SearchError


class StimulusError(Exception):
    pass


SETTLE_BEFORE = 2e-9      # after the state is written, before any measured edge
SETTLE_AFTER  = 3e-9      # after the last measured edge, to the end of the run
LOAD          = 0.5e-15   # F, on the output that shows the outcome
MAX_STEP      = 5e-12

EARLY = ("setup", "recovery")      # constrained edge before the reference edge
LATE  = ("hold", "removal")        # constrained edge after it
OUTCOMES = ("switches", "holds")


# ----------------------------------------------------------------------
# Descriptions
# ----------------------------------------------------------------------
def family(timing_type):
    for name in EARLY + LATE + ("min_pulse_width",):
        if timing_type.startswith(name):
            return name
    raise StimulusError(f"no stimulus for timing_type {timing_type}")


def related_rising(timing_type):
    if timing_type.endswith("_rising"):
        return True
    if timing_type.endswith("_falling"):
        return False
    raise StimulusError(f"timing_type {timing_type} names no reference edge")


def job_name(constraint, edge):
    return (f"constraint_{constraint['pin']}_{constraint['related']}_"
            f"{constraint['timing_type']}_{edge}")


def constraint_edges(constraint):
    edges = [edge for edge in ("rise", "fall") if edge in constraint]
    if not edges:
        raise StimulusError(f"constraint {constraint.get('pin')} {constraint.get('timing_type')} "
                            "has no rise or fall entry")
    return edges


def parse_state(cell, text, where):
    names = list(cell["inputs"]) + list(cell["outputs"])
    state = {}
    for term in str(text).split("&"):
        name = term.strip().lstrip("!")
        if name not in names or name in state:
            raise StimulusError(f"{where}: state {text!r} has a term {term!r} it cannot use")
        state[name] = 0 if term.strip().startswith("!") else 1
    if set(state) != set(names):
        raise StimulusError(f"{where}: state {text!r} does not name every pin")
    if state not in jobs.cell_states(cell):
        raise StimulusError(f"{where}: state {text} is not legal")
    return state


def edge_setup(cell, constraint, edge):
    """Start states and outcome of one edge of a constraint, checked against the logic.

    An edge may name several start states (a pulse must move the output both
    ways), and the table takes the largest value over them.
    """
    entry = constraint[edge]
    where = f"{constraint['pin']} {constraint['timing_type']} {edge}"
    texts = entry.get("state")
    texts = [texts] if isinstance(texts, str) else list(texts or [])
    if not texts:
        raise StimulusError(f"{where}: no start state")
    outcomes = entry.get("outcome")
    outcomes = [outcomes] * len(texts) if isinstance(outcomes, str) else list(outcomes or [])
    if len(outcomes) != len(texts) or any(o not in OUTCOMES for o in outcomes):
        raise StimulusError(f"{where}: outcome {entry.get('outcome')!r} needs one of "
                            f"{', '.join(OUTCOMES)} for each state")
    states = [parse_state(cell, text, where) for text in texts]
    pin = constraint["pin"]

    for state in states:
        if family(constraint["timing_type"]) != "min_pulse_width":
            if state[pin] != (0 if edge == "rise" else 1):
                raise StimulusError(f"{where}: {pin} cannot start from {pin}={state[pin]}")
            related_start = 0 if related_rising(constraint["timing_type"]) else 1
            if state[constraint["related"]] != related_start:
                raise StimulusError(f"{where}: {constraint['related']} edge cannot start from "
                                    f"{constraint['related']}={state[constraint['related']]}")
        elif state[pin] != (0 if edge == "rise" else 1):
            raise StimulusError(f"{where}: a {'high' if edge == 'rise' else 'low'} pulse cannot "
                                f"start from {pin}={state[pin]}")
    if family(constraint["timing_type"]) == "min_pulse_width":
        if "switches" in outcomes and entry.get("launch") not in ("rise", "fall"):
            raise StimulusError(f"{where}: a pulse that switches the output needs its "
                                "launching edge (launch = rise or fall)")
    elif entry.get("launch", constraint["related"]) not in (pin, constraint["related"]):
        raise StimulusError(f"{where}: the output can be launched by {pin} or "
                            f"{constraint['related']} only, not {entry['launch']}")
    return list(zip(states, outcomes))


# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------
@dataclass
class Stimulus:
    waves: dict          # pin: [(t, v)]
    edges: list          # (pin, rising, t50) of the measured edges, in time order
    stop: float
    reference: float = None   # t50 of the edge that the output's delay runs from


def ramp_points(t50, ramp, rising, vdd):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(t50 - ramp / 2, low), (t50 + ramp / 2, high)]


def stimulus(cell, constraint, edge, state, skew, related_ramp, constrained_ramp, vdd):
    """PWL waves of one search step: the state written, then the measured edges.

    skew is the setup, hold or recovery time between the 50 % points, or the
    pulse width between them.
    """
    waves, written = jobs.state_sequence(cell, state, 0.0, vdd)
    waves = {pin: list(waves.get(pin, [(0.0, state[pin] * vdd)])) for pin in cell["inputs"]}
    t0 = written + SETTLE_BEFORE
    pin, related = constraint["pin"], constraint["related"]
    kind = family(constraint["timing_type"])
    rising = edge == "rise"

    if kind == "min_pulse_width":
        if skew < related_ramp * (1 - 1e-9):
            raise StimulusError(f"pulse of {skew:.4g} s is shorter than its ramp of "
                                f"{related_ramp:.4g} s")
        first = t0 + related_ramp / 2
        edges = [(pin, rising, first), (pin, not rising, first + skew)]
        launch = constraint[edge].get("launch")
        reference = next((t50 for _, up, t50 in edges if up == (launch == "rise")), None)
    else:
        related_up = related_rising(constraint["timing_type"])
        offset = skew if kind in EARLY else -skew
        related_t50 = t0 + max(related_ramp / 2, constrained_ramp / 2 + offset)
        edges = sorted([(related, related_up, related_t50), (pin, rising, related_t50 - offset)],
                       key=lambda e: e[2])

        # A latch's setup is timed from its data edge, which passes the open latch
        launch = constraint[edge].get("launch", related)
        reference = next((t50 for name, _, t50 in edges if name == launch), None)

    for name, up, t50 in edges:
        ramp = constrained_ramp if (name == pin and kind != "min_pulse_width") else related_ramp
        level = waves[name][-1][1]
        start, end = ramp_points(t50, ramp, up, vdd)
        # A pulse exactly as long as its ramp starts falling where it ends rising
        previous = waves[name][-1][0]
        if abs(level - start[1]) > 1e-9 or start[0] < previous - 1e-18:
            raise StimulusError(f"{name} cannot take its measured edge at {t50:.4g} s")
        waves[name] += [(max(start[0], previous), level), end]
    last = max(t50 + related_ramp / 2 for _, _, t50 in edges)
    last = max(last, max(t50 + constrained_ramp / 2 for _, _, t50 in edges))
    # No point is put at the stop time, because a PWL corner a few
    # attoseconds from the end of the run stalls the time step
    return Stimulus(waves, edges, last + SETTLE_AFTER, reference)


def pwl_values(points):
    return " ".join(f"{t:.12g} {v:.10g}" for t, v in jobs._monotonic(points))


# ----------------------------------------------------------------------
# Outcome
# ----------------------------------------------------------------------
def judge(time, output, stim, outcome, old, vdd, reference=None):
    """Pass or fail of one step from the output's waveform.

    switches: the output crosses 50 % towards the other rail after the edge
    that launches it (the reference edge, or a pulse's named edge), sits
    within 10 % of that rail at the end, and is not pushed out past the
    reference delay by 10 %.
    holds: the output stays within 10 % of its old rail from the first
    measured edge to the end.
    """
    first = stim.edges[0][2]
    old_level = old * vdd
    if outcome == "holds":
        span = (time >= first) & (time <= stim.stop)
        if not np.any(span):
            raise measure.MeasureError("no samples after the measured edges")
        moved = float(np.max(np.abs(output[span] - old_level)))
        return Outcome(moved <= measure.OUTPUT_MOVE_SHARE * vdd)

    new_level = (1 - old) * vdd
    end = float(np.interp(stim.stop, time, output))
    try:
        crossing = measure.crossing(time, output, 0.5 * vdd, not old, first - 0.5e-9,
                                    stim.stop)
    except measure.MeasureError:
        return Outcome(False)
    if stim.reference is None:
        raise StimulusError("a switching outcome needs the edge that launches it")
    delay = crossing - stim.reference
    if delay <= 0:
        return Outcome(False)
    settled = abs(end - new_level) <= measure.OUTPUT_MOVE_SHARE * vdd
    if reference is None:
        return Outcome(settled, delay)
    return Outcome(settled and search.switched(delay, reference), delay)


# ----------------------------------------------------------------------
# Table job
# ----------------------------------------------------------------------
def sources(cell, nets):
    return "\n".join(f"V{pin.lower()} {nets[pin]} 0 PWL(0 0 1e-9 0)" for pin in cell["inputs"])


def transient(session, run_dir, name, sources, vectors, stop):
    """One search step's transient, its vectors read back from wrdata.

    ngspice can stop a few attoseconds short of the end with "Timestep too
    small" where it reaches the end in whole maximum steps, so a run that
    does is run once more, half a maximum step longer. The steps are judged
    up to stop either way.
    """
    for extra in (0.0, MAX_STEP / 2):
        # A step whose wrdata never ran must not read an older step's file
        (run_dir / name).unlink(missing_ok=True)
        lines = sources + [spice.tran_line(stop + extra, MAX_STEP), f"wrdata {name} {vectors}",
                           "destroy all"]
        try:
            session.send(lines)
        except spice.SpiceError as error:
            if extra or "timestep too small" not in str(error).lower():
                raise
            continue
        return spice.read_wrdata(run_dir / name, stop + extra)


class Stepper:
    """One ngspice session that runs search steps for one constraint edge."""

    def __init__(self, context, cell, constraint, edge, session, state, outcome):
        self.context, self.cell, self.constraint, self.edge = context, cell, constraint, edge
        self.session = session
        self.state, self.outcome = state, outcome
        self.output = constraint["output"]
        self.count = 0
        _, self.nets = jobs.cell_nets(Path(context.run_dir), cell["name"])

    def run(self, skew, related_ramp, constrained_ramp):
        stim = stimulus(self.cell, self.constraint, self.edge, self.state, skew, related_ramp,
                        constrained_ramp, self.context.vdd)
        self.count += 1
        sources = [f"alter @v{pin.lower()}[pwl] = [ {pwl_values(points)} ]"
                   for pin, points in stim.waves.items()]
        vectors = " ".join(f"v({self.nets[p]})" for p in list(self.cell["inputs"]) + [self.output])
        data = transient(self.session, Path(self.context.run_dir), f"step_{self.count % 2}.dat",
                         sources, vectors, stim.stop)
        return stim, data

    def step(self, skew, related_ramp, constrained_ramp, reference):
        stim, data = self.run(skew, related_ramp, constrained_ramp)
        output = data[f"v({self.nets[self.output]})"]
        return judge(data["time"], output, stim, self.outcome, self.state[self.output],
                     self.context.vdd, reference)


def point(stepper, related_ramp, constrained_ramp, bracket, trace=None):
    """Constraint at one grid point: reference delay, bracket and bisection."""
    kind = family(stepper.constraint["timing_type"])
    floor = related_ramp if kind == "min_pulse_width" else None
    reference = None
    if stepper.outcome == "switches":
        def delay_at(skew):
            outcome = stepper.step(skew, related_ramp, constrained_ramp, None)
            return outcome.delay if outcome.passed else None
        first = 3 * (related_ramp + constrained_ramp)
        if floor is not None:
            first = max(first, 3 * floor)
        reference, _ = search.reference_delay(delay_at, first)

    def check(skew):
        return stepper.step(skew, related_ramp, constrained_ramp, reference)

    value = search.least_passing(check, bracket[0], bracket[1], floor=floor, trace=trace)
    return value, reference


def neighbour(points, related_slew, constrained_slew):
    """Result of the point nearest in the logarithm of both slews, or None."""
    if not points:
        return None
    def distance(point):
        return (abs(np.log(point["related_slew"] / related_slew)) +
                abs(np.log(point["constrained_slew"] / constrained_slew)))
    return min(points, key=distance)["value"]


def slew_key(related_slew, constrained_slew):
    return (round(related_slew, 18), round(constrained_slew, 18))


class TableSearch:
    """Searched points of one constraint edge, each slew pair searched once.

    Every start state of the edge is searched at each point and the largest
    value is kept. A point after the first starts from its nearest searched
    neighbour.
    """

    def __init__(self, context, cell, constraint, edge, session):
        self.context, self.cell, self.constraint, self.edge = context, cell, constraint, edge
        self.steppers = [Stepper(context, cell, constraint, edge, session, state, outcome)
                         for state, outcome in edge_setup(cell, constraint, edge)]
        self.found = {}

    def seed(self, points):
        """Points searched by an earlier job, taken as they are."""
        for entry in points:
            self.found[slew_key(entry["related_slew"], entry["constrained_slew"])] = entry

    @property
    def simulations(self):
        return sum(stepper.count for stepper in self.steppers)

    def point(self, related_slew, constrained_slew):
        key = slew_key(related_slew, constrained_slew)
        if key in self.found:
            return self.found[key]
        constraint = self.constraint
        related_ramp = jobs.ramp_time(self.context.header, related_slew)
        constrained_ramp = jobs.ramp_time(self.context.header, constrained_slew)
        previous = neighbour(list(self.found.values()), related_slew, constrained_slew)
        if previous is None:
            centre = related_ramp if family(constraint["timing_type"]) == \
                "min_pulse_width" else 0.0
            bracket = (centre - search.FIRST_BRACKET / 2, centre + search.FIRST_BRACKET / 2)
        else:
            bracket = (previous - search.NEIGHBOUR_BRACKET, previous + search.NEIGHBOUR_BRACKET)
        found = []
        for stepper in self.steppers:
            trace = search.Trace()
            where = (f"{Path(self.context.run_dir) / 'deck.sp'} in "
                     f"{jobs.when_text(stepper.state)} at {constraint['related']} slew "
                     f"{related_slew:.4g} s, {constraint['pin']} slew {constrained_slew:.4g} s")
            try:
                value, reference = point(stepper, related_ramp, constrained_ramp, bracket, trace)
            except (SearchError, StimulusError, measure.MeasureError, spice.SpiceError) as error:
                raise measure.MeasureError(f"{where}: {error}") from None
            found.append({"state": jobs.when_text(stepper.state), "value": value,
                          "reference_delay": reference, "steps": len(trace.steps)})
        largest = largest_value(found)
        entry = {"related_slew": related_slew, "constrained_slew": constrained_slew,
                 "value": largest["value"], "state": largest["state"],
                 "reference_delay": largest["reference_delay"], "states": found}
        self.found[key] = entry
        return entry


def write_deck(context, cell, constraint, edge):
    run_dir = Path(context.run_dir)
    ports, nets = jobs.cell_nets(run_dir, cell["name"])
    deck = spice.render("constraint.sp", **context.fields(cell["name"]),
                        instance=spice.instance("Xdut", cell["name"], ports, nets),
                        output_net=nets[constraint["output"]], load=f"{LOAD:g}",
                        sources=sources(cell, nets), pin=constraint["pin"],
                        related=constraint["related"], timing_type=constraint["timing_type"],
                        edge=edge)
    (run_dir / "deck.sp").write_text(deck)


def table_result(cell, constraint, edge, points, simulations):
    return {"kind": "constraint", "cell": cell["name"], "pin": constraint["pin"],
            "related": constraint["related"], "timing_type": constraint["timing_type"],
            "edge": edge, "outcome": constraint[edge]["outcome"],
            "state": constraint[edge]["state"], "points": points, "simulations": simulations}


def grid_pairs(axes):
    """Every (related, constrained) slew pair of a grid; a pulse width takes one slew."""
    related, constrained = axes
    if constrained is None:
        return [(r, r) for r in related]
    return [(r, c) for r in related for c in constrained]


def constraint_table(context, cell, constraint, edge, pairs):
    """One constraint edge at each (related, constrained) slew pair, in one ngspice process."""
    write_deck(context, cell, constraint, edge)
    with spice.Session(context.run_dir) as session:
        table = TableSearch(context, cell, constraint, edge, session)
        points = [table.point(*pair) for pair in pairs]
        simulations = table.simulations
    return table_result(cell, constraint, edge, points, simulations)


def grid_table(context, cell, constraint, edge, axes):
    """One constraint edge on its recorded grid, the table that the library carries."""
    result = constraint_table(context, cell, constraint, edge, grid_pairs(axes))
    result["axes"] = {"related": list(axes[0]),
                      "constrained": None if axes[1] is None else list(axes[1])}
    return result


def refined_table(context, cell, constraint, edge, grid, axes, kit_axes, limits):
    """The midpoint rule from the kit's index, in one ngspice process.

    grid is the grid job's result. Its points are taken as searched, so a
    recorded slew costs nothing when the rule joins it again, and only
    midpoints and the lines that join are searched here. A recorded slew
    that the rule no longer joins drops out of the record.
    """
    write_deck(context, cell, constraint, edge)
    floor = None
    if family(constraint["timing_type"]) == "min_pulse_width":
        floor = lambda slew: jobs.ramp_time(context.header, slew)
    with spice.Session(context.run_dir) as session:
        table = TableSearch(context, cell, constraint, edge, session)
        table.seed(grid["points"])
        refined = refine(table.point, axes, kit_axes, limits, floor)
        simulations = table.simulations
    result = table_result(cell, constraint, edge, refined.pop("grid"), simulations)
    result.update(refined, kind="refinement")
    return result


def refine(search_point, axes, kit_axes, limits, floor=None):
    """Grid, midpoint verdicts and joins of the midpoint rule.

    The midpoint of each interval of each axis is searched on every line of
    the other axis. A midpoint that misses the linear value of its corners
    by more than half the bound joins its axis, and the rule is applied
    again until no midpoint joins or every interval that misses has been
    halved MAX_REFINEMENTS times. A pulse width has one axis, and floor(slew)
    gives its ramp, which the slew where the width meets it joins first.
    search_point(related, constrained) gives a searched point.
    """
    related, constrained = list(axes[0]), None if axes[1] is None else list(axes[1])
    pulse = constrained is None
    rounds, joins, corners = 0, [], []
    if pulse and floor is not None:
        corners = floor_corners(search_point, related, floor)
        related = sorted(set(related + corners))
    while True:
        rounds += 1
        grid = [search_point(r, r if pulse else c) for r in related
                for c in ([None] if pulse else constrained)]
        probes = refinement.midpoint_pairs(related, constrained, kit_axes[0], kit_axes[1])
        verdicts = refinement.midpoint_verdicts(grid, [search_point(*pair) for pair in probes],
                                                limits, pulse)
        joined = 0
        for verdict, axis in verdicts:
            if not refinement.over_half(verdict):
                continue
            joins.append(dict(midpoint_entry(verdict, axis), round=rounds))
            target = related if axis == "related" else constrained
            value = verdict.slew if axis == "related" else verdict.load
            if value not in target:
                target.append(value)
                target.sort()
                joined += 1
        if not joined:
            break
    return {"grid": grid,
            "axes": {"related": related, "constrained": constrained},
            "added": {"related": [r for r in related if r not in axes[0]],
                      "constrained": [] if pulse else
                      [c for c in constrained if c not in axes[1]]},
            "joins": joins, "rounds": rounds, "corners": corners,
            "middles": [midpoint_entry(verdict, axis) for verdict, axis in verdicts],
            "halved": halved_intervals(related, constrained, kit_axes)}


FLOOR_STEPS = 12          # bisections of the slew where a pulse meets its ramp


def floor_corners(search_point, related, floor):
    """Slews where a pulse width turns from a searched value into its ramp.

    The width is the larger of the two, so the table bends there and no
    midpoint lands on the bend. Each interval whose lower end is above its
    ramp and upper end on it is bisected FLOOR_STEPS times, and the slew
    whose width is on the ramp is returned.
    """
    def on_floor(slew):
        return search_point(slew, slew)["value"] <= floor(slew) * (1 + 1e-9)

    corners = []
    for low, high in zip(related, related[1:]):
        if on_floor(low) or not on_floor(high):
            continue
        for _ in range(FLOOR_STEPS):
            middle = 0.5 * (low + high)
            if on_floor(middle):
                high = middle
            else:
                low = middle
        corners.append(high)
    return corners


def midpoint_entry(verdict, axis):
    return {"related_slew": verdict.slew, "constrained_slew": verdict.load, "axis": axis,
            "value": verdict.direct, "linear": verdict.table, "error": verdict.error,
            "allowed": verdict.allowed}


def halved_intervals(related, constrained, kit_axes):
    """Intervals that the rule has halved MAX_REFINEMENTS times and probes no further."""
    found = []
    for name, axis, kit_axis in (("related", related, kit_axes[0]),
                                 ("constrained", constrained, kit_axes[1])):
        if axis is None:
            continue
        for low, high in refinement.closed_intervals(axis, kit_axis):
            found.append({"axis": name, "low": low, "high": high})
    return found


def largest_value(found):
    """The state whose constraint is the largest, which the table must cover."""
    if not found:
        raise StimulusError("no state was searched")
    return max(found, key=lambda entry: entry["value"])
