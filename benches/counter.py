#!/usr/bin/env python3
"""Bench `counter`: retime and counter on transistors against an edge tally.

REF (a pulse source with 50 ps edges) and ckv (a tanh-squared sine with 40 ps
edges), each through a kit inverter, drive retime; retime's ckr drives the
counter. REF comes through sky130_fd_sc_hd__inv_2; ckv through
sky130_fd_sc_hd__inv_8, standing for the DCO's restoring stage: ckv carries
about 50 fF, which an inv_2 cannot swing fully above about 1.8 GHz. In the FCW
23 and 24 runs ckv runs at FCW x 50 MHz plus f_ref / 6 over six 20 ns REF
cycles, so REF's phase against ckv sweeps one whole DCO period; the counter
starts at 116 (.ic on its flops), so the tallies cross 127 -> 128 and
255 -> 0. A sweep point takes two 10 ns REF cycles, the counter preset to wrap
255 -> 0 in the second.

For every pair of successive ckr rising edges the ckv rising edges between them
are tallied from the waveform, and compared with the difference (mod 256) of
the counts that the register held after each of those ckr edges.

Bench `retime` (argument `capture`): the retime alone, its counter inputs as
their gate loads; REF in cycles of 6 ckv periods and 1/12 of one, 13 REF rises
at FCW 23 and 13 at FCW 24 (the second set 1/24 of a period later). Figure
capture_phase_t: the REF phase (ckv periods since ckv's rise, wrapped to
-1/2..1/2) at which the retime moves its capture to the next ckv edge, the
count's boundary at the retime's inputs.

Figures (name = value):
  count_errors    tally mismatches at FCW 23 and FCW 24 (both runs)
  ckr_margin_ps   least time between a ckr rising edge and any ckv rising edge,
                  FCW 24 run (about 1.2 GHz)
  ckr_margin_t    the same over the ckv period
  settle_ps       latest crossing of a count-state bit after a ckv rising edge,
                  FCW 24 run
  sample_margin_ps  least time between the register's internal sampling clock
                  rising and any crossing of a count-state bit, FCW 24 run
  fmax_ok_ghz     highest frequency of an ascending sweep up to which every
                  point counts right (0 when the first point fails)
  dco_fmax_ghz    the DCO's top frequency at this corner (bias and dco on
                  transistors, band 0, fine 1023: one short run of
                  benches/dcolib.py)
  fmax_need_ghz   1.25 x dco_fmax_ghz: the start-up norm and search visit
                  band 0, and the count must be right there with margin
  fmax_margin     fmax_ok_ghz / fmax_need_ghz (the sweep: 1.5 GHz, then 0.90
                  to 1.10 x fmax_need_ghz in steps of 0.05, stopping at the
                  first point that miscounts)
  power_mw        mean supply power of retime and counter, FCW 24 run
  wall_s          wall time of the bench

Started in the project root by signoff with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST (retime, counter, bias, dco) and SIGNOFF_VDD set. Exits non-zero when a simulation fails,
when an input is missing or garbled, or when too few edges are seen.
"""
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dcolib  # noqa: E402  (the DCO's own measurement at this corner)
import simgate  # noqa: E402  (ngspice runs start when memory allows)

F_REF = 50e6
NBITS = 8
MOD = 1 << NBITS
NREF = 6                # REF cycles of the FCW 23 and 24 runs: phase steps of T/6
NREF_SWEEP = 2          # REF cycles a sweep point (two tallies)
SWEEP_REF_S = 10e-9     # a sweep point's REF period: 23 to 37 counts a tally above 2.2 GHz.
                        # Near fmax the register's sample depends on which count transition
                        # meets a ckr edge: at ss_hot 5 ns failed 2.688 GHz (251 -> 252 read
                        # one early), which 10 and 20 ns pass
T_SKIP = 3e-9           # start-up: only the first ckv edge may miscount (en)
T_REF0 = 5e-9           # first REF rising edge at the source
T_CKV0 = 1e-9           # first ckv source fall (ckv's first rise)
EDGE = 50e-12           # REF source edge time (0-100 of the pulse source)
CKV_RISE = 40e-12       # ckv source 10-90 % time (a 50 ps ramp's)
PRESET_FCW = 116        # counter state at t = 0 in the FCW runs: 127 -> 128 in the
                        # first tally, 255 -> 0 in the last
