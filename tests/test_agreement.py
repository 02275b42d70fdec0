import os

import numpy as np
import pytest

from docfin.agreement import rms_difference, root_link, transistor_deck


def test_rms_difference_of_known_codes():
    assert rms_difference([40, 41, 42, 43], [40, 40, 44, 43]) == pytest.approx(np.sqrt(5 / 4))
    assert rms_difference([40, 40, 44, 43], [40, 41, 42, 43]) == pytest.approx(np.sqrt(5 / 4))
    assert rms_difference(np.arange(81), np.arange(81)) == 0.0


def test_rms_difference_refuses_records_of_unequal_length():
    with pytest.raises(ValueError):
        rms_difference([40, 41], [40, 41, 42])
    with pytest.raises(ValueError):
        rms_difference([], [])


def test_transistor_deck_takes_signoff_cells_in_place_of_its_own(tmp_path):
    template = tmp_path / "sine.sp"
    template.write_text("title line\n.lib /somewhere/models.lib tt\n.include ../spice/docfin_core.spice\n"
                        ".param vdd=1.8\nvdd vdd 0 {vdd}\n.model d d_cosim sim_args=[\"$ROOT/build/rtl/x.vvp\"]\n.end\n")
    deck = transistor_deck("/run/header.spice", "/run/cells.spice", 1.71, "/project", template=str(template))
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param vdd=1.71" in lines and ".param vdd=1.8" not in lines
    assert not any(line.startswith(".lib") or "docfin_core.spice" in line for line in lines)
    assert '"/project/build/rtl/x.vvp"' in deck and "$ROOT" not in deck
    assert ".subckt docfin_core" in deck.lower()


def test_root_link_is_lowercase_and_reaches_the_project(tmp_path):
    root = tmp_path / "Project"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "x.vvp").write_text("program\n")
    folder = tmp_path / "RunFolder"
    folder.mkdir()
    name = root_link(str(folder), str(root))
    assert name == name.lower() and not os.path.isabs(name)
    assert (folder / name / "build" / "rtl" / "x.vvp").read_text() == "program\n"
    assert root_link(str(folder), str(root)) == name
