# ----------------------------------------------------------------------
# test_search.py: constraint search control block, result lines and grid rule
# ----------------------------------------------------------------------
import math

import pytest

from chelta import cells, constraints, refinement, search, spice
from chelta.checks import constraints as gate
from chelta.refinement import GridError
from chelta.search import (CHECK, DECIDE, FLOOR, KNOWN, SEARCH, UPPER, Plan, SearchError,
                           State, Task)

VDD    = 1.8
LIMITS = {"percent": 5.0, "second": 2e-12}
RAMP   = 0.5e-12          # s, both edges of the stand-ins
TAU    = 10e-12           # s, the pulse stand-in's output time constant

# ----------------------------------------------------------------------
# Stand-in circuits
# ----------------------------------------------------------------------
# The hold stand-in's switch closes, and moves Q, where D is high while the
# (delayed) clock is still low by more than half the rails' product. With
# both ramps RAMP long, that happens exactly when D's 50 % point leads the
# clock's by (sqrt(2) - 1) RAMP, so the least passing hold is known.
HOLD_TEXT = """* hold stand-in
.options noinit
Vvpwr vpwr 0 1.8
Bctrl ctrl 0 V = v(dd) * (1.8 - v(clkd)) / 1.8
S1 vpwr q ctrl 0 close
Cq q 0 1f
Rq q 0 1e9
.model close sw vt=0.9 vh=0 ron=1 roff=1e12
Vd d 0 PWL(0 0 1e-9 0)
Vclk clk 0 PWL(0 0 1e-9 0)
{lines}
"""

# The pulse stand-in's switch charges Q towards the supply while the clock
# is high, and Q keeps its charge after, so a high pulse passes where it is
# at least TAU ln 10 long: Q then ends within 10 % of the supply.
PULSE_TEXT = """* pulse stand-in
.options noinit
Vvpwr vpwr 0 1.8
S1 vpwr q clk 0 close
Rq q qc 10e3
Cq qc 0 1f
Rs q 0 1e9
.model close sw vt=0.9 vh=0 ron=1 roff=1e15
Vclk clk 0 PWL(0 0 1e-9 0)
"""


# The delay is a matched lossless line. ngspice's T element reads past the
# end of an array on the second transient of a control block (valgrind), and
# the stand-in decks crashed at random, so the line is an LTRA with R and G
# zero, whose delay is len sqrt(L C) and whose impedance is sqrt(L / C).
def hold_circuit(delay):
    """The hold stand-in with its clock delayed by delay, or its data where delay < 0."""
    line = ("O1 {0} 0 {1} 0 lline\nRt {1} 0 50\n"
            ".model lline ltra len=1 r=0 g=0 l={2:.6g} c={3:.6g}")
    length = abs(delay)
    if delay >= 0:
        lines = line.format("clk", "clkd", 50 * length, length / 50) + "\nVdd dd d 0"
    else:
        lines = line.format("d", "dd", 50 * length, length / 50) + "\nVcd clkd clk 0"
    return HOLD_TEXT.format(lines=lines), delay - (math.sqrt(2) - 1) * RAMP


HOLD_PLAN = Plan(kind="hold", sign=-1, launch_constrained=False, launch_first=True, vdd=VDD,
                 output="q", settle_after=0.2e-9, ramp_per_slew=1.0)
HOLD_STATE = State("holds", 0, 0.3e-9, [("vd", [(0.0, 0.0)], ("constrained", 0.0, VDD)),
                                        ("vclk", [(0.0, 0.0)], ("related", 0.0, VDD))])
PULSE_PLAN = Plan(kind="min_pulse_width", sign=1, launch_constrained=False, launch_first=True,
                  vdd=VDD, output="qc", settle_after=0.2e-9, ramp_per_slew=1 / 0.6)
PULSE_STATE = State("switches", 0, 0.3e-9, [("vclk", [(0.0, 0.0)], (0.0, VDD))])
PULSE_ANSWER = TAU * math.log(10)


def run(tmp_path, circuit, plan, states, tasks, patch=None):
    control = search.control_text(plan, states, tasks)
    if patch:
        control = control.replace(*patch)
    (tmp_path / "deck.sp").write_text(circuit + control + ".end\n")
    return search.read_results(spice.run(tmp_path), tasks)


def hold_search(tmp_path, delay, low=-1e-9, high=1e-9, known=()):
    circuit, answer = hold_circuit(delay)
    tasks = [Task(KNOWN, 0, value=v) for v in known]
    tasks.append(Task(SEARCH, 0, RAMP, RAMP, low=low, high=high))
    return run(tmp_path, circuit, HOLD_PLAN, [HOLD_STATE], tasks)[-1], answer


def pulse_task(kind=SEARCH, ramp=RAMP, **fields):
    return Task(kind, 0, ramp, ramp, first_reference=30e-12, **fields)


# ----------------------------------------------------------------------
# Bracket and bisection
# ----------------------------------------------------------------------
@pytest.mark.ngspice
@pytest.mark.parametrize("delay", [-1.3e-9, -1e-9, 0.37e-9, 1e-9, 2.9e-9])
def test_answer_inside_at_and_beyond_each_end(tmp_path, delay):
    result, answer = hold_search(tmp_path, delay)
    assert answer - 0.05e-12 <= result.value <= answer + search.RESOLUTION + 0.05e-12
    assert result.decision == 0 and result.simulations == len(result.steps)


@pytest.mark.ngspice
@pytest.mark.parametrize("delay, fails", [(30.9e-9, False), (31.1e-9, True)])
def test_passing_end_widens_four_times_at_most(tmp_path, delay, fails):
    if fails:
        with pytest.raises(spice.SpiceError, match="no pass at the widened upper end"):
            hold_search(tmp_path, delay, 0.0, 1e-9)
    else:
        result, answer = hold_search(tmp_path, delay, 0.0, 1e-9)
        assert result.value == pytest.approx(answer, abs=0.2e-12)


@pytest.mark.ngspice
@pytest.mark.parametrize("delay, fails", [(-30.9e-9, False), (-31.1e-9, True)])
def test_failing_end_widens_four_times_at_most(tmp_path, delay, fails):
    if fails:
        with pytest.raises(spice.SpiceError, match="still a pass at the widened lower end"):
            hold_search(tmp_path, delay, -1e-9, 0.0)
    else:
        result, answer = hold_search(tmp_path, delay, -1e-9, 0.0)
        assert result.value == pytest.approx(answer, abs=0.2e-12)