CAP_PHASES = 12         # capture bench: REF phases a run, T/12 apart
CAP_CYCLE = 6           # capture bench: ckv periods a REF cycle (ckr settles in 1.5 T
                        # plus the flops' delays, under 1.5 ns at ss_hot, while REF is high)
CAP_REF0 = 2e-9         # capture bench: first REF rise at the source
SWEEP_FLOOR_GHZ = 1.5  # first sweep point (the project's row counter_fmax)
NEED_OVER_DCO = 1.25   # the count must hold to 1.25 x the DCO's top frequency
SWEEP_REL = [0.90 + 0.05 * i for i in range(5)]   # 0.90 .. 1.10 x the need


class BenchError(Exception):
    """A simulation or its data that cannot be used: the bench must fail."""


# --------------------------------------------------------------------------
# pure measuring functions (tested in tests/test_counter_measure.py)
# --------------------------------------------------------------------------
def crossings(t, v, thr, rising=True):
    """Times at which v crosses thr upward (rising) or downward, linearly
    interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise BenchError("crossings: time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("crossings: non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise BenchError("crossings: time is not increasing")
    a, b = v[:-1] - thr, v[1:] - thr
    if rising:
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    else:
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    frac = (thr - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def tally_edges(ckv_rise, ckr_rise):
    """Number of ckv rising edges strictly between ckr rising edges k and k+1,
    for each k (length len(ckr_rise) - 1)."""
    ckv_rise = np.asarray(ckv_rise, dtype=float)
    ckr_rise = np.asarray(ckr_rise, dtype=float)
    if np.any(np.diff(ckr_rise) <= 0) or np.any(np.diff(ckv_rise) <= 0):
        raise BenchError("tally_edges: edge times must increase")
    lo = np.searchsorted(ckv_rise, ckr_rise[:-1], side="right")
    hi = np.searchsorted(ckv_rise, ckr_rise[1:], side="left")
    return hi - lo


def sample_code(t, bits_msb_first, at, vdd):
    """Binary value of the bit waveforms (MSB first) at time `at`; None if a
    bit lies between 30 % and 70 % of vdd (no valid level)."""
    code = 0
    for v in bits_msb_first:
        x = float(np.interp(at, t, v))
        if x > 0.7 * vdd:
            b = 1
        elif x < 0.3 * vdd:
            b = 0
        else:
            return None
        code = (code << 1) | b
    return code


def count_errors(tally, codes, mod=MOD):
    """Mismatches between tally[k] (edges between sample k and k+1) and
    (codes[k+1] - codes[k]) mod `mod`. A code of None (no valid level) counts
    as an error on both intervals that use it. len(codes) == len(tally) + 1."""
    if len(codes) != len(tally) + 1:
        raise BenchError("count_errors: need one more code than tallies")
    errors = 0
    for k, n in enumerate(tally):
        a, b = codes[k], codes[k + 1]
        if a is None or b is None or (b - a) % mod != int(n) % mod:
            errors += 1
    return errors


def ckr_margin(ckv_rise, ckr_rise):
    """Least |t_ckr - t_ckv| over every ckr rising edge and its nearest ckv
    rising edge on either side."""
    ckv_rise = np.asarray(ckv_rise, dtype=float)
    ckr_rise = np.asarray(ckr_rise, dtype=float)
    if ckv_rise.size < 2 or ckr_rise.size < 1:
        raise BenchError("ckr_margin: too few edges")
    i = np.clip(np.searchsorted(ckv_rise, ckr_rise), 1, ckv_rise.size - 1)
    before = np.abs(ckr_rise - ckv_rise[i - 1])
    after = np.abs(ckv_rise[i] - ckr_rise)
    return float(np.min(np.minimum(before, after)))


def capture_reads(ref_rise, ckv_rise, ckr_rise):
    """For each REF rise with a ckv period around it and a CKR rise after it: its phase
    theta (ckv periods after the last ckv rise) and m, the ckv rises between it and that
    CKR rise. Returns (theta, m) as arrays."""
    ref_rise, ckv_rise, ckr_rise = (np.asarray(x, dtype=float) for x in (ref_rise, ckv_rise, ckr_rise))
    theta, m = [], []
    for t in ref_rise:
        i = np.searchsorted(ckv_rise, t, side="right") - 1
        j = np.searchsorted(ckr_rise, t, side="right")
        if i < 0 or i + 1 >= ckv_rise.size or j >= ckr_rise.size:
            continue
        theta.append((t - ckv_rise[i]) / (ckv_rise[i + 1] - ckv_rise[i]))
        m.append(int(np.sum((ckv_rise > t) & (ckv_rise < ckr_rise[j]))))
    return np.asarray(theta, dtype=float), np.asarray(m, dtype=int)


def capture_phase(theta, m):
    """The REF phase (wrapped to [-1/2, 1/2)) at which CKR moves to a later ckv edge, from
    capture_reads' (theta, m): m is one more above the boundary than below it. Returns the
    middle of the gap between reads that holds it and the gap's half-width. Raises unless
    the reads split into two adjacent m at one phase (circularly)."""
    theta, m = np.asarray(theta, dtype=float), np.asarray(m, dtype=int)
    if theta.size < 3 or theta.shape != m.shape:
        raise BenchError("capture_phase: fewer than three reads")
    order = np.argsort(theta)
    th, mm = theta[order], m[order]
    lo = int(mm.min())
    if mm.max() - lo > 1:
        raise BenchError(f"capture_phase: CKR follows REF by {sorted(set(mm.tolist()))} ckv edges")
    hi = mm > lo
    gaps = [k for k in range(th.size) if not hi[k] and hi[(k + 1) % th.size]]
    if not hi.any():
        gaps = [th.size - 1]            # one m: the boundary lies across the wrap
    if len(gaps) != 1:
        raise BenchError("capture_phase: the reads do not split at one REF phase")
    k = gaps[0]
    a, b = th[k], th[(k + 1) % th.size] + (1.0 if k + 1 == th.size else 0.0)
    return (0.5 * (a + b) + 0.5) % 1.0 - 0.5, 0.5 * (b - a)


def settle_time(ckv_rise, t, bits, thr):
    """Latest crossing of thr (either direction) by any bit waveform after a
    ckv rising edge and before the next one, over all edges but the last."""
    ckv_rise = np.asarray(ckv_rise, dtype=float)
    if ckv_rise.size < 2:
        raise BenchError("settle_time: too few edges")
    cross = np.sort(np.concatenate(
        [np.concatenate([crossings(t, v, thr, True), crossings(t, v, thr, False)])
         for v in bits]))
    worst = 0.0
    for k in range(ckv_rise.size - 1):
        sel = cross[(cross >= ckv_rise[k]) & (cross < ckv_rise[k + 1])]
        if sel.size:
            worst = max(worst, float(sel[-1] - ckv_rise[k]))
    return worst


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power (W) drawn from a supply whose source current is i_supply
    (ngspice sign: negative when the source delivers) between t0 and t1."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_supply, dtype=float)
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2 or t1 <= t0:
        raise BenchError("mean_power: empty window")
    ts, isel = t[sel], i[sel]
    q = np.sum(0.5 * (isel[1:] + isel[:-1]) * np.diff(ts))
    return -vdd * q / (ts[-1] - ts[0])


def check_counting(t, ckv, ckr, cnt_msb_first, vdd, t_skip=T_SKIP, min_samples=3,
                   last_read=None):
    """Edge tally against sampled counts. Returns (errors, intervals,
    ckv_rise, ckr_rise) with the ckr edges before t_skip dropped.

    The register holds the count taken at ckr edge k until edge k+1 and is read
    midway between them. With last_read (s), the count taken at the last ckr
    edge is read last_read after it as well, so that edge closes an interval
    too (the record must reach that time); without, the last edge only bounds
    the read before it."""
    thr = 0.5 * vdd
    ckv_rise = crossings(t, ckv, thr)
    ckr_rise = crossings(t, ckr, thr)
    ckr_rise = ckr_rise[ckr_rise >= t_skip]
    need = min_samples + (1 if last_read is None else 0)
    if ckr_rise.size < max(need, 2):
        raise BenchError("check_counting: %d ckr edges after start-up, need %d"
                         % (ckr_rise.size, max(need, 2)))
    reads = list(0.5 * (ckr_rise[:-1] + ckr_rise[1:]))
    edges = ckr_rise[:-1]
    if last_read is not None:
        if not last_read > 0:
            raise BenchError("check_counting: last_read must be positive")
        if ckr_rise[-1] + last_read > t[-1]:
            raise BenchError("check_counting: the record ends %.3g s before the last read"
                             % (ckr_rise[-1] + last_read - t[-1]))
        reads.append(ckr_rise[-1] + last_read)
        edges = ckr_rise
    codes = [sample_code(t, cnt_msb_first, m, vdd) for m in reads]
    tally = tally_edges(ckv_rise, edges)
    return count_errors(tally, codes), len(tally), ckv_rise, ckr_rise


# --------------------------------------------------------------------------
# deck and simulation
# --------------------------------------------------------------------------
def ckv_params(f_ckv, t0=T_CKV0, rise=CKV_RISE):
    """(t_hold, k, omega, t0) of the ckv source: high until t_hold, a quarter period
    before its first fall at t0, then vdd/2 (1 - tanh(k sin(omega (t - t0)))), whose
    edges take `rise` from 10 to 90 % (tanh(x) spans them over x = +-1.1)."""
    if not (f_ckv > 0 and 0 < rise < 0.25 / f_ckv and t0 > 0.25 / f_ckv):
        raise BenchError("ckv_params: frequency, rise time or start out of range")
    return t0 - 0.25 / f_ckv, 2.2 / (2 * np.pi * f_ckv * rise), 2 * np.pi * f_ckv, t0


def ckv_source(f_ckv, t0=T_CKV0, rise=CKV_RISE):
    """B-source expression of the ckv source (ckv_params). A pulse's corners are time-step
    breakpoints, each restarting the step at a tenth: a fifth of a run's time points."""
    t_hold, k, omega, t0 = ckv_params(f_ckv, t0, rise)
    return ("V = time < %.6e ? {vdd} : {vdd}/2*(1-tanh(%.5f*sin(%.9e*(time-%.6e))))"
            % (t_hold, k, omega, t0))


