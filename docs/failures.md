# Design failures

Each note gives what was seen (run and figure), the cause, and the fix or why
none is in place. Notes are numbered within their section, and
`signoff/pending` names them by section and number. Runs are schematic runs at
the corner named unless a note says otherwise.

## Bias and DCO

1. **Standard-Vt ring would not run at 1.2 V**: vr rose to 1.78 V, 0.3 GHz on
   0.4 mA (pfet_01v8 at L = 0.3 um: |Vt| near 0.9 V). Fix: lvt ring devices; vr
   1.26 to 1.36 V at tt.
2. **Series MIM pair: singular matrix** (the shared plate has no DC path). Fix:
   `.option rshunt=1e12` in every deck with the DCO (a cell file's option is
   dropped).
3. **`m=` on a nested subcircuit does not multiply its capacitors** (4.6 fF on AC
   instead of 37 fF). Fix: groups built by explicit doubling.
4. **Whole bank on one ring node**: the bank moved f by 1.9x instead of about 4x
   (tt); the fast stages flip before the slow node swings. Fix: each bit spread
   over the three nodes.
5. **Carry 127 to 128 stepped 4.5 LSB (2.4 % of f)** (attempt at
   dco_band_monotonic, kept): small groups carried more off-state capacitance a
   unit. Fix: switch W and wire in proportion to the units.
6. **Restorer duty 37 to 40 % at band 0, 56 % at band 255** (self-biased
   differential amplifier). Fix: n1 AC-coupled into a self-biased inverter: 47.7
   to 50.5 % over the three corners (ideal bias currents).
7. **Non-monotonic carries at 7, 15, 47 and 79 (tt), step_over_fine 0.30**
   (attempt at dco_band_monotonic, kept): Ron C of 30 ps in the 5- and 6-unit
   groups. Fix: W = 0.21 um a unit; carry 15 to 16 now a 1.9 % fall.
8. **ss_hot headroom**: vr 1.51 to 1.56 V against vdd 1.71 V, fine range at band
   0 down to 2.4 to 3.5 % of f. Fix: ring current 13.5 x ib_dco.
9. **ff_cold slowest band too fast**: 0.72 to 0.77 GHz (limit 0.55; MIM at cap
   low). Fix: smaller ring devices, less ring current, a bias current that leans
   with temperature.
10. **Bias start-up device stuck on** (+30 % error with a standard nfet sensing
    nb). Fix: an lvt sense device.
11. **dco bench at 1.8 s a code** (long settling windows). Fix: settle 4 guessed
    periods and 3 measured cycles, the ring started near its mean.
12. **Attempt at dco_band_monotonic (ss_hot)**: carry 31 to 32 stepped 0.255 of
    the fine range (small groups' switches conduct less per um at ss_hot; 12 %
    more DAC current gave only 0.272 -> 0.255). Kept: 0.17 um a unit for groups of
    10 units and more: carry 31 to 32 now 0.6 % of f, largest ratio 0.20, in a
    22-code run. Open: 7 to 8 at fine 1023 falls 0.2 to 0.3 %; a changed
    allocation of bits 3 and 4 gave the same and turned 31 to 32 negative.
13. **dco bench at ff_cold 483 s against 480** under load. Not fixed; next: the
    settle window from the previous code's measured period.
14. **A sweep stopped on "timestep too small"** (tt, trtol 7). Fix: the default
    trtol, and a rerun at trtol = 1 if a run stops so.
15. **Attempt 1 at dco_table_code: the band bank's off plates float.** The
    table's code for 1.2 GHz runs 1.73, 4.52 and 1.17 fine LSB fast at tt, ss_hot
    and ff_cold 200 ns after the start (code_drift_ppm 843, 1650, 573): an off
    plate has no DC path and creeps for microseconds (design review S6). An
    always-on path to vdd (scratch DCO) met the row at tt (0.39 LSB), but band 55
    to 56 then settled in 24 ns. Not in place; notes 21 to 23.
16. **ss_hot refinement ran out of cycles** (23 in a window of 26 guessed
    periods). Fix: 1.15 guesses a cycle plus two.
17. **dco bench over 8 minutes**: 7.6 min at ss_hot, 8.3 at tt and 10.5 at
    ff_cold (load 4 to 7). Not fixed; next: shorter windows at ff_cold.
18. **The restorer's coupling settles in about 20 ns, not 3** (the cell's comment
    is wrong). A 512-LSB fine write settles to one LSB in 41 to 47 ns, after the
    two discarded words (40 ns); see SETTLE_EXTRA in rtl/pll_pkg.sv.
19. **The frequency at a code moves with the time-step settings**: the tt 1.2 GHz
    code moves from fine 472 to 477 (about 0.07 %) between two settings. The loop
    deck and the table must share them. Open.
20. **dco bench run time**: three cuts moved figures and were undone (a 60 ns
    first hold moved settle_band_ns 11.1 -> 15.3). Kept: runs side by side, 9.0
    -> 4.5 minutes at tt, every figure and the table byte-identical.
