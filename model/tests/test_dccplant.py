# ==============================================================================
# test_dccplant.py  Known-answer cases for the duty-cycle plant measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from dccplant import (CLOCK_PERIOD, CODE_BITS, CODE_EDGE, CODE_PHASE, COARSE_SETTLE, FINE_SETTLE,  # noqa: E402
                      LOGIC_PERIOD, OFFSET_DECK, OFFSET_SEEDS, REGISTER_DELAY, STARTUP, PlantError, balance_code,
                      check_changes, code_source, decision_threshold, edge_times, figures, fine_codes,
                      largest_step, offset_deck, offset_figures, offset_statistics, offsets, period_widths,
                      printed_offset, read_data, sample_header, schedule, skew_and_vdiff, time_constants,
                      trapezoid)

VDD = 1.8
EDGE = 40e-12


def wave(first_rise, high, stop, edge=EDGE, step=1e-12, fall=None):
    """1010 wave with linear 0 to VDD ramps centred on its crossings."""
    fall = edge if fall is None else fall
    corners_t, corners_v = [], []
    start = first_rise - 2 * CLOCK_PERIOD
    while start < stop + CLOCK_PERIOD:
        corners_t += [start - edge / 2, start + edge / 2, start + high - fall / 2, start + high + fall / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
        start += CLOCK_PERIOD
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, corners_t, corners_v)


# ------------------------------------------------------------------------------
# Skew and averages
# ------------------------------------------------------------------------------

def test_known_duty_gives_known_skew_and_vdiff():
    t, main = wave(0.1e-9, 300e-12, 5e-9)
    _, mainb = wave(0.1e-9 + 290e-12, 380e-12, 5e-9)
    skew, vdiff = skew_and_vdiff(t, main, mainb, VDD, 0.5e-9, 4.5e-9, CLOCK_PERIOD)
    assert skew == pytest.approx(2 * 300 - CLOCK_PERIOD * 1e12, abs=0.05)
    assert vdiff == pytest.approx(VDD * (300e-12 - 380e-12) / CLOCK_PERIOD * 1e3, abs=0.2)


def test_swapped_inputs_flip_the_vdiff_sign():
    t, main = wave(0.1e-9, 360e-12, 5e-9)
    _, mainb = wave(0.1e-9 + 360e-12, 306.667e-12, 5e-9)
    _, forward = skew_and_vdiff(t, main, mainb, VDD, 0.5e-9, 4.5e-9, CLOCK_PERIOD)
    _, backward = skew_and_vdiff(t, mainb, main, VDD, 0.5e-9, 4.5e-9, CLOCK_PERIOD)
    assert forward == pytest.approx(VDD * 53.333e-12 / CLOCK_PERIOD * 1e3, abs=0.2)
    assert backward == pytest.approx(-forward, abs=0.05)


def test_even_starts_at_the_rising_crossing():
    # the window opens inside a high phase, which must not count as an even UI
    t, main = wave(0.1e-9, 250e-12, 5e-9)
    even, odd, first, _ = period_widths(t, main, VDD / 2, 0.2e-9, 4.5e-9, CLOCK_PERIOD)
    assert first == pytest.approx(0.1e-9 + CLOCK_PERIOD, abs=1e-13)
    assert np.allclose(even, 250e-12, atol=0.05e-12)
    assert np.allclose(odd, CLOCK_PERIOD - 250e-12, atol=0.05e-12)


def test_edge_times_tell_rise_from_fall():
    t, main = wave(0.1e-9, 300e-12, 5e-9, edge=50e-12, fall=100e-12)
    rise, fall = edge_times(t, main, 0.0, VDD, 0.5e-9, 4.5e-9)
    assert rise == pytest.approx(0.6 * 50e-12, abs=0.1e-12)
    assert fall == pytest.approx(0.6 * 100e-12, abs=0.1e-12)


# ------------------------------------------------------------------------------
# Balance, steps and decision thresholds
# ------------------------------------------------------------------------------

def test_balance_between_unequal_neighbours_both_orders():
    codes = [28, 30, 31, 32, 36]
    assert balance_code(codes, [-30.0, -10.0, -4.0, 2.0, 20.0]) == pytest.approx(31 + 4 / 6)
    assert balance_code(codes, [30.0, 10.0, 4.0, -2.0, -20.0]) == pytest.approx(31 + 4 / 6)


