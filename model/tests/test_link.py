# ==============================================================================
# test_link.py  Known-answer cases for far-end pulses and presets
# ==============================================================================

import json

import numpy as np
import pytest

from dipdrive import link

UI = link.UI
PER_UI = 32
STEP = UI / PER_UI


def rectangle(time, start, width, height):
    return np.where((time >= start - 1e-18) & (time < start + width - 1e-18), height, 0.0)


def pad_pulses(post_sign=-1.0, pre_sign=-1.0, **changes):
    time = -2 * UI + STEP * np.arange(16 * PER_UI)
    data = {"time": time,
            "main": rectangle(time, 0.0, UI, 0.015),
            "post": rectangle(time, 0.0, UI, 0.015 * post_sign),
            "pre": rectangle(time, 0.0, UI, 0.015 * pre_sign),
            "r_term": 50.0, "c_pad": 1e-18}
    data.update(changes)
    return data


def lossless_line(frequency, delay):
    """ABCD of a matched lossless 50 ohm line."""
    angle = 2 * np.pi * np.asarray(frequency) * delay
    abcd = np.empty((angle.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = np.cos(angle)
    abcd[:, 0, 1] = 1j * link.Z0 * np.sin(angle)
    abcd[:, 1, 0] = 1j * np.sin(angle) / link.Z0
    return abcd


def far_end_of(pulses, delay, record=64 * UI):
    size = link.record_size(STEP, len(pulses["time"]), record)
    frequency = np.fft.rfftfreq(size, STEP)
    return link.far_end(pulses, "ideal", abcd=lossless_line(frequency, delay), record=record, far_pad=0.0)


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def test_matched_lossless_line_only_delays():
    frequency = np.linspace(0, 20e9, 201)
    delay = 10 * UI
    transfer = link.far_end_transfer(frequency, lossless_line(frequency, delay), 50.0, 0.0, c_far=0.0)
    assert np.allclose(transfer, np.exp(-2j * np.pi * frequency * delay), atol=1e-12)


def test_mismatched_far_end_at_zero_length():
    # 50 ohm source into 150 ohm: the pad sees 0.75 Vs against 0.5 Vs matched
    frequency = np.array([0.0, 1e9])
    through = np.tile(np.eye(2, dtype=complex), (2, 1, 1))
    transfer = link.far_end_transfer(frequency, through, 50.0, 0.0, r_far=150.0, c_far=0.0)
    assert np.allclose(transfer, 1.5)


def test_double_reflection_on_a_line():
    # Both ends 150 ohm on a 50 ohm line: gamma is 0.5 at each end, and the
    # launch wave is the matched pad voltage. The ninth echo wraps onto the
    # first, 0.25**8 of it.
    size = 4096
    frequency = np.fft.rfftfreq(size, STEP)
    delay = 8 * UI
    transfer = link.far_end_transfer(frequency, lossless_line(frequency, delay), 150.0, 0.0,
                                     r_far=150.0, c_far=0.0)
    impulse = np.zeros(size)
    impulse[0] = 1.0
    response = np.fft.irfft(np.fft.rfft(impulse) * transfer, size)
    echo = 8 * PER_UI
    assert response[echo] == pytest.approx(1.5, abs=1e-4)
    assert response[3 * echo] == pytest.approx(1.5 * 0.25, abs=1e-4)
    assert abs(response[2 * echo]) < 1e-9


def test_far_end_pulse_is_the_pad_pulse_delayed():
    pulses = pad_pulses()
    far = far_end_of(pulses, 20 * UI)
    expected = np.interp(far.time - 20 * UI, pulses["time"], pulses["main"], left=0, right=0)
    assert np.allclose(far.main, expected, atol=1e-9)
    assert far.main.max() == pytest.approx(0.015, abs=1e-9)


def test_far_end_refuses_a_short_record():
    with pytest.raises(ValueError, match="too short"):
        far_end_of(pad_pulses(), 13 * UI, record=16 * UI)


# ------------------------------------------------------------------------------
# Presets and waveforms
# ------------------------------------------------------------------------------

def cursor(taps, pulse, n):
    """Pulse value at the middle of UI n."""
    return float(np.interp((n + 0.5) * UI, taps.time, pulse))


def test_preset_places_post_after_and_pre_before_main():
    taps = far_end_of(pad_pulses(), 0.0)
    pulse = link.preset_pulse(taps, 2, 5)
    assert cursor(taps, pulse, 0) == pytest.approx(45 * 0.015)
    assert cursor(taps, pulse, 1) == pytest.approx(-5 * 0.015)
    assert cursor(taps, pulse, -1) == pytest.approx(-2 * 0.015)
    assert cursor(taps, pulse, 2) == pytest.approx(0.0, abs=1e-9)
    assert cursor(taps, pulse, -2) == pytest.approx(0.0, abs=1e-9)


def test_uninverted_post_keeps_its_sign():
    taps = far_end_of(pad_pulses(post_sign=1.0), 0.0)
    assert cursor(taps, link.preset_pulse(taps, 0, 15), 1) == pytest.approx(15 * 0.015)


@pytest.mark.parametrize("pre, post", [(4, 0), (0, 16), (-1, 0)])
def test_preset_out_of_range(pre, post):
    with pytest.raises(ValueError):
        link.preset_pulse(far_end_of(pad_pulses(), 0.0), pre, post)


def test_periodic_waveform_levels():
    taps = far_end_of(pad_pulses(), 4 * UI)
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1])
    time, voltage = link.waveform(taps, bits, 0, 3, periodic=True)
    centres = 4 * UI + (np.arange(bits.size) + 0.5) * UI
    levels = np.interp(centres, time, voltage, period=bits.size * UI)
    # main 49 units, post -3 units one UI later
    previous = np.roll(bits, 1)
    expected = 0.015 * (49 * (bits - 0.5) - 3 * (previous - 0.5))
    assert np.allclose(levels, expected, atol=1e-9)


