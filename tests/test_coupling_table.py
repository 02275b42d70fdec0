import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "scripts" / "coupling_table.py"
CASE = ROOT / "tests" / "cases" / "coupling_small.spice"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def rows(output):
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0] in ("TRK", "TRKB", "EQB"):
            found[(fields[0], fields[1], fields[2])] = [float(value) for value in fields[3:6]]
    return found


def totals(output):
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] not in ("clock", "first"):
            found[fields[0]] = float(fields[2])
            found[fields[1]] = float(fields[3])
    return found


def test_known_couplings_and_sign():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)

    # two capacitors to F0P, one written in lower case, add up
    assert table[("TRK", "F0P", "F0N")] == pytest.approx([3.5, 0.4, 3.1])
    assert table[("TRKB", "F0P", "F0N")] == pytest.approx([0.3, 0.3, 0.0])
    assert table[("EQB", "A1P", "A1N")] == pytest.approx([0.0, 1.2, -1.2])
    assert table[("TRK", "XFOLD1_SLEFT", "XFOLD1_SRIGHT")] == pytest.approx([0.2, 0.0, 0.2])


def test_wire_totals():
    found = totals(run(CASE).stdout)
    assert found["F0P"] == pytest.approx(3.5 + 0.3 + 40 + 5)
    assert found["F0N"] == pytest.approx(0.4 + 0.3 + 38 + 5)
    assert found["A1N"] == pytest.approx(21.2)


@pytest.mark.parametrize("bound, code", [(3.2, 0), (3.0, 1), (1.1, 1)])
def test_max_difference_either_sign(bound, code):
    # the F0 pair differs by +3.1 fF, the A1 pair by -1.2 fF
    result = run(CASE, "--max-difference", bound)
    assert result.returncode == code


def test_max_coupling():
    assert run(CASE, "--max-coupling", 3.6).returncode == 0
    assert run(CASE, "--max-coupling", 3.4).returncode == 1


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.spice")
    assert result.returncode == 2
    assert "error" in result.stderr


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("C3 TRKB F0P 0.3f", "C3 TRKB F0P 0.3q"),
    lambda text: text.replace("C4 TRKB F0N 0.3f", "R4 TRKB F0N 100"),
    lambda text: text.replace(".ends\n", ""),
    lambda text: text.replace("C11 TRK VSS 10f", "C11 TRK VSS"),
    lambda text: "+ w=1\n" + text,
])
def test_garbled_input_fails(tmp_path, damage):
    path = tmp_path / "garbled.spice"
    path.write_text(damage(CASE.read_text()))
    result = run(path)
    assert result.returncode == 2
    assert result.stdout.count("\n") == 0


def test_missing_clock_fails(tmp_path):
    result = run(CASE, "--clock", "PA")
    assert result.returncode == 2



def test_largest_difference_figures():
    figures = dict(line.split(" = ") for line in run(CASE).stdout.splitlines() if " = " in line)
    assert float(figures["trk_largest_difference_ff"]) == pytest.approx(3.1)
    assert float(figures["trkb_largest_difference_ff"]) == pytest.approx(0.0)
    assert float(figures["eqb_largest_difference_ff"]) == pytest.approx(1.2)
    assert float(figures["largest_difference_ff"]) == pytest.approx(3.1)
