"""Tests of the wiring reduction and its figures, on hand-written netlists and on drawn metal"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import merge_fingers
import wires

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wires"
MAGIC_RC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
# Sheet resistance in ohm a square, from the extract section of the kit's Magic technology file
SHEET = {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047, "metal5": 0.029}
UNIT = "sky130_fd_pr__res_high_po_2p85 l=26.85"
PFET = "sky130_fd_pr__pfet_01v8 ad=2.31 pd=14.33 as=2.31 ps=14.33 w=14 l=0.15"
NFET = "sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15"
HEADER = ".subckt core g0a g1a outp outn vrefp vrefn vss"

# outp: port -2- c, and c -1- t1, -3- t2, -5- t3 to three units; outp__c also holds 4 fF
# vrefp: port -10m- a -30m- b -50m- c, a driver's source at each (drains d0a, d1a, d2b), one
# more pfet at c whose drain is no tap's and one whose tap (12) does not exist
STAR = f"""* star and chain
{HEADER}
X0 outp__t1 d0a__h vss__s {UNIT}
X1 d1a__h outp__t2 vss__s {UNIT}
X2 outp__t3 d1a vss {UNIT}
X3 d0a g0a vrefp__a vrefp__a {PFET}
X4 vrefp__b g1a d1a vrefp__b {PFET}
X5 d2b g1a vrefp__c vrefp__c {PFET}
X6 other g1a vrefp__c vrefp__c {PFET}
X7 d12a g1a vrefp__c vrefp__c {PFET}
Rw0 outp outp__c 2
Rw1 outp__c outp__t1 1
Rw2 outp__t2 outp__c 3
Rw3 outp__c outp__t3 5
Rw4 vrefp vrefp__a 0.010
Rw5 vrefp__a vrefp__b 0.030
Rw6 vrefp__b vrefp__c 0.050
Rw7 vss vss__s 1
Rw8 d0a d0a__h 1
Cw0 outp__c vss 4e-15
Cw1 outp__t3 d1a__h 1e-15
.ends core
"""


def write(folder, text, name="core.spice"):
    path = Path(folder) / name
    path.write_text(text)
    return path


def run(args, capsys):
    code = wires.main([str(arg) for arg in args])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in out.splitlines())}


def elements(path, letter):
    return [line.split() for line in Path(path).read_text().splitlines() if line[:1] == letter]


def dc_voltages(path, port, currents):
    """Node voltages of the resistors on the port's net, the port held at 0 V, solved here without wires.py."""
    names = {}
    branches = []
    for _, a, b, value in elements(path, "R"):
        if wires.net_of(a) != wires.net_of(port):
            continue
        branches.append((names.setdefault(a, len(names)), names.setdefault(b, len(names)), 1.0 / float(value)))
    g = np.zeros((len(names), len(names)))
    for i, j, conductance in branches:
        g[i, i] += conductance
        g[j, j] += conductance
        g[i, j] -= conductance
        g[j, i] -= conductance
    free = [index for name, index in names.items() if name != port]
    i = np.zeros(len(names))
    for name, current in currents.items():
        i[names[name]] += current
    v = np.zeros(len(names))
    v[free] = np.linalg.solve(g[np.ix_(free, free)], i[free])
    return {name: v[index] for name, index in names.items()}


def terminals(path):
    """Device name -> its nodes."""
    found = {}
    for words in elements(path, "X"):
        model = next(i for i, word in enumerate(words) if word.startswith("sky130_"))
        found[words[0]] = words[1:model]
    return found


# Known answers on hand-written netlists

def test_star_output_worked_by_hand(tmp_path, capsys):
    # each unit injects i, the port is at 0 V: V_c = 2 * 3i, V_tk = V_c + R_k i, so the
    # mean over 3i is 2 + (1 + 3 + 5) / 9 = 3 ohm
    code, out, _ = run(["figures", write(tmp_path, STAR), "--net", "outp"], capsys)
    assert code == 0
    assert printed(out)["output_outp_ohm"] == pytest.approx(3.0, rel=1e-9)


# the rail from its other end: port -50m- c -30m- b -10m- a
FROM_C = """Rw4 vrefp vrefp__c 0.050
Rw5 vrefp__c vrefp__b 0.030
Rw6 vrefp__b vrefp__a 0.010"""


