"""Writes the LVS schematic of a drawn cell without its wire-estimate capacitors:
python3 scripts/make_lvs_netlist.py spice/stage0.spice spice/swfollower.spice build/lvs/stage0.spice"""
import re
import sys
from pathlib import Path

WIRE_ESTIMATE = re.compile(r"cw\S*\s", re.IGNORECASE)


def strip_wire_estimates(text):
    lines = []
    dropping = False
    for line in text.splitlines():
        if line.startswith("+") and dropping:
            continue
        dropping = bool(WIRE_ESTIMATE.match(line))
        if not dropping:
            lines.append(line)
    return lines


def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: make_lvs_netlist.py SOURCE.spice [SUBCIRCUIT.spice ...] OUT.spice")
    *sources, out = arguments
    lines = []
    for source in sources:
        path = Path(source)
        if not path.is_file():
            sys.exit(f"make_lvs_netlist: {source} not found")
        text = path.read_text()
        if ".subckt" not in text.lower():
            sys.exit(f"make_lvs_netlist: {source} holds no .subckt")
        lines += strip_wire_estimates(text)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
