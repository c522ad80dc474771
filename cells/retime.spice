* retime: REF sampled by a ckv rising-edge flop, then by a ckv falling-edge flop.
* ckr therefore rises a fixed, short delay after a ckv FALLING edge, i.e. about
* half a DCO period away from every ckv rising (counting) edge. Ports as in the
* architecture, Blocks, ports and budgets (row retime).
*
* Loads: ckv sees one inverter (about 6.5 fF); ref sees one minimum inverter
* (about 2 fF); ckr drives the counter's ckr input plus its wire.
* Units: the kit's models run with .option scale=1.0u, so w, l are in um and
* ad/as in um^2, pd/ps in um (single finger: ad=as=w*0.29, pd=ps=2*(w+0.29)).

* ---------------------------------------------------------------------------
* retime_tspc: true-single-phase positive-edge flop (9 transistors, Yuan and
* Svensson). z is the inverse of d sampled at the rising edge of ck; z is
* driven while ck is high and dynamic while ck is low (at most half a DCO
* period, about 1.1 ns at the slowest band: no leakage concern).
* Stage 3 is sized up because z drives the output inverter directly; its
* pull-down (z falling = ckr rising in flop B) is the timed path.
* ---------------------------------------------------------------------------
.subckt retime_tspc d ck z vdd vss
* stage 1: x = ~d while ck low; while ck high x can only fall (holds the sample)
XP1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series pair pulls x up; 1 um each keeps the x rise inside T/2 at 2.5 GHz
XP2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stage 2: y precharged high while ck low, evaluates ~x on the rising edge
XP3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate stack wider than stage 3's so y falls before z glitches far
XN2 y x n2 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XN3 n2 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* stage 3: z = ~y while ck high, held while ck low
XP4 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN4 z y n3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN5 n3 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* wire estimate: x, y, z each about 3 um of local metal (0.15 fF/um)
Cx x vss 0.45f
Cy y vss 0.45f
Cz z vss 0.45f
.ends retime_tspc

* ---------------------------------------------------------------------------
.subckt retime ref ckv ckr vdd vss
* ckv input: one inverter, about 6.5 fF on ckv (budget 10 fF); its rise sets
* the delay from the ckv falling edge to ckr, so it is wider than minimum
XC1P ckvb ckv vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XC1N ckvb ckv vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* ckvb clocks flop B (ckv falling edge) and feeds a minimum inverter for flop A,
* whose timing is not critical (it has half a period to reach flop B)
XC2P ckvi ckvb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2N ckvi ckvb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ref input: two minimum inverters (REF edge timing is not critical here)
XR1P refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1N refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2P refi refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2N refi refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* flop A: REF on the ckv rising edge (may go metastable; it has about T/2 to resolve)
XFA refi ckvi za vdd vss retime_tspc
XAP qa za vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN qa za vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* flop B: qa on the ckv falling edge (ckvb rising)
XFB qa ckvb zb vdd vss retime_tspc
* output inverter: drives the ckr wire (about 50 um) and the counter's ckr input,
* about 10 fF, with one stage to keep ckr close to the ckv falling edge; ckr's
* rise is the timed edge, so the pmos is 2.5 times the nmos
XOP ckr zb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XON ckr zb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimates (0.15 fF/um of local metal)
Cckvb ckvb vss 1.2f   $ wire estimate: 8 um, to flop B and inverter 2
Cckvi ckvi vss 0.9f   $ wire estimate: 6 um, to flop A
Crefb refb vss 0.45f  $ wire estimate: 3 um
Crefi refi vss 0.6f   $ wire estimate: 4 um
Cqa qa vss 0.6f       $ wire estimate: 4 um, flop A to flop B
Czb zb vss 0.45f      $ wire estimate: 3 um
.ends retime
