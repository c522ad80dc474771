* tdc: gated 32-stage inverter delay-line TDC; sense-amplifier sampling rank on
* REF's rising edge, TSPC resolve rank on REF's falling edge (SKY130, 1.8 V).
*
* Ports (the architecture, Blocks, ports and budgets, row tdc):
*   ref ckv tdc_r31..tdc_r0 cnt7..cnt0 cnt_r7..cnt_r0 vdd vss
*
* Operation
*   - REF enters one small inverter (a modest load on the REF driver) and a
*     local buffer tree: ck_s (REF polarity) clocks the 32 samplers, ck_r (REF
*     inverted) clocks the resolve rank, en (REF inverted, three gates after
*     ck_s) gates ckv into the line.
*   - While REF is low the NAND gate passes ckv into the line; it closes about
*     three gate delays after ck_s rises, after the taps have been sampled, so
*     the line is quiet for the rest of the REF-high half (power, spur,
*     simulation time).
*   - Line input x = not(ckv): tap t_i carries ckv for even i and its inverse
*     for odd i. Sampler i reads t_i; the resolve rank takes s_i of
*     even taps and sb_i of odd ones, so tdc_r[i] is the true level of ckv about
*     (i+1) stage delays (plus the gate-path offset) before REF rose, and a ckv
*     rising edge shows as 1s at small i and 0s at larger i.
*   - On REF's falling edge (10 ns later, for metastability) the resolve rank
*     re-registers the 32 samples to tdc_r and the counter's sampled count cnt
*     to cnt_r. Outputs are valid from about 1 ns after REF falls to the next fall.
*
* Sizing
*   - Stage delay tau: 1.0/2.0 um inverters, each tap loaded by the next stage,
*     one sampler input (0.84 um NMOS and a 0.42/0.84 um inverter) and a 10 um
*     wire: tau near 40 ps at tt; the spread ff_cold..ss_hot is about 1.65x, inside 29 ps
*     (32 tau >= 1.1 x T/2 at 600 MHz) to 60 ps.
*   - P/N = 2 puts the rise and fall delays of one stage within a few percent of
*     each other at tt; over corners they drift apart by up to 7 ps, which
*     alternates along the line and cancels over every two stages.
*   - Every tap carries the same load: x and t32 get a dummy sampler gate, and
*     a dummy stage 32 loads t31 like the others.
*   - Wires: 1.5 fF (10 um) per tap and local net, 0.5 fF (3 um) inside a flop,
*     30 fF (200 um) on each clock spine that runs along the 32 flops.

* ---- line stage ----------------------------------------------------------
.subckt tdc_inv_line a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ P/N = 2: rise and fall within a few % at tt (pair sum equal at every corner)
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: tau near 40 ps at tt with the tap load (~33 ps ff_cold, ~54 ps ss_hot; rows 29..60)
.ends tdc_inv_line

