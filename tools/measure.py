#!/usr/bin/env python3
"""Waveform and spectrum measurements"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

MIN_ROWS = 3
POINTS_PER_PERIOD = 64


class MeasureError(ValueError):
    pass


def read_wrdata(path, check_time=True, min_rows=MIN_ROWS):
    """Read an ngspice wrdata file; returns the first column and the value columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    rows = []
    width = None
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a numeric line: {line.strip()[:60]!r}") from None
            if width is None:
                width = len(values)
                if width < 2 or width % 2:
                    raise MeasureError(f"{path}:{number}: expected pairs of columns, found {width}")
            elif len(values) != width:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value is not finite")
            rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: empty file")
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: record too short ({len(rows)} rows, need {min_rows})")

    table = np.array(rows)
    scale = table[:, 0]
    for column in range(2, width, 2):
        if not np.allclose(table[:, column], scale, rtol=1e-9, atol=0.0):
            raise MeasureError(f"{path}: column {column + 1} does not repeat the first column")
    if check_time:
        step = np.diff(scale)
        if np.any(step < 0):
            row = int(np.argmax(step < 0)) + 2
            raise MeasureError(f"{path}: time goes backwards at data row {row}")
        if scale[-1] <= scale[0]:
            raise MeasureError(f"{path}: record spans no time")
    return scale, table[:, 1::2]


def _check_record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be one-dimensional arrays of one length")
    if len(t) < MIN_ROWS:
        raise MeasureError(f"record too short ({len(t)} points)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a time or value is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def tone_amplitude(t, v, freq, t_start, n_periods, points_per_period=POINTS_PER_PERIOD):
    """Peak amplitude at freq over exactly n_periods periods from t_start."""
    t, v = _check_record(t, v)
    if not all(math.isfinite(value) for value in (freq, t_start, n_periods)):
        raise MeasureError("frequency, start and period count must be finite")
    if freq <= 0 or n_periods < 1 or int(n_periods) != n_periods:
        raise MeasureError("frequency must be positive and n_periods a whole number")
    if points_per_period < 64:
        raise MeasureError("at least 64 points a period are needed")
    t_stop = t_start + n_periods / freq
    if t_start < t[0] or t_stop > t[-1] * (1 + 1e-12):
        raise MeasureError(
            f"window {t_start:.4g} s to {t_stop:.4g} s is outside the record ({t[0]:.4g} s to {t[-1]:.4g} s)"
        )

    # resample one window, end point excluded
    count = int(n_periods) * int(points_per_period)
    grid = t_start + np.arange(count) / (freq * points_per_period)
    samples = np.interp(grid, t, v)

    phasor = np.exp(-2j * np.pi * np.arange(count) / points_per_period)
    return float(2.0 * abs(np.dot(samples, phasor)) / count)


def spectrum(t, v, t_start, t_stop, step):
    """Peak amplitude spectrum of one rectangular window; bins fall on multiples of 1/(t_stop - t_start)."""
    t, v = _check_record(t, v)
    if not all(math.isfinite(value) for value in (t_start, t_stop, step)):
        raise MeasureError("the window and the step must be finite")
    if step <= 0 or t_stop <= t_start:
        raise MeasureError("the window and the step must be positive")
    if t_start < t[0] or t_stop > t[-1] * (1 + 1e-12):
        raise MeasureError(f"window {t_start:.4g} s to {t_stop:.4g} s is outside the record")
    count = int(round((t_stop - t_start) / step))
    if count < 16:
        raise MeasureError("too few samples in the window")
    samples = np.interp(t_start + np.arange(count) * step, t, v)
    amplitude = np.abs(np.fft.rfft(samples)) * 2.0 / count
    amplitude[0] /= 2.0
    return np.fft.rfftfreq(count, step), amplitude


def ratio_db(a, b):
    if not (a > 0 and b > 0):
        raise MeasureError(f"ratio of non-positive amplitudes ({a}, {b})")
    return 20.0 * math.log10(a / b)


def deviation_pct(codes, levels):
    """Deviation of each level from the least-squares line over D, in % of |V(K) - V(0)|."""
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.ndim != 1 or codes.shape != levels.shape:
        raise MeasureError("codes and levels must be one-dimensional arrays of one length")
    if len(codes) < 3:
        raise MeasureError(f"{len(codes)} levels are too few for a line fit")
    if len(np.unique(codes)) != len(codes):
        raise MeasureError("codes repeat")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(levels))):
        raise MeasureError("a code or level is not finite")

    slope, offset = np.polyfit(codes, levels, 1)
    deviation = levels - (slope * codes + offset)
    full_scale = abs(levels[np.argmax(codes)] - levels[np.argmin(codes)])
    if full_scale == 0:
        raise MeasureError("levels span no range")
    return 100.0 * deviation / full_scale


