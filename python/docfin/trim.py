"""Production trim of the midscale transition, found from output codes as a tester reads them."""

from dataclasses import dataclass, field

import numpy as np

LSB = 1.0 / 81
TARGET = LSB / 2          # the 40 to 41 transition of an ideal mid-tread quantizer
BELOW = 40
CODES = 81
FIRST_TRIM, LAST_TRIM = 0, 31
NOMINAL_STEP = 1.6e-3     # volts a trim code at tt; only the tester's first guess uses it

STAIR_STEP = 0.1 * LSB    # a transition read between two stairs is within 0.05 LSB
FIRST_STAIRS = 10         # +-0.45 LSB around the target
CONFIRM_STAIRS = 8        # +-0.35 LSB
COARSE_LEVELS = TARGET + np.arange(-2, 3) * LSB
FINE_STAIRS = 12          # covers one coarse interval with a stair to spare at each end
PROBE_CODES = 4           # code distance of the second ramp or staircase for the step
ATTEMPTS = 3              # staircases from the first corrected code on

# A code at most 40 may sit this far above a code over 40 (one flickering stair) before the
# response counts as non-monotonic. A transistor run has no noise, so this covers settling only.
NOISE = 0.15 * LSB
STRAY_CODES = 2


class TrimError(ValueError):
    """The part cannot be trimmed, or what it returned cannot be read."""


class TrimRangeError(TrimError):
    """The transition stays more than half a step from the target at code 0 or 31.

    The procedure ran to its end, and `result` holds what it measured.
    """

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


@dataclass
class Reading:
    code: int
    levels: np.ndarray
    codes: np.ndarray
    transition: float     # measured when found, else an estimate from the codes at the end beyond it
    found: bool

    @property
    def resolved(self):
        """Found between two stairs no further apart than STAIR_STEP."""
        return self.found and np.max(np.diff(self.levels)) <= STAIR_STEP * 1.001


@dataclass
class TrimResult:
    code: int
    step_v: float             # volts the transition rises a code
    transition_before_v: float
    transition_after_v: float
    error_before_lsb: float   # signed, transition minus target
    error_after_lsb: float    # magnitude
    measurements: list = field(default_factory=list)   # (code, transition or None), every staircase in order
    predictions: list = field(default_factory=list)    # (code, predicted transition)
    before_measured: bool = True   # False: the start code was not measured, and its transition is referred through step_v
    in_range: bool = True
    conversions: int = 0           # levels converted in all


def to_lsb(volts):
    return (volts - TARGET) / LSB


def stair_levels(count, centre=TARGET, spacing=STAIR_STEP):
    return centre + (np.arange(count) - (count - 1) / 2) * spacing


def correct(code, transition, step):
    """The code that moves a transition found at a given code onto the target."""
    return int(np.clip(code + round((TARGET - transition) / step), FIRST_TRIM, LAST_TRIM))


def check_codes(codes, count):
    if codes is None:
        raise TrimError("the conversion returned no codes")
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size != count:
        raise TrimError(f"the conversion returned {codes.size} codes for {count} levels")
    if not np.issubdtype(codes.dtype, np.integer):
        raise TrimError(f"the conversion returned codes of type {codes.dtype}, not integers")
    if codes.min() < 0 or codes.max() >= CODES:
        raise TrimError(f"the conversion returned codes outside 0 to {CODES - 1}: {codes.min()} to {codes.max()}")
    return codes.astype(int)


