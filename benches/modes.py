#!/usr/bin/env python3
# ============================================================================
# modes.py  Operating modes and short channel on the transistor lane
# ============================================================================

import argparse
import os
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import lane  # noqa: E402
import spicerun  # noqa: E402
from dipdrive import measure, prbs  # noqa: E402

UI = lane.UI
START_COMPARE = lane.START_COMPARE

# ----------------------------------------------------------------------------
# Logic under d_cosim
# ----------------------------------------------------------------------------

WRAPPER          = ROOT / "tb/cosim/tx_pattern_cosim.sv"
LOGIC_SOURCES    = [WRAPPER, ROOT / "rtl/tx_pattern.sv", ROOT / "rtl/tx_prbs.sv"]
MISSION_WORDS    = ROOT / "tests/cases/mission_words.hex"

# d16 reaches the tree inputs about 0.9 ns after clk187 crosses mid-rail:
# 0.1 ns in the input bridge, 0.6 ns in d_cosim, half of the 0.1 ns output
# ramp and the kit buffer, inside the 0.3 to 2.0 ns window of WORD_LAUNCH.
BRIDGE_IN_DELAY  = 0.1e-9
COSIM_DELAY      = 0.6e-9
BRIDGE_OUT_EDGE  = 0.1e-9

# The reset pulse makes a negative edge for the logic's asynchronous reset
# and ends before the first clk187 rising edge (about 1.2 ns at tt), so the
# first word is loaded on that edge, as the stand-in's first word is.
RESET_LOW        = (0.1e-9, 0.6e-9)
FIRST_EDGE       = 1.2e-9

PATTERNS         = {"mission": 0, "prbs7": 1, "prbs15": 2, "alt1010": 3}

# ----------------------------------------------------------------------------
# Long run schedule
# ----------------------------------------------------------------------------

# clk187 rises at about 1.2 + k * 5.333 ns, and a pattern request sits
# halfway between two edges. The first bit of the new pattern reaches the
# far end 21.4 ns after the request at tt. The guards allow for the
# corners' clock phase and latency: the old pattern is judged up to 19 ns
# after the request and the new one from 25 ns.
WORD             = 16 * UI
OLD_HOLDS        = 19e-9
NEW_FROM         = 25e-9


def request_after(time):
    """The first pattern request time, halfway between clk187 edges, at or after time."""
    halves = numpy.ceil((time - FIRST_EDGE) / WORD - 0.5 - 1e-9) + 0.5
    return FIRST_EDGE + halves * WORD


# Each segment compares no fewer bits than its row asks for and than the
# four separate mode decks compared at tt before they became one deck
# (PRBS7 135, idle 128, 1010 41, PRBS15 103, mission 97). A segment of n UI
# holds n - 1 whole bits or more.
LEAST_UI         = {"prbs7": 137, "idle": 129, "alt1010": 42, "prbs15": 104, "mission": 98}

# PRBS7 from reset, then idle and back. The driver goes idle at once and
# the far end follows one channel delay (11.7 ns) later, so idle starts
# 9.5 ns before the first segment ends. After the return the far end needs
# 15 ns before PRBS7 is judged again. The idle run is placed so that the
# 1010 request falls on a request time with no slack.
PRBS7_STOP       = START_COMPARE + LEAST_UI["prbs7"] * UI
IDLE_LENGTH      = 10e-9
RETURN_SETTLE    = 15e-9
IDLE_SEGMENT     = LEAST_UI["idle"] * UI
ALT1010_REQUEST  = request_after(PRBS7_STOP - 9.5e-9 + IDLE_LENGTH + RETURN_SETTLE + IDLE_SEGMENT - OLD_HOLDS)
RETURN_COMPARE   = ALT1010_REQUEST + OLD_HOLDS - IDLE_SEGMENT
IDLE_TO          = RETURN_COMPARE - RETURN_SETTLE
IDLE_FROM        = IDLE_TO - IDLE_LENGTH

