# ==============================================================================
# test_cases.py  Self-checking cases of tx_ctrl around the DCC plant
# ==============================================================================

import math
import random

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from harness import (ALT1010, CM_TIMEOUT, BIAS_TIMEOUT, CODE, DCC, FLIP0, FLIP1, MODE, PRBS7,
                     PRBS15, ROOT, SETTLE, STATUS, STATUS_RANGE, STATUS_RUNNING, SWING, TAPS,
                     bring_up, load_plant, read, run_until, start, write)
from dipdrive.plant import CODE_MAX, RESET_CODE, DccPlant, offset_bounds
from dipdrive.prbs import prbs7, prbs15

PLANTS = {"high": "plant_ss_cold_high.json", "low": "plant_ss_cold_low.json"}
OFFSETS = ["high", "zero", "low"]
PARK_CYCLES = 2000


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def offset_of(plant_dict, offset):
    """Detector offset of a case: none, or the plant's low or high bound."""
    if offset == "zero":
        return 0.0
    low, high = offset_bounds(plant_dict)
    return {"low": low, "high": high}[offset]


def flip_codes_allowed(plant, swap):
    """Codes the search may record: the lower code either side of the change."""
    point = plant.flip_point(swap)
    assert point is not None, f"plant has no flip in order {swap}"
    return {math.floor(point - 0.1), math.floor(point + 0.1)}


def check_calibration(plant_dict, offset_mv, result, loop):
    plant = DccPlant(plant_dict, offset_mv)
    balance = plant.balance_code()
    problems = []
    if not result["done"] or result["range_flag"]:
        problems.append(f"done {result['done']}, range flag {result['range_flag']}")
    if abs(result["code"] - balance) > 1:
        problems.append(f"code {result['code']} is more than one code from balance {balance:.2f}")
    for swap, key in ((0, "flip0"), (1, "flip1")):
        allowed = flip_codes_allowed(plant, swap)
        if result[key] not in allowed:
            problems.append(f"{key} {result[key]}, expected one of {sorted(allowed)} "
                            f"(flip at {plant.flip_point(swap):.2f})")
    if {row[2] for row in result["trace"]} != {0, 1}:
        problems.append("decisions were not taken in both input orders")
    if loop.early:
        problems.append(f"{len(loop.early)} strobes less than 1 us after a change, first {loop.early[0]}")
    if loop.protocol:
        problems.append(f"{loop.protocol[0]}")
    assert not problems, "; ".join(problems)


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(plant=list(PLANTS), start=[RESET_CODE, 0, CODE_MAX], offset=OFFSETS)
async def calibration(dut, plant, start, offset):
    plant_dict = load_plant(PLANTS[plant])
    offset_mv = offset_of(plant_dict, offset)
    result, loop = await bring_up(dut, plant_dict, offset_mv, start_code=None if start == RESET_CODE else start,
                                  case=f"calibration/plant={plant}/start={start}/offset={offset}")
    dut._log.info("code %d, flips %d and %d, search %s cycles", result["code"], result["flip0"],
                  result["flip1"], result["search_cycles"])
    check_calibration(plant_dict, offset_mv, result, loop)


async def check_range_park(dut, loop, result, code):
    """Range-out: flag set, code off the range end, driver parked idle."""
    assert result["done"] and result["range_flag"], f"done {result['done']}, range {result['range_flag']}"
    assert not result["cm_timeout"] and not result["bias_timeout"], "a time-out was set as well"
    assert result["code"] == code, f"code {result['code']} after the range-out, expected {code}"
    assert not result["running"], "running after a range-out"
    strobes = len(loop.trace)
    await ClockCycles(dut.clk187, PARK_CYCLES)
    await ReadOnly()
    assert not loop.idle_seen_low, "idle went low"
    assert int(dut.idle.value) == 1
    assert int(dut.code.value) == code, f"code moved to {int(dut.code.value)} in the park"
    assert len(loop.trace) == strobes, "detector still strobed after the park"
    assert not loop.early, f"early strobes {loop.early[:3]}"
    assert not loop.protocol, f"{loop.protocol[0]}"


@cocotb.test()
async def range_runs_out(dut):
    plant_dict = load_plant("plant_no_flip.json")
    result, loop = await bring_up(dut, plant_dict, 0.0, case="range_runs_out")
    assert result["flip0"] == 0, f"flip0 {result['flip0']} does not record the range end"
    assert {row[2] for row in result["trace"]} == {0}, "order 1 ran after the range ran out"
    assert min(row[1] for row in result["trace"]) == 0, "the search stopped short of code 0"
    await check_range_park(dut, loop, result, RESET_CODE)