* ---- sampling flop: StrongARM sense amplifier and NAND SR latch -------------
* Compares its tap d with db, the tap through a local inverter: the decision is
* where d crosses its own complement, a few ps after d crosses mid-rail, for a
* rising and a falling tap alike, and the two inputs are never equal away from
* the edge, so every decision is fast. (A single-ended TSPC flop sees a rising
* d over a stage later than a falling one; a comparison of two adjacent taps is
* undecided at the edge, where they are equal; a comparison with a fixed vref
* decides slowly for a low tap, which the next passing edge then overturns.)
* ck low: outp, outn, dp, dn precharged high (the latch holds). ck high: the
* tail fires, the pair unbalances dn/dp, the cross-coupled pair regenerates;
* once decided, a tap that moves on cannot turn it (the high side's NMOS is off).
* q = 1 when d > db (d high), held by the SR latch through the next precharge.
.subckt tdc_sa d ck q qb vdd vss
Xpi db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ local inverter, P/N = 2: rise and fall of db alike, so the crossing is symmetric
Xni db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: light extra load on the tap
Cdb db vss 0.5f  $ wire estimate: 3 um
Xnt tail ck vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ tail: twice the input pair, fast first discharge
Xni1 dn d tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input pair: 0.84 um, ~1.3 fF on the tap
Xni2 dp db tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input pair
Xnx1 outn outp dn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ regeneration NMOS
Xnx2 outp outn dp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ regeneration NMOS
Xpx1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ regeneration PMOS: holds the high side statically
Xpx2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ regeneration PMOS
Xpc1 outn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge: 10 ns available, minimum
Xpc2 outp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge
Xpc3 dn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge of the inner nodes: no memory of the last decision
Xpc4 dp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge
Coutp outp vss 0.5f  $ wire estimate: 3 um
Coutn outn vss 0.5f  $ wire estimate: 3 um
Xlp1 q outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ SR latch NAND q = not(outn and qb): minimum
Xlp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xln1 q outn lm1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ two in series: 0.65 um for a balanced NAND
Xln2 lm1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ as ln1
Xlp3 qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ SR latch NAND qb = not(outp and q)
Xlp4 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xln3 qb outp lm2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ as ln1
Xln4 lm2 q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ as ln1
.ends tdc_sa

* ---- dummy tap load: the input of one tdc_sa ---------------------------------
.subckt tdc_dload d vdd vss
Xn vss d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the tdc_sa input ni1
Xpi db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the tdc_sa local inverter
Xni db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the tdc_sa local inverter
Xnb vss db vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the tdc_sa input ni2
.ends tdc_dload

* ---- resolve flop: TSPC (true single-phase clock), positive edge ------------
* Clocked on REF's falling edge through ck_r; its d is static for nanoseconds
* around that edge, so every device is small. Stage 1: x = not d while ck is
* low (x can only fall while ck is high). Stage 2: y precharged while ck is
* low, y = not x on the rising edge. Stage 3: qb = not y while ck is high, held
* while ck is low (its clock NMOS sits at qb, so no charge sharing then). A
* static inverter makes q = d and drives the logic's input all cycle.
.subckt tdc_res d ck q vdd vss
Xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stage 1 pull-up, two in series: 0.84 um each
Xp2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clock PMOS next to x: x isolated while ck is high
Xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Cx x vss 0.5f  $ wire estimate: 3 um
Xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge, 10 ns available: minimum
Xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ evaluate, minimum; x-gated NMOS at y: y isolated when x is low
Xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ evaluate foot, minimum
Cy y vss 0.5f  $ wire estimate: 3 um
Xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stage 3 pull-up: single PMOS against two NMOS in series
Xn4 qb ck n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clock NMOS next to qb: qb held without charge sharing while ck is low
Xn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Cqb qb vss 0.5f  $ wire estimate: 3 um
Xp5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ output inverter: drives ~5 fF of wire and logic input in < 100 ps
Xn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ output inverter
.ends tdc_res

* ---- the TDC ------------------------------------------------------------------
.subckt tdc ref ckv tdc_r31 tdc_r30 tdc_r29 tdc_r28 tdc_r27 tdc_r26 tdc_r25 tdc_r24 tdc_r23 tdc_r22 tdc_r21 tdc_r20 tdc_r19 tdc_r18 tdc_r17 tdc_r16 tdc_r15 tdc_r14 tdc_r13 tdc_r12 tdc_r11 tdc_r10 tdc_r9 tdc_r8 tdc_r7 tdc_r6 tdc_r5 tdc_r4 tdc_r3 tdc_r2 tdc_r1 tdc_r0 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 cnt_r7 cnt_r6 cnt_r5 cnt_r4 cnt_r3 cnt_r2 cnt_r1 cnt_r0 vdd vss
* REF buffer tree. ref sees one 0.42/0.84 um inverter (about 2.5 fF).
Xrap r1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS: balanced rise and fall
Xran r1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small: modest load on the REF driver
Cr1 r1 vss 1.5f  $ wire estimate: 10 um
Xrbp r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ twice the NMOS: balanced rise and fall
Xrbn r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ fan-out about 3
Cr2 r2 vss 1.5f  $ wire estimate: 10 um
Xrcp r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ twice the NMOS: balanced rise and fall
Xrcn r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ fan-out about 3; r3 = not REF
Cr3 r3 vss 3f  $ wire estimate: 20 um
Xrdp ck_s r3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ twice the NMOS: balanced rise and fall
Xrdn ck_s r3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ drives 32 sampler clocks (~6 fF each) and the 200 um spine: ~250 fF, edge ~60 ps
Ccks ck_s vss 30f  $ wire estimate: 200 um clock spine along the sampling flops
Xrfp r4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ twice the NMOS: balanced rise and fall
Xrfn r4 r3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ resolve branch, REF polarity
Cr4 r4 vss 1.5f  $ wire estimate: 10 um
Xrgp ck_r r4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the NMOS: balanced rise and fall
Xrgn ck_r r4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives 40 resolve clocks (~4 fF each) and the spine: ~190 fF
Cckr ck_r vss 30f  $ wire estimate: 200 um clock spine along the resolve flops
* Gate enable: three inverters after ck_s, so the gate closes ~120 ps after the
* taps are sampled (well past the samplers' ~50 ps decision) and opens ~150 ps after REF falls.
Xeap e1 ck_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS: balanced rise and fall
Xean e1 ck_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: delay element, light load on ck_s
Ce1 e1 vss 1.5f  $ wire estimate: 10 um
Xebp e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS: balanced rise and fall
Xebn e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ delay element
Ce2 e2 vss 1.5f  $ wire estimate: 10 um
Xecp en e2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice the NMOS: balanced rise and fall
Xecn en e2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the NAND enable input
Cen en vss 1.5f  $ wire estimate: 10 um
* Gate: g0 = not(ckv and en). ckv sees 0.84 + 0.84 um of gate (~3 fF) plus its wire.
Xgpa g0 ckv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ ckv input: ~3 fF with gna, within the 10 fF ckv budget
Xgpb g0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ enable pull-up: holds g0 high while the gate is closed
Xgna g0 ckv gm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ ckv on the NMOS next to the output: fastest ckv path
Xgnb gm en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ enable foot
Cckv ckv vss 1.5f  $ wire estimate: 10 um from the pin to the gate
Cg0 g0 vss 1.5f  $ wire estimate: 10 um
Xgap g1 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ twice the NMOS: balanced rise and fall
Xgan g1 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ restores the NAND edge into gb
Cg1 g1 vss 1.5f  $ wire estimate: 10 um
Xgbp x g1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the NMOS: balanced rise and fall
Xgbn x g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as a line stage, so stage 0 sees a line-like input edge
Xdx x vdd vss tdc_dload  $ x carries a tap's sampler input
Cx x vss 1.5f  $ wire estimate: 10 um
* Delay line: 32 stages t0..t31 and a dummy stage 32 that loads t31 like the others.
Xl0 x t0 vdd vss tdc_inv_line
Ct0 t0 vss 1.5f  $ wire estimate: 10 um
Xl1 t0 t1 vdd vss tdc_inv_line
Ct1 t1 vss 1.5f  $ wire estimate: 10 um
Xl2 t1 t2 vdd vss tdc_inv_line
Ct2 t2 vss 1.5f  $ wire estimate: 10 um
Xl3 t2 t3 vdd vss tdc_inv_line
Ct3 t3 vss 1.5f  $ wire estimate: 10 um
Xl4 t3 t4 vdd vss tdc_inv_line
Ct4 t4 vss 1.5f  $ wire estimate: 10 um
Xl5 t4 t5 vdd vss tdc_inv_line
Ct5 t5 vss 1.5f  $ wire estimate: 10 um
Xl6 t5 t6 vdd vss tdc_inv_line
Ct6 t6 vss 1.5f  $ wire estimate: 10 um
Xl7 t6 t7 vdd vss tdc_inv_line
Ct7 t7 vss 1.5f  $ wire estimate: 10 um
Xl8 t7 t8 vdd vss tdc_inv_line
Ct8 t8 vss 1.5f  $ wire estimate: 10 um
Xl9 t8 t9 vdd vss tdc_inv_line
Ct9 t9 vss 1.5f  $ wire estimate: 10 um
Xl10 t9 t10 vdd vss tdc_inv_line
Ct10 t10 vss 1.5f  $ wire estimate: 10 um
Xl11 t10 t11 vdd vss tdc_inv_line
Ct11 t11 vss 1.5f  $ wire estimate: 10 um
Xl12 t11 t12 vdd vss tdc_inv_line
Ct12 t12 vss 1.5f  $ wire estimate: 10 um
Xl13 t12 t13 vdd vss tdc_inv_line
Ct13 t13 vss 1.5f  $ wire estimate: 10 um
Xl14 t13 t14 vdd vss tdc_inv_line
Ct14 t14 vss 1.5f  $ wire estimate: 10 um
Xl15 t14 t15 vdd vss tdc_inv_line
Ct15 t15 vss 1.5f  $ wire estimate: 10 um
Xl16 t15 t16 vdd vss tdc_inv_line
Ct16 t16 vss 1.5f  $ wire estimate: 10 um
Xl17 t16 t17 vdd vss tdc_inv_line
Ct17 t17 vss 1.5f  $ wire estimate: 10 um
Xl18 t17 t18 vdd vss tdc_inv_line
Ct18 t18 vss 1.5f  $ wire estimate: 10 um
Xl19 t18 t19 vdd vss tdc_inv_line
Ct19 t19 vss 1.5f  $ wire estimate: 10 um
Xl20 t19 t20 vdd vss tdc_inv_line
Ct20 t20 vss 1.5f  $ wire estimate: 10 um
Xl21 t20 t21 vdd vss tdc_inv_line
Ct21 t21 vss 1.5f  $ wire estimate: 10 um
Xl22 t21 t22 vdd vss tdc_inv_line
Ct22 t22 vss 1.5f  $ wire estimate: 10 um
Xl23 t22 t23 vdd vss tdc_inv_line
Ct23 t23 vss 1.5f  $ wire estimate: 10 um
Xl24 t23 t24 vdd vss tdc_inv_line
Ct24 t24 vss 1.5f  $ wire estimate: 10 um
Xl25 t24 t25 vdd vss tdc_inv_line
Ct25 t25 vss 1.5f  $ wire estimate: 10 um
Xl26 t25 t26 vdd vss tdc_inv_line
Ct26 t26 vss 1.5f  $ wire estimate: 10 um
Xl27 t26 t27 vdd vss tdc_inv_line
Ct27 t27 vss 1.5f  $ wire estimate: 10 um
Xl28 t27 t28 vdd vss tdc_inv_line
Ct28 t28 vss 1.5f  $ wire estimate: 10 um
Xl29 t28 t29 vdd vss tdc_inv_line
Ct29 t29 vss 1.5f  $ wire estimate: 10 um
Xl30 t29 t30 vdd vss tdc_inv_line
Ct30 t30 vss 1.5f  $ wire estimate: 10 um
Xl31 t30 t31 vdd vss tdc_inv_line
Ct31 t31 vss 1.5f  $ wire estimate: 10 um
Xl32 t31 t32 vdd vss tdc_inv_line
Ct32 t32 vss 1.5f  $ wire estimate: 10 um
Xd32 t32 vdd vss tdc_dload  $ t32 loaded like a tap
* Sampling rank on ck_s (REF rising): s_i = t_i, sb_i = not t_i.
Xs0 t0 ck_s s0 sb0 vdd vss tdc_sa
Cs0 s0 vss 1.5f  $ wire estimate: 10 um
Csb0 sb0 vss 1.5f  $ wire estimate: 10 um
Xs1 t1 ck_s s1 sb1 vdd vss tdc_sa
Cs1 s1 vss 1.5f  $ wire estimate: 10 um
Csb1 sb1 vss 1.5f  $ wire estimate: 10 um
Xs2 t2 ck_s s2 sb2 vdd vss tdc_sa
Cs2 s2 vss 1.5f  $ wire estimate: 10 um
Csb2 sb2 vss 1.5f  $ wire estimate: 10 um
Xs3 t3 ck_s s3 sb3 vdd vss tdc_sa
Cs3 s3 vss 1.5f  $ wire estimate: 10 um
Csb3 sb3 vss 1.5f  $ wire estimate: 10 um
Xs4 t4 ck_s s4 sb4 vdd vss tdc_sa
Cs4 s4 vss 1.5f  $ wire estimate: 10 um
Csb4 sb4 vss 1.5f  $ wire estimate: 10 um
Xs5 t5 ck_s s5 sb5 vdd vss tdc_sa
Cs5 s5 vss 1.5f  $ wire estimate: 10 um
Csb5 sb5 vss 1.5f  $ wire estimate: 10 um
Xs6 t6 ck_s s6 sb6 vdd vss tdc_sa
Cs6 s6 vss 1.5f  $ wire estimate: 10 um
Csb6 sb6 vss 1.5f  $ wire estimate: 10 um
Xs7 t7 ck_s s7 sb7 vdd vss tdc_sa
Cs7 s7 vss 1.5f  $ wire estimate: 10 um
Csb7 sb7 vss 1.5f  $ wire estimate: 10 um
Xs8 t8 ck_s s8 sb8 vdd vss tdc_sa
Cs8 s8 vss 1.5f  $ wire estimate: 10 um
Csb8 sb8 vss 1.5f  $ wire estimate: 10 um
Xs9 t9 ck_s s9 sb9 vdd vss tdc_sa
Cs9 s9 vss 1.5f  $ wire estimate: 10 um
Csb9 sb9 vss 1.5f  $ wire estimate: 10 um
Xs10 t10 ck_s s10 sb10 vdd vss tdc_sa
Cs10 s10 vss 1.5f  $ wire estimate: 10 um
Csb10 sb10 vss 1.5f  $ wire estimate: 10 um
Xs11 t11 ck_s s11 sb11 vdd vss tdc_sa
Cs11 s11 vss 1.5f  $ wire estimate: 10 um
Csb11 sb11 vss 1.5f  $ wire estimate: 10 um
Xs12 t12 ck_s s12 sb12 vdd vss tdc_sa
Cs12 s12 vss 1.5f  $ wire estimate: 10 um
Csb12 sb12 vss 1.5f  $ wire estimate: 10 um
Xs13 t13 ck_s s13 sb13 vdd vss tdc_sa
Cs13 s13 vss 1.5f  $ wire estimate: 10 um
Csb13 sb13 vss 1.5f  $ wire estimate: 10 um
Xs14 t14 ck_s s14 sb14 vdd vss tdc_sa
Cs14 s14 vss 1.5f  $ wire estimate: 10 um
Csb14 sb14 vss 1.5f  $ wire estimate: 10 um
Xs15 t15 ck_s s15 sb15 vdd vss tdc_sa
Cs15 s15 vss 1.5f  $ wire estimate: 10 um
Csb15 sb15 vss 1.5f  $ wire estimate: 10 um
Xs16 t16 ck_s s16 sb16 vdd vss tdc_sa
Cs16 s16 vss 1.5f  $ wire estimate: 10 um
Csb16 sb16 vss 1.5f  $ wire estimate: 10 um
Xs17 t17 ck_s s17 sb17 vdd vss tdc_sa
Cs17 s17 vss 1.5f  $ wire estimate: 10 um
Csb17 sb17 vss 1.5f  $ wire estimate: 10 um
Xs18 t18 ck_s s18 sb18 vdd vss tdc_sa
Cs18 s18 vss 1.5f  $ wire estimate: 10 um
Csb18 sb18 vss 1.5f  $ wire estimate: 10 um
Xs19 t19 ck_s s19 sb19 vdd vss tdc_sa
Cs19 s19 vss 1.5f  $ wire estimate: 10 um
Csb19 sb19 vss 1.5f  $ wire estimate: 10 um
Xs20 t20 ck_s s20 sb20 vdd vss tdc_sa
Cs20 s20 vss 1.5f  $ wire estimate: 10 um
Csb20 sb20 vss 1.5f  $ wire estimate: 10 um
Xs21 t21 ck_s s21 sb21 vdd vss tdc_sa
Cs21 s21 vss 1.5f  $ wire estimate: 10 um
Csb21 sb21 vss 1.5f  $ wire estimate: 10 um
Xs22 t22 ck_s s22 sb22 vdd vss tdc_sa
Cs22 s22 vss 1.5f  $ wire estimate: 10 um
Csb22 sb22 vss 1.5f  $ wire estimate: 10 um
Xs23 t23 ck_s s23 sb23 vdd vss tdc_sa
Cs23 s23 vss 1.5f  $ wire estimate: 10 um
Csb23 sb23 vss 1.5f  $ wire estimate: 10 um
Xs24 t24 ck_s s24 sb24 vdd vss tdc_sa
Cs24 s24 vss 1.5f  $ wire estimate: 10 um
Csb24 sb24 vss 1.5f  $ wire estimate: 10 um
Xs25 t25 ck_s s25 sb25 vdd vss tdc_sa
Cs25 s25 vss 1.5f  $ wire estimate: 10 um
Csb25 sb25 vss 1.5f  $ wire estimate: 10 um
Xs26 t26 ck_s s26 sb26 vdd vss tdc_sa
Cs26 s26 vss 1.5f  $ wire estimate: 10 um
Csb26 sb26 vss 1.5f  $ wire estimate: 10 um
Xs27 t27 ck_s s27 sb27 vdd vss tdc_sa
Cs27 s27 vss 1.5f  $ wire estimate: 10 um
Csb27 sb27 vss 1.5f  $ wire estimate: 10 um
Xs28 t28 ck_s s28 sb28 vdd vss tdc_sa
Cs28 s28 vss 1.5f  $ wire estimate: 10 um
Csb28 sb28 vss 1.5f  $ wire estimate: 10 um
Xs29 t29 ck_s s29 sb29 vdd vss tdc_sa
Cs29 s29 vss 1.5f  $ wire estimate: 10 um
Csb29 sb29 vss 1.5f  $ wire estimate: 10 um
Xs30 t30 ck_s s30 sb30 vdd vss tdc_sa
Cs30 s30 vss 1.5f  $ wire estimate: 10 um
Csb30 sb30 vss 1.5f  $ wire estimate: 10 um
Xs31 t31 ck_s s31 sb31 vdd vss tdc_sa
Cs31 s31 vss 1.5f  $ wire estimate: 10 um
Csb31 sb31 vss 1.5f  $ wire estimate: 10 um
* Resolve rank on ck_r (REF falling): even taps carry ckv, odd taps its inverse.
Xr0 s0 ck_r tdc_r0 vdd vss tdc_res
Xr1 sb1 ck_r tdc_r1 vdd vss tdc_res  $ odd tap: inverted back
Xr2 s2 ck_r tdc_r2 vdd vss tdc_res
Xr3 sb3 ck_r tdc_r3 vdd vss tdc_res  $ odd tap: inverted back
Xr4 s4 ck_r tdc_r4 vdd vss tdc_res
Xr5 sb5 ck_r tdc_r5 vdd vss tdc_res  $ odd tap: inverted back
Xr6 s6 ck_r tdc_r6 vdd vss tdc_res
Xr7 sb7 ck_r tdc_r7 vdd vss tdc_res  $ odd tap: inverted back
Xr8 s8 ck_r tdc_r8 vdd vss tdc_res
Xr9 sb9 ck_r tdc_r9 vdd vss tdc_res  $ odd tap: inverted back
Xr10 s10 ck_r tdc_r10 vdd vss tdc_res
Xr11 sb11 ck_r tdc_r11 vdd vss tdc_res  $ odd tap: inverted back
Xr12 s12 ck_r tdc_r12 vdd vss tdc_res
Xr13 sb13 ck_r tdc_r13 vdd vss tdc_res  $ odd tap: inverted back
Xr14 s14 ck_r tdc_r14 vdd vss tdc_res
Xr15 sb15 ck_r tdc_r15 vdd vss tdc_res  $ odd tap: inverted back
Xr16 s16 ck_r tdc_r16 vdd vss tdc_res
Xr17 sb17 ck_r tdc_r17 vdd vss tdc_res  $ odd tap: inverted back
Xr18 s18 ck_r tdc_r18 vdd vss tdc_res
Xr19 sb19 ck_r tdc_r19 vdd vss tdc_res  $ odd tap: inverted back
Xr20 s20 ck_r tdc_r20 vdd vss tdc_res
Xr21 sb21 ck_r tdc_r21 vdd vss tdc_res  $ odd tap: inverted back
Xr22 s22 ck_r tdc_r22 vdd vss tdc_res
Xr23 sb23 ck_r tdc_r23 vdd vss tdc_res  $ odd tap: inverted back
Xr24 s24 ck_r tdc_r24 vdd vss tdc_res
Xr25 sb25 ck_r tdc_r25 vdd vss tdc_res  $ odd tap: inverted back
Xr26 s26 ck_r tdc_r26 vdd vss tdc_res
Xr27 sb27 ck_r tdc_r27 vdd vss tdc_res  $ odd tap: inverted back
Xr28 s28 ck_r tdc_r28 vdd vss tdc_res
Xr29 sb29 ck_r tdc_r29 vdd vss tdc_res  $ odd tap: inverted back
Xr30 s30 ck_r tdc_r30 vdd vss tdc_res
Xr31 sb31 ck_r tdc_r31 vdd vss tdc_res  $ odd tap: inverted back
* Count re-registered with the TDC word.
Xc0 cnt0 ck_r cnt_r0 vdd vss tdc_res
Ccnt0 cnt0 vss 1.5f  $ wire estimate: 10 um
Xc1 cnt1 ck_r cnt_r1 vdd vss tdc_res
Ccnt1 cnt1 vss 1.5f  $ wire estimate: 10 um
Xc2 cnt2 ck_r cnt_r2 vdd vss tdc_res
Ccnt2 cnt2 vss 1.5f  $ wire estimate: 10 um
Xc3 cnt3 ck_r cnt_r3 vdd vss tdc_res
Ccnt3 cnt3 vss 1.5f  $ wire estimate: 10 um
Xc4 cnt4 ck_r cnt_r4 vdd vss tdc_res
Ccnt4 cnt4 vss 1.5f  $ wire estimate: 10 um
Xc5 cnt5 ck_r cnt_r5 vdd vss tdc_res
Ccnt5 cnt5 vss 1.5f  $ wire estimate: 10 um
Xc6 cnt6 ck_r cnt_r6 vdd vss tdc_res
Ccnt6 cnt6 vss 1.5f  $ wire estimate: 10 um
Xc7 cnt7 ck_r cnt_r7 vdd vss tdc_res
Ccnt7 cnt7 vss 1.5f  $ wire estimate: 10 um
.ends tdc
