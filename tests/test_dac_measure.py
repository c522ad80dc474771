"""Tests of the dac bench's measuring functions on inputs with known answers
(tests/cases/dac_*, written by tests/cases/dac_make_cases.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dac  # noqa: E402

CASES = ROOT / "tests" / "cases"
LSB = 200e-9


# ---- code lines -------------------------------------------------------------
def test_band_lines_switch_units_in_order():
    order = [(i >> 4, i & 15) for i in range(255)]
    for n in range(256):
        assert dac.bank_units_on(dac.band_lines(n)) == set(order[:n])


def test_band_lines_levels():
    assert set(dac.band_lines(0).values()) == {1}                  # active low: all high
    assert set(dac.band_lines(255).values()) == {0}
    lines = dac.band_lines(17)                                     # row 0 full, one unit of row 1
    assert [lines[f"rb{k}"] for k in range(3)] == [0, 1, 1]
    assert [lines[f"cb{j}"] for j in range(3)] == [0, 1, 1]


def test_fine_lines_give_their_code():
    for m in range(1024):
        assert dac.dac_units_on(dac.fine_lines(m)) == m


def test_fine_lines_levels():
    assert set(dac.fine_lines(0).values()) == {0}                  # active high: all low
    assert set(dac.fine_lines(1023).values()) == {1}
    lines = dac.fine_lines(16 * 9 + 5)                             # one full row, one cell, 5 LSB
    assert [lines[f"fr{k}"] for k in range(2)] == [1, 0]
    assert [lines[f"fc{j}"] for j in range(2)] == [1, 0]
    assert [lines[f"fl{k}"] for k in range(4)] == [1, 0, 1, 0]


@pytest.mark.parametrize("bad", [-1, 256])
def test_band_out_of_range_raises(bad):
    with pytest.raises(ValueError):
        dac.band_lines(bad)


@pytest.mark.parametrize("bad", [-1, 1024])
def test_fine_out_of_range_raises(bad):
    with pytest.raises(ValueError):
        dac.fine_lines(bad)


# ---- DAC figures ------------------------------------------------------------
def test_dac_codes_hold_every_carry():
    codes = set(dac.dac_codes())
    assert {0, 1023} <= codes
    for k in range(63):
        assert {16 * k + 15, 16 * k + 16} <= codes
    for r in range(1, 8):
        assert {128 * r - 1, 128 * r} <= codes
    assert set(range(512, 529)) <= codes


def ideal(errors=None, offset=5e-9):
    """Output currents LSB a code, with errors {code: extra A from that code on}."""
    errors = errors or {}
    return {m: offset + LSB * m + sum(e for c, e in errors.items() if m >= c) for m in dac.dac_codes()}


def test_dac_dnl_known_answer():
    i = ideal({96: 0.3 * LSB})                                     # the carry into 96 is 1.3 LSB
    d = dac.dac_figures(i)
    lsb = (i[1023] - i[0]) / 1023
    assert d["lsb_a"] == pytest.approx(lsb, rel=1e-12)
    assert lsb == pytest.approx(LSB * (1 + 0.3 / 1023), rel=1e-12)   # not twice, not half
    assert d["dnl_lsb"] == pytest.approx(1.3 * LSB / lsb - 1, rel=1e-9)
    assert d["dnl_code"] == 96
    assert d["monotonic_fails"] == 0


def test_dac_worst_in_both_orders():
    a = dac.dac_figures(ideal({96: 0.2 * LSB, 512: -0.35 * LSB}))
    b = dac.dac_figures(ideal({96: -0.35 * LSB, 512: 0.2 * LSB}))
    assert (a["dnl_code"], b["dnl_code"]) == (512, 96)
    assert a["dnl_lsb"] == pytest.approx(b["dnl_lsb"], rel=1e-9)
    assert a["dnl_lsb"] == pytest.approx(0.35, abs=2e-3)


def test_dac_falling_step_counts():
    d = dac.dac_figures(ideal({320: -1.4 * LSB}))                  # the carry into 320 falls
    assert d["monotonic_fails"] == 1
    assert d["dnl_code"] == 320
    assert d["dnl_lsb"] == pytest.approx(1.4, abs=2e-3)


def test_dac_missing_or_bad_current_raises():
    i = ideal()
    del i[496]
    with pytest.raises(ValueError):
        dac.dac_figures(i)
    i = ideal()
    i[512] = float("nan")
    with pytest.raises(ValueError):
        dac.dac_figures(i)
    i = {m: -v for m, v in ideal().items()}                        # current out of vr: sign swapped
    with pytest.raises(ValueError):
        dac.dac_figures(i)


# ---- bank figures -----------------------------------------------------------
def test_capacitance_sign_and_scale():
    w = 2 * np.pi * 1e9
    assert dac.capacitance([-w * 1e-12])[0] == pytest.approx(1e-12, rel=1e-12)
    assert dac.capacitance([w * 1e-12])[0] < 0                     # a source's current sign swapped


def test_unit_caps():
    c = np.full(256, 10e-15)
    v = np.full(256, 0.9 + 0.3j)
    assert dac.unit_caps(c, v) == pytest.approx(np.full(256, 1e-15), rel=1e-12)
    with pytest.raises(ValueError):
        dac.unit_caps(c[:255], v[:255])
    with pytest.raises(ValueError):
        dac.unit_caps(-c, v)


def linear_bank(step=10e-15, c_off=0.6e-15, planted=None):
    """C(n) of a bank whose unit i adds step (times planted[i] where given)."""
    s = np.full(255, step)
    for i, f in (planted or {}).items():
        s[i] *= f
    return 256 * c_off + np.concatenate(([0.0], np.cumsum(s)))


def test_bank_dnl_known_answer():
    b = dac.bank_figures(linear_bank(planted={100: 1.1}))
    assert b["dnl_step"] == pytest.approx(1.1 / ((16 + 1.1) / 17) - 1, rel=1e-9)
    assert b["dnl_band"] == 100
    assert b["step_f"] == pytest.approx(10e-15 * (1 + 0.1 / 255), rel=1e-9)
    assert b["c0_f"] == pytest.approx(256 * 0.6e-15, rel=1e-12)
    assert b["monotonic_fails"] == 0


def test_bank_off_on():
    b = dac.bank_figures(linear_bank(step=9e-15, c_off=1e-15))
    assert b["off_on"] == pytest.approx(0.1, rel=1e-9)            # 1 fF off, 10 fF on
    assert b["dnl_step"] == pytest.approx(0.0, abs=1e-9)


def test_bank_worst_in_both_orders():
    a = dac.bank_figures(linear_bank(planted={40: 1.04, 200: 0.93}))
    b = dac.bank_figures(linear_bank(planted={40: 0.93, 200: 1.04}))
    assert (a["dnl_band"], b["dnl_band"]) == (200, 40)
    assert a["dnl_step"] == pytest.approx(b["dnl_step"], rel=1e-9)


def test_bank_local_mean_at_the_ends():
    b = dac.bank_figures(linear_bank(planted={0: 1.05}))          # window of steps 0 .. 8
    assert b["dnl_step"] == pytest.approx(1.05 / ((8 + 1.05) / 9) - 1, rel=1e-9)


def test_bank_falling_step_counts():
    b = dac.bank_figures(linear_bank(planted={77: -0.2}))
    assert b["monotonic_fails"] == 1
    assert b["dnl_band"] == 77


def test_bank_bad_input_raises():
    with pytest.raises(ValueError):
        dac.bank_figures(linear_bank()[:255])
    c = linear_bank()
    c[9] = np.nan
    with pytest.raises(ValueError):
        dac.bank_figures(c)
    with pytest.raises(ValueError):
        dac.bank_figures(-linear_bank())                           # sign swapped


# ---- the bank from its units and the bands simulated whole --------------------
def units(step=10e-15, c_off=0.6e-15, planted=None):
    u_off = np.full(256, c_off)
    u_on = u_off + step
    for i, f in (planted or {}).items():
        u_on[i] = c_off + step * f
    u_on[255] = c_off                                              # (15, 15) stays off
    return u_off, u_on


def whole(u_off, u_on, extra=None):
    """C of the bands simulated whole, the units summed, plus extra {band: F}."""
    return {n: u_on[:n].sum() + u_off[n:].sum() + (extra or {}).get(n, 0.0) for n in dac.bank_bands()}


def test_bank_curve_from_units():
    u_off, u_on = units(planted={50: 1.03})
    cap, check = dac.bank_curve(whole(u_off, u_on), u_off, u_on)
    assert cap == pytest.approx(linear_bank(planted={50: 1.03}), rel=1e-12)
    assert check == pytest.approx(0.0, abs=1e-9)


def test_bank_curve_takes_carries_from_the_whole_bank():
    u_off, u_on = units()
    extra = {n: 0.5e-15 for n in dac.bank_bands() if 32 <= n < 255}   # the carry into 32 adds 5 %
    cap, check = dac.bank_curve(whole(u_off, u_on, extra), u_off, u_on, tol=0.1)
    b = dac.bank_figures(cap)
    assert b["dnl_band"] == 31
    assert np.diff(cap)[31] == pytest.approx(10.5e-15, rel=1e-9)
    assert check == pytest.approx(0.0, abs=1e-9)


def test_bank_curve_check_step():
    u_off, u_on = units()
    extra = {n: 0.2e-15 for n in dac.bank_bands() if n > dac.CHECK_STEPS[1]}
    _, check = dac.bank_curve(whole(u_off, u_on, extra), u_off, u_on, tol=0.1)
    assert check == pytest.approx(1 - 10 / 10.2, rel=1e-6)         # unit sum 10 fF, simulated 10.2


def test_bank_curve_bad_input_raises():
    u_off, u_on = units()
    c = whole(u_off, u_on)
    del c[dac.bank_bands()[5]]
    with pytest.raises(ValueError):
        dac.bank_curve(c, u_off, u_on)
    c = whole(u_off, u_on)
    c[0] += 1e-15                                                   # units miss the whole bank
    with pytest.raises(ValueError):
        dac.bank_curve(c, u_off, u_on)
    with pytest.raises(ValueError):                                 # on and off swapped
        dac.bank_curve(whole(u_on, u_off), u_on, u_off)


# ---- files ------------------------------------------------------------------
def test_read_print():
    t = dac.read_print(CASES / "dac_print_good.txt", ("code", "idac"), 5)
    assert list(t["code"]) == [0, 1, 2, 3, 4]
    assert t["idac"][3] == pytest.approx(301e-9, rel=1e-12)


@pytest.mark.parametrize("name", ["dac_print_short.txt", "dac_print_garbled.txt", "dac_print_columns.txt",
                                  "dac_print_missing.txt"])
def test_bad_print_raises(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        dac.read_print(CASES / name, ("code", "idac"), 5)


def test_read_plates():
    v = dac.read_plates(CASES / "dac_plates_good.txt", dac.UNITS)
    assert v[0] == pytest.approx(0.9 + 0.01j)
    assert v[200] == pytest.approx(1.1 + 0.01j)


@pytest.mark.parametrize("name", ["dac_plates_garbled.txt", "dac_plates_swapped.txt", "dac_plates_missing.txt"])
def test_bad_plates_raise(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        dac.read_plates(CASES / name, dac.UNITS)


def test_read_mim():
    c = dac.read_mim(CASES / "dac_mim_good.txt", dac.UNITS)
    assert c[0] == pytest.approx(11e-15, rel=1e-12)
    assert c[255] == pytest.approx(11.255e-15, rel=1e-12)


@pytest.mark.parametrize("name", ["dac_mim_missing.txt", "dac_mim_none.txt"])
def test_bad_mim_raises(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        dac.read_mim(CASES / name, dac.UNITS)


# ---- decks ------------------------------------------------------------------
def test_code_loop_alters_only_changed_lines():
    body = dac.code_loop([15, 16], dac.fine_lines, 1.8, "op", "i(vvr)", ("code", "idac"), "t.txt")
    alters = [x for x in body if x.startswith("alter")]
    assert sorted(alters) == ["alter vfc0 dc=1.8", "alter vfl0 dc=0", "alter vfl1 dc=0",
                              "alter vfl2 dc=0", "alter vfl3 dc=0"]
    assert body.index("let code[1] = 16") > body.index(alters[-1])


def test_bank_deck_writes_plates_at_the_ends():
    text = dac.bank_deck("h.spice", "n.spice", 1.8, "/out")
    assert text.count("wrdata /out/bank_plates_") == 2
    assert "bank_plates_0.txt" in text and "bank_plates_255.txt" in text
    assert text.count("\nac lin 1 1e+09 1e+09") == len(dac.bank_bands())


# ---- code-update kick -------------------------------------------------------
F0, DF, T1, T2, T_END = 1.2e9, 170e3, 6.2e-9, 26.2e-9, 46.2e-9
LAG = 0.3e-9            # a write reaches the DCO through its buffer: up to DF / F0 x LAG = 0.04 ps
                        # of the new frequency falls on the other side of a write


def pair_edges(k_up, k_down, df=DF, drop=None):
    """Rising edges of a held DCO at F0 and of a written one: F0 + df from T1 (+ LAG) with
    its edges k_up later, F0 again from T2 (+ LAG) with k_down more."""
    held = 0.3e-9 + np.arange(int(T_END * F0) + 1) / F0
    t = np.linspace(0, T_END + 1e-9, 500001)
    a, b = T1 + LAG, T2 + LAG
    ph = F0 * t + np.where(t >= a, df * (np.minimum(t, b) - a) - F0 * k_up, 0.0)
    ph -= np.where(t >= b, F0 * k_down, 0.0)
    written = np.interp(F0 * held, ph, t)
    if drop is not None:
        written = np.delete(written, drop)
    return written, held


def above_edges(df=DF):
    """A DCO held one code above: F0 + df from the start, in step with the held one at 0."""
    held = 0.3e-9 + np.arange(int(T_END * F0) + 1) / F0
    return 0.3e-9 + (held - 0.3e-9) * F0 / (F0 + df), held


def test_kick_writes_timing():
    fines, writes, t_end = dac.kick_writes(511)
    assert fines == [(0.0, 511), (writes[0], 512), (writes[1], 511)]
    assert writes[0] == pytest.approx(dac.KICK_T_FALL0 + dac.KICK_TCQ)
    assert writes[1] - writes[0] == pytest.approx(dac.KICK_T_REF)
    assert t_end - writes[1] == pytest.approx(dac.KICK_T_REF)
    with pytest.raises(ValueError):
        dac.kick_writes(1023)


def test_kick_lsb_known_answer_and_sign():
    up, held = above_edges()
    assert dac.kick_lsb(up, held) == pytest.approx(DF, rel=1e-3)
    with pytest.raises(ValueError):                     # swapped: the code above runs slower
        dac.kick_lsb(held, up)


@pytest.mark.parametrize("k_up,k_down", [(3e-12, 1e-12), (1e-12, 3e-12), (-2e-12, 0.5e-12)])
def test_kick_known_answer_both_orders(k_up, k_down):
    """Each write's kick comes back; the same-sign figure is the mean of the two, whichever
    is larger, and later edges read positive."""
    a, b = pair_edges(k_up, k_down)
    r = dac.kick_site(*dac.kick_figures(a, b, [T1, T2], T_END, DF), DF)
    assert r["up_s"] == pytest.approx(k_up, abs=0.05e-12)
    assert r["down_s"] == pytest.approx(k_down, abs=0.05e-12)
    assert r["kick_s"] == pytest.approx(0.5 * (k_up + k_down), abs=0.05e-12)
    assert r["f_hz"] == pytest.approx(F0, rel=1e-6)


def test_kick_of_the_frequency_step_alone_is_zero():
    """A write that only moves f reads no kick; the same edges read against half the LSB
    show the other half as a kick (the ideal step is taken out, not ignored)."""
    a, b = pair_edges(0.0, 0.0)
    k_up, k_down, f = dac.kick_figures(a, b, [T1, T2], T_END, DF)
    assert abs(k_up) < 0.05e-12 and abs(k_down) < 0.05e-12
    k_up, _, _ = dac.kick_figures(a, b, [T1, T2], T_END, DF / 2)
    assert k_up == pytest.approx(-DF / 2 / F0 * (T2 - T1), abs=0.05e-12)


def test_kick_bad_edges_fail():
    a, b = pair_edges(1e-12, 1e-12, drop=20)
    with pytest.raises(ValueError):                     # a missing edge
        dac.kick_figures(a, b, [T1, T2], T_END, DF)
    a, b = pair_edges(1e-12, 1e-12)
    with pytest.raises(ValueError):                     # not increasing
        dac.kick_figures(a[::-1], b, [T1, T2], T_END, DF)
    with pytest.raises(ValueError):                     # too few
        dac.kick_figures(a[:10], b[:10], [T1, T2], T_END, DF)
    with pytest.raises(ValueError):                     # the record ends early
        dac.kick_figures(a[:30], b[:30], [T1, T2], T_END, DF)
    with pytest.raises(ValueError):                     # writes out of order
        dac.kick_figures(a, b, [T2, T1], T_END, DF)


def test_mismatch_run_from_header(tmp_path):
    h = tmp_path / "h.spice"
    h.write_text("* tt\n.param MC_MM_SWITCH=0\n.temp 27\n")
    assert dac.mismatch_run(h) is False
    h.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.temp 27\n")
    assert dac.mismatch_run(h) is True
    h.write_text("* tt\n.temp 27\n")
    with pytest.raises(ValueError):
        dac.mismatch_run(h)


def test_kick_row_carry_moves_its_lines():
    """511 -> 512: the row line, every column line and the four binary bits move (each
    gets its kit buffer in every DCO of the run)."""
    fines, writes, t_end = dac.kick_writes(511)
    pwl, codes = dac.dcolib.line_pwl([(0.0, 44)], fines, 1.8)
    moving = [n for n in dac.dcoview.LINES if len(pwl[n].split()) > 2]
    assert sorted(moving) == sorted(["fr3"] + [f"fc{j}" for j in range(7)] + [f"fl{k}" for k in range(4)])
    assert codes == [(44, 511), (44, 512)]


def test_band_for_interpolates_the_period():
    """Periods 0.5 + 0.01 b ns: 1.2 GHz (0.8333 ns) at band 33.3 -> 33, in either order."""
    pts = [(b, 1e9 / (0.5 + 0.01 * b)) for b in (0, 16, 32, 48, 64)]
    assert dac.band_for(pts) == 33
    assert dac.band_for(pts[::-1]) == 33
    with pytest.raises(ValueError):
        dac.band_for(pts[:2])                      # 1.2 GHz below bands 0 and 16
    with pytest.raises(ValueError):
        dac.band_for([(0, 1e9), (16, 2e9)])        # a faster band further up
