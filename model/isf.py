import math

import numpy as np

from waveforms import checked_record


def rising_crossings(t, v):
    # rising zero crossings, linearly interpolated between samples
    t, v = checked_record(t, v)
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def phase_step(crossings, instant, before, after, least=5):
    # fit rising crossings before and after an injection at instant with one period and two
    # intercepts; before and after are (start, stop) windows. Returns the phase of the
    # injection (0 at the positive peak of the tank voltage, 3 pi / 2 at a rising crossing),
    # the phase shift in radians (positive when the crossings come earlier) and the period.
    crossings = np.asarray(crossings, dtype=float)
    first = crossings[(crossings >= before[0]) & (crossings <= before[1])]
    second = crossings[(crossings >= after[0]) & (crossings <= after[1])]
    if len(first) < least or len(second) < least:
        raise ValueError(f"{len(first)} crossings before and {len(second)} after the injection at "
                         f"{instant:.4g} s, at least {least} of each are needed")
    if not before[1] <= instant <= after[0]:
        raise ValueError(f"the injection at {instant:.4g} s does not lie between its two windows")

    period = np.mean(np.diff(first))
    count_first = np.round((first - first[0]) / period)
    count_second = np.round((second - first[0]) / period)
    counts = np.concatenate((count_first, count_second))
    if len(np.unique(counts)) != len(counts):
        raise ValueError("two crossings fall in one period, the tank is not running cleanly")
    late = np.concatenate((np.zeros(len(first)), np.ones(len(second))))
    design = np.column_stack((np.ones(len(counts)), counts, late))
    times = np.concatenate((first, second))
    (start, period, delay), *_ = np.linalg.lstsq(design, times, rcond=None)
    if not period > 0:
        raise ValueError("the fitted period is not positive")

    # a shift near half a period cannot be told from a miscounted cycle
    if abs(delay) > 0.25 * period:
        raise ValueError(f"the crossings moved {delay / period:.2f} of a period, too far for a linear response")
    phase = (1.5 * math.pi + 2 * math.pi * (instant - start) / period) % (2 * math.pi)
    return phase, -2 * math.pi * delay / period, period


def gamma(shifts, charge, qmax):
    # the ISF from phase shifts of one injected charge: Gamma = shift x qmax / q
    if not charge > 0 or not qmax > 0:
        raise ValueError(f"charge {charge:g} C and qmax {qmax:g} C must be positive")
    return np.asarray(shifts, dtype=float) * qmax / charge


def on_grid(phases, values, count=256):
    # periodic linear interpolation of ISF samples onto a uniform grid over one period
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) != len(values):
        raise ValueError(f"{len(phases)} phases and {len(values)} values")
    if len(phases) < 4:
        raise ValueError(f"{len(phases)} ISF samples, at least 4 are needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("an ISF sample is not finite")
    phases = phases % (2 * math.pi)
    order = np.argsort(phases)
    grid = np.arange(count) * 2 * math.pi / count
    return grid, np.interp(grid, phases[order], values[order], period=2 * math.pi)


def largest_gap(phases):
    # widest stretch of phase, in radians, that holds no sample
    phases = np.sort(np.asarray(phases, dtype=float) % (2 * math.pi))
    if len(phases) < 2:
        raise ValueError("at least 2 phases are needed")
    gaps = np.diff(np.concatenate((phases, [phases[0] + 2 * math.pi])))
    return float(gaps.max())


def rms_and_dc(phases, values, weight=None):
    # rms and mean over one period of the ISF, or of the ISF times a noise-modulating function
    grid, isf = on_grid(phases, values)
    if weight is not None:
        isf = isf * weight(grid)
    return float(np.sqrt(np.mean(isf ** 2))), float(np.mean(isf))


def peak(phases, values):
    # phase and value of the largest |Gamma|
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or len(values) != len(phases):
        raise ValueError("no ISF samples to pick from")
    index = int(np.argmax(np.abs(values)))
    return float(phases[index]), float(values[index])


def phase_noise_dbc(gamma_rms, density, qmax, offset):
    # white noise of one-sided density (A^2/Hz) into a node with charge swing qmax:
    # L = Gamma_rms^2 (i^2/df) / (2 qmax^2 dw^2)
    return 10 * math.log10(power_ratio(gamma_rms, density, qmax, offset))


def power_ratio(gamma_rms, density, qmax, offset):
    if not density >= 0 or not qmax > 0 or not offset > 0 or not math.isfinite(gamma_rms):
        raise ValueError(f"density {density:g}, qmax {qmax:g} and offset {offset:g} must be positive and finite")
    return gamma_rms ** 2 * density / (2 * qmax ** 2 * (2 * math.pi * offset) ** 2)


def fm_ratio(sensitivity, density, offset):
    # a current of density S (A^2/Hz) that moves the frequency by K Hz/A: L = K^2 S / (2 f^2)
    if not density >= 0 or not offset > 0 or not math.isfinite(sensitivity):
        raise ValueError(f"density {density:g} and offset {offset:g} must be positive, sensitivity {sensitivity:g} finite")
    return sensitivity ** 2 * density / (2 * offset ** 2)


def dbc(ratio):
    if not ratio > 0:
        raise ValueError(f"noise-to-carrier ratio {ratio:g} is not positive")
    return 10 * math.log10(ratio)
