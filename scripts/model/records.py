"""Pendith model records in Icarus and their measurements"""

import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spectrum  # noqa: E402
import tone_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "pendith_logic.sv", ROOT / "model" / "pendith_model.sv", ROOT / "model" / "pendith_model_tb.sv"]
PARAMETER_FILES = ["pendith_model_params.svh", "pendith_model_filter_params.svh"]
MODEL_TOP = "pendith_model_tb"
FILTER_TOP = "pendith_model_filter_tb"

CLOCK = 16e6
TONE_CLOCKS = 320
DITHER_CLOCKS = 32
TONE_PERIODS = 64
SETTLE_PERIODS = 2
LOWEST_CODE = 127
HIGHEST_CODE = 383
MIDSCALE = 255.5
TPDF_SEED = 20170

# The logic build writes the nulled table that whole_tone plays, and the model plays the same file.
TONE_TABLE = ROOT / "build" / "logic" / "pendith_tone.mem"
NULLED_PERIODS = 2

# The plain tone's 127.75 codes plus the TPDF dither's 1 LSB peak reach code 384,
# where ovr rises. Taking the dither's peak off the amplitude keeps every code in 128 to 383.
AMPLITUDE = 126.75
PHASE = 0.1

SPECTRUM_STOP = 2e6

# The filter's comparison always counts HD2 and HD3, which the model's buffer terms carry, and
# a higher harmonic once either side puts it above -90 dBc. A level alone would not do, because
# HD2 falls below -90 dBc at slow and fast, and at slow the transistors' HD4 (-113.3 dBc) lies
# as high as their HD3 while the model has no HD4 term. A level is taken as no lower than
# -160 dBc, so a filter with no distortion still gives a finite figure.
COUNTED_DB = -90
FLOOR_DB = -160

# Nominal output step of one code, 0.5 uA through 1.18 kohm, and vcm as a share of vdd
NOMINAL_LSB = 0.5e-6 * 1180
VCM_SHARE = 0.46
FULL_SCALE_CODE = 510


class RecordError(Exception):
    pass


def tpdf(count, seed=TPDF_SEED):
    """Triangular dither of 1 LSB peak, the sum of two independent uniform values of +-0.5 LSB."""
    generator = np.random.default_rng(seed)
    return generator.uniform(-0.5, 0.5, count) + generator.uniform(-0.5, 0.5, count)


def tone_codes(periods, amplitude=AMPLITUDE, seed=TPDF_SEED):
    clock = np.arange(periods * TONE_CLOCKS)
    wave = MIDSCALE + amplitude * np.sin(2 * math.pi * clock / TONE_CLOCKS + PHASE) + tpdf(len(clock), seed)
    codes = np.round(wave).astype(int)
    if codes.min() < LOWEST_CODE or codes.max() > HIGHEST_CODE:
        raise RecordError(f"the tone reaches codes {codes.min()} to {codes.max()}, outside {LOWEST_CODE} to {HIGHEST_CODE}")
    return codes


def nulled_codes(path=TONE_TABLE, periods=SETTLE_PERIODS + NULLED_PERIODS):
    """The nulled table's preamble and then whole periods from its start code, as whole_tone plays it,
    and the number of preamble codes."""
    try:
        table = tone_table.read_table(path)
    except tone_table.ToneTableError as error:
        raise RecordError(f"{error} (make logic writes the tone table)") from None
    if len(table["codes"]) != TONE_CLOCKS:
        raise RecordError(f"{path} holds a period of {len(table['codes'])} codes, not {TONE_CLOCKS}")
    period = np.roll(table["codes"], -table["start"])
    return np.concatenate([table["lead"], np.tile(period, periods)]), len(table["lead"])


def held_sine(periods, centre, amplitude):
    """The tone as levels, one a clock, as the filter sees it held at the clock."""
    clock = np.arange(periods * TONE_CLOCKS)
    return centre + amplitude * np.sin(2 * math.pi * clock / TONE_CLOCKS + PHASE)


