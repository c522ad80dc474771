#!/usr/bin/env python3
"""The loop bench: the closed loop at FCW 24 with the logic acting, in ngspice.

1. Measures the DCO at this corner (bias and DCO transistors, through
   $SIGNOFF_HEADER and $SIGNOFF_NETLIST) to find the band and fine code for
   FCW 24 and the band step there, and the TDC's stage delay for tau/T.
2. Presets them through the register port, in a band where the coarse tracking
   loop must step at once (preset.py), and enters TRACK.
3. Shifts REF by +0.3 DCO cycle once the loop has parked the edge at its lock
   point (6 cycles after it closes), and runs the whole loop
   (every analog block as transistors, the RTL in d_cosim, its outputs through
   kit buffers) to 1 us.
4. Prints: locked (1 only when lock is indicated after the shift and |e| stays
   inside the lock window from then to the end), the cycle of lock, the band
   steps the coarse loop made, the settling of the step, and wall times.

With --behavioural it runs the same loop on behavioural DCO, TDC, retime and
counter (make loop-behav), where the plan's DCO law stands in for step 1.
"""
import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import deck      # noqa: E402
import measure   # noqa: E402
import preset    # noqa: E402

FCW = 24
F_REF = 50e6
N_CYCLES = 50                 # 1 us of REF
WRITE_CYCLE, RESET_CYCLES = 1, 1
SHIFT_AFTER_RUN = 6           # REF shifted this many cycles after the loop closes (the lock point is
                              # reached first, so the step does not cross the TDC wrap: finding R7)
PHASE_STEP = 0.3              # DCO cycles


def behavioural_table(f_target):
    """The behavioural DCO's law (behav_dco.spice) at the bands around the target."""
    f_top, r, kappa = 1.7e9, (1.7 / 0.55 - 1) / 255, 1.4e-4
    table = {}
    for b in range(256):
        f0 = f_top / (1 + r * b)
        table[b] = {c: f0 * (1 + kappa * (c - 512)) * (1 - float(os.environ.get("FERR", "0"))) for c in (0, 1023)}
    return table, 38.0


