#!/usr/bin/env python3
"""The loop bench: the closed loop at FCW 24 with the logic acting, in ngspice, on
the specification's two-run route (the architecture, Benches and run budget, row
loop), the two runs side by side:

  A  the settling run: the DCO as the table of this corner's transistor DCO, the
     counter as behavioural Verilog with the fitted delay, the I/Q path as its fitted
     load on ckv, the TDC and retime on transistors, the logic in d_cosim. Preset in
     TRACK at the lock-point frequency on the band next to the target band, whose
     fine code lies just outside the tracking window (the coarse loop steps at once
     and the frequency barely moves); a +0.3-cycle REF step at cycle 8, inside the
     coarse step's gear; the run ends once lock is shown and held.
  B  ten REF cycles with every analog block on transistors (cells/pll_analog.spice),
     started in lock, codes and node voltages preset: a pre-run of bias, DCO and the
     I/Q path settles the slow nodes; B's own deck to its first REF cycle at the
     table's code gives the ratio of B's DCO to the table, and B's code is the
     table's code for the target over that ratio; B starts from the operating point
     with the slow nodes held (.ic), the analog half seeing the preset codes from
     time 0 while the register burst writes them into the logic (loop_cosim.sv,
     LOOP_PRESET_CODES); REF is held high (the TDC line gated off) for B_HOLD, then
     starts at the lock point (the node phase where the TDC reads 1/2: tdclib's zero
     offset); the same step at cycle 2. A starts at the lock point too, its table
     DCO at the preset's codes from time 0 as well.

Independent of the logic, each run tallies ckv edges per REF cycle and the
REF-to-ckv phase from its waveform (measure.py). Figures name their run (a_, b_).
locked = 1 only when A locks and holds (lock shown, edges = FCW and phase drift
<= 1/8 cycle over its last 16 cycles, e within one TDC step of the waveform's
phase there) and B shows the right count every cycle and a first correction of
the right sign. The runs print their progress, one line a REF cycle.

  --kind full    the whole transistor loop instead (make loop-full): A's preset, the
                 step at cycle 8, every block on transistors, started as B is (a pre-run at the
                 preset's codes gives the slow nodes and the DCO's ratio to the table),
                 <= 1 us, the same checks (full_...).
  --kind behav   behavioural DCO, TDC, retime and counter (make loop-behav), the plan's
                 DCO law in place of the measured table (behav_...).
"""
import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import dcolib     # noqa: E402
import dcoview    # noqa: E402
import deck       # noqa: E402
import measure    # noqa: E402
import preset     # noqa: E402
import simgate  # noqa: E402  (ngspice runs start when memory allows)

FCW = 24
F_REF = 50e6
PHASE_STEP = 0.3          # DCO cycles, REF later
A_STEP_CYCLE = 8          # three cycles after the coarse step, inside its 1.5x gear, which the model
                          # replays: after the gear (cycle 40) A ran 72 cycles, 3 400 s of ngspice at
                          # tt under load, twice the loop bench's share of CI
A_CYCLES = 60             # run A's cap; it ends at lock after LAST + A_AFTER_LOCK cycles inside the
A_AFTER_LOCK = 4          # window past the step (a lol at the step: A_AFTER_LOCK cycles after lock)
FULL_STEP_CYCLE = 8       # the whole transistor loop: the step six cycles after the loop closes
FULL_CYCLES = 50          # the whole transistor loop: 1 us after its preamble
B_CYCLES = 11             # ten whole REF cycles
B_STEP_CYCLE = 2
B_HOLD = 2e-9             # REF held high after the burst: the ring, kicked as the operating point is let
                          # go, runs at the preset's codes through the burst and has given the stimulus
                          # ALIGN_EDGES edges by its end
ALIGN_EDGES = 24          # ckv edges of the period that REF is placed from: 20 ns at 1.2 GHz, the
                          # burst's second half; a time step of bridge jitter at each end moves the
                          # period by under 3 ps
PRE_REST_S = 200e-9       # the first pre-run from rest: at 200 ns every slow node but the ring's g and h
                          # (+-10 mV ripple) within 1.4 mV of its 300-ns value (schematic, the three
                          # corners, run B's pre-runs in the CI of 9d82d7b)
