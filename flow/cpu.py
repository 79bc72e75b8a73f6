"""Time of every run of a signoff run folder, as the RST table of doc/cpu.rst.

Usage: python3 flow/cpu.py build/signoff/nowtel
"""

import re
import sys
from pathlib import Path

COMMAND = re.compile(r"^cpu_s\s*=\s*([0-9.]+)\s*$", re.M)
COMMAND_RUN = re.compile(r"^cpu_\w+_s\s*=", re.M)
DECK = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
MISSING = "not recorded"
SAMPLE = re.compile(r"_sample_\d+$")


def run_time(folder):
    """(ngspice runs, CPU seconds, wall seconds) of one run folder, None where it gives none.

    A command bench prints the CPU of each ngspice run and of all of them. A deck gives only
    ngspice's analysis time, which this ngspice counts in wall time, so it holds the waits of a
    loaded machine.
    """
    command = folder / "command.log"
    if command.exists():
        text = command.read_text(errors="replace")
        found = COMMAND.findall(text)
        if not found:
            raise ValueError("%s gives no cpu_s" % command)
        return max(1, len(COMMAND_RUN.findall(text))), float(found[-1]), None
    log = folder / "run.log"
    found = DECK.findall(log.read_text(errors="replace")) if log.exists() else []
    if not found:
        raise ValueError("%s gives no analysis time" % log)
    return 1, None, sum(float(seconds) for seconds in found)


def runs(root):
    """(bench, corner and sample, runs, CPU, wall) of every run folder under ROOT/spec."""
    spec = Path(root) / "spec"
    folders = sorted({log.parent for log in spec.rglob("command.log")} |
                     {log.parent for log in spec.rglob("run.log")})
    if not folders:
        raise ValueError("no run folder under %s" % spec)
    return [(folder.relative_to(spec).parts[0], "/".join(folder.relative_to(spec).parts[1:])) + run_time(folder)
            for folder in folders]


def by_corner(found):
    """Rows of one bench and corner, with the samples of that corner added up.

    Samples start side by side, so the wall time of a corner is that of its longest sample.
    """
    merged = {}
    for bench, where, count, cpu, wall in found:
        key = (bench, SAMPLE.sub("", where.split("/")[0]))
        if key not in merged:
            merged[key] = [count, cpu, wall]
            continue
        row = merged[key]
        row[0] += count
        row[1] = None if row[1] is None or cpu is None else row[1] + cpu
        row[2] = None if row[2] is None or wall is None else max(row[2], wall)
    return [key + tuple(row) for key, row in merged.items()]


def seconds(value):
    return MISSING if value is None else "%.0f" % value


def table(found):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Corner", "     - Runs",
             "     - CPU (s)", "     - Wall time (s)"]
    for bench, corner, count, cpu, wall in by_corner(found):
        lines += ["   * - %s" % bench, "     - %s" % corner, "     - %d" % count, "     - %s" % seconds(cpu),
                  "     - %s" % seconds(wall)]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    print(table(runs(sys.argv[1])))
