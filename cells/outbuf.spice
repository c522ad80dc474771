* outbuf: output clock buffer, four tapered inverters (non-inverting) into
* the 200 fF pad load.
*
* Ports: a (from a div2iq output), y (to the pad), vdd vss.
* Taper: first stage 2/4.4 um (about 10 fF on the latch output, about equal
* to that node's other load, which minimises the delay spread from the first
* stage's threshold mismatch against the latch's edge rate), then a fan-out
* of about 2 a stage up to a last stage giving 10-90 % edges of about 100 ps
* into 200 fF at tt (110 ps at ss_hot; row 150 ps). P/N 2.2 in every stage
* for equal rise and fall delay; with four stages every edge passes two
* PMOS and two NMOS transitions, so the buffer adds almost nothing to the
* I and Q duty error.

.subckt outbuf a y vdd vss
* stage 1: 2/4.4 um
Xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
Xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 2: 2x
Xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 nf=2 ad=1.276 as=2.552 pd=9.38 ps=18.76
Xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* stage 3: 2x
Xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 nf=4 ad=2.552 as=3.828 pd=18.76 ps=28.14
Xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* stage 4: 1.5x, about 60 fF of input against the 200 fF pad (fan-out 3.3)
Xp4 y n3 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
Xn4 y n3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* wire estimates between stages: 5, 8, 12 um of local metal at 0.15 fF/um
Cw1 n1 vss 0.75f
Cw2 n2 vss 1.2f
Cw3 n3 vss 1.8f
.ends outbuf
