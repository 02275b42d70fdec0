"""Synthetic transistor captures made from an ideal chain, for the measurement tests."""

import numpy as np

from docfin.decode import decode_word, ideal_word
from docfin.record import COLUMNS, DECODER, decoder_times, read_times

PERIOD = 10e-9
FIRST = 41e-9
SAMPLES = 64
FREQUENCY = 20.3125e6
SUPPLY = 1.8
FULL_SCALE = 1.0


def source(t, amplitude=0.5):
    return amplitude * np.sin(2 * np.pi * FREQUENCY * t)


def write_capture(path, delay=0.0, amplitude=0.5, shifts=None, step=0.25e-9, stop=720e-9, decoded=None):
    """A capture whose latch outputs hold the ideal word of the input at edge + delay.

    shifts maps a sample to an offset in LSB: that sample gets the word of its input plus
    the offset, to plant a known code error. The decoder's outputs hold the decode of each
    word, or the (code, flag) that decoded maps a sample to.
    """
    time = np.arange(0, stop + step / 2, step)
    edges = FIRST + PERIOD * np.arange(SAMPLES)
    lsb = FULL_SCALE / 81
    shifts = shifts or {}
    words = [ideal_word(source(edge + delay, amplitude) / lsb + shifts.get(index, 0))
             for index, edge in enumerate(edges)]
    bits = np.array([[(word >> i) & 1 for i in range(15)] for word in words])
    reads = read_times(FIRST, PERIOD, SAMPLES)

    columns = {"time": time,
               "v(srcp)": 0.3 + source(time, amplitude) / 2,
               "v(srcn)": 0.3 - source(time, amplitude) / 2,
               "v(vrefp)": np.full_like(time, 0.55),
               "v(vrefn)": np.full_like(time, 0.05),
               "v(vdd)": np.full_like(time, SUPPLY)}
    for bit in range(15):
        level = np.zeros_like(time)
        for sample in range(SAMPLES):
            window = np.abs(time - reads[sample, bit]) < 4e-9
            level[window] = SUPPLY * bits[sample, bit]
        columns[f"v(c{bit})"] = level

    outputs = [(decoded or {}).get(index, decode_word(word)) for index, word in enumerate(words)]
    reads = decoder_times(FIRST, PERIOD, SAMPLES)
    for bit, name in enumerate(DECODER):
        level = np.zeros_like(time)
        for sample, (code, flag) in enumerate(outputs):
            value = flag if bit == 7 else (code >> bit) & 1
            level[np.abs(time - reads[sample]) < 4e-9] = SUPPLY * value
        columns[name] = level
    write_columns(path, {name: columns[name] for name in COLUMNS + DECODER})
    return edges


def write_columns(path, columns, digits=9):
    """An ngspice wrdata file with a header line, one column a named vector."""
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            stream.write(" ".join(f"{value:.{digits}e}" for value in row) + "\n")


def printed(text):
    """Figures a measurement script printed as name = number."""
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.strip().split("\n")}