@pytest.mark.ngspice
def test_prediction_that_misses_widens_and_ends_on_a_pass(tmp_path):
    # The line 100 ps, 90 ps predicts 110 ps within 5 ps, where the answer lies near 2 ps
    circuit, answer = hold_circuit(2e-12)
    tasks = [Task(KNOWN, 0, value=100e-12), Task(KNOWN, 0, value=90e-12),
             Task(SEARCH, 0, RAMP, RAMP, near=0, plus=0, minus=1, weight=1.0)]
    result = run(tmp_path, circuit, HOLD_PLAN, [HOLD_STATE], tasks)[-1]
    assert result.value == pytest.approx(answer, abs=0.2e-12)
    assert result.steps[0].skew == pytest.approx(115e-12, rel=1e-5)
    assert [s.passed for s in result.steps[:4]] == [True] * 4
    (last,) = [s for s in result.steps if s.skew == pytest.approx(result.value, abs=1e-16)]
    assert last.passed


# ----------------------------------------------------------------------
# Pulse width and its ramp
# ----------------------------------------------------------------------
@pytest.mark.ngspice
def test_pulse_longer_than_its_ramp_is_searched(tmp_path):
    (result,) = run(tmp_path, PULSE_TEXT, PULSE_PLAN, [PULSE_STATE],
                    [pulse_task(low=0.0, high=100e-12)])
    assert result.value == pytest.approx(PULSE_ANSWER, abs=0.3e-12)
    assert result.reference == pytest.approx(TAU * math.log(2), rel=0.02)


@pytest.mark.ngspice
def test_pulse_whose_ramp_passes_is_its_ramp(tmp_path):
    ramp = 30e-12
    (result,) = run(tmp_path, PULSE_TEXT, PULSE_PLAN, [PULSE_STATE],
                    [pulse_task(ramp=ramp, low=0.0, high=100e-12)])
    assert result.value == ramp
    assert min(step.skew for step in result.steps) >= ramp * (1 - search.PRINTED)


@pytest.mark.ngspice
def test_pulse_shorter_than_its_ramp_fails_in_the_control_block(tmp_path):
    with pytest.raises(spice.SpiceError, match="pulse shorter than its ramp"):
        run(tmp_path, PULSE_TEXT, PULSE_PLAN, [PULSE_STATE],
            [pulse_task(FLOOR, low=5e-12, high=50e-12)],
            patch=("    let skew = r1\n", "    let skew = 0.9 * r1\n"))


@pytest.mark.ngspice
def test_floor_task_finds_the_slew_where_the_ramp_passes(tmp_path):
    (result,) = run(tmp_path, PULSE_TEXT, PULSE_PLAN, [PULSE_STATE],
                    [pulse_task(FLOOR, low=5e-12, high=50e-12)])
    corner = PULSE_ANSWER / (1 / 0.6)
    assert result.value == pytest.approx(corner, abs=0.3e-12 * 0.6 + 45e-12 / 2 ** 12)


# ----------------------------------------------------------------------
# Reference delay
# ----------------------------------------------------------------------
@pytest.mark.ngspice
def test_reference_that_never_switches_fails(tmp_path):
    # A pulse stand-in whose switch never closes
    circuit = PULSE_TEXT.replace("vt=0.9", "vt=5")
    with pytest.raises(spice.SpiceError, match="reference delay not settled"):
        run(tmp_path, circuit, PULSE_PLAN, [PULSE_STATE], [pulse_task(low=0.0, high=1e-10)])
    steps = (tmp_path / "ngspice.log").read_text().count("chelta step")
    assert steps == 1 + search.REFERENCE_DOUBLINGS


# The setup stand-in's Q charges while the clock is high at a rate set by
# m, D filtered through SETUP_TAU, so a late D pushes Q out. Q crosses 50 %
# once the integral of the clock times m reaches SETUP_T (both taken as
# shares of the supply), so the least setup whose delay stays within 10 %
# of the reference follows from SETUP_TAU exp(-s / SETUP_TAU)
# (1 - exp(-1.1 SETUP_T / SETUP_TAU)) = 0.1 SETUP_T.
SETUP_TAU = 20e-12
SETUP_T   = 1.8 * math.log(2) / 1e10
SETUP_TEXT = """* setup stand-in
.options noinit reltol=1e-4 method=gear
Vvpwr vpwr 0 1.8
Rm d m 1k
Cm m 0 20f
Bq vpwr q I = 1e-4 * (v(clk) / 1.8) * (v(m) / 1.8) * (1.8 - v(q)) / 1.8
Cq q 0 10f
Rq q 0 1e12
Vd d 0 PWL(0 0 1e-9 0)
Vclk clk 0 PWL(0 0 1e-9 0)
"""
SETUP_PLAN = Plan(kind="setup", sign=1, launch_constrained=False, launch_first=False, vdd=VDD,
                  output="q", settle_after=1.5e-9, ramp_per_slew=1.0)
SETUP_STATE = State("switches", 0, 0.3e-9, [("vd", [(0.0, 0.0)], ("constrained", 0.0, VDD)),
                                            ("vclk", [(0.0, 0.0)], ("related", 0.0, VDD))])


def least_setup(push_out):
    late = (1 + push_out) * SETUP_T
    share = push_out * SETUP_T / (SETUP_TAU * (1 - math.exp(-late / SETUP_TAU)))
    return -SETUP_TAU * math.log(share)


@pytest.mark.ngspice
def test_push_out_just_past_ten_percent(tmp_path):
    task = Task(SEARCH, 0, RAMP, RAMP, first_reference=100e-12, low=0.0, high=40e-12)
    (result,) = run(tmp_path, SETUP_TEXT, SETUP_PLAN, [SETUP_STATE], [task])
    assert result.reference == pytest.approx(SETUP_T, rel=2e-3)
    # 9.4 ps at 10 %, against -4.4 ps at 20 % and 23.3 ps at 5 %
    # The specification's 10 %, not the product's constant, so a wrong constant fails
    assert result.value == pytest.approx(least_setup(0.10), abs=0.3e-12)
    passed = [s for s in result.steps if s.phase == 4 and s.passed]
    failed = [s for s in result.steps if s.phase == 4 and not s.passed]
    assert all(s.delay <= 1.1 * result.reference for s in passed)
    assert all(s.delay > 1.1 * result.reference for s in failed if s.delay > 0)


