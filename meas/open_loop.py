"""open_loop bench: the filter with the DAC held at code 32, phases on, ten tones.

Reads open_loop.txt (time vout vthru vrfp vrfn vcm d0..d5) and open_loop.par (f0, vdd,
t_stop). Prints offset_mhz, insertion_loss_db, atten_60mhz_db, code, rf_dc_mv.
"""

import sys

from .tones import TONE_WINDOW, filter_figures
from .wave import need, read_par, read_table, run
from .whole import BITS, dac_code, rf_dc_failures, rf_dc_mv


def measure(d):
    path = d / "open_loop.txt"
    par = read_par(d / "open_loop.par", ["f0", "vdd", "t_stop"])
    tab = read_table(path)
    need(tab, ["time", "vout", "vthru", "vrfp", "vrfn", "vcm"] + BITS, path)
    t, t_stop = tab["time"], par["t_stop"]
    fig = filter_figures(t, tab["vout"], tab["vthru"], par["f0"], t_stop, "open_loop")
    mv = rf_dc_mv(t, tab, t_stop - TONE_WINDOW, t_stop)
    figures = [
        ("offset_mhz", fig["offset_mhz"]),
        ("insertion_loss_db", fig["insertion_loss_db"]),
        ("atten_60mhz_db", fig["atten_60mhz_db"]),
        ("code", dac_code(tab, par["vdd"])),
        ("rf_dc_mv", mv),
    ]
    return figures, rf_dc_failures(mv)


if __name__ == "__main__":
    sys.exit(run(measure))
