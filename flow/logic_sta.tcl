# OpenSTA: setup and hold of the mapped loop logic at one library corner.
# LIB, NETLIST and INPUT_MAX (the TDC word's latest change after REF falls, ns)
# come from the environment (flow/logic_sta.sh).
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design pll_logic

# REF 50 MHz; every register of the logic takes REF's falling edge.
create_clock -name ref -period 20.0 [get_ports ref]
set_clock_transition 0.15 [get_clocks ref]
# margins for the clock's jitter and, until a clock tree is built, its skew
set_clock_uncertainty -setup 0.2 [get_clocks ref]
set_clock_uncertainty -hold 0.05 [get_clocks ref]
# 5 % on every delay: early paths 0.95, late paths 1.05
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The TDC's resolve rank re-registers tdc_r and cnt_r on REF's falling edge:
# they change at least 1 ns after it (hold) and at most INPUT_MAX after it.
set tdc_in [get_ports {tdc_r[*] cnt_r[*]}]
set_input_delay -clock ref -clock_fall -min 1.0 $tdc_in
set_input_delay -clock ref -clock_fall -max $::env(INPUT_MAX) $tdc_in
# The register port is driven from REF's rising edge by the host, 1 to 4 ns
# after it, and sampled on the falling edge; rst_n likewise (recovery, removal).
set reg_in [get_ports {rst_n reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref -min 1.0 $reg_in
set_input_delay -clock ref -max 4.0 $reg_in
set_input_transition 0.2 [all_inputs]

# band, fine, the code lines, pd, lock and lol drive a sky130_fd_sc_hd__buf_2 input each (the
# buffers to the DCO and the pins): they must be there 2 ns before REF rises,
# when the DCO's counting window opens. reg_rdata (combinational from
# reg_addr and registers) is read by the host at REF's next rising edge,
# 2 ns before it.
set c_buf [get_property [get_lib_pins */sky130_fd_sc_hd__buf_2/A] capacitance]
set_load -pin_load $c_buf [all_outputs]
set_output_delay -clock ref 2.0 [get_ports {band[*] fine[*] bank_rb[*] bank_cb[*] dac_fr[*] dac_fc[*] dac_fl[*] pd lock lol}]
set_output_delay -clock ref 2.0 [get_ports {reg_rdata[*]}]
puts "buf_2 input capacitance: $c_buf pF"

report_checks -path_delay max -group_path_count 12 -endpoint_path_count 1 -unique_paths_to_endpoint -digits 3 -fields {fanout cap slew}
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -violators
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
