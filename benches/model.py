#!/usr/bin/env python3
"""The model bench: block runs at this corner, the model's fit, the RTL loop around the
block models in Icarus, and the locked model rows.

1. Block runs (bias, DCO, TDC, retime, counter on transistors through $SIGNOFF_HEADER and
   $SIGNOFF_NETLIST; up to MODEL_JOBS ngspice processes at once, default 3, the longest
   runs first): every band at fine 0 and 1023 (four runs of neighbouring bands, the dco
   sweep's own order); every 8th band at fine 512; one band at every segment boundary of
   the fine DAC (each code DENSE_SETTLE_S after its 16-LSB write); five bands at fine 512
   at the two other temperatures of -40, 27 and 125 C; the stage delay along
   the TDC's line at all three (one ngspice run: a rising and a falling ckv edge down the
   line at each temperature), which gives its temperature terms; the start-up after pd
   falls and a fine write (model/blockruns.py); the hand-over offset from a sweep of 8
   steps, whose words give the stage delay at the corner's temperature. Each run's seconds
   are printed as an info line; block_s is the wall time of the block runs.
2. model/fit.py turns them into the models' parameter file. The fine DAC's shape is
   taken as measured, a fall included; dac_nonmonotonic_steps counts the knots (every 16th code)
   where the dense band's frequency falls (printed, not a row: 0 on the clean design).
3. The RTL (rtl/, or --rtl DIR) with the models in Icarus (model/run.py):
   cold start at every FCW 12 to 24 (lock_time_us, the worst); the phase-step response
   after a cold start at FCW 12 and 24 (+0.3 then -0.3 cycle), to which the linear loop
   as built is fitted: its closed-loop phase transfer gives the -3 dB bandwidth
   (bandwidth_mhz, printed for FCW 12 and for 24; model/response.py);
   temperature ramps -40 -> 125 -> -40 C in 2 ms (100 000 REF cycles) at FCW 12 and 24,
   tracking on (track_lock_held, track_fine_dev_pct) and with the band frozen
   (frozen_fine_dev_pct); the preset-in-TRACK phase steps at FCW 12 and 24; four at once
   at least. Each run's seconds are printed as an info line; loop_s is the wall time of
   the Icarus runs.
4. The assertions of the architecture (Model): pole radius <= 0.95 in both gears at the
   alpha extremes of the budget (model/loop_linear.py), a step's error inside 1/e of its
   size within STEP_1E_CYCLES cycles, the lock window above one TDC step, the residual at
   every band step of the tracking ramps <= 1.5 MHz (pole radius at the loop delay as built,
   3.0 REF cycles: the code from REF k + 2 1/2 with the word registered once more; the
   radius at 2.0 cycles is printed as an info line). assert_failures counts the misses
   (an assertion that cannot run counts as one). published_fopt_mhz (model/noise_budget.py).
   No spur_dbc: the reference-spur transistor run (benches/spurlib.py) is a bench of its
   own (spur), not run here.
Every figure here comes from the model fitted at this corner. Exits non-zero when a
simulation fails.
"""
import argparse
import itertools
import os
import pickle
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blockruns  # noqa: E402
import dcolib     # noqa: E402  (benches/, on the path through blockruns)
import simgate  # noqa: E402
import fit        # noqa: E402
import response   # noqa: E402
import run        # noqa: E402

FCWS = list(range(12, 25))
MID_BANDS = list(range(0, 256, 8)) + [255]
# One dense band: the fine DAC's shape (its segment boundaries) is the DAC's own, beside
# the ring; the band sets only the span, which every band's ends give.
DENSE_BANDS = (110,)                  # the middle third of the bank
TEMP_BANDS = (0, 64, 128, 192, 255)
ENDS_CHUNKS = 4                       # the ends in this many runs of neighbouring bands; a bank
                                      # model (period a polynomial of the bits' weighted sum) from 27
                                      # of them missed the measured ends by 15 to 24 LSB rms at
                                      # ss_hot, and its FCW 12 ramp lost lock 6 times (1 on the
                                      # measured ends): track_fine 32 % in place of 20 to 23
DENSE_SETTLE_S = 12e-9                # a dense band's code follows a 16-LSB write: against 20 ns the
                                      # shape moved 3.5 LSB rms at tt and 2.4 at ss_hot, with no offset
                                      # (-0.03 and -0.24 LSB mean), as far as the sweep moves with a
                                      # step cap of T/41 in place of T/40 (3.2 LSB rms)
