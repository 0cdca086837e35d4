# ----------------------------------------------------------------------
# test_kitpower.py: kit power conversion and comparison
# ----------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from chelta import kitpower
from chelta.kit import Kit
from chelta.kitpower import (KitPowerError, WholeEvent, compare, convert,
                             read_chelta_points, read_kit_power)

CASES = Path(__file__).parent / "cases" / "kitpower"
SMALL = CASES / "small_power.lib"
CELL  = "sky130_fd_sc_hd__dfxtp_1"
VDD   = 1.8


@pytest.fixture(scope="module")
def small():
    return read_kit_power(SMALL, "small_dff")


@pytest.fixture(scope="module")
def real_kit():
    return read_kit_power(Kit("sky130hd").liberty("tt"), CELL)


# ----------------------------------------------------------------------
# Small build tree
# ----------------------------------------------------------------------
def result_point(slew, load, rise, fall):
    """Chelta point at slew (ns) and load (pF) with internal energies in J."""
    return {"slew": 1e-9 * slew, "load": 1e-12 * load,
            "rise": {"internal": rise}, "fall": {"internal": fall}}


def scaled_points(event, rise_scale, fall_scale):
    return [[result_point(slew, load, 1e-12 * rise_scale * event.rise[row, column],
                          1e-12 * fall_scale * event.fall[row, column])
             for column, load in enumerate(event.load)]
            for row, slew in enumerate(event.slew)]


def write_build(root, rows, cell=CELL):
    folder = root / "run" / "tt" / "extracted" / cell.split("__")[-1]
    for row, points in enumerate(rows):
        path = folder / f"arc_CLK_Q_s{row}" / "result.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"kind": "clock_to_output", "cell": cell, "related": "CLK",
                                    "output": "Q", "corner": "tt", "variant": "extracted",
                                    "points": points}))
    return folder


def one_row_event(rise, fall):
    """Converted kit values (pJ) on one slew and three loads."""
    return WholeEvent(np.array([0.05]), np.array([0.001, 0.01, 0.1]), np.array([rise]),
                      np.array([fall]), np.array([0.012]), VDD)


def points_with_errors(event, rise_errors, fall_errors):
    return [result_point(event.slew[0], load,
                         1e-12 * event.rise[0, column] + 1e-12 * abs(event.rise[0, column])
                         * rise_errors[column],
                         1e-12 * event.fall[0, column] + 1e-12 * abs(event.fall[0, column])
                         * fall_errors[column])
            for column, load in enumerate(event.load)]


# ----------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------
def test_converted_point_of_small_kit(small):
    converted = convert(small, VDD)

    # Q 0.1224745 ns and 0.05 pF, CLK 0.122474 ns
    assert converted.rise[1, 1] == pytest.approx(0.1034 - 0.5 * 0.05 * 1.8**2 + 0.0119, rel=1e-12)
    assert converted.fall[1, 1] == pytest.approx(-0.0588 + 0.5 * 0.05 * 1.8**2 + 0.0119, rel=1e-12)
    assert converted.rise[1, 1] == pytest.approx(0.0343, rel=1e-12)
    assert converted.fall[1, 1] == pytest.approx(0.0341, rel=1e-12)

    # Q 1.5 ns and 0.1620583 pF
    assert converted.rise[2, 2] == pytest.approx(0.2856 - 0.5 * 0.1620583 * 1.8**2 + 0.0135,
                                                 rel=1e-12)
    assert converted.fall[2, 2] == pytest.approx(-0.2402 + 0.5 * 0.1620583 * 1.8**2 + 0.0135,
                                                 rel=1e-12)

    # The CLK group with `when` and the D pin are not used
    assert list(converted.clock) == [0.0111, 0.0119, 0.0135]


def test_converted_point_of_real_kit(real_kit):
    # Read off the kit file at 0.01 ns and 0.1620583 pF
    assert real_kit.slew[0] == 0.01
    assert real_kit.load[-1] == 0.1620583
    assert real_kit.rise[0, -1] == 0.2778807
    assert real_kit.fall[0, -1] == -0.2408877
    assert real_kit.clock_slew[0] == 0.01
    assert real_kit.clock_rise[0] == 0.0178184

    converted = convert(real_kit, VDD)
    half = 0.5 * 0.1620583 * 1.8**2
    assert half == pytest.approx(0.262534446, rel=1e-9)
    assert converted.rise[0, -1] == pytest.approx(0.2778807 - 0.262534446 + 0.0178184, rel=1e-9)
    assert converted.fall[0, -1] == pytest.approx(-0.2408877 + 0.262534446 + 0.0178184, rel=1e-9)
    assert converted.rise[0, -1] == pytest.approx(0.033164654, rel=1e-9)
    assert converted.fall[0, -1] == pytest.approx(0.039465146, rel=1e-9)


