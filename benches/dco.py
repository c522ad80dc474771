"""dco bench: the bias and DCO on transistors at this corner (schematic with estimated
wire loads until the DCO is drawn), the codes through kit buffers.

Runs (benches/dcolib.py):
  sweep      every band at fine 0 and 1023 and the tracking-window codes (fine 307
             and 716, 30 and 70 % of the range) at the end bands, each code settled
             from the code before it for the measured settling time (dcolib's
             BAND_SETTLE_S after a band step, FINE_SETTLE_S after a fine change)
  code_for   the table's code for 1.2 GHz (FCW 24) and for 0.6 GHz (FCW 12), refined
             around the table's estimate and then checked by a run of its own from the
             ring's start, measured 300 ns later (as a loop holds the code): how well
             the table's code reproduces FCW x 50 MHz
  code_step  fine 256 -> 768 -> 256 and band b -> b + 1 -> b at the 1.2 GHz band,
             through the code buffers (the held fine inputs through a resistor): the
             settling that the logic waits out after a write, and the check that the
             sweep's holds cover it

Figures (name = value):
  fmin_ghz            slowest band (255), fine 0
  fmax_ghz            fastest band (0), fine 1023
  f_top_w70_ghz       band 0, fine 716
  f_bot_w30_ghz       band 255, fine 307
  step_over_fine      largest band step over the smaller fine range of its two bands
  nonmonotonic_steps  band steps that do not lower f, and bands where fine does not raise it
  duty_pct            lowest and highest ckv duty seen (two lines)
  fine_ppm_lsb        least and greatest fine gain over bands, ppm of f per LSB (two lines)
  fine_lsb_khz        fine LSB in the band whose fine range holds 1.2 GHz nearest mid-code
  power_mw            DCO supply (ring, DAC, restorer, its bias diodes) at the 1.2 GHz code
  table_err_ppm       largest |f - target| / target at the table's codes for 1.2 and
                      0.6 GHz, each from a run of its own
  table_err_lsb       the same in fine LSBs of the band at that code
  code_drift_ppm      the larger |f early - f late| / f of those two runs (a window from
                      START_S against one from CHECK_LATE_S after the ring's start)
  settle_fine_ns      fine 256 -> 768 and back: time until the period stays within one
                      fine LSB of its final value (the later direction)
  settle_band_ns      band b -> b + 1 and back, the same
  table_settled       1 when the sweep's holds (BAND_SETTLE_S, FINE_SETTLE_S) cover the
                      same two steps' settling to dcolib's TABLE_TOL, else 0
  wall_s

The per-band table goes to $SIGNOFF_DIR/dco_table.csv.

Run time (the architecture, Benches and run budget: 8 minutes a corner): the sweep's runs
go four at a time (WORKERS; benches/simgate.py holds every bench's runs to the
cores), and the code-step run (at the table's band for 1.2 GHz, which code_for keeps)
beside the two code_for searches; every run is its
own deck, so the figures are those of runs one after another. The decks keep ngspice's
default solver: KLU saved 7 % of a sweep run's CPU, but its round-off moved the slower
bands' codes by up to 0.13 % (tt). The code-step run keeps its 90 ns from the kick to the
first write: held 60 ns, its band step settled to one LSB in 15.3 ns, not 11.1 (tt), for
the bank's off plates creep from the kick on.
"""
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
W30, W70 = 307, 716
WORKERS = 4                 # ngspice runs side by side (simgate holds them to the cores)


