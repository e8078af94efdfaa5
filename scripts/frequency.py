import numpy as np


def rising_crossings(t, v, level):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def carrier_frequency(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not start < stop:
        raise ValueError(f"empty window {start:g} to {stop:g} s")

    # mean over the window
    inside = (t >= start) & (t <= stop)
    t_window = t[inside]
    v_window = v[inside]
    if len(t_window) < 2:
        raise ValueError(f"fewer than 2 samples between {start:g} and {stop:g} s")
    area = np.sum((v_window[1:] + v_window[:-1]) * np.diff(t_window)) / 2
    mean = area / (t_window[-1] - t_window[0])

    # whole periods between first and last crossing
    crossings = rising_crossings(t_window, v_window - mean, 0.0)
    if len(crossings) < 3:
        raise ValueError(
            f"{len(crossings)} rising crossing(s) between {start:g} and {stop:g} s,"
            " at least 3 are needed"
        )
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def least_overlap(ranges):
    ranges = [(float(low), float(high)) for low, high in ranges]
    if len(ranges) < 2:
        raise ValueError(f"{len(ranges)} bank code(s), at least 2 are needed for an overlap")
    for code, (low, high) in enumerate(ranges):
        if low > high:
            raise ValueError(f"code {code}: low end {low:g} is above high end {high:g}")

    overlaps = [
        min(high, next_high) - max(low, next_low)
        for (low, high), (next_low, next_high) in zip(ranges, ranges[1:])
    ]
    return min(overlaps)
