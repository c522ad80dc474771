"""Writes the tdc_* test inputs (synthetic TDC bench logs and words with known answers).
Run from tests/cases: python3 tdc_make_cases.py"""
import math
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import tdc as b

def word(phi, tau, off, period, duty):
    v = []
    for i in range(32):
        lag = (i + 1) * tau + off
        ph = (phi - lag) % period
        v.append(1.8 if ph < duty * period else 0.0)
    return v

def log(tau, off, duty, d_ref, d_ckv, cnt_bad_cycle=None, vdd=1.8, pairs=False):
    tv = b.ckv_period_ps()
    L = [f"* synthetic ngspice measures: tau {tau} ps, offset {off} ps, duty {duty}, "
         f"d_ref {d_ref} ps, d_ckv {d_ckv} ps, vdd {vdd} V" + (", taps read in pairs (LSB 2 tau)" if pairs else "")]
    L.append(f"m_tref = {(b.TR0_PS + b.REF_EDGE_PS/2 + b.ref_delay_ps(0) + d_ref)*1e-12:.6e}")
    L.append(f"m_tckv = {(b.TC0_PS + b.CKV_EDGE_PS/2 + 4*tv + d_ckv)*1e-12:.6e}")
    L.append("m_idd = -3.000000e-04")
    L.append("m_tfall = 7.005000e-08")
    L.append("m_tq = 7.020000e-08   targ= 7.02e-08 trig= 0")
    for k in range(b.N_SAMPLES):
        phi = b.phi_at_pins(k, d_ref, d_ckv)
        w = word(phi, tau, off, tv, duty)
        if pairs:  # a sampler that resolves pairs of stages only
            w = [w[i - i % 2] for i in range(32)]
        for i, v in enumerate(w):
            L.append(f"m_b{k}_{i} = {v:.6e}")
        c = b.cnt_value(k) ^ (4 if k == cnt_bad_cycle else 0)
        for i in range(8):
            L.append(f"m_c{k}_{i} = {1.8 if (c >> i) & 1 else 0.0:.6e}")
    return "\n".join(L) + "\n"

d = str(Path(__file__).resolve().parent) + "/"
open(d + "tdc_log_tau40.txt", "w").write(log(40.0, 30.0, 0.5, 120.0, 90.0))
open(d + "tdc_log_tau55_duty46.txt", "w").write(log(55.0, -20.0, 0.46, 140.0, 70.0))
open(d + "tdc_log_cnt_wrong.txt", "w").write(log(40.0, 30.0, 0.5, 120.0, 90.0, cnt_bad_cycle=5))
open(d + "tdc_log_tau40_pairs.txt", "w").write(log(40.0, 30.0, 0.5, 120.0, 90.0, pairs=True))
full = log(40.0, 30.0, 0.5, 120.0, 90.0).splitlines()
open(d + "tdc_log_truncated.txt", "w").write("\n".join(full[: len(full) // 2]) + "\n")
g = [l if not l.startswith("m_b3_7 ") else "m_b3_7 = 1.8e+0x" for l in full]
open(d + "tdc_log_garbled.txt", "w").write("\n".join(g) + "\n")
# single words: rising edge between taps 6|7, falling between 16|17 (p = 7 and 17)
w = [1.8]*7 + [0.0]*10 + [1.8]*15
open(d + "tdc_word_known.txt", "w").write("# 32 tdc_r voltages, tdc_r[0] first; rising edge at p = 7, falling at p = 17\n" + " ".join(f"{x:g}" for x in w) + "\n")
wb = list(w); wb[12] = 1.8
open(d + "tdc_word_bubble.txt", "w").write("# the known word with a bubble at tap 12: rising p = 7, falling p = 17, 1 bubble\n" + " ".join(f"{x:g}" for x in wb) + "\n")
wm = list(w); wm[20] = 0.9
open(d + "tdc_word_midlevel.txt", "w").write("# the known word with tap 20 at vdd/2 (0.9 V of 1.8): one bad level\n" + " ".join(f"{x:g}" for x in wm) + "\n")
