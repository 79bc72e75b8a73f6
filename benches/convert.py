"""Whole macro on transistors: the wake-up, eight DC inputs and pd in S15 in two runs, then the uncalibrated model."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import characterise as bench  # noqa: E402
import comparator  # noqa: E402
import macro  # noqa: E402
import spicerun  # noqa: E402
from model import assembly  # noqa: E402
from spicerun import SimulationError  # noqa: E402

FULL_SCALE = 0.5                      # differential peak, V
INPUTS_FS = [-0.9, -0.62, -0.33, -0.07, 0.15, 0.52, 0.71, 0.9]    # 0.52 FS is +0.26 V
WAKE_FS = 0.9
# The power-on reset ends up to 340 ns into the 20 ns supply ramp (slow_cold), so pd is released
# just after the fifth rising edge, 417.7 ns. lrst falls three edges after the release, since the
# power-good detector counts decisions only from the second edge, and the sequencer needs two
# more, so the first conversion that it can take starts (S0) 0.58 us after the release.
RELEASE_PERIOD = 5                    # pd falls just after this rising edge
FIRST_US = 0.5834                     # wake-up start, seven periods
LATER_US = [0.75, 1.0]                # fresh runs, only when the first start misses
NONE_PASSED_US = 1.25
WAKEUP_LIMIT_US = 1.0
SETTLED_US = 1.0                      # run two's DC inputs start this long after the second release
PD_HOLD = 0.2e-6                      # pd asserted in S15 for this long
WORKERS = 3                           # both runs and the characterisation, then the trip search
WAVES = ["residue", "v(xdut.cmpclk)", "v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.a_top)", "v(xdut.b_top)"]
WAVE_NAMES = ["residue", "cmpclk", "ph1", "ph2", "a_top", "b_top"]


def release_time():
    return RELEASE_PERIOD * macro.PERIOD + 1e-9


def conversion_after(start_us, vin):
    """The conversion whose S0 begins START_US after the first release, on the clock edge just before."""
    periods = round(start_us * 1e-6 / macro.PERIOD)
    return macro.Conversion(RELEASE_PERIOD + periods - 1, vin=vin)


def first_edge_after(time, vin):
    """The conversion whose S0 is the first clock edge at or after TIME."""
    return macro.Conversion(math.ceil(time / macro.PERIOD) - 1, vin=vin)


def back_to_back(first, inputs):
    return [macro.Conversion(first.start_period + 12 * (k + 1), vin=vin) for k, vin in enumerate(inputs)]


def run_macro(name, jobs, stimulus, extra=()):
    """One run from the supply ramp; decisions, residues, valid flags and held-value edges of each job."""
    stop = max(conversion.slot(24) for _, conversion in jobs) + macro.SLOT
    release = stimulus.pd_release
    measures = []
    for label, conversion in jobs:
        measures += macro.conversion_measures(label, conversion)
    vdd = spicerun.corner()["vdd"]
    lines = por_measures(vdd, release) + ["wrdata %s.txt %s" % (name, " ".join(WAVES))] + list(extra)
    text = macro.deck(stimulus, title="NOWTEL convert %s" % name)
    text += macro.control(measures, stop, extra=lines, saves=WAVES[1:] + ["v(por)"])
    folder = macro.run_folder(name)
    figures = spicerun.run(text, folder, name)
    check_por(figures, vdd, release, name)
    edges = bench.Edges(bench.read_waves(folder / ("%s.txt" % name), WAVE_NAMES), vdd)
    results = {}
    for label, conversion in jobs:
        decisions = macro.decisions(figures, label, vdd)
        outputs, margins, drifts = [], [], []
        for j in range(12):
            output, before_strobe, margin = edges.at_slot_end(conversion.slot(11 + j), "b" if j % 2 == 0 else "a")
            outputs.append(output)
            margins.append(margin)
            drifts.append(before_strobe - output)
        valid = figures["%s_valid" % label] > vdd / 2
        results[label] = (decisions, outputs, margins, drifts, valid)
    return figures, results


def por_measures(vdd, release):
    """Measures that check_por reads: the last fall of por before RELEASE, and por at RELEASE."""
    return ["meas tran por_fall when v(por)=%g fall=last from=0 to=%g" % (vdd / 2, release),
            "meas tran por_at_release find v(por) at=%g" % release]


def check_por(figures, vdd, release, name):
    """The power-on reset must have ended before the pd release, or the release is swallowed."""
    if not 0 < figures["por_fall"] < release:
        raise SimulationError("%s: por fell at %g s, not before the pd release at %g s"
                              % (name, figures["por_fall"], release))
    if figures["por_at_release"] > vdd / 2:
        raise SimulationError("%s: por still asserted at the pd release, %.1f ns" % (name, release * 1e9))


def code_of(decisions):
    return assembly.output_code(assembly.raw_code(decisions, assembly.NOMINAL))


def run_one(labels, inputs):
    """Wake-up at the first start, DC inputs back to back, +0.9 FS again as the settled reference."""
    wake = conversion_after(FIRST_US, WAKE_FS * FULL_SCALE)
    jobs = [("wake", wake)] + list(zip(labels, back_to_back(wake, inputs)))
    stimulus = macro.Stimulus(conversions=[c for _, c in jobs], pd_release=release_time())
    figures, results = run_macro("run_one", jobs, stimulus)
    return figures["por_fall"], results


def run_two(labels, inputs):
    """pd in S15 of the first conversion, released after PD_HOLD; DC inputs from SETTLED_US after that."""
    broken = conversion_after(FIRST_US, WAKE_FS * FULL_SCALE)
    assert_at = broken.slot(15) + macro.SLOT / 2
    release_at = assert_at + PD_HOLD
    first = first_edge_after(release_at + SETTLED_US * 1e-6, inputs[0])
    conversions = [first] + back_to_back(first, inputs[1:])
    jobs = list(zip(labels, conversions))
    stimulus = macro.Stimulus(conversions=[broken] + conversions, pd_release=release_time(),
                              pd_again=[(assert_at, release_at)])
    stale = "meas tran stale_valid max v(valid) from=%g to=%g" % (broken.s0, first.slot(23))
    figures, results = run_macro("run_two", jobs, stimulus, extra=[stale])
    vdd = spicerun.corner()["vdd"]
    return figures["por_fall"], figures["stale_valid"] > vdd / 2, results


def later_start(start_us):
    """A fresh run from the supply ramp with one +0.9 FS conversion START_US after release."""
    conversion = conversion_after(start_us, WAKE_FS * FULL_SCALE)
    name = "start_%dns" % round(start_us * 1000)
    stimulus = macro.Stimulus(conversions=[conversion], pd_release=release_time())
    text = macro.deck(stimulus, title="NOWTEL convert %s" % name)
    text += macro.control(macro.conversion_measures("c", conversion), conversion.slot(24) + macro.SLOT)
    figures = spicerun.run(text, macro.run_folder(name), name)
    vdd = spicerun.corner()["vdd"]
    return code_of(macro.decisions(figures, "c", vdd)), figures["c_valid"] > vdd / 2


def passes(found, start, reference):
    code, valid = found[start]
    return valid and abs(code - reference) <= 1


def wakeup_figure(codes, tried, reference):
    """The earliest start in TRIED whose code passes, or NONE_PASSED_US."""
    for start in sorted(tried):
        if passes(codes, start, reference):
            return start
    return NONE_PASSED_US


def implied_errors(stage, vin, decisions, outputs):
    """Held value that each next residue implies through the characterised stage, less the OTA output."""
    errors = []
    held = [stage.sampling(vin)] + list(outputs)
    for j in range(len(outputs) - 1):
        pair = "a" if (j + 1) % 2 == 0 else "b"
        law = stage.transfer(pair, decisions[j + 1])
        implied = law.inverse(outputs[j + 1], decisions[j], held[j])
        errors.append((decisions[j], decisions[j + 1], implied - outputs[j]))
    return errors


def main():
    here = spicerun.corner()
    inputs = [fs * FULL_SCALE for fs in INPUTS_FS]
    labels = ["dc%d" % k for k in range(len(inputs))]
    # Run one ends on +0.9 FS, the wake-up's reference and the last DC input.
    first_labels = labels[:3] + labels[-1:]
    second_labels = labels[3:-1]

    with ThreadPoolExecutor(WORKERS) as pool:
        staged = pool.submit(bench.run, Path(here["dir"]) / "characterise")
        one = pool.submit(run_one, first_labels, [inputs[labels.index(x)] for x in first_labels])
        two = pool.submit(run_two, second_labels, [inputs[labels.index(x)] for x in second_labels])
        trips = pool.submit(comparator.trip_points, Path(here["dir"]) / "trip")
        por_one, found = one.result()

        # WAKE-UP
        reference_decisions, *_, reference_valid = found[labels[-1]]
        if not reference_valid:
            raise SimulationError("the settled reference conversion was not flagged valid")
        reference = code_of(reference_decisions)
        codes = {FIRST_US: (code_of(found["wake"][0]), found["wake"][-1])}
        tried = [FIRST_US]
        if not passes(codes, FIRST_US, reference):
            codes.update(zip(LATER_US, pool.map(later_start, LATER_US)))
            tried += LATER_US

        por_two, stale, second = two.result()
        found.update(second)
        characterised = staged.result()
        trip_high, trip_low = trips.result()
    stage = characterised[0]
    next_valid = found[second_labels[0]][-1]
    for label in labels:
        if label != second_labels[0] and not found[label][-1]:
            raise SimulationError("%s: the conversion was not flagged valid" % label)
    dc = [found[label] for label in labels]

    print(macro.LEFT_OUT)
    print("por_fall_ns = %.2f" % (por_one * 1e9))
    print("por_fall_run_two_ns = %.2f" % (por_two * 1e9))
    print("pd_release_ns = %.2f" % (release_time() * 1e9))
    print("reference_code = %d" % reference)
    for start in tried:
        code, valid = codes[start]
        print("code_%dns = %d" % (round(start * 1000), code))
        print("valid_%dns = %d" % (round(start * 1000), valid))
    print("wakeup_us = %.2f" % wakeup_figure(codes, tried, reference))
    print("stale_valid = %d" % stale)
    print("next_valid = %d" % next_valid)

    # CODES ON TRANSISTORS
    worst_code = 0.0
    for k, (vin, (decisions, *_)) in enumerate(zip(inputs, dc)):
        raw = assembly.raw_code(decisions, assembly.NOMINAL)
        code = assembly.output_code(raw)
        worst_code = max(worst_code, abs(code - vin / macro.LSB))
        print("raw_dc%d = %d" % (k, raw))
        print("code_dc%d = %d" % (k, code))

    # HELD VALUES
    margins = [m for _, _, rows, _, _ in dc for m in rows]
    drifts = [x for _, _, _, rows, _ in dc for x in rows]
    implied = [row for vin, (decisions, outputs, *_) in zip(inputs, dc)
               for row in implied_errors(stage, vin, decisions, outputs)]
    print("\n".join(bench.held_figures(implied, "convert")))
    print("convert_strobe_drift_max_mv = %.4f" % (max(abs(x) for x in drifts) * 1e3))
    print("convert_strobe_after_top_open_ps = %.1f" % (min(m[0] for m in margins) * 1e12))

    # BLOCKS AT THIS CORNER
    converter = stage.converter(trip_high, trip_low)
    print("trip_hi_mv = %.3f" % (trip_high * 1e3))
    print("trip_lo_mv = %.3f" % (trip_low * 1e3))
    bench.report(*characterised)

    # UNCALIBRATED MODEL
    # The stage comes from the characterisation deck and the trip points from the trip search, never
    # from the conversions that the model is compared with.
    worst_model = 0.0
    for k, (vin, (decisions, *_)) in enumerate(zip(inputs, dc)):
        model_raw = assembly.raw_code(converter.conversion(vin), assembly.NOMINAL)
        worst_model = max(worst_model, abs(assembly.raw_code(decisions, assembly.NOMINAL) - model_raw) / 16)
        print("model_raw_dc%d = %d" % (k, model_raw))

    print("code_error_lsb = %.3f" % worst_code)
    print("model_error_lsb = %.3f" % worst_model)
    print("fallback_runs = %d" % len(spicerun.FALLBACK_RUNS))
    print(spicerun.cpu_figures())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print("convert: %s" % error, file=sys.stderr)
        sys.exit(1)
