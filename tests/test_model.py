"""Real-number model tests"""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model_params

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
SOURCES = [ROOT / "tb" / "model_record_tb.sv", ROOT / "model" / "cuasdac_model.sv", ROOT / "rtl" / "cuasdac_cal.sv"]
TAPS = [-1, 2, 5, -6, -9, 9, 9, -9, -6, 5, 2, -1]
RELEASE_NS = 20.0
TRIM_STEP_PCT = 2.2 / 32


@pytest.fixture(scope="module")
def programs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for name, options in (("macro", []), ("network", ["-P", "model_record_tb.FORCED_TRIM=32"])):
        built[name] = folder / name
        print(f"compiling the model ({name})")
        subprocess.run(["iverilog", "-g2012", *options, "-o", str(built[name]), *map(str, SOURCES)],
                       check=True)
    return built


def parameters(tmp_path, **changes):
    values = {}
    for line in NOMINAL.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    for name, value in changes.items():
        if name not in values:
            raise KeyError(name)
        values[name] = value
    path = tmp_path / f"model_{len(list(tmp_path.iterdir()))}.params"
    path.write_text(model_params.parameter_text(values, ["test parameters"]))
    return path


def play(program, params, bits, tmp_path, mode=0, flush=0):
    stream = tmp_path / "stream.bits"
    stream.write_text("".join(f"{bit}\n" for bit in bits))
    record, wave = tmp_path / "record.txt", tmp_path / "wave.txt"
    result = subprocess.run(["vvp", "-n", str(program), f"+model_params={params}", f"+bits={stream}",
                             f"+record={record}", f"+wave={wave}", f"+flush={flush}", f"+mode={mode}"],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    done = re.search(r"cal_done at ([\d.]+) ns, trim (\d+), cal_fail (\d)", result.stdout)
    samples = np.loadtxt(record, ndmin=1)
    table = np.loadtxt(wave, ndmin=2)
    return done, samples, table


def impulse(position=40, length=80):
    return [int(n == position) for n in range(length)]


def unit_volts(params):
    """Differential step of one unit from the static formula, (2D - K) / (K + 2Ru/RL) Vref."""
    values = dict(line.split() for line in params.read_text().splitlines() if not line.startswith("#"))
    unit_ohm = np.mean([1 / float(values[f"g_{kind}_0{side}"]) for kind in ("high", "low") for side in "ab"])
    return 2 * 1.2 / (64 + 2 * unit_ohm / 100)


# Reset and calibration

def test_calibration_of_equal_taps(programs, tmp_path):
    done, _, _ = play(programs["macro"], NOMINAL, impulse(), tmp_path)
    assert done, "the model never finished calibrating"
    assert float(done.group(1)) - RELEASE_NS < 1000.0
    assert int(done.group(3)) == 0
    assert int(done.group(2)) in (31, 32)


# A tap 5 that is 1 % heavy needs about 14.5 codes less trim, and a light one as many more.
@pytest.mark.parametrize("error_pct, expected", [(1.0, 31.5 - 1.0 / TRIM_STEP_PCT), (-1.0, 31.5 + 1.0 / TRIM_STEP_PCT)])
def test_calibration_follows_tap_5(programs, tmp_path, error_pct, expected):
    nominal = parameters(tmp_path)
    values = dict(line.split() for line in nominal.read_text().splitlines() if not line.startswith("#"))
    scale = 1 + error_pct / 100
    params = parameters(tmp_path, **{name: float(values[name]) * scale
                                     for name in ("g_high_5a", "g_low_5a", "g_high_5b", "g_low_5b")})
    done, _, _ = play(programs["macro"], params, impulse(), tmp_path)
    assert int(done.group(3)) == 0
    assert int(done.group(2)) == pytest.approx(expected, abs=2)


# The mean of the two searches cancels the comparator's offset, either sign
@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_calibration_cancels_offset(programs, tmp_path, offset):
    done, _, _ = play(programs["macro"], parameters(tmp_path, comp_offset=offset), impulse(), tmp_path)
    assert int(done.group(3)) == 0
    assert int(done.group(2)) in (30, 31, 32, 33)


# An offset beyond the trim range rails a search, which cal_fail must show
def test_calibration_flags_a_railed_search(programs, tmp_path):
    done, _, _ = play(programs["macro"], parameters(tmp_path, comp_offset=50e-3), impulse(), tmp_path)
    assert int(done.group(3)) == 1


# Conversion

# With the feeds made negligible the response must match the static formula tap by tap
def test_impulse_response_is_the_tap_set(programs, tmp_path):
    params = parameters(tmp_path, r_feed_p=1e-6, r_feed_n=1e-6)
    _, samples, _ = play(programs["network"], params, impulse(), tmp_path)
    response = samples - np.median(samples)
    shown = np.nonzero(np.abs(response) > 1e-3)[0]
    assert len(shown) == len(TAPS)
    assert np.all(np.diff(shown) == 1)
    assert response[shown] == pytest.approx(np.array(TAPS) * unit_volts(params), rel=0.005)


def test_mixing_mode_flips_each_half(programs, tmp_path):
    params = parameters(tmp_path)
    _, _, normal = play(programs["macro"], params, impulse(30, 60), tmp_path, mode=0)
    _, _, mixing = play(programs["macro"], params, impulse(30, 60), tmp_path, mode=1)

    # take the levels after calibration, one row a change
    def levels(table):
        times, values = table[1::2, 0], table[1::2, 1] - table[1::2, 3]
        late = times > times[-1] - 100e-9
        return times[late], values[late]

    normal_times, _ = levels(normal)
    mixing_times, mixing_levels = levels(mixing)
    assert np.median(np.diff(normal_times)) == pytest.approx(2.5e-9, rel=1e-3)
    assert np.median(np.diff(mixing_times)) == pytest.approx(1.25e-9, rel=1e-3)

    # the first half of a symbol starts t_edge after a falling clock edge (2.3 ns + n * 2.5 ns)
    phase = np.round(((mixing_times - 2.8e-9) % 2.5e-9) / 1.25e-9).astype(int) % 2
    first = np.nonzero(phase == 0)[0]
    first = first[first + 1 < len(mixing_levels)]
    halves = mixing_levels[first], mixing_levels[first + 1]
    assert np.max(np.abs(halves[0])) > 5 * unit_volts(params)
    assert halves[0] == pytest.approx(-halves[1], abs=1e-4)


def test_edge_charge_lowers_the_step(programs, tmp_path):
    charge = 2e-12
    _, quiet, _ = play(programs["network"], parameters(tmp_path), impulse(), tmp_path)
    _, drawn, _ = play(programs["network"], parameters(tmp_path, q_edge_p=charge), impulse(), tmp_path)
    _, doubled, _ = play(programs["network"], parameters(tmp_path, q_edge_p=2 * charge), impulse(), tmp_path)

    # the peak symbol toggles 18 units (tap 5 on and tap 4 off, or tap 6 on and tap 5 off), whose
    # charge over a period lowers Vref+ through the feed, about 1 ohm
    peak = int(np.argmax(quiet))
    drop = 18 * charge / 2.5e-9 * 1.0114 * 103.0 / (1.0114 + 103.0)
    assert quiet[peak] - drawn[peak] == pytest.approx(quiet[peak] / 1.2 * drop, rel=0.05)
    assert quiet[peak] - doubled[peak] == pytest.approx(2 * (quiet[peak] - drawn[peak]), rel=0.01)
    assert np.count_nonzero(np.abs(drawn - quiet) > 1e-7) <= len(TAPS) + 1


@pytest.mark.parametrize("skew", [20e-12, -20e-12])
def test_skew_moves_every_toggle_one_way(programs, tmp_path, skew):
    params = parameters(tmp_path, t_skew=skew)
    _, plain, _ = play(programs["network"], parameters(tmp_path), impulse(), tmp_path)
    _, skewed, _ = play(programs["network"], params, impulse(), tmp_path)

    # a one turns tap k on in one symbol and off in the next, and either toggle moves the
    # symbol's area by -sign * units * step * skew / 2, so symbol k carries taps k and k - 1
    difference = skewed - plain
    start = int(np.nonzero(np.abs(plain - np.median(plain)) > 1e-3)[0][0])
    taps = np.array(TAPS + [0], dtype=float)
    expected = -(taps + np.roll(taps, 1)) * unit_volts(params) * skew / 2 / 2.5e-9
    assert difference[start:start + len(taps)] == pytest.approx(expected, rel=0.02, abs=2e-6)
    assert np.all(np.abs(difference[:start]) < 1e-9)


def test_missing_parameter_file_fails(programs, tmp_path):
    stream = tmp_path / "stream.bits"
    stream.write_text("0\n1\n")
    result = subprocess.run(["vvp", "-n", str(programs["macro"]), f"+model_params={tmp_path / 'none.params'}",
                             f"+bits={stream}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


def test_unset_leg_fails(programs, tmp_path):
    params = parameters(tmp_path)
    params.write_text("\n".join(line for line in params.read_text().splitlines() if "g_low_7b" not in line))
    stream = tmp_path / "stream.bits"
    stream.write_text("0\n1\n")
    result = subprocess.run(["vvp", "-n", str(programs["network"]), f"+model_params={params}",
                             f"+bits={stream}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "leg 15 has no conductance" in result.stdout + result.stderr
