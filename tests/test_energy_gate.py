# ----------------------------------------------------------------------
# test_energy_gate.py: bounds, unseen points and refinement rule
# ----------------------------------------------------------------------
import math

import pytest

from chelta import cells, liberty
from chelta.checks import energy
from chelta.checks.energy import GateError

LIMITS = {"percent": 5.0, "joule": 2e-15, "grid": 0.2e-15}
FJ = 1e-15


# ----------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------
@pytest.mark.parametrize("table, passed", [
    (105.01, False), (104.99, True), (95.01, True), (94.99, False)])
def test_percent_bound_just_past_both_ways(table, passed):
    assert energy.judge(1e-10, 1e-15, "rise", table * FJ, 100 * FJ, LIMITS).passed is passed


@pytest.mark.parametrize("table, passed", [
    (12.01, False), (11.99, True), (8.01, True), (7.99, False)])
def test_femtojoule_bound_just_past_both_ways(table, passed):
    assert energy.judge(1e-10, 1e-15, "fall", table * FJ, 10 * FJ, LIMITS).passed is passed


def test_worst_over_unequal_errors_in_both_orders():
    small = energy.judge(1e-10, 1e-15, "rise", 101 * FJ, 100 * FJ, LIMITS)
    large = energy.judge(1e-10, 2e-15, "fall", 10 * FJ, 11.5 * FJ, LIMITS)
    assert energy.worst([small, large]) is large
    assert energy.worst([large, small]) is large
    with pytest.raises(GateError):
        energy.worst([])


def test_non_finite_figure_fails():
    with pytest.raises(GateError, match="non-finite"):
        energy.judge(1e-10, 1e-15, "rise", float("nan"), 100 * FJ, LIMITS)


def test_outcome_of_listed_and_unlisted_items():
    miss = [energy.judge(1e-10, 1e-15, "rise", 110 * FJ, 100 * FJ, LIMITS)]
    hit = [energy.judge(1e-10, 1e-15, "rise", 101 * FJ, 100 * FJ, LIMITS)]
    assert energy.outcome("cell/CLK-Q/energy", miss, {})[0] is False
    assert energy.outcome("cell/CLK-Q/energy", hit, {})[0] is True
    listed = {"cell/CLK-Q/energy": {"error": "worst 10 %", "by": "gate"}}
    assert energy.outcome("cell/CLK-Q/energy", miss, listed)[0] is True
    passed, text = energy.outcome("cell/CLK-Q/energy", hit, listed)
    assert passed is False and "remove it" in text


# ----------------------------------------------------------------------
# Limits and exclusions
# ----------------------------------------------------------------------
def test_project_limits_are_the_specification_bounds():
    limits = energy.read_limits()
    assert limits["percent"] == 5.0
    assert limits["joule"] == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert limits["grid"] == pytest.approx(0.2e-15, rel=1e-9, abs=0)
    # No energy item is listed as a miss; the listed constraint tables are not energy
    assert not [item for item in energy.read_excluded()
                if item.endswith("/energy") or "/hidden/" in item]
    from chelta.checks import constraints as constraint_gate

    limits = constraint_gate.read_limits()
    assert (limits["percent"], limits["second"]) == (5.0, pytest.approx(2e-12, rel=1e-9, abs=0))


def test_missing_or_garbled_limits_and_exclusions(tmp_path):
    with pytest.raises(GateError, match="missing"):
        energy.read_limits(tmp_path / "absent.toml")
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[energy]\npercent = 5.0\n")
    with pytest.raises(GateError, match="no readable"):
        energy.read_limits(garbled)
    with pytest.raises(GateError, match="missing"):
        energy.read_excluded(tmp_path / "absent.toml")
    unexplained = tmp_path / "excluded.toml"
    unexplained.write_text('[[excluded]]\nitem = "cell/CLK-Q/energy"\n')
    with pytest.raises(GateError, match="measured error"):
        energy.read_excluded(unexplained)


# ----------------------------------------------------------------------
# Unseen points
# ----------------------------------------------------------------------
def test_unseen_points_are_a_third_into_three_intervals():
    index = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
    values = energy.unseen_values(index)
    assert len(values) == 3
    for value, k in zip(values, (0, 3, 5)):
        assert math.log(value / index[k]) == pytest.approx(math.log(index[k + 1] / index[k]) / 3, rel=1e-6, abs=0)
        assert value not in index
    assert energy.unseen_values([1.0, 8.0]) == [pytest.approx(2.0, rel=1e-6, abs=0)]
    for bad in ([1.0], [2.0, 1.0], [0.0, 1.0]):
        with pytest.raises(GateError):
            energy.unseen_values(bad)