# ----------------------------------------------------------------------
# Midpoint decision
# ----------------------------------------------------------------------
@pytest.mark.ngspice
def test_decision_just_inside_and_just_outside_each_skew(tmp_path):
    circuit, answer = hold_circuit(20e-12)
    windows = {"within": (answer - 0.3e-12, answer + 0.3e-12),
               "above": (answer - 1e-12, answer - 0.3e-12),
               "below": (answer + 0.3e-12, answer + 1e-12)}
    tasks = [Task(DECIDE, 0, RAMP, RAMP, low=low, high=high) for low, high in windows.values()]
    results = run(tmp_path, circuit, HOLD_PLAN, [HOLD_STATE], tasks)
    assert [search.DECIDED[r.decision] for r in results] == list(windows)
    assert [r.simulations for r in results] == [2, 1, 2]


@pytest.mark.ngspice
def test_pulse_decision_with_its_lower_skew_on_the_ramp(tmp_path):
    # Upper skew alone: passing, and below the ramp, which needs no run
    ramp = 30e-12
    tasks = [pulse_task(DECIDE, ramp=ramp, low=25e-12, high=31e-12),
             pulse_task(DECIDE, ramp=ramp, low=20e-12, high=29e-12)]
    results = run(tmp_path, PULSE_TEXT, PULSE_PLAN, [PULSE_STATE], tasks)
    assert [search.DECIDED[r.decision] for r in results] == ["within", "above"]
    assert [s.phase for s in results[0].steps].count(12) == 0


@pytest.mark.parametrize("outcomes, verdict", [
    (["within", "above"], "above"), (["above", "within"], "above"),
    (["below", "within"], "within"), (["within", "below"], "within"),
    (["below", "below"], "below"), (["within"], "within")])
def test_states_combine_for_the_largest_value_in_either_order(outcomes, verdict):
    assert constraints.combined(outcomes) == verdict


@pytest.mark.parametrize("outcomes", [[], ["searched"], ["inside"]])
def test_states_without_a_decision_fail(outcomes):
    with pytest.raises(constraints.StimulusError):
        constraints.combined(outcomes)


@pytest.mark.parametrize("linear", [100e-12, -100e-12, 10e-12, 0.0, 1e-9])
def test_window_ends_just_inside_half_the_bound(linear):
    low, high = refinement.window(linear, LIMITS)
    def within(value):
        return abs(value - linear) <= 0.5 * max(0.05 * abs(value), 2e-12)
    for end in (low, high):
        assert within(end)
    assert not within(low - 1e-17) and not within(high + 1e-17)
    assert low < linear < high


def test_window_of_a_garbled_value_fails():
    with pytest.raises(GridError):
        refinement.window(float("nan"), LIMITS)


# ----------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------
STEP  = "chelta step {n} {t} 2 1e-10 {p} -1 3e-09 3e-09 0 1e-06 -2e-09 1e-06 -1e-04"
POINT = "chelta point {t} 0 1e-10 0 0 {n}"
TASKS = [Task(SEARCH, 0), Task(SEARCH, 0)]


def lines(*rows, done=True):
    text = list(rows)
    if done:
        text.append(f"chelta done {sum(1 for r in rows if 'step' in r)}")
    return "\n".join(text)


def good():
    return [STEP.format(n=1, t=0, p=1), POINT.format(t=0, n=1),
            STEP.format(n=2, t=1, p=0), STEP.format(n=3, t=1, p=1), POINT.format(t=1, n=2)]


def test_reader_takes_each_task_in_order():
    results = search.read_results(lines(*good()), TASKS)
    assert [r.simulations for r in results] == [1, 2]
    assert [s.passed for s in results[1].steps] == [False, True]


@pytest.mark.parametrize("broken, message", [
    (lambda rows: rows[:1] + ["chelta step 2 0 2 1e-10 one -1 3e-09 3e-09 0 0 0 0 0"] + rows[1:],
     "garbled"),
    (lambda rows: [rows[0].rsplit(" ", 1)[0]] + rows[1:], "garbled"),
    (lambda rows: [rows[0].replace(" 0 1e-06 -2e-09", " 0.5 1e-06 -2e-09")] + rows[1:],
     "garbled state"),
    (lambda rows: [rows[0].replace("-2e-09 1e-06 -1e-04", "2e-06 1e-06 -1e-04")] + rows[1:],
     "garbled state"),
    (lambda rows: rows[:1] + ["chelta point 0 0 1e-10"] + rows[1:], "garbled"),
    (lambda rows: rows[:1] + ["chelta stpe 2 0"] + rows[1:], "garbled"),
    (lambda rows: rows[:4], "1 of 2 tasks"),
    (lambda rows: rows[:2] + [POINT.format(t=0, n=0)] + rows[2:], "task 1 was due"),
    (lambda rows: rows[:2] + rows[3:], "step 3 where step 2"),
    (lambda rows: rows[:1] + [POINT.format(t=0, n=2)] + rows[2:], "counts 2 steps"),
    (lambda rows: [rows[0].replace("3e-09 3e-09", "1.55e-09 3e-09", 1)] + rows[1:], "short"),
])
def test_reader_refuses_a_garbled_missing_repeated_or_short_line(broken, message):
    with pytest.raises(SearchError, match=message):
        search.read_results(lines(*broken(good())), TASKS)


def test_reader_refuses_a_missing_last_line():
    with pytest.raises(SearchError, match="stopped after 2 of 2"):
        search.read_results(lines(*good(), done=False), TASKS)


def test_reader_step_count_one_past_its_limit():
    assert search.read_results(lines(*good()), TASKS, limit=3)
    with pytest.raises(SearchError, match="more than 2 steps"):
        search.read_results(lines(*good()), TASKS, limit=2)


@pytest.mark.ngspice
def test_error_and_failed_measure_lines_fail_the_run(tmp_path):
    deck = "* fault line\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho {}\n.endc\n.end\n"
    (tmp_path / "deck.sp").write_text(deck.format("chelta done 0"))
    spice.run(tmp_path)
    for line in ("Error: chelta run ended short of its stop in task 3",
                 " meas tran tcr when v(q)=0.9 rise=1 failed!",
                 "Warning : voltage source vclk has non-increasing PWL time points.",
                 "doAnalyses: TRAN:  Timestep too small; time = 1.55e-09"):
        (tmp_path / "deck.sp").write_text(deck.format(line))
        with pytest.raises(spice.SpiceError):
            spice.run(tmp_path)


# ----------------------------------------------------------------------
# Neighbours of a predicted bracket
# ----------------------------------------------------------------------
def test_neighbours_on_a_line_give_the_logarithmic_weight():
    places = [(1e-9, 1e-10), (1e-9, 1e-11), (2e-9, 3e-9)]
    found = constraints.neighbour_lines((1e-9, 1e-9), places, pulse=False)
    assert found["line"] == ((1e-9, 1e-10), (1e-9, 1e-11))
    assert found["weight"] == pytest.approx(1.0)
    # In either order, and interpolated between two neighbours
    found = constraints.neighbour_lines((1e-9, 1e-10), [(1e-9, 1e-9), (1e-9, 1e-11)], False)
    assert found["weight"] == pytest.approx(-0.5)


