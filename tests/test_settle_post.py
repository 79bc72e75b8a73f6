import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import settle_post  # noqa: E402

VDD = 1.2
START, STOP, RISE = 0.0, 80e-9, 1.5e-9


def slot(tau, final=0.5, start_value=0.0, ringing=0.0):
    """A phase rising at RISE and a residue that settles exponentially from there."""
    time = np.linspace(START, STOP, 8001)
    phase = np.where(time >= RISE, VDD, 0.0)
    after = np.clip(time - RISE, 0, None)
    residue = final + (start_value - final) * np.exp(-after / tau) * np.cos(ringing * after)
    residue[time < RISE] = start_value
    return time, residue, phase


def test_known_single_pole():
    tau = 3e-9
    time, residue, phase = slot(tau)
    expected = tau * np.log(1 / settle_post.BAND)
    assert settle_post.settle_time(time, residue, phase, START, STOP, VDD) == pytest.approx(expected, rel=0.01)


def test_twice_the_time_constant_doubles_the_figure():
    short = settle_post.settle_time(*slot(2e-9), START, STOP, VDD)
    long = settle_post.settle_time(*slot(4e-9), START, STOP, VDD)
    assert long == pytest.approx(2 * short, rel=0.02)


def test_negative_step_settles_alike():
    up = settle_post.settle_time(*slot(3e-9, final=0.5), START, STOP, VDD)
    down = settle_post.settle_time(*slot(3e-9, final=-0.5), START, STOP, VDD)
    assert down == pytest.approx(up, rel=0.01)


def test_ringing_counts_its_last_exit():
    plain = settle_post.settle_time(*slot(3e-9), START, STOP, VDD)
    ringing = settle_post.settle_time(*slot(3e-9, ringing=2 * np.pi / 4e-9), START, STOP, VDD)
    assert ringing > plain - 2e-9
    assert ringing < plain + 0.1e-9


def test_phase_edge_is_the_start():
    time, residue, phase = slot(3e-9)
    late_phase = np.where(time >= RISE + 5e-9, VDD, 0.0)
    early = settle_post.settle_time(time, residue, phase, START, STOP, VDD)
    late = settle_post.settle_time(time, residue, late_phase, START, STOP, VDD)
    assert early - late == pytest.approx(5e-9, abs=0.05e-9)


def test_no_phase_edge_fails():
    time, residue, _ = slot(3e-9)
    with pytest.raises(ValueError):
        settle_post.settle_time(time, residue, np.zeros_like(time), START, STOP, VDD)


def test_window_lines_are_read_and_checked():
    text = "window_a_start = 1e-6\nwindow_a_stop = 1.08e-6\nwindow_a_phase = 2\nwindow_a_ideal = -0.38\n"
    assert settle_post.windows(text) == {"a": (1e-6, 1.08e-6, 2, -0.38)}
    with pytest.raises(ValueError):
        settle_post.windows("window_a_start = 1e-6\nwindow_a_stop = 1.08e-6\nwindow_a_phase = 2\n")
    with pytest.raises(ValueError):
        settle_post.windows("window_a_start = 1e-6\n")
    with pytest.raises(ValueError):
        settle_post.windows("nothing here\n")


def test_short_file_fails(tmp_path):
    path = tmp_path / "settling.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(ValueError):
        settle_post.read_columns(path)


def test_final_error_against_the_ideal_residue():
    time = np.linspace(0, 80e-9, 801)
    for final, ideal, expected in ((-0.447, -0.379, 0.1794), (0.0603, 0.06, 0.005), (0.027, 0.06, 0.55)):
        residue = np.full_like(time, final)
        assert settle_post.final_error(time, residue, 80e-9, ideal) == pytest.approx(expected, abs=1e-3)
    with pytest.raises(ValueError):
        settle_post.final_error(time, np.zeros_like(time), 80e-9, 0.0)
