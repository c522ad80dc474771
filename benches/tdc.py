#!/usr/bin/env python3
"""TDC bench: stage delay, window, decode error, power and count re-registering.

A command bench (cell tdc). It writes one ngspice deck into $SIGNOFF_DIR that
includes $SIGNOFF_HEADER (models, corner, temperature, vdd) and
$SIGNOFF_NETLIST (the cell), runs it once, and prints figures as
`name = value` lines on stdout (info lines use `name: value`).

Stimulus
  REF  80 ps edges through the kit's sky130_fd_sc_hd__inv_2, plus a 50 um wire
       estimate. The ten words are read in REF cycles of 7 ckv periods (5.83
       ns, REF high 2.6 ns, low at least 2.9 ns): the line fills within the
       gate's opening and 32 tau (at most 2.3 ns at ss_hot) and the resolve
       rank takes the samples and the count at REF's fall, so a word does not
       need the 20 ns cycle. Power is read over one whole 50 MHz cycle (10 ns
       high, 10 ns low) after the words.
  ckv  1.2 GHz (24 x 50 MHz), a tanh-squared sine with 48 ps 10-90 % edges (no
       time-step breakpoints) through sky130_fd_sc_hd__inv_4 that also drives
       an equivalent 40 fF load (retime, counter and ckbuf inputs plus wire).
       REF rising edge k comes frac(0.5 + 0.618 k) ckv periods after its
       nominal time (a PWL source), so 10 REF edges see 10 known offsets spread
       over one ckv period at scattered sub-stage fractions (even steps alias
       with some tau: one parity only). Two ngspice runs side by side: words 0
       to 4, then words 5 to 9 and the 50 MHz power cycle.
  cnt  a known 8-bit pattern, one new value 2 ns after each REF rise (where the
       counter's register would update), through sky130_fd_sc_hd__inv_2.
  Each tdc_r and cnt_r output is loaded with 5 fF (20 um of wire and a logic
  input). The TDC has its own supply source, so its power is measured alone.

Measures
  tdc_r is read 1.2 ns after each REF fall; every word is decoded to the
  positions of all ckv rising and falling edges in the window, and the lags of
  those edges (known from the sources and the measured driver delays) are fitted
  against the positions: the slope gives tau, the fixed offset is the lag seen
  at tap 0, and the largest fit residual is the decode error in stages.

Figures: tau_ps tau_rise_ps tau_fall_ps window_ps offset_ps decode_err_stages
odd_even_min bubbles bad_levels power_mw cnt_ok tcq_res_ps wall_s.
"""

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import simgate  # noqa: E402  (ngspice runs start when memory allows)
from counter import ckv_source  # noqa: E402  (the ckv source of the block benches)

N_TAPS = 32
F_REF = 50e6
FCW = 24
GOLDEN = 0.6180339887  # REF edge k is delayed by frac(0.5 + k GOLDEN) ckv periods:
                      # a low-discrepancy sequence, so the offsets fall at spread
                      # sub-stage fractions for any tau (an even step aliases with
                      # some tau in 29..60 ps and holds one parity)
N_SAMPLES = 10        # REF cycles read: 10 offsets across one ckv period
RUN_WORDS = ((0, 1, 2, 3, 4), (5, 6, 7, 8, 9))   # two ngspice runs side by side, the
                      # 50 MHz power cycle after the last word. A run's first word follows
                      # the start-up, and a word near a tap boundary can read a tap over
                      # there (word 6 first: 15 and 6 in place of 14 and 5 at tt)
N_RUNS = len(RUN_WORDS)
T_REF_PS = 1e12 / F_REF
WORD_CYCLES = 7       # a word's REF cycle, in ckv periods (5.83 ns at 1.2 GHz)
REF_HIGH_PS = 2600.0  # REF high in a word cycle: the count (2 ns after REF rises) settles
                      # before the resolve rank takes it; REF low is then at least 2.9 ns
                      # (the offsets step by +0.618 or -0.382 T), past the line's fill
                      # (the gate's opening and 32 tau, at most 2.3 ns at ss_hot)
