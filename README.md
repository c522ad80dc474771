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
sign-off of `.ci/run` on a clean clone of commit b66cb48 on this machine,
2026-12-23, with nothing else running (`signoff run signoff/pll.toml`; run
folders `build/signoff/pll/spec/BENCH/CORNER`).
Block figures are **schematic** (transistor subcircuits with estimated wire
loads; nothing is extracted, no block is drawn yet); transient benches run the
DCO's compact view, the dac bench the whole cell; the rows marked *model*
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
| run A: lock cycle (REF step +0.3 cycle at cycle 8; the run ends 5 cycles after lock) / band steps of the coarse loop (project row >= 1) / phase drift over the last 16 cycles, cycles / e against the waveform's phase, cycles (one TDC step) / largest e after lock, cycles (the logic's lock window) | 32 / 1 / 0.071 / 0.040 (0.049) / 0.106 (0.147) | 32 / 1 / 0.083 / 0.052 (0.064) / 0.117 (0.190) | 33 / 1 / 0.038 / 0.029 (0.039) / 0.074 (0.125) | met |
| run B: count errors / first correction right / start frequency error from one pre-run of B's own deck and the table's curve, ppm (LSB) | 0 / 1 / -109 (-0.81) | 0 / 1 / -4 (-0.03) | 0 / 1 / +82 (+0.67) | met |
| model_agreement: the model against runs A and B on the same +0.3-cycle step from each run's own state, rms difference over the step (<= 20 %) | 8.43 (B; A 7.20) | 13.72 (A; B 11.83) | 4.15 (B; A 4.08) | met |
| lock_time, *model*: cold start to lock, worst FCW 12 to 24 (<= 5 us) | 4.08 | 3.92 | 3.88 | met |
| bandwidth, *model*: -3 dB of the closed-loop phase transfer, FCW 12 and 24 (1 to 3 MHz) | 1.662, 1.569 | 1.563, 1.493 | 1.662, 1.608 | met |
| track_lock, *model*: lock held through -40 -> 125 -> -40 C in 2 ms, FCW 12 and 24 | 1 | 0 (one fall at FCW 24) | 1 | pending |
| track_fine, *model*: fine code's largest distance from mid-range (<= 25 %); frozen band beside it | 20.28; frozen 50 | 20.28; frozen 50 | 20.28; frozen 50 | met |
| model assertions (project row): misses; the ramp residual at band steps (<= 1.5 MHz), FCW 12 / 24 | 1; 0.395 / 1.618 MHz | 1; 0.776 / 2.188 MHz | 0; 0.345 / 0.894 MHz | pending (residual) |
| noise_budget_case, *model*: published case (3.15 to 3.17 MHz) | 3.162 | | | met |
| ref_spur, *model* from the spur runs inside the model bench (four bias + DCO pairs, the TDC's and retime's load) (<= -35 dBc); f_ref/2 tone | -29.70; -48.13 | -28.77; -46.54 | -29.88; -48.09 | pending |
| dac_kick (project row): the DCO's phase after a +1 and a -1 LSB write, same sign, at a segment carry (<= 2.5 ps); tone at f_ref of a toggle across it | 23.70 ps; -30.77 dBc | 27.61; -29.41 | 21.94; -31.34 | pending |
| random_jitter | not printed: the DCO's device noise comes with the drawn DCO | | | pending |
| dco_fmin / dco_fmax (<= 0.6 / >= 1.2 GHz) | 0.319 / 2.235 | 0.267 / 1.997 | 0.413 / 2.589 | met |
| dco window: fastest band at fine 75 % (>= 2.1 GHz: 1.26 over the extraction factor 0.6, taken until measured) / the least at -40 and 125 C, 1.71 and 1.89 V / slowest band at fine 25 % (<= 0.57 GHz) / the greatest at those points | 2.176 / 2.022 / 0.331 / 0.383 | 1.948 / 1.739 / 0.277 / 0.286 | 2.520 / 2.407 / 0.429 / 0.525 | pending (fast end) |
| dco_band_step (<= 0.5; project row <= 0.25) / non-monotonic steps (project row 0) | 0.133 / 0 | 0.098 / 0 | 0.134 / 0 | met |
| dco_duty (46 to 54 %) | 48.6 to 50.2 | 49.7 to 51.4 | 47.3 to 49.1 | met |
| fine gain, ppm/LSB (87.5 to 162.5) / incremental gain over 30 to 70 %, deviation (<= 10 %) / LSB at 1.2 GHz (<= 200 kHz) | 112 to 132 / 0.94 / 159 | 106 to 154 / 0.52 / 185 | 114 to 132 / 0.97 / 156 | met |
| headroom vdd - vr at band 0, fine 1023 (>= 0.35 V) / supply pushing at 1.2 GHz, MHz/V (printed) / DCO power at 1.2 GHz (<= 5.5 mW) | 0.595 / 254 / 3.66 | 0.389 / 96 / 3.62 | 0.769 / 310 / 3.89 | met |
| DCO table's code for 1.2 and 0.6 GHz, run alone and measured 200 ns after the start (<= 1 LSB) / settling to 1 LSB after a 512-LSB fine write / a band write, ns | 0.41 / 221 / 6.6 | 0.23 / 241 / 8.0 | 0.27 / 189 / 0 | met |
| dac bench: fine-DAC DNL, DAC alone (<= 0.5 LSB) / bank DNL, bank alone from .ac (<= 0.06 step); tt also in 20 mismatch samples | 0.000 / 0.012; 20 samples: 0.206 to 0.425 / 0.013 to 0.057 | 0.000 / 0.008 | 0.000 / 0.015 | met |
| iq_spacing at 600 MHz, input duty 46 and 54 % (85 to 95 deg); 20 mismatch runs at tt: 88.45 to 91.59 | 90.02 to 90.41 | 90.08 to 90.61 | 89.81 to 90.31 | met |
| iq_duty (47 to 53 %); mismatch runs at tt: 48.47 to 49.21 | 48.80 to 48.89 | 50.40 to 50.53 | 48.33 to 48.42 | met at the three corners; fails at ss, -40 °C, 1.71 V |
| power_typ at 1.2 GHz, outputs into 200 fF (<= 22 mW): analog 9.28 + logic 4.60 (OpenSTA, stated activity) | 13.88 | | | met |
| TDC stage delay (29 to 60 ps) / decode error (<= 1 stage) / power (<= 1.5 mW) | 40.4 / 0.78 / 1.00 | 52.1 / 0.51 / 0.95 | 32.3 / 0.58 / 1.08 | met |
| hand-over: count boundary less the TDC's zero (project row within 0.25 T) / largest step error of count + fraction (project row <= 1.5 stages) | +0.016 T / 21.1 | -0.016 T / 15.6 | +0.015 T / 26.1 | pending (step) |
| counter: count errors / highest frequency counted right over 1.25 x the corner's DCO top (>= 1) | 0 / 1.10 | 0 / 1.05 | 0 / 1.10 | met |
| retime capture phase: REF phase at which CKR moves to the next ckv edge, against ckv's rise (project row within 0.25 T) | -0.093 T | -0.138 T | -0.092 T | met |
| ckbuf: CK duty for input 46 / 54 % (49 to 51 %), skew (<= 2 ps) | 50.09 / 50.15, 0.87 | 50.03 / 50.15, 1.66 | 50.13 / 50.32, 1.69 | met |
| outbuf: edge into 200 fF (<= 150 ps); I-to-Q mismatch 3 sigma of 20 samples, rising / falling (<= 4 ps) | 95; 5.44 / 3.72 | 110 | 81 | pending (rising) |
| bias: settling after pd falls (<= 0.3 us) / power (<= 0.4 mW) / ib_dco, ib_dac (40 to 65, 8 to 13 uA) | 0.127 / 0.150 / 51.4, 10.26 | 0.131 / 0.152 / 55.1, 10.99 | 0.121 / 0.161 / 51.9, 10.37 | met |
| logic: unknown outputs after the reset test (0) / plant-bench failures not listed (0) / bench around the model, failures (0) | 0 / 0 / 2 | | | pending (bench around the model) |
| logic timing, mapped netlist, ss_100C_1v60 and ff_n40C_1v95, 5 % derate: setup (>= 2 ns) / hold (>= 0) | 2.332 / 0.142 | | | met |
| flow rows (routed logic) | not built | | | pending |