@pytest.mark.parametrize("rail, expected", [
    # port at a: V_b / I_a = V_c / I_a = 10, V_c / I_b = 40 mohm; mean of six pairs 10 + 30 / 3
    (None, 20.0),
    # port at c: 50 shared by all, 80 between a and b; mean 50 + 30 / 3
    (FROM_C, 60.0),
])
def test_chain_rail_worked_by_hand_from_either_end(tmp_path, capsys, rail, expected):
    text = STAR
    if rail:
        text = re.sub(r"Rw4 .*\nRw5 .*\nRw6 .*", rail, STAR)
    code, out, err = run(["figures", write(tmp_path, text), "--net", "vrefp"], capsys)
    assert code == 0, err
    assert printed(out)["rail_vrefp_mohm"] == pytest.approx(expected, rel=1e-9)


def test_reduced_star_keeps_its_figures_and_header(tmp_path, capsys):
    source = write(tmp_path, STAR)
    target = tmp_path / "out" / "core.spice"
    code, out, err = run(["reduce", source, target], capsys)
    assert code == 0, err
    assert "outp: 5 nodes and 4 resistors became 4 kept nodes" in out
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* generated by tools/wires.py from core.spice")
    assert HEADER in lines and lines[-1] == ".ends core"
    names = [words[0] for words in elements(target, "X") + elements(target, "R") + elements(target, "C")]
    assert len(names) == len(set(names))
    before = printed(run(["figures", source], capsys)[1])
    after = printed(run(["figures", target], capsys)[1])
    assert after == pytest.approx(before, rel=1e-6)
    # every other net is one node, and its resistors are gone
    found = terminals(target)
    assert found["X0"][1:] == ["d0a", "vss"] and found["X1"][0] == "d1a"
    assert not any(net in line for line in target.read_text().splitlines() if line.startswith("Rw")
                   for net in ("vss", "d0a"))


def test_capacitor_on_an_eliminated_node_goes_to_the_nearest_kept_node(tmp_path, capsys):
    target = tmp_path / "out.spice"
    assert run(["reduce", write(tmp_path, STAR), target], capsys)[0] == 0
    found = terminals(target)
    # outp__c is 1 ohm from t1 (X0) and 2 ohm from the port
    (cap,) = [words for words in elements(target, "C") if words[0] == "Cw0"]
    assert cap[1:] == [found["X0"][0], "vss", "4e-15"]
    (cap,) = [words for words in elements(target, "C") if words[0] == "Cw1"]
    assert cap[1:] == [found["X2"][0], "d1a", "1e-15"]


def random_rc(seed, pieces=40, units=8, extra=30):
    """An outp network of random resistors, units on random pieces, capacitors to vss and d0a."""
    rng = np.random.default_rng(seed)
    names = ["outp"] + [f"outp__n{k}" for k in range(1, pieces)]
    lines = [f"* random network {seed}", ".subckt core outp d0a vss"]
    for k in range(units):
        lines.append(f"X{k} {names[rng.integers(1, pieces)]} d0a__h{k} vss__s {UNIT}")
    count = 0
    for k in range(1, pieces):
        lines.append(f"Rw{count} {names[rng.integers(0, k)]} {names[k]} {rng.uniform(0.01, 10):.6g}")
        count += 1
    for _ in range(extra):
        a, b = rng.choice(pieces, 2, replace=False)
        lines.append(f"Rw{count} {names[a]} {names[b]} {rng.uniform(0.01, 10):.6g}")
        count += 1
    lines.append(f"Rw{count} d0a d0a__h0 1")
    for k in range(20):
        other = "vss" if k % 2 else f"d0a__h{k % units}"
        lines.append(f"Cw{k} {names[rng.integers(0, pieces)]} {other} {rng.uniform(1, 9):.3g}e-15")
    lines.append(".ends core")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_kron_reduction_gives_the_full_networks_terminal_voltages(tmp_path, capsys, seed):
    source = write(tmp_path, random_rc(seed))
    target = tmp_path / "out.spice"
    code, _, err = run(["reduce", source, target], capsys)
    assert code == 0, err
    rng = np.random.default_rng(100 + seed)
    full_nodes, kept_nodes = terminals(source), terminals(target)
    assert len(elements(target, "R")) < len(elements(source, "R"))
    for _ in range(3):
        currents = {name: rng.uniform(-1, 1) for name in full_nodes}
        injected_full, injected_kept = {}, {}
        for name, current in currents.items():
            injected_full[full_nodes[name][0]] = injected_full.get(full_nodes[name][0], 0) + current
            injected_kept[kept_nodes[name][0]] = injected_kept.get(kept_nodes[name][0], 0) + current
        full = dc_voltages(source, "outp", injected_full)
        kept = dc_voltages(target, "outp", injected_kept)
        for name in full_nodes:
            assert kept[kept_nodes[name][0]] == pytest.approx(full[full_nodes[name][0]], rel=1e-7, abs=1e-9)


