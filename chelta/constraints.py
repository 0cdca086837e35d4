# ----------------------------------------------------------------------
# constraints.py: setup, hold and pulse width searches and grids
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

from . import jobs, measure, refinement, search, spice


class StimulusError(Exception):
    pass


SETTLE_AFTER  = 3e-9      # after the last measured edge, to the end of the run

# The measured edges follow the prelude by the lead rule of every deck plus
# this. sdfxtp_2 and edfxtp_1 still drew up to 33 nA 1.8 ns after the
# prelude's last edge, where the smallest step of a search closes its window
# at 22 nA, and 12 nA 4.8 ns after it.
PRELUDE_QUIET = 3e-9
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


def prelude(cell, state, vdd, history=jobs.FIRST):
    """PWL points that write the start state, and the time from which edges may be placed."""
    waves, written = jobs.history_sequence(cell, state, 0.0, vdd, history)
    waves = {pin: jobs._monotonic(list(waves.get(pin, [(0.0, state[pin] * vdd)])))
             for pin in cell["inputs"]}
    return waves, written + PRELUDE_QUIET + jobs.settle_time(cell["drive_ohm"], LOAD)


def stimulus(cell, constraint, edge, state, skew, related_ramp, constrained_ramp, vdd,
             history=jobs.FIRST):
    """PWL waves of one search step: the state written, then the measured edges.

    skew is the setup, hold or recovery time between the 50 % points, or the
    pulse width between them.
    """
    waves, t0 = prelude(cell, state, vdd, history)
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
    last = max(t50 + (constrained_ramp if name == pin and kind != "min_pulse_width"
                      else related_ramp) / 2 for name, _, t50 in edges)
    # No point is put at the stop time, because a PWL corner a few
    # attoseconds from the end of the run stalls the time step
    return Stimulus(waves, edges, last + SETTLE_AFTER, reference)



# ----------------------------------------------------------------------
# Control block
# ----------------------------------------------------------------------
@dataclass
class Start:
    """One start of a searched edge: the state, its outcome and the history that wrote it."""
    state: dict
    outcome: str
    history: str

    @property
    def name(self):
        return f"{jobs.when_text(self.state)} ({self.history})"


def edge_starts(cell, constraint, edge, histories=jobs.HISTORIES):
    """Every start state of an edge, written after each history."""
    if not histories or any(h not in jobs.HISTORIES for h in histories):
        raise StimulusError(f"start histories {histories!r} are not among "
                            f"{', '.join(jobs.HISTORIES)}")
    return [Start(state, outcome, history)
            for state, outcome in edge_setup(cell, constraint, edge) for history in histories]


def start_groups(starts):
    """Indices of the starts of each start state, in the order of its histories."""
    groups = []
    for index, start in enumerate(starts):
        if groups and starts[groups[-1][0]].state == start.state:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def ran_start(result, group):
    """The start that every step of a task ran, which must belong to group."""
    ran = {step.state for step in result.steps}
    if len(ran) != 1 or not ran <= set(group):
        raise StimulusError(f"task {result.task} ran the starts {sorted(ran)}, not one of "
                            f"{group}")
    return ran.pop()


def search_states(cell, constraint, starts, vdd):
    """States of the control block: each start's prelude, its outcome and old output."""
    pin, related = constraint["pin"], constraint["related"]
    kind = family(constraint["timing_type"])
    output = constraint["output"]
    states = []
    for start in starts:
        state = start.state
        waves, t0 = prelude(cell, state, vdd, start.history)
        sources = []
        for name in cell["inputs"]:
            points = waves[name]
            if points[-1][0] >= t0:
                raise StimulusError(f"{name} is still moving at {points[-1][0]:.4g} s, after "
                                    f"the measured edges may start at {t0:.4g} s")
            level = points[-1][1]
            if abs(level - state[name] * vdd) > 1e-9:
                raise StimulusError(f"{name} ends its prelude at {level:g} V, not at its state")
            if name == pin and kind == "min_pulse_width":
                edges = (level, vdd - level)
            elif name == pin:
                edges = ("constrained", level, vdd - level)
            elif name == related and kind != "min_pulse_width":
                edges = ("related", level, vdd - level)
            else:
                edges = None
            sources.append((f"v{name.lower()}", points, edges))
        states.append(search.State(start.outcome, state[output], t0, sources))
    return states


