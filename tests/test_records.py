import math
from pathlib import Path

import pytest

from subtank import records
from subtank.records import (Limit, RecordError, ci_costs, count_below, crossing_table, number, rank_points, read_ci_run,
                             run_cost)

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


# OPERATING RANGE MAP
MAP = {
    ("lna_ac", "ss_108_0_bcs"): {"rej1_db": 26.98, "g1_db": 3.95, "f1_peak_mhz": 2411.0},
    ("lna_ac", "ss_108_70_bcs"): {"rej1_db": 27.71, "g1_db": 4.31, "f1_peak_mhz": 2410.9},
    ("lna_ac", "tt_132_0_typ"): {"rej1_db": 31.73, "g1_db": 8.59, "f1_peak_mhz": 2410.1},
    ("lna_ac", "ff_132_70_wcs"): {"rej1_db": 30.57, "g1_db": 7.60, "f1_peak_mhz": 2410.5},
}
POINTS = ["ss_108_0_bcs", "ss_108_70_bcs", "tt_132_0_typ", "ff_132_70_wcs"]


def test_points_ranked_lowest_first_in_either_order():
    expected = [(26.98, "ss_108_0_bcs"), (27.71, "ss_108_70_bcs"), (30.57, "ff_132_70_wcs"), (31.73, "tt_132_0_typ")]
    assert rank_points(MAP, POINTS) == (expected, [])
    assert rank_points(MAP, POINTS[::-1]) == (expected, [])


def test_misses_counted_below_each_bound():
    ranked, _ = rank_points(MAP, POINTS)
    assert count_below(ranked, 30) == 2
    assert count_below(ranked, 31.5) == 3
    assert count_below(ranked, 26.98) == 0


def test_point_without_figure_is_set_apart():
    figures = dict(MAP)
    figures[("lna_ac", "tt_132_0_typ")] = {"g1_db": 8.59}
    figures[("lna_ac", "ff_132_70_wcs")] = {"rej1_db": math.nan}
    del figures[("lna_ac", "ss_108_70_bcs")]
    ranked, silent = rank_points(figures, POINTS)
    assert ranked == [(26.98, "ss_108_0_bcs")]
    assert silent == ["ss_108_70_bcs", "tt_132_0_typ", "ff_132_70_wcs"]


def test_map_with_a_silent_point_fails(tmp_path, monkeypatch):
    config = tmp_path / "map.toml"
    config.write_text('corner = [\n'
                      '  {name = "ss_108_0_bcs", process = "ss", vdd = 1.08, temp = 0, res = "bcs", cap = "bcs", hbt = "bcs"},\n'
                      '  {name = "tt_132_0_typ", process = "tt", vdd = 1.32, temp = 0},\n'
                      ']\n')
    figures = {("lna_ac", "ss_108_0_bcs"): dict(MAP[("lna_ac", "ss_108_0_bcs")])}
    monkeypatch.setattr(records, "simulate", lambda *args, **options: (figures, "signoff sim map", ""))
    monkeypatch.setattr(records, "ROOT", tmp_path)
    monkeypatch.setattr(records, "RECORDS", tmp_path / "records")
    with pytest.raises(RecordError, match="tt_132_0_typ"):
        records.record_map("map.toml")
    page = (tmp_path / "records" / "map.md").read_text()
    assert "- tt_132_0_typ (tt, 1.32 V, 0 C, typical passives): rej1_db not printed" in page
    assert "1 of 2 points are under 30 dB" in page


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
