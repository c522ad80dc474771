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


def test_deck_codes_msb_first():
    d = dcolib.deck("h.spice", "n.spice", "k.spice", 1.8, [(0.0, 5)], [(0.0, 513)], [(0.0, 0)],
                    (1e-11, 1e-9, 1e-11), ("w.txt", ["v(ckv)"]))
    lines = {ln.split()[0]: ln for ln in d.splitlines() if ln.startswith("Vs")}
    assert "pwl(0.000000e+00 1.8)" in lines["Vsband0"] and "pwl(0.000000e+00 1.8)" in lines["Vsband2"]
    assert "pwl(0.000000e+00 0)" in lines["Vsband1"]
    assert "pwl(0.000000e+00 1.8)" in lines["Vsfine9"] and "pwl(0.000000e+00 1.8)" in lines["Vsfine0"]
    assert "pwl(0.000000e+00 0)" in lines["Vsfine1"]
    xdco = [ln for ln in d.splitlines() if ln.startswith("Xdco")][0].split()
    assert xdco[4:12] == [f"band{k}" for k in range(7, -1, -1)]           # the cell's port order
    assert ".option rshunt=1e12" in d and ".option method=trap" in d and ".option trtol" not in d
    tight = dcolib.deck("h.spice", "n.spice", "k.spice", 1.8, [(0.0, 5)], [(0.0, 513)], [(0.0, 0)],
                        (1e-11, 1e-9, 1e-11), ("w.txt", ["v(ckv)"]), tight=True)
    assert ".option trtol=1" in tight
    with pytest.raises(ValueError):
        dcolib.deck("h.spice", "n.spice", "k.spice", 1.8, [(0.0, 256)], [(0.0, 0)], [(0.0, 0)],
                    (1e-11, 1e-9, 1e-11), ("w.txt", ["v(ckv)"]))


def test_deck_buffers_held_fine_inputs_only():
    # fine 256 -> 768 -> 256 and band 53 -> 54 -> 53: of the fine inputs only bit 9 is written
    d = dcolib.deck("h.spice", "n.spice", "k.spice", 1.8, [(0.0, 53), (1e-8, 54), (2e-8, 53)],
                    [(0.0, 256), (3e-8, 768), (4e-8, 256)], [(0.0, 0)], (1e-11, 5e-8, 1e-11),
                    ("w.txt", ["v(ckv)"]), drivers="fine_written")
    bufs = sorted(ln.split()[0] for ln in d.splitlines() if dcolib.DRIVER in ln)
    held = sorted(ln.split()[0] for ln in d.splitlines() if ln.startswith("Rd"))
    assert bufs == sorted([f"Xdband{k}" for k in range(8)] + ["Xdfine9", "Xdpd"])
    assert held == sorted(f"Rdfine{k}" for k in range(9))
    every = dcolib.deck("h.spice", "n.spice", "k.spice", 1.8, [(0.0, 255)], [(0.0, 0)], [(0.0, 0)],
                        (1e-11, 5e-8, 1e-11), ("w.txt", ["v(ckv)"]))
    assert sum(dcolib.DRIVER in ln for ln in every.splitlines()) == 19
    with pytest.raises(ValueError):
        dcolib.deck("h.spice", "n.spice", "k.spice", 1.8, [(0.0, 5)], [(0.0, 5)], [(0.0, 0)],
                    (1e-11, 1e-9, 1e-11), ("w.txt", ["v(ckv)"]), drivers="changes")


def test_code_step_writes():
    seq, t_end = dcolib.code_step_writes(53, 256)
    assert [(b, f) for _, b, f in seq] == [(53, 256), (53, 768), (53, 256), (54, 256), (53, 256)]
    assert [round(t * 1e9) for t, _, _ in seq] == [0, 90, 150, 210, 270]     # as BOUNDS
    assert round(t_end * 1e9) == 330
    seq, _ = dcolib.code_step_writes(53, 0, 8, 40e-9)
    assert seq[1][2] == 256 and round(seq[1][0] * 1e9) == 70
    with pytest.raises(ValueError):
        dcolib.code_step_writes(53, 256, 9, 0.0)


# ---- bias start-up -------------------------------------------------------------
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
def test_code_step_figures_later_direction(name, first_up):
    s, p = cycles(name)
    r = dcolib.code_step_figures(s, p, BOUNDS, 512)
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


def test_code_step_figures_bad_input_raises():
    s, p = cycles("dco_cycles_steps.csv")
    with pytest.raises(ValueError):                          # record ends before the last write settles
        dcolib.code_step_figures(s[s < 280e-9], p[s < 280e-9], BOUNDS, 512)
    with pytest.raises(ValueError):                          # times out of order
        dcolib.code_step_figures(s, p, [90e-9, 210e-9, 150e-9, 270e-9, 330e-9], 512)
    with pytest.raises(ValueError):                          # a fine step that lowers f: swapped sign
        dcolib.code_step_figures(s, p, BOUNDS, -512)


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
    runs = dcolib.sweep_schedule([(b, 0) for b in (0, 14, 15)])
    assert [[b for _, b, *_ in r] for r in runs] == [[0, 14], [15]]


def test_sweep_schedule_bad_codes_raise():
    with pytest.raises(ValueError):
        dcolib.sweep_schedule([(0, 1024)])
    with pytest.raises(ValueError):
        dcolib.sweep_schedule([])


def test_bit_pwl_changes_only():
    txt = dcolib.bit_pwl([(0.0, 256), (10e-9, 768), (20e-9, 256)], 9, 1.8)
    assert txt.split() == ["0.000000e+00", "0", "1.000000e-08", "0", "1.010000e-08", "1.8",
                           "2.000000e-08", "1.8", "2.010000e-08", "0"]
    assert dcolib.bit_pwl([(0.0, 256), (10e-9, 768)], 8, 1.8).split() == ["0.000000e+00", "1.8"]
    with pytest.raises(ValueError):
        dcolib.bit_pwl([(1e-9, 0)], 0, 1.8)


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
    held = power.code_lines(54, 512, 1.8, buffers=False)
    assert not any(ln.startswith("xbuf") or ln.startswith("vvbuf") for ln in held)
    r = {ln.split()[0]: ln.split()[1] for ln in held if ln.startswith("rcode_")}
    assert len(r) == 19
    # band 54 = 0b00110110, fine 512: bit 9 only; pd held low
    assert [r[f"rcode_band{k}"] for k in range(7, -1, -1)] == ["clo", "clo", "chi", "chi", "clo", "chi", "chi", "clo"]
    assert r["rcode_fine9"] == "chi" and r["rcode_fine8"] == "clo" and r["rcode_pd"] == "clo"
    buf = power.code_lines(54, 512, 1.8)
    assert sum(ln.startswith("xbuf_") for ln in buf) == 19 and buf[0].startswith("vvbuf")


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
