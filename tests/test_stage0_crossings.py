import numpy as np
import pytest

from docfin import stage0_sweep as sweep
from synthetic import printed
from test_benches_post import stage0_folders, write_ramp


@pytest.mark.parametrize("shifts, inside, overall", [
    ({-1: 6.0e-3, 0: -1.0e-3, 8: 2.5e-3}, 2.5, 6.0),
    ({9: -1.0e-3, 0: -3.5e-3, 5: 0.5e-3}, 3.5, 3.5),
])
def test_inrange_error_leaves_out_the_over_range_ends(tmp_path, capsys, shifts, inside, overall):
    x = np.linspace(-0.62, 0.62, 2481)
    write_ramp(tmp_path / "sweep.txt", x, stage0_folders(x, shifts))
    assert sweep.main([str(tmp_path)]) == 0
    found = printed(capsys.readouterr().out)
    assert found["worst_inrange_error_mv"] == pytest.approx(inside, abs=0.05)
    assert found["worst_crossing_error_mv"] == pytest.approx(overall, abs=0.05)
