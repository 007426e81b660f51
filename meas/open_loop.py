"""open_loop bench: the filter with the DAC held at code 32, phases on, ten tones.

Reads open_loop.txt (time vout vthru vrfp vrfn vcm b13 b24 cm13 cm24 d0..d5) and
open_loop.par (f0, vdd, t_stop). Prints b_split_mv (the larger DC split of the two baseband
pairs over the window), offset_mhz, insertion_loss_db, atten_60mhz_db, code, rf_dc_mv and
b_cm_step_mv (the larger step of a pair's common mode at its phases' ends). When the
circuit gives no peak (a latched loop), b_split_mv alone is printed and the run fails.
"""

import sys

import numpy as np

from .power import window_mean
from .tones import TONE_WINDOW, filter_figures
from .wave import MeasError, clip, need, read_par, read_table, run
from .whole import BITS, dac_code, rf_dc_mv

COLUMNS = ["time", "vout", "vthru", "vrfp", "vrfn", "vcm", "b13", "b24"]
BINS = 64    # points of the folded half period


def cm_step_mv(t, cm, f0, t0, t1):
    """Peak-to-peak of a pair's common mode folded over half the f0 period, mV.

    A pair (b1, b3) is on the lines during p1 and p3, so its common mode repeats every
    half period: it follows the lines while on and holds the switches' overlap charge
    while off. The fold averages whole half periods of the window, which cancels the
    differential tones and anything else not locked to 2 f0.
    """
    half = 0.5 / f0
    n = int((t1 - t0) / half)
    if n < 4:
        raise MeasError(f"cm step: the window holds {n} half periods, want at least 4")
    grid = t0 + (np.arange(n * BINS) + 0.5) * half / BINS
    tw, xw = clip(t, cm, t0, t0 + n * half, "pair common mode")
    profile = np.interp(grid, tw, xw).reshape(n, BINS).mean(axis=0)
    return 1e3 * float(profile.max() - profile.min())


def window_figures(tab, f0, t_stop, what):
    """b_split_mv, offset_mhz, insertion_loss_db, atten_60mhz_db, rf_dc_mv over the tone
    window; with no peak among the tones, b_split_mv alone and the fit's message."""
    t = tab["time"]
    t0 = t_stop - TONE_WINDOW
    split = 1e3 * max(abs(window_mean(t, tab[n], t0, t_stop, n)) for n in ("b13", "b24"))
    try:
        fig = filter_figures(t, tab["vout"], tab["vthru"], f0, t_stop, what)
    except MeasError as e:
        if e.code != 1:
            raise
        return [("b_split_mv", split)], [str(e)]
    return [
        ("b_split_mv", split),
        ("offset_mhz", fig["offset_mhz"]),
        ("insertion_loss_db", fig["insertion_loss_db"]),
        ("atten_60mhz_db", fig["atten_60mhz_db"]),
        ("rf_dc_mv", rf_dc_mv(t, tab, t0, t_stop)),
    ], []


def measure(d):
    path = d / "open_loop.txt"
    par = read_par(d / "open_loop.par", ["f0", "vdd", "t_stop"])
    tab = read_table(path)
    need(tab, COLUMNS + ["cm13", "cm24"] + BITS, path)
    f0, t_stop = par["f0"], par["t_stop"]
    figures, failures = window_figures(tab, f0, t_stop, "open_loop")
    if not failures:
        figures.insert(4, ("code", dac_code(tab, par["vdd"])))
    step = max(cm_step_mv(tab["time"], tab[n], f0, t_stop - TONE_WINDOW, t_stop)
               for n in ("cm13", "cm24"))
    return figures + [("b_cm_step_mv", step)], failures


if __name__ == "__main__":
    sys.exit(run(measure))
