# =============================================================================
# test_flow.py  Report parsing of the stock-flow script
# =============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def sections(text):
    """Blocks of the slice report, each from its 'Slack:' or 'Power:' line."""
    return re.split(r"(?m)^(?=Slack: |Power: |Cells: )", text)


# -----------------------------------------------------------------------------
# Known reports
# -----------------------------------------------------------------------------

def test_corner_slacks():
    slacks = flow.corner_slacks(case("flow_slice.rpt"))
    assert slacks == {("slow", "setup"): 0.077, ("slow", "hold"): 0.458,
                      ("fast", "setup"): 1.002, ("fast", "hold"): 0.113}
    assert flow.worst(slacks, "setup") == 0.077
    assert flow.worst(slacks, "hold") == 0.113


def test_corner_power():
    power = flow.corner_power_mw(case("flow_slice.rpt"))
    assert power["slow"] == pytest.approx(2.582134)
    assert power["fast"] == pytest.approx(3.784833)


def test_cell_count():
    assert flow.cell_count(case("flow_slice.rpt")) == 1098


def test_design_area_takes_the_last_stage():
    assert flow.design_area(case("flow_report.log")) == (12159.0, 50.0)


def test_route_violations():
    assert flow.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2


def test_clean_route():
    log = case("flow_route.log").replace("= 2.", "= 0.")
    assert flow.route_violations("", log) == 0


# -----------------------------------------------------------------------------
# Worse of two corners
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(-0.05, 0.30), (0.30, -0.05)])
def test_worse_corner_in_either_order(first, second):
    slacks = {("slow", "setup"): first, ("fast", "setup"): second,
              ("slow", "hold"): second, ("fast", "hold"): first}
    assert flow.worst(slacks, "setup") == -0.05
    assert flow.worst(slacks, "hold") == -0.05


def test_worse_corner_with_sections_reversed():
    blocks = sections(case("flow_slice.rpt"))
    slack_blocks = [block for block in blocks if block.startswith("Slack: ")]
    other_blocks = [block for block in blocks if not block.startswith("Slack: ")]
    reversed_text = "".join(slack_blocks[2:] + slack_blocks[:2] + other_blocks)
    slacks = flow.corner_slacks(reversed_text)
    assert flow.worst(slacks, "setup") == 0.077
    assert flow.worst(slacks, "hold") == 0.113


# -----------------------------------------------------------------------------
# Missing and garbled reports
# -----------------------------------------------------------------------------

def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "6_slice.rpt")


@pytest.mark.parametrize("parser, edit", [
    (flow.corner_slacks,   lambda text: text.replace("Slack: fast hold", "Slack: fast")),
    (flow.corner_slacks,   lambda text: text.replace("clk187                                  0.113", "clk187  nan")),
    (flow.corner_slacks,   lambda text: text.replace("Group                                   Slack\n", "", 1)),
    (flow.corner_slacks,   lambda text: ""),
    (flow.corner_power_mw, lambda text: text.split("Power: fast")[0]),
    (flow.corner_power_mw, lambda text: text.replace("2.582134e-03", "2.582134e-0x")),
    (flow.cell_count,      lambda text: text.replace("Cells: 1098", "Cells: many")),
])
def test_garbled_slice_report(parser, edit):
    with pytest.raises(flow.FlowError):
        parser(edit(case("flow_slice.rpt")))


def test_garbled_design_area():
    with pytest.raises(flow.FlowError):
        flow.design_area(case("flow_report.log").replace("um^2", "um2"))


@pytest.mark.parametrize("report, log", [
    ("violation type: Short\n", case("flow_route.log")),
    ("Short at met1\n", case("flow_route.log").replace("= 2.", "= 0.")),
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
])
def test_garbled_route_reports(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)
