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
