"""Power-down supply current of the whole macro with the clock running and the committed weight table
holding a pattern that it took through its own strobe, with each block's share."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ammeter  # noqa: E402
import spicerun  # noqa: E402
from ammeter import Ammeter  # noqa: E402
from spicerun import SimulationError  # noqa: E402

PERIOD = 1e-6 / 12

# SCHEDULE
# The supplies and references ramp over 100 ns with pd high. pd falls just after the fifth edge, as
# in convert, once the power-on reset has ended (up to 340 ns at slow_cold). The header opens, and
# iso falls at the third edge after the release, since the detector counts its decisions from the
# second, which lets the commit request through at the edge of nine periods. pd rises again half a
# period later, so the header closes at the edge of eleven periods and vddl is empty about 100 ns
# after that.
RAMP = 100e-9
RELEASE = 5 * PERIOD + 1e-9
COMMIT_EDGE = 9 * PERIOD
PD_AGAIN = COMMIT_EDGE + PERIOD / 2
WINDOW = (25 * PERIOD, 27 * PERIOD)  # two whole periods, where the current has settled
BEFORE = (23 * PERIOD, 25 * PERIOD)  # the two periods before, against which it is judged settled
STOP = WINDOW[1] + 1e-9

# BLOCKS
# Each block's supply pin is taken through an ammeter in bench copies of the macro's subcircuits,
# and an ammeter inside another on the same supply is taken off the outer one. The power-good
# detector is still part of nowtel_header, so the header counts it.
BLOCKS = [
    Ammeter("bias", "xcore.xbias", "vdd"),
    Ammeter("mdac", "xcore.xmdac", "vdd"),
    Ammeter("comparators", "xcore.xhigh", "vdd"),
    Ammeter("comparators", "xcore.xlow", "vdd"),
    Ammeter("header", "xcore.xheader", "vdd"),
    Ammeter("por", "xcore.xheader.xpor", "vdd"),
    Ammeter("isolation", "xcore.xdrv", "vdd"),
    Ammeter("isolation", "xcore.xbusy", "vdd"),
    Ammeter("isolation", "xcore.xvalid", "vdd"),
    Ammeter("retention", "xretention", "vdd"),
    Ammeter("ladder", "xcore.xladder", "refp"),
]
GROUPS = {"analog": ["bias", "mdac", "comparators"]}
SUPPLY = "vdd"
SUM_RELATIVE = 0.005                 # the blocks must add up to idd_ua within 0.5% or 2 nA
SUM_ABSOLUTE = 2e-9
SETTLED = 0.005                      # largest change of idd_ua from the two periods before
VDDL_MAX = 0.1

TOP = "nowtel"
DATA_PORT = re.compile(r"^d(\d+)([pm])_(\d+)$")


# PATTERN
def data_ports(ports):
    """The table's data ports of the macro, the ports after commit."""
    lower = [p.lower() for p in ports]
    if "commit" not in lower:
        raise SimulationError("%s has no commit port" % TOP)
    found = ports[lower.index("commit") + 1:]
    if not found or any(not DATA_PORT.match(p.lower()) for p in found):
        raise SimulationError("the ports after commit are not all data lines: %s" % " ".join(found))
    return found


def pattern(ports):
    """A checkerboard over the words: True for the bits written 1."""
    found = {}
    for port in ports:
        position, sign, bit = DATA_PORT.match(port.lower()).groups()
        word = 2 * int(position) + (sign == "m")
        found[port.lower()] = (word + int(bit)) % 2 == 0
    return found


def output_of(port):
    return "q" + port.lower()[1:]


def table_errors(figures, written, vdd):
    """Bits that do not read back as written, and the valid bit if it is clear."""
    errors = 0
    for port, high in written.items():
        name = "table_" + output_of(port)
        if name not in figures:
            raise SimulationError("no read-back of %s" % output_of(port))
        errors += (figures[name] > vdd / 2) != high
    if "table_valid" not in figures:
        raise SimulationError("no read-back of the valid bit")
    return errors + (figures["table_valid"] < vdd / 2)


# DECK
def levels(events, vdd, start=False):
    """A PWL of logic levels that ramps with the supplies, then follows (time, level) EVENTS."""
    points = [(0.0, 0.0), (RAMP, vdd if start else 0.0)]
    level = start
    for time, new in sorted(events):
        if new == level:
            continue
        points += [(time, vdd if level else 0.0), (time + 100e-12, vdd if new else 0.0)]
        level = new
    return "pwl(" + " ".join("%.6g %.6g" % point for point in points) + ")"


def deck_nodes(ports, written):
    nodes = ["vddl", "vdd", "0", "inp", "inn", "refp", "refn", "vcm", "clk", "sample", "rst", "pd", "cal",
             "cpos0", "cpos1", "cpos2", "cpos3", "vfix", "forceh", "forcel", "hi", "lo", "valid", "busy",
             "commit"]
    nodes += ["data_one" if written[port.lower()] else "data_zero" for port in data_ports(ports)]
    if len(nodes) != len(ports):
        raise SimulationError("%s has %d ports, the bench wires %d" % (TOP, len(ports), len(nodes)))
    return nodes


