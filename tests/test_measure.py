# ----------------------------------------------------------------------
# test_measure.py: crossings, slews, windows and event energy
# ----------------------------------------------------------------------
import numpy as np
import pytest

from chelta import measure
from chelta.measure import MeasureError

VDD = 1.8


def ramp(time, start, length, rising=True):
    share = np.clip((time - start) / length, 0, 1)
    return VDD * (share if rising else 1 - share)


# ----------------------------------------------------------------------
# Crossings and slews
# ----------------------------------------------------------------------
def test_crossing_between_samples():
    time = np.linspace(0, 1e-9, 11)
    wave = ramp(time, 0, 1e-9)
    assert measure.crossing(time, wave, 0.45 * VDD, True) == pytest.approx(0.45e-9, rel=1e-6, abs=0)


def test_crossing_sense_and_window():
    time = np.linspace(0, 4e-9, 401)
    wave = np.where(time < 2.5e-9, ramp(time, 0.5e-9, 1e-9), ramp(time, 2.5e-9, 1e-9, False))
    assert measure.crossing(time, wave, 0.9, True) == pytest.approx(1.0e-9, rel=1e-6, abs=0)
    assert measure.crossing(time, wave, 0.9, False) == pytest.approx(3.0e-9, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure.crossing(time, wave, 0.9, True, after=1.2e-9, before=2.4e-9)


def test_transition_rise_and_fall():
    time = np.linspace(0, 2e-9, 2001)
    rise = ramp(time, 0.2e-9, 1e-9)
    fall = ramp(time, 0.2e-9, 1e-9, rising=False)
    assert measure.transition(time, rise, VDD, True, 0.2, 0.8) == pytest.approx(0.6e-9, rel=1e-6, abs=0)
    assert measure.transition(time, fall, VDD, False, 0.2, 0.8) == pytest.approx(0.6e-9, rel=1e-6, abs=0)
    assert measure.transition(time, rise, VDD, True, 0.2, 0.8, derate=0.5) == pytest.approx(0.3e-9, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        measure.transition(time, rise, VDD, True, 0.8, 0.2)


def test_delay_input_to_output():
    time = np.linspace(0, 3e-9, 3001)
    clock = ramp(time, 0.5e-9, 0.2e-9)
    output = ramp(time, 1.0e-9, 0.4e-9, rising=False)
    assert measure.delay(time, clock, output, VDD, True, False) == pytest.approx(0.6e-9, rel=1e-6, abs=0)


def test_garbled_waveforms_fail():
    time = np.array([0.0, 1e-9, 0.5e-9])
    with pytest.raises(MeasureError):
        measure.crossing(time, np.array([0, 1, 2.0]), 0.9, True)
    with pytest.raises(MeasureError):
        measure.crossing(np.array([0, 1e-9]), np.array([0, np.nan]), 0.9, True)
    with pytest.raises(MeasureError):
        measure.crossing(np.array([0, 1e-9]), np.array([0, 1, 2.0]), 0.9, True)


# ----------------------------------------------------------------------
# Event window and energy
# ----------------------------------------------------------------------
def charging_event(tau, load_cap, internal_charge, stop, cut=None):
    """Supply current of an output charged through tau, plus internal charge.

    cut ends the run at that share of the settling, as a run too short for its
    load would.
    """
    time = np.linspace(0, stop, 200001)
    edge = 1e-9
    after = np.clip(time - edge, 0, None)
    load = np.where(time > edge, load_cap * VDD / tau * np.exp(-after / tau), 0.0)
    inner_tau = 20e-12
    inner = np.where(time > edge, internal_charge / inner_tau * np.exp(-after / inner_tau), 0.0)
    supply = -(load + inner) - 5e-12
    if cut is not None:
        keep = after <= -tau * np.log(1 - cut)
        time, supply, load = time[keep], supply[keep], load[keep]
    return time, supply, load, edge


def settled(rising, length=200001):
    """The outputs argument of an event whose output starts on its rail."""
    return {"Q": (np.full(length, 0.0 if rising else VDD), 0.0 if rising else VDD)}


def test_event_energy_split():
    cap, charge = 100e-15, 10e-15
    time, supply, load, edge = charging_event(0.3e-9, cap, charge, 8e-9)
    energy = measure.event_energy(time, supply, load, VDD, edge, 8e-9, True, cap,
                                  settled(True))
    assert energy.load_charge == pytest.approx(cap * VDD, rel=1e-3, abs=0)
    assert energy.internal == pytest.approx(charge * VDD, rel=1e-2, abs=0)
    assert energy.stored == pytest.approx(0.5 * cap * VDD ** 2, rel=1e-6, abs=0)
    falling = measure.event_energy(time, supply, load, VDD, edge, 8e-9, False, cap,
                                   settled(False))
    assert falling.internal == pytest.approx((cap * VDD + charge) * VDD, rel=1e-3, abs=0)


def test_load_tail_does_not_bias_internal_energy():
    cap, charge = 162e-15, 20e-15
    time, supply, load, edge = charging_event(0.8e-9, cap, charge, 16e-9)
    energy = measure.event_energy(time, supply, load, VDD, edge, 16e-9, True, cap,
                                  settled(True))
    assert abs(energy.internal - charge * VDD) < 0.1e-15


def test_window_cut_at_99_percent_fails():
    cap = 551e-15
    time, supply, load, edge = charging_event(0.5e-9, cap, 5e-15, 12e-9, cut=0.99)
    with pytest.raises(MeasureError, match="not settled"):
        measure.event_energy(time, supply, load, VDD, edge, time[-1], True, cap,
                             settled(True, len(time)))


def test_window_closes_only_after_quiet_time():
    time = np.linspace(0, 6e-9, 60001)
    supply = np.where((time > 1e-9) & (time < 1.1e-9), -1e-4, 0.0)
    # Just above the quiet share until 3 ns, then silent
    supply = np.where((time >= 1.1e-9) & (time < 3e-9),
                      -1e-4 * measure.QUIET_FRACTION * 1.01, supply)
    window = measure.event_window(time, supply, 1e-9, 6e-9)
    assert window.stop == pytest.approx(3e-9 + measure.QUIET_TIME, abs=2e-13)
    # Just below it, the window closes a quiet time after the pulse
    supply = np.where((time >= 1.1e-9) & (time < 3e-9),
                      -1e-4 * measure.QUIET_FRACTION * 0.99, supply)
    window = measure.event_window(time, supply, 1e-9, 6e-9)
    assert window.stop == pytest.approx(1.1e-9 + measure.QUIET_TIME, abs=2e-13)


def test_small_event_window_closes_at_the_floor():
    time = np.linspace(0, 20e-9, 200001)
    peak = 0.64e-6
    supply = np.where((time > 1e-9) & (time < 1.1e-9), -peak, 0.0)
    # A tail just above the floor keeps the window open until 12 ns
    tail = (time >= 1.1e-9) & (time < 12e-9)
    supply = np.where(tail, -measure.QUIET_FLOOR * 1.01, supply)
    window = measure.event_window(time, supply, 1e-9, 20e-9)
    assert window.stop == pytest.approx(12e-9 + measure.QUIET_TIME, abs=2e-13)
    # Just under it the tail is quiet, although it is 8 times the peak's share
    supply = np.where(tail, -measure.QUIET_FLOOR * 0.99, supply)
    assert measure.QUIET_FLOOR * 0.99 > 8 * measure.QUIET_FRACTION * peak
    window = measure.event_window(time, supply, 1e-9, 20e-9)
    assert window.stop == pytest.approx(1.1e-9 + measure.QUIET_TIME, abs=2e-13)


def test_window_refused_at_next_stimulus():
    time = np.linspace(0, 30e-9, 30001)
    supply = -1e-4 * np.exp(-np.clip(time - 1e-9, 0, None) / 3e-9) * (time > 1e-9)
    window = measure.event_window(time, supply, 1e-9, 30e-9)
    with pytest.raises(MeasureError, match="not settled"):
        measure.event_window(time, supply, 1e-9, window.stop - 0.05e-9)
    measure.event_window(time, supply, 1e-9, window.stop + 0.05e-9)


# ----------------------------------------------------------------------
# Held levels
# ----------------------------------------------------------------------
def test_check_level_just_past_limit():
    time = np.array([0.0, 1e-9])
    inside = np.full(2, 0.0999 * VDD)
    outside = np.full(2, 0.1001 * VDD)
    measure.check_level(time, inside, 0.5e-9, 0.0, VDD, "Q")
    with pytest.raises(MeasureError):
        measure.check_level(time, outside, 0.5e-9, 0.0, VDD, "Q")
    with pytest.raises(MeasureError):
        measure.check_level(time, VDD - outside, 0.5e-9, VDD, VDD, "Q")


def test_check_still_just_past_limit_both_orders():
    time = np.linspace(0, 1e-9, 3)
    measure.check_still(time, np.array([0.0, 0.0999 * VDD, 0.0]), 0, 1e-9, VDD, "Q")
    with pytest.raises(MeasureError):
        measure.check_still(time, np.array([0.0, 0.1001 * VDD, 0.0]), 0, 1e-9, VDD, "Q")
    with pytest.raises(MeasureError):
        measure.check_still(time, np.array([VDD, VDD - 0.1001 * VDD, VDD]), 0, 1e-9, VDD, "Q")


# ----------------------------------------------------------------------
# Quiescence at the window's opening
# ----------------------------------------------------------------------
def quiescence_case(offset, current, rising=True):
    """An event whose output sits offset V off its rail and whose supply draws current
    (A) throughout, so also at the window's opening (0.8 ns), with a 100 uA pulse at 1 ns."""
    time = np.linspace(0, 4e-9, 4001)
    rail = 0.0 if rising else VDD
    output = np.full_like(time, rail + (offset if rising else -offset))
    supply = np.where((time >= 1e-9) & (time < 1.1e-9), -1e-4 - current, -current)
    return time, supply, {"Q": (output, rail)}


LIMIT_V = measure.QUIESCENT_SHARE * VDD
QUIET_A = measure.QUIET_FRACTION * 1e-4


@pytest.mark.parametrize("rising", [True, False])
def test_quiescence_just_inside_passes(rising):
    time, supply, outputs = quiescence_case(0.99 * LIMIT_V, 0.99 * QUIET_A, rising)
    worst, current = measure.check_quiescent(time, supply, outputs, 0.8e-9,
                                             measure.quiet_threshold(1e-4), VDD, "case")
    assert worst == pytest.approx(0.99 * LIMIT_V, rel=1e-6)
    assert current == pytest.approx(0.99 * QUIET_A, rel=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_output_just_off_its_rail_fails(rising):
    time, supply, outputs = quiescence_case(1.01 * LIMIT_V, 0.0, rising)
    with pytest.raises(MeasureError, match="mV off"):
        measure.check_quiescent(time, supply, outputs, 0.8e-9, measure.quiet_threshold(1e-4),
                                VDD, "case")


def test_supply_just_above_its_threshold_fails():
    time, supply, outputs = quiescence_case(0.0, 1.01 * QUIET_A)
    with pytest.raises(MeasureError, match="closing threshold"):
        measure.check_quiescent(time, supply, outputs, 0.8e-9, measure.quiet_threshold(1e-4),
                                VDD, "case")


def test_event_energy_refuses_an_unsettled_start():
    time, supply, outputs = quiescence_case(0.0, 1.01 * QUIET_A)
    with pytest.raises(MeasureError, match="closing threshold"):
        measure.event_energy(time, supply, np.zeros_like(time), VDD, 1e-9, 4e-9, False, 0.0,
                             outputs)
    time, supply, outputs = quiescence_case(1.01 * LIMIT_V, 0.0)
    with pytest.raises(MeasureError, match="mV off"):
        measure.event_energy(time, supply, np.zeros_like(time), VDD, 1e-9, 4e-9, True, 0.0,
                             outputs)


def test_worst_output_in_either_order():
    time, supply, _ = quiescence_case(0.0, 0.0)
    near = np.full_like(time, 0.2 * LIMIT_V)
    far = np.full_like(time, 0.7 * LIMIT_V)
    for outputs in ({"Q": (near, 0.0), "Q_N": (far, 0.0)}, {"Q": (far, 0.0), "Q_N": (near, 0.0)}):
        worst, _ = measure.check_quiescent(time, supply, outputs, 0.8e-9,
                                           measure.quiet_threshold(1e-4), VDD, "case")
        assert worst == pytest.approx(0.7 * LIMIT_V, rel=1e-6)


def test_missing_or_garbled_quiescence_input_fails():
    time, supply, outputs = quiescence_case(0.0, 0.0)
    with pytest.raises(MeasureError, match="no output"):
        measure.check_quiescent(time, supply, {}, 0.8e-9, 1e-7, VDD, "case")
    with pytest.raises(MeasureError, match="differ in length"):
        measure.check_quiescent(time, supply, {"Q": (np.zeros(10), 0.0)}, 0.8e-9, 1e-7, VDD,
                                "case")
    with pytest.raises(MeasureError, match="outside the run"):
        measure.check_quiescent(time, supply, outputs, 5e-9, 1e-7, VDD, "case")
    with pytest.raises(MeasureError, match="not all finite"):
        measure.judge_quiescence({"Q": (float("nan"), 0.0)}, 0.0, 1e-7, VDD, "case")
    with pytest.raises(MeasureError, match="no quiet threshold"):
        measure.quiet_threshold(0.0)
