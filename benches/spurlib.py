"""Spur runs: the DCO's per-cycle disturbance at 1.2 GHz, measured on transistors,
for the reference-spur estimate (model/spur.py).

At this corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST with every analog cell,
$SIGNOFF_VDD; work files in the folder given, normally $SIGNOFF_DIR):

 1. bias + dco alone (benches/dcolib.py): the band and fine code for 1.2 GHz, and
    the fine LSB there from codes 32 either side (three short ngspice runs);
 2. update run: bias + dco, the codes through kit buffers from the logic's
    supply, the fine code toggling every REF cycle, on REF's falling edge as
    the logic writes it, between c - 1 and c + 1 about the largest binary carry
    within 32 codes of the 1.2 GHz code (the most bits switching: the worst
    code-update kick), 1 + 4 REF cycles;
 3. blocks run: cells/pll_analog.spice (bias, DCO, TDC, retime, counter,
    ckbuf, divider and output buffers into 200 fF, every block as transistors,
    on one supply and one ckv), REF through a kit clock buffer, static codes,
    1 + 2 REF cycles: the TDC gate, the samplers and the supply step. It starts
    from the bias and DCO's own operating point, the rest from rest (see
    write_deck: the whole top has no usable operating point).
 Both runs take the analog supply through a package (1 nH, 0.5 ohm) onto
 200 pF of on-chip decoupling (0.5 ohm series), so that the blocks' 50 MHz
 current steps move it.
 4. ckv's rising edges over the measured REF cycles go to model/spur.py: the
    tones at f_ref and its harmonics and, in the update run, at f_ref/2.

Prints `name = number` lines; a failed simulation or measure raises (the caller
exits non-zero). Usable outside signoff given the three variables.
"""
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "loop"))
sys.path.insert(0, str(ROOT / "model"))
import dcolib  # noqa: E402
import deck as loopdeck  # noqa: E402  (kit cells, buses, REF waveform)
import spur  # noqa: E402
import simgate  # noqa: E402  (ngspice runs start when memory allows)

F_TARGET = 1.2e9
F_REF = 50e6
T_REF = 1.0 / F_REF
T_START = 4e-9          # first REF rising edge (after the restorer's coupling settles, ~3 ns)
N_SETTLE = 1            # REF cycles left out before the measured ones
N_MEAS_UPDATE = 4       # bias + DCO run: two periods of the f_ref/2 toggle
N_MEAS_BLOCKS = 2       # the whole-block run (about a minute of one core a REF cycle)
T_STEP_UPDATE = 5e-12   # about 170 steps a DCO cycle at 1.2 GHz (jitter-grade edges)
T_STEP_BLOCKS = 10e-12  # about 80 steps a cycle, to hold the whole-block run near 4 minutes;
                        # its fit residual at tt was 0.26 ps rms against 1.3 ps at f_ref
T_MAX_STEP = T_STEP_UPDATE
T_EDGE = 100e-12        # edges of the ideal sources before the kit buffers
LSB_SPAN = 32           # fine LSB from codes +-32 about the 1.2 GHz code
# bench supply network (outside the IP; no floorplan yet, so assumed values)
L_PKG, R_PKG = 1e-9, 0.5          # bond wire and package
C_DECAP, R_DECAP = 200e-12, 0.5   # on-chip decoupling of the analog supply and its series loss


def toggle_codes(c):
    """(c_lo, c_hi) = (m - 1, m + 1) about the code m within 32 of c with the most
    trailing zeros (the largest binary carry), kept inside 1..1022."""
    best = None
    for m in range(max(1, c - 32), min(1022, c + 32) + 1):
        tz = (m & -m).bit_length() - 1 if m else 0
        key = (tz, -abs(m - c))
        if best is None or key > best[0]:
            best = (key, m)
    m = best[1]
    return m - 1, m + 1


