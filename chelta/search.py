# ----------------------------------------------------------------------
# search.py: constraint search as an ngspice control block
# ----------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field


class SearchError(Exception):
    pass


REFERENCE_DOUBLINGS = 4       # doublings of the reference skew
REFERENCE_SETTLED   = 0.01    # delay change at twice the skew
BRACKET_DOUBLINGS   = 4       # widenings of a bracket end
FIRST_BRACKET       = 4e-9    # s, around the first point of a table
NEIGHBOUR_BRACKET   = 50e-12  # s, each side of a single neighbour's result
PREDICTED_LEAST     = 2e-12   # s, least half-width of a predicted bracket
PREDICTED_SHARE     = 0.5     # half-width over the two predictions' spread
OTHER_BRACKET       = 10e-12  # s, above the found skew, where the other history fails it
RESOLUTION          = 0.1e-12 # s, bisection stops at this bracket
PUSH_OUT            = 0.10    # delay may exceed the reference by this share
RERUN               = 2.5e-12 # s, added to a run that ended short of its stop
FLOOR_STEPS         = 12      # bisections of the slew where a pulse meets its ramp
TASK_STEPS          = 80      # simulations of one task, at most
MAX_STEP            = 5e-12
WINDOW_BEFORE       = 0.5e-9  # s, a crossing is looked for from this before the first edge
END_BEFORE          = 1e-12   # s, the output's end value is read this before the stop
QUIET_LEAD          = 0.2e-9  # s, quiescence is read this before the earliest edge may start
# A time put in a command by $& keeps six digits
PRINTED             = 1e-5

# Kinds of task
SEARCH, DECIDE, FLOOR, KNOWN, CHECK, UPPER = 0, 1, 2, 3, 4, 5

# A decision's outcome: the value lies within its two skews, above the
# upper one, at or below the lower one, or (one run at the upper skew) at
# or below the upper one. A check passes at its lead's skew (covered) or
# is searched on from there.
DECIDED = {0: "searched", 1: "within", 2: "above", 3: "below", 4: "under"}
COVERED = 1


@dataclass
class Task:
    """One searched point, midpoint test or ramp corner, in one start state.

    A search brackets from (low, high) where it has no neighbour, or from
    its neighbours' values: near alone, or near moved by weight times the
    difference of plus and minus. Its neighbours give their point's larger
    value over both histories, and it runs in state, or in other where
    other gave near's larger value. A check that follows it (near names the
    search) runs the state of the other history once at the skew found, and
    searches on upwards where that fails. A decision tests the skews low
    and high, and an upper task the skew high alone. A floor task bisects
    the slew between low and high, where the pulse of its ramp turns from
    failing to passing in every state. A known task holds the larger value
    searched earlier at a point, and top the state that gave it (its own
    state where top is -1), for its neighbours.
    """
    kind: int
    state: int
    related_ramp: float = 0.0
    constrained_ramp: float = 0.0
    first_reference: float = 0.0
    low: float = 0.0
    high: float = 0.0
    near: int = -1
    plus: int = -1
    minus: int = -1
    weight: float = 0.0
    value: float = 0.0
    other: int = -1
    top: int = -1


@dataclass
class State:
    """Stimulus of one start state: alter lines around the measured edges, and its judge."""
    outcome: str               # switches or holds
    old: int                   # output level before the measured edges
    start: float               # s, earliest t50 of the measured edges' window
    sources: list = field(default_factory=list)   # (source, prelude points, edge points)


@dataclass
class Plan:
    kind: str                  # setup, hold, recovery, removal or min_pulse_width
    sign: int                  # +1 where the constrained edge leads, -1 where it follows
    launch_constrained: bool   # the output's delay runs from the constrained edge
    launch_first: bool         # a pulse's delay runs from its first edge
    vdd: float
    output: str                # deck net of the output
    settle_after: float
    ramp_per_slew: float = 0.0 # full ramp over table slew, for floor tasks