# ----------------------------------------------------------------------
# Written tables
# ----------------------------------------------------------------------
def bent_results():
    """fake_results with a cross term in the rise energy, so no two corners agree."""
    from test_liberty import LOADS, SLEWS, fake_results

    results = fake_results()
    for point in results["arcs"][("CLK", "Q")]:
        i, j = SLEWS.index(point["slew"]), LOADS.index(point["load"])
        point["rise"]["internal"] += 0.5 * i * j * FJ
    return results


def bent_rise(x1, x2):
    """The rise energy of bent_results in fJ, off the grid, slew in ns and load in pF."""
    share_1 = (x1 - 0.01) / 0.09
    load = 1 + (x2 - 0.01) / 0.09 if x2 >= 0.01 else (x2 - 0.0005) / 0.0095
    return 37 + share_1 + 0.1 * load + 0.5 * share_1 * load


def written_bent(tmp_path, kit_header):
    from test_liberty import LOADS, SLEWS, fake_constraints

    cell = cells.find(cells.load(), "dfxtp_1")
    results = dict(bent_results(), constraints=fake_constraints(cell))
    path = liberty.write_cell_library(tmp_path / "cell.lib", "chelta write test", kit_header,
                                      "sky130_fd_sc_hd", cell, 20.0, results, SLEWS, LOADS)
    return cell, path


def test_written_table_lookup_off_the_grid(tmp_path, kit_header):
    cell, path = written_bent(tmp_path, kit_header)
    tables, units = energy.written_tables(path, cell, cell["arc"][0])
    assert units["energy"] == pytest.approx(1e-12, rel=1e-6, abs=0)

    # Two thirds into the slew axis, a third into the last load interval
    x1, x2 = 0.07, 0.04
    expected = bent_rise(x1, x2) * FJ
    assert expected == pytest.approx(38.2444 * FJ, rel=1e-5, abs=0)
    assert tables["rise_power"].lookup(x1, x2) == pytest.approx(expected, rel=1e-6, abs=0)

    # With the axes swapped the lookup lands elsewhere, 0.47 fJ away
    swapped = tables["rise_power"].lookup(x2, x1)
    assert swapped == pytest.approx(37.7778 * FJ, rel=1e-5, abs=0)
    assert abs(swapped - expected) > 0.4 * FJ

    with pytest.raises(GateError, match="missing"):
        energy.written_tables(tmp_path / "absent.lib", cell, cell["arc"][0])
    other = dict(cell, name="sky130_fd_sc_hd__nosuch_1")
    with pytest.raises(GateError, match="no cell"):
        energy.written_tables(path, other, cell["arc"][0])
    text = path.read_text()
    path.write_text(text.replace('  voltage_unit : "1V";\n', ""))
    with pytest.raises(GateError, match="no readable units"):
        energy.written_tables(path, cell, cell["arc"][0])
    path.write_text(text[:800])
    with pytest.raises(GateError, match="parsed"):
        energy.written_tables(path, cell, cell["arc"][0])


@pytest.mark.parametrize("swap, passed", [(False, True), (True, False)])
def test_compare_on_a_written_table(tmp_path, kit_header, swap, passed):
    cell, path = written_bent(tmp_path, kit_header)
    tables, units = energy.written_tables(path, cell, cell["arc"][0])

    # Direct runs 0.3 fJ off the table, or equal to the table read with its axes swapped
    slew, load = 0.07e-9, 0.04e-12
    if swap:
        rise = tables["rise_power"].lookup(load * 1e12, slew * 1e9)
    else:
        rise = tables["rise_power"].lookup(slew * 1e9, load * 1e12) + 0.3 * FJ
    run = {"slew": slew, "load": load, "rise": {"internal": rise},
           "fall": {"internal": tables["fall_power"].lookup(slew * 1e9, load * 1e12)}}
    tight = dict(LIMITS, joule=0.4 * FJ, percent=0.5)
    verdicts = energy.compare([run], tables, units, tight)
    expected = (bent_rise(0.07, 0.04) - 37.7778) * FJ if swap else -0.3 * FJ
    assert verdicts[0].error == pytest.approx(expected, rel=1e-3, abs=0)
    assert verdicts[0].passed is passed and verdicts[1].passed


