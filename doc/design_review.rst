Design review: cases from a second reading of the plan
======================================================

Three cases found by reading the plan and the specification, without
simulation. Each is entered here as it holds for the plan, in the project's
words, with the rule that answers it and where it stands. The first review's
findings (R1 to R10) and their tests are in the review table, docs/review.md.

1. Start check passes while the bias still rises
------------------------------------------------

*Where:* the sequencer's BIAS state; the model's start-up delay.

Two one-cycle counts that are non-zero and agree within one can come early on
a DCO whose bias current (and so frequency) is still ramping. The search's
first four-cycle count then reads a band as too slow, keeps the faster half,
and ends in mid-bank with no calibration failure; tracking must then walk many
bands at one step per 32 cycles, past the lock-time row. A model with a plain
start-up delay would not show it.

*Rule:* the count check may pass only 0.3 us (16 REF cycles) after ``pd``
falls; the DCO model takes the measured start-up frequency ramp of a
pd-release bench (bias, DCO, retime, counter), not a delay.

*State:* not built. The sequencer has no BIAS state yet; the rule stands in
its header (``rtl/seq.sv``) and the case is on the pending list
(``seq-search``, ``model``). Measured so far: the bias bench settles both
currents to 1 % in 0.13 us at tt, ss_hot and ff_cold (schematic); the DCO's
own start-up ramp has no bench yet.

2. At low control words the TDC window cannot measure the period in acquisition
-------------------------------------------------------------------------------

*Where:* ``tdc_norm``; the TDC.

At FCW 12, ff_cold, half a DCO period is close to the 32-tap window, so a word
holds both kinds of edge only at a few phases, and none near the lock point;
an average over acquisition then depends on the starting phase, or is empty.

*Rule:* measure tau during the search, in a band fast enough that 1.5 T fits
in 32 tau, with that band's edge count; scale it to the FCW and freeze it
before ACQUIRE.

*State:* not built. ``tdc_norm`` takes tau/T from its register; the rule
stands in its header and the case is on the pending list
(``tdc-norm-averaging``). Measured so far: tau is 32.0 ps at ff_cold (window
1025 ps) on the TDC bench (schematic).

3. The first band step after a cold start has no learned compensation
---------------------------------------------------------------------

*Where:* ``coarse_loop``, learned band step.

The step size of a region is learned only after a step. Just after lock the
search can leave the fine code near the window's edge, so a step follows soon;
if the seed is 20 % off a large step, the frequency jumps by a fifth of it and
the phase error stays above a quarter cycle for several cycles: lock is lost
right after it was shown, which a lock-time figure that stops at the first
indication does not see.

*Rule:* before lock may be indicated, make one trial band step and return,
and learn its size; seed each new region from its neighbour's value, scaled
for the bank's curve.

*State:* still open, and listed (``coarse-trial-step``). The learned steps are
seeded from the STEP register, which the loop bench writes from the DCO
measured at its corner. The logic bench's r3b case shows the loop holding a
residual of about 20 fine LSB (2 MHz at 1.2 GHz) and failing beyond it; on this
DCO a band step near 1.2 GHz is about 60 fine LSB (tt, schematic), so a 20 %
error is about 12 LSB, inside that, but the case has not been simulated as
stated.
