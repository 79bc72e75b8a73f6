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