# ----------------------------------------------------------------------
# Refinement along the load axis
# ----------------------------------------------------------------------
def refinement_case(bend):
    """Two grid loads and their midpoint, the midpoint bent by bend (J)."""
    def event(value):
        return {"internal": value}
    slew, loads = 1e-10, [1e-15, 101e-15]
    points = [{"slew": slew, "load": loads[0], "rise": event(18 * FJ), "fall": event(18 * FJ)},
              {"slew": slew, "load": loads[1], "rise": event(20 * FJ), "fall": event(20 * FJ)}]
    middle = {"slew": slew, "load": 51e-15, "rise": event(19 * FJ + bend),
              "fall": event(19 * FJ)}
    return points, [middle], [slew], loads


def test_refinement_just_past_half_the_bound():
    assert energy.refinement_needs(*refinement_case(1.01 * FJ), LIMITS)[0].edge == "rise"
    assert energy.refinement_needs(*refinement_case(0.99 * FJ), LIMITS) == []
    assert len(energy.refinement_needs(*refinement_case(-1.01 * FJ), LIMITS)) == 1


def test_refinement_outside_the_grid_fails():
    points, middles, slews, loads = refinement_case(0.0)
    middles[0]["load"] = 200e-15
    with pytest.raises(GateError, match="outside"):
        energy.refinement_needs(points, middles, slews, loads, LIMITS)


# ----------------------------------------------------------------------
# Stored measurements
# ----------------------------------------------------------------------
def test_missing_or_garbled_measurement_fails(tmp_path):
    from chelta import cli, measure
    from test_liberty import LOADS, SLEWS, fake_results

    with pytest.raises(measure.MeasureError, match="missing"):
        cli.read_result(tmp_path / "absent.json")
    garbled = tmp_path / "result.json"
    garbled.write_text('{"points": [')
    with pytest.raises(measure.MeasureError, match="garbled"):
        cli.read_result(garbled)

    scale = {"time": 1e-9, "capacitance": 1e-12, "energy": 1e-12}
    points = fake_results()["arcs"][("CLK", "Q")]
    tables, _ = energy.measured_tables(points, SLEWS, LOADS, scale)
    assert tables["fall_power"].lookup(0.1, 0.1) == pytest.approx(42.2 * FJ, rel=1e-6, abs=0)
    with pytest.raises(GateError, match="no rise measurement"):
        energy.measured_tables(points[1:], SLEWS, LOADS, scale)


# ----------------------------------------------------------------------
# Edge check at a grid point
# ----------------------------------------------------------------------
class Flat:
    """A table that gives one value everywhere."""

    def __init__(self, value):
        self.value = value

    def lookup(self, x1, x2):
        return self.value


UNITS = {"time": 1e-9, "capacitance": 1e-12}


def grid_run(rise, fall):
    return {"slew": 0.1e-9, "load": 10e-15, "rise": {"internal": rise * FJ},
            "fall": {"internal": fall * FJ}}


@pytest.mark.parametrize("offset, passed", [(0.201, False), (0.199, True), (-0.199, True),
                                            (-0.201, False)])
def test_edge_check_just_past_its_limit(offset, passed):
    tables = {"rise_power": Flat((40 + offset) * FJ), "fall_power": Flat(41 * FJ)}
    verdicts = energy.edge_check(grid_run(40, 41), tables, UNITS, LIMITS)
    assert verdicts[0].passed is passed and verdicts[1].passed


@pytest.mark.parametrize("rise, fall", [(40.0, 41.0), (41.0, 40.0)])
def test_swapped_edges_one_femtojoule_apart_fail(rise, fall):
    swapped = {"rise_power": Flat(fall * FJ), "fall_power": Flat(rise * FJ)}
    run = grid_run(rise, fall)
    assert not any(v.passed for v in energy.edge_check(run, swapped, UNITS, LIMITS))
    unseen = energy.compare([run], swapped, UNITS, LIMITS)
    assert all(v.passed for v in unseen)


def test_grid_point_is_the_middle_of_the_index():
    assert energy.grid_point([1.0, 2.0, 3.0]) == 2.0
    assert energy.grid_point([1.0, 2.0]) == 2.0
    with pytest.raises(GateError):
        energy.grid_point([])



