import numpy as np
import pytest

from docfin.trim import (ATTEMPTS, CONFIRM_STAIRS, FIRST_STAIRS, LSB, TARGET, TrimError, TrimRangeError, set_trim)

STEP = 1.6e-3


class Converter:
    """An ideal quantizer whose 40 to 41 transition lies at error + (code - 16) * step + wobble[code]."""

    def __init__(self, error_lsb, step=STEP, wobble_lsb=0.0, seed=3):
        self.step = step
        wobble = np.random.default_rng(seed).uniform(-1, 1, 32) * wobble_lsb * LSB
        self.places = TARGET + error_lsb * LSB + (np.arange(32) - 16) * step + wobble
        self.calls = []

    def __call__(self, code, levels):
        self.calls.append((code, len(levels)))
        return np.clip(np.floor((np.asarray(levels) - self.places[code]) / LSB) + 41, 0, 80).astype(int)

    def predict(self, code, offset_lsb=0.0):
        # track mode sees the transition shifted a little from where the clock puts it
        return self.places[code] + offset_lsb * LSB

    def true_error(self, code):
        return abs(self.places[code] - TARGET) / LSB


def check(result, converter):
    best = min(converter.true_error(code) for code in range(32))
    assert converter.true_error(result.code) <= best + 0.1 + 1e-9
    assert result.error_after_lsb == pytest.approx(converter.true_error(result.code), abs=0.05 + 1e-9)
    assert result.error_after_lsb <= 0.15
    assert result.transition_after_v == pytest.approx(converter.places[result.code], abs=0.05 * LSB + 1e-12)
    assert result.in_range
    assert result.measurements[-1][0] in {code for code, _ in result.measurements}


@pytest.mark.parametrize("error_lsb", [-1.4, -0.3, 0.0, 0.02, 0.2, 0.37, 0.9, 1.6])
@pytest.mark.parametrize("wobble_lsb", [0.0, 0.04])
def test_finds_the_known_code_without_a_prediction(error_lsb, wobble_lsb):
    converter = Converter(error_lsb, wobble_lsb=wobble_lsb)
    result = set_trim(converter)
    check(result, converter)
    assert result.step_v == pytest.approx(STEP, rel=0.2)
    assert result.before_measured
    assert result.transition_before_v == pytest.approx(converter.places[16], abs=0.05 * LSB + 1e-12)
    assert result.error_before_lsb == pytest.approx(error_lsb + (converter.places[16] - TARGET) / LSB - error_lsb,
                                                    abs=0.05 + 1e-9)
    assert converter.calls[0][0] == 16
    assert len(converter.calls) <= 2 + 2 + ATTEMPTS


@pytest.mark.parametrize("error_lsb", [-1.4, -0.3, 0.0, 0.02, 0.2, 0.37, 0.9])
@pytest.mark.parametrize("offset_lsb", [0.0, 0.12, -0.2])
def test_finds_the_known_code_with_a_prediction(error_lsb, offset_lsb):
    converter = Converter(error_lsb, wobble_lsb=0.03)
    result = set_trim(converter, lambda code: converter.predict(code, offset_lsb))
    check(result, converter)
    # the ramps give the step, and the clocked search starts at the code they ask for
    assert result.step_v == pytest.approx(STEP, abs=0.03 * LSB / 2)
    first = int(np.clip(16 + round(-(converter.places[16] + offset_lsb * LSB - TARGET) / result.step_v), 0, 31))
    assert converter.calls[0] == (first, FIRST_STAIRS)
    assert all(count == CONFIRM_STAIRS for _, count in converter.calls[1:])
    assert len(converter.calls) <= ATTEMPTS
    assert [code for code, _ in result.predictions] == [16, 20]
    assert result.error_before_lsb == pytest.approx((converter.places[16] - TARGET) / LSB, abs=0.12)


