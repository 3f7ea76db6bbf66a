"""Tests of the logic testbench command"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
RTL = (ROOT / "rtl" / "pendith_logic.sv").read_text()
ODD_LSB = ("(dither <= 0)", "(dither >= 0)")
NO_RESET_A = ("            a         <= 8'd128;\n", "")


def require_icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"


def mutate(text, change):
    old, new = change
    assert old in text, f"{old!r} is not in the RTL"
    return text.replace(old, new)


def make_root(tmp_path, rtl=RTL, netlist=RTL, bench=None):
    """Lay out a project with the RTL standing in as the gate-level netlist, so no kit is needed."""
    root = tmp_path / "project"
    (root / "scripts" / "logic").mkdir(parents=True)
    (root / "tests" / "logic").mkdir(parents=True)
    (root / "rtl").mkdir()
    (root / "build" / "logic").mkdir(parents=True)
    shutil.copy(ROOT / "scripts" / "logic" / "logic_tb.sh", root / "scripts" / "logic")
    bench_text = (ROOT / "tests" / "logic" / "pendith_logic_tb.sv").read_text()
    (root / "tests" / "logic" / "pendith_logic_tb.sv").write_text(bench if bench is not None else bench_text)
    (root / "rtl" / "pendith_logic.sv").write_text(rtl)
    (root / "build" / "logic" / "pendith_logic.v").write_text(netlist)
    (root / "build" / "logic" / "sg13g2_stdcell_nospecify.v").write_text("// no cells\n")
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    kit.mkdir(parents=True)
    (kit / "sg13g2_udp.v").write_text("// no primitives\n")
    return root, tmp_path / "kit"


def run(root, kit, tmp_path):
    require_icarus()
    work = tmp_path / "work"
    work.mkdir()
    print(f"running logic_tb.sh in {root}")
    env = {"PATH": os.environ["PATH"], "PDK_ROOT": str(kit), "SIGNOFF_DIR": str(work)}
    result = subprocess.run(["bash", str(root / "scripts" / "logic" / "logic_tb.sh")],
                            capture_output=True, text=True, env=env)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}
    return result, figures


def test_clean_logic_passes(tmp_path):
    result, figures = run(*make_root(tmp_path), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("view", ["rtl", "netlist"])
def test_odd_lsb_fails_in_either_view(tmp_path, view):
    broken = mutate(RTL, ODD_LSB)
    options = {view: broken}
    result, figures = run(*make_root(tmp_path, **options), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 1000
    assert figures["unknown_outputs"] == 0


def test_both_views_add_up(tmp_path):
    broken = mutate(RTL, ODD_LSB)
    _, one = run(*make_root(tmp_path / "one", rtl=broken), tmp_path / "one")
    _, both = run(*make_root(tmp_path / "both", rtl=broken, netlist=broken), tmp_path / "both")
    assert both["failures"] == 2 * one["failures"]


def test_output_without_reset_is_unknown(tmp_path):
    broken = mutate(RTL, NO_RESET_A)
    result, figures = run(*make_root(tmp_path, netlist=broken), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] > 0
    assert figures["failures"] >= figures["unknown_outputs"]


def test_garbled_rtl_fails_without_figures(tmp_path):
    result, figures = run(*make_root(tmp_path, rtl=RTL.replace("endmodule", "")), tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_missing_netlist_fails_without_figures(tmp_path):
    root, kit = make_root(tmp_path)
    (root / "build" / "logic" / "pendith_logic.v").unlink()
    result, figures = run(root, kit, tmp_path)
    assert result.returncode != 0
    assert "pendith_logic.v is missing" in result.stderr
    assert figures == {}


def test_missing_summary_fails_without_figures(tmp_path):
    bench = (ROOT / "tests" / "logic" / "pendith_logic_tb.sv").read_text()
    assert '"summary: ' in bench
    result, figures = run(*make_root(tmp_path, bench=bench.replace('"summary: ', '"totals: ')), tmp_path)
    assert result.returncode != 0
    assert "summary" in result.stderr
    assert figures == {}
