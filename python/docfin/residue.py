"""Residue of the previous sample in every stage, input-referred, from a clocked record of full-scale steps."""

import argparse
import os
import sys

import numpy as np

from .kick import HOLD
from .measure import CaptureError, load_capture, sample
from .stimulus import FIRST_EDGE, PERIOD, held_pwl

LSB = 1.0 / 81
BEFORE = 0.2e-9           # read each comparator input this long before its hold edge
WARMUP = 3

# Each probe sits on an ideal crossing of the stages it reads, one step of about full scale away
# from the far end of the range, where the slope that refers the residue to the input is largest.
STAGE0_CROSSING = 36 + 1 / 6
FINE_CROSSING = 39 + 1 / 6
FAR_END = 40
PROBES = (
    ("up", [0], STAGE0_CROSSING, -FAR_END, 0.5),
    ("up", [1, 2, 3], FINE_CROSSING, -FAR_END, 0.1),
    ("down", [0], -STAGE0_CROSSING + 1 / 3, FAR_END, 0.5),
    ("down", [1, 2, 3], -FINE_CROSSING + 1 / 3, FAR_END, 0.1),
)


def levels():
    """Input of every sample in LSB, and for each probe the indices of its reference, disturbed and slope samples.

    The reference follows two samples at its own level, so a residue of two samples back drops out of it.
    """
    sequence = [-FAR_END] * WARMUP
    marks = []
    for _, _, level, far, delta in PROBES:
        start = len(sequence)
        sequence += [level, level, level, far, level, level + delta, level - delta]
        marks.append({"reference": start + 2, "disturbed": start + 4, "plus": start + 5, "minus": start + 6})
    return np.array(sequence, dtype=float), marks


def pwl(side, sequence=None):
    """PWL points of one input side (+1 for INP, -1 for INN) around 0.3 V."""
    if sequence is None:
        sequence, _ = levels()
    return held_pwl(0.3 + side * 0.5 * sequence * LSB)


def stop_time():
    sequence, _ = levels()
    return FIRST_EDGE + (len(sequence) + 2) * PERIOD


def folder_columns(stage):
    return [(f"v(xdut.s{stage}f{j}p)", f"v(xdut.s{stage}f{j}n)") for j in range(3)]


def columns():
    return ["time"] + [name for stage in range(4) for pair in folder_columns(stage) for name in pair]


def stage_residue(time, folders, stage, mark, delta):
    """Residue in LSB: the disturbed reading less the steady one, over the steepest folder's slope."""
    def read(index):
        instant = FIRST_EDGE + index * PERIOD + HOLD[f"s{stage}"] * PERIOD / 2 - BEFORE
        return np.array([sample(time, signal, [instant])[0] for signal in folders])

    slopes = (read(mark["plus"]) - read(mark["minus"])) / (2 * delta)
    steepest = int(np.argmax(np.abs(slopes)))
    if abs(slopes[steepest]) < 1e-6:
        raise ValueError(f"stage {stage} has no slope at its probe, so no residue can be referred to the input")
    moved = read(mark["disturbed"])[steepest] - read(mark["reference"])[steepest]
    return moved / slopes[steepest]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        data = load_capture(os.path.join(arguments.folder, "capture.txt"), columns())
        _, marks = levels()
        worst = 0.0
        for (direction, stages, _, _, delta), mark in zip(PROBES, marks):
            for stage in stages:
                folders = [data[p] - data[n] for p, n in folder_columns(stage)]
                residue = stage_residue(data["time"], folders, stage, mark, delta)
                print(f"stage{stage}_{direction}_residue_lsb = {residue:.4f}")
                worst = max(worst, abs(residue))
    except (CaptureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"residue_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