PRE_CYCLES = 1            # B's deck to its first REF cycle: the frequency there, as B's start; B's deck
                          # ran -0.21 to -0.24 % off the table at tt and ss_hot and +0.10 % at ff_cold (7
                          # to 17 LSB); the table's own curve over that ratio gave B's code within 0.4 LSB
                          # of the secant of two pre-runs (tt, CI of ad9393e)
B_TMAX = 30e-12           # run B's largest time step: the truncation-error control places the steps
                          # at the edges; the cap only bounds the steps between them
FULL_HOLD = B_HOLD        # started as B is, from the preset's codes and node voltages
A_HOLD = 2e-9             # the table DCO needs no settling and runs at the preset's codes from time 0:
                          # the burst gives the stimulus its ALIGN_EDGES edges
BEHAV_HOLD = 60e-9        # the behavioural loop's DCO takes the codes at the burst's end: 64 edges after it
HOLD_NODES = ("xpll.ib_dco", "xpll.xdco.vr", "xpll.xdco.g", "xpll.xckbuf.vc")
A_TMAX = 30e-12           # run A's largest time step (as B_TMAX)
LAST = 16                 # the held stretch that A is judged on
TAIL_S = 1e-9             # A's and B's end after their last REF fall, where the logic takes its last word
TAU_REF_PERIODS = 7       # tdclib's bench REF cycle of 7 + 0.142 ckv periods: the 20 ns cycle's ckv phases
                          # in a third of the simulated time (the loop model's bench takes the same)


def behavioural_table():
    """The behavioural DCO's law (behav_dco.spice) for every band, at fine 0 and 1023."""
    f_top, r, kappa = 1.7e9, (1.7 / 0.55 - 1) / 255, 1.4e-4
    table = {b: {c: f_top / (1 + r * b) * (1 + kappa * (c - 512)) for c in (0, 1023)} for b in range(256)}
    return table, 0.5, kappa


def run_ngspice(cir, log):
    return simgate.popen(["ngspice", "-b", str(cir)], cwd=Path(cir).parent, stdout=open(log, "w"),
                         stderr=subprocess.STDOUT)


def follow(runs, t0, late=None):
    """Wait for the runs, printing each new trace line as a progress line (REF cycle, e,
    lock, fine, band, ckv edges in the cycle, as the logic and the stimulus see them).
    late: {name: future} of runs still being prepared (run B's pre-runs), each giving
    (proc, folder) when it starts; a preparation that fails stops every run."""
    late = dict(late or {})
    seen = {name: 0 for name in list(runs) + list(late)}
    ended = {}
    while True:
        alive = False
        for name, fut in list(late.items()):
            if fut.done():
                del late[name]
                try:
                    runs[name] = fut.result()
                except Exception as e:       # no run without its preset
                    for proc, _ in runs.values():
                        if proc.poll() is None:
                            proc.kill()
                    sys.exit(f"loop: run {name}'s preparation failed: {e}")
            else:
                alive = True
        for name, (proc, folder) in runs.items():
            tr = folder / "loop_trace.txt"
            if tr.is_file():
                lines = tr.read_text().splitlines()
                for line in lines[seen[name]:]:
                    w = line.split()
                    if len(w) == len(measure.TRACE_COLUMNS):
                        try:
                            print(f"{name}: cycle {int(w[1]):3d}  e {int(w[3]) / 256:+.3f}  lock {w[6]}  "
                                  f"fine {w[4]:>4}  band {w[5]:>3}  edges {w[2]:>3}  ({time.time() - t0:.0f} s)",
                                  flush=True)
                        except ValueError:
                            print(f"{name}: {line}", flush=True)
                seen[name] = len(lines)
            if proc.poll() is None:
                alive = True
            elif name not in ended:
                ended[name] = time.time() - t0
        if not alive:
            return ended
        time.sleep(2)


def check_run(name, proc, folder):
    text = (folder / "loop.log").read_text(errors="replace")
    if proc.returncode != 0 or "fatal" in text.lower() or "no regs.txt" in text:
        sys.exit(f"loop: run {name} failed (ngspice exit {proc.returncode}); see {folder / 'loop.log'}")
    reversals = text.count("time reversal")
    if reversals:
        print(f"{name}: note: {reversals} co-simulation time reversals reported (REF source edges)")


