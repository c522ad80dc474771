#!/usr/bin/env python3
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcolib  # noqa: E402
import dcoview  # noqa: E402
from dcoview import (BANDS, COL_LINES, FC_LINES, FINE_MAX, FL_LINES, FR_LINES, ROW_LINES,  # noqa: E402
                     band_lines, fine_lines)
import simgate  # noqa: E402

VR_V = 1.30             # the ring's virtual supply, mid-range
BANK_BIAS_V = 0.65      # the ring nodes' mean level
AC_HZ = 1e9
CODE_R = dcolib.CODE_R
BANK_UNITS = 256        # placed units: 255 switched and (15, 15), never on
LOCAL = 8               # bank steps within this many bands of a step form its local mean
MID_SEGMENT = 32        # fine 512 .. 528, the loop's resting code: every binary step once
# an .ac at every band took 158 s of ngspice (tt, one sample); each unit's capacitance
# on and off (bands 255 and 0) gives a step to 0.001 of the whole bank's in that run,
# but not at a row carry, where every unit's lines change (0.01): the whole bank is
# simulated at both sides of each row carry and of CHECK_STEPS, which check the units
CHECK_STEPS = (7, 135, 247)
CHECK_MAX = 0.005       # largest |unit step / whole-bank step - 1| at CHECK_STEPS
SUM_TOL = 1e-3          # the units' sum against the whole bank, in mean steps
# the bank's off plates and decode nodes settle slowly in Newton's iterations: with the
# default vntol of 1 uV one band's capacitance came out 0.09 step off (tt, against
# reltol 1e-7, vntol 1e-10); 1 nV agrees with that to 1e-9 step
BANK_TOL = ".option vntol=1e-9"
KLU = ".option klu"
RING_DIODE = "sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4"


# ---------------------------------------------------------------- code lines
def bank_units_on(lines):
    """The units (r, c) that the cells' own decode switches on from band_lines()."""
    row = [1] + [1 - lines[f"rb{k}"] for k in range(15)] + [0]     # row[r + 1] = row_r
    col = [1 - lines[f"cb{j}"] for j in range(15)] + [0]
    return {(r, c) for r in range(16) for c in range(16)
            if (r, c) != (15, 15) and (row[r + 1] or (row[r] and col[c]))}


def dac_units_on(lines):
    """The fine DAC's output in LSB that the cells' own decode gives from fine_lines()."""
    row = [1] + [lines[f"fr{k}"] for k in range(7)] + [0]
    col = [lines[f"fc{j}"] for j in range(7)] + [0]
    cells = sum(1 for r in range(8) for c in range(8) if row[r + 1] or (row[r] and col[c]))
    return 16 * cells + sum(lines[f"fl{k}"] << k for k in range(4))


# ---------------------------------------------------------------- measurement
def dac_codes():
    """Fine codes measured: 0 and 1023, both sides of every segment carry (16k + 15 to
    16k + 16, which holds the row carries 128r - 1 to 128r), and every code of one segment.
    Inside a segment a step changes only the four binary bits, the same in every segment."""
    codes = {0, FINE_MAX}
    for k in range(63):
        codes |= {16 * k + 15, 16 * (k + 1)}
    codes |= set(range(16 * MID_SEGMENT, 16 * MID_SEGMENT + 17))
    return sorted(codes)


def dac_figures(current):
    """Figures of the DAC from {code: output current (A)} at every code of dac_codes():
    lsb_a, the mean LSB (I(1023) - I(0)) / 1023; dnl_lsb, the largest |step / lsb - 1| over
    the steps of one code among them; dnl_code, the upper code of that step;
    monotonic_fails, the steps that do not raise the current; steps, their count."""
    missing = [m for m in dac_codes() if m not in current]
    if missing:
        raise ValueError(f"no DAC current at {len(missing)} codes, first {missing[0]}")
    i = {m: float(v) for m, v in current.items()}
    if not all(np.isfinite(v) for v in i.values()):
        raise ValueError("a DAC current is not a number")
    lsb = (i[FINE_MAX] - i[0]) / FINE_MAX
    if not lsb > 0:
        raise ValueError(f"the DAC's full scale does not rise ({i[0]:.4g} A to {i[FINE_MAX]:.4g} A)")
    steps = [(m, (i[m] - i[m - 1]) / lsb) for m in sorted(i) if m - 1 in i]
    worst_code, worst = max(steps, key=lambda s: abs(s[1] - 1.0))
    return {"lsb_a": lsb, "dnl_lsb": abs(worst - 1.0), "dnl_code": worst_code,
            "monotonic_fails": sum(1 for _, s in steps if s <= 0), "steps": len(steps)}


