"""DCO measurement at the current corner: bias + dco on transistors, driven by static
band and fine codes, one ngspice process for a list of (band, fine) codes.

The corner comes from $SIGNOFF_HEADER (models, .temp, .param vdd) and the cells from
$SIGNOFF_NETLIST; work files go to the folder given (normally $SIGNOFF_DIR).

Each code is one short transient: the ring starts from an initial condition on its first
node, settles for SETTLE_CYCLES guessed periods (at least SETTLE_MIN_S), and is then
measured over at least MIN_CYCLES cycles of ckv (period from rising crossings at vdd/2, duty from the falling crossing
inside each cycle). The supply current of the DCO alone is averaged over the same
whole cycles.

Pure functions (crossings, period_duty, read_wave, mean_power, fine_code_for,
band_table_checks) carry the arithmetic; tests/test_dco_*.py exercise them.
"""
import os
import subprocess
import time
from pathlib import Path

import numpy as np

SETTLE_CYCLES = 3       # guessed periods left out while the ring and restorer settle,
SETTLE_MIN_S = 3e-9     # and at least this long (the restorer's input coupling settles)
MIN_CYCLES = 3          # whole cycles of ckv measured after that
STEPS_PER_CYCLE = 50    # largest time step = period estimate / this
CKV_LOAD_F = 50e-15     # tdc + retime + counter + ckbuf inputs and wire (the architecture, Shared interfaces)
CODE_R = 100.0          # series resistance of each static code source, ohm
IB_WIRE_F = 15e-15      # wire estimate, 100 um of bias line between the blocks
# the two MIMs of a band unit share a floating plate with no DC path
RSHUNT = ".option rshunt=1e12"
FINE_MAX = 1023
BANDS = 256


# ---------------------------------------------------------------- measurement
def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation); rising or falling only."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise ValueError("time and value must be equal 1-D arrays of 2 or more points")
    a, b = v[:-1] - level, v[1:] - level
    idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def period_duty(t, v, level, t_from=0.0, min_cycles=MIN_CYCLES):
    """(period, duty, t_first, t_last) of a clock: period from the rising crossings after
    t_from, duty = high time / period averaged over those cycles
    (high time from each rising crossing to the next falling one). t_first and t_last
    bound the whole cycles used. Raises ValueError when too few cycles or when the
    edges do not alternate."""
    r = crossings(t, v, level, True)
    r = r[r >= t_from]
    f = crossings(t, v, level, False)
    if len(r) < min_cycles + 1:
        raise ValueError(f"only {max(len(r) - 1, 0)} whole cycles after {t_from:.4g} s")
    period = (r[-1] - r[0]) / (len(r) - 1)
    highs = []
    for r0, r1 in zip(r[:-1], r[1:]):
        fk = f[(f > r0) & (f < r1)]
        if len(fk) != 1:
            raise ValueError(f"{len(fk)} falling edges between rising edges at {r0:.4g} and {r1:.4g} s")
        highs.append(fk[0] - r0)
    return period, float(np.mean(highs)) / period, r[0], r[-1]


def read_wave(path, ncols):
    """Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames: a name
    line, then rows of time and ncols values. Raises on a missing, short or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != ncols + 1:
            raise ValueError(f"{path}:{n}: {len(parts)} columns, expected {ncols + 1}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise ValueError(f"{path}:{n}: not a number row") from None
    if len(rows) < 20:
        raise ValueError(f"{path}: only {len(rows)} rows")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return a[:, 0], a[:, 1:]


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power from a supply between t0 and t1 (trapezoidal on the simulator's own
    steps); an ngspice source's current is negative when it delivers power."""
    t = np.asarray(t, float)
    i = np.asarray(i_supply, float)
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 10 or t1 <= t0:
        raise ValueError("too few points to average the supply current")
    ts, i_s = t[sel], i[sel]
    return -vdd * np.trapezoid(i_s, ts) / (ts[-1] - ts[0])


def fine_code_for(freqs_by_code, f_target):
    """Fine code that gives f_target in one band, linear between measured (code, f)
    points; None where the band's range does not hold it. Raises when f does not rise
    with the code."""
    pts = sorted(freqs_by_code.items())
    if len(pts) < 2:
        raise ValueError("a band needs at least two measured fine codes")
    for (c0, f0), (c1, f1) in zip(pts, pts[1:]):
        if f1 <= f0:
            raise ValueError(f"frequency does not rise with the fine code between {c0} and {c1}")
        if f0 <= f_target <= f1:
            return c0 + (f_target - f0) * (c1 - c0) / (f1 - f0)
    return None


