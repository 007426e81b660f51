"""4-path filter, exact piecewise-linear solution."""

from dataclasses import dataclass, field

import numpy as np
from numpy.linalg import solve


@dataclass
class Fixture:
    """One side of the benches' surroundings: source, coupling and the LNA's gate input."""
    r_s: float = 50.0
    c_s: float = 1e-9
    c_g: float = 0.3e-12
    c_l: float = 20e-12
    r_l: float = 5e3


@dataclass
class Filter:
    f0: float
    g_m: float                          # one shift cell, S
    c_bb: tuple = (100e-12,) * 4        # b1..b4
    r_on: float = 7.0                   # RF switch
    c_line: float = 0.0                 # each RF line beyond the LNA gate: switches, wire
    c_c: float = 0.0                    # each compensation node; 0: none
    r_on_c: float = 58.0                # compensation switch
    g_o: float = 0.0                    # a cell's output conductance at each output, S
    # capacitance between two of the nodes below, beyond the ones to ground above:
    # ((node, node, C), ...), e.g. the drawn core's wiring and the cells' overlaps
    c_x: tuple = ()
    # gate k's on-interval in periods of f0 (start, end); end may pass 1
    gates: tuple = ((0.0, 0.25), (0.25, 0.5), (0.5, 0.75), (0.75, 1.0))
    fixture: Fixture = field(default_factory=Fixture)


# node numbers
SP, RFP, LP, SN, RFN, LN = range(6)
B = (6, 7, 8, 9)
CP, CN = 10, 11

# RF switches: rfp-b_k and rfn-b_k+2 in phase k
RF_SWITCHES = [(RFP, B[k], k) for k in range(4)] + [(RFN, B[(k + 2) % 4], k) for k in range(4)]
# compensation nodes in reverse order: cp onto b1 b4 b3 b2, cn onto b3 b2 b1 b4
COMP_SWITCHES = ([(CP, B[i], k) for k, i in enumerate((0, 3, 2, 1))]
                 + [(CN, B[i], k) for k, i in enumerate((2, 1, 0, 3))])
# shift cells (inp, inn, outp, outn): I (b4, b2) -> (b1, b3); Q (b1, b3) -> (b2, b4)
CELLS = [(B[3], B[1], B[0], B[2]), (B[0], B[2], B[1], B[3])]


def on_sets(gates):
    """Breakpoints in [0, 1] and, for each interval between them, which gates conduct."""
    pts = {0.0, 1.0}
    for a, b in gates:
        pts.update((a % 1.0, b % 1.0))
    pts = sorted(pts)
    spans = []
    for t0, t1 in zip(pts[:-1], pts[1:]):
        if t1 - t0 < 1e-12:
            continue
        mid = 0.5 * (t0 + t1)
        on = tuple(k for k, (a, b) in enumerate(gates) if (mid - a) % 1.0 < (b - a))
        spans.append((t1 - t0, on))
    return spans


