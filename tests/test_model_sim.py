"""Real-number model tests in Icarus"""

import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts" / "model"))
import blocks  # noqa: E402
import fits  # noqa: E402
import records  # noqa: E402
import tone_table  # noqa: E402



# Fail rather than skip when Icarus is missing, because these tests are the model's only run
@pytest.fixture(autouse=True)
def require_icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"

UNIT = 0.5e-6
FILTER_MATCH_LIMIT = 2.0
CASES = Path(__file__).resolve().parent / "cases"


def filter_values(terms=None, f0=145e3, q=0.72):
    """Filter of a made-up corner, with the buffer's terms given or zero."""
    transition, hold = fits.hold_equivalent(f0, q, records.CLOCK)
    values = {"filter_gain": 1.0015, "filter_offset_v": -0.2e-3, "filter_f0_hz": f0, "filter_q": q,
              "filter_t11": transition[0, 0], "filter_t12": transition[0, 1], "filter_t21": transition[1, 0],
              "filter_t22": transition[1, 1], "filter_h1": hold[0], "filter_h2": hold[1],
              "slope_scale": f0 / blocks.TONE_HZ, "buffer_centre_v": 0.7}
    terms = terms or {}
    for name, unit in (("xs", "v"), ("ss", "v"), ("xss", "v2"), ("sss", "v2")):
        values[f"buffer_{name}_per_{unit}"] = terms.get(name, 0.0)
    return values


def parameters(heavy=None, c2=2.0e4, terms=None):
    """Fitted values of a made-up corner, with one bit given 1 % more current."""
    values = {"current_off_a": 2e-9, "tia_c0_v": 0.552, "tia_c1_ohm": 1180.0, "tia_c2_ohm_per_a": c2}
    for channel in "ab":
        for bit in range(8):
            values[f"bit_{channel}{bit}_a"] = 2**bit * UNIT * (1.01 if heavy == f"{channel}{bit}" else 1)
    values.update(filter_values(terms))
    return values


def build_filter(folder, values):
    print(f"compiling the model's filter in {folder}")
    blocks.write_parameters(values, folder, "test parameters")
    return records.compile_model(folder, records.FILTER_TOP)


def held_levels(values):
    return records.held_sine(blocks.TONE_PERIODS, values["drive_centre_v"], values["drive_amplitude_v"])


def build(folder, values):
    print(f"compiling the model in {folder}")
    blocks.write_parameters(values, folder, "test parameters")
    return records.compile_model(folder)


def test_settled_codes_match_the_equations(tmp_path):
    values = parameters(heavy="a6")
    image = build(tmp_path, values)
    codes = [127, 200, 255, 256, 257, 383]
    table, overranges = records.simulate(image, np.repeat(codes, 600), "codes", False)
    settled = table["out"][599::600]
    expected = [blocks.static_output(values, code) for code in codes]
    assert overranges == 0
    assert np.max(np.abs(settled - expected)) < 1e-9
    assert np.all(np.diff(settled) > 0)


def test_step_follows_the_discrete_filter(tmp_path):
    values = parameters(c2=0.0)
    image = build(tmp_path, values)
    codes = np.array([256] * 100 + [383] * 300)
    table, _ = records.simulate(image, codes, "step", False)
    low = blocks.static_output(values, 256)
    high = blocks.static_output(values, 383)
    normalised = (table["out"] - low) / (high - low)

    # The code register and the channel registers delay the step by one clock ahead of the hold.
    transition, hold = fits.hold_equivalent(values["filter_f0_hz"], values["filter_q"], records.CLOCK)
    expected = fits.discrete_response(transition, hold, np.ones(299))[:, 0]
    assert np.max(np.abs(normalised[:101])) < 1e-9
    assert np.max(np.abs(normalised[101:] - expected)) < 1e-9


def test_matched_channels_cancel_the_dither(tmp_path):
    image = build(tmp_path, parameters())
    table, overranges = records.simulate(image, np.full(400, 256), "matched", True)
    assert overranges == 0
    assert np.ptp(table["current"][100:]) < 1e-15
    assert np.ptp(table["out"][100:]) < 1e-9


def test_heavy_bit_leaves_a_dither_ripple(tmp_path):
    image = build(tmp_path, parameters(heavy="a5"))
    table, _ = records.simulate(image, np.full(400, 256), "heavy", True)
    lsb = 1.0015 * 1180 * UNIT
    # Bit 5 of channel A carries 0.32 LSB extra while it is on, and the filter takes most of it away.
    ripple = records.peak_to_peak(table["out"][-records.DITHER_CLOCKS:], lsb)
    assert 0.01 < ripple < 0.32
    assert np.ptp(table["current"][-records.DITHER_CLOCKS:]) == pytest.approx(0.32 * UNIT, rel=1e-6)


def test_overrange_is_counted(tmp_path):
    image = build(tmp_path, parameters())
    _, overranges = records.simulate(image, np.full(200, 100), "low", True)
    assert overranges > 0


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.compile_model(tmp_path)


def test_settled_codes_see_no_buffer_terms(tmp_path):
    values = parameters(terms={"xs": 0.5, "ss": -0.5, "xss": 5.0, "sss": 5.0})
    image = build(tmp_path, values)
    codes = [127, 383, 200]
    table, _ = records.simulate(image, np.repeat(codes, 600), "codes", False)
    expected = [blocks.static_output(values, code) for code in codes]
    assert np.max(np.abs(table["out"][599::600] - expected)) < 1e-9


