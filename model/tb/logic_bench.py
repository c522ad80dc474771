#!/usr/bin/env python3
"""The logic's self-checking bench around the loop model: the RTL (pll_logic) closed around
the DCO, TDC, retime and counter models (model/*.sv) in Icarus, on the plants of
model/tb/plants.py (the typical corner's figures, one law bent a case).

    python3 model/tb/logic_bench.py [--rtl DIR] [--out DIR] [--jobs N] [--case NAME ...]

Prints one PASS or FAIL line a check, "failures = N" and "checks = M"; exits non-zero when
a run cannot be built or ends without its output (a check that cannot run is a failure,
never a pass). Cases (the architecture, Logic; the design review's findings in brackets):
  fcw12 fcw16 fcw17 fcw24  cold start to lock within 5 us at the right frequency; fcw16 puts
                           the target just below band 128 (S12)
  rail_ok rail_fail        a DCO reaching FCW 24 only with fine near its rail must lock; one that
                           cannot must end in CAL_FAIL with lock low (R10)
  late_start               bias and ring up 0.3 us late and slow: the same band as a prompt start (R9)
  duty46 duty54            NORM (tau/T_ref) within 2 % at ckv duty 46 and 54 % (R8)
  wrap                     tau/T = 0.072 at FCW 24 (the wrap limit): lock shown and held (R2)
  steps20 steps20_rand     +-20 % non-uniform band steps under a temperature ramp (1.25 ms
                           each way): no hunting, fine in its middle half, lock held, residual
                           <= 1.5 MHz at each step (R3); steps20 with a binary bank's pattern
                           (+20 % to -20 % over the bank, carry errors up to 10 %),
                           steps20_rand with every step drawn in +-20 % (fixed seed)
  step12 step24            +-0.3-cycle REF steps in TRACK from the preset: error inside 1/e of
                           the step within 25 cycles, no slip, lock held (R7)
  pd_locked                pd while locked: IDLE, lock low; pd released: lock again, band kept (S10)
  slip                     a frequency kick that makes the loop slip: lol, then lock again (S10)
  fcw_change               FCW 12 -> 24 -> 17 while locked: lock again at each (S11)
  freeze                   band frozen under a temperature ramp: the band never moves
  refused                  FCW 30 written while locked: err set, nothing else moves; clear
  handover                 the count's boundary a quarter period either side of the TDC's
                           zero at FCW 24: lock, and a +0.3-cycle step without a slip (S2)
  gain_tau                 fine gain 87.5 and 162.5 ppm/LSB, tau 29 and 60 ps: after the
                           calibration the undershoot and 1/e decay of the mean response to
                           eight +-0.3-cycle steps hold to the linear loop as built (S14)
"""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import fit       # noqa: E402
import response  # noqa: E402
import plants    # noqa: E402
import run       # noqa: E402

T_US = run.T_REF * 1e6
LOCK_BUDGET = 250            # 5 us of REF cycles
STEP_1E = 25
ST = run.ST_CODES


def status(tr):
    """(state, err, cal_fail, lol, lock) per traced cycle from STATUS on the register port."""
    r = tr[:, 8].astype(int)
    return r >> 4, (r >> 3) & 1, (r >> 2) & 1, (r >> 1) & 1, r & 1


def f_locked_ok(tr, fcw, n=64):
    """The DCO's mean frequency over the last n traced cycles within 1/(8 n) of a cycle a
    cycle of FCW x 50 MHz (from the phase, independent of the logic)."""
    dph = tr[-n:, 1]
    drift = (dph[-1] - dph[0]) / (n - 1)
    return abs(drift) < 1.0 / (8 * n), drift


class Case:
    def __init__(self, name, vvp, out):
        self.name, self.vvp, self.out = name, vvp, out
        self.checks = []
        self.infos = []

    def check(self, ok, what):
        self.checks.append((bool(ok), f"{self.name}: {what}"))

    def sim(self, cmds, p=None, tag=None):
        return run.simulate(self.vvp, p or plants.params(), cmds, self.out, tag or self.name)


def cold(fcw, extra=(), temp=27.0, lock_cycles=600, after=100):
    return ([f"temp {temp}"] + run.cold_start(fcw) + ["trace 1"] + list(extra)
            + [f"lock {lock_cycles}", f"wait {after}"])