def test_neighbours_close_a_corner_or_fall_back_to_the_nearest():
    places = [(1e-9, 1e-10), (2e-9, 1e-9), (2e-9, 1e-10)]
    found = constraints.neighbour_lines((1e-9, 1e-9), places, pulse=False)
    assert found["corner"] == ((1e-9, 1e-10), (2e-9, 1e-9), (2e-9, 1e-10))
    found = constraints.neighbour_lines((1e-9, 1e-9), places[:2], pulse=False)
    assert found["nearest"] in places[:2] and found["line"] is None
    found = constraints.neighbour_lines((1e-9, 1e-9), [(3e-9, 3e-10)], pulse=False)
    assert found["nearest"] == (3e-9, 3e-10)
    assert constraints.neighbour_lines((1e-9, 1e-9), [], False)["nearest"] is None


# ----------------------------------------------------------------------
# Stimulus and start states
# ----------------------------------------------------------------------
def flop_constraint(kind):
    flop = cells.find(cells.load(), "dfxtp_1")
    return flop, next(c for c in flop["constraint"] if c["timing_type"] == kind)


def test_pulse_shorter_than_its_ramp_is_refused():
    flop, pulse = flop_constraint("min_pulse_width")
    starts = constraints.edge_setup(flop, pulse, "rise")
    assert [state["Q"] for state, _ in starts] == [0, 1]
    state = starts[0][0]
    ramp = 0.8333e-9
    stim = constraints.stimulus(flop, pulse, "rise", state, ramp, ramp, ramp, 1.8)
    assert [e[2] for e in stim.edges][1] - stim.edges[0][2] == pytest.approx(ramp)
    with pytest.raises(constraints.StimulusError, match="shorter than its ramp"):
        constraints.stimulus(flop, pulse, "rise", state, 0.99 * ramp, ramp, ramp, 1.8)


def test_setup_and_hold_place_the_data_edge_on_each_side():
    flop, setup = flop_constraint("setup_rising")
    ((state, _),) = constraints.edge_setup(flop, setup, "rise")
    stim = constraints.stimulus(flop, setup, "rise", state, 80e-12, 20e-12, 30e-12, 1.8)
    assert stim.reference == next(t for pin, _, t in stim.edges if pin == "CLK")
    times = {pin: t for pin, _, t in stim.edges}
    assert times["CLK"] - times["D"] == pytest.approx(80e-12)
    flop, hold = flop_constraint("hold_rising")
    stim = constraints.stimulus(flop, hold, "rise", state, 80e-12, 20e-12, 30e-12, 1.8)
    times = {pin: t for pin, _, t in stim.edges}
    assert times["D"] - times["CLK"] == pytest.approx(80e-12)


@pytest.mark.parametrize("entry", [{"state": "!CLK&!D&!Q", "outcome": "moves"},
                                   {"state": "!CLK&!D", "outcome": "switches"},
                                   {"state": "!CLK&D&!Q", "outcome": "switches"},
                                   {"state": "CLK&!D&!Q", "outcome": "switches"},
                                   {"state": "!CLK&!D&!Q&!Q", "outcome": "switches"}])
def test_garbled_or_unreachable_edge_entry_fails(entry):
    flop, setup = flop_constraint("setup_rising")
    with pytest.raises(constraints.StimulusError):
        constraints.edge_setup(flop, dict(setup, rise=entry), "rise")



def test_bound_just_past_five_percent_and_two_picoseconds():
    assert gate.judge(1e-9, 1e-9, "rise", 104.9e-12, 100e-12, LIMITS).passed
    assert not gate.judge(1e-9, 1e-9, "rise", 105.1e-12, 100e-12, LIMITS).passed
    assert gate.judge(1e-9, 1e-9, "rise", 11.99e-12, 10e-12, LIMITS).passed
    assert not gate.judge(1e-9, 1e-9, "rise", 7.99e-12, 10e-12, LIMITS).passed



def test_worst_of_the_gate_in_both_orders():
    small = gate.judge(1e-9, 1e-9, "rise", 101e-12, 100e-12, LIMITS)
    large = gate.judge(2e-9, 1e-9, "rise", 104e-12, 100e-12, LIMITS)
    for order in ([small, large], [large, small]):
        assert gate.constraint_outcome("item", order, {})[1].endswith("2 ns, 1 ns, rise")


def test_pulse_without_its_launching_edge_fails():
    flop, pulse = flop_constraint("min_pulse_width")
    entry = {k: v for k, v in pulse["rise"].items() if k != "launch"}
    with pytest.raises(constraints.StimulusError, match="launching"):
        constraints.edge_setup(flop, dict(pulse, rise=entry), "rise")


def test_largest_state_in_either_order():
    low = {"state": "a", "value": 150e-12, "reference_delay": 1.0, "steps": 1}
    high = {"state": "b", "value": 190e-12, "reference_delay": 1.0, "steps": 1}
    assert constraints.largest_value([low, high]) is high
    assert constraints.largest_value([high, low]) is high
    with pytest.raises(constraints.StimulusError):
        constraints.largest_value([])



def test_hold_names_both_output_directions_with_their_outcomes():
    flop, hold = flop_constraint("hold_rising")
    starts = constraints.edge_setup(flop, hold, "rise")
    assert [(state["Q"], outcome) for state, outcome in starts] == [(0, "holds"), (1, "switches")]
    with pytest.raises(constraints.StimulusError, match="each state"):
        constraints.edge_setup(flop, dict(hold, rise=dict(hold["rise"], outcome=["holds"])),
                               "rise")



def test_interval_depth_counts_halvings():
    axis = [0.01e-9, 0.07125e-9, 0.1325e-9, 0.255e-9, 0.5e-9, 1.5e-9]
    assert refinement.interval_depth(KIT[0], KIT[0], 0.01e-9, 0.5e-9) == 0
    assert refinement.interval_depth(KIT[0], axis, 0.255e-9, 0.5e-9) == 1
    assert refinement.interval_depth(KIT[0], axis, 0.01e-9, 0.07125e-9) == 3
    with pytest.raises(GridError, match="outside"):
        refinement.interval_depth(KIT[0], KIT[0] + [2.0e-9], 1.5e-9, 2.0e-9)
    with pytest.raises(GridError, match="not an interval"):
        refinement.interval_depth(KIT[0], axis, 0.01e-9, 0.1325e-9)


