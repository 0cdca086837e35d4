# ----------------------------------------------------------------------
# test_kitpower.py: kit power conversion and comparison
# ----------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from chelta import cells, kitpower, report
from chelta.kit import Kit
from chelta.kitpower import (KitLibrary, KitPowerError, WholeEvent, arc_power, compare,
                             compare_hidden, convert, event_state, holds, pin_table,
                             read_chelta_points, read_hidden_points, record, related_edge)

CASES = Path(__file__).parent / "cases" / "kitpower"
SMALL = CASES / "small_power.lib"
SMALL_CELLS = {cell["name"]: cell for cell in cells.load(CASES / "small_cells.toml")["cell"]}
SMALL_NAMES = ["small_dff", "when_only_dff", "no_fall_dff", "short_clock_dff", "uneven_dff",
               "open_when_dff", "double_when_dff", "garbled_dff", "small_dlx"]
PREFIX = "sky130_fd_sc_hd__"
CELL   = PREFIX + "dfxtp_1"
VDD    = 1.8

# Real cells with the fields of the project's description that the comparison reads
CLOCKED = {"related": "CLK", "output": "Q", "timing_type": "rising_edge",
           "timing_sense": "non_unate"}
REAL = {
    "dfxtp_1":  {"inputs": ["CLK", "D"], "data": "D", "arc": [CLOCKED]},
    "dfrtp_4":  {"inputs": ["CLK", "D", "RESET_B"], "data": "D", "side": {"RESET_B": 1},
                 "arc": [CLOCKED, {"related": "RESET_B", "output": "Q", "timing_type": "clear",
                                   "timing_sense": "positive_unate", "edges": ["fall"]}]},
    "dlclkp_1": {"inputs": ["CLK", "GATE"], "data": "GATE",
                 "arc": [{"related": "CLK", "output": "GCLK", "timing_type": "combinational",
                          "timing_sense": "positive_unate", "enable": "GATE"}]},
    "dlxtp_1":  {"inputs": ["D", "GATE"], "data": "D",
                 "arc": [{"related": "GATE", "output": "Q", "timing_type": "rising_edge",
                          "timing_sense": "non_unate"},
                         {"related": "D", "output": "Q", "timing_type": "combinational",
                          "timing_sense": "positive_unate", "enable": "GATE"}]},
}


def real_cell(short):
    return dict(REAL[short], name=PREFIX + short)


def small_cell(name="small_dff"):
    template = SMALL_CELLS.get(name, SMALL_CELLS["small_dff"])
    return dict(template, name=name)


def half(load):
    return 0.5 * load * VDD**2


@pytest.fixture(scope="module")
def small_kit():
    return KitLibrary(SMALL, SMALL_NAMES)


@pytest.fixture(scope="module")
def small(small_kit):
    cell = small_cell()
    return arc_power(small_kit, cell, cell["arc"][0])


@pytest.fixture(scope="module")
def real_kit():
    return KitLibrary(Kit("sky130hd").liberty("tt"), [PREFIX + short for short in REAL])


def real_event(kit, short, arc):
    cell = real_cell(short)
    return convert(arc_power(kit, cell, cell["arc"][arc]), VDD)


# ----------------------------------------------------------------------
# Small build tree
# ----------------------------------------------------------------------
def result_point(slew, load, rise=None, fall=None):
    """Chelta point at slew (ns) and load (pF) with internal energies in J."""
    point = {"slew": 1e-9 * slew, "load": 1e-12 * load}
    for edge, energy in (("rise", rise), ("fall", fall)):
        if energy is not None:
            point[edge] = {"internal": energy}
    return point


def scaled_points(event, rise_scale, fall_scale):
    return [[result_point(slew, load,
                          *(1e-12 * scale * event.energy[edge][row, column]
                            if edge in event.energy else None
                            for edge, scale in (("rise", rise_scale), ("fall", fall_scale))))
             for column, load in enumerate(event.load)]
            for row, slew in enumerate(event.slew)]


def write_build(root, rows, cell=CELL, related="CLK", output="Q"):
    folder = root / "run" / "tt" / "extracted" / cell.split("__")[-1]
    for row, points in enumerate(rows):
        path = folder / f"arc_{related}_{output}_s{row}" / "result.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"kind": "clock_to_output", "cell": cell, "related": related,
                                    "output": output, "corner": "tt", "variant": "extracted",
                                    "points": points}))
    return folder


