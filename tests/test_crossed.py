"""Rows, verdicts and read-back of the crossed-corner record, on made-up figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossed  # noqa: E402

THRESHOLD = {"name": "por_threshold", "figure": "por_threshold_v", "min": 0.80, "max": 0.95, "unit": "V"}
CURRENT = {"name": "por_current", "figure": "por_current_ua", "max": 0.2, "unit": "uA"}


def outcomes(figures, failed=False, tail=("",)):
    return {("por", corner): (figures, failed, list(tail)) for corner, _ in crossed.CROSSINGS}


# ROWS

def test_rows_of_the_locked_limits_and_the_project_read_their_bench():
    found = crossed.rows()
    assert {row["name"] for row in found["por"]} >= {"por_threshold", "por_duration_max", "por_current"}
    assert [row["name"] for row in found["powerdown"]] == ["pd_current"]
    assert [row["max"] for row in found["powerdown"]] == [3.0]
    assert "one_conversion" not in found


def test_bounds_read_as_words():
    assert crossed.bounds(THRESHOLD) == "0.8 to 0.95 V"
    assert crossed.bounds(CURRENT) == "max 0.2 uA"
    assert crossed.bounds({"min": 50, "unit": "mV"}) == "min 50 mV"


def test_a_figure_outside_its_row_is_a_miss_and_an_absent_one_is_listed():
    misses, absent = crossed.judge({"por_threshold_v": 0.97}, [THRESHOLD, CURRENT])
    assert misses == {"por_threshold_v": ["miss: por_threshold, 0.8 to 0.95 V"]}
    assert absent == ["por_current"]
    assert crossed.judge({"por_threshold_v": 0.95, "por_current_ua": 0.2}, [THRESHOLD, CURRENT]) == ({}, [])


# TABLE LINES

def test_a_miss_stands_beside_its_figure():
    line = crossed.row_line("sf_typical", ({"por_threshold_v": 0.7, "por_current_ua": 0.05}, False, []),
                            [THRESHOLD, CURRENT])
    assert "por_threshold_v 0.7 (miss: por_threshold, 0.8 to 0.95 V)" in line
    assert line.endswith("| completed, misses por_threshold |")


def test_a_failed_run_is_a_failure_whatever_its_figures():
    line = crossed.row_line("sf_typical", ({"por_threshold_v": 0.9}, True, ["por: por never fell"]), [THRESHOLD])
    assert line.endswith("| failed: por: por never fell |")


def test_a_run_that_meets_every_row_names_them():
    line = crossed.row_line("sf_typical", ({"por_threshold_v": 0.9, "por_current_ua": 0.05, "cpu_s": 3.0},
                                           False, []), [THRESHOLD, CURRENT])
    assert "cpu_s" not in line
    assert line.endswith("| completed, meets por_threshold, por_current |")


def test_a_section_names_its_commit_and_every_crossing():
    lines = crossed.section("por", outcomes({"por_threshold_v": 0.9}), [THRESHOLD], "abc1234")
    assert lines[:3] == ["## por", "", "Run on commit abc1234."]
    assert len(lines) == 6 + len(crossed.CROSSINGS)


# READ-BACK

def test_sections_not_rerun_come_back_unchanged():
    old = ["## loop", "", "Run on commit 1111111.", "", "| Crossing | Figures | Run |", "|---|---|---|",
           "| sf_typical | dm_pm_deg 82.76 | completed |"]
    text = "# Crossed corners\n\nPreface.\n\n" + "\n".join(old) + "\n\n## startup\n\nOld.\n"
    sections = crossed.read_sections(text)
    assert sections["loop"] == old
    sections["por"] = crossed.section("por", outcomes({"por_threshold_v": 0.9}), [THRESHOLD], "2222222")
    again = crossed.read_sections(crossed.report(sections))
    assert again["loop"] == old
    assert again["startup"] == ["## startup", "", "Old."]
    assert list(again) == ["loop", "startup", "por"]


# ARGUMENTS

def test_named_benches_run_in_the_order_given():
    options = crossed.arguments(["por", "one_conversion", "powerdown", "--workers", "2"])
    assert options.benches == ["por", "one_conversion", "powerdown"]
    assert options.workers == 2
    assert crossed.arguments([]).benches == crossed.LONGEST_FIRST


def test_an_unknown_bench_is_refused():
    with pytest.raises(SystemExit):
        crossed.arguments(["nobench"])
