#!/usr/bin/env python3
# ============================================================================
# pulse.py  Per-unit pad pulse responses of the driver
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402

CELLS = ["tx_clkdist", "tx_div2", "tx_latch", "tx_tapgen", "tx_predrv", "tx_drvcore", "tx_bias", "tx_dcd"]

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

UI            = 1 / 3.0e9
CLOCK_PERIOD  = 2 * UI
CLOCK_EDGE    = 50e-12      # s, 0 to 100 % of the bench clock
CLOCK_START   = 0.2e-9      # s, first rising edge of ck_p
DATA_EDGE     = 30e-12      # s, source ramp into the stand-in registers
BIT_PERIOD    = 0           # first clock period in which e and o carry ones
TOTAL_UNITS   = 52

# e and o change on the falling clock edges, half a period from their
# capture on the rising edge. The e bit captured at rising edge
# BIT_PERIOD + 1 leaves main's multiplexer after falling edge
# BIT_PERIOD + 2, which is the time origin of the responses. e high for two
# periods and o for one give every stream three ones, so that the rising
# edge settles before the falling edge arrives and both can be kept.
DATA_START    = CLOCK_START + CLOCK_EDGE / 2 + (BIT_PERIOD + 0.5) * CLOCK_PERIOD
PULSE_START   = CLOCK_START + CLOCK_EDGE / 2 + (BIT_PERIOD + 2.5) * CLOCK_PERIOD
ONES          = 3

RECORD_LEAD   = 0.6e-9      # s, kept ahead of the main pulse
TAIL          = 1.4e-9      # s, kept after the falling edge of main, which post trails
RECORD_LENGTH = ONES * UI + TAIL
SETTLED_FROM  = 0.3e-9      # s, first clock edges through the tap generator

# Tap generator registers and multiplexer latches start from e = o = 0.
# Half of them hold while the clock is low at the operating point, where
# they would otherwise start at 1 and take four clock edges to flush.
TAPGEN_IC = {node: 0 for node in ["emid", "eq", "eb", "omid", "oq", "ob", "ocmid", "ocq", "oc"]}
TAPGEN_IC |= {node: 1 for node in ["emidn", "eqn", "ebn", "omidn", "oqn", "obn", "ocmidn", "ocqn", "ocn"]}
TAPGEN_IC |= {f"x{mux}.{latch}": level for mux, level in
              [("pre", 1), ("preb", 0), ("main", 1), ("mainb", 0), ("post", 1), ("postb", 0)]
              for latch in ("held0", "mid1", "held1")}

# PRBS runs at the pads: the edge model is fitted on the first 96 bits of
# PRBS9 after the zeros of the operating point, which hold every 4-bit class
# four times or more and determine each of its 40 terms a phase, so the
# lane's PRBS7 stays out of the fit. Its largest step is 20 ps, because
# three quarters of the pulse runs' time points sit at their 7.5 ps limit.
# main passes vdd/2 0.1 ns (tt) to 0.22 ns (ss_cold) after its bit leaves
# the multiplexer, so bits are read from it at 0.95 UI, ahead of the next bit.
FIT_BITS      = 96
PRBS_TAIL     = 1           # UI recorded after the last bit
PRBS_STEP     = 20e-12      # s
STREAM_READ   = 0.95        # UI

MAX_STEP      = 7.5e-12     # s, the step control still resolves every edge
SAMPLE_STEP   = UI / 128    # s, grid of the returned responses

# Runs: pre code, post code. Each carries the same ones on all three
# streams, main from PULSE_START, pre one UI earlier and post one UI later.
RUNS = {
    "main": (0, 0),
    "post": (0, 15),
    "pre":  (3, 0),
}
STREAMS = ["main", "post", "pre"]

# Flatness before the pulse and the decay of its tail, as parts of the peak
SETTLED_FRACTION = 0.01
TAIL_FRACTION    = 0.01
TAIL_WINDOW      = 0.2e-9  # s, end of the record held to TAIL_FRACTION
LEAST_PEAK       = 5e-3    # V
CM_SETTLED       = 5e-3    # V, common-mode drift before the pulse


class PulseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def register_source(name, vdd, start, length):
    """PWL into a stand-in register inverter, high at the register output from start for length."""
    edges = [start - DATA_EDGE / 2, start + DATA_EDGE / 2,
             start + length - DATA_EDGE / 2, start + length + DATA_EDGE / 2]
    points = " ".join(f"{time:.5e} {level}" for time, level in zip(edges, [vdd, 0, 0, vdd]))
    return f"v{name} src_{name} 0 pwl(0 {vdd} {points})"


def inverter(output, source, wn, wp):
    return [f"xm{output}n {output} {source} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 "
            f"ad={0.29 * wn:.3g} as={0.29 * wn:.3g} pd={2 * wn + 0.58:.3g} ps={2 * wn + 0.58:.3g}",
            f"xm{output}p {output} {source} vbench vbench sky130_fd_pr__pfet_01v8 w={wp} l=0.15 "
            f"ad={0.29 * wp:.3g} as={0.29 * wp:.3g} pd={2 * wp + 0.58:.3g} ps={2 * wp + 0.58:.3g}"]


def code_bits(code, width):
    return [(code >> index) & 1 for index in range(width)]


def run_parameters(name):
    return preset_parameters(*RUNS[name])


def preset_parameters(pre, post):
    values = {f"post{index}": bit for index, bit in enumerate(code_bits(post, 4))}
    values |= {f"pre{index}": bit for index, bit in enumerate(code_bits(pre, 2))}
    return values


def record_stop():
    return PULSE_START + RECORD_LENGTH


def common_lines(header, netlist, vdd, swing_code, title, preset=RUNS["main"]):
    """Title, includes, supplies, bias, tap codes and the loaded pads of every deck."""
    if swing_code not in range(8):
        raise PulseError(f"pulse: swing code {swing_code} lies outside 0 to 7")
    swing = code_bits(swing_code, 3)
    lines = [title,
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'circuits/tx_output.sp'}",
             "",
             ".param " + " ".join(f"{key}={value}" for key, value in preset_parameters(*preset).items()),
             "",
             "* supplies and bias, swing code from the caller",
             f"vdd    vdd    0 {vdd}",
             f"vbench vbench 0 {vdd}",
             f"von    on     0 {vdd}",
             "iref   vbench iref 100u",
             "* tx_dcc stand-in on the 20 uA ibias sink",
             "xmdcc  ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xbias  iref " + " ".join("on" if bit else "0" for bit in swing)
             + " on vbp ibias vcmref vdd 0 tx_bias",
             "",
             "* tap codes, idle and detector controls"]
    lines += [f"vpost{index} post{index} 0 {{{vdd}*post{index}}}" for index in range(4)]
    lines += [f"vpre{index}  pre{index}  0 {{{vdd}*pre{index}}}" for index in range(2)]
    lines += ["vidle  idle     0 0",
              "vsel0  dcd_sel0 0 0",
              "vsel1  dcd_sel1 0 0",
              "vswap  swap     0 0",
              "vstrb  strobe   0 0",
              "",
              "xout main mainb pre preb post postb post0 post1 post2 post3 pre0 pre1",
              "+    idle vbp vcmref vcm txp txn vdd 0 tx_output",
              "xdcd main mainb vcm vcmref dcd_sel0 dcd_sel1 swap strobe dcd_out vdd 0 tx_dcd",
              "cdcd dcd_out 0 10f",
              "",
              "* pads into a matched load, 50 ohm a side to a floating centre",
              "cpadp  txp 0 200f",
              "cpadn  txn 0 200f",
              "rloadp txp centre 50",
              "rloadn txn centre 50",
              ""]
    return lines


