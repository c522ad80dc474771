import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import dcoview  # noqa: E402  (the cell's code lines and its compact view)
import simgate  # noqa: E402  (ngspice runs start when memory allows)

START_S = 30e-9         # kick to a run's first window: the period is within 0.1 % by 10 to
                        # 20 ns, then rises 80 to 200 ppm until about 120 ns and holds (checks
                        # at 30 and 200 ns, three corners); no plate of the bank floats
TABLE_TOL = 3e-4        # a sweep's code is settled within this of its final period (about
                        # 2 LSB; a 3-cycle window's edge-time noise is of that order)
BAND_SETTLE_S = 5e-9    # after a band write inside a run: one unit settles to 300 ppm in 3.8 ns
                        # (tt, 4.6 at ss_hot) and to one LSB in 7 to 8 ns
FINE_SETTLE_S = 60e-9   # after a fine write inside a sweep_schedule run: too short for the
                        # rebuilt DAC, whose gate line (about 50 pF) takes a 512-LSB write to
                        # one LSB in 240 to 260 ns; simulate_runs holds fine through a run
CHECK_CYCLES = 30       # cycles of the check of a table's code (about 10 ppm of edge noise)
CHECK_LATE_S = 200e-9   # the check's late window starts here, as a loop holds a code
MIN_CYCLES = 3          # whole cycles of ckv measured for each code of a sweep
WINDOW_MARGIN = 1.15    # a window holds this many guessed periods a cycle (plus two): ss_hot
                        # runs up to 10 % slower than the guess (24 cycles at 0.6 GHz, ss_hot,
                        # found 23 in a window of 26 guesses)
STEPS_PER_CYCLE = 40    # largest time step = period estimate / this (50 took the dco bench
                        # to 9.6 CPU minutes at ss_hot)
RING_NODE = "v(xdco.n1)" # periods are timed on the ring's first node: its edges span a sixth of
RING_LEVEL = 1 / 3      # a period, where ckv's (about 50 ps) fall between two time steps at
                        # P / 40 (band 254 at tt: ckv's periods scattered by 2 700 ppm from
                        # cycle to cycle, n1's at vdd / 3 by 170)
CKV_LOAD_F = 50e-15     # tdc + retime + counter + ckbuf inputs and wire (the architecture, Shared interfaces)
IB_WIRE_F = 15e-15      # wire estimate, 100 um of bias line between the blocks
CODE_EDGE_S = 100e-12   # edge of the sources in front of the code buffers
CODE_R = 100.0          # source resistance of a code input where no buffer drives it, ohm
DRIVER = "sky130_fd_sc_hd__buf_2"
# trapezoidal steps held to the truncation error more tightly than the default 7, for a
# run that stopped on a time step too small: a sweep run at tt (codes through buffers)
# did so at a band change (band 1 to 2, 10 ps largest step) and ran with trtol 1; trtol
# 1 costs a third more steps at ff_cold, so it is the second attempt, not the first
TRTOL = ".option trtol=1"
# KLU in place of ngspice's default SPARSE solver, for a deck given klu=True: 7 % less CPU
# on a sweep run (21 % on the counter's deck, 23 % on the TDC's). The same time steps and
# voltages to round-off (a 0.45 us sweep run, tt: the same 36 123 points, 5.7 uV largest
# difference on ckv); in runs of 1 to 1.7 us the round-off moves a few steps, and the
# slower bands' codes (3-cycle windows) then moved by 0 to 0.13 % (median 0.02 %, bands
# 120 to 255, tt): the scatter of those windows' edge times, which the code-step and
# check runs measure more finely. No deck here runs .noise, which KLU breaks.
KLU = ".option klu"
FINE_MAX = 1023
BANDS = 256
GROUP_RATIO = 1.25      # a sweep run spans bands whose period guesses differ by at most this
GROUP_CODES = 96        # and at most this many codes
KIT_SC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LINE_NETS = dcoview.LINES


# ---------------------------------------------------------------- measurement
def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation); rising or falling only."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("time and value must be equal 1-D arrays of 2 or more points")
    a, b = v[:-1] - level, v[1:] - level
    idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def period_duty(t, v, level, t_from=0.0, min_cycles=MIN_CYCLES, t_to=None):
    """(period, duty, t_first, t_last) of a clock: period from the rising crossings between
    t_from and t_to (the end when None), duty = high time / period averaged over those
    cycles (high time from each rising crossing to the next falling one). t_first and
    t_last bound the whole cycles used. Raises ValueError when too few cycles or when the
    edges do not alternate."""
    r = crossings(t, v, level, True)
    r = r[r >= t_from]
    if t_to is not None:
        r = r[r <= t_to]
    f = crossings(t, v, level, False)
    if len(r) < min_cycles + 1:
        raise ValueError(f"only {max(len(r) - 1, 0)} whole cycles after {t_from:.4g} s")
    period = (r[-1] - r[0]) / (len(r) - 1)
    highs = []
    for r0, r1 in zip(r[:-1], r[1:]):
        fk = f[(f > r0) & (f < r1)]
        if len(fk) != 1:
            raise ValueError(f"{len(fk)} falling edges between rising edges at {r0:.4g} and {r1:.4g} s")
        highs.append(fk[0] - r0)
    return period, float(np.mean(highs)) / period, r[0], r[-1]


def ring_period_duty(t, ckv, ring, vdd, t_from=0.0, min_cycles=MIN_CYCLES, t_to=None):
    """(period, duty, t_first, t_last): the period and the window from the ring node's
    rising crossings of RING_LEVEL x vdd, the duty from ckv's edges within that window."""
    per, _, ta, tb = period_duty(t, ring, RING_LEVEL * vdd, t_from, min_cycles, t_to)
    _, duty, _, _ = period_duty(t, ckv, vdd / 2, ta, max(min_cycles - 1, 1), tb)
    return per, duty, ta, tb


