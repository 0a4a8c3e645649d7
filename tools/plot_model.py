#!/usr/bin/env python3
"""Model spectrum plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FS = 400e6


def spectrum_dbfs(samples, full_scale=0.6):
    """Hann-windowed power spectrum, a full-scale sine at 0 dBFS."""
    window = np.hanning(len(samples))
    amplitude = 2 * np.abs(np.fft.rfft(samples * window)) / np.sum(window)
    return np.fft.rfftfreq(len(samples), 1 / FS), 20 * np.log10(np.maximum(amplitude / full_scale, 1e-12))


def draw(freqs, level, span, title, png, marks=()):
    shown = (freqs >= span[0]) & (freqs <= span[1])
    figure, axes = plt.subplots(figsize=(7, 3.5), dpi=100)
    axes.plot(freqs[shown] / 1e6, level[shown], linewidth=0.8)
    for low, high in marks:
        axes.axvspan(low / 1e6, high / 1e6, alpha=0.12)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_ylim(-140, 0)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    print(f"wrote {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's two-tone and long spectra from a model run.")
    parser.add_argument("run", type=Path, help="model bench run folder")
    parser.add_argument("two_tone_png", type=Path)
    parser.add_argument("spectrum_png", type=Path)
    parser.add_argument("--label", default="model at tt")
    args = parser.parse_args(argv)

    # Read both records
    try:
        two_tone = measure.read_record(args.run / "two_tone_m10dbfs_model.txt")
        tone = measure.read_record(args.run / "tone_m4dbfs_model.txt")
        im3 = measure.im3_dbc(two_tone, FS, (65536 // 4 - 57) * FS / 65536, (65536 // 4 + 57) * FS / 65536)
        sndr = measure.sndr_db(tone, FS, (65536 // 4 + 83) * FS / 65536, 100e6, 2e6)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Draw the two tones near 100 MHz and the long spectrum to fs/2
    freqs, level = spectrum_dbfs(two_tone)
    draw(freqs, level, (95e6, 105e6), f"{args.label}: two -10 dBFS tones, IM3 {im3:.1f} dBc",
         args.two_tone_png)
    freqs, level = spectrum_dbfs(tone)
    draw(freqs, level, (0, FS / 2), f"{args.label}: -4 dBFS tone, SNDR {sndr:.1f} dB over 98 to 102 MHz",
         args.spectrum_png, marks=[(98e6, 102e6), (120e6, 140e6)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
