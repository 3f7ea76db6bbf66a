#!/usr/bin/env python3
"""Pendith tone table"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "model"))
import fits  # noqa: E402

CENTRE = 255.5
AMPLITUDE = 127.75
PHASE = 0.1
LOWEST_CODE = 128
HIGHEST_CODE = 383
REST_CODE = 256
HARMONICS = range(2, 6)

CLOCK = 16e6
FILTER_HZ = 148e3
FILTER_Q = 1 / math.sqrt(2)

# Filters that the preamble must suit, a spread wider than the corners' 124 to 181 kHz
LEAD_FILTERS_HZ = (115e3, 124e3, 135e3, 148e3, 165e3, 181e3, 195e3)
LEAD_FILTERS_Q = (0.67, FILTER_Q, 0.745)
LEAD_CLOCKS = (0, 4, 8, 12, 16)
LEAD_REFERENCE = 16e-6

# Stop the rounding search once the table's floor is this far down
FLOOR_TARGET_DB = -120
SEARCH_STEPS = 200
BLOCK_ROWS = 1000


class ToneTableError(Exception):
    pass


def ideal_sine(clocks):
    return CENTRE + AMPLITUDE * np.sin(2 * math.pi * np.arange(clocks) / clocks + PHASE)


def plain_table(clocks):
    return np.floor(ideal_sine(clocks) + 0.5).astype(int)


def hold_filter_gain(frequency, f0=FILTER_HZ, q=FILTER_Q, clock=CLOCK):
    """Gain of the Butterworth filter behind a hold at the clock."""
    ratio = frequency / f0
    return abs(1 / (1 - ratio**2 + 1j * ratio / q)) * abs(np.sinc(frequency / clock))


def floor_db(codes, filtered=False):
    """THD of harmonics 2 to 5 of a table's quantization error against its fundamental."""
    codes = np.asarray(codes, dtype=float)
    clocks = len(codes)
    if clocks < 2 * max(HARMONICS) + 2:
        raise ToneTableError(f"a table of {clocks} codes can't carry harmonic {max(HARMONICS)}")

    # Take the harmonics from the error, so the ideal sine adds none
    error = np.fft.fft(codes - ideal_sine(clocks)) / clocks * 2
    fundamental = abs(np.fft.fft(codes)[1]) / clocks * 2
    tone_hz = CLOCK / clocks
    weights = {order: hold_filter_gain(order * tone_hz) / hold_filter_gain(tone_hz) if filtered else 1.0
               for order in range(1, max(HARMONICS) + 1)}
    power = sum((abs(error[order]) * weights[order]) ** 2 for order in HARMONICS)
    if power <= 0:
        return -math.inf
    return 10 * math.log10(power / fundamental**2)


def flip_groups(clocks):
    """Samples flipped together, and the code range each may take.

    With an even count the table keeps its half-wave symmetry about 255.5
    (code n + N/2 = 511 - code n), so each flip takes a sample and its partner
    and the even harmonics stay exactly zero.
    """
    ideal = ideal_sine(clocks)
    low = np.floor(ideal).astype(int)
    allowed = (low >= LOWEST_CODE) & (low + 1 <= HIGHEST_CODE)
    if clocks % 2 == 0:
        half = clocks // 2
        groups = [(n, n + half) for n in range(half) if allowed[n] and allowed[n + half]]
    else:
        groups = [(n,) for n in range(clocks) if allowed[n]]
    return groups, low


def harmonic_vector(error, clocks):
    """Real and imaginary parts of the error's DFT sums at harmonics 2 to 5."""
    orders = np.array(list(HARMONICS))
    basis = np.exp(-2j * math.pi * np.outer(orders, np.arange(clocks)) / clocks)
    sums = basis @ error
    return np.concatenate([sums.real, sums.imag])


