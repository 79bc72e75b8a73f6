"""Time grid of the whole-macro decks: a corner every GRID_STEP for GRID_SPAN after each pd release."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro  # noqa: E402


def corners(pwl):
    numbers = [float(x) for x in pwl[len("pwl("):-1].split()]
    return numbers[0::2], numbers[1::2]


def test_corners_follow_each_release_and_nothing_else():
    stimulus = macro.Stimulus(conversions=[], pd_release=417.7e-9, pd_again=[(1.6e-6, 1.8e-6)])
    times, values = corners(macro.release_grid(stimulus))
    assert set(values) == {0.0}
    assert times == sorted(times) and len(set(times)) == len(times)
    count = round(macro.GRID_SPAN / macro.GRID_STEP) + 1
    first = [t for t in times if 417e-9 <= t < 1e-6]
    second = [t for t in times if t >= 1.8e-6 - 1e-15]
    assert len(first) == count and len(second) == count
    assert abs(first[0] - 417.7e-9) < 1e-15 and abs(first[-1] - 437.7e-9) < 1e-15
    assert abs(second[0] - 1.8e-6) < 1e-15 and abs(second[-1] - 1.82e-6) < 1e-15
    gaps = [b - a for a, b in zip(first, first[1:])]
    assert max(gaps) < macro.GRID_STEP * 1.001 and min(gaps) > macro.GRID_STEP * 0.999
    # no corner between the windows: the grid costs time points only where vddl rises
    assert not [t for t in times if 437.8e-9 < t < 1.8e-6 - 1e-15]


def test_the_assertion_of_pd_gets_no_grid():
    stimulus = macro.Stimulus(conversions=[], pd_release=100e-9, pd_again=[(1.0e-6, 1.5e-6)])
    times, _ = corners(macro.release_grid(stimulus))
    assert not [t for t in times if 0.9e-6 < t < 1.5e-6 - 1e-15]


def test_every_whole_macro_deck_holds_the_grid(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    for name, value in [("PROCESS", "tt"), ("VDD", "1.2"), ("TEMP", "27"), ("HEADER", "h.sp"),
                        ("NETLIST", "n.sp"), ("DIR", "/tmp")]:
        monkeypatch.setenv("SIGNOFF_" + name, value)
    stimulus = macro.Stimulus(conversions=[macro.Conversion(8)], pd_release=417.7e-9)
    text = macro.deck(stimulus)
    assert "vgrid grid 0 " + macro.release_grid(stimulus) in text.splitlines()