def test_error_before_is_signed_and_error_after_is_a_magnitude():
    for sign in (1, -1):
        converter = Converter(sign * 0.3)
        result = set_trim(converter)
        assert np.sign(result.error_before_lsb) == sign
        assert result.error_after_lsb >= 0
        assert (result.code - 16) * sign < 0


def test_reading_resolves_a_twentieth_of_an_lsb():
    for error_lsb in np.linspace(-0.6, 0.6, 37):
        converter = Converter(error_lsb, step=1.25e-3)
        result = set_trim(converter, converter.predict)
        assert result.error_after_lsb == pytest.approx(converter.true_error(result.code), abs=0.05 + 1e-9)


def test_stops_at_once_when_no_correction_is_needed():
    converter = Converter(0.02)
    result = set_trim(converter, converter.predict)
    assert (result.code, len(converter.calls)) == (16, 1)
    assert result.before_measured
    assert result.error_after_lsb == pytest.approx(0.0, abs=0.06)


def test_a_prediction_off_by_a_lot_still_converges_on_the_codes():
    converter = Converter(0.0)
    result = set_trim(converter, lambda code: converter.predict(code, 1.0))
    check(result, converter)
    assert not result.measurements[0][1]            # the first staircase missed the transition


# REFUSALS
@pytest.mark.parametrize("use_predict", [False, True])
def test_a_trim_that_moves_the_wrong_way_fails(use_predict):
    converter = Converter(0.3, step=-STEP)
    with pytest.raises(TrimError, match="wrong way"):
        set_trim(converter, converter.predict if use_predict else None)


@pytest.mark.parametrize("use_predict", [False, True])
@pytest.mark.parametrize("error_lsb, edge", [(-3.0, 31), (3.0, 0)])
def test_a_transition_beyond_the_trim_range_fails(use_predict, error_lsb, edge):
    converter = Converter(error_lsb)
    with pytest.raises(TrimRangeError) as caught:
        set_trim(converter, converter.predict if use_predict else None)
    result = caught.value.result
    assert result.code == edge and not result.in_range
    assert result.error_after_lsb == pytest.approx(converter.true_error(edge), abs=0.05 + 1e-9)


@pytest.mark.parametrize("error_lsb, edge", [(-15.2 * STEP / LSB, 31), (16.2 * STEP / LSB, 0)])
def test_a_transition_just_inside_the_trim_range_passes(error_lsb, edge):
    converter = Converter(error_lsb)
    result = set_trim(converter, converter.predict)
    assert result.code == edge and result.in_range
    assert result.error_after_lsb <= 0.1


@pytest.mark.parametrize("use_predict", [False, True])
def test_a_non_monotonic_response_fails(use_predict):
    converter = Converter(0.0)

    def flicker(code, levels):
        codes = converter(code, levels)
        # 41, 40, 40, 41: a 40 two stairs and more above a 41
        rising = np.flatnonzero(np.diff(codes) > 0)
        if rising.size and rising[0] + 3 < codes.size:
            codes[rising[0] + 2:rising[0] + 4] = codes[rising[0]]
        return codes

    with pytest.raises(TrimError, match="non-monotonic"):
        set_trim(flicker, converter.predict if use_predict else None)


@pytest.mark.parametrize("garble", [
    lambda codes: None,
    lambda codes: codes[:-1],
    lambda codes: codes.astype(float),
    lambda codes: codes + 41,
    lambda codes: codes - 41,
    lambda codes: list(codes) + [40],
])
@pytest.mark.parametrize("use_predict", [False, True])
def test_a_missing_or_garbled_capture_fails(garble, use_predict):
    converter = Converter(0.2)
    with pytest.raises(TrimError):
        set_trim(lambda code, levels: garble(converter(code, levels)), converter.predict if use_predict else None)


@pytest.mark.parametrize("value", [None, float("nan")])
def test_a_missing_prediction_fails(value):
    converter = Converter(0.2)
    with pytest.raises(TrimError):
        set_trim(converter, lambda code: value)
