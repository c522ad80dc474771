#!/usr/bin/env python3
"""bank bench: the binary MIM bank's carries (band 2^k - 1 to 2^k) at fine 0 and 1023, bias
and dco on transistors at this corner; schematic. Figures: carry_rises, worst_carry_pct,
wall_s, ngspice_cpu_s."""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcolib  # noqa: E402
import simgate  # noqa: E402

FINES = (0, dcolib.FINE_MAX)


def carry_bands(bits=8):
    """Bands on both sides of every carry: 0, then 2^k - 1 and 2^k for k = 1 .. bits - 1."""
    out = {0, 1}
    for k in range(1, bits):
        out |= {2 ** k - 1, 2 ** k}
    return sorted(out)


def carry_steps(f, bits=8):
    """Relative step f(2^k) / f(2^k - 1) - 1 at each carry k = 0 .. bits - 1 and fine end,
    from f[(band, fine)]: a carry adds capacitance, so each step must be negative.
    Returns [(k, fine, step)]; raises when a band or fine end is missing."""
    steps = []
    for k in range(bits):
        lo, hi = 2 ** k - 1, 2 ** k
        for fine in FINES:
            if (lo, fine) not in f or (hi, fine) not in f:
                raise ValueError(f"no frequency at band {lo} or {hi}, fine {fine}")
            if not (f[(lo, fine)] > 0 and f[(hi, fine)] > 0):
                raise ValueError(f"frequency not positive at the carry into band {hi}, fine {fine}")
            steps.append((k, fine, f[(hi, fine)] / f[(lo, fine)] - 1.0))
    return steps


def main():
    wall0 = time.time()
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    points = [(b, c) for b in carry_bands() for c in FINES]
    res = dcolib.simulate(points, out, tag="bank", workers=2)
    f = {(r["band"], r["fine"]): r["f_hz"] for r in res}
    steps = carry_steps(f)
    for k, fine, s in steps:
        print(f"carry into band {2 ** k:3d}, fine {fine:4d}: {100 * s:+.3f} %")
    print(f"carry_rises = {sum(1 for _, _, s in steps if s >= 0)}")
    print(f"worst_carry_pct = {100 * max(s for _, _, s in steps):.3f}")
    print(f"wall_s = {time.time() - wall0:.0f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # a failed simulation or measure fails the bench
        sys.exit(f"bank: {e}")
