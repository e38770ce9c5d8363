# ==============================================================================
# test_reset.py  Unknown outputs of tx_ctrl through reset
# ==============================================================================

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, Timer

from harness import CLOCK_PS, OUTPUTS


def unknown(dut):
    return {name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable}


@cocotb.test()
async def reset_outputs(dut):
    """Counts outputs that are X or Z in reset and after it."""
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    dut.word.value = 0
    dut.dcd_out.value = 0
    await Timer(1, unit="ns")
    await ReadOnly()
    seen = unknown(dut)

    await Timer(1, unit="ns")
    cocotb.start_soon(Clock(dut.clk187, CLOCK_PS, unit="ps").start())
    await ClockCycles(dut.clk187, 3)
    await ReadOnly()
    seen |= unknown(dut)

    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    for _ in range(64):
        await ClockCycles(dut.clk187, 1)
        await ReadOnly()
        seen |= unknown(dut)

    with open(os.environ["DIPDRIVE_RESET_RESULT"], "w") as handle:
        json.dump({"outputs": len(OUTPUTS), "unknown": sorted(seen)}, handle)