def main_rises(folder, t_main, ncyc, vdd):
    t, w = measure.read_waves(folder / "waves.txt", ["ref", "ckv", "lock"])
    ref_r = measure.crossings(t, w["ref"], vdd / 2, rising=True)
    ref_r = ref_r[ref_r > t_main]
    ckv_r = measure.crossings(t, w["ckv"], vdd / 2, rising=True)
    if len(ref_r) != ncyc:
        raise RuntimeError(f"{folder}: {len(ref_r)} REF rising edges in the main phase, expected {ncyc}")
    return t, w, ref_r, ckv_r


def judge_settling(p, folder, t_main, cap, step_k, tau_t, vdd, pick):
    """Figures of a settling run (A, full, behav), prefixed p, over the REF cycles that it
    ran (at most cap); returns locked 0/1."""
    tr = measure.read_trace(folder / "loop_trace.txt")
    if p == "full":
        deck.view_check(folder, tr["band"], tr["fine"])
    main = tr["k"] >= 0
    tr = {c: v[main] for c, v in tr.items()}
    ncyc = int(tr["k"][-1]) + 1
    if list(tr["k"]) != list(range(ncyc)) or ncyc > cap:
        sys.exit(f"loop: run {p}'s trace holds cycles {tr['k'][0]}..{tr['k'][-1]} in {len(tr['k'])} rows (cap {cap})")
    t, w, ref_r, ckv_r = main_rises(folder, t_main, ncyc, vdd)
    edges = measure.edges_per_cycle(ref_r, ckv_r)
    werr, psi = measure.wave_phase_error(ref_r, ckv_r, FCW)
    window = measure.lock_window(tau_t)
    st_track = deck.state_code("ST_TRACK")
    run_cycle = deck.RUN_CYCLE[deck.rtl_map()]
    run_rows = [i for i, k in enumerate(tr["k"]) if k >= run_cycle]
    if not run_rows or tr["state"][run_rows[0]] != st_track:
        sys.exit(f"loop: run {p} is not in TRACK when the loop closes")
    step_row = next(i for i, k in enumerate(tr["k"]) if k >= step_k + deck.CODE_LAG[deck.rtl_map()])
    locked, lock_row, worst = measure.judge_lock(tr, window, step_row, LAST)
    # the coarse loop's steps: band changes after the preset has taken effect (main row 0 on)
    band_steps = int(np.sum(tr["band"][1:] != tr["band"][:-1]))
    last_edges = edges[-LAST:]
    edge_err = int(np.sum(last_edges != FCW))
    drift = measure.drift(psi, LAST)
    e = tr["e_q8"] / 256.0
    rows = list(range(len(tr["k"]) - LAST, len(tr["k"])))
    offset, e_worst = measure.e_against_wave(tr["k"], e, werr, rows, deck.CODE_LAG[deck.rtl_map()])
    ok = int(locked == 1 and edge_err == 0 and drift <= 0.125 and e_worst <= tau_t)
    settle = measure.settle_cycles(tr["e_q8"], step_row, window * 256)
    frac = (werr[-1] - 0.5) % 1.0
    print(f"{p}_locked = {ok}")
    print(f"{p}_lock_shown = {locked}")
    print(f"{p}_lock_cycle = {int(tr['k'][lock_row]) if lock_row is not None else -1}")
    print(f"{p}_step_cycle = {step_k}")
    print(f"{p}_cycles = {ncyc}")
    print(f"{p}_band_steps = {band_steps}")
    print(f"{p}_band_steps_expected = {pick['band_step_expected']}")
    print(f"{p}_settle_cycles = {settle if settle is not None else -1}")
    print(f"{p}_e_after_lock_max_cycles = {worst if worst is not None else -1:.4f}")
    print(f"{p}_lock_window_cycles = {window:.4f}")
    print(f"{p}_edge_errors_last16 = {edge_err}")
    print(f"{p}_phase_drift_cycles = {drift:.4f}")
    print(f"{p}_e_vs_wave_max_cycles = {e_worst:.4f}")
    print(f"{p}_e_vs_wave_offset_cycles = {offset:.4f}")
    print(f"{p}_tdc_step_cycles = {tau_t:.4f}")
    print(f"{p}_ref_phase_end_cycles = {1.0 - frac if frac > 0 else 0.0:.4f}")
    print(f"{p}_f_end_ghz = {measure.frequency_at_end(ckv_r, 100e-9) / 1e9:.5f}")
    print(f"{p}_fine_end = {int(tr['fine'][-1])}")
    print(f"{p}_band_end = {int(tr['band'][-1])}")
    print(f"{p}_sim_us = {t[-1] * 1e6:.3f}")
    return ok, band_steps, werr


