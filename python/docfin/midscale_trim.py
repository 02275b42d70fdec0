"""Midscale trim search: DC sweeps in track mode, the code that centres the 40 to 41 transition,
and a clocked staircase that confirms it, in one ngspice start."""

import os
import sys

import numpy as np

from .chain import comparator_vectors, core_text, dc_codes, instance, transition
from .measure import CaptureError
from .record import COLUMNS, convert
from .session import Session, SpiceError

LSB = 1.0 / 81
TARGET = LSB / 2          # the 40 to 41 transition of an ideal mid-tread quantizer
MID_CODE = 16
PROBE_CODE = 24
PERIOD = 10e-9
FIRST_EDGE = 1e-9
WARMUP = 4
STAIRS = 20
STAIR_STEP = 0.06 * LSB


def trim_sources(code, vdd):
    return {bit: (vdd if (code >> bit) & 1 else 0.0) for bit in range(5)}


def stair_levels():
    return TARGET + (np.arange(STAIRS) - (STAIRS - 1) / 2) * STAIR_STEP


def stair_source(vdd):
    """PWL points of the positive input: each level is set 2 ns after a sampling edge, inside the track phase."""
    levels = stair_levels()
    held = np.concatenate([np.full(WARMUP, levels[0]), levels])
    points = [f"0 {0.3 + held[0] / 2:.6f}"]
    for index in range(1, len(held)):
        start = FIRST_EDGE + (index - 1) * PERIOD + 2e-9
        points.append(f"{start:.4e} {0.3 + held[index - 1] / 2:.6f}")
        points.append(f"{start + 0.2e-9:.4e} {0.3 + held[index] / 2:.6f}")
    return " ".join(points), len(held)


def deck(header, netlist, vdd):
    stairs, _ = stair_source(vdd)
    nodes = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "vrefp": "vrefp", "vrefn": "vrefn",
             "clk": "clk", "track": "track"}
    nodes |= {f"trim{bit}": f"trim{bit}" for bit in range(5)}
    nodes |= {f"c{bit}": f"c{bit}" for bit in range(15)}
    lines = ["* docfin midscale trim search", f".include {header}", f".include {netlist}", core_text(),
             f"vdd vdd 0 {vdd}",
             f"vsrcp srcp 0 dc 0.3 pwl({stairs})",
             "bsrcn srcn 0 v=0.6-v(srcp)",
             "rsrcp srcp inp 25", "rsrcn srcn inn 25",
             "vrefp vrefps 0 0.55", "vrefn vrefns 0 0.05", "rrefp vrefps vrefp 100", "rrefn vrefns vrefn 100",
             f"vclk clks 0 dc 0 pulse(0 {vdd} {FIRST_EDGE - 50e-12:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
             "rclk clks clk 50",
             f"vtrack tracks 0 dc {vdd}", "rtrack tracks track 1k"]
    for bit, level in trim_sources(MID_CODE, vdd).items():
        lines += [f"vtrim{bit} trims{bit} 0 dc {level}", f"rtrim{bit} trims{bit} trim{bit} 1k"]
    lines += [f"cl{bit} c{bit} 0 10f" for bit in range(15)]
    lines.append(instance(nodes))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def sweep(session, code, vdd, low, high, step):
    for bit, level in trim_sources(code, vdd).items():
        session.command(f"alter vtrim{bit} dc = {level}")
    # the sweep moves INP by x/2, and the B source mirrors it on INN
    session.command(f"dc vsrcp {0.3 + low / 2} {0.3 + high / 2} {step / 2}")
    x = 2 * (session.vector("v(srcp)") - 0.3)
    vectors = {name: session.vector(name) for name in comparator_vectors()}
    return x, dc_codes(vectors)


def staircase(session, code, vdd, folder):
    """Clocked conversion of a staircase centred on the target; returns (levels, codes)."""
    for bit, level in trim_sources(code, vdd).items():
        session.command(f"alter vtrim{bit} dc = {level}")
    levels = stair_levels()
    _, count = stair_source(vdd)
    session.command("alter vtrack dc = 0")
    stop = FIRST_EDGE + (count + 3) * PERIOD
    session.command(f"tran 50p {stop}")
    session.command("linearize " + " ".join(COLUMNS[1:]))
    session.command("set wr_vecnames")
    session.command("set wr_singlescale")
    session.command(f"wrdata {os.path.join(folder, 'staircase.txt')} " + " ".join(COLUMNS[1:]))
    record = convert(os.path.join(folder, "staircase.txt"), FIRST_EDGE, PERIOD, count)
    return levels, record["codes"][WARMUP:]


def choose_code(before, probe):
    """Trim step per code, and the code that puts the transition nearest the target."""
    step = (probe - before) / (PROBE_CODE - MID_CODE)
    if step <= 0:
        raise ValueError(f"the trim moves the transition the wrong way ({step * 1e3:.3f} mV a code)")
    return step, int(np.clip(MID_CODE + round((TARGET - before) / step), 0, 31))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    path = os.path.join(folder, "midscale_trim.sp")
    with open(path, "w") as stream:
        stream.write(deck(header, netlist, vdd))

    session = Session(os.path.join(folder, "ngspice.log"))
    try:
        session.command("set ngbehavior=hsa")
        session.command("set num_threads=1")
        session.command(f"source {path}")

        # DC sweeps in track mode at mid code and at a probe code
        x_mid, codes_mid = sweep(session, MID_CODE, vdd, -0.04, 0.05, 0.25e-3)
        x_probe, codes_probe = sweep(session, PROBE_CODE, vdd, -0.04, 0.08, 0.25e-3)
        before = transition(x_mid, codes_mid, 40, TARGET)
        probe = transition(x_probe, codes_probe, 40, TARGET)
        if before is None or probe is None:
            print("error: no 40 to 41 transition in the DC sweep", file=sys.stderr)
            return 1
        step, code = choose_code(before, probe)

        # clocked confirmation at the chosen code
        levels, codes = staircase(session, code, vdd, folder)
    except (SpiceError, CaptureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    clocked = transition(levels, codes, 40, TARGET)
    if clocked is None:
        # no step inside the staircase: the transition lies beyond its ends
        after = max(abs(levels[0] - TARGET), abs(levels[-1] - TARGET)) / LSB
        found = 0
    else:
        after = abs(clocked - TARGET) / LSB
        found = 1

    print(f"error_before_lsb = {(before - TARGET) / LSB:.4f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"chosen_code = {code}")
    print(f"dc_error_after_lsb = {(before + (code - MID_CODE) * step - TARGET) / LSB:.4f}")
    print(f"clocked_transition_found = {found}")
    print(f"error_after_lsb = {after:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
