# ------------------------------------------------------------------------------
# reset_test.py    unknowns left after reset, in Icarus
# ------------------------------------------------------------------------------

import json
import os

import cocotb
from cocotb.handle import HierarchyArrayObject, HierarchyObject, LogicArrayObject, LogicObject, PackedObject
from cocotb.triggers import Timer
from cocotb.types import Logic, LogicArray

CLK80 = 12500                   # ps
FBCLK = 12100                   # ps, deliberately not a multiple of clk80
SETTLE_CYCLES = 3               # reset synchroniser depth plus one

INPUTS = ("en", "standby", "chan", "addr", "wdata", "we", "early", "vi_low", "vi_high", "wide")
OUTPUTS = ("rdata", "locked", "lost", "cal_fail", "band", "n0", "slip", "en_bias", "en_vco", "en_div",
           "en_cp", "en_out", "hold", "precharge", "restart_req", "flag_test",
           "trim")


def unknown(handle):
    return sum(1 for bit in str(handle.value).lower() if bit not in "01")


def signals(handle, path=""):
    """Every net and variable under handle, by hierarchical name."""
    found = {}
    for child in handle:
        name = f"{path}{child._name}"
        if isinstance(child, (LogicObject, LogicArrayObject, PackedObject)):
            found[name] = child
        elif isinstance(child, (HierarchyObject, HierarchyArrayObject)):
            found.update(signals(child, name + "."))
    return found


def tally(handles, skip=()):
    counts = {name: unknown(handle) for name, handle in handles.items() if name not in skip}
    return {name: count for name, count in counts.items() if count}


async def clocks(dut, cycles):
    """clk80 and fbclk free-running for a number of clk80 cycles."""
    edges = sorted([(time, "clk80", level) for n in range(cycles) for time, level in
                    ((n * CLK80, 1), (n * CLK80 + CLK80 // 2, 0))] +
                   [(time, "fbclk", level) for n in range(cycles * CLK80 // FBCLK) for time, level in
                    ((n * FBCLK + 3000, 1), (n * FBCLK + 3000 + FBCLK // 2, 0))])
    now = 0
    for time, name, level in edges:
        if time > now:
            await Timer(time - now, unit="ps")
            now = time
        getattr(dut, name).value = level
    await Timer(cycles * CLK80 - now, unit="ps")


@cocotb.test()
async def reset(dut):
    """Rule: with rst_n low and every other input unknown, every output but rdata
    (which follows the unknown addr) is known at once and stays known while both
    clocks run. Three clk80 cycles after rst_n rises with the inputs at rest,
    every output and every signal inside pll_ctrl is known."""
    outputs = {name: getattr(dut, name) for name in OUTPUTS}
    results = {}

    # every input unknown, clocks stopped
    for name in INPUTS + ("rst_n", "clk80", "fbclk"):
        handle = getattr(dut, name)
        handle.value = LogicArray("X" * len(handle)) if len(handle) > 1 else Logic("X")
    await Timer(1000, unit="ps")
    before = tally(outputs)

    # reset asserted alone
    dut.rst_n.value = 0
    dut.clk80.value = 0
    dut.fbclk.value = 0
    await Timer(1000, unit="ps")
    results["asserted"] = tally(outputs, skip=("rdata",))

    # clocks running in reset
    await clocks(dut, 4)
    results["clocked"] = tally(outputs, skip=("rdata",))

    # inputs at rest, reset released
    for name in INPUTS:
        getattr(dut, name).value = 0
    await Timer(CLK80 // 4, unit="ps")
    dut.rst_n.value = 1
    await clocks(dut, SETTLE_CYCLES)
    inside = signals(dut)
    results["released"] = tally(inside)

    # enabled for a while
    dut.en.value = 1
    await clocks(dut, 20)
    results["enabled"] = tally(inside)

    summary = {"unknowns": sum(sum(found.values()) for found in results.values()),
               "unknown_before_reset": sum(before.values()),
               "signals": len(inside), "names": sorted(inside), "bits": sum(len(handle) for handle in inside.values()),
               "found": results}
    with open(os.environ["LOGIC_RESET_OUTPUT"], "w") as handle:
        json.dump(summary, handle, indent=1)
