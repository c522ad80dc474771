"""Reference spur of the clock generator at 1.2 GHz from the DCO's measured time error.

Edge times t_i of a clock against a steady one,

    t_i = c0 + c1 i + c2 i^2 + x(t_i)                     (steady clock, slow drift)
    x(t) = sum_k a_k cos(2 pi k f_m t) + b_k sin(2 pi k f_m t)

fitted by least squares at the harmonics of f_ref and the odd harmonics of f_ref/2.
A time error of peak amplitude A at f_m is a phase modulation of index
beta = 2 pi f_dco A, whose first sidebands are

    sideband_dBc = 20 log10(J1(beta) / J0(beta))          (about 20 log10(beta / 2))

The loop sees a disturbance that repeats every REF cycle as a constant, so the
harmonics of f_ref leave with their open-loop size; elsewhere |1 - H(f_m)|.

A fine code toggling c <-> c + 1 every REF cycle, each write kicking the phase by
k_up or k_down (time, positive late): the toggle alone is a frequency square wave of
+-LSB/2 (sidebands at f_ref/2 of 2 LSB / (pi f_ref)); the mean kick repeats every
cycle, a sawtooth of |k_up + k_down| / 2 whose first harmonic is that over pi at f_ref;
half their difference alternates, a square wave at f_ref/2.
"""
import math

import numpy as np

F_REF = 50e6


def bessel_j(n, x, terms=40):
    """J_n(x) from its power series (|x| < 5 here)."""
    s = 0.0
    for m in range(terms):
        s += (-1) ** m / (math.factorial(m) * math.factorial(m + n)) * (x / 2.0) ** (2 * m + n)
    return s


def pm_sideband_dbc(beta):
    """First sideband of a sinusoidal phase modulation of index beta (rad), dBc, each side."""
    beta = abs(float(beta))
    if beta == 0.0:
        return -math.inf
    if beta >= 2.4:
        raise ValueError(f"modulation index {beta:.3g} rad: J0 near its zero, not a small spur")
    return 20.0 * math.log10(bessel_j(1, beta) / bessel_j(0, beta))


def toggle_tone_dbc(lsb_hz, n_lsb=1.0, f_ref=F_REF):
    """Sideband at f_ref/2 of a fine code toggling +-n_lsb about its mean every REF cycle."""
    if lsb_hz <= 0 or n_lsb <= 0:
        raise ValueError("lsb_hz and n_lsb must be positive")
    beta = (4.0 * n_lsb * lsb_hz / math.pi) / (f_ref / 2.0)
    return pm_sideband_dbc(beta)


def fit_time_error(edges, f_ref=F_REF, n_harm=4, half_odd=(1, 3), trend=2, min_ref_cycles=3.0):
    """Least-squares fit of the edge times (see the module's note). Returns dict:
    f_dco (Hz), amp_s {k: peak time error at k f_ref}, half_amp_s {k: at k f_ref/2, odd k},
    resid_s (rms residual), n_edges, span_ref (REF cycles covered)."""
    t = np.asarray(edges, float)
    if t.ndim != 1 or len(t) < 16:
        raise ValueError(f"need at least 16 edges, got {t.size}")
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(t)):
        raise ValueError("edge times must be finite and increasing")
    span = (t[-1] - t[0]) * f_ref
    if span < min_ref_cycles:
        raise ValueError(f"edges span {span:.2f} REF cycles, need {min_ref_cycles}")
    per = np.diff(t)
    if np.max(per) > 1.5 * np.median(per):
        raise ValueError("an edge is missing: a period is over 1.5 x the median")
    i = np.arange(len(t), dtype=float)
    u = i / i[-1]                                 # scaled index: a well-conditioned trend
    tc = t - t[0]
    cols, names = [u ** p for p in range(trend + 1)], []
    for k in range(1, n_harm + 1):
        w = 2 * math.pi * k * f_ref
        cols += [np.cos(w * tc), np.sin(w * tc)]
        names.append(("ref", k))
    for k in half_odd:
        w = 2 * math.pi * k * f_ref / 2
        cols += [np.cos(w * tc), np.sin(w * tc)]
        names.append(("half", k))
    a = np.column_stack(cols)
    if a.shape[0] <= a.shape[1] + 4:
        raise ValueError("too few edges for the fit")
    coef, *_ = np.linalg.lstsq(a, t, rcond=None)
    resid = t - a @ coef
    amp, half = {}, {}
    for j, (kind, k) in enumerate(names):
        c, s = coef[trend + 1 + 2 * j], coef[trend + 2 + 2 * j]
        (amp if kind == "ref" else half)[k] = math.hypot(c, s)
    f_dco = (len(t) - 1) / (t[-1] - t[0])
    return {"f_dco": f_dco, "amp_s": amp, "half_amp_s": half, "resid_s": float(np.sqrt(np.mean(resid ** 2))),
            "n_edges": len(t), "span_ref": span}


def loop_factor(f_m, f_ref, closed=None):
    """What the loop leaves of a DCO disturbance at f_m: 1 at the harmonics of f_ref
    (the loop sees a constant there), |1 - H(f_m)| elsewhere."""
    r = f_m / f_ref
    if abs(r - round(r)) < 1e-9 and round(r) >= 1:
        return 1.0
    if closed is None:
        raise ValueError("a loop is needed to shape a disturbance off the harmonics of f_ref")
    fa = abs(f_m - round(f_m / f_ref) * f_ref) or f_ref / 2   # alias into (0, f_ref/2]
    return float(abs(closed.one_minus_h(fa, f_ref)))


