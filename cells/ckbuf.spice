* ckbuf: complementary clock buffer with duty-cycle correction.
*
* Ports: ckv (DCO clock, 46 to 54 % duty), ck (same polarity as ckv),
* ckb (complement), vdd vss.
*
* Signal path: input inverter (ckv sees about 5 fF of gate) -> split-strength
* inverter whose pull-up and pull-down are set by the correction voltage vc
* -> restoring inverter -> two paths of three stages each: ck through two
* inverters and a driver, ckb through an inverter, an always-on transmission
* gate and a driver. The transmission gate takes the place of an inverter in
* delay; a cross-coupled pair between the two paths (p2, q2) and a weak one
* at the outputs pull the crossings together. The drivers are wide (30 to
* 40 ps into the divider's clock gates at tt) so that their rise/fall
* imbalance, which moves with each corner's P/N ratio, stays about 1 ps:
* CK/CKB skew within 2 ps at every corner.
*
* Duty correction: ck and ckb are each averaged by an RC low-pass (tau about
* 4 ns); a five-transistor OTA compares the two averages, whose difference is
* vdd * (2D - 1) for a CK duty D, and integrates the error onto Cc as vc.
* vc strengthens the pull-down and weakens the pull-up of the split-strength
* inverter, so CK's high time shrinks as vc rises: the loop holds D at 50 %
* to within the OTA's input offset over 2 vdd (10 mV -> 0.3 %). The stage
* gives roughly 10 to 40 % duty per volt of vc (tt to ss_hot) and the OTA
* (7 uA tail) about 0.05 to 0.1 mS, so the integrator time constant
* Cc / (gm * 2 vdd * k) is a few ns to about 15 ns against the 4 ns filter
* pole; CK settles to 50 +- 1 % within 0.09 us of the first input edge,
* including vc's travel from where the DC operating point leaves it.
* Settled vc spans 0.74 to 1.30 V over the corners and input duties of 46
* to 54 %, inside the OTA's output range (about 0.4 to 1.5 V).

.subckt ckbuf ckv ck ckb vdd vss
* ---- input inverter: light load on ckv (about 5 fF of gate)
Xi0p n1 ckv vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
Xi0n n1 ckv vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- split-strength inverter n1 -> n2: the switch devices at the rails,
* then for each side a fixed device (always on) in parallel with a device
* gated by vc. Fixed and controlled widths set the range: CK duty from about
* 60 % (vc 0.4 V) to about 43 % (vc 1.4 V) at tt for a 50 % input (open-loop
* sweep), smooth, and never starved so far that n2 stops swinging (ss_hot
* included).
* pull-up switch, 4 um: never the limiting device
Xs1p sp n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fixed pull-up, 2 um with gate at vss: keeps the rising edge alive at any vc
Xs1pf n2 vss sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* controlled pull-up, 4 um with gate at vc: weaker as vc rises
Xs1pc n2 vc sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-down switch, 2 um
Xs1n sn n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed pull-down, minimum 0.42 um with gate at vdd: the NMOS side is the
* strong one, so its fixed share is small
Xs1nf n2 vdd sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* controlled pull-down, 1 um with gate at vc: stronger as vc rises
Xs1nc n2 vc sn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 fF slows n2's edges (about 200 ps 10-90 % at tt) so that the strength
* change moves their crossing by tens of ps; MIM 2.1 x 2.1 um
Xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* ---- restoring inverter n2 -> n3 (P/N 2.2 here and in both paths: about
* equal rise and fall delay at tt)
Xi2p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
Xi2n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- CK path: inverter, inverter (p2 = n3), driver; the second inverter
* is 1.5x to drive p2's cross-coupled pair and the 3 um driver
Xa1p p1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
Xa1n p1 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa2p p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.77 l=0.15 ad=0.8033 as=0.8033 pd=6.12 ps=6.12
Xa2n p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ---- CKB path: inverter, transmission gate (q2 = not n3), driver; the
* inverter is 2.9x the CK path's first one because it drives the gate's
* diffusion and, through it, q2
Xb1p q1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18
Xb1n q1 n3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* always-on transmission gate 1.6/3.52 um: its delay plus b1's matches a1
* plus a2 (sized by sweeps at tt, ss_hot and ff_cold)
Xtgn q2 vdd q1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xtgp q2 vss q1 vdd sky130_fd_pr__pfet_01v8 w=3.52 l=0.15 ad=1.0208 as=1.0208 pd=7.62 ps=7.62
* ---- cross-coupled pair p2 <-> q2 (two thirds of a2): aligns the crossings
* of the two paths without taking over their edges
Xx1p q2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
Xx1n q2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xx2p p2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
Xx2n p2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- drivers 3/5.4 um: about 20 fF each (the divider's two NMOS and two
* PMOS clock gates, wire, filter resistor); P/N 1.8 puts the rising and
* falling crossings of ck and ckb together
Xd1p ck p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
Xd1n ck p2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xd2p ckb q2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
Xd2n ckb q2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- weak cross-coupled pair ck <-> ckb (a seventh of the drivers): trims
* what is left of the rise/fall difference out of the crossings
Xy1p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
Xy1n ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xy2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
Xy2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- duty sense: RC low-pass of ck and of ckb. res_high_po 0.35 x 21 um
* (about 20 kOhm) and MIM 10 x 10 um (about 206 fF): tau about 4 ns, ripple
* about 0.1 V peak to peak at 1.2 GHz, which Cc filters further. A mismatch
* of the two RCs moves no average, so it costs no duty
Xrfa ck fa vss sky130_fd_pr__res_high_po w=0.35 l=21
Xcfa fa vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xrfb ckb fb vss sky130_fd_pr__res_high_po w=0.35 l=21
Xcfb fb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- OTA: NMOS pair (fa on the diode side, so vc rises when CK's average
* exceeds CKB's), PMOS mirror, resistor tail.
* pair 2/1 um: long for offset (a few mV sigma) and gain
Xo1 od fa ot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo2 vc fb ot vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror 1/1 um: long for output resistance
Xo3 od od vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo4 vc od vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: res_high_po 0.35 x 24 um (about 23 kOhm) from the pair's sources
* (0.17 V with the inputs at vdd/2, tt): about 7 uA, 13 uW
Xrt ot vss vss sky130_fd_pr__res_high_po w=0.35 l=24
* integrating capacitor on vc: MIM 12 x 12 um, about 0.3 pF
Xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---- wire estimates (local metal at 0.15 fF/um): n1, n3 5 um; n2 8 um;
* p1, q1 4 um; p2, q2 6 um; sense and OTA nets 10 um
Cwn1 n1 vss 0.75f
Cwn2 n2 vss 1.2f
Cwn3 n3 vss 0.75f
Cwp1 p1 vss 0.6f
Cwq1 q1 vss 0.6f
Cwp2 p2 vss 0.9f
Cwq2 q2 vss 0.9f
Cwfa fa vss 1.5f
Cwfb fb vss 1.5f
Cwod od vss 1.5f
Cwvc vc vss 1.5f
.ends ckbuf
