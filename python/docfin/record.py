"""Codes of a clocked transistor record, read from the comparator latches."""

import numpy as np

from .decode import STAGE_BITS, LO, M0, HI, decode_word, word_of
from .measure import CaptureError, load_capture, logic_levels, sample

SOURCE = ("v(srcp)", "v(srcn)")
REFERENCES = ("v(vrefp)", "v(vrefn)")
SUPPLY = "v(vdd)"
BITS = tuple(f"v(c{i})" for i in range(15))
COLUMNS = ("time",) + SOURCE + REFERENCES + (SUPPLY,) + BITS

# Latch read-out delay behind each stage's sampling edge, in half periods
STAGE_OF_BIT = {LO: 0, M0: 0, HI: 0}
for stage, bits in enumerate(STAGE_BITS):
    for bit in bits:
        STAGE_OF_BIT[bit] = stage
LATCH_SETTLE = 0.5e-9


def read_times(first, period, count):
    """Instant at which each comparator bit of each sample is read: array [sample, bit]."""
    edges = first + period * np.arange(count)
    offsets = np.array([(STAGE_OF_BIT[bit] + 2) * period / 2 + LATCH_SETTLE for bit in range(15)])
    return edges[:, None] + offsets[None, :]


def convert(path, first, period, count):
    """Decode a capture into codes, flags, the sampling edges and record facts."""
    data = load_capture(path, COLUMNS)
    time = data["time"]
    supply = float(np.median(data[SUPPLY]))
    if not 1.0 < supply < 2.5:
        raise CaptureError(f"capture {path} has a supply of {supply:.3f} V")

    times = read_times(first, period, count)
    bits = np.zeros((count, 15), dtype=int)
    undecided = 0
    for bit in range(15):
        levels, unsure = logic_levels(sample(time, data[BITS[bit]], times[:, bit]), supply)
        bits[:, bit] = levels
        undecided += unsure

    codes, flags = zip(*(decode_word(word_of(row)) for row in bits))
    edges = first + period * np.arange(count)
    full_scale = 2 * float(np.mean(data[REFERENCES[0]] - data[REFERENCES[1]]))

    def source(instants):
        return sample(time, data[SOURCE[0]] - data[SOURCE[1]], instants)

    return {
        "codes": np.array(codes),
        "flags": np.array(flags),
        "bits": bits,
        "edges": edges,
        "source": source,
        "full_scale": full_scale,
        "undecided": undecided,
    }