def search_plan(context, cell, constraint, edge, nets):
    kind = family(constraint["timing_type"])
    entry = constraint[edge]
    slews = context.header["driver_waveform"]["slew"]
    scale = jobs.unit_scale(context.header["time_unit"])
    low, high = slews[0] * scale, slews[-1] * scale
    ratio = jobs.ramp_time(context.header, high) / high
    if abs(jobs.ramp_time(context.header, low) / low - ratio) > 1e-6 * ratio:
        raise StimulusError("the driver ramp is not proportional to its slew")
    return search.Plan(
        kind=kind, sign=1 if kind in EARLY else -1,
        launch_constrained=entry.get("launch", constraint["related"]) == constraint["pin"],
        launch_first=entry.get("launch") == edge, vdd=context.vdd,
        output=nets[constraint["output"]], settle_after=SETTLE_AFTER, ramp_per_slew=ratio)


def sources(cell, nets):
    return "\n".join(f"V{pin.lower()} {nets[pin]} 0 PWL(0 0 1e-9 0)" for pin in cell["inputs"])


def slew_key(related_slew, constrained_slew):
    return (round(related_slew, 18), round(constrained_slew, 18))


class Table:
    """Searched points of one constraint edge, run as batches of control-block tasks.

    Each batch is one ngspice process. A start is a start state after one
    history. At each point every start state is searched in one history,
    the one that gave the larger value at the nearest searched point, and
    the other history is run once at the skew found. A pass there shows
    its own value no larger, because a pass only grows with the skew, and
    a fail searches it on upwards. A point's value is the largest over its
    starts.
    """

    def __init__(self, context, cell, constraint, edge, histories=jobs.HISTORIES):
        self.context, self.cell, self.constraint, self.edge = context, cell, constraint, edge
        self.run_dir = Path(context.run_dir)
        _, self.nets = jobs.cell_nets(self.run_dir, cell["name"])
        self.starts = edge_starts(cell, constraint, edge, histories)
        self.groups = start_groups(self.starts)
        self.states = search_states(cell, constraint, self.starts, context.vdd)
        self.plan = search_plan(context, cell, constraint, edge, self.nets)
        self.pulse = self.plan.kind == "min_pulse_width"
        self.found = {}           # (key, start): {"value", "searched", "reference_delay", ...}
        self.decisions = {}       # (key, low, high): decided midpoint
        self.simulations = 0
        self.processes = 0
        self.other_runs = 0       # checks and upper runs of the other history
        self.second_searches = 0  # checks that failed and searched on
        self.other_simulations = 0

    def ramp(self, slew):
        return jobs.ramp_time(self.context.header, slew)

    def ramps(self, related_slew, constrained_slew):
        return self.ramp(related_slew), self.ramp(constrained_slew)

    def seed(self, points):
        """Points searched by an earlier job, taken as they are."""
        for entry in points:
            key = slew_key(entry["related_slew"], entry["constrained_slew"])
            for index, start in enumerate(self.starts):
                stored = next((s for s in entry["states"]
                               if s["state"] == jobs.when_text(start.state)
                               and s.get("history") == start.history), None)
                if stored is None or "searched" not in stored:
                    raise StimulusError(f"stored point at {key} has no start {start.name}")
                self.found[(key, index)] = {"value": stored["value"],
                                            "searched": stored["searched"],
                                            "reference_delay": stored["reference_delay"],
                                            "simulations": 0}

    def group_value(self, key, group):
        """The larger value over a start state's histories at a point, and its start."""
        records = [(self.found[(key, i)]["value"], self.found[(key, i)]["searched"], i)
                   for i in self.groups[group]]
        value, _, start = max(records, key=lambda r: (r[0], r[1]))
        return value, start

    # ------------------------------------------------------------------
    # Running
    # ------------------------------------------------------------------
    def run(self, tasks, name):
        """One ngspice process over tasks; its deck and log stay in the run folder."""
        self.processes += 1
        control = search.control_text(self.plan, self.states, tasks)
        cell, constraint = self.cell, self.constraint
        ports, nets = jobs.cell_nets(self.run_dir, cell["name"])
        deck = spice.render("constraint.sp", **self.context.fields(cell["name"]),
                            instance=spice.instance("Xdut", cell["name"], ports, nets),
                            output_net=nets[constraint["output"]], load=f"{LOAD:g}",
                            sources=sources(cell, nets), pin=constraint["pin"],
                            related=constraint["related"],
                            timing_type=constraint["timing_type"], edge=self.edge,
                            control=control)
        deck_name = f"{name}.sp"
        (self.run_dir / deck_name).write_text(deck)
        where = self.run_dir / deck_name
        try:
            text = spice.run(self.run_dir, deck_name, log=f"{name}.log")
            results = search.read_results(text, tasks)
            for result in results:
                self.check_stops(tasks[result.task], result)
                self.check_quiescence(result)
        except (search.SearchError, StimulusError, spice.SpiceError) as error:
            raise measure.MeasureError(f"{where}: {error}") from None
        self.simulations += sum(r.simulations for r in results)
        return results

    def check_stops(self, task, result):
        """Each step's stop time against the stimulus that Python places for it."""
        if task.kind == search.KNOWN:
            return
        for step in result.steps:
            if task.kind == search.FLOOR:
                continue
            if not 0 <= step.state < len(self.starts):
                raise StimulusError(f"step {step.number} names state {step.state} of "
                                    f"{len(self.starts)}")
            start = self.starts[step.state]
            skew = step.skew
            # A printed width keeps six digits, so one on its ramp may read just below it
            if self.pulse and task.related_ramp * (1 - search.PRINTED) <= skew < \
                    task.related_ramp:
                skew = task.related_ramp
            stim = stimulus(self.cell, self.constraint, self.edge, start.state, skew,
                            task.related_ramp, task.constrained_ramp, self.context.vdd,
                            start.history)
            if abs(step.stop - stim.stop) > search.PRINTED * stim.stop + 1e-15:
                raise StimulusError(f"step {step.number} stops at {step.stop:.6g} s where its "
                                    f"stimulus ends at {stim.stop:.6g} s")

    def check_quiescence(self, result):
        """Output on its rail and VPWR quiet where the earliest edge's window opens."""
        for step in result.steps:
            if not 0 <= step.state < len(self.states):
                raise StimulusError(f"step {step.number} names state {step.state} of "
                                    f"{len(self.states)}")
            state = self.states[step.state]
            output = self.constraint["output"]
            try:
                measure.judge_quiescence(
                    {output: (step.output, state.old * self.context.vdd)}, step.current,
                    measure.quiet_threshold(step.peak), self.context.vdd,
                    f"step {step.number} (task {step.task}, skew {step.skew:.6g} s, "
                    f"{self.starts[step.state].name})")
            except measure.MeasureError as error:
                raise StimulusError(str(error)) from None

    # ------------------------------------------------------------------
    # Searched points
    # ------------------------------------------------------------------
    def search(self, pairs, name):
        """Search every start state at each pair not searched yet, in one process."""
        missing = []
        for pair in pairs:
            key = slew_key(*pair)
            for group, starts in enumerate(self.groups):
                done = [(key, i) in self.found for i in starts]
                if all(done) or (key, group) in [(m[0], m[2]) for m in missing]:
                    continue
                if any(done):
                    raise StimulusError(f"point {key} holds some histories of "
                                        f"{jobs.when_text(self.starts[starts[0]].state)} only")
                missing.append((key, pair, group))
        if not missing:
            return
        tasks, index = [], {}
        for key, group in dict.fromkeys((key, g) for (key, i) in self.found
                                        for g, starts in enumerate(self.groups) if i in starts):
            value, top = self.group_value(key, group)
            index[(key, group)] = len(tasks)
            tasks.append(search.Task(search.KNOWN, self.groups[group][0], value=value, top=top))
        leads = {}
        for key, pair, group in missing:
            related_ramp, constrained_ramp = self.ramps(*pair)
            starts = self.groups[group]
            other = starts[0] if len(starts) > 1 else -1
            fields = dict(related_ramp=related_ramp, constrained_ramp=constrained_ramp,
                          first_reference=3 * (related_ramp + constrained_ramp))
            task = search.Task(search.SEARCH, starts[-1], other=other, **fields)
            self.predict(task, pair, group, index)
            index[(key, group)] = leads[(key, group)] = len(tasks)
            tasks.append(task)
            if other >= 0:
                tasks.append(search.Task(search.CHECK, other, near=len(tasks) - 1, **fields))
        results = self.run(tasks, name)
        for (key, group), position in leads.items():
            self.take_search(key, group, tasks, results, position)

    def take_search(self, key, group, tasks, results, position):
        """A point's search and its check, stored by the start that each ran."""
        ramp = tasks[position].related_ramp
        lead = results[position]
        lead_start = ran_start(lead, self.groups[group])
        value = self.on_ramp(lead.value, ramp)
        self.found[(key, lead_start)] = {"value": value, "searched": True,
                                         "reference_delay": lead.reference or None,
                                         "simulations": lead.simulations}
        if len(self.groups[group]) == 1:
            return
        check = results[position + 1]
        check_start = ran_start(check, self.groups[group])
        if check_start == lead_start:
            raise StimulusError(f"point {key}: the check ran the search's own history")
        covered = check.decision == search.COVERED
        other = value if covered else self.on_ramp(check.value, ramp)
        if covered and abs(check.value - lead.value) > search.PRINTED * abs(lead.value) + 1e-16:
            raise StimulusError(f"point {key}: the check passed at {check.value:.6g} s, not at "
                                f"the search's {lead.value:.6g} s")
        if not covered and other <= value:
            raise StimulusError(f"point {key}: the check failed at {value:.6g} s but found "
                                f"{other:.6g} s")
        self.found[(key, check_start)] = {"value": other, "searched": not covered,
                                          "reference_delay": check.reference or None,
                                          "simulations": check.simulations}
        self.other_runs += 1
        self.second_searches += not covered
        self.other_simulations += check.simulations

    def on_ramp(self, value, ramp):
        # A width on its ramp is printed to six digits, so it is taken as the ramp
        if self.pulse and abs(value - ramp) <= search.PRINTED * ramp:
            return ramp
        return value

    def predict(self, task, pair, group, index):
        """Bracket of a search from its neighbours on the same line, or from scratch."""
        places = {key: position for (key, g), position in index.items() if g == group}
        lines = neighbour_lines(pair, list(places), self.pulse)
        if lines["line"]:
            near, far = lines["line"]
            task.near, task.plus, task.minus = places[near], places[near], places[far]
            task.weight = lines["weight"]
        elif lines["corner"]:
            near, plus, minus = lines["corner"]
            task.near, task.plus, task.minus = places[near], places[plus], places[minus]
            task.weight = 1.0
        elif lines["nearest"]:
            task.near = places[lines["nearest"]]
        else:
            centre = task.related_ramp if self.pulse else 0.0
            task.low = centre - search.FIRST_BRACKET / 2
            task.high = centre + search.FIRST_BRACKET / 2

    def entry(self, pair):
        """A grid point: the largest value over the starts, with each start's own."""
        key = slew_key(*pair)
        found = []
        for index, start in enumerate(self.starts):
            stored = self.found.get((key, index))
            if stored is None:
                raise StimulusError(f"point {key} was not searched from {start.name}")
            found.append({"state": jobs.when_text(start.state), "history": start.history,
                          "value": stored["value"], "searched": stored["searched"],
                          "reference_delay": stored["reference_delay"],
                          "simulations": stored["simulations"]})
        largest = largest_value(found)
        return {"related_slew": pair[0], "constrained_slew": pair[1], "value": largest["value"],
                "state": largest["state"], "history": largest["history"],
                "reference_delay": largest["reference_delay"],
                "states": found, "simulations": sum(f["simulations"] for f in found)}

    # ------------------------------------------------------------------
    # Midpoints and ramp corners
    # ------------------------------------------------------------------
    def decide(self, middles, name):
        """Whether each midpoint's value lies within half the bound of its linear value.

        middles hold related_slew, constrained_slew, axis, linear, low and
        high. Each start state is tested at high and low in the history that
        gave the larger value at the midpoint's corners, and at high alone
        in the other. The table's value, the largest over the starts, is
        within where every start passes at high and one fails at low.
        """
        def key(middle):
            return (slew_key(middle["related_slew"], middle["constrained_slew"]),
                    round(middle["low"], 18), round(middle["high"], 18))

        # A midpoint whose corners have not moved keeps its decision
        fresh = [m for m in middles if key(m) not in self.decisions]
        tasks, owners = [], []
        for number, middle in enumerate(fresh):
            related_ramp, constrained_ramp = self.ramps(middle["related_slew"],
                                                        middle["constrained_slew"])
            fields = dict(related_ramp=related_ramp, constrained_ramp=constrained_ramp,
                          first_reference=3 * (related_ramp + constrained_ramp),
                          low=middle["low"], high=middle["high"])
            for group, starts in enumerate(self.groups):
                lead = self.corner_start(middle, group)
                tasks.append(search.Task(search.DECIDE, lead, **fields))
                owners.append(number)
                for other in starts:
                    if other != lead:
                        tasks.append(search.Task(search.UPPER, other, **fields))
                        owners.append(number)
        results = self.run(tasks, name) if tasks else []
        for number, middle in enumerate(fresh):
            own = [(task, result) for task, result, owner in zip(tasks, results, owners)
                   if owner == number]
            upper = [result for task, result in own if task.kind == search.UPPER]
            self.other_runs += len(upper)
            self.other_simulations += sum(r.simulations for r in upper)
            self.decisions[key(middle)] = dict(
                middle, decision=combined([search.DECIDED[r.decision] for _, r in own]),
                simulations=sum(r.simulations for _, r in own), fresh=True)
        decided = [dict(self.decisions[key(m)]) for m in middles]
        for middle in fresh:
            self.decisions[key(middle)]["fresh"] = False
        return decided

    def corner_start(self, middle, group):
        """The start of a group that gave the larger value at more of a midpoint's corners.

        Where its two corners disagree, the corner with the larger value
        decides. A midpoint with no searched corner takes the group's last
        history.
        """
        starts = self.groups[group]
        related, constrained = middle["related_slew"], middle["constrained_slew"]
        along_related = self.pulse or middle.get("axis") == "related"
        position = related if along_related else constrained
        line = []
        for key in dict.fromkeys(k for (k, i) in self.found if i in starts):
            if along_related and (self.pulse or refinement.same(key[1], constrained)):
                line.append((key[0], key))
            elif not along_related and refinement.same(key[0], related):
                line.append((key[1], key))
        below = [item for item in line if item[0] < position]
        above = [item for item in line if item[0] > position]
        corners = ([max(below)[1]] if below else []) + ([min(above)[1]] if above else [])
        votes = [self.group_value(key, group) for key in corners]
        if not votes:
            return starts[-1]
        counts = {start: sum(1 for _, s in votes if s == start) for _, start in votes}
        best = max(counts.values())
        tied = [start for start, count in counts.items() if count == best]
        if len(tied) == 1:
            return tied[0]
        return max(votes)[1]

    def corners(self, intervals, name):
        """Slew in each interval where the width turns from a searched value into its ramp."""
        if not intervals:
            return [], 0
        tasks = [search.Task(search.FLOOR, 0, low=low, high=high) for low, high in intervals]
        results = self.run(tasks, name)
        return [r.value for r in results], sum(r.simulations for r in results)


