"""Whole macro on transistors: one DC input, converted as soon as the macro can take a strobe after power-up."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import macro  # noqa: E402
import spicerun  # noqa: E402
from model import assembly  # noqa: E402
from spicerun import SimulationError  # noqa: E402

# SCHEDULE
# pd is low from the start, so the bias, references and logic rail come up with the 20 ns supply
# ramp. The power-on reset ends about 80 ns in at typical, the power-good detector releases lrst on
# the second clock edge after that and the sequencer's synchroniser takes two more, so edge 5 is
# the first that can take the strobe and S0 starts at 0.5 us. The bias has settled about 0.2 us
# after the ramp (startup bench), but the wake-up row covers starts from 0.5 us after pd release,
# so the code is printed beside its ideal and not judged. The run stops as valid rises.
VIN = 0.26                            # differential input, V (+0.52 FS)
STROBE_EDGE = 5
SYNC_EDGES = 2                        # the sequencer's own edges after lrst falls
VALID_READ = 3e-9                     # after the edge that sets valid
RUN = "conversion"


def schedule():
    conversion = macro.Conversion(STROBE_EDGE, vin=VIN)
    return conversion, conversion.slot(24) + VALID_READ


def measures(conversion):
    found = [measure for measure in macro.conversion_measures("c", conversion) if measure[0] != "c_valid"]
    found.append(("c_valid_before", "v(valid)", conversion.s0 + macro.SLOT / 2))
    found.append(("c_valid", "v(valid)", conversion.slot(24) + VALID_READ))
    return found


def latest_release(conversion):
    """Last time at which lrst can fall and still leave the strobe edge to a running sequencer."""
    return (conversion.start_period - SYNC_EDGES) * macro.PERIOD


def result(figures, conversion, vdd):
    """Raw and output code of the conversion; a missed schedule or flag is an error."""
    # The detector's two flip-flops hold lrst for more than a period after por falls. An earlier
    # fall is the integration artefact that sets them between clock edges.
    if figures["lrst_fall"] - figures["por_fall"] < macro.PERIOD:
        raise SimulationError("lrst fell %.1f ns after por, sooner than the detector's two clock edges allow"
                              % ((figures["lrst_fall"] - figures["por_fall"]) * 1e9))
    if figures["lrst_fall"] > latest_release(conversion):
        raise SimulationError("lrst fell at %.1f ns, after the %.1f ns that the strobe at edge %d allows"
                              % (figures["lrst_fall"] * 1e9, latest_release(conversion) * 1e9,
                                 conversion.start_period))
    if figures["c_valid_before"] > vdd / 2:
        raise SimulationError("valid was already set at S0")
    if figures["c_valid"] < vdd / 2:
        raise SimulationError("the conversion was not flagged valid")
    raw = assembly.raw_code(macro.decisions(figures, "c", vdd), assembly.NOMINAL)
    return int(raw), assembly.output_code(raw)


def main():
    vdd = spicerun.corner()["vdd"]
    conversion, stop = schedule()
    stimulus = macro.Stimulus(conversions=[conversion], pd_release=None)
    text = macro.deck(stimulus, title="NOWTEL one conversion after power-up")
    text += macro.control(measures(conversion), stop, saves=["v(por)", "v(xdut.lrst)"], extra=[
        "meas tran por_fall when v(por)=%g fall=1" % (vdd / 2),
        "meas tran lrst_fall when v(xdut.lrst)=%g fall=1" % (vdd / 2),
    ])
    figures = spicerun.run(text, macro.run_folder(RUN), RUN, progress=True)
    raw, code = result(figures, conversion, vdd)

    print("raw_code = %d" % raw)
    print("code = %d" % code)
    print("ideal_code = %.2f" % (VIN / macro.LSB))
    print("vin_mv = %.1f" % (VIN * 1e3))
    print("por_fall_ns = %.1f" % (figures["por_fall"] * 1e9))
    print("lrst_fall_ns = %.1f" % (figures["lrst_fall"] * 1e9))
    print("s0_ns = %.1f" % (conversion.s0 * 1e9))
    print("stop_ns = %.1f" % (stop * 1e9))
    print("fallback_runs = %d" % len(spicerun.FALLBACK_RUNS))
    print(spicerun.cpu_figures())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print("one_conversion: %s" % error, file=sys.stderr)
        sys.exit(1)
