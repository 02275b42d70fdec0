import numpy as np
import pytest

from docfin.chain import dc_codes, transition, COMPARATOR_INPUTS
from docfin.decode import ideal_word
from docfin.trim import (CONFIRM_STAIRS, FIRST_STAIRS, LSB, STAIR_STEP, TARGET, TrimError, checked_step, correct,
                         read_staircase, stair_levels)


def test_transition_found_between_points_nearest_target():
    x = np.arange(0, 10, 1.0)
    codes = np.array([39, 40, 40, 41, 41, 40, 41, 42, 42, 42])
    assert transition(x, codes, 40, 2.0) == pytest.approx(2.5)
    assert transition(x, codes, 40, 6.0) == pytest.approx(5.5)
    assert transition(x[::-1], codes[::-1], 40, 2.0) == pytest.approx(2.5)
    assert transition(x, np.full(10, 40), 40, 2.0) is None
    with pytest.raises(ValueError):
        transition(x, codes[:5], 40, 2.0)


def test_dc_codes_from_comparator_signs():
    # comparator inputs of +-0.1 V set from ideal words give back the ideal codes
    xs = np.array([-30.2, -0.3, 0.3, 0.7, 25.1])
    words = [ideal_word(x) for x in xs]
    vectors = {}
    for bit, (positive, negative) in COMPARATOR_INPUTS.items():
        signs = np.array([(word >> bit) & 1 for word in words]) * 2 - 1
        vectors[f"v(xdut.{positive})"] = 1.4 + 0.1 * signs
        vectors[f"v(xdut.{negative})"] = 1.4 - 0.1 * signs
    assert list(dc_codes(vectors)) == [10, 40, 40, 41, 65]


# CODE CHOICE
@pytest.mark.parametrize("error_lsb, code", [(0.0, 16), (-0.5, 20), (0.5, 12), (-0.3, 18), (0.3, 14)])
def test_code_choice_cancels_known_error(error_lsb, code):
    step = 1.6e-3
    before = TARGET + error_lsb * LSB
    found_step = checked_step((16, before), (20, before + 4 * step))
    assert found_step == pytest.approx(step)
    assert checked_step((20, before + 4 * step), (16, before)) == pytest.approx(step)
    assert correct(16, before, found_step) == code


def test_code_choice_clamps_and_refuses_a_reversed_trim():
    assert correct(16, TARGET - 0.2, 1.6e-3) == 31
    assert correct(16, TARGET + 0.2, 1.6e-3) == 0
    with pytest.raises(TrimError):
        checked_step((16, TARGET), (20, TARGET - 4 * 1.6e-3))
    with pytest.raises(TrimError):
        checked_step((16, TARGET), (20, TARGET))


def test_correction_moves_a_clocked_transition_onto_the_target():
    step = 1.6e-3
    assert correct(20, TARGET + 0.25 * LSB, step) == 18
    assert correct(20, TARGET - 0.25 * LSB, step) == 22
    assert correct(20, TARGET + 0.02 * LSB, step) == 20
    assert correct(30, TARGET - 0.5 * LSB, step) == 31


# STAIRCASE READING
def test_staircases_straddle_the_target():
    levels = stair_levels(FIRST_STAIRS)
    assert levels[0] < TARGET - 0.4 * LSB and levels[-1] > TARGET + 0.4 * LSB
    assert np.all(np.diff(levels) == pytest.approx(STAIR_STEP))
    confirm = stair_levels(CONFIRM_STAIRS)
    assert confirm[0] < TARGET - 0.3 * LSB and confirm[-1] > TARGET + 0.3 * LSB
    assert np.mean(confirm) == pytest.approx(TARGET)


@pytest.mark.parametrize("order", [1, -1])
def test_staircase_reads_a_known_transition(order):
    levels = stair_levels(FIRST_STAIRS)
    codes = np.where(levels > TARGET + 0.2 * LSB, 41, 40)
    reading = read_staircase(16, levels[::order], codes[::order])
    assert reading.found
    assert reading.transition == pytest.approx(TARGET + 0.2 * LSB)
    low = read_staircase(16, levels[::order], np.where(levels > TARGET - 0.3 * LSB, 41, 40)[::order])
    assert low.transition == pytest.approx(TARGET - 0.3 * LSB)


