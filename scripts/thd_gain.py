#!/usr/bin/env python3
"""Dither gain on the seed worst without dither, from sign-off's values table."""

import argparse
import csv
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

PLAIN_ROW = "thd_plain"
GAIN_ROW = "thd_gain"
MIN_GAIN_DB = 6.0
COLUMNS = ["row", "where", "value"]
WHERE = re.compile(r"^(?P<corner>\w+) sample (?P<seed>\d+)$")


class BadTable(Exception):
    pass


def read_rows(path, names):
    """Return {row: {corner: {seed: value}}} for the named rows."""
    path = Path(path)
    if not path.is_file():
        raise BadTable(f"{path}: no such file")

    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(column not in reader.fieldnames for column in COLUMNS):
            raise BadTable(f"{path}: expected the columns {', '.join(COLUMNS)}, got {reader.fieldnames}")

        # Keep the two rows, and refuse a line of theirs that can't be read.
        table = {name: defaultdict(dict) for name in names}
        for number, line in enumerate(reader, 2):
            if line["row"] not in table:
                continue
            where = WHERE.match(line["where"] or "")
            if not where:
                raise BadTable(f"{path}:{number}: '{line['where']}' names no corner and sample")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise BadTable(f"{path}:{number}: {line['row']} at {line['where']} has no number ('{line['value']}')") from None
            if not math.isfinite(value):
                raise BadTable(f"{path}:{number}: {line['row']} at {line['where']} is {value}")
            corner, seed = where["corner"], int(where["seed"])
            if seed in table[line["row"]][corner]:
                raise BadTable(f"{path}:{number}: {line['row']} at {line['where']} is given twice")
            table[line["row"]][corner][seed] = value
    return table


def judge_corner(plain, gain):
    """Return the seeds worst without dither, and the least gain among them."""
    if not plain:
        raise BadTable("no undithered THD")
    if set(plain) != set(gain):
        missing = sorted(set(plain) ^ set(gain))
        raise BadTable(f"the two rows cover different seeds (seeds {missing})")
    worst = max(plain.values())
    seeds = sorted(seed for seed, value in plain.items() if value == worst)
    return seeds, min(gain[seed] for seed in seeds)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--corners", default="tt,slow,fast", help="corners that must be there")
    parser.add_argument("--samples", type=int, default=20, help="seeds that each corner must have")
    args = parser.parse_args(argv)

    print(f"thd_gain: reading {args.values}")
    failed = False
    try:
        table = read_rows(args.values, [PLAIN_ROW, GAIN_ROW])
        for corner in args.corners.split(","):
            plain = table[PLAIN_ROW].get(corner, {})
            gain = table[GAIN_ROW].get(corner, {})
            if len(plain) != args.samples:
                raise BadTable(f"{corner}: {len(plain)} seeds of {PLAIN_ROW}, expected {args.samples}")
            seeds, least = judge_corner(plain, gain)

            # Judge the seed worst without dither, as the specification does.
            verdict = "met" if least >= MIN_GAIN_DB else "MISSED"
            failed |= least < MIN_GAIN_DB
            names = ", ".join(str(seed) for seed in seeds)
            print(f"thd_gain: {corner}: seed {names} is worst without dither at {plain[seeds[0]]:.2f} dBc, "
                  f"gains {least:.2f} dB with dither, at least {MIN_GAIN_DB:g} dB: {verdict}")
    except BadTable as error:
        print(f"thd_gain: FAILED: {error}", file=sys.stderr)
        return 1

    print("thd_gain: FAILED" if failed else "thd_gain: passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
