# ----------------------------------------------------------------------
# test_hidden.py: still states, when text and hidden tables
# ----------------------------------------------------------------------
import pytest

from chelta import cells, jobs, liberty
from chelta.checks import energy
from chelta.checks.energy import GateError
from chelta.measure import MeasureError

SCALE = {"time": 1e-9, "capacitance": 1e-12, "energy": 1e-12, "leakage": 1e-9}


def cell(name):
    return cells.find(cells.load(), name)


def test_clock_rise_is_still_only_where_d_equals_q():
    flop = cell("dfxtp_1")
    states = jobs.hidden_states(flop, "CLK", "rise")
    assert [jobs.when_of(s, "CLK") for s in states] == ["!D&!Q", "D&Q"]
    assert len(jobs.hidden_states(flop, "CLK", "fall")) == 4
    assert len(jobs.hidden_states(flop, "D", "rise")) == 4
    moving = {"CLK": 0, "D": 1, "Q": 0}
    assert jobs.stored_after(flop, moving, "CLK", "rise") == 1
    assert jobs.stored_after(flop, dict(moving, D=0, Q=1), "CLK", "rise") == 0


def test_clear_moves_q_and_its_low_states_are_still():
    flop = cell("dfrtp_4")
    state = {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 1}
    assert jobs.stored_after(flop, state, "RESET_B", "fall") == 0
    assert jobs.stored_after(flop, state, "RESET_B", "rise") == 1
    # With RESET_B low the clock edge leaves Q at 0 whatever D is
    low = [jobs.when_of(s, "CLK") for s in jobs.hidden_states(flop, "CLK", "rise")
           if not s["RESET_B"]]
    assert low == ["!D&!RESET_B&!Q", "D&!RESET_B&!Q"]
    # RESET_B's own edges are still only with Q at 0
    for edge in ("rise", "fall"):
        states = jobs.hidden_states(flop, "RESET_B", edge)
        assert len(states) == 4 and all(s["Q"] == 0 for s in states)


def test_scan_and_enable_follow_the_selected_data():
    scan = cell("sdfxtp_2")
    state = {"CLK": 0, "D": 0, "SCD": 1, "SCE": 1, "Q": 0}
    assert jobs.stored_after(scan, state, "CLK", "rise") == 1
    assert jobs.stored_after(scan, dict(state, SCE=0), "CLK", "rise") == 0
    assert len(jobs.hidden_states(scan, "SCE", "rise")) == 16
    enabled = cell("edfxtp_1")
    state = {"CLK": 0, "D": 1, "DE": 0, "Q": 0}
    assert jobs.stored_after(enabled, state, "CLK", "rise") == 0
    assert jobs.stored_after(enabled, dict(state, DE=1), "CLK", "rise") == 1
    assert jobs.stored_after(enabled, dict(state, Q=1, D=0), "CLK", "rise") == 1


def test_latch_and_clock_gate_logic():
    latch = cell("dlxtp_1")
    assert jobs.stored_after(latch, {"D": 1, "GATE": 0, "Q": 0}, "GATE", "rise") == 1
    assert jobs.stored_after(latch, {"D": 1, "GATE": 0, "Q": 0}, "D", "fall") == 0
    assert jobs.stored_after(latch, {"D": 1, "GATE": 1, "Q": 1}, "D", "fall") == 0
    assert [jobs.when_of(s, "D") for s in jobs.hidden_states(latch, "D", "rise")] == [
        "!GATE&!Q", "!GATE&Q"]
    gate = cell("dlclkp_1")
    assert jobs.stored_after(gate, {"CLK": 0, "GATE": 1, "GCLK": 0}, "CLK", "rise") == 1
    assert jobs.stored_after(gate, {"CLK": 0, "GATE": 0, "GCLK": 0}, "CLK", "rise") == 0
    # GATE falling while CLK is high leaves GCLK high until CLK falls
    assert jobs.stored_after(gate, {"CLK": 1, "GATE": 1, "GCLK": 1}, "GATE", "fall") == 1
    assert jobs.stored_after(gate, {"CLK": 1, "GATE": 0, "GCLK": 1}, "CLK", "fall") == 0
    assert [jobs.when_of(s, "CLK") for s in jobs.hidden_states(gate, "CLK", "rise")] == [
        "!GATE&!GCLK"]