def hidden_point(state, slew, energy):
    when = "&".join(pin if level else f"!{pin}" for pin, level in state.items())
    return {"state": state, "when": when, "slew": 1e-9 * slew, "energy": energy}


def scaled_hidden(kit, cell, pin, edge, states, scale):
    """Hidden points at every slew of the kit's table, the kit's energy times scale, in J."""
    points = []
    for state in states:
        found = pin_table(kit, cell, pin, edge, {k: v for k, v in state.items() if k != pin})
        points += [hidden_point(state, slew, 1e-12 * scale * energy)
                   for slew, energy in zip(found.slew, found.values)]
    return points


def write_hidden(root, cell, pin, edge, points):
    path = root / "run" / "tt" / "extracted" / cell.split("__")[-1] / f"hidden_{pin}_{edge}"
    path.mkdir(parents=True, exist_ok=True)
    (path / "result.json").write_text(json.dumps(
        {"kind": "hidden_power", "cell": cell, "pin": pin, "edge": edge, "corner": "tt",
         "variant": "extracted", "points": points}))
    return path / "result.json"


def one_row_event(rise, fall):
    """Converted kit values (pJ) on one slew and three loads."""
    return WholeEvent(np.array([0.05]), np.array([0.001, 0.01, 0.1]),
                      {"rise": np.array([rise]), "fall": np.array([fall])},
                      {"rise": np.array([0.012]), "fall": np.array([0.012])}, VDD)


def points_with_errors(event, rise_errors, fall_errors):
    return [result_point(event.slew[0], load,
                         *(1e-12 * event.energy[edge][0, column]
                           + 1e-12 * abs(event.energy[edge][0, column]) * errors[column]
                           for edge, errors in (("rise", rise_errors), ("fall", fall_errors))))
            for column, load in enumerate(event.load)]


# ----------------------------------------------------------------------
# Conversion of a clocked arc
# ----------------------------------------------------------------------
def test_converted_point_of_small_kit(small):
    converted = convert(small, VDD)

    # Q 0.1224745 ns and 0.05 pF, CLK 0.122474 ns
    assert converted.energy["rise"][1, 1] == pytest.approx(0.1034 - half(0.05) + 0.0119,
                                                           rel=1e-12)
    assert converted.energy["fall"][1, 1] == pytest.approx(-0.0588 + half(0.05) + 0.0119,
                                                           rel=1e-12)
    assert converted.energy["rise"][1, 1] == pytest.approx(0.0343, rel=1e-12)
    assert converted.energy["fall"][1, 1] == pytest.approx(0.0341, rel=1e-12)

    # Q 1.5 ns and 0.1620583 pF
    assert converted.energy["rise"][2, 2] == pytest.approx(0.2856 - half(0.1620583) + 0.0135,
                                                           rel=1e-12)
    assert converted.energy["fall"][2, 2] == pytest.approx(-0.2402 + half(0.1620583) + 0.0135,
                                                           rel=1e-12)

    # CLK rise on both edges, from the group without `when`, because D&Q does
    # not hold before either event
    assert list(converted.related["rise"]) == [0.0111, 0.0119, 0.0135]
    assert list(converted.related["fall"]) == [0.0111, 0.0119, 0.0135]
    assert small.related_power["fall"].when is None


def test_converted_point_of_real_kit(real_kit):
    cell = real_cell("dfxtp_1")
    power = arc_power(real_kit, cell, cell["arc"][0])

    # Read off the kit file at 0.01 ns and 0.1620583 pF
    assert power.slew[0] == 0.01
    assert power.load[-1] == 0.1620583
    assert power.output_power["rise"][0, -1] == 0.2778807
    assert power.output_power["fall"][0, -1] == -0.2408877
    assert power.related_power["rise"].slew[0] == 0.01
    assert power.related_power["rise"].values[0] == 0.0178184

    converted = convert(power, VDD)
    assert half(0.1620583) == pytest.approx(0.262534446, rel=1e-9)
    assert converted.energy["rise"][0, -1] == pytest.approx(0.2778807 - 0.262534446 + 0.0178184,
                                                            rel=1e-9)
    assert converted.energy["fall"][0, -1] == pytest.approx(-0.2408877 + 0.262534446 + 0.0178184,
                                                            rel=1e-9)
    assert converted.energy["rise"][0, -1] == pytest.approx(0.033164654, rel=1e-9)
    assert converted.energy["fall"][0, -1] == pytest.approx(0.039465146, rel=1e-9)