# 1010 toggles every node of the tree and the driver at the highest rate,
# so it costs about 1.5 times the CPU a UI of PRBS and gets the shortest
# segment. A segment between two requests is judged on all of its span.
PRBS15_REQUEST   = request_after(ALT1010_REQUEST + NEW_FROM + LEAST_UI["alt1010"] * UI - OLD_HOLDS)
MISSION_REQUEST  = request_after(PRBS15_REQUEST + NEW_FROM + LEAST_UI["prbs15"] * UI - OLD_HOLDS)
LONG_STOP        = MISSION_REQUEST + NEW_FROM + LEAST_UI["mission"] * UI

# Window checks: the first strobe clears the comparator's power-up state
# and is not judged. Each select change has 8 ns or more ahead of its first
# judged strobe. The upper tap reads 0 and the lower tap reads 1 while vcm
# is inside the window.
SELECTS          = [(0.0, "upper"), (IDLE_FROM - 10.5e-9, "lower"),
                    (IDLE_TO + 0.5e-9, "upper"), (IDLE_TO + 17.0e-9, "lower")]
STROBES          = [(3.0e-9, None), (IDLE_FROM - 12.17e-9, 0), (IDLE_FROM - 2.5e-9, 1),
                    (IDLE_TO + 8.5e-9, 0), (IDLE_TO + 13.83e-9, 0), (IDLE_TO + 25.0e-9, 1),
                    (IDLE_TO + 30.33e-9, 1)]
STROBE_HIGH      = 2.6e-9
DECISION_READ    = 2.0e-9
CM_REFERENCE     = (IDLE_FROM - 10.5e-9, IDLE_FROM)
CM_WINDOW        = (IDLE_FROM, RETURN_COMPARE + IDLE_SEGMENT)

# idle, select and strobe pins are driven as window.sp drives its strobe
CONTROL_EDGE     = 80e-12
CONTROL_OHMS     = 500

# The short channel delivers its first bits about 11 ns before the long
# one, so its lead is shorter. 140 UI leave 139 whole bits.
SHORT_LEAD       = 12e-9
SHORT_STOP       = SHORT_LEAD + 140 * UI

RUNS = {
    "long": {"channel": "long",
             "patterns": [(0.0, "prbs7"), (ALT1010_REQUEST, "alt1010"), (PRBS15_REQUEST, "prbs15"),
                          (MISSION_REQUEST, "mission")],
             "segments": [("prbs7", START_COMPARE, PRBS7_STOP),
                          ("idle", RETURN_COMPARE, RETURN_COMPARE + IDLE_SEGMENT),
                          ("alt1010", ALT1010_REQUEST + NEW_FROM, PRBS15_REQUEST + OLD_HOLDS),
                          ("prbs15", PRBS15_REQUEST + NEW_FROM, MISSION_REQUEST + OLD_HOLDS),
                          ("mission", MISSION_REQUEST + NEW_FROM, LONG_STOP)]},
    "short": {"channel": "short",
              "patterns": [(0.0, "prbs7")],
              "segments": []},
}


def run_stop(name):
    if name == "short":
        return SHORT_STOP
    return max(stop for _, _, stop in RUNS[name]["segments"]) + 0.1e-9


# ----------------------------------------------------------------------------
# Expected bit streams
# ----------------------------------------------------------------------------

def mission_words(path=MISSION_WORDS):
    words = []
    for line in path.read_text().splitlines():
        text = line.split("//")[0].strip()
        if not text:
            continue
        if len(text) != 8:
            raise ValueError(f"{path}: {text!r} is not a 32-bit hex word")
        words.append(int(text, 16))
    if len(words) != 16:
        raise ValueError(f"{path} holds {len(words)} words, not 16")
    return words


def mission_stream(words):
    """Line order of the gearbox: bits 15:0 of each word, then bits 31:16, bit 0 first."""
    return numpy.array([(word >> bit) & 1 for word in words for bit in range(32)], dtype=numpy.uint8)


