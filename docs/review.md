# Review table

Every finding of the design review of the plan (one round, before any
circuit: findings R1 to R10 and the minor ones), with the test or run that
covers it and its state. "Built" means the part exists and the named test or
run exercises it; "open" names the part that still lacks it. Rows of
`signoff/pending` are named by key.

| finding | what must hold | test or run that covers it | state |
|---|---|---|---|
| R1 acquisition gear and loop delay | gear 2x, nominal 1.7 MHz, zeta about 1, Kp/FCW and tau/T latched constants; pole radius <= 0.85 in both gears | RTL: `pi_filter` (Kp = 2^(7+kp_shift)/FCW from a 13-entry reciprocal table, Ki = Kp/2^ki_shift; the register fields are the constants, so no multiply by a changing gain sits in the path; 2x gear doubles kp and quadruples ki); `tests/rtl` unit case of the table at FCW 12 and 24; closed loop at FCW 24 on transistors (`loop` bench, tt) | gains and gear built; the pole-radius assertion and the bandwidth row need the model (open: `pll:spec:bandwidth`, `model`) |
| R2 lock window above one TDC step | lock when \|e\| < max(1/8, 2 tau/T) for 16 cycles; loss at \|e\| > 1/4 for 4 cycles | RTL `lock_det`; `tests/rtl` case tau/T = 0.072 with a one-step limit cycle must show lock; `tests/test_loop_measure.py` (the bench's window) | built for the logic; the transistor lock row at ss_hot is open (`pll:spec:lock_corners`) |
| R3 band step against the tracking window | 8-bit bank; band step <= 0.25 of the fine range at the lowest fine gain, monotonic; learned step per band region | `dco` bench rows `dco_band_step_plan`, `dco_band_monotonic` at every corner; RTL `coarse_loop` (8 regions, learned step); `tests/rtl` cases r3b (+-20 % across the bank with binary carry errors: holds) and r3 (a +-20 % sawtooth: a listed miss); the `loop` bench presets a band where the coarse loop steps at once | DCO rows and logic built; one non-monotonic step at ss_hot is open (`pll:spec:dco_band_monotonic`); the r3 case is a listed miss; the model's residual assertion is open (`model`) |
| R4 DCO top frequency against extraction and tracking | schematic >= 1.7 GHz at ss_hot, fine 70 %; <= 0.55 GHz at ff_cold, fine 30 % | `dco` bench rows `dco_top_window`, `dco_bottom_window`, every corner | built (schematic); the extracted row waits for the layout (`cell-dco-layout`) |
| R5 simulation budget | I/Q mismatch at tt only; 0.25 us runs; gated TDC line; loop preset near lock, <= 1 us, run time printed | every bench prints `wall_s`; the `loop` bench prints `sim_us` and `sim_s`; CI's time is in the README | built |
| R6 counter sampled on its own edge | CKR from a rising then a falling ckv flop; synchronous counter settled within T/2; count re-registered with the TDC word | `counter` bench: sampled counts against an edge tally at FCW 23 and 24, every corner (`counter_count_errors`); `tdc` bench `tdc_cnt` | built |
| R7 lock point near the TDC wrap | rising edge parked half a DCO period after REF | RTL `phase_det` (e restarts at 0.5 - eps); the `loop` bench's +0.3-cycle REF step on transistors | built; the model's +-0.3-cycle steps at FCW 12 and 24 and track_lock with tau(T) are open (`model`) |
| R8 period normalisation | mean of rising-to-falling and falling-to-rising distances, averaged over acquisition only | RTL `tdc_norm` takes tau/T from the NORM register | open: the averaging is not built (`tdc-norm-averaging`) |
| R9 cold start trusts the first counts | leave BIAS only on two non-zero counts within +-1, time-out to CAL_FAIL; start-up delay from a pd-release bench | `bias` bench (settle time after pd falls) | open: the sequencer and search are not built (`seq-search`) |
| R10 calibration-failure test | recount the end band with fine at its rail before CAL_FAIL | none yet | open: not built (`seq-search`) |
| minor: DCO duty | row 46 to 54 %, design target +-3 % | `dco` bench `dco.duty_pct` (lowest and highest over every band) | built |
| minor: fine LSB at the +30 % gain corner | <= 200 kHz at 1.2 GHz | `dco` bench `dco_fine_lsb` | built |
| minor: fine-code toggling tones at f_ref/2 | spur estimate from the per-cycle disturbance | none yet | open (`model`) |
| minor: register preset | BAND, FINE and start state through the registers | RTL `regs`; the `loop` bench writes them | built |