def inl_pct(codes, levels):
    """Largest deviation from the least-squares line over D, in % of |V(K) - V(0)|."""
    return float(np.max(np.abs(deviation_pct(codes, levels))))


def _window(t, y, t_start, t_stop):
    t_start = t[0] if t_start is None else t_start
    t_stop = t[-1] if t_stop is None else t_stop
    if not (math.isfinite(t_start) and math.isfinite(t_stop)):
        raise MeasureError("window edges must be finite")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"window {t_start:.4g} s to {t_stop:.4g} s is outside the record")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    return times, np.interp(times, t, y)


def _mean(times, values):
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (times[-1] - times[0]))


def average_power(t, v, i, t_start=None, t_stop=None):
    """Time average of v * i, trapezoidal on the simulator's own grid."""
    t, v = _check_record(t, v)
    _, i = _check_record(t, i)
    return _mean(*_window(t, v * i, t_start, t_stop))


def supply_dip(t, v, t_start, t_stop):
    """Window mean less window minimum, on the simulator's own grid with interpolated end points."""
    t, v = _check_record(t, v)
    times, values = _window(t, v, t_start, t_stop)
    return _mean(times, values) - float(np.min(values))


def worst(values, larger_is_worse):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick from")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a value is NaN")
    return max(values) if larger_is_worse else min(values)


def _hann_spectrum(x):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 64:
        raise MeasureError("a spectrum needs at least 64 samples")
    if not np.all(np.isfinite(x)):
        raise MeasureError("a sample is not finite")
    return np.abs(np.fft.rfft(x * np.hanning(len(x)))) ** 2


def _bin(freq, fs, samples):
    exact = freq * samples / fs
    index = int(round(exact))
    if abs(exact - index) > 1e-6:
        raise MeasureError(f"{freq:.6g} Hz is not on a bin of a {samples}-sample record")
    if not 2 <= index <= samples // 2 - 2:
        raise MeasureError(f"{freq:.6g} Hz is too close to DC or fs/2")
    return index


def _bin_power(power, index, spread=2):
    return float(np.sum(power[index - spread:index + spread + 1]))


def sndr_db(x, fs, f_signal, f_centre, half_band):
    """In-band SNDR of a tone on an exact bin, Hann window."""
    power = _hann_spectrum(x)
    signal_bin = _bin(f_signal, fs, len(x))
    freqs = np.arange(len(power)) * fs / len(x)
    band = np.abs(freqs - f_centre) <= half_band
    if not band[signal_bin]:
        raise MeasureError("the tone is outside the band")

    signal = _bin_power(power, signal_bin)
    noise = float(np.sum(power[band])) - signal
    if noise <= 0:
        raise MeasureError("no noise in band")
    return 10.0 * math.log10(signal / noise)


def im3_dbc(x, fs, f1, f2):
    """Worst third-order product against its nearer tone, exact bins, Hann window."""
    power = _hann_spectrum(x)
    low_bin, high_bin = sorted((_bin(f1, fs, len(x)), _bin(f2, fs, len(x))))
    if high_bin - low_bin < 6:
        raise MeasureError("tones are too close for a Hann window")
    lower = _bin_power(power, 2 * low_bin - high_bin) / _bin_power(power, low_bin)
    upper = _bin_power(power, 2 * high_bin - low_bin) / _bin_power(power, high_bin)
    return worst([10.0 * math.log10(lower), 10.0 * math.log10(upper)], larger_is_worse=True)


