# ==============================================================================
# test_variants.py  Cases that need their own build of tx_ctrl
# ==============================================================================

import cocotb

from harness import bring_up, load_plant
from test_cases import check_calibration, offset_of


@cocotb.test()
async def reversed_slope(dut):
    """Built with DECISION_LOWERS_CODE = 0, on a plant whose skew falls with code."""
    plant_dict = load_plant("plant_reversed.json")
    for name in ("high", "low"):
        offset_mv = offset_of(plant_dict, name)
        result, loop = await bring_up(dut, plant_dict, offset_mv, case=f"reversed_slope/offset={name}")
        check_calibration(plant_dict, offset_mv, result, loop)


@cocotb.test()
async def early_strobe_caught(dut):
    """Built with a 75-cycle wait unit, so the reset wait of two units is 150 cycles, which the strobe check must flag."""
    plant_dict = load_plant("plant_ss_cold_high.json")
    result, loop = await bring_up(dut, plant_dict, 0.0, case="early_strobe_caught")
    assert result["done"], "calibration did not finish"
    assert loop.early, "no early strobe was flagged"
    shortest = min(gap for _, gap in loop.early)
    assert 790 < shortest < 810, f"shortest gap {shortest:.1f} ns, a 150-cycle wait gives 800 ns"
