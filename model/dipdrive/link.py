# ==============================================================================
# link.py  Far-end pulses, tap presets and waveforms
# ==============================================================================

import importlib.util
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

UI            = 1 / 3.0e9     # s
TOTAL_UNITS   = 52
PRE_CODES     = range(4)
POST_CODES    = range(16)
TAPS          = ("main", "post", "pre")
EDGES         = tuple(f"{tap}_edge" for tap in TAPS)
Z0            = 50.0          # ohm, line and far-end termination
FAR_PAD       = 200e-15       # F
RECORD        = 48e-9         # s, FFT record, four times the long channel delay
DC_FREQUENCY  = 1e6           # Hz, stands in for 0 Hz where the line formulas fail
LEAST_PEAK    = 5e-3          # V per unit at the pads
TAIL_FRACTION = 1e-3          # far-end record end, as a part of the peak


class PulseInputError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Pad pulse responses
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PadPulses:
    """Per-unit differential pad responses into a matched load, on one time grid.

    time is taken from the clock edge that starts the pulse on the main
    stream. post and pre keep their measured sign, negative in a correct driver. Each tap's pulse
    is the mean of an isolated one and an isolated zero. Its edge term, if
    given, is added at every transition of the tap's stream and carries the
    difference between rising and falling edges.
    """
    time: np.ndarray
    main: np.ndarray
    post: np.ndarray
    pre: np.ndarray
    r_term: float       # ohm, each pad to the centre
    c_pad: float        # F, each pad
    main_edge: np.ndarray = None
    post_edge: np.ndarray = None
    pre_edge: np.ndarray = None

    @property
    def step(self):
        return float(self.time[1] - self.time[0])


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise PulseInputError(f"{name} must be a number, got {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise PulseInputError(f"{name} must be positive and finite, got {value}")
    return value


def check_pulses(data):
    """PadPulses from a dict as written by benches/pulse.py, refusing anything garbled."""
    if isinstance(data, PadPulses):
        data = {key: getattr(data, key) for key in ("time", *TAPS, "r_term", "c_pad", *EDGES)
                if getattr(data, key) is not None}
    missing = [key for key in ("time", *TAPS, "r_term", "c_pad") if key not in data]
    if missing:
        raise PulseInputError(f"pulse data lacks {missing}")

    time = np.asarray(data["time"], dtype=float)
    if time.ndim != 1 or time.size < 16:
        raise PulseInputError(f"time must be a 1-D grid of at least 16 points, got shape {time.shape}")
    if not np.all(np.isfinite(time)):
        raise PulseInputError("time holds NaN or infinity")
    step = np.diff(time)
    if not (step[0] > 0 and np.allclose(step, step[0], rtol=1e-6, atol=0)):
        raise PulseInputError("time must be uniform and increasing")
    per_ui = UI / step[0]
    if abs(per_ui - round(per_ui)) > 1e-6:
        raise PulseInputError(f"the time step must divide the UI, got {per_ui:.6g} steps a UI")
    if time[0] > -UI:
        raise PulseInputError("the grid must start at least one UI before the pulse")

    responses = {}
    for tap in TAPS:
        response = np.asarray(data[tap], dtype=float)
        if response.shape != time.shape:
            raise PulseInputError(f"{tap} has shape {response.shape}, time has {time.shape}")
        if not np.all(np.isfinite(response)):
            raise PulseInputError(f"{tap} holds NaN or infinity")
        if not np.max(np.abs(response)) > LEAST_PEAK:
            raise PulseInputError(f"{tap} has no pulse (peak {np.max(np.abs(response)) * 1e3:.3g} mV a unit)")
        responses[tap] = response

    given = [key for key in EDGES if key in data]
    if given and len(given) != len(EDGES):
        raise PulseInputError(f"pulse data has edge terms {given}, not all of {list(EDGES)}")
    for key in given:
        edge = np.asarray(data[key], dtype=float)
        if edge.shape != time.shape:
            raise PulseInputError(f"{key} has shape {edge.shape}, time has {time.shape}")
        if not np.all(np.isfinite(edge)):
            raise PulseInputError(f"{key} holds NaN or infinity")
        responses[key] = edge

    return PadPulses(time=time, r_term=_positive(data["r_term"], "r_term"),
                     c_pad=_positive(data["c_pad"], "c_pad"), **responses)


def load_pulses(path):
    return check_pulses(json.loads(Path(path).read_text()))


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

def _channel_builder():
    spec = importlib.util.spec_from_file_location("channel_build", ROOT / "channel/build.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def channel_abcd(name, frequency):
    """ABCD matrices of the short or long channel, one 2x2 a frequency."""
    import skrf

    builder = _channel_builder()
    networks = {"short": builder.short_network, "long": builder.long_network}
    if name not in networks:
        raise ValueError(f"no channel {name!r}, only {sorted(networks)}")
    return networks[name](skrf.Frequency.from_f(frequency, unit="Hz")).a


def far_end_transfer(frequency, abcd, r_term, c_pad, r_far=Z0, c_far=FAR_PAD):
    """Far-end voltage over the pad voltage into a matched load, half circuit.

    The source is Vs behind Zs, so the matched pad sees Vs Z0 / (Zs + Z0).
    The channel loaded by ZL gives Vs = V2 (A + B/ZL + Zs (C + D/ZL)).
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    source = r_term / (1 + 1j * omega * r_term * c_pad)
    load = r_far / (1 + 1j * omega * r_far * c_far)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return (source + Z0) / Z0 / (a + b / load + source * (c + d / load))


def pad_transfer(frequency, abcd, r_term, c_pad, r_far=Z0, c_far=FAR_PAD):
    """Pad voltage into the loaded channel over the pad voltage into a matched load, half circuit.

    The channel loaded by ZL has the input impedance Zin = (A ZL + B) / (C ZL + D),
    so the pad sees Vs Zin / (Zs + Zin) in place of Vs Z0 / (Zs + Z0).
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    source = r_term / (1 + 1j * omega * r_term * c_pad)
    load = r_far / (1 + 1j * omega * r_far * c_far)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    entry = (a * load + b) / (c * load + d)
    return (source + Z0) / Z0 * entry / (source + entry)


# ------------------------------------------------------------------------------
# Far-end pulses
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class FarEnd:
    """Per-unit far-end differential responses of each tap through one channel."""
    channel: str
    time: np.ndarray
    main: np.ndarray
    post: np.ndarray
    pre: np.ndarray
    main_edge: np.ndarray = None
    post_edge: np.ndarray = None
    pre_edge: np.ndarray = None

    @property
    def step(self):
        return float(self.time[1] - self.time[0])


def record_size(step, samples, record=RECORD):
    """FFT length, a power of two that holds the record and the pad pulse."""
    return 1 << int(math.ceil(math.log2(max(record / step, samples)) - 1e-9))


def far_end(pulses, channel, abcd=None, record=RECORD, far_pad=FAR_PAD):
    """V_far(f) = V_pad(f) (Zs + Z0)/Z0 / (A + B/ZL + Zs (C + D/ZL)) for every tap.

    The pad pulses are padded with zeros to the record, which must hold the
    channel delay and its tail, because the FFT wraps whatever is left over.
    abcd, if given, is evaluated at numpy.fft.rfftfreq(record_size(...), step).
    """
    pulses = check_pulses(pulses)
    step = pulses.step
    size = record_size(step, pulses.time.size, record)
    frequency = np.fft.rfftfreq(size, step)

    if abcd is None:
        evaluated = frequency.copy()
        evaluated[0] = DC_FREQUENCY
        abcd = channel_abcd(channel, evaluated)
    transfer = far_end_transfer(frequency, abcd, pulses.r_term, pulses.c_pad, c_far=far_pad)
    transfer[0] = transfer[0].real

    # An edge term is judged against its own tap's peak, because it can be
    # near zero.
    responses = {}
    for tap in TAPS:
        peak = None
        for key in (tap, f"{tap}_edge"):
            if getattr(pulses, key) is None:
                continue
            response = np.fft.irfft(np.fft.rfft(getattr(pulses, key), size) * transfer, size)
            peak = peak or np.max(np.abs(response))
            tail = np.max(np.abs(response[-size // 16:]))
            if tail > TAIL_FRACTION * peak:
                raise ValueError(f"{channel} {key} far-end response is {tail / peak:.2g} of the peak at the "
                                 f"record end, so the record of {size * step * 1e9:.1f} ns is too short")
            responses[key] = response
    time = pulses.time[0] + step * np.arange(size)
    return FarEnd(channel=channel, time=time, **responses)


# ------------------------------------------------------------------------------
# Presets and waveforms
# ------------------------------------------------------------------------------

def _check_preset(pre, post):
    if pre not in PRE_CODES or post not in POST_CODES:
        raise ValueError(f"preset pre {pre}, post {post} lies outside pre 0 to 3, post 0 to 15")


def _delayed(response, samples):
    """response(t - samples * step), zeros shifted in at either end."""
    shifted = np.zeros_like(response)
    if samples >= 0:
        shifted[samples:] = response[:response.size - samples]
    else:
        shifted[:samples] = response[-samples:]
    return shifted


def preset_pulse(taps, pre, post, suffix=""):
    """Full-swing response to bit 0 alone, every unit up for one UI and back.

    p(t) = (52 - p - q) u_main(t) + q u_post(t - T) + p u_pre(t + T)

    taps is a FarEnd, or PadPulses for the pads themselves. With suffix
    "_edge" the edge terms are combined the same way, or None is returned
    if taps has none.
    """
    _check_preset(pre, post)
    main, post_tap, pre_tap = (getattr(taps, tap + suffix) for tap in TAPS)
    if main is None:
        return None
    per_ui = int(round(UI / taps.step))
    return ((TOTAL_UNITS - pre - post) * main
            + post * _delayed(post_tap, per_ui)
            + pre * _delayed(pre_tap, -per_ui))


def waveform(taps, bits, pre, post, periodic=False):
    """Far-end waveform of a bit sequence, no noise and no jitter.

    v(t) = sum_k b_k p(t - kT) + sum_k c_k e(t - kT)
    with b_k = d_k - 1/2 for data bits d_k, so the levels sit symmetrically
    about zero and bit k leaves the stream sources at kT. c_k is 1 where
    d_k differs from d_(k-1) and e is the preset's edge term, left out if
    taps has none. With periodic the bits repeat forever and one period of
    the steady state is returned, from taps.time[0]. Otherwise the line
    starts from idle (b_k = 0 before bit 0, and bit 0 is no transition).
    Returns time (s) and the differential voltage (V).
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    per_ui = int(round(UI / taps.step))
    parts = [(bits - 0.5, preset_pulse(taps, pre, post))]
    edge = preset_pulse(taps, pre, post, "_edge")
    if edge is not None:
        previous = np.roll(bits, 1) if periodic else np.concatenate(([bits[0]], bits[:-1]))
        parts.append(((bits != previous).astype(float), edge))

    voltage = 0.0
    for weights, pulse in parts:
        symbols = np.zeros(bits.size * per_ui)
        symbols[::per_ui] = weights
        if periodic:
            length = symbols.size
            folded = np.zeros(length)
            for first in range(0, pulse.size, length):
                segment = pulse[first:first + length]
                folded[:segment.size] += segment
            voltage = voltage + np.fft.irfft(np.fft.rfft(symbols) * np.fft.rfft(folded), length)
        else:
            voltage = voltage + np.convolve(symbols, pulse)[:symbols.size + pulse.size - per_ui]
    return taps.time[0] + taps.step * np.arange(voltage.size), voltage
