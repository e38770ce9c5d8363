# =============================================================================
# test_modes.py  Mode bench measurements and the logic under d_cosim
# =============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import lane  # noqa: E402
import modes  # noqa: E402
import spicerun  # noqa: E402
from dipdrive import prbs  # noqa: E402

UI = modes.UI

# -----------------------------------------------------------------------------
# Bit comparison
# -----------------------------------------------------------------------------


def test_periodic_rotation_found():
    period = prbs.prbs7(127)
    received = period[(17 + numpy.arange(140)) % 127]
    assert modes.compare_bits(received, period, periodic=True) == (17, 0, 140)


def test_errors_counted_exactly():
    period = prbs.prbs7(127)
    received = period[(5 + numpy.arange(130)) % 127].copy()
    received[[3, 64, 129]] ^= 1
    offset, errors, compared = modes.compare_bits(received, period, periodic=True)
    assert (offset, errors, compared) == (5, 3, 130)


def test_inverted_stream_is_not_taken():
    period = prbs.prbs7(127)
    received = 1 - period[:128]
    _, errors, _ = modes.compare_bits(received, period, periodic=True)
    assert errors > 40


def test_finite_stream_from_its_seed():
    stream = prbs.prbs15(400)
    assert modes.compare_bits(stream[40:200], stream, periodic=False) == (40, 0, 160)
    with pytest.raises(ValueError):
        modes.compare_bits(stream, stream[:100], periodic=False)


def test_alternating_pattern_has_two_phases():
    pattern = numpy.array([1, 0])
    assert modes.compare_bits([0, 1, 0, 1, 0, 1], pattern, periodic=True) == (1, 0, 6)
    assert modes.compare_bits([1, 1, 0, 1, 0, 1], pattern, periodic=True)[1] == 1


@pytest.mark.parametrize("received", [[], [0, 2, 1], [[0, 1], [1, 0]], ["a", "b"]])
def test_garbled_bits_fail(received):
    with pytest.raises(ValueError):
        modes.compare_bits(received, prbs.prbs7(127), periodic=True)


# -----------------------------------------------------------------------------
# Mission words
# -----------------------------------------------------------------------------


def test_mission_stream_low_half_first():
    stream = modes.mission_stream([0x0001_0002])
    assert stream.size == 32
    assert list(numpy.flatnonzero(stream)) == [1, 16]


def test_mission_words_file(tmp_path):
    words = modes.mission_words()
    assert len(words) == 16 and all(0 <= word < 2**32 for word in words)

    short = tmp_path / "short.hex"
    short.write_text("0000ffff\n" * 15)
    with pytest.raises(ValueError):
        modes.mission_words(short)
    garbled = tmp_path / "garbled.hex"
    garbled.write_text("0000ffff\n" * 15 + "fff\n")
    with pytest.raises(ValueError):
        modes.mission_words(garbled)


def value(bits):
    return int(sum(int(bit) << index for index, bit in enumerate(bits)))


def test_stand_in_words_follow_the_requests():
    words = modes.logic_words([(0.0, "prbs7"), (10e-9, "alt1010"), (20e-9, "mission")], 6)
    assert [value(word) for word in words[:3]] == [0x3040, 0x4F14, 0x5555]
    first = modes.mission_words()[0]
    assert [value(word) for word in words[4:6]] == [first & 0xFFFF, first >> 16]


# -----------------------------------------------------------------------------
# Long run schedule
# -----------------------------------------------------------------------------


def test_long_run_keeps_every_row_of_bits():
    least = {"prbs7": 128, "idle": 128, "alt1010": 40, "prbs15": 96, "mission": 96}
    segments = modes.RUNS["long"]["segments"]
    assert [name for name, _, _ in segments] == ["prbs7", "idle", "alt1010", "prbs15", "mission"]
    for name, start, stop in segments:
        assert int((stop - start) / UI) - 1 >= least[name], name
    for (_, _, stop), (_, start, _) in zip(segments[:-1], segments[1:]):
        assert stop <= start
    assert segments[0][1] == modes.START_COMPARE
    assert modes.run_stop("long") > segments[-1][2]


