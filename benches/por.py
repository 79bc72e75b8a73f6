"""Power-on reset alone: rising trip, hysteresis, release after supply ramps of 20 ns, 10 us and 1 ms, and current."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from spicerun import SimulationError  # noqa: E402

# SCHEDULE
# The 1 ms ramp gives the threshold (vdd where the delay starts) and, 50 us after the ramp, the
# current. The down-ramp starts 30 us after a 20 ns ramp, once the Vbe branch has left its boost.
SLOW = 1e-3
RAMPS = [("20ns", 20e-9), ("1us", 1e-6), ("10us", 10e-6), ("30us", 30e-6), ("100us", 100e-6),
         ("300us", 300e-6)]
RAMP_POINTS = 20000                   # the long ramps' largest step is the ramp over this
AFTER_RAMP = 2e-6                     # por falls within 0.5 us; the rest shows that it stays low
HOLD = 50e-6
CURRENT_WINDOW = 20e-6
FALL_START = 30e-6
FALL_TIME = 200e-6
FALL_TO = 0.6
STEP_SLOW = 20e-9                     # largest step on the 1 ms ramp, 17 ns of resolution at the release
STEP_FAST = 2e-9
WAVES = ["v(vdd)", "v(por)", "v(xdut.en)"]
LOGIC = 0.5                           # V, below it no gate of the macro holds a level


# MEASUREMENT

def read_waves(path, count=len(WAVES)):
    """Time and COUNT waves from a wrdata file, which repeats the time before every wave."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError("cannot read %s: %s" % (path, error))
    if data.shape[1] != 2 * count or len(data) < 2:
        raise SimulationError("%s holds %d columns and %d rows, not %d waves" % (path, data.shape[1], len(data), count))
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError("%s: time runs backwards" % path)
    return time, [data[:, 2 * k + 1] for k in range(count)]


def crossing(time, wave, level, rising, after=0.0):
    """First time after AFTER at which WAVE crosses LEVEL in the given direction, or None."""
    above = wave > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))[0]
    if len(edges) == 0:
        return None
    k = edges[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def logic_start(time, vdd, wave, name, high):
    """First time at which vdd reaches LOGIC, where WAVE must already be high (or low)."""
    start = crossing(time, vdd, LOGIC, True)
    if start is None:
        raise SimulationError("vdd never reached %g V" % LOGIC)
    level = np.interp(start, time, wave) > LOGIC / 2
    if level != high:
        raise SimulationError("%s was %s at vdd = %g V" % (name, "low" if high else "high", LOGIC))
    return start


def rising_trip(time, vdd, enable):
    """vdd at which the delay starts, on a ramp slow enough to be a static threshold."""
    start = crossing(time, enable - vdd / 2, 0.0, True, logic_start(time, vdd, enable, "the delay enable", False))
    if start is None:
        raise SimulationError("the delay never started on the slow ramp")
    return float(np.interp(start, time, vdd))


def falling_trip(time, vdd, por, after):
    """vdd at which por is asserted again on a falling supply that starts at AFTER."""
    again = crossing(time, por - vdd / 2, 0.0, True, after)
    if again is None:
        raise SimulationError("por was not asserted again on the falling supply")
    return float(np.interp(again, time, vdd))


def release(time, vdd, por, threshold):
    """How long por stays asserted after vdd crosses THRESHOLD; a release before it or a second
    assertion afterwards is an error."""
    crossed = crossing(time, vdd, threshold, True)
    if crossed is None:
        raise SimulationError("vdd never reached %.4f V" % threshold)
    logic = crossing(time, vdd, LOGIC, True)
    if logic is None:
        raise SimulationError("vdd never reached %g V" % LOGIC)
    # On a 20 ns ramp the output stages follow vdd a few nanoseconds late.
    asserted = logic if np.interp(logic, time, por) > LOGIC / 2 else crossing(time, por - vdd / 2, 0.0, True, logic)
    if asserted is None or asserted > crossed:
        raise SimulationError("por was not asserted before vdd crossed %.4f V" % threshold)
    fall = crossing(time, por - vdd / 2, 0.0, False, asserted)
    if fall is None:
        raise SimulationError("por never fell")
    if fall < crossed:
        raise SimulationError("por fell at %.1f ns, %.1f ns before vdd crossed %.4f V"
                              % (fall * 1e9, (crossed - fall) * 1e9, threshold))
    again = crossing(time, por - vdd / 2, 0.0, True, fall)
    if again is not None:
        raise SimulationError("por was asserted again at %.1f ns after falling at %.1f ns" % (again * 1e9, fall * 1e9))
    return fall - crossed


def extremes(durations):
    """Shortest and longest of the release durations, which must all be there."""
    if not durations:
        raise SimulationError("no release durations")
    values = list(durations.values())
    return min(values), max(values)


# DECKS

def deck(supply, stop, step, title, extra=()):
    lines = ["* NOWTEL power-on reset, " + title, spicerun.header()]
    # The trapezoidal rule stopped now and then at the cell's HBTs, which run at nanoamperes, while
    # the output flips; gear runs every ramp through.
    lines.append(".option method=gear")
    lines.append("vdd vdd 0 pwl(%s)" % " ".join("%.6g" % value for point in supply for value in point))
    lines.append("xdut por porb vdd 0 nowtel_por")
    lines.append("xwpor por 0 cparasitic c=20f")
    lines.append("xwporb porb 0 cparasitic c=20f")
    lines += [".control", "save %s i(vdd)" % " ".join(WAVES), "tran %g %g 0 %g" % (step / 4, stop, step),
              "wrdata %s.txt %s" % (title.split()[0], " ".join(WAVES))]
    lines += list(extra)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, supply, stop, step, extra=()):
    folder = Path(spicerun.corner()["dir"]) / "por"
    figures = spicerun.run(deck(supply, stop, step, name, extra), folder, name)
    time, waves = read_waves(folder / ("%s.txt" % name))
    return figures, time, waves


