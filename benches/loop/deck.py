"""Decks of the closed loop: the logic in ngspice's d_cosim (Icarus) with the
bench's digital stimulus beside it (loop_cosim.sv, loop_stim.sv), its outputs
through kit buffer cells into the analog blocks, REF from the stimulus through
a kit clock buffer.

The analog half comes in four kinds, every other line shared:
  behav  behav_dco.spice (the plan's DCO law) in ngspice, TDC, retime and counter
         as behavioural Verilog beside the logic (make loop-behav)
  a      the settling run: the DCO as a table of this corner's transistor DCO
         (table_dco, written here) at the preset's codes from time 0, the counter
         as behavioural Verilog, the TDC and retime on transistors, the I/Q path
         as its fitted load on ckv
  b      ten REF cycles started in lock: cells/pll_analog.spice, every block on
         transistors, from the preset's codes and node voltages (.ic); REF placed
         at the lock point from the period of the ring's last ckv edges
  full   cells/pll_analog.spice, the whole transistor loop (make loop-full),
         started as b is

Every register write of the benches is made in preset_writes, and every
hierarchical name of the logic that the trace reads is in TRACE_NAMES: the two
places that follow the logic's register map and its names.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import dcolib  # noqa: E402  (the benches' kit-cell copier)
import dcoview  # noqa: E402  (the DCO's code lines and compact view)


T_REF = 20e-9          # 50 MHz reference
T_EDGE = 100e-12       # REF source edges (then a kit clock buffer)
# Bridge and logic delays: every one set (XSPICE's default is 1 ns).
A2D_DELAY = 10e-12     # comparator decision into the logic's input flops
D2A_EDGE = 50e-12      # edge of the logic's output flop
LOGIC_DELAY = 200e-12  # clock to output of the synthesised registers (sky130hd dfrtp, about 0.3 ns at tt)
COSIM_DELAY = 1e-12    # d_cosim's own output delay: the delays above are set inside the wrapper
BURST_PS, T_BURST0_PS = 2000, 4000   # the register writes' REF burst (loop_stim.sv)

# codes a transistor run may visit, for the DCO's compact view: run B starts in lock and
# moves fine by a few LSB; the whole loop steps the band once or twice from its preset
VIEW_FINE_B = 32
VIEW_BANDS_FULL = 2
# the code lines in the order of loop_cosim's lbank and lfine ports (MSB first)
LINE_PORTS = ([f"rb{k}" for k in range(14, -1, -1)] + [f"cb{k}" for k in range(14, -1, -1)]
              + [f"fr{k}" for k in range(6, -1, -1)] + [f"fc{k}" for k in range(6, -1, -1)]
              + [f"fl{k}" for k in range(3, -1, -1)])

KIT_USED = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_4")

# ---- the logic's register map and names ---------------------------------------
# Old map (rtl/regs.sv before the rewrite): NORM = tau/T_dco in Q0.12, 12 bits;
# GAIN = shifts (left at reset); STEP 8 bits at 9. New map (the rewrite):
# NORM = tau/T_ref in Q0.16, GAIN = KF in 2^-20 of f per LSB, STEP 9 bits at 9 and 10.
REG_OLD = {"FCW": 0, "CTRL": 1, "GAIN": 2, "STATUS": 3, "BAND": 4, "FINE_L": 5, "FINE_H": 6,
           "NORM_L": 7, "NORM_H": 8, "STEP": 9}
REG_NEW = {"FCW": 0, "CTRL": 1, "GAIN": 2, "STATUS": 3, "BAND": 4, "FINE_L": 5, "FINE_H": 6,
           "NORM_L": 7, "NORM_H": 8, "STEP_L": 9, "STEP_H": 10}
CTRL_PD, CTRL_FREEZE, CTRL_TRACK, CTRL_GEAR, CTRL_START_OLD = 0x01, 0x02, 0x04, 0x08, 0x10
CTRL_START_NEW, CTRL_CLEAR_NEW = 0x10, 0x20

TRACE_NAMES = {
    # e in Q8 (1/256 DCO cycle), the sequencer's state, the word's edge position and count step
    # (count less FCW). The old logic forms pos and dq from the word combinationally (the trace
    # takes them as the edge reads the word); the new one registers them at that edge (the trace
    # takes them 1 ps after it: WORD_AFTER).
    "old": {"E": "u_logic.e", "STATE": "u_logic.state", "POS": "u_logic.pos", "DQ": "u_logic.dq"},
    "new": {"E": "(u_logic.e >>> 4)", "STATE": "u_logic.state", "POS": "u_logic.pos_q",
            "DQ": "($signed({1'b0, u_logic.dc}) - $signed({4'b0, u_logic.fcw}))", "WORD_AFTER": "1"},
}


# the first main-phase cycle in which the loop runs on its own words: the old logic presets at
# main edge 0 and restarts from the word at edge 1; the new one discards two words after the preset
RUN_CYCLE = {"old": 2, "new": 3}
# passes of run B's fine refine (loop_stim.sv): the table's mean gain, then the secant of the
# last two codes (the DAC's local gain differs from the table's mean)
REFINE_PASSES = 2
# REF cycles from the edge that samples a word to the trace row whose e and fine come from it:
# the old logic registers the code at the edge that reads the word; the rewrite (as of its
# working copy) registers the word once more (code from k + 2 1/2, the architecture, Logic)
CODE_LAG = {"old": 1, "new": 2}


def rtl_map(pkg=None):
    """'new' when the logic's package holds the rewrite's states (FCAL, NORM), else 'old'."""
    text = Path(pkg or ROOT / "rtl/pll_pkg.sv").read_text()
    return "new" if re.search(r"\bST_FCAL\b", text) else "old"


def kit_cells(out_dir, names=KIT_USED):
    """A run-time copy, in the run folder, of the kit standard cells that the decks use
    (dcolib's copier)."""
    return dcolib.kit_cells(out_dir, names, "kit_cells.spice")


def bus(name, width):
    """SPICE node names of a bus, MSB first (as the cells' ports)."""
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


def preset_writes(fcw, band, fine, tau_s, step_lsb, kappa=None, mapping=None, track=True):
    """The register writes of a bench's preset, in order, as (address, data):
    FCW, NORM (lo, hi), [GAIN], STEP, BAND, FINE (lo, hi), then CTRL = start | track
    (pd = 0), which starts the loop in TRACK from the preset.
    tau_s is the TDC's stage delay, kappa the DCO's fine gain (fraction of f per LSB),
    step_lsb the band step in fine LSBs. mapping: 'old' or 'new' (default: rtl_map())."""
    mapping = mapping or rtl_map()
    if not 12 <= fcw <= 24:
        raise ValueError(f"FCW {fcw} outside 12..24")
    if not (0 <= band <= 255 and 0 <= fine <= 1023 and 0 < tau_s < 200e-12 and step_lsb >= 0):
        raise ValueError(f"preset out of range: band {band} fine {fine} tau {tau_s} step {step_lsb}")
    track_bit = CTRL_TRACK if track else 0
    if mapping == "old":
        norm = int(round(4096 * tau_s * fcw / T_REF))           # tau/T_dco, Q0.12
        if not 0 < norm < 4096:
            raise ValueError(f"NORM {norm} outside 12 bits")
        r = REG_OLD
        return [(r["FCW"], fcw), (r["NORM_L"], norm & 0xFF), (r["NORM_H"], norm >> 8),
                (r["STEP"], min(255, int(round(step_lsb)))), (r["BAND"], band),
                (r["FINE_L"], fine & 0xFF), (r["FINE_H"], fine >> 8),
                (r["CTRL"], CTRL_START_OLD | track_bit)]
    if mapping != "new":
        raise ValueError(f"unknown register map {mapping!r}")
    if kappa is None or not 0 < kappa < 1e-3:
        raise ValueError(f"the new map's GAIN needs the fine gain, got {kappa}")
    norm = int(round(65536 * tau_s / T_REF))                   # tau/T_ref, Q0.16
    gain = int(round(kappa * 2 ** 20))                         # KF, 2^-20 of f per LSB
    step = min(511, int(round(step_lsb)))
    if not (0 < norm < 65536 and 0 < gain < 256):
        raise ValueError(f"NORM {norm} or GAIN {gain} out of range")
    r = REG_NEW
    return [(r["FCW"], fcw), (r["NORM_L"], norm & 0xFF), (r["NORM_H"], norm >> 8), (r["GAIN"], gain),
            (r["STEP_L"], step & 0xFF), (r["STEP_H"], step >> 8), (r["BAND"], band),
            (r["FINE_L"], fine & 0xFF), (r["FINE_H"], fine >> 8), (r["CTRL"], CTRL_START_NEW | track_bit)]


def view_codes(kind, preset_codes):
    """The (band, fine) codes that a transistor run of this kind may visit from its preset."""
    band, fine = preset_codes
    if kind == "b":
        return dcoview.codes_window(band, fine - VIEW_FINE_B, fine + VIEW_FINE_B)
    if kind == "full":
        bands = [b for b in range(band - VIEW_BANDS_FULL, band + VIEW_BANDS_FULL + 1) if 0 <= b <= 255]
        return dcoview.codes_window(band, 0, 1023, bands=bands)
    raise ValueError(f"no transistor DCO in a run of kind {kind}")


def view_check(folder, bands, fines):
    """Raises when a run's codes (trace columns band and fine) left the codes of the DCO's
    compact view that its deck was written with (dco_view.txt in its folder)."""
    path = Path(folder) / "dco_view.txt"
    if not path.is_file():
        raise FileNotFoundError(f"no {path}")
    held = {tuple(int(x) for x in ln.split()) for ln in path.read_text().split("\n") if ln.strip()}
    left = sorted({(int(b), int(f)) for b, f in zip(bands, fines)} - held)
    if left:
        raise ValueError(f"{folder}: the run reached codes outside its DCO view, e.g. band {left[0][0]} "
                         f"fine {left[0][1]} ({len(left)} codes)")


def still_lines(codes):
    """Code lines whose level is the same at every one of the codes."""
    levels = dcoview.line_levels(codes)
    return {n for n, v in levels.items() if len(v) == 1}


def ref_edges(n_cycles, shift_cycle, shift_s, t0=5e-9):
    """Rising-edge times of REF: period T_REF, every edge from shift_cycle on delayed by shift_s."""
    return [t0 + k * T_REF + (shift_s if k >= shift_cycle else 0.0) for k in range(n_cycles)]


def pwl_clock(rises, vdd):
    """PWL points of a clock with the given rising edges, high for half a REF period."""
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t, 0.0), (t + T_EDGE, vdd), (t + T_REF / 2, vdd), (t + T_REF / 2 + T_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def state_code(name, pkg=None):
    """A state code of the sequencer, read from the logic's package (rtl/pll_pkg.sv)."""
    text = Path(pkg or ROOT / "rtl/pll_pkg.sv").read_text()
    m = re.search(rf"\b{name}\s*=\s*\d+'d(\d+)", text)
    if not m:
        raise ValueError(f"no state {name} in rtl/pll_pkg.sv")
    return int(m.group(1))


def schedule(writes, hold_s, ncyc, hold2_s=None):
    """Times of the stimulus (loop_stim.sv): the main phase's start, and the latest time
    the main phase's last REF cycle can end (the first edge may move by one ckv period
    when aligned: 1.7 ns covers the slowest DCO band in use). hold2_s: the refine step's
    second burst and hold (None: no refine)."""
    n_burst = len(writes) + 3
    t_main = (T_BURST0_PS + n_burst * BURST_PS) * 1e-12 + hold_s
    if hold2_s is not None:
        t_main += REFINE_PASSES * (n_burst * BURST_PS * 1e-12 + hold2_s)
    return t_main, t_main + T_REF / 2 + 1.7e-9 + ncyc * T_REF


def build_vvp(out_dir, kind, mapping=None):
    """Compile the RTL with the bench wrapper for Icarus; returns the .vvp path."""
    mapping = mapping or rtl_map()
    rtl = sorted((ROOT / "rtl").glob("*.sv"), key=lambda p: (not p.name.endswith("_pkg.sv"), p.name))
    if not rtl:
        raise FileNotFoundError("no RTL in rtl/")
    files = [str(p) for p in rtl] + [str(HERE / "loop_stim.sv"), str(HERE / "loop_cosim.sv")]
    defs = [f"-D{'LOOP_TRACE' if k == 'WORD_AFTER' else 'PLL_TRACE'}_{k}={v}" for k, v in TRACE_NAMES[mapping].items()]
    if mapping == "new":
        defs.append("-DLOOP_LOGIC_NEGEDGE")
    if kind == "behav":
        files.append(str(HERE / "behav_tdc_counter.sv"))
        defs.append("-DLOOP_BEHAV_TDC")
    elif kind == "a":
        files.append(str(HERE / "behav_counter.sv"))
        defs += ["-DLOOP_BEHAV_CNT", "-DLOOP_PRESET_CODES"]
    elif kind in ("b", "full"):
        defs.append("-DLOOP_PRESET_CODES")
    vvp = Path(out_dir) / f"loop_cosim_{kind}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "loop_cosim", "-o", str(vvp)] + defs + files, check=True)
    return vvp


def table_dco(path, table, duty):
    """The settling run's DCO: a subcircuit whose frequency is this corner's measured
    table, {band: {fine: f_hz}}, linear in the fine code between measured codes (a band
    outside the table takes the nearest one), and whose duty is the measured one.
    Ports: pd band7..0 fine9..0 ckvs vdd vss; ckvs is the oscillator's output, for a
    kit buffer to drive ckv. The oscillator integrates its frequency into a phase (in
    cycles) and squares up its sine with tanh at the measured duty: a digital
    oscillator's ramp corners are time-step breakpoints (this form and the code lines
    without kit buffers took a sixth off run A's CPU, 25 ns of deck a at tt)."""
    bands = sorted(table)
    if not bands or not 0.3 < duty < 0.7:
        raise ValueError(f"no table, or duty {duty} out of range")
    def pwl(b):
        pts = sorted(table[b].items())
        return "pwl(v(fcode), " + ", ".join(f"{c}, {f / 1e9:.9f}" for c, f in pts) + ")"
    expr = pwl(bands[-1])
    for b in reversed(bands[:-1]):
        expr = f"(v(bcode) < {b + 0.5}) ? {pwl(b)} : ({expr})"
    bits = lambda name, n: " + ".join(f"{1 << i}*u(v({name}{i})-{{vdd/2}})" for i in range(n))
    L = ["* table_dco: the settling run's DCO, the transistor DCO measured at this corner",
         "* (bias and dco through the corner's netlist): frequency per band, linear in the",
         "* fine code between the measured codes; duty as measured. Written by the loop bench.",
         ".subckt table_dco pd " + " ".join(bus("band", 8)) + " " + " ".join(bus("fine", 10)) + " ckvs vdd vss",
         f"bband bcode vss v = {bits('band', 8)}",
         f"bfine fcode vss v = {bits('fine', 10)}",
         "bfreq fghz vss v = u(v(pd)-{vdd/2})*0.01 + (1-u(v(pd)-{vdd/2})) * (" + expr + ")",
         "gphi 0 phi value = {v(fghz)*1e-3}  $ 1 mA a GHz into 1 pF: v(phi) in cycles",
         "cphi phi 0 1p",
         # high while sin(2 pi phi) > cos(pi duty); 40 ps edges at 1.2 GHz
         f"bosc ckvs vss v = {{vdd}}/2*(1+tanh(6*(sin(6.283185307*v(phi)) - {math.cos(math.pi * duty):.6f})))",
         ".ends table_dco"]
    Path(path).write_text("\n".join(L) + "\n")
    return path


def write_deck(path, *, kind, header, netlist, vvp, writes, hold_s, ncyc, step_k, step_s, vdd,
               tau_ps=38, align=None, refine=None, fit=None, dco_table=None, save=(), t_max=15e-12,
               preset_codes=None, ic=None, hold=None, align_edges=64, tail_s=None):
    """Write a loop deck. writes: register (addr, data) pairs for the stimulus (regs.txt);
    hold_s: REF held high after the writes; ncyc REF cycles from then, REF delayed by
    step_s from cycle step_k on; align: place the first one this fraction of a ckv period
    after a ckv rising edge (at the nodes; None: where the hold ends), the period taken
    from the last align_edges (2 to 64) ckv edges.
    fit (kind a): dict of the stand-ins' fitted loads and delays; dco_table (kind a):
    path of the table_dco subcircuit. save: extra node voltages for waves_extra.txt.
    preset_codes (kinds a, b and full): (band, fine) that the analog half sees from time 0 until the
    preset's burst ends (loop_cosim.sv, LOOP_PRESET_CODES); ic (kind b): {node: volts} of
    the slow nodes, settled at those codes by a pre-run: the supply is then on from time 0
    and the run starts from the operating point with those nodes held (.ic, no uic).
    refine: dict(f_target, kappa, hold2_s): after the hold the stimulus moves the FINE preset
    to the code for f_target from the DCO's measured frequency and writes the preset again.
    hold: dict(n, from_k, window): the run ends at a trace row with lock high after n
    consecutive rows from cycle from_k on with |e| under window (cycles); ncyc caps it.
    tail_s: done from the last REF fall (None: half a REF cycle, so that the last cycle
    is whole in the waveform).
    Returns t_stop, the cap's."""
    if not 2 <= int(align_edges) <= 64:
        raise ValueError(f"align_edges {align_edges} outside 2..64")
    out = Path(path).parent
    (out / "regs.txt").write_text("".join(f"{a} {d}\n" for a, d in writes))
    t_main, t_stop = schedule(writes, hold_s, ncyc, refine["hold2_s"] if refine else None)
    band, fine = bus("band", 8), bus("fine", 10)
    tdc_r, cnt_r, cnt = bus("tdc_r", 32), bus("cnt_r", 8), bus("cnt", 8)
    transistors = kind in ("b", "full")
    L = [f"closed loop of the clock generator ({kind}): logic in d_cosim, " +
         {"behav": "behavioural DCO, TDC, retime and counter",
          "a": "table DCO and behavioural counter, TDC and retime on transistors",
          "b": "every analog block on transistors, started in lock",
          "full": "every analog block on transistors"}[kind]]
    L.append(f".include {header}")
    codes = view_codes(kind, preset_codes) if kind in ("b", "full") else None
    if codes:
        netlist, _ = dcoview.write(netlist, codes, out / "dco_view.spice")
        (out / "dco_view.txt").write_text("".join(f"{b} {f}\n" for b, f in codes))
    if kind != "behav":
        L.append(f".include {netlist}")
    if transistors:
        L.append(f".include {ROOT / 'cells/pll_analog.spice'}")
    elif kind == "behav":
        L.append(f".include {HERE / 'behav_dco.spice'}")
    else:
        L.append(f".include {dco_table}")
    L.append(f".include {kit_cells(out)}")
    L.append(".option method=trap klu")
    # started in lock (ic): the supply is on and the operating point is solved with the
    # slow nodes held at their settled values (as the power bench does); else power-up:
    # the supply ramps in 2 ns and the transient starts from rest (uic), as
    # at power-on; an operating point of the whole loop does not converge (a ring and
    # latches at their metastable points)
    L.append(f"vvdd vdd 0 {vdd:g}" if ic else f"vvdd vdd 0 pwl(0 0 2n {vdd:g})")
    L.append("vvss vss 0 0")
    L.append(f".model a2d adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={A2D_DELAY:g} "
             f"fall_delay={A2D_DELAY:g})")
    L.append(f".model d2a dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1e-15 "
             f"t_rise={D2A_EDGE:g} t_fall={D2A_EDGE:g})")
    L.append(f".model d2aref dac_bridge(out_low=0 out_high={vdd:g} out_undef=0 input_load=1e-15 "
             f"t_rise={T_EDGE:g} t_fall={T_EDGE:g})")
    # REF: the stimulus's source through a kit clock buffer (real source impedance, real edges)
    L.append("aref_src [dref_src] [refsrc] d2aref")
    L.append("xrefdrv refsrc vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4")
    douts = [f"d{n}" for n in band + fine] + ["dpd", "dlock", "dlol"] + [f"dr{b}" for b in range(7, -1, -1)]
    auxs = ["ddone", "dref_src"] + [f"dc{n}" for n in cnt] + [f"d{n}" for n in LINE_PORTS]
    ckr = "ckr" if kind == "a" else "0"
    L.append(f"aclk [ref ckv {ckr}] [dref dckv dckr] a2d")
    if kind == "behav":
        ins = ["0"] * 40
        L.append(f"ain [{' '.join(ins)}] [{' '.join(f'dz{i}' for i in range(40))}] a2d")
        dins = [f"dz{i}" for i in range(40)]
    else:
        L.append(f"ain [{' '.join(tdc_r + cnt_r)}] [{' '.join('d' + n for n in tdc_r + cnt_r)}] a2d")
        dins = ["d" + n for n in tdc_r + cnt_r]
    plus = [f"+logic_delay_ps{int(round(LOGIC_DELAY * 1e12))}", f"+tau_ps{int(round(tau_ps))}",
            f"+t_burst0{T_BURST0_PS}", f"+burst_ps{BURST_PS}", f"+hold_ps{int(round(hold_s * 1e12))}",
            f"+t_ref{int(round(T_REF * 1e12))}", f"+ncyc{ncyc}", f"+step_k{step_k}",
            f"+step_ps{int(round(step_s * 1e12))}", f"+align{0 if align is None else 1}",
            f"+align_milli{int(round(1000 * (align or 0.0))) % 1000}", f"+align_edges{int(align_edges)}"]
    if refine:
        regs = REG_NEW if rtl_map() == "new" else REG_OLD
        plus += [f"+refine{REFINE_PASSES}", f"+f_target_khz{int(round(refine['f_target'] / 1e3))}",
                 f"+kappa_ppb{int(round(refine['kappa'] * 1e9))}", f"+hold2_ps{int(round(refine['hold2_s'] * 1e12))}",
                 f"+fine_l_addr{regs['FINE_L']}", f"+fine_h_addr{regs['FINE_H']}"]
    if tail_s is not None:
        plus.append(f"+tail_ps{int(round(tail_s * 1e12))}")
    if preset_codes:
        plus += [f"+pre_band{int(preset_codes[0])}", f"+pre_fine{int(preset_codes[1])}"]
    if hold:
        plus += [f"+hold_n{int(hold['n'])}", f"+hold_from{int(hold['from_k'])}",
                 f"+hold_win_u16{int(round(hold['window'] * 65536))}"]
    if kind == "a":
        plus.append(f"+cnt_delay_ps{max(0, int(round((fit['cnt_delay_s'] - COSIM_DELAY) * 1e12)))}")
    # plusargs carry no '=' (ngspice would read it as an expression); the trace goes to
    # loop_trace.txt in the folder that ngspice runs in. ngspice lower-cases the model
    # line, sim_args too: the .vvp goes by its bare name, beside the deck
    vvp, here = Path(vvp), Path(path).parent
    if vvp.exists() and vvp.resolve() != (here / vvp.name).resolve():
        shutil.copy2(vvp, here / vvp.name)
    if vvp.name != vvp.name.lower():
        raise ValueError(f"write_deck: {vvp.name} has capitals, which ngspice would lower")
    args = " ".join(f'"{p}"' for p in [vvp.name, "+trace"] + plus)
    L.append(f'.model logic d_cosim simulation="ivlng" sim_args=[{args}] delay={COSIM_DELAY:g}')
    # one input list (tdc, cnt, clk) and one output list (dout, aux), filling the ports in order
    L.append(f"alogic [{' '.join(dins)} dref dckv dckr] [{' '.join(douts + auxs)}] logic")
    # the logic's outputs into the analog blocks: the table and behavioural DCOs read the
    # band and fine levels straight from the bridge; the transistor DCO takes the code lines
    # that move in the run through kit buffers, and a still line from its level through a
    # driver's resistance (it drives decode gates only; the run fails if the logic moved
    # it: view_check)
    if kind in ("b", "full"):
        still = still_lines(codes)
        level = dcoview.code_lines(*codes[0])
        outs = [n for n in LINE_PORTS if n not in still] + ["pd"]
        L.append(f"aout [{' '.join('d' + n for n in outs)}] [{' '.join('l' + n for n in outs)}] d2a")
        for n in outs:
            L.append(f"xbuf_{n} l{n} vss vss vdd vdd {n} sky130_fd_sc_hd__buf_2")
        for n in (n for n in LINE_PORTS if n in still):
            L.append(f"vline_{n} sline_{n} 0 {vdd * level[n]:g}")
            L.append(f"rline_{n} sline_{n} {n} {dcolib.CODE_R:g}   $ a held output's resistance, as the DCO bench's")
    else:
        outs = band + fine + ["pd"]
        L.append(f"aout [{' '.join('d' + n for n in outs)}] [{' '.join(outs)}] d2a")
    L.append("astat [dlock dlol ddone] [lock lol done] d2a")
    L.append("rlock lock 0 1meg")
    L.append("rlol lol 0 1meg")
    L.append("rdone done 0 1meg")
    if kind == "behav":
        L.append(f"xdco pd 0 0 {' '.join(band)} {' '.join(fine)} ckv vdd vss behav_dco")
        L.append("cckv ckv 0 50f")
    elif kind == "a":
        L.append(f"xdco pd {' '.join(band)} {' '.join(fine)} ckvs vdd vss table_dco")
        # the oscillator's output through a kit inverter pair: a real driver's impedance and edges
        L.append("xckdrv1 ckvs vss vss vdd vdd ckvm sky130_fd_sc_hd__inv_4")
        L.append("xckdrv2 ckvm vss vss vdd vdd ckv sky130_fd_sc_hd__inv_4")
        L.append("cw_ckv ckv vss 10f        $ wire estimate, as in pll_analog: 70 um of ckv spine")
        L.append(f"c_cnt_ckv ckv vss {fit['c_cnt_ckv_f']:.4g} $ the counter's ckv pin, fitted at this corner")
        L.append(f"c_iq_ckv ckv vss {fit['c_iq_ckv_f']:.4g}  $ the I/Q path (ckbuf, div2iq, outbuf into 200 fF) on ckv, fitted")
        L.append(f"xtdc ref ckv {' '.join(tdc_r)} {' '.join(cnt)} {' '.join(cnt_r)} vdd vss tdc")
        L.append("xretime ref ckv ckr vdd vss retime")
        L.append("cw_ckr ckr vss 3f         $ wire estimate: 20 um retime-to-counter")
        L.append(f"c_cnt_ckr ckr vss {fit['c_cnt_ckr_f']:.4g} $ the counter's ckr pin, fitted at this corner")
        # the counter stand-in's outputs through kit buffers, with the wire to the TDC
        L.append(f"acnt [{' '.join('dc' + n for n in cnt)}] [{' '.join('l' + n for n in cnt)}] d2a")
        for n in cnt:
            L.append(f"xbuf_{n} l{n} vss vss vdd vdd {n} sky130_fd_sc_hd__buf_2")
            L.append(f"cw_{n} {n} vss 3f   $ wire estimate: 20 um counter-to-TDC")
    else:
        L.append(f"xpll ref pd {' '.join(dcoview.LINES)} {' '.join(tdc_r)} {' '.join(cnt_r)} "
                 "ckv clk_i clk_q clk_ib clk_qb vdd vss pll_analog")
        for n in ("clk_i", "clk_q", "clk_ib", "clk_qb"):
            L.append(f"cpad_{n} {n} 0 200f")   # pad and package load of each output, as the specification's 200 fF
        # a kick to the ring as it powers up (or as the operating point is let go)
        L.append(".ic v(xpll.xdco.n1)=0.7" + "".join(f" v({n})={v:.5f}" for n, v in (ic or {}).items()))
        # the moving code lines at the preset's levels in the operating point: the bridges'
        # outputs start low and reach the preset a few buffer delays after time 0, and lines
        # low there kicked the DAC's and the bank's bias lines, which then crept for 100 ns
        # (run B at tt, +0.3 % from 2 to 50 ns at a fixed code)
        if ic:
            pre = dcoview.code_lines(*preset_codes)
            L.append(".ic" + "".join(f" v({n})={vdd * pre[n]:g}" for n in dcoview.LINES if n not in still))
    if kind != "behav":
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
    L.append("save v(ref) v(ckv) v(lock) v(done) " + " ".join(f"v({n})" for n in save))
    # the stimulus's end (done) stops the run before t_stop; above out_undef (vdd/2)
    L.append(f"stop when v(done) > {0.75 * vdd:g}")
    L.append(f"tran 5p {t_stop:.6e} 0 {t_max:g}" + ("" if ic else " uic"))
    L.append("wrdata waves.txt v(ref) v(ckv) v(lock)")
    if save:
        L.append("wrdata waves_extra.txt " + " ".join(f"v({n})" for n in save))
    L.append(".endc")
    L.append(".end")
    Path(path).write_text("\n".join(L) + "\n")
    return t_stop
