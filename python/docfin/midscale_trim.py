"""Midscale trim search: slow ramps in track mode give the transition and the trim step, and short
clocked staircases around the target correct the code for what track mode does not see and confirm
it, all in one ngspice start."""

import os
import sys

import numpy as np

from .chain import comparator_vectors, core_text, dc_codes, instance, transition
from .measure import CaptureError
from .record import COLUMNS, convert
from .session import Session, SpiceError
from .stimulus import FIRST_EDGE, PERIOD, held_pwl

LSB = 1.0 / 81
TARGET = LSB / 2          # the 40 to 41 transition of an ideal mid-tread quantizer
MID_CODE = 16
PROBE_CODE = 20
WARMUP = 3
FIRST_STAIRS = 12         # the first staircase spans +-0.55 LSB around the target
CONFIRM_STAIRS = 10       # a confirmation spans +-0.45 LSB
STAIR_STEP = 0.1 * LSB
ATTEMPTS = 3              # clocked staircases at most


def trim_sources(code, vdd):
    return {bit: (vdd if (code >> bit) & 1 else 0.0) for bit in range(5)}


def stair_levels(count):
    return TARGET + (np.arange(count) - (count - 1) / 2) * STAIR_STEP


RAMP_LOW, RAMP_HIGH, RAMP_TIME = -0.035, 0.045, 3.2e-6


def stair_source(count):
    """PWL points of a staircase in volts of x, behind its warm-up samples."""
    levels = stair_levels(count)
    return held_pwl(np.concatenate([np.full(WARMUP, levels[0]), levels]))


def deck(header, netlist, vdd):
    nodes = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "vrefp": "vrefp", "vrefn": "vrefn",
             "clk": "clk", "track": "track"}
    nodes |= {f"trim{bit}": f"trim{bit}" for bit in range(5)}
    nodes |= {f"c{bit}": f"c{bit}" for bit in range(15)}
    # The bench selects between a slow ramp with the clock held (select high) and the clocked staircase.
    lines = ["* docfin midscale trim search", f".include {header}", f".include {netlist}", core_text(),
             f"vdd vdd 0 {vdd}",
             f"vramp ramp 0 pwl(0 {RAMP_LOW} {RAMP_TIME / 2:.4e} {RAMP_HIGH} {RAMP_TIME:.4e} {RAMP_LOW})",
             # The staircase is written in before each clocked run, so the ramps carry none of its breakpoints.
             f"vstair stair 0 pwl(0 {TARGET:.6f} 1 {TARGET:.6f})",
             "vselect select 0 dc 1",
             "bsrcp srcp 0 v=0.3+0.5*(v(select)>0.5 ? v(ramp) : v(stair))",
             "bsrcn srcn 0 v=0.3-0.5*(v(select)>0.5 ? v(ramp) : v(stair))",
             "rsrcp srcp inp 25", "rsrcn srcn inn 25",
             "vrefp vrefps 0 0.55", "vrefn vrefns 0 0.05", "rrefp vrefps vrefp 100", "rrefn vrefns vrefn 100",
             # The clock waits a second, so the ramps carry no clock breakpoints; it is moved in before the staircase.
             f"vclk clks 0 pulse(0 {vdd} 1 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
             "rclk clks clk 50",
             f"vtrack tracks 0 dc {vdd}", "rtrack tracks track 1k"]
    for bit, level in trim_sources(MID_CODE, vdd).items():
        lines += [f"vtrim{bit} trims{bit} 0 dc {level}", f"rtrim{bit} trims{bit} trim{bit} 1k"]
    lines += [f"cl{bit} c{bit} 0 10f" for bit in range(15)]
    lines.append(instance(nodes))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def set_trim(session, code, vdd):
    for bit, level in trim_sources(code, vdd).items():
        session.command(f"alter vtrim{bit} dc = {level}")


def ramp_transition(session, code, vdd):
    """The 40 to 41 transition from a ramp up and back in track mode: (mean, lag between directions)."""
    set_trim(session, code, vdd)
    session.command(f"tran 20n {RAMP_TIME:.4e}")
    x = session.vector("v(srcp)") - session.vector("v(srcn)")
    codes = dc_codes({name: session.vector(name) for name in comparator_vectors()})
    top = int(np.argmax(x))
    found = [transition(x[part], codes[part], 40, TARGET) for part in (slice(0, top + 1), slice(top, len(x)))]
    if None in found:
        raise ValueError(f"no 40 to 41 transition in the ramp at trim code {code}")
    return (found[0] + found[1]) / 2, abs(found[0] - found[1])


