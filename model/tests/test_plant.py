# ==============================================================================
# test_plant.py  DCC plant: RC, threshold fit, offset, CM window, bad files
# ==============================================================================

import copy
import json
import math
from pathlib import Path

import pytest

from dipdrive.plant import CODE_MAX, DccPlant, offset_bounds

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
TAU = 165.0
SLOPE = 8.0      # mV a code
BALANCE = 30.25  # code where skew crosses zero

# mean 1 mV, sample sigma 4 mV
OFFSET = {"seeds": [1, 2, 3], "samples": [-3.0, 1.0, 5.0], "mean": 1.0, "sigma": 4.0, "low": -11.0, "high": 13.0}


def linear_plant():
    """vdiff = 8 mV a code through zero at code 30.25, skew = vdiff / 2.56."""
    codes = [0, 16, 28, 29, 30, 31, 32, 33, 34, 48, 127]
    vdiff = [SLOPE * (c - BALANCE) for c in codes]
    fine = [28, 29, 30, 31, 32, 33, 34]
    return {
        "corner": "test",
        "vdd": 1.71,
        "codes": codes,
        "skew_ps": [v / 2.56 for v in vdiff],
        "vdiff_mv": vdiff,
        "tau_ns": TAU,
        # Order 0 changes between 29 and 30, order 1 between 31 and 32
        "decisions": {
            "0": {"codes": fine, "dcd_out": [0, 0, 1, 1, 1, 1, 1]},
            "1": {"codes": fine, "dcd_out": [1, 1, 1, 1, 0, 0, 0]},
        },
        "detector_offset_mv": copy.deepcopy(OFFSET),
        "cm": {"vcmref_v": 0.70, "vcm_v": 0.70, "window_mv": [-75.0, 75.0], "settle_us": 2.0},
    }


def vdiff_at(code):
    return SLOPE * (code - BALANCE)


# ------------------------------------------------------------------------------
# Tables and fit
# ------------------------------------------------------------------------------

def test_interpolation_and_balance():
    plant = DccPlant(linear_plant(), 0.0)
    assert plant.vdiff(30) == pytest.approx(-2.0)
    assert plant.vdiff(40.5) == pytest.approx(82.0)
    assert plant.skew(31) == pytest.approx(6.0 / 2.56)
    assert plant.balance_code() == pytest.approx(BALANCE)


def test_threshold_and_polarity_differ_by_order():
    plant = DccPlant(linear_plant(), 0.0)
    # Midpoints of vdiff at 29 and 30, and at 31 and 32
    assert plant.threshold_mv[0] == pytest.approx(0.5 * (vdiff_at(29) + vdiff_at(30)))
    assert plant.threshold_mv[1] == pytest.approx(0.5 * (vdiff_at(31) + vdiff_at(32)))
    assert plant.polarity == {0: 1, 1: -1}


def test_polarity_follows_a_falling_table():
    table = linear_plant()
    table["vdiff_mv"] = [-v for v in table["vdiff_mv"]]
    plant = DccPlant(table, 0.0)
    assert plant.polarity == {0: -1, 1: 1}
    assert plant.threshold_mv[0] == pytest.approx(-0.5 * (vdiff_at(29) + vdiff_at(30)))


def test_offset_bounds_are_mean_and_three_sigma():
    assert offset_bounds(linear_plant()) == (-11.0, 13.0)
    plant = DccPlant(linear_plant(), 0.0)
    assert (plant.offset_low_mv, plant.offset_high_mv) == (-11.0, 13.0)


def test_offset_moves_flips_apart():
    centre0 = 29.5
    centre1 = 31.5
    for offset in offset_bounds(linear_plant()):
        plant = DccPlant(linear_plant(), offset)
        assert plant.flip_point(0) == pytest.approx(centre0 - offset / SLOPE)
        assert plant.flip_point(1) == pytest.approx(centre1 + offset / SLOPE)
        mean = 0.5 * (plant.flip_point(0) + plant.flip_point(1))
        assert mean == pytest.approx(0.5 * (centre0 + centre1))


def test_constant_order_keeps_its_decision():
    table = linear_plant()
    table["decisions"]["1"]["dcd_out"] = [0] * 7
    plant = DccPlant(table, OFFSET["high"])
    assert plant.polarity[1] == 0 and plant.flip_point(1) is None
    plant.set_pattern(True, 0.0)
    plant.set_swap(1, 0.0)
    plant.set_code(CODE_MAX, 0.0)
    assert plant.strobe(5000.0) == 0
    plant.set_code(0, 5000.0)
    assert plant.strobe(10000.0) == 0


# ------------------------------------------------------------------------------
# Time
# ------------------------------------------------------------------------------

def test_rc_at_one_time_constant():
    plant = DccPlant(linear_plant(), 0.0)
    plant.set_code(40, 0.0)
    assert plant.rc_mv(100.0) == 0.0          # no 1010 yet
    plant.set_pattern(True, 100.0)
    assert plant.rc_mv(100.0 + TAU) == pytest.approx(vdiff_at(40) * (1 - math.exp(-1)), rel=1e-9)

    # From a settled 40 to 20
    plant.advance(100.0 + 40 * TAU)
    plant.set_code(20, plant.now_ns)
    start = plant.now_ns
    expected = vdiff_at(20) + (vdiff_at(40) - vdiff_at(20)) * math.exp(-1)
    assert plant.rc_mv(start + TAU) == pytest.approx(expected, rel=1e-9)


