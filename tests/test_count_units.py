# Tests of the array's unit count

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts" / "layout"))
import count_units

UNIT = "sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=12u pre_layout=0"


def netlist(tmp_path, units=None, dummies=102, extra=()):
    """A flat array netlist with the given units a bit line, every other unit's diffusions swapped."""
    units = units or {f"d{channel}{bit}": 2**bit for channel in "ab" for bit in range(8)}
    lines = ["* pendith_array, extracted by Magic",
             ".subckt pendith_array da0 da1 da2 da3 da4 da5 da6 da7 db0 db1 db2 db3 db4 db5 db6 db7 vbu vss"]
    number = 0
    for line, count in units.items():
        for index in range(count):
            drain, source = (line, "vss") if index % 2 else ("vss", line)
            lines.append(f"X{number} {drain} vbu {source} vss {UNIT}")
            number += 1
    for _ in range(dummies):
        lines.append(f"X{number} vss vss vss vss {UNIT}")
        number += 1
    lines += list(extra)
    lines += ["C0 da7 vss 12.5f", ".ends"]
    path = tmp_path / "pendith_array.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys):
    result = count_units.main([str(path)])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return result, captured.out + captured.err


# Count a whole array with either diffusion on the bit line
def test_whole_array_met(tmp_path, capsys):
    result, out = run(netlist(tmp_path), capsys)
    assert result == 0
    assert "count_units: da7 128 units" in out
    assert "count_units: db0 1 units" in out
    assert "count_units: 102 dummies" in out


# Fail one unit short or one over on a bit-7 line, which LVS passes
@pytest.mark.parametrize("line,units", [("da7", 127), ("db7", 129), ("da0", 0), ("db6", 65)])
def test_wrong_count_missed(tmp_path, capsys, line, units):
    counts = {f"d{channel}{bit}": 2**bit for channel in "ab" for bit in range(8)}
    dummies = 102 - (units - counts[line])
    counts[line] = units
    result, out = run(netlist(tmp_path, counts, dummies), capsys)
    assert result == 1
    assert f"MISSED: {line} has {units} units, not {2**int(line[2:])}" in out
    assert f"the array has {dummies} dummies, not 102" in out


# Tell the channels apart
def test_channels_apart(tmp_path, capsys):
    counts = {f"d{channel}{bit}": 2**bit for channel in "ab" for bit in range(8)}
    counts["da5"], counts["db5"] = 31, 33
    result, out = run(netlist(tmp_path, counts), capsys)
    assert result == 1
    assert "da5 has 31 units, not 32" in out
    assert "db5 has 33 units, not 32" in out


# Refuse devices that are neither a unit nor a dummy
@pytest.mark.parametrize("device,message", [
    (f"X900 da7 vss vss vss {UNIT}", "neither a unit nor a dummy"),
    (f"X900 da7 vbu db7 vss {UNIT}", "neither a unit nor a dummy"),
    (f"X900 da7 vbu vss vbu {UNIT}", "bulk on vbu"),
    ("X900 da7 vbu vss vss sg13_lv_pmos w=1.5u l=12u", "not a sg13_lv_nmos"),
    ("X900 da7 vbu vss vss sg13_lv_nmos w=1.5u l=6u", "l = 6e-06 m"),
])
def test_stray_device_fails(tmp_path, capsys, device, message):
    result, out = run(netlist(tmp_path, extra=[device]), capsys)
    assert result == 1
    assert message in out


# Fail on a missing, empty or garbled netlist
def test_missing_file(tmp_path, capsys):
    result, out = run(tmp_path / "none.spice", capsys)
    assert result == 1
    assert "cannot read" in out


def test_garbled_line(tmp_path, capsys):
    result, out = run(netlist(tmp_path, extra=["R1 da7 vss 10"]), capsys)
    assert result == 1
    assert "unexpected line" in out


def test_garbled_size(tmp_path, capsys):
    result, out = run(netlist(tmp_path, extra=["X900 vss vss vss vss sg13_lv_nmos w=wide l=12u"]), capsys)
    assert result == 1
    assert "'wide' is not a size" in out


def test_no_devices(tmp_path, capsys):
    path = tmp_path / "pendith_array.spice"
    path.write_text(".subckt pendith_array da0 vbu vss\n.ends\n")
    result, out = run(path, capsys)
    assert result == 1
    assert "holds no devices" in out


def extract(root):
    print(f"extracting the array in {root}")
    result = subprocess.run(["signoff", "extract", "signoff/pendith_array.toml", "pendith_array"], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return root / "build" / "extracted" / "pendith_array.spice"


def require_tools():
    for tool in ("signoff", "patch"):
        assert shutil.which(tool), f"{tool} is missing"


# Count the drawn array, which make layout draws before the tests
def test_drawn_array_met(tmp_path, capsys):
    require_tools()
    gds = ROOT / "build" / "layout" / "pendith_array.gds"
    assert gds.is_file(), f"{gds} is missing: run make layout first"
    root = tmp_path / "copy"
    for name in ("signoff/pendith_array.toml", "circuits/array.sp"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    (root / "build" / "layout").mkdir(parents=True)
    shutil.copy(gds, root / "build" / "layout" / gds.name)
    result, out = run(extract(root), capsys)
    assert result == 0
    assert "count_units: met" in out


# Catch the planted bit-7 unit drawn as a dummy
def test_planted_missing_unit_caught(tmp_path, capsys):
    require_tools()
    root = tmp_path / "copy"
    for name in ("signoff/pendith_array.toml", "circuits/array.sp", "scripts/layout/array.py"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    patch = ROOT / "tests" / "faults" / "array_missing_unit.patch"
    print(f"applying {patch.name}")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True, capture_output=True)
    python = os.environ.get("PYTHON_EXE", "python3")
    environment = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    drawn = subprocess.run([python, "scripts/layout/array.py"], cwd=root, capture_output=True, text=True, env=environment)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    result, out = run(extract(root), capsys)
    assert result == 1
    assert "da7 has 127 units, not 128" in out
    assert "the array has 103 dummies, not 102" in out
