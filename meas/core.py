"""core bench: filter_core alone, phases from kit buffers, ten tones.

Reads core.txt (time vout vthru vrfp vrfn vcm b13 b24) and core.par (f0, vdd, t_stop).
Prints b_split_mv, offset_mhz, insertion_loss_db, atten_60mhz_db, rf_dc_mv as open_loop
does; with no peak among the tones, b_split_mv alone, and the run fails.
"""

import sys

from .open_loop import COLUMNS, window_figures
from .wave import need, read_par, read_table, run


def measure(d):
    path = d / "core.txt"
    par = read_par(d / "core.par", ["f0", "vdd", "t_stop"])
    tab = read_table(path)
    need(tab, COLUMNS, path)
    return window_figures(tab, par["f0"], par["t_stop"], "core")


if __name__ == "__main__":
    sys.exit(run(measure))
