"""blocker bench: the tone at f_sig before and after the blocker starts at t_b.

Reads blocker.txt (time vout) and blocker.par (f0, vdd, f_sig, t_b, t_stop, window).
compression_db = 20 log10(A_before / A_after): A_before over [t_b - window, t_b],
A_after over [t_stop - window, t_stop]; the deck makes `window` a whole number of
periods of f_sig and of the blocker.
"""

import math
import sys

from .tones import check_whole_periods, phasor
from .wave import MeasError, need, read_par, read_table, run


def measure(d):
    path = d / "blocker.txt"
    par = read_par(d / "blocker.par", ["f0", "vdd", "f_sig", "t_b", "t_stop", "window"])
    tab = read_table(path)
    need(tab, ["time", "vout"], path)
    t, v, f, w = tab["time"], tab["vout"], par["f_sig"], par["window"]
    check_whole_periods([f], w, "blocker")
    if par["t_b"] > par["t_stop"] - w:
        raise MeasError("blocker: the two windows overlap (t_b > t_stop - window)")
    before = abs(phasor(t, v, f, par["t_b"] - w, par["t_b"], "blocker before"))
    after = abs(phasor(t, v, f, par["t_stop"] - w, par["t_stop"], "blocker after"))
    if not (before > 0 and after > 0):
        raise MeasError("blocker: no tone at f_sig at the output")
    return [("compression_db", 20 * math.log10(before / after))], []


if __name__ == "__main__":
    sys.exit(run(measure))