def expected_stream(pattern):
    """The bits of one pattern and whether they repeat."""
    if pattern == "prbs7":
        return prbs.prbs7(127), True
    if pattern == "prbs15":
        return prbs.prbs15(2048), False
    if pattern == "mission":
        return mission_stream(mission_words()), True
    if pattern == "alt1010":
        return numpy.array([1, 0], dtype=numpy.uint8), True
    raise ValueError(f"no pattern {pattern!r}")


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def compare_bits(received, expected, periodic):
    """Errors of the received bits at their best alignment in the expected stream.

    A periodic stream is tried at every rotation; a finite one (PRBS15 from
    its seed) at every start that leaves room for all received bits.
    Returns (offset, errors, compared).
    """
    received = measure.bit_array(received, "received")
    expected = measure.bit_array(expected, "expected")
    count = received.size
    if periodic:
        offsets = numpy.arange(expected.size)
        index = (offsets[:, None] + numpy.arange(count)[None, :]) % expected.size
    else:
        if expected.size < count:
            raise ValueError(f"{count} received bits outrun the {expected.size} expected")
        offsets = numpy.arange(expected.size - count + 1)
        index = offsets[:, None] + numpy.arange(count)[None, :]
    errors = numpy.count_nonzero(expected[index] != received[None, :], axis=1)
    best = int(numpy.argmin(errors))
    return int(offsets[best]), int(errors[best]), count


def segment_bits(time, far, start, stop):
    """Decisions at the eye centre of one segment, every whole UI from start to stop."""
    phase = measure.eye(time, far, UI, start, stop)["best_phase"]
    count = int((stop - start - phase) / UI)
    if count < 1:
        raise ValueError(f"segment {start:.4g} to {stop:.4g} s holds no whole UI")
    return measure.sample_bits(time, far, UI, phase, start, count)


def rising_edges(time, voltage, level):
    """Interpolated times at which voltage rises through level."""
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise ValueError("time and voltage must be 1-D arrays of one length, two points or more")
    below = voltage < level
    index = numpy.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_errors(time, strobe, dcd_out, vdd, expected, read_delay=DECISION_READ):
    """Wrong window decisions, one a strobe.

    expected holds, in strobe order, the level that dcd_out must take, or
    None for a strobe that is not judged. Every strobe must be found.
    Returns (errors, judged).
    """
    edges = rising_edges(time, strobe, vdd / 2)
    if edges.size != len(expected):
        raise ValueError(f"{edges.size} strobe edges found, {len(expected)} expected")
    reads = edges + read_delay
    if reads[-1] > time[-1]:
        raise ValueError("the last decision is read after the end of the run")
    decided = numpy.interp(reads, time, dcd_out) > vdd / 2
    judged = [(decision, level) for decision, level in zip(decided, expected) if level is not None]
    errors = sum(int(decision) != level for decision, level in judged)
    return errors, len(judged)


def cm_departure(time, vcm, reference, window):
    """Largest departure of the UI-averaged vcm in window from its mean over reference."""
    time = numpy.asarray(time, dtype=float)
    vcm = numpy.asarray(vcm, dtype=float)
    if time.ndim != 1 or time.shape != vcm.shape or time.size < 2:
        raise ValueError("time and vcm must be 1-D arrays of one length, two points or more")
    if not numpy.all(numpy.isfinite(vcm)):
        raise ValueError("vcm holds NaN or infinity")

    def means(start, stop):
        if start < time[0] or stop > time[-1] or stop - start < UI:
            raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside the run or shorter than a UI")
        edges = start + UI * numpy.arange(int((stop - start) / UI) + 1)
        grid = numpy.union1d(edges, time[(time > start) & (time < stop)])
        values = numpy.interp(grid, time, vcm)
        area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(grid) * (values[1:] + values[:-1]) / 2)))
        return numpy.diff(numpy.interp(edges, grid, area)) / UI

    settled = means(*reference).mean()
    return float(numpy.abs(means(*window) - settled).max())


def read_probes(path, names):
    rows = path.read_text().split("\n")
    columns = rows[0].split()
    if len(columns) != len(names) + 1 or columns[0] != "time":
        raise SystemExit(f"modes: {path} has columns {columns}, not time and {names}")
    data = numpy.loadtxt(rows[1:])
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or len(data) < 1000:
        raise SystemExit(f"modes: {path} holds {data.shape} values, not a whole run")
    keep = numpy.concatenate(([True], numpy.diff(data[:, 0]) > 0))
    return {name: column for name, column in zip(["time"] + names, data[keep].T)}