def deck(vdd, netlists):
    """The deck, the ammeters' vectors and supplies, and the pattern written."""
    subckts = ammeter.read_subckts([Path(path).read_text() for path in netlists])
    ports = ammeter.definition_of(subckts, TOP).ports
    written = pattern(data_ports(ports))
    nodes = deck_nodes(ports, written)
    metered = ammeter.build(subckts, TOP, BLOCKS, "xdut", nodes)

    lines = ["* NOWTEL power-down supply current, clock running, synthesised sequencer behind the header,"
             " weight table holding a pattern", spicerun.header()]
    lines += [
        ".include %s" % spicerun.STDCELLS,
        ".include %s" % (spicerun.ROOT / "spice/nowtel_mdac.sp"),
        ".include %s" % (spicerun.ROOT / "spice/nowtel.sp"),
        ".include %s" % (spicerun.ROOT / "spice/nowtel_sequencer.sp"),
        ".include %s" % (spicerun.ROOT / "benches/hub.sp"),
        ".param vdd=%g" % vdd,
        "",
        "* AMMETER COPIES OF THE MACRO",
        metered.text,
        "* SUPPLIES",
        "vdd vdd 0 pwl(0 0 %g %g)" % (RAMP, vdd),
        "vddh vddh 0 pwl(0 0 %g %g)" % (RAMP, vdd),
        "",
        "* HUB",
        "vclk clk_in 0 pulse(0 %g %g 100p 100p %g %g)" % (vdd, PERIOD - 50e-12, PERIOD / 2 - 100e-12, PERIOD),
        "vpd pd_in 0 %s" % levels([(RELEASE, False), (PD_AGAIN, True)], vdd, start=True),
        "vsample sample_in 0 pulse(0 %g %g 100p 100p %g %g)" % (vdd, 10.5 * PERIOD + 1e-9, PERIOD - 100e-12,
                                                                12 * PERIOD),
    ]
    for name in ("rst", "cal", "cpos0", "cpos1", "cpos2", "cpos3", "vfix", "forceh", "forcel"):
        lines.append("v%s %s_in 0 0" % (name, name))
    lines += [
        "vinp vinp 0 0.7",
        "vinn vinn 0 0.4",
        "xsources inp inn refp refn vcm vinp vinn 0 nowtel_sources ramp=%g" % RAMP,
        "xhub clk_in sample_in rst_in pd_in cal_in cpos0_in cpos1_in cpos2_in cpos3_in vfix_in forceh_in forcel_in",
        "+ clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel vddh 0 nowtel_hub",
        "",
        "* WORKING TABLE SIDE",
        "* Buffers on the macro's vddl stand in for nowtel_digital's outputs, so the request and the data",
        "* fall with vddl in power-down. Their leakage counts in the header's share.",
        "vcommit commit_in 0 %s" % levels([(RELEASE, True), (PD_AGAIN, False)], vdd),
        "xcommit commit commit_in vddl 0 sg13g2_buf_1",
        "vdata data_in 0 %s" % levels([(RELEASE, True), (PD_AGAIN, False)], vdd),
        "xdata_one data_one data_in vddl 0 sg13g2_buf_4",
        "xwdata_one data_one 0 cparasitic c=100f",
        "xdata_zero data_zero 0 vddl 0 sg13g2_buf_4",
        "xwdata_zero data_zero 0 cparasitic c=100f",
        "",
        "* MACRO",
        "xdut " + " ".join(nodes) + " " + metered.top,
        "",
        "* The figure is an average current, so gear integration serves; the trapezoidal rule stopped",
        "* in the ramp.",
        ".option method=gear",
    ]
    lines += control(vdd, metered, written)
    return "\n".join(lines) + "\n", metered, written


def control(vdd, metered, written):
    reads = [("table_" + output_of(port), "v(xdut.%s)" % output_of(port)) for port in written]
    reads.append(("table_valid", "v(xdut.table_valid)"))
    saved = ["i(vdd)"] + list(metered.vectors.values()) + ["v(vddl)", "v(xdut.xcore.iso)", "v(xdut.por)", "v(xdut.wen)"]
    lines = [".control", "save " + " ".join(saved + [vector for _, vector in reads]), "tran 1n %g uic" % STOP]
    averages = [("idd", "i(vdd)")] + [("am%d" % k, vector) for k, vector in enumerate(metered.vectors.values())]
    for name, vector in averages:
        lines.append("meas tran %s avg %s from=%g to=%g" % (name, vector, *WINDOW))
    lines.append("meas tran idd_before avg i(vdd) from=%g to=%g" % BEFORE)
    lines.append("meas tran vddl avg v(vddl) from=%g to=%g" % WINDOW)
    lines.append("meas tran iso_min min v(xdut.xcore.iso) from=%g to=%g" % WINDOW)
    lines.append("meas tran por_fall when v(xdut.por)=%g fall=last from=0 to=%g" % (vdd / 2, RELEASE))
    lines.append("meas tran por_at_release find v(xdut.por) at=%g" % RELEASE)
    lines.append("meas tran wen_rise when v(xdut.wen)=%g rise=1" % (vdd / 2))
    for name, _ in averages + [("idd_before", ""), ("vddl", ""), ("iso_min", ""), ("por_fall", ""),
                               ("por_at_release", ""), ("wen_rise", "")]:
        lines.append('echo "%s = $&%s"' % (name, name))
    for name, vector in reads:
        lines.append("meas tran %s find %s at=%g" % (name, vector, STOP - 1e-9))
        lines.append('echo "%s = $&%s"' % (name, name))
    return lines + [".endc", ".end"]