@pytest.mark.parametrize("source", ["small", "real"])
def test_rise_plus_fall_is_the_same_in_both_conventions(source, request):
    if source == "small":
        power = request.getfixturevalue("small")
    else:
        cell = real_cell("dfxtp_1")
        power = arc_power(request.getfixturevalue("real_kit"), cell, cell["arc"][0])
    converted = convert(power, VDD)
    related = converted.related["rise"] + converted.related["fall"]
    expected = power.output_power["rise"] + power.output_power["fall"] + related[:, np.newaxis]
    assert np.allclose(converted.energy["rise"] + converted.energy["fall"], expected,
                       rtol=0, atol=1e-12)


def test_factor_two_slip_in_stored_half_is_caught(small, monkeypatch):
    right = convert(small, VDD)
    monkeypatch.setattr(kitpower, "half_swing_energy", lambda load, vdd: load * vdd**2)
    slipped = convert(small, VDD)

    # C_L Vdd^2 in place of its half moves rise down and fall up by 0.081 pJ at 0.05 pF
    assert slipped.energy["rise"][1, 1] - right.energy["rise"][1, 1] == pytest.approx(-half(0.05))
    assert slipped.energy["fall"][1, 1] - right.energy["fall"][1, 1] == pytest.approx(half(0.05))
    assert slipped.energy["rise"][1, 1] != pytest.approx(0.1034 - half(0.05) + 0.0119, rel=1e-3)
    assert slipped.energy["fall"][1, 1] != pytest.approx(-0.0588 + half(0.05) + 0.0119, rel=1e-3)


# ----------------------------------------------------------------------
# Conversion of the other arc kinds, worked out from the kit's text at one point
# ----------------------------------------------------------------------
def test_clear_arc_of_real_kit(real_kit):
    # dfrtp_4 Q related RESET_B fall_power and RESET_B fall_power at 0.01 ns,
    # 0.5511573 pF. RESET_B rise_power (-0.0055314) would read 10.3 fJ lower.
    converted = real_event(real_kit, "dfrtp_4", 1)
    assert set(converted.energy) == {"fall"}
    assert converted.related["fall"][0] == 0.0047825
    assert converted.energy["fall"][0, -1] == pytest.approx(
        -0.8508293 + 0.5 * 0.5511573 * 1.8**2 + 0.0047825, rel=1e-9)
    assert converted.energy["fall"][0, -1] == pytest.approx(0.04682803, rel=1e-6)


def test_combinational_arc_of_real_kit(real_kit):
    # dlclkp_1 GCLK related CLK at 0.01 ns, 0.152903 pF, with CLK rise_power on
    # the GCLK rise and CLK fall_power on the GCLK fall
    converted = real_event(real_kit, "dlclkp_1", 0)
    assert converted.energy["rise"][0, -1] == pytest.approx(
        0.2563545 - 0.5 * 0.152903 * 1.8**2 + 0.0063223, rel=1e-9)
    assert converted.energy["fall"][0, -1] == pytest.approx(
        -0.2385044 + 0.5 * 0.152903 * 1.8**2 + 0.0200236, rel=1e-9)
    assert converted.energy["rise"][0, -1] == pytest.approx(0.01497394, rel=1e-6)
    assert converted.energy["fall"][0, -1] == pytest.approx(0.02922206, rel=1e-6)


def test_latch_gate_arc_of_real_kit(real_kit):
    # dlxtp_1 Q related GATE at 0.01 ns, 0.1602272 pF, GATE rise_power on both
    converted = real_event(real_kit, "dlxtp_1", 0)
    assert converted.energy["rise"][0, -1] == pytest.approx(
        0.2759341 - 0.5 * 0.1602272 * 1.8**2 + 0.0099572, rel=1e-9)
    assert converted.energy["fall"][0, -1] == pytest.approx(
        -0.2388121 + 0.5 * 0.1602272 * 1.8**2 + 0.0099572, rel=1e-9)
    assert converted.energy["rise"][0, -1] == pytest.approx(0.02632324, rel=1e-6)
    assert converted.energy["fall"][0, -1] == pytest.approx(0.03071316, rel=1e-6)