@pytest.mark.parametrize("source", ["small", "real_kit"])
def test_rise_plus_fall_is_the_same_in_both_conventions(source, request):
    kit = request.getfixturevalue(source)
    converted = convert(kit, VDD)
    expected = kit.rise + kit.fall + 2 * converted.clock[:, np.newaxis]
    assert np.allclose(converted.rise + converted.fall, expected, rtol=0, atol=1e-12)


def test_factor_two_slip_in_stored_half_is_caught(small, monkeypatch):
    right = convert(small, VDD)
    monkeypatch.setattr(kitpower, "half_swing_energy", lambda load, vdd: load * vdd**2)
    slipped = convert(small, VDD)

    # C_L Vdd^2 in place of its half moves rise down and fall up by 0.081 pJ at 0.05 pF
    assert slipped.rise[1, 1] - right.rise[1, 1] == pytest.approx(-0.5 * 0.05 * 1.8**2)
    assert slipped.fall[1, 1] - right.fall[1, 1] == pytest.approx(0.5 * 0.05 * 1.8**2)
    assert slipped.rise[1, 1] != pytest.approx(0.1034 - 0.5 * 0.05 * 1.8**2 + 0.0119, rel=1e-3)
    assert slipped.fall[1, 1] != pytest.approx(-0.0588 + 0.5 * 0.05 * 1.8**2 + 0.0119, rel=1e-3)


# ----------------------------------------------------------------------
# Kit refusals
# ----------------------------------------------------------------------
@pytest.mark.parametrize("cell, message", [
    ("no_fall_dff",     "has no fall_power table"),
    ("when_only_dff",   "only with `when`"),
    ("uneven_dff",      "different indices"),
    ("nosuch_dff",      "has no cell nosuch_dff"),
])
def test_kit_tables_refused(cell, message):
    with pytest.raises(KitPowerError, match=message):
        read_kit_power(SMALL, cell)


def test_clock_index_without_a_q_slew():
    kit = read_kit_power(SMALL, "short_clock_dff")
    with pytest.raises(KitPowerError, match="has no Q slew 0.1224745 ns"):
        convert(kit, VDD)


def test_kit_without_split_model(tmp_path):
    liberty = tmp_path / "unsplit.lib"
    liberty.write_text(SMALL.read_text().replace('    switching_power_split_model : "true";\n', ""))
    with pytest.raises(KitPowerError, match="switching_power_split_model"):
        read_kit_power(liberty, "small_dff")


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
@pytest.mark.parametrize("rise_errors, fall_errors, rise_worst, fall_worst", [
    ((-0.12, 0.05, 0.03), (0.02, -0.01, 0.09), 0, 2),
    ((0.03, 0.05, -0.12), (0.09, -0.01, 0.02), 2, 0),
])
def test_median_and_worst_both_orders(rise_errors, fall_errors, rise_worst, fall_worst):
    event = one_row_event([0.030, 0.035, 0.040], [-0.010, 0.036, 0.041])
    result = compare(points_with_errors(event, rise_errors, fall_errors), event, VDD)

    rise, fall = result["rise"], result["fall"]
    assert rise["count"] == fall["count"] == 3
    assert rise["median"] == pytest.approx(0.03)
    assert rise["median_abs"] == pytest.approx(0.05)
    assert rise["worst_abs"] == pytest.approx(0.12)
    assert rise["worst"]["load"] == event.load[rise_worst]
    assert rise["worst"]["error"] == pytest.approx(-0.12)
    assert fall["median"] == pytest.approx(0.02)
    assert fall["worst_abs"] == pytest.approx(0.09)
    assert fall["worst"]["load"] == event.load[fall_worst]

    # A negative kit value is divided by its magnitude
    negative = [p for p in fall["points"] if p["kit"] < 0][0]
    assert negative["kit"] == pytest.approx(-10.0)
    assert negative["difference"] == pytest.approx(10.0 * negative["error"])


def test_point_order_does_not_matter():
    event = one_row_event([0.030, 0.035, 0.040], [0.031, 0.036, 0.041])
    points = points_with_errors(event, (0.01, -0.07, 0.04), (0.02, 0.03, -0.05))
    forward = compare(points, event, VDD)
    backward = compare(points[::-1], event, VDD)
    for edge in ("rise", "fall"):
        assert forward[edge]["worst"] == backward[edge]["worst"]
        assert forward[edge]["median"] == backward[edge]["median"]


