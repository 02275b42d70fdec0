import subprocess
import sys
import os

import numpy as np
import pytest

from docfin import residue
from docfin.kick import HOLD
from synthetic import printed, write_columns

SLOPE = 0.02              # volts of folder signal per LSB of input on the steepest folder


def write_record(path, memory, drop=None):
    """Folder signals that keep `memory` of the step from the previous sample, read at their hold edges."""
    sequence, _ = residue.levels()
    crossing = {0: residue.STAGE0_CROSSING, 1: residue.FINE_CROSSING, 2: residue.FINE_CROSSING, 3: residue.FINE_CROSSING}
    instants = sorted({round(residue.FIRST_EDGE + n * residue.PERIOD + HOLD[f"s{stage}"] * residue.PERIOD / 2 - residue.BEFORE + shift, 14)
                       for n in range(len(sequence)) for stage in range(4) for shift in (-1e-11, 0.0, 1e-11)})
    time = np.array(instants)
    columns = {"time": time}
    for stage in range(4):
        index = np.rint((time - residue.FIRST_EDGE - HOLD[f"s{stage}"] * residue.PERIOD / 2 + residue.BEFORE) / residue.PERIOD).astype(int)
        index = np.clip(index, 0, len(sequence) - 1)
        now = sequence[index]
        before = sequence[np.maximum(index - 1, 0)]
        for folder, (scale, kept) in enumerate([(1 / 3, 0.05), (1.0, memory[stage]), (-1 / 3, -0.05)]):
            # the steepest folder (1) carries the asked memory; the others a larger one, to catch a wrong pick
            signal = SLOPE * scale * ((now - crossing[stage]) + kept * (before - now))
            columns[f"v(xdut.s{stage}f{folder}p)"] = 1.4 + signal / 2
            columns[f"v(xdut.s{stage}f{folder}n)"] = 1.4 - signal / 2
    if drop:
        del columns[drop]
    write_columns(path, columns, digits=12)


def test_known_memory_gives_its_residue_with_sign(tmp_path, capsys):
    memory = [0.002, -0.001, 0.003, 0.0005]
    write_record(tmp_path / "capture.txt", memory)
    assert residue.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    for (direction, stages, level, far, delta) in residue.PROBES:
        for stage in stages:
            # the slope samples carry a little memory of their own, which scales the slope by (1 - 1.5 m)
            expected = memory[stage] * (far - level) / (1 - 1.5 * memory[stage])
            assert found[f"stage{stage}_{direction}_residue_lsb"] == pytest.approx(expected, rel=0.01, abs=2e-4)
    assert found["residue_lsb"] == pytest.approx(0.003 * (39 + 1 / 6 + 40) / (1 - 0.0045), rel=0.01)


def test_steps_in_both_directions_have_opposite_signs(tmp_path, capsys):
    write_record(tmp_path / "capture.txt", [0.004] * 4)
    assert residue.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["stage0_up_residue_lsb"] < -0.2
    assert found["stage0_down_residue_lsb"] > 0.2


def test_missing_column_or_garbled_capture_fails(tmp_path):
    write_record(tmp_path / "capture.txt", [0.001] * 4, drop="v(xdut.s2f1n)")
    assert residue.main([str(tmp_path)]) == 1
    (tmp_path / "capture.txt").write_text("time v(xdut.s0f0p)\n1e-9 nonsense\n")
    assert residue.main([str(tmp_path)]) == 1
    assert residue.main([str(tmp_path / "absent")]) == 1


def test_a_stage_with_no_slope_fails(tmp_path, capsys):
    write_record(tmp_path / "capture.txt", [0.001] * 4)
    text = (tmp_path / "capture.txt").read_text().split("\n")
    header = text[0].split()
    rows = [line.split() for line in text[1:] if line.strip()]
    for name in ("v(xdut.s3f0p)", "v(xdut.s3f1p)", "v(xdut.s3f2p)", "v(xdut.s3f0n)", "v(xdut.s3f1n)", "v(xdut.s3f2n)"):
        column = header.index(name)
        for row in rows:
            row[column] = "1.4"
    (tmp_path / "capture.txt").write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    assert residue.main([str(tmp_path)]) == 1
    assert "no slope" in capsys.readouterr().err


def test_committed_bench_matches_its_generator():
    root = os.path.join(os.path.dirname(__file__), "..")
    made = subprocess.run([sys.executable, os.path.join(root, "scripts", "make_residue_bench.py")],
                          capture_output=True, text=True, check=True).stdout
    with open(os.path.join(root, "benches", "residue.sp")) as stream:
        assert stream.read() == made
