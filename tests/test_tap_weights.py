"""Tests of the tap weight fit"""

import numpy as np
import pytest

import tap_weights

WEIGHTS = np.array([-1, 2, 5, -6, -9, 9, 9, -9, -6, 5, 2, -1], dtype=float) * 9.375e-3


def write_levels(path, patterns, weights, offset=0.6):
    lines = []
    for index, word in enumerate(patterns):
        level = offset + sum(weights[k] for k in range(12) if (word >> k) & 1)
        lines.append(f"{index} {level:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_patterns_are_read_from_the_levels_deck():
    patterns = tap_weights.read_patterns()
    assert len(patterns) == 65
    assert patterns[0] == 2457 and patterns[-1] == 1638


def test_fit_recovers_known_weights():
    patterns = tap_weights.read_patterns()
    levels = [0.6 + sum(WEIGHTS[k] for k in range(12) if (word >> k) & 1) for word in patterns]
    assert tap_weights.fit(levels, patterns) == pytest.approx(WEIGHTS, abs=1e-12)


def test_pair_difference_has_the_sign_of_the_order(tmp_path, capsys):
    patterns = tap_weights.read_patterns()
    moved = WEIGHTS.copy()
    moved[2] *= 1.01
    moved[9] *= 0.995
    base = write_levels(tmp_path / "base.dat", patterns, WEIGHTS)
    shifted = write_levels(tmp_path / "moved.dat", patterns, moved)
    assert tap_weights.main([str(base), str(shifted)]) == 0
    out = capsys.readouterr().out
    assert "tap_2_change_pct = 1.00000" in out
    assert "tap_9_change_pct = -0.50000" in out
    assert "pair_2_9_difference_pct = 1.50000" in out
    assert "pair_difference_worst_pct = 1.50000" in out
    assert tap_weights.main([str(shifted), str(base)]) == 0
    assert "pair_2_9_difference_pct = -1.49261" in capsys.readouterr().out


def test_equal_changes_leave_no_pair_difference():
    tap, pair = tap_weights.changes(WEIGHTS, WEIGHTS * 1.02)
    assert tap == pytest.approx(np.full(12, 2.0))
    assert pair == pytest.approx(np.zeros(6), abs=1e-12)


def test_missing_short_or_garbled_input_fails(tmp_path):
    patterns = tap_weights.read_patterns()
    base = write_levels(tmp_path / "base.dat", patterns, WEIGHTS)
    assert tap_weights.main([str(base), str(tmp_path / "absent.dat")]) == 1
    short = write_levels(tmp_path / "short.dat", patterns[:40], WEIGHTS)
    assert tap_weights.main([str(base), str(short)]) == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(base.read_text().replace("3 ", "3 x", 1))
    assert tap_weights.main([str(base), str(garbled)]) == 1
    deck = tmp_path / "deck.sp"
    deck.write_text("* no patterns\n")
    assert tap_weights.main([str(base), str(base), "--deck", str(deck)]) == 1
    with pytest.raises(tap_weights.WeightError, match="set every tap apart"):
        tap_weights.fit([0.0] * 3, [1, 1, 1])
