# ==============================================================================
# test_stateye.py  Known-answer cases for the statistical eye and tap search
# ==============================================================================

import numpy as np
import pytest
from scipy.special import ndtri

from dipdrive import link, stateye

UI = link.UI
PER_UI = 64
STEP = UI / PER_UI

# A level sits Q^-1(2e-12) sigma inside the 1e-12 contour, because half the
# bits are of each sign, and further with each ISI cursor that halves the
# odds of the worst pattern.
MARGIN = -ndtri(2e-12)


def margin(cursors):
    return -ndtri(2e-12 * 2 ** cursors)


def cursors_pulse(values, lead=4):
    """A pulse of flat one-UI cursors, values[0] in UI 0 after `lead` zero UIs."""
    pulse = np.zeros((lead + len(values) + 4) * PER_UI)
    for n, value in enumerate(values):
        pulse[(lead + n) * PER_UI:(lead + n + 1) * PER_UI] = value
    return pulse


# ------------------------------------------------------------------------------
# Height
# ------------------------------------------------------------------------------

def test_noise_eye_height_from_erfc():
    eye = stateye.statistical_eye(cursors_pulse([0.1]), STEP, noise=2e-3, jitter=0.0)
    assert eye.height == pytest.approx(0.1 - 2 * MARGIN * 2e-3, abs=0.02e-3)
    assert eye.best_threshold == pytest.approx(0.0, abs=1e-9)


def test_noise_eye_height_scales_with_noise():
    eye = stateye.statistical_eye(cursors_pulse([0.1]), STEP, noise=4e-3, jitter=0.0)
    assert eye.height == pytest.approx(0.1 - 2 * MARGIN * 4e-3, abs=0.05e-3)


@pytest.mark.parametrize("values", [[0.2, -0.06], [-0.06, 0.2], [0.2, 0.06], [0.06, 0.2]])
def test_two_cursor_isi(values):
    # 0.2 V main and 0.06 V one UI before or after it: the inner levels are
    # 0.1 - 0.03 on each side.
    eye = stateye.statistical_eye(cursors_pulse(values), STEP, noise=1e-3, jitter=0.0)
    assert eye.height == pytest.approx(0.2 - 0.06 - 2 * margin(1) * 1e-3, abs=0.02e-3)


def test_three_cursors_add():
    eye = stateye.statistical_eye(cursors_pulse([-0.02, 0.2, 0.05, 0.01]), STEP, noise=1e-3, jitter=0.0)
    assert eye.height == pytest.approx(0.2 - 0.02 - 0.05 - 0.01 - 2 * margin(3) * 1e-3, abs=0.02e-3)


def test_small_cursor_tail_by_cumulants():
    # forty cursors of 40 uV, below the exact set, add 1.6 mV to the worst case
    tail = [40e-6] * 40
    eye = stateye.statistical_eye(cursors_pulse([0.2] + tail), STEP, noise=2e-3, jitter=0.0)
    exact = 0.2 - 2 * MARGIN * np.sqrt(4e-6 + 40 * 20e-6 ** 2)
    assert eye.height == pytest.approx(exact, abs=0.05e-3)


# ------------------------------------------------------------------------------
# Width and jitter
# ------------------------------------------------------------------------------

def test_jitter_closes_a_flat_eye():
    # A flat one-UI pulse is open over the whole UI without jitter. With it
    # each wall moves in by Q^-1(2e-12) sigma.
    step = UI / 128
    pulse = np.zeros(12 * 128)
    pulse[4 * 128:5 * 128] = 0.4
    quiet = stateye.statistical_eye(pulse, step, noise=1e-3, jitter=0.0)
    jittered = stateye.statistical_eye(pulse, step, noise=1e-3, jitter=2e-12)
    assert quiet.width_ui == pytest.approx(1.0, abs=1.5 / 128)
    assert jittered.width_ui == pytest.approx(1 - 2 * MARGIN * 2e-12 / UI, abs=0.002)
    assert jittered.height == pytest.approx(0.4 - 2 * MARGIN * 1e-3, abs=0.05e-3)


def test_width_of_a_triangle():
    # A triangle of 2 UI base peaking at 0.2 V: the +1 level is 0.1 (1 - |t|/UI)
    # and the neighbour adds +-0.1 |t|/UI, so the inner level is
    # 0.1 - 0.2 |t|/UI. At threshold 0 both signs count, so the wall is
    # MARGIN sigma in. Walls this steep are only resolved to a phase step.
    pulse = np.zeros(12 * PER_UI)
    ramp = np.arange(PER_UI + 1) / PER_UI
    pulse[4 * PER_UI:5 * PER_UI + 1] = 0.2 * ramp
    pulse[5 * PER_UI:6 * PER_UI + 1] = 0.2 * ramp[::-1]
    noise = 1e-3
    eye = stateye.statistical_eye(pulse, STEP, noise=noise, jitter=0.0)
    expected = 2 * (0.1 - MARGIN * noise) / 0.2
    assert eye.width_ui == pytest.approx(expected, abs=1 / PER_UI)
    assert eye.best_phase == pytest.approx(0.0, abs=STEP)


