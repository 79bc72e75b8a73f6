"""The co-simulated sequencer behind the hub's buffers, the same deck run many times to show that no run hangs."""

import csv
import resource
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro  # noqa: E402
import spicerun  # noqa: E402

RUNS = 50
TIME_LIMIT = 120                      # s of wall time a run; a run that passes it has hung
VDD = 1.2
MODELS = spicerun.PDK / "libs.tech/ngspice/models/cornerMOSlv.lib"
CAPACITORS = spicerun.PDK / "libs.tech/ngspice/models/cornerCAP.lib"
OPTIONS = tomllib.loads((spicerun.ROOT / "signoff/nowtel.toml").read_text())["spice"]["options"]


def deck():
    conversions = [macro.Conversion(7), macro.Conversion(19)]
    stimulus = macro.Stimulus(conversions=conversions, pd_release=2 * macro.PERIOD + 1e-9)
    lines = ["* NOWTEL co-simulated sequencer, typical",
             ".lib %s mos_tt" % MODELS,
             ".lib %s cap_typ" % CAPACITORS,
             ".include %s" % spicerun.STDCELLS,
             ".include %s" % (spicerun.ROOT / "benches/hub.sp"),
             ".include %s" % (spicerun.ROOT / "benches/sequencer_cosim.sp"),
             '.model sequencer_rtl d_cosim simulation="%s"' % macro.COSIM,
             ".option %s" % OPTIONS,
             ".param vdd=%g" % VDD,
             ".temp 27",
             "vdd vdd 0 pwl(0 0 20n %g)" % VDD,
             "vclk clk_in 0 pulse(0 %g %g 100p 100p %g %g)" % (VDD, macro.PERIOD - 50e-12,
                                                               macro.SLOT - 100e-12, macro.PERIOD)]
    for name, pwl in macro.control_pwls(stimulus, VDD).items():
        lines.append("v%s %s 0 %s" % (name, name, pwl))
    lines += ["xhub clk_in sample_in rst_in pd_in cal_in cpos0_in cpos1_in cpos2_in cpos3_in vfix_in"
              " forceh_in forcel_in clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel"
              " vdd 0 nowtel_hub",
              "xseq clk pd rst sample cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel"
              " trka1 trkb1 ampa1 ampb1 rsta1 rstb1 idle1 frc1 trka2 trkb2 ampa2 ampb2 rsta2 rstb2"
              " idle2 frc2 calo vfp fh fl busy valid vdd 0 nowtel_sequencer",
              ".control",
              "save v(valid) v(busy)",
              "tran 1n %g" % (conversions[-1].slot(24) + macro.SLOT)]
    for k, conversion in enumerate(conversions):
        lines.append("meas tran valid%d find v(valid) at=%g" % (k, conversion.slot(24) + macro.SLOT / 2))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = spicerun.ROOT / "build/cosim_repeat"
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.spiceinit(folder)
    (folder / "cosim.sp").write_text(deck())
    rows = []
    for run in range(RUNS):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        try:
            result = spicerun.subprocess.run([spicerun.NGSPICE, "-b", "cosim.sp"], cwd=folder,
                                             capture_output=True, text=True, timeout=TIME_LIMIT,
                                             stdin=spicerun.subprocess.DEVNULL)
            found = spicerun.figures(result.stdout)
            outcome = "completed" if result.returncode == 0 else "exit %d" % result.returncode
            valid = all(found.get("valid%d" % k, 0) > VDD / 2 for k in range(2))
        except spicerun.subprocess.TimeoutExpired:
            outcome, valid = "hung", False
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        rows.append((run + 1, outcome, int(valid), "%.2f" % (time.monotonic() - start),
                     "%.2f" % (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)))
        print("run %d: %s, both conversions valid %d" % rows[-1][:3])
    with open(spicerun.ROOT / "doc/cosim_runs.csv", "w", newline="") as out:
        out.write("# Written by benches/cosim_repeat.py (make cosim-repeat); do not edit.\n")
        writer = csv.writer(out)
        writer.writerow(["run", "outcome", "both_valid", "wall_s", "cpu_s"])
        writer.writerows(rows)
    bad = [row for row in rows if row[1] != "completed" or not row[2]]
    print("%d runs, %d hung or failed" % (len(rows), len(bad)))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
