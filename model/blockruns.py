"""Block runs for the loop model at this corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), through
the blocks' own measuring functions:

  benches/dcolib.py        simulate(points, out, tag, temp)  the DCO's static codes, one run
                                                             a code (dco_codes)
                           deck, run_tran                    a fine write (fine_step_run)
                           startup(out, band, fine)          the ramp after pd falls
  benches/dac.py           bank_deck, bank_curve             the bank's capacitance at every
                                                             band (bank_cap)
  line_tau(out, temps)     the stage delay along the TDC's line, one run for every
                           temperature
  benches/handover.py      sweep(out_dir, n_steps, fcw) the hand-over offset

A DCO run at another temperature takes the corner's header with its .temp line
changed; the TDC's line takes `option temp` between the transients of one run (same
process, supply and passives either way).
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import dcolib  # noqa: E402
import simgate  # noqa: E402

TEMPS = (-40.0, 27.0, 125.0)
LINE_STAGES = 32
LINE_KIT = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_4")
LINE_CKV_AT_S = 0.3e-9        # ckv's one pulse: rises here, falls half a period later
LINE_TAU_MAX_S = 70e-12       # the slowest stage the run leaves room for (ss_hot at 125 C: 52 ps)
LINE_TMAX_S = 10e-12          # largest time step, as tdclib's words


def corner_temp():
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    m = re.search(r"^\.temp\s+(\S+)", text, flags=re.M)
    if not m:
        raise ValueError("the corner's header has no .temp line")
    return float(m.group(1))


def dco_codes(points, out, tag, temp=None, **kw):
    """dcolib.simulate at this corner (at temp where given), one run a code: each code
    starts from its own operating point and follows no write (a 512-LSB fine write was
    still 60 LSB off 60 ns later, tt). kw: simulate's window_cycles and steps."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    res = []
    for b, c in points:
        res += dcolib.simulate([(b, c)], out, f"{tag}_b{b}_f{c}", temp=temp, **kw)
    return res


def bank_cap(out):
    """C(n) in F at every band n from one .ac of the bank alone (benches/dac.py: the bank
    simulated whole at its row carries and check steps, each unit on and off between).
    Raises when the units miss a simulated step by more than dac.CHECK_MAX of it."""
    import dac
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = dcolib.corner_env(None, out)
    dcolib.run_ngspice(dac.bank_deck(header, netlist, vdd, out), out, "bank")
    bands = dac.bank_bands()
    t = dac.read_print(out / "bank_table.txt", ("band", "imy"), len(bands))
    if list(t["band"].astype(int)) != bands:
        raise ValueError("the bank table's bands are not the deck's")
    c_band = dict(zip(bands, dac.capacitance(t["imy"])))
    mim = dac.read_mim(out / "bank_mim.txt", dac.UNITS)
    u_off = dac.unit_caps(mim, dac.read_plates(out / "bank_plates_0.txt", dac.UNITS))
    u_on = dac.unit_caps(mim, dac.read_plates(out / f"bank_plates_{dac.BANDS - 1}.txt", dac.UNITS))
    cap, check = dac.bank_curve(c_band, u_off, u_on)
    if check > dac.CHECK_MAX:
        raise ValueError(f"the unit sums miss a simulated step by {check:.4f} of it")
    return cap


def handover_offset(out, fcw=24, n_steps=8):
    """The retime model's offset (ps): REF at the retime flop less REF at the TDC's samplers,
    from the hand-over sweep (benches/handover.py), one ngspice process; n_steps over one
    ckv period sets the resolution (8: 104 ps at FCW 24). The sweep gives the count's
    boundary less the TDC's zero in REF phase (positive: the count turns over at a later
    REF); REF reaching the retime flop d later turns the count over d earlier, so the
    model's offset is minus the sweep's. The sweep's words also give the stage delay by
    tdclib's pair sums (tau_pairs_ps, from `pairs` sums). Returns (offset_ps, sweep's dict)."""
    import handover
    r = handover.sweep(out, n_steps, fcw)
    runs = r.pop("runs")
    r["tau_pairs_ps"], r["pairs"] = words_tau_ps([w for run in runs for w in run["words"]], runs[0]["vdd"],
                                                 r["period_ps"])
    return -float(r["offset_ps"]), r


