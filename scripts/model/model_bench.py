#!/usr/bin/env python3
"""Pendith model bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import fits  # noqa: E402
import records  # noqa: E402

RESIDUAL_CLOCKS = 320


def dither_gain_db(plain_db, dithered_db):
    """Undithered minus dithered THD, positive when the dither lowers the distortion."""
    return plain_db - dithered_db


def measure(run):
    folder = run["folder"]
    parameters = blocks.block_runs(run)
    where = f"{run['corner']}, seed {run['seed'] or 'none'}"
    blocks.write_parameters(parameters, folder, f"Pendith model parameters at {where}")
    image = records.compile_model(folder)

    # Run the tone with and without the triangle dither
    codes = records.tone_codes(records.SETTLE_PERIODS + records.TONE_PERIODS)
    skip = records.SETTLE_PERIODS * records.TONE_CLOCKS
    lsb = (blocks.static_output(parameters, records.HIGHEST_CODE)
           - blocks.static_output(parameters, records.LOWEST_CODE)) / (records.HIGHEST_CODE - records.LOWEST_CODE)
    figures = {}
    for name, dither in (("dither", True), ("plain", False)):
        table, overranges = records.simulate(image, codes, f"tone_{name}", dither)
        if overranges:
            raise records.RecordError(f"ovr was asserted on {overranges} clocks of the tone with dither {name}")
        out = table["out"][skip:]
        thd = records.periodic_thd(out, records.TONE_PERIODS)
        figures[f"thd_{name}_db"] = thd["thd_db"]
        for order in (2, 3, 4, 5):
            figures[f"hd{order}_{name}_db"] = thd[f"hd{order}_db"]
        figures[f"fundamental_{name}_lsb"] = thd["fundamental"] / lsb
        frequency, level = records.relative_spectrum(out, records.TONE_PERIODS)
        records.write_spectrum(folder / f"spectrum_{name}.txt", frequency, level,
                               f"Pendith model output at {where}, {records.TONE_PERIODS} tone periods,"
                               f" triangle dither {'on' if dither else 'off'}")

        # Drop the long record once its spectrum is written, because 60 runs of it would fill 150 MB
        for path in (folder / f"tone_{name}_record.txt", folder / f"tone_{name}_codes.txt"):
            path.unlink()
    figures["thd_gain_db"] = dither_gain_db(figures["thd_plain_db"], figures["thd_dither_db"])

    # Run whole_tone's nulled table with the triangle dither, which repeats exactly within a tone period
    codes, lead = records.nulled_codes()
    table, overranges = records.simulate(image, codes, "tone_nulled", True)
    if overranges:
        raise records.RecordError(f"ovr was asserted on {overranges} clocks of the nulled tone")
    thd = records.periodic_thd(table["out"][lead + skip:], records.NULLED_PERIODS)
    figures["thd_nulled_db"] = thd["thd_db"]
    for order in (2, 3, 4, 5):
        figures[f"hd{order}_nulled_db"] = thd[f"hd{order}_db"]
    figures["fundamental_nulled_lsb"] = thd["fundamental"] / lsb
    figures["table_floor_nulled_db"] = records.tone_table.floor_db(codes[lead:lead + records.TONE_CLOCKS], filtered=True)

    # Hold midscale with the dither running, and take the last dither period
    table, overranges = records.simulate(image, np.full(RESIDUAL_CLOCKS, 256), "midscale", True)
    if overranges:
        raise records.RecordError(f"ovr was asserted on {overranges} clocks at code 256")
    figures["residual_lsb"] = records.peak_to_peak(table["out"][-records.DITHER_CLOCKS:], lsb)
    figures["lsb_mv"] = lsb * 1e3
    return figures, parameters


def main():
    try:
        run = blocks.environment()
        print(f"model bench at {run['corner']}, {run['vdd']} V, {run['temp']} C, seed {run['seed'] or 'none'}")
        figures, parameters = measure(run)
    except (blocks.BlockError, records.RecordError, fits.FitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("thd_dither_db", "thd_plain_db", "thd_gain_db", "residual_lsb"):
        print(f"{name} = {figures[name]:.4f}")
    for name, value in figures.items():
        if name not in ("thd_dither_db", "thd_plain_db", "thd_gain_db", "residual_lsb"):
            print(f"{name} = {value:.5g}")
    print(f"tia_c0_mv = {parameters['tia_c0_v'] * 1e3:.5f}")
    print(f"tia_c1_ohm = {parameters['tia_c1_ohm']:.5f}")
    print(f"tia_c2_ohm_per_ma = {parameters['tia_c2_ohm_per_a'] * 1e-3:.6g}")
    print(f"tia_fit_uv = {parameters['tia_fit_uv']:.4g}")
    print(f"iout_mid_mv = {parameters['iout_mid_v'] * 1e3:.5f}")
    print(f"filter_gain = {parameters['filter_gain']:.7f}")
    print(f"filter_offset_mv = {parameters['filter_offset_v'] * 1e3:.5f}")
    print(f"filter_f0_khz = {parameters['filter_f0_hz'] * 1e-3:.4f}")
    print(f"filter_q = {parameters['filter_q']:.5f}")
    print(f"filter_ac_fit_pct = {parameters['filter_ac_fit_pct']:.4g}")
    print(f"iu_ua = {parameters['iu_ua']:.6f}")
    print(f"buffer_hd2_db = {parameters['buffer_hd2_db']:.3f}")
    print(f"buffer_hd2_deg = {parameters['buffer_hd2_deg']:.2f}")
    print(f"buffer_hd3_db = {parameters['buffer_hd3_db']:.3f}")
    print(f"buffer_hd3_deg = {parameters['buffer_hd3_deg']:.2f}")
    print(f"buffer_centre_mv = {parameters['buffer_centre_v'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
