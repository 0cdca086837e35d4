# ----------------------------------------------------------------------
# test_constraintreport.py: constraint tables, grid rule and job counts
# ----------------------------------------------------------------------
import json
import math

import pytest

from chelta import cli, constraintreport, measure

REFINED  = "sky130_fd_sc_hd__aaa_1"
KIT_ONLY = "sky130_fd_sc_hd__bbb_1"
SLEWS    = [1e-11, 5e-10]


# ----------------------------------------------------------------------
# Results written by the tests
# ----------------------------------------------------------------------
def middle(decision, simulations=2, related=2.55e-10):
    return {"related_slew": related, "constrained_slew": 1e-11, "axis": "related",
            "linear": 5e-11, "low": 4.9e-11, "high": 5.1e-11, "decision": decision,
            "simulations": simulations}


def refined(tested=(), middles=(), joins=()):
    return {"axes": {"related": [1e-11, 2.55e-10, 5e-10], "constrained": [1e-11, 5e-10]},
            "added": {"related": [2.55e-10], "constrained": []}, "tested": list(tested),
            "middles": list(middles), "joins": list(joins), "rounds": 2, "halved": []}


def counts(simulations, processes, searched, point_simulations, cpu_seconds, job,
           other_runs=0, second_searches=0, other_simulations=0):
    return {"simulations": simulations, "processes": processes, "searched": searched,
            "point_simulations": point_simulations, "cpu_seconds": cpu_seconds, "job": job,
            "other_runs": other_runs, "second_searches": second_searches,
            "other_simulations": other_simulations}


def grid_result(cell, constraint, edge, figures):
    pulse = constraint["timing_type"] == "min_pulse_width"
    pairs = [(r, r) for r in SLEWS] if pulse else [(r, c) for r in SLEWS for c in SLEWS]
    points = [{"related_slew": r, "constrained_slew": c, "value": 5e-11 + r, "simulations": 1,
               "history": ("reopened", "first")[k % 2]} for k, (r, c) in enumerate(pairs)]
    job = f"constraint_{constraint['pin']}_{constraint['related']}_" \
          f"{constraint['timing_type']}_{edge}"
    return dict(counts(*figures[:5], job, *figures[5:]), kind="constraint", cell=cell, pin=constraint["pin"],
                related=constraint["related"], timing_type=constraint["timing_type"],
                edge=edge, outcome=constraint[edge]["outcome"], state=constraint[edge]["state"],
                points=points, axes={"related": SLEWS, "constrained": None if pulse else SLEWS})


def rule_result(grid, figures, midpoints):
    tested = [middle("above" if k == 0 else "within", simulations)
              for k, simulations in enumerate(midpoints)]
    return dict(grid, **counts(*figures[:5], "refine" + grid["job"][len("constraint"):],
                               *figures[5:]),
                kind="refinement", added={"related": [], "constrained": []}, rounds=2,
                tested=tested, joins=tested[:1], middles=tested[1:], halved=[],
                midpoint_simulations=sum(midpoints))


def constraint(pin, related, timing_type, edges):
    entry = {"pin": pin, "related": related, "timing_type": timing_type, "output": "Q"}
    for edge in edges:
        entry[edge] = {"state": "!CLK&!D&!Q", "outcome": "switches"}
    return entry


DESCRIPTION = {"cell": [
    {"name": REFINED, "drive_ohm": 1000.0,
     "constraint": [constraint("D", "CLK", "setup_rising", ("rise", "fall")),
                    constraint("CLK", "CLK", "min_pulse_width", ("rise",))]},
    {"name": KIT_ONLY, "drive_ohm": 1000.0,
     "constraint": [constraint("D", "CLK", "setup_rising", ("rise",))]}]}

# Simulations, processes, searched points, their simulations, CPU seconds,
# the other history's runs, second searches and simulations of the grid job
# and rule job of each table, and the simulations of each midpoint that the
# rule decided
JOBS = {
    (REFINED, "setup_rising", "rise"): ((44, 1, 4, 40, 10.5, 4, 1, 9),
                                        (38, 3, 2, 30, 20.3, 3, 0, 3), (2, 2, 4)),
    (REFINED, "setup_rising", "fall"): ((50, 1, 4, 48, 7.0, 4, 0, 4),
                                        (4, 1, 0, 0, 3.0, 2, 0, 2), (2, 2)),
    (REFINED, "min_pulse_width", "rise"): ((30, 1, 2, 30, 5.0, 2, 2, 10),
                                           (27, 3, 1, 9, 4.5, 1, 0, 1), (6,)),
    (KIT_ONLY, "setup_rising", "rise"): ((39, 2, 4, 36, 8.0), None, None),
}


