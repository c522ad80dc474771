"""Noise budget of the clock generator: the two-sided phase-noise integral, the
jitter by source at 1.2 GHz and the jitter-optimal loop bandwidth (the
architecture, Model and Loop budgets; the specification's rows random_jitter
and noise_budget_case).

Conventions. L(f) is the single-sideband phase noise in dBc/Hz, equal to the
two-sided spectral density of the phase in rad^2/Hz. The phase variance is the
two-sided integral, both sidebands:

    sigma_phi^2 = 2 * integral_{f1}^{f2} L(f) df          [rad^2]      (1)
    sigma_t     = sigma_phi / (2 pi f_out)                 [s]          (2)

Published case: F. Herzel, T. Mausolf and G. Fischer, "A novel architecture
for low-jitter multi-GHz frequency synthesis", Frequenz, 2022, section 3.3.
There the output phase of an overdamped second-order loop is the in-band floor
low-passed plus the oscillator high-passed (their equation 1), the jitter is
the two-sided integral (2) as above, the jitter-optimal bandwidth in MHz is the
square root of the oscillator's noise at 1 MHz over the floor (3), and (4)
gives that loop's minimum jitter; 1/f noise is left out of (3) and (4).
Here the optimum is found from an ideal loop of bandwidth f_c, which leaves
the floor below f_c and a 20 dB/decade oscillator above it:

    L_out(f)  = L_fl for f < f_c,  L_osc(f) for f >= f_c                 (3)
    sigma^2   = 2 [L_fl (f_c - f1) + L_osc(f_a) f_a^2 (1/f_c - 1/f2)]
    d sigma^2 / d f_c = 0:  f_opt = f_a sqrt(L_osc(f_a) / L_fl)          (4)

the same optimum as the paper's (3): -94 dBc/Hz at 1 MHz against -104 dBc/Hz
gives 1 MHz x 10^(10/20) = 3.162 MHz. This ideal loop serves the published
case only; its minimum jitter is below that of the paper's second-order loop
(4), and no jitter figure of the project comes from it: every source below is
shaped by the transfer of the loop as built.
`published_case` finds that optimum by minimising the integral (1) of (3)
numerically, not from (4); the tests hold it to (4).

The project's budget shapes each source by the closed-loop transfer of the
linear loop (model/loop_linear.py): reference-side sources (the reference and
the TDC's quantisation) by |H|^2, DCO-side sources (the oscillator, its bias,
the fine code's quantisation) by |1 - H|^2, and integrates 10 kHz to 25 MHz at
1.2 GHz:

    TDC       L = (2 pi)^2 / 12 (tau/T)^2 / f_ref, flat, tau from the TDC bench
    fine LSB  L = 1/12 (df_lsb / f)^2 / f_ref sinc^2(f / f_ref), df_lsb measured
    DCO       L = L_1M (1 MHz / f)^2 (1 + f_flicker / f)        PLACEHOLDER
    bias      1 dB over the DCO at 100 kHz, 30 dB/decade          PLACEHOLDER
    reference a 50 MHz source, x FCW^2                            PLACEHOLDER

DCO, bias and reference are stated placeholders until the DCO's simulated
noise (impulse sensitivity and .noise) exists: every figure that holds one
says so, and none of them is random jitter.
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_linear  # noqa: E402

F_REF = 50e6
F_OUT = 1.2e9
F_LO, F_HI = 10e3, 25e6           # the specification's integration band
N_GRID = 4000                     # log-spaced offsets of the integral

# published case (specification, The IP)
PUB_L_OSC_DBC, PUB_F_OSC, PUB_L_FLOOR_DBC = -94.0, 1e6, -104.0

# placeholders (the architecture, Loop budgets), until the DCO's noise is simulated
DCO_L1M_DBC = -95.0               # DCO at 1 MHz from 1.2 GHz
DCO_FLICKER_CORNER_HZ = 1e6       # 1/f^3 corner, at the budget's upper bound
BIAS_RISE_DB = 1.0                # bias noise raises the DCO at 100 kHz by this (budget bound)
BIAS_AT_HZ = 100e3
REF_FLOOR_DBC = -140.0            # 50 MHz reference: floor ...
REF_CORNER_HZ = 100e3             # ... with a 10 dB/decade rise below this


def db_to_lin(db):
    return 10.0 ** (np.asarray(db, float) / 10.0)


def lin_to_db(x):
    return 10.0 * np.log10(x)


def two_sided_variance(f, l_lin):
    """Equation (1): 2 x the integral of L over f (trapezoid on the given grid)."""
    f = np.asarray(f, float)
    l_lin = np.asarray(l_lin, float)
    if f.ndim != 1 or f.shape != l_lin.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("need an ascending frequency grid and L of the same length")
    if np.any(~np.isfinite(l_lin)) or np.any(l_lin < 0):
        raise ValueError("L must be finite and not negative")
    return 2.0 * float(np.trapezoid(l_lin, f))


def jitter_s(variance_rad2, f_out=F_OUT):
    """Equation (2)."""
    return math.sqrt(variance_rad2) / (2.0 * math.pi * f_out)


def grid(f_lo=F_LO, f_hi=F_HI, n=N_GRID):
    return np.geomspace(f_lo, f_hi, n)


# ---- the published case ---------------------------------------------------------
def ideal_loop_output(f, f_c, l_osc_dbc=PUB_L_OSC_DBC, f_osc=PUB_F_OSC, l_floor_dbc=PUB_L_FLOOR_DBC):
    """Equation (3): the floor below f_c, the free-running oscillator above."""
    f = np.asarray(f, float)
    osc = db_to_lin(l_osc_dbc) * (f_osc / f) ** 2
    return np.where(f < f_c, db_to_lin(l_floor_dbc), osc)


def ideal_variance(f_c, f_lo=F_LO, f_hi=F_HI, **case):
    """Equation (1) of (3): the grid holds f_c itself, so the step is integrated exactly."""
    f = grid(f_lo, f_hi)
    f = np.unique(np.concatenate([f, [f_c, np.nextafter(f_c, 0)]]))
    f = f[(f >= f_lo) & (f <= f_hi)]
    return two_sided_variance(f, ideal_loop_output(f, f_c, **case))


def golden_min(fun, lo, hi, tol=1e-7):
    """Minimum of a unimodal fun on [lo, hi], searched in log(x)."""
    a, b = math.log(lo), math.log(hi)
    g = (math.sqrt(5.0) - 1.0) / 2.0
    c, d = b - g * (b - a), a + g * (b - a)
    fc, fd = fun(math.exp(c)), fun(math.exp(d))
    while b - a > tol:
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - g * (b - a)
            fc = fun(math.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + g * (b - a)
            fd = fun(math.exp(d))
    return math.exp(0.5 * (a + b))


def optimum_ideal_hz(l_osc_dbc=PUB_L_OSC_DBC, f_osc=PUB_F_OSC, l_floor_dbc=PUB_L_FLOOR_DBC,
                     f_lo=F_LO, f_hi=F_HI):
    """The f_c that minimises the two-sided integral of equation (3), found numerically."""
    case = {"l_osc_dbc": l_osc_dbc, "f_osc": f_osc, "l_floor_dbc": l_floor_dbc}
    return golden_min(lambda fc: ideal_variance(fc, f_lo, f_hi, **case), 1.01 * f_lo, 0.99 * f_hi)


def optimum_closed_form_hz(l_osc_dbc=PUB_L_OSC_DBC, f_osc=PUB_F_OSC, l_floor_dbc=PUB_L_FLOOR_DBC):
    """Equation (4)."""
    return f_osc * 10.0 ** ((l_osc_dbc - l_floor_dbc) / 20.0)


def published_case():
    """Jitter-optimal bandwidth of the published case, MHz (3.16)."""
    return optimum_ideal_hz() / 1e6


# ---- the project's sources ------------------------------------------------------
def l_tdc(f, tau_s, f_out=F_OUT, f_ref=F_REF):
    """TDC quantisation, DCO-cycle resolution tau/T, white over the reference rate."""
    q = tau_s * f_out
    return np.full_like(np.asarray(f, float), (2 * math.pi) ** 2 / 12.0 * q ** 2 / f_ref)


def l_fine_lsb(f, lsb_hz, f_ref=F_REF):
    """Fine-code quantisation: a frequency error uniform over one LSB, held a REF cycle."""
    f = np.asarray(f, float)
    return (lsb_hz / f) ** 2 / 12.0 / f_ref * np.sinc(f / f_ref) ** 2


def l_dco(f, l1m_dbc=DCO_L1M_DBC, corner_hz=DCO_FLICKER_CORNER_HZ, part="all"):
    """Free-running DCO: white (1/f^2) and flicker (1/f^3) parts. PLACEHOLDER."""
    f = np.asarray(f, float)
    white = db_to_lin(l1m_dbc) * (1e6 / f) ** 2
    flick = white * corner_hz / f
    return {"white": white, "flicker": flick, "all": white + flick}[part]


def l_bias(f, rise_db=BIAS_RISE_DB, at_hz=BIAS_AT_HZ, **dco):
    """Bias noise through the ring current: raises the DCO by rise_db at at_hz, and
    falls at 30 dB/decade (flicker current noise into frequency). PLACEHOLDER."""
    f = np.asarray(f, float)
    at = float(l_dco(np.array([at_hz]), **dco)[0]) * (10.0 ** (rise_db / 10.0) - 1.0)
    return at * (at_hz / f) ** 3


def l_reference(f, fcw, floor_dbc=REF_FLOOR_DBC, corner_hz=REF_CORNER_HZ):
    """A 50 MHz reference multiplied by FCW. PLACEHOLDER."""
    f = np.asarray(f, float)
    return db_to_lin(floor_dbc) * (1.0 + corner_hz / f) * fcw ** 2


SOURCES = (  # name, side (H: reference side, E: DCO side, 1 - H), placeholder
    ("tdc", "H", False),
    ("fine_lsb", "E", False),
    ("dco_white", "E", True),
    ("dco_flicker", "E", True),
    ("bias", "E", True),
    ("reference", "H", True),
)


def source_spectra(f, tau_s, lsb_hz, fcw, f_ref=F_REF, dco=None):
    """Free (unshaped) L of each source at the offsets f, as {name: array}."""
    dco = dco or {}
    f_out = fcw * f_ref
    return {"tdc": l_tdc(f, tau_s, f_out, f_ref),
            "fine_lsb": l_fine_lsb(f, lsb_hz, f_ref),
            "dco_white": l_dco(f, part="white", **dco),
            "dco_flicker": l_dco(f, part="flicker", **dco),
            "bias": l_bias(f, **dco),
            "reference": l_reference(f, fcw)}


def _jitter(tau_ps, lsb_hz, alpha, rho, delay, fcw, f_ref, f_lo, f_hi, dco, sources):
    """Jitter by source (ps rms) for one loop; see `budget`."""
    if not (tau_ps > 0 and lsb_hz > 0):
        raise ValueError("tau_ps and lsb_hz must be positive (measured values)")
    f = grid(f_lo, f_hi)
    cl = loop_linear.closed_loop(alpha, rho, delay)
    h2 = np.abs(cl.h(f, f_ref)) ** 2
    e2 = np.abs(cl.one_minus_h(f, f_ref)) ** 2
    spectra = source_spectra(f, tau_ps * 1e-12, lsb_hz, fcw, f_ref, dco)
    f_out = fcw * f_ref
    out, flags = {}, {}
    for name, side, ph in SOURCES:
        if sources is not None and name not in sources:
            continue
        shaped = spectra[name] * (h2 if side == "H" else e2)
        out[name] = jitter_s(two_sided_variance(f, shaped), f_out) * 1e12
        flags[name] = ph
    total = math.sqrt(sum(v * v for v in out.values()))
    measured = math.sqrt(sum(v * v for k, v in out.items() if not flags[k]))
    return {"jitter_ps": out, "total_ps": total, "measured_ps": measured, "placeholder": flags,
            "bandwidth_mhz": cl.bandwidth_mhz(f_ref), "alpha": alpha}


def optimum(tau_ps, lsb_hz, rho=loop_linear.RHO_NOM, delay=2.0, fcw=24, f_ref=F_REF,
            f_lo=F_LO, f_hi=F_HI, dco=None, sources=None, alpha_lo=0.02, alpha_hi=0.35):
    """The jitter-optimal loop: the alpha (rho and delay kept) that minimises the total
    jitter of the sources, with its -3 dB bandwidth. Returns `_jitter`'s dict there."""
    args = (rho, delay, fcw, f_ref, f_lo, f_hi, dco, sources)
    a = golden_min(lambda al: _jitter(tau_ps, lsb_hz, al, *args)["total_ps"], alpha_lo, alpha_hi, tol=1e-4)
    return _jitter(tau_ps, lsb_hz, a, *args)