def lock_cycle(tr, t0_row=0):
    lk = status(tr)[4]
    idx = np.where(lk[t0_row:] == 1)[0]
    return int(idx[0]) if len(idx) else None


def lock_held_after(tr, row):
    st, err, cf, lol, lk = status(tr)
    return bool(np.all(lk[row:] == 1) and np.all(lol[row:] == 0))


# ---- cases -------------------------------------------------------------------------------
def c_fcw(c, fcw, p=None):
    r = c.sim(cold(fcw), p)
    tr = r["trace"]
    cyc = r["lock"][0]
    c.check(0 <= cyc <= LOCK_BUDGET, f"cold start to lock in {cyc} cycles ({cyc * T_US:.2f} us; <= 5 us)")
    if cyc >= 0:
        ok, drift = f_locked_ok(tr, fcw)
        c.check(ok, f"DCO at {fcw} x 50 MHz after lock (phase drift {drift:+.5f} cycle a cycle)")
        st = status(tr)[0]
        c.check(st[-1] == ST["TRACK"], f"state TRACK after lock (STATUS state {st[-1]})")
        c.check(lock_held_after(tr, len(tr) - 90), "lock held for 90 cycles after it was shown")
    return r


def c_fcw16(c):
    # the bank scaled so that band 128 at mid code sits 0.5 % above 800 MHz (S12)
    tab = plants.table()
    scale = 800e6 * 1.005 / fit.table_f(tab, 128, 512)
    c_fcw(c, 16, plants.params(table=tab * scale))


def c_rail(c, reach):
    # band 0 at fine 1023 at reach x 1.2 GHz; the fine code for 1.2 GHz near its top rail
    tab = plants.table()
    scale = 1.2e9 * reach / tab[0][-1]
    p = plants.params(table=tab * scale)
    r = c.sim(cold(24), p)
    tr = r["trace"]
    st, err, cf, lol, lk = status(tr)
    if reach > 1:
        c.check(r["lock"][0] >= 0, f"a DCO reaching 1.2 GHz only at fine {np.interp(1.2e9, p['table'][0], fit.KNOTS):.0f}: lock ({r['lock'][0]} cycles)")
        c.check(cf[-1] == 0 and st[-1] != ST["CAL_FAIL"], "no CAL_FAIL")
    else:
        c.check(st[-1] == ST["CAL_FAIL"] and cf[-1] == 1, f"a DCO that cannot reach 1.2 GHz: CAL_FAIL (state {st[-1]}, cal_fail {cf[-1]})")
        c.check(np.all(lk == 0), "lock never shown")


def c_late(c):
    r0 = c.sim(cold(20), tag="late_start_ref")
    p = plants.params(t_start_s=0.3e-6, tau_start_s=0.15e-6)
    r = c.sim(cold(20), p)
    b0, b = r0["trace"][-1, 3], r["trace"][-1, 3]
    c.check(r["lock"][0] >= 0, f"late, slow start (ring from 0.3 us, 0.15 us rise): lock ({r['lock'][0]} cycles)")
    c.check(abs(b - b0) <= 1, f"band {b:.0f} against {b0:.0f} from a prompt start")
    c.check(status(r["trace"])[0][-1] != ST["CAL_FAIL"], "no CAL_FAIL")


def c_duty(c, duty):
    p = plants.params(duty=duty)
    r = c.sim(cold(24, after=10) + ["rd 7", "rd 8"], p)
    rd = dict(r["rd"])
    if 7 not in rd or 8 not in rd:
        c.check(False, "NORM read back")
        return
    norm = rd[7] + 256 * rd[8]
    true = 65536 * p["tau_ps"] * 1e-12 / run.T_REF
    c.check(abs(norm / true - 1) <= 0.02, f"duty {100 * duty:.0f} %: NORM {norm} against tau/T_ref {true:.1f} "
            f"({100 * (norm / true - 1):+.1f} %; within 2 %)")
    c.check(r["lock"][0] >= 0, f"duty {100 * duty:.0f} %: lock ({r['lock'][0]} cycles)")