def write_jobs(tmp_path, monkeypatch, change=None):
    """Grid and rule results of both cells under tmp_path; change edits them as written."""
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    monkeypatch.setattr(cli.cells, "load", lambda *args, **kwargs: DESCRIPTION)
    for cell in DESCRIPTION["cell"]:
        for entry in cell["constraint"]:
            for edge in ("rise", "fall"):
                if edge not in entry:
                    continue
                grid_figures, rule_figures, midpoints = JOBS[cell["name"], entry["timing_type"],
                                                             edge]
                results = [grid_result(cell["name"], entry, edge, grid_figures)]
                if rule_figures:
                    results.append(rule_result(results[0], rule_figures, midpoints))
                for result in results:
                    if change:
                        change(result)
                    folder = cli.run_dir("tt", "extracted", cell["name"], result["job"])
                    folder.mkdir(parents=True, exist_ok=True)
                    (folder / "result.json").write_text(json.dumps(result))


def report(tmp_path):
    out = tmp_path / "out.md"
    code = constraintreport.main(["--corner", "tt", "--cells", REFINED, KIT_ONLY,
                                  "--refined", REFINED, "--out", str(out)])
    return code, out.read_text() if out.exists() else None


def rows(text, label, size):
    found = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == label and len(cells) == size:
            found.append(cells)
    return found


# ----------------------------------------------------------------------
# Counts and totals
# ----------------------------------------------------------------------
def test_counts_of_each_table_and_totals_of_the_library(tmp_path, monkeypatch):
    write_jobs(tmp_path, monkeypatch)
    code, text = report(tmp_path)
    assert code == 0

    # Points searched, simulations per point and per midpoint, the other
    # history's runs, second searches and simulations, points set by the
    # reopened start, processes, CPU
    assert rows(text, "D setup_rising rise", 12) == [
        ["D setup_rising rise", "6", "11.7", "3", "2.7", "7", "1", "12", "2 of 4", "4", "10.5",
         "20.3"]]
    assert rows(text, "D setup_rising fall", 12) == [
        ["D setup_rising fall", "4", "12.0", "2", "2.0", "6", "0", "6", "2 of 4", "2", "7.0",
         "3.0"]]
    assert rows(text, "CLK min_pulse_width rise", 12) == [
        ["CLK min_pulse_width rise", "3", "13.0", "1", "6.0", "3", "2", "11", "1 of 2", "4",
         "5.0", "4.5"]]

    # A table not refined gives its grid job's figures
    assert rows(text, "D setup_rising rise", 7) == [
        ["D setup_rising rise", "2 by 2", "4", "39", "9.0", "2", "8.0"]]

    # Simulations, the other history's, second searches, points searched,
    # midpoints, processes, CPU
    assert rows(text, "aaa_1", 8) == [["aaa_1", "193", "29", "3", "13", "6", "10", "50.3"]]
    assert rows(text, "bbb_1", 8) == [["bbb_1", "39", "0", "0", "4", "not refined", "2",
                                       "8.0"]]
    assert rows(text, "All cells", 8) == [["All cells", "232", "29", "3", "17", "6", "12",
                                           "58.3"]]


def test_rule_record_counts_midpoints_tested_and_joined(tmp_path, monkeypatch):
    write_jobs(tmp_path, monkeypatch)
    _, text = report(tmp_path)
    rule = rows(text, "D setup_rising rise", 9)
    assert [row[4:8] for row in rule] == [["2", "3", "1", "2"]]
    row = constraintreport.rule_row("t", refined([middle("within")] * 2 + [middle("below")] * 3,
                                                 [middle("within")], [middle("below")] * 3))
    assert row[1] == "3 by 2" and row[5:8] == ["5", "3", "1"]


@pytest.mark.parametrize("key", ["simulations", "processes", "searched", "point_simulations",
                                 "cpu_seconds", "other_runs", "second_searches",
                                 "other_simulations"])
def test_a_job_without_a_count_fails_with_its_name(tmp_path, monkeypatch, key):
    def drop(result):
        if result["kind"] == "constraint" and result["job"].endswith("setup_rising_fall"):
            del result[key]

    write_jobs(tmp_path, monkeypatch, drop)
    with pytest.raises(measure.MeasureError,
                       match=f"constraint_D_CLK_setup_rising_fall: .* no {key}"):
        constraintreport.build("tt", [REFINED], "test")
    assert report(tmp_path) == (1, None)


@pytest.mark.parametrize("key", ["midpoint_simulations", "tested", "cpu_seconds"])
def test_a_rule_job_without_its_midpoints_or_time_fails_with_its_name(tmp_path, monkeypatch,
                                                                       key):
    def drop(result):
        if result["kind"] == "refinement" and result["job"].endswith("min_pulse_width_rise"):
            del result[key]

    write_jobs(tmp_path, monkeypatch, drop)
    with pytest.raises(measure.MeasureError,
                       match=f"refine_CLK_CLK_min_pulse_width_rise: .* no {key}"):
        constraintreport.build("tt", [REFINED], "test")


