"""Tests of the loop model's figures (model/response.py, model/run.py's reader) on inputs
with known answers (tests/cases/model_*, written by tests/cases/model_make_cases.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import response  # noqa: E402
import run  # noqa: E402

CASES = ROOT / "tests" / "cases"
F_REF = 50e6
# first-order loop o_k = o_(k-1) + a (x_(k-1) - o_(k-1)), a = 0.2: |H| = 1/sqrt(2) where
# cos w = (1 + (1 - a)^2 - 2 a^2) / (2 (1 - a))
A = 0.2
F3DB = math.acos((1 + (1 - A) ** 2 - 2 * A * A) / (2 * (1 - A))) / (2 * math.pi) * F_REF


def e_first():
    return np.loadtxt(CASES / "model_e_first_order.txt")


def test_bandwidth_known_first_order():
    bw = response.bandwidth_from_steps(e_first(), 0.3, [2, 103], 100, F_REF)
    assert bw == pytest.approx(F3DB, rel=0.01)          # 1.78 MHz


def test_bandwidth_either_step_first():
    e = e_first()
    bw_up = response.bandwidth_from_steps(e, 0.3, [2], 100, F_REF)
    bw_down = response.bandwidth_from_steps(e, -0.3, [103], 100, F_REF)
    assert bw_up == pytest.approx(F3DB, rel=0.01)
    assert bw_down == pytest.approx(F3DB, rel=0.01)
    with pytest.raises(ValueError):                       # the sign of the step swapped
        response.bandwidth_from_steps(e, -0.3, [2], 100, F_REF)


def test_bandwidth_unsettled_or_short_fails():
    with pytest.raises(ValueError):
        response.bandwidth_from_steps(e_first(), 0.3, [2], 4, F_REF)
    with pytest.raises(ValueError):
        response.bandwidth_from_steps(e_first(), 0.3, [150], 100, F_REF)


def test_cycles_to_1e_both_signs():
    e = e_first()
    # e - e0 = 0.3 * 0.8^(k - 1): inside 0.3/e from k - 1 = 5 on
    assert response.cycles_to_1e(e[1:60], 0.3) == 6
    assert response.cycles_to_1e(-e[1:60], -0.3) == 6
    assert response.cycles_to_1e(np.r_[0.0, np.full(20, 0.3)], 0.3) is None


def test_fine_dev_pct_either_side():
    assert response.fine_dev_pct(300, 700) == pytest.approx(211.5 / 1023 * 100)
    assert response.fine_dev_pct(400, 900) == pytest.approx(388.5 / 1023 * 100)
    with pytest.raises(ValueError):
        response.fine_dev_pct(700, 300)
    with pytest.raises(ValueError):
        response.fine_dev_pct(-1, 300)


def test_harness_output_good():
    r = run.parse((CASES / "model_harness_good.txt").read_text())
    assert r["lock"] == [57]
    assert r["rd"] == [(2, 131)]
    assert r["trace"].shape == (2, len(run.TRACE_COLS))
    m = r["marks"]["ramp"]
    assert (m["fine_min"], m["fine_max"], m["steps"], m["lock_now"]) == (300, 700, 2, 1)
    assert m["resid_mhz"] == pytest.approx(0.8)
    assert (m["temp_min"], m["temp_max"]) == (-40.0, 125.0)


def test_harness_output_garbled_or_short_fails():
    with pytest.raises(ValueError):
        run.parse((CASES / "model_harness_garbled.txt").read_text())
    with pytest.raises(RuntimeError):
        run.parse((CASES / "model_harness_short.txt").read_text())
    with pytest.raises(RuntimeError):
        run.parse("ERROR: dco_model: no +params=FILE\ndone 0\n")


def test_errors_unwrap_and_lock_point():
    # the REF-to-last-rise time 0.5 period at row 0 is e = 0; phase gained over cycles stays whole
    tr = np.zeros((4, len(run.TRACE_COLS)))
    tr[:, 1] = [-7.5, -7.4, -6.6, -6.5]
    e = run.errors(tr, 0)
    assert e == pytest.approx([0.0, 0.1, 0.9, 1.0])


def _linear_run(alpha, rho, n=200):
    """e of a run with a +0.3 step at row 1 and a -0.3 step at row n + 2, each answered by
    the linear loop as built (delay 3, integrator a cycle behind)."""
    import loop_linear
    y = loop_linear.closed_loop(alpha, rho, 3.0, integ_lag=1).step(n + 1)
    return np.r_[0.0, 0.3 * y, 0.3 * y[-1] - 0.3 * y]


def test_bandwidth_fitted_finds_alpha_and_rho():
    import loop_linear
    e = _linear_run(0.12, 1 / 32)
    bw, a, rho, rms = response.bandwidth_fitted(e, 0.3, [1, 202], 200, 3.0, 1, 50e6)
    assert a == pytest.approx(0.12, abs=0.003)
    assert rho == pytest.approx(1 / 32, rel=0.1)
    assert bw == pytest.approx(loop_linear.closed_loop(0.12, 1 / 32, 3.0, integ_lag=1).bandwidth_mhz() * 1e6, rel=0.03)
    assert rms < 1e-3
    # twice the gain: a clearly wider loop
    bw2, a2, _, _ = response.bandwidth_fitted(_linear_run(0.24, 1 / 32), 0.3, [1, 202], 200, 3.0, 1, 50e6)
    assert a2 == pytest.approx(0.24, abs=0.005) and bw2 > 1.6 * bw


def test_bandwidth_fitted_sign_of_the_steps_matters():
    # the second step read with the wrong sign: the mean response is no step response
    e = _linear_run(0.12, 1 / 32)
    e_bad = np.r_[e[:202], 2 * e[201] - e[202:]]
    with pytest.raises(ValueError):
        response.bandwidth_fitted(e_bad, 0.3, [1, 202], 200, 3.0, 1, 50e6)


@pytest.mark.parametrize("e,starts", [([0.0, 0.3, float("nan")] * 80, [1]), ([0.0, 0.3, 0.2], [1]), ([0.0] * 300, [])])
def test_bandwidth_fitted_refuses_bad_input(e, starts):
    with pytest.raises(ValueError):
        response.bandwidth_fitted(np.array(e), 0.3, starts, 200, 3.0, 1, 50e6)


@pytest.mark.parametrize("amp", [0.02, 0.03])
def test_bandwidth_fitted_holds_through_a_wander(amp):
    # a locked loop's slow wander (a 60-cycle period, a tenth of the step or less) on top
    # of the steps: the fit stays within 20 % of the loop's bandwidth, the sum of the
    # impulse response does worse or finds no crossing
    import loop_linear
    ref = loop_linear.closed_loop(0.12, 1 / 32, 3.0, integ_lag=1).bandwidth_mhz() * 1e6
    e = _linear_run(0.12, 1 / 32) + amp * np.sin(2 * np.pi * np.arange(403) / 60.0)
    bw, _, _, _ = response.bandwidth_fitted(e, 0.3, [1, 202], 200, 3.0, 1, 50e6)
    assert bw == pytest.approx(ref, rel=0.20)
    try:
        dft = response.bandwidth_from_steps(e, 0.3, [1, 202], 200, 50e6)
    except ValueError:
        return
    assert abs(dft - ref) > abs(bw - ref)
