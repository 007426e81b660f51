"""Tone phasors on uneven steps and the peak fit."""

import numpy as np
import pytest

from meas.tones import GRID, peak_fit, phasor
from meas.wave import MeasError


def uneven(t0, t1, lo=1e-12, hi=15e-12, seed=1):
    """ngspice-like time points: steps drawn between lo and hi, ending exactly at t1."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(lo, hi, int(2.4 * (t1 - t0) / (lo + hi)) + 10)
    t = t0 + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t1], t1)


@pytest.mark.parametrize("f", [0.3e9, 0.84e9, 0.902e9])
def test_phasor_of_known_tone_within_0p1_percent(f):
    t = uneven(0.0, 0.6e-6)
    x = 0.3 + 0.2 * np.cos(2 * np.pi * f * t + 0.7) + 0.05 * np.cos(2 * np.pi * (f - 2e6) * t)
    p = phasor(t, x, f, 0.1e-6, 0.6e-6)
    assert abs(p - 0.2 * np.exp(0.7j)) < 1e-3 * 0.2


def bandpass(f, fp, il_db=3.0, b=14e6):
    """Single-pole bandpass shifted to fp: 1/|H|^2 is a parabola in f."""
    return 10 ** (-il_db / 20) / (1 + 1j * (f - fp) / b)


@pytest.mark.parametrize("shift", [-5.0e6, +3.0e6, -1.3e6])
def test_peak_fit_signed_offset(shift):
    f0 = 0.9e9
    f = f0 + 2e6 * np.arange(-8, 6)
    f_pk, h_pk = peak_fit(f, bandpass(f, f0 + shift))
    assert (f0 - f_pk) / 1e6 == pytest.approx(-shift / 1e6, abs=0.05)
    assert -20 * np.log10(h_pk) == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("shift", [+3.0e6, -30e6])
def test_peak_outside_the_tones_fails(shift):
    f0 = 0.9e9
    f = f0 + np.array(GRID)                  # the whole bench's grid: f0 - 18 .. f0 - 2 MHz
    with pytest.raises(MeasError) as e:
        peak_fit(f, bandpass(f, f0 + shift))
    assert e.value.code == 1 and "no peak inside its tones" in str(e.value)


def test_parabola_opening_downward_fails():
    # 1/|H|^2 = 5 - 0.1 (f - 4 MHz)^2: a maximum of 1/|H|^2, no peak of |H|
    f = 2e6 * np.arange(5)
    with pytest.raises(MeasError) as e:
        peak_fit(f, 1 / np.sqrt(5 - 0.1 * ((f - 4e6) / 1e6) ** 2))
    assert e.value.code == 1


@pytest.mark.parametrize("fc", [-10e6, -12e6])
def test_flat_response_fails(fc):
    # phases stuck: |H| flat to 0.1 % with a slight bowl whose vertex lies inside the tones
    f0 = 0.9e9
    f = f0 + np.array(GRID)
    mag = 0.9 / np.sqrt(1 + 1e-4 * ((f - f0 - fc) / 1e6) ** 2)
    with pytest.raises(MeasError) as e:
        peak_fit(f, mag)
    assert e.value.code == 1 and "stands clear" in str(e.value)


def test_narrow_enough_peak_passes_and_a_broader_one_fails():
    # single pole, tones 2 MHz apart, fit span +-4 MHz: 1/|H|^2 rises (4/b)^2 at the edge,
    # 3.3 % for b = 22 MHz (passes) and 1.0 % for b = 40 MHz (fails)
    f0 = 0.9e9
    f = f0 + np.array(GRID)
    f_pk, _ = peak_fit(f, bandpass(f, f0 - 10e6, b=22e6))
    assert (f0 - f_pk) / 1e6 == pytest.approx(10.0, abs=0.05)
    with pytest.raises(MeasError):
        peak_fit(f, bandpass(f, f0 - 10e6, b=40e6))
