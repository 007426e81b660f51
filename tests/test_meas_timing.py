"""Done crossing, settling, window power and phase margin on known signals."""

import numpy as np
import pytest

from meas.loop import phase_margin
from meas.power import power_mw, window_mean
from meas.timing import rising_crossing, settle_time
from meas.wave import MeasError


def test_done_crossing_on_known_edge():
    # low, a glitch before t_rst, then a 30 ps edge from 0 to 1.2 V starting at 1 us
    t = np.array([0, 10e-9, 11e-9, 12e-9, 1e-6, 1e-6 + 30e-12, 2e-6])
    x = np.array([0, 0, 1.2, 0, 0, 1.2, 1.2])
    assert rising_crossing(t, x, 0.6, 20e-9) == pytest.approx(1e-6 + 15e-12, abs=1e-15)
    assert rising_crossing(t, np.zeros_like(t), 0.6, 20e-9) is None


def test_window_mean_is_time_weighted():
    # 3 mA for 0.25 us on 2 ps steps, then 5 mA for 0.25 us on 20 ps steps:
    # mean 4 mA (a plain sample mean would give about 3.2 mA)
    a = np.arange(0, 0.25e-6, 2e-12)
    b = np.arange(0.25e-6, 0.5e-6 + 1e-15, 20e-12)
    t = np.concatenate((a, b))
    i = np.where(t < 0.25e-6, 3e-3, 5e-3)
    i[len(a)] = 3e-3                       # the step sits on one point
    assert window_mean(t, i, 0, 0.5e-6) == pytest.approx(4e-3, rel=1e-4)
    assert power_mw(t, i, 1.2, 0, 0.5e-6) == pytest.approx(4.8, rel=1e-4)


def test_settle_of_known_exponential():
    tau, t_r = 0.1e-6, 1e-6
    t = np.linspace(0, 5e-6, 20001)
    x = np.where(t < t_r, 0.0, 0.6 * (1 - np.exp(-(t - t_r) / tau)))
    ts, final = settle_time(t, x, t_r)
    assert final == pytest.approx(0.6, rel=1e-6)
    assert ts == pytest.approx(tau * np.log(100), rel=0.01)   # 0.46 us


def two_pole(pm_deg, fc=10e6, p1=1e3):
    """L = A0 / ((1 + s/p1)(1 + s/p2)) with |L| = 1 at fc and the given margin there."""
    p2 = fc / np.tan(np.radians(180 - pm_deg - np.degrees(np.arctan(fc / p1))))
    a0 = np.sqrt((1 + (fc / p1) ** 2) * (1 + (fc / p2) ** 2))
    f = np.logspace(1, 10, 9 * 40 + 1)
    return f, a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


@pytest.mark.parametrize("pm", [45.0, 60.0])
def test_phase_margin_of_two_pole_loop(pm):
    f, L = two_pole(pm)
    got, fc = phase_margin(f, L)
    assert got == pytest.approx(pm, abs=0.5)
    assert fc == pytest.approx(10e6, rel=0.02)


def test_wrong_sign_loop_has_no_margin():
    f, L = two_pole(60.0)
    # arg(-L) starts at -180 deg, so the 60 deg loop of the wrong sign reads -120 deg
    got, _ = phase_margin(f, -L)
    assert got == pytest.approx(-120.0, abs=0.5)


def test_no_unity_crossing_fails():
    f, L = two_pole(60.0)
    with pytest.raises(MeasError) as e:
        phase_margin(f, L * 1e-9)
    assert e.value.code == 1
