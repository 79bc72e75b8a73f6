"""Whole-macro decks: the hub's drivers and sources around nowtel_core, the RTL sequencer through d_cosim."""

from dataclasses import dataclass, field
from pathlib import Path

import spicerun
from model import assembly

PERIOD = 1e-9 * 1000 / 12          # 12 MHz
SLOT = PERIOD / 2
VREF = 0.5
VCM = 0.55
LSB = VREF * 2 / 1024               # 10-bit LSB of a 1 V peak-to-peak differential range
COSIM = spicerun.ROOT / "build/sequencer/nowtel_sequencer_cosim.so"
# The committed weight table does not act in a conversion, so the decks hold the macro without it.
LEFT_OUT = "note: nowtel_retention is left out, the macro is nowtel_core"
TRACE = ["v(hi)", "v(lo)", "v(valid)", "v(xdut.outp)", "v(xdut.outn)"]


@dataclass
class Conversion:
    start_period: int                 # the rising clock edge that takes the sample strobe
    cal: bool = False
    position: int = 0
    vfix_positive: bool = False
    forced: int = 0                   # forced code of the first amplification, -1, 0 or +1
    vin: float = 0.0                  # differential input, V, applied from the strobe on

    @property
    def s0(self):
        """Start of slot S0: one clock edge after the edge that takes the strobe."""
        return (self.start_period + 1) * PERIOD

    def slot(self, index):
        return self.s0 + index * SLOT


@dataclass
class Stimulus:
    conversions: list
    pd_release: float = 100e-9
    pd_again: list = field(default_factory=list)   # (assert, release) pairs after the first release
    stop: float = 0.0


def edge_pwl(events, vdd, start_high=False, rise=100e-12):
    """A PWL of logic levels from (time, level) events, ramping with the supply at the start."""
    points = [(0.0, 0.0), (20e-9, vdd if start_high else 0.0)]
    level = start_high
    for time, new in sorted(events):
        if new == level:
            continue
        points.append((time, vdd if level else 0.0))
        points.append((time + rise, vdd if new else 0.0))
        level = new
    return "pwl(" + " ".join("%.6g %.6g" % p for p in points) + ")"


def strobe(time):
    """A strobe of one clock period around the rising edge at TIME, changed at falling edges."""
    return [(time - SLOT + 1e-9, True), (time + SLOT + 1e-9, False)]


def control_pwls(stimulus, vdd):
    pd = [(stimulus.pd_release, False)]
    for assert_at, release_at in stimulus.pd_again:
        pd += [(assert_at, True), (release_at, False)]
    sample, cal, vfix, force_h, force_l = [], [], [], [], []
    cpos = [[] for _ in range(4)]
    for conversion in stimulus.conversions:
        edge = conversion.start_period * PERIOD
        window = strobe(edge)
        sample += window
        on, off = window[0][0], window[1][0]
        if conversion.cal:
            cal += [(on, True), (off, False)]
            if conversion.vfix_positive:
                vfix += [(on, True), (off, False)]
            if conversion.forced == 1:
                force_h += [(on, True), (off, False)]
            if conversion.forced >= 0:
                force_l += [(on, True), (off, False)]
            for bit in range(4):
                if conversion.position >> bit & 1:
                    cpos[bit] += [(on, True), (off, False)]
    sources = {
        "pd_in": edge_pwl(pd, vdd, start_high=True),
        "rst_in": edge_pwl([], vdd),
        "sample_in": edge_pwl(sample, vdd),
        "cal_in": edge_pwl(cal, vdd),
        "vfix_in": edge_pwl(vfix, vdd),
        "forceh_in": edge_pwl(force_h, vdd),
        "forcel_in": edge_pwl(force_l, vdd),
    }
    for bit in range(4):
        sources["cpos%d_in" % bit] = edge_pwl(cpos[bit], vdd)
    return sources


def input_pwl(stimulus, sign):
    """Each conversion's input from one period before its strobe edge, at the start of S20 of the one before."""
    points = []
    for conversion in sorted(stimulus.conversions, key=lambda c: c.start_period):
        level = VCM + sign * conversion.vin / 2
        change = max(0.0, (conversion.start_period - 1) * PERIOD)
        if points:
            points.append((change, points[-1][1]))
        points.append((change + 1e-9, level))
    if not points:
        points = [(0.0, VCM)]
    return "pwl(" + " ".join("%.6g %.6f" % p for p in points) + ")"


def decision_times(conversion):
    """Middle of the slot after each of the 13 decisions (D0 at the end of S9, the last at the end of S21)."""
    return [conversion.slot(10 + j) + SLOT / 2 for j in range(13)]


def residue_times(conversion):
    """End of each of the 12 amplification slots, just ahead of the early phase."""
    return [conversion.slot(11 + j) - 1.5e-9 for j in range(12)]


