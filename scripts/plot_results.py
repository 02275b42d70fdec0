"""Writes the datasheet plots in doc/plots from a signoff run folder of signoff/docfin.toml.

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
from docfin.model import (DENSITY_LIMIT, SINE_BIN, code_density_transitions, linearity,  # noqa: E402
                          read_output)


def sine64(folder, label, out):
    record = convert(os.path.join(folder, "spec", "sine64", "tt", "capture.txt"), 41e-9, 10e-9, 64, decoder=True)
    delay = float(open(os.path.join(folder, "spec", "sine64", "tt", "post.log")).read().split("aperture_delay_ps = ")[1].split()[0]) * 1e-12
    fine = np.linspace(record["edges"][0], record["edges"][-1], 2000)
    ideal = ideal_codes(record["source"](record["edges"] + delay), record["full_scale"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    top.plot(fine * 1e9, record["source"](fine + delay) / record["full_scale"] * 81 + 40, color="0.7", lw=0.8, label="input (LSB + 40)")
    top.plot(record["edges"] * 1e9, record["codes"], "o", ms=3, label="codes from DOUT")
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


def model_output(folder, corner, name):
    """Per-sample records of a model run: input, held value, word, code and flag."""
    path = os.path.join(folder, "spec", "model", f"{corner}_sample_1", "model", f"{name}_output.txt")
    count = sum(1 for _ in open(path)) - 1
    return read_output(path, count)


def spectrum(folder, label, out):
    codes = model_output(folder, "slow", "sine")["codes"].astype(float)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * np.hanning(codes.size))) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-15)
    frequency = np.arange(power.size) / codes.size * 100
    figure, axis = plt.subplots(figsize=(6.4, 2.8))
    axis.plot(frequency, power_db, lw=0.6)
    axis.set_xlabel("frequency, MHz")
    axis.set_ylabel("dB from the signal")
    axis.set_ylim(-100, 5)
    axis.set_title(f"model at slow, sample 1, {SINE_BIN / 4096 * 100:.1f} MHz full scale, 4096 samples, Hann window "
                   f"({label})", fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def inl_dnl(folder, label, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 3.8), sharex=True)
    for corner in ("tt", "slow", "fast"):
        codes = model_output(folder, corner, "density")["codes"]
        transitions, _ = code_density_transitions(codes, -DENSITY_LIMIT, DENSITY_LIMIT)
        inl, _, dnl = linearity(transitions)
        top.plot(np.arange(1, inl.size + 1), inl, lw=0.8, label=corner)
        bottom.plot(np.arange(1, dnl.size + 1) + 0.5, dnl, lw=0.8, label=corner)
    top.set_ylabel("INL, LSB")
    bottom.set_ylabel("DNL, LSB")
    bottom.set_xlabel("code")
    top.legend(fontsize=7, ncol=3)
    figure.suptitle(f"model after trim, sample 1, by code density ({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def trim_transfer(folder, label, out):
    run = os.path.join(folder, "spec", "model", "tt_sample_1", "model")
    figure, axis = plt.subplots(figsize=(6.4, 2.8))
    index = 1
    while os.path.exists(os.path.join(run, f"run{index}_output.txt")):
        code = int(open(os.path.join(run, f"run{index}_input.txt")).readline().split()[1])
        record = model_output(folder, "tt", f"run{index}")
        axis.step(record["input"] * 1e3, record["codes"], where="mid", lw=0.9, label=f"trim code {code}")
        index += 1
    axis.axvline(1e3 / 81 / 2, color="0.6", lw=0.8, ls="--")
    axis.set_xlabel("input, mV differential (dashed: ideal 40 to 41 transition)")
    axis.set_ylabel("code")
    axis.legend(fontsize=7)
    axis.set_title(f"production trim on the model at tt, sample 1 ({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main():
    folder, label = sys.argv[1], sys.argv[2]
    os.makedirs("doc/plots", exist_ok=True)
    sine64(folder, label, "doc/plots/sine64_tt.png")
    crossings(folder, label, "doc/plots/stage0_crossings_tt.png")
    spectrum(folder, label, "doc/plots/model_spectrum_slow.png")
    inl_dnl(folder, label, "doc/plots/model_inl_dnl.png")
    trim_transfer(folder, label, "doc/plots/trim_transfer_tt.png")


if __name__ == "__main__":
    main()
