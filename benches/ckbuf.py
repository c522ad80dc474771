#!/usr/bin/env python3
"""ckbuf bench: the complementary clock buffer with its duty correction.

The source and driver are those of the I/Q bench (1.2 GHz pulse through a
kit inv_2 and inv_4 onto ckv with 40 fF of other loop loads; pulse width set
so that the duty at ckv is SIGNOFF_DCO_DUTY). ck and ckb drive the next
stage, the real div2iq, whose four outputs carry 6 fF each (an outbuf input
and its wire). The ckbuf has a supply source of its own for its power.

Figures: ck_duty_pct (mean over the last 80 ns of a 250 ns run), skew_ps
(largest |t(ckb edge) - t(ck opposite edge)| at vdd/2 over that window),
settle_us (from the first input edge until every later ck cycle stays at
49 to 51 % duty), power_mw (ckbuf alone, last 80 ns), wall_s. Exits non-zero
when ngspice or a measure fails, an input is missing, or the duty has not
settled by the end of the run.
"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import iq      # noqa: E402  (source, driver, deck and run helpers)
import iqmeas  # noqa: E402
import simgate  # noqa: E402

T_START = 0.2e-9    # first input edge of the pulse source
T_STOP = 250e-9     # a settling to the row's 0.15 us still shows before the window
T_MEAS = 170e-9


def dut_lines():
    return [
        "Vddck vddck 0 {vdd}",
        "Xckbuf ckv ck ckb vddck 0 ckbuf",
        "* wire estimates: ck, ckb 20 um to the divider (3 fF each)",
        "Cwck ck 0 3f", "Cwckb ckb 0 3f",
        "Xdiv ck ckb i ib q qb vdd 0 div2iq",
        "* each divider output: an outbuf input (4 fF) and 10 um of wire",
        "Ci i 0 6f", "Cib ib 0 6f", "Cq q 0 6f", "Cqb qb 0 6f",
    ]


def main():
    t_wall = time.time()
    duty_in = float(iq.env("SIGNOFF_DCO_DUTY"))
    vdd = float(iq.env("SIGNOFF_VDD"))
    workdir = iq.env("SIGNOFF_DIR")
    os.makedirs(workdir, exist_ok=True)
    cal_load = ["Xckbuf ckv ck ckb vdd 0 ckbuf", "Cwck ck 0 20f", "Cwckb ckb 0 20f"]
    duty_src = iq.calibrate_source(duty_in, vdd, workdir, cal_load)
    vectors = ["v(ckv)", "v(ck)", "v(ckb)", "i(vddck)"]
    lines = (iq.header_lines(f"ckbuf bench: 1.2 GHz at {duty_in} % duty") +
             iq.source_lines(duty_src, vdd) + dut_lines())
    iq.run_ngspice("\n".join(lines + iq.control_lines(T_STOP, "ckbuf.txt", vectors)) + "\n",
                   "ckbuf", workdir)
    w = iqmeas.load_table(os.path.join(workdir, "ckbuf.txt"), vectors)
    t, mid = w["time"], vdd / 2
    if t[-1] < 0.999 * T_STOP:
        raise iq.BenchError("run ended early")
    t0, t1 = T_MEAS, T_STOP
    in_duty = iqmeas.mean_duty(t, w["v(ckv)"], mid, t0, t1)
    if abs(in_duty - duty_in) > 0.1:
        raise iq.BenchError(f"duty at ckv is {in_duty:.3f} %, not {duty_in} %")
    ck_duty = iqmeas.mean_duty(t, w["v(ck)"], mid, t0, t1)
    sk = iqmeas.skew(t, w["v(ck)"], w["v(ckb)"], mid, t0, t1)
    power = iqmeas.mean_power(t, -w["i(vddck)"], vdd, t0, t1)
    print(f"input duty at ckv: {in_duty:.3f} %")
    for name, e in (("ck rising, ckb falling", True), ("ck falling, ckb rising", False)):
        s = iqmeas.skew(t, w["v(ck)"], w["v(ckb)"], mid, t0, t1, edges=(e,)) * 1e12
        print(f"skew at {name} (ckb minus ck): {s.min():.2f} to {s.max():.2f} ps")
    print(f"ck_duty_pct = {ck_duty:.3f}")
    print(f"skew_ps = {abs(sk).max() * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    try:
        settle = iqmeas.settle_time(t, w["v(ck)"], mid, 49.0, 51.0, T_START)
    except ValueError as e:
        print(f"wall_s = {time.time() - t_wall:.1f}")
        raise iq.BenchError(f"settle time: {e}") from e
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"wall_s = {time.time() - t_wall:.1f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except (iq.BenchError, ValueError) as e:
        print(f"ckbuf bench failed: {e}", file=sys.stderr)
        sys.exit(1)
