"""Model parameter fit tests"""

import numpy as np
import pytest

import model_levels
import model_params

TAPS = [-1, 2, 5, -6, -9, 9, 9, -9, -6, 5, 2, -1]
V_REFP, V_REFN = 1.2, 0.0
LEVELS = (0.3, 0.9)


def true_legs(seed=4):
    rng = np.random.default_rng(seed)
    legs = {}
    for tap, weight in enumerate(TAPS):
        for side in "ab":
            unit = abs(weight) / 3200.0
            legs[f"{tap}{side}"] = (unit * rng.uniform(0.93, 0.97), unit * rng.uniform(0.96, 0.99))
    return legs, 1 / 16000.0


def side_currents(legs, g_trim, bits, code, level):
    """Current that each side's legs deliver into an output held at level."""
    currents = [0.0, 0.0]
    for tap, weight in enumerate(TAPS):
        side_a = 0 if weight > 0 else 1
        for side, name, high in ((side_a, "a", bits[tap]), (1 - side_a, "b", not bits[tap])):
            g_high, g_low = legs[f"{tap}{name}"]
            currents[side] += g_high * (V_REFP - level) if high else g_low * (V_REFN - level)
    shares = ((code if bits[5] else 63 - code) / 64, (63 - code if bits[5] else code) / 64)
    for side in (0, 1):
        currents[side] += g_trim * (shares[side] * (V_REFP - level) + (1 - shares[side]) * (V_REFN - level))
    return currents


