# ============================================================================
# test_faults.py    Planted faults apply to the tree they test
# ============================================================================

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "moiety_clock.toml").read_text())["fault"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_every_planted_fault_applies_and_says_it_is_deliberate(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_a_patch_on_text_that_moved_fails_to_apply(tmp_path):
    target = tmp_path / "cell.sp"
    target.write_text("Rz a b 9.9k\n")
    patch = tmp_path / "slip.patch"
    patch.write_text("--- a/cell.sp\n+++ b/cell.sp\n@@ -1 +1 @@\n-Rz a b 1.0k\n+Rz a b 3.3k\n")
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
