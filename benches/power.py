#!/usr/bin/env python3
"""The power bench: every analog block as transistors at the FCW 24 codes of
this corner, REF running, the four outputs into 200 fF each; the logic's power
from OpenSTA on its synthesised netlist (flow/logic_power.sh).

Prints analog_mw (mean supply power over the last 100 ns of the run),
logic_mw, total_mw, f_ghz (the DCO frequency it ran at) and wall_s.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "loop"))

import deck      # noqa: E402
import measure   # noqa: E402
import preset    # noqa: E402

FCW, F_REF = 24, 50e6
T_STOP, T_AVG = 250e-9, 100e-9


def logic_power_mw(out):
    """The logic's power from the flow's OpenSTA script; any failure raises."""
    run = subprocess.run(["bash", str(ROOT / "flow/logic_power.sh")], cwd=ROOT, capture_output=True, text=True,
                         env=os.environ | {"LOGIC_POWER_DIR": str(Path(out) / "logic_power")}, timeout=900)
    (Path(out) / "logic_power.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"flow/logic_power.sh failed (exit {run.returncode})")
    m = re.findall(r"^logic_power_mw\s*=\s*([0-9.eE+-]+)\s*$", run.stdout, re.M)
    if len(m) != 1:
        raise RuntimeError("flow/logic_power.sh printed no single logic_power_mw line")
    return float(m[0])


def mean_power(t, i_supply, vdd, t_from):
    """Mean power drawn from the supply between t_from and the end (trapezoidal); the
    current of an ngspice voltage source is negative when it delivers power."""
    import numpy as np
    t, i = np.asarray(t, float), np.asarray(i_supply, float)
    sel = t >= t_from
    if sel.sum() < 10:
        raise ValueError("too few points to average the supply current")
    ts, i_s = t[sel], i[sel]
    return -vdd * np.trapezoid(i_s, ts) / (ts[-1] - ts[0])


def main():
    wall0 = time.time()
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    import dcolib
    f_target = FCW * F_REF
    pick = preset.choose(dcolib.table_near(f_target, out), f_target)
    band, fine = pick["target_band"], int(round(pick["target_fine"]))
    print(f"codes: band {band} fine {fine}")

    b_nodes, f_nodes = deck.bus("band", 8), deck.bus("fine", 10)
    tdc_r, cnt_r = deck.bus("tdc_r", 32), deck.bus("cnt_r", 8)
    L = ["power of every analog block at the FCW 24 codes", f".include {header}", f".include {netlist}",
         f".include {ROOT / 'cells/pll_analog.spice'}", f".include {deck.kit_cells(out)}", ".option method=trap klu",
         ".option rshunt=1e12",   # the two MIMs of a band unit share a plate with no DC path
         # power-up from rest (uic), as in the loop: the whole top's operating point does not converge
         f"vvdd vdd 0 pwl(0 0 2n {vdd})", "vvss vss 0 0",
         # the logic's static outputs through the same kit buffers as in the loop
         f"vcode_hi chi 0 pwl(0 0 2n {vdd})", "vcode_lo clo 0 0"]
    code = {n: (band >> (7 - i)) & 1 for i, n in enumerate(b_nodes)}
    code |= {n: (fine >> (9 - i)) & 1 for i, n in enumerate(f_nodes)}
    code["pd"] = 0
    # buffers draw from their own supply so that the analog power is the blocks' alone
    L.append(f"vvbuf vbuf 0 pwl(0 0 2n {vdd})")
    for n, v in code.items():
        L.append(f"xbuf_{n} {'chi' if v else 'clo'} vss vss vbuf vbuf {n} sky130_fd_sc_hd__buf_2")
    rises = [5e-9 + k * 20e-9 for k in range(int(T_STOP / 20e-9))]
    L.append("vrefsrc refsrc 0 pwl(" + deck.pwl_clock(rises, vdd) + ")")
    L.append(f"vvref vref 0 pwl(0 0 2n {vdd})")
    L.append("xrefdrv refsrc vss vss vref vref ref sky130_fd_sc_hd__clkbuf_4")
    L.append(f"xpll ref pd {' '.join(b_nodes)} {' '.join(f_nodes)} {' '.join(tdc_r)} {' '.join(cnt_r)} "
             "ckv clk_i clk_q clk_ib clk_qb vdd vss pll_analog")
    for n in ("clk_i", "clk_q", "clk_ib", "clk_qb"):
        L.append(f"cpad_{n} {n} 0 200f")
    for n in tdc_r + cnt_r:
        L.append(f"cin_{n} {n} 0 2f")
    L.append(".ic v(xpll.xdco.n1)=0.7")   # a kick to the ring as it powers up
    L += [".control", "set num_threads=1", "save v(ckv) i(vvdd)", f"tran 5p {T_STOP:g} 0 15p uic",
          "wrdata power_waves.txt v(ckv) i(vvdd)", ".endc", ".end"]
    cir = out / "power.cir"
    cir.write_text("\n".join(L) + "\n")
    with open(out / "power.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", str(cir)], cwd=out, stdout=log, stderr=subprocess.STDOUT, timeout=2400)
    if run.returncode != 0:
        sys.exit(f"power: ngspice failed (exit {run.returncode}); see {out / 'power.log'}")
    t, w = measure.read_waves(out / "power_waves.txt", ["ckv", "i"])
    analog = mean_power(t, w["i"], vdd, T_STOP - T_AVG) * 1e3
    f = measure.frequency_at_end(measure.crossings(t, w["ckv"], vdd / 2), T_AVG)
    logic = logic_power_mw(out)
    print(f"f_ghz = {f / 1e9:.4f}")
    print(f"analog_mw = {analog:.3f}")
    print(f"logic_mw = {logic:.3f}")
    print(f"total_mw = {analog + logic:.3f}")
    print(f"wall_s = {time.time() - wall0:.1f}")


if __name__ == "__main__":
    main()
