import numpy as np
import pytest

from reference import filter_error_v, opening_time, value_at

T = np.linspace(0, 3e-6, 3001)


def settling(final, error, tau, t=T):
    return final - error * np.exp(-t / tau)


def test_value_at_interpolates():
    assert value_at([0, 1e-9], [0.0, 1.0], 0.25e-9) == pytest.approx(0.25)


def test_value_outside_record_fails():
    with pytest.raises(ValueError):
        value_at(T, T, 4e-6)


def test_filter_error_against_final_reference():
    reference = settling(0.6, 0.09, 50e-9)
    filtered = settling(0.6, 0.09, 100e-9)
    expected = 0.09 * np.exp(-500e-9 / 100e-9)
    assert filter_error_v(T, filtered, reference, 500e-9) == pytest.approx(expected, rel=1e-3)


def test_filter_error_sign_and_order():
    # a node above and one below the reference read the same distance
    reference = np.full_like(T, 0.6)
    assert filter_error_v(T, reference + 2e-3, reference, 500e-9) == pytest.approx(2e-3)
    assert filter_error_v(T, reference - 2e-3, reference, 500e-9) == pytest.approx(2e-3)


def test_filter_error_reads_reference_at_the_end():
    # a reference that is still moving at 500 ns is taken at its final value
    reference = settling(0.6, 0.09, 400e-9)
    filtered = reference.copy()
    assert filter_error_v(T, filtered, reference, 500e-9) == pytest.approx(
        0.09 * (np.exp(-500e-9 / 400e-9) - np.exp(-3e-6 / 400e-9)), rel=1e-3)


def test_opening_time_of_a_falling_gate():
    drive = np.where(T < 310e-9, 1.8, 0.0)
    assert opening_time(T, drive, 0.9, 10e-9) == pytest.approx(310e-9, abs=1.5e-9)


def test_opening_time_takes_the_last_fall():
    drive = np.where((T < 100e-9) | ((T > 200e-9) & (T < 400e-9)), 1.8, 0.0)
    assert opening_time(T, drive, 0.9, 10e-9) == pytest.approx(400e-9, abs=1.5e-9)


def test_stuck_closed_gives_none():
    assert opening_time(T, np.full_like(T, 1.8), 0.9, 10e-9) is None


def test_never_closed_opens_at_start():
    assert opening_time(T, np.zeros_like(T), 0.9, 10e-9) == 10e-9


@pytest.mark.parametrize("bad", [np.full_like(T, np.nan), T[:10]])
def test_garbled_record_fails(bad):
    with pytest.raises(ValueError):
        filter_error_v(T, bad, np.zeros_like(T), 500e-9)
    with pytest.raises(ValueError):
        opening_time(T, bad, 0.9, 10e-9)
