# ----------------------------------------------------------------------
# test_stage.py: output-stage copy, charges and differencing
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from chelta import jobs, measure, stage
from chelta.devices import DeviceError
from chelta.kit import Kit
from chelta.stage import StageError

CASE = Path(__file__).resolve().parent / "cases" / "stage" / "two_finger_stage.spice"
VDD  = 1.8


def copied():
    return stage.stage_netlist(CASE.read_text(), "stagecase", "Y")


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines()
            if line and not line.startswith(("*", "."))}


# ----------------------------------------------------------------------
# Stage copy
# ----------------------------------------------------------------------
def test_stage_devices_have_their_drains_on_the_output():
    found, placed, text = copied()
    lines = lines_of(text)
    assert found["gate"] == "g1"
    assert sorted(d["name"] for d in placed) == ["X2", "X3", "X4", "X5"]
    assert {d["name"]: d["kind"] for d in placed} == {"X2": "nmos", "X3": "nmos",
                                                     "X4": "pmos", "X5": "pmos"}
    assert "X0" not in lines and "X1" not in lines

    # Written as drawn
    assert lines["X2"].split()[1:6] == ["out", "in", "vgnd", "vgnd", "sky130_fd_pr__nfet_01v8"]
    assert "ad=0.169" in lines["X2"] and "as=0.08775" in lines["X2"]

    # Source on the output: turned round with its diffusion figures
    assert lines["X3"].split()[1:5] == ["out", "in", "vgnd", "vgnd"]
    assert "ad=0.182" in lines["X3"] and "as=0.0877" in lines["X3"]
    assert "pd=1.86" in lines["X3"] and "ps=0.92" in lines["X3"]
    assert lines["X4"].split()[1:5] == ["out", "in", "vpwr", "vpwr"]
    assert "ad=0.135" in lines["X4"] and "as=0.305" in lines["X4"]


def test_stage_capacitors_on_its_nets():
    _, _, text = copied()
    lines = lines_of(text)
    assert lines["Cw0"].split()[1:] == ["out", "vgnd", "7.69e-17"]
    assert lines["Cw1"].split()[1:] == ["out", "in", "8.125e-17"]
    assert lines["Cw2"].split()[1:] == ["in", "vpwr", "1.5529e-16"]
    assert lines["Cw6"].split()[1:] == ["in", "vgnd", "1.816e-16"]
    assert lines["Cw7"].split()[1:] == ["vpwr", "out", "1.1118e-16"]

    # Another net of the cell is held quiet at vgnd
    assert lines["Cw3"].split()[1:] == ["out", "vgnd", "2.15e-18"]

    # Off the stage's nets
    assert "Cw4" not in lines and "Cw5" not in lines
    assert text.splitlines()[1] == f".subckt {stage.SUBCKT} in out vpwr vgnd"


def test_stage_refuses_what_it_cannot_copy():
    text = CASE.read_text()
    with pytest.raises(StageError, match="R"):
        stage.stage_netlist(text.replace(".ends", "R9 Y n_far 10\n.ends"), "stagecase", "Y")
    with pytest.raises(StageError, match="bulk"):
        stage.stage_netlist(text.replace("w=1 l=0.15\nX5", "w=1 l=0.15\nX5").replace(
            "X5 Y g1 VPWR VPB", "X5 Y g1 VPWR n_well"), "stagecase", "Y")
    with pytest.raises(DeviceError):
        stage.stage_netlist(text, "stagecase", "n_far")
    with pytest.raises(DeviceError):
        stage.stage_netlist(text, "othercell", "Y")


@pytest.mark.parametrize("cell, output, fingers", [
    ("sky130_fd_sc_hd__inv_1", "Y", 1),
    ("sky130_fd_sc_hd__dfxtp_1", "Q", 1),
    ("sky130_fd_sc_hd__dfrtp_4", "Q", 4),
    ("sky130_fd_sc_hd__dlclkp_1", "GCLK", 1),
])
def test_stage_of_kit_netlists_has_every_finger(cell, output, fingers):
    # The kit writes some stage devices with their source on the output
    text = Kit("sky130hd").plain_netlist(cell)
    _, placed, copy = stage.stage_netlist(text, cell, output)
    assert sum(d["kind"] == "nmos" for d in placed) == fingers
    assert sum(d["kind"] == "pmos" for d in placed) == fingers
    for line in lines_of(copy).values():
        if line.startswith(("X", "x")):
            assert line.split()[1:3] == ["out", "in"]


def test_current_vector():
    _, placed, _ = copied()
    names = [stage.current_vector(d) for d in placed if d["kind"] == "nmos"]
    assert names == ["@m.xstage.x2.msky130_fd_pr__nfet_01v8[id]",
                     "@m.xstage.x3.msky130_fd_pr__nfet_01v8[id]"]


