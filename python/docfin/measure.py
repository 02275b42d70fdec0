"""Measurements on converter records: code error against an ideal quantizer, SNDR and SFDR."""

import numpy as np

from .decode import LEVELS


class CaptureError(ValueError):
    """A capture that is missing, truncated or garbled."""


# CAPTURE FILES

def load_capture(path, columns):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of arrays keyed by the expected column names (time first).
    """
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise CaptureError(f"capture {path} cannot be read: {error}") from None
    if len(lines) < 3:
        raise CaptureError(f"capture {path} has {len(lines)} lines, too few to be a record")

    header = [name.lower() for name in lines[0]]
    wanted = [name.lower() for name in columns]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise CaptureError(f"capture {path} lacks the columns {missing}; its header is {header}")

    rows = lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise CaptureError(f"capture {path} line {number} has {len(row)} values for {len(header)} columns: rows of unequal length")
        if not _numeric(row):
            raise CaptureError(f"capture {path} line {number} is not numeric: {' '.join(row)[:80]}")
    table = np.array([[float(word) for word in row] for row in rows])
    if not np.all(np.isfinite(table)):
        raise CaptureError(f"capture {path} holds a value that is not finite")

    data = {name: table[:, header.index(name)] for name in wanted}
    time = data[wanted[0]]
    if np.any(np.diff(time) <= 0):
        raise CaptureError(f"capture {path} has time that does not increase")
    return data


def _numeric(row):
    try:
        [float(word) for word in row]
        return True
    except ValueError:
        return False


def sample(time, values, instants):
    """Values at the given instants, linearly interpolated. Every instant must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise CaptureError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"but samples are needed from {instants.min():.4g} to {instants.max():.4g} s")
    return np.interp(instants, time, values)


def logic_levels(voltages, supply, margin=0.2):
    """Bits from latch outputs, and how many sat within margin*supply of half supply."""
    voltages = np.asarray(voltages, dtype=float)
    undecided = int(np.sum(np.abs(voltages - supply / 2) < margin * supply))
    return (voltages > supply / 2).astype(int), undecided


# IDEAL QUANTIZER

def ideal_codes(x, full_scale, levels=LEVELS):
    """Codes of an ideal mid-tread quantizer with the given differential full scale (p-p)."""
    lsb = full_scale / levels
    codes = np.floor(np.asarray(x, dtype=float) / lsb + levels / 2)
    return np.clip(codes, 0, levels - 1).astype(int)


def code_error(codes, x, full_scale):
    """Signed error of each code against the ideal quantizer of x."""
    codes = np.asarray(codes)
    if codes.shape != np.shape(x):
        raise ValueError(f"{codes.shape[0] if codes.ndim else 0} codes against {np.size(x)} input samples")
    return codes - ideal_codes(x, full_scale)


def worst_error(errors):
    """Largest error magnitude, and the index where it first occurs."""
    errors = np.asarray(errors)
    if errors.size == 0:
        raise ValueError("no samples")
    index = int(np.argmax(np.abs(errors)))
    return int(abs(errors[index])), index


def fit_aperture(codes, instants, source, full_scale, search=(-2e-9, 3e-9), step=1e-12):
    """Aperture delay that best fits the codes: least squared code error, then least worst error.

    source(t) gives the bench input (differential volts); only the delay is fitted, and
    among equally good delays the middle one of the best run is taken.
    Returns (delay, errors at that delay).
    """
    codes = np.asarray(codes)
    instants = np.asarray(instants, dtype=float)
    delays = np.arange(search[0], search[1] + step / 2, step)
    scores = []
    for delay in delays:
        errors = code_error(codes, source(instants + delay), full_scale).astype(float)
        scores.append((np.sum(errors ** 2), np.max(np.abs(errors))))
    best = min(scores)
    tied = [delay for delay, score in zip(delays, scores) if score == best]
    delay = tied[len(tied) // 2]
    return delay, code_error(codes, source(instants + delay), full_scale)


# SPECTRUM

def spectrum_figures(codes, signal_bin, harmonics=5):
    """SNDR and SFDR in dB of a coherently sampled record, and the worst spur's bin."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 16:
        raise ValueError(f"a record of {count} samples is too short for a spectrum")
    if not 0 < signal_bin < count // 2:
        raise ValueError(f"signal bin {signal_bin} is outside 1 to {count // 2 - 1}")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[signal_bin]
    if signal <= 0:
        raise ValueError("the record holds no signal at its bin")
    rest = power.copy()
    rest[signal_bin] = 0.0
    noise = rest.sum()
    spur_bin = int(np.argmax(rest))
    sndr = 10 * np.log10(signal / noise) if noise > 0 else float("inf")
    sfdr = 10 * np.log10(signal / rest[spur_bin]) if rest[spur_bin] > 0 else float("inf")
    return sndr, sfdr, spur_bin
