#!/usr/bin/env python3
"""Gate netlist to SPICE"""

import argparse
import collections
import json
import math
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}

# Wire load estimate of a logic net in fF: a fixed part plus a part for each
# input pin on the net. The flow's signal wire is near 0.17 fF/um, so 1 fF is
# about 6 um of route, a short hop between neighbouring rows of a small block.
WIRE_FIXED_FF = 1.0
WIRE_PER_PIN_FF = 1.0

SPEF_CAP_UNITS = {"FF": 1.0, "PF": 1000.0}


class NetlistError(Exception):
    pass


def read_library(path):
    """Return {cell: [pins]} and {cell: device count} from the subcircuits of a SPICE library."""
    pins = {}
    devices = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    cell = None
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            cell = fields[1]
            pins[cell] = [field for field in fields[2:] if "=" not in field]
            devices[cell] = 0
        elif keyword == ".ends":
            cell = None
        elif cell and not keyword.startswith("."):
            devices[cell] += 1
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins, devices


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def name_nets(module, port_order):
    """Give every bit a SPICE net name, ports first."""
    names = {}
    taken = set(SUPPLY_PINS.values())
    ports = []

    # Order the ports
    declared = list(module["ports"])
    order = port_order or declared
    if sorted(order) != sorted(declared):
        raise NetlistError(f"port order {order} does not match the module's ports {declared}")

    # Name port bits
    for port in order:
        bits = module["ports"][port]["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} bit {index} is the constant {bit!r}")
            net = spice_name(port) + (str(index) if len(bits) > 1 else "")
            if bit in names:
                raise NetlistError(f"port bit {net} shares a net with {names[bit]}")
            if net in taken:
                raise NetlistError(f"port net name {net} is used twice")
            names[bit] = net
            taken.add(net)
            ports.append(net)

    # Name inner bits from public wires where possible
    for wire, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name", 0) or wire.startswith("$"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            net = spice_name(wire) + (f"_{index}" if len(bits) > 1 else "")
            if net in taken:
                continue
            names[bit] = net
            taken.add(net)
    return names, ports


def port_bit(module, port, kind):
    info = module["ports"].get(port)
    if info is None or info.get("direction") != kind:
        raise NetlistError(f"{port} is not an {kind} port")
    return info["bits"]


def check_clock_buffer(module, clock):
    """Fail unless the clock port drives exactly one pin, the input of a buffer."""
    info = module["ports"].get(clock)
    if info is None or info.get("direction") != "input" or len(info["bits"]) != 1:
        raise NetlistError(f"clock {clock} is not a one-bit input port")
    bit = info["bits"][0]
    sinks = [(name, cell["type"], pin) for name, cell in module["cells"].items()
             for pin, bits in cell.get("connections", {}).items() if bits == [bit]]
    if len(sinks) != 1:
        raise NetlistError(f"clock {clock} reaches {len(sinks)} pins, so it does not enter through one buffer")
    name, cell_type, pin = sinks[0]
    if not re.search(r"_buf_\d+$", cell_type) or pin != "A":
        raise NetlistError(f"clock {clock} enters {name}.{pin} of {cell_type}, which is not a buffer input")


def check_registered(module, ports):
    """Fail unless every bit of the ports is driven by a flip-flop output."""
    for port in ports:
        for index, bit in enumerate(port_bit(module, port, "output")):
            drivers = [(name, cell["type"]) for name, cell in module["cells"].items()
                       for pin, bits in cell.get("connections", {}).items()
                       if bits == [bit] and cell.get("port_directions", {}).get(pin) == "output"]
            if len(drivers) != 1:
                raise NetlistError(f"output {port}[{index}] has {len(drivers)} drivers")
            name, cell_type = drivers[0]
            if not cell_type.startswith("sg13g2_df"):
                raise NetlistError(f"output {port}[{index}] is driven by {name} of {cell_type}, not by a flip-flop")


