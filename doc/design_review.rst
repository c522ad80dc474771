Design review
=============

Every finding of the four rounds of the design review (R1 to R10, S1 to S15,
T1 to T11, U1 to U8 and the minor ones) and every case of the plan's second
reading (cases 1 to 3, read without simulation), with its severity for lock, a
locked row or the sign-off, the test or run that covers it, and its state. CI
is the sign-off of commit 42810e5 (schematic; *model* where the model fitted to
schematic block runs gives the figure), plant is the logic's bench around a
behavioural plant, model bench is the logic's bench around the loop model,
pending keys are those of ``signoff/pending``, and failure notes are cited by
section and number.

.. list-table::
   :header-rows: 1
   :widths: 14 20 7 20 18 21

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - R1 acquisition gear and loop delay
     - A 4x gear at the +30 % gain corner puts the pole radius near 0.99; at 3 MHz x 4 the loop is unstable.
     - high
     - Gear 1.5x, calibrated gains as registers, rho 1/32; loop delay 3 cycles as built.
     - model_assertions (pole radius, both gears); bandwidth; tests/test_loop_linear.py.
     - Met: pole radius 0.9455 at every corner, bandwidth 1.531 to 2.036 MHz (CI, *model*). Phase margin at the delay as built: not shown.
   * - R2 lock window under one TDC step
     - At ss_hot, FCW 24 one TDC step (0.068 to 0.072 cycle) exceeds a 1/16-cycle window: lock never holds.
     - high
     - Lock when ``|e|`` < max(1/8, 3 tau/T), at most 7/32, for 16 cycles (2 tau/T before T11); loss at ``|e|`` > 1/4 for 4 cycles.
     - Plant case tau/T = 0.072; model bench case wrap; loop bench run A.
     - Met (CI: plant bench, lock_corners). The window against the loop's wander at ss_hot: T11.
   * - R3 band step against the tracking window
     - One learned step cannot match the binary carries within the 2.5 MHz that loss of lock allows.
     - high
     - 8-bit bank, band step <= 0.25 of the fine range, monotonic; learned step per band region.
     - dco_band_step_plan, dco_band_monotonic; plant r3s, r3, r3b; model bench steps20, steps20_rand; track_lock.
     - Band step met (0.146 / 0.185 / 0.136, CI). Open: 2 non-monotonic steps at ss_hot (dco_band_monotonic); r3 and r3b listed misses; steps20_rand fails (logic_bench); track_lock 0 (T1).
   * - R4 DCO top frequency against extraction
     - 1.35 GHz schematic x 0.8 extraction = 1.08 GHz, under 1.2.
     - high
     - Schematic >= 1.7 GHz at ss_hot (fine 70 %), <= 0.55 GHz at ff_cold (fine 30 %); then >= 1.3 GHz extracted.
     - dco_top_window, dco_bottom_window; the extracted DCO rows.
     - Met on the schematic (CI; dco_fmax 2.055 GHz at ss_hot). Extracted: not built (cell-dco-layout). Range over temperature: T2.
   * - R5 simulation budget
     - 120 I/Q runs and a whole transistor loop of 40 to 110 minutes a corner.
     - medium
     - Mismatch at tt only, short runs, the two-run route; every bench prints its time.
     - Each bench's wall_s; CI's time.
     - CI 28 min 0 s (42810e5). Open: the model bench 14.1 to 14.5 minutes a corner against 8 (model).
   * - R6 counter sampled on its own edge
     - At odd FCW the count is 2 short every other cycle.
     - high
     - CKR from a rising then a falling ckv flop; count settled within T/2.
     - counter_count_errors, counter_ckr_margin.
     - Met (CI: 0 count errors at every corner).
   * - R7 lock point near the TDC wrap
     - The 0.3-cycle step crosses the hand-over at FCW 24; at ss_hot the held edge drifts onto it.
     - high
     - Rising edge parked half a DCO period after REF.
     - Loop bench +0.3-cycle step (runs A and B); model +-0.3-cycle steps; plant case preset.
     - Met (CI: A locks at cycle 33 at every corner; model step inside 1/e in 9 to 11 cycles). Plant case preset a listed miss (lol for 5 cycles; failure notes, loop logic, 17).
   * - R8 period normalisation measures the high time
     - At 46 or 54 % duty T/tau is 8 % off: bandwidth fails at the low-gain corner.
     - medium
     - Mean of both edge distances; NORM over every whole period of a word.
     - Plant and model bench cases duty46, duty54.
     - Met (CI: plant bench). duty46 read 0.0 % after the fix (failure notes, loop model, 3).
   * - R9 cold start trusts the first counts
     - A count while the bias still rises makes a wrong search decision; lock_time fails unflagged.
     - high
     - BIAS passes 16 cycles after pd falls, then on two counts within +-1; time-out to CAL_FAIL.
     - Plant case late; model bench late_start; bias_settle; lock_time.
     - Met (CI: bias settles in 0.133 / 0.133 / 0.130 us; lock_time 3.82 to 4.28 us, *model*).
   * - R10 calibration-failure test
     - A DCO that reaches 1.2 GHz only at the rail raises CAL_FAIL wrongly.
     - medium
     - Recount the end band with fine at its rail before CAL_FAIL.
     - Plant case r10; model bench rail_ok, rail_fail.
     - Met (CI: plant bench; not among logic_bench's failures).
   * - R minor: DCO duty
     - Written as +-4 % and +-3 %.
     - low
     - Row 46 to 54 %, design target +-3 %.
     - dco_duty.
     - Met (CI: 47.6 to 50.8 % over the corners).
   * - R minor: fine LSB
     - LSB at the +30 % gain corner.
     - low
     - <= 200 kHz at 1.2 GHz.
     - dco_fine_lsb.
     - Met (CI: 175 / 167 / 178 kHz).
   * - R minor: fine-code toggling
     - Tones fall at f_ref/2, not f_ref.
     - low
     - The f_ref/2 tone printed beside the spur.
     - make spur (outside CI).
     - Printed: -43.9 dBc at tt (commit a5ff33f, *model* from a transistor run).
   * - R minor: register preset
     - The loop bench needs BAND, FINE and the start state.
     - low
     - Preset through the registers (CTRL start).
     - Loop bench run B.
     - Met (CI).
   * - S1 lock graded by the logic itself
     - A count path that dropped an edge a cycle would lock at 1.25 GHz and pass; at ff_cold the coarse loop never stepped.
     - high
     - Edges per REF cycle and the REF-to-ckv phase from the waveform; every preset makes the coarse loop step.
     - Loop bench figures; loop_a_band_steps; tests/test_loop_measure.py.
     - Met (CI: one band step in run A, 0 count errors in run B, at every corner).
   * - S2 the loop parks at the TDC wrap at ss_hot
     - The count's boundary lay at least 0.23 T after the TDC's zero: a limit cycle about the wrap.
     - high
     - Wrapped phase step in TRACK, two discarded words, matched REF paths.
     - Hand-over bench (handover_offset, handover_step); lock_corners at ss_hot.
     - handover_offset and lock_corners met (CI). Open: handover_step 21.3 / 15.6 / 26.2 stages; attempts not in place (failure notes, hand-over, 3 and 6 to 9).
   * - S3 fine DAC non-monotonic under mismatch
     - Unit sigma 17 %: the 511 to 512 carry falls with probability 0.43.
     - medium
     - Segmented DAC (sizing revised by T5).
     - dac bench, DNL <= 0.5 LSB in 20 samples.
     - Not built (the drawn DCO's part; no dac bench).
   * - S4 fine gain compresses at ss_hot
     - Band 38: -22 % gain bottom to top, vr 1.41 V of 1.71 V.
     - medium
     - Headroom >= 0.35 V at ss_hot; incremental gain within +-7 %; pushing printed.
     - dco bench rows (not built).
     - Not built. dco_fine_gain met (109 to 139 ppm/LSB at ss_hot, CI); headroom and incremental gain not shown.
   * - S5 counter row weaker than the plan
     - The row asked 1.5 GHz; the search visits band 0 (2.54 GHz at ss_hot).
     - medium
     - Row at 1.25 x the corner's DCO top.
     - counter_fmax_need.
     - Met (CI: 1.10 / 1.05 / 1.10).
   * - S6 DCO table biased by short settling
     - At ss_hot the loop held phase at fine 271 to 276 where the table put 1.2 GHz at 326.
     - medium
     - Holds from the measured settling; the table's code must reproduce FCW x 50 MHz.
     - dco_table_settled, dco_table_code.
     - dco_table_settled met (CI). Open: dco_table_code 1.73 / 4.52 / 1.17 LSB (off plates: T3).
   * - S7 logic misses setup at the slow corner
     - ss_100C_1v60: tdc_r to e -12.5 ns, register to fine -18.2 ns.
     - high
     - Logic on REF's falling edge, carry-save products, one pipeline register (rho 1/32).
     - logic_sta_setup, logic_sta_hold; flow rows.
     - Met on the mapped netlist (CI: 2.247 / 0.142 ns). Routed flow not built (flow_setup, flow_hold, flow_violations).
   * - S8 bandwidth outside its row
     - Measured gains give alpha 0.20 to 0.31 and 2.7 to 4.85 MHz (row 1 to 3).
     - high
     - Fine-gain calibration sets Kp and Ki; alpha about 0.10, rho 1/32, gear 1.5x.
     - bandwidth at FCW 12 and 24.
     - Met (CI: 1.531 to 2.036 MHz, *model*).
   * - S9 pole-radius bound unreachable
     - rho 1/16: 0.956 at alpha - 10 %, against <= 0.85 planned.
     - medium
     - rho 1/32; bound <= 0.95 at the alpha extremes.
     - model_assertions; tests/test_loop_linear.py.
     - Met at the delay as built (0.9455, CI); 0.9505 at delay 2.0 (failure notes, linear loop, 4).
   * - S10 pd and loss of lock leave the loop dead
     - pd while locked: after it clears, 0.97 to 1.68 GHz swings for about 2000 cycles; lock never returns.
     - high
     - pd to IDLE, pd falling to BIAS; lol to ACQUIRE with the band kept; CTRL clears err and lol.
     - Plant sequencer case; model bench pd_locked, slip.
     - Met (CI: plant bench; not among logic_bench's failures).
   * - S11 an FCW write leaves the loop idle
     - FCW 23 written while locked: IDLE for 500 cycles; lock falls, lol does not.
     - high
     - FCW write to SEARCH; NORM = tau/T_ref, tau/T = FCW x NORM.
     - Plant FCW 24 to 16; model bench fcw_change, refused.
     - Met (CI: plant bench; not among logic_bench's failures).
   * - S12 counts that span a code write
     - FCW 16: the word spanning a write reads 70.7 against 55.7; the search ends 13 % off.
     - high
     - Two discarded words and the DCO's settling after every write.
     - Plant case s12; model cold starts FCW 12 to 24; fault-logic-discard.
     - Met (CI: lock_time 3.82 / 3.94 / 4.28 us, *model*; the fault caught).
   * - S13 the whole transistor loop takes an hour a corner
     - CI took 75 minutes.
     - medium
     - Two-run route in CI; make loop-full recorded at every corner.
     - Loop bench (route); make loop-full; CI's time.
     - Route in CI. CI's time open: 28 min 0 s where 42810e5 was made, 68 minutes on a second machine; on this machine the three loop benches held seven cores for over 40 minutes (failure notes, sign-off and CI, 1). make loop-full (9b8dd5c): ff_cold locked at cycle 34; tt and ss_hot no lock in 42 cycles (loop-full-lock; closed loop, 30).
   * - S14 benches that cannot fail
     - Lock checks pass for a fine gain of 1.0e-4 to 2.0e-4 with the gear forced on; the reset test never starts the loop.
     - medium
     - Gain and tau swept against the linear loop; reset test presets, starts and forces a coarse step; a logic fault.
     - Plant gain sweep; model bench gain_tau; logic_reset; fault-logic-discard.
     - Met (CI: logic_reset, fault caught; gain_tau: failure notes, loop model, 4).
   * - S15 top frequency against the extraction factor
     - 1.3 GHz extracted from 1.7 GHz needs a factor >= 0.765, the top tenth of 0.45 to 0.8.
     - high
     - Extract ring and bank at ss_hot first; schematic target from the measured factor.
     - DCO rows on the extracted netlist.
     - Not built (cell-dco-layout).
   * - S kept: TDC line open for REF's low half
     - About 0.8 of the TDC's 1.06 mW and a 0.9 mA step at 50 MHz.
     - low
     - None: no timing source needed; both inside their budgets.
     - tdc_power; make spur.
     - Met: TDC power 1.00 / 0.95 / 1.08 mW (CI); blocks other than the DAC -46.3 dBc at tt (failure notes, linear loop, 3).
   * - S minor: outbuf mismatch printed twice
     - Two definitions gave 5.6 and 5.44 ps.
     - low
     - Only the sign-off's 3-sigma figure printed.
     - outbuf_mismatch_rise.
     - One figure printed. Row open: 5.44 ps against 4 (CI; failure notes, clock buffer, 6).
   * - T1 carry errors of the binary bank break tracking
     - A carry level's first crossing leaves 7 to 12 MHz against about 1.5; lock falls one to six times a ramp.
     - high
     - Fully thermometric bank: 255 unit cells, every step one unit.
     - dac bench bank_dnl <= 0.06 step in 20 samples and at every corner; track_lock, track_fine on the worst sample.
     - Built: the rebuilt DCO (cells/dco_therm.spice) is in every bench (commit 10b94e0), through a compact view for transients (failure notes, rebuilt DCO, 8); bank DNL 0.013 to 0.057 step in 20 samples, 0.012 at tt (dac bench); the coarse loop lost its carry levels. Model on it (CI of d4d42ba): track_fine 20.28 % at every corner; track_lock held at tt and ff_cold, one fall at ss_hot; a calibration ending beside a region's edge meets the next region's seeded step unlearned, so a fall can come at any corner (loop model, 19 and 21; pending track_lock).
   * - T2 the bank's slow end misses at ff and 125 C
     - Band 255 at fine 30 % runs 625 MHz; at FCW 12 fine falls to 58.
     - high
     - The window held at both ends of the temperature range at each corner.
     - make dco-therm-range (benches/dcotherm/range.toml) at ss_hot and ff_cold; project rows when the rebuilt DCO enters the dco bench.
     - Slow end met: the dco bench's points at -40 and 125 C, 1.71 and 1.89 V (row dco_bottom_window_temp; 0.4285 GHz at ff_cold's own point). Fast end open: 1.948 GHz at ss_hot against 2.1 with the factor 0.6 (pending dco_top_window, dco_top_window_temp).
   * - T3 off plates float
     - The table's code moves 1.2 to 4.5 LSB.
     - medium
     - A DC path for every plate node in both states; no rshunt.
     - dco_table_code within 1 LSB 200 ns after a band write.
     - Built: every plate has a DC path; no rshunt in any deck; dco_table_code 0.41 / 0.23 / 0.27 LSB at tt / ss_hot / ff_cold 200 ns after the ring's start (CI of d4d42ba). Run B's start creep came from the bench's operating point, with the code lines low (failure notes, rebuilt DCO, 14): mended in the loop decks.
   * - T4 decoded lines registered after the code
     - A write reaches the DCO a cycle later: the S12 failure returns and the loop delay grows.
     - high
     - Next values decoded in front of the output registers.
     - Logic bench assertion that a write reaches the pins on the same edge; S12 cold starts.
     - Built: the logic's code lines are registers decoded from the next band and fine; the loop decks now drive the rebuilt DCO from them (loop_cosim's lbank and lfine).
   * - T5 segmented fine DAC fails its own DNL rule
     - 63 cells at sigma 5 %: one sample passes every carry with probability 0.17.
     - medium
     - Sized for a pass probability >= 0.99 in 20 samples.
     - dac bench DNL in 20 samples.
     - Built: 63 cells of 16 one-by-five-um units and four binary bits; with the cells' diode at 370 units (fine gain 112 to 154 ppm/LSB), DAC DNL 0.206 to 0.425 LSB in 20 samples at tt (dac bench, CI of d4d42ba).
   * - T6 the fine DAC's carry kick sets the reference spur
     - +-1 LSB at the 512 carry moves the phase by about 85 ps: -19 dBc against -35.
     - high
     - Segmented DAC; a same-sign kick <= 2.5 ps; the f_ref/2 tone printed.
     - dac bench; make spur at three corners; ref_spur.
     - Measured, not met: the dac bench's kick 23.7 / 27.6 / 21.9 ps at a segment carry (an off cell's drain dumps onto vr when its switch closes; failure notes, rebuilt DCO, 13); ref_spur -29.7 / -28.8 / -29.9 dBc from the model bench's spur runs (CI of d4d42ba). Pending dac_kick and ref_spur. Steered DAC in a copy of the cell: 0.357 / 0.626 / 0.102 ps, spur -47.4 dBc at tt (failure notes, rebuilt DCO, 15), not in place.
   * - T7 the unit-cell bank multiplies the DCO's simulation cost
     - A settled sweep of every band would take hours a corner.
     - medium
     - dco bench steps one unit at a time; the settled sweep a recorded make target.
     - Each bench's printed time; CI's time.
     - Built: the compact view merges still units by line level (4 to 6 s of ngspice a run at one code against 185 to 300 s for the whole cell); the dco bench steps one unit at a time across every row carry (352 to 466 s of ngspice a corner in the CI of d4d42ba).
   * - T8 the model compared from another starting point
     - A's step falls inside the gear, B starts up to 955 ppm off: 20.9 % at tt, 29.6 % at ss_hot.
     - high
     - The model started from the run's own state (writes, starts, e at cycle 0, step cycle; B at its own start frequency); B started from one pre-run of its own deck (the table's code over the ratio it shows). A's step after the gear not kept: A then ran 72 cycles, twice the loop bench's CI share; the model replays the gear instead.
     - model_agreement at every corner (loop bench).
     - Built; A's step stays at cycle 8 (listed as loop-a-step-after-gear). CI of ad9393e: tt 10.99 / 4.34, ss_hot 12.92 / 17.97, ff_cold 4.10 / 1.44 (A / B); with the step after the gear tt 11.17 / 3.52, ss_hot 10.71 / 15.98 (recomputed); failure notes, closed loop, 31.
   * - T9 a correction after each band step mistakes a phase step
     - Run A's +0.3-cycle step read as 1 to 3.75 MHz drives e to -0.62 cycle.
     - medium
     - None: with T1 every step is one unit and needs no correction.
     - None needed; the learned step updates only from the integrator's settled change.
     - Not built; the measured correction is not in place (failure notes, loop model, 17).
   * - T10 the fault that must move a model row runs only at a release
     - With release = true CI never shows it caught.
     - medium
     - Every fault in CI, on its shortest bench; the model bench within 8 minutes.
     - .ci/run prints the faults caught.
     - Built: every fault runs in CI on a short bench: retime (retime bench), logic (logic bench), bank row (dac bench's bank_dnl_corners, one .ac a corner), fine DAC row (model bench's lock_time). The model bench took 586 to 674 s of ngspice a corner with the spur in the CI of d4d42ba (pending model).
   * - T11 the lock window is the loop's own wander at ss_hot
     - Window 0.126 cycle, two TDC steps; a settled loop reads e down to -0.137.
     - high
     - Window from the limit cycle's measured amplitude; the bench's criterion after lock as the logic's rule.
     - make loop-full at ss_hot; run A's e after lock.
     - Built (6a990f4): window max(1/8, 3 tau/T) up to 7/32 (0.147 / 0.190 / 0.125 in the CI of 30f26bc, run A's e after lock 0.055 / 0.117 / 0.074); make loop-full locked and held at ss_hot (6a990f4, cycle 47 of 90) and tt (fd901c0, cycle 37 of 50); ff_cold not rerun (failure notes, closed loop, 32).
   * - T minor: lol on a 0.3-cycle step
     - At nominal gain a +-0.3-cycle step raises lol after four words.
     - low
     - None: lol is a correct report; the model must follow the same branch (T8).
     - Plant case preset; model bench step12, step24.
     - Kept. Plant case preset a listed miss (lock again 28 to 30 cycles later).
   * - U1 the sign-off does not fit a 2-core machine
     - 15 595 s of ngspice is about 130 minutes on 2 cores, past the 120-minute cut.
     - high
     - At most 12 000 s, a budget a bench.
     - tools/cpu.py's sum in CI.
     - Open (pending ci-time): 13 666 s in the clean-clone CI of b66cb48 (33 min 28 s on 8 cores; 16 466 s in 40 min 15 s for d4d42ba, the same figures but run B's): the rebuilt DCO now runs in every bench through its compact view; the loop 5 615, the model with the spur 1 598, the faults 1 929.
   * - U2 faults rerun whole long benches
     - The band-group fault reruns the dco sweep (1 308 s), the fine-DAC fault the model bench (1 660 s).
     - medium
     - Each fault on the shortest bench that shows it.
     - The faults' CPU lines in CI.
     - Built: the bank fault moved to the dac bench (bank_dnl_corners), the fine-DAC fault to a slip of the segmented DAC on the model bench.
   * - U3 bench time-outs past CI's own cut
     - minutes of 115 to 170 against benches of 1 to 25 minutes.
     - medium
     - About three times each bench's time in a clean run.
     - Time-outs against the run's bench times.
     - Open: in the CI of d4d42ba every bench ended 20 to 33 minutes after the start (each is 3 times its time alone or more) (they queue from the start); time-outs are 30 (model), 60 (dco, dac, hand-over), 115 and 170 (loop); the model's is 1.5 times its time there.
   * - U4 CI's time recorded from loaded machines
     - 33 000 to 38 000 s and 90 to 105 minutes beside a stray run.
     - low
     - Record a clean-clone run.
     - The README's CI line names its run.
     - Built: the README's CI line is the clean-clone CI of b66cb48 on this machine, nothing else running: 33 min 28 s, 13 666 s of ngspice.
   * - U5 the noise budget's optimum is the brick-wall case only
     - The note said the paper was not reachable; the ideal loop's minimum jitter is below the paper's.
     - low
     - Cite the section; jitter only from the loop's own transfer.
     - tests/test_noise_budget.py; noise_budget_case.
     - Built: model/noise_budget.py cites section 3.3 as it reads and uses the ideal loop for the published case only. random_jitter waits for the DCO's noise.
   * - U6 the whole loop at ff_cold not run with the lock window in place
     - tt and ss_hot locked with the three-step window; ff_cold stands on an older tree.
     - medium
     - make loop-full at the three corners on the rebuilt DCO.
     - Its records.
     - make loop-full on the rebuilt DCO (10b94e0): ss_hot locked at cycle 18 of 50 and held; tt's pre-run reached no operating point; ff_cold stopped at cycle 14 for the CI (failure notes, closed loop, 33; pending loop-full-lock).
   * - U7 run B's first correction is a sign check
     - At ss_hot B's phase error falls 0.318 to 0.295 cycle in 8 cycles, the creep of floating plates.
     - medium
     - B started without creep and judged on its error falling by a stated fraction.
     - The loop bench's B figures.
     - Open: the creep is gone from B's pre-run (failure notes, rebuilt DCO, 14); B is still judged on the sign of its first correction.
   * - U8 records that no longer match the run
     - README, pending, review table and faults README with figures of older trees.
     - low
     - Every record from one clean-clone CI run, which it names.
     - The records read against that run.
     - Partly: the README's results table, the pending list and the rows T1 to T7, T10 and U1 to U8 are rewritten from the CIs of d4d42ba and b66cb48 (the same figures but run B's) and the runs they name; older rows and notes cite the runs that made them.
   * - Case 1: start check passes while the bias rises
     - Early counts on a ramping DCO end the search mid-bank with no failure flagged.
     - high
     - Count check only 16 REF cycles after pd falls; start-up fitted to a pd-release run.
     - As R9.
     - Met (CI: plant bench; lock_time, *model*).
   * - Case 2: no period normalisation at low FCW
     - At FCW 12, ff_cold half a period nearly fills the window: no edge pair near the lock point.
     - medium
     - NORM = tau/T_ref in band 0 at the search's start; tau/T = FCW x NORM.
     - Plant and model bench cases duty46, duty54.
     - Met (CI: plant bench).
   * - Case 3: the first band step after a cold start
     - A seed 20 % off a large step loses lock just after it is shown.
     - high
     - Measured, not a trial step: FCAL measures b to b+1 and seeds every region by the bank's curve.
     - Plant learned step at FCW 12 and 24; model ramps.
     - Met by measurement (CI: plant bench). Trial step not built (coarse-trial-step); track_lock open (T1).
