# mosstrobeclock

Quadrature clock generator for the DRAM interface of a memory controller: an
all-digital PLL on SKY130 (1.8 V ± 5 %, -40 to 125 °C). A 50 MHz reference and
an integer control word FCW = 12 to 24 set a ring DCO to 0.6 to 1.2 GHz; a
master-slave divide-by-two gives four phases (I, Q, IB, QB) at 300 to 600 MHz,
so that the strobe sits a quarter cycle from the data clock at every DDR rate.

The DCO is tuned in two cascaded loops. The fast fine loop (TDC, PI filter,
10-bit segmented current DAC) alone sets the dynamics and the noise; a slow
coarse loop runs beside it all the time and steps the thermometric MIM bank
(255 identical units, one a band step) whenever the fine code
leaves the middle of its range, taking the learned size of that band step off
the filter's integrator at the same edge, so that process, supply and
temperature never saturate the fine code.

Every analog block is a transistor subcircuit on the kit (schematic with
estimated wire loads; no block is drawn yet). The logic, synthesisable
SystemVerilog clocked on REF's falling edge, starts the loop cold and calibrates
it: a bias check after pd falls, the TDC's normalisation in the fastest band, a
binary search on the band by edge counts, the fine gain and the band step
measured (so the loop gain, and so the bandwidth, stays put over corners), then
acquisition in a 1.5x gear and tracking, with loss of lock, pd and FCW writes
handled. A real-number model of the DCO, TDC, counter and retime, fitted to
block runs at each corner, closes the loop around that RTL for cold start,
bandwidth and temperature ramps; a noise budget and a reference-spur estimate
stand beside it. The closed loop runs in ngspice on the specification's two-run
route (a settling run on the corner's measured DCO with TDC and retime on
transistors, and ten REF cycles with every block on transistors). The layout,
the DCO's own phase noise and the logic's routed flow are not built yet;
`signoff/pending` lists every part and row still open.

The DCO (`cells/dco_therm.spice`): a three-stage current-fed ring; a bank
of 255 identical units in a 16 x 16 array, each a MIM under its own switch
and row-and-column decode, every plate with a DC path; a fine DAC of 63
thermometer cells of 16 LSB beside four binary bits. The logic drives its row,
column and segment lines from its registers. Transient benches run its
compact view (`benches/dcoview.py`: units whose lines hold still in a run
merged by level), mismatch benches the whole cell.

## Block diagram

