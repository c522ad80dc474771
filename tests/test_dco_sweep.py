import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco_sweep  # noqa: E402


def table(steps, fine=0, f0=2.0e9):
    """{(band, fine): f} from relative band steps."""
    f, out = f0, {(0, fine): f0}
    for b, r in enumerate(steps):
        f *= 1 + r
        out[(b + 1, fine)] = f
    return out


def test_one_step_twice_its_neighbours():
    steps = [-0.01] * 20
    steps[10] = -0.02
    worst = max(dco_sweep.step_errors(table(steps), 0), key=lambda x: abs(x[1]))
    assert worst[0] == 10
    assert 0.75 < worst[1] < 0.95          # 0.02 over a local mean of 0.02 / 17 + 0.01 x 16 / 17


def test_small_step_found_either_side():
    for where in (4, 15):
        steps = [-0.01] * 20
        steps[where] = -0.004
        worst = max(dco_sweep.step_errors(table(steps), 0), key=lambda x: abs(x[1]))
        assert worst[0] == where and worst[1] < -0.5


def test_missing_band_fails():
    f = table([-0.01] * 20)
    del f[(7, 0)]
    steps = dco_sweep.step_errors(f, 0)
    assert 6 not in [b for b, _ in steps] and 7 not in [b for b, _ in steps]
    with pytest.raises(ValueError):
        dco_sweep.step_errors({(0, 0): 1e9, (1, 0): 0.99e9}, 0)
    with pytest.raises(ValueError):
        dco_sweep.step_errors({(0, 0): 1e9, (1, 0): -1.0}, 0)


def test_runs_cover_every_band_once_a_fine_code():
    rr = dco_sweep.runs()
    codes = [c for r in rr for c in r]
    assert len(codes) == len(set(codes)) == 256 * len(dco_sweep.FINES)
    assert all(len({b >> 4 for b, _ in r}) == 1 and len({f for _, f in r}) == 1 for r in rr)
