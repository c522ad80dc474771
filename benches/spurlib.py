import math
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
import dac  # noqa: E402  (the kick's pair measurement)
import dcolib  # noqa: E402
import dcoview  # noqa: E402
import simgate  # noqa: E402
import spur  # noqa: E402

FCW, F_REF = 24, 50e6
F_TARGET = FCW * F_REF
T_REF = 1.0 / F_REF
SEGMENT, ROW = 16, 128  # the fine DAC's segment and row; a segment carry kicks as a row carry
                        # does (tt: -25.39 against -25.34 ps) with 5 lines moving, not 12
# the other blocks' supply current (TDC, retime) over one REF cycle from REF's
# fall, started from the operating point with REF high (the gate shut, the line at rest)
LOAD_T0 = 1e-9          # REF's first falling edge
LOAD_TMAX = 20e-12
LOAD_GRID = 10e-12      # the load's PWL points
CKV_EDGE = 40e-12       # the ideal ckv's edges
TDC_OUT_F = 2e-15       # each TDC/count output: a logic flop's input
# bench supply network of each DCO (outside the IP; no floorplan yet, so assumed values)
L_PKG, R_PKG = 1e-9, 0.5          # bond wire and package
C_DECAP, R_DECAP = 200e-12, 0.5   # on-chip decoupling of the analog supply and its series loss
N_HARM = 4
LOAD_HARM = 8          # the load's harmonics of f_ref given to the DCO


def toggle_codes(c):
    """(m - 1, m): the segment carry m nearest c that is no row carry (the upper one on a
    tie), inside 1 .. 1023."""
    best = None
    for m in range(SEGMENT, 1024, SEGMENT):
        if m % ROW:
            key = (abs(m - c), -m)
            best = min(best, key) if best else key
    return -best[1] - 1, -best[1]


def find_band(out):
    """The band nearest 1.2 GHz at fine 512 (the dac bench's coarse run)."""
    return dac.kick_band(out, F_TARGET)


def load_deck(header, netlist, kit, vdd, wave, t_stop):
    """TDC and retime as in cells/pll_analog.spice on an ideal supply, ckv an ideal clock at
    FCW x F_REF whose rising edges lie half a period from REF's (the lock point), REF (high,
    falling at LOAD_T0) through a kit clock buffer on its own supply. The counter is left
    out (its count held at 0): its current repeats every 2^k ckv cycles, not every REF
    cycle, and with it the current at f_ref read 0.64 against 0.63 mA without (tt) for 60 %
    more ngspice time."""
    tdc_r = [f"tdc_r{k}" for k in range(31, -1, -1)]
    cnt = [f"cnt{k}" for k in range(7, -1, -1)]
    cnt_r = [f"cnt_r{k}" for k in range(7, -1, -1)]
    t_ck = 1.0 / F_TARGET
    t_rise = LOAD_T0 + T_REF / 2
    k = -int(t_rise / t_ck)
    pts = [(0.0, 0.0)]
    while t_rise + (k + 0.5) * t_ck < t_stop:
        r = t_rise + (k + 0.5) * t_ck
        if r > 0:
            pts += [(r, 0.0), (r + CKV_EDGE, vdd), (r + t_ck / 2, vdd), (r + t_ck / 2 + CKV_EDGE, 0.0)]
        k += 1
    ref, k = [(0.0, vdd)], 0
    while LOAD_T0 + k * T_REF < t_stop:
        f = LOAD_T0 + k * T_REF
        ref += [(f, vdd), (f + 100e-12, 0.0), (f + T_REF / 2, 0.0), (f + T_REF / 2 + 100e-12, vdd)]
        k += 1
    pwl = lambda p: " ".join(f"{t:.6e} {v:g}" for t, v in p)  # noqa: E731
    L = ["* spur load: the TDC and retime on an ideal ckv", f'.include "{header}"',
         f'.include "{netlist}"', f'.include "{kit}"', ".option method=trap", dcolib.KLU,
         f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vvref vref 0 {vdd} $ REF driver's own supply",
         f"vrefsrc refsrc 0 pwl({pwl(ref)})", "xrefdrv refsrc 0 0 vref vref ref sky130_fd_sc_hd__clkbuf_4",
         f"vckv ckvs 0 pwl({pwl(pts)})", "rckv ckvs ckv 50 $ the DCO's output stage",
         "cw_ckv ckv vss 10f",
         f"xtdc ref ckv {' '.join(tdc_r)} {' '.join(cnt)} {' '.join(cnt_r)} vdd vss tdc",
         "xretime ref ckv ckr vdd vss retime", "cw_ckr ckr vss 3f", f"cin_ckr ckr vss {TDC_OUT_F:g}"]
    L += [f"v{n} {n} 0 0" for n in cnt] + [f"cin_{n} {n} vss {TDC_OUT_F:g}" for n in tdc_r + cnt_r]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran {LOAD_TMAX:.3g} {t_stop:.6g} 0 {LOAD_TMAX:.3g}", f"wrdata {wave} i(vvdd)", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def cycle_current(t, i_supply, t_a, period=T_REF, grid=LOAD_GRID):
    """The current drawn (A, positive) over one period from t_a on a uniform grid:
    (tau, i) with tau from 0 to period - grid. An ngspice source's current is negative
    when it delivers power. Raises when the record does not cover the period."""
    t, i = np.asarray(t, float), np.asarray(i_supply, float)
    if not (t[0] <= t_a and t_a + period <= t[-1]):
        raise ValueError(f"the record ({t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns) does not cover "
                         f"{t_a * 1e9:.2f} to {(t_a + period) * 1e9:.2f} ns")
    tau = np.arange(0.0, period - grid / 2, grid)
    # the mean over each grid step, not a sample: the TDC's current comes in spikes
    edges = np.concatenate([tau, [period]]) + t_a
    q = np.interp(edges, t, np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))]))
    return tau, -np.diff(q) / grid


