import pytest

from model import characterise, cyclic


def simulated(converter, inputs):
    """Decisions and residues of an ideal-comparator run of CONVERTER, as the convert bench reads them."""
    decision_sets, residue_sets = [], []
    for vin in inputs:
        v, decisions, residues = vin, [], []
        for position in range(cyclic.FIRST, -1, -1):
            d = converter.decide(v)
            v = converter.pair(position).amplify(v, d)
            decisions.append(d)
            residues.append(v)
        decision_sets.append(decisions + [converter.decide(v)])
        residue_sets.append(residues)
    return decision_sets, residue_sets


INPUTS = [-0.45, -0.31, -0.165, -0.035, 0.075, 0.26, 0.355, 0.45]


def test_known_pairs_come_back():
    pair_a = cyclic.Pair(gain=1.996, dac=(-0.4991, 0.0012, 0.4987))
    pair_b = cyclic.Pair(gain=2.004, dac=(-0.5006, -0.0009, 0.5011))
    converter = cyclic.Converter(pair_a=pair_a, pair_b=pair_b)
    decisions, residues = simulated(converter, INPUTS)
    fitted_a, fitted_b = characterise.fit_pairs(characterise.residue_samples(INPUTS, decisions, residues))
    assert fitted_a.gain == pytest.approx(1.996, abs=1e-9)
    assert fitted_b.gain == pytest.approx(2.004, abs=1e-9)
    assert fitted_a.dac == pytest.approx(pair_a.dac, abs=1e-9)
    assert fitted_b.dac == pytest.approx(pair_b.dac, abs=1e-9)


def test_pairs_are_not_swapped():
    pair_a = cyclic.Pair(gain=1.9)
    converter = cyclic.Converter(pair_a=pair_a)
    decisions, residues = simulated(converter, INPUTS)
    fitted_a, fitted_b = characterise.fit_pairs(characterise.residue_samples(INPUTS, decisions, residues))
    assert fitted_a.gain == pytest.approx(1.9, abs=1e-9)
    assert fitted_b.gain == pytest.approx(2.0, abs=1e-9)


def test_dac_sign_follows_the_decision():
    pair_b = cyclic.Pair(dac=(-0.45, 0.0, 0.55))
    converter = cyclic.Converter(pair_b=pair_b)
    decisions, residues = simulated(converter, INPUTS)
    _, fitted_b = characterise.fit_pairs(characterise.residue_samples(INPUTS, decisions, residues))
    assert fitted_b.dac[0] == pytest.approx(-0.45, abs=1e-9)
    assert fitted_b.dac[2] == pytest.approx(0.55, abs=1e-9)


def test_missing_decision_value_fails():
    samples = [(1, 0.1 * k, 0, 0.2 * k) for k in range(5)] + [(0, 0.1, 1, -0.3)]
    with pytest.raises(ValueError):
        characterise.fit_pairs(samples)


def test_short_residue_list_fails():
    with pytest.raises(ValueError):
        characterise.residue_samples([0.1], [[0] * 13], [[0.0] * 11])


def test_no_samples_fail():
    with pytest.raises(ValueError):
        characterise.fit_pairs([])
