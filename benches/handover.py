#!/usr/bin/env python3
"""Bench `handover`: the hand-over of count and TDC fraction (TDC, retime and
counter on transistors, wired as in the analog top).

The logic reads the DCO's phase at a REF edge as count + fraction: the count
(retime's ckr samples the counter) gives whole cycles, the TDC's first rising
edge position p times tau/T gives the fraction since the last ckv rise. The
count's boundary (REF at the retime's ckv flop decides which ckv edge is the
last one counted) and the TDC's zero (REF at the samplers decides which ckv
edge is the newest one in the line) must fall at the same REF phase, or
count + fraction jumps by a whole cycle between them.

Stimulus
  ckv  FCW x 50 MHz from a tanh-squared sine with 40 ps 10-90 % edges (a pulse's
       corners are time-step breakpoints: they took a fifth of the time points)
       through sky130_fd_sc_hd__inv_8 (the DCO's restoring stage has an 8/20 um
       output stage), loaded by the three blocks, the ckbuf input (5 fF) and the
       ckv spine's wire (10 fF).
  REF  PWL edges with 100 ps ramps through sky130_fd_sc_hd__clkbuf_4, as in
       the loop decks. Rising edge k comes k (M T + T/N) after the first, so
       REF's phase against ckv moves T/N a REF cycle and N steps sweep one ckv
       period. The bench's REF cycle is about M whole ckv periods (4.17 ns at
       FCW 24: REF high 1.5 T + 0.65 ns = 1.9 ns, low 2.28 ns) instead of
       20 ns: every node that a figure reads settles inside it. High: ckr
       rises at most 1.5 T and the flops' delays after REF, the count register
       0.4 ns later, before the TDC's resolve rank takes it on REF's fall (0.2 ns
       to spare at ss_hot; a count read wrong fails the run). Low: the TDC's
       gate opens 0.5 ns after REF falls and the line's last tap holds fresh ckv
       after 32 tau more (2.05 ns at ss_hot, 0.2 ns to spare; a word off the
       fit fails the run). The delays that set the two boundaries are those of
       single edges.
  The sweep is one ngspice run of N + 1 reads, with one warm-up REF cycle
  before the first (the counter and the resolve rank start from an operating
  point, not from a count).
  Outputs: tdc_r and cnt_r each load a logic flop input (2 fF, as the loop
  deck); ckr and cnt carry the analog top's wire estimates.

Measures
  The true phase of REF edge k is read from the waveform at the block inputs:
  phi_k = n + (t_ref - t_n) / (t_n+1 - t_n), t_n the last ckv rise before the
  REF rise (both at vdd/2). The TDC word (read 1 ns after REF falls) gives p_k,
  the position of its first rising edge, and cnt_r the count c_k. tau comes from
  the tdc bench's fit of every edge position against phi. The decoded phase is
  c_k (unwrapped mod 256) + p_k tau/T, and for each step the error is the
  change of the decoded phase less the change of phi.

Figures (name = value)
  max_step_err_stages  largest |step error| in TDC stages (one step of the
                       sweep moves REF T/N; a misplaced boundary reads a cycle)
  offset_ps, offset_t  the count's boundary less the TDC's zero, in REF phase
                       (positive: the count turns over at a later REF), in ps
                       and in ckv periods; each boundary is placed at the middle
                       of the step where it falls (resolution T/N)
  tau_ps               TDC stage delay from the sweep's words
  misread_steps        steps whose error is over half a cycle. Between the two
                       boundaries (a zone of REF phase as wide as the offset)
                       count and fraction disagree on the newest ckv edge and
                       read a cycle off: the step into the zone and the step
                       out of it misread (2), unless no read lands in it (0)
  steps                steps measured
  wall_s               wall time

Also `sweep(out_dir, n_steps=64, fcw=24)`, for another bench with the same
environment ($SIGNOFF_HEADER, $SIGNOFF_NETLIST holding tdc, retime and counter,
$SIGNOFF_VDD, $PDK_ROOT); it returns the same figures as a dict.
"""
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import tdc as tdcb  # noqa: E402  (the tdc bench's decoding and fit)

