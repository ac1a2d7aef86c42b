# ============================================================================
# logic_reset.py    Reset test of the logic in Icarus
# ============================================================================

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benches import ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "reset_test.sv"
RESULT = re.compile(r"^reset_unknowns = (\d+)\s*$", re.M)
TIMEOUT = 120


class ResetTestError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetTestError(f"{name} is not installed")
    return path


def parse(log):
    """The one reset_unknowns figure of a finished run."""
    found = RESULT.findall(log)
    if len(found) != 1 or "$finish called" not in log:
        raise ResetTestError(f"expected one reset_unknowns line from a finished run, got {len(found)}")
    return int(found[0])


def reset_unknowns(folder, rtl=ROOT / "rtl"):
    """Unknown output bits of pll_logic in reset and after it, with every input driven."""
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise ResetTestError(f"no SystemVerilog sources in {rtl}")
    image = Path(folder) / "reset_test.vvp"

    build = subprocess.run([tool("iverilog"), "-g2012", "-s", "reset_test", "-o", str(image), str(BENCH),
                            *map(str, sources)], capture_output=True, text=True, timeout=TIMEOUT)
    if build.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=TIMEOUT, cwd=folder)
    (Path(folder) / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetTestError(f"vvp failed:\n{run.stdout}{run.stderr}")
    return parse(run.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the logic's sources")
    arguments = parser.parse_args()
    try:
        unknowns = reset_unknowns(ngspice.run_folder("logic_reset"), arguments.rtl)
    except (ResetTestError, subprocess.TimeoutExpired) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
