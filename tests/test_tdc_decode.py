"""Tests of the TDC bench's decode and fit (benches/tdc.py).

Inputs are in tests/cases/tdc_*: single tdc_r words with known edge positions,
and synthetic ngspice measure logs made from a known stage delay, offset and
duty (the first line of each log says which).
"""

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import tdc  # noqa: E402

CASES = os.path.join(HERE, "cases")


def word(name):
    with open(os.path.join(CASES, name)) as fh:
        lines = [l for l in fh if not l.startswith("#")]
    return [float(x) for x in lines[0].split()]


def log(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def figures(name):
    m = tdc.parse_measures(log(name), tdc.measure_names())
    fig, _ = tdc.evaluate(m, 1.8)
    return fig


# ---- single words ----------------------------------------------------------

def test_known_positions():
    r, f, nb, bad = tdc.decode_word(word("tdc_word_known.txt"), 1.8)
    assert (r, f, nb, bad) == ([7], [17], 0, 0)


def test_swapped_polarity_swaps_edges():
    inverted = [1.8 - v for v in word("tdc_word_known.txt")]
    r, f, _, _ = tdc.decode_word(inverted, 1.8)
    assert (r, f) == ([17], [7])


def test_bubble_removed_and_counted():
    r, f, nb, bad = tdc.decode_word(word("tdc_word_bubble.txt"), 1.8)
    assert (r, f, nb, bad) == ([7], [17], 1, 0)


def test_mid_level_counted():
    _, _, _, bad = tdc.decode_word(word("tdc_word_midlevel.txt"), 1.8)
    assert bad == 1


def test_short_or_garbled_word_fails():
    w = word("tdc_word_known.txt")
    with pytest.raises(ValueError):
        tdc.decode_word(w[:31], 1.8)
    with pytest.raises(ValueError):
        tdc.decode_word(w[:5] + [float("nan")] + w[6:], 1.8)
    with pytest.raises(ValueError):
        tdc.decode_word(w[:5] + ["1.8"] + w[6:], 1.8)


# ---- fit on synthetic points ------------------------------------------------

def points(tau, off, period, duty, n=12):
    pts = []
    for k in range(n):
        phi = (k + 0.37) * period / n
        bits = [1 if ((phi - (i + 1) * tau - off) % period) < duty * period else 0
                for i in range(32)]
        r, f = tdc.edge_positions(bits)
        pts += [("r", phi, p) for p in r] + [("f", phi, p) for p in f]
    return pts


@pytest.mark.parametrize("tau", [29.0, 38.0, 60.0])
def test_fit_recovers_tau_and_offset(tau):
    period = 830.3
    fit = tdc.fit_tau(points(tau, 25.0, period, 0.5), period)
    assert fit["tau"] == pytest.approx(tau, rel=0.02)
    assert fit["tau_r"] == pytest.approx(tau, rel=0.04)
    assert fit["tau_f"] == pytest.approx(tau, rel=0.04)
    assert tdc.offset_at_tap0(fit["tau"], fit["b_r"]) == pytest.approx(25.0, abs=0.3 * tau)
    assert fit["resid_max"] <= 0.75


def test_fit_swapped_kinds_moves_offset_half_a_period():
    period = 830.3
    pts = [("f" if k == "r" else "r", phi, p) for k, phi, p in points(40.0, 25.0, period, 0.5)]
    fit = tdc.fit_tau(pts, period)
    off = tdc.offset_at_tap0(fit["tau"], fit["b_r"])
    # the rising edges now read the falling ones: half a period away (mod T)
    d = (off - 25.0) % period
    assert abs(d - period / 2) < 40.0


@pytest.mark.parametrize("where", [0, -1])
def test_fit_worst_residual_in_either_order(where):
    period = 830.3
    pts = points(40.0, 25.0, period, 0.5)
    base = tdc.fit_tau(pts, period)["resid_max"]
    kind, phi, p = pts[where]
    pts[where] = (kind, phi, p + 3)
    worst = tdc.fit_tau(pts, period)["resid_max"]
    assert worst > 2.0 and worst > base + 1.5


def test_fit_too_few_points_fails():
    with pytest.raises(ValueError):
        tdc.fit_tau(points(40.0, 25.0, 830.3, 0.5, n=2)[:3], 830.3)
    with pytest.raises(ValueError):
        tdc.fit_tau([("x", 1.0, 2)] * 8, 830.3)


# ---- whole evaluation on synthetic measure logs ----------------------------

def test_log_tau40():
    fig = figures("tdc_log_tau40.txt")
    assert fig["tau_ps"] == pytest.approx(40.0, rel=0.02)
    assert fig["window_ps"] == pytest.approx(32 * 40.0, rel=0.02)
    assert fig["offset_ps"] == pytest.approx(30.0, abs=12.0)
    assert fig["cnt_ok"] == 1
    assert fig["bubbles"] == 0 and fig["bad_levels"] == 0
    assert fig["decode_err_stages"] <= 0.75
    assert fig["odd_even_min"] >= 2
    assert fig["power_mw"] == pytest.approx(0.3e-3 * 1.8 * 1e3)
    assert fig["tcq_res_ps"] == pytest.approx(150.0)


def test_log_tau55_duty46():
    fig = figures("tdc_log_tau55_duty46.txt")
    assert fig["tau_ps"] == pytest.approx(55.0, rel=0.02)
    assert fig["offset_ps"] == pytest.approx(-20.0, abs=16.0)
    assert fig["cnt_ok"] == 1


def test_log_pairs_lsb_caught():
    fig = figures("tdc_log_tau40_pairs.txt")
    assert fig["odd_even_min"] == 0


def test_odd_even_min_either_order():
    r_even = [("r", 0.0, 2), ("r", 0.0, 4), ("r", 0.0, 5)]
    f_odd = [("f", 0.0, 3), ("f", 0.0, 7), ("f", 0.0, 9), ("f", 0.0, 10)]
    assert tdc.odd_even_min(r_even + f_odd) == 1
    assert tdc.odd_even_min(f_odd + r_even) == 1
    with pytest.raises(ValueError):
        tdc.odd_even_min(r_even)


def test_log_wrong_count_caught():
    assert figures("tdc_log_cnt_wrong.txt")["cnt_ok"] == 0


@pytest.mark.parametrize("name", ["tdc_log_truncated.txt", "tdc_log_garbled.txt"])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        figures(name)


def test_missing_log_fails():
    with pytest.raises(OSError):
        figures("tdc_log_absent.txt")


# ---- the bench's REF cycles ------------------------------------------------

def edges_of(run):
    """(time ps, level) corners of a run's REF source, in the REF polarity."""
    pts = tdc.ref_pwl(run).split()
    return [(float(t[:-1]), 0 if v != "0" else 1) for t, v in zip(pts[::2], pts[1::2])]


def test_word_cycles_fill_the_line_and_settle_the_count():
    words = [k for run in tdc.RUN_WORDS for k in run]
    assert sorted(words) == list(range(tdc.N_SAMPLES))
    for run, ks in enumerate(tdc.RUN_WORDS):
        pts = edges_of(run)
        rises = [t for (t, v), (_, w) in zip(pts, pts[1:]) if v == 0 and w == 1]
        falls = [t for (t, v), (_, w) in zip(pts, pts[1:]) if v == 1 and w == 0]
        want = [tdc.ref_rise_ps(k) for k in ks]
        if run == tdc.N_RUNS - 1:
            want.append(tdc.power_rise_ps())
        assert rises == pytest.approx(want, abs=0.1)
        for j, k in enumerate(ks):
            assert falls[j] - rises[j] >= tdc.CNT_AFTER_REF_PS + 400.0   # the count settles first
            assert falls[j] < tdc.read_time_ps(k)
            if j + 1 < len(rises):
                assert rises[j + 1] - falls[j] >= 2600.0          # the line fills (2.3 ns at ss_hot)
                assert tdc.read_time_ps(k) < rises[j + 1]
    # the power cycle: a whole 50 MHz cycle at its nominal phase, inside the run
    assert falls[-1] - rises[-1] == pytest.approx(tdc.T_REF_PS / 2, abs=0.1)
    assert (tdc.power_rise_ps() - tdc.TR0_PS) / tdc.ckv_period_ps() == \
        pytest.approx(round((tdc.power_rise_ps() - tdc.TR0_PS) / tdc.ckv_period_ps()))
    # every word cycle is whole ckv periods: the phases do not depend on the run
    assert tdc.word_cycle_ps() / tdc.ckv_period_ps() == pytest.approx(round(tdc.WORD_CYCLES))


def test_run_of_refuses_an_unread_word():
    assert tdc.run_of(5) == (1, 0) and tdc.run_of(4) == (0, 4)
    with pytest.raises(ValueError):
        tdc.run_of(tdc.N_SAMPLES)
