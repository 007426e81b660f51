"""reset_mid_cal case: a reset during the calibration restarts it.

Reads reset_mid_cal.txt (time done rst_n strobe sclk d0..d5) and reset_mid_cal.par (vdd,
t_rst, t_reset, t_again: first release, second assertion, second release). Prints
done_early (1 if done rose before the second assertion), code_in_reset (the code while
reset is held; 32 wanted), done_us (from the second release), decisions and done_edge
(strobe pulses and logic clock edges from the second release to done) and code.
"""

import sys

import numpy as np

from .timing import rising_crossing, rising_edges
from .wave import MeasError, need, read_par, read_table, run
from .whole import BITS


def code_at(t, tab, vdd, when):
    return sum(1 << k for k, b in enumerate(BITS) if np.interp(when, t, tab[b]) > vdd / 2)


def measure(d):
    path = d / "reset_mid_cal.txt"
    par = read_par(d / "reset_mid_cal.par", ["vdd", "t_rst", "t_reset", "t_again"])
    tab = read_table(path)
    need(tab, ["time", "done", "rst_n", "strobe", "sclk"] + BITS, path)
    t, vdd = tab["time"], par["vdd"]
    if not par["t_rst"] < par["t_reset"] < par["t_again"] < t[-1]:
        raise MeasError("reset_mid_cal: wants t_rst < t_reset < t_again < end of record")
    early = rising_crossing(t, tab["done"], vdd / 2, par["t_rst"])
    done_early = int(early is not None and early < par["t_reset"])
    t_done = rising_crossing(t, tab["done"], vdd / 2, par["t_again"])
    if t_done is None:
        raise MeasError("reset_mid_cal: done never rose after the second release", code=1)
    return [
        ("done_early", done_early),
        ("code_in_reset", code_at(t, tab, vdd, par["t_again"] - 1e-9)),
        ("done_us", (t_done - par["t_again"]) * 1e6),
        ("decisions", len(rising_edges(t, tab["strobe"], vdd / 2, par["t_again"], t_done))),
        ("done_edge", len(rising_edges(t, tab["sclk"], vdd / 2, par["t_again"], t_done))),
        ("code", code_at(t, tab, vdd, t[-1])),
    ], []


if __name__ == "__main__":
    sys.exit(run(measure))
