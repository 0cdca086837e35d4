# ----------------------------------------------------------------------
# test_energy.py: stage fit, unseen-point errors, thesis split
# ----------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from chelta import energy
from chelta.energy import EnergyError, FitError, FitResult

CASES = Path(__file__).resolve().parent / "cases" / "energy"

# Device placeholders and model truth
BETA   = 4.6e-4       # A/V^2
VTN    = 0.6          # V
VTP    = 1.03         # V
VDD    = 1.8          # V
A_TRUE = 40.0
B_TRUE = 0.5
NOISE  = 5e-18        # J, pseudo-noise sigma

LIMITS = {"percent": 5.0, "joule": 2e-15}

# Kit grid of dfxtp_1 CLK to Q
SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]   # ns
LOADS = [0.5, 1.31, 3.43, 9.0, 23.6, 61.8, 162.0]                         # fF


def near(expected, rel=1e-6):
    # pytest's default absolute tolerance of 1e-12 would pass any energy in J
    return pytest.approx(expected, rel=rel, abs=0)


def model(tau, load, a=A_TRUE, b=B_TRUE):
    short = BETA / 24 * tau * (VTP - VTN) ** 3
    ratio = load / (BETA * tau * VDD)
    return short / (1 + a * ratio ** b)


def grid_points(noise=0.0):
    points = [{"tau": slew * 1e-9 / 0.6, "load": load * 1e-15}
              for slew in SLEWS for load in LOADS]
    offsets = np.random.default_rng(1).normal(0.0, noise, len(points)) if noise \
        else np.zeros(len(points))
    for point, offset in zip(points, offsets):
        point["short_circuit"] = model(point["tau"], point["load"]) + offset
    return points


def fit(points, **options):
    return energy.fit_stage(points, BETA, VTN, VTP, VDD, "rise", **options)


def known_fit():
    return FitResult(edge="rise", a=A_TRUE, b=B_TRUE, a_error=0.0, b_error=0.0, count=49,
                     rms=0.0, evaluations=1, beta=BETA, vtn=VTN, vtp=VTP, vdd=VDD)


# ----------------------------------------------------------------------
# Short-circuit term
# ----------------------------------------------------------------------
def test_short_circuit_is_half_the_pair():
    # beta/24 * 1 ns * 0.43^3, written out
    assert energy.short_circuit_per_edge(BETA, 1e-9, VTN, VTP) == near(1.52387e-15, rel=1e-5)
    pair = BETA / 12 * 1e-9 * (VTP - VTN) ** 3
    assert energy.short_circuit_per_edge(BETA, 1e-9, VTN, VTP) == near(pair / 2)
    taus = np.array([1e-11, 1e-9])
    assert energy.short_circuit_per_edge(BETA, taus, VTN, VTP) == near(
        [1.52387e-17, 1.52387e-15], rel=1e-5)


def test_short_circuit_refuses_bad_devices():
    assert energy.short_circuit_per_edge(BETA, 1e-9, VTN, VTN + 0.01) > 0
    with pytest.raises(EnergyError):
        energy.short_circuit_per_edge(BETA, 1e-9, VTN, VTN)
    with pytest.raises(EnergyError):
        energy.short_circuit_per_edge(0.0, 1e-9, VTN, VTP)
    with pytest.raises(EnergyError):
        energy.short_circuit_per_edge(BETA, 0.0, VTN, VTP)
    with pytest.raises(EnergyError):
        energy.short_circuit_per_edge(BETA, 1e-9, math.nan, VTP)


# ----------------------------------------------------------------------
# Fit on the synthetic grid
# ----------------------------------------------------------------------
def test_fit_recovers_model_without_noise():
    result = fit(grid_points())
    assert result.count == 49
    assert result.a == near(A_TRUE, rel=1e-5)
    assert result.b == near(B_TRUE, rel=1e-5)
    assert result.rms < 1e-21