21. **Attempt 2 at dco_table_code: a switched path from each off plate to vdd**
    (scratch DCO, binary DAC): table code 0.33 LSB at tt, but band 61 -> 62
    settled in 6.0 ns against the 5 ns hold (table_settled 0) and the band step
    over the fine range grew 0.146 -> 0.211 (the resistors' own capacitance).
    Code steps with 1.5 M, 500 k, 150 k and 50 kOhm a unit settled in 23.7, 13.0,
    7.1 and 6.1 ns. Not kept.
22. **Attempt 3 at dco_table_code: the path to vss, the resistor widened with its
    group** (scratch DCO): with the sweep's hold at 8 ns every row met at tt and
    ff_cold; on the steered fine DAC 0.38, 0.31 and 0.45 LSB at tt, ss_hot and
    ff_cold, band steps monotonic, but the top window at ss_hot fell to 1.673 GHz
    against 1.7 (2.002 without the paths). Not in place.
23. **Attempt at dco_table_code: the off-plate path costs the top at ss_hot**:
    150 kOhm a unit gives 1.67 GHz and lower resistance raises the largest fine
    gain at ff_cold (168.1 ppm/LSB at 125 kOhm against 162.5); the window that
    meets both, about 143 to 145 kOhm, leaves no margin. Left for the drawn DCO.

## TDC

1. **Bubbles beside every edge with TSPC sampling flops** (tt): decode error
   1.50 stages against 1 (the aperture depends on d's direction). Fix: a
   sense-amplifier sampler.
2. **Samplers comparing adjacent taps resolved only pairs of stages** (rows
   passed, but an LSB of 2 tau: the pair at the edge holds equal levels). Fix:
   note 3; the bench prints odd_even_min.
3. **Samplers against a fixed vref decided late and read 1** (tau fitted 160 ps
   at tt). Fix: each tap against its own complement through a local inverter.
4. **Fit bias from evenly spaced offsets** (up to 3.5 % on synthetic words).
   Fix: a step of 0.1317 T, then note 6.
5. **Bench memory and time** (1.4 GB, 12 minutes). Fix: `.save` of the measured
   nodes, 10 REF cycles.
6. **Row tdc_lsb_parity missed at ss_hot: the metric, not the line**:
   odd_even_min = 0 at ss_hot and ff_cold, as an ideal line gives at those ten
   offsets. Fix: the row withdrawn, the figure printed; a 2-tau LSB needs a
   code-density run.
7. **tdc bench run time**: KLU 2.6 -> 2.1 minutes, figures identical (kept); a
   6 + 4 word split moved tau 40.44 -> 40.63 ps: undone.

## Retime and counter

1. **counter: "could not find a valid modelname"** (pfet_01v8_lvt drawn at 0.15
   um). Fix: pfet_01v8 at 0.15 um.
2. **counter bench: no ckr edge at 2.1 GHz** (an inv_2 driving ckv). Fix: ckv
   through sky130_fd_sc_hd__inv_8.
3. **counter, first cut: wrong at 2.4 GHz, ss_hot** (toggle conditions from
   static copies of the outputs). Fix: their first gates on the TSPC node z.
4. **counter, second cut: bits 4 to 7 missed toggles** (~en from a loaded static
   inverter). Fix: a second flop holds ~en.
5. **counter, third cut: the register missed a change 180 ps before cr** (ckr
   buffer too weak). A stronger buffer still missed (count_errors 1): note 6.
6. **counter, fourth cut: set-up near 200 ps at ss_hot** (minimum pass gates).
   Fix: wider pass gates and master inverter, a stronger ckr buffer.
7. **counter, fifth cut: a bit 0 fall 122 ps before cr missed** (sampling before
   the count settled). Fix: four small inverters ahead of the register's clock.
8. **counter and retime over their 0.8 mW budget**: 0.90 mW at tt. Not fixed;
   candidates: less clock load in the upper bits, narrower stage 1.
9. **counter bench run time**: KLU 6.4 -> 3.4 minutes (kept); a step cap moved
   ckr_margin_ps 337.4 -> 336.2: undone.

## Clock buffer, divider and output buffers

1. **First I/Q run missed the I/Q duty row** (tt, input 46 %: 45.8 to 47.2 %). The
   CKB path was slower and the latch PMOS weak. Fix: paths resized, latch PMOS 2
   to 3.2 um.
2. **Duty loop pinned at the OTA's limit** (vc 0.38 V). Fix: widths from
   open-loop sweeps at three corners; settled vc 0.74 to 1.30 V.
3. **Nothing toggled at ss_hot** (ckv reached 1.51 V). Fix: an inv_4 bench driver
   and wider stage devices.
4. **CK/CKB skew -3.5 to +10 ps over corners**. Fix: drivers doubled: -1.2 to
   +1.9 ps.
5. **A mismatch sample failed to parse** ("time does not increase"). Fix:
   `option numdgt=15`.
6. **Five attempts at outbuf_mismatch_rise** (tt, 20 samples; 3 sigma rising /
   falling): a. 3.3 ps sigma; b. four tapered stages: 5.4 / 3.7 ps; c. larger:
   7.1 / 4.1 ps; d. b with a larger last stage: 5.7 / 4.0 ps; e. b with a stronger
   latch: about 3.9 ps on 12 seeds, but CK/CKB skew -6.8 ps: reverted. Kept: b
   (5.44 ps in the CI of 42810e5): the first stage's threshold mismatch over the
   latch's slow edge. Next: a separate, stronger latch output pair.
7. **I/Q duty 52.2 to 52.3 % at ss_hot** (the latch's NMOS stack against its
   keeper). Fix: latch NMOS 1 -> 1.15 um with note 8's keepers: 48.3 to 50.5 %.
8. **Divider stuck at ss_hot** (a static state the keepers held). Fix: shorter
   keepers; the divider toggles at three corners and at 1.5 GHz at ss_hot.
9. **iq bench run time**: three cuts moved figures (a T/25 step cap failed the
   ckv duty check, 46.138 %): undone.
10. **I/Q duty below 47 % at ss, -40 C, 1.71 V** (a crossing, res and cap
    high, outside the I/Q bench's three corners): the latches' rise and fall
    delays from CK were balanced at tt, ss_hot and ff_cold only (notes 1 and
    7); slow, cold, low-supply devices unbalance them, and the deficit is
    already at the latch outputs. Not mended; listed (pending crossings).

## Loop logic

Runs: `tests/rtl/run.sh` (Icarus 13, Verilator 5.046 lint, Yosys 0.69
read_slang) and `flow/logic_power.sh` (Yosys onto sky130_fd_sc_hd tt, OpenSTA).

1. **Top port `ref` does not parse** (a SystemVerilog keyword). Fix: the escaped
   identifier `\ref `.
2. **phase_det error read x**: Icarus padded a package constant on a port to 1
   bit. Fix: a local 12-bit variable.
3. **Loop bench ran the wrong case**: Icarus has no case on strings. Fix: if/else.
4. **First datapath**: flip-flops alone 1.24 mW (share 0.5 mW), tdc_r to fine 25
   ns against 9 ns. Fix: P split by linearity, one constant multiply deep; the
   eps table removed.
5. **Second datapath: 12 345 generic cells** (two near-equal products). Fix: e*G
   shared; G and k3 registered.
6. **Register-to-register path of 25.7 ns at tt** (constants recomputed). Fix:
   note 5.
7. **The latch check passed a latch** (read_slang made a loop). Fix: `check
   -assert` beside the latch select.
8. **Power read 109 to 228 mW** (activity propagated through XOR trees). Fix:
   the stated activity on every net.
9. **Half-cycle path 10.9 ns at tt.** Fix: dq clipped, e in Q12, e and fine
   each one carry-save sum: slack -0.23 and -0.02 ns at tt.
10. **Listed miss: case r3 loses lock** (0.3 LSB a cycle ramp, +-20 % sawtooth
    band steps): a step missed by 82 LSB passes 1/4 cycle before a correction
    acts. Case r3b's bit-7 carry error swept: +12 % fails (peak 70), +15 % (81),
    +20 % (116), -15 % (93): the loop holds a step residual of about 20 LSB (2
    MHz). Not built: band steps within about 10 % of the learned value.
11. **The logic did not close at ss_100C_1v60** (register to fine slack -17.3
    ns). Superseded by the logic on REF's falling edge (note 12).

Notes 12 to 18: the logic on REF's falling edge; `flow/logic_sta.sh` at
ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate.

12. **Word-to-fine path -11.5 ns at ss_100C_1v60.** Fix: a pipeline register
    (loop delay 3.0 cycles, rho = 1/32), the integer-cycle update off the path,
    registered constants: setup slack -3.99, -0.16, then +2.34 ns.
13. **Band step read 110 LSB against 28.6 at FCW 12** (plant; a misread at the
    wrap). Fix: windows from wrapped per-cycle steps: now 27.
14. **NORM 3 % high on a late, slow-starting DCO** (plant case `late`). Fix:
    NORM retaken while its counts differ: 1.007 of the truth.
15. **Regions 4 to 7 of the learned steps never seeded** (a signed index). Fix:
    an unsigned index.
16. **Hold -0.008 ns at ff_n40C_1v95** with a 0.2 ns hold uncertainty. Fix: the
    project's hold uncertainty 0.05 ns: slack 0.128 ns.
17. **Listed misses: r3, r3b and the preset case.** The 0.3 LSB-a-cycle ramp
    leaves a steady error of 0.29 cycle, past the loss-of-lock threshold; the
    architecture's drift (case r3s) passes. The preset case's 0.3-cycle steps
    hold |e| above 1/4 cycle for 5 cycles: lol, then lock 28 to 30 cycles later.
    Open; listed.
18. **Logic power 4.31 mW against the architecture's 1.5 mW share** (tt, stated
    activity; six sequential dividers). power_typ holds (logic 4.68 mW in the CI
    of 42810e5). Open.

## Closed loop and its benches

1. **Whole-loop operating point did not converge** (tt). Fix: start from rest,
   `uic`, supply ramped, a kick on the ring.
2. **First TRACK cycle read +7 cycles** (count taken one edge early). Fix: the
   loop held open one more edge after the preset.
3. **A +0.3-cycle step two cycles after the start crossed the TDC wrap**
   (design review R7). Fix: REF stepped six cycles after the loop closes.
4. **The preset found no band for the coarse loop** (tt). Fix: the chooser looks
   on both sides of the window.
5. **No REF edge reached the logic** (a 55-bit `ivlng` port). Fix: three ports
   of at most 32 bits.
6. **Behavioural loop: no lock within 1 us** (DCO gain 100 ppm a LSB against a
   measured 128 to 148). Fix: the measured 140 ppm: lock at cycles 37 to 39.
7. **No lock at ss_hot** (sign-off of 2026-12-20; e jumped about a cycle). Cause
   not found; pointed at the hand-over (design review S2). lock_corners met at
   ss_hot in the CI of 42810e5.
8. **"time reversal" from Icarus** (under 10 ps, 46 to 72 a run); the runs go on.
   Not fixed.
9. **fine = x in the first behavioural run** (reset at time 0). Fix: a reset
   pulse from 100 ps.
10. **dq traced as -FCW** (read after the edge). Fix: traced as the edge reads it.
11. **No band for the coarse loop to step in** (tt, twice). Fix: six bands a
    side, margins of 2 LSB.
12. **Run B's first edge ran on a stale word.** Fix: the CTRL start repeated at
    the end of the preset burst.
13. **Run B started 0.28 % fast.** Fix: fine refined from the measured frequency
    in the hold: 227 to 541 ppm.
14. **Run A parked at a TDC fraction of 0.98.** Fix: a 60 ns hold and 64-edge
    period estimates.
15. **e against the waveform's phase 0.065 cycle against a 0.049 TDC step** (a
    median offset). Fix: the middle of the range: 0.039.
16. **Power bench from preset slow nodes: DCO at 0.3 to 0.8 GHz.** Fix: nodes
    held at a 100 ns pre-run's values.
17. **Run B started 0.34 % slow** (a refine across the DAC's 320 carry). Fix: a
    second pass on the secant of two codes.
18. **The whole transistor loop showed no lock within 1 us at tt and ss_hot**
    (`make loop-full`, commit cea6f6e): the preset ran the DCO about 0.8 % fast
    (bias and DCO note 15). Open then; later runs: notes 25 and 29.
19. **The loop bench's DCO table took 10 minutes under CI's load** (CI of
    91d1c38). Was pending as `ci-time`; note 20 cut it to 9 bands; the CI of
    42810e5 took 28 min 0 s.
20. **Run B took 25 minutes at tt** (commit a378b03; started from rest). Fix: B
    starts from its preset's codes and node voltages after pre-runs, shorter
    holds: B 868 s at tt under load.
21. **Attempt at model_agreement: run B started 1 810 ppm slow** (tt; the
    pre-run's lumped ckv load too light). Fix: two pre-runs of every analog block;
    B starts at the secant's code.
22. **Attempt at model_agreement: the model against run B read 46 %** (tt; B's
    start error, the model settled). Fix: B's model scaled by B's start error:
    13.3 % (tt), 13.8 % (ss_hot) for B. B still starts about 500 ppm fast (the
    decks' time steps differ, bias and DCO note 19).
23. **Run B's pre-run did not start at ff_cold** (commit cae9649). Fix: that
    pre-run from rest for 300 ns, the others from its nodes.
24. **Run A had no coarse step at ff_cold** (9-band table). Fix: two more bands a
    side, at most twice.
25. **The whole transistor loop at three corners (loop-full-lock)** (commit
    cae9649; 42 cycles): tt locked at cycle 40, ff_cold (commit 3a7c754) at 34;
    ss_hot no lock: e stayed at -0.137 cycle from cycle 32, outside the 0.126
    window (the table's learned step misses the whole loop's; rho 1/32 takes over
    30 cycles to null the phase).
26. **A fault aimed at the model's bandwidth row stopped the model bench**
    (fine bits 8 and 9 swapped): a stop is no catch. Fix: the fit takes the DAC as
    measured: lock_time 12 us at the three corners. It ran at a release only
    until the CI of 8bdb325, which reruns the model bench for it (caught).
27. **Attempt at model_agreement: run A at tt 20.5 %** (limit 20 %; commit
    3a7c754; ss_hot 16.5 %, ff_cold 15.0 %; B 4.4, 13.8 and 1.8 %): A's step falls
    inside the 1.5x gear after its coarse step. Attempts: B's start frequency
    (B 46 -> 13 %); B's model scaled (13 -> 4.4 % at tt); A's model stepped six
    cycles after its start (A 46.8 % at tt, 20.6 % at ff_cold, 81 % at ss_hot):
    undone. Open: A's step after the gear, or a model start aligned with A's.
28. **Attempt at loop-full-lock: ss_hot, 90 cycles, left the window after lock**
    (commit 7015416): fine stepped about 9 LSB when the gear ended, then e sat at
    -0.137 cycle. Fix (commit 1b45988): kq formed with the next edge's gear; setup
    slack 2.361 -> 2.247 ns.
29. **Attempt at loop-full-lock on the steered DAC and the gear fix** (commit
    1b45988): tt locked at cycle 40, ff_cold at 35; ss_hot, lock bit at cycle 62,
    e -0.137 cycle (0.011 beyond the window) at cycles 82 to 88, time-out at cycle
    89: no lock shown. From the per-cycle log (not a run): the slow mode wanders
    one or two TDC steps and the word's levels lie at -0.008 + k 0.065 cycle.
    Open. The tree's binary DAC has not run as the whole loop with the gear fix.

30. **The whole transistor loop showed no lock in 42 cycles at tt and ss_hot**
    (commit 9b8dd5c; loop-full-lock). tt: e inside the 0.125 window from cycle
    27, 15 cycles, one short of the lock count; ss_hot: e crept from -0.88 to
    -0.137 cycle by cycle 34 (fine below the tracking window, a second band
    step at 38). Edges right, phase drift at most 0.104; ff_cold locked at 34.
    Cause: the loop's slow mode after the step, and a window below the
    quantised loop's wander (design review T11). Fix: note 32.
31. **Attempts at model_agreement from the run's own state** (the model
    replays the run's writes, start, e at cycle 0 and step cycle): (1) A's
    step after the coarse step's gear (cycle 40): ss_hot B 20.59 %, and A ran
    72 cycles (about 3 400 s of ngspice): not kept; (2) e at cycle 0 from the
    run's own logic: ss_hot B 27.99 %: undone; (3) B's frequency as the mean
    before its first code change, B's pre-runs side by side: met at every
    corner (CI of ad9393e: 10.99 / 17.97 / 4.10 %): in place.

33. **make loop-full on the rebuilt DCO** (commit 10b94e0, three corners side
    by side beside other runs): ss_hot locked at cycle 18 of 50 and held (one
    band step; e after lock within 0.055 cycle, window 0.190; phase drift
    0.030; 1.20022 GHz at the end; 3 688 s of ngspice). tt did not start: the
    operating point of its pre-run deck (run B's deck at band 39, fine 282)
    failed gmin and source stepping, and ngspice's transient operating point
    ran 55 minutes without an end; the same deck at band 40, fine 368 (run B of
    the loop bench at tt) converged. ff_cold ran about 140 s of ngspice a REF
    cycle and was stopped at cycle 14 of 50, no lock shown yet, so that the CI
    could run alone. Open (pending loop-full-lock).

## Hand-over of count and fraction

Runs of the `handover` bench (TDC, retime and counter, REF over one ckv period
in 64 steps).

1. **First run too slow** (454 s at tt). Fix: shorter REF cycles, step cap T/50.
2. **Count boundary 0.13 to 0.20 T after the TDC's zero.** Fix: matched REF
   paths: +0.0155, -0.0156, +0.0151 T at tt, ss_hot, ff_cold.
3. **handover_step: a cycle misread in a narrow zone** (21.3, 15.6 and 26.2
   stages at tt, ss_hot, ff_cold): boundary and zero are two decisions on one
   race, about 13 ps apart; matching cannot close it. Open; notes 6 to 9.
4. **Counter bench at ff_cold took 431 s.** Fix: a narrower sweep (341 s).
5. **Hand-over bench in CI's tail.** Fix: three runs at once with KLU, 306 -> 189
   s at tt, figures identical.
6. **Attempt at handover_step: a second count instant half a period from the
   TDC's zero** (scratch cells and decode): met at three corners (0.70, 0.76 and
   0.61 stages), but its boundary fell 0.05 T from the end of the decode's window.
7. **Attempt at handover_step, second cut** (the new flop on flop A's REF node):
   met (0.697, 0.759, 0.615 stages), handover_offset as before; cost 63
   transistors, 3.2 fF more on ckv, retime 118 -> 211 uW at tt; the decode meets
   setup by 2.365 ns at ss_100C_1v60.
8. **Attempt at handover_step: FCW 12** (tt): the bench stopped at a word with
   no rising edge; re-read as the logic reads it, 1.42 stages. The committed
   bench runs at 1.2 GHz.
9. **Attempt at handover_step: the counter's margin at ss_hot**:
   counter_fmax_need 0.9998 against >= 1 (1.0498 without the second instant):
   any load on ckv, ckvi or REF's node tips flop A. Not in place.

10. **Attempt at the bench's CPU (600 s over three corners)**: one ngspice
   run of 65 reads and a warm-up in place of three parts, a REF cycle of
   5 T + T/64 (4.17 ns; ss_hot leaves 0.2 ns on both halves), device bypass
   (edges within 0.15 ps of a run without it at every corner): 287 / 333 /
   492 s at tt / ss_hot / ff_cold against 526 / 560 / 745, the same figures
   (max_step_err 21.12 / 15.56 / 26.12 stages, offset +0.0163 / -0.0158 /
   +0.0152 T). Not to 600: every step sits at T/50 with about 4.8 Newton
   iterations; T/40 read tau 0.6 % high and moved 18 words; 5 T is the
   shortest cycle at ss_hot.

## Linear loop, noise budget and reference spur

Runs of model/loop_linear.py, model/noise_budget.py and benches/spurlib.py (tt).

1. **Spur run's operating point** (a false restorer state). Fix: start from the
   DCO's own operating point, uic.
2. **Start-up glitch read as a REF edge.** Fix: edges before 2 ns ignored.
3. **Reference spur -19.2 dBc against -35** (ref_spur): the fine code's +-1 LSB
   update across the 512 carry kicks the phase by about 85 ps (the other blocks
   add 1.28 ps, -46.3 dBc); the kick is 0.85, 3.6, 7.2 and 27.8 ps for carries of
   16, 64, 128 and 512 LSB. Not built: the segmented DAC of design review S3
   (about -42 dBc, an estimate). Open.
4. **Pole radius 0.9505 at delay 2.0** (bound 0.95). At the delay as built (3
   cycles) the model's assertion reads 0.9455 (CI of 42810e5).
5. **Attempt at ref_spur: a steered DAC with standard-Vt loads** (-55.7 dBc at
   tt): not sound, the amplifier collapsed at vr 1.55 V. Note 6.
6. **Attempt at ref_spur: the steering inside its headroom** (dco_power 1.95 ->
   2.18 mW at tt): -43.8, -38.2 and -43.7 dBc at tt, ss_hot, ff_cold: met;
   dco_table_code 1.73 -> 2.61 LSB at tt. In place (commit 1b45988), undone
   (note 8).
7. **Attempt at ref_spur: local inverters sized per bit** (ss_hot): more kick
   (1.50 ps against 0.96), or a -30.9 dBc tone at f_ref/2. Dropped.
8. **Attempt at ref_spur undone: run B's first correction at ss_hot** (CI of
   4545c93): fine down 10 LSB moved f up 0.166 MHz; lock_corners failed. Not
   diagnosed (first suspect: a slow node of the steering amplifier). Binary DAC
   back (commit 42810e5); ref_spur open.

## Loop model

Runs of the `model` bench and of the logic's bench around the model, tt unless
named.

1. **Tracking loses lock on the measured bank** (ramp -40 -> 125 -> -40 C in 2
   ms; FCW 24: 9 falls, 8.0 MHz residual): learned steps miss the binary carries.
   Open; notes 8 to 14.
2. **Attempt at `model` (bench time): 53 minutes against 8.** Block runs cut
   1 895 -> 762 s of one core at tt; 14.1 to 14.5 minutes a corner in the CI of
   42810e5. Not shown quiet.
3. **duty46: NORM 2.2 % high** (limit 2 %). Fix: every whole period in a word:
   0.0 %. Met.
4. **gain_tau: undershoot 0.282 and 0.309** against 0.132 to 0.276. Fix: the mean
   of 8 steps against the loop as built: 0.194 to 0.215. Met.
5. **steps20_rand at FCW 24**: 2.98 MHz residual, lock falls. It stays in as a
   miss (logic_bench, pending).
6. **Cold start at FCW 14 ended in CAL_FAIL at ss_hot** (words near the wrap).
   Fix: each window's phase checked against its count. Met.
7. **The model bench stopped at ss_hot** (CI of 91d1c38; a straddling sample).
   Fix: cycles before the step left out.
8. **Attempt at track_lock: learned steps per carry level** (FCW 24): tt's
   falling leg within 1.45 MHz (was up to 9.15), but the rising leg's first steps
   at carry levels 3 and 4 miss by 2.8 and 8.3 MHz; lock falls tt 5 -> 3, ss_hot
   14 -> 10. Kept; not met.
9. **Attempt at track_lock: a direction offset learned from steps down**
   (ss_hot): the falling leg got worse (5.3 and 5.1 MHz). Dropped.
10. **Attempt at track_lock: the 1.5x gear after a band step**: falls tt 3 -> 2,
    ss_hot 10 -> 6. Kept; not met.
11. **Attempt at track_lock: the step measured at fine 256 from an even band**:
    the first step after lock at ss_hot went 6.03 -> 3.99 -> 0.32 MHz. Kept.
12. **Attempt at track_lock: a down/up ratio**: broke steps20 (2.36 MHz). Dropped.
13. **Attempt at track_lock: band tracking in ACQUIRE**: ff_cold FCW 12 falls 2
    -> 1. Kept.
14. **Why track_lock stays out of reach** (analysis, not built): a carry level's
    first crossing cannot be learned (ss_hot 31 -> 32: 12.2 MHz; tt 47 -> 48: 8
    MHz), and measuring the levels in the calibration puts lock_time near 6.2 us.
    Lock falls after notes 8 to 13 (FCW 12 / 24): tt 1 / 2, ss_hot 1 / 6, ff_cold
    1 / 5. Fix: a bank with smaller carry errors, with the drawn DCO.
15. **track_fine at ff_cold (44.3 %) is the bank's range**: band 255 at fine 307
    runs 624.9 MHz at 125 C (design review R4's rule held only at the corners'
    temperatures). Open, with the drawn DCO (44.1 % in the CI of 42810e5).
16. **Bandwidth 0.953 MHz at ff_cold, FCW 24** (the impulse sum took the wander).
    Fix: the loop as built fitted to the mean step: 2.41 MHz.
17. **Attempt at logic_bench (steps20_rand): a measured correction after each
    band step** (scratch logic): lock then holds through the ramp (falls 6 -> 0),
    but the residual stays 3.16 MHz: a step's own random part at its first
    crossing reaches 1.89 MHz, which no logic that learns a step after crossing it
    can predict. The path meets setup by 1.80 ns, under the 2 ns row. Not in
    place.

18. **Attempt at `model` (bench time): a bank model from 27 bands** in place
    of every band's ends (with an 8-step hand-over sweep and shorter start-up
    and code-step runs): off main's measured ends by 15 to 24 LSB rms at
    ss_hot; track_fine there 22.83 -> 32.3 % with six lock falls at FCW 12.
    Undone; kept: the TDC's line at three temperatures in one run (478 ->
    52 s), the 8-step sweep (461 -> 266 s), the fine write at 50 steps a
    period (173 -> 60 s), 12 ns after each dense write, a 200 ns start-up:
    1 482 / 1 464 / 1 952 s a corner against 2 158 / 2 016 / 2 701, no row
    moved between pass and fail. A fine-write hold of 35 ns biased tau_set at
    ss_hot (12.09 -> 15.41 ns): kept at 60 ns.
19. **Tracking on the rebuilt bank** (model bench on 10b94e0's tree, the
    coarse loop with one learned step a region of 32 bands): track_fine
    20.28 % at the three corners; track_lock held at tt and ff_cold, one lock
    fall at ss_hot (FCW 24); the residual at a band step 0.395 / 1.618 MHz at
    tt (FCW 12 / 24), 0.776 / 2.188 at ss_hot, 0.345 / 0.894 at ff_cold,
    against 6.8 to 10.6 with the binary bank. Cause of the rest: near the
    bank's top a unit's step in LSB changes by tens of percent within a region
    (the relative step is one unit over the whole load, 170 fF + n x 11.9 fF
    at tt), and one learned step a region predicts its mean. Fix direction: a
    step scaled by the bank's curve within the region. Not built.
20. **Block runs of the model bench on the rebuilt DCO**: one run a code (a
    code after a write settles over tens of ns, failure notes, rebuilt DCO,
    11) at 80 steps a guessed period (at 44, one cycle's period scattered
    1 500 ppm and band 100 read 6 LSB low), the hand-over sweep in 4 steps
    (16 steps moved lock_time 4.06 -> 3.98 us and no other row): 406 to 496 s
    of ngspice a corner, and the reference spur's runs 120 to 142 s.
21. **track_lock turns on where the calibration ends** (FCW 24): the region
    whose step the calibration measured takes it, every other region the bank
    curve's step at its centre band, which near the bank's top misses a
    region's edge bands by tens of percent (note 19). A calibration that ends
    beside a region's edge meets the next region's seed before anything is
    learned there, so lock can fall at any corner, and a few percent of DCO
    spread decides which. A trial step at the calibration's band would not
    reach the next region. Fix direction: each step from the bank curve at the
    band it crosses, scaled by the calibrated region's measured-to-curve ratio
    (note 19). Not built.
32. **The lock window sat at the settled loop's own wander at ss_hot** (notes
    28 to 30; design review T11): 2 tau/T is 0.127 cycle there, and a settled
    loop reads e at -0.137 (2.2 TDC steps) for tens of cycles. Fix (commit
    6a990f4): the window max(1/8, 3 tau/T), at most 7/32 cycle below the loss
    threshold of 1/4 (0.147 / 0.190 / 0.125 at tt / ss_hot / ff_cold), and the
    bench holds a lock after its rise by the logic's own rule. make loop-full
    at ss_hot, 90 cycles on 6a990f4: lock at cycle 47, held to the end (e after
    lock within 0.137; phase drift 0.033); at tt, 50 cycles on fd901c0: lock at
    cycle 37 (e after lock within 0.090). In the CI of 30f26bc run A at ss_hot
    locks at cycle 31 (34 before), and the model's FCW-24 bandwidth fit moved
    1.911 -> 2.043 MHz at tt (fit rms 0.022 -> 0.050), still met; not traced
    (the step comes 200 cycles after the cold start's lock, which the window
    moves).

## Rebuilt DCO (thermometric bank, segmented DAC)

`cells/dco_therm.spice`: a current-fed three-stage ring, a bank of 255 units
(a MIM, one 0.42 um switch under a per-unit oai21 of the row and column lines,
its pull-down on vlo) and a DAC of 63 cells of 16 LSB and four binary bits. It
is not in the loop yet. Range figures are `make dco-therm-range` (schematic).

1. **Simulation cost** (scratch decks of cut 1, not kept): about 2 400
   MOSFETs against 85 in `cells/dco.spice`. A 3 ns transient at tt costs 9.7 s
   of analysis against 0.24 s (about 3 s a ns) at the same 310 time points:
   the devices' evaluation. The kit's subcircuits also expand in a time that
   grows faster than the square of their count (2 000 nfets: 36.7 s) unless
   `set ngbehavior=hsa` is set (3.7 s), as signoff's start-up file does. KLU
   and device bypass gave no more than 5 %. A 3-NMOS plate path in place of
   the oai21 and switch cost a third less with band 0 10 % slower (two
   junctions on each plate). At 1.5 to 3 s a ns the dco bench's unit steps
   (1.3 us a corner) take 2 000 to 4 000 s a corner against 300, and run B
   and make loop-full about twice their time. Fix: the compact view (note 8).
2. **Cut 1, the old ring and source**: fastest band at fine 75 % at ss, 1.71 V:
   1.419 GHz at -40 C, 1.583 at 125 C, against 2.1 (1.26 GHz over the
   extraction factor 0.6, taken until it is measured). Cause: each off unit
   loads its node with its plate's junction, 0.65 fF in series with the MIM
   (.ac of the bank alone, tt: 166 fF for 255 off units, 55 fF a node beside
   about 100 fF of ring and wire). Headroom at ss_hot 0.218 V against 0.35.
3. **Cut 2, the ring 2.5 times as wide on twice the current, a 2.4 um MIM**:
   1.879 GHz at ss, -40 C; headroom 0.316 V; slowest band at fine 25 % at ff
   0.514 GHz at most (0.57).
4. **Cut 3, the ring 2.8 times as wide** (commit 54d0ecd): 1.804 GHz at ss,
   -40 C (short of 2.1; it needs an extraction factor of 0.70 or more);
   headroom 0.366 V; ff 0.532 GHz at most; at tt band 0 runs 2.242 GHz, its
   step 1.43 % against a fine range of 14.1 % (0.10), 4.3 mW. A wider ring
   gains k x 160 / (90 k + 70) at most: the off units' load sets the ceiling,
   so the fast end waits for the measured factor.
5. **DAC bias node**: a 1 x 5 um unit has 2.34 % current mismatch (120
   instances, tt, scratch deck; 0.5 x 2 um has 6 %), so the cells hold about
   5 400 um2 of gate. Fed by the bias's 10 uA their line slewed from vdd for
   microseconds after pd fell (43 of 184 uA at 1.5 us, DAC alone, fine 512).
   Fix: ib_dac mirrored ten times into the cells' diode; within 1 % 500 ns
   after pd falls (the bias alone settles in 130 ns).

6. **Mismatch of multiplied devices**: the kit scales a device's mismatch by
   its `mult` parameter, not by `m`, so each 16-LSB cell (`m=16`) drew one
   unit's deviation and the 120 replicas that set vlo one draw: in 20 samples
   at tt the DAC's DNL ran 0.64 to 1.35 LSB and 5 of 20 bank samples passed
   0.06 step (units whose switch sat low in Vt were partly on when off). Fix
   (commit c4c36ad): `mult` beside every `m`; dac bench 0.184 to 0.377 LSB and
   0.013 to 0.057 step. The DAC's switches now scale with their current (at
   ss_hot a carry stood 0.86 LSB without mismatch).
