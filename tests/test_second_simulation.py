# ----------------------------------------------------------------------
# test_second_simulation.py: dfxtp_1 point against a separate deck
# ----------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from conftest import run_separate_deck

from chelta import cells, jobs, spice
from chelta.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "second_simulation" / "dfxtp_1_point.sp"

VDD  = 1.8
SLEW = 0.0531329e-9
LOAD = 9.00162e-15

TIME_SHARE   = 0.01
TIME_FLOOR   = 0.5e-12
ENERGY_SHARE = 0.02
LOAD_CHARGE  = 0.005

MEASURES = ["rise_delay", "fall_delay", "rise_transition", "fall_transition",
            "rise_supply", "rise_load", "fall_supply", "fall_load", "rise_gate", "fall_gate"]


# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------
def run_second(kit, netlist, run_dir):
    deck = DECK.read_text()
    deck = deck.replace('"MODELS"', f'"{kit.models()}"').replace('"NETLIST"', f'"{netlist}"')
    return parse_measures(run_separate_deck(run_dir, deck), run_dir)


def parse_measures(log, run_dir):
    values = {}
    for name in MEASURES:
        lines = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M | re.I)
        assert lines, f"measure {name} is missing from {run_dir / 'ngspice.log'}"
        try:
            values[name] = float(lines[-1])
        except ValueError:
            pytest.fail(f"measure {name} reads {lines[-1]!r} in {run_dir / 'ngspice.log'}")
    failed = re.findall(r"^.*measure.*failed.*$", log, re.M | re.I)
    assert not failed, f"ngspice measure failed: {failed[0]}"
    return values


# ----------------------------------------------------------------------
# Chelta's run at the same point
# ----------------------------------------------------------------------
def run_chelta(kit, header, netlist, run_dir):
    spice.stage(run_dir, netlist)
    context = jobs.Context(kit, "tt", header, run_dir / "cell.spice", run_dir)
    cell = cells.find(cells.load(), "dfxtp_1")
    result = jobs.clock_to_output(context, cell, cell["arc"][0], [(SLEW, LOAD)])
    assert len(result["points"]) == 1
    return result["points"][0]


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
def time_tolerance(value):
    return max(TIME_SHARE * abs(value), TIME_FLOOR)


@pytest.mark.ngspice
def test_dfxtp_1_point_matches_second_simulation(tmp_path, kit_header):
    kit = Kit("sky130hd")
    netlist = tmp_path / "dfxtp_1.spice"
    netlist.write_text(kit.plain_netlist("dfxtp_1"))

    second = run_second(kit, netlist, tmp_path / "second")
    chelta = run_chelta(kit, kit_header, netlist, tmp_path / "chelta")

    # Internal energy from the window charges. Leakage is left in, because
    # tens of pA over the 3.7 ns windows is about 1e-19 C against 1e-14 C.
    own = {
        "rise": {"delay": second["rise_delay"], "transition": second["rise_transition"],
                 "supply_charge": -second["rise_supply"], "load_charge": second["rise_load"]},
        "fall": {"delay": second["fall_delay"], "transition": second["fall_transition"],
                 "supply_charge": -second["fall_supply"], "load_charge": second["fall_load"]},
    }
    for edge in ("rise", "fall"):
        own[edge]["stage_ramp"] = second[f"{edge}_gate"] / 0.8
    own["rise"]["internal"] = VDD * (own["rise"]["supply_charge"] - own["rise"]["load_charge"])
    own["fall"]["internal"] = VDD * own["fall"]["supply_charge"]

    summary = "\n".join(
        f"{edge}: delay {1e12 * chelta[edge]['delay']:.2f}/{1e12 * own[edge]['delay']:.2f} ps, "
        f"transition {1e12 * chelta[edge]['transition']:.2f}/"
        f"{1e12 * own[edge]['transition']:.2f} ps, "
        f"stage ramp {1e12 * chelta[edge]['stage_ramp']:.2f}/"
        f"{1e12 * own[edge]['stage_ramp']:.2f} ps, "
        f"internal {1e15 * chelta[edge]['internal']:.3f}/{1e15 * own[edge]['internal']:.3f} fJ, "
        f"load charge {1e15 * chelta[edge]['load_charge']:.3f}/"
        f"{1e15 * own[edge]['load_charge']:.3f} fC (Chelta/own)"
        for edge in ("rise", "fall"))
    print(summary)

    # Agreement of the two simulations
    for edge in ("rise", "fall"):
        for quantity in ("delay", "transition", "stage_ramp"):
            expected = own[edge][quantity]
            assert abs(chelta[edge][quantity] - expected) <= time_tolerance(expected), \
                f"{edge} {quantity} differs\n{summary}"
        expected = own[edge]["internal"]
        assert abs(chelta[edge]["internal"] - expected) <= ENERGY_SHARE * abs(expected), \
            f"{edge} internal energy differs\n{summary}"

    # Edges far enough apart that a swap shows
    for quantity in ("delay", "transition"):
        rise, fall = own["rise"][quantity], own["fall"][quantity]
        assert abs(rise - fall) > time_tolerance(rise) + time_tolerance(fall), \
            f"rise and fall {quantity} too close to tell apart\n{summary}"
    rise, fall = own["rise"]["internal"], own["fall"]["internal"]
    assert abs(rise - fall) > ENERGY_SHARE * (abs(rise) + abs(fall)), \
        f"rise and fall internal energy too close to tell apart\n{summary}"

    # Load charge of C_L Vdd, with the sign of the edge
    for results in (own, chelta):
        for edge, sign in (("rise", 1), ("fall", -1)):
            charge = results[edge]["load_charge"]
            assert abs(sign * charge - LOAD * VDD) <= LOAD_CHARGE * LOAD * VDD, \
                f"{edge} load charge is not C_L Vdd\n{summary}"


