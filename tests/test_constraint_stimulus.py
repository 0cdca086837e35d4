# ----------------------------------------------------------------------
# test_constraint_stimulus.py: launching edge of setup and hold
# ----------------------------------------------------------------------
import pytest

from chelta import cells, constraints, jobs

VDD = 1.8


def find_constraint(cell_name, pin, timing_type):
    cell = cells.find(cells.load(), cell_name)
    constraint = next(c for c in cell["constraint"]
                      if c["pin"] == pin and c["timing_type"] == timing_type)
    return cell, constraint


def edge_time(stim, pin):
    return next(t50 for name, _, t50 in stim.edges if name == pin)


# ----------------------------------------------------------------------
# Reference edge
# ----------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_setup_is_timed_from_the_data_edge(edge):
    latch, setup = find_constraint("dlxtp_1", "D", "setup_falling")
    ((state, outcome),) = constraints.edge_setup(latch, setup, edge)
    assert outcome == "switches"
    stim = constraints.stimulus(latch, setup, edge, state, 300e-12, 50e-12, 50e-12, VDD)
    assert stim.reference == edge_time(stim, "D")
    assert edge_time(stim, "GATE") - stim.reference == pytest.approx(300e-12)


def test_flop_setup_keeps_the_clock_edge():
    flop, setup = find_constraint("dfxtp_1", "D", "setup_rising")
    ((state, _),) = constraints.edge_setup(flop, setup, "rise")
    stim = constraints.stimulus(flop, setup, "rise", state, 300e-12, 50e-12, 50e-12, VDD)
    assert stim.reference == edge_time(stim, "CLK")
    assert stim.reference - edge_time(stim, "D") == pytest.approx(300e-12)


def test_launch_from_a_third_pin_is_refused():
    flop, setup = find_constraint("edfxtp_1", "D", "setup_rising")
    entry = dict(setup["rise"], launch="DE")
    with pytest.raises(constraints.StimulusError, match="launch"):
        constraints.edge_setup(flop, dict(setup, rise=entry), "rise")


# ----------------------------------------------------------------------
# Start histories
# ----------------------------------------------------------------------
def level(points, t):
    """A PWL wave's value at t."""
    import numpy as np

    times, values = zip(*jobs._monotonic(points))
    return float(np.interp(t, times, values))


def pulse_edges(points, vdd=VDD):
    """Times at which a wave crosses half the supply, in order."""
    points = jobs._monotonic(points)
    return [t0 + (t1 - t0) * (vdd / 2 - v0) / (v1 - v0)
            for (t0, v0), (t1, v1) in zip(points, points[1:])
            if (v0 - vdd / 2) * (v1 - vdd / 2) < 0]


@pytest.mark.parametrize("name, state, data", [
    ("dfxtp_1", {"CLK": 0, "D": 1, "Q": 1}, "D"),
    ("dlxtp_1", {"D": 1, "GATE": 1, "Q": 1}, "D"),
    ("dlclkp_1", {"CLK": 1, "GATE": 1, "GCLK": 0}, "GATE")])
def test_reopened_start_closes_on_the_stored_level_and_opens_again(name, state, data):
    cell = cells.find(cells.load(), name)
    first, written = jobs.state_sequence(cell, state, 0.0, VDD)
    again, rewritten = jobs.reopened_sequence(cell, state, 0.0, VDD)
    shift = jobs.REOPEN_PULSE[1] + jobs.SHARP_EDGE
    assert rewritten == pytest.approx(written + shift)
    clock = cell["clock"]

    # One more clock pulse at 1 ns and 2 ns, then the first history's edges
    edges = pulse_edges(again[clock])
    assert edges[:2] == pytest.approx([1e-9 + jobs.SHARP_EDGE / 2, 2e-9 + jobs.SHARP_EDGE / 2])
    assert edges[2:] == pytest.approx([t + shift for t in pulse_edges(first[clock])])

    # The data holds the level that the first history starts from through the pulse
    start = first[data][0][1]
    assert all(level(again[data], t) == start for t in (0.0, 0.9e-9, 1.5e-9, 2.1e-9))
    for pin in cell["inputs"]:
        assert level(again[pin], rewritten) == pytest.approx(state[pin] * VDD)


def test_latch_reopened_start_is_the_running_latch_sequence():
    # GATE opens with D high, closes on the stored 1 and opens again
    latch = cells.find(cells.load(), "dlxtp_1")
    waves, written = jobs.reopened_sequence(latch, {"D": 1, "GATE": 1, "Q": 1}, 0.0, VDD)
    assert [level(waves["GATE"], t) for t in (0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, written)] == \
        [0.0, VDD, 0.0, VDD, VDD]
    assert level(waves["D"], 0.0) == VDD and level(waves["D"], written) == VDD


def test_unknown_history_fails():
    flop, setup = find_constraint("dfxtp_1", "D", "setup_rising")
    with pytest.raises(Exception, match="no start history"):
        jobs.history_sequence(flop, {"CLK": 0, "D": 0, "Q": 0}, 0.0, VDD, "second")
    for histories in ((), ("first", "second")):
        with pytest.raises(constraints.StimulusError, match="histories"):
            constraints.edge_starts(flop, setup, "rise", histories)


def test_each_state_is_started_after_each_history():
    flop, hold = find_constraint("dfxtp_1", "D", "hold_rising")
    starts = constraints.edge_starts(flop, hold, "rise")
    assert [(s.state["Q"], s.outcome, s.history) for s in starts] == [
        (0, "holds", "first"), (0, "holds", "reopened"),
        (1, "switches", "first"), (1, "switches", "reopened")]
    assert starts[1].name == "!CLK&!D&!Q (reopened)"
    stim = constraints.stimulus(flop, hold, "rise", starts[1].state, 80e-12, 20e-12, 30e-12,
                                VDD, "reopened")
    first = constraints.stimulus(flop, hold, "rise", starts[1].state, 80e-12, 20e-12, 30e-12,
                                 VDD)
    shift = jobs.REOPEN_PULSE[1] + jobs.SHARP_EDGE
    assert [e[2] for e in stim.edges] == pytest.approx([e[2] + shift for e in first.edges])