def bank_bands():
    """Bands simulated whole: 0 and 255, both sides of every row carry (16r - 1 to 16r)
    and of each step in CHECK_STEPS."""
    bands = {0, BANDS - 1}
    for r in range(1, 16):
        bands |= {16 * r - 1, 16 * r}
    for n in CHECK_STEPS:
        bands |= {n, n + 1}
    return sorted(bands)


def capacitance(im_y, f_hz=AC_HZ):
    """Capacitance (F) from the imaginary part of a current at 1 V AC (ngspice's source
    current runs into its positive node: a capacitor on that node draws -j omega C)."""
    if not f_hz > 0:
        raise ValueError("frequency must be positive")
    return -np.asarray(im_y, float) / (2 * np.pi * f_hz)


def unit_caps(c_mim, v_bot):
    """Each unit's capacitance seen from its plate at 1 V AC: C_mim (1 - Re v_bot), v_bot
    the phasor of its other plate."""
    c = np.asarray(c_mim, float)
    v = np.asarray(v_bot, complex)
    if c.shape != (BANK_UNITS,) or v.shape != (BANK_UNITS,):
        raise ValueError(f"need {BANK_UNITS} units' MIM values and plate voltages")
    if not np.all(c > 0):
        raise ValueError("a unit's MIM capacitance is not positive")
    return c * (1.0 - v.real)


def bank_curve(c_band, u_off, u_on, tol=SUM_TOL):
    """C(n) for every band from the bands simulated whole, c_band {band: C}, and each
    unit's capacitance with every unit off (u_off, band 0) and with units 0..254 on
    (u_on, band 255). A step n to n + 1 is the difference of the two bands where both were
    simulated, else unit n's on less its off capacitance. Returns (C, check): check is
    the largest |unit difference / step simulated - 1| over CHECK_STEPS. Raises when the
    units' sums miss the whole bank's C(0) or C(255) by more than tol of a mean step."""
    missing = [n for n in bank_bands() if n not in c_band]
    if missing:
        raise ValueError(f"no bank capacitance at {len(missing)} bands, first {missing[0]}")
    u_off = np.asarray(u_off, float)
    u_on = np.asarray(u_on, float)
    s = u_on[:BANDS - 1] - u_off[:BANDS - 1]
    mean = float(s.mean())
    if not mean > 0:
        raise ValueError(f"the units do not add capacitance when on (mean {mean:.4g} F)")
    for n, units in ((0, u_off), (BANDS - 1, u_on)):
        if abs(units.sum() - c_band[n]) > tol * mean:
            raise ValueError(f"the units' sum at band {n} misses the bank's capacitance by "
                             f"{(units.sum() - c_band[n]) / mean:.3g} step")
    steps = s.copy()
    check = 0.0
    for n in range(BANDS - 1):
        if n in c_band and n + 1 in c_band:
            steps[n] = c_band[n + 1] - c_band[n]
            if n in CHECK_STEPS:
                check = max(check, abs(s[n] / steps[n] - 1.0))
    return c_band[0] + np.concatenate(([0.0], np.cumsum(steps))), check


