// pll_logic_cosim: the logic as one ngspice d_cosim instance (Icarus, "ivlng").
// d_cosim's node lists fill the ports in order, each vector MSB first; a port
// wider than 32 bits is not passed (seen here: a 55-bit input never changed),
// so the inputs come as three ports:
//   ctl  = {ref, rst_n, reg_we, reg_addr[3:0], reg_wdata[7:0]}    15 bits
//   tdc  = tdc_r[31:0], cnt = cnt_r[7:0]
//   dout = {band[7:0], fine[9:0], pd, lock, lol, reg_rdata[7:0]}  29 bits
// A bench wrapper only: it adds no logic. It writes one line a REF cycle to
// loop_trace.txt in the working folder, with the +trace plusarg (time, phase error, fine, band, lock, lol), read
// by the loop bench, and keeps Icarus's event queue from running dry (without a
// pending event the co-simulation stops taking inputs).
`timescale 1ps/1ps
module pll_logic_cosim (input [14:0] ctl, input [31:0] tdc, input [7:0] cnt, output [28:0] dout);
  wire        ref_clk   = ctl[14];
  wire        rst_n     = ctl[13];
  wire        reg_we    = ctl[12];
  wire [3:0]  reg_addr  = ctl[11:8];
  wire [7:0]  reg_wdata = ctl[7:0];
  wire [31:0] tdc_r     = tdc;
  wire [7:0]  cnt_r     = cnt;
  wire [7:0]  band, reg_rdata;
  wire [9:0]  fine;
  wire        pd, lock, lol;

  pll_logic u_logic (.\ref (ref_clk), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
                     .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .tdc_r(tdc_r),
                     .cnt_r(cnt_r), .band(band), .fine(fine), .pd(pd), .lock(lock), .lol(lol));
  assign dout = {band, fine, pd, lock, lol, reg_rdata};

  integer trace = 0;
  initial begin
    if ($test$plusargs("trace")) trace = $fopen("loop_trace.txt", "w");
    forever #1000 ;  // 1 ns heartbeat
  end
  always @(posedge ref_clk)
    if (trace != 0) begin
      $fwrite(trace, "%0d %0d %0d %0d %0d %0d %0d\n", $time, $signed(`PLL_TRACE_E), fine, band,
              lock, lol, `PLL_TRACE_STATE);
      $fflush(trace);
    end
endmodule
