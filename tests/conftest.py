# ----------------------------------------------------------------------
# conftest.py: shared fixtures
# ----------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from chelta import cells
from chelta.kit import Kit, read_kit_liberty

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def kit_header():
    """tt header of the kit Liberty, from the build cache when it is there."""
    cache = ROOT / "build" / "kit" / "tt.json"
    if cache.exists():
        return json.loads(cache.read_text())["header"]
    kit = Kit(cells.load()["kit"])
    return read_kit_liberty(kit.liberty("tt"), ["sky130_fd_sc_hd__dfxtp_1"])["header"]


def run_separate_deck(run_dir, text):
    """Run a test deck with ngspice directly, apart from Chelta's runner; return its log."""
    import os
    import shutil
    import subprocess

    from chelta import spice

    run_dir.mkdir(parents=True)
    (run_dir / "deck.sp").write_text(text)
    (run_dir / ".spiceinit").write_text(spice.SPICEINIT)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    assert result.returncode == 0, f"ngspice exit status {result.returncode}, log in {run_dir}"
    return log
