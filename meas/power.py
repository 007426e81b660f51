"""Time-weighted means over a window (supply power, DC levels) on uneven time points."""

import numpy as np

from .wave import clip


def window_mean(t, x, t0, t1, what="signal"):
    """Mean of the piecewise-linear signal over [t0, t1]: trapezoid integral / (t1 - t0)."""
    tw, xw = clip(t, x, t0, t1, what)
    return float(np.sum(np.diff(tw) * (xw[1:] + xw[:-1])) / 2 / (tw[-1] - tw[0]))


def power_mw(t, i, vdd, t0, t1, what="supply current"):
    """1000 * vdd * mean(i) in mW; i in A, positive when drawn from vdd."""
    return 1000.0 * vdd * window_mean(t, i, t0, t1, what)
