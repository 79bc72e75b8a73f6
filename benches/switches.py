import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import PDK, ROOT, STDCELLS, SimulationError, run  # noqa: E402

MODELS = PDK / "libs.tech/ngspice/models"
FOLDER = ROOT / "build/switches"
TABLE = ROOT / "doc/switch_ron.csv"
PLOT = ROOT / "doc/switch_ron.png"

LEVELS = [round(0.20 + 0.05 * k, 2) for k in range(14)]
DV = 5e-3

# current probe of benches/switches.sp, column name, level where the switch works
SWITCHES = [
    ("vboot_res", "bootstrapped residue", "0.30 to 0.80 V"),
    ("vboot_in", "bootstrapped input", "0.30 to 0.80 V"),
    ("vtop_vcmi", "top plate to vcmi, NMOS", "0.20 V"),
    ("vtop_sum", "top plate to summing node, NMOS", "0.20 V"),
    ("vdac_refp", "Cs to refp, PMOS", "0.80 V"),
    ("vdac_refn", "Cs to refn, NMOS", "0.30 V"),
    ("vtg_vcm", "bottom plate to vcm, transmission gate", "0.55 V"),
    ("vtg_short", "output short, transmission gate", "0.55 V"),
]

SLOW_COLD = """* slow_cold
.lib {models}/cornerMOSlv.lib mos_ss
.lib {models}/cornerRES.lib res_wcs
.lib {models}/cornerCAP.lib cap_wcs
.include {cells}
.options reltol=1e-4 method=gear
.temp -20
.param vdd=1.08
"""


def sample_times():
    """Read each level at the end of its 6 ns step, as the deck's lev source holds it."""
    return [(15.0 + 6.0 * k - 0.1) * 1e-9 for k in range(len(LEVELS))]


def resistances(names, data):
    """On-resistance in ohm of every switch at every level, from the probes' currents."""
    time = data[:, 0]
    if time[-1] < sample_times()[-1]:
        raise SimulationError("the run stopped at %.3g s, before the last level" % time[-1])
    found = {}
    for probe, _, _ in SWITCHES:
        column = "i(%s)" % probe
        if column not in names:
            raise SimulationError("no current for %s in the run" % probe)
        current = data[:, names.index(column)]
        values = []
        for level, at in zip(LEVELS, sample_times()):
            amps = abs(float(np.interp(at, time, current)))
            if not math.isfinite(amps) or amps <= 0.0:
                raise SimulationError("%s carries no current at %.2f V" % (probe, level))
            values.append(DV / amps)
        found[probe] = values
    return found


def read_wrdata(path):
    path = Path(path)
    if not path.exists():
        raise SimulationError("%s was not written" % path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError("%s holds no data" % path)
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError("%s is garbled: %s" % (path, error))
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError("%s has rows of the wrong length" % path)
    return names, data


def write_table(found):
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["level_v"] + [name.replace(", ", " ") + " (ohm)" for _, name, _ in SWITCHES])
        for k, level in enumerate(LEVELS):
            writer.writerow(["%.2f" % level] + ["%.4g" % found[probe][k] for probe, _, _ in SWITCHES])


def write_plot(found):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=80)
    for probe, name, where in SWITCHES:
        axes.semilogy(LEVELS, found[probe], marker="o", markersize=3, label="%s (%s)" % (name, where))
    axes.set_xlabel("signal level (V)")
    axes.set_ylabel("on-resistance (ohm)")
    axes.set_title("Switch on-resistance at slow_cold (ss, 1.08 V, -20 C)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(PLOT)
    pyplot.close(figure)


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "corner.spice").write_text(SLOW_COLD.format(models=MODELS, cells=STDCELLS))
    if (FOLDER / "switches.txt").exists():
        os.remove(FOLDER / "switches.txt")

    deck = (ROOT / "benches/switches.sp").read_text()
    run(deck, FOLDER, "switches")
    names, data = read_wrdata(FOLDER / "switches.txt")
    found = resistances(names, data)

    write_table(found)
    write_plot(found)
    for probe, _, _ in SWITCHES:
        for level in (0.25, 0.55, 0.85):
            print("%s_%03d = %.4g" % (probe[1:], round(level * 100), found[probe][LEVELS.index(level)]))


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print("switches: %s" % error, file=sys.stderr)
        sys.exit(1)
