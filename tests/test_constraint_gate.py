# ----------------------------------------------------------------------
# test_constraint_gate.py: the constraint gate's core with a stand-in run
# ----------------------------------------------------------------------
# No ngspice, kit or build folder: chelta.constraints.constraint_table is
# replaced by a stand-in that returns a known surface plus set offsets, and
# the written tables are small Liberty files in tmp_path.
import json

import numpy as np
import pytest

from chelta import cells
from chelta import constraints as searches
from chelta.checks import constraints as gate
from chelta.checks.energy import GateError
from chelta.search import RESOLUTION, SearchError
from chelta.table import Table

PS, NS = 1e-12, 1e-9
LIMITS = {"percent": 5.0, "second": 2 * PS, "grid": 0.5 * PS}

CELL = {"name": "sky130_fd_sc_hd__dlclkp_1", "inputs": ["CLK", "GATE"],
        "outputs": {"GCLK": "(CLK*M0)"}, "clock": "CLK", "data": "GATE"}
SETUP = {"pin": "GATE", "related": "CLK", "timing_type": "setup_rising", "output": "GCLK",
         "kit_table": "GATE/CLK/setup_rising/rise_constraint",
         "rise": {"state": "!CLK&!GATE&!GCLK", "outcome": "switches"},
         "fall": {"state": "!CLK&GATE&!GCLK", "outcome": "holds"},
         "added_related": [], "added_constrained": []}
PULSE = {"pin": "CLK", "related": "CLK", "timing_type": "min_pulse_width", "output": "GCLK",
         "kit_table": "CLK/CLK/min_pulse_width/fall_constraint",
         "fall": {"state": "CLK&GATE&!GCLK", "outcome": "switches", "launch": "rise"},
         "added_related": []}

# The kit's index, which the written tables keep: no interval is halved
AXIS = [0.01 * NS, 0.5 * NS, 1.5 * NS]


def surface(related, constrained, edge):
    """Bilinear in the slews, so the table holds it exactly between its nodes."""
    r, c = related / NS, constrained / NS
    if edge == "rise":
        return (50 + 100 * r + 50 * c + 20 * r * c) * PS
    return (80 + 60 * r + 120 * c - 10 * r * c) * PS


# A pulse width above its ramp up to 0.3 ns and on it from 0.5 ns
def ramp(slew):
    return slew / 0.6


PULSE_AXIS = [0.01 * NS, 0.1 * NS, 0.3 * NS, 0.5 * NS, 1.5 * NS]
WIDTHS = [0.25 * NS, 0.26 * NS, 0.55 * NS, ramp(0.5 * NS), ramp(1.5 * NS)]


def width(related, constrained=None, edge="fall"):
    return float(np.interp(related / NS, [s / NS for s in PULSE_AXIS],
                           [w / NS for w in WIDTHS])) * NS


# ----------------------------------------------------------------------
# Written library and stand-in run
# ----------------------------------------------------------------------
def numbers(values):
    return ", ".join(f"{v / NS:.15g}" for v in values)


def write_library(path, constraint, tables):
    """One cell, one pin, one timing group; tables {edge: (related, constrained, values)} in s."""
    groups = []
    for edge, (related, constrained, values) in tables.items():
        lines = [f'        {edge}_constraint ("chelta_test") {{',
                 f'          index_1 ("{numbers(related)}");']
        if constrained is None:
            lines.append(f'          values ("{numbers(values)}");')
        else:
            lines.append(f'          index_2 ("{numbers(constrained)}");')
            rows = ", ".join(f'"{numbers(row)}"' for row in values)
            lines.append(f"          values ({rows});")
        groups.append("\n".join(lines + ["        }"]))
    path.write_text("\n".join([
        'library ("chelta_test") {',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  capacitive_load_unit (1, "pf");',
        f'  cell ("{CELL["name"]}") {{',
        f'    pin ("{constraint["pin"]}") {{',
        "      direction : input;",
        "      timing () {",
        f'        related_pin : "{constraint["related"]}";',
        f"        timing_type : {constraint['timing_type']};",
        *groups,
        "      }",
        "    }",
        "  }",
        "}", ""]))
    return path