@cocotb.test()
@cocotb.parametrize(offset=OFFSETS)
async def swap_tied_keeps_flip(dut, offset):
    """Order 1 reads like order 0, so it never flips and walks to code 127."""
    plant_dict = load_plant("plant_swap_tied.json")
    offset_mv = offset_of(plant_dict, offset)
    result, loop = await bring_up(dut, plant_dict, offset_mv, case=f"swap_tied_keeps_flip/offset={offset}")
    dut._log.info("code %d, flips %d and %d", result["code"], result["flip0"], result["flip1"])
    allowed = flip_codes_allowed(DccPlant(plant_dict, offset_mv), 0)
    assert result["flip0"] in allowed, f"flip0 {result['flip0']}, expected one of {sorted(allowed)}"
    assert result["flip1"] == CODE_MAX, f"flip1 {result['flip1']} does not record the range end"
    order1 = [row[1] for row in result["trace"] if row[2] == 1]
    assert order1 and max(order1) == CODE_MAX, f"order 1 did not run to code {CODE_MAX}"
    await check_range_park(dut, loop, result, result["flip0"])


@cocotb.test()
async def override_after_range_out(dut):
    result, loop = await bring_up(dut, load_plant("plant_no_flip.json"), 0.0, case="override_after_range_out")
    assert result["range_flag"] and not result["running"], "no range-out park to start from"
    await write(dut, DCC, 0x80 | 100)
    await prbs_check(dut, 7)
    assert int(dut.code.value) == 100, f"override to 100 left the code at {int(dut.code.value)}"
    assert int(dut.idle.value) == 0, "idle in PRBS7"
    status = await read(dut, STATUS)
    assert status & STATUS_RUNNING and status & STATUS_RANGE, f"status {status:#x} after the override"


# ------------------------------------------------------------------------------
# Time-outs
# ------------------------------------------------------------------------------

async def check_park(dut, loop, result, flag):
    assert result[flag], f"{flag} not set"
    other = "bias_timeout" if flag == "cm_timeout" else "cm_timeout"
    assert not result[other], f"{other} set as well"
    assert not result["done"] and not result["running"]
    strobes = len(loop.trace)
    await ClockCycles(dut.clk187, PARK_CYCLES)
    await ReadOnly()
    assert not loop.idle_seen_low, "idle went low"
    assert int(dut.idle.value) == 1
    assert int(dut.code.value) == RESET_CODE, "code moved without a calibration"
    assert len(loop.trace) == strobes, "detector still strobed after the park"
    assert all(row[1] == RESET_CODE for row in loop.trace)
    assert not loop.early, f"early strobes {loop.early[:3]}"

    # The override must not start data after a time-out
    await write(dut, DCC, 0x80 | RESET_CODE)
    await ClockCycles(dut.clk187, 8)
    await ReadOnly()
    assert int(dut.idle.value) == 1 and not int(dut.regs.running.value), "the override started data"


@cocotb.test()
async def cm_timeout(dut):
    result, loop = await bring_up(dut, load_plant("plant_cm_high.json"), 0.0)
    await check_park(dut, loop, result, "cm_timeout")


@cocotb.test()
async def bias_timeout(dut):
    result, loop = await bring_up(dut, load_plant("plant_no_bias.json"), 0.0)
    await check_park(dut, loop, result, "bias_timeout")


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

async def to_data(dut):
    """Bring-up with the calibration skipped through the override."""
    result, loop = await bring_up(dut, load_plant("plant_ss_cold_high.json"), 0.0,
                                  writes=[(DCC, 0x80 | RESET_CODE)])
    assert result["running"] and not result["done"], "override did not skip the calibration"
    return loop


async def capture(dut, cycles):
    words = []
    for _ in range(cycles):
        await RisingEdge(dut.clk187)
        await ReadOnly()
        words.append(int(dut.d16.value))
    return words


def typed_bits(name):
    lines = (ROOT / "tests" / "cases" / name).read_text().splitlines()
    text = "".join(line.strip() for line in lines if line.strip() and not line.startswith("#"))
    assert len(text) == 32 and set(text) <= {"0", "1"}, f"{name} does not hold 32 bits"
    return [int(c) for c in text]


