"""Decks of the closed loop: the RTL in ngspice's d_cosim (Icarus), its outputs
through kit buffer cells into the analog blocks, REF from a kit clock buffer.

Two variants share every line but the analog half:
  transistor   cells/pll_analog.spice (every block as transistors)
  behavioural  behav_dco.spice in ngspice, and TDC, retime and counter as the
               behavioural Verilog of behav_tdc_counter.sv beside the logic

The register sequence, the REF phase shift and all bridge delays are set here.
"""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

T_REF = 20e-9          # 50 MHz reference
T_EDGE = 100e-12       # REF source edges (then a kit clock buffer)
# Bridge and logic delays: every one set (XSPICE's default is 1 ns).
A2D_DELAY = 10e-12     # comparator decision into the logic's input flops
D2A_EDGE = 50e-12      # edge of the logic's output flop
LOGIC_DELAY = 200e-12  # clock to output of the synthesised registers (sky130hd dfrtp, about 0.3 ns at tt)

REG = {"FCW": 0, "CTRL": 1, "GAIN": 2, "STATUS": 3, "BAND": 4, "FINE_L": 5, "FINE_H": 6,
       "NORM_L": 7, "NORM_H": 8, "STEP": 9}
CTRL_START, CTRL_GEAR, CTRL_TRACK, CTRL_FREEZE, CTRL_PD = 0x10, 0x08, 0x04, 0x02, 0x01


KIT_USED = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_4")


def kit_cells(out_dir, names=KIT_USED):
    """A run-time copy, in the run folder, of the kit standard cells that the decks use
    (the kit's whole library takes long to read); the kit's file stays where it is."""
    import re
    text = KIT_CELLS.read_text()
    parts = []
    for name in names:
        m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not m:
            raise ValueError(f"kit cell {name} not in {KIT_CELLS}")
        parts.append(m.group(0))
    path = Path(out_dir) / "kit_cells.spice"
    path.write_text(f"* copied at run time from {KIT_CELLS}\n" + "\n".join(parts) + "\n")
    return path


def bus(name, width):
    """SPICE node names of a bus, MSB first (as the cells' ports)."""
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


def preset_writes(fcw, band, fine, norm, step, track=True):
    """The register writes of the bench's preset, in order: FCW, normalisation,
    learned band step, BAND, FINE, then CTRL with start (enter TRACK from the preset)."""
    if not 12 <= fcw <= 24:
        raise ValueError(f"FCW {fcw} outside 12..24")
    if not (0 <= band <= 255 and 0 <= fine <= 1023 and 0 < norm < 4096 and 0 <= step <= 255):
        raise ValueError(f"preset out of range: band {band} fine {fine} norm {norm} step {step}")
    ctrl = CTRL_START | (CTRL_TRACK if track else 0)
    return [(REG["FCW"], fcw), (REG["NORM_L"], norm & 0xFF), (REG["NORM_H"], norm >> 8),
            (REG["STEP"], step), (REG["BAND"], band), (REG["FINE_L"], fine & 0xFF),
            (REG["FINE_H"], fine >> 8), (REG["CTRL"], ctrl)]


def ref_edges(n_cycles, shift_cycle, shift_s, t0=5e-9):
    """Rising-edge times of REF: period T_REF, every edge from shift_cycle on delayed by shift_s."""
    return [t0 + k * T_REF + (shift_s if k >= shift_cycle else 0.0) for k in range(n_cycles)]