def test_capture_that_cannot_write_the_state_fails():
    flop = dict(cell("edfxtp_1"), side={"DE": 0})
    with pytest.raises(MeasureError, match="do not write"):
        jobs.capture_sequence(flop, {"CLK": 0, "D": 1, "DE": 1, "Q": 1}, 0.0, 1.8)


@pytest.mark.parametrize("name", ["dfxtp_1", "dfrtp_4", "sdfxtp_2", "edfxtp_1", "dlxtp_1",
                                  "dlclkp_1"])
def test_when_text_from_each_state_and_back(name):
    flop = cell(name)
    for pin in jobs.hidden_pins(flop):
        for edge in ("rise", "fall"):
            for state in jobs.hidden_states(flop, pin, edge):
                when = jobs.when_of(state, pin)
                back = energy.parse_when(when, flop, pin)
                assert back == {k: v for k, v in state.items() if k != pin}


@pytest.mark.parametrize("when", ["D", "D&Q&Q", "D&!!Q", "D&SCE&Q", "", "CLK&D&Q"])
def test_garbled_when_fails(when):
    with pytest.raises(GateError):
        energy.parse_when(when, cell("dfxtp_1"), "CLK")


def test_hidden_groups_by_when_and_edge():
    points = {("CLK", "rise"): [{"when": "D&Q", "slew": s, "energy": e}
                                for s, e in ((1.5e-9, 19e-15), (0.01e-9, 18e-15))],
              ("CLK", "fall"): [{"when": w, "slew": 0.01e-9, "energy": 25e-15}
                                for w in ("D&Q", "D&!Q")],
              ("D", "rise"): [{"when": "CLK&Q", "slew": 0.01e-9, "energy": 5e-15}]}
    groups = liberty.hidden_groups(points, "CLK", SCALE)
    assert list(groups) == ["D&!Q", "D&Q"]
    assert set(groups["D&Q"]) == {"rise", "fall"} and set(groups["D&!Q"]) == {"fall"}
    index, values = groups["D&Q"]["rise"]
    assert index == pytest.approx([0.01, 1.5], rel=1e-9, abs=0) and values == pytest.approx([0.018, 0.019], rel=1e-9, abs=0)
    with pytest.raises(liberty.LibertyError, match="different indices"):
        liberty.hidden_index({("CLK", "rise"): points[("CLK", "rise")],
                              ("D", "rise"): points[("D", "rise")]}, SCALE)


def test_written_hidden_groups_read_back(tmp_path, kit_header):
    from test_liberty import LOADS, SLEWS, fake_results

    results = fake_results()
    results["hidden"] = {("CLK", "rise"): [{"when": "D&Q", "slew": s, "energy": e}
                                           for s, e in ((0.01e-9, 18e-15), (1.5e-9, 19e-15))],
                         ("CLK", "fall"): [{"when": w, "slew": s, "energy": 25e-15}
                                           for w in ("D&Q", "!D&Q") for s in (0.01e-9, 1.5e-9)]}
    flop = cell("dfxtp_1")
    path = liberty.write_cell_library(tmp_path / "cell.lib", "chelta write test", kit_header,
                                      "sky130_fd_sc_hd", flop, 20.0, results, SLEWS, LOADS)
    groups, units = energy.written_hidden(path, flop, "CLK")
    assert set(groups) == {"D&Q", "!D&Q"}
    assert set(groups["D&Q"]) == {"rise", "fall"} and set(groups["!D&Q"]) == {"fall"}
    assert groups["D&Q"]["rise"].lookup(0.755) == pytest.approx(18.5e-15, rel=1e-6, abs=0)
    assert energy.written_hidden(path, flop, "D")[0] == {}

    path.write_text(path.read_text().replace('when : "!D&Q";', ""))
    with pytest.raises(GateError, match="no when"):
        energy.written_hidden(path, flop, "CLK")


