import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_therm_range as r  # noqa: E402


def test_lines_count_units_and_cells():
    for band in (0, 1, 15, 16, 17, 200, 255):
        v = r.lines(band, 0)
        row, col = [1 - x for x in v[:15]], [1 - x for x in v[15:30]]
        on = sum(16 for k in range(15) if row[k]) + sum(col)
        assert on == band
    v = r.lines(0, 16 * 19 + 5)
    fr, fc, fl = v[30:37], v[37:44], v[44:48]
    assert 8 * sum(fr) + sum(fc) == 19 and fl == [1, 0, 1, 0]


def test_lines_polarity_and_range():
    assert r.lines(0, 0)[:30] == [1] * 30 and r.lines(255, 0)[:30] == [0] * 30
    assert r.lines(0, 1023)[30:] == [1] * 18
    with pytest.raises(ValueError):
        r.lines(256, 0)
    with pytest.raises(ValueError):
        r.lines(0, -1)


def pt(temp, vdd, band, fine, f, vr=1.3):
    return dict(temp=temp, vdd=vdd, band=band, fine=fine, f_ghz=f, vr=vr)


def test_figures_tt_known_answer():
    res = [pt(27, 1.8, 0, 768, 2.0), pt(27, 1.8, 1, 768, 1.95), pt(27, 1.8, 0, 0, 1.8),
           pt(27, 1.8, 0, 1023, 2.1, vr=1.4), pt(27, 1.8, 255, 256, 0.3)]
    f = r.figures("tt", res)
    assert f["step_band0_pct"] == pytest.approx(2.5)
    assert f["step_over_fine"] == pytest.approx(0.05 / 0.3)
    assert f["fine_range_band0_pct"] == pytest.approx(15.0)
    assert f["headroom_v"] == pytest.approx(0.4)


def test_figures_pick_the_worst_in_both_orders():
    a, b = pt(-40, 1.71, 0, 768, 1.4), pt(125, 1.71, 0, 768, 1.6)
    c = pt(125, 1.71, 0, 1023, 1.62, vr=1.5)
    for order in ([a, b, c], [c, b, a]):
        f = r.figures("ss", order)
        assert f["f_top_w75_ghz"] == pytest.approx(1.4)
        assert f["headroom_v"] == pytest.approx(0.21)
    lo, hi = pt(-40, 1.71, 255, 256, 0.23), pt(125, 1.89, 255, 256, 0.29)
    assert r.figures("ff", [lo, hi])["f_bot_w25_ghz"] == pytest.approx(0.29)
    assert r.figures("ff", [hi, lo])["f_bot_w25_ghz"] == pytest.approx(0.29)


def test_figures_missing_point_or_process_fails():
    with pytest.raises(KeyError):
        r.figures("ss", [pt(-40, 1.71, 0, 768, 1.4)])
    with pytest.raises(ValueError):
        r.figures("fs", [])
