"""dco bench: the bias and DCO on transistors at this corner (schematic with estimated
wire loads until the DCO is drawn).

One ngspice process runs every band at fine 0 and 1023 and the tracking-window codes
(fine 307 and 716, 30 and 70 % of the range) at the end bands; a second short run takes
the DCO's power at the code for 1.2 GHz. Figures (name = value):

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
  wall_s

The per-band table goes to $SIGNOFF_DIR/dco_table.csv.
"""
import csv
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcolib  # noqa: E402

F_POWER = 1.2e9
W30, W70 = 307, 716


def main():
    wall0 = time.time()
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    bands = range(dcolib.BANDS)
    points = [(b, f) for b in bands for f in (0, dcolib.FINE_MAX)]
    window = [(0, W30), (0, W70), (255, W30), (255, W70)]
    res = dcolib.simulate(points + window, out, tag="dco_sweep")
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

    # the band whose fine range holds 1.2 GHz nearest mid-code
    held = [b for b in bands if f0[b] <= F_POWER <= f1[b]]
    if not held:
        raise RuntimeError("no band holds 1.2 GHz between fine 0 and 1023")
    codes = {b: dcolib.fine_code_for({0: f0[b], dcolib.FINE_MAX: f1[b]}, F_POWER) for b in held}
    b12 = min(held, key=lambda b: abs(codes[b] - dcolib.FINE_MAX / 2))
    c12 = int(round(codes[b12]))
    lsb_khz = (f1[b12] - f0[b12]) / dcolib.FINE_MAX / 1e3
    p = dcolib.simulate([(b12, c12)], out, tag="dco_power")[0]

    print(f"corner: {os.environ.get('SIGNOFF_CORNER', '?')}, schematic with estimated wire loads")
    print(f"worst band step: band {chk['worst_band']} to {chk['worst_band'] + 1}")
    print(f"1.2 GHz code: band {b12} fine {c12}, measured {p['f_hz'] / 1e9:.4f} GHz")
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
    print(f"power_mw = {p['p_w'] * 1e3:.3f}")
    print(f"wall_s = {time.time() - wall0:.0f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # a failed simulation or measure fails the bench
        print(f"dco bench failed: {e}", file=sys.stderr)
        sys.exit(1)