def read_spef(path, module):
    """Return {bit: capacitance in fF} for every net of the SPEF that reaches a cell pin."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    unit = None
    delimiter = ":"
    name_map = {}
    caps = {}
    section = None
    net = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("//"):
            continue
        keyword = fields[0]
        where = f"{path} line {number}"

        # Header and name map
        if keyword == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in SPEF_CAP_UNITS:
                raise NetlistError(f"{where}: unknown capacitance unit {' '.join(fields[1:])}")
            unit = float(fields[1]) * SPEF_CAP_UNITS[fields[2].upper()]
        elif keyword == "*DELIMITER" and len(fields) == 2:
            delimiter = fields[1]
        elif keyword == "*NAME_MAP":
            section = "map"
        elif keyword == "*D_NET":
            if len(fields) != 3:
                raise NetlistError(f"{where}: garbled *D_NET line")
            try:
                total = float(fields[2])
            except ValueError:
                raise NetlistError(f"{where}: capacitance {fields[2]!r} is not a number") from None
            if not math.isfinite(total) or total < 0:
                raise NetlistError(f"{where}: capacitance {fields[2]} is negative or not finite")
            net = {"name": fields[1], "cap": total, "bits": set(), "line": number}
            section = "net"
        elif keyword in ("*CONN", "*CAP", "*RES", "*INDUC") and section == "net":
            section = "conn" if keyword == "*CONN" else "body"
        elif keyword == "*END" and net is not None:
            if net["bits"]:
                if len(net["bits"]) != 1:
                    raise NetlistError(f"{path} line {net['line']}: net {net['name']} joins netlist bits {sorted(net['bits'])}")
                caps[net["bits"].pop()] = net["cap"]
            net = None
            section = None
        elif section == "map" and re.fullmatch(r"\*\d+", keyword) and len(fields) == 2:
            name_map[keyword] = unescape(fields[1])
        elif section == "conn" and keyword == "*I":
            if len(fields) < 3:
                raise NetlistError(f"{where}: garbled *I line")
            instance, _, pin = fields[1].rpartition(delimiter)
            instance = name_map.get(instance, unescape(instance))
            cell = module["cells"].get(instance)
            if cell is None:
                raise NetlistError(f"{where}: instance {instance} is not in the netlist")
            bits = cell.get("connections", {}).get(pin)
            if not bits or len(bits) != 1:
                raise NetlistError(f"{where}: pin {instance}.{pin} is not a connected pin of the netlist")
            net["bits"].add(bits[0])
        elif section == "conn" and keyword == "*P":
            continue
        elif section in ("map", "net", "conn"):
            if keyword.startswith("*") and not re.fullmatch(r"\*\d+", keyword):
                section = None
            else:
                raise NetlistError(f"{where}: unreadable line {line.strip()!r}")

    if unit is None:
        raise NetlistError(f"{path} has no *C_UNIT line")
    if net is not None:
        raise NetlistError(f"{path} ends inside net {net['name']}")
    if not caps:
        raise NetlistError(f"{path} has no net that reaches a cell pin")
    return {bit: cap * unit for bit, cap in caps.items()}


def read_def_components(path):
    """Return [(instance, master)] from the COMPONENTS section of a DEF."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.S | re.M)
    if not match:
        raise NetlistError(f"{path} has no COMPONENTS section")
    components = []
    for entry in match.group(2).split(";"):
        fields = entry.split()
        if not fields:
            continue
        if fields[0] != "-" or len(fields) < 3:
            raise NetlistError(f"{path}: unreadable component {' '.join(fields[:4])!r}")
        components.append((unescape(fields[1]), fields[2]))
    if len(components) != int(match.group(1)):
        raise NetlistError(f"{path} lists {len(components)} components, not {match.group(1)}")
    return components


def left_out_cells(components, module, library, devices):
    """Count the layout's cells that are not in the netlist, each of which must have no devices."""
    placed = {name for name, _ in components}
    for name in module["cells"]:
        if name not in placed:
            raise NetlistError(f"cell {name} of the netlist is not in the layout")
    left_out = collections.Counter()
    for name, master in components:
        if name in module["cells"]:
            continue
        if master not in library:
            raise NetlistError(f"layout cell {name} of type {master} has no .subckt")
        if devices[master]:
            raise NetlistError(f"layout cell {name} of type {master} is not in the netlist but has {devices[master]} devices")
        left_out[master] += 1
    return left_out


def wire_loads(pin_nets, fixed, per_pin, routed=None, ports=()):
    """One capacitor to vss on every net that reaches a cell pin, routed or by the estimate rule."""
    fanout = {}
    pins = collections.Counter()
    bit_of = {}
    for net, direction, bit in pin_nets:
        if net in SUPPLY_PINS.values():
            continue
        fanout.setdefault(net, 0)
        pins[net] += 1
        bit_of[net] = bit
        if direction == "input":
            fanout[net] += 1

    if routed is None:
        lines = [f"* Estimated wire loads, not extracted: {fixed:g} fF a net plus {per_pin:g} fF an input pin"]
        for net, pins in fanout.items():
            lines.append(f"cw_{net} {net} vss {fixed + per_pin * pins:g}f")
        return lines

    lines = ["* Wire loads of the routed layout's extraction, each net's total with its coupling taken to vss"]
    for net in fanout:
        if bit_of[net] not in routed:
            # An unused output, such as a flip-flop's spare Q, has no wire
            if pins[net] == 1 and net not in ports:
                continue
            raise NetlistError(f"net {net} has no capacitance in the extraction")
        lines.append(f"cw_{net} {net} vss {routed[bit_of[net]]:.4g}f")
    return lines


