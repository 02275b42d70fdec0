import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "scripts" / "reduce_extraction.py"
CASE = ROOT / "tests" / "cases" / "extraction_small.spice"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


@pytest.fixture
def reduced(tmp_path):
    out = tmp_path / "pair.spice"
    result = run(CASE, out)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    return [line for line in lines if not line.startswith("*")]


def transistors(lines):
    return [line.split() for line in lines if line.startswith("xm")]


def test_fingers_merged_in_either_orientation(reduced):
    found = {tuple(fields[1:5]): fields for fields in transistors(reduced)}
    assert len(found) == 2
    pair = found[("OUTN", "INP", "tail", "VSS")]
    assert "m=2" in pair and "mult=2" in pair
    # X1 is written source first, so its ad and as swap before the mean
    assert "as=1.7" in pair and "ad=1.2" in pair and "ps=12.4" in pair and "pd=8.4" in pair
    single = found[("OUTP", "INN", "tail", "VSS")]
    assert "m=1" in single and "w=4" in single and "l=0.5" in single


def test_shorted_dummy_dropped(reduced):
    assert not any(fields[1:5] == ["VSS"] * 4 for fields in transistors(reduced))
    assert not any("900" in line for line in reduced)


def test_shorted_resistor_dummy_dropped(reduced):
    # the kit draws mismatch in netlist order, so a dummy the schematic lacks would shift later draws
    assert not any("l=10.5" in line for line in reduced)
    assert sum("res_high_po" in line for line in reduced) == 2


def test_small_coupling_goes_to_ground_on_both_nets(reduced):
    grounds = {fields[1]: float(fields[3]) for fields in (line.split() for line in reduced if line.startswith("cg"))}
    assert grounds["OUTP"] == pytest.approx(0.4e-15)
    assert grounds["OUTN"] == pytest.approx(0.4e-15)
    assert grounds["INP"] == pytest.approx(0.6e-15)
    assert grounds["INN"] == pytest.approx(0.6e-15)
    assert all(line.split()[2] == "VSS" for line in reduced if line.startswith("cg"))


def test_large_and_supply_capacitors_kept(reduced):
    assert "C1 OUTP INP 2.5e-15" in reduced
    assert "C2 OUTN VDD 0.3f" in reduced
    assert "C3 tail VSS 12f" in reduced
    assert "C0 OUTP OUTN 0.4f" not in reduced


def test_resistors_kept_and_subcircuit_closed(reduced):
    assert reduced[0].startswith(".subckt pair ")
    assert "X4 VDD OUTP VSS sky130_fd_pr__res_high_po_0p69 l=10" in reduced
    assert reduced[-1] == ".ends"


def test_threshold_moves_more_when_raised(tmp_path):
    out = tmp_path / "pair.spice"
    assert run(CASE, out, "--coupling-below", "3e-15").returncode == 0
    text = out.read_text()
    assert "C1 OUTP INP" not in text
    assert "C2 OUTN VDD 0.3f" in text


@pytest.mark.parametrize("text", [
    "",
    "* nothing but a comment\n",
    ".subckt pair A B\nX0 A B A B sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
    ".subckt pair A B\nR0 A B 1k\nC0 A B 1f\n.ends\n",
    ".subckt pair A B\nC0 A B 1f\n",
    ".subckt pair A B\nC0 A B one\n.ends\n",
])
def test_garbled_extraction_fails(tmp_path, text):
    source = tmp_path / "garbled.spice"
    source.write_text(text)
    out = tmp_path / "out.spice"
    assert run(source, out).returncode != 0
    assert not out.exists()


def test_missing_extraction_fails(tmp_path):
    assert run(tmp_path / "none.spice", tmp_path / "out.spice").returncode != 0