def test_point_off_grid_and_grid_point_missing():
    event = one_row_event([0.030, 0.035, 0.040], [0.031, 0.036, 0.041])
    points = points_with_errors(event, (0, 0, 0), (0, 0, 0))

    with pytest.raises(KitPowerError, match="not on the kit grid"):
        compare(points + [result_point(0.05, 0.02, 35e-15, 36e-15)], event, VDD)
    with pytest.raises(KitPowerError, match="has no Chelta value"):
        compare(points[:2], event, VDD)
    with pytest.raises(KitPowerError, match="more than once"):
        compare(points + points[:1], event, VDD)
    with pytest.raises(KitPowerError, match="converted at 1.8 V"):
        compare(points, event, 1.6)


def test_six_digit_point_matches_seven_digit_index():
    event = WholeEvent(np.array([0.1224745]), np.array([0.1620583]), np.array([[0.033]]),
                       np.array([[0.039]]), np.array([0.0174]), VDD)
    result = compare([result_point(0.122474, 0.162058, 33e-15, 39e-15)], event, VDD)
    assert result["rise"]["median"] == pytest.approx(0.0)
    with pytest.raises(KitPowerError, match="not on the kit grid"):
        compare([result_point(0.1225, 0.162058, 33e-15, 39e-15)], event, VDD)


def test_point_without_internal_energy():
    event = one_row_event([0.030, 0.035, 0.040], [0.031, 0.036, 0.041])
    points = points_with_errors(event, (0, 0, 0), (0, 0, 0))
    del points[1]["fall"]["internal"]
    with pytest.raises(KitPowerError, match="Chelta point 1 fall has no internal"):
        compare(points, event, VDD)


# ----------------------------------------------------------------------
# Chelta's result files
# ----------------------------------------------------------------------
def test_garbled_result_file(tmp_path):
    event = one_row_event([0.030, 0.035, 0.040], [0.031, 0.036, 0.041])
    folder = write_build(tmp_path, [points_with_errors(event, (0, 0, 0), (0, 0, 0))])
    assert len(read_chelta_points(tmp_path, "tt", CELL)) == 3

    path = folder / "arc_CLK_Q_s0" / "result.json"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(KitPowerError, match="is garbled"):
        read_chelta_points(tmp_path, "tt", CELL)


def test_result_of_another_cell_and_no_results(tmp_path):
    event = one_row_event([0.030, 0.035, 0.040], [0.031, 0.036, 0.041])
    folder = write_build(tmp_path, [points_with_errors(event, (0, 0, 0), (0, 0, 0))])
    path = folder / "arc_CLK_Q_s0" / "result.json"
    result = json.loads(path.read_text())
    path.write_text(json.dumps({**result, "cell": "sky130_fd_sc_hd__dfrtp_4"}))
    with pytest.raises(KitPowerError, match="cell is"):
        read_chelta_points(tmp_path, "tt", CELL)
    with pytest.raises(KitPowerError, match="no result"):
        read_chelta_points(tmp_path / "empty", "tt", CELL)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def test_section_written(tmp_path, small, capsys):
    liberty = tmp_path / "renamed.lib"
    liberty.write_text(SMALL.read_text().replace('"small_dff"', f'"{CELL}"'))
    build = tmp_path / "build"
    write_build(build, scaled_points(convert(small, VDD), 1.06, 1.05))
    out = tmp_path / "kit_power_tt.md"

    argv = ["--corner", "tt", "--cell", CELL, "--build", str(build), "--out", str(out),
            "--liberty", str(liberty)]
    assert kitpower.main(argv) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("<!-- Generated by `python -m chelta.kitpower --corner tt "
                               f"--cell {CELL} --build {build}")
    assert lines[0].endswith("-->")
    summary = [line for line in lines if line.startswith(("| rise ", "| fall "))]
    assert len(summary) == 2
    assert "+6.00" in summary[0] and "+5.00" in summary[1]
    point_rows = [line for line in lines if line.startswith("|") and line.count("|") == 11]
    assert len(point_rows) == 2 + 9


def test_command_fails_on_garbled_result(tmp_path, capsys):
    build = tmp_path / "build"
    folder = write_build(build, [[result_point(0.01, 0.0005, 37e-15, 41e-15)]])
    (folder / "arc_CLK_Q_s0" / "result.json").write_text('{"points": [')
    out = tmp_path / "kit_power_tt.md"

    argv = ["--corner", "tt", "--cell", CELL, "--build", str(build), "--out", str(out)]
    assert kitpower.main(argv) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("kitpower: ")
    assert "garbled" in error[0]
    assert not out.exists()


def test_command_fails_on_missing_kit(tmp_path, capsys, small):
    build = tmp_path / "build"
    write_build(build, scaled_points(convert(small, VDD), 1.0, 1.0))
    argv = ["--corner", "tt", "--cell", CELL, "--build", str(build),
            "--out", str(tmp_path / "kit_power_tt.md"), "--liberty", str(tmp_path / "none.lib")]
    assert kitpower.main(argv) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("kitpower: ") and "missing" in error[0]
