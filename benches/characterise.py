"""Block characterisation: the MDAC with its drivers, real phases and both comparators as load, no sequencer."""

import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import make_settling  # noqa: E402
import spicerun  # noqa: E402
from model import characterise as fit  # noqa: E402
from spicerun import SimulationError  # noqa: E402

PERIOD = 1e-9 * 1000 / 12             # 12 MHz, as in the macro
SLOT = PERIOD / 2
START = 6                             # clock periods after the supply ramp, awake, before the first slot
RAMP = 20e-9
LEAD = 5e-9                           # enables change this long into the slot before theirs
TRACK_SLOTS = 2
AMPLIFICATIONS = 6                    # A, B, A, B, A, B after each input sample
EPISODES = 8
SEED = 20
TRIALS = 300
LIMIT = 0.42                          # planned held values stay within this, V differential
STEP = 1e-9                           # largest time step; the edges set their own
BEFORE_STROBE = 20e-12
BEFORE_PHASE = 50e-12
ENABLES = make_settling.ENABLES
UNITS = {"csa": 0.25, "csb": 0.25, "cf": 0.5}   # share of each capacitor in its pair's 1 pF
VREF = 0.5


# PLAN

def allowed(v, d):
    return abs(2 * v - d * VREF) <= LIMIT


def bins(d):
    """Seven level bins over the held range in which decision d can be taken."""
    low, high = {-1: (-0.46, 0.0), 0: (-0.23, 0.23), 1: (0.0, 0.46)}[d]
    return np.linspace(low, high, 8)


def plan(episodes=EPISODES, seed=SEED):
    """Inputs and forced decisions that cover every pair, decision and decision before, at many levels.

    Each episode is the best of many random walks on the ideal stage, scored by how rarely its
    (pair, decision before, decision) and (pair, decision, level bin) have been seen so far. Short
    episodes keep the real path close to the plan.
    """
    rng = random.Random(seed)
    combos, levels = {}, {}
    chosen = []
    for _ in range(episodes):
        best = None
        for _ in range(TRIALS):
            vin = rng.uniform(-0.45, 0.45)
            v, previous, steps, score = vin, None, [], 0.0
            seen_combos, seen_levels = dict(combos), dict(levels)
            for step in range(AMPLIFICATIONS):
                pair = "a" if step % 2 == 0 else "b"
                options = [d for d in (-1, 0, 1) if allowed(v, d)]
                if not options:
                    break
                d = rng.choice(options)
                combo = (pair, previous, d)
                level = (pair, d, int(np.clip(np.digitize(v, bins(d)) - 1, 0, 6)))
                score += 3.0 / (1 + seen_combos.get(combo, 0)) + 1.0 / (1 + seen_levels.get(level, 0))
                seen_combos[combo] = seen_combos.get(combo, 0) + 1
                seen_levels[level] = seen_levels.get(level, 0) + 1
                steps.append(d)
                previous = d
                v = 2 * v - d * VREF
            if len(steps) == AMPLIFICATIONS and (best is None or score > best[0]):
                best = (score, vin, steps, seen_combos, seen_levels)
        _, vin, steps, combos, levels = best
        chosen.append((round(vin, 4), steps))
    return chosen


# DECK

def slot_start(index):
    return (START + index / 2) * PERIOD


def logic_source(changes, level=0):
    points = ["0 %s" % ("{vdd}" if level else "0")]
    for time, new in sorted(changes):
        if new != level:
            points.append("%.6g %s" % (time, "{vdd}" if level else "0"))
            points.append("%.6g %s" % (time + 100e-12, "{vdd}" if new else "0"))
            level = new
    return "pwl(" + " ".join(points) + ")"


def schedule(episodes):
    """Slot by slot: enables, forced decision, input; and the amplification slots of each episode."""
    slots, marks = [], []
    for vin, steps in episodes:
        for _ in range(TRACK_SLOTS):
            slots.append(dict(on={"trka", "rstb", "idle"}, d=None, vin=vin))
        first = len(slots)
        for step, d in enumerate(steps):
            pair = "a" if step % 2 == 0 else "b"
            slots.append(dict(on={"amp" + pair} | ({"frc"} if pair == "a" else set()), d=d, vin=vin))
        marks.append((vin, first, steps))
    slots.append(dict(on={"rsta", "rstb", "idle"}, d=None, vin=0.0))
    return slots, marks


