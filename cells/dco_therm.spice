* dco_therm: three-stage current-fed ring, thermometric MIM bank of 255 units, segmented fine DAC
.subckt dco_therm pd ib_dco ib_dac rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14
+ fr0 fr1 fr2 fr3 fr4 fr5 fr6 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fl0 fl1 fl2 fl3 ckv vdd vss

* power-down inverter
XMpd_n pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_pdb pdb vss 3f $ wire estimate, 20 um

* ring current source
XMrd ib_dco ib_dco vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ diode, 4 units
XMrs vr ib_dco vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=108 mult=108 $ 27 x ib_dco, about 1.4 mA at tt: the bank's off load needs twice the old ring
XMrpu ib_dco pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pd: source off
XMvrd vr pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd: discharge vr
XMdec vss vr vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8 $ 1.6 pF: vr ripple < 0.1 V
Cw_vr vr vss 8f $ wire estimate, 50 um

* ring: lvt at Lmin; 2.8 x the old ring's width for 2 x its current keeps vr <= 1.36 V at ss_hot;
* PMOS 2.2 x wider for equal edges; wells on vr
XMn_n2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=17 L=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ 17 um: see above
XMp_n2 n2 n1 vr vr sky130_fd_pr__pfet_01v8_lvt W=37.4 L=0.35 ad=10.846 as=10.846 pd=75.38 ps=75.38
XMn_n3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt W=17 L=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
XMp_n3 n3 n2 vr vr sky130_fd_pr__pfet_01v8_lvt W=37.4 L=0.35 ad=10.846 as=10.846 pd=75.38 ps=75.38
XMn_n1 n1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt W=17 L=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
XMp_n1 n1 n3 vr vr sky130_fd_pr__pfet_01v8_lvt W=37.4 L=0.35 ad=10.846 as=10.846 pd=75.38 ps=75.38
Cw_n1 n1 vss 15f $ wire estimate, 100 um over the node's third of the bank
Cw_n2 n2 vss 15f $ wire estimate, 100 um over the node's third of the bank
Cw_n3 n3 vss 15f $ wire estimate, 100 um over the node's third of the bank
XMclamp n1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pd: hold n1 low

* bank and fine DAC
Xbank n1 n2 n3 ib_dco rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vdd vss dco_therm_bank
Xfdac vr ib_dac pdb fr0 fr1 fr2 fr3 fr4 fr5 fr6 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fl0 fl1 fl2 fl3 vdd vss dco_therm_fdac

* restorer: slices n1 at its mean; Rf holds the first inverter at its threshold
XCc n1 g sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 0.1 pF coupling, settles in about 3 ns
XMg_n h g vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ self-biased inverter
XMg_p h g hv vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMg_s hv pd vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ pd: opens the pull-up
XRf h g vss sky130_fd_pr__res_xhigh_po W=0.35 L=10 $ about 60 kOhm: holds the inverter at its threshold
XMg_pd g pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pd: input low
Cw_g g vss 1f $ wire estimate, 5 um
Cw_h h vss 2f $ wire estimate, 10 um
XMh_n q1 h vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper x 2
XMh_p q1 h vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cw_q1 q1 vss 2f $ wire estimate, 10 um
XMo_n ckv q1 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives about 50 fF
XMo_p ckv q1 vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ P/N 2.5 centres duty
.ends dco_therm

* bank: 16 x 16 units less (15,15); band n has units 0 .. n-1 on, unit i = 16 r + c on node i mod 3
.subckt dco_therm_bank n1 n2 n3 ib_dco rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vdd vss
* vlo: an off switch's gate level, about 1 uA into 120 switch replicas (8 nA each):
* each off plate keeps a few-megohm path to vss, far above its junction's reactance
XMlo_s vlo ib_dco vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.084 of a ring diode unit: about 1 uA
XMlo_d vlo vlo vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=120 mult=120 $ switch replicas
XMlo_c vss vlo vss vss sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 pF: a unit's toggle moves vlo < 25 mV
Cw_vlo vlo vss 20f $ wire estimate, 150 um through the array
Xrow0 n1 n2 n3 vss rb0 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow1 n2 n3 n1 rb0 rb1 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow2 n3 n1 n2 rb1 rb2 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow3 n1 n2 n3 rb2 rb3 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow4 n2 n3 n1 rb3 rb4 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow5 n3 n1 n2 rb4 rb5 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow6 n1 n2 n3 rb5 rb6 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow7 n2 n3 n1 rb6 rb7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow8 n3 n1 n2 rb7 rb8 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow9 n1 n2 n3 rb8 rb9 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow10 n2 n3 n1 rb9 rb10 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow11 n3 n1 n2 rb10 rb11 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow12 n1 n2 n3 rb11 rb12 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow13 n2 n3 n1 rb12 rb13 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow14 n3 n1 n2 rb13 rb14 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
Xrow15 n1 n2 n3 rb14 vdd cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss dco_therm_row
.ends dco_therm_bank

* one row; unit c on node c mod 3 of the row's rotation; column 15 is never switched
.subckt dco_therm_row na nb nc rlo rhi cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vlo vdd vss
Xu0 na rlo cb0 rhi vlo vdd vss dco_therm_unit
Xu1 nb rlo cb1 rhi vlo vdd vss dco_therm_unit
Xu2 nc rlo cb2 rhi vlo vdd vss dco_therm_unit
Xu3 na rlo cb3 rhi vlo vdd vss dco_therm_unit
Xu4 nb rlo cb4 rhi vlo vdd vss dco_therm_unit
Xu5 nc rlo cb5 rhi vlo vdd vss dco_therm_unit
Xu6 na rlo cb6 rhi vlo vdd vss dco_therm_unit
Xu7 nb rlo cb7 rhi vlo vdd vss dco_therm_unit
Xu8 nc rlo cb8 rhi vlo vdd vss dco_therm_unit
Xu9 na rlo cb9 rhi vlo vdd vss dco_therm_unit
Xu10 nb rlo cb10 rhi vlo vdd vss dco_therm_unit
Xu11 nc rlo cb11 rhi vlo vdd vss dco_therm_unit
Xu12 na rlo cb12 rhi vlo vdd vss dco_therm_unit
Xu13 nb rlo cb13 rhi vlo vdd vss dco_therm_unit
Xu14 nc rlo cb14 rhi vlo vdd vss dco_therm_unit
Xu15 na rlo vdd rhi vlo vdd vss dco_therm_unit
.ends dco_therm_row

