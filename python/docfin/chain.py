"""The whole converter as a deck around docfin_core, for command benches."""

import re

import numpy as np

from .decode import STAGE_BITS, LO, M0, HI, decode_word, word_of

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