7. **Attempt: a long plate path of its own** (an L = 4 um nfet from each
   plate to vss on a replica gate, the oai21 back on vss), since a minimum
   switch's Vt spreads about 55 mV: the dac bench's unit sums then missed
   the whole bank's steps by 0.115 of a step at tt (the device's channel
   couples each plate to the shared gate line). Not kept; with `mult` on the
   replicas the vlo path meets the bank's DNL.

8. **Compact view for transients** (`benches/dcoview.py`): units and cells
   whose decode lines hold still in a run are merged by line level into one
   instance, so a run at one code holds 9 to 18 instances in place of 319.
   First cut with `m=` on the merged instance line: it matched the whole cell
   under signoff's `ngbehavior=hsa` (tt, band 0 fine 768: 2.243371 against
   2.243413 GHz) but not in ngspice's default mode, where the kit's MIM (a
   subcircuit around a plain capacitor) kept one unit (band 0 fine 1023:
   2.018 against 2.310 GHz settled). Fix: each merged count gets its own copy
   of the unit with every device line multiplied; both modes then give 2.3105
   GHz at band 0 fine 1023 and 0.6645 GHz at band 128 fine 1023 (whole cell
   0.6645 under hsa), 4 to 6 s of ngspice against 185 to 300 s. The range
   bench's 12-ns decks read the ring before it settles (band 0 fine 1023:
   2.332 GHz 5 ns after the kick, 2.310 from 20 ns on).

