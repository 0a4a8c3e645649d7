#!/usr/bin/env python3
"""Model parameters from the block runs"""

import argparse
import math
import re
import sys
from pathlib import Path

import wires

TAPS = 12
UNITS = [1, 2, 5, 6, 9, 9, 9, 9, 6, 5, 2, 1]
NEGATIVE = {0, 3, 4, 7, 8, 11}
TRIM_TAP = 5
EDGE_TAP = 6
TRIM_SPAN = 126 / 64
EDGE_UP = 4.8e-9
EDGE_DOWN = 9.8e-9
FEED_OHM = 1.0
LOAD_OHM = 100.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s+from=.*)?\s*$")
LEG_LINE = re.compile(rf"^(base|tap) level=({NUMBER}) code=(\d+)(?: tap=(\d+))?\s*$")
CURRENT_LINE = re.compile(rf"^current_([pn]) = ({NUMBER})\s*$")


class ParameterError(ValueError):
    pass


def _finite(name, value):
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    return value


def read_figures(path):
    """name = number lines of an ngspice log; a name twice is an error."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            if name in figures:
                raise ParameterError(f"{path}: {name} printed twice")
            figures[name] = _finite(name, value)
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ParameterError(f"{source}: missing {', '.join(missing)}")
    return [figures[name] for name in names]


def read_legs(path):
    """Side currents of the leg run, keyed by (kind, level, code, tap)."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    currents = {}
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        if not line.startswith(("base level", "tap level")):
            continue
        match = LEG_LINE.match(line)
        if not match:
            raise ParameterError(f"{path}: unreadable line: {line.strip()[:80]!r}")
        kind, level, code, tap = match.groups()
        key = (kind, round(float(level), 6), int(code), None if tap is None else int(tap))
        if key in currents:
            raise ParameterError(f"{path}: {line.strip()} repeated")

        # the two sides' currents follow on the next two lines
        values = {}
        for follower in lines[number + 1:number + 3]:
            current = CURRENT_LINE.match(follower.strip())
            if current:
                values[current.group(1)] = _finite("current", float(current.group(2)))
        if set(values) != {"p", "n"}:
            raise ParameterError(f"{path}: {line.strip()} is not followed by current_p and current_n")
        currents[key] = (values["p"], values["n"])
    return currents


def leg_pair(delta_1, delta_2, level_1, level_2, v_refp, v_refn):
    """Pfet and nfet path conductances of a leg from the current change when it turns from Vref- to Vref+.

    The change at output level v is g_high * (v_refp - v) - g_low * (v_refn - v).
    """
    slope = (delta_1 - delta_2) / (level_2 - level_1)
    intercept = delta_1 + level_1 * slope
    g_high = (intercept - slope * v_refn) / (v_refp - v_refn)
    return g_high, g_high - slope


