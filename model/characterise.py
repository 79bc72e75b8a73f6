"""Stage parameters of the cyclic model from residues simulated at one corner."""

import numpy as np

from model import cyclic

PAIRS = ("a", "b")


def fit_pairs(samples):
    """Gain and DAC levels of pairs A and B by least squares.

    Each sample is (pair, v, d, residue) with pair 1 for A (odd positions) and 0 for B, v the
    differential voltage that the pair sampled, d its decision and residue what it gave:
    residue = gain v - dac[d]. The offset of a pair is carried in dac[0].
    """
    samples = list(samples)
    if not samples:
        raise ValueError("no residues to fit")
    pairs = {}
    for index, name in ((1, "a"), (0, "b")):
        rows = [(v, d, r) for pair, v, d, r in samples if pair == index]
        seen = {d for _, d, _ in rows}
        if seen != {-1, 0, 1}:
            raise ValueError("pair %s saw decisions %s, the fit needs -1, 0 and +1" % (name, sorted(seen)))
        matrix = np.zeros((len(rows), 4))
        target = np.zeros(len(rows))
        for k, (v, d, r) in enumerate(rows):
            matrix[k, 0] = v
            matrix[k, 2 + d] = -1.0
            target[k] = r
        solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
        if rank < 4:
            raise ValueError("pair %s: the residues do not fix gain and DAC levels" % name)
        pairs[name] = cyclic.Pair(gain=float(solution[0]), dac=tuple(float(x) for x in solution[1:]))
    return pairs["a"], pairs["b"]


def residue_samples(inputs, decision_sets, residue_sets):
    """(pair, v, d, residue) for every amplification of normal conversions of known inputs."""
    samples = []
    for vin, decisions, residues in zip(inputs, decision_sets, residue_sets):
        if len(residues) != cyclic.FIRST + 1 or len(decisions) < len(residues):
            raise ValueError("a conversion needs 12 residues and their decisions")
        previous = vin
        for j, residue in enumerate(residues):
            position = cyclic.FIRST - j
            samples.append((position % 2, previous, decisions[j], residue))
            previous = residue
    return samples
