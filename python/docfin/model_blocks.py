"""Block simulations of the whole core in one ngspice start, reduced to the real-number model's parameters."""

import os
import time as clock

import numpy as np

from .chain import COMPARATOR_INPUTS, core_deck, start_clock
from .decode import HI, LO, M0, STAGE_BITS
from .gains import stage_figures
from .kick import HOLD
from .midscale_trim import trim_sources
from .residue import stage_residue
from .stimulus import FIRST_EDGE, PERIOD

LSB = 1.0 / 81
MID_CODE = 16
PROBE_CODE = 20

# Track-mode ramp of x, up and back, so that the lag of the chain cancels
RAMP_LIMIT = 0.58         # volts of x, beyond the over-range crossings of stage 0
RAMP_RATE = 2e5           # V/s, 0.2 mV/ns; the lag of about 1 mV each way cancels up and back
FAST_RATE = 1e6           # V/s, from the end of the full ramp to the short one
RAMP_MARGIN = 0.02        # crossings this close to the turning points are not paired
TRIM_LOW, TRIM_HIGH = -0.035, 0.045

# T/H bandwidth and noise
AC_POINTS = "dec 10 1e6 2e10"
NOISE_POINTS = "dec 10 1e5 2e10"
NOISE_OUTPUT = ("s0f1p", "s0f1n")   # the stage 0 folder whose crossing lies at midscale

# Clocked run, in LSB of x. The residue probe follows residue.py: a level on a crossing of every
# stage, a near full-scale step away from the far end, and two slope samples 0.1 LSB either side.
# The reference has one sample at its own level before it, because a residue of two samples back
# is below a thousandth of the step.
WARMUP = 2
PROBE_LEVEL = 36 + 1 / 6
FAR_LEVEL = -40
PROBE_DELTA = 0.1
HOLD_LEVELS = (-20, 0, 20)     # with the far level and the probe level, five
# The aperture is fitted to held samples of a full-scale sine, because the held value also moves
# with the input after the edge, which a ramp that stops short of the read does not show.
APERTURE_SINE = (0.5, 20.3125e6)   # volts of x, Hz
APERTURE_SAMPLES = 8
APERTURE_POINT = 0.1e-9            # PWL spacing of the sine
MIN_APERTURE_SAMPLES = 4
HELD_READ = HOLD["s0"] * PERIOD / 2 - 0.2e-9   # the held value is read just before stage 0 holds it
DECISION_READ = HOLD["s2"] * PERIOD / 2 - 0.2e-9   # and stage 2's inputs just before they are held

STAGE_OF_BIT = {LO: 0, M0: 0, HI: 0, **{bit: stage for stage, bits in enumerate(STAGE_BITS) for bit in bits}}


class BlockError(ValueError):
    """A block simulation that does not give the parameter it is run for."""


# DECK

def ramp_corners():
    """(time, x) corners of the track-mode input: the full ramp up and back at mid code, a fast
    run to the short ramp, and the short ramp up and back at the probe code."""
    full = 2 * RAMP_LIMIT / RAMP_RATE
    short = (TRIM_HIGH - TRIM_LOW) / RAMP_RATE
    corners = [(0.0, -RAMP_LIMIT), (full, RAMP_LIMIT), (2 * full, -RAMP_LIMIT)]
    corners.append((corners[-1][0] + (TRIM_LOW + RAMP_LIMIT) / FAST_RATE, TRIM_LOW))
    corners += [(corners[-1][0] + short, TRIM_HIGH), (corners[-1][0] + 2 * short, TRIM_LOW)]
    return corners


