"""Calibration block figures."""

import sys

import numpy as np

from .power import window_mean
from .wave import MeasError, crossings, need, read_par, read_table, run

BITS = [f"d{k}" for k in range(6)]
COLS = ["time", "clkref", "rst_n", "done", "strobe", "chop", "cmp"] + BITS + [
    "rop", "ron", "vcm", "ia", "ib", "ic", "id", "icref"]
PAR = ["vdd", "t_rst", "t_stop", "t_ramp", "ramp_v", "ramp_s", "f_ref", "vd_probe", "slices", "cm_probe"]
# A clkref period with other than one logic edge, a decision count other than 12, unequal
# decision spacing or a kept code that is not the rounded mean of the two fails the run.
DECISIONS = 12            # two searches of six bits
LOOK_BACK = 2e-9          # s: codes and cmp are read this long before a decision
# Verilog counts each of these value changes as a posedge
POSEDGE = {("0", "1"), ("0", "x"), ("0", "z"), ("x", "1"), ("z", "1")}


def read_vcd(path, names):
    """{name: [(t_s, value)]} of the scalar signals `names` in a VCD file."""
    try:
        text = path.read_text()
    except OSError:
        raise MeasError(f"{path}: file missing") from None
    unit = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
    toks = text.split()
    scale, ids, i = None, {}, 0
    while i < len(toks) and toks[i] != "$enddefinitions":
        if toks[i] == "$timescale":
            j = toks.index("$end", i)
            spec = "".join(toks[i + 1:j])
            num = spec.rstrip("afpnumsk")
            try:
                scale = float(num or 1) * unit[spec[len(num):]]
            except (KeyError, ValueError):
                raise MeasError(f"{path}: unread timescale '{spec}'") from None
            i = j
        elif toks[i] == "$var":
            j = toks.index("$end", i)
            if j - i < 5:
                raise MeasError(f"{path}: short $var")
            ids[toks[i + 3]] = toks[i + 4]
            i = j
        i += 1
    if scale is None or i >= len(toks):
        raise MeasError(f"{path}: no timescale or no $enddefinitions")
    miss = [n for n in names if n not in ids.values()]
    if miss:
        raise MeasError(f"{path}: missing signal(s) {' '.join(miss)}")
    out = {n: [] for n in names}
    now = 0.0
    for tok in toks[i + 1:]:
        if tok.startswith("#"):
            try:
                t = int(tok[1:]) * scale
            except ValueError:
                raise MeasError(f"{path}: unread time '{tok}'") from None
            if t < now:
                raise MeasError(f"{path}: time goes back at '{tok}'")
            now = t
        elif tok in ("$dumpvars", "$end"):
            continue
        elif tok[0] in "01xzXZ" and len(tok) > 1:
            n = ids.get(tok[1:])
            if n is None:
                raise MeasError(f"{path}: change of an undeclared signal '{tok}'")
            if n in out:
                out[n].append((now, tok[0].lower()))
        else:
            raise MeasError(f"{path}: unread token '{tok[:40]}'")
    return out


def posedges(changes, t0, t1):
    """Times in (t0, t1] of the changes that Verilog takes as a posedge."""
    ts, prev = [], None
    for t, v in changes:
        if prev is not None and (prev, v) in POSEDGE and t0 < t <= t1:
            ts.append(t)
        prev = v
    return np.array(ts)


def edges_per_period(ref, logic):
    """Logic edges in [ref[k], ref[k+1]) for each reference edge; the last period is open."""
    bounds = np.append(ref, np.inf)
    return np.array([np.count_nonzero((logic >= a) & (logic < b))
                     for a, b in zip(bounds[:-1], bounds[1:])])


def code_at(tab, t, vdd):
    return sum(1 << k for k, b in enumerate(BITS) if np.interp(t, tab["time"], tab[b]) > vdd / 2)


def search_code(tab, t, vdd, chop):
    """The code a search ends on, from the trial before its last decision at t.

    The last trial has bit 0 set; the logic clears it when cmp XOR chop is 1."""
    trial = code_at(tab, t - LOOK_BACK, vdd)
    if not trial & 1:
        raise MeasError(f"trial code {trial} before the decision at {t * 1e9:.4g} ns has "
                        "bit 0 clear: the search did not run its six bits", code=1)
    cmp = np.interp(t - LOOK_BACK, tab["time"], tab["cmp"]) > vdd / 2
    return trial - 1 if cmp != chop else trial


