"""Logic benches of docfin_digital in Icarus: every comparator word against decode.py, and the reset test."""

import argparse
import os
import re
import subprocess
import sys

from .decode import decode_table

SOURCES = "rtl/docfin_digital.f"
SWEEP_BENCH = "rtl/tb/docfin_digital_tb.sv"
RESET_BENCH = "rtl/tb/docfin_reset_tb.sv"
WORDS = 1 << 15

# Latch outputs behind their strobing CLK edge, in ps. The transistor records at slow, tt and fast
# put every decision 0.55 to 1.3 ns behind its edge, and the sweep runs at both ends of a wider span.
LATCH_PS = (300, 2500)


class BenchError(RuntimeError):
    """A logic bench that could not be built, run or read."""


# STIMULUS

def sweep_words():
    """Every 15-bit word once, in an order that changes every stage's bits from sample to sample."""
    return [(index * 0x2B5B + 0x1234) & (WORDS - 1) for index in range(WORDS)]


def read_words(path):
    """Comparator words from a file of one hex word a line (the model's stream)."""
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise BenchError(f"words {path} cannot be read: {error}") from None
    words = []
    for number, line in enumerate(lines, start=1):
        if not re.fullmatch(r"[0-9a-fA-F]{1,4}", line) or int(line, 16) >= WORDS:
            raise BenchError(f"words {path} line {number} is no 15-bit hex word: {line[:40]}")
        words.append(int(line, 16))
    if not words:
        raise BenchError(f"words {path} holds no words")
    return words


def write_words(path, words):
    with open(path, "w") as stream:
        stream.write("".join(f"{word:04x}\n" for word in words))


def model_stream(folder, seed=5):
    """Comparator words and codes of the real-number model on a sine and a ramp.

    The model runs with ideal parameters whose crossings are moved by a seeded offset of 0.15 LSB
    sigma and with 0.2 LSB of noise, so that its words hold bubbles and disagreeing stages as well
    as the ideal chain's 243 words a code.
    """
    import numpy as np
    from .model import LSB, Model, Sine, ideal_parameters, ramp_stimulus

    parameters = ideal_parameters()
    draw = np.random.default_rng(seed)
    parameters["crossings"] = [np.sort(places + draw.normal(0, 0.15 * LSB, places.size))
                              for places in parameters["crossings"]]
    parameters["noise"] = 0.2 * LSB
    model = Model(os.path.join(folder, "model"), parameters, seed)
    records = [model.run(Sine(0.55, 1861 / 4096 / 10e-9, phase=0.3), 4096, name="sine"),
               model.run(ramp_stimulus(-0.55, 0.55, 8192), 8192, name="ramp")]
    words = [int(word) for record in records for word in record["words"]]
    codes = [int(code) for record in records for code in record["codes"]]
    flags = [int(flag) for record in records for flag in record["flags"]]
    return words, codes, flags


# CHECK

def compare(log_path, words, codes, flags):
    """Failures and checked samples of a bench log of lines 'sample word code ovr'.

    An unknown output bit counts as a failure. A log that misses samples, repeats or reorders
    them, or disagrees on the word driven is no record of this run and raises.
    """
    try:
        with open(log_path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BenchError(f"bench log {log_path} cannot be read: {error}") from None
    if len(lines) != len(words):
        raise BenchError(f"bench log {log_path} has {len(lines)} samples for {len(words)} words")

    failures = 0
    for index, (line, word) in enumerate(zip(lines, words)):
        if len(line) != 4 or line[0] != str(index) or not re.fullmatch(r"[0-9a-f]{4}", line[1]):
            raise BenchError(f"bench log {log_path} line {index + 1} is garbled: {' '.join(line)[:60]}")
        if int(line[1], 16) != word:
            raise BenchError(f"bench log {log_path} line {index + 1} drove {line[1]}, not {word:04x}")
        if not re.fullmatch(r"[0-9a-fA-FxXzZ]{2}", line[2]) or not re.fullmatch(r"[01xXzZ]", line[3]):
            raise BenchError(f"bench log {log_path} line {index + 1} is garbled: {' '.join(line)[:60]}")
        if re.search(r"[xXzZ]", line[2] + line[3]):
            failures += 1
        elif (int(line[2], 16), int(line[3])) != (codes[word], flags[word]):
            failures += 1
    return failures, len(words)


# TOOLS

def run(command, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read()[-2000:]
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{tail}")


def compile_bench(folder, bench, name):
    target = os.path.join(folder, f"{name}.vvp")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", target, "-c", SOURCES, bench], os.path.join(folder, f"{name}.build.log"))
    return target


# BENCHES

def sweep(folder, model_words=None):
    codes, flags = decode_table()
    words = sweep_words()

    # the model's own decoder against the reference, sample by sample
    failures = 0
    if model_words:
        streamed = read_words(model_words)
    else:
        streamed, model_codes, model_flags = model_stream(folder)
        wrong = sum((code, flag) != (codes[word], flags[word])
                    for word, code, flag in zip(streamed, model_codes, model_flags))
        print(f"model_decoder_failures = {wrong}")
        failures += wrong
    words += streamed
    stimulus = os.path.join(folder, "words.hex")
    write_words(stimulus, words)
    program = compile_bench(folder, SWEEP_BENCH, "sweep")

    # Every word is checked at each latch delay, and a failure at either counts.
    for latch in LATCH_PS:
        log = os.path.join(folder, f"decoded_{latch}ps.txt")
        run(["vvp", "-n", program, f"+words={stimulus}", f"+log={log}", f"+latch_ps={latch}"],
            os.path.join(folder, f"sweep_{latch}ps.log"))
        found, checked = compare(log, words, codes, flags)
        print(f"failures_at_{latch}ps = {found}")
        failures += found
    print(f"model_words = {len(words) - WORDS}")
    print(f"failures = {failures}")
    print(f"checked = {checked}")


def reset(folder):
    program = compile_bench(folder, RESET_BENCH, "reset")
    log = os.path.join(folder, "reset.log")
    run(["vvp", "-n", program], log)
    with open(log) as stream:
        found = re.findall(r"^unknown_outputs = (\d+)$", stream.read(), re.M)
    if len(found) != 1:
        raise BenchError(f"{log} holds {len(found)} lines of unknown_outputs, not one")
    print(f"unknown_outputs = {found[0]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("sweep", "reset"))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--model-words", help="hex comparator words from the model, one a line, checked after the sweep")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "sweep":
            sweep(arguments.folder, arguments.model_words)
        else:
            reset(arguments.folder)
    except (BenchError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