# ----------------------------------------------------------------------
# Setup against a skew sweep
# ----------------------------------------------------------------------
SETUP_DECK = ROOT / "tests" / "cases" / "second_simulation" / "dfxtp_1_setup.sp"
SETUP_SLEW = 0.01e-9
SKEW_STEP  = 1e-12


def setup_step(kit, netlist, run_dir, skew):
    """Delay and final Q of the separate deck at one skew; delay None where Q did not rise."""
    deck = SETUP_DECK.read_text().replace('"MODELS"', f'"{kit.models()}"')
    deck = deck.replace('"NETLIST"', f'"{netlist}"').replace("SKEW", f"{skew:.6e}")
    log = run_separate_deck(run_dir, deck)
    final = re.findall(r"^\s*final\s*=\s*(\S+)", log, re.M | re.I)
    assert final, f"measure final is missing from {run_dir / 'ngspice.log'}"
    delay = re.findall(r"^\s*delay\s*=\s*(\S+)", log, re.M | re.I)
    return (float(delay[-1]) if delay else None), float(final[-1])


@pytest.mark.ngspice
def test_setup_lies_between_the_last_fail_and_the_first_pass(tmp_path, kit_header):
    from chelta import constraints, search

    kit = Kit("sky130hd")
    netlist = tmp_path / "kit.spice"
    netlist.write_text(kit.plain_netlist("sky130_fd_sc_hd__dfxtp_1"))
    run_dir = tmp_path / "chelta"
    spice.stage(run_dir, netlist)
    context = jobs.Context(kit, "tt", kit_header, run_dir / "cell.spice", run_dir)
    flop = cells.find(cells.load(), "dfxtp_1")
    setup = next(c for c in flop["constraint"] if c["timing_type"] == "setup_rising")
    found = constraints.constraint_table(context, flop, setup, "rise",
                                         [(SETUP_SLEW, SETUP_SLEW)])["points"][0]

    reference, _ = setup_step(kit, netlist, tmp_path / "far", 2e-9)
    passing, final = setup_step(kit, netlist, tmp_path / "pass", found["value"] + SKEW_STEP)
    failing, _ = setup_step(kit, netlist, tmp_path / "fail", found["value"] - SKEW_STEP)
    summary = (f"setup {1e12 * found['value']:.2f} ps; separate deck: reference "
               f"{reference}, +1 ps {passing}, -1 ps {failing}")
    assert reference == pytest.approx(found["reference_delay"], rel=0.01), summary
    assert passing is not None and final > 0.9 * VDD, summary
    assert passing <= (1 + search.PUSH_OUT) * reference, summary
    assert failing is None or failing > (1 + search.PUSH_OUT) * reference, summary
