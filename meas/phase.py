"""Phase path figures."""

import sys

import numpy as np

from .power import window_mean
from .wave import MeasError, clip, crossings, need, read_par, read_table, run

GATES = ("g1", "g2", "g3", "g4")
PAR = ("f0", "vdd", "von", "vcm", "t_en", "t_w0", "nper", "dvr", "dvl",
       "ron_a0", "ron_a1", "ron_b0", "ron_b1", "q_up0", "q_up1", "q_dn1")
EN_LOW_MAX = 0.1     # of vdd: every gate below this while en is low
SETTLED = 0.01       # a charge step has settled when |i| at its end is below 1 % of its peak


def time_above(t, x, level, t0, t1, what="signal"):
    """Time that the piecewise-linear x spends above level within [t0, t1]."""
    tw, xw = clip(t, x, t0, t1, what)
    a, b = xw[:-1] - level, xw[1:] - level
    dt = np.diff(tw)
    both = (a > 0) & (b > 0)
    total = np.sum(dt[both])
    cross = (a > 0) != (b > 0)
    span = np.abs(a[cross]) + np.abs(b[cross])
    part = np.where(a[cross] > 0, a[cross], b[cross]) / np.where(span > 0, span, 1.0)
    return float(total + np.sum(dt[cross] * part))


def edge_times(t, x, lo, hi, t0, t1, name):
    """10-90 % times of every rising and falling edge that starts inside [t0, t1]."""
    out = []
    for rising in (True, False):
        start = crossings(t, x, lo if rising else hi, rising)
        stop = crossings(t, x, hi if rising else lo, rising)
        back = crossings(t, x, lo if rising else hi, not rising)
        for ts in start[(start >= t0) & (start <= t1)]:
            nxt = stop[stop > ts]
            ret = back[back > ts]
            if nxt.size == 0 or (ret.size and ret[0] < nxt[0]):
                kind = "rising" if rising else "falling"
                raise MeasError(f"{name}: a {kind} edge at {ts * 1e9:.4f} ns does not reach "
                                f"{'90' if rising else '10'} % of vdd", code=1)
            out.append(float(nxt[0] - ts))
    if not out:
        raise MeasError(f"{name}: no edge in the window", code=1)
    return out


def handovers(fall, rise, T, name):
    """d = t_rise - t_fall for each falling crossing of g_k and the rise of g_k+1 nearest it.

    Both at V_on: d > 0 is a gap (no switch on), d < 0 an overlap (two on).
    """
    if rise.size == 0:
        raise MeasError(f"{name}: the next gate never rises through V_on", code=1)
    d = []
    for tf in fall:
        tr = rise[np.argmin(np.abs(rise - tf))]
        if abs(tr - tf) > T / 8:
            raise MeasError(f"{name}: no rise of the next gate within T/8 of the fall at "
                            f"{tf * 1e9:.4f} ns (phases out of order or missing)", code=1)
        d.append(float(tr - tf))
    return np.array(d)


def cross_level(t, xf, xr, tf, tr):
    """Voltage at which the falling xf and the rising xr meet near a hand-over."""
    lo, hi = min(tf, tr) - 100e-12, max(tf, tr) + 100e-12
    sel = (t >= lo) & (t <= hi)
    tt = t[sel]
    if tt.size < 3:
        raise MeasError("hand-over: fewer than three time points about the crossing")
    diff = xf[sel] - xr[sel]
    idx = np.nonzero((diff[:-1] > 0) & (diff[1:] <= 0))[0]
    if idx.size == 0:
        raise MeasError("hand-over: the gates do not cross about V_on", code=1)
    i = idx[0]
    w = diff[i] / (diff[i] - diff[i + 1])
    return float(xf[sel][i] + w * (xf[sel][i + 1] - xf[sel][i]))


def timing(t, g, vdd, von, t0, nper, T):
    """Duty, edges and hand-overs of gates g[0..3] over nper periods from t0."""
    t1 = t0 + nper * T
    figs = {}
    duty = []
    for k, x in enumerate(g):
        name = GATES[k]
        up = crossings(t, x, von, True)
        dn = crossings(t, x, von, False)
        nu = np.sum((up >= t0) & (up < t1))
        nd = np.sum((dn >= t0) & (dn < t1))
        if nu != nper or nd != nper:
            raise MeasError(f"{name}: {nu} rises and {nd} falls through V_on in {nper} periods "
                            f"(one each a period wanted)", code=1)
        duty.append(100.0 * time_above(t, x, von, t0, t1, name) / (t1 - t0))
    edges = []
    for k, x in enumerate(g):
        edges += edge_times(t, x, 0.1 * vdd, 0.9 * vdd, t0, t1, GATES[k])
    gaps, crossv = [], []
    for k in range(4):
        xf, xr = g[k], g[(k + 1) % 4]
        name = f"{GATES[k]} -> {GATES[(k + 1) % 4]}"
        fall = crossings(t, xf, von, False)
        fall = fall[(fall >= t0) & (fall < t1)]
        rise = crossings(t, xr, von, True)
        d = handovers(fall, rise, T, name)
        gaps.append(d)
        for tf, dd in zip(fall, d):
            crossv.append(cross_level(t, xf, xr, tf, tf + dd))
    d = np.concatenate(gaps)
    for k in range(4):
        figs[f"duty_g{k + 1}_pct"] = duty[k]
    figs["duty_err_pct"] = max(abs(x - 25.0) for x in duty)
    figs["duty_iq_pct"] = abs((duty[0] + duty[2]) - (duty[1] + duty[3])) / 2
    figs["gap_ps"] = max(0.0, float(d.max())) * 1e12
    figs["overlap_ps"] = max(0.0, float(-d.min())) * 1e12
    figs["gap_pct"] = figs["gap_ps"] * 1e-12 / T * 100
    figs["overlap_pct"] = figs["overlap_ps"] * 1e-12 / T * 100
    figs["cross_min_v"] = min(crossv)
    figs["cross_max_v"] = max(crossv)
    figs["edge_ps"] = max(edges) * 1e12
    return figs