# ----------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------
def test_stage_points_roles():
    points = stage.stage_points([1e-11, 1e-10], [1e-15, 1e-14, 1e-13], [2e-11], [2e-15, 2e-14])
    roles = [p[0] for p in points]
    assert roles.count("grid") == 6
    assert roles.count("unseen") == 2
    assert [p for p in points if p[0] == "check"] == [("check", 1e-9, 1e-15),
                                                        ("check", 20e-9, 1e-15)]
    references = [p for p in points if p[0] == "reference"]
    assert [p[2] for p in references] == [1e-15, 2e-15, 1e-14, 2e-14, 1e-13]
    assert all(p[1] == stage.SHORTEST_RAMP for p in references)


# ----------------------------------------------------------------------
# Forward channel charge
# ----------------------------------------------------------------------
def ramp_wave(rising):
    time = np.linspace(0, 2e-9, 2001)
    output = np.interp(time, [0, 0.5e-9, 1.5e-9, 2e-9], [-0.2, -0.2, 1.6, 1.6] if rising
                       else [2.0, 2.0, 0.2, 0.2])
    return time, output


@pytest.mark.parametrize("rising", [True, False])
def test_forward_charge_counts_one_sense(rising):
    time, output = ramp_wave(rising)
    current = np.full_like(time, 1e-6)
    rail = 0.0 if rising else VDD
    charge = stage.forward_charge(time, current, output, rail, rising)

    # The output is past the rail for the first 0.5 ns plus 1/9 of the ramp
    forward = 2e-9 - (0.5e-9 + 1e-9 / 9)
    assert charge == pytest.approx(1e-6 * forward, rel=2e-3, abs=0)

    # An output that stays beyond the rail carries only reverse charge
    beyond = np.full_like(time, -0.2 if rising else VDD + 0.2)
    assert stage.forward_charge(time, current, beyond, rail, rising) == 0.0


def test_forward_charge_refuses_bad_waves():
    time, output = ramp_wave(True)
    with pytest.raises(StageError):
        stage.forward_charge(time, np.full_like(time, -1e-6), output, 0.0, True)
    current = np.full_like(time, 1e-6)
    current[5] = math.nan
    with pytest.raises(measure.MeasureError):
        stage.forward_charge(time, current, output, 0.0, True)
    with pytest.raises(measure.MeasureError):
        stage.forward_charge(time, current[:-1], output, 0.0, True)


# ----------------------------------------------------------------------
# Point reduction
# ----------------------------------------------------------------------
CHANNEL = "@m.xstage.x2.msky130_fd_pr__nfet_01v8[id]"


def integrator_data(end_share=0.0, rising=True):
    time = np.linspace(0, 4e-9, 4001)
    old, new = (0.0, VDD) if rising else (VDD, 0.0)
    output = np.interp(time, [0, 1e-9, 1.2e-9, 4e-9], [old, old, new, new])
    output[-1] = new + (end_share * VDD if not rising else -end_share * VDD)
    step = np.interp(time, [0, 1e-9, 1.2e-9, 4e-9], [0, 0, 1, 1])
    return {"time": time, "v(out)": output, "v(qsupply)": -30.0 * step,
            "v(qload)": (10.0 if rising else -10.0) * step, "v(qgate)": 3.7 * step,
            CHANNEL: 1e-7 * (1 + step)}


def test_reduce_point_energies():
    point = stage.reduce_point(integrator_data(), {"role": "grid", "tau": 2e-10, "load": 1e-14,
                                                   "edge": "rise"}, VDD, [CHANNEL])
    assert point["supply_charge"] == pytest.approx(30e-15, rel=1e-9, abs=0)
    assert point["load_charge"] == pytest.approx(10e-15, rel=1e-9, abs=0)
    assert point["internal"] == pytest.approx(VDD * 20e-15, rel=1e-9, abs=0)
    assert point["gate_charge"] == pytest.approx(3.7e-15, rel=1e-9, abs=0)

    fall = stage.reduce_point(integrator_data(rising=False), {"role": "grid", "tau": 2e-10,
                                                              "load": 1e-14, "edge": "fall"},
                              VDD, [CHANNEL])
    assert fall["internal"] == pytest.approx(VDD * 30e-15, rel=1e-9, abs=0)


def test_reduce_point_settling_limit():
    share = stage.SETTLED_SHARE
    point = {"role": "grid", "tau": 2e-10, "load": 1e-14, "edge": "rise"}
    stage.reduce_point(integrator_data(0.9 * share), point, VDD, [CHANNEL])
    with pytest.raises(StageError, match="ends"):
        stage.reduce_point(integrator_data(1.1 * share), point, VDD, [CHANNEL])