* one unit: on = row r or (row r-1 and column c), from active-low lines (oai21)
.subckt dco_therm_unit top a1 a2 b1 vlo vdd vss
XMa1 x a1 vlo vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate; pull-down to vlo, not vss
XMa2 x a2 vlo vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb1 g b1 x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPa1 y a1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPa2 g a2 y vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb1 g b1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw bot g vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: its junction sets the off load; Ron C about 30 ps
XC top bot sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 $ 13 fF: slowest band <= 0.57 GHz at ff
Cw_bot bot vss 0.15f $ wire estimate, switch beside the plate
.ends dco_therm_unit

* fine DAC: 63 cells of 16 LSB in 8 x 8 (cell (7,7) never on) and 4 binary bits
.subckt dco_therm_fdac vr ib_dac pdb fr0 fr1 fr2 fr3 fr4 fr5 fr6 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fl0 fl1 fl2 fl3 vdd vss
* reference x 10: the cells' 7 000 um2 of gate slews from vdd in pd at 100 uA, not 10
XMr1 ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 $ diode, 10 uA
XMr2 nr ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 mult=20 $ 100 uA
XMr3 nr nr vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ diode
XMr4 gp nr vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ sinks 100 uA from the cells' diode
XMfd gp gp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=370 mult=370 $ cells' diode: 0.27 uA a unit, fine gain about 130 ppm at 1.2 GHz
XMfpu gp pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pd: DAC off
XMfpu2 ib_dac pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pd: reference off
Cw_gp gp vss 10f $ wire estimate, 60 um along the DAC
* bit 0
XMi_n0 flb0 fl0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local inverter
XMi_p0 flb0 fl0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu0 d0 gp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1 $ 1 units
XMs0 vr flb0 d0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
* bit 1
XMi_n1 flb1 fl1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local inverter
XMi_p1 flb1 fl1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu1 d1 gp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ 2 units
XMs1 vr flb1 d1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 $ switch
* bit 2
XMi_n2 flb2 fl2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local inverter
XMi_p2 flb2 fl2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu2 d2 gp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4 units
XMs2 vr flb2 d2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 $ switch
* bit 3
XMi_n3 flb3 fl3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local inverter
XMi_p3 flb3 fl3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu3 d3 gp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8 units
XMs3 vr flb3 d3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 $ switch
Xrow0 vr gp vdd fr0 fc0 fc1 fc2 fc3 fc4 fc5 fc6 vdd vss dco_therm_dacrow
Xrow1 vr gp fr0 fr1 fc0 fc1 fc2 fc3 fc4 fc5 fc6 vdd vss dco_therm_dacrow
Xrow2 vr gp fr1 fr2 fc0 fc1 fc2 fc3 fc4 fc5 fc6 vdd vss dco_therm_dacrow
Xrow3 vr gp fr2 fr3 fc0 fc1 fc2 fc3 fc4 fc5 fc6 vdd vss dco_therm_dacrow
Xrow4 vr gp fr3 fr4 fc0 fc1 fc2 fc3 fc4 fc5 fc6 vdd vss dco_therm_dacrow
Xrow5 vr gp fr4 fr5 fc0 fc1 fc2 fc3 fc4 fc5 fc6 vdd vss dco_therm_dacrow
Xrow6 vr gp fr5 fr6 fc0 fc1 fc2 fc3 fc4 fc5 fc6 vdd vss dco_therm_dacrow
Xrow7 vr gp fr6 vss fc0 fc1 fc2 fc3 fc4 fc5 fc6 vdd vss dco_therm_dacrow
Cw_fine vr vss 5f $ wire estimate, DAC bus 30 um
.ends dco_therm_fdac

.subckt dco_therm_dacrow vr gp rlo rhi fc0 fc1 fc2 fc3 fc4 fc5 fc6 vdd vss
Xc0 vr gp rlo fc0 rhi vdd vss dco_therm_dac
Xc1 vr gp rlo fc1 rhi vdd vss dco_therm_dac
Xc2 vr gp rlo fc2 rhi vdd vss dco_therm_dac
Xc3 vr gp rlo fc3 rhi vdd vss dco_therm_dac
Xc4 vr gp rlo fc4 rhi vdd vss dco_therm_dac
Xc5 vr gp rlo fc5 rhi vdd vss dco_therm_dac
Xc6 vr gp rlo fc6 rhi vdd vss dco_therm_dac
Xc7 vr gp rlo vss rhi vdd vss dco_therm_dac
.ends dco_therm_dacrow

* one DAC cell: on = row r or (row r-1 and column c), active-high lines (aoi21 gives on_b)
.subckt dco_therm_dac vr gp a1 a2 b1 vdd vss
XNa1 onb a1 x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate
XNa2 x a2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNb1 onb b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPa1 onb a1 y vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPa2 onb a2 y vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb1 y b1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu d gp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ 16 units of 1 x 5 um: 2.3 % a unit
XMs vr onb d vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 $ switch, 16 x bit 0's: equal drops
.ends dco_therm_dac