def preset(state, vdd):
    """.ic lines that start the counter at `state` (0..255): the flops' z nodes (~q) and
    the en pair (en is high while the low part is 7). ckv is low at t = 0, so every z is
    held dynamically until the first ckv rise."""
    if not 0 <= state < MOD:
        raise BenchError("preset: state out of range")
    en = (state & 7) == 7
    v = {"xcnt.z%d" % i: 0.0 if (state >> i) & 1 else vdd for i in range(NBITS)}
    v["xcnt.zen"] = vdd if en else 0.0
    v["xcnt.zenb"] = 0.0 if en else vdd
    return ".ic " + " ".join("v(%s)=%g" % kv for kv in v.items())


def sweep_preset(f_ckv, t_wrap):
    """Counter state at t = 0 that wraps 255 -> 0 (every bit flips, the longest toggle
    condition) near t_wrap, counting from the first ckv rise."""
    n = int(round(f_ckv * (t_wrap - T_CKV0)))
    if n < 1:
        raise BenchError("sweep_preset: wrap before the first ckv edge")
    return (MOD - n) % MOD


SOURCES = """.include "{header}"
.include "{netlist}"
.include "{stdcells}"
.option method=trap
* KLU: the same steps and node voltages as the default solver (to 0.2 uV, FCW 24 run), a
* fifth less CPU
.option klu

* supplies: the sources' kit inverters and the blocks under test apart, so that
* the blocks' power is read alone
Vsrc vsrc 0 {{vdd}}
Vdut vdut 0 {{vdd}}

* REF: 50 ps edges, through a kit inverter (inverted pulse)
Vrefs refs 0 PULSE({{vdd}} 0 {tref0} {edge} {edge} {refpw} {refper})
Xrefd refs 0 0 vsrc vsrc ref sky130_fd_sc_hd__inv_2
* ckv: {fghz:.4f} GHz, 40 ps 10-90 % edges, through a kit inverter (inv_8: the DCO's
* restoring stage drives the whole ckv load)
Bckvs ckvs 0 {ckvsrc}
Xckvd ckvs 0 0 vsrc vsrc ckv sky130_fd_sc_hd__inv_8
"""

