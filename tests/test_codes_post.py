import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import codes_post  # noqa: E402

VDD = 1.2


def log(vin, conversions, valid=True):
    lines = ["vin_v = %g" % vin]
    for c, decisions in enumerate(conversions):
        for j, d in enumerate(decisions):
            lines.append("hi%d%d = %g" % (c, j, VDD if d == 1 else 0.0))
            lines.append("lo%d%d = %g" % (c, j, VDD if d >= 0 else 0.0))
        lines.append("valid%d = %g" % (c, VDD if valid else 0.0))
    return "\n".join(lines) + "\n"


def decisions_for(raw):
    """Non-redundant decisions (+1/-1 except the last) whose nominal raw code is RAW."""
    decisions = []
    remaining = raw
    for j in range(12):
        weight = 2 ** (12 - j)
        d = 1 if remaining > 0 else -1 if remaining < 0 else 0
        decisions.append(d)
        remaining -= d * weight
    decisions.append(max(-1, min(1, remaining)))
    return decisions


def test_known_code_error():
    decisions = decisions_for(205 * 16)
    vin, levels = codes_post.read(log(0.2, [decisions]))
    errors = codes_post.code_errors(vin, levels, VDD, 1)
    assert errors[0] == pytest.approx(0.2, abs=1e-6)


def test_factor_of_two_in_the_input_is_seen():
    decisions = decisions_for(205 * 16)
    vin, levels = codes_post.read(log(0.4, [decisions]))
    assert codes_post.code_errors(vin, levels, VDD, 1)[0] > 200


def test_swapped_sign_is_seen():
    decisions = [-d for d in decisions_for(205 * 16)]
    vin, levels = codes_post.read(log(0.2, [decisions]))
    assert codes_post.code_errors(vin, levels, VDD, 1)[0] > 400


def test_worst_of_two_in_either_order():
    good, bad = decisions_for(205 * 16), decisions_for(215 * 16)
    for order in ([good, bad], [bad, good]):
        vin, levels = codes_post.read(log(0.2, order))
        assert max(codes_post.code_errors(vin, levels, VDD, 2)) == pytest.approx(10.2, abs=1e-6)


def test_missing_decision_fails():
    text = log(0.2, [decisions_for(3280)])
    text = "\n".join(line for line in text.splitlines() if not line.startswith("lo07"))
    vin, levels = codes_post.read(text)
    with pytest.raises(ValueError):
        codes_post.code_errors(vin, levels, VDD, 1)


def test_missing_input_fails():
    text = log(0.2, [decisions_for(3280)]).replace("vin_v = 0.2\n", "")
    with pytest.raises(ValueError):
        codes_post.read(text)


def test_invalid_conversion_fails():
    vin, levels = codes_post.read(log(0.2, [decisions_for(3280)], valid=False))
    with pytest.raises(ValueError):
        codes_post.code_errors(vin, levels, VDD, 1)
