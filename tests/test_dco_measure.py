"""Tests of the DCO and bias measuring scripts on inputs with known answers
(tests/cases/dco_*, written by tests/cases/dco_make_cases.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bias  # noqa: E402
import dcolib  # noqa: E402
import dcoview  # noqa: E402

CASES = ROOT / "tests" / "cases"


def table(name):
    a = np.loadtxt(CASES / name, delimiter=",", skiprows=1)
    return a[:, 1] * 1e9, a[:, 2] * 1e9


# ---- waveform measurement ---------------------------------------------------
def test_clock_period_and_duty():
    t, c = dcolib.read_wave(CASES / "dco_wave_1g25_duty45.txt", 2)
    per, duty, ta, tb = dcolib.period_duty(t, c[:, 0], 0.9, t_from=2e-9)
    assert per == pytest.approx(0.8e-9, rel=1e-3)          # 1.25 GHz, not 2x or /2
    assert duty == pytest.approx(0.45, abs=0.002)
    assert 2e-9 <= ta < tb <= t[-1]


def test_inverted_clock_swaps_duty():
    t, c = dcolib.read_wave(CASES / "dco_wave_1g25_duty45.txt", 2)
    per, duty, _, _ = dcolib.period_duty(t, 1.8 - c[:, 0], 0.9, t_from=2e-9)
    assert per == pytest.approx(0.8e-9, rel=1e-3)
    assert duty == pytest.approx(0.55, abs=0.002)           # rise and fall not swapped


def test_crossing_directions():
    t = np.linspace(0, 1, 101)
    v = np.abs(t - 0.5)                                     # falls through 0.25 at 0.25, rises at 0.75
    assert dcolib.crossings(t, v, 0.25, rising=False) == pytest.approx([0.25])
    assert dcolib.crossings(t, v, 0.25, rising=True) == pytest.approx([0.75])


def test_too_few_cycles_raise():
    t, c = dcolib.read_wave(CASES / "dco_wave_1g25_duty45.txt", 2)
    with pytest.raises(ValueError):
        dcolib.period_duty(t, c[:, 0], 0.9, t_from=14.2e-9)   # 1.8 ns left: 2 cycles
    with pytest.raises(ValueError):                        # a level the clock never crosses
        dcolib.period_duty(t, c[:, 0], 2.5)


def test_mean_power():
    t, c = dcolib.read_wave(CASES / "dco_wave_1g25_duty45.txt", 2)
    assert dcolib.mean_power(t, c[:, 1], 1.8, 2e-9, 10e-9) == pytest.approx(1.8e-3, rel=1e-6)


@pytest.mark.parametrize("name", ["dco_wave_garbled.txt", "dco_wave_short.txt", "dco_wave_missing.txt"])
def test_bad_wave_file_raises(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        dcolib.read_wave(CASES / name, 2)


def test_wrong_column_count_raises():
    with pytest.raises(ValueError):
        dcolib.read_wave(CASES / "dco_wave_1g25_duty45.txt", 3)


# ---- per-band table ------------------------------------------------------------
@pytest.mark.parametrize("name,worst", [("dco_table_step_low.csv", 20), ("dco_table_step_high.csv", 200)])
def test_largest_step_found_in_either_half(name, worst):
    f0, f1 = table(name)
    chk = dcolib.band_table_checks(f0, f1)
    assert chk["worst_band"] == worst
    # planted: 0.3 of the range at fine 0, 1.12 x that at fine 1023
    assert chk["step_over_fine"] == pytest.approx(0.336, abs=0.005)
    assert chk["nonmonotonic"] == 0
    # 12 % fine range: 0.12 / 1.06 / 1023 = 110.7 ppm a LSB on every band
    assert chk["ppm_min"] == pytest.approx(110.7, abs=0.2)
    assert chk["ppm_max"] == pytest.approx(110.7, abs=0.2)


def test_nonmonotonic_band_counted():
    f0, f1 = table("dco_table_nonmonotonic.csv")
    assert dcolib.band_table_checks(f0, f1)["nonmonotonic"] == 2


def test_fine_that_lowers_f_counted():
    f0, f1 = table("dco_table_step_low.csv")
    f0, f1 = f0.copy(), f1.copy()
    f0[7], f1[7] = f1[7], f0[7]
    assert dcolib.band_table_checks(f0, f1)["nonmonotonic"] >= 1


def test_ppm_min_and_max_in_both_orders():
    f0, f1 = table("dco_table_step_low.csv")
    g1 = f1.copy()
    g1[3] = f0[3] * 1.2                                    # one band with a larger range
    a = dcolib.band_table_checks(f0, g1)
    b = dcolib.band_table_checks(f0[::-1][::-1], g1)
    assert a["ppm_max"] > 170 and a["ppm_min"] == pytest.approx(110.7, abs=0.2)
    g1 = f1.copy()
    g1[250] = f0[250] * 1.06                               # one band with a smaller range
    c = dcolib.band_table_checks(f0, g1)
    assert c["ppm_min"] < 60 and c["ppm_max"] == pytest.approx(110.7, abs=0.2)
    assert b == a


def test_fine_code_for():
    pts = {0: 1.0e9, 1023: 1.1e9}
    assert dcolib.fine_code_for(pts, 1.05e9) == pytest.approx(511.5)
    assert dcolib.fine_code_for(pts, 1.2e9) is None
    with pytest.raises(ValueError):
        dcolib.fine_code_for({0: 1.1e9, 1023: 1.0e9}, 1.05e9)


def levels(d, prefix="Vs"):
    """{line: first level} of a deck's code sources."""
    out = {}
    for ln in d.splitlines():
        if ln.startswith(prefix):
            out[ln.split()[0][len(prefix):]] = float(ln.split("pwl(")[1].split()[1].rstrip(")"))
    return out