def read_staircase(code, levels, codes):
    """The 40 to 41 transition of one staircase, or an estimate beyond its end.

    A reading is refused when any code exceeds a code at a level more than NOISE above it.
    A flicker within NOISE is read at the middle of the levels where 40 and 41 overlap.
    """
    levels = np.asarray(levels, dtype=float)
    codes = check_codes(codes, levels.size)
    order = np.argsort(levels)
    levels, codes = levels[order], codes[order]

    for upper in range(levels.size):
        lower = levels < levels[upper] - NOISE
        if np.any(codes[lower] > codes[upper]):
            worst = int(np.argmax(np.where(lower, codes, -1)))
            raise TrimError(f"non-monotonic response at trim code {code}: code {codes[worst]} at "
                            f"{levels[worst] * 1e3:.3f} mV but {codes[upper]} at {levels[upper] * 1e3:.3f} mV")

    # Beyond a staircase that ends in 40 or 41, the estimate is one LSB from the next transition
    # when the staircase holds it, else one stair out (at most LSB/2), so that a correction does not
    # overshoot. Further out it is the middle of the codes between.
    spacing = min(np.min(np.diff(levels)), LSB / 2) if levels.size > 1 else LSB / 2
    high = codes > BELOW
    if high.all():
        if codes[0] == BELOW + 1:
            place = levels[0] - spacing
            if np.any(codes > BELOW + 1):
                place = min(place, middle(levels, codes, BELOW + 1) - LSB)
        else:
            place = levels[0] - (codes[0] - BELOW - 0.5) * LSB
        reading = Reading(code, levels, codes, place, False)
    elif not high.any():
        if codes[-1] == BELOW:
            place = levels[-1] + spacing
            if np.any(codes < BELOW):
                place = max(place, middle(levels, codes, BELOW - 1) + LSB)
        else:
            place = levels[-1] + (BELOW + 0.5 - codes[-1]) * LSB
        reading = Reading(code, levels, codes, place, False)
    else:
        lowest_high = np.flatnonzero(high)[0]
        highest_low = np.flatnonzero(~high)[-1]
        # A missing code 40 or 41 leaves a step of two codes, which is still the transition above
        # code 40 (slow has shown 39 then 41). A wider step is no record of one transition.
        fine = levels.size < 2 or np.min(np.diff(levels)) <= LSB / 2
        if fine and (codes[highest_low], codes[lowest_high]) not in ((BELOW, BELOW + 1), (BELOW - 1, BELOW + 1),
                                                                      (BELOW, BELOW + 2)):
            raise TrimError(f"no 40 to 41 transition at trim code {code}: codes step from "
                            f"{codes[highest_low]} to {codes[lowest_high]}")
        reading = Reading(code, levels, codes, (levels[lowest_high] + levels[highest_low]) / 2, True)

    # The specification allows 2 LSB of code error at a corner, so a code may lie that far from the
    # code its level would have beside the transition read (fast has shown 41 then 43, 0.5 LSB apart).
    expected = BELOW + np.ceil((levels - reading.transition) / LSB)
    stray = np.abs(codes - expected) > STRAY_CODES
    if np.any(stray):
        index = int(np.argmax(stray))
        raise TrimError(f"code {codes[index]} at {levels[index] * 1e3:.3f} mV at trim code {code} "
                        f"does not fit a transition at {reading.transition * 1e3:.3f} mV")
    return reading


def middle(levels, codes, below):
    """Middle of the levels where the sorted codes step from at most `below` to above it."""
    return (levels[codes > below][0] + levels[codes <= below][-1]) / 2


def set_trim(convert, predict=None, start_code=16, attempts=ATTEMPTS):
    """Set the trim code that puts the 40 to 41 transition nearest +LSB/2.

    convert(code, levels) gives the output codes of a clocked conversion of held levels at a
    trim code, and predict(code), when given, an estimate of the transition in volts at a code.
    Raises TrimError when the part cannot be read or trimmed, TrimRangeError when the code
    needed lies beyond 0 to 31.
    """
    if not FIRST_TRIM <= start_code <= LAST_TRIM:
        raise TrimError(f"start code {start_code} is outside {FIRST_TRIM} to {LAST_TRIM}")
    readings = []
    conversions = [0]

    def measure(code, levels):
        levels = np.asarray(levels, dtype=float)
        conversions[0] += levels.size
        reading = read_staircase(code, levels, convert(code, levels))
        readings.append(reading)
        return reading

    # STEP AND FIRST CODE
    predictions = []
    if predict is not None:
        probe_code = start_code + PROBE_CODES if start_code + PROBE_CODES <= LAST_TRIM else start_code - PROBE_CODES
        for trial in (start_code, probe_code):
            value = predict(trial)
            if value is None or not np.isfinite(value):
                raise TrimError(f"no predicted transition at trim code {trial}")
            predictions.append((trial, float(value)))
        step = checked_step(predictions[0], predictions[1])
        reading = measure(correct(start_code, predictions[0][1], step), stair_levels(FIRST_STAIRS))
    else:
        start, reading = locate_start(measure, start_code)
        step = checked_step((start.code, start.transition), (reading.code, reading.transition))

    # CLOCKED CORRECTION
    for _ in range(attempts - 1):
        if predict is None:
            step = fitted_step(readings, step)
        code = next_code(readings, reading, step)
        if code is None:
            break
        if code == reading.code:
            # beyond the staircase at a code already clamped: look again where the codes point
            reading = measure(code, stair_levels(FIRST_STAIRS, reading.transition))
        else:
            reading = measure(code, stair_levels(CONFIRM_STAIRS))

    return finish(readings, predictions, step, start_code, conversions[0])


