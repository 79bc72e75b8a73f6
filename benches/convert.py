"""Whole macro on transistors: eight DC inputs, then the uncalibrated model."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import comparator  # noqa: E402
import macro  # noqa: E402
import spicerun  # noqa: E402
from model import assembly, characterise, cyclic  # noqa: E402
from spicerun import SimulationError  # noqa: E402

FULL_SCALE = 0.5                      # differential peak, V
INPUTS_FS = [-0.9, -0.62, -0.33, -0.07, 0.15, 0.52, 0.71, 0.9]    # 0.52 FS is +0.26 V
START_PERIOD = 7                      # strobe edge; S0 starts 0.57 us after pd release
PER_RUN = 4                           # back-to-back conversions after one wake-up
WORKERS = 2


def run_group(name, jobs):
    """One wake-up and back-to-back conversions; decisions and residues of each."""
    conversions = [conversion for _, conversion in jobs]
    stimulus = macro.Stimulus(conversions=conversions)
    stop = conversions[-1].slot(24) + macro.SLOT
    measures = []
    for label, conversion in jobs:
        measures += macro.conversion_measures(label, conversion)
    text = macro.deck(stimulus, title="NOWTEL convert %s" % name)
    text += macro.control(measures, stop)
    figures = spicerun.run(text, macro.run_folder(name), name)
    vdd = spicerun.corner()["vdd"]
    results = {}
    for label, _ in jobs:
        if figures["%s_valid" % label] < vdd / 2:
            raise SimulationError("%s: the conversion was not flagged valid" % label)
        results[label] = (macro.decisions(figures, label, vdd),
                          [figures["%s_res%d" % (label, j)] for j in range(12)])
    return results


def main():
    here = spicerun.corner()
    inputs = [fs * FULL_SCALE for fs in INPUTS_FS]
    labels = ["dc%d" % k for k in range(len(inputs))]
    settings = [dict(vin=vin) for vin in inputs]
    groups = []
    for first in range(0, len(labels), PER_RUN):
        group = []
        for offset, (label, setting) in enumerate(zip(labels[first:first + PER_RUN],
                                                      settings[first:first + PER_RUN])):
            group.append((label, macro.Conversion(START_PERIOD + 12 * offset, **setting)))
        groups.append(("run%d" % (first // PER_RUN), group))

    with ThreadPoolExecutor(WORKERS) as pool:
        found = {}
        for part in pool.map(lambda group: run_group(*group), groups):
            found.update(part)
    dc = [found[label] for label in labels]

    # CODES ON TRANSISTORS
    worst_code = 0.0
    for k, (vin, (decisions, _)) in enumerate(zip(inputs, dc)):
        raw = assembly.raw_code(decisions, assembly.NOMINAL)
        code = assembly.output_code(raw)
        ideal = vin / macro.LSB
        worst_code = max(worst_code, abs(code - ideal))
        print("raw_dc%d = %d" % (k, raw))
        print("code_dc%d = %d" % (k, code))

    # BLOCKS AT THIS CORNER
    trip_high, trip_low = comparator.trip_points(Path(here["dir"]) / "trip")
    samples = characterise.residue_samples(inputs, [d for d, _ in dc], [r for _, r in dc])
    pair_a, pair_b = characterise.fit_pairs(samples)
    converter = cyclic.Converter(trip_high=trip_high, trip_low=trip_low, pair_a=pair_a, pair_b=pair_b)
    print("trip_hi_mv = %.3f" % (trip_high * 1e3))
    print("trip_lo_mv = %.3f" % (trip_low * 1e3))
    for name, pair in (("a", pair_a), ("b", pair_b)):
        print("gain_%s = %.6f" % (name, pair.gain))
        for d, level in zip((-1, 0, 1), pair.dac):
            print("dac_%s_%s = %.6f" % (name, "mzp"[d + 1], level))

    # UNCALIBRATED MODEL
    worst_model = 0.0
    for k, (vin, (decisions, _)) in enumerate(zip(inputs, dc)):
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
