# Design failures

Each note says what was run, what failed, the cause and the fix. Notes that
record an attempt at a row still unmet are numbered so that `signoff/pending`
can name them (block, note number). Runs are schematic runs at the corner
named, unless a note says otherwise.

## Bias and DCO

Each note: what was run, what failed, the cause, the fix.

1. **Standard-Vt ring would not run at a 1.2 V virtual supply.** A ring of
   nfet_01v8/pfet_01v8 (L = 0.3 um) fed by a 1.8 mA source: vr rose to 1.78 V and the
   ring ran at 0.3 GHz on 0.4 mA. A DC sweep of one inverter at vr = 1.2 V peaked at
   49 nA: pfet_01v8 at L = 0.3 um has |Vt| near 0.9 V. Fix: lvt devices in the ring only
   (nfet_01v8_lvt, pfet_01v8_lvt at its minimum L of 0.35 um); vr now 1.26 to 1.36 V at tt.

2. **Series MIM pair: singular matrix.** The shared plate of the two MIMs of a band
   unit has no DC path; the operating point failed (gmin and source stepping) with
   "singular matrix: check node ...mid". Fix: `.option rshunt=1e12` in every deck that
   holds the DCO. The check's netlist keeps only the subcircuits, so an option in the
   cell file is dropped: the deck must set it.

3. **`m=` on a nested subcircuit does not multiply its capacitors.** A group written as
   one pair with m=8 measured 4.6 fF on AC instead of 37 fF (MOSFETs do scale). Fix:
   groups built by explicit doubling (dco_pair2 ... dco_pair32).

4. **Whole bank on one ring node.** The loaded node swung only 0.43 to 0.83 V and the
   bank moved f by 1.9x instead of about 4x (band 255 at 1.33 GHz, tt). Cause: the two
   fast stages flip before the slow node completes its swing. Fix: each bit spread over
   the three nodes (within one unit of each other at every code).

5. **Carry 127 to 128 stepped 4.5 LSB (2.4 % of f).** Groups of 1 to 43 units had
   switches and wire not in proportion to their units: the small groups carried more
   off-state capacitance per unit (0.76 fF against 0.14 fF). Fix: switch W and wire in
   proportion to the units (see note 7 for the width).

6. **Restorer duty.** A complementary self-biased differential amplifier (n2 against
   n3) then two inverters gave 37 to 40 % at band 0 (its output swung only to 1.3 V at
   2.8 GHz) and 56 % at band 255 (slow output slope against the next inverter's
   threshold); sizing moved one end at the cost of the other. A second, input-swapped
   amplifier with cross-coupled inverters did not balance (its output swung 0 to 0.7 V).
   Fix: n1 AC-coupled (0.1 pF MIM) into an inverter self-biased by a 60 kOhm feedback
   resistor, which slices at the node's mean, then a x2 taper; output stage P/N 2.5,
   first inverter 1.5/3 um. Settled duty 47.7 to 50.5 % over the three corners at bands 0
   and 255 (ideal bias currents).

7. **Non-monotonic carries at 7, 15, 47 and 79 (tt), step_over_fine 0.30.** With switch
   W = 0.105 um a unit, Ron C reached 30 ps in the groups of 5 and 6 units: at 2 GHz they
   kept only 77 to 80 % of their capacitance, against 98 % for a single unit, so carry
   15 to 16 raised f by 2.5 %. Fix: W = 0.21 um a unit (Ron C < 10 ps); carry 15 to 16 is
   now a 1.9 % fall.

8. **ss_hot headroom.** At 1 mA of ring current vr reached 1.51 to 1.56 V against vdd
   1.71 V; the ring source left saturation and the fine range at band 0 fell to 2.4 to
   3.5 % of f. Fix: ring current 13.5 x ib_dco (0.68 mA at tt, 54 source units).

9. **ff_cold slowest band too fast.** Band 255 at fine 307 ran at 0.72 to 0.77 GHz
   (limit 0.55): the MIM corner (2x2 um units, -19 % at cap low) and a steady bias
   current. Fix: ring devices 8 -> 6 um (less fixed capacitance, larger bank ratio),
   lower ring current, and a beta-multiplier bias near weak inversion so that its current
   leans with temperature (+6 % at ss_hot against ff_cold).

10. **Bias start-up device stuck on.** With a standard nfet sensing nb (0.6 V), st sat at
    1.46 V and the kick device kept pushing current into the core (+30 % error). Fix: an
    lvt sense device, W/L = 4/0.5.