def charge(t, i, a, b, what):
    """Charge delivered over [a, b]; the current must have settled by b."""
    tw, iw = clip(t, i, a, b, what)
    peak = np.max(np.abs(iw))
    if peak <= 0:
        raise MeasError(f"{what}: no current in [{a:.4g}, {b:.4g}] s", code=1)
    if abs(iw[-1]) > SETTLED * peak:
        raise MeasError(f"{what}: current not settled at {b:.4g} s "
                        f"({abs(iw[-1]):.3g} A of a {peak:.3g} A peak)", code=1)
    return float(np.sum(np.diff(tw) * (iw[1:] + iw[:-1])) / 2)


def threshold(vg, i, dv):
    """Extrapolated threshold: the tangent of G(V_g) at its steepest point meets G = 0.

    vg: the gate ramp; i: channel current at drain-source voltage 2 dv."""
    sel = (vg > vg.min()) & (vg < vg.max())
    vg, g = vg[sel], i[sel] / (2 * dv)
    if vg.size < 50 or np.any(np.diff(vg) <= 0):
        raise MeasError("threshold: the gate ramp is not a rising ramp of 50 points or more")
    grid = np.linspace(vg[0], vg[-1], 401)
    gg = np.interp(grid, vg, g)
    slope = np.gradient(gg, grid)
    j = int(np.argmax(slope))
    if slope[j] <= 0 or j in (0, len(grid) - 1):
        raise MeasError("threshold: the switch's conductance has no steepest point inside the ramp",
                        code=1)
    return float(grid[j] - gg[j] / slope[j])


def measure(d):
    par = read_par(d / "phase.par", PAR)
    tab = read_table(d / "phase.txt")
    cols = list(GATES) + ["en", "i_gen", "i_drv", "i_ron", "i_gate", "i_line", "i_th", "vg_t"]
    need(tab, ["time"] + cols, d / "phase.txt")
    t = tab["time"]
    vdd, von, f0 = par["vdd"], par["von"], par["f0"]
    if not 0 < von < vdd:
        raise MeasError(f"V_on {von} V is not inside the swing 0..{vdd} V")
    if f0 <= 0 or par["nper"] < 1 or par["nper"] != int(par["nper"]):
        raise MeasError("f0 must be positive and nper a whole number of periods")
    T, nper, t0 = 1.0 / f0, int(par["nper"]), par["t_w0"]
    g = [tab[n] for n in GATES]
    failures = []

    figs = timing(t, g, vdd, von, t0, nper, T)

    # every gate low while en is low
    pre = t < par["t_en"]
    if not np.any(pre):
        raise MeasError("no time point before t_en")
    en_low = max(float(np.max(x[pre])) for x in g)
    figs["en_low_max_v"] = en_low
    if en_low > EN_LOW_MAX * vdd:
        failures.append(f"a gate reached {en_low:.3g} V while en was low")

    # supply power over the window
    t1 = t0 + nper * T
    pg = 1000 * vdd * window_mean(t, tab["i_gen"], t0, t1, "phase_gen supply")
    pd = 1000 * vdd * window_mean(t, tab["i_drv"], t0, t1, "driver supply")
    figs["power_gen_mw"], figs["power_drv_mw"], figs["power_mw"] = pg, pd, pg + pd

    # R_on: rfp at vcm + dvr over [ron_a0, ron_a1], vcm - dvr over [ron_b0, ron_b1]
    ia = window_mean(t, tab["i_ron"], par["ron_a0"], par["ron_a1"], "R_on, upper step")
    ib = window_mean(t, tab["i_ron"], par["ron_b0"], par["ron_b1"], "R_on, lower step")
    if not ia > ib:
        raise MeasError(f"R_on: current {ia:.3g} A at the upper step is not above {ib:.3g} A", code=1)
    figs["r_on_ohm"] = 2 * par["dvr"] / (ia - ib)

    # gate and line: charge over the up step minus the down step, over twice the swing
    for key, col, swing in (("c_gate_pf", "i_gate", vdd), ("c_line_pf", "i_line", 2 * par["dvl"])):
        qu = charge(t, tab[col], par["q_up0"], par["q_up1"], f"{col}, up step")
        qd = charge(t, tab[col], par["q_up1"], par["q_dn1"], f"{col}, down step")
        if not qu > 0 > qd:
            raise MeasError(f"{col}: charge {qu:.3g} C up and {qd:.3g} C down (signs wrong)", code=1)
        figs[key] = (qu - qd) / (2 * swing) * 1e12

    # threshold of the switch at this corner, source at vcm
    figs["vt_v"] = threshold(tab["vg_t"], tab["i_th"], par["dvr"])

    order = ["duty_err_pct", "gap_pct", "overlap_pct", "edge_ps", "r_on_ohm", "c_gate_pf",
             "c_line_pf", "power_mw"]
    rest = [k for k in figs if k not in order]
    return [(k, figs[k]) for k in order + rest], failures


if __name__ == "__main__":
    sys.exit(run(measure))