# ----------------------------------------------------------------------
# Control text
# ----------------------------------------------------------------------
def number(value):
    return f"{value:.12g}"


def _array(name, values):
    # One spare element, because a vector of one is a scalar and cannot be indexed
    lines = [f"let {name} = vector({len(values) + 1}) * 0"]
    lines += [f"let {name}[{k}] = {number(v)}" for k, v in enumerate(values) if v != 0]
    return lines


def _edge_times(plan):
    """Lines that place the measured edges from skew, r1 and r2 (the ramps)."""
    if plan.kind == "min_pulse_width":
        return [
            "let ta = t0 + r1 / 2",
            "let tb = ta + skew",
            "let tfirst = ta",
            f"let tref = {'ta' if plan.launch_first else 'tb'}",
            "let tlast = tb + r1 / 2",
        ]
    return [
        f"let off = {plan.sign} * skew",
        "let trel = t0 + r1 / 2",
        "if r2 / 2 + off > r1 / 2",
        "  let trel = t0 + r2 / 2 + off",
        "end",
        "let tcon = trel - off",
        "let tfirst = trel",
        "if tcon < trel",
        "  let tfirst = tcon",
        "end",
        f"let tref = {'tcon' if plan.launch_constrained else 'trel'}",
        "let tlast = trel + r1 / 2",
        "if tcon + r2 / 2 > tlast",
        "  let tlast = tcon + r2 / 2",
        "end",
    ]


def _vector(name, prelude, edges):
    """Lines that fill vector name with the prelude's points and then the edge points.

    The edge times are vectors of the control block. alter takes the whole
    vector, because a number put in a command line by $& keeps only six
    digits.
    """
    words = [v for point in prelude for v in point] + [v for point in edges for v in point]
    lines = [f"let {name} = vector({len(words)}) * 0"]
    for index, word in enumerate(words):
        if isinstance(word, str) or word != 0:
            lines.append(f"let {name}[{index}] = {word if isinstance(word, str) else number(word)}")
    return lines


def _alters(plan, state):
    """alter lines of one state; the edge points name the vectors of _edge_times."""
    lines = []
    for source, prelude, edges in state.sources:
        name = "w" + source
        if not edges:
            lines += _vector(name, prelude, [])
            lines.append(f"alter @{source}[pwl] = {name}")
            continue
        if plan.kind == "min_pulse_width":
            low, high = edges
            lines += ["if skew > r1 * (1 + 1e-9)"]
            lines += _indent(_vector(name, prelude, [("g1", low), ("g2", high), ("g3", high),
                                                     ("g4", low)]), 2)
            lines += ["else"]
            lines += _indent(_vector(name, prelude, [("g1", low), ("g2", high), ("g4", low)]), 2)
            lines += ["end"]
        else:
            which, start, end = edges
            first, second = ("e1", "e2") if which == "constrained" else ("f1", "f2")
            lines += _vector(name, prelude, [(first, start), (second, end)])
        lines.append(f"alter @{source}[pwl] = {name}")
    return lines


