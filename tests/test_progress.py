"""The progress reader on made-up ngspice logs."""

import io
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import progress  # noqa: E402

HEAD = "Initial Transient Solution\n--------------------------\n\n"


def reference_values(*times):
    return "".join(" Reference value : % 12.5e\r" % t for t in times)


def test_reference_values_are_read_in_seconds():
    text = HEAD + reference_values(4.47295e-08, 9.04295e-08, 1.38064e-07) + "\nNo. of Data Rows : 2002\n"
    assert progress.simulated_times(text) == [4.47295e-08, 9.04295e-08, 1.38064e-07]


def test_a_value_still_being_written_is_left_for_the_next_read():
    text = HEAD + reference_values(2.5e-07) + " Reference value :  3.1"
    assert progress.simulated_times(text) == [2.5e-07]


def test_a_log_without_reference_values_gives_none():
    assert progress.simulated_times(HEAD + "Note: Simulation executed from .control section\n") == []


@pytest.mark.parametrize("garbled", [
    " Reference value :  1.2x5e-07\r",
    " Reference value : \r",
    " Reference value :  nan\r",
    " Reference value : -1.00000e-09\r",
])
def test_a_garbled_value_fails(garbled):
    with pytest.raises(progress.ProgressError):
        progress.simulated_times(HEAD + reference_values(1e-08) + garbled)


def test_time_running_backwards_fails():
    with pytest.raises(progress.ProgressError):
        progress.simulated_times(reference_values(3e-07, 2e-07))


def test_the_stop_time_comes_from_the_tran_line():
    deck = "* title\nv1 a 0 1\n.control\nsave v(a)\ntran 1e-09 1.50333e-06\n.endc\n.end\n"
    assert progress.stop_time(deck) == pytest.approx(1.50333e-06)
    assert progress.stop_time(deck.replace("1.50333e-06", "1.5us")) == pytest.approx(1.5e-06)
    assert progress.stop_time("* title\n.end\n") is None
    with pytest.raises(progress.ProgressError):
        progress.stop_time(deck.replace("1.50333e-06", "later"))


def run_folder(tmp_path, log_text, name="conversion"):
    folder = tmp_path / "out" / "spec" / "one_conversion" / "typical" / "conversion"
    folder.mkdir(parents=True)
    (folder / (name + ".sp")).write_text("* deck\n.control\ntran 1e-09 4e-07\n.endc\n.end\n")
    (folder / (name + ".log")).write_text(log_text)
    done = tmp_path / "status"
    done.write_text("0\n")
    return done


def test_a_finished_run_prints_its_last_time_and_passes(tmp_path):
    done = run_folder(tmp_path, HEAD + reference_values(3e-08, 1.2e-07, 3.61e-07))
    out = io.StringIO()
    assert progress.follow(tmp_path / "out", "conversion*.log", done, interval=0, out=out) == 0
    assert "conversion: 361 ns of 400 ns simulated" in out.getvalue()
    assert "conversion.log started" in out.getvalue()


def test_a_line_is_printed_only_past_each_step(tmp_path):
    log = tmp_path / "conversion.log"
    out = io.StringIO()
    follower = progress.Follower(tmp_path, "conversion*.log", every=50e-9, out=out)
    times = [1e-09, 4.9e-08, 5.1e-08, 9e-08, 1.6e-07]
    for count in range(1, len(times) + 1):
        log.write_text(HEAD + reference_values(*times[:count]))
        follower.poll()
    lines = [line.split("] ", 1)[1] for line in out.getvalue().splitlines()]
    assert lines == ["conversion.log started", "conversion: 1 ns simulated", "conversion: 51 ns simulated",
                     "conversion: 160 ns simulated"]


def test_the_fallback_log_takes_over(tmp_path):
    done = run_folder(tmp_path, HEAD + reference_values(8.05e-08))
    folder = done.parent / "out" / "spec" / "one_conversion" / "typical" / "conversion"
    gear = folder / "conversion_gear.log"
    gear.write_text(HEAD + reference_values(2.2e-07))
    later = (folder / "conversion.log").stat().st_mtime + 5
    os.utime(gear, (later, later))
    out = io.StringIO()
    assert progress.follow(tmp_path / "out", "conversion*.log", done, interval=0, out=out) == 0
    assert "conversion_gear: 220 ns simulated" in out.getvalue()


def test_a_garbled_log_fails_the_follower(tmp_path):
    done = run_folder(tmp_path, HEAD + reference_values(3e-08) + " Reference value :  #####\r")
    out = io.StringIO()
    assert progress.follow(tmp_path / "out", "conversion*.log", done, interval=0, out=out) == 1
    assert "unreadable" in out.getvalue()


def test_a_run_without_progress_fails_the_follower(tmp_path):
    done = run_folder(tmp_path, HEAD + "Error: no such vector v(x)\n")
    out = io.StringIO()
    assert progress.follow(tmp_path / "out", "conversion*.log", done, interval=0, out=out) == 1
    assert "no simulated time" in out.getvalue()


def test_a_run_without_a_log_fails_the_follower(tmp_path):
    done = tmp_path / "status"
    done.write_text("1\n")
    (tmp_path / "out").mkdir()
    out = io.StringIO()
    assert progress.follow(tmp_path / "out", "conversion*.log", done, interval=0, out=out) == 1
    assert "no log" in out.getvalue()


def test_the_follower_ends_with_its_shell(tmp_path):
    (tmp_path / "out").mkdir()
    out = io.StringIO()
    assert progress.follow(tmp_path / "out", "conversion*.log", tmp_path / "never", interval=0, out=out,
                           alive=lambda: False) == 1
    assert "has gone" in out.getvalue()
