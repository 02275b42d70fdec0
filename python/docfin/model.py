"""The real-number model of the converter in Verilator, and its bench."""

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from . import model_blocks
from .decode import LEVELS, LO, M0, HI, PATTERN_SHIFT, STAGE_BITS
from .measure import spectrum_figures
from .session import Session, SpiceError, cpu_seconds
from .stimulus import FIRST_EDGE, PERIOD

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SOURCES = (os.path.join(ROOT, "model", "docfin_model.sv"), os.path.join(ROOT, "rtl", "docfin_decode.sv"))
MID_CODE = 16
FULL_SCALE = 1.0          # 2 (VREFP - VREFN), volts p-p differential
LSB = FULL_SCALE / LEVELS
MAX_CROSSINGS = 128       # as in the model

SINE_SAMPLES = 4096
SINE_BIN = 1861           # 45.435 MHz at 100 MS/s
SINE_AMPLITUDE = 0.5
DENSITY_LIMIT = 0.52      # the code-density ramp runs +-0.52 V
DENSITY_PER_LSB = 128     # samples per LSB of ramp
WARMUP = 2                # samples ahead of every staircase, dropped


class ModelError(RuntimeError):
    """The model could not be built or run, or its output cannot be read."""


class DensityRangeError(ValueError):
    """A code-density ramp that does not reach both end codes, so no transition can be placed."""


# STIMULI

@dataclass
class Sine:
    amplitude: float
    frequency: float
    offset: float = 0.0
    phase: float = 0.0


@dataclass
class Pwl:
    times: np.ndarray
    values: np.ndarray


def level_stimulus(levels, first=FIRST_EDGE, period=PERIOD):
    """x held at one level a sample, each level settled 2 ns after the edge before its own."""
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        start = first + (index - 1) * period + 2e-9
        times += [start, start + 0.2e-9]
        values += [levels[index - 1], levels[index]]
    return Pwl(np.array(times), np.array(values))


def ramp_stimulus(low, high, count, first=FIRST_EDGE, period=PERIOD, aperture=0.0):
    """A linear ramp that reaches low and high at the first and last sampling instants."""
    start, stop = first + aperture, first + (count - 1) * period + aperture
    slope = (high - low) / (stop - start)
    end = first + count * period
    return Pwl(np.array([0.0, end]), np.array([low - slope * start, low + slope * (end - start)]))


# PARAMETERS

def ideal_crossings(bit, reach=46):
    """Crossings of an ideal chain in volts of x, with the sign of the slope there."""
    if bit in (LO, M0, HI):
        position = {LO: -27, M0: 0, HI: 27}[bit]
        return [((position + 1 / 6) * LSB, 1.0)]
    stage = next(k for k, bits in enumerate(STAGE_BITS) if bit in bits)
    folder = STAGE_BITS[stage].index(bit)
    step = (9.0, 3.0, 1.0, 1.0 / 3)[stage]
    span = 5 if stage == 0 else int(reach / step)
    found = []
    for n in range(-span, span + 1):
        phase = (n + PATTERN_SHIFT[stage] - folder) % 6
        if phase in (0, 3):
            found.append(((n * step + 1 / 6) * LSB, 1.0 if phase == 0 else -1.0))
    return found


def ideal_parameters(period=PERIOD):
    """A chain without errors: unit T/H, crossings on the ideal places, no noise and no memory."""
    crossings, slopes = [], []
    for bit in range(15):
        found = ideal_crossings(bit)
        crossings.append(np.array([place for place, _ in found]))
        slopes.append(np.array([10.0 * sign for _, sign in found]))
    return {"corner": 1e12, "aperture": 0.0, "track_start": period / 2,
            "transfer": np.array([0.0, 1.0, 0.0, 0.0]), "hold": np.zeros(4), "noise": 0.0,
            "trim_step": 1.6e-3, "residues": np.zeros(4), "crossings": crossings, "slopes": slopes,
            "saturation": [1.0] * 15}


