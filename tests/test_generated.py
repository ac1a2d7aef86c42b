# ============================================================================
# test_generated.py    Generated netlists match their generators
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("cell", ["pll_taps", "pll_pump", "pll_pfd"])
def test_netlist_equals_its_generator_output(cell, tmp_path):
    target = tmp_path / f"{cell}.sp"
    subprocess.run([sys.executable, str(ROOT / "spice" / "gen" / f"{cell}.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "spice" / f"{cell}.sp").read_text()


def test_divider_netlists_equal_their_generator_output(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "spice" / "gen" / "pll_divider.py"), str(tmp_path)], check=True)
    for cell in ("pll_div23_tspc", "pll_div23", "pll_divider"):
        assert (tmp_path / f"{cell}.sp").read_text() == (ROOT / "spice" / f"{cell}.sp").read_text()
