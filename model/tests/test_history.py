# ==============================================================================
# test_history.py  Model waveform of a lane's own bit history
# ==============================================================================

import numpy as np
import pytest

from dipdrive import edges, history, link, measure, prbs

UI = link.UI
PER_UI = 32
STEP = UI / PER_UI
DELAY = 10 * UI


def smooth_model(shift=0.0):
    """Edge model with tanh edges; boundaries after a single bit move by shift."""
    time = -2 * UI + STEP * np.arange(12 * PER_UI)
    rise = 0.5 * (1 + np.tanh((time - 0.3 * UI) / (0.12 * UI)))
    fall = 0.5 * (1 + np.tanh((time - 1.3 * UI) / (0.12 * UI)))
    pulse = 0.4 * (rise - fall)
    start = time[0] + STEP * 16
    correction = np.zeros((edges.CLASSES, edges.LAGS * PER_UI))
    local = start + STEP * np.arange(correction.shape[1])
    for code in range(edges.CLASSES):
        before2, before, current, _ = edges.class_bits(code)
        if current != before and before2 != before:
            step = 0.4 * (current - 0.5) * 2
            moved = 0.5 * (1 + np.tanh((local - 0.3 * UI - shift) / (0.12 * UI)))
            still = 0.5 * (1 + np.tanh((local - 0.3 * UI) / (0.12 * UI)))
            correction[code] = step * (moved - still)
    return edges.EdgeModel(time=time, pulse=pulse, edge=np.zeros_like(time), correction=correction,
                           start=start, pre=0, post=0)


def ideal_far(model, gain=0.5):
    """FarEdges of a channel that halves and delays by DELAY."""
    pads = edges.class_pads(model)
    samples = int(round(DELAY / STEP))
    size = pads.shape[1] + samples + 4 * PER_UI
    responses = np.zeros((edges.CLASSES, size))
    responses[:, samples:samples + pads.shape[1]] = gain * pads
    pulse = np.zeros(size)
    pulse[samples:samples + model.pulse.size] = gain * model.pulse
    return edges.FarEdges(channel="ideal", time=model.time[0] + STEP * np.arange(size),
                          responses=responses, pulse=pulse)


def unit_pulses(model):
    """Per-unit pulses whose 52 units give the model's pulse on every tap."""
    unit = model.pulse / 52
    return {"time": model.time, "main": unit, "post": unit, "pre": unit, "r_term": 50.0, "c_pad": 1e-15}


def lane_of(model, far, bits, origin):
    """A lane's time axis, far end and pads, driven by the model itself."""
    pad_time, pads = edges.pad_waveform(model, bits, before=bits[0])
    far_time, far_end = edges.far_waveform(far, bits)
    time = np.arange(0, (bits.size - 20) * UI, STEP / 2)
    return (time, np.interp(time, far_time + origin, far_end), np.interp(time, pad_time + origin, pads))


# ------------------------------------------------------------------------------
# Classes
# ------------------------------------------------------------------------------

def test_classes_hold_four_bits():
    bits = np.array([1, 0, 1, 1])
    # boundary 0: zeros before, d0 1, d1 0
    assert list(edges.classes(bits)) == [0b0010, 0b0101, 0b1011, 0b0111]


def test_transitions_split_by_run_length():
    bits = np.array([0, 0, 1, 0, 0, 0, 1, 1, 0])
    split = edges.transitions(bits)
    assert list(split[edges.SINGLE]) == [3]
    assert list(split[edges.RUN]) == [2, 6, 8]


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_fit_recovers_a_run_length_delay():
    truth = smooth_model(shift=-0.05 * UI)
    bits = prbs.prbs7(127)
    time, pads = edges.pad_waveform(truth, bits)
    pulses = unit_pulses(truth)
    model = edges.fit(pulses, 0, 0, time, pads, bits)
    fitted_time, fitted = edges.pad_waveform(model, bits)
    assert np.max(np.abs(np.interp(time, fitted_time, fitted) - pads)[time < 120 * UI]) < 1e-6

    delay = edges.crossing_delay(model.time, model.pulse)
    measured = edges.run_length_delay(time, pads, bits, delay)
    assert measured == pytest.approx(0.05 * UI, abs=0.5e-12)
    linear_time, linear = edges.pad_waveform(model, bits, linear=True)
    assert abs(edges.run_length_delay(linear_time, linear, bits, delay)) < 0.5e-12