def load_run(out, header, netlist, vdd):
    """The other blocks' supply current over one REF cycle from REF's falling edge: (tau, i)."""
    kit = dcolib.kit_cells(out, names=("sky130_fd_sc_hd__clkbuf_4",), filename="spur_kit_cells.spice")
    wave = out / "spur_load_wave.txt"
    t_a = LOAD_T0
    dcolib.run_ngspice(load_deck(header, netlist, kit, vdd, wave, t_a + T_REF + 0.2e-9), out, "spur_load")
    t, cols = dcolib.read_wave(wave, 1)
    return cycle_current(t, cols[:, 0], t_a)


def load_harmonics(tau, i, n=LOAD_HARM):
    """The first n harmonics of a periodic current sampled over one period: [(amplitude,
    phase_deg)] of i(t) = mean + sum_k amplitude_k sin(2 pi k t / period + phase_k)."""
    i = np.asarray(i, float)
    if len(tau) != len(i) or len(i) < 4 * n:
        raise ValueError(f"need a period of {4 * n} or more current points")
    x = np.arange(len(i)) / len(i)
    out = []
    for k in range(1, n + 1):
        c = np.mean(i * np.exp(-2j * math.pi * k * x))
        out.append((2 * abs(c), math.degrees(np.angle(c)) + 90.0))
    return out


def load_lines(harmonics, node, f_ref=F_REF):
    """Current sources drawing the harmonics from node (sine sources: no breakpoints, where a
    PWL of the sampled current cost four times the time steps)."""
    return [f"iload{k} {node} 0 sin(0 {a:.6g} {k * f_ref:.6g} 0 0 {ph:.4f})"
            for k, (a, ph) in enumerate(harmonics, 1)]