def _judge(plan, state):
    """Lines that set pass and dly from the run of one state."""
    vdd, net = plan.vdd, plan.output
    half, band = 0.5 * vdd, 0.1 * vdd
    old = state.old * vdd
    if state.outcome == "holds":
        return [
            f"  meas tran hx MAX v({net}) from=$&tfirst to=$&tstop",
            f"  meas tran hn MIN v({net}) from=$&tfirst to=$&tstop",
            f"  let mv = abs(hx - {number(old)})",
            f"  let mv2 = abs(hn - {number(old)})",
            "  if mv2 > mv",
            "    let mv = mv2",
            "  end",
            "  let dly = -1",
            "  let pass = 0",
            f"  if mv <= {number(band)}",
            "    let pass = 1",
            "  end",
        ]
    rising = state.old == 0
    new = vdd - old
    extreme, sense = ("MAX", "RISE") if rising else ("MIN", "FALL")
    reached = f"ext >= {number(half)} & vw < {number(half)}" if rising else \
              f"ext <= {number(half)} & vw > {number(half)}"
    return [
        "  let tw = tfirst - " + number(WINDOW_BEFORE),
        "  if tw < 0",
        "    let tw = 0",
        "  end",
        f"  let tve = tstop - {number(END_BEFORE)}",
        f"  meas tran vw FIND v({net}) AT=$&tw",
        f"  meas tran ext {extreme} v({net}) from=$&tw to=$&tstop",
        "  let dly = -1",
        "  let pass = 0",
        f"  if {reached}",
        f"    meas tran tcr WHEN v({net})={number(half)} {sense}=1 from=$&tw to=$&tstop",
        f"    meas tran ve FIND v({net}) AT=$&tve",
        "    let dly = tcr - tref",
        "    if dly > 0",
        f"      if abs(ve - {number(new)}) <= {number(band)}",
        "        let pass = 1",
        "        if refd > 0",
        f"          if dly > {number(1 + PUSH_OUT)} * refd",
        "            let pass = 0",
        "          end",
        "        end",
        "      end",
        "    else",
        "      let dly = -1",
        "    end",
        "  end",
    ]


def _fail(text):
    return [f"echo Error: chelta {text} in task $&t", "quit"]


def _indent(lines, depth):
    return [" " * depth + line for line in lines]