def c_wrap(c):
    tau = 0.072 / (24 * run.F_REF) * 1e12
    p = plants.params(tau_ps=tau)
    r = c.sim(cold(24, after=1000), p)
    tr = r["trace"]
    k = lock_cycle(tr)
    c.check(k is not None, f"tau/T = 0.072 (tau {tau:.1f} ps) at FCW 24: lock shown")
    if k is not None:
        c.check(lock_held_after(tr, k), "lock held to the end (1000 cycles)")
        e = run.errors(tr, len(tr) - 1)[k:]
        steps = len(set(np.round(tr[k:, 1] % 1.0 / (0.072), 0)))
        c.infos.append(f"{steps} TDC steps visited in lock, |e| <= {np.max(np.abs(e)):.3f}")


def ramp_cmds(fcw, n, frozen=False, p_temp=-40):
    return ([f"temp {p_temp}"] + run.cold_start(fcw) + ["lock 600", "wait 100"]
            + ([f"wr 1 {run.TRACK | run.FREEZE}"] if frozen else [])
            + ["wait 2", "mark pre", f"ramp 125 {n}", f"ramp -40 {n}", "mark ramp"])


def c_steps20(c, pattern):
    p = plants.params(table=plants.table(step_spread=0.2, pattern=pattern))
    for fcw in (12, 24):
        r = c.sim(ramp_cmds(fcw, 25000), p, tag=f"{c.name}_{fcw}")
        m = r["marks"].get("ramp")
        if r["lock"][0] < 0 or m is None:
            c.check(False, f"FCW {fcw}: lock before the ramp")
            continue
        c.check(m["steps"] >= 4, f"FCW {fcw}: the ramp made the band track ({m['steps']} steps, band {m['band_min']}..{m['band_max']})")
        c.check(m["fine_min"] >= 256 and m["fine_max"] <= 767, f"FCW {fcw}: fine in 256..767 ({m['fine_min']}..{m['fine_max']})")
        # a hunting band walks both ways more than the ramp's two legs need
        c.check(m["steps"] <= 2 * (m["band_max"] - m["band_min"]) + 2,
                f"FCW {fcw}: no hunting ({m['steps']} steps over {m['band_max'] - m['band_min']} bands, two legs)")
        c.check(m["lock_falls"] == 0 and m["lol_rises"] == 0 and m["lock_now"] == 1,
                f"FCW {fcw}: lock held (falls {m['lock_falls']}, lol {m['lol_rises']})")
        c.check(m["resid_mhz"] <= 1.5, f"FCW {fcw}: residual at each band step {m['resid_mhz']:.3f} MHz (<= 1.5)")


def preset_cmds(p, fcw, shift, settle=150, n=200):
    band, fine, step = fit.code_for(p["table"], fcw * run.F_REF)
    ppm = fit.fine_gain_ppm(p["table"], band, int(round(fine)))
    return ([f"temp {p['t_meas']}"] + run.preset(fcw, band, fine, p["tau_ps"], ppm, abs(step or 0))
            + [f"wait {settle}", "trace 1", "wait 1", f"shift {shift}", f"wait {n}"])


def c_step(c, fcw):
    p = plants.params()
    for s in (0.3, -0.3):
        r = c.sim(preset_cmds(p, fcw, s), p, tag=f"{c.name}{s:+.1f}")
        tr = r["trace"]
        e = run.errors(tr, run.STEP_ROW - 1)[run.STEP_ROW - 1:]
        n = response.cycles_to_1e(e, s)
        c.check(n is not None and n <= STEP_1E, f"{s:+.1f} cycle: error inside 1/e of the step after {n} cycles (<= {STEP_1E})")
        c.check(abs(e[-1] - e[0]) < 0.125, f"{s:+.1f} cycle: no slip (e back to {e[-1] - e[0]:+.3f} of the start)")
        lk, lol = status(tr)[4], status(tr)[3]
        c.check(np.all(lk[-50:] == 1), f"{s:+.1f} cycle: lock shown over the last 50 cycles")
        c.infos.append(f"{s:+.1f} cycle: lock low for {int(np.sum(lk == 0))} cycles, lol {'raised' if lol.any() else 'not raised'}"
                       f" (|e| > 1/4 for 4 cycles is loss of lock; the step is 0.3)")