def held_vector(pair, prefix="xmdac.xcap."):
    """Charge held on pair PAIR's top plates, as the differential voltage it stands for."""
    terms = []
    for side, sign in (("p", "+"), ("n", "-")):
        for cap, share in UNITS.items():
            terms.append("%s %g*(v(%s%s_%s%s)-v(%stop_%s%s))"
                         % (sign, share, prefix, cap, pair, side, prefix, pair, side))
    return "let held_%s = %s" % (pair, " ".join(terms).lstrip("+ "))


def held_nodes(prefix="xmdac.xcap."):
    nodes = []
    for pair in "ab":
        for side in "pn":
            nodes.append("v(%stop_%s%s)" % (prefix, pair, side))
            nodes += ["v(%s%s_%s%s)" % (prefix, cap, pair, side) for cap in UNITS]
    return nodes


def deck(episodes, options=""):
    slots, _ = schedule(episodes)
    lines = ["* NOWTEL block characterisation", spicerun.header(".option klu " + options)]
    lines.append(".include %s" % spicerun.STDCELLS)
    lines.append(".include %s" % (spicerun.ROOT / "spice/nowtel_mdac.sp"))
    lines.append(".param vdd=%g" % spicerun.corner()["vdd"])

    # SUPPLIES AND SOURCES
    # The run starts from rest and ramps the supplies with pd low. Its operating point failed at
    # slow_cold, since the plates have no DC path of their own; the block is awake and settled
    # half a microsecond after the ramp, before the first slot.
    lines += ["vdd vdd 0 pwl(0 0 %g {vdd})" % RAMP, "vddh vddh 0 pwl(0 0 %g {vdd})" % RAMP, "vpd pd 0 0",
              ".include %s" % (spicerun.ROOT / "benches/hub.sp"),
              "xsources inp inn refp refn vcm vinp vinn 0 nowtel_sources ramp=%g" % RAMP]
    for sign, node in ((1, "vinp"), (-1, "vinn")):
        level = 0.55 + sign * slots[0]["vin"] / 2
        points = [(0.0, level)]
        for index, slot in enumerate(slots):
            new = 0.55 + sign * slot["vin"] / 2
            if abs(new - level) > 1e-9:
                change = slot_start(index) - SLOT + 2e-9
                points += [(change, level), (change + 1e-9, new)]
                level = new
        lines.append("v%s %s 0 pwl(%s)" % (node, node, " ".join("%.6g %.6f" % p for p in points)))

    # CLOCK AND ENABLES through kit buffers
    lines.append("vclk clk_in 0 pulse(0 {vdd} %.6g 100p 100p %.6g %.6g)" % (PERIOD - 50e-12, SLOT - 100e-12, PERIOD))
    lines.append("xclk clk clk_in vddh 0 sg13g2_buf_2")
    levels = {name: [] for name in ENABLES + ["hi", "lo"]}
    start_high = {"rsta1", "rstb1", "idle1", "rsta2", "rstb2", "idle2"}
    for index, slot in enumerate(slots):
        phase = "1" if index % 2 == 0 else "2"
        when = slot_start(index - 1) + LEAD
        for kind in ("trka", "trkb", "ampa", "ampb", "rsta", "rstb", "idle", "frc"):
            levels[kind + phase].append((when, 1 if kind in slot["on"] else 0))
        if slot["d"] is not None:
            high, low = ("fh", "fl") if "frc" in slot["on"] else ("hi", "lo")
            levels[high].append((when, 1 if slot["d"] == 1 else 0))
            levels[low].append((when, 1 if slot["d"] >= 0 else 0))
    for name, changes in levels.items():
        lines.append("v%s %s_in 0 %s" % (name, name, logic_source(changes, name in start_high)))
        lines.append("xb%s %s %s_in vddh 0 sg13g2_buf_1" % (name, name, name))

    # BLOCKS
    lines += make_settling.STAGE + [
        "xwclk cmpclk 0 cparasitic c=15f",
    ]

    # RUN
    nodes = ["v(outp)", "v(outn)", "v(cmpclk)", "v(ph1)", "v(ph2)", "v(a_top)", "v(b_top)", "v(outh)",
             "v(outl)"] + held_nodes()
    lines += [".control", "save " + " ".join(nodes), "tran %g %.6g uic" % (STEP, slot_start(len(slots))),
              "let residue = v(outp) - v(outn)", held_vector("a"), held_vector("b"),
              "wrdata characterise.txt residue v(cmpclk) v(ph1) v(ph2) v(a_top) v(b_top) held_a held_b"
              " v(outh) v(outl)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING THE RUN

WAVES = ["residue", "cmpclk", "ph1", "ph2", "a_top", "b_top", "held_a", "held_b"]
DECISION_WAVES = ["outh", "outl"]


def read_waves(path, names=WAVES):
    """Columns of a wrdata file, each vector with its own time column, as arrays by name."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SimulationError("cannot read %s: %s" % (path, error))
    if table.ndim != 2 or table.shape[1] != 2 * len(names) or len(table) < 100:
        raise SimulationError("%s has no characterisation waveforms" % path)
    waves = {"time": table[:, 0]}
    for k, name in enumerate(names):
        waves[name] = table[:, 2 * k + 1]
    return waves


def crossings(time, values, level, rising):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for k in index:
        if bool(above[k + 1]) != rising:
            continue
        t0, t1, v0, v1 = time[k], time[k + 1], values[k], values[k + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(found)


def first_after(times, after):
    later = times[times > after]
    if not len(later):
        raise SimulationError("no edge after %.4g s" % after)
    return later[0]


def sample(waves, name, time):
    return float(np.interp(time, waves["time"], waves[name]))


class Edges:
    """Strobe, phase and top-plate edges of one run, found once."""

    def __init__(self, waves, vdd):
        time = waves["time"]
        self.waves = waves
        self.strobes = crossings(time, waves["cmpclk"], vdd / 2, True)
        self.rises = np.sort(np.concatenate([crossings(time, waves[p], vdd / 2, True) for p in ("ph1", "ph2")]))
        self.open = {p: crossings(time, waves[p + "_top"], 0.1 * vdd, False) for p in "ab"}
        self.half = {p: crossings(time, waves[p + "_top"], vdd / 2, False) for p in "ab"}
        self.decided = None
        if "outh" in waves:
            self.decided = np.sort(np.concatenate([crossings(time, waves[name], vdd / 2, rising)
                                                   for name in DECISION_WAVES for rising in (True, False)]))

    def decision_after_phase(self, slot_end):
        """Last comparator output edge after the strobe that ends a slot, less the next phase rise."""
        strobe = first_after(self.strobes, slot_end - 2e-9)
        rise = first_after(self.rises, strobe)
        edges = self.decided[(self.decided > strobe) & (self.decided < strobe + 5e-9)]
        return edges[-1] - rise if len(edges) else None

    def at_slot_end(self, slot_end, sampler):
        """What SAMPLER holds at the end of a slot, the OTA output just before the strobe, and margins.

        The held value is the OTA output when the sampler's top-plate control has fallen to 10% of
        the supply, which fixes the charge on its top plates. The margins are the strobe's delay after
        the control falls through 10% and 50% of the supply.
        """
        strobe = first_after(self.strobes, slot_end - 2e-9)
        opened = first_after(self.open[sampler], slot_end - 2e-9)
        held = sample(self.waves, "residue", opened)
        before_strobe = sample(self.waves, "residue", strobe - BEFORE_STROBE)
        margins = (strobe - opened, strobe - first_after(self.half[sampler], slot_end - 2e-9))
        return held, before_strobe, margins


def measure(waves, episodes, vdd):
    """Every amplification as (pair, d before, d, held, next held, held before), the input samples and margins.

    The held value is the OTA output when the next pair's top plates open.
    """
    _, marks = schedule(episodes)
    edges = Edges(waves, vdd)
    steps, inputs, margins, drifts = [], [], [], []
    for vin, first, decisions in marks:
        rise = first_after(edges.rises, slot_start(first) - 2e-9)
        inputs.append((vin, sample(waves, "held_a", rise - BEFORE_PHASE)))
        outputs = []
        for step, d in enumerate(decisions):
            sampler = "b" if step % 2 == 0 else "a"
            output, before_strobe, margin = edges.at_slot_end(slot_start(first + step + 1), sampler)
            outputs.append(output)
            drifts.append(before_strobe - output)
            late = edges.decision_after_phase(slot_start(first + step + 1)) if edges.decided is not None else None
            margins.append(margin + ((late,) if late is not None else ()))
        steps.append(("a", None, decisions[0], inputs[-1][1], outputs[0], 0.0))
        held = [inputs[-1][1]] + outputs
        for step in range(1, len(decisions)):
            pair = "a" if step % 2 == 0 else "b"
            steps.append((pair, decisions[step - 1], decisions[step], held[step], held[step + 1], held[step - 1]))
    return steps, inputs, margins, drifts


def implied_errors(stage, steps):
    """Held value that each next residue implies through STAGE, less the OTA output before the strobe.

    Rows are (decision that made the held value, decision that amplifies it, error).
    """
    return [(previous, d, stage.transfer(pair, d).inverse(v_next, previous, before) - v)
            for pair, previous, d, v, v_next, before in steps if previous is not None]


def held_figures(held_errors, prefix):
    """Worst held error overall and for each decision and the one after it, in mV."""
    lines = ["%s_held_error_max_mv = %.4f" % (prefix, max(abs(e) for _, _, e in held_errors) * 1e3)]
    for d in (-1, 0, 1):
        for after in (-1, 0, 1):
            rows = [abs(e) for dd, a, e in held_errors if dd == d and a == after]
            if rows:
                lines.append("%s_held_error_%s%s_mv = %.4f" % (prefix, "mzp"[d + 1], "mzp"[after + 1], max(rows) * 1e3))
    return lines


def run(folder, options=""):
    """Run the deck at the signoff corner and return the fitted stage with its figures."""
    episodes = plan()
    folder = Path(folder)
    spicerun.run(deck(episodes, options), folder, "characterise")
    vdd = spicerun.corner()["vdd"]
    waves = read_waves(folder / "characterise.txt", WAVES + DECISION_WAVES)
    steps, inputs, margins, drifts = measure(waves, episodes, vdd)
    stage = fit.fit_stage(steps, inputs)
    return stage, steps, inputs, implied_errors(stage, steps), margins, drifts


def report(stage, steps, inputs, held_errors, margins, drifts):
    print("char_amplifications = %d" % len(steps))
    print("\n".join(held_figures(held_errors, "char")))
    print("char_strobe_drift_max_mv = %.4f" % (max(abs(x) for x in drifts) * 1e3))
    print("strobe_after_top_open_ps = %.1f" % (min(m[0] for m in margins) * 1e12))
    print("strobe_after_top_half_ps = %.1f" % (min(m[1] for m in margins) * 1e12))
    late = [m[2] for m in margins if len(m) > 2]
    if late:
        print("decision_after_phase_ns = %.3f" % (max(late) * 1e9))
    print("char_fit_rms_mv = %.4f" % (stage.rms * 1e3))
    print("char_fit_max_mv = %.4f" % (stage.worst * 1e3))
    print("sampling_gain = %.6f" % stage.sampling.gain)
    print("sampling_offset_mv = %.4f" % (stage.sampling.offset * 1e3))
    for pair in ("a", "b"):
        for d in (-1, 0, 1):
            law = stage.transfer(pair, d)
            name = "%s_%s" % (pair, "mzp"[d + 1])
            print("%s_gain = %.6f" % (name, law.coefficients[1]))
            print("%s_level_mv = %.4f" % (name, -law.coefficients[0] * 1e3))
            print("%s_bend = %.6f" % (name, law.coefficients[3]))
            print("%s_memory = %.6f" % (name, law.memory))
            for previous, shift in law.shifts:
                print("%s_shift_%s_mv = %.4f" % (name, "i" if previous is None else "mzp"[previous + 1], shift * 1e3))


def main():
    here = spicerun.corner()
    report(*run(Path(here["dir"]) / "characterise"))
    print("fallback_runs = %d" % len(spicerun.FALLBACK_RUNS))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print("characterise: %s" % error)
        sys.exit(1)