def setup_tables(edges=("rise", "fall")):
    return {edge: (AXIS, AXIS, [[surface(r, c, edge) for c in AXIS] for r in AXIS])
            for edge in edges}


def pulse_tables(widths=WIDTHS):
    return {"fall": (PULSE_AXIS, None, list(widths))}


def stored_grid(points=None):
    """stored() of the grid job: the surface at every node of a 3 by 3 grid."""
    def stored(constraint, edge):
        return [dict(p) for p in points] if points is not None else \
            [{"related_slew": r, "constrained_slew": c, "value": surface(r, c, edge)}
             for r in AXIS for c in AXIS]
    return stored


def no_store(constraint, edge):
    raise AssertionError(f"stored() asked for the written edge {edge}")


def plus(ps):
    return lambda exact, related: exact + ps * PS


class Standin:
    """constraint_table from a known surface; changes {position: f(exact, related)} on one edge.

    Positions count in the pairs asked for, so -1 is the grid point and -2 the
    last unseen point.
    """

    def __init__(self, truth, changes=None, edge=None, error=None):
        self.truth, self.changes, self.edge, self.error = truth, changes or {}, edge, error
        self.calls = []

    def __call__(self, context, cell, constraint, edge, pairs):
        pairs = list(pairs)
        self.calls.append((context, edge, pairs))
        if self.error is not None:
            raise self.error
        changes = {k % len(pairs): f for k, f in self.changes.items()}
        points = []
        for k, (related, constrained) in enumerate(pairs):
            value = self.truth(related, constrained, edge)
            if k in changes and edge == (self.edge or edge):
                value = changes[k](value, related)
            points.append({"related_slew": related, "constrained_slew": constrained,
                           "value": value})
        return {"points": points}


def run_gate(monkeypatch, tmp_path, standin, constraint=SETUP, excluded=None, stored=no_store):
    excluded = excluded or {}
    pulse = constraint["timing_type"] == "min_pulse_width"
    edges = searches.constraint_edges(constraint)
    written = [e for e in edges if cells.constraint_item(CELL, constraint, e) not in excluded]
    tables = pulse_tables() if pulse else setup_tables(written)
    library = write_library(tmp_path / "cell.lib", constraint,
                            {e: t for e, t in tables.items() if e in written})
    monkeypatch.setattr(searches, "constraint_table", standin)
    kit_axes = (PULSE_AXIS, None) if pulse else (AXIS, AXIS)
    checks = tmp_path / "checks"
    results = gate.check_constraint(lambda job: job, CELL, constraint, kit_axes, library,
                                    LIMITS, excluded, checks, stored, ramp)
    assert len(results) == len(edges)
    return results, checks


def line(result):
    return " | ".join(result[1])


def gate_file(checks, constraint, edge):
    return checks / (f"constraint_{cells.short_name(CELL['name'])}_{constraint['pin']}_"
                     f"{constraint['timing_type']}_{edge}.json")


def item(edge, constraint=SETUP):
    return cells.constraint_item(CELL, constraint, edge)


def test_project_limits_are_the_ones_used_here():
    assert gate.read_limits() == {"percent": 5.0, "second": pytest.approx(2 * PS, rel=1e-9),
                                  "grid": pytest.approx(0.5 * PS, rel=1e-9)}


def test_exact_surface_passes_both_edges(monkeypatch, tmp_path):
    standin = Standin(surface)
    results, _ = run_gate(monkeypatch, tmp_path, standin)
    assert [passed for passed, _ in results] == [True, True], results
    # Four unseen points and the middle grid point, in one run per edge
    assert [(job, edge, len(pairs)) for job, edge, pairs in standin.calls] == [
        ("constraint_GATE_setup_rising_rise", "rise", 5),
        ("constraint_GATE_setup_rising_fall", "fall", 5)]
    assert standin.calls[0][2][-1] == (AXIS[1], AXIS[1])