def test_fit_recovers_model_with_noise():
    result = fit(grid_points(NOISE))
    for value, error, truth in ((result.a, result.a_error, A_TRUE),
                                (result.b, result.b_error, B_TRUE)):
        assert 0 < error
        assert abs(value - truth) <= 3 * error
    assert result.a_error < 0.1 * A_TRUE
    assert result.b_error < 0.1 * B_TRUE
    assert 0.5 * NOISE < result.rms < 1.5 * NOISE


def test_fit_takes_its_figure_by_key():
    points = [dict(p, difference=p.pop("short_circuit")) for p in grid_points()]
    assert fit(points, key="difference").a == near(A_TRUE, rel=1e-5)
    with pytest.raises(FitError, match="short_circuit"):
        fit(points)


def test_predict_limits():
    result = known_fit()
    tau = 1e-9
    short = energy.short_circuit_per_edge(BETA, tau, VTN, VTP)
    assert result.predict(tau, 0.0) == near(short)
    assert result.predict(tau, 1e-15) == near(model(tau, 1e-15), rel=1e-12)

    # At 1 pF and 1 ns, x is 1.2077 and 1 + a x^b is 44.958
    assert result.predict(tau, 1e-12) == near(short / 44.958, rel=1e-4)
    grid = result.predict(np.array([1e-10, 1e-9]), np.array([1e-15, 1e-14]))
    assert grid.shape == (2,)
    with pytest.raises(EnergyError):
        result.predict(tau, -1e-18)


# ----------------------------------------------------------------------
# Fits that must fail
# ----------------------------------------------------------------------
def test_fit_one_evaluation_past_the_limit():
    needed = fit(grid_points(NOISE)).evaluations
    assert fit(grid_points(NOISE), max_evaluations=needed).evaluations == needed
    with pytest.raises(FitError, match="converge"):
        fit(grid_points(NOISE), max_evaluations=needed - 1)


def test_fit_that_grows_with_load_sits_on_a_bound():
    # Energy above the term and growing with load needs a < 0
    points = grid_points()
    for point in points:
        short = energy.short_circuit_per_edge(BETA, point["tau"], VTN, VTP)
        ratio = point["load"] / (BETA * point["tau"] * VDD)
        point["short_circuit"] = short * (1 + ratio)
    with pytest.raises(FitError, match="bound"):
        fit(points)


def test_fit_of_negative_differences_sits_on_a_bound():
    # The plan's difference on a real stage is mostly negative
    points = grid_points()
    for point in points:
        point["short_circuit"] = -0.5e-15 + 0.2 * point["short_circuit"]
    with pytest.raises(FitError):
        fit(points)


def test_bound_share_limit():
    for low, high in (energy.A_RANGE, energy.B_RANGE):
        share = energy.BOUND_SHARE
        assert not energy._on_bound(low * (1 + 1.1 * share), low, high)
        assert energy._on_bound(low * (1 + 0.9 * share), low, high)
        assert not energy._on_bound(high * (1 - 1.1 * share), low, high)
        assert energy._on_bound(high * (1 - 0.9 * share), low, high)


def test_fit_error_share_limit(monkeypatch):
    # The larger relative standard error of the two, just inside and just past
    result = fit(grid_points(20 * NOISE))
    share = max(result.a_error / result.a, result.b_error / result.b)
    monkeypatch.setattr(energy, "ERROR_SHARE", 1.1 * share)
    fit(grid_points(20 * NOISE))
    monkeypatch.setattr(energy, "ERROR_SHARE", 0.9 * share)
    with pytest.raises(FitError, match="do not determine"):
        fit(grid_points(20 * NOISE))


def test_fit_without_error_estimate():
    # With no load anywhere, a and b do not change the model
    points = [dict(point, load=0.0) for point in grid_points()]
    for point in points:
        point["short_circuit"] = model(point["tau"], 0.0)
    with pytest.raises(FitError, match="standard error"):
        fit(points)


def test_fit_point_count_limit():
    points = grid_points()
    chosen = [points[k] for k in (0, 24, 48)]
    assert fit(chosen).b == near(B_TRUE, rel=1e-4)
    with pytest.raises(FitError, match="points"):
        fit(chosen[:2])
    with pytest.raises(FitError):
        fit([])