class Network:
    """Nodal matrices C dv/dt = -G(t) v + u e(t), e the differential source EMF."""

    def __init__(self, flt: Filter):
        self.flt = flt
        fx = flt.fixture
        n = 12 if flt.c_c > 0 else 10
        self.n = n
        C = np.zeros((n, n))
        G = np.zeros((n, n))
        u = np.zeros(n)

        def cap(a, b, c):
            C[a, a] += c
            if b is not None:
                C[b, b] += c
                C[a, b] -= c
                C[b, a] -= c

        def cond(M, a, b, g):
            M[a, a] += g
            if b is not None:
                M[b, b] += g
                M[a, b] -= g
                M[b, a] -= g

        for s, r, l, sign in ((SP, RFP, LP, 1.0), (SN, RFN, LN, -1.0)):
            cond(G, s, None, 1.0 / fx.r_s)
            u[s] = sign / fx.r_s
            cap(s, r, fx.c_s)
            cap(r, None, fx.c_g + flt.c_line)
            cap(r, l, fx.c_l)
            cond(G, l, None, 1.0 / fx.r_l)
        for k, b in enumerate(B):
            cap(b, None, flt.c_bb[k])
            cond(G, b, None, flt.g_o)
        # i(outp) = +G_m/2 (v_inp - v_inn), i(outn) = -G_m/2 (v_inp - v_inn)
        for inp, inn, outp, outn in CELLS:
            for out, sgn in ((outp, 1.0), (outn, -1.0)):
                G[out, inp] -= sgn * flt.g_m / 2
                G[out, inn] += sgn * flt.g_m / 2
        if flt.c_c > 0:
            cap(CP, None, flt.c_c)
            cap(CN, None, flt.c_c)
        for a, b, c in flt.c_x:
            if max(a, b) >= n:
                raise ValueError("a coupling to a compensation node, with no C_c")
            cap(a, b, c)
        self.C, self.G0, self.u = C, G, u
        self.spans = []
        for frac, on in on_sets(flt.gates):
            Gk = G.copy()
            for a, b, k in RF_SWITCHES:
                if k in on:
                    cond(Gk, a, b, 1.0 / flt.r_on)
            if flt.c_c > 0:
                for a, b, k in COMP_SWITCHES:
                    if k in on:
                        cond(Gk, a, b, 1.0 / flt.r_on_c)
            self.spans.append((frac / flt.f0, Gk))

        # each span in the eigenbasis of its own A = -C^-1 G: the frequency only shifts the
        # eigenvalues, so a response costs a few small products
        Ci = np.linalg.inv(C)
        self.modes = []
        for tau, Gk in self.spans:
            lam, V = np.linalg.eig(-Ci @ Gk)
            if np.linalg.cond(V) > 1e10:
                raise ValueError("a span's network is not diagonalisable")
            Vi = np.linalg.inv(V)
            self.modes.append((tau, lam, V, Vi, Vi @ (Ci @ u)))

    def response(self, f):
        """Differential LNA voltage (lp - ln) at f for a unit differential EMF at f.

        x = e^{jwt} p(t) with p periodic; in span k, y = V^-1 p obeys y' = mu y + beta,
        mu = lambda - jw, and the component of x at f is the mean of p over the period.
        """
        n, w = self.n, 2 * np.pi * f
        steps = []
        for tau, lam, V, Vi, beta in self.modes:
            mu = lam - 1j * w
            e = np.exp(mu * tau)
            g = (e - 1) / mu                   # integral of e^{mu s} over the span
            steps.append((V * e @ Vi, V @ (g * beta), V * g @ Vi, V @ ((g - tau) / mu * beta)))
        Phi, c = np.eye(n, dtype=complex), np.zeros(n, dtype=complex)
        for E, q, _, _ in steps:
            Phi, c = E @ Phi, E @ c + q
        p = solve(np.eye(n) - Phi, c)          # periodic start
        area = np.zeros(n, dtype=complex)
        for E, q, Wp, Wq in steps:
            area += Wp @ p + Wq
            p = E @ p + q
        mean = area * self.flt.f0
        return mean[LP] - mean[LN]


def thru(f, fx: Fixture):
    """The thru arm: the same source and LNA input with no filter, differential."""
    s = 2j * np.pi * f
    z_l = 1 / (s * fx.c_l) + fx.r_l
    z_sh = 1 / (s * fx.c_g + 1 / z_l)
    v_line = z_sh / (fx.r_s + 1 / (s * fx.c_s) + z_sh)
    return 2 * v_line * fx.r_l / z_l


def transfer(flt: Filter, freqs):
    net = Network(flt)
    return np.array([net.response(f) / thru(f, flt.fixture) for f in freqs])


def figures(flt: Filter, span=15e6, step=0.25e6, far=-60e6):
    """offset_mhz (peak below f0, positive), insertion_loss_db, atten_60mhz_db."""
    net = Network(flt)
    h = lambda f: abs(net.response(f) / thru(f, flt.fixture))
    grid = flt.f0 + np.arange(-span, span + step / 2, step)
    mags = np.array([h(f) for f in grid])
    k = int(np.argmax(mags))
    if k in (0, len(grid) - 1):
        raise ValueError("no peak inside the span")
    # golden-section search about the best grid point
    a, b = grid[k - 1], grid[k + 1]
    g = (np.sqrt(5) - 1) / 2
    c, d = b - g * (b - a), a + g * (b - a)
    hc, hd = h(c), h(d)
    for _ in range(40):
        if hc > hd:
            b, d, hd = d, c, hc
            c = b - g * (b - a)
            hc = h(c)
        else:
            a, c, hc = c, d, hd
            d = a + g * (b - a)
            hd = h(d)
    f_pk = 0.5 * (a + b)
    h_pk = h(f_pk)
    return {"offset_mhz": (flt.f0 - f_pk) / 1e6,
            "insertion_loss_db": -20 * np.log10(h_pk),
            "atten_60mhz_db": 20 * np.log10(h_pk / h(flt.f0 + far))}
