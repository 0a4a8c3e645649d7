#!/usr/bin/env python3
"""Parallel finger merge of an extracted netlist"""

import argparse
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
RESISTOR_PREFIX = "sky130_fd_pr__res_"
AREA_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parameters(words, number):
    values = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"line {number}: expected name=value, found {word!r}")
        key, value = word.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: {key} is not a number ({value!r})") from None
    return values


def format_value(value):
    return f"{value:.6g}"


def device_key(model, nodes, values, net=str):
    """What parallel fingers share, with each node counted as net(node); None for a device that merges with none."""
    if model in MOS_MODELS:
        drain, gate, source, bulk = (net(node) for node in nodes)
        return ("mos", model, gate, bulk, tuple(sorted((drain, source))), values["w"], values["l"])
    if model in MIM_MODELS:
        return ("mim", model, tuple(net(node) for node in nodes), values.get("w"), values.get("l"))
    return None


def swap_junctions(values):
    """Exchange drain and source areas and perimeters, for a finger drawn the other way round."""
    for first, second in (("ad", "as"), ("pd", "ps")):
        if first in values and second in values:
            values[first], values[second] = values[second], values[first]


def merged_values(members):
    """One device's parameters for parallel fingers: mean areas and perimeters, times m."""
    values = OrderedDict(members[0])
    for area in AREA_KEYS:
        if area in values:
            values[area] = sum(member[area] for member in members) / len(members)
    if len(members) > 1:
        values["m"] = len(members)
    return values


def check_transistor(nodes, values, number):
    if len(nodes) != 4 or not {"w", "l"} <= values.keys():
        raise NetlistError(f"line {number}: a transistor needs four nodes, w and l")
    if "m" in values:
        raise NetlistError(f"line {number}: a transistor that is already multiplied")


def check_mim(nodes, number):
    if len(nodes) != 2:
        raise NetlistError(f"line {number}: a MIM capacitor needs two nodes")


def split_device(words, number):
    """Nodes, model and parameters of an X line: the model is the last word before the first name=value."""
    model_index = next((i for i, word in enumerate(words[1:], start=1) if "=" in word), len(words)) - 1
    if model_index < 2:
        raise NetlistError(f"line {number}: no model name")
    return words[1:model_index], words[model_index], parameters(words[model_index + 1:], number)


def merge(lines):
    """Merged netlist lines and a count of what was merged and dropped."""
    body = []
    groups = OrderedDict()
    counts = {"fingers": 0, "transistors": 0, "mim": 0, "dummies": 0}
    in_subckt = False
    ended = False

    for number, raw in enumerate(lines, start=1):
        line = raw.rstrip("\n")
        words = line.split()
        if not words or line.startswith("*"):
            body.append(("text", line))
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            in_subckt = True
            body.append(("text", line))
            continue
        if keyword == ".ends":
            ended = True
            body.append(("end", line))
            continue
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not expected in an extracted netlist")
        if not in_subckt:
            raise NetlistError(f"line {number}: element outside a subcircuit")
        if keyword[0] != "x":
            body.append(("text", line))
            continue

        nodes, model, values = split_device(words, number)

        if model in MOS_MODELS:
            check_transistor(nodes, values, number)
            key = device_key(model, nodes, values)
            counts["fingers"] += 1
        elif model in MIM_MODELS:
            check_mim(nodes, number)
            key = device_key(model, nodes, values)
            counts["mim"] += 1
        elif model.startswith(RESISTOR_PREFIX) and len(set(nodes)) == 1:
            counts["dummies"] += 1
            continue
        else:
            body.append(("text", line))
            continue

        if key not in groups:
            groups[key] = {"name": words[0], "nodes": nodes, "model": model, "members": []}
            body.append(("group", key))

        # swap the junctions of a finger drawn the other way round
        if key[0] == "mos" and nodes[0] != groups[key]["nodes"][0]:
            swap_junctions(values)
        groups[key]["members"].append(values)

    if not ended:
        raise NetlistError("no .ends line")

    out = []
    for kind, item in body:
        if kind != "group":
            out.append(item)
            continue
        group = groups[item]
        values = merged_values(group["members"])
        if item[0] == "mos":
            counts["transistors"] += 1
        words = [group["name"], *group["nodes"], group["model"]]
        words += [f"{key}={format_value(value)}" for key, value in values.items()]
        out.append(" ".join(words))
    return out, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel transistor fingers and MIM units of an extracted netlist.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)

    try:
        if not args.source.is_file():
            raise NetlistError(f"{args.source}: no such file")
        print(f"merging fingers of {args.source}")
        lines, counts = merge(args.source.read_text().splitlines())
        if counts["fingers"] == 0:
            raise NetlistError(f"{args.source}: no transistor found")
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    header = f"* generated by tools/merge_fingers.py from {args.source.name}: parallel fingers merged, shorted dummies dropped"
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join([header] + lines) + "\n")
    print(f"{counts['fingers']} fingers became {counts['transistors']} transistors, "
          f"{counts['mim']} MIM units merged, {counts['dummies']} shorted dummies dropped; wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
