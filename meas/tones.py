"""Multitone phasors on uneven time points, and the passband peak fit.

Phasor of x at f over [t0, t1]: (2/T) * integral x(t) exp(-j 2 pi f t) dt, integrated
exactly for x linear between ngspice's points (a fine-grid linear interpolation taken
to its limit), so uneven steps cost nothing beyond the linear interpolation itself.
At one frequency that interpolation acts alike on vout and vthru (the same time
points), so it largely cancels in H = out/thru.
"""

import numpy as np

from .wave import MeasError, clip

TONE_WINDOW = 1e-6 / 3        # s: the last 1/3 us of the record, a 3 MHz grid
GRID = [3e6 * k for k in range(-6, 0)]   # Hz from f0: f0 + 3k MHz, k = -6..-1 (none at f0)
FAR = -60e6                   # Hz from f0: the attenuation tone
FIT_TONES = 5                 # tones in the peak fit: the largest |H| and its 4 nearest
PEAK_RISE = 0.02              # 1/|H|^2 must rise by 2 % (0.09 dB) from the vertex to the
                              # highest tone of the fit, or no peak stands clear of the rest


def phasor(t, x, f, t0, t1, what="signal"):
    """Complex amplitude of the tone at f: x = A cos(2 pi f t + p) gives A exp(jp)."""
    tw, xw = clip(t, x, t0, t1, what)
    h = np.diff(tw)
    a = -2j * np.pi * f * h
    # With x = xa (1 - u) + xb u on a step, u in [0, 1]:
    # integral = h exp(-j w ta) (xa * A + xb * B), A = int (1-u) e^(a u), B = int u e^(a u).
    with np.errstate(divide="ignore", invalid="ignore"):
        e = np.exp(a)
        b_ = e / a - (e - 1) / a**2
        a_ = (e - 1) / a - b_
    small = np.abs(a) < 0.05    # series: no cancellation for short steps
    s = a[small]
    b_[small] = 1 / 2 + s / 3 + s**2 / 8 + s**3 / 30 + s**4 / 144
    a_[small] = 1 / 2 + s / 6 + s**2 / 24 + s**3 / 120 + s**4 / 720
    rot = np.exp(-2j * np.pi * f * tw[:-1])
    integral = np.sum(h * rot * (xw[:-1] * a_ + xw[1:] * b_))
    return complex(2 * integral / (tw[-1] - tw[0]))


def check_whole_periods(freqs, T, what):
    """The window must hold a whole number of periods of every tone (no leakage)."""
    for f in freqs:
        n = f * T
        if abs(n - round(n)) > 1e-3:
            raise MeasError(f"{what}: window {T:.6g} s holds {n:.4f} periods of {f:.6g} Hz, "
                            "not a whole number")


def peak_fit(f, H):
    """Peak of |H| from a least-squares parabola of 1/|H|^2 in f.

    Uses the tone with the largest |H| and its nearest neighbours (FIT_TONES in all).
    Returns (f_pk, |H_pk|). Fails (code 1) unless the parabola opens upward with its
    vertex inside the span of the tones used, and the tones used fall by PEAK_RISE or more
    (in 1/|H|^2) from the vertex: on a flat response the vertex is only noise."""
    f = np.asarray(f, float)
    mag = np.abs(np.asarray(H))
    if len(f) < 3:
        raise MeasError("peak fit needs three tones or more")
    i = int(np.argmax(mag))
    use = np.sort(np.argsort(np.abs(f - f[i]), kind="stable")[:FIT_TONES])
    x = (f[use] - f[i]) / 1e6          # MHz about the largest tone
    y = 1 / mag[use] ** 2
    a, b, c = np.polyfit(x, y, 2)
    if not a > 0:
        raise MeasError("no peak inside its tones (1/|H|^2 does not open upward)", code=1)
    xv = -b / (2 * a)
    yv = c - b * b / (4 * a)
    if not yv > 0:
        raise MeasError("no peak inside its tones (vertex value not positive)", code=1)
    if not x.min() <= xv <= x.max():
        raise MeasError(f"no peak inside its tones (vertex at {f[i] + xv * 1e6:.6g} Hz, tones "
                        f"{f[use].min():.6g}..{f[use].max():.6g} Hz)", code=1)
    rise = y.max() / yv - 1
    if not rise >= PEAK_RISE:
        raise MeasError(f"no peak stands clear of its tones (1/|H|^2 rises {100 * rise:.3g} % "
                        f"across them, at least {100 * PEAK_RISE:g} % wanted)", code=1)
    return float(f[i] + xv * 1e6), float(1 / np.sqrt(yv))


def filter_figures(t, vout, vthru, f0, t_stop, what="filter"):
    """offset_mhz, insertion_loss_db, atten_60mhz_db from the tones in the last window.

    f0 itself must lie on the grid too: the cells' offsets land there after the mixing,
    and only a whole number of its periods keeps them out of the tones."""
    t0, t1 = t_stop - TONE_WINDOW, t_stop
    freqs = [f0 + d for d in GRID]
    far = f0 + FAR
    check_whole_periods([f0] + freqs + [far], TONE_WINDOW, what)
    H = []
    for f in freqs + [far]:
        th = phasor(t, vthru, f, t0, t1, what + " vthru")
        if not abs(th) > 1e-9:
            raise MeasError(f"{what}: the thru arm carries no tone at {f:.6g} Hz")
        H.append(phasor(t, vout, f, t0, t1, what + " vout") / th)
    f_pk, h_pk = peak_fit(freqs, H[:-1])
    return {
        "offset_mhz": (f0 - f_pk) / 1e6,
        "insertion_loss_db": -20 * np.log10(h_pk),
        "atten_60mhz_db": 20 * np.log10(h_pk / abs(H[-1])),
    }
