# ==============================================================================
# edges.py  Edge responses by tap switching and run length
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

from dipdrive import link, stateye

CLASSES     = 16      # d(k-2) d(k-1) d(k) d(k+1) of boundary k, d(k-2) the high bit
LAGS        = 4       # UI of each class correction
LEAD        = 1.5     # UI of a correction ahead of the nominal pad crossing
SETTLE_BITS = 24      # bits of the first value ahead of a history, beyond the pad pulse
PARITY_ORDER = 1      # largest bit product that also gets an even-odd term
SINGLE      = "single"
RUN         = "run"


# ------------------------------------------------------------------------------
# Bit classes
# ------------------------------------------------------------------------------

def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    return bits.astype(np.int64)


def classes(bits, before=0):
    """Class of boundary k for k = 0 .. n - 1, bits before the first taken as `before`.

    Boundary k lies where bit k leaves the main stream. Its class holds
    d(k-2) d(k-1) d(k) d(k+1): main switches when d(k) differs from d(k-1),
    post when d(k-1) differs from d(k-2), which is also a run of one before
    the boundary, and pre when d(k+1) differs from d(k). The last boundary
    takes d(n) equal to d(n-1).
    """
    bits = _bits(bits)
    padded = np.concatenate(([before, before], bits, bits[-1:]))
    return 8 * padded[:-3] + 4 * padded[1:-2] + 2 * padded[2:-1] + padded[3:]


def transitions(bits):
    """Boundaries where main switches, split by the run length before them."""
    bits = _bits(bits)
    boundary = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    boundary = boundary[boundary >= 2]
    single = bits[boundary - 2] != bits[boundary - 1]
    return {SINGLE: boundary[single], RUN: boundary[~single]}


def class_bits(code):
    """d(k-2), d(k-1), d(k), d(k+1) of a class."""
    return (code >> 3) & 1, (code >> 2) & 1, (code >> 1) & 1, code & 1


# ------------------------------------------------------------------------------
# Edge model
# ------------------------------------------------------------------------------

class _Grid:
    """Sample step and samples a UI of a record's time grid."""

    @property
    def step(self):
        return float(self.time[1] - self.time[0])

    @property
    def per_ui(self):
        return int(round(link.UI / self.step))


@dataclass(frozen=True)
class EdgeModel(_Grid):
    """Differential pad response of a bit sequence at one preset (V).

    v(t) = sum_k (d_k - 1/2) p(t - kT) + sum_k [d_k != d_(k-1)] e(t - kT)
           + sum_k D[c_k](t - kT - start)

    p and e are the preset's pulse and edge term from the pulse runs, on
    their own grid from time[0]. D holds one correction a class, LAGS UI
    long from start, fitted to the PRBS run's residual. Times are taken from
    the clock edge that puts bit 0 onto the main stream.
    """
    time: np.ndarray
    pulse: np.ndarray
    edge: np.ndarray
    correction: np.ndarray   # [class, sample]
    start: float             # s, first sample of a correction
    pre: int
    post: int
    fit_rms: float = 0.0     # V, residual of the fitted run
    parity: np.ndarray = None  # [class, sample], + at even boundaries, - at odd ones


def linear_pad(pulses, pre, post):
    """The preset's pad pulse and edge term from the per-tap pulse runs."""
    pulses = link.check_pulses(pulses)
    pulse = link.preset_pulse(pulses, pre, post)
    edge = link.preset_pulse(pulses, pre, post, "_edge")
    return pulses, pulse, np.zeros_like(pulse) if edge is None else edge


def crossing_delay(time, pulse):
    """Time at which the rising side of a pulse first passes half its peak."""
    peak = int(np.argmax(pulse))
    half = pulse[peak] / 2
    index = np.flatnonzero(pulse[:peak + 1] < half)
    if index.size == 0:
        raise ValueError("the pulse starts above half its peak")
    k = index[-1]
    return float(time[k] + (half - pulse[k]) / (pulse[k + 1] - pulse[k]) * (time[k + 1] - time[k]))