def test_deck_code_lines():
    # band 5: row 0, column 5 (active low: cb0..cb4 low); fine 513: 32 segments (rows
    # fr0..fr3 full) and binary 1
    d = dcolib.deck("h.spice", "n.spice", "k.spice", 1.8, [(0.0, 5)], [(0.0, 513)], [(0.0, 0)],
                    (1e-11, 1e-9, 1e-11), ("w.txt", ["v(ckv)"]))
    lv = levels(d)
    assert [lv[f"rb{k}"] for k in range(15)] == [1.8] * 15
    assert [lv[f"cb{k}"] for k in range(15)] == [0.0] * 5 + [1.8] * 10
    assert [lv[f"fr{k}"] for k in range(7)] == [1.8] * 4 + [0.0] * 3
    assert [lv[f"fc{k}"] for k in range(7)] == [0.0] * 7
    assert [lv[f"fl{k}"] for k in range(4)] == [1.8, 0.0, 0.0, 0.0]
    xdco = [ln for ln in d.splitlines() if ln.startswith("Xdco")][0].split()
    assert xdco[4:52] == dcolib.LINE_NETS and xdco[-1] == "dco_therm" and len(dcolib.LINE_NETS) == 48
    assert "rshunt" not in d and ".option method=trap" in d and ".option trtol" not in d
    tight = dcolib.deck("h.spice", "n.spice", "k.spice", 1.8, [(0.0, 5)], [(0.0, 513)], [(0.0, 0)],
                        (1e-11, 1e-9, 1e-11), ("w.txt", ["v(ckv)"]), tight=True)
    assert ".option trtol=1" in tight
    for band, fine in ((256, 0), (0, 1024), (-1, 0)):
        with pytest.raises(ValueError):
            dcolib.deck("h.spice", "n.spice", "k.spice", 1.8, [(0.0, band)], [(0.0, fine)], [(0.0, 0)],
                        (1e-11, 1e-9, 1e-11), ("w.txt", ["v(ckv)"]))


def test_deck_buffers_written_lines_only():
    # band 53 -> 54 -> 53 moves cb5 alone; fine 256 -> 768 -> 256 moves fr2..fr5
    args = ("h.spice", "n.spice", "k.spice", 1.8, [(0.0, 53), (1e-8, 54), (2e-8, 53)],
            [(0.0, 256), (3e-8, 768), (4e-8, 256)], [(0.0, 0)], (1e-11, 5e-8, 1e-11), ("w.txt", ["v(ckv)"]))
    for drivers in ("fine_written", True):
        d = dcolib.deck(*args, drivers=drivers)
        bufs = sorted(ln.split()[0] for ln in d.splitlines() if dcolib.DRIVER in ln)
        held = [ln.split()[0] for ln in d.splitlines() if ln.startswith("Rd")]
        assert bufs == sorted(["Xdpd", "Xdcb5"] + [f"Xdfr{k}" for k in range(2, 6)])
        assert len(held) == 48 - 5
    none = dcolib.deck(*args, drivers=False)
    assert dcolib.DRIVER not in none and sum(ln.startswith("Rd") for ln in none.splitlines()) == 49
    with pytest.raises(ValueError):
        dcolib.deck(*args, drivers="changes")


