# ----------------------------------------------------------------------
# test_describe.py: per-cell description files for make
# ----------------------------------------------------------------------
import json
import os

import pytest

from chelta import cli
from chelta.cells import DescriptionError
from chelta.kit import write_if_changed


def test_same_text_keeps_the_file_time(tmp_path):
    path = write_if_changed(tmp_path / "a" / "cell.json", "one\n")
    os.utime(path, (1000, 1000))
    write_if_changed(path, "one\n")
    assert path.stat().st_mtime == 1000
    write_if_changed(path, "two\n")
    assert path.stat().st_mtime > 1000 and path.read_text() == "two\n"


def test_each_cell_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    monkeypatch.setattr(cli, "description_path",
                        lambda cell, build=tmp_path: tmp_path / "desc" / f"{cell}.json")
    cli.main(["describe", "dfxtp_1", "sky130_fd_sc_hd__inv_1"])
    flop = json.loads((tmp_path / "desc" / "sky130_fd_sc_hd__dfxtp_1.json").read_text())
    assert flop["cell"]["name"] == "sky130_fd_sc_hd__dfxtp_1" and flop["kit"] == "sky130hd"
    check = json.loads((tmp_path / "desc" / "sky130_fd_sc_hd__inv_1.json").read_text())
    assert check["cell"]["output"] == "Y"


def test_unknown_cell_fails():
    with pytest.raises(DescriptionError):
        cli.command_describe(type("Args", (), {"cells": ["nocell_1"]})())


def test_written_constraint_jobs_skip_the_listed_misses(capsys):
    from chelta.checks.energy import read_excluded

    cli.main(["jobs", "--corner", "tt", "--written", "dfxtp_1"])
    written = capsys.readouterr().out.split()
    flop = cli.cells.find(cli.cells.load(), "dfxtp_1")
    listed = read_excluded()
    for constraint in flop["constraint"]:
        for edge in cli.constraints.constraint_edges(constraint):
            name = cli.constraints.job_name(constraint, edge)
            item = cli.liberty.constraint_item(flop, constraint, edge)
            assert (name in written) == (item not in listed)


def test_every_excluded_item_stands_in_pending_by_its_own_name():
    from chelta.checks.energy import read_excluded

    pending = (cli.cells.ROOT / "signoff" / "pending").read_text().splitlines()
    keys = {line.split()[0] for line in pending if line.strip()}
    missing = [item for item in read_excluded() if item not in keys]
    assert not missing, f"excluded but not in signoff/pending: {missing}"


def test_unrefined_cells_have_every_constraint_table_left_out():
    from chelta.checks.energy import read_excluded

    description = cli.cells.load()
    refined = cli.cells.refined_cells()
    listed = read_excluded()
    for cell in description["cell"]:
        for constraint in cell.get("constraint", []):
            for edge in cli.constraints.constraint_edges(constraint):
                item = cli.cells.constraint_item(cell, constraint, edge)
                if cell["name"] not in refined:
                    assert listed.get(item, {}).get("by") == "grid", item
                else:
                    assert listed.get(item, {}).get("by") != "grid", item