```
             +-------------------- logic (SV, clocked by REF's falling edge) ---------------+
             |  regs  seq  norm  search  fine-gain cal  phase det  PI filter  coarse  lock  |
             +--^-----------------^----------------^------------|bank rb,cb |DAC fr,fc,fl-+
                |cnt_r[7:0]       |tdc_r[31:0]     |  kit buffers  v 30 lines   v 18 lines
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

Unless a row says otherwise, every figure below comes from one run: the
sign-off of `.ci/run` on a clean clone of commit a344fba on this machine,
2026-12-22, with nothing else running (`signoff run signoff/pll.toml`; run
folders `build/signoff/pll/spec/BENCH/CORNER`).
Block figures are **schematic** (transistor subcircuits with estimated wire
loads; nothing is extracted, no block is drawn yet); the rows marked *model*
come from the loop model fitted to schematic block runs at the same corner; the
closed-loop rows come from the two-run route (run A: the DCO as the corner's
measured table and the counter fitted to its bench, TDC and retime on
transistors; run B: every analog block on transistors, started from its
preset's codes and node voltages).
Corners: tt (1.8 V, 27 °C), ss_hot
(1.71 V, 125 °C, res and cap high), ff_cold (1.89 V, -40 °C, res and cap low).

| row (limit) | tt | ss_hot | ff_cold | state |
|---|---|---|---|---|
| lock_typical and lock_corners: loop.locked (= 1: A locks and holds, B counts right every cycle with a first correction of the right sign) | 1 | 1 | 1 | met |
| run A: lock cycle (REF step +0.3 cycle at cycle 8; the run ends 5 cycles after lock) / band steps of the coarse loop (project row >= 1) / phase drift over the last 16 cycles, cycles / e against the waveform's phase, cycles (one TDC step) / largest e after lock, cycles (the logic's lock window) | 32 / 1 / 0.047 / 0.038 (0.049) / 0.055 (0.147) | 31 / 1 / 0.070 / 0.050 (0.064) / 0.117 (0.190) | 33 / 1 / 0.052 / 0.028 (0.039) / 0.074 (0.125) | met |
| run B: count errors / first correction right / start frequency error from one pre-run of B's own deck and the table's curve, ppm (LSB; one LSB aimed at) | 0 / 1 / -179 (-1.18) | 0 / 1 / -112 (-0.90) | 0 / 1 / -52 (-0.37) | met; start at tt pending |
| lock_time, *model*: cold start to lock, worst FCW 12 to 24 (<= 5 us) | 3.90 (FCW 15) | 3.94 (FCW 15) | 4.02 (FCW 16) | met |
| bandwidth, *model*: -3 dB of the closed-loop phase transfer (the linear loop as built fitted to the RTL loop's steps), FCW 12 and 24 (1 to 3 MHz) | 1.490, 2.043 | 1.689, 1.516 | 1.623, 1.718 | met |
| track_lock, *model*: lock held through -40 -> 125 -> -40 C in 2 ms, FCW 12 and 24 | 0 | 0 | 0 | pending |
| track_fine, *model*: fine code's largest distance from mid-range (<= 25 %); frozen band beside it | 20.3; frozen 50 | 22.7; frozen 50 | 43.9; frozen 50 | pending (ff_cold) |
| model assertions (project row): pole radius (<= 0.95, delay 3 cycles as built) / step inside 1/e within 25 cycles / ramp residual at band steps (<= 1.5 MHz) | 0.9455 / 10 to 11 / 7.2 MHz | 0.9455 / 9 to 11 / 10.6 MHz | 0.9455 / 10 to 11 / 6.8 MHz | pending (residual) |
| noise_budget_case, *model*: published case (3.15 to 3.17 MHz) | 3.162 | | | met |
| ref_spur, *model* from a transistor run (`make spur`, outside CI; run `benches/spur/spur.toml` at tt on commit a5ff33f) (<= -35 dBc) | -19.1 (f_ref/2 tone -43.9) | | | pending |
| random_jitter | not printed: the DCO's device noise comes with the drawn DCO | | | pending |
| model_agreement: the model against runs A and B on the same +0.3-cycle step from each run's own state (writes, starts, e at cycle 0, step cycle; B's start frequency), rms difference over the step (<= 20 %) | 7.12 (B; A 5.34) | 15.53 (B; A 10.13) | 5.19 (A; B 1.91) | met |
| dco_fmin / dco_fmax (<= 0.6 / >= 1.2 GHz) | 0.388 / 2.349 | 0.313 / 2.055 | 0.506 / 2.714 | met |
| dco_band_step (<= 0.5; project row <= 0.25) / non-monotonic steps (project row 0) | 0.146 / 0 | 0.185 / 2 | 0.136 / 0 | pending (ss_hot monotonic) |
| bank carries (band 2^k - 1 to 2^k at fine 0 and 1023) that do not lower f (project row 0); bank bench, runs of this tree in a copy | 0 | 2 (into bands 8 and 32 at fine 1023: +0.364, +0.119 %) | 0 | pending (ss_hot) |
| dco_duty (46 to 54 %), settled sweep | 48.7 to 49.8 | 49.7 to 50.8 | 47.6 to 48.7 | met |
| DCO table's code for 1.2 GHz against its target (project row <= 1 LSB) / drift after the start, ppm | 1.73 / 843 | 4.52 / 1650 | 1.17 / 573 | pending |
| DCO settling to 1 LSB after a 512-LSB fine write / a band write, ns | 45.1 / 11.1 | 47.2 / 26.0 | 43.3 / 7.6 | printed |
| fine gain, ppm/LSB (87.5 to 162.5) / LSB at 1.2 GHz (<= 200 kHz) | 134 to 148 / 175 | 109 to 139 / 167 | 138 to 151 / 178 | met |
| iq_spacing at 600 MHz, input duty 46 and 54 % (85 to 95 deg); 20 mismatch runs at tt: 89.47 to 91.59 | 90.37 to 90.41 | 90.55 to 90.61 | 89.99 to 90.31 | met |
| iq_duty (47 to 53 %); mismatch runs at tt: 48.60 to 49.21 | 48.87 to 48.89 | 50.51 to 50.53 | 48.39 to 48.42 | met |
| power_typ at 1.2 GHz, outputs into 200 fF (<= 22 mW): analog 7.59 + logic 4.82 (OpenSTA, stated activity; the logic's 48 code-line registers in) | 12.41 | | | met |
| TDC stage delay (29 to 60 ps) / decode error (<= 1 stage) / power (<= 1.5 mW) | 40.4 / 0.78 / 1.00 | 52.1 / 0.51 / 0.95 | 32.3 / 0.58 / 1.08 | met |
| hand-over: count boundary less the TDC's zero (project row within 0.25 T) / largest step error of count + fraction (project row <= 1.5 stages) | +0.016 T / 21.1 | -0.016 T / 15.6 | +0.015 T / 26.1 | pending (step) |
| counter: count errors / highest frequency counted right over 1.25 x the corner's DCO top (>= 1) | 0 / 1.10 | 0 / 1.05 | 0 / 1.10 | met |
| retime capture phase: REF phase at which CKR moves to the next ckv edge, against ckv's rise (project row within 0.25 T); retime bench, runs of this tree in a copy | -0.093 T | -0.138 T | -0.092 T | met |
| ckbuf: CK duty for input 46 / 54 % (49 to 51 %), skew (<= 2 ps) | 50.09 / 50.15, 0.87 | 50.03 / 50.15, 1.66 | 50.13 / 50.32, 1.69 | met |
| outbuf: edge into 200 fF (<= 150 ps); I-to-Q mismatch 3 sigma of 20 samples, rising / falling (<= 4 ps) | 95; 5.44 / 3.72 | 110 | 81 | pending (rising) |
| bias: settling after pd falls (<= 0.3 us) / power (<= 0.4 mW) / DCO start to 1 % | 0.133 / 0.151 / 130 ns | 0.133 / 0.153 / 134 ns | 0.130 / 0.161 / 124 ns | met |
| logic: unknown outputs after the reset test (0) / plant-bench failures not listed (0) / bench around the model, failures (0) | 0 / 0 / 2 | | | pending (bench around the model) |
| logic timing, mapped netlist, ss_100C_1v60 and ff_n40C_1v95, 5 % derate: setup (>= 2 ns) / hold (>= 0) | 2.315 / 0.142 | | | met |
| rebuilt DCO (`cells/dco_therm.spice`, not in the loop yet), dac bench: fine-DAC DNL, DAC alone (<= 0.5 LSB) / bank DNL, bank alone from .ac (<= 0.06 step); tt also in 20 mismatch samples | 0.000 / 0.012; 20 samples: 0.184 to 0.377 / 0.013 to 0.057 | 0.000 / 0.008 | 0.000 / 0.015 | met |
| rebuilt DCO, `make dco-therm-range` on commit 54d0ecd (outside CI): fastest band at fine 75 % at ss, 1.71 V, -40 and 125 C (>= 2.1 GHz with the extraction factor 0.6 taken until measured) / slowest band at fine 25 % at ff, 1.71 and 1.89 V, -40 and 125 C (<= 0.57 GHz) / headroom vdd - vr (>= 0.35 V at ss_hot) / band step over fine range at band 0 | 2.242 GHz at band 0; 0.57 V; 0.10 | 1.804 (-40 C), 1.996 (125 C); 0.366 V | 0.532 at most | pending (fast end) |
| flow rows (routed logic) | not built | | | pending |

![DCO tuning at tt](docs/dco_tuning_tt.png)

**The whole transistor loop** (`make loop-full`, every block on transistors,
started as run B is, the same checks; schematic; lock window of three TDC
steps). **tt locked** on commit fd901c0 (50 cycles, beside a few DCO runs): lock at cycle 37,
held to the end (one band step; e after lock within 0.090 cycle, window
0.147; 24 edges in each of the last 16 cycles; phase drift 0.035 cycle; e
against the waveform within 0.023 cycle; 1.20017 GHz at the end; 6 552 s of
ngspice). **ss_hot locked** on commit 6a990f4 (90 cycles, beside a whole CI):
lock at cycle 47, held to the end (two band steps; e after lock within 0.137
cycle, window 0.190; phase drift 0.033; e against the waveform within 0.057,
one TDC step 0.064; 1.19977 GHz; 8 006 s). ff_cold has not run to its end
with this window (a run on commit b01d38b was stopped after 30 minutes, at REF
cycle 19 of 50 with no lock shown yet, so that the CI could run alone; the window there is 1/8 cycle, as
before). On commit 9b8dd5c it locked at cycle 34 of 42 (e after lock within 0.035 cycle, phase drift 0.019; 8 337 s),
where tt and ss_hot showed no lock in 42 cycles with the window of two TDC
steps (docs/failures.md, closed loop, notes 25, 28 to 30 and 32; pending
`loop-full-lock`).

![lock transient of the whole transistor loop at tt (make loop-full, schematic, commit fd901c0)](docs/lock_transient_tt.png)

**The rebuilt DCO** (`cells/dco_therm.spice`, schematic, a first cut that no
loop, model, power or spur bench runs yet; docs/failures.md, rebuilt DCO).
Bank: 255 units of a 2.4 x 2.4 um MIM and one 0.42 um switch, each under its
own oai21 of the logic's row and column lines, so band n has exactly n units
on; an off switch's gate sits at vlo, a replica level that leaves each off
plate a few megohms to vss (no `rshunt`). Fine DAC: 63 cells of 16 units of
1 x 5 um and four binary bits, the reference mirrored ten times so that the
cells' gate line settles within 1 % 500 ns after pd falls. Ring: 2.8 times
the width of `cells/dco.spice`'s on twice its current, against the load of
the off units' junctions (about 0.65 fF each). Its figures are the two
rebuilt-DCO rows above. It costs about 3 s of ngspice a ns of transient
against 0.08 for `cells/dco.spice` (2 400 devices against 85), which is what
keeps it out of the loop's benches for now (pending `dco-rebuild`).

**CI's time.** The clean-clone `.ci/run` of a344fba on this machine (8 cores,
shared/ beside it, an empty HOME, nothing else running) took 39 min 26 s: the
spec check 30 minutes, the faults check 9, with 16 028 s of ngspice
(`tools/cpu.py`): spec 13 076 (loop 6 270, model 1 800, dco 1 268, hand-over
1 117, dac 709, iq 629, counter 506, tdc 426, the rest 351) and faults 2 953
(the band-group fault reruns the dco bench, 1 403; the fine-DAC fault the
model bench, 1 536). That is within the 45 minutes on 8 cores but over the
12 000 s at which CI would fit its 120-minute cut on 2 cores (pending
`ci-time`; docs/failures.md, sign-off and CI, and hand-over, 10).
`.ci/run` starts every bench at once (`signoff run -j 128`),
`benches/simgate.py` starts their ngspice runs one a core by priority, the
tests run beside the sign-off, and no bench limits itself by seconds.

## Sign-off

The project needs the machine's sign-off tool, `signoff`. It runs every bench
of `signoff/pll.toml` at the corners tt, ss_hot and ff_cold and holds each
figure to the locked limits of the specification (`signoff/pll.limits.toml`,
an exact copy of the locked file) and to the project's own rows. Its last line
is the verdict: only **SIGNOFF PASS** is signed off. The project is not
signed off. The clean-clone CI of a344fba on this machine ended **SIGNOFF
OPEN**: the spec check was OPEN (55 of 69 items passed, every failure on the
pending list, `signoff/pending`, which also holds every part not built yet),
and the faults check passed, 4 of 4 planted faults caught (retime, logic,
band group on the dco bench's band step, fine DAC on the model's lock_time;
tests/faults/README.md).

## Commands

Both commands install the Python packages they need (numpy, pytest,
matplotlib) when they are missing; the tools below come with the machine.

The main job, the closed loop at the typical corner on the specification's
two-run route (run A, the settling run: the DCO as the corner's measured table,
the counter fitted to its bench, TDC and retime on transistors, the logic in
ngspice's `d_cosim`; run B, ten REF cycles with every analog block on
transistors, started in lock from its preset's codes and node voltages; then
the model on the same phase step), with a line a REF cycle as it runs, then
the result table and the pending list (40 minutes at tt on a machine shared
with three other benches' runs; `CORNER=ss_hot` or `ff_cold` for the others):

    make loop

The project's tests (measuring scripts against signals with known answers, the
logic's Icarus benches around a behavioural plant and around the loop model,
the reset test and the mapped logic's timing):

    make test

Also: `make loop-full CORNER=... [FULL_CYCLES=50]` (the whole transistor loop,
50 REF cycles unless told, 1.8 to 2.8 hours of one core a corner; outside CI, its
own configuration `benches/loopfull/full.toml`), `make loop-behav` (every block
behavioural, a minute), `make signoff` (the whole sign-off, as CI runs it), `make rtl-check`
(Icarus, Verilator lint, Yosys synthesis with no latch), `make sta` (setup and
hold of the mapped logic), `make loop-linear` and `make noise` (the linear loop
and the noise budget), `make spur CORNER=...` (the reference-spur estimate alone,
about 2 minutes; CI runs it inside the model bench), `make plots`. `.ci/run` installs what the project uses,
builds, runs `signoff run -j 128` on every configuration in `signoff/` (every
bench starts at once; `benches/simgate.py` starts their ngspice runs one a core,
by priority), prints the benches' ngspice CPU seconds (`tools/cpu.py`), the
pending list and the result table, runs `make test` beside the sign-off and
prints its output after it, and prints its own time.

Tools, all on the machine: signoff, ngspice 45 (with `d_cosim` and Icarus's
`ivlng`), Icarus Verilog, Verilator, Yosys (with `read_slang`), OpenSTA, and the
sky130A kit under `$PDK_ROOT`; Python 3 with numpy, pytest and matplotlib.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | bias, dco_therm, tdc, retime, counter, ckbuf, div2iq, outbuf; `pll_analog.spice` wires them |
| `rtl/` | `pll_logic` and its modules: regs, seq, tdc_decode, tdc_norm, phase_det, pi_filter, loop_gain, udiv, coarse_loop, lock_det |
| `model/` | the loop model: real-number SystemVerilog DCO, TDC, retime and counter with the harness around the RTL, the fit (`fit.py`), the block runs, the linear loop (`loop_linear.py`), the noise budget (`noise_budget.py`), the spur estimate (`spur.py`); `model/tb/` the logic's bench around the model |
| `benches/` | command benches and their measuring scripts; `benches/loop/` the closed loop (the two-run route, the stimulus and d_cosim wrapper, the stand-ins fitted at the corner); `benches/spur/` the spur run's configuration; `benches/dcotherm/` the rebuilt DCO's range configuration |
| `signoff/` | `pll.toml` (includes the locked limits and one fragment a block in `parts/`), `pll.limits.toml` and `dco.limits.toml` (copies of the locked files), `pending` |
| `tests/` | pytest tests of the measuring scripts (`tests/cases/` their inputs), the logic's benches in `tests/rtl/`, planted faults in `tests/faults/` |
| `flow/` | the logic's power and timing from Yosys and OpenSTA |
| `docs/` | failure notes, plots |
| `doc/` | the design review table: every finding, its test and its state |
| `tools/` | `table.py`, which prints the last run's table and the pending list |
