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
    d = dcolib.deck([(5, 513)], "h.spice", "n.spice", 1.8, "p")
    assert "alter vband0 dc = 1.8" in d and "alter vband2 dc = 1.8" in d and "alter vband1 dc = 0.0" in d
    assert "alter vfine9 dc = 1.8" in d and "alter vfine0 dc = 1.8" in d and "alter vfine1 dc = 0.0" in d
    with pytest.raises(ValueError):
        dcolib.deck([(256, 0)], "h.spice", "n.spice", 1.8, "p")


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
