"""Measurements of the closed-loop runs, kept apart from the simulation so that
tests can feed them signals with known answers.

The logic's trace (loop_cosim.sv) has one line a sampling edge of the main phase:
    t_ps k edges e_q8 fine band lock lol state pos dq cnt_r tdc_r
k is the REF cycle of the last rising edge, e_q8 the loop's phase error in 1/256
DCO cycle, tdc_r in hex. The word read at a line of cycle k was sampled at REF
rising edge k - WORD_LAG (the TDC samples on REF's rising edge; its resolve rank
and the logic take it a whole cycle later); the e and fine code that it gives may
come a cycle later still where the logic registers the word once more (the
bench's CODE_LAG).

Independent of the logic, the waveform (ngspice wrdata: (time, value) column
pairs) gives the REF rising edges at the ref node and the ckv rising edges at
the DCO's output; from them: ckv edges per REF cycle, the DCO's unwrapped phase
at each REF edge, the phase error that the loop should read, its drift, and the
DCO's mean frequency in each REF cycle.
"""
import math
from pathlib import Path

import numpy as np

TRACE_COLUMNS = ("t_ps", "k", "edges", "e_q8", "fine", "band", "lock", "lol", "state", "pos", "dq",
                 "cnt_r", "tdc_r")
WORD_LAG = 1


def read_trace(path):
    """Rows of the logic's trace as a dict of numpy arrays; a missing, empty or
    garbled file (a wrong field count, a field that is not an integer, an unknown
    'x' in any field) raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no trace {path}")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(TRACE_COLUMNS):
            raise ValueError(f"{path}:{n}: {len(words)} fields, expected {len(TRACE_COLUMNS)}")
        try:
            rows.append([int(w) for w in words[:-1]] + [int(words[-1], 16)])
        except ValueError:
            raise ValueError(f"{path}:{n}: not integers: {line!r}") from None
    if not rows:
        raise ValueError(f"{path}: empty trace")
    a = np.array(rows, dtype=np.int64)
    return {name: a[:, i] for i, name in enumerate(TRACE_COLUMNS)}


def lock_window(tau_over_t):
    """The logic's lock window in DCO cycles: max(1/8, 3 tau/T), at most 7/32."""
    return min(max(0.125, 3.0 * tau_over_t), 7 / 32)


def judge_lock(trace, window, after_row, hold=None):
    """Lock as the loop bench counts it, with the phase step at trace row after_row: the
    lock output high from its last rise to the last row, and either that rise at or after
    after_row, held from then on by the logic's own rule (no 4 consecutive rows beyond 1/4
    cycle, where its loss-of-lock would drop it: such rows with lock still high are a
    disagreement and fail), or (hold given: a lock that the step did not drop) the rise
    before after_row with |e| inside the window (cycles) over the last `hold` rows, all at
    or after after_row. Returns (locked 0/1, the row of that rise or None, the largest
    |e| over the rows judged, in cycles)."""
    lock, e = trace["lock"], trace["e_q8"] / 256.0
    n = len(lock)
    if n == 0 or lock[-1] != 1:
        return 0, None, None
    k = n - 1
    while k > 0 and lock[k - 1] == 1:
        k -= 1
    if k >= after_row:
        far = np.abs(e[k:]) > 0.25
        run = 0
        for f in far:
            run = run + 1 if f else 0
            if run >= 4:
                return 0, k, float(np.max(np.abs(e[k:])))
        return 1, k, float(np.max(np.abs(e[k:])))
    if hold is None or n - hold < after_row:
        return 0, k, float(np.max(np.abs(e[k:])))
    worst = float(np.max(np.abs(e[n - hold:])))
    return (1 if worst < window else 0), k, worst


def settle_cycles(e_q8, start, band_q8):
    """Rows from start until |e| enters band_q8 and stays there to the end; None if it never does."""
    e = np.abs(np.asarray(e_q8[start:], dtype=float))
    if len(e) == 0:
        return None
    outside = np.nonzero(e >= band_q8)[0]
    if len(outside) == 0:
        return 0
    last = int(outside[-1]) + 1
    return last if last < len(e) else None


