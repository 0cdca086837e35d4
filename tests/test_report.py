# ----------------------------------------------------------------------
# test_report.py: corner report figures and refusals
# ----------------------------------------------------------------------
import json
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from chelta import report
from chelta.report import Entry, ReportError

CELL = "sky130_fd_sc_hd__dfxtp_1"
VDD = 1.8
CASES = Path(__file__).resolve().parent / "cases" / "report"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "signoff"
DESCRIPTION = CASES / "cells.toml"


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

# Cells built in the small tree: the sample and one of the full set
BUILT = ("dfxtp_1", "dfrtp_4", "dlclkp_1", "sdfxtp_2")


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


def arc_point(slew, load, row, column, edges=("rise", "fall")):
    """One grid point. Internal energy is 37 fJ on a rise and 41 fJ on a fall at the
    first point, and grows by 2 fJ a slew row and 1 fJ a load column."""
    step = (2 * row + column) * 1e-15
    rise = {"delay": 3e-10, "transition": 5e-11, "internal": 37e-15 + step,
            "supply_charge": (37e-15 + step + load * VDD**2) / VDD, "load_charge": load * VDD,
            "stored": 0.5 * load * VDD**2, "dissipated": 0.5 * load * VDD**2}
    fall = {"delay": 3e-10, "transition": 4e-11, "internal": 41e-15 + step,
            "supply_charge": (41e-15 + step) / VDD, "load_charge": -load * VDD,
            "stored": 0.0, "dissipated": 0.0}
    point = {"slew": slew, "load": load}
    point.update({edge: {"rise": rise, "fall": fall}[edge] for edge in edges})
    return point


def hidden_result(cell, pin, edge, points):
    return {"kind": "hidden_power", "cell": cell, "pin": pin, "edge": edge, "corner": "tt",
            "variant": "extracted", "points": points}


def hidden_point(when, slew, energy):
    return {"state": {}, "when": when, "slew": slew, "energy": energy}


# CPU seconds that each job of the small tree records
CPU = {"arc": 2.0, "leakage": 1.0, "capacitance": 0.5, "hidden": 3.0}


def write_job(folder, job, result, seconds):
    write_json(folder / job / "result.json", dict(result, job=job, cpu_seconds=seconds))


def write_cell(build, cell, variant="extracted"):
    short = report.cells.short_name(cell["name"])
    folder = build / "run" / "tt" / variant / short
    owner = {"cell": cell["name"], "corner": "tt", "variant": variant}
    if variant == "extracted":
        for arc in cell["arc"]:
            edges = arc.get("edges", ("rise", "fall"))
            for row, slew in enumerate(SLEWS):
                points = [arc_point(slew, load, row, column, edges)
                          for column, load in enumerate(LOADS)]
                write_job(folder, f"arc_{arc['related']}_{arc['output']}_s{row}",
                          {"kind": "arc", "points": points, **owner}, CPU["arc"])
    states = [{"when": f"!{pin}", "power": 16e-12} for pin in cell["inputs"]]
    states[-1]["power"] = 18e-12
    write_job(folder, "leakage", {"kind": "leakage", "states": states, **owner}, CPU["leakage"])
    pins = {pin: {"rise": 1.8e-15, "fall": 1.9e-15} for pin in cell["inputs"]}
    write_job(folder, "capacitance",
              {"kind": "pin_capacitance", "slew": 1.224745e-10, "pins": pins, **owner},
              CPU["capacitance"])


def write_tree(root, extracted_figure=POOLED, built=BUILT):
    build = root / "build"
    for name, variant, figure in (("chelta", "extracted", extracted_figure),
                                  ("chelta-plain", "plain", POOLED)):
        write_json(build / "signoff" / name / "report.json", signoff_report(name, variant, figure))
        write_reference(build / "signoff" / name / "models" / "reference.tt.csv")

    description = report.cells.load(DESCRIPTION)
    header = {"time_unit": "1ns", "capacitive_load_unit": [1.0, "pf"]}
    index = {"index_1": [1e9 * slew for slew in SLEWS], "index_2": [1e12 * load for load in LOADS]}
    indices = {cell["name"]: {arc["kit_table"]: index for arc in cell["arc"]}
               for cell in description["cell"]}
    write_json(build / "kit" / "tt.json",
               {"header": header, "indices": indices, "kit": "sky130hd", "corner": "tt"})

    for cell in description["cell"]:
        if report.cells.short_name(cell["name"]) in built:
            write_cell(build, cell)
    write_cell(build, report.cells.find(description, CELL), "plain")

    folder = build / "run" / "tt" / "extracted" / "dfxtp_1"
    points = [hidden_point("!D&!Q", slew, energy) for slew, energy in zip(SLEWS, (18e-15, 19e-15))]
    points += [hidden_point("D&Q", slew, energy) for slew, energy in zip(SLEWS, (17e-15, 16e-15))]
    write_job(folder, "hidden_CLK_rise", hidden_result(CELL, "CLK", "rise", points),
              CPU["hidden"])
    return build


# The test description's setup fall of dfxtp_1 stands as a listed miss
EXCLUDED = (f'[[excluded]]\nitem  = "{CELL}/D-CLK/setup_rising/fall"\n'
            'error = "worst 9 % at 0.01 ns, 0.01 ns"\n')


def run_main(tmp_path, build, capsys, timing=None):
    out = tmp_path / "tt.md"
    timing = timing or tmp_path / "timing.tt.csv"
    excluded = tmp_path / "excluded.toml"
    if not excluded.exists():
        excluded.write_text(EXCLUDED)
    code = report.main(["--corner", "tt", "--out", str(out), "--build", str(build),
                        "--timing", str(timing), "--description", str(DESCRIPTION),
                        "--excluded", str(excluded)])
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