def band_table_checks(f0, f1):
    """Figures of a per-band table. f0[b], f1[b]: frequency of band b at fine 0 and 1023
    (band 0 fastest). Returns dict with
      step_over_fine   largest |f(b) - f(b+1)| (at either fine end) over the smaller fine
                       range f(b,1023) - f(b,0) of the two bands,
      worst_band       the band b of that step,
      nonmonotonic     count of band steps (either fine end) where f does not fall, plus
                       bands whose frequency does not rise with the fine code,
      ppm_min, ppm_max fine gain (f(b,1023) - f(b,0)) / 1023 over the band's mid
                       frequency, in ppm of f per LSB, least and greatest over bands."""
    f0 = np.asarray(f0, float)
    f1 = np.asarray(f1, float)
    if f0.shape != f1.shape or f0.ndim != 1 or len(f0) < 2:
        raise ValueError("need equal tables of two or more bands")
    rng = f1 - f0
    bad_fine = int(np.sum(rng <= 0))
    bad_band = int(np.sum(np.diff(f0) >= 0) + np.sum(np.diff(f1) >= 0))
    step = np.maximum(np.abs(np.diff(f0)), np.abs(np.diff(f1)))
    denom = np.minimum(rng[:-1], rng[1:])
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(denom > 0, step / denom, np.inf)
    worst = int(np.argmax(ratio))
    ppm = rng / FINE_MAX / ((f0 + f1) / 2) * 1e6
    return {"step_over_fine": float(ratio[worst]), "worst_band": worst,
            "nonmonotonic": bad_fine + bad_band,
            "ppm_min": float(ppm.min()), "ppm_max": float(ppm.max())}


# ---------------------------------------------------------------- simulation
def _period_guess(band):
    """A period a little above tt's at fine 0 (ss_hot runs about 10 % slower: its
    cycles take a few more steps, still at least MIN_CYCLES measured)."""
    return (0.5 + 0.0085 * band) * 1e-9


def _t_from(band):
    return max(SETTLE_CYCLES * _period_guess(band), SETTLE_MIN_S)


def deck(points, header, netlist, vdd, prefix):
    """The ngspice deck: bias + dco, static codes, one transient a code."""
    bands = [f"band{k}" for k in range(7, -1, -1)]
    fines = [f"fine{k}" for k in range(9, -1, -1)]
    L = ["* dco bench: bias and dco on transistors, static band and fine codes",
         f'.include "{header}"', f'.include "{netlist}"', ".option method=trap",
         RSHUNT, "Vdd vdd 0 {vdd}", "Vddb vddb 0 {vdd}",
         "Vpd pds 0 0", f"Rpd pds pd {CODE_R}"]
    for n in bands + fines:
        L += [f"V{n} s{n} 0 0", f"R{n} s{n} {n} {CODE_R}"]
    L += ["Xbias pd ib_dco ib_dac vddb 0 bias",
          f"Cw_ibdco ib_dco 0 {IB_WIRE_F} $ wire estimate, 100 um",
          f"Cw_ibdac ib_dac 0 {IB_WIRE_F} $ wire estimate, 100 um",
          f"Xdco pd ib_dco ib_dac {' '.join(bands)} {' '.join(fines)} ckv vdd 0 dco",
          f"Cck ckv 0 {CKV_LOAD_F} $ four block inputs and 10 fF of wire",
          "* start the ring from a defined state",
          ".ic v(xdco.n1)=0.7 $ near the ring's mean level, so the restorer's coupling starts close",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
          "option numdgt=8"]
    for j, (b, f) in enumerate(points):
        if not (0 <= b < BANDS and 0 <= f <= FINE_MAX):
            raise ValueError(f"code out of range: band {b} fine {f}")
        for k in range(8):
            L.append(f"alter vband{k} dc = {vdd * ((b >> k) & 1)}")
        for k in range(10):
            L.append(f"alter vfine{k} dc = {vdd * ((f >> k) & 1)}")
        tg = _period_guess(b)
        L += [f"tran {tg / 10:.4g} {_t_from(b) + tg * (MIN_CYCLES + 2):.4g} 0 {tg / STEPS_PER_CYCLE:.4g}",
              f"wrdata {prefix}{j:04d}.txt v(ckv) i(vdd)", "destroy all"]
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def corner_env():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    for name, val in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not val or not Path(val).is_file():
            raise FileNotFoundError(f"{name} is not set to a file")
    if not vdd:
        raise ValueError("SIGNOFF_VDD is not set")
    return header, netlist, float(vdd)


