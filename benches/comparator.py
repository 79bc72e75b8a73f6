import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from spicerun import SimulationError  # noqa: E402

VCM = 0.55
REFP = 0.80
REFN = 0.30
NOMINAL_TRIP = 0.125  # Vref / 4, differential
STEPS = 12  # 61 uV resolution over a 250 mV window
WINDOW_HIGH = (0.0, 0.25)
WINDOW_LOW = (-0.25, 0.0)
OVERDRIVE = 1e-3  # input above the trip for the decision time
CLOCK_RISE = 0.5e-9  # clock edge at the buffer input
CLOCK_WIDTH = 2.0e-9  # about the latch pulse of the macro
STOP = 4.0e-9  # the latch has reset by then and holds the decision
PERIOD = 41.67e-9  # one latch pulse each half clock period
SEARCH_STEP = 50e-12  # finer steps gave the same trip points
TIMING_STEP = 10e-12
MARKER = "@@done"
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")
FAULTS = ("error", "timestep too small", "simulation(s) aborted", "no such vector", "failed")


# MEASUREMENT

def bisect(decide, low, high, steps):
    """Trip point of a decision that is true above it, searched in exactly STEPS steps of halving."""
    if not low < high:
        raise ValueError("empty search window %g .. %g" % (low, high))
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def trip_error(high, low):
    """Worst distance of the two trip points from +Vref/4 and -Vref/4."""
    return max(abs(high - NOMINAL_TRIP), abs(low + NOMINAL_TRIP))


def read_value(lines, name):
    """The number that ngspice printed as NAME = number; a missing or garbled one raises."""
    found = None
    for line in lines:
        match = VALUE.match(line)
        if match and match.group(1) == name:
            if found is not None:
                raise SimulationError("%s printed twice" % name)
            found = float(match.group(2))
    if found is None:
        raise SimulationError("ngspice printed no value for %s" % name)
    return found


def logic_level(volts, supply):
    """A settled logic output as True or False; a level between 10% and 90% of the supply raises."""
    if volts > 0.9 * supply:
        return True
    if volts < 0.1 * supply:
        return False
    raise SimulationError("output at %.3f V with a %.2f V supply is no logic level" % (volts, supply))


# NGSPICE PIPE

