"""The wake-up figure: the earliest start whose code is valid and within 1 LSB of the reference."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import wakeup  # noqa: E402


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
    import pytest
    with pytest.raises(KeyError):
        wakeup.wakeup_figure({0.5: (460, True)}, [0.5, 0.75], 0)