RUN = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {tstep} {tstop} 0 {tstep}
wrdata {out} {saves}
quit
.endc
.end
"""

DECK = ("* counter bench: retime + counter, ckv {fghz:.4f} GHz, {nref} REF cycles of {refns:g} ns\n"
        + SOURCES + """
* blocks under test
Xret ref ckv ckr vdut 0 retime
Xcnt ckv ckr cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 vdut 0 counter
{ic}

* loads: the next stages and wires
Cckv ckv 0 30f    $ equivalent load: tdc and ckbuf ckv inputs (10 fF each) + 10 fF wire estimate (70 um)
Cref ref 0 5f     $ equivalent load: tdc REF buffer input (3 fF) + wire estimate (15 um)
Cckr ckr 0 7.5f   $ wire estimate: 50 um, retime to counter
Cc7 cnt7 0 6f     $ equivalent load: tdc resolve-rank flop input (3 fF) + wire estimate (20 um)
Cc6 cnt6 0 6f     $ same
Cc5 cnt5 0 6f     $ same
Cc4 cnt4 0 6f     $ same
Cc3 cnt3 0 6f     $ same
Cc2 cnt2 0 6f     $ same
Cc1 cnt1 0 6f     $ same
Cc0 cnt0 0 6f     $ same
""" + RUN)
COUNT_SAVES = ("v(ckv) v(ckr) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) "
               "v(xcnt.q7) v(xcnt.q6) v(xcnt.q5) v(xcnt.q4) v(xcnt.q3) v(xcnt.q2) v(xcnt.q1) "
               "v(xcnt.q0) v(xcnt.cr) i(vdut)")

# one REF cycle is m ckv periods and 1/n of one: each REF rise meets ckv 1/n of a
# period later than the one before
CAPTURE_DECK = ("* retime capture bench: ckv {fghz:.4f} GHz, REF over {n} phases a ckv period\n"
                + SOURCES + """