def test_capacitance_is_conserved_between_each_pair_of_nets(tmp_path, capsys):
    source = write(tmp_path, random_rc(4))
    target = tmp_path / "out.spice"
    assert run(["reduce", source, target], capsys)[0] == 0

    def totals(path):
        found = {}
        for _, a, b, value in elements(path, "C"):
            pair = tuple(sorted((wires.net_of(a), wires.net_of(b))))
            found[pair] = found.get(pair, 0.0) + float(value)
        return found
    before, after = totals(source), totals(target)
    assert after.keys() == before.keys()
    for pair in before:
        assert after[pair] == pytest.approx(before[pair], rel=1e-9)


# vrefp: port -1- p1 -1- p2 ... -1- p9; driver A's source at p1, driver B's at p9
# vrefn: port -1- q0 -1- q1 -1- q2, an nfet driver's source at q2
# MIM units: tops at p2 and p3 (nearest A) and p8 (nearest B); bottoms at q0 (nearest the
# port) and q2 (on the nfet)
MIM_RAIL = "\n".join([
    "* MIM units on a rail",
    HEADER,
    f"X0 d0a g0a vrefp__p1 vrefp__p1 {PFET}",
    f"X1 d1a g1a vrefp__p9 vrefp__p9 {PFET}",
    f"X2 d0a g0a vrefn__q2 vss {NFET}",
    "X3 vrefp__p2 vrefn__q0 sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
    "X4 vrefp__p3 vrefn__q0 sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
    "X5 vrefp__p8 vrefn__q2 sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
    "X6 vrefn__q2 vrefp__p8 sky130_fd_pr__cap_mim_m3_2 l=30 w=30",
    *[f"Rw{k} vrefp{'__p' + str(k - 1) if k > 1 else ''} vrefp__p{k} 1" for k in range(1, 10)],
    "Rw10 vrefn vrefn__q0 1", "Rw11 vrefn__q0 vrefn__q1 1", "Rw12 vrefn__q1 vrefn__q2 1",
    ".ends core", ""])


def test_mim_units_snap_to_their_nearest_kept_nodes_without_shorting_the_rail(tmp_path, capsys):
    source = write(tmp_path, MIM_RAIL)
    target = tmp_path / "out.spice"
    code, _, err = run(["reduce", source, target], capsys)
    assert code == 0, err
    found = terminals(target)
    a, b = found["X0"][2], found["X1"][2]
    assert a != b and found["X0"][3] == a
    mims = {words[0]: words for words in elements(target, "X") if "cap_mim" in words[3]}
    # X3 and X4 both land on A and the vrefn port, so they merge; X5 lands on B and the nfet
    assert mims["X3"][1:3] == [a, "vrefn"] and mims["X3"][-1] == "m=2" and "X4" not in mims
    assert mims["X5"][1:3] == [b, found["X2"][2]] and "m=" not in mims["X5"][-1]
    assert mims["X6"][1:3] == [found["X2"][2], b]
    # A to B is still the eight ohm of the rail between them
    full = dc_voltages(source, "vrefp__p1", {"vrefp__p9": 1.0})
    kept = dc_voltages(target, a, {b: 1.0})
    assert full["vrefp__p9"] == pytest.approx(8.0)
    assert kept[b] == pytest.approx(8.0, rel=1e-9)