def best_double_move(residual, pairs, pair_moves):
    """The two disjoint pairs of groups whose flips leave the smallest residual."""
    best = (math.inf, None)
    shifted = residual + pair_moves
    shifted_norm = np.sum(shifted**2, axis=1)
    move_norm = np.sum(pair_moves**2, axis=1)
    for start in range(0, len(pairs), BLOCK_ROWS):
        rows = slice(start, start + BLOCK_ROWS)
        cost = (shifted_norm[rows, None] + move_norm[None, :] + 2 * shifted[rows] @ pair_moves.T).ravel()

        # Pass over a choice that takes one group twice, which would undo its own flip
        while True:
            flat = int(np.argmin(cost))
            first, second = pairs[start + flat // len(pairs)], pairs[flat % len(pairs)]
            if len(set(first) | set(second)) == 4 or not math.isfinite(cost[flat]):
                break
            cost[flat] = math.inf
        if cost[flat] < best[0]:
            best = (cost[flat], (*first, *second))
    return best


def nulled_table(clocks):
    """The plain table with the rounding of chosen samples flipped, so that the quantization
    error carries no harmonic 2 to 5 over the period.

    The search is greedy and deterministic: each step takes the flip of one or two groups,
    or failing those of four, that most reduces the error's harmonics.
    """
    codes = plain_table(clocks)
    ideal = ideal_sine(clocks)
    groups, low = flip_groups(clocks)
    if not groups:
        raise ToneTableError(f"no sample of the {clocks}-code table can be rounded the other way")
    count = len(groups)
    upper, lower = np.triu_indices(count, 1)
    pairs = np.column_stack([upper, lower])
    fundamental = AMPLITUDE * clocks / 2
    target = (10 ** (FLOOR_TARGET_DB / 20) * fundamental) ** 2

    # Move each group to its other rounding
    def moves():
        columns = []
        for group in groups:
            step = np.zeros(clocks)
            for n in group:
                step[n] = 2 * low[n] + 1 - 2 * codes[n]
            columns.append(harmonic_vector(step, clocks))
        return np.array(columns)

    for _ in range(SEARCH_STEPS):
        residual = harmonic_vector(codes - ideal, clocks)
        present = np.sum(residual**2)
        if present < target:
            break
        single = moves()
        pair_moves = single[upper] + single[lower]
        options = []
        costs = np.sum((residual + single) ** 2, axis=1)
        options.append((costs.min(), (int(np.argmin(costs)),)))
        costs = np.sum((residual + pair_moves) ** 2, axis=1)
        options.append((costs.min(), tuple(int(n) for n in pairs[np.argmin(costs)])))
        cost, chosen = min(options)
        if cost >= present and count >= 4:
            cost, chosen = best_double_move(residual, pairs, pair_moves)
        if chosen is None or cost >= present:
            break
        for index in chosen:
            for n in groups[index]:
                codes[n] = 2 * low[n] + 1 - codes[n]
    return codes


def periodic_state(transition, hold, codes):
    """Filter states at the start of every clock of the periodic steady state."""
    total = np.eye(2)
    state = np.zeros(2)
    for code in codes:
        state = transition @ state + hold * code
        total = transition @ total
    state = np.linalg.solve(np.eye(2) - total, state)
    states = []
    for code in codes:
        states.append(state)
        state = transition @ state + hold * code
    return np.array(states)


def lead_filters():
    filters = []
    for f0 in LEAD_FILTERS_HZ:
        for q in LEAD_FILTERS_Q:
            transition, hold = fits.hold_equivalent(f0, q, CLOCK)
            filters.append((transition, hold, 2 * q / (2 * math.pi * f0)))
    return filters


def lead_system(filters, clocks):
    """Every filter's end state from rest at midscale, its response to each preamble code, and
    its weight, the decay of its start transient at the reference time."""
    rows = []
    rest = []
    for transition, hold, _ in filters:
        columns = []
        power = np.eye(2)
        for _ in range(clocks):
            columns.append(power @ hold)
            power = transition @ power
        rows.append(np.array(columns[::-1]).reshape(clocks, 2).T)
        rest.append(power @ np.array([REST_CODE, 0.0]))
    weights = np.repeat([math.exp(-LEAD_REFERENCE / tau) for _, _, tau in filters], 2)
    return np.vstack(rows), np.concatenate(rest), weights


def fit_lead(system, targets):
    """Codes of a preamble that bring the filters near their targets, by coordinate descent on whole codes."""
    matrix, rest, weights = system
    clocks = matrix.shape[1]
    matrix = weights[:, None] * matrix
    gram = matrix.T @ matrix
    drive = matrix.T @ (weights * (targets - rest))
    lead = np.full(clocks, float(REST_CODE))
    for _ in range(100):
        changed = False
        for n in range(clocks):
            best = (drive[n] - gram[n] @ lead + gram[n, n] * lead[n]) / gram[n, n]
            best = min(HIGHEST_CODE, max(LOWEST_CODE, round(best)))
            if best != lead[n]:
                lead[n] = best
                changed = True
        if not changed:
            break
    return lead.astype(int)


def lead_mismatch(system, targets, lead):
    """Distance of each filter's state, after the preamble from rest, from the tone's own trajectory."""
    matrix, rest, _ = system
    error = matrix @ np.asarray(lead, dtype=float) + rest - targets
    return np.hypot(error[0::2], error[1::2])


def lead_in(codes):
    """The table's start index and a short preamble from rest at midscale that leave the least
    start transient, judged on the worst filter at the reference time after the preamble begins."""
    filters = lead_filters()
    steady = [periodic_state(transition, hold, codes) for transition, hold, _ in filters]
    taus = np.array([tau for _, _, tau in filters])
    best = (math.inf, 0, np.zeros(0, dtype=int))
    for clocks in LEAD_CLOCKS:
        system = lead_system(filters, clocks)
        decay = np.exp(-(LEAD_REFERENCE - clocks / CLOCK) / taus)
        for start in range(len(codes)):
            targets = np.concatenate([states[start] for states in steady])
            lead = fit_lead(system, targets) if clocks else np.zeros(0, dtype=int)
            remaining = (lead_mismatch(system, targets, lead) * decay).max()
            if remaining < best[0]:
                best = (remaining, start, lead)
    return best[1], best[2]


def start_transient(codes, start, lead, f0):
    """Start transient in codes, from rest at midscale through the preamble, on one Butterworth filter."""
    transition, hold = fits.hold_equivalent(f0, FILTER_Q, CLOCK)
    system = lead_system([(transition, hold, 1.0)], len(lead))
    return float(lead_mismatch(system, periodic_state(transition, hold, codes)[start], lead)[0])


def write_table(path, codes, start, lead):
    lines = [f"// Pendith tone table, {len(codes)} codes a period, played from code {start} after {len(lead)} preamble codes",
             f"// clocks {len(codes)}", f"// start {start}", f"// lead {len(lead)}"]
    lines += [f"{int(code):03x}" for code in list(lead) + list(codes)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Return the period, the start index and the preamble of a table file."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ToneTableError(f"cannot read {path}: {error}") from None
    header = {}
    words = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("//"):
            fields = text[2:].split()
            if len(fields) == 2 and fields[0] in ("clocks", "start", "lead"):
                try:
                    header[fields[0]] = int(fields[1])
                except ValueError:
                    raise ToneTableError(f"{path}:{number}: '{text}' holds no whole number") from None
            continue
        if not text:
            continue
        try:
            words.append(int(text, 16))
        except ValueError:
            raise ToneTableError(f"{path}:{number}: '{text}' is not a hex code") from None
    missing = [key for key in ("clocks", "start", "lead") if key not in header]
    if missing:
        raise ToneTableError(f"{path} gives no {', '.join(missing)}")
    clocks, start, lead = header["clocks"], header["start"], header["lead"]
    if clocks < 2 * max(HARMONICS) + 2 or lead < 0 or not 0 <= start < clocks:
        raise ToneTableError(f"{path}: a period of {clocks}, a start of {start} and a preamble of {lead} don't fit")
    if len(words) != lead + clocks:
        raise ToneTableError(f"{path} holds {len(words)} codes, not {lead} preamble codes and a period of {clocks}")
    codes = np.array(words, dtype=int)
    if codes.min() < LOWEST_CODE or codes.max() > HIGHEST_CODE:
        raise ToneTableError(f"{path} reaches codes {codes.min()} to {codes.max()}, outside {LOWEST_CODE} to {HIGHEST_CODE}")
    return {"codes": codes[lead:], "start": start, "lead": codes[:lead]}


def write_include(path, table_path, clocks, start, lead):
    Path(path).write_text(
        "// Pendith tone table's place and sizes\n"
        f"localparam string TONE_FILE = \"{Path(table_path).resolve()}\";\n"
        f"localparam int TONE_CLOCKS = {clocks};\n"
        f"localparam int TONE_START = {start};\n"
        f"localparam int LEAD_CLOCKS = {lead};\n")


def report(name, codes):
    print(f"{name} table: floor {floor_db(codes):.1f} dBc, {floor_db(codes, filtered=True):.1f} dBc after the filter")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=320, help="codes a tone period (320 for 50 kHz at 16 MHz)")
    parser.add_argument("--table", help="write the nulled table to this $readmemh file")
    parser.add_argument("--include", help="write the SystemVerilog include that names the table file")
    parser.add_argument("--check", help="read a table file and print its floor, writing nothing")
    args = parser.parse_args(argv)
    try:
        if args.check:
            table = read_table(args.check)
            report(f"{args.check}: {len(table['codes'])}-code", table["codes"])
            print(f"{args.check}: start {table['start']}, {len(table['lead'])} preamble codes")
            return 0
        if args.clocks < 2 * max(HARMONICS) + 2:
            raise ToneTableError(f"a table of {args.clocks} codes can't carry harmonic {max(HARMONICS)}")
        if args.include and not args.table:
            raise ToneTableError("--include names the table file, so it needs --table")

        # Null the table's harmonics 2 to 5
        print(f"tone table: {args.clocks} codes a period, {CLOCK / args.clocks * 1e-3:.4g} kHz")
        plain = plain_table(args.clocks)
        nulled = nulled_table(args.clocks)
        report("plain", plain)
        report("nulled", nulled)
        print(f"nulled table: {int(np.sum(nulled != plain))} of {args.clocks} samples rounded the other way,"
              f" codes {nulled.min()} to {nulled.max()}")

        # Choose the start and preamble that settle soonest
        start, lead = lead_in(nulled)
        print(f"start at code {start} after a preamble of {len(lead)} codes {' '.join(str(code) for code in lead)}")
        for f0 in (124e3, FILTER_HZ, 181e3):
            print(f"start transient at {f0 * 1e-3:.0f} kHz: {start_transient(nulled, 0, [], f0):.1f} codes from code 0,"
                  f" {start_transient(nulled, start, lead, f0):.1f} codes with this start")

        # Write the table and its include
        if args.table:
            write_table(args.table, nulled, start, lead)
            read_table(args.table)
            print(f"wrote {args.table}")
        if args.include:
            write_include(args.include, args.table, args.clocks, start, len(lead))
            print(f"wrote {args.include}")
    except ToneTableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