def test_balance_needs_one_sign_change():
    with pytest.raises(PlantError):
        balance_code([0, 1, 2], [1.0, 2.0, 3.0])
    with pytest.raises(PlantError):
        balance_code([0, 1, 2, 3], [-1.0, 1.0, -1.0, 1.0])


def test_largest_step_takes_adjacent_codes_only():
    codes = [0, 16, 40, 41, 42, 43]
    skew = [-100.0, -20.0, 10.0, 13.0, 19.0, 21.0]
    assert largest_step(codes, skew) == pytest.approx(6.0)
    assert largest_step(codes, [-s for s in skew]) == pytest.approx(6.0)


def test_ranges_run_from_the_reset_code_to_both_ends():
    decided = {"codes": [96, 97], "dcd_out": [0, 1]}
    plant = {"codes": [0, 64, 96, 97, 127],
             "skew_ps": [-180.0, -70.0, -2.0, 0.5, 40.0],
             "vdiff_mv": [-95.0, -37.0, -1.0, 0.3, 21.0],
             "decisions": {"0": decided, "1": decided}}
    values = figures(plant)
    assert values["dcc_range_low_ps"] == pytest.approx(110.0)
    assert values["dcc_range_high_ps"] == pytest.approx(110.0)
    assert values["dcc_step_max_ps"] == pytest.approx(2.5)
    without_top = dict(plant, codes=[0, 64, 96, 97, 126])
    assert figures(without_top)["dcc_range_high_ps"] is None


def test_fine_codes_stay_inside_the_range():
    codes, null = fine_codes([64, 96, 127], [-40.0, -20.0, 0.2])
    assert null == pytest.approx(96 + 31 * 20 / 20.2)
    assert codes == [125, 126, 127]
    codes, _ = fine_codes([64, 96, 127], [-10.0, 22.0, 50.0])
    assert codes == [73, 74, 75]


def test_top_code_bit_follows_the_code():
    assert CODE_BITS == 7
    text = code_source(6, [64, 96, 127, 0], [1e-9, 2e-9, 3e-9], VDD)
    numbers = np.array(text[4:-1].split(), dtype=float).reshape(-1, 2)
    expected = [[0.0, VDD], [3e-9 - CODE_EDGE / 2, VDD], [3e-9 + CODE_EDGE / 2, 0.0]]
    assert np.allclose(numbers, expected, rtol=1e-6, atol=1e-15)


@pytest.mark.parametrize("settle", [COARSE_SETTLE, FINE_SETTLE])
def test_changes_keep_one_phase_of_clk187(settle):
    changes, windows = schedule(4, settle)
    periods = [(change - CODE_PHASE) / LOGIC_PERIOD for change in changes]
    assert np.allclose(periods, np.round(periods), atol=1e-9)
    assert windows[0][0] >= STARTUP
    assert windows[0][1] == pytest.approx(changes[0])
    for k, (start, stop) in enumerate(windows[1:]):
        assert start == pytest.approx(changes[k] + REGISTER_DELAY + settle)
        assert stop <= (changes[k + 1] if k + 1 < len(changes) else math.inf)


def test_change_while_clk187_is_high_raises():
    t = np.arange(0.0, 20e-9, 1e-12)
    clk187 = np.where((t - 1.5e-9) % LOGIC_PERIOD < LOGIC_PERIOD / 2, VDD, 0.0)
    check_changes(t, clk187, VDD, [5.7e-9, 11.033e-9])
    with pytest.raises(PlantError, match="clk187 high"):
        check_changes(t, clk187, VDD, [3.0e-9])


def test_threshold_and_polarity_both_orders():
    codes = [40, 41, 42, 43]
    vdiff = [-20.0, -8.0, 6.0, 18.0]
    assert decision_threshold(codes, vdiff, [0, 0, 1, 1]) == (pytest.approx(-1.0), 1)
    assert decision_threshold(codes, vdiff, [1, 1, 0, 0]) == (pytest.approx(-1.0), -1)
    assert decision_threshold(codes, vdiff, [1, 1, 1, 1]) == (None, 0)


# ------------------------------------------------------------------------------
# Filter time constant
# ------------------------------------------------------------------------------

def test_single_pole_gives_its_time_constant():
    tau = 160e-9
    t = np.linspace(0, 3e-6, 30001)
    v = np.where(t < 10e-9, 0.0, 0.02 * (1 - np.exp(-(t - 10e-9) / tau)))
    mean_delay, tail = time_constants(t, v, 10e-9, 0.02)
    assert mean_delay == pytest.approx(tau, rel=2e-3)
    assert tail == pytest.approx(tau, rel=2e-3)


