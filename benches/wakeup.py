"""Wake-up: a +0.9 FS conversion started 0.5 us after pd release, and pd asserted in S15.

The search goes up from the stretch goal: the first run converts 0.5, 1.5 and 2.5 us after release,
back to back, the last being the reference, and only when the 0.5 us code is invalid or more than
1 LSB from the reference do runs at 0.75 and 1.0 us follow. A second run beside it asserts pd in
S15 of a conversion and releases it. The figure is the earliest start tried whose code is valid
and within 1 LSB; a start before 0.5 us is not tried, so 0.5 is the least figure that the bench
can print.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro  # noqa: E402
import spicerun  # noqa: E402
from model import assembly  # noqa: E402
from spicerun import SimulationError  # noqa: E402

VIN = 0.9 * 0.5
RELEASE_PERIOD = 2                    # pd falls just after this rising edge
FIRST_US = 0.5                        # S0 after release, the stretch goal
REFERENCE_US = 2.5                    # two conversions later, five times the stretch goal
LATER_US = [0.75, 1.0]                # run only when the first start fails
NONE_PASSED_US = 1.25
WAKEUP_LIMIT_US = 1.0
WORKERS = 1 + len(LATER_US)          # the S15 run beside the later starts, all at once


def release_time():
    return RELEASE_PERIOD * macro.PERIOD + 1e-9


def conversion_after(start_us):
    """The conversion whose S0 begins START_US after release, on the clock edge just before."""
    periods = round(start_us * 1e-6 / macro.PERIOD)
    return macro.Conversion(RELEASE_PERIOD + periods - 1, vin=VIN)


def codes_after(starts_us):
    """Codes and valid flags of back-to-back conversions after one release."""
    conversions = [conversion_after(start) for start in starts_us]
    stimulus = macro.Stimulus(conversions=conversions, pd_release=release_time())
    stop = conversions[-1].slot(24) + macro.SLOT
    name = "start_%dns" % round(starts_us[0] * 1000)
    measures = []
    for k, conversion in enumerate(conversions):
        measures += macro.conversion_measures("c%d" % k, conversion)
    text = macro.deck(stimulus, title="NOWTEL wake-up %s" % name)
    text += macro.control(measures, stop)
    figures = spicerun.run(text, macro.run_folder(name), name)
    vdd = spicerun.corner()["vdd"]
    found = {}
    for k, start in enumerate(starts_us):
        decisions = macro.decisions(figures, "c%d" % k, vdd)
        code = assembly.output_code(assembly.raw_code(decisions, assembly.NOMINAL))
        found[start] = (code, figures["c%d_valid" % k] > vdd / 2)
    return found


def pd_in_s15():
    """pd asserted in S15 and released; the broken conversion must never be flagged valid, the next must."""
    first = conversion_after(0.5)
    assert_at = first.slot(15) + macro.SLOT / 2
    release_at = assert_at + 0.2e-6
    # The next S0 is the first clock edge at least the first start after this release. A strobe
    # that meets a sequencer still held in reset by the power-good detector is ignored.
    second = macro.Conversion(math.ceil((release_at + FIRST_US * 1e-6) / macro.PERIOD) - 1, vin=VIN)
    stimulus = macro.Stimulus(conversions=[first, second], pd_release=release_time(),
                              pd_again=[(assert_at, release_at)])
    stop = second.slot(24) + macro.SLOT
    text = macro.deck(stimulus, title="NOWTEL wake-up with pd in S15")
    text += macro.control(macro.conversion_measures("c", second), stop, extra=[
        "meas tran stale_valid max v(valid) from=%g to=%g" % (first.s0, second.slot(23)),
    ])
    figures = spicerun.run(text, macro.run_folder("pd_s15"), "pd_s15")
    vdd = spicerun.corner()["vdd"]
    return figures["stale_valid"] > vdd / 2, figures["c_valid"] > vdd / 2


def passes(found, start, reference):
    code, valid = found[start]
    return valid and abs(code - reference) <= 1


def wakeup_figure(codes, tried, reference):
    """The earliest start in TRIED whose code passes, or NONE_PASSED_US."""
    for start in sorted(tried):
        if passes(codes, start, reference):
            return start
    return NONE_PASSED_US


def main():
    with ThreadPoolExecutor(WORKERS) as pool:
        s15 = pool.submit(pd_in_s15)
        codes = codes_after([FIRST_US, FIRST_US + 1.0, REFERENCE_US])
        reference, reference_valid = codes[REFERENCE_US]
        if not reference_valid:
            raise SimulationError("the reference conversion %g us after release was not valid" % REFERENCE_US)
        tried = [FIRST_US]
        if not passes(codes, FIRST_US, reference):
            for part in pool.map(lambda start: codes_after([start]), LATER_US):
                codes.update(part)
            tried += LATER_US
        stale, next_valid = s15.result()

    print("reference_code = %d" % reference)
    for start in tried:
        code, valid = codes[start]
        print("code_%dns = %d" % (round(start * 1000), code))
        print("valid_%dns = %d" % (round(start * 1000), valid))
    figure = wakeup_figure(codes, tried, reference)
    print("code_%dns = %d" % (round((FIRST_US + 1.0) * 1000), codes[FIRST_US + 1.0][0]))
    print("stale_valid = %d" % stale)
    print("next_valid = %d" % next_valid)
    print("wakeup_us = %.2f" % figure)
    print("fallback_runs = %d" % len(spicerun.FALLBACK_RUNS))
    print(spicerun.cpu_figures())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print("wakeup: %s" % error, file=sys.stderr)
        sys.exit(1)
