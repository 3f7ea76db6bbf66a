#!/usr/bin/env python3
"""Datasheet curves from one sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import inl
import thd_gain

CORNERS = ["tt", "slow", "fast"]
SAMPLE = re.compile(r"^(?P<corner>\w+)_sample_(?P<seed>\d+)$")
STYLE = {"figure.figsize": (6.4, 3.6), "figure.dpi": 80, "font.size": 9, "axes.grid": True, "grid.alpha": 0.3}


def samples(bench_folder, corner):
    """Run folders of one corner's seeds, in seed order."""
    found = []
    for folder in Path(bench_folder).iterdir():
        match = SAMPLE.match(folder.name)
        if match and match["corner"] == corner:
            found.append((int(match["seed"]), folder))
    if not found:
        raise SystemExit(f"datasheet_plots: no {corner} samples in {bench_folder}")
    return sorted(found)


def read_table(path):
    """Two or more numeric columns under one header line, after any comment lines."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"datasheet_plots: {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except (IndexError, ValueError) as error:
        raise SystemExit(f"datasheet_plots: {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise SystemExit(f"datasheet_plots: {path} holds no curve")
    return data


# Draw the INL of both channels over the seeds
def plot_inl(spec, out, corner):
    figure, axes = plt.subplots(1, 2, sharey=True)
    worst = 0.0
    for seed, folder in samples(spec / "array_dc", corner):
        currents = inl.read_currents(folder)
        for axis, channel in zip(axes, "ab"):
            weights = [currents[f"{channel}{bit}"] - currents["off"] for bit in range(inl.BITS)]
            error = inl.inl_curve(weights)
            worst = max(worst, max(abs(value) for value in error))
            axis.plot(range(len(error)), error, linewidth=0.6)
    for axis, channel in zip(axes, "AB"):
        axis.set_title(f"channel {channel}")
        axis.set_xlabel("channel code")
        axis.set_xlim(0, 255)
    axes[0].set_ylabel("INL (LSB)")
    figure.suptitle(f"Static INL through pendith_dac, extracted array and switches, {corner}, 20 seeds (worst {worst:.3f} LSB)")
    figure.tight_layout()
    figure.savefig(out / "inl.png")
    print(f"datasheet_plots: wrote {out / 'inl.png'}")


# Draw the model's spectrum with and without dither on the seed worst without it
def plot_spectrum(spec, out, corner):
    table = thd_gain.read_rows(spec / "values.csv", [thd_gain.PLAIN_ROW])
    plain = table[thd_gain.PLAIN_ROW].get(corner)
    if not plain:
        raise SystemExit(f"datasheet_plots: no {thd_gain.PLAIN_ROW} at {corner} in {spec / 'values.csv'}")
    seed = max(plain, key=plain.get)
    folder = spec / "model" / f"{corner}_sample_{seed}"

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for axis, name, label in zip(axes, ["plain", "dither"], ["dither off", "dither on"]):
        data = read_table(folder / f"spectrum_{name}.txt")
        axis.plot(data[:, 0] / 1e3, data[:, 1], linewidth=0.6)
        axis.set_ylim(-140, 5)
        axis.set_ylabel("level (dBc)")
        axis.set_title(label, fontsize=9)
    axes[1].set_xlim(0, 1000)
    axes[1].set_xlabel("frequency (kHz)")
    figure.suptitle(f"Model output, 64 periods of 50 kHz, {corner}, seed {seed} (worst without dither)")
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png")
    print(f"datasheet_plots: wrote {out / 'model_spectrum.png'}")


# Draw the filter response at the three corners
def plot_filter(spec, out):
    figure, axis = plt.subplots()
    for corner in CORNERS:
        data = read_table(spec / "filter_ac" / corner / "filter_response.txt")
        axis.semilogx(data[:, 0], data[:, 1], label=corner)
    axis.set_xlim(1e3, 1e8)
    axis.set_ylim(-70, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("filter output / TIA output (dB)")
    axis.set_title("Filter response with its rated load, extracted op-amp")
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "filter_response.png")
    print(f"datasheet_plots: wrote {out / 'filter_response.png'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/pendith", help="output folder of signoff run")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--corner", default="tt", help="corner of the INL and spectrum plots")
    args = parser.parse_args(argv)

    spec = Path(args.run) / "spec"
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plt.rcParams.update(STYLE)
    try:
        plot_inl(spec, out, args.corner)
    except inl.BadInput as error:
        raise SystemExit(f"datasheet_plots: {error}")
    plot_filter(spec, out)
    try:
        plot_spectrum(spec, out, args.corner)
    except thd_gain.BadTable as error:
        raise SystemExit(f"datasheet_plots: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
