# =============================================================================
# test_channel.py  Fitted SPICE channels against their S-parameters
# =============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.special import erf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import build  # noqa: E402

UNIT_INTERVAL = 1 / 3e9
RISE_TIME     = 30e-12          # 10 to 90 %
PULSE_CENTRE  = 1e-9
TIME_STEP     = 1e-12
SPAN          = {"short": 8e-9, "long": 40e-9}
SUBCIRCUIT    = {"short": "channel_short", "long": "channel_long"}
NETWORK       = {"short": build.short_network, "long": build.long_network}

# The fits leave about 0.15 % of the peak. A host trace 10 ps (1.7 mm) too
# long moves the long pulse by 3.8 % of its peak, a missing connector by 7.6 %
# and a short trace 5 ps too long by 14 %, so 1 % separates them well.
PEAK_TOLERANCE       = 0.01
SAMPLE_TOLERANCE     = 0.01

# The fitted traces are matched at 50 ohm, while the microstrip impedance runs
# from 48 to 50 ohm below 2 GHz, which leaves up to 0.035 in the reflection.
REFLECTION_TOLERANCE = 0.05

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------

def run_ngspice(folder, deck_text):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on the path"
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    for line in log.splitlines():
        lowered = line.lower()
        assert "warning" not in lowered and "error" not in lowered, line
    return log


def channel_include(name):
    path = ROOT / "channel" / f"{name}.sp"
    assert path.is_file(), f"{path} is missing"
    return path


# The pulse has Gaussian edges, so its spectrum is negligible above 40 GHz.
# A linear ramp would leave a few percent of its energy above the band where
# the fits and the S-parameters are compared.
def edge_sigma():
    return RISE_TIME / 2.563


def pulse_shape(time):
    scale = edge_sigma() * np.sqrt(2)
    start = PULSE_CENTRE - UNIT_INTERVAL / 2
    stop = PULSE_CENTRE + UNIT_INTERVAL / 2
    return 0.5 * (erf((time - start) / scale) - erf((time - stop) / scale))


def pulse_source():
    time = np.arange(0, PULSE_CENTRE + UNIT_INTERVAL, TIME_STEP)
    return " ".join(f"{t:.4e} {v:.6e}" for t, v in zip(time, pulse_shape(time)))


def spice_pulse(folder, name):
    output = folder / "pulse.txt"
    deck = f"""channel pulse
.include {channel_include(name)}
vsource source 0 pwl({pulse_source()})
rsource source in 50
xchannel in out {SUBCIRCUIT[name]}
rload out 0 50
.tran {TIME_STEP:.0e} {SPAN[name]:.6e} 0 {TIME_STEP:.0e}
.control
run
wrdata {output} v(out)
.endc
.end
"""
    run_ngspice(folder, deck)
    data = np.loadtxt(output)
    time = np.arange(0, SPAN[name], TIME_STEP)
    return time, np.interp(time, data[:, 0], data[:, 1])


def spice_loss(folder, name, frequency):
    output = folder / "ac.txt"
    deck = f"""channel loss
.include {channel_include(name)}
vsource source 0 dc 0 ac 1
rsource source in 50
xchannel in out {SUBCIRCUIT[name]}
rload out 0 50
.ac lin 1 {frequency:.6e} {frequency:.6e}
.control
run
wrdata {output} vm(out)
.endc
.end
"""
    run_ngspice(folder, deck)
    magnitude = np.loadtxt(output).reshape(-1)[1]
    return -20 * np.log10(2 * magnitude)


def spice_open_reflection(folder, name):
    output = folder / "open.txt"
    deck = f"""channel open end
.include {channel_include(name)}
vsource source 0 dc 0 ac 1
rsource source in 50
xchannel in out {SUBCIRCUIT[name]}
rfar out 0 1e9
.ac lin 200 10e6 2e9
.control
run
wrdata {output} v(in)
.endc
.end
"""
    run_ngspice(folder, deck)
    data = np.loadtxt(output)
    frequency = data[:, 0]
    reflection = 2 * (data[:, 1] + 1j * data[:, 2]) - 1
    return frequency, reflection


# -----------------------------------------------------------------------------
# Reference pulse
# -----------------------------------------------------------------------------

def reference_pulse(name, time):
    # S21 up to 40 GHz, where the pulse spectrum is below 1e-3 of its DC value
    step = 5e6
    frequency = skrf.Frequency(step, 40e9, int(round(40e9 / step)), unit="Hz")
    transfer = NETWORK[name](frequency).s[:, 1, 0]

    count = int(round(1 / (step * TIME_STEP)))
    bins = np.arange(count // 2 + 1) * step
    spectrum = np.zeros(len(bins), complex)
    pulse = (UNIT_INTERVAL * np.sinc(bins * UNIT_INTERVAL)
             * np.exp(-2 * (np.pi * bins * edge_sigma()) ** 2)
             * np.exp(-2j * np.pi * bins * PULSE_CENTRE))

    # A matched source halves the open-circuit voltage
    spectrum[1:len(transfer) + 1] = transfer * pulse[1:len(transfer) + 1] / 2
    spectrum[0] = abs(transfer[0]) * pulse[0] / 2

    waveform = np.fft.irfft(spectrum, count) / TIME_STEP
    return np.interp(time, np.arange(count) * TIME_STEP, waveform)


def compare(name, folder):
    time, simulated = spice_pulse(folder, name)
    expected = reference_pulse(name, time)
    peak = expected.max()

    above = np.flatnonzero(abs(expected) > 0.01 * peak)
    span = slice(max(above[0] - int(UNIT_INTERVAL / TIME_STEP), 0), above[-1] + 1)
    peak_error = simulated.max() / peak - 1
    sample_error = abs(simulated[span] - expected[span]).max() / peak
    return peak_error, sample_error


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["short", "long"])
def test_pulse_matches_s_parameters(name, tmp_path):
    peak_error, sample_error = compare(name, tmp_path)
    assert abs(peak_error) < PEAK_TOLERANCE, f"peak off by {peak_error:.2%}"
    assert sample_error < SAMPLE_TOLERANCE, f"samples off by {sample_error:.2%} of the peak"


@pytest.mark.parametrize("name", ["short", "long"])
def test_open_end_reflection_matches_s_parameters(name, tmp_path):
    frequency, simulated = spice_open_reflection(tmp_path, name)
    grid = skrf.Frequency(frequency[0], frequency[-1], len(frequency), unit="Hz")
    s = NETWORK[name](grid).s
    expected = s[:, 0, 0] + s[:, 0, 1] * s[:, 1, 0] / (1 - s[:, 1, 1])
    assert abs(simulated - expected).max() < REFLECTION_TOLERANCE


def test_long_loss_at_one_and_a_half_gigahertz(tmp_path):
    frequency = skrf.Frequency(build.LOSS_FREQUENCY, build.LOSS_FREQUENCY, 1, unit="Hz")
    assert abs(build.insertion_loss(build.long_network(frequency), build.LOSS_FREQUENCY)
               - build.LONG_LOSS) < 0.1
    assert abs(spice_loss(tmp_path, "long", build.LOSS_FREQUENCY) - build.LONG_LOSS) < 0.1


def test_committed_decks_are_current():
    decks, _ = build.build_decks()
    for file_name, text in decks.items():
        assert (ROOT / "channel" / file_name).read_text() == text, file_name
