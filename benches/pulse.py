#!/usr/bin/env python3
# ============================================================================
# pulse.py  Per-unit pad pulse responses of the driver
# ============================================================================

import argparse
import json
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["tx_predrv", "tx_drvcore", "tx_bias"]

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

UI            = 1 / 3.0e9
PULSE_START   = 1.0e-9      # s, centre of the source ramp into the buffers
SOURCE_RAMP   = 30e-12      # s, buffers turn it into about 55 ps at the taps
RECORD_LEAD   = 0.5e-9      # s, kept ahead of the pulse
RECORD_LENGTH = 2.5e-9      # s, after the pulse start
MAX_STEP      = 5e-12       # s
SAMPLE_STEP   = UI / 128    # s, grid of the returned responses

# Runs: pre code, post code, stream that carries the pulse, units on it
RUNS = {
    "main": (0, 0,  "main", 52),
    "post": (0, 15, "post", 15),
    "pre":  (3, 0,  "pre",  3),
}

# Flatness before the pulse and the decay of its tail, as parts of the peak.
# A unit moves the pads about 15 mV, so a third of that is no pulse.
SETTLED_FRACTION = 0.01
TAIL_FRACTION    = 0.01
LEAST_PEAK       = 5e-3    # V per unit
CM_SETTLED       = 5e-3    # V, common-mode drift before the pulse


class PulseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def stream_source(name, vdd):
    """Complementary sources of one stream, a one-UI pulse scaled by a{name}.

    Each PWL carries the complement of its net, because a kit inverter
    follows it.
    """
    edges = [PULSE_START - SOURCE_RAMP / 2, PULSE_START + SOURCE_RAMP / 2,
             PULSE_START + UI - SOURCE_RAMP / 2, PULSE_START + UI + SOURCE_RAMP / 2]
    low = [f"{vdd}", f"{{{vdd}*(1-a{name})}}", f"{{{vdd}*(1-a{name})}}", f"{vdd}"]
    high = ["0", f"{{{vdd}*a{name}}}", f"{{{vdd}*a{name}}}", "0"]

    def pwl(levels):
        points = " ".join(f"{time:.5e} {level}" for time, level in zip(edges, levels))
        return f"pwl(0 {levels[0]} {points})"

    return [f"v{name}  src_{name}  0 {pwl(low)}",
            f"v{name}b src_{name}b 0 {pwl(high)}"]


BUFFERS = {
    # nfet and pfet widths (um), 50 to 60 ps from 10 to 90 % at the taps
    "main": (16, 32),
    "post": (4, 8),
    "pre":  (1, 2),
}


def buffer(net, source, widths):
    wn, wp = widths
    return [f"xm{net}n {net} {source} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 "
            f"ad={0.29 * wn:.3g} as={0.29 * wn:.3g} pd={2 * wn + 0.58:.3g} ps={2 * wn + 0.58:.3g}",
            f"xm{net}p {net} {source} vbench vbench sky130_fd_pr__pfet_01v8 w={wp} l=0.15 "
            f"ad={0.29 * wp:.3g} as={0.29 * wp:.3g} pd={2 * wp + 0.58:.3g} ps={2 * wp + 0.58:.3g}"]


def code_bits(code, width):
    return [(code >> index) & 1 for index in range(width)]


def run_parameters(name):
    pre, post, stream, _ = RUNS[name]
    values = {f"a{other}": int(other == stream) for other in BUFFERS}
    values |= {f"post{index}": bit for index, bit in enumerate(code_bits(post, 4))}
    values |= {f"pre{index}": bit for index, bit in enumerate(code_bits(pre, 2))}
    return values