def spur_estimate(edges, lsb_hz, f_ref=F_REF, toggle_n_lsb=1.0, closed=None, **fit):
    """Figures of the reference spur from measured edges and the measured fine LSB:
    spur_dbc (first sideband at f_ref after the loop), spur_h{k}_dbc at k f_ref,
    half_measured_dbc (the f_ref/2 tone in the edges, from the run's own toggle),
    half_toggle_dbc (a +-toggle_n_lsb toggle computed from lsb_hz)."""
    r = fit_time_error(edges, f_ref, **fit)
    out = {"f_dco_hz": r["f_dco"], "resid_ps": r["resid_s"] * 1e12, "n_edges": r["n_edges"]}
    for k, a in r["amp_s"].items():
        beta = 2 * math.pi * r["f_dco"] * a * loop_factor(k * f_ref, f_ref, closed)
        out[f"spur_h{k}_dbc"] = pm_sideband_dbc(beta)
        out[f"spur_h{k}_ps"] = a * 1e12
    out["spur_dbc"] = out["spur_h1_dbc"]
    if 1 in r["half_amp_s"]:
        out["half_measured_dbc"] = pm_sideband_dbc(2 * math.pi * r["f_dco"] * r["half_amp_s"][1])
        out["half_measured_ps"] = r["half_amp_s"][1] * 1e12
    out["half_toggle_dbc"] = toggle_tone_dbc(lsb_hz, toggle_n_lsb, f_ref)
    return out


def toggle_edges(f0, lsb_hz, n_lsb, n_ref, f_ref=F_REF, t0=0.0, phase=0.0):
    """Rising edges of a clock whose frequency is f0 + n_lsb lsb_hz and f0 - n_lsb lsb_hz
    in alternate REF cycles (a toggling fine code), starting at t0. For tests."""
    edges, t, k = [], t0 + phase / f0, 0
    t_end = t0 + n_ref / f_ref
    while t < t_end:
        edges.append(t)
        cyc = int(math.floor((t - t0) * f_ref))
        f = f0 + (n_lsb if cyc % 2 == 0 else -n_lsb) * lsb_hz
        # the phase advances at f until the next REF boundary, then at the other frequency
        t_next = t + 1.0 / f
        t_b = t0 + (cyc + 1) / f_ref
        if t_next > t_b:
            frac = (t_b - t) * f
            f2 = f0 + (n_lsb if (cyc + 1) % 2 == 0 else -n_lsb) * lsb_hz
            t_next = t_b + (1.0 - frac) / f2
        t = t_next
        k += 1
    return np.array(edges)


def pm_edges(f0, amp_s, f_m, n_ref, f_ref=F_REF, t0=0.0, phase_rad=0.0):
    """Rising edges of a clock at f0 with a sinusoidal time error amp_s at f_m:
    t_i = i/f0 + amp_s sin(2 pi f_m t_i + phase) (solved by fixed point). For tests."""
    n = int(n_ref / f_ref * f0)
    nominal = t0 + np.arange(n) / f0
    t = nominal.copy()
    for _ in range(20):
        t = nominal + amp_s * np.sin(2 * math.pi * f_m * (t - t0) + phase_rad)
    return t


def kick_toggle_edges(f_lo, lsb_hz, k_up_s, k_down_s, n_ref, f_ref=F_REF, t0=0.0):
    """Rising edges of a clock at f_lo and f_lo + lsb_hz in alternate REF cycles (the first
    low), delayed by k_up_s at each up write and by k_down_s at each down write (the
    writes on the REF boundaries t0 + j / f_ref)."""
    t_ref = 1.0 / f_ref
    edges, phase, n = [], 0.3, 1               # phase in cycles just after a boundary, next edge n
    for j in range(n_ref):
        f = f_lo + (lsb_hz if j % 2 else 0.0)
        if j:
            phase -= (k_up_s if j % 2 else k_down_s) * f
        ta = t0 + j * t_ref
        while n <= phase:                       # an early kick past an edge: the edge at the write
            edges.append(ta)
            n += 1
        while n <= phase + f * t_ref:
            edges.append(ta + (n - phase) / f)
            n += 1
        phase += f * t_ref
    return np.array(edges)


def kick_toggle_tones(f_lo, lsb_hz, k_up_s, k_down_s, n_ref=16, f_ref=F_REF):
    """First sidebands (dBc) of a code toggling by one LSB every REF cycle with the measured
    kicks: half_dbc at f_ref/2, fref_dbc at f_ref (before the loop, which leaves f_ref's
    harmonics as they are); from fit_time_error on kick_toggle_edges."""
    r = fit_time_error(kick_toggle_edges(f_lo, lsb_hz, k_up_s, k_down_s, n_ref, f_ref), f_ref,
                       min_ref_cycles=0.9 * n_ref)
    return {"half_dbc": pm_sideband_dbc(2 * math.pi * r["f_dco"] * r["half_amp_s"][1]),
            "fref_dbc": pm_sideband_dbc(2 * math.pi * r["f_dco"] * r["amp_s"][1]),
            "half_ps": r["half_amp_s"][1] * 1e12, "fref_ps": r["amp_s"][1] * 1e12}