def test_error_sign_against_a_negative_kit_value():
    # A hold table nearer zero than the kit's lies above it
    above = Entry(CELL, "D-CLK", "hold_rising", (0, 0), -40.0, -50.0)
    below = Entry(CELL, "D-CLK", "hold_rising", (0, 0), -60.0, -50.0)
    assert above.error == pytest.approx(0.2) and below.error == pytest.approx(-0.2)


# ----------------------------------------------------------------------
# Least, median, greatest and middle picks
# ----------------------------------------------------------------------
def internal_grid(energies):
    return [[{"rise": {"internal": energy}} for energy in row] for row in energies]


@pytest.mark.parametrize("energies", [[[30e-15, 45e-15], [38e-15, 31e-15]],
                                      [[31e-15, 38e-15], [45e-15, 30e-15]]])
def test_internal_summary_both_orders(energies):
    summary = report.internal_summary(internal_grid(energies), "rise")
    assert summary["points"] == 4
    assert summary["least"] == pytest.approx(30e-15)
    assert summary["median"] == pytest.approx(34.5e-15)
    assert summary["greatest"] == pytest.approx(45e-15)


@pytest.mark.parametrize("energies", [[[30e-15, 45e-15, 38e-15]], [[38e-15, 45e-15, 30e-15]]])
def test_internal_summary_odd_count(energies):
    summary = report.internal_summary(internal_grid(energies), "rise")
    assert (summary["least"], summary["median"], summary["greatest"]) == (30e-15, 38e-15, 45e-15)


@pytest.mark.parametrize("powers", [(9e-12, 21e-12, 15e-12), (15e-12, 21e-12, 9e-12)])
def test_leakage_summary_both_orders(powers):
    summary = report.leakage_summary({f"state{k}": power for k, power in enumerate(powers)})
    assert summary["states"] == 3
    assert summary["least"] == 9e-12 and summary["greatest"] == 21e-12
    assert summary["mean"] == pytest.approx(15e-12)


def write_hidden(path, points, pin="CLK", edge="rise"):
    write_json(path, hidden_result(CELL, pin, edge, points))
    return path


CELL_ENTRY = {"name": CELL, "inputs": ["CLK", "D"]}


@pytest.mark.parametrize("reverse", [False, True])
def test_hidden_summary_both_orders(tmp_path, reverse):
    slews = [1e-11, 5e-11, 2e-10]
    energies = [20e-15, 12e-15, 25e-15]
    points = [hidden_point("D&Q", slew, energy) for slew, energy in zip(slews, energies)]
    path = write_hidden(tmp_path / "result.json", points[::-1] if reverse else points)
    index, groups = report.read_hidden(path, CELL_ENTRY, "CLK", "rise")
    summary = report.hidden_summary(index, groups["D&Q"])
    assert summary["slews"] == 3 and summary["middle_slew"] == 5e-11
    assert summary["middle"] == 12e-15
    assert summary["least"] == 12e-15 and summary["greatest"] == 25e-15


@pytest.mark.parametrize("count, middle", [(1, 0), (2, 0), (3, 1), (4, 1), (7, 3)])
def test_hidden_middle_slew(count, middle):
    index = [1e-11 * 2**k for k in range(count)]
    energies = {slew: 1e-15 * k for k, slew in enumerate(index)}
    summary = report.hidden_summary(index, energies)
    assert summary["middle_slew"] == index[middle]
    assert summary["middle"] == 1e-15 * middle


def test_hidden_result_written_by_chelta():
    path = CASES / "hidden_CLK_rise.json"
    index, groups = report.read_hidden(path, CELL_ENTRY, "CLK", "rise")
    assert len(index) == 7 and sorted(groups) == ["!D&!Q", "D&Q"]
    summary = report.hidden_summary(index, groups["D&Q"])
    assert summary["middle_slew"] == pytest.approx(1.22474e-10)
    assert summary["least"] <= summary["middle"] <= summary["greatest"]


@pytest.mark.parametrize("points, message", [
    ([], "holds no points"),
    ([hidden_point("D&Q", 1e-11, 1e-15), hidden_point("D&Q", 1e-11, 2e-15)], "two points"),
    ([hidden_point("D&Q", 1e-11, 1e-15), hidden_point("D&Q", 5e-11, 2e-15),
      hidden_point("!D&!Q", 1e-11, 3e-15)], "does not cover every slew"),
    ([{"when": "D&Q", "slew": 1e-11}], "has no energy"),
    ([hidden_point("D&Q", 1e-11, float("nan"))], "not a finite number"),
    ([hidden_point("", 1e-11, 1e-15)], "not a condition"),
])
def test_garbled_hidden_result(tmp_path, points, message):
    path = write_hidden(tmp_path / "result.json", points)
    with pytest.raises(ReportError, match=message):
        report.read_hidden(path, CELL_ENTRY, "CLK", "rise")


def test_hidden_result_of_another_edge(tmp_path):
    path = write_hidden(tmp_path / "result.json", [hidden_point("D&Q", 1e-11, 1e-15)],
                        edge="fall")
    with pytest.raises(ReportError, match="not the hidden-power result of CLK rise"):
        report.read_hidden(path, CELL_ENTRY, "CLK", "rise")


def test_hidden_folder_without_result(tmp_path, capsys):
    build = write_tree(tmp_path)
    folder = build / "run" / "tt" / "extracted" / "dfrtp_4" / "hidden_D_fall"
    folder.mkdir()
    code, _, error = run_main(tmp_path, build, capsys)
    assert code != 0 and f"{folder / 'result.json'} is missing" in error


