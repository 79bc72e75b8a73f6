"""Code error of the conversions that a deck printed as hi<c><j> and lo<c><j> latch levels."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import assembly  # noqa: E402

LSB = 1.0 / 1024
LEVEL = re.compile(r"^(hi|lo|valid)(\d)(\d*)\s*=\s*([-+0-9.eE]+)\s*$")
INPUT = re.compile(r"^vin_v\s*=\s*([-+0-9.eE]+)\s*$")


def read(text):
    """Input, supply and per-conversion latch levels from a run log."""
    vin = supply = None
    levels = {}
    for line in text.splitlines():
        if INPUT.match(line):
            vin = float(INPUT.match(line).group(1))
        match = LEVEL.match(line.strip())
        if match:
            kind, conversion, index, value = match.groups()
            levels[(kind, int(conversion), int(index) if index else None)] = float(value)
    if vin is None:
        raise ValueError("the log gives no vin_v")
    return vin, levels


def code_errors(vin, levels, vdd, count):
    """|code - vin / LSB| of each conversion, from its 13 thermometer pairs."""
    errors = []
    for conversion in range(count):
        decisions = []
        for j in range(assembly.DECISIONS):
            try:
                high = levels[("hi", conversion, j)] > vdd / 2
                low = levels[("lo", conversion, j)] > vdd / 2
            except KeyError:
                raise ValueError("decision %d of conversion %d is missing" % (j, conversion))
            decisions.append(assembly.decision(high, low))
        if levels.get(("valid", conversion, None), 0.0) < vdd / 2:
            raise ValueError("conversion %d was not flagged valid" % conversion)
        code = assembly.assemble(decisions, assembly.NOMINAL)
        errors.append(abs(code - vin / LSB))
    return errors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vin, levels = read((folder / "run.log").read_text(errors="replace"))
    count = len({key[1] for key in levels if key[0] == "hi"})
    if count == 0:
        raise ValueError("the log gives no decisions")
    print("code_error_lsb = %.3f" % max(code_errors(vin, levels, vdd, count)))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print("codes_post: %s" % error, file=sys.stderr)
        sys.exit(1)
