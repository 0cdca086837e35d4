# ----------------------------------------------------------------------
# test_check_tables.py: the --table filter of the gate and the writer
# ----------------------------------------------------------------------
import json

import pytest

from chelta import cli
from chelta.checks import constraints as gate
from chelta.checks.energy import GateError

NS, PS = 1e-9, 1e-12
DLCLKP = "sky130_fd_sc_hd__dlclkp_1"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"


def constraint(pin, related, timing_type, edges):
    entry = {"pin": pin, "related": related, "timing_type": timing_type, "output": "GCLK",
             "kit_table": f"{pin}/{related}/{timing_type}/rise_constraint",
             "added_related": []}
    if timing_type != "min_pulse_width":
        entry["added_constrained"] = []
    entry.update({edge: {"state": "!CLK", "outcome": "switches"} for edge in edges})
    return entry


SETUP = constraint("GATE", "CLK", "setup_rising", ("rise", "fall"))
HOLD = constraint("GATE", "CLK", "hold_rising", ("rise", "fall"))
PULSE = constraint("CLK", "CLK", "min_pulse_width", ("fall",))
CELL = {"name": DLCLKP, "inputs": ["CLK", "GATE"], "outputs": {"GCLK": "(CLK*M0)"},
        "drive_ohm": 2000.0, "constraint": [SETUP, HOLD, PULSE]}


def items(chosen):
    return [f"{c['pin']}-{c['related']}/{c['timing_type']}/{edge}"
            for c in chosen for edge in ("rise", "fall") if edge in c]


# ----------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------
@pytest.mark.parametrize("tables, expected", [
    (None, ["GATE-CLK/setup_rising/rise", "GATE-CLK/setup_rising/fall",
            "GATE-CLK/hold_rising/rise", "GATE-CLK/hold_rising/fall",
            "CLK-CLK/min_pulse_width/fall"]),
    (["GATE-CLK"], ["GATE-CLK/setup_rising/rise", "GATE-CLK/setup_rising/fall",
                    "GATE-CLK/hold_rising/rise", "GATE-CLK/hold_rising/fall"]),
    (["GATE-CLK/hold_rising"], ["GATE-CLK/hold_rising/rise", "GATE-CLK/hold_rising/fall"]),
    (["GATE-CLK/hold_rising/fall"], ["GATE-CLK/hold_rising/fall"]),
    (["CLK-CLK", "GATE-CLK/setup_rising/rise"],
     ["GATE-CLK/setup_rising/rise", "CLK-CLK/min_pulse_width/fall"]),
])
def test_filter_keeps_exactly_the_named_tables(tables, expected):
    assert items(cli.chosen_tables(CELL, tables)) == expected


def test_filter_leaves_the_description_whole():
    cli.chosen_tables(CELL, ["GATE-CLK/hold_rising/fall"])
    assert "rise" in HOLD and "rise" in SETUP


@pytest.mark.parametrize("table", ["D-CLK", "GATE", "GATE-CL", "GATE-CLK/", "GATE-CLK/hold",
                                   "GATE-CLK/hold_rising/up", "CLK-CLK/min_pulse_width/rise",
                                   ""])
def test_filter_naming_no_table_fails(table):
    with pytest.raises(GateError, match="has no constraint table"):
        cli.chosen_tables(CELL, [table])


def test_one_unknown_table_among_known_ones_fails():
    with pytest.raises(GateError, match="'D-CLK'"):
        cli.chosen_tables(CELL, ["GATE-CLK", "D-CLK"])


def test_cell_without_constraints_fails():
    with pytest.raises(GateError, match="has no constraint table"):
        cli.chosen_tables(dict(CELL, constraint=[]), ["GATE-CLK"])


# ----------------------------------------------------------------------
# Gate command
# ----------------------------------------------------------------------
def run_gate(monkeypatch, tables, names=(DLCLKP,)):
    """chelta check constraints on the project's description, each table's run stood in for."""
    judged = []

    def standin(run_context, cell, constraint, *rest):
        edges = [edge for edge in ("rise", "fall") if edge in constraint]
        judged.extend(cli.liberty.constraint_item(cell, constraint, edge) for edge in edges)
        return [(True, [f"{cell['name']}: pass"])] * len(edges)

    monkeypatch.setattr(cli, "kit_of", lambda args, description: None)
    monkeypatch.setattr(cli, "read_cache", lambda corner: {"header": {}})
    monkeypatch.setattr(cli, "gate_runs", lambda *args: None)
    monkeypatch.setattr(cli.cells, "constraint_axes", lambda *args, **keys: ([], []))
    monkeypatch.setattr(cli.constraint_gate, "read_limits", lambda: {})
    monkeypatch.setattr(cli.energy, "read_excluded", lambda: {})
    monkeypatch.setattr(cli.constraint_gate, "check_constraint", standin)
    argv = ["check", "constraints", "--corner", "tt"]
    for table in tables:
        argv += ["--table", table]
    return cli.main(argv + list(names)), judged