F_REF = 50e6
NBITS = 8
MOD = 1 << NBITS
REF_HIGH_T = 1.5           # bench REF high time: 1.5 T and REF_HIGH_S, ckr (at most 1.5 T
REF_HIGH_S = 0.65e-9       # plus the flops' delays) and the count register settle first
REF_LOW_MIN_S = 2.25e-9    # bench REF low time at least: the TDC line fills (2.05 ns at ss_hot)
REF_EDGE_S = 100e-12       # REF source ramps (then the kit clock buffer), as the loop decks
CKV_EDGE_S = 50e-12        # ckv source: 10-90 % as a pulse with 50 ps ramps (then the kit
CKV_T0_S = 0.525e-9        # inverter), first falling at CKV_T0_S
T_START_S = 2e-9           # first REF rise at the source
WARMUP = 1                 # REF cycles before the first read
READ_AFTER_FALL_S = 1e-9   # tdc_r and cnt_r read this long after REF falls at the source
STEPS_PER_CKV = 50         # largest time step T/50 (the project's rule for frequency)
FIT_RESID_MAX = 1.5        # stages: a word further off the tau fit fails the run
KIT_USED = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_8")


# The counter bench's error class and edge finder: one definition for both benches.
from counter import BenchError, ckv_source, crossings  # noqa: E402,F401
import simgate  # noqa: E402  (ngspice runs start when memory allows)


# --------------------------------------------------------------------------
# measuring functions (tested in tests/test_handover_measure.py)
# --------------------------------------------------------------------------


def true_phases(t_ref, t_ckv):
    """Phase of each REF rise against ckv, in ckv cycles: the index of the last
    ckv rise before it plus the fraction of that ckv period elapsed."""
    t_ref = np.asarray(t_ref, dtype=float)
    t_ckv = np.asarray(t_ckv, dtype=float)
    if t_ckv.size < 2 or np.any(np.diff(t_ckv) <= 0):
        raise BenchError("true_phases: need increasing ckv edges")
    n = np.searchsorted(t_ckv, t_ref, side="right") - 1
    if np.any(n < 0) or np.any(n >= t_ckv.size - 1):
        raise BenchError("true_phases: a REF edge lies outside the ckv edges")
    return n + (t_ref - t_ckv[n]) / (t_ckv[n + 1] - t_ckv[n])


def unwrap_counts(counts, mod=MOD):
    """Counts read mod `mod` to a running count (each difference taken in
    0..mod-1, as the logic's 8-bit difference)."""
    c = [int(x) for x in counts]
    if not c:
        raise BenchError("unwrap_counts: no counts")
    if any(x < 0 or x >= mod for x in c):
        raise BenchError("unwrap_counts: count out of range")
    out = [c[0]]
    for a, b in zip(c, c[1:]):
        out.append(out[-1] + (b - a) % mod)
    return np.array(out, dtype=float)


def step_errors(counts, positions, tau_t, phases):
    """Per step: change of (count + position x tau/T) less change of the true
    phase, in cycles (len - 1 values)."""
    if not 0 < tau_t < 1:
        raise BenchError("step_errors: tau/T must lie in (0, 1)")
    if not (len(counts) == len(positions) == len(phases)) or len(counts) < 2:
        raise BenchError("step_errors: need equal series of two or more reads")
    dec = unwrap_counts(counts) + np.asarray(positions, dtype=float) * tau_t
    return np.diff(dec) - np.diff(np.asarray(phases, dtype=float))


def boundary(phases, flags):
    """REF phase (fraction of a ckv period, 0..1) at the middle of the one step
    whose flag is set; raises unless exactly one is."""
    phases = np.asarray(phases, dtype=float)
    idx = [k for k, f in enumerate(flags) if f]
    if len(idx) != 1:
        raise BenchError(f"boundary: {len(idx)} steps flagged, expected one")
    k = idx[0]
    f0 = phases[k] % 1.0
    d = (phases[k + 1] - phases[k]) % 1.0
    if d > 0.5:
        raise BenchError("boundary: a step moves REF by more than half a period")
    return (f0 + d / 2.0) % 1.0


def count_steps(counts, steps_per_ref):
    """Flags of the steps where the count moves one more than the whole ckv
    periods of a REF cycle (its boundary); raises on any other count change."""
    c = unwrap_counts(counts)
    dc = np.diff(c) - steps_per_ref
    if np.any((dc != 0) & (dc != 1)):
        bad = [int(x) + steps_per_ref for x in dc if x not in (0, 1)]
        raise BenchError(f"count_steps: count changes {bad} in a step of {steps_per_ref} or "
                         f"{steps_per_ref + 1} periods")
    return dc == 1


def wrap_steps(positions, tau_t):
    """Flags of the steps where the fraction p tau/T falls by more than half a
    cycle (the TDC's zero)."""
    e = np.asarray(positions, dtype=float) * tau_t
    return np.diff(e) < -0.5