9. **Fine gain above its row** (dco bench, tt / ss_hot / ff_cold): 144 to
   170, 135 to 199 and 146 to 169 ppm/LSB against 87.5 to 162.5; LSB at
   1.2 GHz 205 / 239 / 200 kHz against 200. Fix: the DAC cells' diode 278 ->
   370 units (0.27 uA a unit): 112 to 132, 106 to 154, 114 to 132 ppm/LSB;
   159 / 185 / 156 kHz; DAC DNL 0.206 to 0.425 LSB in 20 samples (dac bench).
10. **ckv's edges time the period poorly**: at 40 steps a cycle a slow band's
   ckv edge gets one or two time points (2 700 ppm cycle to cycle at band
   254). Fix: periods on the ring node at vdd/3 (170 ppm), duty on ckv.
11. **Fine-write settling**: a 512-LSB write overshoots by about a third of
   the step and settles to one LSB in 221 / 241 / 189 ns (tt, ss_hot,
   ff_cold): the cells' gate line, about 70 pF of unit gates, recovers with a
   time constant of about 45 ns. The sweeps hold one fine code a run; band
   writes settle to one LSB in 8 ns.
12. **Table between measured bands** (model bench): the period is not linear
   in the bank's capacitance near band 0 (the chord misses band 8 by 24 to 34
   LSB at tt). A spline of period in C through every 16th band: 0.93, -10.0
   and 0.32 LSB at band 8 (tt, ss_hot, ff_cold), within 0.7 at bands 100 and
   247. Open at ss_hot's top.
