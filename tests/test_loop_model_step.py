"""The model's phase step from a loop bench's own preset (model/run.py, phase_step with
writes): the start phase put where the run had it, the step's size and sign, the DCO's
scale, and refused inputs. The real RTL in Icarus around a table of known frequencies."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches/loop"))
import deck  # noqa: E402
import fit   # noqa: E402
import run   # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")   # noqa


def params():
    k = np.asarray(fit.KNOTS, float)
    table = np.array([1.2e9 / (1 + 0.01 * b) + 1e5 * k for b in range(256)])   # band 0, fine 0: 1.2 GHz
    z = np.zeros(256)
    return dict(table=table, a1=z, a2=z, t_meas=27.0, duty=0.5, tau_set_s=1e-12, k_jump=1.0,
                t_start_s=0.0, tau_start_s=1e-12, tau_ps=40.0, b1=0.0, b2=0.0, offset_ps=0.0)


WRITES = deck.preset_writes(24, 0, 0, 40e-12, 60, 80e-6, "new")


@pytest.mark.parametrize("e0", [0.2, -0.3])
def test_start_phase_and_step(tmp_path, e0):
    # step at cycle 1, before the loop closes (cycle 3): e moves by the step alone, +0.3
    e = run.phase_step(params(), step_cycles=0.3, n_cycles=2, out=tmp_path, writes=WRITES, step_k=1, e0=e0)
    assert len(e) == 3
    assert e[0] == pytest.approx(e0, abs=1e-6)
    assert e[1] - e[0] == pytest.approx(0.3, abs=1e-6)


def test_scaled_dco_drifts_its_share(tmp_path):
    # 0.1 % fast: 0.024 cycle a REF cycle at FCW 24, besides the step at cycle 2
    e = run.phase_step(params(), step_cycles=0.3, n_cycles=1, out=tmp_path, writes=WRITES, step_k=2,
                       e0=0.0, f_scale=1.001)
    assert e[0] == pytest.approx(0.024, abs=1e-6)
    assert e[1] - e[0] == pytest.approx(0.3 + 0.024, abs=1e-6)


@pytest.mark.parametrize("writes,step_k", [(WRITES[:-1], 2), (WRITES, 0), ([], 2)])
def test_refuses_a_preset_without_start_or_step(tmp_path, writes, step_k):
    with pytest.raises(ValueError):
        run.phase_step(params(), n_cycles=2, out=tmp_path, writes=writes, step_k=step_k, e0=0.0)
