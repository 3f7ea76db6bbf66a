"""Model record measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts" / "model"))
import records  # noqa: E402
import tone_table  # noqa: E402

PERIODS = 64
CASES = Path(__file__).resolve().parent / "cases"


def long_tone(harmonics, noise=0.0, periods=PERIODS):
    clock = np.arange(periods * records.TONE_CLOCKS)
    phase = 2 * math.pi * clock / records.TONE_CLOCKS + 0.1
    wave = 0.7 + 0.075 * np.sin(phase)
    for order, level_db in harmonics.items():
        wave += 0.075 * 10 ** (level_db / 20) * np.sin(order * phase + 0.4 * order)
    return wave + noise * np.random.default_rng(7).standard_normal(len(clock))


def test_thd_of_a_known_second_harmonic():
    print("measuring a tone with a -60 dBc second harmonic under noise")
    # The noise is 8 dB over the harmonic in each sample, and the 64 periods average it down.
    figures = records.periodic_thd(long_tone({2: -60}, noise=0.2e-3), PERIODS)
    assert figures["thd_db"] == pytest.approx(-60, abs=0.3)
    assert figures["hd2_db"] == pytest.approx(-60, abs=0.3)
    assert figures["fundamental"] == pytest.approx(0.075, rel=1e-3)


def test_thd_adds_harmonics_2_to_5_only():
    figures = records.periodic_thd(long_tone({3: -66, 5: -66, 6: -40, 7: -40}), PERIODS)
    assert figures["thd_db"] == pytest.approx(-66 + 10 * math.log10(2), abs=0.01)
    assert figures["hd3_db"] == pytest.approx(-66, abs=0.01)
    assert figures["hd2_db"] < -150


def test_thd_of_a_record_of_broken_periods_fails():
    with pytest.raises(records.RecordError):
        records.periodic_thd(long_tone({})[:-5], PERIODS)


def test_spectrum_is_relative_to_the_fundamental():
    frequency, level = records.relative_spectrum(long_tone({2: -60}), PERIODS)
    assert frequency[0] == pytest.approx(16e6 / (PERIODS * records.TONE_CLOCKS))
    assert frequency[-1] <= records.SPECTRUM_STOP
    fundamental = np.argmin(np.abs(frequency - 50e3))
    second = np.argmin(np.abs(frequency - 100e3))
    assert level[fundamental] == pytest.approx(0, abs=1e-9)
    assert level[second] == pytest.approx(-60, abs=0.01)


def test_tone_stays_inside_the_dithered_range():
    codes = records.tone_codes(records.SETTLE_PERIODS + records.TONE_PERIODS)
    assert codes.min() >= 128 and codes.max() <= 383
    assert len(codes) == (records.SETTLE_PERIODS + records.TONE_PERIODS) * records.TONE_CLOCKS


def test_plain_amplitude_reaches_code_384():
    with pytest.raises(records.RecordError):
        records.tone_codes(records.SETTLE_PERIODS + records.TONE_PERIODS, amplitude=127.75)


def test_tpdf_is_triangular_with_one_lsb_peak():
    dither = records.tpdf(200000)
    assert np.max(np.abs(dither)) <= 1
    assert np.mean(dither) == pytest.approx(0, abs=0.01)
    # A triangle of 1 LSB peak has a variance of 1/6, a uniform one of the same peak 1/3.
    assert np.var(dither) == pytest.approx(1 / 6, rel=0.02)
    assert np.mean(np.abs(dither) < 0.5) == pytest.approx(0.75, abs=0.01)
    assert np.array_equal(records.tpdf(100), records.tpdf(100))


def test_peak_to_peak_in_lsb():
    samples = 0.7 + 0.3e-3 * np.sin(np.arange(32) * 2 * math.pi / 32)
    assert records.peak_to_peak(samples, 0.6e-3) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(records.RecordError):
        records.peak_to_peak(samples, -0.6e-3)


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_error_finds_the_largest_in_either_order(order):
    transistors = np.array([0.60, 0.61, 0.62, 0.63])
    model = transistors + np.array([0.1e-3, -0.05e-3, 0.02e-3, -0.15e-3])
    if order == "last":
        transistors, model = transistors[::-1], model[::-1]
    index, error = records.worst_error(model, transistors, 0.6e-3)
    assert error == pytest.approx(0.25, rel=1e-6)
    assert index == (3 if order == "first" else 0)


def test_worst_error_takes_the_size_of_a_negative_error():
    index, error = records.worst_error([0.6001, 0.6], [0.6, 0.6002], 1e-3)
    assert (index, error) == (1, pytest.approx(0.2, rel=1e-6))


def test_worst_error_needs_equal_codes():
    with pytest.raises(records.RecordError):
        records.worst_error([0.6, 0.7], [0.6], 1e-3)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("out vtia current ovr\n0.7 0.7 1e-4 0\n0.7 x 1e-4 0\n")
    with pytest.raises(records.RecordError):
        records.read_record(path)


def test_record_with_a_short_line_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("out vtia current ovr\n0.7 0.7 1e-4 0\n0.7 0.7\n")
    with pytest.raises(records.RecordError):
        records.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_record(tmp_path / "absent.txt")


# Give the dither gain a positive sign when the dither lowers THD, in either order of the figures
@pytest.mark.parametrize("plain, dithered, gain", [(-60.0, -72.5, 12.5), (-72.5, -60.0, -12.5)])
def test_dither_gain_sign(plain, dithered, gain):
    import model_bench
    assert model_bench.dither_gain_db(plain, dithered) == pytest.approx(gain)


def test_nulled_codes_play_the_lead_in_then_the_period(tmp_path):
    period = tone_table.plain_table(records.TONE_CLOCKS)
    path = tmp_path / "tone.mem"
    tone_table.write_table(path, period, 5, [300, 128])
    codes, lead = records.nulled_codes(path, periods=2)
    assert lead == 2
    assert len(codes) == 2 + 2 * records.TONE_CLOCKS
    assert list(codes[:2]) == [300, 128]
    assert codes[2] == period[5] and codes[2 + records.TONE_CLOCKS - 5] == period[0]
    assert codes[2 + records.TONE_CLOCKS] == period[5]


@pytest.mark.parametrize("name", ["tone_table_16.mem", "tone_table_garbled.mem", "absent.mem"])
def test_nulled_codes_refuse_a_table_they_cannot_play(name):
    print(f"reading {name} as the model's tone table")
    with pytest.raises(records.RecordError):
        records.nulled_codes(CASES / name)