def c_pd(c):
    r = c.sim(cold(24, after=50) + ["mark locked", f"wr 1 {run.TRACK | run.PD}", "wait 100", "mark off",
                                     "t0", f"wr 1 {run.TRACK}", "lock 600", "wait 50", "mark again"])
    tr = r["trace"]
    st, err, cf, lol, lk = status(tr)
    m = r["marks"]
    c.check(r["lock"][0] >= 0, "locked before pd")
    off = m.get("off")
    c.check(off is not None and off["lock_now"] == 0, "pd: lock low")
    i_off = len(tr) - m["again"]["cycles"] - 5
    c.check(ST["IDLE"] in set(st[: i_off].tolist()), "pd: IDLE")
    again = r["lock"][1] if len(r["lock"]) > 1 else -1
    c.check(0 <= again <= LOCK_BUDGET, f"pd released: lock again in {again} cycles (<= 5 us)")
    c.check(abs(m["again"]["band_max"] - m["locked"]["band_max"]) <= 1, f"band kept ({m['locked']['band_max']} -> {m['again']['band_max']})")


def c_slip(c):
    r = c.sim(cold(24, after=50) + ["mark locked", "set dco.f_scale 1.02", "wait 20", "set dco.f_scale 1.0",
                                     "t0", "wait 5", "lock 600", "wait 50", "mark after"])
    m = r["marks"]["after"]
    c.check(m["lol_rises"] >= 1 or m["lock_falls"] >= 1, f"a 2 % kick for 20 cycles: lock lost (lol {m['lol_rises']}, falls {m['lock_falls']})")
    c.check(len(r["lock"]) > 1 and r["lock"][1] >= 0 and m["lock_now"] == 1, f"lock again ({r['lock'][1] if len(r['lock']) > 1 else None} cycles)")
    ok, drift = f_locked_ok(r["trace"], 24)
    c.check(ok, f"back at 24 x 50 MHz (drift {drift:+.5f})")


def c_fcw_change(c):
    cmds = cold(12, after=50)
    for f in (24, 17):
        cmds += ["t0", f"wr 0 {f}", "lock 600", "wait 80", f"mark fcw{f}"]
    r = c.sim(cmds)
    locks = r["lock"]
    for i, f in enumerate((12, 24, 17)):
        c.check(len(locks) > i and 0 <= locks[i] <= LOCK_BUDGET, f"FCW {f}: lock in {locks[i] if len(locks) > i else None} cycles")
    ok, drift = f_locked_ok(r["trace"], 17)
    c.check(ok, f"at 17 x 50 MHz at the end (drift {drift:+.5f})")


def c_freeze(c):
    r = c.sim(ramp_cmds(24, 10000, frozen=True))
    m = r["marks"].get("ramp")
    c.check(m is not None and m["band_min"] == m["band_max"], f"band frozen through the ramp ({m and m['band_min']}..{m and m['band_max']})")


def c_refused(c):
    r = c.sim(cold(24, after=20) + ["rd 0", "wr 0 30", "wait 20", "rd 0", "rd 3", "mark refused",
                                     f"wr 1 {run.TRACK | run.CLEAR}", "wait 3", "rd 3"])
    rd = r["rd"]
    vals = [v for a, v in rd]
    if len(vals) != 4:
        c.check(False, "register reads")
        return
    c.check(vals[0] == 24 and vals[1] == 24, f"FCW kept at 24 ({vals[0]} -> {vals[1]})")
    c.check((vals[2] >> 3) & 1 == 1, f"STATUS.err set ({vals[2]:#04x})")
    m = r["marks"]["refused"]
    c.check(m["lock_falls"] == 0 and (vals[2] & 1) == 1, "lock held through the refused write")
    c.check((vals[3] >> 3) & 1 == 0, f"clear: err cleared ({vals[3]:#04x})")


def undershoot_decay(e, s):
    d = (np.asarray(e) - e[0]) / s
    return float(-np.min(d[1:])), response.cycles_to_1e(e, s)


