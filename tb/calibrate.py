# ==============================================================================
# calibrate.py  tx_ctrl calibration of a DCC plant in Icarus
# ==============================================================================

import json
import numbers
from pathlib import Path

import sim
from dipdrive.plant import CODE_MAX, RESET_CODE, DccPlant

# Bias and CM waits of up to 255 us each take 96 000 cycles, and two whole
# searches of 128 codes about 100 000 more.
CYCLE_LIMIT = 300_000


def calibrate(plant: dict, offset_mv: float, folder: Path, start_code: int = RESET_CODE,
              decision_lowers_code: int | None = None) -> dict:
    """Runs tx_ctrl from reset through bias, CM check and calibration against DccPlant.

    Returns the code, both flip codes, the status bits, whether the driver is
    parked idle, and the trace of every strobe, CM checks included, as
    [(time_ns, code, swap, dcd_out), ...]. A parked sequencer (bias or CM
    time-out, or a range-out) returns normally with its status bit set, and
    then no data is sent at the code it returns.
    decision_lowers_code overrides the RTL's DECISION_LOWERS_CODE when given.
    Raises when the run fails, or when neither the calibration nor a time-out
    ends within CYCLE_LIMIT cycles.
    """
    DccPlant(plant, offset_mv)
    if isinstance(start_code, bool) or not isinstance(start_code, numbers.Integral) or not 0 <= start_code <= CODE_MAX:
        raise ValueError(f"start_code must be an integer in 0..{CODE_MAX}, got {start_code!r}")
    if decision_lowers_code not in (None, 0, 1):
        raise ValueError(f"decision_lowers_code must be None, 0 or 1, got {decision_lowers_code!r}")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if decision_lowers_code is None:
        build = sim.build(folder / "build", {})
    else:
        build = sim.build(folder / f"build_dlc{decision_lowers_code}",
                          {"DECISION_LOWERS_CODE": decision_lowers_code})

    result_path = folder / "calibration.json"
    if result_path.exists():
        result_path.unlink()
    job_path = folder / "job.json"
    job_path.write_text(json.dumps({"plant": plant, "offset_mv": float(offset_mv), "start_code": int(start_code),
                                    "limit": CYCLE_LIMIT, "result": str(result_path)}))

    cases = sim.run(build, "test_calibrate", folder / "run", env={"DIPDRIVE_JOB": str(job_path)})
    failed = [f"{name}: {message}" for name, passed, message in cases if not passed]
    if failed:
        raise sim.SimulationError("calibration run failed: " + "; ".join(failed))
    if not result_path.is_file():
        raise sim.SimulationError("calibration run wrote no result")
    result = json.loads(result_path.read_text())
    if result.pop("early_strobes"):
        raise sim.SimulationError("tx_ctrl strobed less than 1 us after a change")
    result["trace"] = [tuple(row) for row in result["trace"]]
    result["parked"] = int(result["idle"] and not result["running"])
    return {key: result[key] for key in ("code", "flip0", "flip1", "range_flag", "cm_timeout",
                                         "bias_timeout", "done", "running", "parked", "trace")}
