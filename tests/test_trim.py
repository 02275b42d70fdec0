import numpy as np
import pytest

from docfin.chain import dc_codes, transition, COMPARATOR_INPUTS
from docfin.decode import ideal_word
from docfin.midscale_trim import LSB, MID_CODE, PROBE_CODE, TARGET, choose_code, stair_levels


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


def test_staircase_straddles_the_target():
    levels = stair_levels()
    assert levels[0] < TARGET - 0.5 * LSB and levels[-1] > TARGET + 0.5 * LSB
    assert np.all(np.diff(levels) > 0)


def test_correction_moves_a_clocked_transition_onto_the_target():
    from docfin.midscale_trim import correct
    step = 1.6e-3
    assert correct(20, TARGET + 0.25 * LSB, step) == 18
    assert correct(20, TARGET - 0.25 * LSB, step) == 22
    assert correct(20, TARGET + 0.02 * LSB, step) == 20
    assert correct(30, TARGET - 0.5 * LSB, step) == 31


def test_staircase_error_inside_and_beyond():
    from docfin.midscale_trim import staircase_error
    levels = stair_levels()
    codes = np.where(levels > TARGET + 0.2 * LSB, 41, 40)
    error, found = staircase_error(levels, codes)
    assert found is not None
    assert error == pytest.approx(0.2, abs=0.04)
    error, found = staircase_error(levels, np.full(levels.size, 40))
    assert found is None
    assert error == pytest.approx((levels[-1] - TARGET) / LSB)
    assert error > 0.5
