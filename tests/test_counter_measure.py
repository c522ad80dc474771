"""Tests of the counter bench's measuring functions (benches/counter.py) on
inputs with known answers in tests/cases/counter_* (written by
tests/cases/counter_make_cases.py)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import counter as C  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8
TSTOP = 70e-9


def load(name):
    return C.read_wrdata(os.path.join(CASES, name), TSTOP)


def cnt(d):
    return [d["v(cnt%d)" % i] for i in range(7, -1, -1)]


def state(d):
    return [d["v(xcnt.q%d)" % i] for i in range(7, -1, -1)]


# ---- edges ---------------------------------------------------------------
def test_rising_and_falling_crossings_are_not_swapped():
    d = load("counter_good.txt")
    r = C.crossings(d["time"], d["v(ckv)"], 0.9, rising=True)
    f = C.crossings(d["time"], d["v(ckv)"], 0.9, rising=False)
    assert r[:3] == pytest.approx([1e-9, 3e-9, 5e-9], abs=1e-15)
    assert f[:3] == pytest.approx([2e-9, 4e-9, 6e-9], abs=1e-15)


def test_tally_known_train_and_factor_two():
    ckv = np.arange(20) * 1e-9 + 0.5e-9           # edges at 0.5, 1.5, ... 19.5 ns
    ckr = np.array([2.0e-9, 7.0e-9, 17.0e-9])
    assert list(C.tally_edges(ckv, ckr)) == [5, 10]
    # an edge exactly on a ckr edge is counted in neither interval
    assert list(C.tally_edges(np.array([1.0, 2.0, 3.0, 4.0]), np.array([2.0, 4.0]))) == [1]


def test_tally_rejects_unordered_edges():
    with pytest.raises(C.BenchError):
        C.tally_edges(np.array([1e-9, 3e-9, 2e-9]), np.array([0.0, 5e-9]))


# ---- counting check ------------------------------------------------------
def test_good_case_counts_right():
    d = load("counter_good.txt")
    errors, n, ckv, ckr = C.check_counting(d["time"], d["v(ckv)"], d["v(ckr)"], cnt(d), VDD)
    assert (errors, n) == (0, 2)
    assert list(C.tally_edges(ckv, ckr)) == [10, 10, 10]


def test_count_off_by_one_is_caught():
    d = load("counter_offbyone.txt")
    errors, n, _, _ = C.check_counting(d["time"], d["v(ckv)"], d["v(ckr)"], cnt(d), VDD)
    assert (errors, n) == (2, 2)


def test_last_read_closes_one_more_interval():
    # ckr edges at 6.4, 26.4, 46.4 and 66.4 ns, record to 70 ns: the count of the
    # last edge read 3 ns after it closes a third interval of 10 edges
    d = load("counter_good.txt")
    errors, n, _, _ = C.check_counting(d["time"], d["v(ckv)"], d["v(ckr)"], cnt(d), VDD,
                                       last_read=3e-9)
    assert (errors, n) == (0, 3)
    b = load("counter_offbyone.txt")       # the second edge's count one high: both its intervals
    errors, n, _, _ = C.check_counting(b["time"], b["v(ckv)"], b["v(ckr)"], cnt(b), VDD,
                                       last_read=3e-9)
    assert (errors, n) == (2, 3)


def test_last_read_past_the_record_fails():
    d = load("counter_good.txt")          # 66.4 + 10 ns lies beyond the 70 ns record
    with pytest.raises(C.BenchError):
        C.check_counting(d["time"], d["v(ckv)"], d["v(ckr)"], cnt(d), VDD, last_read=10e-9)
    with pytest.raises(C.BenchError):
        C.check_counting(d["time"], d["v(ckv)"], d["v(ckr)"], cnt(d), VDD, last_read=0.0)


def test_count_errors_wraps_mod_256_and_flags_invalid_levels():
    assert C.count_errors([10, 10], [250, 4, 14]) == 0
    assert C.count_errors([10, 10], [250, 5, 14]) == 2
    assert C.count_errors([10, 10], [250, None, 14]) == 2
    assert C.count_errors([10, 20], [0, 10, 20]) == 1     # a factor of 2 is caught
    with pytest.raises(C.BenchError):
        C.count_errors([10], [1, 2, 3])


def test_sample_code_msb_first_and_mid_rail():
    t = np.array([0.0, 1.0])
    bits = [np.full(2, VDD), np.zeros(2), np.zeros(2), np.full(2, VDD)]
    assert C.sample_code(t, bits, 0.5, VDD) == 0b1001
    bits[2] = np.full(2, 0.5 * VDD)
    assert C.sample_code(t, bits, 0.5, VDD) is None


# ---- analog figures ------------------------------------------------------
def test_ckr_margin_known_and_swapped_edge():
    g = load("counter_good.txt")
    s = load("counter_swapped.txt")
    for d, want in ((g, 600e-12), (s, 100e-12)):
        ckv = C.crossings(d["time"], d["v(ckv)"], 0.9)
        ckr = C.crossings(d["time"], d["v(ckr)"], 0.9)
        assert C.ckr_margin(ckv, ckr) == pytest.approx(want, abs=1e-15)


def test_ckr_margin_worst_in_both_orders():
    ckv = np.arange(10) * 1e-9
    a = 2e-9 + 0.3e-9          # 300 ps after an edge
    b = 5e-9 + 0.8e-9          # 200 ps before the next edge
    assert C.ckr_margin(ckv, np.array([a, b])) == pytest.approx(200e-12, abs=1e-15)
    assert C.ckr_margin(ckv, np.array([b - 3e-9, a + 4e-9])) == pytest.approx(200e-12, abs=1e-15)


def test_settle_known_and_worst_in_both_orders():
    d = load("counter_good.txt")
    ckv = C.crossings(d["time"], d["v(ckv)"], 0.9)
    assert C.settle_time(ckv, d["time"], state(d), 0.9) == pytest.approx(150e-12, abs=1e-15)
    v = np.array([0, 0, VDD, VDD, 0, 0])
    t = np.array([0, 1.10, 1.12, 2.30, 2.32, 3.5]) * 1e-9   # 110 ps, then 310 ps
    t2 = np.array([0, 1.29, 1.31, 2.10, 2.12, 3.5]) * 1e-9  # 300 ps, then 110 ps
    edges = np.array([1.0e-9, 2.0e-9, 3.0e-9])
    assert C.settle_time(edges, t, [v], 0.9) == pytest.approx(310e-12, abs=1e-14)
    assert C.settle_time(edges, t2, [v], 0.9) == pytest.approx(300e-12, abs=1e-14)


def test_sample_margin_known():
    d = load("counter_good.txt")
    assert C.sample_margin(d["time"], state(d), d["v(xcnt.cr)"], VDD) == \
        pytest.approx(700e-12, abs=1e-15)


def test_power_sign_and_value():
    d = load("counter_good.txt")
    p = C.mean_power(d["time"], d["i(vdut)"], VDD, 10e-9, 60e-9)
    assert p == pytest.approx(1.8e-3, rel=1e-9)
    with pytest.raises(C.BenchError):
        C.mean_power(d["time"], d["i(vdut)"], VDD, 60e-9, 10e-9)


# ---- bad inputs ----------------------------------------------------------
def test_missing_input_fails():
    with pytest.raises(C.BenchError):
        load("counter_does_not_exist.txt")


def test_garbled_input_fails():
    with pytest.raises(C.BenchError):
        load("counter_garbled.txt")


def test_short_run_fails():
    with pytest.raises(C.BenchError):
        load("counter_short.txt")


def test_too_few_ckr_edges_fails():
    d = load("counter_good.txt")
    sel = d["time"] < 30e-9
    with pytest.raises(C.BenchError):
        C.check_counting(d["time"][sel], d["v(ckv)"][sel], d["v(ckr)"][sel],
                         [b[sel] for b in cnt(d)], VDD)


def test_non_finite_samples_fail():
    with pytest.raises(C.BenchError):
        C.crossings(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.8]), 0.9)


def test_fmax_ok_stops_at_first_failure():
    assert C.fmax_ok([(1.5, 0), (1.8, 0), (2.1, 1), (2.4, 0)]) == 1.8
    assert C.fmax_ok([(1.5, 0), (1.8, 2), (2.1, 0), (2.4, 0)]) == 1.5
    assert C.fmax_ok([(1.5, 1), (1.8, 0)]) == 0.0
    assert C.fmax_ok([(1.5, 0), (1.8, 0)]) == 1.8
    with pytest.raises(C.BenchError):
        C.fmax_ok([(1.8, 0), (1.5, 0)])


def test_sweep_points_ascend_and_reach_the_need():
    pts = C.sweep_points(2.54)
    assert pts[0] == 1.5
    assert all(b > a for a, b in zip(pts, pts[1:]))
    assert 2.54 in pts                                   # the need itself is a point
    assert pts[-1] == pytest.approx(1.1 * 2.54, abs=1e-3)
    assert pts[1] == pytest.approx(0.9 * 2.54, abs=1e-3)
    # points under the floor are dropped, not swept out of order
    low = C.sweep_points(1.7)
    assert low[0] == 1.5 and min(low[1:]) > 1.5 and 1.7 in low
    with pytest.raises(C.BenchError):
        C.sweep_points(0.0)


def test_fmax_margin_known_and_factor_two():
    assert C.fmax_margin(2.54, 2.54) == pytest.approx(1.0)
    assert C.fmax_margin(2.413, 2.54) == pytest.approx(0.95)
    assert C.fmax_margin(2.54, 1.27) == pytest.approx(2.0)
    assert C.fmax_margin(0.0, 2.54) == 0.0                # first point failed
    with pytest.raises(C.BenchError):
        C.fmax_margin(2.0, 0.0)


# ---- the retime's capture phase -------------------------------------------
def retime_edges(boundary, n_ref=40, period=1.0, tcq=0.1, step=None):
    """ckv rises at k T; REF rises at phases spread over one period; CKR half a period
    (plus tcq) after the ckv rise that captures REF: the first after it, or the one after
    that where REF's phase lies past the boundary (0..1 of the period after a rise)."""
    ckv = np.arange(0, 4 * n_ref + 8) * period
    ref, ckr = [], []
    for k in range(n_ref):
        theta = ((k * (step or 1.0 / n_ref)) + 0.013) % 1.0
        t = (4 * k + 1 + theta) * period
        cap = (4 * k + 2 + (1 if theta > boundary else 0)) * period
        ref.append(t)
        ckr.append(cap + 0.5 * period + tcq)
    return np.array(ref), ckv, np.array(ckr)