# FIGURES
def currents(figures, metered):
    """Each ammeter's average, in A drawn from its supply."""
    found = {}
    for k, path in enumerate(metered.vectors):
        name = "am%d" % k
        if name not in figures:
            raise SimulationError("no average for %s" % path)
        found[path] = figures[name]
    return found


def check_run(figures, vdd):
    """The schedule that the figures rest on: por over before the release, iso asserted and vddl
    empty in the window."""
    for name in ("por_fall", "por_at_release", "iso_min", "vddl", "wen_rise"):
        if name not in figures:
            raise SimulationError("no %s in the run" % name)
    if figures["por_at_release"] > vdd / 2:
        raise SimulationError("por still asserted at the pd release, %.1f ns" % (RELEASE * 1e9))
    if not RELEASE < figures["wen_rise"] < COMMIT_EDGE:
        raise SimulationError("wen rose at %.1f ns, not between the release and the commit edge"
                              % (figures["wen_rise"] * 1e9))
    if figures["iso_min"] < vdd / 2:
        raise SimulationError("iso fell in the window")
    if figures["vddl"] > VDDL_MAX:
        raise SimulationError("vddl at %.3f V in power-down" % figures["vddl"])


def settled(total, before):
    """Relative change of the supply current from the periods before the window to the window."""
    if total <= 0:
        raise SimulationError("the supply delivers %.3g A in power-down" % total)
    change = (before - total) / total
    if abs(change) > SETTLED:
        raise SimulationError("the supply current moved by %.1f%% into the window, not settled" % (change * 100))
    return change


def report(figures, metered, vdd):
    """The figures as printed lines."""
    check_run(figures, vdd)
    total = -figures["idd"]
    change = settled(total, -figures["idd_before"])
    blocks, _ = ammeter.block_currents(BLOCKS, metered.supplies, currents(figures, metered), SUPPLY)
    try:
        error = ammeter.check_sum(blocks, total, SUM_RELATIVE, SUM_ABSOLUTE)
    except ammeter.NetlistError as failure:
        raise SimulationError(str(failure))
    lines = ["idd_ua = %.4f" % (total * 1e6)]
    for label, amps in blocks.items():
        lines.append("idd_%s_ua = %.4f" % (label, amps * 1e6))
    for group, members in GROUPS.items():
        lines.append("idd_%s_ua = %.4f" % (group, sum(blocks[m] for m in members) * 1e6))
    lines.append("idd_blocks_error_ua = %.4f" % (round(error * 1e6, 4) + 0.0))
    own = ammeter.own_currents(BLOCKS, metered.supplies, currents(figures, metered))
    for meter in BLOCKS:
        if metered.supplies[meter.path] != SUPPLY:
            lines.append("i%s_%s_ua = %.4f" % (metered.supplies[meter.path], meter.label, own[meter.path] * 1e6))
    lines.append("idd_change_pct = %.2f" % (change * 100))
    lines.append("vddl_v = %.6f" % figures["vddl"])
    lines.append("por_fall_ns = %.1f" % (figures["por_fall"] * 1e9))
    lines.append("wen_rise_ns = %.1f" % (figures["wen_rise"] * 1e9))
    return lines


def main():
    here = spicerun.corner()
    vdd = here["vdd"]
    text, metered, written = deck(vdd, [here["netlist"], spicerun.ROOT / "spice/nowtel.sp"])
    figures = spicerun.run(text, Path(here["dir"]) / "powerdown", "powerdown")
    errors = table_errors(figures, written, vdd)
    if errors:
        raise SimulationError("the table reads back %d bits wrong after the power-down" % errors)
    for line in report(figures, metered, vdd):
        print(line)
    print("table_errors = %d" % errors)
    print("fallback_runs = %d" % len(spicerun.FALLBACK_RUNS))
    print(spicerun.cpu_figures())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ammeter.NetlistError, KeyError, ValueError) as error:
        print("powerdown: %s" % error, file=sys.stderr)
        sys.exit(1)
