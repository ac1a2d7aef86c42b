# ============================================================================
# test_ngspice.py    Reading figures and tables from ngspice runs
# ============================================================================

import numpy as np
import pytest

from benches import ngspice


def test_values_of_consecutive_lines_and_measure_lines():
    log = "level2 = 1.75e-01\nlevel8 = 2.53e-01\nt1   =  2.3e-10 targ=  2.3e-10 trig=  0\n"
    assert ngspice.values(log, "level2", "level8", "t1") == [0.175, 0.253, 2.3e-10]


def test_missing_or_garbled_value_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.values("level2 = 1.75e-01\nlevel8 = nan\n", "level2", "level8")
    with pytest.raises(ngspice.SimulationError):
        ngspice.values("", "level2")


def test_table_reads_pairs_and_rejects_wrong_columns(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, [[0, 1, 0, 2], [1e-12, 3, 1e-12, 4]])
    time, columns = ngspice.table(path, ["a", "b"])
    assert list(time) == [0, 1e-12] and list(columns["b"]) == [2, 4]
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(path, ["a"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(tmp_path / "absent.txt", ["a", "b"])


def test_run_raises_on_an_error_in_the_log(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("* broken\nR1 a 0\n.control\nop\n.endc\n.end\n", tmp_path, "broken")
