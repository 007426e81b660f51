"""Phase margin of a loop gain L from an AC sweep; closed loop = 1/(1 + L).

PM = 180 deg + arg L where |L| crosses 1, arg unwrapped from the lowest frequency.
The lowest-frequency angle is taken in (-270, +90] deg: a loop of the right sign starts
near 0 deg (or -90 deg with an integrator); one of the wrong sign (L near -|L|) then
reads near 0 deg of margin, never near 360.
"""

import numpy as np

from .wave import MeasError


def phase_margin(f, L, what="loop"):
    """Worst phase margin in degrees over every unity crossing of |L|; (pm, f_cross)."""
    f = np.asarray(f, float)
    L = np.asarray(L, complex)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasError(f"{what}: frequencies must be positive and rising")
    if np.any(L == 0):
        raise MeasError(f"{what}: loop gain is zero at some frequency")
    ph = np.degrees(np.unwrap(np.angle(L)))
    start = ph[0] - 360 if ph[0] > 90 else ph[0]
    ph += start - ph[0]
    s = np.log(np.abs(L))
    cross = np.nonzero(((s[:-1] > 0) & (s[1:] <= 0)) | ((s[:-1] < 0) & (s[1:] >= 0)))[0]
    if cross.size == 0:
        raise MeasError(f"{what}: |L| never crosses 1 in {f[0]:.4g}..{f[-1]:.4g} Hz", code=1)
    best = None
    for i in cross:
        u = s[i] / (s[i] - s[i + 1])
        pm = 180 + ph[i] + u * (ph[i + 1] - ph[i])
        fc = float(np.exp(np.log(f[i]) + u * (np.log(f[i + 1]) - np.log(f[i]))))
        if best is None or pm < best[0]:
            best = (float(pm), fc)
    return best
