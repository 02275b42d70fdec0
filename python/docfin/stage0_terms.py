"""Stage 0 midscale offset split into ladder, T/H, preamplifier and folding terms, from a ramp up and back."""

import argparse
import os
import sys

import numpy as np

from .measure import CaptureError, load_capture
from .stage0_sweep import SPACING, crossings, halves, ideal_crossing

COLUMNS = ["time", "v(x)", "v(thp)", "v(thn)", "v(p4)", "v(n4)", "v(a4p)", "v(a4n)", "v(f1p)", "v(f1n)"]
MIDSCALE = ideal_crossing(4)


def rising_crossing(x, signal):
    """The rising zero crossing nearest the ideal midscale crossing."""
    found = [position for position, direction in crossings(x, signal)
             if direction > 0 and abs(position - MIDSCALE) < SPACING / 2]
    if not found:
        raise ValueError("no rising crossing near midscale")
    return min(found, key=lambda position: abs(position - MIDSCALE))


def terms_of_half(x, held, reference, preamp, folder):
    """Terms of one ramp direction, in volts of x. They add up to the folder crossing's offset."""
    preamp_at = rising_crossing(x, preamp)
    folder_at = rising_crossing(x, folder)
    gain, _ = np.polyfit(x, held, 1)
    held_at = np.interp(preamp_at, x, held)
    reference_at = np.interp(preamp_at, x, reference)
    track_offset = held_at - gain * preamp_at
    return {
        "offset": folder_at - MIDSCALE,
        "ladder": reference_at / gain - MIDSCALE,
        "th": -track_offset / gain,
        "preamp": (held_at - reference_at) / gain,
        "fold": folder_at - preamp_at,
        "th_gain": gain,
        "preamp_gain": float(np.interp(preamp_at, x, np.gradient(preamp, x))),
        "stage0_gain": float(np.interp(folder_at, x, np.gradient(folder, x))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        data = load_capture(os.path.join(arguments.folder, "sweep.txt"), COLUMNS)
        parts = halves(data["v(x)"])
        each = []
        for part in parts:
            # points of equal x (the hold before the ramp) are kept once
            x, order = np.unique(data["v(x)"][part], return_index=True)
            if x.min() > MIDSCALE - 0.05 or x.max() < MIDSCALE + 0.05:
                raise ValueError(f"the ramp covers {x.min():.3f} to {x.max():.3f} V, too little of midscale")
            column = {name: data[name][part][order] for name in COLUMNS[2:]}
            each.append(terms_of_half(x, column["v(thp)"] - column["v(thn)"], column["v(p4)"] - column["v(n4)"],
                                      column["v(a4p)"] - column["v(a4n)"], column["v(f1p)"] - column["v(f1n)"]))
    except (CaptureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("offset", "ladder", "th", "preamp", "fold"):
        print(f"{'offset' if name == 'offset' else 'term_' + name}_mv = {(each[0][name] + each[1][name]) * 500:.4f}")
    for name in ("th_gain", "preamp_gain", "stage0_gain"):
        print(f"{name} = {(each[0][name] + each[1][name]) / 2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
