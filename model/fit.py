"""The loop model's parameters from the block runs of one corner (numpy).

DCO table (band b = 0 fastest .. 255, fine code c = 0 .. 1023):
    F_b(c) = F_b(0) + (F_b(1023) - F_b(0)) u_b(c) + d_b h(c)
  u_b(c)  the fine DAC's normalised transfer, measured at every segment
          boundary (c = 0, 16, .., 1008, 1023) on a few bands and taken
          between them by band: u(0) = 0, u(1023) = 1, with the segment
          errors of the DAC in it (a fall too: the model's DAC is the one
          measured);
  h(c)    the hat c/512 up to 512, (1023 - c)/511 above;
  d_b     the bow at mid code, F_b(512) - [F_b(0) + (F_b(1023) - F_b(0)) u_b(512)],
          measured on some bands, taken between them in units of the band's range.
F_b(0) and F_b(1023) are measured on every 16th band and band 255; between
them the period is a smooth curve (a cubic spline) in the bank's capacitance
C(n) from an .ac of the bank alone at every band, so each band step keeps the
bank's own size.

Temperature: f(T)/f(T_m) = 1 + a1 (T - T_m) + a2 (T - T_m)^2, the parabola
through the runs at -40, 27 and 125 C (T_m the corner's own temperature),
per measured band, linear in band between them. The TDC's stage delay
tau(T) = tau_m (1 + b1 (T - T_m) + b2 (T - T_m)^2) the same way.

Settling after a code step from f0 to f1: f(t) = f1 + A exp(-t / tau_set), the
share k_jump = (f1 + A - f0) / (f1 - f0) of the step seen at once, fitted to the
per-cycle frequency after the step. Start-up after pd falls:
f(t) = f1 (1 - exp(-(t - t_start) / tau_start)), fitted to the per-cycle
frequency of the first cycles.

code_for() inverts a row on its rising stretches only (where a loop can hold a code);
on a rising row that is np.interp's code.

write_params() writes the file that the SystemVerilog models read.
"""
import math
from pathlib import Path

import numpy as np

BANDS = 256
FINE_MAX = 1023
KNOTS = list(range(0, 1024, 16)) + [FINE_MAX]      # every segment boundary of the fine DAC
T_REF = 20e-9


def hat(c):
    """h(c): 0 at both ends of the fine range, 1 at code 512."""
    c = np.asarray(c, float)
    return np.where(c <= 512, c / 512.0, (FINE_MAX - c) / (FINE_MAX - 512.0))


def dac_shape(points):
    """u(c) at KNOTS from one band's measured {code: f}: (f(c) - f(0)) / (f(1023) - f(0)),
    linear between measured codes. The shape is the DAC's as measured, a fall included (a
    DAC whose bits are out of order falls at a carry, and the model then falls there too).
    Raises if 0 or 1023 is missing, no code lies between them, a frequency is not finite
    or f(1023) is not above f(0)."""
    if 0 not in points or FINE_MAX not in points:
        raise ValueError("a DAC shape needs the band at fine 0 and 1023")
    if len(points) < 3:
        raise ValueError("a DAC shape needs codes between fine 0 and 1023")
    codes = np.array(sorted(points), float)
    f = np.array([points[c] for c in sorted(points)], float)
    if codes[0] < 0 or codes[-1] > FINE_MAX:
        raise ValueError("a fine code outside 0..1023")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("a DAC shape holds a non-positive or non-finite frequency")
    if f[-1] <= f[0]:
        raise ValueError("the frequency at fine 1023 is not above fine 0")
    u = (f - f[0]) / (f[-1] - f[0])
    return np.interp(KNOTS, codes, u)


def shape_falls(u):
    """The knots where a shape (or a table row) at KNOTS falls from the knot before."""
    return int(np.sum(np.diff(np.asarray(u, float)) < 0))


