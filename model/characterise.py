"""Stage parameters of the cyclic model from the block characterisation at one corner."""

import math
from dataclasses import dataclass

import numpy as np

from model import cyclic

PAIRS = ("a", "b")
DECISIONS = (-1, 0, 1)
MIN_LEVELS = 7
LEVEL_SPACING = 0.005  # V; held values closer than this count as one level


@dataclass(frozen=True)
class Stage:
    sampling: cyclic.Sampling
    pair_a: cyclic.CharacterisedPair
    pair_b: cyclic.CharacterisedPair
    rms: float      # fit residue over every amplification, V
    worst: float

    def transfer(self, pair, d):
        return {"a": self.pair_a, "b": self.pair_b}[pair].laws[d + 1]

    def converter(self, trip_high, trip_low):
        return cyclic.Converter(trip_high=trip_high, trip_low=trip_low, pair_a=self.pair_a,
                                pair_b=self.pair_b, sampling=self.sampling)


def _checked(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError("%s is not a number" % what)
    return value


def fit_pair(rows):
    """Laws of one pair for d = -1, 0, +1 from rows (decision before, d, v, v next, v before).

    Each decision has its own cubic, which carries the gain, the DAC level and the bend of the OTA's
    gain over the swing. The decision before moves every law of the pair by the same shift, since it
    sets where the sampling pair's bottom plates start, whatever this pair subtracts, and the held
    value before adds one memory term for the pair. The commonest decision before is the reference
    and has no shift.
    """
    for d in DECISIONS:
        levels = {round(v / LEVEL_SPACING) for _, dd, v, _, _ in rows if dd == d}
        if len(levels) < MIN_LEVELS:
            raise ValueError("d = %+d: %d levels, the transfer needs %d" % (d, len(levels), MIN_LEVELS))
    befores = sorted({previous for previous, _, _, _, _ in rows}, key=lambda p: (p is not None, p))
    counts = {p: sum(1 for q, _, _, _, _ in rows if q == p) for p in befores}
    reference = max(befores, key=lambda p: (counts[p], p == 0))
    shifted = [p for p in befores if p != reference]

    matrix = np.zeros((len(rows), 13 + len(shifted)))
    target = np.zeros(len(rows))
    for k, (previous, d, v, v_next, before) in enumerate(rows):
        column = 4 * DECISIONS.index(d)
        matrix[k, column:column + 4] = [1.0, v, v * v, v ** 3]
        matrix[k, 12] = before
        if previous in shifted:
            matrix[k, 13 + shifted.index(previous)] = 1.0
        target[k] = v_next
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the levels do not fix the transfer")
    shifts = tuple((p, float(s)) for p, s in zip(shifted, solution[13:]))
    laws = tuple(cyclic.Law(coefficients=tuple(float(x) for x in solution[4 * k:4 * k + 4]), shifts=shifts,
                            memory=float(solution[12])) for k in range(3))
    residues = [laws[d + 1](v, previous, before) - v_next for previous, d, v, v_next, before in rows]
    return laws, residues


def fit_sampling(inputs):
    """Pair A's input-sampling transfer from (input, held) pairs, by least squares."""
    rows = [(_checked(vin, "an input"), _checked(held, "a held value")) for vin, held in inputs]
    if len({round(v, 4) for v, _ in rows}) < 2:
        raise ValueError("the input-sampling transfer needs two inputs at least")
    gain, offset = np.polyfit([v for v, _ in rows], [h for _, h in rows], 1)
    return cyclic.Sampling(gain=float(gain), offset=float(offset))


def fit_stage(steps, inputs):
    """Stage from amplifications (pair, decision before, d, v, v next, v before) and input samples (input, held)."""
    grouped = {pair: [] for pair in PAIRS}
    for pair, previous, d, v, v_next, before in steps:
        if pair not in grouped or d not in DECISIONS:
            raise ValueError("no pair %r with decision %r" % (pair, d))
        if previous not in DECISIONS + (None,):
            raise ValueError("no decision %r before" % (previous,))
        grouped[pair].append((previous, d, _checked(v, "a held value"), _checked(v_next, "a held value"),
                              _checked(before, "a held value")))
    pairs, residues = [], []
    for pair in PAIRS:
        try:
            laws, found = fit_pair(grouped[pair])
        except ValueError as error:
            raise ValueError("pair %s: %s" % (pair, error))
        pairs.append(cyclic.CharacterisedPair(laws=laws))
        residues += found
    residues = np.abs(residues)
    return Stage(sampling=fit_sampling(inputs), pair_a=pairs[0], pair_b=pairs[1],
                 rms=float(np.sqrt(np.mean(residues ** 2))), worst=float(residues.max()))