class Ngspice:
    """One ngspice process in pipe mode, fed one command at a time."""

    def __init__(self, deck_text, folder, name="comparator"):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        spicerun.spiceinit(folder)
        deck = folder / (name + ".sp")
        deck.write_text(deck_text)
        self.log = open(folder / (name + ".log"), "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("echo loaded")

    def command(self, *lines):
        """Send LINES and return what ngspice answered; any error in the answer raises."""
        try:
            for line in lines:
                self.process.stdin.write(line + "\n")
            self.process.stdin.write("echo %s\n" % MARKER)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice exited with %s" % self.process.wait()) from None
        answer = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARKER:
                break
            answer.append(line)
        else:
            raise SimulationError("ngspice stopped: %s" % "".join(answer[-5:]).strip())
        for line in answer:
            lowered = line.lower()
            if "->" not in line and any(fault in lowered for fault in FAULTS):
                raise SimulationError("ngspice: %s" % line.strip())
        return answer

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


# BENCH

def project_cells():
    """Includes for the ladder and the bias where signoff did not write them, and whether there is a bias."""
    written = Path(spicerun.corner()["netlist"]).read_text()
    includes = []
    found = set()
    for cell in ("nowtel_ladder", "nowtel_bias"):
        path = spicerun.ROOT / "spice" / (cell + ".sp")
        if re.search(r"^\.subckt\s+%s\b" % cell, written, re.M | re.I):
            found.add(cell)
        elif path.exists():
            includes.append(".include %s" % path)
            found.add(cell)
    return includes, "nowtel_bias" in found


def deck(has_bias, extra):
    if has_bias:
        bias = "Xbias vss vbn vbnc vbp vbpc vbcm vcmi vdd vss nowtel_bias"
    else:
        # Stand-in for nowtel_bias: about 10 uA at typical into the same diode.
        bias = "\n".join([
            "Rbias vdd vbn 75k",
            "XMbias vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1",
        ])
    return "\n".join([
        "* nowtel comparator trip search",
        spicerun.header("\n".join(extra + [".include %s" % spicerun.STDCELLS])),
        ".param vcm=%g" % VCM,
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vddc vddc 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* REFERENCES AND BIAS",
        "Vrefp refp_src 0 %g" % REFP,
        "Rrefp refp_src refp 10",
        "Crefp refp 0 1n",
        "Vrefn refn_src 0 %g" % REFN,
        "Rrefn refn_src refn 10",
        "Crefn refn 0 1n",
        "Vcm vcm_src 0 {vcm}",
        "Rcm vcm_src vcm 10",
        "Ccm vcm 0 1n",
        "Vpd pd 0 0",
        "Xladder refp refn vthp vthn pd vss nowtel_ladder",
        bias,
        "",
        "* INPUT",
        "Vinp inp_src 0 {vcm}",
        "Vinn inn_src 0 {vcm}",
        "Rinp inp_src inp 1k",
        "Rinn inn_src inn 1k",
        "",
        "* CLOCK",
        "Vclock clock 0 pulse(0 {vdd} %g 50p 50p %g %g)" % (CLOCK_RISE, CLOCK_WIDTH, PERIOD),
        "Xclock clk clock vdd vss sg13g2_buf_2",
        "",
        "* COMPARATORS",
        "Xhigh inp inn vcm vcm vthp vthn vdd clk outh vbn vddc vss nowtel_comparator",
        "Xlow inp inn vcm vcm vthn vthp vdd clk outl vbn vddc vss nowtel_comparator",
        "Xloadh outh_b outh vdd vss sg13g2_inv_1",
        "Xloadl outl_b outl vdd vss sg13g2_inv_1",
        "",
        "* WIRE LOADS",
        "Xwire1 inp vss cparasitic c=20f",
        "Xwire2 inn vss cparasitic c=20f",
        "Xwire3 vthp vss cparasitic c=30f",
        "Xwire4 vthn vss cparasitic c=30f",
        "Xwire5 clk vss cparasitic c=20f",
        "",
        "* Both latches start at 0, so a decision of 1 gives an edge to time.",
        ".ic v(outh)=0 v(outl)=0",
        ".end",
        "",
    ])


class Bench:
    def __init__(self, folder):
        here = spicerun.corner()
        self.supply = here["vdd"]
        extra, has_bias = project_cells()
        self.bias_block = has_bias
        self.simulator = Ngspice(deck(has_bias, extra), folder)

    def clock(self, difference, stop=STOP, step=SEARCH_STEP):
        self.simulator.command(
            "alter vinp dc = %.7f" % (VCM + difference / 2),
            "alter vinn dc = %.7f" % (VCM - difference / 2),
            "tran %g %g" % (step, stop))

    def decisions(self, difference):
        """Outputs of the high and low comparator after one clock at this input."""
        self.clock(difference)
        answer = self.simulator.command(
            "meas tran high_out find v(outh) at=%g" % STOP,
            "meas tran low_out find v(outl) at=%g" % STOP)
        return (logic_level(read_value(answer, "high_out"), self.supply),
                logic_level(read_value(answer, "low_out"), self.supply))

    def trip_points(self, steps=STEPS):
        high = bisect(lambda v: self.decisions(v)[0], *WINDOW_HIGH, steps)
        low = bisect(lambda v: self.decisions(v)[1], *WINDOW_LOW, steps)
        return high, low

    def decision_time(self, difference, output):
        """Clock edge at the comparator to the latch output, both at half the supply."""
        self.clock(difference, step=TIMING_STEP)
        half = self.supply / 2
        answer = self.simulator.command(
            "meas tran delay trig v(clk) val=%g rise=1 targ v(%s) val=%g rise=1" % (half, output, half))
        return read_value(answer, "delay")

    def supply_current(self, difference, pulses=2):
        """Mean current of both comparators over clock pulses one latch period apart."""
        stop = CLOCK_RISE + pulses * PERIOD
        self.clock(difference, stop, step=0.2e-9)
        answer = self.simulator.command(
            "meas tran charge integ i(vddc) from=%g to=%g" % (CLOCK_RISE, stop),
            "meas tran idle find i(vddc) at=%g" % (stop - 1e-9),
            "meas tran ladder find i(vrefp) at=%g" % (stop - 1e-9))
        return (-read_value(answer, "charge") / (stop - CLOCK_RISE), -read_value(answer, "idle"),
                -read_value(answer, "ladder"))

    def close(self):
        self.simulator.close()


def trip_points(folder, steps=STEPS):
    """Differential trip points (high, low) in volts of both comparators at the signoff corner."""
    bench = Bench(folder)
    try:
        return bench.trip_points(steps)
    finally:
        bench.close()


def main():
    here = spicerun.corner()
    bench = Bench(Path(here["dir"]) / "comparator")
    try:
        high, low = bench.trip_points()
        time_high = bench.decision_time(high + OVERDRIVE, "outh")
        time_low = bench.decision_time(low + OVERDRIVE, "outl")
        current, idle, ladder = bench.supply_current(0.0)
    finally:
        bench.close()
    if not bench.bias_block:
        print("note: vbn from a resistor-fed diode in the bench, nowtel_bias not found", file=sys.stderr)
    print("trip_hi_mv = %.3f" % (high * 1e3))
    print("trip_lo_mv = %.3f" % (low * 1e3))
    print("trip_error_mv = %.3f" % (trip_error(high, low) * 1e3))
    print("decision_ns = %.4f" % (max(time_high, time_low) * 1e9))
    print("supply_ua = %.3f" % (current * 1e6))
    print("idle_ua = %.4f" % (idle * 1e6))
    print("ladder_ua = %.3f" % (ladder * 1e6))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_s = %.1f" % (usage.ru_utime + usage.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print("comparator: %s" % error, file=sys.stderr)
        sys.exit(1)