STEP_STEPS = 50                       # the fine write: time steps a guessed period at most (tt,
                                      # schematic: k_jump 1.5817 -> 1.5812 from 100, tau_set alike)
STEP_HOLD_S = 60e-9                   # after the fine write: a slow tail at ss_hot sets tau_set from
                                      # the record's length (60 ns cut to 45 and 35: 12.09 -> 13.18
                                      # and 15.41 ns; tt and ff_cold alike down to 35)
STARTUP_S = 200e-9                    # the start-up run: the first 200 ns of a 400 ns record
                                      # (tt, schematic) fit t_start and tau_start to 0.03 ns
TEMP_WINDOW_CYCLES = 5                # the other temperatures' windows: 7.75 guessed periods, at
                                      # least 4 whole cycles of a ring 1.5 x slower than the guess
                                      # (ss_hot at -40 C: 1.14 to 1.44 x, 3 whole cycles in the
                                      # sweep's own window of 5.45)
COLD_CYCLES = 600                     # cold start: lock within this many REF cycles or not at all
RAMP_CYCLES = 50_000                  # 1 ms each way: -40 -> 125 -> -40 C in 2 ms
STEP_1E_CYCLES = 25                   # a step's error inside 1/e of its size within this many cycles
RESID_MAX_MHZ = 1.5
POLE_MAX = 0.95
ALPHA_NOM, ALPHA_TOL = 0.10, 0.10     # alpha within +-10 % of nominal (the architecture, pi_filter)
RHO = 1.0 / 32
DELAY = 3.0                           # loop delay in REF cycles as built: code from REF k + 2 1/2
INTEG_LAG = 1                         # the integrator a cycle behind the proportional path, as built
BW_FIT_CYCLES = 200                   # cycles of each step response that the bandwidth's fit takes
DELAY_UNREG = 2.0                     # without the word's second register (printed as info)
HANDOVER_STEPS = 8                    # hand-over sweep: offset resolution 1/8 of a ckv period; the
                                      # model on the same block runs (tt, schematic) at offsets of
                                      # -52 (16 steps) and -104 ps: lock_time 3.84 and 4.00 us, the
                                      # other rows alike
GEAR = 1.5


def _ends(bands, out, tag):
    return blockruns.dco_points([(b, c) for b in bands for c in (0, fit.FINE_MAX)], out, tag)


def ends_chunks(n=ENDS_CHUNKS):
    """The bands in n runs of neighbouring bands: whole sweep runs of dcolib's schedule of
    every band at fine 0 and 1023 (so each chunk's runs are the schedule's own, each code
    following its neighbour as in the dco bench), split where the largest chunk's time
    steps are fewest. Returns n lists of bands."""
    runs = dcolib.sweep_schedule([(b, c) for b in range(fit.BANDS) for c in (0, fit.FINE_MAX)])
    if len(runs) < n:
        raise ValueError(f"{len(runs)} sweep runs for {n} chunks")
    cost = [sum((r[5] - r[3]) for r in run) / min(dcolib.period_guess(r[1]) for r in run) for run in runs]
    best = None
    for cut in itertools.combinations(range(1, len(runs)), n - 1):
        edges = (0,) + cut + (len(runs),)
        worst = max(sum(cost[a:b]) for a, b in zip(edges, edges[1:]))
        if best is None or worst < best[0]:
            best = (worst, edges)
    edges = best[1]
    return [sorted({r[1] for run in runs[a:b] for r in run}) for a, b in zip(edges, edges[1:])]


def _points(points, out, tag, temp=None, **kw):
    return blockruns.dco_points(points, out, tag, temp, **kw)


def _line(out, temps):
    return blockruns.line_tau(out, temps)


def _startup(out):
    return blockruns.startup_run(out, 64, 512, t_stop=STARTUP_S)


def _step(out):
    return blockruns.fine_step_run(out, 64, 256, hold_s=STEP_HOLD_S, steps=STEP_STEPS)


def _handover(out):
    return blockruns.handover_offset(out, n_steps=HANDOVER_STEPS)


def _timed(fn, *args, **kw):
    """fn(*args, **kw) and its seconds."""
    t0 = time.time()
    r = fn(*args, **kw)
    return r, time.time() - t0


