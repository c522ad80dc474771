* counter: synchronous count of ckv rising edges (8 bits, wraps at 256) in
* true-single-phase (TSPC) flops, sampled by a static 8-bit register on the rising
* edge of ckr, which drives cnt7..cnt0 until the next ckr. Ports as in the
* architecture, Blocks, ports and budgets (row counter).
*
* Carry structure (no carry ripples through more than one gate in a DCO cycle):
*  - low part q2..q0: 3-bit synchronous binary counter; the toggle condition of
*    each bit is one gate (NOR/NAND pair) of flop outputs;
*  - en: registered "low part is 6", so en is high during exactly the cycle in
*    which the low part is 7, and the upper part steps on the edge that wraps it
*    (two flops hold en and ~en);
*  - upper part q7..q3: bit i toggles when en AND p_i, p_i = q3..q(i-1). p_i
*    changes only when the upper part steps and has 7 DCO cycles to settle; the
*    per-cycle path is en -> one NAND/NOR -> transmission-gate mux -> flop.
* Every flop's critical path: TSPC clock-to-z, one gate fed by z itself (z is
* ~q; only gate inputs hang on a dynamic z, never a pass gate, so no charge is
* shared with it), one transmission gate, TSPC set-up.
*
* Loads: ckv sees one inverter (about 6 fF); ckr one inverter (about 2.5 fF).
* Units: the kit's models run with .option scale=1.0u, so w, l are in um and
* ad/as in um^2, pd/ps in um (single finger: ad=as=w*0.29, pd=ps=2*(w+0.29)).

* ---------------------------------------------------------------------------
* counter_tspc: true-single-phase positive-edge flop (Yuan and Svensson, 9
* transistors). z = ~d sampled at the rising edge of ck; driven while ck is
* high, dynamic while ck is low (at most half a DCO period, about 1.1 ns at the
* slowest band).
* ---------------------------------------------------------------------------
.subckt counter_tspc d ck z vdd vss
* stage 1: x = ~d while ck low; while ck high x can only fall (holds the sample)
XP1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pair pulls x up: this rise is the set-up time, so 1 um (pfet_01v8_lvt
* has no model under L = 0.35 um, slower than a 0.15 um pfet_01v8)
XP2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stage 2: y precharged high while ck low, evaluates ~x on the rising edge
XP3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate stack wider than stage 3's so y falls before z dips far (the known
* TSPC output glitch when z stays high); lvt: y's fall starts every count path
XN2 y x n2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3 n2 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stage 3: z = ~y while ck high, held while ck low. z drives its inverter and
* the first gate of the next bit's toggle condition directly (gate loads only,
* up to about 18 fF), so stage 3 is wide
XP4 z y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 z y n3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN5 n3 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* wire estimate: x, y, z each about 3 um of local metal (0.15 fF/um)
Cx x vss 0.45f
Cy y vss 0.45f
Cz z vss 0.45f
.ends counter_tspc

* counter_inv: output inverter of a flop (drives logic, mux and register, ~10 fF)
.subckt counter_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends counter_inv

* counter_invs: small inverter (complement for a mux or a gate, ~5 fF)
.subckt counter_invs a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends counter_invs

* counter_nand2: y = ~(a & b); series nmos doubled in width to match the inverter
.subckt counter_nand2 a b y vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA y a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends counter_nand2

* counter_nand3: y = ~(a & b & c); three series nmos at 1.26 um
.subckt counter_nand3 a b c y vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNC m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends counter_nand3

* counter_nor2: y = ~(a | b); series pmos at 2 um (hole mobility and the stack)
.subckt counter_nor2 a b y vdd vss
XPA m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB y b m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends counter_nor2

* counter_mux: y = s ? a : b with complementary select (s, sb); two transmission
* gates into a flop's d input (about 2.5 fF): 0.5/0.84 um pass it in one gate delay
.subckt counter_mux a b s sb y vdd vss
XNA a s y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPA a sb y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB b sb y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB b s y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends counter_mux