def test_latch_data_arc_of_real_kit(real_kit):
    # dlxtp_1 Q related D at 0.01 ns, 0.1602272 pF, D rise_power on the rise
    # and D fall_power on the fall
    converted = real_event(real_kit, "dlxtp_1", 1)
    assert converted.energy["rise"][0, -1] == pytest.approx(
        0.2777453 - 0.5 * 0.1602272 * 1.8**2 + 0.0024834, rel=1e-9)
    assert converted.energy["fall"][0, -1] == pytest.approx(
        -0.2386417 + 0.5 * 0.1602272 * 1.8**2 + 0.0080639, rel=1e-9)
    assert converted.energy["rise"][0, -1] == pytest.approx(0.02066064, rel=1e-6)
    assert converted.energy["fall"][0, -1] == pytest.approx(0.02899026, rel=1e-6)


def hidden_row(kit, pin, edge, state, first):
    """Points at every slew of the kit's table, the first one moved to first (J)."""
    found = pin_table(kit, CELL, pin, edge, {})
    return [hidden_point(state, slew, first if k == 0 else 1e-12 * found.values[k])
            for k, slew in enumerate(found.slew)]


def test_hidden_point_of_real_kit(real_kit):
    # dfxtp_1 CLK fall_power 0.0227158 and D rise_power -0.0004267 pJ at 0.01 ns.
    # CLK rise_power (0.0178184) or D fall_power (0.0054714) would be far off.
    clock = compare_hidden(hidden_row(real_kit, "CLK", "fall", {"CLK": 1, "D": 0, "Q": 0},
                                      24.0e-15), real_kit, CELL, "CLK", "fall")
    data = compare_hidden(hidden_row(real_kit, "D", "rise", {"CLK": 1, "D": 0, "Q": 1},
                                     -0.3e-15), real_kit, CELL, "D", "rise")
    assert clock["points"][0]["slew"] == 0.01
    assert clock["points"][0]["kit"] == pytest.approx(22.7158, rel=1e-9)
    assert clock["worst"]["error"] == pytest.approx((24.0 - 22.7158) / 22.7158, rel=1e-9)
    assert data["points"][0]["kit"] == pytest.approx(-0.4267, rel=1e-9)
    assert data["worst"]["error"] == pytest.approx((-0.3 + 0.4267) / 0.4267, rel=1e-9)
    assert data["worst"]["difference"] == pytest.approx(0.1267, rel=1e-9)


# ----------------------------------------------------------------------
# Related edges, event states and conditions
# ----------------------------------------------------------------------
@pytest.mark.parametrize("kind, sense, edge, expected", [
    ("rising_edge",   "non_unate",      "fall", "rise"),
    ("falling_edge",  "non_unate",      "rise", "fall"),
    ("combinational", "positive_unate", "fall", "fall"),
    ("combinational", "negative_unate", "fall", "rise"),
    ("clear",         "positive_unate", "fall", "fall"),
    ("preset",        "negative_unate", "rise", "fall"),
])
def test_related_edge(kind, sense, edge, expected):
    arc = {"related": "A", "output": "Y", "timing_type": kind, "timing_sense": sense}
    assert related_edge(arc, edge) == expected


@pytest.mark.parametrize("kind, sense, message", [
    ("combinational", "non_unate",      "no single related edge"),
    ("three_state_enable", "positive_unate", "no related edge is known"),
])
def test_related_edge_refused(kind, sense, message):
    arc = {"related": "A", "output": "Y", "timing_type": kind, "timing_sense": sense}
    with pytest.raises(KitPowerError, match=message):
        related_edge(arc, "rise")


def test_event_states():
    dfrtp = real_cell("dfrtp_4")
    assert event_state(dfrtp, dfrtp["arc"][0], "rise") == {"Q": 0, "RESET_B": 1, "D": 1}
    assert event_state(dfrtp, dfrtp["arc"][1], "fall") == {"Q": 1}
    dlxtp = real_cell("dlxtp_1")
    assert event_state(dlxtp, dlxtp["arc"][1], "fall") == {"Q": 1, "GATE": 1}
    assert event_state(dlxtp, dlxtp["arc"][0], "fall") == {"Q": 1, "D": 0}


def test_conditions():
    assert holds("D&!Q", {"D": 1, "Q": 0}, "pin")
    assert not holds("D & (!Q | SE)", {"D": 0}, "pin")
    assert holds("!(D&Q)", {"D": 1, "Q": 0, "SE": 1}, "pin")
    with pytest.raises(KitPowerError, match="turns on SE, which the event leaves open"):
        holds("SE&D", {"D": 1}, "pin")
    with pytest.raises(KitPowerError, match="cannot be parsed"):
        holds("D&&Q", {"D": 1, "Q": 1}, "pin")
    with pytest.raises(KitPowerError, match="cannot be parsed"):
        holds("(D&Q", {"D": 1, "Q": 1}, "pin")
    with pytest.raises(KitPowerError, match="not one of"):
        holds("D+Q", {"D": 1, "Q": 1}, "pin")


