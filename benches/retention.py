"""Retention bench: the committed weight table written through its vdd strobe, held through whole
power-downs and read back, supply ramps on the power-on reset, pd stepped across the commit edge,
and pd releases from chosen states of the working table side."""

import bisect
import random
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ammeter  # noqa: E402
import macro  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError  # noqa: E402

PERIOD = 1e-6 / 12
PATTERN_SEED = 7
START_STATES = ["random", "zero", "one"]
# pd offsets from the commit edge: every 50 ps within 250 ps of it, every 250 ps out to 1 ns
PD_OFFSETS = [k * 50e-12 for k in range(-5, 6)] + [k * 250e-12 for k in (-4, -3, -2, 2, 3, 4)]
RAMPS = [("20ns", 20e-9, True), ("10us", 10e-6, True), ("1ms", 1e-3, False)]
STEP_LIMIT = 1e-9                    # largest step while the clock runs
SLOW_STEP_LIMIT = 0.1e-6             # largest step of the 1 ms ramp, whose clock is held low
RELEASE = 5e-9                       # first pd release of the runs that start in power-down
WORD = "11p"                         # the word of the short runs, the widest
LOGIC = 0.5                          # V, below it no gate holds a level
VDDL_GOOD = 0.9                      # the detector's trip, as a fraction of vdd
VDDL_DOWN = 0.1                      # V, vddl in a whole power-down
POR_LATEST = 0.95                    # V, highest threshold that the power-on reset may have
POR_LONGEST = 0.5e-6                 # longest reset after the threshold
RUNS_AT_ONCE = 3
LEFT_OUT = ("note: every run leaves out the switch drivers, the MDAC, the bias and the comparators; only the"
            " cycle run holds the sequencer, the phase generator and the whole array, and the others hold one"
            " word or none, with the gate load of the other write switches")


# TABLE LAYOUT
def words():
    """(name, width) of every word, W_11[+1] first; the lower positions keep three bits."""
    found = []
    for position in range(11, -1, -1):
        for sign in "pm":
            found.append(("%d%s" % (position, sign), max(3, position + 1)))
    return found


def bits(kept=None):
    return ["%s_%d" % (name, k) for name, width in words() if kept is None or name in kept
            for k in range(width)]


def mask():
    """The test pattern: True where a bit takes data line A, False where it takes B."""
    chooser = random.Random(PATTERN_SEED)
    return {bit: chooser.random() < 0.5 for bit in bits()}


def inverse_of(table):
    return {bit: not level for bit, level in table.items()}


def part(table, kept):
    return {bit: table[bit] for bit in bits(kept)}


# MEASUREMENT
def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise SimulationError("%s has no vector names" % path)
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        values = line.split()
        if len(values) != len(names):
            raise SimulationError("%s line %d has %d values for %d names"
                                  % (path, number, len(values), len(names)))
        for name, value in zip(names, values):
            columns[name].append(float(value))
    if not columns[names[0]]:
        raise SimulationError("%s holds no data" % path)
    return columns


def sample(columns, name, time):
    """The value of column NAME at the last point not after TIME."""
    times = next(iter(columns.values()))
    if name not in columns:
        raise SimulationError("no column %s" % name)
    if time < times[0] or time > times[-1]:
        raise SimulationError("%g s is outside the run" % time)
    return columns[name][bisect.bisect_right(times, time + 1e-15) - 1]


def read_table(columns, time, vdd, kept=None):
    """Every bit of the table at TIME, as logic levels."""
    return {bit: sample(columns, "v(q%s)" % bit, time) > vdd / 2 for bit in bits(kept)}


def bit_errors(table, expected):
    """Bits that differ from EXPECTED."""
    return sum(1 for bit, level in expected.items() if table[bit] != level)


def torn_bits(table, old, new):
    """Bits of the words that read back neither wholly OLD nor wholly NEW, counted against the
    nearer of the two. Words missing from TABLE are not read."""
    count = 0
    for name, width in words():
        names = ["%s_%d" % (name, k) for k in range(width)]
        if names[0] not in table:
            continue
        from_old = sum(1 for bit in names if table[bit] != old[bit])
        from_new = sum(1 for bit in names if table[bit] != new[bit])
        count += min(from_old, from_new)
    return count