def codes_at(row, f_target):
    """Every fractional fine code on a rising stretch of a table row (linear between KNOTS)
    where the row equals f_target, rising. A rising row gives its one code (as np.interp);
    a row that falls somewhere may give more. A falling stretch gives none: a loop cannot
    hold a code where the DCO's gain has the wrong sign."""
    row = np.asarray(row, float)
    if np.all(np.diff(row) > 0):
        if not row[0] <= f_target <= row[-1]:
            return []
        return [float(np.interp(f_target, row, KNOTS))]
    k = np.array(KNOTS, float)
    out = []
    for j in range(len(k) - 1):
        a, b = row[j], row[j + 1]
        if a < b and a <= f_target <= b:
            out.append(float(k[j] + (f_target - a) / (b - a) * (k[j + 1] - k[j])))
    return sorted(set(out))


def interp_bands(values_by_band):
    """A quantity known on some bands, linear in band between them, held beyond the ends:
    an array of BANDS values."""
    if not values_by_band:
        raise ValueError("no band given")
    b = np.array(sorted(values_by_band), float)
    v = np.array([values_by_band[k] for k in sorted(values_by_band)], float)
    return np.interp(np.arange(BANDS), b, v)


def band_table(ends, mids, shapes):
    """The model's table F[b, j] at KNOTS (Hz).
    ends   {band: (f at fine 0, f at fine 1023)} for every band 0..255
    mids   {band: f at fine 512} on some bands
    shapes {band: {code: f}} dense fine sweeps on a few bands (0 and 1023 in each)."""
    missing = [b for b in range(BANDS) if b not in ends]
    if missing:
        raise ValueError(f"bands without their fine ends: {missing[:8]}{'...' if len(missing) > 8 else ''}")
    f0 = np.array([ends[b][0] for b in range(BANDS)], float)
    f1 = np.array([ends[b][1] for b in range(BANDS)], float)
    if np.any(f1 <= f0):
        raise ValueError("a band's frequency does not rise from fine 0 to 1023")
    if not shapes:
        raise ValueError("no dense fine sweep for the DAC shape")
    u_by = {b: dac_shape(p) for b, p in shapes.items()}
    ub = np.array(sorted(u_by))
    u = np.array([[np.interp(b, ub, [u_by[x][j] for x in ub]) for j in range(len(KNOTS))]
                  for b in range(BANDS)])
    mid = 512
    u512 = np.array([np.interp(mid, KNOTS, u[b]) for b in range(BANDS)])
    bow = {b: (f - (f0[b] + (f1[b] - f0[b]) * u512[b])) / (f1[b] - f0[b]) for b, f in mids.items()}
    d = interp_bands(bow) * (f1 - f0) if bow else np.zeros(BANDS)
    table = f0[:, None] + (f1 - f0)[:, None] * u + d[:, None] * hat(np.array(KNOTS))[None, :]
    return table


