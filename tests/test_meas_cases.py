"""The review cases' entry modules on synthetic run folders."""

import numpy as np
import pytest

from test_meas_benches import VDD, bench, write_par, write_wrdata

T_RST, T_RESET, T_AGAIN = 20e-9, 0.52e-6, 0.57e-6


def reset_dir(d, t_done=T_AGAIN + 1.235e-6, early=None, end=1.95e-6):
    t = np.arange(0, end, 0.2e-9)
    ck = VDD * ((t % 25e-9) < 12.5e-9)
    strobe = VDD * (((t - T_AGAIN) % 100e-9) > 75e-9) * (t > T_AGAIN) * (t < t_done)
    done = VDD * (t > t_done)
    if early is not None:
        done = np.maximum(done, VDD * ((t > early) & (t < T_RESET)))
    code = np.where(t > t_done, 30, np.where((t > T_RESET) & (t < T_AGAIN + 25e-9), 32, 40))
    bits = {f"d{k}": VDD * ((code >> k) & 1) for k in range(6)}
    write_wrdata(d / "reset_mid_cal.txt", {"time": t, "done": done, "rst_n": VDD + 0 * t,
                                           "strobe": strobe, "sclk": ck, **bits})
    write_par(d / "reset_mid_cal.par", {"vdd": VDD, "t_rst": T_RST, "t_reset": T_RESET,
                                        "t_again": T_AGAIN})
    return d


def test_reset_mid_cal_known_answers(tmp_path):
    rc, figs, err = bench("reset_mid_cal", reset_dir(tmp_path))
    assert rc == 0, err
    assert figs["done_early"] == 0 and figs["code_in_reset"] == 32 and figs["code"] == 30
    assert figs["done_us"] == pytest.approx(1.235, abs=1e-3)
    # edges at 575 ns .. 1.8 us (50), strobes at 645 ns + k 100 ns before 1.805 us (12)
    assert figs["done_edge"] == 50 and figs["decisions"] == 12


def test_reset_mid_cal_done_before_the_reset_is_flagged(tmp_path):
    rc, figs, err = bench("reset_mid_cal", reset_dir(tmp_path, early=0.3e-6))
    assert rc == 0, err
    assert figs["done_early"] == 1


def test_reset_mid_cal_no_done_fails(tmp_path):
    rc, figs, err = bench("reset_mid_cal", reset_dir(tmp_path, t_done=5e-6))
    assert rc != 0 and figs == {}


def test_reset_mid_cal_garbled_par_fails(tmp_path):
    d = reset_dir(tmp_path)
    (d / "reset_mid_cal.par").write_text("vdd 1.2\nt_rst x\n")
    rc, figs, err = bench("reset_mid_cal", d)
    assert rc == 2 and figs == {}


def cm_dir(d, tau=30e-9, final=0.0, end=0.6e-6):
    t = np.arange(0, end, 0.1e-9)
    ts = 0.2e-6
    err = 2e-3 + np.where(t < ts + 0.5e-9, 0, 40e-3 * np.exp(-(t - ts) / tau) + final * (1 - np.exp(-(t - ts) / tau)))
    ripple = 5e-3 * np.sin(2 * np.pi * 0.9e9 * t)
    write_wrdata(d / "cm_step.txt", {"time": t, "vcml": 0.3 + err + ripple, "vcm": 0.3 + 0 * t})
    write_par(d / "cm_step.par", {"t_step": ts})
    return d


@pytest.mark.parametrize("tau,want", [(20e-9, 0.070), (40e-9, 0.150)])
def test_cm_step_settling_known_answer(tmp_path, tau, want):
    # 40 mV decaying with tau; a 10 ns slice from a averages 40 (tau/10 ns)(1 - e^(-10 ns/tau))
    # e^(-a/tau): 31.5 e^(-a/tau) mV for 20 ns, 35.4 e^(-a/tau) mV for 40 ns, so the last
    # slice above 1 mV starts at 60 ns (ends 70) and at 140 ns (ends 150)
    rc, figs, err = bench("cm_step", cm_dir(tmp_path, tau=tau))
    assert rc == 0, err
    assert figs["cm_before_mv"] == pytest.approx(2.0, abs=0.05)
    assert figs["cm_final_mv"] == pytest.approx(2.0, abs=0.15)
    assert figs["cm_settle_us"] == pytest.approx(want, abs=1e-4)
    assert 25 < figs["cm_peak_mv"] < 42


def test_cm_step_not_back_fails(tmp_path):
    rc, figs, err = bench("cm_step", cm_dir(tmp_path, tau=1e-6))
    assert rc != 0 and figs == {}


def test_cm_step_missing_column_fails(tmp_path):
    d = cm_dir(tmp_path)
    write_wrdata(d / "cm_step.txt", {"time": np.arange(0, 1e-6, 1e-9), "vcml": np.zeros(1000)})
    rc, figs, err = bench("cm_step", d)
    assert rc == 2 and figs == {}
