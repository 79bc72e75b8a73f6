"""Whole macro on transistors: one DC input, converted at the first strobe after a wake-up from the supply ramp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import convert  # noqa: E402
import macro  # noqa: E402
import spicerun  # noqa: E402
from model import assembly  # noqa: E402
from spicerun import SimulationError  # noqa: E402

# SCHEDULE
# As in the first run of convert: the supply ramps with pd high, pd falls at 417.7 ns once the
# power-on reset has ended, and the conversion starts seven periods (0.58 us) later, the first
# strobe that the sequencer can take, where the wake-up row holds its code within 1 LSB of the
# settled one. The run stops as valid rises.
VIN = 0.26                            # differential input, V (+0.52 FS)
SYNC_EDGES = 2                        # the sequencer's own edges after lrst falls
VALID_READ = 6e-9                     # after the edge that sets valid; 3.05 ns to mid-rail at slow_cold
RUN = "conversion"


def schedule():
    conversion = convert.conversion_after(convert.FIRST_US, VIN)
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
    release = convert.release_time()
    convert.check_por(figures, vdd, release, RUN)
    # The power-good detector counts its decisions from the second clock edge after the release
    # and holds lrst for one more, so lrst falls just after the third.
    if figures["lrst_fall"] - release < 2 * macro.PERIOD:
        raise SimulationError("lrst fell %.1f ns after the pd release, sooner than the detector's three clock edges allow"
                              % ((figures["lrst_fall"] - release) * 1e9))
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
    release = convert.release_time()
    stimulus = macro.Stimulus(conversions=[conversion], pd_release=release)
    text = macro.deck(stimulus, title="NOWTEL one conversion after a wake-up")
    text += macro.control(measures(conversion), stop, saves=["v(por)", "v(xdut.lrst)"],
                          extra=convert.por_measures(vdd, release) +
                          ["meas tran lrst_fall when v(xdut.lrst)=%g fall=last" % (vdd / 2)])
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
    print(macro.LEFT_OUT)
    print(spicerun.cpu_figures())


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print("one_conversion: %s" % error, file=sys.stderr)
        sys.exit(1)
