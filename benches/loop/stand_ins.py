"""The settling run's stand-ins, fitted at this corner from transistor runs of the
blocks they replace (bias and dco, counter, the I/Q path) through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST:

  dco_table   the DCO's frequency per band around the target at a set of fine
              codes (benches/dcolib.py), its duty, and its fine gain there;
  loads_fit   the input loads that the counter (ckv, ckr) and the I/Q path
              (ckbuf with div2iq and the output buffers into 200 fF) put on ckv, as
              the charge drawn on each rising edge over vdd, and the counter's
              delay from ckr rising to its outputs settled.

Pure functions (rise_charge_capacitance, ckr_to_cnt_delay, fine_gain_at) carry the
arithmetic and are tested in tests/test_loop_measure.py.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import dcolib    # noqa: E402
import deck      # noqa: E402
import measure   # noqa: E402
import simgate  # noqa: E402  (ngspice runs start when memory allows)

CODES = (0, 192, 320, 448, 576, 704, 832, 1023)   # fine codes of the table: the window 307..716 and beyond
SPAN = 4                                          # bands each side of the estimate: the target's band lies
                                                  # within 2 of it; the preset's neighbour and two more each
                                                  # side (band steps of 50 to 100 LSB; the whole loop's
                                                  # preset moves the target by up to 0.3 %; the table DCO
                                                  # holds its end bands beyond)


def fine_gain_at(points, code):
    """Incremental fine gain (fraction of f per LSB) at a code, from the measured
    (code, f) points of one band: the slope of the segment that holds the code over f there."""
    pts = sorted(points.items())
    for (c0, f0), (c1, f1) in zip(pts, pts[1:]):
        if c0 <= code <= c1:
            f = f0 + (code - c0) * (f1 - f0) / (c1 - c0)
            return (f1 - f0) / (c1 - c0) / f
    raise ValueError(f"code {code} outside the measured codes {pts[0][0]}..{pts[-1][0]}")


def dco_table(f_target, out, codes=CODES, span=SPAN):
    """{band: {fine: f}} around the band whose mid code gives f_target, and the mean
    duty of the measured points within 3 % of f_target (dcolib's runs)."""
    coarse_b = list(range(0, dcolib.BANDS, 16)) + [dcolib.BANDS - 1]
    coarse = dcolib.simulate([(b, 512) for b in coarse_b], out, tag="dco_coarse")
    per = np.array([1.0 / r["f_hz"] for r in coarse])
    if not per.min() <= 1.0 / f_target <= per.max():
        raise ValueError(f"{f_target / 1e9:.4g} GHz lies outside the bank at fine 512")
    b_est = int(round(np.interp(1.0 / f_target, per, coarse_b)))
    bands = [b for b in range(b_est - span, b_est + span + 1) if 0 <= b < dcolib.BANDS]
    # one run a fine code, its bands in order: a fine write moves every DAC line and keeps
    # the DCO's compact view from merging its cells
    with ThreadPoolExecutor(max_workers=4) as ex:
        runs = list(ex.map(lambda c: dcolib.simulate([(b, c) for b in bands], out, tag=f"dco_near_f{c}"), codes))
    near = [r for run in runs for r in run]
    table, duties = {}, []
    for r in near:
        table.setdefault(r["band"], {})[r["fine"]] = r["f_hz"]
        if abs(r["f_hz"] / f_target - 1) < 0.03:
            duties.append(r["duty"])
    if not duties:
        raise ValueError("no measured point within 3 % of the target for the duty")
    return table, float(np.mean(duties))


def extend_table(table, bands, out, tag, codes=CODES):
    """Adds the bands given (those not in the table yet, inside the bank) to a table from
    dco_table, at the same codes; one ngspice run a fine code (dcolib). Returns the bands added."""
    new = [b for b in bands if 0 <= b < dcolib.BANDS and b not in table]
    if new:
        with ThreadPoolExecutor(max_workers=4) as ex:
            runs = list(ex.map(lambda c: dcolib.simulate([(b, c) for b in new], out, tag=f"{tag}_f{c}"), codes))
        for r in (r for run in runs for r in run):
            table.setdefault(r["band"], {})[r["fine"]] = r["f_hz"]
    return new


def rise_charge_capacitance(t, i_src, rises, window, vdd):
    """Mean charge delivered by a driving source over `window` seconds from each rising
    edge, over vdd: the effective capacitance of the pin it drives. ngspice's source
    current is negative when it delivers charge. Raises on too few edges or points."""
    t, i_src = np.asarray(t, float), np.asarray(i_src, float)
    caps = []
    for r in rises:
        sel = (t >= r) & (t <= r + window)
        if sel.sum() < 5:
            continue
        caps.append(-np.trapezoid(i_src[sel], t[sel]) / vdd)
    if len(caps) < 2:
        raise ValueError("fewer than two rising edges to measure a charge on")
    return float(np.mean(caps))


def ckr_to_cnt_delay(ckr_rises, bit_crossings, span):
    """Largest delay from a ckr rising edge to the last crossing of any output bit within
    `span` after it, over the ckr edges after which some bit crossed. bit_crossings: list
    of arrays of crossing times (both directions), one a bit."""
    worst = []
    for r in ckr_rises:
        last = [c[(c > r) & (c < r + span)] for c in bit_crossings]
        last = [x.max() for x in last if len(x)]
        if last:
            worst.append(max(last) - r)
    if not worst:
        raise ValueError("no output bit changed after a ckr edge")
    return float(max(worst))


def loads_fit(f_target, out):
    """Loads of the counter's pins and the I/Q path on ckv, and the counter's ckr-to-cnt
    delay, from one transistor run at this corner: ckv and ckr from kit-free ramps
    (measuring sources), the counter loaded as in the loop (wire and the TDC's resolve
    inputs), the I/Q path as in pll_analog."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    out = Path(out)
    t_ck = 1.0 / f_target
    edge = 40e-12
    n_ref = 4
    # ckr: one pulse a REF period, rising half a ckv period after a ckv rising edge (as the retime)
    t0 = 2e-9
    ckr_rises = [t0 + 0.5 * t_ck + k * deck.T_REF / 4 + 7 * t_ck for k in range(n_ref)]
    cnt = deck.bus("cnt", 8)
    L = ["stand-in fit: the counter's pins and delay, the I/Q path's load on ckv", f".include {header}",
         f".include {netlist}", ".option method=trap klu", f"vvdd vdd 0 {vdd}",
         f"vck1 ck1 0 pulse(0 {vdd} {t0:.6e} {edge:g} {edge:g} {t_ck / 2 - edge:.6e} {t_ck:.6e})",
         f"vck2 ck2 0 pulse(0 {vdd} {t0:.6e} {edge:g} {edge:g} {t_ck / 2 - edge:.6e} {t_ck:.6e})",
         "vckr ckr 0 pwl(0 0 " + " ".join(f"{r:.6e} 0 {r + edge:.6e} {vdd} {r + 2e-9:.6e} {vdd} {r + 2e-9 + edge:.6e} 0"
                                         for r in ckr_rises) + ")",
         "xcounter ck1 ckr " + " ".join(cnt) + " vdd 0 counter"]
    for n in cnt:
        L.append(f"c_{n} {n} 0 9f   $ 20 um of wire and the TDC's resolve input, as in the loop")
    L += ["xckbuf ck2 ck ckb vdd 0 ckbuf", "cw_ck ck 0 3f", "cw_ckb ckb 0 3f",
          "xdiv ck ckb i ib q qb vdd 0 div2iq"]
    for n in ("i", "ib", "q", "qb"):
        L += [f"cw_{n} {n} 0 3f", f"xout_{n} {n} clk_{n} vdd 0 outbuf", f"cpad_{n} clk_{n} 0 200f"]
    t_stop = ckr_rises[-1] + 3e-9
    L += [".control", "set num_threads=1", "set wr_singlescale",
          "save v(ck1) v(ckr) i(vck1) i(vck2) i(vckr) " + " ".join(f"v({n})" for n in cnt),
          f"tran 2p {t_stop:.6e} 0 5p",
          "wrdata fit_waves.txt v(ck1) v(ckr) i(vck1) i(vck2) i(vckr) " + " ".join(f"v({n})" for n in cnt),
          ".endc", ".end"]
    cir = out / "fit.cir"
    cir.write_text("\n".join(L) + "\n")
    run = simgate.run(["ngspice", "-b", str(cir)], cwd=out, capture_output=True, text=True)
    (out / "fit.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"stand-in fit: ngspice failed (exit {run.returncode}); see {out / 'fit.log'}")
    data = np.loadtxt(out / "fit_waves.txt", ndmin=2)
    if data.shape[1] != 1 + 5 + 8:
        raise RuntimeError(f"stand-in fit: {data.shape[1]} columns in fit_waves.txt")
    t = data[:, 0]
    ck1, ckr = data[:, 1], data[:, 2]
    ck_r = np.array([t0 + k * t_ck for k in range(2, int((t_stop - t0) / t_ck) - 1)])
    window = t_ck / 2 - 2 * edge
    c_ck1 = rise_charge_capacitance(t, data[:, 3], ck_r, window, vdd)
    c_ck2 = rise_charge_capacitance(t, data[:, 4], ck_r, window, vdd)
    c_ckr = rise_charge_capacitance(t, data[:, 5], np.array(ckr_rises[1:]), 1e-9, vdd)
    bits = [np.sort(np.concatenate([measure.crossings(t, data[:, 6 + j], vdd / 2, True),
                                    measure.crossings(t, data[:, 6 + j], vdd / 2, False)])) for j in range(8)]
    ckr_mid = np.array(ckr_rises[1:]) + edge / 2
    delay = ckr_to_cnt_delay(ckr_mid, bits, 2e-9)
    fit = {"c_cnt_ckv_f": c_ck1, "c_iq_ckv_f": c_ck2, "c_cnt_ckr_f": c_ckr, "cnt_delay_s": delay}
    print("stand-ins: counter ckv {:.2f} fF, ckr {:.2f} fF, I/Q path on ckv {:.2f} fF, ckr to cnt {:.0f} ps".format(
        c_ck1 * 1e15, c_ckr * 1e15, c_ck2 * 1e15, delay * 1e12), flush=True)
    return fit