TR0_PS = 3500.0       # first REF rise (source edge start): the line has filled by then
TC0_PS = 666.667      # first ckv rise (source edge start): REF rise 0 comes 3.4 ckv periods later
REF_EDGE_PS = 80.0
CKV_EDGE_PS = 60.0    # ckv source: 48 ps 10-90 %, as a pulse with 60 ps ramps
CNT_AFTER_REF_PS = 2000.0
READ_AFTER_FALL_PS = 1200.0
CNT_SEED = 90
CNT_STEP = 37         # odd, so bit 0 toggles every cycle
LEVEL_LO = 0.2        # share of vdd: a level between LEVEL_LO and LEVEL_HI is bad
LEVEL_HI = 0.8
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ---------------------------------------------------------------- decoding ---

def to_bits(volts, vdd):
    """Voltages of tdc_r[0..31] to bits by vdd/2; also count undriven levels.

    Raises ValueError on a missing or non-numeric entry.
    """
    if vdd is None or not vdd > 0:
        raise ValueError("vdd must be positive")
    bits, bad = [], 0
    for v in volts:
        if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"bad voltage {v!r}")
        if LEVEL_LO * vdd < v < LEVEL_HI * vdd:
            bad += 1
        bits.append(1 if v > vdd / 2 else 0)
    return bits, bad


def debubble(bits):
    """Three-tap majority filter: removes single-tap bubbles.

    Half a ckv period spans about 10 stages, so no real level lasts one tap.
    Returns (filtered bits, number of taps changed).
    """
    b = list(bits)
    if len(b) < 3 or any(x not in (0, 1) for x in b):
        raise ValueError("need at least 3 bits of 0/1")
    out = b[:]
    for i in range(1, len(b) - 1):
        out[i] = 1 if b[i - 1] + b[i] + b[i + 1] >= 2 else 0
    return out, sum(1 for x, y in zip(b, out) if x != y)


def edge_positions(bits):
    """Positions of ckv edges in a true-polarity word, tdc_r[0] first.

    Small index = recent. A ckv RISING edge is 1 at the smaller index and 0 at
    the larger one; position p = i + 1 for the pair (i, i + 1), i.e. the first
    tap that still shows the older level. Returns (rising, falling) lists.
    """
    rising, falling = [], []
    for i in range(len(bits) - 1):
        if bits[i] == 1 and bits[i + 1] == 0:
            rising.append(i + 1)
        elif bits[i] == 0 and bits[i + 1] == 1:
            falling.append(i + 1)
    return rising, falling


def decode_word(volts, vdd):
    """Voltages to (rising positions, falling positions, bubbles, bad levels)."""
    if len(volts) != N_TAPS:
        raise ValueError(f"expected {N_TAPS} taps, got {len(volts)}")
    bits, bad = to_bits(volts, vdd)
    clean, bubbles = debubble(bits)
    r, f = edge_positions(clean)
    return r, f, bubbles, bad


# ------------------------------------------------------------------ fitting ---