Xret ref ckv ckr vdut 0 retime

Cckv ckv 0 36f    $ equivalent load: tdc and ckbuf ckv inputs (10 fF each), 10 fF wire estimate, counter ckv inverter (6 fF)
Cref ref 0 5f     $ equivalent load: tdc REF buffer input (3 fF) + wire estimate (15 um)
Cckr ckr 0 10f    $ wire estimate: 50 um to the counter (7.5 fF), its ckr inverter (2.5 fF)
""" + RUN)

COLUMNS = ["v(ckv)", "v(ckr)"] + ["v(cnt%d)" % i for i in range(7, -1, -1)] + \
          ["v(xcnt.q%d)" % i for i in range(7, -1, -1)] + ["v(xcnt.cr)", "i(vdut)"]


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError("environment variable %s is not set" % name)
    return v


def inputs():
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    stdcells = os.path.join(env("PDK_ROOT"),
                            "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    for p in (header, netlist, stdcells):
        if not os.path.isfile(p):
            raise BenchError("missing input: %s" % p)
    return header, netlist, stdcells


def write_deck(workdir, tag, f_ckv, nref, ref_per, state, vdd):
    """The deck of a counting run: nref REF cycles of ref_per, the counter preset at state.
    Returns (path, tstop, last read after the last ckr edge)."""
    header, netlist, stdcells = inputs()
    per = 1.0 / f_ckv
    last_read = 0.5 * ref_per      # the last count read as every other one, midway to the
                                   # next ckr edge (where the logic re-registers it on REF's
                                   # fall): a run ends there, not at one more ckr edge
    tstop = T_REF0 + nref * ref_per + last_read + 2e-9   # 2 ns: retime delay and margin
    text = DECK.format(
        fghz=f_ckv / 1e9, nref=nref, refns=ref_per * 1e9, header=header, netlist=netlist,
        stdcells=stdcells, tref0=T_REF0, edge=EDGE, refpw=0.5 * ref_per - EDGE, refper=ref_per,
        ckvsrc=ckv_source(f_ckv), ic=preset(state, vdd),
        tstep=per / 50.0, tstop=tstop, out="counter_%s.txt" % tag, saves=COUNT_SAVES)
    path = os.path.join(workdir, "counter_%s.sp" % tag)
    with open(path, "w") as fh:
        fh.write(text)
    return path, tstop, last_read


def capture_timing(f_ckv, shift, n=CAP_PHASES, m=CAP_CYCLE):
    """The capture bench's first REF rise at the source (`shift` ckv periods after a ckv
    source fall, at CAP_REF0 or later), its REF period (m ckv periods and 1/n of one) and
    its stop time (two ckv periods and 1.5 ns after the last of n + 1 REF rises, for its
    CKR)."""
    if not (f_ckv > 0 and 0 <= shift < 1 and n >= 3 and m >= 2):
        raise BenchError("capture_timing: frequency, shift or counts out of range")
    per = 1.0 / f_ckv
    tref0 = T_CKV0 + (np.ceil((CAP_REF0 - T_CKV0) / per) + shift) * per
    ref_per = m * per + per / n
    return tref0, ref_per, tref0 + n * ref_per + 2 * per + 1.5e-9


def write_capture_deck(workdir, tag, f_ckv, shift):
    """The capture bench's deck at f_ckv (capture_timing)."""
    header, netlist, stdcells = inputs()
    per = 1.0 / f_ckv
    tref0, ref_per, tstop = capture_timing(f_ckv, shift)
    text = CAPTURE_DECK.format(
        fghz=f_ckv / 1e9, n=CAP_PHASES, m=CAP_CYCLE, header=header, netlist=netlist,
        stdcells=stdcells, tref0=tref0, edge=EDGE,
        refpw=0.5 * CAP_CYCLE * per - EDGE, refper=ref_per, ckvsrc=ckv_source(f_ckv),
        tstep=per / 50.0, tstop=tstop, out="counter_%s_ref.txt" % tag,
        saves="v(ref) v(ckv) v(ckr)")
    path = os.path.join(workdir, "counter_%s.sp" % tag)
    with open(path, "w") as fh:
        fh.write(text)
    return path, tstop