def words_tau_ps(words, vdd, period_ps):
    """(stage delay in ps, pairs): tdclib's pair sums (two successive edge distances of
    alternate kind, in stages, averaged) over TDC words given as 32 tap voltages each,
    with ckv's period. Raises on a garbled word or when no word holds three edges."""
    import tdc
    import tdclib
    if not period_ps > 0:
        raise ValueError("the period must be positive")
    edges = []
    for k, w in enumerate(words):
        r, f, _, bad = tdc.decode_word(w, vdd)
        if bad:
            raise ValueError(f"word {k}: {bad} taps at a mid-rail level")
        edges.append((r, f))
    stages, n = tdclib.periods_in_stages(edges)
    return period_ps / stages, n


def startup_run(out, band, fine, t_stop=400e-9):
    """Per-cycle ckv frequency after pd falls (dcolib.startup, t_stop from pd's run start):
    (t from pd falling, f), with t = 0, f = 0 put first so that a late start shows."""
    ramp = dcolib.startup(out, band, fine, t_stop=t_stop)
    if len(ramp) < 8:
        raise RuntimeError(f"start-up: only {len(ramp)} ckv cycles")
    t = np.array([x[0] for x in ramp]) * 1e-9
    f = np.array([x[1] for x in ramp])
    return np.concatenate([[0.0], t]), np.concatenate([[0.0], f])


def fine_step_run(out, band, fine=256, bit=9, hold_s=45e-9, steps=100, pre_s=60e-9, tag="fine_step"):
    """One fine write: the ring from its kick at (band, fine),
    codes through the kit buffers, held START_S + pre_s, then fine bit `bit` rises and holds
    hold_s; the largest time step a guessed period / steps. Returns step_trace's (t, f,
    f_before)."""
    if fine >> bit & 1:
        raise ValueError(f"fine bit {bit} is already set in {fine}")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = dcolib.corner_env(None, out)
    kit = dcolib.kit_cells(out)
    t1 = dcolib.START_S + pre_s
    t_end = t1 + hold_s
    wave = out / f"{tag}_wave.txt"
    make = lambda tm, tight: dcolib.deck(header, netlist, kit, vdd, [(0.0, band)],  # noqa: E731
                                         [(0.0, fine), (t1, fine | 1 << bit)], [(0.0, 0)], (tm * 5, t_end, tm),
                                         (str(wave), ["v(ckv)"]), tight=tight, title="fine step",
                                         view=out / f"{tag}_dco.spice")
    dcolib.run_tran(make, dcolib.period_guess(band) / steps, out, tag)
    t, cols = dcolib.read_wave(wave, 1)
    s, p = dcolib.per_cycle(t, cols[:, 0], vdd / 2)
    return step_trace(s, p, t1, t_end)


def step_trace(start, period, t_step, t_end, final_s=15e-9, min_cycles=8):
    """From a run's whole cycles (dcolib.per_cycle): t (s from the step to each cycle's
    start) and f (Hz) of the cycles between t_step and t_end, and f_before, the mean
    frequency of the cycles inside the final_s before the step. Raises with fewer than
    min_cycles before the step or five after it."""
    start = np.asarray(start, float)
    period = np.asarray(period, float)
    if start.shape != period.shape or start.ndim != 1 or not t_end > t_step:
        raise ValueError("cycle starts and periods must be equal 1-D arrays, the end after the step")
    pre = (start >= t_step - final_s) & (start + period <= t_step)
    if pre.sum() < min_cycles:
        raise ValueError(f"only {int(pre.sum())} cycles in the {final_s * 1e9:g} ns before the step")
    post = (start >= t_step) & (start + period <= t_end)
    if post.sum() < 5:
        raise ValueError(f"only {int(post.sum())} cycles after the step")
    return start[post] - t_step, 1.0 / period[post], float(1.0 / period[pre].mean())


