import numpy as np


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 2 or len(v) != len(t):
        raise ValueError(f"{len(t)} time points and {len(v)} values, at least 2 of each and equal counts are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise through the record")
    return t, v


def value_at(t, v, when):
    t, v = _checked(t, v)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, v))


def filter_error_v(t, v_filter, v_reference, when):
    # the filtered node at one instant against the reference's value at the end of the record
    t, v_reference = _checked(t, v_reference)
    return abs(value_at(t, v_filter, when) - v_reference[-1])


def opening_time(t, drive, threshold, start):
    # last instant after start at which the switch's gate drive falls through threshold;
    # None while it still conducts at the end of the record
    t, drive = _checked(t, drive)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"{start:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    if drive[-1] >= threshold:
        return None
    on = np.nonzero((t >= start) & (drive >= threshold))[0]
    if len(on) == 0:
        return start
    k = on[-1]
    return float(t[k] + (t[k + 1] - t[k]) * (drive[k] - threshold) / (drive[k] - drive[k + 1]))
