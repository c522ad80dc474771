"""Tests of the loop bench's measurements (benches/loop/measure.py, preset.py)
and of the power bench's averaging, on inputs with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/loop"))

import measure  # noqa: E402
import preset   # noqa: E402

CASES = ROOT / "tests/cases"


def trace_rows(e, lock):
    return {"t_ps": np.arange(len(e)) * 20000, "e_q8": np.array(e), "fine": np.full(len(e), 512),
            "band": np.full(len(e), 40), "lock": np.array(lock), "lol": np.zeros(len(e), int),
            "state": np.full(len(e), 5)}


def test_read_trace_known_file():
    tr = measure.read_trace(CASES / "loop_trace_locked.txt")
    assert len(tr["e_q8"]) == 40
    assert tr["e_q8"][12] == -77          # the +0.3-cycle REF shift: e = -0.3 cycle
    assert tr["lock"][-1] == 1


@pytest.mark.parametrize("name", ["loop_trace_garbled.txt", "loop_trace_short_row.txt", "no_such_trace.txt"])
def test_read_trace_bad_input_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        measure.read_trace(CASES / name)


def test_read_trace_empty_fails(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_text("\n")
    with pytest.raises(ValueError):
        measure.read_trace(p)


def test_lock_window():
    assert measure.lock_window_q8(187) == 32.0            # 1/8 cycle wins at tt
    assert measure.lock_window_q8(295) == pytest.approx(36.875)   # tau/T = 0.072 (finding R2): 2 tau/T wins


def test_judge_lock_met_from_file():
    tr = measure.read_trace(CASES / "loop_trace_locked.txt")
    locked, k, worst = measure.judge_lock(tr, 32.0, after_cycle=12)
    assert locked == 1 and k == 30 and worst == pytest.approx(6 / 256)


def test_judge_lock_excursion_after_lock_fails():
    e = [0] * 10 + [40] + [0] * 9          # |e| = 40/256 > 1/8 after lock rose
    lock = [0] * 5 + [1] * 15
    locked, k, worst = measure.judge_lock(trace_rows(e, lock), 32.0, after_cycle=2)
    assert locked == 0 and k == 5 and worst == pytest.approx(40 / 256)


def test_judge_lock_before_step_does_not_count():
    e = [0] * 20
    lock = [1] * 20                          # lock rose before the phase step: the step is not covered
    assert measure.judge_lock(trace_rows(e, lock), 32.0, after_cycle=3)[0] == 0


def test_judge_lock_lost_at_end():
    e = [0] * 20
    lock = [0] * 5 + [1] * 14 + [0]
    assert measure.judge_lock(trace_rows(e, lock), 32.0, after_cycle=2) == (0, None, None)


def test_judge_lock_takes_last_rise():
    e = [0] * 8 + [90] * 2 + [0] * 10       # lock lost and found again: the last rise counts
    lock = [0] * 3 + [1] * 6 + [0] * 4 + [1] * 7
    locked, k, _ = measure.judge_lock(trace_rows(e, lock), 32.0, after_cycle=2)
    assert locked == 1 and k == 13


def test_settle_cycles():
    e = [0, -77, -60, -40, -20, -31, -10, 5, 0, 2]
    assert measure.settle_cycles(e, 1, 32) == 3       # -77, -60, -40 outside 32/256; -31 is inside
    e = [0, -77, -20, 40, -10, 0]
    assert measure.settle_cycles(e, 1, 32) == 3       # a later excursion counts, not the first entry
    assert measure.settle_cycles([0, 100, 100], 1, 32) is None


def test_crossings_and_edges_sign():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)     # 1 GHz, rising through 0.9 V at 0, 1, 2 ... ns
    r = measure.crossings(t, v, 0.9, rising=True)
    f = measure.crossings(t, v, 0.9, rising=False)
    assert np.allclose(np.diff(r), 1e-9, rtol=1e-4)
    assert np.allclose(f[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=2e-12)    # a swapped edge would be 0.5 ns off
    assert measure.frequency_at_end(r, 5e-9) == pytest.approx(1e9, rel=1e-4)


def test_dco_phase_at():
    ckv = np.arange(0, 100) * 1e-9               # rising edges every 1 ns
    ref = np.array([10.25e-9, 30.75e-9])
    ph = measure.dco_phase_at(ref, ckv)
    assert ph == pytest.approx([10.25, 30.75])


def test_read_waves_checks_columns(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    t, w = measure.read_waves(p, ["a", "b"])
    assert w["b"][1] == 2.5
    with pytest.raises(ValueError):
        measure.read_waves(p, ["a", "b", "c"])
    with pytest.raises(FileNotFoundError):
        measure.read_waves(tmp_path / "none.txt", ["a"])


def plan_table(f_top=1.7e9, r=0.00941, kappa=1e-4):
    return {b: {c: f_top / (1 + r * b) * (1 + kappa * (c - 512)) for c in (0, 1023)} for b in range(256)}


def test_fine_for_interpolates_and_rejects_falling():
    assert preset.fine_for({0: 1.0e9, 1000: 1.1e9}, 1.05e9) == pytest.approx(500)
    assert preset.fine_for({0: 1.0e9, 1000: 1.1e9}, 1.2e9) is None
    with pytest.raises(ValueError):
        preset.fine_for({0: 1.1e9, 1000: 1.0e9}, 1.05e9)       # a falling characteristic is a sign error


def test_choose_puts_fine_outside_window_and_lands_inside():
    pick = preset.choose(plan_table(), 1.2e9)
    assert pick["band_step_expected"] == 1
    assert not preset.WINDOW_LO <= pick["fine"] <= preset.WINDOW_HI
    assert preset.WINDOW_LO < pick["target_fine"] < preset.WINDOW_HI
    # above the window the loop steps to the faster band (band - 1), below it to the slower one
    assert pick["target_band"] == pick["band"] + (-1 if pick["fine"] > preset.WINDOW_HI else 1)
    # the step is the difference of the two bands' codes, about 66 LSB for this law
    assert pick["step"] == pytest.approx(pick["fine"] - pick["target_fine"], abs=1)
    assert 55 < pick["step"] < 75


def linear_table(mid_code, step, centre=54, kappa=1.4e-4, f=1.2e9):
    """Bands whose code for f is mid_code + step * (band - centre)."""
    table = {}
    for b in range(centre - 7, centre + 8):
        c = mid_code + step * (b - centre)
        table[b] = {code: f * (1 + kappa * (code - c)) for code in (0, 1023)}
    return table


def test_choose_below_window_when_above_has_no_room():
    # codes 529 + 60 k: above, 769 would land on 709, 7 LSB short of 716; below, 289 lands on 349
    pick = preset.choose(linear_table(529, 60), 1.2e9)
    assert pick["band"] == 50 and pick["target_band"] == 51
    assert pick["fine"] == 289 and pick["target_fine"] == pytest.approx(349, abs=1)
    assert pick["step"] == 60


def test_choose_above_window_when_below_has_no_room():
    # codes 490 + 60 k: below, 250 would land on 310, 3 LSB inside; above, 730 lands on 670
    pick = preset.choose(linear_table(490, 60), 1.2e9)
    assert pick["band"] == 58 and pick["target_band"] == 57
    assert pick["fine"] == 730 and pick["target_fine"] == pytest.approx(670, abs=1)


def test_choose_without_room_falls_back_to_mid():
    # two bands only, far apart: no band above the window whose neighbour lands inside
    table = {10: {0: 1.15e9, 1023: 1.25e9}, 11: {0: 0.9e9, 1023: 0.95e9}}
    pick = preset.choose(table, 1.2e9)
    assert pick["band_step_expected"] == 0 and pick["band"] == 10


def test_choose_no_band_fails():
    with pytest.raises(ValueError):
        preset.choose({0: {0: 0.5e9, 1023: 0.6e9}}, 1.2e9)


def test_mean_power_sign_and_value():
    import power
    t = np.linspace(0, 100e-9, 1001)
    i = -np.full_like(t, 2e-3)            # 2 mA delivered by the source
    assert power.mean_power(t, i, 1.8, 50e-9) == pytest.approx(3.6e-3)
    with pytest.raises(ValueError):
        power.mean_power(t, i, 1.8, 99.99e-9)


def test_periods_in_stages():
    import tdclib
    # T = 22 stages at 46 % duty: high 10, low 12 (a rising edge is 1s at small index)
    words = [([5, 27], [15]), ([11], [1, 23])]
    stages, n = tdclib.periods_in_stages(words)
    assert stages == pytest.approx(22) and n == 2
    # a duty error must not move it: high 12, low 10
    assert tdclib.periods_in_stages([([3, 25], [15])])[0] == pytest.approx(22)
    with pytest.raises(ValueError):
        tdclib.periods_in_stages([([10], [20])])        # two edges only: no period