def test_split_at_a_pulse_corner_is_no_halving():
    # dfxtp_1 CLK fall: the corner joined at 0.1837 ns, then one midpoint below it
    corner = 0.1837e-9
    middle = 0.5 * (0.01e-9 + corner)
    axis = [0.01e-9, middle, corner, 0.5e-9, 1.5e-9]
    femto = lambda value: round(value * 1e15)
    depths = {(femto(low), femto(high)): depth
              for low, high, depth in refinement.interval_depths(KIT[0], axis)}
    assert depths[femto(0.01e-9), femto(middle)] == 1
    assert depths[femto(middle), femto(corner)] == 1
    assert depths[femto(corner), femto(0.5e-9)] == 0
    assert depths[femto(0.5e-9), femto(1.5e-9)] == 0

    # Both sides of the corner are still probed, so the rule may halve each three times
    middles = refinement.midpoint_pairs(axis, None, KIT[0], None)
    assert (0.5 * (corner + 0.5e-9),) * 2 in middles
    assert (0.5 * (middle + corner),) * 2 in middles


def test_two_slews_joined_off_their_midpoints_are_refused():
    with pytest.raises(GridError, match="neither midpoints"):
        refinement.interval_depths(KIT[0], [0.01e-9, 0.1e-9, 0.2e-9, 0.5e-9, 1.5e-9])



def test_gate_adds_a_point_in_each_interval_halved_three_times():
    related = [0.01e-9, 0.07125e-9, 0.1325e-9, 0.255e-9, 0.5e-9, 1.5e-9]
    pulse = gate.halved_pairs((related, None), (KIT[0], None))
    assert len(pulse) == 1 and 0.07125e-9 < pulse[0][0] < 0.1325e-9
    assert pulse[0][0] == pulse[0][1]
    pairs = gate.halved_pairs((related, KIT[1]), KIT)
    assert len(pairs) == 1 and pairs[0][1] == gate.unseen_values(KIT[1])[1]
    # Halved twice only, or already in the fixed list: no point added
    assert gate.halved_pairs(([0.01e-9, 0.1325e-9, 0.255e-9, 0.5e-9, 1.5e-9], None),
                             (KIT[0], None)) == []




# ----------------------------------------------------------------------
# Refinement loop
# ----------------------------------------------------------------------
KIT = ([0.01e-9, 0.5e-9, 1.5e-9], [0.01e-9, 0.5e-9, 1.5e-9])


class Surface:
    """Stands in for a constraint table: values from a function, decisions from its windows."""

    def __init__(self, value, ramp=None):
        self.value, self.floor = value, ramp
        self.searched, self.decided = [], []

    def ramp(self, slew):
        return self.floor(slew)

    def search(self, pairs, name):
        self.searched += [p for p in pairs if p not in self.searched]

    def entry(self, pair):
        if pair not in self.searched:
            raise AssertionError(f"{pair} read before it was searched")
        return {"related_slew": pair[0], "constrained_slew": pair[1],
                "value": self.value(*pair), "simulations": 1}

    def decide(self, middles, name):
        found = []
        for middle in middles:
            value = self.value(middle["related_slew"], middle["constrained_slew"])
            decision = "above" if value > middle["high"] else \
                "below" if value <= middle["low"] else "within"
            found.append(dict(middle, decision=decision, simulations=2,
                              fresh=middle not in self.decided))
        self.decided += [m for m in middles if m not in self.decided]
        return found

    def corners(self, intervals, name):
        found = []
        for low, high in intervals:
            for _ in range(search.FLOOR_STEPS):
                middle = 0.5 * (low + high)
                if self.value(middle, middle) <= self.floor(middle):
                    high = middle
                else:
                    low = middle
            found.append(high)
        return found, len(intervals) * search.FLOOR_STEPS


def bent(bend):
    """Bent along the related axis in its first interval."""
    def value(related, constrained):
        x = min(related, 0.5e-9) / 0.5e-9
        return 50e-12 + 20e-12 * constrained / 1.5e-9 + bend * x * (1 - x)
    return value


def test_flat_surface_adds_no_point():
    refined = constraints.refine(Surface(bent(0.0)), KIT, KIT, LIMITS)
    assert refined["rounds"] == 1 and refined["added"] == {"related": [], "constrained": []}
    assert len(refined["grid"]) == 9 and len(refined["middles"]) == 12
    assert {m["decision"] for m in refined["middles"]} == {"within"}


def test_bent_surface_joins_until_three_halvings():
    table = Surface(bent(400e-12))
    refined = constraints.refine(table, KIT, KIT, LIMITS)
    added = refined["added"]["related"]
    assert added[0] == pytest.approx(0.07125e-9) and max(added) < 0.5e-9
    assert refined["added"]["constrained"] == []
    assert {h["axis"] for h in refined["halved"]} == {"related"}
    assert len(refined["grid"]) == len(refined["axes"]["related"]) * 3
    closed = {(h["low"], h["high"]) for h in refined["halved"]}
    for middle in refined["middles"]:
        assert middle["decision"] == "within" or middle["axis"] == "related"


def test_slight_bend_joins_once():
    # 4 ps at the midpoint against a half bound near 1.6 ps, 1 ps a halving later
    refined = constraints.refine(Surface(bent(16e-12)), KIT, KIT, LIMITS)
    assert refined["added"]["related"] == [pytest.approx(0.255e-9)]
    assert refined["rounds"] == 2 and refined["halved"] == []
    assert [j["decision"] for j in refined["joins"]] == ["above"] * 3


def test_midpoint_below_its_window_joins_too():
    refined = constraints.refine(Surface(bent(-16e-12)), KIT, KIT, LIMITS)
    assert refined["added"]["related"] == [pytest.approx(0.255e-9)]
    assert {j["decision"] for j in refined["joins"]} == {"below"}


def test_pulse_refines_its_one_axis():
    table = Surface(lambda r, c: max(r / 0.6, 3e-10 - 0.4 * r), ramp=lambda s: s / 0.6)
    refined = constraints.refine(table, (KIT[0], None), (KIT[0], None), LIMITS)
    assert refined["axes"]["constrained"] is None and refined["added"]["related"]
    assert len(refined["grid"]) == len(refined["axes"]["related"])


def test_pulse_joins_the_slew_where_it_meets_its_ramp():
    # Width 170 ps until the ramp (slew / 0.6) passes it at 102 ps of slew
    table = Surface(lambda r, c: max(r / 0.6, 170e-12), ramp=lambda s: s / 0.6)
    refined = constraints.refine(table, (KIT[0], None), (KIT[0], None), LIMITS)
    (corner,) = refined["corners"]
    assert 102e-12 <= corner <= 102e-12 + 0.49e-9 / 2 ** search.FLOOR_STEPS
    assert corner in refined["axes"]["related"] and refined["joins"] == []


