"""Retention bench: the committed weight table written through its vdd strobe, held through power-down,
read back, and committed with pd stepped across the commit edge.

The sequencer's gate netlist and the phase generator sit behind the header in the three start runs
only. The supply-ramp, write and power-down run and the pd-step run hold the header, the table and
the hub's buffers, since nothing behind the header acts on the table there."""

import bisect
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spicerun

PERIOD = 1e-6 / 12
STEP = 1e-9                          # the grid on which the saved nodes are written
STEERING_CAP = "5f"                  # bench-only capacitors that pick a flip-flop's power-up state
PATTERN_SEED = 7
LAYOUT_SEED = 11
START_STATES = ["random", "zero", "one"]
# pd offsets from the commit edge: every 50 ps within 250 ps of it, every 250 ps out to 1 ns
PD_OFFSETS = [k * 50e-12 for k in range(-5, 6)] + [k * 250e-12 for k in (-4, -3, -2, 2, 3, 4)]
RAMP_MAX_STEP = 1e-9                 # runs without the sequencer, from a supply ramp
RUNS_AT_ONCE = 3


# TABLE LAYOUT
def words():
    """(name, width) of every word, W_11[+1] first; the lower positions keep three bits."""
    found = []
    for position in range(11, -1, -1):
        for sign in "pm":
            found.append(("%d%s" % (position, sign), max(3, position + 1)))
    return found


def bits():
    return ["%s_%d" % (name, k) for name, width in words() for k in range(width)]


def mask():
    """The test pattern: True where a bit takes data line A, False where it takes B."""
    chooser = random.Random(PATTERN_SEED)
    return {bit: chooser.random() < 0.5 for bit in bits()}


# MEASUREMENT
def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise spicerun.SimulationError("%s has no vector names" % path)
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        values = line.split()
        if len(values) != len(names):
            raise spicerun.SimulationError("%s line %d has %d values for %d names"
                                           % (path, number, len(values), len(names)))
        for name, value in zip(names, values):
            columns[name].append(float(value))
    if not columns[names[0]]:
        raise spicerun.SimulationError("%s holds no data" % path)
    return columns


def sample(columns, name, time):
    """The value of column NAME at the last grid point not after TIME."""
    times = next(iter(columns.values()))
    if name not in columns:
        raise spicerun.SimulationError("no column %s" % name)
    if time < times[0] or time > times[-1]:
        raise spicerun.SimulationError("%g s is outside the run" % time)
    return columns[name][bisect.bisect_right(times, time + 1e-15) - 1]


def read_table(columns, time, vdd):
    """Every bit of the table at TIME, as logic levels."""
    return {bit: sample(columns, "v(q%s)" % bit, time) > vdd / 2 for bit in bits()}


def bit_errors(table, expected):
    """Bits that differ from EXPECTED."""
    return sum(1 for bit, level in expected.items() if table[bit] != level)


def torn_bits(table, old, new):
    """Bits of the words that read back neither wholly OLD nor wholly NEW, counted against the
    nearer of the two."""
    count = 0
    for name, width in words():
        names = ["%s_%d" % (name, k) for k in range(width)]
        from_old = sum(1 for bit in names if table[bit] != old[bit])
        from_new = sum(1 for bit in names if table[bit] != new[bit])
        count += min(from_old, from_new)
    return count


# DECK
def pwl(events, vdd, start=False, ramp=True, rise=100e-12, corners=()):
    """A PWL of logic levels from (time, level) events, from level START at time 0. With RAMP the
    level ramps with the supply over its first 20 ns. CORNERS are times after the last event at
    which the level is repeated."""
    points = [(0.0, 0.0), (20e-9, vdd if start else 0.0)] if ramp else [(0.0, vdd if start else 0.0)]
    level = start
    for time, new in sorted(events):
        if new == level:
            continue
        points.append((time, vdd if level else 0.0))
        points.append((time + rise, vdd if new else 0.0))
        level = new
    points += [(time, vdd if level else 0.0) for time in corners if time > points[-1][0]]
    return "pwl(" + " ".join("%.6g %.6g" % point for point in points) + ")"


def supply_ramp(vdd, rise=20e-9, corners=40):
    """A straight supply ramp from 0 to VDD with a corner every RISE / CORNERS. Each corner is a
    breakpoint, which holds the time step short through the ramp while the run's largest step
    stays long after it."""
    points = " ".join("%.6g %.6g" % (rise * k / corners, vdd * k / corners) for k in range(corners + 1))
    return "pwl(%s)" % points