# ----------------------------------------------------------------------------
# Deck sections
# ----------------------------------------------------------------------------

def steps(changes, vdd, edge=100e-12):
    """PWL text of a logic level that takes each (time, level) from its time on."""
    points = [(0.0, changes[0][1])]
    for when, level in changes[1:]:
        points += [(when - edge / 2, points[-1][1]), (when + edge / 2, level)]
    return "pwl(" + " ".join(f"{when:.5e} {level * vdd:.4g}" for when, level in points) + ")"


def cosim_words(vdd, patterns, vvp):
    """tx_pattern under d_cosim driving the kit buffers on vddl."""
    codes = [(when, PATTERNS[name]) for when, name in patterns]
    reset = [(0.0, 1), (RESET_LOW[0], 0), (RESET_LOW[1], 1)]
    lines = ["* logic: tx_pattern under d_cosim, d16 through kit buffers on vddl",
             f"vrstn rstn 0 {steps(reset, vdd)}"]
    for bit in range(3):
        lines.append(f"vpat{bit} pat{bit} 0 {steps([(when, (code >> bit) & 1) for when, code in codes], vdd)}")
    ins = "clk187 rstn pat2 pat1 pat0"
    digital = " ".join(f"l_{net}" for net in ins.split())
    outs = " ".join(f"l_d{bit}" for bit in reversed(range(16)))
    lines += [f"alogicin [{ins}] [{digital}] logic_in",
              f".model logic_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g}"
              f" rise_delay={BRIDGE_IN_DELAY:.3g} fall_delay={BRIDGE_IN_DELAY:.3g}",
              f"alogic [l_pat2 l_pat1 l_pat0 l_rstn l_clk187] [{outs}] logic",
              f".model logic d_cosim simulation=\"{ivlng()}\" sim_args=[\"{vvp}\"] delay={COSIM_DELAY:.3g}",
              f"alogicout [{' '.join(f'l_d{bit}' for bit in range(16))}] [{' '.join(f'w{bit}' for bit in range(16))}]"
              " logic_out",
              f".model logic_out dac_bridge out_low=0 out_high={vdd:.4g} out_undef=0"
              f" t_rise={BRIDGE_OUT_EDGE:.3g} t_fall={BRIDGE_OUT_EDGE:.3g}"]
    lines += [f"xbw{bit} w{bit} 0 0 vddl vddl d{bit} sky130_fd_sc_hd__buf_2" for bit in range(16)]
    return lines


def logic_words(patterns, count):
    """tx_pattern's d16 for clk187 edges 0 to count - 1, from the bench's own model of it."""
    edges = FIRST_EDGE + 16 * UI * numpy.arange(count)
    mission = mission_stream(mission_words())
    words, current, position = [], None, 0
    for edge in edges:
        pattern = [name for when, name in patterns if when < edge][-1]
        if pattern != current:
            current, position = pattern, 0
        if pattern == "mission":
            bits = mission[(position + numpy.arange(16)) % mission.size]
        elif pattern == "alt1010":
            bits = numpy.tile([1, 0], 8)
        else:
            stream = expected_stream(pattern)[0]
            bits = stream[(position + numpy.arange(16)) % stream.size]
        words.append(bits)
        position += 16
    return numpy.array(words, dtype=numpy.uint8)


def stand_in_words(vdd, patterns, stop):
    """PWL words of the same patterns through the kit buffers, launched as lane.py's stand-in."""
    words = logic_words(patterns, int(stop / (16 * UI)) + 2)
    first = 0.2e-9 + lane.WORD_LAUNCH
    lines = ["* stand-in logic: tx_pattern's words from PWL sources through kit buffers on vddl"]
    for bit in range(16):
        lines.append(f"vw{bit} w{bit} 0 {lane.pwl(words[:, bit], 16 * UI, first, 100e-12, vdd)}")
        lines.append(f"xbw{bit} w{bit} 0 0 vddl vddl d{bit} sky130_fd_sc_hd__buf_2")
    return lines