def judge_b(folder, t_main, vdd, tau_t, hold, fine_table, pre, lsb_hz):
    """Figures of run B (lsb_hz: the DCO's step a fine LSB at B's code); returns ok 0/1,
    the waveform's phase error and B's frequency at its start code (the mean over the REF
    cycles before the loop's first code change)."""
    tr = measure.read_trace(folder / "loop_trace.txt")
    deck.view_check(folder, tr["band"], tr["fine"])
    main = tr["k"] >= 0
    tr = {c: v[main] for c, v in tr.items()}
    t, w, ref_r, ckv_r = main_rises(folder, t_main, B_CYCLES, vdd)
    edges = measure.edges_per_cycle(ref_r, ckv_r)
    werr, psi = measure.wave_phase_error(ref_r, ckv_r, FCW)
    count_err = int(np.sum(edges != FCW))
    f_cyc = measure.cycle_frequency(ref_r, ckv_r)
    lag = deck.CODE_LAG[deck.rtl_map()]
    ok1, d_fine, d_f = measure.first_correction(tr["fine"], tr["k"], B_STEP_CYCLE, +1, f_cyc, lag)
    frac0 = (measure.dco_phase_at(ref_r[:1], ckv_r)[0]) % 1.0
    f_start = f_cyc[0]
    # the code of row i drives the DCO from the middle of cycle i: cycles before the first change
    n_code = next((i for i, c in enumerate(tr["fine"]) if c != tr["fine"][0]), None)
    if not n_code:
        sys.exit("loop: run B's trace shows no code change")
    f_code = float(np.mean(f_cyc[:n_code]))
    # drift of the slow nodes over the last 20 ns before the main phase (10 ns means: a dozen ckv periods)
    te, we = measure.read_waves(folder / "waves_extra.txt", list(HOLD_NODES))
    drifts = {n: measure.window_mean_drift(te, we[n], t_main, 10e-9, 20e-9) for n in HOLD_NODES}
    run_cycle = deck.RUN_CYCLE[deck.rtl_map()]
    rows = [i for i, k in enumerate(tr["k"]) if k >= run_cycle]
    offset, e_worst = measure.e_against_wave(tr["k"], tr["e_q8"] / 256.0, werr, rows, lag)
    ok = int(count_err == 0 and ok1 == 1)
    print(f"b_ok = {ok}")
    print(f"b_count_errors = {count_err}")
    print(f"b_edges_min = {int(edges.min())}")
    print(f"b_edges_max = {int(edges.max())}")
    print(f"b_first_corr_ok = {ok1}")
    print(f"b_first_corr_fine_lsb = {d_fine}")
    print(f"b_first_corr_df_mhz = {d_f / 1e6:.3f}")
    print(f"b_start_phase_cycles = {frac0:.4f}")
    print(f"b_start_f_err_ppm = {(f_start / (FCW * F_REF) - 1) * 1e6:.0f}")
    print(f"b_start_f_err_lsb = {(f_start - FCW * F_REF) / lsb_hz:.2f}")
    print(f"b_lsb_ppm = {lsb_hz / f_start * 1e6:.1f}")
    print(f"b_start_code_f_err_ppm = {(f_code / (FCW * F_REF) - 1) * 1e6:.0f}")
    print(f"b_start_code_cycles = {n_code}")
    print(f"b_first_cycle_phase_move_cycles = {psi[1] - psi[0]:.4f}")
    print(f"b_e_vs_wave_max_cycles = {e_worst:.4f}")
    print(f"b_e_vs_wave_offset_cycles = {offset:.4f}")
    for n, d in drifts.items():
        print(f"b_hold_drift_{n.split('.')[-1]}_mv = {d * 1e3:.2f}")
    print(f"b_fine_table = {fine_table}")
    for c, f in zip(pre["codes"], pre["f"]):
        print(f"b_pre_f{c}_ghz = {f / 1e9:.5f}")
    print(f"b_pre_runs = {len(pre['codes'])}")
    print(f"b_fine_start = {int(tr['fine'][0])}")
    print(f"b_hold_us = {hold * 1e6:.3f}")
    print(f"b_sim_us = {t[-1] * 1e6:.3f}")
    return ok, werr, f_code


