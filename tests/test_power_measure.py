"""Tests of the power bench's measuring functions on inputs with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dcoview  # noqa: E402
import power  # noqa: E402


def test_window_power_known_answer():
    """5 mA from 1.8 V is 9 mW (a delivering source's current is negative); a 10 mA pulse
    over a fifth of the window adds 3.6 mW, whatever the grid."""
    t = np.sort(np.random.default_rng(3).uniform(0, 40e-9, 4000))
    i = np.full_like(t, -5e-3)
    assert power.window_power(t, i, 1.8, 10e-9, 30e-9) == pytest.approx(9e-3, rel=1e-9)
    i = np.where((t > 14e-9) & (t < 18e-9), -15e-3, -5e-3)
    assert power.window_power(t, i, 1.8, 10e-9, 30e-9) == pytest.approx(12.6e-3, rel=0.01)


def test_window_power_outside_the_record_fails():
    t = np.linspace(0, 20e-9, 100)
    with pytest.raises(ValueError):
        power.window_power(t, -np.ones_like(t), 1.8, 10e-9, 30e-9)
    with pytest.raises(ValueError):
        power.window_power(t, -np.ones_like(t), 1.8, 10e-9, 10.1e-9)     # too few points


def test_choose_band_nearest_in_both_orders():
    coarse = [(0, 2.0e9), (64, 0.98e9), (128, 0.66e9)]
    near = [(43, 1.212e9), (44, 1.197e9), (45, 1.183e9)]
    assert power.choose_band(coarse, near, 1.2e9) == 44
    assert power.choose_band(coarse, near[::-1], 1.2e9) == 44
    with pytest.raises(ValueError):
        power.choose_band(coarse, near, 2.1e9)


def test_code_lines_drive_every_line_of_the_code():
    """Band 44 fine 512: the 48 lines of dcoview.code_lines and pd, each to its level."""
    lines = power.code_lines(44, 512, 1.8, buffers=False)
    want = dict(dcoview.code_lines(44, 512), pd=0)
    got = {}
    for ln in lines:
        f = ln.split()
        if f[0].startswith("rcode_"):
            got[f[2]] = 1 if f[1] == "chi" else 0
    assert got == want
    buffered = power.code_lines(44, 512, 1.8, buffers=True)
    assert sum(1 for ln in buffered if ln.startswith("xbuf_")) == 49
    assert any(ln.startswith("vvbuf ") for ln in buffered)