def test_hidden_takes_the_group_whose_when_holds(small_kit):
    # small_dff CLK rise: 0.0901 pJ when D&Q, 0.0111 pJ from the group without `when`
    points = [hidden_point({"CLK": 0, "D": 1, "Q": 1}, 0.01, 90.1e-15),
              hidden_point({"CLK": 0, "D": 0, "Q": 0}, 0.01, 11.1e-15)]
    table = pin_table(small_kit, "small_dff", "CLK", "rise", {"D": 1, "Q": 1})
    assert table.when == "D&Q"
    result = compare_hidden(points + [hidden_point(state, slew, 1e-15)
                                      for state in ({"CLK": 0, "D": 1, "Q": 1},
                                                    {"CLK": 0, "D": 0, "Q": 0})
                                      for slew in (0.05, 0.122474, 0.5, 1.5)],
                            small_kit, "small_dff", "CLK", "rise")
    first = {point["state"]: point for point in result["points"] if point["slew"] == 0.01}
    assert first["D&Q"]["kit"] == pytest.approx(90.1) and first["D&Q"]["when"] == "D&Q"
    assert first["!D&!Q"]["kit"] == pytest.approx(11.1) and first["!D&!Q"]["when"] is None
    assert first["D&Q"]["error"] == pytest.approx(0.0)
    assert first["!D&!Q"]["error"] == pytest.approx(0.0)


# ----------------------------------------------------------------------
# Kit refusals
# ----------------------------------------------------------------------
@pytest.mark.parametrize("cell, message", [
    ("no_fall_dff",     "has no fall_power table"),
    ("when_only_dff",   "rise_power only with `when`, and none holds in !Q&D"),
    ("uneven_dff",      "different indices"),
    ("nosuch_dff",      "has no cell nosuch_dff"),
    ("open_when_dff",   "turns on SE, which the event leaves open"),
    ("double_when_dff", "has 2 internal_power groups that hold in !Q&D"),
    ("garbled_dff",     "CLK rise_power values do not match its index_1"),
])
def test_kit_tables_refused(small_kit, cell, message):
    description = small_cell(cell)
    with pytest.raises(KitPowerError, match=message):
        arc_power(small_kit, description, description["arc"][0])


def test_clock_index_without_an_output_slew(small_kit):
    description = small_cell("short_clock_dff")
    power = arc_power(small_kit, description, description["arc"][0])
    with pytest.raises(KitPowerError, match="has no Q slew 0.1224745 ns"):
        convert(power, VDD)


def test_hidden_edge_without_kit_table(small_kit):
    points = [hidden_point({"CLK": 1, "D": 0, "Q": 0}, 0.01, 20e-15)]
    with pytest.raises(KitPowerError, match="kit cell no_fall_dff pin CLK has no fall_power"):
        compare_hidden(points, small_kit, "no_fall_dff", "CLK", "fall")


def test_kit_without_split_model(tmp_path):
    liberty = tmp_path / "unsplit.lib"
    liberty.write_text(SMALL.read_text().replace('    switching_power_split_model : "true";\n', ""))
    with pytest.raises(KitPowerError, match="switching_power_split_model"):
        KitLibrary(liberty, ["small_dff"])


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
@pytest.mark.parametrize("rise_errors, fall_errors, rise_worst, fall_worst", [
    ((-0.12, 0.05, 0.03), (0.02, -0.01, 0.09), 0, 2),
    ((0.03, 0.05, -0.12), (0.09, -0.01, 0.02), 2, 0),
])
def test_median_and_worst_both_orders(rise_errors, fall_errors, rise_worst, fall_worst):
    event = one_row_event([0.030, 0.035, 0.040], [-0.010, 0.036, 0.041])
    result, apart = compare(points_with_errors(event, rise_errors, fall_errors), event, VDD)
    assert apart == []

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
    forward, _ = compare(points, event, VDD)
    backward, _ = compare(points[::-1], event, VDD)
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


@pytest.mark.parametrize("scale, matches", [(1 + 0.9e-5, True), (1 + 1.1e-5, False),
                                            (1 - 0.9e-5, True), (1 - 1.1e-5, False)])