def test_long_run_requests_and_guards():
    patterns = modes.RUNS["long"]["patterns"]
    segments = {name: (start, stop) for name, start, stop in modes.RUNS["long"]["segments"]}
    for (when, name), (after, _) in zip(patterns[1:], patterns[2:] + [(None, None)]):
        assert (when - modes.FIRST_EDGE) / modes.WORD % 1 == pytest.approx(0.5)
        assert segments[name][0] >= when + modes.NEW_FROM - 1e-15
        if after is not None:
            assert segments[name][1] <= after + modes.OLD_HOLDS + 1e-15
    assert segments["idle"][1] <= patterns[1][0] + modes.OLD_HOLDS + 1e-15


def test_idle_stays_clear_of_the_judged_bits():
    channel = 35 * UI
    segments = {name: (start, stop) for name, start, stop in modes.RUNS["long"]["segments"]}
    assert modes.IDLE_FROM + channel > segments["prbs7"][1] + 2e-9
    assert segments["idle"][0] >= modes.IDLE_TO + channel + 3e-9
    assert modes.CM_REFERENCE[1] == modes.IDLE_FROM
    assert modes.CM_WINDOW == (modes.IDLE_FROM, segments["idle"][1])

    judged = [when for when, level in modes.STROBES if level is not None]
    assert len(judged) >= 6
    for when in judged:
        select = max(change for change, _ in modes.SELECTS if change <= when)
        assert when - select >= 8e-9 - 1e-15
        assert not modes.IDLE_FROM <= when + modes.DECISION_READ <= modes.IDLE_TO


# -----------------------------------------------------------------------------
# Segment decisions
# -----------------------------------------------------------------------------


def nrz(bits, start, edge=40e-12, step=5e-12, level=0.1):
    """A differential NRZ waveform with linear edges, bit k centred at start + (k + 0.5) UI."""
    time = numpy.arange(0, start + (len(bits) + 2) * UI, step)
    index = numpy.clip(numpy.floor((time - start) / UI).astype(int), 0, len(bits) - 1)
    target = numpy.where(numpy.asarray(bits)[index] == 1, level, -level)
    kernel = numpy.ones(int(edge / step)) / int(edge / step)
    return time, numpy.convolve(target, kernel, mode="same")


def test_segment_bits_known_answer():
    bits = prbs.prbs7(150)
    time, far = nrz(bits, 1e-9)
    received = modes.segment_bits(time, far, 1e-9 + 10 * UI, 1e-9 + 140 * UI)
    assert received.size in (129, 130)
    assert modes.compare_bits(received, prbs.prbs7(127), periodic=True)[1:] == (0, received.size)
    assert modes.compare_bits(received, prbs.prbs7(127), periodic=True)[0] == 10


# -----------------------------------------------------------------------------
# Window decisions
# -----------------------------------------------------------------------------


def strobed(levels, vdd=1.8, period=5e-9, high=2.5e-9, step=10e-12):
    """Strobe pulses and a latch output that takes each level at its strobe's rising edge."""
    time = numpy.arange(0, len(levels) * period + 1e-9, step)
    strobe = numpy.zeros_like(time)
    out = numpy.zeros_like(time)
    for k, level in enumerate(levels):
        rise = 0.5e-9 + k * period
        strobe[(time >= rise) & (time < rise + high)] = vdd
        out[time >= rise + 0.3e-9] = level * vdd
    return time, strobe, out


def test_window_decisions_known_answer():
    time, strobe, out = strobed([1, 0, 1, 1])
    assert modes.window_errors(time, strobe, out, 1.8, [None, 0, 1, 1]) == (0, 3)
    assert modes.window_errors(time, strobe, out, 1.8, [None, 1, 0, 1]) == (2, 3)
    assert modes.window_errors(time, strobe, out, 1.8, [0, 0, 1, 0]) == (2, 4)


def test_window_decision_read_after_the_edge():
    time, strobe, out = strobed([0, 1])
    assert modes.window_errors(time, strobe, out, 1.8, [0, 1], read_delay=1e-9) == (0, 2)
    assert modes.window_errors(time, strobe, out, 1.8, [0, 1], read_delay=0.1e-9) == (1, 2)