def write_leg_log(path, legs, g_trim, drop=None):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for level in LEVELS:
        runs = [("base", 0, None)] + [("tap", 0, tap) for tap in range(12)] + [("base", 63, None), ("tap", 63, 5)]
        for kind, code, tap in runs:
            bits = [0] * 12
            if tap is not None:
                bits[tap] = 1
            p, n = side_currents(legs, g_trim, bits, code, level)
            header = f"{kind} level={level} code={code}" + (f" tap={tap}" if tap is not None else "")
            if header == drop:
                continue
            lines += [header, f"current_p = {p:.12e}", f"current_n = {n:.12e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_leg_pair_known_answer():
    g_high, g_low = 2.6e-3, 2.75e-3
    changes = [g_high * (V_REFP - level) - g_low * (V_REFN - level) for level in LEVELS]
    assert model_params.leg_pair(*changes, *LEVELS, V_REFP, V_REFN) == pytest.approx((g_high, g_low), rel=1e-9)


def test_fit_recovers_every_leg_and_the_trim(tmp_path):
    legs, g_trim = true_legs()
    fitted, trim, residual = model_params.fit_legs(
        model_params.read_legs(write_leg_log(tmp_path / "legs.log", legs, g_trim)), V_REFP, V_REFN)
    for name, (g_high, g_low) in legs.items():
        assert fitted[name] == pytest.approx((g_high, g_low), rel=1e-6), name
    assert trim == pytest.approx(g_trim, rel=1e-6)
    assert residual < 1e-9


# Swapping the sides of one tap must move its fit, so a wrong side table is caught
def test_fit_tells_the_sides_apart(tmp_path):
    legs, g_trim = true_legs()
    legs["3a"], legs["3b"] = (legs["3a"][0] * 1.1, legs["3a"][1]), legs["3b"]
    fitted, _, _ = model_params.fit_legs(
        model_params.read_legs(write_leg_log(tmp_path / "legs.log", legs, g_trim)), V_REFP, V_REFN)
    assert fitted["3a"][0] == pytest.approx(legs["3a"][0], rel=1e-6)
    assert fitted["3b"][0] == pytest.approx(legs["3b"][0], rel=1e-6)


def test_missing_leg_run_fails(tmp_path):
    legs, g_trim = true_legs()
    path = write_leg_log(tmp_path / "legs.log", legs, g_trim, drop="tap level=0.9 code=0 tap=7")
    with pytest.raises(model_params.ParameterError, match="tap 7"):
        model_params.fit_legs(model_params.read_legs(path), V_REFP, V_REFN)


@pytest.mark.parametrize("text, match", [
    ("base level=0.3 code=0\ncurrent_p = 1e-3\n", "not followed"),
    ("base level=0.3 code=zero\ncurrent_p = 1e-3\ncurrent_n = 1e-3\n", "unreadable"),
    ("base level=0.3 code=0\ncurrent_p = nan\ncurrent_n = 1e-3\n", "not followed"),
])
def test_garbled_leg_log_fails(tmp_path, text, match):
    path = tmp_path / "legs.log"
    path.write_text(text)
    with pytest.raises(model_params.ParameterError, match=match):
        model_params.read_legs(path)


def edge_figures(delay_up, delay_down, step=0.16, charge=0.5e-12):
    """Figures of the tap 6 run for ideal steps late by the given delays."""
    return {"level_0": 0.0, "level_1": step, "level_2": 0.0,
            "area_up": -step * delay_up, "area_down": step * delay_down,
            "charge_p_up": -charge, "charge_p_down": -charge, "charge_n_up": charge, "charge_n_down": charge}


# A turn to 1 that is later than a turn to 0 is a positive skew, and the other way negative
@pytest.mark.parametrize("delay_up, delay_down", [(0.70e-9, 0.65e-9), (0.65e-9, 0.70e-9)])
def test_edge_fit_in_both_orders(delay_up, delay_down):
    edges = model_params.fit_edges(edge_figures(delay_up, delay_down))
    assert edges["t_edge"] == pytest.approx((delay_up + delay_down) / 2, rel=1e-9)
    assert edges["t_skew"] == pytest.approx(delay_up - delay_down, rel=1e-9)
    assert edges["q_edge_p"] == pytest.approx(0.5e-12 / 9, rel=1e-9)
    assert edges["q_edge_n"] == pytest.approx(-0.5e-12 / 9, rel=1e-9)


def test_edge_fit_refuses_a_missing_or_flat_step():
    figures = edge_figures(0.7e-9, 0.7e-9)
    del figures["area_down"]
    with pytest.raises(model_params.ParameterError, match="area_down"):
        model_params.fit_edges(figures)
    with pytest.raises(model_params.ParameterError, match="too little"):
        model_params.fit_edges(edge_figures(0.7e-9, 0.7e-9, step=1e-5))


def test_figures_read_measure_lines(tmp_path):
    path = tmp_path / "edges.log"
    path.write_text("level_0             =  1.791497e-05 from=  4.100000e-09 to=  4.705000e-09\n"
                    "offset_mv = -0.25\n")
    assert model_params.read_figures(path) == {"level_0": pytest.approx(1.791497e-05), "offset_mv": -0.25}
    path.write_text("offset_mv = 1\noffset_mv = 2\n")
    with pytest.raises(model_params.ParameterError, match="twice"):
        model_params.read_figures(path)


RAILS = """* two tap drivers on each rail, with a shared piece and a branch each
.subckt core vrefp vrefn
X0 d0a g0a vrefp__s0 vrefp__s0 sky130_fd_pr__pfet_01v8 w=14 l=0.15
X1 d1a g1a vrefp__s1 vrefp__s1 sky130_fd_pr__pfet_01v8 w=14 l=0.15
X2 d0a g0a vrefn__s0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
X3 d1a g1a vrefn__s1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
Rw0 vrefp vrefp__hub 0.010
Rw1 vrefp__hub vrefp__s0 0.005
Rw2 vrefp__hub vrefp__s1 0.007
Rw3 vrefn vrefn__hub 0.020
Rw4 vrefn__hub vrefn__s0 0.001
Rw5 vrefn__hub vrefn__s1 0.003
.ends core
"""


def test_rails_are_the_pieces_that_the_drivers_share(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(RAILS)
    rail_p, rail_n = model_params.read_rails(path)
    assert rail_p * 1e3 == pytest.approx(10.0, rel=1e-6)
    assert rail_n * 1e3 == pytest.approx(20.0, rel=1e-6)


def test_rails_need_the_core_netlist(tmp_path):
    with pytest.raises(model_params.ParameterError, match="no such file"):
        model_params.read_rails(tmp_path / "absent.spice")
    path = tmp_path / "core.spice"
    path.write_text(RAILS.replace("Rw3 vrefn vrefn__hub", "Rw3 vrefn__far vrefn__hub"))
    with pytest.raises(model_params.ParameterError):
        model_params.read_rails(path)


def test_railed_offset_run_fails(tmp_path):
    legs, g_trim = true_legs()
    edges = tmp_path / "edges.log"
    edges.write_text("".join(f"{name} = {value}\n" for name, value in edge_figures(0.7e-9, 0.68e-9).items()))
    offset = tmp_path / "offset.log"
    offset.write_text("range_failed = 1\noffset_mv = 4.99\n")
    rails = tmp_path / "core.spice"
    rails.write_text(RAILS)
    argv = ["fit", "--legs", str(write_leg_log(tmp_path / "legs.log", legs, g_trim)), "--edges", str(edges),
            "--offset", str(offset), "--rails", str(rails), "--out", str(tmp_path / "model.params")]
    assert model_params.main(argv) == 1
    offset.write_text("range_failed = 0\noffset_mv = 0.5\n")
    assert model_params.main(argv) == 0
    text = (tmp_path / "model.params").read_text()
    assert "comp_offset 5.000000000e-04" in text


# Static levels of the model

def test_pattern_stream_fills_the_delay_line_with_each_pattern():
    bits = model_levels.pattern_stream()
    assert len(bits) == 65 * 12
    for code in (0, 17, 64):
        block = bits[12 * code:12 * code + 12]
        held = block[::-1]
        on_outp = sum(abs(tap) for tap, bit in zip(TAPS, held) if (bit == 1) == (tap > 0))
        assert on_outp == code


def test_level_table_picks_one_sample_a_pattern():
    samples = np.arange(65 * 12 - 11, dtype=float)
    codes, levels = model_levels.level_table(samples)
    assert codes.tolist() == list(range(65))
    assert levels.tolist() == [12.0 * code for code in range(65)]
    with pytest.raises(model_levels.LevelsError):
        model_levels.level_table(samples[:700])
