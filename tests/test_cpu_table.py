import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import cpu  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_command_and_deck_runs_are_read(tmp_path):
    write(tmp_path / "spec/convert/typical/command.log", "cpu_run0_s = 3.0\ncpu_s = 1019.5\n")
    write(tmp_path / "spec/loop/slow_cold/run.log", "dm_pm_deg = 80\nTotal analysis time (seconds) = 24.25\n")
    assert cpu.runs(tmp_path) == [("convert", "typical", 1019.5, "CPU"),
                                  ("loop", "slow_cold", 24.25, "analysis, wall")]


def test_two_analyses_of_one_deck_add_up(tmp_path):
    write(tmp_path / "spec/loop/typical/run.log",
          "Total analysis time (seconds) = 2.5\nTotal analysis time (seconds) = 40\n")
    assert cpu.runs(tmp_path) == [("loop", "typical", 42.5, "analysis, wall")]


def test_samples_keep_their_folder(tmp_path):
    write(tmp_path / "spec/comparator/typical/3/command.log", "cpu_s = 21\n")
    assert cpu.runs(tmp_path) == [("comparator", "typical/3", 21.0, "CPU")]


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


def test_the_table_keeps_every_run_in_order():
    text = cpu.table([("a", "typical", 10.4, "CPU"), ("b", "slow_cold", 20.6, "analysis, wall")])
    lines = [line.strip() for line in text.splitlines()]
    assert lines[-4:] == ["* - b", "- slow_cold", "- 21", "- analysis, wall"]
    assert lines.index("* - a") < lines.index("* - b")
