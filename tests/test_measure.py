"""Measurement tests"""

import math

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
    assert not 0.5 * amplitude == pytest.approx(0.25, rel=2e-3)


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
    with pytest.raises(measure.MeasureError):
        measure.inl_pct([0, 1], [0.0, 1.0])
    with pytest.raises(measure.MeasureError):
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
    with pytest.raises(measure.MeasureError):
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
    with pytest.raises(measure.MeasureError):
        measure.spectrum(t, np.sin(t), 50e-9, 150e-9, 25e-12)


def test_deviation_has_the_sign_of_the_kink():
    codes = np.arange(11.0)
    levels = codes.copy()
    levels[5] += 0.5
    deviation = measure.deviation_pct(codes, levels)
    assert np.argmax(deviation) == 5 and deviation[5] > 0
    assert measure.inl_pct(codes, levels) == pytest.approx(np.max(np.abs(deviation)))
