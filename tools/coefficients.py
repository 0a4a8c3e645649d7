#!/usr/bin/env python3
"""FIR tap set design"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))

import bpsdm  # noqa: E402
from measure import inl_pct  # noqa: E402

LENGTH = 12
UNITS = 64
GRID_POINTS = 16001
PASS_HALF_WIDTH = 0.01
STOP_LOW = 0.1
STOP_HIGH = 0.4

RU = 3200.0
RU_CORNERS = {"tt": 1.0, "ff_cold": 0.83, "ss_hot": 1.17}
R_SOURCE = 1.0
R_RAIL = 0.03
R_LOAD = 100.0
VREFP = 1.2
VREFN = 0.0

REJECTION_BAND = (120e6, 140e6)


class CoefficientError(ValueError):
    pass


def design(length=LENGTH, points=GRID_POINTS):
    """Weighted least-squares symmetric bandpass at fs/4, frequencies in units of fs."""
    if length % 2:
        raise CoefficientError("the design handles even lengths only")
    freqs = np.linspace(0.0, 0.5, points)
    passband = np.abs(freqs - 0.25) <= PASS_HALF_WIDTH
    stopband = (freqs <= STOP_LOW) | (freqs >= STOP_HIGH)
    weight = (passband | stopband).astype(float)
    target = passband.astype(float)

    # fit the upper half, the lower half mirrors it
    offsets = np.arange(length // 2) + 0.5
    basis = 2.0 * np.cos(2 * np.pi * np.outer(freqs, offsets))
    root_weight = np.sqrt(weight)
    half, *_ = np.linalg.lstsq(basis * root_weight[:, None], target * root_weight, rcond=None)
    return np.concatenate((half[::-1], half))


def quantize(taps, units=UNITS):
    """Scale to sum |h| = units and round by largest remainder."""
    taps = np.asarray(taps, dtype=float)
    if not np.allclose(taps, taps[::-1], rtol=1e-9, atol=1e-12):
        raise CoefficientError("taps are not symmetric")
    if units % 2:
        raise CoefficientError("a symmetric set needs an even unit count")

    # round one half so that the mirror keeps the total
    half = np.abs(taps[len(taps) // 2:]) * units / np.sum(np.abs(taps))
    rounded = np.floor(half)
    short = int(round(units / 2 - rounded.sum()))
    order = np.argsort(-(half - rounded), kind="stable")
    rounded[order[:short]] += 1
    magnitudes = np.concatenate((rounded[::-1], rounded))
    result = (np.sign(taps) * magnitudes).astype(int)
    if np.sum(np.abs(result)) != units:
        raise CoefficientError(f"rounded set sums to {np.sum(np.abs(result))}, not {units}")
    return result


def ideal_signs(length):
    return np.sign(np.cos(np.pi * (np.arange(length) - (length - 1) / 2) / 2)).astype(int)


def check_signs(taps):
    taps = np.asarray(taps)
    wrong = np.flatnonzero(np.sign(taps) != ideal_signs(len(taps)))
    if len(wrong):
        raise CoefficientError(
            f"taps {wrong.tolist()} break the sign pattern, so the gain at fs/4 falls below K/sqrt(2)"
        )


def reachable_codes(taps):
    sums = {0}
    for magnitude in np.abs(np.asarray(taps, dtype=int)).tolist():
        sums |= {total + magnitude for total in sums}
    return sums


def check_reachable(taps):
    total = int(np.sum(np.abs(taps)))
    missing = sorted(set(range(total + 1)) - reachable_codes(taps))
    if missing:
        raise CoefficientError(f"codes D = {missing} cannot be reached")


def check_centre(taps):
    taps = np.asarray(taps, dtype=int)
    total = int(np.sum(np.abs(taps)))
    left, right = taps[len(taps) // 2 - 1], taps[len(taps) // 2]
    if left != right:
        raise CoefficientError(f"centre pair differs ({left} and {right})")
    if not 0.1 * total <= abs(left) <= 0.16 * total:
        raise CoefficientError(f"centre tap {abs(left)} outside 0.1 K to 0.16 K (K = {total})")


def check(taps):
    check_signs(taps)
    check_reachable(taps)
    check_centre(taps)


def response(taps, freqs):
    """Zero-phase amplitude, frequencies in units of fs."""
    taps = np.asarray(taps, dtype=float)
    offsets = np.arange(len(taps)) - (len(taps) - 1) / 2
    return np.cos(2 * np.pi * np.outer(np.atleast_1d(freqs), offsets)) @ taps


def rejection_db(taps, band=REJECTION_BAND, fs=bpsdm.FS, points=4001):
    """Shaped noise in band, unfiltered over filtered, the filter normalised at fs/4."""
    freqs = np.linspace(band[0], band[1], points)
    noise = np.abs(bpsdm.ntf_response(freqs, fs)) ** 2
    relative = response(taps, freqs / fs) / response(taps, 0.25)[0]
    return 10.0 * math.log10(np.sum(noise) / np.sum(noise * relative**2))


def pattern_for_code(taps, code):
    """One set of tap bits whose P side puts exactly code units on Vref+."""
    magnitudes = np.abs(np.asarray(taps, dtype=int)).tolist()

    # walk the subset sums back from the code
    reach = [{0}]
    for magnitude in magnitudes:
        reach.append(reach[-1] | {total + magnitude for total in reach[-1]})
    if code not in reach[-1]:
        raise CoefficientError(f"code {code} cannot be reached")
    chosen = [False] * len(magnitudes)
    remaining = code
    for k in range(len(magnitudes) - 1, -1, -1):
        if remaining not in reach[k]:
            chosen[k] = True
            remaining -= magnitudes[k]

    # a negative tap swaps its outputs, so its bit is the complement
    return [int(chosen[k] == (taps[k] > 0)) for k in range(len(taps))]


def solve_level(taps, bits, ru, r_source=R_SOURCE, r_rail=R_RAIL, vrefp=VREFP, vrefn=VREFN, r_load=R_LOAD):
    """Differential output of the resistor network for one set of tap bits."""
    taps = np.asarray(taps, dtype=int)
    series = r_source + r_rail
    nodes = ["outp", "outn"] if series == 0 else ["outp", "outn", "refp", "refn"]
    fixed = {"refp": vrefp, "refn": vrefn} if series == 0 else {}
    index = {name: k for k, name in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    current = np.zeros(len(nodes))

    def branch(a, b, g):
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += g
                if other in index:
                    conductance[index[node], index[other]] -= g
                else:
                    current[index[node]] += g * fixed[other]

    # stamp the references, the taps and the load
    if series > 0:
        fixed.update({"vrefp": vrefp, "vrefn": vrefn})
        branch("refp", "vrefp", 1.0 / series)
        branch("refn", "vrefn", 1.0 / series)
    for tap, bit in zip(taps.tolist(), bits):
        high = "outp" if (bit == 1) == (tap > 0) else "outn"
        low = "outn" if high == "outp" else "outp"
        branch(high, "refp", abs(tap) / ru)
        branch(low, "refn", abs(tap) / ru)
    branch("outp", "outn", 1.0 / r_load)

    voltages = np.linalg.solve(conductance, current)
    return float(voltages[index["outp"]] - voltages[index["outn"]])


def static_levels(taps, ru, **network):
    total = int(np.sum(np.abs(taps)))
    codes = np.arange(total + 1)
    levels = np.array([solve_level(taps, pattern_for_code(taps, code), ru, **network) for code in codes])
    return codes, levels


def level_deviation_pct(taps, ru, **network):
    codes, levels = static_levels(taps, ru, **network)
    return inl_pct(codes, levels)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Design and check the FIR tap set.")
    parser.add_argument("--values", action="store_true", help="print the results as name = value lines only")
    parser.add_argument("--ru", type=float, default=RU, help="unit resistor at tt, ohm")
    parser.add_argument("--r-source", type=float, default=R_SOURCE, help="reference source resistance, ohm")
    parser.add_argument("--r-rail", type=float, default=R_RAIL, help="on-chip rail resistance, ohm")
    args = parser.parse_args(argv)
    say = (lambda *_: None) if args.values else print

    try:
        say(f"designing {LENGTH} taps on {GRID_POINTS} grid points")
        exact = design()
        say("least-squares taps: " + " ".join(f"{value:+.5f}" for value in exact))

        taps = quantize(exact)
        total = int(np.sum(np.abs(taps)))
        say("rounded taps: " + " ".join(str(value) for value in taps))

        say("checking sign pattern, reachable codes and centre pair")
        check(taps)

        gain = response(taps, 0.25)[0]
        if abs(gain - total / math.sqrt(2)) > 1e-9 * total:
            raise CoefficientError(f"gain at fs/4 is {gain:.6f}, not K/sqrt(2)")
        rejection = rejection_db(taps)

        network = {"r_source": args.r_source, "r_rail": args.r_rail}
        deviations = {}
        for corner, factor in RU_CORNERS.items():
            say(f"solving {total + 1} static levels at {corner} (Ru = {args.ru * factor:.0f} ohm)")
            deviations[corner] = level_deviation_pct(taps, args.ru * factor, **network)
    except CoefficientError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.values:
        for k, value in enumerate(taps):
            print(f"tap_{k} = {value}")
        print(f"k = {total}")
        print(f"gain_fs4 = {gain:.6f}")
        print(f"rejection_db = {rejection:.3f}")
        for corner, value in deviations.items():
            print(f"inl_pct_{corner} = {value:.4f}")
        return 0

    print()
    print("taps      " + " ".join(f"{value:3d}" for value in taps))
    print(f"K         {total}")
    print(f"gain fs/4 {gain:.4f} (K/sqrt(2) = {total / math.sqrt(2):.4f})")
    print(f"120 to 140 MHz shaped noise, filtered against unfiltered: {rejection:.2f} dB")
    print(f"static levels, {args.r_source:g} ohm references and {args.r_rail:g} ohm rails:")
    for corner, factor in RU_CORNERS.items():
        print(f"  {corner:8s} Ru = {args.ru * factor:6.0f} ohm  {deviations[corner]:.4f} %FS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
