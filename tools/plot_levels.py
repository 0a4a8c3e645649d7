#!/usr/bin/env python3
"""Static level deviation plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the deviation of the static levels from their best-fit line.")
    parser.add_argument("png", type=Path)
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER, each folder holding levels.dat")
    parser.add_argument("--title", default="static levels, trim at code 32")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    for entry in args.runs:
        label, _, folder = entry.partition("=")
        # Read one corner's levels
        try:
            codes, table = measure.read_wrdata(Path(folder) / "levels.dat", check_time=False)
            deviation = measure.deviation_pct(codes, table[:, 0])
        except measure.MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{label}: largest deviation {abs(deviation).max():.3f} %FS")
        axes.plot(codes, deviation, marker=".", linewidth=1, label=f"{label} ({abs(deviation).max():.3f} %FS)")

    # Draw the limit
    for limit in (0.3, -0.3):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("D (units at Vref+ on outp)")
    axes.set_ylabel("deviation (% FS)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
