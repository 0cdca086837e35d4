# ----------------------------------------------------------------------
# test_grids.py: record of the refined constraint grids
# ----------------------------------------------------------------------
import json
import tomllib

import pytest

from chelta import cells, cli, constraints
from chelta.checks.energy import GateError
from chelta.measure import MeasureError

KIT = [1e-11, 5e-10, 1.5e-09]


def kit_cache(cell):
    indices = {c["kit_table"]: {"index_1": [0.01, 0.5, 1.5],
                                "index_2": None if c["timing_type"] == "min_pulse_width"
                                else [0.01, 0.5, 1.5]}
               for c in cell["constraint"]}
    return {"header": {"time_unit": "1ns"}, "indices": {cell["name"]: indices}}


def store(tmp_path, monkeypatch, cell, extra):
    """Refinement results of every edge, the GATE setup rise with extra related slews."""
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    for constraint in cell["constraint"]:
        for edge in constraints.constraint_edges(constraint):
            name = cli.refine_name(constraints.job_name(constraint, edge))
            pulse = constraint["timing_type"] == "min_pulse_width"
            related = sorted(KIT + (extra if constraint["pin"] == "GATE" and edge == "rise" and
                                    constraint["timing_type"] == "setup_rising" else []))
            folder = cli.run_dir("tt", "extracted", cell["name"], name)
            folder.mkdir(parents=True)
            (folder / "result.json").write_text(json.dumps({
                "kind": "refinement", "cell": cell["name"],
                "axes": {"related": related, "constrained": None if pulse else KIT}}))


def test_record_names_only_the_added_slews(tmp_path, monkeypatch):
    cell = cells.find(cells.load(), "dlclkp_1")
    store(tmp_path, monkeypatch, cell, [2.55e-10, 7.125e-11])
    record = cli.grid_record("tt", cell, kit_cache(cell))
    item = "sky130_fd_sc_hd__dlclkp_1/GATE-CLK/setup_rising/rise"
    assert record[item] == {"related": [7.125e-11, 2.55e-10], "constrained": []}
    assert all(entry == {"related": [], "constrained": []}
               for name, entry in record.items() if name != item)

    # The written text reads back as the same slews
    text = cli.grid_text({item: record[item]}, "chelta grids", [cell["name"]])
    path = tmp_path / "grids.toml"
    path.write_text(text)
    assert tomllib.loads(text)[item]["related"] == [7.125e-11, 2.55e-10]
    merged = cells.find(cells.load(cells.DESCRIPTION, path), "dlclkp_1")
    setup = next(c for c in merged["constraint"] if c["timing_type"] == "setup_rising")
    assert setup["rise"]["grid"]["related"] == [7.125e-11, 2.55e-10]


def test_check_fails_on_a_stale_record(tmp_path, monkeypatch):
    cell = cells.find(cells.load(), "dlclkp_1")
    store(tmp_path, monkeypatch, cell, [2.55e-10])
    monkeypatch.setattr(cli, "read_cache", lambda corner: kit_cache(cell))
    record = tmp_path / "record.toml"
    record.write_text('cells = ["sky130_fd_sc_hd__dlclkp_1"]\n')
    monkeypatch.setattr(cells, "GRIDS", record)
    args = cli.parser().parse_args(["grids", "--check", "sky130_fd_sc_hd__dlclkp_1"])
    with pytest.raises(GateError, match="differs from the build"):
        args.func(args)

    # A cell that the record does not name as refined is refused by the check
    record.write_text("cells = []\n")
    with pytest.raises(GateError, match="no refinement of sky130_fd_sc_hd__dlclkp_1"):
        args.func(args)
    record.write_text('cells = ["sky130_fd_sc_hd__dlclkp_1"]\n')

    args = cli.parser().parse_args(["grids", "sky130_fd_sc_hd__dlclkp_1"])
    args.func(args)
    args = cli.parser().parse_args(["grids", "--check", "sky130_fd_sc_hd__dlclkp_1"])
    args.func(args)


def test_record_must_name_its_refined_cells(tmp_path):
    item = "sky130_fd_sc_hd__dlclkp_1/GATE-CLK/setup_rising/rise"
    entry = f'["{item}"]\nrelated = [2.55e-10]\nconstrained = []\n'
    path = tmp_path / "grids.toml"
    path.write_text(entry)
    with pytest.raises(cells.DescriptionError, match="cells must list"):
        cells.load(cells.DESCRIPTION, path)
    path.write_text('cells = ["sky130_fd_sc_hd__dfxtp_1"]\n' + entry)
    with pytest.raises(cells.DescriptionError, match="belong to no refined cell"):
        cells.load(cells.DESCRIPTION, path)
    path.write_text('cells = ["sky130_fd_sc_hd__nokit_1"]\n')
    with pytest.raises(cells.DescriptionError, match="cells must list"):
        cells.load(cells.DESCRIPTION, path)
    path.write_text('cells = ["sky130_fd_sc_hd__dlclkp_1"]\n' + entry)
    assert cells.refined_cells(path) == ["sky130_fd_sc_hd__dlclkp_1"]


def test_missing_refinement_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    cell = cells.find(cells.load(), "dlclkp_1")
    with pytest.raises(MeasureError, match="missing"):
        cli.grid_record("tt", cell, kit_cache(cell))


def store_grid(tmp_path, monkeypatch, cell, constraint, edge, related, constrained):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    folder = cli.run_dir("tt", "extracted", cell["name"], constraints.job_name(constraint, edge))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps({
        "kind": "constraint", "cell": cell["name"], "edge": edge, "points": [],
        "axes": {"related": related, "constrained": constrained}}))


def test_grid_result_on_another_grid_fails(tmp_path, monkeypatch):
    cell = cells.find(cells.load(), "dlclkp_1")
    setup = next(c for c in cell["constraint"] if c["timing_type"] == "setup_rising")
    setup = dict(setup, rise=dict(setup["rise"], grid={"related": [2.55e-10],
                                                       "constrained": []}))
    cell = dict(cell, constraint=[setup])
    kit = [0.01e-9, 0.5e-9, 1.5e-9]

    # The description's grid, to rounding of the unit scale, is taken
    store_grid(tmp_path, monkeypatch, cell, setup, "rise", sorted(kit + [2.55e-10]), kit)
    assert cli.grid_result("tt", cell, setup, "rise", kit_cache(cell))["edge"] == "rise"

    # The kit's grid, left from before the slew was recorded, is refused
    store_grid(tmp_path, monkeypatch, cell, setup, "rise", kit, kit)
    with pytest.raises(MeasureError, match="another grid"):
        cli.grid_result("tt", cell, setup, "rise", kit_cache(cell))

    # So is a result with no grid at all
    store_grid(tmp_path, monkeypatch, cell, setup, "rise", None, None)
    with pytest.raises(MeasureError, match="another grid"):
        cli.grid_result("tt", cell, setup, "rise", kit_cache(cell))
