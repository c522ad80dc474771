* dco: three-stage current-fed inverter ring, 8-bit MIM band bank, 10-bit fine current DAC
* and a self-biased restoring stage to full-swing ckv.
*
* Frequency: a PMOS source feeds the ring's virtual supply vr with a constant current I;
* the ring settles at the vr where it draws I, so f ~ I / (C * vr), C the sum of the three
* node capacitances. band adds capacitance (band 0 = no unit switched in = fastest), fine
* adds current (higher fine = faster).
*   ring current  13.5 x ib_dco = 0.68 mA (tt)
*   fine DAC      1023 LSB x ib_dac/59 = 0.18 mA full scale, about 27 % of the ring
*                 current: f rises only about half as fast as I (vr rises with I), so
*                 this gives a fine range of 11 to 16 % of f (105 to 155 ppm of f per
*                 LSB over corners and bands); less current would make a band step
*                 more than a quarter of the fine range at carries
*   band unit     two 2 x 2 um MIMs in series (4.6 fF) through an NMOS switch; bit k is
*                 2^k units spread evenly over n1, n2 and n3, so every code loads the
*                 three nodes within one unit of each other and every carry is a net step
*                 of about one unit
* Speed: lvt ring devices at Lmin (vr is only about 1.3 V: standard-Vt PMOS would
* need vr > 1.5 V, above the source's headroom at 1.71 V); everything else is standard Vt.
* Restorer: n1 couples through Cc into an inverter held at its own threshold by Rf, so
* it slices n1 at its mean (duty follows the ring node, not a fixed threshold), then two
* tapered inverters drive ckv (about 50 fF).
* pd high: ring source and DAC gates to vdd, vr discharged, n1 held low, restorer input
* held low with its pull-up path open, so ckv is low and no static current flows.
*
* Junction geometry: ad/as in um^2, pd/ps in um (the kit sets scale=1u); W, L in um.
* Decks that hold this cell need .option rshunt (set below): the two MIMs of a unit
* share a floating plate, which has no DC path.
.option rshunt=1e12
.subckt dco pd ib_dco ib_dac band7 band6 band5 band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ckv vdd vss

* power-down inverter
XMpd_n pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ pdb = not pd
XMpd_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_pdb pdb vss 3f $ wire estimate, 20 um

* ring current source: diode on ib_dco, mirrored 13.5 x into vr; L = 0.5 um for output
* resistance; W/L = 540 keeps Vdsat near 0.2 V: vr reaches 1.48 V at ss_hot, band 0, fine 1023
XMrd ib_dco ib_dco vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4   $ diode, 4 units
XMrs vr ib_dco vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=54      $ source, 54 units
XMrpu ib_dco pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pd: source off
XMvrd vr pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ pd: discharge vr
XMdec vss vr vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4           $ 0.8 pF decap: vr ripple < 0.1 V at the slowest band
Cw_vr vr vss 8f $ wire estimate, 50 um

* ring: n1 -> n2 -> n3 -> n1; NMOS at Lmin (2 x Lmin loses about 25 % of the top frequency),
* PMOS lvt at its Lmin 0.35 um, 2.2 x wider for equal rise and fall; PMOS wells on vr
XMn_n2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_n2 n2 n1 vr vr sky130_fd_pr__pfet_01v8_lvt W=13.2 L=0.35 ad=3.828 as=3.828 pd=26.98 ps=26.98
XMn_n3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_n3 n3 n2 vr vr sky130_fd_pr__pfet_01v8_lvt W=13.2 L=0.35 ad=3.828 as=3.828 pd=26.98 ps=26.98
XMn_n1 n1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp_n1 n1 n3 vr vr sky130_fd_pr__pfet_01v8_lvt W=13.2 L=0.35 ad=3.828 as=3.828 pd=26.98 ps=26.98
Cw_n1 n1 vss 15f $ wire estimate, 100 um over the node's third of the bank
Cw_n2 n2 vss 15f $ wire estimate, 100 um over the node's third of the bank
Cw_n3 n3 vss 15f $ wire estimate, 100 um over the node's third of the bank
XMclamp n1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ pd: hold n1 low

* band bank: bit k = 2^k units, spread over the nodes (n1 n2 n3):
*   bit 0: 1 0 0
*   bit 1: 0 1 1
*   bit 2: 1 1 2
*   bit 3: 3 3 2
*   bit 4: 6 5 5
*   bit 5: 10 11 11
*   bit 6: 22 21 21
*   bit 7: 42 43 43
* a group of n units has one switch of W = 0.21 n um (0.42 minimum; 0.17 n um from 10
* units up): Ron C < 10 ps at tt. Narrow switches conduct less per um (narrow-width Vt),
* so at equal W per unit the big groups held more capacitance than the small ones and
* carries stood 2 to 3 units tall at ss_hot; the narrower big-group switches balance it
Xb0_n1 n1 band0 vss dco_g1
Xb1_n2 n2 band1 vss dco_g1
Xb1_n3 n3 band1 vss dco_g1
Xb2_n1 n1 band2 vss dco_g1
Xb2_n2 n2 band2 vss dco_g1
Xb2_n3 n3 band2 vss dco_g2
Xb3_n1 n1 band3 vss dco_g3
Xb3_n2 n2 band3 vss dco_g3
Xb3_n3 n3 band3 vss dco_g2
Xb4_n1 n1 band4 vss dco_g6
Xb4_n2 n2 band4 vss dco_g5
Xb4_n3 n3 band4 vss dco_g5
Xb5_n1 n1 band5 vss dco_g10
Xb5_n2 n2 band5 vss dco_g11
Xb5_n3 n3 band5 vss dco_g11
Xb6_n1 n1 band6 vss dco_g22
Xb6_n2 n2 band6 vss dco_g21
Xb6_n3 n3 band6 vss dco_g21
Xb7_n1 n1 band7 vss dco_g42
Xb7_n2 n2 band7 vss dco_g43
Xb7_n3 n3 band7 vss dco_g43

* fine DAC: unit 0.42/0.5 um PMOS, 0.18 uA (ib_dac / 59, deep in weak inversion, so
* Vdsat < 0.1 V next to the ring source); bit k = 2^k units through a PMOS switch
* (gate = not fine k); switch W grows above bit 5 to keep its drop below 10 mV
XMfd ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=59 $ diode, 59 units
XMfpu ib_dac pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pd: DAC off
* bit 0
XMfi_n0 fb0 fine0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ local inverter
XMfi_p0 fb0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfu0 du0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ 1 units
XMfs0 vr fb0 du0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch
* bit 1
XMfi_n1 fb1 fine1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ local inverter
XMfi_p1 fb1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfu1 du1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ 2 units
XMfs1 vr fb1 du1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch
* bit 2
XMfi_n2 fb2 fine2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ local inverter
XMfi_p2 fb2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfu2 du2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ 4 units
XMfs2 vr fb2 du2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch
* bit 3
XMfi_n3 fb3 fine3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ local inverter
XMfi_p3 fb3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfu3 du3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ 8 units
XMfs3 vr fb3 du3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch
* bit 4
XMfi_n4 fb4 fine4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ local inverter
XMfi_p4 fb4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfu4 du4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ 16 units
XMfs4 vr fb4 du4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch
* bit 5
XMfi_n5 fb5 fine5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ local inverter
XMfi_p5 fb5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfu5 du5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ 32 units
XMfs5 vr fb5 du5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ switch
* bit 6
XMfi_n6 fb6 fine6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ local inverter
XMfi_p6 fb6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfu6 du6 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 $ 64 units
XMfs6 vr fb6 du6 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2   $ switch
* bit 7
XMfi_n7 fb7 fine7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ local inverter
XMfi_p7 fb7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfu7 du7 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 $ 128 units
XMfs7 vr fb7 du7 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4   $ switch
* bit 8
XMfi_n8 fb8 fine8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ local inverter
XMfi_p8 fb8 fine8 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfu8 du8 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=256 $ 256 units
XMfs8 vr fb8 du8 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8   $ switch
* bit 9
XMfi_n9 fb9 fine9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ local inverter
XMfi_p9 fb9 fine9 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfu9 du9 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=512 $ 512 units
XMfs9 vr fb9 du9 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  $ switch
Cw_fine vr vss 5f $ wire estimate, DAC bus 30 um
Cw_ibdac ib_dac vss 5f $ wire estimate, 30 um along the DAC

* restorer: Cc (7 x 7 um MIM, 0.1 pF) from n1; Rf (xhigh_po 10/0.35 um, about 60 kOhm)
* holds the first inverter at its threshold; the coupling settles within about 3 ns
XCc n1 g sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XMg_n h g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58             $ self-biased inverter
XMg_p h g hv vdd sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMg_s hv pd vdd vdd sky130_fd_pr__pfet_01v8 W=9.0 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58           $ pd: opens the pull-up
XRf h g vss sky130_fd_pr__res_xhigh_po W=0.35 L=10
XMg_pd g pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ pd: input low
Cw_g g vss 1f $ wire estimate, 5 um
Cw_h h vss 2f $ wire estimate, 10 um
XMh_n q1 h vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ taper x 2
XMh_p q1 h vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cw_q1 q1 vss 2f $ wire estimate, 10 um
XMo_n ckv q1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ drives about 50 fF
XMo_p ckv q1 vdd vdd sky130_fd_pr__pfet_01v8 W=20.0 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58           $ P/N 2.5 centres duty at every corner
.ends dco

* one band unit: two minimum MIMs in series (the floating shared plate is 'mid')
.subckt dco_pair top bot
XC1 top mid sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XC2 bot mid sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends dco_pair
.subckt dco_pair2 top bot
Xa top bot dco_pair
Xb top bot dco_pair
.ends dco_pair2
.subckt dco_pair4 top bot
Xa top bot dco_pair2
Xb top bot dco_pair2
.ends dco_pair4
.subckt dco_pair8 top bot
Xa top bot dco_pair4
Xb top bot dco_pair4
.ends dco_pair8
.subckt dco_pair16 top bot
Xa top bot dco_pair8
Xb top bot dco_pair8
.ends dco_pair16
.subckt dco_pair32 top bot
Xa top bot dco_pair16
Xb top bot dco_pair16
.ends dco_pair32

* a switched group of n units
.subckt dco_g1 top g vss
Xu0 top bot dco_pair
XMsw bot g vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_bot bot vss 0.3f $ wire estimate, 2 um to the switch
.ends dco_g1
.subckt dco_g2 top g vss
Xu0 top bot dco_pair2
XMsw bot g vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_bot bot vss 0.3f $ wire estimate, 2 um to the switch
.ends dco_g2
.subckt dco_g3 top g vss
Xu0 top bot dco_pair2
Xu1 top bot dco_pair
XMsw bot g vss vss sky130_fd_pr__nfet_01v8 W=0.63 L=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Cw_bot bot vss 0.3f $ wire estimate, 2 um to the switch
.ends dco_g3
.subckt dco_g5 top g vss
Xu0 top bot dco_pair4
Xu1 top bot dco_pair
XMsw bot g vss vss sky130_fd_pr__nfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Cw_bot bot vss 0.3f $ wire estimate, 2 um to the switch
.ends dco_g5
.subckt dco_g6 top g vss
Xu0 top bot dco_pair4
Xu1 top bot dco_pair2
XMsw bot g vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Cw_bot bot vss 0.3f $ wire estimate, 2 um to the switch
.ends dco_g6
.subckt dco_g10 top g vss
Xu0 top bot dco_pair8
Xu1 top bot dco_pair2
XMsw bot g vss vss sky130_fd_pr__nfet_01v8 W=1.7 L=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
Cw_bot bot vss 0.5f $ wire estimate, 3 um to the switch
.ends dco_g10
.subckt dco_g11 top g vss
Xu0 top bot dco_pair8
Xu1 top bot dco_pair2
Xu2 top bot dco_pair
XMsw bot g vss vss sky130_fd_pr__nfet_01v8 W=1.87 L=0.15 ad=0.5423 as=0.5423 pd=4.32 ps=4.32
Cw_bot bot vss 0.55f $ wire estimate, 4 um to the switch
.ends dco_g11
.subckt dco_g21 top g vss
Xu0 top bot dco_pair16
Xu1 top bot dco_pair4
Xu2 top bot dco_pair
XMsw bot g vss vss sky130_fd_pr__nfet_01v8 W=3.57 L=0.15 ad=1.0353 as=1.0353 pd=7.72 ps=7.72
Cw_bot bot vss 1.05f $ wire estimate, 7 um to the switch
.ends dco_g21
.subckt dco_g22 top g vss
Xu0 top bot dco_pair16
Xu1 top bot dco_pair4
Xu2 top bot dco_pair2
XMsw bot g vss vss sky130_fd_pr__nfet_01v8 W=3.74 L=0.15 ad=1.0846 as=1.0846 pd=8.06 ps=8.06
Cw_bot bot vss 1.1f $ wire estimate, 7 um to the switch
.ends dco_g22
.subckt dco_g42 top g vss
Xu0 top bot dco_pair32
Xu1 top bot dco_pair8
Xu2 top bot dco_pair2
XMsw bot g vss vss sky130_fd_pr__nfet_01v8 W=7.14 L=0.15 ad=2.0706 as=2.0706 pd=14.86 ps=14.86
Cw_bot bot vss 2.1f $ wire estimate, 14 um to the switch
.ends dco_g42
.subckt dco_g43 top g vss
Xu0 top bot dco_pair32
Xu1 top bot dco_pair8
Xu2 top bot dco_pair2
Xu3 top bot dco_pair
XMsw bot g vss vss sky130_fd_pr__nfet_01v8 W=7.31 L=0.15 ad=2.1199 as=2.1199 pd=15.2 ps=15.2
Cw_bot bot vss 2.15f $ wire estimate, 14 um to the switch
.ends dco_g43
