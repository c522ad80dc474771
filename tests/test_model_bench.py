"""Tests of the model bench's choices (benches/model.py): the fine DAC's shape from one dense
band carried to every band, a measured fall of that shape kept and counted, the loop delay
as built in the pole-radius assertion, the table's bands and the bands between checked,
tdclib's bench REF cycle (benches/loop/tdclib.py), the TDC's stage delay from the sweep's
words and along its line, and the fine write's trace (model/blockruns.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import fit  # noqa: E402
import loop_linear  # noqa: E402


def _shape(c):
    """A segmented DAC's shape: a 2 % step up at every 64-code boundary over a straight line."""
    c = np.asarray(c, float)
    return (c + 0.02 * 1023 * np.floor(c / 64)) / (1023 + 0.02 * 1023 * np.floor(1023 / 64))


def _ends():
    # band b spans 1.2 GHz down, its span rising with b: unequal spans catch a swapped end
    return {b: (1.2e9 - 2e6 * b, 1.2e9 - 2e6 * b + 10e6 + 0.1e6 * b) for b in range(fit.BANDS)}


def test_one_dense_band_gives_every_band_its_shape():
    ends = _ends()
    dense = {c: ends[110][0] + (ends[110][1] - ends[110][0]) * float(_shape(c)) for c in fit.KNOTS}
    tab = fit.band_table(ends, {}, {110: dense})
    for b in (0, 37, 110, 255):
        f0, f1 = ends[b]
        want = f0 + (f1 - f0) * _shape(fit.KNOTS)
        assert tab[b] == pytest.approx(want, rel=1e-12)
    # the 64-code step shows in a band far from the measured one
    i64 = fit.KNOTS.index(64)
    assert tab[255][i64] - tab[255][i64 - 1] > 1.8 * (tab[255][i64 - 1] - tab[255][i64 - 2])


def test_one_dense_band_without_its_ends_fails():
    ends = _ends()
    dense = {c: 1e9 + c for c in fit.KNOTS if c != fit.FINE_MAX}
    with pytest.raises(ValueError):
        fit.band_table(ends, {}, {110: dense})


def test_a_band_without_ends_fails():
    ends = _ends()
    del ends[200]
    dense = {c: 1e9 + 1e3 * c for c in fit.KNOTS}
    with pytest.raises(ValueError):
        fit.band_table(ends, {}, {110: dense})


def test_bench_constants():
    import model as bench   # benches/model.py
    assert bench.DELAY == 3.0 and bench.DELAY_UNREG == 2.0
    assert bench.TABLE_BANDS == list(range(0, 256, 16)) + [255]
    assert bench.DENSE_BAND in bench.TABLE_BANDS
    assert not set(bench.CHECK_BANDS) & set(bench.TABLE_BANDS)
    assert set(bench.MID_BANDS) <= set(bench.TABLE_BANDS) and bench.DENSE_BAND in bench.MID_BANDS
    assert bench.DENSE_CODES[0] > 0 and bench.DENSE_CODES[-1] < fit.FINE_MAX
    assert bench.RAMP_CYCLES * 2 == 100_000


def test_pole_radius_grows_with_the_delay():
    # the assertion at 3.0 cycles is not the one at 2.0: the radii differ at the alpha extremes
    for a in (0.09, 0.11):
        r2 = loop_linear.closed_loop(a, 1 / 32, 2.0).pole_radius()
        r3 = loop_linear.closed_loop(a, 1 / 32, 3.0).pole_radius()
        assert 0 < r2 < 1 and 0 < r3 < 1
        assert abs(r3 - r2) > 1e-4


def test_tau_ref_pwl_high_time():
    import tdclib
    pts = [float(x) for x in tdclib.pwl_ref([5e-9, 11e-9], 2.5e-9, 1.8).split()]
    t, v = pts[0::2], pts[1::2]
    assert t == sorted(t)
    # rises at 5 and 11 ns, falls 2.5 ns after each (not 10 ns: the 20 ns cycle's half)
    assert t[1:5] == pytest.approx([5e-9, 5.1e-9, 7.5e-9, 7.6e-9])
    assert v[1:5] == [0.0, 1.8, 1.8, 0.0]
    assert t[5:9] == pytest.approx([11e-9, 11.1e-9, 13.5e-9, 13.6e-9])


