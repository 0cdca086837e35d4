# ----------------------------------------------------------------------
# test_search.py: constraint search, stimulus and grid refinement
# ----------------------------------------------------------------------
import pytest

from chelta import cells, constraints, refinement, search, spice
from chelta.checks import constraints as gate
from chelta.refinement import GridError
from chelta.search import Outcome, SearchError

LIMITS = {"percent": 5.0, "second": 2e-12}


def threshold(answer):
    """A check that passes from answer up, and counts its calls."""
    calls = []

    def check(skew):
        calls.append(skew)
        return Outcome(skew >= answer)
    return check, calls


# ----------------------------------------------------------------------
# Bracket and bisection
# ----------------------------------------------------------------------
@pytest.mark.parametrize("answer", [-1.3e-9, -1e-9, 0.37e-9, 1e-9, 2.9e-9])
def test_answer_inside_at_and_beyond_each_end(answer):
    check, calls = threshold(answer)
    found = search.least_passing(check, -1e-9, 1e-9)
    assert answer <= found <= answer + search.RESOLUTION
    assert calls[0] == 1e-9


def test_answer_exactly_at_the_failing_end_widens_once():
    check, calls = threshold(-1e-9)
    found = search.least_passing(check, -1e-9, 1e-9)
    assert found == pytest.approx(-1e-9, abs=search.RESOLUTION)
    assert -3e-9 in calls


def test_bracket_without_a_pass_fails_after_counted_doublings():
    check, calls = threshold(1.0)
    with pytest.raises(SearchError, match="no pass"):
        search.least_passing(check, 0.0, 1e-9)
    assert len(calls) == search.BRACKET_DOUBLINGS + 1


def test_bracket_without_a_fail_fails_after_counted_doublings():
    check, calls = threshold(-1.0)
    with pytest.raises(SearchError, match="still a pass"):
        search.least_passing(check, 0.0, 1e-9)
    assert len(calls) == 1 + search.BRACKET_DOUBLINGS + 1


def test_answer_just_past_the_last_doubling_fails():
    # The failing end moves from 0 by 2, 4, 8 and 16 ns: -30 ns is the last
    check, _ = threshold(-29.9e-9)
    search.least_passing(check, 0.0, 1e-9)
    check, _ = threshold(-30.1e-9)
    with pytest.raises(SearchError):
        search.least_passing(check, 0.0, 1e-9)


def test_floor_that_passes_is_the_answer_and_one_that_fails_is_not():
    check, _ = threshold(0.2e-9)
    assert search.least_passing(check, 0.0, 4e-9, floor=0.833e-9) == 0.833e-9
    check, _ = threshold(0.9e-9)
    found = search.least_passing(check, 0.0, 4e-9, floor=0.833e-9)
    assert 0.9e-9 <= found <= 0.9e-9 + search.RESOLUTION


def test_empty_bracket_fails():
    check, _ = threshold(0.0)
    with pytest.raises(SearchError, match="empty"):
        search.least_passing(check, 1e-9, 1e-9)


# ----------------------------------------------------------------------
# Reference delay
# ----------------------------------------------------------------------
def test_reference_settles_and_takes_the_farther_delay():
    delays = {1e-9: 300e-12, 2e-9: 290e-12, 4e-9: 288e-12}
    delay, skew = search.reference_delay(lambda s: delays[round(s, 18)], 1e-9)
    assert (delay, skew) == (288e-12, 4e-9)


def test_reference_just_past_one_percent_doubles_again():
    delays = {1e-9: 101.01e-12, 2e-9: 100e-12, 4e-9: 100e-12}
    delay, skew = search.reference_delay(lambda s: delays[round(s, 18)], 1e-9)
    assert skew == 4e-9
    delays = {1e-9: 100.99e-12, 2e-9: 100e-12}
    assert search.reference_delay(lambda s: delays[round(s, 18)], 1e-9)[1] == 2e-9


def test_reference_that_never_settles_or_never_switches_fails():
    with pytest.raises(SearchError, match="not settled"):
        search.reference_delay(lambda s: 1e-10 + s, 1e-9)
    with pytest.raises(SearchError, match="no switch"):
        search.reference_delay(lambda s: None, 1e-9)
    with pytest.raises(SearchError):
        search.reference_delay(lambda s: 1e-10, 0.0)


def test_push_out_just_past_ten_percent():
    assert search.switched(109.9e-12, 100e-12)
    assert not search.switched(110.1e-12, 100e-12)
    assert not search.switched(None, 100e-12)


# ----------------------------------------------------------------------
# Neighbour and stimulus
# ----------------------------------------------------------------------
def test_neighbour_is_the_nearest_in_either_order():
    near = {"related_slew": 0.5e-9, "constrained_slew": 0.5e-9, "value": 1.0}
    far = {"related_slew": 0.01e-9, "constrained_slew": 1.5e-9, "value": 2.0}
    assert constraints.neighbour([near, far], 0.6e-9, 0.5e-9) == 1.0
    assert constraints.neighbour([far, near], 0.6e-9, 0.5e-9) == 1.0
    assert constraints.neighbour([], 0.6e-9, 0.5e-9) is None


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


