* div2iq: master-slave divide-by-two giving quadrature I, IB, Q, QB.
*
* Two differential C2MOS latches with cross-coupled keepers. The master
* (outputs i, ib) is transparent while ck is high, the slave (q, qb) while
* ckb is high; the master takes the slave's inverted output, so the pair
* divides by two. I moves only on ck rising (ckb falling) and Q only on ck
* falling (ckb rising): each toggles on one edge kind, so I and Q are 50 %
* duty by construction and Q lags I by one ck high time (90 deg at 50 % ck
* duty). Every clocked inverter pulls both ways, so I rises and falls through
* the same kind of path (equal rise and fall delay to within the P/N ratio),
* and ck and ckb see the same gate load (two NMOS and two PMOS clock gates
* each), which keeps the ckbuf's CK/CKB skew.
*
* The four clocked inverters form one ring q -> i -> qb -> ib -> q of four
* inversions over two cycles, which also holds a static state (i = ib,
* q = qb); only the keepers rule it out. They are therefore made strong
* enough (about half a clocked inverter) to pull a pair apart within one
* half cycle: started from i = ib = vdd, q = qb = 0 the divider toggles at
* tt, ss_hot and ff_cold. With keepers a third as strong it stayed stuck at
* ss_hot.
*
* Ports: ck ckb (complementary clocks), i ib q qb (outputs), vdd vss.
* Sizes: 1.15 um NMOS and 3.2 um PMOS stacks put I's rise and fall delay
* from CK within 25 ps at tt, ss_hot and ff_cold (the NMOS side is slower
* at ss_hot, faster at ff_cold): I and Q duty 48.3 to 50.5 % after the
* output buffers there, and the divider toggles at 1.5 GHz input at
* ss_hot. A stronger latch (1.5/4.8 um) gave sharper output edges but
* loaded CK/CKB enough to move their skew past 2 ps at tt.

.subckt div2iq ck ckb i ib q qb vdd vss
* master, transparent while ck = 1: i = not q, ib = not qb
xm1 q qb ck ckb i ib vdd vss div2iq_latch
* slave, transparent while ckb = 1: q = not ib (= i), qb = not i
xs1 ib i ckb ck q qb vdd vss div2iq_latch
* wire estimates on the outputs: about 10 um of local metal each to the
* other latch and the output buffer, 0.15 fF/um
Cwi i vss 1.5f
Cwib ib vss 1.5f
Cwq q vss 1.5f
Cwqb qb vss 1.5f
.ends div2iq

* div2iq_latch: differential C2MOS latch. d drives o through a clocked
* inverter (o = not d while c = 1, cb = 0), db drives ob; a cross-coupled
* keeper pair holds o, ob while the clocked inverters are off.
.subckt div2iq_latch d db c cb o ob vdd vss
* clocked inverter d -> o: data device at the rail, clock device at the
* output (the output sees no data-gate charge sharing while held)
* PMOS 3.2 um: with its stack partner, matches the 1.15 um NMOS stack for
* equal rise and fall delay at tt
Xp1 po d vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
Xp2 o cb po vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* NMOS 1.15 um: pulls the output down against the keeper within about 50 ps at tt
Xn2 o c no vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
Xn1 no d vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* clocked inverter db -> ob, the same sizes
Xp3 pob db vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
Xp4 ob cb pob vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
Xn4 ob c nob vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
Xn3 nob db vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* keeper o -> ob and ob -> o: minimum width, slightly long (0.25 um NMOS,
* 0.2 um PMOS): the clocked inverters win by about 2:1, and the pair still
* separates a non-complementary o, ob within a half cycle
Xkp1 ob o vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkn1 ob o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkp2 o ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkn2 o ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimates: stack midpoints about 1 um (0.2 fF), outputs inside the
* latch about 5 um each (0.75 fF)
Cwpo po vss 0.2f
Cwno no vss 0.2f
Cwpob pob vss 0.2f
Cwnob nob vss 0.2f
Cwo o vss 0.75f
Cwob ob vss 0.75f
.ends div2iq_latch
