import math

import numpy as np
import pytest

from spectrum import amplitude_at, carrier_power, class_c_ratio, feedthrough_dbc, harmonic_ratio, power_dbm, tone

F_OUT = 2.44e9
GRIDS = [(1e-12, 1e-12), (20e-12, 20e-12), (1e-12, 20e-12)]


def test_power_dbm():
    assert power_dbm(0.2) == pytest.approx(10 * math.log10(0.4), abs=1e-9)
    assert power_dbm(0.2) == pytest.approx(-4.0, abs=0.05)
    assert power_dbm(0.2, r_load=100.0) == pytest.approx(power_dbm(0.2) - 10 * math.log10(2), abs=1e-9)
    assert power_dbm(0.2j) == power_dbm(0.2)
    assert power_dbm(0.0) == -math.inf


@pytest.mark.parametrize("shortest, longest", GRIDS)
def test_tone_amplitude_and_phase(time_grid, shortest, longest):
    t = time_grid(shortest, longest, 200e-9)
    v = 0.6 + 0.2 * np.cos(2 * np.pi * F_OUT * t - 1.2) + 0.03 * np.cos(2 * np.pi * 2 * F_OUT * t)

    amplitude = tone(t, v, F_OUT, 10.3e-9, 400)
    assert power_dbm(amplitude) == pytest.approx(10 * math.log10(0.4), abs=0.05)
    assert np.angle(amplitude) == pytest.approx(-1.2, abs=1e-3)


@pytest.mark.parametrize("shortest, longest", GRIDS)
def test_carrier_power(time_grid, shortest, longest):
    t = time_grid(shortest, longest, 200e-9)
    v = 0.2 * np.sin(2 * np.pi * F_OUT * t)

    power = carrier_power(t, v, F_OUT, 7.1e-9, 196.4e-9, 50.0)
    assert 10 * math.log10(power / 1e-3) == pytest.approx(10 * math.log10(0.4), abs=0.05)
    assert carrier_power(t, v, F_OUT, 7.1e-9, 196.4e-9, 100.0) == pytest.approx(power / 2, rel=1e-9)


@pytest.mark.parametrize("shortest, longest", GRIDS)
def test_feedthrough(time_grid, shortest, longest):
    t = time_grid(shortest, longest, 200e-9)
    carrier = np.cos(2 * np.pi * F_OUT * t + 0.4)
    subharmonic = np.cos(2 * np.pi * F_OUT / 2 * t - 2.0)

    v = 0.6 + 0.2 * carrier + 0.002 * subharmonic
    assert feedthrough_dbc(t, v, F_OUT, 3.3e-9, 197.7e-9) == pytest.approx(-40.0, abs=0.1)

    swapped = 0.6 + 0.002 * carrier + 0.2 * subharmonic
    assert feedthrough_dbc(t, swapped, F_OUT, 3.3e-9, 197.7e-9) == pytest.approx(40.0, abs=0.1)


def test_odd_carrier_periods(time_grid):
    t = time_grid(1e-12, 20e-12, 50e-9)
    v = 0.2 * np.cos(2 * np.pi * F_OUT * t) + 0.02 * np.cos(2 * np.pi * F_OUT / 2 * t)

    stop = 1e-9 + 101 / F_OUT
    assert feedthrough_dbc(t, v, F_OUT, 1e-9, stop) == pytest.approx(-20.0, abs=0.1)
    assert carrier_power(t, v, F_OUT, 1e-9, stop) == pytest.approx(0.4e-3, rel=0.01)


def test_carrier_beside_strong_subharmonic(time_grid):
    t = time_grid(1e-12, 20e-12, 10e-9)
    v = 0.02 * np.cos(2 * np.pi * F_OUT * t + 0.5) + 0.2 * np.cos(2 * np.pi * F_OUT / 2 * t)

    stop = 2e-9 + 3.4 / (F_OUT / 2)
    assert carrier_power(t, v, F_OUT, 2e-9, stop) == pytest.approx(4e-6, rel=0.01)
    assert feedthrough_dbc(t, v, F_OUT, 2e-9, stop) == pytest.approx(20.0, abs=0.1)


def test_amplitude_at_is_centred(time_grid):
    t = time_grid(1e-12, 20e-12, 1.2e-6)
    envelope = 0.1 + 0.4 * t / 1.2e-6
    v = envelope * np.cos(2 * np.pi * F_OUT * t)

    amplitude = amplitude_at(t, v, F_OUT, 500e-9, 244)
    assert amplitude == pytest.approx(0.1 + 0.4 * 500 / 1200, rel=1e-3)


