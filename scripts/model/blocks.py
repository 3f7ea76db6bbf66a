"""Pendith block runs for the model"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import inl  # noqa: E402
import spectrum  # noqa: E402
import fits  # noqa: E402
import records  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DECKS = Path(__file__).resolve().parent / "decks"
LEVEL_FILES = ["dac.sp", "tia.sp", "filter.sp", "dump.sp"]
CORE_FILE = "core.sp"

TIA_NAMES = ["current_a", "vtia_v", "iout_v", "vcm_v"]
# The TIA's sweep of drawn current, 0 to 256 uA in 16 uA steps, which holds the midscale current
TIA_STEP = 16e-6
TIA_STOP = 256e-6

# Fit the TIA over the currents that the model draws (codes 127 to 383, 63.5 to 191.5 uA
# at the nominal unit) with room for the unit's spread. The transfer bends near zero
# current, where the op-amp's output stage runs on its sink alone, and a quadratic
# over 0 to 255 uA missed the points by 60 uV (0.1 LSB) at tt.
TIA_FIT_SPAN = (48e-6, 208e-6)
MIDSCALE_CURRENT = 128e-6
# The filter's DC line, at three points 0.15 V apart from 0.46 x vdd
FILTER_DC_STEP = 0.15
FILTER_DC_STEPS = 2

# Fit the filter up to the tone's fifth harmonic and a little over. Above that the
# buffer's own poles add phase (8 degrees at 1 MHz at tt), which a biquad can't follow.
FILTER_FIT_STOP = 300e3
CLOCK = 16e6

# Run the buffer's tone for two periods of settling and one to measure. The filter's
# start transient decays with 1.9 us at the slow corner, so 40 us leave nothing of it.
TONE_HZ = CLOCK / records.TONE_CLOCKS
TONE_PERIODS = 3
TONE_STEP = 20e-9
TONE_POINTS = 1600

# The buffer's terms hold small distortion only, since they act on the linear output.
BUFFER_LIMIT_DB = -40
BUFFER_GAIN_SPREAD = 0.1

# Fit bounds in volts: 0.03 LSB (of 0.59 mV) for the TIA, 0.1 LSB for the filter's DC line
TIA_FIT_LIMIT = 18e-6
FILTER_DC_LIMIT = 60e-6
FILTER_AC_LIMIT = 0.03


# ngspice goes on with the control block after a failed analysis, so its log is read for these.
# A failed gmin stepping is no failure, because source stepping then takes over.
FAILURE_MARKERS = ("error", "aborted", "simulation interrupted", "timestep too small", "iteration limit")


class BlockError(Exception):
    pass


def environment():
    """Corner, supply, temperature and seed of this run, and its folder."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        seed = os.environ.get("SIGNOFF_SEED", "")
    except KeyError as error:
        raise BlockError(f"the environment has no {error.args[0]}") from None
    except ValueError as error:
        raise BlockError(f"the environment holds a value that is not a number: {error}") from None
    for path in (folder, header, netlist):
        if not path.exists():
            raise BlockError(f"{path} does not exist")
    if not vdd > 0:
        raise BlockError(f"SIGNOFF_VDD is {vdd}")
    return {"folder": folder, "header": header, "netlist": netlist, "vdd": vdd, "corner": corner, "temp": temp,
            "seed": seed}


def write_levels(folder, names):
    """Copy the higher-level subcircuits without their .include lines, so every leaf comes from the netlist."""
    lines = []
    for name in names:
        source = ROOT / "circuits" / name
        lines.append(f"* {source.name}, copied without its .include lines")
        for line in source.read_text().splitlines():
            if line.strip().lower().startswith(".include"):
                continue
            lines.append(line)
    path = folder / "levels.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_deck(template, folder, run, values):
    text = (DECKS / template).read_text()
    values = {"HEADER": run["header"], "NETLIST": run["netlist"], **values}
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockError(f"{template} keeps the placeholder {left[0]} after its values were set")
    path = folder / template
    path.write_text(text)
    return path


def ngspice(deck):
    """Run one deck in batch mode in its folder, and fail on any error that ngspice reports."""
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"ran {deck.name}: exit {result.returncode}, {cpu:.1f} s of CPU")
    if result.returncode != 0:
        raise BlockError(f"ngspice exited {result.returncode} on {deck}, see {log}")
    for line in log.read_text(errors="replace").lower().splitlines():
        if any(marker in line for marker in FAILURE_MARKERS):
            raise BlockError(f"ngspice reported '{line.strip()}' on {deck}, see {log}")
    return log


