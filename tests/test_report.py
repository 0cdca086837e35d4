# ----------------------------------------------------------------------
# test_report.py: corner report figures and refusals
# ----------------------------------------------------------------------
import json
import re

import numpy as np
import pytest

from chelta import report
from chelta.report import Entry, ReportError

CELL = "sky130_fd_sc_hd__dfxtp_1"
VDD = 1.8


# ----------------------------------------------------------------------
# Small build tree
# ----------------------------------------------------------------------
# Signed errors of each table, in %. Their absolute values sorted are
# 2 2 4 4 6 6 8 8, so the pooled median is exactly 5 %.
ERRORS = {"cell_rise": (2.0, -4.0), "cell_fall": (6.0, -8.0),
          "rise_transition": (-2.0, 4.0), "fall_transition": (-6.0, 8.0)}
POOLED = 5.0
SLEWS = [0.01e-9, 0.5e-9]
LOADS = [0.5e-15, 10e-15]


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def write_reference(path, errors=ERRORS):
    lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"]
    for table, values in errors.items():
        for column, error in enumerate(values):
            lines.append(f"{CELL},CLK-Q,rising_edge,{table},0 {column},{100 + error:g},100")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def signoff_report(name, variant, figure):
    key = f"kit_median_error_tt_{variant}_pct"
    return {"version": "test", "name": name, "verdict": "PASS", "figures": {key: figure},
            "checks": {"reference": {"status": "pass", "seconds": 0.1, "items": [],
                                     "figures": {}, "notes": []}}}


def arc_point(slew, load):
    rise = {"delay": 3e-10, "transition": 5e-11, "internal": 37e-15,
            "supply_charge": (37e-15 + load * VDD**2) / VDD, "load_charge": load * VDD,
            "stored": 0.5 * load * VDD**2, "dissipated": 0.5 * load * VDD**2}
    fall = {"delay": 3e-10, "transition": 4e-11, "internal": 41e-15,
            "supply_charge": 41e-15 / VDD, "load_charge": -load * VDD,
            "stored": 0.0, "dissipated": 0.0}
    return {"slew": slew, "load": load, "rise": rise, "fall": fall}


def write_tree(root, extracted_figure=POOLED):
    build = root / "build"
    for name, variant, figure in (("chelta", "extracted", extracted_figure),
                                  ("chelta-plain", "plain", POOLED)):
        write_json(build / "signoff" / name / "report.json", signoff_report(name, variant, figure))
        write_reference(build / "signoff" / name / "models" / "reference.tt.csv")

    header = {"time_unit": "1ns", "capacitive_load_unit": [1.0, "pf"]}
    indices = {CELL: {"Q/CLK/rising_edge/cell_rise": {
        "index_1": [1e9 * slew for slew in SLEWS], "index_2": [1e12 * load for load in LOADS]}}}
    write_json(build / "kit" / "tt.json",
               {"header": header, "indices": indices, "kit": "sky130hd", "corner": "tt"})

    folder = build / "run" / "tt" / "extracted" / "dfxtp_1"
    owner = {"cell": CELL, "corner": "tt", "variant": "extracted"}
    for row, slew in enumerate(SLEWS):
        write_json(folder / f"arc_CLK_Q_s{row}" / "result.json",
                   {"kind": "clock_to_output", "points": [arc_point(slew, c) for c in LOADS],
                    **owner})
    write_json(folder / "leakage" / "result.json",
               {"kind": "leakage", "states": [{"when": "!CLK&!D&!Q", "power": 16e-12},
                                              {"when": "CLK&D&Q", "power": 18e-12}], **owner})
    write_json(folder / "capacitance" / "result.json",
               {"kind": "pin_capacitance", "slew": 1.224745e-10,
                "pins": {"D": {"rise": 1.8e-15, "fall": 1.8e-15},
                         "CLK": {"rise": 2.0e-15, "fall": 2.0e-15}}, **owner})
    return build


def run_main(tmp_path, build, capsys, timing=None):
    out = tmp_path / "tt.md"
    timing = timing or tmp_path / "timing.tt.csv"
    code = report.main(["--corner", "tt", "--out", str(out), "--build", str(build),
                        "--timing", str(timing)])
    return code, out, capsys.readouterr().err


def entries(errors):
    return [Entry(CELL, "CLK-Q", "cell_rise", (0, k), 100 * (1 + e), 100.0)
            for k, e in enumerate(errors)]


# ----------------------------------------------------------------------
# Medians, worst entry and histogram
# ----------------------------------------------------------------------
@pytest.mark.parametrize("errors", [[0.03, -0.10, 0.05, 0.01], [0.01, 0.05, -0.10, 0.03]])
def test_median_and_worst_both_orders(errors):
    stats = report.statistics(errors)
    assert stats["count"] == 4
    assert stats["median"] == pytest.approx(0.02)
    assert stats["median_abs"] == pytest.approx(0.04)
    assert stats["worst_abs"] == pytest.approx(0.10)
    assert errors[stats["worst_at"]] == -0.10


def test_pooled_median_tolerance():
    pooled = entries([0.02, -0.04, 0.06, -0.08, 0.02, -0.04, 0.06, -0.08])
    assert report.check_pooled(pooled, POOLED + 0.0099, "test run") == pytest.approx(POOLED)
    with pytest.raises(ReportError, match="differs"):
        report.check_pooled(pooled, POOLED + 0.0101, "test run")
    with pytest.raises(ReportError, match="differs"):
        report.check_pooled(pooled, POOLED - 0.0101, "test run")


