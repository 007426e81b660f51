"""meas.phase on synthetic trapezoids, steps and ramps with known answers."""

from pathlib import Path

import numpy as np
import pytest

from meas.phase import crossings, handovers, threshold, time_above, timing
from meas.wave import MeasError
from test_meas_benches import bench as run_bench

F0, VDD, VON = 0.9e9, 1.2, 0.9
T = 1 / F0
T_EN, T_W0, NPER = 2e-9, 6e-9, 8
R_ON, C_GATE, C_LINE, VT = 7.0, 0.5e-12, 0.7e-12, 0.85
DVR, DVL = 5e-3, 50e-3
I_GEN, I_DRV = 0.5e-3, 4.0e-3


def grid(t0, t1, seed=1):
    """Uneven time points, 0.5 to 2.5 ps apart, as a transient writes them."""
    rng = np.random.default_rng(seed)
    t = t0 + np.cumsum(rng.uniform(0.5e-12, 2.5e-12, int((t1 - t0) / 1.5e-12) + 10))
    return np.concatenate(([t0], t[t < t1], [t1]))


def gates(t, edges=(20e-12,) * 4, d=(0.0,) * 4, s=(0.0,) * 4, von=VON):
    """Four trapezoids; edges are 10-90 % times. Hand-over k -> k+1 falls through V_on at
    H_k = t_b + (k + 1) T/4 + s_k of each period and the next gate rises through it at H_k + d_k."""
    t_b = 2.5e-9
    out = []
    for k in range(4):
        full = edges[k] / 0.8
        bp_t, bp_v = [0.0], [0.0]
        for m in range(-1, int(t[-1] / T) + 2):
            base = t_b + m * T
            rise = base + k * T / 4 + s[k - 1] + d[k - 1]
            fall = base + (k + 1) * T / 4 + s[k]
            r0 = rise - von / VDD * full
            f0 = fall - (1 - von / VDD) * full
            if r0 < T_EN + 0.1e-9:
                continue
            bp_t += [r0, r0 + full, f0, f0 + full]
            bp_v += [0.0, VDD, VDD, 0.0]
        bp_t.append(t[-1] + 1e-9)
        bp_v.append(0.0)
        out.append(np.interp(t, bp_t, bp_v))
    return out


def statics(t):
    """The idle copies' currents: R_on steps, gate and line charge, threshold ramp."""
    cols = {}
    cols["i_gen"] = np.full_like(t, I_GEN)
    cols["i_drv"] = np.full_like(t, I_DRV)
    cols["i_ron"] = np.where(t < 1.55e-9, DVR / R_ON, -DVR / R_ON)
    tau = 30e-12
    for name, q in (("i_gate", C_GATE * VDD), ("i_line", C_LINE * 2 * DVL)):
        a, b = np.clip(t - 0.5e-9, 0, None), np.clip(t - 2e-9, 0, None)
        up = q * a / tau ** 2 * np.exp(-a / tau)       # alpha pulses: each carries q
        dn = -q * b / tau ** 2 * np.exp(-b / tau)
        cols[name] = up + dn
    vg = np.clip((t - 0.2e-9) / 10e-9, 0, 1) * 1.5
    # conductance: a square-law knee up to VT + 0.05, then bending over; steepest (0.2 S/V) at
    # the knee, where the tangent meets zero at VT
    x = vg - VT
    g = np.where(x < -0.05, 0.0, np.where(x < 0.05, (x + 0.05) ** 2, 0.2 * x - 0.02 * (x - 0.05) ** 2))
    cols["i_th"] = g * 2 * DVR
    cols["vg_t"] = vg
    return cols


def write_run(folder, g, t, par=None, drop=None, garble=False, en_high=False):
    cols = {"time": t}
    for k in range(4):
        cols[f"g{k + 1}"] = g[k].copy()
    if en_high:
        cols["g3"][(t > 1e-9) & (t < 1.2e-9)] = 0.5
    cols["en"] = np.where(t < T_EN, 0.0, VDD)
    cols.update(statics(t))
    if drop:
        cols.pop(drop)
    names = list(cols)
    lines = ["".join(f" {n:<15}" for n in names)]
    data = np.column_stack([cols[n] for n in names])
    lines += [" ".join(f"{v:.10e}" for v in row) for row in data]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    Path(folder, "phase.txt").write_text("\n".join(lines) + "\n")
    p = dict(f0=F0, vdd=VDD, von=VON, vcm=0.3, t_en=T_EN, t_w0=T_W0, nper=NPER, dvr=DVR, dvl=DVL,
             ron_a0=0.5e-9, ron_a1=1.5e-9, ron_b0=2e-9, ron_b1=3e-9, q_up0=0.4e-9, q_up1=1.9e-9,
             q_dn1=3.4e-9)
    p.update(par or {})
    Path(folder, "phase.par").write_text("".join(f"{k} {v:.9e}\n" for k, v in p.items()))