def write_codes(path, codes):
    path.write_text("".join(f"{int(code)}\n" for code in codes))
    return path


def compile_model(folder, top=MODEL_TOP):
    """Compile the logic's RTL, the model and one of its testbenches with the run's parameter includes."""
    for name in PARAMETER_FILES:
        if not (folder / name).is_file():
            raise RecordError(f"{folder} holds no {name}")
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-I", str(folder), "-o", str(image)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"iverilog_{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"iverilog exited {result.returncode}: {result.stderr.strip()}")
    return image


def simulate(image, codes, name, dither):
    """Run the model over one code a clock, and return its record and the clocks with ovr asserted."""
    folder = image.parent
    stimulus = write_codes(folder / f"{name}_codes.txt", codes)
    record = folder / f"{name}_record.txt"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+record={record}",
                             f"+dither={1 if dither else 0}"], capture_output=True, text=True, cwd=folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"ran the model on {name}: {len(codes)} clocks, dither {'on' if dither else 'off'}, {cpu:.1f} s of CPU")
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RecordError(f"the model run {name} failed: {result.stdout.strip()} {result.stderr.strip()}")
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    table = read_record(record)
    if int(figures.get("clocks", -1)) != len(codes) or len(table["out"]) != len(codes):
        raise RecordError(f"the model run {name} recorded {len(table['out'])} of {len(codes)} clocks")
    return table, int(figures["overrange_clocks"])


def simulate_filter(image, levels, name):
    """Run the model's filter alone over one input level a clock, and return its output after each edge."""
    folder = image.parent
    stimulus = folder / f"{name}_levels.txt"
    stimulus.write_text("".join(f"{level:.12e}\n" for level in levels))
    record = folder / f"{name}_record.txt"
    result = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}", f"+record={record}"],
                            capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    print(f"ran the model's filter on {name}: {len(levels)} clocks")
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RecordError(f"the filter run {name} failed: {result.stdout.strip()} {result.stderr.strip()}")
    table = read_record(record, ["out"])
    if len(table["out"]) != len(levels):
        raise RecordError(f"the filter run {name} recorded {len(table['out'])} of {len(levels)} clocks")
    return table["out"]


def read_record(path, names=("out", "vtia", "current", "ovr")):
    names = list(names)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if not lines or lines[0].split() != names:
        raise RecordError(f"{path}: the header is not '{' '.join(names)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: '{line}' is not numbers") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: expected {len(names)} finite numbers, got '{line}'")
        rows.append(row)
    if not rows:
        raise RecordError(f"{path} holds no clock")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def periodic_thd(samples, periods):
    """THD of a record of whole tone periods, from the harmonics of its coherent mean period.

    The mean period's DFT bins 1 to 5 equal the long record's bins at 1 to 5 times
    the number of periods, so this is the THD of the long spectrum.
    """
    samples = np.asarray(samples, dtype=float)
    if periods < 1 or len(samples) % periods or len(samples) // periods < 2 * max(spectrum.HARMONICS) + 2:
        raise RecordError(f"a record of {len(samples)} samples does not hold {periods} whole periods")
    try:
        thd, fundamental, amplitudes = spectrum.thd_db(samples.reshape(periods, -1).mean(axis=0))
    except spectrum.MeasureError as error:
        raise RecordError(str(error)) from None
    figures = {"thd_db": thd, "fundamental": fundamental}
    for order in spectrum.HARMONICS:
        figures[f"hd{order}_db"] = 20 * math.log10(max(amplitudes[order - 1], 1e-30) / fundamental)
    return figures


