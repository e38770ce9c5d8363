#!/usr/bin/env python3
# ==============================================================================
# logic.py  Logic bench of tx_ctrl: every case and the reset test
# ==============================================================================

import json
import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sim  # noqa: E402
from dipdrive.plant import CODE_MAX, RESET_CODE  # noqa: E402

# ------------------------------------------------------------------------------
# Builds and runs
# ------------------------------------------------------------------------------

BUILDS = {
    "default":  {},
    "reversed": {"DECISION_LOWERS_CODE": 0},
    "early":    {"SETTLE_CYCLES": 75},
}

RUNS = [
    # name, build, module, test case
    ("cases",    "default",  "test_cases",    None),
    ("reversed", "reversed", "test_variants", "reversed_slope"),
    ("early",    "early",    "test_variants", "early_strobe_caught"),
]

# Every case that must report, so a case that never ran counts as failed
EXPECTED = (
    [f"calibration/plant={p}/start={s}/offset={o}"
     for p in ("high", "low") for s in (RESET_CODE, 0, CODE_MAX) for o in ("high", "zero", "low")]
    + ["range_runs_out"] + [f"swap_tied_keeps_flip/offset={o}" for o in ("high", "zero", "low")]
    + ["override_after_range_out", "cm_timeout", "bias_timeout", "prbs/order=7", "prbs/order=15",
       "gearbox", "registers", "reversed_slope", "early_strobe_caught"]
)


def microseconds(cycles):
    return cycles * sim.CLOCK_PS * 1e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "logic").resolve()
    work = folder / "logic"
    try:
        sim.environment_ready()
        if work.exists():
            shutil.rmtree(work)
        builds = {name: sim.build(work / f"build_{name}", parameters) for name, parameters in BUILDS.items()}

        cases = []
        searches = []
        for name, build, module, testcase in RUNS:
            log = work / name / "searches.jsonl"
            cases += sim.run(builds[build], module, work / name, testcase=testcase,
                             env={"DIPDRIVE_SEARCHES": str(log)})
            if log.is_file():
                searches += [json.loads(line) for line in log.read_text().splitlines() if line.strip()]

        reset_file = work / "reset.json"
        sim.run(builds["default"], "test_reset", work / "reset", env={"DIPDRIVE_RESET_RESULT": str(reset_file)})
        if not reset_file.is_file():
            raise sim.SimulationError("the reset test wrote no result")
        reset = json.loads(reset_file.read_text())
    except sim.SimulationError as error:
        print(f"logic bench can't run: {error}", file=sys.stderr)
        return 2

    # Results
    ran = {name for name, _, _ in cases}
    failed = [(name, message) for name, passed, message in cases if not passed]
    failed += [(name, "did not run") for name in EXPECTED if name not in ran]
    for name, passed, message in cases:
        print(f"  {'pass' if passed else 'FAIL'}  {name}")
    for name, message in failed:
        print(f"failed case: {name}: {message}", file=sys.stderr)

    # Search times, calibration start to done
    timed = [row for row in searches if row["cycles"] is not None]
    for row in searches:
        if row["cycles"] is None:
            print(f"  search  {row['case']}: no end")
        else:
            print(f"  search  {row['case']}: {row['cycles']} cycles, {microseconds(row['cycles']):.1f} us")
    if timed:
        longest = max(timed, key=lambda row: row["cycles"])
        print(f"  longest search  {longest['case']}: {longest['cycles']} cycles, "
              f"{microseconds(longest['cycles']):.1f} us")
    if reset["unknown"]:
        print(f"unknown after reset: {', '.join(reset['unknown'])}", file=sys.stderr)

    print(f"failures = {len(failed)}")
    print(f"cases = {len(ran | set(EXPECTED))}")
    print(f"unknown_outputs = {len(reset['unknown'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