def offset(u_count, u_tdc):
    """Count boundary less TDC zero, wrapped to [-0.5, 0.5) ckv periods."""
    return (u_count - u_tdc + 0.5) % 1.0 - 0.5


def evaluate(runs, period_s, steps_per_ref):
    """Figures from the runs: each run a dict with 'phases' (true phase of each
    read REF edge, cycles), 'counts' and 'words' (tdc_r voltages, 32 each, and
    the vdd they were read against as 'vdd'). Steps are taken within a run."""
    if not runs:
        raise BenchError("evaluate: no runs")
    points, per_run = [], []
    for r in runs:
        ph, counts, words = r["phases"], r["counts"], r["words"]
        if not (len(ph) == len(counts) == len(words)) or len(ph) < 2:
            raise BenchError("evaluate: a run needs equal series of two or more reads")
        pos = []
        for k, w in enumerate(words):
            try:
                rise, fall, _, _ = tdcb.decode_word(w, r["vdd"])
            except ValueError as e:
                raise BenchError(f"evaluate: word {k}: {e}") from None
            if not rise:
                raise BenchError(f"evaluate: word {k} holds no rising ckv edge")
            pos.append(rise[0])
            phi_ps = (ph[k] % 1.0) * period_s * 1e12
            points += [("r", phi_ps, p) for p in rise] + [("f", phi_ps, p) for p in fall]
        per_run.append((np.asarray(ph, dtype=float), list(counts), pos))
    try:
        fit = tdcb.fit_tau(points, period_s * 1e12)
    except ValueError as e:
        raise BenchError(f"evaluate: tau fit: {e}") from None
    if fit["resid_max"] > FIT_RESID_MAX:
        raise BenchError(f"evaluate: an edge lies {fit['resid_max']:.2f} stages off the tau fit "
                         f"(at most {FIT_RESID_MAX}): a line not filled or a sampler wrong")
    tau_t = fit["tau"] * 1e-12 / period_s
    errs, fc, ft = [], [], []
    for ph, counts, pos in per_run:
        errs.append(step_errors(counts, pos, tau_t, ph))
        fc += [(ph[k], ph[k + 1]) for k in np.nonzero(count_steps(counts, steps_per_ref))[0]]
        ft += [(ph[k], ph[k + 1]) for k in np.nonzero(wrap_steps(pos, tau_t))[0]]
    err = np.concatenate(errs)
    fig = {"tau_ps": fit["tau"], "steps": int(err.size),
           "max_step_err_stages": float(np.max(np.abs(err))) / tau_t,
           "misread_steps": int(np.count_nonzero(np.abs(err) > 0.5))}
    if len(fc) != 1 or len(ft) != 1:
        raise BenchError(f"evaluate: {len(fc)} count boundaries and {len(ft)} TDC zeros over "
                         "one period, expected one each")
    u_c = boundary(fc[0], [True])
    u_t = boundary(ft[0], [True])
    fig["offset_t"] = float(offset(u_c, u_t))
    fig["offset_ps"] = fig["offset_t"] * period_s * 1e12
    fig["u_count"], fig["u_tdc"] = u_c, u_t
    return fig


# --------------------------------------------------------------------------
# deck and simulation
# --------------------------------------------------------------------------
def timing(fcw, n_steps):
    """ckv period T, whole periods M in a bench REF cycle, REF cycle M T + T/N, REF high time."""
    if not (12 <= fcw <= 24) or n_steps < 4:
        raise BenchError(f"timing: fcw {fcw} or steps {n_steps} out of range")
    period = 1.0 / (fcw * F_REF)
    high = REF_HIGH_T * period + REF_HIGH_S
    m = int(math.ceil((high + REF_LOW_MIN_S) / period))
    return period, m, m * period + period / n_steps, high


def ref_rises(first_step, n_reads, period, p_ref):
    """Source times of the REF rises of one run: WARMUP cycles, then n_reads
    reads, the first at sweep step first_step (REF phase first_step / N)."""
    return [T_START_S + first_step * (p_ref - round(p_ref / period) * period)
            + k * p_ref for k in range(WARMUP + n_reads)]