def combined(outcomes):
    """A midpoint's decision from its starts' own, for the largest value over the starts.

    An upper run that passes (under) bounds its start from above only, so
    where no start is within or above the midpoint joins as if below.
    """
    if not outcomes or any(o not in ("within", "above", "below", "under") for o in outcomes):
        raise StimulusError(f"midpoint outcomes {outcomes} cannot be combined")
    if "above" in outcomes:
        return "above"
    if "within" in outcomes:
        return "within"
    return "below"


def neighbour_lines(pair, places, pulse):
    """Neighbours of a point among searched places, for its predicted bracket.

    line: the nearest and next nearest place on one line through the point,
    with the weight that moves the nearest along the line in the logarithm
    of the slew. corner: where each line holds one place, those two and the
    place that closes the parallelogram. nearest: the nearest place of all.
    """
    r, c = (math.log(v) for v in pair)
    found = {"line": None, "weight": 0.0, "corner": None, "nearest": None}
    if not places:
        return found
    def at(key):
        return math.log(key[0]), math.log(key[1])

    if pulse:
        lines = [[(abs(at(k)[0] - r), at(k)[0], k) for k in places]]
        coordinate = [r]
    else:
        lines = [[(abs(at(k)[1] - c), at(k)[1], k) for k in places
                  if refinement.same(k[0], pair[0])],
                 [(abs(at(k)[0] - r), at(k)[0], k) for k in places
                  if refinement.same(k[1], pair[1])]]
        coordinate = [c, r]
    best = None
    for line, x in zip(lines, coordinate):
        line.sort()
        if len(line) >= 2 and (best is None or line[0][0] < best[0][0]):
            best = (line[0], line[1], x)
    if best is not None:
        (_, near_x, near), (_, far_x, far), x = best
        found["line"] = (near, far)
        found["weight"] = (x - near_x) / (near_x - far_x)
        return found
    if not pulse and lines[0] and lines[1]:
        along, across = lines[0][0][2], lines[1][0][2]
        closing = slew_key(across[0], along[1])
        if closing in places:
            found["corner"] = (along, across, closing)
            return found
    ones = [line[0] for line in lines if line]
    if ones:
        found["nearest"] = min(ones)[2]
        return found
    found["nearest"] = min(places, key=lambda k: abs(at(k)[0] - r) +
                           (0 if pulse else abs(at(k)[1] - c)))
    return found