def search(tab, changes, par, t_end, path):
    """Edge counts, decisions and codes of one calibration from reset.

    tab: the run's table (time clkref done strobe chop cmp d0..d5); changes: the logic's
    lclk and lrst as (time, value) lists. Returns (figures dict, failures, t_done, period)."""
    need(tab, ["time", "clkref", "done", "strobe", "chop", "cmp"] + BITS, path)
    t, vdd, half = tab["time"], par["vdd"], par["vdd"] / 2
    fails = []
    rel = posedges(changes["lrst"], 0.0, t_end)
    if rel.size != 1:
        raise MeasError(f"reset released {rel.size} times in the logic, want once", code=1)
    t_rel = rel[0]
    ref = crossings(t, tab["clkref"], half, rising=False)
    ref = ref[(ref > t_rel) & (ref <= t_end)]
    if ref.size < 3:
        raise MeasError("fewer than three clkref edges after reset release", code=1)
    period = float(np.median(np.diff(ref)))
    if abs(period * par["f_ref"] - 1) > 1e-3:
        raise MeasError(f"clkref period {period * 1e9:.5g} ns, f_ref {par['f_ref']:.5g} Hz")
    logic = posedges(changes["lclk"], t_rel, t_end)
    per = edges_per_period(ref, logic)
    early = logic[logic < ref[0]]
    if early.size or np.any(per != 1):
        bad = np.nonzero(per != 1)[0]
        fails.append(f"{early.size} logic edge(s) before the first clkref edge; clkref "
                     f"periods with other than one logic edge: {bad.size} (first at "
                     f"{ref[bad[0]] * 1e9 if bad.size else float('nan'):.5g} ns)")

    ups = crossings(t, tab["done"], half, rising=True)
    ups = ups[ups > t_rel]
    if ups.size == 0:
        raise MeasError("done never rose", code=1)
    t_done = ups[0]
    done_edge = int(np.count_nonzero(ref < t_done))
    strobes = crossings(t, tab["strobe"], half, rising=True)
    strobes = strobes[(strobes > t_rel) & (strobes < t_done)]
    if strobes.size != DECISIONS:
        fails.append(f"{strobes.size} comparator firings before done, want {DECISIONS}")
    chops = crossings(t, tab["chop"], half, rising=True)
    chops = chops[(chops > t_rel) & (chops < t_done)]
    if chops.size != 1:
        raise MeasError(f"chop rose {chops.size} times before done, want once", code=1)
    # within each search the bits are equally spaced, and alike in both
    gaps = np.concatenate([np.diff(strobes[strobes < chops[0]]),
                           np.diff(strobes[strobes > chops[0]])])
    if gaps.size and np.ptp(gaps) > 0.1 * period:
        fails.append(f"decisions {gaps.min() * 1e9:.4g} to {gaps.max() * 1e9:.4g} ns apart "
                     "within the searches, want equal spacing")
    code_a = search_code(tab, chops[0], vdd, chop=False)
    code_b = search_code(tab, t_done, vdd, chop=True)
    code = code_at(tab, t_end, vdd)
    if code != (code_a + code_b + 1) >> 1:
        fails.append(f"kept code {code} is not the rounded mean of {code_a} and {code_b}")
    slips = int(early.size + np.count_nonzero(per != 1))
    figs = {"clkref_edges": ref.size, "logic_edges": logic.size, "clock_slips": slips,
            "decisions": strobes.size,
            "done_edge": done_edge, "done_us": (t_done - par["t_rst"]) * 1e6,
            "code_a": code_a, "code_b": code_b, "code": code}
    return figs, fails, t_done, period


def measure(d):
    path = d / "cal.txt"
    par = read_par(d / "cal.par", PAR)
    tab = read_table(path)
    need(tab, COLS, path)
    vcd = read_vcd(d / "cal.vcd", ["xsar.lclk", "xsar.lrst"])
    t = tab["time"]
    t_end = min(t[-1], par["t_stop"])
    figs, fails, t_done, period = search(
        tab, {"lclk": vcd["xsar.lclk"], "lrst": vcd["xsar.lrst"]}, par, t_end, path)

    # replica CM and G_m over the last four clkref periods, well after done
    w0 = t_end - 4 * period
    if w0 < t_done + 2 * period:
        raise MeasError(f"record ends {(t_end - t_done) * 1e9:.4g} ns after done; needs "
                        f"{6 * period * 1e9:.4g} ns", code=1)
    cm = window_mean(t, (tab["rop"] + tab["ron"]) / 2, w0, t_end, "replica CM")
    rep_cm_mv = 1e3 * (cm - window_mean(t, tab["vcm"], w0, t_end, "vcm"))
    g_slice = (window_mean(t, tab["ia"], w0, t_end, "ia")
               - window_mean(t, tab["ib"], w0, t_end, "ib")) / par["vd_probe"]
    g_up = (window_mean(t, tab["ic"], w0, t_end, "ic")
            - window_mean(t, tab["id"], w0, t_end, "id")) / par["vd_probe"]
    if not g_slice > 0:
        raise MeasError(f"probe slice G_m reads {g_slice * 1e3:.4g} mS", code=1)
    cm_gm = 100 * (g_up / g_slice - 1) * rep_cm_mv / (1e3 * par["cm_probe"])
    gm = par["slices"] * g_slice
    r0, r1 = par["t_ramp"] + 0.3 * par["ramp_s"], par["t_ramp"] + par["ramp_s"]
    cref = -window_mean(t, tab["icref"], r0, r1, "icref") * par["ramp_s"] / par["ramp_v"]
    if not cref > 0:
        raise MeasError(f"C_ref probe reads {cref * 1e12:.4g} pF", code=1)
    err = 100 * (gm / (par["slices"] * par["f_ref"] * cref) - 1)

    figures = list(figs.items()) + [
        ("rep_cm_mv", rep_cm_mv),
        ("rep_cm_gm_pct", cm_gm),
        ("gm_ms", gm * 1e3),
        ("cref_pf", cref * 1e12),
        ("cal_error_pct", err),
    ]
    return figures, fails


if __name__ == "__main__":
    sys.exit(run(measure))