* ---------------------------------------------------------------------------
* counter_sdff: static transmission-gate master-slave flop on the rising edge of
* cr (crb its complement). Static because ckr is a 50 MHz clock: the value is
* held 20 ns, too long for a dynamic node at 125 C, ss.
* ---------------------------------------------------------------------------
.subckt counter_sdff d cr crb q vdd vss
* master: transparent while cr low. Pass gate and inverter are sized so that
* m2 has flipped well before cr rises (set-up about 60 ps at ss_hot): m2 also
* drives s1 through the slave's pass gate, and a slow m2 lets the master's
* keeper pull m1 back when cr rises
XT1N d crb m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XT1P d cr m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1P m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XI1N m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master keeper: long-channel inverter (weak, so the input gate overwrites it)
XI2P m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N m3 cr m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P m3 crb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave: transparent while cr high; s1 carries the output inverter (1.9 um)
XT3N m2 cr s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XT3P m2 crb s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3P s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3N s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper: long-channel, as in the master
XI4P s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4N s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4N s3 crb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4P s3 cr s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: q = ~s1 = d; drives the cnt wire (about 20 um) and one flop input of
* the TDC's resolve rank, about 6 fF
XI5P q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XI5N q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* wire estimate: internal nodes about 2 um each
Cm1 m1 vss 0.3f
Cm2 m2 vss 0.3f
Cs1 s1 vss 0.3f
.ends counter_sdff

* ---------------------------------------------------------------------------
.subckt counter ckv ckr cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 vdd vss
* ckv clock tree: two inverters drive 10 flops (about 4.6 um of clocked gate
* each, 83 fF, plus 10 fF of wire). Two stages, not four: the tree's insertion
* delay adds directly to the count's settling after a ckv edge. The first
* inverter keeps the load on ckv near 6 fF (budget 10 fF); an even count so
* the flops take the ckv rising edge
XK1P k1 ckv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1N k1 ckv vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* fan-out about 4.3 from k1 (27 fF of gate) and 3.5 into 93 fF: two equal stages
XK2P ck k1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XK2N ck k1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Ck1 k1 vss 0.9f    $ wire estimate: 6 um
Cck ck vss 10f     $ wire estimate: 65 um clock spine along 10 flops

* ---- low part: q2 q1 q0 ----------------------------------------------------
* bit 0 toggles every edge: its own z (= ~q0) is its d
XF0 z0 ck z0 vdd vss counter_tspc
XQ0 z0 q0 vdd vss counter_inv
* bit 1 toggles when q0 (select q0 and z0 = ~q0)
XM1 qb1 q1 q0 z0 d1 vdd vss counter_mux
XF1 d1 ck z1 vdd vss counter_tspc
XQ1 z1 q1 vdd vss counter_inv
XB1 q1 qb1 vdd vss counter_invs
* bit 2 toggles when q0 & q1 (t2 = ~(z0 | z1) straight from the flops)
XT2 z0 z1 t2 vdd vss counter_nor2
XT2B q0 q1 t2b vdd vss counter_nand2
XM2 qb2 q2 t2 t2b d2 vdd vss counter_mux
XF2 d2 ck z2 vdd vss counter_tspc
XQ2 z2 q2 vdd vss counter_inv
XB2 q2 qb2 vdd vss counter_invs

* ---- en: low part is 7 in this cycle --------------------------------------
* denb = ~(q2 & q1 & ~q0) (low part is 6). Two flops hold en in both
* polarities, each straight from a TSPC z node, so that every toggle condition
* of the upper part is one gate after a flop: zen = en (d = denb) feeds the
* NAND2 gates and mux 3's nmos select; zenb = ~en (d = den) feeds the NOR2
* gates and mux 3's pmos select (gate loads only on both)
XE z0 q1 q2 denb vdd vss counter_nand3
XEI denb den vdd vss counter_invs
XFE denb ck zen vdd vss counter_tspc
XFEB den ck zenb vdd vss counter_tspc