def write_parameters(parameters, path):
    lines = [f"corner {parameters['corner']:.9e}", f"aperture {parameters['aperture']:.9e}",
             f"track_start {parameters['track_start']:.9e}",
             "transfer " + " ".join(f"{c:.9e}" for c in parameters["transfer"]),
             "hold_error " + " ".join(f"{c:.9e}" for c in parameters["hold"]),
             f"noise {parameters['noise']:.9e}", f"trim_step {parameters['trim_step']:.9e}",
             "residue " + " ".join(f"{r:.9e}" for r in parameters["residues"])]
    for bit in range(15):
        places, slopes = np.asarray(parameters["crossings"][bit]), np.asarray(parameters["slopes"][bit])
        if places.size == 0 or places.size > MAX_CROSSINGS or places.size != slopes.size:
            raise ModelError(f"comparator {bit} has {places.size} crossings and {slopes.size} slopes")
        lines += [f"comparator {bit}", f"stage {model_blocks.STAGE_OF_BIT[bit]}",
                  f"saturation {parameters['saturation'][bit]:.9e}", f"crossings {places.size}"]
        lines += [f"{place:.9e} {slope:.9e}" for place, slope in zip(places, slopes)]
    lines.append("end")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def write_stimulus(path, stimulus, count, code, seed, first=FIRST_EDGE, period=PERIOD):
    lines = [f"code {int(code)}", f"seed {int(seed)}", f"first {first:.9e}", f"period {period:.9e}",
             f"samples {int(count)}"]
    if isinstance(stimulus, Sine):
        lines.append(f"kind sine {stimulus.offset:.9e} {stimulus.amplitude:.9e} "
                     f"{stimulus.frequency:.12e} {stimulus.phase:.9e}")
    else:
        lines += ["kind pwl", f"points {len(stimulus.times)}"]
        lines += [f"{t:.12e} {value:.9e}" for t, value in zip(stimulus.times, stimulus.values)]
    lines.append("end")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


# VERILATOR