def main():
    vdd = spicerun.corner()["vdd"]
    end = SLOW + HOLD
    measure = ["meas tran idd_avg avg i(vdd) from=%g to=%g" % (end - CURRENT_WINDOW, end), "let idd_mean = idd_avg",
               "print idd_mean"]
    figures, time, (supply, por, enable) = simulate("slow", [(0, 0), (SLOW, vdd)], end, STEP_SLOW, measure)
    threshold = rising_trip(time, supply, enable)
    durations = {"1ms": release(time, supply, por, threshold)}
    current = -figures["idd_mean"]

    _, time, (supply, por, _) = simulate("falling", [(0, 0), (20e-9, vdd), (FALL_START, vdd),
                                                     (FALL_START + FALL_TIME, FALL_TO)],
                                         FALL_START + FALL_TIME, 10 * STEP_FAST)
    falling = falling_trip(time, supply, por, FALL_START)

    for name, ramp in RAMPS:
        step = max(STEP_FAST, ramp / RAMP_POINTS)
        _, time, (supply, por, _) = simulate(name, [(0, 0), (ramp, vdd)], ramp + AFTER_RAMP, step)
        durations[name] = release(time, supply, por, threshold)

    print("por_threshold_v = %.4f" % threshold)
    print("por_falling_v = %.4f" % falling)
    print("por_hysteresis_mv = %.1f" % ((threshold - falling) * 1e3))
    for name in [name for name, _ in RAMPS] + ["1ms"]:
        print("por_duration_%s_ns = %.1f" % (name, durations[name] * 1e9))
    shortest, longest = extremes(durations)
    print("por_duration_min_ns = %.1f" % (shortest * 1e9))
    print("por_duration_max_ns = %.1f" % (longest * 1e9))
    print("por_current_ua = %.4f" % (current * 1e6))
    print("fallback_runs = %d" % len(spicerun.FALLBACK_RUNS))
    print(spicerun.cpu_figures())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError) as error:
        print("por: %s" % error, file=sys.stderr)
        sys.exit(1)
