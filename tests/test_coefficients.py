"""FIR tap set tests"""

import math

import numpy as np
import pytest

import coefficients

EXPECTED = [-1, 2, 5, -6, -9, 9, 9, -9, -6, 5, 2, -1]
TT = coefficients.RU


@pytest.fixture(scope="module")
def taps():
    return coefficients.quantize(coefficients.design())


def test_design_gives_expected_set(taps):
    assert taps.tolist() == EXPECTED
    assert int(np.sum(np.abs(taps))) == 64


def test_checks_pass(taps):
    coefficients.check(taps)


def test_gain_at_quarter_rate(taps):
    assert coefficients.response(taps, 0.25)[0] == pytest.approx(64 / math.sqrt(2), rel=1e-12)


def test_flipped_tap_fails_sign_check():
    flipped = list(EXPECTED)
    flipped[3] = -flipped[3]
    with pytest.raises(coefficients.CoefficientError, match="sign"):
        coefficients.check_signs(flipped)
    with pytest.raises(coefficients.CoefficientError):
        coefficients.check(flipped)


def test_end_taps_of_three_fail_reachability():
    wide_ends = [-3, 2, 5, -6, -9, 9, 9, -9, -6, 5, 2, -3]
    coefficients.check_signs(wide_ends)
    with pytest.raises(coefficients.CoefficientError, match="cannot be reached"):
        coefficients.check_reachable(wide_ends)


def test_centre_pair_checks():
    with pytest.raises(coefficients.CoefficientError, match="centre pair"):
        coefficients.check_centre([-1, 2, 5, -6, -9, 10, 8, -9, -6, 5, 2, -1])
    with pytest.raises(coefficients.CoefficientError, match="0.1 K"):
        coefficients.check_centre([-4, 5, 5, -6, -9, 5, 5, -9, -6, 5, 5, -4])


def test_quantize_keeps_total_when_remainders_are_uneven():
    rounded = coefficients.quantize([-0.1, 0.33, 0.57, 0.57, 0.33, -0.1])
    assert rounded.tolist() == [-3, 11, 18, 18, 11, -3]


def test_every_code_has_a_pattern(taps):
    for code in range(65):
        bits = coefficients.pattern_for_code(taps, code)
        units = sum(abs(tap) for tap, bit in zip(taps, bits) if (bit == 1) == (tap > 0))
        assert units == code


def test_ideal_references_follow_level_formula(taps):
    codes, levels = coefficients.static_levels(taps, TT, r_source=0.0, r_rail=0.0)
    expected = (2 * codes - 64) / (64 + 2 * TT / 100.0) * 1.2
    assert np.allclose(levels, expected, rtol=0, atol=1e-12)
    assert coefficients.level_deviation_pct(taps, TT, r_source=0.0, r_rail=0.0) < 1e-9


def test_swapped_references_give_same_deviation(taps):
    normal = coefficients.level_deviation_pct(taps, TT)
    swapped = coefficients.level_deviation_pct(taps, TT, vrefp=0.0, vrefn=1.2)
    assert 0.1 < normal < 0.3
    assert swapped == pytest.approx(normal, rel=1e-9)


def test_deviation_grows_with_lower_ru(taps):
    fast = coefficients.level_deviation_pct(taps, TT * 0.83)
    slow = coefficients.level_deviation_pct(taps, TT * 1.17)
    assert fast > coefficients.level_deviation_pct(taps, TT) > slow


def test_script_prints_values(capsys):
    assert coefficients.main(["--values"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["k"] == "64"
    assert [int(lines[f"tap_{k}"]) for k in range(12)] == EXPECTED
    assert 0.1 < float(lines["inl_pct_tt"]) < float(lines["inl_pct_ff_cold"])
