#!/usr/bin/env python3
"""Spectrum picture of the tone bench"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

PERIOD = 20e-6
POINTS = 8192
LINES = 40
FLOOR_DB = -120


def lines_dbc(path):
    """Level of each line of the last tone period against the fundamental, in dBc, with its THD."""
    columns = spectrum.read_columns(path, ["time", "out"])
    _, samples = spectrum.last_window(columns["time"], columns["out"], PERIOD, POINTS)
    thd, fundamental, _ = spectrum.thd_db(samples)
    amplitudes = spectrum.harmonic_amplitudes(samples - np.mean(samples), LINES)
    levels = 20 * np.log10(np.maximum(amplitudes, fundamental * 10 ** (FLOOR_DB / 20)) / fundamental)
    return levels, thd, fundamental


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="the bench's wrdata file with columns time and out")
    parser.add_argument("picture", help="PNG to write")
    parser.add_argument("--title", default="whole_tone")
    args = parser.parse_args(argv)
    try:
        levels, thd, fundamental = lines_dbc(args.record)
    except spectrum.MeasureError as error:
        print(f"tone_spectrum: error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw every line of the period, the harmonics that THD counts in their own colour
    frequencies = np.arange(1, LINES + 1) / PERIOD / 1e3
    colours = ["tab:red" if 2 <= order <= 5 else "tab:blue" for order in range(1, LINES + 1)]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    axes.vlines(frequencies, FLOOR_DB, levels, colors=colours)
    axes.plot(frequencies, levels, "o", markersize=3, color="black")
    axes.set_ylim(FLOOR_DB, 5)
    axes.set_xlim(0, frequencies[-1] + 25)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBc)")
    axes.grid(alpha=0.3)
    axes.set_title(f"{args.title}: THD {thd:.1f} dBc, fundamental {fundamental * 1e3:.1f} mV", fontsize=9)
    figure.tight_layout()
    Path(args.picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.picture)
    print(f"tone_spectrum: THD {thd:.2f} dBc, wrote {args.picture}")
    for order in range(2, 6):
        print(f"tone_spectrum: HD{order} {levels[order - 1]:.1f} dBc")
    if not math.isfinite(thd):
        print("tone_spectrum: the record holds no harmonic", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