def test_line_pwl_changes_only():
    pwl, codes = dcolib.line_pwl([(0.0, 53)], [(0.0, 256), (10e-9, 768), (20e-9, 256)], 1.8)
    assert pwl["fr2"].split() == ["0.000000e+00", "0", "1.000000e-08", "0", "1.010000e-08", "1.8",
                                  "2.000000e-08", "1.8", "2.010000e-08", "0"]
    assert pwl["fr0"].split() == ["0.000000e+00", "1.8"] and pwl["cb5"].split() == ["0.000000e+00", "1.8"]
    assert codes == [(53, 256), (53, 768)]
    with pytest.raises(ValueError):
        dcolib.line_pwl([(1e-9, 0)], [(0.0, 0)], 1.8)


def startup():
    return dcolib.read_wave(CASES / "dco_bias_startup.txt", 3)


def test_bias_settle_known_answer():
    t, c = startup()
    fig = bias.startup_figures(t, c, 20e-9)
    # 1 % of an exponential: 4.6 tau (15 and 25 ns), plus about half the 10 ns averaging window
    assert fig["settle"][0] == pytest.approx(4.605 * 15e-9 + 5e-9, abs=3e-9)
    assert fig["settle"][1] == pytest.approx(4.605 * 25e-9 + 5e-9, abs=3e-9)
    assert fig["settle_s"] == fig["settle"][1]
    assert fig["idco"] == pytest.approx(50e-6, rel=2e-3)
    assert fig["idac"] == pytest.approx(10e-6, rel=2e-3)
    assert fig["i_supply"] == pytest.approx(20e-6, rel=1e-6)


def test_bias_settle_worst_in_either_column():
    t, c = startup()
    swapped = c[:, [1, 0, 2]]
    fig = bias.startup_figures(t, swapped, 20e-9)
    assert fig["settle_s"] == fig["settle"][0]
    assert fig["settle_s"] == pytest.approx(4.605 * 25e-9 + 5e-9, abs=3e-9)


def test_bias_never_settles_raises():
    t, c = startup()
    c = c.copy()
    c[:, 0] = c[:, 0] * (1 + 0.05 * (t > 500e-9))          # a step near the end
    with pytest.raises(ValueError):
        bias.startup_figures(t, c, 20e-9)


def test_bias_dead_output_raises():
    t, c = startup()
    c = c.copy()
    c[:, 1] = 0.0
    with pytest.raises(ValueError):
        bias.startup_figures(t, c, 20e-9)


# ---- settling after code writes and the start-up ramp -------------------------
def cycles(name):
    a = np.loadtxt(CASES / name, delimiter=",", skiprows=1)
    return a[:, 0], a[:, 1]


BOUNDS = [90e-9, 150e-9, 210e-9, 270e-9, 330e-9]   # as dco_make_cases.py writes them


def test_per_cycle_known_clock():
    t, c = dcolib.read_wave(CASES / "dco_wave_1g25_duty45.txt", 2)
    s, p = dcolib.per_cycle(t, c[:, 0], 0.9)
    assert np.allclose(p, 0.8e-9, rtol=1e-3)
    assert np.allclose(np.diff(s), 0.8e-9, rtol=1e-3) and len(s) == len(p)


def test_settle_time_known_answer():
    s, p = cycles("dco_cycles_steps.csv")
    # band up at 210 ns: 2 % step, tau 1 ns, within 1e-3: tau ln(20) = 3.0 ns,
    # plus about half the 8-cycle window (3.4 ns)
    st, p_final = dcolib.settle_time(s, p, 210e-9, 270e-9, 1e-3, 15e-9, smooth=8)
    assert p_final == pytest.approx(1 / (1.2e9 * 0.98), rel=1e-6)
    assert st == pytest.approx(3.0e-9 + 3.4e-9, abs=1.0e-9)
    st1, _ = dcolib.settle_time(s, p, 210e-9, 270e-9, 1e-3, 15e-9, smooth=1)
    assert st1 == pytest.approx(3.0e-9, abs=0.9e-9)          # no window: no added half window


def test_settle_time_not_settled_raises():
    s, p = cycles("dco_cycles_steps.csv")
    with pytest.raises(ValueError):                          # ends while still 10x outside
        dcolib.settle_time(s, p, 150e-9, 160e-9, 1e-4, 5e-9)
    with pytest.raises(ValueError):                          # too few cycles in the record
        dcolib.settle_time(s, p, 150e-9, 152e-9, 1e-3, 1e-9)
    with pytest.raises(ValueError):                          # unequal arrays
        dcolib.settle_time(s, p[:-1], 150e-9, 210e-9, 1e-3, 15e-9)