# ----------------------------------------------------------------------
# Table jobs
# ----------------------------------------------------------------------
def table_result(cell, constraint, edge, points, table):
    searched = [p for p in points if p["simulations"]]
    return {"kind": "constraint", "cell": cell["name"], "pin": constraint["pin"],
            "related": constraint["related"], "timing_type": constraint["timing_type"],
            "edge": edge, "outcome": constraint[edge]["outcome"],
            "state": constraint[edge]["state"],
            "histories": list(dict.fromkeys(start.history for start in table.starts)),
            "points": points,
            "simulations": table.simulations, "processes": table.processes,
            "other_runs": table.other_runs, "second_searches": table.second_searches,
            "other_simulations": table.other_simulations,
            "searched": len(searched),
            "point_simulations": sum(p["simulations"] for p in searched)}


def grid_pairs(axes):
    """Every (related, constrained) slew pair of a grid; a pulse width takes one slew."""
    related, constrained = axes
    if constrained is None:
        return [(r, r) for r in related]
    return [(r, c) for r in related for c in constrained]


def constraint_table(context, cell, constraint, edge, pairs, histories=jobs.HISTORIES):
    """One constraint edge at each (related, constrained) slew pair, in one ngspice process."""
    table = Table(context, cell, constraint, edge, histories)
    table.search(pairs, "search")
    points = [table.entry(pair) for pair in pairs]
    return table_result(cell, constraint, edge, points, table)


