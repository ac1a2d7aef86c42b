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


def test_crossings_move_the_locked_corners():
    slow = {corner.name: corner for corner in ngspice.crossing_corners("ss_0p665V_125C")}
    fast = {corner.name: corner for corner in ngspice.crossing_corners("ff_0p735V_m40C")}
    assert ngspice.crossing_corners("tt_0p70V_25C") == []
    assert (slow["slow_cold"].process, slow["slow_cold"].vdd, slow["slow_cold"].temp) == ("ss", 0.665, -40.0)
    assert (slow["slow_cold"].r_scale, slow["slow_cold"].c_scale) == (1.15, 1.15)
    assert (slow["ss_passives_low"].temp, slow["ss_passives_low"].r_scale) == (125.0, 0.85)
    assert (fast["fast_hot"].process, fast["fast_hot"].vdd, fast["fast_hot"].temp) == ("ff", 0.665, 125.0)
    assert (fast["fast_hot"].r_scale, fast["ff_passives_high"].r_scale, fast["ff_passives_high"].vdd) == (0.85, 1.15, 0.735)


def test_limit_runs_bounds_the_runs_of_every_thread(monkeypatch, tmp_path):
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor
    from types import SimpleNamespace

    lock, running, most = threading.Lock(), [0], [0]

    def fake_run(*arguments, **keywords):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return SimpleNamespace(returncode=0, stdout="", stderr="")

    monkeypatch.setattr(ngspice, "_slots", ngspice._slots)
    monkeypatch.setattr(ngspice.subprocess, "run", fake_run)
    ngspice.limit_runs(2)
    with ThreadPoolExecutor(max_workers=6) as pool:
        list(pool.map(lambda index: ngspice.run("* deck\n.end\n", tmp_path / str(index), "deck"), range(6)))
    assert most[0] == 2
    with pytest.raises(ValueError):
        ngspice.limit_runs(0)


def test_chain_runs_pass_the_bound_at_full_priority_and_side_runs_are_niced(monkeypatch, tmp_path):
    import threading
    from types import SimpleNamespace

    commands, held = [], threading.BoundedSemaphore(1)

    def fake_run(command, **keywords):
        commands.append(command)
        return SimpleNamespace(returncode=0, stdout="", stderr="")

    monkeypatch.setattr(ngspice, "_slots", ngspice._slots)
    monkeypatch.setattr(ngspice, "_lowered", ngspice._lowered)
    monkeypatch.setattr(ngspice.subprocess, "run", fake_run)
    ngspice.limit_runs(1, lower_side_runs=True)
    ngspice.run("* deck\n.end\n", tmp_path / "side", "side")
    assert commands[-1] == ["nice", "-n", str(ngspice.SIDE_NICE), "ngspice", "-b", "side.sp"]

    # the only slot is taken, yet a run of the chain goes ahead
    monkeypatch.setattr(ngspice, "_slots", held)
    held.acquire()
    with ngspice.chain():
        ngspice.run("* deck\n.end\n", tmp_path / "chain", "chain")
    held.release()
    assert commands[-1] == ["ngspice", "-b", "chain.sp"]

    # outside the block the thread's runs are side runs again, and a bound alone nices nothing
    assert ngspice.command(tmp_path / "again.sp")[0] == "nice"
    ngspice.limit_runs(2)
    assert ngspice.command(tmp_path / "plain.sp") == ["ngspice", "-b", "plain.sp"]


def test_announce_names_the_stage_and_its_cpu(capsys):
    ngspice.announce("ring calibration", 289.6)
    assert capsys.readouterr().out == "# ring calibration: starting, about 290 s of CPU at tt\n"


# ----------------------------------------------------------------------------
# Tracking DAC pins
# ----------------------------------------------------------------------------

def test_tracking_ties_hold_the_nominal_code_msb_first():
    assert ngspice.tracking_pins() == "trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0"
    lines = ngspice.tracking_ties().splitlines()
    assert lines[:4] == ["Rtrk9 trk9 vss 1k", "Rtrk8 trk8 vss 1k", "Rtrk7 trk7 vdd 1k", "Rtrk6 trk6 vdd 1k"]
    assert sum(line.endswith("vdd 1k") for line in lines) == 2 and len(lines) == 10
    assert ngspice.tracking_ties(5, high="h", low="0", suffix="_a").splitlines()[-1] == "Rtrk0_a trk0_a h 1k"


def test_tracking_dac_line_matches_the_cell_ports():
    line = ngspice.tracking_dac("Xtrack2", "vdd", "0", "vbp2", "ib2", suffix="_b").split()
    text = (ngspice.ROOT / "spice" / "pll_trkdac.sp").read_text()
    ports = next(row for row in text.splitlines() if row.startswith(".subckt pll_trkdac ")).split()[2:]
    assert line[0] == "Xtrack2" and line[-1] == "pll_trkdac" and len(line) == len(ports) + 2
    assert line[1:5] == ["vdd", "0", "vbp2", "ib2"] and ports[:4] == ["vdd", "vss", "vbp", "ib_vco"]
    assert line[5] == "trk9_b" and line[-2] == "trk0_b" and ports[4] == "trk9" and ports[-1] == "trk0"


def test_tracking_sources_and_alters_agree():
    lines = ngspice.tracking_ties(1, level=0.7).splitlines()
    assert "Vtrk0 trk0_level 0 0.7" in lines and "Rtrk0 trk0_level trk0 1k" in lines
    assert "Vtrk9 trk9_level 0 0" in lines
    alters = ngspice.tracking_alters(512, 0.7).splitlines()
    assert alters[0] == "alter Vtrk9 dc = 0.7" and alters[1] == "alter Vtrk8 dc = 0" and alters[-1] == "alter Vtrk0 dc = 0"


def test_tracking_code_out_of_range_fails():
    for wrong in (-1, 1024, 192.0, True, "192"):
        with pytest.raises(ValueError):
            ngspice.tracking_ties(wrong)
        with pytest.raises(ValueError):
            ngspice.tracking_alters(wrong, 0.7)


def test_every_bench_with_a_ring_netlists_its_tracking_dac():
    import tomllib
    table = tomllib.loads((ngspice.ROOT / "signoff" / "moiety_clock.toml").read_text())
    ringed = [bench["name"] for bench in table["bench"] if "pll_vco" in bench.get("cell", [])]
    assert {"osc", "model", "loop", "divider", "ringstart"} <= set(ringed)
    missing = [name for name in ringed
               if "pll_trkdac" not in next(bench for bench in table["bench"] if bench["name"] == name)["cell"]]
    assert not missing, f"benches with a ring but no pll_trkdac: {missing}"
