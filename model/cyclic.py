from dataclasses import dataclass

import numpy as np

from model import assembly

VREF = 0.5  # V, differential, refp - refn
VFIX = VREF / 4
FIRST = assembly.POSITIONS - 1  # position of the first amplification
RAW_PER_VOLT = 2 ** 13 / VREF


@dataclass(frozen=True)
class Pair:
    """One capacitor pair around the OTA: v' = gain v - dac[d] + offset."""

    gain: float = 2.0
    dac: tuple = (-VREF, 0.0, VREF)  # dac[d] for d = -1, 0, +1
    offset: float = 0.0
    vfix: float = VFIX  # what Csa holds after a calibration sample, as a differential input

    def amplify(self, v, d, previous=None, before=0.0):
        return self.gain * v - self.dac[d + 1] + self.offset


@dataclass(frozen=True)
class Law:
    """v' = c0 + c1 v + c2 v^2 + c3 v^3 + shift + memory v_before.

    The shift is set by the decision before, that of the other pair's last amplification, whose DAC
    levels the sampling pair's bottom plates still hold when they meet the residue; None stands for
    the input sample. v_before is the held value that the other pair amplified to give v (0 for the
    input sample, after the idle OTA), and the memory term carries the slow tail of that step.
    """

    coefficients: tuple
    shifts: tuple = ()  # (decision before, shift in V)
    memory: float = 0.0

    def __call__(self, v, previous=None, before=0.0):
        c0, c1, c2, c3 = self.coefficients
        return (c0 + c1 * v + c2 * v ** 2 + c3 * v ** 3 + dict(self.shifts).get(previous, 0.0)
                + self.memory * before)

    def inverse(self, v_next, previous=None, before=0.0):
        """The held v that gives V_NEXT, by Newton's method from the linear estimate."""
        c0, c1, c2, c3 = self.coefficients
        v = (v_next - c0) / c1
        for _ in range(30):
            step = (self(v, previous, before) - v_next) / (c1 + 2 * c2 * v + 3 * c3 * v * v)
            v -= step
            if abs(step) < 1e-12:
                return v
        raise ValueError("no held value gives %g" % v_next)


@dataclass(frozen=True)
class CharacterisedPair:
    """A pair whose transfer for each decision is a Law measured on the transistors."""

    laws: tuple  # Law for d = -1, 0, +1
    vfix: float = VFIX

    def amplify(self, v, d, previous=None, before=0.0):
        return self.laws[d + 1](v, previous, before)

    @property
    def gain(self):
        return self.laws[1].coefficients[1]

    @property
    def dac(self):
        return tuple(-law.coefficients[0] for law in self.laws)


@dataclass(frozen=True)
class Sampling:
    """What pair A holds for a differential input v: gain v + offset."""

    gain: float = 1.0
    offset: float = 0.0

    def __call__(self, v):
        return self.gain * v + self.offset


@dataclass(frozen=True)
class Converter:
    trip_high: float = VREF / 4
    trip_low: float = -VREF / 4
    pair_a: Pair = Pair()  # odd positions 11, 9 ... 1
    pair_b: Pair = Pair()  # even positions 10, 8 ... 0
    sampling: Sampling = Sampling()

    def pair(self, position):
        return self.pair_a if position % 2 else self.pair_b

    def decide(self, v):
        if v > self.trip_high:
            return 1
        if v > self.trip_low:
            return 0
        return -1

    def run(self, v, positions, first=None):
        """Decisions along POSITIONS from the sampled input v, and a last decision at the end."""
        decisions = []
        previous, before = None, 0.0
        for k, position in enumerate(positions):
            d = first if k == 0 and first is not None else self.decide(v)
            decisions.append(d)
            v, before = self.pair(position).amplify(v, d, previous, before), v
            previous = d
        decisions.append(self.decide(v))
        return decisions

    def conversion(self, v):
        """Thirteen decisions of a normal conversion of the differential input v (V).

        D0 is taken on the input itself, which the comparators see through their mux, and pair A
        then amplifies what it sampled.
        """
        return self.run(self.sampling(v), range(FIRST, -1, -1), first=self.decide(v))

    def calibration(self, position, sign, forced):
        """Decisions and positions of a conversion that measures POSITION.

        The pair of the position samples Vfix = sign Vref / 4 and amplifies it with the FORCED code in
        place of D0. The conversion goes on with positions l-1 ... 0, 11 ... l+1 and a last decision.
        A forced code of 0 or +1 goes with sign +1, and -1 or 0 with sign -1, so every residue stays
        at about +/-Vref / 2.
        """
        if not 0 <= position <= FIRST:
            raise ValueError("no position %r" % (position,))
        allowed = {1: (0, 1), -1: (-1, 0)}
        if sign not in allowed:
            raise ValueError("Vfix sign must be +1 or -1, not %r" % (sign,))
        if forced not in allowed[sign]:
            raise ValueError("forced code %r does not go with Vfix sign %+d" % (forced, sign))
        positions = [position] + list(range(position - 1, -1, -1)) + list(range(FIRST, position, -1))
        return self.run(sign * self.pair(position).vfix, positions, first=forced), positions

    def weights(self):
        """The weight table that these pairs imply, in raw LSB.

        Solving v' = g v - dac[d] + offset back to the input gives the decision at position l the
        weight (dac_l[d] - dac_l[0]) / G_l with G_l the product of the gains of positions 11 ... l.
        The dac_l[0] and offset terms add up to a fixed code offset, which no table holds.
        """
        table = []
        product = 1.0
        for position in range(FIRST, -1, -1):
            pair = self.pair(position)
            product *= pair.gain
            zero = pair.dac[1]
            table.append((RAW_PER_VOLT * (pair.dac[0] - zero) / product,
                          RAW_PER_VOLT * (pair.dac[2] - zero) / product))
        return tuple(reversed(table))


def convert(converter, inputs, weights=assembly.NOMINAL):
    """Decisions (one row of thirteen a conversion) and raw codes of a list of inputs in V."""
    decisions = np.array([converter.conversion(float(v)) for v in inputs], dtype=int)
    decisions = decisions.reshape(-1, assembly.DECISIONS)
    raw = np.array([assembly.raw_code(row, weights) for row in decisions])
    return decisions, raw
