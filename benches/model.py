#!/usr/bin/env python3
"""The model bench: block runs at this corner, the model's fit, the RTL loop around the
block models in Icarus, and the locked model rows.

1. Block runs (bias, DCO, TDC, retime, counter on transistors through $SIGNOFF_HEADER and
   $SIGNOFF_NETLIST; up to MODEL_JOBS ngspice processes at once, default 3, the longest
   runs first): the DCO (compact view, one run a code) at fine 0 and 1023 on every 16th
   band and band 255, five of them at fine 512 as well and at the two other temperatures
   of -40, 27 and 125 C, the dense band at every segment of the fine DAC (16 codes), the
   check bands at fine 0 and 1023;
   the bank's capacitance at every band (an .ac of the bank alone); the stage delay along
   the TDC's line at all three temperatures (one ngspice run: a rising and a falling ckv
   edge down the line at each), which gives its temperature terms; the start-up after pd
   falls and a fine write (model/blockruns.py); the hand-over offset from a sweep of
   HANDOVER_STEPS steps, whose words give the stage delay at the corner's temperature.
   Each run's seconds are printed as an info line; block_s is the wall time of the block
   runs.
2. model/fit.py turns them into the models' parameter file: the bands between the table
   bands with the period linear in the bank's capacitance (the check bands' largest error
   in fine LSB printed as an info line). The fine DAC's shape is taken as measured, a fall
   included; dac_nonmonotonic_steps counts the dense band's codes where its frequency falls
   (printed, not a row: 0 on the clean design).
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
   spur_dbc from the reference spur's transistor runs (benches/spurlib.py), run with the
   block runs.
Every figure here comes from the model fitted at this corner. Exits non-zero when a
simulation fails.
"""
import argparse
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
import simgate  # noqa: E402
import spurlib    # noqa: E402  (the reference spur's transistor runs)
import fit        # noqa: E402
import response   # noqa: E402
import run        # noqa: E402

FCWS = list(range(12, 25))
TABLE_BANDS = list(range(0, 256, 16)) + [255]   # measured at fine 0 and 1023; the bands between
                                                # from the bank's capacitance
MID_BANDS = (0, 64, 128, 192, 255)    # table bands also at fine 512 (the bow) and at -40 and 125 C
CHECK_BANDS = (8, 100, 247)           # measured at fine 0 and 1023 against the interpolation
DENSE_BAND = 255                      # a mid band, the cheapest to run: the fine DAC's shape
DENSE_CODES = [c for c in fit.KNOTS if c not in (0, 512, fit.FINE_MAX)]   # every segment, with its ends
DENSE_JOBS = 3                        # its codes in this many block runs side by side
DCO_STEPS = 80                        # largest time step a guessed period / this in the DCO's codes
                                      # (75 steps a period): at 44 one cycle's period scattered
                                      # 1 500 ppm (9 LSB) and 3-cycle codes 2 to 5 LSB; band 100
                                      # fine 0 (tt) read 0.667 82, 0.668 53, 0.668 68 and 0.668 74 GHz
                                      # at 44, 89, 133 and 222 steps a period
STEP_STEPS = 50                       # the fine write: time steps a guessed period at most (tt,
                                      # band 64, 256 -> 768: tau_set 1.49 and k_jump 4.50 against
                                      # 1.34 and 5.07 from 100, the kick's (k_jump - 1) tau_set alike)
STEP_HOLD_S = 60e-9                   # after the fine write: one exponential takes the first cycles'
                                      # kick (tt: 0.935 -> 1.418 GHz for a cycle, settled 1.02); the
                                      # overshoot's tail after it, a tenth of the step, decays over
                                      # about 40 ns and is left out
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
ALPHA_NOM, ALPHA_TOL = 0.10, 0.10     # alpha within +-10 % of nominal
RHO = 1.0 / 32
DELAY = 3.0                           # loop delay in REF cycles as built: code from REF k + 2 1/2
INTEG_LAG = 1                         # the integrator a cycle behind the proportional path, as built
BW_FIT_CYCLES = 200                   # cycles of each step response that the bandwidth's fit takes
DELAY_UNREG = 2.0                     # without the word's second register (printed as info)
HANDOVER_STEPS = 4                    # hand-over sweep: offset resolution 1/4 of a ckv period (tt:
                                      # -208.7 ps, 42 s of ngspice; 16 steps -51.8 ps, 297 s). The
                                      # model at -208, -104 and -13 ps: lock_time 4.06, 3.98 and
                                      # 3.84 us, bandwidth at FCW 24 1.436, 1.436 and 1.584 MHz, the
                                      # tracking rows alike
GEAR = 1.5


def _codes(points, out, tag, temp=None, **kw):
    return blockruns.dco_codes(points, out, tag, temp, **kw)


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


