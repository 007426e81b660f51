"""Tests of the model bench's readers."""

from pathlib import Path

import numpy as np
import pytest

from model import bench

ROOT = Path(__file__).resolve().parents[1]


def test_open_loop_at_code():
    body = bench.at_code((ROOT / "benches/open_loop.sp").read_text(), 37)
    assert ".param t_en=5n t_stop=0.4034u code=37\n" in body
    assert "held t_en={t_en} code={code}" in body


@pytest.mark.parametrize("code", [-1, 64])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(bench.BenchError):
        bench.at_code((ROOT / "benches/open_loop.sp").read_text(), code)


def test_deck_without_code_parameter_fails():
    with pytest.raises(bench.BenchError):
        bench.at_code(".param t_en=5n t_stop=0.4034u\n", 37)


def phase_record(d, starts, duty=0.25, f0=1e9, vdd=1.2):
    """Trapezoid gates with 10 ps edges, gate k on from starts[k] (periods) for duty."""
    T = 1 / f0
    t = np.arange(0, 6 * T, 1e-12)
    cols = {"time": t}
    for k, s in enumerate(starts):
        ph = ((t / T - s) % 1.0) * T                 # time since this gate's rise
        up = np.clip(ph / 10e-12, 0, 1)
        down = np.clip((ph - duty * T) / 10e-12, 0, 1)
        cols[f"g{k + 1}"] = vdd * (up - down)
    names = list(cols)
    rows = np.column_stack([cols[n] for n in names])
    (d / "phase.txt").write_text(" ".join(names) + "\n"
                                 + "\n".join(" ".join(f"{v:.9e}" for v in r) for r in rows) + "\n")
    (d / "phase.par").write_text(f"f0 {f0}\nvon 0.6\nt_w0 {2 * T}\n")


def test_gate_windows_known_answer(tmp_path):
    phase_record(tmp_path, [0.0, 0.25, 0.52, 0.75])
    w = bench.gate_windows(tmp_path)
    assert w[0][0] == pytest.approx(0.0, abs=1e-3)
    assert w[2][0] == pytest.approx(0.52, abs=1e-3)
    assert w[2][1] - w[2][0] == pytest.approx(0.25, abs=1e-3)
    assert w[3][1] == pytest.approx(1.0, abs=1e-3)


def test_gate_windows_missing_record_fails(tmp_path):
    with pytest.raises((bench.BenchError, OSError, bench.MeasError)):
        bench.gate_windows(tmp_path)


def slices(tmp_path, rows):
    p = tmp_path / "slices.txt"
    p.write_text("code g_ss g_ls g_o\n" + "\n".join(" ".join(str(v) for v in r) for r in rows) + "\n")
    return p


def good_rows():
    return [(c, 2.5e-4 + 4e-6 * c, 2.4e-4 + 4e-6 * c, 2e-5) for c in range(64)]


def test_slice_table_reads_64_codes(tmp_path):
    assert bench.slice_table(slices(tmp_path, good_rows()))[26, 1] == pytest.approx(2.5e-4 + 104e-6)


@pytest.mark.parametrize("bad", ["short", "falling", "nan"])
def test_slice_table_bad_fails(tmp_path, bad):
    rows = good_rows()
    if bad == "short":
        rows = rows[:60]
    elif bad == "falling":
        rows[40] = (40, 1e-4, 1e-4, 2e-5)
    else:
        rows[5] = (5, float("nan"), 1e-4, 2e-5)
    with pytest.raises((bench.BenchError, ValueError)):
        bench.slice_table(slices(tmp_path, rows))


def test_numbers_missing_or_garbled_fails(tmp_path):
    p = tmp_path / "caps.txt"
    p.write_text("c_bb 9.8e-11\n")
    with pytest.raises(bench.BenchError):
        bench.numbers(p, ["c_bb", "c_c"])
    p.write_text("c_bb 9.8e-11\nc_c zero\n")
    with pytest.raises(bench.BenchError):
        bench.numbers(p, ["c_bb", "c_c"])


def maxwell(ground, pairs):
    """A capacitance matrix over bench.CORE from ground capacitances and couplings."""
    M = np.diag([ground[n] for n in bench.CORE]).astype(float)
    for a, b, c in pairs:
        i, j = bench.CORE.index(a), bench.CORE.index(b)
        M[i, i] += c
        M[j, j] += c
        M[i, j] -= c
        M[j, i] -= c
    return M


