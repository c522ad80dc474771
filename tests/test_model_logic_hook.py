"""Tests of the hook in tests/rtl/run.sh that runs the logic's bench around the loop model
(model/tb/logic_bench.py): the hook's lines are run with the bench replaced by a stand-in
script that prints a known output. Then the bench's own arithmetic: its linear reference
loop with the DCO's code-step answer (linear_step) and the rows of gain_tau's steps."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN_SH = ROOT / "tests" / "rtl" / "run.sh"
BENCH = 'model/tb/logic_bench.py --rtl rtl --out "$out/logic_model" --jobs 1'


def hook_text():
    text = RUN_SH.read_text()
    m = re.search(r"^# ---- the logic's bench around the loop model.*?^n_pass=\$\(\(n_pass \+ lb_p\)\).*?$",
                  text, flags=re.S | re.M)
    assert m, "run.sh has no hook for the bench around the model"
    assert BENCH in m.group(0)
    return m.group(0)


def run_hook(tmp_path, body):
    stub = tmp_path / "stub.py"
    stub.write_text(body)
    script = hook_text().replace(BENCH, str(stub))
    driver = (f"out={tmp_path}; log={tmp_path}/log; broken=0; n_pass=5; n_fail=3\n{script}\n"
              'echo "broken=$broken lb_fail=$lb_fail n_pass=$n_pass n_fail_all=$n_fail_all"\n')
    r = subprocess.run(["bash", "-c", driver], capture_output=True, text=True, timeout=60, cwd=ROOT)
    last = r.stdout.strip().splitlines()[-1]
    return dict(kv.split("=", 1) for kv in last.split()), r.stdout


def test_counts_added_and_lines_passed_on(tmp_path):
    st, out = run_hook(tmp_path, 'print("PASS: a: x")\nprint("FAIL: b: y")\nprint("FAIL: c: z")\n'
                                 'print("failures = 2")\nprint("checks = 3")\n')
    assert st == {"broken": "0", "lb_fail": "2", "n_pass": "6", "n_fail_all": "5"}
    assert "FAIL: b: y" in out and "FAIL: c: z" in out and "PASS: a: x" in out
    assert "failures = " not in out          # run.sh prints it once, at its end


@pytest.mark.parametrize("body", [
    'print("PASS: a: x")\nprint("FAIL: b: y")\n',                                       # no count line
    'print("PASS: a: x")\nprint("FAIL: b: y")\nprint("failures = 1")\nprint("failures = 1")\n',
    'print("PASS: a: x")\nprint("FAIL: b: y")\nprint("failures = 0")\n',               # count disagrees
    'print("failures = 0")\n',                                                          # no check made
    'raise SystemExit("cannot build")\n',                                               # crash
    'print("PASS: a: x")\nprint("failures = 0")\nraise SystemExit(1)\n',                # non-zero exit
    'print("PASS: a: x")\nprint("failures = x0")\n',                                   # garbled count
])
def test_a_bench_that_cannot_run_breaks_the_script(tmp_path, body):
    st, _ = run_hook(tmp_path, body)
    assert st["broken"] == "1"


# ---- the bench's linear reference and the rows of gain_tau's steps (model/tb/logic_bench.py)
import math  # noqa: E402
import sys  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "model" / "tb"))


def lb():
    import logic_bench
    return logic_bench


def test_linear_step_is_loop_linear_without_overshoot():
    import loop_linear
    for lag in (0, 1):
        want = loop_linear.closed_loop(0.1, 1 / 32, 3.0, integ_lag=lag).step(80)
        got = lb().linear_step(0.1, 1 / 32, 3.0, 80, integ_lag=lag)
        assert max(abs(a - b) for a, b in zip(got, want)) < 1e-12


def test_linear_step_proportional_known_answer():
    # rho 0, the code acting from the sample on (delay 1/2): e_k = (1 - alpha)^k
    e = lb().linear_step(0.2, 0.0, 0.5, 6)
    assert all(abs(e[k] - 0.8 ** k) < 1e-12 for k in range(6))


def test_linear_step_code_step_answer():
    # one cycle after the first code: alpha (1 - (1 - k) tau (1 - exp(-1/tau))) gained
    k, tau, a = 1.59, 0.39, 0.2
    e = lb().linear_step(a, 0.0, 0.5, 3, k_jump=k, tau_cycles=tau)
    assert abs(e[1] - (1 - a * (1 - (1 - k) * tau * (1 - math.exp(-1 / tau))))) < 1e-12
    assert e[1] < 1 - a          # an overshoot gains more than the plain code in its first cycle


def test_gt_rows_known_layout():
    # 8 steps of 200 cycles after 300 rows of start: waits 1, 2, 3 before pairs 1, 2, 3
    n = 300 + 8 * 201 + 1 + 2 + 3
    rows = lb().gt_rows(n)
    assert rows == [300, 501, 703, 904, 1107, 1308, 1512, 1713]
    assert lb().gt_rows(n, n_steps=2, after=10) == [n - 22, n - 11]


def test_gt_rows_short_trace_fails():
    with pytest.raises(ValueError):
        lb().gt_rows(8 * 201)