# ----------------------------------------------------------------------
# Hidden-power gate
# ----------------------------------------------------------------------
from chelta.table import Table

LIMITS = {"percent": 5.0, "joule": 2e-15, "grid": 0.2e-15}
UNITS  = {"time": 1e-9, "capacitance": 1e-12, "energy": 1e-12}
INDEX  = [0.01, 0.1, 1.5]
FJ     = 1e-15


def flat(value):
    return Table(INDEX, values=[value * FJ] * len(INDEX))


def clock_groups(rise_whens, fall_whens):
    groups = {}
    for when in rise_whens:
        groups.setdefault(when, {})["rise"] = flat(6.7)
    for when in fall_whens:
        groups.setdefault(when, {})["fall"] = flat(24.0 if when.endswith("!Q") else 40.7)
    return groups


def test_plan_of_the_written_groups():
    flop = cell("dfxtp_1")
    groups = clock_groups(["!D&!Q", "D&Q"], ["!D&!Q", "!D&Q", "D&!Q", "D&Q"])
    judged, moving, slews = energy.hidden_plan(flop, "CLK", "rise", groups, UNITS)
    assert sorted(judged) == ["!D&!Q", "D&Q"] and moving == {}
    assert [role for _, role in slews] == ["unseen", "unseen", "grid"]
    assert slews[-1][0] == pytest.approx(0.1e-9, rel=1e-9, abs=0)
    assert all(state["CLK"] == 0 for state, _ in judged.values())


def test_inverted_whens_leave_still_states_at_zero():
    flop = cell("dfxtp_1")
    groups = clock_groups(["!D&Q", "D&!Q"], [])
    judged, moving, _ = energy.hidden_plan(flop, "CLK", "rise", groups, UNITS)
    assert sorted(judged) == ["!D&!Q", "D&Q"]
    for _, table in judged.values():
        assert table.lookup(0.3) == 0.0
    assert sorted(moving) == ["!D&Q", "D&!Q"]
    assert moving["D&!Q"] == {"CLK": 0, "D": 1, "Q": 0}


def run(when, slew, energy_fj):
    return {"when": when, "slew": slew, "energy": energy_fj * FJ}


def test_still_state_without_group_fails_on_its_value():
    flop = cell("dfxtp_1")
    judged, _, slews = energy.hidden_plan(flop, "CLK", "rise", clock_groups(["!D&Q"], []),
                                          UNITS)
    tables = {when: table for when, (_, table) in judged.items()}
    points = [run(when, slew, 6.7) for when in judged for slew, _ in slews]
    roles = [role for _ in judged for _, role in slews]
    verdicts = energy.hidden_verdicts(points, roles, tables, UNITS, LIMITS, "rise")
    passed, text = energy.outcome("dfxtp_1/CLK/hidden/rise", verdicts, {})
    assert not passed
    assert "table 0.000 fJ, run 6.700 fJ" in text


@pytest.mark.parametrize("error, role, passed", [
    (2.01, "unseen", False), (1.99, "unseen", True), (-2.01, "unseen", False),
    (0.201, "grid", False), (0.199, "grid", True), (-0.201, "grid", False)])
def test_hidden_bounds_just_past_both_ways(error, role, passed):
    tables = {"D&Q": flat(20.0)}
    verdicts = energy.hidden_verdicts([run("D&Q", 0.3e-9, 20.0 - error)], [role], tables,
                                      UNITS, LIMITS, "rise")
    assert verdicts[0].passed is passed
    assert verdicts[0].allowed == pytest.approx(LIMITS["joule" if role == "unseen" else "grid"],
                                                rel=1e-9, abs=0)


