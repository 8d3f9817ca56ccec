import math
from types import SimpleNamespace

import numpy as np
import pytest

import lockpoint
from measure import MeasureError


@pytest.mark.parametrize("samples,expected", [
    ({24: -0.074}, [25]),
    ({24: 0.01}, [23]),
    ({24: -0.074, 25: -0.040}, [26, 27]),
    ({23: 0.02, 24: 0.05}, [22]),
    ({24: -0.30, 25: -0.29}, [26, 27, 28]),
    ({24: -0.07, 25: -0.08}, [26]),
    ({24: -0.07, 27: 0.03}, [25, 26]),
    ({24: -0.07, 25: -0.04, 26: -0.002, 27: 0.03}, []),
    ({24: -0.07, 25: 0.0}, []),
])
def test_next_codes_walk_towards_the_sign_change(samples, expected):
    assert lockpoint.next_codes(samples) == expected


def write_edges(path, phase, delay=3e-9):
    time = np.arange(0, 12e-6, 2e-9)
    square = np.where((time % 1e-6) >= 0.5e-6, 1.8, 0.0)
    clock = np.where(((time - 0.5e-6 - delay) % 0.5e-6) < 0.25e-6, 1.8, 0.0)
    bp = 0.15 * np.sin(2 * math.pi * 1e6 * (time - 0.5e-6) + phase)
    lines = ["time bp_diff sq_level clock_level"]
    lines += [f"{t:.6e} {b:.6e} {s:.3f} {c:.3f}" for t, b, s, c in zip(time, bp, square, clock)]
    path.write_text("\n".join(lines) + "\n")


def test_read_sample_gives_bp_at_the_clock_after_rising_edges(tmp_path):
    corner = SimpleNamespace(vdd=1.8)
    write_edges(tmp_path / lockpoint.TABLE, -0.2)
    expected = 0.15 * math.sin(2 * math.pi * 1e6 * 3e-9 - 0.2)
    assert lockpoint.read_sample(corner, tmp_path) == pytest.approx(expected, abs=1e-3)
    write_edges(tmp_path / lockpoint.TABLE, 0.2)
    assert lockpoint.read_sample(corner, tmp_path) > 0


def test_read_sample_fails_on_a_garbled_or_missing_table(tmp_path):
    corner = SimpleNamespace(vdd=1.8)
    with pytest.raises(MeasureError):
        lockpoint.read_sample(corner, tmp_path)
    (tmp_path / lockpoint.TABLE).write_text("time bp_diff sq_level\n0 1 2\n1e-9 1 2\n")
    with pytest.raises(MeasureError, match="clock_level"):
        lockpoint.read_sample(corner, tmp_path)