def test_capture_phase_known_boundary_and_its_sign():
    ph, w = C.capture_phase(*C.capture_reads(*retime_edges(0.95)))
    assert ph == pytest.approx(-0.05, abs=0.02) and w <= 0.0125 + 1e-9
    ph, w = C.capture_phase(*C.capture_reads(*retime_edges(0.05)))
    assert ph == pytest.approx(+0.05, abs=0.02)
    # half a period off (a flop on the wrong ckv edge), and a boundary between the last read and the wrap
    assert C.capture_phase(*C.capture_reads(*retime_edges(0.45)))[0] == pytest.approx(0.45, abs=0.02)
    assert abs(C.capture_phase(*C.capture_reads(*retime_edges(0.999)))[0]) < 0.03


def test_capture_phase_scales_with_the_period():
    ref, ckv, ckr = retime_edges(0.8, period=0.8e-9, tcq=0.08e-9)
    assert C.capture_phase(*C.capture_reads(ref, ckv, ckr))[0] == pytest.approx(-0.2, abs=0.02)


def test_capture_phase_garbled_fails():
    ref, ckv, ckr = retime_edges(0.5)
    with pytest.raises(C.BenchError):
        C.capture_phase(*C.capture_reads(ref[:2], ckv, ckr))   # too few reads
    bad = ckr.copy()
    bad[3] += 2.0                                         # one CKR two edges late
    with pytest.raises(C.BenchError):
        C.capture_phase(*C.capture_reads(ref, ckv, bad))
    alt = ckr.copy()
    alt[::2] += 1.0                                       # no single boundary
    with pytest.raises(C.BenchError):
        C.capture_phase(*C.capture_reads(ref, ckv, alt))


