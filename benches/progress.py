"""Simulated time of a running ngspice transient, read from the reference values in its log."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

# ngspice ends each reference value with a carriage return, so a value without one is still being
# written and is left for the next read.
REFERENCE = re.compile(r"Reference value\s*:([^\r\n]*)[\r\n]")
TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class ProgressError(ValueError):
    pass


def simulated_times(text):
    """Every complete reference value in TEXT, in s; they must be numbers that never fall."""
    times = []
    for match in REFERENCE.finditer(text):
        field = match.group(1).strip()
        try:
            value = float(field)
        except ValueError:
            raise ProgressError("reference value %r is not a number" % field)
        if not math.isfinite(value) or value < 0:
            raise ProgressError("reference value %r is not a time" % field)
        if times and value < times[-1]:
            raise ProgressError("reference value %g s after %g s" % (value, times[-1]))
        times.append(value)
    return times


def stop_time(deck_text):
    """Stop time of the deck's transient, or None when it has no tran line."""
    match = TRAN.search(deck_text)
    if not match:
        return None
    number = re.fullmatch(r"([-+0-9.eE]+)([munp]?)s?", match.group(1).lower())
    if not number:
        raise ProgressError("tran stop %r is not a time" % match.group(1))
    return float(number.group(1)) * UNITS[number.group(2)]


class Follower:
    """Prints a line each time a run passes another EVERY seconds of simulated time."""

    def __init__(self, folder, pattern, every=50e-9, out=sys.stdout):
        self.folder = Path(folder)
        self.pattern = pattern
        self.every = every
        self.out = out
        self.started = time.monotonic()
        self.log = None
        self.shown = -1
        self.read = 0                 # reference values read from the current log

    def newest_log(self):
        logs = []
        for path in self.folder.rglob(self.pattern):
            try:
                logs.append((path.stat().st_mtime, path.name, path))
            except FileNotFoundError:
                continue
        return max(logs)[2] if logs else None

    def poll(self):
        # signoff empties its folder as it starts, so a log can vanish between two looks.
        try:
            log = self.newest_log()
            text = log.read_text(errors="replace") if log else None
        except FileNotFoundError:
            return
        if log is None:
            return
        if log != self.log:
            self.log, self.shown, self.read = log, -1, 0
            self.say("%s started" % log.name)
        times = simulated_times(text)
        self.read = len(times)
        if not times:
            return
        step = int(times[-1] / self.every)
        if step > self.shown:
            self.shown = step
            deck = log.with_suffix(".sp")
            stop = stop_time(deck.read_text(errors="replace")) if deck.exists() else None
            total = " of %.0f ns" % (stop * 1e9) if stop else ""
            self.say("%s: %.0f ns%s simulated" % (log.stem, times[-1] * 1e9, total))

    def say(self, line):
        print("[%4.0f s] %s" % (time.monotonic() - self.started, line), file=self.out, flush=True)


def follow(folder, pattern, done, every=50e-9, interval=2.0, out=sys.stdout, alive=None):
    """Follow the newest log under FOLDER named by PATTERN until the file DONE exists.

    Returns 0, or 1 when no log was found, none held a reference value, one was garbled, or the
    shell that started the follower has gone.
    """
    follower = Follower(folder, pattern, every, out)
    if alive is None:
        parent = os.getppid()

        def alive():
            return os.getppid() == parent

    while True:
        # A follower started in the background ignores an interrupt, so it ends with its shell.
        if not alive():
            follower.say("stopped, as the shell that started it has gone")
            return 1
        finished = Path(done).exists()
        try:
            follower.poll()
        except ProgressError as error:
            follower.say("progress of %s unreadable: %s" % (follower.log, error))
            return 1
        if finished:
            break
        time.sleep(interval)
    if follower.log is None:
        follower.say("no log %s under %s" % (pattern, folder))
        return 1
    if follower.read == 0:
        follower.say("no simulated time in %s" % follower.log)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder that the run's logs appear under")
    parser.add_argument("pattern", help="file name pattern of the logs, such as 'conversion*.log'")
    parser.add_argument("done", help="file that appears when the run has ended")
    parser.add_argument("--every", type=float, default=50e-9, help="simulated seconds between lines")
    arguments = parser.parse_args()
    return follow(arguments.folder, arguments.pattern, arguments.done, arguments.every)


if __name__ == "__main__":
    sys.exit(main())
