#!/usr/bin/env python3
"""Wiring resistance of the drawn core"""

import argparse
import heapq
import re
import sys
import time
from collections import OrderedDict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components, dijkstra
from scipy.sparse.linalg import splu

import merge_fingers as fingers

NETS = ("outp", "outn", "vrefp", "vrefn")
OUTPUTS = ("outp", "outn")
RES_UNIT = "sky130_fd_pr__res_high_po"
PFET = "sky130_fd_pr__pfet_01v8"
TAP_DRAIN = re.compile(r"d(\d+)[ab]")
TAPS = 12
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class WireError(ValueError):
    pass


def net_of(node):
    """Net of a node, as the extraction names a piece NET__suffix."""
    return node.split("__", 1)[0]


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise WireError(f"{where}: unreadable value {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


class Device:
    def __init__(self, number, name, nodes, model, values):
        self.number, self.name, self.nodes, self.model, self.values = number, name, nodes, model, values


class Netlist:
    """One flat subcircuit with its devices, resistors and capacitors"""

    def __init__(self, path, strict):
        path = Path(path)
        if not path.is_file():
            raise WireError(f"{path}: no such file")
        self.path = path
        self.header = None
        self.comments, self.devices, self.resistors, self.capacitors = [], [], [], []
        ended = False
        for number_, line in _logical_lines(path):
            where = f"{path.name} line {number_}"
            words = line.split()
            if not words:
                continue
            if words[0].startswith("*"):
                self.comments.append(line)
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if self.header is not None:
                    raise WireError(f"{where}: a second .subckt; one flat subcircuit is expected")
                if len(words) < 3:
                    raise WireError(f"{where}: a .subckt with no ports")
                self.header, self.name, self.ports = line, words[1], words[2:]
                continue
            if self.header is None:
                raise WireError(f"{where}: {words[0]} before any .subckt")
            if ended:
                raise WireError(f"{where}: {words[0]} after .ends")
            if keyword == ".ends":
                ended = True
            elif keyword[0] == "x":
                self.devices.append(self._device(words, number_, where, strict))
            elif keyword[0] == "r":
                a, b, ohm = self._branch(words, where)
                if ohm <= 0:
                    raise WireError(f"{where}: resistor {words[0]} of {ohm} ohm")
                if net_of(a) != net_of(b):
                    raise WireError(f"{where}: resistor {words[0]} joins nets {net_of(a)} and {net_of(b)}")
                self.resistors.append((words[0], a, b, ohm))
            elif keyword[0] == "c":
                a, b, farad = self._branch(words, where)
                if farad < 0:
                    raise WireError(f"{where}: capacitor {words[0]} of {farad} F")
                self.capacitors.append((words[0], a, b, farad))
            else:
                raise WireError(f"{where}: unexpected element {words[0]}")
        if self.header is None:
            raise WireError(f"{path}: no .subckt")
        if not ended:
            raise WireError(f"{path}: no .ends")

    @staticmethod
    def _branch(words, where):
        if len(words) != 4:
            raise WireError(f"{where}: {words[0]} needs two nodes and a value")
        return words[1], words[2], number(words[3], where)

    @staticmethod
    def _device(words, number_, where, strict):
        try:
            nodes, model, values = fingers.split_device(words, number_)
            if model in fingers.MOS_MODELS:
                if strict:
                    fingers.check_transistor(nodes, values, number_)
                elif len(nodes) != 4 or not {"w", "l"} <= values.keys():
                    raise fingers.NetlistError(f"line {number_}: a transistor needs four nodes, w and l")
            elif model in fingers.MIM_MODELS:
                fingers.check_mim(nodes, number_)
        except fingers.NetlistError as error:
            raise WireError(f"{where}: {str(error).split(': ', 1)[-1]}") from None
        return Device(number_, words[0], nodes, model, values)


def _logical_lines(path):
    """Lines with their continuations joined, each with its first line's number."""
    joined = []
    for number_, raw in enumerate(path.read_text().splitlines(), start=1):
        if raw.startswith("+") and joined:
            joined[-1][1] += " " + raw[1:]
        else:
            joined.append([number_, raw.rstrip()])
    return joined


class Groups:
    """Merged devices, and the pieces that each of their terminals joins on the four nets

    Fingers merge as in tools/merge_fingers.py. A pfet's n-well takes the node of its source, or
    else of its drain, when it lies on the same net, so that the merged device has one node there.
    """

    def __init__(self, netlist):
        self.groups = OrderedDict()
        self.mims = []
        self.dummies = 0

        # group fingers, set MIM units aside
        for device in netlist.devices:
            if device.model in fingers.MIM_MODELS:
                self.mims.append(device)
                continue
            nets = [net_of(node) for node in device.nodes]
            if device.model.startswith(fingers.RESISTOR_PREFIX) and len(set(nets)) == 1:
                self.dummies += 1
                continue
            key = fingers.device_key(device.model, device.nodes, device.values, net_of) or ("one", device.name)
            self.groups.setdefault(key, []).append(device)

        # collect the pieces at each terminal
        self.terminals = OrderedDict()
        self.keys = list(self.groups)
        for index, members in enumerate(self.groups.values()):
            first = members[0]
            for finger in members:
                for position, node in enumerate(self.oriented(first, finger)):
                    if net_of(node) not in NETS:
                        continue
                    self.terminals.setdefault(self.terminal(index, position), []).append(node)

    @staticmethod
    def swapped(first, finger):
        """A transistor finger drawn the other way round from its merged device's first finger."""
        return finger.model in fingers.MOS_MODELS and net_of(finger.nodes[0]) != net_of(first.nodes[0])

    @staticmethod
    def oriented(first, finger):
        nodes = list(finger.nodes)
        if Groups.swapped(first, finger):
            nodes[0], nodes[2] = nodes[2], nodes[0]
        return nodes

    def terminal(self, index, position):
        first = self.groups[self.keys[index]][0]
        if first.model == PFET and position == 3:
            for end in (2, 0):
                if net_of(first.nodes[3]) == net_of(first.nodes[end]):
                    return (index, end)
        return (index, position)


class Network:
    """One of the four nets, its pieces joined into classes at the merged terminals"""

    def __init__(self, name, netlist, groups):
        self.name = name

        # list the pieces
        pieces = OrderedDict()
        if name in netlist.ports:
            pieces[name] = None
        for _, a, b, *_ in netlist.resistors + netlist.capacitors:
            for node in (a, b):
                if net_of(node) == name:
                    pieces[node] = None
        for device in netlist.devices:
            for node in device.nodes:
                if net_of(node) == name:
                    pieces[node] = None
        self.pieces = list(pieces)
        self.nodes = len(self.pieces)

        # join the pieces of each terminal
        parent = {piece: piece for piece in self.pieces}

        def find(piece):
            while parent[piece] != piece:
                parent[piece] = parent[parent[piece]]
                piece = parent[piece]
            return piece

        self.terminal_pieces = OrderedDict()
        for terminal, nodes in groups.terminals.items():
            if net_of(nodes[0]) != name:
                continue
            self.terminal_pieces[terminal] = nodes
            root = find(nodes[0])
            for node in nodes[1:]:
                other = find(node)
                if other != root:
                    parent[other] = root
        roots = OrderedDict()
        self.index = {piece: roots.setdefault(find(piece), len(roots)) for piece in self.pieces}
        self.size = len(roots)
        self.port = self.index.get(name)
        self.terminal_class = {terminal: self.index[nodes[0]] for terminal, nodes in self.terminal_pieces.items()}
        kept = OrderedDict()
        if self.port is not None:
            kept[self.port] = None
        for cls in self.terminal_class.values():
            kept[cls] = None
        self.kept = list(kept)

        # sum parallel conductances between classes
        rows, cols, values = [], [], []
        self.resistors = 0
        for _, a, b, ohm in netlist.resistors:
            if net_of(a) != name:
                continue
            self.resistors += 1
            i, j = self.index[a], self.index[b]
            if i != j:
                rows.append(i)
                cols.append(j)
                values.append(1.0 / ohm)
        pairs = coo_matrix((values, (rows, cols)), shape=(self.size, self.size)).tocsr()
        self.adjacency = (pairs + pairs.T).tocsr()
        self.adjacency.sum_duplicates()
        degree = np.asarray(self.adjacency.sum(axis=1)).ravel()
        self.laplacian = (coo_matrix((degree, (range(self.size), range(self.size))), shape=(self.size, self.size))
                          - self.adjacency).tocsc()
        _, self.component = connected_components(self.adjacency, directed=False)

    def check_reached(self):
        if self.port is None:
            raise WireError(f"net {self.name}: no port {self.name}")
        apart = [piece for piece in self.pieces if self.component[self.index[piece]] != self.component[self.port]]
        if apart:
            raise WireError(f"net {self.name}: {len(apart)} pieces never reach the port, such as {apart[0]}")

    def links(self):
        """Conductance from each class to each of its neighbours."""
        links = [{} for _ in range(self.size)]
        matrix = self.adjacency.tocoo()
        for i, j, conductance in zip(matrix.row.tolist(), matrix.col.tolist(), matrix.data.tolist()):
            links[i][j] = conductance
        return links

    def nearest(self, targets):
        """For each class, the class of targets with the least resistance to it."""
        weights = self.adjacency.copy()
        weights.data = 1.0 / weights.data
        _, _, sources = dijkstra(weights, directed=False, indices=targets, min_only=True,
                                 return_predecessors=True)
        return sources

    def grounded_solver(self):
        """Solver of G v = i on the port's component with the port held at 0 V."""
        inside = np.flatnonzero(self.component == self.component[self.port])
        free = inside[inside != self.port]
        if len(free) == 0:
            return lambda currents: np.zeros(self.size)
        lu = splu(self.laplacian[free][:, free].tocsc())

        def solve(currents):
            voltages = np.zeros(self.size)
            voltages[free] = lu.solve(currents[free])
            return voltages
        return solve


def eliminate(network):
    """Conductances left once a net's internal classes are eliminated, and the internal classes that stay.

    Star-mesh elimination is exact at DC. The class taken next is always the one that adds the
    fewest resistors, but the count can fall again after it has risen, so the whole order is worked
    out first and then replayed up to the point with the fewest resistors.
    """
    order = _elimination_order(network)
    links = network.links()
    for cls in order:
        _star_mesh(links, cls)
    gone = set(order) | set(network.kept)
    return links, [cls for cls in range(network.size) if cls not in gone]


def _elimination_order(network):
    links = network.links()
    kept = set(network.kept)
    scores = {cls: _added(links, cls) for cls in range(network.size) if cls not in kept}
    queue = [(added, cls) for cls, added in scores.items()]
    heapq.heapify(queue)
    count = sum(map(len, links)) // 2
    order, best, fewest = [], 0, (count, len(scores))
    while queue:
        added, cls = heapq.heappop(queue)
        if scores.get(cls) != added:
            continue
        del scores[cls]
        neighbours = _star_mesh(links, cls)
        order.append(cls)
        count += added
        if (count, len(scores)) < fewest:
            best, fewest = len(order), (count, len(scores))

        # rescore the classes whose neighbourhood changed
        touched = set(neighbours)
        for other in neighbours:
            touched.update(links[other])
        for other in touched:
            if other in scores:
                scores[other] = _added(links, other)
                heapq.heappush(queue, (scores[other], other))
    return order[:best]


def _added(links, cls):
    """Resistors that eliminating a class adds, less those that it removes."""
    neighbours = list(links[cls])
    missing = 0
    for position, a in enumerate(neighbours):
        around = links[a]
        missing += sum(1 for b in neighbours[position + 1:] if b not in around)
    return missing - len(neighbours)


def _star_mesh(links, cls):
    star = links[cls]
    links[cls] = {}
    total = sum(star.values())
    neighbours = list(star)
    for a in neighbours:
        del links[a][cls]
    for position, a in enumerate(neighbours):
        for b in neighbours[position + 1:]:
            conductance = star[a] * star[b] / total
            links[a][b] = links[a].get(b, 0.0) + conductance
            links[b][a] = links[b].get(a, 0.0) + conductance
    return neighbours


def reduce(source, target, out=None, err=None):
    out, err = out or sys.stdout, err or sys.stderr
    start = time.monotonic()
    print(f"reading {source}", file=err)
    netlist = Netlist(source, strict=True)
    groups = Groups(netlist)
    if not groups.groups:
        raise WireError(f"{source}: no device found")

    # reduce the four nets
    names = {}
    resistors, summary = [], []
    for name in NETS:
        network = Network(name, netlist, groups)
        if network.nodes == 0:
            continue
        network.check_reached()
        print(f"reducing {name}: {network.nodes} nodes, {network.resistors} resistors", file=err)
        links, junctions = eliminate(network)
        label = {network.port: name}
        for cls in network.kept:
            label.setdefault(cls, f"{name}__w{len(label)}")
        for count, cls in enumerate(junctions, start=1):
            label[cls] = f"{name}__j{count}"

        # move eliminated pieces to their nearest node
        nearest = network.nearest(list(label))
        for piece in network.pieces:
            names[piece] = label[nearest[network.index[piece]]]

        # write each remaining conductance once
        position = {cls: rank for rank, cls in enumerate(label)}
        branches = 0
        for cls in label:
            for other, conductance in links[cls].items():
                if position[other] > position[cls]:
                    resistors.append(f"Rw{len(resistors)} {label[cls]} {label[other]} {1.0 / conductance:.10g}")
                    branches += 1
        summary.append((name, network.nodes, network.resistors, len(label) - len(junctions), len(junctions),
                        branches))

    def node(piece):
        return names.get(piece, net_of(piece))

    devices, mims = _devices(groups, node)

    # merge parallel capacitors
    merged = OrderedDict()
    for cname, a, b, farad in netlist.capacitors:
        a, b = node(a), node(b)
        if a != b:
            merged.setdefault(frozenset((a, b)), [cname, a, b, 0.0])[3] += farad
    capacitors = [f"{cname} {a} {b} {farad:.10g}" for cname, a, b, farad in merged.values()]

    header = [f"* generated by tools/wires.py from {Path(source).name}: fingers merged, every net but "
              f"{', '.join(NETS)} one node, their resistance reduced exactly at DC onto ports, device terminals "
              "and a few wire nodes, parallel capacitors merged"]
    body = [netlist.header] + devices + resistors + capacitors + [f".ends {netlist.name}"]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header + netlist.comments + body) + "\n")

    transistors = [members for members in groups.groups.values() if members[0].model in fingers.MOS_MODELS]
    print(f"{sum(map(len, transistors))} fingers became {len(transistors)} transistors, {len(groups.mims)} MIM units "
          f"became {mims}, {groups.dummies} shorted dummies dropped", file=out)
    for name, nodes, before, kept, junctions, after in summary:
        print(f"{name}: {nodes} nodes and {before} resistors became {kept} kept nodes, {junctions} wire nodes "
              f"and {after} resistors", file=out)
    print(f"{len(netlist.capacitors)} capacitors became {len(capacitors)}", file=out)
    print(f"wrote {target} in {time.monotonic() - start:.1f} s", file=out)


