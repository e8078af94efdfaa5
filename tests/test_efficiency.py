import numpy as np
import pytest

from efficiency import dc_power, efficiency_pct, settling_error_pct


def test_dc_power_ripple_averages_out(time_grid):
    t = time_grid(1e-12, 20e-12, 300e-9)
    v = 1.8 + 0.02 * np.sin(2 * np.pi * 50e6 * t)
    i = 3e-3 + 0.5e-3 * np.cos(2 * np.pi * 20e6 * t)

    # window of 10 ripple periods of v and 4 of i, edges between samples
    assert dc_power(t, v, i, 50e-9, 250e-9) == pytest.approx(5.4e-3, rel=1e-6)


def test_dc_power_constant_supply(time_grid):
    t = time_grid(1e-12, 20e-12, 100e-9)
    i = 3e-3 + 1e-3 * np.sin(2 * np.pi * 100e6 * t)
    assert dc_power(t, 1.8, i, 0.0, 90e-9) == pytest.approx(5.4e-3, rel=1e-6)


def test_dc_power_window():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    i = np.array([0.0, 1.0, 1.0, 3.0])
    assert dc_power(t, 2.0, i, 0.5, 2.5) == pytest.approx(2.0 * (0.375 + 1.0 + 0.75) / 2.0)
    with pytest.raises(ValueError, match="runs past the data"):
        dc_power(t, 2.0, i, 0.5, 3.5)
    with pytest.raises(ValueError, match="empty window"):
        dc_power(t, 2.0, i, 2.0, 1.0)


def test_efficiency_both_orders():
    assert efficiency_pct(0.87e-3, 5.4e-3) == pytest.approx(16.111, rel=1e-4)
    with pytest.raises(ValueError, match="exceeds the dc power"):
        efficiency_pct(5.4e-3, 0.87e-3)


def test_efficiency_rejects_bad_power():
    with pytest.raises(ValueError, match="not positive"):
        efficiency_pct(0.87e-3, -5.4e-3)
    with pytest.raises(ValueError, match="not positive"):
        efficiency_pct(0.87e-3, 0.0)
    with pytest.raises(ValueError, match="negative"):
        efficiency_pct(-0.87e-3, 5.4e-3)


def test_settling_error_early_above_and_below():
    assert settling_error_pct(0.56, 0.50) == pytest.approx(12.0)
    assert settling_error_pct(0.47, 0.50) == pytest.approx(6.0)
    assert settling_error_pct(0.50, 0.56) == pytest.approx(10.714, rel=1e-4)


def test_settling_error_rejects_dead_final():
    with pytest.raises(ValueError, match="not positive"):
        settling_error_pct(0.1, 0.0)
