"""benches/bank.py: the binary bank's carry steps."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bank  # noqa: E402


def table(weights, c0=1.0, unit=0.01, fine_gain=0.2):
    """f = 1 / (C0 + unit * sum of the set bits' weights), fine raising f by a fifth."""
    f = {}
    for b in bank.carry_bands():
        c = c0 + unit * sum(w for k, w in enumerate(weights) if b >> k & 1)
        for fine in bank.FINES:
            f[(b, fine)] = (1 + fine_gain * fine / bank.FINES[-1]) / c
    return f


def test_carry_bands():
    assert bank.carry_bands(4) == [0, 1, 2, 3, 4, 7, 8]


def test_binary_bank_falls_at_every_carry():
    steps = bank.carry_steps(table([2 ** k for k in range(8)]))
    assert len(steps) == 16 and all(s < 0 for _, _, s in steps)
    # carry into band 128: C from 1 + 1.27 to 1 + 1.28, f falls by 0.01 / 2.28
    k7 = [s for k, _, s in steps if k == 7]
    assert k7[0] == pytest.approx(2.27 / 2.28 - 1, rel=1e-9)


def test_a_short_bit_rises_at_its_carry():
    w = [2 ** k for k in range(8)]
    w[4], w[5] = 10, 38                        # 6 units of bit 4 switched by bit 5
    steps = bank.carry_steps(table(w))
    rises = [(k, fine) for k, fine, s in steps if s >= 0]
    assert rises == [(4, 0), (4, 1023)]
    # the same in the other order of the table's entries
    t = table(w)
    assert bank.carry_steps(dict(reversed(list(t.items())))) == steps


def test_missing_or_garbled_input_fails():
    t = table([2 ** k for k in range(8)])
    del t[(16, 0)]
    with pytest.raises(ValueError):
        bank.carry_steps(t)
    t = table([2 ** k for k in range(8)])
    t[(8, 1023)] = 0.0
    with pytest.raises(ValueError):
        bank.carry_steps(t)