def _devices(groups, node):
    """Device lines in the order of their first fingers, and the number of MIM devices."""
    lines = []
    for index, members in enumerate(groups.groups.values()):
        first = members[0]
        merged = []
        for finger in members:
            values = OrderedDict(finger.values)
            if Groups.swapped(first, finger):
                fingers.swap_junctions(values)
            merged.append(values)
        nodes = []
        for position, piece in enumerate(first.nodes):
            terminal = groups.terminal(index, position)
            nodes.append(node(groups.terminals[terminal][0]) if terminal in groups.terminals else net_of(piece))
        lines.append((first.number, _device_line(first.name, nodes, first.model, fingers.merged_values(merged))))

    # snap MIM units to the nodes nearest their plates, merge those that land on one pair
    mims = OrderedDict()
    for unit in groups.mims:
        nodes = [node(piece) for piece in unit.nodes]
        key = fingers.device_key(unit.model, nodes, unit.values)
        mims.setdefault(key, (unit, nodes, []))[2].append(unit.values)
    for unit, nodes, members in mims.values():
        lines.append((unit.number, _device_line(unit.name, nodes, unit.model, fingers.merged_values(members))))
    lines.sort(key=lambda item: item[0])
    return [line for _, line in lines], len(mims)


def _device_line(name, nodes, model, values):
    return " ".join([name, *nodes, model] + [f"{key}={fingers.format_value(value)}" for key, value in values.items()])


