#!/usr/bin/env python3
# ============================================================================
# run.py  Slice logic through the stock OpenROAD flow
# ============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG    = ROOT / "flow" / "config.mk"
CORES     = 2
CORNERS   = ("slow", "fast")
DESIGN    = Path("sky130hd") / "tx_ctrl" / "base"
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text()


def group_slack(lines, where):
    """Worst slack of a report_checks -format slack_only table."""
    rows = [line for line in lines if line.strip()]
    if len(rows) < 3 or rows[0].split() != ["Group", "Slack"] or set(rows[1].strip()) != {"-"}:
        raise FlowError(f"{where}: no slack table")
    slacks = []
    for row in rows[2:]:
        match = re.fullmatch(rf"\s*(\S+)\s+({NUMBER})\s*", row)
        if not match:
            raise FlowError(f"{where}: unreadable row '{row.strip()}'")
        slacks.append(float(match.group(2)))
    return min(slacks)


def corner_slacks(text):
    """{(corner, check): worst slack in ns} from the sections of 6_slice.rpt."""
    sections = {}
    current = None
    for line in text.splitlines():
        match = re.fullmatch(r"Slack: (\S+) (setup|hold)", line.strip())
        if match:
            current = (match.group(1), match.group(2))
            if current in sections:
                raise FlowError(f"slack of {' '.join(current)} given twice")
            sections[current] = []
        elif line.startswith(("Power:", "Cells:")):
            current = None
        elif current:
            sections[current].append(line)
    slacks = {key: group_slack(lines, " ".join(key)) for key, lines in sections.items()}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack at the {corner} corner")
    return slacks


def worst(slacks, check):
    return min(value for (corner, kind), value in slacks.items() if kind == check)


def corner_power_mw(text):
    """{corner: total power in mW} from the report_power tables of 6_slice.rpt."""
    power = {}
    current = None
    for line in text.splitlines():
        match = re.fullmatch(r"Power: (\S+)", line.strip())
        if match:
            current = match.group(1)
            continue
        if current and line.startswith("Total"):
            fields = line.split()
            if len(fields) < 5 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
                raise FlowError(f"unreadable power total '{line.strip()}'")
            power[current] = float(fields[4]) * 1e3
            current = None
    for corner in CORNERS:
        if corner not in power:
            raise FlowError(f"no power at the {corner} corner")
    return power


def cell_count(text):
    match = re.search(r"^Cells: (\d+) without fill and tap$", text, re.MULTILINE)
    if not match:
        raise FlowError("no cell count")
    return int(match.group(1))


def design_area(text):
    """(area in um2, utilisation in %) from the last report_design_area line."""
    found = re.findall(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$", text, re.MULTILINE)
    if not found:
        raise FlowError("no design area")
    area, utilisation = found[-1]
    return float(area), float(utilisation)


def route_violations(report, log):
    """Violations in the detailed router's DRC report, checked against its log."""
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if report.strip() and not listed:
        raise FlowError("route DRC report lists no violation in a form known here")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("detailed route log gives no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"route DRC report lists {listed} violations, its log {counts[-1]}")
    return listed


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # A parent make's job server would leak into the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["TMPDIR"] = "/tmp"

    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    log = work / "flow.log"
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode:
        tail = log.read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"flow failed with exit code {result.returncode}, see {log}")
    return wall, usage.ru_utime + usage.ru_stime


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) if signoff_dir else ROOT / "build" / "flow").resolve()
    try:
        wall, cpu = run_flow(work)

        reports = work / "reports" / DESIGN
        logs = work / "logs" / DESIGN
        summary = read_report(reports / "6_slice.rpt")
        slacks = corner_slacks(summary)
        power = corner_power_mw(summary)
        cells = cell_count(summary)
        area, utilisation = design_area(read_report(logs / "6_report.log"))
        violations = route_violations(read_report(reports / "5_route_drc.rpt"),
                                      read_report(logs / "5_2_route.log"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    figures = []
    for corner in CORNERS:
        figures.append((f"setup_slack_{corner}_ns", slacks[corner, "setup"], ".3f"))
        figures.append((f"hold_slack_{corner}_ns", slacks[corner, "hold"], ".3f"))
    figures.append(("setup_slack_ns", worst(slacks, "setup"), ".3f"))
    figures.append(("hold_slack_ns", worst(slacks, "hold"), ".3f"))
    figures.append(("route_violations", violations, "d"))
    for corner in CORNERS:
        figures.append((f"power_{corner}_mw", power[corner], ".3f"))
    figures.append(("power_mw", max(power.values()), ".3f"))
    figures.append(("cell_count", cells, "d"))
    figures.append(("area_um2", area, ".0f"))
    figures.append(("utilisation_pct", utilisation, ".1f"))
    figures.append(("flow_wall_s", wall, ".0f"))
    figures.append(("flow_cpu_s", cpu, ".0f"))

    for name, value, style in figures:
        print(f"{name} = {value:{style}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
