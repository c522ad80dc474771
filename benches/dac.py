#!/usr/bin/env python3
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcolib  # noqa: E402
import simgate  # noqa: E402

VR_V = 1.30             # the ring's virtual supply, mid-range
BANK_BIAS_V = 0.65      # the ring nodes' mean level
AC_HZ = 1e9
CODE_R = dcolib.CODE_R
FINE_MAX = 1023
BANDS = 256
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
ROW_LINES = [f"rb{k}" for k in range(15)]
COL_LINES = [f"cb{j}" for j in range(15)]
FR_LINES = [f"fr{k}" for k in range(7)]
FC_LINES = [f"fc{j}" for j in range(7)]
FL_LINES = [f"fl{k}" for k in range(4)]
# the bank's off plates and decode nodes settle slowly in Newton's iterations: with the
# default vntol of 1 uV one band's capacitance came out 0.09 step off (tt, against
# reltol 1e-7, vntol 1e-10); 1 nV agrees with that to 1e-9 step
BANK_TOL = ".option vntol=1e-9"
KLU = ".option klu"
RING_DIODE = "sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4"


# ---------------------------------------------------------------- code lines
def band_lines(n):
    """{net: 0/1} of the bank's active-low row and column lines for band n."""
    if not 0 <= n < BANDS:
        raise ValueError(f"band {n} out of range")
    r, c = n >> 4, n & 15
    lines = {f"rb{k}": int(not r > k) for k in range(15)}
    lines.update({f"cb{j}": int(not c > j) for j in range(15)})
    return lines


def fine_lines(m):
    """{net: 0/1} of the fine DAC's active-high row, column and binary lines for code m."""
    if not 0 <= m <= FINE_MAX:
        raise ValueError(f"fine code {m} out of range")
    seg, low = m >> 4, m & 15
    mr, mc = seg >> 3, seg & 7
    lines = {f"fr{k}": int(mr > k) for k in range(7)}
    lines.update({f"fc{j}": int(mc > j) for j in range(7)})
    lines.update({f"fl{k}": (low >> k) & 1 for k in range(4)})
    return lines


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
    print(f"wall_s = {time.time() - wall0:.0f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # a failed simulation or measure fails the bench
        sys.exit(f"dac: {e}")