@pytest.mark.parametrize("name,first_up", [("dco_cycles_steps.csv", 21.9), ("dco_cycles_steps_rev.csv", 40.7)])
def test_step_settling_later_direction(name, first_up):
    s, p = cycles(name)
    r = dcolib.step_settling(s, p, BOUNDS, 512, ("fine up", "fine down", "band up", "band down"))
    # one LSB = 0.0716 x 1.2 GHz / 512 = 168 kHz
    assert r["lsb_hz"] == pytest.approx(1.2e9 * 512 * 140e-6 / 512, rel=2e-3)
    # fine: 86 MHz to one LSB is tau ln(512); the tau-6 ns direction sets the figure
    # (37.4 ns + half the window), whichever direction it is
    assert r["settle_fine_ns"] == pytest.approx(40.7, abs=1.5)
    assert r["steps"][0][0] == "fine up" and r["steps"][0][1] == pytest.approx(first_up, abs=1.5)
    # band: 24 MHz is 143 LSB: tau ln(143), the tau-2 ns direction
    assert r["settle_band_ns"] == pytest.approx(9.9 + 3.4, abs=1.5)
    # to TABLE_TOL (3e-4) with 4-cycle means: tau ln(0.0716 / 3e-4) and tau ln(0.02 / 3e-4)
    assert dcolib.TABLE_TOL == 3e-4
    assert r["settle_fine_table_ns"] == pytest.approx(6 * 5.45 + 1.2, abs=1.5)
    assert r["settle_band_table_ns"] == pytest.approx(2 * 4.20 + 1.7, abs=1.5)
    assert r["f_before"] == pytest.approx(1.2e9, rel=1e-6)

def test_startup_settle_known_answer():
    a = np.loadtxt(CASES / "dco_ramp_startup.csv", delimiter=",", skiprows=1)
    ramp = [(float(x), float(y)) for x, y in a]
    # 0.5 exp(-x / 20 ns) to 1 %: 20 ns ln(50.5) = 78.5 ns after the first cycle at 8 ns,
    # plus about half the 8-cycle window
    assert dcolib.startup_settle(ramp, tol=0.01) == pytest.approx(8 + 78.5 + 3.4, abs=2.0)
    assert dcolib.startup_settle(ramp, tol=0.001) > 120      # a tighter band takes longer
    with pytest.raises(ValueError):
        dcolib.startup_settle(ramp[:10])


def test_startup_ramp_from_wave():
    t, c = dcolib.read_wave(CASES / "dco_wave_1g25_duty45.txt", 2)
    ramp = dcolib.startup_ramp(t, c[:, 0], 0.9, 2e-9)
    assert all(x >= 0 for x, _ in ramp)                      # t from pd falling, not from 0
    assert [f for _, f in ramp] == pytest.approx([1.25e9] * len(ramp), rel=1e-3)
    with pytest.raises(ValueError):
        dcolib.startup_ramp(t, c[:, 0], 0.9, 14.5e-9)


# ---- sweep order ------------------------------------------------------------------
def test_sweep_schedule_order_and_holds():
    pts = [(3, 1023), (1, 0), (2, 0), (1, 1023), (3, 0), (2, 1023)]
    runs = dcolib.sweep_schedule(pts, band_settle_s=10e-9, fine_settle_s=50e-9, start_s=30e-9)
    assert len(runs) == 1
    order = [(b, f) for _, b, f, _, _, _ in runs[0]]
    assert order == [(1, 0), (2, 0), (3, 0), (3, 1023), (2, 1023), (1, 1023)]   # bands up, then down
    assert [pts[j] for j, *_ in runs[0]] == order                                 # indices map back
    settles = [round((tm - tc) * 1e9) for _, _, _, tc, tm, _ in runs[0]]
    assert settles == [30, 10, 10, 50, 10, 10]
    for (_, b, _, tc, tm, tn), nxt in zip(runs[0], runs[0][1:] + [None]):
        assert tn - tm == pytest.approx((3 * dcolib.WINDOW_MARGIN + 2) * dcolib.period_guess(b))
        if nxt:
            assert nxt[3] == pytest.approx(tn)


def test_sweep_schedule_splits_runs():
    runs = dcolib.sweep_schedule([(b, 0) for b in (0, 10, 200, 255)])
    assert [[b for _, b, *_ in r] for r in runs] == [[0, 10], [200, 255]]   # 1.25x period ratio
    runs = dcolib.sweep_schedule([(b, 0) for b in (0, 13, 14)])
    assert [[b for _, b, *_ in r] for r in runs] == [[0, 13], [14]]


def test_sweep_schedule_bad_codes_raise():
    with pytest.raises(ValueError):
        dcolib.sweep_schedule([(0, 1024)])
    with pytest.raises(ValueError):
        dcolib.sweep_schedule([])