def test_pulse_without_a_bend_joins_no_corner():
    table = Surface(lambda r, c: r / 0.6, ramp=lambda s: s / 0.6)
    refined = constraints.refine(table, (KIT[0], None), (KIT[0], None), LIMITS)
    assert refined["corners"] == [] and refined["axes"]["related"] == KIT[0]


def test_linear_value_of_a_midpoint_without_corners_fails():
    points = [{"related_slew": 1e-9, "constrained_slew": 1e-9, "value": 0.0},
              {"related_slew": 3e-9, "constrained_slew": 1e-9, "value": 20e-12}]
    assert refinement.linear_values(points, [(2e-9, 1e-9)]) == [(pytest.approx(10e-12), "related")]
    with pytest.raises(GridError, match="no grid values"):
        refinement.linear_values(points, [(1e-9, 2e-9)])


def test_midpoint_whose_corners_stay_is_not_run_again():
    table = object.__new__(constraints.Table)
    table.starts, table.decisions = [constraints.Start({}, "holds", "first")], {}
    table.groups, table.found, table.pulse = [[0]], {}, False
    table.other_runs = table.other_simulations = 0
    table.ramps = lambda related, constrained: (1e-10, 1e-10)
    runs = []

    def run(tasks, name):
        runs.append(len(tasks))
        return [search.Result(k, DECIDE, 0.0, 0.0, 1, [None, None]) for k in range(len(tasks))]
    table.run = run
    middle = {"related_slew": 1e-10, "constrained_slew": 2e-10, "low": 1e-11, "high": 2e-11}
    first = table.decide([middle], "decide_1")
    second = table.decide([middle, dict(middle, low=1.1e-11)], "decide_2")
    assert runs == [1, 1]
    assert [m["fresh"] for m in first] == [True] and [m["fresh"] for m in second] == [False, True]
    assert first[0]["simulations"] == 2 and first[0]["decision"] == "within"


# ----------------------------------------------------------------------
# Refining a recorded grid again
# ----------------------------------------------------------------------
def test_recorded_grid_refined_again_adds_nothing():
    first = constraints.refine(Surface(bent(400e-12)), KIT, KIT, LIMITS)
    axes = (first["axes"]["related"], first["axes"]["constrained"])
    again = constraints.refine(Surface(bent(400e-12)), axes, KIT, LIMITS)
    assert again["new"] == {"related": [], "constrained": []} and again["rounds"] == 1
    assert again["added"] == first["added"]


def test_recorded_slew_stays_where_its_midpoint_is_now_within():
    # The flat surface would not join 0.255 ns, but the rule only adds
    axes = (sorted(KIT[0] + [0.255e-9]), KIT[1])
    refined = constraints.refine(Surface(bent(0.0)), axes, KIT, LIMITS)
    assert refined["added"]["related"] == [pytest.approx(0.255e-9)]
    assert refined["new"] == {"related": [], "constrained": []}


def test_pulse_with_a_recorded_corner_searches_no_other():
    table = Surface(lambda r, c: max(r / 0.6, 170e-12), ramp=lambda s: s / 0.6)
    first = constraints.refine(table, (KIT[0], None), (KIT[0], None), LIMITS)
    again = constraints.refine(table, (first["axes"]["related"], None), (KIT[0], None), LIMITS)
    assert again["corners"] == [] and again["corner_simulations"] == 0
    assert again["axes"]["related"] == first["axes"]["related"]


def test_corner_slews_against_the_kit_index():
    kit = [0.01e-9, 0.5e-9, 1.5e-9]
    assert refinement.corner_slews(kit, kit) == []
    assert refinement.corner_slews(kit, kit + [0.102e-9]) == [0.102e-9]
    assert refinement.corner_slews(kit, kit + [0.255e-9]) == []
    with pytest.raises(GridError):
        refinement.corner_slews(kit, [0.01e-9, 1.5e-9])


# ----------------------------------------------------------------------
# Quiescence of a search step
# ----------------------------------------------------------------------
def quiet_table():
    table = object.__new__(constraints.Table)
    table.states = [State("holds", 0, 5e-9, []), State("switches", 1, 5e-9, [])]
    table.starts = [constraints.Start({"D": 0}, "holds", "first"),
                    constraints.Start({"D": 1}, "switches", "reopened")]
    table.constraint = {"output": "Q"}
    table.context = type("Context", (), {"vdd": VDD})()
    return table


def quiet_step(state=0, output=0.0, supply=-2e-9, highest=1e-6, lowest=-1e-4):
    return search.Step(1, 0, 2, 1e-10, True, -1, 3e-9, 3e-9, state, output, supply, highest,
                       lowest)


LIMIT_V = 1e-3 * VDD


@pytest.mark.parametrize("state, rail", [(0, 0.0), (1, VDD)])
def test_step_output_just_inside_and_just_outside_its_rail(state, rail):
    table = quiet_table()
    near = rail + (0.99 if rail == 0 else -0.99) * LIMIT_V
    far = rail + (1.01 if rail == 0 else -1.01) * LIMIT_V
    table.check_quiescence(search.Result(0, SEARCH, 0, 0, 0, [quiet_step(state, near)]))
    with pytest.raises(constraints.StimulusError, match="mV off"):
        table.check_quiescence(search.Result(0, SEARCH, 0, 0, 0, [quiet_step(state, far)]))


@pytest.mark.parametrize("supply", [-1.0, 1.0])
def test_step_supply_just_under_and_just_over_its_threshold(supply):
    # Peak 100 uA below the opening's current gives a 50 nA threshold
    table = quiet_table()
    inside = quiet_step(supply=supply * 49.5e-9, highest=1e-6, lowest=supply * 49.5e-9 - 1e-4)
    table.check_quiescence(search.Result(0, SEARCH, 0, 0, 0, [inside]))
    outside = quiet_step(supply=supply * 50.5e-9, highest=1e-6, lowest=supply * 50.5e-9 - 1e-4)
    with pytest.raises(constraints.StimulusError, match="closing threshold"):
        table.check_quiescence(search.Result(0, SEARCH, 0, 0, 0, [outside]))


def test_step_peak_is_the_larger_departure_in_either_sense():
    assert quiet_step(supply=0.0, highest=3e-4, lowest=-1e-4).peak == pytest.approx(3e-4)
    assert quiet_step(supply=0.0, highest=1e-4, lowest=-3e-4).peak == pytest.approx(3e-4)