def test_hidden_folder_of_unknown_pin(tmp_path, capsys):
    build = write_tree(tmp_path)
    (build / "run" / "tt" / "extracted" / "dfxtp_1" / "hidden_SCE_rise").mkdir()
    code, _, error = run_main(tmp_path, build, capsys)
    assert code != 0 and "names no input pin and edge" in error


# ----------------------------------------------------------------------
# Sign-off runs
# ----------------------------------------------------------------------
def further_report(name, verdict="FAIL", release=False):
    items = [{"name": "tt/extracted", "status": "pass", "text": "3.2 % (at most 10)"},
             {"name": "sky130_fd_sc_hd__dlxtp_1/tt/energy/Q", "status": "fail",
              "text": "rise energy is 41 fJ, ngspice gives 47 fJ"},
             {"name": "sky130_fd_sc_hd__edfxtp_1/tt/logic/Q", "status": "fail",
              "text": "2 steps differ", "pending": "DE hold sequence under review"}]
    return {"version": "test", "name": name, "verdict": verdict, "release": release,
            "not_run": [], "figures": {"kit_median_error_tt_extracted_pct": 3.2},
            "checks": {"arcs": {"status": "fail", "items": items[:2]},
                       "logic": {"status": "open", "items": items[2:]},
                       "spec": {"status": "n/a", "items": []}}}


def test_signoff_report_written_by_signoff():
    path = FIXTURES / "chelta_report.json"
    result = report.read_signoff(path, "chelta")
    assert result["verdict"] == "PASS"
    assert report.missed_items(result) == []
    with pytest.raises(ReportError, match="names the run chelta, not chelta-full"):
        report.read_signoff(path, "chelta-full")


@pytest.mark.parametrize("release, status", [(False, "open"), (True, "fail")])
def test_pending_item_is_open_outside_release(release, status):
    missed = report.missed_items(further_report("chelta-full", release=release))
    assert [(check, name.split("/")[0], state) for check, name, state, _ in missed] == [
        ("arcs", "sky130_fd_sc_hd__dlxtp_1", "fail"),
        ("logic", "sky130_fd_sc_hd__edfxtp_1", status)]
    assert missed[1][3] == "2 steps differ (pending: DE hold sequence under review)"


def test_further_run_reported(tmp_path, capsys):
    build = write_tree(tmp_path)
    write_json(build / "signoff" / "chelta-full" / "report.json", further_report("chelta-full"))
    code, out, _ = run_main(tmp_path, build, capsys)
    assert code == 0
    text = out.read_text()
    assert re.search(r"`signoff run signoff/chelta-full.toml` +\| every cell of the set, "
                     r"extracted \| test +\| FAIL", text)
    assert re.search(r"\| Check +\| chelta \| chelta-plain \| chelta-full \|", text)
    assert re.search(r"\| logic +\| absent \| absent +\| open +\|", text)
    assert re.search(r"\| chelta-full \| arcs +\| sky130_fd_sc_hd__dlxtp_1/tt/energy/Q +\| "
                     r"fail +\| rise energy is 41 fJ, ngspice gives 47 fJ", text)
    assert "2 steps differ (pending: DE hold sequence under review)" in text
    assert "tt/extracted " not in text.split("## 2.")[0]
    assert re.search(r"\| chelta-full +\| kit_median_error_tt_extracted_pct \| +3.2000 \|", text)
    assert "The configuration chelta-full was not run" not in text
    assert "The configuration chelta-committed was not run in this build" in text


@pytest.mark.parametrize("content, message", [
    ('{"version": "test",', "garbled"),
    (json.dumps({"version": "test", "name": "chelta-committed", "verdict": "PASS",
                 "figures": {}}), "has no checks"),
    (json.dumps(dict(further_report("chelta-full"))), "names the run chelta-full"),
    (json.dumps(dict(further_report("chelta-committed"),
                     checks={"arcs": {"status": "fail", "items": [{"name": "x"}]}})),
     "has no status"),
])
def test_garbled_further_run(tmp_path, capsys, content, message):
    build = write_tree(tmp_path)
    path = build / "signoff" / "chelta-committed" / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(content)
    code, out, error = run_main(tmp_path, build, capsys)
    assert code != 0 and error.startswith("report:") and message in error
    assert not out.exists()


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
                    "### 3.2 Worked example", "## 4. Hidden energy", "## 5. Leakage",
                    "## 6. Inverter hand check", "## 7. Energy gate", "## 8. Constraints",
                    "## 9. Kit power comparison", "## 10. Budget"):
        assert heading in text
    assert "inverter hand check was not run" in text
    assert "No timed run is recorded" in text
    assert re.search(r"\| extracted +\| `signoff run signoff/chelta.toml` +\| +8 \| +5.00 \| "
                     r"+5.00 \| +10 \| pass", text)
    # 37 fJ internal plus C_L Vdd^2 = 1.62 fJ at 0.5 fF
    assert re.search(r"arc_CLK_Q_s0 +\| +0.0100 \| +0.50 \| rise +\| +38.620 \| +0.810 \| "
                     r"+0.810 \| +37.000 \|", text)


