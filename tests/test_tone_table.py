"""Tone table tests"""

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tone_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CLOCKS = 320
NULLED_BAR_DB = -100


def reference_floor(codes, filtered):
    """THD of harmonics 2 to 5 by direct sums, with the Butterworth and the hold written out."""
    clocks = len(codes)

    def amplitude(order):
        return abs(sum(code * cmath.exp(-2j * math.pi * order * n / clocks) for n, code in enumerate(codes))) * 2 / clocks

    def weight(order):
        if not filtered:
            return 1.0
        frequency = order * 16e6 / clocks
        ratio = frequency / 148e3
        hold = math.sin(math.pi * frequency / 16e6) / (math.pi * frequency / 16e6)
        return abs(hold / complex(1 - ratio**2, math.sqrt(2) * ratio))

    fundamental = amplitude(1) * weight(1)
    return 10 * math.log10(sum((amplitude(order) * weight(order)) ** 2 for order in range(2, 6)) / fundamental**2)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tone")
    print("writing the 320-code table and its include")
    assert tone_table.main(["--table", str(folder / "tone.mem"), "--include", str(folder / "tone.svh")]) == 0
    return folder


def test_plain_floor_is_the_known_answer():
    plain = tone_table.plain_table(CLOCKS)
    for filtered, known in ((False, -69.5), (True, -73.5)):
        floor = tone_table.floor_db(plain, filtered)
        print(f"plain floor {'after the filter' if filtered else 'alone'}: {floor:.2f} dBc")
        assert floor == pytest.approx(known, abs=0.5)
        assert floor == pytest.approx(reference_floor(plain, filtered), abs=0.01)


def test_floor_of_a_planted_third_harmonic():
    print("measuring a sine with a third harmonic at -60 dBc")
    clocks = np.arange(CLOCKS)
    codes = tone_table.ideal_sine(CLOCKS) + 127.75e-3 * np.sin(3 * 2 * math.pi * clocks / CLOCKS + 0.7)
    assert tone_table.floor_db(codes) == pytest.approx(-60, abs=0.01)

    # The filter passes the third harmonic at 150 kHz 3.1 dB lower than the fundamental
    assert tone_table.floor_db(codes, filtered=True) == pytest.approx(reference_floor(codes, True), abs=0.01)
    assert tone_table.floor_db(codes, filtered=True) == pytest.approx(-63.1, abs=0.2)


def test_nulled_floor_is_below_the_bar(written):
    table = tone_table.read_table(written / "tone.mem")
    codes = table["codes"]
    floor = tone_table.floor_db(codes)
    filtered = tone_table.floor_db(codes, filtered=True)
    print(f"nulled floor {floor:.1f} dBc, {filtered:.1f} dBc after the filter")
    assert floor < NULLED_BAR_DB and filtered < NULLED_BAR_DB
    assert reference_floor(codes, False) < NULLED_BAR_DB


def test_nulled_codes_round_the_sine_up_or_down(written):
    table = tone_table.read_table(written / "tone.mem")
    codes = table["codes"]
    ideal = tone_table.ideal_sine(CLOCKS)
    assert len(codes) == CLOCKS
    assert np.all(np.abs(codes - ideal) < 1)
    assert np.all((codes == np.floor(ideal)) | (codes == np.ceil(ideal)))
    assert codes.min() >= 128 and codes.max() <= 383
    assert np.any(codes != tone_table.plain_table(CLOCKS))
    print(f"{int(np.sum(codes != tone_table.plain_table(CLOCKS)))} codes rounded the other way")


def test_lead_in_shortens_the_start_transient(written):
    table = tone_table.read_table(written / "tone.mem")
    assert np.all((table["lead"] >= 128) & (table["lead"] <= 383))
    for f0 in (124e3, 148e3):
        plain = tone_table.start_transient(table["codes"], 0, [], f0)
        chosen = tone_table.start_transient(table["codes"], table["start"], table["lead"], f0)
        print(f"start transient at {f0 * 1e-3:.0f} kHz: {plain:.1f} codes from code 0, {chosen:.1f} with the preamble")
        assert chosen < plain / 3


def test_include_names_the_table_and_its_sizes(written):
    include = (written / "tone.svh").read_text()
    table = tone_table.read_table(written / "tone.mem")
    assert f'TONE_FILE = "{(written / "tone.mem").resolve()}";' in include
    assert "TONE_CLOCKS = 320;" in include
    assert f"TONE_START = {table['start']};" in include
    assert f"LEAD_CLOCKS = {len(table['lead'])};" in include


def test_short_table_is_nulled_too():
    plain = tone_table.plain_table(80)
    nulled = tone_table.nulled_table(80)
    print(f"80 codes: plain {tone_table.floor_db(plain, True):.1f} dBc, nulled {tone_table.floor_db(nulled, True):.1f} dBc after the filter")
    assert tone_table.floor_db(plain, True) == pytest.approx(reference_floor(plain, True), abs=0.01)
    assert tone_table.floor_db(nulled, True) < tone_table.floor_db(plain, True) - 20
    assert np.all(np.abs(nulled - tone_table.ideal_sine(80)) < 1)


def test_written_table_reads_back(tmp_path):
    codes = tone_table.plain_table(16)
    tone_table.write_table(tmp_path / "table.mem", codes, 5, [300, 128])
    table = tone_table.read_table(tmp_path / "table.mem")
    assert np.array_equal(table["codes"], codes)
    assert table["start"] == 5 and list(table["lead"]) == [300, 128]
    assert tone_table.read_table(CASES / "tone_table_16.mem")["start"] == 3


@pytest.mark.parametrize("name", ["tone_table_garbled.mem", "tone_table_short.mem", "tone_table_high.mem",
                                  "tone_table_no_start.mem", "absent.mem"])
def test_bad_table_is_refused(name):
    print(f"reading {name}")
    with pytest.raises(tone_table.ToneTableError):
        tone_table.read_table(CASES / name)
    assert tone_table.main(["--check", str(CASES / name)]) != 0
