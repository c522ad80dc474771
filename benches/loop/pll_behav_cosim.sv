// pll_behav_cosim: the logic with behavioural TDC, retime and counter, as one
// d_cosim instance for the behavioural loop (the DCO stays in ngspice).
//   din  = {ref, rst_n, reg_we, reg_addr[3:0], reg_wdata[7:0], ckv}   16 bits
//   dout = {band[7:0], fine[9:0], pd, lock, lol, reg_rdata[7:0]}      29 bits
`timescale 1ps/1ps
module pll_behav_cosim (input [15:0] din, output [28:0] dout);
  wire [31:0] tdc_r;
  wire [7:0]  cnt_r;
  behav_tdc_counter u_tdc (.ref_clk(din[15]), .ckv(din[0]), .tdc_r(tdc_r), .cnt_r(cnt_r));
  pll_logic_cosim u_cosim (.ctl(din[15:1]), .tdc(tdc_r), .cnt(cnt_r), .dout(dout));
endmodule
