# ----------------------------------------------------------------------
# test_energyreport.py: energy report inputs and through current
# ----------------------------------------------------------------------
import pytest

from chelta import cells, energyreport
from chelta.kit import Kit

from test_devices import through_energy as separate_through_energy


def test_missing_build_fails(tmp_path, capsys):
    code = energyreport.main(["--corner", "tt", "--cell", "dfxtp_1", "--build",
                              str(tmp_path / "build"), "--out", str(tmp_path / "energy.md")])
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