![DCO tuning at tt](docs/dco_tuning_tt.png)

**The whole transistor loop** (`make loop-full`, every block on transistors,
started as run B is, the same checks; schematic; lock window of three TDC
steps), on the rebuilt DCO, commit 10b94e0, the three corners side by side
beside other runs: **ss_hot locked** at cycle 18 of 50 and held to the end (one
band step; e after lock within 0.055 cycle, window 0.190; 24 edges in each of
the last 16 cycles; phase drift 0.030 cycle; e against the waveform within
0.035 cycle; 1.20022 GHz at the end; 3 688 s of ngspice). tt did not start:
the operating point of its pre-run deck (band 39, fine 282) did not converge,
and ngspice's transient operating point ran 55 minutes without an end.
ff_cold was stopped at cycle 14 of 50, no lock shown yet, so that the CI could
run alone (docs/failures.md, closed loop, 33; pending `loop-full-lock`).

![lock transient of the whole transistor loop at ss_hot (make loop-full, schematic, commit 10b94e0)](docs/lock_transient_ss_hot.png)

**The DCO's settled sweep** (`make dco-sweep`, every band at fine 0 and 1023,
one run a bank row and fine code, compact view, schematic, at tt on the tree
of commit d4d42ba): monotonic at every step, 0.3192 to 2.2336 GHz; the
largest step differs from the mean of its neighbours by 0.187 at a run's
boundary (band 143 to 144 at fine 1023), where two runs' start transients
meet; 3 082 s of ngspice (outside CI).