async def prbs_check(dut, order):
    """Selects a PRBS and compares two periods with the model and the typed bits."""
    await write(dut, MODE, PRBS7 if order == 7 else PRBS15)
    count = 2 * (2 ** order - 1) + 16
    words = await capture(dut, count // 16 + 4)
    first = next((n for n, w in enumerate(words) if w), None)
    assert first is not None and first <= 3, f"no PRBS word within 3 cycles of the write ({first})"
    bits = [(w >> n) & 1 for w in words[first:] for n in range(16)][:count]
    expected = (prbs7 if order == 7 else prbs15)(count)
    mismatches = sum(int(a != b) for a, b in zip(bits, expected))
    assert len(bits) == count and mismatches == 0, f"{mismatches} bits differ from the model"
    assert bits[:32] == typed_bits(f"prbs{order}_first32.txt"), "first 32 bits differ from the typed ones"


@cocotb.test()
@cocotb.parametrize(order=[7, 15])
async def prbs(dut, order):
    await to_data(dut)
    await prbs_check(dut, order)


@cocotb.test()
async def gearbox(dut):
    await to_data(dut)
    rng = random.Random(7)
    sent = [rng.getrandbits(32) for _ in range(24)]

    async def source():
        for value in sent:
            await RisingEdge(dut.word_clk)
            await Timer(1, unit="ns")
            dut.word.value = value

    cocotb.start_soon(source())
    words = await capture(dut, 2 * len(sent) + 8)
    halves = [h for value in sent for h in (value & 0xFFFF, value >> 16)]
    first = next((n for n in range(len(words)) if words[n:n + 4] == halves[:4]), None)
    assert first is not None, "the first word never appears low half first"
    assert words[first:first + len(halves)] == halves, "halves out of order"

    # Line order: bit 0 of word goes first
    bits = [(w >> n) & 1 for w in words[first:first + 2] for n in range(16)]
    assert bits == [(sent[0] >> n) & 1 for n in range(32)]

    await write(dut, MODE, ALT1010)
    words = await capture(dut, 6)
    assert words[-1] == 0x5555 and [(words[-1] >> n) & 1 for n in range(4)] == [1, 0, 1, 0]


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

FIELDS = [
    # address, mask, reset value, port and its bits
    (MODE, 0x07, 0x00, None),
    (TAPS, 0x3F, 0x00, lambda dut: int(dut.pre.value) << 4 | int(dut.post.value)),
    (SWING, 0x07, 0x04, lambda dut: int(dut.swing.value)),
    (DCC, 0xFF, RESET_CODE, None),
    (BIAS_TIMEOUT, 0xFF, 20, None),
    (CM_TIMEOUT, 0xFF, 20, None),
    (SETTLE, 0x0F, 0x02, None),
]


@cocotb.test()
async def registers(dut):
    await start(dut)
    problems = []
    for address, mask, reset, port in FIELDS:
        value = await read(dut, address)
        if value != reset:
            problems.append(f"address {address} resets to {value:#x}, not {reset:#x}")

    # Walking ones, then all ones and zero, each read back
    for address, mask, reset, port in FIELDS:
        patterns = [1 << bit for bit in range(8)] + [0xFF, 0x00, 0xA5, 0x5A]
        for pattern in patterns:
            await write(dut, address, pattern)
            value = await read(dut, address)
            if value != pattern & mask:
                problems.append(f"address {address} wrote {pattern:#x}, read {value:#x}")
            if port is not None and port(dut) != pattern & mask:
                problems.append(f"address {address} output {port(dut):#x} after {pattern:#x}")
        await write(dut, address, reset)

    # Override drives the code output
    for forced in (13, 0, CODE_MAX):
        await write(dut, DCC, 0x80 | forced)
        await ClockCycles(dut.clk187, 2)
        if int(dut.code.value) != forced or await read(dut, CODE) != forced:
            problems.append(f"override to {forced} left the code at {int(dut.code.value)}")
    await write(dut, DCC, RESET_CODE)

    # Read-only and unused addresses ignore writes
    for address in (FLIP0, FLIP1, CODE, 0xB, 0xF):
        before = await read(dut, address)
        await write(dut, address, 0xFF)
        after = await read(dut, address)
        if before != after or (address >= 0xB and after != 0):
            problems.append(f"address {address} read {before:#x} then {after:#x} after a write")

    # Status follows its sources, which the bias time-out may change meanwhile
    await write(dut, STATUS, 0xFF)
    status = await read(dut, STATUS)
    regs = dut.regs
    expected = (int(regs.running.value) << 4 | int(regs.cal_done.value) << 3
                | int(regs.bias_timeout.value) << 2 | int(regs.cm_timeout.value) << 1
                | int(regs.range_flag.value))
    if status != expected:
        problems.append(f"status reads {status:#x}, its sources give {expected:#x}")
    assert not problems, "; ".join(problems)
