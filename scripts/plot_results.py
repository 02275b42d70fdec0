"""Writes doc/plots/sine64_tt.png and doc/plots/stage0_crossings_tt.png from a signoff run folder.

python3 scripts/plot_results.py build/signoff/docfin "signoff run of commit abc1234"
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from docfin.measure import ideal_codes  # noqa: E402
from docfin.record import convert  # noqa: E402
from docfin import stage0_sweep  # noqa: E402


def sine64(folder, label, out):
    record = convert(os.path.join(folder, "spec", "sine64", "tt", "capture.txt"), 41e-9, 10e-9, 64)
    delay = float(open(os.path.join(folder, "spec", "sine64", "tt", "post.log")).read().split("aperture_delay_ps = ")[1].split()[0]) * 1e-12
    fine = np.linspace(record["edges"][0], record["edges"][-1], 2000)
    ideal = ideal_codes(record["source"](record["edges"] + delay), record["full_scale"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    top.plot(fine * 1e9, record["source"](fine + delay) / record["full_scale"] * 81 + 40, color="0.7", lw=0.8, label="input (LSB + 40)")
    top.plot(record["edges"] * 1e9, record["codes"], "o", ms=3, label="transistor codes")
    top.set_ylabel("code")
    top.legend(loc="upper right", fontsize=7)
    bottom.stem(record["edges"] * 1e9, record["codes"] - ideal, basefmt=" ")
    bottom.set_ylabel("error, LSB")
    bottom.set_xlabel("time, ns")
    bottom.set_ylim(-2.5, 2.5)
    figure.suptitle(f"sine64 at tt, 20.3 MHz, 100 MS/s ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def crossings(folder, label, out):
    log = open(os.path.join(folder, "spec", "stage0_crossings", "tt", "post.log")).read()
    values = dict(line.split(" = ") for line in log.strip().split("\n") if " = " in line)
    ks = list(stage0_sweep.PREAMPS)
    errors = [float(values[f"crossing_{'m1' if k < 0 else k}_error_mv"]) for k in ks]
    figure, axis = plt.subplots(figsize=(6.4, 2.6))
    axis.bar(ks, errors, color=["0.6" if k not in stage0_sweep.IN_RANGE else "C0" for k in ks])
    axis.set_xlabel("preamplifier k (grey: over-range)")
    axis.set_ylabel("error from (k-4) 111.1 + 2.06 mV", fontsize=8)
    axis.set_title(f"stage 0 crossings at tt, nominal without mismatch ({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    folder, label = sys.argv[1], sys.argv[2]
    os.makedirs("doc/plots", exist_ok=True)
    sine64(folder, label, "doc/plots/sine64_tt.png")
    crossings(folder, label, "doc/plots/stage0_crossings_tt.png")


if __name__ == "__main__":
    main()
