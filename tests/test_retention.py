import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import retention  # noqa: E402
import spicerun  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def test_layout_holds_162_bits_with_w11_widest():
    widths = dict(retention.words())
    assert len(retention.words()) == 24
    assert widths["11p"] == widths["11m"] == 12
    assert widths["0p"] == widths["2m"] == 3
    assert len(retention.bits()) == 162


def test_pattern_is_fixed_and_mixed():
    assert retention.mask() == retention.mask()
    ones = sum(retention.mask().values())
    assert 40 < ones < 122


def test_sample_takes_the_last_point_not_after_the_time():
    columns = retention.read_wrdata(CASES / "retention_wrdata.txt")
    assert retention.sample(columns, "v(q11p_0)", 0.9e-9) == 0.0
    assert retention.sample(columns, "v(q11p_0)", 1.0e-9) == 1.2
    assert retention.sample(columns, "v(q11p_0)", 2.9e-9) == 1.2
    assert retention.sample(columns, "v(valid)", 2.5e-9) == 0.0


def test_sample_outside_the_run_or_of_a_missing_node_fails():
    columns = retention.read_wrdata(CASES / "retention_wrdata.txt")
    with pytest.raises(spicerun.SimulationError):
        retention.sample(columns, "v(q11p_0)", 4e-9)
    with pytest.raises(spicerun.SimulationError):
        retention.sample(columns, "v(q11p_1)", 1e-9)


def test_garbled_or_missing_file_fails():
    with pytest.raises(spicerun.SimulationError):
        retention.read_wrdata(CASES / "retention_wrdata_garbled.txt")
    with pytest.raises(FileNotFoundError):
        retention.read_wrdata(CASES / "no_such_file.txt")


def test_bit_errors_count_each_differing_bit():
    expected = retention.mask()
    table = dict(expected)
    assert retention.bit_errors(table, expected) == 0
    for bit in retention.bits()[:3]:
        table[bit] = not table[bit]
    assert retention.bit_errors(table, expected) == 3


def test_whole_words_are_never_torn():
    new = retention.mask()
    old = {bit: not level for bit, level in new.items()}
    assert retention.torn_bits(new, old, new) == 0
    assert retention.torn_bits(old, old, new) == 0


def test_torn_word_counts_against_the_nearer_table():
    new = retention.mask()
    old = {bit: not level for bit, level in new.items()}
    table = dict(new)
    for k in range(4):
        table["11p_%d" % k] = old["11p_%d" % k]
    assert retention.torn_bits(table, old, new) == 4
    assert retention.torn_bits(table, new, old) == 4
    for k in range(4, 12):
        table["11p_%d" % k] = old["11p_%d" % k]
    assert retention.torn_bits(table, old, new) == 0
    table["0m_0"] = old["0m_0"]
    assert retention.torn_bits(table, old, new) == 1


def test_holding_sets_one_node_a_bit_at_its_level():
    pattern = retention.mask()
    text = " ".join(retention.holding(pattern, VDD))
    assert "v(vddl)=0" in text
    assert ".qb)" not in text
    for bit, level in pattern.items():
        assert ("v(q%s)=%g" % (bit, VDD if level else 0)) in text.split()
    assert "v(valid)=1.2" in text.split()


def test_pwl_follows_the_events_in_order():
    assert (retention.pwl([(5e-9, False), (2e-9, True)], VDD, ramp=False)
            == "pwl(0 0 2e-09 0 2.1e-09 1.2 5e-09 1.2 5.1e-09 0)")
    assert retention.pwl([(5e-9, True)], VDD, start=True) == "pwl(0 0 2e-08 1.2)"


def test_steps_put_pd_at_every_offset_of_a_rising_edge():
    events, reads, stop = retention.step_schedule()
    period = retention.PERIOD
    rises = [time for time, level in events["pd_in"] if level]
    assert len(rises) == len(retention.PD_OFFSETS)
    edges = []
    for rise, offset in zip(rises, retention.PD_OFFSETS):
        edge = rise - offset
        assert abs(edge / period - round(edge / period)) < 1e-6
        edges.append(edge)
    # two periods after pd rose before its edge, one otherwise
    for k in range(1, len(edges)):
        gap = round((edges[k] - edges[k - 1]) / period)
        assert gap == (2 if retention.PD_OFFSETS[k - 1] <= 0 else 1)
    assert stop > reads[-1][0] > edges[-1]


def test_steps_alternate_the_tables():
    events, reads, stop = retention.step_schedule()
    pattern = retention.mask()
    inverse = {bit: not level for bit, level in pattern.items()}
    assert reads[0][1] == reads[0][2] == inverse
    for k, (time, old, new) in enumerate(reads[1:]):
        assert new == (pattern if k % 2 == 0 else inverse)
        assert old == (inverse if k % 2 == 0 else pattern)


def test_supply_ramp_is_straight_with_a_corner_every_half_nanosecond():
    values = [float(x) for x in retention.supply_ramp(VDD)[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert len(times) == 41
    assert times[0] == 0 and times[-1] == pytest.approx(20e-9)
    assert levels[0] == 0 and levels[-1] == pytest.approx(VDD)
    for time, level in zip(times, levels):
        assert level == pytest.approx(VDD * time / 20e-9)
    assert max(b - a for a, b in zip(times, times[1:])) == pytest.approx(0.5e-9)


def test_pwl_corners_repeat_the_last_level_after_the_last_event():
    text = retention.pwl([(5e-9, False)], VDD, start=True, ramp=False, corners=[1e-9, 6e-9, 7e-9])
    assert text == "pwl(0 1.2 5e-09 1.2 5.1e-09 0 6e-09 0 7e-09 0)"