def grid_table(context, cell, constraint, edge, axes):
    """One constraint edge on its recorded grid, the table that the library carries."""
    result = constraint_table(context, cell, constraint, edge, grid_pairs(axes))
    result["axes"] = {"related": list(axes[0]),
                      "constrained": None if axes[1] is None else list(axes[1])}
    return result


def refined_table(context, cell, constraint, edge, grid, kit_axes, limits):
    """The midpoint rule applied to the grid that the grid job searched.

    grid is the grid job's result: its axes are the kit's index with the
    slews that an earlier refinement recorded, and its points are taken as
    searched, so only midpoints and the lines that join are run here. The
    rule only adds slews, so refining the recorded grid again reaches a
    fixed point: a midpoint decided next to the end of its window cannot
    flip a recorded slew out when its corners move by the search's
    resolution. A table's entry taken out of the record starts it again
    from the kit's index.
    """
    table = Table(context, cell, constraint, edge)
    table.seed(grid["points"])
    axes = grid.get("axes")
    if not isinstance(axes, dict) or "related" not in axes or "constrained" not in axes:
        raise StimulusError(f"{constraint['pin']} {constraint['timing_type']} {edge}: the grid "
                            "job's result has no axes; run it again")
    refined = refine(table, (axes["related"], axes["constrained"]), kit_axes, limits)
    points = refined.pop("grid")
    result = table_result(cell, constraint, edge, points, table)
    result.update(refined, kind="refinement",
                  midpoint_simulations=sum(m["simulations"] for m in refined["tested"]))
    return result


