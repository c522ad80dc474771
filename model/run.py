"""The RTL loop around the block models in Icarus: build, run a command list, read
the output, and the loop runs that the benches take from it.

    vvp = build(rtl_dir, out)                     iverilog -g2012 of the RTL and model/*.sv
    res = simulate(vvp, params, commands, out, tag)
          res["lock"]  [cycles or -1, ...]   res["marks"] {name: {...}}
          res["rd"]    [(addr, value), ...]   res["trace"] array of rows (see harness.sv)
    phase_step(params, fcw=24, step_cycles=0.3, n_cycles=200, ...) -> [e per REF cycle]

params is the parameter file of model/fit.py (a path) or the dict write_params takes.
Register map and start sequences: the architecture, Logic (regs); a preset start
writes FCW, NORM, GAIN, STEP, BAND, FINE, then CTRL = start | track with pd = 0.
"""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import fit  # noqa: E402

ROOT = HERE.parent
MODELS = ["dco.sv", "tdc.sv", "retime.sv", "counter.sv", "harness.sv"]
F_REF = 50e6
T_REF = 1.0 / F_REF
# CTRL bits
PD, FREEZE, TRACK, GEAR1, START, CLEAR = 1, 2, 4, 8, 16, 32
ST_CODES = {"RESET": 0, "IDLE": 1, "BIAS": 2, "NORM": 3, "SEARCH": 4, "FCAL": 5,
            "ACQUIRE": 6, "TRACK": 7, "CAL_FAIL": 8}
# trace rows of "trace 1", "wait 1", "shift X": rows 0 and 1 before the step, row 2 the first after
STEP_ROW = 2
TRACE_COLS = ["k", "dph", "f_mhz", "band", "fine", "lock", "lol", "pd", "rdata"]


def rtl_files(rtl_dir):
    """The RTL's files, the package first. Raises when the folder holds no pll_logic."""
    rtl_dir = Path(rtl_dir)
    files = sorted(rtl_dir.glob("*.sv"))
    if not any(f.name == "pll_logic.sv" for f in files):
        raise FileNotFoundError(f"no pll_logic.sv in {rtl_dir}")
    pkgs = [f for f in files if f.name.endswith("_pkg.sv")]
    return pkgs + [f for f in files if f not in pkgs]


