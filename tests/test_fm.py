import cmath
import math

import numpy as np
import pytest

from fm import cycle_frequencies, sine_phasor, sine_points, tone_deviation
from isf import dbc, rising_crossings
from phase_noise import OFFSET, one_pole, output_dbc, owner_of, total
from spectrum import tone

F0 = 1.22e9


def modulated(t, deviation, f_mod, phase=0.0, drift=0.0):
    # a carrier whose frequency is f0 + drift t + deviation cos(2 pi f_mod t + phase)
    omega = 2 * math.pi * f_mod
    theta = (2 * math.pi * (F0 * t + 0.5 * drift * t ** 2)
             + deviation / f_mod * (np.sin(omega * t + phase) - math.sin(phase)))
    return np.cos(theta)


@pytest.mark.parametrize("phase", [0.0, 0.7, -2.1])
def test_known_deviation_and_phase(time_grid, phase):
    t = time_grid(3e-12, 9e-12, 1.2e-6)
    crossings = rising_crossings(t, modulated(t, 300e3, OFFSET, phase))
    deviation, centre = tone_deviation(crossings, OFFSET, 0.2e-6, 1.2e-6)

    assert abs(deviation) == pytest.approx(300e3, rel=2e-3)
    assert cmath.phase(deviation) == pytest.approx(phase, abs=5e-3)
    assert centre == pytest.approx(F0, rel=1e-6)


def test_deviation_read_through_a_drift(time_grid):
    # 2 MHz a microsecond of settling drift, as the loops leave after a segment starts
    t = time_grid(3e-12, 9e-12, 1.0e-6)
    crossings = rising_crossings(t, modulated(t, 50e3, OFFSET, drift=2e12))
    deviation, _ = tone_deviation(crossings, OFFSET, 0.2e-6, 1.0e-6)
    assert abs(deviation) == pytest.approx(50e3, rel=0.01)


def test_unequal_deviations_in_both_orders(time_grid):
    # a record that holds 100 kHz and then 400 kHz, read in either order
    t = time_grid(3e-12, 9e-12, 1.6e-6)
    first = t < 0.8e-6
    omega = 2 * math.pi * OFFSET
    deviation = np.where(first, 100e3, 400e3)
    # phase as the integral of the frequency, the deviation switching at a zero of the sine
    theta = 2 * math.pi * F0 * t + deviation / OFFSET * np.sin(omega * t)
    crossings = rising_crossings(t, np.cos(theta))
    late, _ = tone_deviation(crossings, OFFSET, 1.0e-6, 1.6e-6)
    early, _ = tone_deviation(crossings, OFFSET, 0.2e-6, 0.8e-6)
    assert abs(early) == pytest.approx(100e3, rel=0.01)
    assert abs(late) == pytest.approx(400e3, rel=0.01)


def test_phasor_of_the_injected_sine():
    onset, amplitude = 1.3e-6, 2e-6
    phasor = sine_phasor(amplitude, OFFSET, onset)
    for t in (onset, onset + 0.1e-6, onset + 0.37e-6):
        wanted = amplitude * math.sin(2 * math.pi * OFFSET * (t - onset))
        assert (phasor * np.exp(2j * math.pi * OFFSET * t)).real == pytest.approx(wanted, abs=1e-12)


def test_sine_points_are_whole_cycles():
    points = sine_points(5e-6, OFFSET, 1e-6, 2, per_cycle=32)
    assert len(points) == 65
    assert points[0] == (1e-6, 0.0)
    assert points[-1][0] == pytest.approx(1e-6 + 2 / OFFSET)
    assert points[-1][1] == 0.0
    assert max(v for _, v in points) == pytest.approx(5e-6)
    assert points[8][1] == pytest.approx(5e-6)


