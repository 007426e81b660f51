"""cm_step case: the lines' common mode after a common-mode step on the source.

Reads cm_step.txt (time vcml vcm) and cm_step.par (t_step). The error is vcml - vcm,
averaged over each f0-free 10 ns slice. Prints cm_before_mv (the error just before the
step), cm_peak_mv (the largest |error| after it), cm_settle_us (from the step to the
last time the error lies more than 1 mV from its value before the step) and
cm_final_mv (the error over the last 20 ns).
"""

import sys

import numpy as np

from .power import window_mean
from .wave import MeasError, need, read_par, read_table, run

SLICE = 10e-9
BAND = 1e-3


def measure(d):
    path = d / "cm_step.txt"
    par = read_par(d / "cm_step.par", ["t_step"])
    tab = read_table(path)
    need(tab, ["time", "vcml", "vcm"], path)
    t, ts = tab["time"], par["t_step"]
    if not t[0] + 3 * SLICE <= ts <= t[-1] - 5 * SLICE:
        raise MeasError("cm_step: the record must hold 30 ns before the step and 50 ns after it")
    err = tab["vcml"] - tab["vcm"]
    before = window_mean(t, err, ts - 2 * SLICE, ts, "cm error")
    edges = np.arange(ts, t[-1] - SLICE + 1e-15, SLICE)
    means = np.array([window_mean(t, err, a, a + SLICE, "cm error") for a in edges])
    out = np.nonzero(np.abs(means - before) > BAND)[0]
    settle = 0.0 if out.size == 0 else edges[out[-1]] + SLICE - ts
    if out.size and out[-1] == len(edges) - 1:
        raise MeasError("cm_step: the common mode has not come back by the end of the record",
                        code=1)
    return [
        ("cm_before_mv", 1e3 * before),
        ("cm_peak_mv", 1e3 * float(np.max(np.abs(means)))),
        ("cm_settle_us", settle * 1e6),
        ("cm_final_mv", 1e3 * window_mean(t, err, t[-1] - 2 * SLICE, t[-1], "cm error")),
    ], []


if __name__ == "__main__":
    sys.exit(run(measure))