def test_staircase_beyond_either_end_gives_an_estimate_outside_it():
    levels = stair_levels(FIRST_STAIRS)
    above = read_staircase(16, levels, np.full(levels.size, 40))
    assert not above.found and above.transition > levels[-1]
    below = read_staircase(16, levels, np.full(levels.size, 41))
    assert not below.found and below.transition < levels[0]
    far = read_staircase(16, levels, np.where(levels > TARGET, 43, 42))
    next_to = read_staircase(16, levels, np.where(levels > TARGET, 42, 41))
    assert next_to.transition == pytest.approx(TARGET - LSB)
    next_to = read_staircase(16, levels, np.where(levels > TARGET, 40, 39))
    assert next_to.transition == pytest.approx(TARGET + LSB)
    assert not far.found and far.transition == pytest.approx(levels[0] - 1.5 * LSB)
    assert above.transition == pytest.approx(levels[-1] + STAIR_STEP)
    assert below.transition == pytest.approx(levels[0] - STAIR_STEP)


def test_a_missing_code_beside_the_transition_is_read():
    # 41 then 43 half an LSB above the transition, as at fast
    levels = stair_levels(12)
    codes = np.array([39] + [40] * 5 + [41] * 5 + [43])
    reading = read_staircase(16, levels, codes)
    assert reading.found
    assert reading.transition == pytest.approx(TARGET)


@pytest.mark.parametrize("low, high", [(39, 41), (40, 42)])
def test_a_missing_code_40_or_41_at_the_step_is_read(low, high):
    # 39 then 41 at the step, as at slow
    levels = stair_levels(8)
    reading = read_staircase(23, levels, np.where(levels > TARGET, high, low))
    assert reading.found
    assert reading.transition == pytest.approx(TARGET)


def test_one_flickering_stair_is_read_at_its_middle():
    levels = stair_levels(12)
    codes = np.where(levels > TARGET, 41, 40)
    codes[7] = 40            # 41, 40, 41 over two stairs
    reading = read_staircase(16, levels, codes)
    assert reading.found
    assert reading.transition == pytest.approx(TARGET + 0.1 * LSB)


@pytest.mark.parametrize("codes", [
    [40] * 5 + [41, 40, 40, 41] + [41] * 3,        # 41, 40, 40, 41: two stairs back
    [40] * 5 + [41] * 4 + [40] * 3,                # falls back at the top
    [41] * 6 + [40] * 6,                           # reversed
    [40] * 3 + [0] + [40] * 4 + [41] * 4,          # a stray code in the run
    [39] * 6 + [42] * 6,                           # no 40 or 41 at the step
    [40] * 6 + [41] * 5 + [80],                    # a stray code at the end
    [40] * 6 + [41] * 5 + [44],                    # three codes on in half an LSB
])
def test_garbled_or_non_monotonic_staircase_fails(codes):
    with pytest.raises(TrimError):
        read_staircase(16, stair_levels(FIRST_STAIRS), np.array(codes))


@pytest.mark.parametrize("codes", [
    None,
    np.full(FIRST_STAIRS - 1, 40),
    np.full((2, FIRST_STAIRS), 40),
    np.full(FIRST_STAIRS, 40.0),
    np.full(FIRST_STAIRS, 81),
    np.full(FIRST_STAIRS, -1),
    np.array(["40"] * FIRST_STAIRS),
])
def test_missing_or_garbled_capture_fails(codes):
    with pytest.raises(TrimError):
        read_staircase(16, stair_levels(FIRST_STAIRS), codes)


def test_staircase_source_holds_the_first_level_through_the_warm_up():
    from docfin.midscale_trim import WARMUP, stair_source
    from docfin.stimulus import FIRST_EDGE, PERIOD
    points = np.array(stair_source(np.array([0.001, 0.002, 0.004])).split(), dtype=float)
    times, values = points[0::2], points[1::2]
    assert np.all(np.diff(times) > 0)
    edges = FIRST_EDGE + PERIOD * np.arange(WARMUP + 3)
    assert np.interp(edges, times, values) == pytest.approx([0.001] * WARMUP + [0.001, 0.002, 0.004])
