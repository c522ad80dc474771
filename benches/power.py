#!/usr/bin/env python3
"""The power bench: every analog block as transistors at the 1.2 GHz (FCW 24) codes
of this corner, REF running, the four outputs into 200 fF each; the logic's power from
OpenSTA on its synthesised netlist (flow/logic_power.sh).

Runs:
  codes    (benches/dcolib.py) fine 512 on every 64th band, then the seven bands around
           the estimate: the band whose fine-512 frequency lies nearest 1.2 GHz, so the
           DCO runs within half a band step (about 1 % of f) of it; f_ghz says where.
  pre-run  bias, DCO, ckbuf and div2iq (its outputs on the output buffers' input load)
           at those codes for PRE_S from the ring's kick: the nodes whose state is slow
           come out settled: ckbuf's duty-correction integrator (vc, Cc 0.3 pF) and its
           two 4 ns averaging filters (fa, fb), the DCO's virtual supply vr and the
           restorer's coupling (g), the bias and mirror nodes.
  main     the whole analog half (cells/pll_analog.spice) at those codes, its operating
           point solved with those nodes held at the pre-run's end values (.ic) and the
           ring kicked, REF from a kit clock buffer: WARM_S for the TDC, retime and
           counter to take up their state (a REF rising and falling edge), then one
           whole REF cycle averaged (the TDC's gated line repeats every REF cycle).
The blocks draw from vdd; the codes are held levels (through dcolib.CODE_R) and REF's kit
buffer draws from a supply of its own, so analog_mw is the analog half's alone. The DCO
(dco_therm) is its compact view at the run's code (benches/dcoview.py): its bank units and
DAC cells of equal inputs merged, the same circuit at nominal devices.

Every deck uses KLU (dcolib.KLU): the main run, the whole analog half, took 72 s in place
of 128 (tt); its round-off moved the pre-run's end values by up to 1.2 mV (vc) and
analog_mw from 7.593 to 7.590 mW, f_ghz from 1.1935 to 1.1934 (tt).

Prints f_ghz (the DCO over the averaged cycle), analog_mw, logic_mw, total_mw and wall_s.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import dcolib  # noqa: E402
import dcoview  # noqa: E402
import simgate  # noqa: E402

FCW, F_REF = 24, 50e6
T_REF = 1.0 / F_REF
T_FIRST = 2e-9          # first REF rising edge of the main run
REF_EDGE = 100e-12      # REF source edges, then a kit clock buffer
WARM_S = T_FIRST + T_REF / 2   # to REF's first falling edge: the samplers and the resolve
                               # rank have acted once, and the DCO, 2.4 % fast at first from
                               # the pre-run's means, has settled (about 10 ns at tt)
PRE_S = 70e-9           # ckbuf's vc slews from the rail and is within its +-5 mV ripple by
                        # 60 ns (tt)
COARSE_START_S = 10e-9  # the coarse search's hold after the kick: the band to about 1 %
DIV_OUT_F = 6e-15       # a divider output without its buffer: the buffer's input and wire
TMAX = 20e-12           # largest step: about 42 a DCO cycle at 1.2 GHz (a mean supply
                        # current, not an edge time: the truncation-error control places
                        # the steps at the edges)
PAD_F = 200e-15         # each output's pad load (the specification)
TDC_OUT_F = 2e-15       # each TDC/count output: a logic flop's input
# the slow nodes carried from the pre-run into the main run (their names in the top); the
# bias's nodes also keep its operating point off the beta multiplier's zero-current one
SLOW = ["xpll.xckbuf.vc", "xpll.xckbuf.fa", "xpll.xckbuf.fb", "xpll.xckbuf.od", "xpll.xckbuf.ot",
        "xpll.xdco.vr", "xpll.xdco.g", "xpll.xdco.h", "xpll.ib_dco", "xpll.ib_dac",
        "xpll.xbias.nb", "xpll.xbias.pb", "xpll.xbias.rs", "xpll.xbias.st"]


def logic_power_mw(out):
    """The logic's power from the flow's OpenSTA script; any failure raises."""
    run = subprocess.run(["bash", str(ROOT / "flow/logic_power.sh")], cwd=ROOT, capture_output=True, text=True,
                         env=os.environ | {"LOGIC_POWER_DIR": str(Path(out) / "logic_power")})
    (Path(out) / "logic_power.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"flow/logic_power.sh failed (exit {run.returncode})")
    m = re.findall(r"^logic_power_mw\s*=\s*([0-9.eE+-]+)\s*$", run.stdout, re.M)
    if len(m) != 1:
        raise RuntimeError("flow/logic_power.sh printed no single logic_power_mw line")
    return float(m[0])


def choose_band(coarse, near, f_target):
    """From (band, f_hz) pairs at one fine code: the band nearest f_target in frequency.
    Raises when f_target lies outside the coarse run's range."""
    fs = [f for _, f in coarse]
    if not min(fs) <= f_target <= max(fs):
        raise ValueError(f"{f_target / 1e9:.4g} GHz lies outside the bank at fine 512 "
                         f"({min(fs) / 1e9:.4g} to {max(fs) / 1e9:.4g} GHz)")
    return min(near, key=lambda bf: abs(bf[1] - f_target))[0]


