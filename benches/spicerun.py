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


NGSPICE = "ngspice"
STEP_FAILURE = "Timestep too small"
# Other integrations of the same circuit, tried in turn when a transient stops with a too small
# time step. The figures come from the first run that completes; every run keeps its own log.
# The last, a tenfold tighter relative tolerance, completed the retention bench's 1 ms ramp at typical
# and slow_cold, which stopped under the first two as por fell (design notes, Stop at the release of the 1 ms ramp).
FALLBACKS = [("gear", ".option method=gear"), ("damped", ".option xmu=0.45"), ("fine", ".option reltol=1e-4")]
# Names of the runs that completed only with a fallback, for the benches to print as a figure.
# signoff takes anything that a command writes to stderr as a failure, so nothing goes there.
FALLBACK_RUNS = []
# CPU seconds of every ngspice run, by run name, for the benches to print.
RUN_CPU = {}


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


def spiceinit(folder, progress=False):
    """PROGRESS leaves ngspice's reference values in the log, a few a second of CPU."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    if not progress:
        lines.append("set norefvalue")
    lines += ["osdi %s" % (PDK / "libs.tech/ngspice/osdi" / name) for name in OSDI]
    lines.append("setcs sourcepath = ( $sourcepath '%s' )" % ROOT)
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", progress=False):
    """Write NAME.sp in FOLDER, run ngspice on it and return the figures it printed.

    A transient that stops with a too small time step is run again with each of FALLBACKS that the
    deck does not already set.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, progress)
    try:
        return run_once(deck_text, folder, name)
    except SimulationError as error:
        if STEP_FAILURE not in str(error):
            raise
    fallbacks = [(label, option) for label, option in FALLBACKS if option not in deck_text.splitlines()]
    if not fallbacks:
        raise SimulationError("%s stopped with a too small time step, and no fallback is left" % name)
    for k, (label, option) in enumerate(fallbacks):
        run_name = "%s_%s" % (name, label)
        try:
            found = run_once(with_option(deck_text, option), folder, run_name)
        except SimulationError as error:
            if STEP_FAILURE in str(error) and k + 1 < len(fallbacks):
                continue
            raise
        FALLBACK_RUNS.append(run_name)
        return found


def with_option(deck_text, option):
    """The deck with OPTION on a line of its own just before its .control block."""
    lines = deck_text.splitlines()
    for k, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[:k] + [option] + lines[k:]) + "\n"
    raise SimulationError("the deck has no .control block")


def run_once(deck_text, folder, name):
    deck = folder / (name + ".sp")
    deck.write_text(deck_text)
    log = folder / (name + ".log")
    with open(log, "w") as out:
        process = subprocess.Popen([NGSPICE, "-b", deck.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, wait_status, usage = os.wait4(process.pid, 0)
        process.returncode = status = os.waitstatus_to_exitcode(wait_status)
    RUN_CPU[name] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    for bad in (STEP_FAILURE, "Error:", "error:", "ERROR", "simulation(s) aborted",
                "doAnalyses: TRAN", "no such vector", "measure failed"):
        if bad in text:
            raise SimulationError("%r in %s" % (bad, log))
    if status != 0:
        raise SimulationError("ngspice exited %d on %s" % (status, deck))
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


def cpu_figures():
    """Lines that give the CPU seconds of each run and of all of them."""
    lines = ["cpu_%s_s = %.1f" % (name, seconds) for name, seconds in sorted(RUN_CPU.items())]
    lines.append("cpu_s = %.1f" % sum(RUN_CPU.values()))
    return "\n".join(lines)