def _superpose(bits, responses, per_ui, before):
    """sum_k w(c_k) r(t - kT) from bit 0's origin, for pairs of weight function w and response r.

    The result runs over the bits and the longest response.
    """
    codes = classes(bits, before)
    length = bits.size * per_ui + max(response.size for _, response in responses)
    total = np.zeros(length)
    for weights, response in responses:
        symbols = np.zeros(bits.size * per_ui)
        symbols[::per_ui] = weights(codes)
        part = signal.fftconvolve(symbols, response)
        total[:part.size] += part[:length]
    return total


def _class_weights(code):
    return lambda codes: (codes == code).astype(float)


def _level(codes):
    return ((codes >> 1) & 1) - 0.5


def _switch(codes):
    return (((codes >> 1) & 1) != ((codes >> 2) & 1)).astype(float)


def pad_waveform(model, bits, before=0, linear=False, parity=False):
    """Pad voltage of bits after a settled run of `before`, from the origin of bit 0.

    Returns time (s, from the origin of bit 0) and voltage (V). With linear
    the class corrections are left out, and with parity the fitted run's
    even-odd part is added, bit 0 taken as even.
    """
    bits = _bits(bits)
    settle = int(math.ceil(model.time.size / model.per_ui)) + SETTLE_BITS
    history = np.concatenate((np.full(settle, before), bits))
    parts = [(_level, model.pulse), (_switch, model.edge)]
    voltage = _superpose(history, parts, model.per_ui, before)
    offset = int(round((model.start - model.time[0]) / model.step))
    if not linear:
        corrections = np.zeros_like(voltage)
        sign = np.where((np.arange(history.size) - settle) % 2, -1.0, 1.0)
        for code in range(CLASSES):
            parts = [(_class_weights(code), model.correction[code])]
            if parity and model.parity is not None:
                parts.append((lambda codes, code=code: sign * (codes == code), model.parity[code]))
            part = _superpose(history, parts, model.per_ui, before)
            length = min(part.size, voltage.size - offset)
            corrections[offset:offset + length] += part[:length]
        voltage = voltage + corrections
    time = model.time[0] + model.step * np.arange(voltage.size) - settle * link.UI
    keep = time >= model.time[0]
    return time[keep], voltage[keep]


def terms():
    """The identifiable corrections, as (lag, mask) of bit products.

    A sample j UI after the correction start holds the classes of
    boundaries j .. j - LAGS + 1, which together span the bits d(j-5) ..
    d(j+1). A sum of one function of each class can only tell apart the
    products of those bits that lie within four neighbours, 40 of them;
    the rest of the 64 class values a phase move between lags without
    changing any waveform. Each product is kept once, at the first lag whose
    class holds it. mask selects the class bits of the product, bit 0 being
    d(k+1).
    """
    window = range(-(LAGS + 1), 2)
    found = []
    for first in window:
        for span in range(LAGS):
            last = first + span
            if last > 1:
                break
            inner = list(range(first + 1, last))
            for choice in range(1 << len(inner)):
                bits = {first, last} | {inner[n] for n in range(len(inner)) if choice >> n & 1}
                lag = max(0, -2 - first)
                found.append((lag, sum(1 << (1 - lag - offset) for offset in bits)))
    return [(0, 0)] + found


def product(codes, mask):
    """prod (2 d - 1) over the class bits in mask."""
    zeros = np.zeros(np.shape(codes), dtype=np.int64)
    for bit in range(4):
        if mask >> bit & 1:
            zeros += 1 - ((np.asarray(codes) >> bit) & 1)
    return 1.0 - 2.0 * (zeros & 1)


