// tb_units: unit cases of the loop logic, each with a known answer.
//   - registers: reset values of every field; FCW refused outside 12..24
//     (err set; FCW, state, band, fine unchanged), accepted in IDLE (only
//     stored); CTRL.clear; a GAIN write and the loop gain that follows it
//   - tdc_decode on known words: rising, falling, both (either first), none,
//     bubbles
//   - udiv: a quotient, a saturated one, a zero denominator
//   - tdc_norm: 8 words with edges at 5, 15 and 26 (T = 21 stages), 40 edges
//     a cycle: NORM = 2^19 x 8 / (8 x 21 x 320) = 78; the same with the duty
//     swapped every other word; words with six edges at 2, 7, 12, 18, 23, 28
//     (T = 10.5 stages: 21 over the two whole periods from the second edge to
//     the last, where one period from the first edge reads 10): NORM =
//     2^19 x 16 / (8 x 21 x 320) = 156 (one period a word would give 163)
//   - phase_det: init parks e at 1/2 - eps; one stage later is -tau/T; the
//     wrapped step across the TDC wrap is +0.1 cycle whether the count took
//     the new edge or not, while the count mode moves e by a cycle on the
//     misread count
//   - pi_filter: saturation at 1023 and 0 with no wind-up
//   - pi_filter with loop_gain: a gear change (1x -> 1.5x and back) with the
//     word held (pos 4, e = 1/2 - 4 x 197/4096 = 0.308 cycle, KF 131, FCW 24)
//     moves fine once, by the change of g Kp e (+-5 LSB), and between the
//     integrator's ramp of 0.3 to 0.7 LSB a cycle: no step against the change
//   - coarse_loop: the learned steps seeded from s_b = 60 at band 56, KF 131;
//     a step down from band 128 and back up from 127 (every region at 100
//     LSB): both take region 3's step (band 127's) in the right direction,
//     and each settled change (12 LSB more, then 8 more) is learned into
//     region 3 alone
//   - lock_det: lock window max(1/8 cycle, 3 tau/T) up to 7/32, loss after 4 cycles
//   - CTRL: start wins over pd written in the same byte
//   - code lines: every band n (0..255) switches exactly n bank units on and
//     every fine m (0..1023) sets exactly m LSB (63 cells of 16 and 4 bits),
//     a step up only adds (one unit, or cells); known lines at a few codes
//     and at reset (band 128, fine 512)
// Prints one PASS or FAIL line a check and a count.
`timescale 1ns / 1ps
module tb_units;
  import pll_pkg::*;
  import dco_units::*;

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
  logic [14:0] bank_rb, bank_cb;
  logic [6:0]  dac_fr, dac_fc;
  logic [3:0]  dac_fl;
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
    .bank_rb  (bank_rb),
    .bank_cb  (bank_cb),
    .dac_fr   (dac_fr),
    .dac_fc   (dac_fc),
    .dac_fl   (dac_fl),
    .pd       (pd),
    .lock     (lock),
    .lol      (lol)
  );

  // register write: driven after REF rises, sampled at the falling edge
  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(posedge clk);
    #2 reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    @(posedge clk);
    #2 reg_we = 1'b0;
  endtask

  task automatic rd(input logic [3:0] a, output logic [7:0] d);
    @(posedge clk);
    #2 reg_addr = a;
    #5 d = reg_rdata;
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

  // ---------------- udiv alone -----------------------------------------------------
  logic        dv_go = 1'b0;
  logic [23:0] dv_num = '0;
  logic [15:0] dv_den = '0;
  logic [15:0] dv_quo;
  logic        dv_busy, dv_done;
  udiv #(.NW(24), .DW(16), .QW(16)) u_div (.clk(clk), .rst_n(rst_n), .go(dv_go), .num(dv_num),
                                           .den(dv_den), .quo(dv_quo), .busy(dv_busy), .done(dv_done));

  task automatic divide(input int n, input int d, input int want, input string what);
    @(posedge clk);
    #2 dv_go = 1'b1; dv_num = 24'(n); dv_den = 16'(d);
    @(posedge clk);
    #2 dv_go = 1'b0;
    while (!dv_done) @(posedge clk);
    check(dv_quo == 16'(want), $sformatf("udiv %s: %0d / %0d = %0d (want %0d)", what, n, d, dv_quo, want));
  endtask

  // ---------------- tdc_norm alone ---------------------------------------------------
  logic        nm_clr = 1'b0, nm_acc = 1'b0;
  logic [31:0] nm_word = '0;
  logic [15:0] nm_meas, nm_tau_norm;
  logic        nm_we, nm_busy;
  logic [11:0] nm_tau;
  logic [15:0] nm_got;
  logic        nm_seen;
  assign nm_tau_norm = 16'd131;
  tdc_norm u_norm (.clk(clk), .rst_n(rst_n), .clr(nm_clr), .acc(nm_acc), .tdc_r(nm_word), .dc(8'd40),
                   .fcw(5'd24), .norm(nm_tau_norm), .norm_meas(nm_meas), .norm_meas_we(nm_we),
                   .busy(nm_busy), .tau_t(nm_tau));
  always @(negedge clk) if (nm_we) begin nm_got = nm_meas; nm_seen = 1'b1; end

  // ---------------- phase_det alone --------------------------------------------
  logic pd_run = 1'b0, pd_init = 1'b0, pd_wrap = 1'b0;
  logic [31:0] pd_tdc = 32'h0000_03ff;   // rising edge at 10: eps = 10 x 197 = 1970
  logic [7:0]  pd_cnt = 8'd0;
  logic [11:0] pd_tau;
  logic [4:0]  pd_pos_q;
  logic        pd_half_q, pd_run_q, pd_init_q;
  logic signed [3:0] pd_d_q;
  logic [7:0]  pd_dc;
  logic [16:0] pd_eps;
  logic signed [EW-1:0] pd_e;
  assign pd_tau = 12'd197;
  phase_det u_pd (.clk(clk), .rst_n(rst_n), .run(pd_run), .init(pd_init), .wrap(pd_wrap), .fcw(5'd24),
                  .tau_t(pd_tau), .tdc_r(pd_tdc), .cnt_r(pd_cnt), .pos_q(pd_pos_q), .half_q(pd_half_q),
                  .d_q(pd_d_q), .run_q(pd_run_q), .init_q(pd_init_q), .dc(pd_dc), .eps_cq(pd_eps), .e(pd_e));

  // a word with its first rising edge at stage p (taps 0..p-1 high, then low)
  function automatic logic [31:0] rise_at(input int p);
    rise_at = (32'd1 << p) - 32'd1;
  endfunction

  // one REF cycle of the phase detector: the word (count step, edge), then
  // two edges so that e (a word late) shows it
  task automatic pd_word(input int dcount, input int p);
    @(posedge clk);
    #2 pd_cnt = pd_cnt + 8'(dcount); pd_tdc = rise_at(p);
    @(negedge clk);
    #1;
  endtask

  // ---------------- pi_filter alone -----------------------------------------------
  // Kp = 8538 / 256 = 33.4 LSB a cycle (KF 131, FCW 24), tau/T 197/4096
  localparam int KP  = 8538;
  localparam int K1  = KP * 16;
  localparam int K3  = (KP * 197) / 256;
  logic pi_run = 1'b0, pi_init = 1'b0, pi_preset = 1'b0;
  logic signed [3:0] pi_d = 4'sd0;
  logic [9:0] pi_fine, pi_integ;
  pi_filter u_pi (.clk(clk), .rst_n(rst_n), .run(pi_run), .init(pi_init), .preset(pi_preset),
                  .fine_preset(10'd512), .set_fine(1'b0), .fine_set(10'd0), .set_integ(1'b0),
                  .integ_set(10'd0), .gear_q(1'b0), .gear_n(1'b0), .gkh_n(20'(K1 / 2)), .k1(20'(K1)), .k1x3(22'(3 * K1)), .gk1(21'(K1)),
                  .ngk1(-24'(K1)), .ngk1x3(-24'(3 * K1)), .gkh(20'(K1 / 2)), .ngkh(-24'(K1 / 2)),
                  .ngk3(-24'(K3)), .ngk3x3(-24'(3 * K3)), .pos(5'd0), .half(1'b0), .d_use(pi_d),
                  .adj_en(1'b0), .adj_up(1'b0), .adj_amt(9'd0), .fine(pi_fine), .dac_fr(), .dac_fc(),
                  .dac_fl(), .integ(pi_integ));

  // ---------------- pi_filter with loop_gain: the gear change -----------------------
  logic        lg_gear = 1'b0, pg_run = 1'b0, pg_init = 1'b0, pg_preset = 1'b0;
  logic        lg_ok, lg_gq, lg_gn;
  logic [19:0] lg_k1, lg_gkh, lg_gkhn;
  logic [21:0] lg_k1x3;
  logic [20:0] lg_gk1;
  logic signed [23:0] lg_ngk1, lg_ngk1x3, lg_ngkh, lg_ngk3, lg_ngk3x3;
  logic [9:0]  pg_fine, pg_integ;
  loop_gain u_lg (.clk(clk), .rst_n(rst_n), .kf(8'd131), .fcw(5'd24), .tau_t(12'd197), .gear(lg_gear),
                  .kp_ok(lg_ok), .gear_q(lg_gq), .gear_n(lg_gn), .gkh_n(lg_gkhn), .k1(lg_k1), .k1x3(lg_k1x3),
                  .gk1(lg_gk1), .ngk1(lg_ngk1), .ngk1x3(lg_ngk1x3), .gkh(lg_gkh), .ngkh(lg_ngkh),
                  .ngk3(lg_ngk3), .ngk3x3(lg_ngk3x3));
  pi_filter u_pg (.clk(clk), .rst_n(rst_n), .run(pg_run), .init(pg_init), .preset(pg_preset),
                  .fine_preset(10'd400), .set_fine(1'b0), .fine_set(10'd0), .set_integ(1'b0),
                  .integ_set(10'd0), .gear_q(lg_gq), .gear_n(lg_gn), .gkh_n(lg_gkhn), .k1(lg_k1),
                  .k1x3(lg_k1x3), .gk1(lg_gk1), .ngk1(lg_ngk1), .ngk1x3(lg_ngk1x3), .gkh(lg_gkh),
                  .ngkh(lg_ngkh), .ngk3(lg_ngk3), .ngk3x3(lg_ngk3x3), .pos(5'd4), .half(1'b0),
                  .d_use(4'sd0), .adj_en(1'b0), .adj_up(1'b0), .adj_amt(9'd0), .fine(pg_fine),
                  .dac_fr(), .dac_fc(), .dac_fl(), .integ(pg_integ));

  // sets loop_gain's gear to g, then the smallest and largest step of pg_fine over the
  // 10 REF cycles that follow (f_prev: the code before; left at the last code)
  task automatic gear_steps(input bit g, inout int f_prev, output int dmin, output int dmax);
    dmin = 99; dmax = -99;
    lg_gear = g;
    repeat (10) begin
      @(posedge clk); #2;
      if (int'(pg_fine) - f_prev < dmin) dmin = int'(pg_fine) - f_prev;
      if (int'(pg_fine) - f_prev > dmax) dmax = int'(pg_fine) - f_prev;
      f_prev = pg_fine;
    end
  endtask

  // ---------------- coarse_loop alone ----------------------------------------------
  logic       cl_seed = 1'b0;
  logic [7:0] cl_band;
  logic       cl_adj_en, cl_adj_up;
  logic [8:0] cl_adj_amt;
  coarse_loop u_cl (.clk(clk), .rst_n(rst_n), .preset(1'b0), .band_preset(8'd0), .set_band(1'b0),
                    .band_set(8'd0), .run(1'b0), .track(1'b0), .integ(10'd512), .step_wr(1'b0),
                    .step_seed(9'd0), .seed_go(cl_seed), .seed_step(9'd60), .seed_band(8'd56),
                    .kf(8'd131), .band(cl_band), .bank_rb(), .bank_cb(), .adj_en(cl_adj_en), .adj_up(cl_adj_up),
                    .adj_amt(cl_adj_amt), .boost());

  // ---------------- coarse_loop tracking alone ----------------------------------------
  logic       ct_preset = 1'b0, ct_wr = 1'b0, ct_run = 1'b0, ct_track = 1'b0;
  logic [9:0] ct_integ = 10'd512;
  logic [7:0] ct_band;
  logic [14:0] ct_rb, ct_cb;
  logic       ct_adj_en, ct_adj_up;
  logic [8:0] ct_adj_amt;
  coarse_loop u_ct (.clk(clk), .rst_n(rst_n), .preset(ct_preset), .band_preset(8'd128), .set_band(1'b0),
                    .band_set(8'd0), .run(ct_run), .track(ct_track), .integ(ct_integ), .step_wr(ct_wr),
                    .step_seed(9'd100), .seed_go(1'b0), .seed_step(9'd0), .seed_band(8'd0),
                    .kf(8'd131), .band(ct_band), .bank_rb(ct_rb), .bank_cb(ct_cb), .adj_en(ct_adj_en),
                    .adj_up(ct_adj_up), .adj_amt(ct_adj_amt), .boost());

  // integrator at i0 until the step, i1 from the step edge, i2 after 10 more cycles;
  // returns the step's direction and amount (amt -1: no step within 8 cycles)
  task automatic ct_step(input int i0, input int i1, input int i2, output bit up, output int amt);
    amt = -1; up = 1'b0;
    @(posedge clk); #2 ct_integ = 10'(i0);
    for (int k = 0; k < 8; k++) begin
      @(posedge clk); #2;
      if (ct_adj_en) begin up = ct_adj_up; amt = int'(ct_adj_amt); break; end
    end
    ct_integ = 10'(i1);
    repeat (10) @(posedge clk);
    #2 ct_integ = 10'(i2);
    repeat (70) @(posedge clk);
  endtask

  function automatic bit ct_others_at(input int v);
    ct_others_at = 1'b1;
    for (int r = 0; r < 8; r++) if (r != 3 && u_ct.step_q[r] != 9'(v)) ct_others_at = 1'b0;
  endfunction

  // ---------------- lock_det alone ---------------------------------------------------
  logic        ld_ok = 1'b0, ld_restart = 1'b0;
  logic signed [EW-1:0] ld_e = '0;
  logic [11:0] ld_tau = 12'd197;
  logic        ld_lock, ld_lol, ld_ev;
  lock_det u_ld (.clk(clk), .rst_n(rst_n), .e_ok(ld_ok), .restart(ld_restart), .clear(1'b0), .e(ld_e),
                 .tau_t(ld_tau), .fine(10'd512), .lock(ld_lock), .lol(ld_lol), .lol_ev(ld_ev));

  // e held for n falling edges
  task automatic ld_run(input int e_q12, input int n);
    ld_e = EW'(e_q12);
    repeat (n) @(negedge clk);
    #1;
  endtask

  logic [7:0] bad [5] = '{8'd11, 8'd25, 8'd0, 8'd255, 8'd44};   // 44: low bits read 12
  logic [7:0] d, d2;
  int e0, e1, f_before, want;

  initial begin
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // ======== registers: reset values ==================================================
    rd(4'd0, d);  check(d == 8'd24,  $sformatf("reset FCW %0d (24)", d));
    rd(4'd1, d);  check(d == 8'h05,  $sformatf("reset CTRL %02h (pd 1, track 1: 05)", d));
    rd(4'd2, d);  check(d == 8'd131, $sformatf("reset GAIN %0d (131)", d));
    rd(4'd3, d);  check(d == {ST_IDLE, 4'b0000}, $sformatf("after reset STATUS %02h (IDLE, no flag: 10)", d));
    rd(4'd4, d);  check(d == 8'd128, $sformatf("reset BAND %0d (128)", d));
    rd(4'd5, d); rd(4'd6, d2);
    check({d2[1:0], d} == 10'd512, $sformatf("reset FINE %0d (512)", {d2[1:0], d}));
    rd(4'd7, d); rd(4'd8, d2);
    check({d2, d} == 16'd131, $sformatf("reset NORM %0d (131)", {d2, d}));
    rd(4'd9, d); rd(4'd10, d2);
    check({d2[0], d} == 9'd60, $sformatf("reset STEP %0d (60)", {d2[0], d}));
    rd(4'd12, d); check(d == 8'd0, $sformatf("unmapped address reads %0d", d));
    check(pd && dut.state == ST_IDLE, $sformatf("out of reset in IDLE with pd high (pd %0d, state %0d)", pd, dut.state));
    // band 128: rows 0..7 on, no column; fine 512: DAC rows 0..3
    check(bank_rb == 15'h7f00 && bank_cb == 15'h7fff && dac_fr == 7'h0f && dac_fc == 7'h00 && dac_fl == 4'h0,
          $sformatf("reset lines: rb %h cb %h fr %h fc %h fl %h (want 7f00 7fff 0f 00 0)",
                    bank_rb, bank_cb, dac_fr, dac_fc, dac_fl));

    // ======== FCW refused and accepted ====================================================
    foreach (bad[i]) begin
      wr(4'd0, bad[i]);
      rd(4'd3, d);
      check(d[3] == 1'b1 && dut.fcw == 5'd24 && d[7:4] == ST_IDLE && band == 8'd128 && fine == 10'd512,
            $sformatf("FCW %0d refused: err %0d, FCW %0d, state %0d, band %0d, fine %0d", bad[i], d[3], dut.fcw,
                      d[7:4], band, fine));
    end
    wr(4'd1, 8'b0010_0101);   // clear (pd and track kept)
    rd(4'd3, d);
    check(d[3] == 1'b0, $sformatf("CTRL.clear clears err (%0d)", d[3]));
    wr(4'd0, 8'd12);
    repeat (3) @(posedge clk);
    rd(4'd3, d);
    check(d[3] == 1'b0 && dut.fcw == 5'd12 && d[7:4] == ST_IDLE,
          $sformatf("FCW 12 accepted in IDLE, only stored: err %0d, FCW %0d, state %0d", d[3], dut.fcw, d[7:4]));
    // the loop gain follows KF and FCW: 26843546 / (KF FCW)
    wr(4'd2, 8'd100);
    repeat (40) @(posedge clk);   // the FCW's division, then KF's: 16 cycles each
    rd(4'd2, d);
    check(d == 8'd100 && dut.u_gain.kp == 16'(26843546 / (100 * 12)),
          $sformatf("GAIN 100 at FCW 12: reads %0d, kp %0d (want %0d, Kp = 0.10 x 2^20 / (KF FCW) in Q8.8)",
                    d, dut.u_gain.kp, 26843546 / (100 * 12)));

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

    // ======== udiv ================================================================
    divide(1000, 7, 142, "quotient");
    divide(16777215, 100, 16'hffff, "overflow saturates");   // 167772 > 65535
    divide(5000000, 77, 64935, "16-bit quotient");
    divide(100, 0, 16'hffff, "zero denominator saturates");

    // ======== tdc_norm =============================================================
    nm_seen = 1'b0;
    @(posedge clk); #2 nm_clr = 1'b1;
    @(posedge clk); #2 nm_clr = 1'b0; nm_acc = 1'b1;
    for (int k = 0; k < 8; k++) begin
      // ones 0..4, zeros 5..14, ones 15..25, zeros 26..31: edges 5, 15, 26
      nm_word = 32'h03ff_801f;
      @(posedge clk); #2;
    end
    nm_acc = 1'b0;
    repeat (30) @(posedge clk);
    check(nm_seen && nm_got == 16'd78,
          $sformatf("tdc_norm: T = 21 stages, 40 edges a cycle: NORM %0d (want 78 = 2^22 / (21 x 320))", nm_got));
    nm_seen = 1'b0;
    @(posedge clk); #2 nm_clr = 1'b1;
    @(posedge clk); #2 nm_clr = 1'b0; nm_acc = 1'b1;
    for (int k = 0; k < 8; k++) begin
      // duty swapped every other word: high 5 / low 10 / high 11, then low 5 / high 10 / low 11
      nm_word = k[0] ? ~32'h03ff_801f : 32'h03ff_801f;
      @(posedge clk); #2;
    end
    nm_acc = 1'b0;
    repeat (30) @(posedge clk);
    check(nm_seen && nm_got == 16'd78,
          $sformatf("tdc_norm: the same period with the duty swapped every word: NORM %0d (want 78)", nm_got));
    nm_seen = 1'b0;
    @(posedge clk); #2 nm_clr = 1'b1;
    @(posedge clk); #2 nm_clr = 1'b0; nm_acc = 1'b1;
    for (int k = 0; k < 8; k++) begin
      // ones 0..1, 7..11, 18..22, 28..31: edges 2, 7, 12, 18, 23, 28 (T = 10.5 stages)
      nm_word = 32'hf07c_0f83;
      @(posedge clk); #2;
    end
    nm_acc = 1'b0;
    repeat (30) @(posedge clk);
    check(nm_seen && nm_got == 16'd156,
          $sformatf("tdc_norm: six edges a word, T = 10.5 stages: NORM %0d (want 156 = 2^23 / (168 x 320); one period a word: 163)",
                    nm_got));

    // ======== phase_det =============================================================
    // init parks e at 1/2 - eps: rising at 10, eps = 1970
    @(posedge clk); #2 pd_init = 1'b1; pd_tdc = rise_at(10); pd_wrap = 1'b1;
    @(negedge clk); #2 pd_init = 1'b0; pd_run = 1'b1;
    pd_word(24, 10);
    pd_word(24, 10);
    check(pd_e == 2048 - 1970, $sformatf("phase_det init: e %0d/4096 (want 2048 - 10 x 197 = 78)", pd_e));
    // the DCO a stage ahead: e down by tau/T
    e0 = pd_e;
    pd_word(24, 11); pd_word(24, 11);
    check(pd_e == e0 - 197, $sformatf("edge one stage further back: e %0d -> %0d (down 197)", e0, pd_e));
    // across the wrap, TRACK: eps 0.94 (pos 20: 3940) -> 0.05 (pos 1: 197), a step of +0.11 cycle;
    // the count took the new edge (25) or not (24): e moves by -(197 - 3940 + 4096) = -353 either way
    for (int c = 25; c >= 24; c--) begin
      pd_word(24, 20); pd_word(24, 20);
      e0 = pd_e;
      pd_word(c, 1); pd_word(24, 1);
      check(pd_e == e0 - 353, $sformatf("TRACK, wrapped step across the TDC wrap, count step %0d: e %0d -> %0d (down 353)",
                                        c, e0, pd_e));
      // back to the lock point region for the next run
      pd_word(24, 10); pd_word(24, 10);
    end
    // count mode (ACQUIRE): the misread count (24) moves e by a cycle less the fraction
    pd_wrap = 1'b0;
    pd_word(24, 20); pd_word(24, 20);
    e0 = pd_e;
    pd_word(24, 1); pd_word(24, 1);
    check(pd_e == e0 + 3940 - 197, $sformatf("count mode, the same step with the count misread: e %0d -> %0d (up 3743: a cycle off)",
                                          e0, pd_e));
    pd_word(25, 20); pd_word(24, 20);
    e0 = pd_e;
    pd_word(25, 1); pd_word(24, 1);
    check(pd_e == e0 - 353, $sformatf("count mode, the count right: e %0d -> %0d (down 353)", e0, pd_e));
    pd_run = 1'b0;

    // ======== pi_filter saturation ===================================================
    @(posedge clk); #2 pi_preset = 1'b1;
    @(posedge clk); #2 pi_preset = 1'b0; pi_run = 1'b1; pi_init = 1'b1;
    @(posedge clk); #2 pi_init = 1'b0; pi_d = -4'sd8;     // N falls 8 cycles a word: e = 1/2 - N climbs
    repeat (6) @(posedge clk);
    #2 pi_d = 4'sd0;                                       // e held at +48.5 cycles: far past the top rail
    repeat (200) @(posedge clk);
    check(pi_fine == 10'd1023 && pi_integ == 10'd1023 && u_pi.i_q == 22'(1023 << 12),
          $sformatf("top rail: fine %0d, integrator %0d LSB (raw %0d)", pi_fine, pi_integ, u_pi.i_q));
    #2 pi_d = 4'sd7;                                       // N back past +1/2: e turns negative
    repeat (7) @(posedge clk);
    #2 pi_d = 4'sd0;
    @(posedge clk); @(posedge clk);
    check(pi_fine < 10'd1023 && pi_integ < 10'd1023,
          $sformatf("no wind-up at 1023: fine %0d, integrator %0d right after e turned negative", pi_fine, pi_integ));
    #2 pi_d = 4'sd7;                                       // e far negative
    repeat (6) @(posedge clk);
    #2 pi_d = 4'sd0;
    repeat (200) @(posedge clk);
    check(pi_fine == 10'd0 && u_pi.i_q == 22'd0, $sformatf("bottom rail: fine %0d, integrator raw %0d", pi_fine, u_pi.i_q));
    #2 pi_d = -4'sd8;
    repeat (7) @(posedge clk);
    #2 pi_d = 4'sd0;
    @(posedge clk); @(posedge clk);
    check(pi_fine > 10'd0 && u_pi.i_q > 22'd0,
          $sformatf("no wind-up at 0: fine %0d, integrator raw %0d right after e turned positive", pi_fine, u_pi.i_q));
    pi_run = 1'b0;

    // ======== pi_filter with loop_gain: the gear change ===============================
    begin
      int f_prev, dmin_on, dmax_on, dmin_off, dmax_off;
      wait (lg_ok);
      @(posedge clk); #2 pg_preset = 1'b1;
      @(posedge clk); #2 pg_preset = 1'b0; pg_run = 1'b1; pg_init = 1'b1;
      @(posedge clk); #2 pg_init = 1'b0;
      repeat (8) @(posedge clk);
      f_prev = pg_fine;
      #2 gear_steps(1'b1, f_prev, dmin_on, dmax_on);
      gear_steps(1'b0, f_prev, dmin_off, dmax_off);
      pg_run = 1'b0;
      check(dmin_on >= 0 && dmax_on >= 4 && dmax_on <= 7,
            $sformatf("gear 1x -> 1.5x, word held: fine steps %0d .. %0d LSB a cycle (want 0 .. 7, one of 4 .. 7)",
                      dmin_on, dmax_on));
      check(dmax_off <= 1 && dmin_off <= -4 && dmin_off >= -7,
            $sformatf("gear 1.5x -> 1x, word held: fine steps %0d .. %0d LSB a cycle (want -7 .. 1, one of -7 .. -4)",
                      dmin_off, dmax_off));
    end

    // ======== coarse_loop: seeding =====================================================
    // s_r = s_b 2^20 / (2^20 + (c_r - b) s_b KF), c_r = 32 r + 16, s_b 60, b 56, KF 131
    @(posedge clk); #2 cl_seed = 1'b1;
    @(posedge clk); #2 cl_seed = 1'b0;
    repeat (250) @(posedge clk);
    for (int r = 0; r < 8; r++) begin
      want = (r == 1) ? 60 : (60 * 1048576) / (1048576 + (32 * r + 16 - 56) * 60 * 131);
      if (want > 511) want = 511;
      check(u_cl.step_q[r] == 9'(want),
            $sformatf("seeded step of region %0d: %0d (want %0d)", r, u_cl.step_q[r], want));
    end

    // ======== coarse_loop: band steps and their learning ===============================
    begin
      bit up;
      int amt;
      @(posedge clk); #2 ct_preset = 1'b1; ct_wr = 1'b1;
      @(posedge clk); #2 ct_preset = 1'b0; ct_wr = 1'b0; ct_run = 1'b1; ct_track = 1'b1;
      // integrator above 716: band 128 -> 127, integrator -= step of region 3;
      // it then settles 12 LSB lower: the step was 12 LSB short
      ct_step(800, 700, 688, up, amt);
      check(!up && amt == 100 && ct_band == 8'd127,
            $sformatf("coarse step down from 128: up %0d, amount %0d, band %0d (want 0, 100, 127)", up, amt, ct_band));
      check(u_ct.step_q[3] == 9'd112 && ct_others_at(100),
            $sformatf("step down learned into region 3: %0d (want 112), other regions %0d..%0d (want 100)",
                      u_ct.step_q[3], u_ct.step_q[0], u_ct.step_q[7]));
      // integrator below 307: band 127 -> 128, integrator += region 3's 112;
      // it then settles 8 LSB higher: the step was 8 LSB short
      ct_step(200, 312, 320, up, amt);
      check(up && amt == 112 && ct_band == 8'd128,
            $sformatf("coarse step up from 127: up %0d, amount %0d, band %0d (want 1, 112, 128)", up, amt, ct_band));
      check(u_ct.step_q[3] == 9'd120 && ct_others_at(100),
            $sformatf("step up learned into region 3: %0d (want 120), region 4 %0d (want 100)",
                      u_ct.step_q[3], u_ct.step_q[4]));
      check({ct_rb, ct_cb} == bank_lines(ct_band),
            $sformatf("coarse_loop's bank lines are band %0d's decode (rb %h cb %h)", ct_band, ct_rb, ct_cb));
      ct_run = 1'b0; ct_track = 1'b0;
    end

    // ======== lock_det ================================================================
    @(posedge clk); #2 ld_ok = 1'b1; ld_tau = 12'd150; ld_e = EW'(520);   // 3 tau/T = 450 < 512: window 1/8 cycle
    ld_run(520, 20);
    check(!ld_lock, "lock_det: tau/T 0.037: |e| 520 is outside the 1/8-cycle window");
    ld_run(500, 15);
    check(!ld_lock, "lock_det: no lock after 15 cycles inside 1/8 cycle");
    ld_run(500, 1);
    check(ld_lock, "lock_det: lock after 16 cycles with |e| 500 < 512");
    ld_run(1100, 3);
    check(ld_lock && !ld_lol, "lock_det: 3 cycles past 1/4 cycle keep lock");
    ld_run(1100, 1);
    check(!ld_lock && ld_lol, "lock_det: the 4th cycle past 1/4 cycle raises lol and drops lock");
    @(posedge clk); #2 ld_restart = 1'b1; ld_tau = 12'd260; ld_e = EW'(760);  // tau/T 0.0635 (ss_hot): window 780
    @(posedge clk); #2 ld_restart = 1'b0;
    ld_run(760, 16);
    check(ld_lock, "lock_det: at tau/T 0.0635 the window is 3 tau/T: lock with |e| 760 for 16 cycles");
    @(posedge clk); #2 ld_restart = 1'b1; ld_tau = 12'd320; ld_e = EW'(900);  // 3 tau/T = 960: held at 896
    @(posedge clk); #2 ld_restart = 1'b0;
    ld_run(900, 20);
    check(!ld_lock, "lock_det: the window stops at 7/32 cycle: no lock with |e| 900");
    ld_run(880, 16);
    check(ld_lock, "lock_det: lock with |e| 880 inside 7/32 cycle");
    check(ld_lol, "lock_det: the sticky lol stands until CTRL.clear");

    // ======== start wins over pd in the same write ======================================
    wr(4'd1, 8'b0001_0101);   // start, track, pd
    repeat (2) @(posedge clk);
    rd(4'd1, d);
    check(!pd && d[0] == 1'b0 && dut.state == ST_TRACK,
          $sformatf("start with pd set in the same write: pd %0d, CTRL.pd %0d, state %0d (TRACK 7)", pd, d[0], dut.state));

    // ======== code lines ===============================================================
    begin
      logic [254:0] u, u_prev;
      logic [62:0]  cc, cc_prev;
      logic [29:0]  bl;
      logic [17:0]  dl;
      int n_cnt, n_mono, m_cnt, m_mono;
      n_cnt = 0; n_mono = 0; m_cnt = 0; m_mono = 0; u_prev = '0; cc_prev = '0;
      for (int n = 0; n < 256; n++) begin
        bl = bank_lines(8'(n));
        u  = bank_on(bl[29:15], bl[14:0]);
        if ($countones(u) != n) n_cnt++;
        if (n > 0 && ((u_prev & ~u) != '0 || $countones(u ^ u_prev) != 1)) n_mono++;
        u_prev = u;
      end
      check(n_cnt == 0, $sformatf("bank lines: band n switches exactly n units on, n = 0..255 (%0d bands off)", n_cnt));
      check(n_mono == 0, $sformatf("bank lines: each band step adds one unit and keeps the rest (%0d steps off)", n_mono));
      for (int m = 0; m < 1024; m++) begin
        dl = dac_lines(10'(m));
        cc = dac_on(dl[17:11], dl[10:4]);
        if (dac_lsb(dl[17:11], dl[10:4], dl[3:0]) != m) m_cnt++;
        if (m > 0 && (cc_prev & ~cc) != '0) m_mono++;
        cc_prev = cc;
      end
      check(m_cnt == 0, $sformatf("DAC lines: fine m sets exactly m LSB, m = 0..1023 (%0d codes off)", m_cnt));
      check(m_mono == 0, $sformatf("DAC lines: no cell turns off as fine rises (%0d steps off)", m_mono));
      bl = bank_lines(8'd0);
      check(bl == '1, $sformatf("band 0: every rb and cb high (%h)", bl));
      bl = bank_lines(8'd255);
      check(bl == '0, $sformatf("band 255: every rb and cb low (%h)", bl));
      bl = bank_lines(8'h5a);   // R 5, C 10
      check(bl == {15'h7fe0, 15'h7c00}, $sformatf("band 0x5a: rb %h cb %h (want 7fe0 7c00)", bl[29:15], bl[14:0]));
      dl = dac_lines(10'd679);  // M 42: MR 5, MC 2; L 7
      check(dl == {7'h1f, 7'h03, 4'h7}, $sformatf("fine 679: fr %h fc %h fl %h (want 1f 03 7)", dl[17:11], dl[10:4], dl[3:0]));
    end

    $display("units: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end

endmodule
