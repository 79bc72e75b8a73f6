"""Each block's shortest bench once at the crossings of the corners, outside CI; every figure goes to doc/crossed.md."""

import argparse
import json
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402

ROOT = spicerun.ROOT
CONFIGS = ROOT / "build/crossed"
REPORT = ROOT / "doc/crossed.md"
BENCHES = ["loop", "startup", "comparator", "settling", "por", "one_conversion", "powerdown", "retention"]
LONGEST_FIRST = ["retention", "powerdown", "one_conversion", "settling", "loop", "comparator", "startup", "por"]
WORKERS = 8
HIDDEN = ("cpu_", "window_")
COMMIT_LINE = "Run on commit "

# CROSSINGS
# Each pairs what the locked corners keep together: process with temperature and supply, and
# devices with passives.
CROSSINGS = [
    ("ss_cold_typical_passives", dict(process="ss", vdd=1.08, temp=-20)),
    ("ff_hot_low_supply", dict(process="ff", vdd=1.08, temp=110, res="bcs", cap="bcs", hbt="bcs")),
    ("sf_typical", dict(process="sf", vdd=1.2, temp=27)),
    ("fs_typical", dict(process="fs", vdd=1.2, temp=27)),
    ("ff_hot_slow_passives", dict(process="ff", vdd=1.32, temp=110, res="wcs", cap="wcs", hbt="wcs")),
    ("ss_hot_fast_passives", dict(process="ss", vdd=1.08, temp=110, res="bcs", cap="bcs", hbt="bcs")),
]

PREFACE = """# Crossed corners

Written by benches/crossed.py (`make crossed`); do not edit. Every figure is from one run
of each bench at each crossing, nominal mismatch, with the drawn MDAC cells extracted and
the other blocks from their schematics, as in signoff/nowtel.toml. Each section names the
commit its runs were made on; a section whose bench was not named in a rerun is read back
from this file as it stood.

Every row of signoff/nowtel.toml and of its locked limits that reads a bench is applied at
every crossing, also where the sign-off holds the row to fewer corners (por_current and
pd_current at fast_hot alone). A figure outside a row's bounds carries a miss beside it, and
a run that stops or finds its own check broken is a failure. No row reads one_conversion: its
run fails unless por has fallen by the pd release, lrst falls in time and the conversion is
flagged valid, so a completed run is its verdict.

| Bench | Blocks |
|---|---|
| loop | ota, cmfb, caparray, bias |
| startup | bias with its loads |
| comparator | comparators, ladder |
| settling | MDAC with switch drivers and comparators |
| por | nowtel_por |
| one_conversion | macro without nowtel_retention: header with its power-on reset and power-good detector, phase generator, switch drivers, sequencer RTL through d_cosim |
| powerdown | whole macro in power-down, sequencer's gate netlist behind the header, nowtel_retention holding a pattern |
| retention | nowtel_retention with the header, power-on reset and the sequencer's gate netlist: a pattern and its inverse through two power-downs, supply ramps of 20 ns, 10 us and 1 ms, pd steps across a commit edge, three release states on one word |
"""


def value(item):
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(value(element) for element in item) + "]"
    return repr(item)


def table(name, entries):
    return ["[%s]" % name] + ["%s = %s" % (key, value(item)) for key, item in entries.items()]