def test_fit_separates_an_even_odd_skew():
    truth = smooth_model(shift=-0.05 * UI)
    offset = 0.02 * np.sin(np.linspace(0, np.pi, truth.correction.shape[1]))
    truth = edges.EdgeModel(time=truth.time, pulse=truth.pulse, edge=truth.edge, correction=truth.correction,
                            start=truth.start, pre=0, post=0, parity=np.tile(offset, (edges.CLASSES, 1)))
    bits = prbs.prbs9(96)
    time, pads = edges.pad_waveform(truth, bits, parity=True)
    pulses = unit_pulses(truth)
    model = edges.fit(pulses, 0, 0, time, pads, bits)
    assert model.fit_rms < 1e-6
    check = prbs.prbs7(127)
    for parity in (True, False):
        truth_time, expected = edges.pad_waveform(truth, check, parity=parity)
        fitted_time, fitted = edges.pad_waveform(model, check, parity=parity)
        assert np.max(np.abs(fitted - expected)[truth_time < 120 * UI]) < 1e-6


def test_fit_refuses_a_run_that_leaves_terms_undetermined():
    truth = smooth_model()
    bits = prbs.prbs7(24)
    time, pads = edges.pad_waveform(truth, bits)
    pulses = unit_pulses(truth)
    with pytest.raises(ValueError, match="identifiable"):
        edges.fit(pulses, 0, 0, time, pads, bits)


def test_fit_refuses_a_run_off_the_grid():
    truth = smooth_model()
    bits = prbs.prbs7(64)
    time, pads = edges.pad_waveform(truth, bits)
    pulses = unit_pulses(truth)
    with pytest.raises(ValueError):
        edges.fit(pulses, 0, 0, time[::3], pads[::3], bits)


# ------------------------------------------------------------------------------
# Statistical eye
# ------------------------------------------------------------------------------

def test_class_eye_matches_the_linear_eye_without_corrections():
    from dipdrive import stateye

    model = smooth_model()
    model = edges.EdgeModel(time=model.time, pulse=model.pulse, edge=model.edge,
                            correction=np.zeros_like(model.correction), start=model.start, pre=0, post=0)
    far = ideal_far(model)
    ours = edges.statistical_eye(far)
    reference = stateye.statistical_eye(far.pulse, STEP)
    assert ours.width_ui == pytest.approx(reference.width_ui, abs=2e-3)
    assert ours.height == pytest.approx(reference.height, abs=0.1e-3)


def test_class_eye_narrows_with_a_run_length_delay():
    still = edges.statistical_eye(ideal_far(smooth_model()))
    moved = edges.statistical_eye(ideal_far(smooth_model(shift=-0.1 * UI)))
    assert moved.width_ui < still.width_ui - 0.05


# ------------------------------------------------------------------------------
# Lane history
# ------------------------------------------------------------------------------

def test_pad_bits_read_the_history_from_time_zero():
    model = smooth_model()
    far = ideal_far(model)
    bits = np.concatenate((np.ones(20, dtype=np.uint8), prbs.prbs7(200)))
    time, _, pads = lane_of(model, far, bits, origin=-0.37e-9)
    first, read = history.pad_bits(time, pads, 20e-9, time[-1])
    assert first <= time[0] + UI
    lead = int(round((first - (-0.37e-9 + 0.3 * UI)) / UI))
    assert np.array_equal(read, bits[lead:lead + read.size])


def test_lane_eye_of_the_model_itself_is_exact():
    model = smooth_model(shift=-0.04 * UI)
    far = ideal_far(model)
    bits = np.concatenate((np.ones(30, dtype=np.uint8), prbs.prbs7(300)))
    time, far_lane, pads = lane_of(model, far, bits, origin=0.21e-9)
    start, stop = 20e-9, 20e-9 + 200 * UI

    centre = start + measure.eye(time, far_lane, UI, start, stop)["best_phase"]
    count = int((stop - centre) / UI)
    received = measure.sample_bits(time, far_lane, UI, centre - start, start, count)
    offset, errors, _, _ = measure.align_prbs(received, prbs.prbs7(127))
    assert errors == 0
    frame = centre - UI / 2
    frames = int((stop - frame) / UI)
    sent = prbs.prbs7(127)[(offset + np.arange(frames)) % 127]
    lane = measure.eye(time, far_lane, UI, frame, frame + frames * UI, bits=sent)

    height, width, residual = history.lane_eye(model, far, time, far_lane, pads, start, stop, sent)
    assert height == pytest.approx(lane["height"], abs=0.2e-3)
    assert width == pytest.approx(lane["width_ui"], abs=0.01)
    assert residual < 0.2e-3
