import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comparator  # noqa: E402
from comparator import SimulationError, bisect, logic_level, read_value, trip_error  # noqa: E402

RESOLUTION = 0.25 / 2 ** comparator.STEPS


# BISECTION

@pytest.mark.parametrize("trip", [0.1234, 0.0071, 0.2468])
def test_bisection_finds_a_known_trip(trip):
    found = bisect(lambda v: v > trip, *comparator.WINDOW_HIGH, comparator.STEPS)
    assert abs(found - trip) <= RESOLUTION


def test_bisection_of_the_low_comparator():
    found = bisect(lambda v: v > -0.1301, *comparator.WINDOW_LOW, comparator.STEPS)
    assert abs(found + 0.1301) <= RESOLUTION


def test_bisection_takes_exactly_the_step_count():
    asked = []
    bisect(lambda v: asked.append(v) or v > 0.1, 0.0, 0.25, 7)
    assert len(asked) == 7
    assert asked[:3] == [0.125, 0.0625, 0.09375]


def test_bisection_stops_at_the_window_edge():
    assert bisect(lambda v: True, 0.0, 0.25, 12) == pytest.approx(0.0, abs=RESOLUTION)
    assert bisect(lambda v: False, 0.0, 0.25, 12) == pytest.approx(0.25, abs=RESOLUTION)


def test_bisection_rejects_an_empty_window():
    with pytest.raises(ValueError):
        bisect(lambda v: v > 0, 0.25, 0.0, 12)


# TRIP ERROR

def test_trip_error_known_answer():
    assert trip_error(0.125, -0.125) == 0
    assert trip_error(0.140, -0.120) == pytest.approx(0.015)


def test_trip_error_takes_the_worse_in_either_order():
    assert trip_error(0.140, -0.130) == pytest.approx(0.015)
    assert trip_error(0.130, -0.140) == pytest.approx(0.015)


def test_trip_error_catches_a_swapped_sign():
    assert trip_error(0.125, 0.125) == pytest.approx(0.25)
    assert trip_error(-0.125, -0.125) == pytest.approx(0.25)


# READING NGSPICE

ANSWER = [
    "ngspice 12 -> meas tran high_out find v(outh) at=4e-09\n",
    "high_out            =  1.079999e+00\n",
    "ngspice 13 -> meas tran low_out find v(outl) at=4e-09\n",
    "low_out             =  -2.51e-07\n",
]


def test_read_value_known_answer():
    assert read_value(ANSWER, "high_out") == pytest.approx(1.079999)
    assert read_value(ANSWER, "low_out") == pytest.approx(-2.51e-7)


@pytest.mark.parametrize("lines", [
    [],
    ["ngspice 12 -> meas tran high_out find v(outh) at=4e-09\n"],
    ["high_out            =  nan\n"],
    ["high_out            =  ********\n"],
    ["high_out = 1.0\n", "high_out = 0.0\n"],
])
def test_read_value_missing_or_garbled(lines):
    with pytest.raises(SimulationError):
        read_value(lines, "high_out")


def test_logic_level():
    assert logic_level(1.07, 1.08) is True
    assert logic_level(0.01, 1.08) is False
    for volts in (0.54, 0.3, 0.8):
        with pytest.raises(SimulationError):
            logic_level(volts, 1.08)


# NGSPICE PIPE

DECK = """* behavioural comparator with a known trip point
Vin in 0 0
Bout out 0 v = v(in) > 0.0871 ? 1 : 0
Rout out 0 1k
.end
"""


def test_pipe_search_and_errors(tmp_path):
    simulator = comparator.Ngspice(DECK, tmp_path)
    try:
        def decide(v):
            simulator.command("alter vin dc = %.7f" % v, "tran 0.1n 1n")
            return read_value(simulator.command("meas tran level find v(out) at=1n"), "level") > 0.5

        assert abs(bisect(decide, 0.0, 0.25, 12) - 0.0871) <= RESOLUTION
        with pytest.raises(SimulationError):
            simulator.command("meas tran level find v(nowhere) at=1n")
    finally:
        simulator.close()
