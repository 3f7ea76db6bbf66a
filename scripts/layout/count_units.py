#!/usr/bin/env python3
"""Pendith array unit count"""

import argparse
import re
import sys
from pathlib import Path

BITS = 8
CHANNELS = "ab"
SITES = 34 * 18
UNIT_MODEL = "sg13_lv_nmos"
UNIT_SIZE = {"w": 1.5e-6, "l": 12e-6}
BIT_LINE = re.compile(r"^d[ab][0-7]$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CountError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([munpf]?)", text.lower())
    if not match:
        raise CountError(f"'{text}' is not a size")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_devices(path):
    """Terminals and sizes of every MOS device of the flat extracted array."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CountError(f"cannot read {path}: {error}") from None

    # Join continuation lines
    lines = []
    for number_, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number_, line))

    ports = None
    devices = []
    for where, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1:2] != ["pendith_array"]:
                raise CountError(f"{path}:{where}: the netlist is not the pendith_array cell")
            ports = words[2:]
        elif head in (".ends", ".end"):
            continue
        elif head.startswith("x"):
            if len(words) < 6 or ports is None:
                raise CountError(f"{path}:{where}: unexpected line '{line.strip()}'")
            model = words[5]
            if model != UNIT_MODEL:
                raise CountError(f"{path}:{where}: device {words[0]} is a {model}, not a {UNIT_MODEL}")
            sizes = {}
            for word in words[6:]:
                name, _, value = word.partition("=")
                if not value:
                    raise CountError(f"{path}:{where}: '{word}' is not a parameter")
                sizes[name.lower()] = value
            try:
                size = {name: number(sizes[name]) for name in UNIT_SIZE}
            except KeyError as error:
                raise CountError(f"{path}:{where}: device {words[0]} has no {error.args[0]}") from None
            devices.append({"name": words[0], "terminals": words[1:5], "size": size, "line": where})
        elif head.startswith("c"):
            continue
        else:
            raise CountError(f"{path}:{where}: unexpected line '{line.strip()}'")
    if ports is None:
        raise CountError(f"{path} holds no .subckt pendith_array")
    if not devices:
        raise CountError(f"{path} holds no devices")
    return ports, devices


def count(devices):
    """Units on each bit line and dummies, refusing any device that is neither."""
    lines = {f"d{channel}{bit}": 0 for channel in CHANNELS for bit in range(BITS)}
    dummies = 0
    for device in devices:
        drain, gate, source, bulk = device["terminals"]
        for name, value in UNIT_SIZE.items():
            if abs(device["size"][name] - value) > 1e-3 * value:
                raise CountError(f"device {device['name']} has {name} = {device['size'][name]:.4g} m, not {value:.4g} m")
        if bulk != "vss":
            raise CountError(f"device {device['name']} has its bulk on {bulk}")

        # Take either diffusion as the drain, because the extraction may swap them
        if (drain, gate, source) == ("vss", "vss", "vss"):
            dummies += 1
            continue
        diffusions = sorted((drain, source), key=lambda net: net != "vss")
        if gate != "vbu" or diffusions[0] != "vss" or not BIT_LINE.match(diffusions[1]):
            raise CountError(f"device {device['name']} joins {drain}, {gate}, {source}, which is neither a unit nor a dummy")
        lines[diffusions[1]] += 1
    return lines, dummies


def judge(lines, dummies):
    """Every mismatch against 2^k units a bit line and the rest of the sites as dummies."""
    problems = []
    for line, units in lines.items():
        expected = 2 ** int(line[2:])
        if units != expected:
            problems.append(f"{line} has {units} units, not {expected}")
    expected_dummies = SITES - 2 * (2**BITS - 1)
    if dummies != expected_dummies:
        problems.append(f"the array has {dummies} dummies, not {expected_dummies}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist that signoff extract writes")
    args = parser.parse_args(argv)
    try:
        _, devices = read_devices(args.netlist)
        lines, dummies = count(devices)
    except CountError as error:
        print(f"count_units: error: {error}", file=sys.stderr)
        return 1
    for line, units in lines.items():
        print(f"count_units: {line} {units} units")
    print(f"count_units: {dummies} dummies")
    problems = judge(lines, dummies)
    for problem in problems:
        print(f"count_units: MISSED: {problem}")
    print(f"count_units: {'MISSED' if problems else 'met'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
