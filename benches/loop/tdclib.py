"""The TDC's stage delay at this corner, as the loop needs it for tau/T, and the
offset of its zero: the TDC alone (transistors, $SIGNOFF_NETLIST) clocked by REF
with ckv at the target frequency, its words read after each REF falling edge;
T/tau is the sum of two successive edge distances in a word (a rising-to-falling
and a falling-to-rising one: right at any duty, as the architecture's
normalisation takes it), averaged over the words. ckv runs a little off the
target so that the words see different phases and the integer positions
average out.

The zero offset: at each REF rising edge, the phase of ckv at the nodes (time
since the last ckv rising crossing at vdd/2 over the period) less the fraction
that the word gives (first rising edge's position times tau/T), averaged. The
logic's lock point (fraction 1/2) lies at the node phase 1/2 + that offset,
where the bench places REF for a run started in lock.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import deck  # noqa: E402
import tdc   # noqa: E402   (the tdc bench's decoding)
import simgate  # noqa: E402  (ngspice runs start when memory allows)

N_WORDS = 6
F_OFFSET = 0.142      # ckv advances 0.142 of its period a REF cycle: six words span 0.85 period
READ_AFTER_FALL = 5e-9
SHORT_READ_S = 1e-9   # a bench REF cycle: words read this long after REF falls (tdc_r valid
                      # about 1 ns after the fall, the TDC's resolve rank)
SHORT_LOW_MIN_S = 2.6e-9   # a bench REF cycle's low half at least: the line fills within the
                           # gate's opening and 32 tau (at most 2.3 ns at ss_hot)


def periods_in_stages(words_edges):
    """T/tau from words given as (rising positions, falling positions) lists: every sum of
    two successive distances between edges of alternate kind. Raises if no word has two."""
    sums = []
    for rising, falling in words_edges:
        edges = sorted([(p, "r") for p in rising] + [(p, "f") for p in falling])
        for (p0, k0), (p1, k1), (p2, k2) in zip(edges, edges[1:], edges[2:]):
            if k0 != k1 and k1 != k2:
                sums.append(p2 - p0)
    if not sums:
        raise ValueError("no word holds three alternating edges: the window is shorter than a period")
    return float(np.mean(sums)), len(sums)


def pwl_ref(rises, t_high, vdd):
    """PWL points of REF with the given rising edges, each high for t_high (edges of
    deck.T_EDGE, as deck.pwl_clock)."""
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t, 0.0), (t + deck.T_EDGE, vdd), (t + t_high, vdd), (t + t_high + deck.T_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def zero_offset(phases, fractions):
    """Mean of (node phase - word fraction), each difference wrapped into [-1/2, 1/2)."""
    d = [((p - f) + 0.5) % 1.0 - 0.5 for p, f in zip(phases, fractions)]
    if not d:
        raise ValueError("no word to compare")
    return float(np.mean(d))


def tau_ps(f_target, out, offset=None, n_words=N_WORDS, ref_periods=None):
    """Stage delay in ps at this corner, from a short transistor run of the TDC. With a
    dict as offset, also puts the TDC's zero offset (cycles) there as offset['cycles'].
    n_words: words read (each a REF cycle). ref_periods: None for the loop's REF cycle
    (20 ns, high for half of it, each word read READ_AFTER_FALL after REF falls); a
    whole number M for a bench REF cycle of M + F_OFFSET ckv periods, high for half of it
    and each word read SHORT_READ_S after REF falls: the same ckv frequency and the same
    REF phases as the 20 ns cycle (20 ns is 24 + F_OFFSET periods) in a third of the
    simulated time. A word's edge positions are whole stages, so a sum of two distances
    that lies near a half stage may read one stage apart with any change of the deck:
    T/tau moves by 1/n of a stage for n pairs (0.8 % at tt, six pairs)."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    out = Path(out)
    f_ckv = f_target + F_OFFSET / deck.T_REF
    t_ckv = 1.0 / f_ckv
    if n_words < 2:
        raise ValueError("tdc_tau: need two or more words")
    if ref_periods is None:
        t_ref, after = deck.T_REF, READ_AFTER_FALL
    else:
        if int(ref_periods) != ref_periods or ref_periods < 1:
            raise ValueError(f"tdc_tau: ref_periods {ref_periods} is not a whole number of periods")
        t_ref, after = (ref_periods + F_OFFSET) * t_ckv, SHORT_READ_S
        if t_ref / 2 < SHORT_LOW_MIN_S or t_ref / 2 + after >= t_ref:
            raise ValueError(f"tdc_tau: a REF cycle of {ref_periods} periods is too short")
    rises = [5e-9 + k * t_ref for k in range(n_words + 1)]
    reads = [t + t_ref / 2 + after for t in rises[:n_words]]
    taps = deck.bus("tdc_r", 32)
    L = ["tdc stage delay at this corner, for the loop's tau/T", f".include {header}", f".include {netlist}",
         f".include {deck.kit_cells(out)}", ".option method=trap klu", f"vvdd vdd 0 {vdd}",
         "vrefsrc refsrc 0 pwl(" + (deck.pwl_clock(rises, vdd) if ref_periods is None
                                    else pwl_ref(rises, t_ref / 2, vdd)) + ")",
         "xrefdrv refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
         f"vcs csrc 0 pulse({vdd} 0 1n 50p 50p {t_ckv / 2 - 50e-12:.6e} {t_ckv:.6e})",
         "xckdrv csrc 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_4",
         "cckv ckv 0 40f   $ the other ckv loads of the loop (retime, counter, ckbuf) and wire"]
    cnt = deck.bus("cnt", 8)
    for n in cnt:
        L.append(f"v{n} {n} 0 0")
    L.append(f"xtdc ref ckv {' '.join(taps)} {' '.join(cnt)} {' '.join(deck.bus('cnt_r', 8))} vdd 0 tdc")
    for n in taps:
        L.append(f"c{n} {n} 0 2f")
    L += [".control", "set num_threads=1", "save v(ref) v(ckv) " + " ".join(f"v({n})" for n in taps),
          f"tran 5p {reads[-1] + 1e-9:.6e} 0 10p", "wrdata tdc_tau_waves.txt v(ref) v(ckv)"]
    for k, t in enumerate(reads):
        for i, n in enumerate(taps):
            L.append(f"meas tran w{k}_{31 - i} find v({n}) at={t:.6e}")
    L += [".endc", ".end"]
    cir = out / "tdc_tau.cir"
    cir.write_text("\n".join(L) + "\n")
    run = simgate.run(["ngspice", "-b", str(cir)], cwd=out, capture_output=True, text=True)
    (out / "tdc_tau.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"tdc_tau: ngspice failed (exit {run.returncode})")
    values = {}
    for line in run.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("w"):
            try:
                values[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                pass
    words = []
    for k in range(n_words):
        try:
            volts = [values[f"w{k}_{i}"] for i in range(32)]
        except KeyError as missing:
            raise RuntimeError(f"tdc_tau: measure {missing} failed") from None
        r, f, _, _ = tdc.decode_word(volts, vdd)
        words.append((r, f))
    stages, n = periods_in_stages(words)
    tau = t_ckv * 1e12 / stages
    print(f"tdc: T/tau {stages:.2f} stages from {n} pairs, tau {tau:.2f} ps")
    if offset is not None:
        import measure
        t, w = measure.read_waves(out / "tdc_tau_waves.txt", ["ref", "ckv"])
        ref_r = measure.crossings(t, w["ref"], vdd / 2)[:n_words]
        ph = measure.dco_phase_at(ref_r, measure.crossings(t, w["ckv"], vdd / 2)) % 1.0
        fr = [min(r) / stages for r, _ in words if r]
        if len(fr) != n_words or len(ref_r) != n_words:
            raise RuntimeError("tdc_tau: a word without a rising edge, or REF edges missing")
        offset["cycles"] = zero_offset(ph, fr)
        print(f"tdc: zero offset {offset['cycles']:+.3f} cycle (node phase less word fraction)")
    return tau