def test_capture_phase_reads_in_either_order_and_garbled():
    th, m = C.capture_reads(*retime_edges(0.7))
    rev = C.capture_phase(th[::-1], m[::-1])
    assert rev == pytest.approx(C.capture_phase(th, m)) and rev[0] == pytest.approx(-0.3, abs=0.02)
    with pytest.raises(C.BenchError):
        C.capture_phase(th, m[:-1])


def test_ref_edges_reads_its_file_and_refuses_a_wrong_one(tmp_path):
    t = np.linspace(0, 9.9e-9, 199)
    sq = lambda per: np.where((t % per) < per / 2, 1.8, 0.0)  # noqa: E731
    rows = np.column_stack([t, sq(5e-9), sq(1e-9), sq(2.5e-9)])
    good = tmp_path / "counter_x_ref.txt"
    np.savetxt(good, rows, header="time v(ref) v(ckv) v(ckr)", comments="")
    ref, ckv, ckr = C.ref_edges(str(tmp_path), "x", 1.8)
    assert len(ref) == 1 and len(ckv) == 9 and len(ckr) == 3     # not swapped
    np.savetxt(tmp_path / "counter_y_ref.txt", rows, header="time v(ckv) v(ref) v(ckr)", comments="")
    with pytest.raises(C.BenchError):
        C.ref_edges(str(tmp_path), "y", 1.8)
    with pytest.raises(C.BenchError):
        C.ref_edges(str(tmp_path), "missing", 1.8)


