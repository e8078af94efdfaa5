import math

import numpy as np
import pytest

from steps import (
    bandwidth_ratio,
    envelope_ripple_pct,
    step_figures,
    unity_gain_hz,
    window_means,
    worst_ripple_pct,
)

F_OUT = 2.44e9
WIDTH = 12 / F_OUT


def second_order(t, step_time, shift, zeta, f_natural):
    # unit step response of a two-pole loop, zero before the step
    omega = 2 * np.pi * f_natural
    damped = omega * math.sqrt(1 - zeta**2)
    tau = np.clip(t - step_time, 0.0, None)
    decay = np.exp(-zeta * omega * tau)
    return shift * (1 - decay * (np.cos(damped * tau) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * tau)))


def sensed_node(t, level, shift, zeta, step_time=200e-9):
    # carrier ripple at f and f/2 on top of the loop response
    ripple = 0.02 * np.cos(2 * np.pi * F_OUT * t + 0.3) + 0.004 * np.cos(np.pi * F_OUT * t - 1.0)
    return level + second_order(t, step_time, shift, zeta, 8e6) + ripple


def test_window_means_ramp_and_tone(time_grid):
    t = time_grid(1e-12, 20e-12, 100e-9)
    ramp = 0.2 + 1e6 * t
    centers = np.array([20e-9, 50e-9, 80e-9])
    assert window_means(t, ramp, 10e-9, centers) == pytest.approx(0.2 + 1e6 * centers, abs=1e-6)

    # a whole number of periods removes the tone
    tone = 0.6 + 0.1 * np.sin(2 * np.pi * F_OUT * t)
    assert window_means(t, tone, WIDTH, centers) == pytest.approx(0.6, abs=1e-4)


