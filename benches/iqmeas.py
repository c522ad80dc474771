"""Measuring functions for the clock buffer, divider and output buffer benches.

Pure functions on sampled waveforms (numpy only). Every function raises
ValueError when its input cannot give the figure (missing vector, garbled
table, too few edges): a figure is measured or the bench fails.

Conventions
- A waveform is (t, v): 1-D arrays, t strictly increasing, in seconds and volts.
- An edge time is the linear-interpolated crossing of a level (vdd/2 for
  timing, 10 % and 90 % of vdd for edge rates).
- Duty of one cycle: high time over period, rising edge to rising edge.
- I/Q spacing: phase of each Q edge after the I edge of the same kind,
  360 * (tQ - tI) / T_I, wrapped into (-180, 180]; Q lagging I is positive,
  so swapping I and Q flips the sign.
"""

import numpy as np


def load_table(path, names):
    """Read an ngspice `wrdata` table written with wr_singlescale and
    wr_vecnames: a header line of vector names (the first the scale), then
    one row a time point. Returns {"time": t, name: v, ...} for the names
    asked for. Raises ValueError on a missing name, a non-numeric or
    non-finite entry, a ragged row or a time axis that does not increase."""
    try:
        with open(path) as f:
            header = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise ValueError(f"cannot read {path}: {e}") from e
    if len(header) < 2:
        raise ValueError(f"{path}: no header of vector names")
    if any(len(r) != len(header) for r in rows):
        raise ValueError(f"{path}: ragged rows")
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than 3 time points")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as e:
        raise ValueError(f"{path}: non-numeric entry") from e
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite entry")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: time does not increase")
    lower = [h.lower() for h in header]
    out = {"time": t}
    for name in names:
        if name.lower() not in lower:
            raise ValueError(f"{path}: no vector {name}")
        out[name] = data[:, lower.index(name.lower())]
    return out


def crossings(t, v, level, rising):
    """Times where v crosses level upward (rising=True) or downward."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def _window(x, t0, t1):
    x = np.asarray(x, float)
    return x[(x >= t0) & (x <= t1)]


def duty_cycles(t, v, level, t0=-np.inf, t1=np.inf):
    """Duty of every whole cycle (rising to rising) inside [t0, t1], in %."""
    r = _window(crossings(t, v, level, True), t0, t1)
    f = crossings(t, v, level, False)
    if len(r) < 2:
        raise ValueError("fewer than two rising edges in the window")
    duty = []
    for a, b in zip(r[:-1], r[1:]):
        fall = f[(f > a) & (f < b)]
        if len(fall) != 1:
            raise ValueError("not one falling edge in a cycle")
        duty.append(100.0 * (fall[0] - a) / (b - a))
    return np.array(duty)


def mean_duty(t, v, level, t0=-np.inf, t1=np.inf):
    """Mean duty (%) over the whole cycles inside [t0, t1]."""
    return float(np.mean(duty_cycles(t, v, level, t0, t1)))


def spacing_deg(t, vi, vq, level, t0=-np.inf, t1=np.inf):
    """I-to-Q phase of every whole I cycle in [t0, t1], rising edges and
    falling edges, in degrees (Q lagging I is positive). For each I edge at
    tI with the next I edge of the same kind at tI + T, the Q edge of that
    kind nearest to tI gives 360 * (tQ - tI) / T."""
    out = []
    for rising in (True, False):
        ei = _window(crossings(t, vi, level, rising), t0, t1)
        eq = crossings(t, vq, level, rising)
        if len(ei) < 2 or len(eq) < 1:
            raise ValueError("too few I or Q edges in the window")
        for a, b in zip(ei[:-1], ei[1:]):
            period = b - a
            near = eq[np.argmin(np.abs(eq - a))]
            if abs(near - a) > period / 2:
                raise ValueError("no Q edge within half a cycle of an I edge")
            ph = 360.0 * (near - a) / period
            if ph <= -180.0:
                ph += 360.0
            out.append(ph)
    return np.array(out)


def skew(t, va, vb, level, t0=-np.inf, t1=np.inf, edges=(True, False)):
    """Signed skew of complementary clocks a, b: for each edge of a in
    [t0, t1], the opposite edge of b nearest to it, tb - ta. Returns the
    array over the edges of a named in `edges` (True rising, False
    falling; both by default)."""
    out = []
    for rising in edges:
        ea = _window(crossings(t, va, level, rising), t0, t1)
        eb = crossings(t, vb, level, not rising)
        if len(ea) < 1 or len(eb) < 1:
            raise ValueError("too few edges for the skew")
        for a in ea:
            out.append(eb[np.argmin(np.abs(eb - a))] - a)
    d = np.array(out)
    if len(ea) > 1 and np.max(np.abs(d)) > 0.25 * np.min(np.diff(ea)):
        raise ValueError("clocks are not complementary (skew over a quarter cycle)")
    return d


def edge_times(t, v, vdd, t0=-np.inf, t1=np.inf):
    """10-90 % rise times and 90-10 % fall times of every edge whose
    mid-swing crossing lies in [t0, t1]. Returns (rise, fall) arrays."""
    lo, mid, hi = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    res = []
    for rising in (True, False):
        m = _window(crossings(t, v, mid, rising), t0, t1)
        a = crossings(t, v, lo, rising)
        b = crossings(t, v, hi, rising)
        first, last = (a, b) if rising else (b, a)
        times = []
        for x in m:
            s = first[first <= x]
            e = last[last >= x]
            if len(s) == 0 or len(e) == 0:
                raise ValueError("edge without its 10 % or 90 % crossing")
            times.append(e[0] - s[-1])
        if not times:
            raise ValueError("no edge in the window")
        res.append(np.array(times))
    return res[0], res[1]


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power (W) drawn from a supply over [t0, t1]; i_supply is the
    current out of the source's positive terminal into the circuit (ngspice
    reports a source's branch current as negative when it delivers power,
    so pass -i(vdd))."""
    t = np.asarray(t, float)
    i = np.asarray(i_supply, float)
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 3 or t1 <= t0:
        raise ValueError("too few points in the power window")
    ts, isel = t[sel], i[sel]
    energy = np.sum(0.5 * (isel[1:] + isel[:-1]) * np.diff(ts)) * vdd
    return energy / (ts[-1] - ts[0])


def settle_time(t, v, level, lo, hi, t_start=0.0):
    """Time from t_start after which every cycle's duty stays inside
    [lo, hi] % (the start of the first cycle of that final run). Raises
    ValueError if the last measured cycle is outside: not settled."""
    r = crossings(t, v, level, True)
    r = r[r >= t_start]
    d = duty_cycles(t, v, level, t_start)
    bad = np.nonzero((d < lo) | (d > hi))[0]
    if len(bad) and bad[-1] == len(d) - 1:
        raise ValueError("duty not settled by the end of the run")
    k = bad[-1] + 1 if len(bad) else 0
    return r[k] - t_start