def test_runs_sorted_into_grid_and_unseen_in_plan_order():
    # The same energy passes the 2 fJ bound at an unseen slew and fails 0.2 fJ at the grid
    tables = {"D&Q": flat(20.0), "!D&!Q": flat(20.0)}
    points = [run(w, s, 21.0) for w in ("D&Q", "!D&!Q") for s in (0.02e-9, 0.1e-9)]
    roles = ["unseen", "grid", "unseen", "grid"]
    verdicts = energy.hidden_verdicts(points, roles, tables, UNITS, LIMITS, "rise")
    assert [v.passed for v in verdicts] == [True, False, True, False]
    flipped = energy.hidden_verdicts(points, roles[::-1], tables, UNITS, LIMITS, "rise")
    assert [v.passed for v in flipped] == [False, True, False, True]


def test_garbled_hidden_runs_fail():
    tables = {"D&Q": flat(20.0)}
    with pytest.raises(GateError, match="planned"):
        energy.hidden_verdicts([run("D&Q", 0.3e-9, 20.0)], [], tables, UNITS, LIMITS, "rise")
    with pytest.raises(GateError, match="no table"):
        energy.hidden_verdicts([run("!D&Q", 0.3e-9, 20.0)], ["grid"], tables, UNITS, LIMITS,
                               "rise")
    with pytest.raises(GateError, match="role"):
        energy.hidden_verdicts([run("D&Q", 0.3e-9, 20.0)], ["middle"], tables, UNITS, LIMITS,
                               "rise")
    with pytest.raises(GateError, match="no rise_power"):
        energy.hidden_plan(cell("dfxtp_1"), "CLK", "rise", clock_groups([], ["D&Q"]), UNITS)


def test_group_found_whatever_the_order_of_its_terms():
    flop = cell("dfxtp_1")
    groups = {"Q&D": {"rise": flat(6.7)}, "!D&!Q": {"rise": flat(6.4)}}
    judged, moving, _ = energy.hidden_plan(flop, "CLK", "rise", groups, UNITS)
    assert moving == {}
    assert judged["D&Q"][1].lookup(0.3) == pytest.approx(6.7 * FJ, rel=1e-9, abs=0)
    with pytest.raises(GateError, match="two rise_power groups"):
        energy.hidden_plan(flop, "CLK", "rise", dict(groups, **{"D&Q": {"rise": flat(6.7)}}),
                           UNITS)



# ----------------------------------------------------------------------
# State set-up in a run
# ----------------------------------------------------------------------
def hidden_run(tmp_path, kit_header, name, pin, edge, states):
    from chelta import spice
    from chelta.kit import Kit

    kit = Kit("sky130hd")
    flop = cell(name)
    netlist = tmp_path / "kit.spice"
    netlist.write_text(kit.plain_netlist(flop["name"]))
    spice.stage(tmp_path / "run", netlist)
    context = jobs.Context(kit, "tt", kit_header, tmp_path / "run" / "cell.spice",
                           tmp_path / "run")
    return jobs.hidden_power(context, flop, pin, edge, states, [0.1224745e-9])


@pytest.mark.ngspice
def test_latch_state_is_reached_and_held(tmp_path, kit_header):
    states = jobs.hidden_states(cell("dlxtp_1"), "D", "rise")
    points = hidden_run(tmp_path, kit_header, "dlxtp_1", "D", "rise", states)["points"]
    assert [p["when"] for p in points] == ["!GATE&!Q", "!GATE&Q"]
    assert all(0 < p["energy"] < 50e-15 for p in points)


@pytest.mark.ngspice
def test_hidden_sequence_that_misses_the_state_fails(tmp_path, kit_header, monkeypatch):
    written = jobs.capture_sequence

    def no_capture(cell, state, start, vdd):
        waves, end = written(cell, state, start, vdd)
        waves[cell["clock"]] = [(t, 0.0) for t, _ in waves[cell["clock"]]]
        return waves, end

    monkeypatch.setattr(jobs, "capture_sequence", no_capture)
    # GATE never opens, so Q keeps its power-up level and one state is missed
    with pytest.raises(MeasureError, match="before the edge"):
        hidden_run(tmp_path, kit_header, "dlxtp_1", "D", "rise",
                   jobs.hidden_states(cell("dlxtp_1"), "D", "rise"))
