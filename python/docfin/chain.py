"""The whole converter as a deck around docfin_core, for command benches."""

import re

import numpy as np

from .decode import STAGE_BITS, LO, M0, HI, decode_word, word_of
from .stimulus import FIRST_EDGE, PERIOD

CORE = "spice/docfin_core.spice"

# Comparator input nodes inside the core, by bit of C[14:0]
COMPARATOR_INPUTS = {LO: ("a1p", "a1n"), M0: ("a4p", "a4n"), HI: ("a7p", "a7n")}
for stage, bits in enumerate(STAGE_BITS):
    for folder, bit in enumerate(bits):
        COMPARATOR_INPUTS[bit] = (f"s{stage}f{folder}p", f"s{stage}f{folder}n")


def core_text(path=CORE):
    """The top-level subcircuit without its .include lines; the cells come from elsewhere."""
    with open(path) as stream:
        return "".join(line for line in stream if not line.lower().startswith(".include"))


def core_ports(path=CORE):
    text = core_text(path)
    match = re.search(r"(?im)^\.subckt\s+docfin_core\s+(.*)$", text)
    if not match:
        raise ValueError(f"{path} defines no docfin_core")
    return match.group(1).split()


def instance(nodes, path=CORE):
    """An xdut line that connects the core's ports by name; every port must be given."""
    ports = core_ports(path)
    missing = [port for port in ports if port.lower() not in nodes]
    if missing:
        raise ValueError(f"no bench node for the core ports {missing}")
    return "xdut " + " ".join(nodes[port.lower()] for port in ports) + " docfin_core"


def core_deck(title, header, netlist, vdd, stimulus, trims):
    """A deck of the whole core for a bench that runs track-mode ramps and then a clocked run.

    The stimulus lines drive srcp and srcn and hold a source vselect, high in track mode; each
    input is fed through 25 ohm, each reference through 100 ohm, the clock through 50 ohm and
    TRACK through 1 kohm. trims gives each trim bit the value text of its source, fed through
    1 kohm. Each comparator output carries 10 fF.
    """
    nodes = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "vrefp": "vrefp", "vrefn": "vrefn",
             "clk": "clk", "track": "track"}
    nodes |= {f"trim{bit}": f"trim{bit}" for bit in range(5)}
    nodes |= {f"c{bit}": f"c{bit}" for bit in range(15)}
    lines = [f"* {title}", f".include {header}", f".include {netlist}", core_text(), f"vdd vdd 0 {vdd}"]
    lines += stimulus
    lines += ["rsrcp srcp inp 25", "rsrcn srcn inn 25",
              "vrefp vrefps 0 0.55", "vrefn vrefns 0 0.05", "rrefp vrefps vrefp 100", "rrefn vrefns vrefn 100",
              # The clock waits a second, so the ramps carry no clock breakpoints; start_clock moves it in.
              f"vclk clks 0 pulse(0 {vdd} 1 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
              "rclk clks clk 50",
              f"vtrack tracks 0 dc {vdd}", "rtrack tracks track 1k"]
    for bit in range(5):
        lines += [f"vtrim{bit} trims{bit} 0 {trims[bit]}", f"rtrim{bit} trims{bit} trim{bit} 1k"]
    lines += [f"cl{bit} c{bit} 0 10f" for bit in range(15)]
    lines.append(instance(nodes))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def start_clock(session, vdd):
    """Turns a core deck from track mode to the clocked run: TRACK and vselect low, and the
    clock's first rising edge at FIRST_EDGE."""
    session.command("alter vtrack dc = 0")
    session.command("alter vselect dc = 0")
    session.command(f"alter @vclk[pulse] = [ 0 {vdd} {FIRST_EDGE - 50e-12:.4e} 100p 100p "
                    f"{PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e} ]")


def comparator_vectors():
    return [f"v(xdut.{node})" for pair in COMPARATOR_INPUTS.values() for node in pair]


def dc_codes(vectors):
    """Codes of a DC sweep from the signs of the fifteen comparator inputs."""
    count = len(next(iter(vectors.values())))
    bits = np.zeros((count, 15), dtype=int)
    for bit, (positive, negative) in COMPARATOR_INPUTS.items():
        bits[:, bit] = vectors[f"v(xdut.{positive})"] > vectors[f"v(xdut.{negative})"]
    return np.array([decode_word(word_of(row))[0] for row in bits])


def transition(x, codes, below, target):
    """Input at which the codes step from at most `below` to above it, nearest the target.

    Linear between the two sweep points around the step. None when there is no step.
    """
    x = np.asarray(x, dtype=float)
    codes = np.asarray(codes)
    if x.size != codes.size or x.size < 2:
        raise ValueError("a transition needs a sweep of at least two points with one code each")
    order = np.argsort(x)
    x, codes = x[order], codes[order]
    steps = [i for i in range(1, x.size) if codes[i - 1] <= below < codes[i]]
    if not steps:
        return None
    places = [(x[i - 1] + x[i]) / 2 for i in steps]
    return min(places, key=lambda place: abs(place - target))
