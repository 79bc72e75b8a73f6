"""Each block's shortest bench once at the crossings of the corners, outside CI; every figure goes to doc/crossed.md."""

import json
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402

ROOT = spicerun.ROOT
CONFIGS = ROOT / "build/crossed"
REPORT = ROOT / "doc/crossed.md"
BENCHES = ["loop", "startup", "comparator", "settling"]
LONGEST_FIRST = ["settling", "loop", "comparator", "startup"]
WORKERS = 8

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


def run(job):
    """Figures that a bench's logs give at one crossing, whether the run failed, and its last lines."""
    bench, corner = job
    config = config_path(corner)
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
                             "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    figures = {}
    folder = ROOT / "build/signoff" / ("%s.sim.%s" % (config.stem, bench)) / "spec" / bench / corner
    for log in sorted(folder.rglob("*.log")):
        for name, number in spicerun.figures(log.read_text(errors="replace")).items():
            figures[name] = "%.4g" % number
    failed = result.returncode != 0 or not figures
    print(bench, corner, "failed" if failed else "completed", flush=True)
    return figures, failed, (result.stdout + result.stderr).strip().splitlines()[-3:]


def main():
    CONFIGS.mkdir(parents=True, exist_ok=True)
    for crossing in CROSSINGS:
        config_path(crossing[0]).write_text(configuration(crossing))
    lines = ["# Crossed corners", "",
             "Written by benches/crossed.py (`make crossed`); do not edit. Every figure is from one run",
             "of each bench at each crossing, nominal mismatch, with the drawn MDAC cells extracted and",
             "the other blocks from their schematics, as in signoff/nowtel.toml.", ""]
    failures = 0
    # One configuration a crossing gives every bench and crossing a run folder of its own, so they
    # run side by side, one worker each, the longest first.
    jobs = [(bench, corner) for bench in LONGEST_FIRST for corner, _ in CROSSINGS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))
    for bench in BENCHES:
        lines += ["## %s" % bench, "", "| Crossing | Figures | Run |", "|---|---|---|"]
        for corner, _ in CROSSINGS:
            figures, failed, tail = results[(bench, corner)]
            failures += failed
            shown = ", ".join("%s %s" % item for item in sorted(figures.items())
                              if not item[0].startswith(("cpu_", "window_")))
            status = "failed: " + " / ".join(tail) if failed else "completed"
            lines.append("| %s | %s | %s |" % (corner, shown or "none", status))
        lines.append("")
    REPORT.write_text("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