def relative_spectrum(samples, periods, clock=CLOCK, stop=SPECTRUM_STOP):
    """Frequency and level in dB against the fundamental, of a record of whole periods."""
    samples = np.asarray(samples, dtype=float)
    amplitudes = np.abs(np.fft.rfft(samples - samples.mean())) / len(samples) * 2
    frequency = np.arange(len(amplitudes)) * clock / len(samples)
    fundamental = amplitudes[periods]
    if not fundamental > 0:
        raise RecordError("the record holds no fundamental")
    keep = (frequency > 0) & (frequency <= stop)
    return frequency[keep], 20 * np.log10(np.maximum(amplitudes[keep], 1e-30) / fundamental)


def write_spectrum(path, frequency, level, title):
    with open(path, "w") as stream:
        stream.write(f"# {title}\n")
        stream.write("frequency_hz level_dbc\n")
        for hertz, decibels in zip(frequency, level):
            stream.write(f"{hertz:.6e} {decibels:.4f}\n")


def peak_to_peak(samples, lsb):
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 2:
        raise RecordError("a residual needs two samples at least")
    if not lsb > 0:
        raise RecordError(f"the LSB is {lsb:.4g} V")
    return float(np.ptp(samples) / lsb)


def worst_error(model, transistors, lsb):
    """Index and size in LSB of the largest |model - transistors|."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise RecordError("the model and the transistors give different numbers of codes")
    if not lsb > 0:
        raise RecordError(f"the LSB is {lsb:.4g} V")
    error = np.abs(model - transistors) / lsb
    index = int(np.argmax(error))
    return index, float(error[index])


def filter_match(model, transistors, counted=COUNTED_DB, floor=FLOOR_DB, kept=(2, 3)):
    """Largest difference in dB between two sets of harmonic levels in dBc, over the harmonics
    in kept and those that either puts above counted, and that harmonic's order."""
    orders = sorted(model)
    if not orders or sorted(transistors) != orders:
        raise RecordError(f"the model gives harmonics {orders} and the transistors {sorted(transistors)}")
    missing = [order for order in kept if order not in orders]
    if missing:
        raise RecordError(f"the comparison needs harmonics {list(kept)}, and {missing} are missing")
    levels = [(max(model[order], floor), max(transistors[order], floor)) for order in orders]
    if not all(math.isfinite(value) for pair in levels for value in pair):
        raise RecordError("a harmonic level is not a number")
    worst, where, compared = 0.0, 0, []
    for order, (ours, theirs) in zip(orders, levels):
        if order in kept or max(ours, theirs) > counted:
            compared.append(order)
            if where == 0 or abs(ours - theirs) > worst:
                worst, where = abs(ours - theirs), order
    print(f"filter_match compares {', '.join(f'HD{order}' for order in compared)}")
    return worst, where


def bow(codes, model, transistors, lsb):
    """Largest error in LSB of the model against the transistors, after the straight line
    through the errors at the first and last code is removed, and its index."""
    codes = np.asarray(codes, dtype=float)
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if not (codes.shape == model.shape == transistors.shape and model.ndim == 1 and model.size >= 3):
        raise RecordError("the bow needs the model and the transistors at the same three codes or more")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise RecordError("an output is not finite")
    if codes[-1] == codes[0]:
        raise RecordError("the bow needs two different end codes")
    if not lsb > 0:
        raise RecordError(f"the LSB is {lsb:.4g} V")
    error = model - transistors
    line = error[0] + (error[-1] - error[0]) * (codes - codes[0]) / (codes[-1] - codes[0])
    return worst_error(error - line, np.zeros_like(error), lsb)


def offset_and_gain(out_zero, out_full, vdd):
    """Offset in volts of the output at code 0 above vcm, and the gain error in percent of the
    step from code 0 to full scale against its nominal."""
    if not (math.isfinite(out_zero) and math.isfinite(out_full) and vdd > 0):
        raise RecordError(f"no offset from outputs {out_zero:.6g} and {out_full:.6g} V at {vdd:.4g} V")
    offset = out_zero - VCM_SHARE * vdd
    gain_error = ((out_full - out_zero) / (FULL_SCALE_CODE * NOMINAL_LSB) - 1) * 100
    return offset, gain_error
