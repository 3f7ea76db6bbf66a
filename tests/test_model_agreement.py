"""Model agreement measurement tests"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts" / "model"))
import agreement_bench  # noqa: E402
import blocks  # noqa: E402
import records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BOW_LIMIT = 0.1


def levels(second, third=-120.0, fourth=-130.0, fifth=-140.0):
    return {2: second, 3: third, 4: fourth, 5: fifth}


def test_filter_match_takes_the_difference_of_a_counted_harmonic():
    print("comparing a model 3 dB short of the transistors' HD2")
    match, order = records.filter_match(levels(-76.8), levels(-73.8))
    assert match == pytest.approx(3.0, abs=1e-9)
    assert order == 2


@pytest.mark.parametrize("swap", [False, True], ids=["model_first", "transistors_first"])
def test_filter_match_picks_the_worst_harmonic_either_way(swap):
    ours = levels(-74.0, third=-85.0, fourth=-88.0)
    theirs = levels(-73.0, third=-89.5, fourth=-95.0)
    if swap:
        ours, theirs = theirs, ours
    match, order = records.filter_match(ours, theirs)
    assert match == pytest.approx(7.0, abs=1e-9)
    assert order == 4


def test_filter_match_counts_hd2_and_hd3_below_minus_90(capsys):
    match, order = records.filter_match(levels(-91.0, third=-130.0), levels(-100.0, third=-95.0))
    assert (match, order) == (pytest.approx(35.0, abs=1e-9), 3)
    assert "filter_match compares HD2, HD3\n" in capsys.readouterr().out


@pytest.mark.parametrize("swap", [False, True], ids=["model_first", "transistors_first"])
def test_filter_match_leaves_out_a_low_hd4_that_only_the_transistors_show(swap, capsys):
    print("comparing levels like those of the slow corner, where HD4 lies as high as HD3")
    ours = levels(-90.47, third=-111.92, fourth=-200.0, fifth=-210.0)
    theirs = levels(-90.62, third=-113.30, fourth=-113.27, fifth=-120.40)
    if swap:
        ours, theirs = theirs, ours
    match, order = records.filter_match(ours, theirs)
    assert match == pytest.approx(1.38, abs=1e-9)
    assert order == 3
    assert "filter_match compares HD2, HD3\n" in capsys.readouterr().out


def test_filter_match_counts_a_harmonic_that_only_one_side_shows():
    # A linear model has no harmonic, so it is taken at the floor
    match, order = records.filter_match(levels(-300.0), levels(-85.0))
    assert match == pytest.approx(-85.0 - records.FLOOR_DB, abs=1e-9)
    assert order == 2


@pytest.mark.parametrize("ours, theirs", [({2: -80.0, 3: -90.0}, {2: -80.0}), ({}, {}),
                                          ({2: math.nan, 3: -90.0}, {2: -80.0, 3: -90.0}),
                                          ({2: -80.0, 4: -70.0}, {2: -80.0, 4: -75.0})],
                         ids=["missing_harmonic", "empty", "not_a_number", "no_hd3"])
def test_filter_match_refuses_bad_levels(ours, theirs):
    with pytest.raises(records.RecordError):
        records.filter_match(ours, theirs)


def test_bow_removes_the_line_through_the_end_codes():
    print("measuring the bow of an error that is a line plus 0.2 LSB at one code")
    codes = np.array([127, 144, 161, 383])
    transistors = 0.63 + codes * 0.6e-3
    error = 0.05e-3 + 0.01e-3 * (codes - 127) / 256
    error[2] += 0.2 * 0.6e-3
    index, bow = records.bow(codes, transistors + error, transistors, 0.6e-3)
    assert bow == pytest.approx(0.2, rel=1e-9)
    assert index == 2


def test_bow_takes_the_line_in_codes_not_in_points():
    # Uneven codes on an error that is a straight line in code leave no bow
    codes = np.array([127, 128, 300, 383])
    transistors = 0.63 + codes * 0.6e-3
    _, bow = records.bow(codes, transistors + 1e-6 * codes, transistors, 0.6e-3)
    assert bow < 1e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_bow_takes_the_size_of_either_sign(sign):
    codes = np.array([127, 200, 300, 383])
    transistors = 0.63 + codes * 0.6e-3
    model = transistors + sign * np.array([0, 0.03e-3, 0.06e-3, 0])
    index, bow = records.bow(codes, model, transistors, 0.6e-3)
    assert (index, bow) == (2, pytest.approx(0.1, rel=1e-9))


@pytest.mark.parametrize("codes, model, transistors, lsb",
                         [([127, 383], [0.6, 0.7], [0.6, 0.7], 1e-3), ([127, 200, 383], [0.6, 0.65], [0.6, 0.65, 0.7], 1e-3),
                          ([127, 200, 383], [0.6, math.nan, 0.7], [0.6, 0.65, 0.7], 1e-3),
                          ([127, 200, 383], [0.6, 0.65, 0.7], [0.6, 0.65, 0.7], 0)],
                         ids=["two_codes", "unequal", "not_finite", "no_lsb"])
def test_bow_refuses_bad_inputs(codes, model, transistors, lsb):
    with pytest.raises(records.RecordError):
        records.bow(codes, model, transistors, lsb)


def test_offset_and_gain_error_against_the_nominal():
    print("measuring 1 mV of offset and 2 % of gain error at 1.2 V")
    step = 510 * 0.5e-6 * 1180
    offset, gain_error = records.offset_and_gain(0.552 + 1e-3, 0.552 + 1e-3 + 1.02 * step, 1.2)
    assert offset == pytest.approx(1e-3, abs=1e-12)
    assert gain_error == pytest.approx(2.0, abs=1e-9)


def test_offset_below_vcm_and_low_gain_are_negative():
    offset, gain_error = records.offset_and_gain(0.4968 - 0.6e-3, 0.4968 - 0.6e-3 + 0.97 * 510 * 0.59e-3, 1.08)
    assert offset == pytest.approx(-0.6e-3, abs=1e-12)
    assert gain_error == pytest.approx(-3.0, abs=1e-9)


@pytest.mark.parametrize("zero, full, vdd", [(math.nan, 0.85, 1.2), (0.552, 0.85, 0.0)], ids=["not_finite", "no_supply"])
def test_offset_refuses_bad_inputs(zero, full, vdd):
    with pytest.raises(records.RecordError):
        records.offset_and_gain(zero, full, vdd)


def test_held_levels_step_once_a_clock():
    lines = agreement_bench.pwl(np.array([0.70, 0.71, 0.69])).splitlines()
    assert lines[0] == "+ 0 0.700000000"
    assert lines[1].split()[1:] == ["6.250000000e-08", "0.700000000", "6.350000000e-08", "0.710000000"]
    assert lines[2].split()[1:] == ["1.250000000e-07", "0.710000000", "1.260000000e-07", "0.690000000"]


def test_held_sine_has_one_period_a_tone():
    samples = records.held_sine(2, 0.7, 0.075)
    assert len(samples) == 2 * records.TONE_CLOCKS
    assert samples[0] == pytest.approx(0.7 + 0.075 * math.sin(records.PHASE))
    assert np.allclose(samples[:records.TONE_CLOCKS], samples[records.TONE_CLOCKS:], atol=1e-15)


def recorded_bow(c2_scale):
    case = json.loads((CASES / "model_agreement_tt.json").read_text())
    parameters = dict(case["parameters"])
    parameters["tia_c2_ohm_per_a"] *= c2_scale
    model = [blocks.static_output(parameters, code) for code in case["codes"]]
    transistors = np.array(case["transistors_v"])
    lsb = (transistors[-1] - transistors[0]) / (case["codes"][-1] - case["codes"][0])
    _, bow = records.bow(case["codes"], model, transistors, lsb)
    print(f"bow with the TIA's quadratic term times {c2_scale}: {bow:.4f} LSB")
    return bow


def test_fitted_model_meets_the_bow_on_recorded_figures():
    assert recorded_bow(1.0) < BOW_LIMIT


@pytest.mark.xfail(strict=True, reason="the recorded tt run fits 2.9 V/A^2 for the TIA's quadratic term, and halving it "
                   "moves bow_lsb only from 0.0032 to 0.0085 LSB (0.019 with the term removed), far under 0.1 LSB, "
                   "while the agreement error moves from 0.028 to 0.066 LSB")
def test_halved_quadratic_term_fails_the_bow_on_recorded_figures():
    assert recorded_bow(0.5) > BOW_LIMIT
