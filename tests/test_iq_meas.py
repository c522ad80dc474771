"""Tests of the I/Q measuring functions (benches/iqmeas.py) on the iq_*
cases in tests/cases/, whose answers are known by construction (see
tests/cases/iq_make_cases.py)."""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import iqmeas  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 1.8
MID = VDD / 2


def case(name, vectors):
    return iqmeas.load_table(os.path.join(CASES, name), vectors)


def test_spacing_known_phase():
    w = case("iq_quadrature.txt", ["v(yi)", "v(yq)"])
    sp = iqmeas.spacing_deg(w["time"], w["v(yi)"], w["v(yq)"], MID)
    # rising edges 80 deg apart, falling edges 80 + 360 * (0.52 - 0.48)
    assert sp.min() == pytest.approx(80.0, abs=0.05)
    assert sp.max() == pytest.approx(94.4, abs=0.05)


def test_spacing_swapped_flips_sign():
    w = case("iq_quadrature.txt", ["v(yi)", "v(yq)"])
    sp = iqmeas.spacing_deg(w["time"], w["v(yq)"], w["v(yi)"], MID)
    assert sp.min() == pytest.approx(-94.4, abs=0.05)
    assert sp.max() == pytest.approx(-80.0, abs=0.05)


def test_duty_known():
    w = case("iq_quadrature.txt", ["v(yi)", "v(yq)"])
    di = iqmeas.duty_cycles(w["time"], w["v(yi)"], MID)
    dq = iqmeas.duty_cycles(w["time"], w["v(yq)"], MID)
    assert di == pytest.approx(48.0, abs=0.01)
    assert dq == pytest.approx(52.0, abs=0.01)


@pytest.mark.parametrize("name,mean", [("iq_duty_alt.txt", (4 * 45 + 3 * 55) / 7),
                                       ("iq_duty_alt_rev.txt", (4 * 55 + 3 * 45) / 7)])
def test_duty_worst_either_order(name, mean):
    w = case(name, ["v(ck)"])
    d = iqmeas.duty_cycles(w["time"], w["v(ck)"], MID)
    assert d.min() == pytest.approx(45.0, abs=0.01)
    assert d.max() == pytest.approx(55.0, abs=0.01)
    # seven whole cycles: the mean is not 50 % and tells the orders apart
    assert iqmeas.mean_duty(w["time"], w["v(ck)"], MID) == pytest.approx(mean, abs=0.01)


@pytest.mark.parametrize("name,sr,sf", [("iq_skew.txt", 3.0, -5.0), ("iq_skew_rev.txt", -5.0, 3.0)])
def test_skew_signs_and_worst(name, sr, sf):
    w = case(name, ["v(ck)", "v(ckb)"])
    t = w["time"]
    rise = iqmeas.skew(t, w["v(ck)"], w["v(ckb)"], MID, edges=(True,)) * 1e12
    fall = iqmeas.skew(t, w["v(ck)"], w["v(ckb)"], MID, edges=(False,)) * 1e12
    both = iqmeas.skew(t, w["v(ck)"], w["v(ckb)"], MID) * 1e12
    assert rise == pytest.approx(sr, abs=0.01)
    assert fall == pytest.approx(sf, abs=0.01)
    assert np.abs(both).max() == pytest.approx(5.0, abs=0.01)


def test_skew_rejects_same_polarity():
    w = case("iq_skew.txt", ["v(ck)"])
    # a clock against itself shifted by half a cycle is no complementary pair
    with pytest.raises(ValueError):
        iqmeas.skew(w["time"], w["v(ck)"], w["v(ck)"], MID)


@pytest.mark.parametrize("name,rise,fall", [("iq_edges.txt", 120.0, 80.0), ("iq_edges_rev.txt", 80.0, 120.0)])
def test_edge_times_either_order(name, rise, fall):
    w = case(name, ["v(y)"])
    r, f = iqmeas.edge_times(w["time"], w["v(y)"], VDD)
    assert r * 1e12 == pytest.approx(rise, abs=0.01)
    assert f * 1e12 == pytest.approx(fall, abs=0.01)
    assert max(r.max(), f.max()) * 1e12 == pytest.approx(120.0, abs=0.01)


def test_settle_time():
    w = case("iq_settle.txt", ["v(ck)"])
    t_settle = iqmeas.settle_time(w["time"], w["v(ck)"], MID, 49.0, 51.0, 0.0)
    assert t_settle == pytest.approx(0.2e-9 + 5e-9 / 1.2, abs=1e-12)


def test_unsettled_fails():
    w = case("iq_unsettled.txt", ["v(ck)"])
    with pytest.raises(ValueError):
        iqmeas.settle_time(w["time"], w["v(ck)"], MID, 49.0, 51.0, 0.0)


def test_power_known():
    w = case("iq_supply.txt", ["i(vdd)"])
    p = iqmeas.mean_power(w["time"], -w["i(vdd)"], VDD, 1e-9, 9e-9)
    assert p == pytest.approx(1.8e-3, rel=1e-6)


@pytest.mark.parametrize("name", ["iq_garbled.txt", "iq_ragged.txt", "iq_missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(ValueError):
        case(name, ["v(yi)", "v(yq)"])


def test_missing_vector_fails():
    with pytest.raises(ValueError):
        case("iq_quadrature.txt", ["v(yi)", "v(yib)"])


def test_too_few_edges_fail():
    w = case("iq_supply.txt", ["i(vdd)"])
    with pytest.raises(ValueError):
        iqmeas.duty_cycles(w["time"], w["i(vdd)"], MID)
    with pytest.raises(ValueError):
        iqmeas.spacing_deg(w["time"], w["i(vdd)"], w["i(vdd)"], MID)


def test_iq_deck_presets_vc_in_range():
    import iq
    ic = [ln for ln in iq.dut_lines(1.8) if ln.startswith(".ic")]
    assert ic == [f".ic v(xckbuf.vc)={iq.VC_PRESET:g} v(xckbuf.fa)=0.9 v(xckbuf.fb)=0.9"]
    assert 0.74 <= iq.VC_PRESET <= 1.30                       # inside the settled range
    assert iq.T_STOP - iq.T_MEAS >= 80e-9 and iq.T_MEAS >= 90e-9
