import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).parent.parent / "scripts" / "make_lvs_netlist.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_wire_estimates_dropped(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(".subckt cell A B VSS\n"
                      "xr A B VSS sky130_fd_pr__res_high_po_0p69 l=6.1\n"
                      "cwa A VSS 20f   $ estimated wire\n"
                      "CWB B VSS\n+ 30f\n"
                      "cload A VSS 1p\n"
                      ".ends\n")
    out = tmp_path / "lvs" / "cell.spice"
    assert run(source, out).returncode == 0
    text = out.read_text()
    assert "cwa" not in text and "CWB" not in text and "30f" not in text
    assert "xr A B VSS" in text and "cload A VSS 1p" in text


def test_missing_source_fails(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_source_without_subcircuit_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text("not a netlist\n")
    assert run(source, tmp_path / "out.spice").returncode != 0