13. **Code-update kick** (dac bench, a written DCO against one held at the old
   code): a write makes the ring run fast for about 10 ns whatever its sign;
   at the segment carry 527 <-> 528 the phase moves -25.2 and -22.2 ps (tt),
   within a segment -3.3 and -1.6 ps; about 1.6 ps a unit switched on. Cause:
   an off cell's drain charges to vdd through its unit and dumps onto vr when
   its switch closes. The tone at f_ref of a 1-LSB toggle across a carry is
   -30.8 dBc: ref_spur misses on it (-29.7 / -28.8 / -29.9 dBc with the other
   blocks' load). Fix direction: steer an off cell to a node held at vr (as
   the binary DAC's attempt, reference spur, note 6). Not built.
15. **Attempt at dac_kick and ref_spur: the DAC steered** (a copy of the cell
   outside the tree): each cell and bit gets a second switch, from its drain
   to a node dmp, on when it is off (an inverter a cell), and a five-transistor
   amplifier with a sink holds dmp at vr (about 6 uA of bias, 23 uA keep-alive;
   the binary DAC's amplifier of reference spur, note 6). The dac bench's kick
   at a segment carry 0.357 / 0.626 / 0.102 ps at tt / ss_hot / ff_cold (23.7
   / 27.6 / 21.9 without), the toggle's tone at f_ref -67.3 / -62.3 / -78.0
   dBc; the spur runs at tt -47.4 dBc (update -67.7, the other blocks -48.3).
   Not in place: run B, the model and the whole sign-off have not run on it,
   and run B's first correction at ss_hot went the wrong way with the binary
   DAC's amplifier (reference spur, note 8).
14. **Run B's DCO crept after its start** (loop bench, tt, on 10b94e0's
   parent tree): +0.3 % from 2 to 50 ns at a fixed code, B's start 1 711 ppm
   off and one count error. Cause: the logic's bridges start low, so the
   operating point saw every code line low (all bank rows on, the DAC's rows
   off); at time 0 the lines moved, and the bank's vlo and the DAC's gate line
   recovered over 100 ns. Fix: lines still in the run from sources at their
   level, moving lines held at the preset's level in the operating point
   (.ic): the pre-run's DCO settles within 10 ns (1.2016 GHz at 10 ns, 1.2000
   from 30 ns on). The same start stood behind the old bank's creep in run B.