def bench(folder):
    return run_bench("phase", folder)


def t_run():
    return grid(0, T_W0 + NPER * T + 0.1e-9)


@pytest.mark.parametrize("edge", [20e-12, 60e-12])
def test_ideal_quarter_phases(edge):
    t = t_run()
    f = timing(t, gates(t, edges=(edge,) * 4), VDD, VON, T_W0, NPER, T)
    for k in range(4):
        assert f[f"duty_g{k + 1}_pct"] == pytest.approx(25.0, abs=0.02)
    assert f["duty_err_pct"] < 0.02
    assert f["gap_ps"] < 0.2 and f["overlap_ps"] < 0.2
    assert f["edge_ps"] == pytest.approx(edge * 1e12, abs=0.3)
    assert f["cross_min_v"] == pytest.approx(VON, abs=0.01)


@pytest.mark.parametrize("edge", [20e-12, 60e-12])
@pytest.mark.parametrize("k_late, k_early", [(0, 2), (2, 0), (1, 3)])
def test_late_and_early_handovers(edge, k_late, k_early):
    # a 7 ps gap at one hand-over and a 10 ps overlap at another, in both orders
    d = [0.0] * 4
    d[k_late], d[k_early] = 7e-12, -10e-12
    t = t_run()
    f = timing(t, gates(t, edges=(edge,) * 4, d=d), VDD, VON, T_W0, NPER, T)
    assert f["gap_ps"] == pytest.approx(7.0, abs=0.2)
    assert f["overlap_ps"] == pytest.approx(10.0, abs=0.2)
    assert f["gap_pct"] == pytest.approx(7e-12 / T * 100, abs=0.02)
    assert f["overlap_pct"] == pytest.approx(10e-12 / T * 100, abs=0.02)
    # the late rise shortens the next gate, the early one lengthens it
    late = (k_late + 1) % 4 + 1
    early = (k_early + 1) % 4 + 1
    assert f[f"duty_g{late}_pct"] == pytest.approx(25 - 100 * 7e-12 / T, abs=0.03)
    assert f[f"duty_g{early}_pct"] == pytest.approx(25 + 100 * 10e-12 / T, abs=0.03)


def test_gap_is_not_read_as_overlap():
    # every hand-over late by 5 ps: gaps only, with the edges' order kept
    t = t_run()
    f = timing(t, gates(t, d=(5e-12,) * 4), VDD, VON, T_W0, NPER, T)
    assert f["gap_ps"] == pytest.approx(5.0, abs=0.2)
    assert f["overlap_ps"] == 0.0
    f = timing(t, gates(t, d=(-5e-12,) * 4), VDD, VON, T_W0, NPER, T)
    assert f["overlap_ps"] == pytest.approx(5.0, abs=0.2)
    assert f["gap_ps"] == 0.0


@pytest.mark.parametrize("wide", [0, 1])
def test_unequal_phases_worst_in_both_orders(wide):
    # I phases 11 ps wider than Q phases (wide = 0), or the reverse; hand-overs exact
    s = np.array([0.0, 0.0, 0.0, 0.0])
    w = 11e-12
    if wide == 0:
        s = np.array([w, 0.0, w, 0.0])     # g1 and g3 end later; g2 and g4 start later
    else:
        s = np.array([0.0, w, 0.0, w])
    t = t_run()
    f = timing(t, gates(t, s=tuple(s)), VDD, VON, T_W0, NPER, T)
    big = 100 * w / T
    assert f["duty_err_pct"] == pytest.approx(big, abs=0.03)
    assert f["duty_iq_pct"] == pytest.approx(2 * big, abs=0.05)   # I mean less Q mean
    assert f[f"duty_g{1 + wide}_pct"] == pytest.approx(25 + big, abs=0.03)
    assert f[f"duty_g{2 - wide}_pct"] == pytest.approx(25 - big, abs=0.03)


@pytest.mark.parametrize("slow", [0, 3])
def test_slowest_edge_in_both_orders(slow):
    e = [20e-12] * 4
    e[slow] = 60e-12
    t = t_run()
    f = timing(t, gates(t, edges=tuple(e)), VDD, VON, T_W0, NPER, T)
    assert f["edge_ps"] == pytest.approx(60.0, abs=0.3)


def test_crossing_level_of_unequal_edges():
    # 20 ps rise against a 60 ps fall, both through V_on at once: they meet at V_on
    t = t_run()
    g = gates(t, edges=(60e-12, 20e-12, 60e-12, 20e-12))
    f = timing(t, g, VDD, VON, T_W0, NPER, T)
    assert f["cross_min_v"] == pytest.approx(VON, abs=0.01)
    assert f["cross_max_v"] == pytest.approx(VON, abs=0.01)


