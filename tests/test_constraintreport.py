# ----------------------------------------------------------------------
# test_constraintreport.py: constraint tables and their grid rule
# ----------------------------------------------------------------------
import json

import pytest

from chelta import cli, constraintreport, measure

def refined(joins, middles=()):
    return {"axes": {"related": [1e-11, 2.55e-10, 5e-10], "constrained": [1e-11, 5e-10]},
            "added": {"related": [2.55e-10], "constrained": []}, "joins": list(joins),
            "middles": list(middles), "rounds": 2, "halved": [], "simulations": 40}


def joined(related, error, allowed):
    return {"related_slew": related, "constrained_slew": 1e-11, "error": error,
            "allowed": allowed}


def test_worst_joined_midpoint_in_both_orders():
    small = joined(2.55e-10, 3e-12, 2e-12)
    large = joined(1.3e-10, -4e-12, 2e-12)
    for order in ([small, large], [large, small]):
        row = constraintreport.rule_row("D setup_rising rise", refined(order))
        assert row[1] == "3 by 2" and row[5] == "-4.00 ps at 0.13, 0.01 ns"


def test_rule_row_refuses_a_midpoint_left_over_half_or_an_old_result():
    assert constraintreport.rule_row("t", refined([], [joined(3.8e-10, 0.99e-12, 2e-12)]))
    with pytest.raises(measure.MeasureError, match="over half"):
        constraintreport.rule_row("t", refined([], [joined(3.8e-10, 1.01e-12, 2e-12)]))
    old = refined([])
    del old["middles"]
    with pytest.raises(measure.MeasureError, match="no middles"):
        constraintreport.rule_row("t", old)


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
