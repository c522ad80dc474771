"""bias bench: pd-release start-up of the bias, loaded by the DCO (its mirror diodes and
the gates they drive), at this corner; schematic.

pd (shared by bias and DCO) is high through the operating point and falls at T_REL
through its kit buffer, the codes held (dcolib.startup_run, the deck of the DCO's
start-up ramp). The two output currents are read through 0 V sources between the DCO
and the bias. The running DCO puts ripple at its own frequency on the mirror gates, so
each current is taken as its mean over a sliding SMOOTH_S window (several DCO periods)
before the 1 % settling test. Figures:

  settle_us   later of the two output currents' last exit from +-1 % of its final value
  idco_ua     ib_dco current at the end (mean over the last FINAL_S)
  idac_ua     ib_dac current at the end
  power_mw    bias supply plus both output currents at vdd, over the last FINAL_S
  startup_to_1pct_ns  time from pd falling until the DCO's frequency (mean of 8 cycles)
              stays within 1 % of its final value (the last 50 ns): bias and DCO
              together, at the bench's code
  wall_s
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcolib  # noqa: E402
import simgate  # noqa: E402

T_REL = 20e-9        # pd falls here
T_STOP = 400e-9      # a settling to the row's 0.3 us still shows, with its final window
FINAL_S = 50e-9      # final value: mean over the last 50 ns
SMOOTH_S = 10e-9     # sliding mean, >= 4 periods of the slowest band
TOL = 0.01
BAND, FINE = 255, 0  # the slowest code: fewest time steps for the same span
TMAX = 40e-12        # largest step, ~50 a cycle at 0.45 GHz


def sliding_mean(t, x, width):
    """Mean of x over [t - width, t] at each sample (trapezoidal), for t >= t[0] + width;
    returns (t, mean) for those samples."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if len(t) < 3 or t[-1] - t[0] <= width:
        raise ValueError("record shorter than the averaging window")
    cum = np.concatenate([[0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))])
    sel = t >= t[0] + width
    ts = t[sel]
    lo = np.interp(ts - width, t, cum)
    return ts, (cum[sel] - lo) / width


def settle_time(t, x, t_start, final_s, tol):
    """Time from t_start until x stays within tol (relative) of its final value (mean of
    the last final_s). Raises if the final value is not positive, if x never enters the
    band, or if it is outside the band at the end of the record."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    fin = t >= t[-1] - final_s
    if fin.sum() < 5:
        raise ValueError("too few samples in the final window")
    xf = x[fin].mean()
    if not xf > 0:
        raise ValueError(f"final value {xf:.4g} is not positive")
    out = np.abs(x - xf) > tol * xf
    after = t >= t_start
    if not np.any(after):
        raise ValueError("no samples after the start")
    idx = np.where(out & after)[0]
    if len(idx) == 0:
        return 0.0, xf
    last = idx[-1]
    if last >= len(t) - 1 or t[last] >= t[-1] - final_s:
        raise ValueError("not settled inside the record")
    return t[last + 1] - t_start, xf


def startup_figures(t, cols, t_rel):
    """From columns (ib_dco current, ib_dac current, bias supply current) after pd falls
    at t_rel: settle (each output's settling time), settle_s (the later one), idco and
    idac (final values) and i_supply (final mean current drawn from the bias supply)."""
    settle, finals = [], []
    for j in (0, 1):
        ts, xm = sliding_mean(t, cols[:, j], SMOOTH_S)
        s, xf = settle_time(ts, xm, t_rel, FINAL_S, TOL)
        settle.append(s)
        finals.append(xf)
    fin = t >= t[-1] - FINAL_S
    i_supply = -np.trapezoid(cols[fin, 2], t[fin]) / (t[fin][-1] - t[fin][0])
    return {"settle": settle, "settle_s": max(settle), "idco": finals[0], "idac": finals[1],
            "i_supply": i_supply}


def main():
    wall0 = time.time()
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    t, cols, vdd = dcolib.startup_run(out, BAND, FINE, t_rel=T_REL, t_stop=T_STOP, tmax=TMAX, tag="bias")
    fig = startup_figures(t, cols[:, 1:4], T_REL)
    ramp = dcolib.startup_ramp(t, cols[:, 0], vdd / 2, T_REL)
    f_settle = dcolib.startup_settle(ramp, tol=0.01)
    p = vdd * (fig["i_supply"] + fig["idco"] + fig["idac"])
    settle = fig["settle"]
    pre = (t > 2e-9) & (t < T_REL)
    i_off = max(abs(cols[pre, 1]).max(), abs(cols[pre, 2]).max(), abs(cols[pre, 3]).max())
    print(f"corner: {os.environ.get('SIGNOFF_CORNER', '?')}, schematic")
    print(f"pd high: largest output or supply current {i_off * 1e9:.2f} nA")
    print(f"settle: ib_dco {settle[0] * 1e9:.1f} ns, ib_dac {settle[1] * 1e9:.1f} ns")
    print(f"ckv: first whole cycle {ramp[0][0]:.1f} ns after pd falls, final {ramp[-1][1] / 1e9:.4f} GHz "
          f"(band {BAND}, fine {FINE})")
    print(f"settle_us = {fig['settle_s'] * 1e6:.4f}")
    print(f"idco_ua = {fig['idco'] * 1e6:.2f}")
    print(f"idac_ua = {fig['idac'] * 1e6:.3f}")
    print(f"power_mw = {p * 1e3:.4f}")
    print(f"startup_to_1pct_ns = {f_settle:.1f}")
    print(f"wall_s = {time.time() - wall0:.0f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except Exception as e:
        print(f"bias bench failed: {e}", file=sys.stderr)
        sys.exit(1)