# ----------------------------------------------------------------------
# 1. Grid point within 0.5 ps (whole)
# ----------------------------------------------------------------------
@pytest.mark.parametrize("offset, passed", [
    (0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_grid_point_just_past_half_a_picosecond(monkeypatch, tmp_path, offset, passed):
    results, _ = run_gate(monkeypatch, tmp_path, Standin(surface, {-1: plus(offset)}, "rise"))
    assert results[0][0] is passed, line(results[0])
    assert ("grid point" in line(results[0])) is not passed
    assert results[1][0] is True


# ----------------------------------------------------------------------
# 2. Unseen bound: 5 % of a large value, 2 ps of a small one
# ----------------------------------------------------------------------
@pytest.mark.parametrize("table, direct, passed", [
    (105.1, 100, False), (104.9, 100, True), (94.9, 100, False), (95.1, 100, True),
    (12.01, 10, False), (11.99, 10, True), (7.99, 10, False), (8.01, 10, True)])
def test_unseen_bound_just_past_both_ways(table, direct, passed):
    flat = Table([a / NS for a in AXIS], [a / NS for a in AXIS], [[table * PS] * 3] * 3)
    point = {"related_slew": 0.2 * NS, "constrained_slew": 0.7 * NS, "value": direct * PS}
    (verdict,) = gate.compare([point], flat, {"time": NS}, LIMITS, "rise", False)
    assert verdict.passed is passed
    assert verdict.error == pytest.approx((table - direct) * PS, rel=1e-9)


# ----------------------------------------------------------------------
# 3. The worst is the larger share, in either order
# ----------------------------------------------------------------------
def share_of_bound(share):
    """A direct value whose error is share times its own bound, 5 % of it or 2 ps."""
    def run(exact, related):
        percent = exact / (1 + 0.05 * share)
        return percent if 0.05 * percent >= 2 * PS else exact - share * 2 * PS
    return run


@pytest.mark.parametrize("first, last", [(0.8, 0.6), (0.6, 0.8)])
def test_worst_is_the_larger_share_in_both_orders(monkeypatch, tmp_path, first, last):
    # The first unseen point's value is near 55 ps and the last's near 170 ps,
    # so a share of 0.6 on the last is the larger error in picoseconds
    standin = Standin(surface, {0: share_of_bound(first), -2: share_of_bound(last)}, "rise")
    results, checks = run_gate(monkeypatch, tmp_path, standin)
    assert results[0][0] is True, line(results[0])
    pairs = standin.calls[0][2]
    related, constrained = pairs[0] if first > last else pairs[-2]
    assert line(results[0]).endswith(f"at {related / NS:.4g} ns, {constrained / NS:.4g} ns, rise")
    rows = json.loads(gate_file(checks, SETUP, "rise").read_text())["points"]
    assert max(r["share"] for r in rows) == pytest.approx(0.8, rel=1e-6)


# ----------------------------------------------------------------------
# 4. Every unseen point is judged (whole)
# ----------------------------------------------------------------------
@pytest.mark.parametrize("position", [0, -2])
def test_a_miss_at_one_unseen_point_fails(monkeypatch, tmp_path, position):
    # 10 ps on a value below 170 ps: past 5 % and 2 ps everywhere
    results, _ = run_gate(monkeypatch, tmp_path, Standin(surface, {position: plus(10)}, "rise"))
    assert results[0][0] is False, line(results[0])
    assert line(results[0]).startswith(f"{item('rise')}: FAIL, worst")
    assert results[1][0] is True


# ----------------------------------------------------------------------
# 5. A stored grid that is missing or not full (whole)
# ----------------------------------------------------------------------
@pytest.mark.parametrize("reason", ["signoff", "grid", "gate"])
@pytest.mark.parametrize("points, message", [
    ([], "no stored constraint result"),
    ([{"related_slew": r, "constrained_slew": c, "value": surface(r, c, "rise")}
      for r in AXIS for c in AXIS if (r, c) != (AXIS[1], AXIS[1])], "not a full grid")])
def test_missing_or_partial_stored_grid_fails(monkeypatch, tmp_path, reason, points, message):
    excluded = {item("rise"): {"error": "worst 9 %", "by": reason}}
    standin = Standin(surface)
    results, _ = run_gate(monkeypatch, tmp_path, standin, excluded=excluded,
                          stored=stored_grid(points))
    assert results[0][0] is False
    assert line(results[0]).startswith(f"{item('rise')}: FAIL") and message in line(results[0])
    # Nothing was run for the edge without a table; the written edge still passes
    assert [edge for _, edge, _ in standin.calls] == ["fall"] and results[1][0] is True


def test_full_stored_grid_of_an_excluded_edge_passes(monkeypatch, tmp_path):
    excluded = {item("rise"): {"error": "signoff fails it", "by": "signoff"}}
    results, _ = run_gate(monkeypatch, tmp_path, Standin(surface), excluded=excluded,
                          stored=stored_grid())
    assert [passed for passed, _ in results] == [True, True], results


# ----------------------------------------------------------------------
# 6. A failed search (whole)
# ----------------------------------------------------------------------
def test_search_error_fails_and_leaves_no_old_file(monkeypatch, tmp_path):
    old = gate_file(tmp_path / "checks", SETUP, "rise")
    old.parent.mkdir(parents=True)
    old.write_text('{"summary": "an older run that passed"}')
    standin = Standin(surface, error=SearchError("no pass in the bracket"))
    results, _ = run_gate(monkeypatch, tmp_path, standin)
    for result, edge in zip(results, ("rise", "fall")):
        assert result[0] is False
        assert line(result) == f"{item(edge)}: FAIL, direct run: no pass in the bracket"
    assert not old.exists()


# ----------------------------------------------------------------------
# 7. Pulse widths and their ramp
# ----------------------------------------------------------------------
def test_on_ramp_to_the_search_resolution():
    slew = 0.5 * NS
    assert gate.on_ramp(ramp(slew), ramp(slew))
    assert gate.on_ramp(ramp(slew) + 0.9 * RESOLUTION, ramp(slew))
    assert not gate.on_ramp(ramp(slew) + 1.1 * RESOLUTION, ramp(slew))


def test_pulse_grid_slew_is_the_middle_one_above_its_ramp():
    judged, grid = gate.pulse_plan(PULSE_AXIS, WIDTHS, ramp)
    assert grid == PULSE_AXIS[1]
    assert judged == PULSE_AXIS[:4]


def test_pulse_plan_without_a_width_above_its_ramp_fails():
    with pytest.raises(GateError, match="no grid width lies above its ramp"):
        gate.pulse_plan(PULSE_AXIS, [ramp(s) for s in PULSE_AXIS], ramp)


def test_pulse_unseen_values_lie_below_the_first_width_on_its_ramp():
    judged, _ = gate.pulse_plan(PULSE_AXIS, WIDTHS, ramp)
    unseen = gate.unseen_pairs(judged, None)
    assert len(unseen) == 3 and all(PULSE_AXIS[0] < r < PULSE_AXIS[3] for r, _ in unseen)


def test_pulse_unseen_points_lie_below_the_first_width_on_its_ramp():
    table = Table([s / NS for s in PULSE_AXIS], values=WIDTHS)
    unseen, grid = gate.table_plan(table, {"time": NS}, (PULSE_AXIS, None), True, ramp)
    assert grid == (PULSE_AXIS[1], PULSE_AXIS[1])
    assert len(unseen) == 3 and all(r == c for r, c in unseen)
    assert all(PULSE_AXIS[0] < r < PULSE_AXIS[3] for r, _ in unseen)
    # One in each interval below 0.5 ns
    assert [sum(s < r for s in PULSE_AXIS) for r, _ in unseen] == [1, 2, 3]


def test_pulse_width_on_its_ramp_at_the_first_slew_fails():
    widths = [ramp(PULSE_AXIS[0])] + WIDTHS[1:]
    with pytest.raises(GateError, match="first slew"):
        gate.pulse_plan(PULSE_AXIS, widths, ramp)


def test_unseen_run_on_its_ramp_is_not_judged():
    points = [{"related_slew": s, "constrained_slew": s, "value": v}
              for s, v in ((0.05 * NS, ramp(0.05 * NS)), (0.2 * NS, 0.4 * NS),
                           (0.4 * NS, ramp(0.4 * NS) + 0.09 * PS))]
    assert gate.roles(points, True, ramp) == ["ramp", "unseen", "ramp"]
    assert gate.roles(points, False, ramp) == ["unseen"] * 3


def ramp_run(exact, related):
    return ramp(related)


def test_pulse_run_on_its_ramp_passes_unjudged(monkeypatch, tmp_path):
    # The ramp lies 0.2 ns under the table there, far past the bound if judged
    standin = Standin(width, {0: ramp_run})
    (result,), _ = run_gate(monkeypatch, tmp_path, standin, constraint=PULSE)
    assert result[0] is True, line(result)
    assert line(result).endswith("; 1 of 3 unseen runs on the ramp, not judged")


def test_pulse_with_every_unseen_run_on_its_ramp_fails(monkeypatch, tmp_path):
    standin = Standin(width, {0: ramp_run, 1: ramp_run, 2: ramp_run})
    (result,), _ = run_gate(monkeypatch, tmp_path, standin, constraint=PULSE)
    assert result[0] is False
    assert line(result) == (f"{item('fall', PULSE)}: FAIL, every unseen run returned its ramp; "
                            "3 of 3 unseen runs on the ramp, not judged")


# ----------------------------------------------------------------------
# 8. Exclusion reasons (whole)
# ----------------------------------------------------------------------
@pytest.mark.parametrize("reason, miss, passed, words", [
    ("signoff", True, False, "FAIL, left out for signoff's check and misses its own gate"),
    ("signoff", False, True, "left out for signoff's check, own gate passes"),
    ("grid", True, True, "left out, grid not refined, misses"),
    ("grid", False, True, "left out, grid not refined, passes"),
    ("gate", False, False, "listed as excluded but passes"),
    ("gate", True, True, "listed miss")])
def test_exclusion_reasons(monkeypatch, tmp_path, reason, miss, passed, words):
    excluded = {item("rise"): {"error": "worst 9 %", "by": reason}}
    standin = Standin(surface, {0: plus(10 if miss else 0)}, "rise")
    results, _ = run_gate(monkeypatch, tmp_path, standin, excluded=excluded,
                          stored=stored_grid())
    assert results[0][0] is passed, line(results[0])
    assert line(results[0]).startswith(f"{item('rise')}: {words}")
    if reason == "gate" and not miss:
        assert "remove it" in line(results[0])
    assert results[1][0] is True


# ----------------------------------------------------------------------
# 9. The gate's file names each point's role
# ----------------------------------------------------------------------
def test_file_holds_a_role_for_every_point(monkeypatch, tmp_path):
    results, checks = run_gate(monkeypatch, tmp_path, Standin(surface))
    for edge in ("rise", "fall"):
        saved = json.loads(gate_file(checks, SETUP, edge).read_text())
        assert saved["item"] == item(edge)
        assert [p["role"] for p in saved["points"]] == ["unseen"] * 4 + ["grid"]
        assert (saved["points"][-1]["slew"], saved["points"][-1]["load"]) == \
            pytest.approx((AXIS[1], AXIS[1]), rel=1e-9)


def test_pulse_file_marks_the_run_on_its_ramp(monkeypatch, tmp_path):
    _, checks = run_gate(monkeypatch, tmp_path, Standin(width, {1: ramp_run}),
                         constraint=PULSE)
    saved = json.loads(gate_file(checks, PULSE, "fall").read_text())
    assert [p["role"] for p in saved["points"]] == ["unseen", "ramp", "unseen", "grid"]
    assert saved["points"][-1]["slew"] == pytest.approx(PULSE_AXIS[1], rel=1e-9)


def test_width_below_its_ramp_is_refused():
    assert gate.on_ramp(ramp(0.1 * NS) - 0.09 * PS, ramp(0.1 * NS))
    with pytest.raises(GateError, match="below its ramp"):
        gate.on_ramp(ramp(0.1 * NS) - 0.11 * PS, ramp(0.1 * NS))


@pytest.mark.parametrize("judged, inside", [
    ([0.01 * NS, 0.1086 * NS], [3]),
    ([0.01 * NS, 0.0968 * NS, 0.1837 * NS], [2, 1]),
    ([0.01 * NS, 0.05 * NS, 0.1 * NS, 0.2 * NS], [1, 1, 1])])
def test_pulse_takes_three_unseen_slews_off_the_grid(judged, inside):
    slews = gate.pulse_unseen(judged)
    assert len(slews) == 3 and slews == sorted(slews)
    counts = [sum(low < s < high for s in slews) for low, high in zip(judged, judged[1:])]
    assert counts == inside
    with pytest.raises(GateError, match="no interval"):
        gate.pulse_unseen(judged[:1])


# ----------------------------------------------------------------------
# Fixed points from one start history
# ----------------------------------------------------------------------
POINT = {"item": cells.constraint_item(CELL, SETUP, "rise"), "cell": CELL["name"],
         "pin": "GATE", "related": "CLK", "timing_type": "setup_rising", "edge": "rise",
         "history": "reopened", "slews": (0.2 * NS, 0.7 * NS)}


def point_entry(**changes):
    entry = {"table": POINT["item"], "history": "reopened", "related_ns": 0.2,
             "constrained_ns": 0.7}
    entry.update(changes)
    return entry


def write_points(path, entries):
    lines = ["[constraints]", "percent = 5.0", "ps = 2.0", "grid_ps = 0.5", ""]
    for entry in entries:
        lines.append("[[constraints.point]]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in entry.items()]
        lines.append("")
    path.write_text("\n".join(lines))
    return path


class HistoryStandin:
    """constraint_table of one pair that returns the surface plus an offset, for its histories."""

    def __init__(self, offset_ps=0.0, error=None):
        self.offset, self.error, self.calls = offset_ps * PS, error, []

    def __call__(self, context, cell, constraint, edge, pairs, histories):
        self.calls.append((context, edge, list(pairs), histories))
        if self.error is not None:
            raise self.error
        ((related, constrained),) = pairs
        return {"points": [{"related_slew": related, "constrained_slew": constrained,
                            "value": surface(related, constrained, edge) + self.offset}]}


def run_point(monkeypatch, tmp_path, standin, point=POINT, constraint=SETUP, tables=None):
    library = write_library(tmp_path / "cell.lib", constraint, tables or setup_tables())
    monkeypatch.setattr(searches, "constraint_table", standin)
    checks = tmp_path / "checks"
    result = gate.check_point(lambda job: job, CELL, constraint, point, library, LIMITS, {},
                              checks, no_store)
    return result, checks


def test_project_points_name_the_reopened_latch_setup():
    (point,) = gate.read_points()
    assert point["item"] == "sky130_fd_sc_hd__dlxtp_1/D-GATE/setup_falling/fall"
    assert point["history"] == "reopened"
    assert point["slews"] == (pytest.approx(0.01 * NS), pytest.approx(0.01 * NS))


@pytest.mark.parametrize("entry", [
    point_entry(history="second"), point_entry(related_ns=0.0), point_entry(constrained_ns=-1),
    point_entry(table="sky130_fd_sc_hd__dlclkp_1/GATE-CLK/setup_rising"),
    point_entry(table="sky130_fd_sc_hd__dlclkp_1/GATE-CLK/setup_rising/both"),
    point_entry(related_ns="fast"), point_entry(slew_ns=0.1),
    {k: v for k, v in point_entry().items() if k != "history"}])
def test_garbled_point_fails(tmp_path, entry):
    with pytest.raises(GateError):
        gate.read_points(write_points(tmp_path / "limits.toml", [entry]))


def test_missing_or_empty_point_list_fails(tmp_path):
    with pytest.raises(GateError, match="missing"):
        gate.read_points(tmp_path / "none.toml")
    with pytest.raises(GateError, match="no \\[\\[constraints.point\\]\\]"):
        gate.read_points(write_points(tmp_path / "limits.toml", []))


# The point lies off the grid in both axes, in the first interval of each.
# Its value near 108 ps puts 5 % of the run above 2 ps.
@pytest.mark.parametrize("share", [0.99, 1.01, -0.99, -1.01])
def test_point_just_past_five_percent_both_ways(monkeypatch, tmp_path, share):
    exact = surface(*POINT["slews"], "rise")
    direct = exact / (1 + 0.05 * share)
    standin = HistoryStandin(offset_ps=(direct - exact) / PS)
    (ok, (text,)), checks = run_point(monkeypatch, tmp_path, standin)
    assert ok is (abs(share) < 1), text
    assert standin.calls == [("point_GATE_setup_rising_rise_reopened", "rise",
                              [POINT["slews"]], ("reopened",))]
    assert text.startswith(f"{POINT['item']} from the reopened start at 0.2 ns, 0.7 ns: "
                           f"{'pass' if ok else 'FAIL'}")
    record = json.loads(gate.point_path(checks, POINT).read_text())
    assert (record["history"], record["passed"]) == ("reopened", ok)
    assert record["library"].endswith("cell.lib")
    rows = record["points"]
    assert rows[0]["role"] == "point (reopened)"
    assert rows[0]["share"] == pytest.approx(abs(share), rel=1e-6)


def test_point_run_that_fails_or_pulse_with_two_slews_fails(monkeypatch, tmp_path):
    (ok, (text,)), checks = run_point(monkeypatch, tmp_path,
                                      HistoryStandin(error=SearchError("step count")))
    assert not ok and "direct run: step count" in text
    assert not gate.point_path(checks, POINT).exists()
    pulse_point = dict(POINT, pin="CLK", related="CLK", timing_type="min_pulse_width",
                       edge="fall", item=cells.constraint_item(CELL, PULSE, "fall"))
    (tmp_path / "pulse").mkdir()
    (ok, (text,)), _ = run_point(monkeypatch, tmp_path / "pulse", HistoryStandin(), pulse_point,
                                 PULSE, pulse_tables())
    assert not ok and "one slew" in text


def test_point_on_a_table_that_the_library_lacks_fails(monkeypatch, tmp_path):
    (ok, (text,)), _ = run_point(monkeypatch, tmp_path, HistoryStandin(),
                                 tables=setup_tables(("fall",)))
    assert not ok and "FAIL" in text


def test_points_are_shared_out_to_the_chosen_tables():
    from chelta import cli
    from chelta.checks.energy import GateError as Refused

    description = cells.load()
    (point,) = gate.read_points()
    latch = cells.find(description, "dlxtp_1")
    setups = [c for c in latch["constraint"] if c["timing_type"] == "setup_falling"]
    holds = [c for c in latch["constraint"] if c["timing_type"] == "hold_falling"]
    found = cli.fixed_points(description, {latch["name"]: setups}, [point], True)
    assert found == {latch["name"]: [(setups[0], point)]}
    assert cli.fixed_points(description, {latch["name"]: holds}, [point], False) == \
        {latch["name"]: []}
    with pytest.raises(Refused, match="no fixed constraint point"):
        cli.fixed_points(description, {latch["name"]: holds}, [point], True)
    stray = dict(point, timing_type="hold_rising", item="stray")
    with pytest.raises(Refused, match="stray names no described table"):
        cli.fixed_points(description, {latch["name"]: setups}, [point, stray], False)