def _start_lines(plan, pulse):
    """Phases that run no simulation: a task's start, its reference, its first skew."""
    lines = [
        "if ph = 0",
        "  let k = kind[t]",
        "  let nsim = 0",
        "  let refd = 0",
        "  let dec = 0",
        "  let ph = 9",
        "  if k = 2",
        "    let flo = low[t]",
        "    let fhi = high[t]",
        "    let fn = 0",
        "    let fj = 0",
        "    let ph = 7",
        "  end",
        "  if k = 3",
        "    let ph = 13",
        "  end",
        "  if k < 2 | k > 3",
        "    let s = st[t]",
        "    let r1 = rrel[t]",
        "    let r2 = rcon[t]",
        "  end",

        # A search runs in the history that gave its nearest neighbour's
        # larger value, and its check in the other one
        "  if k = 0",
        "    let oth[t] = alt[t]",
        "    if near[t] >= 0",
        "      if big[near[t]] = alt[t]",
        "        let s = alt[t]",
        "        let oth[t] = st[t]",
        "      end",
        "    end",
        "  end",
        "  if k = 4",
        "    let s = oth[near[t]]",
        "  end",
        "end",

        # Floor task: the pulse of the middle slew's ramp, in each state
        "if ph = 7",
        "  let sx = (flo + fhi) / 2",
        f"  let r1 = sx * {number(plan.ramp_per_slew)}",
        "  let r2 = r1",
        "  let s = fj",
        "  let refd = 0",
        "  let ph = 9",
        "end",

        # Reference delay first where the output switches
        "if ph = 9",
        f"  let fw = {'r1' if pulse else '-1'}",
        "  let ph = 8",
        "  if oc[s] = 1",
        "    let rk = 0",
        "    let skew = fref[t]",
        "    if k = 2",
        "      let skew = 3 * (r1 + r2)",
        "    end",
        "    let ph = 1",
        "  end",
        "end",

        # First skew of a floor probe, a decision or a search
        "if ph = 8",
        "  if k = 2",
        "    let skew = r1",
        "    let ph = 10",
        "  end",
        "  if k = 1",
        "    let skew = high[t]",
        "    let ph = 5",
        "    if fw > 0 & skew < fw",
        "      let dec = 2",
        "      let ph = 11",
        "    end",
        "  end",
        "  if k = 5",
        "    let skew = high[t]",
        "    let ph = 15",
        "    if fw > 0 & skew < fw",
        "      let dec = 2",
        "      let ph = 11",
        "    end",
        "  end",
        "  if k = 4",
        "    let skew = val[near[t]]",
        "    let ph = 14",
        "  end",
        "  if k = 0",
        "    if near[t] < 0",
        "      let lo = low[t]",
        "      let hi = high[t]",
        "    else",
        "      let sx = top[near[t]]",
        f"      let width = {number(NEIGHBOUR_BRACKET)}",
        "      if plus[t] >= 0",
        "        let sx = top[near[t]] + wt[t] * (top[plus[t]] - top[minus[t]])",
        f"        let width = {number(PREDICTED_SHARE)} * abs(sx - top[near[t]])",
        f"        if width < {number(PREDICTED_LEAST)}",
        f"          let width = {number(PREDICTED_LEAST)}",
        "        end",
        f"        if width > {number(NEIGHBOUR_BRACKET)}",
        f"          let width = {number(NEIGHBOUR_BRACKET)}",
        "        end",
        "      end",
        "      let lo = sx - width",
        "      let hi = sx + width",
        "    end",
        "    if fw > 0",
        "      if lo < fw",
        "        let lo = fw",
        "      end",
        "      if hi <= lo",
        f"        let hi = lo + {number(FIRST_BRACKET)}",
        "      end",
        "    end",
        "    let width = hi - lo",
        "    let bd = 0",
        "    let lok = 0",
        "    let side = 0",
        "    let skew = hi",
        "    let ph = 2",
        "  end",
        "end",

        # Failing end: the floor first where the bracket reaches the ramp
        "if ph = 20",
        "  let ph = 3",
        "  let skew = lo",
        "  if lok = 1",
        "    let ph = 21",
        "  else",
        "    if fw > 0 & lo <= fw",
        "      let pfl = 1",
        "      let skew = fw",
        "    end",
        "  end",
        "end",

        # Bisection, with a secant step on the delay where both ends have one
        "if ph = 21",
        "  let ph = 6",
        f"  if hi - lo > {number(RESOLUTION * (1 + 1e-6))}",
        "    let ph = 4",
        "    let skew = (lo + hi) / 2",
        f"    let thr = {number(1 + PUSH_OUT)} * refd",
        "    if refd > 0 & hp > 0 & ld > thr & hp <= thr & abs(side) < 2",
        "      let sx = hi - (hi - lo) * (thr - hp) / (ld - hp)",
        f"      if sx > hi - {number(RESOLUTION)}",
        f"        let sx = hi - {number(RESOLUTION)}",
        "      end",
        f"      if sx < lo + {number(RESOLUTION)}",
        f"        let sx = lo + {number(RESOLUTION)}",
        "      end",
        "      if sx > lo & sx < hi",
        "        let skew = sx",
        "      end",
        "    end",
        "    if abs(side) >= 2",
        "      let side = 0",
        "    end",
        "  end",
        "end",
    ]
    return lines


SIMULATING = (1, 2, 3, 4, 5, 10, 12, 14, 15)