def test_filter_alone_follows_the_discrete_filter(tmp_path):
    values = parameters()
    image = build_filter(tmp_path, values)
    levels = 0.7 + 0.05 * np.sin(np.arange(400) * 0.05) + 0.01 * (np.arange(400) % 7 == 0)
    out = records.simulate_filter(image, levels, "levels")

    # The first edge starts the filter at rest at the first level, and each record follows the edge that read its level.
    transition, hold = fits.hold_equivalent(values["filter_f0_hz"], values["filter_q"], records.CLOCK)
    states = fits.discrete_response(transition, hold, np.append(levels, 0.0), start=levels[0])
    expected = values["filter_offset_v"] + values["filter_gain"] * states[1:, 0]
    assert np.max(np.abs(out - expected)) < 1e-10


@pytest.mark.parametrize("second, third", [(2.7e-3 * np.exp(1.18j), 1e-2 * np.exp(-2.4j)),
                                           (-2.7e-3 * np.exp(1.18j), 0j)], ids=["fitted", "second_inverted"])
def test_filter_puts_the_fitted_harmonics_on_a_held_sine(tmp_path, second, third):
    print(f"running the model's filter with c2 = {second:.3g} and c3 = {third:.3g} per volt")
    # Terms that put c2 F^2 on the second harmonic and c3 F^3 on the third
    terms = {"xs": 2 * second.imag, "ss": -2 * second.real, "xss": -4 * third.real, "sss": -4 * third.imag}
    values = parameters(terms=terms)
    values["buffer_centre_v"] = 0.75
    image = build_filter(tmp_path, values)
    out = records.simulate_filter(image, records.held_sine(3, 0.75, 0.075), "held")
    fundamental, measured_second, measured_third = fits.phasors(out[-records.TONE_CLOCKS:], 3)
    assert measured_second / fundamental**2 == pytest.approx(second, rel=0.01)
    if third:
        assert measured_third / fundamental**3 == pytest.approx(third, rel=0.01)
    else:
        assert abs(measured_third / fundamental**3) < 1e-6


def recorded_filter(terms):
    case = json.loads((CASES / "model_filter_tt.json").read_text())
    values = parameters(terms=terms)
    transition, hold = fits.hold_equivalent(case["filter_f0_hz"], case["filter_q"], records.CLOCK)
    values.update({key: case[key] for key in ("filter_gain", "filter_offset_v", "filter_f0_hz", "filter_q", "buffer_centre_v")})
    values.update({"filter_t11": transition[0, 0], "filter_t12": transition[0, 1], "filter_t21": transition[1, 0],
                   "filter_t22": transition[1, 1], "filter_h1": hold[0], "filter_h2": hold[1],
                   "slope_scale": case["filter_f0_hz"] / blocks.TONE_HZ,
                   "drive_centre_v": case["drive_centre_v"], "drive_amplitude_v": case["drive_amplitude_v"]})
    transistors = {int(order): level for order, level in case["held_transistors_dbc"].items()}
    return case, values, transistors


def match_on_recorded_filter(folder, terms):
    _, values, transistors = recorded_filter(terms)
    image = build_filter(folder, values)
    out = records.simulate_filter(image, held_levels(values), "held")
    figures = records.periodic_thd(out[-records.TONE_CLOCKS:], 1)
    model = {order: figures[f"hd{order}_db"] for order in transistors}
    print(f"model filter {model}, transistors {transistors}")
    return records.filter_match(model, transistors)


def test_fitted_buffer_meets_filter_match_on_recorded_figures(tmp_path):
    case, _, _ = recorded_filter(None)
    clean = [complex(*case[f"clean_{name}_v"]) for name in ("fundamental", "second", "third")]
    match, _ = match_on_recorded_filter(tmp_path, fits.buffer_terms(*clean))
    assert match < FILTER_MATCH_LIMIT / 4


def test_linear_filter_fails_filter_match_on_recorded_figures(tmp_path):
    match, order = match_on_recorded_filter(tmp_path, None)
    print(f"a linear filter misses harmonic {order} by {match:.1f} dB")
    assert match > FILTER_MATCH_LIMIT
    assert order == 2


@pytest.mark.parametrize("name", ["plain", "nulled"])
def test_linear_model_shows_the_tables_own_floor(tmp_path, name):
    print(f"running a linear model on the {name} table with the dither on")
    codes = tone_table.plain_table(records.TONE_CLOCKS) if name == "plain" else tone_table.nulled_table(records.TONE_CLOCKS)
    tone_table.write_table(tmp_path / "tone.mem", codes, 0, [])
    sequence, lead = records.nulled_codes(tmp_path / "tone.mem")
    image = build(tmp_path, parameters(c2=0.0))
    table, overranges = records.simulate(image, sequence, "tone", True)
    assert overranges == 0
    figures = records.periodic_thd(table["out"][lead + records.SETTLE_PERIODS * records.TONE_CLOCKS:], records.NULLED_PERIODS)
    print(f"{name} table: THD {figures['thd_db']:.2f} dBc, HD3 {figures['hd3_db']:.2f} dBc")

    # The plain table's third harmonic passes the model's filter, the nulled table leaves none
    if name == "plain":
        assert figures["thd_db"] == pytest.approx(-73.5, abs=0.5)
        assert figures["hd3_db"] == pytest.approx(-73.8, abs=0.5)
    else:
        assert figures["thd_db"] < -100
