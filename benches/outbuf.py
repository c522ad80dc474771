#!/usr/bin/env python3
"""outbuf bench: two output buffers (the I and Q positions) into 200 fF.

A 600 MHz pulse (60 ps edges) drives two kit inverters
(sky130_fd_sc_hd__inv_1, about the drive of a div2iq latch output), each
feeding one outbuf through 10 um of wire; each outbuf drives a plain 200 fF
pad load. The first outbuf has a supply source of its own for its power.

Figures: edge_ps (slowest 10-90 % rise or 90-10 % fall of either output over
the last 8 of 12 cycles), power_mw (one outbuf with its pad load, at 600 MHz),
mismatch_rise_ps and mismatch_fall_ps (input-to-output delay of the first
outbuf minus that of the second, mean over the window, for rising and
falling outputs: the I-to-Q delay mismatch that mismatch samples spread),
wall_s. Exits non-zero when ngspice or a measure fails or an input is
missing.
"""

import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import iq      # noqa: E402  (deck and run helpers)
import iqmeas  # noqa: E402
import simgate  # noqa: E402

F_OUT = 600e6
T_OUT = 1.0 / F_OUT
T_STOP = 12 * T_OUT
T_MEAS = 4 * T_OUT


def deck_lines(vdd):
    pw = T_OUT / 2 - iq.T_EDGE
    lines = [
        f"Vin vin 0 PULSE(0 {vdd} 0.2n {iq.T_EDGE:.4g} {iq.T_EDGE:.4g} {pw:.6g} {T_OUT:.6g})",
        "Vddo vddo 0 {vdd}",
        "* drivers: kit inv_1, about the drive of a latch output",
        "Xdra vin 0 0 vdd vdd na sky130_fd_sc_hd__inv_1",
        "Xdrb vin 0 0 vdd vdd nb sky130_fd_sc_hd__inv_1",
        "* wire estimates: 10 um from each driver to its buffer (1.5 fF)",
        "Cwa na 0 1.5f", "Cwb nb 0 1.5f",
        "Xoa na ya vddo 0 outbuf",
        "Xob nb yb vdd 0 outbuf",
        "* pad loads: plain 200 fF",
        "Cpa ya 0 200f", "Cpb yb 0 200f",
    ]
    return lines


def delays(t, a, y, mid, t0, t1, rising_out):
    """Mean delay from the input edge (a falls or rises, outbuf is
    non-inverting) to the next output edge of the same kind."""
    ea = iqmeas.crossings(t, a, mid, rising_out)
    ey = iqmeas.crossings(t, y, mid, rising_out)
    ea = ea[(ea >= t0) & (ea <= t1 - T_OUT / 2)]
    if len(ea) < 2:
        raise ValueError("too few input edges for the delay")
    d = []
    for x in ea:
        nxt = ey[ey > x]
        if len(nxt) == 0 or nxt[0] - x > T_OUT / 2:
            raise ValueError("output edge missing after an input edge")
        d.append(nxt[0] - x)
    return float(np.mean(d))


def main():
    t_wall = time.time()
    vdd = float(iq.env("SIGNOFF_VDD"))
    workdir = iq.env("SIGNOFF_DIR")
    os.makedirs(workdir, exist_ok=True)
    vectors = ["v(na)", "v(nb)", "v(ya)", "v(yb)", "i(vddo)"]
    lines = iq.header_lines("outbuf bench: 600 MHz into 200 fF") + deck_lines(vdd)
    iq.run_ngspice("\n".join(lines + iq.control_lines(T_STOP, "outbuf.txt", vectors)) + "\n",
                   "outbuf", workdir)
    w = iqmeas.load_table(os.path.join(workdir, "outbuf.txt"), vectors)
    t, mid = w["time"], vdd / 2
    if t[-1] < 0.999 * T_STOP:
        raise iq.BenchError("run ended early")
    edges = []
    for y in ("v(ya)", "v(yb)"):
        r, f = iqmeas.edge_times(t, w[y], vdd, T_MEAS, T_STOP)
        edges += [r.max(), f.max()]
        print(f"{y} rise {r.mean() * 1e12:.1f} ps, fall {f.mean() * 1e12:.1f} ps (10-90 %)")
    power = iqmeas.mean_power(t, -w["i(vddo)"], vdd, T_MEAS, T_MEAS + 8 * T_OUT)
    mm = {}
    for kind, rising in (("rise", True), ("fall", False)):
        da = delays(t, w["v(na)"], w["v(ya)"], mid, T_MEAS, T_STOP, rising)
        db = delays(t, w["v(nb)"], w["v(yb)"], mid, T_MEAS, T_STOP, rising)
        print(f"delay to the output {kind}: {da * 1e12:.2f} ps")
        mm[kind] = (da - db) * 1e12
    print(f"edge_ps = {max(edges) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"mismatch_rise_ps = {mm['rise']:.3f}")
    print(f"mismatch_fall_ps = {mm['fall']:.3f}")
    print(f"wall_s = {time.time() - t_wall:.1f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except (iq.BenchError, ValueError) as e:
        print(f"outbuf bench failed: {e}", file=sys.stderr)
        sys.exit(1)
