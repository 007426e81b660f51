"""Tone phasors on uneven steps and the peak fit."""

import numpy as np
import pytest

from meas.tones import FAR, GRID, TONE_WINDOW, filter_figures, peak_fit, phasor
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
    f = f0 + np.array(GRID)                  # the whole bench's grid: f0 - 18 .. f0 - 3 MHz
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
    # single pole at f0 - 10 MHz, tones 3 MHz apart: the fit's farthest tone (f0 - 3 MHz)
    # lies 7 MHz from the vertex, so 1/|H|^2 rises (7/b)^2 there: 10 % for b = 22 MHz
    # (passes) and 1.4 % for b = 60 MHz (fails)
    f0 = 0.9e9
    f = f0 + np.array(GRID)
    f_pk, _ = peak_fit(f, bandpass(f, f0 - 10e6, b=22e6))
    assert (f0 - f_pk) / 1e6 == pytest.approx(10.0, abs=0.05)
    with pytest.raises(MeasError):
        peak_fit(f, bandpass(f, f0 - 10e6, b=60e6))


def skirt(f, fp, b=14e6, floor=0.12):
    """Shifted single pole on a flat floor (the switch resistance's skirt): 1/|H|^2 is no
    parabola, so the fit's own error shows."""
    return 0.8 / (1 + 1j * (f - fp) / b) + floor


def true_peak(fp):
    f = fp + np.linspace(-3e6, 3e6, 600001)
    h = np.abs(skirt(f, fp))
    return f[np.argmax(h)], h.max()


def synth(f0, fp, t_stop, offset_v=2e-3):
    """The bench's multitone: thru arm and filtered output on uneven steps, with a DC
    offset mixed up to f0 at the output."""
    t = uneven(t_stop - 1.2 * TONE_WINDOW, t_stop, lo=2e-12, hi=20e-12)
    freqs = [f0 + d for d in GRID] + [f0 + FAR]
    ph = [0.3 * k for k in range(len(freqs))]
    thru = sum(2e-3 * np.sin(2 * np.pi * f * t + p) for f, p in zip(freqs, ph))
    out = sum(2e-3 * np.abs(skirt(f, fp)) * np.sin(2 * np.pi * f * t + p + np.angle(skirt(f, fp)))
              for f, p in zip(freqs, ph))
    out = out + offset_v * np.cos(2 * np.pi * f0 * t)
    return t, out, thru


@pytest.mark.parametrize("below", [3.5e6, 4.25e6, 5.0e6, 5.75e6, 6.5e6])
def test_known_peak_and_attenuation_at_the_bench_grid(below):
    # the bench's window and tones, a known response: peak within 0.05 MHz, the far tone's
    # attenuation within 0.2 dB
    f0 = 0.9e9
    t_stop = 1.6834e-6
    t, out, thru = synth(f0, f0 - below, t_stop)
    fig = filter_figures(t, out, thru, f0, t_stop, "known")
    f_pk, h_pk = true_peak(f0 - below)
    assert fig["offset_mhz"] == pytest.approx((f0 - f_pk) / 1e6, abs=0.05)
    atten = 20 * np.log10(h_pk / np.abs(skirt(f0 + FAR, f0 - below)))
    assert fig["atten_60mhz_db"] == pytest.approx(atten, abs=0.2)
    assert fig["insertion_loss_db"] == pytest.approx(-20 * np.log10(h_pk), abs=0.1)


def test_sign_of_the_offset_follows_the_peak():
    f0 = 0.3e9
    t_stop = 1.6834e-6
    lo = filter_figures(*synth(f0, f0 - 6.0e6, t_stop), f0, t_stop)["offset_mhz"]
    hi = filter_figures(*synth(f0, f0 - 4.0e6, t_stop), f0, t_stop)["offset_mhz"]
    assert lo > 5.5 and hi < 4.5


def test_f0_off_the_grid_fails():
    # f0 = 0.35 GHz is no multiple of 3 MHz: a component at f0 would leak into the tones
    f0 = 0.35e9
    t_stop = 1.6834e-6
    t, out, thru = synth(f0, f0 - 5e6, t_stop)
    with pytest.raises(MeasError):
        filter_figures(t, out, thru, f0, t_stop)
