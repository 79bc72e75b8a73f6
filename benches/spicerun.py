"""Run ngspice decks for the command benches, one thread a run, in a folder of their own."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.\[\]]*)\s*=\s*([-+0-9.eE]+)(\s+at=\s*[-+0-9.eE]+)?\s*$")


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set, as a dict; each is required."""
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"]
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_%s unset" % ", SIGNOFF_".join(missing))
    found = {n.lower(): os.environ["SIGNOFF_" + n] for n in names}
    found["vdd"] = float(found["vdd"])
    found["temp"] = float(found["temp"])
    found["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return found


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += ["osdi %s" % (PDK / "libs.tech/ngspice/osdi" / name) for name in OSDI]
    lines.append("setcs sourcepath = ( $sourcepath '%s' )" % ROOT)
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run"):
    """Write NAME.sp in FOLDER, run ngspice on it and return the figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / (name + ".sp")
    deck.write_text(deck_text)
    log = folder / (name + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError("ngspice exited %d on %s" % (status, deck))
    for bad in ("Error:", "error:", "ERROR", "Timestep too small", "simulation(s) aborted",
                "doAnalyses: TRAN", "no such vector", "measure failed"):
        if bad in text:
            raise SimulationError("%r in %s" % (bad, log))
    return figures(text)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def header(extra=""):
    """Models, corner and cells from signoff, with EXTRA lines after them."""
    here = corner()
    return "\n".join([
        ".include %s" % here["header"],
        ".include %s" % here["netlist"],
        extra,
    ]) + "\n"