def output_ohm(network, groups):
    """Series resistance of an output's wiring

    Every unit terminal on the output injects the same current with the port held at 0 V. The
    figure is the mean voltage of those terminals divided by the total current.
    """
    terminals = []
    for (index, position), cls in network.terminal_class.items():
        members = groups.groups[groups.keys[index]]
        if members[0].model.startswith(RES_UNIT) and position in (0, 1):
            terminals.append(cls)
    solve = _grounded(network, terminals, "res_high_po unit terminals")
    currents = np.zeros(network.size)
    np.add.at(currents, terminals, 1.0)
    voltages = solve(currents)
    return float(np.mean(voltages[terminals])) / len(terminals)


def rail_mohm(network, groups):
    """Resistance that the tap drivers share on a rail

    Each driver's source in turn takes a unit current with the port held at 0 V. The figure is the
    mean of V_k / I_j over ordered pairs j != k. A driver is a merged transistor whose drain is
    d<k>a or d<k>b.
    """
    sources = []
    for (index, position), cls in network.terminal_class.items():
        first = groups.groups[groups.keys[index]][0]
        if first.model not in fingers.MOS_MODELS or position not in (0, 2):
            continue
        other = TAP_DRAIN.fullmatch(net_of(first.nodes[2 - position]))
        if other and int(other.group(1)) < TAPS:
            sources.append(cls)
    if len(sources) < 2:
        raise WireError(f"net {network.name}: {len(sources)} tap driver sources, at least two are needed")
    solve = _grounded(network, sources, "tap driver sources")
    total = 0.0
    for j, cls in enumerate(sources):
        currents = np.zeros(network.size)
        currents[cls] = 1.0
        voltages = solve(currents)
        total += sum(voltages[other] for k, other in enumerate(sources) if k != j)
    return 1e3 * total / (len(sources) * (len(sources) - 1))


