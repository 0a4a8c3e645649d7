#!/usr/bin/env python3
"""Carrier spectrum plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the differential output spectrum of a bench run.")
    parser.add_argument("run", type=Path, help="run folder holding the record")
    parser.add_argument("png", type=Path)
    parser.add_argument("--record", default="whole.dat")
    parser.add_argument("--start", type=float, help="window start; default: the normal window of windows.txt")
    parser.add_argument("--title", default="whole macro at tt after calibration, extracted core")
    args = parser.parse_args(argv)

    # Read the record and take the 64 symbols of the normal window
    try:
        if args.start is None:
            windows = args.run / "windows.txt"
            if not windows.is_file():
                raise measure.MeasureError(f"{windows}: no such file, and no --start given")
            args.start = float(windows.read_text().split()[0])
        args.stop = args.start + 160e-9
        t, table = measure.read_wrdata(args.run / args.record)
        freqs, amplitude = measure.spectrum(t, table[:, 0] - table[:, 1], args.start, args.stop, 10e-12)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    level = 20 * np.log10(np.maximum(amplitude, 1e-9) / 1.0)
    carrier = amplitude[np.argmin(abs(freqs - 100e6))]
    print(f"carrier at 100 MHz: {1e3 * carrier:.1f} mV peak")

    # Draw up to 1 GHz
    shown = freqs <= 1e9
    figure, axes = plt.subplots(figsize=(7, 3.5), dpi=100)
    axes.plot(freqs[shown] / 1e6, level[shown], linewidth=1)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("amplitude (dBV peak)")
    axes.set_title(f"{args.title}: {1e3 * carrier:.0f} mV at 100 MHz", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
