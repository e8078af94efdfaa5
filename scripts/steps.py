import numpy as np

from spectrum import amplitude_at


def window_means(t, v, width, centers):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    centers = np.asarray(centers, dtype=float)
    if width <= 0:
        raise ValueError(f"window width {width:g} s is not positive")
    if len(t) < 2 or len(v) != len(t):
        raise ValueError(f"{len(t)} time points and {len(v)} values, at least 2 of each and equal counts are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds a value that is not finite")
    low = centers - width / 2
    high = centers + width / 2

    # a window that ends on the record's last point may overrun it by a rounding step
    slack = 1e-9 * width
    if low.min() < t[0] - slack or high.max() > t[-1] + slack:
        raise ValueError(
            f"windows {low.min():g} to {high.max():g} s run past the data ({t[0]:g} to {t[-1]:g} s)"
        )

    low = np.clip(low, t[0], t[-1])
    high = np.clip(high, t[0], t[-1])

    # exact boxcar on the piecewise-linear signal
    area = np.concatenate(([0.0], np.cumsum((v[1:] + v[:-1]) * np.diff(t) / 2)))
    return (np.interp(high, t, area) - np.interp(low, t, area)) / width


def step_response(t, v, step_time, stop, width, before=100e-9):
    # The sensed node of a loop carries carrier ripple, so it is smoothed over width first,
    # which should hold a whole number of tank periods.
    if not step_time - before >= t[0] or not stop > step_time + 4 * width:
        raise ValueError(f"step at {step_time:g} s leaves no room for the windows before {stop:g} s")

    # initial and final levels over whole smoothing windows, so that no ripple leaks in
    before = max(1, int(before / width)) * width
    settled = max(1, int((stop - step_time) / 4 / width)) * width
    initial = window_means(t, v, before, [step_time - before / 2])[0]
    final = window_means(t, v, settled, [stop - settled / 2])[0]
    shift = final - initial

    # the shift must stand well clear of what the node wanders before the step
    quiet = np.arange(step_time - before + width / 2, step_time - width / 2, width / 4)
    wander = np.ptp(window_means(t, v, width, quiet))
    if not abs(shift) > 10 * wander:
        raise ValueError(f"the step does not move the node ({shift:g} against {wander:g} of wander before it)")

    # deviation from the final value, in parts of the shift
    centers = np.arange(step_time + width / 2, stop - width / 2, width / 4)
    error = (window_means(t, v, width, centers) - final) / shift
    if error[0] >= 0:
        raise ValueError(f"the node starts {100 * error[0]:.1f} % past its final value")
    return shift, centers, error


def step_figures(t, v, step_time, stop, width, before=100e-9):
    shift, centers, error = step_response(t, v, step_time, stop, width, before)

    # The smoothing window is set by the carrier before the step, so an overdamped node can stay
    # a few microvolts short of the final mean; within 1 % of the shift counts as reached.
    reached = np.nonzero(error >= 0)[0]
    if len(reached) == 0:
        if error.max() < -0.01:
            raise ValueError(f"the node stops {-100 * error.max():.1f} % short of its final value")
        return shift, 0.0, 0.0

    # first lobe past the final value, then everything after it
    first = reached[0]
    back = np.nonzero(error[first:] < 0)[0]
    if len(back) == 0:
        return shift, 100 * error[first:].max(), 0.0
    second = first + back[0]
    return shift, 100 * error[first:second].max(), 100 * np.abs(error[second:]).max()


def unity_gain_hz(t, v, step_time, stop, width, before=100e-9):
    # Loop gain crossover implied by the closed-loop step. With overshoot the loop is taken as
    # two poles, wn^2 / (s (s + 2 zeta wn)), from the first peak; without, as one pole from the
    # slope of the log error between 90 % and 5 % left, which the smoothing leaves unchanged.
    shift, centers, error = step_response(t, v, step_time, stop, width, before)
    reached = np.nonzero(error >= 0)[0]
    lobe = None
    if len(reached):
        back = np.nonzero(error[reached[0]:] < 0)[0]
        end = reached[0] + back[0] if len(back) else len(error)
        lobe = reached[0] + int(np.argmax(error[reached[0]:end]))
    if lobe is None or error[lobe] < 0.01:
        decay = (error > -0.9) & (error < -0.05)
        if decay.sum() < 3:
            raise ValueError(f"{decay.sum()} smoothed points on the decay, at least 3 are needed")
        slope = np.polyfit(centers[decay], np.log(-error[decay]), 1)[0]
        if not slope < 0:
            raise ValueError("the response does not decay toward its final value")
        return -slope / (2 * np.pi)

    overshoot = np.log(error[lobe])
    zeta = -overshoot / np.sqrt(np.pi**2 + overshoot**2)
    omega_n = np.pi / ((centers[lobe] - step_time) * np.sqrt(1 - zeta**2))
    return omega_n * np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2) / (2 * np.pi)


def bandwidth_ratio(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) < 2 or not np.all(np.isfinite(frequencies)) or frequencies.min() <= 0:
        raise ValueError(f"{list(frequencies)} are not two or more positive frequencies")
    return frequencies.max() / frequencies.min()


def envelope_ripple_pct(t, v, f, start, stop, periods=24, floor=1e-3):
    # envelope from a sliding single-bin dft, one window every half window
    span = periods / f
    if not np.all(np.isfinite(np.asarray(v, dtype=float))):
        raise ValueError("the waveform holds a value that is not finite")
    if stop - start < 2 * span:
        raise ValueError(f"window {start:g} to {stop:g} s holds fewer than two envelope windows")
    centers = np.arange(start + span / 2, stop - span / 2 + 1e-15, span / 2)
    envelope = np.array([amplitude_at(t, v, f, center, periods) for center in centers])
    mean = envelope.mean()
    if mean < floor:
        raise ValueError(f"no carrier at {f:g} Hz between {start:g} and {stop:g} s ({mean:g} V, under {floor:g} V)")
    return 100 * (envelope.max() - envelope.min()) / mean


def worst_ripple_pct(t, v, f, windows, periods=24, floor=1e-3):
    if not windows:
        raise ValueError("no ripple windows")
    return max(envelope_ripple_pct(t, v, f, start, stop, periods, floor) for start, stop in windows)