def test_window_past_data(time_grid):
    t = time_grid(1e-12, 20e-12, 100e-9)
    v = np.cos(2 * np.pi * F_OUT * t)

    with pytest.raises(ValueError, match="runs past the data"):
        tone(t, v, F_OUT, 99e-9, 10)
    with pytest.raises(ValueError, match="runs past the data"):
        amplitude_at(t, v, F_OUT, 1e-9, 100)
    with pytest.raises(ValueError, match="no whole period"):
        carrier_power(t, v, F_OUT, 10e-9, 10.5e-9)


def test_fractional_periods_rejected(time_grid):
    t = time_grid(1e-12, 20e-12, 10e-9)
    with pytest.raises(ValueError, match="whole number"):
        tone(t, np.cos(2 * np.pi * F_OUT * t), F_OUT, 0.0, 2.5)


def test_class_c_ratio_both_ways(time_grid):
    t = time_grid(1e-12, 20e-12, 200e-9)
    current = 3.8e-3 + 2.75e-3 * np.cos(2 * np.pi * F_OUT * t + 2.1) + 0.5e-3 * np.cos(np.pi * F_OUT * t)
    ct = 0.6 + 0.04 * np.cos(2 * np.pi * F_OUT * t - 0.7) + 0.05 * np.cos(np.pi * F_OUT * t + 1.0)

    # g2 68.75 mS against 2 wLO Ctail of 52.7 mS (3.44 pF), then against 105.5 mS (6.88 pF)
    assert class_c_ratio(t, current, ct, 3.44e-12, F_OUT, 5.3e-9, 195.1e-9) == pytest.approx(1.3036, rel=1e-3)
    assert class_c_ratio(t, current, ct, 6.88e-12, F_OUT, 5.3e-9, 195.1e-9) == pytest.approx(0.6518, rel=1e-3)


def test_class_c_ratio_rejects_bad_inputs(time_grid):
    t = time_grid(1e-12, 20e-12, 200e-9)
    current = 3.8e-3 + 2.75e-3 * np.cos(2 * np.pi * F_OUT * t)
    ct = 0.6 + 0.04 * np.cos(2 * np.pi * F_OUT * t)
    with pytest.raises(ValueError, match="no .* Hz at the centre tap"):
        class_c_ratio(t, current, np.full_like(t, 0.6), 3.4e-12, F_OUT, 5e-9, 195e-9)

    # a dead tank leaves residues at both nodes, whose ratio would pass
    with pytest.raises(ValueError, match="no .* Hz at the centre tap"):
        class_c_ratio(t, 1e-6 * current, 1e-6 * ct, 3.4e-12, F_OUT, 5e-9, 195e-9)
    with pytest.raises(ValueError, match="not positive"):
        class_c_ratio(t, current, ct, 0.0, F_OUT, 5e-9, 195e-9)
    with pytest.raises(ValueError, match="not positive"):
        class_c_ratio(t, current, ct, float("nan"), F_OUT, 5e-9, 195e-9)
    damaged = current.copy()
    damaged[300] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        class_c_ratio(t, damaged, ct, 3.4e-12, F_OUT, 5e-9, 195e-9)
    with pytest.raises(ValueError, match="runs past the data"):
        class_c_ratio(t, current, ct, 3.4e-12, F_OUT, 100e-9, 300e-9)


@pytest.mark.parametrize("shortest, longest", GRIDS)
def test_harmonic_ratio(time_grid, shortest, longest):
    t = time_grid(shortest, longest, 200e-9)
    current = 3.8e-3 + 2.75e-3 * np.cos(2 * np.pi * F_OUT * t + 0.4) + 0.3e-3 * np.cos(np.pi * F_OUT * t)

    assert harmonic_ratio(t, current, F_OUT, 3.3e-9, 197.7e-9) == pytest.approx(2.75 / 3.8, rel=1e-3)

    # the tone at f/2 must not count
    assert harmonic_ratio(t, current, F_OUT / 2, 3.3e-9, 197.7e-9) == pytest.approx(0.3 / 3.8, rel=1e-3)


def test_harmonic_ratio_rejects_bad_current(time_grid):
    t = time_grid(1e-12, 20e-12, 200e-9)
    current = 3.8e-3 + 2.75e-3 * np.cos(2 * np.pi * F_OUT * t)
    with pytest.raises(ValueError, match="not positive"):
        harmonic_ratio(t, -current, F_OUT, 3e-9, 197e-9)
    damaged = current.copy()
    damaged[1000] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        harmonic_ratio(t, damaged, F_OUT, 3e-9, 197e-9)
    with pytest.raises(ValueError, match="runs past the data"):
        harmonic_ratio(t, current, F_OUT, 150e-9, 250e-9)