* ---- upper part: q7..q3 ---------------------------------------------------
* bit 3 toggles when en
XM3 qb3 q3 zen zenb d3 vdd vss counter_mux
XF3 d3 ck z3 vdd vss counter_tspc
XQ3 z3 q3 vdd vss counter_inv
XB3 q3 qb3 vdd vss counter_invs
* bit 4 toggles when en & q3. In every NOR2 and NAND2 below, the en input
* drives the transistor next to the output (the late input of a stack)
XT4 qb3 zenb t4 vdd vss counter_nor2
XT4B zen q3 t4b vdd vss counter_nand2
XM4 qb4 q4 t4 t4b d4 vdd vss counter_mux
XF4 d4 ck z4 vdd vss counter_tspc
XQ4 z4 q4 vdd vss counter_inv
XB4 q4 qb4 vdd vss counter_invs
* bit 5 toggles when en & q3 & q4 (p5 settles in the 7 cycles before en)
XP5B q3 q4 p5b vdd vss counter_nand2
XP5 p5b p5 vdd vss counter_invs
XT5 p5b zenb t5 vdd vss counter_nor2
XT5B zen p5 t5b vdd vss counter_nand2
XM5 qb5 q5 t5 t5b d5 vdd vss counter_mux
XF5 d5 ck z5 vdd vss counter_tspc
XQ5 z5 q5 vdd vss counter_inv
XB5 q5 qb5 vdd vss counter_invs
* bit 6 toggles when en & q3 & q4 & q5
XP6B q3 q4 q5 p6b vdd vss counter_nand3
XP6 p6b p6 vdd vss counter_invs
XT6 p6b zenb t6 vdd vss counter_nor2
XT6B zen p6 t6b vdd vss counter_nand2
XM6 qb6 q6 t6 t6b d6 vdd vss counter_mux
XF6 d6 ck z6 vdd vss counter_tspc
XQ6 z6 q6 vdd vss counter_inv
XB6 q6 qb6 vdd vss counter_invs
* bit 7 toggles when en & q3 & q4 & q5 & q6 (p7 ripples from p6: 7 cycles)
XP7B p6 q6 p7b vdd vss counter_nand2
XP7 p7b p7 vdd vss counter_invs
XT7 p7b zenb t7 vdd vss counter_nor2
XT7B zen p7 t7b vdd vss counter_nand2
XM7 qb7 q7 t7 t7b d7 vdd vss counter_mux
XF7 d7 ck z7 vdd vss counter_tspc
XQ7 z7 q7 vdd vss counter_inv
XB7 q7 qb7 vdd vss counter_invs