## Sign-off and CI

1. **CI of 9d82d7b on a second machine failed after 68 minutes** (8 cores,
   23 GB, nothing else running; SIGNOFF FAIL): the model bench passed its
   30-minute time-out at every corner (its block runs 2 450 s of ngspice at
   tt against 764 to 789 s where it was made) and run A at ff_cold its
   40-minute safety net; every other bench ran two to three times slower.
   Cause: up to 16 ngspice runs on 8 cores, and limits by wall-clock seconds.
   Fix: benches/simgate.py starts a run only on a free core (and with the
   memory for it), by priority; no bench limits itself by seconds; the
   sign-off starts every bench at once (-j 64), since the locked rows' order
   put the loop and model benches behind the 46 runs of the iq bench (they
   started 10 minutes into a run); time-outs of 100 minutes (the loop's 120)
   hold the queue.
2. **Two whole-loop runs never started** (make loop-full at ff_cold and
   ss_hot, 40 minutes lost): a waiter of another version of simgate took
   their queue tickets for stale and removed them, and a waiter whose ticket
   was gone never came first. Fix: a ticket is live while its waiter holds an
   flock on it, and a waiter lays a removed ticket again.
3. **The retime fault cost a whole hand-over sweep at every corner** (1 580 s
   of ngspice a corner at tt under load, the most of any block bench): aimed
   at the counter bench's capture phase of the retime (row
   retime_capture_phase, about 300 s a corner). Clean -0.089 / -0.133 /
   -0.088 T; with flop A on ckvb +0.286 (tt), +0.242 (ss_hot), +0.329
   (ff_cold): the row fails at tt and ff_cold. Later moved to its own
   retime bench (the retime alone, 24 REF phases in short cycles, about
   10 s a corner): clean -0.093 / -0.138 / -0.092, patched +0.282 / +0.238
   / +0.326.
