import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ammeter  # noqa: E402
import powerdown  # noqa: E402
from spicerun import SimulationError, figures as read_figures  # noqa: E402

VDD = 1.32
# Averages by ammeter, in the order of powerdown.BLOCKS, in A
# The header's meter holds the power-on reset's, so the header's own share is 0.85 uA.
SHARES = [0.3e-6, 0.4e-6, 0.05e-6, 0.05e-6, 0.9e-6, 0.05e-6, 0.2e-6, 0.01e-6, 0.01e-6, 0.7e-6, 0.02e-6]
TOTAL = 2.62e-6                       # every share but the ladder's, which is on refp


NETLISTS = [ROOT / "spice/nowtel.sp", ROOT / "spice/nowtel_header.sp"]


def ports():
    subckts = ammeter.read_subckts([path.read_text() for path in NETLISTS])
    return ammeter.definition_of(subckts, "nowtel").ports


def metered():
    subckts = ammeter.read_subckts([path.read_text() for path in NETLISTS])
    written = powerdown.pattern(powerdown.data_ports(ports()))
    nodes = powerdown.deck_nodes(ports(), written)
    return ammeter.build(subckts, "nowtel", powerdown.BLOCKS, "xdut", nodes)


def run_figures(**changes):
    found = {"idd": -TOTAL, "idd_before": -TOTAL * 1.002, "por_fall": 150e-9, "por_at_release": 0.0,
             "iso_min": VDD, "vddl": 6e-5, "wen_rise": 420e-9}
    found.update({"am%d" % k: share for k, share in enumerate(SHARES)})
    found.update(changes)
    return found


def printed(lines):
    return read_figures("\n".join(lines))


def test_blocks_add_up_to_the_supply_current():
    found = printed(powerdown.report(run_figures(), metered(), VDD))
    assert found["idd_ua"] == pytest.approx(2.62)
    assert found["idd_comparators_ua"] == pytest.approx(0.10)
    assert found["idd_isolation_ua"] == pytest.approx(0.22)
    assert found["idd_header_ua"] == pytest.approx(0.85)
    assert found["idd_por_ua"] == pytest.approx(0.05)
    assert found["idd_retention_ua"] == pytest.approx(0.70)
    assert found["idd_analog_ua"] == pytest.approx(0.80)
    assert found["irefp_ladder_ua"] == pytest.approx(0.02)
    assert found["idd_blocks_error_ua"] == pytest.approx(0.0, abs=1e-4)
    assert found["idd_change_pct"] == pytest.approx(0.2)
    assert "idd_ladder_ua" not in found


def test_a_block_off_by_a_factor_of_two_fails():
    with pytest.raises(SimulationError):
        powerdown.report(run_figures(am4=1.8e-6), metered(), VDD)
    with pytest.raises(SimulationError):
        powerdown.report(run_figures(am9=0.35e-6), metered(), VDD)


def test_a_swapped_supply_sign_fails():
    with pytest.raises(SimulationError):
        powerdown.report(run_figures(idd=TOTAL, idd_before=TOTAL), metered(), VDD)


def test_a_current_still_moving_fails_either_way():
    with pytest.raises(SimulationError):
        powerdown.report(run_figures(idd_before=-TOTAL * 1.01), metered(), VDD)
    with pytest.raises(SimulationError):
        powerdown.report(run_figures(idd_before=-TOTAL * 0.99), metered(), VDD)


@pytest.mark.parametrize("changes", [
    {"por_at_release": VDD},
    {"iso_min": 0.1},
    {"vddl": 0.2},
    {"wen_rise": powerdown.COMMIT_EDGE + 1e-9},
    {"wen_rise": powerdown.RELEASE - 1e-9},
])
def test_a_broken_schedule_fails(changes):
    with pytest.raises(SimulationError):
        powerdown.report(run_figures(**changes), metered(), VDD)


@pytest.mark.parametrize("name", ["por_fall", "iso_min", "vddl", "idd", "idd_before", "am3"])
def test_a_missing_figure_fails(name):
    found = run_figures()
    del found[name]
    with pytest.raises((SimulationError, KeyError)):
        powerdown.report(found, metered(), VDD)


def test_the_pattern_is_a_checkerboard_over_the_words():
    written = powerdown.pattern(powerdown.data_ports(ports()))
    assert len(written) == 162
    assert written["d11p_0"] and not written["d11p_1"]
    assert not written["d11m_0"] and written["d11m_1"]
    assert written["d0p_0"] and not written["d0m_2"]
    assert 70 < sum(written.values()) < 92


def test_read_back_counts_wrong_bits_and_a_clear_valid_bit():
    written = powerdown.pattern(powerdown.data_ports(ports()))
    found = {"table_" + powerdown.output_of(p): VDD * high for p, high in written.items()}
    found["table_valid"] = VDD
    assert powerdown.table_errors(found, written, VDD) == 0
    found["table_q5m_2"] = VDD - found["table_q5m_2"]
    assert powerdown.table_errors(found, written, VDD) == 1
    found["table_valid"] = 0.0
    assert powerdown.table_errors(found, written, VDD) == 2
    del found["table_q0p_0"]
    with pytest.raises(SimulationError):
        powerdown.table_errors(found, written, VDD)


def test_data_ports_must_follow_commit():
    with pytest.raises(SimulationError):
        powerdown.data_ports(["vdd", "vss", "d0p_0"])
    with pytest.raises(SimulationError):
        powerdown.data_ports(["vdd", "commit", "d0p_0", "q0p_0"])


def test_the_deck_holds_the_metered_macro(monkeypatch, tmp_path):
    for name, value in (("CORNER", "fast_hot"), ("PROCESS", "ff"), ("VDD", "1.32"), ("TEMP", "110"),
                        ("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", str(tmp_path))):
        monkeypatch.setenv("SIGNOFF_" + name, value)
    text, found, written = powerdown.deck(VDD, NETLISTS)
    xdut = [line for line in text.splitlines() if line.startswith("xdut ")]
    assert len(xdut) == 1 and xdut[0].endswith(" nowtel_ammeters")
    assert xdut[0].split()[1:4] == ["vddl", "vdd", "0"]
    assert xdut[0].count("data_one") == sum(written.values())
    assert "vam9 vdd vdd_am9 0" in text
    assert text.count("meas tran table_q") == 162
    assert "meas tran table_valid find v(xdut.table_valid)" in text
    assert found.vectors["xretention"] == "i(v.xdut.vam9)"
