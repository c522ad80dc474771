#!/usr/bin/env python3
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import dcolib  # noqa: E402
import simgate  # noqa: E402

FINE_75, FINE_25 = 768, 256
# (band, fine) at each (temperature, supply) of the corner's process
POINTS = {
    "tt": {(27, 1.8): [(0, FINE_75), (1, FINE_75), (0, 0), (0, 1023), (255, FINE_25)]},
    "ss": {(-40, 1.71): [(0, FINE_75)], (125, 1.71): [(0, FINE_75), (0, 1023)]},
    "ff": {(125, 1.71): [(255, FINE_25)], (125, 1.89): [(255, FINE_25)],
           (-40, 1.71): [(255, FINE_25)], (-40, 1.89): [(255, FINE_25)]},
}
T_START = 6e-9        # kick to the first measured edge
T_MEAS = 6e-9         # whole cycles measured after it


def lines(band, fine):
    """Levels (0/1) of the code lines in the cell's port order for a band and fine code."""
    levels = {**dac.band_lines(band), **dac.fine_lines(fine)}
    return [levels[n] for n in NETS]


NETS = ([f"rb{k}" for k in range(15)] + [f"cb{k}" for k in range(15)] + [f"fr{k}" for k in range(7)]
        + [f"fc{k}" for k in range(7)] + [f"fl{k}" for k in range(4)])


def header_at(out, temp, vdd):
    """A copy of the corner's header at another temperature and supply (same process and passives)."""
    header, netlist, _ = dcolib.corner_env()
    text = Path(header).read_text()
    for key in (r"^\.temp\s", r"^\.param vdd="):
        if not re.search(key, text, flags=re.M):
            raise ValueError(f"{header} has no line {key}")
    text = re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M)
    path = Path(out) / f"header_T{temp:g}_V{vdd:g}.spice"
    path.write_text(re.sub(r"^\.param vdd=.*$", f".param vdd={vdd:g}", text, flags=re.M))
    return str(path), netlist


def deck(header, netlist, vdd, band, fine, tstop, wave):
    L = ["* dco_therm at one code: bias and dco_therm on transistors, static lines through CODE_R",
         f'.include "{header}"', f'.include "{netlist}"', ".option method=trap",
         f"Vdd vdd 0 {vdd:g}", f"Vddb vddb 0 {vdd:g}", "Vpd pd 0 0"]
    for n, lv in zip(NETS, lines(band, fine)):
        L += [f"Vs{n} s{n} 0 {vdd * lv:g}", f"Rd{n} s{n} {n} {dcolib.CODE_R:g}"]
    L += ["Xbias pd ib_dco ib_dac vddb 0 bias",
          f"Cw_ibdco ib_dco 0 {dcolib.IB_WIRE_F} $ wire estimate, 100 um",
          f"Cw_ibdac ib_dac 0 {dcolib.IB_WIRE_F} $ wire estimate, 100 um",
          f"Xdco pd ib_dco ib_dac {' '.join(NETS)} ckv vdd 0 dco_therm",
          f"Cck ckv 0 {dcolib.CKV_LOAD_F} $ four block inputs and 10 fF of wire",
          ".ic v(xdco.n1)=0.7",
          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran 2p {tstop:.4g} 0 10p", f"wrdata {wave} v(ckv) v(xdco.vr) i(Vdd)", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def one(out, headers, temp, vdd, band, fine):
    header, netlist = headers[(temp, vdd)]
    tag = f"r_T{temp:g}_V{vdd:g}_b{band}_f{fine}"
    slow = band > 128
    tstop = (3.5 if slow else 1.0) * (T_START + T_MEAS)
    dcolib.run_ngspice(deck(header, netlist, vdd, band, fine, tstop, f"{tag}.txt"), out, tag)
    t, v = dcolib.read_wave(Path(out) / f"{tag}.txt", 3)
    ck, vr, idd = v.T
    period, duty, _, _ = dcolib.period_duty(t, ck, vdd / 2, t_from=tstop - (3.5 if slow else 1.0) * T_MEAS)
    late = t >= tstop / 2
    return dict(temp=temp, vdd=vdd, band=band, fine=fine, f_ghz=1e-9 / period, duty=duty,
                vr=float(vr[late].mean()), p_mw=-1e3 * vdd * float(idd[late].mean()))


def figures(proc, res):
    """The corner's figures from its points."""
    f = {(r["temp"], r["vdd"], r["band"], r["fine"]): r for r in res}
    out = {}
    if proc == "tt":
        top, nxt = f[(27, 1.8, 0, FINE_75)], f[(27, 1.8, 1, FINE_75)]
        lo, hi = f[(27, 1.8, 0, 0)], f[(27, 1.8, 0, 1023)]
        step = top["f_ghz"] - nxt["f_ghz"]
        out["f_top_w75_ghz"] = top["f_ghz"]
        out["step_band0_pct"] = 100 * step / top["f_ghz"]
        out["fine_range_band0_pct"] = 100 * (hi["f_ghz"] - lo["f_ghz"]) / top["f_ghz"]
        out["step_over_fine"] = step / (hi["f_ghz"] - lo["f_ghz"])
        out["f_bot_w25_ghz"] = f[(27, 1.8, 255, FINE_25)]["f_ghz"]
        out["headroom_v"] = 1.8 - hi["vr"]
    elif proc == "ss":
        out["f_top_w75_ghz"] = min(r["f_ghz"] for r in res if (r["band"], r["fine"]) == (0, FINE_75))
        out["headroom_v"] = 1.71 - f[(125, 1.71, 0, 1023)]["vr"]
    elif proc == "ff":
        out["f_bot_w25_ghz"] = max(r["f_ghz"] for r in res)
    else:
        raise ValueError(f"no points for process {proc}")
    return out


def main():
    wall0 = time.time()
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    proc = os.environ["SIGNOFF_PROCESS"]
    if proc not in POINTS:
        raise ValueError(f"no points for process {proc}")
    jobs = [(temp, vdd, b, fn) for (temp, vdd), codes in POINTS[proc].items() for b, fn in codes]
    headers = {tv: header_at(out, *tv) for tv in POINTS[proc]}
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        res = list(ex.map(lambda j: one(out, headers, *j), jobs))
    for r in res:
        print(f"{r['temp']:+5g} C {r['vdd']:.2f} V band {r['band']:3d} fine {r['fine']:4d}: "
              f"{r['f_ghz']:.4f} GHz, duty {100 * r['duty']:.1f} %, vr {r['vr']:.3f} V, {r['p_mw']:.2f} mW")
    for k, v in figures(proc, res).items():
        print(f"{k} = {v:.4g}")
    print(f"wall_s = {time.time() - wall0:.0f}")
    simgate.say_cpu()


if __name__ == "__main__":
    try:
        main()
    except Exception as e:  # a failed simulation or measure fails the bench
        print(f"dco_therm range bench failed: {e}", file=sys.stderr)
        sys.exit(1)