def fit_tau(points, period_ps, tau_lo=5.0, tau_hi=200.0):
    """Fit the stage delay from edge positions against known lags.

    points: list of (kind, phi_ps, position), kind 'r' or 'f'; phi_ps is the
    time from the latest ckv rising edge at the pin to the REF rising edge at
    the pin, in [0, period). An edge at position p has lag
    lambda = phi + m T (+ the duty share for falling edges), and
    p = (lambda - c_kind) / tau for an unknown integer m >= 0 and offset c.

    The slope is found first by a scan of tau that makes
    (phi - tau p) mod T agree within each kind (unique: positions step by 1),
    then every point is unwrapped to its lag and one line p = a lambda + b_kind
    is fitted by least squares (common slope a = 1/tau, one intercept per kind).

    Returns dict: tau, tau_r, tau_f (separate slopes), b_r, b_f (intercepts in
    stages), resid_max (stages), n_r, n_f.
    """
    if not period_ps > 0:
        raise ValueError("period must be positive")
    kinds = {"r": [], "f": []}
    for kind, phi, p in points:
        if kind not in kinds:
            raise ValueError(f"bad edge kind {kind!r}")
        if not (math.isfinite(phi) and math.isfinite(p)):
            raise ValueError("non-finite point")
        kinds[kind].append((phi % period_ps, float(p)))
    for kind, pts in kinds.items():
        ps = {p for _, p in pts}
        if len(pts) < 4 or len(ps) < 3:
            raise ValueError(f"too few '{kind}' edges to fit ({len(pts)})")
    arr = {k: np.array(v) for k, v in kinds.items()}
    taus = np.arange(tau_lo, tau_hi, 0.02)
    score = np.zeros_like(taus)
    for k, a in arr.items():
        e = a[:, 0][None, :] - taus[:, None] * a[:, 1][None, :]
        z = np.exp(2j * np.pi * e / period_ps)
        score += np.abs(z.mean(axis=1))
    tau0 = taus[int(np.argmax(score))]
    lam, pos, grp = [], [], []
    for gi, (k, a) in enumerate(arr.items()):
        e = a[:, 0] - tau0 * a[:, 1]
        c = period_ps / (2 * np.pi) * np.angle(np.exp(2j * np.pi * e / period_ps).mean())
        m = np.round((tau0 * a[:, 1] + c - a[:, 0]) / period_ps)
        lam.append(a[:, 0] + m * period_ps)
        pos.append(a[:, 1])
        grp.append(np.full(len(a), gi))
    lam = np.concatenate(lam)
    pos = np.concatenate(pos)
    grp = np.concatenate(grp)
    # common slope, one intercept per kind: centre each group, then one slope
    lc = lam.copy()
    pc = pos.copy()
    for g in (0, 1):
        s = grp == g
        lc[s] -= lam[s].mean()
        pc[s] -= pos[s].mean()
    a = float((lc * pc).sum() / (lc * lc).sum())
    if not a > 0:
        raise ValueError("non-positive slope: positions do not follow the lags")
    b = [float(pos[grp == g].mean() - a * lam[grp == g].mean()) for g in (0, 1)]
    resid = pos - (a * lam + np.array(b)[grp])
    sep = []
    for g in (0, 1):
        s = grp == g
        sep.append(1.0 / float(np.polyfit(lam[s], pos[s], 1)[0]))
    return {
        "tau": 1.0 / a, "tau_r": sep[0], "tau_f": sep[1],
        "b_r": b[0], "b_f": b[1],
        "resid_max": float(np.abs(resid).max()),
        "resid_rms": float(np.sqrt((resid ** 2).mean())),
        "n_r": int((grp == 0).sum()), "n_f": int((grp == 1).sum()),
    }


def odd_even_min(points):
    """Fewest edges of one kind found at odd (or at even) positions.

    With offsets at different sub-stage fractions every edge kind lands on odd
    and even positions alike; a sampler that resolves only pairs of stages (an
    LSB of 2 tau) puts one kind on one parity only, and this reads 0.
    """
    counts = []
    for kind in ("r", "f"):
        ps = [int(p) for k, _, p in points if k == kind]
        if not ps:
            raise ValueError(f"no '{kind}' edges")
        even = sum(1 for p in ps if p % 2 == 0)
        counts += [even, len(ps) - even]
    return min(counts)


def offset_at_tap0(tau, b_r):
    """Lag (ps) that tdc_r[0] reads, from the rising-edge intercept.

    tdc_r[i] reads lag (i+1) tau + offset; the boundary p = i + 1 sits half a
    stage beyond tap i, at lag (p + 0.5) tau + offset, and the fit gives
    lag = (p - b) tau; so offset = -(b + 0.5) tau.
    """
    return -(b_r + 0.5) * tau


# -------------------------------------------------------- bench plumbing ---

def ckv_period_ps():
    return T_REF_PS / FCW


def word_cycle_ps():
    return WORD_CYCLES * ckv_period_ps()


def ref_delay_ps(k):
    """Delay of REF rising edge k after its nominal time, in [0, T)."""
    return ((0.5 + k * GOLDEN) % 1.0) * ckv_period_ps()


def run_of(k):
    """The run that reads word k, and the word's place in it."""
    for run, words in enumerate(RUN_WORDS):
        if k in words:
            return run, words.index(k)
    raise ValueError(f"no run reads word {k}")


