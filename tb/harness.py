# ==============================================================================
# harness.py  Clock, register bus and plant loop around tx_ctrl
# ==============================================================================

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from dipdrive.plant import RESET_CODE, DccPlant  # noqa: E402
from sim import CLOCK_PS  # noqa: E402

SETTLE_NS = 1000.0
DECISION_DELAY_NS = 1.0

# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------

MODE, TAPS, SWING, DCC, BIAS_TIMEOUT, CM_TIMEOUT, SETTLE, STATUS, FLIP0, FLIP1, CODE = range(11)

MISSION, PRBS7, PRBS15, ALT1010, IDLE = range(5)

STATUS_RANGE = 0x01
STATUS_CM_TIMEOUT = 0x02
STATUS_BIAS_TIMEOUT = 0x04
STATUS_DONE = 0x08
STATUS_RUNNING = 0x10

OUTPUTS = ["rdata", "word_clk", "d16", "bias_en", "idle", "code", "swing", "post", "pre",
           "dcd_sel", "swap", "strobe"]


def load_plant(name):
    with open(ROOT / "tests" / "cases" / name) as handle:
        return json.load(handle)


def now_ns():
    return get_sim_time("ns")


# ------------------------------------------------------------------------------
# Bus and reset
# ------------------------------------------------------------------------------

async def start(dut, cycles=4):
    """Clock and reset, with every input of tx_ctrl driven."""
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    dut.word.value = 0
    dut.dcd_out.value = 0
    cocotb.start_soon(Clock(dut.clk187, CLOCK_PS, unit="ps").start())
    await ClockCycles(dut.clk187, cycles)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1


async def write(dut, address, value):
    await RisingEdge(dut.clk187)
    await Timer(1, unit="ns")
    dut.addr.value = address
    dut.wdata.value = value
    dut.we.value = 1
    await RisingEdge(dut.clk187)
    await Timer(1, unit="ns")
    dut.we.value = 0


async def read(dut, address):
    """rdata follows addr by one cycle."""
    await RisingEdge(dut.clk187)
    await Timer(1, unit="ns")
    dut.addr.value = address
    dut.we.value = 0
    await RisingEdge(dut.clk187)
    await ReadOnly()
    value = int(dut.rdata.value)
    await RisingEdge(dut.clk187)
    return value


# ------------------------------------------------------------------------------
# Plant loop
# ------------------------------------------------------------------------------

class PlantLoop:
    """Drives dcd_out from DccPlant and watches every strobe of tx_ctrl."""

    def __init__(self, dut, plant, offset_mv):
        self.dut = dut
        self.plant = DccPlant(plant, offset_mv)
        self.trace = []
        self.early = []
        self.protocol = []
        self.last_change_ns = None
        self.idle_seen_low = False
        self.cycles = 0
        self.search_start = None
        self.search_cycles = None
        self._state = None

    def _changed(self, time_ns):
        self.last_change_ns = time_ns

    async def run(self):
        dut = self.dut
        plant = self.plant
        while True:
            await RisingEdge(dut.clk187)
            await ReadOnly()
            self.cycles += 1
            t = now_ns()
            state = (int(dut.bias_en.value), int(dut.d16.value) == 0x5555, int(dut.dcd_sel.value),
                     int(dut.swap.value), int(dut.code.value), int(dut.strobe.value))
            if not int(dut.idle.value):
                self.idle_seen_low = True
            previous = self._state or (0, False, 0, 0, RESET_CODE, 0)
            self._state = state
            bias, alternating, select, swap, code, strobe = state

            # Search time, from the start pulse to done
            if self.search_start is None and int(dut.sequencer.cal_start.value):
                self.search_start = self.cycles
            elif self.search_start is not None and self.search_cycles is None and int(dut.regs.cal_done.value):
                self.search_cycles = self.cycles - self.search_start

            # Events in the order the hardware sees them
            if bias != previous[0]:
                plant.set_bias(bias, t)
            if alternating != previous[1]:
                plant.set_pattern(alternating, t)
                if alternating:
                    self._changed(t)
            if select != previous[2]:
                plant.set_select(select, t)
                self._changed(t)
            if swap != previous[3]:
                plant.set_swap(swap, t)
                self._changed(t)
            if code != previous[4]:
                plant.set_code(code, t)
                self._changed(t)

            if strobe and not previous[5]:
                if self.last_change_ns is not None and t - self.last_change_ns < SETTLE_NS:
                    self.early.append((t, t - self.last_change_ns))
                if alternating and (select != 0 or not int(dut.idle.value)):
                    self.protocol.append((t, "1010 decision without idle and dcd_sel 00"))
                decision = plant.strobe(t)
                self.trace.append((t, code, swap, decision))
                await Timer(DECISION_DELAY_NS, unit="ns")
                dut.dcd_out.value = decision


async def run_until(dut, condition, limit):
    """Clock cycles until condition() holds, or None at the limit."""
    for cycle in range(limit):
        await RisingEdge(dut.clk187)
        await ReadOnly()
        if condition():
            return cycle
    return None


# Two whole searches of 128 codes each take about 100 000 cycles.
BRING_UP_CYCLES = 200_000


async def bring_up(dut, plant, offset_mv, start_code=None, writes=(), limit=BRING_UP_CYCLES, case=None):
    """Reset, optional start code through the override field, run to done or a park.

    A case name has the search time written to the file in DIPDRIVE_SEARCHES.
    """
    await start(dut)
    loop = PlantLoop(dut, plant, offset_mv)
    cocotb.start_soon(loop.run())

    # The first decision takes a microsecond, so these land before the search.
    if start_code is not None:
        await write(dut, DCC, start_code & 0x7F)
    for address, value in writes:
        await write(dut, address, value)

    handle = dut.regs
    cycles = await run_until(
        dut, lambda: int(handle.cal_done.value) or int(handle.cm_timeout.value)
        or int(handle.bias_timeout.value) or (int(handle.running.value) and int(handle.dcc_override.value)),
        limit)
    if cycles is None:
        raise RuntimeError(f"no end of bring-up within {limit} cycles")
    await RisingEdge(dut.clk187)

    status = await read(dut, STATUS)
    result = {
        "code": await read(dut, CODE),
        "flip0": await read(dut, FLIP0),
        "flip1": await read(dut, FLIP1),
        "range_flag": int(bool(status & STATUS_RANGE)),
        "cm_timeout": int(bool(status & STATUS_CM_TIMEOUT)),
        "bias_timeout": int(bool(status & STATUS_BIAS_TIMEOUT)),
        "done": int(bool(status & STATUS_DONE)),
        "running": int(bool(status & STATUS_RUNNING)),
        "idle": int(dut.idle.value),
        "trace": [list(row) for row in loop.trace],
        "search_cycles": loop.search_cycles,
    }
    if int(dut.code.value) != result["code"]:
        raise RuntimeError("code register reads back differently from the code output")
    if case is not None:
        note_search(case, loop.search_cycles)
    return result, loop


def note_search(case, cycles):
    path = os.environ.get("DIPDRIVE_SEARCHES")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": case, "cycles": cycles}) + "\n")


def job():
    """Settings of a run handed over by the runner, if any."""
    path = os.environ.get("DIPDRIVE_JOB")
    if not path:
        return None
    with open(path) as handle:
        return json.load(handle)
