import numpy as np

from waveforms import checked_record


def value_at(t, v, when):
    t, v = checked_record(t, v)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, v))


def filter_error_v(t, v_filter, v_reference, when):
    # the filtered node at one instant against the reference's value at the end of the record
    t, v_reference = checked_record(t, v_reference)
    return abs(value_at(t, v_filter, when) - v_reference[-1])


def opening_time(t, drive, threshold, start):
    # last instant after start at which the switch's gate drive falls through threshold;
    # None while it still conducts at the end of the record
    t, drive = checked_record(t, drive)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"{start:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    if drive[-1] >= threshold:
        return None
    on = np.nonzero((t >= start) & (drive >= threshold))[0]
    if len(on) == 0:
        return start
    k = on[-1]
    return float(t[k] + (t[k + 1] - t[k]) * (drive[k] - threshold) / (drive[k] - drive[k + 1]))