def test_index_tolerance_limit(scale, matches):
    event = WholeEvent(np.array([0.1224745]), np.array([0.1620583]),
                       {"rise": np.array([[0.033]]), "fall": np.array([[0.039]])},
                       {"rise": np.array([0.0174]), "fall": np.array([0.0174])}, VDD)
    points = [result_point(0.1224745 * scale, 0.1620583, 33e-15, 39e-15)]
    if matches:
        result, _ = compare(points, event, VDD)
        assert result["rise"]["median"] == pytest.approx(0.0)
    else:
        with pytest.raises(KitPowerError, match="not on the kit grid"):
            compare(points, event, VDD)


def test_six_digit_point_matches_seven_digit_index():
    event = WholeEvent(np.array([0.1224745]), np.array([0.1620583]),
                       {"rise": np.array([[0.033]]), "fall": np.array([[0.039]])},
                       {"rise": np.array([0.0174]), "fall": np.array([0.0174])}, VDD)
    result, _ = compare([result_point(0.122474, 0.162058, 33e-15, 39e-15)], event, VDD)
    assert result["rise"]["median"] == pytest.approx(0.0)
    with pytest.raises(KitPowerError, match="not on the kit grid"):
        compare([result_point(0.1225, 0.162058, 33e-15, 39e-15)], event, VDD)


def test_points_at_added_loads_are_set_apart():
    event = one_row_event([0.030, 0.035, 0.040], [0.031, 0.036, 0.041])
    points = points_with_errors(event, (0, 0, 0), (0, 0, 0))
    extra = result_point(0.05, 0.3613205, 50e-15, 51e-15)
    result, apart = compare(points + [extra], event, VDD, added=((), (0.3613205,)))
    assert result["rise"]["count"] == 3
    assert apart == [{"slew": pytest.approx(0.05), "load": pytest.approx(0.3613205)}]

    # Just past the tolerance of the added load
    extra = result_point(0.05, 0.3613205 * (1 + 1.1e-5), 50e-15, 51e-15)
    with pytest.raises(KitPowerError, match="not on the kit grid"):
        compare(points + [extra], event, VDD, added=((), (0.3613205,)))


def test_clear_arc_compares_the_fall_alone():
    event = one_row_event([0.030, 0.035, 0.040], [0.031, 0.036, 0.041])
    del event.energy["rise"]
    points = [result_point(0.05, load, fall=1e-12 * event.energy["fall"][0, k] * 1.1)
              for k, load in enumerate(event.load)]
    result, _ = compare(points, event, VDD, edges=("fall",))
    assert set(result) == {"fall"}
    assert result["fall"]["median"] == pytest.approx(0.1)
    with pytest.raises(KitPowerError, match="Chelta point 0 rise has no internal"):
        compare(points, one_row_event([0.030, 0.035, 0.040], [0.031, 0.036, 0.041]), VDD)


def test_point_without_internal_energy():
    event = one_row_event([0.030, 0.035, 0.040], [0.031, 0.036, 0.041])
    points = points_with_errors(event, (0, 0, 0), (0, 0, 0))
    del points[1]["fall"]["internal"]
    with pytest.raises(KitPowerError, match="Chelta point 1 fall has no internal"):
        compare(points, event, VDD)


def test_zero_kit_value_refused():
    with pytest.raises(KitPowerError, match="is zero"):
        record(1.0, 0.0, "kit CLK rise_power at 0.01 ns")


# ----------------------------------------------------------------------
# Hidden-power comparison
# ----------------------------------------------------------------------
LOW, HIGH = {"CLK": 1, "D": 0, "Q": 0}, {"CLK": 1, "D": 1, "Q": 1}


def hidden_with_errors(kit, errors_low, errors_high):
    """dfxtp_1 D fall points in two states, with the given errors at the three ends of the index."""
    found = pin_table(kit, CELL, "D", "fall", {})
    points = []
    for state, errors in ((LOW, errors_low), (HIGH, errors_high)):
        for position, slew in enumerate(found.slew):
            error = errors.get(position, 0.0)
            points.append(hidden_point(state, slew, 1e-12 * found.values[position]
                                       * (1 + error)))
    return points


@pytest.mark.parametrize("errors_low, errors_high, state, slew", [
    ({0: 0.08}, {6: -0.05}, "CLK&!Q", 0.01),
    ({0: 0.05}, {6: -0.08}, "CLK&Q", 1.5),
])
def test_hidden_worst_both_orders(real_kit, errors_low, errors_high, state, slew):
    result = compare_hidden(hidden_with_errors(real_kit, errors_low, errors_high),
                            real_kit, CELL, "D", "fall")
    assert result["count"] == 14
    assert result["worst_abs"] == pytest.approx(0.08)
    assert result["worst"]["state"] == state
    assert result["worst"]["slew"] == slew
    assert result["median"] == pytest.approx(0.0, abs=1e-12)


