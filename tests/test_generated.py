# ============================================================================
# test_generated.py    Generated netlists match their generators
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("cell", ["pll_taps", "pll_pump"])
def test_netlist_equals_its_generator_output(cell, tmp_path):
    target = tmp_path / f"{cell}.sp"
    subprocess.run([sys.executable, str(ROOT / "spice" / "gen" / f"{cell}.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "spice" / f"{cell}.sp").read_text()