def fit(pulses, pre, post, time, voltage, bits):
    """Edge model of one preset from its pulse runs and a PRBS run at the pads.

    time (s, from the clock edge that puts bit 0 onto main) and voltage (V,
    differential) are the PRBS run on the pulse grid, with zeros sent
    before bit 0. Each phase of the UI is fitted on its own, because the
    classes of a sample's boundaries do not depend on the phase. Only the
    identifiable terms are fitted, and the run must determine every one of
    them. The model's fit_rms is the residual of the fitted samples (V).
    """
    pulses, pulse, edge = linear_pad(pulses, pre, post)
    bits = _bits(bits)
    step = pulses.step
    per_ui = int(round(link.UI / step))
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < per_ui * (LAGS + 2):
        raise ValueError("the PRBS run is shorter than one correction")
    if abs((time[1] - time[0]) - step) > 1e-6 * step:
        raise ValueError("the PRBS run must lie on the pulse grid")

    delay = crossing_delay(pulses.time, pulse)
    start = pulses.time[0] + step * int(round((delay - LEAD * link.UI - pulses.time[0]) / step))
    empty = EdgeModel(time=pulses.time, pulse=pulse, edge=edge,
                      correction=np.zeros((CLASSES, LAGS * per_ui)), start=start, pre=pre, post=post)
    model_time, model_voltage = pad_waveform(empty, bits, linear=True)
    residual = voltage - np.interp(time, model_time, model_voltage)

    # Rows j sample start + phase + jT, and boundary j - m enters at lag m.
    # Boundaries ahead of bit 0 carry the zeros sent before it.
    codes = classes(np.concatenate((np.zeros(LAGS, dtype=np.int64), bits)))
    rows = np.arange(bits.size - 1)
    first = int(np.searchsorted(time, start - 1e-18))
    sample = first + np.arange(per_ui)[None, :] + per_ui * rows[:, None]
    inside = np.all(sample < time.size, axis=1)
    rows, sample = rows[inside], sample[inside]
    kept = terms()
    paired = [term for term in kept if bin(term[1]).count("1") <= PARITY_ORDER]
    columns = [product(codes[rows - lag + LAGS], mask) for lag, mask in kept]
    columns += [product(codes[rows - lag + LAGS], mask) * np.where((rows - lag) % 2, -1.0, 1.0)
                for lag, mask in paired]
    design = np.stack(columns, axis=1)
    rank = np.linalg.matrix_rank(design)
    if rank < design.shape[1]:
        raise ValueError(f"the PRBS run determines {rank} of the {design.shape[1]} identifiable terms")
    targets = residual[sample]
    solution = np.linalg.lstsq(design, targets, rcond=None)[0]
    fit_rms = float(np.sqrt(np.mean((targets - design @ solution) ** 2)))

    # D[class](start + phase + lag T) from the products kept at that lag
    every = np.arange(CLASSES)
    parts = []
    for terms_of_part, weights_of_part in ((kept, solution[:len(kept)]), (paired, solution[len(kept):])):
        part = np.zeros((CLASSES, LAGS, per_ui))
        for (lag, mask), weights in zip(terms_of_part, weights_of_part):
            part[:, lag, :] += product(every, mask)[:, None] * weights[None, :]
        parts.append(part.reshape(CLASSES, LAGS * per_ui))
    return EdgeModel(time=pulses.time, pulse=pulse, edge=edge, correction=parts[0], start=start, pre=pre, post=post,
                     fit_rms=fit_rms, parity=parts[1])


def pad_residual(model, time, voltage, bits, parity=False):
    """rms of a PRBS run at the pads less the model's waveform of its bits (V).

    The run is taken as fit() takes it, from the clock edge that puts bit 0
    onto main with zeros before it, over the samples of the rows a fit
    would use.
    """
    bits = _bits(bits)
    model_time, model_voltage = pad_waveform(model, bits, parity=parity)
    time = np.asarray(time, dtype=float)
    inside = (time >= model.start) & (time < model.start + (bits.size - 1) * link.UI)
    return float(np.sqrt(np.mean((np.asarray(voltage)[inside] - np.interp(time[inside], model_time,
                                                                           model_voltage)) ** 2)))


