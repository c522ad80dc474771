"""Measurements of the closed-loop run, kept apart from the simulation so that
tests can feed them signals with known answers.

The logic writes one trace line a REF cycle (pll_logic_cosim.sv):
    time_ps  e_q8  fine  band  lock  lol  state
e_q8 is the loop's phase error in 1/256 DCO cycle. Waveforms come from
ngspice's wrdata: columns of (time, value) pairs.
"""
import math
from pathlib import Path

import numpy as np

TRACE_COLUMNS = ("t_ps", "e_q8", "fine", "band", "lock", "lol", "state")


def read_trace(path):
    """Rows of the logic's trace as a dict of numpy arrays; a missing, empty or
    garbled file raises."""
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
            rows.append([int(w) for w in words])
        except ValueError:
            raise ValueError(f"{path}:{n}: not integers: {line!r}") from None
    if not rows:
        raise ValueError(f"{path}: empty trace")
    a = np.array(rows, dtype=np.int64)
    return {name: a[:, i] for i, name in enumerate(TRACE_COLUMNS)}


def lock_window_q8(norm_q12):
    """The lock window of the logic (finding R2): max(1/8 cycle, 2 tau/T), in Q8."""
    return max(32.0, 2.0 * norm_q12 / 16.0)


def judge_lock(trace, window_q8, after_cycle):
    """Lock as the loop bench counts it: the lock output rises at or after
    after_cycle (so the phase step is inside the run), stays high to the last
    cycle, and |e| stays inside the lock window from that rise to the end.
    Returns (locked 0/1, the cycle of that rise or None, the largest |e| after it in cycles)."""
    lock, e = trace["lock"], trace["e_q8"]
    n = len(lock)
    if n == 0 or lock[-1] != 1:
        return 0, None, None
    k = n - 1
    while k > 0 and lock[k - 1] == 1:
        k -= 1
    worst = float(np.max(np.abs(e[k:]))) / 256.0
    if k < after_cycle:
        return 0, k, worst
    return (1 if worst * 256.0 < window_q8 else 0), k, worst


def settle_cycles(e_q8, start, band_q8):
    """Cycles from start until |e| enters band_q8 and stays there to the end; None if it never does."""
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


def frequency_at_end(ckv_rises, span):
    """Mean DCO frequency over the last `span` seconds of rising edges."""
    r = np.asarray(ckv_rises, float)
    sel = r[r >= r[-1] - span]
    if len(sel) < 3:
        raise ValueError("too few DCO edges to measure the frequency")
    return (len(sel) - 1) / (sel[-1] - sel[0])
