"""Model against transistors on the 64-sample sine: the same record converted by both, code by code."""

import os
import re
import subprocess
import sys

import numpy as np

from . import model_blocks
from .chain import core_text
from .measure import CaptureError, fit_aperture, worst_error
from .model import MID_CODE, Model, ModelError, Sine
from .record import convert
from .session import Session, SpiceError, cpu_seconds

SINE_DECK = "benches/sine64.sp"
FIRST, PERIOD, SAMPLES = 41e-9, 10e-9, 64
FREQUENCY, AMPLITUDE = 20.3125e6, 0.5

# The settings that signoff gives its own deck runs; a deck run apart from signoff needs them too.
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


def transistor_deck(header, netlist, vdd, root, template=SINE_DECK):
    """The sine64 deck around the cells that signoff supplies, in place of its own model and core lines."""
    with open(template) as stream:
        lines = stream.read().splitlines()
    kept = []
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered.startswith((".lib", ".include")):
            continue
        if re.match(r"\.param\s+vdd\s*=", lowered):
            line = f".param vdd={vdd}"
        kept.append(line.replace("$ROOT", root))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", core_text()] + kept) + "\n"


def rms_difference(first, second):
    """RMS of the code difference of two records of equal length, in LSB."""
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape or first.size == 0:
        raise ValueError(f"records of {first.size} and {second.size} codes cannot be compared")
    return float(np.sqrt(np.mean((first.astype(float) - second.astype(float)) ** 2)))


def root_link(folder, root):
    """The project's root as a lowercase name relative to the run folder.

    ngspice lowercases string parameters such as d_cosim's sim_args, so an absolute path with capitals
    names a file that does not exist."""
    link = os.path.join(folder, "project")
    if not os.path.islink(link):
        os.symlink(root, link)
    return "project"


def start_transistors(folder, header, netlist, vdd, root):
    """The transistor sine64 run as its own ngspice process, so that it runs beside the block simulations."""
    os.makedirs(folder, exist_ok=True)
    root = root_link(folder, root)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("\n".join(SPICEINIT) + "\n")
    path = os.path.join(folder, "sine64.sp")
    with open(path, "w") as stream:
        stream.write(transistor_deck(header, netlist, vdd, root))
    log = open(os.path.join(folder, "ngspice.log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def main():
    root = os.getcwd()
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)

    transistors = os.path.join(folder, "transistors")
    process, log = start_transistors(transistors, header, netlist, vdd, root)
    path = model_blocks.write_deck(folder, header, netlist, vdd)

    # the block simulations of the model, in this process while the transistors run in theirs
    os.chdir(folder)
    session = Session(os.path.join(folder, "ngspice.log"))
    try:
        parameters, _ = model_blocks.run(session, path, vdd)
    except (SpiceError, model_blocks.BlockError, ValueError) as error:
        process.kill()
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    # ngspice's devices are silent in transient, so the model runs without its noise estimate here
    try:
        model = Model(os.path.join(folder, "model"), dict(parameters, noise=0.0), seed)
        modelled = model.run(Sine(AMPLITUDE, FREQUENCY), SAMPLES, code=MID_CODE, name="sine64",
                             first=FIRST, period=PERIOD)
    except (ModelError, ValueError) as error:
        process.kill()
        print(f"error: {error}", file=sys.stderr)
        return 1

    status = process.wait()
    log.close()
    if status != 0:
        print(f"error: the transistor sine64 run stopped with status {status}; see {transistors}/ngspice.log",
              file=sys.stderr)
        return 1
    try:
        record = convert(os.path.join(transistors, "capture.txt"), FIRST, PERIOD, SAMPLES, decoder=True)
    except CaptureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    difference = record["codes"] - modelled["codes"]
    _, model_errors = fit_aperture(modelled["codes"], record["edges"], record["source"], record["full_scale"])
    _, transistor_errors = fit_aperture(record["codes"], record["edges"], record["source"], record["full_scale"])
    with open(os.path.join(folder, "codes.txt"), "w") as stream:
        stream.write("sample transistor model difference\n")
        for index, (mine, theirs) in enumerate(zip(record["codes"], modelled["codes"])):
            stream.write(f"{index} {mine} {theirs} {mine - theirs}\n")

    print(f"rms_difference_lsb = {rms_difference(record['codes'], modelled['codes']):.4f}")
    print(f"max_difference_lsb = {worst_error(difference)[0]}")
    print(f"samples_differing = {int(np.count_nonzero(difference))}")
    print(f"mean_difference_lsb = {float(np.mean(difference)):.4f}")
    print(f"transistor_max_error_lsb = {worst_error(transistor_errors)[0]}")
    print(f"model_max_error_lsb = {worst_error(model_errors)[0]}")
    print(f"decoder_mismatches = {record['decoder_mismatches']}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
