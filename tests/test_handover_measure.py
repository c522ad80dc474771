"""Tests of the hand-over bench's measuring functions (benches/handover.py) on
inputs with known answers in tests/cases/handover_* (written by
tests/cases/handover_make_cases.py: tau 40 ps, T 833.3 ps, M 7, 32 steps in two
runs, TDC zero at REF phase 0.30, count boundary per case); a boundary is
placed at the middle of its step, so a located offset is right within one step."""
import os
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


def test_parts_cover_every_step_once():
    # 64 steps in three parts: 22 + 21 + 21, the longer first; each part starts where the
    # last one ended (its extra read is the next part's first)
    assert H.parts(64, 3) == [(0, 22), (22, 21), (43, 21)]
    assert H.parts(16, 1) == [(0, 16)]
    assert H.parts(32, 2) == [(0, 16), (16, 16)]
    for n, k in ((64, 3), (65, 3), (17, 2)):
        p = H.parts(n, k)
        assert sum(size for _, size in p) == n
        assert all(a + sa == b for (a, sa), (b, _) in zip(p, p[1:]))
        assert max(size for _, size in p) - min(size for _, size in p) <= 1


def test_parts_fewer_steps_than_runs_fail():
    with pytest.raises(H.BenchError):
        H.parts(2, 3)
    with pytest.raises(H.BenchError):
        H.parts(16, 0)


def test_deck_ckv_source_runs_at_the_sweep_period():
    period, m, p_ref = H.timing(24, 64)
    rises = H.ref_rises(0, 3, period, p_ref)
    text, t_stop = H.build_deck("h.spice", "n.spice", "k.spice", VDD, rises, p_ref, period, "w.txt")
    line = [l for l in text.splitlines() if l.startswith("Bcs csrc 0 ")]
    assert len(line) == 1 and "pulse" not in text
    _, _, omega, t0 = counter.ckv_params(1 / period, H.CKV_T0_S, 0.8 * H.CKV_EDGE_S)
    assert omega == pytest.approx(2 * np.pi * 1.2e9)
    assert "%.9e" % omega in line[0] and "%.6e" % t0 in line[0]
    assert t_stop > rises[-1] + H.REF_HIGH_S + H.READ_AFTER_FALL_S
