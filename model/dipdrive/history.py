# ==============================================================================
# history.py  Model waveform of a lane's own bit history
# ==============================================================================

import numpy as np

from dipdrive import edges, link, measure

UI = link.UI


def crossings(time, voltage, start=-np.inf, stop=np.inf):
    """Times at which voltage changes sign, interpolated, within start to stop."""
    above = voltage > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = -voltage[index] / (voltage[index + 1] - voltage[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times[(times >= start) & (times <= stop)]


def pad_bits(time, pads, start, stop):
    """Bits at the pads from time zero on the UI grid of their crossings within start to stop.

    The grid phase is the circular mean of the crossings. Each bit is the
    sign of the pads at mid-UI, which is main's own, because pre and post
    hold at most 18 of the 52 units. Returns the first boundary (s, may be
    negative) and the bits.
    """
    times = crossings(time, pads, start, stop)
    if times.size < 16:
        raise ValueError(f"the pads cross {times.size} times from {start:.4g} to {stop:.4g} s")
    angle = np.angle(np.mean(np.exp(2j * np.pi * times / UI)))
    phase = (angle / (2 * np.pi) % 1.0) * UI
    first = phase - np.ceil((phase - time[0] + UI / 2) / UI) * UI
    count = int(np.floor((time[-1] - first - UI / 2) / UI)) + 1
    middle = first + (np.arange(count) + 0.5) * UI
    return first, (np.interp(middle, time, pads) > 0).astype(np.uint8)


def alignment(model_time, model_pads, delay, first, lane_crossings):
    """Time of the model's bit 0 origin on the lane's axis, from matched pad crossings.

    model_time and model_pads are the model's pads for the lane's bits, from
    the origin of bit 0, and cross delay after each boundary. Every lane
    crossing is matched to the nearest boundary, and the offset is the mean
    difference to the model's crossing there.
    """
    model_crossings = crossings(model_time, model_pads, model_time[0] + UI, model_time[-1] - UI)
    model_boundary = np.rint((model_crossings - delay) / UI)
    lane_boundary = np.rint((lane_crossings - first) / UI)
    common, model_index, lane_index = np.intersect1d(model_boundary, lane_boundary, return_indices=True)
    if common.size < 16:
        raise ValueError(f"only {common.size} pad crossings of model and lane match")
    return float(np.mean(lane_crossings[lane_index] - model_crossings[model_index]))


def lane_eye(model, far, time, far_lane, pads, start, stop, sent, pads_time=None, loaded=None):
    """Model eye of the lane's own bits from time zero, measured as the lane's.

    time and far_lane are the lane's far end, pads its pad differential on
    pads_time (time if not given), and sent its bits in the frames of its
    own decisions from start to stop. The model is driven by the bits at the
    lane's pads, start-up included, and its eye is taken in the same frames
    on the same bits. loaded, the model's pad classes into the loaded
    channel, aligns the model to the lane's pads as the lane drives them;
    without it the pads into a matched load do. Returns height (V), width
    (UI) and the rms of the lane's pads less the model's from start to the
    last whole bit at the pads (V).
    """
    pads_time = time if pads_time is None else pads_time
    first, bits = pad_bits(pads_time, pads, start, stop)
    if loaded is None:
        pad_time, model_pads = edges.pad_waveform(model, bits, before=bits[0])
        delay = edges.crossing_delay(model.time, model.pulse)
    else:
        pad_time, model_pads = edges.far_waveform(loaded, bits)
        delay = edges.crossing_delay(loaded.time, loaded.pulse)
    origin = alignment(pad_time, model_pads, delay, first, crossings(pads_time, pads, start, stop))
    model_time, model_far = edges.far_waveform(far, bits)
    model_time = model_time + origin

    # the last bit read at the pads may be cut short by the end of the run
    window = (pads_time >= start) & (pads_time <= first + (bits.size - 2) * UI)
    if np.count_nonzero(window) < 16:
        raise ValueError(f"the pads hold no samples after {start:.4g} s")
    residual = float(np.sqrt(np.mean((pads[window] - np.interp(pads_time[window], pad_time + origin,
                                                                model_pads)) ** 2)))

    centre = start + measure.eye(time, far_lane, UI, start, stop)["best_phase"]
    frame = centre - UI / 2
    frames = int((stop - frame) / UI)
    if frames != len(sent):
        raise ValueError(f"{len(sent)} sent bits for {frames} frames")
    eye = measure.eye(model_time, model_far, UI, frame, frame + frames * UI, bits=sent)
    return eye["height"], eye["width_ui"], residual
