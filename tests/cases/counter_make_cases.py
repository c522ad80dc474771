#!/usr/bin/env python3
"""Writes the counter bench's test inputs (ngspice wrdata layout, one time
column and the bench's columns) with known answers:

counter_good.txt      ckv 0.5 GHz (rising crossings at 1 + 2k ns), ckr rising
                      1.4 ns after a ckv rising edge (0.6 ns before the next),
                      every 20 ns from 6.4 ns; the register's count starts at
                      250 so it wraps; count-state bits cross 150 ps after each
                      ckv rising crossing; cr rises 50 ps after ckr; the blocks
                      draw 1 mA. Answers: 10 edges an interval, 0 errors,
                      ckr margin 600 ps, settle 150 ps, power 1.8 mW.
counter_offbyone.txt  the same with the count held after the second ckr edge
                      one too high: the two intervals that use it fail (2).
counter_swapped.txt   the same with ckr rising 100 ps after a ckv RISING edge
                      (sampling on the counting edge): ckr margin 100 ps.
counter_garbled.txt   a good header and a row that is not numbers.
counter_short.txt     the good case cut at 30 ns (the run stopped early).

Run from the project root: python3 tests/cases/counter_make_cases.py
"""
import os

import numpy as np

VDD = 1.8
T = 2e-9
TSTOP = 70e-9
HERE = os.path.dirname(os.path.abspath(__file__))
COLUMNS = ["v(ckv)", "v(ckr)"] + ["v(cnt%d)" % i for i in range(7, -1, -1)] + \
          ["v(xcnt.q%d)" % i for i in range(7, -1, -1)] + ["v(xcnt.cr)", "i(vdut)"]


def pwl_levels(changes, v0, ramp):
    """Corners of a signal that starts at v0 and moves to level v at each
    (t_cross, v) with a linear ramp of `ramp` centred on t_cross."""
    pts = [(0.0, v0)]
    cur = v0
    for tc, v in changes:
        if v == cur or tc + ramp / 2 >= TSTOP:
            continue
        pts.append((tc - ramp / 2, cur))
        pts.append((tc + ramp / 2, v))
        cur = v
    pts.append((TSTOP, cur))
    return pts


def make(ckr_after_rise, bump_code_at=None):
    ckv_rise = [1e-9 + k * T for k in range(int((TSTOP - 2e-9) / T))]
    ckv_changes = []
    for tr in ckv_rise:
        ckv_changes += [(tr, VDD), (tr + T / 2, 0.0)]
    ckr_rise = [5e-9 + ckr_after_rise + m * 20e-9 for m in range(4)]
    ckr_changes = []
    for tr in ckr_rise:
        ckr_changes += [(tr, VDD), (tr + 10e-9, 0.0)]
    base = 250
    # count state after each ckv rising edge, bits change 150 ps after it
    state_changes = [[] for _ in range(8)]
    for k, tr in enumerate(ckv_rise):
        code = (base + k + 1) % 256
        for b in range(8):
            state_changes[b].append((tr + 150e-12, VDD * ((code >> b) & 1)))
    # register: count of ckv edges before each ckr edge, 200 ps after it
    reg_changes = [[] for _ in range(8)]
    for m, tr in enumerate(ckr_rise):
        n = sum(1 for e in ckv_rise if e < tr)
        code = (base + n) % 256
        if bump_code_at == m:
            code = (code + 1) % 256
        for b in range(8):
            reg_changes[b].append((tr + 200e-12, VDD * ((code >> b) & 1)))
    cr_changes = [(t + 50e-12, v) for t, v in ckr_changes]

    sigs = {"v(ckv)": pwl_levels(ckv_changes, 0.0, 50e-12),
            "v(ckr)": pwl_levels(ckr_changes, 0.0, 50e-12),
            "v(xcnt.cr)": pwl_levels(cr_changes, 0.0, 50e-12)}
    for b in range(8):
        sigs["v(cnt%d)" % b] = pwl_levels(reg_changes[b], VDD * ((base >> b) & 1), 20e-12)
        sigs["v(xcnt.q%d)" % b] = pwl_levels(state_changes[b], VDD * ((base >> b) & 1), 20e-12)
    grid = sorted({round(t, 16) for pts in sigs.values() for t, _ in pts})
    grid = np.array(grid)
    cols = [grid]
    for name in COLUMNS:
        if name == "i(vdut)":
            cols.append(np.full(grid.shape, -1e-3))
        else:
            pts = np.array(sigs[name])
            cols.append(np.interp(grid, pts[:, 0], pts[:, 1]))
    return np.column_stack(cols)


def write(name, data, rows=None):
    path = os.path.join(HERE, name)
    with open(path, "w") as fh:
        fh.write(" ".join(["time"] + COLUMNS) + "\n")
        for r in (data if rows is None else data[:rows]):
            fh.write(" ".join("%.7e" % x for x in r) + "\n")


def main():
    good = make(1.4e-9)
    write("counter_good.txt", good)
    write("counter_offbyone.txt", make(1.4e-9, bump_code_at=1))
    write("counter_swapped.txt", make(0.1e-9))
    write("counter_short.txt", good, rows=int(np.searchsorted(good[:, 0], 30e-9)))
    path = os.path.join(HERE, "counter_garbled.txt")
    with open(path, "w") as fh:
        fh.write(" ".join(["time"] + COLUMNS) + "\n")
        for r in good[:50]:
            fh.write(" ".join("%.7e" % x for x in r) + "\n")
        fh.write("1.0e-9 garbled row\n")


if __name__ == "__main__":
    main()
