#!/usr/bin/env python3
# ============================================================================
# dccplant.py  duty-cycle plant from transistor block runs
# ============================================================================

import argparse
import json
import math
import os
import re
import statistics
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402

CELLS = ["tx_clkbuf", "tx_dcc", "tx_clkdist", "tx_div2", "tx_latch", "tx_mux2",
         "tx_tapgen", "tx_predrv", "tx_drvcore", "tx_bias", "tx_dcd"]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CLOCK_PERIOD = 2 / 3.0e9
CLOCK_DUTY   = 0.45
CLOCK_EDGE   = 50e-12
CLOCK_START  = 0.2e-9
IREF         = 100e-6
SWING_CODE   = 4
CODE_BITS    = 7
CODE_EDGE    = 100e-12

# Reset code first, as at power-up. The corrector balances below reset, from
# about code 53 at tt down to about 15 at ss_cold, where the n cell restores
# late, so the coarse sweep runs up to 88 and then down to 0 with no jump over
# 48 codes.
COARSE_CODES = [64, 88, 40, 16, 0]
FINE_REACH   = 1
FINE_PASSES  = 3

# The first periods out of the operating point are lost, so the first window
# opens at 4 ns or later. After a coarse jump the phase cell whose node restores latest (the
# n cell with a 45 % clock) carries part of one period into the next, and at
# ss_hot the skew still moved by 2.1 ps four periods after a jump of 48 codes,
# so the coarse sweep waits eight. A step of one code is still half a step
# off one period after the change, so the fine sweep waits two.
STARTUP        = 4.0e-9
COARSE_SETTLE  = 8 * CLOCK_PERIOD
FINE_SETTLE    = 2 * CLOCK_PERIOD
MEASURED       = 2
SETTLED_PS     = 2.0
SWEEP_STEP     = 10e-12

# The corrector's code register passes the code while clk187 is low and
# holds it while clk187 is high, so every change is made in a low phase,
# where it reaches the phases within REGISTER_DELAY (0.29 ns at ss_cold),
# and the dwells are whole clk187 periods. clk187 first rises 1.3 ns (ff_cold)
# to 2.5 ns (ss_cold) into the run, so its low phase covers 5.1 to 6.6 ns at
# every corner, and the changes fall 5.7 ns into a period. The sweep checks
# each change against the clk187 it ran with.
LOGIC_PERIOD   = 8 * CLOCK_PERIOD
CODE_PHASE     = 5.7e-9 - LOGIC_PERIOD
REGISTER_DELAY = 0.4e-9

# tx_tapgen's last inverter (3 x 6 um PMOS, 3 x 3 um NMOS) is near 120 ohm.
TAP_SOURCE     = 120.0
STROBE_PERIOD  = 16 / 3.0e9
STROBE_EDGE    = 80e-12
STROBE_SOURCE  = 500.0
STROBE_FIRST   = 1e-9
STROBES        = 2
DECISION_STEP  = 50e-12
PRESET_MV      = 1.0

TAU_STEP_MV    = 20.0
TAU_STOP       = 3e-6
TAU_VDD        = 1.71
TAU_TEMPS      = (-40, 105)

CM_SETTLE_US   = 2.0

# The detector offset comes from the dcc bench's own deck at the plant's
# corner. The seeds are those of sign-off's 16 mismatch samples of that
# bench, so at tt the plant and the detector_offset row share their samples.
OFFSET_DECK    = ROOT / "benches/dcc.sp"
OFFSET_SEEDS   = tuple(range(1, 17))


class PlantError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Measurement helpers
# ----------------------------------------------------------------------------

def _waveform(t, v, name):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 3:
        raise PlantError(f"{name}: time and value must be 1-D arrays of one length, at least 3 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise PlantError(f"{name}: NaN or infinity in the waveform")
    if np.any(np.diff(t) <= 0):
        raise PlantError(f"{name}: time must rise strictly")
    return t, v


def crossings(t, v, level):
    """Rising and falling crossing times of level, linearly interpolated."""
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    times = t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])
    rising = above[index + 1]
    return times[rising], times[~rising]


def period_widths(t, v, level, start, stop, period):
    """Even and odd UI widths of each whole period in [start, stop].

    The even UI starts at a rising crossing of v and ends at the next falling
    one; the odd UI runs from there to the next rising crossing.
    """
    t, v = _waveform(t, v, "main")
    if not (t[0] <= start < stop <= t[-1]):
        raise PlantError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (t >= start) & (t <= stop)
    rising, falling = crossings(t[inside], v[inside], level)
    if rising.size < 2:
        raise PlantError(f"fewer than two rising crossings of {level:.3g} V between {start:.4g} and {stop:.4g} s")

    even, odd = [], []
    for first, last in zip(rising[:-1], rising[1:]):
        between = falling[(falling > first) & (falling < last)]
        if between.size != 1:
            raise PlantError(f"{between.size} falling crossings in the period from {first:.5g} s")
        if abs((last - first) / period - 1) > 0.1:
            raise PlantError(f"period of {(last - first) * 1e12:.1f} ps from {first:.5g} s, expected "
                             f"{period * 1e12:.1f} ps")
        even.append(between[0] - first)
        odd.append(last - between[0])
    return np.array(even), np.array(odd), rising[0], rising[-1]


