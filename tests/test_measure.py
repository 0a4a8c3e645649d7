"""Measurement tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

import measure


def uneven_grid(stop, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 60e-12, int(2.2 * stop / 31e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    assert t[-1] > stop
    return t[t <= stop]


def write_wrdata(path, t, *traces):
    columns = []
    for trace in traces:
        columns += [t, trace]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def test_tone_amplitude_of_known_sine():
    t = uneven_grid(400e-9)
    v = 0.6 + 0.25 * np.sin(2 * np.pi * 100e6 * t + 0.4)
    amplitude = measure.tone_amplitude(t, v, 100e6, 50e-9, 32)
    assert amplitude == pytest.approx(0.25, rel=2e-3)


def test_tone_amplitude_rejects_third_harmonic():
    t = uneven_grid(400e-9)
    carrier = 0.25 * np.sin(2 * np.pi * 100e6 * t)
    image = 0.2 * np.sin(2 * np.pi * 300e6 * t + 1.1)
    assert measure.tone_amplitude(t, carrier + image, 100e6, 13e-9, 30) == pytest.approx(0.25, rel=2e-3)
    assert measure.tone_amplitude(t, carrier + image, 300e6, 13e-9, 90) == pytest.approx(0.2, rel=2e-3)


def test_tone_window_outside_record_fails():
    t = uneven_grid(100e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.tone_amplitude(t, np.sin(2 * np.pi * 100e6 * t), 100e6, 50e-9, 8)


def test_ratio_sign():
    assert measure.ratio_db(0.2, 0.1) == pytest.approx(20 * math.log10(2))
    assert measure.ratio_db(0.1, 0.2) == pytest.approx(-20 * math.log10(2))
    with pytest.raises(measure.MeasureError):
        measure.ratio_db(0.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.ratio_db(0.1, -0.2)


# Levels 0 1 2 3.5 5: the fitted line is 1.25 D - 0.2, so the worst deviation
# is 0.3 at D = 2, which is 6% of the 5 V span.
def test_inl_of_known_kink():
    codes = np.array([0, 1, 2, 3, 4])
    levels = np.array([0.0, 1.0, 2.0, 3.5, 5.0])
    assert measure.inl_pct(codes, levels) == pytest.approx(6.0)
    assert measure.inl_pct(codes[::-1], levels[::-1]) == pytest.approx(6.0)


def test_inl_of_falling_levels():
    codes = np.array([0, 1, 2, 3, 4])
    levels = np.array([5.0, 3.5, 2.0, 1.0, 0.0])
    assert measure.inl_pct(codes, levels) == pytest.approx(6.0)


def test_inl_of_straight_line_is_zero():
    codes = np.arange(65)
    assert measure.inl_pct(codes, 0.01 * codes - 0.3) < 1e-10


def test_inl_rejects_bad_sets():
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.inl_pct([0, 1], [0.0, 1.0])
    with pytest.raises(measure.MeasureError, match="repeat"):
        measure.inl_pct([0, 1, 1], [0.0, 1.0, 2.0])


def test_power_of_dc():
    t = uneven_grid(50e-9)
    assert measure.average_power(t, np.full_like(t, 1.8), np.full_like(t, 0.01)) == pytest.approx(0.018)


def test_power_of_sine():
    t = uneven_grid(200e-9)
    v = 1.0 * np.sin(2 * np.pi * 100e6 * t)
    i = 0.02 * np.sin(2 * np.pi * 100e6 * t)
    power = measure.average_power(t, v, i, t_start=20e-9, t_stop=180e-9)
    assert power == pytest.approx(0.01, rel=1e-3)
    assert measure.average_power(t, v, -i, t_start=20e-9, t_stop=180e-9) == pytest.approx(-0.01, rel=1e-3)


def test_worst_in_both_orders():
    assert measure.worst([-70.0, -65.0], larger_is_worse=True) == -65.0
    assert measure.worst([-65.0, -70.0], larger_is_worse=True) == -65.0
    assert measure.worst([210.0, 190.0], larger_is_worse=False) == 190.0
    assert measure.worst([190.0, 210.0], larger_is_worse=False) == 190.0
    with pytest.raises(measure.MeasureError):
        measure.worst([], larger_is_worse=True)


def test_im3_of_known_products_in_both_orders():
    samples, fs = 8192, 400e6
    n = np.arange(samples)
    low, high = 2000, 2100

    def line(index, amplitude):
        return amplitude * np.cos(2 * np.pi * index * n / samples)

    tones = line(low, 0.3) + line(high, 0.3)
    lower_worse = tones + line(2 * low - high, 0.3e-3) + line(2 * high - low, 0.3e-4)
    upper_worse = tones + line(2 * low - high, 0.3e-4) + line(2 * high - low, 0.3e-3)
    for signal in (lower_worse, upper_worse):
        assert measure.im3_dbc(signal, fs, low * fs / samples, high * fs / samples) == pytest.approx(-60.0, abs=0.01)
        assert measure.im3_dbc(signal, fs, high * fs / samples, low * fs / samples) == pytest.approx(-60.0, abs=0.01)


def test_sndr_of_known_noise():
    samples, fs = 16384, 400e6
    rng = np.random.default_rng(5)
    n = np.arange(samples)
    signal = np.cos(2 * np.pi * 4100 * n / samples)
    noise = rng.normal(0.0, 1e-3, samples)
    band = 200 * fs / samples
    sndr = measure.sndr_db(signal + noise, fs, 4100 * fs / samples, 4100 * fs / samples, band)
    expected = 10 * math.log10(0.5 / (1e-6 * (2 * 200 + 1) / (samples / 2)))
    assert sndr == pytest.approx(expected, abs=0.5)


def test_read_wrdata(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    path = write_wrdata(tmp_path / "run.data", t, np.sin(t * 1e9), np.cos(t * 1e9))
    times, values = measure.read_wrdata(path)
    assert np.allclose(times, t)
    assert values.shape == (11, 2)
    assert np.allclose(values[:, 1], np.cos(t * 1e9))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.data")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.data").write_text("\n")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.read_wrdata(tmp_path / "empty.data")


def test_garbled_line_fails(tmp_path):
    (tmp_path / "bad.data").write_text("0 0.1\n1e-9 0.2\n2e-9 nan?\n3e-9 0.3\n")
    with pytest.raises(measure.MeasureError, match="numeric"):
        measure.read_wrdata(tmp_path / "bad.data")


def test_backwards_time_fails(tmp_path):
    (tmp_path / "back.data").write_text("0 0.1\n2e-9 0.2\n1e-9 0.3\n3e-9 0.3\n")
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.read_wrdata(tmp_path / "back.data")


def test_short_record_fails(tmp_path):
    (tmp_path / "short.data").write_text("0 0.1\n1e-9 0.2\n")
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.read_wrdata(tmp_path / "short.data")


def test_ragged_file_fails(tmp_path):
    (tmp_path / "ragged.data").write_text("0 0.1\n1e-9 0.2 5\n2e-9 0.3\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(tmp_path / "ragged.data")


def test_command_line_tone(tmp_path, capsys):
    t = uneven_grid(200e-9)
    outp = 0.6 + 0.12 * np.sin(2 * np.pi * 100e6 * t)
    outn = 0.6 - 0.12 * np.sin(2 * np.pi * 100e6 * t)
    path = write_wrdata(tmp_path / "out.data", t, outp, outn)
    assert measure.main(["tone", str(path), "--freq", "100e6", "--start", "20e-9", "--periods", "16",
                         "--minus", "2"]) == 0
    value = float(capsys.readouterr().out.splitlines()[-1].split(" = ")[1])
    assert value == pytest.approx(240.0, rel=2e-3)


def test_command_line_fails_on_missing_file(tmp_path):
    assert measure.main(["tone", str(tmp_path / "absent.data"), "--freq", "1e8", "--start", "0",
                         "--periods", "4"]) == 1


def test_command_line_inl(tmp_path, capsys):
    codes = np.arange(5.0)
    path = write_wrdata(tmp_path / "levels.data", codes, np.array([0.0, 1.0, 2.0, 3.5, 5.0]))
    assert measure.main(["inl", str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "inl_pct = 6"


def test_command_line_power_of_sources(tmp_path, capsys):
    t = uneven_grid(50e-9)
    path = write_wrdata(tmp_path / "supplies.data", t, np.full_like(t, 1.8), np.full_like(t, -0.01),
                        np.full_like(t, 1.2), np.full_like(t, -0.005))
    assert measure.main(["power", str(path), "--source-current"]) == 0
    value = float(capsys.readouterr().out.splitlines()[-1].split(" = ")[1])
    assert value == pytest.approx(24.0, rel=1e-9)


def test_spectrum_finds_a_known_tone_on_its_bin():
    t = np.linspace(0.0, 200e-9, 20001)
    v = 0.3 * np.cos(2 * np.pi * 100e6 * t) + 0.05 * np.cos(2 * np.pi * 300e6 * t + 1.0) + 0.2
    freqs, amplitude = measure.spectrum(t, v, 10e-9, 170e-9, 25e-12)
    assert freqs[np.argmax(amplitude[1:]) + 1] == pytest.approx(100e6)
    assert amplitude[np.argmin(abs(freqs - 100e6))] == pytest.approx(0.3, rel=1e-3)
    assert amplitude[np.argmin(abs(freqs - 300e6))] == pytest.approx(0.05, rel=1e-2)
    assert amplitude[0] == pytest.approx(0.2, rel=1e-3)


def test_spectrum_refuses_a_window_outside_the_record():
    t = np.linspace(0.0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.spectrum(t, np.sin(t), 50e-9, 150e-9, 25e-12)


def test_deviation_has_the_sign_of_the_kink():
    codes = np.arange(11.0)
    levels = codes.copy()
    levels[5] += 0.5
    deviation = measure.deviation_pct(codes, levels)
    assert np.argmax(deviation) == 5 and deviation[5] > 0
    assert measure.inl_pct(codes, levels) == pytest.approx(np.max(np.abs(deviation)))


# Command line helpers

FIGURE = re.compile(r"^\S+ = ")


def run(argv, capsys):
    try:
        code = measure.main([str(arg) for arg in argv])
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    figures = [line for line in captured.out.splitlines() if FIGURE.match(line)]
    return code, figures, captured.err


def figure(argv, capsys):
    code, figures, err = run(argv, capsys)
    assert code == 0, err
    assert len(figures) == 1
    return float(figures[0].split(" = ")[1])


def assert_refused(argv, capsys, match=None):
    code, figures, err = run(argv, capsys)
    assert code not in (0, None)
    assert figures == []
    if match:
        assert re.search(match, err), err


def differential(path, t, v):
    return write_wrdata(path, t, 0.6 + 0.5 * v, 0.6 - 0.5 * v)


def spoil(path, row, field, token):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[field] = token
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


# Mixing ratio from two bursts

def burst_record(path, first, second, switch=200e-9):
    t = uneven_grid(400e-9)
    (first_freq, first_amplitude), (second_freq, second_amplitude) = first, second
    v = np.where(t < switch,
                 first_amplitude * np.sin(2 * np.pi * first_freq * t),
                 second_amplitude * np.sin(2 * np.pi * second_freq * t))
    return differential(path, t, v)


def window(freq, start, prefix=""):
    return [f"--{prefix}freq", freq, f"--{prefix}start", start, f"--{prefix}periods", round(160e-9 * freq)]


FIRST, SECOND = 20e-9, 220e-9
SIX_DB = 20 * math.log10(2)


@pytest.mark.parametrize("first, second, measured, reference, expected", [
    ((100e6, 0.2), (300e6, 0.1), (300e6, SECOND), (100e6, FIRST), -SIX_DB),
    ((100e6, 0.2), (300e6, 0.1), (100e6, FIRST), (300e6, SECOND), SIX_DB),
    ((300e6, 0.1), (100e6, 0.2), (300e6, FIRST), (100e6, SECOND), -SIX_DB),
    ((300e6, 0.1), (100e6, 0.2), (100e6, SECOND), (300e6, FIRST), SIX_DB),
    ((300e6, 0.2), (100e6, 0.1), (300e6, FIRST), (100e6, SECOND), SIX_DB),
    ((100e6, 0.1), (300e6, 0.2), (300e6, SECOND), (100e6, FIRST), SIX_DB),
])
def test_command_line_ratio_of_bursts(tmp_path, capsys, first, second, measured, reference, expected):
    path = burst_record(tmp_path / "bursts.data", first, second)
    argv = ["ratio", path, "--column", 1, "--minus", 2, *window(*measured), *window(*reference, prefix="ref-"),
            "--name", "mixing_delta_db"]
    assert figure(argv, capsys) == pytest.approx(expected, abs=0.05)


# Windows that a step must move

def test_command_line_tone_follows_an_amplitude_step(tmp_path, capsys):
    t = uneven_grid(400e-9)
    amplitude = np.where(t < 200e-9, 0.2, 0.05)
    path = differential(tmp_path / "step.data", t, amplitude * np.sin(2 * np.pi * 100e6 * t))

    def carrier(start):
        return figure(["tone", path, "--column", 1, "--minus", 2, "--freq", 100e6, "--start", start,
                       "--periods", 16], capsys)

    assert carrier(40e-9) == pytest.approx(200.0, rel=2e-3)
    assert carrier(200e-9) == pytest.approx(50.0, rel=2e-3)
    assert carrier(160e-9) == pytest.approx((4 * 200.0 + 12 * 50.0) / 16, rel=2e-3)


def step_grid(stop, corners):
    t = np.union1d(uneven_grid(stop), corners)
    return t[t <= stop]


def test_command_line_power_follows_a_current_step(tmp_path, capsys):
    corners = [0.0, 300e-9, 300e-9 + 1e-12, 600e-9]
    t = step_grid(600e-9, corners)
    load = np.interp(t, corners, [0.01, 0.01, 0.03, 0.03])
    path = write_wrdata(tmp_path / "supply.data", t, np.full_like(t, 1.8), -load)

    def power(start, stop):
        return figure(["power", path, "--source-current", "--start", start, "--stop", stop, "--name", "power_mw"],
                      capsys)

    assert power(50e-9, 250e-9) == pytest.approx(18.0, rel=1e-5)
    assert power(350e-9, 550e-9) == pytest.approx(54.0, rel=1e-5)
    assert power(250e-9, 450e-9) == pytest.approx((18.0 * 50e-9 + 54.0 * 150e-9) / 200e-9, rel=1e-5)


# Non-finite and out-of-range arguments

def write_record(folder, kind):
    t = uneven_grid(60e-9)
    if kind == "carrier":
        return differential(folder / "carrier.data", t, 0.24 * np.sin(2 * np.pi * 100e6 * t))
    if kind == "supplies":
        return write_wrdata(folder / "supplies.data", t, np.full_like(t, 1.8), np.full_like(t, -0.01))
    return write_wrdata(folder / "levels.data", np.arange(5.0), np.array([0.0, 1.0, 2.0, 3.5, 5.0]))


TONE = ["--freq", "100e6", "--start", "10e-9", "--periods", "4"]
REFERENCE = ["--ref-freq", "100e6", "--ref-start", "30e-9", "--ref-periods", "2"]
WINDOW = ["--start", "10e-9", "--stop", "50e-9"]
COMMANDS = {
    "tone": ("carrier", ["--minus", "2", *TONE], pytest.approx(240.0, rel=2e-3)),
    "ratio": ("carrier", ["--minus", "2", *TONE, *REFERENCE], pytest.approx(0.0, abs=0.01)),
    "power": ("supplies", ["--source-current", *WINDOW], pytest.approx(18.0, rel=1e-5)),
    "inl": ("levels", [], pytest.approx(6.0, rel=1e-5)),
    "dip": ("supplies", WINDOW, pytest.approx(0.0, abs=1e-6)),
}


def command(folder, name, replace=None):
    kind, options, _ = COMMANDS[name]
    options = list(options)
    for option, value in (replace or {}).items():
        if option in options:
            options[options.index(option) + 1] = value
        else:
            options += [option, value]
    return [name, str(write_record(folder, kind)), *options]


@pytest.mark.parametrize("name", sorted(COMMANDS))
def test_command_line_reference_records(tmp_path, capsys, name):
    assert figure(command(tmp_path, name), capsys) == COMMANDS[name][2]


@pytest.mark.parametrize("name, option, value", [
    ("tone", "--freq", "nan"),
    ("tone", "--freq", "inf"),
    ("tone", "--freq", "-inf"),
    ("tone", "--freq", "-100e6"),
    ("tone", "--freq", "0"),
    ("tone", "--start", "nan"),
    ("tone", "--start", "inf"),
    ("tone", "--start", "-inf"),
    ("tone", "--periods", "0"),
    ("tone", "--periods", "-16"),
    ("tone", "--periods", "nan"),
    ("ratio", "--freq", "nan"),
    ("ratio", "--freq", "inf"),
    ("ratio", "--start", "nan"),
    ("ratio", "--periods", "0"),
    ("ratio", "--ref-freq", "nan"),
    ("ratio", "--ref-freq", "inf"),
    ("ratio", "--ref-start", "nan"),
    ("ratio", "--ref-start", "inf"),
    ("ratio", "--ref-periods", "0"),
    ("ratio", "--ref-periods", "-8"),
    ("power", "--start", "nan"),
    ("power", "--start", "-inf"),
    ("power", "--stop", "nan"),
    ("power", "--stop", "inf"),
    ("power", "--stop", "5e-9"),
    ("dip", "--start", "nan"),
    ("dip", "--start", "-inf"),
    ("dip", "--stop", "nan"),
    ("dip", "--stop", "inf"),
    ("dip", "--stop", "5e-9"),
])
def test_command_line_refuses_bad_arguments(tmp_path, capsys, name, option, value):
    assert_refused(command(tmp_path, name, {option: value}), capsys)


@pytest.mark.parametrize("name, option, value", [
    ("tone", "--column", "0"),
    ("tone", "--column", "-1"),
    ("tone", "--column", "3"),
    ("tone", "--minus", "0"),
    ("tone", "--minus", "3"),
    ("ratio", "--column", "0"),
    ("ratio", "--column", "3"),
    ("ratio", "--minus", "0"),
    ("ratio", "--minus", "3"),
    ("inl", "--column", "0"),
    ("inl", "--column", "2"),
    ("inl", "--minus", "0"),
    ("inl", "--minus", "2"),
    ("dip", "--column", "0"),
    ("dip", "--column", "3"),
    ("dip", "--minus", "0"),
    ("dip", "--minus", "3"),
])
def test_command_line_refuses_missing_columns(tmp_path, capsys, name, option, value):
    assert_refused(command(tmp_path, name, {option: value}), capsys, match="column")


@pytest.mark.parametrize("name", sorted(COMMANDS))
@pytest.mark.parametrize("field, token", [(1, "nan"), (1, "inf"), (1, "-inf"), (0, "nan")])
def test_command_line_refuses_non_finite_data(tmp_path, capsys, name, field, token):
    argv = command(tmp_path, name)
    spoil(Path(argv[1]), 3, field, token)
    assert_refused(argv, capsys, match="not finite")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_figure_is_not_printed(capsys, value):
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure._print_figure("carrier_mv", value)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("freq, start, periods", [
    (math.nan, 20e-9, 16),
    (math.inf, 20e-9, 16),
    (100e6, math.nan, 16),
    (100e6, -math.inf, 16),
    (100e6, 20e-9, math.nan),
    (100e6, 20e-9, math.inf),
    (100e6, 20e-9, 0),
    (100e6, 20e-9, -4),
    (100e6, 20e-9, 2.5),
])
def test_tone_refuses_bad_arguments(freq, start, periods):
    t = uneven_grid(200e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(t, np.sin(2 * np.pi * 100e6 * t), freq, start, periods)


@pytest.mark.parametrize("function", ["tone", "power", "dip"])
@pytest.mark.parametrize("token", [math.nan, math.inf])
def test_functions_refuse_non_finite_data(function, token):
    t = uneven_grid(200e-9)
    v = 1.8 + 0.1 * np.sin(2 * np.pi * 100e6 * t)
    v[len(t) // 2] = token
    with pytest.raises(measure.MeasureError, match="not finite"):
        if function == "tone":
            measure.tone_amplitude(t, v, 100e6, 20e-9, 16)
        elif function == "power":
            measure.average_power(t, v, np.full_like(t, 0.01), 20e-9, 180e-9)
        else:
            measure.supply_dip(t, v, 20e-9, 180e-9)


@pytest.mark.parametrize("start, stop", [(math.nan, 180e-9), (20e-9, math.nan), (20e-9, math.inf),
                                         (-math.inf, 180e-9), (180e-9, 20e-9)])
def test_power_refuses_bad_windows(start, stop):
    t = uneven_grid(200e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, np.full_like(t, 1.8), np.full_like(t, 0.01), start, stop)


# Static-level fit and worst case

@pytest.mark.parametrize("levels", [[0.7, 0.7, 0.7, 0.7, 0.7], [0.0, 1.0, math.nan, 3.0, 4.0],
                                    [math.nan, 1.0, 2.0, 3.0, 4.0]])
def test_inl_refuses_flat_and_nan_levels(levels):
    with pytest.raises(measure.MeasureError, match="range|finite"):
        measure.inl_pct(np.arange(5), np.array(levels))


@pytest.mark.parametrize("levels, match", [(["0.7"] * 5, "range"), (["0", "1", "nan", "3", "4"], "finite")])
def test_command_line_inl_refuses_flat_and_nan_levels(tmp_path, capsys, levels, match):
    path = tmp_path / "levels.data"
    path.write_text("".join(f"{code} {level}\n" for code, level in enumerate(levels)))
    assert_refused(["inl", path], capsys, match=match)


@pytest.mark.parametrize("larger_is_worse", [True, False])
@pytest.mark.parametrize("values", [[math.nan, -70.0, -65.0], [-70.0, -65.0, math.nan]])
def test_worst_refuses_nan_first_or_last(values, larger_is_worse):
    with pytest.raises(measure.MeasureError, match="NaN"):
        measure.worst(values, larger_is_worse)


# IM3 of unequal tones

# The tones are 1 dB apart and one product is 10 dB below the other, so the
# answer is -60 dBc only when each product is taken against its nearer tone.
# Against the farther tone it would be -59 or -61 dBc.
@pytest.mark.parametrize("larger", ["low", "high"])
@pytest.mark.parametrize("dominant", ["lower", "upper"])
@pytest.mark.parametrize("swap", [False, True])
def test_im3_of_unequal_tones(larger, dominant, swap):
    samples, fs = 8192, 400e6
    n = np.arange(samples)
    low, high = 2000, 2100
    one_db = 10 ** (-1 / 20)
    amplitude = {"low": 0.3 if larger == "low" else 0.3 * one_db,
                 "high": 0.3 if larger == "high" else 0.3 * one_db}
    level = {"lower": -60.0 if dominant == "lower" else -70.0,
             "upper": -60.0 if dominant == "upper" else -70.0}

    def line(index, size):
        return size * np.cos(2 * np.pi * index * n / samples + 0.1 * index)

    signal = (line(low, amplitude["low"]) + line(high, amplitude["high"])
              + line(2 * low - high, amplitude["low"] * 10 ** (level["lower"] / 20))
              + line(2 * high - low, amplitude["high"] * 10 ** (level["upper"] / 20)))
    tones = (high * fs / samples, low * fs / samples) if swap else (low * fs / samples, high * fs / samples)
    assert measure.im3_dbc(signal, fs, *tones) == pytest.approx(-60.0, abs=0.05)


# Supply dip

NOTCH = [300e-9, 310e-9, 320e-9]


def notch_record(stop=600e-9, clear=None):
    t = step_grid(stop, [0.0, *NOTCH, stop])
    if clear is not None:
        t = t[np.abs(t - clear) > 1e-9]
    v = np.interp(t, [0.0, *NOTCH, stop], [1.8, 1.8, 1.76, 1.8, 1.8])
    return t, v


def test_dip_of_a_triangular_notch():
    t, v = notch_record()
    mean = 1.8 - 0.5 * 0.04 * 20e-9 / 200e-9
    assert measure.supply_dip(t, v, 200e-9, 400e-9) == pytest.approx(mean - 1.76, abs=1e-9)
    assert mean - 1.76 == pytest.approx(0.038)


def test_dip_interpolates_the_window_end():
    stop = 305.3e-9
    t, v = notch_record(clear=stop)
    depth = 0.04 * (stop - NOTCH[0]) / (NOTCH[1] - NOTCH[0])
    mean = 1.8 - 0.5 * depth * (stop - NOTCH[0]) / (stop - 250e-9)
    assert measure.supply_dip(t, v, 250e-9, stop) == pytest.approx(mean - (1.8 - depth), abs=1e-9)


def test_dip_away_from_the_notch_is_zero():
    t, v = notch_record()
    assert abs(measure.supply_dip(t, v, 400e-9, 600e-9)) < 1e-12
    assert abs(measure.supply_dip(t, v, 20e-9, 299e-9)) < 1e-12


@pytest.mark.parametrize("start, stop", [(500e-9, 700e-9), (-10e-9, 100e-9), (400e-9, 200e-9),
                                         (300e-9, 300e-9), (math.nan, 400e-9), (200e-9, math.inf)])
def test_dip_refuses_bad_windows(start, stop):
    t, v = notch_record()
    with pytest.raises(measure.MeasureError):
        measure.supply_dip(t, v, start, stop)


def test_command_line_dip(tmp_path, capsys):
    t, v = notch_record()
    path = write_wrdata(tmp_path / "vrefp.data", t, v)

    def dip(start, stop):
        return figure(["dip", path, "--column", 1, "--start", start, "--stop", stop, "--name", "vrefp_dip_mv"],
                      capsys)

    assert dip(200e-9, 400e-9) == pytest.approx(38.0, abs=1e-6)
    assert abs(dip(400e-9, 600e-9)) < 1e-6
    assert_refused(["dip", path, "--start", 500e-9, "--stop", 700e-9], capsys, match="outside")


def test_command_line_dip_between_two_nodes(tmp_path, capsys):
    t, v = notch_record()
    path = write_wrdata(tmp_path / "references.data", t, np.full_like(t, 1.8), v)
    argv = ["dip", path, "--column", 1, "--minus", 2, "--start", 200e-9, "--stop", 400e-9]
    assert figure(argv, capsys) == pytest.approx(2.0, abs=1e-6)


# Tone in one record against a tone in another

@pytest.mark.parametrize("swap", [False, True])
def test_ratio_across_files_in_both_orders(tmp_path, capsys, swap):
    t = uneven_grid(60e-9)
    big = differential(tmp_path / "big.data", t, 0.24 * np.sin(2 * np.pi * 100e6 * t))
    small = differential(tmp_path / "small.data", t, 0.12 * np.sin(2 * np.pi * 100e6 * t + 1.0))
    first, second = (small, big) if swap else (big, small)
    argv = ["ratio", str(first), "--minus", "2", *TONE, "--ref-file", str(second), "--ref-minus", "2",
            *REFERENCE, "--name", "carrier_error_db"]
    assert figure(argv, capsys) == pytest.approx(-SIX_DB if swap else SIX_DB, abs=0.01)


def test_reference_column_needs_a_reference_file(tmp_path, capsys):
    argv = ["ratio", str(write_record(tmp_path, "carrier")), "--minus", "2", *TONE, "--ref-minus", "2", *REFERENCE]
    assert_refused(argv, capsys, "need --ref-file")


def test_missing_reference_file_fails(tmp_path, capsys):
    argv = ["ratio", str(write_record(tmp_path, "carrier")), "--minus", "2", *TONE,
            "--ref-file", str(tmp_path / "none.data"), *REFERENCE]
    assert_refused(argv, capsys, "no such file")


# Shaped noise in a band against the unfiltered stream

def noisy_tone(samples, fs, tone_bin, noise, seed=3):
    n = np.arange(samples)
    return np.cos(2 * np.pi * tone_bin * n / samples), np.random.default_rng(seed).normal(0.0, noise, samples)


# Noise cut to a tenth in the filtered record is 20 dB further below its tone; swapped, -20 dB
@pytest.mark.parametrize("swap", [False, True])
def test_band_power_ratio_in_both_orders(swap):
    samples, fs = 16384, 400e6
    tone, noise = noisy_tone(samples, fs, 4111, 1e-2)
    stream, filtered = tone + noise, 0.5 * (tone + 0.1 * noise)
    first, second = (stream, filtered) if swap else (filtered, stream)
    ratio = measure.band_power_ratio_db(first, second, fs, 4111 * fs / samples, 120e6, 140e6)
    assert ratio == pytest.approx(-20.0 if swap else 20.0, abs=0.05)


def test_band_power_ratio_sees_only_its_band():
    samples, fs = 16384, 400e6
    tone, noise = noisy_tone(samples, fs, 4111, 1e-2)
    freqs = np.fft.rfftfreq(samples, 1 / fs)
    spectrum = np.fft.rfft(noise)
    outside = np.fft.irfft(np.where((freqs >= 118e6) & (freqs <= 142e6), spectrum, 0.1 * spectrum), samples)
    ratio = measure.band_power_ratio_db(tone + outside, tone + noise, fs, 4111 * fs / samples, 120e6, 140e6)
    assert ratio == pytest.approx(0.0, abs=0.3)


@pytest.mark.parametrize("low, high", [(95e6, 110e6), (140e6, 120e6), (120e6, 300e6), (float("nan"), 140e6)])
def test_band_power_ratio_refuses_bad_bands(low, high):
    samples, fs = 16384, 400e6
    tone, noise = noisy_tone(samples, fs, 4111, 1e-2)
    with pytest.raises(measure.MeasureError):
        measure.band_power_ratio_db(tone + noise, tone + noise, fs, 4111 * fs / samples, low, high)


def test_band_power_ratio_refuses_a_silent_band():
    samples, fs = 16384, 400e6
    tone, noise = noisy_tone(samples, fs, 4111, 1e-2)
    with pytest.raises(measure.MeasureError):
        measure.band_power_ratio_db(np.zeros(samples), tone + noise, fs, 4111 * fs / samples, 120e6, 140e6)


# Model records

def test_read_record(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# header\n" + "".join(f"{value}\n" for value in np.arange(64.0)))
    assert measure.read_record(path) == pytest.approx(np.arange(64.0))


@pytest.mark.parametrize("text, match", [
    ("1.0\nabc\n" + "0\n" * 64, "not a number"),
    ("nan\n" + "0\n" * 64, "not finite"),
    ("0\n" * 10, "need at least"),
    ("", "need at least"),
])
def test_garbled_record_fails(tmp_path, text, match):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=match):
        measure.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_record(tmp_path / "none.txt")


def test_stream_window_takes_the_last_bits(tmp_path):
    path = tmp_path / "stream.bits"
    path.write_text("# stream\n" + "".join(f"{bit}\n" for bit in [1, 1, 0, 1, 0, 0]))
    window, whole = measure.stream_window(path, 4)
    assert window.tolist() == [-1.0, 1.0, -1.0, -1.0]
    assert whole.tolist() == [1.0, 1.0, -1.0, 1.0, -1.0, -1.0]
    with pytest.raises(measure.MeasureError):
        measure.stream_window(path, 7)


def test_model_command_needs_both_records(tmp_path, capsys):
    record = tmp_path / "record.txt"
    record.write_text("".join(f"{value}\n" for value in np.zeros(128)))
    bits = tmp_path / "stream.bits"
    bits.write_text("1\n0\n" * 80)
    assert_refused(["model", str(record), str(tmp_path / "none.txt"), "--two-tone-bits", str(bits),
                    "--tone-bits", str(bits)], capsys, "no such file")
