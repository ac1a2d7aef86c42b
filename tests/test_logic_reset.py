# ============================================================================
# test_logic_reset.py    Reset test on the logic and on a planted slip
# ============================================================================

import shutil
import subprocess

import pytest

from benches.logic_reset import ROOT, ResetTestError, parse, reset_unknowns

FAULT = ROOT / "tests" / "faults" / "reset_missing.patch"


def copy(folder, patch=None):
    """A copy of rtl/, with the patch applied as the sign-off applies a fault."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=folder,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return folder / "rtl"


def test_clean_logic_has_no_unknown_output(tmp_path):
    assert reset_unknowns(tmp_path, copy(tmp_path)) == 0


def test_register_left_out_of_reset_is_caught(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    rtl = copy(tmp_path, FAULT)
    assert reset_unknowns(tmp_path, rtl) > 0


def test_figure_is_read_from_a_finished_run():
    assert parse("reset_unknowns = 3\ntb/reset_test.sv:87: $finish called at 110000 (1ps)\n") == 3


@pytest.mark.parametrize("log", [
    "",
    "reset_unknowns = 0\n",
    "reset_unknowns = x\n$finish called\n",
    "reset_unknowns = 0\nreset_unknowns = 0\n$finish called\n",
])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(ResetTestError):
        parse(log)


def test_missing_sources_fail(tmp_path):
    with pytest.raises(ResetTestError):
        reset_unknowns(tmp_path, tmp_path / "nothing")


def test_broken_source_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "pll_logic.sv").write_text("module pll_logic(;\n")
    with pytest.raises(ResetTestError):
        reset_unknowns(tmp_path, rtl)
