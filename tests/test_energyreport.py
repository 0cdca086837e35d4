# ----------------------------------------------------------------------
# test_energyreport.py: energy report inputs and through current
# ----------------------------------------------------------------------
import math

import pytest

from chelta import cells, energyreport
from chelta.kit import Kit

from test_devices import through_energy as separate_through_energy


def test_missing_build_fails(tmp_path, capsys):
    code = energyreport.main(["--corner", "tt", "--cell", "dfxtp_1", "--cells", "dfxtp_1",
                              "--build", str(tmp_path / "build"),
                              "--out", str(tmp_path / "energy.md")])
    assert code == 1
    assert capsys.readouterr().err.startswith("energyreport:")
    assert not (tmp_path / "energy.md").exists()


@pytest.mark.ngspice
def test_through_current_against_separate_deck(tmp_path, kit_header):
    check = cells.load()["check"]["inverter"]
    ramp = 1e-9
    own = energyreport.through_energy(Kit("sky130hd"), "tt", kit_header, check,
                                      tmp_path / "own", ramp)
    separate = separate_through_energy(tmp_path / "separate", ramp)
    assert own == pytest.approx(separate, rel=0.01, abs=0)
    assert 0.5e-15 < own < 5e-15


# ----------------------------------------------------------------------
# Report figures
# ----------------------------------------------------------------------
def test_explained_share():
    total = [1.0, 2.0, 3.0, 4.0]
    assert energyreport.explained(total, total) == pytest.approx(1.0)
    assert energyreport.explained(total, [0.0] * 4) == pytest.approx(0.0)
    assert energyreport.explained(total, [0.5, 1.0, 1.5, 2.0]) == pytest.approx(0.75)

    # A part that moves against the total leaves more spread than it found
    assert energyreport.explained(total, [-1.0, -2.0, -3.0, -4.0]) == pytest.approx(-3.0)
    assert math.isnan(energyreport.explained([2.0, 2.0], [0.0, 1.0]))


def stage_record(differences):
    levels = {"vtn": 0.6, "vtp": 1.03, "beta_n": 4.6e-4, "beta_p": 4.6e-4, "vdd": 1.8}
    record = {"cell": "sky130_fd_sc_hd__inv_1", "output": "Y", "levels": levels,
              "beta": 4.6e-4}
    for edge in ("rise", "fall"):
        record[edge] = [{"role": "grid", "tau": 1e-10 * (k + 1), "load": 1e-15,
                         "short_circuit": 0.0, "difference": d * 1e-15}
                        for k, d in enumerate(differences)]
    return record


@pytest.mark.parametrize("differences, least", [
    ([-0.2, -0.9, 0.4], "-0.900"),
    ([0.4, -0.9, -0.2], "-0.900"),
    ([-0.9, 0.4, -0.2], "-0.900"),
])
def test_least_difference_in_any_order(differences, least):
    text = "\n".join(energyreport.section_term([stage_record(differences)], "tt"))
    assert f"2 of 3 grid points on the rise edge (least {least} fJ)" in text


def test_missing_check_point_fails():
    record = stage_record([0.1])
    with pytest.raises(energyreport.ReportError, match="hand-check"):
        energyreport.check_point(record, "rise", 20e-9)