# ---- sources, presets and timing of the decks ------------------------------
def ckv_wave(f, t0, rise, t):
    t_hold, k, w, t0 = C.ckv_params(f, t0, rise)
    return np.where(t < t_hold, VDD, VDD / 2 * (1 - np.tanh(k * np.sin(w * (t - t0)))))


def test_ckv_source_edges_period_and_hold():
    f, t0, rise = 1.2e9, 1e-9, 40e-12
    t = np.arange(0, 5e-9, 0.05e-12)
    v = ckv_wave(f, t0, rise, t)
    fall = C.crossings(t, v, VDD / 2, rising=False)
    up = C.crossings(t, v, VDD / 2, rising=True)
    assert fall[0] == pytest.approx(t0, abs=0.1e-12)
    assert up[0] == pytest.approx(t0 + 0.5 / f, abs=0.1e-12)
    assert np.diff(fall) == pytest.approx(1 / f, abs=0.1e-12)
    t90 = C.crossings(t, v, 0.9 * VDD, rising=False)[0]
    t10 = C.crossings(t, v, 0.1 * VDD, rising=False)[0]
    assert t10 - t90 == pytest.approx(rise, rel=0.05)
    t_hold = C.ckv_params(f, t0, rise)[0]
    assert ckv_wave(f, t0, rise, np.array([t_hold + 1e-15]))[0] == pytest.approx(VDD, rel=0.01)
    assert "tanh(" in C.ckv_source(f, t0, rise) and "{vdd}" in C.ckv_source(f, t0, rise)
    for bad in ((0.0, t0, rise), (f, t0, 0.3 / f), (f, 0.1e-9, rise)):
        with pytest.raises(C.BenchError):
            C.ckv_params(*bad)