def test_window_missing_strobe_fails():
    time, strobe, out = strobed([0, 1, 1])
    with pytest.raises(ValueError):
        modes.window_errors(time, strobe, out, 1.8, [0, 1])
    with pytest.raises(ValueError):
        modes.window_errors(time, strobe, out, 1.8, [0, 1, 1], read_delay=6e-9)


def test_rising_edges_interpolated():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = numpy.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert numpy.allclose(modes.rising_edges(time, voltage, 0.25), [0.25, 3.5])


# -----------------------------------------------------------------------------
# Common-mode departure
# -----------------------------------------------------------------------------


def cm_wave(bumps, vcm=0.74, step=UI / 16):
    time = numpy.arange(0, 120 * UI + step / 2, step)
    value = numpy.full_like(time, vcm)
    for first, last, delta in bumps:
        value[(time >= first * UI) & (time <= last * UI)] += delta
    return time, value


def test_departure_of_either_sign_picks_the_larger():
    reference, window = (0.0, 40 * UI), (40 * UI, 120 * UI)
    time, vcm = cm_wave([(50, 60, 0.030), (80, 90, -0.040)])
    assert modes.cm_departure(time, vcm, reference, window) == pytest.approx(0.040, abs=1e-3)
    time, vcm = cm_wave([(50, 60, -0.040), (80, 90, 0.030)])
    assert modes.cm_departure(time, vcm, reference, window) == pytest.approx(0.040, abs=1e-3)


def test_departure_is_ui_averaged():
    reference, window = (0.0, 40 * UI), (40 * UI, 120 * UI)
    time, vcm = cm_wave([(60.0, 60.5, 0.030)])
    assert modes.cm_departure(time, vcm, reference, window) == pytest.approx(0.015, abs=2e-3)


def test_departure_against_the_reference_mean():
    time, vcm = cm_wave([(0, 40, 0.010)])
    assert modes.cm_departure(time, vcm, (0.0, 40 * UI), (40 * UI, 120 * UI)) == pytest.approx(0.010, abs=1e-3)


def test_departure_bad_input_fails():
    time, vcm = cm_wave([])
    with pytest.raises(ValueError):
        modes.cm_departure(time, vcm, (0.0, 40 * UI), (40 * UI, 200 * UI))
    vcm[100] = numpy.nan
    with pytest.raises(ValueError):
        modes.cm_departure(time, vcm, (0.0, 40 * UI), (40 * UI, 120 * UI))


# -----------------------------------------------------------------------------
# Far end from the pad voltages
# -----------------------------------------------------------------------------


