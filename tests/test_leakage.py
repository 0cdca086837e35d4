# ----------------------------------------------------------------------
# test_leakage.py: leakage states written by a transient
# ----------------------------------------------------------------------
import pytest

from chelta import cells, jobs, spice
from chelta.kit import Kit
from chelta.measure import MeasureError


def leakage_run(tmp_path, kit_header):
    kit = Kit("sky130hd")
    cell = cells.find(cells.load(), "dfxtp_1")
    netlist = tmp_path / "kit.spice"
    netlist.write_text(kit.plain_netlist(cell["name"]))
    spice.stage(tmp_path / "run", netlist)
    context = jobs.Context(kit, "tt", kit_header, tmp_path / "run" / "cell.spice",
                           tmp_path / "run")
    return jobs.leakage(context, cell)


def test_state_names():
    cell = cells.find(cells.load(), "dfxtp_1")
    names = [jobs.when_text(state) for state in jobs.cell_states(cell)]
    assert len(set(names)) == 8
    assert names[0] == "!CLK&!D&!Q" and names[-1] == "CLK&D&Q"
    assert "CLK&!D&Q" in names


@pytest.mark.ngspice
def test_every_state_written_and_read(tmp_path, kit_header):
    result = leakage_run(tmp_path, kit_header)
    assert [s["when"] for s in result["states"]] == [
        jobs.when_text(s) for s in jobs.cell_states(cells.find(cells.load(), "dfxtp_1"))]
    for state in result["states"]:
        assert 1e-12 < state["power"] < 1e-9


@pytest.mark.ngspice
def test_sequence_that_misses_the_state_fails(tmp_path, kit_header, monkeypatch):
    written = jobs.capture_sequence

    def no_capture(cell, state, start, vdd):
        waves, end = written(cell, state, start, vdd)
        clock = cell["clock"]
        waves[clock] = [(t, 0.0) for t, _ in waves[clock]]
        return waves, end

    monkeypatch.setattr(jobs, "capture_sequence", no_capture)
    with pytest.raises(MeasureError):
        leakage_run(tmp_path, kit_header)


def test_clear_states_follow_the_legal_expression():
    cell = cells.find(cells.load(), "dfrtp_4")
    names = [jobs.when_text(state) for state in jobs.cell_states(cell)]
    assert len(names) == 12
    assert "!CLK&!D&!RESET_B&!Q" in names and "!CLK&!D&!RESET_B&Q" not in names


def test_legal_expression_values_and_names():
    state = {"RESET_B": 0, "Q": 1}
    assert jobs.legal("RESET_B | !Q", state) is False
    assert jobs.legal("RESET_B | !Q", dict(state, Q=0)) is True
    assert jobs.legal("(RESET_B & Q) | !Q", dict(state, RESET_B=1)) is True
    assert jobs.legal("", state) is True
    with pytest.raises(MeasureError, match="names"):
        jobs.legal("SET_B | !Q", state)


def test_side_pins_stay_inactive_while_the_output_is_written():
    cell = cells.find(cells.load(), "dfrtp_4")
    state = {"CLK": 0, "D": 1, "RESET_B": 0, "Q": 0}
    waves, written = jobs.capture_sequence(cell, state, 0.0, 1.8)
    reset = waves["RESET_B"]
    assert reset[0] == (0.0, 1.8) and reset[-1][1] == 0.0
    rise = [t for t, v in waves["CLK"] if v == 1.8][0]
    assert all(v == 1.8 for t, v in reset if t <= rise)
    assert reset[-1][0] == pytest.approx(written, rel=1e-9, abs=0)


def test_clock_gate_states_and_sequence():
    gate = cells.find(cells.load(), "dlclkp_1")
    names = [jobs.when_text(state) for state in jobs.cell_states(gate)]
    assert len(names) == 6 and "!CLK&GATE&GCLK" not in names
    # GCLK high with GATE low: the latch must take 1 before the clock rises
    state = {"CLK": 1, "GATE": 0, "GCLK": 1}
    waves, written = jobs.state_sequence(gate, state, 0.0, 1.8)
    rise = [t for t, v in waves["CLK"] if v == 1.8][0]
    assert [v for t, v in waves["GATE"] if t <= rise] == [1.8] * len(
        [t for t, v in waves["GATE"] if t <= rise])
    assert waves["GATE"][-1] == (pytest.approx(written, rel=1e-9, abs=0), 0.0)
    # GCLK low with the clock high and GATE high: the latch holds 0
    waves, _ = jobs.state_sequence(gate, {"CLK": 1, "GATE": 1, "GCLK": 0}, 0.0, 1.8)
    assert waves["GATE"][0][1] == 0.0 and waves["GATE"][-1][1] == 1.8