def test_report_covers_cell_set(tmp_path, capsys):
    code, out, _ = run_main(tmp_path, write_tree(tmp_path), capsys)
    assert code == 0
    text = out.read_text()

    # Internal energy of every built cell, arc and edge, with its jobs
    assert re.search(r"\| dfrtp_4 +\| RESET_B to Q \| fall +\| +4 \| +41.000 \| +42.500 \| "
                     r"+44.000 \| arc_RESET_B_Q_s0 to arc_RESET_B_Q_s1", text)
    assert not re.search(r"\| dfrtp_4 +\| RESET_B to Q \| rise", text)
    assert re.search(r"\| sdfxtp_2 +\| CLK to Q +\| rise +\| +4 \| +37.000 \| +38.500 \| "
                     r"+40.000 \|", text)

    # Hidden energy at the lower middle of two slews
    assert re.search(r"\| hidden_CLK_rise \| `D&Q` +\| +2 \| +0.0100 \| +17.000 \| +16.000 \| "
                     r"+17.000 \|", text)
    assert "- dlclkp_1: CLK rise, CLK fall, GATE rise, GATE fall" in text

    # Leakage and capacitance of every built cell
    assert re.search(r"\| dlclkp_1 +\| extracted \| +2 \| +16.00 \| +17.00 \| +18.00 \|", text)
    assert re.search(r"\| dlclkp_1 +\| plain +\| not run", text)
    assert re.search(r"\| sdfxtp_2 +\| SCE +\| fall \| +0.1225 \| +1.9000 \| +not run \|", text)

    # Cells and runs not in this build
    assert "Not built in this run, having no extracted run folder: edfxtp_1 and dlxtp_1." in text
    assert not re.search(r"\| edfxtp_1 +\| CLK to Q", text)
    assert "The configuration chelta-full was not run in this build" in text
    assert "The configuration chelta-committed was not run in this build" in text


def test_missing_sample_cell(tmp_path, capsys):
    build = write_tree(tmp_path)
    shutil.rmtree(build / "run" / "tt" / "extracted" / "dlclkp_1")
    code, out, error = run_main(tmp_path, build, capsys)
    assert code != 0 and "sample cell dlclkp_1 has no results" in error
    assert not out.exists()


@pytest.mark.parametrize("job", ["arc_RESET_B_Q_s1", "leakage", "capacitance"])
def test_missing_sample_result(tmp_path, capsys, job):
    build = write_tree(tmp_path)
    path = build / "run" / "tt" / "extracted" / "dfrtp_4" / job / "result.json"
    path.unlink()
    code, out, error = run_main(tmp_path, build, capsys)
    assert code != 0 and f"{path} is missing" in error
    assert not out.exists()


def test_partly_built_cell_of_full_set(tmp_path, capsys):
    build = write_tree(tmp_path)
    path = build / "run" / "tt" / "extracted" / "sdfxtp_2" / "arc_CLK_Q_s1" / "result.json"
    path.unlink()
    code, _, error = run_main(tmp_path, build, capsys)
    assert code != 0 and f"{path} is missing" in error


def test_sample_cell_not_described(tmp_path):
    text = DESCRIPTION.read_text()
    cut = text.index('[[cell]]\nname      = "sky130_fd_sc_hd__dlclkp_1"')
    rest = text.index("[[cell]]", cut + 1)
    description = tomllib.loads(text[:cut] + text[rest:])
    with pytest.raises(ReportError, match="dlclkp_1 is not in the cell description"):
        report.cell_set(write_tree(tmp_path), "tt", description)


@pytest.mark.parametrize("job", ["arc_CLK_Q_s0", "leakage", "capacitance"])
def test_garbled_result_of_full_set_cell(tmp_path, capsys, job):
    build = write_tree(tmp_path)
    path = build / "run" / "tt" / "extracted" / "sdfxtp_2" / job / "result.json"
    path.write_text(path.read_text()[:-20])
    code, out, error = run_main(tmp_path, build, capsys)
    assert code != 0 and f"{path} is garbled" in error
    assert not out.exists()


def test_plain_run_without_its_result(tmp_path, capsys):
    build = write_tree(tmp_path)
    path = build / "run" / "tt" / "plain" / "dfxtp_1" / "capacitance" / "result.json"
    path.unlink()
    code, _, error = run_main(tmp_path, build, capsys)
    assert code != 0 and f"{path} is missing" in error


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


def test_constraint_rows_are_read_and_kept_out_of_the_pool(tmp_path):
    path = tmp_path / "reference.tt.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    "c,CLK-Q,rising_edge,cell_rise,0 0,110,100\n"
                    "c,CLK-D,hold_rising,rise_constraint,0 0,-50,-40\n")
    entries = report.read_reference(path)
    assert [e.table for e in entries] == ["cell_rise", "rise_constraint"]
    assert report.pooled_median(entries) == pytest.approx(0.10)
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    "c,CLK-D,hold_rising,some_constraint,0 0,-50,-40\n")
    with pytest.raises(report.ReportError, match="unknown table"):
        report.read_reference(path)


# ----------------------------------------------------------------------
# Constraint gate
# ----------------------------------------------------------------------
LIMITS = report.constraint_gate.read_limits()
SETUP = f"{CELL}/D-CLK/setup_rising"
PULSE = f"{CELL}/CLK-CLK/min_pulse_width/rise"


def gate_point(table_ps, run_ps, edge="rise", role="unseen", slew=0.01e-9):
    table, run = 1e-12 * table_ps, 1e-12 * run_ps
    allowed = LIMITS["grid"] if role == "grid" else max(LIMITS["percent"] / 100 * abs(run),
                                                         LIMITS["second"])
    error = table - run
    return {"slew": slew, "load": slew, "edge": edge, "table": table, "direct": run,
            "error": error, "allowed": allowed, "passed": abs(error) <= allowed,
            "share": abs(error) / allowed, "role": role}


def verdict(point):
    return report.Verdict(point["slew"], point["load"], point["edge"], point["table"],
                          point["direct"], point["error"], point["allowed"], point["passed"])