def window_power(t, i_supply, vdd, t0, t1):
    """Mean power drawn from a supply between t0 and t1 (trapezoidal, the window's ends
    interpolated); an ngspice source's current is negative when it delivers power."""
    t, i = np.asarray(t, float), np.asarray(i_supply, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s lies outside the record")
    inner = (t > t0) & (t < t1)
    if inner.sum() < 10:
        raise ValueError("too few points to average the supply current")
    ts = np.concatenate([[t0], t[inner], [t1]])
    i_s = np.concatenate([[np.interp(t0, t, i)], i[inner], [np.interp(t1, t, i)]])
    return -vdd * np.trapezoid(i_s, ts) / (t1 - t0)


def ref_pwl(n, vdd):
    pts = [(0.0, 0.0)]
    for k in range(n):
        t = T_FIRST + k * T_REF
        pts += [(t, 0.0), (t + REF_EDGE, vdd), (t + T_REF / 2, vdd), (t + T_REF / 2 + REF_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def code_lines(band, fine, vdd, buffers=True):
    """Static code lines and pd: through kit buffers from their own supply (vbuf), or without
    buffers from held levels through dcolib.CODE_R (a held buffer only holds a rail)."""
    L = [f"vchi chi 0 {vdd}", "vclo clo 0 0"]
    if buffers:
        L.insert(0, f"vvbuf vbuf 0 {vdd} $ the code buffers' supply, apart from the blocks'")
    code = dict(dcoview.code_lines(band, fine))
    code["pd"] = 0
    for n, v in code.items():
        lvl = "chi" if v else "clo"
        L.append(f"xbuf_{n} {lvl} 0 0 vbuf vbuf {n} {dcolib.DRIVER}" if buffers
                 else f"rcode_{n} {lvl} {n} {dcolib.CODE_R:g}")
    return L


def pre_deck(header, netlist, kit, vdd, band, fine, wave, klu=False, t_stop=PRE_S, from_rest=False,
             lean=False):
    """bias + DCO + ckbuf + div2iq + four outbufs into their pads, from the kick; klu: with
    dcolib.KLU (this bench's run; the loop bench's preset runs this deck without).
    from_rest: the supply ramps in 2 ns and the run starts from rest (uic) instead of
    from the operating point (which does not converge at ff_cold with the I/Q path);
    t_stop then has to hold the bias's start (0.13 us) as well. lean: the codes held
    without buffers, and each divider output loaded by DIV_OUT_F in place of its output
    buffer and pad (no slow node lies behind the divider)."""
    supply = f"vvdd vdd 0 pwl(0 0 2n {vdd})" if from_rest else f"vvdd vdd 0 {vdd}"
    L = ["* power pre-run: bias, DCO and the I/Q path at the 1.2 GHz codes", f'.include "{header}"',
         f'.include "{netlist}"', f'.include "{kit}"', ".option method=trap",
         dcolib.KLU if klu else "* solver: the default", supply] + code_lines(band, fine, vdd, buffers=not lean)
    # the same instances and wire loads as cells/pll_analog.spice, under the same names
    L += ["xbias pd ib_dco ib_dac vdd 0 bias", "cw_ibdco ib_dco 0 6f", "cw_ibdac ib_dac 0 6f",
          f"xdco pd ib_dco ib_dac {' '.join(dcoview.LINES)} ckv vdd 0 dco_therm",
          "cw_ckv ckv 0 10f",
          "* the TDC, retime and counter inputs on ckv (their share of the DCO's ckv load)",
          f"cin_ckv ckv 0 {dcolib.CKV_LOAD_F - 10e-15:.3g}",
          "xckbuf ckv ck ckb vdd 0 ckbuf", "cw_ck ck 0 3f", "cw_ckb ckb 0 3f",
          "xdiv ck ckb i ib q qb vdd 0 div2iq", "cw_i i 0 3f", "cw_ib ib 0 3f", "cw_q q 0 3f", "cw_qb qb 0 3f"]
    for n in ("i", "q", "ib", "qb"):
        L += ([f"cout_{n} {n} 0 {DIV_OUT_F:g}"] if lean
              else [f"xout_{n} {n} clk_{n} vdd 0 outbuf", f"cpad_{n} clk_{n} 0 {PAD_F:g}"])
    L.append(".ic v(xdco.n1)=0.7")
    nodes = [n.replace("xpll.", "") for n in SLOW]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran {TMAX * 5:.3g} {t_stop:.4g} 0 {TMAX:.3g}" + (" uic" if from_rest else ""),
          f"wrdata {wave} " + " ".join(f"v({n})" for n in nodes), "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def main_deck(header, netlist, kit, vdd, band, fine, ic, t_stop, wave):
    """The whole analog half, .ic of the slow nodes, REF running."""
    tdc_r = [f"tdc_r{k}" for k in range(31, -1, -1)]
    cnt_r = [f"cnt_r{k}" for k in range(7, -1, -1)]
    L = ["* power: every analog block at the 1.2 GHz codes", f'.include "{header}"', f'.include "{netlist}"',
         f'.include "{ROOT / "cells/pll_analog.spice"}"', f'.include "{kit}"', ".option method=trap",
         dcolib.KLU, f"vvdd vdd 0 {vdd}", "vvss vss 0 0"] + code_lines(band, fine, vdd, buffers=False)
    n_ref = int(np.ceil((t_stop - T_FIRST) / T_REF)) + 1
    L += [f"vrefsrc refsrc 0 pwl({ref_pwl(n_ref, vdd)})", f"vvref vref 0 {vdd} $ REF driver's own supply",
          "xrefdrv refsrc 0 0 vref vref ref sky130_fd_sc_hd__clkbuf_4",
          f"xpll ref pd {' '.join(dcoview.LINES)} {' '.join(tdc_r)} {' '.join(cnt_r)} "
          "ckv clk_i clk_q clk_ib clk_qb vdd vss pll_analog"]
    for n in ("clk_i", "clk_q", "clk_ib", "clk_qb"):
        L.append(f"cpad_{n} {n} 0 {PAD_F:g}")
    for n in tdc_r + cnt_r:
        L.append(f"cin_{n} {n} 0 {TDC_OUT_F:g}")
    # the operating point with these nodes held (which also keeps the ring and the latches
    # off their metastable points), then released; started from rest instead (uic, every
    # other node at 0 V), the bias was knocked off and the DCO ran at 0.3 to 0.8 GHz for
    # the whole run
    L.append(".ic v(xpll.xdco.n1)=0.7 " + " ".join(f"v({n})={v:.5f}" for n, v in ic.items()))
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran {TMAX * 5:.3g} {t_stop:.4g} 0 {TMAX:.3g}",
          f"wrdata {wave} v(ckv) i(vvdd)", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def main():
    wall0 = time.time()
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = dcolib.corner_env()
    f_target = FCW * F_REF
    coarse_b = list(range(0, dcolib.BANDS, 64)) + [dcolib.BANDS - 1]
    coarse = [(r["band"], r["f_hz"]) for r in dcolib.simulate([(b, 512) for b in coarse_b], out, tag="pw_coarse",
                                                                   klu=True, start_s=COARSE_START_S)]
    per = np.array([1.0 / f for _, f in coarse])
    b_est = int(round(np.interp(1.0 / f_target, per, coarse_b)))
    near_b = [b for b in range(b_est - 3, b_est + 4) if 0 <= b < dcolib.BANDS]
    near = [(r["band"], r["f_hz"]) for r in dcolib.simulate([(b, 512) for b in near_b], out, tag="pw_near", klu=True)]
    band, fine = choose_band(coarse, near, f_target), 512
    print(f"codes: band {band} fine {fine}")

    kit = dcolib.kit_cells(out, names=(dcolib.DRIVER, "sky130_fd_sc_hd__clkbuf_4"))
    # the DCO's compact view at the run's one code (its bank units and DAC cells merged)
    netlist, _ = dcoview.write(netlist, [(band, fine)], out / "power_cells.spice")
    pre_wave = out / "power_pre.txt"
    dcolib.run_ngspice(pre_deck(header, netlist, kit, vdd, band, fine, pre_wave, klu=True, lean=True), out,
                       "power_pre")
    t, cols = dcolib.read_wave(pre_wave, len(SLOW))
    # end values: the mean over the last 10 ns (the DCO's ripple on vr, g and h averaged out)
    last = t >= t[-1] - 10e-9
    ic = {n: float(cols[last, k].mean()) for k, n in enumerate(SLOW)}
    print("pre-run end values: " + ", ".join(f"{n.replace('xpll.', '')} {v:.4f} V" for n, v in ic.items()))

    t_avg = WARM_S
    t_stop = t_avg + T_REF
    wave = out / "power_waves.txt"
    dcolib.run_ngspice(main_deck(header, netlist, kit, vdd, band, fine, ic, t_stop, wave), out, "power")
    t, w = dcolib.read_wave(wave, 2)
    analog = window_power(t, w[:, 1], vdd, t_avg, t_stop) * 1e3
    per, _, _, _ = dcolib.period_duty(t, w[:, 0], vdd / 2, t_from=t_avg, min_cycles=10)
    logic = logic_power_mw(out)
    print(f"f_ghz = {1e-9 / per:.4f}")
    print(f"analog_mw = {analog:.3f}")
    print(f"logic_mw = {logic:.3f}")
    print(f"total_mw = {analog + logic:.3f}")
    print(f"wall_s = {time.time() - wall0:.1f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # a failed simulation or measure fails the bench
        print(f"power bench failed: {e}", file=sys.stderr)
        sys.exit(1)