def spline(x, y, xq):
    """The not-a-knot cubic spline through (x, y) at xq, held at y[0] and y[-1] beyond the
    ends (x rising; two points: the line, three: the parabola)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    q = np.clip(np.asarray(xq, float), x[0], x[-1])
    n = len(x)
    if n < 4:
        return np.polyval(np.polyfit(x, y, n - 1), q)
    h = np.diff(x)
    a = np.zeros((n, n))
    r = np.zeros(n)
    for i in range(1, n - 1):
        a[i, i - 1:i + 2] = h[i - 1], 2 * (h[i - 1] + h[i]), h[i]
        r[i] = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
    a[0, :3] = h[1], -(h[0] + h[1]), h[0]                   # third derivative whole at x[1]
    a[-1, -3:] = h[-1], -(h[-2] + h[-1]), h[-2]             # and at x[-2]
    m = np.linalg.solve(a, r)
    j = np.clip(np.searchsorted(x, q) - 1, 0, n - 2)
    t, hj = q - x[j], h[j]
    slope = (y[j + 1] - y[j]) / hj - hj * (2 * m[j] + m[j + 1]) / 6
    return y[j] + slope * t + m[j] / 2 * t ** 2 + (m[j + 1] - m[j]) / (6 * hj) * t ** 3


def by_cap(f_by_band, cap):
    """f (Hz) at every band from f on some bands: the period a not-a-knot cubic spline in
    the bank's capacitance cap[n] through the measured bands, held beyond the end bands
    (between bands 0 and 16 the period bends: the chord of the two missed band 8 by 24 to
    34 fine LSB at tt, the spline by 0.1 to 0.5 on the same runs). Raises with fewer than two bands, a band out of range, a frequency that is not
    positive or a capacitance that does not rise with the band."""
    cap = np.asarray(cap, float)
    if cap.shape != (BANDS,) or not np.all(np.isfinite(cap)):
        raise ValueError(f"need the bank's capacitance at {BANDS} bands")
    if np.any(np.diff(cap) <= 0):
        raise ValueError("the bank's capacitance does not rise with the band")
    b = sorted(f_by_band)
    if len(b) < 2 or b[0] < 0 or b[-1] >= BANDS:
        raise ValueError("need two or more bands within 0..255")
    f = np.array([f_by_band[k] for k in b], float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("a frequency is not positive")
    return 1.0 / spline(cap[b], 1.0 / f, cap)


def ends_by_cap(ends, cap):
    """{band: (f at fine 0, f at fine 1023)} at every band from the bands measured (by_cap)."""
    lo = by_cap({b: e[0] for b, e in ends.items()}, cap)
    hi = by_cap({b: e[1] for b, e in ends.items()}, cap)
    return {b: (float(lo[b]), float(hi[b])) for b in range(BANDS)}


def cap_check_lsb(ends, checks, cap):
    """(largest error, band, code) of by_cap at bands measured apart from ends: checks
    {band: {code: f}}, the error in the band's own fine LSB, (f(1023) - f(0)) / 1023 of
    its interpolated ends. Raises when a check band is one of ends or holds no code."""
    if not checks:
        raise ValueError("no check band")
    full = ends_by_cap(ends, cap)
    worst = None
    for b, pts in checks.items():
        if b in ends or not pts:
            raise ValueError(f"check band {b} is a measured band or holds no code")
        f0, f1 = full[b]
        lsb = (f1 - f0) / FINE_MAX
        for c, f in pts.items():
            if c not in (0, FINE_MAX):
                raise ValueError(f"check band {b}: code {c} is not an end")
            e = (f - (f0 if c == 0 else f1)) / lsb
            if worst is None or abs(e) > abs(worst[0]):
                worst = (float(e), b, c)
    return worst


def table_f(table, band, fine):
    """F_b(c) from the table, linear between knots (as the SystemVerilog model)."""
    return float(np.interp(fine, KNOTS, table[band]))


def parabola(temps, values, t_m):
    """(a1, a2) of v(T)/v(T_m) = 1 + a1 (T - T_m) + a2 (T - T_m)^2 through three or more
    (T, v) points (least squares beyond three); v(T_m) from the same parabola."""
    t = np.asarray(temps, float) - t_m
    v = np.asarray(values, float)
    if len(t) < 3 or len(set(t.tolist())) < 3:
        raise ValueError("a parabola in T needs three different temperatures")
    if np.any(v <= 0):
        raise ValueError("values must be positive")
    c2, c1, c0 = np.polyfit(t, v, 2)
    return c1 / c0, c2 / c0


def temp_coeffs(f_by_temp, t_m):
    """Per-band (a1[256], a2[256]) from {band: {temp: f}}."""
    a1, a2 = {}, {}
    for b, pts in f_by_temp.items():
        temps = sorted(pts)
        a1[b], a2[b] = parabola(temps, [pts[t] for t in temps], t_m)
    return interp_bands(a1), interp_bands(a2)


def code_step(t, f, f0, taus=np.geomspace(0.05e-9, 50e-9, 400)):
    """(tau_set, k_jump) of the per-cycle frequency (t, f) after a code step at t = 0 from the
    settled frequency f0:
        f(t) = f1 + A exp(-t / tau),   k_jump = (f1 + A - f0) / (f1 - f0)
    f1 and A by least squares for each tau of the grid, the tau of least residual kept
    (k_jump: the share of the step seen at once; 0 for a pure lag, above 1 an overshoot)."""
    t = np.asarray(t, float)
    f = np.asarray(f, float)
    if t.shape != f.shape or t.ndim != 1 or len(t) < 5:
        raise ValueError("need at least five samples after the step")
    if np.any(np.diff(t) <= 0) or t[0] < 0:
        raise ValueError("sample times must rise from the step on")
    # a sample is the cycle that ends at t: one that began before the step holds part of the
    # old code's period (at ss_hot, the first cycle read 0.944 GHz between 0.906 and 0.986)
    after = t - 1.0 / f >= 0.0
    t, f = t[after], f[after]
    if len(t) < 5:
        raise ValueError("need at least five whole cycles after the step")
    best = None
    for tau in taus:
        m = np.c_[np.ones_like(t), np.exp(-t / tau)]
        coef, res, _, _ = np.linalg.lstsq(m, f, rcond=None)
        r = float(np.sum((m @ coef - f) ** 2))
        if best is None or r < best[0]:
            best = (r, tau, coef)
    _, tau, (f1, a) = best
    if abs(f1 - f0) < 1e-6 * abs(f0):
        raise ValueError("no step")
    if tau in (taus[0], taus[-1]):
        raise ValueError(f"the settling time {tau:.3g} s lies at the end of the fitted range")
    return float(tau), float((f1 + a - f0) / (f1 - f0))


def startup(t, f):
    """(t_start, tau_start) in s of f(t) = f1 (1 - exp(-(t - t_start) / tau)) from the
    per-cycle frequency f at times t after pd falls (f1 the mean of the last quarter):
    a line through ln(1 - f/f1) over the samples between 10 % and 95 % of f1."""
    t = np.asarray(t, float)
    f = np.asarray(f, float)
    if t.shape != f.shape or len(t) < 8:
        raise ValueError("need at least eight samples")
    f1 = float(np.mean(f[-max(1, len(f) // 4):]))
    x = f / f1
    sel = (x > 0.10) & (x < 0.95)
    if sel.sum() < 2:
        # the ring comes up within a cycle or two: no ramp to fit
        first = t[np.argmax(x > 0.5)]
        return float(first), float(t[1] - t[0]) if len(t) > 1 else 0.0
    slope, icpt = np.polyfit(t[sel], np.log(1.0 - x[sel]), 1)
    if slope >= 0:
        raise ValueError("the start-up frequency does not rise")
    tau = -1.0 / slope
    return float(icpt * tau), float(tau)


def code_for(table, f_target):
    """(band, fine, step_lsb) for f_target: the band whose code lies nearest mid-range, the
    fractional code there (in a band whose DAC falls somewhere, of its codes for f_target
    the one nearest mid-range), and the step to the neighbouring band in fine LSBs (the code for
    the same f one band faster, or slower where that band does not hold it)."""
    codes = {}
    for b in range(BANDS):
        cs = codes_at(table[b], f_target)
        if cs:
            codes[b] = min(cs, key=lambda c: abs(c - FINE_MAX / 2))
    if not codes:
        raise ValueError(f"no band holds {f_target / 1e9:.4g} GHz")
    band = min(codes, key=lambda b: abs(codes[b] - FINE_MAX / 2))
    if band - 1 in codes:
        step = codes[band] - codes[band - 1]
    elif band + 1 in codes:
        step = codes[band + 1] - codes[band]
    else:
        step = None
    return band, codes[band], step


def fine_gain_ppm(table, band, fine, span=64):
    """Incremental fine gain at (band, fine) in ppm of f per LSB, over +-span codes."""
    lo, hi = max(0, fine - span), min(FINE_MAX, fine + span)
    f_lo, f_hi = table_f(table, band, lo), table_f(table, band, hi)
    return (f_hi - f_lo) / (hi - lo) / table_f(table, band, fine) * 1e6


def write_params(path, p):
    """The file of the SystemVerilog models: p holds table (256 x len(KNOTS)), a1, a2 (256),
    t_meas, duty, tau_set_s, k_jump, t_start_s, tau_start_s, tau_ps, b1, b2, offset_ps."""
    table = np.asarray(p["table"], float)
    if table.shape != (BANDS, len(KNOTS)):
        raise ValueError(f"table shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("table holds a non-positive or non-finite frequency")
    for k in ("t_meas", "duty", "tau_set_s", "k_jump", "t_start_s", "tau_start_s", "tau_ps", "b1", "b2", "offset_ps"):
        v = p[k]
        if v is None or not math.isfinite(float(v)):
            raise ValueError(f"parameter {k} is {v}")
    L = ["# loop-model parameters (model/fit.py)",
         f"dco.t_meas {p['t_meas']:.3f}", f"dco.duty {p['duty']:.6f}",
         f"dco.tau_set_ns {max(p['tau_set_s'], 1e-12) * 1e9:.6f}", f"dco.k_jump {p['k_jump']:.5f}",
         f"dco.t_start_ns {p['t_start_s'] * 1e9:.4f}",
         f"dco.tau_start_ns {max(p['tau_start_s'], 1e-12) * 1e9:.4f}",
         f"tdc.tau_ps {p['tau_ps']:.4f}", f"tdc.t_meas {p['t_meas']:.3f}",
         f"tdc.b1 {p['b1']:.6e}", f"tdc.b2 {p['b2']:.6e}",
         f"retime.offset_ps {p['offset_ps']:.3f}",
         "dco.knots " + str(len(KNOTS)) + " " + " ".join(str(c) for c in KNOTS)]
    for b in range(BANDS):
        L.append(f"dco.band {b} {p['a1'][b]:.6e} {p['a2'][b]:.6e} " + " ".join(f"{x:.1f}" for x in table[b]))
    Path(path).write_text("\n".join(L) + "\n")
    return Path(path)


def local_params(table_near, tau_ps, t_meas, duty=0.5, tau_set_s=1e-12, k_jump=1.0, offset_ps=0.0,
                 t_start_s=0.0, tau_start_s=1e-12):
    """The model's parameters from the few bands measured around one frequency (a loop
    bench's characterisation, {band: {fine: f}}, two or more bands of two or more codes each):
    measured bands linear between their codes; every other band continued geometrically
    with the mean band-step ratio of the measured ones (a model valid near those bands
    only). Temperature fixed (a1 = a2 = 0, b1 = b2 = 0); the DCO taken as started."""
    bands = sorted(table_near)
    if len(bands) < 2:
        raise ValueError("need two or more measured bands")
    rows = {}
    for b in bands:
        pts = table_near[b]
        codes = sorted(pts)
        if len(codes) < 2 or codes[0] != 0 or codes[-1] != FINE_MAX:
            raise ValueError(f"band {b} needs fine 0 and 1023")
        f = np.array([pts[c] for c in codes], float)
        if np.any(np.diff(f) <= 0):
            raise ValueError(f"band {b}: frequency does not rise with the fine code")
        rows[b] = np.interp(KNOTS, codes, f)
    lo, hi = bands[0], bands[-1]
    ratio = (rows[lo][0] / rows[hi][0]) ** (1.0 / (hi - lo)) if hi > lo else 1.0
    if ratio <= 1.0:
        raise ValueError("the measured bands do not slow down with the band code")
    table = np.zeros((BANDS, len(KNOTS)))
    for b in range(BANDS):
        if b in rows:
            table[b] = rows[b]
        else:
            ref = min(bands, key=lambda x: abs(x - b))
            table[b] = rows[ref] * ratio ** (ref - b)
    zeros = np.zeros(BANDS)
    return dict(table=table, a1=zeros, a2=zeros, t_meas=t_meas, duty=duty, tau_set_s=tau_set_s,
                k_jump=k_jump, t_start_s=t_start_s, tau_start_s=tau_start_s, tau_ps=tau_ps,
                b1=0.0, b2=0.0, offset_ps=offset_ps)