def deck(header, netlist, folder, vdd, swing_code):
    if swing_code not in range(8):
        raise PulseError(f"pulse: swing code {swing_code} lies outside 0 to 7")
    swing = code_bits(swing_code, 3)
    first = run_parameters("main")
    stop = PULSE_START + RECORD_LENGTH
    lines = ["* dipdrive per-unit pulse responses at the pads",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'circuits/tx_output.sp'}",
             "",
             ".param " + " ".join(f"{key}={value}" for key, value in first.items()),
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
             "* tap codes and idle"]
    lines += [f"vpost{index} post{index} 0 {{{vdd}*post{index}}}" for index in range(4)]
    lines += [f"vpre{index}  pre{index}  0 {{{vdd}*pre{index}}}" for index in range(2)]
    lines += ["vidle  idle   0 0", ""]

    lines.append("* streams through kit inverters, as from the tap generator's last muxes")
    for stream, widths in BUFFERS.items():
        lines += stream_source(stream, vdd)
        lines += buffer(stream, f"src_{stream}", widths)
        lines += buffer(f"{stream}b", f"src_{stream}b", widths)
    lines.append("")

    lines += ["xout main mainb pre preb post postb post0 post1 post2 post3 pre0 pre1",
              "+    idle vbp vcmref vcm txp txn vdd 0 tx_output",
              "",
              "* pads into a matched load, 50 ohm a side to a floating centre",
              "cpadp txp 0 200f",
              "cpadn txn 0 200f",
              "rloadp txp centre 50",
              "rloadn txn centre 50",
              "* differential test current for the output impedance, zero in transient",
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
              f"wrdata {folder / 'zout.dat'} zr zi"]
    for index, name in enumerate(RUNS):
        if index:
            lines += [f"alterparam {key}={value}" for key, value in run_parameters(name).items()]
            lines.append("reset")
        lines += [f"tran 1p {stop:.5e} 0 {MAX_STEP:.3g}",
                  f"wrdata {folder / f'pulse_{name}.dat'} v(txp) v(txn) v({RUNS[name][2]})",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading and checks
# ----------------------------------------------------------------------------

def read_columns(path, names):
    if not path.is_file():
        raise PulseError(f"pulse: ngspice wrote no {path.name}")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if header != names:
        raise PulseError(f"pulse: {path.name} has columns {header}, expected {names}")
    data = numpy.loadtxt(rows[1:], ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names) or not numpy.all(numpy.isfinite(data)):
        raise PulseError(f"pulse: {path.name} holds {data.shape} values, not a whole run")
    keep = numpy.concatenate(([True], numpy.diff(data[:, 0]) > 0))
    return data[keep].T


def rise_time(time, voltage, vdd):
    """10 to 90 % rise of the first edge of a stream."""
    crossings = []
    for level in (0.1 * vdd, 0.9 * vdd):
        above = numpy.flatnonzero(voltage >= level)
        if above.size == 0 or above[0] == 0:
            raise PulseError(f"pulse: the stream never rises through {level:.3g} V")
        index = above[0]
        crossings.append(numpy.interp(level, voltage[index - 1:index + 1], time[index - 1:index + 1]))
    return crossings[1] - crossings[0]


def unit_response(path, stream, units, vdd):
    time, txp, txn, tap = read_columns(path, ["time", "v(txp)", "v(txn)", f"v({stream})"])
    if time[-1] < PULSE_START + RECORD_LENGTH * 0.999:
        raise PulseError(f"pulse: {path.name} stops at {time[-1]:.4g} s")
    differential = txp - txn

    # The transient starts from the operating point, where the CM loop has
    # settled, and the baseline just before the buffers switch must be flat.
    before = (time > 0.2e-9) & (time < PULSE_START - 0.1e-9)
    baseline = float(numpy.mean(differential[before]))
    grid = numpy.arange(-RECORD_LEAD, RECORD_LENGTH, SAMPLE_STEP)
    response = (numpy.interp(grid + PULSE_START, time, differential) - baseline) / units

    peak = float(numpy.max(numpy.abs(response)))
    if not peak > LEAST_PEAK:
        raise PulseError(f"pulse: {path.name} has no pulse, peak {peak * 1e3:.3g} mV a unit")
    drift = numpy.max(numpy.abs(differential[before] - baseline)) / units
    if drift > SETTLED_FRACTION * peak:
        raise PulseError(f"pulse: {path.name} moves {drift * units * 1e3:.3g} mV before the pulse")
    common = (txp + txn)[before] / 2
    if numpy.ptp(common) > CM_SETTLED:
        raise PulseError(f"pulse: {path.name} common mode moves {numpy.ptp(common) * 1e3:.3g} mV before the pulse")
    tail = numpy.max(numpy.abs(response[grid > RECORD_LENGTH - 0.5e-9]))
    if tail > TAIL_FRACTION * peak:
        raise PulseError(f"pulse: {path.name} tail is still {tail / peak:.3g} of the peak")
    return grid, response, baseline, rise_time(time, tap, vdd)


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

def run(header, netlist, folder, vdd, swing_code=4):
    """Per-unit pad pulse responses of the main, post and pre taps.

    Returns time (s, from the pulse start at the stream sources), main, post
    and pre (V per unit, signs as measured), units, r_term and c_pad of the
    half circuit, the driver impedance table and cpu_seconds.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ["zout.dat"] + [f"pulse_{name}.dat" for name in RUNS]:
        (folder / name).unlink(missing_ok=True)
    (folder / "pulse.sp").write_text(deck(Path(header).resolve(), Path(netlist).resolve(), folder, vdd, swing_code))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    trouble = re.findall(r"(?mi)^.*(?:^\s*error\b|timestep too small|simulation\(s\) aborted|singular matrix"
                         r"|no such vector|unknown parameter).*$", log)
    if done.returncode != 0 or trouble:
        raise PulseError(f"pulse: ngspice failed (exit {done.returncode}, {trouble[:2]}); see {folder / 'ngspice.log'}")

    result = {"time": None, "units": {}, "baseline": {}, "rise": {}}
    for name, (_, _, stream, units) in RUNS.items():
        grid, response, baseline, rise = unit_response(folder / f"pulse_{name}.dat", stream, units, vdd)
        result["time"] = grid.tolist()
        result[name] = response.tolist()
        result["units"][name] = units
        result["baseline"][name] = baseline
        result["rise"][name] = rise
    result |= source_impedance(folder / "zout.dat")
    result["vdd"] = vdd
    result["swing_code"] = swing_code
    result["cpu_seconds"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return result


def own_header(folder, process, vdd, temperature):
    path = Path(folder) / "header.spice"
    kit = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    path.write_text(f".lib {kit} {process}\n.temp {temperature}\n.param vdd={vdd}\n.options reltol=1e-3\n")
    return path


def own_netlist(folder):
    path = Path(folder) / "cells.spice"
    path.write_text("".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in CELLS))
    return path


def main():
    parser = argparse.ArgumentParser(description="per-unit pad pulse responses")
    parser.add_argument("--folder", default=str(ROOT / "build/pulse"))
    parser.add_argument("--header", default="")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--swing", type=int, default=4)
    parser.add_argument("--output", default="", help="JSON file of the responses")
    arguments = parser.parse_args()

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = arguments.header or own_header(folder, arguments.process, arguments.vdd, arguments.temp)
    try:
        result = run(header, own_netlist(folder), folder, arguments.vdd, arguments.swing)
    except PulseError as error:
        raise SystemExit(str(error))

    output = Path(arguments.output or folder / "pulses.json")
    output.write_text(json.dumps(result))
    for name in RUNS:
        response = numpy.array(result[name])
        print(f"{name:5s} peak {response[numpy.argmax(numpy.abs(response))] * 1e3:8.3f} mV/unit"
              f"  area {numpy.sum(response) * SAMPLE_STEP / UI * 1e3:8.3f} mV UI/unit"
              f"  tap rise {result['rise'][name] * 1e12:5.1f} ps")
    print(f"r_term {result['r_term']:.2f} ohm  c_pad {result['c_pad'] * 1e15:.1f} fF"
          f"  cpu {result['cpu_seconds']:.1f} s")


if __name__ == "__main__":
    main()
