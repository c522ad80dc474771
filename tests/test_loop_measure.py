"""Tests of the loop bench's measurements (benches/loop/measure.py, stand_ins.py,
preset.py, tdclib.py, the register writes of deck.py),
on inputs with known answers (tests/cases/loop_make_cases.py writes the files)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/loop"))

import deck       # noqa: E402
import measure    # noqa: E402
import preset     # noqa: E402
import stand_ins  # noqa: E402

CASES = ROOT / "tests/cases"
VDD = 1.8


def trace_rows(e, lock, fine=None):
    n = len(e)
    return {"t_ps": np.arange(n) * 20000, "k": np.arange(n), "edges": np.full(n, 24), "e_q8": np.array(e),
            "fine": np.array(fine if fine is not None else [512] * n), "band": np.full(n, 40),
            "lock": np.array(lock), "lol": np.zeros(n, int), "state": np.full(n, 5), "pos": np.full(n, 12),
            "dq": np.zeros(n, int), "cnt_r": np.zeros(n, int), "tdc_r": np.zeros(n, int)}


# ---- the trace -------------------------------------------------------------------
def test_read_trace_known_file():
    tr = measure.read_trace(CASES / "loop_trace_locked.txt")
    assert len(tr["e_q8"]) == 40
    assert tr["e_q8"][12] == -77          # the +0.3-cycle REF step read at cycle 12: e = -0.3 cycle
    assert tr["k"][12] == 12 and tr["lock"][-1] == 1
    assert tr["tdc_r"][0] == 0x00FFC007   # the word is hex
    assert tr["fine"][12] - tr["fine"][11] == -26


@pytest.mark.parametrize("name", ["loop_trace_garbled.txt", "loop_trace_short_row.txt",
                                  "loop_trace_unknown.txt", "no_such_trace.txt"])
def test_read_trace_bad_input_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        measure.read_trace(CASES / name)


def test_read_trace_empty_fails(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_text("\n")
    with pytest.raises(ValueError):
        measure.read_trace(p)


def test_lock_window():
    assert measure.lock_window(0.0386) == 0.125                   # ff_cold: 1/8 cycle wins
    assert measure.lock_window(0.0635) == pytest.approx(0.1905)   # ss_hot: three TDC steps
    assert measure.lock_window(0.08) == pytest.approx(7 / 32)     # held below the loss threshold of 1/4


def test_judge_lock_met_from_file():
    tr = measure.read_trace(CASES / "loop_trace_locked.txt")
    locked, k, worst = measure.judge_lock(tr, 0.125, after_row=12)
    assert locked == 1 and k == 30 and worst == pytest.approx(1 / 256)


def test_judge_lock_wander_after_lock_holds():
    e = [0] * 10 + [40] * 3 + [0] * 7      # |e| = 40/256 > 1/8 after lock rose, inside 1/4
    lock = [0] * 5 + [1] * 15
    locked, k, worst = measure.judge_lock(trace_rows(e, lock), 0.125, after_row=2)
    assert locked == 1 and k == 5 and worst == pytest.approx(40 / 256)


def test_judge_lock_loss_with_lock_high_fails():
    # four rows beyond 1/4 cycle drop lock in the logic: lock still high there disagrees
    e = [0] * 10 + [70] * 4 + [0] * 6
    lock = [0] * 5 + [1] * 15
    locked, k, worst = measure.judge_lock(trace_rows(e, lock), 0.125, after_row=2)
    assert locked == 0 and k == 5 and worst == pytest.approx(70 / 256)
    # three such rows keep lock (the fourth would drop it)
    e = [0] * 10 + [70] * 3 + [-70] + [0] * 6
    assert measure.judge_lock(trace_rows(e, lock), 0.125, after_row=2)[0] == 0
    e = [0] * 10 + [70] * 3 + [0] * 7
    assert measure.judge_lock(trace_rows(e, lock), 0.125, after_row=2)[0] == 1


def test_judge_lock_before_step_does_not_count():
    assert measure.judge_lock(trace_rows([0] * 20, [1] * 20), 0.125, after_row=3)[0] == 0


def test_judge_lock_held_through_the_step():
    # lock shown before the step (row 10) and not dropped by it: the last 16 rows judge
    e = [0] * 10 + [77] * 3 + [0] * 16
    lock = [0] * 2 + [1] * 27
    assert measure.judge_lock(trace_rows(e, lock), 0.125, after_row=10, hold=16) == (1, 2, 0.0)
    # without a hold the rise before the step does not count
    assert measure.judge_lock(trace_rows(e, lock), 0.125, after_row=10)[0] == 0


def test_judge_lock_held_through_the_step_needs_its_hold():
    # 15 rows after the excursion: the 16 judged rows reach into the excursion
    e = [0] * 10 + [77] * 3 + [0] * 15
    lock = [0] * 2 + [1] * 26
    locked, k, worst = measure.judge_lock(trace_rows(e, lock), 0.125, after_row=10, hold=16)
    assert locked == 0 and k == 2 and worst == pytest.approx(77 / 256)
    # 16 rows after the step, but the hold not all after it
    assert measure.judge_lock(trace_rows([0] * 20, [1] * 20), 0.125, after_row=5, hold=16)[0] == 0
    assert measure.judge_lock(trace_rows([0] * 20, [1] * 20), 0.125, after_row=4, hold=16)[0] == 1


def test_judge_lock_lost_at_end():
    lock = [0] * 5 + [1] * 14 + [0]
    assert measure.judge_lock(trace_rows([0] * 20, lock), 0.125, after_row=2) == (0, None, None)


def test_judge_lock_takes_last_rise():
    e = [0] * 8 + [90] * 2 + [0] * 10       # lock lost and found again: the last rise counts
    lock = [0] * 3 + [1] * 6 + [0] * 4 + [1] * 7
    locked, k, _ = measure.judge_lock(trace_rows(e, lock), 0.125, after_row=2)
    assert locked == 1 and k == 13


def test_settle_cycles():
    e = [0, -77, -60, -40, -20, -31, -10, 5, 0, 2]
    assert measure.settle_cycles(e, 1, 32) == 3       # -77, -60, -40 outside 32/256; -31 is inside
    e = [0, -77, -20, 40, -10, 0]
    assert measure.settle_cycles(e, 1, 32) == 3       # a later excursion counts, not the first entry
    assert measure.settle_cycles([0, 100, 100], 1, 32) is None


# ---- the waveform: edges, phase, drift -------------------------------------------
def step_waves():
    t, w = measure.read_waves(CASES / "loop_waves_step.txt", ["ref", "ckv", "lock"])
    return measure.crossings(t, w["ref"], VDD / 2), measure.crossings(t, w["ckv"], VDD / 2), t, w


def test_edges_per_cycle_from_file():
    ref_r, ckv_r, _, _ = step_waves()
    assert len(ref_r) == 10
    assert list(measure.edges_per_cycle(ref_r, ckv_r)) == [24] * 9


def test_edges_per_cycle_catches_a_factor_of_two():
    ref = np.arange(5) * 20e-9 + 0.3e-9
    ckv = np.arange(0, 250) * (1 / 2.4e9)
    assert list(measure.edges_per_cycle(ref, ckv)) == [48] * 4
    assert list(measure.edges_per_cycle(ref, ckv[::2])) == [24] * 4


def test_wave_phase_error_step_from_file():
    ref_r, ckv_r, _, _ = step_waves()
    w, psi = measure.wave_phase_error(ref_r, ckv_r, 24)
    assert w[:4] == pytest.approx([0.0] * 4, abs=1e-3)          # REF half a period after a ckv rise: lock point
    assert w[4:] == pytest.approx([-0.3] * 6, abs=1e-3)         # REF 0.3 cycle later: the DCO leads, e < 0
    assert measure.drift(psi, 6) == pytest.approx(0.0, abs=1e-3)
    assert measure.drift(psi, 7) == pytest.approx(0.3, abs=1e-3)


def test_wave_phase_error_swapped_edge_reads_half_a_cycle_off():
    # the lock point sits half a period after a rising edge, i.e. on a falling edge at 50 % duty:
    # falling edges in place of rising ones would read the locked waveform as +-1/2, not 0
    ref_r, _, t, w = step_waves()
    ckv_f = measure.crossings(t, w["ckv"], VDD / 2, rising=False)
    wf, _ = measure.wave_phase_error(ref_r, ckv_f, 24)
    assert abs(wf[0]) == pytest.approx(0.5, abs=2e-3)


def test_wave_phase_error_sign_slow_dco():
    ref = np.arange(8) * 20e-9 + 0.5 / 1.2e9 + 1e-9
    ckv = 1e-9 + np.arange(0, 200) / 1.19e9            # 10 MHz slow: the phase lags more every cycle
    w, psi = measure.wave_phase_error(ref, ckv, 24)
    assert np.all(np.diff(w) > 0)                       # e rises for a slow DCO
    assert np.diff(psi) == pytest.approx([24 * (1.19 / 1.2 - 1)] * 7, rel=1e-3)


def test_drift_both_orders():
    assert measure.drift([0.0, 0.1, 0.05, 0.3], 3) == pytest.approx(0.25)
    assert measure.drift([0.3, 0.05, 0.1, 0.0], 3) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        measure.drift([0.1], 3)


def test_e_against_wave_offset_and_worst():
    w = np.array([0.0, 0.0, -0.3, -0.2, -0.1])
    e = np.array([9.0, 0.05, 0.05, -0.25, -0.15, -0.05])     # row k reads the word of edge k - 1
    k = np.arange(6)
    off, worst = measure.e_against_wave(k, e, w, range(1, 6))
    assert off == pytest.approx(0.05) and worst == pytest.approx(0.0, abs=1e-12)
    e2 = e.copy()
    e2[3] += 1.0                                             # a misread by a whole cycle: half of it either side
    assert measure.e_against_wave(k, e2, w, range(1, 6)) == pytest.approx((0.55, 0.5))
    e3 = e.copy()
    e3[2], e3[4] = e3[2] + 0.04, e3[4] - 0.02                # unequal errors in both orders: range 0.06
    assert measure.e_against_wave(k, e3, w, range(1, 6)) == pytest.approx((0.06, 0.03))
    assert measure.e_against_wave(k[::-1], e3[::-1], w, range(0, 5)) == pytest.approx((0.06, 0.03))
    with pytest.raises(ValueError):
        measure.e_against_wave(k, e, w, [0])                 # row 0 has no word in the waveform
    # a logic that registers the word once more: row k holds the e of edge k - 2
    e_late = np.concatenate([[9.0], e])
    assert measure.e_against_wave(np.arange(7), e_late, w, range(2, 7), lag=2) == pytest.approx((0.05, 0.0))
    assert measure.e_against_wave(np.arange(7), e_late, w, range(2, 6), lag=1)[1] > 0.1


def test_cycle_frequency():
    ref = np.arange(4) * 20e-9 + 0.2e-9
    ckv = np.concatenate([np.arange(24) / 1.2e9, 20e-9 + np.arange(25) / 1.25e9, 40e-9 + np.arange(50) / 1.1e9])
    f = measure.cycle_frequency(ref, ckv)
    assert f == pytest.approx([1.2e9, 1.25e9, 1.1e9], rel=1e-9)


@pytest.mark.parametrize("sign", [+1, -1])
def test_first_correction_sign_both_ways(sign):
    f = np.array([1.2e9, 1.2e9, 1.2e9, 1.2e9, 1.2e9 - sign * 3e6, 1.2e9])
    fine = [512, 512, 512, 512 - sign * 26, 500, 505]
    ok, d_fine, d_f = measure.first_correction(fine, range(6), 2, sign, f)
    assert ok == 1 and d_fine == -sign * 26 and d_f == pytest.approx(-sign * 3e6)
    # the wrong sign in either the code or the waveform fails
    assert measure.first_correction(fine, range(6), 2, -sign, f)[0] == 0
    f_wrong = np.array([1.2e9, 1.2e9, 1.2e9, 1.2e9, 1.2e9 + sign * 3e6, 1.2e9])   # the DCO moved the other way
    assert measure.first_correction(fine, range(6), 2, sign, f_wrong)[0] == 0


def test_first_correction_lag_two():
    f = np.array([1.2e9, 1.2e9, 1.2e9, 1.2e9, 1.2e9, 1.197e9, 1.2e9])
    fine = [512, 512, 512, 512, 486, 490, 495]               # the code moves one row later
    assert measure.first_correction(fine, range(7), 2, +1, f, lag=2)[:2] == (1, -26)
    assert measure.first_correction(fine, range(7), 2, +1, f, lag=1)[0] == 0


def test_first_correction_missing_rows_fail():
    with pytest.raises(ValueError):
        measure.first_correction([512, 500], [0, 1], 2, +1, np.ones(6))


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
    ph = measure.dco_phase_at(np.array([10.25e-9, 30.75e-9]), ckv)
    assert ph == pytest.approx([10.25, 30.75])


def test_read_waves_checks_columns(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("".join(f"{i}e-9 1 {i}e-9 2\n" for i in range(12)))
    t, w = measure.read_waves(p, ["a", "b"])
    assert w["b"][1] == 2
    with pytest.raises(ValueError):
        measure.read_waves(p, ["a", "b", "c"])
    with pytest.raises(FileNotFoundError):
        measure.read_waves(tmp_path / "none.txt", ["a"])
    with pytest.raises(ValueError):
        measure.read_waves(CASES / "loop_waves_garbled.txt", ["ref", "ckv", "lock"])


def test_window_mean_drift():
    t = np.linspace(0, 100e-9, 10001)
    v = 1.0 + 1e6 * t                         # 1 mV a ns
    assert measure.window_mean_drift(t, v, 90e-9, 2e-9, 20e-9) == pytest.approx(20e-3, rel=1e-6)
    assert measure.window_mean_drift(t, v[::-1], 90e-9, 2e-9, 20e-9) == pytest.approx(-20e-3, rel=1e-6)


# ---- the stand-ins' fits ----------------------------------------------------------
def test_rise_charge_capacitance():
    t = np.linspace(0, 10e-9, 100001)
    c = 5e-15
    v = np.clip((t % 1e-9 - 0.1e-9) / 40e-12, 0, 1) * VDD * ((t % 1e-9) < 0.5e-9)
    i = -c * np.gradient(v, t)                # the source delivers C dV/dt while v rises
    rises = np.arange(1, 9) * 1e-9 + 0.1e-9
    assert stand_ins.rise_charge_capacitance(t, i, rises, 0.3e-9, VDD) == pytest.approx(c, rel=1e-2)
    assert stand_ins.rise_charge_capacitance(t, 2 * i, rises, 0.3e-9, VDD) == pytest.approx(2 * c, rel=1e-2)
    with pytest.raises(ValueError):
        stand_ins.rise_charge_capacitance(t, i, rises[:1], 0.3e-9, VDD)


def test_ckr_to_cnt_delay_takes_the_latest_bit():
    ckr = np.array([1e-9, 6e-9])
    bits = [np.array([1.2e-9, 6.25e-9]), np.array([1.35e-9]), np.array([])]
    assert stand_ins.ckr_to_cnt_delay(ckr, bits, 2e-9) == pytest.approx(0.35e-9)
    bits_rev = [np.array([1.35e-9]), np.array([1.2e-9, 6.25e-9])]
    assert stand_ins.ckr_to_cnt_delay(ckr, bits_rev, 2e-9) == pytest.approx(0.35e-9)
    with pytest.raises(ValueError):
        stand_ins.ckr_to_cnt_delay(ckr, [np.array([])], 2e-9)


def test_fine_gain_at():
    pts = {0: 1.0e9, 512: 1.05e9, 1023: 1.12e9}
    assert stand_ins.fine_gain_at(pts, 256) == pytest.approx(0.05e9 / 512 / 1.025e9)
    assert stand_ins.fine_gain_at(pts, 700) > stand_ins.fine_gain_at(pts, 256)
    with pytest.raises(ValueError):
        stand_ins.fine_gain_at(pts, 1100)


# ---- the register writes ------------------------------------------------------------
def test_preset_writes_old_map():
    w = deck.preset_writes(24, 51, 780, 38e-12, 66, mapping="old")
    assert w == [(0, 24), (7, 187 & 0xFF), (8, 0), (9, 66), (4, 51), (5, 780 & 0xFF), (6, 3), (1, 0x14)]


def test_preset_writes_new_map():
    w = deck.preset_writes(24, 51, 780, 40e-12, 300, kappa=125e-6, mapping="new")
    # NORM = round(65536 * 40 ps / 20 ns) = 131; GAIN = 131 for 125 ppm; STEP 300 = 0x12C
    assert w == [(0, 24), (7, 131), (8, 0), (2, 131), (9, 0x2C), (10, 1), (4, 51), (5, 780 & 0xFF), (6, 3),
                 (1, 0x14)]


@pytest.mark.parametrize("args", [(25, 51, 780, 38e-12, 66), (24, 256, 780, 38e-12, 66),
                                  (24, 51, 1024, 38e-12, 66), (24, 51, 780, 0.0, 66)])
def test_preset_writes_refuses_out_of_range(args):
    with pytest.raises(ValueError):
        deck.preset_writes(*args, mapping="old")


def test_preset_writes_new_map_needs_the_gain():
    with pytest.raises(ValueError):
        deck.preset_writes(24, 51, 780, 40e-12, 66, mapping="new")


def test_rtl_map_reads_the_package(tmp_path):
    p = tmp_path / "pkg.sv"
    p.write_text("localparam logic [3:0] ST_FCAL = 4'd5;\nlocalparam logic [3:0] ST_TRACK = 4'd7;\n")
    assert deck.rtl_map(p) == "new" and deck.state_code("ST_TRACK", p) == 7
    p.write_text("localparam logic [2:0] ST_TRACK = 3'd5;\n")
    assert deck.rtl_map(p) == "old" and deck.state_code("ST_TRACK", p) == 5
    with pytest.raises(ValueError):
        deck.state_code("ST_FCAL", p)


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


def test_tdc_zero_offset_wraps_both_ways():
    import tdclib
    assert tdclib.zero_offset([0.5, 0.6], [0.68, 0.78]) == pytest.approx(-0.18)
    assert tdclib.zero_offset([0.05, 0.95], [0.9, 0.8]) == pytest.approx(0.15)      # across the wrap
    assert tdclib.zero_offset([0.9, 0.8], [0.05, 0.95]) == pytest.approx(-0.15)
    with pytest.raises(ValueError):
        tdclib.zero_offset([], [])


def test_step_response_error_known_answers():
    t = np.arange(12)
    model = np.r_[0.0, -0.3 * np.exp(-t[1:] / 5.0)]
    assert measure.step_response_error(model, model, 0.3) == pytest.approx(0.0)
    # an offset of the whole run (another lock point) does not count; a constant 0.03 after the step does
    assert measure.step_response_error(model + 0.2, model, 0.3) == pytest.approx(0.0)
    shifted = model.copy()
    shifted[1:] += 0.03
    assert measure.step_response_error(shifted, model, 0.3) == pytest.approx(10.0)
    assert measure.step_response_error(model, shifted, 0.3) == pytest.approx(10.0)
    # a step of the other sign in one of them: twice the response's rms
    flipped = np.r_[0.0, -model[1:]]
    err = measure.step_response_error(flipped, model, 0.3)
    assert err == pytest.approx(100 * 2 * np.sqrt(np.mean(model[1:] ** 2)) / 0.3)


@pytest.mark.parametrize("a,b,step", [([0.0, 0.1], [0.0], 0.3), ([0.0], [0.0], 0.3),
                                      ([0.0, float("nan")], [0.0, 0.1], 0.3), ([0.0, 0.1], [0.0, 0.1], 0.0)])
def test_step_response_error_refuses(a, b, step):
    with pytest.raises(ValueError):
        measure.step_response_error(a, b, step)


def test_table_f_interpolates_and_refuses_outside():
    pts = {0: 1.0e9, 512: 1.1e9, 1023: 1.3e9}
    assert preset.table_f(pts, 256) == pytest.approx(1.05e9)
    assert preset.table_f(dict(reversed(list(pts.items()))), 767.5) == pytest.approx(1.2e9)
    with pytest.raises(ValueError):
        preset.table_f(pts, 1024)


def test_deck_ends_on_the_stimulus_and_holds_lock(tmp_path):
    w = deck.preset_writes(24, 56, 726, 38e-12, 41, 140e-6, "new")
    t_stop = deck.write_deck(tmp_path / "loop.cir", kind="behav", header="h.spice", netlist=None, vvp="x.vvp",
                             writes=w, hold_s=60e-9, ncyc=100, step_k=40, step_s=250e-12, vdd=1.8,
                             hold=dict(n=16, from_k=42, window=0.125))
    text = (tmp_path / "loop.cir").read_text()
    assert '"+hold_n16" "+hold_from42" "+hold_win_u168192"' in text      # 1/8 cycle in 1/65536
    assert text.index("stop when v(done) > 1.35") < text.index("tran ")
    assert "ddone" in text.split("alogic")[1].split("logic\n")[0]
    # the cap: 100 REF cycles from the main phase's start
    t_main = deck.schedule(w, 60e-9, 100)[0]
    assert t_stop == pytest.approx(t_main + 10e-9 + 1.7e-9 + 100 * 20e-9)
    # without a hold the deck carries none
    deck.write_deck(tmp_path / "b.cir", kind="behav", header="h.spice", netlist=None, vvp="x.vvp", writes=w,
                    hold_s=60e-9, ncyc=10, step_k=2, step_s=250e-12, vdd=1.8)
    assert "hold_n" not in (tmp_path / "b.cir").read_text()


def test_b_code_scales_the_table_by_the_deck_ratio():
    import loop
    pts = {320: 1.18e9, 448: 1.204e9}                     # 187.5 kHz a LSB
    # B's deck 0.2 % slow at 357: the code for 1.2 GHz / 0.998 on the table
    f357 = preset.table_f(pts, 357) * 0.998
    assert loop.b_code(pts, 357, f357, 1.2e9) == 439        # 1.2024 GHz on the table (414 if inverted)
    # a fast deck: 1.1988 GHz on the table, whatever code the deck ran at
    assert loop.b_code(pts, 400, preset.table_f(pts, 400) * 1.001, 1.2e9) == 420
    with pytest.raises(ValueError):
        loop.b_code(pts, 357, f357 * 0.5, 1.2e9)          # not the table's DCO
    with pytest.raises(ValueError):
        loop.b_code(pts, 357, f357 * 1.05, 1.2e9)         # target off the band's table


def test_deck_carries_the_align_window_and_refuses_a_wrong_one(tmp_path):
    w = deck.preset_writes(24, 56, 726, 38e-12, 41, 140e-6, "new")
    kw = dict(kind="behav", header="h.spice", netlist=None, vvp="x.vvp", writes=w, hold_s=2e-9, ncyc=4,
              step_k=2, step_s=250e-12, vdd=1.8, align=0.37)
    deck.write_deck(tmp_path / "a.cir", align_edges=24, **kw)
    assert '"+align_milli370" "+align_edges24"' in (tmp_path / "a.cir").read_text()
    deck.write_deck(tmp_path / "d.cir", **kw)
    assert '"+align_edges64"' in (tmp_path / "d.cir").read_text()
    assert "tail_ps" not in (tmp_path / "d.cir").read_text()            # the stimulus's half cycle
    deck.write_deck(tmp_path / "t.cir", tail_s=1e-9, **kw)
    assert '"+tail_ps1000"' in (tmp_path / "t.cir").read_text()
    for n in (1, 65):
        with pytest.raises(ValueError):
            deck.write_deck(tmp_path / "x.cir", align_edges=n, **kw)


def test_deck_names_the_vvp_by_its_bare_name_beside_it(tmp_path):
    # ngspice lower-cases the model line: a folder with capitals must not reach sim_args
    src = tmp_path / "Run_X" / "loop_cosim_b.vvp"
    src.parent.mkdir()
    src.write_text("vvp")
    run = tmp_path / "Deck_Y"
    run.mkdir()
    w = deck.preset_writes(24, 56, 726, 38e-12, 41, 140e-6, "new")
    deck.write_deck(run / "loop.cir", kind="behav", header="h.spice", netlist=None, vvp=src, writes=w,
                    hold_s=2e-9, ncyc=4, step_k=2, step_s=250e-12, vdd=1.8)
    text = (run / "loop.cir").read_text()
    assert 'sim_args=["loop_cosim_b.vvp" "+trace"' in text
    assert "Run_X" not in text and (run / "loop_cosim_b.vvp").read_text() == "vvp"
    caps = tmp_path / "Loop_B.vvp"
    caps.write_text("vvp")
    with pytest.raises(ValueError):
        deck.write_deck(run / "c.cir", kind="behav", header="h.spice", netlist=None, vvp=caps, writes=w,
                        hold_s=2e-9, ncyc=4, step_k=2, step_s=250e-12, vdd=1.8)