def deck(header, netlist, vdd):
    corners = ramp_corners()
    ramp = " ".join(f"{t:.5e} {x:.5f}" for t, x in corners)
    switch = corners[2][0]
    # dc 0 sets the operating point of the AC and noise runs at midscale; ac 1 is one volt of x
    stimulus = [f"vramp ramp 0 dc 0 ac 1 pwl({ramp})",
                "vstair stair 0 pwl(0 0 1 0)",
                # The closing sine of the clocked run comes from its own source: ngspice drops an alter
                # line of more than about fifty PWL points without a word.
                f"vsine sine 0 sin(0 {APERTURE_SINE[0]} {APERTURE_SINE[1]})",
                "vsinesel sinesel 0 pwl(0 0 1 0)",
                "vselect select 0 dc 1",
                "bx x 0 v=v(select)>0.5 ? v(ramp) : (v(sinesel)>0.5 ? v(sine) : v(stair))",
                "bsrcp srcp 0 v=0.3+0.5*v(x)",
                "bsrcn srcn 0 v=0.3-0.5*v(x)"]
    # the trim code steps from mid to the probe code where the full ramp ends
    probe = trim_sources(PROBE_CODE, vdd)
    trims = {bit: f"dc {level} pwl(0 {level} {switch:.5e} {level} {switch + 1e-9:.5e} {probe[bit]})"
             for bit, level in trim_sources(MID_CODE, vdd).items()}
    return core_deck("docfin model block simulations", header, netlist, vdd, stimulus, trims)


def saved_vectors():
    names = ["v(srcp)", "v(srcn)", "v(xdut.thp)", "v(xdut.thn)", "v(xdut.pb)", "v(clk)"]
    return names + [f"v(xdut.{node})" for pair in COMPARATOR_INPUTS.values() for node in pair]


def comparator_signals(read):
    """The fifteen comparator inputs, positive minus negative, by bit."""
    return [read(f"v(xdut.{COMPARATOR_INPUTS[bit][0]})") - read(f"v(xdut.{COMPARATOR_INPUTS[bit][1]})")
            for bit in range(15)]


# CROSSINGS

def zero_crossings(v, signal):
    """Places in v where the signal changes sign, linear between points, with dF/dv there."""
    v = np.asarray(v, dtype=float)
    signal = np.asarray(signal, dtype=float)
    places, slopes = [], []
    for i in np.nonzero(np.sign(signal[:-1]) * np.sign(signal[1:]) < 0)[0]:
        fraction = signal[i] / (signal[i] - signal[i + 1])
        places.append(v[i] + fraction * (v[i + 1] - v[i]))
        step = v[i + 1] - v[i]
        slopes.append((signal[i + 1] - signal[i]) / step if step != 0 else np.nan)
    return np.array(places), np.array(slopes)


def paired_crossings(x, v, signal, span=(-RAMP_LIMIT + RAMP_MARGIN, RAMP_LIMIT - RAMP_MARGIN), tolerance=6e-3):
    """Crossings of a ramp up and back, each the mean of its two directions, referred to v.

    The ramp must turn once. Each crossing on the way up is paired with the nearest one of the
    same slope sign on the way down, within tolerance (volts of v). A crossing without a partner
    fails unless its x lies outside the span, and pairs outside it are dropped.
    Returns (positions, slopes dF/dv) in increasing v.
    """
    x = np.asarray(x, dtype=float)
    top = int(np.argmax(x))
    if top == 0 or top == x.size - 1:
        raise BlockError("the ramp does not turn")
    found = []
    for part in (slice(0, top + 1), slice(top, x.size)):
        places, slopes = zero_crossings(v[part], signal[part])
        inputs, _ = zero_crossings(x[part], signal[part])
        order = np.argsort(places)
        found.append((places[order], slopes[order], inputs[order]))
    (up, up_slopes, up_x), (down, down_slopes, down_x) = found

    pairs, alone = [], []
    i = j = 0
    while i < up.size and j < down.size:
        if abs(up[i] - down[j]) <= tolerance and np.sign(up_slopes[i]) == np.sign(down_slopes[j]):
            pairs.append(((up[i] + down[j]) / 2, (up_slopes[i] + down_slopes[j]) / 2, (up_x[i] + down_x[j]) / 2))
            i += 1
            j += 1
        elif up[i] < down[j]:
            alone.append(up_x[i])
            i += 1
        else:
            alone.append(down_x[j])
            j += 1
    alone += list(up_x[i:]) + list(down_x[j:])
    inside = [place for place in alone if span[0] <= place <= span[1]]
    if inside:
        raise BlockError(f"{len(inside)} crossings without a partner in the other direction, "
                         f"the first at x = {1e3 * inside[0]:.2f} mV")
    kept = [(place, slope) for place, slope, input_x in pairs if span[0] <= input_x <= span[1]]
    return np.array([place for place, _ in kept]), np.array([slope for _, slope in kept])