def test_reduce_point_refuses_a_stale_or_reversed_run():
    point = {"role": "grid", "tau": 2e-10, "load": 1e-14, "edge": "rise"}
    data = integrator_data()
    data[CHANNEL] = np.full_like(data["time"], 1.13e-13)
    with pytest.raises(StageError, match="stale"):
        stage.reduce_point(data, point, VDD, [CHANNEL])

    # A falling output filed as a rise
    with pytest.raises((StageError, measure.MeasureError)):
        stage.reduce_point(integrator_data(rising=False), point, VDD, [CHANNEL])


def gate_points(charges):
    return [{"tau": 1e-10 * (k + 1), "load": 1e-15, "gate_charge": q}
            for k, q in enumerate(charges)]


def test_gate_charge_limit_in_both_orders():
    share = stage.GATE_CHARGE
    stage.check_gate_charge(gate_points([3.7e-15, 3.7e-15, 3.7e-15 * (1 + 0.9 * share)]))
    off = 3.7e-15 * (1 + 1.1 * share)
    with pytest.raises(StageError, match="at tau 3e-10"):
        stage.check_gate_charge(gate_points([3.7e-15, 3.7e-15, off]))
    with pytest.raises(StageError, match="at tau 1e-10"):
        stage.check_gate_charge(gate_points([off, 3.7e-15, 3.7e-15]))
    with pytest.raises(StageError):
        stage.check_gate_charge(gate_points([math.nan, 3.7e-15, 3.7e-15]))


# ----------------------------------------------------------------------
# Differencing
# ----------------------------------------------------------------------
def synthetic_points(edge, offset):
    """Internal energy = capacitive offset of the edge + a known short-circuit part."""
    points = []
    for load in (1e-15, 1e-14):
        base = offset * (1 + load / 1e-14)
        points.append({"role": "reference", "tau": stage.SHORTEST_RAMP, "load": load,
                       "edge": edge, "internal": base})
        for tau in (1e-10, 1e-9):
            points.append({"role": "grid", "tau": tau, "load": load, "edge": edge,
                           "internal": base + 2e-15 * tau / 1e-9 / (1 + load / 1e-14)})
    return points


@pytest.mark.parametrize("edge, offset", [("rise", 5e-15), ("fall", -1.5e-15)])
def test_difference_removes_the_edge_offset(edge, offset):
    out = stage.differenced(synthetic_points(edge, offset))
    assert len(out) == 4
    for point in out:
        expected = 2e-15 * point["tau"] / 1e-9 / (1 + point["load"] / 1e-14)
        assert point["difference"] == pytest.approx(expected, rel=1e-9, abs=0)


def test_difference_needs_a_reference_at_each_load():
    points = [p for p in synthetic_points("rise", 5e-15)
              if not (p["role"] == "reference" and p["load"] == 1e-14)]
    with pytest.raises(StageError, match="reference"):
        stage.differenced(points)


# ----------------------------------------------------------------------
# Stored results
# ----------------------------------------------------------------------
def stored():
    points = [dict(p, short_circuit=1e-16) for p in synthetic_points("rise", 5e-15)]
    return {"kind": "stage_energy", "edge": "rise", "points": points}


def test_read_points_accepts_a_whole_result():
    assert len(stage.read_points(stored(), "rise", "case")) == 6


@pytest.mark.parametrize("damage", [
    lambda r: r.update(kind="hidden_power"),
    lambda r: r.update(edge="fall"),
    lambda r: r.update(points=[]),
    lambda r: r["points"][2].pop("short_circuit"),
    lambda r: r["points"][2].update(internal=math.nan),
    lambda r: r["points"][2].update(load="1f"),
    lambda r: r["points"][2].update(role="middle"),
])
def test_read_points_refuses_garbled_results(damage):
    result = stored()
    damage(result)
    with pytest.raises(StageError):
        stage.read_points(result, "rise", "case")


# ----------------------------------------------------------------------
# Stage ramp in the cell's transient
# ----------------------------------------------------------------------
@pytest.mark.parametrize("output_rising", [True, False])
def test_stage_ramp_of_a_straight_gate_edge(output_rising):
    time = np.linspace(0, 1e-9, 10001)
    levels = [VDD, VDD, 0, 0] if output_rising else [0, 0, VDD, VDD]
    gate = np.interp(time, [0, 0.3e-9, 0.36e-9, 1e-9], levels)
    assert jobs.stage_ramp(time, gate, VDD, output_rising, 0.1e-9, 1e-9) == \
        pytest.approx(60e-12, rel=1e-3, abs=0)

    # A gate that moves with the output is not this stage's input
    with pytest.raises(measure.MeasureError):
        jobs.stage_ramp(time, gate, VDD, not output_rising, 0.1e-9, 1e-9)
