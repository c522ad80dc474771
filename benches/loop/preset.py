"""The loop bench's preset: from the DCO measured at this corner, the band and
fine code for the target frequency, and the learned band step seed.

A DCO table gives, for some bands, the frequency at fine 0 and 1023 (and any
codes between); the fine characteristic of one band is taken as piecewise
linear between the measured codes.

The preset puts the loop where the coarse tracking loop must act at once: in a
band whose fine code for the target lies outside the tracking window (30 to 70 %
of the range), so that the first cycle in TRACK steps the band by one towards the
window and moves the integrator by the learned step, landing inside it. Where the bank offers no such band, the preset is the band whose
code lies nearest mid-range and no band step is expected.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dcolib import fine_code_for as fine_for  # noqa: E402  (one band's fine code for a frequency)

WINDOW_LO, WINDOW_HI = 307, 716      # 30 % and 70 % of 0..1023 (the architecture, Logic, coarse_loop)
FINE_MAX = 1023


def table_f(points, code):
    """One band's frequency at a fine code, linear between its measured codes {code: f}.
    Raises outside the measured codes."""
    pts = sorted(points.items())
    for (c0, f0), (c1, f1) in zip(pts, pts[1:]):
        if c0 <= code <= c1:
            return f0 + (code - c0) * (f1 - f0) / (c1 - c0)
    raise ValueError(f"code {code} outside the measured codes {pts[0][0]}..{pts[-1][0]}")


def choose(table, f_target, margin=12, landing=8):
    """table: {band: {fine_code: f}}. Returns dict(band, fine, step, band_step_expected,
    target_band, target_fine) where step is the band step in fine LSBs next to the preset band.

    A candidate is a band whose code for the target lies outside the tracking window
    by at least `margin`, and whose neighbour towards the window (band - 1, faster,
    above the window; band + 1, slower, below it) holds the target at least
    `landing` inside the window: the coarse loop then steps once and stops. The
    candidate with the largest of the smaller of the two margins is taken."""
    codes = {b: fine_for(points, f_target) for b, points in table.items()}
    held = sorted(b for b, c in codes.items() if c is not None)
    if not held:
        raise ValueError(f"no measured band holds {f_target / 1e9:.4g} GHz")
    best = None
    for b in held:
        c = codes[b]
        if WINDOW_HI + margin <= c <= FINE_MAX - margin:
            nb, out_by = b - 1, c - WINDOW_HI
        elif margin <= c <= WINDOW_LO - margin:
            nb, out_by = b + 1, WINDOW_LO - c
        else:
            continue
        land = codes.get(nb)
        if land is None:
            continue
        inside_by = min(land - WINDOW_LO, WINDOW_HI - land)
        if inside_by < landing:
            continue
        score = min(out_by, inside_by)
        if best is None or score > best[0]:
            best = (score, b, nb)
    if best is not None:
        _, b, nb = best
        return {"band": b, "fine": int(round(codes[b])), "step": int(round(abs(codes[b] - codes[nb]))),
                "band_step_expected": 1, "target_band": nb, "target_fine": codes[nb]}
    mid = min(held, key=lambda b: abs(codes[b] - 512))
    nb = mid + 1 if codes.get(mid + 1) is not None else mid - 1
    step = abs(codes[nb] - codes[mid]) if codes.get(nb) is not None else 0
    return {"band": mid, "fine": int(round(codes[mid])), "step": int(round(step)),
            "band_step_expected": 0, "target_band": mid, "target_fine": codes[mid]}
