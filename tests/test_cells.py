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


# ----------------------------------------------------------------------
# Constraint grid record
# ----------------------------------------------------------------------
SETUP_RISE = "sky130_fd_sc_hd__dlclkp_1/GATE-CLK/setup_rising/rise"


def record_file(tmp_path, text):
    """A grid record of dlclkp_1's refinement holding text."""
    path = tmp_path / "grids.toml"
    path.write_text('cells = ["sky130_fd_sc_hd__dlclkp_1"]\n' + text)
    return path


def test_recorded_slews_join_their_edge_only(tmp_path):
    grids = record_file(tmp_path, f'["{SETUP_RISE}"]\nrelated = [2.55e-10]\n'
                                  'constrained = [1.325e-10]\n')
    cell = cells.find(cells.load(cells.DESCRIPTION, grids), "dlclkp_1")
    setup = next(c for c in cell["constraint"] if c["timing_type"] == "setup_rising")
    cache = {"header": {"time_unit": "1ns"},
             "indices": {"sky130_fd_sc_hd__dlclkp_1": {setup["kit_table"]: {
                 "index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]}}}}
    rise = cells.constraint_axes(cache, cell, setup, "rise")
    fall = cells.constraint_axes(cache, cell, setup, "fall")
    kit = cells.constraint_axes(cache, cell, setup, "rise", added=False)
    assert 2.55e-10 in rise[0] and 1.325e-10 in rise[1]
    assert 2.55e-10 not in fall[0] and 2.55e-10 not in kit[0]


@pytest.mark.parametrize("text", [
    '["sky130_fd_sc_hd__dlclkp_1/GATE-CLK/setup_rising/high"]\nrelated = []\nconstrained = []\n',
    f'["{SETUP_RISE}"]\nrelated = [-1e-10]\nconstrained = []\n',
    f'["{SETUP_RISE}"]\nrelated = [1e-10]\n',
    f'["{SETUP_RISE}"\nrelated = [1e-10]\n'])
def test_garbled_grid_record_fails(tmp_path, text):
    with pytest.raises(DescriptionError):
        cells.load(cells.DESCRIPTION, record_file(tmp_path, text))


def test_missing_grid_record_fails(tmp_path):
    with pytest.raises(DescriptionError, match="missing"):
        cells.load(cells.DESCRIPTION, tmp_path / "none.toml")
