# ==============================================================================
# edge_cases.py  Pulse runs of the typed-in transistor cases
# ==============================================================================

from pathlib import Path

import numpy as np

from dipdrive import link

CASES = Path(__file__).resolve().parents[2] / "tests/cases"


def case_pulses(case):
    """Per-unit pulses of a case on its own grid, and the grid's step (s)."""
    step = link.UI / case["samples_per_ui"]
    taps = {name: np.asarray(values) * 1e-3 for name, values in case["pulses_mv_per_unit"].items()}
    time = case["pulse_start_ps"] * 1e-12 + step * np.arange(taps["main"].size)
    return {"time": time, **taps, "r_term": case["r_term_ohm"], "c_pad": case["c_pad_ff"] * 1e-15}, step