def test_two_poles_add_in_the_mean_delay():
    t = np.linspace(0, 3e-6, 30001)
    slow, fast = 150e-9, 10e-9
    shape = 1 - (slow * np.exp(-t / slow) - fast * np.exp(-t / fast)) / (slow - fast)
    mean_delay, tail = time_constants(t, 0.02 * shape, 0.0, 0.02)
    assert mean_delay == pytest.approx(slow + fast, rel=2e-3)
    assert slow < tail < slow + fast


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def test_garbled_waveforms_raise():
    t, main = wave(0.1e-9, 300e-12, 5e-9)
    _, mainb = wave(0.4e-9, 360e-12, 5e-9)
    broken = main.copy()
    broken[2000] = np.nan
    with pytest.raises(PlantError):
        skew_and_vdiff(t, broken, mainb, VDD, 0.5e-9, 4.5e-9, CLOCK_PERIOD)
    with pytest.raises(PlantError):
        skew_and_vdiff(t[::-1], main, mainb, VDD, 0.5e-9, 4.5e-9, CLOCK_PERIOD)
    with pytest.raises(PlantError):
        skew_and_vdiff(t, np.full(t.size, VDD), mainb, VDD, 0.5e-9, 4.5e-9, CLOCK_PERIOD)
    with pytest.raises(PlantError):
        skew_and_vdiff(t, main, mainb, VDD, 0.5e-9, 9e-9, CLOCK_PERIOD)
    with pytest.raises(PlantError):
        skew_and_vdiff(t, main, mainb, VDD, 0.5e-9, 4.5e-9, 2 * CLOCK_PERIOD)


def test_missing_pulse_raises():
    t, main = wave(0.1e-9, 300e-12, 5e-9)
    main[(t > 1.4e-9) & (t < 1.9e-9)] = 0.0
    with pytest.raises(PlantError):
        period_widths(t, main, VDD / 2, 0.5e-9, 4.5e-9, CLOCK_PERIOD)


def test_unsettled_filter_raises():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.02 * (1 - np.exp(-t / 400e-9))
    with pytest.raises(PlantError):
        time_constants(t, v, 0.0, 0.02)


def test_tables_must_be_ascending_and_finite():
    with pytest.raises(PlantError):
        balance_code([2, 1, 0], [-1.0, 0.5, 1.0])
    with pytest.raises(PlantError):
        balance_code([0, 1, 2], [-1.0, math.nan, 1.0])
    with pytest.raises(PlantError):
        decision_threshold([0, 1, 2], [-1.0, 0.0, 1.0], [0, 2, 1])
    with pytest.raises(PlantError):
        decision_threshold([0, 1, 2, 3], [-1.0, 0.0, 1.0, 2.0], [0, 1, 0, 1])


def test_wrdata_columns_are_checked(tmp_path):
    good = tmp_path / "good.dat"
    rows = ["time v(main) v(mainb)"] + [f"{k * 1e-12:e} {0.1 * k:e} {-0.1 * k:e}" for k in range(20)]
    good.write_text("\n".join(rows) + "\n")
    t, main, mainb = read_data(good, ["v(main)", "v(mainb)"])
    assert t.size == 20 and main[3] == pytest.approx(0.3) and mainb[3] == pytest.approx(-0.3)
    with pytest.raises(PlantError):
        read_data(good, ["v(mainb)", "v(main)"])
    with pytest.raises(PlantError):
        read_data(tmp_path / "missing.dat", ["v(main)", "v(mainb)"])
    short = tmp_path / "short.dat"
    short.write_text("\n".join(rows[:5]) + "\n")
    with pytest.raises(PlantError):
        read_data(short, ["v(main)", "v(mainb)"])


# ------------------------------------------------------------------------------
# Decision stimulus
# ------------------------------------------------------------------------------

def test_trapezoid_keeps_the_measured_crossings_and_mean():
    text = trapezoid(0.3e-9, 310e-12, 60e-12, 70e-12, VDD, 6e-9)
    numbers = np.array(text[4:-1].split(), dtype=float).reshape(-1, 2)
    t = np.arange(0.0, 6e-9, 0.5e-12)
    v = np.interp(t, numbers[:, 0], numbers[:, 1])
    even, odd, first, last = period_widths(t, v, VDD / 2, 0.1e-9, 5.9e-9, CLOCK_PERIOD)
    assert first == pytest.approx(0.3e-9, abs=0.1e-12)
    assert np.allclose(even, 310e-12, atol=0.1e-12)
    inside = (t >= first) & (t <= last)
    mean = np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    assert mean == pytest.approx(VDD * 310e-12 / CLOCK_PERIOD, abs=1e-3)


