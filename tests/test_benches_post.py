import numpy as np
import pytest

from docfin import gains, kick
from synthetic import printed, write_columns


def triangle(x, period, amplitude, phase=0.0):
    return amplitude * (2 / np.pi) * np.arcsin(np.sin(2 * np.pi * (x - phase) / period))


def write_sweep(path, slopes, swings, tails=None, drop=None):
    x = np.linspace(-0.6, 0.6, 4801)
    columns = {"v(x)": x}
    for stage in range(4):
        period = 0.111 * 2 / 3 ** stage * 3
        amplitude = swings[stage] / 2
        # a triangle of amplitude a and period p has slope 4a/p; clip it to get the asked slope
        for j in range(3):
            wave = np.clip(triangle(x, period, 10.0, j * period / 6) * slopes[stage] * period / 40.0, -amplitude, amplitude)
            columns[f"v(xdut.s{stage}f{j}p)"] = 1.4 + wave / 2
            columns[f"v(xdut.s{stage}f{j}n)"] = 1.4 - wave / 2
    # every tail 150 mV over a 90 mV saturation voltage unless tails={(stage, index): (dip, at x)}
    for stage in gains.TAIL_STAGES:
        for index, (node, vdsat) in enumerate(gains.tail_columns(stage)):
            dip, where = (tails or {}).get((stage, index), (0.0, 0.0))
            columns[node] = 0.24 - dip * np.exp(-(((x - where) / 0.01) ** 2))
            columns[vdsat] = np.full_like(x, 0.09)
    if drop:
        del columns[drop]
    write_columns(path, columns)


def test_gains_reads_known_slopes_and_window(tmp_path, capsys):
    write_sweep(tmp_path / "sweep.txt", slopes=[2.6, 7.8, 23.4, 70.0], swings=[0.7, 0.7, 0.6, 0.7])
    assert gains.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    for stage, slope in enumerate([2.6, 7.8, 23.4, 70.0]):
        assert found[f"stage{stage}_gain_median"] == pytest.approx(slope, rel=0.03)
    assert found["stage0_window_min"] == pytest.approx(2.1, rel=0.01)
    assert found["stage2_window_min"] == pytest.approx(0.6 * 27, rel=0.01)
    assert found["stage1_window_max"] == pytest.approx(1.5 * 6.3, rel=0.01)
    assert found["stage0_low_margin"] == pytest.approx(2.6 / 2.1, rel=0.03)


def test_gains_below_window_shows_against_planned_swing(tmp_path, capsys):
    # too little gain to reach the 0.7 V swing: the measured swing shrinks with it
    write_sweep(tmp_path / "sweep.txt", slopes=[1.5, 7.8, 23.4, 70.0], swings=[0.7, 0.7, 0.7, 0.7])
    gains.main([str(tmp_path)])
    found = printed(capsys.readouterr().out)
    assert found["stage0_swing"] < 0.6
    assert found["stage0_planned_low_margin"] == pytest.approx(1.5 / 2.1, rel=0.03)
    assert found["stage0_planned_window_min"] == pytest.approx(2.1)


def test_gains_refuses_a_short_sweep(tmp_path, capsys):
    path = tmp_path / "sweep.txt"
    write_sweep(path, slopes=[2.6, 7.8, 23.4, 70.0], swings=[0.7] * 4)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:1000]))
    assert gains.main([str(tmp_path)]) == 1
    assert "not the full range" in capsys.readouterr().err


def test_gains_tail_headroom_takes_the_least_tail_inside_the_range(tmp_path, capsys):
    # a 110 mV dip on stage 2 at x = 0.3 counts, a deeper one on stage 3 at x = -0.55 is out of range
    tails = {(2, 4): (0.110, 0.3), (3, 7): (0.200, -0.55), (1, 0): (0.020, -0.1)}
    write_sweep(tmp_path / "sweep.txt", slopes=[2.6, 7.8, 23.4, 70.0], swings=[0.7] * 4, tails=tails)
    assert gains.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["tail_headroom_mv"] == pytest.approx(40.0, abs=0.5)
    assert found["stage1_tail_headroom_mv"] == pytest.approx(130.0, abs=0.5)
    assert found["stage2_tail_headroom_mv"] == pytest.approx(40.0, abs=0.5)
    assert found["stage3_tail_headroom_mv"] == pytest.approx(150.0, abs=0.5)


def test_gains_refuses_a_sweep_without_a_tail_column(tmp_path, capsys):
    dropped = gains.tail_columns(3)[5][1]
    write_sweep(tmp_path / "sweep.txt", slopes=[2.6, 7.8, 23.4, 70.0], swings=[0.7] * 4, drop=dropped)
    assert gains.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "tail_headroom_mv" not in output.out
    assert "lacks the columns" in output.err