@pytest.mark.parametrize("key", ["tau", "load", "short_circuit"])
@pytest.mark.parametrize("value", [math.nan, math.inf, "37f", None])
def test_fit_refuses_garbled_value(key, value):
    points = grid_points()
    points[5][key] = value
    with pytest.raises(FitError):
        fit(points)


def test_fit_refuses_negative_load_and_missing_key():
    points = grid_points()
    points[3]["load"] = -1e-18
    with pytest.raises(FitError, match="negative"):
        fit(points)

    points = grid_points()
    del points[7]["short_circuit"]
    with pytest.raises(FitError, match="short_circuit"):
        fit(points)

    with pytest.raises(FitError):
        fit({"tau": 1e-9, "load": 1e-15, "short_circuit": 1e-16})


def test_fit_refuses_bad_devices():
    with pytest.raises(FitError):
        energy.fit_stage(grid_points(), BETA, VTP, VTN, VDD, "rise")
    with pytest.raises(FitError):
        energy.fit_stage(grid_points(), BETA, VTN, VTP, math.nan, "rise")
    with pytest.raises(FitError):
        energy.fit_stage(grid_points(), -BETA, VTN, VTP, VDD, "rise")


# ----------------------------------------------------------------------
# Error table
# ----------------------------------------------------------------------
def offset_points(cases):
    """Points whose measured value is the known model less an offset in fJ."""
    result = known_fit()
    points = []
    for k, (measured, offset) in enumerate(cases):
        tau, load = 0.05e-9 + 0.2e-9 * k, 2e-15 + 5e-15 * k
        points.append({"tau": tau, "load": load, "short_circuit": measured * 1e-15,
                       "offset": offset})
    return result, points


def shifted_fit(points):
    # A fit whose prediction at each point is the measured value plus its offset
    class Shifted:
        edge = "rise"

        def predict(self, tau, load):
            return np.array([p["short_circuit"] + p["offset"] * 1e-15 for p in points])
    return Shifted()


@pytest.mark.parametrize("cases, worst", [
    # 3 fJ on 100 fJ uses 60 % of its 5 fJ bound, 1.5 fJ on 1 fJ uses 75 % of 2 fJ
    ([(100.0, 3.0), (1.0, -1.5)], 1),
    ([(1.0, -1.5), (100.0, 3.0)], 0),
    ([(100.0, -4.5), (1.0, 1.0)], 0),
    ([(1.0, 1.0), (100.0, -4.5)], 1),
])
def test_error_table_worst_by_share_in_both_orders(cases, worst):
    _, points = offset_points(cases)
    table = energy.error_table(shifted_fit(points), points, LIMITS)
    assert table.worst_index == worst
    for row, (measured, offset) in zip(table.rows, cases):
        assert row.error == near(offset * 1e-15, rel=1e-6)
        assert row.allowed == near(max(0.05 * measured, 2.0) * 1e-15, rel=1e-9)
        assert row.share == near(abs(offset) / max(0.05 * measured, 2.0), rel=1e-6)


def test_error_table_against_the_model():
    points = [{"tau": 1e-9, "load": 1e-15, "short_circuit": model(1e-9, 1e-15) - 0.3e-15}]
    table = energy.error_table(known_fit(), points, LIMITS)
    assert table.worst.error == near(0.3e-15, rel=1e-6)
    assert table.worst.predicted == near(model(1e-9, 1e-15), rel=1e-12)


def test_error_table_refuses_bad_points():
    with pytest.raises(FitError):
        energy.error_table(known_fit(), [], LIMITS)
    points = [{"tau": math.nan, "load": 1e-15, "short_circuit": 1e-16}]
    with pytest.raises(FitError):
        energy.error_table(known_fit(), points, LIMITS)
    points = [{"tau": 1e-9, "load": 1e-15, "short_circuit": 1e-16}]
    with pytest.raises(FitError):
        energy.error_table(known_fit(), points, {"percent": 0.0, "joule": 2e-15})