def spur_deck(header, netlist, kit, vdd, band, c, fines, t_end, wave, view, load=None):
    """Equal bias + dco_therm (compact view over c and c + 1) at `band`, each on its own
    package and decoupling: xdcoa takes the writes, xdcob holds c, xdcoc holds c + 1 and,
    given a load (load_harmonics), xdcod holds c and carries the other blocks' supply
    current at the harmonics of f_ref (its mean only moves f, which the loop takes out).
    A line that moves in xdcoa goes through a kit buffer in every DCO (held in the others),
    the rest through CODE_R."""
    pwl, codes = dcolib.line_pwl([(0.0, band)], fines, vdd)
    netlist, _ = dcoview.write(netlist, codes, view)
    held = {"b": dcoview.code_lines(band, c), "c": dcoview.code_lines(band, c + 1), "d": dcoview.code_lines(band, c)}
    dcos = ("a", "b", "c", "d") if load else ("a", "b", "c")
    L = ["* spur: a written and held bias + dco on transistors, each on its own package",
         f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit}"', ".option method=trap",
         f"vsup vsup 0 {vdd}", f"Vdrv vdrv 0 {vdd} $ the code drivers' supply (the logic's)",
         "Vpd spd 0 0", f"Rpd spd pd {dcolib.CODE_R:g}"]
    for x in dcos:
        L += [f"rpkg{x} vsup vpk{x} {R_PKG:g}", f"lpkg{x} vpk{x} vdd{x} {L_PKG:g}",
              f"rdecap{x} vdd{x} vdc{x} {R_DECAP:g}", f"cdecap{x} vdc{x} 0 {C_DECAP:g}"]
        for n in dcoview.LINES:
            moving = len(pwl[n].split()) > 2
            src = pwl[n] if x == "a" else f"0 {vdd * held[x][n]:g}"
            L.append(f"V{x}{n} s{x}{n} 0 pwl({src})")
            L.append(f"X{x}d{n} s{x}{n} 0 0 vdrv vdrv {x}{n} {dcolib.DRIVER}" if moving
                     else f"R{x}{n} s{x}{n} {x}{n} {dcolib.CODE_R:g}")
        L += [f"Xbias{x} pd ib_dco{x} ib_dac{x} vdd{x} 0 bias",
              f"Cw_ibdco{x} ib_dco{x} 0 6f", f"Cw_ibdac{x} ib_dac{x} 0 6f",
              f"Xdco{x} pd ib_dco{x} ib_dac{x} {' '.join(x + n for n in dcoview.LINES)} ckv{x} vdd{x} 0 dco_therm",
              f"Cck{x} ckv{x} 0 {dcolib.CKV_LOAD_F}",
              f".ic v(xdco{x}.n1)=0.7"]
    if load:
        L += load_lines(load, "vddd")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran {dac.KICK_TMAX:.4g} {t_end:.6g} 0 {dac.KICK_TMAX:.4g}",
          f"wrdata {wave} {' '.join(f'v(ckv{x})' for x in dcos)} v(vdd{dcos[-1]})", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def tone_fit(t, d, t_from, f_ref=F_REF, n_harm=N_HARM):
    """Least squares d = a + b t + sum_k (c_k cos + s_k sin)(2 pi k f_ref t) over t >= t_from:
    (b, {k: peak amplitude}). Raises with less than 1.5 REF cycles of samples."""
    t, d = np.asarray(t, float), np.asarray(d, float)
    sel = t >= t_from
    if sel.sum() < 4 * n_harm + 8 or (t[sel][-1] - t[sel][0]) * f_ref < 1.5:
        raise ValueError("less than 1.5 REF cycles to fit the tones")
    ts = t[sel] - t_from
    cols = [np.ones_like(ts), ts]
    for k in range(1, n_harm + 1):
        w = 2 * math.pi * k * f_ref
        cols += [np.cos(w * ts), np.sin(w * ts)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), d[sel], rcond=None)
    return float(coef[1]), {k: math.hypot(coef[2 * k], coef[2 * k + 1]) for k in range(1, n_harm + 1)}