def test_window_means_rejects_bad_input(time_grid):
    t = time_grid(1e-12, 20e-12, 100e-9)
    v = np.ones_like(t)
    with pytest.raises(ValueError, match="not positive"):
        window_means(t, v, 0.0, [50e-9])
    with pytest.raises(ValueError, match="run past the data"):
        window_means(t, v, 10e-9, [97e-9])
    with pytest.raises(ValueError, match="equal counts"):
        window_means(t, v[:-1], 10e-9, [50e-9])
    v[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        window_means(t, v, 10e-9, [50e-9])


@pytest.mark.parametrize("shift", [5e-3, -5e-3])
def test_step_at_45_degrees(time_grid, shift):
    t = time_grid(1e-12, 25e-12, 710e-9)
    v = sensed_node(t, 0.2, shift, 0.42)

    # a two-pole loop at 45 degrees: overshoot 23 %, next excursion 23 % of that
    measured, overshoot, ring = step_figures(t, v, 200e-9, 700e-9, WIDTH)
    assert measured == pytest.approx(shift, rel=0.01)
    assert overshoot == pytest.approx(23.3, abs=1.0)
    assert ring == pytest.approx(5.4, abs=0.6)


def test_step_well_damped_and_ringing(time_grid):
    t = time_grid(1e-12, 25e-12, 710e-9)

    damped = step_figures(t, sensed_node(t, 0.6, 8e-3, 0.7), 200e-9, 700e-9, WIDTH)
    assert damped[1] == pytest.approx(4.6, abs=0.6)
    assert damped[2] < 0.5

    ringing = step_figures(t, sensed_node(t, 0.6, 8e-3, 0.15), 200e-9, 700e-9, WIDTH)
    assert ringing[1] == pytest.approx(62, abs=3)
    assert ringing[2] == pytest.approx(39, abs=3)


def test_step_limit_cycle_fails_the_ring(time_grid):
    t = time_grid(1e-12, 25e-12, 710e-9)
    v = sensed_node(t, 0.2, 5e-3, 0.42) + 3e-3 * np.sin(2 * np.pi * 8e6 * t) * (t > 200e-9)
    assert step_figures(t, v, 200e-9, 700e-9, WIDTH)[2] > 40


def test_step_rejects_missing_response(time_grid):
    t = time_grid(1e-12, 25e-12, 710e-9)
    with pytest.raises(ValueError, match="does not move"):
        step_figures(t, np.full_like(t, 0.2), 200e-9, 700e-9, WIDTH)

    # a step that came before the one named is no response to it
    early = sensed_node(t, 0.2, 5e-3, 0.42, step_time=50e-9)
    with pytest.raises(ValueError):
        step_figures(t, early, 200e-9, 700e-9, WIDTH)

    with pytest.raises(ValueError, match="leaves no room"):
        step_figures(t, sensed_node(t, 0.2, 5e-3, 0.42), 200e-9, 210e-9, WIDTH)


def carrier(t, depth, f_ripple=2e6, start=0.0, stop=1.0):
    on = (t >= start) & (t < stop)
    envelope = 0.17 * (1 + depth * np.sin(2 * np.pi * f_ripple * t) * on)
    return envelope * np.cos(2 * np.pi * F_OUT * t + 0.5)


def test_envelope_ripple(time_grid):
    t = time_grid(1e-12, 25e-12, 600e-9)
    assert envelope_ripple_pct(t, carrier(t, 0.1), F_OUT, 50e-9, 550e-9) == pytest.approx(20.0, abs=0.5)
    assert envelope_ripple_pct(t, carrier(t, 0.0), F_OUT, 50e-9, 550e-9) < 0.01


def test_worst_ripple_both_orders(time_grid):
    t = time_grid(1e-12, 25e-12, 600e-9)
    windows = [(50e-9, 250e-9), (350e-9, 550e-9)]
    first = carrier(t, 0.05, f_ripple=10e6, stop=300e-9)
    second = carrier(t, 0.05, f_ripple=10e6, start=300e-9)
    assert worst_ripple_pct(t, first, F_OUT, windows) == pytest.approx(9.7, abs=0.4)
    assert worst_ripple_pct(t, second, F_OUT, windows) == pytest.approx(9.7, abs=0.4)
    assert worst_ripple_pct(t, second, F_OUT, windows[:1]) < 0.01


def test_ripple_rejects_dead_or_damaged_carrier(time_grid):
    t = time_grid(1e-12, 25e-12, 600e-9)
    with pytest.raises(ValueError, match="no carrier"):
        envelope_ripple_pct(t, np.zeros_like(t), F_OUT, 50e-9, 550e-9)

    # a dead tank's residue, rippling by a factor of two
    residue = 1e-6 * carrier(t, 0.5)
    with pytest.raises(ValueError, match="no carrier"):
        envelope_ripple_pct(t, residue, F_OUT, 50e-9, 550e-9)
    with pytest.raises(ValueError, match="fewer than two"):
        envelope_ripple_pct(t, carrier(t, 0.0), F_OUT, 50e-9, 60e-9)
    with pytest.raises(ValueError, match="runs past the data"):
        envelope_ripple_pct(t, carrier(t, 0.0), F_OUT, 500e-9, 700e-9)
    damaged = carrier(t, 0.0)
    damaged[5000] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        envelope_ripple_pct(t, damaged, F_OUT, 50e-9, 550e-9)
    with pytest.raises(ValueError, match="no ripple windows"):
        worst_ripple_pct(t, damaged, F_OUT, [])


def first_order(t, step_time, shift, f_unity):
    tau = np.clip(t - step_time, 0.0, None)
    return shift * (1 - np.exp(-2 * np.pi * f_unity * tau))


@pytest.mark.parametrize("shift", [6e-3, -6e-3])
def test_unity_gain_of_two_pole_loop(time_grid, shift):
    t = time_grid(1e-12, 25e-12, 710e-9)

    # wn 8 MHz at zeta 0.42 crosses over at 8 MHz x 0.841
    v = sensed_node(t, 0.2, shift, 0.42)
    assert unity_gain_hz(t, v, 200e-9, 700e-9, WIDTH) == pytest.approx(6.73e6, rel=0.05)
    v = sensed_node(t, 0.2, shift, 0.15)
    assert unity_gain_hz(t, v, 200e-9, 700e-9, WIDTH) == pytest.approx(8e6 * 0.956, rel=0.05)


def test_unity_gain_of_one_pole_loop(time_grid):
    t = time_grid(1e-12, 25e-12, 710e-9)
    ripple = 0.02 * np.cos(2 * np.pi * F_OUT * t + 0.3)
    for f_unity in (2e6, 20e6):
        v = 0.6 + first_order(t, 200e-9, 5e-3, f_unity) + ripple
        assert unity_gain_hz(t, v, 200e-9, 700e-9, WIDTH) == pytest.approx(f_unity, rel=0.08)


def test_unity_gain_rejects_missing_response(time_grid):
    t = time_grid(1e-12, 25e-12, 710e-9)
    with pytest.raises(ValueError, match="does not move"):
        unity_gain_hz(t, np.full_like(t, 0.2), 200e-9, 700e-9, WIDTH)


def test_bandwidth_ratio_both_orders():
    assert bandwidth_ratio([2e6, 9e6]) == pytest.approx(4.5)
    assert bandwidth_ratio([9e6, 2e6]) == pytest.approx(4.5)
    for bad in ([5e6], [5e6, 0.0], [5e6, float("nan")]):
        with pytest.raises(ValueError):
            bandwidth_ratio(bad)


def test_window_ending_on_the_last_point_by_rounding():
    # the centre and half-width of a window that ends on the record's end need not add up exactly
    t = np.linspace(0, 3.05e-6, 122001)
    v = np.ones_like(t)
    width = 12 / 2.32132e9
    center = t[-1] - width / 2
    assert center + width / 2 >= t[-1]
    assert window_means(t, v, width, [center * (1 + 1e-15)])[0] == pytest.approx(1.0)


def test_window_past_the_record_still_fails():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        window_means(t, np.ones_like(t), 10e-9, [1e-6])