# ------------------------------------------------------------------------------
# Far end
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class FarEdges(_Grid):
    """Far-end response of every class, with the preset's far-end pulse for its phase origin."""
    channel: str
    time: np.ndarray
    responses: np.ndarray    # [class, sample]
    pulse: np.ndarray


def class_pads(model):
    """Pad response of each class on the pulse grid: level, edge term and correction."""
    offset = int(round((model.start - model.time[0]) / model.step))
    length = max(model.time.size, offset + model.correction.shape[1])
    responses = np.zeros((CLASSES, length))
    for code in range(CLASSES):
        previous, current = class_bits(code)[1:3]
        responses[code, :model.time.size] = (current - 0.5) * model.pulse + (current != previous) * model.edge
        responses[code, offset:offset + model.correction.shape[1]] += model.correction[code]
    return responses


def transfer(pulses, channel, size, far_pad=link.FAR_PAD, form=link.far_end_transfer):
    """Pad-to-far-end transfer on the rfft grid of size samples, as link.far_end uses it.

    form link.pad_transfer gives the pads' own voltage into the loaded channel instead.
    """
    frequency = np.fft.rfftfreq(size, pulses.step)
    evaluated = frequency.copy()
    evaluated[0] = link.DC_FREQUENCY
    response = form(frequency, link.channel_abcd(channel, evaluated), pulses.r_term, pulses.c_pad, c_far=far_pad)
    response[0] = response[0].real
    return response


def far_end(model, pulses, channel, record=link.RECORD, form=link.far_end_transfer):
    """FarEdges of a model through one channel, with both ends' terminations and pads.

    With form link.pad_transfer the responses are those of the pads driving the
    loaded channel, as a lane's pads are.
    """
    pulses = link.check_pulses(pulses)
    pads = class_pads(model)
    size = link.record_size(model.step, pads.shape[1], record)
    through = transfer(pulses, channel, size, form=form)
    responses = np.fft.irfft(np.fft.rfft(pads, size, axis=1) * through, size, axis=1)
    pulse = np.fft.irfft(np.fft.rfft(model.pulse, size) * through, size)
    time = model.time[0] + model.step * np.arange(size)
    return FarEdges(channel=channel, time=time, responses=responses, pulse=pulse)


def far_waveform(far, bits, before=None):
    """Far-end voltage of bits after a settled run of their first bit, from the origin of bit 0.

    The waveform runs on past the last bit by the far-end record, with the
    last bit held, so that the channel's delay is covered.
    """
    bits = _bits(bits)
    before = bits[0] if before is None else before
    per_ui = far.per_ui
    settle = int(math.ceil(far.time.size / per_ui)) + SETTLE_BITS
    history = np.concatenate((np.full(settle, before), bits))
    voltage = np.zeros(history.size * per_ui + far.time.size)
    for code in range(CLASSES):
        part = _superpose(history, [(_class_weights(code), far.responses[code])], per_ui, before)
        voltage[:part.size] += part[:voltage.size]
    time = far.time[0] + far.step * np.arange(voltage.size) - settle * link.UI
    keep = time >= far.time[0]
    return time[keep], voltage[keep]


# ------------------------------------------------------------------------------
# Statistical eye
# ------------------------------------------------------------------------------