@pytest.mark.parametrize("value", ["7", -1, True, None, 2.0])
def test_a_garbled_count_fails(value):
    result = counts(4, 1, 4, 40, 1.0, "j")
    result["searched"] = value
    with pytest.raises(measure.MeasureError, match="j: searched .* is not a count"):
        constraintreport.job_figures("j", result)
    result["searched"] = 0
    assert constraintreport.job_figures("j", result).searched == 0


@pytest.mark.parametrize("value", [-0.01, math.nan, math.inf, "1.0", False])
def test_a_garbled_time_fails(value):
    result = counts(4, 1, 4, 40, value, "j")
    with pytest.raises(measure.MeasureError, match="cpu_seconds .* is not a time"):
        constraintreport.job_figures("j", result)
    result["cpu_seconds"] = 0
    assert constraintreport.job_figures("j", result).cpu_seconds == 0


def test_a_table_with_no_point_searched_fails():
    grid = constraintreport.job_figures("g", counts(4, 1, 0, 0, 1.0, "g"))
    rule = constraintreport.job_figures("r", dict(counts(2, 1, 0, 0, 1.0, "r"), tested=[],
                                                  midpoint_simulations=0), rule=True)
    points = [{"history": "first"}, {"history": "reopened"}]
    with pytest.raises(measure.MeasureError, match="t: no point was searched"):
        constraintreport.count_row("t", grid, rule, points)
    rule.searched, rule.point_simulations = 1, 7
    assert constraintreport.count_row("t", grid, rule, points)[1:5] == ["1", "7.0", "0", "none"]


@pytest.mark.parametrize("history", [None, "second"])
def test_a_point_without_a_known_start_history_fails(history):
    points = [{"history": "reopened"}, {"history": history}]
    with pytest.raises(measure.MeasureError, match="t: a stored point names no start history"):
        constraintreport.set_by("t", points)
    assert constraintreport.set_by("t", points[:1] * 3) == "3 of 3"


# ----------------------------------------------------------------------
# Grid rule
# ----------------------------------------------------------------------
@pytest.mark.parametrize("decision", ["above", "below"])
def test_a_last_round_midpoint_that_joins_fails(decision):
    within = middle("within")
    assert constraintreport.rule_row("t", refined([within], [within]))
    for middles in ([within, middle(decision)], [middle(decision), within]):
        with pytest.raises(measure.MeasureError, match="t: .* left 1 midpoints outside"):
            constraintreport.rule_row("t", refined(middles, middles))


def test_a_last_round_midpoint_that_joins_stops_the_report(tmp_path, monkeypatch):
    def join(result):
        if result["kind"] == "refinement" and result["job"].endswith("setup_rising_rise"):
            result["middles"][-1]["decision"] = "below"

    write_jobs(tmp_path, monkeypatch, join)
    assert report(tmp_path) == (1, None)


@pytest.mark.parametrize("decision", ["", "searched", None])
def test_an_undecided_midpoint_fails(decision):
    with pytest.raises(measure.MeasureError, match="is not one of within"):
        constraintreport.rule_row("t", refined([middle("within"), middle(decision)]))


def test_an_old_rule_result_fails():
    for key in ("tested", "middles"):
        old = refined()
        del old[key]
        with pytest.raises(measure.MeasureError, match=f"no {key}"):
            constraintreport.rule_row("t", old)


# ----------------------------------------------------------------------
# Values and stored results
# ----------------------------------------------------------------------
def test_grid_text_needs_a_full_grid():
    result = {"pin": "D", "timing_type": "setup_rising", "edge": "rise",
              "points": [{"related_slew": r, "constrained_slew": c, "value": 1e-12}
                         for r, c in ((1e-11, 1e-11), (1e-11, 5e-10), (5e-10, 1e-11))]}
    with pytest.raises(measure.MeasureError, match="full grid"):
        constraintreport.grid_text(result, False)
    result["points"].append({"related_slew": 5e-10, "constrained_slew": 5e-10, "value": 2e-12})
    assert "| 2.0 |" in constraintreport.grid_text(result, False).replace("  ", " ")


def test_missing_or_garbled_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    assert constraintreport.main(["--corner", "tt", "--cells", "sky130_fd_sc_hd__dfxtp_1",
                                  "--out", str(tmp_path / "out.md")]) == 1
    cell = cli.cells.find(cli.cells.load(), "dfxtp_1")
    first = cli.constraint_job_names(cell)[0]
    folder = cli.run_dir("tt", "extracted", cell["name"], first)
    folder.mkdir(parents=True)
    (folder / "result.json").write_text("{garbled")
    assert constraintreport.main(["--corner", "tt", "--cells", "sky130_fd_sc_hd__dfxtp_1",
                                  "--out", str(tmp_path / "out.md")]) == 1
    (folder / "result.json").write_text(json.dumps({"cell": "other", "kind": "constraint"}))
    assert constraintreport.main(["--corner", "tt", "--cells", "sky130_fd_sc_hd__dfxtp_1",
                                  "--out", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()
