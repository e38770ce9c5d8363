# ==============================================================================
# sim.py  Icarus builds and cocotb runs of tx_ctrl
# ==============================================================================

import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "tx_ctrl"

# 187.5 MHz rounded to a whole even number of picoseconds
CLOCK_PS = 5334

for path in (str(TB), str(ROOT / "model")):
    if path not in sys.path:
        sys.path.insert(0, path)


class SimulationError(RuntimeError):
    pass


def _runner():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimulationError("iverilog or vvp is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed: {error}") from error
    return get_runner("icarus")


def build(folder, parameters=None):
    """Compiles tx_ctrl with the given parameters into folder."""
    if not RTL:
        raise SimulationError("no RTL sources in rtl/")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=folder, always=True,
                     parameters=dict(parameters or {}), timescale=("1ns", "1ps"),
                     log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise SimulationError(f"Icarus build in {folder} failed: {error}") from error
    if not (folder / "sim.vvp").is_file():
        raise SimulationError(f"Icarus build in {folder} left no sim.vvp")
    return folder


def run(build_folder, module, folder, testcase=None, env=None):
    """Runs one cocotb module and returns [(name, passed, message)]."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    runner = _runner()
    environment = {"PYTHONHASHSEED": "0", "COCOTB_RANDOM_SEED": "1"}
    environment.update(env or {})
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=build_folder, test_dir=folder,
                    test_filter=None if testcase is None else rf"^{module}\.{testcase}$", extra_env=environment, results_xml=str(results),
                    log_file=folder / "sim.log", seed=1)
    except (SystemExit, Exception) as error:
        raise SimulationError(f"cocotb run of {module} in {folder} failed: {error}") from error
    return read_results(results)


def read_results(path):
    if not Path(path).is_file():
        raise SimulationError(f"{path} was not written")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise SimulationError(f"{path} can't be read: {error}") from error
    cases = []
    for case in tree.iter("testcase"):
        # Cases left out by the filter are listed as skipped
        if case.find("skipped") is not None:
            continue
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = "" if failure is None else (failure.get("error_msg") or failure.get("message") or "failed").split("\n")[0]
        cases.append((case.get("name"), failure is None, message))
    if not cases:
        raise SimulationError(f"{path} lists no test cases")
    return cases


def environment_ready():
    """Raises SimulationError when Icarus or cocotb is missing."""
    _runner()
    os.environ.setdefault("TMPDIR", "/tmp")