# ----------------------------------------------------------------------
# Thesis split
# ----------------------------------------------------------------------
def measured_events():
    record = json.loads((CASES / "dfxtp_1_events.json").read_text())
    return record["vdd"], record["events"]


def test_split_of_measured_events():
    vdd, events = measured_events()
    for event in events:
        split = energy.thesis_split(event, vdd)
        assert split.rising == (event["edge"] == "rise")
        assert split.supply == near(vdd * event["supply_charge"])
        assert split.internal == event["internal"]
        assert split.stored + split.dissipated + split.internal == near(split.supply,
                                                                               rel=1e-3)
        half = 0.5 * event["load"] * vdd ** 2
        if split.rising:
            charge = event["load_charge"]
            assert split.stored == near(charge ** 2 / (2 * event["load"]), rel=1e-12)
            assert split.dissipated == near(vdd * charge - split.stored, rel=1e-12)

            # The 162 fF window closes with 0.23 % of the charge still to come
            assert split.stored == near(half, rel=5e-3)
            assert split.dissipated == near(half, rel=5e-3)
        else:
            assert split.stored == split.dissipated == 0.0


def rising_event(load_share=1.0, internal_share=0.0):
    load = 10e-15
    load_charge = load * VDD * load_share
    supply_charge = 30e-15 + load_charge
    internal = VDD * (supply_charge - load_charge) + internal_share * VDD * supply_charge
    return {"supply_charge": supply_charge, "load_charge": load_charge,
            "internal": internal, "load": load}


def test_split_sum_limit():
    share = energy.SPLIT_SHARE
    energy.thesis_split(rising_event(internal_share=0.9 * share), VDD)
    energy.thesis_split(rising_event(internal_share=-0.9 * share), VDD)
    with pytest.raises(EnergyError, match="add"):
        energy.thesis_split(rising_event(internal_share=1.1 * share), VDD)
    with pytest.raises(EnergyError, match="add"):
        energy.thesis_split(rising_event(internal_share=-1.1 * share), VDD)


def test_split_load_charge_limit():
    share = energy.LOAD_CHARGE_SHARE
    energy.thesis_split(rising_event(load_share=1 - 0.9 * share), VDD)
    energy.thesis_split(rising_event(load_share=1 + 0.9 * share), VDD)
    with pytest.raises(EnergyError, match="load charge"):
        energy.thesis_split(rising_event(load_share=1 - 1.1 * share), VDD)
    with pytest.raises(EnergyError, match="load charge"):
        energy.thesis_split(rising_event(load_share=1 + 1.1 * share), VDD)


def test_split_of_falling_event_with_short_window():
    vdd, events = measured_events()
    fall = dict(events[1], load_charge=0.5 * events[1]["load_charge"])
    split = energy.thesis_split(fall, vdd)
    assert not split.rising
    assert split.supply == near(fall["internal"], rel=1e-3)


def test_split_refuses_inconsistent_events():
    # Falling event filed with the rising internal energy
    vdd, events = measured_events()
    rise, fall = events[0], events[1]
    with pytest.raises(EnergyError, match="add"):
        energy.thesis_split(dict(fall, internal=rise["internal"]), vdd)

    # Load in fF where F is due
    with pytest.raises(EnergyError, match="load charge"):
        energy.thesis_split(dict(rise, load=rise["load"] * 1e15), vdd)

    with pytest.raises(EnergyError):
        energy.thesis_split(dict(rise, load=0.0), vdd)
    with pytest.raises(EnergyError):
        energy.thesis_split(dict(rise, supply_charge=math.nan), vdd)
    with pytest.raises(EnergyError):
        energy.thesis_split({k: v for k, v in rise.items() if k != "load_charge"}, vdd)
    with pytest.raises(EnergyError):
        energy.thesis_split(rise, 0.0)
    with pytest.raises(EnergyError):
        energy.thesis_split(dict(fall, supply_charge=-fall["supply_charge"],
                                 internal=-fall["internal"]), vdd)