def prerun_b(out, header, netlist, vdd, band, fine0, f_target, b_deck):
    """Run B's preset. First bias, DCO and the I/Q path alone (the power bench's pre-run
    deck) from rest for PRE_REST_S at fine0: the slow nodes settle (the operating point of
    that deck does not converge at ff_cold); B starts from them (.ic). Then B's own deck
    (b_deck(folder, fine, ic, ncyc, step_k) writes it, returns the main phase's start) to
    its first REF cycle at fine0: B's start frequency there. Returns dict codes [fine0],
    f (that frequency), ic. Raises when a run fails."""
    import power
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    kit = dcolib.kit_cells(out, names=(dcolib.DRIVER, "sky130_fd_sc_hd__clkbuf_4"))
    slow0 = out / "pre_slow.txt"
    view, _ = dcoview.write(netlist, [(band, fine0)], out / "pre_slow_dco.spice")
    dcolib.run_ngspice(power.pre_deck(header, view, kit, vdd, band, fine0, slow0, t_stop=PRE_REST_S,
                                      from_rest=True), out, "pre_slow")
    t, cols = dcolib.read_wave(slow0, len(power.SLOW))
    last = t >= t[-1] - 10e-9
    ic = {n: float(cols[last, k].mean()) for k, n in enumerate(power.SLOW)}
    folder = out / f"pre_f{fine0}"
    folder.mkdir(exist_ok=True)
    t_main = b_deck(folder, fine0, ic, PRE_CYCLES, 1000)
    proc = run_ngspice(folder / "loop.cir", folder / "loop.log")
    proc.wait()
    if proc.returncode != 0 or "fatal" in (folder / "loop.log").read_text(errors="replace").lower():
        raise RuntimeError(f"the pre-run at fine {fine0} failed (ngspice exit {proc.returncode}); "
                           f"see {folder / 'loop.log'}")
    _, _, ref_r, ckv_r = main_rises(folder, t_main, PRE_CYCLES, vdd)
    f = measure.cycle_frequency(np.r_[ref_r[:1], ref_r[0] + deck.T_REF], ckv_r)[0]
    print(f"b: pre-run at fine {fine0}: {f / 1e9:.5f} GHz in its first REF cycle "
          f"({(f / f_target - 1) * 1e6:+.0f} ppm)", flush=True)
    return {"codes": [fine0], "f": (f,), "ic": ic}


def b_code(points, fine0, f0, f_target):
    """B's fine code: the code at which one band's table, {code: f}, scaled by the ratio
    f0 / table(fine0) that B's deck shows at fine0, gives f_target. Raises when the
    scaled table does not hold the target."""
    ratio = f0 / preset.table_f(points, fine0)
    if not 0.9 < ratio < 1.1:
        raise ValueError(f"B's deck runs {ratio:.4f} of the table at fine {fine0}")
    code = preset.fine_for(points, f_target / ratio)
    if code is None:
        raise ValueError(f"the band's table holds no code for {f_target / ratio / 1e9:.5f} GHz")
    return int(round(code))


def pick_preset(table, f_target, out, kind):
    """preset.choose on the table, which is extended by two bands on each side (at most
    twice) while no band holds the target outside the tracking window with its neighbour
    inside (the band step in LSBs shrinks at ff_cold: the window then spans more bands)."""
    pick = preset.choose(table, f_target, margin=2, landing=2)
    for n in range(2):
        if pick["band_step_expected"] or kind == "behav":
            break
        lo, hi = min(table), max(table)
        import stand_ins
        added = stand_ins.extend_table(table, [lo - 2, lo - 1, hi + 1, hi + 2], out / "char_dco", f"dco_more{n}")
        print(f"table: no band outside the window with its neighbour inside; bands {added} added", flush=True)
        if not added:
            break
        pick = preset.choose(table, f_target, margin=2, landing=2)
    return pick


def corner_temp(header):
    """The .temp of the corner's header."""
    import re
    m = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), flags=re.M)
    if not m:
        raise ValueError(f"{header} has no .temp line")
    return float(m.group(1))