def test_decisions_with_offset_in_both_orders():
    plant = DccPlant(linear_plant(), OFFSET["high"])
    plant.set_pattern(True, 0.0)
    # Order 0 flips at 29.5 - 1.625 = 27.875, order 1 at 31.5 + 1.625 = 33.125
    time = 0.0
    for code, swap, expected in [(28, 0, 1), (27, 0, 0), (33, 1, 1), (34, 1, 0)]:
        plant.set_swap(swap, time)
        plant.set_code(code, time)
        time += 40 * TAU
        assert plant.strobe(time) == expected, (code, swap)


def test_early_decision_uses_stale_input():
    plant = DccPlant(linear_plant(), 0.0)
    plant.set_pattern(True, 0.0)
    plant.set_code(34, 0.0)
    plant.advance(40 * TAU)
    assert plant.strobe(40 * TAU) == 1         # order 0, well above threshold

    # Order 1 settles to 0 here, but its input starts from order 0's value
    plant.set_swap(1, 40 * TAU)
    before = plant.threshold_mv[0] * -1 + vdiff_at(34)
    target = -(vdiff_at(34) - plant.threshold_mv[1])
    assert plant.comparator_mv(40 * TAU) == pytest.approx(before)
    expected = target + (before - target) * math.exp(-1)
    assert plant.comparator_mv(41 * TAU) == pytest.approx(expected)
    assert plant.strobe(40 * TAU + 10.0) == 1
    assert plant.strobe(48 * TAU) == 0


def test_common_mode_window():
    plant = DccPlant(linear_plant(), OFFSET["high"])
    plant.set_select(0b10, 0.0)
    assert plant.strobe(1000.0) == 0           # no bias yet
    plant.set_bias(True, 1000.0)
    assert plant.vcm_v_at(3000.0) == pytest.approx(0.70 * (1 - math.exp(-1)))
    plant.advance(1000.0 + 40 * 2000.0)
    t = plant.now_ns
    assert plant.strobe(t) == 1                # above the lower trip
    plant.set_select(0b01, t)
    assert plant.strobe(t + 40 * TAU) == 0     # below the upper trip, offset not added

    high = linear_plant()
    high["cm"]["vcm_v"] = 0.80
    plant = DccPlant(high, 0.0)
    plant.set_select(0b01, 0.0)
    plant.set_bias(True, 0.0)
    assert plant.strobe(100000.0) == 1


# ------------------------------------------------------------------------------
# Bad plant files
# ------------------------------------------------------------------------------

def broken(change):
    table = copy.deepcopy(linear_plant())
    change(table)
    return table


BAD = {
    "missing key": lambda t: t.pop("tau_ns"),
    "missing order": lambda t: t["decisions"].pop("1"),
    "missing cm key": lambda t: t["cm"].pop("settle_us"),
    "unequal lengths": lambda t: t["skew_ps"].pop(),
    "unequal decisions": lambda t: t["decisions"]["0"]["dcd_out"].pop(),
    "nan": lambda t: t["vdiff_mv"].__setitem__(3, float("nan")),
    "code above 127": lambda t: t["codes"].__setitem__(-1, 128),
    "negative code": lambda t: t["decisions"]["0"]["codes"].__setitem__(0, -1),
    "descending codes": lambda t: t["codes"].reverse(),
    "decision not a bit": lambda t: t["decisions"]["1"]["dcd_out"].__setitem__(0, 2),
    "two changes": lambda t: t["decisions"]["0"]["dcd_out"].__setitem__(6, 0),
    "zero tau": lambda t: t.__setitem__("tau_ns", 0.0),
    "window reversed": lambda t: t["cm"].__setitem__("window_mv", [75.0, -75.0]),
    "string value": lambda t: t.__setitem__("vdd", "1.71"),
    "no detector offset": lambda t: t.pop("detector_offset_mv"),
    "one offset sample": lambda t: t["detector_offset_mv"].update(seeds=[1], samples=[1.0]),
    "seed missing": lambda t: t["detector_offset_mv"]["seeds"].pop(),
    "offset sample nan": lambda t: t["detector_offset_mv"]["samples"].__setitem__(0, float("nan")),
    "population sigma": lambda t: t["detector_offset_mv"].update(sigma=3.266, low=-8.798, high=10.798),
    "symmetric bounds": lambda t: t["detector_offset_mv"].update(low=-13.0),
    "high bound off": lambda t: t["detector_offset_mv"].update(high=13.1),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_plant_raises(name):
    with pytest.raises(ValueError):
        DccPlant(broken(BAD[name]), 0.0)


def test_bad_use_raises():
    plant = DccPlant(linear_plant(), 0.0)
    with pytest.raises(ValueError):
        DccPlant(linear_plant(), float("nan"))
    with pytest.raises(ValueError):
        plant.set_code(CODE_MAX + 1, 0.0)
    with pytest.raises(ValueError):
        plant.vdiff(-1)
    plant.advance(10.0)
    with pytest.raises(ValueError):
        plant.strobe(5.0)

    short = linear_plant()
    short["codes"] = short["codes"][1:]
    short["skew_ps"] = short["skew_ps"][1:]
    short["vdiff_mv"] = short["vdiff_mv"][1:]
    held = DccPlant(short, 0.0)
    assert held.vdiff(0) == held.vdiff(short["codes"][0])    # held at the end value below the table


@pytest.mark.parametrize("path", sorted(CASES.glob("plant_*.json")), ids=lambda p: p.name)
def test_case_plants_load(path):
    table = json.loads(path.read_text())
    for offset in offset_bounds(table):
        plant = DccPlant(table, offset)
        assert "synthetic" in plant.corner
