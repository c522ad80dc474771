* behav_dco: behavioural stand-in for the DCO (and bias), used only by the
* behavioural loop (make loop-behav); the same ports as the transistor dco plus
* the bias currents, which it ignores.
*   f = f_top / (1 + r_band*band) * (1 + kappa*(fine - 512)) with pd low;
*   10 MHz with pd high (the oscillator model needs a frequency above zero)
* band 0 is the fastest band; a higher fine code is faster (the architecture,
* Blocks, ports and budgets, row dco). The parameters are the plan's: top band
* 1.7 GHz, bottom about 0.55 GHz; fine gain 140 ppm of f per LSB, as the transistor
* DCO measures at tt (the dco bench, schematic).
.subckt behav_dco pd ib_dco ib_dac band7 band6 band5 band4 band3 band2 band1 band0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ckv vdd vss
.param f_top=1.7 r_band={(1.7/0.55-1)/255} kappa=1.4e-4
bband bcode vss v = 1*u(v(band0)-{vdd/2}) + 2*u(v(band1)-{vdd/2}) + 4*u(v(band2)-{vdd/2}) + 8*u(v(band3)-{vdd/2}) + 16*u(v(band4)-{vdd/2}) + 32*u(v(band5)-{vdd/2}) + 64*u(v(band6)-{vdd/2}) + 128*u(v(band7)-{vdd/2})
bfine fcode vss v = 1*u(v(fine0)-{vdd/2}) + 2*u(v(fine1)-{vdd/2}) + 4*u(v(fine2)-{vdd/2}) + 8*u(v(fine3)-{vdd/2}) + 16*u(v(fine4)-{vdd/2}) + 32*u(v(fine5)-{vdd/2}) + 64*u(v(fine6)-{vdd/2}) + 128*u(v(fine7)-{vdd/2}) + 256*u(v(fine8)-{vdd/2}) + 512*u(v(fine9)-{vdd/2})
bfreq fghz vss v = u(v(pd)-{vdd/2})*0.01 + (1-u(v(pd)-{vdd/2})) * f_top/(1+r_band*v(bcode)) * (1+kappa*(v(fcode)-512))
aosc fghz dckv behav_dco_osc
.model behav_dco_osc d_osc(cntl_array=[0 3] freq_array=[0 3e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
adac [dckv] [ckv] behav_dco_dac
.model behav_dco_dac dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends behav_dco
