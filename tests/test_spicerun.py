import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spicerun  # noqa: E402


def test_measure_lines_are_read():
    text = "c_hi0               =  1.199997e+00\nidd_ma = 0.91\n"
    assert spicerun.figures(text) == {"c_hi0": 1.199997, "idd_ma": 0.91}


def test_max_measure_with_its_time_is_read():
    text = "stale_valid         =  0.000000e+00 at=  2.874979e-06\n"
    assert spicerun.figures(text) == {"stale_valid": 0.0}


def test_negative_and_exponent_values_keep_their_sign():
    assert spicerun.figures("res3 = -2.5e-03\n") == {"res3": -0.0025}


def test_other_lines_are_not_figures():
    text = "Error: measure  t3  when(WHEN) : out of interval\nvdd  vdd 0 1.2\nx = 1 volt\nx = 1 at= y\n"
    assert spicerun.figures(text) == {}