def budget(tau_ps, lsb_hz, alpha=loop_linear.ALPHA_NOM, rho=loop_linear.RHO_NOM, delay=2.0,
           fcw=24, f_ref=F_REF, f_lo=F_LO, f_hi=F_HI, dco=None, sources=None):
    """Jitter by source (ps rms, f_lo to f_hi, at fcw x f_ref) for the loop (alpha, rho,
    delay), and the jitter-optimal loop for the same sources. tau_ps and lsb_hz are
    the measured TDC stage delay and fine LSB; dco overrides the DCO placeholder
    (l1m_dbc, corner_hz); sources limits the sum to some of SOURCES. Returns dict:
      jitter_ps {name: ps}, total_ps, measured_ps (the sources measured on block benches),
      placeholder {name: bool}, bandwidth_mhz, alpha,
      fopt_mhz, fopt_alpha, fopt_total_ps (the jitter-optimal loop)."""
    b = _jitter(tau_ps, lsb_hz, alpha, rho, delay, fcw, f_ref, f_lo, f_hi, dco, sources)
    o = optimum(tau_ps, lsb_hz, rho, delay, fcw, f_ref, f_lo, f_hi, dco, sources)
    b.update({"fopt_mhz": o["bandwidth_mhz"], "fopt_alpha": o["alpha"], "fopt_total_ps": o["total_ps"]})
    return b


