"""Codes of a clocked transistor record, read from the comparator latches and from the SystemVerilog decoder."""

import numpy as np

from .decode import STAGE_BITS, LO, M0, HI, decode_word, word_of
from .measure import CaptureError, load_capture, logic_levels, sample

SOURCE = ("v(srcp)", "v(srcn)")
REFERENCES = ("v(vrefp)", "v(vrefn)")
SUPPLY = "v(vdd)"
BITS = tuple(f"v(c{i})" for i in range(15))
COLUMNS = ("time",) + SOURCE + REFERENCES + (SUPPLY,) + BITS
DECODER = tuple(f"v(dout{i})" for i in range(7)) + ("v(ovr)",)

# Latch read-out delay behind each stage's sampling edge, in half periods
STAGE_OF_BIT = {LO: 0, M0: 0, HI: 0}
for stage, bits in enumerate(STAGE_BITS):
    for bit in bits:
        STAGE_OF_BIT[bit] = stage
LATCH_SETTLE = 0.5e-9

# docfin_digital registers sample n's code on the fourth rising edge after its sampling edge
DECODER_LATENCY = 4


def read_times(first, period, count):
    """Instant at which each comparator bit of each sample is read: array [sample, bit]."""
    edges = first + period * np.arange(count)
    offsets = np.array([(STAGE_OF_BIT[bit] + 2) * period / 2 + LATCH_SETTLE for bit in range(15)])
    return edges[:, None] + offsets[None, :]


def decoder_times(first, period, count):
    """Instant at which the decoder's output of each sample is read, half a period after it is registered."""
    return first + period * (np.arange(count) + DECODER_LATENCY + 0.5)


def read_decoder(time, data, first, period, count, supply):
    """Codes, flags and undecided output bits of docfin_digital, from its DOUT and OVR nodes."""
    instants = decoder_times(first, period, count)
    outputs = np.zeros((count, 8), dtype=int)
    undecided = np.zeros(count, dtype=int)
    for index, column in enumerate(DECODER):
        levels = sample(time, data[column], instants)
        outputs[:, index] = levels > supply / 2
        undecided += np.abs(levels - supply / 2) < 0.2 * supply
    codes = outputs[:, :7] @ (1 << np.arange(7))
    return codes, outputs[:, 7], undecided


def convert(path, first, period, count, decoder=False):
    """Decode a capture into codes, flags, the sampling edges and record facts.

    With decoder set, the codes and flags are those of docfin_digital in the record, and the
    Python decode of the same latched bits is kept as reference_codes and reference_flags.
    """
    data = load_capture(path, COLUMNS + (DECODER if decoder else ()))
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

    codes, flags = (np.array(values) for values in zip(*(decode_word(word_of(row)) for row in bits)))
    edges = first + period * np.arange(count)
    full_scale = 2 * float(np.mean(data[REFERENCES[0]] - data[REFERENCES[1]]))

    def source(instants):
        return sample(time, data[SOURCE[0]] - data[SOURCE[1]], instants)

    record = {
        "codes": codes,
        "flags": flags,
        "bits": bits,
        "edges": edges,
        "source": source,
        "full_scale": full_scale,
        "undecided": undecided,
    }
    if decoder:
        found, raised, unsure = read_decoder(time, data, first, period, count, supply)
        record |= {
            "codes": found,
            "flags": raised,
            "reference_codes": codes,
            "reference_flags": flags,
            "decoder_unknown_bits": int(unsure.sum()),
            "decoder_mismatches": int(np.sum((found != codes) | (raised != flags) | (unsure > 0))),
        }
    return record
