"""Figures of the loop runs (numpy), from the per-cycle phase error e (cycles) that
model/run.py reads off the DCO's phase: e = time from the last ckv rise to REF in DCO
periods, less the lock point 1/2, unwrapped.

A REF step of s cycles at cycle 1 is the input x_k = s u(k - 1); e jumps by s and the
DCO's phase o_k = x_k - (e_k - e_0) follows it. The closed-loop phase transfer is
    H(f) = sum_k h_k exp(-j 2 pi f k / f_ref),   h_k = (o_k - o_(k-1)) / s,
and the bandwidth is the lowest f where |H| falls to 1/sqrt(2) (-3 dB).

That sum over a few hundred cycles also sums the locked loop's own wander (the fine
code's LSB toggles against the TDC's steps, a few hundredths of a cycle over tens of
cycles), which moves |H| near the crossing by tens of per cent from one run to the
next. bandwidth_fitted instead fits the linear loop (model/loop_linear.py: PI filter,
the delay as built) to the mean normalised step response by least squares over alpha
and rho, and takes the -3 dB point of the fitted closed loop: the same transfer, read
through a model that has no wander.
"""
import math

import numpy as np

import loop_linear

FINE_MID = 511.5
FINE_RANGE = 1023.0


def step_response(e, s):
    """o_k / s for k = 0..n-1 from e (e[0] the cycle before the step, e[1] the first after)."""
    e = np.asarray(e, float)
    if e.ndim != 1 or len(e) < 3:
        raise ValueError("need the cycle before the step and at least two after")
    if not np.all(np.isfinite(e)):
        raise ValueError("e holds a non-finite value")
    if s == 0:
        raise ValueError("zero step")
    x = np.where(np.arange(len(e)) >= 1, s, 0.0)
    return (x - (e - e[0])) / s


def transfer(h, f, f_ref):
    k = np.arange(len(h))
    return np.array([np.sum(h * np.exp(-2j * np.pi * fi * k / f_ref)) for fi in np.atleast_1d(f)])


def bandwidth_from_steps(e, s, starts, n, f_ref, settled_tol=0.1):
    """-3 dB bandwidth (Hz) of the closed-loop phase transfer from one or more REF steps in
    one run: e the whole run's error, starts the index of the first cycle after each step
    (the steps alternate s, -s, s, ...), n cycles of each response used. The impulse
    responses are averaged. Raises when a response is cut short, has not settled
    (|H(0) - 1| > settled_tol) or never falls to -3 dB below f_ref / 2."""
    e = np.asarray(e, float)
    hs = []
    for i, k0 in enumerate(starts):
        if k0 < 1 or k0 + n > len(e):
            raise ValueError(f"the step at {k0} has fewer than {n} cycles after it")
        si = s if i % 2 == 0 else -s
        o = step_response(e[k0 - 1:k0 + n], si)
        hs.append(np.diff(o))
    h = np.mean(hs, axis=0)
    h0 = float(np.sum(h))
    if abs(h0 - 1.0) > settled_tol:
        raise ValueError(f"the step response has not settled (H(0) = {h0:.3f})")
    f = np.linspace(f_ref / 2000, f_ref / 2, 4000)
    mag = np.abs(transfer(h, f, f_ref))
    below = np.where(mag < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("|H| stays above -3 dB up to f_ref / 2")
    i = below[0]
    if i == 0:
        raise ValueError("|H| is below -3 dB at the lowest frequency")
    # linear between the two grid points around the crossing
    m0, m1 = mag[i - 1], mag[i]
    return float(f[i - 1] + (m0 - 1 / math.sqrt(2)) / (m0 - m1) * (f[i] - f[i - 1]))


ALPHA_GRID = np.arange(0.02, 0.40, 0.002)
RHO_GRID = np.geomspace(1 / 128, 1 / 8, 25)


def mean_step(e, s, starts, n):
    """The mean of the normalised step responses (e_k - e_before) / s_i over n cycles from
    each start (the first cycle after a step; the steps alternate s, -s, s, ...)."""
    e = np.asarray(e, float)
    if not np.all(np.isfinite(e)) or s == 0:
        raise ValueError("e holds a non-finite value, or the step is zero")
    ys = []
    for i, k0 in enumerate(starts):
        if k0 < 1 or k0 + n > len(e):
            raise ValueError(f"the step at {k0} has fewer than {n} cycles after it")
        ys.append((e[k0:k0 + n] - e[k0 - 1]) / (s if i % 2 == 0 else -s))
    if not ys:
        raise ValueError("no step")
    return np.mean(ys, axis=0)


def bandwidth_fitted(e, s, starts, n, delay, integ_lag, f_ref, alphas=ALPHA_GRID, rhos=RHO_GRID):
    """-3 dB bandwidth (Hz) of the linear loop (delay in REF cycles, the integrator
    integ_lag cycles behind) whose step response fits the mean normalised step response
    best (least squares over n cycles, alpha and rho on their grids). Returns (bandwidth,
    alpha, rho, rms residual). Raises when the best fit lies on a grid's edge."""
    y = mean_step(e, s, starts, n)
    best = None
    for rho in rhos:
        for a in alphas:
            c = float(np.sum((loop_linear.closed_loop(a, rho, delay, integ_lag=integ_lag).step(n) - y) ** 2))
            if best is None or c < best[0]:
                best = (c, a, rho)
    c, a, rho = best
    if a in (alphas[0], alphas[-1]) or rho in (rhos[0], rhos[-1]):
        raise ValueError(f"the fit lies on its grid's edge (alpha {a:.3f}, rho {rho:.4f})")
    bw = loop_linear.closed_loop(a, rho, delay, integ_lag=integ_lag).bandwidth_mhz(f_ref) * 1e6
    return bw, float(a), float(rho), math.sqrt(c / n)


def cycles_to_1e(e, s):
    """The first cycle k >= 1 after which |e - e[0]| stays within |s|/e to the end (e[0] the
    cycle before a step of s at cycle 1); None if it never does."""
    e = np.asarray(e, float)
    if e.ndim != 1 or len(e) < 3 or not np.all(np.isfinite(e)):
        raise ValueError("need a finite error with the cycle before the step and two after")
    d = np.abs(e - e[0])
    out = d > abs(s) / math.e
    out[0] = False
    if not out[1:].any():
        return 1
    last = int(np.max(np.where(out)[0]))
    if last == len(e) - 1:
        return None
    return last + 1


def fine_dev_pct(fine_min, fine_max):
    """Largest distance of the fine code from mid-range (511.5), in % of the range 0..1023."""
    for v in (fine_min, fine_max):
        if not 0 <= v <= 1023:
            raise ValueError(f"fine code {v} outside 0..1023")
    if fine_min > fine_max:
        raise ValueError("fine_min above fine_max")
    return max(abs(fine_min - FINE_MID), abs(fine_max - FINE_MID)) / FINE_RANGE * 100.0