def refine(table, axes, kit_axes, limits):
    """Grid, midpoint decisions and joins of the midpoint rule.

    The midpoint of each interval of each axis is decided on every line of
    the other axis by two skews. A midpoint whose value lies outside half
    the bound of the linear value of its corners joins its axis, and the
    rule is applied again until no midpoint joins or every interval that
    misses has been halved MAX_REFINEMENTS times. A pulse width has one
    axis, and the slew where the width meets its ramp joins it first,
    unless the kit interval that holds the turn already has its corner.
    """
    related, constrained = list(axes[0]), None if axes[1] is None else list(axes[1])
    pulse = constrained is None
    rounds, joins, corners, tested = 0, [], [], []
    corner_simulations = 0
    if pulse:
        table.search(grid_pairs((related, None)), "search_0")
        def on_floor(slew):
            return table.entry((slew, slew))["value"] <= table.ramp(slew) * (1 + 1e-9)
        kit = sorted(kit_axes[0])
        held = refinement.corner_slews(kit, related)
        intervals = [(low, high) for low, high in zip(kit, kit[1:])
                     if not on_floor(low) and on_floor(high)
                     and not any(low < c < high for c in held)]
        corners, corner_simulations = table.corners(intervals, "corners")
        related = sorted(set(related + corners))
    while True:
        rounds += 1
        pairs = grid_pairs((related, constrained))
        table.search(pairs, f"search_{rounds}")
        grid = [table.entry(pair) for pair in pairs]
        probes = refinement.midpoint_pairs(related, constrained, kit_axes[0], kit_axes[1])
        middles = []
        for (r, c), (linear, axis) in zip(probes, refinement.linear_values(grid, probes, pulse)):
            low, high = refinement.window(linear, limits)
            middles.append({"related_slew": r, "constrained_slew": c, "axis": axis,
                            "linear": linear, "low": low, "high": high})
        decided = table.decide(middles, f"decide_{rounds}")
        tested += [m for m in decided if m.pop("fresh")]
        joined = 0
        for middle in decided:
            if middle["decision"] == "within":
                continue
            joins.append(dict(middle, round=rounds))
            target = related if middle["axis"] == "related" else constrained
            value = middle["related_slew"] if middle["axis"] == "related" else \
                middle["constrained_slew"]
            if value not in target:
                target.append(value)
                target.sort()
                joined += 1
        if not joined:
            break
    return {"grid": grid,
            "axes": {"related": related, "constrained": constrained},
            "added": {"related": beyond(related, kit_axes[0]),
                      "constrained": [] if pulse else beyond(constrained, kit_axes[1])},
            "new": {"related": beyond(related, axes[0]),
                    "constrained": [] if pulse else beyond(constrained, axes[1])},
            "joins": joins, "rounds": rounds, "corners": corners,
            "corner_simulations": corner_simulations,
            "middles": decided, "tested": tested,
            "halved": halved_intervals(related, constrained, kit_axes)}


def beyond(axis, other):
    """Slews of axis that other does not hold."""
    return [v for v in axis if not any(refinement.same(v, o) for o in other)]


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
    """The start whose constraint is the largest, which the table must cover."""
    if not found:
        raise StimulusError("no start was searched")
    return max(found, key=lambda entry: (entry["value"], entry.get("searched", True)))