# ---- power bench ------------------------------------------------------------------
def test_window_power_known_answer():
    import power
    t = np.linspace(0, 40e-9, 4001)
    i = -1e-3 * t / 40e-9                                   # a ramp from 0 to 1 mA drawn
    # mean of the ramp over 10..30 ns is 0.5 mA: 0.9 mW at 1.8 V, not its sign or half
    assert power.window_power(t, i, 1.8, 10e-9, 30e-9) == pytest.approx(0.9e-3, rel=1e-6)
    assert power.window_power(t, i, 1.8, 30.005e-9, 40e-9) == pytest.approx(1.8e-3 * 35.0025 / 40, rel=1e-6)
    with pytest.raises(ValueError):
        power.window_power(t, i, 1.8, 30e-9, 45e-9)           # past the record
    with pytest.raises(ValueError):
        power.window_power(t, i, 1.8, 20e-9, 20.001e-9)        # too few points


def test_code_lines_held_or_buffered():
    import power
    import dcoview
    held = power.code_lines(54, 512, 1.8, buffers=False)
    assert not any(ln.startswith("xbuf") or ln.startswith("vvbuf") for ln in held)
    r = {ln.split()[0]: ln.split()[1] for ln in held if ln.startswith("rcode_")}
    assert len(r) == 49
    # band 54: row 3 (rb0..rb2 low), column 6 (cb0..cb5 low); fine 512: fr0..fr3 high; pd low
    assert [r[f"rcode_rb{k}"] for k in range(4)] == ["clo", "clo", "clo", "chi"]
    assert [r[f"rcode_cb{k}"] for k in (5, 6)] == ["clo", "chi"]
    assert [r[f"rcode_fr{k}"] for k in (3, 4)] == ["chi", "clo"] and r["rcode_fl0"] == "clo"
    assert r["rcode_pd"] == "clo"
    assert all(r[f"rcode_{n}"] == ("chi" if v else "clo") for n, v in dcoview.code_lines(54, 512).items())
    buf = power.code_lines(54, 512, 1.8)
    assert sum(ln.startswith("xbuf_") for ln in buf) == 49 and buf[0].startswith("vvbuf")


def test_pre_deck_lean_drops_output_stage():
    import power
    full = power.pre_deck("h", "n", "k", 1.8, 54, 512, "w.txt")
    lean = power.pre_deck("h", "n", "k", 1.8, 54, 512, "w.txt", lean=True)
    assert full.count(" outbuf") == 4 and "cpad_" in full and "xbuf_" in full
    assert " outbuf" not in lean and "cpad_" not in lean and "xbuf_" not in lean
    assert lean.count("cout_") == 4 and "xckbuf " in lean and "xdiv " in lean


def test_choose_band_either_order():
    import power
    coarse = [(0, 2.3e9), (16, 1.6e9), (32, 1.25e9), (48, 1.05e9)]
    near = [(33, 1.232e9), (34, 1.214e9), (35, 1.203e9), (36, 1.181e9)]
    assert power.choose_band(coarse, near, 1.2e9) == 35
    assert power.choose_band(coarse, near[::-1], 1.2e9) == 35
    with pytest.raises(ValueError):
        power.choose_band(coarse, near, 2.5e9)


# ---- figures of the rebuilt DCO's runs ------------------------------------------
def bank_law(bands, fines, c0=70.0):
    """f of a ring whose period is linear in the units on: band 0 fine 0 at 2 GHz, the
    fine range 14 % of f (fine c adds 0.14 c / 1023)."""
    return {(b, c): 2e9 * c0 / (c0 + b) * (1 + 0.14 * c / 1023) for b in bands for c in fines}


def test_band_steps_and_monotonic():
    f = bank_law([0, 1, 16, 32], [0, 1023])
    steps = dcolib.band_steps(f)
    assert [(c, b0, b1) for c, b0, b1, _ in steps] == [(0, 0, 1), (0, 1, 16), (0, 16, 32),
                                                       (1023, 0, 1), (1023, 1, 16), (1023, 16, 32)]
    assert steps[0][3] == pytest.approx(70 / 71 - 1)          # one unit at band 0: -1.41 %
    assert dcolib.monotonic_fails(f) == 0
    g = dict(f)
    g[(16, 1023)] = f[(1, 1023)] * 1.001                      # band 16 faster than band 1
    assert dcolib.monotonic_fails(g) == 1                     # 1 -> 16 rises; 16 -> 32 still falls
    g = dict(f)
    g[(32, 0)] = f[(16, 0)] * 1.001                           # band 32 at fine 0 above band 16 and
    assert dcolib.monotonic_fails(g) == 2                     # above its own fine 1023
    with pytest.raises(ValueError):
        dcolib.band_steps({(0, 0): 1e9, (1, 0): 0.0})


