import pytest

from model import assembly
from model.assembly import NOMINAL, assemble, output_code, raw_code, weights_from_deviations


def single(j, d):
    decisions = [0] * assembly.DECISIONS
    decisions[j] = d
    return decisions


# KNOWN ANSWERS

def test_zero():
    assert raw_code([0] * 13, NOMINAL) == 0
    assert assemble([0] * 13, NOMINAL) == 0


def test_positive_full_scale_saturates():
    assert raw_code([1] * 13, NOMINAL) == 8191
    assert assemble([1] * 13, NOMINAL) == 511


def test_negative_full_scale():
    assert raw_code([-1] * 13, NOMINAL) == -8191
    assert assemble([-1] * 13, NOMINAL) == -512


def test_full_scale_less_half_lsb():
    decisions = [1] * 10 + [0, 0, 0]  # R = 8191 - 7 = 8184, exactly 511.5
    assert raw_code(decisions, NOMINAL) == 8184
    assert assemble(decisions, NOMINAL) == 511
    decisions = [1] * 10 + [0, 0, -1]  # R = 8183, 511.44
    assert assemble(decisions, NOMINAL) == 511


def test_hand_worked_input():
    # 0.2 V: residues 0.2, -0.1, -0.2, 0.1, 0.2 ... repeat every four decisions.
    decisions = [1, 0, -1, 0] * 3 + [1]
    assert raw_code(decisions, NOMINAL) == 4096 - 1024 + 256 - 64 + 16 - 4 + 1
    assert assemble(decisions, NOMINAL) == 205  # 3277 / 16 = 204.81


def test_rounding_half_away_from_zero():
    assert output_code(8) == 1
    assert output_code(-8) == -1
    assert output_code(7.9) == 0
    assert output_code(-7.9) == 0
    assert output_code(24) == 2
    assert output_code(-24) == -2


# SCALE AND SIGN

def test_each_decision_weight():
    for j in range(12):
        assert raw_code(single(j, 1), NOMINAL) == 2 ** (12 - j)
        assert raw_code(single(j, -1), NOMINAL) == -(2 ** (12 - j))
    assert raw_code(single(12, 1), NOMINAL) == 1
    assert assemble(single(0, 1), NOMINAL) == 256
    assert assemble(single(5, 1), NOMINAL) == 8


def test_decision_order():
    # D0 is the most significant decision, so +1 then -1 differs from -1 then +1.
    assert raw_code([1, -1] + [0] * 11, NOMINAL) == 2048
    assert raw_code([-1, 1] + [0] * 11, NOMINAL) == -2048


def test_weight_table_by_position():
    deviations = [(0, 0)] * 12
    deviations[11] = (-32, 16)  # W_11[-1] 2 raw LSB wider, W_11[+1] 1 raw LSB wider
    table = weights_from_deviations(deviations)
    assert table[11] == (-4098.0, 4097.0)
    assert raw_code(single(0, 1), table) == 4097
    assert raw_code(single(0, -1), table) == -4098
    assert raw_code(single(1, 1), table) == 2048


def test_full_scale_saturates_with_weights_above_nominal():
    table = [(minus * 1.01, plus * 1.01) for minus, plus in NOMINAL]
    assert raw_code([1] * 13, table) > 8191 * 1.005
    assert assemble([1] * 13, table) == 511
    assert assemble([-1] * 13, table) == -512


# GARBLED INPUT

@pytest.mark.parametrize("decisions", [[0] * 12, [0] * 14, []])
def test_wrong_count_of_decisions(decisions):
    with pytest.raises(ValueError):
        raw_code(decisions, NOMINAL)


@pytest.mark.parametrize("bad", [2, -2, 0.5, None, "1", True])
def test_bad_decision(bad):
    decisions = [0] * 13
    decisions[4] = bad
    with pytest.raises(ValueError):
        raw_code(decisions, NOMINAL)


@pytest.mark.parametrize("table", [None, NOMINAL[:11], list(NOMINAL[:11]) + [(1.0,)],
                                   list(NOMINAL[:11]) + [(float("nan"), 1.0)]])
def test_missing_or_garbled_table(table):
    with pytest.raises(ValueError):
        raw_code([1] * 13, table)


def test_missing_deviations():
    with pytest.raises(ValueError):
        weights_from_deviations([(0, 0)] * 11)


def test_garbled_raw_code():
    with pytest.raises(ValueError):
        output_code(float("nan"))


def test_thermometer_pairs_give_each_decision():
    assert assembly.decision(True, True) == 1
    assert assembly.decision(False, True) == 0
    assert assembly.decision(False, False) == -1


def test_high_without_low_is_refused():
    with pytest.raises(ValueError):
        assembly.decision(True, False)