def write_points(path, item, points):
    write_json(path, {"item": item, "summary": f"{item}: test", "points": points})
    return path


def write_gate(build, edge, unseen, grid=(50.0, 50.1)):
    """A setup gate file of dfxtp_1: unseen (table, run) pairs in ps, then the grid point."""
    points = [gate_point(table, run, edge) for table, run in unseen]
    points.append(gate_point(*grid, edge, role="grid", slew=0.5e-9))
    path = build / "checks" / "tt" / f"constraint_dfxtp_1_D_setup_rising_{edge}.json"
    return write_points(path, f"{SETUP}/{edge}", points)


def write_pulse(build, unseen, grid=(200.0, 200.0)):
    """The rise pulse gate file of dfxtp_1: unseen (table, run, role) in ps, then the grid point."""
    points = [gate_point(table, run, role=role) for table, run, role in unseen]
    points.append(gate_point(*grid, role="grid", slew=0.5e-9))
    path = build / "checks" / "tt" / "constraint_dfxtp_1_CLK_min_pulse_width_rise.json"
    return write_points(path, PULSE, points)


def write_excluded(tmp_path, reasons):
    """An exclusion list of {item: reason}, read by run_main in place of EXCLUDED."""
    (tmp_path / "excluded.toml").write_text("".join(
        f'[[excluded]]\nitem  = "{item}"\nby    = "{reason}"\nerror = "test"\n\n'
        for item, reason in reasons.items()))


SETUP_HEAD = ("dfxtp_1", "D", "CLK", "setup_rising")
PULSE_HEAD = ("dfxtp_1", "CLK", "CLK", "min_pulse_width")


def gate_row(*cells, head=SETUP_HEAD):
    """A row of Table 8.1, from the edge on."""
    cells = head + cells
    return r"\| " + r" *\| *".join(re.escape(cell) for cell in cells) + r" *\|"


def tally(passed=0, listed=0, unrefined=(0, 0), failed=(), not_run=0):
    """The tally sentence under Table 8.1. failed counts, in order: written misses, listed
    tables that pass, signoff items that miss, pulses all on the ramp and grid misses."""
    text = (f"Of the {passed + listed + sum(unrefined) + sum(failed) + not_run} tables, "
            f"{passed} passed, {listed} stand as listed misses, {sum(unrefined)} are left out "
            f"on grids not yet refined ({unrefined[0]} within the bound and {unrefined[1]} "
            f"missing it), {sum(failed)} failed and {not_run} were not run by the gate in this "
            "build.")
    if sum(failed):
        text += (" Of those that failed, {} missed the bound in the written library, {} are "
                 "listed as misses but pass, {} are left out for signoff and miss their own "
                 "gate, {} returned their ramp at every unseen run and {} did not repeat at the "
                 "grid point.").format(*failed)
    return text


# Unseen (table, run) pairs in ps and the row they give. The worst is taken
# by share of the bound: +8 ps over 100 ps is 1.6 times its 5 ps, and -3 ps
# over 43 ps is 1.4 times its 2.15 ps.
LARGER = ([(101.0, 100.0), (108.0, 100.0), (40.0, 41.0)],
          ("3 of 3", "2 of 3", "+8.000", "+8.00"))
SMALLER = ([(40.0, 43.0), (200.0, 199.0)], ("2 of 2", "1 of 2", "-3.000", "-6.98"))


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("rise, fall", [(LARGER, SMALLER), (SMALLER, LARGER)])
def test_constraint_worst_of_each_table(tmp_path, capsys, rise, fall, reverse):
    build = write_tree(tmp_path)
    for edge, (unseen, _), grid in (("rise", rise, (50.0, 50.1)), ("fall", fall, (50.0, 49.9))):
        write_gate(build, edge, unseen[::-1] if reverse else unseen, grid)
    code, out, _ = run_main(tmp_path, build, capsys)
    assert code == 0
    text = out.read_text()
    assert re.search(gate_row("rise", "written", *rise[1], "-0.100", "FAIL"), text)
    assert re.search(gate_row("fall", "listed miss", *fall[1], "+0.100", "listed miss"), text)
    assert tally(listed=1, failed=(1, 0, 0, 0, 0), not_run=1) in text


@pytest.mark.parametrize("reverse", [False, True])
def test_constraint_worst_both_orders(reverse):
    unseen = [report.Verdict(0, 0, "rise", 1e-12 * table, 1e-12 * run, 1e-12 * (table - run),
                             LIMITS["second"], False) for table, run in ((103, 100), (96, 100))]
    entry = report.GateTable({}, {}, "rise", "item", None, Path("x"),
                             unseen[::-1] if reverse else unseen, [])
    assert entry.worst.error == pytest.approx(-4e-12)


def test_constraint_gate_not_run(tmp_path, capsys):
    build = write_tree(tmp_path)
    write_gate(build, "rise", [(100.0, 100.5), (40.0, 41.0)])
    code, out, _ = run_main(tmp_path, build, capsys)
    assert code == 0
    text = out.read_text()
    assert re.search(gate_row("rise", "written", "2 of 2", "2 of 2", "-1.000", "-2.44",
                              "-0.100", "pass"), text)
    assert re.search(gate_row("fall", "listed miss", *["not run"] * 5,
                              "not run by the gate in this build"), text)
    assert re.search(r"\| min_pulse_width \| rise \| written +\| not run .*\| not run by the "
                     r"gate in this build \|", text)
    assert tally(passed=1, not_run=2) in text
    assert ("No point of the classes hold, recovery, removal and min_pulse_width was judged "
            "in this build") in text