def _step_lines(plan, states, pulse):
    """One simulation at skew in state s, judged into pass and dly."""
    lines = [
        "if " + " | ".join(f"ph = {p}" for p in SIMULATING),
        "  let cur = ph",
        "  let nsim = nsim + 1",
        "  let nstep = nstep + 1",
        f"  if nsim > {TASK_STEPS}",
        *_indent(_fail(f"step count past {TASK_STEPS}"), 4),
        "  end",
    ]
    if pulse:
        lines += ["  if skew < r1 * (1 - 1e-9)",
                  *_indent(_fail("pulse shorter than its ramp"), 4),
                  "  end"]
    lines += ["  let t0 = tz[s]"]
    lines += _indent(_edge_times(plan), 2)
    lines += [
        f"  let tstop = tlast + {number(plan.settle_after)}",
        "  let e1 = tcon - r2 / 2",
        "  let e2 = tcon + r2 / 2",
        "  let f1 = trel - r1 / 2",
        "  let f2 = trel + r1 / 2",
        "  let g1 = ta - r1 / 2",
        "  let g2 = ta + r1 / 2",
        "  let g3 = tb - r1 / 2",
        "  let g4 = tb + r1 / 2",
    ]
    for index, state in enumerate(states):
        lines += [f"  if s = {index}"] + _indent(_alters(plan, state), 2) + ["  end"]
    lines += [
        "  let trun = tstop",
        f"  tran {number(MAX_STEP)} $&trun 0 {number(MAX_STEP)}",
        "  let last = time[length(time) - 1]",
        f"  if last < trun * (1 - {number(PRINTED)})",
        "    echo chelta rerun $&nstep $&last $&trun",
        "    destroy all",
        f"    let trun = tstop + {number(RERUN)}",
        f"    tran {number(MAX_STEP)} $&trun 0 {number(MAX_STEP)}",
        "    let last = time[length(time) - 1]",
        f"    if last < trun * (1 - {number(PRINTED)})",
        *_indent(_fail("run ended short of its stop"), 6),
        "    end",
        "  end",
        # Quiescence where the window of the earliest possible edge opens,
        # copied into scalars because destroy all drops the measures
        f"  let tq = t0 - {number(QUIET_LEAD)}",
        f"  meas tran mqv FIND v({plan.output}) AT=$&tq",
        "  meas tran mqi FIND i(vvpwr) AT=$&tq",
        "  meas tran mqx MAX i(vvpwr) from=$&tq to=$&tstop",
        "  meas tran mqn MIN i(vvpwr) from=$&tq to=$&tstop",
        "  let qv = mqv",
        "  let qi = mqi",
        "  let qx = mqx",
        "  let qn = mqn",
        # The window holds its opening, whose value MAX and MIN can read
        # about 4 parts in 1e5 apart from FIND's
        "  if qi > qx",
        "    let qx = qi",
        "  end",
        "  if qi < qn",
        "    let qn = qi",
        "  end",
    ]
    for index, state in enumerate(states):
        lines += [f"  if s = {index}"] + _indent(_judge(plan, state), 2) + ["  end"]
    lines += [
        "  destroy all",
        "  echo chelta step $&nstep $&t $&cur $&skew $&pass $&dly $&last $&trun "
        "$&s $&qv $&qi $&qx $&qn",
        "end",
    ]
    return lines


