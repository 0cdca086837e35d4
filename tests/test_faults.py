# ----------------------------------------------------------------------
# test_faults.py: planted test bugs still apply to the tree
# ----------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_present():
    assert len(PATCHES) >= 5


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_applies_without_fuzz(patch):
    # GNU patch takes a drifted hunk with fuzz, possibly at another place
    run = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
