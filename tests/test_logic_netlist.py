"""Tests of the gate netlist to SPICE converter"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "logic" / "netlist_to_spice.py"
CASES = Path(__file__).resolve().parent / "cases"
GATES = CASES / "logic_gates.json"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"



def kit_spice():
    """The kit's cell netlists, which a pin-order test must read, so their absence fails."""
    assert KIT_SPICE.is_file(), f"the sg13g2 cell netlists are missing at {KIT_SPICE}"
    return KIT_SPICE


def run(netlist, library, output, top="gates", ports=None, extra=()):
    print(f"running netlist_to_spice.py on {Path(netlist).name} with {Path(library).name}")
    command = [sys.executable, str(SCRIPT), str(netlist), str(library), str(output), "--top", top]
    if ports:
        command += ["--ports", ports]
    return subprocess.run(command + list(extra), capture_output=True, text=True)


def convert(tmp_path, library, netlist=GATES, **options):
    output = tmp_path / "gates.sp"
    result = run(netlist, library, output, **options)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def kit_pins(cell):
    """Read a cell's pin order straight from the kit's .subckt line."""
    for line in KIT_SPICE.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise AssertionError(f"{cell} has no .subckt line in the kit")


def instances(text):
    return {fields[0]: fields for fields in (line.split() for line in text.splitlines() if line.startswith("x"))}


def wiring_errors(text, expected):
    """List every pin whose node, read in the kit's order, is not the expected net."""
    errors = []
    found = instances(text)
    for name, (cell, nets) in expected.items():
        fields = found[name]
        assert fields[-1] == cell
        for pin, node in zip(kit_pins(cell), fields[1:-1]):
            if node != nets[pin]:
                errors.append(f"{name}.{pin} on {node}, expected {nets[pin]}")
    return errors


EXPECTED = {
    "xu_inv": ("sg13g2_inv_1", {"A": "a", "Y": "inverted", "VDD": "vdd", "VSS": "vss"}),
    "xu_nand": ("sg13g2_nand2_1", {"A": "inverted", "B": "b", "Y": "nand_out", "VDD": "vdd", "VSS": "vss"}),
    "xu_flop": ("sg13g2_dfrbpq_1", {"CLK": "clk", "D": "nand_out", "RESET_B": "rst_n", "Q": "q", "VDD": "vdd", "VSS": "vss"}),
}


def test_gates_follow_the_kit_pin_order(tmp_path):
    text = convert(tmp_path, kit_spice())
    assert wiring_errors(text, EXPECTED) == []
    assert "xu_inv inverted a vdd vss sg13g2_inv_1" in text.splitlines()


def test_swapped_library_pins_are_caught(tmp_path):
    kit_spice()
    text = convert(tmp_path, CASES / "logic_swapped.spice")
    errors = wiring_errors(text, EXPECTED)
    assert sorted(errors) == ["xu_inv.A on inverted, expected a", "xu_inv.Y on a, expected inverted"]


def test_subcircuit_ports_follow_the_given_order(tmp_path):
    text = convert(tmp_path, CASES / "logic_swapped.spice", ports="a,b,clk,rst_n,q")
    assert ".subckt gates a b clk rst_n q vdd vss" in text.splitlines()


def test_garbled_netlist_fails(tmp_path):
    result = run(CASES / "logic_garbled.json", CASES / "logic_swapped.spice", tmp_path / "out.sp")
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr
    assert not (tmp_path / "out.sp").exists()


@pytest.mark.parametrize("missing", ["netlist", "library"])
def test_missing_input_fails(tmp_path, missing):
    netlist = tmp_path / "absent.json" if missing == "netlist" else GATES
    library = tmp_path / "absent.spice" if missing == "library" else CASES / "logic_swapped.spice"
    result = run(netlist, library, tmp_path / "out.sp")
    assert result.returncode != 0
    assert "absent" in result.stderr
    assert not (tmp_path / "out.sp").exists()


def test_library_without_subcircuits_fails(tmp_path):
    library = tmp_path / "empty.spice"
    library.write_text("* no cells here\n.end\n")
    result = run(GATES, library, tmp_path / "out.sp")
    assert result.returncode != 0
    assert "no .subckt lines" in result.stderr


def test_missing_top_fails(tmp_path):
    result = run(GATES, CASES / "logic_swapped.spice", tmp_path / "out.sp", top="absent")
    assert result.returncode != 0
    assert "module absent not found" in result.stderr


def edited_netlist(tmp_path, edit):
    design = json.loads(GATES.read_text())
    edit(design["modules"]["gates"])
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(design))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda module: module["cells"]["u_nand"]["connections"].pop("B"), "u_nand.B is not connected"),
    (lambda module: module["cells"]["u_inv"]["connections"].update(Z=[4]), "connects pins ['Z']"),
    (lambda module: module["cells"]["u_inv"].update(type="sg13g2_inv_9"), "has no .subckt"),
    (lambda module: module["cells"]["u_nand"]["connections"].update(B=["0"]), "constant '0' reaches a cell pin"),
], ids=["unconnected pin", "unknown pin", "unknown cell", "constant on pin"])
def test_broken_netlist_fails(tmp_path, edit, message):
    result = run(edited_netlist(tmp_path, edit), CASES / "logic_swapped.spice", tmp_path / "out.sp")
    assert result.returncode != 0
    assert message in result.stderr


