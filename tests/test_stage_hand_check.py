# ----------------------------------------------------------------------
# test_stage_hand_check.py: inv_1 short circuit against through current
# ----------------------------------------------------------------------
import pytest

from chelta import cells, energyreport, jobs, spice, stage
from chelta.checks.energy import read_stage_limits
from chelta.kit import Kit

CELL         = "sky130_fd_sc_hd__inv_1"
LOAD         = 0.5e-15       # F, smallest load of the kit's inv_1 grid
DRIVE_OHM    = 5000
CHECK_RAMP   = 20e-9
MISSED_RAMP  = 1e-9
LOAD_CHARGE  = 1e-3          # rising load charge against C_L Vdd


@pytest.fixture(scope="module")
def inverter_runs(tmp_path_factory, kit_header):
    """Both edges at the check ramps, and the through current over 1 ns."""
    kit = Kit("sky130hd")
    folder = tmp_path_factory.mktemp("inverter_stage")
    netlist = folder / "inv_1.spice"
    netlist.write_text(kit.plain_netlist(CELL))
    points = [("check", MISSED_RAMP, LOAD), ("check", CHECK_RAMP, LOAD),
              ("reference", stage.SHORTEST_RAMP, LOAD)]
    runs = {}
    for edge in ("rise", "fall"):
        run_dir = folder / edge
        spice.stage(run_dir, netlist)
        context = jobs.Context(kit, "tt", kit_header, run_dir / "cell.spice", run_dir)
        result = stage.stage_energy(context, CELL, "Y", edge, netlist, points, DRIVE_OHM)
        runs[edge] = {p["tau"]: p for p in result["points"]}
    check = cells.load()["check"]["inverter"]
    through = energyreport.through_energy(kit, "tt", kit_header, check, folder / "through",
                                          MISSED_RAMP)
    return runs, through


def judge(runs, through, ramp):
    bound = read_stage_limits()["through_percent"] / 100
    dc = through * ramp / MISSED_RAMP
    summary = ", ".join(f"{edge} {1e15 * runs[edge][ramp]['short_circuit']:.3f} fJ"
                        for edge in ("rise", "fall"))
    for edge in ("rise", "fall"):
        measured = runs[edge][ramp]["short_circuit"]

        # A factor of 2 either way, or the pair energy in place of one edge's, misses
        for wrong in (2 * measured / dc, measured / (2 * dc)):
            assert abs(wrong - 1) > bound
        assert abs(measured / dc - 1) <= bound, \
            f"{1e9 * ramp:g} ns: {summary} against {1e15 * dc:.3f} fJ of through current"


@pytest.mark.ngspice
def test_short_circuit_at_a_slow_ramp(inverter_runs):
    runs, through = inverter_runs
    assert 1.4e-15 < through < 1.7e-15
    judge(runs, through, CHECK_RAMP)


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="listed miss energy:stage_hand_check_1ns: at 1 ns the "
                   "output lags its transfer curve, and inv_1 measures 0.643 and 0.684 fJ "
                   "against 1.552 fJ of through current")
def test_short_circuit_at_the_plan_ramp(inverter_runs):
    runs, through = inverter_runs
    judge(runs, through, MISSED_RAMP)


@pytest.mark.ngspice
def test_stage_load_charge_is_c_vdd(inverter_runs):
    runs, _ = inverter_runs
    for ramp in (stage.SHORTEST_RAMP, MISSED_RAMP, CHECK_RAMP):
        rise, fall = runs["rise"][ramp], runs["fall"][ramp]
        assert rise["load_charge"] == pytest.approx(LOAD * 1.8, rel=LOAD_CHARGE, abs=0)
        assert fall["load_charge"] == pytest.approx(-LOAD * 1.8, rel=LOAD_CHARGE, abs=0)

    # The short ramp conducts no forward charge, the slow one does
    for edge in ("rise", "fall"):
        assert runs[edge][stage.SHORTEST_RAMP]["short_circuit"] < 1e-18
        assert runs[edge][CHECK_RAMP]["short_circuit"] > 10e-15
