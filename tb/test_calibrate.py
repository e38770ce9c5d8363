# ==============================================================================
# test_calibrate.py  One bring-up and calibration for calibrate()
# ==============================================================================

import json

import cocotb

from harness import bring_up, job
from dipdrive.plant import RESET_CODE


@cocotb.test()
async def calibrate_once(dut):
    settings = job()
    assert settings is not None, "DIPDRIVE_JOB is not set"
    start_code = settings["start_code"]
    result, loop = await bring_up(dut, settings["plant"], settings["offset_mv"],
                                  start_code=None if start_code == RESET_CODE else start_code,
                                  limit=settings["limit"])
    result["early_strobes"] = len(loop.early)
    with open(settings["result"], "w") as handle:
        json.dump(result, handle)