def fit_legs(currents, v_refp, v_refn):
    """Every leg's g_high and g_low, the trim ladder's conductance, and the base-current residual."""
    levels = sorted({key[1] for key in currents})
    if len(levels) != 2:
        raise ParameterError(f"the leg run needs two output levels, found {levels}")

    def current(kind, level, code, tap=None):
        key = (kind, level, code, tap)
        if key not in currents:
            raise ParameterError(f"the leg run has no {kind} line at level {level}, code {code}, tap {tap}")
        return currents[key]

    def change(level, code, tap):
        base = current("base", level, code)
        flipped = current("tap", level, code, tap)
        return flipped[0] - base[0], flipped[1] - base[1]

    legs = {}
    for tap in range(TAPS):
        codes = (0, 63) if tap == TRIM_TAP else (0,)
        by_level = []
        for level in levels:
            # the trim's share changes sign between codes 0 and 63, so their mean is the tap alone
            changes = [change(level, code, tap) for code in codes]
            by_level.append(tuple(sum(c[side] for c in changes) / len(changes) for side in (0, 1)))
        side_a, side_b = (1, 0) if tap in NEGATIVE else (0, 1)
        legs[f"{tap}a"] = leg_pair(by_level[0][side_a], by_level[1][side_a], levels[0], levels[1],
                                   v_refp, v_refn)
        high_b, low_b = leg_pair(-by_level[0][side_b], -by_level[1][side_b], levels[0], levels[1],
                                 v_refp, v_refn)
        legs[f"{tap}b"] = (high_b, low_b)

    # trim ladder from the change of tap 5's step between codes 63 and 0
    spans = []
    for level in levels:
        top, bottom = change(level, 63, TRIM_TAP), change(level, 0, TRIM_TAP)
        spans.append(((top[0] - bottom[0]) - (top[1] - bottom[1])) / 2)
    g_trim = sum(spans) / len(spans) / ((v_refp - v_refn) * TRIM_SPAN)

    for name, (high, low) in legs.items():
        if not (high > 0 and low > 0):
            raise ParameterError(f"leg {name} fits to g_high {high:.4g} S, g_low {low:.4g} S")
    if not g_trim > 0:
        raise ParameterError(f"the trim ladder fits to {g_trim:.4g} S")

    # base currents at code 0 from the fitted legs, every tap at bit 0
    residual = 0.0
    for level in levels:
        predicted = [0.0, 0.0]
        for tap in range(TAPS):
            positive = tap not in NEGATIVE
            high_a, low_a = legs[f"{tap}a"]
            high_b, low_b = legs[f"{tap}b"]
            predicted[0 if positive else 1] += low_a * (v_refn - level)
            predicted[1 if positive else 0] += high_b * (v_refp - level)
        predicted[0] += g_trim * ((63 / 64) * (v_refp - level) + (1 / 64) * (v_refn - level))
        predicted[1] += g_trim * (v_refn - level)
        measured = current("base", level, 0)
        residual = max(residual, *(abs(predicted[side] - measured[side]) for side in (0, 1)))
    return legs, g_trim, residual


def fit_edges(figures):
    """Clock-to-step delay, rise-fall skew and charge a unit toggle, from the tap 6 run."""
    names = ["level_0", "level_1", "level_2", "area_up", "area_down",
             "charge_p_up", "charge_p_down", "charge_n_up", "charge_n_down"]
    level_0, level_1, level_2, area_up, area_down, p_up, p_down, n_up, n_down = need(figures, names, "edge run")
    step_up, step_down = level_0 - level_1, level_1 - level_2
    if abs(step_up) < 1e-3 or abs(step_down) < 1e-3:
        raise ParameterError(f"tap {EDGE_TAP} steps by {step_up:.3g} and {step_down:.3g} V, too little to time")
    if step_up * step_down > 0:
        raise ParameterError("tap 6's two steps go the same way")

    # an ideal step late by t leaves an area of (before - after) * t against the final level
    t_up = EDGE_UP + area_up / step_up
    t_down = EDGE_DOWN + area_down / step_down
    units = UNITS[EDGE_TAP]

    # source currents are into the source, so charge drawn from a reference is their negative
    return {
        "t_edge": 0.5 * ((t_up - EDGE_UP) + (t_down - EDGE_DOWN)),
        "t_skew": (t_up - EDGE_UP) - (t_down - EDGE_DOWN),
        "q_edge_p": -0.5 * (p_up + p_down) / units,
        "q_edge_n": -0.5 * (n_up + n_down) / units,
        "step_v": -step_up,
    }