def skew_and_vdiff(t, main, mainb, vdd, start, stop, period):
    """Even minus odd UI width at main (ps) and mean(main) - mean(mainb) (mV).

    Both are taken over the whole periods between the first and last rising
    crossings of main in the window.
    """
    t, main = _waveform(t, main, "main")
    _, mainb = _waveform(t, mainb, "mainb")
    even, odd, first, last = period_widths(t, main, vdd / 2, start, stop, period)

    times = np.concatenate(([first], t[(t > first) & (t < last)], [last]))
    difference = np.interp(times, t, main) - np.interp(times, t, mainb)
    average = np.trapezoid(difference, times) / (last - first)
    return float((even - odd).mean() * 1e12), float(average * 1e3)


def edge_times(t, v, low, high, start, stop):
    """Mean 20 to 80 % rise and fall times in the window."""
    t, v = _waveform(t, v, "edge")
    inside = (t >= start) & (t <= stop)
    swing = high - low
    if swing <= 0:
        raise PlantError("the waveform has no swing")
    rise20, fall20 = crossings(t[inside], v[inside], low + 0.2 * swing)
    rise80, fall80 = crossings(t[inside], v[inside], low + 0.8 * swing)
    rises = [later - early for early in rise20 for later in rise80[rise80 > early][:1]]
    falls = [later - early for early in fall80 for later in fall20[fall20 > early][:1]]
    if not rises or not falls:
        raise PlantError("no whole rising or falling edge in the window")
    return float(np.mean(rises)), float(np.mean(falls))


def _table(codes, values, name):
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or values.shape != codes.shape or codes.size < 2:
        raise PlantError(f"{name}: codes and values must be 1-D of one length, at least two")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise PlantError(f"{name}: NaN or infinity in the table")
    if np.any(np.diff(codes) <= 0):
        raise PlantError(f"{name}: codes must be ascending")
    return codes, values


def balance_code(codes, skew):
    """Code where the skew crosses zero, interpolated between the two codes around it."""
    codes, skew = _table(codes, skew, "balance")
    exact = np.flatnonzero(skew == 0)
    if exact.size:
        return float(codes[exact[0]])
    change = np.flatnonzero(np.sign(skew[1:]) != np.sign(skew[:-1]))
    if change.size == 0:
        raise PlantError("the skew keeps one sign over the codes, so there is no balance")
    if change.size > 1:
        raise PlantError(f"the skew changes sign {change.size} times over the codes")
    k = change[0]
    return float(codes[k] - skew[k] * (codes[k + 1] - codes[k]) / (skew[k + 1] - skew[k]))


def largest_step(codes, skew):
    """Largest skew change between adjacent codes (ps), from neighbours one code apart."""
    codes, skew = _table(codes, skew, "step")
    adjacent = np.diff(codes) == 1
    if not adjacent.any():
        raise PlantError("no two measured codes are adjacent")
    return float(np.abs(np.diff(skew))[adjacent].max())


def decision_threshold(codes, vdiff, decisions):
    """Threshold (mV) and polarity of one detector order, as the plant fits them."""
    codes, vdiff = _table(codes, vdiff, "decisions")
    decisions = np.asarray(decisions)
    if decisions.shape != codes.shape or not np.all((decisions == 0) | (decisions == 1)):
        raise PlantError("decisions must be 0 or 1, one per code")
    change = np.flatnonzero(decisions[1:] != decisions[:-1])
    if change.size == 0:
        return None, 0
    if change.size > 1:
        raise PlantError(f"the decision flips {change.size} times over the codes")
    k = change[0]
    if vdiff[k + 1] == vdiff[k]:
        raise PlantError(f"equal vdiff at codes {codes[k]:g} and {codes[k + 1]:g}")
    polarity = 1 if (decisions[k + 1] == 1) == (vdiff[k + 1] > vdiff[k]) else -1
    return float((vdiff[k] + vdiff[k + 1]) / 2), polarity


def figures(plant):
    """Range, balance and step figures of a plant dict. A range whose end code is missing is None."""
    codes = plant["codes"]
    skew = dict(zip(codes, plant["skew_ps"]))
    vdiff = plant["vdiff_mv"]
    near = [k for k in range(len(codes) - 1) if codes[k + 1] - codes[k] == 1]
    if not near:
        raise PlantError("no two measured codes are adjacent")
    slope = np.mean([vdiff[k + 1] - vdiff[k] for k in near])
    result = {"dcc_range_low_ps": skew[64] - skew[0] if 0 in skew and 64 in skew else None,
              "dcc_range_high_ps": skew[127] - skew[64] if 127 in skew and 64 in skew else None,
              "dcc_balance_code": balance_code(codes, plant["skew_ps"]),
              "dcc_null_code": balance_code(codes, vdiff),
              "dcc_step_max_ps": largest_step(codes, plant["skew_ps"]),
              "dcc_vdiff_slope_mv_per_code": float(slope)}
    for order in ("0", "1"):
        table = plant["decisions"][order]
        measured = [vdiff[codes.index(code)] for code in table["codes"]]
        threshold, polarity = decision_threshold(table["codes"], measured, table["dcd_out"])
        result[f"dcd_threshold_swap{order}_mv"] = threshold
        result[f"dcd_polarity_swap{order}"] = polarity
    return result


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def kit_buffer(folder):
    """The kit's buf_2 cell, which stands in for the register outputs."""
    try:
        return spicerun.kit_cells(["sky130_fd_sc_hd__buf_2"], folder)
    except spicerun.SpiceError as error:
        raise PlantError(str(error)) from None