def model_agreement(out, header, table, tau, duty, offset, runs):
    """The loop model (model/: the RTL around the real-number DCO, TDC, retime and counter
    in Icarus) on each run's phase step from the run's own state: its DCO from this bench's
    table (fit.local_params), the run's register writes and start, its step cycle, e at
    cycle 0 as the run's logic read it (the waveform's phase plus the TDC's zero offset),
    and for B the DCO scaled to B's frequency at its start code. runs: {name: dict(writes, w (the
    waveform's phase error from cycle 0), step_k, f_scale)}. The model's e is the time from
    the last ckv rise to REF in DCO periods less 1/2; the runs' w is 1/2 less the DCO phase
    at REF: w = -e. Prints step_err_pct_<run> and step_err_pct, the worst; writes
    model_step.txt."""
    sys.path.insert(0, str(HERE.parents[1] / "model"))
    import fit as model_fit
    import run as model_run
    p = model_fit.local_params(table, tau * 1e12, corner_temp(header), duty=duty)
    errs, lines = {}, []
    for name, r in runs.items():
        w = np.asarray(r["w"][r["step_k"] - 1:])
        e = model_run.phase_step(p, fcw=FCW, step_cycles=PHASE_STEP, n_cycles=len(w) - 1,
                                 out=out / f"model_{name}", writes=r["writes"], step_k=r["step_k"],
                                 e0=-(r["w"][0] + offset), f_scale=r["f_scale"])
        w_model = -np.asarray(e)
        errs[name] = measure.step_response_error(w, w_model, PHASE_STEP)
        lines += [f"{name} {j} {w[j]:.5f} {w_model[j]:.5f}" for j in range(len(w))]
        print(f"step_err_pct_{name} = {errs[name]:.2f}")
    (out / "model_step.txt").write_text("# run cycle_from_step-1 w_run w_model (DCO cycles)\n"
                                        + "\n".join(lines) + "\n")
    print(f"step_err_pct = {max(errs.values()):.2f}")


def characterise(out, f_target, kind, tau_given):
    """The DCO table (duty, fine gain), the TDC's tau and the stand-ins' fits at this
    corner, side by side. Also the TDC's zero offset (cycles)."""
    import stand_ins
    import tdclib
    (out / "char_dco").mkdir(exist_ok=True)
    (out / "char_tdc").mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=3) as ex:
        f_tab = ex.submit(stand_ins.dco_table, f_target, out / "char_dco")
        def tdc_side():
            off = {}
            tau = tdclib.tau_ps(f_target, out / "char_tdc", offset=off, ref_periods=TAU_REF_PERIODS) * 1e-12
            return (tau_given * 1e-12 if tau_given else tau), off["cycles"]
        f_tdc = ex.submit(tdc_side)
        f_fit = ex.submit(stand_ins.loads_fit, f_target, out / "char_tdc") if kind == "route" else None
        table, duty = f_tab.result()
        tau, offset = f_tdc.result()
        fit = f_fit.result() if f_fit else None
    return table, duty, tau, fit, offset