def test_histogram_bin_edges():
    # 102.5 against 100 is +2.5 %, which belongs to [2.5, 5) only
    on_edges = entries([0.0, 0.025, -0.025, 0.0249])
    errors = [entry.error for entry in on_edges]
    counts = report.histogram(errors)
    assert counts == {0: 2, 1: 1, -1: 1}
    assert sum(counts.values()) == len(errors)

    # 0.1025 against 0.1 computes as 2.4999999999999883 %, still on the edge
    assert report.bin_of(Entry(CELL, "CLK-Q", "cell_rise", (0, 0), 0.1025, 0.1).error) == 1


# ----------------------------------------------------------------------
# Inverter hand check
# ----------------------------------------------------------------------
def inverter_columns(scale):
    loads = np.array([10e-15, 50e-15, 100e-15, 551e-15])
    return {"load": loads,
            "rise_supply_energy": 4e-15 + scale * loads * VDD**2,
            "rise_load_charge": loads * VDD,
            "fall_supply_energy": np.full(4, -1.3e-15),
            "fall_load_charge": -loads * VDD}


def test_inverter_slope_exact():
    check = report.inverter_check(VDD, inverter_columns(1.0))
    assert check["ratio"] == pytest.approx(1.0, abs=1e-9)
    assert check["ratio_pass"] and check["growth_pass"]
    assert check["rise_charge_pass"].all()


def test_inverter_slope_halved():
    check = report.inverter_check(VDD, inverter_columns(0.5))
    assert check["ratio"] == pytest.approx(0.5, abs=1e-9)
    assert not check["ratio_pass"]


def test_inverter_falling_growth_just_past_limit():
    columns = inverter_columns(1.0)
    columns["fall_supply_energy"] = columns["load"] * 0.501e-15 / 100e-15
    assert not report.inverter_check(VDD, columns)["growth_pass"]
    columns["fall_supply_energy"] = columns["load"] * 0.499e-15 / 100e-15
    assert report.inverter_check(VDD, columns)["growth_pass"]


# ----------------------------------------------------------------------
# Whole report and refusals
# ----------------------------------------------------------------------
def test_report_written(tmp_path, capsys):
    code, out, _ = run_main(tmp_path, write_tree(tmp_path), capsys)
    assert code == 0
    text = out.read_text()
    assert text.startswith("<!-- Generated by `python -m chelta.report --corner tt`")
    for heading in ("## 1. Runs", "## 2. Kit comparison", "## 3. Internal energy",
                    "## 4. Leakage", "## 5. Inverter hand check", "## 6. Energy gate",
                    "## 7. Kit power comparison", "## 8. Budget"):
        assert heading in text
    assert "inverter hand check was not run" in text
    assert "No timed run is recorded" in text
    assert re.search(r"\| extracted +\| `signoff run signoff/chelta.toml` +\| +8 \| +5.00 \| "
                     r"+5.00 \| +10 \| pass", text)
    # 37 fJ internal plus C_L Vdd^2 = 1.62 fJ at 0.5 fF
    assert re.search(r"arc_CLK_Q_s0 +\| +0.0100 \| +0.50 \| rise +\| +38.620 \| +0.810 \| "
                     r"+0.810 \| +37.000 \|", text)


def test_result_of_another_netlist(tmp_path, capsys):
    build = write_tree(tmp_path)
    path = build / "run" / "tt" / "extracted" / "dfxtp_1" / "leakage" / "result.json"
    result = json.loads(path.read_text())
    result["variant"] = "plain"
    path.write_text(json.dumps(result))
    code, _, error = run_main(tmp_path, build, capsys)
    assert code != 0 and error.startswith("report:") and "another cell or netlist" in error


def test_pooled_median_off_by_more_than_tolerance(tmp_path, capsys):
    code, out, error = run_main(tmp_path, write_tree(tmp_path, POOLED + 0.011), capsys)
    assert code != 0 and error.startswith("report:") and "differs" in error
    assert not out.exists()


def test_missing_signoff_report(tmp_path, capsys):
    build = write_tree(tmp_path)
    (build / "signoff" / "chelta-plain" / "report.json").unlink()
    code, out, error = run_main(tmp_path, build, capsys)
    assert code != 0 and error.startswith("report:") and "missing" in error
    assert not out.exists()


@pytest.mark.parametrize("row", [
    f"{CELL},CLK-Q,rising_edge,cell_rise,0 2,10x2,100",
    f"{CELL},CLK-Q,rising_edge,cell_rise,0 2,102",
    f"{CELL},CLK-Q,rising_edge,cell_rise,0 2,102,0",
])
def test_garbled_reference_row(tmp_path, capsys, row):
    build = write_tree(tmp_path)
    path = build / "signoff" / "chelta" / "models" / "reference.tt.csv"
    path.write_text(path.read_text() + row + "\n")
    with pytest.raises(ReportError, match="line 10"):
        report.read_reference(path)
    code, _, error = run_main(tmp_path, build, capsys)
    assert code != 0 and error.startswith("report:")


def test_garbled_json(tmp_path, capsys):
    build = write_tree(tmp_path)
    (build / "signoff" / "chelta" / "report.json").write_text('{"version": "test",')
    code, _, error = run_main(tmp_path, build, capsys)
    assert code != 0 and error.startswith("report:") and "garbled" in error


def test_garbled_timing_row(tmp_path, capsys):
    timing = tmp_path / "timing.tt.csv"
    timing.write_text("run,cores,command,seconds\nci,2,make -j2 check,1800\nci,two,make,60\n")
    code, _, error = run_main(tmp_path, write_tree(tmp_path), capsys, timing)
    assert code != 0 and error.startswith("report:") and "line 3" in error
