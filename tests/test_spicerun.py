import sys
from pathlib import Path

import pytest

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


# A stand-in for ngspice: it stops with a too small time step unless the deck holds the option
# named in its first argument, and it counts its calls in calls.txt.
FAKE = """#!/bin/sh
echo run >> calls.txt
if grep -q '{cure}' "$2"; then echo 'code = 7'; exit 0; fi
echo '{failure}'; exit 1
"""

DECK = "* deck\nv1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n"


def fake_ngspice(tmp_path, monkeypatch, cure, failure="doAnalyses: TRAN:  Timestep too small"):
    script = tmp_path / "ngspice"
    script.write_text(FAKE.format(cure=cure, failure=failure))
    script.chmod(0o755)
    monkeypatch.setattr(spicerun, "NGSPICE", str(script))
    monkeypatch.setattr(spicerun, "FALLBACK_RUNS", [])
    return tmp_path / "runs"


def calls(folder):
    return len((folder / "calls.txt").read_text().split())


def test_a_too_small_step_is_run_again_with_the_next_integration(tmp_path, monkeypatch):
    label, option = spicerun.FALLBACKS[0]
    folder = fake_ngspice(tmp_path, monkeypatch, cure=option)
    assert spicerun.run(DECK, folder, "deck") == {"code": 7.0}
    assert calls(folder) == 2
    assert spicerun.FALLBACK_RUNS == ["deck_%s" % label]
    retried = (folder / ("deck_%s.sp" % label)).read_text().splitlines()
    assert retried.index(option) == retried.index(".control") - 1


def test_the_last_integration_is_tried_before_giving_up(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, cure=spicerun.FALLBACKS[-1][1])
    assert spicerun.run(DECK, folder, "deck") == {"code": 7.0}
    assert calls(folder) == len(spicerun.FALLBACKS) + 1


def test_a_step_failure_in_every_run_fails(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, cure="no such option")
    with pytest.raises(spicerun.SimulationError, match="Timestep too small"):
        spicerun.run(DECK, folder, "deck")
    assert calls(folder) == len(spicerun.FALLBACKS) + 1


def test_a_fallback_that_the_deck_already_sets_is_not_run_again(tmp_path, monkeypatch):
    label, option = spicerun.FALLBACKS[-1]
    damped = DECK.replace(".control", option + "\n.control")
    folder = fake_ngspice(tmp_path, monkeypatch, cure="no such option")
    with pytest.raises(spicerun.SimulationError, match="Timestep too small"):
        spicerun.run(damped, folder, "deck")
    assert calls(folder) == len(spicerun.FALLBACKS)
    assert not (folder / ("deck_%s.sp" % label)).exists()


def test_a_run_that_completes_first_time_is_no_fallback(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, cure="v1")
    assert spicerun.run(DECK, folder, "deck") == {"code": 7.0}
    assert calls(folder) == 1
    assert spicerun.FALLBACK_RUNS == []


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, cure="no such option",
                          failure="Error: measure  c0_hi0  find(AT) : out of interval")
    with pytest.raises(spicerun.SimulationError, match="Error:"):
        spicerun.run(DECK, folder, "deck")
    assert calls(folder) == 1


def test_a_deck_without_control_block_fails():
    with pytest.raises(spicerun.SimulationError):
        spicerun.with_option("* deck\nv1 a 0 1\n.end\n", ".option method=gear")


def test_each_run_counts_its_own_cpu(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, cure="v1")
    monkeypatch.setattr(spicerun, "RUN_CPU", {})
    spicerun.run(DECK, folder, "first")
    spicerun.run(DECK, folder, "second")
    assert sorted(spicerun.RUN_CPU) == ["first", "second"]
    assert all(seconds >= 0 for seconds in spicerun.RUN_CPU.values())


def test_cpu_lines_give_every_run_and_the_sum(monkeypatch):
    monkeypatch.setattr(spicerun, "RUN_CPU", {"b": 2.0, "a": 40.25})
    assert spicerun.figures(spicerun.cpu_figures()) == {"cpu_a_s": 40.2, "cpu_b_s": 2.0, "cpu_s": 42.2}


def test_reference_values_are_left_in_the_log_only_for_a_run_with_progress(tmp_path):
    spicerun.spiceinit(tmp_path)
    assert "set norefvalue" in (tmp_path / ".spiceinit").read_text().splitlines()
    spicerun.spiceinit(tmp_path, progress=True)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set norefvalue" not in lines and "set num_threads=1" in lines


def test_reference_values_are_no_figures():
    assert spicerun.figures(" Reference value :  1.25000e-07\r Reference value :  1.30000e-07\r\nx = 2\n") == {"x": 2.0}
