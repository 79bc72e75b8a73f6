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


def test_initial_conditions_hold_the_table_in_power_down():
    pattern = retention.part(retention.mask(), [retention.WORD])
    items = " ".join(retention.initial_conditions(VDD, pattern, True)).split()
    assert "v(vddl)=0" in items
    for register in ("xpdr", "xpdr2", "xg1", "xg2"):
        assert "v(xheader.%s.net5)=0" % register in items
    for bit, level in pattern.items():
        assert ("v(q%s)=%g" % (bit, VDD if level else 0)) in items
    assert "v(valid)=1.2" in items
    assert not [item for item in items if item.startswith("v(q10")]


def test_pwl_follows_the_events_in_order():
    assert (retention.pwl([(5e-9, False), (2e-9, True)], VDD)
            == "pwl(0 0 2e-09 0 2.1e-09 1.2 5e-09 1.2 5.1e-09 0)")
    assert retention.pwl([(5e-9, True)], VDD, start=True) == "pwl(0 1.2)"


def test_steps_put_pd_at_every_offset_of_a_rising_edge():
    events, reads, stop, first = retention.step_schedule()
    period = retention.PERIOD
    rises = [time for time, level in events["pd_in"] if level]
    assert len(rises) == len(retention.PD_OFFSETS)
    edges = []
    for rise, offset in zip(rises, retention.PD_OFFSETS):
        edge = rise - offset
        assert abs((edge - first) / period - round((edge - first) / period)) < 1e-6
        edges.append(edge)
    # the first step comes one edge after iso falls, at the third edge after the release
    assert round((edges[0] - first) / period) == 3
    assert events["pd_in"][0] == (retention.RELEASE, False)
    for k in range(1, len(edges)):
        gap = round((edges[k] - edges[k - 1]) / period)
        assert gap == (2 if retention.PD_OFFSETS[k - 1] <= 0 else 1)
    assert stop > reads[-1][0] > edges[-1]


def test_steps_alternate_the_tables():
    events, reads, stop, first = retention.step_schedule()
    pattern = retention.part(retention.mask(), [retention.WORD])
    inverse = retention.inverse_of(pattern)
    assert len(reads) == len(retention.PD_OFFSETS)
    for k, (time, old, new) in enumerate(reads):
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


def test_torn_bits_read_only_the_words_held():
    new = retention.part(retention.mask(), ["11p"])
    old = retention.inverse_of(new)
    table = dict(new)
    table["11p_3"] = old["11p_3"]
    assert retention.torn_bits(table, old, new) == 1
    assert retention.torn_bits(new, old, new) == 0


# SUPPLY-RAMP MEASURES
def ramp(rows):
    """Columns from (time, vdd, vddl, iso, valid, por) rows."""
    names = ["time", "v(vdd)", "v(vddl)", "v(iso)", "v(valid)", "v(por)"]
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


CLEAN = [
    (0e-9, 0.0, 0.0, 0.0, 0.0, 0.0),      # below a logic level nothing is judged
    (10e-9, 0.6, 0.0, 0.6, 0.0, 0.6),
    (20e-9, 1.2, 0.0, 1.2, 0.0, 1.2),
    (300e-9, 1.2, 0.0, 1.2, 0.0, 0.0),
    (400e-9, 1.2, 1.15, 1.2, 0.0, 0.0),
    (600e-9, 1.2, 1.2, 0.0, 0.0, 0.0),
]


def test_clean_ramp_has_no_errors_and_iso_falls_after_vddl_is_good():
    errors, fell = retention.ramp_errors(ramp(CLEAN), 350e-9)
    assert errors == 0
    assert fell == 600e-9


def test_iso_released_before_vddl_is_good_is_an_error():
    rows = list(CLEAN)
    rows[3] = (300e-9, 1.2, 0.0, 0.0, 0.0, 0.0)
    assert retention.ramp_errors(ramp(rows), 350e-9) == (1, 300e-9)


def test_vddl_good_before_the_release_does_not_count():
    rows = list(CLEAN)
    rows[2] = (20e-9, 1.2, 1.2, 0.0, 0.0, 1.2)
    assert retention.ramp_errors(ramp(rows), 350e-9)[0] == 1


def test_valid_set_anywhere_is_an_error():
    for k in (2, 5):
        rows = list(CLEAN)
        rows[k] = rows[k][:4] + (1.2,) + rows[k][5:]
        assert retention.ramp_errors(ramp(rows), 350e-9)[0] == 1


def test_iso_that_never_falls_is_no_error():
    rows = [row[:3] + (row[1],) + row[4:] for row in CLEAN]
    assert retention.ramp_errors(ramp(rows), 350e-9) == (0, None)


def test_ramp_without_a_column_fails():
    columns = ramp(CLEAN)
    del columns["v(iso)"]
    with pytest.raises(spicerun.SimulationError):
        retention.ramp_errors(columns, 350e-9)


def test_por_release_follows_the_last_assertion_in_either_order():
    assert retention.por_release(ramp(CLEAN)) == 300e-9
    rows = list(CLEAN)
    rows[3] = (300e-9, 1.2, 0.0, 1.2, 0.0, 1.2)
    rows[2] = (20e-9, 1.2, 0.0, 1.2, 0.0, 0.0)
    assert retention.por_release(ramp(rows)) == 400e-9