def test_fingers_merge_onto_one_node_with_their_well(tmp_path, capsys):
    text = "\n".join([
        "* two fingers of one driver, one drawn the other way round, and a finger of another",
        HEADER,
        "X0 d0a g0a vrefp__s1 vrefp__w1 sky130_fd_pr__pfet_01v8 ad=1 pd=6 as=2 ps=7 w=14 l=0.15",
        "X1 vrefp__s2 g0a d0a vrefp__w2 sky130_fd_pr__pfet_01v8 ad=4 pd=9 as=3 ps=8 w=14 l=0.15",
        "X2 d1a g1a vrefp__s3 vrefp__w2 sky130_fd_pr__pfet_01v8 ad=1 pd=6 as=2 ps=7 w=14 l=0.15",
        "X3 vss vss vss " + UNIT,
        "X4 vrefp__s4 g0a d1a vrefp__w4 sky130_fd_pr__pfet_01v8 ad=1 pd=6 as=2 ps=7 w=14 l=0.15",
        "Rw0 vrefp vrefp__s1 1", "Rw1 vrefp__s1 vrefp__w1 2", "Rw2 vrefp__s1 vrefp__s2 3",
        "Rw3 vrefp__s2 vrefp__w2 4", "Rw4 vrefp__w2 vrefp__s3 5", "Rw5 vrefp vrefp__s4 6", "Rw6 vrefp__s4 vrefp__w4 7",
        ".ends core", ""])
    source = write(tmp_path, text)
    target = tmp_path / "out.spice"
    code, out, err = run(["reduce", source, target], capsys)
    assert code == 0, err
    assert "2 shorted" not in out and "1 shorted dummies dropped" in out
    found = terminals(target)
    assert set(found) == {"X0", "X2", "X4"}
    assert found["X0"][0] == "d0a" and found["X0"][2] == found["X0"][3]
    # X4 is drawn with its drain on the rail: its well joins that end
    assert found["X4"][2] == "d1a" and found["X4"][0] == found["X4"][3] != found["X0"][2]
    # X2's well is a piece that X0's fingers join, so X2's source lands on that node too
    assert found["X2"][2] == found["X0"][2]
    # the same device lines as merge_fingers.py gives for the capacitance-only netlist
    collapsed = re.sub(r"vrefp__\w+", "vrefp", text)
    merged, _ = merge_fingers.merge(collapsed.splitlines())
    got = {words[0]: [wires.net_of(word) for word in words[1:5]] + words[5:] for words in elements(target, "X")}
    expected = {line.split()[0]: line.split()[1:] for line in merged if line.startswith("X")}
    assert got == expected


# Missing or garbled input fails with a message

@pytest.mark.parametrize("command", ["figures", "reduce"])
@pytest.mark.parametrize("change, message", [
    (None, "no such file"),
    (lambda text: text.replace(HEADER, ""), "before any .subckt"),
    (lambda text: "* a netlist of comments only\n", "no .subckt"),
    (lambda text: text.replace("Rw3 outp__c outp__t3 5", "Rw3 outp__c outp__t3 5.0.1"), "unreadable value"),
    (lambda text: text.replace("Rw3 outp__c outp__t3 5", "Rw3 outp__c outp__t3"), "two nodes and a value"),
    (lambda text: text.replace("Rw3 outp__c outp__t3 5", "Rw3 outp__c vss 5"), "joins nets outp and vss"),
    (lambda text: text.replace("Rw3 outp__c outp__t3 5", "Rw3 outp__c outp__t3 -5"), "resistor Rw3 of -5"),
    (lambda text: text.replace(".ends core", ""), "no .ends"),
    (lambda text: text.replace("Rw0 outp outp__c 2", ""), "port"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, command, change, message):
    source = tmp_path / "absent.spice" if change is None else write(tmp_path, change(STAR))
    target = tmp_path / "out.spice"
    args = ["figures", source] if command == "figures" else ["reduce", source, target]
    code, out, err = run(args, capsys)
    assert code == 1
    assert err.strip().splitlines()[-1].startswith("error: ") and message in err
    assert not target.exists()


def test_rail_without_tap_drivers_fails(tmp_path, capsys):
    text = STAR.replace("d0a g0a vrefp__a", "x g0a vrefp__a").replace("vrefp__b g1a d1a", "vrefp__b g1a y")
    code, _, err = run(["figures", write(tmp_path, text), "--net", "vrefp"], capsys)
    assert code == 1 and "1 tap driver sources" in err


# From drawn metal: tests/cases/wires/strip.tcl draws a cell, signoff extracts its resistance

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """extract(cell, **params): the RC netlist of a cell that strip.tcl draws, once for each set of params."""
    folder = tmp_path_factory.mktemp("drawn")
    tag = f"test{os.getpid()}"
    done = {}

    def extract(cell, **params):
        key = (cell, tuple(sorted(params.items())))
        if key in done:
            return done[key]
        here = folder / f"{cell}{len(done)}"
        here.mkdir()
        gds = here / f"{cell}.gds"
        words = [f"{{{value}}}" if isinstance(value, str) and " " in value else str(value)
                 for pair in params.items() for value in pair]
        settings = f"gds {gds} cell {cell} " + " ".join(words)
        drawing = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC_RC), str(CASES / "strip.tcl")],
                                 stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120,
                                 env={**os.environ, "WIRES_PARAMS": settings})
        assert gds.is_file(), drawing.stdout[-2000:] + drawing.stderr[-2000:]
        extraction = subprocess.run(["signoff", "extract", str(CASES / "wires.toml"), "-D", f"folder={here}",
                                     "-D", f"tag={tag}", "--to", str(here / "rc"), cell],
                                    cwd=ROOT, capture_output=True, text=True, timeout=300)
        netlist = here / "rc" / f"{cell}.spice"
        assert extraction.returncode == 0 and netlist.is_file(), extraction.stdout[-2000:] + extraction.stderr[-2000:]
        done[key] = netlist
        return netlist

    yield extract
    for work in (ROOT / "build" / "signoff").glob(f"wires-{tag}.extract.*"):
        shutil.rmtree(work, ignore_errors=True)


