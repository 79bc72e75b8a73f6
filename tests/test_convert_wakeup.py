"""Wake-up figure and power-on reset check of the convert bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pytest  # noqa: E402

import convert as wakeup  # noqa: E402
from spicerun import SimulationError  # noqa: E402


def test_first_start_within_one_lsb_is_the_figure():
    codes = {0.5: (461, True), 1.5: (460, True)}
    assert wakeup.wakeup_figure(codes, [0.5], 460) == 0.5


def test_two_lsb_off_moves_to_the_next_start_that_passes():
    codes = {0.5: (458, True), 0.75: (459, True), 1.0: (460, True)}
    assert wakeup.wakeup_figure(codes, [0.5, 0.75, 1.0], 460) == 0.75
    # the order in which the starts were tried does not matter
    assert wakeup.wakeup_figure(codes, [1.0, 0.75, 0.5], 460) == 0.75


def test_a_code_above_the_reference_counts_as_well_as_below():
    codes = {0.5: (462, True), 0.75: (461, True), 1.0: (460, True)}
    assert wakeup.wakeup_figure(codes, [0.5, 0.75, 1.0], 460) == 0.75


def test_an_invalid_conversion_never_passes_even_with_the_right_code():
    codes = {0.5: (460, False), 0.75: (460, False), 1.0: (460, True)}
    assert wakeup.wakeup_figure(codes, [0.5, 0.75, 1.0], 460) == 1.0


def test_none_passing_gives_a_figure_over_the_limit():
    codes = {0.5: (400, True), 0.75: (410, True), 1.0: (420, False)}
    figure = wakeup.wakeup_figure(codes, [0.5, 0.75, 1.0], 460)
    assert figure == wakeup.NONE_PASSED_US
    assert figure > wakeup.WAKEUP_LIMIT_US


def test_a_missing_start_fails_loudly():
    with pytest.raises(KeyError):
        wakeup.wakeup_figure({0.5: (460, True)}, [0.5, 0.75], 0)


# POWER-ON RESET BEFORE THE RELEASE

def test_por_that_fell_before_the_release_passes():
    wakeup.check_por({"por_fall": 80e-9, "por_at_release": 0.001}, 1.2, 167.7e-9, "run")


def test_por_that_falls_after_the_release_fails():
    with pytest.raises(SimulationError):
        wakeup.check_por({"por_fall": 190e-9, "por_at_release": 0.001}, 1.2, 167.7e-9, "run")


def test_por_still_high_at_the_release_fails_whatever_its_last_fall():
    with pytest.raises(SimulationError):
        wakeup.check_por({"por_fall": 50e-9, "por_at_release": 1.1}, 1.2, 167.7e-9, "run")


def test_a_missing_por_figure_fails():
    with pytest.raises(KeyError):
        wakeup.check_por({"por_at_release": 0.0}, 1.2, 167.7e-9, "run")


# SCHEDULE

def test_wake_start_is_the_edge_just_before_half_a_microsecond():
    conversion = wakeup.conversion_after(0.5, 0.45)
    assert 0.49e-6 < conversion.s0 - wakeup.release_time() <= 0.5e-6


def test_first_start_is_the_first_strobe_after_the_detector_and_the_sequencer():
    # lrst falls after the third edge past the release and the sequencer syncs on two more
    conversion = wakeup.conversion_after(wakeup.FIRST_US, 0.45)
    assert conversion.start_period == wakeup.RELEASE_PERIOD + 6
    assert conversion.s0 - wakeup.release_time() == pytest.approx(7 * wakeup.macro.PERIOD - 1e-9)


def test_run_two_starts_at_least_a_microsecond_after_its_release():
    release = 1.4461e-6
    conversion = wakeup.first_edge_after(release + 1e-6, 0.0)
    assert 1e-6 <= conversion.s0 - release < 1e-6 + wakeup.macro.PERIOD


def test_por_measures_give_the_figures_that_the_check_reads():
    lines = wakeup.por_measures(1.2, 167.7e-9)
    names = [line.split()[2] for line in lines]
    assert names == ["por_fall", "por_at_release"]
    assert "v(por)=0.6" in lines[0] and "to=1.677e-07" in lines[0]
    assert "at=1.677e-07" in lines[1]