def pwl_ref(rises, high, vdd):
    """REF source: low, then each rise held high for `high`."""
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t, 0.0), (t + REF_EDGE_S, vdd), (t + high, vdd), (t + high + REF_EDGE_S, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def kit_cells(out_dir):
    """A run-time copy of the kit cells that the deck uses (dcolib's copier)."""
    import dcolib
    try:
        return dcolib.kit_cells(out_dir, KIT_USED, "kit_cells.spice")
    except (OSError, ValueError) as err:
        raise BenchError(f"kit cells: {err}") from None


def bus(name, width):
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


def build_deck(header, netlist, kit, vdd, rises, high, period, wave):
    taps, cnt, cnt_r = bus("tdc_r", 32), bus("cnt", 8), bus("cnt_r", 8)
    t_stop = rises[-1] + high + READ_AFTER_FALL_S + 0.2e-9
    L = ["* handover bench: TDC, retime and counter, REF swept against ckv",
         f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit}"',
         ".option method=trap klu  $ KLU: a fifth less CPU than ngspice's default solver on a TDC deck",
         ".option bypass=1  $ device bypass: a sixth less CPU, edges within 0.15 ps of a run without",
         "Vdd vdd 0 {vdd}",
         "* REF: PWL edges through a kit clock buffer (as the loop decks)",
         f"Vrs rsrc 0 pwl({pwl_ref(rises, high, vdd)})",
         "Xrd rsrc 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
         "Cref ref 0 3f  $ wire estimate: 20 um from the REF buffer to the TDC and retime inputs",
         "* ckv: the DCO's restoring stage, a tanh-squared sine through a kit inverter",
         f"Bcs csrc 0 {ckv_source(1.0 / period, CKV_T0_S, 0.8 * CKV_EDGE_S)}",
         "Xcd csrc 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_8",
         "Cw_ckv ckv 0 10f  $ wire estimate: 70 um of ckv spine (as the analog top)",
         "Cckbuf ckv 0 5f  $ the ckbuf input inverter's gate (1.84/0.84 um)",
         f"Xtdc ref ckv {' '.join(taps)} {' '.join(cnt)} {' '.join(cnt_r)} vdd 0 tdc",
         "Xret ref ckv ckr vdd 0 retime",
         "Cw_ckr ckr 0 3f  $ wire estimate: 20 um retime-to-counter (as the analog top)",
         f"Xcnt ckv ckr {' '.join(cnt)} vdd 0 counter"]
    for n in cnt:
        L.append(f"Cw_{n} {n} 0 3f  $ wire estimate: 20 um counter-to-TDC (as the analog top)")
    for n in taps + cnt_r:
        L.append(f"Cin_{n} {n} 0 2f  $ a logic flop input (as the loop deck)")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=12",
          "save v(ref) v(ckv) v(ckr) " + " ".join(f"v({n})" for n in taps + cnt_r),
          f"tran 5p {t_stop:.6e} 0 {period / STEPS_PER_CKV:.4e}"]
    reads = [t + high + READ_AFTER_FALL_S for t in rises[WARMUP:]]
    for k, t in enumerate(reads):
        for i in range(32):
            L.append(f"meas tran m_b{k}_{i} find v(tdc_r{i}) at={t:.6e}")
        for i in range(8):
            L.append(f"meas tran m_c{k}_{i} find v(cnt_r{i}) at={t:.6e}")
    L += [f"wrdata {wave} v(ref) v(ckv) v(ckr)", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", t_stop


MEAS_RE = re.compile(r"^(m_\w+)\s*=\s*(\S+)", re.M)


def parse_measures(text, n_reads):
    """The words and counts of an ngspice log; every measure must be there."""
    found = {}
    for name, val in MEAS_RE.findall(text):
        try:
            found[name] = float(val)
        except ValueError:
            raise BenchError(f"garbled value for {name}: {val!r}") from None
    words, counts = [], []
    for k in range(n_reads):
        try:
            words.append([found[f"m_b{k}_{i}"] for i in range(32)])
            counts.append([found[f"m_c{k}_{i}"] for i in range(8)])
        except KeyError as e:
            raise BenchError(f"measure {e.args[0]} missing") from None
    return words, counts


def count_value(volts, vdd):
    """cnt_r[0..7] voltages to a count; a level between 20 and 80 % of vdd fails."""
    bits, bad = tdcb.to_bits(volts, vdd)
    if bad:
        raise BenchError(f"count read at a mid-rail level: {volts}")
    return sum(b << i for i, b in enumerate(bits))


def read_wave(path, t_stop):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing simulation output {path}")
    with open(path) as fh:
        names = fh.readline().split()
        try:
            data = np.loadtxt(fh, ndmin=2)
        except ValueError as e:
            raise BenchError(f"garbled simulation output {path}: {e}") from None
    if names != ["time", "v(ref)", "v(ckv)", "v(ckr)"] or data.shape[1] != 4 or data.shape[0] < 100:
        raise BenchError(f"unexpected simulation output {path}")
    if abs(data[-1, 0] - t_stop) > 1e-12 + 1e-6 * t_stop:
        raise BenchError(f"simulation stopped at {data[-1, 0]:g} s, not {t_stop:g} s")
    return data


def run_part(out_dir, tag, first_step, n_reads, fcw, n_steps):
    """One ngspice run of n_reads reads from sweep step first_step; read_run's dict."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    vdd_s = os.environ.get("SIGNOFF_VDD")
    for name, val in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not val or not Path(val).is_file():
            raise BenchError(f"{name} is not set to a file")
    if not vdd_s:
        raise BenchError("SIGNOFF_VDD is not set")
    vdd = float(vdd_s)
    out = Path(out_dir)
    period, m, p_ref, high = timing(fcw, n_steps)
    rises = ref_rises(first_step, n_reads, period, p_ref)
    wave = out / f"handover_{tag}.txt"
    if wave.exists():
        wave.unlink()
    text, t_stop = build_deck(header, netlist, kit_cells(out), vdd, rises, high, period, wave.name)
    deck = out / f"handover_{tag}.sp"
    deck.write_text(text)
    log = out / f"handover_{tag}.log"
    run = simgate.run(["ngspice", "-b", deck.name], cwd=out, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"simulation interrupted|timestep too small|"
                                        r"no simulations run|could not find|error",
                                        run.stdout + run.stderr, re.I):
        raise BenchError(f"ngspice failed (rc {run.returncode}), see {log}")
    return read_run(run.stdout, wave, n_reads, len(rises), vdd, t_stop)


def read_run(log_text, wave_path, n_reads, n_rises, vdd, t_stop):
    """One run's reads from its ngspice log (words and counts) and waveform
    file (true phases): dict phases, counts, words, vdd."""
    words, cvolts = parse_measures(log_text, n_reads)
    data = read_wave(wave_path, t_stop)
    thr = vdd / 2
    t_ref = crossings(data[:, 0], data[:, 1], thr)
    t_ckv = crossings(data[:, 0], data[:, 2], thr)
    if t_ref.size != n_rises:
        raise BenchError(f"{t_ref.size} REF rises in the run, expected {n_rises}")
    phases = true_phases(t_ref[n_rises - n_reads:], t_ckv)
    return {"phases": phases, "counts": [count_value(c, vdd) for c in cvolts],
            "words": words, "vdd": vdd}


def sweep(out_dir, n_steps=64, fcw=24):
    """REF swept over one ckv period in n_steps steps (one ngspice run of n_steps + 1
    reads); returns offset_ps, offset_t, tau_ps, max_step_err_stages, steps."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    period, m, _, _ = timing(fcw, n_steps)
    runs = [run_part(out, "sweep", 0, n_steps + 1, fcw, n_steps)]
    fig = evaluate(runs, period, m)
    fig["period_ps"] = period * 1e12
    fig["runs"] = runs
    return fig


def main():
    t0 = time.time()
    out = os.environ.get("SIGNOFF_DIR")
    if not out:
        raise BenchError("SIGNOFF_DIR is not set")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    fig = sweep(out)
    print(f"corner: {corner}; ckv {1e3 / fig['period_ps']:.4f} GHz (T {fig['period_ps']:.1f} ps)")
    for j, r in enumerate(fig["runs"]):
        for k, (ph, c, w) in enumerate(zip(r["phases"], r["counts"], r["words"])):
            rise, fall, _, _ = tdcb.decode_word(w, r["vdd"])
            print(f"read: part {j} step {k:2d} phase {ph:9.4f} count {c:3d} rising {rise} falling {fall}")
    print(f"info: count boundary at REF phase {fig['u_count']:.4f}, TDC zero at {fig['u_tdc']:.4f} "
          f"(ckv periods after a ckv rise at the pins); resolution {1.0 / fig['steps']:.4f}")
    for name in ("max_step_err_stages", "offset_ps", "offset_t", "tau_ps"):
        print(f"{name} = {fig[name]:.4g}")
    print(f"misread_steps = {fig['misread_steps']}")
    print(f"steps = {fig['steps']}")
    print(f"wall_s = {time.time() - t0:.0f}")
    simgate.say_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
