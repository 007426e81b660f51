"""The model command bench."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import open_loop as ol_meas
from meas import phase as ph_meas
from meas.command import ROOT, BenchError, at_code, deck, ngspice, transistor_calibration
from meas.power import window_mean
from meas.wave import MeasError, crossings, read_table

from .calibration import calibrate
from .npath import B, CN, CP, RFN, RFP, Filter, figures, transfer

F_REF = 40e6
SLICES = 8                       # a shift cell
TARGET_MHZ = 5.0
SWEEP = np.arange(3e8, 9e8 + 1, 5e7)
LOOP_WINDOW = (0.9e-6, 1.1e-6)   # balance.sp's settled record
CORE = ("rfp", "rfn", "b1", "b2", "b3", "b4", "cp", "cn")      # core_caps.sp's rows
NODES = (RFP, RFN) + B + (CP, CN)                               # the same in the model


def numbers(path, keys):
    vals = {}
    for ln in Path(path).read_text().splitlines():
        parts = ln.split()
        if parts and parts[0] in keys:
            try:
                vals[parts[0]] = [float(x) for x in parts[1:]]
            except ValueError:
                raise BenchError(f"{path}: unparsed line '{ln}'")
    missing = [k for k in keys if k not in vals]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return vals


def gate_windows(d, stem="phase"):
    """Each gate's on-interval at V_on, in periods of f0, from a record of the gates."""
    par = {k: float(v) for k, v in (ln.split() for ln in (d / f"{stem}.par").read_text().splitlines())}
    tab = read_table(d / f"{stem}.txt")
    t, T, von = tab["time"], 1 / par["f0"], par["von"]
    t0 = par["t_w0"]
    up0 = crossings(t, tab["g1"], von, True)
    up0 = up0[up0 >= t0]
    if up0.size < 2:
        raise BenchError("phase path: g1 does not rise twice in the window")
    ref = up0[0]
    out = []
    for k in range(1, 5):
        x = tab[f"g{k}"]
        up = crossings(t, x, von, True)
        dn = crossings(t, x, von, False)
        up = up[up >= ref - 1e-15]
        if up.size == 0:
            raise BenchError(f"phase path: g{k} never rises after g1")
        start = up[0]
        dn = dn[dn > start]
        if dn.size == 0:
            raise BenchError(f"phase path: g{k} never falls")
        out.append(((start - ref) / T, (dn[0] - ref) / T))
    return tuple(out)


def slice_table(path):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape != (64, 4) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: want 64 codes of code, g_ss, g_ls, g_o")
    if not np.all(rows[:, 1] > 0) or not np.all(np.diff(rows[4:, 1]) > 0):
        raise BenchError(f"{path}: G_m not positive and rising with the code")
    return rows


def loop_balance(tab, t0, t1):
    """The calibration loop's terms over [t0, t1] from balance_loop.txt: v_rep, the
    replica's test input over whole clkref periods; v_sc, the feed that C_ref takes away
    where ck1 falls; lag, the held copy less the output where ck2 falls (the hold opens).
    The replica balances C_ref when G v_rep = f_ref C_ref (v_sc + held)."""
    for n in ("time", "ck1", "ck2", "v_rep", "v_feed", "v_out", "v_held"):
        if n not in tab:
            raise BenchError(f"balance_loop.txt: no {n}")
    t = tab["time"]
    level = 0.5 * float(np.max(tab["ck1"]))
    f1 = [x for x in crossings(t, tab["ck1"], level, False) if t0 <= x <= t1]
    f2 = [x for x in crossings(t, tab["ck2"], level, False) if t0 <= x <= t1]
    if len(f1) < 3 or len(f2) < 2:
        raise BenchError(f"balance: {len(f1)} ck1 and {len(f2)} ck2 falls in the window")
    v_rep = window_mean(t, tab["v_rep"], f1[0], f1[-1], "v_rep")
    v_sc = float(np.mean(np.interp(f1, t, tab["v_feed"])))
    lag = float(np.mean(np.interp(f2, t, tab["v_held"]) - np.interp(f2, t, tab["v_out"])))
    if not (0.01 < v_sc < 0.3 and 0.01 < v_rep < 0.3):
        raise BenchError(f"balance: test voltages {v_rep} and {v_sc} V out of reason")
    return dict(v_rep=v_rep, v_sc=v_sc, lag=lag)


def balance(work, header, netlist, code):
    """The calibration loop held at code: its balance terms and C_ref."""
    name = f"balance_{code}"
    body = at_code((ROOT / "benches/model/balance.sp").read_text(), code)
    ngspice(work, name, deck(name, body, header, netlist).replace("balance.txt", f"{name}.txt")
            .replace("balance_loop.txt", f"{name}_loop.txt"))
    bal = numbers(work / f"{name}.txt", ["v_test", "c_ref"])
    c_ref = bal["c_ref"][0]
    if not 1e-12 < c_ref < 1e-10:
        raise BenchError(f"balance: C_ref {c_ref} F out of reason")
    out = loop_balance(read_table(work / f"{name}_loop.txt"), *LOOP_WINDOW)
    out["c_ref"] = c_ref
    return out