def load_wrdata(path):
    """The names and the numbers of an ngspice wrdata file (single scale, with names)."""
    if not os.path.isfile(path):
        raise BenchError("missing simulation output %s" % path)
    with open(path) as fh:
        names = fh.readline().split()
        try:
            data = np.loadtxt(fh, ndmin=2)
        except ValueError as exc:
            raise BenchError("garbled simulation output %s: %s" % (path, exc))
    return names, data


def read_wrdata(path, tstop):
    """Columns of the run's main wrdata file."""
    names, data = load_wrdata(path)
    if names[1:] != COLUMNS and names != ["time"] + COLUMNS:
        raise BenchError("unexpected columns in %s: %s" % (path, names))
    if data.shape[1] != len(COLUMNS) + 1 or data.shape[0] < 100:
        raise BenchError("short or garbled simulation output %s" % path)
    if abs(data[-1, 0] - tstop) > 1e-12 + 1e-6 * tstop:
        raise BenchError("simulation stopped at %g s, not %g s" % (data[-1, 0], tstop))
    return {n: data[:, i + 1] for i, n in enumerate(COLUMNS)} | {"time": data[:, 0]}


def run_deck(workdir, deck, out):
    """One ngspice run of deck (writing out); fails on a non-zero exit or an error line."""
    log = deck[:-3] + ".log"
    if os.path.exists(out):
        os.remove(out)
    with open(log, "w") as fh:
        rc = simgate.call(["ngspice", "-b", os.path.basename(deck)], cwd=workdir,
                          stdout=fh, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read()
    if rc != 0:
        raise BenchError("ngspice exited %d on %s (log %s)" % (rc, deck, log))
    for bad in ("Error", "error:", "could not find", "Timestep too small"):
        if bad in text:
            raise BenchError("ngspice reported '%s' on %s (log %s)" % (bad, deck, log))


def run_point(workdir, tag, f_ckv, nref, vdd, ref_per=1.0 / F_REF, state=PRESET_FCW):
    deck, tstop, last_read = write_deck(workdir, tag, f_ckv, nref, ref_per, state, vdd)
    run_deck(workdir, deck, os.path.join(workdir, "counter_%s.txt" % tag))
    d = read_wrdata(os.path.join(workdir, "counter_%s.txt" % tag), tstop)
    cnt = [d["v(cnt%d)" % i] for i in range(7, -1, -1)]
    errors, n, ckv_rise, ckr_rise = check_counting(d["time"], d["v(ckv)"], d["v(ckr)"],
                                                   cnt, vdd, last_read=last_read)
    return d, errors, n, ckv_rise, ckr_rise


def run_capture(workdir, tag, f_ckv, shift, vdd):
    """(theta, m) of one capture run (capture_reads at the retime's pins)."""
    deck, _ = write_capture_deck(workdir, tag, f_ckv, shift)
    run_deck(workdir, deck, os.path.join(workdir, "counter_%s_ref.txt" % tag))
    return capture_reads(*ref_edges(workdir, tag, vdd))


def ref_edges(workdir, tag, vdd):
    """Rises of REF, ckv and CKR at the retime's pins (a run's wrdata file of the three)."""
    path = os.path.join(workdir, "counter_%s_ref.txt" % tag)
    names, data = load_wrdata(path)
    if names != ["time", "v(ref)", "v(ckv)", "v(ckr)"] or data.shape[1] != 4 or data.shape[0] < 100:
        raise BenchError("short or garbled simulation output %s" % path)
    t = data[:, 0]
    return [crossings(t, data[:, k], 0.5 * vdd) for k in (1, 2, 3)]


def fmax_ok(sweep):
    """Highest frequency of an ascending sweep [(f, errors), ...] up to which
    every point counts right; 0.0 when the first point fails."""
    best = 0.0
    prev = None
    for f, errors in sweep:
        if prev is not None and f <= prev:
            raise BenchError("fmax_ok: sweep is not ascending")
        prev = f
        if errors:
            break
        best = f
    return best


def sweep_points(need_ghz, floor_ghz=SWEEP_FLOOR_GHZ, rel=SWEEP_REL):
    """Ascending sweep: floor_ghz, then each rel x need_ghz above it (GHz,
    rounded to 1 MHz)."""
    if not (need_ghz > 0 and floor_ghz > 0):
        raise BenchError("sweep_points: frequencies must be positive")
    pts = [floor_ghz] + [round(r * need_ghz, 3) for r in sorted(rel)]
    return [floor_ghz] + sorted({p for p in pts[1:] if p > floor_ghz})


def fmax_margin(fmax_ok_ghz, need_ghz):
    """fmax_ok over the need (>= 1: the count is right up to the need)."""
    if not need_ghz > 0 or fmax_ok_ghz < 0:
        raise BenchError("fmax_margin: need must be positive, fmax_ok not negative")
    return fmax_ok_ghz / need_ghz


def sample_margin(t, bits, cr, vdd):
    """Least time between a rising edge of the register's internal clock cr and
    any crossing of a count-state bit (either direction)."""
    thr = 0.5 * vdd
    cross = np.unique(np.concatenate(
        [np.concatenate([crossings(t, v, thr, True), crossings(t, v, thr, False)])
         for v in bits]))
    return ckr_margin(cross, crossings(t, cr, thr))


def run_parallel(jobs):
    """Run run_point jobs (its arguments), two ngspice processes at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda a: run_point(*a), jobs))


def sweep_job(workdir, f_ghz, vdd):
    """run_point's arguments for a sweep point: the counter wrapping 255 -> 0 in the
    middle of the second tally."""
    f = f_ghz * 1e9 + F_REF / 4
    return (workdir, "f%.3f" % f_ghz, f, NREF_SWEEP, vdd, SWEEP_REF_S,
            sweep_preset(f, T_REF0 + 1.5 * SWEEP_REF_S))


def capture_main():
    """Bench `retime`: the retime's capture phase from 12 REF phases at FCW 23 and 12 at
    FCW 24, the second set half a step later."""
    t_start = time.time()
    workdir = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    print("corner: %s, vdd %.3f V" % (os.environ.get("SIGNOFF_CORNER", "?"), vdd))
    jobs = [(workdir, "capture_fcw%d" % fcw, fcw * F_REF, shift, vdd)
            for fcw, shift in ((23, 0.0), (24, 0.5 / CAP_PHASES))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        reads = list(pool.map(lambda a: run_capture(*a), jobs))
    for (_, tag, f, _, _), (th, m) in zip(jobs, reads):
        for x, y in sorted(zip(th, m)):
            print("read: %s phase %.4f, CKR after %d ckv rises" % (tag, x, y))
    cap, half = capture_phase(*(np.concatenate(x) for x in zip(*reads)))
    print("info: capture phase %+.3f ckv periods, +-%.3f from %d reads at FCW 23 and 24"
          % (cap, half, sum(len(r[0]) for r in reads)))
    print("capture_phase_t = %.3f" % cap)
    print("wall_s = %.1f" % (time.time() - t_start))
    simgate.say_cpu()
    return 0


def main():
    t_start = time.time()
    workdir = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print("corner: %s, vdd %.3f V" % (corner, vdd))

    # FCW 23 and 24: six comparisons each, REF phase stepping T/6 a cycle; from the preset
    # state the tallies cross 127 -> 128 and 255 -> 0
    df = F_REF / NREF
    freqs = [fcw * F_REF + df for fcw in (23, 24)]
    res = run_parallel([(workdir, "fcw%d" % fcw, f, NREF, vdd)
                        for fcw, f in zip((23, 24), freqs)])
    total_errors = 0
    for fcw, f, (_, errors, n, _, _) in zip((23, 24), freqs, res):
        print("fcw %d: ckv %.4f GHz, %d intervals, %d errors" % (fcw, f / 1e9, n, errors))
        total_errors += errors
    d, _, _, ckv_rise, ckr_rise = res[1]
    f24 = freqs[1]
    per24 = 1.0 / f24
    t = d["time"]
    sel = t >= T_SKIP
    q = [d["v(xcnt.q%d)" % i][sel] for i in range(7, -1, -1)]
    margin = ckr_margin(ckv_rise, ckr_rise)
    settle = settle_time(ckv_rise[ckv_rise >= T_SKIP], t[sel], q, 0.5 * vdd)
    smargin = sample_margin(t[sel], q, d["v(xcnt.cr)"][sel], vdd)
    p = mean_power(t, d["i(vdut)"], vdd, ckr_rise[0], ckr_rise[-1])
    print("count_errors = %d" % total_errors)
    print("ckr_margin_ps = %.1f" % (margin * 1e12))
    print("ckr_margin_t = %.3f" % (margin / per24))
    print("settle_ps = %.1f" % (settle * 1e12))
    print("sample_margin_ps = %.1f" % (smargin * 1e12))
    print("info: half period at %.4f GHz: %.1f ps" % (f24 / 1e9, 0.5e12 * per24))
    print("power_mw = %.3f" % (p * 1e3))

    # the DCO's top frequency at this corner, beside the sweep's first point
    with ThreadPoolExecutor(max_workers=2) as pool:
        dco_job = pool.submit(dcolib.simulate, [(0, dcolib.FINE_MAX)], workdir, "dco_fmax", klu=True)
        first = pool.submit(run_point, *sweep_job(workdir, SWEEP_FLOOR_GHZ, vdd))
        try:
            dco = dco_job.result()
        except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as exc:
            raise BenchError("DCO top-frequency run failed: %s" % exc)
        first = first.result()
    dco_fmax = dco[0]["f_hz"] / 1e9
    need = NEED_OVER_DCO * dco_fmax
    pts = sweep_points(need)
    print("info: dco band 0, fine 1023: %.4f GHz; sweep %s GHz"
          % (dco_fmax, ", ".join("%.3f" % p for p in pts)))
    sweep = [(pts[0], first[1])]
    print("sweep %.3f GHz: %d intervals, %d errors" % (pts[0], first[2], first[1]))
    rest = pts[1:] if not first[1] else []
    for k in range(0, len(rest), 2):
        two = rest[k:k + 2]
        res = run_parallel([sweep_job(workdir, fg, vdd) for fg in two])
        for fg, (_, errors, n, _, _) in zip(two, res):
            print("sweep %.3f GHz: %d intervals, %d errors" % (fg, n, errors))
            sweep.append((fg, errors))
        if any(e for _, e in sweep):
            break
    else:
        if not any(e for _, e in sweep):
            print("info: every sweep point counts right; fmax_ok_ghz is the sweep's top")
    fmax = fmax_ok(sweep)
    print("fmax_ok_ghz = %.3f" % fmax)
    print("dco_fmax_ghz = %.4f" % dco_fmax)
    print("fmax_need_ghz = %.4f" % need)
    print("fmax_margin = %.4f" % fmax_margin(fmax, need))
    print("wall_s = %.1f" % (time.time() - t_start))
    simgate.say_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(capture_main() if sys.argv[1:] == ["capture"] else main())
    except BenchError as exc:
        print("FAILED: %s" % exc)
        sys.exit(1)