def test_hidden_points_refused(real_kit):
    points = hidden_with_errors(real_kit, {}, {})
    with pytest.raises(KitPowerError, match="is not on the kit's D fall_power index"):
        compare_hidden(points + [hidden_point(LOW, 0.04, 5e-15)], real_kit, CELL, "D", "fall")
    with pytest.raises(KitPowerError, match="more than once"):
        compare_hidden(points + points[:1], real_kit, CELL, "D", "fall")
    with pytest.raises(KitPowerError, match=r"at 1.5 ns has no Chelta value in CLK&!Q"):
        compare_hidden(points[:6] + points[7:], real_kit, CELL, "D", "fall")
    stateless = dict(points[0])
    del stateless["state"]
    with pytest.raises(KitPowerError, match="point 0 has no state"):
        compare_hidden([stateless] + points[1:], real_kit, CELL, "D", "fall")
    with pytest.raises(KitPowerError, match="no Chelta points"):
        compare_hidden([], real_kit, CELL, "D", "fall")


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


def test_slew_job_without_result(tmp_path):
    event = one_row_event([0.030, 0.035, 0.040], [0.031, 0.036, 0.041])
    folder = write_build(tmp_path, [points_with_errors(event, (0, 0, 0), (0, 0, 0))])
    (folder / "arc_CLK_Q_s1").mkdir()
    with pytest.raises(KitPowerError, match="arc_CLK_Q_s1/result.json is missing"):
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


def test_hidden_result_files(tmp_path):
    path = write_hidden(tmp_path, CELL, "D", "rise", [hidden_point(LOW, 0.01, 1e-15)])
    assert len(read_hidden_points(tmp_path, "tt", CELL, "D", "rise")) == 1
    with pytest.raises(KitPowerError, match="hidden_D_fall/result.json is missing"):
        read_hidden_points(tmp_path, "tt", CELL, "D", "fall")
    path.write_text(json.dumps({**json.loads(path.read_text()), "pin": "CLK"}))
    with pytest.raises(KitPowerError, match="pin is 'CLK', not 'D'"):
        read_hidden_points(tmp_path, "tt", CELL, "D", "rise")
    path.write_text('{"points": [')
    with pytest.raises(KitPowerError, match="is garbled"):
        read_hidden_points(tmp_path, "tt", CELL, "D", "rise")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def renamed_inputs(tmp_path):
    """The small kit and description with the kit's cell prefix on each name."""
    liberty = tmp_path / "renamed.lib"
    liberty.write_text(SMALL.read_text().replace('cell ("', f'cell ("{PREFIX}'))
    description = tmp_path / "renamed.toml"
    text = (CASES / "small_cells.toml").read_text()
    description.write_text(text.replace('name      = "', f'name      = "{PREFIX}'))
    return liberty, description


def small_build(build, small_kit, rise_scale=1.06, fall_scale=1.05, hidden_scale=1.02):
    """Chelta results of small_dff and small_dlx, scaled from the small kit."""
    for short in ("small_dff", "small_dlx"):
        cell = small_cell(short)
        for arc in cell["arc"]:
            event = convert(arc_power(small_kit, cell, arc), VDD)
            write_build(build, scaled_points(event, rise_scale, fall_scale), PREFIX + short,
                        arc["related"], arc["output"])
        pins = cell["inputs"] + ["Q"]
        for pin in cell["inputs"]:
            for edge in ("rise", "fall"):
                start = 0 if edge == "rise" else 1
                states = [dict(zip(pins, levels)) for levels in
                          [(0, 0, 0), (0, 1, 1), (1, 0, 0), (1, 1, 1)]]
                states = [state for state in states if state[pin] == start]
                write_hidden(build, PREFIX + short, pin, edge,
                             scaled_hidden(small_kit, short, pin, edge, states, hidden_scale))