def test_preset_sets_each_flop_and_en():
    line = C.preset(116, VDD)                               # 0111 0100, low part 4
    v = dict(x.split("=") for x in line.split()[1:])
    z = [float(v["v(xcnt.z%d)" % i]) for i in range(8)]
    assert z == [VDD, VDD, 0.0, VDD, 0.0, 0.0, 0.0, VDD]    # z = ~q, bit 0 first
    assert float(v["v(xcnt.zen)"]) == 0.0 and float(v["v(xcnt.zenb)"]) == VDD
    v7 = dict(x.split("=") for x in C.preset(7, VDD).split()[1:])
    assert float(v7["v(xcnt.zen)"]) == VDD and float(v7["v(xcnt.zenb)"]) == 0.0
    with pytest.raises(C.BenchError):
        C.preset(256, VDD)


def test_sweep_preset_wraps_at_the_time_asked():
    s = C.sweep_preset(3e9, 20e-9)                         # 57 edges from 1 ns to 20 ns
    assert s == 199 and (s + 57) % 256 == 0
    assert C.sweep_preset(1.5e9, 21e-9) == 256 - 30          # half the frequency, half the edges
    assert C.sweep_preset(3e9, 21e-9) == 256 - 60
    with pytest.raises(C.BenchError):
        C.sweep_preset(3e9, 0.5e-9)


def test_fcw_preset_crosses_both_top_carries():
    # six REF cycles of 20 ns from the preset: 127 -> 128 and 255 -> 0 inside the tallies
    # (first ckr edge about 6 ns, last about 126 ns) at FCW 23 and 24
    for f in (23 * 50e6, 24 * 50e6):
        first = C.PRESET_FCW + f * (6e-9 - C.T_CKV0)
        last = C.PRESET_FCW + f * (C.T_REF0 + C.NREF / C.F_REF - C.T_CKV0)
        assert first < 127 and last > 256


def test_capture_timing_steps_and_interleaves():
    f = 1.2e9
    per = 1 / f
    t0, ref_per, tstop = C.capture_timing(f, 0.0)
    assert ref_per == pytest.approx(6 * per + per / 12)
    assert (t0 - C.T_CKV0) / per == pytest.approx(round((t0 - C.T_CKV0) / per))
    assert t0 >= C.CAP_REF0 and tstop > t0 + 12 * ref_per + per
    t1, _, _ = C.capture_timing(f, 0.5 / 12)
    assert t1 - t0 == pytest.approx(per / 24)
    with pytest.raises(C.BenchError):
        C.capture_timing(f, 1.0)


def test_decks_carry_the_preset_and_the_smooth_source(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    std = tmp_path / "pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice"
    std.mkdir(parents=True)
    (std / "sky130_fd_sc_hd.spice").write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    path, tstop, last = C.write_deck(str(tmp_path), "x", 1.2e9, 6, 20e-9, 116, VDD)
    text = open(path).read()
    assert "Bckvs ckvs 0 V = time <" in text and "Vckvs" not in text
    assert C.preset(116, VDD) in text
    assert last == pytest.approx(10e-9) and tstop == pytest.approx(5e-9 + 120e-9 + 10e-9 + 2e-9)
    path, tstop = C.write_capture_deck(str(tmp_path), "y", 1.2e9, 0.0)
    text = open(path).read()
    assert "Xret ref ckv ckr" in text and "Xcnt" not in text
    assert "wrdata counter_y_ref.txt v(ref) v(ckv) v(ckr)" in text
    assert tstop == pytest.approx(C.capture_timing(1.2e9, 0.0)[2])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(C.BenchError):
        C.write_deck(str(tmp_path), "z", 1.2e9, 6, 20e-9, 116, VDD)
