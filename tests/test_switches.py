import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import switches  # noqa: E402
from spicerun import SimulationError  # noqa: E402


def run_data(ohms):
    """Columns as the deck writes them: time, then each probe's current for DV across RON."""
    time = np.linspace(0, 100e-9, 2001)
    names = ["time"] + ["i(%s)" % probe for probe, _, _ in switches.SWITCHES]
    columns = [time] + [np.full_like(time, switches.DV / r) for r in ohms]
    return names, np.column_stack(columns)


def test_known_resistances_come_back():
    ohms = [250.0 * (k + 1) for k in range(len(switches.SWITCHES))]
    names, data = run_data(ohms)
    found = switches.resistances(names, data)
    for (probe, _, _), r in zip(switches.SWITCHES, ohms):
        assert found[probe] == pytest.approx([r] * len(switches.LEVELS), rel=1e-9)


def test_current_sign_does_not_matter_and_scale_is_linear():
    names, data = run_data([300.0] * len(switches.SWITCHES))
    data[:, 1] = -data[:, 1] / 2
    found = switches.resistances(names, data)
    assert found[switches.SWITCHES[0][0]][0] == pytest.approx(600.0)
    assert found[switches.SWITCHES[1][0]][0] == pytest.approx(300.0)


def test_missing_probe_fails():
    names, data = run_data([300.0] * len(switches.SWITCHES))
    with pytest.raises(SimulationError):
        switches.resistances(names[:-1], data[:, :-1])


def test_short_run_fails():
    names, data = run_data([300.0] * len(switches.SWITCHES))
    with pytest.raises(SimulationError):
        switches.resistances(names, data[:100])


def test_open_switch_fails():
    names, data = run_data([300.0] * len(switches.SWITCHES))
    data[:, 2] = 0.0
    with pytest.raises(SimulationError):
        switches.resistances(names, data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "ron.txt"
    path.write_text("time i(vboot_res)\n0 1e-5\n1e-9 abc\n2e-9 1e-5\n")
    with pytest.raises(SimulationError):
        switches.read_wrdata(path)