def ref_rise_ps(k):
    """Source time of REF rise k (word cycles are whole ckv periods, so the
    phase against ckv is the same in either run)."""
    return TR0_PS + run_of(k)[1] * word_cycle_ps() + ref_delay_ps(k)


def power_rise_ps():
    """REF rise that starts the 50 MHz power cycle, in the last run, at its nominal time
    after word 9. The power moves with REF's phase against ckv and with the word before
    (1.04 and 1.08 mW at tt with the cycle on words 9 and 8, against 1.00), so the
    cycle keeps both."""
    return TR0_PS + len(RUN_WORDS[-1]) * word_cycle_ps()


def phi_at_pins(k, d_ref_ps, d_ckv_ps):
    """Time from the latest ckv pin rise to REF pin rise k, in [0, T)."""
    tv = ckv_period_ps()
    t_ref = ref_rise_ps(k) + REF_EDGE_PS / 2 + d_ref_ps
    t_ckv0 = TC0_PS + CKV_EDGE_PS / 2 + d_ckv_ps
    return (t_ref - t_ckv0) % tv


def cnt_value(k):
    return (CNT_SEED + CNT_STEP * k) % 256


def read_time_ps(k):
    return ref_rise_ps(k) + REF_HIGH_PS + READ_AFTER_FALL_PS


def ref_pwl(run):
    """REF source of a run (inverted by the kit inverter): its words' cycles,
    then in the last run one 50 MHz cycle for power."""
    pts = [(0.0, 1)]
    cycles = [(ref_rise_ps(k), REF_HIGH_PS) for k in RUN_WORDS[run]]
    if run == N_RUNS - 1:
        cycles.append((power_rise_ps(), T_REF_PS / 2))
    for t, h in cycles:
        pts += [(t, 1), (t + REF_EDGE_PS, 0), (t + h, 0), (t + h + REF_EDGE_PS, 1)]
    return " ".join(f"{t:.1f}p {'{vdd}' if v else '0'}" for t, v in pts)


def pwl_bit(bit, run):
    """PWL of the inverted bit (the kit inverter restores it): value k from
    REF rise k + 2 ns; before the run's first word, the value of the word
    before it."""
    pts = []
    level = lambda k: 0 if (cnt_value(k) >> bit) & 1 else 1  # inverted
    prev = level(RUN_WORDS[run][0] - 1)
    pts.append((0.0, prev))
    rises = [(k, ref_rise_ps(k)) for k in RUN_WORDS[run]]
    if run == N_RUNS - 1:
        # the power cycle counts on too, so the resolve rank switches as in use
        rises.append((N_SAMPLES, power_rise_ps()))
    for k, t_rise in rises:
        t = t_rise + CNT_AFTER_REF_PS
        if level(k) != prev:
            pts.append((t, prev))
            pts.append((t + REF_EDGE_PS, level(k)))
        prev = level(k)
    return " ".join(f"{t:.1f}p {'{vdd}' if v else '0'}" for t, v in pts)


def run_measures(run):
    """The measures that a run makes (words of its REF cycles; driver delays in
    the first run; power and the resolve delay in the last)."""
    names = []
    if run == 0:
        names += ["m_tref", "m_tckv"]
    if run == N_RUNS - 1:
        names += ["m_idd", "m_tfall", "m_tq"]
    for k in RUN_WORDS[run]:
        names += [f"m_b{k}_{i}" for i in range(32)]
        names += [f"m_c{k}_{i}" for i in range(8)]
    return names


