# ----------------------------------------------------------------------
# test_inverter.py: supply energy of inv_1 against C Vdd^2
# ----------------------------------------------------------------------
import numpy as np
import pytest

from chelta import cells, jobs, spice
from chelta.kit import Kit

# Limits of the energy hand check
SLOPE_SHARE    = 0.01       # rising supply energy against C_L, of Vdd^2
LOAD_SHARE     = 0.001      # load charge, of C_L Vdd
FALL_GROWTH    = 0.5e-15    # J of falling supply energy per 100 fF


def inverter_run(tmp_path, kit_header):
    kit = Kit("sky130hd")
    check = cells.load()["check"]["inverter"]
    netlist = tmp_path / "kit.spice"
    netlist.write_text(kit.plain_netlist(check["cell"]))
    spice.stage(tmp_path / "run", netlist)
    context = jobs.Context(kit, "tt", kit_header, tmp_path / "run" / "cell.spice",
                           tmp_path / "run")
    return check, jobs.inverter_energy(context, check)


@pytest.mark.ngspice
def test_supply_energy_against_load(tmp_path, kit_header):
    check, result = inverter_run(tmp_path, kit_header)
    vdd = result["vdd"]
    loads = np.array([p["load"] for p in result["points"]])
    rise = np.array([p["rise_supply_energy"] for p in result["points"]])
    fall = np.array([p["fall_supply_energy"] for p in result["points"]])
    assert list(loads) == check["loads"]

    slope = np.polyfit(loads, rise, 1)[0]
    assert abs(slope / vdd ** 2 - 1) <= SLOPE_SHARE

    # Only the rising load is charged through VPWR. A falling load drains to
    # VGND after the supply current has gone quiet, so its charge over the
    # supply window is no figure of the method.
    for point in result["points"]:
        share = point["rise_load_charge"] / (point["load"] * vdd)
        assert abs(share - 1) <= LOAD_SHARE

    growth = np.polyfit(loads, fall, 1)[0] * 100e-15
    assert abs(growth) <= FALL_GROWTH