def test_kick_finds_a_bump_on_the_right_stage(tmp_path, capsys):
    time = np.arange(0, 80e-9, 20e-12)
    columns = {"time": time}
    for name in kick.columns()[1:]:
        columns[name] = np.full_like(time, 1.4)
    # a 7 mV bump on stage 1 folder 2 at its hold edge (41 ns + 10 ns), nothing elsewhere
    bump = 7e-3 * np.exp(-((time - 51.3e-9) / 0.2e-9) ** 2)
    columns["v(xdut.s1f2p)"] = columns["v(xdut.s1f2p)"] + bump
    with open(tmp_path / "capture.txt", "w") as stream:
        stream.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    assert kick.main([str(tmp_path), "--edge", "41e-9", "--period", "10e-9"]) == 0
    found = printed(capsys.readouterr().out)
    assert found["s1_kick_mv"] == pytest.approx(7.0, rel=0.05)
    assert found["s0_kick_mv"] < 0.01
    assert found["ring_kick_mv"] == pytest.approx(7.0, rel=0.05)


def test_kick_after_the_decision_is_printed_apart(tmp_path, capsys):
    time = np.arange(0, 80e-9, 20e-12)
    columns = {"time": time}
    for name in kick.columns()[1:]:
        columns[name] = np.full_like(time, 1.4)
    columns["v(xdut.s2f0n)"] = columns["v(xdut.s2f0n)"] + 30e-3 * (time > 56.7e-9)
    with open(tmp_path / "capture.txt", "w") as stream:
        stream.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    kick.main([str(tmp_path), "--edge", "41e-9", "--period", "10e-9"])
    found = printed(capsys.readouterr().out)
    assert found["s2_kick_mv"] < 0.01
    assert found["s2_late_kick_mv"] == pytest.approx(30.0, rel=0.01)
    assert found["ring_kick_mv"] < 0.01


def stage0_folders(x, shifts=None):
    """Folder outputs of an ideal stage 0, with each preamp's crossing moved by shifts[k] volts."""
    from docfin import stage0_sweep as sweep
    shifts = shifts or {}
    folders = np.zeros((3, x.size))
    folders[0] += 1.0
    folders[2] -= 1.0
    for k in sweep.PREAMPS:
        folders[k % 3] += sweep.sign_of(k) * np.tanh((x - sweep.ideal_crossing(k) - shifts.get(k, 0.0)) / 0.03)
    return folders


def write_ramp(path, x, folders, lag=0.0):
    """A ramp up and back whose folder outputs trail the input by lag volts."""
    up = np.arange(x.size)
    rows = np.concatenate([up, up[::-1][1:]])
    direction = np.concatenate([np.ones(x.size), -np.ones(x.size - 1)])
    columns = {"time": np.arange(rows.size) * 1e-9, "v(x)": x[rows]}
    for j in range(3):
        wave = np.array([np.interp(x[r] - lag * d, x, folders[j]) for r, d in zip(rows, direction)])
        columns[f"v(f{j}p)"] = 1.4 + 0.175 * wave
        columns[f"v(f{j}n)"] = 1.4 - 0.175 * wave
    columns["v(thp)"] = 1.2 + columns["v(x)"] / 2
    columns["v(thn)"] = 1.2 - columns["v(x)"] / 2
    write_columns(path, columns)


def test_stage0_sweep_finds_eleven_crossings_and_offset(tmp_path, capsys):
    from docfin import stage0_sweep as sweep
    x = np.linspace(-0.62, 0.62, 2481)
    folders = stage0_folders(x, {k: (1.7e-3 if k == 4 else -0.5e-3 * k) for k in range(-1, 10)})
    write_ramp(tmp_path / "sweep.txt", x, folders)
    assert sweep.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["missing_crossings"] == 0
    assert found["offset_mv"] == pytest.approx(1.7, abs=0.05)
    assert found["crossing_m1_error_mv"] == pytest.approx(0.5, abs=0.05)
    assert found["crossing_9_error_mv"] == pytest.approx(-4.5, abs=0.05)
    assert found["worst_crossing_error_mv"] == pytest.approx(4.5, abs=0.05)


def test_stage0_sweep_misses_a_reversed_folder(tmp_path, capsys):
    from docfin import stage0_sweep as sweep
    x = np.linspace(-0.62, 0.62, 2481)
    folders = stage0_folders(x)
    folders[1] *= -1
    write_ramp(tmp_path / "sweep.txt", x, folders)
    assert sweep.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert printed(output.out)["missing_crossings"] == 3
    assert "no midscale crossing" in output.err


def test_stage0_sweep_cancels_ramp_lag(tmp_path, capsys):
    from docfin import stage0_sweep as sweep
    x = np.linspace(-0.62, 0.62, 2481)
    folders = stage0_folders(x)
    write_ramp(tmp_path / "sweep.txt", x, folders, lag=0.8e-3)
    assert sweep.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["offset_mv"] == pytest.approx(0.0, abs=0.05)
    assert found["ramp_lag_mv"] == pytest.approx(1.6, abs=0.1)


def test_stage0_sweep_refuses_a_one_way_ramp(tmp_path, capsys):
    from docfin import stage0_sweep as sweep
    path = tmp_path / "sweep.txt"
    x = np.linspace(-0.62, 0.62, 1241)
    folders = np.zeros((3, x.size))
    write_ramp(path, x, folders)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:1242]))
    assert sweep.main([str(tmp_path)]) == 1
    assert "ramp up and back" in capsys.readouterr().err