def read_waves(path, names):
    """wrdata output: each vector as (time, value) column pairs; returns t and a dict of values."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] < 10:
        raise ValueError(f"{path}: only {data.shape[0]} rows")
    return data[:, 0], {n: data[:, 2 * i + 1] for i, n in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    idx = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def dco_phase_at(ref_rises, ckv_rises):
    """The DCO's phase at each REF rising edge, in cycles, unwrapped by counting edges:
    number of ckv rising edges before the REF edge plus the fraction of the current period."""
    ref_rises, ckv_rises = np.asarray(ref_rises, float), np.asarray(ckv_rises, float)
    out = []
    for t in ref_rises:
        j = int(np.searchsorted(ckv_rises, t)) - 1
        if j < 0 or j + 1 >= len(ckv_rises):
            out.append(math.nan)
            continue
        frac = (t - ckv_rises[j]) / (ckv_rises[j + 1] - ckv_rises[j])
        out.append(j + frac)
    return np.array(out)


def edges_per_cycle(ref_rises, ckv_rises):
    """ckv rising edges in each REF cycle [R_k, R_k+1): one count less than REF edges."""
    r, c = np.asarray(ref_rises, float), np.asarray(ckv_rises, float)
    if len(r) < 2:
        raise ValueError("fewer than two REF edges")
    idx = np.searchsorted(c, r)
    return np.diff(idx)


def wave_phase_error(ref_rises, ckv_rises, fcw):
    """The phase error that the loop should read, from the waveform alone, at each REF
    rising edge, in DCO cycles: w_k = 1/2 - psi_k + N with psi_k = phase_k - fcw k the
    DCO's unwrapped phase less the nominal, and the whole number N that puts the last
    value in [-1/2, 1/2] (the lock point is half a DCO period after a rising edge; a
    fast DCO reads negative). Also returns psi."""
    phase = dco_phase_at(ref_rises, ckv_rises)
    if np.any(np.isnan(phase)):
        raise ValueError("a REF edge lies outside the ckv edges")
    psi = phase - fcw * np.arange(len(phase))
    n = math.floor(psi[-1] - 0.5 + 0.5)
    return 0.5 - psi + n, psi


def drift(psi, last):
    """Peak-to-peak of the phase psi (cycles) over the last `last` values."""
    psi = np.asarray(psi, float)
    if len(psi) < last or last < 2:
        raise ValueError(f"need {last} phases, have {len(psi)}")
    tail = psi[-last:]
    return float(tail.max() - tail.min())


def e_against_wave(trace_k, e_cycles, w, rows, lag=WORD_LAG):
    """The logic's e against the waveform's phase error for the trace rows given: the row
    of cycle k holds the e of the word sampled at REF edge k - lag. Returns (offset, worst):
    the middle of the range of e - w over those rows (the fixed offset between the
    TDC's zero and the phase at the nodes that fits best) and the largest distance of
    e - w from it, half that range."""
    d = []
    for i in rows:
        j = int(trace_k[i]) - lag
        if j < 0 or j >= len(w):
            raise ValueError(f"trace row {i} (cycle {trace_k[i]}) has no REF edge {j} in the waveform")
        d.append(e_cycles[i] - w[j])
    if not d:
        raise ValueError("no rows to compare")
    d = np.array(d)
    off = float((d.max() + d.min()) / 2)
    return off, float((d.max() - d.min()) / 2)


def cycle_frequency(ref_rises, ckv_rises):
    """Mean DCO frequency in each REF cycle [R_k, R_k+1), from the ckv rising edges inside it."""
    r, c = np.asarray(ref_rises, float), np.asarray(ckv_rises, float)
    out = []
    for a, b in zip(r[:-1], r[1:]):
        sel = c[(c >= a) & (c < b)]
        if len(sel) < 3:
            raise ValueError(f"fewer than three ckv edges between {a:.4g} and {b:.4g} s")
        out.append((len(sel) - 1) / (sel[-1] - sel[0]))
    return np.array(out)


def first_correction(fine, rows_k, step_k, step_sign, f_cycle, lag=WORD_LAG):
    """The loop's first correction of a REF phase step at REF edge step_k (step_sign +1: REF
    later, the DCO leads and must slow down; -1: the other way). The trace row of cycle
    step_k + lag registers the correction from the first word after the step:
    its fine code change, and the waveform's frequency change from the REF cycle before
    that row's edge to the cycle after the next, must both have the sign -step_sign.
    Returns (ok 0/1, fine change in LSB, frequency change in Hz)."""
    rows_k = list(rows_k)
    kr = step_k + lag
    if kr not in rows_k or kr - 1 not in rows_k:
        raise ValueError(f"no trace rows for cycles {kr - 1} and {kr}")
    i = rows_k.index(kr)
    d_fine = int(fine[i]) - int(fine[rows_k.index(kr - 1)])
    if kr + 1 >= len(f_cycle) or kr - 1 < 0:
        raise ValueError(f"no REF cycles {kr - 1} and {kr + 1} in the waveform")
    d_f = float(f_cycle[kr + 1] - f_cycle[kr - 1])
    want = -step_sign
    ok = int(np.sign(d_fine) == want and np.sign(d_f) == want)
    return ok, d_fine, d_f


def frequency_at_end(ckv_rises, span):
    """Mean DCO frequency over the last `span` seconds of rising edges."""
    r = np.asarray(ckv_rises, float)
    sel = r[r >= r[-1] - span]
    if len(sel) < 3:
        raise ValueError("too few DCO edges to measure the frequency")
    return (len(sel) - 1) / (sel[-1] - sel[0])


def window_mean_drift(t, v, t_end, span, gap):
    """Change of a node's mean value: the mean over [t_end - span, t_end] less the mean
    over the same span ending `gap` earlier (a settled node moves little)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    def mean(a, b):
        sel = (t >= a) & (t <= b)
        if sel.sum() < 3:
            raise ValueError(f"no samples between {a:.4g} and {b:.4g} s")
        return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    return mean(t_end - span, t_end) - mean(t_end - gap - span, t_end - gap)


def step_response_error(w_run, w_model, step):
    """Model against a run on the same phase step, in %: 100 x the rms over the cycles of
    the difference of the two responses, each taken from its own value at index 0 (the
    cycle before the step), over the step's size |step| (cycles). Both as the waveform's
    phase error in DCO cycles, the same length (two or more values). Raises on a length
    mismatch, too few values, a value that is not finite or a zero step."""
    a, b = np.asarray(w_run, float), np.asarray(w_model, float)
    if a.shape != b.shape or a.ndim != 1 or len(a) < 2:
        raise ValueError(f"responses of {a.shape} and {b.shape} values: need two equal lengths >= 2")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))) or step == 0:
        raise ValueError("a response holds a value that is not finite, or the step is zero")
    d = (a - a[0]) - (b - b[0])
    return float(100.0 * np.sqrt(np.mean(d[1:] ** 2)) / abs(step))