def find_code(out):
    """Band, fine code and fine LSB at 1.2 GHz from bias + dco at this corner."""
    coarse_b = list(range(0, dcolib.BANDS, 16)) + [dcolib.BANDS - 1]
    coarse = dcolib.simulate([(b, 512) for b in coarse_b], out, tag="spur_coarse")
    per = np.array([1.0 / r["f_hz"] for r in coarse])
    if not (per.min() <= 1.0 / F_TARGET <= per.max()):
        raise RuntimeError("1.2 GHz lies outside the bank at fine 512")
    b_est = int(round(np.interp(1.0 / F_TARGET, per, coarse_b)))
    bands = [b for b in (b_est - 1, b_est, b_est + 1) if 0 <= b < dcolib.BANDS]
    near = dcolib.simulate([(b, c) for b in bands for c in (0, 512, 1023)], out, tag="spur_near")
    table = {}
    for r in near:
        table.setdefault(r["band"], {})[r["fine"]] = r["f_hz"]
    codes = {b: dcolib.fine_code_for(p, F_TARGET) for b, p in table.items()}
    held = [b for b, c in codes.items() if c is not None and LSB_SPAN + 2 <= c <= 1021 - LSB_SPAN]
    if not held:
        raise RuntimeError("no band near the estimate holds 1.2 GHz inside its fine range")
    band = min(held, key=lambda b: abs(codes[b] - 512))
    c = int(round(codes[band]))
    pts = [(band, c - LSB_SPAN), (band, c), (band, c + LSB_SPAN)]
    r = dcolib.simulate(pts, out, tag="spur_lsb")
    lsb = (r[2]["f_hz"] - r[0]["f_hz"]) / (2 * LSB_SPAN)
    if not lsb > 0:
        raise RuntimeError(f"fine LSB {lsb:.4g} Hz: the frequency does not rise with the code")
    return {"band": band, "fine": c, "f_hz": r[1]["f_hz"], "lsb_hz": lsb}


