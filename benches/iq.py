#!/usr/bin/env python3
"""I/Q bench: ckbuf + div2iq + four outbufs into 200 fF, 1.2 GHz input.

The DCO clock is a 1.2 GHz pulse (60 ps edges) through two kit inverters
(sky130_fd_sc_hd__inv_2, then __inv_4) onto ckv, which also carries 40 fF
standing for the
other ckv loads of the loop (tdc, retime, counter inputs and the ckv wire;
about 50 fF in all with the ckbuf). The pulse width is set by short runs of
the driver and the ckbuf input so that the duty AT the ckv pin is
SIGNOFF_DCO_DUTY (%); the main run prints the duty it measured there
(in_duty_pct) and fails if that is more than 0.1 % off. Each output drives a
plain 200 fF capacitor standing for the pad load.

Figures (over the last 80 ns of the 180 ns run, after the duty correction
has settled from VC_PRESET): in_duty_pct, spacing_deg (min and max over
rising and falling edges of every cycle), duty_pct (min and max over every I
and Q cycle), wall_s. Exits non-zero when ngspice fails, a measure fails or
an input is missing.

Run from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_DCO_DUTY set (signoff does so).
"""

import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import iqmeas  # noqa: E402
import simgate  # noqa: E402  (ngspice runs start when memory allows)

F_IN = 1.2e9                # DCO frequency of the I/Q rows (600 MHz out)
T_IN = 1.0 / F_IN
T_EDGE = 60e-12             # source edge, 0 to 100 %
T_STOP = 180e-9             # run length
T_MEAS = 100e-9             # measure from here
VC_PRESET = 1.0             # ckbuf's vc at the start, mid of its settled 0.74 to 1.30 V
                            # (corners, input duty 46 to 54 %), and its two duty filters at
                            # vdd/2: the operating point (no clock) leaves all three at rails
TMAX = T_IN / 50            # 50 time steps a cycle
SC_HD = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    """A simulation or a measure that failed."""


def env(name):
    """A required environment variable; missing is a failure."""
    val = os.environ.get(name)
    if val is None or val == "":
        raise BenchError(f"environment variable {name} is not set")
    return val


def std_cells():
    path = os.path.join(env("PDK_ROOT"), SC_HD)
    if not os.path.isfile(path):
        raise BenchError(f"kit standard cells not found: {path}")
    return path


def source_lines(duty_src, vdd):
    """PULSE source with duty duty_src (%) at its mid-swing crossings, and
    the two-inverter kit driver onto ckv with the other loops' 40 fF."""
    high = duty_src / 100.0 * T_IN
    pw = high - T_EDGE      # mid-rise to mid-fall = pw + edge
    return [
        f"Vin vin 0 PULSE(0 {vdd} 0.2n {T_EDGE:.4g} {T_EDGE:.4g} {pw:.6g} {T_IN:.6g})",
        "* driver: kit inv_2 then inv_4, standing for the DCO output stage",
        "Xdrv1 vin 0 0 vdd vdd nd sky130_fd_sc_hd__inv_2",
        "Xdrv2 nd 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_4",
        "* wire estimate: 20 um between the driver stages, 0.15 fF/um",
        "Cwnd nd 0 3f",
        "* other ckv loads of the loop (tdc, retime, counter inputs, 10 fF of wire)",
        "Cckv ckv 0 40f",
    ]


def run_ngspice(deck_text, name, workdir):
    """Write a deck, run ngspice in batch, fail on any error."""
    deck = os.path.join(workdir, name + ".sp")
    log = os.path.join(workdir, name + ".log")
    with open(deck, "w") as f:
        f.write(deck_text)
    proc = simgate.run(["ngspice", "-b", deck], cwd=workdir,
                       capture_output=True, text=True)
    with open(log, "w") as f:
        f.write(proc.stdout + proc.stderr)
    text = (proc.stdout + proc.stderr).lower()
    if proc.returncode != 0 or "error" in text or "aborted" in text:
        raise BenchError(f"ngspice failed on {deck}, see {log}")


def header_lines(title):
    return [
        f"* {title}",
        f'.include "{env("SIGNOFF_HEADER")}"',
        f'.include "{env("SIGNOFF_NETLIST")}"',
        f'.include "{std_cells()}"',
        ".option method=trap",
        "Vdd vdd 0 {vdd}",
    ]


def control_lines(t_stop, table, vectors):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=15",
        "save " + " ".join(vectors),
        f"tran 1p {t_stop:.6g} 0 {TMAX:.4g}",
        f"wrdata {table} " + " ".join(vectors),
        ".endc",
        ".end",
    ]


