# ==============================================================================
# test_edges_run.py  Edge model against a transistor PRBS run at the pads
# ==============================================================================

import json

import numpy as np
import pytest

from dipdrive import edges, prbs
from edge_cases import CASES, case_pulses

RUNS = sorted(CASES.glob("prbs7_pads_*.json"))
LIMIT = 3e-12


def load(path):
    case = json.loads(path.read_text())
    pulses, step = case_pulses(case)
    pads = np.asarray(case["prbs_pads_mv"]) * 1e-3
    run = {"time": case["prbs_start_ps"] * 1e-12 + step * np.arange(pads.size), "pads": pads,
           "bits": prbs.prbs7(case["prbs7_bits"]), "preset": (case["pre"], case["post"])}
    return case, pulses, run


@pytest.fixture(scope="module", params=RUNS, ids=[path.stem for path in RUNS])
def fitted(request):
    case, pulses, run = load(request.param)
    model = edges.fit(pulses, *run["preset"], run["time"], run["pads"], run["bits"])
    return case, run, model


def crossings(model, run, linear=False):
    time, voltage = edges.pad_waveform(model, run["bits"], linear=linear, parity=not linear)
    delay = edges.crossing_delay(model.time, model.pulse)
    return edges.edge_times(time, voltage, run["bits"], delay)


def test_a_case_is_there():
    assert RUNS, "tests/cases holds no transistor PRBS run at the pads"


def test_crossings_after_a_single_bit_and_after_a_run(fitted):
    case, run, model = fitted
    delay = edges.crossing_delay(model.time, model.pulse)
    transistors, where = edges.edge_times(run["time"], run["pads"], run["bits"], delay)
    ours, ours_where = crossings(model, run)
    for kind in (edges.SINGLE, edges.RUN):
        assert where[kind].size >= 8
        assert np.all(np.isin(where[kind], ours_where[kind]))
        matched = ours[kind][np.isin(ours_where[kind], where[kind])]
        assert np.max(np.abs(matched - transistors[kind])) < LIMIT, kind


def test_run_length_delay_as_recorded(fitted):
    case, run, model = fitted
    delay = edges.crossing_delay(model.time, model.pulse)
    measured = edges.run_length_delay(run["time"], run["pads"], run["bits"], delay)
    assert measured * 1e12 == pytest.approx(case["run_length_delay_ps"], abs=0.01)


def test_superposed_taps_miss_the_run_length_delay(fitted):
    case, run, model = fitted
    linear, _ = crossings(model, run, linear=True)
    ours, _ = crossings(model, run)
    missed = (np.mean(ours[edges.RUN]) - np.mean(ours[edges.SINGLE])) \
        - (np.mean(linear[edges.RUN]) - np.mean(linear[edges.SINGLE]))
    assert abs(missed) > LIMIT