def build(folder):
    """Compile the model with the decoder into folder; returns the executable."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelError("verilator is not on the path")
    work = os.path.join(folder, "verilator")
    # -O0 halves the build, and the model runs a few milliseconds a record either way.
    command = [verilator, "--binary", "--timing", "-j", "1", "--top-module", "docfin_model",
               "-o", "docfin_model", "--Mdir", work,
               "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0", *SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "verilator.log"), "w") as stream:
        stream.write(result.stdout + result.stderr)
    binary = os.path.join(work, "docfin_model")
    if result.returncode != 0 or not os.path.exists(binary):
        raise ModelError(f"the Verilator build failed; see {os.path.join(folder, 'verilator.log')}")
    return binary


def read_output(path, count):
    """Per sample: input, held value, comparator word, code and over-range flag."""
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except OSError as error:
        raise ModelError(f"model output {path} cannot be read: {error}") from None
    if not lines or lines[0].split() != ["sample", "input", "held", "word", "code", "ovr"]:
        raise ModelError(f"model output {path} has no header")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != count:
        raise ModelError(f"model output {path} holds {len(rows)} samples, not {count}")
    try:
        index = np.array([int(row[0]) for row in rows])
        inputs = np.array([float(row[1]) for row in rows])
        held = np.array([float(row[2]) for row in rows])
        words = np.array([int(row[3], 16) for row in rows])
        codes = np.array([int(row[4]) for row in rows])
        flags = np.array([int(row[5]) for row in rows])
    except (ValueError, IndexError):
        raise ModelError(f"model output {path} has a garbled row") from None
    if np.any(index != np.arange(count)) or any(len(row) != 6 for row in rows):
        raise ModelError(f"model output {path} has rows out of order or of the wrong length")
    if codes.min() < 0 or codes.max() >= LEVELS or np.any((flags != 0) & (flags != 1)):
        raise ModelError(f"model output {path} has codes or flags out of range")
    return {"input": inputs, "held": held, "words": words, "codes": codes, "flags": flags}


class Model:
    """A built model with its parameters, run in its own folder."""

    def __init__(self, folder, parameters, seed=1, binary=None):
        self.folder = os.path.abspath(folder)
        os.makedirs(self.folder, exist_ok=True)
        self.binary = binary or build(self.folder)
        self.parameter_path = os.path.join(self.folder, "model_parameters.txt")
        write_parameters(parameters, self.parameter_path)
        self.parameters = parameters
        self.seed = int(seed)
        self.runs = 0

    def run(self, stimulus, count, code=MID_CODE, name=None, first=FIRST_EDGE, period=PERIOD):
        """Convert `count` samples of a stimulus at a trim code: dict of per-sample arrays."""
        self.runs += 1
        name = name or f"run{self.runs}"
        stimulus_path = os.path.join(self.folder, f"{name}_input.txt")
        output_path = os.path.join(self.folder, f"{name}_output.txt")
        # every run draws its own noise, repeatably
        write_stimulus(stimulus_path, stimulus, count, code, self.seed * 7919 + self.runs, first, period)
        result = subprocess.run([self.binary, f"+parameters={self.parameter_path}", f"+stimulus={stimulus_path}",
                                 f"+output={output_path}"], capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"the model stopped on {name}: {(result.stdout + result.stderr).strip()[-300:]}")
        return read_output(output_path, count)

    def convert(self, code, levels):
        """Codes of held input levels at a trim code, behind a short warm-up at the first level."""
        levels = np.asarray(levels, dtype=float)
        held = np.concatenate([np.full(WARMUP, levels[0]), levels])
        return self.run(level_stimulus(held), held.size, code)["codes"][WARMUP:]


# CODE DENSITY

def code_density_transitions(codes, low, high, levels=LEVELS):
    """Transitions 1 to levels-1 (volts) of a uniform ramp from low to high, one code a sample."""
    codes = np.asarray(codes)
    if codes.size < 2 * levels:
        raise ValueError(f"a code-density record of {codes.size} samples is too short")
    if not high > low:
        raise ValueError("the ramp must rise")
    counts = np.bincount(codes, minlength=levels)
    if counts.size > levels:
        raise ValueError(f"codes above {levels - 1} in the record")
    if counts[0] == 0 or counts[-1] == 0:
        raise DensityRangeError("the ramp does not reach both end codes")
    spacing = (high - low) / (codes.size - 1)
    return low - spacing / 2 + spacing * np.cumsum(counts)[:-1], counts


def linearity(transitions, full_scale=FULL_SCALE):
    """INL (terminal line through the first and last transitions), INL against the ideal
    transitions, and DNL, all in LSB, one value a transition or code."""
    transitions = np.asarray(transitions, dtype=float)
    count = transitions.size
    width = (transitions[-1] - transitions[0]) / (count - 1)
    if not width > 0:
        raise ValueError("the first and last transitions are not in order")
    inl = (transitions - transitions[0]) / width - np.arange(count)
    ideal = (np.arange(1, count + 1) - (count + 1) / 2) * full_scale / (count + 1)
    absolute = (transitions - ideal) / (full_scale / (count + 1))
    dnl = np.diff(transitions) / width - 1
    return inl, absolute, dnl


def largest(values):
    """Largest magnitude."""
    return float(np.max(np.abs(np.asarray(values, dtype=float))))


# BENCH

def block_parameters(session, folder, header, netlist, vdd):
    """Run the block simulations in a started session; returns (parameters, figures).

    The deck is written before ngspice runs, from the project root."""
    path = model_blocks.write_deck(folder, header, netlist, vdd)
    return model_blocks.run(session, path, vdd)


def sine_record(model, code, samples=SINE_SAMPLES, signal_bin=SINE_BIN, amplitude=SINE_AMPLITUDE):
    frequency = signal_bin / samples / PERIOD
    return model.run(Sine(amplitude, frequency, phase=0.3), samples, code, name="sine")


def density_record(model, code, limit=DENSITY_LIMIT):
    count = int(round(2 * limit / LSB * DENSITY_PER_LSB))
    stimulus = ramp_stimulus(-limit, limit, count, aperture=model.parameters["aperture"])
    return model.run(stimulus, count, code, name="density"), count


def density_figures(codes, limit=DENSITY_LIMIT):
    """INL, absolute INL, DNL and missing codes of a density record, or None with the reason when
    the ramp does not reach both end codes; any other fault of the record raises."""
    try:
        transitions, counts = code_density_transitions(codes, -limit, limit)
    except DensityRangeError as error:
        return None, str(error)
    inl, absolute, dnl = linearity(transitions)
    return {"inl": largest(inl), "absolute": largest(absolute), "dnl": largest(dnl),
            "missing": int(np.count_nonzero(counts == 0))}, ""


def print_figures(parameters, figures, trim, sine, density):
    print(f"trim_code = {trim.code}")
    print(f"trim_step_mv = {trim.step_v * 1e3:.4f}")
    print(f"error_before_lsb = {trim.error_before_lsb:.4f}")
    print(f"error_after_lsb = {trim.error_after_lsb:.4f}")
    print(f"model_trim_step_mv = {parameters['trim_step'] * 1e3:.4f}")
    for stage in range(4):
        found = figures[f"stage{stage}"]
        for name in ("gain_min", "gain_median", "gain_max", "window_min", "window_max"):
            if np.isfinite(found[name]):
                print(f"stage{stage}_{name} = {found[name]:.4g}")
    print(f"noise_estimate_uv = {figures['noise_uv']:.2f}")
    print(f"th_bandwidth_mhz = {parameters['corner'] / 1e6:.1f}")
    print(f"th_gain = {parameters['transfer'][1]:.5f}")
    print(f"th_offset_mv = {parameters['transfer'][0] * 1e3:.3f}")
    print(f"th_second_order = {parameters['transfer'][2]:.5f}")
    print(f"th_third_order = {parameters['transfer'][3]:.5f}")
    print(f"aperture_delay_ps = {parameters['aperture'] * 1e12:.1f}")
    print(f"track_start_ns = {parameters['track_start'] * 1e9:.3f}")
    hold = parameters["hold"]
    print(f"hold_offset_mv = {hold[0] * 1e3:.3f}")
    print(f"hold_gain_error = {hold[1]:.5f}")
    print(f"hold_second_order = {hold[2]:.5f}")
    print(f"hold_third_order = {hold[3]:.5f}")
    print(f"hold_gain = {figures['hold_gain']:.5f}")
    print(f"aperture_source_stage = {figures['aperture_source']}")
    print(f"aperture_samples = {figures['aperture_samples']}")
    print(f"th_residue = {figures['th_residue']:.5f}")
    for stage in range(4):
        print(f"stage{stage}_residue = {parameters['residues'][stage]:.5f}")
        print(f"stage{stage}_residue_lsb = {figures['stage_residue_lsb'][stage]:.4f}")
    print(f"sndr_db = {sine['sndr']:.2f}")
    print(f"sfdr_db = {sine['sfdr']:.2f}")
    print(f"sfdr_spur_bin = {sine['spur']}")
    print(f"sine_overrange_samples = {sine['flags']}")
    # Without both end codes the density figures are not printed, so their rows have no value
    # for this run, which signoff counts as an error; the figures above stand on their own records.
    if density is None:
        return
    print(f"inl_max_lsb = {density['inl']:.4f}")
    print(f"inl_absolute_max_lsb = {density['absolute']:.4f}")
    print(f"dnl_max_lsb = {density['dnl']:.4f}")
    print(f"missing_codes = {density['missing']}")


def main():
    from .trim import TrimError, TrimRangeError, set_trim

    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)
    path = model_blocks.write_deck(folder, header, netlist, vdd)

    # ngspice writes its model warnings where it runs, so it runs in the run folder
    os.chdir(folder)
    session = Session(os.path.join(folder, "ngspice.log"))
    start = cpu_seconds()
    try:
        parameters, figures = model_blocks.run(session, path, vdd)
    except (SpiceError, model_blocks.BlockError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()

    blocks = cpu_seconds()
    try:
        model = Model(os.path.join(folder, "model"), parameters, seed)
        built = cpu_seconds()
        # A part whose transition needs a code beyond the range is converted at the end code it reached.
        try:
            trim = set_trim(model.convert)
            in_range = 1
        except TrimRangeError as error:
            trim = error.result
            in_range = 0
        record = sine_record(model, trim.code)
        sndr, sfdr, spur = spectrum_figures(record["codes"], SINE_BIN)
        ramp, count = density_record(model, trim.code)
        density, reason = density_figures(ramp["codes"])
    except (ModelError, TrimError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finished = cpu_seconds()
    parts = ", ".join(f"{name} {seconds:.1f}" for name, seconds in figures["cpu"].items())
    print(f"CPU seconds: block simulations {blocks - start:.1f} ({parts}), Verilator build {built - blocks:.1f}, "
          f"model runs {finished - built:.1f}", file=sys.stderr)
    print(f"trim_in_range = {in_range}")
    if density is None:
        # Not an error line: the run's other figures stand, and the rows of the missing ones get no value.
        print(f"density record: {reason}, so this run prints no INL, DNL or missing-code figure", file=sys.stderr)
    print_figures(parameters, figures, trim,
                  {"sndr": sndr, "sfdr": sfdr, "spur": spur, "flags": int(record["flags"].sum())}, density)
    print(f"cpu_s = {finished:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
