#!/usr/bin/env python3
"""Endpoint INL of the two DAC channels from their bit currents."""

import math
import sys
from pathlib import Path

BITS = 8
CURRENT_FILE = "bit_currents.txt"
NAMES = ["off"] + [f"{channel}{bit}" for channel in "ab" for bit in range(BITS)]


class BadInput(Exception):
    pass


def read_currents(path):
    path = Path(path)
    if path.is_dir():
        path = path / CURRENT_FILE
    if not path.is_file():
        raise BadInput(f"{path}: no such file")

    # Read one "name current" pair a line, and refuse anything else.
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES:
            raise BadInput(f"{path}:{number}: expected a bit name and a current, got '{line}'")
        if words[0] in currents:
            raise BadInput(f"{path}:{number}: {words[0]} is given twice")
        try:
            value = float(words[1])
        except ValueError:
            raise BadInput(f"{path}:{number}: '{words[1]}' is not a number") from None
        if not math.isfinite(value):
            raise BadInput(f"{path}:{number}: {words[0]} is {value}")
        currents[words[0]] = value

    missing = [name for name in NAMES if name not in currents]
    if missing:
        raise BadInput(f"{path}: missing {', '.join(missing)}")
    return currents


def inl_curve(weights):
    """INL in LSB of every code, against the line through codes 0 and full scale."""
    full_scale = 2**BITS - 1
    lsb = sum(weights) / full_scale
    if not lsb > 0:
        raise BadInput(f"full-scale current {sum(weights):g} is not positive")

    curve = []
    for code in range(full_scale + 1):
        current = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        curve.append(current / lsb - code)
    return curve


def channel_inl(weights):
    """Largest |INL| in LSB over every code."""
    return max(abs(error) for error in inl_curve(weights))


def channel_dnl(weights):
    """Largest |DNL| in LSB over every step of one code, against the endpoint LSB."""
    curve = inl_curve(weights)
    return max(abs(high - low) for low, high in zip(curve, curve[1:]))


def main(argv):
    if len(argv) != 2:
        print("usage: inl.py RUN_FOLDER_OR_FILE", file=sys.stderr)
        return 2
    try:
        currents = read_currents(argv[1])

        # Take each bit's weight above the current that flows with every bit off.
        weights = {channel: [currents[f"{channel}{bit}"] - currents["off"] for bit in range(BITS)] for channel in "ab"}
        print(f"read {len(currents)} currents from {argv[1]}")
        inl = {channel: channel_inl(weights[channel]) for channel in "ab"}
        dnl = {channel: channel_dnl(weights[channel]) for channel in "ab"}
    except BadInput as error:
        print(f"inl.py: {error}", file=sys.stderr)
        return 1

    unit = (sum(weights["a"]) + sum(weights["b"])) / (2 * (2**BITS - 1))
    print(f"inl_a_lsb = {inl['a']:.5f}")
    print(f"inl_b_lsb = {inl['b']:.5f}")
    print(f"inl_lsb = {max(inl.values()):.5f}")
    print(f"dnl_a_lsb = {dnl['a']:.5f}")
    print(f"dnl_b_lsb = {dnl['b']:.5f}")
    print(f"dnl_lsb = {max(dnl.values()):.5f}")
    print(f"iu_ua = {unit:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