def staircase(session, code, vdd, folder, stairs):
    """Clocked conversion of a staircase centred on the target; returns (levels, codes)."""
    set_trim(session, code, vdd)
    count = WARMUP + stairs
    session.command(f"alter @vstair[pwl] = [ {stair_source(stairs)} ]")
    session.command("alter vtrack dc = 0")
    session.command("alter vselect dc = 0")
    session.command(f"alter @vclk[pulse] = [ 0 {vdd} {FIRST_EDGE - 50e-12:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e} ]")
    stop = FIRST_EDGE + (count + 3) * PERIOD
    # A 100 ps step limit gave the same codes as 50 ps on a staircase at tt in two thirds of the time;
    # the clock edges set their own breakpoints.
    session.command(f"tran 100p {stop:.4e}")
    session.command("linearize " + " ".join(COLUMNS[1:]))
    session.command("set wr_vecnames")
    session.command("set wr_singlescale")
    session.command(f"wrdata {os.path.join(folder, 'staircase.txt')} " + " ".join(COLUMNS[1:]))
    record = convert(os.path.join(folder, "staircase.txt"), FIRST_EDGE, PERIOD, count)
    return stair_levels(stairs), record["codes"][WARMUP:]


def choose_code(before, probe):
    """Trim step per code, and the code that puts the transition nearest the target."""
    step = (probe - before) / (PROBE_CODE - MID_CODE)
    if step <= 0:
        raise ValueError(f"the trim moves the transition the wrong way ({step * 1e3:.3f} mV a code)")
    return step, correct(MID_CODE, before, step)


def correct(code, found, step):
    """The code that moves a transition found at a given code onto the target."""
    return int(np.clip(code + round((TARGET - found) / step), 0, 31))


def staircase_error(levels, codes):
    """(|transition - target| in LSB, transition or None); beyond the staircase the error is its half-width."""
    clocked = transition(levels, codes, 40, TARGET)
    if clocked is None:
        return max(abs(levels[0] - TARGET), abs(levels[-1] - TARGET)) / LSB, None
    return abs(clocked - TARGET) / LSB, clocked


def beyond(levels, codes):
    """Where a transition missing from a staircase must lie: one step past the end whose codes say so."""
    codes = np.asarray(codes)
    if np.all(codes > 40):
        return levels[0] - STAIR_STEP
    if np.all(codes <= 40):
        return levels[-1] + STAIR_STEP
    raise ValueError("the staircase codes cross 40 without a 40 to 41 transition")


def clocked_search(measure, code, step):
    """Staircases until the correction asks for no new code, at most ATTEMPTS.

    measure(code, stairs) gives (levels, codes). Returns the measured code with the least error,
    that error in LSB, whether its staircase held the transition, and every (code, error) tried.
    A staircase resolves 0.1 LSB and a code moves about 0.13 LSB, so the correction can swing
    between two neighbours; the search stops at a code it has already measured.
    """
    tried = []
    results = {}
    stairs = FIRST_STAIRS
    while True:
        levels, codes = measure(code, stairs)
        error, clocked = staircase_error(levels, codes)
        tried.append((code, error))
        results[code] = (error, clocked is not None)
        corrected = correct(code, clocked if clocked is not None else beyond(levels, codes), step)
        if corrected in results or len(tried) == ATTEMPTS:
            break
        code = corrected
        stairs = CONFIRM_STAIRS
    best = min(results, key=lambda trial: (not results[trial][1], results[trial][0]))
    return best, results[best][0], results[best][1], tried


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    path = os.path.join(folder, "midscale_trim.sp")
    with open(path, "w") as stream:
        stream.write(deck(header, netlist, vdd))

    # ngspice writes its model warnings (bsim4v5.out) where it runs, so it runs in the run folder
    os.chdir(folder)
    session = Session(os.path.join(folder, "ngspice.log"))
    try:
        session.command("set ngbehavior=hsa")
        session.command("set num_threads=1")
        session.command(f"source {path}")

        # ramps in track mode at mid code and at a probe code
        before, lag = ramp_transition(session, MID_CODE, vdd)
        probe, _ = ramp_transition(session, PROBE_CODE, vdd)
        step, code = choose_code(before, probe)

        # clocked staircases: a correction for what track mode misses, then a confirmation
        final, after, found, tried = clocked_search(
            lambda trial, stairs: staircase(session, trial, vdd, folder, stairs), code, step)
    except (SpiceError, CaptureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    if not found:
        # a transition outside every staircase has no measured error, only a bound
        print(f"error: no staircase held the 40 to 41 transition; codes and errors tried {tried}", file=sys.stderr)
        return 1

    print(f"error_before_lsb = {(before - TARGET) / LSB:.4f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"track_code = {code}")
    print(f"first_staircase_error_lsb = {tried[0][1]:.4f}")
    print(f"staircases = {len(tried)}")
    print(f"chosen_code = {final}")
    print(f"ramp_lag_mv = {lag * 1e3:.4f}")
    print(f"track_error_after_lsb = {(before + (code - MID_CODE) * step - TARGET) / LSB:.4f}")
    print(f"clocked_transition_found = {int(found)}")
    print(f"staircase_step_lsb = {STAIR_STEP / LSB:.3f}")
    print(f"error_after_lsb = {after:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
