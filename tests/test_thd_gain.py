# Tests of the dither gain check

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import thd_gain

CASES = Path(__file__).resolve().parent / "cases"


def run(path, samples=3):
    return thd_gain.main([str(path), "--samples", str(samples)])


def reordered(tmp_path, name, descending):
    """The table with its seeds in rising or falling order."""
    lines = (CASES / name).read_text().splitlines()
    rows = sorted(lines[1:], key=lambda line: int(line.split(",")[1].split()[-1]), reverse=descending)
    path = tmp_path / f"sorted_{name}"
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    return path


# Pass where the worst seed gains 7.5 dB, though the others gain little
def test_worst_seed_met(capsys):
    assert run(CASES / "thd_gain_met.csv") == 0
    out = capsys.readouterr().out
    assert "tt: seed 2 is worst without dither at -58.50 dBc, gains 7.50 dB" in out
    assert out.count(": met") == 3


# Fail where the worst seed gains 5 dB
def test_worst_seed_missed(capsys):
    assert run(CASES / "thd_gain_missed.csv") == 1
    assert "gains 5.00 dB with dither, at least 6 dB: MISSED" in capsys.readouterr().out


# Pick the same seed with the lines in either order
@pytest.mark.parametrize("name,result", [("thd_gain_met.csv", 0), ("thd_gain_missed.csv", 1)])
@pytest.mark.parametrize("descending", [False, True])
def test_order(tmp_path, capsys, name, result, descending):
    path = reordered(tmp_path, name, descending)
    seeds = [line.split(",")[1].split()[-1] for line in path.read_text().splitlines()[1:]]
    assert seeds[0] == ("3" if descending else "1")
    assert run(path) == result
    assert "seed 2 is worst" in capsys.readouterr().out


# Judge the highest undithered THD, not the lowest
def test_worst_is_highest(tmp_path):
    text = (CASES / "thd_gain_met.csv").read_text()
    text = text.replace("thd_gain,tt sample 3,1.00", "thd_gain,tt sample 3,9.00")
    text = text.replace("thd_gain,tt sample 2,7.50", "thd_gain,tt sample 2,3.00")
    path = tmp_path / "swapped.csv"
    path.write_text(text)
    assert run(path) == 1


# Judge the least gain of seeds tied on the worst THD
def test_tied_seeds(tmp_path, capsys):
    text = (CASES / "thd_gain_met.csv").read_text()
    text = text.replace("thd_plain,fast sample 1,-66.00", "thd_plain,fast sample 1,-58.50")
    path = tmp_path / "tied.csv"
    path.write_text(text)
    assert run(path) == 1
    assert "fast: seed 1, 2 is worst" in capsys.readouterr().out


# Fail on a missing, garbled or short table
def test_missing_file(tmp_path):
    assert run(tmp_path / "values.csv") == 1


def test_garbled_value(capsys):
    assert run(CASES / "thd_gain_garbled.csv") == 1
    assert "thd_gain at slow sample 2 has no number" in capsys.readouterr().err


def test_wrong_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nthd_plain,-60\n")
    assert run(path) == 1


def test_missing_seed(tmp_path, capsys):
    lines = [line for line in (CASES / "thd_gain_met.csv").read_text().splitlines() if line != "thd_gain,fast sample 3,1.00,dB,schematic"]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    assert run(path) == 1
    assert "different seeds" in capsys.readouterr().err


def test_seed_count(capsys):
    assert run(CASES / "thd_gain_met.csv", samples=20) == 1
    assert "3 seeds of thd_plain, expected 20" in capsys.readouterr().err


def test_missing_corner(tmp_path):
    lines = [line for line in (CASES / "thd_gain_met.csv").read_text().splitlines() if not line.split(",")[1].startswith("slow")]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    assert run(path) == 1