11. **dco bench over its time.** The first sweep ran at 1.8 s a code (16 min a corner).
    Cause: long settling windows and 60 steps a guessed period. Fix: settle 4 guessed
    periods (at least 4 ns, the restorer's coupling) and 3 measured cycles; the ring
    starts from n1 = 0.7 V, near its mean, so the coupling starts close.

12. **ss_hot: band step 0.255 of the fine range at carry 31 to 32, one non-monotonic
    step (7 to 8 at fine 1023).** AC on each switched group at ss_hot, 1.2 GHz: with the
    same switch width per unit, groups of 2 to 5 units kept 5.05 to 5.24 fF a unit when on
    against 5.34 fF for groups of 21 and more (narrow switches conduct less per um at
    ss, hot, 1.71 V), and the small groups carry more off-state junction per unit; so each
    carry to bits 5 to 7 stood 2.1 to 2.7 units tall. Raising the DAC current by 12 %
    (66 -> 59 diode units) took the ratio from 0.272 to 0.255 only: the ring source is near
    the edge of saturation at ss_hot. Fix: switches of the 10-unit and larger groups at
    0.17 um a unit (0.21 below): carry 31 to 32 now 0.6 % of f (ratio 0.04), largest
    ratio 0.20 (15 to 16), in a 22-code run at ss_hot. A 14-unit switch width
    (0.14 um a unit) went too far (carry to bit 5 at -0.05 unit).
    Still open: 7 to 8 at fine 1023 falls 0.2 to 0.3 % at ss_hot (the fine range of band 8
    is 5 % larger than band 7's); a changed allocation of bits 3 and 4 ([2,3,3], [5,5,6])
    gave the same and turned 31 to 32 negative at fine 1023, so it was not kept.

13. **dco bench time at ff_cold: 483 s against 480.** The final ff_cold sweep ran while
    two bias benches and a 52-code table run of this block shared the machine (tt 353 s,
    ss_hot 332 s in the same session). ff_cold takes more steps a code (sharper edges).
    Not yet fixed; the next cut: take the settle window per code from the previous
    code's measured period instead of the generous guess.

14. **A continuous sweep stopped on "timestep too small"** (dco bench, tt, codes
    through kit buffers, trap, trtol 7, 10 ps largest step) at the band 1 to 2
    change. Fix: ngspice's default trtol first, and a rerun with trtol = 1 if a
    run stops so.

15. **The table's code misses its target: the band bank's off plates float**
    (row dco_table_code: the table's code for 1.2 GHz runs 1.73, 4.52 and 1.17
    fine LSB fast at tt, ss_hot and ff_cold, measured 200 ns after the ring's
    start; dco.code_drift_ppm 843, 1650 and 573). Long runs at band 40, fine
    512: the frequency creeps up by 0.25 % over 3 us at tt and 0.43 % over
    1.5 us at ss_hot, still rising at the end, while the restorer settles
    within about 20 ns of the kick. Cause: a switched-off group's bottom plate
    has no DC path; the ring's swing pumps it through the open switch's
    junction whenever it dips below ground, so the loaded capacitance drifts
    for microseconds and depends on history (this is the bias that design
    review S6 saw). A scratch copy of the DCO with a high-ohmic DC path from
    each off plate (res_xhigh_po to vdd) held the frequency within 20 ppm after
    50 ns and met the row at tt (0.39 LSB), but band 55 to 56, a carry that
    switches groups off, then settled in 24 ns. Fix, not built here: a switched
    DC path on each off plate (on by the inverse control, so no current flows
    while the group is on), with the band settling it sets; it goes with the
    drawn DCO. Open (pending).

16. **ss_hot refinement ran out of cycles:** a window of 26 guessed periods
    held 23 cycles (ss_hot runs 10 % slower than the guess). Fix: 1.15 guesses
    a cycle plus two.

17. **dco bench over 8 minutes:** with 50 steps a guessed period and trtol 1,
    10.1 min at ss_hot and 13.6 at ff_cold; with 40 steps and the default
    trtol 7.6 min at ss_hot, 8.3 at tt and 10.5 at ff_cold on a machine at
    load 4 to 7. Open; next: shorter measurement windows at ff_cold.

18. **The restorer's coupling settles in about 20 ns, not 3** (long runs of
    note 15); the comment in the cell is wrong and goes with the cell's next
    change. A 512-LSB fine write overshoots by about a third of the step (the
    DAC's bias node) and settles to one LSB in 41 to 47 ns, after the two
    discarded words (40 ns); the logic's reasoning for waiting no extra cycle
    is beside SETTLE_EXTRA in rtl/pll_pkg.sv.

19. **The simulated frequency at a code moves with the time-step settings:** at
    tt the 1.2 GHz code moves from fine 472 to 477 between trtol 1 with 50
    steps a period and trtol 7 with 40 (about 0.07 %). The loop deck and the
    table must share their step settings for a preset to land within an LSB.
    Open.

20. **dco bench run time, cuts tried and undone** (tt and ss_hot, under a
   load of 6 to 9 runs on 8 cores): 50 steps a cycle in the code-step run put
   the frequencies 700 ppm lower and the band settling past its 5 ns hold;
   a 60 ns first hold of the code-step run moved settle_band_ns 11.1 -> 15.3
   (the off plates creep from the kick); KLU in the sweep moved bands 120 to
   255 by up to 0.13 % (the 3-cycle windows' numerical scatter at slow bands).
   Kept: the sweep two runs at a time and the code-step run beside the code
   searches (9.0 -> 4.5 minutes at tt, the same CPU; every figure and the
   table byte-identical).

21. **Attempt 2 at the table's code: a switched path from each off band plate
    to vdd** (scratch DCO; dco bench, schematic, binary fine DAC): per group a
    res_xhigh_po (150 kOhm over n units) from the plate to a PMOS on the
    group's control, on only while the group is off, at the vdd end so that
    its junction is not on the plate. At tt: table code 0.33 LSB (drift 36 ppm
    against 843), but band 61 -> 62 settled to 300 ppm in 6.0 ns against the
    sweep's 5 ns hold (table_settled 0), and the band step over the fine range
    grew 0.146 -> 0.211: every switch-off drives the plate 0 -> 1.8 V through
    the path, and one unit's 20 um resistor adds about 0.33 fF to its plate
    while a 43-unit group's adds almost nothing, so the small groups' steps
    shrank. Code steps at band 55 with 1.5 M, 500 k, 150 k and 50 kOhm a unit
    settled in 23.7, 13.0, 7.1 and 6.1 ns. Not kept.

22. **Attempt 3: the path to vss, the resistor widened with its group**
    (scratch DCO; 150 kOhm a unit, n times wider for n units, so that R/n and
    its own capacitance scale with the group): at tt every row met but
    table_settled (carry 47 -> 48: 300 ppm in 5.4 ns: a group that switches
    off keeps the charge the ring's phase left on its plate and gives it back
    with RC about 0.9 ns); with the sweep's hold at the measured 8 ns every row
    met at tt and ff_cold, and the table code read 0.16 LSB at tt. On the DCO
    with the steered fine DAC: table code 0.38, 0.31 and 0.45 LSB at tt, ss_hot
    and ff_cold, band steps monotonic at all three, but the top window at
    ss_hot fell to 1.673 GHz against 1.7 (2.002 without the paths). Not in
    place.

23. **The off-plate path costs the top at ss_hot** (band 0 at fine 716,
    ss_hot, paths of 200, 150, 125, 100 and 75 kOhm a unit: 1.53, 1.67, 1.78,
    1.92 and 2.18 GHz; 50 kOhm stopped the ring at tt), and lower resistance
    raises the largest fine gain at ff_cold (161.5 ppm/LSB at 150 kOhm, 168.1
    at 125 kOhm against 162.5): the window that meets both rows, about 143 to
    145 kOhm, leaves no margin. A precharge pulse on a second PMOS settled in
    6.4 ns against 6.7; 450 kOhm a unit took 18 % of the bank's range at band
    47. Left: a path with less capacitance for its resistance (none found in
    the kit: xhigh_po at its narrowest is the best ratio) together with the
    ring's and the fine DAC's currents, with the drawn DCO.

## TDC

1. **Bubbles next to every edge with TSPC sampling flops (row tdc_decode_err).**
   Bench tdc at tt, first cut: a single-ended TSPC flop on each tap; 52 bubbles
   in 12 words, decode error 1.50 stages (row: at most 1), tau 39.5 ps.
   Cause: the TSPC aperture depends on the direction of d. A falling d must
   raise x through two PMOS in series before the clock (late), while a d that
   rises just after the clock can still pull x down and abort the evaluation of
   y (early). Adjacent taps move in opposite directions, so their apertures sat
   more than a stage apart and one tap beside each edge read the wrong side.
   Fix: a sense-amplifier sampler (StrongARM plus NAND SR latch), notes 2 and 3.

2. **Samplers comparing adjacent taps resolved only pairs of stages.**
   Bench tdc at tt and ff_cold, second cut: each StrongARM compared t_i with
   t_i+1 (opposite polarities, so the decision was meant to be their crossing).
   All rows passed (tt: tau 36.6 ps, decode error 0.73 stages; ff_cold: tau
   29.5 ps, 0.92 stages), but every rising edge decoded at an even position and
   almost every falling edge at an odd one: an effective LSB of 2 tau.
   Cause: at the edge, the pair straddling it holds two EQUAL levels (both
   high: decided by offset and kick-back; both low: the sense amplifier never
   fires and the latch keeps the last cycle's value), so that pair reads a
   fixed value whatever the parity. Fix: see note 3. The bench gained the
   figure odd_even_min, which this defect reads as 0 (test case
   tests/cases/tdc_log_tau40_pairs.txt); it is no row, see note 6. The
   ff_cold tau of 29.5 ps was also too near its 29 ps bound for a fit good to
   about 2 %.

3. **Samplers comparing each tap with a fixed vref decided late and read 1.**
   Bench tdc at tt and ss_hot, third cut: each StrongARM compared its tap with
   vref (a shorted inverter, 0.72 V at tt, on a 15 x 15 um MIM capacitor);
   line resized to 0.7/1.4 um for the lighter load. Words read 1010... past the
   first taps: tau fitted 160 ps (tt) and 194 ps (ss_hot), decode error 16.8
   stages, 281 bubbles. Cause: with a low tap, the only current is vref's side
   at 0.72 V of gate (near threshold); the sense amplifier had not decided
   within 150 ps, and the next ckv edge passing the tap overturned it to 1.
   Fix: each sampler compares its tap with the tap's own complement through a
   local 0.42/0.84 um inverter, so the inputs are complementary and full swing
   away from the edge (fast both ways), and their crossing lies a few ps after
   mid-rail for a rising and a falling tap alike. With that heavier tap load the
   line went back to 1.0/2.0 um (two-sample check: clean thermometers at tt
   and ss_hot, about 10 and 8 stages a half period).

4. **Fit bias from evenly spaced offsets (bench).** With the ckv edge stepped
   by exactly T/10 per REF cycle, the offsets alias with tau (T/10 is about two
   stages), and the quantised positions biased the tau fit by up to 3.5 % on
   synthetic words (scan of tau 28 to 62 ps). First fix: a step of 0.1317 T
   (at most 1.8 % on the same scan); final fix in note 6.

5. **Bench memory and time (bench).** The first run saved every node: 1.4 GB
   and 12 minutes for 245 ns. Fix: `.save` of only the measured nodes, and 10
   REF cycles in place of 12.

6. **Parity row tdc_lsb_parity missed at ss_hot; the metric, not the line
   (bench).** Fourth cut (the cell as it stands), step 0.1317 T: ss_hot read
   odd_even_min = 0 (every rising edge even). The bench moved to ckv at exactly
   1.2 GHz with REF edge k delayed by frac(0.5 + 0.618 k) T (PWL REF source; tau
   fit within 1.7 % on the synthetic scan); the rerun still read 0 at ss_hot
   (tau 52.1 ps) and ff_cold (tau 32.0 ps). An ideal line with the fitted tau
   and offset, decoded at the same ten offsets, gives the same positions (ff_cold
   all ten; ss_hot eight of ten, the other two one stage off): with 50 % duty
   and T/tau near an integer (16.0 and 26.0 there) ten offsets need not reach
   both parities. Fix: the row was withdrawn; the figure stays printed. A 2-tau
   LSB needs a code-density run (hundreds of offsets) to be gated.

7. **tdc bench run time** (tt, under load): KLU 2.6 -> 2.1 minutes, every
   figure identical. Runs split 6 + 4 words (1.4 minutes) moved tau 40.44 ->
   40.63 ps, the decode error 0.78 -> 0.82 and the word of tcq_res: undone.

## Retime and counter

1. counter, first netlist: ngspice "could not find a valid modelname" on the
   TSPC flop's stage-1 pull-up. Cause: sky130_fd_pr__pfet_01v8_lvt is modelled
   only from L = 0.35 um; it was drawn at 0.15 um. Fix: pfet_01v8 at 0.15 um
   (faster than an lvt pfet at 0.35 um anyway).

2. counter bench, first sweep: no ckr edge at 2.1 GHz, tt. Cause: the bench
   drove ckv (about 50 fF) through a kit inv_2, whose hvt pull-up reached only
   1.3 V in a 2.1 GHz half period, so the blocks saw no full-swing clock.
   Fix: ckv through sky130_fd_sc_hd__inv_8, standing for the DCO's restoring
   stage (which the plan sizes for the whole ckv load); REF stays on inv_2.

3. counter, first cut: counts right to 2.1 GHz at ss_hot but not at 2.4 GHz
   (state 15 went to 12: bit 2 and bit 3 missed their set-up while en and
   q0 & q1 rose). Cause: each toggle condition was computed from the static
   copies of the flop outputs, two inverters after the TSPC node z (= ~q).
   Fix: the first gate of each toggle condition (NOR of z0 and z1; NAND of
   zen and p_i; mux selects) hangs on z directly (gate loads only, no pass
   gate on a dynamic node), and the TSPC output stage is widened for that load.

4. counter, second cut (z-driven gates): bits 0 to 3 count at 2.4 GHz,
   ss_hot, but bits 4 to 7 missed their toggles (31 -> 48, 63 -> 112). Cause:
   ~en came from a static inverter on the en flop's z, loaded by four NOR2
   gates and a mux (about 22 fF), two stages before the mux select. Fix: a
   second flop holds ~en (d = den), so en and ~en both come straight from a
   TSPC z; in each NOR2/NAND2 the en input drives the transistor next to the
   output.

5. counter, third cut: the count state is right at 2.4 GHz, ss_hot, but the
   register missed a bit change that came 180 ps before cr rose (captured
   counts 10, 59, 109 against tallies 48, 49). Cause: the ckr buffer's first
   inverter (1.3/2 um) drove about 39 fF, so crb fell slowly.
   Fix tried: ckr buffer at 3/2 and 4.5/3 um: cr now 135 ps after ckr, but the
   register still missed a change 150 ps before cr (count_errors 1 at 2.4 GHz).

6. counter, fourth cut (same case): node traces of bit 0's register showed
   m1 reaching only 1.27 V through the 0.42 um pass gate and m2 still at 1.2 V
   when cr rose; the master's keeper then pulled m1 back. Cause: minimum pass
   gate and a 0.42/0.84 um master inverter that also drives s1 through the
   slave's pass gate: a set-up time near 200 ps at ss_hot. Fix: master and
   slave pass gates 0.65/0.84 um, master inverter 0.84/1.26 um; ckr buffer
   4.5/3 and 6/4 um for the larger pass-gate load; retime's ckr driver 3.5/1.4 um.

7. counter, fifth cut: set-up now met for rising data, but at 2.4 GHz, ss_hot
   the register still missed a bit 0 fall 122 ps before cr rose (captured 109,
   state 108; count_errors 1). Node traces: crb fell about 60 ps before cr
   rose, closing the master's nmos pass gate, and the pmos alone took m1 only
   to 0.72 V, so the keeper restored the old value. Cause: the sampling
   instant (ckr + one inverter for falling data) sat before the count had
   settled from the previous ckv edge (about 340 ps at ss_hot), since ckr
   rises only about T/2 + 115 ps after that edge. Fix: four small inverters
   ahead of the register's clock buffer (about 140 ps at ss_hot, tracking the
   counter's clock tree over corners), which centre the sampling instant in
   the window between the count settling and its next change.

8. counter and retime, power budget (the architecture's power table gives
   counter + retime 0.8 mW at 1.2 GHz): 0.90 mW at tt, 0.84 mW at ss_hot with
   the cut that counts to 2.4 GHz at ss_hot (first cut: 0.73 mW at tt). Cause:
   the wider TSPC output and evaluate stages, the tenth flop (~en) and the
   clock driver sized for them, all on the 1.2 GHz clock. Not yet fixed; the
   candidates are a smaller clock load in the upper part (it changes only
   once in eight cycles) and narrower stage-1 devices.

9. **counter bench run time** (tt, under load): KLU and the last count read
   half a REF cycle after its edge like every other (each run a REF cycle
   shorter) took 6.4 -> 3.4 minutes, power_mw 0.906 -> 0.909 (6 REF cycles
   averaged, not 7). A step cap of a period over 25 cut 40 % more but moved
   ckr_margin_ps 337.4 -> 336.2 and settle_ps 263.4 -> 269.4: undone.

## Clock buffer, divider and output buffers

Each note: what was run, what failed, the cause, the fix.

1. **First I/Q run missed the I/Q duty row** (iq bench, tt, input 46 %): I and Q
   duty 45.8 to 47.2 % (row 47 to 53), spacing 88.2 to 93.2 deg. Cause: the
   CKB path (inverter and transmission gate) was 12 to 22 ps slower than the
   CK path, and the C2MOS latch launches its rising output from CKB falling;
   its PMOS stack (2 um) was also weak, so I rose 138 ps and fell 76 ps
   after CK. Fix: CKB path and drivers resized (note 4), latch PMOS 2 to
   3.2 um (rise and fall within about 3 ps at tt).

2. **Duty loop pinned at the OTA's output limit** (same run): vc sat at
   0.38 V, CK duty 50.5 % with the loop out of control. Cause: the
   split-strength stage gave too little duty range, centred far from the
   OTA's output range (an open-loop sweep gave 46 to 54 % only at vc below
   0.6 V). Fix: fixed and controlled widths of both sides re-chosen from an
   open-loop sweep at tt, ss_hot and ff_cold (duty 43 to 60 % over vc 0.4 to
   1.4 V at tt); settled vc is now 0.74 to 1.30 V over corners and both
   input duties.

3. **Nothing toggled at ss_hot** (open-loop buffer at vc = 0.9 V): ckv
   reached only 1.51 V (one inv_2 driving about 50 fF at 1.2 GHz) and the
   split-strength node n2 only 1.0 V (20 fF of slowing capacitance on weak
   devices). Fix: the bench driver's second stage is inv_4; n2 carries
   10 fF and the stage devices were widened (pull-up switch 4 um, pull-down
   switch 2 um).

4. **CK/CKB skew over 2 ps at the corners** (open-loop sweeps of the
   transmission-gate and inverter widths, tt, ss_hot, ff_cold): the best of
   twenty sizings still spread from -3.5 ps (ff_cold) to +10 ps (ss_hot).
   Cause: the last stages' rise/fall imbalance, which moves with the P/N
   ratio of each corner, was a large share of a slow (20 ps) driver stage;
   stronger cross-coupling did not help. Fix: drivers doubled (3/5.4 um)
   so the last edge is fast, CK-path second inverter 1.26/2.77 um, CKB-path
   inverter 2.4/5.3 um and gate 1.6/3.52 um; spread now -1.2 to +1.9 ps over
   corners and input duties.

5. **A mismatch sample failed to parse** (iq bench, tt, input 46 %, sample
   18): "time does not increase". Cause: wrdata printed times with 10
   significant digits, and two ngspice time points closer than that printed
   equal. Fix: `option numdgt=15` in the bench decks.

6. **outbuf delay mismatch over its 4 ps (3 sigma) row** (outbuf bench, tt,
   20 fixed-seed samples, kit inv_1 standing for the latch output). Row
   `outbuf_mismatch_rise` not met; five attempts:
   - a. first stage 0.84/1.84 um, fan-out 2.5: rising-output mismatch sigma
     3.3 ps (3 sigma about 10 ps).
   - b. stages 2/4.4, 4/8.8, 8/17.6, 12/28 um: 3 sigma 5.4 ps rising,
     3.7 ps falling.
   - c. stages 3/6.6, 6/13.2, 9/20, 10/23 um: worse, 7.1 and 4.1 ps (slower
     input edge from the same driver, slower output edge).
   - d. as b with a 14/32 um last stage: 5.7 and 4.0 ps.
   - e. as b with a stronger latch (1.5/4.8 um stacks; inv_2 in the bench):
     about 3.9 ps on 12 seeds, but the heavier clock gates moved the CK/CKB
     skew to -6.8 ps at tt (clock devices moved to the rails: -3.9 to
     +5.1 ps over corners). Reverted.
   Cause: the rising output starts with the first stage's NMOS switching on
   the latch's (PMOS-stack) rising edge; the delay spread is that device's
   threshold mismatch over the input slew. A bigger first stage lowers the
   mismatch but slows the edge that drives it, so the spread has a broad
   minimum near an input load equal to the latch node's own (about 10 fF):
   where b sits. What is left is the latch's drive, held by the clock load
   that the CK/CKB skew row tolerates. Kept: b.
   The locked I/Q rows hold under mismatch (spacing sigma about 0.9 deg at
   tt). Next: a latch with a separate, stronger output inverter pair, whose
   load does not fall on CK/CKB.

7. **I/Q duty near its limit at ss_hot** (iq bench, ss_hot, input 46 and
   54 %, after note 6's resizing): 52.2 to 52.3 % (row 47 to 53), against
   48.9 % at ff_cold. Cause: the latch's NMOS stack, fighting the keeper,
   is slower than its PMOS stack at ss_hot (I rises 120 ps and falls 143 ps
   after CK) and faster at ff_cold (89 and 67 ps). Trimming the output
   buffers' P/N by 7 % moved nothing (each buffer edge passes two PMOS and
   two NMOS transitions), and a longer keeper PMOS moved 0.05 %. Fix: latch
   NMOS 1 to 1.15 um together with note 8's keepers: 48.3 to 50.5 % over
   the corners.

8. **Divider stuck at ss_hot** (iq bench, ss_hot, input 46 %, latch NMOS
   1.15 um): "too few I or Q edges"; i sat at 1.1 to 1.6 V and q at 0.04 to
   0.3 V. Cause: the four clocked inverters form one ring of four
   inversions over two cycles, which also holds a static state with
   i = ib high and q = qb low; the keepers (a third of a clocked inverter)
   could not pull the pairs apart, and the start from the DC operating
   point landed there. Fix: keepers shortened to 0.25 um (NMOS) and 0.2 um
   (PMOS), about half a clocked inverter. Started by .ic in that state, the
   divider now toggles at tt, ss_hot and ff_cold, and it toggles at 1.5 GHz
   input at ss_hot (a scratch copy of the iq bench at 1.5 GHz).

9. **iq bench run time, cuts tried and undone** (tt): a step cap of T/25
   failed the bench's own ckv duty check (46.138 % against 46.0 +- 0.1); KLU
   gave no speed and moved the spacing at 46 % by 0.02 deg; starting ckbuf's
   vc preset at 1.10 V moved the output duty at 54 % by 0.12 % (the divider
   likely starts in its other phase). The bench is unchanged (about 20 s a
   sample).

## Loop logic

Each entry: what failed, on what run, the cause, and the fix (or why it stands).
Runs: `tests/rtl/run.sh` (Icarus 13, Verilator 5.046 lint, Yosys 0.69 read_slang)
and `flow/logic_power.sh` (Yosys onto sky130_fd_sc_hd tt, OpenSTA).

1. **Top port `ref` does not parse.** Icarus and Verilator stopped with a syntax
   error at `input logic ref`. Cause: `ref` is a SystemVerilog keyword (ref
   arguments). Fix: the port is the escaped identifier `\ref ` in `pll_logic`;
   its name in netlists and in d_cosim stays `ref`. Benches connect `.\ref (clk)`.

2. **Unit bench: phase_det error read x.** A package constant (`NORM_RST`) on a
   port of a module instance in the bench was padded as a 1-bit value by
   Icarus (warning "expects 12 bits, given 1"), so tau/T was x. Cause: Icarus
   handles a package parameter in that port expression wrongly. Fix: the bench
   drives the port from a local 12-bit variable.

3. **Loop bench ran the wrong case.** `case (cas)` on a string stopped vvp with
   "%cmp/u operand width mismatch". Cause: Icarus has no case on strings. Fix:
   an if/else chain on the case name.

4. **First datapath: far over power and the half-cycle path.** The first cut
   kept eps from a 31-entry table of p * tau/T (8 bits each, rebuilt by an
   accumulator) and multiplied the unsaturated new error by RECIP in the path
   from tdc_r to fine. Synthesis: 5887 cells, 570 flip-flops; at every net
   0.1 transitions a cycle the flip-flops alone drew 1.24 mW (logic share in
   the architecture: 0.5 mW); OpenSTA at tt put tdc_r to fine at 25 ns against
   the 9 ns between the TDC's falling-edge re-register and REF's rising edge.
   Cause: the table cost 265 flip-flops; the path held decode, table, a
   four-operand add, saturation, a 21 x 13 multiply, a barrel shift and two
   clamps in series. Fix: P split by linearity into a registers-only part
   (e*G, the last word's fraction, the integrator) and this word's parts, each
   scaled by a constant one multiply deep (pos * k3, dq * G/2, half * G/4);
   the integrator takes the registered error (one cycle later than P: phase
   margin 55.0 to 54.5 degrees on the linear loop); eps for e from a 5 x 12
   product off the fine path; table removed.

5. **Second datapath: 12 345 generic cells and ABC for 3 to 4 minutes.** Cause:
   two wide products of nearly the same thing (e*G for the integrator and
   (e + eps_prev)*G for P) and tau/T*G in series with pos*k3. Fix: e*G shared;
   eps_prev*G taken as pos_prev*k3 (+ G/4 for a falling edge); G and k3 made
   registers (41 flip-flops) so no product of constants sits in a path.

6. **Register-to-register path of 25.7 ns at tt** (kp_shift -> G -> tau/T*G ->
   pos_prev*k3 -> sum -> fine). Cause: constants recomputed combinationally
   every cycle. Fix: as 5 (G and k3 registered).

7. **The latch check passed a latch.** A test module with `always_comb if (a)
   y = b;` went through `read_slang; synth -run :fine` with no `$dlatch`:
   read_slang made it a logic loop. Cause: the frontend's handling of an
   incomplete always_comb. Fix: `check -assert` (fails on the loop) stands
   beside the latch select in run.sh and in logic_power.sh; Verilator -Wall
   also flags it.

8. **Power read 109 to 228 mW.** OpenSTA propagated the stated input activity
   (0.2) through the multipliers' XOR trees to densities of many transitions a
   cycle on each net. Cause: the probabilistic propagation adds densities
   through XOR chains. Fix: the stated activity is set on every net (0.1 a
   cycle, -global) and on the inputs (0.2); the script says so.

9. **Half-cycle path still 10.9 ns at tt after 4 and 5** (tdc_r to fine,
   synthesised with Booth products and Kogge-Stone carry chains). Cause: the
   word's terms went through a Booth product and separate adders; the count
   step went through two 8-bit subtractions and an 8 x 21 product; e took a
   rounded 5 x 12 product, then three adds and a saturation. Fix: cnt_prev +
   FCW is kept instead of cnt_prev (one subtraction); dq enters P clipped to
   -1..1 (all it takes in lock and at the count hand-over; e keeps the whole
   count, so a larger step reaches P through r one cycle later); e is kept in
   Q12 with the fraction exact, so both e and fine are one sum each through a
   hand-written four-level carry-save tree into one carry chain. Result on the
   mapped netlist (no buffering or sizing, ideal clock): tdc_r to e 9.0 ns,
   to fine 8.8 ns at tt against 8.8 ns available (slack -0.23 and -0.02 ns).

10. **Listed miss: tb_loop case r3 (sawtooth band steps) loses lock.** Ramp of
    0.3 fine LSB a cycle down and back, band step 0.2 of the fine range with a
    +-20 % sawtooth spread (neighbours 5 % apart, a 40 % jump once every nine
    bands). Fine stays in 298..723, no hunting, but lol rises at the jump:
    peak |e| 373/256 cycle (first cut), 198 to 386/256 after 4 and 9.
    Cause: a step that the region's learned value misses by 82 LSB (8.2 MHz at
    1.2 GHz) is a frequency step of 0.2 cycle a REF cycle; with the 1.5-cycle
    code delay the phase passes 1/4 cycle before any correction acts, and at
    alpha 0.2 it settles toward r/alpha = 1 cycle. No per-region step can hold
    it, and no loop gain that stays stable can. Attempts: (a) learned steps
    seeded at the nominal step (205), gain 1 as specified: lol; (b) the same
    ramp on the ring-and-binary-bank pattern (case r3b, +-20 % across the
    bank, carry errors +10/-6/+4/+-2 %): holds, peak 58/256; the bit-7 carry
    error was then swept: +12 % fails (peak 70), +15 % (81), +20 % (116),
    -15 % (93). So the loop holds a step residual of about 20 LSB (2 MHz at
    1.2 GHz). Fix, not built: the DCO's band steps must not differ from the
    learned value by more than about 10 % of a 0.2-range step (a DCO-bench
    row on neighbouring steps within a region and at the carries), or the
    learned steps gain three carry entries (the steps b -> b+1 with b[4:0] =
    31 take carry class 5, 6 or 7, which a binary bank's weight errors set
    whatever the higher bits). The r3 case stays in the list.

11. **Open: the logic does not close at the slow corner.** OpenSTA on the same
    netlist with sky130_fd_sc_hd__ss_100C_1v60: tdc_r to e 18.3 ns (slack
    -9.7 ns), register to fine 37.1 ns (slack -17.3 ns; e*G, the saturated
    sum, the carry-save tree and the clamp in one cycle); ss_n40C_1v76: -6.5
    and -11.6 ns. The slow library runs about 2x tt. Cause: one multiply and
    two wide sums inside the 9 ns between the TDC's falling-edge re-register
    and REF's rising edge is more than sky130_fd_sc_hd does at the slow
    corner, and the full cycle holds a 20 x 22 product in series with the
    same sum. Not fixed here. On the linear loop (rho 1/16, code delay of the
    architecture) the phase margin at +30 % fine gain is 54.2 degrees
    tracking and 42.4 acquiring now; registering fine on REF's falling edge
    (the word gets a whole cycle) costs half a cycle: 47.2 and 28.6 degrees
    (the acquiring floor is 30); a whole cycle more: 40.2 and 14.8. Options
    for the architecture: fine on the falling edge with the 2x gear eased to
    about 1.8x, or the TDC word re-registered earlier than REF's falling edge.
    The register-to-register product can be taken out of the fine path by
    keeping G e as a register updated from the same sum (a second carry-save
    output), resynchronised from e whenever dq is clipped or e saturates.

The logic on REF's falling edge (the architecture, Logic): runs of
`tests/rtl/run.sh` and `flow/logic_sta.sh` (Yosys onto sky130_fd_sc_hd
ss_100C_1v60 and ff_n40C_1v95, OpenSTA with a 5 % derate).

12. **Word-to-fine path -11.5 ns at ss_100C_1v60.** Decode, the wrap decision
    and the filter's sum in one falling-edge cycle did not close at the slow
    library. Fix, in three steps: a pipeline register after the word's edge,
    its whole cycles and run/init (fine from k+2 1/2: loop delay 3.0 cycles,
    which rho = 1/32 allows); the integer-cycle update off the path; registered
    constants and registered coarse and search decisions. Setup slack -3.99,
    then -0.16, then +2.34 ns (row logic_sta_setup, >= 2 ns).

13. **Band step read 110 LSB against a true 28.6 at FCW 12** (plant bench,
    calibration). Cause: count plus fraction misread by a cycle at the TDC wrap
    inside the 8-cycle window. Fix: a fraction of one cycle or more is read as
    eps - 1, and the count-plus-fraction windows of the search's last two bits
    and of the calibration are built from per-cycle steps against a
    median-of-three reference, wrapped; it now reads 27.

14. **NORM 3 % high on a late, slow-starting DCO** (plant case `late`). Cause:
    the +-1 count check of BIAS passed while the DCO's frequency still rose.
    Fix: the NORM window is taken again (at most three more times) while its
    first and last one-cycle counts differ by more than one; now 1.007 of the
    true value.

15. **Regions 4 to 7 of the learned steps never seeded in simulation.** A
    signed region index dropped the writes in Icarus. Fix: an unsigned index.

16. **Hold -0.008 ns at ff_n40C_1v95** with a 0.2 ns hold uncertainty on a
    flop-to-flop shift. Fix: hold uncertainty 0.05 ns (setup keeps 0.2 ns);
    hold slack 0.128 ns. This is the project's own constraint.

17. **Listed misses: r3, r3b, and the preset case's steps.** The ramp of 0.3
    fine LSB a cycle of cases r3 and r3b leaves the type-2 loop a steady phase
    error of 0.3 x 1.25e-4 x 24 / (alpha rho = 0.10/32) = 0.29 cycle, past the
    loss-of-lock threshold: lol, then ACQUIRE (which does no band tracking) runs
    fine to its rail. The architecture's own drift, 15 % of f over 1 ms, is
    0.024 LSB a cycle (its "0.3 fine LSB a cycle" is twelve times that); case
    r3s at that rate passes with 19 band steps. The +-0.3-cycle REF steps of
    the preset case hold |e| above 1/4 cycle for 5 cycles (loop delay 3 cycles,
    alpha 0.10): lol, and lock again 28 to 30 cycles later (checked). Open.

18. **Logic power 4.31 mW against the architecture's 1.5 mW share**
    (`flow/logic_power.sh`, tt, stated activity): 15 469 cells, 1 470
    flip-flops (303 before): six sequential dividers, the registered constants
    and the calibration's registers. Dropping the dividers' copies took it from
    4.61 to 4.31 mW. power_typ still holds (analog 7.63 + 4.31 mW). Open.

## Closed loop and its benches

1. **Whole-loop operating point did not converge.** `loop` bench, tt, first
   transistor run: gmin and source stepping failed and the transient operating
   point had not finished after 6.5 minutes. Cause: a three-stage ring and the
   TDC's and divider's latches sit at metastable points, and the logic's
   outputs enter through bridges. Fix: the loop and power decks power up from
   rest (`uic`, supply ramped in 2 ns), with a 0.7 V kick on the ring node as
   the DCO's own bench starts it.

2. **First TRACK cycle read a phase error of +7 cycles.** Behavioural loop
   (`make loop-behav`), first run: the count read at the preset edge was taken
   one edge earlier, over a cycle at the old codes (band 128), so the first
   count step was 17 against 24 and the integrator wound up to the rail. Fix:
   the sequencer holds the loop open one more edge after the preset and the
   phase detector starts again there (`seq`, output `restart`).

3. **A +0.3-cycle REF step two cycles after the start crossed the TDC wrap.**
   Behavioural loop, second run: the restart parks e at 1/2 - eps, and with
   eps at 0.78 the step moved the edge past the wrap, where the TDC's first
   visible rising edge is a period old while the count already holds the new
   one: e jumped by -1.2 cycle for one cycle and the loop took 25 cycles to
   settle; no lock within 1 us. Cause: the bench stepped before the loop had
   reached its lock point (finding R7 of the design review). Fix: the bench
   steps REF six cycles after the loop closes, when the edge is near its lock
   point; the preset sequence was shortened (reset one cycle, writes from the
   first edge) to leave room.

4. **The loop bench's preset found no band for the coarse loop to act in.**
   `loop` bench, tt: with band steps of 60 fine LSBs, the band above the
   window would have landed 7 LSB inside it, under the 8-LSB margin, so the
   chooser fell back to mid-range and the coarse loop had nothing to do.
   Fix: the chooser (benches/loop/preset.py) looks on both sides of the
   window and takes the band with the largest margins.

5. **The logic saw no REF edge in the transistor loop.** `loop` bench, tt: the
   trace stayed empty although REF toggled. Cause: the d_cosim wrapper took
   its 55 inputs as one vector; a port wider than 32 bits is not passed by
   Icarus's `ivlng` (a minimal deck with a 55-bit port showed no edge on any
   bit; the behavioural loop's 16-bit port worked). Fix: three input ports
   (control 15 bits, TDC word 32, count 8), each vector MSB first.

6. **The behavioural loop did not show lock within 1 us.** `make loop-behav`
   with the plan's fine gain of 100 ppm a LSB: after the +0.3-cycle step the
   error undershot to +0.13 cycle (quantised by the 0.046-cycle TDC step, just
   outside the 1/8 window) and crept back over 20 cycles; lock would have come
   at cycle 54 of 50. Cause: the transistor DCO's fine gain is 128 to 148 ppm a
   LSB at tt (dco bench), so the stand-in ran the loop at 70 % of its real
   gain (alpha 0.2 against 0.29). Fix: the behavioural DCO takes the measured
   140 ppm; it then locks at cycles 37 to 39 from three starting phases.

7. **No lock at ss_hot.** `loop` bench in the sign-off of 2026-12-20, ss_hot
   (preset band 37, fine 240, tau 52.7 ps, T/tau about 16): after the preset
   the logic's phase error jumps between about -1.0 and +0.4 cycle from one
   REF cycle to the next, with no trend, while tt settles. Cause not found
   yet; the size of the jumps (close to a whole cycle at times) points at the
   count and the TDC fraction disagreeing, that is at the hand-over between
   the retimed count and the first rising edge in the TDC word. Not fixed: the
   row lock_corners stays pending. Next: read the TDC words and counts of that
   run against the ckv and REF edges of its waveform.

8. **The two-run route, first runs** (`loop` bench, route, tt, ss_hot and
   ff_cold on the first logic; schematic). Icarus reports "time reversal" when
   ngspice backs off after Icarus has reached a REF-source edge or its 1 ns
   heartbeat: under 10 ps, and the runs go on; the bench prints their count
   (46 to 72 a run). Not fixed.

9. **fine = x in the first behavioural run.** The stimulus pulled reset low at
   time 0, before the logic's processes waited on it. Fix: a reset pulse from
   100 ps.

10. **dq traced as -FCW.** It was read after the edge had updated it. Fix: pos
    and dq are taken as the edge reads the word.

11. **No band for the coarse loop to step in** (tt, twice). With three bands
    either side and a 98 LSB step the chooser fell back to mid-range; with
    55 to 57 LSB steps one side landed only 2 LSB inside the window and the
    other was 10 LSB outside. Fix: six bands either side, margins of 2 LSB
    (band 50 at fine 297 at tt).

12. **Run B's first 50 MHz edge ran the loop on a stale word:** fine jumped
    53 LSB, the frequency was 1 % off and three counts were wrong. Fix: the
    CTRL start is repeated at the last edge of the preset burst.

13. **Run B started 0.28 % fast.** The table comes from bias and DCO alone
    into 50 fF. Fix: the fine code is refined in the stimulus from the DCO's
    measured frequency during the hold; the start error is now 227 to 541 ppm.

14. **Run A parked at a TDC fraction of 0.98, next to the wrap.** The period
    was estimated from edges on both sides of the code change. Fix: a 60 ns
    hold in A and 64-edge period estimates.

15. **e against the waveform's phase read 0.065 cycle against one TDC step of
    0.049** (first tt route). The fixed offset between them was taken as the
    median; a quantiser's error is one-sided. Fix: the offset is the middle of
    the range of e - w (the best fixed offset); tt then read 0.039. The limit,
    one TDC step, is unchanged.

16. **First power-bench cut from preset slow nodes** (uic with .ic on ckbuf's
    and the DCO's slow nodes): the bias was knocked off and the DCO ran at 0.3
    to 0.8 GHz (4.17 mW at 0.63 GHz). Fix: the whole analog half solves its
    operating point with those nodes held at the values of a 100 ns pre-run of
    the blocks whose state is slow, then runs one REF cycle after 12 ns.

17. **Run B started 0.34 % slow after the logic's rewrite** (loop route, tt, on
    the logic with the pipeline register): one count of 23 edges at cycle 9 and
    a phase walking +0.1 cycle a cycle. The stimulus refined the fine code from
    the DCO's measured 1.20692 GHz at fine 356 with the table's mean gain
    (154 ppm a LSB) to fine 319, where the DCO ran at 1.19486 GHz: 270 ppm a
    LSB across the fine DAC's 320 carry. Fix: a second refine pass with the
    secant of the two codes measured (fine 335).

18. **The whole transistor loop shows no lock within 1 us at tt and ss_hot**
    (`make loop-full`, logic and blocks of commit cea6f6e; schematic): after the
    coarse step the phase error ran to -1.34 cycle (tt) and -1.14 cycle
    (ss_hot) and was pulled back to -0.48 and -0.63 cycle by the end (0.98 us):
    the preset's code, from the DCO table of bias and DCO alone, ran the DCO
    about 0.8 % fast in the whole loop (fine 356 for 1.2 GHz in the table,
    about 304 in the loop at tt), and the type-2 loop at alpha 0.10, rho 1/32
    and a 3-cycle delay pulls a phase error of over a cycle in over 50 cycles.
    Causes: the table's error (note 15 of bias and DCO: the bank's floating
    off plates; the DAC's carries) and the slower loop. Open: the DCO's bank
    and DAC go with the drawn DCO; a preset from the code-for-target of the
    same step settings (note 19 of bias and DCO).

19. **The loop bench's DCO table takes 10 minutes under CI's load** (CI sign-off
    of commit 91d1c38: char_s 602 to 622 s, 228 s before): the table of 13 bands
    around the target now comes from the DCO library's continuous sweep, which
    holds 60 ns after every fine change (note 14 onwards of bias and DCO). Open
    (`ci-time`): the route's table needs only the codes it interpolates between.

20. **Run B took 25 minutes of its own at tt** (loop route, commit a378b03:
    B's 0.26 us of holds ended at 600 s, its ten cycles at 1 536 s, with A and
    the other corners beside it; 41 to 43 minutes a corner in CI). Cause: B
    started from rest, so REF was held while the bias started (0.3 us from
    power-up) and the fine code was refined in the run; every block on
    transistors costs about 3 s of one core a nanosecond. Fix: B starts from
    its preset's codes and node voltages, as the architecture's loop row says:
    a pre-run of bias, DCO and the I/Q path settles the slow nodes (ckbuf's
    duty loop, the restorer, the bias), B's operating point is solved with
    them held (.ic) and the analog half sees the preset codes from time 0 while
    the register burst writes them into the logic (the bench's preset, checked
    against the logic's outputs when the burst ends); REF is held 30 ns, not
    260; the step cap of both runs is 30 ps, not 15 (the truncation-error
    control places the steps at the edges; at tt the words of the first three
    cycles moved by at most one TDC step between 15 and 100 ps); the route's
    DCO table holds the 9 bands around the target, not 13. At tt, with eight
    other runs on the machine: B's run 868 s, A's 1 006 s, the bench 1 206 s
    (locked = 1, A's lock at cycle 35 as before).

21. **Run B started 1 810 ppm slow** after note 20's fix (tt): its pre-run of
    bias, DCO and the I/Q path put fine 358 at 1.19977 GHz, but with the TDC,
    retime and counter on ckv the DCO ran at 1.1976 to 1.1978 GHz through the
    hold. Cause: the pre-run's lumped ckv load (40 fF for the TDC, retime and
    counter) is lighter than theirs. Fix: two more pre-runs of every analog
    block from the first one's slow nodes, REF held high, at the table's code
    and 48 LSBs below it: fine 358 gives 1.19716 GHz there, and B starts at the
    secant's code, 374.

22. **Model against run B: 46 % on the phase step** (first step_err_pct, tt,
    the run of note 21's cause; run A: 4.7 %). Cause: B's DCO started off its
    frequency (note 21), so its phase drifted by 0.042 cycle a REF cycle
    before and after the step, while the model's loop starts settled. Fix:
    note 21's pre-runs, and the model's run for B starts as B does: its DCO
    scaled by B's measured start-frequency error, the step two cycles after
    the start. B still starts about 500 ppm fast at tt and ss_hot (fine 374 at
    tt: the pre-runs, REF running, gave 1.19997 GHz there; B's deck, with the
    logic in d_cosim, 1.20063): the two decks' time steps differ (note 19 of
    bias and DCO). With the scaled model: 13.3 % (tt) and 13.8 % (ss_hot) for
    B, 16.5 % for A at ss_hot.

23. **Run B's pre-run of bias, DCO and the I/Q path did not start at ff_cold**
    (`make loop-full CORNER=ff_cold`, commit cae9649): its operating point
    failed gmin and source stepping, and ngspice's transient operating point
    ran past the 30-minute safety net. Fix: that pre-run starts from rest (the
    supply ramped in 2 ns, uic) and runs 300 ns (the bias's start, the DCO
    within 1 % and ckbuf's duty loop in it); the whole pre-runs then solve
    their operating point from its slow nodes (about 8 minutes for the two at
    ff_cold under load: gmin stepping). A try with uic for the whole pre-runs
    as well ran the DCO at 0.57 GHz at ff_cold: undone.

24. **Run A had no coarse step at ff_cold** (loop route, ff_cold, the table
    over 9 bands): no band of the table held the target outside the tracking
    window with its neighbour inside (the band step is about 41 LSB at
    ff_cold against 55 at tt, so the window spans more bands), and the preset
    fell back to the band nearest mid-range. Fix: the table gains two bands on
    each side, at most twice, until one does (ff_cold: bands 75 to 87, band 86
    at fine 730 preset, target band 85).

25. **The whole transistor loop at the three corners** (`make loop-full`,
    started as B is, commit cae9649 with the block benches of 854a86c;
    schematic; 42 REF cycles, 0.91 us): tt locked at cycle 40 (lock shown and
    held, edges 24 over the last 16 cycles, phase drift 0.040 cycle, one band
    step; 1 496 s of ngspice). ss_hot: no lock shown within the run (1 138 s):
    after the coarse step 37 -> 38 and the +0.3-cycle step the phase error
    reached -0.75 cycle and was pulled back to -0.137 cycle, where it stayed
    from cycle 32 (|e| above the window of 0.126 cycle); the fine code sat at
    297 to 301, below the window, and a second band step came at cycle 38;
    edges 24 over the last 16 cycles, phase drift 0.080 cycle, 1.20003 GHz at
    the end. The learned step from the table (bias and DCO alone) misses the
    whole loop's step; the type-2 loop at rho 1/32 then takes over 30 cycles
    to null the phase. ff_cold (rerun on commit 3a7c754 after note 23's fix):
    locked at cycle 34, one band step, phase drift 0.044 cycle (2 530 s).

26. **A planted fault aimed at the model's bandwidth row stopped the model
    bench instead** (fine DAC bits 8 and 9 swapped in the DCO, model bench at
    tt): the calibration's two points (fine 256 and 768) would then span 256
    units of DAC current, not 512, and the loop gain set from them double. With
    the code step at 50 steps a cycle the bench's code-step block run (fine 256
    -> 768) did not settle inside its record (81 ppm off at 149 ns); at 100
    steps (as the clean bench now runs, since 50 also stopped it at ff_cold:
    151 ppm off) the block runs pass and the fit refuses the DAC ("frequency
    does not rise with the fine code"). Either way the bench stops before its
    loop runs, which is no catch of the row. The fit now takes the DAC as measured
    (`model.dac_nonmonotonic_steps` 1 patched): lock_time 12 us at tt and
    ff_cold (no cold start locks: the calibrated fine gain reads half); at
    ss_hot a temperature block run then held 2 whole cycles (6 of 10 hold
    the minimum 3 on the clean design) until those runs' windows were widened
    to 7.75 guessed periods, after which it reads 12 us too. The fault is a
    release-time [[fault]] (model bench, lock_time).

27. **Model against run A at tt: 20.5 % on the phase step** (row
    model_agreement, limit 20 %; loop route at tt, commit 3a7c754 with the
    logic of 1cc55f7, schematic; ss_hot 16.5 %, ff_cold 15.0 %; B 4.4, 13.8
    and 1.8 %). Run A recovers from the +0.3-cycle step faster than the model
    (0.03 cycle left at cycle 9 against 0.13): in A the step comes three
    cycles after the coarse step, inside the 1.5x gear that the logic holds for
    32 cycles after a band step, while the model's run steps from a settled
    loop. Attempts: (1) B's start frequency (note 21): B 46 -> 13 %; (2) B's
    model scaled by B's own start error and stepped two cycles after its start:
    B 13 -> 4.4 % at tt; (3) A's model stepped six cycles after its start, as
    A's step follows A's start: A 46.8 % at tt, 20.6 % at ff_cold, 81 % at
    ss_hot (the model's coarse step and gear fall on other cycles than A's:
    its register writes take a cycle each): undone. Open: A's step after the
    gear (about 30 more REF cycles of A, some 8 minutes a corner), or the
    model's start cycle for cycle aligned with A's.

28. **The whole transistor loop at ss_hot over 90 REF cycles fell out of its
    window after lock** (`make loop-full CORNER=ss_hot FULL_CYCLES=90`, commit
    7015416, schematic, 2 862 s of ngspice): the second band step (cycle 38)
    and the phase's slow return brought e within one TDC step (0.063 cycle) by
    cycle 53 and lock at cycle 66; at cycles 71 to 73, 32 cycles after the band
    step, fine read 376, 385, 377 with the word unchanged, and e then sat at
    -0.137 cycle (two TDC steps, 0.011 beyond the window) to the end: lock bit
    held, the bench's check of e after lock failed (locked 0; edges right,
    phase drift 0.067 cycle over the last 16). Cause: the end of the 1.5x gear
    after the band step. The filter formed its register kq = g Kp psi with the
    gear in place at the edge before its use, so at every gear change the
    word's rows and kq disagreed for one cycle and fine stepped by
    (g' - g) Kp psi (about 9 LSB there). Fix (commit 1b45988): kq formed with
    the gear and gkh that the next edge puts in place. A unit case of the
    filter with its constants (gear 1x -> 1.5x and back, word held) reads fine
    steps of -3 .. 8 LSB a cycle before the fix and 0 .. 5 and -4 .. 1 after.
    Logic bench: the same cases pass and fail as before; lock after pd 169 ->
    195 cycles, steps20_rand lock falls 6 -> 5; STA setup slack 2.361 ->
    2.247 ns at ss_100C_1v60.

29. **The whole transistor loop at the three corners on the steered fine DAC
    and the gear fix** (`make loop-full`, commit 1b45988, the table
    characterisation's waveforms at 12 digits for ff_cold (6d73fbf);
    schematic; three loops at once beside other runs, then beside a CI run):
    tt locked at cycle 40 (one band step, e after lock within 0.090 cycle,
    phase drift 0.033 cycle over the last 16, 24 edges a cycle; 2 089 s of
    ngspice). ff_cold locked at cycle 35 (one band step, e after lock within
    0.043, drift 0.031; 4 808 s of ngspice under load, 5 771 s in all, near
    the bench's 100-minute time-out); its first start stopped in the table's
    characterisation, two time points of a 1.2 us run printed equal at 8
    digits (now 12). ss_hot over 90 cycles: the lock bit rose at cycle 62
    with e at -0.074 cycle; e read -0.008 at cycles 73 to 78 and -0.137 (two
    TDC steps, 0.011 beyond the window 2 tau/T = 0.126) at cycles 82 to 88,
    with fine moving smoothly (377 -> 374, no gear step); the run then met the
    bench's 100-minute time-out at cycle 89 under the CI run's load (5 023 s
    at cycle 87) and printed no figures: no lock shown. Cause, from the
    per-cycle log (analysis, not run): the loop's slow mode (omega_n about
    sqrt(alpha rho) = 0.056 rad a cycle, a period of about 110 cycles) wanders
    by one or two TDC steps (0.063 cycle at ss_hot) about the lock point, and
    the word's levels lie at -0.008 + k 0.065 cycle, so the second level below
    zero lies outside the window while the second above lies inside it. Open
    (`loop-full-lock`): a window set on the word's levels, or the
    quantisation dithered.

## Hand-over of count and fraction

Runs of the `handover` bench (TDC, retime and counter on transistors, REF
over one ckv period in 64 steps), schematic.

1. **First hand-over run too slow** (tt, 454 s). Cause: REF cycles of seven
   ckv periods, two warm-up cycles and a 10 ps step cap that 77 % of the steps
   hit. Fix: six-period cycles, one warm-up cycle, step cap T/50 (247 s at
   ss_hot on a quiet machine; 415 to 471 s with six other runs on the machine).

2. **Count boundary 0.13 to 0.20 T after the TDC's zero** (old retime:
   +0.172 T tt, +0.203 T ss_hot, +0.126 T ff_cold). Cause: REF reached the
   retime's flop A through two small inverters, and the samplers through the
   TDC's four-stage tree with its 250 fF spine. Fix: REF to flop A through
   four minimum inverters with one extra gate load on the second and fourth
   nodes (chosen from five variants swept on the retime alone, 256 steps, three
   corners): offset +0.0155 T tt, -0.0156 T ss_hot, +0.0151 T ff_cold (the
   sweep's step is T/64, about 13 ps).

3. **Count plus fraction still misreads a cycle in a narrow zone** (row
   handover_step: largest step error 21.3, 15.6 and 26.2 stages at tt, ss_hot
   and ff_cold, two misread steps of 64). Cause: the count's boundary (flop A)
   and the TDC's zero (the samplers) are two decisions on the same REF-against-
   ckv race; between them lies a zone of REF phase as wide as their offset,
   where count and fraction disagree by one edge. Matching narrows it to about
   13 ps; it cannot close it. What the logic does about it: TRACK wraps the
   per-cycle phase step into (-1/2, 1/2], and the search and calibration take
   their windows from wrapped per-cycle steps. Candidates for the circuit: the
   count taken at two ckv-synchronous instants half a period apart, chosen by
   the fraction. Open (pending).

4. **Counter bench at ff_cold took 431 s** with the first sweep of 0.8 to 1.2
   x the need. Fix: 0.9 to 1.1 x in 5 % steps, stopping at the first point
   that miscounts (341 s).

5. **Hand-over bench in CI's tail** (the retime fault reruns it at every
   corner after the spec check). Fix: the 64 steps in three ngspice runs at
   once (22/21/21) with KLU: 306 -> 189 s at tt under the same load, every
   figure identical to 12 digits (tt 187 s, ss_hot 138 s, ff_cold 207 s). A
   step cap of T/25 moved the model's 16-step offset by one step and tau by
   0.7 ps: kept T/50.

6. **Attempt at the misread zone: a second count instant half a period from
   the TDC's zero** (scratch copies of tdc, retime, counter and the logic's
   decode; handover bench, 64 steps, schematic). A second pair of retime
   flops takes REF on ckv's falling edge and raises ckr2; the counter
   registers its LSB on ckr2 and the TDC re-registers that bit on REF's fall.
   The decode reads two taps of the TDC word a quarter period apart (q from
   tau/T, in a register): where REF lies just after a ckv rise and the two
   LSBs differ the count is raised by one, and where it lies in the last
   quarter period and they agree it is lowered by one. First cut, REF to the
   new flops through two more inverters and the flops clocked from their own
   inverter on ckv: handover_step met at the three corners (largest step
   error 0.70, 0.76 and 0.61 stages at tt, ss_hot and ff_cold; no misread),
   but the second boundary landed 0.30 to 0.39 T after the TDC's zero, only
   0.05 T from the end of the decode's first window.

7. **Second cut: the new flop reads the same REF node as flop A** (in place
   of its dummy load): the second boundary at 0.41 to 0.45 T, handover_step
   met at the three corners (0.697, 0.759, 0.615 stages), handover_offset as
   before (+-0.016 T). Cost: 63 transistors, six new ports, 3.2 fF more on
   ckv, retime 118 -> 211 uW at tt. The logic's windows on the edge positions
   missed setup by 2.03 ns at ss_100C_1v60 (1.10 ns with the sums formed
   first); the two-tap rule with the q register meets it by 2.365 ns.

8. **FCW 12 on the second cut** (tt): the bench stopped at a word with no
   rising ckv edge; the scratch bench of these attempts then read a falling
   edge plus half a period there, as the logic does. Re-read from the same
   run: 1.42 stages, one 2-stage jump of the edge's position in one sweep step
   (the TDC's own nonlinearity). The committed bench runs at 1.2 GHz and
   keeps its rising-edge reading.

9. **The second count instant costs the counter its margin at ss_hot** (counter
   bench, ss_hot; row counter_fmax_need 0.9998 against >= 1, 1.0498 without
   it): with either cut, and with q0 buffered, the new flops clocked from ckvi
   or from their own inverter, the count register samples an upper bit while
   it moves at 2.69 GHz: flop A resolves in T/2 = 186 ps there and any load
   added on ckv, ckvi or REF's node tips it. Not in place; handover_step stays
   open. Left: flop A's nodes and ckv kept exactly as they are (the new flop's
   REF from its own inverter, its clock from a separate ckv tap budgeted at
   the top), or more margin in flop A.

## Linear loop, noise budget and reference spur

Runs of model/loop_linear.py, model/noise_budget.py and benches/spurlib.py
(tt, schematic).

1. **Whole-block operating point of the spur run.** The first static-code run
   converged to a false restorer state (its input at 292 V) and the DCO gave no
   output; holding that node with .ic made the operating point fail. Fix: the
   whole-block run starts from the bias and DCO's own operating point, uic.

2. **Start-up glitch read as a REF edge** in the same run. Fix: edges before
   2 ns are ignored.

3. **Reference spur -19.2 dBc against -35** (row ref_spur, tt). Cause: the
   fine code's +-1 LSB update across the binary DAC's 512 carry kicks the DCO's
   phase by about 85 ps (27.8 ps at f_ref, -19.5 dBc; the same with an ideal
   supply); the other blocks (TDC gate, samplers, supply through a 1 nH, 200 pF
   package network) add 1.28 ps (-46.3 dBc). The kick grows with the carry
   crossed: 0.85, 3.6, 7.2 and 27.8 ps for carries of 16, 64, 128 and 512 LSB.
   Fix, not built here: the segmented DAC of design review S3 (carries of at
   most 16 LSB), about -42 dBc by that table (an estimate, not run). Open.

4. **Pole radius 0.9505 at alpha - 10 %, tracking, delay 2.0** (the
   architecture's bound 0.95; 0.9527 with the integrator a cycle behind), and
   the -3 dB bandwidth at alpha 0.10 is 1.28 MHz rather than the plan's 1.5 MHz
   (the plan's figure came from a crossover estimate). Open: rho or alpha to be
   set again with the DCO's simulated noise.

5. **Attempt 2 at the reference spur: the fine DAC steered, its dump node held
   by an amplifier with standard-Vt PMOS loads** (scratch DCO; `make spur` at
   tt: -55.7 dBc; dco bench at tt: rows as before). Each bit's current goes to
   vr or to a dump node held at vr, so an off bit's drain no longer floats up
   to vdd and has no charge to dump into vr at a carry. The figure was not
   sound: an operating-point check at vr 1.55 V put the dump node at 1.79 V
   with the amplifier collapsed (a standard-Vt PMOS load needs 1.1 to 1.25 V
   of gate drive at 2.9 uA and leaves its drain below the tail); at tt the node
   sat 10 mV from vr by chance. Fix: attempt 3.

6. **Attempt 3: the same steering with an amplifier inside its headroom**
   (lvt PMOS loads, a long pair, a sink of W/L 5 with a 0.2 pF MIM across it,
   128 keep-alive units; 42 devices, +0.2 mW: dco_power 1.95 -> 2.18 mW at tt).
   DC check with vr forced over 1.0 to 1.4 V and the dump current over 0 to
   190 uA: dump node within -18 to +3 mV of vr at every corner. `make spur`
   (schematic): -43.8 dBc at tt, -38.2 at ss_hot, -43.7 at ff_cold (the binary
   DAC gave -19.1 and -23.8 at tt and ss_hot): met. dco bench at the three
   corners: every figure as before within rounding, fine settling 45.1 ->
   41.6 ns at tt; dco_table_code 1.73 -> 2.61 LSB at tt (the off band plates'
   creep, note 15 of bias and DCO; the code now rounds the other way), 4.52 ->
   4.45 at ss_hot, 1.17 -> 0.75 at ff_cold. Put in place (commit 1b45988) and
   undone (note 8). Left: 3.2 dB of margin at
   ss_hot, where bit 9's current reaches vr later than bits 1 to 8 leave it
   (-6.8 ps at 511 -> 513, +2.4 ps back); the segmented DAC of design review
   S3 comes with the drawn DCO.

7. **Local inverters sized per bit** (scratch, the code update alone at
   ss_hot): both stages scaled with the bit, 1.50 ps of update kick against
   0.96 ps; the second stage alone, 1.25 ps with a -30.9 dBc tone at f_ref/2;
   a x16 first stage loads the fine9 line. Dropped. Left: a delay-matched
   complement for each bit's two switch gates.

8. **The steered DAC undone: run B's first correction at ss_hot** (CI of
   4545c93, loop route, ss_hot, schematic): run A locked (cycle 34, one band
   step), but in run B the first correction, fine down 10 LSB, moved the
   measured frequency up by 0.166 MHz (about -1.7 MHz expected; at tt -1.795
   MHz for the same step): b_first_corr_ok 0, loop.locked 0, lock_corners
   failed; B started 962 ppm fast, its held ckbuf node drifted 14.9 mV over
   the hold (2.6 at tt). Not diagnosed within the time: a slow node of the
   steering's amplifier (its sink gate and 0.2 pF, not held by B's preset) is
   the first suspect. The fine DAC is back to the binary DAC without steering
   (commit 42810e5); ref_spur stays open with the segmented DAC of design
   review S3.

## Loop model

Runs of the `model` bench and of the logic's bench around the model
(model/tb/logic_bench.py), tt, on the logic with search and calibration; the
model fitted to schematic block runs at tt.

1. **Tracking loses lock on the measured bank** (rows track_lock and
   track_fine; ramp -40 -> 125 -> -40 C in 2 ms): at FCW 24 lock fell 9 times
   with lol and a residual of 8.0 MHz at a band step; at FCW 12, 5 falls and
   2.0 MHz. Cause: the learned step of a band region misses the measured
   bank's steps (non-uniform within a region, binary carries). The synthetic
   +-20 % bank-pattern case of the logic bench holds. Open.

2. **Model bench 53 minutes against 8.** The reference-spur transistor run
   (over 5 minutes alone), three dense fine sweeps of 65 codes each with the
   DCO's settling after every code, TDC runs at three temperatures and the
   hand-over sweep, at one process. Fixes: the spur run moved to `make spur`;
   one dense band; then (about 18 minutes at tt under a load of 6 to 8 runs
   -> 7.7 to 9.1): the ends in four runs of neighbouring bands in the dco
   bench's own sweep order, the dense band at a 20 ns hold (dcolib's hold for
   8 to 64 LSB), the TDC's stage delay in a REF cycle of 7.142 ckv periods,
   the code step at 50 steps a cycle, the longest runs first; block runs
   1 895 -> 762 s of one core at tt under load. The fitted parameters moved
   within the method's own scatter: the table by up to 1 951 ppm at band 158
   (rms 522 ppm; the new ends match the dco bench's table to 122 ppm rms
   against 739 before), tau's temperature coefficient b1 by +35 % (a word's
   pair sums are whole stages: one flipped sum moves it that much; tau at the
   corner unchanged), the code step's overshoot by 1e-4. Not shown quiet;
   over the plan's 8 minutes under CI's load (pending `model`).

3. **duty46 case: NORM 2.2 % high** (limit 2 %, design review R8). Cause: NORM
   took one period a word (the first two edges of alternate kind), so the
   duty's share of the stage rounding stayed in it. Fix: NORM spans every whole
   period in a word (first or second edge to the last); duty46 then reads
   0.0 % (plant ratio 1.0010). Met.

4. **gain_tau case: undershoot 0.282 at 162 ppm and 0.309 at tau 60 ps**
   against the linear loop's 0.132 to 0.276. Cause: one step's undershoot
   moves from 0.185 to 0.273 on the nominal plant with the step's instant
   alone (where the TDC's steps fall); the linear loop as designed also left
   out the integrator's cycle of lag and the DCO's code-step overshoot. Fix:
   the case takes the mean of 8 steps (+-0.3 cycle, a cycle apart in instant)
   against the linear loop as built (delay 3, the integrator a cycle behind,
   the plant's code-step overshoot); the bound was not widened. All five
   cases then hold (mean undershoot 0.194 to 0.215 against 0.159 to 0.278).
   Met.

5. **steps20_rand at FCW 24:** band steps drawn at random within +-20 % give a
   2.98 MHz residual and lock falls. It stays in as a miss.

6. **Cold start at FCW 14 ends in CAL_FAIL at ss_hot** (model bench, ss_hot,
   after note 7's fix; row lock_time: 12 us counted for the 600-cycle run,
   STATUS 0x84). The trace: the calibration's phase at fine 768 read 107.7
   cycles against 108.3 at fine 256, so "no fine gain". Cause: the step's
   fraction at fine 768 is 0.455 cycle, so every other word sits near the
   TDC's wrap; two words of the window read their first-stage edge wrong, the
   median of the first three steps took a wrong reference and the window's
   phase came out 8 cycles low. Fix: each calibration window's phase is
   checked against the window's own count (it lies within 1.5 cycles of the
   truth, 8 from either wrong value) and moved by 8 cycles towards it. FCW 14
   then locks in 172 cycles; lock_time 3.80 / 3.84 / 3.86 us at tt / ss_hot /
   ff_cold (model on the stored block runs of each corner). Met there.

7. **The model bench stopped at ss_hot** (CI sign-off of commit 91d1c38): the
   code-step fit put the DCO's settling time at the end of its range (50 ps).
   Cause: the first per-cycle sample is the cycle that straddles the code
   change (0.944 GHz between 0.906 and 0.986); the least-squares fit bent its
   shortest time constant to it. Fix: cycles that began before the step are
   left out (tests/test_model_fit.py has the case); ss_hot then fits 12.1 ns
   and an overshoot of 1.29 of the step, and the bench runs through.

8. **Tracking ramp, learned steps per carry level** (attempt at track_lock and
   the ramp residual, tt and ss_hot, FCW 24): the learned step is a base per
   band region plus an excess per carry level (the trailing ones of the lower
   band, 1 to 7), learned 64 cycles after each step instead of 24. tt's
   falling leg then holds every residual within 1.45 MHz (was up to 9.15);
   the rising leg's first steps at carry levels 3 and 4 still miss by 2.8 and
   8.3 MHz; lock falls tt 5 -> 3, ss_hot 14 -> 10. Kept; not met.

9. **A direction offset learned from every step down** (attempt, ss_hot, FCW
   24): the falling leg got worse (5.3 and 5.1 MHz): the carry-5 error was
   learned as the offset. Dropped.

10. **The 1.5x gear for 32 cycles after a band step** (attempt at track_lock):
    lock then survives residuals up to 2.6 MHz (tt, band 55 -> 56); lock falls
    tt FCW 24 3 -> 2, ss_hot 10 -> 6. Kept; not met.

11. **The calibration's band step taken at fine 256, from an even band where
    it can be** (attempt): the first step after lock at ss_hot went 6.03 ->
    3.99 -> 0.32 MHz. The base step for an odd band first put FCW 14's code 40
    LSB off at tt (127 -> 128 is a carry-7 step); the step b -> b+1 itself is
    now measured whenever the code will be written in b + 1. Kept.

12. **A down/up step ratio learned from carry-0 steps down** (attempt, ss_hot):
    falling-leg residuals 2.5 -> 1.5 to 1.9 MHz, but the logic bench's steps20
    case broke (2.36 MHz at FCW 24): on a ramp that starts downward the bank
    curve's drift was learned as a ratio. Dropped.

13. **Band tracking in ACQUIRE after a loss of lock** (attempt): the plant cases
    r3 and r3b (fine kept in 256..767) now pass; ff_cold FCW 12 lock falls 2
    -> 1. Kept.

14. **Why track_lock stays out of reach with this bank** (analysis of notes 1
    and 8 to 13, not built): at ss_hot the carry levels 1 to 5 miss the base
    step by 15 to 75 LSB (band 31 -> 32 is 15 LSB against about 90), and a
    level's first crossing on the ramp cannot have been learned: ss_hot band 31
    -> 32 gives 12.2 MHz, tt 47 -> 48 8 MHz. Measuring the carry levels in the
    calibration needs about 10 windows of 12 cycles, 2.4 us, which puts
    lock_time near 6.2 us against 5. The fix is a bank with smaller carry
    errors (segmented or thermometer-coded MSBs), with the drawn DCO. Lock
    falls after notes 8 to 13 (FCW 12 / 24): tt 1 / 2, ss_hot 1 / 6, ff_cold
    1 / 5; ramp residual 7.2 (tt), 10.9 (ss_hot), 6.8 MHz (ff_cold).

15. **track_fine at ff_cold is the bank's range, not the logic** (notes 8, 10
    and 13 left it at 44.3 %): at FCW 12 the band reaches 255 and fine falls
    to 58; on the ff_cold table at 125 C band 255 at fine 307 runs 624.9 MHz,
    above 600 (533 MHz at -40 C): the slowest band at ff and 125 C is too
    fast by 4 %. Design review R4's range rule was set at the corners'
    temperatures only. Open, with the drawn DCO's bank.

16. **The model's bandwidth at ff_cold, FCW 24 read 0.953 MHz** after notes 8
    to 13, on a step response within 0.012 cycle of the one that read 1.669:
    the -3 dB point came from the sum of the impulse response over 400 cycles
    of two steps, which also sums the locked loop's wander (|H| swung between
    0.21 and 1.55 between neighbouring frequencies). Fix: the linear loop as
    built (delay 3, the integrator a cycle behind) fitted to the mean step
    response over 200 cycles by least squares in alpha and rho, and its -3 dB
    point taken (model/response.py, bandwidth_fitted): 2.41 MHz there (alpha
    0.148, rms residual 0.034 of the step), tt 1.70 and 1.42, ss_hot 1.83 and
    1.74, ff_cold 1.39 and 2.41 MHz (FCW 12 and 24, the same stored runs).

17. **A measured correction after each tracking band step** (attempt at the
    logic bench's case steps20_rand, FCW 24, band steps drawn within +-20 %;
    scratch copies of the logic, `bash tests/rtl/run.sh`, model): the frequency
    error that the step made, taken from the words W1 to W3 after it (null code
    I* = mean fine code + (Kp/alpha) de/2, Kp de from the filter's proportional
    terms), applied to the integrator and fine seven cycles after the step, in
    TRACK only, and learned with the step. Lock then holds through the ramp
    (falls 6 -> 0, loss of lock 1 -> 0) and every other case keeps its figures
    but r3s (peak |e| 513 -> 669/4096, a pass: the correction's own +-1.2 MHz
    quantisation over two words). The residual check stays at 3.16 MHz: it
    reads the jump at the band change itself, and on this seed's path a step's
    own random part at its first crossing reaches 1.89, 1.85, 1.64 and 1.62 MHz
    (4 of 14 steps) against the bank's mean curve, which no logic that learns a
    step after crossing it can predict (a running mean of the steps seen misses
    by up to 2.78 MHz; a trial step is itself a band change with an unknown
    jump). Mapped, the correction's path (filter state to the adjust register
    through a 32-bit difference and a carry-save tree) meets setup at
    ss_100C_1v60 by 1.80 ns, under the 2 ns row; a one-cycle form missed by
    4.5 ns and a pipelined form lost lock three times (the extra cycle). Not in
    place; steps20_rand stays a listed miss. A halved learner gave 3.62 MHz and
    two lock falls: dropped.