def test_por_never_asserted_or_never_released_fails():
    with pytest.raises(spicerun.SimulationError):
        retention.por_release(ramp([row[:5] + (0.0,) for row in CLEAN]))
    with pytest.raises(spicerun.SimulationError):
        retention.por_release(ramp([row[:5] + (row[1],) for row in CLEAN]))


def test_lowest_takes_the_minimum_in_its_window_in_either_order():
    columns = ramp(CLEAN)
    assert retention.lowest(columns, "v(vddl)", 300e-9, 600e-9) == 0.0
    columns["v(vddl)"] = list(reversed(columns["v(vddl)"]))
    assert retention.lowest(columns, "v(vddl)", 300e-9, 600e-9) == 0.0
    assert retention.lowest(columns, "v(vddl)", 0, 10e-9) == 1.15
    with pytest.raises(spicerun.SimulationError):
        retention.lowest(columns, "v(vddl)", 700e-9, 800e-9)
    with pytest.raises(spicerun.SimulationError):
        retention.lowest(columns, "v(vddx)", 0, 1)


# SCHEDULES
def test_edge_after():
    period = retention.PERIOD
    assert retention.edge_after(0.0, period) == pytest.approx(period)
    assert retention.edge_after(1.5 * period, period) == pytest.approx(2 * period)
    assert retention.edge_after(2 * period, period) == pytest.approx(2 * period)
    assert retention.edge_after(2.5 * period, period, -0.25 * period) == pytest.approx(2.75 * period)


def test_ramp_release_waits_for_the_longest_reset():
    period = retention.PERIOD
    for rise in (20e-9, 10e-6):
        release, stop = retention.ramp_schedule(1.08, rise, True)
        assert release >= rise * 0.95 / 1.08 + 0.5e-6
        assert release < rise * 0.95 / 1.08 + 0.5e-6 + period
        phase = (release + 0.25 * period) / period
        assert abs(phase - round(phase)) < 1e-6
        assert stop > release + 2 * period
    release, stop = retention.ramp_schedule(1.08, 1e-3, False)
    assert release == pytest.approx(1e-3 * 0.95 / 1.08 + 0.5e-6)


def test_cycle_reads_each_table_after_a_whole_power_down():
    events, reads, downs, releases, stop, first = retention.cycle_schedule()
    period = retention.PERIOD
    pattern = retention.mask()
    assert [expected == pattern for _, expected in reads] == [True, True, False, False]
    for (closed, release), read in zip(downs, (reads[1][0], reads[3][0])):
        assert release in releases
        assert release - closed > period          # vddl has emptied
        assert read == pytest.approx(release + 2.25 * period + 0.3 * period)
    for release in releases:
        phase = (release - first) / period
        assert phase - round(phase) == pytest.approx(-0.25)
    assert stop > reads[-1][0]


# BENCH COPY OF THE ARRAY
NETLIST = """
.subckt nowtel_retention_bit d q wl vddl vdd vss
XMs x wl vss vss sg13_lv_nmos w=0.15u l=0.13u ; write switch
.ends nowtel_retention_bit
.subckt nowtel_retention vddl vdd vss clk commit wen por d11p_0 d11p_1 d11m_0 q11p_0 q11p_1 q11m_0
+ valid
Xwl wl strobe vdd vss sg13g2_buf_4
Xb11p_0 d11p_0 q11p_0 wl vddl vdd vss nowtel_retention_bit
Xb11p_1 d11p_1 q11p_1 wl vddl vdd vss nowtel_retention_bit
Xb11m_0 d11m_0 q11m_0 wl vddl vdd vss nowtel_retention_bit
.ends nowtel_retention
"""


def test_array_copy_keeps_one_word_and_the_load_of_the_others(monkeypatch):
    monkeypatch.setattr(retention, "bits", lambda kept=None: [b for b in ["11p_0", "11p_1", "11m_0"]
                                                              if kept is None or b[:3] in kept])
    text = retention.array_copy([NETLIST], ["11p"])
    lines = text.splitlines()
    assert lines[0] == ".subckt retention_part vddl vdd vss clk commit wen por d11p_0 d11p_1 q11p_0 q11p_1 valid"
    assert "Xb11p_0 d11p_0 q11p_0 wl vddl vdd vss nowtel_retention_bit" in lines
    assert not [line for line in lines if line.startswith("Xb11m")]
    assert "XMs_rest vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u m=1" in lines
    none = retention.array_copy([NETLIST], []).splitlines()
    assert "XMs_rest vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u m=3" in none
    assert none[0].endswith("por valid")


def test_array_copy_without_a_write_switch_fails():
    with pytest.raises(spicerun.SimulationError):
        retention.array_copy([NETLIST.replace("XMs x wl", "XMs x wlx")], ["11p"])
    with pytest.raises(Exception):
        retention.array_copy([NETLIST.replace(".ends nowtel_retention\n", "")], ["11p"])
