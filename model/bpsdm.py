"""Bandpass sigma-delta modulator"""

import numpy as np

FS = 400e6
PEAK_GAIN = 1.5
DITHER = 1e-3


class ModulatorError(ValueError):
    pass


def _prototype_denominator(cutoff):
    # place Butterworth highpass poles through the bilinear map
    poles_s = cutoff * np.exp(1j * np.pi * np.array([0.75, 1.25]))
    poles_z = (1 + poles_s / 2) / (1 - poles_s / 2)
    return np.real(np.poly(poles_z))


def _peak_gain(numerator, denominator, points=4097):
    z_inv = np.exp(-1j * np.linspace(0.0, np.pi, points))
    return np.max(np.abs(np.polyval(numerator[::-1], z_inv) / np.polyval(denominator[::-1], z_inv)))


def prototype_ntf(peak_gain=PEAK_GAIN, steps=200):
    """Second-order lowpass NTF (1 - z^-1)^2 / D(z^-1), coefficients in powers of z^-1."""
    numerator = np.array([1.0, -2.0, 1.0])
    if not 1.0 < peak_gain < 4.0:
        raise ModulatorError(f"out-of-band gain {peak_gain} outside (1, 4)")

    # bisect the pole cutoff for the out-of-band gain
    low, high = 1e-4, 1.9
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if _peak_gain(numerator, _prototype_denominator(middle)) > peak_gain:
            high = middle
        else:
            low = middle
    return numerator, _prototype_denominator(low)


def ntf(peak_gain=PEAK_GAIN):
    """Fourth-order bandpass NTF from the prototype by z^-1 -> -z^-2."""
    numerator, denominator = prototype_ntf(peak_gain)

    # substitute z^-1 -> -z^-2
    def substitute(coefficients):
        result = np.zeros(2 * len(coefficients) - 1)
        result[::2] = coefficients * (-1.0) ** np.arange(len(coefficients))
        return result

    return substitute(numerator), substitute(denominator)


def ntf_response(freqs, fs=FS, peak_gain=PEAK_GAIN):
    numerator, denominator = ntf(peak_gain)
    z_inv = np.exp(-2j * np.pi * np.asarray(freqs, dtype=float) / fs)
    return np.polyval(numerator[::-1], z_inv) / np.polyval(denominator[::-1], z_inv)


def tone(samples, level_dbfs, freq, fs=FS, phase=0.0):
    amplitude = 10.0 ** (level_dbfs / 20.0)
    return amplitude * np.cos(2 * np.pi * freq / fs * np.arange(samples) + phase)


def run(u, seed, dither=DITHER, peak_gain=PEAK_GAIN):
    """Bit stream (+1/-1) and quantizer input for input u."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.all(np.isfinite(u)):
        raise ModulatorError("input must be a finite one-dimensional array")
    numerator, denominator = ntf(peak_gain)

    # error feedback through NTF - 1, so y = u + NTF e exactly
    c2, c4 = numerator[2] - denominator[2], numerator[4] - denominator[4]
    d2, d4 = denominator[2], denominator[4]
    if np.any(np.abs(np.delete(denominator, [0, 2, 4])) > 0):
        raise ModulatorError("bandpass denominator has odd powers")

    rng = np.random.default_rng(seed)
    noise = rng.uniform(-dither, dither, len(u)).tolist()

    bits = [0.0] * len(u)
    quantizer = [0.0] * len(u)
    e1 = e2 = e3 = e4 = 0.0
    g1 = g2 = g3 = g4 = 0.0
    for n, sample in enumerate(u.tolist()):
        g = c2 * e2 + c4 * e4 - d2 * g2 - d4 * g4
        w = sample + g
        y = 1.0 if w + noise[n] >= 0.0 else -1.0
        e4, e3, e2, e1 = e3, e2, e1, y - w
        g4, g3, g2, g1 = g3, g2, g1, g
        bits[n] = y
        quantizer[n] = w
    return np.array(bits), np.array(quantizer)


def modulate(u, seed, dither=DITHER, peak_gain=PEAK_GAIN):
    bits, _ = run(u, seed, dither, peak_gain)
    return bits
