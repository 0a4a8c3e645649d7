#!/usr/bin/env python3
"""Tap weights from the static levels"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import measure

TAPS = 12
DECK = Path(__file__).resolve().parents[1] / "benches" / "levels.sp"


class WeightError(ValueError):
    pass


def read_patterns(deck=DECK):
    """The tap bits of every operating point of the levels deck, bit k for tap k."""
    deck = Path(deck)
    if not deck.is_file():
        raise WeightError(f"{deck}: no such file")
    lines = deck.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("compose pattern values"):
            words = line.split()[3:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [int(word) for word in words]
    raise WeightError(f"{deck}: no pattern list")


def fit(levels, patterns):
    """Least-squares weight of each tap in volts, with the level of all taps at 0."""
    if len(levels) != len(patterns):
        raise WeightError(f"{len(levels)} levels for {len(patterns)} patterns")
    bits = np.array([[(word >> tap) & 1 for tap in range(TAPS)] + [1] for word in patterns], dtype=float)
    if np.linalg.matrix_rank(bits) < TAPS + 1:
        raise WeightError("the patterns do not set every tap apart")
    solution, *_ = np.linalg.lstsq(bits, np.asarray(levels, dtype=float), rcond=None)
    return solution[:TAPS]


def changes(base, moved):
    """Each tap's weight change in % of its own weight, and each pair k, 11-k's difference."""
    tap = 100 * (np.asarray(moved) - np.asarray(base)) / np.asarray(base)
    pair = [tap[k] - tap[TAPS - 1 - k] for k in range(TAPS // 2)]
    return tap, pair


def levels_of(path):
    _, table = measure.read_wrdata(Path(path), check_time=False, min_rows=2)
    return table[:, 0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", help="levels.dat of the run without the gradient")
    parser.add_argument("moved", help="levels.dat of the run with it")
    parser.add_argument("--deck", default=str(DECK))
    args = parser.parse_args(argv)
    try:
        patterns = read_patterns(args.deck)
        print(f"fitting {len(patterns)} levels of {args.base} and {args.moved}", file=sys.stderr)
        base = fit(levels_of(args.base), patterns)
        moved = fit(levels_of(args.moved), patterns)
    except (WeightError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    tap, pair = changes(base, moved)
    for k in range(TAPS):
        print(f"tap_{k}_change_pct = {tap[k]:.5f}")
    for k in range(TAPS // 2):
        print(f"pair_{k}_{TAPS - 1 - k}_difference_pct = {pair[k]:.5f}")
    print(f"pair_difference_worst_pct = {max(abs(value) for value in pair):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