4. **The band-group fault cost the whole dco sweep at every corner** (520 s
   a corner at tt): aimed at the bank bench's carries (row dco_bank_carries,
   77 to 93 s a corner). The clean bank rises at two carries at ss_hot (into
   bands 8 and 32 at fine 1023), the steps that dco_band_monotonic counts
   there; the fault rises at the carry into band 16 (+6.05 % at tt).
5. **CI of a957169 passed its 120-minute cut** (the machine that judges a
   stop; no verdict printed). The ledger of the same tree's CI on this
   machine (ad9393e, no fault run) sums 39 700 s of ngspice against the
   architecture's 12 000: loop 18 700 (run A 2 270 s and run B 1 570 s at
   tt, two one-cycle pre-runs of B's deck 550 s each, the TDC's stage delay
   525 s), model 6 900, handover 5 200, dco 3 800, counter 3 600, tdc 900.
   Cause: the benches were cut for wall time on a machine with idle cores,
   not for CPU. Fix: every bench cut for its CPU (below); the tests run
   beside the sign-off.
6. **Attempts at the dco bench's CPU** (about 1 000 s a corner at tt, the
   sweep 73 % of it): 25 steps a cycle in the sweep read every frequency
   0.19 % low and step_over_fine 1.3 % low; a shorter window at fine 1023
   moved step_over_fine 0.1464 -> 0.1487; every unwritten code input held
   through a resistor lengthened settle_band 11.1 -> 11.9 ns; code-step band
   segments of 45 ns read settle_band 4 ns short (the off-plate creep). All
   undone. Kept: kit buffers only on pd, the band and the written fine
   inputs of the code-step and start-up decks (code step 200 -> 112 s at
   tt, same figures to 0.05 ns). Power: a short first REF pulse read the DCO
   2.4 % fast, a full ring preset failed its operating point, a window at
   10-30 ns read 7.67 mW (power moves with REF's phase): kept the main run;
   the pre-run lean (codes through resistors, 6 fF divider loads, 70 ns),
   304 -> 220 s.
7. **Attempts at the loop bench's CPU** (5 900 s of ngspice at tt, 7 850 at
   ff_cold): run A's time step 60 ps in place of 30 took 26 % fewer steps
   but 9 % less CPU (device evaluation is 78 % of its analysis) and read a
   TDC word a stage apart: not taken. Kept: the TDC's stage delay in 7-period
   REF cycles (525 -> 177 s, tau equal at tt and ff_cold, +0.4 % at ss_hot),
   one pre-run of B (B's code the table's for the target over the ratio that
   the pre-run shows, 372 against the secant's 371 at tt), A's table DCO at
   the preset's codes from time 0 with 2 ns holds, REF placed from 24 edges,
   runs ending 1 ns after their last REF fall: 4 435 s at tt, 6 338 at
   ff_cold, locked 1, step_err 8.73 and 9.70 %. Run A is about 34 cycles of
   55 s: its coarse step, the gear, the step at cycle 8, a 7-cycle settle and
   the 16-cycle lock count. A_AFTER_LOCK 1 was tried and undone: at ss_hot e
   moves from -0.008 to +0.117 cycle within the last 16 cycles up to lock,
   a drift at the 1/8-cycle bound.
8. **The loop bench's runs saw no REF in a clean clone under /work/ci_run_7xeX**
   (the CI of f3e132a, stopped at 20 minutes): ngspice lower-cases the
   d_cosim model line, sim_args too, so Icarus could not open the .vvp at
   its absolute path (`.../ci_run_7xex/...`) and the logic never ran; the
   pre-run of B then found no REF edge. Earlier clones lay in lower-case
   folders. Fix: the .vvp goes by its bare name beside the deck (copied
   there), a name with capitals is refused, and a test writes a deck from
   folders with capitals.
9. **-j 64 held benches back** (CI of 24e042b): the sign-off has 104 bench
   runs (46 iq, 23 outbuf, 6 ckbuf and the rest), so the hand-over, counter,
   retime and I/Q buffer benches did not start until iq runs, waiting in the
   ngspice queue at the lowest priority, ended; the retime bench's 20-minute
   time-out would have counted its wait behind the loop, model and hand-over
   runs. Fix: -j 128, every bench at once, and the retime's time-out 115
   minutes as every other bench's.
10. **The band-group fault caught nothing** (CI of 24e042b, SIGNOFF FAIL):
    its row, dco_bank_carries, already fails on the clean tree at ss_hot
    (pending), and the sign-off counts a fault only where its row passes
    clean; on copies it is caught at tt (0 rises clean, 2 patched). Fix:
    the fault is aimed at the dco bench's dco_band_step (step_over_fine
    0.15 to 0.19 clean, 0.99 to 1.15 patched, limit 0.5), which costs the
    faults check the dco bench (about 1 000 s of ngspice a corner).