def block_runs(out, jobs, t_m):
    """Runs every block simulation, the longest first (the hand-over sweep, the ends, the
    dense band, the TDC's line); returns the raw results."""
    temps = [t for t in blockruns.TEMPS if abs(t - t_m) > 1]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {}
        sub = lambda k, fn, *a, **kw: futs.__setitem__(k, ex.submit(_timed, fn, *a, **kw))  # noqa: E731
        sub("handover", _handover, out / "handover")
        for i, bands in enumerate(ends_chunks()):
            sub(f"ends{i}", _ends, bands, out / "dco", f"ends{i}")
        for b in DENSE_BANDS:
            sub(f"dense{b}", _points, [(b, c) for c in fit.KNOTS], out / "dco", f"dense{b}",
                fine_settle_s=DENSE_SETTLE_S)
        sub("line", _line, out / "tdc_line", [t_m] + temps)
        sub("step", _step, out / "code_step")
        sub("startup", _startup, out / "startup")
        sub("mids", _points, [(b, 512) for b in sorted(set(MID_BANDS) | set(TEMP_BANDS))], out / "dco", "mids")
        for t in temps:
            sub(f"temp_{t:g}", _points, [(b, 512) for b in TEMP_BANDS], out / "dco", f"temp{t:g}", t,
                window_cycles=TEMP_WINDOW_CYCLES)
        raw, failed = {}, {}
        for k, f in futs.items():
            try:
                raw[k], sec = f.result()
                print(f"info: block run {k}: {sec:.0f} s", flush=True)
            except Exception as e:      # every run is waited for; the caller judges the failures
                failed[k] = e
        return raw, failed, temps


def fit_all(raw, temps, t_m):
    ends, duty = {}, []
    for i in range(ENDS_CHUNKS):
        for r in raw[f"ends{i}"]:
            lo, hi = ends.get(r["band"], (None, None))
            ends[r["band"]] = (r["f_hz"], hi) if r["fine"] == 0 else (lo, r["f_hz"])
            duty.append(r["duty"])
    mids = {r["band"]: r["f_hz"] for r in raw["mids"]}
    shapes = {b: {r["fine"]: r["f_hz"] for r in raw[f"dense{b}"]} for b in DENSE_BANDS}
    table = fit.band_table(ends, {b: f for b, f in mids.items() if b in MID_BANDS}, shapes)
    f_by_temp = {b: {t_m: mids[b]} for b in TEMP_BANDS}
    for t in temps:
        for r in raw[f"temp_{t:g}"]:
            f_by_temp[r["band"]][t] = r["f_hz"]
    a1, a2 = fit.temp_coeffs(f_by_temp, t_m)
    ho_ps, ho = raw["handover"]
    line = raw["line"]
    ts = sorted({t_m, *temps})
    b1, b2 = fit.parabola(ts, [line[t] for t in ts], t_m)      # the line's own scale drops out
    t_su, f_su = raw["startup"]
    t_start, tau_start = fit.startup(t_su, f_su)
    t_cs, f_cs, f0_cs = raw["step"]
    tau_set, k_jump = fit.code_step(t_cs, f_cs, f0_cs)
    # the DAC as measured, a fall included: the knots where the dense band's shape falls
    falls = max(fit.shape_falls(fit.dac_shape(pts)) for pts in shapes.values())
    p = dict(table=table, dac_falls=falls, a1=a1, a2=a2, t_meas=t_m, duty=float(np.mean(duty)),
             duty_min=float(np.min(duty)), duty_max=float(np.max(duty)),
             tau_set_s=tau_set, k_jump=k_jump, t_start_s=t_start, tau_start_s=tau_start,
             tau_ps=ho["tau_pairs_ps"], b1=b1, b2=b2, offset_ps=ho_ps, handover=ho)
    return p


