"""Tests of the hand-over bench's measuring functions (benches/handover.py) on
inputs with known answers in tests/cases/handover_* (written by
tests/cases/handover_make_cases.py: tau 40 ps, T 833.3 ps, M 7, 32 steps in two
runs, TDC zero at REF phase 0.30, count boundary per case); a boundary is
placed at the middle of its step, so a located offset is right within one step."""
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import counter  # noqa: E402
import handover as H  # noqa: E402
import handover_make_cases as G  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8
READS = G.N // 2 + 1
RISES = G.WARMUP + READS


def run(case, part):
    with open(os.path.join(CASES, f"handover_{case}_p{part}.log")) as fh:
        text = fh.read()
    return H.read_run(text, os.path.join(CASES, f"handover_wave_p{part}.txt"), READS, RISES,
                      VDD, G.t_stop(part))


def figures(case0, case1=None, order=(0, 1)):
    case1 = case1 or case0
    runs = {0: run(case0, 0), 1: run(case1, 1)}
    return H.evaluate([runs[j] for j in order], G.T, G.M)


# ---- known answers -----------------------------------------------------------
def test_true_phase_of_known_edges():
    t_ckv = np.array([0.0, 1.0, 2.0, 3.5])
    ph = H.true_phases(np.array([0.25, 1.5, 2.75]), t_ckv)
    assert ph == pytest.approx([0.25, 1.5, 2.5])


def test_matched_case_steps_within_one_stage():
    f = figures("matched")
    assert f["tau_ps"] == pytest.approx(40.0, abs=0.5)
    assert f["steps"] == G.N
    assert f["offset_t"] == pytest.approx(0.0, abs=1e-9)
    assert f["max_step_err_stages"] <= 1.05
    assert f["misread_steps"] == 0


@pytest.mark.parametrize("case,want", [("late", 0.23), ("early", -0.23)])
def test_offset_sign_and_size(case, want):
    f = figures(case)
    assert f["offset_t"] == pytest.approx(want, abs=1.0 / G.N)
    assert f["offset_ps"] == pytest.approx(want * G.T * 1e12, abs=G.T * 1e12 / G.N)
    # the reads between the two boundaries are all a cycle off: the step into
    # that zone and the step out of it read a whole cycle wrong
    assert f["max_step_err_stages"] > 0.8 * G.T / G.TAU
    assert f["misread_steps"] == 2


def test_tdc_zero_and_count_boundary_located():
    f = figures("late")
    assert f["u_tdc"] == pytest.approx(0.30, abs=1.0 / G.N)
    assert f["u_count"] == pytest.approx(0.53, abs=1.0 / G.N)


def test_worst_step_in_either_run_order():
    a = figures("late", order=(0, 1))
    b = figures("late", order=(1, 0))
    assert a["max_step_err_stages"] == pytest.approx(b["max_step_err_stages"])
    assert a["offset_t"] == pytest.approx(b["offset_t"])


def test_step_errors_known_and_factor_two():
    # counts 10, 17, 24 with positions 5, 6, 7 at tau/T 0.05: decoded 10.25, 17.3, 24.35
    e = H.step_errors([10, 17, 24], [5, 6, 7], 0.05, [0.0, 7.05, 14.10])
    assert e == pytest.approx([0.0, 0.0], abs=1e-12)
    # a tau/T twice too large reads each step 0.05 too far
    e2 = H.step_errors([10, 17, 24], [5, 6, 7], 0.10, [0.0, 7.05, 14.10])
    assert e2 == pytest.approx([0.05, 0.05], abs=1e-12)
    # the count wraps mod 256
    e3 = H.step_errors([250, 1, 8], [5, 6, 7], 0.05, [0.0, 7.05, 14.10])
    assert e3 == pytest.approx([0.0, 0.0], abs=1e-12)


def test_boundary_and_offset_wrap():
    assert H.boundary([3.9, 11.95], [True]) == pytest.approx(0.925)
    assert H.offset(H.boundary([3.98, 11.02], [True]), 0.0) == pytest.approx(0.0, abs=1e-12)
    assert H.offset(0.05, 0.95) == pytest.approx(0.10)
    assert H.offset(0.95, 0.05) == pytest.approx(-0.10)
    with pytest.raises(H.BenchError):
        H.boundary([1.0, 2.0, 3.0], [True, True])
    with pytest.raises(H.BenchError):
        H.boundary([1.0, 2.0], [False])


def test_count_steps_flags_the_extra_count():
    assert list(H.count_steps([0, 7, 15, 22], 7)) == [False, True, False]
    with pytest.raises(H.BenchError):
        H.count_steps([0, 7, 16, 22], 7)          # +9 then +6


def test_wrap_steps_flags_the_fall():
    assert list(H.wrap_steps([18, 19, 1, 2], 0.05)) == [False, True, False]
    assert list(H.wrap_steps([2, 1, 19, 18], 0.05)) == [False, False, False]


# ---- bad inputs ----------------------------------------------------------------
def test_count_two_high_fails():
    with pytest.raises(H.BenchError):
        figures("matched", "twocount")


