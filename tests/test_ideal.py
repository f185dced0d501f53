import numpy as np
import pytest

from ravix import ideal


@pytest.mark.parametrize("residue, code", [
    (0.0, 32), (-1e-9, 31), (1 / 64, 33), (-1 / 64, 31), (0.49, 63), (0.7, 63), (-0.5, 0), (-0.9, 0),
    (-31 / 64, 1), (13 / 64 + 1e-6, 45),
])
def test_sar_known_codes(residue, code):
    assert ideal.sar_convert(residue) == code


def test_sar_matches_transfer():
    for residue in np.linspace(-0.6, 0.6, 2001):
        expected = int(np.clip(np.floor(64 * residue + 32), 0, 63))
        assert ideal.sar_convert(residue) == expected


def test_loop_update():
    run = ideal.run_loop([0.1, 0.1, 0.1], x1_start=0.2, x2_start=-0.1)
    assert run.v1.tolist() == [-0.5, 0.5, 0.5]
    assert run.x1.tolist() == pytest.approx([0.2, 0.44, 0.28])
    assert run.x2.tolist() == pytest.approx([-0.1, 0.275, 0.3])
    assert run.residue[0] == pytest.approx(-0.1 + 0.25 * 0.5)
    assert run.codes[0] == 33


def test_frames_start_every_eighth_cycle():
    run = ideal.run_loop(np.zeros(8 * 5 + 3), x1_start=1e-3)
    assert run.cycle0.tolist() == [0, 8, 16, 24, 32, 40]
    assert len(run.codes) == 6
    assert run.residue == pytest.approx(run.x2[run.cycle0] - 0.25 * run.v1[run.cycle0])
