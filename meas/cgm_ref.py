"""Constant-G_m reference figures."""

import sys

import numpy as np

from .timing import final_value
from .wave import MeasError, need, read_par, read_table, run

BAND = 0.01      # settling band, fraction of the displacement
# hi and lo start dv above and below the point, off at 0 V; settle_ns and overshoot_pct are
# the worse of hi and lo, start_ns the off copy's settling
RETURN = 0.1     # largest return error, fraction of dv
START = 0.2      # the start must lie within this fraction of the displacement of its level


def release(t, x, t0, v_op, d):
    """(overshoot %, settle s, final) of x released at t0 from about v_op + d."""
    i0 = np.searchsorted(t, t0)
    tw, xw = t[i0:], x[i0:]
    if abs(xw[0] - (v_op + d)) > START * abs(d):
        raise MeasError(f"starts at {xw[0]:.4g} V, not near {v_op + d:.4g} V")
    final = final_value(t, x)
    past = -(xw - final) * np.sign(d)
    over = 100.0 * max(0.0, float(np.max(past))) / abs(d)
    tol = BAND * abs(d)
    out = np.nonzero(np.abs(xw - final) > tol)[0]
    if out.size == 0:
        return over, 0.0, final
    i = out[-1]
    if i == len(tw) - 1:
        return over, float(tw[-1] - t0), final
    edge = final + np.sign(xw[i] - final) * tol
    tc = tw[i] + (edge - xw[i]) / (xw[i + 1] - xw[i]) * (tw[i + 1] - tw[i])
    return over, float(tc - t0), final


def measure(d):
    par = read_par(d / "cgm_ref.par", ["vbn_op", "dv", "t_release"])
    if not par["dv"] > 0:
        raise MeasError(f"dv = {par['dv']:.4g}: wants a positive displacement")
    tab = read_table(d / "cgm_ref.txt")
    need(tab, ["time", "vbn_hi", "vbn_lo", "vbn_off"], d / "cgm_ref.txt")
    t = tab["time"]
    if not t[0] <= par["t_release"] < t[-1]:
        raise MeasError("t_release lies outside the record")
    v_op, dv = par["vbn_op"], par["dv"]
    figures, failures, res = [], [], {}
    for case, d in (("hi", dv), ("lo", -dv), ("off", -v_op)):
        try:
            over, ts, final = release(t, tab[f"vbn_{case}"], par["t_release"], v_op, d)
        except MeasError as e:
            raise MeasError(f"vbn_{case}: {e}") from None
        ret = 1e3 * (final - v_op)
        res[case] = (over, ts * 1e9, ret)
        figures += [(f"overshoot_{case}_pct", over), (f"settle_{case}_ns", ts * 1e9),
                    (f"return_{case}_mv", ret)]
        if abs(ret) > 1e3 * RETURN * dv:
            failures.append(f"vbn_{case} ends {ret:.3g} mV from the operating point")
    head = [("overshoot_pct", max(res["hi"][0], res["lo"][0])),
            ("settle_ns", max(res["hi"][1], res["lo"][1])),
            ("start_ns", res["off"][1]),
            ("return_mv", max((r[2] for r in res.values()), key=abs))]
    return head + figures, failures


if __name__ == "__main__":
    sys.exit(run(measure))
