#!/usr/bin/env python3
"""Pendith model against the analog core on transistors"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import fits  # noqa: E402
import records  # noqa: E402

CODES = [int(code) for code in np.round(np.linspace(records.LOWEST_CODE, records.HIGHEST_CODE, 16))]
END_CODES = [0, records.FULL_SCALE_CODE]
HOLD_CLOCKS = 512

# The model must match its own static equations this closely once each code has settled
SETTLED_LSB = 1e-3


def code_steps(codes, vdd):
    """Control lines that set each code's bits with dither off and record the core's output."""
    lines = []
    for code in codes:
        a, b = blocks.split(code)
        lines.append(f"* code {code}, a = {a}, b = {b}")
        for channel, value in (("a", a), ("b", b)):
            for bit in range(8):
                lines.append(f"alter v{channel}{bit} dc = {vdd if value >> bit & 1 else 0}")
        lines += ["op",
                  "let out_v = v(out)",
                  "let vtia_v = v(xcore.vtia)",
                  "let iout_v = v(xcore.iout)",
                  f"echo \"point {code}\" >> core_codes.txt",
                  "print out_v >> core_codes.txt",
                  "print vtia_v >> core_codes.txt",
                  "print iout_v >> core_codes.txt"]
    return "\n".join(lines)


def transistors(run, codes):
    folder = run["folder"]
    levels = blocks.write_levels(folder, blocks.LEVEL_FILES + [blocks.CORE_FILE])
    print(f"core on transistors at {len(codes)} codes")
    blocks.ngspice(blocks.write_deck("core_codes.sp", folder, run,
                                     {"LEVELS": levels, "CODE_STEPS": code_steps(codes, run["vdd"])}))
    points = blocks.read_points(folder / "core_codes.txt", ["out_v", "vtia_v", "iout_v"])
    labels = [int(label) for label, _ in points]
    if labels != list(codes):
        raise blocks.BlockError(f"the core run recorded codes {labels}, not {list(codes)}")
    return blocks.columns(points, ["out_v", "vtia_v", "iout_v"])


def model(run, codes):
    folder = run["folder"]
    parameters = blocks.block_runs(run)
    blocks.write_parameters(parameters, folder, f"Pendith model parameters at {run['corner']}, no mismatch")
    image = records.compile_model(folder)
    table, _ = records.simulate(image, np.repeat(codes, HOLD_CLOCKS), "codes", False)
    settled = table["out"][HOLD_CLOCKS - 1::HOLD_CLOCKS]
    equations = np.array([blocks.static_output(parameters, code) for code in codes])
    return settled, equations, parameters


def pwl(levels):
    """PWL lines that hold each level for one clock, with 1 ns edges."""
    lines = [f"+ 0 {levels[0]:.9f}"]
    for index in range(1, len(levels)):
        edge = index / records.CLOCK
        lines.append(f"+ {edge:.9e} {levels[index - 1]:.9f} {edge + 1e-9:.9e} {levels[index]:.9f}")
    return "\n".join(lines)


def filter_levels(run, parameters):
    """HD2 to HD5 of the model's filter and of the transistor filter on the same held sine."""
    folder = run["folder"]
    centre, amplitude = blocks.tone_drive(parameters)
    levels = records.held_sine(blocks.TONE_PERIODS, centre, amplitude)

    # Run the transistor filter from the held levels through the TIA's output impedance
    print(f"filter on transistors, held sine of {amplitude * 1e3:.2f} mV around {centre:.4f} V")
    blocks.ngspice(blocks.write_deck("filter_held.sp", folder, run,
                                     {"LEVELS": blocks.write_levels(folder, blocks.LEVEL_FILES + [blocks.CORE_FILE]),
                                      "LEVELS_PWL": pwl(levels), **blocks.tone_times()}))
    transistors = records.periodic_thd(blocks.tone_window(folder / "filter_held.txt"), 1)

    # Run the model's filter on the same levels, and keep its last period
    image = records.compile_model(folder, records.FILTER_TOP)
    out = records.simulate_filter(image, levels, "filter_held")
    ours = records.periodic_thd(out[-records.TONE_CLOCKS:], 1)
    return ours, transistors


def main():
    try:
        run = blocks.environment()
        print(f"agreement bench at {run['corner']}, {run['vdd']} V, {run['temp']} C")
        model_out, equations, parameters = model(run, CODES)
        core = transistors(run, CODES + END_CODES)
        ends = {name: values[len(CODES):] for name, values in core.items()}
        core = {name: values[:len(CODES)] for name, values in core.items()}

        # Take the LSB as the transistors' own step over the dithered range, (v(383) - v(127)) / 256
        lsb = (core["out_v"][-1] - core["out_v"][0]) / (CODES[-1] - CODES[0])
        _, settling = records.worst_error(model_out, equations, lsb)
        if settling > SETTLED_LSB:
            raise records.RecordError(f"the model sits {settling:.4g} LSB from its own static equations")
        index, error = records.worst_error(model_out, core["out_v"], lsb)
        bow_index, bow = records.bow(CODES, model_out, core["out_v"], lsb)
        offset, gain_error = records.offset_and_gain(ends["out_v"][0], ends["out_v"][1], run["vdd"])

        model_filter, transistor_filter = filter_levels(run, parameters)
        orders = [int(name[2]) for name in model_filter if name.startswith("hd")]
        match, match_order = records.filter_match({order: model_filter[f"hd{order}_db"] for order in orders},
                                                  {order: transistor_filter[f"hd{order}_db"] for order in orders})
    except (blocks.BlockError, records.RecordError, fits.FitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    with open(run["folder"] / "agreement.txt", "w") as stream:
        stream.write(f"# Pendith model against transistors at {run['corner']}, LSB {lsb * 1e3:.6f} mV\n")
        stream.write("code model_v transistors_v error_lsb\n")
        for code, ours, theirs in zip(CODES, model_out, core["out_v"]):
            stream.write(f"{code} {ours:.9f} {theirs:.9f} {(ours - theirs) / lsb:+.5f}\n")
    for code, ours, theirs in zip(CODES, model_out, core["out_v"]):
        print(f"code {code}: model {ours * 1e3:.4f} mV, transistors {theirs * 1e3:.4f} mV, {(ours - theirs) / lsb:+.4f} LSB")
    for order in orders:
        print(f"filter HD{order}: model {model_filter[f'hd{order}_db']:.2f} dBc,"
              f" transistors {transistor_filter[f'hd{order}_db']:.2f} dBc")
    print(f"error_lsb = {error:.5f}")
    print(f"error_code = {CODES[index]}")
    print(f"bow_lsb = {bow:.5f}")
    print(f"bow_code = {CODES[bow_index]}")
    print(f"filter_match_db = {match:.4f}")
    print(f"filter_match_order = {match_order}")
    for order in orders:
        print(f"filter_model_hd{order}_db = {model_filter[f'hd{order}_db']:.3f}")
        print(f"filter_transistors_hd{order}_db = {transistor_filter[f'hd{order}_db']:.3f}")
    print(f"filter_model_thd_db = {model_filter['thd_db']:.3f}")
    print(f"filter_transistors_thd_db = {transistor_filter['thd_db']:.3f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"offset_lsb = {offset / records.NOMINAL_LSB:.4f}")
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.6f}")
    print(f"iu_ua = {parameters['iu_ua']:.6f}")
    print(f"tia_c1_ohm = {parameters['tia_c1_ohm']:.5f}")
    print(f"filter_gain = {parameters['filter_gain']:.7f}")
    print(f"filter_offset_mv = {parameters['filter_offset_v'] * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