def transistor_table(f_target, out, tau_ps=None):
    """The DCO and TDC measured at this corner (dcolib, tdclib)."""
    import dcolib
    import tdclib
    table = dcolib.table_near(f_target, out)
    if tau_ps is None:
        tau_ps = tdclib.tau_ps(f_target, out)
    return table, tau_ps


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--behavioural", action="store_true")
    ap.add_argument("--minutes", type=float, default=85.0, help="ngspice time-out")
    ap.add_argument("--tau-ps", type=float, help="take this TDC stage delay instead of measuring it")
    ap.add_argument("--ref-t0-ns", type=float, default=5.0, help="first REF edge (moves the starting phase)")
    args = ap.parse_args(argv)
    wall0 = time.time()
    out = Path(os.environ.get("SIGNOFF_DIR") or "build/loop").resolve()
    out.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not Path(header).is_file():
        if args.behavioural:
            header = out / "header.spice"
            kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
            header.write_text(f".lib {kit} tt\n.temp 27\n.param vdd={vdd}\n")
        else:
            sys.exit("loop: no $SIGNOFF_HEADER (run it through signoff)")
    if not args.behavioural and (not netlist or not Path(netlist).is_file()):
        sys.exit("loop: no $SIGNOFF_NETLIST (run it through signoff)")

    f_target = FCW * F_REF
    t_char = time.time()
    table, tau_ps = (behavioural_table(f_target) if args.behavioural else transistor_table(f_target, out, args.tau_ps))
    pick = preset.choose(table, f_target)
    norm = int(round(4096 * tau_ps * 1e-12 * f_target))
    char_s = time.time() - t_char
    print(f"preset: band {pick['band']} fine {pick['fine']} step {pick['step']} LSB; "
          f"target band {pick['target_band']} fine {pick['target_fine']:.0f}; tau {tau_ps:.1f} ps, norm {norm}")

    writes = deck.preset_writes(FCW, pick["band"], pick["fine"], norm, min(255, pick["step"]))
    # the CTRL write is sampled at start_cycle (preset), the loop stays open one more edge
    # (the counts still span the old codes) and closes at start_cycle + 2
    start_cycle = WRITE_CYCLE + len(writes) - 1
    shift_cycle = start_cycle + 2 + SHIFT_AFTER_RUN
    rises = deck.ref_edges(N_CYCLES, shift_cycle, PHASE_STEP / f_target, t0=args.ref_t0_ns * 1e-9)
    t_stop = rises[-1] + 15e-9
    trace_e, trace_state = "u_logic.e", "u_logic.state"
    vvp = deck.build_vvp(out, args.behavioural, trace_e, trace_state)
    cir = deck.write_deck(out / "loop.cir", behavioural=args.behavioural, header=header, netlist=netlist,
                          vvp=vvp, writes=writes, rises=rises, t_stop=t_stop, vdd=vdd, tau_ps=tau_ps,
                          write_cycle=WRITE_CYCLE, reset_cycles=RESET_CYCLES)
    t_sim = time.time()
    with open(out / "loop.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", str(cir)], cwd=out, stdout=log, stderr=subprocess.STDOUT,
                             timeout=args.minutes * 60)
    sim_s = time.time() - t_sim
    text = (out / "loop.log").read_text(errors="replace")
    if run.returncode != 0 or "fatal" in text.lower():
        sys.exit(f"loop: ngspice failed (exit {run.returncode}); see {out / 'loop.log'}")

    tr = measure.read_trace(out / "loop_trace.txt")
    t_ps = tr["t_ps"]
    # trace rows are REF rising edges; index them by REF cycle
    k_of = [min(range(len(rises)), key=lambda k: abs(rises[k] * 1e12 - t)) for t in t_ps]
    st_track = deck.state_code("ST_TRACK")
    first_track = next((i for i, s in enumerate(tr["state"]) if s == st_track), None)
    if first_track is None:
        sys.exit("loop: the logic never entered TRACK")
    shift_row = next(i for i, k in enumerate(k_of) if k >= shift_cycle)
    window = measure.lock_window_q8(norm)
    locked, lock_row, worst = measure.judge_lock(tr, window, shift_row)
    band_steps = int(sum(1 for a, b in zip(tr["band"][first_track:], tr["band"][first_track + 1:]) if a != b))
    settle = measure.settle_cycles(tr["e_q8"], shift_row, window)
    e_after = tr["e_q8"][shift_row:shift_row + 12] / 256.0

    t, w = measure.read_waves(out / "waves.txt", ["ref", "ckv", "lock"])
    ckv_r = measure.crossings(t, w["ckv"], vdd / 2, rising=True)
    f_end = measure.frequency_at_end(ckv_r, 100e-9)

    with open(out / "loop_summary.txt", "w") as s:
        s.write(" ".join(f"{x:.4f}" for x in e_after) + "\n")
    print(f"locked = {locked}")
    print(f"lock_cycle = {int(k_of[lock_row]) if lock_row is not None else -1}")
    print(f"shift_cycle = {shift_cycle}")
    print(f"band_steps = {band_steps}")
    print(f"band_steps_expected = {pick['band_step_expected']}")
    print(f"settle_cycles = {settle if settle is not None else -1}")
    print(f"e_peak_cycles = {float(max(abs(e_after.min()), abs(e_after.max()))):.4f}")
    print(f"e_after_lock_max_cycles = {worst if worst is not None else -1}")
    print(f"f_end_ghz = {f_end / 1e9:.5f}")
    print(f"fine_end = {int(tr['fine'][-1])}")
    print(f"band_end = {int(tr['band'][-1])}")
    print(f"sim_us = {t_stop * 1e6:.3f}")
    print(f"char_s = {char_s:.1f}")
    print(f"sim_s = {sim_s:.1f}")
    print(f"wall_s = {time.time() - wall0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
