"""Tests of the reference-spur estimate (model/spur.py) and the spur run's
measurement (benches/spurlib.py) on inputs with known answers (tests/cases/spur_*,
written by tests/cases/spur_make_cases.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import dcolib  # noqa: E402
import loop_linear  # noqa: E402
import spur  # noqa: E402
import spurlib  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
F_REF = 50e6


def measured(name, lsb_hz=172e3, n_settle=1, n_meas=4):
    """model/spur.py's figures from a case's ckv edges over n_meas REF cycles after n_settle."""
    t, c = dcolib.read_wave(CASES / name, 3)
    ref_r = dcolib.crossings(t, c[:, 1], VDD / 2, rising=True)
    if len(ref_r) < n_settle + n_meas + 1:
        raise ValueError(f"only {len(ref_r)} REF rising edges")
    e = dcolib.crossings(t, c[:, 0], VDD / 2, rising=True)
    e = e[(e >= ref_r[n_settle]) & (e < ref_r[n_settle + n_meas])]
    return spur.spur_estimate(e, lsb_hz, F_REF, toggle_n_lsb=1.0, half_odd=(1, 3), min_ref_cycles=0.95 * n_meas)


# ---- the sideband of a known modulation ------------------------------------------
def test_small_pm_sideband_is_half_the_index():
    """Phase modulation of index beta: each first sideband is beta/2 in amplitude,
    20 log10(beta/2), not 10 log10 (power) and not beta (one side holding both)."""
    assert spur.pm_sideband_dbc(1e-3) == pytest.approx(20 * math.log10(5e-4), abs=1e-4)


def test_pm_sideband_at_index_one():
    """J1(1)/J0(1) = 0.440051/0.765198 (tables): -4.806 dBc."""
    assert spur.pm_sideband_dbc(1.0) == pytest.approx(20 * math.log10(0.440051 / 0.765198), abs=1e-4)


def test_one_ps_at_f_ref():
    """1 ps peak time error at 1.2 GHz: beta = 2 pi 1.2e9 1e-12, sideband -48.47 dBc."""
    f = measured("spur_pm_1ps.txt")
    assert f["spur_dbc"] == pytest.approx(20 * math.log10(math.pi * 1.2e9 * 1e-12), abs=0.01)
    assert f["spur_dbc"] == pytest.approx(-48.47, abs=0.01)
    assert f["spur_h1_ps"] == pytest.approx(1.0, abs=0.005)
    assert f["half_measured_dbc"] < -100


def test_harmonics_kept_apart():
    """2 ps at 2 f_ref and 0.5 ps at f_ref: each tone lands at its own harmonic."""
    f = measured("spur_pm_h2.txt")
    assert f["spur_h1_ps"] == pytest.approx(0.5, abs=0.005)
    assert f["spur_h2_ps"] == pytest.approx(2.0, abs=0.005)
    assert f["spur_dbc"] == pytest.approx(-54.49, abs=0.02)
    assert f["spur_h2_dbc"] == pytest.approx(-42.45, abs=0.02)


def test_toggle_tone_at_half_f_ref():
    """+-172 kHz in alternate REF cycles: -47.17 dBc at f_ref/2, measured and computed,
    and no tone at f_ref."""
    f = measured("spur_toggle.txt")
    want = 20 * math.log10(4 * 172e3 / (math.pi * 50e6))
    assert f["half_measured_dbc"] == pytest.approx(want, abs=0.05)
    assert f["half_toggle_dbc"] == pytest.approx(want, abs=0.01)
    assert f["spur_dbc"] < -90


def test_toggle_amplitude_scales_the_tone():
    """Half the toggle, 6.02 dB less: the amplitude, not the power."""
    assert spur.toggle_tone_dbc(172e3, 0.5) - spur.toggle_tone_dbc(172e3, 1.0) == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("name", ["spur_missing_edge.txt", "spur_short.txt", "spur_garbled.txt",
                                  "spur_no_such_file.txt"])
def test_bad_inputs_fail(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        measured(name)


def test_fit_refuses_too_few_edges():
    with pytest.raises(ValueError):
        spur.fit_time_error(np.arange(10) / 1.2e9)
    with pytest.raises(ValueError):
        spur.fit_time_error(np.arange(100)[::-1] / 1.2e9)         # not increasing


# ---- the loop's transfer -------------------------------------------------------------
def test_loop_leaves_f_ref_harmonics_and_shapes_the_rest():
    cl = loop_linear.closed_loop(0.1, 1 / 32, 2.0)
    assert spur.loop_factor(50e6, 50e6, cl) == 1.0
    assert spur.loop_factor(100e6, 50e6, cl) == 1.0
    assert spur.loop_factor(100e3, 50e6, cl) == pytest.approx(abs(cl.one_minus_h(100e3)))
    assert spur.loop_factor(100e3, 50e6, cl) < 0.1           # a slow disturbance is suppressed
    with pytest.raises(ValueError):
        spur.loop_factor(1e6, 50e6, None)


# ---- the code pair of the run ----------------------------------------------------------
@pytest.mark.parametrize("c,want", [(512, (527, 528)), (520, (527, 528)), (500, (495, 496)),
                                    (130, (143, 144)), (0, (15, 16)), (1023, (1007, 1008))])
def test_toggle_codes_take_a_segment_carry(c, want):
    lo, hi = spurlib.toggle_codes(c)
    assert (lo, hi) == want
    assert hi % 16 == 0 and hi % 128 != 0


# ---- the other blocks' current ----------------------------------------------------------
def square_current(t_a=1e-9, lo=0.5e-3, hi=1.5e-3):
    """A supply source's current (negative: delivering) that draws hi for the first half of
    each REF cycle from t_a and lo for the second, on an uneven time grid."""
    t = np.sort(np.concatenate([np.linspace(0, 45e-9, 3001), np.random.default_rng(1).uniform(0, 45e-9, 500)]))
    ph = ((t - t_a) * F_REF) % 1.0
    return t, -np.where(ph < 0.5, hi, lo)


def test_cycle_current_known_answer():
    t, i = square_current()
    tau, c = spurlib.cycle_current(t, i, 1e-9)
    assert len(tau) == 2000 and tau[1] - tau[0] == pytest.approx(10e-12)
    assert np.mean(c) == pytest.approx(1.0e-3, rel=2e-3)              # drawn: positive
    assert np.mean(c[:900]) == pytest.approx(1.5e-3, rel=1e-3)        # hi first, not lo
    assert np.mean(c[1100:1990]) == pytest.approx(0.5e-3, rel=1e-3)
    with pytest.raises(ValueError):
        spurlib.cycle_current(t, i, 30e-9)             # the record ends inside the cycle


def test_load_harmonics_of_a_square_current():
    """1.5 mA then 0.5 mA: the odd harmonics 4 / (pi k) x 0.5 mA in phase with a sine that
    starts with the cycle, no even ones; the sources draw them from the node."""
    tau = np.arange(2000) * 10e-12
    i = np.where(tau < 10e-9, 1.5e-3, 0.5e-3)
    h = spurlib.load_harmonics(tau, i)
    assert len(h) == spurlib.LOAD_HARM
    assert h[0][0] == pytest.approx(4 / math.pi * 0.5e-3, rel=1e-3)
    assert h[2][0] == pytest.approx(4 / (3 * math.pi) * 0.5e-3, rel=1e-2)
    assert h[1][0] < 1e-9
    assert (h[0][1] + 180) % 360 - 180 == pytest.approx(0.0, abs=0.5)
    lines = spurlib.load_lines(h[:2], "vddd")
    assert lines[0].startswith("iload1 vddd 0 sin(0 0.000636") and " 5e+07 " in lines[0]
    assert " 1e+08 " in lines[1]
    with pytest.raises(ValueError):
        spurlib.load_harmonics(tau[:5], i[:5])


# ---- the tone fit and the three DCOs -----------------------------------------------------
def test_tone_fit_known_answer():
    t = np.linspace(6e-9, 46e-9, 400)
    d = 3e-12 - 1.7e-4 * t + 0.8e-12 * np.sin(2 * math.pi * F_REF * t + 0.3) + 0.2e-12 * np.cos(4 * math.pi * F_REF * t)
    slope, amp = spurlib.tone_fit(t, d, 6e-9)
    assert slope == pytest.approx(-1.7e-4, rel=1e-6)
    assert amp[1] == pytest.approx(0.8e-12, rel=1e-6)
    assert amp[2] == pytest.approx(0.2e-12, rel=1e-6)
    assert amp[3] < 1e-18
    with pytest.raises(ValueError):
        spurlib.tone_fit(t, d, 30e-9)                  # less than 1.5 REF cycles


F0, LSB, T1, T2, T_END = 1.2e9, 200e3, 6.2e-9, 26.2e-9, 46.2e-9


def four_dcos(k_up, k_down, blk_s):
    """Rising edges of a written DCO (c -> c + 1 at T1 + 0.3 ns, its edges k_up later, back at
    T2 + 0.3 ns, k_down more), one held at F0, one held a code above and one held at F0 with
    a time error blk_s sin(2 pi f_ref t)."""
    held = 0.3e-9 + np.arange(int(T_END * F0) + 1) / F0
    t = np.linspace(0, T_END + 1e-9, 500001)
    a, b = T1 + 0.3e-9, T2 + 0.3e-9
    ph = F0 * t + np.where(t >= a, LSB * (np.minimum(t, b) - a) - F0 * k_up, 0.0)
    ph -= np.where(t >= b, F0 * k_down, 0.0)
    written = np.interp(F0 * held, ph, t)
    above = 0.3e-9 + (held - 0.3e-9) * F0 / (F0 + LSB)
    loaded = held + blk_s * np.sin(2 * math.pi * F_REF * held)
    return written, held, above, loaded


@pytest.mark.parametrize("k_up,k_down,blk", [(-20e-12, -16e-12, 1e-12), (-16e-12, -20e-12, 0.3e-12)])
def test_spur_figures_known_answer(k_up, k_down, blk):
    """LSB, kicks and the blocks' tone come back in both orders; the spur adds the update's
    time error at f_ref (a sawtooth of the mean kick, |mean| / pi) and the blocks' in
    amplitude."""
    ea, eb, ec, ed = four_dcos(k_up, k_down, blk)
    r = spurlib.spur_figures(ea, eb, ec, ed, [T1, T2], T_END, T1)
    assert r["lsb_hz"] == pytest.approx(LSB, rel=0.01)
    assert r["kick_up_ps"] == pytest.approx(k_up * 1e12, abs=0.06)
    assert r["kick_down_ps"] == pytest.approx(k_down * 1e12, abs=0.06)
    assert r["blocks_h1_ps"] == pytest.approx(blk * 1e12, rel=0.02)
    assert r["update_h1_ps"] == pytest.approx(abs(k_up + k_down) / 2 / math.pi * 1e12, rel=0.03)
    assert r["spur_h1_ps"] == pytest.approx(r["update_h1_ps"] + r["blocks_h1_ps"], rel=1e-9)
    assert r["spur_dbc"] == pytest.approx(spur.pm_sideband_dbc(2 * math.pi * r["f_hz"] * r["spur_h1_ps"] * 1e-12))


def test_spur_figures_without_blocks():
    ea, eb, ec, _ = four_dcos(-20e-12, -16e-12, 0.0)
    r = spurlib.spur_figures(ea, eb, ec, None, [T1, T2], T_END, T1)
    assert r["blocks_h1_ps"] == 0.0
    assert r["spur_h1_ps"] == pytest.approx(r["update_h1_ps"])


def test_spur_figures_swapped_dcos_fail():
    ea, eb, ec, ed = four_dcos(-20e-12, -16e-12, 1e-12)
    with pytest.raises(ValueError):
        spurlib.spur_figures(ea, ec, eb, ed, [T1, T2], T_END, T1)     # held and code-above swapped


# ---- the kicks of a toggle ---------------------------------------------------------------
def test_kick_toggle_known_tones():
    """The same kick every write is a sawtooth of its size: |k| / pi at f_ref, nothing at
    f_ref/2; kicks of opposite sign are a square wave of half their difference: 4/pi x that
    at f_ref/2; a toggle without kicks gives model's toggle tone of half an LSB either side."""
    r = spur.kick_toggle_tones(1.2e9, 0.0, -1e-12, -1e-12)
    assert r["fref_ps"] == pytest.approx(1 / math.pi, rel=0.01)
    assert r["half_ps"] < 0.01
    r = spur.kick_toggle_tones(1.2e9, 0.0, 1e-12, -1e-12)
    assert r["half_ps"] == pytest.approx(4 / math.pi * 0.5, rel=0.01)
    assert r["fref_ps"] < 0.01
    r = spur.kick_toggle_tones(1.2e9, 172e3, 0.0, 0.0)
    assert r["half_dbc"] == pytest.approx(spur.toggle_tone_dbc(172e3, 0.5), abs=0.05)
