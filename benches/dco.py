import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcolib  # noqa: E402
import simgate  # noqa: E402

F_REF = 50e6
F_HI, F_LO = 24 * F_REF, 12 * F_REF
FINES = (0, 256, 768, 1023)
W25, W75 = 256, 768
ROW_RUNS = ((16, 32, 48), (64, 80, 96, 112, 128), tuple(range(144, 241, 16)))   # band 0: END_RUNS
END_RUNS = ((0, 1), (254, 255))
STEP_FINE = 512
CARRIES = range(1, 16)                  # 16k - 1 <-> 16k
COLUMNS = (132, 131, 130, 129, 128)     # row 8, columns 4 down to 0
INCR = (307, 410, 512, 614, 716)
DV = 0.1                                # pushing: vdd -+ 50 mV
RANGE_TEMPS = (-40.0, 125.0)            # the window at both ends of the temperature range
RANGE_VDDS = (1.71, 1.89)               # and at both ends of the supply, the corner's process
STEP_START_S = 15e-9                    # unit steps, fine and pushing runs: kick to the first
                                        # code (their figures are ratios of codes measured
                                        # alike, or a table that the checks correct)
ROW_START_S = 10e-9                     # rows: the same for steps of 16 units (5 % and more)
RATIO_STEPS = 32                        # rows and unit steps: steps a cycle (ratios of codes
                                        # of one run; the end bands, fine, checks and code step
                                        # keep dcolib's 40)
STEP_SEG_S = 40e-9                      # code step: before the fine write, and each band segment
                                        # (a band write settles to one LSB within 8 ns)
FINE_SEG_S = 360e-9                     # code step: after the fine write (to one LSB in 239 ns, tt)
WORKERS = 2                             # ngspice runs side by side (simgate holds them to the cores)


def sweep_runs():
    """(rows, ends, units): lists of runs, each a list of (band, fine) in the order held.
    rows: every 16th band but 0 at each sweep fine code, bands rising; ends: the end bands at
    each; units: at STEP_FINE, each carry down (16k, then 16k - 1), then the columns."""
    rows = [[(b, f) for b in bands] for f in FINES for bands in ROW_RUNS]
    ends = [[(b, f) for b in bands] for f in FINES for bands in END_RUNS]
    units = [[(16 * k, STEP_FINE), (16 * k - 1, STEP_FINE)] for k in CARRIES] + [[(b, STEP_FINE) for b in COLUMNS]]
    return rows, ends, units


def range_points(out):
    """The fastest band at fine 75 % and the slowest at fine 25 % at RANGE_TEMPS x RANGE_VDDS:
    [(temp, vdd, f at (0, W75), f at (255, W25))], one folder a point (its own header)."""
    res = []
    for temp in RANGE_TEMPS:
        for v in RANGE_VDDS:
            runs = dcolib.simulate_runs([[(0, W75)], [(dcolib.BANDS - 1, W25)]], out / f"range_T{temp:g}_V{v:g}",
                                        tag="dco_range", temp=temp, vdd=v, cycles=3, window_cycles=8)
            res.append((temp, v, runs[0][0]["f_hz"], runs[1][0]["f_hz"]))
    return res


def code_step_run(out, band, fine=W25, bit=9):
    """Fine fine -> fine + 2^bit, then band -> band + 1 -> band, every line through CODE_R
    (the settling is the DAC's gate line's and the bank's, not the lines'); dcolib.step_settling's dict."""
    hi = fine | (1 << bit)
    t1 = dcolib.START_S + STEP_SEG_S
    t2 = t1 + FINE_SEG_S
    seq = [(0.0, band, fine), (t1, band, hi), (t2, band + 1, hi), (t2 + STEP_SEG_S, band, hi)]
    t_end = t2 + 2 * STEP_SEG_S
    header, netlist, vdd = dcolib.corner_env()
    kit = dcolib.kit_cells(out)
    wave = out / "dco_step_wave.txt"
    make = lambda tm, tight: dcolib.deck(header, netlist, kit, vdd, [(t, b) for t, b, _ in seq],  # noqa: E731
                                         [(t, f) for t, _, f in seq], [(0.0, 0)], (tm * 5, t_end, tm),
                                         (str(wave), [dcolib.RING_NODE]), drivers=False, tight=tight,
                                         title="code step", view=out / "dco_step_dco.spice")
    dcolib.run_tran(make, dcolib.period_guess(band) / dcolib.STEPS_PER_CYCLE, out, "dco_step")
    t, cols = dcolib.read_wave(wave, 1)
    s, p = dcolib.per_cycle(t, cols[:, 0], dcolib.RING_LEVEL * vdd)
    bounds = [t1, t2, t2 + STEP_SEG_S, t_end]
    return dcolib.step_settling(s, p, bounds, hi - fine)


