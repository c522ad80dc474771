* pll_analog: the analog half of the clock generator, as in the architecture,
* Block diagram. Decks .include this file; it is not listed as a cell (a listed
* parent would hide its children's layout). Every block is a transistor-level
* subcircuit from cells/; nothing ideal stands between them. The capacitors
* below are estimated wire loads of the nets between blocks (about 0.15 fF/um of
* local metal, lengths from the intended floorplan: DCO in the middle, TDC,
* retime and counter on one side of ckv, the I/Q path on the other).
*
* Ports: ref        50 MHz reference (from the bench's driver)
*        pd         power-down of bias and DCO (from the logic, through a kit buffer)
*        rb0..14 cb0..14   MIM bank rows and columns, active low (band n: n units on)
*        fr0..6 fc0..6 fl0..3   fine DAC rows, columns and binary bits (higher = faster)
*        tdc_r31..0 TDC taps, re-registered on REF's falling edge
*        cnt_r7..0  DCO edge count, sampled on CKR and re-registered with the taps
*        ckv        DCO output (probe point; loaded only by the blocks below)
*        clk_i clk_q clk_ib clk_qb   the four output phases, each into its pad load
.subckt pll_analog ref pd rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14
+ fr0 fr1 fr2 fr3 fr4 fr5 fr6 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fl0 fl1 fl2 fl3
+ tdc_r31 tdc_r30 tdc_r29 tdc_r28 tdc_r27 tdc_r26 tdc_r25 tdc_r24 tdc_r23 tdc_r22 tdc_r21 tdc_r20 tdc_r19 tdc_r18 tdc_r17 tdc_r16 tdc_r15 tdc_r14 tdc_r13 tdc_r12 tdc_r11 tdc_r10 tdc_r9 tdc_r8 tdc_r7 tdc_r6 tdc_r5 tdc_r4 tdc_r3 tdc_r2 tdc_r1 tdc_r0
+ cnt_r7 cnt_r6 cnt_r5 cnt_r4 cnt_r3 cnt_r2 cnt_r1 cnt_r0
+ ckv clk_i clk_q clk_ib clk_qb vdd vss

xbias pd ib_dco ib_dac vdd vss bias
cw_ibdco ib_dco vss 6f   $ wire estimate: 40 um bias-to-DCO mirror line
cw_ibdac ib_dac vss 6f   $ wire estimate: 40 um bias-to-DCO mirror line

xdco pd ib_dco ib_dac rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14
+ fr0 fr1 fr2 fr3 fr4 fr5 fr6 fc0 fc1 fc2 fc3 fc4 fc5 fc6 fl0 fl1 fl2 fl3 ckv vdd vss dco_therm
cw_ckv ckv vss 10f       $ wire estimate: 70 um of ckv spine to TDC, retime, counter and ckbuf

xtdc ref ckv tdc_r31 tdc_r30 tdc_r29 tdc_r28 tdc_r27 tdc_r26 tdc_r25 tdc_r24 tdc_r23 tdc_r22 tdc_r21 tdc_r20 tdc_r19 tdc_r18 tdc_r17 tdc_r16 tdc_r15 tdc_r14 tdc_r13 tdc_r12 tdc_r11 tdc_r10 tdc_r9 tdc_r8 tdc_r7 tdc_r6 tdc_r5 tdc_r4 tdc_r3 tdc_r2 tdc_r1 tdc_r0
+ cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 cnt_r7 cnt_r6 cnt_r5 cnt_r4 cnt_r3 cnt_r2 cnt_r1 cnt_r0 vdd vss tdc
xretime ref ckv ckr vdd vss retime
cw_ckr ckr vss 3f        $ wire estimate: 20 um retime-to-counter
xcounter ckv ckr cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 vdd vss counter
cw_cnt7 cnt7 vss 3f   $ wire estimate: 20 um counter-to-TDC
cw_cnt6 cnt6 vss 3f   $ wire estimate: 20 um counter-to-TDC
cw_cnt5 cnt5 vss 3f   $ wire estimate: 20 um counter-to-TDC
cw_cnt4 cnt4 vss 3f   $ wire estimate: 20 um counter-to-TDC
cw_cnt3 cnt3 vss 3f   $ wire estimate: 20 um counter-to-TDC
cw_cnt2 cnt2 vss 3f   $ wire estimate: 20 um counter-to-TDC
cw_cnt1 cnt1 vss 3f   $ wire estimate: 20 um counter-to-TDC
cw_cnt0 cnt0 vss 3f   $ wire estimate: 20 um counter-to-TDC

xckbuf ckv ck ckb vdd vss ckbuf
cw_ck ck vss 3f          $ wire estimate: 20 um ckbuf-to-divider
cw_ckb ckb vss 3f        $ wire estimate: 20 um ckbuf-to-divider, matched to ck
xdiv ck ckb i ib q qb vdd vss div2iq
cw_i i vss 3f            $ wire estimate: 20 um divider-to-output buffer, all four matched
cw_ib ib vss 3f
cw_q q vss 3f
cw_qb qb vss 3f
xout_i i clk_i vdd vss outbuf
xout_q q clk_q vdd vss outbuf
xout_ib ib clk_ib vdd vss outbuf
xout_qb qb clk_qb vdd vss outbuf
.ends pll_analog
