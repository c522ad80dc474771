#!/usr/bin/env python3
"""Writes the iq_* test cases (ngspice wrdata tables with wr_singlescale and
wr_vecnames) whose answers are known by construction. Run from this folder;
the tables are kept, so the tests do not depend on this script."""

VDD = 1.8


def trapezoid(edges, t_end, tr):
    """Piecewise-linear clock: edges = [(t_mid, rising), ...] with a full
    0-to-VDD ramp of tr centred on each t_mid (so the 10-90 % time is
    0.8 tr). Starts low if the first edge rises."""
    v0 = 0.0 if edges[0][1] else VDD
    pts = [(0.0, v0)]
    for t, rising in edges:
        a, b = (0.0, VDD) if rising else (VDD, 0.0)
        pts += [(t - tr / 2, a), (t + tr / 2, b)]
    pts.append((t_end, pts[-1][1]))
    return pts


def sample(pts, times):
    out = []
    k = 0
    for t in times:
        while k + 1 < len(pts) - 1 and pts[k + 1][0] <= t:
            k += 1
        (t0, v0), (t1, v1) = pts[k], pts[k + 1]
        out.append(v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return out


def write(name, cols, times):
    with open(name, "w") as f:
        f.write(" ".join(["time"] + [c for c, _ in cols]) + "\n")
        for i, t in enumerate(times):
            f.write(" ".join([f"{t:.9e}"] + [f"{v[i]:.6e}" for _, v in cols]) + "\n")


def knots(*waves):
    """The union of the breakpoints of piecewise-linear waveforms: sampled
    there, each is exact under linear interpolation (and the file small)."""
    return sorted({round(t, 15) for w in waves for t, _ in w})


def clock(period, high, delay, cycles):
    e = []
    for k in range(cycles):
        t0 = delay + k * period
        e += [(t0, True), (t0 + high, False)]
    return e


if __name__ == "__main__":
    # I/Q at 600 MHz: I duty 48 %, Q duty 52 %, Q rising 80 deg after I
    # rising, so Q falls 94.4 deg after I falls (80 + 360 * 0.04 deg).
    P = 1e-9 / 0.6
    ti = 0.3e-9
    tq = ti + 80.0 / 360.0 * P
    t_end = 10 * P
    wi = trapezoid(clock(P, 0.48 * P, ti, 9), t_end, 40e-12)
    wq = trapezoid(clock(P, 0.52 * P, tq, 9), t_end, 40e-12)
    times = knots(wi, wq)
    write("iq_quadrature.txt", [("v(yi)", sample(wi, times)), ("v(yq)", sample(wq, times))], times)

    # Duty alternating 45 / 55 % at 1.2 GHz, in both orders.
    T = 1e-9 / 1.2
    for name, first, second in (("iq_duty_alt.txt", 0.45, 0.55),
                                ("iq_duty_alt_rev.txt", 0.55, 0.45)):
        e = []
        t = 0.2e-9
        for k in range(8):
            h = first if k % 2 == 0 else second
            e += [(t, True), (t + h * T, False)]
            t += T
        w = trapezoid(e, t + T, 50e-12)
        times = knots(w)
        write(name, [("v(ck)", sample(w, times))], times)

    # Complementary clocks at 1.2 GHz, 50 % duty: ckb falls `sr` after ck
    # rises and rises `sf` after ck falls; both orders of +3 / -5 ps.
    for name, sr, sf in (("iq_skew.txt", 3e-12, -5e-12), ("iq_skew_rev.txt", -5e-12, 3e-12)):
        ck = clock(T, 0.5 * T, 0.3e-9, 8)
        ckb = []
        for t, rising in ck:
            ckb.append((t + (sr if rising else sf), not rising))
        t_end = 0.3e-9 + 8.5 * T
        wa, wb = trapezoid(ck, t_end, 50e-12), trapezoid(ckb, t_end, 50e-12)
        times = knots(wa, wb)
        write(name, [("v(ck)", sample(wa, times)), ("v(ckb)", sample(wb, times))], times)

    # Edges: ramps of 100 ps (10-90 % = 80 ps) and 150 ps (120 ps), rise
    # slower in one file and fall slower in the other; 600 MHz.
    for name, trr, trf in (("iq_edges.txt", 150e-12, 100e-12), ("iq_edges_rev.txt", 100e-12, 150e-12)):
        pts = [(0.0, 0.0)]
        for k in range(6):
            t0 = 0.3e-9 + k * P
            pts += [(t0 - trr / 2, 0.0), (t0 + trr / 2, VDD),
                    (t0 + P / 2 - trf / 2, VDD), (t0 + P / 2 + trf / 2, 0.0)]
        t_end = 0.3e-9 + 6 * P
        pts.append((t_end, 0.0))
        times = knots(pts)
        write(name, [("v(y)", sample(pts, times))], times)

    # Duty 60 % for five cycles, then 50 %: settles at the start of the
    # sixth cycle, 0.2 ns + 5 T; and a clock that never settles (60 %).
    for name, n_bad in (("iq_settle.txt", 5), ("iq_unsettled.txt", 12)):
        e = []
        for k in range(12):
            t0 = 0.2e-9 + k * T
            e += [(t0, True), (t0 + (0.6 if k < n_bad else 0.5) * T, False)]
        t_end = 0.2e-9 + 12.5 * T
        w = trapezoid(e, t_end, 50e-12)
        times = knots(w)
        write(name, [("v(ck)", sample(w, times))], times)

    # A constant 1 mA supply current over 10 ns: 1.8 mW at 1.8 V.
    times = [k * 0.1e-9 for k in range(101)]
    write("iq_supply.txt", [("i(vdd)", [-1e-3] * len(times))], times)
