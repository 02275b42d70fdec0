import os

import numpy as np
import pytest

from docfin.measure import (CaptureError, code_error, fit_aperture, ideal_codes, load_capture,
                            logic_levels, sample, spectrum_figures, worst_error)
from docfin import sine_record
from docfin.record import COLUMNS

import synthetic

CASES = os.path.join(os.path.dirname(__file__), "cases")


# SPECTRUM

def tone(count, bin_, amplitude):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * bin_ * n / count + 0.3)


@pytest.mark.parametrize("ratio_db", [20.0, 40.0, 46.0])
def test_sndr_of_known_spur(ratio_db):
    codes = 40 + tone(64, 13, 30.0) + tone(64, 7, 30.0 * 10 ** (-ratio_db / 20))
    sndr, sfdr, spur = spectrum_figures(codes, 13)
    assert sndr == pytest.approx(ratio_db, abs=0.01)
    assert sfdr == pytest.approx(ratio_db, abs=0.01)
    assert spur == 7


def test_sndr_sums_two_spurs_and_sfdr_picks_larger_in_both_orders():
    for first, second in ((0.3, 0.1), (0.1, 0.3)):
        codes = 40 + tone(64, 13, 30.0) + tone(64, 5, first) + tone(64, 21, second)
        sndr, sfdr, spur = spectrum_figures(codes, 13)
        assert sndr == pytest.approx(10 * np.log10(30.0 ** 2 / (first ** 2 + second ** 2)), abs=0.01)
        assert sfdr == pytest.approx(20 * np.log10(30.0 / 0.3), abs=0.01)
        assert spur == (5 if first > second else 21)


def test_quantized_sine_sndr_is_near_ideal():
    x = tone(4096, 1861, 0.5)
    sndr, _, _ = spectrum_figures(ideal_codes(x, 1.0), 1861)
    assert 38.5 < sndr < 41.0  # 81 levels: 6.02*log2(81)+1.76 = 39.9 dB


def test_spectrum_refuses_bad_bins_and_short_records():
    with pytest.raises(ValueError):
        spectrum_figures(np.ones(8), 1)
    with pytest.raises(ValueError):
        spectrum_figures(tone(64, 13, 1.0), 40)


# CODE ERROR

def test_worst_error_takes_magnitude_in_both_orders():
    assert worst_error([0, 2, -3, 1]) == (3, 2)
    assert worst_error([0, -3, 2, 1]) == (3, 1)
    assert worst_error([0, 1, -1]) == (1, 1)


def test_code_error_sign():
    x = np.array([0.0, 0.1])
    reference = ideal_codes(x, 1.0)
    assert list(code_error(reference + np.array([2, -1]), x, 1.0)) == [2, -1]


def test_full_scale_factor_of_two_is_seen():
    x = tone(64, 13, 0.45)
    codes = ideal_codes(x, 1.0)
    assert worst_error(code_error(codes, x, 2.0))[0] >= 10


def test_aperture_fit_recovers_known_delay_and_sign():
    edges = synthetic.FIRST + synthetic.PERIOD * np.arange(64)
    for delay in (0.37e-9, -0.37e-9, 1.2e-9):
        codes = ideal_codes(synthetic.source(edges + delay), 1.0)
        found, errors = fit_aperture(codes, edges, synthetic.source, 1.0)
        assert found == pytest.approx(delay, abs=0.05e-9)
        assert np.all(errors == 0)


# CAPTURES

def test_sine_record_on_synthetic_capture(tmp_path, capsys):
    synthetic.write_capture(tmp_path / "capture.txt", delay=0.25e-9)
    assert sine_record.main([str(tmp_path), "--first", "41e-9", "--period", "10e-9", "--samples", "64", "--bin", "13"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["max_error_lsb"] == "0"
    assert float(printed["aperture_delay_ps"]) == pytest.approx(250, abs=50)
    assert 33 < float(printed["sndr_db"]) < 45
    assert printed["undecided_bits"] == "0"


@pytest.mark.parametrize("shifts, worst, where", [({20: 3, 41: -5}, 5, 41), ({20: -5, 41: 3}, 5, 20)])
def test_sine_record_sees_planted_errors(tmp_path, capsys, shifts, worst, where):
    synthetic.write_capture(tmp_path / "capture.txt", shifts=shifts)
    sine_record.main([str(tmp_path), "--first", "41e-9", "--period", "10e-9", "--samples", "64", "--bin", "13"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert int(printed["max_error_lsb"]) == worst
    assert printed["worst_sample"] == str(where)


def test_sine_record_fails_on_truncated_capture(tmp_path, capsys):
    path = tmp_path / "capture.txt"
    synthetic.write_capture(path)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[: len(lines) // 2]))
    assert sine_record.main([str(tmp_path), "--first", "41e-9", "--period", "10e-9", "--samples", "64", "--bin", "13"]) == 1
    assert "record spans" in capsys.readouterr().err


def test_sine_record_fails_on_missing_capture(tmp_path, capsys):
    assert sine_record.main([str(tmp_path), "--first", "41e-9", "--period", "10e-9", "--samples", "64", "--bin", "13"]) == 1
    assert "cannot be read" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("capture_garbled.txt", "not numeric"),
    ("capture_no_header.txt", "lacks the columns"),
    ("capture_short_row.txt", "unequal length"),
    ("capture_time_reversed.txt", "does not increase"),
])
def test_load_capture_refuses_bad_files(case, message):
    with pytest.raises(CaptureError, match=message):
        load_capture(os.path.join(CASES, case), COLUMNS)


def test_sample_refuses_instants_outside_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(CaptureError):
        sample(time, time, [1.1e-6])
    assert sample(time, 2 * time, [0.55e-6])[0] == pytest.approx(1.1e-6)


def test_logic_levels_count_undecided():
    bits, undecided = logic_levels([0.0, 1.8, 0.9, 1.0, 1.5], 1.8)
    assert list(bits) == [0, 1, 0, 1, 1]
    assert undecided == 2