def next_code(readings, reading, step):
    """The code to measure next, or None when the search is done.

    A staircase resolves 0.1 LSB and a code moves about 0.13 LSB, so the correction can swing
    between two codes already measured. It then tries a code between the nearest pair that
    straddles the target, and stops when they are neighbours.
    """
    resolved = {trial.code: trial.transition for trial in readings if trial.resolved}
    corrected = correct(reading.code, reading.transition, step)
    if corrected not in resolved:
        return corrected
    below = [code for code, place in resolved.items() if place < TARGET]
    above = [code for code, place in resolved.items() if place >= TARGET]
    if not below or not above:
        return None
    low, high = max(below), min(above)
    if high - low < 2:
        return None
    share = (TARGET - resolved[low]) / (resolved[high] - resolved[low])
    return int(np.clip(low + round(share * (high - low)), low + 1, high - 1))


def fitted_step(readings, step):
    """Least-squares step over every resolved reading, once two codes have one."""
    pairs = [(trial.code, trial.transition) for trial in readings if trial.resolved]
    if len({code for code, _ in pairs}) < 2:
        return step
    codes, places = np.array(pairs).T
    fitted = float(np.polyfit(codes, places, 1)[0])
    if not fitted > 0:
        raise TrimError(f"the trim moves the transition the wrong way ({fitted * 1e3:.3f} mV a code)")
    return fitted


def checked_step(first, second):
    """Volts a code from two (code, transition) pairs; the transition must rise with the code."""
    (first_code, first_place), (second_code, second_place) = first, second
    step = (second_place - first_place) / (second_code - first_code)
    if not step > 0:
        raise TrimError(f"the trim moves the transition the wrong way ({step * 1e3:.3f} mV a code)")
    return step


def locate_start(measure, start_code):
    """The tester's search without a prediction: a coarse and a fine staircase at the start code,
    then one at a second code for the step. Returns the readings at both codes."""
    coarse = measure(start_code, COARSE_LEVELS)
    start = measure(start_code, stair_levels(FINE_STAIRS, coarse.transition))
    if not start.resolved:
        start = measure(start_code, stair_levels(FINE_STAIRS, start.transition))
        if not start.resolved:
            raise TrimError(f"two fine staircases at trim code {start_code} missed the transition")

    # The second code is the nominal correction, at least four codes from the start towards the target.
    guess = correct(start_code, start.transition, NOMINAL_STEP)
    direction = -1 if guess < start_code else 1
    probe_code = start_code + direction * max(PROBE_CODES, abs(guess - start_code))
    if not FIRST_TRIM <= probe_code <= LAST_TRIM:
        probe_code = int(np.clip(probe_code, FIRST_TRIM, LAST_TRIM))
        if abs(probe_code - start_code) < PROBE_CODES:
            probe_code = start_code - direction * PROBE_CODES
    expected = start.transition + (probe_code - start_code) * NOMINAL_STEP
    probe = measure(probe_code, stair_levels(FINE_STAIRS, expected))
    if not probe.resolved:
        probe = measure(probe_code, stair_levels(FINE_STAIRS, probe.transition))
        if not probe.resolved:
            raise TrimError(f"two staircases at trim code {probe_code} missed the transition")
    return start, probe


def finish(readings, predictions, step, start_code, conversions):
    found = [reading for reading in readings if reading.resolved]
    if not found:
        raise TrimError("no staircase held the 40 to 41 transition; codes tried "
                        f"{[reading.code for reading in readings]}")
    best = min(found, key=lambda reading: (abs(reading.transition - TARGET), reading.code))

    at_start = [reading for reading in found if reading.code == start_code]
    if at_start:
        before = at_start[-1].transition
    else:
        nearest = min(found, key=lambda reading: abs(reading.code - start_code))
        before = nearest.transition - (nearest.code - start_code) * step

    miss = best.transition - TARGET
    clamped_high = best.code == LAST_TRIM and miss < 0
    clamped_low = best.code == FIRST_TRIM and miss > 0
    in_range = not ((clamped_high or clamped_low) and abs(miss) - STAIR_STEP / 2 > step / 2)

    result = TrimResult(
        code=best.code,
        step_v=step,
        transition_before_v=before,
        transition_after_v=best.transition,
        error_before_lsb=to_lsb(before),
        error_after_lsb=abs(to_lsb(best.transition)),
        measurements=[(reading.code, reading.transition if reading.resolved else None) for reading in readings],
        predictions=predictions,
        before_measured=bool(at_start),
        in_range=in_range,
        conversions=conversions,
    )
    if not in_range:
        raise TrimRangeError(f"the transition needs a code beyond {FIRST_TRIM} to {LAST_TRIM}: "
                             f"{to_lsb(best.transition):+.2f} LSB at code {best.code}, step {step * 1e3:.3f} mV", result)
    return result