def pwl_toggle(bit_lo, bit_hi, rises, vdd):
    """A code bit that is bit_lo before the first write and alternates hi, lo, hi ...
    at REF's falling edges (the logic's write edge)."""
    level = vdd * bit_lo
    pts = [(0.0, level)]
    for k, t in enumerate(rises):
        v = vdd * (bit_hi if k % 2 == 0 else bit_lo)
        tf = t + T_REF / 2
        if v != level:
            pts += [(tf, level), (tf + T_EDGE, v)]
            level = v
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def write_deck(path, header, netlist, vdd, band, c_lo, c_hi, t_stop, full=True, supply='package',
               max_step=None, ics=None, op_only=False):
    b_nodes, f_nodes = loopdeck.bus("band", 8), loopdeck.bus("fine", 10)
    tdc_r, cnt_r = loopdeck.bus("tdc_r", 32), loopdeck.bus("cnt_r", 8)
    rises = [T_START + k * T_REF for k in range(int((t_stop - T_START) / T_REF) + 1)]
    max_step = max_step or T_MAX_STEP
    what = ("every analog block as transistors" if full else "bias and DCO alone")
    L = [f"* spur run: {what} at the 1.2 GHz codes, REF running, fine {c_lo} <-> {c_hi}",
         f".include {header}", f".include {netlist}",
         f".include {ROOT / 'cells/pll_analog.spice'}" if full else "",
         f".include {loopdeck.kit_cells(Path(path).parent)}",
         ".option method=trap",
         ".option rshunt=1e12",      # the two MIMs of a band unit share a plate with no DC path
         f"vsup vsup 0 {vdd:g}"]
    if supply == "package":
        # analog supply: bench source, package, on-chip decoupling (assumed values)
        L += [f"rpkg vsup vpk {R_PKG:g}", f"lpkg vpk vdd {L_PKG:g}",
              f"rdecap vdd vdc {R_DECAP:g}", f"cdecap vdc 0 {C_DECAP:g}"]
    elif supply == "ideal":
        L += ["vsense vsup vdd 0"]
    else:
        raise ValueError(f"supply {supply!r}: 'package' or 'ideal'")
    L += ["vvss vss 0 0",
         # the logic's supply for its output buffers (kept apart: the analog power is the blocks')
         f"vlogic vlog 0 {vdd:g}"]
    # static band code and the toggling fine code, through kit buffers as in the loop
    bits = {n: (band >> (7 - i)) & 1 for i, n in enumerate(b_nodes)}
    bits["pd"] = 0
    for n, v in bits.items():
        L.append(f"v_{n} s_{n} 0 {vdd * v:g}")
    for i, n in enumerate(f_nodes):
        k = 9 - i
        L.append(f"v_{n} s_{n} 0 pwl({pwl_toggle((c_lo >> k) & 1, (c_hi >> k) & 1, rises, vdd)})")
    for n in list(bits) + f_nodes:
        L.append(f"xbuf_{n} s_{n} vss vss vlog vlog {n} sky130_fd_sc_hd__buf_2")
    # REF through a kit clock buffer (real source impedance and edges), on the logic's supply
    L.append("vrefsrc refsrc 0 pwl(" + loopdeck.pwl_clock(rises, vdd) + ")")
    L.append("xrefdrv refsrc vss vss vlog vlog ref sky130_fd_sc_hd__clkbuf_4")
    if full:
        L.append(f"xpll ref pd {' '.join(b_nodes)} {' '.join(f_nodes)} {' '.join(tdc_r)} {' '.join(cnt_r)} "
                 "ckv clk_i clk_q clk_ib clk_qb vdd vss pll_analog")
        for n in ("clk_i", "clk_q", "clk_ib", "clk_qb"):
            L.append(f"cpad_{n} {n} 0 200f")      # the specification's 200 fF output load
        for n in tdc_r + cnt_r:
            L.append(f"cin_{n} {n} 0 2f")         # the logic's input flops (kit dfrtp D pin)
        # No operating point of the whole top: it converges to a false state of the
        # restorer (its input, coupled through a MIM and a 60 kOhm resistor, at hundreds of
        # volts) or not at all. The run starts instead from the bias and DCO's own operating
        # point (ics, from `dco_op`), every other block from rest (uic): its static CMOS
        # settles within the first REF cycle, which is left out.
        if not ics:
            raise ValueError("the whole-block deck needs the bias and DCO's operating point")
        for node, v in sorted(ics.items()):
            if node == "xdco.n1" or "#" in node:
                continue
            top = {"ib_dco": "xpll.ib_dco", "ib_dac": "xpll.ib_dac"}.get(node, f"xpll.{node}")
            L.append(f".ic v({top})={v:.6g}")
        L.append(".ic v(xpll.xdco.n1)=0.7")   # off the ring's metastable point: it starts at once
        L.append(f".ic v(vdd)={vdd:g} v(vsup)={vdd:g} v(vlog)={vdd:g}"
                 + (f" v(vpk)={vdd:g} v(vdc)={vdd:g}" if supply == "package" else ""))
    else:
        # the DCO with its bias, ckv loaded as in the dco bench (the blocks' inputs and wire)
        L += ["xbias pd ib_dco ib_dac vdd vss bias",
              f"cw_ibdco ib_dco vss 6f", f"cw_ibdac ib_dac vss 6f",   # as in pll_analog
              f"xdco pd ib_dco ib_dac {' '.join(b_nodes)} {' '.join(f_nodes)} ckv vdd vss dco",
              f"cckv ckv vss {dcolib.CKV_LOAD_F:g}",
              "rref ref vss 1meg",                                    # REF only times the codes here
              ".ic v(xdco.n1)=0.7"]
    if op_only:     # the operating point of bias and DCO, every node printed
        L += [".control", "set num_threads=1", "op", "print all", "quit", ".endc", ".end"]
        Path(path).write_text("\n".join(L) + "\n")
        return
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
          "save v(ckv) v(ref) v(vdd)",
          f"tran {max_step:g} {t_stop:g} 0 {max_step:g}" + (" uic" if full else ""),
          "wrdata spur_waves.txt v(ckv) v(ref) v(vdd)", "quit", ".endc", ".end"]
    Path(path).write_text("\n".join(L) + "\n")