def say(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def loop_runs(p, vvp, out, jobs):
    """Every Icarus run of the bench, in parallel; returns {name: result}."""
    t_m = p["t_meas"]
    jobs_list = {}
    for fcw in FCWS:
        jobs_list[f"cold{fcw}"] = [f"temp {t_m}"] + run.cold_start(fcw) + [f"lock {COLD_CYCLES}", "rd 2",
                                                                            "rd 7", "rd 8", "rd 3"]
    for fcw in (12, 24):
        jobs_list[f"bw{fcw}"] = ([f"temp {t_m}"] + run.cold_start(fcw) + [f"lock {COLD_CYCLES}", "rd 2", "wait 200",
                                 "trace 1", "wait 1", "shift 0.3", "wait 400", "shift -0.3", "wait 400"])
        for frozen in (0, 1):
            name = f"{'frozen' if frozen else 'track'}{fcw}"
            jobs_list[name] = (["temp -40"] + run.cold_start(fcw) + [f"lock {COLD_CYCLES}", "wait 100"]
                               + ([f"wr 1 {run.TRACK | run.FREEZE}"] if frozen else [])
                               + ["wait 2", "mark pre", f"ramp 125 {RAMP_CYCLES}", f"ramp -40 {RAMP_CYCLES}",
                                  "mark ramp"])
        band, fine, step = fit.code_for(p["table"], fcw * run.F_REF)
        ppm = fit.fine_gain_ppm(p["table"], band, int(round(fine)))
        for s in (0.3, -0.3):
            jobs_list[f"step{fcw}{s:+.1f}"] = ([f"temp {t_m}"]
                                               + run.preset(fcw, band, fine, p["tau_ps"], ppm, abs(step or 0))
                                               + ["wait 150", "trace 1", "wait 1", f"shift {s}", "wait 200"])

    def one(item):
        name, cmds = item
        t0 = time.time()
        r = run.simulate(vvp, out / "params.txt", cmds, out / "runs", name)
        return name, r, time.time() - t0

    # the four ramps (100 000 REF cycles each) first and side by side (no ngspice run is left
    # then): they are the longest runs, the frozen ones (out of lock for much of the ramp)
    # the longest of them
    rank = lambda kv: 0 if kv[0].startswith("frozen") else 1 if kv[0].startswith("track") else 2  # noqa: E731
    order = sorted(jobs_list.items(), key=rank)
    res = {}
    with ThreadPoolExecutor(max_workers=max(jobs, 4)) as ex:
        for name, r, sec in ex.map(one, order):
            print(f"info: loop run {name}: {sec:.1f} s", flush=True)
            res[name] = r
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", default=os.environ.get("MODEL_RTL") or str(ROOT / "rtl"),
                    help="the logic's RTL folder (default $MODEL_RTL, else rtl/)")
    args = ap.parse_args(argv)
    wall0 = time.time()
    out = Path(os.environ.get("SIGNOFF_DIR") or "build/model").resolve()
    out.mkdir(parents=True, exist_ok=True)
    jobs = int(os.environ.get("MODEL_JOBS", "3"))
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(k):
            sys.exit(f"model: ${k} is not set (run it through signoff)")
    t_m = blockruns.corner_temp()

    print("note: no spur_dbc here: the reference-spur transistor run (benches/spurlib.py) is the spur bench",
          flush=True)
    t_b = time.time()
    raw, failed, temps = block_runs(out, jobs, t_m)
    say("block_s", time.time() - t_b, "{:.0f}")
    with open(out / "blockruns.pkl", "wb") as fh:      # this run's record of its block runs
        pickle.dump({"raw": raw, "temps": temps, "t_m": t_m, "failed": {k: str(e) for k, e in failed.items()}}, fh)
    for k, e in failed.items():
        print(f"FAIL: block run {k}: {e}")
    if failed:
        sys.exit("model: a block run for the fit failed")
    try:
        p = fit_all(raw, temps, t_m)
    except Exception as e:     # the fit failed: no figure from it
        sys.exit(f"model: the fit failed: {e}")
    return report(p, raw, out, jobs, args.rtl, wall0)