def idle_controls(vdd):
    """idle, dcd_sel and strobe from PWL sources through 500 ohm, dcd_out on 10 fF."""
    upper = [(when, 1 if tap == "upper" else 0) for when, tap in SELECTS]
    lower = [(when, 1 if tap == "lower" else 0) for when, tap in SELECTS]
    idle = [(0.0, 0), (IDLE_FROM, 1), (IDLE_TO, 0)]
    strobe = [(0.0, 0)]
    for when, _ in STROBES:
        strobe += [(when, 1), (when + STROBE_HIGH, 0)]

    def driven(name, changes, extra=()):
        return [f"v{name} {name}_src 0 {steps(changes, vdd, CONTROL_EDGE)}",
                f"r{name} {name}_src {name} {CONTROL_OHMS}", *extra]

    return {"idle": driven("idle", idle),
            "dcd_sel0": driven("dcd_sel0", upper),
            "dcd_sel1": driven("dcd_sel1", lower),
            "strobe": driven("strobe", strobe, ["cdcdout dcd_out 0 10f"])}


# d_cosim is given the Icarus shim by its full path. With simulation="ivlng"
# the ngspice 45 install searches only the system library folders, loads
# nothing and reports no error, and the outputs stay low.
def ivlng():
    return Path(shutil.which("ngspice")).resolve().parent.parent / "lib/ngspice/ivlng.so"


class LogicError(Exception):
    """The logic could not run under d_cosim."""


def compile_logic(folder):
    """The wrapper and the product's tx_pattern compiled into the run folder."""
    vvp = folder / "tx_pattern_cosim.vvp"
    if shutil.which("iverilog") is None:
        raise LogicError("iverilog is not on PATH")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(path) for path in LOGIC_SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise LogicError(f"iverilog failed: {done.stderr.strip()[:300]}")
    if not ivlng().is_file():
        raise LogicError(f"d_cosim needs {ivlng()}, which is missing")
    return vvp


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

PROBES = ["xlane.vcm", "strobe", "dcd_out"]


def run(name, header, netlist, folder, vdd, registers, vvp):
    """One lane run with the logic under d_cosim, or with PWL words when the logic can't run there.

    Returns the measurement, the minutes taken and the reason for the PWL
    words, if they were used.
    """
    spec = RUNS[name]
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MISSION_WORDS, folder / "mission_words.hex")
    controls = idle_controls(vdd) if name == "long" else None
    probes = PROBES if name == "long" else ()
    outputs = ("pads.dat", "probes.dat") if probes else ("pads.dat",)
    title = ", ".join(pattern for _, pattern in spec["patterns"])
    started = clock.time()

    def simulate(data):
        text = lane.deck(header, netlist, folder, vdd, 0.2e-9, [], registers, data=data, channel=spec["channel"],
                         controls=controls, stop=run_stop(name), probes=probes, title=title)
        return lane.simulate(folder, text, outputs)

    # ngspice folds the deck to lower case, quoted strings included, so
    # d_cosim gets the logic by its path from the run folder, which has no
    # capitals wherever the project lies.
    reason = vvp if isinstance(vvp, str) else None
    if reason is None:
        log = simulate(cosim_words(vdd, spec["patterns"], os.path.relpath(vvp, folder)))
        if "tx_pattern_cosim: running" not in log:
            reason = "d_cosim loaded no logic: the start message of tx_pattern_cosim is missing from lane.log"
            (folder / "lane.log").rename(folder / "lane_cosim.log")
    if reason is not None:
        simulate(stand_in_words(vdd, spec["patterns"], run_stop(name)))
    lane.simulate_far(folder, spec["channel"], run_stop(name))
    return measure_run(name, folder, vdd), (clock.time() - started) / 60, reason