def lowest(columns, name, start, stop):
    """The lowest value of column NAME from START to STOP."""
    times = columns["time"] if "time" in columns else next(iter(columns.values()))
    if name not in columns:
        raise SimulationError("no column %s" % name)
    values = [v for t, v in zip(times, columns[name]) if start <= t <= stop]
    if not values:
        raise SimulationError("no point of %s between %g and %g s" % (name, start, stop))
    return min(values)


def por_release(columns):
    """Time of the first point after the last one at which por is asserted while vdd holds a logic
    level; an error if por was never asserted or is still asserted at the end."""
    times = next(iter(columns.values()))
    for column in ("v(por)", "v(vdd)"):
        if column not in columns:
            raise SimulationError("no column %s" % column)
    last = None
    for k, (level, supply) in enumerate(zip(columns["v(por)"], columns["v(vdd)"])):
        if supply >= LOGIC and level > supply / 2:
            last = k
    if last is None:
        raise SimulationError("por was never asserted")
    if last + 1 == len(times):
        raise SimulationError("por is still asserted at the end of the run")
    return times[last + 1]


def ramp_errors(columns, release):
    """Errors of a supply-ramp run, and the time at which iso fell (None if it stayed asserted).
    Once vdd holds a logic level, iso must stay asserted until vddl is good after the release, and
    the valid bit must stay clear to the end."""
    times = next(iter(columns.values()))
    for column in ("v(vdd)", "v(vddl)", "v(iso)", "v(valid)"):
        if column not in columns:
            raise SimulationError("no column %s" % column)
    good = None
    for time, supply, rail in zip(times, columns["v(vdd)"], columns["v(vddl)"]):
        if time >= release and supply >= LOGIC and rail >= VDDL_GOOD * supply:
            good = time
            break
    early_iso = early_valid = False
    fell = None
    for time, supply, iso, valid in zip(times, columns["v(vdd)"], columns["v(iso)"], columns["v(valid)"]):
        if supply < LOGIC:
            continue
        if iso < supply / 2:
            fell = time if fell is None else fell
            if good is None or time < good:
                early_iso = True
        if valid > supply / 2:
            early_valid = True
    return int(early_iso) + int(early_valid), fell


def check_start(columns, table, valid, vdd, kept=None):
    """The run must begin with TABLE and VALID as its initial conditions set them."""
    start = next(iter(columns.values()))[0]
    if bit_errors(read_table(columns, start, vdd, kept), table) or \
            (sample(columns, "v(valid)", start) > vdd / 2) != valid:
        raise SimulationError("the run does not start from its initial conditions")