def deck(header, netlist, folder, vdd, swing_code):
    lines = common_lines(header, netlist, vdd, swing_code, "* dipdrive pad pulse responses from the tap generator")
    lines += clock_lines(vdd)
    lines += ["* stand-in registers, ones on e for two periods and on o for one,",
              "* through 2/4 um inverters as in the output stage of tx_mux2",
              register_source("e", vdd, DATA_START, 2 * CLOCK_PERIOD),
              register_source("o", vdd, DATA_START, CLOCK_PERIOD)]
    lines += tapgen_lines(vdd)
    lines += [".options klu",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8"]
    for index, name in enumerate(RUNS):
        if index:
            lines += [f"alterparam {key}={value}" for key, value in run_parameters(name).items()]
            lines.append("reset")
        lines += [f"tran 1p {record_stop():.5e} 0 {MAX_STEP:.3g}",
                  f"wrdata {folder / f'pulse_{name}.dat'} v(txp) v(txn) " + " ".join(f"v({s})" for s in STREAMS),
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_lines(vdd):
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return ["* complementary 1.5 GHz bench clock, 50 % duty, 50 ohm sources",
            f"vckp ckp_src 0 pulse(0 {vdd} {CLOCK_START:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {high:.5e} {CLOCK_PERIOD:.5e})",
            f"vckn ckn_src 0 pulse({vdd} 0 {CLOCK_START:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {high:.5e} {CLOCK_PERIOD:.5e})",
            "rckp ckp_src c15_p 50",
            "rckn ckn_src c15_n 50",
            "xclkdist c15_p c15_n clk1500 clk1500b vdd 0 tx_clkdist",
            "xdiv750  clk1500 clk750 clk750b vdd 0 tx_div2",
            "* stage 3 muxes and the next divider",
            "cclk750  clk750  0 60f",
            "cclk750b clk750b 0 60f",
            ""]


def tapgen_lines(vdd):
    """Stand-in register inverters, the tap generator and its initial state."""
    lines = inverter("e", "src_e", 2, 4)
    lines += inverter("o", "src_o", 2, 4)
    lines += ["xtapgen e o clk1500 clk1500b pre preb main mainb post postb vdd 0 tx_tapgen",
              "",
              ".ic v(xdiv750.state)=0"]
    states = [f"v(xtapgen.{node})={level * vdd:.3g}" for node, level in TAPGEN_IC.items()]
    lines += [".ic " + " ".join(states[k:k + 6]) for k in range(0, len(states), 6)]
    return lines


def stream_source(name, vdd, levels):
    """PWL into a stand-in register inverter, one level a clock period from DATA_START."""
    points = [(0.0, vdd)]
    previous = 0
    for index, level in enumerate(levels):
        if level != previous:
            time = DATA_START + index * CLOCK_PERIOD
            points += [(time - DATA_EDGE / 2, vdd * (1 - previous)), (time + DATA_EDGE / 2, vdd * (1 - level))]
            previous = level
    return f"v{name} src_{name} 0 pwl(" + " ".join(f"{time:.5e} {level:.4g}" for time, level in points) + ")"


def prbs_stop(count):
    return PULSE_START + (count + PRBS_TAIL) * UI


def prbs_deck(header, netlist, folder, vdd, swing_code, preset, bits, name="prbs"):
    """The pads under a bit sequence through the tap generator at one preset."""
    title = f"* dipdrive pads under {len(bits)} PRBS bits at pre {preset[0]} post {preset[1]}"
    lines = common_lines(header, netlist, vdd, swing_code, title, preset)
    lines += clock_lines(vdd)
    lines += ["* stand-in registers, even bits on e and odd bits on o",
              stream_source("e", vdd, bits[0::2]),
              stream_source("o", vdd, bits[1::2])]
    lines += tapgen_lines(vdd)
    lines += [".options klu",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              f"tran 1p {prbs_stop(len(bits)):.5e} 0 {PRBS_STEP:.3g}",
              f"wrdata {folder / f'{name}.dat'} v(txp) v(txn) " + " ".join(f"v({s})" for s in STREAMS),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def impedance_deck(header, netlist, folder, vdd, swing_code):
    """Driver impedance in the data state, streams held by static inverters.

    The tap generator stays out, because its holding latches have no
    defined state in an operating point.
    """
    lines = common_lines(header, netlist, vdd, swing_code, "* dipdrive differential driver impedance")
    lines.append("* streams held low by 8/16 um inverters, static in the ac run")
    for stream in STREAMS:
        lines += inverter(stream, "vbench", 8, 16)
        lines += inverter(f"{stream}b", "0", 8, 16)
    lines += ["* differential test current",
              "iac txn txp dc 0 ac 1",
              "",
              ".options klu",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              "ac dec 20 10meg 10g",
              "let zr = real(v(txp) - v(txn))",
              "let zi = imag(v(txp) - v(txn))",
              f"wrdata {folder / 'zout.dat'} zr zi",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading and checks
# ----------------------------------------------------------------------------

RUN_COLUMNS = ["time", "v(txp)", "v(txn)"] + [f"v({stream})" for stream in STREAMS]


def read_columns(path, names):
    if not path.is_file():
        raise PulseError(f"pulse: ngspice wrote no {path.name}")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if header != names:
        raise PulseError(f"pulse: {path.name} has columns {header}, expected {names}")
    try:
        data = numpy.loadtxt(rows[1:], ndmin=2)
    except ValueError as error:
        raise PulseError(f"pulse: {path.name} does not parse: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != len(names) or not numpy.all(numpy.isfinite(data)):
        raise PulseError(f"pulse: {path.name} holds {data.shape} values, not a whole run")
    keep = numpy.concatenate(([True], numpy.diff(data[:, 0]) > 0))
    return data[keep].T


def crossing(time, voltage, level, rising, after=-numpy.inf):
    """First time after `after` at which voltage crosses level in one direction."""
    above = voltage >= level
    index = numpy.flatnonzero((above[1:] == rising) & (above[:-1] != rising) & (time[1:] > after))
    if index.size == 0:
        raise PulseError(f"pulse: the stream never {'rises' if rising else 'falls'} through {level:.3g} V")
    k = index[0]
    return float(time[k] + (level - voltage[k]) / (voltage[k + 1] - voltage[k]) * (time[k + 1] - time[k]))


def edges(time, voltage, vdd, low=0.1, high=0.9, after=SETTLED_FROM):
    """Rise time, fall time and fall start of the first pulse of a stream after a time.

    Edges run between parts low and high of vdd.
    """
    rise_start = crossing(time, voltage, low * vdd, True, after)
    rise_end = crossing(time, voltage, high * vdd, True, rise_start)
    fall_start = crossing(time, voltage, high * vdd, False, rise_end)
    fall_end = crossing(time, voltage, low * vdd, False, fall_start)
    return rise_end - rise_start, fall_end - fall_start, fall_start


def run_response(path, vdd):
    """Differential pad response of one run on the sample grid, from its own baseline.

    The grid runs from RECORD_LEAD before PULSE_START to RECORD_LENGTH after
    it, in seconds from PULSE_START. Returns the grid, the response, the
    baseline and, for every stream, its 10 to 90 % rise and fall and the
    time its fall starts.
    """
    time, txp, txn, *streams = read_columns(path, RUN_COLUMNS)
    if time[-1] < record_stop() * 0.999:
        raise PulseError(f"pulse: {path.name} stops at {time[-1]:.4g} s")
    differential = txp - txn

    # The pre stream moves one UI ahead of main, so the baseline ends there.
    before = (time > SETTLED_FROM) & (time < PULSE_START - UI - 0.05e-9)
    if before.sum() < 5:
        raise PulseError(f"pulse: {path.name} has no settled stretch before the pulse")
    baseline = float(numpy.mean(differential[before]))
    grid = numpy.arange(-RECORD_LEAD, RECORD_LENGTH - SAMPLE_STEP / 2, SAMPLE_STEP)
    response = numpy.interp(grid + PULSE_START, time, differential) - baseline

    peak = float(numpy.max(numpy.abs(response)))
    if not peak > LEAST_PEAK:
        raise PulseError(f"pulse: {path.name} has no pulse, peak {peak * 1e3:.3g} mV")
    drift = numpy.max(numpy.abs(differential[before] - baseline))
    if drift > SETTLED_FRACTION * peak:
        raise PulseError(f"pulse: {path.name} moves {drift * 1e3:.3g} mV before the pulse")
    common = (txp + txn)[before] / 2
    if numpy.ptp(common) > CM_SETTLED:
        raise PulseError(f"pulse: {path.name} common mode moves {numpy.ptp(common) * 1e3:.3g} mV before the pulse")
    tail = numpy.max(numpy.abs(response[grid > RECORD_LENGTH - TAIL_WINDOW]))
    if tail > TAIL_FRACTION * peak:
        raise PulseError(f"pulse: {path.name} tail is still {tail / peak:.3g} of the peak")
    stream_edges = {name: edges(time, stream, vdd) for name, stream in zip(STREAMS, streams)}
    return grid, response, baseline, stream_edges


def delayed(response, samples):
    """response(t - samples * step), zeros shifted in at either end."""
    shifted = numpy.zeros_like(response)
    if samples >= 0:
        shifted[samples:] = response[:response.size - samples]
    else:
        shifted[:samples] = response[-samples:]
    return shifted


def solve_units(responses, per_ui, runs=RUNS, total=TOTAL_UNITS):
    """Per-unit responses of main, post and pre from the three runs.

    Every run carries the same bits on all streams, post one UI after main and
    pre one UI before it, so
        main run  R_A(t) = 52 u_main(t)
        post run  R_B(t) = (52 - q) u_main(t) + q u_post(t - T)
        pre run   R_C(t) = (52 - p) u_main(t) + p u_pre(t + T)
    and each tap is solved on its own stream's time. A tap keeps whatever
    sign it was measured with.
    """
    codes = {name: runs[name] for name in ("main", "post", "pre")}
    if codes["main"] != (0, 0) or codes["post"][0] != 0 or codes["pre"][1] != 0 \
            or codes["post"][1] <= 0 or codes["pre"][0] <= 0:
        raise PulseError(f"pulse: runs {codes} do not separate the taps")
    main = numpy.asarray(responses["main"], dtype=float) / total
    post_units = codes["post"][1]
    pre_units = codes["pre"][0]
    post = delayed(numpy.asarray(responses["post"], dtype=float) - (total - post_units) * main, -per_ui) / post_units
    pre = delayed(numpy.asarray(responses["pre"], dtype=float) - (total - pre_units) * main, per_ui) / pre_units
    return main, post, pre


def split_edges(response, per_ui, ones, settled):
    """Symmetric pulse and edge term of one tap from its response to `ones` ones.

    Sample `settled` lies after the rising edge has settled and before the
    falling edge reaches the pads, within the last two of the ones. Up to there the response is the rising
    step s_r, after it the falling step s_f follows `ones` UI later, and
    both steps are taken as settled outside the record. With
    e(t) = (s_r(t) + s_f(t)) / 2, which is zero for equal edges,
        pulse(t) = s_r(t) - s_r(t - T) + e(t - T) - e(t)
    is the mean of an isolated one and an isolated zero, and every
    transition of the stream adds e. Returns pulse and e.
    """
    response = numpy.asarray(response, dtype=float)
    length = ones * per_ui
    if not length < settled < response.size - per_ui:
        raise PulseError(f"pulse: split sample {settled} leaves no rising step or no falling step")
    level = response[settled]
    rising = numpy.where(numpy.arange(response.size) < settled, response, level)
    falling = numpy.concatenate((response[length:], numpy.zeros(length))) - level
    falling[:settled - length] = 0.0
    edge = (rising + falling) / 2
    pulse = rising - delayed(rising, per_ui) + delayed(edge, per_ui) - edge
    return pulse, edge


def prbs_response(path, vdd, bits):
    """Pad differential of the PRBS run on the sample grid, in seconds from PULSE_START.

    The bits are read back from the main stream, so that a tap generator
    that drops or repeats a bit stops the fit.
    """
    time, txp, txn, main, _, _ = read_columns(path, RUN_COLUMNS)
    if time[-1] < prbs_stop(len(bits)) * 0.999:
        raise PulseError(f"pulse: {path.name} stops at {time[-1]:.4g} s")
    reads = PULSE_START + (numpy.arange(len(bits)) + STREAM_READ) * UI
    sent = (numpy.interp(reads, time, main) > vdd / 2).astype(int)
    wrong = numpy.flatnonzero(sent != numpy.asarray(bits))
    if wrong.size:
        raise PulseError(f"pulse: main carries {wrong.size} bits of {len(bits)} wrong, first at bit {wrong[0]}")
    grid = numpy.arange(-RECORD_LEAD, prbs_stop(len(bits)) - PULSE_START - SAMPLE_STEP / 2, SAMPLE_STEP)
    return grid, numpy.interp(grid + PULSE_START, time, txp - txn)


def source_impedance(path):
    """Differential driver impedance with the load taken off, fitted as R parallel C."""
    frequency, real, imaginary = read_columns(path, ["frequency", "zr", "zi"])
    total = real + 1j * imaginary
    driver = 1 / (1 / total - 1 / 100.0)
    admittance = 1 / driver
    omega = 2 * numpy.pi * frequency

    # termination from the flat low end, capacitance by least squares to 3 GHz
    low = frequency <= 100e6
    band = frequency <= 3e9
    if not (low.any() and band.sum() > 4):
        raise PulseError(f"pulse: {path.name} misses the band from 10 MHz to 3 GHz")
    conductance = float(numpy.mean(admittance.real[low]))
    capacitance = float(numpy.sum(admittance.imag[band] * omega[band]) / numpy.sum(omega[band] ** 2))
    if not (conductance > 0 and capacitance > 0):
        raise PulseError(f"pulse: output admittance {conductance:.3g} S, {capacitance:.3g} F is not R parallel C")

    # half circuit: each pad to the centre
    return {"r_term": 0.5 / conductance, "c_pad": 2 * capacitance,
            "z_frequency": frequency.tolist(), "z_real": driver.real.tolist(), "z_imag": driver.imag.tolist()}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def read_runs(folder, vdd):
    """Per-unit pulses, edge terms, baselines and stream edges from the run files in folder."""
    folder = Path(folder)
    responses, baselines, stream_edges = {}, {}, {}
    for name in RUNS:
        grid, responses[name], baselines[name], stream_edges[name] = run_response(folder / f"pulse_{name}.dat", vdd)
    per_ui = int(round(UI / SAMPLE_STEP))
    taps = dict(zip(STREAMS, solve_units(responses, per_ui)))

    # Each tap splits where main starts to fall, on its own time. The solved
    # post and pre responses keep a small mismatch where main's edges reach
    # the pads, one UI early in post's time and one UI late in pre's, and it
    # must not set their settled level. So post splits one UI earlier.
    fall_start = stream_edges["main"]["main"][2] - PULSE_START
    split = {"main": fall_start, "post": fall_start - UI, "pre": fall_start}
    result = {"time": grid.tolist(), "codes": {name: list(RUNS[name]) for name in RUNS}, "baseline": baselines,
              "split": split,
              "rise": {stream: stream_edges["main"][stream][0] for stream in STREAMS},
              "fall": {stream: stream_edges["main"][stream][1] for stream in STREAMS}}
    for stream, response in taps.items():
        pulse, edge = split_edges(response, per_ui, ONES, int(numpy.searchsorted(grid, split[stream])))
        result[stream] = pulse.tolist()
        result[f"{stream}_edge"] = edge.tolist()
    result |= source_impedance(folder / "zout.dat")
    return result


def run(header, netlist, folder, vdd, swing_code=4):
    """Per-unit pad pulse responses of the main, post and pre taps.

    Returns time (s, from the clock edge that selects the first one onto
    main), main, post and pre (symmetric pulses, V per unit, each on its own
    stream's time, signs as measured), their edge terms main_edge, post_edge
    and pre_edge, r_term and c_pad of the half circuit, the driver impedance
    table, the streams' 10 to 90 % edges and cpu_seconds.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ["zout.dat"] + [f"pulse_{name}.dat" for name in RUNS]:
        (folder / name).unlink(missing_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    cpu = 0.0
    for name, text in (("zout", impedance_deck(header, netlist, folder, vdd, swing_code)),
                       ("pulse", deck(header, netlist, folder, vdd, swing_code))):
        try:
            cpu += spicerun.run(folder, f"{name}.sp", text)[1]
        except spicerun.SpiceError as error:
            raise PulseError(f"pulse: {error}") from None

    result = read_runs(folder, vdd)
    result["vdd"] = vdd
    result["swing_code"] = swing_code
    result["cpu_seconds"] = cpu
    return result


def run_prbs(header, netlist, folder, vdd, swing_code, preset, bits, name="prbs"):
    """Pad differential under a bit sequence at one preset (pre, post).

    The deck and its output are named after name, so that runs at two
    presets can share a folder. Returns time (s, from the clock edge that
    puts bit 0 onto main, on the pulse grid), pads (V), the bits and
    cpu_seconds.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    text = prbs_deck(header, netlist, folder, vdd, swing_code, preset, list(bits), name)
    try:
        cpu = spicerun.run(folder, f"{name}.sp", text, outputs=(f"{name}.dat",))[1]
    except spicerun.SpiceError as error:
        raise PulseError(f"pulse: {error}") from None

    time, pads = prbs_response(folder / f"{name}.dat", vdd, bits)
    return {"time": time, "pads": pads, "bits": numpy.asarray(bits), "preset": tuple(preset),
            "cpu_seconds": cpu}


def own_header(folder, process, vdd, temperature):
    return spicerun.own_header(folder, process, vdd, temperature)


def own_netlist(folder):
    return spicerun.own_netlist(folder, CELLS)


def main():
    parser = argparse.ArgumentParser(description="per-unit pad pulse responses")
    parser.add_argument("--folder", default=str(ROOT / "build/pulse"))
    parser.add_argument("--header", default="")
    parser.add_argument("--netlist", default="")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--swing", type=int, default=4)
    parser.add_argument("--output", default="", help="JSON file of the responses")
    parser.add_argument("--preset", default="", help="pre,post of a PRBS run at the pads after the pulse runs")
    arguments = parser.parse_args()

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = arguments.header or own_header(folder, arguments.process, arguments.vdd, arguments.temp)
    netlist = arguments.netlist or own_netlist(folder)
    try:
        result = run(header, netlist, folder, arguments.vdd, arguments.swing)
    except PulseError as error:
        raise SystemExit(str(error))

    output = Path(arguments.output or folder / "pulses.json")
    output.write_text(json.dumps(result))
    for name in STREAMS:
        response = numpy.array(result[name])
        print(f"{name:5s} peak {response[numpy.argmax(numpy.abs(response))] * 1e3:8.3f} mV/unit"
              f"  area {numpy.sum(response) * SAMPLE_STEP / UI * 1e3:8.3f} mV UI/unit"
              f"  stream rise {result['rise'][name] * 1e12:5.1f} ps  fall {result['fall'][name] * 1e12:5.1f} ps")
    print(f"r_term {result['r_term']:.2f} ohm  c_pad {result['c_pad'] * 1e15:.1f} fF"
          f"  cpu {result['cpu_seconds']:.1f} s")
    if arguments.preset:
        print_prbs(header, netlist, folder, arguments.vdd, arguments.swing, arguments.preset, result)


def print_prbs(header, netlist, folder, vdd, swing_code, preset, pulses):
    """PRBS run at a preset: crossings after a single bit and after a run, and the fit."""
    sys.path.insert(0, str(ROOT / "model"))
    from dipdrive import edges, prbs

    preset = tuple(int(code) for code in preset.split(","))
    try:
        run_result = run_prbs(header, netlist, folder, vdd, swing_code, preset, prbs.prbs9(FIT_BITS))
    except PulseError as error:
        raise SystemExit(str(error))
    trained = edges.train(pulses, run_result)
    delay = edges.crossing_delay(trained["model"].time, trained["model"].pulse)
    times, _ = edges.edge_times(run_result["time"], run_result["pads"], run_result["bits"], delay)
    print(f"pads cross {numpy.mean(times[edges.SINGLE]) * 1e12:.1f} ps after a single bit and "
          f"{numpy.mean(times[edges.RUN]) * 1e12:.1f} ps after a run, from the clock edge")
    print(f"run_length_delay {trained['run_length_delay'] * 1e12:.2f} ps  model "
          f"{trained['model_run_length_delay'] * 1e12:.2f} ps  fit residual {trained['model'].fit_rms * 1e3:.2f} mV rms"
          f"  cpu {run_result['cpu_seconds']:.1f} s")


if __name__ == "__main__":
    main()