def schedule(count, settle):
    """Code change times and measurement windows of one sweep run.

    The first window ends at the first change; every later one opens settle
    after the register has passed its code.
    """
    window = (MEASURED + 1.25) * CLOCK_PERIOD
    dwell = LOGIC_PERIOD * math.ceil((REGISTER_DELAY + settle + window) / LOGIC_PERIOD - 1e-6)
    first = CODE_PHASE + LOGIC_PERIOD * math.ceil((STARTUP + window - CODE_PHASE) / LOGIC_PERIOD - 1e-6)
    changes = [first + k * dwell for k in range(count - 1)]
    opens = [change + REGISTER_DELAY + settle for change in changes]
    windows = [(first - window, first)] + [(start, start + window) for start in opens]
    return changes, windows


def check_changes(t, clk187, vdd, changes):
    """Every code change must lie in a low phase of clk187, where the register passes it."""
    for change in changes:
        during = (t >= change - CODE_EDGE / 2) & (t <= change + CODE_EDGE / 2 + REGISTER_DELAY)
        if not during.any() or clk187[during].max() > vdd / 2:
            raise PlantError(f"the code change at {change * 1e9:.3f} ns meets clk187 high, where the corrector's "
                             f"register holds the code")


def code_source(bit, codes, changes, vdd):
    """PWL of one code bit, codes[k] from changes[k - 1] on."""
    levels = [(code >> bit) & 1 for code in codes]
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points.append((changes[k - 1] - CODE_EDGE / 2, levels[k - 1] * vdd))
            points.append((changes[k - 1] + CODE_EDGE / 2, levels[k] * vdd))
    return "pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


SWEEP_VECTORS = ["v(main)", "v(mainb)", "v(vcm)", "v(vcmref)", "v(xdcd.vhigh)", "v(xdcd.vlow)", "v(clk187)"]