def _ngspice(cir, out):
    log = Path(out) / (Path(cir).stem + ".log")
    t0 = time.time()
    with open(log, "w") as fh:
        r = simgate.run(["ngspice", "-b", str(cir)], cwd=out, stdout=fh, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice exited {r.returncode}; see {log}")
    text = log.read_text()
    for bad in ("singular matrix", "timestep too small", "Error", "error:"):
        if bad in text:
            raise RuntimeError(f"ngspice reported '{bad}'; see {log}")
    return time.time() - t0


def parse_op(text):
    """Node voltages of the bias and DCO from ngspice's `print all` after `op`: lines
    `name = value`. Returns {node: volts} for xdco.*, xbias.*, ib_dco and ib_dac; raises
    when the DCO's ring or bias nodes are missing."""
    import re
    v = {}
    for m in re.finditer(r"^([A-Za-z0-9_.]+) = ([-+0-9.eE]+)$", text, re.M):
        name = m.group(1).lower()
        if name.startswith(("xdco.", "xbias.")) or name in ("ib_dco", "ib_dac"):
            v[name] = float(m.group(2))
    for need in ("xdco.n1", "xdco.vr", "xdco.g", "ib_dco", "ib_dac"):
        if need not in v:
            raise ValueError(f"no {need} in the operating point")
    return v


def dco_op(out, header, netlist, vdd, band, fine):
    """Operating point of the bias and DCO alone at (band, fine)."""
    wdir = Path(out) / "op"
    wdir.mkdir(parents=True, exist_ok=True)
    cir = wdir / "spur_op.cir"
    write_deck(cir, header, netlist, vdd, band, fine, fine, 2 * T_REF, full=False, supply="ideal",
               op_only=True)
    _ngspice(cir, wdir)
    return parse_op((wdir / "spur_op.log").read_text())


def run(out):
    """Both transients at this corner; returns a dict of figures:
    update.*  bias + DCO, fine toggling +-1 about the carry (code-update kick, f_ref/2)
    blocks.*  every analog block, static code (TDC gate, samplers, supply step)
    spur_dbc  the sideband at f_ref of both kicks added in amplitude (their phases
              against each other are not kept: the worst case), after the loop (which
              leaves the harmonics of f_ref as they are)."""
    header, netlist, vdd = dcolib.corner_env()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    wall0 = time.time()
    code = find_code(out)
    c_lo, c_hi = toggle_codes(code["fine"])
    runs = {}
    for name, full, lo, hi, n_meas, step in (("update", False, c_lo, c_hi, N_MEAS_UPDATE, T_STEP_UPDATE),
                                             ("blocks", True, code["fine"], code["fine"], N_MEAS_BLOCKS,
                                              T_STEP_BLOCKS)):
        wdir = out / name
        wdir.mkdir(exist_ok=True)
        t_stop = T_START + (N_SETTLE + n_meas) * T_REF + 1e-9
        cir = wdir / f"spur_{name}.cir"
        ics = dco_op(out, header, netlist, vdd, code["band"], code["fine"]) if full else None
        write_deck(cir, header, netlist, vdd, code["band"], lo, hi, t_stop, full=full, supply="package",
                   max_step=step, ics=ics)
        sim_s = _ngspice(cir, wdir)
        t, cols = dcolib.read_wave(wdir / "spur_waves.txt", 3)
        fig = measure(t, cols[:, 0], cols[:, 1], cols[:, 2], vdd, code["lsb_hz"], N_SETTLE, n_meas)
        fig["sim_s"] = sim_s
        runs[name] = fig
    res = combine(runs["update"], runs["blocks"])
    res.update({"band": code["band"], "fine": code["fine"], "c_lo": c_lo, "c_hi": c_hi,
                "f_static_hz": code["f_hz"], "lsb_hz": code["lsb_hz"], "wall_s": time.time() - wall0})
    return res


def combine(update, blocks):
    """The spur of both runs: their time errors at f_ref added in amplitude (the worst
    case of their unknown relative phase), at the whole-block run's frequency, after the
    loop (which leaves the harmonics of f_ref as they are); the f_ref/2 tone from the
    update run. Every figure of each run is kept as update.* and blocks.*."""
    a1_s = (update["spur_h1_ps"] + blocks["spur_h1_ps"]) * 1e-12
    f_dco = blocks["f_dco_hz"]
    res = {"f_dco_hz": f_dco, "spur_h1_ps": a1_s * 1e12,
           "spur_dbc": spur.pm_sideband_dbc(2 * math.pi * f_dco * a1_s * spur.loop_factor(F_REF, F_REF)),
           "half_measured_dbc": update["half_measured_dbc"],
           "half_toggle_dbc": update["half_toggle_dbc"]}
    for name, fig in (("update", update), ("blocks", blocks)):
        for k, v in fig.items():
            res[f"{name}.{k}"] = v
    return res


def measure(t, ckv, ref, vsupply, vdd, lsb_hz, n_settle=1, n_meas=4):
    """ckv's rising edges over n_meas REF cycles after n_settle -> model/spur.py figures,
    with the supply's ripple over the same cycles. A toggle in the run is +-1 LSB."""
    ref_r = dcolib.crossings(t, ref, vdd / 2, rising=True)
    ref_r = ref_r[ref_r > T_START / 2]        # not the kit buffer's start from rest (uic)
    if len(ref_r) < n_settle + n_meas + 1:
        raise ValueError(f"only {len(ref_r)} REF rising edges in the run")
    ta, tb = ref_r[n_settle], ref_r[n_settle + n_meas]
    e = dcolib.crossings(t, ckv, vdd / 2, rising=True)
    e = e[(e >= ta) & (e < tb)]
    half = (1, 3) if n_meas >= 4 else ()      # the f_ref/2 toggle needs two of its periods
    fig = spur.spur_estimate(e, lsb_hz, F_REF, toggle_n_lsb=1.0, half_odd=half,
                             min_ref_cycles=0.95 * n_meas)
    sel = (t >= ta) & (t < tb)
    fig["supply_pp_mv"] = float(np.ptp(vsupply[sel])) * 1e3
    return fig


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", "build/spur")).resolve()
    r = run(out)
    print(f"corner: {os.environ.get('SIGNOFF_CORNER', '?')}; transistors (schematic)")
    print(f"codes: band {r['band']} fine {r['fine']} ({r['f_static_hz'] / 1e9:.5f} GHz, bias and DCO); "
          f"update run toggles {r['c_lo']} <-> {r['c_hi']} at REF's falling edges")
    print(f"fine_lsb_khz = {r['lsb_hz'] / 1e3:.2f}")
    for name in ("update", "blocks"):
        for k in range(1, 5):
            print(f"{name}_h{k}_ps = {r[f'{name}.spur_h{k}_ps']:.4f}")
        print(f"{name}_spur_dbc = {r[f'{name}.spur_dbc']:.2f}")
        print(f"{name}_fit_resid_ps = {r[f'{name}.resid_ps']:.4f}")
        print(f"{name}_supply_pp_mv = {r[f'{name}.supply_pp_mv']:.3f}")
        print(f"{name}_sim_s = {r[f'{name}.sim_s']:.0f}")
    print(f"spur_h1_ps = {r['spur_h1_ps']:.4f}")
    print(f"spur_dbc = {r['spur_dbc']:.2f}")
    print(f"half_fref_measured_dbc = {r['half_measured_dbc']:.2f}")
    print(f"half_fref_toggle_dbc = {r['half_toggle_dbc']:.2f}")
    print(f"wall_s = {r['wall_s']:.0f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:   # a failed simulation or measure fails the bench
        print(f"spur run failed: {exc}", file=sys.stderr)
        sys.exit(1)
