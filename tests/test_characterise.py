import math

import numpy as np
import pytest

from model import characterise, cyclic

LEVELS = {-1: np.linspace(-0.45, -0.02, 8), 0: np.linspace(-0.22, 0.22, 8), 1: np.linspace(0.02, 0.45, 8)}


def known_law(d, pair):
    gain = 1.992 if pair == "a" else 2.006
    level = {-1: -0.4987, 0: 0.0013, 1: 0.5009}[d]
    shifts = ((-1, 0.0004), (1, -0.0007)) if pair == "a" else ((-1, -0.0002), (1, 0.0011))
    return cyclic.Law(coefficients=(-level, gain, 0.003 * d, -0.021), shifts=shifts,
                      memory=0.0012 if pair == "a" else -0.0008)


def amplifications(befores=(-1, 0, 1)):
    steps = []
    for pair in ("a", "b"):
        for d in (-1, 0, 1):
            law = known_law(d, pair)
            for k, v in enumerate(LEVELS[d]):
                previous = befores[k % len(befores)]
                before = 0.3 * math.sin(7 * k + d)
                steps.append((pair, previous, d, float(v), law(float(v), previous, before), before))
    return steps


INPUTS = [(v, 0.9987 * v - 0.0006) for v in (-0.4, -0.1, 0.2, 0.45)]


def test_known_transfer_comes_back():
    stage = characterise.fit_stage(amplifications(), INPUTS)
    for pair in ("a", "b"):
        for d in (-1, 0, 1):
            found, known = stage.transfer(pair, d), known_law(d, pair)
            assert found.coefficients == pytest.approx(known.coefficients, abs=1e-9)
            for previous in (-1, 0, 1):
                assert found(0.1, previous, 0.2) == pytest.approx(known(0.1, previous, 0.2), abs=1e-12)
            assert found.memory == pytest.approx(known.memory, abs=1e-9)
    assert stage.sampling.gain == pytest.approx(0.9987, abs=1e-12)
    assert stage.sampling.offset == pytest.approx(-0.0006, abs=1e-12)
    assert stage.worst < 1e-12


def test_pairs_and_signs_in_both_orders():
    stage = characterise.fit_stage(amplifications(), INPUTS)
    assert stage.pair_a.gain == pytest.approx(1.992, abs=1e-9)
    assert stage.pair_b.gain == pytest.approx(2.006, abs=1e-9)
    assert stage.pair_a.dac[0] == pytest.approx(-0.4987, abs=1e-9)
    assert stage.pair_a.dac[2] == pytest.approx(0.5009, abs=1e-9)
    assert stage.transfer("a", 1)(0.3, 1) - stage.transfer("a", 1)(0.3, 0) == pytest.approx(-0.0007, abs=1e-9)
    assert stage.transfer("a", -1)(-0.3, -1) - stage.transfer("a", -1)(-0.3, 0) == pytest.approx(0.0004, abs=1e-9)
    assert stage.transfer("b", 0)(0.1, 1) - stage.transfer("b", 0)(0.1, 0) == pytest.approx(0.0011, abs=1e-9)


def test_bend_is_kept():
    stage = characterise.fit_stage(amplifications(), INPUTS)
    assert stage.transfer("b", 0).coefficients[3] == pytest.approx(-0.021, abs=1e-9)


def test_model_converts_with_the_stage():
    stage = characterise.fit_stage(amplifications(), INPUTS)
    converter = stage.converter(0.125, -0.125)
    decisions = converter.conversion(0.2)
    assert len(decisions) == 13 and decisions[0] == 1


def test_the_input_sample_has_its_own_shift():
    steps = []
    for pair, previous, d, v, _, before in amplifications():
        shifted = None if pair == "a" and previous == -1 else previous
        law = cyclic.Law(known_law(d, pair).coefficients, shifts=((None, 0.0008), (1, -0.0007)))
        steps.append((pair, shifted, d, v, law(v, shifted) if pair == "a" else known_law(d, pair)(v, previous, before),
                      before))
    stage = characterise.fit_stage(steps, INPUTS)
    assert stage.transfer("a", 0)(0.1, None) - stage.transfer("a", 0)(0.1, 0) == pytest.approx(0.0008, abs=1e-9)


def test_too_few_levels_fail():
    steps = [s for s in amplifications() if not (s[0] == "b" and s[2] == 1 and s[3] > 0.3)]
    with pytest.raises(ValueError, match="levels"):
        characterise.fit_stage(steps, INPUTS)


def test_garbled_values_fail():
    steps = amplifications()
    steps[5] = steps[5][:4] + (math.nan, 0.0)
    with pytest.raises(ValueError):
        characterise.fit_stage(steps, INPUTS)
    with pytest.raises(ValueError):
        characterise.fit_stage(amplifications() + [("c", 0, 0, 0.1, 0.2, 0.0)], INPUTS)
    with pytest.raises(ValueError):
        characterise.fit_stage(amplifications() + [("a", 2, 0, 0.1, 0.2, 0.0)], INPUTS)
    with pytest.raises(ValueError):
        characterise.fit_stage(amplifications(), [(0.1, 0.1)])
    with pytest.raises(ValueError):
        characterise.fit_stage([], INPUTS)


def test_inverse_gives_the_held_value_back():
    law = known_law(1, "a")
    for v in (0.05, 0.2, 0.44):
        assert law.inverse(law(v, -1, 0.3), -1, 0.3) == pytest.approx(v, abs=1e-12)
    assert law.inverse(law(0.2, -1), 1) != pytest.approx(0.2, abs=1e-4)
    assert law.inverse(law(0.2, -1, 0.4), -1, -0.4) != pytest.approx(0.2, abs=1e-4)
