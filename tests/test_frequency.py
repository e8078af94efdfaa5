import numpy as np
import pytest

from frequency import carrier_frequency, least_overlap, rising_crossings

F_OUT = 2.44e9


def test_rising_crossings_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([-1.0, 3.0, 1.0, -1.0, 0.0, 2.0])
    assert rising_crossings(t, v, 0.0) == pytest.approx([0.25, 4.0])
    assert rising_crossings(t, v, 1.0) == pytest.approx([0.5, 4.5])
    assert len(rising_crossings(t, -v, 0.0)) == 1


@pytest.mark.parametrize("shortest, longest", [(1e-12, 1e-12), (20e-12, 20e-12), (1e-12, 20e-12)])
def test_carrier_frequency(time_grid, shortest, longest):
    t = time_grid(shortest, longest, 120e-9)
    v = 0.9 + 0.2 * np.sin(2 * np.pi * F_OUT * t + 0.3) + 0.01 * np.sin(2 * np.pi * 2 * F_OUT * t)

    assert carrier_frequency(t, v, 10e-9, 110e-9) == pytest.approx(F_OUT, rel=1e-5)
    assert carrier_frequency(t, v - 1.8, 10e-9, 110e-9) == pytest.approx(F_OUT, rel=1e-5)


def test_carrier_frequency_needs_three_crossings(time_grid):
    t = time_grid(1e-12, 20e-12, 10e-9)
    v = np.sin(2 * np.pi * F_OUT * t)

    # rising crossings fall 0.56, 1.56 and 2.56 periods after 1 ns
    assert carrier_frequency(t, v, 1e-9, 1e-9 + 2.8 / F_OUT) == pytest.approx(F_OUT, rel=1e-3)
    with pytest.raises(ValueError, match="2 rising crossing"):
        carrier_frequency(t, v, 1e-9, 1e-9 + 1.9 / F_OUT)


def test_least_overlap_smallest_first():
    ranges = [(2.30e9, 2.40e9), (2.39e9, 2.49e9), (2.45e9, 2.56e9)]
    assert least_overlap(ranges) == pytest.approx(10e6)
    assert least_overlap(ranges[::-1]) == pytest.approx(10e6)


def test_least_overlap_smallest_last():
    ranges = [(2.30e9, 2.40e9), (2.36e9, 2.46e9), (2.45e9, 2.56e9)]
    assert least_overlap(ranges) == pytest.approx(10e6)
    assert least_overlap(ranges[::-1]) == pytest.approx(10e6)


def test_least_overlap_gap():
    ranges = [(2.30e9, 2.40e9), (2.38e9, 2.47e9), (2.49e9, 2.58e9), (2.55e9, 2.66e9)]
    assert least_overlap(ranges) == pytest.approx(-20e6)


def test_least_overlap_contained_range():
    assert least_overlap([(2.30e9, 2.50e9), (2.35e9, 2.40e9)]) == pytest.approx(50e6)


def test_least_overlap_bad_input():
    with pytest.raises(ValueError, match="at least 2"):
        least_overlap([(2.30e9, 2.40e9)])
    with pytest.raises(ValueError, match="code 1: low end"):
        least_overlap([(2.30e9, 2.40e9), (2.46e9, 2.39e9)])