def nrz_source(name, node, bits, one, zero, edge=30e-12, first=0.3e-9):
    level = [zero, one]
    points = [(0.0, level[bits[0]])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            points += [(first + k * UI - edge / 2, level[bits[k - 1]]), (first + k * UI + edge / 2, level[bits[k]])]
    return f"v{name} {node} 0 pwl(" + " ".join(f"{when:.6e} {value}" for when, value in points) + ")"


def test_far_end_from_the_pads_matches_one_deck(tmp_path):
    stop = 25e-9
    bits = prbs.prbs7(60)
    lines = ["* one deck: sources, pads, channel and far end",
             f".include {ROOT / 'channel/long.sp'}",
             nrz_source("sp", "sp", bits, 0.55, 0.25),
             nrz_source("sn", "sn", bits, 0.25, 0.55),
             "rsp sp txp 50", "rsn sn txn 50", "cpadp txp 0 200f", "cpadn txn 0 200f",
             "xchp txp rxp channel_long", "xchn txn rxn channel_long",
             "rfarp rxp rxc 50", "rfarn rxn rxc 50", "cfarp rxp 0 200f", "cfarn rxn 0 200f",
             f".tran 10p {stop:.4g}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "run", "wrdata pads.dat v(txp) v(txn)", "wrdata whole.dat v(rxp,rxn)", ".endc", ".end"]
    spicerun.run(tmp_path, "whole.sp", "\n".join(lines) + "\n", ("pads.dat", "whole.dat"))

    # the pads only as far as the far end needs them
    time, txp, txn = lane.read_columns(tmp_path / "pads.dat", ["v(txp)", "v(txn)"])
    keep = time <= lane.pads_stop(stop, "long")
    spicerun.run(tmp_path, "far.sp", lane.far_deck(tmp_path, "long", stop, time[keep], txp[keep], txn[keep]),
                 ("far.dat",))
    whole_time, whole = lane.read_columns(tmp_path / "whole.dat", ["v(rxp,rxn)"])
    far_time, far = lane.read_far(tmp_path)
    assert far_time[-1] >= stop
    assert numpy.max(numpy.abs(whole)) > 0.05
    assert numpy.max(numpy.abs(numpy.interp(whole_time, far_time, far) - whole)) < 1e-3


# -----------------------------------------------------------------------------
# Logic under d_cosim
# -----------------------------------------------------------------------------


def test_cosim_patterns_and_launch(tmp_path):
    vvp = modes.compile_logic(tmp_path)
    shutil.copy(modes.MISSION_WORDS, tmp_path / "mission_words.hex")
    period, first_edge, vdd = 16 * UI, 1.2e-9, 1.8
    changes = [(0.0, "prbs7"), (first_edge + 5.5 * period, "mission"), (first_edge + 16.5 * period, "prbs15"),
               (first_edge + 27.5 * period, "alt1010")]
    lines = ["d_cosim check of tx_pattern",
             f"vclk clk187 0 pulse(0 {vdd} {first_edge - 25e-12:.4g} 50p 50p {period / 2 - 50e-12:.5g} {period:.5g})"]
    lines += [line for line in modes.cosim_words(vdd, changes, vvp) if not line.startswith("xbw")]
    lines += [f"rw{bit} w{bit} 0 10k" for bit in range(16)]
    lines += [f".tran 10p {first_edge + 36 * period:.4g}", ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata words.dat " + " ".join(f"v(w{bit})" for bit in range(16)), ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "tx_pattern_cosim: running" in done.stdout

    data = numpy.loadtxt((tmp_path / "words.dat").read_text().split("\n")[1:])
    time, levels = data[:, 0], data[:, 1:]
    reads = first_edge + period * numpy.arange(36) + period / 2
    words = (numpy.array([numpy.interp(reads, time, levels[:, bit]) for bit in range(16)]).T > vdd / 2)
    stream = words.astype(numpy.uint8).reshape(-1)

    # each pattern, from the second word after its request
    for name, first, last in [("prbs7", 0, 5), ("mission", 7, 16), ("prbs15", 18, 27), ("alt1010", 29, 36)]:
        expected, periodic = modes.expected_stream(name)
        assert modes.compare_bits(stream[16 * first:16 * last], expected, periodic)[1] == 0, name
    assert list(stream[:16]) == list(prbs.prbs7(16))

    # words reach the buffers 0.3 to 2.0 ns after the clock edge
    changed = numpy.flatnonzero(numpy.diff(levels[:, 6] > vdd / 2))
    after = (time[changed] - first_edge) % period
    assert numpy.all((after > 0.3e-9) & (after < 2.0e-9 - 0.2e-9))


def test_cosim_loads_from_a_folder_with_capitals(tmp_path):
    # ngspice folds the deck to lower case, so an absolute path with capitals
    # never reaches d_cosim; the bench names the logic from its run folder
    bench = tmp_path / "CleanClone" / "modes"
    run_folder = bench / "run_long"
    run_folder.mkdir(parents=True)
    vvp = modes.compile_logic(bench)
    shutil.copy(modes.MISSION_WORDS, run_folder / "mission_words.hex")
    vdd, period = 1.8, 16 * UI
    lines = ["d_cosim from a folder with capitals",
             f"vclk clk187 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50e-12:.5g} {period:.5g})"]
    lines += [line for line in modes.cosim_words(vdd, [(0.0, "prbs7")], os.path.relpath(vvp, run_folder))
              if not line.startswith("xbw")]
    lines += [f"rw{bit} w{bit} 0 10k" for bit in range(16)]
    lines += [f".tran 10p {4 * period:.4g}", ".control", "run", ".endc", ".end"]
    (run_folder / "check.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=run_folder, capture_output=True, text=True)
    assert done.returncode == 0 and "tx_pattern_cosim: running" in done.stdout
