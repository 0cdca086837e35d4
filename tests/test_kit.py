# ----------------------------------------------------------------------
# test_kit.py: kit names, files, header and indices
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

from chelta import cli
from chelta.kit import Kit, KitError, kit_index, read_kit_liberty

CASES = Path(__file__).parent / "cases" / "kit"


def test_unknown_kit_stops_with_its_name():
    with pytest.raises(KitError, match="^unknown kit nokit$"):
        Kit("nokit")


def test_command_stops_on_unknown_kit(capsys):
    assert cli.main(["--kit", "nokit", "jobs", "dfxtp_1"]) == 1
    assert "unknown kit nokit" in capsys.readouterr().err


def test_missing_kit_file(tmp_path):
    kit = Kit("sky130hd", root=tmp_path)
    with pytest.raises(KitError, match="missing"):
        kit.liberty("tt")
    with pytest.raises(KitError, match="no corner"):
        Kit("sky130hd").corner("nocorner")


def test_header_and_index_from_small_kit():
    data = read_kit_liberty(CASES / "small_kit.lib", ["small_dff"])
    header = data["header"]
    assert header["slew_lower_threshold_pct_rise"] == 30.0
    assert header["slew_upper_threshold_pct_rise"] == 70.0
    assert header["capacitive_load_unit"] == [1.0, "pf"]
    assert header["voltage_map"]["VPWR"] == 1.8
    assert header["driver_waveform"]["time"][1] == [0.0, 1.25, 2.5]
    index_1, index_2 = kit_index(data, "small_dff", "Q/CLK/rising_edge/cell_rise")
    assert index_1 == [0.01, 0.1, 1.5]
    assert index_2 == [0.0005, 0.162058]
    assert "other_cell" not in data["indices"]
    with pytest.raises(KitError, match="no table"):
        kit_index(data, "small_dff", "Q/CLK/rising_edge/cell_fall")


def test_missing_cell_and_garbled_kit_liberty(tmp_path):
    with pytest.raises(KitError, match="no cell"):
        read_kit_liberty(CASES / "small_kit.lib", ["nosuch_cell"])
    text = (CASES / "small_kit.lib").read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(KitError, match="could not be parsed"):
        read_kit_liberty(garbled, ["small_dff"])
    headless = tmp_path / "headless.lib"
    headless.write_text(text.replace("    time_unit : \"1ns\";\n", ""))
    with pytest.raises(KitError, match="lacks time_unit"):
        read_kit_liberty(headless, ["small_dff"])


def test_lef_area_and_plain_netlist():
    kit = Kit("sky130hd")
    assert kit.area("dfxtp_1") == pytest.approx(7.36 * 2.72)
    assert ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q" in kit.plain_netlist("dfxtp_1")
    with pytest.raises(KitError):
        kit.area("nosuch_1")
    with pytest.raises(KitError):
        kit.plain_netlist("nosuch_1")
