"""open_loop bench: the filter with the DAC held at code 32, phases on, ten tones.

Reads open_loop.txt (time vout vthru vrfp vrfn vcm b13 b24 d0..d5) and open_loop.par
(f0, vdd, t_stop). Prints b_split_mv (the larger DC split of the two baseband pairs over
the window), offset_mhz, insertion_loss_db, atten_60mhz_db, code, rf_dc_mv. When the
circuit gives no peak (a latched loop), b_split_mv alone is printed and the run fails.
"""

import sys

from .power import window_mean
from .tones import TONE_WINDOW, filter_figures
from .wave import MeasError, need, read_par, read_table, run
from .whole import BITS, dac_code, rf_dc_mv

COLUMNS = ["time", "vout", "vthru", "vrfp", "vrfn", "vcm", "b13", "b24"]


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
    need(tab, COLUMNS + BITS, path)
    figures, failures = window_figures(tab, par["f0"], par["t_stop"], "open_loop")
    if not failures:
        figures.insert(4, ("code", dac_code(tab, par["vdd"])))
    return figures, failures


if __name__ == "__main__":
    sys.exit(run(measure))
