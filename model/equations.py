import math

import numpy as np

from waveforms import checked_record


def harmonics(t, x, f, start, stop, orders=(1, 2, 3)):
    # DC and peak complex amplitudes of x at n f over whole periods of f, by direct projection
    # on a uniform grid; the window is cut to a whole number of periods from its start.
    t, x = checked_record(t, x)
    if f <= 0:
        raise ValueError(f"frequency {f:g} Hz is not positive")
    periods = math.floor((stop - start) * f + 1e-9)
    if periods < 1:
        raise ValueError(f"window {start:g} to {stop:g} s holds no whole period of {f:g} Hz")
    if start < t[0] or start + periods / f > t[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:g} to {stop:g} s runs past the data ({t[0]:g} to {t[-1]:g} s)")

    # 64 points a period of the highest order
    count = periods * 64 * max(orders)
    grid = start + np.arange(count) * periods / (f * count)
    samples = np.interp(grid, t, x)
    terms = {0: samples.mean()}
    for n in orders:
        terms[n] = 2 * np.mean(samples * np.exp(-2j * np.pi * n * f * grid))
    return terms


def class_c_ratio(g2, f_lo, c_tail):
    # the PA must take the 2f current that Ctail would otherwise sink: g2 > 2 wLO Ctail
    if c_tail <= 0 or f_lo <= 0:
        raise ValueError(f"Ctail {c_tail:g} F and fLO {f_lo:g} Hz must be positive")
    return g2 / (2 * (2 * math.pi * f_lo) * c_tail)


def pa_power(i2f, r_nw):
    # power that the PA's 2f current delivers into the network's resistance at its drain
    return 0.5 * abs(i2f) ** 2 * r_nw


def stack_efficiency(eta_pa, v_vco, vdd):
    # the VCO takes V(ct) of the rail and returns its current to the PA
    if not 0 <= v_vco < vdd:
        raise ValueError(f"V(ct) {v_vco:g} V must lie between 0 and vdd {vdd:g} V")
    return eta_pa * (1 - v_vco / vdd)


def dbm(power):
    if not power > 0:
        raise ValueError(f"power {power:g} W is not positive")
    return 10 * math.log10(power / 1e-3)


def power_error_db(p_model, p_transistors):
    return abs(dbm(p_model) - dbm(p_transistors))


def worst(values, key=min):
    # lowest (or highest) of several named figures, with its name
    if not values:
        raise ValueError("no figures to pick from")
    name = key(values, key=lambda k: values[k])
    return name, values[name]