def read_rails(path):
    """Resistance in ohm that the tap drivers share on vrefp and vrefn, from the core's netlist."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        values = wires.figures(path, ("vrefp", "vrefn"))
    except wires.WireError as error:
        raise ParameterError(str(error)) from None
    return values["rail_vrefp_mohm"] * 1e-3, values["rail_vrefn_mohm"] * 1e-3


def parameter_text(values, header):
    lines = [f"# {line}" for line in header]
    for name, value in values.items():
        lines.append(f"{name} {value:.9e}")
    return "\n".join(lines) + "\n"


def fitted(args):
    v_refp, v_refn = args.vrefp, args.vrefn
    if not v_refp > v_refn:
        raise ParameterError("Vref+ must lie above Vref-")
    legs, g_trim, residual = fit_legs(read_legs(args.legs), v_refp, v_refn)
    edges = fit_edges(read_figures(args.edges))
    offset_mv, noise_uv = 0.0, 0.0
    if args.offset is not None:
        offset_mv, failed = need(read_figures(args.offset), ["offset_mv", "range_failed"], "offset run")
        if failed != 0:
            raise ParameterError("the comparator's offset lies outside the bisection range")
    if args.noise is not None:
        (noise_uv,) = need(read_figures(args.noise), ["total_noise_uv"], "noise run")
    rail_p, rail_n = read_rails(args.rails)

    values = {}
    for name, (high, low) in legs.items():
        values[f"g_high_{name}"] = high
        values[f"g_low_{name}"] = low
    values.update({
        "g_trim": g_trim,
        "q_edge_p": edges["q_edge_p"] * args.charge_scale,
        "q_edge_n": edges["q_edge_n"] * args.charge_scale,
        "t_edge": edges["t_edge"],
        "t_skew": edges["t_skew"],
        "v_refp": v_refp,
        "v_refn": v_refn,
        "r_feed_p": args.feed * FEED_OHM + rail_p,
        "r_feed_n": args.feed * FEED_OHM + rail_n,
        "r_load": LOAD_OHM,
        "comp_offset": offset_mv * 1e-3,
        "comp_noise": noise_uv * 1e-6,
        "comp_seed": float(args.seed),
    })
    for name, value in values.items():
        _finite(name, value)
    header = [f"generated by tools/model_params.py from the block runs of {args.corner}",
              f"leg fit residual {residual * 1e6:.3f} uA, tap 6 step {edges['step_v'] * 1e3:.2f} mV"]
    return values, header, residual


def nominal():
    """Hand values at tt: Ru of 3201 ohm, pfet 4 % and nfet 2 % of Ru a unit, no edge terms."""
    unit_ohm = 3201.0
    values = {}
    for tap in range(TAPS):
        for side in "ab":
            values[f"g_high_{tap}{side}"] = UNITS[tap] / (unit_ohm * 1.04)
            values[f"g_low_{tap}{side}"] = UNITS[tap] / (unit_ohm * 1.02)
    values.update({"g_trim": 1 / (5 * unit_ohm), "q_edge_p": 0.0, "q_edge_n": 0.0, "t_edge": 0.5e-9,
                   "t_skew": 0.0, "v_refp": 1.2, "v_refn": 0.0, "r_feed_p": 1.0114, "r_feed_n": 1.0108,
                   "r_load": LOAD_OHM, "comp_offset": 0.0, "comp_noise": 0.0, "comp_seed": 1.0})
    return values, ["generated by tools/model_params.py nominal: hand values at tt, for the model's own test"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the model's parameter file.")
    commands = parser.add_subparsers(dest="command", required=True)
    fit = commands.add_parser("fit", help="parameters from the block runs of one corner or sample")
    fit.add_argument("--legs", required=True)
    fit.add_argument("--edges", required=True)
    fit.add_argument("--offset", help="comparator offset run; without it the model's comparator has none")
    fit.add_argument("--noise", help="comparator noise run; without it the model's comparator is silent")
    fit.add_argument("--rails", default="build/extracted/cuasdac_core_wired.spice",
                     help="the core's netlist with the resistance of vrefp and vrefn")
    fit.add_argument("--vrefp", type=float, default=1.2)
    fit.add_argument("--vrefn", type=float, default=0.0)
    fit.add_argument("--seed", type=int, default=1)
    fit.add_argument("--corner", default="one corner")
    fit.add_argument("--feed", type=float, default=1.0, help="scale of the 1 ohm reference feeds")
    fit.add_argument("--charge-scale", type=float, default=1.0, help="scale of the edge charge")
    fit.add_argument("--out", required=True)
    plain = commands.add_parser("nominal", help="hand values for the model's own test")
    plain.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "fit":
            values, header, residual = fitted(args)
            print(f"leg_fit_residual_ua = {residual * 1e6:.6g}")
            for name in ("t_edge", "t_skew", "q_edge_p", "q_edge_n", "g_trim", "comp_offset", "comp_noise"):
                print(f"# {name} {values[name]:.6g}")
        else:
            values, header = nominal()
        Path(args.out).write_text(parameter_text(values, header))
        print(f"wrote {args.out} ({len(values)} parameters)")
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
