"""Settling time of each measured slot from the residue that benches/settling.sp wrote."""

import os
import re
import sys
from pathlib import Path

import numpy as np

BAND = 0.0005                      # 0.05% of the final value
FINAL_AHEAD = 2e-9                 # the final value is read this long before the slot ends
WINDOW = re.compile(r"^window_(\w+)_(start|stop|phase|ideal)\s*=\s*([-+0-9.eE]+)\s*$")


def windows(text):
    """Measured slots as {name: (start, stop, phase, ideal residue)} from the deck's echo lines."""
    found = {}
    for line in text.splitlines():
        match = WINDOW.match(line.strip())
        if match:
            found.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    result = {}
    for name, parts in found.items():
        if set(parts) != {"start", "stop", "phase", "ideal"}:
            raise ValueError("window %s is incomplete: %s" % (name, sorted(parts)))
        result[name] = (parts["start"], parts["stop"], int(parts["phase"]), parts["ideal"])
    if not result:
        raise ValueError("the log names no measured slot")
    return result


def settle_time(time, residue, phase, start, stop, vdd):
    """From the amplify phase's rise to the last exit from the band around the final value."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise ValueError("too few points between %g and %g" % (start, stop))
    t, v, p = time[inside], residue[inside], phase[inside]
    rising = np.nonzero((p[:-1] < vdd / 2) & (p[1:] >= vdd / 2))[0]
    if len(rising) != 1:
        raise ValueError("%d rising phase edges between %g and %g, want 1" % (len(rising), start, stop))
    k = rising[0]
    rise = t[k] + (vdd / 2 - p[k]) / (p[k + 1] - p[k]) * (t[k + 1] - t[k])
    final = np.interp(stop - FINAL_AHEAD, t, v)
    band = BAND * abs(final)
    if band == 0:
        raise ValueError("final value of zero leaves no band")
    outside = np.nonzero((np.abs(v - final) > band) & (t <= stop - FINAL_AHEAD))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(t):
        raise ValueError("the residue never enters its band")
    return max(0.0, t[last + 1] - rise)


def final_error(time, residue, stop, ideal):
    """Distance of the final value from the ideal residue, as a fraction of the ideal."""
    if ideal == 0:
        raise ValueError("an ideal residue of zero gives no relative error")
    return abs(np.interp(stop - FINAL_AHEAD, time, residue) - ideal) / abs(ideal)


def read_columns(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6:
        raise ValueError("%s does not hold time, residue, ph1 and ph2" % path)
    return data[:, 0], data[:, 1], {1: data[:, 3], 2: data[:, 5]}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    slots = windows((folder / "run.log").read_text(errors="replace"))
    time, residue, phases = read_columns(folder / "settling.txt")
    worst, worst_final = 0.0, 0.0
    for name, (start, stop, phase, ideal) in sorted(slots.items()):
        value = settle_time(time, residue, phases[phase], start, stop, vdd)
        error = final_error(time, residue, stop, ideal)
        print("settle_%s_ns = %.3f" % (name, value * 1e9))
        print("final_%s_error_pct = %.3f" % (name, error * 100))
        worst = max(worst, value)
        worst_final = max(worst_final, error)
    print("settle_ns = %.3f" % (worst * 1e9))
    print("final_error_pct = %.3f" % (worst_final * 100))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print("settle_post: %s" % error, file=sys.stderr)
        sys.exit(1)
