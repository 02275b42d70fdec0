"""Reduce Magic's flat capacitance extraction of a drawn cell to the netlist that the benches simulate."""

import argparse
import collections
import sys

SUPPLIES = ("VDD", "VSS")
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION = ("as", "ad", "ps", "pd")


class ExtractionError(Exception):
    pass


def value(text):
    text = text.lower()
    if text and text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def logical_lines(lines):
    joined = []
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith("+"):
            if not joined:
                raise ExtractionError("a continuation line opens the file")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def transistor(fields):
    """Terminals, model and parameters of a transistor line, drain and source in name order."""
    drain, gate, source, body, model = fields[1:6]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise ExtractionError(f"parameter without a value: {item}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise ExtractionError(f"{fields[0]} has no {key}")
    if source < drain:
        drain, source = source, drain
        params["as"], params["ad"] = params["ad"], params["as"]
        params["ps"], params["pd"] = params["pd"], params["ps"]
    return (drain, gate, source, body, model, params["w"], params["l"]), params


def reduce(lines, limit, ground):
    """The reduced lines, and counts for the summary."""
    counts = collections.Counter()
    fingers = collections.OrderedDict()
    grounded = collections.defaultdict(float)
    body = []
    header = None
    ended = False
    total = 0.0
    moved = 0.0

    for line in logical_lines(lines):
        fields = line.split()
        if not fields or line.startswith("*"):
            body.append(line)
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if header is not None:
                raise ExtractionError("more than one subcircuit")
            header = line
        elif word == ".ends":
            ended = True
        elif word.startswith("c") and len(fields) == 4:
            first, second, capacitance = fields[1], fields[2], value(fields[3])
            total += capacitance
            counts["capacitors"] += 1
            if first in SUPPLIES or second in SUPPLIES or capacitance >= limit:
                body.append(line)
            else:
                grounded[first] += capacitance
                grounded[second] += capacitance
                moved += capacitance
                counts["coupling moved"] += 1
        elif word.startswith("x") and len(fields) >= 6 and "fet" in fields[5]:
            counts["transistors"] += 1
            if len(set(fields[1:5])) == 1:
                counts["shorted dropped"] += 1
                continue
            key, params = transistor(fields)
            fingers.setdefault(key, []).append(params)
        elif word.startswith("x") and len(fields) >= 4:
            model = next((i for i, field in enumerate(fields) if field.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise ExtractionError(f"unread line: {line}")
            if model > 2 and len(set(fields[1:model])) == 1:
                counts["shorted dropped"] += 1
                continue
            body.append(line)
        else:
            raise ExtractionError(f"unread line: {line}")

    if header is None or not ended:
        raise ExtractionError("no complete subcircuit")
    if total <= 0:
        raise ExtractionError("no capacitance in the extraction")

    # MERGED FINGERS
    merged = []
    for index, (key, members) in enumerate(fingers.items()):
        drain, gate, source, bulk, model, width, length = key
        count = len(members)
        means = " ".join(f"{name}={sum(value(m[name]) for m in members) / count:.6g}" for name in JUNCTION)
        merged.append(f"xm{index} {drain} {gate} {source} {bulk} {model} w={width} l={length} {means} m={count} mult={count}")

    # COUPLING TAKEN TO GROUND
    grounds = [f"cg{index} {net} {ground} {capacitance:.6g}"
               for index, (net, capacitance) in enumerate(sorted(grounded.items()))]

    counts["transistors out"] = len(merged)
    counts["moved fF"] = moved * 1e15
    counts["total fF"] = total * 1e15
    return [header] + body + merged + grounds + [".ends"], counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--coupling-below", type=float, default=1e-15,
                        help="coupling capacitors between two signal nets under this value go to ground (F)")
    parser.add_argument("--ground", default="VSS")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.source) as handle:
            lines, counts = reduce(handle.readlines(), arguments.coupling_below, arguments.ground)
    except (OSError, ValueError, ExtractionError) as error:
        print(f"error: {arguments.source}: {error}", file=sys.stderr)
        return 1

    note = (f"* Generated by scripts/reduce_extraction.py from {arguments.source}: parallel fingers merged, "
            f"shorted dummies dropped, coupling under {arguments.coupling_below * 1e15:g} fF taken to {arguments.ground}")
    with open(arguments.target, "w") as handle:
        handle.write("\n".join([note] + lines) + "\n")
    print(f"{arguments.target}: {counts['transistors']} transistors to {counts['transistors out']} "
          f"({counts['shorted dropped']} shorted dropped), {counts['coupling moved']} of {counts['capacitors']} "
          f"capacitors to ground, {counts['moved fF']:.0f} of {counts['total fF']:.0f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
