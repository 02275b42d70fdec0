import numpy as np
import pytest

from docfin.chain import dc_codes, transition, COMPARATOR_INPUTS
from docfin.decode import ideal_word
from docfin.midscale_trim import (ATTEMPTS, CONFIRM_STAIRS, FIRST_STAIRS, LSB, MID_CODE, PROBE_CODE, TARGET,
                                  choose_code, clocked_search, stair_levels)


def test_transition_found_between_points_nearest_target():
    x = np.arange(0, 10, 1.0)
    codes = np.array([39, 40, 40, 41, 41, 40, 41, 42, 42, 42])
    assert transition(x, codes, 40, 2.0) == pytest.approx(2.5)
    assert transition(x, codes, 40, 6.0) == pytest.approx(5.5)
    assert transition(x[::-1], codes[::-1], 40, 2.0) == pytest.approx(2.5)
    assert transition(x, np.full(10, 40), 40, 2.0) is None
    with pytest.raises(ValueError):
        transition(x, codes[:5], 40, 2.0)


@pytest.mark.parametrize("error_lsb, code", [(0.0, 16), (-0.5, 20), (0.5, 12), (-0.3, 18), (0.3, 14)])
def test_code_choice_cancels_known_error(error_lsb, code):
    step = 1.6e-3
    before = TARGET + error_lsb * LSB
    found_step, chosen = choose_code(before, before + (PROBE_CODE - MID_CODE) * step)
    assert found_step == pytest.approx(step)
    assert chosen == code


def test_code_choice_clamps_and_refuses_a_reversed_trim():
    assert choose_code(TARGET - 0.2, TARGET - 0.2 + 4 * 1.6e-3)[1] == 31
    assert choose_code(TARGET + 0.2, TARGET + 0.2 + 4 * 1.6e-3)[1] == 0
    with pytest.raises(ValueError):
        choose_code(TARGET, TARGET - 4 * 1.6e-3)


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


def test_staircases_straddle_the_target():
    levels = stair_levels(FIRST_STAIRS)
    assert levels[0] < TARGET - 0.5 * LSB and levels[-1] > TARGET + 0.5 * LSB
    assert np.all(np.diff(levels) > 0)
    confirm = stair_levels(CONFIRM_STAIRS)
    assert confirm[0] < TARGET - 0.4 * LSB and confirm[-1] > TARGET + 0.4 * LSB
    assert np.mean(confirm) == pytest.approx(TARGET)


def test_correction_moves_a_clocked_transition_onto_the_target():
    from docfin.midscale_trim import correct
    step = 1.6e-3
    assert correct(20, TARGET + 0.25 * LSB, step) == 18
    assert correct(20, TARGET - 0.25 * LSB, step) == 22
    assert correct(20, TARGET + 0.02 * LSB, step) == 20
    assert correct(30, TARGET - 0.5 * LSB, step) == 31


def test_staircase_error_inside_and_beyond():
    from docfin.midscale_trim import staircase_error
    levels = stair_levels(FIRST_STAIRS)
    codes = np.where(levels > TARGET + 0.2 * LSB, 41, 40)
    error, found = staircase_error(levels, codes)
    assert found is not None
    assert error == pytest.approx(0.2, abs=0.04)
    error, found = staircase_error(levels, np.full(levels.size, 40))
    assert found is None
    assert error == pytest.approx((levels[-1] - TARGET) / LSB)
    assert error > 0.5


class Converter:
    """A clocked converter whose 40 to 41 transition lies at `offset` + (code - 16) * step."""

    def __init__(self, offset, step=1.6e-3):
        self.offset, self.step, self.calls = offset, step, []

    def measure(self, code, stairs):
        self.calls.append((code, stairs))
        levels = stair_levels(stairs)
        place = self.offset + (code - MID_CODE) * self.step
        return levels, np.where(levels > place, 41, 40)


@pytest.mark.parametrize("offset_lsb", [-0.3, 0.2, 0.37, 0.9, -1.4])
def test_clocked_search_reports_what_it_measured(offset_lsb):
    converter = Converter(TARGET + offset_lsb * LSB)
    code, error, found, tried = clocked_search(converter.measure, MID_CODE, converter.step)
    true_error = abs(converter.offset + (code - MID_CODE) * converter.step - TARGET) / LSB
    assert found
    assert error == pytest.approx(true_error, abs=0.05 + 1e-9)
    assert error <= 0.25
    assert code in [trial for trial, _ in tried]
    assert len(tried) <= ATTEMPTS
    assert converter.calls[0][1] == FIRST_STAIRS
    assert all(stairs == CONFIRM_STAIRS for _, stairs in converter.calls[1:])


def test_clocked_search_stops_when_no_correction_is_needed():
    converter = Converter(TARGET + 0.02 * LSB)
    code, error, found, tried = clocked_search(converter.measure, MID_CODE, converter.step)
    assert (code, found, len(tried)) == (MID_CODE, True, 1)
    assert error == pytest.approx(0.0, abs=0.06)


def test_clocked_search_gives_up_after_its_attempts():
    # the trim moves the transition three times less than the ramps said, so each correction falls short
    converter = Converter(TARGET + 3.0 * LSB, step=0.5e-3)
    code, error, found, tried = clocked_search(converter.measure, MID_CODE, 1.5e-3)
    assert len(tried) == ATTEMPTS
    assert not found


def test_a_staircase_that_crosses_without_the_transition_fails():
    from docfin.midscale_trim import beyond
    levels = stair_levels(FIRST_STAIRS)
    with pytest.raises(ValueError):
        beyond(levels, np.array([39] * 6 + [42] * 6))
    assert beyond(levels, np.full(levels.size, 41)) < levels[0]
    assert beyond(levels, np.full(levels.size, 40)) > levels[-1]
