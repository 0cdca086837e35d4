# ----------------------------------------------------------------------
# test_cells.py: cell description loading and limits
# ----------------------------------------------------------------------
import pytest

from chelta import cells
from chelta.cells import DescriptionError


def test_description_names_the_cells():
    description = cells.load()
    cell = cells.find(description, "dfxtp_1")
    assert cell["name"] == "sky130_fd_sc_hd__dfxtp_1"
    assert cells.find(description, "sky130_fd_sc_hd__dfxtp_1") is cell
    with pytest.raises(DescriptionError, match="no cell"):
        cells.find(description, "nosuch_1")


@pytest.mark.parametrize("drive", [199.9, 50001.0, "6k", None])
def test_drive_resistance_outside_range_fails(drive):
    with pytest.raises(DescriptionError, match="drive_ohm"):
        cells.check_drive({"name": "probe", "drive_ohm": drive})


@pytest.mark.parametrize("drive", [200.0, 50000.0])
def test_drive_resistance_at_range_ends_passes(drive):
    cells.check_drive({"name": "probe", "drive_ohm": drive})


def test_missing_and_garbled_description(tmp_path):
    with pytest.raises(DescriptionError, match="missing"):
        cells.load(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('kit = "sky130hd\n[[cell]\n')
    with pytest.raises(DescriptionError, match="garbled"):
        cells.load(garbled)


def test_added_point_needs_a_reason():
    assert cells.axis([1.0, 3.0], [{"value": 2.0, "reason": "between-point slew"}], "slew") == [
        1.0, 2.0, 3.0]
    with pytest.raises(DescriptionError, match="reason"):
        cells.axis([1.0, 3.0], [{"value": 2.0}], "slew")


def test_units():
    assert cells.unit_scale("1ns") == 1e-9
    assert cells.unit_scale("1pf") == 1e-12
    assert cells.unit_scale("1nW") == 1e-9
    with pytest.raises(DescriptionError, match="unknown unit"):
        cells.unit_scale("1parsec")
