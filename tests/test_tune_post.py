import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from tune_post import TuneError, envelope_spread  # noqa: E402

F_TANK = 1.22e9


def test_steady_tank_has_no_spread():
    t = np.arange(0, 40e-9, 5e-12)
    v = 0.5 * np.sin(2 * np.pi * F_TANK * t)
    assert envelope_spread(t, v, 0, 40e-9) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("rising", [True, False])
def test_spread_of_a_moving_envelope(rising):
    # quarter swings 0.5, 0.7, 0.9 and 1.1 V in either order, so the spread is 1.1/0.5 - 1;
    # no sample falls on a quarter's edge
    t = np.arange(2.5e-12, 40e-9, 5e-12)
    steps = np.array([0.5, 0.7, 0.9, 1.1])
    if not rising:
        steps = steps[::-1]
    amplitude = steps[np.minimum((t / 10e-9).astype(int), 3)]
    v = amplitude * np.sin(2 * np.pi * F_TANK * t)
    assert envelope_spread(t, v, 0, 40e-9) == pytest.approx(1.2, rel=0.02)


def test_dead_quarter_and_missing_samples():
    t = np.arange(0, 40e-9, 5e-12)
    v = np.where(t < 30e-9, 0.5 * np.sin(2 * np.pi * F_TANK * t), 0.0)
    assert envelope_spread(t, v, 0, 40e-9) == np.inf

    sparse = np.array([0.0, 1e-9, 39e-9])
    with pytest.raises(TuneError, match="no samples"):
        envelope_spread(sparse, np.zeros(3), 0, 40e-9)