def test_split_caps_known_answer():
    ground = dict(rfp=0.34e-12, rfn=0.36e-12, b1=99e-12, b2=99.5e-12, b3=100e-12, b4=100.5e-12,
                  cp=0.5e-12, cn=0.6e-12)
    M = maxwell(ground, [("b1", "b3", 1.1e-12), ("rfp", "b2", 19e-15)])
    # a lagging transconductance shows as an antisymmetric part, which is left out
    M[2, 5] += 0.1e-12
    M[5, 2] -= 0.1e-12
    got = bench.split_caps(M)
    assert got["c_line"] == pytest.approx(0.35e-12)
    assert got["c_c"] == pytest.approx(0.55e-12)
    assert got["c_bb"] == pytest.approx((99e-12, 99.5e-12, 100e-12, 100.5e-12))
    x = {(a, b): c for a, b, c in got["c_x"]}
    assert x[(bench.NODES[2], bench.NODES[4])] == pytest.approx(1.1e-12)
    assert x[(bench.NODES[0], bench.NODES[3])] == pytest.approx(19e-15)
    assert abs(x.get((bench.NODES[2], bench.NODES[5]), 0.0)) < 1e-18


def test_split_caps_out_of_reason_fails():
    ground = dict(rfp=0.34e-12, rfn=0.36e-12, b1=1e-12, b2=1e-12, b3=1e-12, b4=1e-12,
                  cp=0.5e-12, cn=0.6e-12)
    with pytest.raises(bench.BenchError):
        bench.split_caps(maxwell(ground, []))


def test_floating_pairs_pass_the_guard_on_their_differential_capacitance():
    # C_g 13 pF a node, C_f 43 pF between opposite nodes: 13 + 2 x 43 = 99 pF differential
    ground = dict(rfp=0.34e-12, rfn=0.36e-12, b1=13e-12, b2=13e-12, b3=13e-12, b4=14e-12,
                  cp=0.5e-12, cn=0.6e-12)
    M = maxwell(ground, [("b1", "b3", 43e-12), ("b2", "b4", 43e-12)])
    got = bench.split_caps(M)
    assert got["c_bb"] == pytest.approx((13e-12, 13e-12, 13e-12, 14e-12))
    assert bench.diff_caps(M) == pytest.approx((99e-12, 99e-12, 99e-12, 100e-12))


def test_floating_pairs_on_the_wrong_nodes_fail_the_guard():
    # the same C_f between b1 and b2 (adjacent paths) gives b1..b4 no differential 100 pF
    ground = dict(rfp=0.34e-12, rfn=0.36e-12, b1=13e-12, b2=13e-12, b3=13e-12, b4=13e-12,
                  cp=0.5e-12, cn=0.6e-12)
    with pytest.raises(bench.BenchError):
        bench.split_caps(maxwell(ground, [("b1", "b2", 43e-12), ("b3", "b4", 43e-12)]))


def loop_record(f_ref=40e6, periods=12, v_rep=0.09, sag=0.003, lag=-0.002, vdd=1.2):
    """balance_loop.txt's columns: ck1 high in the first half of each clkref period, ck2 in
    the second; the feed recovers linearly by 2 sag over each period from a dip at ck1's
    rise, so that it reads v_rep - sag where ck1 falls and v_rep + sag where ck2 falls."""
    T = 1 / f_ref
    t = np.linspace(0, periods * T, periods * 400 + 1)
    ph = (t % T) / T
    ck1 = np.where(ph < 0.48, vdd, 0.0)
    ck2 = np.where((ph >= 0.5) & (ph < 0.98), vdd, 0.0)
    feed = v_rep - 2 * sag + 2 * sag * ph
    out = 0.004 * np.sin(2 * np.pi * ph)
    return {"time": t, "ck1": ck1, "ck2": ck2, "v_rep": np.full_like(t, v_rep),
            "v_feed": feed, "v_out": out, "v_held": out + lag}


def test_loop_balance_known_answer():
    got = bench.loop_balance(loop_record(), 0.0, 12 / 40e6)
    assert got["v_rep"] == pytest.approx(0.09, rel=1e-6)
    # ck1 falls at 0.48 T, where the feed has made up 0.48 of its dip
    assert got["v_sc"] == pytest.approx(0.09 - 0.006 + 0.006 * 0.48, abs=2e-5)
    assert got["lag"] == pytest.approx(-0.002, abs=1e-6)


def test_loop_balance_reads_the_feed_where_ck1_falls_not_where_it_rises():
    # the same record with ck1 high in the second half: its fall now comes at the period's end
    rec = loop_record()
    ph = (rec["time"] % 25e-9) / 25e-9
    rec["ck1"] = np.where((ph >= 0.5) & (ph < 0.98), 1.2, 0.0)
    got = bench.loop_balance(rec, 0.0, 12 / 40e6)
    assert got["v_sc"] == pytest.approx(0.09 - 0.006 + 0.006 * 0.98, abs=2e-5)


def test_loop_balance_missing_column_or_short_window_fails():
    rec = loop_record()
    del rec["v_held"]
    with pytest.raises(bench.BenchError):
        bench.loop_balance(rec, 0.0, 12 / 40e6)
    with pytest.raises(bench.BenchError):
        bench.loop_balance(loop_record(), 0.0, 1.5 / 40e6)
