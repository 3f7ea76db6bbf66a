#!/usr/bin/env python3
"""Output measurements of the whole-circuit benches"""

import argparse
import math
import sys

import numpy as np

HARMONICS = range(2, 6)
MIDSCALE = 256


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    header = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (it has {' '.join(header)})")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name.lower())] for name in names}


def last_window(time, values, period, points, back=0.0):
    """The whole period that ends back seconds before the record's end, resampled on a uniform grid that excludes its end point."""
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time column does not rise")
    end = time[-1] - back
    start = end - period
    if start < time[0] - 1e-15:
        raise MeasureError(f"the record is {time[-1] - time[0]:.4g} s long, shorter than one period of {period:.4g} s"
                           f" ending {back:.4g} s before its end")
    grid = start + period * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def harmonic_amplitudes(samples, count):
    spectrum = np.fft.rfft(samples) / len(samples) * 2
    return np.abs(spectrum[1:count + 1])


def thd_db(samples):
    """THD of one whole period of a tone, harmonics 2 to 5 against the fundamental."""
    amplitudes = harmonic_amplitudes(samples - np.mean(samples), max(HARMONICS))
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise MeasureError("the record holds no fundamental")
    power = sum(amplitudes[order - 1] ** 2 for order in HARMONICS)
    if power <= 0:
        return -math.inf, fundamental, amplitudes
    return 10 * math.log10(power / fundamental ** 2), fundamental, amplitudes


def measure_thd(path, period, points, shift=None):
    """THD of the last period, and with a shift, of the period that ends shift seconds earlier."""
    columns = read_columns(path, ["time", "out"])
    _, samples = last_window(columns["time"], columns["out"], period, points)
    thd, fundamental, amplitudes = thd_db(samples)
    figures = {"thd_db": thd, "fundamental_mv": fundamental * 1e3}
    for order in HARMONICS:
        figures[f"hd{order}_db"] = 20 * math.log10(max(amplitudes[order - 1], 1e-30) / fundamental)

    # Compare with the earlier window, which a record still settling fails
    if shift is not None:
        if not shift > 0:
            raise MeasureError(f"the window shift {shift:.4g} s is not positive")
        _, earlier = last_window(columns["time"], columns["out"], period, points, back=shift)
        thd_earlier = thd_db(earlier)[0]
        if not (math.isfinite(thd) and math.isfinite(thd_earlier)):
            raise MeasureError("a window holds no harmonic, so no shift can be taken")
        figures["thd_earlier_db"] = thd_earlier
        figures["thd_shift_db"] = abs(thd - thd_earlier)
    return figures


def measure_residual(path, period, points, vdd):
    """Residual peak to peak in LSB at the midscale code, and supply power."""
    columns = read_columns(path, ["time", "out", "vcm", "supply"])
    time = columns["time"]
    grid, out = last_window(time, columns["out"], period, points)
    _, vcm = last_window(time, columns["vcm"], period, points)
    _, supply = last_window(time, columns["supply"], period, points)
    lsb = (np.mean(out) - np.mean(vcm)) / MIDSCALE
    if not lsb > 0:
        raise MeasureError(f"the midscale output sits {np.mean(out) - np.mean(vcm):.4g} V from vcm, so no LSB can be taken")

    # Remove the drift of the mean, which still settles after the dither starts.
    # The window's two ends are one dither period apart, so the line between
    # them carries the drift alone and leaves the ripple whole.
    raw = (np.max(out) - np.min(out)) / lsb
    drift = columns["out"][-1] - out[0]
    out = out - drift * (grid - grid[0]) / period
    # The supply source's current is negative while it delivers power.
    power = -vdd * np.mean(supply)
    if not power > 0:
        raise MeasureError(f"the supply delivers {power:.4g} W")
    return {"residual_lsb": (np.max(out) - np.min(out)) / lsb, "residual_raw_lsb": raw, "drift_lsb": drift / lsb,
            "lsb_mv": lsb * 1e3,
            "power_mw": power * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measure", choices=["thd", "residual"])
    parser.add_argument("file")
    parser.add_argument("--period", type=float, help="window length in seconds (thd 20e-6, residual 2e-6)")
    parser.add_argument("--points", type=int, default=8192)
    parser.add_argument("--vdd", type=float, help="supply volts for the power figure")
    parser.add_argument("--shift", type=float, help="thd only: also measure the window that ends this many seconds earlier")
    args = parser.parse_args(argv)
    try:
        if args.measure == "thd":
            figures = measure_thd(args.file, args.period or 20e-6, args.points, args.shift)
        else:
            if args.vdd is None or not args.vdd > 0:
                raise MeasureError("residual needs --vdd")
            if args.shift is not None:
                raise MeasureError("--shift belongs to thd")
            figures = measure_residual(args.file, args.period or 2e-6, args.points, args.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
