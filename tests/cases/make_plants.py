#!/usr/bin/env python3
# ==============================================================================
# make_plants.py  Synthetic DCC plants for the logic bench
# ==============================================================================

import json
import re
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
sys.path[:0] = [str(CASES.parent.parent / "model"), str(CASES.parent.parent / "benches")]

from dccplant import offset_statistics  # noqa: E402
from dipdrive.plant import CODE_MAX  # noqa: E402

MV_PER_PS      = 2.56
TAU_NS         = 165.0
SOURCE         = ("written by tests/cases/make_plants.py, with the detector offset of the dccplant.py run at "
                  "ss_cold (1.71 V, -40 C, seeds 1 to 16)")

# offset_mv of benches/dcc.sp in the dccplant.py run at ss_cold, on the
# sign-off netlist with the extracted driver core, one sample a seed
OFFSET_SEEDS   = list(range(1, 17))
OFFSET_SAMPLES = [1.75781, 2.53906, 8.78906, 1.75781, 0.195312, 8.39844, 4.88281, 0.585938,
                  -2.92969, -4.88281, 3.32031, -3.71094, 2.14844, -1.36719, -2.53906, 1.75781]

# Every code near the balance is listed, because the flips move about four
# codes either way at 3 sigma of detector offset.
FINE_REACH     = 12
DECISION_REACH = 8


# ------------------------------------------------------------------------------
# Skew laws
# ------------------------------------------------------------------------------

def quadratic(first, last, balance):
    """Skew through first at code 0, zero at balance and last at the top code."""
    # skew = (c - balance) * (slope + curve * c)
    slope = -first / balance
    curve = (last / (CODE_MAX - balance) - slope) / CODE_MAX
    return lambda code: (code - balance) * (slope + curve * code)


def linear(at_zero, per_code):
    return lambda code: at_zero + per_code * code


# ------------------------------------------------------------------------------
# Plant tables
# ------------------------------------------------------------------------------

def cm(vcm_v=0.7):
    return {"vcmref_v": 0.7, "vcm_v": vcm_v, "window_mv": [-75.0, 75.0], "settle_us": 2.0}


def plant(text, skew, balance, order0, order1, vcm_v=0.7):
    """order0 and order1 give the dcd_out of each input order at a code."""
    middle = int(balance)
    fine = range(max(0, middle - FINE_REACH), min(CODE_MAX, middle + FINE_REACH) + 1)
    codes = sorted(set(range(0, CODE_MAX, 16)) | {CODE_MAX} | set(fine))
    decided = list(range(max(0, middle - DECISION_REACH + 1), min(CODE_MAX, middle + DECISION_REACH) + 1))
    return {
        "corner": f"synthetic test plant, tables not from a simulation, {SOURCE}: {text}",
        "vdd": 1.71,
        "codes": codes,
        "skew_ps": [round(skew(code), 3) for code in codes],
        "vdiff_mv": [round(MV_PER_PS * skew(code), 3) for code in codes],
        "tau_ns": TAU_NS,
        "decisions": {
            "0": {"codes": decided, "dcd_out": [order0(code) for code in decided]},
            "1": {"codes": decided, "dcd_out": [order1(code) for code in decided]},
        },
        "detector_offset_mv": offset_statistics(OFFSET_SEEDS, OFFSET_SAMPLES),
        "cm": cm(vcm_v),
    }


def above(balance):
    return lambda code: int(code > int(balance))


def below(balance):
    return lambda code: int(code <= int(balance))


def constant(level):
    return lambda code: level


def plants():
    high = quadratic(-102.7, 67.6, 82.6)
    low = quadratic(-65.8, 123.8, 39.2)
    falling = linear(73.98, -1.35)
    rising = linear(20.0, 1.0)
    return {
        "plant_ss_cold_high.json":
            plant("balance near code 82.6, above the reset code", high, 82.6, above(82.6), below(82.6)),
        "plant_ss_cold_low.json":
            plant("balance near code 39.2, below the reset code", low, 39.2, above(39.2), below(39.2)),
        "plant_reversed.json":
            plant("skew falls with code, balance near 54.8", falling, 54.8, below(54.8), above(54.8)),
        "plant_swap_tied.json":
            plant("swap switches tied, both orders decide alike, balance near 82.6",
                  high, 82.6, above(82.6), above(82.6)),
        "plant_no_flip.json":
            plant("skew positive at every code, the range runs out at code 0",
                  rising, 64, constant(1), constant(0)),
        "plant_cm_high.json":
            plant("common mode settles 100 mV above vcmref, outside the window",
                  high, 82.6, above(82.6), below(82.6), vcm_v=0.8),
        "plant_no_bias.json":
            plant("common mode settles at 0.55 V and never reaches the lower trip point",
                  high, 82.6, above(82.6), below(82.6), vcm_v=0.55),
    }


def dump(table):
    """Indented JSON with every list of numbers on one line."""
    def flat(match):
        return "[" + ", ".join(item.strip() for item in match.group(1).split(",")) + "]"

    return re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", flat, json.dumps(table, indent=2)) + "\n"


def main():
    for name, table in plants().items():
        (CASES / name).write_text(dump(table))


if __name__ == "__main__":
    main()
