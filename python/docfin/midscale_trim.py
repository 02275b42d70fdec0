"""Midscale trim on transistors: slow ramps in track mode predict the transition and the trim step,
and the production procedure sets the code from clocked staircases, all in one ngspice start."""

import os
import sys

import numpy as np

from .chain import comparator_vectors, core_deck, dc_codes, start_clock, transition
from .measure import CaptureError
from .record import COLUMNS, convert
from .session import Session, SpiceError, cpu_seconds
from .stimulus import FIRST_EDGE, PERIOD, held_pwl
from .trim import FIRST_STAIRS, LSB, STAIR_STEP, TARGET, TrimError, TrimRangeError, set_trim

MID_CODE = 16
WARMUP = 3


def trim_sources(code, vdd):
    return {bit: (vdd if (code >> bit) & 1 else 0.0) for bit in range(5)}


RAMP_LOW, RAMP_HIGH, RAMP_TIME = -0.035, 0.045, 3.2e-6


def stair_source(levels):
    """PWL points of a staircase in volts of x, behind its warm-up samples."""
    return held_pwl(np.concatenate([np.full(WARMUP, levels[0]), levels]))


def deck(header, netlist, vdd):
    # The bench selects between a slow ramp with the clock held (select high) and the clocked staircase.
    stimulus = [f"vramp ramp 0 pwl(0 {RAMP_LOW} {RAMP_TIME / 2:.4e} {RAMP_HIGH} {RAMP_TIME:.4e} {RAMP_LOW})",
                # The staircase is written in before each clocked run, so the ramps carry none of its breakpoints.
                f"vstair stair 0 pwl(0 {TARGET:.6f} 1 {TARGET:.6f})",
                "vselect select 0 dc 1",
                "bsrcp srcp 0 v=0.3+0.5*(v(select)>0.5 ? v(ramp) : v(stair))",
                "bsrcn srcn 0 v=0.3-0.5*(v(select)>0.5 ? v(ramp) : v(stair))"]
    trims = {bit: f"dc {level}" for bit, level in trim_sources(MID_CODE, vdd).items()}
    return core_deck("docfin midscale trim search", header, netlist, vdd, stimulus, trims)


def apply_code(session, code, vdd):
    for bit, level in trim_sources(code, vdd).items():
        session.command(f"alter vtrim{bit} dc = {level}")


def ramp_transition(session, code, vdd):
    """The 40 to 41 transition from a ramp up and back in track mode: (mean, lag between directions)."""
    apply_code(session, code, vdd)
    session.command(f"tran 20n {RAMP_TIME:.4e}")
    x = session.vector("v(srcp)") - session.vector("v(srcn)")
    codes = dc_codes({name: session.vector(name) for name in comparator_vectors()})
    top = int(np.argmax(x))
    found = [transition(x[part], codes[part], 40, TARGET) for part in (slice(0, top + 1), slice(top, len(x)))]
    if None in found:
        raise ValueError(f"no 40 to 41 transition in the ramp at trim code {code}")
    return (found[0] + found[1]) / 2, abs(found[0] - found[1])


def staircase(session, code, vdd, folder, levels):
    """Output codes of a clocked conversion of held levels behind the warm-up samples."""
    apply_code(session, code, vdd)
    count = WARMUP + len(levels)
    session.command(f"alter @vstair[pwl] = [ {stair_source(levels)} ]")
    start_clock(session, vdd)
    stop = FIRST_EDGE + (count + 3) * PERIOD
    # A 100 ps step limit gave the same codes as 50 ps on a staircase at tt in two thirds of the time;
    # the clock edges set their own breakpoints.
    session.command(f"tran 100p {stop:.4e}")
    session.command("linearize " + " ".join(COLUMNS[1:]))
    session.command("set wr_vecnames")
    session.command("set wr_singlescale")
    session.command(f"wrdata {os.path.join(folder, 'staircase.txt')} " + " ".join(COLUMNS[1:]))
    record = convert(os.path.join(folder, "staircase.txt"), FIRST_EDGE, PERIOD, count)
    return record["codes"][WARMUP:]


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

        # ramps in track mode predict, clocked staircases decide
        ramps = {}

        # every ramp and staircase goes into the log, so that a refused search can be read back
        def predict(code):
            ramps[code] = ramp_transition(session, code, vdd)
            print(f"ramp at trim code {code}: transition {ramps[code][0] * 1e3:.3f} mV, lag {ramps[code][1] * 1e3:.3f} mV",
                  file=sys.stderr)
            return ramps[code][0]

        def convert(code, levels):
            codes = staircase(session, code, vdd, folder, levels)
            print(f"staircase at trim code {code}: levels {levels[0] * 1e3:.3f} to {levels[-1] * 1e3:.3f} mV, "
                  f"codes {' '.join(str(value) for value in codes)}", file=sys.stderr)
            return codes

        result = set_trim(convert, predict, MID_CODE)
    except TrimRangeError as error:
        print(f"error: {error}; staircases at codes {[code for code, _ in error.result.measurements]}", file=sys.stderr)
        return 1
    except (SpiceError, CaptureError, TrimError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    track_before, lag = ramps[MID_CODE]
    track_code, first = result.measurements[0]
    first_error = abs(first - TARGET) / LSB if first is not None else (FIRST_STAIRS - 1) / 2 * STAIR_STEP / LSB
    print(f"error_before_lsb = {result.error_before_lsb:.4f}")
    print(f"track_error_before_lsb = {(track_before - TARGET) / LSB:.4f}")
    print(f"trim_step_mv = {result.step_v * 1e3:.4f}")
    print(f"track_code = {track_code}")
    print(f"first_staircase_error_lsb = {first_error:.4f}")
    print(f"staircases = {len(result.measurements)}")
    print(f"chosen_code = {result.code}")
    print(f"ramp_lag_mv = {lag * 1e3:.4f}")
    print(f"track_error_after_lsb = {(track_before + (track_code - MID_CODE) * result.step_v - TARGET) / LSB:.4f}")
    print("clocked_transition_found = 1")
    print(f"staircase_step_lsb = {STAIR_STEP / LSB:.3f}")
    print(f"error_after_lsb = {result.error_after_lsb:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