def per_cycle(t, v, level):
    """Every whole cycle of a clock: (start, period) arrays, a cycle running from one
    rising crossing of level to the next. Raises when there are fewer than two cycles."""
    r = crossings(t, v, level, True)
    if len(r) < 3:
        raise ValueError(f"only {max(len(r) - 1, 0)} whole cycles")
    return r[:-1], np.diff(r)


def settle_time(start, period, t_step, t_end, tol, final_s, smooth=8):
    """Settling of a clock's period after a change at t_step, inside the record up to t_end.

    start, period: per_cycle() of the run. The final period is the mean over the whole
    cycles that start in the last final_s before t_end; each cycle after t_step is
    judged by the mean of `smooth` consecutive periods (so that the simulator's
    edge-time noise does not count as motion). Returns (settle_s, final_period), the
    time from t_step to the end of the last smoothed window that lies more than tol
    (relative) from the final period (0 when none does). Raises when the record holds
    too few cycles, or when a window in the final stretch is still outside tol (not
    settled inside the record)."""
    start = np.asarray(start, float)
    period = np.asarray(period, float)
    if start.shape != period.shape or start.ndim != 1:
        raise ValueError("cycle starts and periods must be equal 1-D arrays")
    if not (t_end > t_step and final_s > 0 and tol > 0 and smooth >= 1):
        raise ValueError("bad window, tolerance or smoothing")
    sel = (start >= t_step) & (start + period <= t_end)
    s, p = start[sel], period[sel]
    fin = s >= t_end - final_s
    if fin.sum() < smooth or len(p) < 2 * smooth:
        raise ValueError(f"only {len(p)} cycles after the change, {int(fin.sum())} in the final window")
    p_final = float(p[fin].mean())
    kern = np.ones(smooth) / smooth
    m = np.convolve(p, kern, mode="valid")          # m[k]: cycles k .. k+smooth-1
    ends = s[smooth - 1:] + p[smooth - 1:]          # end of each window
    out = np.abs(m / p_final - 1.0) > tol
    if not np.any(out):
        return 0.0, p_final
    last = int(np.nonzero(out)[0][-1])
    if s[last] >= t_end - final_s:
        raise ValueError(f"not settled inside the record: {1e6 * (m[last] / p_final - 1):.0f} ppm "
                         f"off at {1e9 * ends[last]:.2f} ns")
    return float(ends[last] - t_step), p_final


