# ----------------------------------------------------------------------
# test_constraintreport.py: constraint tables and their grid rule
# ----------------------------------------------------------------------
import json

import pytest

from chelta import cli, constraintreport, measure
from chelta.checks import constraints as gate

LIMITS = {"percent": 5.0, "second": 2e-12}


def test_worst_midpoint_in_both_orders():
    small = (gate.judge(1e-9, 1e-9, "", 103e-12, 100e-12, LIMITS), "related")
    large = (gate.judge(2e-9, 1e-9, "", 96e-12, 100e-12, LIMITS), "constrained")
    assert constraintreport.worst_need([small, large]) is large
    assert constraintreport.worst_need([large, small]) is large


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