def test_squared_carrier_doubles_the_sideband(time_grid):
    # a carrier phase-modulated at the offset and squared, as the pair's pulses take the tank's
    # second harmonic: the sideband at the same offset stands 6 dB higher against its carrier
    t = time_grid(2e-12, 5e-12, 0.81e-6)
    beta = 0.01
    theta = 2 * math.pi * F0 * t + beta * np.sin(2 * math.pi * OFFSET * t)
    tank = np.cos(theta)
    doubled = tank ** 2
    periods = 2 * F0 / OFFSET

    def sideband_dbc(v, carrier):
        c = tone(t, v, carrier, 0.0, round(carrier / OFFSET * 2))
        s = tone(t, v, carrier + OFFSET, 0.0, round((carrier + OFFSET) / OFFSET * 2))
        return 20 * math.log10(abs(s) / abs(c))

    tank_dbc = sideband_dbc(tank, F0)
    output = sideband_dbc(doubled, 2 * F0)
    assert periods == round(periods)
    assert tank_dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.01)
    assert output - tank_dbc == pytest.approx(20 * math.log10(2), abs=0.01)

    # the model's doubling agrees, and so does the frequency read-out
    ratio = 10 ** (tank_dbc / 10)
    assert output_dbc(ratio) == pytest.approx(output, abs=0.01)
    assert output_dbc(ratio) - dbc(ratio) == pytest.approx(6.0206, abs=1e-4)
    deviation = abs(tone_deviation(rising_crossings(t, doubled - 0.5), OFFSET, 0.1e-6, 0.8e-6)[0])
    assert deviation == pytest.approx(2 * beta * OFFSET, rel=0.01)


def test_garbled_crossings_raise():
    with pytest.raises(ValueError, match="at least 3"):
        cycle_frequencies([1e-9, 2e-9])
    with pytest.raises(ValueError, match="do not rise"):
        cycle_frequencies([1e-9, 3e-9, 2e-9, 4e-9])
    with pytest.raises(ValueError, match="not finite"):
        cycle_frequencies([1e-9, 2e-9, float("nan")])

    crossings = np.arange(1000) / F0
    with pytest.raises(ValueError, match="shorter than one period"):
        tone_deviation(crossings, OFFSET, 0, 0.2e-6)
    with pytest.raises(ValueError, match="at least 20"):
        tone_deviation(crossings[:10], OFFSET, 0, 0.5e-6)
    with pytest.raises(ValueError, match="not positive"):
        tone_deviation(crossings, 0, 0, 0.5e-6)


def test_one_pole_through_static_and_offset():
    # a transfer 3 dB down at the offset has its pole there
    frequencies = np.array([1e3, OFFSET, 10 * OFFSET])
    curve = one_pole(-2e10, 2e10 / math.sqrt(2), frequencies)
    assert curve == pytest.approx([2e10, 2e10 / math.sqrt(2), 2e10 / math.sqrt(101)], rel=1e-4)

    # a transfer that grows is held at its measured value
    assert one_pole(1e10, 3e10, frequencies) == pytest.approx([3e10] * 3)


def test_owner_by_longest_path_in_either_order():
    table = {"xcell.xc.xbias": "other", "xcell.xc.xbias.xm2": "reference", "rtn": "vtune_pin"}
    reverse = dict(reversed(list(table.items())))
    for order in (table, reverse):
        assert owner_of("m.xcell.xc.xbias.xm2.msky130_fd_pr__nfet_01v8", order) == "reference"
        assert owner_of("m.xcell.xc.xbias.xm21.msky130_fd_pr__pfet_01v8", order) == "other"
        assert owner_of("rtn", order) == "vtune_pin"
        assert owner_of("rtn2", order) is None


def test_shares_sum_in_either_order():
    plot = np.array([1e6, OFFSET])
    found = [("a", "pair", "", 0, 0, 1e-13, np.array([4e-13, 1e-13])),
             ("b", "coil", "", 0, 0, 3e-13, np.array([9e-13, 3e-13])),
             ("c", "pair", "", 0, 0, 2e-13, np.array([5e-13, 2e-13]))]
    for order in (found, found[::-1]):
        shares, curves = total(plot, order)
        assert shares["pair"] == pytest.approx(3e-13)
        assert shares["coil"] == pytest.approx(3e-13)
        assert curves["pair"] == pytest.approx([9e-13, 3e-13])
        assert shares["mirror"] == 0