def sweep_deck(header, netlist, folder, vdd, codes, changes, stop, output):
    high = CLOCK_DUTY * CLOCK_PERIOD - CLOCK_EDGE
    lines = ["* dipdrive DCC code sweep, 1010 on main with the driver idle",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'circuits/tx_output.sp'}",
             f".include {kit_buffer(folder)}",
             "",
             "vdd  vdd  0 {0}".format(vdd),
             "vddl vddl 0 {0}".format(vdd),
             "",
             "* bench clock, 45 % duty, 50 ohm sources",
             f"vckp ckp_src 0 pulse(0 {vdd} {CLOCK_START:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {high:.6e} {CLOCK_PERIOD:.6e})",
             f"vckn ckn_src 0 pulse({vdd} 0 {CLOCK_START:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {high:.6e} {CLOCK_PERIOD:.6e})",
             "rckp ckp_src ck_p 50",
             "rckn ckn_src ck_n 50",
             "",
             "* reference current",
             f"iiref 0 iref {IREF:.4g}",
             "",
             "* DCC code, one value a dwell"]
    lines += [f"vcode{bit} code{bit} 0 {code_source(bit, codes, changes, vdd)}" for bit in range(CODE_BITS)]

    # e high and o low make main follow clk1500: high in the even UI
    lines += ["",
              "* even and odd data from stand-in register buffers",
              f"ve e_reg 0 {vdd}",
              "vo o_reg 0 0",
              "xbe e_reg 0 0 vddl vddl e sky130_fd_sc_hd__buf_2",
              "xbo o_reg 0 0 vddl vddl o sky130_fd_sc_hd__buf_2",
              ""]

    controls = {f"swing{bit}": (SWING_CODE >> bit) & 1 for bit in range(3)}
    controls |= {f"post{bit}": 0 for bit in range(4)} | {f"pre{bit}": 0 for bit in range(2)}
    controls |= {"bias_en": 1, "idle": 1, "dcd_sel0": 0, "dcd_sel1": 0, "swap": 0, "strobe": 0}
    lines.append("* static register bits, driver idle, taps at reset")
    lines += [f"v{name} {name} 0 {level * vdd:.4g}" for name, level in controls.items()]

    lines += ["",
              "* clock path and dividers",
              "xbias    iref swing0 swing1 swing2 bias_en vbp ibias vcmref vdd 0 tx_bias",
              "xclkbuf  ck_p ck_n ckb_p ckb_n vdd 0 tx_clkbuf",
              "xdcc     ckb_p ckb_n code0 code1 code2 code3 code4 code5 code6 clk187 ibias c15_p c15_n vdd 0 tx_dcc",
              "xclkdist c15_p c15_n clk1500 clk1500b vdd 0 tx_clkdist",
              "xdiv750  clk1500 clk750 clk750b vdd 0 tx_div2",
              "xdiv375  clk750 clk375 clk375b vdd 0 tx_div2",
              "xdiv187  clk375 clk187 clk187b vdd 0 tx_div2",
              "cclk187  clk187 0 20f",
              "",
              "* tap generator and its real loads",
              "xtapgen  e o clk1500 clk1500b pre preb main mainb post postb vdd 0 tx_tapgen",
              "xout     main mainb pre preb post postb post0 post1 post2 post3 pre0 pre1",
              "+        idle vbp vcmref vcm txp txn vdd 0 tx_output",
              "xdcd     main mainb vcm vcmref dcd_sel0 dcd_sel1 swap strobe dcd_out vdd 0 tx_dcd",
              "cdcd     dcd_out 0 10f",
              "",
              "* pads and far-end terminations",
              "cpadp txp 0 200f",
              "cpadn txn 0 200f",
              "rfarp txp far 50",
              "rfarn txn far 50",
              "",
              ".ic v(xdiv750.state)=0 v(xdiv375.state)=0 v(xdiv187.state)=0",
              ".options klu",
              f".tran {SWEEP_STEP:.3g} {stop:.6e} 0 {SWEEP_STEP:.3g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              f"save {' '.join(SWEEP_VECTORS)}",
              "run",
              f"wrdata {output} {' '.join(SWEEP_VECTORS)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def ngspice(folder, name, text):
    """Runs one deck in batch mode; returns the CPU seconds it took."""
    try:
        return spicerun.run(folder, name, text)[1]
    except spicerun.SpiceError as error:
        raise PlantError(str(error)) from None


def read_data(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise PlantError(f"{path} was not written")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if header != ["time"] + names:
        raise PlantError(f"{path} has columns {header}, expected time and {names}")
    data = np.loadtxt(rows[1:], ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names) + 1:
        raise PlantError(f"{path} holds {data.shape} values")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlantError(f"the time column of {path} runs backwards")
    return data.T


# ----------------------------------------------------------------------------
# Code sweep
# ----------------------------------------------------------------------------

def measure_code(t, main, mainb, vdd, start, stop):
    """Skew, averages and edges of main and mainb at one code."""
    skew, vdiff = skew_and_vdiff(t, main, mainb, vdd, start, stop, CLOCK_PERIOD)
    even, odd, first, last = period_widths(t, main, vdd / 2, start, stop, CLOCK_PERIOD)
    drift = float(np.ptp(even - odd) * 1e12)
    if drift > SETTLED_PS:
        raise PlantError(f"skew moves by {drift:.2f} ps within the window from {start:.4g} s, not settled")
    high_b, low_b, first_b, last_b = period_widths(t, mainb, vdd / 2, first, stop, CLOCK_PERIOD)
    differential, _, _, _ = period_widths(t, main - mainb, 0.0, start, stop, CLOCK_PERIOD)

    inside = (t >= first) & (t <= last)
    return {"skew_ps": skew,
            "vdiff_mv": vdiff,
            "skew_differential_ps": float((2 * differential.mean() - CLOCK_PERIOD) * 1e12),
            "drift_ps": drift,
            "main_mean_v": float(np.trapezoid(main[inside], t[inside]) / (t[inside][-1] - t[inside][0])),
            "mainb_mean_v": float(np.trapezoid(mainb[inside], t[inside]) / (t[inside][-1] - t[inside][0])),
            "main_high_s": float(even.mean()),
            "mainb_high_s": float(high_b.mean()),
            "mainb_phase_s": float((first_b - first) % CLOCK_PERIOD),
            "main_edges_s": edge_times(t, main, 0.0, vdd, start, stop),
            "mainb_edges_s": edge_times(t, mainb, 0.0, vdd, start, stop)}


def sweep(header, netlist, folder, vdd, codes, settle, name):
    """One transient through the codes; one measurement record a code."""
    changes, windows = schedule(len(codes), settle)
    output = folder / f"{name}.dat"
    output.unlink(missing_ok=True)
    text = sweep_deck(header, netlist, folder, vdd, codes, changes, windows[-1][1] + 50e-12, output)
    cpu = ngspice(folder, f"{name}.sp", text)
    t, main, mainb, vcm, vcmref, vhigh, vlow, clk187 = read_data(output, SWEEP_VECTORS)
    if t[-1] < windows[-1][1]:
        raise PlantError(f"{name} stopped at {t[-1]:.4g} s")
    check_changes(t, clk187, vdd, changes)
    records, failures = {}, []
    for code, (start, stop) in zip(codes, windows):
        try:
            records[code] = measure_code(t, main, mainb, vdd, start, stop)
        except PlantError as error:
            failures.append(f"code {code}: {error}")
    if failures:
        raise PlantError(f"{name} sweep: " + "; ".join(failures))
    levels = {"vcm_v": float(vcm[0]), "vcmref_v": float(vcmref[0]),
              "vcm_end_v": float(vcm[-1]), "vhigh_v": float(vhigh[0]), "vlow_v": float(vlow[0])}
    return records, levels, cpu


def fine_codes(codes, vdiff):
    """Codes around the detector's null (vdiff = 0), FINE_REACH either way, inside 0..127."""
    null = balance_code(codes, vdiff)
    centre = int(round(null))
    low = max(0, min(centre - FINE_REACH, 127 - 2 * FINE_REACH))
    return list(range(low, low + 2 * FINE_REACH + 1)), null


# ----------------------------------------------------------------------------
# Detector decisions
# ----------------------------------------------------------------------------

def trapezoid(first_rise, high, rise, fall, vdd, stop):
    """PWL of a 1010 wave: crossings at vdd/2 as measured, linear 0 to vdd ramps of the 20 to 80 % times."""
    full_rise, full_fall = rise / 0.6, fall / 0.6
    if full_rise / 2 + full_fall / 2 >= min(high, CLOCK_PERIOD - high):
        raise PlantError("edges overlap in the 1010 wave")
    start = first_rise - CLOCK_PERIOD * math.ceil(first_rise / CLOCK_PERIOD + 1)
    times, values = [], []
    while start < stop + CLOCK_PERIOD:
        times += [start - full_rise / 2, start + full_rise / 2, start + high - full_fall / 2,
                  start + high + full_fall / 2]
        values += [0.0, vdd, vdd, 0.0]
        start += CLOCK_PERIOD
    times, values = np.array(times), np.array(values)
    keep = (times > 0) & (times < stop + CLOCK_PERIOD)
    points = [(0.0, float(np.interp(0.0, times, values)))] + list(zip(times[keep], values[keep]))
    return "pwl(" + " ".join(f"{time:.6e} {level:.5g}" for time, level in points) + ")"


def decision_deck(header, netlist, vdd, records, levels, output):
    stop = STROBE_FIRST + (STROBES - 0.5) * STROBE_PERIOD
    lines = ["* dipdrive detector decisions at the fine codes, both input orders",
             f".include {header}",
             f".include {netlist}",
             "",
             f"vdd vdd 0 {vdd}",
             "vsel0 dcd_sel0 0 0",
             "vsel1 dcd_sel1 0 0",
             "vswap0 swap0 0 0",
             f"vswap1 swap1 0 {vdd}",
             f"vcmref cmref_src 0 {levels['vcmref_v']:.6g}",
             f"vcm cm_src 0 {levels['vcm_v']:.6g}",
             f"vstrobe strobe_src 0 pulse(0 {vdd} {STROBE_FIRST:.4e} {STROBE_EDGE} {STROBE_EDGE} "
             f"{STROBE_PERIOD / 2 - STROBE_EDGE:.6e} {STROBE_PERIOD:.6e})",
             ""]
    presets, saves = [], []
    for code, record in records.items():
        lines.append(f"* code {code}")
        main_rise = 0.3e-9
        mainb_rise = main_rise + record["mainb_phase_s"]
        lines.append(f"vmain{code} main{code}_src 0 " + trapezoid(main_rise, record["main_high_s"],
                     *record["main_edges_s"], vdd, stop))
        lines.append(f"vmainb{code} mainb{code}_src 0 " + trapezoid(mainb_rise, record["mainb_high_s"],
                     *record["mainb_edges_s"], vdd, stop))
        for swap in (0, 1):
            tag = f"{code}_{swap}"
            lines += [f"rmain{tag} main{code}_src main{tag} {TAP_SOURCE:g}",
                      f"rmainb{tag} mainb{code}_src mainb{tag} {TAP_SOURCE:g}",
                      f"rcmref{tag} cmref_src vcmref{tag} 10k",
                      f"rcm{tag} cm_src vcm{tag} 25",
                      f"rstrobe{tag} strobe_src strobe{tag} {STROBE_SOURCE:g}",
                      f"xd{tag} main{tag} mainb{tag} vcm{tag} vcmref{tag} dcd_sel0 dcd_sel1 swap{swap} strobe{tag} "
                      f"out{tag} vdd 0 tx_dcd",
                      f"cout{tag} out{tag} 0 10f"]
            main_mean, mainb_mean = record["main_mean_v"], record["mainb_mean_v"]
            positive, negative = (main_mean, mainb_mean) if swap == 0 else (mainb_mean, main_mean)
            presets += [f"v(xd{tag}.mainmid)={main_mean:.6f}", f"v(xd{tag}.avgm)={main_mean:.6f}",
                        f"v(xd{tag}.mainbmid)={mainb_mean:.6f}", f"v(xd{tag}.avgmb)={mainb_mean:.6f}",
                        f"v(xd{tag}.inp)={positive:.6f}", f"v(xd{tag}.inn)={negative:.6f}"]
            saves += [f"v(out{tag})", f"v(xd{tag}.avgm)", f"v(xd{tag}.avgmb)"]
        lines.append("")

    lines += [".ic " + " ".join(presets[k:k + 6]) for k in range(0, len(presets), 6)]
    lines += [".options klu",
              f".tran {DECISION_STEP:.3g} {stop:.6e} 0 {DECISION_STEP:.3g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              "save " + " ".join(saves),
              "run",
              f"wrdata {output} " + " ".join(saves),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", saves


def decisions(header, netlist, folder, vdd, records, levels):
    """dcd_out after the last strobe, at each fine code in both input orders.

    One deck a code, because the edges of other codes would set the time
    step of every instance in a shared deck.
    """
    table = {"0": {"codes": [], "dcd_out": []}, "1": {"codes": [], "dcd_out": []}}
    cpu = 0.0
    for code, record in records.items():
        output = folder / f"decision_{code}.dat"
        output.unlink(missing_ok=True)
        text, saves = decision_deck(header, netlist, vdd, {code: record}, levels, output)
        cpu += ngspice(folder, f"decision_{code}.sp", text)
        columns = dict(zip(saves, read_data(output, saves)[1:]))
        for swap in (0, 1):
            tag = f"{code}_{swap}"
            for node, preset in (("avgm", record["main_mean_v"]), ("avgmb", record["mainb_mean_v"])):
                start = columns[f"v(xd{tag}.{node})"][0]
                if abs(start - preset) * 1e3 > PRESET_MV:
                    raise PlantError(f"code {code}, swap {swap}: {node} starts at {start:.4f} V, "
                                     f"not at its preset {preset:.4f} V")
            out = columns[f"v(out{tag})"][-1]
            if 0.1 * vdd < out < 0.9 * vdd:
                raise PlantError(f"code {code}, swap {swap}: dcd_out ends at {out:.3f} V, no logic level")
            table[str(swap)]["codes"].append(int(code))
            table[str(swap)]["dcd_out"].append(int(out > vdd / 2))
    return table, cpu


# ----------------------------------------------------------------------------
# Filter time constant
# ----------------------------------------------------------------------------

def slow_header(folder, temperature):
    """ss devices with high resistor and capacitor corners, built from the kit at run time."""
    kit = spicerun.kit_file("libs.tech/combined")
    parts = ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
             "continuous/parameters_cap_high.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/ss.spice",
             "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
             "rescap/res_high__cap_high__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part in parts:
        if not (kit / part).is_file():
            raise PlantError(f"the kit has no {part}")
        lines.append(f".include {kit / part}")
    lines += [".option reltol=1e-3", f".temp {temperature}", f".param vdd={TAU_VDD}"]
    path = folder / f"slow_{temperature}.header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def tau_deck(header, netlist, vdd, vcmref, output):
    step = TAU_STEP_MV * 1e-3 / 2
    middle = vdd / 2
    return "\n".join([
        "* dipdrive detector filter step response",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vmain main_src 0 pwl(0 {middle:.6g} 10n {middle:.6g} 10.1n {middle + step:.6g})",
        f"vmainb mainb_src 0 pwl(0 {middle:.6g} 10n {middle:.6g} 10.1n {middle - step:.6g})",
        f"rmain main_src main {TAP_SOURCE:g}",
        f"rmainb mainb_src mainb {TAP_SOURCE:g}",
        f"vcmref vcmref 0 {vcmref:.6g}",
        f"vcm vcm 0 {vcmref:.6g}",
        "vsel0 dcd_sel0 0 0",
        "vsel1 dcd_sel1 0 0",
        "vswap swap 0 0",
        "vstrobe strobe 0 0",
        "xd main mainb vcm vcmref dcd_sel0 dcd_sel1 swap strobe out vdd 0 tx_dcd",
        "cout out 0 10f",
        f".tran 0.5n {TAU_STOP:.4g} 0 5n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save v(xd.inp) v(xd.inn)",
        "run",
        f"wrdata {output} v(xd.inp) v(xd.inn)",
        ".endc",
        ".end"]) + "\n"


def time_constants(t, v, step_time, final):
    """Mean delay (area above the normalised step response) and the tail time constant, both in s."""
    t, v = _waveform(t, v, "filter")
    after = t >= step_time
    base = np.interp(step_time, t, v)
    error = 1 - (v[after] - base) / (final - base)
    if abs(error[-1]) > 5e-3:
        raise PlantError(f"the filter is still {error[-1] * 100:.2f} % from its final value at the end")
    if error[0] < 0.9:
        raise PlantError("the filter output moved before the step")
    mean_delay = float(np.trapezoid(error, t[after]))

    # tail from 37 % to 5 % of the step, where the response falls monotonically
    times = t[after]
    end = int(np.argmax(error < 0.02))
    if end == 0 or np.any(np.diff(error[:end]) > 0):
        raise PlantError("the filter step response does not settle monotonically")
    t37, t5 = np.interp([math.log(1 / 0.37), math.log(1 / 0.05)], -np.log(error[:end]), times[:end])
    return mean_delay, float((t5 - t37) / math.log(0.37 / 0.05))


def tau(header, netlist, folder, vdd, vcmref):
    """Largest filter mean delay of the slow corner at both temperature ends, and the corner's own (ns)."""
    runs = [(str(temperature), slow_header(folder, temperature), TAU_VDD) for temperature in TAU_TEMPS]
    runs.append(("corner", header, vdd))
    results, cpu = {}, 0.0
    for name, deck_header, supply in runs:
        output = folder / f"tau_{name}.dat"
        output.unlink(missing_ok=True)
        cpu += ngspice(folder, f"tau_{name}.sp", tau_deck(deck_header, netlist, supply, vcmref, output))
        t, inp, inn = read_data(output, ["v(xd.inp)", "v(xd.inn)"])
        mean_delay, tail = time_constants(t, inp - inn, 10.05e-9, TAU_STEP_MV * 1e-3)
        results[name] = {"mean_delay_ns": mean_delay * 1e9, "tail_ns": tail * 1e9}
    slowest = max(results[str(temperature)]["mean_delay_ns"] for temperature in TAU_TEMPS)
    return slowest, results, cpu


# ----------------------------------------------------------------------------
# Detector offset
# ----------------------------------------------------------------------------

def sample_header(header, folder, seed):
    """The corner's header with mismatch switched on and drawn from seed."""
    try:
        text = spicerun.mismatch_header(header.read_text(), seed)
    except spicerun.SpiceError as error:
        raise PlantError(f"{header}: {error}") from None
    path = folder / f"offset_{seed}.header.spice"
    path.write_text(text)
    return path


def offset_deck(header, netlist):
    """dcc.sp as it stands, with the header and the netlist after its title line."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), OFFSET_DECK.read_text())
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def printed_offset(log, name):
    """The one offset_mv that dcc.sp prints, in mV."""
    printed = re.findall(r"(?m)^offset_mv = (\S+)[ \t]*$", log)
    if not printed:
        raise PlantError(f"{name} printed no offset_mv, so dcd_out did not flip within its search; see the log")
    if len(printed) > 1:
        raise PlantError(f"{name} printed offset_mv {len(printed)} times")
    try:
        value = float(printed[0])
    except ValueError:
        raise PlantError(f"{name} printed offset_mv = {printed[0]}") from None
    if not math.isfinite(value):
        raise PlantError(f"{name} printed offset_mv = {printed[0]}")
    return value


def offset_statistics(seeds, samples):
    """Mean, sigma and the bounds mean - 3 sigma and mean + 3 sigma of the samples (mV).

    sigma is the sample standard deviation (n - 1), as sign-off's 3sigma
    statistic takes it.
    """
    if len(samples) < 2 or len(seeds) != len(samples):
        raise PlantError(f"{len(samples)} offset samples of {len(seeds)} seeds")
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    return {"seeds": list(seeds),
            "samples": list(samples),
            "mean": round(mean, 3),
            "sigma": round(sigma, 3),
            "low": round(mean - 3 * sigma, 3),
            "high": round(mean + 3 * sigma, 3)}


def offsets(headers, netlist, folder):
    """offset_mv of dcc.sp at every seed, one ngspice process after another."""
    samples, cpu = [], 0.0
    for seed, header in headers.items():
        name = f"offset_{seed}.sp"
        try:
            log, seconds = spicerun.run(folder, name, offset_deck(header, netlist))
        except spicerun.SpiceError as error:
            raise PlantError(f"detector offset, seed {seed}: {error}") from None
        samples.append(printed_offset(log, f"{folder / name} (seed {seed})"))
        cpu += seconds
    return offset_statistics(list(headers), samples), cpu


def offset_figures(plant):
    """The detector offset's bounds, mean, sigma and samples of a plant dict."""
    offset = plant["detector_offset_mv"]
    figures = {"dcc_offset_low_mv": offset["low"],
               "dcc_offset_high_mv": offset["high"],
               "dcc_offset_mean_mv": offset["mean"],
               "dcc_offset_sigma_mv": offset["sigma"]}
    figures |= {f"dcc_offset_seed{seed}_mv": sample for seed, sample in zip(offset["seeds"], offset["samples"])}
    return figures


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

def run(header, netlist, folder, vdd, corner, coarse_codes=COARSE_CODES):
    """The plant dict of one corner, from transistor runs; details go to folder/dccplant_detail.json."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise PlantError(f"{path} is missing")

    # A header that can't draw mismatch fails here, before the long sweeps.
    headers = {seed: sample_header(header, folder, seed) for seed in OFFSET_SEEDS}

    coarse, levels, cpu_coarse = sweep(header, netlist, folder, vdd, coarse_codes, COARSE_SETTLE, "coarse")
    codes = sorted(coarse)
    # The coarse codes bracket the null, but the plant bends between them, so
    # the fine codes are centred again on every code measured until none is
    # new. Only then do the decisions around the null show both outcomes.
    records, cpu_fine = dict(coarse), 0.0
    for attempt in range(FINE_PASSES + 1):
        codes = sorted(records)
        fine, _ = fine_codes(codes, [records[code]["vdiff_mv"] for code in codes])
        extra = [code for code in fine if code not in records]
        if not extra:
            break
        if attempt == FINE_PASSES:
            raise PlantError(f"the fine codes still moved after {FINE_PASSES} passes")
        measured, _, cpu = sweep(header, netlist, folder, vdd, extra, FINE_SETTLE, f"fine{attempt + 1}")
        records |= measured
        cpu_fine += cpu
    table, cpu_decisions = decisions(header, netlist, folder, vdd, {code: records[code] for code in fine}, levels)
    tau_ns, taus, cpu_tau = tau(header, netlist, folder, vdd, levels["vcmref_v"])
    offset, cpu_offset = offsets(headers, netlist, folder)

    codes = sorted(records)
    null = balance_code(codes, [records[code]["vdiff_mv"] for code in codes])
    plant = {"corner": corner,
             "vdd": vdd,
             "codes": codes,
             "skew_ps": [round(records[code]["skew_differential_ps"], 3) for code in codes],
             "vdiff_mv": [round(records[code]["vdiff_mv"], 3) for code in codes],
             "tau_ns": round(tau_ns, 2),
             "decisions": table,
             "detector_offset_mv": offset,
             "cm": {"vcmref_v": round(levels["vcmref_v"], 5),
                    "vcm_v": round(levels["vcm_v"], 5),
                    "window_mv": [round((levels["vlow_v"] - levels["vcmref_v"]) * 1e3, 2),
                                  round((levels["vhigh_v"] - levels["vcmref_v"]) * 1e3, 2)],
                    "settle_us": CM_SETTLE_US}}

    detail = {"corner": corner,
              "detector_null_code": null,
              "records": {str(code): records[code] for code in codes},
              "levels": levels,
              "skew_at_null_ps": float(np.interp(null, codes, [records[code]["skew_ps"] for code in codes])),
              "skew_differential_at_null_ps": float(np.interp(null, codes, [records[code]["skew_differential_ps"]
                                                                            for code in codes])),
              "tau": taus,
              "cpu_s": {"coarse": cpu_coarse, "fine": cpu_fine, "decisions": cpu_decisions, "tau": cpu_tau,
                        "offset": cpu_offset}}
    (folder / "dccplant_detail.json").write_text(json.dumps(detail, indent=1) + "\n")
    return plant


def write(plant, path):
    Path(path).write_text(json.dumps(plant, indent=1) + "\n")


def own_netlist(folder):
    return spicerun.own_netlist(folder, CELLS)


def main():
    parser = argparse.ArgumentParser(description="duty-cycle plant from transistor block runs")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", default="", help="default: $SIGNOFF_HEADER")
    parser.add_argument("--netlist", default="", help="default: $SIGNOFF_NETLIST, else circuits/ concatenated")
    parser.add_argument("--vdd", type=float, default=0.0, help="default: $SIGNOFF_VDD")
    parser.add_argument("--folder", default="")
    parser.add_argument("--output", default="", help="plant JSON, default folder/plant_CORNER.json")
    parser.add_argument("--coarse", default=",".join(map(str, COARSE_CODES)),
                        help="coarse codes in sweep order; leaving out 0 or 127 leaves its range unmeasured")
    arguments = parser.parse_args()

    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build/plant" / arguments.corner)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = arguments.header or os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise SystemExit("dccplant: no header (give --header or set SIGNOFF_HEADER)")
    netlist = arguments.netlist or os.environ.get("SIGNOFF_NETLIST") or own_netlist(folder)
    vdd = arguments.vdd or float(os.environ.get("SIGNOFF_VDD", "0"))
    if vdd <= 0:
        raise SystemExit("dccplant: no supply (give --vdd or set SIGNOFF_VDD)")

    try:
        coarse = [int(code) for code in arguments.coarse.split(",")]
    except ValueError:
        raise SystemExit(f"dccplant: --coarse {arguments.coarse} is not a list of codes")
    if len(set(coarse)) < 3 or any(not 0 <= code <= 127 for code in coarse):
        raise SystemExit("dccplant: --coarse needs at least three distinct codes in 0..127")

    try:
        plant = run(header, netlist, folder, vdd, arguments.corner, coarse)
        values = figures(plant)
    except PlantError as error:
        raise SystemExit(f"dccplant: {error}")
    write(plant, arguments.output or folder / f"plant_{arguments.corner}.json")

    detail = json.loads((folder / "dccplant_detail.json").read_text())
    values["skew_at_null_ps"] = detail["skew_at_null_ps"]
    values["skew_differential_at_null_ps"] = detail["skew_differential_at_null_ps"]
    values["tau_corner_ns"] = detail["tau"]["corner"]["mean_delay_ns"]
    values |= offset_figures(plant)
    values["cpu_s"] = sum(detail["cpu_s"].values())
    values["cpu_offset_s"] = detail["cpu_s"]["offset"]
    missing = [name for name, value in values.items() if value is None]
    for name, value in values.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    if missing:
        raise SystemExit(f"dccplant: not measured: {', '.join(missing)}")


if __name__ == "__main__":
    main()