def outputs(netlist):
    found = wires.figures(netlist, ("outp", "outn"))
    return found["output_outp_ohm"], found["output_outn_ohm"]


STRIP_WIDTH = 2.0


@pytest.mark.parametrize("layer", sorted(SHEET))
def test_strip_adds_its_sheet_resistance_times_squares(drawn, layer):
    # outp's strip is 10 um long, outn's 1000 um, both 2 um wide, with the same units and vias
    short, long = outputs(drawn("wires_output", kind="output", layer=layer, width=STRIP_WIDTH, outp=10, outn=1000))
    assert (long - short) / (990 / STRIP_WIDTH) == pytest.approx(SHEET[layer], rel=0.02)
    # what is left of the short strip is the units' heads and the vias, a few ohm at most
    assert 0.0 < short - SHEET[layer] * 10 / STRIP_WIDTH < 5.0


def test_strip_figure_in_proportion_to_its_length(drawn):
    strips = dict(kind="output", layer="metal1", width=STRIP_WIDTH)
    short, long = outputs(drawn("wires_output", outp=10, outn=1000, **strips))
    middle, again = outputs(drawn("wires_output", outp=100, outn=1000, **strips))
    assert again == pytest.approx(long, rel=1e-3)
    # less the fixed part that the line through 10 and 1000 um leaves at no length
    slope = (long - short) / 990
    fixed = short - 10 * slope
    assert (middle - fixed) / (long - fixed) == pytest.approx(0.1, rel=0.02)
    assert (short - fixed) / (middle - fixed) == pytest.approx(0.1, rel=0.02)


RAIL = dict(kind="rail", length=200, width=1.0)
# the first driver's source reaches the rail at 99.65 um; the pin is 0.3 um long
JUNCTION = 99.65


def rail(netlist):
    return wires.figures(netlist, ("vrefn",))["rail_vrefn_mohm"]


@pytest.mark.parametrize("pin", [0, 50])
def test_rail_figure_is_the_metal_from_the_pin_to_the_first_driver(drawn, pin):
    # the two drivers share the rail from the pin to the first of them
    figure = rail(drawn("wires_rail", pin=pin, **RAIL))
    expected = 1e3 * SHEET["metal2"] * (JUNCTION - (pin + 0.15)) / RAIL["width"]
    assert figure == pytest.approx(expected, rel=0.02)


def test_pin_between_the_drivers_leaves_them_nothing_to_share(drawn):
    at_end = rail(drawn("wires_rail", pin=0, **RAIL))
    between = rail(drawn("wires_rail", pin=150, **RAIL))
    assert abs(between) < 0.01 * at_end


def test_narrowed_crossing_raises_the_rail_figure(drawn):
    # 20 um of the shared rail at half width: 20 more squares of metal 2
    plain = rail(drawn("wires_rail", pin=0, **RAIL))
    narrowed = rail(drawn("wires_rail", pin=0, narrow="20 40 0.5", **RAIL))
    assert narrowed - plain == pytest.approx(1e3 * SHEET["metal2"] * 20 * (1 / 0.5 - 1 / 1.0), rel=0.03)


def test_command_line_prints_figures_of_a_drawn_rail(drawn):
    netlist = drawn("wires_rail", pin=0, **RAIL)
    result = subprocess.run(["python3", str(ROOT / "tools" / "wires.py"), "figures", str(netlist), "--net", "vrefn"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"rail_vrefn_mohm = [0-9.e+]+\n", result.stdout)
    result = subprocess.run(["python3", str(ROOT / "tools" / "wires.py"), "figures", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "error: net outp" in result.stderr
