"""How far the comparator inputs move through the hold edge and strobe of their stage."""

import argparse
import os
import sys

import numpy as np

from .measure import CaptureError, load_capture, sample

BEFORE = 0.2e-9
# The strobe rises about 0.1 ns after the hold edge and the latch has decided about 0.25 ns later;
# what moves after that is kickback and the upstream return to track, printed apart.
DECISION = 0.35e-9
LATE = 1.0e-9
# Hold edge of each stage after the sampling edge, in half periods; coarse inputs hold with stage 0
HOLD = {"a": 1, "s0": 1, "s1": 2, "s2": 3, "s3": 4}
INPUTS = {"a": ["a1", "a4", "a7"], **{f"s{k}": [f"s{k}f{j}" for j in range(3)] for k in range(4)}}


def columns():
    return ["time"] + [f"v(xdut.{name}{side})" for names in INPUTS.values() for name in names for side in "pn"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--edge", type=float, required=True, help="a sampling edge well after start-up, s")
    parser.add_argument("--period", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        data = load_capture(os.path.join(arguments.folder, "capture.txt"), columns())
    except CaptureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    time = data["time"]
    worst = 0.0
    for group, names in INPUTS.items():
        hold = arguments.edge + HOLD[group] * arguments.period / 2
        moves, late = [], []
        for name in names:
            signal = data[f"v(xdut.{name}p)"] - data[f"v(xdut.{name}n)"]
            try:
                start = sample(time, signal, [hold - BEFORE])[0]
                window = sample(time, signal, np.linspace(hold - BEFORE, hold + DECISION, 56))
                after = sample(time, signal, np.linspace(hold + DECISION, hold + LATE, 66))
            except CaptureError as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            moves.append(float(np.max(np.abs(window - start))))
            late.append(float(np.max(np.abs(after - start))))
        print(f"{group}_kick_mv = {max(moves) * 1e3:.3f}")
        print(f"{group}_late_kick_mv = {max(late) * 1e3:.3f}")
        worst = max(worst, max(moves))
    print(f"ring_kick_mv = {worst * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
