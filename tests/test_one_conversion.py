"""Code and checks of the one-conversion bench, on made-up measure results."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import macro  # noqa: E402
import one_conversion as bench  # noqa: E402
from spicerun import SimulationError  # noqa: E402

VDD = 1.2
LATCH = {1: (VDD, VDD), 0: (0.0, VDD), -1: (0.0, 0.0)}   # (hi, lo) latch levels of each decision


def figures(decisions, lrst_fall=667.0e-9, valid_before=0.0, valid=VDD, por_fall=330.0e-9, por_at_release=0.0):
    found = {"lrst_fall": lrst_fall, "por_fall": por_fall, "por_at_release": por_at_release,
             "c_valid_before": valid_before, "c_valid": valid}
    for j, d in enumerate(decisions):
        found["c_hi%d" % j], found["c_lo%d" % j] = LATCH[d]
    return found


def test_schedule_starts_seven_periods_after_the_release_and_stops_after_valid():
    conversion, stop = bench.schedule()
    release = bench.convert.release_time()
    assert release == pytest.approx(417.67e-9, abs=0.01e-9)
    assert conversion.s0 == pytest.approx(12 * macro.PERIOD)
    assert conversion.s0 - release == pytest.approx(7 * macro.PERIOD - 1e-9)
    assert stop == pytest.approx(conversion.s0 + 1000e-9 + bench.VALID_READ)
    assert bench.latest_release(conversion) == pytest.approx(9 * macro.PERIOD)


def test_valid_is_read_after_its_edge_and_low_at_s0():
    conversion, stop = bench.schedule()
    times = {name: time for name, _, time in bench.measures(conversion)}
    assert times["c_valid"] == pytest.approx(conversion.slot(24) + bench.VALID_READ)
    assert times["c_valid"] <= stop
    assert times["c_valid_before"] == pytest.approx(conversion.s0 + macro.SLOT / 2)
    assert max(times[name] for name in times if name.startswith(("c_hi", "c_lo"))) < times["c_valid"]


def test_codes_of_known_decisions():
    conversion, _ = bench.schedule()
    # +1 then twelve zeros is 2^12; -1 in the second place takes 2^11 off
    assert bench.result(figures([1] + [0] * 12), conversion, VDD) == (4096, 256)
    assert bench.result(figures([1, -1] + [0] * 11), conversion, VDD) == (2048, 128)
    assert bench.result(figures([-1, 1] + [0] * 10 + [1]), conversion, VDD) == (-2047, -128)


def test_a_conversion_not_flagged_valid_fails():
    conversion, _ = bench.schedule()
    with pytest.raises(SimulationError, match="not flagged valid"):
        bench.result(figures([1] + [0] * 12, valid=0.3), conversion, VDD)


def test_valid_already_set_at_s0_fails():
    conversion, _ = bench.schedule()
    with pytest.raises(SimulationError, match="already set"):
        bench.result(figures([1] + [0] * 12, valid_before=VDD), conversion, VDD)


def test_a_late_logic_reset_fails():
    conversion, _ = bench.schedule()
    assert bench.result(figures([1] + [0] * 12, lrst_fall=749e-9), conversion, VDD) == (4096, 256)
    with pytest.raises(SimulationError, match="lrst fell"):
        bench.result(figures([1] + [0] * 12, lrst_fall=751e-9), conversion, VDD)


def test_a_logic_reset_within_two_periods_of_the_release_fails():
    conversion, _ = bench.schedule()
    # the release is 1 ns after edge 5, so edge 8 is the earliest third edge
    assert bench.result(figures([1] + [0] * 12, lrst_fall=667.0e-9), conversion, VDD) == (4096, 256)
    with pytest.raises(SimulationError, match="after the pd release"):
        bench.result(figures([1] + [0] * 12, lrst_fall=584.0e-9), conversion, VDD)


def test_por_still_asserted_at_the_release_fails():
    conversion, _ = bench.schedule()
    with pytest.raises(SimulationError, match="por"):
        bench.result(figures([1] + [0] * 12, por_at_release=VDD), conversion, VDD)
    with pytest.raises(SimulationError, match="por"):
        bench.result(figures([1] + [0] * 12, por_fall=420e-9), conversion, VDD)


def test_a_missing_decision_fails():
    conversion, _ = bench.schedule()
    found = figures([1] + [0] * 12)
    del found["c_lo7"]
    with pytest.raises(SimulationError, match="missing"):
        bench.result(found, conversion, VDD)
