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


ROUTED = CASES / "logic_routed.json"
# A hand-written extraction and placement of the routed case, kept as text here
# and written into each test's own folder, so no layout file is committed.
ROUTED_SPEF_TEXT = r"""*SPEF "ieee 1481-1999"
*DESIGN "routed"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 clknet_0_clk
*2 clk
*3 rst_n
*4 d
*5 q
*6 clkbuf_0_clk
*7 q\[0\]\$_DFF_PN1_
*8 clkload0

*PORTS
clk I
rst_n I
d I
q O

*D_NET *2 0.0021
*CONN
*P clk I
*I *6:A I *L 0.0027
*CAP
1 clk 0.0021
*RES
*END

*D_NET *1 0.0105
*CONN
*I *6:X O *D sg13g2_buf_4
*I *7:CLK I *D sg13g2_dfrbp_1
*I *8:A I *D sg13g2_inv_1
*CAP
1 *6:X 0.004
2 *7:CLK 0.004
3 *8:A 0.0025
*RES
1 *6:X *7:CLK 12.5
2 *6:X *8:A 10.0
*END

*D_NET *3 0.0008
*CONN
*P rst_n I
*I *7:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 *7:RESET_B 0.0008
*END

*D_NET *4 0.00125
*CONN
*P d I
*I *7:D I *D sg13g2_dfrbp_1
*CAP
1 *7:D 0.00125
*END

*D_NET *5 0.0032
*CONN
*P q O
*I *7:Q_N O *D sg13g2_dfrbp_1
*CAP
1 *7:Q_N 0.0032
*END
"""

ROUTED_DEF_TEXT = r"""VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN routed ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 5 ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - FILLER_0_2 sg13g2_fill_1 + SOURCE DIST + PLACED ( 960 0 ) N ;
    - clkbuf_0_clk sg13g2_buf_4 + SOURCE TIMING + PLACED ( 1440 0 ) N ;
    - clkload0 sg13g2_inv_1 + SOURCE TIMING + PLACED ( 4320 0 ) N ;
    - q\[0\]\$_DFF_PN1_ sg13g2_dfrbp_1 + PLACED ( 0 3780 ) FS ;
END COMPONENTS
END DESIGN
"""


def routed_file(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def run_routed(tmp_path, netlist=ROUTED, spef=None, layout=None, extra=()):
    spef = spef or routed_file(tmp_path, "routed.spef", ROUTED_SPEF_TEXT)
    layout = layout or routed_file(tmp_path, "routed.def", ROUTED_DEF_TEXT)
    options = ["--spef", str(spef), "--def", str(layout), "--clock", "clk", "--registered", "q"]
    return run(netlist, kit_spice(), tmp_path / "routed.sp", top="routed", ports="clk,rst_n,d,q",
               extra=options + list(extra))


def test_routed_netlist_follows_the_kit_pin_order(tmp_path):
    result = run_routed(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "routed.sp").read_text()
    assert ".subckt routed clk rst_n d q vdd vss" in text.splitlines()
    expected = {
        "xclkbuf_0_clk": ("sg13g2_buf_4", {"A": "clk", "X": "clknet_0_clk", "VDD": "vdd", "VSS": "vss"}),
        "xq_0___DFF_PN1": ("sg13g2_dfrbp_1", {"CLK": "clknet_0_clk", "D": "d", "RESET_B": "rst_n", "Q": "spare",
                                             "Q_N": "q", "VDD": "vdd", "VSS": "vss"}),
        "xclkload0": ("sg13g2_inv_1", {"A": "clknet_0_clk", "Y": "open_clkload0_Y", "VDD": "vdd", "VSS": "vss"}),
    }
    assert wiring_errors(text, expected) == []


def test_routed_loads_come_from_the_extraction(tmp_path):
    # The SPEF gives picofarads. The spare Q reaches one pin and no port, so
    # it has no wire and no load, and the open output is no net of the design.
    result = run_routed(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "routed.sp").read_text()
    loads = wire_loads(text)
    assert loads == pytest.approx({"clk": 2.1, "clknet_0_clk": 10.5, "rst_n": 0.8, "d": 1.25, "q": 3.2})
    assert "Wire loads of the routed layout's extraction" in text
    assert "Estimated" not in text
    assert "extracted wire loads" in result.stdout


def test_left_out_cells_are_listed(tmp_path):
    result = run_routed(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "routed.sp").read_text().splitlines()
    assert lines[0] == "* routed routed netlist on sg13g2_stdcell"
    assert lines[1] == "* Left out of the layout's cells: 1 sg13g2_fill_1, 1 sg13g2_fill_2, which have no devices in the kit netlist"
    assert not any("FILLER" in line or "fill_" in line for line in lines[2:])


def edited_text(tmp_path, text, old, new, name):
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *4 0.00125", "*D_NET *4 one", "capacitance 'one' is not a number"),
    ("*D_NET *4 0.00125", "*D_NET *4 -0.00125", "is negative or not finite"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 KF", "unknown capacitance unit"),
    ("*C_UNIT 1 PF\n", "", "has no *C_UNIT line"),
    ("*I *7:D I", "*I *9:D I", "instance *9 is not in the netlist"),
    ("*I *7:D I", "*I *7:E I", "pin q[0]$_DFF_PN1_.E is not a connected pin"),
    ("*P d I\n*I *7:D I *D sg13g2_dfrbp_1", "*I *7:D I\n*I *7:RESET_B I", "joins netlist bits"),
    ("*6 clkbuf_0_clk", "*6", "unreadable line"),
    ("*D_NET *4 0.00125\n*CONN\n*P d I\n*I *7:D I *D sg13g2_dfrbp_1\n*CAP\n1 *7:D 0.00125\n*END\n", "",
     "net d has no capacitance in the extraction"),
], ids=["garbled cap", "negative cap", "unknown unit", "no unit", "unknown instance", "unknown pin",
        "two bits", "garbled name map", "missing net"])