def main(argv=None):
    import argparse
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--tau-ps", type=float, required=True, help="TDC stage delay from the tdc bench")
    p.add_argument("--lsb-khz", type=float, required=True, help="fine LSB at 1.2 GHz from the dco bench")
    p.add_argument("--alpha", type=float, default=loop_linear.ALPHA_NOM)
    p.add_argument("--delay", type=float, default=2.0)
    a = p.parse_args(argv)
    print(f"published_fopt_mhz = {published_case():.4f}")
    print(f"published_fopt_closed_form_mhz = {optimum_closed_form_hz() / 1e6:.4f}")
    b = budget(a.tau_ps, a.lsb_khz * 1e3, a.alpha, delay=a.delay)
    print(f"# loop alpha {a.alpha:.4f}, rho 1/32, delay {a.delay}: -3 dB bandwidth {b['bandwidth_mhz']:.3f} MHz")
    print(f"# tau {a.tau_ps} ps and fine LSB {a.lsb_khz} kHz as given; DCO, bias and reference are "
          "PLACEHOLDERS (not simulated): no figure below is random jitter")
    for name, v in b["jitter_ps"].items():
        tag = "placeholder_" if b["placeholder"][name] else ""
        print(f"jitter_{tag}{name}_ps = {v:.3f}")
    print(f"jitter_measured_terms_ps = {b['measured_ps']:.3f}")
    print(f"jitter_with_placeholders_total_ps = {b['total_ps']:.3f}")
    print(f"# jitter-optimal alpha with the placeholders: {b['fopt_alpha']:.4f}")
    print(f"fopt_with_placeholders_mhz = {b['fopt_mhz']:.3f}")
    print(f"fopt_with_placeholders_total_ps = {b['fopt_total_ps']:.3f}")
    o2 = optimum(a.tau_ps, a.lsb_khz * 1e3, delay=a.delay, sources=("tdc", "dco_white", "dco_flicker"))
    print(f"# the architecture's pair, TDC and DCO (placeholder) alone: alpha {o2['alpha']:.4f}")
    print(f"fopt_tdc_dco_placeholder_mhz = {o2['bandwidth_mhz']:.3f}")
    print("# total with the placeholders against the -3 dB bandwidth (rho 1/32):")
    for al in (0.06, 0.08, 0.10, 0.12, 0.15, 0.18, 0.22, 0.26):
        j = _jitter(a.tau_ps, a.lsb_khz * 1e3, al, loop_linear.RHO_NOM, a.delay, 24, F_REF, F_LO, F_HI,
                    None, None)
        print(f"#   alpha {al:.2f}: {j['bandwidth_mhz']:.3f} MHz, {j['total_ps']:.3f} ps "
              f"(measured terms {j['measured_ps']:.3f} ps)")

if __name__ == "__main__":
    main()