def _update_lines(nstates):
    """The phase whose simulation just ran moves its bracket and names the next phase."""
    return [
        "if " + " | ".join(f"ph = {p}" for p in SIMULATING),

        # Reference: doubled until the delay moves under 1 %
        "  if cur = 1",
        "    if pass = 0",
        "      let dly = -1",
        "    end",
        "    let rk = rk + 1",
        "    let found = 0",
        "    if rk > 1 & prevd > 0 & dly > 0",
        f"      if abs(dly - prevd) <= {number(REFERENCE_SETTLED)} * abs(dly)",
        "        let found = 1",
        "      end",
        "    end",
        "    if found = 1",
        "      let refd = dly",
        "      let ph = 8",
        "    else",
        f"      if rk > {REFERENCE_DOUBLINGS}",
        *_indent(_fail("reference delay not settled"), 8),
        "      end",
        "      let prevd = dly",
        "      let skew = 2 * skew",
        "    end",
        "  end",

        # Passing end, widened upwards while it fails
        "  if cur = 2",
        "    if pass = 1",
        "      let hp = dly",
        "      let width = hi - lo",
        "      let bd = 0",
        "      let ph = 20",
        "    else",
        f"      if bd >= {BRACKET_DOUBLINGS}",
        *_indent(_fail("no pass at the widened upper end"), 8),
        "      end",
        "      let bd = bd + 1",
        "      let width = 2 * width",
        "      let lo = hi",
        "      let ld = dly",
        "      let lok = 1",
        "      let hi = hi + width",
        "      let skew = hi",
        "    end",
        "  end",

        # Failing end, widened downwards while it passes
        "  if cur = 3",
        "    if pfl = 1",
        "      let pfl = 0",
        "      let ph = 21",
        "      if pass = 1",
        "        let hi = fw",
        "        let ph = 6",
        "      else",
        "        let lo = fw",
        "        let ld = dly",
        "      end",
        "    else",
        "      if pass = 0",
        "        let ld = dly",
        "        let ph = 21",
        "      else",
        f"        if bd >= {BRACKET_DOUBLINGS}",
        *_indent(_fail("still a pass at the widened lower end"), 10),
        "        end",
        "        let bd = bd + 1",
        "        let width = 2 * width",
        "        let hi = lo",
        "        let hp = dly",
        "        let lo = lo - width",
        "        let ph = 20",
        "      end",
        "    end",
        "  end",

        # Bisection
        "  if cur = 4",
        "    if pass = 1",
        "      let hi = skew",
        "      let hp = dly",
        "      let side = side + 1",
        "      if side < 1",
        "        let side = 1",
        "      end",
        "    else",
        "      let lo = skew",
        "      let ld = dly",
        "      let side = side - 1",
        "      if side > -1",
        "        let side = -1",
        "      end",
        "    end",
        "    let ph = 21",
        "  end",

        # Decision: the upper skew must pass and the lower one fail
        "  if cur = 5",
        "    let dec = 2",
        "    let ph = 11",
        "    if pass = 1",
        "      let dec = 1",
        "      if fw < 0 | low[t] > fw",
        "        let skew = low[t]",
        "        let ph = 12",
        "      end",
        "    end",
        "  end",
        "  if cur = 12",
        "    let dec = 3",
        "    if pass = 0",
        "      let dec = 1",
        "    end",
        "    let ph = 11",
        "  end",
        "  if cur = 15",
        "    let dec = 2",
        "    if pass = 1",
        "      let dec = 4",
        "    end",
        "    let ph = 11",
        "  end",

        # Check: covered where it passes at the search's skew, otherwise
        # searched upwards from that failing skew
        "  if cur = 14",
        "    if pass = 1",
        f"      let dec = {COVERED}",
        "      let val[t] = skew",
        "      let ph = 13",
        "    else",
        "      let lo = skew",
        "      let ld = dly",
        "      let lok = 1",
        f"      let width = {number(OTHER_BRACKET)}",
        "      let hi = lo + width",
        "      let bd = 0",
        "      let side = 0",
        "      let skew = hi",
        "      let ph = 2",
        "    end",
        "  end",

        # Floor task: the ramp's pulse passes in every state, or the slew
        # lies below the corner
        "  if cur = 10",
        "    let ph = 7",
        "    if pass = 0",
        "      let flo = sx",
        "      let fj = 0",
        "      let fn = fn + 1",
        "    else",
        "      let fj = fj + 1",
        f"      if fj >= {nstates}",
        "        let fhi = sx",
        "        let fj = 0",
        "        let fn = fn + 1",
        "      end",
        "    end",
        f"    if fn >= {FLOOR_STEPS}",
        "      let val[t] = fhi",
        "      let ph = 13",
        "    end",
        "  end",
        "end",
    ]


SCALARS = ("t ph s k r1 r2 fw skew pass dly refd rk prevd lo hi ld hp width bd lok pfl "
           "nsim nstep dec flo fhi fn fj sx side thr last tstop trun t0 tfirst tref tw trel "
           "tcon off tlast e1 e2 f1 f2 g1 g2 g3 g4 ta tb mv mv2 cur found tve "
           "tq qv qi qx qn nt").split()


