import math
from pathlib import Path

import pytest

from subtank.records import Limit, RecordError, ci_costs, crossing_table, number, read_ci_run, run_cost

CROSSINGS = ["slow", "fast"]
LIMITS = {
    "servo.hp_corner_khz": Limit("row servo_corner", low=200, high=1000),
    "servo.phase_margin_deg": Limit("row servo_stability", low=60),
    "offset.offset_mv": Limit("row if_offset", high=2),
    "if_block.headroom_mv": Limit("aim", low=0, strict=True),
}


# LIMIT JUDGEMENT
def test_value_inside_holds():
    assert Limit("row", low=200, high=1000).judge(286.1) == (True, 286.1)
    assert Limit("row", high=2).judge(2.0) == (True, 2.0)


def test_value_outside_misses():
    assert Limit("row", low=60).judge(59.9) == (False, 59.9)
    assert Limit("row", low=200, high=1000).judge(1200.0) == (False, 1200.0)


def test_strict_aim_misses_on_its_bound():
    assert Limit("aim", low=0, strict=True).judge(0.0) == (False, 0.0)
    assert Limit("aim", high=5, strict=True).judge(5.0) == (False, 5.0)
    assert Limit("aim", high=5, strict=True).judge(4.9) == (True, 4.9)


def test_worst_end_in_both_orders():
    upper = Limit("row", high=2)
    assert upper.judge((0.5, 2.5)) == (False, 2.5)
    assert upper.judge((2.5, 0.5)) == (False, 2.5)
    lower = Limit("row", low=60)
    assert lower.judge((80.0, 55.0)) == (False, 55.0)
    assert lower.judge((55.0, 80.0)) == (False, 55.0)
    window = Limit("row", low=200, high=1000)
    assert window.judge((950.0, 300.0)) == (True, 950.0)
    assert window.judge((250.0, 700.0)) == (True, 250.0)


def test_missing_or_garbled_value_misses():
    assert Limit("row", high=2).judge(None) == (False, None)
    held, worst = Limit("row", high=2).judge(math.nan)
    assert not held and math.isnan(worst)


def test_printed_range_is_read():
    assert number("0.01363..1.2392") == (0.01363, 1.2392)
    assert number("-3.5e-1") == -0.35


# TABLE WRITER
def test_table_of_held_figures():
    figures = {
        ("servo", "slow"): {"hp_corner_khz": 286.13, "phase_margin_deg": 83.65, "passband_db": 30.14},
        ("servo", "fast"): {"hp_corner_khz": 544.91, "phase_margin_deg": 80.90, "passband_db": 30.04},
    }
    lines, misses = crossing_table("servo", figures, CROSSINGS, LIMITS)
    assert misses == []
    assert lines[0] == "| Figure | Limit | slow | fast |"
    assert lines[2] == "| hp_corner_khz | 200 to 1000 (row servo_corner) | 286.1 (held) | 544.9 (held) |"
    assert lines[4] == "| passband_db |  | 30.14 | 30.04 |"


def test_table_lists_a_miss_at_its_crossing():
    figures = {
        ("offset", "slow"): {"offset_mv": (0.01, 1.24)},
        ("offset", "fast"): {"offset_mv": (0.02, 2.31)},
    }
    lines, misses = crossing_table("offset", figures, CROSSINGS, LIMITS)
    assert lines[2] == "| offset_mv | at most 2 (row if_offset) | 0.01..1.24 (held) | 0.02..2.31 (missed) |"
    assert misses == ["offset.offset_mv at fast: 2.31, limit at most 2 (row if_offset)"]


def test_missing_limited_figure_fails():
    figures = {
        ("if_block", "slow"): {"conv_gain_db": 12.0, "headroom_mv": 40.0},
        ("if_block", "fast"): {"conv_gain_db": 11.5},
    }
    lines, misses = crossing_table("if_block", figures, CROSSINGS, LIMITS)
    assert "| headroom_mv | above 0 (aim) | 40 (held) | not printed (missed) |" in lines
    assert misses == ["if_block.headroom_mv at fast: not printed, limit above 0 (aim)"]


def test_figure_that_no_crossing_printed_fails():
    figures = {("if_block", crossing): {"conv_gain_db": 12.0} for crossing in CROSSINGS}
    _, misses = crossing_table("if_block", figures, CROSSINGS, LIMITS)
    assert len(misses) == 2 and all("headroom_mv" in miss and "not printed" in miss for miss in misses)


def test_unknown_figure_missing_or_garbled_at_one_crossing_fails():
    figures = {
        ("if_block", "slow"): {"gm_us": 410.0, "headroom_mv": 40.0, "det_step_mv": 3.1},
        ("if_block", "fast"): {"headroom_mv": 35.0, "det_step_mv": math.nan},
    }
    lines, misses = crossing_table("if_block", figures, CROSSINGS, LIMITS)
    assert "| gm_us |  | 410 | not printed |" in lines
    assert "| det_step_mv |  | 3.1 | unreadable |" in lines
    assert misses == ["if_block.gm_us at fast: not printed", "if_block.det_step_mv at fast: unreadable"]


# CI RECORD
CASES = Path(__file__).parent / "cases" / "ci"


def test_run_cost_takes_the_last_cumulative_report():
    assert run_cost(CASES / "spec" / "rf_ch1" / "tt") == (1780.4, 1054108, 1801.0)


def test_run_without_cpu_report_is_listed_not_counted():
    costs, silent = ci_costs(CASES / "spec")
    assert costs == {("rf_ch1", "tt"): (1780.4, 1054108, 1801.0)}
    assert silent == ["logic tt"]


def test_ci_run_record_must_be_complete(tmp_path):
    good = tmp_path / "run.txt"
    good.write_text("seconds=3071\nrevision=5fc964d\ndate=2026-12-21\nstatus=0\n")
    assert read_ci_run(good) == {"seconds": 3071, "revision": "5fc964d", "date": "2026-12-21", "status": 0}
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("seconds=fifty\nrevision=5fc964d\ndate=2026-12-21\nstatus=0\n")
    with pytest.raises(RecordError):
        read_ci_run(garbled)
    with pytest.raises(RecordError):
        read_ci_run(tmp_path / "missing.txt")