def test_constraint_gate_run_for_no_table(tmp_path, capsys):
    code, out, _ = run_main(tmp_path, write_tree(tmp_path), capsys)
    assert code == 0
    text = out.read_text()
    assert tally(not_run=3) in text
    assert "No unseen point was judged in this build, so no histogram" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-30], "garbled"),
    (lambda text: text.replace('"direct"', '"run"', 1), "has no direct"),
    (lambda text: text.replace('"edge": "rise"', '"edge": "fall"', 1), "not a verdict of the rise"),
    (lambda text: text.replace('"passed": true', '"passed": false', 1), "passed does not agree"),
    (lambda text: text.replace("setup_rising/rise", "setup_rising/fall", 1), "holds the item"),
    (lambda text: text.replace(', "role": "unseen"', "", 1), "point 0 has no role"),
])
def test_garbled_constraint_gate(tmp_path, capsys, change, message):
    build = write_tree(tmp_path)
    path = write_gate(build, "rise", [(100.0, 100.5), (40.0, 41.0)])
    path.write_text(change(path.read_text()))
    code, out, error = run_main(tmp_path, build, capsys)
    assert code != 0 and error.startswith("report:") and message in error
    assert not out.exists()


def test_constraint_gate_without_grid_point(tmp_path, capsys):
    build = write_tree(tmp_path)
    path = write_gate(build, "rise", [(100.0, 100.5), (40.0, 41.0)])
    result = json.loads(path.read_text())
    result["points"].pop()
    path.write_text(json.dumps(result))
    code, _, error = run_main(tmp_path, build, capsys)
    assert code != 0 and "the grid point is not exactly one and last" in error


def set_point(position, **changes):
    return lambda points: points[position].update(changes)


@pytest.mark.parametrize("pulse, change, message", [
    (False, lambda points: points[1].pop("role"), "point 1 has no role"),
    (False, set_point(0, role="seen"), "role 'seen' is not one of unseen, ramp, grid"),
    (False, set_point(0, role=None), "role None is not one of"),
    (False, lambda points: points.insert(0, points.pop()),
     "grid point is not exactly one and last"),
    (False, set_point(0, role="grid"), "grid point is not exactly one and last"),
    (False, set_point(-1, role="unseen"), "grid point is not exactly one and last"),
    (False, set_point(0, role="ramp"), "only a pulse width has runs on the ramp"),
    (False, set_point(0, allowed=LIMITS["grid"]), "is not the bound of the limits file"),
    (False, set_point(-1, allowed=LIMITS["second"]), "is not the grid figure of the limits file"),
    (True, set_point(1, role="ramp", allowed=LIMITS["grid"]),
     "is not the bound of the limits file"),
])
def test_constraint_gate_roles_refused(tmp_path, pulse, change, message):
    points = [gate_point(100.0, 100.5), gate_point(40.0, 41.0),
              gate_point(50.0, 50.1, role="grid", slew=0.5e-9)]
    change(points)
    path = write_points(tmp_path / "gate.json", PULSE, points)
    with pytest.raises(ReportError, match=message):
        report.read_constraint_gate(path, PULSE, "rise", LIMITS, pulse)


# A pulse table's unseen runs, one of them on its ramp and far off the table.
# The worst judged point is +1 ps over 149 ps, 0.13 of its 7.45 ps, against
# -1 ps over 251 ps, 0.08 of its 12.55 ps.
MIXED = [(150.0, 149.0, "unseen"), (300.0, 200.0, "ramp"), (250.0, 251.0, "unseen")]
ALL_ON_RAMP = [(180.0, 180.0, "ramp"), (200.0, 200.0, "ramp"), (260.0, 260.0, "ramp")]


def test_constraint_gate_roles_read_apart(tmp_path):
    path = write_pulse(tmp_path, MIXED)
    judged, ramp, grid = report.read_constraint_gate(path, PULSE, "rise", LIMITS, True)
    assert [v.table for v in judged] == pytest.approx([150e-12, 250e-12])
    assert [v.table for v in ramp] == pytest.approx([300e-12]) and not ramp[0].passed
    assert grid.allowed == LIMITS["grid"] and grid.slew == 0.5e-9


@pytest.mark.parametrize("reverse", [False, True])
def test_pulse_run_on_ramp_not_judged(tmp_path, capsys, reverse):
    build = write_tree(tmp_path)
    write_pulse(build, MIXED[::-1] if reverse else MIXED)
    code, out, _ = run_main(tmp_path, build, capsys)
    assert code == 0
    text = out.read_text()
    assert re.search(gate_row("rise", "written", "2 of 3, 1 on the ramp", "2 of 2", "+1.000",
                              "+0.67", "+0.000", "pass", head=PULSE_HEAD), text)
    assert tally(passed=1, not_run=2) in text

    # The ramp run's +50 % reaches neither histogram nor share
    assert re.search(r"\| all +\| +2 \| +2 \| +100.0 \|", text)
    assert re.search(r"\| min_pulse_width +\| +2 \| +2 \| +100.0 \|", text)
    assert "+50.0 to +52.5" not in text


@pytest.mark.parametrize("reason, library", [(None, "written"), ("gate", "listed miss"),
                                             ("signoff", "left out for signoff"),
                                             ("grid", "left out, grid not refined")])
def test_pulse_all_on_ramp_fails(tmp_path, capsys, reason, library):
    build = write_tree(tmp_path)
    write_excluded(tmp_path, {} if reason is None else {PULSE: reason})
    write_pulse(build, ALL_ON_RAMP)
    code, out, _ = run_main(tmp_path, build, capsys)
    assert code == 0
    text = out.read_text()
    assert re.search(gate_row("rise", library, "0 of 3, 3 on the ramp", *["none"] * 3, "+0.000",
                              "FAIL, every unseen run returned its ramp", head=PULSE_HEAD), text)
    assert tally(failed=(0, 0, 0, 1, 0), not_run=2) in text
    assert "No unseen point was judged in this build" in text


