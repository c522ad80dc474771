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
| `dco_band4_group_on_band5.patch` | DCO: the 6-unit band group of bit 4 on node n1 switched by `band5` | `dco_band_step` (dco bench; `dco_band_step_plan`, `dco_band_monotonic` and the bank bench's `dco_bank_carries` fail too, but the last fails on the clean tree at ss_hot) |
| `dco_fine_bits_8_9_swapped.patch` | DCO: the local inverters of fine DAC bits 8 and 9 on each other's input (`fine9` switches the 256 units, `fine8` the 512) | `lock_time` (model bench; `bandwidth` then has no figure) |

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
- `dco_band4_group_on_band5.patch`, bank bench (the bank's carries at fine 0
  and 1023), schematic of bias and dco, `bank.carry_rises` (limit 0): clean 0
  at tt and ff_cold, 2 at ss_hot (the carries into bands 8 and 32 at fine 1023,
  listed as pending); patched 2 at tt and 3 at ss_hot (the carry into band 16
  rises 6.05 and 6.11 %): the row fails at tt, where it passes clean (runs of
  this tree's bank bench in a copy). Earlier, on the dco bench, schematic of
  bias and dco.
  `dco.nonmonotonic_steps` (limit 0): clean 0 at tt; patched 16 at tt, 17
  at ss_hot and 16 at ff_cold (`dco.step_over_fine` 1.08, 1.15 and 0.99
  against 0.15 clean at tt); `dco_band_step_plan` and `dco_band_step` fail
  with it.
  Bit 4 then switches 10 units and bit 5 38, so each step into a band whose
  bits 3..0 are clear and bit 4 set raises the frequency.
- A first choice moved the 42-unit group of bit 7 on n1 to `band6` (bit 6
  106 units, bit 7 86): at tt the row failed (5 steps, step_over_fine
  4.66), but at ss_hot the bench stopped at band 64, whose ring then ran
  about 1.5 times slower than the sweep's guessed period, with too few cycles
  in its window: a crash, which is no catch. The group of bit 4 moves at
  most 6 units, within the sweep's window at every corner.
- `dco_fine_bits_8_9_swapped.patch`, model bench
  (`MODEL_JOBS=1`), schematic of bias, dco, tdc, retime and counter with the
  binary fine DAC of the tree (the logic before the gear fix of commit
  1b45988; not rerun since),
  the fit taking the fine DAC's shape as measured
  (`model.dac_nonmonotonic_steps` 1 patched, the knot at fine 512; 0 clean).
  `model.lock_time_us` (limit 5 us): clean 3.82 at tt, 3.94 at ss_hot and
  4.28 at ff_cold (sign-off of aadfd28); patched 12 at tt (no cold start at FCW 12 to 24 locks
  within 600 REF cycles: the sequencer stays in ACQUIRE) and 12 at ff_cold
  (only FCW 17 locks, at cycle 200). The calibrated fine gain reads 73 to 77
  against 154 to 156 clean (2^-20 units), so the loop runs at about twice its
  gain; `bandwidth` has no figure (no lock before its steps). At ss_hot the
  patched bench stopped in a block run before its fit: the run at -40 C of
  band 192, fine 512 held 2 whole cycles in its window, fewer than the
  sweep's 3 (fine 512 switches 256 units, the ring 5 % slower than clean).
  On the clean design 6 of the 10 runs at -40 and 27 C at ss_hot hold
  exactly 3 whole cycles (their rings 1.07 to 1.44 times the sweep's guessed
  period): a crash, which is no catch. With those runs' windows widened to
  7.75 guessed periods (the sweep scheduled for 5 cycles, at least 3
  measured) the patched bench at ss_hot ran through: 4 to 6 whole cycles in
  each of those runs, no cold start locks (calibrated fine gain 63 to 68
  against 135 to 147 clean) and `model.lock_time_us` reads 12. The model
  bench now schedules those windows so (`TEMP_WINDOW_CYCLES`).
