import math
from numbers import Real

POSITIONS = 12
DECISIONS = POSITIONS + 1
DEVIATION_UNIT = 1 / 16  # raw LSB for one step of a stored deviation
OUTPUT_MIN = -512
OUTPUT_MAX = 511


def position(j):
    """Position l = 11 - j of the amplification that decision j feeds."""
    if not 0 <= j < POSITIONS:
        raise ValueError("decision %d feeds no amplification" % j)
    return POSITIONS - 1 - j


def nominal_weights():
    """Weight table W_l[-1] = -2^(l+1), W_l[+1] = 2^(l+1), as pairs (minus, plus) indexed by l."""
    return tuple((-2.0 ** (l + 1), 2.0 ** (l + 1)) for l in range(POSITIONS))


NOMINAL = nominal_weights()


def weights_from_deviations(deviations):
    """Weight table from twelve pairs (minus, plus) of deviations from nominal, in 1/16 raw LSB."""
    checked = _check_table(deviations)
    return tuple((nominal_minus + minus * DEVIATION_UNIT, nominal_plus + plus * DEVIATION_UNIT)
                 for (nominal_minus, nominal_plus), (minus, plus) in zip(NOMINAL, checked))


def decision(high, low):
    """d from the thermometer pair of the comparators at +Vref/4 (high) and -Vref/4 (low)."""
    if high and not low:
        raise ValueError("the high comparator is set while the low one is clear")
    return 1 if high else 0 if low else -1


def raw_code(decisions, weights):
    """R = sum over j < 12 of W_l[d_j] with l = 11 - j and W_l[0] = 0, plus d_12 at weight 1.

    With the nominal table this is R = sum_j d_j 2^(12 - j), and the input is about R Vref / 2^13.
    """
    decisions = _check_decisions(decisions)
    table = _check_table(weights)
    total = 0.0
    for j, d in enumerate(decisions[:POSITIONS]):
        if d:
            minus, plus = table[position(j)]
            total += plus if d > 0 else minus
    return total + decisions[-1]


def output_code(raw):
    """10-bit output: R / 16 rounded half away from zero, saturated to -512 ... 511."""
    if not isinstance(raw, Real) or not math.isfinite(raw):
        raise ValueError("raw code %r is not a number" % (raw,))
    scaled = raw / 16
    rounded = int(math.copysign(math.floor(abs(scaled) + 0.5), scaled))
    return min(max(rounded, OUTPUT_MIN), OUTPUT_MAX)


def assemble(decisions, weights):
    return output_code(raw_code(decisions, weights))


def _check_decisions(decisions):
    decisions = list(decisions)
    if len(decisions) != DECISIONS:
        raise ValueError("%d decisions, a conversion has %d" % (len(decisions), DECISIONS))
    for d in decisions:
        if isinstance(d, bool) or not isinstance(d, Real) or d not in (-1, 0, 1):
            raise ValueError("decision %r is not -1, 0 or +1" % (d,))
    return [int(d) for d in decisions]


def _check_table(table):
    if table is None:
        raise ValueError("no weight table")
    rows = list(table)
    if len(rows) != POSITIONS:
        raise ValueError("weight table has %d positions, the converter has %d" % (len(rows), POSITIONS))
    checked = []
    for l, row in enumerate(rows):
        pair = tuple(row)
        if len(pair) != 2 or not all(isinstance(w, Real) and math.isfinite(w) for w in pair):
            raise ValueError("position %d of the weight table is not two numbers: %r" % (l, row))
        checked.append(pair)
    return checked