# ----------------------------------------------------------------------
# Gate bound and refinement
# ----------------------------------------------------------------------
def test_bound_just_past_five_percent_and_two_picoseconds():
    assert gate.judge(1e-9, 1e-9, "rise", 104.9e-12, 100e-12, LIMITS).passed
    assert not gate.judge(1e-9, 1e-9, "rise", 105.1e-12, 100e-12, LIMITS).passed
    assert gate.judge(1e-9, 1e-9, "rise", 11.99e-12, 10e-12, LIMITS).passed
    assert not gate.judge(1e-9, 1e-9, "rise", 7.99e-12, 10e-12, LIMITS).passed


def grid(values):
    return [{"related_slew": r, "constrained_slew": c, "value": v} for (r, c), v in values.items()]


def test_refinement_just_past_half_the_bound_on_each_axis():
    points = grid({(1e-9, 1e-9): 0.0, (1e-9, 3e-9): 10e-12,
                   (3e-9, 1e-9): 20e-12, (3e-9, 3e-9): 40e-12})
    # Linear values are 5 ps along the constrained axis and 10 ps along the related one
    fine = grid({(1e-9, 2e-9): 5.99e-12, (2e-9, 1e-9): 10e-12 - 0.99e-12})
    assert refinement.refinement_needs(points, fine, LIMITS) == []
    coarse = grid({(1e-9, 2e-9): 6.01e-12, (2e-9, 1e-9): 10e-12 - 1.01e-12})
    needs = refinement.refinement_needs(points, coarse, LIMITS)
    assert [axis for _, axis in needs] == ["constrained", "related"]


def test_refinement_midpoint_without_corners_fails():
    points = grid({(1e-9, 1e-9): 0.0, (3e-9, 1e-9): 20e-12})
    with pytest.raises(GridError, match="no grid values"):
        refinement.refinement_needs(points, grid({(1e-9, 2e-9): 5e-12}), LIMITS)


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


# ----------------------------------------------------------------------
# Delay timed from the launching edge
# ----------------------------------------------------------------------
def step_wave(stim, crossing_time, vdd=1.8):
    import numpy as np

    time = np.linspace(0.0, stim.stop, 20001)
    output = np.where(time < crossing_time, 0.0, vdd)
    return time, output


def test_negative_setup_is_timed_from_the_clock():
    flop, setup = flop_constraint("setup_rising")
    ((state, _),) = constraints.edge_setup(flop, setup, "rise")
    # D's edge comes 60 ps after CLK's, and Q crosses 250 ps after CLK
    stim = constraints.stimulus(flop, setup, "rise", state, -60e-12, 20e-12, 20e-12, 1.8)
    clock = next(t for pin, _, t in stim.edges if pin == "CLK")
    time, output = step_wave(stim, clock + 250e-12)
    outcome = constraints.judge(time, output, stim, "switches", 0, 1.8, 240e-12)
    assert outcome.delay == pytest.approx(250e-12, abs=1e-12)
    assert outcome.passed
    outcome = constraints.judge(time, output, stim, "switches", 0, 1.8, 220e-12)
    assert not outcome.passed


def test_low_pulse_is_timed_from_its_rising_edge():
    flop, pulse = flop_constraint("min_pulse_width")
    starts = constraints.edge_setup(flop, pulse, "fall")
    stim = constraints.stimulus(flop, pulse, "fall", starts[0][0], 0.3e-9, 20e-12, 20e-12, 1.8)
    rise = next(t for _, up, t in stim.edges if up)
    time, output = step_wave(stim, rise + 270e-12)
    assert constraints.judge(time, output, stim, "switches", 0, 1.8, 250e-12).passed
    assert not constraints.judge(time, output, stim, "switches", 0, 1.8, 240e-12).passed


def test_hold_names_both_output_directions_with_their_outcomes():
    flop, hold = flop_constraint("hold_rising")
    starts = constraints.edge_setup(flop, hold, "rise")
    assert [(state["Q"], outcome) for state, outcome in starts] == [(0, "holds"), (1, "switches")]
    with pytest.raises(constraints.StimulusError, match="each state"):
        constraints.edge_setup(flop, dict(hold, rise=dict(hold["rise"], outcome=["holds"])),
                               "rise")


# ----------------------------------------------------------------------
# Refinement loop
# ----------------------------------------------------------------------
KIT = ([0.01e-9, 0.5e-9, 1.5e-9], [0.01e-9, 0.5e-9, 1.5e-9])