def test_step_of_an_unknown_state_or_no_current_fails():
    table = quiet_table()
    with pytest.raises(constraints.StimulusError, match="names state 2"):
        table.check_quiescence(search.Result(0, SEARCH, 0, 0, 0, [quiet_step(state=2)]))
    with pytest.raises(Exception, match="no quiet threshold"):
        table.check_quiescence(search.Result(0, SEARCH, 0, 0, 0,
                                             [quiet_step(supply=0.0, highest=0.0, lowest=0.0)]))


# ----------------------------------------------------------------------
# Start histories of a table
# ----------------------------------------------------------------------
def history_table():
    table = object.__new__(constraints.Table)
    table.starts = [constraints.Start({"D": 1, "Q": 1}, "switches", history)
                    for history in ("first", "reopened")]
    table.groups, table.found, table.pulse = [[0, 1]], {}, False
    return table


def found(value, searched=True):
    return {"value": value, "searched": searched, "reference_delay": 2e-10, "simulations": 9}


@pytest.mark.parametrize("first, reopened", [(31.8e-12, 36.2e-12), (36.2e-12, 31.8e-12)])
def test_point_takes_the_larger_history_in_either_order(first, reopened):
    table = history_table()
    key = constraints.slew_key(1e-11, 1e-11)
    for index, value in enumerate((first, reopened)):
        table.found[(key, index)] = found(value)
    entry = table.entry((1e-11, 1e-11))
    assert entry["value"] == max(first, reopened)
    assert entry["history"] == ("first" if first > reopened else "reopened")
    assert [s["history"] for s in entry["states"]] == ["first", "reopened"]
    assert entry["simulations"] == 18
    assert table.group_value(key, 0) == (max(first, reopened), 0 if first > reopened else 1)

    # A stored point seeds each start by its state and its history
    again = history_table()
    again.seed([entry])
    assert [again.found[(key, k)]["value"] for k in (0, 1)] == [first, reopened]


@pytest.mark.parametrize("searched", [0, 1])
def test_covered_history_never_stands_for_the_searched_one(searched):
    # A check that passed at the search's skew holds the same value
    table = history_table()
    key = constraints.slew_key(1e-11, 1e-11)
    for index in (0, 1):
        table.found[(key, index)] = found(36e-12, index == searched)
    assert table.group_value(key, 0) == (36e-12, searched)
    assert table.entry((1e-11, 1e-11))["history"] == ("first", "reopened")[searched]


def test_stored_point_without_a_history_fails():
    table = history_table()
    point = {"related_slew": 1e-11, "constrained_slew": 1e-11,
             "states": [{"state": "D&Q", "value": 3e-11, "searched": True,
                         "reference_delay": 2e-10}]}
    with pytest.raises(constraints.StimulusError, match="D&Q \\(first\\)"):
        table.seed([point])
    with pytest.raises(constraints.StimulusError, match="not searched from D&Q \\(reopened\\)"):
        table.found[(constraints.slew_key(1e-11, 1e-11), 0)] = found(3e-11)
        table.entry((1e-11, 1e-11))


def result_of(task, value, state, decision=0, steps=1):
    step = search.Step(1, task, 2, value, True, -1, 1e-9, 1e-9, state)
    return search.Result(task, SEARCH, value, 0.0, decision, [step] * steps)


@pytest.mark.parametrize("check, decision, message", [
    (result_of(1, 30e-12, 0, search.COVERED), search.COVERED, "ran the search's own"),
    (result_of(1, 31e-12, 1, search.COVERED), search.COVERED, "not at the search's"),
    (result_of(1, 29e-12, 1, 0), 0, "failed at"),
    (search.Result(1, CHECK, 30e-12, 0.0, 0, [search.Step(1, 1, 2, 0, True, -1, 1, 1, 0),
                                              search.Step(2, 1, 2, 0, True, -1, 1, 1, 1)]),
     0, "ran the starts")])
def test_check_that_contradicts_its_search_fails(check, decision, message):
    table = history_table()
    table.other_runs = table.second_searches = table.other_simulations = 0
    tasks = [Task(SEARCH, 0, 1e-10, 1e-10, other=1), Task(CHECK, 1, near=0)]
    with pytest.raises(constraints.StimulusError, match=message):
        table.take_search((1, 1), 0, tasks, [result_of(0, 30e-12, 0), check], 0)


@pytest.mark.parametrize("covered", [True, False])
def test_check_stores_the_other_history(covered):
    table = history_table()
    table.other_runs = table.second_searches = table.other_simulations = 0
    tasks = [Task(SEARCH, 1, 1e-10, 1e-10, other=0), Task(CHECK, 0, near=0)]
    check = result_of(1, 30e-12 if covered else 34e-12, 0, search.COVERED if covered else 0, 3)
    table.take_search((1, 1), 0, tasks, [result_of(0, 30e-12, 1), check], 0)
    assert table.found[((1, 1), 1)]["searched"] and table.found[((1, 1), 1)]["value"] == 30e-12
    assert table.found[((1, 1), 0)] == {"value": 30e-12 if covered else 34e-12,
                                        "searched": not covered, "reference_delay": None,
                                        "simulations": 3}
    assert (table.other_runs, table.second_searches, table.other_simulations) == \
        (1, int(not covered), 3)


@pytest.mark.parametrize("outcomes, verdict", [
    (["below", "under"], "below"), (["under", "below"], "below"),
    (["within", "under"], "within"), (["under", "within"], "within"),
    (["under", "above"], "above"), (["above", "under"], "above")])
def test_upper_run_bounds_its_start_from_above_only(outcomes, verdict):
    assert constraints.combined(outcomes) == verdict


def corner_table(first, reopened, pulse=False):
    """Two corners on the related axis at 0.1 and 0.3 ns, each with both histories."""
    table = history_table()
    table.pulse = pulse
    for related, (a, b) in zip((0.1e-9, 0.3e-9), zip(first, reopened)):
        key = constraints.slew_key(related, related if pulse else 0.2e-9)
        table.found[(key, 0)], table.found[(key, 1)] = found(a), found(b)
    return table


MIDDLE = {"related_slew": 0.2e-9, "constrained_slew": 0.2e-9, "axis": "related"}


@pytest.mark.parametrize("first, reopened, lead", [
    ((40e-12, 40e-12), (30e-12, 30e-12), 0), ((30e-12, 30e-12), (40e-12, 40e-12), 1),
    # The corners disagree, and the one with the larger value decides
    ((40e-12, 50e-12), (30e-12, 60e-12), 1), ((30e-12, 60e-12), (40e-12, 50e-12), 0)])