def test_gate_judges_exactly_the_named_table(monkeypatch):
    code, judged = run_gate(monkeypatch, ["GATE-CLK/hold_rising/fall"])
    assert code == 0
    assert judged == [f"{DLCLKP}/GATE-CLK/hold_rising/fall"]


def test_gate_judges_a_pin_pair(monkeypatch):
    code, judged = run_gate(monkeypatch, ["GATE-CLK"])
    assert code == 0
    assert sorted(judged) == sorted(f"{DLCLKP}/GATE-CLK/{kind}/{edge}"
                                    for kind in ("setup_rising", "hold_rising")
                                    for edge in ("rise", "fall"))


def test_gate_without_filter_judges_every_table(monkeypatch):
    code, judged = run_gate(monkeypatch, [])
    assert code == 0
    assert f"{DLCLKP}/CLK-CLK/min_pulse_width/fall" in judged and len(judged) == 5


def test_gate_with_an_unknown_table_fails_before_any_run(monkeypatch, capsys):
    code, judged = run_gate(monkeypatch, ["GATE-D"])
    assert code == 1 and judged == []
    assert "has no constraint table 'GATE-D'" in capsys.readouterr().err


def test_gate_fails_when_one_cell_lacks_the_table(monkeypatch, capsys):
    code, judged = run_gate(monkeypatch, ["GATE-CLK"], names=(DLCLKP, DFXTP))
    assert code == 1 and judged == []
    assert f"{DFXTP} has no constraint table 'GATE-CLK'" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Tables written alone
# ----------------------------------------------------------------------
AXIS = [0.01 * NS, 0.5 * NS, 1.5 * NS]


def value(related, constrained, edge):
    offset = 40 if edge == "rise" else -25
    return (offset + 30 * related / NS - 12 * constrained / NS) * PS


def write_grid(build, entry, edge):
    job = f"constraint_{entry['pin']}_{entry['related']}_{entry['timing_type']}_{edge}"
    points = [{"related_slew": r, "constrained_slew": c, "value": value(r, c, edge)}
              for r in AXIS for c in AXIS]
    path = build / "run" / "tt" / "extracted" / "dlclkp_1" / job / "result.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"kind": "constraint", "cell": DLCLKP, "edge": edge,
                                "axes": {"related": AXIS, "constrained": AXIS},
                                "points": points}))


@pytest.fixture
def tree(tmp_path, monkeypatch, kit_header):
    """A build folder that holds the hold jobs of dlclkp_1 and no other job."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli.cells, "constraint_axes", lambda *args, **keys: (AXIS, AXIS))
    for edge in ("rise", "fall"):
        write_grid(tmp_path / "build", HOLD, edge)
    return {"header": kit_header, "indices": {}}


def write(tmp_path, cache, tables, excluded=None):
    return cli.write_tables(tmp_path / "hold.lib", "chelta test", "tt",
                            {"library": "sky130_fd_sc_hd"}, cache, CELL, excluded or {}, tables)


def test_written_tables_read_back_by_the_gate(tmp_path, tree):
    path = write(tmp_path, tree, ["GATE-CLK/hold_rising"])
    tables, units = gate.written_tables(path, CELL, HOLD)
    for edge in ("rise", "fall"):
        for related in AXIS:
            for constrained in AXIS:
                assert gate.lookup(tables[edge], units, related, constrained, False) == \
                    pytest.approx(value(related, constrained, edge), abs=1e-16)
    text = path.read_text()
    assert "internal_power" not in text and "cell_rise" not in text


def test_written_tables_hold_no_other_table(tmp_path, tree):
    path = write(tmp_path, tree, ["GATE-CLK/hold_rising/fall"])
    tables, _ = gate.written_tables(path, CELL, HOLD, ["fall"])
    assert list(tables) == ["fall"]
    with pytest.raises(GateError, match="no single rise_constraint"):
        gate.written_tables(path, CELL, HOLD, ["rise"])
    with pytest.raises(GateError, match="0 setup_rising groups"):
        gate.written_tables(path, CELL, SETUP)
    with pytest.raises(GateError, match="no single pin CLK"):
        gate.written_tables(path, CELL, PULSE)


def test_table_without_its_grid_job_fails(tmp_path, tree):
    with pytest.raises(cli.measure.MeasureError, match="setup_rising_rise/result.json is missing"):
        write(tmp_path, tree, ["GATE-CLK"])


def test_listed_table_is_left_out(tmp_path, tree):
    item = f"{DLCLKP}/GATE-CLK/hold_rising/fall"
    excluded = {item: {"error": "test", "by": "gate"}}
    path = write(tmp_path, tree, ["GATE-CLK/hold_rising"], excluded)
    assert list(gate.written_tables(path, CELL, HOLD, ["rise"])[0]) == ["rise"]
    assert "fall_constraint" not in path.read_text()
    with pytest.raises(GateError, match="nothing to write"):
        write(tmp_path, tree, ["GATE-CLK/hold_rising/fall"], excluded)
