import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import characterise as bench  # noqa: E402
from spicerun import SimulationError  # noqa: E402

VDD = 1.2


def synthetic(strobe=10.0e-9, top_fall=9.5e-9, rise=11.5e-9, output=0.3, held=0.3004):
    """One slot end: top plate of pair B falls, the strobe rises, then the next phase."""
    time = np.linspace(0, 20e-9, 20001)
    step = lambda at, up: np.where(time >= at, VDD, 0.0) if up else np.where(time >= at, 0.0, VDD)  # noqa: E731
    return {
        "time": time,
        "residue": np.where(time < strobe, output, output - 0.05),   # kickback after the strobe
        "cmpclk": step(strobe, True),
        "ph1": step(rise, True),
        "ph2": np.zeros_like(time),
        "a_top": np.zeros_like(time),
        "b_top": step(top_fall, False),
        "held_a": np.zeros_like(time),
        "held_b": np.where(time < strobe, output, held),
    }


def test_crossings_both_ways():
    time = np.linspace(0, 1, 11)
    values = np.array([0, 0, 1, 1, 0, 0, 0, 1, 1, 1, 1], dtype=float)
    assert bench.crossings(time, values, 0.5, True) == pytest.approx([0.15, 0.65])
    assert bench.crossings(time, values, 0.5, False) == pytest.approx([0.35])


def test_slot_end_reads_the_output_when_the_top_plates_open():
    waves = synthetic()
    waves["residue"] = np.where(waves["time"] < 9.6e-9, 0.3, 0.2992)
    edges = bench.Edges(waves, VDD)
    held, before_strobe, (after_open, after_half) = edges.at_slot_end(9e-9, "b")
    assert held == pytest.approx(0.3)
    assert before_strobe - held == pytest.approx(-0.0008, abs=1e-9)
    assert after_open == pytest.approx(0.5e-9, abs=2e-12)
    assert after_half == pytest.approx(0.5e-9, abs=2e-12)


def test_strobe_before_top_open_is_negative():
    edges = bench.Edges(synthetic(strobe=9.0e-9, top_fall=9.4e-9), VDD)
    _, _, (after_open, _) = edges.at_slot_end(8.5e-9, "b")
    assert after_open == pytest.approx(-0.4e-9, abs=2e-12)


def test_held_figures_pick_the_worst_in_both_orders():
    rows = [(1, -1, 0.0002), (0, 0, -0.0011), (-1, 1, 0.0005)]
    for order in (rows, rows[::-1]):
        lines = dict(line.split(" = ") for line in bench.held_figures(order, "x"))
        assert float(lines["x_held_error_max_mv"]) == pytest.approx(1.1)
        assert float(lines["x_held_error_pm_mv"]) == pytest.approx(0.2)
        assert float(lines["x_held_error_mp_mv"]) == pytest.approx(0.5)


def test_plan_covers_every_pair_of_decisions():
    seen = Counter()
    levels = {}
    for vin, steps in bench.plan():
        v, previous = vin, None
        for step, d in enumerate(steps):
            pair = "ab"[step % 2]
            assert bench.allowed(v, d)
            seen[pair, previous, d] += 1
            levels.setdefault((pair, d), set()).add(round(v / 0.01))
            v, previous = 2 * v - d * bench.VREF, d
    assert len(seen) == 4 * 3 + 3 * 3
    assert min(len(found) for found in levels.values()) >= 7


def test_missing_or_garbled_waves_fail(tmp_path):
    with pytest.raises(SimulationError):
        bench.read_waves(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1 x 3\n")
    with pytest.raises(SimulationError):
        bench.read_waves(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(" ".join(["0"] * 16) for _ in range(3)))
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("\n".join(" ".join(["0"] * 16) for _ in range(200)))
    assert len(bench.read_waves(wrong)["held_b"]) == 200
    with pytest.raises(SimulationError):
        bench.read_waves(wrong, bench.WAVES + bench.DECISION_WAVES)
    with pytest.raises(SimulationError):
        bench.read_waves(short)


def test_no_strobe_fails():
    waves = synthetic()
    waves["cmpclk"] = np.zeros_like(waves["time"])
    with pytest.raises(SimulationError):
        bench.Edges(waves, VDD).at_slot_end(9e-9, "b")


def test_decision_after_the_phase():
    waves = synthetic()
    time = waves["time"]
    waves["outh"] = np.where(time >= 11.9e-9, VDD, 0.0)
    waves["outl"] = np.where(time >= 10.6e-9, VDD, 0.0)
    assert bench.Edges(waves, VDD).decision_after_phase(9e-9) == pytest.approx(0.4e-9, abs=2e-12)
    waves["outh"] = np.zeros_like(time)
    assert bench.Edges(waves, VDD).decision_after_phase(9e-9) == pytest.approx(-0.9e-9, abs=2e-12)
