# ============================================================================
# test_wrapper.py    Divider clock and window flag of the logic's wrapper
# ============================================================================

import json
import os

import cocotb
from cocotb.handle import Force
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer


async def rises(signal, window_ns):
    """Times of the rising edges of a signal during the coming window."""
    found = []
    end = get_sim_time("ns") + window_ns

    async def watch():
        while True:
            await RisingEdge(signal)
            found.append(get_sim_time("ns"))

    task = cocotb.start_soon(watch())
    await Timer(window_ns, "ns")
    task.cancel()
    return [time for time in found if time <= end]


@cocotb.test()
async def wrapper(dut):
    results = {}
    dut.rst_n.value = 0
    dut.vco_en.value = Force(1)
    dut.div_en.value = Force(1)

    # open loop: one fb period every two half periods
    dut.half_period_ns.value = 1.25
    await Timer(20, "ns")
    results["open_edges"] = len(await rises(dut.fb, 1000))

    # closed loop: fb placed phase_ns after each rising reference edge
    dut.closed.value = 1
    for name, phase in (("late", 0.3), ("early", -0.3)):
        dut.phase_ns.value = phase
        await Timer(40, "ns")
        await RisingEdge(dut.clk)
        reference = get_sim_time("ns")
        edges = await rises(dut.fb, 12)
        results[name] = [round(edge - reference - 4 * round((edge - reference) / 4), 6) for edge in edges]

    # window flag taken on the falling reference edge
    await RisingEdge(dut.clk)
    dut.in_window.value = 1
    await Timer(1, "ns")
    results["win_before_fall"] = int(dut.win.value)
    await FallingEdge(dut.clk)
    await Timer(0.1, "ns")
    results["win_after_fall"] = int(dut.win.value)

    # replica clock from its half period while the counter runs, held at zero or while it idles
    dut.rep_half_ns.value = 0.5
    await Timer(20, "ns")
    results["replica_idle"] = len(await rises(dut.rep_clk, 100))
    dut.dut.replica.run.value = Force(1)
    await Timer(20, "ns")
    results["replica_edges"] = len(await rises(dut.rep_clk, 1000))
    dut.rep_half_ns.value = 0.0
    await Timer(20, "ns")
    results["replica_held"] = len(await rises(dut.rep_clk, 100))

    with open(os.environ["WRAPPER_RESULTS"], "w") as file:
        json.dump(results, file)