@pytest.mark.parametrize("kw", [dict(ref_periods=6), dict(ref_periods=6.5), dict(ref_periods=0),
                                dict(n_words=1)])
def test_tau_bad_cycle_fails(kw, monkeypatch, tmp_path):
    # 6 periods at 1.2 GHz leave REF low 2.54 ns, under the line's fill time
    import tdclib
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(k, str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError):
        tdclib.tau_ps(1.2e9, tmp_path, **kw)


def _ends_ring():
    # a ring whose period is linear in the band (the bank's capacitance is linear in _raw)
    return {b: (1.0 / (0.5e-9 + 0.01e-9 * b), 1.14 / (0.5e-9 + 0.01e-9 * b)) for b in range(fit.BANDS)}


def _raw(units):
    """Block-run records as benches/model.py's block_runs returns them, at 27 C: the table
    bands at fine 0, 512 and 1023 and the dense band's codes on a DAC that switches units(c)
    of 1023, the bank's capacitance, the check bands, three temperatures, the TDC's line,
    the code step and start-up of tests/cases."""
    import model as bench   # benches/model.py
    ends = _ends_ring()
    f = lambda b, c: ends[b][0] + (ends[b][1] - ends[b][0]) * units(c) / 1023   # noqa: E731
    raw = {f"band{b}": [dict(band=b, fine=c, f_hz=f(b, c), duty=0.49)
                        for c in ((0, 512, fit.FINE_MAX) if b in bench.MID_BANDS else (0, fit.FINE_MAX))]
           for b in bench.TABLE_BANDS}
    for i in range(bench.DENSE_JOBS):
        raw[f"dense{i}"] = [dict(band=bench.DENSE_BAND, fine=c, f_hz=f(bench.DENSE_BAND, c))
                            for c in bench.DENSE_CODES[i::bench.DENSE_JOBS]]
    raw["bank"] = 170e-15 + 11.9e-15 * np.arange(fit.BANDS)
    raw["check"] = [dict(band=b, fine=c, f_hz=f(b, c)) for b in bench.CHECK_BANDS for c in (0, fit.FINE_MAX)]
    for t in (-40, 125):
        raw[f"temp_{t:g}"] = [dict(band=b, fine=512, f_hz=f(b, 512) * (1 - 5e-4 * (t - 27))) for b in bench.MID_BANDS]
    # the line's stage delay on a scale of its own (the words' pair sums give 40.0 at 27 C)
    raw["line"] = {t: 39.0 * (1 + 4e-4 * (t - 27) + 1e-6 * (t - 27) ** 2) for t in (27.0, -40.0, 125.0)}
    a = np.loadtxt(ROOT / "tests" / "cases" / "model_startup.txt")
    raw["startup"] = (a[:, 0], a[:, 1])
    a = np.loadtxt(ROOT / "tests" / "cases" / "model_code_step.txt")
    raw["step"] = (a[:, 0], a[:, 1], 1.18e9)
    raw["handover"] = (-50.0, dict(steps=8, tau_ps=40.2, tau_pairs_ps=40.0, pairs=9))
    return raw


def _swapped(c):
    return (c & 0xFF) + 512 * ((c >> 8) & 1) + 256 * ((c >> 9) & 1)


def test_fit_takes_a_falling_dac_and_counts_its_falls():
    import model as bench   # benches/model.py
    p = bench.fit_all(_raw(_swapped), [-40, 125], 27.0)
    assert p["dac_falls"] == 1                                   # 496 -> 512: 752 -> 256 units
    f0, f1 = _ends_ring()[192]
    for c, u in ((496, 752), (512, 256), (528, 272)):
        assert fit.table_f(p["table"], 192, c) == pytest.approx(f0 + (f1 - f0) * u / 1023, rel=1e-12)
    p = bench.fit_all(_raw(lambda c: c), [-40, 125], 27.0)
    assert p["dac_falls"] == 0
    assert fit.table_f(p["table"], 192, 640) == pytest.approx(f0 + (f1 - f0) * 640 / 1023, rel=1e-12)


def test_fit_checks_the_bands_between():
    # the check bands lie on the table's own law: a small error; one moved by 3 LSB shows 3
    import model as bench
    raw = _raw(lambda c: c)
    p = bench.fit_all(raw, [-40, 125], 27.0)
    assert abs(p["cap_err"][0]) < 0.5
    f0, f1 = _ends_ring()[100]
    raw["check"] = [dict(r, f_hz=r["f_hz"] + 3 * (f1 - f0) / 1023) if (r["band"], r["fine"]) == (100, 0) else r
                    for r in raw["check"]]
    e, b, c = bench.fit_all(raw, [-40, 125], 27.0)["cap_err"]
    assert (b, c) == (100, 0) and e == pytest.approx(3.0, abs=0.5)


