import numpy as np
import pytest

from docfin.decode import (LEVELS, LO, M0, HI, STAGE_BITS, decode_table, decode_word,
                           ideal_word, johnson_bits, nearest, residue, word_of)
from docfin.measure import ideal_codes


def ideal_code(x_lsb):
    return int(np.clip(np.floor(x_lsb + 40.5), 0, 80))


def test_ideal_chain_decodes_to_ideal_quantizer():
    # bin centres and points 0.1 LSB inside each edge
    for centre in range(-40, 41):
        for x in (centre - 0.4, centre, centre + 0.4):
            assert decode_word(ideal_word(x))[0] == ideal_code(x), x


def test_every_code_is_reached_once_in_order():
    xs = np.arange(-40.45, 40.45, 0.1)
    codes = [decode_word(ideal_word(x))[0] for x in xs]
    assert codes == sorted(codes)
    assert sorted(set(codes)) == list(range(LEVELS))


def test_three_words_to_a_code():
    xs = np.arange(-40.5 + 1 / 12, 40.5, 1 / 6)
    words = {}
    for x in xs:
        word = ideal_word(x)
        words.setdefault(decode_word(word)[0], set()).add(word)
    assert all(len(found) == 3 for found in words.values()), {c: len(w) for c, w in words.items() if len(w) != 3}


def test_over_range_clamps_with_flag():
    for x, code in ((-48.6, 0), (-60.0, 0), (-200.0, 0), (48.6, 80), (60.0, 80), (200.0, 80)):
        assert decode_word(ideal_word(x)) == (code, 1), x
    assert decode_word(ideal_word(39.9)) == (80, 0)
    assert decode_word(ideal_word(-40.4)) == (0, 0)


def test_every_word_has_a_defined_output():
    codes, flags = decode_table()
    assert codes.shape == (1 << 15,)
    assert codes.min() >= 0 and codes.max() <= 80
    assert set(np.unique(flags)) <= {0, 1}


def test_coarse_offset_is_forgiven_within_a_stage0_interval():
    # m0 decided wrongly anywhere within 9 LSB of midscale changes nothing
    for x in np.arange(-8.8, 8.8, 0.6):
        word = ideal_word(x) ^ (1 << M0)
        if abs(x - 1 / 6) < 9:
            assert decode_word(word)[0] == ideal_code(x), x


def test_stage_crossing_offset_is_corrected_by_next_stage():
    # stage 0 comparators switching 3 LSB early or late still give the right code
    for x, shift in ((x, shift) for x in np.arange(-30.05, 30, 0.3) for shift in (3, -3)):
        word = ideal_word(x)
        late = ideal_word(x - shift)
        mixed = word & ~(0b111 << STAGE_BITS[0][0]) | (late & (0b111 << STAGE_BITS[0][0]))
        assert decode_word(mixed)[0] == ideal_code(x), x


def test_error_in_last_stage_moves_one_code_at_most():
    for x in np.arange(-39, 39, 0.37):
        for bit in STAGE_BITS[3]:
            assert abs(decode_word(ideal_word(x) ^ (1 << bit))[0] - ideal_code(x)) <= 1


def test_nearest_choice_both_ways():
    assert nearest(1, 12) == 13
    assert nearest(5, 12) == 11
    assert nearest(3, 12) == 15  # a tie goes up
    assert nearest(1, -4) == -5


def test_johnson_patterns_are_distinct():
    for shift in (1, 3):
        patterns = {johnson_bits(n, shift) for n in range(6)}
        assert len(patterns) == 6
    assert residue((0, 1, 0), 1) == residue((0, 0, 0), 1)


def test_word_packing():
    bits = [0] * 15
    bits[LO] = 1
    bits[HI] = 1
    assert word_of(bits) == (1 << LO) | (1 << HI)
    with pytest.raises(ValueError):
        word_of([0] * 14)


def test_ideal_codes_agree_with_quantizer_helper():
    lsb = 1 / 81
    xs = np.array([-0.6, -0.5, -0.49, 0.0, 0.006, 0.0062, 0.49, 0.6])
    assert list(ideal_codes(xs, 1.0)) == [ideal_code(x / lsb) for x in xs]
