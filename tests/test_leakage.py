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
    names = [jobs.when_text(state) for state in jobs.flop_states(cell)]
    assert len(set(names)) == 8
    assert names[0] == "!CLK&!D&!Q" and names[-1] == "CLK&D&Q"
    assert "CLK&!D&Q" in names


@pytest.mark.ngspice
def test_every_state_written_and_read(tmp_path, kit_header):
    result = leakage_run(tmp_path, kit_header)
    assert [s["when"] for s in result["states"]] == [
        jobs.when_text(s) for s in jobs.flop_states(cells.find(cells.load(), "dfxtp_1"))]
    for state in result["states"]:
        assert 1e-12 < state["power"] < 1e-9


@pytest.mark.ngspice
def test_sequence_that_misses_the_state_fails(tmp_path, kit_header, monkeypatch):
    written = jobs.flop_state_sequence

    def no_capture(cell, state, start, vdd):
        waves, end = written(cell, state, start, vdd)
        clock = cell["clock"]
        waves[clock] = [(t, 0.0) for t, _ in waves[clock]]
        return waves, end

    monkeypatch.setattr(jobs, "flop_state_sequence", no_capture)
    with pytest.raises(MeasureError):
        leakage_run(tmp_path, kit_header)
