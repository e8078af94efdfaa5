import math

import numpy as np


def cycle_frequencies(crossings):
    # the frequency of each cycle between successive rising crossings, placed at its middle
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or len(crossings) < 3:
        raise ValueError(f"{crossings.size} crossings, at least 3 are needed")
    if not np.all(np.isfinite(crossings)):
        raise ValueError("a crossing time is not finite")
    periods = np.diff(crossings)
    if np.any(periods <= 0):
        raise ValueError("the crossings do not rise in time")
    return 0.5 * (crossings[1:] + crossings[:-1]), 1 / periods


def tone_deviation(crossings, f_mod, start, stop):
    # complex peak deviation D of a carrier frequency-modulated at f_mod, from the cycles that
    # lie inside start to stop: f(t) = f0 + slope (t - middle) + Re(D exp(j 2 pi f_mod t)).
    # The slope takes up what is left of a settling drift. Returns D and f0.
    if not f_mod > 0:
        raise ValueError(f"modulation frequency {f_mod:g} Hz is not positive")
    if not (stop - start) * f_mod >= 1 - 1e-9:
        raise ValueError(f"window {start:g} to {stop:g} s is shorter than one period of {f_mod:g} Hz")
    t, f = cycle_frequencies(crossings)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 20:
        raise ValueError(f"{np.count_nonzero(inside)} cycles from {start:g} to {stop:g} s, at least 20 are needed")
    t, f = t[inside], f[inside]

    # a cycle averages the frequency over its own period, which scales the tone by a sinc
    period = np.mean(np.diff(t))
    droop = np.sinc(f_mod * period)

    middle = 0.5 * (start + stop)
    omega = 2 * math.pi * f_mod
    design = np.column_stack((np.ones(len(t)), t - middle, np.cos(omega * t), np.sin(omega * t)))
    (f0, _, a, b), *_ = np.linalg.lstsq(design, f, rcond=None)
    return complex(a, -b) / droop, f0


def sine_phasor(amplitude, f_mod, t_on):
    # the phasor X of amplitude sin(2 pi f_mod (t - t_on)), so that the signal is Re(X exp(j w t))
    return -1j * amplitude * np.exp(-2j * math.pi * f_mod * t_on)


def sine_points(amplitude, f_mod, t_on, cycles, per_cycle=32):
    # whole cycles of a sine from t_on, as pwl points that start and end at zero
    count = int(cycles * per_cycle)
    times = t_on + np.arange(count + 1) / (per_cycle * f_mod)
    values = amplitude * np.sin(2 * math.pi * np.arange(count + 1) / per_cycle)
    values[-1] = 0.0
    return list(zip(times, values))
