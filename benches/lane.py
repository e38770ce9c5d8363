#!/usr/bin/env python3
# ============================================================================
# lane.py  PRBS7 lane bench, transistor slice through long channel
# ============================================================================

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches"), str(ROOT / "tb")]

import dccplant  # noqa: E402
import pulse  # noqa: E402
import spicerun  # noqa: E402
from calibrate import calibrate  # noqa: E402
from dipdrive import edges, history, measure, prbs, stateye  # noqa: E402
from dipdrive.plant import DccPlant  # noqa: E402

CELLS = ["tx_clkbuf", "tx_dcc", "tx_clkdist", "tx_div2", "tx_latch", "tx_mux2",
         "tx_tapgen", "tx_predrv", "tx_drvcore", "tx_bias", "tx_dcd"]

# ----------------------------------------------------------------------------
# Lane settings
# ----------------------------------------------------------------------------

BIT_RATE = 3.0e9
UI = 1.0 / BIT_RATE
CLOCK_PERIOD = 2 * UI
CLOCK_DUTY = 0.45
CLOCK_EDGE = 50e-12
WORD_PERIOD = 16 * UI
WORDS = 22

# The far end carries its last start-up error at 17.2 ns into the run at tt
# and at 19.1 ns at ss_hot (clk187 start, 20 UI of tree latency, 35 UI of
# channel). Comparison starts at 20 ns and runs 256 UI, so that at least 255
# bits are compared wherever the eye centre falls.
START_COMPARE = 20e-9
STOP = START_COMPARE + 256 * UI
TIME_STEP = 10e-12

# The transistor deck stops where the channel's lossless delay no longer
# lets its pads reach the far end before the comparison ends. A second,
# linear deck drives the channel with the pad voltages up to the end.
PAD_MARGIN = 0.1e-9

# Register values of runs that skip training (behavioural swap runs and
# --fixed). Sign-off runs take the DCC code from the logic's calibration of
# the corner's plant and the taps from the model's search. The fixed DCC
# code is near the balance of the 45 % bench clock, which the clock bench
# finds between codes 21 (ss_hot) and 37 (ff_cold); it leaves up to about
# 20 ps of even-odd difference there.
DCC_CODE = 30
POST_CODE = 15
PRE_CODE = 3
SWING_CODE = 4

# Power-up state of the TSPC dividers, which have no reset. With the bench
# clock low at t = 0 all three toggle on the first clk1500 rising edge, so
# clk187 first rises about 1.2 ns into the run at tt.
DIVIDER_IC = {"xlane.xdiv750.state": 0, "xlane.xdiv375.state": 0, "xlane.xdiv187.state": 0}

