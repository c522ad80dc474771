import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dcoview  # noqa: E402

CELL = (ROOT / "cells" / "dco_therm.spice").read_text()


def instances(text, block):
    """(leaf, count) of every merged instance in a compact block."""
    body = re.search(rf"^\.subckt {block} .*?^\.ends {block}", text, re.M | re.S).group(0)
    out = []
    for ln in body.splitlines():
        if ln.startswith("Xg"):
            leaf = ln.split()[-1]
            m = re.match(r"(.*)_x(\d+)$", leaf)
            out.append((m.group(1), int(m.group(2))) if m else (leaf, 1))
    return out


def on_units(text, band):
    """Units switched on in the compact bank, from its instances' row and column lines."""
    lines = dcoview.band_lines(band)
    level = lambda n: {"vdd": 1, "vss": 0}.get(n, lines.get(n))   # noqa: E731
    body = re.search(r"^\.subckt dco_therm_bank .*?^\.ends", text, re.M | re.S).group(0)
    on = 0
    for ln in body.splitlines():
        if ln.startswith("Xg"):
            f = ln.split()
            a1, a2, b1 = level(f[2]), level(f[3]), level(f[4])
            m = re.search(r"_x(\d+)$", f[-1])
            on += (m and int(m.group(1)) or 1) * int(not ((a1 or a2) and b1))   # oai21, active-low lines
    return on


@pytest.mark.parametrize("band,fine", [(0, 768), (17, 512), (128, 1023), (255, 0)])
def test_static_code_keeps_every_unit_and_cell(band, fine):
    text, n = dcoview.compact(CELL, [(band, fine)])
    bank, dac = instances(text, "dco_therm_bank"), instances(text, "dco_therm_fdac")
    assert sum(k for _, k in bank) == 256 and sum(k for _, k in dac) == 64
    assert len(bank) <= 18 and len(dac) <= 6 and n == len(bank) + len(dac)
    assert on_units(text, band) == band


def test_moving_lines_keep_their_units_apart():
    still, _ = dcoview.compact(CELL, [(100, 512)])
    moving, _ = dcoview.compact(CELL, dcoview.codes_window(100, 480, 544))
    assert len(instances(moving, "dco_therm_fdac")) > len(instances(still, "dco_therm_fdac"))
    assert sum(k for _, k in instances(moving, "dco_therm_fdac")) == 64


def test_copies_multiply_every_device():
    text, _ = dcoview.compact(CELL, [(128, 512)])
    copy = re.search(r"^\.subckt dco_therm_unit_x(\d+) .*?^\.ends", text, re.M | re.S)
    k = int(copy.group(1))
    dev = [ln for ln in copy.group(0).splitlines()[1:-1] if ln[0] in "XC"]
    assert dev and all(f"m={k}" in ln.split() for ln in dev)
    dac_copy = re.search(r"^\.subckt dco_therm_dac_x(\d+) .*?^\.ends", text, re.M | re.S)
    kd = int(dac_copy.group(1))
    unit = [ln for ln in dac_copy.group(0).splitlines() if ln.startswith("XMu ")][0]
    assert f"m={16 * kd}" in unit.split() and f"mult={16 * kd}" in unit.split()


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        dcoview.compact(CELL.replace("dco_therm_fdac", "other_fdac"), [(0, 0)])
    with pytest.raises(ValueError):
        dcoview.compact(CELL, [(256, 0)])
