// tb_reset: every output of pll_logic is known after reset, through a preset,
// a start and a coarse step (design review S14).
// rst_n is held low from time 0 with the register port idle and tdc_r, cnt_r
// unknown (the TDC's resolve rank before the DCO runs); after its release
// they stay unknown for 10 cycles (IDLE, loop open), then the behavioural
// plant drives them. BAND 128 and FINE 800 are preset (above the tracking
// window's 716, on a plant whose band 128 reaches 1.2 GHz at fine 800) and
// started, so the coarse loop steps the band as soon as the loop closes and
// takes a learned step, never written by the bench, off the integrator.
// Every output bit (reg_rdata, band, fine, the code lines, pd, lock, lol) is
// sampled every REF cycle, reg_rdata at each register address in turn.
// Prints the number of output bits found x or z as reset_x, and fails if no
// coarse step came or the code lines left the decode of band and fine.
`timescale 1ns / 1ps
module tb_reset;

  logic clk = 1'b0, rst_n = 1'b0;
  always #10 clk = ~clk;

  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic [7:0]  reg_rdata;
  logic [31:0] tdc_r, p_tdc;
  logic [7:0]  cnt_r, p_cnt;
  logic [7:0]  band;
  logic [9:0]  fine;
  logic [14:0] bank_rb, bank_cb;
  logic [6:0]  dac_fr, dac_fc;
  logic [3:0]  dac_fl;
  logic        pd, lock, lol;
  logic        use_plant = 1'b0;

  assign tdc_r = use_plant ? p_tdc : 'x;
  assign cnt_r = use_plant ? p_cnt : 'x;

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
    .bank_rb  (bank_rb),
    .bank_cb  (bank_cb),
    .dac_fr   (dac_fr),
    .dac_fc   (dac_fc),
    .dac_fl   (dac_fl),
    .pd       (pd),
    .lock     (lock),
    .lol      (lol)
  );

  plant u_plant (.ref_clk(clk), .pd(pd), .band(band), .fine(fine), .bank_rb(bank_rb), .bank_cb(bank_cb),
                 .dac_fr(dac_fr), .dac_fc(dac_fc), .dac_fl(dac_fl), .tdc_r(p_tdc), .cnt_r(p_cnt));

  int n_x = 0, n_samples = 0, n_steps = 0;
  logic [7:0] band_q;

  task automatic sample(input string when);
    logic [78:0] outs;
    int bad;
    outs = {reg_rdata, band, fine, pd, lock, lol, bank_rb, bank_cb, dac_fr, dac_fc, dac_fl};
    bad = 0;
    foreach (outs[i]) if (outs[i] === 1'bx || outs[i] === 1'bz) bad++;
    n_x += bad;
    n_samples++;
    if (bad != 0) $display("info: %0d unknown output bits %s (addr %0d)", bad, when, reg_addr);
  endtask

  // one REF cycle: the next register address, then every output sampled
  // mid-cycle (after the falling edge's updates)
  task automatic cycle_sample(input int k, input string what);
    @(posedge clk);
    #2 reg_addr = 4'(k % 11);
    #5 sample($sformatf("%s, cycle %0d", what, k));
  endtask

  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(posedge clk);
    #2 reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    #5 sample("in a write");
    @(posedge clk);
    #2 reg_we = 1'b0;
    #5 sample("after a write");
  endtask

  initial begin
    // the DCO runs as soon as pd falls; band 128 reaches 1.2 GHz at fine 800
    u_plant.t_dly  = 0.0;
    u_plant.t_rise = 1.0e-12;
    u_plant.build_bands(128, 1.2e9 / (1.0 + u_plant.kdco * 288.0), 60.0 * u_plant.kdco, 0);
    repeat (2) @(posedge clk);
    #5 sample("in reset");
    @(negedge clk) #1 sample("in reset");
    #1 rst_n = 1'b1;
    for (int k = 0; k < 10; k++) cycle_sample(k, "after reset, tdc_r and cnt_r unknown");
    use_plant = 1'b1;
    for (int k = 0; k < 4; k++) cycle_sample(k, "IDLE, plant running");
    wr(4'd4, 8'd128);                         // BAND 128
    wr(4'd5, 8'd32); wr(4'd6, 8'd3);          // FINE 800
    wr(4'd1, 8'b0001_0100);                   // start, track
    band_q = band;
    for (int k = 0; k < 120; k++) begin
      cycle_sample(k, "after start");
      if (band !== band_q) n_steps++;
      band_q = band;
    end
    $display("info: %0d samples of 79 output bits, %0d band changes after the start", n_samples, n_steps);
    $display("reset_x = %0d", n_x);
    $display("%s: reset test, %0d unknown output bits", (n_x == 0) ? "PASS" : "FAIL", n_x);
    $display("%s: reset test forced a coarse step (%0d band changes after the preset)",
             (n_steps >= 1) ? "PASS" : "FAIL", n_steps);
    $display("%s: reset test: the code lines equal the decode of band and fine after every REF edge (%0d checks, %0d off)",
             (u_plant.n_lines > 0 && u_plant.n_lines_bad == 0) ? "PASS" : "FAIL", u_plant.n_lines, u_plant.n_lines_bad);
    $finish;
  end

endmodule
