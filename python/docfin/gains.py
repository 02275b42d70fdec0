"""Gain of every stage from a DC sweep of the whole chain in track mode, beside its gain window."""

import argparse
import os
import sys

import numpy as np

from .measure import CaptureError, load_capture

FULL_SCALE = 0.5          # volts of x at either end of the range
WINDOW_PER_VOLT = 3.0     # the lowest product A0..Ak is 3^(k+1) per volt of that stage's swing
WINDOW_WIDTH = 1.5        # the highest is 1.5 times the lowest; the last stage has no upper bound
PLANNED_SWING = 0.7       # volts p-p differential
TAIL_STAGES = (1, 2, 3)


def folder_columns(stage):
    return [(f"v(xdut.s{stage}f{j}p)", f"v(xdut.s{stage}f{j}n)") for j in range(3)]


def tail_columns(stage):
    """Source node and saturation voltage of every pair tail of a folding stage (its sources sit on VSS)."""
    return [(f"v(xdut.xstage{stage}.xfold{j}.tail_{pair})",
             f"@m.xdut.xstage{stage}.xfold{j}.x{pair}t.msky130_fd_pr__nfet_01v8[vdsat]")
            for j in range(3) for pair in "abc"]


def tail_headroom(x, data, stage, limit=FULL_SCALE):
    """Least drain-source voltage over saturation voltage of the stage's tails inside +-limit, in volts."""
    inside = np.abs(x) <= limit
    return min(float(np.min(data[node][inside] - data[vdsat][inside])) for node, vdsat in tail_columns(stage))


def crossing_slopes(x, signal, limit=FULL_SCALE):
    """|dF/dx| at every zero crossing of the signal inside +-limit."""
    slopes = []
    for i in range(1, len(x)):
        if np.sign(signal[i - 1]) != np.sign(signal[i]) and signal[i - 1] != 0 and abs(x[i]) < limit:
            slopes.append(abs(signal[i] - signal[i - 1]) / (x[i] - x[i - 1]))
    return slopes


def window(stage, swing):
    low = swing * WINDOW_PER_VOLT ** (stage + 1)
    return low, (low * WINDOW_WIDTH if stage < 3 else float("inf"))


def stage_figures(x, folders, stage):
    slopes = []
    swing = 0.0
    for signal in folders:
        slopes += crossing_slopes(x, signal)
        swing = max(swing, float(signal.max() - signal.min()))
    if not slopes:
        raise ValueError(f"stage {stage} has no zero crossing in range")
    low, high = window(stage, swing)
    planned_low, planned_high = window(stage, PLANNED_SWING)
    return {"gain_min": min(slopes), "gain_median": float(np.median(slopes)), "gain_max": max(slopes),
            "crossings": len(slopes), "swing": swing, "window_min": low, "window_max": high,
            "planned_window_min": planned_low, "planned_window_max": planned_high}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    columns = ["v(x)"] + [name for stage in range(4) for pair in folder_columns(stage) for name in pair]
    columns += [name for stage in TAIL_STAGES for pair in tail_columns(stage) for name in pair]
    try:
        data = load_capture(os.path.join(arguments.folder, "sweep.txt"), columns)
    except CaptureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    x = data["v(x)"]
    if x.min() > -FULL_SCALE or x.max() < FULL_SCALE:
        print(f"error: the sweep covers {x.min():.3f} to {x.max():.3f} V, not the full range", file=sys.stderr)
        return 1
    for stage in range(4):
        folders = [data[p] - data[n] for p, n in folder_columns(stage)]
        try:
            found = stage_figures(x, folders, stage)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for name, value in found.items():
            if np.isfinite(value):
                print(f"stage{stage}_{name} = {value:.4g}")
        # A stage below its minimum never reaches full swing, so the window at the measured
        # swing alone would hide it; the planned swing is printed beside it.
        print(f"stage{stage}_low_margin = {found['gain_min'] / found['window_min']:.4g}")
        print(f"stage{stage}_planned_low_margin = {found['gain_min'] / found['planned_window_min']:.4g}")
        if stage < 3:
            print(f"stage{stage}_high_margin = {found['gain_max'] / found['window_max']:.4g}")

    headrooms = [tail_headroom(x, data, stage) for stage in TAIL_STAGES]
    for stage, headroom in zip(TAIL_STAGES, headrooms):
        print(f"stage{stage}_tail_headroom_mv = {1000 * headroom:.4g}")
    print(f"tail_headroom_mv = {1000 * min(headrooms):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