def simulate(points, out, tag="dco", timeout_s=1800):
    """Simulates every (band, fine) in points in one ngspice process at this corner.
    Returns a list of dicts: band, fine, f_hz, duty (0..1), p_w (DCO supply only)."""
    header, netlist, vdd = corner_env()
    out = Path(out)
    wdir = out / f"{tag}_waves"
    wdir.mkdir(parents=True, exist_ok=True)
    for old in wdir.glob("p*.txt"):
        old.unlink()
    prefix = str(wdir / "p")
    sp = out / f"{tag}.sp"
    sp.write_text(deck(points, header, netlist, vdd, prefix))
    log = out / f"{tag}.log"
    t0 = time.time()
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", str(sp)], stdout=fh, stderr=subprocess.STDOUT,
                           timeout=timeout_s, cwd=out)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice exited {r.returncode}; see {log}")
    text = log.read_text()
    for bad in ("singular matrix", "timestep too small", "Error", "error:"):
        if bad in text:
            raise RuntimeError(f"ngspice reported '{bad}'; see {log}")
    res = []
    for j, (b, f) in enumerate(points):
        t, cols = read_wave(f"{prefix}{j:04d}.txt", 2)
        try:
            per, duty, ta, tb = period_duty(t, cols[:, 0], vdd / 2, t_from=_t_from(b))
        except ValueError as e:
            raise RuntimeError(f"band {b} fine {f}: {e}") from None
        p = mean_power(t, cols[:, 1], vdd, ta, tb)
        res.append({"band": b, "fine": f, "f_hz": float(1.0 / per), "duty": float(duty), "p_w": float(p)})
    print(f"ngspice: {len(points)} codes in {time.time() - t0:.0f} s ({tag})")
    return res


def table_near(f_target, out, span=3, codes=(0, 256, 512, 768, 1023)):
    """{band: {fine: f_hz}} for the bands around the one whose mid fine code gives
    f_target at this corner: a coarse run at fine 512 on every 16th band, then the
    bands within `span` of the estimate at the fine codes given (two ngspice runs)."""
    coarse_b = list(range(0, BANDS, 16)) + [BANDS - 1]
    coarse = simulate([(b, 512) for b in coarse_b], out, tag="dco_coarse")
    per = np.array([1.0 / r["f_hz"] for r in coarse])
    if not (per.min() <= 1.0 / f_target <= per.max()):
        raise ValueError(f"{f_target / 1e9:.4g} GHz lies outside the bank at fine 512 "
                         f"({1e-9 / per.max():.4g} to {1e-9 / per.min():.4g} GHz)")
    b_est = int(round(np.interp(1.0 / f_target, per, coarse_b)))
    bands = [b for b in range(b_est - span, b_est + span + 1) if 0 <= b < BANDS]
    pts = [(b, c) for b in bands for c in codes]
    fine = simulate(pts, out, tag="dco_near")
    table = {}
    for r in fine:
        table.setdefault(r["band"], {})[r["fine"]] = r["f_hz"]
    return table


def locate(f_target, out):
    """Band and fine code for f_target nearest mid fine, and the band step there in fine
    LSBs (to the next faster band, whose code for the same f is lower). Returns dict
    band, fine, step_lsb, table."""
    table = table_near(f_target, out)
    codes = {b: fine_code_for(pts, f_target) for b, pts in table.items()}
    held = [b for b, c in codes.items() if c is not None]
    if not held:
        raise ValueError(f"no band near the estimate holds {f_target / 1e9:.4g} GHz")
    band = min(held, key=lambda b: abs(codes[b] - FINE_MAX / 2))
    step = None
    if codes.get(band - 1) is not None:
        step = float(codes[band] - codes[band - 1])
    elif codes.get(band + 1) is not None:
        step = float(codes[band + 1] - codes[band])
    return {"band": band, "fine": int(round(codes[band])), "step_lsb": step, "table": table}