def statistical_eye(far, noise=None, jitter=None, target=None):
    """Statistical eye of the class responses under random data, noise and jitter.

    The decision value of bit 0 is y = sum_k F[c_k](t - kT), and c_k
    depends on d(k-2) .. d(k+1), so the cursors are not independent. Its
    characteristic function is the sum over the states d(k-1) d(k) d(k+1)
    of a forward product, one step a cursor, each adding one bit at odds of
    one half and multiplying by exp(j w F[c_k]). Bit 0 is held at 1 or 0.
    Cursors whose class spread stays below LUMP of the noise go in by their
    first, second and fourth cumulants, as if their classes were
    independent. BER(v) = (P(y < v | 1) + P(y > v | 0)) / 2.
    """
    noise = stateye.NOISE if noise is None else noise
    jitter = stateye.JITTER if jitter is None else jitter
    target = stateye.TARGET if target is None else target
    step, per_ui = far.step, far.per_ui
    weights = stateye._jitter_weights(step, jitter)
    extra = weights.size // 2

    # cursor values F[class, cursor, phase] about the preset pulse's peak
    peak = int(np.argmax(far.pulse))
    offsets = np.arange(-per_ui - extra, per_ui + extra + 1)
    size = far.time.size
    first = -((size - peak - offsets[0]) // per_ui + 1)
    last = (peak + offsets[-1]) // per_ui + 1
    cursors = np.arange(first, last + 1)
    index = peak + offsets[None, :] - per_ui * cursors[:, None]
    inside = (index >= 0) & (index < size)
    values = np.where(inside[None], far.responses[:, np.clip(index, 0, size - 1)], 0.0)

    # exact cursors: every one whose classes differ by LUMP of the noise, and bit 0's neighbours
    mean = values.mean(axis=0)
    spread = np.abs(values - mean[None]).max(axis=(0, 2))
    exact = np.flatnonzero((spread >= stateye.LUMP * noise) | (np.abs(cursors) <= 2))
    low, high = exact.min(), exact.max()
    lumped = np.ones(cursors.size, dtype=bool)
    lumped[low:high + 1] = False
    centred = values[:, lumped] - mean[None, lumped]
    shift = mean[lumped].sum(axis=0)
    second = np.mean(centred ** 2, axis=0).sum(axis=0)
    fourth = (np.mean(centred ** 4, axis=0) - 3 * np.mean(centred ** 2, axis=0) ** 2).sum(axis=0)

    # grid of bins, a third of the noise wide and wide enough for every level
    bin_width = noise / 3
    reach = np.max(np.abs(values[:, low:high + 1]).max(axis=0).sum(axis=0) + np.abs(shift)
                   + stateye.SPAN * np.sqrt(second)) + stateye.SPAN * noise
    bins = max(stateye.MIN_BINS, 1 << int(math.ceil(math.log2(2 * reach / bin_width))))
    if bins > stateye.MAX_BINS:
        raise ValueError(f"noise of {noise:.3g} V is too small for levels up to {reach:.3g} V")
    half = bins * bin_width / 2
    omega = 2 * np.pi * np.fft.rfftfreq(bins, bin_width)

    # forward products over the exact cursors, bit 0 held at each value
    phase_count = offsets.size
    states = np.full((8, phase_count, omega.size), 1 / 8, dtype=complex)
    held = {}
    for position in range(low, high + 1):
        cursor = cursors[position]
        factors = np.exp(1j * values[:, position, :, None] * omega[None, None, :])
        if cursor == -1:
            for bit in (0, 1):
                held[bit] = _advance(states, factors, bit)
            continue
        if held:
            held = {bit: _advance(held[bit], factors) for bit in held}
        else:
            states = _advance(states, factors)
    if not held:
        raise ValueError("the exact cursors miss bit 0")

    # lumped cursors, noise and the bin masses
    common = np.exp(1j * omega[None, :] * shift[:, None]
                    - 0.5 * omega[None, :] ** 2 * (noise ** 2 + second[:, None])
                    + omega[None, :] ** 4 * fourth[:, None] / 24)
    common *= np.sinc(omega * bin_width / (2 * np.pi))[None, :]
    masses = {bit: np.fft.irfft(np.conj(held[bit].sum(axis=0) * common)
                                * np.exp(-1j * omega * (half - bin_width / 2))[None, :], bins, axis=1)
              for bit in (0, 1)}

    # BER at the bin edges: ones below the threshold, zeros above it
    zeros = np.zeros((phase_count, 1))
    below = np.concatenate((zeros, np.cumsum(masses[1], axis=1)), axis=1)
    above = np.concatenate((np.cumsum(masses[0][:, ::-1], axis=1)[:, ::-1], zeros), axis=1)
    edges = -half + bin_width * np.arange(bins + 1)
    ber = 0.5 * (below + above)
    return stateye.eye_of(offsets * step, edges, ber, weights, step, target)


def _advance(states, factors, bit=None):
    """One cursor of the forward product; bit, if given, is the value of the bit it adds."""
    advanced = np.zeros_like(states)
    for code in range(CLASSES):
        if bit is not None and (code & 1) != bit:
            continue
        advanced[code & 7] += (1.0 if bit is not None else 0.5) * factors[code] * states[code >> 1]
    return advanced


# ------------------------------------------------------------------------------
# Edge timing
# ------------------------------------------------------------------------------

def edge_times(time, voltage, bits, delay):
    """Mid-level crossing of every main transition after its boundary, by run length before it.

    time runs from the origin of bit 0. The levels are taken half a UI
    either side of the nominal crossing delay, so that a single bit and a
    run are timed at the same part of their own swing. Returns
    {"single": times, "run": times} (s) and the boundaries of each.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    result, boundaries = {}, {}
    for kind, boundary in transitions(bits).items():
        nominal = boundary * link.UI + delay
        inside = (nominal - link.UI / 2 >= time[0]) & (nominal + link.UI / 2 <= time[-1])
        boundary, nominal = boundary[inside], nominal[inside]
        level = (np.interp(nominal - link.UI / 2, time, voltage) + np.interp(nominal + link.UI / 2, time, voltage)) / 2
        times = np.empty(boundary.size)
        for index, (centre, middle) in enumerate(zip(nominal, level)):
            window = (time >= centre - link.UI / 2) & (time <= centre + link.UI / 2)
            segment_time, segment = time[window], voltage[window] - middle
            sign = np.flatnonzero(np.signbit(segment[1:]) != np.signbit(segment[:-1]))
            if sign.size == 0:
                raise ValueError(f"no crossing at boundary {boundary[index]}")
            k = sign[np.argmin(np.abs(segment_time[sign] - centre))]
            times[index] = segment_time[k] - segment[k] * (segment_time[k + 1] - segment_time[k]) \
                / (segment[k + 1] - segment[k]) - boundary[index] * link.UI
        result[kind], boundaries[kind] = times, boundary
    return result, boundaries


def run_length_delay(time, voltage, bits, delay):
    """Mean crossing after a run of two or more bits less the mean after a single bit (s)."""
    times, _ = edge_times(time, voltage, bits, delay)
    return float(np.mean(times[RUN]) - np.mean(times[SINGLE]))


# ------------------------------------------------------------------------------
# Training
# ------------------------------------------------------------------------------

def train(pulses, run, channel="long"):
    """Edge model, far-end and loaded-pad classes, statistical eye and run-length delays of one PRBS run.

    run holds time, pads, bits and preset (pre, post) as benches/pulse.py
    returns them. The delays are the transistors' and the model's own, in
    seconds.
    """
    pre, post = run["preset"]
    model = fit(pulses, pre, post, run["time"], run["pads"], run["bits"])
    far = far_end(model, pulses, channel)
    loaded = far_end(model, pulses, channel, form=link.pad_transfer)
    delay = crossing_delay(model.time, model.pulse)
    model_time, model_pads = pad_waveform(model, run["bits"])
    return {"model": model, "far": far, "loaded": loaded, "eye": statistical_eye(far),
            "run_length_delay": run_length_delay(run["time"], run["pads"], run["bits"], delay),
            "model_run_length_delay": run_length_delay(model_time, model_pads, run["bits"], delay)}