def test_wrong_port_order_fails(tmp_path):
    result = run(GATES, CASES / "logic_swapped.spice", tmp_path / "out.sp", ports="a,b,clk")
    assert result.returncode != 0
    assert "does not match the module's ports" in result.stderr


FANOUT = CASES / "logic_fanout.json"


def wire_loads(text):
    """Map each net to its estimated load in fF."""
    loads = {}
    for line in text.splitlines():
        if line.startswith("cw_"):
            name, net, ground, value = line.split()
            assert ground == "vss" and value.endswith("f")
            loads[net] = float(value[:-1])
    return loads


def test_wire_load_follows_the_rule(tmp_path):
    # The inverter's output reaches three D pins, d reaches the inverter and three
    # RESET_B pins, and each q bit reaches no input pin at all.
    text = convert(tmp_path, kit_spice(), netlist=FANOUT, top="fanout")
    loads = wire_loads(text)
    assert loads["inverted"] == pytest.approx(4.0)
    assert loads["d"] == pytest.approx(5.0)
    assert loads["q0"] == pytest.approx(1.0)
    assert loads["clk"] == pytest.approx(4.0)
    assert "vdd" not in loads and "vss" not in loads
    assert "Estimated wire loads, not extracted: 1 fF a net plus 1 fF an input pin" in text


def test_wire_load_parts_are_not_swapped(tmp_path):
    output = tmp_path / "gates.sp"
    result = run(FANOUT, kit_spice(), output, top="fanout", extra=["--wire-fixed", "0.5", "--wire-per-pin", "2"])
    assert result.returncode == 0, result.stderr
    loads = wire_loads(output.read_text())
    assert loads["inverted"] == pytest.approx(6.5)
    assert loads["q1"] == pytest.approx(0.5)


def test_every_net_gets_one_load(tmp_path):
    text = convert(tmp_path, kit_spice())
    loads = wire_loads(text)
    assert sorted(loads) == ["a", "b", "clk", "inverted", "nand_out", "q", "rst_n"]
    assert sum(1 for line in text.splitlines() if line.startswith("cw_")) == len(loads)


@pytest.mark.parametrize("part, value", [("--wire-fixed", "-1"), ("--wire-per-pin", "nan")])
def test_negative_wire_load_fails(tmp_path, part, value):
    result = run(FANOUT, kit_spice(), tmp_path / "out.sp", top="fanout", extra=[f"{part}={value}"])
    assert result.returncode != 0
    assert "must not be negative" in result.stderr
    assert not (tmp_path / "out.sp").exists()


def test_garbled_wire_load_fails(tmp_path):
    result = run(FANOUT, kit_spice(), tmp_path / "out.sp", top="fanout", extra=["--wire-fixed", "one"])
    assert result.returncode != 0
    assert not (tmp_path / "out.sp").exists()


def test_clock_splits_into_balanced_leaves(tmp_path):
    output = tmp_path / "gates.sp"
    result = run(FANOUT, kit_spice(), output, top="fanout", extra=["--clock", "clk", "--clock-fanout", "2"])
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert ".subckt fanout clk_leaf0 clk_leaf1 d q0 q1 q2 vdd vss" in text.splitlines()
    found = instances(text)
    leaves = [found[name][kit_pins("sg13g2_dfrbpq_1").index("CLK") + 1] for name in ("xu_flop0", "xu_flop1", "xu_flop2")]
    assert leaves == ["clk_leaf0", "clk_leaf0", "clk_leaf1"]
    loads = wire_loads(text)
    assert loads["clk_leaf0"] == pytest.approx(3.0)
    assert loads["clk_leaf1"] == pytest.approx(2.0)
    assert "clk" not in loads


@pytest.mark.parametrize("extra, message", [
    (["--clock", "d", "--clock-fanout", "0"], "clock fan-out 0 is below 1"),
    (["--clock", "q"], "clock q is not a one-bit input port"),
    (["--clock", "absent"], "clock absent is not a one-bit input port"),
], ids=["zero fan-out", "output port", "absent port"])
def test_bad_clock_fails(tmp_path, extra, message):
    result = run(FANOUT, kit_spice(), tmp_path / "out.sp", top="fanout", extra=extra)
    assert result.returncode != 0
    assert message in result.stderr


def test_pin_without_direction_fails(tmp_path):
    def drop(module):
        module["cells"]["u_nand"].pop("port_directions")
    result = run(edited_netlist(tmp_path, drop), CASES / "logic_swapped.spice", tmp_path / "out.sp")
    assert result.returncode != 0
    assert "has no direction" in result.stderr and "u_nand." in result.stderr