def flip_flops():
    """Instance names of the sequencer's flip-flops in its gate netlist."""
    text = (spicerun.ROOT / "spice/nowtel_sequencer_gates.sp").read_text()
    found = [line.split()[0] for line in text.splitlines() if line.strip().endswith("sg13g2_dfrbpq_1")]
    if not found:
        raise spicerun.SimulationError("no flip-flops in the sequencer's gate netlist")
    return found


def steering(state):
    """Capacitors that make each sequencer flip-flop power up at a chosen state (net5 is Q)."""
    chooser = random.Random(LAYOUT_SEED)
    lines = ["* POWER-UP STATE OF THE SEQUENCER: %s" % state]
    for k, name in enumerate(flip_flops()):
        high = {"zero": False, "one": True}.get(state, chooser.random() < 0.5)
        node = "xseq.xgates.%s" % name
        lines.append("cq%d %s.net5 %s %s" % (k, node, "vddl" if high else "0", STEERING_CAP))
        lines.append("cqb%d %s.net2 %s %s" % (k, node, "0" if high else "vddl", STEERING_CAP))
    return lines


def holding(table, vdd):
    """Initial conditions that put TABLE into the array, set the valid bit, and start the header's
    registers in power-down (pd seen at two edges, iso asserted) with vddl empty."""
    # One node a latch and vddl at 0. Each .ic node costs a scan of the whole matrix at every
    # iteration of the operating point, and a vddl left free sent it into gmin stepping.
    items = ["v(vddl)=0"]
    for name, high in (("xpdr", True), ("xpdr2", True), ("xg1", False), ("xg2", False)):
        items.append("v(xheader.%s.net5)=%g" % (name, vdd * high))
    items.append("v(xretention.xstart.net5)=0")
    for bit, level in table.items():
        items.append("v(q%s)=%g" % (bit, vdd * level))
    items.append("v(valid)=%g" % vdd)
    lines, line = [], ".ic"
    for item in items:
        if len(line) + len(item) > 100:
            lines.append(line)
            line = "+"
        line += " " + item
    return lines + [line]


