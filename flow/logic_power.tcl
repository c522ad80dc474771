# OpenSTA: power of the synthesised loop logic at tt, REF 50 MHz.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design pll_logic

create_clock -name ref -period 20.0 [get_ports ref]
set_clock_transition 0.1 [get_clocks ref]
# tdc_r and cnt_r are re-registered on REF's falling edge by the TDC block
set_input_delay 1.0 -clock ref -clock_fall [get_ports {tdc_r[*] cnt_r[*]}]
set_input_delay 2.0 -clock ref [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_input_transition 0.1 [all_inputs]
set_output_delay 2.0 -clock ref [all_outputs]
# each output drives a sky130_fd_sc_hd__buf_2 (about 2.3 fF) and a short wire
set_load 0.005 [all_outputs]

# Activity, transitions a REF cycle at 50 % duty: every net 0.1 (-global),
# the inputs 0.2. Densities propagated from the inputs alone ran through the
# multiplier's XOR trees to over 100 mW, which no net of this logic can draw.
set_power_activity -global -activity 0.1 -duty 0.5
set_power_activity -input -activity 0.2 -duty 0.5

report_checks -path_delay max -digits 3
report_worst_slack -max -digits 3
report_power -digits 6