def configuration(crossing):
    """The project's cells, options and benches at one crossing, without its rows."""
    project = tomllib.loads((ROOT / "signoff/nowtel.toml").read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    lines = ['kind = "models"', 'kit = %s' % value(limits["kit"]), ""]
    lines += table("models", limits["models"]) + [""]
    lines += table("library", project["library"]) + [""]
    lines += table("spice", project["spice"]) + [""]
    for cell in project.get("cell", []):
        lines += table("[cell]", cell) + [""]
    name, corner = crossing
    lines += table("[corner]", dict(name=name, **corner)) + [""]
    for bench in project["bench"]:
        if bench["name"] in BENCHES:
            lines += table("[bench]", bench) + [""]
    return "\n".join(lines)


def config_path(corner):
    return CONFIGS / ("crossed_%s.toml" % corner)


# ROWS

def rows():
    """Rows of the project and of its locked limits, by the bench whose figure they read."""
    project = tomllib.loads((ROOT / "signoff/nowtel.toml").read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())
    found = {}
    for row in limits.get("spec", []) + project.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        found.setdefault(bench, []).append(dict(row, figure=figure))
    return found


def bounds(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    if "min" in row and "max" in row:
        return "%g to %g%s" % (row["min"], row["max"], unit)
    if "max" in row:
        return "max %g%s" % (row["max"], unit)
    return "min %g%s" % (row["min"], unit)


def outside(row, number):
    return ("min" in row and number < row["min"]) or ("max" in row and number > row["max"])


def judge(figures, bench_rows):
    """Misses beside each figure, and the rows whose figure the run did not print."""
    misses, absent = {}, []
    for row in bench_rows:
        name = row["figure"]
        if name not in figures:
            absent.append(row["name"])
        elif outside(row, figures[name]):
            label = "stretch miss" if row.get("stretch") else "miss"
            misses.setdefault(name, []).append("%s: %s, %s" % (label, row["name"], bounds(row)))
    return misses, absent


# RUNS

def run(job):
    """Figures that a bench printed at one crossing, whether the run failed, and its last lines.

    A command bench's figures are what it printed itself; a deck's are those of its ngspice logs.
    """
    bench, corner = job
    config = config_path(corner)
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
                             "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build/signoff" / ("%s.sim.%s" % (config.stem, bench)) / "spec" / bench / corner
    own = folder / "command.log"
    logs = [own] if own.exists() else sorted(folder.rglob("*.log"))
    figures = {}
    for log in logs:
        figures.update(spicerun.figures(log.read_text(errors="replace")))
    failed = result.returncode != 0 or not figures
    print(bench, corner, "failed" if failed else "completed", flush=True)
    return figures, failed, (result.stdout + result.stderr).strip().splitlines()[-3:]


def row_line(corner, outcome, bench_rows):
    figures, failed, tail = outcome
    misses, absent = judge(figures, bench_rows)
    shown = []
    for name, number in sorted(figures.items()):
        if name.startswith(HIDDEN):
            continue
        shown.append(" ".join(["%s %.4g" % (name, number)] + ["(%s)" % miss for miss in misses.get(name, [])]))
    if failed:
        status = "failed: " + " / ".join(tail)
    elif misses or absent:
        missed = sorted({row["name"] for row in bench_rows if row["figure"] in misses})
        status = "completed, misses " + ", ".join(missed + ["%s (no figure)" % name for name in absent])
    elif bench_rows:
        status = "completed, meets " + ", ".join(row["name"] for row in bench_rows)
    else:
        status = "completed"
    return "| %s | %s | %s |" % (corner, ", ".join(shown) or "none", status.replace("|", "/"))


def section(bench, results, bench_rows, commit):
    lines = ["## %s" % bench, "", COMMIT_LINE + commit + ".", "",
             "| Crossing | Figures | Run |", "|---|---|---|"]
    lines += [row_line(corner, results[(bench, corner)], bench_rows) for corner, _ in CROSSINGS]
    return lines


# REPORT

def read_sections(text):
    """Each section of a report, by bench, as its lines without the blank ones that end it."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            name = line[3:].strip()
            found[name] = [line]
        elif name:
            found[name].append(line)
    for lines in found.values():
        while lines and not lines[-1].strip():
            lines.pop()
    return found


def report(sections):
    lines = [PREFACE.rstrip("\n"), ""]
    for bench in BENCHES:
        if bench in sections:
            lines += sections[bench] + [""]
    return "\n".join(lines)


def commit():
    """The checkout's commit, and whether files other than the report differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.splitlines()
    if any(not line.endswith(str(REPORT.relative_to(ROOT))) for line in changed):
        return head + " with local changes"
    return head


def arguments(argv):
    parser = argparse.ArgumentParser(description="Run benches at the crossed corners into doc/crossed.md.")
    parser.add_argument("benches", nargs="*", metavar="BENCH",
                        help="benches to run, in this order; all of them, longest first, if none is named")
    parser.add_argument("--workers", type=int, default=WORKERS, help="signoff runs at once")
    found = parser.parse_args(argv)
    unknown = [name for name in found.benches if name not in BENCHES]
    if unknown:
        parser.error("no crossed run of %s; the benches are %s" % (", ".join(unknown), ", ".join(BENCHES)))
    found.benches = list(dict.fromkeys(found.benches)) or list(LONGEST_FIRST)
    return found


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    CONFIGS.mkdir(parents=True, exist_ok=True)
    for crossing in CROSSINGS:
        config_path(crossing[0]).write_text(configuration(crossing))
    sections = read_sections(REPORT.read_text()) if REPORT.exists() else {}
    judged = rows()
    made_on = commit()

    # One configuration a crossing gives every bench and crossing a run folder of its own, so they
    # run side by side. The report is written again as each bench finishes, so that an interrupted
    # record keeps what was done.
    jobs = [(bench, corner) for bench in options.benches for corner, _ in CROSSINGS]
    results, failures = {}, 0
    with ThreadPoolExecutor(options.workers) as pool:
        pending = {pool.submit(run, job): job for job in jobs}
        for future in as_completed(pending):
            bench, corner = pending[future]
            results[(bench, corner)] = future.result()
            failures += results[(bench, corner)][1]
            if all((bench, other) in results for other, _ in CROSSINGS):
                sections[bench] = section(bench, results, judged.get(bench, []), made_on)
                REPORT.write_text(report(sections))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
