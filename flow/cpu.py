"""CPU seconds of every run of a signoff run folder, as an RST table for doc/cpu.rst.

Usage: python3 flow/cpu.py build/signoff/nowtel
"""

import re
import sys
from pathlib import Path

COMMAND = re.compile(r"^cpu_s\s*=\s*([0-9.]+)\s*$", re.M)
DECK = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def run_cpu(folder):
    """CPU seconds of one run folder: a command bench's own figure, else ngspice's analysis time."""
    command = folder / "command.log"
    if command.exists():
        found = COMMAND.findall(command.read_text(errors="replace"))
        if not found:
            raise ValueError("%s gives no cpu_s" % command)
        return float(found[-1])
    log = folder / "run.log"
    found = DECK.findall(log.read_text(errors="replace")) if log.exists() else []
    if not found:
        raise ValueError("%s gives no analysis time" % log)
    return sum(float(seconds) for seconds in found)


def runs(root):
    """(bench, corner and sample, CPU seconds) of every run folder under ROOT/spec."""
    spec = Path(root) / "spec"
    folders = sorted({log.parent for log in spec.rglob("command.log")} |
                     {log.parent for log in spec.rglob("run.log")})
    if not folders:
        raise ValueError("no run folder under %s" % spec)
    return [(folder.relative_to(spec).parts[0], "/".join(folder.relative_to(spec).parts[1:]), run_cpu(folder))
            for folder in folders]


def table(found):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Corner", "     - CPU, s"]
    for bench, where, seconds in found:
        lines += ["   * - %s" % bench, "     - %s" % where, "     - %.0f" % seconds]
    total = sum(seconds for _, _, seconds in found)
    lines += ["   * - all", "     - ", "     - %.0f" % total]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    print(table(runs(sys.argv[1])))