def surface(bend):
    """A search stand-in, bent along the related axis in its first interval."""
    calls = []

    def point(related, constrained):
        calls.append((related, constrained))
        x = min(related, 0.5e-9) / 0.5e-9
        return {"related_slew": related, "constrained_slew": constrained,
                "value": 50e-12 + 20e-12 * constrained / 1.5e-9 + bend * x * (1 - x)}
    return point, calls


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


def test_flat_surface_adds_no_point():
    point, _ = surface(0.0)
    refined = constraints.refine(point, KIT, KIT, LIMITS)
    assert refined["rounds"] == 1 and refined["added"] == {"related": [], "constrained": []}
    assert len(refined["grid"]) == 9 and len(refined["middles"]) == 12


def test_bent_surface_joins_until_three_halvings():
    point, _ = surface(400e-12)
    refined = constraints.refine(point, KIT, KIT, LIMITS)
    added = refined["added"]["related"]
    assert added[0] == pytest.approx(0.07125e-9) and max(added) < 0.5e-9
    assert refined["added"]["constrained"] == []
    assert {h["axis"] for h in refined["halved"]} == {"related"}
    assert len(refined["grid"]) == len(refined["axes"]["related"]) * 3
    assert all(abs(m["error"]) <= 0.5 * m["allowed"] for m in refined["middles"])


def test_slight_bend_joins_once():
    # 4 ps at the midpoint against a half bound near 1.6 ps, 1 ps a halving later
    point, _ = surface(16e-12)
    refined = constraints.refine(point, KIT, KIT, LIMITS)
    assert refined["added"]["related"] == [pytest.approx(0.255e-9)]
    assert refined["rounds"] == 2 and refined["halved"] == []


def test_pulse_refines_its_one_axis():
    def point(related, constrained):
        assert related == constrained
        return {"related_slew": related, "constrained_slew": constrained,
                "value": max(related / 0.6, 3e-10 - 0.4 * related)}
    refined = constraints.refine(point, (KIT[0], None), (KIT[0], None), LIMITS)
    assert refined["axes"]["constrained"] is None and refined["added"]["related"]
    assert len(refined["grid"]) == len(refined["axes"]["related"])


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
# One step's transient
# ----------------------------------------------------------------------
class StallingSession:
    """Stands in for ngspice: fails the first runs, then writes the data."""

    def __init__(self, run_dir, failures, message="TRAN:  Timestep too small; time = 4e-09"):
        self.run_dir, self.failures, self.message, self.sent = run_dir, failures, message, []

    def send(self, lines):
        self.sent.append(lines)
        if len(self.sent) <= self.failures:
            raise spice.SpiceError(f"deck.sp: ngspice failed in step 1: {self.message}")
        stop = float(next(line for line in lines if line.startswith("tran")).split()[2])
        (self.run_dir / "step.dat").write_text(f"time v(q)\n0 0\n{stop!r} 1.8\n")


def test_stall_at_the_end_is_run_once_more_half_a_step_longer(tmp_path):
    session = StallingSession(tmp_path, failures=1)
    data = constraints.transient(session, tmp_path, "step.dat", ["alter"], "v(q)", 4e-9)
    assert len(session.sent) == 2
    assert data["time"][-1] == pytest.approx(4e-9 + constraints.MAX_STEP / 2)
    assert session.sent[1][1].split()[2] != session.sent[0][1].split()[2]


def test_second_stall_or_other_fault_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        constraints.transient(StallingSession(tmp_path, failures=2), tmp_path, "step.dat",
                              ["alter"], "v(q)", 4e-9)
    session = StallingSession(tmp_path, failures=1, message="singular matrix")
    with pytest.raises(spice.SpiceError, match="singular"):
        constraints.transient(session, tmp_path, "step.dat", ["alter"], "v(q)", 4e-9)
    assert len(session.sent) == 1


def test_pulse_joins_the_slew_where_it_meets_its_ramp():
    # Width 170 ps until the ramp (slew / 0.6) passes it at 102 ps of slew
    def point(related, constrained):
        return {"related_slew": related, "constrained_slew": constrained,
                "value": max(related / 0.6, 170e-12)}
    refined = constraints.refine(point, (KIT[0], None), (KIT[0], None), LIMITS,
                                 floor=lambda slew: slew / 0.6)
    (corner,) = refined["corners"]
    assert 102e-12 <= corner <= 102e-12 + 0.49e-9 / 2 ** constraints.FLOOR_STEPS
    assert corner in refined["axes"]["related"] and refined["joins"] == []


def test_pulse_without_a_bend_joins_no_corner():
    def point(related, constrained):
        return {"related_slew": related, "constrained_slew": constrained,
                "value": related / 0.6}
    refined = constraints.refine(point, (KIT[0], None), (KIT[0], None), LIMITS,
                                 floor=lambda slew: slew / 0.6)
    assert refined["corners"] == [] and refined["axes"]["related"] == KIT[0]