def read_points(path, names):
    """Labels and values of the points that a deck printed, each a 'point LABEL' line and one 'NAME = VALUE' line a name."""
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "point" and len(words) == 2:
            points.append((words[1], {}))
            continue
        if len(words) != 3 or words[1] != "=" or not points or words[0] not in names or words[0] in points[-1][1]:
            raise BlockError(f"{path}:{number}: unexpected line '{line.strip()}'")
        try:
            value = float(words[2])
        except ValueError:
            raise BlockError(f"{path}:{number}: '{words[2]}' is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{path}:{number}: {words[0]} is {value}")
        points[-1][1][words[0]] = value
    if not points:
        raise BlockError(f"{path} holds no points")
    for label, values in points:
        missing = [name for name in names if name not in values]
        if missing:
            raise BlockError(f"{path}: point {label} has no {', '.join(missing)}")
    return points


def columns(points, names):
    return {name: np.array([values[name] for _, values in points]) for name in names}


def read_table(path, names):
    """Columns of an ngspice wrdata file under its header line."""
    if not path.is_file():
        raise BlockError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != [name.lower() for name in names]:
        raise BlockError(f"{path}: the header is not '{' '.join(names)}'")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BlockError(f"{path}:{number}: expected {len(names)} numbers, got '{' '.join(words)}'")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BlockError(f"{path}:{number}: '{' '.join(words)}' is not numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise BlockError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise BlockError(f"{path} holds no rows")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def fit_tia(path):
    table = columns(read_points(path, TIA_NAMES), TIA_NAMES)
    span = (table["current_a"] >= TIA_FIT_SPAN[0] - 1e-9) & (table["current_a"] <= TIA_FIT_SPAN[1] + 1e-9)
    try:
        coefficients, residual = fits.polynomial(table["current_a"][span], table["vtia_v"][span], 2)
    except fits.FitError as error:
        raise BlockError(f"{path}: {error}") from None
    outside = np.max(np.abs(table["vtia_v"] - np.polyval(coefficients[::-1], table["current_a"])))
    if residual > TIA_FIT_LIMIT:
        raise BlockError(f"{path}: the quadratic misses a point by {residual * 1e6:.2f} uV")
    if not coefficients[1] > 0:
        raise BlockError(f"{path}: the TIA's output does not rise with the drawn current (c1 = {coefficients[1]:.4g} ohm)")
    mid = np.argmin(np.abs(table["current_a"] - MIDSCALE_CURRENT))
    if abs(table["current_a"][mid] - MIDSCALE_CURRENT) > 1e-9:
        raise BlockError(f"{path}: no point at the midscale current")
    return {"tia_c0_v": coefficients[0], "tia_c1_ohm": coefficients[1], "tia_c2_ohm_per_a": coefficients[2],
            "tia_fit_uv": residual * 1e6, "tia_full_range_uv": outside * 1e6, "iout_mid_v": table["iout_v"][mid], "vtia_mid_v": table["vtia_v"][mid],
            "vcm_v": table["vcm_v"][mid]}


def read_bits(points_path, path):
    """Bit currents above the all-off current, by way of the bit-current file that inl.py reads."""
    points = read_points(points_path, ["current_ua"])
    path.write_text("".join(f"{label} {values['current_ua']:.12g}\n" for label, values in points))
    try:
        currents = inl.read_currents(path)
    except inl.BadInput as error:
        raise BlockError(str(error)) from None
    names = [f"{channel}{bit}" for channel in "ab" for bit in range(inl.BITS)]
    bits = {name: (currents[name] - currents["off"]) * 1e-6 for name in names}
    for channel in "ab":
        total = sum(bits[f"{channel}{bit}"] for bit in range(inl.BITS))
        if not total > 0:
            raise BlockError(f"{path}: channel {channel} has a full-scale current of {total:.4g} A")
    return currents["off"] * 1e-6, bits


def fit_filter(dc_path, ac_path):
    table = columns(read_points(dc_path, ["in_v", "out_v"]), ["in_v", "out_v"])
    try:
        (offset, gain), residual = fits.polynomial(table["in_v"], table["out_v"], 1)
    except fits.FitError as error:
        raise BlockError(f"{dc_path}: {error}") from None
    if residual > FILTER_DC_LIMIT:
        raise BlockError(f"{dc_path}: the DC line misses a point by {residual * 1e6:.1f} uV")

    response = read_table(ac_path, ["frequency", "response_re", "response_im"])
    band = response["frequency"] <= FILTER_FIT_STOP
    try:
        _, f0, q, error = fits.low_pass(response["frequency"][band],
                                        response["response_re"][band] + 1j * response["response_im"][band])
    except fits.FitError as failure:
        raise BlockError(f"{ac_path}: {failure}") from None
    if error > FILTER_AC_LIMIT:
        raise BlockError(f"{ac_path}: the second-order fit misses the response by {error * 100:.2f} %")
    return {"filter_gain": gain, "filter_offset_v": offset, "filter_dc_fit_uv": residual * 1e6, "filter_f0_hz": f0,
            "filter_q": q, "filter_ac_fit_pct": error * 100}


def tone_drive(parameters):
    """Centre and amplitude at the TIA output of the model's tone, from the fitted bit currents and TIA."""
    low = static_vtia(parameters, records.LOWEST_CODE)
    lsb = (static_vtia(parameters, records.HIGHEST_CODE) - low) / (records.HIGHEST_CODE - records.LOWEST_CODE)
    return low + (records.MIDSCALE - records.LOWEST_CODE) * lsb, records.AMPLITUDE * lsb


def tone_window(path):
    """The last whole tone period of a transient record of the filter's output, on a uniform grid."""
    table = read_table(path, ["time", "out"])
    try:
        _, samples = spectrum.last_window(table["time"], table["out"], 1 / TONE_HZ, TONE_POINTS)
    except spectrum.MeasureError as error:
        raise BlockError(f"{path}: {error}") from None
    return samples


def tone_times():
    stop = TONE_PERIODS / TONE_HZ
    return {"STEP": f"{TONE_STEP:.6g}", "STOP": f"{stop:.6g}", "START": f"{stop - 1.05 / TONE_HZ:.6g}"}


def fit_buffer(path, amplitude):
    """The buffer's dynamic distortion from the filter's output on a clean sine of this amplitude."""
    samples = tone_window(path)
    try:
        fundamental, second, third = fits.phasors(samples, 3)
        terms = fits.buffer_terms(fundamental, second, third)
    except fits.FitError as error:
        raise BlockError(f"{path}: {error}") from None
    if abs(abs(fundamental) / amplitude - 1) > BUFFER_GAIN_SPREAD:
        raise BlockError(f"{path}: the filter passes {abs(fundamental) * 1e3:.4g} mV of a {amplitude * 1e3:.4g} mV sine")
    levels = {order: 20 * math.log10(max(abs(value), 1e-30) / abs(fundamental))
              for order, value in ((2, second), (3, third))}
    for order, level in levels.items():
        if level > BUFFER_LIMIT_DB:
            raise BlockError(f"{path}: harmonic {order} of the buffer's tone is {level:.1f} dBc, too large for its terms")
    return {"buffer_centre_v": float(np.mean(samples)), "buffer_xs_per_v": terms["xs"], "buffer_ss_per_v": terms["ss"],
            "buffer_xss_per_v2": terms["xss"], "buffer_sss_per_v2": terms["sss"],
            "buffer_hd2_db": levels[2], "buffer_hd3_db": levels[3],
            "buffer_hd2_deg": math.degrees(np.angle(second / fundamental**2)),
            "buffer_hd3_deg": math.degrees(np.angle(third / fundamental**3))}


def block_runs(run):
    """Run the TIA, the bit currents and the filter at this corner and seed, and fit the model to them."""
    folder = run["folder"]
    levels = write_levels(folder, LEVEL_FILES)
    vdd = run["vdd"]

    # Fit the TIA's transfer
    print("block run 1: TIA transfer")
    ngspice(write_deck("tia_transfer.sp", folder, run, {"LEVELS": levels, "STEP": f"{TIA_STEP:.6g}", "STOP": f"{TIA_STOP:.6g}"}))
    parameters = fit_tia(folder / "tia_transfer.txt")

    # Take the bit currents at the TIA's own summing-node level
    print(f"block run 2: bit currents with iout at {parameters['iout_mid_v']:.6f} V")
    ngspice(write_deck("bit_currents.sp", folder, run, {"LEVELS": levels, "IOUT_LEVEL": f"{parameters['iout_mid_v']:.9g}"}))
    off, bits = read_bits(folder / "bit_points.txt", folder / "bit_currents.txt")

    # Fit the filter's DC line and its second-order response
    print("block run 3: filter response")
    dc_start = 0.46 * vdd
    ngspice(write_deck("filter_response.sp", folder, run,
                       {"LEVELS": levels, "DC_START": f"{dc_start:.6g}", "DC_STOP": f"{dc_start + FILTER_DC_STEPS * FILTER_DC_STEP:.6g}",
                        "DC_STEP": f"{FILTER_DC_STEP:.6g}", "AC_LEVEL": f"{parameters['vtia_mid_v']:.9g}"}))
    parameters.update(fit_filter(folder / "filter_dc.txt", folder / "filter_ac.txt"))

    parameters["current_off_a"] = off
    parameters.update({f"bit_{name}_a": value for name, value in bits.items()})
    parameters["iu_ua"] = sum(bits.values()) / (2 * (2**inl.BITS - 1)) * 1e6
    try:
        transition, hold = fits.hold_equivalent(parameters["filter_f0_hz"], parameters["filter_q"], CLOCK)
    except fits.FitError as error:
        raise BlockError(str(error)) from None
    parameters.update({"filter_t11": transition[0, 0], "filter_t12": transition[0, 1], "filter_t21": transition[1, 0],
                       "filter_t22": transition[1, 1], "filter_h1": hold[0], "filter_h2": hold[1],
                       "slope_scale": parameters["filter_f0_hz"] / TONE_HZ})

    # Fit the buffer's dynamic distortion on a clean sine of the tone's centre and amplitude
    centre, amplitude = tone_drive(parameters)
    print(f"block run 4: filter tone of {amplitude * 1e3:.2f} mV around {centre:.4f} V")
    ngspice(write_deck("filter_tone.sp", folder, run,
                       {"LEVELS": levels, "CENTRE": f"{centre:.9g}", "AMPLITUDE": f"{amplitude:.9g}",
                        "FREQUENCY": f"{TONE_HZ:.9g}", "PHASE": f"{math.degrees(records.PHASE):.9g}", **tone_times()}))
    parameters.update(fit_buffer(folder / "filter_tone.txt", amplitude))
    return parameters


def split(code):
    """Channel codes with dither off: a takes the odd LSB."""
    return (code + 1) // 2, code // 2


def static_vtia(parameters, code):
    """Model TIA output at a code with dither off, from the same equations as the SystemVerilog model."""
    a, b = split(code)
    current = parameters["current_off_a"]
    for bit in range(inl.BITS):
        if a >> bit & 1:
            current += parameters[f"bit_a{bit}_a"]
        if b >> bit & 1:
            current += parameters[f"bit_b{bit}_a"]
    return parameters["tia_c0_v"] + parameters["tia_c1_ohm"] * current + parameters["tia_c2_ohm_per_a"] * current**2


def static_output(parameters, code):
    """Settled model output at a code with dither off. The buffer's terms vanish on a settled level."""
    return parameters["filter_offset_v"] + parameters["filter_gain"] * static_vtia(parameters, code)


def write_parameters(parameters, folder, title):
    """The SystemVerilog includes that hand the fitted values to the model, and a plain list of them."""
    lines = [f"// {title}",
             f"localparam real CURRENT_OFF = {parameters['current_off_a']:.12e};",
             f"localparam real TIA_C0 = {parameters['tia_c0_v']:.12e};",
             f"localparam real TIA_C1 = {parameters['tia_c1_ohm']:.12e};",
             f"localparam real TIA_C2 = {parameters['tia_c2_ohm_per_a']:.12e};"]
    for channel in "ab":
        values = ", ".join(f"{parameters[f'bit_{channel}{bit}_a']:.12e}" for bit in range(inl.BITS))
        lines.append(f"real bit_current_{channel} [8] = '{{{values}}};")
    (folder / "pendith_model_params.svh").write_text("\n".join(lines) + "\n")

    names = {"FILTER_GAIN": "filter_gain", "FILTER_OFFSET": "filter_offset_v",
             "FILTER_T11": "filter_t11", "FILTER_T12": "filter_t12", "FILTER_T21": "filter_t21",
             "FILTER_T22": "filter_t22", "FILTER_H1": "filter_h1", "FILTER_H2": "filter_h2",
             "SLOPE_SCALE": "slope_scale", "BUFFER_CENTRE": "buffer_centre_v",
             "BUFFER_XS": "buffer_xs_per_v", "BUFFER_SS": "buffer_ss_per_v",
             "BUFFER_XSS": "buffer_xss_per_v2", "BUFFER_SSS": "buffer_sss_per_v2"}
    lines = [f"// {title}"] + [f"localparam real {name} = {parameters[key]:.15e};" for name, key in names.items()]
    (folder / "pendith_model_filter_params.svh").write_text("\n".join(lines) + "\n")

    with open(folder / "model_parameters.txt", "w") as stream:
        stream.write(f"# {title}\n")
        for name, value in parameters.items():
            stream.write(f"{name} {value:.12e}\n")