def linear_step(alpha, rho, delay, n, k_jump=1.0, tau_cycles=0.0, integ_lag=0):
    """e[k] after a unit REF phase step at k = 0: the linear loop of model/loop_linear.py
    (PI filter, the code from k + delay - 1/2, the integrator integ_lag cycles behind) with
    the DCO's measured answer to a code step: a step c of the code moves the frequency at
    once by k_jump c, then it settles to c with tau (tau_cycles REF cycles), so the phase it
    gains s cycles after the change is c G(s), G(s) = s - (1 - k_jump) tau (1 - exp(-s/tau)).
    k_jump 1 (or tau 0) is loop_linear's loop."""
    d0 = delay - 0.5

    def G(s):
        s = np.maximum(s, 0.0)
        if tau_cycles <= 0:
            return s
        return s - (1.0 - k_jump) * tau_cycles * (1.0 - np.exp(-s / tau_cycles))

    e, code = np.zeros(n), np.zeros(n)
    integ = phi = 0.0
    for k in range(n):
        if k > 0:
            dc = np.diff(np.concatenate([[0.0], code[:k]]))        # code changes, at j + d0
            t = np.arange(k) + d0
            phi += float(np.sum(dc * (G(k - t) - G(k - 1 - t))))
        e[k] = 1.0 - phi
        code[k] = integ + alpha * e[k]
        j = k - integ_lag
        integ += alpha * rho * (e[j] if j >= 0 else 0.0)
    return e


# the loop as built: code from REF k + 2 1/2 (the word's pipeline register), the
# integrator a cycle behind the proportional path (pi_filter)
DELAY_BUILT, INTEG_LAG_BUILT = 3.0, 1


def linear_bounds(alpha=0.10, tol=0.10, rho=1 / 32, delay=DELAY_BUILT, integ_lag=INTEG_LAG_BUILT,
                  k_jump=1.0, tau_set_s=0.0, n=300):
    """(undershoot range, 1/e-cycle range) of the linear loop over alpha +-tol, with the DCO's
    code-step answer (k_jump, tau_set_s)."""
    u, k = [], []
    for a in (alpha * (1 - tol), alpha, alpha * (1 + tol)):
        e = np.concatenate([[0.0], linear_step(a, rho, delay, n, k_jump, tau_set_s * run.F_REF, integ_lag)]) * 0.3
        x = undershoot_decay(e, 0.3)
        u.append(x[0])
        k.append(x[1])
    return (min(u), max(u)), (min(k), max(k))


GT_STEPS = 8          # gain_tau: steps averaged (+0.3, -0.3, ...), 200 cycles each


def gt_wait(i):
    """Cycles waited before gain_tau's step i: 0 in a pair, i/2 before pair i/2 (the
    instants move a cycle from pair to pair)."""
    return i // 2 if i % 2 == 0 else 0


def gt_rows(n_rows, n_steps=GT_STEPS, after=200):
    """The trace row before each of gain_tau's steps, from the end of a trace of n_rows: each
    step takes after + 1 rows (the shift's cycle, then after), gt_wait(i) rows before it.
    Raises when the trace is too short to hold them."""
    rows, end = [], n_rows
    for i in reversed(range(n_steps)):
        rows.append(end - (after + 1))
        end -= after + 1 + gt_wait(i)
    if end < 1:
        raise ValueError(f"a trace of {n_rows} rows cannot hold {n_steps} steps of {after} cycles")
    return rows[::-1]


def c_gain_tau(c):
    # The RTL loop's response to one step moves with the instant of the step against the
    # TDC's quantisation (nominal plant: undershoot 0.185 to 0.273 over four instants), so
    # the mean of GT_STEPS steps at instants a cycle apart is compared, with the linear loop
    # as built and the plant's DCO code-step answer.
    p0 = plants.params()
    (u_lo, u_hi), (k_lo, k_hi) = linear_bounds(k_jump=p0["k_jump"], tau_set_s=p0["tau_set_s"])
    # allowances: one cycle of decay and 0.05 of the step for the TDC's quantisation
    k_lo, k_hi, u_lo, u_hi = k_lo - 1, k_hi + 1, u_lo - 0.05, u_hi + 0.05
    for name, ppm_scale, tau in (("nominal", 1.0, 40.6), ("g87", 87.5 / 130, 40.6), ("g162", 162.5 / 130, 40.6),
                                 ("t29", 1.0, 29.0), ("t60", 1.0, 60.0)):
        tab = plants.table()
        mid = tab[:, [fit.KNOTS.index(512)]]
        p = plants.params(table=mid + (tab - mid) * ppm_scale, tau_ps=tau)
        cmds = cold(24, after=200)
        for i in range(GT_STEPS):
            cmds += ([f"wait {gt_wait(i)}"] if gt_wait(i) else []) + [f"shift {0.3 if i % 2 == 0 else -0.3}",
                                                                     "wait 200"]
        r = c.sim(cmds, p, tag=f"gain_tau_{name}")
        tr = r["trace"]
        if r["lock"][0] < 0:
            c.check(False, f"{name}: lock before the steps")
            continue
        d = []
        for i, k0 in enumerate(gt_rows(len(tr))):
            s = 0.3 if i % 2 == 0 else -0.3
            e = run.errors(tr, k0)[k0:k0 + 201]      # the row before the step, then 200 after it
            d.append((e - e[0]) / s)
        mean = np.mean(d, axis=0) * 0.3
        u, k = undershoot_decay(mean, 0.3)
        c.check(k is not None and k_lo <= k <= k_hi,
                f"{name}: 1/e decay of the mean of {GT_STEPS} steps in {k} cycles; the linear loop as built at alpha 0.10 +-10 %: {k_lo}..{k_hi}")
        c.check(u_lo <= u <= u_hi,
                f"{name}: undershoot of the mean of {GT_STEPS} steps {u:.3f}; the linear loop as built: {u_lo:.3f}..{u_hi:.3f}")