def deck(vdd, events, stop, title, start=(False, False, False, False), ramp=False, table=None,
         sequencer_state=None, max_step=0.0, first_edge=PERIOD, gear=False, pd_corners=()):
    """The header, the table and the hub's buffers, with the sequencer behind the header if a state
    is given. EVENTS maps pd_in, commit_in, data_a_in and data_b_in to (time, level) lists, and
    START holds their levels at time 0. With RAMP the supplies ramp from 0, otherwise the run starts
    from an operating point with TABLE held in the array. The clock first rises at FIRST_EDGE. PD_CORNERS
    are breakpoints in the pd source after its last event."""
    table_mask = mask()
    lines = ["* " + title, spicerun.header()]
    lines.append(".include %s" % spicerun.STDCELLS)
    if sequencer_state:
        lines.append(".include %s" % (spicerun.ROOT / "spice/nowtel_sequencer.sp"))
    supply = supply_ramp(vdd) if ramp else "%g" % vdd
    names = ["pd_in", "commit_in", "data_a_in", "data_b_in"]
    level = {name: pwl(events.get(name, []), vdd, start[k], ramp, corners=pd_corners if name == "pd_in" else ())
             for k, name in enumerate(names)}
    lines += [
        ".param vdd=%g" % vdd,
        "",
        "* SUPPLIES",
        "vdd vdd 0 %s" % supply,
        "vddh vddh 0 %s" % supply,
        "",
        "* HUB",
        "vclk clk_in 0 pulse(0 %g %g 100p 100p %g %g)" % (vdd, first_edge - 50e-12, PERIOD / 2 - 100e-12, PERIOD),
        "xclk clk clk_in vddh 0 sg13g2_buf_2",
        "xwclk clk 0 cparasitic c=20f",
        "vpd pd_in 0 %s" % level["pd_in"],
        "xpd pd pd_in vddh 0 sg13g2_buf_1",
        "",
        "* WORKING TABLE SIDE ON VDDL",
        "vcommit commit_in 0 %s" % level["commit_in"],
        "xcommit commit commit_in vddl 0 sg13g2_buf_1",
        "vdata_a data_a_in 0 %s" % level["data_a_in"],
        "xdata_a data_a data_a_in vddl 0 sg13g2_buf_4",
        "xwdata_a data_a 0 cparasitic c=100f",
        "vdata_b data_b_in 0 %s" % level["data_b_in"],
        "xdata_b data_b data_b_in vddl 0 sg13g2_buf_4",
        "xwdata_b data_b 0 cparasitic c=100f",
        "",
        "* DEVICES UNDER TEST",
        "xheader pd clk vddl iso isob lrst wen por vdd 0 nowtel_header",
    ]
    data = " ".join("data_a" if table_mask[bit] else "data_b" for bit in bits())
    outputs = " ".join("q%s" % bit for bit in bits())
    lines.append("xretention vddl vdd 0 clk commit wen por %s %s valid nowtel_retention" % (data, outputs))
    for bit in bits():
        lines.append("xwq%s q%s 0 cparasitic c=2f" % (bit, bit))
    if sequencer_state:
        lines += [
            "xphase clk lrst ph1 ph1e ph2 ph2e latch gclk vddl 0 nowtel_phasegen",
            "xseq gclk lrst 0 0 0 0 0 0 0 0 0 0",
            "+ trka1 trkb1 ampa1 ampb1 rsta1 rstb1 idle1 frc1 trka2 trkb2 ampa2 ampb2 rsta2 rstb2 idle2 frc2",
            "+ calo vfp fh fl busy valid_conversion vddl 0 nowtel_sequencer",
        ]
        lines += steering(sequencer_state)
    if table is not None:
        lines += holding(table, vdd)
    if gear:
        lines.append(".option method=gear")
    saved = ["v(q%s)" % bit for bit in bits()] + ["v(valid)", "v(vddl)", "v(iso)"]
    lines += [
        "",
        ".control",
        "save " + " ".join(saved),
        "tran %g %g 0 %g" % (STEP, stop, max_step) if max_step else "tran %g %g" % (STEP, stop),
        "linearize " + " ".join(saved),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata table.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS
def cycle_run(vdd, folder):
    """A supply ramp with the commit request and every data line high, which must leave the valid
    bit clear, then the pattern and its inverse written through the strobe, a whole power-down with
    the request and the data high while vddl returns, and the read-back. Returns the errors of the
    valid bit after the ramp, the bit errors after it, and the level of vddl in power-down."""
    p = PERIOD
    pattern = mask()
    inverse = {bit: not level for bit, level in pattern.items()}
    events = {
        "pd_in": [(6.5 * p, True), (10.5 * p, False)],
        "commit_in": [(1.5 * p, False), (3.5 * p, True), (5.5 * p, False), (8.5 * p, True), (12.5 * p, False)],
        "data_a_in": [(1.5 * p, False), (3.5 * p, True), (4.5 * p, False), (8.5 * p, True), (12.5 * p, False)],
        "data_b_in": [(1.5 * p, False), (4.5 * p, True)],
    }
    text = deck(vdd, events, 13.9 * p, "NOWTEL retention, supply ramp, writes and power-down",
                start=(False, True, True, True), ramp=True, max_step=RAMP_MAX_STEP)
    spicerun.run(text, folder, "cycle")
    columns = read_wrdata(Path(folder) / "table.txt")
    for time in (3.4 * p, 13.8 * p):
        if sample(columns, "v(iso)", time) > vdd / 2:
            raise spicerun.SimulationError("iso asserted at %.1f periods" % (time / p))
    valid_errors = int(sample(columns, "v(valid)", 3.4 * p) > vdd / 2)
    errors = bit_errors(read_table(columns, 4.8 * p, vdd), pattern)
    errors += bit_errors(read_table(columns, 5.8 * p, vdd), inverse)
    errors += bit_errors(read_table(columns, 13.8 * p, vdd), inverse)
    errors += int(not sample(columns, "v(valid)", 13.8 * p) > vdd / 2)
    return valid_errors, errors, sample(columns, "v(vddl)", 10.4 * p)


def start_run(vdd, state, folder):
    """Power-down with the pattern held, then the release, with the sequencer and the working table
    side coming up in STATE. Returns its bit errors."""
    p = PERIOD
    release = 5e-9
    high = {"zero": (False, False, False), "one": (True, True, True), "random": (True, True, False)}[state]
    # The release keeps its place half a period before a rising clock edge, and iso falls two and
    # a half periods after it. The request and the data fall half a period before that.
    ends = release + 2.0 * p
    events = {
        "pd_in": [(release, False)],
        "commit_in": [(ends, False)],
        "data_a_in": [(ends, False)],
        "data_b_in": [(ends, False)],
    }
    read = release + 2.7 * p
    pattern = mask()
    # The header's turn-on with the sequencer behind it stopped the trapezoidal rule at a 1 ns
    # step and gear integration once at the same step. Corners of the pd source every 0.25 ns hold
    # the step short for 20 ns after the release, and each restarts the integration at first order.
    corners = [release + 0.25e-9 * k for k in range(1, 81)]
    text = deck(vdd, events, read + 2e-9, "NOWTEL retention, %s start" % state, start=(True,) + high,
                table=pattern, sequencer_state=state, max_step=2e-9, first_edge=release + 0.5 * p, gear=True,
                pd_corners=corners)
    spicerun.run(text, folder, "start_" + state)
    columns = read_wrdata(Path(folder) / "table.txt")
    if sample(columns, "v(iso)", read) > vdd / 2:
        raise spicerun.SimulationError("iso still asserted at the read of the %s start" % state)
    errors = bit_errors(read_table(columns, read, vdd), pattern)
    return errors + int(not sample(columns, "v(valid)", read) > vdd / 2)


def step_schedule():
    """Events, reads and stop time of the run that steps pd across the commit edge. Each read is
    (time, old table, new table)."""
    p = PERIOD
    pattern = mask()
    inverse = {bit: not level for bit, level in pattern.items()}
    pd = []
    # After the supply ramp the edge at four periods writes the inverse, the table that the first
    # step reads as old. At slow_cold the power-on reset holds iso up to the edge at three periods.
    commit = [(3.5 * p, True)]
    data_a, data_b = [], [(3.5 * p, True)]
    reads = [(4.8 * p, inverse, inverse)]
    # The request stays high. A step with pd up before its edge blocks the commit at the next edge,
    # and one with pd up after it lets that edge commit the same data again.
    edge = 5 * p
    for k, offset in enumerate(PD_OFFSETS):
        if k:
            edge += (1 if PD_OFFSETS[k - 1] > 0 else 2) * p
        writes_pattern = k % 2 == 0
        pd += [(edge + offset, True), (edge + 0.5 * p, False)]
        data_a.append((edge - 0.5 * p, writes_pattern))
        data_b.append((edge - 0.5 * p, not writes_pattern))
        new, old = (pattern, inverse) if writes_pattern else (inverse, pattern)
        reads.append((edge + 0.8 * p, old, new))
    events = {"pd_in": pd, "commit_in": commit, "data_a_in": data_a, "data_b_in": data_b}
    return events, reads, edge + 0.9 * p


def step_run(vdd, folder):
    """One commit a step, with pd rising at each offset from the commit edge and falling half a
    period after it. A step with pd up before its edge blocks the next edge, so the next step waits
    two periods after it and one otherwise. Returns the torn bits."""
    events, reads, stop = step_schedule()
    text = deck(vdd, events, stop, "NOWTEL retention, pd across the commit edge", ramp=True,
                max_step=RAMP_MAX_STEP)
    spicerun.run(text, folder, "steps")
    columns = read_wrdata(Path(folder) / "table.txt")
    torn = 0
    for time, old, new in reads:
        torn += torn_bits(read_table(columns, time, vdd), old, new)
    return torn


def main():
    here = spicerun.corner()
    vdd = here["vdd"]
    folder = Path(here["dir"])
    # Three runs at a time, the longest first, so that the five end close together.
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        steps = pool.submit(step_run, vdd, folder / "steps")
        starts = {state: pool.submit(start_run, vdd, state, folder / ("start_" + state))
                  for state in START_STATES}
        cycle = pool.submit(cycle_run, vdd, folder / "cycle")
        torn = steps.result()
        start_errors = {state: run.result() for state, run in starts.items()}
        valid_errors, cycle_errors, vddl = cycle.result()

    print("ramp_valid_errors = %d" % valid_errors)
    print("cycle_bit_errors = %d" % cycle_errors)
    print("vddl_power_down_mv = %.3f" % (vddl * 1e3))
    print("torn_bits = %d" % torn)
    for state in START_STATES:
        print("start_%s_bit_errors = %d" % (state, start_errors[state]))
    print("fallback_runs = %d" % len(spicerun.FALLBACK_RUNS))
    print(spicerun.cpu_figures())
    print("bit_errors = %d" % (valid_errors + cycle_errors + torn + sum(start_errors.values())))


if __name__ == "__main__":
    try:
        main()
    except spicerun.SimulationError as error:
        print("retention: %s" % error)
        sys.exit(1)
