import numpy as np
import pytest

from model import assembly
from model.cyclic import VREF, Converter, Pair, convert

CODES_PER_VOLT = 512 / VREF
RAW_PER_VOLT = 2 ** 13 / VREF


def ramp():
    return np.linspace(-0.99 * VREF, 0.99 * VREF, 2001)


def uniform(gain):
    pair = Pair(gain=gain)
    return Converter(pair_a=pair, pair_b=pair)


# IDEAL CONVERTER

def test_ideal_ramp():
    inputs = ramp()
    decisions, raw = convert(Converter(), inputs)
    assert decisions.shape == (len(inputs), 13)
    # The last decision leaves at most one raw LSB, which is 1/16 LSB at the output.
    assert np.max(np.abs(raw - inputs * RAW_PER_VOLT)) <= 1 + 1e-9
    codes = np.array([assembly.output_code(r) for r in raw])
    assert np.max(np.abs(codes - inputs * CODES_PER_VOLT)) <= 0.5 + 1 / 16 + 1e-9


def test_hand_worked_input():
    assert Converter().conversion(0.2) == [1, 0, -1, 0] * 3 + [1]


def test_redundancy_absorbs_comparator_offset():
    inputs = ramp()
    _, ideal = convert(Converter(), inputs)
    _, shifted = convert(Converter(trip_high=0.125 + 0.05, trip_low=-0.125 + 0.03), inputs)
    assert np.max(np.abs(shifted - ideal)) <= 2


# GAIN AND DAC ERRORS

@pytest.mark.parametrize("error", [0.01, -0.01])
def test_gain_error_moves_code_by_the_equations(error):
    gain = 2 * (1 + error)
    converter = uniform(gain)
    # v = Vref / g leaves a residue of exactly 0 after D0 = +1, so only D0 counts: the nominal raw code
    # is 4096 while the input is worth 4096 / (1 + error).
    inputs = np.array([VREF / gain, -VREF / gain, VREF / gain + VREF / gain ** 2])
    decisions, raw = convert(converter, inputs)
    assert list(decisions[0]) == [1] + [0] * 12
    assert list(raw) == [4096, -4096, 6144]
    ideal = inputs * RAW_PER_VOLT
    assert raw[0] - ideal[0] == pytest.approx(4096 * error / (1 + error))
    _, exact = convert(converter, inputs, converter.weights())
    assert exact == pytest.approx(ideal)


@pytest.mark.parametrize("first, second", [(0.004, -0.006), (-0.006, 0.004)])
def test_dac_errors_in_both_orders(first, second):
    converter = Converter(pair_a=Pair(dac=(-VREF + first, 0.0, VREF + second)),
                          pair_b=Pair(dac=(-VREF + second, 0.0, VREF + first)))
    inputs = ramp()
    _, nominal = convert(converter, inputs)
    _, exact = convert(converter, inputs, converter.weights())
    ideal = inputs * RAW_PER_VOLT
    assert np.max(np.abs(exact - ideal)) <= 1.1
    assert np.max(np.abs(nominal - ideal)) > 10
    # D0 = +1 subtracts dac_A[+1] = Vref + second at position 11, and nothing else changes when the
    # residue is exactly 0: the nominal code then reads the input high by second / 2.
    v = (VREF + second) / 2
    _, raw = convert(converter, [v])
    assert raw[0] == 4096
    assert raw[0] - v * RAW_PER_VOLT == pytest.approx(-second / 2 * RAW_PER_VOLT)


def test_weights_follow_the_pairs():
    pair = Pair(gain=2.02, dac=(-0.49, 0.001, 0.505))
    table = Converter(pair_a=pair, pair_b=Pair()).weights()
    assert table[11][1] == pytest.approx(RAW_PER_VOLT * (0.505 - 0.001) / 2.02)
    assert table[11][0] == pytest.approx(RAW_PER_VOLT * (-0.49 - 0.001) / 2.02)
    assert table[10][1] == pytest.approx(RAW_PER_VOLT * 0.5 / (2.02 * 2))
    assert Converter().weights() == assembly.NOMINAL


# CALIBRATION CONVERSION

def test_calibration_order_and_forced_code():
    decisions, positions = Converter().calibration(5, 1, 1)
    assert positions == [5, 4, 3, 2, 1, 0, 11, 10, 9, 8, 7, 6]
    assert decisions[0] == 1
    assert len(decisions) == 13
    _, positions = Converter().calibration(0, 1, 0)
    assert positions == [0] + list(range(11, 0, -1))


@pytest.mark.parametrize("sign, forced, residue", [(1, 0, 0.25), (1, 1, -0.25), (-1, -1, 0.25), (-1, 0, -0.25)])
def test_calibration_residues(sign, forced, residue):
    converter = Converter()
    assert converter.pair(7).amplify(sign * VREF / 4, forced) == pytest.approx(residue)
    decisions, _ = converter.calibration(7, sign, forced)
    assert decisions[1] == (1 if residue > 0 else -1)


def test_calibration_samples_the_pair_of_the_position():
    converter = Converter(pair_a=Pair(vfix=0.126), pair_b=Pair(vfix=0.124))
    odd, _ = converter.calibration(7, 1, 0)  # residue 0.252 on pair A
    even, _ = converter.calibration(6, 1, 0)  # residue 0.248 on pair B
    assert odd != even


def test_calibration_rejects_forced_code_off_range():
    with pytest.raises(ValueError):
        Converter().calibration(3, 1, -1)
    with pytest.raises(ValueError):
        Converter().calibration(3, -1, 1)
    with pytest.raises(ValueError):
        Converter().calibration(12, 1, 0)
    with pytest.raises(ValueError):
        Converter().calibration(3, 0, 0)