def b_decks(header, netlist, vdd, band, step_lsb, tau, kappa, step_s, lock_frac, mapping):
    """Writer of run B's deck and its pre-runs' (the same deck to their first REF cycle):
    f(folder, fine, ic, ncyc, step_k, save=(), tail_s=None) writes it at that fine code, started
    from the slow nodes ic, and returns the main phase's start."""
    def write(folder, fine, ic, ncyc, step_k, save=(), tail_s=None):
        w = deck.preset_writes(FCW, band, fine, tau, step_lsb, kappa, mapping)
        vvp = deck.build_vvp(folder, "b", mapping)
        deck.write_deck(Path(folder) / "loop.cir", kind="b", header=header, netlist=netlist, vvp=vvp, writes=w,
                        hold_s=B_HOLD, ncyc=ncyc, step_k=step_k, step_s=step_s, vdd=vdd, tau_ps=tau * 1e12,
                        align=lock_frac, align_edges=ALIGN_EDGES, save=save, t_max=B_TMAX,
                        preset_codes=(band, fine), ic=ic, tail_s=tail_s)
        return deck.schedule(w, B_HOLD, ncyc)[0]
    return write


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kind", choices=("route", "full", "behav"), default="route")
    ap.add_argument("--behavioural", action="store_true", help="the same as --kind behav")
    ap.add_argument("--tau-ps", type=float, help="take this TDC stage delay instead of measuring it")
    ap.add_argument("--full-cycles", type=int, default=FULL_CYCLES,
                    help=f"REF cycles of the whole transistor loop (--kind full; default {FULL_CYCLES})")
    args = ap.parse_args(argv)
    kind = "behav" if args.behavioural else args.kind
    wall0 = time.time()
    out = Path(os.environ.get("SIGNOFF_DIR") or f"build/loop-{kind}").resolve()
    out.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if kind == "behav" and (not header or not Path(header).is_file()):
        header = out / "header.spice"
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
        header.write_text(f".lib {kit} tt\n.temp 27\n.param vdd={vdd}\n")
    if not header or not Path(header).is_file():
        sys.exit("loop: no $SIGNOFF_HEADER (run it through signoff)")
    if kind != "behav" and (not netlist or not Path(netlist).is_file()):
        sys.exit("loop: no $SIGNOFF_NETLIST (run it through signoff)")
    mapping = deck.rtl_map()
    f_target = FCW * F_REF
    step_s = PHASE_STEP / f_target

    t_char = time.time()
    if kind == "behav":
        table, duty, kappa = behavioural_table()
        tau, fit, offset = (args.tau_ps or 38.0) * 1e-12, None, 0.0
    else:
        import stand_ins
        table, duty, tau, fit, offset = characterise(out, f_target, kind, args.tau_ps)
    # the band next to the target band whose code lies outside the tracking window: any
    # margin of whole LSBs on both sides (with band steps of 50 to 100 LSB the better side
    # has at least a few; A's DCO is the table itself)
    pick = pick_preset(table, f_target, out, kind)
    # the lock point at the nodes: the logic parks its edge at word fraction 1/2
    lock_frac = (0.5 + offset) % 1.0
    full_pre = None
    if kind == "full":
        # started as run B is (codes and node voltages preset): one pre-run of bias, DCO and
        # the I/Q path at the preset's codes gives the slow nodes, and the ratio of the
        # whole loop's DCO (loaded by the I/Q path) to the table (bias and dco alone); the
        # preset is then chosen for the target over that ratio
        k_full = stand_ins.fine_gain_at(table[pick["band"]], pick["fine"])
        full_pre = prerun_b(out / "full_pre", header, netlist, vdd, pick["band"], pick["fine"], f_target,
                            b_decks(header, netlist, vdd, pick["band"], pick["step"], tau, k_full, step_s,
                                    lock_frac, mapping))
        ratio = full_pre["f"][0] / preset.table_f(table[pick["band"]], pick["fine"])
        print(f"full: the DCO with its loads runs {(ratio - 1) * 100:+.3f} % off the table at band "
              f"{pick['band']} fine {pick['fine']}; preset for {f_target / ratio / 1e9:.5f} GHz on the table",
              flush=True)
        print(f"full_table_ratio_pct = {(ratio - 1) * 100:.4f}")
        pick = pick_preset(table, f_target / ratio, out, kind)
    codes = {b: preset.fine_for(pts, f_target) for b, pts in sorted(table.items())}
    print("table: code for the target by band: " + ", ".join(
        f"{b}:{c:.0f}" for b, c in codes.items() if c is not None), flush=True)
    if kind != "behav":
        kappa = stand_ins.fine_gain_at(table[pick["target_band"]], pick["target_fine"])
    tau_t = tau * f_target
    char_s = time.time() - t_char
    print(f"preset: band {pick['band']} fine {pick['fine']} step {pick['step']} LSB; target band "
          f"{pick['target_band']} fine {pick['target_fine']:.0f}; tau {tau * 1e12:.1f} ps, tau/T {tau_t:.4f}; "
          f"fine gain {kappa * 1e6:.1f} ppm/LSB; duty {duty:.3f}; TDC zero offset {offset:+.3f} cycle, "
          f"REF placed at {lock_frac:.3f} of a ckv period; register map {mapping}", flush=True)

    runs, plans = {}, {}
    a_kind = {"route": "a", "full": "full", "behav": "behav"}[kind]
    a_cycles = args.full_cycles if kind == "full" else A_CYCLES
    a_hold = {"route": A_HOLD, "full": FULL_HOLD, "behav": BEHAV_HOLD}[kind]
    a_step = FULL_STEP_CYCLE if kind == "full" else A_STEP_CYCLE
    names = {"route": "a", "full": "full", "behav": "behav"}
    fa = out / names[kind]
    fa.mkdir(exist_ok=True)
    w_a = deck.preset_writes(FCW, pick["band"], pick["fine"], tau, pick["step"], kappa, mapping)
    extra = {}
    if kind == "route":
        extra["dco_table"] = deck.table_dco(fa / "table_dco.spice", table, duty)
        extra["fit"] = fit
        extra["preset_codes"] = (pick["band"], pick["fine"])
    if kind == "full":
        extra.update(preset_codes=(pick["band"], pick["fine"]), ic=full_pre["ic"], t_max=B_TMAX)
    else:
        # A ends once lock is shown and held past the step (a_cycles caps it)
        extra["hold"] = dict(n=LAST + A_AFTER_LOCK, from_k=a_step + deck.CODE_LAG[mapping],
                             window=measure.lock_window(tau_t))
    vvp = deck.build_vvp(fa, a_kind, mapping)
    deck.write_deck(fa / "loop.cir", kind=a_kind, header=header, netlist=netlist, vvp=vvp,
                    writes=w_a, hold_s=a_hold, ncyc=a_cycles, step_k=a_step, step_s=step_s,
                    vdd=vdd, tau_ps=tau * 1e12, align=lock_frac, align_edges=64 if kind == "behav" else ALIGN_EDGES,
                    tail_s=TAIL_S,
                    **({"t_max": A_TMAX} if kind == "route" else {}), **extra)
    plans[names[kind]] = deck.schedule(w_a, a_hold, a_cycles)[0]
    t_sim = time.time()
    runs[names[kind]] = (run_ngspice(fa / "loop.cir", fa / "loop.log"), fa)
    b_pre, b_run, late = {}, {}, {}
    if kind == "route":
        b_deck = b_decks(header, netlist, vdd, pick["target_band"], pick["step"], tau, kappa, step_s,
                         lock_frac, mapping)

        # run B's preset (its pre-runs, then its deck) while A runs and prints
        def start_b():
            fb = out / "b"
            fb.mkdir(exist_ok=True)
            fine0 = int(round(pick["target_fine"]))
            b_pre.update(prerun_b(fb / "pre", header, netlist, vdd, pick["target_band"], fine0, f_target, b_deck))
            b_pre["fine"] = b_code(table[pick["target_band"]], fine0, b_pre["f"][0], f_target)
            print(f"b: B's deck runs {(b_pre['f'][0] / preset.table_f(table[pick['target_band']], fine0) - 1) * 100:+.3f} "
                  f"% off the table at fine {fine0}; B starts at fine {b_pre['fine']}", flush=True)
            plans["b"] = b_deck(fb, b_pre["fine"], b_pre["ic"], B_CYCLES, B_STEP_CYCLE, save=HOLD_NODES,
                                tail_s=TAIL_S)
            b_run["writes"] = deck.preset_writes(FCW, pick["target_band"], b_pre["fine"], tau, pick["step"],
                                                 kappa, mapping)
            return run_ngspice(fb / "loop.cir", fb / "loop.log"), fb
        late["b"] = ThreadPoolExecutor(max_workers=1).submit(start_b)
    sim_s = follow(runs, t_sim, late)
    for name, (proc, folder) in runs.items():
        check_run(name, proc, folder)

    ok_a, band_steps, werr_a = judge_settling(names[kind], fa, plans[names[kind]], a_cycles, a_step, tau_t, vdd,
                                              pick)
    locked = ok_a
    if kind == "route":
        tb = table[pick["target_band"]]
        lsb_hz = stand_ins.fine_gain_at(tb, b_pre["fine"]) * b_pre["f"][0]   # the table's gain at B's code
        ok_b, werr_b, f_b = judge_b(out / "b", plans["b"], vdd, tau_t, B_HOLD, int(round(pick["target_fine"])),
                                    b_pre, lsb_hz)
        locked = int(ok_a and ok_b)
        try:
            model_agreement(out, header, table, tau, duty, offset, {
                "a": dict(writes=w_a, w=werr_a, step_k=a_step, f_scale=None),
                "b": dict(writes=b_run["writes"], w=werr_b, step_k=B_STEP_CYCLE,
                          f_scale=f_b / preset.table_f(tb, b_pre["fine"]))})
        except Exception as e:     # no figure: the row model_agreement then fails as not measured
            print(f"FAIL: the model's phase step: {e}")
    for name, (_, folder) in runs.items():
        print(f"{name}_sim_s = {sim_s[name]:.1f}")
    print(f"locked = {locked}")
    print(f"char_s = {char_s:.1f}")
    print(f"wall_s = {time.time() - wall0:.1f}")
    simgate.say_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