def test_phases_out_of_order_fail():
    t = t_run()
    g = gates(t)
    with pytest.raises(MeasError) as e:
        timing(t, [g[0], g[3], g[2], g[1]], VDD, VON, T_W0, NPER, T)
    assert e.value.code == 1


def test_stuck_gate_fails():
    t = t_run()
    g = gates(t)
    g[2] = np.zeros_like(t)
    with pytest.raises(MeasError) as e:
        timing(t, g, VDD, VON, T_W0, NPER, T)
    assert e.value.code == 1


def test_gate_that_never_reaches_90_percent_fails():
    t = t_run()
    g = gates(t)
    g[1] = np.minimum(g[1], 0.95)
    with pytest.raises(MeasError):
        timing(t, g, VDD, VON, T_W0, NPER, T)


def test_primitives():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.array([0.0, 1.0, 1.0, 0.0])
    assert list(crossings(t, x, 0.5, True)) == [0.5]
    assert list(crossings(t, x, 0.5, False)) == [2.5]
    assert time_above(t, x, 0.5, 0.0, 3.0) == pytest.approx(2.0)
    assert time_above(t, x, 0.5, 1.5, 3.0) == pytest.approx(1.0)
    with pytest.raises(MeasError):
        handovers(np.array([1.0]), np.array([]), 4.0, "x")


def test_threshold_of_known_conductance():
    t = grid(0, 10.5e-9)
    c = statics(t)
    assert threshold(c["vg_t"], c["i_th"], DVR) == pytest.approx(VT, abs=0.005)
    # half the current is half the conductance: the same threshold, not a shifted one
    assert threshold(c["vg_t"], c["i_th"] / 2, DVR) == pytest.approx(VT, abs=0.005)


def test_whole_run_known_answers(tmp_path):
    t = t_run()
    write_run(tmp_path, gates(t, edges=(40e-12,) * 4, d=(3e-12, 0, -4e-12, 0)), t)
    rc, f, err = bench(tmp_path)
    assert rc == 0, err
    assert f["r_on_ohm"] == pytest.approx(R_ON, rel=1e-3)
    assert f["c_gate_pf"] == pytest.approx(C_GATE * 1e12, rel=1e-3)
    assert f["c_line_pf"] == pytest.approx(C_LINE * 1e12, rel=1e-3)
    assert f["power_mw"] == pytest.approx(1000 * VDD * (I_GEN + I_DRV), rel=1e-6)
    assert f["power_gen_mw"] == pytest.approx(1000 * VDD * I_GEN, rel=1e-6)
    assert f["vt_v"] == pytest.approx(VT, abs=0.005)
    assert f["gap_ps"] == pytest.approx(3.0, abs=0.2)
    assert f["overlap_ps"] == pytest.approx(4.0, abs=0.2)
    assert f["edge_ps"] == pytest.approx(40.0, abs=0.3)
    assert f["en_low_max_v"] < 1e-9


def test_gate_high_while_en_low_fails_after_figures(tmp_path):
    t = t_run()
    write_run(tmp_path, gates(t), t, en_high=True)
    rc, f, err = bench(tmp_path)
    assert rc == 1
    assert f["en_low_max_v"] == pytest.approx(0.5)
    assert "en was low" in err


def test_missing_file_fails(tmp_path):
    rc, f, err = bench(tmp_path)
    assert rc != 0 and not f


@pytest.mark.parametrize("drop", ["g3", "i_ron", "vg_t"])
def test_missing_column_fails(tmp_path, drop):
    t = t_run()
    write_run(tmp_path, gates(t), t, drop=drop)
    rc, f, err = bench(tmp_path)
    assert rc != 0 and not f
    assert drop in err


def test_garbled_line_fails(tmp_path):
    t = t_run()
    write_run(tmp_path, gates(t), t, garble=True)
    rc, f, err = bench(tmp_path)
    assert rc != 0 and not f


def test_missing_parameter_fails(tmp_path):
    t = t_run()
    write_run(tmp_path, gates(t), t)
    p = Path(tmp_path, "phase.par")
    p.write_text("".join(line + "\n" for line in p.read_text().splitlines() if not line.startswith("von ")))
    rc, f, err = bench(tmp_path)
    assert rc != 0 and not f
    assert "von" in err


def test_unsettled_charge_step_fails(tmp_path):
    t = t_run()
    write_run(tmp_path, gates(t), t, par={"q_up1": 0.55e-9})
    rc, f, err = bench(tmp_path)
    assert rc != 0 and not f
