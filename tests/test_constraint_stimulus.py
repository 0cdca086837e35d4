# ----------------------------------------------------------------------
# test_constraint_stimulus.py: launching edge of setup and hold
# ----------------------------------------------------------------------
import pytest

from chelta import cells, constraints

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