def edge_after(time, first_edge, offset=0.0):
    """The first time of the form FIRST_EDGE + k PERIOD + OFFSET not before TIME."""
    k = max(0, -int(-(time - first_edge - offset) // PERIOD))
    return first_edge + k * PERIOD + offset


# NETLIST
def array_copy(netlist_texts, kept):
    """A bench copy of nowtel_retention that holds only the words in KEPT. The write switches of
    the words left out stay as one device of their count, so the strobe sees its whole load."""
    subckts = ammeter.read_subckts(netlist_texts)
    array = ammeter.definition_of(subckts, "nowtel_retention")
    cell = ammeter.definition_of(subckts, "nowtel_retention_bit")
    switch = [tokens for tokens in cell.lines if tokens[0].lower() == "xms"]
    if len(switch) != 1 or switch[0][2].lower() != cell.ports[2].lower():
        raise SimulationError("nowtel_retention_bit has no single write switch on its strobe port")
    lines, left_out, strobe = [], 0, None
    bit_name = re.compile(r"^xb(\d+[pm])_\d+$")
    for tokens in array.lines:
        named = bit_name.match(tokens[0].lower())
        if named and tokens[ammeter.nodes_of(tokens)[-1] + 1].lower() == "nowtel_retention_bit":
            wl = tokens[ammeter.nodes_of(tokens)[2]]
            if strobe not in (None, wl):
                raise SimulationError("the array's bits sit on two strobes")
            strobe = wl
            if named.group(1) not in kept:
                left_out += 1
                continue
        lines.append(" ".join(tokens))
    if strobe is None:
        raise SimulationError("nowtel_retention holds no bits")
    kept_bits = bits(kept)
    ports = ["vddl", "vdd", "vss", "clk", "commit", "wen", "por"]
    ports += ["d" + bit for bit in kept_bits] + ["q" + bit for bit in kept_bits] + ["valid"]
    missing = [port for port in ports if port.lower() not in [p.lower() for p in array.ports]]
    if missing:
        raise SimulationError("nowtel_retention has no ports %s" % " ".join(missing))
    device = switch[0]
    if left_out:
        lines.append("%s_rest vss %s vss vss %s m=%d" % (device[0], strobe, " ".join(device[5:]), left_out))
    return "\n".join([".subckt retention_part " + " ".join(ports)] + lines + [".ends retention_part"])


# DECK
def pwl(events, vdd, start=False, rise=100e-12):
    """A PWL of logic levels from (time, level) events, from level START at time 0."""
    points = [(0.0, vdd if start else 0.0)]
    level = start
    for time, new in sorted(events):
        if new == level:
            continue
        points.append((time, vdd if level else 0.0))
        points.append((time + rise, vdd if new else 0.0))
        level = new
    return "pwl(" + " ".join("%.6g %.6g" % point for point in points) + ")"


def supply_ramp(vdd, rise=20e-9, corners=40):
    """A straight supply ramp from 0 to VDD with a corner every RISE / CORNERS. Each corner is a
    breakpoint, which holds the time step short through the ramp while the run's largest step
    stays long after it."""
    points = " ".join("%.6g %.6g" % (rise * k / corners, vdd * k / corners) for k in range(corners + 1))
    return "pwl(%s)" % points


def initial_conditions(vdd, table, valid):
    """.ic lines of a run that starts in power-down: pd seen high at two edges, iso asserted, vddl
    empty, TABLE and VALID held. net5 is the Q node of the kit's flip-flops. An operating point with
    iso released failed gmin and source stepping, with the header's comparator free to decide."""
    # por released: without it the reset's operating point failed every stepping at slow_cold.
    items = ["v(vddl)=0", "v(por)=0", "v(xheader.porb)=%g" % vdd]
    for name in ("xpdr", "xpdr2", "xg1", "xg2"):
        items.append("v(xheader.%s.net5)=0" % name)
    items.append("v(xretention.xstart.net5)=0")
    for bit, high in table.items():
        items.append("v(q%s)=%g" % (bit, vdd * high))
    items.append("v(valid)=%g" % (vdd * valid))
    lines, line = [], ".ic"
    for item in items:
        if len(line) + len(item) > 100:
            lines.append(line)
            line = "+"
        line += " " + item
    return lines + [line]


def deck(vdd, title, events, stop, kept=None, start=(False, False, False, False), ramp=None,
         first_edge=PERIOD, clock=True, short=(), ic=(), sequencer=False, max_step=STEP_LIMIT,
         gear=False, saves=()):
    """The header with its power-on reset, the array (all of it, or the words in KEPT) and the hub's
    buffers, with the sequencer and the phase generator behind the header if asked. EVENTS maps
    pd_in, commit_in, data_a_in and data_b_in to (time, level) lists and START gives their levels at
    time 0. RAMP is the supply's rise time, or None for a run from an operating point. SHORT are the
    pd releases, and other times after which the time step is held short while vddl moves."""
    here = spicerun.corner()
    table_mask = mask()
    names = ["pd_in", "commit_in", "data_a_in", "data_b_in"]
    level = {name: pwl(events.get(name, []), vdd, start[k]) for k, name in enumerate(names)}
    supply = supply_ramp(vdd, ramp) if ramp else "%g" % vdd
    if clock:
        clk = "pulse(0 %g %g 100p 100p %g %g)" % (vdd, first_edge - 50e-12, PERIOD / 2 - 100e-12, PERIOD)
    else:
        clk = "0"
    lines = ["* " + title, spicerun.header(), ".include %s" % spicerun.STDCELLS]
    if sequencer:
        lines.append(".include %s" % (spicerun.ROOT / "spice/nowtel_sequencer.sp"))
    if kept is not None:
        lines.append(array_copy([Path(here["netlist"]).read_text()], kept))
    lines += [
        ".param vdd=%g" % vdd,
        "",
        "* SUPPLIES",
        "vdd vdd 0 %s" % supply,
        "vddh vddh 0 %s" % supply,
        "",
        "* HUB",
        "vclk clk_in 0 %s" % clk,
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
    ]
    if short:
        times = sorted(short)
        grid = macro.Stimulus(conversions=[], pd_release=times[0], pd_again=[(t, t) for t in times[1:]])
        lines += ["vgrid grid 0 %s" % macro.release_grid(grid), "rgrid grid 0 1meg"]
    lines += ["", "* DEVICES UNDER TEST", "xheader pd clk vddl iso isob lrst wen por vdd 0 nowtel_header"]
    held = bits(kept)
    data = " ".join("data_a" if table_mask[bit] else "data_b" for bit in held)
    outputs = " ".join("q%s" % bit for bit in held)
    array = "nowtel_retention" if kept is None else "retention_part"
    lines.append("xretention vddl vdd 0 clk commit wen por %s %s valid %s" % (data, outputs, array))
    lines += ["xwq%s q%s 0 cparasitic c=2f" % (bit, bit) for bit in held]
    if sequencer:
        lines += [
            "xphase clk lrst ph1 ph1e ph2 ph2e latch gclk vddl 0 nowtel_phasegen",
            "xseq gclk lrst 0 0 0 0 0 0 0 0 0 0",
            "+ trka1 trkb1 ampa1 ampb1 rsta1 rstb1 idle1 frc1 trka2 trkb2 ampa2 ampb2 rsta2 rstb2 idle2 frc2",
            "+ calo vfp fh fl busy valid_conversion vddl 0 nowtel_sequencer",
        ]
    lines += list(ic)
    if gear:
        lines.append(".option method=gear")
    saved = ["v(vdd)", "v(vddl)", "v(iso)", "v(por)", "v(valid)"] + ["v(q%s)" % bit for bit in held] + list(saves)
    lines += [
        "",
        ".control",
        "save " + " ".join(saved),
        "tran %g %g 0 %g" % (max_step / 10, stop, max_step),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata table.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS
def cycle_schedule():
    """Events, reads, power-downs and stop of the cycle run, and its first clock edge. The run starts
    in power-down with the inverse held and wakes; the pattern and then the inverse are written, each
    held through a whole power-down and read after the release. Reads are (time, expected table)."""
    p = PERIOD
    pattern = mask()
    inverse = inverse_of(pattern)
    releases = [RELEASE, RELEASE + 7 * p, RELEASE + 14 * p]
    first = RELEASE + 0.25 * p
    edge = [first + k * p for k in range(17)]
    # pd falls a quarter period before a rising edge, and iso two edges after that one. The request
    # and every data line stay high while vddl empties and returns, and fall half a period before
    # iso does.
    events = {
        "pd_in": [(releases[0], False), (edge[3] + 0.5 * p, True), (releases[1], False),
                  (edge[10] + 0.5 * p, True), (releases[2], False)],
        "commit_in": [(edge[2] + 0.5 * p, True), (edge[3] + 0.5 * p, False), (edge[4] + 0.5 * p, True),
                      (edge[9] - 0.5 * p, False), (edge[9] + 0.5 * p, True), (edge[10] + 0.5 * p, False),
                      (edge[11] + 0.5 * p, True), (edge[16] - 0.5 * p, False)],
        "data_a_in": [(edge[2] + 0.5 * p, True), (edge[9] - 0.5 * p, False), (edge[11] + 0.5 * p, True),
                      (edge[16] - 0.5 * p, False)],
        "data_b_in": [(edge[4] + 0.5 * p, True), (edge[9] - 0.5 * p, False), (edge[9] + 0.5 * p, True),
                      (edge[16] - 0.5 * p, False)],
    }
    reads = [(edge[3] + 0.4 * p, pattern), (edge[9] + 0.3 * p, pattern),
             (edge[10] + 0.4 * p, inverse), (edge[16] + 0.3 * p, inverse)]
    downs = [(edge[5], releases[1]), (edge[12], releases[2])]
    return events, reads, downs, releases, edge[16] + 0.35 * p, first


def cycle_run(vdd, folder):
    """Returns the bit errors and the lowest vddl of each power-down."""
    events, reads, downs, releases, stop, first = cycle_schedule()
    inverse = inverse_of(mask())
    # The trapezoidal rule stopped 1 ns after the second edge that closes the header, at typical,
    # and gear failed the transient operating point. The step is held short after the closing
    # edges as after the releases.
    text = deck(vdd, "NOWTEL retention, whole array with the sequencer: writes and power-downs", events,
                stop, start=(True, False, False, False), first_edge=first,
                short=releases + [closed for closed, _ in downs], ic=initial_conditions(vdd, inverse, False),
                sequencer=True)
    spicerun.run(text, folder, "cycle")
    columns = read_wrdata(Path(folder) / "table.txt")
    check_start(columns, inverse, False, vdd)
    errors = 0
    for time, expected in reads:
        errors += bit_errors(read_table(columns, time, vdd), expected)
        errors += int(sample(columns, "v(iso)", time) > vdd / 2)
    errors += int(not sample(columns, "v(valid)", reads[-1][0]) > vdd / 2)
    floors = []
    for closed, release in downs:
        floor = lowest(columns, "v(vddl)", closed, release)
        if floor > VDDL_DOWN:
            raise SimulationError("vddl only fell to %.3f V before the release at %.1f ns"
                                  % (floor, release * 1e9))
        floors.append(floor)
    return errors, floors


def ramp_schedule(vdd, rise, clock):
    """Release and stop of a supply-ramp run: pd is held high until the power-on reset, at its
    highest threshold and its longest duration, must have ended."""
    latest = rise * POR_LATEST / vdd + POR_LONGEST
    if clock:
        release = edge_after(latest, PERIOD, -0.25 * PERIOD)
        return release, release + 2.75 * PERIOD
    return latest, latest + PERIOD


def ramp_run(vdd, name, rise, clock, folder):
    """Returns the errors of the ramp, when por fell and vddl when iso fell (None if it did not)."""
    release, stop = ramp_schedule(vdd, rise, clock)
    events = {"pd_in": [(release, False)]}
    for line in ("commit_in", "data_a_in", "data_b_in"):
        events[line] = [(release + 1.75 * PERIOD, False)] if clock else []
    title = "NOWTEL retention, %s supply ramp, clock %s" % (name, "running" if clock else "held low")
    text = deck(vdd, title, events, stop, kept=[], start=(True, True, True, True), ramp=rise, clock=clock,
                short=[release], max_step=STEP_LIMIT if clock else SLOW_STEP_LIMIT, gear=not clock)
    spicerun.run(text, folder, "ramp_" + name)
    columns = read_wrdata(Path(folder) / "table.txt")
    por_fell = por_release(columns)
    if por_fell > release:
        raise SimulationError("por still asserted at the release of the %s ramp" % name)
    errors, iso_fell = ramp_errors(columns, release)
    if clock and iso_fell is None:
        raise SimulationError("iso never fell after the %s ramp" % name)
    rail = None if iso_fell is None else sample(columns, "v(vddl)", iso_fell) / sample(columns, "v(vdd)", iso_fell)
    return errors, por_fell, rail


def start_run(vdd, state, folder):
    """Power-down with the word and the valid bit held, then the release with the working table
    side's request and data coming up in STATE and held there until half a period before iso falls.
    Returns its bit errors and vddl, as a fraction of vdd, at the read."""
    p = PERIOD
    release = RELEASE
    first = release + 0.25 * p
    high = {"zero": (False, False, False), "one": (True, True, True), "random": (True, True, False)}[state]
    ends = first + 1.5 * p
    # The lines take their state with the release, while vddl is still empty, so that every start
    # has the operating point of the all-0 one. With the request high from time 0 that point failed
    # and its transient replacement ramped the supply, and the power-on reset cleared the valid bit.
    events = {"pd_in": [(release, False)]}
    for line, level in zip(("commit_in", "data_a_in", "data_b_in"), high):
        events[line] = [(release, level), (ends, False)]
    read = first + 2.3 * p
    pattern = part(mask(), [WORD])
    text = deck(vdd, "NOWTEL retention, release from a %s start" % state, events, read + 2e-9, kept=[WORD],
                start=(True, False, False, False), first_edge=first, short=[release],
                ic=initial_conditions(vdd, pattern, True))
    spicerun.run(text, folder, "start_" + state)
    columns = read_wrdata(Path(folder) / "table.txt")
    check_start(columns, pattern, True, vdd, [WORD])
    if sample(columns, "v(iso)", read) > vdd / 2:
        raise SimulationError("iso still asserted at the read of the %s start" % state)
    errors = bit_errors(read_table(columns, read, vdd, [WORD]), pattern)
    return errors + int(not sample(columns, "v(valid)", read) > vdd / 2)


def step_schedule():
    """Events, reads and stop of the run that steps pd across the commit edge, and its first clock
    edge. Each read is (time, old table, new table)."""
    p = PERIOD
    pattern = part(mask(), [WORD])
    inverse = inverse_of(pattern)
    # The run wakes from power-down with the inverse held, and iso falls at the third edge. From
    # then on the request stays high. A step with pd up before its edge blocks the commit at the
    # next edge, and one with pd up after it lets that edge commit the same data again.
    first = RELEASE + 0.25 * p
    edge = first + 3 * p
    pd, data_a, data_b, reads = [(RELEASE, False)], [], [], []
    commit = [(edge - 0.5 * p, True)]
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
    return events, reads, edge + 0.9 * p, first


def step_run(vdd, folder):
    """Returns the torn bits of every step, and one for each read with the valid bit clear."""
    events, reads, stop, first = step_schedule()
    inverse = inverse_of(part(mask(), [WORD]))
    text = deck(vdd, "NOWTEL retention, pd across the commit edge", events, stop, kept=[WORD],
                start=(True, False, False, False), first_edge=first, short=[RELEASE],
                ic=initial_conditions(vdd, inverse, True))
    spicerun.run(text, folder, "steps")
    columns = read_wrdata(Path(folder) / "table.txt")
    check_start(columns, inverse, True, vdd, [WORD])
    torn = 0
    for time, old, new in reads:
        torn += torn_bits(read_table(columns, time, vdd, [WORD]), old, new)
        torn += int(not sample(columns, "v(valid)", time) > vdd / 2)
    return torn


def main():
    here = spicerun.corner()
    vdd = here["vdd"]
    folder = Path(here["dir"])
    print(LEFT_OUT)
    # The longest runs first, so that they end close together.
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        cycle = pool.submit(cycle_run, vdd, folder / "cycle")
        ramps = {name: pool.submit(ramp_run, vdd, name, rise, clock, folder / ("ramp_" + name))
                 for name, rise, clock in RAMPS if name == "10us"}
        steps = pool.submit(step_run, vdd, folder / "steps")
        ramps.update({name: pool.submit(ramp_run, vdd, name, rise, clock, folder / ("ramp_" + name))
                      for name, rise, clock in RAMPS if name != "10us"})
        starts = {state: pool.submit(start_run, vdd, state, folder / ("start_" + state))
                  for state in START_STATES}
        cycle_errors, floors = cycle.result()
        ramp_results = {name: run.result() for name, run in ramps.items()}
        torn = steps.result()
        start_errors = {state: run.result() for state, run in starts.items()}

    print("cycle_bit_errors = %d" % cycle_errors)
    print("vddl_power_down_mv = %.3f" % (max(floors) * 1e3))
    for name, _, _ in RAMPS:
        errors, por_fell, rail = ramp_results[name]
        print("ramp_%s_errors = %d" % (name, errors))
        print("ramp_%s_por_fall_ns = %.1f" % (name, por_fell * 1e9))
        if rail is not None:
            print("ramp_%s_vddl_at_iso_fall = %.3f" % (name, rail))
    print("torn_bits = %d" % torn)
    for state in START_STATES:
        print("start_%s_bit_errors = %d" % (state, start_errors[state]))
    print("fallback_runs = %d" % len(spicerun.FALLBACK_RUNS))
    print(spicerun.cpu_figures())
    total = cycle_errors + torn + sum(r[0] for r in ramp_results.values()) + sum(start_errors.values())
    print("bit_errors = %d" % total)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ammeter.NetlistError) as error:
        print("retention: %s" % error)
        sys.exit(1)