def test_midpoint_runs_the_history_larger_at_its_corners(first, reopened, lead):
    assert corner_table(first, reopened).corner_start(MIDDLE, 0) == lead
    assert corner_table(first, reopened, pulse=True).corner_start(MIDDLE, 0) == lead
    # A midpoint on the other axis has no corner here, and takes the last history
    assert corner_table(first, reopened).corner_start(dict(MIDDLE, axis="constrained"),
                                                      0) == 1


# ----------------------------------------------------------------------
# Search and check of two histories in the control block
# ----------------------------------------------------------------------
# Two lines delay the clock by HISTORY_DELAYS, and the level of sel, which
# each history's prelude sets, chooses one, so each history has a known
# least passing hold.
HISTORY_DELAYS = (20e-12, 26e-12)


def history_circuit():
    lines = "\n".join([
        "Vcd clkin clk 0",
        "O1 clkin 0 c1 0 l1\nR1 c1 0 50",
        "O2 clkin 0 c2 0 l2\nR2 c2 0 50",
        f".model l1 ltra len=1 r=0 g=0 l={50 * HISTORY_DELAYS[0]:.6g} "
        f"c={HISTORY_DELAYS[0] / 50:.6g}",
        f".model l2 ltra len=1 r=0 g=0 l={50 * HISTORY_DELAYS[1]:.6g} "
        f"c={HISTORY_DELAYS[1] / 50:.6g}",
        "Bck clkd 0 V = v(sel) > 0.9 ? v(c2) : v(c1)",
        "Vdd dd d 0",
        "Vsel sel 0 PWL(0 0 1e-9 0)"])
    return HOLD_TEXT.format(lines=lines)


def history_states():
    return [State("holds", 0, 0.3e-9, [("vd", [(0.0, 0.0)], ("constrained", 0.0, VDD)),
                                       ("vclk", [(0.0, 0.0)], ("related", 0.0, VDD)),
                                       ("vsel", [(0.0, level)], None)])
            for level in (0.0, VDD)]


def least_hold(delay):
    return delay - (math.sqrt(2) - 1) * RAMP


@pytest.mark.ngspice
@pytest.mark.parametrize("lead", [0, 1])
def test_check_covers_the_smaller_history_and_searches_the_larger(tmp_path, lead):
    other = 1 - lead
    tasks = [Task(SEARCH, lead, RAMP, RAMP, low=-1e-9, high=1e-9, other=other),
             Task(CHECK, other, RAMP, RAMP, near=0),
             # The next point's search starts from the first and takes its larger history
             Task(SEARCH, lead, RAMP, RAMP, near=0, other=other),
             Task(CHECK, other, RAMP, RAMP, near=2)]
    results = run(tmp_path, history_circuit(), HOLD_PLAN, history_states(), tasks)
    answers = [least_hold(d) for d in HISTORY_DELAYS]
    first, check, second, again = results
    assert {s.state for s in first.steps} == {lead}
    assert first.value == pytest.approx(answers[lead], abs=0.2e-12)
    assert {s.state for s in check.steps} == {other}
    if answers[other] < answers[lead]:
        assert check.decision == search.COVERED and check.simulations == 1
        assert check.value == first.value
    else:
        assert check.decision == 0 and check.simulations > 1
        assert check.value == pytest.approx(answers[other], abs=0.2e-12)
    assert {s.state for s in second.steps} == {1}
    assert second.value == pytest.approx(answers[1], abs=0.2e-12)
    assert again.decision == search.COVERED and again.simulations == 1


@pytest.mark.ngspice
def test_upper_run_just_inside_and_just_outside(tmp_path):
    answer = least_hold(HISTORY_DELAYS[1])
    tasks = [Task(UPPER, 1, RAMP, RAMP, low=-1e-9, high=answer + 0.3e-12),
             Task(UPPER, 1, RAMP, RAMP, low=-1e-9, high=answer - 0.3e-12)]
    results = run(tmp_path, history_circuit(), HOLD_PLAN, history_states(), tasks)
    assert [search.DECIDED[r.decision] for r in results] == ["under", "above"]
    assert [r.simulations for r in results] == [1, 1]


def test_check_without_its_search_is_refused():
    states = history_states()
    for tasks in ([Task(CHECK, 1, near=0)],
                  [Task(SEARCH, 0, RAMP, RAMP), Task(CHECK, 1, near=0)],
                  [Task(KNOWN, 0, value=1e-11), Task(CHECK, 1, near=0)],
                  [Task(DECIDE, 0), Task(SEARCH, 0, near=0)],
                  [Task(SEARCH, 0, other=2)], [Task(KNOWN, 0, top=2)]):
        with pytest.raises(SearchError):
            search.control_text(HOLD_PLAN, states, tasks)


# ----------------------------------------------------------------------
# Supply current at the window's opening
# ----------------------------------------------------------------------
@pytest.mark.ngspice
@pytest.mark.parametrize("sense", [1, -1])
def test_opening_current_lies_within_the_window_extremes(tmp_path, sense):
    # A supply current that ramps through the opening in either sense. The
    # value read at the opening is interpolated between time points, and
    # the window's extremes must still hold it.
    load = f"Rq q 0 1e9\nBx vpwr 0 I = {sense} * 1e-6 * time / 1e-9"
    circuit = hold_circuit(20e-12)[0].replace("Rq q 0 1e9", load)
    # The opening falls between the 5 ps time points
    state = State("holds", 0, 0.30237e-9, HOLD_STATE.sources)
    tasks = [Task(SEARCH, 0, RAMP, RAMP, low=-1e-9, high=1e-9)]
    (result,) = run(tmp_path, circuit, HOLD_PLAN, [state], tasks)
    assert all(s.lowest <= s.current <= s.highest for s in result.steps)

    # Extremes taken from 20 ps after the opening miss its value wherever
    # the current moves away from it, and the step must still hold it
    late = ("from=$&tq to", "from=$&tql to")
    control = search.control_text(HOLD_PLAN, [state], tasks)
    control = control.replace(*late).replace("  let tq = ", "  let tql = tq + 20e-12\n  let tq = ")
    control = control.replace("  let tql = tq + 20e-12\n  let tq = t0 - 2e-10",
                              "  let tq = t0 - 2e-10\n  let tql = tq + 20e-12")
    assert control.count("tql") == 3
    (tmp_path / "late").mkdir()
    (tmp_path / "late" / "deck.sp").write_text(circuit + control + ".end\n")
    (late_result,) = search.read_results(spice.run(tmp_path / "late"), tasks)
    assert all(s.lowest <= s.current <= s.highest for s in late_result.steps)
