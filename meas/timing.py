"""Edge and settling times on ngspice's uneven time points (linear between points)."""

import numpy as np

from .power import window_mean


def rising_crossing(t, x, level, after):
    """First time after `after` that x rises through `level`; None if it never does."""
    up = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0]
    for i in up:
        tc = t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])
        if tc > after:
            return float(tc)
    return None


def rising_edges(t, x, level, t0, t1):
    """Times in (t0, t1] at which x rises through `level`."""
    up = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0]
    tc = t[up] + (level - x[up]) / (x[up + 1] - x[up]) * (t[up + 1] - t[up])
    return tc[(tc > t0) & (tc <= t1)]


def final_value(t, x, tail=0.05):
    """Mean over the last `tail` of the record's time span."""
    return window_mean(t, x, t[-1] - tail * (t[-1] - t[0]), t[-1])


def settle_time(t, x, t_from, band=0.01):
    """Time from t_from to the last moment x lies outside band * |final| of its final value.

    Returns (settle time in s, final value). Zero if x stays inside from t_from on."""
    final = final_value(t, x)
    tol = band * abs(final)
    out = np.nonzero((t >= t_from) & (np.abs(x - final) > tol))[0]
    if out.size == 0:
        return 0.0, final
    i = out[-1]
    if i == len(t) - 1:
        return float(t[-1] - t_from), final
    edge = final + np.sign(x[i] - final) * tol
    tc = t[i] + (edge - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])
    return float(max(tc - t_from, 0.0)), final
