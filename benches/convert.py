"""Whole macro on transistors: eight DC inputs, then the uncalibrated model."""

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
START_PERIOD = 7                      # strobe edge; S0 starts 0.57 us after pd release
PER_RUN = 4                           # back-to-back conversions after one wake-up
WORKERS = 3                           # both conversion runs and the characterisation
WAVES = ["residue", "v(xdut.cmpclk)", "v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.a_top)", "v(xdut.b_top)"]
WAVE_NAMES = ["residue", "cmpclk", "ph1", "ph2", "a_top", "b_top"]


def run_group(name, jobs):
    """One wake-up and back-to-back conversions; decisions and residues of each."""
    conversions = [conversion for _, conversion in jobs]
    stimulus = macro.Stimulus(conversions=conversions)
    stop = conversions[-1].slot(24) + macro.SLOT
    measures = []
    for label, conversion in jobs:
        measures += macro.conversion_measures(label, conversion)
    extra = ["wrdata %s.txt %s" % (name, " ".join(WAVES))]
    text = macro.deck(stimulus, title="NOWTEL convert %s" % name)
    text += macro.control(measures, stop, extra=extra, saves=WAVES[1:])
    folder = macro.run_folder(name)
    figures = spicerun.run(text, folder, name)
    vdd = spicerun.corner()["vdd"]
    edges = bench.Edges(bench.read_waves(folder / ("%s.txt" % name), WAVE_NAMES), vdd)
    results = {}
    for label, conversion in jobs:
        if figures["%s_valid" % label] < vdd / 2:
            raise SimulationError("%s: the conversion was not flagged valid" % label)
        decisions = macro.decisions(figures, label, vdd)
        outputs, margins, drifts = [], [], []
        for j in range(12):
            output, before_strobe, margin = edges.at_slot_end(conversion.slot(11 + j), "b" if j % 2 == 0 else "a")
            outputs.append(output)
            margins.append(margin)
            drifts.append(before_strobe - output)
        results[label] = (decisions, outputs, margins, drifts)
    return results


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
    settings = [dict(vin=vin) for vin in inputs]
    groups = []
    for first in range(0, len(labels), PER_RUN):
        group = []
        for offset, (label, setting) in enumerate(zip(labels[first:first + PER_RUN],
                                                      settings[first:first + PER_RUN])):
            group.append((label, macro.Conversion(START_PERIOD + 12 * offset, **setting)))
        groups.append(("run%d" % (first // PER_RUN), group))

    with ThreadPoolExecutor(WORKERS) as pool:
        staged = pool.submit(bench.run, Path(here["dir"]) / "characterise")
        found = {}
        for part in pool.map(lambda group: run_group(*group), groups):
            found.update(part)
        characterised = staged.result()
        stage = characterised[0]
    dc = [found[label] for label in labels]

    # CODES ON TRANSISTORS
    worst_code = 0.0
    for k, (vin, (decisions, *_)) in enumerate(zip(inputs, dc)):
        raw = assembly.raw_code(decisions, assembly.NOMINAL)
        code = assembly.output_code(raw)
        ideal = vin / macro.LSB
        worst_code = max(worst_code, abs(code - ideal))
        print("raw_dc%d = %d" % (k, raw))
        print("code_dc%d = %d" % (k, code))

    # HELD VALUES
    margins = [m for _, _, rows, _ in dc for m in rows]
    drifts = [x for _, _, _, rows in dc for x in rows]
    implied = [row for vin, (decisions, outputs, _, _) in zip(inputs, dc)
               for row in implied_errors(stage, vin, decisions, outputs)]
    print("\n".join(bench.held_figures(implied, "convert")))
    print("convert_strobe_drift_max_mv = %.4f" % (max(abs(x) for x in drifts) * 1e3))
    print("convert_strobe_after_top_open_ps = %.1f" % (min(m[0] for m in margins) * 1e12))

    # BLOCKS AT THIS CORNER
    trip_high, trip_low = comparator.trip_points(Path(here["dir"]) / "trip")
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
