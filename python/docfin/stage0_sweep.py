"""Stage 0 crossings from a slow input ramp up and down: all eleven, their errors, and the offset at midscale."""

import argparse
import os
import sys

import numpy as np

from .measure import CaptureError, load_capture

SPACING = 1.0 / 9          # volts of x between preamp crossings
SHIFT = 1.0 / 81 / 6       # the ladders carry a sixth of an LSB
PREAMPS = range(-1, 10)
IN_RANGE = range(0, 9)     # the over-range preamps -1 and 9 sit beyond full scale


def ideal_crossing(k):
    return (k - 4) * SPACING + SHIFT


def folder_of(k):
    return k % 3


def sign_of(k):
    """Direction in which preamp k's folding pair moves its folder as x rises through its crossing."""
    return (-1) ** (k // 3 + 1)


def crossings(x, signal):
    """(position, direction) of every zero crossing, linear between sweep points."""
    found = []
    for i in range(1, len(x)):
        a, b = signal[i - 1], signal[i]
        if a == 0 or np.sign(a) == np.sign(b):
            continue
        found.append((x[i - 1] + (x[i] - x[i - 1]) * a / (a - b), 1 if b > a else -1))
    return found


def assign(x, folders):
    """The crossing of each preamp: the crossing of its folder, in its direction, nearest its ideal place."""
    result = {}
    for k in PREAMPS:
        candidates = [position for position, direction in crossings(x, folders[folder_of(k)])
                      if direction == sign_of(k) and abs(position - ideal_crossing(k)) < SPACING / 2]
        result[k] = min(candidates, key=lambda p: abs(p - ideal_crossing(k))) if candidates else None
    return result


def halves(x):
    """Index ranges of the rising and the falling part of a ramp up and back."""
    top = int(np.argmax(x))
    if top < 2 or top > len(x) - 3:
        raise ValueError("the input does not ramp up and back")
    return slice(0, top + 1), slice(top, len(x))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    columns = ["time", "v(x)", "v(f0p)", "v(f0n)", "v(f1p)", "v(f1n)", "v(f2p)", "v(f2n)", "v(thp)", "v(thn)"]
    try:
        data = load_capture(os.path.join(arguments.folder, "sweep.txt"), columns)
        parts = halves(data["v(x)"])
    except (CaptureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    x = data["v(x)"]
    if x.min() > ideal_crossing(-1) - SPACING / 2 or x.max() < ideal_crossing(9) + SPACING / 2:
        print(f"error: the sweep covers {x.min():.3f} to {x.max():.3f} V, not every crossing", file=sys.stderr)
        return 1

    # crossings of each direction, in order of rising x
    found_each = []
    for part in parts:
        order = np.argsort(x[part], kind="stable")
        x_part = x[part][order]
        folders = [(data[f"v(f{j}p)"] - data[f"v(f{j}n)"])[part][order] for j in range(3)]
        found_each.append(assign(x_part, folders))
    found = {k: (None if None in (up[k], down[k]) else (up[k] + down[k]) / 2)
             for k, up, down in ((k, found_each[0], found_each[1]) for k in PREAMPS)}
    lags = [abs(found_each[0][k] - found_each[1][k]) for k in PREAMPS if found[k] is not None]

    missing = [k for k, position in found.items() if position is None]
    for k, position in found.items():
        name = f"m{-k}" if k < 0 else str(k)
        if position is not None:
            print(f"crossing_{name}_mv = {position * 1e3:.3f}")
            print(f"crossing_{name}_error_mv = {(position - ideal_crossing(k)) * 1e3:.3f}")
    print(f"missing_crossings = {len(missing)}")
    if lags:
        print(f"ramp_lag_mv = {max(lags) * 1e3:.4f}")
    if found[4] is None:
        print("error: no midscale crossing, so there is no offset to give", file=sys.stderr)
        return 1
    print(f"offset_mv = {(found[4] - ideal_crossing(4)) * 1e3:.4f}")
    errors = [abs(p - ideal_crossing(k)) for k, p in found.items() if p is not None]
    print(f"worst_crossing_error_mv = {max(errors) * 1e3:.3f}")
    inside = [abs(found[k] - ideal_crossing(k)) for k in IN_RANGE if found[k] is not None]
    if len(inside) < len(IN_RANGE):
        print("error: an in-range crossing is missing", file=sys.stderr)
        return 1
    print(f"worst_inrange_error_mv = {max(inside) * 1e3:.3f}")

    # held T/H output at the ends of the range
    for label, target in (("top", 0.5), ("bottom", -0.5)):
        index = int(np.argmin(np.abs(x - target)))
        print(f"th_{label}_p_v = {data['v(thp)'][index]:.5f}")
        print(f"th_{label}_n_v = {data['v(thn)'][index]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
