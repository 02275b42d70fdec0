"""Clock coupling and wire capacitance of the P/N signal pairs in a Magic extraction, raw or reduced."""

import argparse
import collections
import re
import sys

from reduce_extraction import ExtractionError, logical_lines, value

CLOCKS = ("TRK", "TRKB", "EQB")
SUPPLIES = ("VDD", "VSS")

# the two sides of a pair differ in one of these spellings (net names in upper case)
SIDES = [
    (re.compile(r"^(.*)P$"), "N"),
    (re.compile(r"^(.*)SLEFT$"), "SRIGHT"),
    (re.compile(r"^(.*)SINP$"), "SREFP"),
    (re.compile(r"^(.*)SINN$"), "SREFN"),
]


def read(lines):
    """Capacitance between every two nets (F), keyed by the sorted pair of upper-case names."""
    coupling = collections.defaultdict(float)
    header = ended = False
    for line in logical_lines(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if header:
                raise ExtractionError("more than one subcircuit")
            header = True
        elif word == ".ends":
            ended = True
        elif not header or ended:
            raise ExtractionError(f"outside the subcircuit: {line}")
        elif word.startswith("c") and len(fields) == 4:
            first, second = fields[1].upper(), fields[2].upper()
            capacitance = value(fields[3])
            if capacitance < 0 or first == second:
                raise ExtractionError(f"unread capacitor: {line}")
            coupling[tuple(sorted((first, second)))] += capacitance
        elif word.startswith("x") and len(fields) >= 4:
            continue
        else:
            raise ExtractionError(f"unread line: {line}")

    if not header or not ended:
        raise ExtractionError("no complete subcircuit")
    if not coupling:
        raise ExtractionError("no capacitor in the extraction")
    return coupling


def pairs(nets):
    found = []
    for net in sorted(nets):
        for pattern, other in SIDES:
            match = pattern.match(net)
            if match and match.group(1) + other in nets:
                found.append((net, match.group(1) + other))
    return found


def between(coupling, first, second):
    return coupling.get(tuple(sorted((first, second))), 0.0)


def totals(coupling):
    total = collections.defaultdict(float)
    for (first, second), capacitance in coupling.items():
        total[first] += capacitance
        total[second] += capacitance
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction")
    parser.add_argument("--clock", action="append", help="clock net (repeatable), TRK, TRKB and EQB when none is given")
    parser.add_argument("--max-difference", type=float, help="exit 1 when a pair's two couplings to a clock differ by more (fF)")
    parser.add_argument("--max-coupling", type=float, help="exit 1 when a clock couples more to any net of a pair (fF)")
    arguments = parser.parse_args(argv)
    clocks = [clock.upper() for clock in arguments.clock or CLOCKS]

    try:
        with open(arguments.extraction) as handle:
            coupling = read(handle.readlines())
    except (OSError, UnicodeDecodeError, ValueError, ExtractionError) as error:
        print(f"error: {arguments.extraction}: {error}", file=sys.stderr)
        return 2

    total = totals(coupling)
    missing = [clock for clock in clocks if clock not in total]
    if missing:
        print(f"error: {arguments.extraction}: no capacitor on {', '.join(missing)}", file=sys.stderr)
        return 2
    signal = {net for net in total if net not in SUPPLIES and net not in clocks}
    found = pairs(signal)
    if not found:
        print(f"error: {arguments.extraction}: no P/N signal pair", file=sys.stderr)
        return 2

    # COUPLING TABLE
    failures = []
    largest = {clock: 0.0 for clock in clocks}
    print(f"{'clock':6} {'first':18} {'second':18} {'first fF':>9} {'second fF':>9} {'diff fF':>8}")
    for clock in clocks:
        for first, second in found:
            a = between(coupling, clock, first) * 1e15
            b = between(coupling, clock, second) * 1e15
            flags = []
            if arguments.max_difference is not None and abs(a - b) > arguments.max_difference:
                flags.append("difference")
            if arguments.max_coupling is not None and max(a, b) > arguments.max_coupling:
                flags.append("coupling")
            largest[clock] = max(largest[clock], abs(a - b))
            print(f"{clock:6} {first:18} {second:18} {a:9.3f} {b:9.3f} {a - b:8.3f} {' '.join(flags)}".rstrip())
            failures += [(clock, first, second, flag) for flag in flags]

    # WIRE TOTALS
    print()
    print(f"{'first':18} {'second':18} {'first fF':>9} {'second fF':>9} {'ratio':>6}")
    for first, second in found:
        a, b = total[first] * 1e15, total[second] * 1e15
        print(f"{first:18} {second:18} {a:9.2f} {b:9.2f} {a / b if b else float('inf'):6.3f}")

    # FIGURES
    print()
    for clock in clocks:
        print(f"{clock.lower()}_largest_difference_ff = {largest[clock]:.3f}")
    print(f"largest_difference_ff = {max(largest.values()):.3f}")

    if failures:
        print(f"{len(failures)} pair couplings over the bound", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