def test_fit_without_a_dense_code_fails():
    import model as bench
    raw = _raw(lambda c: c)
    raw["dense1"] = raw["dense1"][1:]
    with pytest.raises(ValueError):
        bench.fit_all(raw, [-40, 125], 27.0)


def test_fit_without_the_dense_bands_top_code_fails():
    import model as bench   # benches/model.py
    raw = _raw(lambda c: c)
    b = bench.DENSE_BAND
    raw[f"band{b}"] = [r for r in raw[f"band{b}"] if r["fine"] != fit.FINE_MAX]
    with pytest.raises(ValueError):
        bench.fit_all(raw, [-40, 125], 27.0)


# ---- block-run readers (model/blockruns.py) ----------------------------------------
def _word(phase, period_ps, tau_ps, duty=0.5, vdd=1.8):
    """Tap voltages of a TDC word: tap i holds ckv (i + 1) stages before REF."""
    return [vdd if ((phase - (i + 1) * tau_ps / period_ps) % 1.0) < duty else 0.0 for i in range(32)]


def test_words_tau_known_stage_delay():
    import blockruns
    words = [_word(ph, 840.0, 40.0) for ph in np.linspace(0.03, 0.97, 9)]
    tau, n = blockruns.words_tau_ps(words, 1.8, 840.0)
    assert tau == pytest.approx(40.0, rel=1e-9)                 # 21 stages a period, not 10.5 or 42
    assert n >= 5
    tau, _ = blockruns.words_tau_ps([_word(ph, 840.0, 40.0, duty=0.4) for ph in np.linspace(0.03, 0.97, 9)],
                                    1.8, 840.0)
    assert tau == pytest.approx(40.0, rel=1e-9)                 # any duty


def test_words_tau_bad_words_fail():
    import blockruns
    good = [_word(ph, 840.0, 40.0) for ph in (0.1, 0.5)]
    mid = list(good[0])
    mid[7] = 0.9                                                 # a tap at mid-rail
    for words in ([mid, good[1]], [good[0][:31], good[1]], [[1.8] * 32, [0.0] * 32]):
        with pytest.raises(ValueError):
            blockruns.words_tau_ps(words, 1.8, 840.0)
    with pytest.raises(ValueError):
        blockruns.words_tau_ps(good, 1.8, 0.0)


def _cycles(t_step, t_end, p_before=1.0e-9, p_after=0.8e-9, t0=30e-9):
    s, p, t = [], [], t0
    while t < t_end:
        per = p_before if t < t_step else p_after
        s.append(t)
        p.append(per)
        t += per
    return np.array(s), np.array(p)


def test_step_trace_known_step():
    import blockruns
    s, p = _cycles(90e-9, 135e-9)
    t, f, f0 = blockruns.step_trace(s, p, 90e-9, 135e-9)
    assert f0 == pytest.approx(1.0e9, rel=1e-9)           # before the step, not after
    assert np.all(f == pytest.approx(1.25e9, rel=1e-9))
    assert 0 <= t[0] < 1.0e-9 and np.all(np.diff(t) > 0)
    assert len(t) >= 55 and t[-1] + 0.8e-9 <= 45e-9 * (1 + 1e-9)     # whole cycles inside the 45 ns


def test_step_trace_short_or_garbled_fails():
    import blockruns
    s, p = _cycles(90e-9, 135e-9)
    with pytest.raises(ValueError):
        blockruns.step_trace(s, p, 90e-9, 92e-9)            # too few cycles after the step
    with pytest.raises(ValueError):
        blockruns.step_trace(s[s > 85e-9], p[s > 85e-9], 90e-9, 135e-9)    # too few before
    with pytest.raises(ValueError):
        blockruns.step_trace(s, p[:-1], 90e-9, 135e-9)