# TIME GRID AT THE PD RELEASES
# While vddl rises after a release, the logic on it passes mid-rail with node charges below the
# truncation test's floor (chgtol), so nothing holds the step back, and steps of up to 0.66 ns across
# the phase generator's latches stopped the runs (design notes, Time step at the logic's power-up).
# The corners of a source that drives nothing are breakpoints, and they hold the step below
# GRID_STEP for GRID_SPAN after each release.
GRID_STEP = 0.2e-9
GRID_SPAN = 20e-9


def release_grid(stimulus):
    """A PWL of zeros with a corner every GRID_STEP for GRID_SPAN after each pd release."""
    releases = [stimulus.pd_release] + [release for _, release in stimulus.pd_again]
    count = round(GRID_SPAN / GRID_STEP)
    times = sorted({round(release + k * GRID_STEP, 13) for release in releases for k in range(count + 1)})
    return "pwl(0 0 " + " ".join("%.6g 0" % time for time in times) + ")"


def deck(stimulus, sequencer="cosim", title="NOWTEL whole macro"):
    here = spicerun.corner()
    vdd = here["vdd"]
    lines = ["* " + title]
    lines.append(spicerun.header())
    # The undamped trapezoidal rule rings on latch and logic nodes after a decision crossed in one
    # long step, and the step after it then fails at every size. Damping the rule a little more
    # than the block decks do removes the ringing.
    lines.append(".option xmu=0.45")
    lines.append(".include %s" % (spicerun.STDCELLS))
    lines.append(".include %s" % (spicerun.ROOT / "spice/nowtel_mdac.sp"))
    lines.append(".include %s" % (spicerun.ROOT / "spice/nowtel.sp"))
    lines.append(".include %s" % (spicerun.ROOT / "benches/hub.sp"))
    if sequencer == "cosim":
        lines.append(".include %s" % (spicerun.ROOT / "benches/sequencer_cosim.sp"))
        lines.append('.model sequencer_rtl d_cosim simulation="%s"' % COSIM)
    else:
        lines.append(".include %s" % (spicerun.ROOT / "spice/nowtel_sequencer.sp"))
    lines.append(".param vdd=%g" % vdd)
    lines.append("vdd vdd 0 pwl(0 0 20n %g)" % vdd)
    lines.append("vddh vddh 0 pwl(0 0 20n %g)" % vdd)
    lines.append("vclk clk_in 0 pulse(0 %g %g 100p 100p %g %g)" % (vdd, PERIOD - 50e-12, SLOT - 100e-12, PERIOD))
    for name, pwl in control_pwls(stimulus, vdd).items():
        lines.append("v%s %s 0 %s" % (name, name, pwl))
    lines.append("vinp vinp 0 %s" % input_pwl(stimulus, +1))
    lines.append("vinn vinn 0 %s" % input_pwl(stimulus, -1))
    lines.append("vgrid grid 0 %s" % release_grid(stimulus))
    lines.append("rgrid grid 0 1meg")
    lines.append("xsources inp inn refp refn vcm vinp vinn 0 nowtel_sources")
    lines.append("xhub clk_in sample_in rst_in pd_in cal_in cpos0_in cpos1_in cpos2_in cpos3_in vfix_in"
                 " forceh_in forcel_in clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel"
                 " vddh 0 nowtel_hub")
    lines.append("* " + LEFT_OUT)
    lines.append("xdut inp inn refp refn vcm clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh"
                 " forcel hi lo valid busy vddl wen por vdd 0 nowtel_core")
    return "\n".join(lines) + "\n"


def control(measures, stop, step=1e-9, extra=(), saves=()):
    lines = [".control", "save " + " ".join(TRACE + list(saves)), "tran %g %g" % (step, stop),
             "let residue = v(xdut.outp) - v(xdut.outn)"]
    for name, expression, time in measures:
        lines.append("meas tran %s find %s at=%g" % (name, expression, time))
    lines += list(extra)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def decisions(figures, prefix, vdd, count=13):
    """Thermometer pairs read from the comparators' latches, as d = +1, 0, -1."""
    found = []
    for j in range(count):
        try:
            high = figures["%s_hi%d" % (prefix, j)] > vdd / 2
            low = figures["%s_lo%d" % (prefix, j)] > vdd / 2
        except KeyError as missing:
            raise spicerun.SimulationError("decision %s missing" % missing)
        try:
            found.append(assembly.decision(high, low))
        except ValueError as error:
            raise spicerun.SimulationError("%s decision %d: %s" % (prefix, j, error))
    return found


def conversion_measures(prefix, conversion):
    measures = []
    for j, time in enumerate(decision_times(conversion)):
        measures.append(("%s_hi%d" % (prefix, j), "v(hi)", time))
        measures.append(("%s_lo%d" % (prefix, j), "v(lo)", time))
    for j, time in enumerate(residue_times(conversion)):
        measures.append(("%s_res%d" % (prefix, j), "residue", time))
    measures.append(("%s_valid" % prefix, "v(valid)", conversion.slot(24) + SLOT / 2))
    return measures


def run_folder(name):
    folder = Path(spicerun.corner()["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder
