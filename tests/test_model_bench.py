"""Tests of the model bench's choices (benches/model.py): the fine DAC's shape from one dense
band carried to every band, a measured fall of that shape kept and counted, the loop delay
as built in the pole-radius assertion, the hand-over sweep's steps, the ends in runs of
neighbouring bands, and the TDC's stage delay from a bench REF cycle
(benches/loop/tdclib.py)."""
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
    assert len(bench.DENSE_BANDS) == 1
    assert bench.HANDOVER_STEPS in (16, 32)
    assert bench.RAMP_CYCLES * 2 == 100_000


def test_pole_radius_grows_with_the_delay():
    # the assertion at 3.0 cycles is not the one at 2.0: the radii differ at the alpha extremes
    for a in (0.09, 0.11):
        r2 = loop_linear.closed_loop(a, 1 / 32, 2.0).pole_radius()
        r3 = loop_linear.closed_loop(a, 1 / 32, 3.0).pole_radius()
        assert 0 < r2 < 1 and 0 < r3 < 1
        assert abs(r3 - r2) > 1e-4


def test_ends_chunks_are_the_sweeps_own_runs():
    # every band once, in runs of neighbouring bands, and each chunk scheduled alone gives
    # the very runs (codes, order and holds) of the schedule of every band at once
    import dcolib
    import model as bench
    chunks = bench.ends_chunks()
    assert len(chunks) == bench.ENDS_CHUNKS
    assert sum(chunks, []) == list(range(fit.BANDS))
    assert all(c == list(range(c[0], c[-1] + 1)) for c in chunks)
    ends = [(b, c) for b in range(fit.BANDS) for c in (0, fit.FINE_MAX)]
    key = lambda runs: [[(r[1], r[2], round(r[3] * 1e15), round(r[5] * 1e15)) for r in run] for run in runs]  # noqa: E731
    alone = sum((dcolib.sweep_schedule([(b, c) for b in ch for c in (0, fit.FINE_MAX)]) for ch in chunks), [])
    assert key(alone) == key(dcolib.sweep_schedule(ends))


def test_ends_chunks_balanced():
    # the largest chunk's time steps: no split of the schedule's runs does better, and it is
    # well under twice the mean (a split of 4 chunks by band count would put 88 bands in one)
    import itertools
    import dcolib
    import model as bench
    runs = dcolib.sweep_schedule([(b, c) for b in range(fit.BANDS) for c in (0, fit.FINE_MAX)])
    cost = lambda bands: sum(sum(r[5] - r[3] for r in run) / min(dcolib.period_guess(r[1]) for r in run)  # noqa: E731
                             for run in dcolib.sweep_schedule([(b, c) for b in bands for c in (0, fit.FINE_MAX)]))
    got = max(cost(ch) for ch in bench.ends_chunks())
    total = cost(list(range(fit.BANDS)))
    assert got < 1.3 * total / bench.ENDS_CHUNKS
    one = [sum(r[5] - r[3] for r in run) / min(dcolib.period_guess(r[1]) for r in run) for run in runs]
    for cut in itertools.combinations(range(1, len(runs)), bench.ENDS_CHUNKS - 1):
        e = (0,) + cut + (len(runs),)
        assert max(sum(one[a:b]) for a, b in zip(e, e[1:])) >= got * (1 - 1e-9)


def test_ends_chunks_more_than_runs_fail():
    import model as bench
    with pytest.raises(ValueError):
        bench.ends_chunks(50)


def test_tau_short_cycle_keeps_the_phases():
    # tdclib's bench REF cycle of M + F_OFFSET ckv periods moves REF against ckv by the same
    # F_OFFSET a cycle as the 20 ns cycle (24 + F_OFFSET periods at 1.2 GHz + F_OFFSET / 20 ns)
    import tdclib
    f_ckv = 1.2e9 + tdclib.F_OFFSET / 20e-9
    t = 1 / f_ckv
    assert 20e-9 / t == pytest.approx(24 + tdclib.F_OFFSET, abs=1e-9)
    import model as bench
    m = bench.TAU_REF_PERIODS
    assert m == int(m)
    t_ref = (m + tdclib.F_OFFSET) * t
    for k in range(6):
        assert (k * t_ref / t) % 1 == pytest.approx((k * 20e-9 / t) % 1, abs=1e-9)
    assert t_ref / 2 >= tdclib.SHORT_LOW_MIN_S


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


def _raw(units):
    """Block-run records as benches/model.py's block_runs returns them, at 27 C: every band's
    ends, the mids (on the DAC's shape: no bow), one dense band whose DAC switches units(c)
    of 1023, three temperatures, the code step and start-up of tests/cases."""
    import model as bench   # benches/model.py
    ends = _ends()
    chunks = [list(range(i, fit.BANDS, bench.ENDS_CHUNKS)) for i in range(bench.ENDS_CHUNKS)]
    raw = {f"ends{i}": [dict(band=b, fine=c, f_hz=ends[b][c > 0], duty=0.49) for b in bands for c in (0, fit.FINE_MAX)]
           for i, bands in enumerate(chunks)}
    mid = lambda b: ends[b][0] + units(512) / 1023 * (ends[b][1] - ends[b][0])   # noqa: E731  (no bow)
    raw["mids"] = [dict(band=b, fine=512, f_hz=mid(b)) for b in sorted(set(bench.MID_BANDS) | set(bench.TEMP_BANDS))]
    for b in bench.DENSE_BANDS:
        f0, f1 = ends[b]
        raw[f"dense{b}"] = [dict(band=b, fine=c, f_hz=f0 + (f1 - f0) * units(c) / 1023) for c in fit.KNOTS]
    for t in (-40, 125):
        raw[f"temp_{t:g}"] = [dict(band=b, fine=512, f_hz=mid(b) * (1 - 5e-4 * (t - 27))) for b in bench.TEMP_BANDS]
        raw[f"tau_{t:g}"] = 40.0 * (1 + 4e-4 * (t - 27) + 1e-6 * (t - 27) ** 2)
    raw["tau_m"] = 40.0
    a = np.loadtxt(ROOT / "tests" / "cases" / "model_startup.txt")
    raw["startup"] = (a[:, 0], a[:, 1])
    a = np.loadtxt(ROOT / "tests" / "cases" / "model_code_step.txt")
    raw["step"] = (a[:, 0], a[:, 1], 1.18e9)
    raw["handover"] = (-50.0, dict(steps=16, tau_ps=40.0))
    return raw


def _swapped(c):
    return (c & 0xFF) + 512 * ((c >> 8) & 1) + 256 * ((c >> 9) & 1)


def test_fit_takes_a_falling_dac_and_counts_its_falls():
    import model as bench   # benches/model.py
    p = bench.fit_all(_raw(_swapped), [-40, 125], 27.0)
    assert p["dac_falls"] == 1
    f0, f1 = _ends()[200]
    assert fit.table_f(p["table"], 200, 496) == pytest.approx(f0 + (f1 - f0) * 752 / 1023, rel=1e-12)
    p = bench.fit_all(_raw(lambda c: c), [-40, 125], 27.0)
    assert p["dac_falls"] == 0


def test_fit_without_the_dense_bands_top_code_fails():
    import model as bench   # benches/model.py
    raw = _raw(lambda c: c)
    b = bench.DENSE_BANDS[0]
    raw[f"dense{b}"] = [r for r in raw[f"dense{b}"] if r["fine"] != fit.FINE_MAX]
    with pytest.raises(ValueError):
        bench.fit_all(raw, [-40, 125], 27.0)