# ------------------------------------------------------------------------------
# Bathtub
# ------------------------------------------------------------------------------

def test_bathtub_has_walls_and_a_floor():
    pulse = cursors_pulse([0.2])
    eye = stateye.statistical_eye(pulse, STEP, noise=1e-3, jitter=2e-12)
    phase, ber = eye.bathtub
    assert ber.max() == pytest.approx(0.5, rel=0.01)
    assert ber.min() <= stateye.FLOOR
    assert phase[0] == pytest.approx(-UI - 0 * STEP) and phase[-1] == pytest.approx(UI)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["empty", "nan", "negative", "two rows", "short"])
def test_garbled_pulse_raises(case):
    pulse = cursors_pulse([0.2])
    bad = {"empty": np.array([]), "nan": np.where(np.arange(pulse.size) == 300, np.nan, pulse),
           "negative": -pulse, "two rows": np.stack([pulse, pulse]), "short": pulse[:3]}[case]
    with pytest.raises(ValueError):
        stateye.statistical_eye(bad, STEP)


@pytest.mark.parametrize("settings", [{"noise": 0.0}, {"jitter": -1e-12}, {"target": 0.7}, {"target": 1e-20}])
def test_bad_settings_raise(settings):
    with pytest.raises(ValueError):
        stateye.statistical_eye(cursors_pulse([0.2]), STEP, **settings)


def test_step_must_divide_the_ui():
    with pytest.raises(ValueError):
        stateye.statistical_eye(cursors_pulse([0.2]), STEP * 1.01)


# ------------------------------------------------------------------------------
# Tap search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rows", [
    [(0, 0, 0.60, 0.10), (1, 3, 0.50, 0.20), (3, 15, 0.40, 0.30)],
    [(3, 15, 0.40, 0.30), (1, 3, 0.50, 0.20), (0, 0, 0.60, 0.10)],
])
def test_pick_widest_in_both_orders(rows):
    assert stateye.pick(rows) == (0, 0)


@pytest.mark.parametrize("rows", [
    [(2, 7, 0.600, 0.10), (1, 4, 0.595, 0.12), (0, 1, 0.50, 0.30)],
    [(0, 1, 0.50, 0.30), (1, 4, 0.595, 0.12), (2, 7, 0.600, 0.10)],
])
def test_pick_taller_of_tied_widths_in_both_orders(rows):
    assert stateye.pick(rows) == (1, 4)


def test_pick_refuses_an_empty_table():
    with pytest.raises(ValueError):
        stateye.pick([])


def flat_taps(before, after):
    """Far-end taps of flat cursors: main with pre and post ISI, ideal post and pre taps."""
    time = -4 * UI + STEP * np.arange(16 * PER_UI)
    unit = 0.01

    def block(n, value):
        return np.where((time >= n * UI - 1e-18) & (time < (n + 1) * UI - 1e-18), value, 0.0)

    main = block(-1, unit * before) + block(0, unit) + block(1, unit * after)
    return link.FarEnd(channel="flat", time=time, main=main, post=-block(0, unit), pre=-block(0, unit))


@pytest.mark.parametrize("before, after, best", [
    (0.0, 0.0, (0, 0)),               # first in table order
    (3 / 34, 15 / 34, (3, 15)),       # last in table order
    (1 / 45, 6 / 45, (1, 6)),
])
def test_search_finds_the_preset_that_cancels_isi(before, after, best):
    preset, eye, table = stateye.search(flat_taps(before, after), noise=2e-3, jitter=0.0)
    assert preset == best
    assert len(table) == 64 and table[0][:2] == (0, 0) and table[-1][:2] == (3, 15)
    main = 52 - sum(best)
    assert eye.height == pytest.approx(0.01 * main - 2 * MARGIN * 2e-3, abs=0.05e-3)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def test_plots_are_written(tmp_path):
    eye = stateye.statistical_eye(cursors_pulse([0.2, 0.03]), STEP, noise=2e-3, jitter=2e-12)
    stateye.plot_eye(eye, tmp_path / "eye.png", "test eye")
    stateye.plot_bathtub(eye, tmp_path / "bathtub.png", "test bathtub")
    for name in ("eye.png", "bathtub.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