def convert(netlist_path, library_path, top, port_order=None, wire_fixed=WIRE_FIXED_FF,
            wire_per_pin=WIRE_PER_PIN_FF, spef_path=None, def_path=None, clock=None, registered=()):
    try:
        with open(netlist_path) as handle:
            design = json.load(handle)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{netlist_path} is not valid JSON: {error}") from error

    modules = design.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not found in {netlist_path}")
    module = modules[top]
    if "ports" not in module or "cells" not in module:
        raise NetlistError(f"module {top} has no ports or cells")

    if not (wire_fixed >= 0 and wire_per_pin >= 0):
        raise NetlistError(f"wire load parts {wire_fixed} and {wire_per_pin} fF must not be negative")

    library, devices = read_library(library_path)
    names, ports = name_nets(module, port_order)

    # Check the clock entry and the registered outputs
    if clock:
        check_clock_buffer(module, clock)
    check_registered(module, registered)

    # Read the layout's extraction and its cells
    routed = read_spef(spef_path, module) if spef_path else None
    left_out = left_out_cells(read_def_components(def_path), module, library, devices) if def_path else {}

    def net_of(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit!r} reaches a cell pin; map it to a tie cell")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    def open_output(cell_name, cell_type, pin):
        """Name an output that the netlist leaves unconnected, such as a dummy clock load's."""
        definition = modules.get(cell_type, {}).get("ports", {}).get(pin, {})
        if definition.get("direction") != "output":
            raise NetlistError(f"pin {cell_name}.{pin} is not connected")
        net = f"open_{spice_name(cell_name).strip('_')}_{pin}"
        if net in names.values():
            raise NetlistError(f"open output name {net} is already a net")
        return net

    # Write one instance per cell, pins in library order
    lines = []
    pin_nets = []
    for index, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        cell_type = cell.get("type", "")
        if cell_type not in library:
            raise NetlistError(f"cell {cell_name} of type {cell_type} has no .subckt in {library_path}")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        pins = library[cell_type]

        nodes = []
        for pin in pins:
            if pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {cell_name}.{pin} has {len(bits)} bits")
                if pin not in directions:
                    raise NetlistError(f"pin {cell_name}.{pin} has no direction")
                net = net_of(bits[0])
                nodes.append(net)
                pin_nets.append((net, directions[pin], bits[0]))
            elif pin.upper() in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin.upper()])
            else:
                nodes.append(open_output(cell_name, cell_type, pin))
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {cell_name} connects pins {sorted(extra)} unknown to {cell_type}")
        lines.append(f"x{spice_name(cell_name).strip('_') or index} {' '.join(nodes)} {cell_type}")

    if not lines:
        raise NetlistError(f"module {top} has no cells")

    # Wrap the port list
    header = [".subckt", top] + ports + list(SUPPLY_PINS.values())
    wrapped = []
    row = []
    for field in header:
        if row and len(" ".join(row + [field])) > 78:
            wrapped.append(" ".join(row))
            row = ["+"]
        row.append(field)
    wrapped.append(" ".join(row))

    # List the cells left out
    title = [f"* {top} {'routed' if def_path else 'gate'} netlist on sg13g2_stdcell"]
    if left_out:
        counts = ", ".join(f"{count} {master}" for master, count in sorted(left_out.items()))
        title.append(f"* Left out of the layout's cells: {counts}, which have no devices in the kit netlist")

    loads = wire_loads(pin_nets, wire_fixed, wire_per_pin, routed, set(ports))
    return "\n".join(title + wrapped + lines + [""] + loads + [".ends", ""])


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON gate netlist as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="SPICE file with the cells' .subckt lines")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--ports", help="comma-separated port order of the subcircuit (default: as in the netlist)")
    parser.add_argument("--wire-fixed", type=float, default=WIRE_FIXED_FF,
                        help=f"estimated wire load of every net in fF (default {WIRE_FIXED_FF:g})")
    parser.add_argument("--wire-per-pin", type=float, default=WIRE_PER_PIN_FF,
                        help=f"estimated wire load added for each input pin on a net in fF (default {WIRE_PER_PIN_FF:g})")
    parser.add_argument("--spef", help="SPEF of the routed layout, whose net capacitances replace the estimate")
    parser.add_argument("--def", dest="def_file", help="DEF of the routed layout, whose cells must all be in the netlist or have no devices")
    parser.add_argument("--clock", help="clock port that must enter through exactly one buffer")
    parser.add_argument("--registered", help="comma-separated output ports that flip-flops must drive directly")
    arguments = parser.parse_args()

    try:
        order = arguments.ports.split(",") if arguments.ports else None
        registered = arguments.registered.split(",") if arguments.registered else ()
        text = convert(arguments.netlist, arguments.library, arguments.top, order, arguments.wire_fixed,
                       arguments.wire_per_pin, arguments.spef, arguments.def_file, arguments.clock, registered)
    except (OSError, NetlistError, KeyError, TypeError, AttributeError) as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    with open(arguments.output, "w") as handle:
        handle.write(text)
    count = sum(1 for line in text.splitlines() if line.startswith("x"))
    loads = sum(1 for line in text.splitlines() if line.startswith("cw_"))
    kind = "extracted" if arguments.spef else "estimated"
    print(f"netlist_to_spice: wrote {arguments.output} with {count} cells and {loads} {kind} wire loads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