def calibrate_source(target, vdd, workdir, load_lines):
    """Pulse duty that puts `target` % at the ckv pin: up to three 12 ns runs
    of the driver with its load, correcting the pulse by the duty error
    measured over the last 8 ns each time (the driver's rise/fall imbalance
    is nearly the same at any duty, so one correction lands within 0.02 %)."""
    duty_src = target
    for k in range(3):
        lines = header_lines("ckv duty calibration") + source_lines(duty_src, vdd) + load_lines
        table = f"cal{k}.txt"
        run_ngspice("\n".join(lines + control_lines(12e-9, table, ["v(ckv)"])) + "\n",
                    f"cal{k}", workdir)
        w = iqmeas.load_table(os.path.join(workdir, table), ["v(ckv)"])
        got = iqmeas.mean_duty(w["time"], w["v(ckv)"], vdd / 2, 4e-9, 12e-9)
        if abs(got - target) < 0.02:
            break
        duty_src += target - got
    return duty_src


def dut_lines(vdd):
    """ckbuf, div2iq and four outbufs into 200 fF, with wire estimates; the duty
    correction preset."""
    lines = ["Xckbuf ckv ck ckb vdd 0 ckbuf",
             "* wire estimates: ck, ckb 20 um to the divider (3 fF each)",
             "Cwck ck 0 3f", "Cwckb ckb 0 3f",
             "Xdiv ck ckb i ib q qb vdd 0 div2iq"]
    for n in ("i", "ib", "q", "qb"):
        lines += [f"Xob_{n} {n} y{n} vdd 0 outbuf",
                  f"* pad load of output {n}: plain 200 fF",
                  f"Cpad_{n} y{n} 0 200f"]
    lines.append("* wire estimates: divider outputs 10 um to their buffers (1.5 fF)")
    lines += [f"Cw_{n} {n} 0 1.5f" for n in ("i", "ib", "q", "qb")]
    lines.append(f".ic v(xckbuf.vc)={VC_PRESET:g} v(xckbuf.fa)={vdd / 2:g} v(xckbuf.fb)={vdd / 2:g}")
    return lines


def main():
    t_wall = time.time()
    duty_in = float(env("SIGNOFF_DCO_DUTY"))
    vdd = float(env("SIGNOFF_VDD"))
    workdir = env("SIGNOFF_DIR")
    os.makedirs(workdir, exist_ok=True)
    # calibration load: the ckbuf itself (its input is what ckv sees besides
    # the 40 fF), its outputs on 20 fF standing for the divider
    cal_load = ["Xckbuf ckv ck ckb vdd 0 ckbuf", "Cwck ck 0 20f", "Cwckb ckb 0 20f"]
    duty_src = calibrate_source(duty_in, vdd, workdir, cal_load)
    print(f"source pulse duty: {duty_src:.3f} %")

    vectors = ["v(ckv)", "v(ck)", "v(ckb)", "v(yi)", "v(yq)", "v(yib)", "v(yqb)",
               "v(xckbuf.vc)"]
    lines = (header_lines(f"iq bench: 1.2 GHz at {duty_in} % duty") +
             source_lines(duty_src, vdd) + dut_lines(vdd))
    run_ngspice("\n".join(lines + control_lines(T_STOP, "iq.txt", vectors)) + "\n",
                "iq", workdir)
    w = iqmeas.load_table(os.path.join(workdir, "iq.txt"), vectors)
    t, mid = w["time"], vdd / 2
    if t[-1] < 0.999 * T_STOP:
        raise BenchError("run ended early")
    in_duty = iqmeas.mean_duty(t, w["v(ckv)"], mid, T_MEAS, T_STOP)
    if abs(in_duty - duty_in) > 0.1:
        raise BenchError(f"duty at ckv is {in_duty:.3f} %, not {duty_in} %")
    ck_duty = iqmeas.duty_cycles(t, w["v(ck)"], mid, T_MEAS, T_STOP)
    sp = iqmeas.spacing_deg(t, w["v(yi)"], w["v(yq)"], mid, T_MEAS, T_STOP)
    sp_b = iqmeas.spacing_deg(t, w["v(yib)"], w["v(yqb)"], mid, T_MEAS, T_STOP)
    d_i = iqmeas.duty_cycles(t, w["v(yi)"], mid, T_MEAS, T_STOP)
    d_q = iqmeas.duty_cycles(t, w["v(yq)"], mid, T_MEAS, T_STOP)
    duty = np.concatenate([d_i, d_q])
    print(f"ck duty: {ck_duty.min():.3f} to {ck_duty.max():.3f} %")
    print(f"vc at the end: {w['v(xckbuf.vc)'][-1]:.3f} V")
    print(f"IB to QB spacing: {sp_b.min():.2f} to {sp_b.max():.2f} deg")
    print(f"in_duty_pct = {in_duty:.3f}")
    print(f"spacing_deg = {sp.min():.3f}")
    print(f"spacing_deg = {sp.max():.3f}")
    print(f"duty_pct = {duty.min():.3f}")
    print(f"duty_pct = {duty.max():.3f}")
    print(f"wall_s = {time.time() - t_wall:.1f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as e:
        print(f"iq bench failed: {e}", file=sys.stderr)
        sys.exit(1)
