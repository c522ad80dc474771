# Review table

Every finding of the design review (first round on the plan: R1 to R10 and the
minor ones; second round on the built first loop and the revised plan: S1 to
S15) and every case of the second reading of the plan (doc/design_review.rst,
cases 1 to 3), with the test or run that covers it and its state. "Built"
means the part exists and the named test or run exercises it; "open" names
what still lacks it. Rows of `signoff/pending` are named by key. Runs named
"CI" are the sign-off of `.ci/run` named in the README's results; "plant" is
`tests/rtl/run.sh` (the logic around a behavioural plant); "model" is the
`model` bench or the logic bench around the model (model/tb/logic_bench.py).

| finding | what must hold | test or run that covers it | state |
|---|---|---|---|
| R1 acquisition gear and loop delay | gear (now 1.5x), phase margin >= 45 deg tracking, >= 30 deg acquiring with the loop delay; Kp, Ki and tau/T registered constants | `model/loop_linear.py` with `tests/test_loop_linear.py` (phase margin at alpha +-10 %, delays 2.0, 2.5 and 3.0); the model bench's assertion `model_assertions`; RTL `loop_gain`, `pi_filter` (constants from KF and FCW, registered) | built; phase margin met at every delay (>= 45.3 deg acquiring at delay 3.0); the pole-radius bound is S9; a gear change now moves no state and steps fine only by the change of g Kp e (`tb_units` case of `pi_filter` with `loop_gain`; it stepped fine by about 9 LSB for a cycle in the whole transistor loop at ss_hot before: failure notes of the closed loop, 28) |
| R2 lock window above one TDC step | lock when \|e\| < max(1/8, 2 tau/T) for 16 cycles; loss at \|e\| > 1/4 for 4 cycles | plant case tau/T = 0.072 (lock shown); model logic bench case `wrap`; model assertion lock window over one TDC step; the loop bench's lock window | built |
| R3 band step against the tracking window | 8-bit bank; band step <= 0.25 of the fine range, monotonic; learned step per region, updated | `dco` bench rows `dco_band_step_plan`, `dco_band_monotonic`; plant cases r3s (passes), r3 and r3b (listed misses, failure notes of the logic, 17); model logic bench `steps20` (passes) and `steps20_rand` (miss); model ramps (`track_lock`, `track_fine`) | DCO step built; one non-monotonic step at ss_hot open (`pll:spec:dco_band_monotonic`); learned steps per carry level, the gear after a band step and band tracking in ACQUIRE built (r3 and r3b now pass); tracking on the measured bank still loses lock at the first crossing of a carry level (`pll:spec:track_lock`, failure notes of the loop model, 1 and 8 to 14) |
| R4 DCO top frequency against extraction and tracking | schematic >= 1.7 GHz at ss_hot, fine 70 %; <= 0.55 GHz at ff_cold, fine 30 % | `dco` bench rows `dco_top_window`, `dco_bottom_window`, every corner | built (schematic); extracted rows wait for the layout (`cell-dco-layout`) |
| R5 simulation budget | runs short enough for CI; every bench prints its time | every bench prints `wall_s`; the loop's two-run route (S13); CI's time printed by `.ci/run` and in the README | built; the model bench takes 7.7 to 9.1 minutes a corner under load against the plan's 8 (`model`) |
| R6 counter sampled on its own edge | CKR from a rising then a falling ckv flop; count settled within T/2 | `counter` bench `counter_count_errors`, `counter_ckr_margin`, every corner | built |
| R7 lock point near the TDC wrap | rising edge parked half a DCO period after REF | RTL `phase_det` (init e = 1/2 - eps); the loop bench's +0.3-cycle step (runs A and B); model steps +-0.3 at FCW 12 and 24 (`model_assertions`, 1/e within 25 cycles) | built; a +-0.3-cycle step raises lol for a few cycles (|e| > 1/4 for 5 cycles at alpha 0.10 and delay 3): listed, failure notes of the logic, 17 |
| R8 period normalisation | mean of rising-to-falling and falling-to-rising distances; T/tau within 2 % at duty 46 and 54 % | RTL `tdc_norm`; plant cases at 46 and 54 % (1.0071 and 0.9949 of the truth); model logic bench `duty46`, `duty54` | built; NORM now spans every whole period of a word: the model's duty46 case reads 0.0 % (was 2.2 % high; failure notes of the loop model, 3) |
| R9 cold start trusts the first counts | BIAS passes only 16 cycles after pd falls, then on two non-zero counts within +-1; time-out to CAL_FAIL; the model's start-up from a pd-release run | RTL `seq`; plant case `late`; model logic bench `late_start`; `bias` bench `startup_to_1pct_ns`; the model's start-up fit (dcolib.startup) | built |
| R10 calibration-failure test | recount the end band with the fine code at its rail before CAL_FAIL | plant case r10 (rail: locks; short: CAL_FAIL, lock low); model logic bench `rail_ok`, `rail_fail` | built |
| minor: DCO duty | row 46 to 54 %, design target +-3 % | `dco` bench `dco.duty_pct` | built |
| minor: fine LSB at the +30 % gain corner | <= 200 kHz at 1.2 GHz | `dco` bench `dco_fine_lsb` | built |
| minor: fine-code toggling tones at f_ref/2 | spur estimate from the per-cycle disturbance | `benches/spurlib.py` (update run), `model/spur.py`, `tests/test_spur.py` | built: -43.5 dBc measured at tt (schematic, binary DAC), -46.3 dBc from the LSB; the spur at f_ref is open (-19.1 dBc at tt with the binary DAC; a steered DAC met it at the three corners but was undone: `pll:spec:ref_spur`, failure notes of the linear loop, noise budget and reference spur, 5 to 8) |
| minor: register preset | BAND, FINE and start state through the registers | RTL `regs` (CTRL.start); the loop bench writes them | built |
| S1 lock graded by the logic itself | edges per REF cycle and the REF-to-ckv phase from the waveform; e within one TDC step of it; the coarse loop steps at every corner | loop bench, runs A and B: `a_edge_errors_last16`, `a_phase_drift_cycles`, `a_e_vs_wave_max_cycles`, `b_count_errors`, `b_first_corr_ok`; row `loop_a_band_steps`; `tests/test_loop_measure.py` | built |
| S2 the loop parks at the TDC wrap at ss_hot | TRACK's phase step wrapped into (-1/2, 1/2]; two discarded words and the DCO's settling after a write; hand-over offset under a quarter period; the model takes the offset | RTL `phase_det`, `seq`; `handover` bench (`handover_offset`, `handover_step`), every corner; loop route at ss_hot (`lock_corners`); model fit of the offset | wrap, discards and matched paths built (offset +-0.016 T); count + fraction still misreads a cycle in a 13 ps zone (`pll:spec:handover_step`, failure notes of the hand-over, 3); a second count instant meets handover_step in schematic at the three corners but is not in place: it costs the counter its 1.05 x point at ss_hot (notes 6 to 9) |
| S3 fine DAC non-monotonic under mismatch | segmented DAC, units for sigma <= 5 %, DNL <= 0.5 LSB in 20 samples | `dac` bench (not built) | open: the drawn DCO's part; the binary DAC's 512 carry also sets the reference spur (`pll:spec:ref_spur`; a steered DAC met the spur but was undone, failure notes of the linear loop, noise budget and reference spur, 5 to 8) |
| S4 fine gain compresses at ss_hot | headroom >= 0.35 V at ss_hot; incremental gain within +-7 %; pushing printed | dco bench rows (not built) | open: the drawn DCO's part |
| S5 counter row weaker than the plan | counts right to 1.25 x the corner's DCO top frequency | `counter` bench measures the DCO's top itself (`counter_fmax_need`, margin 1.05 to 1.10) | built |
| S6 DCO table biased by short settling | table settled from the measured settling; its code reproduces FCW x 50 MHz | `dco` bench `dco_table_settled`, `dco_table_code`, `code_drift_ppm`, the code-step figures | settling built; the code misses by 1.2 to 4.5 LSB because the bank's off plates float (`pll:spec:dco_table_code`, failure notes of bias and DCO, 15) |
| S7 logic misses setup at the slow corner | falling-edge clocking, products in carry-save form, a pipeline register if needed; >= 2 ns setup, >= 0 hold at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate | `logic` bench: `flow/logic_sta.sh`, rows `logic_sta_setup`, `logic_sta_hold`; `tests/test_sta_slack.py` | built (2.25 ns, 0.142 ns on the mapped netlist, logic bench run of commit 1b45988); the routed flow is open (`flow`) |
| S8 bandwidth outside its row | fine-gain calibration sets Kp, Ki; alpha ~ 0.10, rho 1/32, gear 1.5x; bandwidth the -3 dB of the closed-loop phase transfer | RTL FCAL (KF within 3 % of the plant's); model bench `bandwidth_mhz` at FCW 12 and 24: the linear loop as built fitted to the RTL loop's step responses (the sum of the impulse response took the locked loop's wander: failure notes of the loop model, 16) | built |
| S9 pole-radius bound | <= 0.95 at the alpha extremes, both gears | `model/loop_linear.py`; model assertion at the delay as built | 0.9455 at delay 3.0 (as built); 0.9505 at delay 2.0 (failure notes of the linear loop, 4) |
| S10 pd and loss of lock leave the loop dead | pd -> IDLE, pd falling -> BIAS; lol -> ACQUIRE with the band kept; CTRL clears err and lol | plant sequencer case; model logic bench `pd_locked`, `slip` | built |
| S11 an FCW write leaves the loop idle; NORM follows FCW | FCW write -> SEARCH; NORM = tau/T_ref | plant case FCW 24 -> 16; model logic bench `fcw_change` (12 -> 24 -> 17), `refused` | built |
| S12 counts that span a code write | two discarded words after every write; FCW 16 with the target just below band 128 | RTL `seq`; plant case s12; model logic bench cold starts at FCW 12, 16, 17, 24 | built |
| S13 the whole transistor loop takes an hour a corner | the two-run route in CI; the whole loop as `make loop-full`, recorded at every corner | loop bench (route: A on the corner's DCO table, B started from its preset's codes and node voltages after pre-runs, the model on the same step: `step_err_pct`), `make loop-full` (started as B is); CI's time printed | built; the loop bench took 29 to 35 minutes a corner in the CI of aadfd28 (41 to 43 in that of 91d1c38), which took 45 min 51 s in all against 45 (`ci-time`); `make loop-full` at tt, ss_hot, ff_cold recorded in the README (tt and ff_cold lock, at cycles 40 and 34; ss_hot shows no lock in 42 cycles: failure notes of the closed loop, 25) |
| S14 benches that cannot fail | sweep fine gain and tau, hold undershoot and decay to the linear loop; the reset test presets, starts and forces a coarse step | plant case gain sweep (within 0.016 cycle of the linear loop); model logic bench `gain_tau` (the mean of 8 steps, 0.194 to 0.215, against the linear loop as built with the DCO's code-step overshoot, 0.159 to 0.278); reset test (`logic_reset`); the logic [[fault]] | built (failure notes of the loop model, 4) |
| S15 top-frequency target against the extraction factor | extract ring and bank first; schematic target 1.3 GHz / factor | not built | open: the drawn DCO's part (`cell-dco-layout`) |
| case 1 (doc/design_review.rst) start check passes while the bias rises | count check only 16 cycles after pd falls; the model's start-up from a pd-release run | as R9 | built |
| case 2 (doc/design_review.rst) no period normalisation at low FCW | measure tau in band 0 during the search, scale to FCW | RTL `tdc_norm` (NORM = tau/T_ref in band 0, tau/T = FCW x NORM) | built |
| case 3 (doc/design_review.rst) the first band step after a cold start | a trial band step, or a measured step, before lock; regions seeded from their neighbour | RTL FCAL measures the step between the searched band and the next and seeds every region by the bank's curve; plant learned step within 10 % at FCW 12 and 24 | built by measurement, not by a trial step (`coarse-trial-step`) |
