// tb_units: unit cases of the loop logic.
//   - FCW refused outside 12..24 (err set; FCW, band, fine, state unchanged),
//     accepted inside (err cleared); the kp table at FCW 12 and 24
//   - tdc_decode on known words: rising, falling, both (either first), none,
//     bubbles
//   - phase_det: a fast DCO drives e down, a slow one up; init parks e at
//     128 - eps
//   - pi_filter: saturation at 1023 and 0 with no wind-up
// Prints one PASS or FAIL line a check and a count.
`timescale 1ns / 1ps
module tb_units;
  import pll_pkg::*;

  int n_pass = 0, n_fail = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS: %s", what); end
    else    begin n_fail++; $display("FAIL: %s", what); end
  endtask

  // ---------------- clock and reset ------------------------------------------
  logic clk = 1'b0, rst_n = 1'b0;
  always #10 clk = ~clk;   // REF 50 MHz

  // ---------------- the top, for the register cases ---------------------------
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic [7:0]  reg_rdata;
  logic [31:0] tdc_r = 32'h0000_07ff;   // rising edge at 11 stages
  logic [7:0]  cnt_r = 8'd0;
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

  // the counter advances FCW edges a cycle: the loop sees no frequency error
  always @(negedge clk) cnt_r <= cnt_r + 8'(dut.fcw);

  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(negedge clk);
    reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic rd(input logic [3:0] a, output logic [7:0] d);
    @(negedge clk);
    reg_addr = a;
    #1 d = reg_rdata;
  endtask

  // ---------------- tdc_decode alone ---------------------------------------------
  logic [31:0] word;
  logic [4:0]  p_r, p_f;
  logic        r_ok, f_ok;
  tdc_decode u_dec (.tdc_r(word), .pos_rise(p_r), .rise_ok(r_ok), .pos_fall(p_f), .fall_ok(f_ok));

  task automatic dec(input logic [31:0] w, input bit er, input int pr, input bit ef, input int pf,
                     input string what);
    word = w;
    #1;
    check(r_ok == er && (!er || p_r == 5'(pr)) && f_ok == ef && (!ef || p_f == 5'(pf)),
          $sformatf("tdc_decode %s: rise %0d/%0d fall %0d/%0d (want %0d/%0d %0d/%0d)",
                    what, r_ok, p_r, f_ok, p_f, er, pr, ef, pf));
  endtask

  // ---------------- phase_det alone --------------------------------------------------
  logic pd_run = 1'b0, pd_init = 1'b0;
  logic [31:0] pd_tdc = 32'h0000_07ff;   // rising edge at 11: eps = 11 * 187 / 16 = 128.6 -> 129
  logic [7:0]  pd_cnt = 8'd0;
  logic [11:0] pd_tau = 12'd187;
  logic signed [EW-1:0] pd_e;
  logic [4:0]           pd_pos_prev;
  logic                 pd_half_prev;
  logic signed [7:0]    pd_dq;
  logic [4:0]           pd_pos;
  logic                 pd_half;
  phase_det u_pd (.clk(clk), .rst_n(rst_n), .run(pd_run), .init(pd_init), .fcw(5'd24),
                  .tau_t(pd_tau), .tdc_r(pd_tdc), .cnt_r(pd_cnt), .e(pd_e), .dq(pd_dq),
                  .pos(pd_pos), .half(pd_half), .pos_prev(pd_pos_prev), .half_prev(pd_half_prev));

  // ---------------- pi_filter alone -----------------------------------------------
  // a steady error: e held, the word adding nothing (dq 0, edge at stage 0)
  logic pi_run = 1'b0, pi_preset = 1'b0;
  logic signed [EW-1:0] pi_e = '0;
  logic [9:0] pi_fine, pi_integ;
  pi_filter u_pi (.clk(clk), .rst_n(rst_n), .fcw(5'd24), .kp_shift(4'd4),
                  .ki_shift(4'd4), .run(pi_run), .preset(pi_preset), .gear2(1'b0),
                  .fine_preset(10'd512), .tau_t(12'd187), .e(pi_e), .dq(8'sd0),
                  .pos(5'd0), .half(1'b0), .pos_prev(5'd0), .half_prev(1'b0), .adj_en(1'b0), .adj_up(1'b0),
                  .adj_amt(10'd0), .fine(pi_fine), .integ(pi_integ));

  logic [7:0] bad [5] = '{8'd11, 8'd25, 8'd0, 8'd255, 8'd44};   // 44: low bits read 12
  logic [7:0] d;
  logic [7:0] band0;
  logic [9:0] fine0;
  logic [2:0] state0;
  int e0, e1, f_before;

  initial begin
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // ======== registers: FCW ====================================================
    // a running loop, so that "loop untouched" means something
    wr(4'd1, 8'b0001_0100);   // start, track enable
    repeat (5) @(posedge clk);
    #1 band0 = band; fine0 = fine; state0 = dut.state;
    check(state0 == ST_TRACK, $sformatf("start enters TRACK (state %0d)", state0));
    begin
      foreach (bad[i]) begin
        wr(4'd0, bad[i]);
        @(posedge clk); #1;
        rd(4'd3, d);
        check(d[3] == 1'b1 && dut.fcw == 5'd24 && dut.state == ST_TRACK &&
              dut.u_pi.kp_mant == 13'd2731,
              $sformatf("FCW %0d refused: err %0d, FCW %0d, state %0d, kp %0d",
                        bad[i], d[3], dut.fcw, dut.state, dut.u_pi.kp_mant));
      end
    end
    // band and fine of the running loop are still its own (no preset, no jump)
    check(band == band0 && (fine > fine0 - 10'd20) && (fine < fine0 + 10'd20),
          $sformatf("band and fine kept through refused writes: %0d %0d (were %0d %0d)",
                    band, fine, band0, fine0));

    // accepted: 12, with the kp table
    wr(4'd0, 8'd12);
    repeat (2) @(posedge clk); #1;
    rd(4'd3, d);
    check(d[3] == 1'b0 && dut.fcw == 5'd12 && d[6:4] == ST_IDLE,
          $sformatf("FCW 12 accepted: err %0d, FCW %0d, state %0d (IDLE 1)", d[3], dut.fcw, d[6:4]));
    check(dut.u_pi.kp_mant == 13'd5461 &&
          (64'(dut.u_pi.kp_mant) << (7 + dut.u_pi.kp_sh)) == 64'd11184128,
          $sformatf("kp at FCW 12: RECIP %0d, kp %0d (want 5461, 11184128)", dut.u_pi.kp_mant,
                    64'(dut.u_pi.kp_mant) << (7 + dut.u_pi.kp_sh)));
    wr(4'd0, 8'd24);
    repeat (2) @(posedge clk); #1;
    check(dut.u_pi.kp_mant == 13'd2731 &&
          (64'(dut.u_pi.kp_mant) << (7 + dut.u_pi.kp_sh)) == 64'd5593088,
          $sformatf("kp at FCW 24: RECIP %0d, kp %0d (want 2731, 5593088)", dut.u_pi.kp_mant,
                    64'(dut.u_pi.kp_mant) << (7 + dut.u_pi.kp_sh)));
    rd(4'd0, d);
    check(d == 8'd24, $sformatf("FCW reads back %0d", d));
    rd(4'd12, d);
    check(d == 8'd0, $sformatf("unmapped address reads %0d", d));
    rd(4'd2, d);
    check(d == 8'h44, $sformatf("GAIN reset value %02h", d));
    rd(4'd7, d); e0 = d; rd(4'd8, d); e0 += 256 * d;
    check(e0 == 187, $sformatf("NORM reset value %0d", e0));

    // ======== tdc_decode ==========================================================
    dec(32'h0000_03ff, 1, 10, 0, 0, "rising at 10");
    dec(32'hffff_ff00, 0, 0, 1, 8, "falling at 8");
    dec(32'h07ff_001f, 1, 5, 1, 16, "rising at 5 then falling at 16");
    dec(32'hfe00_3ff8, 1, 14, 1, 3, "falling at 3 then rising at 14");
    dec(32'hffff_ffff, 0, 0, 0, 0, "none (all ones)");
    dec(32'h0000_0000, 0, 0, 0, 0, "none (all zeros)");
    dec(32'h0000_03ef, 1, 10, 0, 0, "bubble among the ones, rising at 10");
    dec(32'h0001_03ff, 1, 10, 0, 0, "bubble among the zeros, rising at 10");
    dec(32'hffff_ef00, 0, 0, 1, 8, "bubble among the ones, falling at 8");
    dec(32'h7fff_ffff, 1, 31, 0, 0, "rising at 31 (last tap)");

    // ======== phase_det ==========================================================
    // init parks e at 128 - eps
    @(negedge clk); pd_init = 1'b1; pd_cnt = 8'd7;
    @(negedge clk); pd_init = 1'b0; pd_run = 1'b1;
    check(u_pd.e12 == 2048 - 11 * 187 && pd_e == -1,
          $sformatf("phase_det init: e %0d /4096, %0d /256 (want 2048 - 11 * 187, -1)", u_pd.e12, pd_e));
    // fast DCO: 25 edges a cycle at FCW 24
    e0 = u_pd.e12;
    repeat (4) begin pd_cnt = pd_cnt + 8'd25; @(negedge clk); end
    e1 = u_pd.e12;
    check(e1 == e0 - 4 * 4096, $sformatf("fast DCO (dC 25 > FCW 24): e %0d -> %0d /4096 (down 4 cycles)", e0, e1));
    // slow DCO: 23 a cycle, and a falling-edge word (no rising edge in the window)
    e0 = u_pd.e12;
    repeat (4) begin pd_cnt = pd_cnt + 8'd23; @(negedge clk); end
    e1 = u_pd.e12;
    check(e1 == e0 + 4 * 4096, $sformatf("slow DCO (dC 23 < FCW 24): e %0d -> %0d /4096 (up 4 cycles)", e0, e1));
    // fraction moves later by one stage (DCO phase ahead): e falls by tau/T (187 in Q12)
    e0 = u_pd.e12;
    pd_cnt = pd_cnt + 8'd24; pd_tdc = 32'h0000_0fff;   // rising at 12
    @(negedge clk);
    e1 = u_pd.e12;
    check(e1 == e0 - 187, $sformatf("edge one stage further back: e %0d -> %0d /4096 (down 187)", e0, e1));
    // only a falling edge: eps = pos_fall tau/T + 1/2 (11 * 187 + 2048 = 4105)
    e0 = u_pd.e12;
    pd_cnt = pd_cnt + 8'd24; pd_tdc = 32'hffff_f800;   // falling at 11
    @(negedge clk);
    e1 = u_pd.e12;
    check(e1 == e0 - (4105 - 12 * 187), $sformatf("falling-edge fraction: e %0d -> %0d /4096 (eps 2244 -> 4105)", e0, e1));
    // a count wrap (255 -> 23) is a step of 24, not -232
    pd_cnt = 8'd255; @(negedge clk);
    e0 = u_pd.e12;
    pd_cnt = 8'd23; @(negedge clk);
    e1 = u_pd.e12;
    check(e1 == e0, $sformatf("count wrap 255 -> 23 at FCW 24: e %0d -> %0d", e0, e1));
    pd_run = 1'b0;

    // ======== pi_filter saturation ===================================================
    @(negedge clk); pi_preset = 1'b1;
    @(negedge clk); pi_preset = 1'b0; pi_run = 1'b1;
    pi_e = EW'(50 * 256);     // +50 cycles: far past the top rail
    repeat (200) @(negedge clk);
    check(pi_fine == 10'd1023 && pi_integ == 10'd1023 && dut.u_pi.i_q <= 26'(1023 << 16),
          $sformatf("top rail: fine %0d, integrator %0d LSB", pi_fine, pi_integ));
    check(u_pi.i_q == 26'(1023 << 16), $sformatf("integrator held at 1023.0 (raw %0d)", u_pi.i_q));
    pi_e = -EW'(16);           // -1/16 cycle: fine must leave the rail at once
    @(negedge clk);
    f_before = pi_fine;
    @(negedge clk);
    check(f_before < 1023 && pi_integ < 10'd1023,
          $sformatf("no wind-up at 1023: fine %0d, integrator %0d a cycle after the sign change",
                    f_before, pi_integ));
    pi_e = -EW'(50 * 256);
    repeat (200) @(negedge clk);
    check(pi_fine == 10'd0 && u_pi.i_q == 26'd0,
          $sformatf("bottom rail: fine %0d, integrator raw %0d", pi_fine, u_pi.i_q));
    pi_e = EW'(16);
    @(negedge clk);
    f_before = pi_fine;
    @(negedge clk);
    check(f_before > 0 && pi_integ > 10'd0 || u_pi.i_q > 26'd0,
          $sformatf("no wind-up at 0: fine %0d, integrator raw %0d a cycle after the sign change",
                    f_before, u_pi.i_q));

    $display("units: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end

endmodule