def build_deck(header, netlist, stdcells, vdd, run=0):
    tv = ckv_period_ps()
    if run == N_RUNS - 1:
        t_stop = power_rise_ps() + T_REF_PS
    else:
        t_stop = read_time_ps(RUN_WORDS[run][-1]) + 100.0
    ports = " ".join([f"tdc_r{i}" for i in range(31, -1, -1)]
                     + [f"cnt{i}" for i in range(7, -1, -1)]
                     + [f"cnt_r{i}" for i in range(7, -1, -1)])
    L = [
        f"* tdc bench, run {run}: REF and ckv 1.2 GHz through kit inverters",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stdcells}"',
        ".option method=trap",
        "* KLU: the same steps and voltages as the default solver (every figure alike at tt), less CPU",
        ".option klu",
        "Vdd vdd 0 {vdd}",
        "Vdt vdt 0 {vdd}",
        "* REF: edge k delayed by a known offset; the kit inverter inverts",
        f"Vrs rsrc 0 pwl({ref_pwl(run)})",
        "Xdr rsrc 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2",
        "Cref ref 0 7.5f  $ wire estimate: 50 um from the REF buffer",
        "* ckv: 24 x 50 MHz, driven like a restoring stage into ~50 fF",
        f"Bcs csrc 0 {ckv_source(1e12 / tv, (TC0_PS + CKV_EDGE_PS / 2) * 1e-12, 0.8 * CKV_EDGE_PS * 1e-12)}",
        "Xdc csrc 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_4",
        "Cckv ckv 0 40f  $ equivalent load: retime, counter, ckbuf inputs and 10 fF of wire",
    ]
    for b in range(8):
        L.append(f"Vcn{b} cs{b} 0 pwl({pwl_bit(b, run)})")
        L.append(f"Xcn{b} cs{b} 0 0 vdd vdd cnt{b} sky130_fd_sc_hd__inv_2")
        L.append(f"Ccn{b} cnt{b} 0 3f  $ wire estimate: 20 um from the counter")
    L.append(f"Xdut ref ckv {ports} vdt 0 tdc")
    for i in range(32):
        L.append(f"Cl{i} tdc_r{i} 0 5f  $ 20 um of wire and a logic input")
    for i in range(8):
        L.append(f"Clc{i} cnt_r{i} 0 5f  $ 20 um of wire and a logic input")
    # keep only what is measured
    L.append(".save v(ref) v(ckv) i(Vdt) " + " ".join(f"v(tdc_r{i})" for i in range(32))
             + " " + " ".join(f"v(cnt_r{i})" for i in range(8)))
    L.append(f".tran 5p {t_stop:.1f}p 0 10p")
    L.append(".control")
    L.append("set num_threads=1")
    L.append("run")
    if run == 0:
        L.append(f"meas tran m_tref when v(ref)={vdd / 2:.4f} rise=1")
        L.append(f"meas tran m_tckv when v(ckv)={vdd / 2:.4f} rise=5")
    if run == N_RUNS - 1:
        # one whole 50 MHz REF cycle, from just before its rise (samplers and
        # gate) through the high half and the line's 10 ns low half
        t1 = power_rise_ps() - 300.0
        L.append(f"meas tran m_idd avg i(Vdt) from={t1:.1f}p to={t1 + T_REF_PS:.1f}p")
        kf = RUN_WORDS[run][1]      # the run's second word: cnt_r0 toggles at its fall
        tf = ref_rise_ps(kf) + REF_HIGH_PS
        L.append(f"meas tran m_tfall when v(ref)={vdd / 2:.4f} fall=2")
        L.append(f"meas tran m_tq when v(cnt_r0)={vdd / 2:.4f} cross=1 td={tf:.1f}p")
    for k in RUN_WORDS[run]:
        t = read_time_ps(k)
        for i in range(32):
            L.append(f"meas tran m_b{k}_{i} find v(tdc_r{i}) at={t:.1f}p")
        for i in range(8):
            L.append(f"meas tran m_c{k}_{i} find v(cnt_r{i}) at={t:.1f}p")
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


MEAS_RE = re.compile(r"^(m_\w+)\s*=\s*(\S+)", re.M)


def parse_measures(text, names):
    """Pick `m_name = value` lines of an ngspice log; every name must be there."""
    found = {}
    for name, val in MEAS_RE.findall(text):
        try:
            found[name] = float(val)
        except ValueError:
            raise ValueError(f"garbled value for {name}: {val!r}")
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"{len(missing)} measures missing, first {missing[:3]}")
    return found


def measure_names():
    names = ["m_tref", "m_tckv", "m_idd", "m_tfall", "m_tq"]
    for k in range(N_SAMPLES):
        names += [f"m_b{k}_{i}" for i in range(32)]
        names += [f"m_c{k}_{i}" for i in range(8)]
    return names


