import numpy as np
import pytest

from docfin import stage0_terms as terms
from synthetic import printed, write_columns

MIDSCALE = 1.0 / 486


def write_midscale_ramp(path, th_offset, ladder_error, preamp_offset, fold_offset, lag=0.0, points=801):
    """Stage 0 near midscale built from known terms, each in volts at the place where it arises."""
    gain, preamp_gain, fold_gain = 0.95, 2.7, 1.05
    ramp = np.linspace(-0.08, 0.08, points)
    x = np.concatenate([ramp, ramp[::-1][1:]])
    seen = x - lag * np.concatenate([np.ones(points), -np.ones(points - 1)])
    held = gain * seen + th_offset
    reference = np.full_like(x, gain * MIDSCALE + ladder_error)
    preamp = np.tanh(preamp_gain * (held - reference - preamp_offset) / 0.25) * 0.25
    folder = np.tanh(fold_gain * (preamp - fold_offset) / 0.35) * 0.35
    columns = {"time": np.arange(x.size) * 1e-8, "v(x)": x,
               "v(thp)": 1.1 + held / 2, "v(thn)": 1.1 - held / 2,
               "v(p4)": 1.1 + reference / 2, "v(n4)": 1.1 - reference / 2,
               "v(a4p)": 1.3 + preamp / 2, "v(a4n)": 1.3 - preamp / 2,
               "v(f1p)": 1.4 + folder / 2, "v(f1n)": 1.4 - folder / 2}
    write_columns(path, columns)


def test_terms_recover_known_offsets_and_add_up(tmp_path, capsys):
    write_midscale_ramp(tmp_path / "sweep.txt", th_offset=1.9e-3, ladder_error=-1.0e-3,
                        preamp_offset=2.5e-3, fold_offset=-4.0e-3)
    assert terms.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["term_th_mv"] == pytest.approx(-1.9 / 0.95, abs=0.02)
    assert found["term_ladder_mv"] == pytest.approx(-1.0 / 0.95, abs=0.02)
    assert found["term_preamp_mv"] == pytest.approx(2.5 / 0.95, abs=0.02)
    assert found["term_fold_mv"] == pytest.approx(-4.0 / 0.95 / 2.7, abs=0.02)
    parts = sum(found[f"term_{name}_mv"] for name in ("th", "ladder", "preamp", "fold"))
    assert found["offset_mv"] == pytest.approx(parts, abs=0.01)
    assert found["th_gain"] == pytest.approx(0.95, rel=1e-3)
    assert found["preamp_gain"] == pytest.approx(0.95 * 2.7, rel=0.01)


def test_terms_cancel_ramp_lag(tmp_path, capsys):
    write_midscale_ramp(tmp_path / "sweep.txt", 0.0, 0.0, 3.0e-3, 0.0, lag=2e-3)
    assert terms.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["term_preamp_mv"] == pytest.approx(3.0 / 0.95, abs=0.02)
    assert found["offset_mv"] == pytest.approx(3.0 / 0.95, abs=0.02)


def test_terms_refuse_a_truncated_capture(tmp_path, capsys):
    path = tmp_path / "sweep.txt"
    write_midscale_ramp(path, 0.0, 0.0, 0.0, 0.0)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:700]))
    assert terms.main([str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_terms_refuse_a_garbled_capture(tmp_path, capsys):
    path = tmp_path / "sweep.txt"
    write_midscale_ramp(path, 0.0, 0.0, 0.0, 0.0)
    lines = path.read_text().split("\n")
    lines[300] = lines[300].replace("e", "x", 3)
    path.write_text("\n".join(lines))
    assert terms.main([str(tmp_path)]) == 1


def test_terms_refuse_a_missing_capture(tmp_path):
    assert terms.main([str(tmp_path)]) == 1