# The stand-in words change about 1 ns after each clk187 rising edge, inside
# the 0.3 to 2.0 ns window that the logic promises at the tree.
WORD_LAUNCH = 2.1e-9


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl(levels, period, first, edge, high):
    """A PWL source text holding each level for one period, from time first."""
    points = [(0.0, levels[0] * high)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            time = first + index * period
            points.append((time - edge / 2, levels[index - 1] * high))
            points.append((time + edge / 2, levels[index] * high))
    return "pwl(" + " ".join(f"{time:.5e} {level:.4g}" for time, level in points) + ")"


def behavioural_models(names, folder):
    """The shared latches and the behavioural subcircuits of the named blocks only."""
    text = (ROOT / "benches/lane_behavioural.sp").read_text()
    shared = re.findall(r"(?ms)^\.subckt beh_\w+ .*?^\.ends[^\n]*", text)
    try:
        models = spicerun.cut_subcircuits(text, names, "lane_behavioural.sp")
    except spicerun.SpiceError as error:
        raise SystemExit(f"lane: {error}")
    path = folder / "behavioural.spice"
    path.write_text("\n".join(shared + models) + "\n")
    return path


def bits_of(code, width):
    return [(code >> index) & 1 for index in range(width)]


def stand_in_words(vdd, clock_phase):
    """PWL PRBS7 words through kit buffers on vddl, the stand-in for the logic."""
    words = prbs.prbs7(WORDS * 16).reshape(WORDS, 16)
    first = clock_phase + WORD_LAUNCH
    lines = ["* stand-in logic: PRBS7 words through kit buffers on vddl"]
    for bit in range(16):
        lines.append(f"vw{bit} w{bit} 0 {pwl(words[:, bit], WORD_PERIOD, first, 100e-12, vdd)}")
        lines.append(f"xbw{bit} w{bit} 0 0 vddl vddl d{bit} sky130_fd_sc_hd__buf_2")
    return lines


def deck(header, netlist, folder, vdd, clock_phase, behavioural, registers, data=None, channel="long",
         controls=None, stop=STOP, probes=(), title="PRBS7"):
    """The lane deck. data replaces the stand-in word sources, controls maps register pins to
    source lines, and probes are written to probes.dat beside pads.dat."""
    lines = [f"* dipdrive lane, {title} over the {channel} channel",
             f".include {header}"]
    if behavioural:
        lines.append(f".include {behavioural_models(behavioural, folder)}")
    lines += [f".include {netlist}",
              f".include {ROOT / 'circuits/tx_ser16.sp'}",
              f".include {ROOT / 'circuits/tx_output.sp'}",
              f".include {ROOT / 'circuits/tx_lane.sp'}",
              f".include {ROOT / 'channel' / f'{channel}.sp'}",
              f".include {spicerun.kit_cells(['sky130_fd_sc_hd__buf_2'], folder)}",
              ""]

    lines += ["* supplies: IP on vdd, stand-in logic on vddl",
              f"vdd  vdd  0 {vdd}",
              f"vddl vddl 0 {vdd}",
              ""]

    high = CLOCK_DUTY * CLOCK_PERIOD - CLOCK_EDGE
    lines += ["* bench clock, 45 % duty, 50 ohm sources",
              f"vckp ckp_src 0 pulse(0 {vdd} {clock_phase:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {high:.5e} {CLOCK_PERIOD:.5e})",
              f"vckn ckn_src 0 pulse({vdd} 0 {clock_phase:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {high:.5e} {CLOCK_PERIOD:.5e})",
              "rckp ckp_src ck_p 50",
              "rckn ckn_src ck_n 50",
              ""]

    lines += ["* 100 uA reference current into iref",
              "iiref 0 iref 100u",
              ""]

    lines += data if data is not None else stand_in_words(vdd, clock_phase)
    lines.append("")

    driven = controls or {}
    static = {f"code{index}": level for index, level in enumerate(bits_of(registers["dcc"], 7))}
    static |= {f"swing{index}": level for index, level in enumerate(bits_of(SWING_CODE, 3))}
    static |= {f"post{index}": level for index, level in enumerate(bits_of(registers["post"], 4))}
    static |= {f"pre{index}": level for index, level in enumerate(bits_of(registers["pre"], 2))}
    static |= {"bias_en": 1, "idle": 0, "dcd_sel0": 0, "dcd_sel1": 0, "swap": 0, "strobe": 0}
    lines.append("* static register bits")
    lines += [f"v{name} {name} 0 {level * vdd}" for name, level in static.items() if name not in driven]
    lines.append("")
    if driven:
        lines.append("* driven register bits")
        for name in driven:
            lines += driven[name]
        lines.append("")

    ports = " ".join(f"d{bit}" for bit in range(16))
    lines += ["xlane " + ports,
              "+ ck_p ck_n iref code0 code1 code2 code3 code4 code5 code6 swing0 swing1 swing2 bias_en idle",
              "+ post0 post1 post2 post3 pre0 pre1 dcd_sel0 dcd_sel1 swap strobe dcd_out clk187",
              "+ txp txn vdd 0 tx_lane",
              "cclk187 clk187 0 20f",
              ""]

    lines += [f"* pads, {channel} channel and far end, which loads the pads",
              "cpadp txp 0 200f",
              "cpadn txn 0 200f",
              *channel_lines(channel),
              ""]

    if "tx_div2" not in behavioural:
        lines.append(".ic " + " ".join(f"v({node})={value * vdd:.3g}" for node, value in DIVIDER_IC.items()))

    # KLU and a 10 ps largest step halve the run; the step control still
    # resolves every edge, and the raw time points are kept (no linearize).
    # An XSPICE device (the logic under d_cosim) makes ngspice drop trtol from
    # 7 to 1 for the whole deck, which nearly doubled the time points of the mode
    # decks and rejected one in four. xtrtol keeps the lane's own 7.
    saved = " ".join(f"v({probe})" for probe in probes)
    lines += [".options klu" if not behavioural else "* behavioural B-sources run with the default solver",
              f".tran {TIME_STEP:.3g} {pads_stop(stop, channel):.6e}",
              ".control",
              "set xtrtol=7",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "save v(txp) v(txn) i(vdd)" + (f" {saved}" if probes else ""),
              "run",
              "rusage all",
              f"wrdata {folder / 'pads.dat'} v(txp) v(txn) i(vdd)"]
    if probes:
        lines.append(f"wrdata {folder / 'probes.dat'} {saved}")
    lines += [".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def channel_delay(channel):
    """The channel's lossless delay, by which the far end lags the pads at least."""
    text = (ROOT / "channel" / f"{channel}.sp").read_text()
    delays = re.findall(r"(?m)^t\w*\s.*\btd=(\S+)", text)
    if not delays:
        raise SystemExit(f"lane: channel/{channel}.sp holds no lossless line")
    return sum(float(delay) for delay in delays)


def pads_stop(stop, channel):
    return stop - channel_delay(channel) + PAD_MARGIN


def channel_lines(channel):
    """The channel pair from the pads and the far end's terminations and pads."""
    return [f"xchp txp rxp channel_{channel}",
            f"xchn txn rxn channel_{channel}",
            "rfarp rxp rxc 50",
            "rfarn rxn rxc 50",
            "cfarp rxp 0 200f",
            "cfarn rxn 0 200f"]


def source_points(name, node, time, voltage):
    """A PWL source of the given points, eight pairs a line."""
    pairs = [f"{when:.9e} {level:.6e}" for when, level in zip(time, voltage)]
    lines = [f"v{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    lines.append("+ )")
    return lines


def far_deck(folder, channel, stop, time, txp, txn):
    """The channel and far end alone, each line driven by its pad's voltage."""
    lines = [f"* dipdrive lane far end over the {channel} channel, driven by the pads",
             f".include {ROOT / 'channel' / f'{channel}.sp'}",
             ""]
    lines += source_points("txp", "txp", time, txp)
    lines += source_points("txn", "txn", time, txn)
    lines += ["",
              *channel_lines(channel),
              "",
              ".options klu",
              f".tran {TIME_STEP:.3g} {stop + PAD_MARGIN:.6e}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "save v(rxp) v(rxn)",
              "run",
              f"wrdata {folder / 'far.dat'} v(rxp,rxn)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def read_columns(path, names):
    """The time column and the named columns of a wrdata file, repeated times dropped."""
    rows = path.read_text().split("\n")
    columns = rows[0].split()
    if columns != ["time"] + names:
        raise SystemExit(f"lane: {path} has columns {columns}, not time and {names}")
    data = numpy.loadtxt(rows[1:], ndmin=2)
    if data.shape[1] != len(names) + 1 or len(data) < 1000:
        raise SystemExit(f"lane: {path} holds {data.shape} values, not a whole run")

    # ngspice can store a breakpoint twice; keep the first of equal times
    keep = numpy.concatenate(([True], numpy.diff(data[:, 0]) > 0))
    if numpy.any(numpy.diff(data[keep, 0]) <= 0):
        raise SystemExit(f"lane: the time column of {path} runs backwards")
    return data[keep].T


def read_far(folder):
    """Time and far-end differential voltage."""
    return read_columns(folder / "far.dat", ["v(rxp,rxn)"])


def read_pads(folder):
    """Time, differential pad voltage and supply current."""
    time, txp, txn, supply = read_columns(folder / "pads.dat", ["v(txp)", "v(txn)", "i(vdd)"])
    return time, txp - txn, supply


def measure_lane(folder, vdd, plot=None, stop=STOP, start=START_COMPARE, channel="long", title="dipdrive lane"):
    time, far = read_far(folder)
    reference = prbs.prbs7(127)

    # eye centre from the decisions alone, then PRBS alignment there
    centre = start + measure.eye(time, far, UI, start, stop)["best_phase"]
    count = int((stop - centre) / UI)
    received = measure.sample_bits(time, far, UI, centre - start, start, count)
    offset, errors, compared, _ = measure.align_prbs(received, reference)

    # eye of the sent bits, one UI frame around each decision
    frame = centre - UI / 2
    frames = int((stop - frame) / UI)
    sent = reference[(offset + numpy.arange(frames)) % reference.size]
    eye = measure.eye(time, far, UI, frame, frame + frames * UI, bits=sent)

    # Supply and pads over the bits that the far end judges, one lossless
    # channel delay earlier. The window keeps 256 UI, two whole PRBS7 periods
    # and more, so each bit is counted once as even and once as odd.
    pads_time, pads, supply = read_pads(folder)
    pads_start, pads_end = start - channel_delay(channel), stop - channel_delay(channel)
    energy = measure.energy_per_bit(pads_time, -supply, vdd, BIT_RATE, pads_start, pads_end)
    figures = {"prbs_errors": errors, "prbs_bits": compared,
               "eye_height_mv": eye["height"] * 1e3, "eye_width_ui": eye["width_ui"],
               "energy_pj_per_bit": energy * 1e12}

    # Pads whose crossings fit no UI grid have no UI widths. The figure is then
    # left out, so its row fails as not measured while the others still print.
    try:
        even, odd = measure.ui_widths(pads_time, pads, UI, pads_start, pads_end)
        figures["ui_skew_ps"] = abs(even - odd) * 1e12
    except ValueError as error:
        print(f"lane: ui_skew_ps not measured: {error}", file=sys.stderr)
    if plot:
        draw_eye(time, far, frame + eye["best_phase"], plot, f"{title}, {compared} bits", stop, start)
    return figures, sent


def draw_eye(time, far, centre, path, title, stop=STOP, start=START_COMPARE):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(4.5, 3), dpi=80)
    first = centre + numpy.ceil((start - centre) / UI) * UI
    for middle in numpy.arange(first, stop - UI, UI):
        mask = (time >= middle - UI) & (time <= middle + UI)
        axes.plot((time[mask] - middle) * 1e12, far[mask] * 1e3, color="tab:blue", alpha=0.2, linewidth=0.6,
                  antialiased=False)
    axes.set_xlabel("time from the decision point (ps)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_xlim(-UI * 1e12, UI * 1e12)
    axes.set_title(title, fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


# ----------------------------------------------------------------------------
# Training: block runs, model and the logic's calibration
# ----------------------------------------------------------------------------

def train(header, netlist, folder, vdd, corner, channels=("short", "long"), plots=None, dcc=True):
    """Measures the blocks, runs the model and the logic; returns figures, registers and training.

    Without dcc the plant and the logic's calibration are left out: the pulse
    runs take their clock from the bench, so the model's eye does not depend
    on the corrector's code, and the figures and registers then hold no DCC
    code.
    """
    # The pulse and plant runs are separate ngspice processes, run side by
    # side. The PRBS run of each channel needs the preset that the pulses
    # train, so the PRBS runs follow the pulse run while the plant is still
    # running. They run one after the other, because sign-off runs this
    # bench at four corners beside the lanes and each PRBS deck holds 1 GB.
    # The edge model is fitted on a PRBS9 segment, never on the PRBS7 that
    # the lane and the model are compared on.
    progress(f"training at {corner}: pulse runs" + (" and the corrector's plant" if dcc else ""))
    with ThreadPoolExecutor(max_workers=2) as pool:
        pulse_run = pool.submit(pulse.run, header, netlist, folder / "pulse", vdd, SWING_CODE)
        plant_run = pool.submit(dccplant.run, header, netlist, folder / "plant", vdd, corner) if dcc else None
        pulses = pulse_run.result()
        training = stateye.train(pulses, channels)
        pads = {channel: pulse.run_prbs(header, netlist, folder / "pulse", vdd, SWING_CODE,
                                        training[channel]["preset"], prbs.prbs9(pulse.FIT_BITS), f"fit_{channel}")
                for channel in channels}
        plant = plant_run.result() if dcc else None
    for channel in channels:
        training[channel] |= {"linear_eye": training[channel]["eye"]} | edges.train(pulses, pads[channel], channel)
    figures, registers = eye_figures(training), {"pre": training["long"]["preset"][0],
                                                  "post": training["long"]["preset"][1]}
    progress(f"training done, long channel preset pre {registers['pre']} post {registers['post']}")
    if plots:
        long = training["long"]
        Path(plots).mkdir(parents=True, exist_ok=True)
        title = f"dipdrive model, long channel, {corner}, pre {long['preset'][0]} post {long['preset'][1]}"
        stateye.plot_eye(long["eye"], Path(plots) / f"stateye_{corner}.png", title)
        stateye.plot_bathtub(long["eye"], Path(plots) / f"bathtub_{corner}.png", title)
    if not dcc:
        return figures, registers, training
    dccplant.write(plant, folder / "plant.json")

    # calibration with the detector offset at both bounds of its mean +-3 sigma
    model = DccPlant(plant, 0.0)
    bounds = {"low": model.offset_low_mv, "high": model.offset_high_mv}
    runs = {name: calibrate(plant, offset, folder / f"calibrate_{name}") for name, offset in bounds.items()}
    for name, result in runs.items():
        # a parked sequencer sends no data, so the lane has nothing to run
        if not result["done"] or result["parked"] or result["cm_timeout"] or result["bias_timeout"]:
            raise SystemExit(f"lane: calibration at offset {bounds[name]:+.1f} mV did not end in data: {result}")

    # the lane runs the code of the worse bound, by the plant's skew of main - mainb
    skew = {name: model.skew(result["code"]) for name, result in runs.items()}
    worse = max(runs, key=lambda name: abs(skew[name]))
    figures |= {"dcc_code_low": runs["low"]["code"],
                "dcc_code_high": runs["high"]["code"],
                "dcc_code": runs[worse]["code"],
                "dcc_range_flag": max(result["range_flag"] for result in runs.values()),
                "dcc_skew_at_code_ps": skew[worse],
                "dcc_skew_at_code_low_ps": skew["low"],
                "dcc_skew_at_code_high_ps": skew["high"]} | dccplant.offset_figures(plant)
    for name, value in dccplant.figures(plant).items():
        if name in ("dcc_range_low_ps", "dcc_range_high_ps", "dcc_step_max_ps", "dcc_balance_code") \
                and value is not None:
            figures[name] = value
    registers["dcc"] = runs[worse]["code"]
    progress(f"calibration done, DCC code {registers['dcc']}")
    return figures, registers, training


def eye_figures(training):
    """The model's eyes, presets and edge fits of the trained channels."""
    figures = {}
    for channel, prefix in (("long", ""), ("short", "short_")):
        if channel not in training:
            continue
        trained = training[channel]
        figures |= {f"{prefix}eye_width_ui": trained["eye"].width_ui,
                    f"{prefix}eye_height_mv": trained["eye"].height * 1e3,
                    f"{prefix}pre_code": trained["preset"][0],
                    f"{prefix}post_code": trained["preset"][1],
                    f"{prefix}linear_eye_width_ui": trained["linear_eye"].width_ui,
                    f"{prefix}linear_eye_height_mv": trained["linear_eye"].height * 1e3,
                    f"{prefix}run_length_delay_ps": trained["run_length_delay"] * 1e12,
                    f"{prefix}model_run_length_delay_ps": trained["model_run_length_delay"] * 1e12,
                    f"{prefix}fit_residual_mv": trained["model"].fit_rms * 1e3}
    return figures


def model_eye(trained, sent, lane, start=START_COMPARE, stop=STOP):
    """Model eye of the lane's own bits, no noise and no jitter, measured as the lane's.

    The edge model of the channel's training follows the bits at the pads
    of the lane run in folder lane from time zero, start-up included.
    Returns height (V), width (UI) and the rms of the lane's pads less the
    model's pads into the same loaded channel over the compared window (V).
    """
    time, far = read_far(lane)
    pads_time, pads, _ = read_pads(lane)
    return history.lane_eye(trained["model"], trained["far"], time, far, pads, start, stop, sent, pads_time,
                            trained["loaded"])


def error_pct(model, transistors):
    return abs(model - transistors) / abs(transistors) * 100 if transistors else float("inf")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def own_netlist(folder, behavioural):
    return spicerun.own_netlist(folder, [name for name in CELLS if name not in behavioural])


def simulate(folder, text, outputs=("pads.dat",)):
    """Runs one lane deck in folder; any ngspice error or missing output ends the bench."""
    return spice(folder, "lane.sp", text, outputs)


def simulate_far(folder, channel, stop):
    """Runs the far-end deck on the pad voltages of the lane deck in folder."""
    time, txp, txn, _ = read_columns(folder / "pads.dat", ["v(txp)", "v(txn)", "i(vdd)"])
    if time[-1] < pads_stop(stop, channel) - PAD_MARGIN:
        raise SystemExit(f"lane: the pads end at {time[-1]:.4g} s, before the far end needs them")
    return spice(folder, "far.sp", far_deck(folder, channel, stop, time, txp, txn), ("far.dat",))


def progress(text):
    print(f"lane: {datetime.now():%H:%M:%S} {text}", file=sys.stderr, flush=True)


def spice(folder, name, text, outputs):
    progress(f"{folder.name}/{name} started")
    try:
        log, cpu = spicerun.run(folder, name, text, outputs)
    except spicerun.SpiceError as error:
        path = folder / (Path(name).stem + ".log")
        sys.stdout.write(path.read_text(errors="replace")[-3000:] if path.is_file() else "")
        raise SystemExit(f"lane: {error}")
    counts = spicerun.statistics(log)
    print(f"lane: {folder.name}/{name} took {cpu / 60:.2f} CPU min, " +
          ", ".join(f"{key} {value:.6g}" for key, value in counts.items()), file=sys.stderr, flush=True)
    return log


def run_lane(header, netlist, folder, vdd, behavioural, registers, plot, corner):
    simulate(folder, deck(header, netlist, folder, vdd, 0.2e-9, behavioural, registers))
    simulate_far(folder, "long", STOP)
    title = f"dipdrive lane, {corner}, long channel, PRBS7, pre {registers['pre']} post {registers['post']}"
    return measure_lane(folder, vdd, plot, title=title)


def main():
    parser = argparse.ArgumentParser(description="model and PRBS7 lane bench")
    parser.add_argument("mode", choices=["model", "lane"])
    parser.add_argument("--behavioural", default="", help="blocks to run as behavioural models, comma separated")
    parser.add_argument("--fixed", action="store_true",
                        help="skip training and run the lane on the fixed registers of this script")
    parser.add_argument("--plot", default=os.environ.get("LANE_PLOT", ""),
                        help="eye plot of the far end; {corner} is replaced by the corner's name")
    parser.add_argument("--model-plots", default=os.environ.get("MODEL_PLOTS", ""))
    parser.add_argument("--folder", default="")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    arguments = parser.parse_args()

    behavioural = [name for name in arguments.behavioural.split(",") if name]
    if unknown := set(behavioural) - set(CELLS):
        raise SystemExit(f"lane: no such block {sorted(unknown)}")
    if behavioural and not arguments.fixed:
        raise SystemExit("lane: behavioural runs take --fixed, because training measures the transistor blocks")
    if arguments.mode == "model" and (behavioural or arguments.fixed):
        raise SystemExit("lane: the model mode measures every block on transistors")

    if "SIGNOFF_DIR" in os.environ and not behavioural:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", arguments.corner)
    else:
        folder = Path(arguments.folder or ROOT / "build/lane").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        vdd = arguments.vdd
        corner = arguments.corner
        header = spicerun.own_header(folder, arguments.process, vdd, arguments.temp)
        netlist = own_netlist(folder, behavioural)

    if arguments.fixed:
        figures = {}
        registers = {"dcc": DCC_CODE, "pre": PRE_CODE, "post": POST_CODE}
    else:
        # the lane needs the long channel's preset alone
        plots = arguments.model_plots if arguments.mode == "model" else ""
        channels = ("short", "long") if arguments.mode == "model" else ("long",)
        # the model's eye does not depend on the corrector's code (see train)
        trained, registers, training = train(header, netlist, folder, vdd, corner, channels, plots or None,
                                             dcc=arguments.mode == "lane")
        if arguments.mode == "model":
            for name, value in trained.items():
                print(f"{name} = {value:.6g}")
            return
        # the plant's detector offset and the logic's codes at both of its bounds
        figures = {name: value for name, value in trained.items() if name.startswith("dcc_")}
        figures |= {"dcc_code": registers["dcc"], "pre_code": registers["pre"], "post_code": registers["post"]}

    plot = arguments.plot.format(corner=corner) if arguments.plot else None
    lane, sent = run_lane(header, netlist, folder, vdd, behavioural, registers, plot, corner)
    figures |= lane
    if not arguments.fixed:
        height, width, residual = model_eye(training["long"], sent, folder)
        figures |= {"model_eye_height_mv": height * 1e3, "model_eye_width_ui": width,
                    "fit_residual_mv": training["long"]["model"].fit_rms * 1e3, "lane_pad_residual_mv": residual * 1e3,
                    "eye_height_error_pct": error_pct(height * 1e3, lane["eye_height_mv"]),
                    "eye_width_error_pct": error_pct(width, lane["eye_width_ui"])}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
