import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import plots  # noqa: E402


def test_pass_steps_take_one_edge():
    firsts, count = plots.step_firsts([0, 15, 0, 8, 0, 9], {4})
    assert list(firsts) == [0, 3, 6, 9, 12, 13]
    assert count == 16


def test_inl_is_measured_from_the_end_point_line():
    codes = np.arange(16)
    bow = 2e-3 * np.sin(np.pi * codes / 15)
    levels = -0.95 + 0.118 * codes + bow
    assert np.allclose(plots.end_point_inl(levels), bow)