def pwl_clock(rises, vdd):
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t, 0.0), (t + T_EDGE, vdd), (t + T_REF / 2, vdd), (t + T_REF / 2 + T_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def pwl_bits(values_by_cycle, rises, width, vdd, first=0):
    """PWL sources for a digital word that changes at REF's falling edges: word k
    (from values_by_cycle) is set up half a cycle before rising edge k."""
    out = []
    for b in range(width - 1, -1, -1):
        pts = [(0.0, vdd * ((first >> b) & 1))]
        level = pts[0][1]
        for k, t in enumerate(rises):
            v = vdd * ((values_by_cycle.get(k, first) >> b) & 1)
            if v != level:
                tc = t - T_REF / 2
                pts += [(tc, level), (tc + T_EDGE, v)]
                level = v
        out.append(" ".join(f"{t:.6e} {v:g}" for t, v in pts))
    return out


def state_code(name):
    """A state code of the sequencer, read from the logic's package (rtl/pll_pkg.sv)."""
    import re
    text = (ROOT / "rtl/pll_pkg.sv").read_text()
    m = re.search(rf"{name}\s*=\s*\d+'d(\d+)", text)
    if not m:
        raise ValueError(f"no state {name} in rtl/pll_pkg.sv")
    return int(m.group(1))


def build_vvp(out_dir, behavioural, trace_e, trace_state):
    """Compile the RTL with its bench wrapper for Icarus; returns the .vvp path."""
    rtl = sorted((ROOT / "rtl").glob("*.sv"), key=lambda p: (not p.name.endswith("_pkg.sv"), p.name))
    if not rtl:
        raise FileNotFoundError("no RTL in rtl/")
    rtl = [str(p) for p in rtl]
    top = "pll_behav_cosim" if behavioural else "pll_logic_cosim"
    files = [str(HERE / "pll_logic_cosim.sv")]
    if behavioural:
        files += [str(HERE / "behav_tdc_counter.sv"), str(HERE / "pll_behav_cosim.sv")]
    vvp = Path(out_dir) / f"{top}.vvp"
    cmd = ["iverilog", "-g2012", "-s", top, "-o", str(vvp),
           f"-DPLL_TRACE_E={trace_e}", f"-DPLL_TRACE_STATE={trace_state}"] + rtl + files
    subprocess.run(cmd, check=True)
    return vvp


def write_deck(path, *, behavioural, header, netlist, vvp, writes, rises, t_stop, vdd,
               tau_ps=38, save_step=5e-12, t_max=15e-12, write_cycle=2, reset_cycles=2):
    """Write the loop deck. writes: register (addr, data) pairs, one a REF cycle from write_cycle."""
    vdd_sym = "{vdd}"
    band, fine = bus("band", 8), bus("fine", 10)
    tdc_r, cnt_r = bus("tdc_r", 32), bus("cnt_r", 8)
    we, addr, wdata = {}, {}, {}
    for i, (a, d) in enumerate(writes):
        k = write_cycle + i
        we[k], addr[k], wdata[k] = 1, a, d
    L = []
    L.append("closed loop of the clock generator: logic in d_cosim, " +
             ("behavioural DCO, TDC, retime and counter" if behavioural else "every analog block as transistors"))
    L.append(f".include {header}")
    if not behavioural:
        L.append(f".include {netlist}")
        L.append(f".include {ROOT / 'cells/pll_analog.spice'}")
    else:
        L.append(f".include {HERE / 'behav_dco.spice'}")
    L.append(f".include {kit_cells(Path(path).parent)}")
    L.append(".option method=trap klu")
    # the two MIMs of a band unit share a plate with no DC path (the DCO's own note)
    L.append(".option rshunt=1e12")
    # power-up: the supply ramps in 2 ns and the transient starts from rest (uic), as
    # at power-on; an operating point of the whole loop does not converge (a ring and
    # latches at their metastable points)
    L.append(f"vvdd vdd 0 pwl(0 0 2n {vdd:g})")
    L.append("vvss vss 0 0")
    # REF: an ideal-edged source through a kit clock buffer (real source impedance, real edges)
    L.append("vrefsrc refsrc 0 pwl(" + pwl_clock(rises, vdd) + ")")
    L.append("xrefdrv refsrc vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4")
    # stimulus of the register port and reset (digital inputs of the logic only)
    L.append(f"vrst rstsrc 0 pwl(0 0 {rises[reset_cycles] - T_REF / 2:.6e} 0 "
             f"{rises[reset_cycles] - T_REF / 2 + T_EDGE:.6e} {vdd:g})")
    for name, word, width in (("we", we, 1), ("a", addr, 4), ("w", wdata, 8)):
        for b, pwl in zip(range(width - 1, -1, -1), pwl_bits(word, rises, width, vdd)):
            L.append(f"v{name}{b} {name}src{b} 0 pwl({pwl})")
    stim = ["rstsrc", "wesrc0"] + [f"asrc{b}" for b in range(3, -1, -1)] + [f"wsrc{b}" for b in range(7, -1, -1)]
    dstim = ["drst", "dwe"] + [f"da{b}" for b in range(3, -1, -1)] + [f"dw{b}" for b in range(7, -1, -1)]
    L.append(f"astim [{' '.join(stim)}] [{' '.join(dstim)}] a2d")
    L.append(f".model a2d adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={A2D_DELAY:g} "
             f"fall_delay={A2D_DELAY:g})")
    L.append(f".model d2a dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1e-15 "
             f"t_rise={D2A_EDGE:g} t_fall={D2A_EDGE:g})")
    douts = [f"d{n}" for n in band + fine] + ["dpd", "dlock", "dlol"] + [f"dr{b}" for b in range(7, -1, -1)]
    # plusargs carry no '=' (ngspice would read it as an expression); the trace goes to
    # loop_trace.txt in the folder that ngspice runs in
    args = f'sim_args=["{vvp}" "+trace" "+tau_ps{int(round(tau_ps))}"]'
    L.append(f'.model logic d_cosim simulation="ivlng" {args} delay={LOGIC_DELAY:g}')
    if behavioural:
        L.append("aref [ref ckv] [dref dckv] a2d")
        L.append(f"alogic [dref {' '.join(dstim)} dckv] [{' '.join(douts)}] logic")
    else:
        L.append(f"aref [ref {' '.join(tdc_r + cnt_r)}] [dref {' '.join('d' + n for n in tdc_r + cnt_r)}] a2d")
        L.append(f"alogic [dref {' '.join(dstim)} {' '.join('d' + n for n in tdc_r + cnt_r)}] [{' '.join(douts)}] logic")
    # the logic's outputs through kit buffers into the analog blocks
    outs = band + fine + ["pd"]
    L.append(f"aout [{' '.join('d' + n for n in outs)}] [{' '.join('l' + n for n in outs)}] d2a")
    for n in outs:
        L.append(f"xbuf_{n} l{n} vss vss vdd vdd {n} sky130_fd_sc_hd__buf_2")
    L.append("astat [dlock dlol] [lock lol] d2a")
    L.append("rlock lock 0 1meg")
    L.append("rlol lol 0 1meg")
    if behavioural:
        L.append(f"xdco pd 0 0 {' '.join(band)} {' '.join(fine)} ckv vdd vss behav_dco")
        L.append("cckv ckv 0 50f")
    else:
        L.append(f"xpll ref pd {' '.join(band)} {' '.join(fine)} {' '.join(tdc_r)} {' '.join(cnt_r)} "
                 "ckv clk_i clk_q clk_ib clk_qb vdd vss pll_analog")
        for n in ("clk_i", "clk_q", "clk_ib", "clk_qb"):
            L.append(f"cpad_{n} {n} 0 200f")   # pad and package load of each output, as the specification's 200 fF
        L.append(".ic v(xpll.xdco.n1)=0.7")   # a kick to the ring as it powers up
        # the analog inputs of the logic: flop input pins of the logic (kit dfrtp D pin about 2 fF)
        for n in tdc_r + cnt_r:
            L.append(f"cin_{n} {n} 0 2f")
    L.append(".control")
    L.append("set num_threads=1")
    # ngspice cuts the time-step tolerance trtol from 7 to 1 once XSPICE devices are in a
    # deck; the analog blocks are the same as in the block benches, which run at 7, and the
    # logic's events are placed exactly, so keep 7 (the first 10 ns of the tt deck, power-up, took
    # 22 s of analysis against 29 s with trtol 1, in two ngspice runs of that deck side by side)
    L.append("set xtrtol=7")
    L.append(f"save v(ref) v(ckv) v(lock)")
    L.append(f"tran {save_step:g} {t_stop:g} 0 {t_max:g} uic")
    L.append("wrdata waves.txt v(ref) v(ckv) v(lock)")
    L.append(".endc")
    L.append(".end")
    Path(path).write_text("\n".join(L) + "\n")
    return path