11. **Attempts at ngspice's cost a time step** (decks of 15 to 25 ns at tt):
    abstol 1e-9 with vntol 1e-4, 4 % less CPU; reltol 3e-3, 7 to 10 %; both
    with reltol 2e-3, 24 %, but REF and ckv crossings moved by up to 1 ps; the
    hand-over deck at T/30, 18 %, but one retime decision turned. gmin or
    abstol 1e-10 left run B's ff_cold convergence (6.5 iterations a point) as
    it was; rshunt 1e9 lost its operating point. The model's band table from
    fewer runs (per-bit superposition; the fine range from every 16th band)
    missed by up to 11.8 % and 16 LSB. None taken.
12. **CI of 8bdb325 took 93 min 48 s** (faults 4 of 4 caught): the counter
    and tdc benches' chains waited behind the loop, model, hand-over and dco
    runs and ended last; in the faults check the dco sweep ran two at a time.
    Fix: counter and tdc at priority 1, the dco sweep and the model's block
    runs four at once: 89 min 59 s (CI of 665109b), the same figures. The sum
    stays over 12 000 s: decks with the TDC on transistors (1 212 of the whole
    loop's 1 807 MOSFETs) take 64 % of it. A stray ngspice run of an
    experiment held one core through both CIs.
13. **Attempt at ngspice's device bypass** (`.option bypass=1`, 45 ns of run
    B's ff_cold deck from the CI of 665109b, alone): 397 s of CPU against 495,
    but the ring's edges moved by 80 to 290 ps within 15 ns, the DCO about
    0.8 % off (one fine LSB is about 0.015 %). Not taken.