def report(p, raw, out, jobs, rtl, wall0):
    """The RTL loop runs on the fitted parameters and every figure; returns 0, or 1 when a
    loop run fails."""
    t_m = p["t_meas"]
    fit.write_params(out / "params.txt", p)
    char_s = time.time() - wall0
    n_ho = p["handover"].get("steps")
    print(f"note: hand-over offset from benches/handover.py, a sweep of {n_ho} steps "
          f"(resolution 1/{n_ho} of a ckv period at FCW 24); tau_ps from its words' pair sums")
    say("dac_nonmonotonic_steps", p["dac_falls"], "{:d}")
    say("tau_ps", p["tau_ps"])
    say("tau_b1_per_c", p["b1"], "{:.4e}")
    say("dco_duty_pct", 100 * p["duty"])
    say("dco_tau_set_ns", p["tau_set_s"] * 1e9)
    say("dco_k_jump", p["k_jump"])
    say("dco_t_start_ns", p["t_start_s"] * 1e9)
    say("dco_tau_start_ns", p["tau_start_s"] * 1e9)
    say("retime_offset_ps", p["offset_ps"])
    say("handover_tau_ps", p["handover"]["tau_ps"])
    say("char_s", char_s, "{:.0f}")

    try:
        t_l = time.time()
        vvp = run.build(rtl, out)
        res = loop_runs(p, vvp, out, jobs)
        say("loop_s", time.time() - t_l, "{:.0f}")
    except Exception as e:
        print(f"model: an RTL loop run failed: {e}")
        return 1

    fails = []
    # ---- cold start -------------------------------------------------------------------
    worst, kf = None, {}
    for fcw in FCWS:
        r = res[f"cold{fcw}"]
        cyc = r["lock"][0]
        rd = dict(r["rd"])
        kf[fcw] = rd.get(2)
        t_us = cyc * run.T_REF * 1e6 if cyc >= 0 else COLD_CYCLES * run.T_REF * 1e6
        if cyc < 0:
            print(f"note: FCW {fcw}: no lock within {COLD_CYCLES} cycles from the cold start "
                  f"(STATUS {rd.get(3)}); lock_time counts the whole run")
        if worst is None or t_us > worst[0]:
            worst = (t_us, fcw)
    say("lock_time_us", worst[0])
    say("lock_time_worst_fcw", worst[1], "{:d}")

    # ---- bandwidth from the RTL loop's step response ------------------------------------
    for fcw in (12, 24):
        r = res[f"bw{fcw}"]
        if r["lock"][0] < 0:
            print(f"note: FCW {fcw}: no lock before the bandwidth steps; bandwidth not measured")
            continue
        e = run.errors(r["trace"], 0)
        starts = [run.STEP_ROW, run.STEP_ROW + 401]
        try:
            bw, a_fit, rho_fit, rms = response.bandwidth_fitted(e, 0.3, starts, BW_FIT_CYCLES, DELAY, INTEG_LAG,
                                                                run.F_REF)
            say("bandwidth_mhz", bw / 1e6)
            say(f"bandwidth_fit_alpha_fcw{fcw}", a_fit)
            say(f"bandwidth_fit_rho_fcw{fcw}", rho_fit, "{:.5f}")
            say(f"bandwidth_fit_rms_fcw{fcw}", rms)
            print(f"note: bandwidth_mhz at FCW {fcw}: the -3 dB point of the linear loop as built fitted to the "
                  f"RTL loop's +-0.3-cycle steps after a cold start (model/response.py, bandwidth_fitted)")
        except ValueError as err:
            print(f"note: FCW {fcw}: bandwidth not measured: {err}")
        try:       # the sum of the measured impulse response, beside it (it also sums the loop's wander)
            print(f"info: FCW {fcw}: -3 dB of the summed impulse response "
                  f"{response.bandwidth_from_steps(e, 0.3, starts, 400, run.F_REF) / 1e6:.3f} MHz")
        except ValueError as err:
            print(f"info: FCW {fcw}: no -3 dB point from the summed impulse response: {err}")
        # the linear loop at the gain the RTL calibrated against the DCO's gain at the locked code
        try:
            import loop_linear
            kf_ppm = dict(r["rd"])[2] / 2 ** 20 * 1e6
            band, fine = int(r["trace"][1, 3]), int(r["trace"][1, 4])
            ppm = fit.fine_gain_ppm(p["table"], band, fine)
            a = ALPHA_NOM * ppm / kf_ppm
            say(f"alpha_fcw{fcw}", a)
            say(f"bandwidth_linear_mhz_fcw{fcw}", loop_linear.closed_loop(a, RHO, DELAY).bandwidth_mhz())
            print(f"note: FCW {fcw}: locked at band {band} fine {fine}, DCO {ppm:.1f} ppm/LSB, calibrated {kf_ppm:.1f}")
        except (ImportError, KeyError, ValueError) as err:
            print(f"note: FCW {fcw}: no linear-loop bandwidth: {err}")

    # ---- temperature ramps -----------------------------------------------------------------
    held, dev, dev_frozen, resid = 1, 0.0, 0.0, 0.0
    for fcw in (12, 24):
        for frozen in (0, 1):
            r = res[f"{'frozen' if frozen else 'track'}{fcw}"]
            m = r["marks"].get("ramp")
            if m is None or r["lock"][0] < 0:
                print(f"note: FCW {fcw} {'frozen' if frozen else 'tracking'}: no lock before the ramp")
                if not frozen:
                    held = 0
                    dev = max(dev, 50.0)
                continue
            d = response.fine_dev_pct(m["fine_min"], m["fine_max"])
            print(f"note: ramp FCW {fcw} {'frozen' if frozen else 'tracking'}: fine {m['fine_min']}..{m['fine_max']}, "
                  f"band {m['band_min']}..{m['band_max']}, {m['steps']} band steps, lock falls {m['lock_falls']}, "
                  f"lol {m['lol_rises']}, largest residual {m['resid_mhz']:.3f} MHz, |e| <= {m['e_max']:.3f}")
            if frozen:
                dev_frozen = max(dev_frozen, d)
            else:
                dev = max(dev, d)
                resid = max(resid, m["resid_mhz"])
                if m["lock_falls"] or m["lol_rises"] or not m["lock_now"]:
                    held = 0
    say("track_lock_held", held, "{:d}")
    say("track_fine_dev_pct", dev)
    say("frozen_fine_dev_pct", dev_frozen)
    say("ramp_resid_max_mhz", resid)
    if resid > RESID_MAX_MHZ:
        fails.append(f"residual {resid:.3f} MHz at a band step of the ramp (<= {RESID_MAX_MHZ})")

    # ---- preset phase steps -----------------------------------------------------------------
    worst_1e = 0
    for fcw in (12, 24):
        for s in (0.3, -0.3):
            e = run.errors(res[f"step{fcw}{s:+.1f}"]["trace"], run.STEP_ROW - 1)[run.STEP_ROW - 1:]
            n = response.cycles_to_1e(e, s)
            say(f"step_1e_cycles_fcw{fcw}{'p' if s > 0 else 'm'}", n if n is not None else -1, "{:d}")
            if n is None or n > STEP_1E_CYCLES:
                fails.append(f"FCW {fcw} step {s:+.1f}: error not inside 1/e within {STEP_1E_CYCLES} cycles")
            worst_1e = max(worst_1e, n if n is not None else 10 ** 6)

    # ---- lock window above one TDC step, below the loss threshold --------------------------
    tau_hot = max(p["tau_ps"] * (1 + p["b1"] * (t - t_m) + p["b2"] * (t - t_m) ** 2) for t in (-40, 27, 125))
    step_max = tau_hot * 1e-12 * 24 * run.F_REF
    win = min(max(1 / 8, 3 * step_max), 7 / 32)
    say("lock_window_over_step", win / step_max)
    if not step_max < win < 0.25:
        fails.append("lock window not between one TDC step and 1/4 cycle")

    # ---- pole radius (the linear loop) ----------------------------------------------------
    try:
        import loop_linear
        worst_r, worst_u = 0.0, 0.0
        for a in (ALPHA_NOM * (1 - ALPHA_TOL), ALPHA_NOM * (1 + ALPHA_TOL)):
            for g in (1.0, GEAR):
                worst_r = max(worst_r, loop_linear.closed_loop(a, RHO, DELAY, gear=g).pole_radius())
                worst_u = max(worst_u, loop_linear.closed_loop(a, RHO, DELAY_UNREG, gear=g).pole_radius())
        say("pole_radius_max", worst_r)
        print(f"info: pole radius at the loop delay as built ({DELAY:g} REF cycles) {worst_r:.4f}; "
              f"at {DELAY_UNREG:g} cycles (without the word's second register) {worst_u:.4f}")
        if worst_r > POLE_MAX:
            fails.append(f"pole radius {worst_r:.4f} > {POLE_MAX}")
    except ImportError:
        fails.append("pole radius: model/loop_linear.py is not there")

    # ---- the noise budget's published case ---------------------------------------------------
    try:
        import noise_budget
        say("published_fopt_mhz", noise_budget.published_case())
    except ImportError:
        print("note: model/noise_budget.py is not there: published_fopt_mhz not printed")

    for f in fails:
        print(f"FAIL: {f}")
    say("assert_failures", len(fails), "{:d}")
    say("wall_s", time.time() - wall0, "{:.0f}")
    simgate.say_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