def test_step_over_fine_known_answer():
    f = bank_law([0, 1, 16, 254, 255], [0, 1023])
    f.update({(15, 512): 2e9 * 70 / 85 * (1 + 0.07 * 512 / 511.5), (16, 512): f[(16, 0)] * (1 + 0.07)})
    ratio, band, fine = dcolib.step_over_fine(f)
    # band 0 -> 1 at fine 1023: 2.28 GHz x (1 - 70/71) over band 1's range 0.14 x 1.9718 GHz
    assert (band, fine) == (0, 1023)
    assert ratio == pytest.approx(2.28e9 / 71 / (0.14 * 2e9 * 70 / 71), rel=1e-9)   # 0.1163
    # a step planted at 254 -> 255: found in either half of the table
    g = dict(f)
    g[(255, 0)] = f[(254, 0)] - 0.3 * (f[(254, 1023)] - f[(254, 0)])
    g[(255, 1023)] = g[(255, 0)] * 1.14
    ratio, band, fine = dcolib.step_over_fine(g)
    r254, r255 = g[(254, 1023)] - g[(254, 0)], g[(255, 1023)] - g[(255, 0)]
    assert r255 < r254                                        # over the smaller range of the two
    want = max(0.3 * r254, g[(254, 1023)] - g[(255, 1023)]) / r255
    assert band == 254 and ratio == pytest.approx(want, rel=1e-9) and ratio > 0.3
    # the carry 15 -> 16 at fine 512 counts over band 16's range (band 15's is not measured)
    h = dict(f)
    h[(15, 512)] = f[(16, 512)] + 0.5 * (f[(16, 1023)] - f[(16, 0)])
    assert dcolib.step_over_fine(h)[1:] == (15, 512)
    assert dcolib.step_over_fine(h)[0] == pytest.approx(0.5)
    with pytest.raises(ValueError):                           # no range beside any unit step
        dcolib.step_over_fine({(0, 512): 2e9, (1, 512): 1.97e9})


def test_chord_ppm_known_answer():
    f = {(0, 256): 1.0e9, (0, 768): 1.0e9 + 512 * 130e3, (255, 256): 0.3e9, (255, 768): 0.3e9 + 512 * 20e3}
    ppm = dcolib.chord_ppm(f)
    assert ppm[0] == pytest.approx(130e3 / (1.0e9 + 256 * 130e3) * 1e6)    # 125.8, not 2x or /2
    assert ppm[255] == pytest.approx(20e3 / (0.3e9 + 256 * 20e3) * 1e6)     # 65.5
    assert min(ppm.values()) == ppm[255] and max(ppm.values()) == ppm[0]
    with pytest.raises(ValueError):
        dcolib.chord_ppm({(0, 256): 1.1e9, (0, 768): 1.0e9})                # swapped: f falls
    with pytest.raises(ValueError):
        dcolib.chord_ppm({(0, 0): 1.0e9, (0, 1023): 1.1e9})


def test_incremental_gain():
    codes = (307, 410, 512, 614, 716)
    pts = {c: 1.2e9 + 150e3 * c for c in codes}
    gains, mean, dev = dcolib.incremental_gain(pts)
    assert gains == pytest.approx([150e3] * 4) and dev == pytest.approx(0, abs=1e-9)
    pts[716] = pts[614] + 1.2 * 150e3 * 102                  # the last chord 20 % steeper
    gains, mean, dev = dcolib.incremental_gain(pts)
    assert mean == pytest.approx(150e3 * 4.2 / 4)
    assert dev == pytest.approx(100 * (1.2 / 1.05 - 1))       # 14.3 %: the steep chord sets it
    rev = {c: 1.2e9 + 150e3 * c for c in codes}
    rev[410] = rev[307] + 1.2 * 150e3 * 103                   # the first chord steeper
    rev.update({c: rev[410] + 150e3 * (c - 410) for c in codes[2:]})
    assert dcolib.incremental_gain(rev)[2] == pytest.approx(dev, rel=1e-6)
    with pytest.raises(ValueError):
        dcolib.incremental_gain({307: 1.2e9, 410: 1.19e9, 512: 1.21e9})
    with pytest.raises(ValueError):
        dcolib.incremental_gain({307: 1.2e9, 410: 1.21e9})


