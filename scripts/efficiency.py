import numpy as np


def dc_power(t, v_supply, i_supply, start, stop):
    # Pass -i(vdd), because ngspice gives the current of a supply source as negative.
    t = np.asarray(t, dtype=float)
    power = np.asarray(v_supply, dtype=float) * np.asarray(i_supply, dtype=float)
    power = np.broadcast_to(power, t.shape)
    if not start < stop:
        raise ValueError(f"empty window {start:g} to {stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise ValueError(
            f"window {start:g} to {stop:g} s runs past the data ({t[0]:g} to {t[-1]:g} s)"
        )

    # window edges interpolated
    inside = (t > start) & (t < stop)
    t_window = np.concatenate(([start], t[inside], [stop]))
    edges = np.interp([start, stop], t, power)
    p_window = np.concatenate(([edges[0]], power[inside], [edges[1]]))

    # trapezoidal average
    energy = np.sum((p_window[1:] + p_window[:-1]) * np.diff(t_window)) / 2
    return energy / (stop - start)


def efficiency_pct(p_out, p_dc):
    if p_dc <= 0:
        raise ValueError(f"dc power {p_dc:g} W is not positive (check the sign of the supply current)")
    if p_out < 0:
        raise ValueError(f"output power {p_out:g} W is negative")
    if p_out > p_dc:
        raise ValueError(f"output power {p_out:g} W exceeds the dc power {p_dc:g} W, so one of them is wrong")
    return 100 * p_out / p_dc


def settling_error_pct(a_early, a_final):
    if a_final <= 0:
        raise ValueError(f"final amplitude {a_final:g} is not positive")
    return 100 * abs(a_early - a_final) / a_final
