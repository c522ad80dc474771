# mosstrobeclock

Quadrature clock generator for the DRAM interface of a memory controller: an
all-digital PLL on SKY130 (1.8 V ± 5 %, -40 to 125 °C). A 50 MHz reference and
an integer control word FCW = 12 to 24 set a ring DCO to 0.6 to 1.2 GHz; a
master-slave divide-by-two gives four phases (I, Q, IB, QB) at 300 to 600 MHz,
so that the strobe sits a quarter cycle from the data clock at every DDR rate.

The DCO is tuned in two cascaded loops. The fast fine loop (TDC, PI filter,
10-bit current DAC) alone sets the dynamics and the noise; a slow coarse loop
runs beside it all the time and steps the 8-bit MIM bank whenever the fine code
leaves the middle of its range, taking the learned size of that band step off
the filter's integrator at the same edge, so that process, supply and
temperature never saturate the fine code.

This is the first end-to-end cut: every analog block is a first-cut
transistor subcircuit, the logic that acts in the loop is synthesisable
SystemVerilog, and the whole loop locks in ngspice at the typical corner. The
start-up search, the loop model, the noise budget, the layout and the logic's
flow are not built yet; `signoff/pending` lists every part and row still open.

## Block diagram

```
             +------------------------------- logic (SV, clocked by REF) -------------------+
             |  regs  seq  coarse tracking (band)  phase det  PI filter (fine)  lock det     |
             +--^-----------------^----------------^---------------|band[7:0] |fine[9:0]----+
                |cnt_r[7:0]       |tdc_r[31:0]     |  kit buffers  v          v
 REF 50 MHz --+-|-----------------|---> TDC: gated 32-tap line, sense-amplifier samplers on REF,
              | |                 |          ^ ckv       resolve rank on REF's falling edge
              | +-- counter (TSPC, sampled on CKR) <-- ckv        bias (res_high_po) --> DCO
              +---> retime: REF by a rising then a falling        ring 3 stages, MIM bank, fine DAC
                    ckv flop = CKR                                 | ckv
         ckbuf: matched CK/CKB + duty correction --> div2iq (master I/IB, slave Q/QB) --> outbuf x4 --> 200 fF each
```

One block a file in `cells/` (hand-written SPICE on the kit's devices, with
the reason for each size beside it); `cells/pll_analog.spice` wires them. The
logic is in `rtl/`, one module a file.

## Results

RESULTS_TABLE

## Sign-off

The project needs the machine's sign-off tool, `signoff`. It runs every bench
of `signoff/pll.toml` at the corners tt, ss_hot and ff_cold and holds each
figure to the locked limits of the specification (`signoff/pll.limits.toml`,
an exact copy of the locked file) and to the project's own rows. Its last line
is the verdict: only **SIGNOFF PASS** is signed off. The project stands at
SIGNOFF OPEN: everything that fails is on the pending list, `signoff/pending`.

## Commands

The main job, the closed loop on transistors at the typical corner (the RTL in
ngspice's `d_cosim`, every analog block as transistors), then the result table
and the pending list:

    make loop

The project's tests (measuring scripts against signals with known answers, and
the logic's Icarus benches and reset test):

    make test

Also: `make loop-behav` (the same loop on behavioural DCO, TDC, retime and
counter, a few minutes), `make signoff` (the whole sign-off, as CI runs it),
`make rtl-check` (Icarus, Verilator lint, Yosys synthesis with no latch),
`make plots`. `.ci/run` installs what the project uses, builds, runs
`signoff run` on every configuration in `signoff/`, prints the pending list and
runs `make test`.

Tools, all on the machine: signoff, ngspice 45 (with `d_cosim` and Icarus's
`ivlng`), Icarus Verilog, Verilator, Yosys (with `read_slang`), OpenSTA, and the
sky130A kit under `$PDK_ROOT`; Python 3 with numpy, pytest and matplotlib.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | bias, dco, tdc, retime, counter, ckbuf, div2iq, outbuf; `pll_analog.spice` wires them |
| `rtl/` | `pll_logic` and its modules: regs, seq, tdc_decode, tdc_norm, phase_det, pi_filter, coarse_loop, lock_det |
| `benches/` | command benches and their measuring scripts; `benches/loop/` the closed loop (decks, the d_cosim wrapper, behavioural stand-ins, preset choice) |
| `signoff/` | `pll.toml` (includes the locked limits and one fragment a block in `parts/`), `pending` |
| `tests/` | pytest tests of the measuring scripts (`tests/cases/` their inputs), the logic's benches in `tests/rtl/` |
| `flow/` | the logic's power from Yosys and OpenSTA |
| `docs/` | review table, failure notes, plots |
| `doc/` | cases of the second review of the plan |
| `tools/` | `table.py`, which prints the last run's table and the pending list |
