#!/usr/bin/env python3
"""Resistance gradient on the drawn core"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

UNIT_MODEL = "sky130_fd_pr__res_high_po_2p85"
LENGTH = re.compile(r"^l=([-+0-9.eE]+)$")


class GradientError(ValueError):
    pass


def net_of(node):
    return node.split("__", 1)[0]


def extracted_name(layout_name):
    """The name that the extraction gives a net of the layout script's unit table."""
    if re.fullmatch(r"t[pn]_rn", layout_name):
        return "vrefn"
    if re.fullmatch(r"t[pn]_\w+", layout_name):
        return "x" + layout_name
    return layout_name


def read_units(path):
    """Column positions in um of every unit, by the pair of nets at its ends."""
    path = Path(path)
    if not path.is_file():
        raise GradientError(f"{path}: no such file")
    places = defaultdict(list)
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 6:
            raise GradientError(f"{path}:{number}: expected a column, x and four nets")
        try:
            x = float(words[1])
        except ValueError:
            raise GradientError(f"{path}:{number}: x is not a number") from None
        for pair in (words[2:4], words[4:6]):
            nets = frozenset(extracted_name(name) for name in pair)
            if nets != {"vss"}:
                places[nets].append(x)
    if not places:
        raise GradientError(f"{path}: no units")
    return places


def unit_nets(netlist_lines):
    """The pair of nets at the ends of every unit in the netlist."""
    pairs = []
    for line in netlist_lines:
        words = line.split()
        if words and words[0].upper().startswith("X") and UNIT_MODEL in words:
            pairs.append(frozenset(net_of(node) for node in words[1:3]))
    return pairs


def renamed(places, pairs):
    """The table's places with each net that the extraction left unnamed given its extracted name.

    The middle node of two units in series has no name in the schematic once LVS merges them, so
    it is found as the table's net with the same neighbours through units."""
    def neighbours(keys):
        found = defaultdict(set)
        for nets in keys:
            for net in nets:
                found[net] |= nets - {net}
        return found

    # Name a chain of such nodes from its named ends inwards
    table, extracted = neighbours(places), neighbours(pairs)
    unnamed = [net for net in extracted if net not in table]
    names = {}
    while unnamed:
        left = []
        for net in unnamed:
            known = {names.get(other, other) for other in extracted[net] if other in table or other in names}
            matches = [other for other in table if other not in extracted and other not in names.values()
                       and len(table[other]) == len(extracted[net]) and known <= table[other]]
            if len(matches) == 1:
                names[net] = matches[0]
            else:
                left.append(net)
        if len(left) == len(unnamed):
            raise GradientError(f"net {left[0]}: no single net of the table has its neighbours")
        unnamed = left
    names = {table_name: net for net, table_name in names.items()}
    result = defaultdict(list)
    for nets, xs in places.items():
        result[frozenset(names.get(net, net) for net in nets)].extend(xs)
    return result


def apply(netlist_lines, places, percent):
    """Netlist lines with each unit's length scaled by the gradient at the mean column of its group.

    The resistance rises linearly from -percent at the array's left end to +percent at its right end.
    Units in parallel between the same two nets take their group's mean, which is exact to first order."""
    netlist_lines = list(netlist_lines)
    places = renamed(places, unit_nets(netlist_lines))
    every = [x for xs in places.values() for x in xs]
    left, right = min(every), max(every)
    centre, half = (left + right) / 2, (right - left) / 2
    found = defaultdict(int)
    out = []
    for line in netlist_lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or UNIT_MODEL not in words:
            out.append(line)
            continue
        model = words.index(UNIT_MODEL)
        nets = frozenset(net_of(node) for node in words[1:3])
        if nets not in places:
            raise GradientError(f"{words[0]}: no unit of the table lies between {' and '.join(sorted(nets))}")
        found[nets] += 1
        xs = places[nets]
        factor = 1 + percent / 100 * (sum(xs) / len(xs) - centre) / half
        for index in range(model + 1, len(words)):
            match = LENGTH.match(words[index])
            if match:
                words[index] = f"l={float(match.group(1)) * factor:.9g}"
                break
        else:
            raise GradientError(f"{words[0]}: no length")
        out.append(" ".join(words))
    for nets, xs in places.items():
        if found[nets] != len(xs):
            raise GradientError(f"{' and '.join(sorted(nets))}: {len(xs)} units in the table, "
                                f"{found[nets]} in the netlist")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("units", type=Path, help="unit table that the layout script writes")
    parser.add_argument("out", type=Path)
    parser.add_argument("--percent", type=float, default=1.0,
                        help="resistance change at each end of the array, left end low")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.is_file():
            raise GradientError(f"{args.netlist}: no such file")
        print(f"reading {args.netlist} and {args.units}", file=sys.stderr)
        places = read_units(args.units)
        lines = apply(args.netlist.read_text().splitlines(), places, args.percent)
    except GradientError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    header = f"* generated by tools/gradient.py from {args.netlist.name}: units {args.percent:+g} % at the right end"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join([header] + lines) + "\n")
    print(f"wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