def test_report_written(tmp_path, small_kit, capsys):
    liberty, description = renamed_inputs(tmp_path)
    build = tmp_path / "build"
    small_build(build, small_kit)
    out = tmp_path / "kit_power_tt.md"

    argv = ["--corner", "tt", "--cell", "small_dff", "--cells", "small_dlx",
            "--build", str(build), "--out", str(out), "--liberty", str(liberty),
            "--description", str(description)]
    assert kitpower.main(argv) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("<!-- Generated by `python -m chelta.kitpower --corner tt "
                               f"--cell small_dff --cells small_dlx --build {build}")
    assert lines[0].endswith("-->")
    assert ("The groups with `when` taken here are: small_dff CLK when D&Q. Every other kit "
            "table came from its pin's group without `when`.") in out.read_text()

    # Summary: two arc classes and four hidden per pin pair in each cell
    rows = [line for line in lines if line.startswith(("| small_dff ", "| small_dlx "))]
    assert len(rows) == 6 + 8
    assert "| GATE to Q rise " in "\n".join(rows) and "| D to Q fall " in "\n".join(rows)
    for row in rows:
        words = [word.strip() for word in row.split("|")]
        if "hidden" not in words[2]:
            expected = {"rise": "+6.00", "fall": "+5.00"}[words[2].split()[-1]]
        else:
            # small_dff's D rise_power is negative at 8 of its 10 points
            expected = "-2.00" if row.startswith("| small_dff | D rise") else "+2.00"
        assert words[4] == expected, row

    # Grids: three arcs of 9 points, one hidden table per cell
    point_rows = [line for line in lines if line.startswith("|") and line.count("|") == 11]
    assert len(point_rows) == 3 * (2 + 9)
    assert sum(line.startswith("### ") and line.endswith("Hidden power") for line in lines) == 2

    summary = json.loads(out.with_suffix(".json").read_text())
    assert list(summary["cells"]) == [PREFIX + "small_dff", PREFIX + "small_dlx"]
    assert [entry["class"] for entry in summary["cells"][PREFIX + "small_dlx"]["classes"]][:4] \
        == ["GATE to Q rise", "GATE to Q fall", "D to Q rise", "D to Q fall"]

    # The datasheet's section reads the summary
    (build / "reports").mkdir()
    (build / "reports" / "kit_power_tt.json").write_text(out.with_suffix(".json").read_text())
    section = "\n".join(report.section_kit_power(build, "tt"))
    assert "| small_dlx | D to Q fall" in section


def test_command_fails_on_missing_hidden_result(tmp_path, small_kit, capsys):
    liberty, description = renamed_inputs(tmp_path)
    build = tmp_path / "build"
    small_build(build, small_kit)
    (build / "run" / "tt" / "extracted" / "small_dlx" / "hidden_GATE_fall" / "result.json").unlink()
    out = tmp_path / "kit_power_tt.md"
    argv = ["--corner", "tt", "--cells", "small_dff", "small_dlx", "--build", str(build),
            "--out", str(out), "--liberty", str(liberty), "--description", str(description)]
    assert kitpower.main(argv) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and "hidden_GATE_fall/result.json is missing" in error[0]
    assert not out.exists()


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


def test_command_fails_on_missing_kit(tmp_path, capsys, small_kit):
    build = tmp_path / "build"
    small_build(build, small_kit)
    _, description = renamed_inputs(tmp_path)
    argv = ["--corner", "tt", "--cell", "small_dff", "--build", str(build),
            "--out", str(tmp_path / "kit_power_tt.md"), "--liberty", str(tmp_path / "none.lib"),
            "--description", str(description)]
    assert kitpower.main(argv) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("kitpower: ") and "missing" in error[0]


def test_command_fails_on_unknown_kit(tmp_path, capsys):
    description = tmp_path / "nokit.toml"
    description.write_text((CASES / "small_cells.toml").read_text()
                           .replace('kit     = "sky130hd"', 'kit     = "nokit"'))
    argv = ["--corner", "tt", "--cell", "small_dff", "--build", str(tmp_path),
            "--out", str(tmp_path / "kit_power_tt.md"), "--description", str(description)]
    assert kitpower.main(argv) == 1
    assert "unknown kit nokit" in capsys.readouterr().err


def test_command_needs_a_cell(tmp_path, capsys):
    argv = ["--corner", "tt", "--out", str(tmp_path / "kit_power_tt.md")]
    assert kitpower.main(argv) == 1
    assert "no cell given" in capsys.readouterr().err


def test_command_fails_on_missing_description(tmp_path, capsys):
    argv = ["--corner", "tt", "--cell", "small_dff", "--build", str(tmp_path),
            "--out", str(tmp_path / "kit_power_tt.md"),
            "--description", str(tmp_path / "none.toml")]
    assert kitpower.main(argv) == 1
    assert "none.toml is missing" in capsys.readouterr().err