def main():
    wall0 = time.time()
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    bands = range(dcolib.BANDS)
    points = [(b, f) for b in bands for f in (0, dcolib.FINE_MAX)]
    window = [(0, W30), (0, W70), (255, W30), (255, W70)]
    res = dcolib.simulate(points + window, out, tag="dco_sweep", workers=WORKERS)
    by = {(r["band"], r["fine"]): r for r in res}

    f0 = [by[(b, 0)]["f_hz"] for b in bands]
    f1 = [by[(b, dcolib.FINE_MAX)]["f_hz"] for b in bands]
    with open(out / "dco_table.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "f_fine0_ghz", "f_fine1023_ghz", "duty_fine0_pct", "duty_fine1023_pct"])
        for b in bands:
            w.writerow([b, f"{f0[b] / 1e9:.6f}", f"{f1[b] / 1e9:.6f}",
                        f"{100 * by[(b, 0)]['duty']:.2f}", f"{100 * by[(b, dcolib.FINE_MAX)]['duty']:.2f}"])
    chk = dcolib.band_table_checks(f0, f1)
    duties = [100 * r["duty"] for r in res]
    table = {b: {0: f0[b], dcolib.FINE_MAX: f1[b]} for b in bands}

    # the table's codes for the two ends of the FCW range, each checked by its own run, and
    # the settling after writes at the 1.2 GHz band (the table's band for it, which code_for
    # keeps), side by side
    b_step = min(dcolib.table_code(F_HI, table)[0], dcolib.BANDS - 2)
    with ThreadPoolExecutor(max_workers=WORKERS - 1) as pool:   # and this thread
        step_job = pool.submit(dcolib.code_step, out, b_step)
        hi = dcolib.code_for(F_HI, out, table, tag="dco_code_hi")
        lo = dcolib.code_for(F_LO, out, table, tag="dco_code_lo")
        st = step_job.result()
    if min(hi["band"], dcolib.BANDS - 2) != b_step:
        raise RuntimeError(f"code_for chose band {hi['band']}, the code-step run band {b_step}")
    err = max((hi, lo), key=lambda r: abs(r["err_ppm"]))
    err_lsb = max(abs(r["f_hz"] - t) / r["lsb_hz"] for r, t in ((hi, F_HI), (lo, F_LO)))
    lsb_khz = (f1[hi["band"]] - f0[hi["band"]]) / dcolib.FINE_MAX / 1e3

    settled = int(st["settle_band_table_ns"] <= dcolib.BAND_SETTLE_S * 1e9
                  and st["settle_fine_table_ns"] <= dcolib.FINE_SETTLE_S * 1e9)

    print(f"corner: {os.environ.get('SIGNOFF_CORNER', '?')}, schematic with estimated wire loads")
    print(f"worst band step: band {chk['worst_band']} to {chk['worst_band'] + 1}")
    for name, r, t in (("1.2 GHz", hi, F_HI), ("0.6 GHz", lo, F_LO)):
        pts = ", ".join(f"{c}: {f / 1e9:.6f}" for c, f in sorted(r["near"].items()))
        print(f"{name} code: band {r['band']} fine {r['fine']}, own run {r['f_hz'] / 1e9:.6f} GHz "
              f"({r['err_ppm']:+.1f} ppm, {(r['f_hz'] - t) / r['lsb_hz']:+.2f} LSB; early window "
              f"{r['drift_ppm']:+.1f} ppm from it); refined points {pts}")
    for name, s_ns, fa, fb in st["steps"]:
        print(f"code step {name} at band {b_step}: {fa / 1e9:.5f} -> {fb / 1e9:.5f} GHz, "
              f"settled to one LSB ({st['lsb_hz'] / 1e3:.1f} kHz) in {s_ns:.1f} ns")
    print(f"sweep holds: {dcolib.BAND_SETTLE_S * 1e9:.0f} ns after a band step, "
          f"{dcolib.FINE_SETTLE_S * 1e9:.0f} ns after a fine change; code steps settle to "
          f"{dcolib.TABLE_TOL * 1e6:.0f} ppm in {st['settle_band_table_ns']:.1f} ns (band) and "
          f"{st['settle_fine_table_ns']:.1f} ns (fine, 512 LSB)")
    for (b, f) in window:
        print(f"window code: band {b} fine {f}: {by[(b, f)]['f_hz'] / 1e9:.4f} GHz, "
              f"duty {100 * by[(b, f)]['duty']:.2f} %")
    print(f"fmin_ghz = {f0[255] / 1e9:.4f}")
    print(f"fmax_ghz = {f1[0] / 1e9:.4f}")
    print(f"f_top_w70_ghz = {by[(0, W70)]['f_hz'] / 1e9:.4f}")
    print(f"f_bot_w30_ghz = {by[(255, W30)]['f_hz'] / 1e9:.4f}")
    print(f"step_over_fine = {chk['step_over_fine']:.4f}")
    print(f"nonmonotonic_steps = {chk['nonmonotonic']}")
    print(f"duty_pct = {min(duties):.2f}")
    print(f"duty_pct = {max(duties):.2f}")
    print(f"fine_ppm_lsb = {chk['ppm_min']:.1f}")
    print(f"fine_ppm_lsb = {chk['ppm_max']:.1f}")
    print(f"fine_lsb_khz = {lsb_khz:.1f}")
    print(f"power_mw = {hi['p_w'] * 1e3:.3f}")
    print(f"table_err_ppm = {abs(err['err_ppm']):.1f}")
    print(f"table_err_lsb = {err_lsb:.2f}")
    print(f"code_drift_ppm = {max(abs(hi['drift_ppm']), abs(lo['drift_ppm'])):.1f}")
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
