# ==============================================================================
# test_edges_held_out.py  Edge model fitted on one PRBS and checked on another
# ==============================================================================

import json

import numpy as np
import pytest

from dipdrive import edges, prbs
from edge_cases import CASES, case_pulses

RUNS = sorted(CASES.glob("edge_runs_*.json"))
PATTERNS = {"prbs9": prbs.prbs9, "prbs7": prbs.prbs7}
LIMIT = 3e-12


def load(path):
    case = json.loads(path.read_text())
    pulses, step = case_pulses(case)
    runs = {}
    for name, pattern in PATTERNS.items():
        pads = np.asarray(case[name]["pads_mv"]) * 1e-3
        runs[name] = {"time": case[name]["start_ps"] * 1e-12 + step * np.arange(pads.size), "pads": pads,
                      "bits": pattern(case[name]["bits"])}
    return case, pulses, runs


def judged(bits, where):
    """Boundaries after the first transition and before the last bit.

    The first transition ends the run of zeros from the operating point,
    longer than any run in data, and the last boundary has no next bit in
    the run.
    """
    first = int(np.flatnonzero(bits != bits[0])[0])
    return (where > first) & (where < bits.size - 1)


@pytest.fixture(scope="module", params=[(path, fitted, checked) for path in RUNS
                                        for fitted, checked in (("prbs9", "prbs7"), ("prbs7", "prbs9"))],
                ids=lambda value: f"{value[0].stem}-fit-{value[1]}")
def held_out(request):
    path, fitted, checked = request.param
    case, pulses, runs = load(path)
    run = runs[fitted]
    model = edges.fit(pulses, case["pre"], case["post"], run["time"], run["pads"], run["bits"])
    return case, runs[checked], model


def test_cases_are_there():
    assert RUNS, "tests/cases holds no pulse and PRBS runs at the pads"


def test_crossings_of_the_other_pattern(held_out):
    case, run, model = held_out
    delay = edges.crossing_delay(model.time, model.pulse)
    transistors, where = edges.edge_times(run["time"], run["pads"], run["bits"], delay)
    time, voltage = edges.pad_waveform(model, run["bits"], parity=True)
    ours, ours_where = edges.edge_times(time, voltage, run["bits"], delay)
    for kind in (edges.SINGLE, edges.RUN):
        keep = judged(run["bits"], where[kind])
        assert np.count_nonzero(keep) >= 8
        assert np.all(np.isin(where[kind], ours_where[kind]))
        matched = ours[kind][np.isin(ours_where[kind], where[kind])]
        assert np.max(np.abs(matched - transistors[kind])[keep]) < LIMIT, kind


def test_held_out_residual_is_near_the_fit(held_out):
    case, run, model = held_out
    residual = edges.pad_residual(model, run["time"], run["pads"], run["bits"], parity=True)
    assert residual < 2 * model.fit_rms


def test_fitted_pattern_holds_every_class_four_times():
    counts = np.bincount(edges.classes(prbs.prbs9(96)), minlength=edges.CLASSES)
    assert counts.min() >= 4


def test_terms_are_the_identifiable_products():
    kept = edges.terms()
    assert len(kept) == len(set(kept)) == 40
    assert all(0 <= lag < edges.LAGS and 0 <= mask < edges.CLASSES for lag, mask in kept)
