"""meas.cal on synthetic runs made by a model of sar_cal's timing and a known loop."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.cal import posedges, read_vcd
from meas.wave import MeasError

ROOT = Path(__file__).resolve().parent.parent
VDD, T_RST, T_STOP, T = 1.2, 20e-9, 1.61e-6, 25e-9
EDGE = 30e-12


def sar_run(target, off):
    """Events of sar_cal (SETTLE 4, LEAD 4) clocked at clkref's falls, comparator fired at
    its rises while strobe is high: cmp = s (d - target) + off > 0, s = -1 with chop."""
    st = dict(d=32, mask=32, a=0, cnt=7, done=0, strobe=0, chop=0, sync=0, cmp=0)
    ev = {k: [(0.0, st[k])] for k in ("d", "done", "strobe", "chop", "cmp")}
    k = 1
    while T * k < T_STOP:
        te = T * k + 35e-12                    # logic edge: clkref fall + inverter
        if te > T_RST:
            s = dict(st)
            if (st["sync"] >> 1) & 1 and not st["done"]:
                cnt_next = 3 if st["cnt"] == 0 else st["cnt"] - 1
                s["cnt"], s["strobe"] = cnt_next, int(cnt_next == 0)
                kept = st["d"] & ~st["mask"] if st["cmp"] ^ st["chop"] else st["d"]
                if st["cnt"] == 0:
                    if st["mask"] != 1:
                        s["d"], s["mask"] = kept | (st["mask"] >> 1), st["mask"] >> 1
                    elif not st["chop"]:
                        s.update(a=kept, d=32, mask=32, chop=1, cnt=7)
                    else:
                        s.update(d=(st["a"] + kept + 1) >> 1, done=1, chop=0, strobe=0)
            s["sync"] = ((st["sync"] << 1) | 1) & 3
            for n in ("d", "done", "strobe", "chop"):
                if s[n] != st[n]:
                    ev[n].append((te + 100e-12, s[n]))
            st = s
        tr = T * k + 12.5e-9
        if st["strobe"] and tr > T_RST:
            c = int((-1 if st["chop"] else 1) * (st["d"] - target) + off > 0)
            if c != st["cmp"]:
                ev["cmp"].append((tr + 200e-12, c))
            st["cmp"] = c
        k += 1
    return ev


def pwl(t, steps, lo=0.0, hi=VDD):
    """Levels lo/hi of 0/1 steps with 30 ps edges, on the grid t."""
    x = np.full_like(t, lo + (hi - lo) * steps[0][1], dtype=float)
    for (ts, v), (_, prev) in zip(steps[1:], steps[:-1]):
        ramp = np.clip((t - ts) / EDGE, 0, 1)
        x = x + (hi - lo) * (v - prev) * ramp
    return x


def make_run(folder, target=30.0, off=4.0, g_slice=0.392e-3, g_up=None, cref=9.8e-12,
             cm=(0.305, 0.301), vcm=0.300, x_edges=(), final_code=None, drop=()):
    """A run folder as the cal deck writes it; x_edges: logic clock rises (by index) that
    pass through x for 2 ps, as a bridge with an unknown band gives them."""
    folder = Path(folder)
    ev = sar_run(target, off)
    if final_code is not None:
        ev["d"].append((T_STOP - 40e-9, final_code))
    falls = T * np.arange(1, int(T_STOP / T) + 1)
    rises = falls - 12.5e-9
    marks = np.concatenate((falls, rises, [T_RST], *[[tt for tt, _ in e] for e in ev.values()]))
    t = np.unique(np.concatenate((np.arange(0, T_STOP, 1e-9), marks, marks + EDGE,
                                  [1.0e-6, 1.1e-6, 1.1e-6 + 1e-12, T_STOP])))
    t = t[t <= T_STOP]
    clk = [(0.0, 0)]
    for r, f in zip(rises, falls):
        clk += [(r, 1), (f, 0)]
    cols = {"time": t, "clkref": pwl(t, clk), "rst_n": pwl(t, [(0.0, 0), (T_RST, 1)])}
    for n in ("done", "strobe", "chop", "cmp"):
        cols[n] = pwl(t, ev[n])
    for b in range(6):
        cols[f"d{b}"] = pwl(t, [(tt, (v >> b) & 1) for tt, v in ev["d"]])
    g_up = g_slice if g_up is None else g_up
    one = np.ones_like(t)
    cols.update(rop=cm[0] * one, ron=cm[1] * one, vcm=vcm * one, vtail=0.66 * one,
                ia=g_slice * 5e-3 * one, ib=-g_slice * 5e-3 * one,
                ic=g_up * 5e-3 * one, id=-g_up * 5e-3 * one,
                icref=np.where((t > 1.0e-6) & (t <= 1.1e-6), -cref * 0.1 / 1e-7, 0.0))
    for n in drop:
        cols.pop(n)
    names = list(cols)
    with open(folder / "cal.txt", "w") as fh:
        fh.write("".join(f" {n:<15}" for n in names) + "\n")
        np.savetxt(fh, np.column_stack([cols[n] for n in names]), fmt=" %.10e")
    par = dict(vdd=VDD, t_rst=T_RST, t_stop=T_STOP, t_ramp=1e-6, ramp_v=0.1, ramp_s=1e-7,
               f_ref=4e7, vd_probe=0.01, slices=8, cm_probe=0.01)
    (folder / "cal.par").write_text("".join(f"{k} {v:.9g}\n" for k, v in par.items()))
    lines = ["$timescale 1 fs $end", "$var wire 1 ! xsar.lclk $end",
             "$var wire 1 \" xsar.lrst $end", "$enddefinitions $end",
             "$dumpvars", "0!", "0\"", "$end", f"#{round((T_RST + 5e-11) * 1e15)}", "1\""]
    for i, (r, f) in enumerate(zip(rises, falls)):
        if i in x_edges:
            lines += [f"#{round((f + 35e-12) * 1e15)}", "x!"]
            lines += [f"#{round((f + 37e-12) * 1e15)}", "1!"]
        else:
            lines += [f"#{round((f + 35e-12) * 1e15)}", "1!"]
        if r + T < T_STOP:
            lines += [f"#{round((r + T + 35e-12) * 1e15)}", "0!"]
    (folder / "cal.vcd").write_text("\n".join(lines) + "\n")
    return folder


def bench(folder, module="meas.cal"):
    r = subprocess.run([sys.executable, "-m", module, str(folder)], cwd=ROOT,
                       capture_output=True, text=True)
    figs = dict((k, float(v)) for k, v in (ln.split(" = ") for ln in r.stdout.splitlines()))
    return r.returncode, figs, r.stderr


def test_known_run(tmp_path):
    rc, f, err = bench(make_run(tmp_path, target=30.0, off=4.0, g_slice=0.4e-3,
                                g_up=0.396e-3))
    assert rc == 0, err
    assert f["clkref_edges"] == f["logic_edges"] == 64 and f["clock_slips"] == 0
    assert f["decisions"] == 12 and f["done_edge"] == 58
    # done: the 58th edge, plus the inverter (35 ps), the logic (100 ps) and half an edge
    assert f["done_us"] == pytest.approx((58 * T + 150e-12 - T_RST) * 1e6, abs=1e-6)
    # an offset of 4 codes puts the searches at 30 - 4 and 30 + 4 - 1; the mean is 30
    assert (f["code_a"], f["code_b"], f["code"]) == (26, 33, 30)
    assert f["rep_cm_mv"] == pytest.approx(3.0, abs=1e-6)
    assert f["rep_cm_gm_pct"] == pytest.approx(-0.3, abs=1e-6)
    assert f["cref_pf"] == pytest.approx(9.8, rel=1e-6)
    assert f["gm_ms"] == pytest.approx(3.2, rel=1e-6)
    assert f["cal_error_pct"] == pytest.approx(100 * (3.2 / 3.136 - 1), abs=1e-6)


def test_offset_of_other_sign_swaps_the_searches(tmp_path):
    rc, f, err = bench(make_run(tmp_path, target=30.0, off=-4.0))
    assert rc == 0, err
    assert (f["code_a"], f["code_b"], f["code"]) == (34, 25, 30)
    assert f["cal_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_search_clipped_at_the_top(tmp_path):
    # a target beyond the range: both searches end on 63, and so does the code
    rc, f, err = bench(make_run(tmp_path, target=70.0, off=0.0))
    assert rc == 0, err
    assert (f["code_a"], f["code_b"], f["code"]) == (63, 63, 63)


def test_clock_edge_through_x_fails(tmp_path):
    rc, f, err = bench(make_run(tmp_path, x_edges=(17,)))
    assert rc == 1
    assert f["logic_edges"] == f["clkref_edges"] + 1 and f["clock_slips"] == 1
    assert "other than one logic edge: 1" in err


def test_kept_code_not_the_mean_fails(tmp_path):
    rc, f, err = bench(make_run(tmp_path, target=30.0, off=4.0, final_code=31))
    assert rc == 1 and f["code"] == 31
    assert "not the rounded mean" in err


def test_probe_of_wrong_sign_fails(tmp_path):
    rc, f, err = bench(make_run(tmp_path, g_slice=-0.392e-3))
    assert rc == 1 and not f
    assert "probe slice" in err


@pytest.mark.parametrize("what", ["column", "vcd", "par"])
def test_missing_input_fails(tmp_path, what):
    d = make_run(tmp_path, drop=("icref",) if what == "column" else ())
    if what == "vcd":
        (d / "cal.vcd").unlink()
    if what == "par":
        (d / "cal.par").write_text("vdd 1.2\n")
    rc, f, err = bench(d)
    assert rc == 2 and not f
    assert {"column": "icref", "vcd": "cal.vcd", "par": "missing parameter"}[what] in err


def test_garbled_vcd_fails(tmp_path):
    p = tmp_path / "g.vcd"
    p.write_text("$timescale 1 ps $end\n$var wire 1 ! xsar.lclk $end\n$enddefinitions $end\n"
                 "#10\n1!\n#5\n0!\n")
    with pytest.raises(MeasError, match="time goes back"):
        read_vcd(p, ["xsar.lclk"])
    p.write_text("$timescale 1 ps $end\n$var wire 1 ! xsar.lclk $end\n$enddefinitions $end\n"
                 "#10\n1?\n")
    with pytest.raises(MeasError, match="undeclared"):
        read_vcd(p, ["xsar.lclk"])


def test_posedges_as_verilog_counts_them(tmp_path):
    p = tmp_path / "e.vcd"
    p.write_text("$timescale 1 ns $end\n$var wire 1 ! c $end\n$enddefinitions $end\n"
                 "#0\n0!\n#1\nx!\n#2\n1!\n#3\n0!\n#4\n1!\n#5\nz!\n#6\n1!\n#7\n0!\n")
    e = read_vcd(p, ["c"])["c"]
    assert list(posedges(e, 0.0, 10e-9) * 1e9) == pytest.approx([1, 2, 4, 6])
    assert list(posedges(e, 1.5e-9, 5e-9) * 1e9) == pytest.approx([2, 4])


def offset_run(folder, **kw):
    """The case_cmp_offset deck's files: one block's columns and logic named xoff.*."""
    d = make_run(folder, **kw)
    lines = (d / "cal.txt").read_text().splitlines()
    keep = ["time", "clkref", "done", "strobe", "chop", "cmp"] + [f"d{b}" for b in range(6)]
    names = lines[0].split()
    idx = [names.index(n) for n in keep]
    head = [n if n in ("time", "clkref") else f"v(xoff.{n})" for n in keep]
    out = ["".join(f" {n:<18}" for n in head)]
    out += [" ".join(ln.split()[i] for i in idx) for ln in lines[1:]]
    (d / "off_cal.txt").write_text("\n".join(out) + "\n")
    (d / "cal.txt").unlink()
    vcd = (d / "cal.vcd").read_text().replace("xsar.", "xoff.xsar.")
    (d / "cal.vcd").write_text(vcd)
    (d / "cal.par").write_text(f"vdd {VDD}\nt_rst {T_RST}\nt_stop {T_STOP}\nf_ref 4e7\n")
    return d


def offset_bench(folder):
    return bench(folder, "meas.cal_offset")


@pytest.mark.parametrize("off, a, b", [(5.0, 35, 44), (-5.0, 45, 34)])
def test_offset_case_splits_about_the_code(tmp_path, off, a, b):
    rc, f, err = offset_bench(offset_run(tmp_path, target=40.0, off=off))
    assert rc == 0, err
    assert (f["code_a_off"], f["code_b_off"], f["code_off"]) == (a, b, 40)
    assert f["split_lsb"] == b - a


def test_offset_case_search_at_the_rail_fails(tmp_path):
    # target 58 with an offset of 6: the second search clips at 63
    rc, f, err = offset_bench(offset_run(tmp_path, target=58.0, off=6.0))
    assert rc == 1 and f["code_b_off"] == 63
    assert "outside 1..62" in err


def test_offset_case_missing_file_fails(tmp_path):
    d = offset_run(tmp_path)
    (d / "off_cal.txt").unlink()
    rc, f, err = offset_bench(d)
    assert rc == 2 and not f
