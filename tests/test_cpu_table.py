import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import cpu  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_command_and_deck_runs_are_read(tmp_path):
    write(tmp_path / "spec/convert/typical/command.log",
          "cpu_run0_s = 3.0\ncpu_run0_gear_s = 6.0\ncpu_characterise_s = 1010.5\ncpu_s = 1019.5\n")
    write(tmp_path / "spec/loop/slow_cold/run.log", "dm_pm_deg = 80\nTotal analysis time (seconds) = 24.25\n")
    assert cpu.runs(tmp_path) == [("convert", "typical", 3, 1019.5, None),
                                  ("loop", "slow_cold", 1, None, 24.25)]


def test_a_command_without_run_lines_is_one_run(tmp_path):
    write(tmp_path / "spec/comparator/typical/3/command.log", "cpu_s = 21\n")
    assert cpu.runs(tmp_path) == [("comparator", "typical/3", 1, 21.0, None)]


def test_two_analyses_of_one_deck_add_up(tmp_path):
    write(tmp_path / "spec/loop/typical/run.log",
          "Total analysis time (seconds) = 2.5\nTotal analysis time (seconds) = 40\n")
    assert cpu.runs(tmp_path) == [("loop", "typical", 1, None, 42.5)]


def test_samples_of_a_corner_add_up():
    found = [("comparator", "typical_sample_1", 1, 21.0, None), ("comparator", "typical_sample_12", 1, 19.0, None),
             ("settling", "typical_sample_1", 1, None, 30.0), ("settling", "typical_sample_2", 1, None, 45.0)]
    assert cpu.by_corner(found) == [("comparator", "typical", 2, 40.0, None),
                                    ("settling", "typical", 2, None, 45.0)]


def test_a_corner_is_not_taken_for_a_sample_of_another():
    found = [("comparator", "slow_hot_sample_1", 1, 10.0, None), ("comparator", "slow_cold_sample_1", 1, 12.0, None),
             ("comparator", "slow_hot_sample_2", 1, 11.0, None)]
    assert cpu.by_corner(found) == [("comparator", "slow_hot", 2, 21.0, None),
                                    ("comparator", "slow_cold", 1, 12.0, None)]


def test_a_run_without_its_cpu_fails(tmp_path):
    write(tmp_path / "spec/active/typical/run.log", "idd_ma = 0.74\n")
    with pytest.raises(ValueError, match="analysis time"):
        cpu.runs(tmp_path)


def test_a_command_without_cpu_fails(tmp_path):
    write(tmp_path / "spec/wakeup/typical/command.log", "wakeup_us = 0.5\ncpu_s = many\n")
    with pytest.raises(ValueError, match="cpu_s"):
        cpu.runs(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no run folder"):
        cpu.runs(tmp_path)


def test_the_table_has_the_columns_of_the_cpu_notes():
    text = cpu.table([("a", "typical", 3, 10.4, None), ("b", "slow_cold", 1, None, 20.6)])
    lines = [line.strip() for line in text.splitlines()]
    assert lines[3:8] == ["* - Bench", "- Corner", "- Runs", "- CPU (s)", "- Wall time (s)"]
    assert lines[-5:] == ["* - b", "- slow_cold", "- 1", "- not recorded", "- 21"]
    assert lines.index("* - a") < lines.index("* - b")
    assert lines[lines.index("* - a") + 2:lines.index("* - a") + 5] == ["- 3", "- 10", "- not recorded"]


def test_the_cpu_notes_hold_a_table_of_this_script():
    header = "\n".join(cpu.table([]).splitlines())
    assert header in (ROOT / "doc/cpu.rst").read_text()