def c_handover(c):
    # the count's boundary a quarter period (at 1.2 GHz) either side of the TDC's zero (S2)
    for off in (-208.0, 208.0):
        p = plants.params(offset_ps=off)
        r = c.sim(cold(24, after=100) + ["shift 0.3", "wait 100"], p, tag=f"handover{off:+.0f}")
        tr = r["trace"]
        c.check(r["lock"][0] >= 0, f"offset {off:+.0f} ps: lock ({r['lock'][0]} cycles)")
        n = len(tr)
        e = run.errors(tr, n - 101)[n - 101:]
        c.check(abs(e[-1] - e[0]) < 0.125 and status(tr)[4][-1] == 1,
                f"offset {off:+.0f} ps: a +0.3-cycle step settles without a slip (e {e[-1] - e[0]:+.3f}), lock at the end")


CASES = {
    "fcw12": lambda c: c_fcw(c, 12), "fcw16": c_fcw16, "fcw17": lambda c: c_fcw(c, 17),
    "fcw24": lambda c: c_fcw(c, 24), "rail_ok": lambda c: c_rail(c, 1.01),
    "rail_fail": lambda c: c_rail(c, 0.97), "late_start": c_late,
    "duty46": lambda c: c_duty(c, 0.46), "duty54": lambda c: c_duty(c, 0.54), "wrap": c_wrap,
    "steps20": lambda c: c_steps20(c, "bank"), "steps20_rand": lambda c: c_steps20(c, "random"), "step12": lambda c: c_step(c, 12), "step24": lambda c: c_step(c, 24),
    "pd_locked": c_pd, "slip": c_slip, "fcw_change": c_fcw_change, "freeze": c_freeze,
    "refused": c_refused, "gain_tau": c_gain_tau, "handover": c_handover,
}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", default=str(ROOT / "rtl"))
    ap.add_argument("--out", default=str(ROOT / "build" / "logic_model"))
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--case", nargs="*", default=list(CASES))
    args = ap.parse_args(argv)
    out = Path(args.out).resolve()
    unknown = [n for n in args.case if n not in CASES]
    if unknown:
        sys.exit(f"logic bench: unknown case {unknown}")
    try:
        vvp = run.build(args.rtl, out)
    except Exception as e:
        print(f"FAIL: the RTL with the models does not build: {e}")
        print("failures = 1")
        return 1

    def one(name):
        c = Case(name, vvp, out)
        try:
            CASES[name](c)
        except Exception as e:          # a run that fails is a failed check, never a pass
            c.check(False, f"the case did not run: {e}")
        if not c.checks:
            c.check(False, "the case made no check")
        return c

    with ThreadPoolExecutor(max_workers=args.jobs) as ex:
        cases = list(ex.map(one, args.case))
    n_fail = n = 0
    for c in cases:
        for what in c.infos:
            print(f"info: {c.name}: {what}")
        for ok, what in c.checks:
            n += 1
            n_fail += not ok
            print(f"{'PASS' if ok else 'FAIL'}: {what}")
    print(f"failures = {n_fail}")
    print(f"checks = {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
