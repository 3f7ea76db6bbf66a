# Tests of the tone bench's spectrum picture

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tone_spectrum  # noqa: E402


def record(tmp_path, harmonics):
    time = np.linspace(0, 40e-6, 30001)
    phase = 2 * math.pi * time / 20e-6 + 0.1
    out = 0.7 + 0.075 * np.sin(phase)
    for order, level in harmonics.items():
        out += 0.075 * 10 ** (level / 20) * np.sin(order * phase + 0.4)
    path = tmp_path / "whole_tone.txt"
    np.savetxt(path, np.column_stack([time, out]), header="time out", comments="")
    return path


# Read each harmonic at its own line
def test_lines_of_a_known_tone(tmp_path):
    levels, thd, fundamental = tone_spectrum.lines_dbc(record(tmp_path, {2: -70, 3: -60, 10: -50}))
    assert levels[0] == pytest.approx(0, abs=0.01)
    assert levels[1] == pytest.approx(-70, abs=0.2)
    assert levels[2] == pytest.approx(-60, abs=0.1)
    assert levels[9] == pytest.approx(-50, abs=0.1)
    assert thd == pytest.approx(10 * math.log10(10**-7 + 10**-6), abs=0.1)
    assert fundamental == pytest.approx(0.075, rel=1e-3)


# Fail on a missing or garbled record
def test_missing_record_fails(tmp_path):
    assert tone_spectrum.main([str(tmp_path / "none.txt"), str(tmp_path / "tone.png")]) == 1


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "whole_tone.txt"
    path.write_text("time out\n0 0.7\n1e-6 x\n2e-6 0.7\n")
    assert tone_spectrum.main([str(path), str(tmp_path / "tone.png")]) == 1