def slices(work, header, netlist, v_rep, tag):
    """A slice's G_m, its G at the test voltage v_rep and its output conductance, per code."""
    name = f"slices_{tag}"
    body = (ROOT / "benches/model/slices.sp").read_text().replace("slices.txt", f"{name}.txt")
    ngspice(work, name, deck(name, body, header, netlist, f".param vt={v_rep:.6g}"))
    return slice_table(work / f"{name}.txt")


def model_search(work, header, netlist):
    """The model's calibration: the replica's G at its test input against f_ref C_ref
    times v_sc / v_rep, both read from the loop held at the code it looks at; once from
    code 32, once more from the code found."""
    bal = balance(work, header, netlist, 32)
    sl = slices(work, header, netlist, bal["v_rep"], 32)
    first = calibrate(lambda c: sl[c, 2], F_REF * bal["c_ref"] * bal["v_sc"] / bal["v_rep"])[2]
    bal = balance(work, header, netlist, first)
    sl = slices(work, header, netlist, bal["v_rep"], first)
    a, b, code = calibrate(lambda c: sl[c, 2], F_REF * bal["c_ref"] * bal["v_sc"] / bal["v_rep"])
    return a, b, code, sl, bal


def core_run(work, header, netlist, name, code, extra=""):
    """A deck of benches/model/ around filter_core (the netlist's, else the schematic),
    the DAC's bits b0..b5 set to code."""
    body = (ROOT / f"benches/model/{name}.sp").read_text()
    cells = Path(netlist).read_text().lower()
    extra += "\n.param " + " ".join(f"b{k}={(code >> k) & 1}" for k in range(6))
    if ".subckt filter_core " not in cells:
        extra += "\n.include $ROOT/spice/filter_core.spice"
        cells = (ROOT / "spice/filter_core.spice").read_text().lower()
    # the compensation nodes: inside the switch bank in the schematic, flat in the extraction
    core = cells.split(".subckt filter_core ", 1)[1].split(".ends", 1)[0]
    inner = "xcore.xsw." if re.search(r"^xsw .* switch_bank\s*$", core, re.M) else "xcore."
    body = body.replace("$CP", inner + "cp").replace("$CN", inner + "cn")
    ngspice(work, name, deck(name, body, header, netlist, extra))


def core_caps(work, header, netlist, code):
    """The core's capacitance matrix over CORE (F), phases off, the DAC at code."""
    core_run(work, header, netlist, "core_caps", code)
    rows = numbers(work / "core_caps.txt", [f"c_{n}" for n in CORE])
    M = np.array([rows[f"c_{n}"] for n in CORE])
    if M.shape != (8, 8) or not np.all(np.isfinite(M)):
        raise BenchError("core_caps: want an 8 x 8 matrix")
    return M


def split_caps(M):
    """A capacitance matrix over CORE as the model's terms: each node's capacitance to
    ground (its row's sum), and the couplings between nodes (minus the off-diagonal).

    The cells' transconductance lags a little, which shows as an antisymmetric part; the
    capacitance is the symmetric part.
    """
    M = 0.5 * (M + M.T)
    if not np.all(np.diag(M) > 0):
        raise BenchError("core_caps: a node with no capacitance")
    ground = dict(zip(CORE, M.sum(axis=1)))
    c_x = tuple((NODES[i], NODES[j], -M[i, j]) for i in range(8) for j in range(i + 1, 8)
                if M[i, j] != 0)
    base = dict(c_line=(ground["rfp"] + ground["rfn"]) / 2,
                c_bb=tuple(ground[f"b{k}"] for k in range(1, 5)),
                c_c=(ground["cp"] + ground["cn"]) / 2, c_x=c_x)
    c_diff = diff_caps(M)
    if not (0.05e-12 < base["c_line"] < 2e-12 and 0.05e-12 < base["c_c"] < 2e-12
            and all(50e-12 < c < 200e-12 for c in c_diff)):
        raise BenchError(f"core_caps: line, C_BB or C_c out of reason ({base['c_line']:.3g}, "
                         f"{c_diff[0]:.3g}, {base['c_c']:.3g} F)")
    return base


def diff_caps(M):
    """C_BB of b1..b4 as the differential signal sees it: the node's capacitance to ground
    plus twice its coupling to the opposite node (b1-b3, b2-b4), which always carries the
    opposite voltage."""
    M = 0.5 * (M + M.T)
    i = {n: k for k, n in enumerate(CORE)}
    pair = {"b1": "b3", "b3": "b1", "b2": "b4", "b4": "b2"}
    return tuple(M[i[n]].sum() - 2 * M[i[n], i[pair[n]]] for n in ("b1", "b2", "b3", "b4"))