def band_power_ratio_db(filtered, stream, fs, f_signal, low, high):
    """How far the band from low to high sits further below the tone in filtered than in stream, in dB."""
    if not (0 < low < high <= fs / 2):
        raise MeasureError(f"band {low:.6g} to {high:.6g} Hz is not inside (0, fs/2)")

    def relative(x):
        power = _hann_spectrum(x)
        freqs = np.arange(len(power)) * fs / len(x)
        band = (freqs >= low) & (freqs <= high)
        signal_bin = _bin(f_signal, fs, len(x))
        if band[max(signal_bin - 2, 0):signal_bin + 3].any():
            raise MeasureError("the tone lies in the band")
        noise = float(np.sum(power[band]))
        if not noise > 0:
            raise MeasureError("no power in the band")
        return noise / _bin_power(power, signal_bin)

    return 10.0 * math.log10(relative(stream) / relative(filtered))


def read_record(path, min_samples=64):
    """One sample a line; lines that start with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {text[:40]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: value is not finite")
        values.append(value)
    if len(values) < min_samples:
        raise MeasureError(f"{path}: {len(values)} samples, need at least {min_samples}")
    return np.array(values)


def stream_window(path, samples):
    """The last samples of a bits file as +-1, aligned with a record that ends with the stream."""
    import streams

    try:
        bits = streams.read_bits(path)
    except streams.StreamError as error:
        raise MeasureError(str(error)) from None
    if len(bits) < samples:
        raise MeasureError(f"{path}: {len(bits)} bits for a record of {samples}")
    return 2.0 * np.array(bits[len(bits) - samples:]) - 1.0, 2.0 * np.array(bits) - 1.0


def _trace(table, column, minus):
    def pick(index):
        if not 1 <= index <= table.shape[1]:
            raise MeasureError(f"value column {index} missing (the file has {table.shape[1]})")
        return table[:, index - 1]

    trace = pick(column)
    return trace if minus is None else trace - pick(minus)


def _print_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite ({value})")
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure ngspice wrdata records.")
    commands = parser.add_subparsers(dest="command", required=True)

    def add_trace(sub):
        sub.add_argument("file")
        sub.add_argument("--column", type=int, default=1, help="value column, from 1")
        sub.add_argument("--minus", type=int, help="value column to subtract, from 1")

    tone = commands.add_parser("tone", help="tone amplitude in mV")
    add_trace(tone)
    tone.add_argument("--freq", type=float, required=True)
    tone.add_argument("--start", type=float, required=True)
    tone.add_argument("--periods", type=int, required=True)
    tone.add_argument("--name", default="carrier_mv")

    ratio = commands.add_parser("ratio", help="tone over reference tone in dB")
    add_trace(ratio)
    ratio.add_argument("--freq", type=float, required=True)
    ratio.add_argument("--start", type=float, required=True)
    ratio.add_argument("--periods", type=int, required=True)
    ratio.add_argument("--ref-file", help="record of the reference tone (default: the same file)")
    ratio.add_argument("--ref-column", type=int, default=1)
    ratio.add_argument("--ref-minus", type=int)
    ratio.add_argument("--ref-freq", type=float, required=True)
    ratio.add_argument("--ref-start", type=float, required=True)
    ratio.add_argument("--ref-periods", type=int, required=True)
    ratio.add_argument("--name", default="mixing_delta_db")

    inl = commands.add_parser("inl", help="static level deviation in %%FS; first column D")
    add_trace(inl)
    inl.add_argument("--name", default="inl_pct")

    power = commands.add_parser("power", help="average power in mW over (voltage, current) column pairs")
    power.add_argument("file")
    power.add_argument("--start", type=float)
    power.add_argument("--stop", type=float)
    power.add_argument("--source-current", action="store_true",
                       help="currents are source branch currents (into the + node), so power is -v*i")
    power.add_argument("--name", default="power_mw")

    dip = commands.add_parser("dip", help="deepest dip below the window mean in mV")
    add_trace(dip)
    dip.add_argument("--start", type=float, required=True)
    dip.add_argument("--stop", type=float, required=True)
    dip.add_argument("--name", default="dip_mv")

    model = commands.add_parser("model", help="IM3, SNDR and stopband of the model's records")
    model.add_argument("two_tone", help="record of the two-tone stream, one sample a line")
    model.add_argument("tone", help="record of the one-tone stream")
    model.add_argument("--two-tone-bits", required=True)
    model.add_argument("--tone-bits", required=True)
    model.add_argument("--fs", type=float, default=400e6)
    model.add_argument("--f1", type=float, default=(65536 // 4 - 57) * 400e6 / 65536)
    model.add_argument("--f2", type=float, default=(65536 // 4 + 57) * 400e6 / 65536)
    model.add_argument("--freq", type=float, default=(65536 // 4 + 83) * 400e6 / 65536)
    model.add_argument("--centre", type=float, default=100e6)
    model.add_argument("--taps", default="-1,2,5,-6,-9,9,9,-9,-6,5,2,-1")

    args = parser.parse_args(argv)
    try:
        if args.command == "tone":
            t, table = read_wrdata(args.file)
            trace = _trace(table, args.column, args.minus)
            print(f"measuring {args.freq:.6g} Hz over {args.periods} periods from {args.start:.6g} s")
            _print_figure(args.name, 1e3 * tone_amplitude(t, trace, args.freq, args.start, args.periods))
        elif args.command == "ratio":
            t, table = read_wrdata(args.file)
            trace = _trace(table, args.column, args.minus)
            measured = tone_amplitude(t, trace, args.freq, args.start, args.periods)
            if args.ref_file is not None:
                t, table = read_wrdata(args.ref_file)
                trace = _trace(table, args.ref_column, args.ref_minus)
            elif (args.ref_column, args.ref_minus) != (1, None):
                raise MeasureError("--ref-column and --ref-minus need --ref-file")
            reference = tone_amplitude(t, trace, args.ref_freq, args.ref_start, args.ref_periods)
            print(f"tone {1e3 * measured:.6g} mV, reference {1e3 * reference:.6g} mV")
            _print_figure(args.name, ratio_db(measured, reference))
        elif args.command == "inl":
            codes, table = read_wrdata(args.file, check_time=False)
            levels = _trace(table, args.column, args.minus)
            print(f"fitting {len(codes)} levels")
            _print_figure(args.name, inl_pct(codes, levels))
        elif args.command == "power":
            t, table = read_wrdata(args.file)
            if table.shape[1] % 2:
                raise MeasureError(f"{args.file}: value columns must come in voltage and current pairs")
            sign = -1.0 if args.source_current else 1.0
            total = 0.0
            for pair in range(0, table.shape[1], 2):
                share = sign * average_power(t, table[:, pair], table[:, pair + 1], args.start, args.stop)
                print(f"pair {pair // 2 + 1}: {1e3 * share:.6g} mW")
                total += share
            _print_figure(args.name, 1e3 * total)
        elif args.command == "dip":
            t, table = read_wrdata(args.file)
            trace = _trace(table, args.column, args.minus)
            print(f"dip below the mean from {args.start:.6g} s to {args.stop:.6g} s")
            _print_figure(args.name, 1e3 * supply_dip(t, trace, args.start, args.stop))
        elif args.command == "model":
            two_tone = read_record(args.two_tone)
            tone = read_record(args.tone)
            taps = np.array([float(tap) for tap in args.taps.split(",")])

            # IM3 of the model, and of the same stream through ideal taps
            print(f"two tones at {args.f1:.6g} and {args.f2:.6g} Hz, {len(two_tone)} samples")
            _print_figure("im3_dbc", im3_dbc(two_tone, args.fs, args.f1, args.f2))
            _, bits = stream_window(args.two_tone_bits, len(two_tone))
            ideal = np.convolve(bits, taps, mode="valid")[-len(two_tone):]
            _print_figure("im3_ideal_dbc", im3_dbc(ideal, args.fs, args.f1, args.f2))

            # SNDR over 4 and 8 MHz about the centre
            print(f"tone at {args.freq:.6g} Hz, {len(tone)} samples")
            _print_figure("sndr_db", sndr_db(tone, args.fs, args.freq, args.centre, 2e6))
            _print_figure("sndr_wide_db", sndr_db(tone, args.fs, args.freq, args.centre, 4e6))

            # Shaped noise from 120 to 140 MHz against the unfiltered stream's
            window, _ = stream_window(args.tone_bits, len(tone))
            _print_figure("stopband_db", band_power_ratio_db(tone, window, args.fs, args.freq, 120e6, 140e6))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
