"""Tests of the endpoint INL script on hand-made bit currents."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "inl.py"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import inl


def run(argument):
    print(f"running inl.py on {argument}")
    return subprocess.run([sys.executable, str(SCRIPT), str(argument)], capture_output=True, text=True)


def figures(argument):
    result = run(argument)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}


def one_bit_inl(bit, error):
    """Largest |INL| of an 8-bit channel whose bit carries 2^bit (1 + error) units: at code 2^bit, or 255 - 2^bit."""
    excess = 2**bit * error
    return excess * (255 - 2**bit) / (255 + excess)


def test_ideal_bits_give_zero():
    values = figures(CASES / "inl_ideal.txt")
    assert values["inl_lsb"] == pytest.approx(0, abs=1e-5)
    assert values["inl_a_lsb"] == pytest.approx(0, abs=1e-5)
    assert values["inl_b_lsb"] == pytest.approx(0, abs=1e-5)
    assert values["iu_ua"] == pytest.approx(0.5, rel=1e-6)


def test_heavy_msb_gives_its_known_inl():
    # Check 128 x 0.01 x 127 / 256.28, which a factor of 2 or the light case (0.6407) would miss.
    values = figures(CASES / "inl_a7_heavy.txt")
    assert one_bit_inl(7, 0.01) == pytest.approx(0.634306, abs=1e-6)
    assert values["inl_a_lsb"] == pytest.approx(0.634306, abs=2e-4)
    assert values["inl_b_lsb"] == pytest.approx(0, abs=1e-5)
    assert values["inl_lsb"] == pytest.approx(values["inl_a_lsb"])


def test_light_msb_differs_from_heavy():
    values = figures(CASES / "inl_a7_light.txt")
    assert values["inl_a_lsb"] == pytest.approx(abs(one_bit_inl(7, -0.01)), abs=2e-4)
    assert values["inl_a_lsb"] == pytest.approx(0.640706, abs=2e-4)


@pytest.mark.parametrize("case, worse, better", [("inl_worse_a.txt", "a", "b"), ("inl_worse_b.txt", "b", "a")])
def test_worse_channel_sets_the_figure(case, worse, better):
    values = figures(CASES / case)
    assert values[f"inl_{worse}_lsb"] == pytest.approx(one_bit_inl(6, 0.02), abs=2e-4)
    assert values[f"inl_{better}_lsb"] == pytest.approx(one_bit_inl(5, 0.01), abs=2e-4)
    assert values["inl_lsb"] == pytest.approx(values[f"inl_{worse}_lsb"])


def test_run_folder_is_read(tmp_path):
    (tmp_path / "bit_currents.txt").write_text((CASES / "inl_a7_heavy.txt").read_text())
    assert figures(tmp_path)["inl_lsb"] == pytest.approx(0.634306, abs=2e-4)


@pytest.mark.parametrize("case", ["inl_missing_bit.txt", "inl_garbled.txt", "no_such_file.txt"])
def test_bad_input_fails(case):
    result = run(CASES / case)
    assert result.returncode != 0
    assert "inl_lsb" not in result.stdout


def test_empty_run_folder_fails(tmp_path):
    assert run(tmp_path).returncode != 0


# Give the curve's sign and its ends
def test_curve_of_heavy_msb():
    weights = [2**bit for bit in range(8)]
    weights[7] += 1.0
    curve = inl.inl_curve(weights)
    assert curve[0] == 0 and abs(curve[255]) < 1e-12
    lsb = 256 / 255
    assert abs(curve[128] - (129 / lsb - 128)) < 1e-12
    assert curve[128] > 0 > curve[127]


def one_bit_dnl(bit, error):
    """Largest |DNL| of an 8-bit channel whose bit carries 2^bit (1 + error) units.

    The bit's excess lands on the step into code 2^bit, where it turns on, and below
    bit 7 also on the step into code 2^(bit + 1), where it turns off.
    """
    excess = 2**bit * error
    lsb = (255 + excess) / 255
    steps = [(1 + excess) / lsb - 1]
    if bit < 7:
        steps.append((1 - excess) / lsb - 1)
    return max(abs(step) for step in steps)


# Find the major carry's DNL of a heavy or light MSB, and keep the channels apart
@pytest.mark.parametrize("case, error", [("inl_a7_heavy.txt", 0.01), ("inl_a7_light.txt", -0.01)])
def test_msb_gives_its_known_dnl(case, error):
    values = figures(CASES / case)
    assert one_bit_dnl(7, 0.01) == pytest.approx(1.268612, abs=1e-6)
    assert values["dnl_a_lsb"] == pytest.approx(one_bit_dnl(7, error), abs=2e-4)
    assert values["dnl_b_lsb"] == pytest.approx(0, abs=1e-5)
    assert values["dnl_lsb"] == pytest.approx(values["dnl_a_lsb"])


def test_ideal_bits_give_zero_dnl():
    values = figures(CASES / "inl_ideal.txt")
    assert values["dnl_lsb"] == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("case, worse, better", [("inl_worse_a.txt", "a", "b"), ("inl_worse_b.txt", "b", "a")])
def test_worse_channel_sets_the_dnl(case, worse, better):
    values = figures(CASES / case)
    assert values[f"dnl_{worse}_lsb"] == pytest.approx(one_bit_dnl(6, 0.02), abs=2e-4)
    assert values[f"dnl_{better}_lsb"] == pytest.approx(one_bit_dnl(5, 0.01), abs=2e-4)
    assert values["dnl_lsb"] == pytest.approx(values[f"dnl_{worse}_lsb"])