def transistor_offset(work, header, netlist, code):
    """The open_loop rig with the DAC held at code, at 0.9 GHz: its figures."""
    body = (ROOT / "benches/open_loop.sp").read_text()
    cells = Path(netlist).read_text().lower()
    if ".subckt filter_core " in cells:
        body = body.replace(".include $ROOT/spice/filter_core.spice\n", "")
    ngspice(work, "open_loop", deck("open_loop", at_code(body, code), header, netlist,
                                    ".param f0=9e8"))
    figs, failures = ol_meas.measure(work)
    figs = dict(figs)
    if failures or "offset_mhz" not in figs:
        raise BenchError(f"open_loop at code {code}: {'; '.join(failures) or 'no offset'}")
    if round(figs["code"]) != code:
        raise BenchError(f"open_loop ran at code {figs['code']}, not {code}")
    return figs


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    read = lambda name: (ROOT / "benches" / name).read_text()

    # the transistors' side, beside the model's: their calibration from reset, then the
    # multitone at their code (the bench's longest run, so it starts first)
    def transistors():
        code_tr = transistor_calibration(work, header, netlist)
        return code_tr, transistor_offset(work, header, netlist, code_tr)

    with ThreadPoolExecutor(1) as pool:
        side = pool.submit(transistors)
        # blocks
        ngspice(work, "phase_path", deck("phase_path", read("blocks/phase_path.sp"), header,
                                         netlist, ".param f0=9e8"))
        ph = dict(ph_meas.measure(work)[0])
        # the model's own calibration
        a, b, code, sl, bal = model_search(work, header, netlist)
        model_side(work, header, netlist, ph, a, b, code, sl, bal, side)


def model_side(work, header, netlist, ph, a, b, code, sl, bal, side):
    """The core's capacitances and gate windows at the model's code, the model's figures,
    and the comparison with the transistors' side once it has run."""
    # the core as drawn, at the model's code: the lines', b nodes' and compensation
    # nodes' capacitance, and the gates' windows from its own drivers and gate wiring
    M = core_caps(work, header, netlist, code)
    core_run(work, header, netlist, "core_gates", code, ".param f0=9e8")
    gates = gate_windows(work, "core_gates")
    common = dict(r_on=ph["r_on_ohm"], r_on_c=ph["r_on_ohm"] * 168 / 20, gates=gates,
                  **split_caps(M))
    at_c = lambda c, f0: Filter(f0=f0, g_m=SLICES * sl[c, 1], g_o=SLICES * sl[c, 3], **common)
    at = {f0: figures(at_c(code, f0))["offset_mhz"] for f0 in SWEEP}
    model_09 = at[SWEEP[-1]]
    # for the datasheet: offset against f0, and H(f) about 0.3, 0.6 and 0.9 GHz
    (work / "model_sweep.txt").write_text(
        "f0 offset_mhz\n" + "".join(f"{f0:.6g} {v:.6g}\n" for f0, v in at.items()))
    df = np.arange(-80e6, 30e6 + 1, 0.5e6)
    rows = ["df " + " ".join(f"h_{int(f0 / 1e6)}_db" for f0 in (3e8, 6e8, 9e8))]
    hs = [20 * np.log10(np.abs(transfer(at_c(code, f0), f0 + df))) for f0 in (3e8, 6e8, 9e8)]
    rows += [f"{d:.6g} " + " ".join(f"{h[i]:.6g}" for h in hs) for i, d in enumerate(df)]
    (work / "model_hf.txt").write_text("\n".join(rows) + "\n")
    # the transistors at their own code, against the model calibrated by itself; the two
    # parts: the codes' difference (in the model) and the offsets at the transistors' code
    code_tr, tr = side.result()
    model_tr = figures(at_c(code_tr, 9e8))
    figs = [("offset_error_mhz", abs(model_09 - tr["offset_mhz"])),
            ("offset_dev_mhz", max(abs(v - TARGET_MHZ) for v in at.values())),
            ("offset_code_part_mhz", model_09 - model_tr["offset_mhz"]),
            ("offset_map_part_mhz", model_tr["offset_mhz"] - tr["offset_mhz"]),
            ("offset_model_mhz", model_09), ("offset_transistor_mhz", tr["offset_mhz"]),
            ("offset_model_03_mhz", at[SWEEP[0]]),
            ("atten_model_db", model_tr["atten_60mhz_db"]),
            ("atten_transistor_db", tr["atten_60mhz_db"]),
            ("code", code), ("code_a", a), ("code_b", b), ("code_transistor", code_tr),
            ("code_diff", code - code_tr),
            ("g_m_ms", SLICES * sl[code, 1] * 1e3), ("c_ref_pf", bal["c_ref"] * 1e12),
            ("v_test_mv", bal["v_rep"] * 1e3), ("v_sc_mv", bal["v_sc"] * 1e3),
            ("hold_lag_mv", bal["lag"] * 1e3),
            ("c_bb_pf", np.mean(diff_caps(M)) * 1e12), ("c_g_pf", np.mean(common["c_bb"]) * 1e12),
            ("c_c_pf", common["c_c"] * 1e12),
            ("c_line_pf", common["c_line"] * 1e12), ("c_b13_pf", -M[2, 4] * 1e12),
            ("c_b24_pf", -M[3, 5] * 1e12), ("r_on_ohm", ph["r_on_ohm"]),
            ("gate_on_pct", 100 * np.mean([end - start for start, end in gates]))]
    for k, v in figs:
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasError, KeyError, OSError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
