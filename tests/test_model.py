import math

import numpy as np
import pytest

from codes import divider_codes
from equations import (
    class_c_ratio,
    dbm,
    harmonics,
    pa_power,
    power_error_db,
    stack_efficiency,
    worst,
)

F_LO = 1.22e9


def pulse_train(t, height, duty, f):
    # rectangular pulses of the given duty at f, centred on t = 0
    phase = (t * f + duty / 2) % 1.0
    return np.where(phase < duty, height, 0.0)


@pytest.mark.parametrize("duty", [0.2, 0.35])
def test_pulse_train_terms(time_grid, duty):
    t = time_grid(0.5e-12, 2e-12, 40e-9)
    current = pulse_train(t, 10e-3, duty, 2 * F_LO)
    terms = harmonics(t, current, F_LO, 5e-9, 35e-9, orders=(1, 2, 4))

    # pulses at 2f: no term at f, and an at 2f of 2 A sin(pi d) / pi
    assert terms[0].real == pytest.approx(10e-3 * duty, rel=0.01)
    assert abs(terms[1]) < 2e-5
    assert abs(terms[2]) == pytest.approx(2 * 10e-3 * math.sin(math.pi * duty) / math.pi, rel=0.01)
    assert abs(terms[4]) == pytest.approx(2 * 10e-3 * abs(math.sin(2 * math.pi * duty)) / (2 * math.pi), rel=0.02)


def test_harmonics_phase_and_scale(time_grid):
    t = time_grid(1e-12, 3e-12, 20e-9)
    x = 0.3 + 0.5 * np.cos(2 * np.pi * 2 * F_LO * t - 0.7)
    terms = harmonics(t, x, F_LO, 2e-9, 18e-9, orders=(2,))
    assert terms[0].real == pytest.approx(0.3, abs=1e-4)
    assert abs(terms[2]) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(terms[2]) == pytest.approx(-0.7, abs=1e-2)


def test_harmonics_rejects_bad_input(time_grid):
    t = time_grid(1e-12, 3e-12, 20e-9)
    x = np.cos(2 * np.pi * F_LO * t)
    with pytest.raises(ValueError, match="runs past"):
        harmonics(t, x, F_LO, 15e-9, 25e-9)
    with pytest.raises(ValueError, match="no whole period"):
        harmonics(t, x, F_LO, 5e-9, 5.5e-9)
    with pytest.raises(ValueError, match="equal counts"):
        harmonics(t, x[:-1], F_LO, 2e-9, 18e-9)
    with pytest.raises(ValueError, match="does not rise"):
        harmonics(t[::-1], x, F_LO, 2e-9, 18e-9)
    bad = x.copy()
    bad[50] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        harmonics(t, bad, F_LO, 2e-9, 18e-9)


def test_class_c_ratio():
    c_tail = 4e-12
    g2 = 2 * (2 * math.pi * F_LO) * c_tail
    assert class_c_ratio(g2, F_LO, c_tail) == pytest.approx(1.0)
    assert class_c_ratio(2 * g2, F_LO, c_tail) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        class_c_ratio(g2, F_LO, 0.0)


def test_network_and_stack():
    # 0.5 (3 mA)^2 280 ohm
    assert pa_power(3e-3, 280.0) == pytest.approx(1.26e-3)
    assert stack_efficiency(0.3, 0.6, 1.8) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        stack_efficiency(0.3, 1.9, 1.8)


def test_power_error_both_orders():
    assert power_error_db(1e-3, 0.5e-3) == pytest.approx(3.0103, rel=1e-4)
    assert power_error_db(0.5e-3, 1e-3) == pytest.approx(3.0103, rel=1e-4)
    assert dbm(1e-3) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        dbm(0.0)


def test_worst_both_orders():
    assert worst({0: 1.3, 1: 0.9, 2: 1.1}) == (1, 0.9)
    assert worst({2: 1.1, 1: 0.9, 0: 1.3}) == (1, 0.9)
    assert worst({0: 1.3, 1: 0.9}, key=max) == (0, 1.3)
    with pytest.raises(ValueError):
        worst({})


def test_divider_codes(cases):
    assert divider_codes(cases / "codes_good.spice") == {0: 5, 1: 3, 2: 1, 3: 0}
    with pytest.raises(ValueError, match="not 0 to 3"):
        divider_codes(cases / "codes_missing.spice")
    with pytest.raises(ValueError, match="not 0 to 7"):
        divider_codes(cases / "codes_bad.spice")
    with pytest.raises(FileNotFoundError):
        divider_codes(cases / "no_such_file.spice")
