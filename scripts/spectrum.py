import math

import numpy as np

POINTS_PER_PERIOD = 256


def resample(t, v, grid):
    # Cubic Hermite with three-point slopes is used because linear interpolation
    # loses (2 pi f h)^2 / 12 of a tone's amplitude (0.07 dB at 2.44 GHz on 20 ps steps).
    h = np.diff(t)
    secant = np.diff(v) / h
    slope = np.empty_like(v)
    slope[1:-1] = (h[1:] * secant[:-1] + h[:-1] * secant[1:]) / (h[:-1] + h[1:])
    slope[0] = secant[0]
    slope[-1] = secant[-1]

    index = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, len(t) - 2)
    s = np.clip((grid - t[index]) / h[index], 0.0, 1.0)
    return (
        (1 + 2 * s) * (1 - s) ** 2 * v[index]
        + s * (1 - s) ** 2 * h[index] * slope[index]
        + s * s * (3 - 2 * s) * v[index + 1]
        + s * s * (s - 1) * h[index] * slope[index + 1]
    )


def tone(t, v, f, start, periods):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if f <= 0:
        raise ValueError(f"tone frequency {f:g} Hz is not positive")
    if periods < 1 or periods != int(periods):
        raise ValueError(f"{periods} is not a whole number of periods")
    periods = int(periods)
    stop = start + periods / f

    # a millionth of a period past either end is allowed for rounding
    slack = 1e-6 / f
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(
            f"window {start:g} to {stop:g} s runs past the data ({t[0]:g} to {t[-1]:g} s)"
        )

    # uniform grid
    count = periods * POINTS_PER_PERIOD
    step = np.arange(count)
    grid = start + step / (f * POINTS_PER_PERIOD)
    samples = resample(t, v, grid)

    # single-bin dft, phase referred to t = 0
    kernel = np.exp(-2j * np.pi * step / POINTS_PER_PERIOD)
    return 2 * np.sum(samples * kernel) / count * np.exp(-2j * np.pi * f * start)


def power_dbm(amplitude_peak, r_load=50.0):
    power = abs(amplitude_peak) ** 2 / (2 * r_load)
    if power == 0:
        return -math.inf
    return 10 * math.log10(power / 1e-3)


def subharmonic_periods(f, start, stop):
    # the tiny margin keeps an exact fit from rounding down a whole period
    periods = math.floor((stop - start) * f / 2 + 1e-9)
    if periods < 1:
        raise ValueError(
            f"window {start:g} to {stop:g} s holds no whole period of {f / 2:g} Hz"
        )
    return periods


def carrier_power(t, v, f, start, stop, r_load=50.0):
    periods = subharmonic_periods(f, start, stop)
    amplitude = tone(t, v, f, start, 2 * periods)
    return abs(amplitude) ** 2 / (2 * r_load)


def feedthrough_dbc(t, v, f, start, stop):
    periods = subharmonic_periods(f, start, stop)
    carrier = abs(tone(t, v, f, start, 2 * periods))
    subharmonic = abs(tone(t, v, f / 2, start, periods))
    if carrier == 0:
        raise ValueError(f"no carrier at {f:g} Hz")
    if subharmonic == 0:
        return -math.inf
    return 20 * math.log10(subharmonic / carrier)


def amplitude_at(t, v, f, center, periods):
    start = center - periods / (2 * f)
    return abs(tone(t, v, f, start, periods))


def class_c_ratio(t, i_pa, v_ct, c_tail, f, start, stop, floor=1e-3):
    # g2 is the pa's 2f current over the 2f voltage at its sources, the boost included; f is the
    # carrier, so 2 wLO Ctail is 2 pi f Ctail. Below the floor at ct the tank is dead and g2
    # would be a ratio of numerical residues.
    if not (np.all(np.isfinite(i_pa)) and np.all(np.isfinite(v_ct))):
        raise ValueError("a current or voltage is not finite")
    if not (np.isfinite(c_tail) and c_tail > 0):
        raise ValueError(f"tail capacitance {c_tail:g} F is not positive")
    periods = subharmonic_periods(f, start, stop)
    current = abs(tone(t, i_pa, f, start, 2 * periods))
    ct = abs(tone(t, v_ct, f, start, 2 * periods))
    if ct < floor:
        raise ValueError(f"no {f:g} Hz at the centre tap ({ct:g} V, under {floor:g} V)")
    return current / ct / (2 * np.pi * f * c_tail)


def harmonic_ratio(t, i, f, start, stop):
    periods = subharmonic_periods(f, start, stop)
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if not np.all(np.isfinite(i)):
        raise ValueError("the current is not finite")
    harmonic = abs(tone(t, i, f, start, 2 * periods))

    # dc over the same whole periods
    grid = np.linspace(start, start + 2 * periods / f, 2 * periods * POINTS_PER_PERIOD + 1)
    samples = resample(t, i, grid)
    dc = np.sum((samples[1:] + samples[:-1]) / 2) / (len(grid) - 1)
    if dc <= 0:
        raise ValueError(f"dc current {dc:g} A is not positive (check the sign of the branch currents)")
    return harmonic / dc