SPUR_FIGURES = ("spur_dbc", "update_dbc", "blocks_dbc", "half_fref_dbc")


def block_runs(out, jobs, t_m):
    """Runs every block simulation, the longest first (the hand-over sweep, the TDC's line,
    the fine write, the start-up, the bank); returns the raw results."""
    temps = [t for t in blockruns.TEMPS if abs(t - t_m) > 1]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {}
        sub = lambda k, fn, *a, **kw: futs.__setitem__(k, ex.submit(_timed, fn, *a, **kw))  # noqa: E731
        sub("handover", _handover, out / "handover")
        sub("spur", spurlib.spur_dbc, out / "spur")
        sub("line", _line, out / "tdc_line", [t_m] + temps)
        sub("step", _step, out / "code_step")
        sub("startup", _startup, out / "startup")
        sub("bank", blockruns.bank_cap, out / "bank")
        for i in range(DENSE_JOBS):
            sub(f"dense{i}", _codes, [(DENSE_BAND, c) for c in DENSE_CODES[i::DENSE_JOBS]], out / "dco", "dense",
                steps=DCO_STEPS)
        for b in TABLE_BANDS:
            sub(f"band{b}", _codes, [(b, c) for c in ((0, 512, fit.FINE_MAX) if b in MID_BANDS else (0, fit.FINE_MAX))],
                out / "dco", "table", steps=DCO_STEPS)
        sub("check", _codes, [(b, c) for b in CHECK_BANDS for c in (0, fit.FINE_MAX)], out / "dco", "check",
            steps=DCO_STEPS)
        for t in temps:
            sub(f"temp_{t:g}", _codes, [(b, 512) for b in MID_BANDS], out / "dco", f"temp{t:g}", t,
                window_cycles=TEMP_WINDOW_CYCLES, steps=DCO_STEPS)
        raw, failed = {}, {}
        for k, f in futs.items():
            try:
                raw[k], sec = f.result()
                print(f"info: block run {k}: {sec:.0f} s", flush=True)
            except Exception as e:      # every run is waited for; the caller judges the failures
                failed[k] = e
        return raw, failed, temps


def fit_all(raw, temps, t_m):
    meas, duty = {}, []
    for b in TABLE_BANDS:
        for r in raw[f"band{b}"]:
            meas.setdefault(r["band"], {})[r["fine"]] = r["f_hz"]
            duty.append(r["duty"])
    for b in TABLE_BANDS:
        want = [0, 512, fit.FINE_MAX] if b in MID_BANDS else [0, fit.FINE_MAX]
        if sorted(meas.get(b, {})) != want:
            raise ValueError(f"table band {b} holds fine {sorted(meas.get(b, {}))}, not {want}")
    ends = {b: (m[0], m[fit.FINE_MAX]) for b, m in meas.items()}
    mids = {b: meas[b][512] for b in MID_BANDS}
    shape = {c: meas[DENSE_BAND][c] for c in (0, 512, fit.FINE_MAX)}
    for i in range(DENSE_JOBS):
        shape.update({r["fine"]: r["f_hz"] for r in raw[f"dense{i}"]})
    if sorted(shape) != fit.KNOTS:
        raise ValueError(f"the dense band holds {len(shape)} of the {len(fit.KNOTS)} knots")
    cap = raw["bank"]
    table = fit.band_table(fit.ends_by_cap(ends, cap), mids, {DENSE_BAND: shape})
    checks = {}
    for r in raw["check"]:
        checks.setdefault(r["band"], {})[r["fine"]] = r["f_hz"]
    cap_err = fit.cap_check_lsb(ends, checks, cap)
    cap_errs = {b: fit.cap_check_lsb(ends, {b: pts}, cap)[0] for b, pts in checks.items()}
    f_by_temp = {b: {t_m: mids[b]} for b in MID_BANDS}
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
    falls = fit.shape_falls([shape[c] for c in sorted(shape)])
    p = dict(table=table, dac_falls=falls, cap_err=cap_err, cap_errs=cap_errs, a1=a1, a2=a2, t_meas=t_m, duty=float(np.mean(duty)),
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

    t_b = time.time()
    raw, failed, temps = block_runs(out, jobs, t_m)
    say("block_s", time.time() - t_b, "{:.0f}")
    if "spur" in raw:
        for k in SPUR_FIGURES:
            say(k, raw["spur"][k], "{:.2f}")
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
    e, b, c = p["cap_err"]
    print(f"info: table between its bands (the period a spline in the bank's capacitance): largest error "
          f"{e:+.3f} fine LSB at band {b} fine {c}; by check band "
          + ", ".join(f"{k}: {v:+.3f}" for k, v in sorted(p["cap_errs"].items())))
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