def evaluate(m, vdd):
    """From parsed measures to figures (dict); raises on a check that can't run."""
    tv = ckv_period_ps()
    d_ref = m["m_tref"] * 1e12 - (TR0_PS + REF_EDGE_PS / 2 + ref_delay_ps(0))
    d_ckv = m["m_tckv"] * 1e12 - (TC0_PS + CKV_EDGE_PS / 2 + 4 * tv)
    if not (0 < d_ref < 1000 and 0 < d_ckv < 1000):
        raise ValueError(f"driver delays out of range: {d_ref:.1f}, {d_ckv:.1f} ps")
    points, bubbles, bad, words = [], 0, 0, []
    for k in range(N_SAMPLES):
        volts = [m[f"m_b{k}_{i}"] for i in range(32)]
        r, f, nb, nbad = decode_word(volts, vdd)
        bubbles += nb
        bad += nbad
        phi = phi_at_pins(k, d_ref, d_ckv)
        words.append((phi, r, f))
        points += [("r", phi, p) for p in r] + [("f", phi, p) for p in f]
    fit = fit_tau(points, tv)
    parity = odd_even_min(points)
    cnt_ok = 1
    for k in range(N_SAMPLES):
        bits, nbad = to_bits([m[f"m_c{k}_{i}"] for i in range(8)], vdd)
        bad += nbad
        if sum(b << i for i, b in enumerate(bits)) != cnt_value(k):
            cnt_ok = 0
    tcq = (m["m_tq"] - m["m_tfall"]) * 1e12
    power = abs(m["m_idd"]) * vdd * 1e3
    return {
        "tau_ps": fit["tau"], "tau_rise_ps": fit["tau_r"], "tau_fall_ps": fit["tau_f"],
        "window_ps": N_TAPS * fit["tau"],
        "offset_ps": offset_at_tap0(fit["tau"], fit["b_r"]),
        "decode_err_stages": fit["resid_max"], "odd_even_min": parity,
        "bubbles": bubbles, "bad_levels": bad,
        "power_mw": power, "cnt_ok": cnt_ok, "tcq_res_ps": tcq,
    }, words


def main():
    t0 = time.time()
    env = {k: os.environ.get(k) for k in
           ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"error: missing {', '.join(missing)}", file=sys.stderr)
        return 2
    pdk = os.environ.get("PDK_ROOT", "")
    stdcells = os.path.join(pdk, STD_CELLS)
    for p in (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], stdcells):
        if not os.path.isfile(p):
            print(f"error: missing input {p}", file=sys.stderr)
            return 2
    vdd = float(env["SIGNOFF_VDD"])

    def one(run):
        deck = os.path.join(env["SIGNOFF_DIR"], f"tdc_bench_{run}.sp")
        log = os.path.join(env["SIGNOFF_DIR"], f"tdc_bench_{run}.log")
        with open(deck, "w") as fh:
            fh.write(build_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], stdcells, vdd, run))
        proc = simgate.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=env["SIGNOFF_DIR"])
        text = proc.stdout + proc.stderr
        with open(log, "w") as fh:
            fh.write(text)
        if proc.returncode != 0 or re.search(r"simulation interrupted|timestep too small|"
                                             r"no simulations run|could not find",
                                             text, re.I):
            return None, f"ngspice failed (rc {proc.returncode}), see {log}"
        return text, None

    with ThreadPoolExecutor(max_workers=N_RUNS) as pool:
        results = list(pool.map(one, range(N_RUNS)))
    for _, err in results:
        if err:
            print(f"error: {err}", file=sys.stderr)
            return 1
    text = "\n".join(t for t, _ in results)
    try:
        m = parse_measures(text, measure_names())
        fig, words = evaluate(m, vdd)
    except ValueError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for phi, r, f in words:
        print(f"word: phi {phi:7.1f} ps  rising {r}  falling {f}")
    for name in ("tau_ps", "tau_rise_ps", "tau_fall_ps", "window_ps", "offset_ps",
                 "decode_err_stages", "odd_even_min", "bubbles", "bad_levels", "power_mw",
                 "cnt_ok", "tcq_res_ps"):
        v = fig[name]
        print(f"{name} = {v:.4g}" if isinstance(v, float) else f"{name} = {v}")
    print(f"wall_s = {time.time() - t0:.0f}")
    simgate.say_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
