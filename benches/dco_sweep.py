#!/usr/bin/env python3
import csv
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcolib  # noqa: E402
import simgate  # noqa: E402

FINES = (0, 1023)
ROWS = 16                               # one run a bank row and fine code: only its column lines move
START_S = 15e-9                         # kick to the first band; each later band 5 ns after its write
STEPS = 32                              # steps a guessed period, as the dco bench's unit steps
WORKERS = 4


def runs():
    """Every band in one run a row and fine code, bands rising."""
    return [[(b, f) for b in range(16 * r, min(16 * r + 16, dcolib.BANDS))] for f in FINES for r in range(ROWS)]


def step_errors(f, fine):
    """Each band step at one fine code over the mean of the steps within 8 bands of it, less 1:
    [(band, error)] for the step band -> band + 1 (relative steps, so the bank's curve cancels)."""
    rel = {b0: r for c, b0, b1, r in dcolib.band_steps(f) if c == fine and b1 == b0 + 1}
    out = []
    for b, r in sorted(rel.items()):
        near = [rel[k] for k in range(b - 8, b + 9) if k in rel]
        if len(near) < 2:
            raise ValueError(f"too few steps around band {b}")
        out.append((b, r / (sum(near) / len(near)) - 1.0))
    return out


def main():
    wall0 = time.time()
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    rr = runs()
    res = dcolib.simulate_runs(rr, out, tag="dco_sweep_all", workers=WORKERS, start_s=START_S, steps=STEPS)
    f = {(r["band"], r["fine"]): r["f_hz"] for run in res for r in run}
    with open(out / "dco_sweep.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band"] + [f"f_fine{c}_ghz" for c in FINES])
        for b in range(dcolib.BANDS):
            w.writerow([b] + [f"{f[(b, c)] / 1e9:.6f}" for c in FINES])
    worst = {c: max(step_errors(f, c), key=lambda x: abs(x[1])) for c in FINES}
    for c, (b, e) in worst.items():
        print(f"fine {c}: largest step error {e:+.3f} of the local mean at band {b} -> {b + 1}")
    print(f"fmin_ghz = {min(f.values()) / 1e9:.4f}")
    print(f"fmax_ghz = {max(f.values()) / 1e9:.4f}")
    print(f"nonmonotonic_steps = {dcolib.monotonic_fails(f)}")
    print(f"step_error_max = {max(abs(e) for _, e in worst.values()):.3f}")
    print(f"wall_s = {time.time() - wall0:.0f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # a failed simulation or measure fails the bench
        print(f"dco sweep failed: {e}", file=sys.stderr)
        sys.exit(1)