# Library column and gate result of each reason, on a pass and on a miss
REASON_RESULTS = {
    None:      ("written",                    "pass",
                "FAIL"),
    "gate":    ("listed miss",                "FAIL, listed but passes",
                "listed miss"),
    "signoff": ("left out for signoff",       "pass",
                "FAIL, own gate misses"),
    "grid":    ("left out, grid not refined", "left out, not refined (pass)",
                "left out, not refined (miss)"),
}

# Just within and just past the 5 ps bound of a 100 ps run, each the worst
# beside -1 ps over 41 ps, 0.49 of its 2.05 ps
WITHIN = [(104.999, 100.0), (40.0, 41.0)]
PAST = [(105.001, 100.0), (40.0, 41.0)]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("miss", [False, True])
@pytest.mark.parametrize("reason", list(REASON_RESULTS))
def test_constraint_result_of_each_reason(reason, miss, reverse):
    pairs = PAST if miss else WITHIN
    unseen = [verdict(gate_point(table, run)) for table, run in pairs]
    grid = verdict(gate_point(50.0, 50.1, role="grid"))
    entry = report.GateTable({}, {}, "rise", "item", reason, Path("x"),
                             unseen[::-1] if reverse else unseen, [], grid)
    library, passed, missed = REASON_RESULTS[reason]
    assert entry.library == library
    assert entry.result == (missed if miss else passed)
    assert entry.worst.table == pytest.approx(1e-12 * pairs[0][0])

    # The gate's own word agrees
    excluded = {} if reason is None else {"item": {"error": "test", "by": reason}}
    gate_passed, _ = report.constraint_gate.outcome("item", unseen, excluded)
    assert entry.result.startswith("FAIL") != gate_passed


@pytest.mark.parametrize("miss", [False, True])
@pytest.mark.parametrize("reason", list(REASON_RESULTS))
def test_constraint_reason_in_report(tmp_path, capsys, reason, miss):
    build = write_tree(tmp_path)
    write_excluded(tmp_path, {} if reason is None else {f"{SETUP}/rise": reason})
    write_gate(build, "rise", PAST if miss else WITHIN)
    code, out, _ = run_main(tmp_path, build, capsys)
    assert code == 0
    library, passed, missed = REASON_RESULTS[reason]
    worst = ("1 of 2", "+5.001") if miss else ("2 of 2", "+4.999")
    assert re.search(gate_row("rise", library, "2 of 2", *worst, "+5.00", "-0.100",
                              missed if miss else passed), out.read_text())


@pytest.mark.parametrize("reason", list(REASON_RESULTS))
def test_constraint_grid_miss_fails_for_every_reason(reason):
    unseen = [verdict(gate_point(table, run)) for table, run in WITHIN]
    for run_ps, result in ((50.4999, REASON_RESULTS[reason][1]),
                           (50.5001, "FAIL at the grid point")):
        grid = verdict(gate_point(50.0, run_ps, role="grid"))
        entry = report.GateTable({}, {}, "rise", "item", reason, Path("x"), unseen, [], grid)
        assert entry.result == result


@pytest.mark.parametrize("reasons, gates, count", [
    ({f"{SETUP}/rise": "grid", f"{SETUP}/fall": "signoff"},
     {"rise": (WITHIN, (50.0, 50.1)), "fall": (PAST, (50.0, 50.1))},
     {"unrefined": (1, 0), "failed": (0, 0, 1, 1, 0)}),
    ({f"{SETUP}/rise": "gate", f"{SETUP}/fall": "grid", PULSE: "grid"},
     {"rise": (WITHIN, (50.0, 50.1)), "fall": (PAST, (50.0, 50.1))},
     {"unrefined": (0, 1), "failed": (0, 1, 0, 1, 0)}),
    ({f"{SETUP}/fall": "grid"},
     {"rise": (PAST, (50.0, 50.1)), "fall": (WITHIN, (50.0, 50.6))},
     {"failed": (1, 0, 0, 1, 1)}),
])
def test_constraint_tally_counts_each_outcome(tmp_path, capsys, reasons, gates, count):
    build = write_tree(tmp_path)
    write_excluded(tmp_path, reasons)
    for edge, (unseen, grid) in gates.items():
        write_gate(build, edge, unseen, grid)
    write_pulse(build, ALL_ON_RAMP)
    code, out, _ = run_main(tmp_path, build, capsys)
    assert code == 0 and tally(**count) in out.read_text()


@pytest.mark.parametrize("table_ps, run_ps, index", [
    (41.0, 40.0, 1),            # +2.5 %, on the edge
    (41.0004, 40.0, 1),         # just past it
    (40.9996, 40.0, 0),         # just short of it
    (-41.0004, -40.0, -2),      # negative run: the table lies below it
])
def test_constraint_error_bins(table_ps, run_ps, index):
    point = gate_point(table_ps, run_ps)
    verdict = report.Verdict(0, 0, "rise", point["table"], point["direct"], point["error"],
                             point["allowed"], point["passed"])
    assert report.bin_of(report.relative_error(verdict)) == index