def bank_figures(cap, local=LOCAL):
    """Figures of the bank from C(n) (F) at every band n = 0..255: step_f, the mean step
    C(n+1) - C(n); dnl_step, the largest |s(n) / s_local(n) - 1| with s_local the mean
    of the steps within `local` bands of n; dnl_band, the step's lower band n;
    dnl_global, the same against the mean step; monotonic_fails, steps that do not add
    capacitance; c0_f, C(0); off_on, a unit's off over on capacitance, from
    C(0) = BANK_UNITS x C_off (the bank holds nothing else on its nodes) and the mean
    step C_on - C_off."""
    c = np.asarray(cap, float)
    if c.shape != (BANDS,):
        raise ValueError(f"need the capacitance of {BANDS} bands, got shape {c.shape}")
    if not np.all(np.isfinite(c)):
        raise ValueError("a bank capacitance is not a number")
    s = np.diff(c)
    mean = float(s.mean())
    if not mean > 0:
        raise ValueError(f"the bank's capacitance does not rise with the band (mean step {mean:.4g} F)")
    if not c[0] > 0:
        raise ValueError(f"band 0 has no capacitance ({c[0]:.4g} F)")
    s_local = np.array([s[max(0, k - local):k + local + 1].mean() for k in range(len(s))])
    dnl = np.abs(s / s_local - 1.0)
    worst = int(np.argmax(dnl))
    c_off = c[0] / BANK_UNITS
    return {"step_f": mean, "dnl_step": float(dnl[worst]), "dnl_band": worst,
            "dnl_global": float(np.max(np.abs(s / mean - 1.0))),
            "monotonic_fails": int(np.sum(s <= 0)), "c0_f": float(c[0]),
            "off_on": float(c_off / (c_off + mean))}


def read_print(path, names, rows):
    """Columns of an ngspice `print` table written to a file: {name: array}, rows indexed
    0 .. rows - 1. Raises on a missing file, other columns, a missing, repeated or
    garbled row."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}")
    head, got = None, {}
    for n, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if words[:1] == ["Index"]:
            if words[1:] != list(names):
                raise ValueError(f"{path}:{n}: columns {words[1:]}, expected {list(names)}")
            head = n
        elif words and words[0].isdigit():
            if head is None:
                raise ValueError(f"{path}:{n}: a row before the column names")
            if len(words) != len(names) + 1:
                raise ValueError(f"{path}:{n}: {len(words)} fields, expected {len(names) + 1}")
            k = int(words[0])
            if k in got:
                raise ValueError(f"{path}:{n}: row {k} twice")
            try:
                got[k] = [float(x) for x in words[1:]]
            except ValueError:
                raise ValueError(f"{path}:{n}: not a number row") from None
    if sorted(got) != list(range(rows)):
        raise ValueError(f"{path}: {len(got)} rows, expected {rows}")
    a = np.array([got[k] for k in range(rows)])
    return {name: a[:, j] for j, name in enumerate(names)}


def read_plates(path, units):
    """Phasors of the units' free plates from an ngspice wrdata file of one AC point
    (wr_singlescale, wr_vecnames: a name line, then the frequency and a real and an
    imaginary column for each vector). Raises on a missing file, other vectors or a
    garbled row."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no plate voltages {path}")
    lines = [x for x in path.read_text().split("\n") if x.strip()]
    if len(lines) != 2:
        raise ValueError(f"{path}: {len(lines)} lines, expected a name line and one AC point")
    names = lines[0].split()[1:]
    want = [f"v({u}.bot)" for u in units]
    if names != [n for n in want for _ in (0, 1)]:
        raise ValueError(f"{path}: the vectors are not the {len(units)} plates")
    try:
        x = [float(w) for w in lines[1].split()]
    except ValueError:
        raise ValueError(f"{path}: not a number row") from None
    if len(x) != 1 + 2 * len(units):
        raise ValueError(f"{path}: {len(x)} numbers, expected {1 + 2 * len(units)}")
    return np.array(x[1::2]) + 1j * np.array(x[2::2])


