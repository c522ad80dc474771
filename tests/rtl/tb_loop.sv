// tb_loop: the loop logic closed around the behavioural plant (plant.sv).
// One case a run, chosen by +case=NAME:
//   preset  FCW 24, tau 38 ps: preset band/fine 2.5 LSB off the exact code,
//           start with REF 0.3 DCO cycle late against the lock point; lock
//           within 40 cycles and held, through a +0.3 and a -0.3 cycle REF
//           step later on.
//   r2      tau 60 ps at FCW 24 (tau/T = 0.072, NORM 295): the quantised loop
//           limit-cycles across a TDC step and must still show lock and hold it.
//   r3      a slow frequency ramp (temperature drift, 0.3 fine LSB a cycle down
//           and back) with +-20 % non-uniform band steps of 0.2 fine range in
//           a sawtooth (neighbours 5 % apart, a 40 % jump every nine bands):
//           tracking keeps fine inside 25..75 % (256..767), no hunting, no
//           loss of lock.
//   r3b     the same ramp on the ring-and-binary-bank pattern: steps +20 % at
//           band 0 to -20 % at band 255 with the carry errors of binary weights
//           (+10 % at the bit-7 carry); the ramp crosses band 127/128.
// +carry7=X sets the bit-7 carry error of the r3b pattern (default 0.10).
// Listed miss: r3 loses lock at the sawtooth's 40 % jump between neighbouring
// steps (82 LSB off the learned step, 8 MHz at 1.2 GHz); the loop holds about
// 20 LSB of step residual. It stays in the list.
// Prints one PASS or FAIL line a check, info lines, and a count.
`timescale 1ns / 1ps
module tb_loop;
  import pll_pkg::*;

  int n_pass = 0, n_fail = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS: %s", what); end
    else    begin n_fail++; $display("FAIL: %s", what); end
  endtask

  logic clk = 1'b0, rst_n = 1'b0;
  always #10 clk = ~clk;   // REF 50 MHz

  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic [7:0]  reg_rdata;
  logic [31:0] tdc_r;
  logic [7:0]  cnt_r;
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

  plant u_plant (.ref_clk(clk), .band(band), .fine(fine), .tdc_r(tdc_r), .cnt_r(cnt_r));

  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk);
    #1 reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    @(negedge clk);
    #1 reg_we = 1'b0;
  endtask

  // Start from the preset with the DCO's fraction at REF set to frac: the
  // preset edge reads the word of the REF edge at which start is written.
  task automatic start_at(input real frac);
    @(negedge clk);
    #1 u_plant.kick = frac - u_plant.frac(u_plant.phi + u_plant.f_hz * u_plant.t_ref);
    reg_we = 1'b1; reg_addr = 4'd1; reg_wdata = 8'b0001_0100;   // start, track enable
    @(posedge clk);   // start written
    @(posedge clk);   // preset edge
    #1 reg_we = 1'b0;
  endtask

  // ---- per-cycle record ------------------------------------------------------
  int   cyc = 0;               // cycles since the preset edge
  int   t_lock = -1;           // first cycle with lock
  bit   lock_lost = 1'b0;      // lock fell after it was shown
  bit   lol_seen = 1'b0;
  int   fine_min = 1023, fine_max = 0, e_peak = 0;
  bit   watch = 1'b0;          // record fine range and e peak (after first lock)
  int   n_steps = 0, n_hunt = 0, last_dir = 0, last_step = -100000;
  logic [7:0] band_q;
  int   pos_hist [64];         // TDC edge codes visited in lock: {half, pos}

  always @(posedge clk) begin
    #2;
    if (dut.run) begin
      cyc++;
      if (lock && t_lock < 0) begin t_lock = cyc; watch = 1'b1; end
      if (t_lock >= 0 && !lock) lock_lost = 1'b1;
      if (lol) lol_seen = 1'b1;
      if (watch) begin
        if (fine < fine_min) fine_min = fine;
        if (fine > fine_max) fine_max = fine;
        if ($abs(dut.u_pd.e) > e_peak) e_peak = $abs(dut.u_pd.e);
        pos_hist[{dut.u_pd.half_prev, dut.u_pd.pos_prev}]++;
      end
      if (band != band_q) begin
        int dir;
        dir = (band > band_q) ? 1 : -1;
        if (last_dir != 0 && dir != last_dir && cyc - last_step < 256) n_hunt++;
        last_dir = dir; last_step = cyc; n_steps++;
      end
    end
    band_q = band;
  end

  task automatic clear_record();
    t_lock = -1; lock_lost = 0; lol_seen = 0; fine_min = 1023; fine_max = 0; e_peak = 0;
    watch = 0; cyc = 0;
    foreach (pos_hist[i]) pos_hist[i] = 0;
  endtask

  function automatic int edge_codes();
    edge_codes = 0;
    foreach (pos_hist[i]) if (pos_hist[i] > 0) edge_codes++;
  endfunction

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // ---- cases ----------------------------------------------------------------------
  string cas;
  real   s_band;
  int    e_after;

  initial begin
    if (!$value$plusargs("case=%s", cas)) cas = "preset";
    if ($value$plusargs("carry7=%f", u_plant.carry7))
      $display("info: bit-7 carry step error %0.2f", u_plant.carry7);
    s_band = 0.2 * 1024 * 1.0e-4;   // band step: 0.2 of the fine range
    u_plant.build_bands(128, 1.2e9 * (1.0 + 2.5e-4), s_band,
                        (cas == "r3") ? 1 : (cas == "r3b") ? 2 : 0);
    if (cas == "r2") u_plant.tau = 60.0e-12;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    wait_cycles(2);

    // (Icarus has no case on strings)
    if (cas == "preset") begin
        wr(4'd4, 8'd128);
        wr(4'd5, 8'd0); wr(4'd6, 8'd2);     // FINE 512
        start_at(0.8);                       // eps 0.8: REF 0.3 cycle past the lock point
        clear_record();
        wait_cycles(300);
        check(t_lock > 0 && t_lock <= 40, $sformatf("preset, +0.3 cycle: lock after %0d cycles (<= 40)", t_lock));
        check(!lock_lost && !lol_seen, $sformatf("preset: lock held to cycle 300 (lost %0d, lol %0d)", lock_lost, lol_seen));
        $display("info: preset: fine %0d..%0d after lock, peak |e| %0d/256 cycle, eps now %0d/4096", fine_min, fine_max, e_peak, dut.u_pd.eps_prev);
        check(dut.u_pd.eps_prev > 1760 && dut.u_pd.eps_prev < 2336 && !dut.u_pd.half_prev,
              $sformatf("preset: rising edge parked half a period from REF (eps %0d/4096, tap %0d)", dut.u_pd.eps_prev, dut.u_pd.pos_prev));
        // REF steps while locked
        @(negedge clk); #1 u_plant.kick = 0.3;
        e_peak = 0;
        wait_cycles(40);
        e_after = $abs(dut.u_pd.e);
        check(e_after < 32, $sformatf("+0.3 cycle REF step: |e| %0d/256 after 40 cycles (< 32), peak %0d", e_after, e_peak));
        wait_cycles(110);
        @(negedge clk); #1 u_plant.kick = -0.3;
        e_peak = 0;
        wait_cycles(40);
        e_after = $abs(dut.u_pd.e);
        check(e_after < 32, $sformatf("-0.3 cycle REF step: |e| %0d/256 after 40 cycles (< 32), peak %0d", e_after, e_peak));
        wait_cycles(110);
        check(!lock_lost && !lol_seen, $sformatf("preset: lock held through both steps (lost %0d, lol %0d)", lock_lost, lol_seen));
    end else if (cas == "r2") begin
        wr(4'd7, 8'h27); wr(4'd8, 8'h01);   // NORM 295 = round(4096 * 60 / 833.3)
        wait_cycles(70);                     // eps table rebuilt (62 cycles at most)
        wr(4'd4, 8'd128);
        wr(4'd5, 8'd0); wr(4'd6, 8'd2);
        start_at(0.8);
        clear_record();
        wait_cycles(1000);
        check(t_lock > 0, $sformatf("r2, tau/T 0.072: lock shown after %0d cycles", t_lock));
        check(!lock_lost && !lol_seen, $sformatf("r2: lock held for 1000 cycles (lost %0d, lol %0d)", lock_lost, lol_seen));
        check(edge_codes() >= 2, $sformatf("r2: limit cycle across TDC steps: %0d edge codes visited in lock, peak |e| %0d/256", edge_codes(), e_peak));
    end else if (cas == "r3" || cas == "r3b") begin
        wr(4'd9, 8'd205);                    // STEP seed: the nominal band step in fine LSBs
        wr(4'd4, 8'd128);
        wr(4'd5, 8'd0); wr(4'd6, 8'd2);
        start_at(0.8);
        clear_record();
        wait_cycles(100);
        check(t_lock > 0, $sformatf("%s: lock before the ramp after %0d cycles", cas, t_lock));
        // 0.3 fine LSB a cycle: 3e-5 of f a cycle, 6000 cycles down, 6000 back
        for (int k = 0; k < 6000; k++) begin @(negedge clk); #1 u_plant.drift -= 3.0e-5; end
        for (int k = 0; k < 6000; k++) begin @(negedge clk); #1 u_plant.drift += 3.0e-5; end
        wait_cycles(500);
        $display("info: %s: %0d band steps, band now %0d, learned steps %0d %0d %0d %0d", cas,
                 n_steps, band, dut.u_coarse.step_q[2], dut.u_coarse.step_q[3],
                 dut.u_coarse.step_q[4], dut.u_coarse.step_q[5]);
        check(n_steps >= 10, $sformatf("%s: the ramp made the band track (%0d steps)", cas, n_steps));
        check(fine_min >= 256 && fine_max <= 767,
              $sformatf("%s: fine kept in 256..767 (%0d..%0d)", cas, fine_min, fine_max));
        check(n_hunt == 0, $sformatf("%s: no hunting (%0d reversals within 256 cycles)", cas, n_hunt));
        check(!lock_lost && !lol_seen,
              $sformatf("%s: lock held through the ramp (lost %0d, lol %0d, peak |e| %0d/256)", cas, lock_lost, lol_seen, e_peak));
    end else begin
      check(1'b0, {"unknown case ", cas});
    end
    $display("loop %s: %0d passed, %0d failed", cas, n_pass, n_fail);
    $finish;
  end

endmodule
