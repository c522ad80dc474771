"""Tests of the loop model's fit (model/fit.py) on inputs with known answers
(tests/cases/model_*, written by tests/cases/model_make_cases.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 1.18e9


def tf(name):
    a = np.loadtxt(CASES / name)
    return a[:, 0], a[:, 1]


def test_code_step_overshoot():
    t, f = tf("model_code_step.txt")
    tau, k = fit.code_step(t, f, F0)
    assert tau == pytest.approx(7.8e-9, rel=0.05)
    assert k == pytest.approx(1.6, abs=0.05)


def test_code_step_pure_lag():
    t, f = tf("model_code_step_lag.txt")
    tau, k = fit.code_step(t, f, F0)
    assert tau == pytest.approx(3.0e-9, rel=0.05)
    assert k == pytest.approx(0.0, abs=0.05)


def test_code_step_sign_of_a_falling_step():
    t, f = tf("model_code_step.txt")
    tau, k = fit.code_step(t, 2 * 1.27e9 - f, 2 * 1.27e9 - F0)   # the same step mirrored: falling
    assert tau == pytest.approx(7.8e-9, rel=0.05)
    assert k == pytest.approx(1.6, abs=0.05)


def test_code_step_leaves_out_a_cycle_that_straddles_the_step():
    # a first cycle that ends 0.15 ns after the step began under the old code: its
    # frequency lies between the two; kept, it pulled the fit to its shortest tau
    t, f = tf("model_code_step.txt")
    t = np.r_[0.15e-9, t[t >= 1.0 / f[0]]]
    f = np.r_[0.5 * (F0 + f[0]), f[-len(t) + 1:]]
    tau, k = fit.code_step(t, f, F0)
    assert tau == pytest.approx(7.8e-9, rel=0.05)
    assert k == pytest.approx(1.6, abs=0.05)


def test_code_step_bad_input():
    t, f = tf("model_code_step.txt")
    with pytest.raises(ValueError):
        fit.code_step(t[:3], f[:3], F0)
    with pytest.raises(ValueError):
        fit.code_step(t[::-1], f[::-1], F0)
    with pytest.raises(OSError):
        tf("model_code_step_missing.txt")


def test_startup():
    t, f = tf("model_startup.txt")
    t0, tau = fit.startup(t, f)
    assert t0 == pytest.approx(40e-9, abs=3e-9)
    assert tau == pytest.approx(25e-9, rel=0.1)


def test_startup_short_input_fails():
    t, f = tf("model_startup.txt")
    with pytest.raises(ValueError):
        fit.startup(t[:5], f[:5])


def test_parabola_known_and_either_order():
    a1, a2, tm = -9e-4, 2e-6, 27.0
    temps = [-40.0, 27.0, 125.0]
    v = [1.2e9 * (1 + a1 * (t - tm) + a2 * (t - tm) ** 2) for t in temps]
    assert fit.parabola(temps, v, tm) == pytest.approx((a1, a2), rel=1e-6)
    assert fit.parabola(temps[::-1], v[::-1], tm) == pytest.approx((a1, a2), rel=1e-6)
    # referred to another corner temperature: the same curve, other coefficients
    b1, b2 = fit.parabola(temps, v, 125.0)
    s = 1 + a1 * 98 + a2 * 98 ** 2
    assert b1 == pytest.approx((a1 + 2 * a2 * 98) / s, rel=1e-6)


def test_parabola_needs_three_temperatures():
    with pytest.raises(ValueError):
        fit.parabola([27.0, 27.0, 125.0], [1.0, 1.0, 0.9], 27.0)
    with pytest.raises(ValueError):
        fit.parabola([27.0, 125.0], [1.0, 0.9], 27.0)


def _ends():
    return {b: (1e9 / (1 + 0.01 * b) * 0.94, 1e9 / (1 + 0.01 * b) * 1.06) for b in range(256)}


def test_band_table_reproduces_measured_points():
    ends = _ends()
    shape = {c: ends[40][0] + (ends[40][1] - ends[40][0]) * (c / 1023) ** 0.9 for c in fit.KNOTS}
    mids = {b: ends[b][0] + (ends[b][1] - ends[b][0]) * 0.52 for b in range(0, 256, 8)}
    tab = fit.band_table(ends, mids, {40: shape})
    assert tab.shape == (256, len(fit.KNOTS))
    for b in (0, 8, 200):
        assert fit.table_f(tab, b, 0) == pytest.approx(ends[b][0], rel=1e-9)
        assert fit.table_f(tab, b, 1023) == pytest.approx(ends[b][1], rel=1e-9)
        assert fit.table_f(tab, b, 512) == pytest.approx(mids[b], rel=1e-9)
    # band 40's shape kept between the knots of its dense sweep (its own mid from the mids)
    assert fit.table_f(tab, 40, 256) == pytest.approx(shape[256], rel=2e-3)


def test_band_table_bad_input():
    ends = _ends()
    shape = {c: ends[40][0] + (ends[40][1] - ends[40][0]) * c / 1023 for c in fit.KNOTS}
    bad = dict(ends)
    del bad[77]
    with pytest.raises(ValueError):
        fit.band_table(bad, {}, {40: shape})
    bad = dict(ends)
    bad[5] = (ends[5][1], ends[5][0])
    with pytest.raises(ValueError):
        fit.band_table(bad, {}, {40: shape})
    with pytest.raises(ValueError):
        fit.band_table(ends, {}, {})


def _two_band_table(first_low):
    """Bands 3 and 4 hold 1 GHz at codes 300 and 600 (or 600 and 300)."""
    tab = np.zeros((256, len(fit.KNOTS)))
    k = np.array(fit.KNOTS, float)
    for b in range(256):
        tab[b] = 5e9 + b + k                       # far above 1 GHz
    lo_band, hi_band = (3, 4) if first_low else (4, 3)
    tab[lo_band] = 1e9 + (k - 300) * 1e5
    tab[hi_band] = 1e9 + (k - 600) * 1e5
    return tab


def test_code_for_picks_code_nearest_mid_either_order():
    b, c, s = fit.code_for(_two_band_table(True), 1e9)
    assert (b, round(c)) == (4, 600)
    b, c, s = fit.code_for(_two_band_table(False), 1e9)
    assert (b, round(c)) == (3, 600)


def test_write_params_rejects_garbled_table(tmp_path):
    p = dict(table=np.full((256, len(fit.KNOTS)), 1e9), a1=np.zeros(256), a2=np.zeros(256), t_meas=27,
             duty=0.5, tau_set_s=1e-9, k_jump=1.0, t_start_s=4e-8, tau_start_s=2e-8, tau_ps=40,
             b1=0, b2=0, offset_ps=0)
    path = fit.write_params(tmp_path / "p.txt", p)
    lines = path.read_text().splitlines()
    assert sum(1 for x in lines if x.startswith("dco.band ")) == 256
    p["table"][10, 3] = math.nan
    with pytest.raises(ValueError):
        fit.write_params(tmp_path / "q.txt", p)
    p["table"][10, 3] = 1e9
    p["tau_ps"] = None
    with pytest.raises(ValueError):
        fit.write_params(tmp_path / "q.txt", p)


def test_local_params_keeps_measured_bands_and_continues_the_ratio():
    near = {b: {c: 1.2e9 * 1.015 ** (51 - b) * (1 + 0.13 * (c - 512) / 1023) for c in (0, 256, 512, 768, 1023)}
            for b in (50, 51, 52)}
    p = fit.local_params(near, 40.7, 27.0)
    assert fit.table_f(p["table"], 51, 512) == pytest.approx(1.2e9, rel=1e-9)
    assert fit.table_f(p["table"], 52, 0) == pytest.approx(near[52][0], rel=1e-9)
    # two bands beyond the measured ones: the measured step ratio, in the right direction
    assert p["table"][54][0] / p["table"][52][0] == pytest.approx(1.015 ** -2, rel=1e-6)
    assert p["table"][48][0] / p["table"][50][0] == pytest.approx(1.015 ** 2, rel=1e-6)
    b, c, s = fit.code_for(p["table"], 1.2e9)
    assert (b, round(c)) == (51, 512)


def test_local_params_bad_input():
    near = {50: {0: 1.0e9, 1023: 1.1e9}}
    with pytest.raises(ValueError):
        fit.local_params(near, 40.0, 27.0)                  # one band
    near[51] = {0: 1.05e9, 1023: 1.2e9}                     # band 51 faster than 50
    with pytest.raises(ValueError):
        fit.local_params(near, 40.0, 27.0)
    near[51] = {0: 0.95e9, 512: 0.9e9, 1023: 1.0e9}         # falls with the code
    with pytest.raises(ValueError):
        fit.local_params(near, 40.0, 27.0)


def _swapped_units(c):
    """DAC units switched at code c with bits 8 and 9 exchanged (bit 8 switches 512, bit 9 256)."""
    c = int(c)
    return (c & 0xFF) + 512 * ((c >> 8) & 1) + 256 * ((c >> 9) & 1)


def test_dac_shape_keeps_a_measured_fall():
    # a DAC whose bits 8 and 9 are exchanged: 752 units at 496, 256 at 512, 768 at 768
    pts = {c: 1.0e9 + 1.5e5 * _swapped_units(c) for c in fit.KNOTS}
    u = fit.dac_shape(pts)
    k = fit.KNOTS
    assert u[k.index(256)] == pytest.approx(512 / 1023, rel=1e-12)
    assert u[k.index(496)] == pytest.approx(752 / 1023, rel=1e-12)
    assert u[k.index(512)] == pytest.approx(256 / 1023, rel=1e-12)
    assert u[k.index(768)] == pytest.approx(768 / 1023, rel=1e-12)
    assert fit.shape_falls(u) == 1
    # the design's order: no fall
    assert fit.shape_falls(fit.dac_shape({c: 1.0e9 + 1.5e5 * c for c in k})) == 0


def test_shape_falls_counts_each_fall():
    assert fit.shape_falls([0.0, 0.5, 0.4, 0.6, 0.3, 1.0]) == 2
    assert fit.shape_falls([0.0, 0.5, 0.5, 1.0]) == 0           # a flat step is no fall
    assert fit.shape_falls([1.0, 0.0]) == 1


def test_dac_shape_bad_input_fails():
    good = {c: 1.0e9 + 1.5e5 * c for c in fit.KNOTS}
    for drop in (0, fit.FINE_MAX):
        bad = dict(good)
        del bad[drop]
        with pytest.raises(ValueError):
            fit.dac_shape(bad)
    with pytest.raises(ValueError):                               # too few points
        fit.dac_shape({0: 1.0e9, fit.FINE_MAX: 1.15e9})
    bad = dict(good)
    bad[512] = math.nan
    with pytest.raises(ValueError):
        fit.dac_shape(bad)
    bad = dict(good)
    bad[fit.FINE_MAX] = good[0] - 1.0                             # 1023 below 0
    with pytest.raises(ValueError):
        fit.dac_shape(bad)


def test_band_table_carries_a_measured_fall_to_every_band():
    ends = _ends()
    dense = {c: ends[110][0] + (ends[110][1] - ends[110][0]) * _swapped_units(c) / 1023 for c in fit.KNOTS}
    tab = fit.band_table(ends, {}, {110: dense})
    for b in (0, 110, 255):
        f0, f1 = ends[b]
        assert fit.table_f(tab, b, 512) == pytest.approx(f0 + (f1 - f0) * 256 / 1023, rel=1e-12)
        assert fit.table_f(tab, b, 256) == pytest.approx(f0 + (f1 - f0) * 512 / 1023, rel=1e-12)
        assert fit.shape_falls(tab[b]) == 1


def test_codes_at_a_rising_row_is_interp():
    row = 1e9 + 1e5 * np.array(fit.KNOTS, float) ** 1.1
    for f in (row[0], 1e9 + 1e5 * 300.0 ** 1.1, row[-1]):
        assert fit.codes_at(row, f) == [float(np.interp(f, row, fit.KNOTS))]
    assert fit.codes_at(row, row[0] - 1) == []
    assert fit.codes_at(row, row[-1] + 1) == []


def test_codes_at_a_falling_row_keeps_the_rising_stretches():
    k = np.array(fit.KNOTS, float)
    row = 1e9 + 1.5e5 * np.array([_swapped_units(c) for c in fit.KNOTS], float)
    # 600 units: code 344 (256 + 88) on the stretch 256..496, and on the knots' segment
    # 752..768 (496 to 768 units, the DAC's rise of 257 units at the carry 767 to 768 between
    # them); the fall 496..512 gives none
    assert fit.codes_at(row, 1e9 + 1.5e5 * 600) == pytest.approx([344.0, 752 + 16 * 104 / 272], abs=1e-9)
    # 300 units: on the segment 240..256 (240 to 512 units) and code 556 (512 + 44)
    assert fit.codes_at(row, 1e9 + 1.5e5 * 300) == pytest.approx([240 + 16 * 60 / 272, 556.0], abs=1e-9)
    # a row that falls and rises twice over the same frequencies: two codes, rising
    two = 1e9 + 1e5 * np.where(k < 400, k, k - 300)
    assert fit.codes_at(two, 1e9 + 1e5 * 200) == pytest.approx([200.0, 500.0], abs=1e-9)


def _fall_table(first, second):
    """Band 7 holds 1 GHz at two codes on its rising stretches (first, second: one below and
    one above the fall at 400..416); every other band far above."""
    k = np.array(fit.KNOTS, float)
    tab = np.array([5e9 + b + k for b in range(256)])
    drop = second - first                     # the row falls by this many LSBs of frequency
    tab[7] = 1e9 + 1e5 * np.where(k <= 400, k - first, k - first - drop)
    return tab


def test_code_for_takes_the_code_nearest_mid_in_a_falling_band_either_order():
    # codes 300 and 560: 560 nearer mid; codes 180 and 470: 470 nearer mid; 360 and 760: 360
    for first, second, want in ((300, 560, 560), (180, 470, 470), (360, 760, 360)):
        tab = _fall_table(first, second)
        assert fit.codes_at(tab[7], 1e9) == pytest.approx([first, second], abs=1e-6)
        b, c, s = fit.code_for(tab, 1e9)
        assert (b, round(c)) == (7, want)


# ---- the bands between the measured ones, from the bank's capacitance ----------------------
def _cap():
    """A bank whose steps grow along the bands (C(n) curved): 170 fF plus 11 to 13 fF a step."""
    n = np.arange(256, dtype=float)
    return 170e-15 + 11e-15 * n + 1e-15 * n ** 2 / 255


def _ring(cap, fine):
    """A ring whose period is linear in its load: 0.2 ns plus C over 0.2 mS, faster with fine."""
    return 1.0 / (0.2e-9 + cap / (2e-4 * (1 + 0.15 * fine / 1023)))


def test_by_cap_is_exact_for_a_period_linear_in_c():
    cap = _cap()
    f = _ring(cap, 0)
    got = fit.by_cap({b: f[b] for b in list(range(0, 256, 16)) + [255]}, cap)
    assert got == pytest.approx(f, rel=1e-12)
    # linear in band instead misses a band between (C is not linear in n)
    lin = 1.0 / np.interp(np.arange(256), [0, 16], [1 / f[0], 1 / f[16]])
    assert abs(lin[8] / f[8] - 1) > 1e-4


def test_by_cap_follows_a_curved_period():
    # a period cubic in C (bent as the ring's at the top of the bank) comes back exactly from
    # 17 bands; the chord between neighbouring bands misses the band between them
    cap = _cap()
    x = (cap - cap[0]) / (cap[-1] - cap[0])
    period = 0.5e-9 + 2.6e-9 * x - 0.3e-9 * x ** 2 + 0.05e-9 * x ** 3
    bands = list(range(0, 256, 16)) + [255]
    got = fit.by_cap({b: 1 / period[b] for b in bands}, cap)
    assert got == pytest.approx(1 / period, rel=1e-9)
    chord = 1 / np.interp(cap, cap[bands], period[bands])
    assert abs(chord[8] * period[8] - 1) > 2e-5


def test_spline_ends_held_and_short_inputs():
    x, y = np.array([0.0, 1.0, 3.0]), np.array([1.0, 2.0, 10.0])
    assert fit.spline(x, y, [-1.0, 4.0]) == pytest.approx([1.0, 10.0])      # held, not continued
    # three points give the parabola through them, two the line
    c = np.polyfit(x, y, 2)
    assert fit.spline(x, y, [2.0]) == pytest.approx(np.polyval(c, [2.0]), rel=1e-12)
    assert fit.spline(x[:2], y[:2], [0.25]) == pytest.approx([1.25], rel=1e-12)


def test_by_cap_measured_in_either_order():
    cap = _cap()
    f = _ring(cap, 1023)
    a = fit.by_cap({255: f[255], 0: f[0], 128: f[128]}, cap)
    b = fit.by_cap({0: f[0], 128: f[128], 255: f[255]}, cap)
    assert np.array_equal(a, b)
    assert a[200] == pytest.approx(f[200], rel=1e-12)
    assert a[200] != pytest.approx(f[100], rel=1e-3)


@pytest.mark.parametrize("case", ["one band", "band out", "zero f", "flat cap", "short cap", "nan cap"])
def test_by_cap_bad_input_fails(case):
    cap = _cap()
    f = {0: 2e9, 255: 0.3e9}
    if case == "one band":
        f = {0: 2e9}
    elif case == "band out":
        f[256] = 0.2e9
    elif case == "zero f":
        f[100] = 0.0
    elif case == "flat cap":
        cap[10] = cap[9]
    elif case == "short cap":
        cap = cap[:255]
    elif case == "nan cap":
        cap[3] = np.nan
    with pytest.raises(ValueError):
        fit.by_cap(f, cap)


def test_ends_by_cap_keeps_both_ends_apart():
    cap = _cap()
    lo, hi = _ring(cap, 0), _ring(cap, 1023)
    ends = {b: (lo[b], hi[b]) for b in (0, 64, 128, 192, 255)}
    full = fit.ends_by_cap(ends, cap)
    assert sorted(full) == list(range(256))
    assert full[77][0] == pytest.approx(lo[77], rel=1e-12)       # fine 0, not 1023
    assert full[77][1] == pytest.approx(hi[77], rel=1e-12)


def test_cap_check_lsb_known_error_and_its_sign():
    cap = _cap()
    lo, hi = _ring(cap, 0), _ring(cap, 1023)
    ends = {b: (lo[b], hi[b]) for b in (0, 64, 128, 192, 255)}
    lsb = (hi[100] - lo[100]) / 1023
    checks = {100: {0: lo[100] + 0.3 * lsb, 1023: hi[100]},
              30: {0: lo[30], 1023: hi[30] - 0.7 * (hi[30] - lo[30]) / 1023}}
    e, b, c = fit.cap_check_lsb(ends, checks, cap)
    assert (b, c) == (30, 1023) and e == pytest.approx(-0.7, rel=1e-6)
    checks[100][0] = lo[100] + 2.0 * lsb                         # now the larger one, the other sign
    e, b, c = fit.cap_check_lsb(ends, checks, cap)
    assert (b, c) == (100, 0) and e == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("checks", [{}, {64: {0: 1e9}}, {100: {}}, {100: {512: 1e9}}])
def test_cap_check_lsb_bad_input_fails(checks):
    cap = _cap()
    ends = {b: (_ring(cap, 0)[b], _ring(cap, 1023)[b]) for b in (0, 64, 255)}
    with pytest.raises(ValueError):
        fit.cap_check_lsb(ends, checks, cap)