def static_transfer(x, v, limit=0.5):
    """Cubic fit of v against x inside +-limit: coefficients from the constant term up."""
    inside = np.abs(x) <= limit
    if np.count_nonzero(inside) < 8:
        raise BlockError("too few ramp points for the T/H transfer")
    return np.polynomial.polynomial.polyfit(x[inside], v[inside], 3)


# BANDWIDTH

def corner_frequency(frequency, magnitude):
    """The -3 dB frequency against the lowest-frequency gain, log-interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise BlockError("the AC sweep has no increasing frequencies")
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise BlockError("the T/H gain does not fall 3 dB inside the AC sweep")
    i = below[0]
    fraction = (magnitude[i - 1] - level) / (magnitude[i - 1] - magnitude[i])
    return float(np.exp(np.log(frequency[i - 1]) + fraction * np.log(frequency[i] / frequency[i - 1])))


# CLOCKED RUN

def clocked_sequence():
    """Per sample: level of x in LSB and slope of x in V/s through its edge, or (None, None) for
    the closing sine samples; and the marks of the probes.

    Marks give sample indices: the residue probe in residue.py's form, the static hold levels
    and the sine samples of the aperture fit.
    """
    samples = [(FAR_LEVEL, 0.0)] * WARMUP
    start = len(samples)
    samples += [(PROBE_LEVEL, 0.0)] * 2 + [(FAR_LEVEL, 0.0), (PROBE_LEVEL, 0.0),
                                           (PROBE_LEVEL + PROBE_DELTA, 0.0), (PROBE_LEVEL - PROBE_DELTA, 0.0)]
    residue_mark = {"reference": start + 1, "disturbed": start + 3, "plus": start + 4, "minus": start + 5}
    holds = [WARMUP - 1, start + 1]
    for level in HOLD_LEVELS:
        holds.append(len(samples))
        samples.append((level, 0.0))
    sine = list(range(len(samples), len(samples) + APERTURE_SAMPLES))
    samples += [(None, None)] * APERTURE_SAMPLES
    return samples, {"residue": residue_mark, "holds": holds, "sine": sine}


def sine_input(t):
    amplitude, frequency = APERTURE_SINE
    return amplitude * np.sin(2 * np.pi * frequency * t)


def level_pwl(samples, first=FIRST_EDGE, period=PERIOD):
    """(times, x) corners of the held levels: each settles 2 ns after the edge before its own."""
    levels = [level for level, _ in samples if level is not None]
    times, values = [0.0], [levels[0] * LSB]
    for index, level in enumerate(levels[1:], start=1):
        edge = first + index * period
        times += [edge - period + 2e-9, edge - period + 2.2e-9]
        values += [values[-1], level * LSB]
    return np.array(times), np.array(values)


def sine_start(samples, first=FIRST_EDGE, period=PERIOD):
    """The closing sine starts once the last level has been read."""
    levels = sum(level is not None for level, _ in samples)
    return first + (levels - 1) * period + HELD_READ + 0.2e-9


def clocked_pwl(samples, first=FIRST_EDGE, period=PERIOD):
    """(times, x) corners of the whole clocked input, the sine drawn every APERTURE_POINT, for the fits."""
    times, values = level_pwl(samples, first, period)
    if any(level is None for level, _ in samples):
        start = sine_start(samples, first, period)
        stop = first + (len(samples) - 1) * period + DECISION_READ + 0.5e-9
        section = np.arange(start, stop + APERTURE_POINT, APERTURE_POINT)
        times = np.concatenate([times, [start - 0.1e-9], section])
        values = np.concatenate([values, [values[-1]], sine_input(section)])
    return times, values


def pole_response(times, values, instants, corner):
    """Output of one pole at `corner` Hz driven by a piecewise-linear input from its settled start,
    read at the given instants (exact for linear segments)."""
    rate = 2 * np.pi * corner
    grid = np.union1d(times, instants)
    x = np.interp(grid, times, values)
    y = np.empty_like(x)
    y[0] = x[0]
    for i in range(1, grid.size):
        step = grid[i] - grid[i - 1]
        slope = (x[i] - x[i - 1]) / step
        decay = np.exp(-rate * step)
        y[i] = x[i] - slope / rate + (y[i - 1] - x[i - 1] + slope / rate) * decay
    return np.interp(instants, grid, y)


def aperture_delay(seen, times, values, edges, corner, transfer, hold, search=(-1e-9, 1.5e-9)):
    """Delay after the edge, and gain, at which the model's T/H (one pole, static transfer, hold
    error), fed the same input, best fits the levels seen at the decisions (least squares).

    Returns (delay, gain): the gain scales the held value, because the decisions of the clocked
    chain need not keep the gain of the track-mode crossings.
    """
    seen = np.asarray(seen, dtype=float)
    edges = np.asarray(edges, dtype=float)
    kept = np.isfinite(seen)
    if np.count_nonzero(kept) < MIN_APERTURE_SAMPLES:
        raise BlockError(f"{np.count_nonzero(kept)} sine samples are left for the aperture fit, "
                         f"fewer than {MIN_APERTURE_SAMPLES}")
    seen, edges = seen[kept], edges[kept]

    def fit(delay):
        tracked = np.polynomial.polynomial.polyval(pole_response(times, values, edges + delay, corner), transfer)
        held = tracked + np.polynomial.polynomial.polyval(tracked, hold)
        gain = float(np.dot(seen, held) / np.dot(held, held))
        return float(np.sum((seen - gain * held) ** 2)), gain

    grid = np.arange(search[0], search[1] + 5e-12, 10e-12)
    coarse = grid[int(np.argmin([fit(delay)[0] for delay in grid]))]
    if coarse in (grid[0], grid[-1]):
        raise BlockError(f"no aperture delay within {search[0] * 1e12:.0f} to {search[1] * 1e12:.0f} ps "
                         "fits the decided sine samples")
    fine = np.arange(coarse - 10e-12, coarse + 10.5e-12, 1e-12)
    delay = float(fine[int(np.argmin([fit(delay)[0] for delay in fine]))])
    return delay, fit(delay)[1]


def crossing_time(time, signal, level, after, rising=True):
    """First time after `after` at which the signal passes the level in the given direction."""
    time = np.asarray(time)
    signal = np.asarray(signal) - level
    for i in np.nonzero(time[1:] > after)[0] + 1:
        if (signal[i - 1] < 0 <= signal[i]) if rising else (signal[i - 1] > 0 >= signal[i]):
            return time[i - 1] + signal[i - 1] / (signal[i - 1] - signal[i]) * (time[i] - time[i - 1])
    raise BlockError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after * 1e9:.1f} ns")


def hold_terms(tracked, held):
    """Hold-mode error held - tracked as a cubic in the tracked value, constant term first."""
    tracked = np.asarray(tracked, dtype=float)
    held = np.asarray(held, dtype=float)
    if tracked.size < 5:
        raise BlockError("a cubic hold error needs at least five levels")
    return np.polynomial.polynomial.polyfit(tracked, held - tracked, 3)


# ANALYSES

def write_deck(folder, header, netlist, vdd):
    path = os.path.join(folder, "model_blocks.sp")
    with open(path, "w") as stream:
        stream.write(deck(header, netlist, vdd))
    return path


def run(session, path, vdd):
    """Every block simulation of the model in one ngspice start on the deck at path.

    Returns the model parameters and the figures printed beside them.
    """
    session.command("set ngbehavior=hsa")
    session.command("set num_threads=1")
    session.command(f"source {path}")
    session.command("save " + " ".join(saved_vectors()))
    parameters = {}
    figures = {"cpu": {}}
    started = clock.process_time()

    # track-mode ramps: the full one at mid code, the short one at the probe code
    corners = ramp_corners()
    session.command(f"tran 10n {corners[-1][0]:.5e}")
    read = session.vector
    time = read("time")
    full = time <= corners[2][0]
    x = (read("v(srcp)") - read("v(srcn)"))[full]
    v = (read("v(xdut.thp)") - read("v(xdut.thn)"))[full]
    signals = [signal[full] for signal in comparator_signals(read)]
    crossings, slopes = [], []
    for bit, signal in enumerate(signals):
        places, gains = paired_crossings(x, v, signal)
        if places.size == 0:
            raise BlockError(f"comparator {bit} has no crossing on the ramp")
        crossings.append(places)
        slopes.append(gains)
    parameters["crossings"] = crossings
    parameters["slopes"] = slopes
    parameters["saturation"] = [float(np.max(np.abs(signal))) for signal in signals]
    parameters["transfer"] = static_transfer(x, v)
    top = int(np.argmax(x))
    for stage in range(4):
        folders = [signals[bit][:top + 1] for bit in STAGE_BITS[stage]]
        figures[f"stage{stage}"] = stage_figures(x[:top + 1], folders, stage)

    short = time >= corners[3][0]
    x = (read("v(srcp)") - read("v(srcn)"))[short]
    v = (read("v(xdut.thp)") - read("v(xdut.thn)"))[short]
    signals = [signal[short] for signal in comparator_signals(read)]
    parameters["trim_step"] = trim_step(x, v, signals, crossings, PROBE_CODE - MID_CODE)
    figures["cpu"]["ramps"] = clock.process_time() - started

    # T/H bandwidth and the gain to the noise output at midscale
    session.command(f"ac {AC_POINTS}")
    session.command("let model_th = mag(v(xdut.thp) - v(xdut.thn))")
    session.command(f"let model_noise_gain = mag(v(xdut.{NOISE_OUTPUT[0]}) - v(xdut.{NOISE_OUTPUT[1]}))")
    session.command("let model_frequency = real(frequency)")
    th_gain = read("model_th")
    parameters["corner"] = corner_frequency(read("model_frequency"), th_gain)
    output_gain = float(read("model_noise_gain")[0])

    # noise estimate at a stage 0 folder output, so it holds the T/H and stage 0 alike
    # A save list leaves the noise analysis nothing to write, so it is dropped here and given again.
    session.command("delete all")
    session.command(f"noise v(xdut.{NOISE_OUTPUT[0]},xdut.{NOISE_OUTPUT[1]}) vramp {NOISE_POINTS}")
    stage0_noise = float(read("onoise_total")[0])
    if not (np.isfinite(stage0_noise) and stage0_noise > 0):
        raise BlockError("the noise analysis gave no positive total")
    figures["noise_uv"] = 1e6 * stage0_noise / output_gain
    # referred to the T/H output, where the model adds it
    parameters["noise"] = stage0_noise / output_gain * th_gain[0]
    figures["cpu"]["ac_noise"] = clock.process_time() - started - figures["cpu"]["ramps"]

    # clocked run
    samples, marks = clocked_sequence()
    times, values = clocked_pwl(samples)
    levels = level_pwl(samples)
    points = " ".join(f"{t:.5e} {value:.6f}" for t, value in zip(*levels))
    session.command(f"alter @vstair[pwl] = [ {points} ]")
    start = sine_start(samples)
    session.command(f"alter @vsinesel[pwl] = [ 0 0 {start - 0.1e-9:.5e} 0 {start:.5e} 1 ]")
    for bit, level in trim_sources(MID_CODE, vdd).items():
        session.command(f"alter @vtrim{bit}[pwl] = [ 0 {level} 1 {level} ]")
    start_clock(session, vdd)
    # the last reading is the stage 2 decision of the last sample
    stop = FIRST_EDGE + (len(samples) - 1) * PERIOD + DECISION_READ + 0.5e-9
    session.command("save time " + " ".join(saved_vectors()))
    session.command(f"tran 100p {stop:.4e}")
    clocked = clocked_figures({name: read(name) for name in ["time"] + saved_vectors()}, samples, marks,
                              times, values, parameters, vdd)
    parameters.update(clocked["parameters"])
    figures.update(clocked["figures"])
    figures["cpu"]["clocked"] = clock.process_time() - started - sum(figures["cpu"].values())
    return parameters, figures


def trim_step(x, v, signals, crossings, codes, window=(TRIM_LOW + 0.01, TRIM_HIGH - 0.01)):
    """Mean shift per code of the crossings well inside the short ramp, against the same crossings
    at mid code, in volts of v.

    Stage 3 is left out: its crossings of one comparator lie 1 LSB apart, and a shift of four
    codes is about half of that, so its partner at mid code would be ambiguous.
    """
    shifts = []
    for bit, signal in enumerate(signals):
        if STAGE_OF_BIT[bit] == 3:
            continue
        places, _ = paired_crossings(x, v, signal, span=window)
        for place in places:
            nearest = crossings[bit][np.argmin(np.abs(crossings[bit] - place))]
            if abs(nearest - place) < LSB:
                shifts.append(place - nearest)
    if not shifts:
        raise BlockError("no crossing inside the short ramp gives the trim step")
    return float(np.mean(shifts)) / codes


def decided_levels(crossings, slopes, measured, guesses, reach=1.5 * LSB):
    """The T/H output level that a stage's comparator inputs stand for at its decision.

    measured holds one row a sample, one column a comparator of the stage. Each sample is read on
    the comparator nearest its zero: its track-mode crossing nearest the guess, plus the measured
    input over the slope there. A sample that reads more than reach from its guess is left out
    (NaN), because its nearest crossing is then not the one it was decided on.
    """
    levels = []
    for row, guess in zip(np.asarray(measured, dtype=float), guesses):
        comparator = int(np.argmin(np.abs(row)))
        places = np.asarray(crossings[comparator], dtype=float)
        nearest = int(np.argmin(np.abs(places - guess)))
        level = places[nearest] + row[comparator] / slopes[comparator][nearest]
        levels.append(level if abs(level - guess) <= reach else np.nan)
    return np.array(levels)


def clocked_figures(data, samples, marks, times, values, parameters, vdd):
    """Hold error, aperture delay, track start and residues from the clocked record."""
    time = data["time"]
    v = data["v(xdut.thp)"] - data["v(xdut.thn)"]
    edges = FIRST_EDGE + PERIOD * np.arange(len(samples))

    # hold error at static levels
    tracked = np.interp(edges[marks["holds"]], time, v)
    held = np.interp(edges[marks["holds"]] + HELD_READ, time, v)
    terms = hold_terms(tracked, held)

    # T/H track start: PB rises after each edge
    starts = [crossing_time(time, data["v(xdut.pb)"], vdd / 2, edge + 0.5e-9) - edge for edge in edges[1:4]]
    track_start = float(np.mean(starts))

    # Aperture delay and hold gain fitted to the sine samples as stage 2 decides them. The held T/H
    # output alone reads the aperture about 0.3 ns late at tt against the codes, because the stage 0
    # folders are still settling from their equalizer when they are held.
    sine = marks["sine"]
    guesses = np.interp(edges[sine] + HELD_READ, time, v)
    bits = STAGE_BITS[2]
    decided = np.array([np.interp(edges[sine] + DECISION_READ, time, data[f"v(xdut.{COMPARATOR_INPUTS[bit][0]})"]
                                  - data[f"v(xdut.{COMPARATOR_INPUTS[bit][1]})"]) for bit in bits]).T
    seen = decided_levels([parameters["crossings"][bit] for bit in bits], [parameters["slopes"][bit] for bit in bits],
                          decided, guesses)
    # A chain that decides far from its own track-mode crossings (a broken stage) leaves too few
    # samples, and the held T/H output stands in, which the printed aperture_source says.
    try:
        aperture, hold_gain = aperture_delay(seen, times, values, edges[sine], parameters["corner"],
                                             parameters["transfer"], terms)
        source = 2
    except BlockError:
        aperture, hold_gain = aperture_delay(guesses, times, values, edges[sine], parameters["corner"],
                                             parameters["transfer"], terms)
        source = 0
    terms = hold_gain * terms + (hold_gain - 1) * np.array([0.0, 1.0, 0.0, 0.0])
    gain = parameters["transfer"][1]

    # residue of the previous sample in every stage, less what the model's own T/H pole keeps
    memory = np.exp(-2 * np.pi * parameters["corner"] * (PERIOD + aperture - track_start))
    mark = marks["residue"]
    step = FAR_LEVEL - PROBE_LEVEL
    th_moved = np.interp(edges[mark["disturbed"]] + HELD_READ, time, v) - np.interp(edges[mark["reference"]] + HELD_READ, time, v)
    th_residue = th_moved / (gain * LSB) / step
    residues, measured = [], []
    for stage in range(4):
        folders = [data[f"v(xdut.s{stage}f{j}p)"] - data[f"v(xdut.s{stage}f{j}n)"] for j in range(3)]
        found = stage_residue(time, folders, stage, mark, PROBE_DELTA)
        measured.append(found)
        residues.append(found / step - memory)
    return {"parameters": {"hold": terms, "aperture": aperture, "track_start": track_start, "residues": residues},
            "figures": {"th_residue": th_residue, "stage_residue_lsb": measured, "hold_gain": hold_gain,
                        "aperture_source": source, "aperture_samples": int(np.count_nonzero(np.isfinite(seen)))}}
