# =============================================================================
# test_lane_summary.py  The lane target's summary of one run
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane_summary  # noqa: E402

CASE = ROOT / "tests" / "cases" / "lane_run_tt.log"


def test_errors_and_bits_come_first():
    assert lane_summary.summary(lane_summary.read_figures(CASE), "tt")[0] == \
        "PRBS7 over the long channel at tt: 0 errors in 255 bits (transistors)"


def test_eye_code_and_preset_follow():
    lines = lane_summary.summary(lane_summary.read_figures(CASE), "tt")
    assert lines[1] == "far-end eye 182.9 mV high and 0.897 UI wide"
    assert lines[2] == "DCC code 53, long channel preset pre 2 post 15"
    assert "  ui_skew_ps = 1.73" in lines


def test_a_run_with_errors_is_reported_as_it_is(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(CASE.read_text().replace("prbs_errors = 0", "prbs_errors = 3"))
    assert lane_summary.summary(lane_summary.read_figures(log), "ss_cold")[0].startswith(
        "PRBS7 over the long channel at ss_cold: 3 errors in 255 bits")


def test_progress_lines_are_not_figures():
    figures = lane_summary.read_figures(CASE)
    assert list(figures)[:3] == ["dcc_code", "pre_code", "post_code"]


@pytest.mark.parametrize("change", [
    ("prbs_errors = 0\n", ""),
    ("prbs_bits = 255\n", ""),
    ("eye_width_ui = 0.897", "eye_width_ui = wide"),
    ("eye_height_mv = 182.9", "eye_height_mv = nan"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, change):
    log = tmp_path / "command.log"
    log.write_text(CASE.read_text().replace(*change))
    with pytest.raises(ValueError):
        lane_summary.read_figures(log)


def test_a_run_that_never_started_fails(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        lane_summary.read_figures(tmp_path / "command.log")


def test_a_truncated_run_fails_from_the_command_line(tmp_path, monkeypatch):
    log = tmp_path / "command.log"
    log.write_text("\n".join(CASE.read_text().splitlines()[:6]))
    monkeypatch.setattr(sys, "argv", ["lane_summary.py", str(log)])
    assert lane_summary.main() == 1


def test_a_missing_plot_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["lane_summary.py", str(CASE), "--plot", str(tmp_path / "eye.png")])
    assert lane_summary.main() == 1