def build(rtl_dir, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / "harness.vvp"
    srcs = [str(f) for f in rtl_files(rtl_dir)] + [str(HERE / m) for m in MODELS]
    r = subprocess.run(["iverilog", "-g2012", "-s", "harness", "-o", str(vvp)] + srcs,
                       capture_output=True, text=True)
    (out / "iverilog.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"iverilog failed on the loop harness; see {out / 'iverilog.log'}")
    return vvp


def params_file(params, out, tag):
    if isinstance(params, (str, Path)):
        p = Path(params)
        if not p.is_file():
            raise FileNotFoundError(f"no parameter file {p}")
        return p
    return fit.write_params(Path(out) / f"{tag}.params", params)


def parse(text):
    """The harness's output as a dict; raises on an ERROR line, a garbled line or a missing
    'done'."""
    res = {"lock": [], "marks": {}, "rd": [], "trace": [], "done": None}
    for n, line in enumerate(text.splitlines(), 1):
        w = line.split()
        if not w:
            continue
        try:
            if w[0] == "tr":
                if len(w) != len(TRACE_COLS) + 1:
                    raise ValueError
                res["trace"].append([float(x) for x in w[1:]])
            elif w[0] == "lock":
                res["lock"].append(int(w[1]))
            elif w[0] == "rd":
                res["rd"].append((int(w[1]), int(w[2])))
            elif w[0] == "mark":
                d = {"cycles": int(w[3]), "fine_min": int(w[5]), "fine_max": int(w[6]),
                     "band_min": int(w[8]), "band_max": int(w[9]), "lock_falls": int(w[11]),
                     "lol_rises": int(w[13]), "lock_low": int(w[15]), "steps": int(w[17]),
                     "resid_mhz": float(w[19]), "e_max": float(w[21]),
                     "temp_min": float(w[23]), "temp_max": float(w[24]), "lock_now": int(w[26])}
                res["marks"][w[1]] = d
            elif w[0] == "done":
                res["done"] = int(w[1])
            elif w[0].startswith("ERROR"):
                raise RuntimeError(f"harness: {line}")
        except (ValueError, IndexError):
            raise ValueError(f"line {n} of the harness output is garbled: {line!r}") from None
    if res["done"] is None:
        raise RuntimeError("the harness ended without 'done'")
    res["trace"] = np.array(res["trace"]) if res["trace"] else np.zeros((0, len(TRACE_COLS)))
    return res


def simulate(vvp, params, commands, out, tag):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    pf = params_file(params, out, tag)
    cmd = out / f"{tag}.cmd"
    cmd.write_text("\n".join(commands) + "\nend\n")
    r = subprocess.run(["vvp", "-n", str(vvp), f"+params={pf}", f"+cmd={cmd}"],
                       capture_output=True, text=True)
    (out / f"{tag}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"vvp exited {r.returncode} on {tag}; see {out / (tag + '.log')}")
    return parse(r.stdout)


# ---- start sequences ---------------------------------------------------------------
def norm_code(tau_ps):
    """NORM = round(65536 tau / T_ref) (Q0.16)."""
    return int(round(65536 * tau_ps * 1e-12 / T_REF))


def gain_code(ppm):
    """GAIN = the fine gain in units of 2^-20 of f per LSB."""
    return int(round(ppm * 1e-6 * 2 ** 20))


def cold_start(fcw, track=True):
    """Reset, FCW, then pd = 0: the cold start (BIAS, NORM, SEARCH, FCAL, ACQUIRE, TRACK)."""
    return ["reset 2", f"wr 0 {fcw}", "t0", f"wr 1 {TRACK if track else 0}"]


def preset(fcw, band, fine, tau_ps, ppm, step_lsb, ctrl_extra=0):
    """The preset start of the architecture (Logic, regs) into TRACK, the DCO taken as running."""
    n, g, s = norm_code(tau_ps), gain_code(ppm), int(round(step_lsb))
    fine = int(round(fine))
    return ["reset 2", "set dco.warm 1", f"wr 0 {fcw}", f"wr 7 {n & 255}", f"wr 8 {n >> 8}",
            f"wr 2 {min(g, 255)}", f"wr 9 {s & 255}", f"wr 10 {(s >> 8) & 1}", f"wr 4 {band}",
            f"wr 5 {fine & 255}", f"wr 6 {fine >> 8}", "t0", f"wr 1 {START | TRACK | ctrl_extra}"]


def errors(trace, k0):
    """e per REF cycle (cycles): the time from the last ckv rise to REF in DCO periods, less
    the lock point 1/2, unwrapped, taken as the nearest such value at row k0."""
    dph = trace[:, 1]
    n0 = np.round(dph[k0] - 0.5)
    return dph - 0.5 - n0


# ---- the loop runs -------------------------------------------------------------------
def phase_step(params, fcw=24, step_cycles=0.3, n_cycles=200, rtl=None, out=None, settle_cycles=150,
               temp_c=None, band=None, fine=None, ppm=None, step_lsb=None, f_scale=None, writes=None,
               step_k=None, e0=None):
    """The preset-in-TRACK phase step: preset at the code for FCW x 50 MHz (from the table; or
    at band, fine where given), settle_cycles in TRACK, then REF step_cycles DCO cycles later.
    Returns e (cycles) for each REF cycle from the one before the step, n_cycles + 1 values.
    params: the fit's dict. ppm and step_lsb, where given, are the preset's GAIN (ppm a LSB)
    and STEP (LSBs) instead of the table's. f_scale scales the DCO's frequency.
    writes: a loop bench's own preset, its (address, data) writes with CTRL last, started as
    its stimulus starts it (CTRL, an idle edge, CTRL again; cycle 0 is the REF cycle after
    the second start's edge), the step from REF cycle step_k on; e0: e at cycle 0 (the DCO's
    phase moved before the start to put it there)."""
    out = Path(out or ROOT / "build" / "model_step")
    rtl = rtl or ROOT / "rtl"
    p = params if isinstance(params, dict) else None
    if p is None:
        raise ValueError("phase_step needs the fit's parameter dict (table, tau_ps, ...)")
    vvp = build(rtl, out)
    head = [f"temp {temp_c if temp_c is not None else p['t_meas']}"]
    if f_scale is not None:
        head.append(f"set dco.f_scale {f_scale:.9f}")
    tag = f"step_{fcw}_{step_cycles:+.2f}"
    if writes is None:
        b0, f0, step = fit.code_for(p["table"], fcw * F_REF)
        band = b0 if band is None else band
        fine = f0 if fine is None else fine
        ppm = fit.fine_gain_ppm(p["table"], band, int(round(fine))) if ppm is None else ppm
        step = abs(step or 0) if step_lsb is None else step_lsb
        start = preset(fcw, band, fine, p["tau_ps"], ppm, step)
        cmds = head + start + [f"wait {settle_cycles}", "trace 1", "wait 1", f"shift {step_cycles}",
                               f"wait {n_cycles}"]
        tr = simulate(vvp, p, cmds, out, tag)["trace"]
        if len(tr) < STEP_ROW + n_cycles:
            raise RuntimeError(f"phase step: {len(tr)} traced cycles of {n_cycles + 1}")
        e = errors(tr, STEP_ROW - 1)
        return [float(x) for x in e[STEP_ROW - 1: STEP_ROW + n_cycles]]

    if not writes or writes[-1][0] != 1 or step_k is None or step_k < 1:
        raise ValueError("writes must end with the CTRL write, and step_k be 1 or more")

    def cmds(x0):
        # the phase move before pd falls: nothing reads the phase until then
        return (head + ["reset 2", "set dco.warm 1"] + [f"wr {a} {d}" for a, d in writes[:-1]]
                + [f"shift {x0:.6f}"] + [f"wr {a} {d}" for a, d in writes[-1:] * 2]
                + ["trace 1", f"wait {step_k - 1}", f"shift {step_cycles}", f"wait {n_cycles}"])

    x0 = 0.0
    if e0 is not None:
        tr = simulate(vvp, p, cmds(0.0), out, tag + "_0")["trace"]
        if len(tr) < 1:
            raise RuntimeError("phase step: no traced cycle")
        d = e0 - (tr[0, 1] - 0.5)
        x0 = d - math.ceil(d - 0.5)
    tr = simulate(vvp, p, cmds(x0), out, tag)["trace"]
    if len(tr) < step_k + n_cycles:
        raise RuntimeError(f"phase step: {len(tr)} traced cycles, expected {step_k + n_cycles}")
    e = errors(tr, step_k - 1)
    return [float(x) for x in e[step_k - 1: step_k + n_cycles]]