def test_garbled_log_fails():
    with pytest.raises(H.BenchError):
        run("garbled", 0)


def test_truncated_log_fails():
    with pytest.raises(H.BenchError):
        run("truncated", 0)


def test_word_off_the_fit_fails():
    # the matched case's first word with taps 27 to 31 low, as a line not filled at REF's
    # rise reads: a rising edge at 27, six stages off the fit (the next true one is at 33)
    runs = [run("matched", 0), run("matched", 1)]
    w = runs[0]["words"][0]
    assert H.tdcb.decode_word(w, VDD)[:2] == ([12], [2, 23])
    runs[0]["words"][0] = w[:27] + [0.0] * 5
    assert H.tdcb.decode_word(runs[0]["words"][0], VDD)[:2] == ([12, 27], [2, 23])
    with pytest.raises(H.BenchError, match="off the tau fit"):
        H.evaluate(runs, G.T, G.M)
    assert H.evaluate([run("matched", 0), run("matched", 1)], G.T, G.M)["steps"] == G.N


def test_missing_wave_fails():
    with open(os.path.join(CASES, "handover_matched_p0.log")) as fh:
        text = fh.read()
    with pytest.raises(H.BenchError):
        H.read_run(text, os.path.join(CASES, "handover_no_such_wave.txt"), READS, RISES, VDD,
                   G.t_stop(0))


def test_short_wave_fails():
    with open(os.path.join(CASES, "handover_matched_p0.log")) as fh:
        text = fh.read()
    with pytest.raises(H.BenchError):
        H.read_run(text, os.path.join(CASES, "handover_wave_p0.txt"), READS, RISES, VDD,
                   G.t_stop(0) + 5e-9)


def test_mid_rail_count_fails():
    with pytest.raises(H.BenchError):
        H.count_value([1.8, 0.9, 0, 0, 0, 0, 0, 0], VDD)


def test_bad_timing_arguments_fail():
    with pytest.raises(H.BenchError):
        H.timing(25, 64)
    with pytest.raises(H.BenchError):
        H.timing(24, 3)


def test_timing_of_the_bench_ref_cycle():
    # FCW 24: T 833.3 ps, REF high 1.5 T + 0.65 ns = 1.9 ns, low at least 2.25 ns: 5 T + T/64
    period, m, p_ref, high = H.timing(24, 64)
    assert period == pytest.approx(1 / 1.2e9)
    assert high == pytest.approx(1.9e-9, abs=1e-13)
    assert m == 5
    assert p_ref == pytest.approx(5 * period + period / 64)
    assert p_ref - high >= H.REF_LOW_MIN_S
    # FCW 12: T 1.667 ns, high 3.15 ns, 4 T + T/8
    period, m, p_ref, high = H.timing(12, 8)
    assert high == pytest.approx(3.15e-9, abs=1e-13)
    assert (m, p_ref) == (4, pytest.approx(4.125 * period))


def test_ref_rises_step_one_nth_of_a_period():
    period, m, p_ref, _ = H.timing(24, 64)
    r = H.ref_rises(0, 65, period, p_ref)
    assert len(r) == H.WARMUP + 65
    ph = [((t - r[0]) / period) % 1.0 for t in r]
    assert np.diff(ph)[:63] == pytest.approx([1 / 64] * 63, abs=1e-9)
    assert H.ref_rises(3, 2, period, p_ref)[0] - r[0] == pytest.approx(3 * period / 64)


def test_deck_ckv_source_runs_at_the_sweep_period():
    period, m, p_ref, high = H.timing(24, 64)
    rises = H.ref_rises(0, 3, period, p_ref)
    text, t_stop = H.build_deck("h.spice", "n.spice", "k.spice", VDD, rises, high, period, "w.txt")
    line = [l for l in text.splitlines() if l.startswith("Bcs csrc 0 ")]
    assert len(line) == 1 and "pulse" not in text
    _, _, omega, t0 = counter.ckv_params(1 / period, H.CKV_T0_S, 0.8 * H.CKV_EDGE_S)
    assert omega == pytest.approx(2 * np.pi * 1.2e9)
    assert "%.9e" % omega in line[0] and "%.6e" % t0 in line[0]
    assert t_stop > rises[-1] + high + H.READ_AFTER_FALL_S
    # REF held high for `high` at every rise; every read after REF falls, before the next rise
    pwl = H.pwl_ref(rises, high, VDD).split()
    pts = [(float(t), float(v)) for t, v in zip(pwl[::2], pwl[1::2])]
    for r in rises:
        assert (pytest.approx(r), 0.0) in pts and (pytest.approx(r + high), VDD) in pts
    reads = [float(x) for x in re.findall(r"^meas tran m_b\d+_0 find v\(tdc_r0\) at=(\S+)", text, re.M)]
    assert len(reads) == len(rises) - H.WARMUP
    for t, r in zip(reads, rises[H.WARMUP:]):
        assert r + high < t < r + p_ref