def test_table_between_follows_the_period():
    f = bank_law(range(0, 241, 16), [0, 1023])
    table = dcolib.table_between(f)
    exact = bank_law(range(241), [0, 1023])
    assert sorted(table) == list(range(241))                  # 241 to 255 not extrapolated
    assert table[41][0] == pytest.approx(exact[(41, 0)], rel=1e-12)   # period linear in band
    assert table[41][1023] == pytest.approx(exact[(41, 1023)], rel=1e-12)
    band, code = dcolib.table_code(1.2e9, table)
    assert exact[(band, 0)] <= 1.2e9 <= exact[(band, 1023)]
    with pytest.raises(ValueError):
        dcolib.table_between({(0, 0): 2e9, (0, 1023): 2.3e9})


def test_pushing_and_next_fine():
    assert dcolib.pushing_hz_v(1.19e9, 1.21e9, 0.1) == pytest.approx(200e6)      # 200 MHz/V
    assert dcolib.pushing_hz_v(1.21e9, 1.19e9, 0.1) == pytest.approx(-200e6)     # sign kept
    with pytest.raises(ValueError):
        dcolib.pushing_hz_v(1.19e9, 1.21e9, 0.0)
    assert dcolib.next_fine(500, 1.2e9 - 3.4 * 150e3, 1.2e9, 150e3) == 503       # slow: code up
    assert dcolib.next_fine(500, 1.2e9 + 3.6 * 150e3, 1.2e9, 150e3) == 496       # fast: code down
    assert dcolib.next_fine(500, 1.2e9 + 0.4 * 150e3, 1.2e9, 150e3) is None
    assert dcolib.next_fine(1020, 1.2e9 - 10 * 150e3, 1.2e9, 150e3) == 1023      # held to the range
    with pytest.raises(ValueError):
        dcolib.next_fine(500, 1.2e9, 1.2e9, 0.0)
    pts = {0: 1.0e9, 256: 1.0e9 + 256 * 100e3, 768: 1.0e9 + 256 * 100e3 + 512 * 120e3}
    assert dcolib.fine_lsb_at(pts, 100) == pytest.approx(100e3)
    assert dcolib.fine_lsb_at(pts, 600) == pytest.approx(120e3)
    assert dcolib.fine_lsb_at(pts, 1000) == pytest.approx(120e3)


def test_run_schedule_holds():
    rows = dcolib.run_schedule([(16, 512), (15, 512)], band_settle_s=5e-9, cycles=3, start_s=15e-9)
    assert [(b, f) for b, f, *_ in rows] == [(16, 512), (15, 512)]
    assert rows[0][2] == 0 and rows[0][3] == pytest.approx(15e-9)
    assert rows[1][3] - rows[1][2] == pytest.approx(5e-9)
    assert rows[0][4] - rows[0][2] == pytest.approx(15e-9 + (3 * dcolib.WINDOW_MARGIN + 2) * dcolib.period_guess(16))
    assert rows[1][2] == pytest.approx(rows[0][4])
    fine = dcolib.run_schedule([(16, 512), (16, 768)], fine_settle_s=80e-9)
    assert fine[1][3] - fine[1][2] == pytest.approx(80e-9)
    for bad in ([(16, 512), (16, 512)], [(256, 0)], [(0, 1024)], []):
        with pytest.raises(ValueError):
            dcolib.run_schedule(bad)


def test_step_settling_four_and_three_writes():
    s, p = cycles("dco_cycles_steps.csv")
    names = ("fine up", "fine down", "band up", "band down")
    r = dcolib.step_settling(s, p, BOUNDS, 512, names)
    assert r["settle_fine_ns"] == pytest.approx(40.7, abs=1.5)
    assert r["settle_band_ns"] == pytest.approx(9.9 + 3.4, abs=1.5)
    assert r["lsb_hz"] == pytest.approx(1.2e9 * 140e-6, rel=2e-3)
    # three writes: band up alone (tau 1 ns, 143 LSB): tau ln(143) plus half the window
    r3 = dcolib.step_settling(s, p, BOUNDS[:4], 512, names[:3])
    assert r3["settle_band_ns"] == pytest.approx(5.0 + 3.4, abs=1.5)
    assert r3["settle_fine_ns"] == pytest.approx(40.7, abs=1.5)


def test_step_settling_bad_input_raises():
    s, p = cycles("dco_cycles_steps.csv")
    names = ("fine up", "fine down", "band up", "band down")
    with pytest.raises(ValueError):                           # record ends before the last write settles
        dcolib.step_settling(s[s < 280e-9], p[s < 280e-9], BOUNDS, 512, names)
    with pytest.raises(ValueError):                           # times out of order
        dcolib.step_settling(s, p, [90e-9, 210e-9, 150e-9, 270e-9, 330e-9], 512, names)
    with pytest.raises(ValueError):                           # the fine write's sign swapped
        dcolib.step_settling(s, p, BOUNDS, -512, names)
    with pytest.raises(ValueError):                           # a band write first
        dcolib.step_settling(s, p, BOUNDS, 512, ("band up", "fine up", "fine down", "band down"))
    with pytest.raises(ValueError):                           # one name short
        dcolib.step_settling(s, p, BOUNDS, 512, names[:3])


