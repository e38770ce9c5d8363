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


def test_pads_on_a_matched_line_see_the_matched_load():
    frequency = np.linspace(0, 20e9, 201)
    transfer = link.pad_transfer(frequency, lossless_line(frequency, 10 * UI), 50.0, 1e-12, c_far=0.0)
    assert np.allclose(transfer, 1.0, atol=1e-12)


def test_pads_into_a_heavier_load_at_zero_length():
    # 50 ohm source into 150 ohm: the pad sees 0.75 Vs against 0.5 Vs matched
    frequency = np.array([0.0, 1e9])
    through = np.tile(np.eye(2, dtype=complex), (2, 1, 1))
    transfer = link.pad_transfer(frequency, through, 50.0, 0.0, r_far=150.0, c_far=0.0)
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
# Edge terms
# ------------------------------------------------------------------------------

def step(time, start, tau, height):
    """Exponential step of height from start with time constant tau."""
    return np.where(time >= start, height * (1 - np.exp(-np.clip(time - start, 0, None) / tau)), 0.0)


def stepped_taps(rise_tau, fall_tau):
    """PadPulses of one tap kind on every tap, from rising and falling exponential steps."""
    bench = pulse_bench()
    time = -2 * UI + STEP * np.arange(40 * PER_UI)
    rising = step(time, 0.0, rise_tau, 0.015)
    falling = step(time, 0.0, fall_tau, -0.015)
    ones = 3
    response = rising + np.interp(time - ones * UI, time, falling, left=0.0)
    pulse, edge = bench.split_edges(response, PER_UI, ones, int(np.searchsorted(time, 2.5 * UI)))
    data = {"time": time, "r_term": 50.0, "c_pad": 1e-18}
    for tap in link.TAPS:
        data[tap], data[f"{tap}_edge"] = pulse, edge
    return link.check_pulses(data), time, rising, falling


def test_split_gives_the_mean_pulse_and_the_edge_term():
    taps, time, rising, falling = stepped_taps(20e-12, 60e-12)
    later = lambda wave: np.interp(time - UI, time, wave, left=0.0)
    one = rising + later(falling)
    zero = falling + later(rising)
    assert np.allclose(taps.main, (one - zero) / 2, atol=1e-9)
    assert np.allclose(taps.main_edge, (rising + falling) / 2, atol=1e-9)
    assert np.sum(taps.main) * STEP / UI == pytest.approx(0.015, rel=1e-3)


def test_waveform_with_edges_follows_the_steps():
    # main alone (pre 0, post 0): every transition starts its own step, and
    # three laps back are enough for the steps to have settled
    taps, time, rising, falling = stepped_taps(20e-12, 60e-12)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0])
    wave_time, voltage = link.waveform(taps, bits, 0, 0, periodic=True)
    period = bits.size * UI
    expected = np.zeros(wave_time.size)
    for lap in range(-3, 1):
        for k in np.flatnonzero(bits != np.roll(bits, 1)):
            shape = rising if bits[k] else falling
            expected += 52 * np.interp(wave_time - k * UI - lap * period, time, shape, left=0.0, right=shape[-1])
    assert np.allclose(voltage - voltage.mean(), expected - expected.mean(), atol=1e-6)


def test_equal_edges_give_no_edge_term():
    taps, *_ = stepped_taps(40e-12, 40e-12)
    assert np.max(np.abs(taps.main_edge)) < 1e-9
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1])
    plain = link.check_pulses({"time": taps.time, "main": taps.main, "post": taps.post, "pre": taps.pre,
                               "r_term": 50.0, "c_pad": 1e-18})
    assert np.allclose(link.waveform(taps, bits, 1, 4, periodic=True)[1],
                       link.waveform(plain, bits, 1, 4, periodic=True)[1], atol=1e-12)


def test_edge_terms_reach_the_far_end():
    good = pad_pulses()
    edge = rectangle(good["time"], 0.0, UI / 4, 0.001)
    far = far_end_of(dict(good, main_edge=edge, post_edge=-edge, pre_edge=edge), 20 * UI)
    expected = np.interp(far.time - 20 * UI, good["time"], edge, left=0, right=0)
    assert np.allclose(far.main_edge, expected, atol=1e-9)
    assert np.allclose(far.post_edge, -expected, atol=1e-9)