**CI's time.** The clean-clone `.ci/run` of b66cb48 on this machine (8 cores,
shared/ beside it, an empty HOME, nothing else running) took 33 min 28 s: the
spec check 27 minutes, the faults check 6, with 13 666 s of ngspice
(`tools/cpu.py`): spec 11 738 (loop 5 615, model 1 598 with the reference
spur, dco 1 026, hand-over 1 017, dac 865, iq 566, counter 472, tdc 354, the
rest 223) and faults 1 929 (the bank fault reruns the dac bench, 299; the
fine-DAC fault the model bench, 1 618). The clean-clone CI of d4d42ba, with the
same figures but run B's, booked 16 466 s in 40 min 15 s: a run's CPU seconds
move with the machine's state. That is within the 45 minutes on 8 cores but
over the 12 000 s at which CI would fit its 120-minute cut on 2 cores
(pending `ci-time`).
`.ci/run` starts every bench at once (`signoff run -j 128`),
`benches/simgate.py` starts their ngspice runs one a core by priority, the
tests run beside the sign-off, and no bench limits itself by seconds.

## Sign-off

The project needs the machine's sign-off tool, `signoff`. It runs every bench
of `signoff/pll.toml` at the corners tt, ss_hot and ff_cold and holds each
figure to the locked limits of the specification (`signoff/pll.limits.toml`,
an exact copy of the locked file) and to the project's own rows. Its last line
is the verdict: only **SIGNOFF PASS** is signed off. The project is not
signed off. The clean-clone CI of b66cb48 on this machine ended **SIGNOFF
OPEN**: the spec check was OPEN (60 of 73 items passed, every failure on the
pending list, `signoff/pending`, which also holds every part not built yet),
and the faults check passed, 4 of 4 planted faults caught (retime, logic,
the bank's row on the dac bench's bank_dnl_corners, the fine DAC's row on the
model's lock_time; tests/faults/README.md).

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