def measure_run(name, folder, vdd):
    spec = RUNS[name]
    if name == "short":
        figures, sent = lane.measure_lane(folder, vdd, stop=SHORT_STOP, start=SHORT_LEAD, channel="short")
        return {"figures": figures, "sent": sent}

    time, far = lane.read_far(folder)
    figures = {}
    for segment, start, stop in spec["segments"]:
        pattern = "prbs7" if segment == "idle" else segment
        expected, periodic = expected_stream(pattern)
        _, errors, compared = compare_bits(segment_bits(time, far, start, stop), expected, periodic)
        figures |= {f"mode_{segment}_errors": errors, f"mode_{segment}_bits": compared}

    if name == "long":
        probes = read_probes(folder / "probes.dat", PROBES)
        errors, judged = window_errors(probes["time"], probes["strobe"], probes["dcd_out"], vdd,
                                       [level for _, level in STROBES])
        departure = cm_departure(probes["time"], probes["xlane.vcm"], CM_REFERENCE, CM_WINDOW)
        figures |= {"idle_window_errors": errors, "idle_window_decisions": judged,
                    "idle_cm_departure_mv": departure * 1e3}
    return {"figures": figures}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="operating modes and short channel on the transistor lane")
    parser.add_argument("--folder", default="")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--runs", default=",".join(RUNS), help="runs to make, comma separated")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODES_JOBS", "2")),
                        help="lane runs side by side, one ngspice process each")
    arguments = parser.parse_args()

    names = [name for name in arguments.runs.split(",") if name]
    if unknown := set(names) - set(RUNS):
        raise SystemExit(f"modes: no such run {sorted(unknown)}")

    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", arguments.corner)
    else:
        folder = Path(arguments.folder or ROOT / "build/modes").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        vdd = arguments.vdd
        corner = arguments.corner
        header = spicerun.own_header(folder, arguments.process, vdd, arguments.temp)
        netlist = lane.own_netlist(folder, [])

    # training: the logic's DCC code and the model's preset of each channel
    started = clock.time()
    trained, registers, training = lane.train(header, netlist, folder, vdd, corner, ("short", "long"))
    short = {"dcc": registers["dcc"], "pre": trained["short_pre_code"], "post": trained["short_post_code"]}
    print(f"modes: training took {(clock.time() - started) / 60:.1f} min", file=sys.stderr)

    try:
        vvp = compile_logic(folder)
    except LogicError as error:
        vvp = str(error)

    # A run that fails leaves its figures out, so their rows fail as not
    # measured while the other runs still print.
    results, failed, cosim = {}, [], 0
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        order = sorted(names, key=run_stop, reverse=True)
        futures = {name: pool.submit(run, name, header, netlist, folder / f"run_{name}", vdd,
                                     short if name == "short" else registers, vvp) for name in order}
        for name in order:
            try:
                results[name], minutes, reason = futures[name].result()
            except (SystemExit, Exception) as error:
                failed.append(name)
                print(f"modes: run {name} failed: {error}", file=sys.stderr)
                continue
            cosim += reason is None
            words = "tx_pattern under d_cosim" if reason is None else f"stand-in PWL words (tool: {reason})"
            print(f"modes: run {name} took {minutes:.1f} min, {words}", file=sys.stderr)

    figures = {"dcc_code": registers["dcc"], "pre_code": registers["pre"], "post_code": registers["post"],
               "short_pre_code": short["pre"], "short_post_code": short["post"], "logic_cosim_runs": cosim}
    for name in names:
        if name != "short" and name in results:
            figures |= results[name]["figures"]
    if "short" in results:
        lane_short = results["short"]["figures"]
        height, width, residual = lane.model_eye(training["short"], results["short"]["sent"], folder / "run_short",
                                                 SHORT_LEAD, SHORT_STOP)
        figures |= {"short_prbs_errors": lane_short["prbs_errors"], "short_prbs_bits": lane_short["prbs_bits"],
                    "short_eye_height_mv": lane_short["eye_height_mv"],
                    "short_eye_width_ui": lane_short["eye_width_ui"],
                    "short_model_eye_height_mv": height * 1e3, "short_model_eye_width_ui": width,
                    "short_fit_residual_mv": training["short"]["model"].fit_rms * 1e3,
                    "short_lane_pad_residual_mv": residual * 1e3,
                    "short_eye_height_error_pct": lane.error_pct(height * 1e3, lane_short["eye_height_mv"]),
                    "short_eye_width_error_pct": lane.error_pct(width, lane_short["eye_width_ui"])}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failed:
        raise SystemExit(f"modes: runs {', '.join(failed)} failed")


if __name__ == "__main__":
    main()