def control_text(plan, states, tasks):
    """The .control block that runs every task in order and prints its result lines."""
    if not tasks:
        raise SearchError("no task to run")
    for number_, task in enumerate(tasks):
        if task.kind not in (SEARCH, DECIDE, FLOOR, KNOWN, CHECK, UPPER):
            raise SearchError(f"unknown task kind {task.kind}")
        if task.kind in (SEARCH, DECIDE, CHECK, UPPER) and not 0 <= task.state < len(states):
            raise SearchError(f"task names state {task.state} of {len(states)}")
        if task.kind == SEARCH and not -1 <= task.other < len(states):
            raise SearchError(f"task names other state {task.other} of {len(states)}")
        if task.kind == KNOWN and not -1 <= task.top < len(states):
            raise SearchError(f"known task names state {task.top} of {len(states)}")
        if task.kind == CHECK and not (0 <= task.near < number_ and
                                       tasks[task.near].kind == SEARCH and
                                       tasks[task.near].other >= 0):
            raise SearchError(f"check {number_} follows no search with another history")
        if task.kind == SEARCH and task.near >= 0 and \
                tasks[task.near].kind not in (SEARCH, KNOWN):
            raise SearchError(f"search {number_} starts from task {task.near}, which is "
                              "neither a search nor a known value")
    pulse = plan.kind == "min_pulse_width"
    lines = [".control", "set noaskquit"]
    lines += [f"let {name} = 0" for name in SCALARS]

    # Tasks and states
    for name, values in (("kind", [t.kind for t in tasks]), ("st", [t.state for t in tasks]),
                         ("rrel", [t.related_ramp for t in tasks]),
                         ("rcon", [t.constrained_ramp for t in tasks]),
                         ("fref", [t.first_reference for t in tasks]),
                         ("low", [t.low for t in tasks]), ("high", [t.high for t in tasks]),
                         ("near", [t.near for t in tasks]), ("plus", [t.plus for t in tasks]),
                         ("minus", [t.minus for t in tasks]),
                         ("wt", [t.weight for t in tasks]),
                         ("val", [t.value if t.kind == KNOWN else 0.0 for t in tasks]),
                         ("top", [t.value if t.kind == KNOWN else 0.0 for t in tasks]),
                         ("big", [(t.top if t.top >= 0 else t.state) if t.kind == KNOWN
                                  else -1 for t in tasks]),
                         ("alt", [t.other if t.other >= 0 else t.state for t in tasks]),
                         ("oth", [-1 for t in tasks]),
                         ("oc", [1 if s.outcome == "switches" else 0 for s in states]),
                         ("tz", [s.start for s in states])):
        lines += _array(name, values)
    count, nstates = len(tasks), len(states)
    resolution = RESOLUTION * (1 + 1e-6)
    lines += [f"while t < {count}"]
    lines += _start_lines(plan, pulse)
    lines += _step_lines(plan, states, pulse)
    lines += _update_lines(nstates)
    lines += [
        "if ph = 6",
        "  let val[t] = hi",
        "  if k = 0",
        "    let top[t] = hi",
        "    let big[t] = s",
        "  end",
        # An element is set through a scalar, because let takes no nested index
        "  if k = 4",
        "    let nt = near[t]",
        "    if hi > top[nt]",
        "      let top[nt] = hi",
        "      let big[nt] = s",
        "    end",
        "  end",
        "  let ph = 13",
        "end",
        "if ph = 11",
        "  let val[t] = 0",
        "  let ph = 13",
        "end",
        "if ph = 13",
        "  let sx = val[t]",
        "  echo chelta point $&t $&k $&sx $&refd $&dec $&nsim",
        "  let t = t + 1",
        "  let ph = 0",
        "end",
        "end",
        "echo chelta done $&nstep",
        "quit",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------
RESULT_LINE = re.compile(r"^chelta (step|rerun|point|done)\b(.*)$")


@dataclass
class Step:
    number: int
    task: int
    phase: int
    skew: float
    passed: bool
    delay: float
    last: float
    stop: float
    state: int = 0
    output: float = 0.0       # V, at the opening of the earliest edge's window
    current: float = 0.0      # A, VPWR current then
    highest: float = 0.0      # A, VPWR current's greatest and least from then to the stop
    lowest: float = 0.0

    @property
    def peak(self):
        """Greatest departure of the supply current from its value at the opening."""
        return max(self.highest - self.current, self.current - self.lowest)


@dataclass
class Result:
    task: int
    kind: int
    value: float
    reference: float
    decision: int
    steps: list = field(default_factory=list)

    @property
    def simulations(self):
        return len(self.steps)


def _fields(kind, text, count, line):
    words = text.split()
    if len(words) != count:
        raise SearchError(f"garbled {kind} line: {line!r}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise SearchError(f"garbled {kind} line: {line!r}") from None
    if not all(math.isfinite(v) for v in values):
        raise SearchError(f"garbled {kind} line: {line!r}")
    return values


def read_results(text, tasks, limit=None):
    """Results of every task from the control block's lines, in order.

    A garbled, missing, repeated or out-of-order line, a run that ended
    short of its stop, or more steps than the limit (TASK_STEPS a task by
    default) stops the job.
    """
    limit = TASK_STEPS * len(tasks) if limit is None else limit
    results, steps, reruns, done = [], [], set(), None
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            if line.strip().startswith("chelta"):
                raise SearchError(f"garbled result line: {line!r}")
            continue
        kind, rest = match.groups()
        if done is not None:
            raise SearchError(f"result line after the last one: {line!r}")
        current = len(results)
        if kind == "step":
            (number, task, phase, skew, passed, delay, last, stop, state, output, supply,
             highest, lowest) = _fields(kind, rest, 13, line)
            expected = len(steps) + sum(len(r.steps) for r in results) + 1
            if number != expected:
                raise SearchError(f"step {number:g} where step {expected} was due: {line!r}")
            if task != current or current >= len(tasks):
                raise SearchError(f"step of task {task:g} while task {current} runs: {line!r}")
            if passed not in (0, 1):
                raise SearchError(f"step outcome {passed:g} is neither 0 nor 1: {line!r}")
            if last < stop * (1 - PRINTED):
                raise SearchError(f"step {number:g} ended at {last:.6g} s, short of its stop "
                                  f"at {stop:.6g} s")
            if expected > limit:
                raise SearchError(f"more than {limit} steps")
            if state != int(state) or state < 0 or not lowest <= supply <= highest:
                raise SearchError(f"step {number:g} has a garbled state or current: {line!r}")
            steps.append(Step(int(number), int(task), int(phase), skew, bool(passed), delay,
                              last, stop, int(state), output, supply, highest, lowest))
        elif kind == "rerun":
            number, _, _ = _fields(kind, rest, 3, line)
            if number in reruns:
                raise SearchError(f"step {number:g} run again twice: {line!r}")
            reruns.add(number)
        elif kind == "point":
            task, kind_number, value, reference, decision, count = _fields(kind, rest, 6, line)
            if task != current or current >= len(tasks):
                raise SearchError(f"result of task {task:g} where task {current} was due: "
                                  f"{line!r}")
            if kind_number != tasks[current].kind:
                raise SearchError(f"task {current} is of kind {tasks[current].kind}, its "
                                  f"line says {kind_number:g}")
            if count != len(steps):
                raise SearchError(f"task {current} counts {count:g} steps, {len(steps)} "
                                  "were printed")
            if decision not in DECIDED:
                raise SearchError(f"task {current} has decision {decision:g}")
            results.append(Result(current, int(kind_number), value, reference, int(decision),
                                  steps))
            steps = []
        else:
            (total,) = _fields(kind, rest, 1, line)
            done = total
    if done is None:
        raise SearchError(f"the control block stopped after {len(results)} of {len(tasks)} "
                          "tasks")
    if len(results) != len(tasks) or steps:
        raise SearchError(f"{len(results)} of {len(tasks)} tasks have a result")
    if done != sum(r.simulations for r in results):
        raise SearchError(f"the control block counts {done:g} steps, "
                          f"{sum(r.simulations for r in results)} were printed")
    return results