def main():
    wall0 = time.time()
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])

    rows, ends, units = sweep_runs()
    res = dcolib.simulate_runs(rows + ends + units, out, tag="dco_sweep", workers=WORKERS,
                               start_s=[ROW_START_S] * len(rows) + [dcolib.START_S] * len(ends)
                               + [STEP_START_S] * len(units),
                               steps=[RATIO_STEPS] * len(rows) + [dcolib.STEPS_PER_CYCLE] * len(ends)
                               + [RATIO_STEPS] * len(units))
    sweep, steps = res[:len(rows) + len(ends)], res[len(rows) + len(ends):]
    swept = {(r["band"], r["fine"]): r for run in sweep for r in run}
    f_sw = {k: r["f_hz"] for k, r in swept.items()}
    f_all = dict(f_sw)
    f_all.update({(r["band"], r["fine"]): r["f_hz"] for run in steps for r in run})
    table = dcolib.table_between(f_sw)
    b_hi, _ = dcolib.table_code(F_HI, table)
    b_hi = min(b_hi, dcolib.BANDS - 2)

    def fine_jobs():
        incr = dcolib.simulate_runs([[(b_hi, c)] for c in INCR], out, tag="dco_fine", cycles=8,
                                    start_s=STEP_START_S)
        pts = {r[0]["fine"]: r[0]["f_hz"] for r in incr}
        gains, mean, dev = dcolib.incremental_gain(pts)
        hi = dcolib.code_for(F_HI, out, {b_hi: {**table[b_hi], **pts}}, tag="dco_code_hi", lsb_hz=mean)
        push = [dcolib.simulate_runs([[(hi["band"], hi["fine"])]], out, tag=f"dco_push{n}", cycles=8,
                                     start_s=STEP_START_S, vdd=vdd + d)[0][0] for n, d in enumerate((-DV / 2, DV / 2))]
        return pts, gains, dev, hi, push

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        job_fine = pool.submit(fine_jobs)
        job_lo = pool.submit(dcolib.code_for, F_LO, out, table, "dco_code_lo")
        job_step = pool.submit(code_step_run, out, b_hi)
        job_range = pool.submit(range_points, out)
        pts, gains, dev, hi, (p_lo, p_hi) = job_fine.result()
        rng = job_range.result()
        lo = job_lo.result()
        st = job_step.result()

    nonmono = dcolib.monotonic_fails(f_all)
    sof, sof_band, sof_fine = dcolib.step_over_fine(f_all)
    ppm = dcolib.chord_ppm(f_sw, W25, W75)
    duties = [100 * r["duty"] for run in sweep + steps for r in run]
    headroom = vdd - swept[(0, 1023)]["vr_v"]
    err_lsb = max(abs(hi["err_lsb"]), abs(lo["err_lsb"]))
    err_ppm = max(abs(hi["err_ppm"]), abs(lo["err_ppm"]))
    drift = max(abs(hi["drift_ppm"]), abs(lo["drift_ppm"]))
    settled = int(st["settle_band_table_ns"] <= dcolib.BAND_SETTLE_S * 1e9 and drift <= dcolib.TABLE_TOL * 1e6)

    with open(out / "dco_table.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band"] + [f"f_fine{c}_ghz" for c in FINES] + [f"duty_fine{c}_pct" for c in FINES])
        for b in sorted({k[0] for k in swept}):
            w.writerow([b] + [f"{swept[(b, c)]['f_hz'] / 1e9:.6f}" for c in FINES]
                       + [f"{100 * swept[(b, c)]['duty']:.2f}" for c in FINES])

    print(f"corner: {os.environ.get('SIGNOFF_CORNER', '?')}, schematic with estimated wire loads, compact view")
    for fine, b0, b1, rel in dcolib.band_steps(f_all):
        if b1 == b0 + 1:
            print(f"unit step fine {fine:4d}: band {b0:3d} -> {b1:3d}: {100 * rel:+.3f} %")
    print(f"largest step over fine range: band {sof_band} to {sof_band + 1} at fine {sof_fine}")
    print(f"1.2 GHz band {b_hi}: " + ", ".join(f"fine {c} {f / 1e9:.6f}" for c, f in sorted(pts.items()))
          + " GHz; incremental gains " + ", ".join(f"{g / 1e3:.1f}" for g in gains) + " kHz/LSB")
    for name, r, t in (("1.2 GHz", hi, F_HI), ("0.6 GHz", lo, F_LO)):
        print(f"{name} code: band {r['band']} fine {r['fine']}, own run {r['f_hz'] / 1e9:.6f} GHz "
              f"({r['err_ppm']:+.1f} ppm, {r['err_lsb']:+.2f} LSB of {r['lsb_hz'] / 1e3:.1f} kHz) after "
              f"{r['checks']} check(s), the table line's code {r['first_err_lsb']:+.2f} LSB; early window "
              f"{r['drift_ppm']:+.1f} ppm from it")
    print(f"pushing at band {hi['band']} fine {hi['fine']}: {p_lo['f_hz'] / 1e9:.6f} GHz at "
          f"{vdd - DV / 2:.3f} V, {p_hi['f_hz'] / 1e9:.6f} GHz at {vdd + DV / 2:.3f} V")
    for name, s_ns, fa, fb in st["steps"]:
        print(f"code step {name} at band {b_hi}: {fa / 1e9:.5f} -> {fb / 1e9:.5f} GHz, "
              f"settled to one LSB ({st['lsb_hz'] / 1e3:.1f} kHz) in {s_ns:.1f} ns")
    print(f"holds: {dcolib.START_S * 1e9:.0f} ns after the kick, {dcolib.BAND_SETTLE_S * 1e9:.0f} ns after a "
          f"band write; band writes settle to {dcolib.TABLE_TOL * 1e6:.0f} ppm in {st['settle_band_table_ns']:.1f} ns")
    for temp, v, f_top, f_bot in rng:
        print(f"{temp:+5.0f} C, {v:.2f} V: band 0 fine {W75} {f_top / 1e9:.4f} GHz, band 255 fine {W25} "
              f"{f_bot / 1e9:.4f} GHz")
    print(f"fmin_ghz = {f_sw[(255, 0)] / 1e9:.4f}")
    print(f"fmax_ghz = {f_sw[(0, 1023)] / 1e9:.4f}")
    print(f"f_top_w75_ghz = {f_sw[(0, W75)] / 1e9:.4f}")
    print(f"f_bot_w25_ghz = {f_sw[(255, W25)] / 1e9:.4f}")
    print(f"f_top_w75_temp_ghz = {min(r[2] for r in rng) / 1e9:.4f}")
    print(f"f_bot_w25_temp_ghz = {max(r[3] for r in rng) / 1e9:.4f}")
    print(f"step_over_fine = {sof:.4f}")
    print(f"nonmonotonic_steps = {nonmono}")
    print(f"duty_pct = {min(duties):.2f}")
    print(f"duty_pct = {max(duties):.2f}")
    print(f"fine_ppm_lsb = {min(ppm.values()):.1f}")
    print(f"fine_ppm_lsb = {max(ppm.values()):.1f}")
    print(f"fine_incr_dev_pct = {dev:.2f}")
    print(f"fine_lsb_khz = {max(gains) / 1e3:.1f}")
    print(f"headroom_v = {headroom:.3f}")
    print(f"supply_mhz_v = {dcolib.pushing_hz_v(p_lo['f_hz'], p_hi['f_hz'], DV) / 1e6:.1f}")
    print(f"power_mw = {hi['p_w'] * 1e3:.3f}")
    print(f"table_err_ppm = {err_ppm:.1f}")
    print(f"table_err_lsb = {err_lsb:.2f}")
    print(f"code_drift_ppm = {drift:.1f}")
    print(f"settle_fine_ns = {st['settle_fine_ns']:.1f}")
    print(f"settle_band_ns = {st['settle_band_ns']:.1f}")
    print(f"table_settled = {settled}")
    print(f"wall_s = {time.time() - wall0:.0f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # a failed simulation or measure fails the bench
        print(f"dco bench failed: {e}", file=sys.stderr)
        sys.exit(1)