def test_each_reason_for_leaving_an_item_out(tmp_path):
    item = "sky130_fd_sc_hd__dfrtp_4/RESET_B-CLK/removal_rising/rise"
    limits = energy.read_limits()
    hit = [energy.judge(1e-9, 1e-9, "rise", 100e-15, 100e-15, limits)]
    miss = [energy.judge(1e-9, 1e-9, "rise", 110e-15, 100e-15, limits)]

    # Left out for signoff: the own gate must still pass
    listed = {item: {"error": "signoff arcs", "by": "signoff"}}
    passed, text = energy.outcome(item, hit, listed)
    assert passed and "left out for signoff" in text
    passed, text = energy.outcome(item, miss, listed)
    assert not passed and "misses its own gate" in text

    # Left out for its own miss: a pass must remove it
    listed = {item: {"error": "worst 10 %", "by": "gate"}}
    assert not energy.outcome(item, hit, listed)[0]
    assert energy.outcome(item, miss, listed)[0]

    # Left out because its grid is not refined: out whatever the gate says
    listed = {item: {"error": "kit grid", "by": "grid"}}
    assert energy.outcome(item, hit, listed) == (True, energy.outcome(item, hit, listed)[1])
    passed, text = energy.outcome(item, miss, listed)
    assert passed and "grid not refined, misses" in text


def test_reason_is_read_from_the_list_that_the_gate_is_given(tmp_path):
    path = tmp_path / "excluded.toml"
    path.write_text('[[excluded]]\nitem = "x"\nerror = "y"\nby = "signoff"\n'
                    '[[excluded]]\nitem = "z"\nerror = "w"\n')
    listed = energy.read_excluded(path)
    assert listed == {"x": {"error": "y", "by": "signoff"}, "z": {"error": "w", "by": "gate"}}
    assert energy.listed_by(listed, "signoff") == {"x"}


def test_garbled_or_doubled_reason_fails(tmp_path):
    garbled = tmp_path / "excluded.toml"
    garbled.write_text('[[excluded]]\nitem = "x"\nerror = "y"\nby = "nobody"\n')
    with pytest.raises(GateError, match="not one of gate, signoff, grid"):
        energy.read_excluded(garbled)
    garbled.write_text('[[excluded]]\nitem = "x"\nerror = "y"\n' * 2)
    with pytest.raises(GateError, match="listed twice"):
        energy.read_excluded(garbled)


# ----------------------------------------------------------------------
# Second simulation at a long lead
# ----------------------------------------------------------------------
LEAD = {"cell": "sky130_fd_sc_hd__dfxtp_1", "related": "CLK", "output": "Q", "edge": "rise",
        "slew": 0.0230506e-9, "load": 0.16206e-12, "t1": 20e-9, "bound": 0.1e-15}


@pytest.mark.parametrize("offset, passed", [(0.099e-15, True), (0.101e-15, False),
                                            (-0.099e-15, True), (-0.101e-15, False)])
def test_lead_check_just_past_its_bound(offset, passed):
    verdict = energy.lead_verdict(LEAD, 38.43e-15 + offset, 38.43e-15)
    assert verdict.passed is passed
    assert verdict.error == pytest.approx(offset, abs=1e-21)


def test_lead_check_point_must_lie_on_the_index():
    loads = [0.5e-15, 9.00162e-15, 0.162058e-12]
    assert energy.on_index(0.16206e-12, loads, "load") == 0.162058e-12
    # Just past five digits either way, and a point off the index
    for value in (0.162058e-12 * (1 + 5.1e-5), 0.162058e-12 * (1 - 5.1e-5), 0.15e-12):
        with pytest.raises(GateError, match="not a point"):
            energy.on_index(value, loads, "load")


def test_project_lead_check_is_the_specification_point():
    check = energy.read_lead_check()
    assert check["cell"] == "sky130_fd_sc_hd__dfxtp_1" and check["edge"] == "rise"
    assert check["t1"] == pytest.approx(20e-9) and check["bound"] == pytest.approx(0.1e-15)
    assert check["load"] == pytest.approx(162.06e-15)


def test_missing_or_garbled_lead_check_fails(tmp_path):
    with pytest.raises(GateError, match="missing"):
        energy.read_lead_check(tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text("[energy]\npercent = 5.0\n")
    with pytest.raises(GateError, match="no readable"):
        energy.read_lead_check(path)
    path.write_text('[energy.lead]\ncell = "a"\nrelated = "CLK"\noutput = "Q"\nedge = "up"\n'
                    "slew_ns = 0.02\nload_pf = 0.1\nedge_ns = 20.0\nfj = 0.1\n")
    with pytest.raises(GateError, match="rise or fall"):
        energy.read_lead_check(path)
