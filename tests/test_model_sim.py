"""Real-number model tests in Icarus"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts" / "model"))
import blocks  # noqa: E402
import fits  # noqa: E402
import records  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")

UNIT = 0.5e-6


def parameters(heavy=None, c2=2.0e4):
    """Fitted values of a made-up corner, with one bit given 1 % more current."""
    values = {"current_off_a": 2e-9, "tia_c0_v": 0.552, "tia_c1_ohm": 1180.0, "tia_c2_ohm_per_a": c2,
              "filter_gain": 1.0015, "filter_offset_v": -0.2e-3, "filter_f0_hz": 145e3, "filter_q": 0.72}
    for channel in "ab":
        for bit in range(8):
            values[f"bit_{channel}{bit}_a"] = 2**bit * UNIT * (1.01 if heavy == f"{channel}{bit}" else 1)
    values["filter_coefficients"] = fits.step_invariant(145e3, 0.72, records.CLOCK)
    return values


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
    expected = fits.discrete_response(values["filter_coefficients"], np.ones(299))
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