def test_waveform_from_idle_starts_at_zero():
    taps = far_end_of(pad_pulses(), 4 * UI)
    time, voltage = link.waveform(taps, [1, 1, 0], 0, 0)
    assert np.interp(3 * UI, time, voltage) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(4.5 * UI, time, voltage) == pytest.approx(0.5 * 52 * 0.015)
    assert np.interp(6.5 * UI, time, voltage) == pytest.approx(-0.5 * 52 * 0.015)


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1]]])
def test_waveform_refuses_bad_bits(bits):
    with pytest.raises(ValueError):
        link.waveform(far_end_of(pad_pulses(), 0.0), bits, 0, 0)


# ------------------------------------------------------------------------------
# Garbled pulse data
# ------------------------------------------------------------------------------

def garbled():
    good = pad_pulses()
    time = good["time"]
    bad_main = good["main"].copy()
    bad_main[40] = np.nan
    missing = dict(good)
    del missing["post"]
    uneven = time.copy()
    uneven[10] += STEP / 3
    return {
        "missing key": missing,
        "nan": dict(good, main=bad_main),
        "wrong length": dict(good, pre=good["pre"][:-1]),
        "empty": dict(good, time=np.array([]), main=np.array([]), post=np.array([]), pre=np.array([])),
        "no pulse": dict(good, post=np.zeros_like(time)),
        "uneven time": dict(good, time=uneven),
        "step not in the UI": dict(good, time=-2 * UI + STEP * 1.1 * np.arange(time.size)),
        "no lead": dict(good, time=time + 2 * UI),
        "negative termination": dict(good, r_term=-50.0),
        "text capacitance": dict(good, c_pad="pad"),
    }


@pytest.mark.parametrize("case", sorted(garbled()))
def test_garbled_pulses_raise(case):
    with pytest.raises(link.PulseInputError):
        link.check_pulses(garbled()[case])


def test_load_round_trip_and_missing_file(tmp_path):
    path = tmp_path / "pulses.json"
    path.write_text(json.dumps({key: (value.tolist() if isinstance(value, np.ndarray) else value)
                                for key, value in pad_pulses().items()}))
    pulses = link.load_pulses(path)
    assert pulses.post.min() == pytest.approx(-0.015)
    with pytest.raises(FileNotFoundError):
        link.load_pulses(tmp_path / "absent.json")
    path.write_text("{\"time\": [0, 1e-12")
    with pytest.raises(ValueError):
        link.load_pulses(path)


# ------------------------------------------------------------------------------
# Pulse bench readers
# ------------------------------------------------------------------------------

def pulse_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("pulse_bench", link.ROOT / "benches/pulse.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(path, bench, height, columns=("time", "v(txp)", "v(txn)", "v(main)")):
    """A run as ngspice writes it: pads at -0.4 V, a pulse of height and a stream edge."""
    time = np.arange(0, bench.PULSE_START + bench.RECORD_LENGTH + 5e-12, 5e-12)
    start = bench.PULSE_START + 0.5e-9
    shape = np.clip((time - start) / 50e-12, 0, 1) - np.clip((time - start - UI) / 50e-12, 0, 1)
    differential = -0.4 + height * shape
    stream = 1.8 * np.clip((time - bench.PULSE_START) / 60e-12 + 0.5, 0, 1)
    data = np.column_stack([time, differential / 2, -differential / 2, stream])[:, :len(columns)]
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in data))


def test_bench_reads_a_response_with_its_sign(tmp_path):
    bench = pulse_bench()
    write_run(tmp_path / "run.dat", bench, -0.25)
    grid, response, baseline, rise = bench.unit_response(tmp_path / "run.dat", "main", 15, 1.8)
    assert baseline == pytest.approx(-0.4)
    assert response.min() == pytest.approx(-0.25 / 15, rel=1e-3)
    assert response.max() == pytest.approx(0.0, abs=1e-9)
    assert rise == pytest.approx(0.8 * 60e-12, rel=0.05)


@pytest.mark.parametrize("case", ["no pulse", "missing vector", "missing file"])
def test_bench_refuses_a_bad_run(tmp_path, case):
    bench = pulse_bench()
    path = tmp_path / "run.dat"
    if case == "no pulse":
        write_run(path, bench, 0.01)
    elif case == "missing vector":
        write_run(path, bench, 0.8, columns=("time", "v(txp)", "v(txn)"))
    with pytest.raises(bench.PulseError):
        bench.unit_response(path, "main", 52, 1.8)