# ------------------------------------------------------------------------------
# Detector offset
# ------------------------------------------------------------------------------

SIGNOFF_HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/continuous/models_fet.spice
.option seed=1 reltol=1e-3
.temp 27
.param vdd=1.8
"""


def test_offset_statistics_take_the_sample_sigma():
    # mean 2, sample sigma (n - 1) exactly 2, population sigma 1.73
    offset = offset_statistics([1, 2, 3, 4], [0.0, 2.0, 4.0, 2.0])
    assert offset["mean"] == 2.0
    assert offset["sigma"] == pytest.approx(math.sqrt(8 / 3), abs=1e-3)
    assert offset["low"] == pytest.approx(2.0 - 3 * math.sqrt(8 / 3), abs=1e-3)
    assert offset["high"] == pytest.approx(2.0 + 3 * math.sqrt(8 / 3), abs=1e-3)
    assert offset["seeds"] == [1, 2, 3, 4] and offset["samples"] == [0.0, 2.0, 4.0, 2.0]
    printed = offset_figures({"detector_offset_mv": offset})
    assert printed["dcc_offset_high_mv"] == offset["high"] and printed["dcc_offset_low_mv"] == offset["low"]
    assert printed["dcc_offset_seed3_mv"] == 4.0 and len(printed) == 8
    with pytest.raises(PlantError):
        offset_statistics([1], [3.0])
    with pytest.raises(PlantError):
        offset_statistics([1, 2, 3], [3.0, 4.0])


def test_seeds_are_sixteen_and_distinct():
    assert len(OFFSET_SEEDS) == 16 and len(set(OFFSET_SEEDS)) == 16 and min(OFFSET_SEEDS) >= 1


def test_printed_offset_must_appear_once():
    log = "Circuit: * run\noffset_mv = -6.83594\noffset_swapped_mv = 8.00781\nwindow_errors = 0\n"
    assert printed_offset(log, "offset_1.sp") == pytest.approx(-6.83594)
    with pytest.raises(PlantError):
        printed_offset("no flip of dcd_out within 200 mV with swap = 0\noffset_swapped_mv = 1.0\n", "x")
    with pytest.raises(PlantError):
        printed_offset("offset_mv = 1.0\noffset_mv = 2.0\n", "x")
    with pytest.raises(PlantError):
        printed_offset("offset_mv = nan\n", "x")


def test_sample_header_switches_mismatch_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(SIGNOFF_HEADER)
    text = sample_header(header, tmp_path, 7).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and ".option seed=7 reltol=1e-3\n" in text
    assert text.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0").replace("seed=7", "seed=1") == SIGNOFF_HEADER


def test_header_without_mismatch_lines_fails(tmp_path):
    for text in (SIGNOFF_HEADER.replace(".option seed=1 reltol=1e-3\n", ".option reltol=1e-3\n"),
                 SIGNOFF_HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                 ".include models.spice\n.temp 27\n"):
        header = tmp_path / "header.spice"
        header.write_text(text)
        with pytest.raises(PlantError):
            sample_header(header, tmp_path, 3)


def test_offset_deck_keeps_the_bench_deck(tmp_path):
    text = offset_deck(tmp_path / "h.spice", tmp_path / "cells.spice")
    lines = text.split("\n")
    original = OFFSET_DECK.read_text().split("\n")
    assert lines[0] == original[0]
    assert lines[1:3] == [f".include {tmp_path / 'h.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert lines[3:] == original[1:]


def test_offset_deck_resolves_root(tmp_path, monkeypatch):
    import dccplant
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/circuits/a.sp\n.include ${ROOT}/b.sp\n.end\n")
    monkeypatch.setattr(dccplant, "OFFSET_DECK", deck)
    root = Path(__file__).resolve().parents[2]
    text = offset_deck(tmp_path / "h.spice", tmp_path / "cells.spice")
    assert f".include {root}/circuits/a.sp\n.include {root}/b.sp\n" in text and "$" not in text


def test_failed_sample_fails_the_plant(tmp_path):
    # a netlist without tx_dcd: ngspice stops on the unknown subcircuit
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    with pytest.raises(PlantError, match="seed 2"):
        offsets({2: sample_header(header, tmp_path, 2)}, netlist, tmp_path)