def _grounded(network, terminals, what):
    if not terminals:
        raise WireError(f"net {network.name}: no {what}")
    if network.port is None:
        raise WireError(f"net {network.name}: no port {network.name}")
    apart = [cls for cls in terminals if network.component[cls] != network.component[network.port]]
    if apart:
        reached = len(terminals) - len(apart)
        raise WireError(f"net {network.name}: the port reaches {reached} of {len(terminals)} {what}")
    return network.grounded_solver()


def figures(path, nets=NETS, err=None):
    err = err or sys.stderr
    print(f"reading {path}", file=err)
    netlist = Netlist(path, strict=False)
    groups = Groups(netlist)
    results = OrderedDict()
    for name in nets:
        print(f"solving {name}", file=err)
        network = Network(name, netlist, groups)
        if network.nodes == 0:
            raise WireError(f"net {name}: not in {Path(path).name}")
        if name in OUTPUTS:
            results[f"output_{name}_ohm"] = output_ohm(network, groups)
        else:
            results[f"rail_{name}_mohm"] = rail_mohm(network, groups)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    reducing = commands.add_parser("reduce", help="write the netlist that the benches simulate")
    reducing.add_argument("source", type=Path, help="Magic's resistance and capacitance extraction")
    reducing.add_argument("target", type=Path)
    measuring = commands.add_parser("figures", help="print the output and rail figures")
    measuring.add_argument("netlist", type=Path)
    measuring.add_argument("--net", action="append", choices=NETS, help="only this net (default: all four)")
    args = parser.parse_args(argv)
    try:
        if args.command == "reduce":
            reduce(args.source, args.target)
        else:
            start = time.monotonic()
            values = figures(args.netlist, tuple(args.net or NETS))
            for name, value in values.items():
                print(f"{name} = {value:.6g}")
            print(f"measured in {time.monotonic() - start:.1f} s", file=sys.stderr)
    except WireError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