def read_wave(path, ncols):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames: a name
    line, then rows of time and ncols values. Raises on a missing, short or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != ncols + 1:
            raise ValueError(f"{path}:{n}: {len(parts)} columns, expected {ncols + 1}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise ValueError(f"{path}:{n}: not a number row") from None
    if len(rows) < 20:
        raise ValueError(f"{path}: only {len(rows)} rows")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return a[:, 0], a[:, 1:]


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power from a supply between t0 and t1 (trapezoidal on the simulator's own
    steps); an ngspice source's current is negative when it delivers power."""
    t = np.asarray(t, float)
    i = np.asarray(i_supply, float)
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 10 or t1 <= t0:
        raise ValueError("too few points to average the supply current")
    ts, i_s = t[sel], i[sel]
    return -vdd * np.trapezoid(i_s, ts) / (ts[-1] - ts[0])


def fine_code_for(freqs_by_code, f_target):
    """Fine code that gives f_target in one band, linear between measured (code, f)
    points; None where the band's range does not hold it. Raises when f does not rise
    with the code."""
    pts = sorted(freqs_by_code.items())
    if len(pts) < 2:
        raise ValueError("a band needs at least two measured fine codes")
    for (c0, f0), (c1, f1) in zip(pts, pts[1:]):
        if f1 <= f0:
            raise ValueError(f"frequency does not rise with the fine code between {c0} and {c1}")
        if f0 <= f_target <= f1:
            return c0 + (f_target - f0) * (c1 - c0) / (f1 - f0)
    return None


def band_table_checks(f0, f1):
    """Figures of a per-band table. f0[b], f1[b]: frequency of band b at fine 0 and 1023
    (band 0 fastest). Returns dict with
      step_over_fine   largest |f(b) - f(b+1)| (at either fine end) over the smaller fine
                       range f(b,1023) - f(b,0) of the two bands,
      worst_band       the band b of that step,
      nonmonotonic     count of band steps (either fine end) where f does not fall, plus
                       bands whose frequency does not rise with the fine code,
      ppm_min, ppm_max fine gain (f(b,1023) - f(b,0)) / 1023 over the band's mid
                       frequency, in ppm of f per LSB, least and greatest over bands."""
    f0 = np.asarray(f0, float)
    f1 = np.asarray(f1, float)
    if f0.shape != f1.shape or f0.ndim != 1 or len(f0) < 2:
        raise ValueError("need equal tables of two or more bands")
    rng = f1 - f0
    bad_fine = int(np.sum(rng <= 0))
    bad_band = int(np.sum(np.diff(f0) >= 0) + np.sum(np.diff(f1) >= 0))
    step = np.maximum(np.abs(np.diff(f0)), np.abs(np.diff(f1)))
    denom = np.minimum(rng[:-1], rng[1:])
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(denom > 0, step / denom, np.inf)
    worst = int(np.argmax(ratio))
    ppm = rng / FINE_MAX / ((f0 + f1) / 2) * 1e6
    return {"step_over_fine": float(ratio[worst]), "worst_band": worst,
            "nonmonotonic": bad_fine + bad_band,
            "ppm_min": float(ppm.min()), "ppm_max": float(ppm.max())}


def band_steps(f):
    """Steps between neighbouring measured bands at each fine code. f: {(band, fine):
    f_hz}. Returns [(fine, b0, b1, rel)] with rel = f(b1) / f(b0) - 1 for b0 < b1 the
    next measured band (a band adds capacitance, so rel must be negative)."""
    out = []
    for fine in sorted({k[1] for k in f}):
        bands = sorted(b for b, c in f if c == fine)
        for b0, b1 in zip(bands, bands[1:]):
            if not (f[(b0, fine)] > 0 and f[(b1, fine)] > 0):
                raise ValueError(f"frequency not positive at band {b0} or {b1}, fine {fine}")
            out.append((fine, b0, b1, f[(b1, fine)] / f[(b0, fine)] - 1.0))
    return out


def monotonic_fails(f):
    """Band steps (between neighbouring measured bands at one fine code) that do not
    lower f, plus fine steps (between neighbouring measured fine codes of one band)
    that do not raise it. f: {(band, fine): f_hz}."""
    bad = sum(1 for *_, rel in band_steps(f) if rel >= 0)
    for band in sorted({k[0] for k in f}):
        fines = sorted(c for b, c in f if b == band)
        bad += sum(1 for c0, c1 in zip(fines, fines[1:]) if f[(band, c1)] <= f[(band, c0)])
    return bad


def step_over_fine(f, lo=0, hi=FINE_MAX):
    """Largest one-unit band step over the fine range of its bands. f: {(band, fine):
    f_hz}; a band's fine range is f(b, hi) - f(b, lo). Each step between bands b and b
    + 1 measured at one fine code is divided by the smaller measured range of the two
    (a band whose range is not measured does not count). Returns (ratio, band, fine);
    raises when no step has a measured range or a range does not rise."""
    rng = {}
    for b in {k[0] for k in f}:
        if (b, lo) in f and (b, hi) in f:
            rng[b] = f[(b, hi)] - f[(b, lo)]
            if not rng[b] > 0:
                raise ValueError(f"band {b}: f does not rise from fine {lo} to {hi}")
    best = None
    for fine, b0, b1, rel in band_steps(f):
        if b1 != b0 + 1:
            continue
        ranges = [rng[b] for b in (b0, b1) if b in rng]
        if not ranges:
            continue
        ratio = abs(f[(b1, fine)] - f[(b0, fine)]) / min(ranges)
        if best is None or ratio > best[0]:
            best = (ratio, b0, fine)
    if best is None:
        raise ValueError("no one-unit band step beside a measured fine range")
    return best


def chord_ppm(f, lo=256, hi=768):
    """{band: fine gain in ppm of f per LSB} from the chord between fine lo and hi
    (25 and 75 % of the range), over its mid frequency, for every band measured at both.
    Raises when f does not rise along a chord or no band has both."""
    out = {}
    for b in sorted({k[0] for k in f}):
        if (b, lo) in f and (b, hi) in f:
            f0, f1 = f[(b, lo)], f[(b, hi)]
            if not f1 > f0:
                raise ValueError(f"band {b}: f does not rise from fine {lo} to {hi}")
            out[b] = (f1 - f0) / (hi - lo) / ((f0 + f1) / 2) * 1e6
    if not out:
        raise ValueError(f"no band measured at fine {lo} and {hi}")
    return out


def incremental_gain(points):
    """Incremental fine gain of one band from {fine: f_hz} at three or more codes: the
    chords' gains (Hz per LSB, in code order), their mean, and the largest deviation
    of a chord from the mean in percent. Raises when f does not rise with the code."""
    pts = sorted(points.items())
    if len(pts) < 3:
        raise ValueError("need three or more fine codes")
    gains = []
    for (c0, f0), (c1, f1) in zip(pts, pts[1:]):
        if not f1 > f0:
            raise ValueError(f"f does not rise from fine {c0} to {c1}")
        gains.append((f1 - f0) / (c1 - c0))
    mean = float(np.mean(gains))
    return gains, mean, float(100 * max(abs(g / mean - 1) for g in gains))


def table_between(f, bands=range(BANDS)):
    """{band: {fine: f_hz}} for every band from measured bands at each fine code: the
    period is taken linear in band between measured bands (each unit adds one capacitor
    to a ring whose delay follows its load). f: {(band, fine): f_hz}; a fine code needs
    two or more measured bands, and a band outside them is not extrapolated."""
    out = {}
    for fine in sorted({k[1] for k in f}):
        mb = sorted(b for b, c in f if c == fine)
        if len(mb) < 2:
            continue
        per = [1.0 / f[(b, fine)] for b in mb]
        for b in bands:
            if mb[0] <= b <= mb[-1]:
                out.setdefault(b, {})[fine] = float(1.0 / np.interp(b, mb, per))
    if not out:
        raise ValueError("no fine code measured at two bands")
    return out


def pushing_hz_v(f_lo, f_hi, dv):
    """Supply pushing (Hz/V) from one code's frequency at vdd - dv/2 and vdd + dv/2."""
    if not dv > 0:
        raise ValueError("the supply step must be positive")
    return (f_hi - f_lo) / dv


def period_guess(band):
    """A period a little above tt's at fine 0 (ss_hot runs about 10 % slower: its
    cycles take a few more steps, still at least MIN_CYCLES measured)."""
    return (0.55 + 0.0104 * band) * 1e-9


def sweep_schedule(points, band_settle_s=BAND_SETTLE_S, fine_settle_s=FINE_SETTLE_S,
                   cycles=MIN_CYCLES, start_s=START_S):
    """Splits (band, fine) codes into runs and orders them so that neighbours follow each
    other: one fine code at a time, its bands in order, up for one fine code and down for
    the next, so that most changes are a band step and the fine code (whose DAC settles
    slowest) changes once for each fine code of a run. A run spans bands whose period
    guesses differ by at most GROUP_RATIO and at most GROUP_CODES codes (its time step
    suits its fastest band). A code is held start_s after the kick (the first of a run),
    fine_settle_s after a change of fine, band_settle_s after a change of band alone,
    then WINDOW_MARGIN x cycles + 2 guessed periods. Returns a list of runs, each a list of
    (index into points, band, fine, t_change, t_measure, t_next): the code is applied at
    t_change and measured over the whole cycles between t_measure and t_next."""
    for b, f in points:
        if not (0 <= b < BANDS and 0 <= f <= FINE_MAX):
            raise ValueError(f"code out of range: band {b} fine {f}")
    if not points:
        raise ValueError("no codes to simulate")
    by_band = {}
    for j, (b, f) in enumerate(points):
        by_band.setdefault(b, []).append((f, j))
    groups, cur, first = [], [], None
    for b in sorted(by_band):
        if cur and (period_guess(b) > GROUP_RATIO * period_guess(first)
                    or sum(len(by_band[x]) for x in cur) + len(by_band[b]) > GROUP_CODES):
            groups.append(cur)
            cur = []
        if not cur:
            first = b
        cur.append(b)
    groups.append(cur)
    out = []
    for bands in groups:
        codes = [(f, b, j) for b in bands for f, j in by_band[b]]
        fines = sorted({f for f, _, _ in codes})
        order = []
        for n, fv in enumerate(fines):
            order += sorted(((b, fv, j) for f, b, j in codes if f == fv), reverse=bool(n % 2))
        t, rows, prev = 0.0, [], None
        for b, f, j in order:
            if prev is None:
                settle = start_s
            elif f != prev[1]:
                settle = fine_settle_s
            else:
                settle = band_settle_s
            hold = settle + (WINDOW_MARGIN * cycles + 2) * period_guess(b)
            rows.append((j, b, f, t, t + settle, t + hold))
            t += hold
            prev = (b, f)
        out.append(rows)
    return out


def run_schedule(codes, band_settle_s=BAND_SETTLE_S, fine_settle_s=FINE_SETTLE_S, cycles=MIN_CYCLES,
                 start_s=START_S):
    """Times of one run's (band, fine) codes in the order given: the first held start_s
    after the kick, a code whose fine differs from the code before fine_settle_s, one
    whose band alone differs band_settle_s, then WINDOW_MARGIN x cycles + 2 guessed
    periods. Returns [(band, fine, t_change, t_measure, t_next)]."""
    if not codes:
        raise ValueError("no codes in a run")
    rows, t, prev = [], 0.0, None
    for b, f in codes:
        if not (0 <= b < BANDS and 0 <= f <= FINE_MAX):
            raise ValueError(f"code out of range: band {b} fine {f}")
        if prev is None:
            settle = start_s
        elif f != prev[1]:
            settle = fine_settle_s
        elif b != prev[0]:
            settle = band_settle_s
        else:
            raise ValueError(f"band {b} fine {f} twice in a row")
        hold = settle + (WINDOW_MARGIN * cycles + 2) * period_guess(b)
        rows.append((b, f, t, t + settle, t + hold))
        t += hold
        prev = (b, f)
    return rows


# ---------------------------------------------------------------- decks
def corner_env(temp=None, out=None):
    """(header, netlist, vdd) of this corner; with temp, a copy of the header with its
    .temp line set to temp, written into out."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    for name, val in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not val or not Path(val).is_file():
            raise FileNotFoundError(f"{name} is not set to a file")
    if not vdd:
        raise ValueError("SIGNOFF_VDD is not set")
    if temp is not None:
        text = Path(header).read_text()
        if not re.search(r"^\.temp\s", text, flags=re.M):
            raise ValueError(f"{header} has no .temp line")
        header = Path(out) / f"header_T{temp:g}.spice"
        header.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M))
    return str(header), netlist, float(vdd)


def kit_cells(out, names=(DRIVER,), filename="dco_kit_cells.spice"):
    """A run-time copy, in the run folder, of the kit standard cells that the decks use
    (the kit's whole library takes long to read); the kit's file stays where it is.
    The one copier of the benches (the loop decks and the hand-over bench call it)."""
    text = KIT_SC.read_text()
    parts = []
    for name in names:
        m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not m:
            raise ValueError(f"kit cell {name} not in {KIT_SC}")
        parts.append(m.group(0))
    path = Path(out) / filename
    # written whole under a name of this thread's own, then renamed: runs of one bench
    # side by side may copy it at once, and none reads a half-written file
    tmp = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    tmp.write_text(f"* copied at run time from {KIT_SC}\n" + "\n".join(parts) + "\n")
    os.replace(tmp, path)
    return path


def line_pwl(bands, fines, vdd, edge=CODE_EDGE_S):
    """{line: PWL text} of the 48 code lines for (t, band) and (t, fine) changes (each list's
    first at t = 0), and the (band, fine) codes that the run holds."""
    for changes in (bands, fines):
        if not changes or changes[0][0] != 0.0:
            raise ValueError("the first code must be applied at t = 0")
    times = sorted({t for t, _ in bands} | {t for t, _ in fines})
    at = lambda ch, t: [c for tc, c in ch if tc <= t][-1]   # noqa: E731
    codes = [(at(bands, t), at(fines, t)) for t in times]
    levels = [dcoview.code_lines(b, f) for b, f in codes]
    pwl = {}
    for n in LINE_NETS:
        pts = [(0.0, vdd * levels[0][n])]
        for t, lv, lp in zip(times[1:], levels[1:], levels[:-1]):
            if lv[n] != lp[n]:
                pts += [(t, vdd * lp[n]), (t + edge, vdd * lv[n])]
        pwl[n] = " ".join(f"{t:.6e} {v:g}" for t, v in pts)
    return pwl, sorted(set(codes))




def deck(header, netlist, kit, vdd, bands, fines, pd, tran, save, kick=True, meters=False, drivers=True,
         tight=False, title="dco bench", klu=False, view=None):
    """An ngspice deck of bias + dco. bands, fines: (t, code) changes; pd: (t, level)
    changes of the power-down input (level 0/1); tran: (tstep, tstop, tmax); save: the
    wrdata file and its vectors. With meters, the bias outputs reach the DCO through
    0 V sources (vmdco, vmdac) that read their currents. drivers: True puts a kit buffer
    (the logic's output stage) in front of pd and of every code line whose level changes
    in the run, "fine_written" the same, False none; an input without one is reached
    through CODE_R (a held line drives only decode gates). kick starts the ring from 0.7 V
    on its first node (a run with pd low from the start); a pd release needs none. tight
    adds TRTOL; klu adds KLU. view: a path where the compact view of the netlist over the
    run's codes is written and read in place of the netlist (benches/dcoview.py)."""
    if drivers not in (True, False, "fine_written"):
        raise ValueError(f"drivers must be True, False or 'fine_written', not {drivers!r}")
    pwl, codes = line_pwl(bands, fines, vdd)
    if view is not None:
        text, _ = dcoview.compact(Path(netlist).read_text(), codes, alias=True)
        Path(view).write_text(f"* compact view of the rebuilt DCO over {len(codes)} codes, written by benches/dcoview.py\n"
                              + text)
        netlist = str(view)
    L = [f"* {title}: bias and dco on transistors, codes through kit buffers",
         f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit}"',
         ".option method=trap", TRTOL if tight else "* trtol: the default",
         KLU if klu else "* solver: the default",
         f"Vdd vdd 0 {vdd}", f"Vddb vddb 0 {vdd} $ bias supply, apart from the DCO's",
         f"Vdrv vdrv 0 {vdd} $ the code drivers' supply, apart from the DCO's"]

    def drive(n, text):
        buffered = drivers is not False and (n == "pd" or len(text.split()) > 2)
        L.append(f"Vs{n} s{n} 0 pwl({text})")
        L.append(f"Xd{n} s{n} 0 0 vdrv vdrv {n} {DRIVER}" if buffered else f"Rd{n} s{n} {n} {CODE_R:g}")

    pd_pts = [(0.0, pd[0][1])]
    for (t, lv), (_, lp) in zip(pd[1:], pd[:-1]):
        if lv != lp:
            pd_pts += [(t, lp), (t + CODE_EDGE_S, lv)]
    drive("pd", " ".join(f"{t:.6e} {vdd * lv:g}" for t, lv in pd_pts))
    for n in LINE_NETS:
        drive(n, pwl[n])
    sfx = "_b" if meters else ""
    L.append(f"Xbias pd ib_dco{sfx} ib_dac{sfx} vddb 0 bias")
    if meters:
        L += ["Vmdco ib_dco ib_dco_b 0 $ meters of the two reference currents", "Vmdac ib_dac ib_dac_b 0"]
    L += [f"Cw_ibdco ib_dco{sfx} 0 {IB_WIRE_F} $ wire estimate, 100 um",
          f"Cw_ibdac ib_dac{sfx} 0 {IB_WIRE_F} $ wire estimate, 100 um",
          f"Xdco pd ib_dco ib_dac {' '.join(LINE_NETS)} ckv vdd 0 dco_therm",
          f"Cck ckv 0 {CKV_LOAD_F} $ four block inputs and 10 fF of wire"]
    if kick:
        L.append(".ic v(xdco.n1)=0.7 $ near the ring's mean level, so the restorer's coupling starts close")
    tstep, tstop, tmax = tran
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran {tstep:.4g} {tstop:.6g} 0 {tmax:.4g}",
          f"wrdata {save[0]} {' '.join(save[1])}", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


class StepTooSmall(RuntimeError):
    """ngspice stopped on 'timestep too small'."""


def run_ngspice(text, out, tag):
    """Writes and runs one deck in out; raises when ngspice fails or reports an error
    (StepTooSmall when it stopped on a time step too small)."""
    out = Path(out).resolve()
    sp = out / f"{tag}.sp"
    sp.write_text(text)
    log = out / f"{tag}.log"
    with open(log, "w") as fh:
        r = simgate.run(["ngspice", "-b", str(sp)], stdout=fh, stderr=subprocess.STDOUT, cwd=out)
    text = log.read_text(errors="replace")
    low = text.lower()
    if "timestep too small" in low:
        raise StepTooSmall(f"ngspice: time step too small; see {log}")
    if r.returncode != 0:
        raise RuntimeError(f"ngspice exited {r.returncode}; see {log}")
    for bad in ("singular matrix", "aborted", "error:"):
        if bad in low or "Error" in text:
            raise RuntimeError(f"ngspice reported '{bad}'; see {log}")


def run_tran(make, tmax, out, tag):
    """Runs the deck make(tmax, tight) returns, first with ngspice's default trtol; where
    trapezoidal integration stops on a time step too small, runs it again with TRTOL
    (tight=True) and says so."""
    try:
        run_ngspice(make(tmax, False), out, tag)
    except StepTooSmall as e:
        print(f"note: {tag}: {e}; again with {TRTOL}")
        run_ngspice(make(tmax, True), out, tag)


# ---------------------------------------------------------------- simulation
def simulate(points, out, tag="dco", temp=None, band_settle_s=BAND_SETTLE_S,
             fine_settle_s=FINE_SETTLE_S, cycles=MIN_CYCLES,
             steps=STEPS_PER_CYCLE, klu=False, workers=1, window_cycles=None, start_s=START_S):
    """Simulates every (band, fine) in points at this corner (at temp where given), in runs
    of neighbouring codes (sweep_schedule). Returns, in the order of points, dicts: band,
    fine, f_hz, duty (0..1), p_w (DCO supply only, over the measured cycles). klu: the decks
    use KLU; workers: this many runs side by side (each run is its own deck and files, so
    the results do not depend on it); window_cycles: the window that sweep_schedule sizes
    (WINDOW_MARGIN x window_cycles + 2 guessed periods), larger where a ring may run well
    below the guess; cycles stays the fewest whole cycles accepted (default: the window
    of cycles); start_s: the hold after the kick (a search that needs the band to about
    1 % may take less than START_S)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = corner_env(temp, out)
    wdir = out / f"{tag}_waves"
    wdir.mkdir(parents=True, exist_ok=True)
    for old in wdir.glob("*.txt"):
        old.unlink()
    kit = kit_cells(out)
    t0 = time.time()
    res = [None] * len(points)

    def one(n, run):
        changes_b = [(row[3], row[1]) for row in run]
        changes_f = [(row[3], row[2]) for row in run]
        tmax = min(period_guess(row[1]) for row in run) / steps
        wave = wdir / f"run{n:02d}.txt"
        make = lambda tm, tight: deck(header, netlist, kit, vdd, changes_b, changes_f, [(0.0, 0)],  # noqa: E731
                                      (tm * 5, run[-1][5], tm), (str(wave), ["v(ckv)", "i(vdd)", RING_NODE]),
                                      drivers=False, tight=tight, klu=klu, view=wdir / f"run{n:02d}_dco.spice")
        run_tran(make, tmax, out, f"{tag}_run{n:02d}")
        t, cols = read_wave(wave, 3)
        for j, b, f, _, tm, tn in run:
            try:
                per, duty, ta, tb = ring_period_duty(t, cols[:, 0], cols[:, 2], vdd, tm, cycles, tn)
            except ValueError as e:
                raise RuntimeError(f"band {b} fine {f}: {e}") from None
            p = mean_power(t, cols[:, 1], vdd, ta, tb)
            res[j] = {"band": b, "fine": f, "f_hz": float(1.0 / per), "duty": float(duty), "p_w": float(p)}

    runs = list(enumerate(sweep_schedule(points, band_settle_s, fine_settle_s, window_cycles or cycles,
                                         start_s)))
    if workers <= 1:
        for n, run in runs:
            one(n, run)
    else:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            for fut in [pool.submit(one, n, run) for n, run in runs]:
                fut.result()            # a failed run raises here
    print(f"ngspice: {len(points)} codes in {time.time() - t0:.0f} s ({tag})")
    return res


def simulate_runs(runs, out, tag="dco_runs", temp=None, cycles=MIN_CYCLES, steps=STEPS_PER_CYCLE,
                  window_cycles=None,
                  workers=1, start_s=START_S, band_settle_s=BAND_SETTLE_S, vdd=None):
    """Simulates runs given whole: each a list of (band, fine) in the order held, each
    code held as run_schedule says (a run that keeps its fine code keeps the DAC still:
    its bias line recovers from a write over tens of ns). vdd: every supply and code
    level at this value in place of the corner's (same models and temperature).
    Returns, for each run, dicts in its order: band, fine, f_hz, duty, p_w (DCO supply
    over the measured cycles), vr_v (the ring's source node over them). start_s and steps
    may be lists, one value a run. window_cycles: the window that run_schedule sizes, where a
    ring may run well below the guessed period (cycles stays the fewest accepted)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd_c = corner_env(temp, out)
    vdd = vdd_c if vdd is None else float(vdd)
    wdir = out / f"{tag}_waves"
    wdir.mkdir(parents=True, exist_ok=True)
    kit = kit_cells(out)
    each = lambda x: list(x) if isinstance(x, (list, tuple)) else [x] * len(runs)  # noqa: E731
    starts, spc = each(start_s), each(steps)
    if len(starts) != len(runs) or len(spc) != len(runs):
        raise ValueError("start_s and steps: one value, or one a run")
    scheds = [run_schedule(r, band_settle_s, FINE_SETTLE_S, window_cycles or cycles, s0) for r, s0 in zip(runs, starts)]
    res = [None] * len(runs)

    def one(n):
        rows = scheds[n]
        tmax = min(period_guess(b) for b, *_ in rows) / spc[n]
        wave = wdir / f"run{n:02d}.txt"
        make = lambda tm, tight: deck(header, netlist, kit, vdd, [(r[2], r[0]) for r in rows],  # noqa: E731
                                      [(r[2], r[1]) for r in rows], [(0.0, 0)], (tm * 5, rows[-1][4], tm),
                                      (str(wave), ["v(ckv)", "i(vdd)", "v(xdco.vr)", RING_NODE]),
                                      drivers=False, tight=tight, view=wdir / f"run{n:02d}_dco.spice")
        run_tran(make, tmax, out, f"{tag}_run{n:02d}")
        t, cols = read_wave(wave, 4)
        got = []
        for b, f, _, tm, tn in rows:
            try:
                per, duty, ta, tb = ring_period_duty(t, cols[:, 0], cols[:, 3], vdd, tm, cycles, tn)
            except ValueError as e:
                raise RuntimeError(f"{tag} run {n}: band {b} fine {f}: {e}") from None
            sel = (t >= ta) & (t <= tb)
            vr = float(np.trapezoid(cols[sel, 2], t[sel]) / (t[sel][-1] - t[sel][0]))
            got.append({"band": b, "fine": f, "f_hz": float(1.0 / per), "duty": float(duty),
                        "p_w": float(mean_power(t, cols[:, 1], vdd, ta, tb)), "vr_v": vr})
        res[n] = got

    if workers <= 1:
        for n in range(len(runs)):
            one(n)
    else:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            for fut in [pool.submit(one, n) for n in range(len(runs))]:
                fut.result()            # a failed run raises here
    return res


def band_table(out, codes=(0, 512, 1023), bands=range(BANDS), temp=None, tag="dco_table"):
    """{band: {fine: f_hz}} at this corner (temp where given), every band at every code."""
    res = simulate([(b, c) for b in bands for c in codes], out, tag=tag, temp=temp)
    table = {}
    for r in res:
        table.setdefault(r["band"], {})[r["fine"]] = r["f_hz"]
    return table


def table_code(f_target, table):
    """(band, fine) of a table {band: {fine: f_hz}} for f_target: the band whose
    piecewise-linear line through its points holds f_target nearest mid-code, and that
    (unrounded) code. code_for refines around it; raises when no band holds f_target."""
    codes = {b: fine_code_for(pts, f_target) for b, pts in table.items()}
    held = [b for b, c in codes.items() if c is not None]
    if not held:
        raise ValueError(f"no band of the table holds {f_target / 1e9:.4g} GHz")
    band = min(held, key=lambda b: abs(codes[b] - FINE_MAX / 2))
    return band, codes[band]


def fine_lsb_at(points, fine):
    """Local fine LSB (Hz) of one band at a fine code: the slope of the segment of
    {fine: f_hz} that holds the code (the end segments beyond the points)."""
    pts = sorted(points.items())
    if len(pts) < 2:
        raise ValueError("a band needs at least two measured fine codes")
    for (c0, f0), (c1, f1) in zip(pts, pts[1:]):
        if fine <= c1 or (c1, f1) == pts[-1]:
            if not f1 > f0:
                raise ValueError(f"frequency does not rise with the fine code between {c0} and {c1}")
            return (f1 - f0) / (c1 - c0)


def next_fine(fine, f_hz, f_target, lsb_hz):
    """The next fine code of a search that measured f_hz at fine: the code moved by the
    rounded error in LSBs, held to 0 .. FINE_MAX; None when it stays (within half an LSB)."""
    if not lsb_hz > 0:
        raise ValueError("the fine LSB must be positive")
    step = int(round((f_target - f_hz) / lsb_hz))
    nxt = min(max(fine + step, 0), FINE_MAX)
    return None if nxt == fine else nxt


def code_for(f_target, out, table, tag="dco_code", lsb_hz=None, tries=3, klu=False):
    """The table's code for f_target, found and checked by runs alone from the ring's
    start, each measured CHECK_LATE_S later (check_code).

    table: {band: {fine: f_hz}} (table_between of the sweep). The band whose
    piecewise-linear line holds f_target nearest mid-code is kept; its code starts from
    that line, and each check moves it by its error in LSBs (next_fine; lsb_hz, else the
    table's local slope) until a check lies within half an LSB, for at most `tries`
    checks. Returns dict band, fine, f_hz, duty and p_w (the last check's late window),
    err_ppm and err_lsb (its error), first_err_lsb (the table line's own code), drift_ppm
    (the last check's), lsb_hz, checks (the count)."""
    band, c = table_code(f_target, table)
    fine = int(round(c))
    lsb = lsb_hz or fine_lsb_at(table[band], fine)
    first = None
    for n in range(tries):
        chk = check_code(band, fine, out, tag=f"{tag}_check{n}", klu=klu)
        err = (chk["f_hz"] - f_target) / lsb
        first = err if first is None else first
        nxt = next_fine(fine, chk["f_hz"], f_target, lsb)
        if nxt is None or n == tries - 1:
            break
        fine = nxt
    return {"band": band, "fine": fine, "f_hz": chk["f_hz"], "duty": chk["duty"], "p_w": chk["p_w"],
            "err_ppm": 1e6 * (chk["f_hz"] - f_target) / f_target, "err_lsb": float(err),
            "first_err_lsb": float(first), "drift_ppm": chk["drift_ppm"], "lsb_hz": float(lsb), "checks": n + 1}


def check_code(band, fine, out, tag="dco_check", temp=None, klu=False):
    """One code alone, from the ring's kick: the frequency over CHECK_CYCLES cycles from
    CHECK_LATE_S (as a loop holds the code) and its drift from the same count of cycles
    after START_S. Returns dict f_hz, duty, p_w (late window), f_early_hz, drift_ppm."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = corner_env(temp, out)
    kit = kit_cells(out)
    g = period_guess(band)
    t_stop = CHECK_LATE_S + (CHECK_CYCLES + 2) * g
    wave = out / f"{tag}_wave.txt"
    make = lambda tm, tight: deck(header, netlist, kit, vdd, [(0.0, band)], [(0.0, fine)], [(0.0, 0)],  # noqa: E731
                                  (tm * 5, t_stop, tm), (str(wave), ["v(ckv)", "i(vdd)", RING_NODE]),
                                  drivers=False, tight=tight, title="code check", klu=klu,
                                  view=out / f"{tag}_dco.spice")
    run_tran(make, g / STEPS_PER_CYCLE, out, tag)
    t, cols = read_wave(wave, 3)
    v, ring = cols[:, 0], cols[:, 2]
    pe, _, _, _ = ring_period_duty(t, v, ring, vdd, START_S, CHECK_CYCLES // 2, START_S + (CHECK_CYCLES + 1.5) * g)
    pl, duty, ta, tb = ring_period_duty(t, v, ring, vdd, CHECK_LATE_S, CHECK_CYCLES // 2)
    return {"f_hz": float(1 / pl), "duty": float(duty), "p_w": float(mean_power(t, cols[:, 1], vdd, ta, tb)),
            "f_early_hz": float(1 / pe), "drift_ppm": float(1e6 * (pe / pl - 1))}


def step_settling(start, period, bounds, fine_delta, names=("fine up", "band up", "band down"),
                  final_s=15e-9, smooth=8, t_first=START_S):
    """Settling of a run's code writes from its cycles (per_cycle). bounds: the times of
    the writes, then the end of the run; names: the writes (a name starts with "fine" or
    "band"), the first a fine write of fine_delta LSB. Each segment's final frequency is
    the mean over its last final_s, one LSB = (f after the first write - f before) /
    fine_delta. Returns dict settle_fine_ns and settle_band_ns (the latest of each kind,
    to one LSB), settle_fine_table_ns and settle_band_table_ns (to TABLE_TOL, 4-cycle
    means), steps [(name, settle_ns, f_before, f_after)], lsb_hz, f_before."""
    start = np.asarray(start, float)
    period = np.asarray(period, float)
    if len(bounds) != len(names) + 1 or any(b1 <= b0 for b0, b1 in zip(bounds, bounds[1:])):
        raise ValueError(f"need {len(names) + 1} increasing times: the writes and the end")
    if not names[0].startswith("fine") or any(n[:4] not in ("fine", "band") for n in names):
        raise ValueError("the first write must be a fine write, every write fine or band")
    finals = []
    for t_a, t_b in zip([t_first] + list(bounds[:-1]), bounds):
        sel = (start >= t_b - final_s) & (start + period <= t_b)
        if sel.sum() < smooth:
            raise ValueError(f"{int(sel.sum())} cycles in the final window before {t_b * 1e9:.1f} ns")
        finals.append(float(1.0 / period[sel].mean()))
    lsb = (finals[1] - finals[0]) / fine_delta
    if not lsb > 0:
        raise ValueError(f"the fine write does not raise f ({finals[0]:.6g} -> {finals[1]:.6g} Hz)")
    steps, table = [], {}
    for k, name in enumerate(names):
        try:
            st, _ = settle_time(start, period, bounds[k], bounds[k + 1], lsb / finals[k + 1], final_s, smooth)
            st_t, _ = settle_time(start, period, bounds[k], bounds[k + 1], TABLE_TOL, final_s, 4)
        except ValueError as e:
            raise ValueError(f"{name} at {bounds[k] * 1e9:.1f} ns: {e}") from None
        steps.append((name, st * 1e9, finals[k], finals[k + 1]))
        table.setdefault(name[:4], []).append(st_t * 1e9)
    late = lambda kind: max([s[1] for s in steps if s[0].startswith(kind)], default=0.0)  # noqa: E731
    return {"settle_fine_ns": late("fine"), "settle_band_ns": late("band"),
            "settle_fine_table_ns": max(table.get("fine", [0.0])),
            "settle_band_table_ns": max(table.get("band", [0.0])),
            "steps": steps, "lsb_hz": float(lsb), "f_before": finals[0]}


def startup_run(out, band, fine, t_rel=5e-9, t_stop=400e-9, temp=None, tmax=None, tag="dco_startup",
                klu=False):
    """bias + dco with pd high through the operating point, falling (through its buffer)
    at t_rel. Returns (t, cols, vdd): cols are v(ckv), the ib_dco and ib_dac currents
    (into the bias) and the bias supply's current. klu: the deck uses KLU."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = corner_env(temp, out)
    kit = kit_cells(out)
    tmax = tmax or period_guess(band) / STEPS_PER_CYCLE
    wave = out / f"{tag}_wave.txt"
    make = lambda tm, tight: deck(header, netlist, kit, vdd, [(0.0, band)], [(0.0, fine)],  # noqa: E731
                                  [(0.0, 1), (t_rel, 0)], (tm * 5, t_stop, tm),
                                  (str(wave), ["v(ckv)", "i(vmdco)", "i(vmdac)", "i(vddb)"]),
                                  kick=False, meters=True, drivers="fine_written", tight=tight, title="pd release",
                                  view=out / f"{tag}_dco.spice",
                                  klu=klu)
    run_tran(make, tmax, out, tag)
    t, cols = read_wave(wave, 4)
    return t, cols, vdd


def startup_ramp(t, v_ckv, level, t_rel):
    """The frequency ramp after pd falls at t_rel: [(t_ns, f_hz)] of every whole cycle,
    t from pd falling to the cycle's start. Raises when the ring makes fewer than two
    cycles."""
    s, p = per_cycle(t, v_ckv, level)
    sel = s >= t_rel
    if sel.sum() < 2:
        raise ValueError("fewer than two cycles after pd falls")
    return [(float((a - t_rel) * 1e9), float(1.0 / b)) for a, b in zip(s[sel], p[sel])]


def startup_settle(ramp, tol=0.01, final_s=50e-9, smooth=8):
    """Time (ns) from pd falling until the smoothed frequency stays within tol of its
    final value (the last final_s of the ramp), from startup_ramp's list."""
    if len(ramp) < 2 * smooth:
        raise ValueError(f"only {len(ramp)} cycles in the ramp")
    a = np.array(ramp, float)
    s = a[:, 0] * 1e-9
    p = 1.0 / a[:, 1]
    t_end = s[-1] + p[-1]
    st, _ = settle_time(s, p, 0.0, t_end, tol, final_s, smooth)
    return st * 1e9


def startup(out, band, fine, t_stop=400e-9, temp=None):
    """The DCO's frequency ramp after pd falls, bias and DCO together:
    [(t_ns, f_hz)], one entry a whole ckv cycle, t from pd falling to the cycle's start."""
    t_rel = 5e-9
    t, cols, vdd = startup_run(out, band, fine, t_rel=t_rel, t_stop=t_stop, temp=temp)
    return startup_ramp(t, cols[:, 0], vdd / 2, t_rel)