def test_fit_takes_the_stage_delay_from_the_sweep_and_its_temperature_terms_from_the_line():
    import model as bench
    p = bench.fit_all(_raw(lambda c: c), [-40, 125], 27.0)
    assert p["tau_ps"] == 40.0                         # the words' pair sums, not the sweep's fit (40.2)
    assert p["b1"] == pytest.approx(4e-4, rel=1e-6) and p["b2"] == pytest.approx(1e-6, rel=1e-6)
    assert p["offset_ps"] == -50.0


def test_fit_without_the_line_at_a_temperature_fails():
    import model as bench
    raw = _raw(lambda c: c)
    del raw["line"][125.0]
    with pytest.raises(KeyError):
        bench.fit_all(raw, [-40, 125], 27.0)


# ---- the TDC's line (model/blockruns.py) -------------------------------------------
def _line_waves(d_rise, d_fall, t_in=(1.0e-9, 1.42e-9), dt=1e-12, edge=20e-12, vdd=1.8, n=32):
    """x and t0..t31 of a line whose stages rise after d_rise and fall after d_fall: x falls
    at t_in[0] (ckv rises) and rises at t_in[1]; each tap the inverse of the one before."""
    t = np.arange(0.0, t_in[1] + (n + 4) * max(d_rise, d_fall), dt)
    cols = []
    times, high = list(t_in), True          # x: high, falls, rises
    for j in range(n + 1):
        # a node's level from its transitions, each a linear ramp centred on its crossing
        v = np.full_like(t, vdd if high else 0.0)
        lv = high
        for tc in times:
            ramp = np.clip((t - tc) / edge + 0.5, 0.0, 1.0)
            v = np.where(t >= tc - edge / 2, vdd * ramp if not lv else vdd * (1 - ramp), v)
            lv = not lv
        cols.append(v)
        # next tap: inverted, each transition delayed by its own direction's delay
        high = not high
        times = [tc + (d_rise if (k % 2 == 0) != high else d_fall) for k, tc in enumerate(times)]
    return t, np.array(cols).T


def test_fit_without_a_table_band_fails():
    import model as bench
    raw = _raw(lambda c: c)
    del raw["band64"]
    with pytest.raises(KeyError):
        bench.fit_all(raw, [-40, 125], 27.0)


def test_line_stage_delay_known_line():
    import blockruns
    t, cols = _line_waves(40e-12, 40e-12)
    d = blockruns.edge_delays(t, cols, 1.8)
    assert len(d) == 2 and d == pytest.approx([40e-12, 40e-12], rel=1e-6)     # a stage, not a pair
    t, cols = _line_waves(36e-12, 44e-12)                   # rise and fall apart: their mean
    d = blockruns.edge_delays(t, cols, 1.8)
    assert np.mean(d) == pytest.approx(40e-12, rel=2e-3)


def test_line_stage_delay_short_or_garbled_fails():
    import blockruns
    t, cols = _line_waves(40e-12, 40e-12)
    keep = t < 2.2e-9                                       # neither edge reaches t31
    with pytest.raises(ValueError):
        blockruns.edge_delays(t[keep], cols[keep], 1.8)
    with pytest.raises(ValueError):
        blockruns.edge_delays(t, cols[:, :32], 1.8)
    with pytest.raises(ValueError):
        blockruns.edge_delays(t[:-1], cols, 1.8)


def test_line_deck_one_transient_a_temperature():
    import blockruns
    text = blockruns.line_deck("h.spice", "n.spice", "k.spice", 1.8, [27.0, -40.0, 125.0], 1 / 1.2e9,
                               ["a.txt", "b.txt", "c.txt"])
    lines = text.splitlines()
    temps = [i for i, x in enumerate(lines) if x.startswith("option temp=")]
    trans = [i for i, x in enumerate(lines) if x.startswith("tran ")]
    assert [lines[i] for i in temps] == ["option temp=27", "option temp=-40", "option temp=125"]
    assert len(trans) == 3 and all(a < b for a, b in zip(temps, trans))
    assert any(x.startswith("vrefsrc refsrc 0 0 ") for x in lines)        # REF held low
    assert "v(xtdc.x)" in text and "v(xtdc.t31)" in text and "v(xtdc.t32)" not in text
    t_stop = float(lines[trans[0]].split()[2])
    assert t_stop >= 0.3e-9 + 0.5 / 1.2e9 + 32 * 60e-12          # ss_hot at 125 C (52 ps) runs the whole line
    with pytest.raises(ValueError):
        blockruns.line_deck("h", "n", "k", 1.8, [27.0, -40.0], 1e-9, ["a.txt"])
