"""Time of every run of a signoff run folder, as an RST table for doc/cpu.rst.

Usage: python3 flow/cpu.py build/signoff/nowtel
"""

import re
import sys
from pathlib import Path

COMMAND = re.compile(r"^cpu_s\s*=\s*([0-9.]+)\s*$", re.M)
DECK = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def run_time(folder):
    """Seconds of one run folder and what they are.

    A command bench prints the CPU of its ngspice runs. A deck gives only ngspice's analysis time,
    which this ngspice counts in wall time, so it holds the waits of a loaded machine.
    """
    command = folder / "command.log"
    if command.exists():
        found = COMMAND.findall(command.read_text(errors="replace"))
        if not found:
            raise ValueError("%s gives no cpu_s" % command)
        return float(found[-1]), "CPU"
    log = folder / "run.log"
    found = DECK.findall(log.read_text(errors="replace")) if log.exists() else []
    if not found:
        raise ValueError("%s gives no analysis time" % log)
    return sum(float(seconds) for seconds in found), "analysis, wall"


def runs(root):
    """(bench, corner and sample, seconds, kind) of every run folder under ROOT/spec."""
    spec = Path(root) / "spec"
    folders = sorted({log.parent for log in spec.rglob("command.log")} |
                     {log.parent for log in spec.rglob("run.log")})
    if not folders:
        raise ValueError("no run folder under %s" % spec)
    return [(folder.relative_to(spec).parts[0], "/".join(folder.relative_to(spec).parts[1:])) + run_time(folder)
            for folder in folders]


def table(found):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Corner", "     - Seconds",
             "     - Kind"]
    for bench, where, seconds, kind in found:
        lines += ["   * - %s" % bench, "     - %s" % where, "     - %.0f" % seconds, "     - %s" % kind]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    print(table(runs(sys.argv[1])))
