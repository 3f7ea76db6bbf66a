#!/usr/bin/env python3
"""Gate netlist to SPICE"""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}

# Wire load estimate of a logic net in fF: a fixed part plus a part for each
# input pin on the net. The flow's signal wire is near 0.17 fF/um, so 1 fF is
# about 6 um of route, a short hop between neighbouring rows of a small block.
WIRE_FIXED_FF = 1.0
WIRE_PER_PIN_FF = 1.0


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    pins = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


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


def clock_leaves(module, clock, fanout, names):
    """Split the clock port's pins into leaves of at most fanout pins, in cell order."""
    if fanout < 1:
        raise NetlistError(f"clock fan-out {fanout} is below 1")
    port = module["ports"].get(clock)
    if port is None or port.get("direction") != "input" or len(port["bits"]) != 1:
        raise NetlistError(f"clock {clock} is not a one-bit input port")
    bit = port["bits"][0]
    sinks = [(cell_name, pin) for cell_name, cell in module["cells"].items()
             for pin, bits in cell.get("connections", {}).items() if bits == [bit]]
    if not sinks:
        raise NetlistError(f"clock {clock} reaches no cell pin")

    # Balance the leaves so that no two differ by more than one pin
    count = -(-len(sinks) // fanout)
    leaves = [f"{spice_name(clock)}_leaf{index}" for index in range(count)]
    taken = set(names.values())
    for leaf in leaves:
        if leaf in taken:
            raise NetlistError(f"clock leaf name {leaf} is already a net")
    assignment = {}
    start = 0
    for index, leaf in enumerate(leaves):
        size = len(sinks) // count + (1 if index < len(sinks) % count else 0)
        for sink in sinks[start:start + size]:
            assignment[sink] = leaf
        start += size
    return names[bit], leaves, assignment


def wire_loads(pin_nets, fixed, per_pin):
    """One capacitor to vss on every net that reaches a cell pin, by the estimate rule."""
    fanout = {}
    for net, direction in pin_nets:
        if net in SUPPLY_PINS.values():
            continue
        fanout.setdefault(net, 0)
        if direction == "input":
            fanout[net] += 1
    lines = [f"* Estimated wire loads, not extracted: {fixed:g} fF a net plus {per_pin:g} fF an input pin"]
    for net, pins in fanout.items():
        lines.append(f"cw_{net} {net} vss {fixed + per_pin * pins:g}f")
    return lines


def convert(netlist_path, library_path, top, port_order=None, clock=None, clock_fanout=8,
            wire_fixed=WIRE_FIXED_FF, wire_per_pin=WIRE_PER_PIN_FF):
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

    library = read_cell_pins(library_path)
    names, ports = name_nets(module, port_order)

    # Replace the clock port with its leaves
    leaf_of = {}
    if clock:
        clock_net, leaves, leaf_of = clock_leaves(module, clock, clock_fanout, names)
        position = ports.index(clock_net)
        ports[position:position + 1] = leaves

    def net_of(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit!r} reaches a cell pin; map it to a tie cell")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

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
                net = leaf_of.get((cell_name, pin)) or net_of(bits[0])
                nodes.append(net)
                pin_nets.append((net, directions[pin]))
            elif pin.upper() in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin.upper()])
            else:
                raise NetlistError(f"pin {cell_name}.{pin} is not connected")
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

    loads = wire_loads(pin_nets, wire_fixed, wire_per_pin)
    return "\n".join([f"* {top} gate netlist on sg13g2_stdcell"] + wrapped + lines + [""] + loads + [".ends", ""])


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON gate netlist as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="SPICE file with the cells' .subckt lines")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True, help="module to convert")
    parser.add_argument("--ports", help="comma-separated port order of the subcircuit (default: as in the netlist)")
    parser.add_argument("--clock", help="clock port to split into leaf ports clock_leaf0, clock_leaf1 and so on")
    parser.add_argument("--clock-fanout", type=int, default=8, help="pins on each clock leaf at most (default 8)")
    parser.add_argument("--wire-fixed", type=float, default=WIRE_FIXED_FF,
                        help=f"estimated wire load of every net in fF (default {WIRE_FIXED_FF:g})")
    parser.add_argument("--wire-per-pin", type=float, default=WIRE_PER_PIN_FF,
                        help=f"estimated wire load added for each input pin on a net in fF (default {WIRE_PER_PIN_FF:g})")
    arguments = parser.parse_args()

    try:
        order = arguments.ports.split(",") if arguments.ports else None
        text = convert(arguments.netlist, arguments.library, arguments.top, order, arguments.clock,
                       arguments.clock_fanout, arguments.wire_fixed, arguments.wire_per_pin)
    except (OSError, NetlistError, KeyError, TypeError, AttributeError) as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1

    with open(arguments.output, "w") as handle:
        handle.write(text)
    count = sum(1 for line in text.splitlines() if line.startswith("x"))
    loads = sum(1 for line in text.splitlines() if line.startswith("cw_"))
    print(f"netlist_to_spice: wrote {arguments.output} with {count} cells and {loads} estimated wire loads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
