"""meas.cgm_ref on known releases: overshoot, settling, start, a swapped start, missing inputs."""

import numpy as np
import pytest

from test_meas_benches import bench, uneven, write_par, write_wrdata

V_OP, DV = 0.44, 0.03


def first_order(t, d, tau):
    return V_OP + d * np.exp(-t / tau)


def second_order(t, d, zeta, wn):
    # released from V_OP + d at rest: overshoot exp(-pi zeta / sqrt(1 - zeta^2))
    wd = wn * np.sqrt(1 - zeta ** 2)
    env = np.exp(-zeta * wn * t)
    return V_OP + d * env * (np.cos(wd * t) + zeta * wn / wd * np.sin(wd * t))


def folder(tmp_path, hi, lo, t, par=None, off=None):
    off = first_order(t, -V_OP, 200e-9) if off is None else off
    write_wrdata(tmp_path / "cgm_ref.txt", {"time": t, "vbn_hi": hi, "vbn_lo": lo, "vbn_off": off})
    write_par(tmp_path / "cgm_ref.par", par or {"vbn_op": V_OP, "dv": DV, "t_release": 0.0})
    return bench("cgm_ref", tmp_path)


def test_known_overshoot_and_settling(tmp_path):
    t = uneven(0, 2e-6, 0.2e-9, 1e-9)
    tau, zeta, wn = 100e-9, 0.5, 2 * np.pi * 10e6
    rc, figs, err = folder(tmp_path, second_order(t, DV, zeta, wn), first_order(t, -DV, tau), t)
    assert rc == 0, err
    assert figs["overshoot_hi_pct"] == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), rel=0.01)
    assert figs["overshoot_lo_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figs["settle_lo_ns"] == pytest.approx(1e9 * tau * np.log(100), rel=0.01)
    assert figs["overshoot_pct"] == pytest.approx(16.3, abs=0.1)
    assert figs["start_ns"] == pytest.approx(200 * np.log(100), rel=0.01)
    # hi rings inside the envelope exp(-zeta wn t)/sqrt(1 - zeta^2): into 1 % by 151 ns
    bound = 1e9 * np.log(100 / np.sqrt(1 - zeta ** 2)) / (zeta * wn)
    assert 0.8 * bound < figs["settle_hi_ns"] <= bound
    assert figs["settle_ns"] == figs["settle_lo_ns"]
    assert abs(figs["return_mv"]) < 0.05        # the off copy still 26 uV short at the end


def test_off_copy_that_stays_off_fails(tmp_path):
    # the off copy never starts: it ends 440 mV from the operating point
    t = uneven(0, 2e-6, 0.2e-9, 1e-9)
    rc, figs, err = folder(tmp_path, first_order(t, DV, 1e-7), first_order(t, -DV, 1e-7), t,
                           off=np.zeros_like(t))
    assert rc == 1
    assert figs["return_off_mv"] == pytest.approx(-1e3 * V_OP, rel=1e-6)
    assert "vbn_off ends" in err


def test_swapped_start_fails(tmp_path):
    # hi starts below the operating point: hi and lo written the wrong way round
    t = uneven(0, 2e-6, 0.2e-9, 1e-9)
    rc, figs, err = folder(tmp_path, first_order(t, -DV, 100e-9), first_order(t, DV, 100e-9), t)
    assert rc != 0 and figs == {}
    assert "vbn_hi" in err


def test_other_state_fails_with_figures(tmp_path):
    # lo settles 10 mV below the operating point: a second state, printed and failed
    t = uneven(0, 2e-6, 0.2e-9, 1e-9)
    lo = V_OP - 0.01 - (DV - 0.01) * np.exp(-t / 100e-9)
    rc, figs, err = folder(tmp_path, first_order(t, DV, 100e-9), lo, t)
    assert rc == 1
    assert figs["return_lo_mv"] == pytest.approx(-10.0, abs=0.05)
    assert "vbn_lo ends" in err


def test_missing_column_and_par_fail(tmp_path):
    t = uneven(0, 2e-6, 0.2e-9, 1e-9)
    write_wrdata(tmp_path / "cgm_ref.txt", {"time": t, "vbn_hi": first_order(t, DV, 1e-7)})
    write_par(tmp_path / "cgm_ref.par", {"vbn_op": V_OP, "dv": DV, "t_release": 0.0})
    rc, figs, err = bench("cgm_ref", tmp_path)
    assert rc != 0 and figs == {} and "vbn_lo" in err
    write_wrdata(tmp_path / "cgm_ref.txt", {"time": t, "vbn_hi": first_order(t, DV, 1e-7),
                                            "vbn_lo": first_order(t, -DV, 1e-7),
                                            "vbn_off": first_order(t, -V_OP, 1e-7)})
    write_par(tmp_path / "cgm_ref.par", {"vbn_op": V_OP, "t_release": 0.0})
    rc, figs, err = bench("cgm_ref", tmp_path)
    assert rc != 0 and figs == {} and "dv" in err
