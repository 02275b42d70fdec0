"""Digit alignment and error-tolerant decoding of the fifteen comparator bits."""

import numpy as np

LEVELS = 81
MIDCODE = 40

# Comparator bit positions in C[14:0]
LO, M0, HI = 0, 1, 2
STAGE_BITS = [(3, 4, 5), (6, 7, 8), (9, 10, 11), (12, 13, 14)]

# Position of each stage's crossing pattern against the interval index n,
# from the folder phases: stage 0 folders cross at 9j - 9 LSB, later ones at
# s_k j - 9 LSB, and 9 LSB is a whole number of periods only past stage 0.
PATTERN_SHIFT = (1, 3, 3, 3)


def johnson_bits(interval, shift):
    """Comparator bits (t, m, b) of a stage whose input lies in the given interval."""
    return tuple(int(np.sin(np.pi * (interval + 0.5 + shift - j) / 3) > 0) for j in range(3))


def _pattern_tables():
    tables = []
    for shift in PATTERN_SHIFT:
        table = {}
        for residue in range(6):
            table[johnson_bits(residue, shift)] = residue
        tables.append(table)
    return tables


TABLES = _pattern_tables()

# The two words that are no Johnson state come from a comparator caught in a
# bubble; each is read as the state that differs from it in the middle bit.
BUBBLES = {(0, 1, 0): (0, 0, 0), (1, 0, 1): (1, 1, 1)}


def residue(bits, stage):
    bits = tuple(int(b) for b in bits)
    return TABLES[stage][BUBBLES.get(bits, bits)]


# Each stage's crossings sit at the centres of its ranges, and the next stage picks the range, so
# an offset of up to a third of a range is forgiven (Buck, Folding and Interpolating
# Analog-to-Digital Converters with a Distributed Quantizer, section 3.3.3). Here that choice is
# written as the candidate nearest the centre that the stage before predicts.
def nearest(residue_value, centre):
    """The integer congruent to residue_value mod 6 nearest to centre (ties go up)."""
    return residue_value + 6 * int(np.floor((centre - residue_value) / 6 + 0.5))


def decode_word(word):
    """Code (0 to 80) and over-range flag of one 15-bit comparator word C[14:0]."""
    bit = [(int(word) >> i) & 1 for i in range(15)]

    # coarse region from the thermometer lo, m0, hi
    region = bit[LO] + bit[M0] + bit[HI]
    interval = nearest(residue([bit[i] for i in STAGE_BITS[0]], 0), 3 * region - 5)
    interval = min(max(interval, -6), 5)
    if interval in (-6, 5):
        return (0 if interval < 0 else LEVELS - 1), 1

    # each later stage splits the interval in three
    for stage in range(1, 4):
        interval = nearest(residue([bit[i] for i in STAGE_BITS[stage]], stage), 3 * interval + 1)

    code = (interval + 2) // 3 + MIDCODE
    if code < 0:
        return 0, 1
    if code > LEVELS - 1:
        return LEVELS - 1, 1
    return code, 0


def decode_table():
    """Code and flag for every one of the 2^15 comparator words."""
    codes = np.zeros(1 << 15, dtype=np.int16)
    flags = np.zeros(1 << 15, dtype=np.int8)
    for word in range(1 << 15):
        codes[word], flags[word] = decode_word(word)
    return codes, flags


def word_of(bits):
    """Pack a sequence of 15 bits, C[0] first, into a word."""
    bits = list(bits)
    if len(bits) != 15:
        raise ValueError(f"a comparator word has 15 bits, got {len(bits)}")
    return sum(int(b) << i for i, b in enumerate(bits))


def ideal_word(x_lsb, shift_lsb=1.0 / 6):
    """Comparator word of an ideal chain for an input of x_lsb LSB (differential)."""
    position = x_lsb - shift_lsb
    bits = [0] * 15
    bits[LO] = int(position > -27)
    bits[M0] = int(position > 0)
    bits[HI] = int(position > 27)
    for stage, step in enumerate((9.0, 3.0, 1.0, 1.0 / 3)):
        interval = int(np.floor(position / step))
        if stage == 0:
            interval = min(max(interval, -6), 5)
        for j, b in zip(STAGE_BITS[stage], johnson_bits(interval, PATTERN_SHIFT[stage])):
            bits[j] = b
    return word_of(bits)