def line_deck(header, netlist, kit, vdd, temps, t_ckv, waves):
    """The TDC (tdclib's loads) with REF held low, so that its gate passes ckv into the line,
    and one ckv pulse: a rising and a falling edge run down the line. One transient a
    temperature (`option temp`: the models' temperature alone changes); the line's nodes
    x, t0..t31 into waves[k]."""
    if len(waves) != len(temps) or not temps:
        raise ValueError("one waveform file a temperature")
    t_a = LINE_CKV_AT_S
    t_stop = t_a + t_ckv / 2 + 0.3e-9 + LINE_STAGES * LINE_TAU_MAX_S
    taps = [f"tdc_r{i}" for i in range(31, -1, -1)]
    cnt = [f"cnt{i}" for i in range(7, -1, -1)]
    cnt_r = [f"cnt_r{i}" for i in range(7, -1, -1)]
    pts = [(0.0, vdd), (t_a, vdd), (t_a + 50e-12, 0.0), (t_a + t_ckv / 2, 0.0), (t_a + t_ckv / 2 + 50e-12, vdd)]
    nodes = " ".join(f"v(xtdc.{n})" for n in ["x"] + [f"t{i}" for i in range(LINE_STAGES)])
    L = ["* tdc line: stage delay by temperature", f".include {header}", f".include {netlist}",
         f".include {kit}", ".option method=trap klu", f"vvdd vdd 0 {vdd}",
         "vrefsrc refsrc 0 0  $ REF low: the gate open",
         "xrefdrv refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
         "vcs csrc 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")",
         "xckdrv csrc 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_4",
         "cckv ckv 0 40f"]
    L += [f"v{n} {n} 0 0" for n in cnt]
    L.append(f"xtdc ref ckv {' '.join(taps)} {' '.join(cnt)} {' '.join(cnt_r)} vdd 0 tdc")
    L += [f"c{n} {n} 0 2f" for n in taps]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"save {nodes}"]
    for temp, wave in zip(temps, waves):
        L += [f"option temp={temp:g}", f"tran 2p {t_stop:.6e} 0 {LINE_TMAX_S:.4g}", f"wrdata {wave} {nodes}"]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def edge_delays(t, cols, vdd):
    """Mean stage delay (s) of each edge that enters the line (column 0 = x) and reaches its
    last tap (columns 1..32): the slope of the tap crossings against the stage, each tap the
    inverse of the one before. Raises when no edge runs the whole line or the columns are
    short."""
    t = np.asarray(t, float)
    cols = np.asarray(cols, float)
    if cols.ndim != 2 or cols.shape[1] != LINE_STAGES + 1 or cols.shape[0] != t.size:
        raise ValueError(f"need time and {LINE_STAGES + 1} line nodes")
    taus = []
    for rising in (True, False):
        for t_x in dcolib.crossings(t, cols[:, 0], vdd / 2, rising):
            times, r, t_last = [], rising, t_x
            for i in range(LINE_STAGES):
                r = not r
                c = dcolib.crossings(t, cols[:, i + 1], vdd / 2, r)
                c = c[c > t_last]
                if not c.size:
                    break
                t_last = c[0]
                times.append(t_last)
            if len(times) == LINE_STAGES:
                taus.append(float(np.polyfit(np.arange(LINE_STAGES), times, 1)[0]))
    if not taus:
        raise ValueError("no edge ran the whole line")
    return taus


def line_tau(out, temps, f_ckv=1.2e9):
    """{temp: stage delay in ps} along the TDC's line (x to t31), the mean of a rising and a
    falling edge (as tdclib's pair sums take it), one ngspice run for every temperature."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = dcolib.corner_env(None, out)
    kit = dcolib.kit_cells(out, LINE_KIT, "tdc_line_kit.spice")
    waves = [f"tdc_line_T{k}.txt" for k in range(len(temps))]
    for w in waves:
        (out / w).unlink(missing_ok=True)
    cir = out / "tdc_line.cir"
    cir.write_text(line_deck(header, netlist, kit, vdd, temps, 1.0 / f_ckv, waves))
    run = simgate.run(["ngspice", "-b", cir.name], cwd=out, capture_output=True, text=True)
    (out / "tdc_line.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
        raise RuntimeError(f"tdc line: ngspice failed (exit {run.returncode}); see {out / 'tdc_line.log'}")
    res = {}
    for temp, w in zip(temps, waves):
        t, cols = dcolib.read_wave(out / w, LINE_STAGES + 1)
        d = edge_delays(t, cols, vdd)
        if len(d) != 2:
            raise RuntimeError(f"tdc line at {temp:g} C: {len(d)} edges ran the line, expected 2")
        res[temp] = 1e12 * float(np.mean(d))
        print(f"tdc: line at {temp:g} C: stage {res[temp]:.3f} ps (rising and falling entry "
              f"{1e12 * d[0]:.3f}, {1e12 * d[1]:.3f})", flush=True)
    return res