* wire estimates between stages (0.15 fF/um of local metal)
Cz0 z0 vss 1.2f    $ wire estimate: 8 um, z0 back to d0, its inverter, gates, mux 1
Cq0 q0 vss 1.2f    $ wire estimate: 8 um, q0 to mux, gates, register
Cq1 q1 vss 1.2f    $ wire estimate: 8 um
Cq2 q2 vss 1.2f    $ wire estimate: 8 um
Cq3 q3 vss 1.5f    $ wire estimate: 10 um, q3 to five gates and register
Cq4 q4 vss 1.2f    $ wire estimate: 8 um
Cq5 q5 vss 0.9f    $ wire estimate: 6 um
Cq6 q6 vss 0.9f    $ wire estimate: 6 um
Cq7 q7 vss 0.6f    $ wire estimate: 4 um
Cqb1 qb1 vss 0.6f  $ wire estimate: 4 um
Cqb2 qb2 vss 0.45f $ wire estimate: 3 um
Cqb3 qb3 vss 0.6f  $ wire estimate: 4 um
Cqb4 qb4 vss 0.45f $ wire estimate: 3 um
Cqb5 qb5 vss 0.45f $ wire estimate: 3 um
Cqb6 qb6 vss 0.45f $ wire estimate: 3 um
Cqb7 qb7 vss 0.45f $ wire estimate: 3 um
Cd1 d1 vss 0.45f   $ wire estimate: 3 um
Cd2 d2 vss 0.45f   $ wire estimate: 3 um
Cd3 d3 vss 0.45f   $ wire estimate: 3 um
Cd4 d4 vss 0.45f   $ wire estimate: 3 um
Cd5 d5 vss 0.45f   $ wire estimate: 3 um
Cd6 d6 vss 0.45f   $ wire estimate: 3 um
Cd7 d7 vss 0.45f   $ wire estimate: 3 um
Ct2 t2 vss 0.45f   $ wire estimate: 3 um
Ct2b t2b vss 0.45f $ wire estimate: 3 um
Cdenb denb vss 0.45f $ wire estimate: 3 um
Cz1 z1 vss 0.45f   $ wire estimate: 3 um, z1 to its inverter and NOR t2
Czen zen vss 2.2f  $ wire estimate: 15 um, to mux 3 and four NAND gates
Czenb zenb vss 2.2f $ wire estimate: 15 um, to mux 3 and four NOR gates
Cden den vss 0.45f $ wire estimate: 3 um
Ct4 t4 vss 0.45f   $ wire estimate: 3 um
Ct4b t4b vss 0.45f $ wire estimate: 3 um
Ct5 t5 vss 0.45f   $ wire estimate: 3 um
Ct5b t5b vss 0.45f $ wire estimate: 3 um
Ct6 t6 vss 0.45f   $ wire estimate: 3 um
Ct6b t6b vss 0.45f $ wire estimate: 3 um
Ct7 t7 vss 0.45f   $ wire estimate: 3 um
Ct7b t7b vss 0.45f $ wire estimate: 3 um
Cp5b p5b vss 0.45f $ wire estimate: 3 um
Cp5 p5 vss 0.45f   $ wire estimate: 3 um
Cp6b p6b vss 0.45f $ wire estimate: 3 um
Cp6 p6 vss 0.6f    $ wire estimate: 4 um
Cp7b p7b vss 0.45f $ wire estimate: 3 um
Cp7 p7 vss 0.45f   $ wire estimate: 3 um

* ---- ckr register -----------------------------------------------------------
* ckr buffer. The register must sample after the count has settled from one
* ckv edge (about 340 ps at ss_hot) and before it moves on the next (about 230
* ps after that edge at the earliest); ckr rises about T/2 + 115 ps after an
* edge at ss_hot. Four small inverters (fan-out about 2.5) delay the register
* clock by about 140 ps at ss_hot, which puts the sampling instant near the
* middle of that window down to a period of about 200 ps; their delay tracks
* the counter's own clock tree and flops over corners. ckr sees about 2.5 fF.
XD1P r1 ckr vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XD1N r1 ckr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2P r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XD3P r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XD3N r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4P r4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XD4N r4 r3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cr1 r1 vss 0.45f   $ wire estimate: 3 um
Cr2 r2 vss 0.45f   $ wire estimate: 3 um
Cr3 r3 vss 0.45f   $ wire estimate: 3 um
Cr4 r4 vss 0.9f    $ wire estimate: 6 um
* crb and cr for 8 static flops (on each phase a flop has 2.3 um of pass-gate
* gates, 34 fF in all, plus 6 fF of wire): crb at fan-out about 4, cr at about
* 2. A slow crb leaves the master's pass gate open after ckr rises (seen at
* 2.4 GHz, ss_hot)
XR1P crb r4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XR1N crb r4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XR2P cr crb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR2N cr crb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ccr cr vss 6f      $ wire estimate: 40 um along the register
Ccrb crb vss 6f    $ wire estimate: 40 um along the register
XS7 q7 cr crb cnt7 vdd vss counter_sdff
XS6 q6 cr crb cnt6 vdd vss counter_sdff
XS5 q5 cr crb cnt5 vdd vss counter_sdff
XS4 q4 cr crb cnt4 vdd vss counter_sdff
XS3 q3 cr crb cnt3 vdd vss counter_sdff
XS2 q2 cr crb cnt2 vdd vss counter_sdff
XS1 q1 cr crb cnt1 vdd vss counter_sdff
XS0 q0 cr crb cnt0 vdd vss counter_sdff
.ends counter
