// tb_reset: every output of pll_logic is known after reset.
// rst_n is held low from time 0 with the register port idle and tdc_r, cnt_r
// unknown (the TDC's resolve rank before the DCO runs); outputs are sampled
// in reset, then for 20 cycles after it is released with tdc_r and cnt_r still
// unknown, reading every register address in turn. Prints the number of
// output bits found x or z as reset_x.
`timescale 1ns / 1ps
module tb_reset;

  logic clk = 1'b0, rst_n = 1'b0;
  always #10 clk = ~clk;

  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic [7:0]  reg_rdata;
  logic [31:0] tdc_r = 'x;
  logic [7:0]  cnt_r = 'x;
  logic [7:0]  band;
  logic [9:0]  fine;
  logic        pd, lock, lol;

  pll_logic dut (
    .\ref     (clk),
    .rst_n    (rst_n),
    .reg_we   (reg_we),
    .reg_addr (reg_addr),
    .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata),
    .tdc_r    (tdc_r),
    .cnt_r    (cnt_r),
    .band     (band),
    .fine     (fine),
    .pd       (pd),
    .lock     (lock),
    .lol      (lol)
  );

  int n_x = 0, n_samples = 0;

  task automatic sample(input string when);
    logic [30:0] outs;
    int bad;
    outs = {reg_rdata, band, fine, pd, lock, lol};
    bad = 0;
    foreach (outs[i]) if (outs[i] === 1'bx || outs[i] === 1'bz) bad++;
    n_x += bad;
    n_samples++;
    if (bad != 0) $display("info: %0d unknown output bits %s (addr %0d)", bad, when, reg_addr);
  endtask

  initial begin
    repeat (2) @(posedge clk);
    #5 sample("in reset");
    @(negedge clk) sample("in reset");
    #1 rst_n = 1'b1;
    for (int k = 0; k < 20; k++) begin
      @(negedge clk);
      reg_addr = 4'(k);
      #1 sample($sformatf("%0d cycles after reset", k));
    end
    $display("info: %0d samples of 31 output bits", n_samples);
    $display("reset_x = %0d", n_x);
    $display("%s: reset test, %0d unknown output bits", (n_x == 0) ? "PASS" : "FAIL", n_x);
    $finish;
  end

endmodule
