"""whole bench: the filter from reset calibrates, settles, then filters its tones.

Reads whole.txt (time done vout vthru ivdd vrfp vrfn vcm d0..d5 sclk strobe
[i_<block> ...]) and whole.par (f0, vdd, t_rst, t_ck, t_stop). The filter runs from the
later of done and the clock's arrival (t_ck). Prints done_us, offset_mhz,
insertion_loss_db, atten_60mhz_db, power_mw, code, rf_dc_mv, decisions (strobe pulses
before done), done_edge (the logic clock's rising edge, counted from reset release, at
which done rises) and power_<block>_mw for each block current.
"""

import sys

from .power import power_mw, window_mean
from .timing import rising_crossing, rising_edges
from .tones import TONE_WINDOW, filter_figures
from .wave import MeasError, need, read_par, read_table, run

BITS = [f"d{k}" for k in range(6)]
SETTLE_BEFORE_TONES = 60e-9    # s: the window starts at least this long after the phases do


def dac_code(tab, vdd):
    """DAC code at the end of the record; bit = voltage > vdd/2, d0 the LSB."""
    return sum(1 << k for k, b in enumerate(BITS) if tab[b][-1] > vdd / 2)


def rf_dc_mv(t, tab, t0, t1):
    """Worst |mean V(rfp or rfn) - mean vcm| over the window, mV."""
    vcm = window_mean(t, tab["vcm"], t0, t1, "vcm")
    return max(1000 * abs(window_mean(t, tab[n], t0, t1, n) - vcm) for n in ("vrfp", "vrfn"))


def measure(d):
    path = d / "whole.txt"
    par = read_par(d / "whole.par", ["f0", "vdd", "t_rst", "t_ck", "t_stop"])
    tab = read_table(path)
    need(tab, ["time", "done", "vout", "vthru", "ivdd", "vrfp", "vrfn", "vcm", "sclk",
               "strobe"] + BITS, path)
    t, vdd, t_stop = tab["time"], par["vdd"], par["t_stop"]
    t0 = t_stop - TONE_WINDOW

    t_done = rising_crossing(t, tab["done"], vdd / 2, par["t_rst"])
    if t_done is None:
        raise MeasError("transient never reached done", code=1)
    t_run = max(t_done, par["t_ck"])
    if t0 - t_run < SETTLE_BEFORE_TONES - 1e-12:
        raise MeasError(f"the filter started too late: done at {t_done * 1e6:.4g} us, clk2x "
                        f"from {par['t_ck'] * 1e6:.4g} us, tone window from {t0 * 1e6:.4g} us "
                        f"(needs {SETTLE_BEFORE_TONES * 1e9:.0f} ns between)", code=1)
    # the logic clock's edges from reset release; done rises just after its edge
    edges = rising_edges(t, tab["sclk"], vdd / 2, par["t_rst"], t_done)
    strobes = rising_edges(t, tab["strobe"], vdd / 2, par["t_rst"], t_done)

    fig = filter_figures(t, tab["vout"], tab["vthru"], par["f0"], t_stop, "whole")
    mv = rf_dc_mv(t, tab, t0, t_stop)
    figures = [
        ("done_us", (t_done - par["t_rst"]) * 1e6),
        ("offset_mhz", fig["offset_mhz"]),
        ("insertion_loss_db", fig["insertion_loss_db"]),
        ("atten_60mhz_db", fig["atten_60mhz_db"]),
        ("power_mw", power_mw(t, tab["ivdd"], vdd, t0, t_stop, "ivdd")),
        ("code", dac_code(tab, vdd)),
        ("rf_dc_mv", mv),
        ("decisions", len(strobes)),
        ("done_edge", len(edges)),
    ]
    for n in tab:
        if n.startswith("i_") and len(n) > 2:
            figures.append((f"power_{n[2:]}_mw", power_mw(t, tab[n], vdd, t0, t_stop, n)))
    return figures, []


if __name__ == "__main__":
    sys.exit(run(measure))