def test_broken_extraction_fails(tmp_path, old, new, message):
    spef = edited_text(tmp_path, ROUTED_SPEF_TEXT, old, new, "broken.spef")
    result = run_routed(tmp_path, spef=spef)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "routed.sp").exists()


@pytest.mark.parametrize("edits, message", [
    ([("sg13g2_fill_1 +", "sg13g2_inv_1 +")], "FILLER_0_2 of type sg13g2_inv_1 is not in the netlist but has 2 devices"),
    ([("sg13g2_fill_1 +", "sg13g2_fill_9 +")], "FILLER_0_2 of type sg13g2_fill_9 has no .subckt"),
    ([("    - clkload0 sg13g2_inv_1 + SOURCE TIMING + PLACED ( 4320 0 ) N ;\n", "")], "lists 4 components, not 5"),
    ([("    - clkload0 sg13g2_inv_1 + SOURCE TIMING + PLACED ( 4320 0 ) N ;\n", ""), ("COMPONENTS 5 ;", "COMPONENTS 4 ;")], "cell clkload0 of the netlist is not in the layout"),
    ([("END COMPONENTS", "END")], "has no COMPONENTS section"),
    ([("- FILLER_0_0 sg13g2_fill_2", "FILLER_0_0 sg13g2_fill_2")], "unreadable component"),
], ids=["left-out cell with devices", "unknown master", "wrong count", "missing netlist cell", "no section", "garbled entry"])
def test_broken_layout_fails(tmp_path, edits, message):
    text = ROUTED_DEF_TEXT
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    layout = tmp_path / "broken.def"
    layout.write_text(text)
    result = run_routed(tmp_path, layout=layout)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("missing", ["spef", "def"])
def test_missing_layout_file_fails(tmp_path, missing):
    spef = tmp_path / "absent.spef" if missing == "spef" else routed_file(tmp_path, "routed.spef", ROUTED_SPEF_TEXT)
    layout = tmp_path / "absent.def" if missing == "def" else routed_file(tmp_path, "routed.def", ROUTED_DEF_TEXT)
    result = run_routed(tmp_path, spef=spef, layout=layout)
    assert result.returncode != 0
    assert "absent" in result.stderr


def test_unconnected_input_of_a_routed_cell_fails(tmp_path):
    design = json.loads(ROUTED.read_text())
    design["modules"]["routed"]["cells"]["clkload0"]["connections"] = {}
    design["modules"]["routed"]["cells"]["clkload0"]["port_directions"] = {}
    netlist = tmp_path / "edited.json"
    netlist.write_text(json.dumps(design))
    result = run(netlist, kit_spice(), tmp_path / "out.sp", top="routed")
    assert result.returncode != 0
    assert "clkload0.A is not connected" in result.stderr


def test_clock_through_a_buffer_passes(tmp_path):
    output = tmp_path / "gates.sp"
    result = run(ROUTED, kit_spice(), output, top="routed", extra=["--clock", "clk"])
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("netlist, top, extra, message", [
    (FANOUT, "fanout", ["--clock", "clk"], "clock clk reaches 3 pins"),
    (GATES, "gates", ["--clock", "q"], "clock q is not a one-bit input port"),
    (GATES, "gates", ["--clock", "absent"], "clock absent is not a one-bit input port"),
    (GATES, "gates", ["--clock", "a"], "clock a enters u_inv.A of sg13g2_inv_1, which is not a buffer input"),
], ids=["flip-flops on the pin", "output port", "absent port", "inverter on the pin"])
def test_bad_clock_fails(tmp_path, netlist, top, extra, message):
    result = run(netlist, kit_spice(), tmp_path / "out.sp", top=top, extra=extra)
    assert result.returncode != 0
    assert message in result.stderr


def test_registered_outputs_pass(tmp_path):
    result = run(GATES, kit_spice(), tmp_path / "out.sp", extra=["--registered", "q"])
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("ports, edit, message", [
    ("q", lambda module: module["cells"]["u_flop"].update(type="sg13g2_buf_1", connections={"A": [8], "X": [6]},
                                                          port_directions={"A": "input", "X": "output"}),
     "output q[0] is driven by u_flop of sg13g2_buf_1, not by a flip-flop"),
    ("q", lambda module: module["cells"]["u_flop"]["connections"].update(Q=[9]), "output q[0] has 0 drivers"),
    ("a", lambda module: None, "a is not an output port"),
], ids=["buffer", "undriven", "input port"])
def test_unregistered_output_fails(tmp_path, ports, edit, message):
    result = run(edited_netlist(tmp_path, edit), kit_spice(), tmp_path / "out.sp", extra=["--registered", ports])
    assert result.returncode != 0
    assert message in result.stderr


def test_pin_without_direction_fails(tmp_path):
    def drop(module):
        module["cells"]["u_nand"].pop("port_directions")
    result = run(edited_netlist(tmp_path, drop), CASES / "logic_swapped.spice", tmp_path / "out.sp")
    assert result.returncode != 0
    assert "has no direction" in result.stderr and "u_nand." in result.stderr
