* bias: beta-multiplier current reference on res_high_po, sinking the DCO's two
* reference currents.
*
*   ib_dco  ~50 uA (tt) sunk from the DCO's ring-source diode
*   ib_dac  ~10 uA (tt) sunk from the DCO's fine-DAC diode
*
* Core: M1 (diode) and M2 (8 x M1) with R in M2's source, mirrored by M3/M4. M1/M2 run
* near weak inversion (about 10 uA in W/L = 20), so the core current is close to
* n*UT*ln(8)/R: it rises with temperature and falls with R. That partly cancels the ring's
* slow-hot / fast-cold spread (the frequency of a current-fed ring goes as I/(C*V)).
* Both outputs come off the same gate (nb), so ib_dac/ib_dco, which sets the fine gain
* in % of f, holds over corners.
*
* pd high: pb to vdd and nb to vss (core and both sinks off, outputs released), the
* start-up path off; no static current. After pd falls the start-up device Ms3 pulls
* current out of pb into nb until nb rises enough for Ms2 to pull st low.
*
* Power (tt): core 2 x 10 uA plus the sinks' 60 uA, all from vdd: about 0.15 mW.
* MOSFET W, L in um; ad/as in um^2 and pd/ps in um (the kit sets scale=1u).
.subckt bias pd ib_dco ib_dac vdd vss
* power-down inverter (no static current)
XMi_n pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* core: L = 1 um for output resistance and matching; W/L = 20 a side unit set (M1 = 4 x 5/1)
XM1 nb nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
* M2 = 8 x M1: dVgs = n*UT*ln(8), about 75 mV across R at tt
XM2 pb nb rs vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=32
* R: 15/0.69 um of high_po (about 22 squares, 7.4 kOhm at tt): sets 10 uA in the core
XR rs vss vss sky130_fd_pr__res_high_po W=0.69 L=15
Cw_rs rs vss 2f $ wire estimate, 15 um
* PMOS mirror, L = 1 um: its Vds mismatch (pb against nb) stays below 50 mV at every corner
XM3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cw_nb nb vss 5f $ wire estimate, 30 um to the output sinks
Cw_pb pb vss 3f $ wire estimate, 20 um
* start-up: Ms1 a weak pull-up (about 0.5 uA, L = 8 um), off in pd; Ms2 (lvt, so that it
* wins at nb = 0.55 V even at ff_cold) pulls st low once the core runs; Ms3 kicks the
* core while st is high and is off (Vgs ~ 0) in operation
XMs1 st pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2 st nb vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs3 pb st nb vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4 st pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pd clamps: pb to vdd, nb to vss
XMp1 pb pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 nb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output sinks, same unit as M1: ib_dco = 5 x, ib_dac = 1 x the core current
XMo1 ib_dco nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
XMo2 ib_dac nb vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
.ends bias
