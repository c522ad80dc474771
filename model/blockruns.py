"""Block runs for the loop model at this corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), through
the blocks' own measuring functions:

  benches/dcolib.py        simulate(points, out, tag, temp)  the DCO's static codes
                           code_step(out, band, fine, bit, steps)  settling after a fine write
                           startup(out, band, fine)          the ramp after pd falls
  benches/loop/tdclib.py   tau_ps(f_target, out, ...)  the TDC's stage delay
  benches/handover.py      sweep(out_dir, n_steps, fcw) the hand-over offset

A run at another temperature takes the corner's header with its .temp line
changed (same process, supply and passives).
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import dcolib  # noqa: E402

TEMPS = (-40.0, 27.0, 125.0)


def header_at(temp, out):
    """A copy of the corner's header with .temp set to temp; the path."""
    src = Path(os.environ["SIGNOFF_HEADER"])
    text = src.read_text()
    if not re.search(r"^\.temp\s", text, flags=re.M):
        raise ValueError(f"{src} has no .temp line")
    dst = Path(out) / f"header_T{int(round(temp))}.spice"
    dst.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M))
    return dst


def corner_temp():
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    m = re.search(r"^\.temp\s+(\S+)", text, flags=re.M)
    if not m:
        raise ValueError("the corner's header has no .temp line")
    return float(m.group(1))


def dco_points(points, out, tag, temp=None, **kw):
    """dcolib.simulate at this corner, at temp where given (kw: its settling times)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    return dcolib.simulate(points, out, tag, temp=temp, **kw)


def tdc_tau(f_target, out, temp=None, **kw):
    """tdclib.tau_ps at this corner, at temp where given (kw: its words and REF cycle)."""
    import tdclib
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if temp is None:
        return tdclib.tau_ps(f_target, out, **kw)
    old = os.environ["SIGNOFF_HEADER"]
    os.environ["SIGNOFF_HEADER"] = str(header_at(temp, out))
    try:
        return tdclib.tau_ps(f_target, out, **kw)
    finally:
        os.environ["SIGNOFF_HEADER"] = old


def handover_offset(out, fcw=24, n_steps=16):
    """The retime model's offset (ps): REF at the retime flop less REF at the TDC's samplers,
    from the hand-over sweep (benches/handover.py), one ngspice process at a time; n_steps
    over one ckv period sets the resolution (16: 52 ps at FCW 24). The sweep
    gives the count's boundary less the TDC's zero in REF phase (positive: the count turns
    over at a later REF); REF reaching the retime flop d later turns the count over d
    earlier, so the model's offset is minus the sweep's. Returns (offset_ps, sweep's dict)."""
    import handover
    handover.N_PROC = 1
    r = handover.sweep(out, n_steps, fcw)
    r.pop("runs", None)
    return -float(r["offset_ps"]), r


def startup_run(out, band, fine):
    """Per-cycle ckv frequency after pd falls (dcolib.startup): (t from pd falling, f), with
    t = 0, f = 0 put first so that a late start shows."""
    ramp = dcolib.startup(out, band, fine)
    if len(ramp) < 8:
        raise RuntimeError(f"start-up: only {len(ramp)} ckv cycles")
    t = np.array([x[0] for x in ramp]) * 1e-9
    f = np.array([x[1] for x in ramp])
    return np.concatenate([[0.0], t]), np.concatenate([[0.0], f])


def code_step_run(out, band, fine=256, bit=9, steps=100):
    """Per-cycle ckv frequency after fine bit `bit` rises (dcolib.code_step, `steps` time
    steps a guessed period at most): (t from the step, f, the frequency before it)."""
    r = dcolib.code_step(out, band, fine, bit, steps=steps)
    return np.asarray(r["t"], float), np.asarray(r["f"], float), float(r["f_before"])
