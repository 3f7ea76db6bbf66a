"""Model block-run reading tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts" / "model"))
import blocks  # noqa: E402
import fits  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_filter(folder, gain=1.0015, offset=-0.2e-3, f0=145e3, q=0.72, bend=0.0):
    dc = ["* filter DC"]
    for level in (0.552, 0.702, 0.852):
        out = offset + gain * level + bend * (level - 0.702) ** 2
        dc += [f"point {level}", f"in_v = {level:.12e}", f"out_v = {out:.12e}"]
    (folder / "filter_dc.txt").write_text("\n".join(dc) + "\n")
    frequency = np.logspace(3, np.log10(2e6), 80)
    response = fits.analog_response(frequency, gain, f0, q)
    rows = [" frequency response_re response_im"]
    rows += [f" {hertz:.12e} {value.real:.12e} {value.imag:.12e}" for hertz, value in zip(frequency, response)]
    (folder / "filter_ac.txt").write_text("\n".join(rows) + "\n")
    return folder / "filter_dc.txt", folder / "filter_ac.txt"


def test_tia_fit_gives_its_coefficients_inside_the_span():
    print("fitting the TIA case, whose two lowest points bend by 60 uV")
    parameters = blocks.fit_tia(CASES / "model_tia_transfer.txt")
    assert parameters["tia_c0_v"] == pytest.approx(0.552, abs=1e-9)
    assert parameters["tia_c1_ohm"] == pytest.approx(1180, rel=1e-6)
    assert parameters["tia_c2_ohm_per_a"] == pytest.approx(2.0e4, rel=1e-4)
    assert parameters["tia_full_range_uv"] == pytest.approx(60, rel=1e-3)
    assert parameters["iout_mid_v"] == pytest.approx(0.552 - 10 * 128e-6, abs=1e-12)
    assert parameters["vtia_mid_v"] == pytest.approx(0.552 + 1180 * 128e-6 + 2.0e4 * 128e-12 * 128, abs=1e-12)


@pytest.mark.parametrize("name", ["model_tia_garbled.txt", "model_tia_missing.txt", "absent.txt"])
def test_bad_tia_file_fails(name):
    with pytest.raises(blocks.BlockError):
        blocks.fit_tia(CASES / name)


def test_tia_falling_with_current_fails(tmp_path):
    text = (CASES / "model_tia_transfer.txt").read_text().splitlines()
    for index, line in enumerate(text):
        if line.startswith("vtia_v"):
            text[index] = f"vtia_v = {1.5 - float(line.split()[2]):.12e}"
    path = tmp_path / "falling.txt"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(blocks.BlockError):
        blocks.fit_tia(path)


def test_tia_point_given_twice_fails(tmp_path):
    text = (CASES / "model_tia_transfer.txt").read_text()
    path = tmp_path / "twice.txt"
    path.write_text(text.replace("vcm_v = 5.52e-01", "vcm_v = 5.52e-01\nvcm_v = 5.52e-01", 1))
    with pytest.raises(blocks.BlockError):
        blocks.fit_tia(path)


def test_bits_are_taken_above_the_off_current(tmp_path):
    off, bits = blocks.read_bits(CASES / "model_bit_points.txt", tmp_path / "bit_currents.txt")
    assert off == pytest.approx(1e-9)
    assert bits["a0"] == pytest.approx(0.5e-6, rel=1e-9)
    assert bits["a7"] == pytest.approx(64e-6, rel=1e-9)
    assert bits["b7"] == pytest.approx(64.64e-6, rel=1e-9)
    assert (tmp_path / "bit_currents.txt").read_text().startswith("off ")


def test_missing_bit_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_bits(CASES / "model_bit_points_missing.txt", tmp_path / "bit_currents.txt")


def test_filter_fit_gives_gain_offset_f0_and_q(tmp_path):
    print("fitting a filter of known gain, offset, f0 and Q")
    parameters = blocks.fit_filter(*write_filter(tmp_path))
    assert parameters["filter_gain"] == pytest.approx(1.0015, rel=1e-9)
    assert parameters["filter_offset_v"] == pytest.approx(-0.2e-3, abs=1e-9)
    assert parameters["filter_f0_hz"] == pytest.approx(145e3, rel=1e-6)
    assert parameters["filter_q"] == pytest.approx(0.72, rel=1e-6)


def test_bent_filter_line_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(*write_filter(tmp_path, bend=0.1))


def test_garbled_filter_response_fails(tmp_path):
    dc, _ = write_filter(tmp_path)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(dc, CASES / "model_filter_ac_garbled.txt")


def test_missing_filter_response_fails(tmp_path):
    dc, _ = write_filter(tmp_path)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(dc, tmp_path / "absent.txt")


def parameters_of(bits_a, bits_b, c2=0.0):
    values = {"current_off_a": 1e-9, "tia_c0_v": 0.552, "tia_c1_ohm": 1180.0, "tia_c2_ohm_per_a": c2,
              "filter_gain": 1.002, "filter_offset_v": -1e-3}
    values.update({f"bit_a{bit}_a": weight for bit, weight in enumerate(bits_a)})
    values.update({f"bit_b{bit}_a": weight for bit, weight in enumerate(bits_b)})
    return values


def test_split_gives_the_odd_lsb_to_channel_a():
    assert blocks.split(383) == (192, 191)
    assert blocks.split(127) == (64, 63)
    assert blocks.split(256) == (128, 128)


def test_static_output_sums_the_right_channels():
    # Channel A's bit 0 is heavy, so odd codes, which give the odd LSB to A, sit higher.
    heavy_a = [0.6e-6] + [2**bit * 0.5e-6 for bit in range(1, 8)]
    plain = [2**bit * 0.5e-6 for bit in range(8)]
    ours = parameters_of(heavy_a, plain)
    theirs = parameters_of(plain, heavy_a)
    step = 1.002 * 1180 * 0.1e-6
    assert blocks.static_output(ours, 129) - blocks.static_output(theirs, 129) == pytest.approx(step, rel=1e-9)
    assert blocks.static_output(ours, 128) == pytest.approx(blocks.static_output(theirs, 128), abs=1e-15)


def test_static_output_carries_the_quadratic():
    plain = [2**bit * 0.5e-6 for bit in range(8)]
    current = 1e-9 + 256 * 0.5e-6
    expected = -1e-3 + 1.002 * (0.552 + 1180 * current + 2e4 * current**2)
    assert blocks.static_output(parameters_of(plain, plain, 2e4), 256) == pytest.approx(expected, abs=1e-12)


def test_levels_lose_their_includes(tmp_path):
    path = blocks.write_levels(tmp_path, blocks.LEVEL_FILES + [blocks.CORE_FILE])
    text = path.read_text()
    assert not [line for line in text.splitlines() if line.lower().startswith(".include")]
    for name in ("pendith_dac", "pendith_tia", "pendith_filter", "pendith_dump", "pendith_core"):
        assert f".subckt {name} " in text
    for leaf in ("pendith_array", "pendith_switches", "pendith_bias", "pendith_opamp_tia", "pendith_opamp_filter", "pendith_opamp_dump", "pendith_rf"):
        assert f".subckt {leaf} " not in text


def test_deck_with_a_missing_value_fails(tmp_path):
    run = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    with pytest.raises(blocks.BlockError):
        blocks.write_deck("tia_transfer.sp", tmp_path, run, {"LEVELS": "levels.spice"})
    deck = blocks.write_deck("tia_transfer.sp", tmp_path, run, {"LEVELS": "levels.spice", "STEP": "1e-06", "STOP": "2e-06"})
    assert "dc idac 0 2e-06 1e-06" in deck.read_text()


def test_environment_must_be_complete(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.environment()


def write_tone(path, terms, amplitude=0.0766, centre=0.707, stop=60e-6, start=39e-6, header="time out"):
    """A transient record of the filter's output on a sine that carries the buffer's terms, on uneven steps."""
    steps = 1 + 0.5 * np.sin(np.arange(3000) * 1.7)
    time = start + (stop - start) * np.concatenate([[0], np.cumsum(steps)]) / np.sum(steps)
    angle = 2 * np.pi * blocks.TONE_HZ * time + 0.3
    level = amplitude * np.cos(angle)
    slope = -amplitude * np.sin(angle)
    out = centre + level + (terms["xs"] * level * slope + terms["ss"] * slope**2
                            + terms["xss"] * level * slope**2 + terms["sss"] * slope**3)
    lines = [f" {header}"] + [f" {moment:.12e} {value:.12e}" for moment, value in zip(time, out)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_buffer_fit_gives_its_terms_and_levels(tmp_path):
    print("fitting the buffer's terms from a record that carries a -74 dBc second harmonic")
    terms = {"xs": 5.0e-3, "ss": -2.0e-3, "xss": 6e-3, "sss": 5e-3}
    fitted = blocks.fit_buffer(write_tone(tmp_path / "filter_tone.txt", terms), 0.0766)
    for name, unit in (("xs", "v"), ("ss", "v"), ("xss", "v2"), ("sss", "v2")):
        assert fitted[f"buffer_{name}_per_{unit}"] == pytest.approx(terms[name], rel=0.01)
    expected = 20 * np.log10(0.0766 * abs(2.0e-3 + 5.0e-3j) / 2)
    assert fitted["buffer_hd2_db"] == pytest.approx(expected, abs=0.05)
    assert -76 < fitted["buffer_hd2_db"] < -72
    # The slope's square has a mean of its own, a^2 / 2
    assert fitted["buffer_centre_v"] == pytest.approx(0.707 - 2.0e-3 * 0.0766**2 / 2, abs=1e-8)


def test_clean_buffer_gives_no_terms(tmp_path):
    fitted = blocks.fit_buffer(write_tone(tmp_path / "filter_tone.txt", dict.fromkeys(("xs", "ss", "xss", "sss"), 0.0)), 0.0766)
    assert fitted["buffer_hd2_db"] < -150
    assert abs(fitted["buffer_xs_per_v"]) < 1e-6


def test_buffer_with_a_large_harmonic_fails(tmp_path):
    path = write_tone(tmp_path / "filter_tone.txt", {"xs": 1.0, "ss": 0.0, "xss": 0.0, "sss": 0.0})
    with pytest.raises(blocks.BlockError):
        blocks.fit_buffer(path, 0.0766)


def test_buffer_tone_of_the_wrong_size_fails(tmp_path):
    path = write_tone(tmp_path / "filter_tone.txt", dict.fromkeys(("xs", "ss", "xss", "sss"), 0.0))
    with pytest.raises(blocks.BlockError):
        blocks.fit_buffer(path, 2 * 0.0766)


@pytest.mark.parametrize("kind", ["short", "header", "garbled", "absent"])
def test_bad_buffer_record_fails(tmp_path, kind):
    zero = dict.fromkeys(("xs", "ss", "xss", "sss"), 0.0)
    path = tmp_path / "filter_tone.txt"
    if kind == "short":
        write_tone(path, zero, start=45e-6)
    elif kind == "header":
        write_tone(path, zero, header="time v(out)")
    elif kind == "garbled":
        write_tone(path, zero)
        path.write_text(path.read_text().replace("e-05", "e-0x", 1))
    with pytest.raises(blocks.BlockError):
        blocks.fit_buffer(path, 0.0766)


def test_tone_drive_sits_at_the_tone_centre():
    plain = [2**bit * 0.5e-6 for bit in range(8)]
    values = parameters_of(plain, plain)
    centre, amplitude = blocks.tone_drive(values)
    assert centre == pytest.approx(0.552 + 1180 * (1e-9 + 255.5 * 0.5e-6), abs=1e-12)
    assert amplitude == pytest.approx(126.75 * 1180 * 0.5e-6, rel=1e-12)


def test_buffer_deck_takes_its_tone():
    times = blocks.tone_times()
    assert float(times["STOP"]) == pytest.approx(60e-6)
    assert float(times["STOP"]) - float(times["START"]) > 1 / blocks.TONE_HZ