def test_line_aliases_merge_lines_that_move_together():
    # the carry 16 -> 15: rb0 and every column line move, all columns alike
    a = dcoview.line_aliases([(16, 512), (15, 512)])
    assert a["rb0"] == "rb0" and all(a[f"cb{j}"] == "cb0" for j in range(15))
    assert "rb1" not in a and "fr0" not in a                  # still lines are not aliased
    # columns 2 -> 3 -> 4: cb2 and cb3 move apart
    b = dcoview.line_aliases([(130, 0), (131, 0), (132, 0)])
    assert b == {"cb2": "cb2", "cb3": "cb3"}
    # fine 256 -> 768: fr2..fr5 alike
    assert dcoview.line_aliases([(41, 256), (41, 768)]) == {f"fr{k}": "fr2" for k in range(2, 6)}


def test_compact_view_of_the_cell():
    import dcoview
    text = (ROOT / "cells" / "dco_therm.spice").read_text()
    still, n_still = dcoview.compact(text, [(0, 512)], alias=True)
    assert n_still == dcoview.compact(text, [(0, 512)])[1]
    carry, n_carry = dcoview.compact(text, [(16, 512), (15, 512)], alias=True)
    assert n_carry < dcoview.compact(text, [(16, 512), (15, 512)])[1] / 3
    units = [ln.split() for ln in carry.splitlines() if ln.startswith("Xg") and "dco_therm_unit" in ln]
    count = lambda name: int(name.split("_x")[1]) if "_x" in name else 1   # noqa: E731
    assert sum(count(u[-1]) for u in units) == 256                           # every unit of the 16 x 16 once
    assert not any(f"cb{j}" in u for u in units for j in range(1, 15))       # driven by cb0
    for k in {count(u[-1]) for u in units} - {1}:                            # each count's copy
        assert f".subckt dco_therm_unit_x{k} " in carry


def test_ring_period_duty_times_the_ring_node():
    t, c = dcolib.read_wave(CASES / "dco_wave_1g25_duty45.txt", 2)
    # a ring node at 1.25 GHz a quarter period behind ckv, 0 to 1.2 V: its rising
    # crossings of vdd / 3 time the period; ckv's edges inside that window the duty
    ring = 0.6 + 0.6 * np.sin(2 * np.pi * 1.25e9 * (t - 0.2e-9))
    per, duty, ta, tb = dcolib.ring_period_duty(t, c[:, 0], ring, 1.8, t_from=2e-9)
    assert per == pytest.approx(0.8e-9, rel=1e-3)
    assert duty == pytest.approx(0.45, abs=0.003)
    per2, duty2, _, _ = dcolib.ring_period_duty(t, 1.8 - c[:, 0], ring, 1.8, t_from=2e-9)
    assert duty2 == pytest.approx(0.55, abs=0.003) and per2 == per
    with pytest.raises(ValueError):                          # a ring node that never crosses vdd / 3
        dcolib.ring_period_duty(t, c[:, 0], np.full_like(t, 0.2), 1.8, t_from=2e-9)


def test_plot_table_reads_swept_fines(tmp_path):
    import plot_tuning
    good = tmp_path / "dco_table.csv"
    good.write_text("band,f_fine0_ghz,f_fine1023_ghz,duty_fine0_pct\n0,2.0,2.3,49.6\n16,1.56,1.84,49.7\n255,0.32,0.38,48.7\n")
    bands, f = plot_tuning.read_table(good)
    assert bands == [0, 16, 255] and sorted(f) == [0, 1023]
    assert f[1023] == [2.3, 1.84, 0.38] and f[0][2] == 0.32            # columns not swapped
    bad = tmp_path / "bad.csv"
    bad.write_text("band,f_fine0_ghz,f_fine1023_ghz\n0,2.0,2.3\n16,x,1.84\n")
    order = tmp_path / "order.csv"
    order.write_text("band,f_fine0_ghz,f_fine1023_ghz\n16,1.56,1.84\n0,2.0,2.3\n")
    one = tmp_path / "one.csv"
    one.write_text("band,f_fine0_ghz\n0,2.0\n16,1.56\n")
    for path in (bad, order, one):
        with pytest.raises(ValueError):
            plot_tuning.read_table(path)
    with pytest.raises(FileNotFoundError):
        plot_tuning.read_table(tmp_path / "none.csv")
