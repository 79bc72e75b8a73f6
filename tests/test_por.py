"""Measurements of the power-on reset bench, on made-up waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import por  # noqa: E402
from spicerun import SimulationError  # noqa: E402

VDD = 1.2
CASES = Path(__file__).resolve().parent / "cases"


def ramp(duration, stop, points=20001):
    time = np.linspace(0.0, stop, points)
    return time, np.clip(time / duration, 0.0, 1.0) * VDD


def step(time, at, rising, level=VDD):
    """A logic wave that switches at AT, following LEVEL while high."""
    high = time >= at if rising else time < at
    return np.where(high, level, 0.0)


def when(time, vdd, level):
    return float(np.interp(level, vdd, time))


# CROSSINGS

def test_crossing_interpolates_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.0, 1.0, 1.0])
    assert por.crossing(time, wave, 0.25, True) == pytest.approx(1.25)
    assert por.crossing(time, wave, 0.25, False) is None
    assert por.crossing(time, 1 - wave, 0.25, False) == pytest.approx(1.75)


def test_crossing_after_a_time_skips_earlier_edges():
    time = np.linspace(0, 4, 401)
    wave = np.where((time > 1) & (time < 2) | (time > 3), 1.0, 0.0)
    assert por.crossing(time, wave, 0.5, True) == pytest.approx(1.0, abs=0.011)
    assert por.crossing(time, wave, 0.5, True, after=2.5) == pytest.approx(3.0, abs=0.011)


# RISING TRIP

def test_rising_trip_is_vdd_where_the_delay_starts():
    time, vdd = ramp(1e-3, 1.05e-3)
    enable = step(time, when(time, vdd, 0.875), True, vdd)
    assert por.rising_trip(time, vdd, enable) == pytest.approx(0.875, abs=1e-3)
    enable = step(time, when(time, vdd, 0.9), True, vdd)
    assert por.rising_trip(time, vdd, enable) == pytest.approx(0.9, abs=1e-3)


def test_a_delay_that_never_starts_fails():
    time, vdd = ramp(1e-3, 1.05e-3)
    with pytest.raises(SimulationError, match="never started"):
        por.rising_trip(time, vdd, np.zeros_like(time))


def test_a_delay_already_running_at_half_a_volt_fails():
    time, vdd = ramp(1e-3, 1.05e-3)
    enable = step(time, when(time, vdd, 0.3), True, vdd)
    with pytest.raises(SimulationError, match="was high"):
        por.rising_trip(time, vdd, enable)


# FALLING TRIP

def test_falling_trip_is_vdd_where_por_rises_again():
    time = np.linspace(0, 230e-6, 23001)
    vdd = np.interp(time, [0, 30e-6, 230e-6], [VDD, VDD, 0.6])
    again = float(np.interp(-0.78, -vdd[time >= 30e-6], time[time >= 30e-6]))
    por_wave = step(time, again, True, vdd)
    assert por.falling_trip(time, vdd, por_wave, 30e-6) == pytest.approx(0.78, abs=1e-3)


def test_por_that_never_rises_on_the_falling_supply_fails():
    time = np.linspace(0, 230e-6, 2301)
    vdd = np.interp(time, [0, 30e-6, 230e-6], [VDD, VDD, 0.6])
    with pytest.raises(SimulationError, match="not asserted again"):
        por.falling_trip(time, vdd, np.zeros_like(time), 30e-6)


# RELEASE

def release_case(duration, threshold=0.87, ramp_time=10e-6):
    time, vdd = ramp(ramp_time, ramp_time + 2e-6)
    crossed = when(time, vdd, threshold)
    return time, vdd, step(time, crossed + duration, False, vdd)


def test_release_is_the_time_from_the_crossing_to_the_fall():
    time, vdd, por_wave = release_case(200e-9)
    assert por.release(time, vdd, por_wave, 0.87) == pytest.approx(200e-9, abs=2e-9)
    time, vdd, por_wave = release_case(400e-9)
    assert por.release(time, vdd, por_wave, 0.87) == pytest.approx(400e-9, abs=2e-9)


def test_release_before_the_crossing_fails():
    time, vdd, por_wave = release_case(-150e-9)
    with pytest.raises(SimulationError, match="before vdd crossed"):
        por.release(time, vdd, por_wave, 0.87)


def test_a_second_assertion_after_the_release_fails():
    time, vdd, por_wave = release_case(200e-9)
    crossed = when(time, vdd, 0.87)
    por_wave = np.where((time > crossed + 600e-9) & (time < crossed + 700e-9), vdd, por_wave)
    with pytest.raises(SimulationError, match="asserted again"):
        por.release(time, vdd, por_wave, 0.87)


def test_swapped_edge_is_not_a_release():
    # por rising after the crossing instead of falling: it was never asserted below the threshold.
    time, vdd = ramp(10e-6, 12e-6)
    por_wave = step(time, when(time, vdd, 0.87) + 200e-9, True, vdd)
    with pytest.raises(SimulationError):
        por.release(time, vdd, por_wave, 0.87)


def test_por_that_follows_vdd_late_on_a_fast_ramp_still_counts_as_asserted():
    time = np.linspace(0, 2e-6, 200001)
    vdd = np.clip(time / 20e-9, 0, 1) * VDD
    crossed = when(time, vdd, 0.87)
    por_wave = np.where((time > 10e-9) & (time < crossed + 250e-9), vdd, 0.0)
    assert por.release(time, vdd, por_wave, 0.87) == pytest.approx(250e-9, abs=1e-9)


def test_por_never_asserted_fails():
    time, vdd = ramp(10e-6, 12e-6)
    with pytest.raises(SimulationError, match="not asserted"):
        por.release(time, vdd, np.zeros_like(time), 0.87)


# EXTREMES

def test_shortest_and_longest_in_either_order():
    assert por.extremes({"20ns": 250e-9, "10us": 360e-9, "1ms": 229e-9}) == (229e-9, 360e-9)
    assert por.extremes({"20ns": 360e-9, "10us": 229e-9, "1ms": 250e-9}) == (229e-9, 360e-9)


def test_no_durations_fails():
    with pytest.raises(SimulationError):
        por.extremes({})


# WAVE FILES

def test_wrdata_columns_are_read_in_order():
    time, waves = por.read_waves(CASES / "por_wrdata.txt")
    assert len(waves) == 3
    assert time[-1] == pytest.approx(4e-9)
    assert waves[0][-1] == pytest.approx(1.2)
    assert waves[1][0] == pytest.approx(0.0) and waves[1][2] == pytest.approx(0.6)
    assert waves[2][-1] == pytest.approx(1.2)


def test_a_missing_wave_file_fails():
    with pytest.raises(SimulationError):
        por.read_waves(CASES / "no_such_file.txt")


def test_a_garbled_wave_file_fails():
    with pytest.raises(SimulationError):
        por.read_waves(CASES / "por_wrdata_garbled.txt")


def test_a_file_with_too_few_waves_fails():
    with pytest.raises(SimulationError, match="columns"):
        por.read_waves(CASES / "por_wrdata.txt", count=4)
