# ----------------------------------------------------------------------
# test_hidden.py: still states, when text and hidden tables
# ----------------------------------------------------------------------
import pytest

from chelta import cells, jobs, liberty
from chelta.checks import energy
from chelta.checks.energy import GateError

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
    assert jobs.output_after(flop, moving, "CLK", "rise") == 1
    assert jobs.output_after(flop, dict(moving, D=0, Q=1), "CLK", "rise") == 0


def test_clear_moves_q_and_stays_out_of_hidden_states():
    flop = cell("dfrtp_4")
    state = {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 1}
    assert jobs.output_after(flop, state, "RESET_B", "fall") == 0
    assert jobs.output_after(flop, state, "RESET_B", "rise") == 1
    for pin in ("CLK", "D"):
        for edge in ("rise", "fall"):
            assert all(s["RESET_B"] == 1 for s in jobs.hidden_states(flop, pin, edge))


@pytest.mark.parametrize("name", ["dfxtp_1", "dfrtp_4"])
def test_when_text_from_each_state_and_back(name):
    flop = cell(name)
    for pin in flop["hidden"]:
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
