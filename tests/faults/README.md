# Planted faults

Each patch here is a deliberate test bug: a slip a designer could make, for
`patch -p1` on a copy of the project. Its first lines say so and name the row
that must catch it; the configuration's `[[fault]]` entries rerun that row
alone, at every corner. Each row passes on the clean tree and fails with the
patch; a bench that crashes is no catch.

| patch | slip | row that catches it |
|---|---|---|
| `retime_flop_a_ckvb.patch` | retime: flop A clocked from `ckvb` (the ckv falling edge) in place of `ckvi` | `retime_capture_phase` (retime bench; `handover_offset` on the handover bench fails too) |
| `seq_one_discard.patch` | sequencer: one discarded word after a code write in place of two (`D = 1 + SETTLE_EXTRA`) | `logic_plant_bench` (logic bench) |
| `dco_bank_row7_on_rb7.patch` | DCO: bank row 7's lower row line on `rb7` in place of `rb6` (its units follow row 7's own line only) | `bank_dnl_corners` (dac bench; `bank_dnl` fails too) |
| `dco_dac_row3_on_fr3.patch` | DCO: the fine DAC's row 3 on `fr3` in place of `fr2` (from fine 384 to 511 only the binary bits move; a jump of 113 LSB at 512) | `lock_time` (model bench; `track_lock` fails too) |

## What was run

Each bench ran on a copy of the project (its own run folder, one corner a
run), clean and patched.

- `retime_flop_a_ckvb.patch`, retime bench (the retime alone with the
  counter's inputs as its load, REF over 12 phases at FCW 23 and 12 at FCW 24
  in short REF cycles), `retime.capture_phase_t` (limit |phase| <= 0.25 T):
  clean -0.093 at tt, -0.138 at ss_hot, -0.092 at ff_cold; patched +0.282 at
  tt, +0.238 at ss_hot, +0.326 at ff_cold (runs of this tree's retime bench
  in a copy, one corner a run): the row fails at tt and ff_cold. Earlier, on
  the handover bench, schematic of tdc, retime and counter,
  `handover.offset_t` (limit |offset| <= 0.25 T at 1.2 GHz): clean +0.0155 T
  at tt; patched +0.4219 T at tt (offset 351.6 ps) and +0.3752 T at ss_hot
  (312.6 ps): the row fails at both. Flop A then samples REF half a period
  early, less one inverter, and the count's boundary leaves the TDC's zero by
  that much.
- `seq_one_discard.patch`, logic bench (`bash tests/rtl/run.sh`), on the
  logic of the architecture, Logic (falling-edge registers, sequencer with
  search and calibration). `logic.plant_unlisted_failures` (limit 0): clean
  0 (7 failures, all listed misses); patched 12 (19 failures). Among them:
  the search's 4-cycle count at band 128 reads 79 against 64.06 (s12),
  calibrated KF 44 and 218 against the plant's 131.1 (cold24,
  handover24), learned band steps of 0 LSB (cold12, cold24), and the
  +0.2-cycle step off the linear loop by 0.0255 cycle (lin_hi). The row
  judges RTL simulation, at tt only.
- `dco_bank_row7_on_rb7.patch`, dac bench at tt on a patched copy of the
  working tree that became commit 10b94e0 (schematic of bias and dco_therm; the bank alone, .ac at
  1 GHz): `dac.bank_dnl_step` 7.50 (limit 0.06 step; 0.012 clean), the step
  into band 128 simulated whole; in the 20 mismatch samples 7.499 to 7.506
  (0.013 to 0.057 clean). The DAC's rows and the kick do not move.
- `dco_dac_row3_on_fr3.patch`, model bench at tt on a patched copy of that
  working tree (`MODEL_JOBS=2`): `model.lock_time_us` 12 (limit 5 us; 4.08 clean):
  the cold starts at FCW 16, 20 and 21 do not lock within 600 REF cycles;
  `model.track_lock_held` 0. The fit takes the DAC's shape from the dense
  band's knots every 16 codes, which show the stretch and the jump. Not
  run at ss_hot and ff_cold.