def test_constraint_histogram_past_edge(tmp_path, capsys):
    build = write_tree(tmp_path)
    write_gate(build, "rise", [(41.0004, 40.0), (39.9, 40.0)])
    code, out, _ = run_main(tmp_path, build, capsys)
    assert code == 0
    text = out.read_text()
    assert re.search(r"\| -2.5 to \+0.0 +\| +1 #+ +\| +1 #+ +\|", text)
    assert re.search(r"\| \+0.0 to \+2.5 +\| +0 +\| +0 +\|", text)
    assert re.search(r"\| \+2.5 to \+5.0 +\| +1 #+ +\| +1 #+ +\|", text)
    assert re.search(r"\| all +\| +2 \| +2 \| +100.0 \|", text)


def test_constraint_median_of_each_run(tmp_path, capsys):
    build = write_tree(tmp_path)
    path = build / "signoff" / "chelta" / "report.json"
    result = json.loads(path.read_text())
    result["figures"]["kit_median_error_tt_constraints_pct"] = 27.5
    path.write_text(json.dumps(result))
    code, out, _ = run_main(tmp_path, build, capsys)
    assert code == 0
    text = out.read_text().split("### 8.3")[1].split("## 9.")[0]
    assert re.search(r"\| chelta +\| +27.50 \|", text)
    assert re.search(r"\| chelta-plain +\| absent from report.json \|", text)
    assert re.search(r"\| chelta-full +\| +not run in this build \|", text)
    assert "no constraint median is given" not in text


def test_constraint_median_absent(tmp_path, capsys):
    code, out, _ = run_main(tmp_path, write_tree(tmp_path), capsys)
    text = out.read_text().split("### 8.3")[1].split("## 9.")[0]
    assert code == 0 and "0.00" not in text
    assert "No run read records kit_median_error_tt_constraints_pct" in text


# ----------------------------------------------------------------------
# Job CPU time
# ----------------------------------------------------------------------
def test_job_cpu_time_in_budget(tmp_path, capsys):
    code, out, _ = run_main(tmp_path, write_tree(tmp_path), capsys)
    assert code == 0
    text = out.read_text()
    section = text[text.index("### 10.2 CPU time of the jobs"):]

    # 10 arc jobs at 2 s, 5 leakage jobs at 1 s, 5 capacitance jobs at 0.5 s
    # and one hidden job at 3 s
    assert re.search(r"\| arc and midload \| +10 \| +20.0 \| +0.3 \| +65.6 \|", section)
    assert re.search(r"\| leakage +\| +5 \| +5.0 \|", section)
    assert re.search(r"\| all +\| +21 \| +30.5 \| +0.5 \| +100.0 \|", section)
    assert re.search(r"\| dfxtp_1 +\| plain +\| +2 \| +1.5 \|", section)
    assert re.search(r"\| dfrtp_4 +\| extracted \| +6 \| +9.5 \|", section)


@pytest.mark.parametrize("key", ["job", "cpu_seconds"])
def test_result_without_cpu_time(tmp_path, capsys, key):
    build = write_tree(tmp_path)
    path = build / "run" / "tt" / "extracted" / "sdfxtp_2" / "leakage" / "result.json"
    result = json.loads(path.read_text())
    del result[key]
    path.write_text(json.dumps(result))
    code, out, error = run_main(tmp_path, build, capsys)
    assert code != 0 and error.startswith("report:") and f"{path} has no {key}" in error
    assert not out.exists()


def test_garbled_stage_result(tmp_path, capsys):
    build = write_tree(tmp_path)
    path = build / "run" / "tt" / "stage" / "dfxtp_1_Q" / "rise" / "result.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"job": "rise", "cpu_seconds": 4.0')
    code, out, error = run_main(tmp_path, build, capsys)
    assert code != 0 and f"{path} is garbled" in error
    assert not out.exists()


# ----------------------------------------------------------------------
# Fixed points
# ----------------------------------------------------------------------
def point_file(tmp_path, table=31.8e-12, direct=36.2e-12, changes=None):
    (point,) = report.constraint_gate.read_points()
    allowed = max(0.05 * direct, 2e-12)
    error = table - direct
    verdict = {"slew": point["slews"][0], "load": point["slews"][1], "edge": point["edge"],
               "table": table, "direct": direct, "error": error, "allowed": allowed,
               "passed": abs(error) <= allowed, "role": "point (reopened)"}
    verdict.update(changes or {})
    record = {"item": point["item"], "history": point["history"], "library": "lib.lib",
              "summary": "", "points": [verdict]}
    path = report.constraint_gate.point_path(tmp_path / "checks" / "tt", point)
    write_json(path, record)
    return path


def fixed_rows(tmp_path):
    text = "\n".join(report.fixed_points(tmp_path, "tt", LIMITS))
    return [line for line in text.splitlines() if line.startswith("| sky130")]


@pytest.mark.parametrize("table, word", [(34.1e-12, "FAIL"), (34.3e-12, "pass")])
def test_fixed_point_just_inside_and_past_its_bound(tmp_path, table, word):
    # 2 ps is the bound, run 36.2 ps
    point_file(tmp_path, table=table)
    (row,) = fixed_rows(tmp_path)
    assert f"{word} (lib.lib)" in row and "reopened" in row


def test_fixed_point_not_run_is_said(tmp_path):
    (row,) = fixed_rows(tmp_path)
    assert row.count("not run") == 5


@pytest.mark.parametrize("changes", [{"allowed": 1e-12}, {"error": 0.0}, {"passed": True},
                                     {"slew": 0.5e-9}, {"direct": "x"}])
def test_garbled_fixed_point_file_fails(tmp_path, changes):
    point_file(tmp_path, changes=changes)
    with pytest.raises(ReportError):
        report.fixed_points(tmp_path, "tt", LIMITS)
    point_file(tmp_path).write_text("{garbled")
    with pytest.raises(ReportError, match="garbled"):
        report.fixed_points(tmp_path, "tt", LIMITS)