@pytest.mark.parametrize("case", ["one edge only", "short edge", "nan edge"])
def test_garbled_edges_raise(case):
    good = pad_pulses()
    edge = np.zeros_like(good["time"])
    bad = {"one edge only": {"main_edge": edge},
           "short edge": {"main_edge": edge[:-1], "post_edge": edge, "pre_edge": edge},
           "nan edge": {"main_edge": edge, "post_edge": np.full_like(edge, np.nan), "pre_edge": edge}}[case]
    with pytest.raises(link.PulseInputError):
        link.check_pulses(dict(good, **bad))


# ------------------------------------------------------------------------------
# Pulse bench
# ------------------------------------------------------------------------------

def pulse_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("pulse_bench", link.ROOT / "benches/pulse.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_solve_recovers_each_tap_with_its_sign():
    bench = pulse_bench()
    time = -2 * UI + STEP * np.arange(24 * PER_UI)
    main = 0.015 * np.exp(-((time - UI) / (0.4 * UI)) ** 2)
    post = 0.012 * np.exp(-((time - 1.2 * UI) / (0.5 * UI)) ** 2)      # uninverted, as in a wrong driver
    pre = -0.018 * np.exp(-((time - 0.75 * UI) / (0.3 * UI)) ** 2)
    later = lambda wave, shift: np.interp(time - shift, time, wave, left=0.0, right=0.0)
    runs = {"main": 52 * main,
            "post": 37 * main + 15 * later(post, UI),
            "pre": 49 * main + 3 * later(pre, -UI)}
    solved = bench.solve_units(runs, PER_UI)
    for found, known in zip(solved, (main, post, pre)):
        assert np.allclose(found, known, atol=1e-9)
    assert solved[1].max() == pytest.approx(0.012, rel=1e-3)
    assert solved[2].min() == pytest.approx(-0.018, rel=1e-3)


def test_solve_refuses_runs_that_do_not_separate():
    bench = pulse_bench()
    with pytest.raises(bench.PulseError):
        bench.solve_units({}, PER_UI, runs={"main": (0, 0), "post": (0, 0), "pre": (3, 0)})


def write_run(path, bench, height, columns=None):
    """A run as ngspice writes it: pads at -0.4 V, three ones of height and the streams' edges."""
    columns = columns or bench.RUN_COLUMNS
    time = np.arange(0, bench.record_stop() + 5e-12, 5e-12)
    start = bench.PULSE_START + 0.3e-9
    length = bench.ONES * UI
    shape = np.clip((time - start) / 50e-12, 0, 1) - np.clip((time - start - length) / 50e-12, 0, 1)
    differential = -0.4 + height * shape
    streams = []
    for shift in (0.0, UI, -UI):
        rise = (time - bench.PULSE_START - shift) / 80e-12
        fall = (time - bench.PULSE_START - shift - length) / 40e-12
        streams.append(1.8 * (np.clip(rise, 0, 1) - np.clip(fall, 0, 1)))
    data = np.column_stack([time, differential / 2, -differential / 2, *streams])[:, :len(columns)]
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in data))


def test_bench_reads_a_run_with_its_sign_and_edges(tmp_path):
    bench = pulse_bench()
    write_run(tmp_path / "run.dat", bench, -0.25)
    grid, response, baseline, edges = bench.run_response(tmp_path / "run.dat", 1.8)
    assert baseline == pytest.approx(-0.4)
    assert response.min() == pytest.approx(-0.25, rel=1e-3)
    assert response.max() == pytest.approx(0.0, abs=1e-9)
    rise, fall, fall_start = edges["main"]
    assert rise == pytest.approx(0.8 * 80e-12, rel=0.05)
    assert fall == pytest.approx(0.8 * 40e-12, rel=0.05)
    assert fall_start == pytest.approx(bench.PULSE_START + bench.ONES * UI + 0.1 * 40e-12, abs=2e-12)
    assert edges["post"][2] - edges["pre"][2] == pytest.approx(2 * UI, abs=2e-12)


@pytest.mark.parametrize("case", ["no pulse", "missing vector", "missing file", "garbled"])
def test_bench_refuses_a_bad_run(tmp_path, case):
    bench = pulse_bench()
    path = tmp_path / "run.dat"
    if case == "no pulse":
        write_run(path, bench, 0.001)
    elif case == "missing vector":
        write_run(path, bench, 0.8, columns=bench.RUN_COLUMNS[:-1])
    elif case == "garbled":
        write_run(path, bench, 0.8)
        path.write_text(path.read_text().replace("e-", "x-", 40))
    with pytest.raises(bench.PulseError):
        bench.run_response(path, 1.8)