def read_mim(path, units):
    """Each unit's MIM capacitance (F) from lines '@c.UNIT.xc.c1[capacitance] = value'."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no MIM values {path}")
    got = {}
    for line in path.read_text().split("\n"):
        m = re.match(r"@c\.(\S+)\.xc\.c1\[capacitance\]\s*=\s*(\S+)\s*$", line.strip())
        if m:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"{path}: not a number for {m.group(1)}") from None
    missing = [u for u in units if u not in got]
    if missing:
        raise ValueError(f"{path}: no MIM value for {len(missing)} units, first {missing[0]}")
    return np.array([got[u] for u in units])


# ---------------------------------------------------------------- decks
# the bank's inner names: row r is xrow{r}, its column c xu{c}, the unit's MIM xc (the
# kit's element c1 inside) and its switched plate bot
UNITS = [f"xbank.xrow{r}.xu{c}" for r in range(16) for c in range(16)]


def line_sources(lines, vdd):
    """Static line drivers: an ideal source through CODE_R for each line."""
    out = []
    for net, level in lines.items():
        out += [f"V{net} s{net} 0 dc {vdd * level:g}", f"R{net} s{net} {net} {CODE_R:g}"]
    return out


def code_loop(codes, lines_of, vdd, analysis, measure, names, table, after=None):
    """The .control body: for each code, alter the line sources that change, run the
    analysis, store the code and the measure into vectors (and run after(code)'s
    commands), then print the vectors to table."""
    n = len(codes)
    body = [f"let {names[0]} = vector({n})", f"let {names[1]} = vector({n})"]
    prev = None
    for k, code in enumerate(codes):
        lines = lines_of(code)
        for net, level in lines.items():
            if prev is not None and prev[net] != level:
                body.append(f"alter v{net} dc={vdd * level:g}")
        body += [analysis, f"let {names[0]}[{k}] = {code}", f"let {names[1]}[{k}] = {measure}"]
        body += (after(code) if after else []) + ["destroy"]
        prev = lines
    body += ["set width=200", "set height=100000", f"print {' '.join(names)} > {table}"]
    return body


def dac_deck(header, netlist, vdd, codes, table):
    """The fine DAC alone: ib_dac from the bias cell (ib_dco loaded by a diode like the
    ring's source), vr held at VR_V, pdb high, the lines static through CODE_R; an
    operating point a code, the current into vr stored."""
    L = ["* dac: the fine DAC alone, fed by the bias cell, vr held",
         f'.include "{header}"', f'.include "{netlist}"', KLU,
         f"Vdd vdd 0 {vdd:g}",
         "Xbias 0 ib_dco ib_dac_b vdd 0 bias",
         f"XMring ib_dco ib_dco vdd vdd {RING_DIODE} $ the ring source's diode",
         "Vmdac ib_dac ib_dac_b 0 $ meter of the DAC's reference",
         f"Vvr vr 0 {VR_V:g}"]
    L += line_sources(fine_lines(codes[0]), vdd)
    L += [f"Xfdac vr ib_dac vdd {' '.join(FR_LINES + FC_LINES + FL_LINES)} vdd 0 dco_therm_fdac",
          ".control", "set num_threads=1", "set numdgt=15", "save i(vvr) i(vmdac)",
          "op", "let iref = i(vmdac)", "print iref", "destroy"]
    L += code_loop(codes, fine_lines, vdd, "op", "i(vvr)", ("code", "idac"), table)
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def bank_deck(header, netlist, vdd, out):
    """The bank alone: ib_dco from the bias cell into a diode like the ring source's,
    n1 n2 n3 held at BANK_BIAS_V with 1 V AC on all three, the lines static through
    CODE_R; an .ac at AC_HZ at each of bank_bands(), the imaginary part of the three
    sources' summed current stored, the units' plates written at bands 0 and 255 and
    their MIM values printed."""
    plates = " ".join(f"v({u}.bot)" for u in UNITS)

    def after(band):
        return [f"wrdata {out}/bank_plates_{band}.txt {plates}"] if band in (0, BANDS - 1) else []

    L = ["* bank: the band bank alone, fed by the bias cell, its three nodes held",
         f'.include "{header}"', f'.include "{netlist}"', BANK_TOL, KLU,
         f"Vdd vdd 0 {vdd:g}",
         "Xbias 0 ib_dco vdd vdd 0 bias $ ib_dac sunk from vdd: the bank has no use for it",
         f"XMring ib_dco ib_dco vdd vdd {RING_DIODE} $ the ring source's diode"]
    L += [f"Vn{k} n{k} 0 dc {BANK_BIAS_V:g} ac 1" for k in (1, 2, 3)]
    L += line_sources(band_lines(0), vdd)
    L += [f"Xbank n1 n2 n3 ib_dco {' '.join(ROW_LINES + COL_LINES)} vdd 0 dco_therm_bank",
          ".control", "set num_threads=1", "set numdgt=15", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=15", f"save i(vn1) i(vn2) i(vn3) {plates}"]
    L += code_loop(bank_bands(), band_lines, vdd, f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                   "imag(i(vn1) + i(vn2) + i(vn3))", ("band", "imy"), f"{out}/bank_table.txt", after)
    L += ["print " + " ".join(f"@c.{u}.xc.c1[capacitance]" for u in UNITS) + f" > {out}/bank_mim.txt",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- code-update kick
# c -> c + 1 -> c; a row carry (511) kicked as a segment carry does (tt, 0.36 uA units:
# -25.34 against -25.39 ps: the units switched on set it, not the lines) at three times
# its ngspice time
KICK_SITES = ((513, "in_segment"), (527, "segment_carry"))
KICK_F = 1.2e9          # the band nearest this at fine 512
KICK_COARSE = tuple(range(0, 129, 16))   # 2.0 to 0.67 GHz at tt; 1.2 GHz near band 43
KICK_COARSE_START_S = 10e-9              # the coarse run's hold after the kick: the band to about 1 %
KICK_T_REF = 20e-9
KICK_T_FALL0 = 6e-9     # first REF falling edge (the pair's difference needs no settled start)
KICK_TCQ = 200e-12      # the logic's clock to q after REF falls (sky130hd dfrtp, about 0.3 ns at tt)
KICK_LSB_FROM = 4e-9    # the LSB from the held pair's edges after this
KICK_TMAX = 10e-12      # about 80 steps a cycle, the DCOs of a run on the same steps; 20 ps moved a
                        # kick by 3.6 ps, 5 ps by 0.2 ps (tt)


def band_for(coarse, f_target=KICK_F):
    """The band whose period, linear in the band between measured (band, f_hz) points, is
    1 / f_target. Raises when f_target lies outside them."""
    pts = sorted(coarse)
    bands = np.array([b for b, _ in pts], float)
    per = np.array([1.0 / f for _, f in pts])
    if np.any(np.diff(per) <= 0):
        raise ValueError("the period does not rise with the band")
    if not per[0] <= 1.0 / f_target <= per[-1]:
        raise ValueError(f"{f_target / 1e9:.4g} GHz lies outside bands {pts[0][0]} to {pts[-1][0]} "
                         f"({pts[-1][1] / 1e9:.4g} to {pts[0][1] / 1e9:.4g} GHz)")
    return int(round(float(np.interp(1.0 / f_target, per, bands))))


def kick_band(out, f_target=KICK_F):
    """The band nearest f_target at fine 512, from a coarse run of bias + dco."""
    r = dcolib.simulate([(b, 512) for b in KICK_COARSE], out, tag="kick_coarse", start_s=KICK_COARSE_START_S)
    return band_for([(x["band"], x["f_hz"]) for x in r], f_target)


def kick_writes(c, t_fall0=KICK_T_FALL0, t_ref=KICK_T_REF, tcq=KICK_TCQ):
    """The run of one site: fine c from the start, c + 1 written a clock-to-q after a REF
    falling edge, c again after the next, held a REF cycle; ([(t, fine)], [t1, t2], t_end)."""
    if not 0 <= c < FINE_MAX:
        raise ValueError(f"fine {c}: no code above it")
    t1, t2 = t_fall0 + tcq, t_fall0 + t_ref + tcq
    return [(0.0, c), (t1, c + 1), (t2, c)], [t1, t2], t2 + t_ref


def pair_difference(e_other, e_held):
    """Edge by edge, another DCO's rising edges less the held DCO's: (t, d, f) with t the
    held edges, d the differences and f the held DCO's mean frequency. Raises on too few,
    unordered or missing edges, or a pair more than a quarter period apart."""
    a, b = np.asarray(e_other, float), np.asarray(e_held, float)
    n = min(len(a), len(b))
    if n < 20 or np.any(np.diff(a) <= 0) or np.any(np.diff(b) <= 0):
        raise ValueError("need 20 or more increasing edge times of each DCO")
    a, b = a[:n], b[:n]
    per = np.diff(b)
    if np.max(per) > 1.5 * np.median(per) or np.max(np.diff(a)) > 1.5 * np.median(per):
        raise ValueError("an edge is missing: a period is over 1.5 x the median")
    d = a - b
    if np.max(np.abs(d)) > 0.25 * np.median(per):
        raise ValueError(f"the pair's edges drift {1e12 * np.max(np.abs(d)):.1f} ps apart: not one edge each")
    return b, d, float((n - 1) / (b[-1] - b[0]))


def value_at(t, d, tw):
    """d at tw, carried on from the last two edges before it (an edge after a write may
    already hold its kick); raises outside the record."""
    k = int(np.searchsorted(t, tw, side="right")) - 1
    if k < 1 or tw > t[-1] + (t[-1] - t[-2]):
        raise ValueError(f"{tw * 1e9:.2f} ns lies outside the edges ({t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns)")
    return float(d[k] + (d[k] - d[k - 1]) / (t[k] - t[k - 1]) * (tw - t[k]))


def kick_lsb(e_up, e_held, t_from=KICK_LSB_FROM):
    """The fine LSB (Hz) from a DCO held one code above the held one: minus the slope of
    their edge difference times f. Raises when the code above is not faster."""
    t, d, f = pair_difference(e_up, e_held)
    sel = t >= t_from
    if sel.sum() < 10:
        raise ValueError(f"only {int(sel.sum())} edges after {t_from * 1e9:.1f} ns")
    lsb = -float(np.polyfit(t[sel], d[sel], 1)[0]) * f
    if not lsb > 0:
        raise ValueError(f"the code above runs slower ({lsb:.4g} Hz a code)")
    return lsb


def kick_figures(e_written, e_held, writes, t_end, lsb_hz):
    """The two kicks of a site from the written and the held DCO's edges (equal up to the
    first write): the written DCO's phase excess over its codes' frequencies (c + 1 from
    the first write, c again from the second), each taken over the REF cycle after its
    write; positive: its edges come later. Returns (k_up_s, k_down_s, f_hz)."""
    t, d, f = pair_difference(e_written, e_held)
    t1, t2 = writes
    if not t[0] < t1 < t2 < t_end:
        raise ValueError("the writes must fall inside the record, in order")
    d1, d2, d3 = value_at(t, d, t1), value_at(t, d, t2), value_at(t, d, t_end)
    return d2 - d1 + lsb_hz / f * (t2 - t1), d3 - d2, f


def kick_site(k_up, k_down, f, lsb_hz):
    """Figures of one site: the same-sign kick (the mean of the two, which a toggle
    repeats every REF cycle), each kick, the LSB and f."""
    return {"kick_s": 0.5 * (k_up + k_down), "up_s": k_up, "down_s": k_down, "lsb_hz": lsb_hz, "f_hz": f}


def mismatch_run(header):
    """True for a mismatch sample (the header's MC_MM_SWITCH=1), False for a corner run."""
    m = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*([01])\s*$", Path(header).read_text(), re.M)
    if not m:
        raise ValueError(f"{header} sets no MC_MM_SWITCH")
    return m.group(1) == "1"


def kick_deck(header, netlist, kit, vdd, band, c, fines, t_end, wave, view, above=False):
    """Equal bias + dco_therm pairs (compact view over the run's codes) at `band` on one
    supply, ckv loaded as in the DCO bench: xdcoa takes the writes, xdcob holds c and, with
    above, xdcoc holds c + 1. A line that moves in xdcoa goes through a kit buffer in every
    DCO (held in the others); the rest through CODE_R."""
    pwl, codes = dcolib.line_pwl([(0.0, band)], fines, vdd)
    netlist, _ = dcoview.write(netlist, codes, view)
    held = {"b": dcoview.code_lines(band, c), "c": dcoview.code_lines(band, c + 1)}
    L = ["* fine write kick: a written and a held bias + dco on transistors",
         f'.include "{header}"', f'.include "{netlist}"', f'.include "{kit}"', ".option method=trap",
         f"Vdd vdd 0 {vdd}", f"Vddb vddb 0 {vdd} $ bias supply, apart from the DCOs'",
         f"Vdrv vdrv 0 {vdd} $ the code drivers' supply", "Vpd spd 0 0", f"Rpd spd pd {CODE_R:g}"]
    dcos = ("a", "b", "c") if above else ("a", "b")
    for x in dcos:
        for n in dcoview.LINES:
            moving = len(pwl[n].split()) > 2
            src = pwl[n] if x == "a" else f"0 {vdd * held[x][n]:g}"
            L.append(f"V{x}{n} s{x}{n} 0 pwl({src})")
            L.append(f"X{x}d{n} s{x}{n} 0 0 vdrv vdrv {x}{n} {dcolib.DRIVER}" if moving
                     else f"R{x}{n} s{x}{n} {x}{n} {CODE_R:g}")
        L += [f"Xbias{x} pd ib_dco{x} ib_dac{x} vddb 0 bias",
              f"Cw_ibdco{x} ib_dco{x} 0 {dcolib.IB_WIRE_F}", f"Cw_ibdac{x} ib_dac{x} 0 {dcolib.IB_WIRE_F}",
              f"Xdco{x} pd ib_dco{x} ib_dac{x} {' '.join(x + n for n in dcoview.LINES)} ckv{x} vdd 0 dco_therm",
              f"Cck{x} ckv{x} 0 {dcolib.CKV_LOAD_F}",
              f".ic v(xdco{x}.n1)=0.7"]
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran {KICK_TMAX:.4g} {t_end:.6g} 0 {KICK_TMAX:.4g}",
          f"wrdata {wave} {' '.join(f'v(ckv{x})' for x in dcos)}", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def kick_run(out, header, netlist, vdd, band, c, above=False):
    """One site's run: the rising edges of each DCO ([a, b] or [a, b, c]), the writes and
    the end of the record."""
    kit = dcolib.kit_cells(out)
    fines, writes, t_end = kick_writes(c)
    tag = f"kick_{c}"
    wave = out / f"{tag}_wave.txt"
    dcolib.run_ngspice(kick_deck(header, netlist, kit, vdd, band, c, fines, t_end, wave,
                                 out / f"{tag}_dco.spice", above), out, tag)
    ncol = 3 if above else 2
    t, cols = dcolib.read_wave(wave, ncol)
    return [dcolib.crossings(t, cols[:, k], vdd / 2, rising=True) for k in range(ncol)], writes, t_end


def kick_main(out, header, netlist, vdd):
    """Prints the kick figures of every site, at the band of 1.2 GHz, and the tones of a
    one-LSB toggle; the first site's run holds a third DCO one code above, for the LSB of
    every site."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    import spur
    worst, lsb = None, None
    band = kick_band(out)
    print(f"kick_band = {band}")
    for n, (c, name) in enumerate(KICK_SITES):
        edges, writes, t_end = kick_run(out, header, netlist, vdd, band, c, above=(n == 0))
        if n == 0:
            lsb = kick_lsb(edges[2], edges[1])
            print(f"kick_lsb_khz = {1e-3 * lsb:.2f}")
        r = kick_site(*kick_figures(edges[0], edges[1], writes, t_end, lsb), lsb)
        print(f"kick_{name}_ps = {1e12 * r['kick_s']:.3f}")
        print(f"kick_{name}_up_ps = {1e12 * r['up_s']:.3f}")
        print(f"kick_{name}_down_ps = {1e12 * r['down_s']:.3f}")
        if worst is None or abs(r["kick_s"]) > abs(worst[1]["kick_s"]):
            worst = (c, r)
    c, r = worst
    tones = spur.kick_toggle_tones(r["f_hz"], r["lsb_hz"], r["up_s"], r["down_s"])
    print(f"kick_f_ghz = {1e-9 * r['f_hz']:.4f}")
    print(f"kick_ps = {1e12 * abs(r['kick_s']):.3f}")
    print(f"kick_code = {c}")
    # c <-> c + 1 every REF cycle with the worst site's kicks; +-1 LSB about c without them
    print(f"kick_toggle_half_fref_dbc = {tones['half_dbc']:.2f}")
    print(f"kick_toggle_fref_dbc = {tones['fref_dbc']:.2f}")
    print(f"toggle_pm1_half_fref_dbc = {spur.toggle_tone_dbc(r['lsb_hz'], 1.0):.2f}")


def iref_of(log):
    """The DAC's reference current printed by its deck's first operating point."""
    m = re.search(r"^iref\s*=\s*(\S+)", Path(log).read_text(errors="replace"), re.M)
    if not m:
        raise ValueError(f"no reference current in {log}")
    return float(m.group(1))


def main():
    wall0 = time.time()
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = dcolib.corner_env()

    codes = dac_codes()
    dcolib.run_ngspice(dac_deck(header, netlist, vdd, codes, out / "dac_table.txt"), out, "dac")
    t = read_print(out / "dac_table.txt", ("code", "idac"), len(codes))
    if list(t["code"].astype(int)) != codes:
        raise ValueError("the DAC table's codes are not the deck's")
    d = dac_figures(dict(zip(codes, t["idac"])))
    print(f"dac_vr_v = {VR_V:.2f}")
    print(f"dac_iref_ua = {1e6 * iref_of(out / 'dac.log'):.3f}")
    print(f"dac_lsb_na = {1e9 * d['lsb_a']:.3f}")
    print(f"dac_dnl_lsb = {d['dnl_lsb']:.4f}")
    print(f"dac_dnl_code = {d['dnl_code']}")
    print(f"dac_monotonic_fails = {d['monotonic_fails']}")

    bands = bank_bands()
    dcolib.run_ngspice(bank_deck(header, netlist, vdd, out), out, "bank")
    t = read_print(out / "bank_table.txt", ("band", "imy"), len(bands))
    if list(t["band"].astype(int)) != bands:
        raise ValueError("the bank table's bands are not the deck's")
    c_band = dict(zip(bands, capacitance(t["imy"])))
    mim = read_mim(out / "bank_mim.txt", UNITS)
    u_off = unit_caps(mim, read_plates(out / "bank_plates_0.txt", UNITS))
    u_on = unit_caps(mim, read_plates(out / f"bank_plates_{BANDS - 1}.txt", UNITS))
    cap, check = bank_curve(c_band, u_off, u_on)
    if check > CHECK_MAX:
        raise ValueError(f"the unit sums miss a simulated step by {check:.4f} of it")
    b = bank_figures(cap)
    print(f"bank_bias_v = {BANK_BIAS_V:.2f}")
    print(f"bank_step_ff = {1e15 * b['step_f']:.4f}")
    print(f"bank_c0_ff = {1e15 * b['c0_f']:.2f}")
    print(f"bank_off_on = {b['off_on']:.4f}")
    print(f"bank_dnl_step = {b['dnl_step']:.4f}")
    print(f"bank_dnl_band = {b['dnl_band']}")
    print(f"bank_dnl_global = {b['dnl_global']:.4f}")
    print(f"bank_check_step = {check:.5f}")
    print(f"bank_monotonic_fails = {b['monotonic_fails']}")

    if mismatch_run(header):
        print("note: no kick in a mismatch sample: its run takes the compact view, whose merged cells share one draw")
    else:
        kick_main(out, header, netlist, vdd)
    print(f"wall_s = {time.time() - wall0:.0f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # a failed simulation or measure fails the bench
        sys.exit(f"dac: {e}")
