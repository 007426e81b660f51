"""blocker bench: the calibrated filter's tone before and after the blocker starts.

Reads blocker.txt (time done vout vrfp vrfn vcm d0..d5) and blocker.par (f0, vdd, f_sig,
t_rst, t_ck, t_b, t_stop, window). compression_db = 20 log10(A_before / A_after):
A_before over [t_b - window, t_b], A_after over [t_stop - window, t_stop]; the deck
makes `window` a whole number of periods of f_sig and of the blocker. Prints
compression_db, code (the code the filter ran at), done_us and rf_dc_mv.
"""

import math
import sys

from .timing import rising_crossing
from .tones import check_whole_periods, phasor
from .wave import MeasError, need, read_par, read_table, run
from .whole import BITS, SETTLE_BEFORE_TONES, dac_code, rf_dc_mv


def measure(d):
    path = d / "blocker.txt"
    par = read_par(d / "blocker.par", ["f0", "vdd", "f_sig", "t_rst", "t_ck", "t_b",
                                       "t_stop", "window"])
    tab = read_table(path)
    need(tab, ["time", "done", "vout", "vrfp", "vrfn", "vcm"] + BITS, path)
    t, v, f, w = tab["time"], tab["vout"], par["f_sig"], par["window"]
    check_whole_periods([f, par["f0"] + 80e6], w, "blocker")
    if par["t_b"] > par["t_stop"] - w:
        raise MeasError("blocker: the two windows overlap (t_b > t_stop - window)")
    t_done = rising_crossing(t, tab["done"], par["vdd"] / 2, par["t_rst"])
    if t_done is None:
        raise MeasError("blocker: transient never reached done", code=1)
    t_run = max(t_done, par["t_ck"])
    if par["t_b"] - w - t_run < SETTLE_BEFORE_TONES - 1e-12:
        raise MeasError(f"blocker: the filter started too late: done at {t_done * 1e6:.4g} us, "
                        f"first window from {(par['t_b'] - w) * 1e6:.4g} us", code=1)
    before = abs(phasor(t, v, f, par["t_b"] - w, par["t_b"], "blocker before"))
    after = abs(phasor(t, v, f, par["t_stop"] - w, par["t_stop"], "blocker after"))
    if not (before > 0 and after > 0):
        raise MeasError("blocker: no tone at f_sig at the output")
    mv = max(rf_dc_mv(t, tab, par["t_b"] - w, par["t_b"]),
             rf_dc_mv(t, tab, par["t_stop"] - w, par["t_stop"]))
    figures = [
        ("compression_db", 20 * math.log10(before / after)),
        ("code", dac_code(tab, par["vdd"])),
        ("done_us", (t_done - par["t_rst"]) * 1e6),
        ("rf_dc_mv", mv),
    ]
    return figures, []


if __name__ == "__main__":
    sys.exit(run(measure))