def spur_figures(ea, eb, ec, ed, writes, t_end, t_from):
    """The spur from the DCOs' edges: the LSB from c less b (held one code apart), the kicks
    from a less b (dac.py's measurement), the other blocks' tones from d less b (d carrying
    their current; None: left out) and the update tones of a one-LSB toggle with those
    kicks (model/spur.py). The two time errors at f_ref add in amplitude (the worst case of
    their relative phase); the loop leaves the harmonics of f_ref as they are."""
    lsb = dac.kick_lsb(ec, eb)
    k_up, k_down, f = dac.kick_figures(ea, eb, writes, t_end, lsb)
    upd = spur.kick_toggle_tones(f, lsb, k_up, k_down)
    amp = {k: 0.0 for k in range(1, N_HARM + 1)}
    if ed is not None:
        t, d, _ = dac.pair_difference(ed, eb)
        _, amp = tone_fit(t, d, t_from)
    a1 = upd["fref_ps"] * 1e-12 + amp[1]
    res = {"f_hz": f, "lsb_hz": lsb, "kick_up_ps": k_up * 1e12, "kick_down_ps": k_down * 1e12,
           "update_h1_ps": upd["fref_ps"], "update_dbc": upd["fref_dbc"], "half_fref_dbc": upd["half_dbc"],
           "half_toggle_dbc": spur.toggle_tone_dbc(lsb, 0.5), "spur_h1_ps": a1 * 1e12,
           "spur_dbc": spur.pm_sideband_dbc(2 * math.pi * f * a1 * spur.loop_factor(F_REF, F_REF))}
    for k, a in amp.items():
        res[f"blocks_h{k}_ps"] = a * 1e12
    res["blocks_dbc"] = spur.pm_sideband_dbc(2 * math.pi * f * amp[1]) if amp[1] else -math.inf
    return res


def spur_dbc(out, blocks=True):
    """The reference spur at this corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD),
    work files in out: a dict of figures, spur_dbc among them (see spur_figures), the codes
    and the supply ripple. blocks=False leaves out the other blocks' current (their run and
    the fourth DCO: about half the ngspice time)."""
    header, netlist, vdd = dcolib.corner_env()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    band = find_band(out)
    c, _ = toggle_codes(512)
    fines, writes, t_end = dac.kick_writes(c)
    load, i_load = None, None
    if blocks:
        tau, i_load = load_run(out, header, netlist, vdd)
        load = load_harmonics(tau, i_load)
    kit = dcolib.kit_cells(out)
    wave = out / "spur_wave.txt"
    dcolib.run_ngspice(spur_deck(header, netlist, kit, vdd, band, c, fines, t_end, wave, out / "spur_dco.spice",
                                 load), out, "spur")
    ncol = 5 if blocks else 4
    t, cols = dcolib.read_wave(wave, ncol)
    e = [dcolib.crossings(t, cols[:, k], vdd / 2, rising=True) for k in range(ncol - 1)]
    res = spur_figures(e[0], e[1], e[2], e[3] if blocks else None, writes, t_end, writes[0])
    sel = t >= writes[0]
    res.update({"band": band, "fine": c, "supply_pp_mv": float(np.ptp(cols[sel, -1])) * 1e3,
                "load_ma": float(np.mean(i_load)) * 1e3 if blocks else 0.0,
                "load_pp_ma": float(np.ptp(i_load)) * 1e3 if blocks else 0.0})
    return res


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", "build/spur")).resolve()
    wall0 = time.time()
    r = spur_dbc(out)
    print(f"codes: band {r['band']} fine {r['fine']} <-> {r['fine'] + 1} (a segment carry), "
          f"{r['f_hz'] / 1e9:.4f} GHz")
    for k in ("lsb_hz", "kick_up_ps", "kick_down_ps", "update_h1_ps", "update_dbc", "blocks_h1_ps",
              "blocks_h2_ps", "blocks_dbc", "load_ma", "load_pp_ma", "supply_pp_mv", "spur_h1_ps", "spur_dbc",
              "half_fref_dbc", "half_toggle_dbc"):
        name = "fine_lsb_khz" if k == "lsb_hz" else k
        print(f"{name} = {r[k] / 1e3 if k == 'lsb_hz' else r[k]:.4f}")
    print(f"wall_s = {time.time() - wall0:.0f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:   # a failed simulation or measure fails the bench
        print(f"spur run failed: {exc}", file=sys.stderr)
        sys.exit(1)
