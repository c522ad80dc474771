// tb_loop: the loop logic closed around the behavioural plant (plant.sv).
// One case a run, chosen by +case=NAME:
//   preset  FCW 24, tau 40 ps, uniform band steps of 0.2 fine range: preset
//           band/fine 2.5 LSB off the exact code, start with REF 0.3 DCO
//           cycle late against the lock point; lock within 40 cycles and held,
//           the rising edge parked half a period from REF, through a +0.3 and
//           a -0.3 cycle REF step later on.
//   lin_lo, lin_hi
//           the linear loop (design review S14): fine gain 90 and 160 ppm/LSB
//           (the GAIN register written to match), tau 20 ps, preset in lock,
//           then a +0.2-cycle REF step (under the loss-of-lock quarter cycle):
//           the plant's own phase, cycle by cycle for 60 cycles, follows the
//           linear loop with the logic's delays (fine from word k registered
//           at falling edge k+2 1/2, the integrator a word behind, alpha =
//           Kp x fine gain x FCW from the logic's kp, rho = 1/32) within 0.02
//           cycle; the step's undershoot is printed beside the model's.
//   r2      tau 60 ps at FCW 24 (tau/T = 0.072, NORM 197): the quantised loop
//           limit-cycles across a TDC step and must still show lock and hold it.
//   r3      a slow frequency ramp (temperature drift, 0.3 fine LSB a cycle down
//           and back) with +-20 % non-uniform band steps of 0.2 fine range in
//           a sawtooth (neighbours 5 % apart, a 40 % jump every nine bands):
//           tracking keeps fine inside 25..75 % (256..767), no hunting, no
//           loss of lock.
//   r3b     the same ramp on the ring-and-thermometric-bank pattern: steps
//           +20 % at band 0 to -20 % at band 255, each with its one unit's
//           error, up to +-6 % in a scrambled order.
//   r3s     the r3b bank pattern with band steps of 60 fine LSBs (the DCO
//           bench's step near 1.2 GHz, tt) and the architecture's f(T) drift,
//           15 % over 1 ms (3e-6 of f a cycle, 0.024 fine LSB): 10 % down and
//           back; the same checks as r3.
//   cold12, cold24
//           cold start on the bank's curve (f = k/C, 2.0 GHz at band 0, 4:1):
//           pd written 0 at FCW 12 or 24; lock within 250 cycles (5 us) and
//           held; edges per REF cycle = FCW over 64 cycles after lock (the
//           plant's own phase); the calibrated KF within 3 % of the plant's
//           fine gain, the learned step of the band's region within 10 % of
//           the plant's band step there, NORM within 2 % of 65536 tau / T_ref.
//   handover12, handover24
//           the cold start with the count's boundary 0.2 DCO cycle after the
//           TDC's zero (the hand-over offset, under the quarter period that
//           the hand-over bench allows): the same checks.
//   s12     FCW 16 with the target 0.1 % below band 128 (design review S12),
//           DCO settling 3 ns: bit 7's 4-cycle count, at band 128 after band
//           0, reads band 128 alone (4 f(128) / 50 MHz within one count, not
//           the spanning word's excess); the search ends within one band of
//           128 (a 4-cycle count resolves 1.6 % at FCW 16, a band is 0.47 %);
//           the loop locks.
//   duty46, duty54
//           NORM measured in band 0 with a DCO duty of 46 and 54 % (tau 50 ps):
//           within 2 % of 65536 tau / T_ref (design review R8).
//   late    cold start at FCW 24 with a late, slow-starting DCO (edges from
//           200 ns after pd falls, rise time 100 ns): lock within 250 cycles
//           (design review R9).
//   seq     FCW 24 cold start, then: pd while locked (IDLE, band and
//           integrator held, lock low; pd cleared: lock again), a 3 %
//           frequency jump (loss of lock -> ACQUIRE with the band kept, lock
//           again), an FCW write 24 -> 16 while locked (SEARCH, lock at 16),
//           a refused FCW (err, nothing else changes), CTRL.clear (err and
//           the sticky lol cleared).
//   r10     a DCO that reaches 1.2 GHz only with fine near its top rail must
//           lock (R10); one that cannot reach it must end in CAL_FAIL with
//           lock low.
// Every case: the plant runs on the DCO's code lines, which equal the decode
// of band and fine after every REF edge (a write reaches the DCO's pins on
// the edge that writes band and fine).
// +unit_err=X sets the largest unit error of the r3b and r3s pattern (default 0.06).
// Listed misses (tests/rtl/listed_misses.txt): r3 and r3b, whose ramp of
// 0.3 fine LSB a cycle leaves the type-2 loop a steady phase error of
// 0.3 x 1.25e-4 x 24 / (alpha rho = 0.10/32) = 0.29 cycle, past the loss-of-
// lock threshold of 1/4; preset's +-0.3-cycle REF steps, which hold |e| above
// 1/4 cycle for 5 cycles (loop delay 3 cycles, alpha 0.10): lol, then lock
// again.
// Prints one PASS or FAIL line a check, info lines, figures as name = value,
// and a count.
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

  plant u_plant (.ref_clk(clk), .pd(pd), .band(band), .fine(fine), .bank_rb(bank_rb), .bank_cb(bank_cb),
                 .dac_fr(dac_fr), .dac_fc(dac_fc), .dac_fl(dac_fl), .tdc_r(tdc_r), .cnt_r(cnt_r));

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

  // Start from the preset with the DCO's fraction at the REF edge whose word
  // initialises e set to frac. The start pulse is registered at falling edge
  // j and loads the preset codes at j+1; the words read at j+2 and j+3 are
  // discarded and the one read at j+4, sampled at the rising edge between
  // j+2 and j+3, initialises e. The plant's phase at that rising edge is
  // its phase at j+2 plus half a REF cycle at the preset frequency.
  task automatic start_at(input real frac);
    @(posedge clk);
    #2 reg_we = 1'b1; reg_addr = 4'd1; reg_wdata = 8'b0001_0100;   // start, track
    @(negedge clk);   // the start pulse is registered (j)
    #2 reg_we = 1'b0;
    @(negedge clk);   // the preset codes are loaded (j+1)
    @(negedge clk);   // j+2: the word of the next rising edge is read at j+4 and initialises e
    #1 u_plant.kick = frac - u_plant.frac(u_plant.phi + u_plant.f_hz * u_plant.t_ref / 2.0);
  endtask

  // ---- per-cycle record ------------------------------------------------------
  int   cyc = 0;               // cycles since clear_record
  int   t_lock = -1;           // first cycle with lock
  bit   lock_lost = 1'b0;      // lock fell after it was shown
  bit   lol_seen = 1'b0;
  int   fine_min = 1023, fine_max = 0, e_peak = 0;
  bit   watch = 1'b0;          // record fine range and e peak (after first lock)
  int   n_steps = 0, n_hunt = 0, last_dir = 0, last_step = -100000;
  logic [7:0] band_q;
  int   pos_hist [64];         // TDC edge codes visited in lock: {half, pos}

  always @(posedge clk) begin
    cyc++;
    if (lock && t_lock < 0) begin t_lock = cyc; watch = 1'b1; end
    if (t_lock >= 0 && !lock) lock_lost = 1'b1;
    if (lol) lol_seen = 1'b1;
    if (watch) begin
      if (fine < fine_min) fine_min = fine;
      if (fine > fine_max) fine_max = fine;
      if ($abs(dut.e) > e_peak) e_peak = $abs(dut.e);
      pos_hist[{dut.u_pd.half_q, dut.u_pd.pos_q}]++;
    end
    if (dut.state == ST_TRACK && band != band_q) begin
      int dir;
      dir = (band > band_q) ? 1 : -1;
      if (last_dir != 0 && dir != last_dir && cyc - last_step < 256) n_hunt++;
      last_dir = dir; last_step = cyc; n_steps++;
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

  // wait for lock, at most n cycles; returns the cycles taken (-1: none),
  // counted from the REF cycle after the write that cleared pd
  task automatic wait_lock(input int n, output int took);
    took = -1;
    for (int k = 1; k <= n; k++) begin
      @(posedge clk);
      if (lock) begin took = k; break; end
    end
  endtask

  // DCO edges over n REF cycles from the plant's own phase (independent of the logic)
  task automatic edges_over(input int n, output real ed);
    real p0;
    @(posedge clk); #1 p0 = u_plant.phi;
    repeat (n) @(posedge clk);
    #1 ed = u_plant.phi - p0;
  endtask

  // write FCW and pd = 0 (track enabled): the cold start; returns cycles to lock
  task automatic cold_start(input int fcw_v, input int limit, output int took);
    wr(4'd0, 8'(fcw_v));
    wr(4'd1, 8'b0000_0100);
    wait_lock(limit, took);
  endtask

  // ---- cases ----------------------------------------------------------------------
  string cas;
  real   s_band, ed, ratio, step_true, f_t;
  int    e_after, took, b0, f0i, nm;
  logic [7:0]  d8, band0;
  logic [9:0]  integ0;
  logic [15:0] norm_v;

  // plant band step near band b in fine LSBs: (f0[b]/f0[b+1] - 1) / kdco
  function automatic real plant_step(input int b);
    plant_step = (u_plant.f0[b] / u_plant.f0[b+1] - 1.0) / u_plant.kdco;
  endfunction

  task automatic check_cold(input int fcw_v, input int took);
    int b, r;
    check(took > 0 && took <= 250,
          $sformatf("%s: cold start at FCW %0d locks after %0d cycles (<= 250, 5 us)", cas, fcw_v, took));
    $display("cold_start_cycles_%s = %0d", cas, took);
    clear_record();
    wait_cycles(300);
    check(t_lock == 1 && !lock_lost && !lol_seen,
          $sformatf("%s: lock held for 300 cycles (lost %0d, lol %0d)", cas, lock_lost, lol_seen));
    edges_over(64, ed);
    check(ed > 64.0 * fcw_v - 0.5 && ed < 64.0 * fcw_v + 0.5,
          $sformatf("%s: plant's DCO gives %0.2f edges over 64 REF cycles (want %0d +- 0.5)", cas, ed, 64 * fcw_v));
    ratio = real'(dut.kf) / (u_plant.kdco * 1048576.0);
    check(ratio > 0.97 && ratio < 1.03,
          $sformatf("%s: calibrated KF %0d against the plant's %0.1f (ratio %0.3f, within 3 %%)", cas, dut.kf,
                    u_plant.kdco * 1048576.0, ratio));
    b = dut.u_seq.b_cal;
    r = b >> 5;
    step_true = plant_step(b);
    ratio = real'(dut.u_coarse.step_q[r]) / step_true;
    check(ratio > 0.9 && ratio < 1.1,
          $sformatf("%s: learned step of region %0d: %0d LSB against the plant's %0.1f at band %0d (within 10 %%)",
                    cas, r, dut.u_coarse.step_q[r], step_true, b));
    norm_v = dut.norm;
    ratio = real'(norm_v) / (65536.0 * u_plant.tau / u_plant.t_ref);
    check(ratio > 0.98 && ratio < 1.02,
          $sformatf("%s: NORM %0d against 65536 tau/T_ref = %0.1f (ratio %0.3f, within 2 %%)", cas, norm_v,
                    65536.0 * u_plant.tau / u_plant.t_ref, ratio));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", cas)) cas = "preset";
    if ($value$plusargs("unit_err=%f", u_plant.unit_err))
      $display("info: largest unit error %0.2f of a band step", u_plant.unit_err);
    s_band = 0.2 * 1024 * u_plant.kdco;   // band step of the old cases: 0.2 of the fine range
    if (cas == "preset" || cas == "r2" || cas == "r3" || cas == "r3b")
      u_plant.build_bands(128, 1.2e9 * (1.0 + 2.5 * u_plant.kdco), s_band,
                          (cas == "r3") ? 1 : (cas == "r3b") ? 2 : 0);
    if (cas == "r3s")
      u_plant.build_bands(128, 1.2e9 * (1.0 + 2.5 * u_plant.kdco), 60.0 * u_plant.kdco, 2);
    if (cas == "lin_lo" || cas == "lin_hi") begin
      u_plant.kdco = (cas == "lin_lo") ? 0.90e-4 : 1.60e-4;
      u_plant.tau  = 20.0e-12;
      u_plant.build_bands(128, 1.2e9 * (1.0 + 2.5 * u_plant.kdco), 0.2 * 1024 * u_plant.kdco, 0);
    end
    if (cas == "r2") u_plant.tau = 60.0e-12;
    // the preset cases take the bias as up: the DCO runs as soon as pd falls
    if (cas == "preset" || cas == "r2" || cas == "r3" || cas == "r3b" || cas == "r3s" ||
        cas == "lin_lo" || cas == "lin_hi") begin
      u_plant.t_dly  = 0.0;
      u_plant.t_rise = 1.0e-12;
    end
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
        $display("info: preset: fine %0d..%0d after lock, peak |e| %0d/4096 cycle, eps now %0d/4096",
                 fine_min, fine_max, e_peak, dut.u_pd.eps_q);
        check(dut.u_pd.eps_q > 1536 && dut.u_pd.eps_q < 2560,
              $sformatf("preset: rising edge parked half a period from REF (eps %0d/4096)", dut.u_pd.eps_q));
        // REF steps while locked
        for (int sgn = 1; sgn >= -1; sgn -= 2) begin
          int n_far, t_back;
          @(negedge clk); #1 u_plant.kick = 0.3 * sgn;
          e_peak = 0; n_far = 0; t_back = -1;
          for (int k = 1; k <= 150; k++) begin
            @(posedge clk); #1;
            if ($abs(dut.e) > 1024) n_far++;
            if (k == 40) e_after = $abs(dut.e);
            if (t_back < 0 && k > 8 && lock) t_back = k;
          end
          $display("info: %0s0.3 cycle REF step: %0d cycles with |e| > 1/4 cycle, lock shown again %0d cycles after it",
                   (sgn > 0) ? "+" : "-", n_far, t_back);
          check(e_after < 512, $sformatf("%0s0.3 cycle REF step: |e| %0d/4096 after 40 cycles (< 512), peak %0d",
                                        (sgn > 0) ? "+" : "-", e_after, e_peak));
          check(lock && t_back > 0, $sformatf("%0s0.3 cycle REF step: lock shown again (after %0d cycles) and held to 150",
                                        (sgn > 0) ? "+" : "-", t_back));
        end
        check(!lock_lost && !lol_seen, $sformatf("preset: lock held through both steps (lost %0d, lol %0d)", lock_lost, lol_seen));
    end else if (cas == "lin_lo" || cas == "lin_hi") begin
        real alpha, phi0, dev, worst, und_l, und_m;
        real m_e [60];
        real f_m [64];
        real m_i, m_ph;
        int  kfv;
        kfv = $rtoi(u_plant.kdco * 1048576.0 + 0.5);
        wr(4'd2, 8'(kfv));                     // GAIN: the plant's fine gain
        wr(4'd7, 8'd66); wr(4'd8, 8'd0);       // NORM 66 = round(65536 x 20 ps / 20 ns)
        wr(4'd4, 8'd128);
        wr(4'd5, 8'd0); wr(4'd6, 8'd2);
        wait_cycles(40);                       // the loop gain for the new KF
        start_at(0.5);
        clear_record();
        wait_cycles(400);
        check(t_lock > 0 && !lock_lost, $sformatf("%s: preset locks (after %0d cycles) and holds", cas, t_lock));
        // the linear loop with the logic's delays, in cycles; e_k = 0.2 - (phase pulled back)
        alpha = (real'(dut.u_gain.kp) / 256.0) * u_plant.kdco * 24.0;
        foreach (f_m[i]) f_m[i] = 0.0;
        m_i = 0.0; m_ph = 0.0;
        for (int k = 0; k < 60; k++) begin
          if (k > 0) m_ph += 0.5 * ((k >= 2) ? f_m[k-2] : 0.0) + 0.5 * f_m[k-1];
          m_e[k] = 0.2 - m_ph;
          f_m[k+2] = m_i + alpha * m_e[k];
          if (k >= 1) m_i += alpha * m_e[k-1] / 32.0;
        end
        // the kick enters at the next rising edge (k = 0)
        @(posedge clk); #1 phi0 = u_plant.phi;
        @(negedge clk); #1 u_plant.kick = 0.2;
        worst = 0.0; und_l = 0.0; und_m = 0.0;
        for (int k = 0; k < 60; k++) begin
          @(posedge clk); #1;
          dev = u_plant.phi - phi0 - 24.0 * (k + 1);
          if ($abs(dev - m_e[k]) > worst) worst = $abs(dev - m_e[k]);
          if (dev < und_l) und_l = dev;
          if (m_e[k] < und_m) und_m = m_e[k];
        end
        $display("info: %s: alpha %0.4f, undershoot %0.4f cycle (linear loop %0.4f)", cas, alpha, und_l, und_m);
        $display("lin_dev_%s = %0.4f", cas, worst);
        check(alpha > 0.095 && alpha < 0.105, $sformatf("%s: alpha = Kp x fine gain x FCW = %0.4f (0.10 +- 5 %%)", cas, alpha));
        check(worst < 0.02, $sformatf("%s: +0.2 cycle REF step: the phase follows the linear loop within %0.4f cycle (< 0.02)", cas, worst));
        check(!lol_seen, $sformatf("%s: no loss of lock through the step (lol %0d)", cas, lol_seen));
    end else if (cas == "r2") begin
        wr(4'd7, 8'd197); wr(4'd8, 8'd0);   // NORM 197 = round(65536 * 60 ps / 20 ns)
        wr(4'd4, 8'd128);
        wr(4'd5, 8'd0); wr(4'd6, 8'd2);
        start_at(0.8);
        clear_record();
        wait_cycles(1000);
        $display("info: r2: tau/T %0d/4096", dut.tau_t);
        check(t_lock > 0, $sformatf("r2, tau/T 0.072: lock shown after %0d cycles", t_lock));
        check(!lock_lost && !lol_seen, $sformatf("r2: lock held for 1000 cycles (lost %0d, lol %0d)", lock_lost, lol_seen));
        check(edge_codes() >= 2, $sformatf("r2: limit cycle across TDC steps: %0d edge codes visited in lock, peak |e| %0d/4096", edge_codes(), e_peak));
    end else if (cas == "r3" || cas == "r3b" || cas == "r3s") begin
        // STEP: the nominal band step in fine LSBs
        if (cas == "r3s") begin wr(4'd9, 8'd60); wr(4'd10, 8'd0); end
        else              begin wr(4'd9, 8'd205); wr(4'd10, 8'd0); end
        wr(4'd4, 8'd128);
        wr(4'd5, 8'd0); wr(4'd6, 8'd2);
        start_at(0.8);
        clear_record();
        wait_cycles(100);
        check(t_lock > 0, $sformatf("%s: lock before the ramp after %0d cycles", cas, t_lock));
        n_steps = 0; n_hunt = 0;
        if (cas == "r3s") begin
          // 15 % over 1 ms: 3e-6 of f a cycle, 33000 cycles down (10 %), 33000 back
          for (int k = 0; k < 33000; k++) begin @(negedge clk); #1 u_plant.drift -= 3.0e-6; end
          for (int k = 0; k < 33000; k++) begin @(negedge clk); #1 u_plant.drift += 3.0e-6; end
        end else begin
          // 0.3 fine LSB a cycle: 3.75e-5 of f a cycle, 6000 cycles down, 6000 back
          for (int k = 0; k < 6000; k++) begin @(negedge clk); #1 u_plant.drift -= 0.3 * u_plant.kdco; end
          for (int k = 0; k < 6000; k++) begin @(negedge clk); #1 u_plant.drift += 0.3 * u_plant.kdco; end
        end
        wait_cycles(500);
        $display("info: %s: %0d band steps, band now %0d, learned steps %0d %0d %0d %0d", cas,
                 n_steps, band, dut.u_coarse.step_q[2], dut.u_coarse.step_q[3],
                 dut.u_coarse.step_q[4], dut.u_coarse.step_q[5]);
        check(n_steps >= 10, $sformatf("%s: the ramp made the band track (%0d steps)", cas, n_steps));
        check(fine_min >= 256 && fine_max <= 767,
              $sformatf("%s: fine kept in 256..767 (%0d..%0d)", cas, fine_min, fine_max));
        check(n_hunt == 0, $sformatf("%s: no hunting (%0d reversals within 256 cycles)", cas, n_hunt));
        check(!lock_lost && !lol_seen,
              $sformatf("%s: lock held through the ramp (lost %0d, lol %0d, peak |e| %0d/4096)", cas, lock_lost, lol_seen, e_peak));
    end else if (cas == "cold12" || cas == "cold24") begin
        nm = (cas == "cold12") ? 12 : 24;
        cold_start(nm, 400, took);
        check_cold(nm, took);
    end else if (cas == "handover12" || cas == "handover24") begin
        nm = (cas == "handover12") ? 12 : 24;
        u_plant.handover = 0.2;
        cold_start(nm, 400, took);
        check_cold(nm, took);
    end else if (cas == "late") begin
        u_plant.t_dly = 200.0e-9;
        u_plant.t_rise = 100.0e-9;
        cold_start(24, 400, took);
        check_cold(24, took);
    end else if (cas == "s12") begin
        // f(128) at fine 512 = 1.001 x 800 MHz on the curve f = f_top / (1 + 3 b / 255)
        u_plant.build_curve(800.0e6 * 1.001 * (1.0 + 3.0 * 128 / 255.0), 4.0);
        u_plant.t_set = 3.0e-9;
        fork
          cold_start(16, 400, took);
          begin : bit7
            // bit 7's decision: SEARCH, bit 7, the 4th counted word
            // (read mid-cycle, where the falling edge's inputs stand)
            @(posedge clk);
            while (!(dut.state == ST_SEARCH && dut.u_seq.sb == 3'd7 && dut.u_seq.cnt_last)) @(posedge clk);
            b0 = dut.u_seq.acc_tot;
          end
        join
        f_t = 4.0 * u_plant.f0[128] / 50.0e6;
        check(b0 >= $floor(f_t) - 1 && b0 <= $floor(f_t) + 2,
              $sformatf("s12: bit 7's 4-cycle count at band 128 reads %0d (4 f(128)/50 MHz = %0.2f)", b0, f_t));
        $display("info: s12: f(128) %0.4f MHz, f(129) %0.4f MHz, search ended at band %0d, band now %0d",
                 u_plant.f0[128] / 1.0e6, u_plant.f0[129] / 1.0e6, dut.u_seq.b_cal, band);
        check(dut.u_seq.b_cal >= 8'd127 && dut.u_seq.b_cal <= 8'd129,
              $sformatf("s12: FCW 16, target 0.1 %% below band 128: the search ends at band %0d (128 +- 1)", dut.u_seq.b_cal));
        check_cold(16, took);
    end else if (cas == "duty46" || cas == "duty54") begin
        u_plant.duty = (cas == "duty46") ? 0.46 : 0.54;
        u_plant.tau  = 50.0e-12;
        wr(4'd0, 8'd24);
        wr(4'd1, 8'b0000_0100);
        // NORM is written 16 cycles after the 8th word: wait for the search's fraction bits
        for (int k = 0; k < 400 && !(dut.state == ST_SEARCH && dut.u_seq.sb < 3'd2); k++) @(posedge clk);
        wait_cycles(2);
        norm_v = dut.norm;
        ratio = real'(norm_v) / (65536.0 * u_plant.tau / u_plant.t_ref);
        check(ratio > 0.98 && ratio < 1.02,
              $sformatf("%s: NORM %0d at duty %0.2f against 65536 tau/T_ref = %0.1f: T/tau normalised within 2 %% (ratio %0.4f)",
                        cas, norm_v, u_plant.duty, 65536.0 * u_plant.tau / u_plant.t_ref, ratio));
        $display("norm_ratio_%s = %0.4f", cas, ratio);
    end else if (cas == "seq") begin
        cold_start(24, 400, took);
        check(took > 0, $sformatf("seq: cold start locks after %0d cycles", took));
        wait_cycles(100);
        // -- pd while locked
        wr(4'd1, 8'b0000_0101);               // pd, track
        wait_cycles(3);
        check(dut.state == ST_IDLE && !lock, $sformatf("seq: pd while locked -> IDLE (state %0d), lock %0d", dut.state, lock));
        band0 = band; integ0 = dut.integ;
        wait_cycles(20);
        check(band == band0 && dut.integ == integ0,
              $sformatf("seq: IDLE holds band %0d (was %0d) and integrator %0d (was %0d)", band, band0, dut.integ, integ0));
        wr(4'd1, 8'b0000_0100);               // pd cleared: cold start
        wait_lock(400, took);
        check(took > 0 && took <= 250, $sformatf("seq: lock again after pd cleared, %0d cycles", took));
        wait_cycles(100);
        // -- a 3 % frequency jump: loss of lock -> ACQUIRE with the band kept
        clear_record();
        band0 = band;
        @(negedge clk); #1 u_plant.drift = 0.03;
        begin
          bit seen_acq;
          logic [7:0] band_at, band_before, band_prev;
          seen_acq = 0; band_at = 0; band_before = 0; band_prev = band;
          for (int k = 0; k < 400; k++) begin
            @(posedge clk);
            if (!seen_acq && dut.state == ST_ACQUIRE) begin
              seen_acq = 1; band_before = band_prev;
              repeat (3) @(posedge clk);      // past the discards a write would bring
              band_at = band;
            end
            band_prev = band;
            if (seen_acq && lock) break;
          end
          check(lol_seen && lol, $sformatf("seq: 3 %% jump: lol raised and sticky (%0d %0d)", lol_seen, lol));
          check(seen_acq && band_at == band_before,
                $sformatf("seq: lol -> ACQUIRE with the band kept (band %0d in ACQUIRE, %0d at the loss)", band_at, band_before));
          check(lock, $sformatf("seq: lock returns after the jump (state %0d)", dut.state));
        end
        wait_cycles(50);
        // -- refused FCW: err set, nothing else changes
        band0 = band;
        wr(4'd0, 8'd11);
        wait_cycles(2);
        rd(4'd3, d8);
        check(d8[3] && dut.fcw == 5'd24 && d8[7:4] == ST_TRACK && band == band0 && lock,
              $sformatf("seq: FCW 11 refused: err %0d, FCW %0d, state %0d, band %0d (was %0d), lock %0d",
                        d8[3], dut.fcw, d8[7:4], band, band0, lock));
        // -- clear: err and the sticky lol
        wr(4'd1, 8'b0010_0100);
        wait_cycles(2);
        rd(4'd3, d8);
        check(!d8[3] && !d8[1] && lock, $sformatf("seq: CTRL.clear clears err %0d and lol %0d, lock %0d stays", d8[3], d8[1], lock));
        // -- FCW write while locked -> SEARCH, lock at 16
        @(negedge clk); #1 u_plant.drift = 0.0;
        wr(4'd0, 8'd16);
        wait_cycles(1);
        check(dut.state == ST_SEARCH, $sformatf("seq: FCW 16 written while locked -> SEARCH (state %0d)", dut.state));
        wait_lock(400, took);
        check(took > 0 && took <= 250, $sformatf("seq: lock at FCW 16 after %0d cycles", took));
        wait_cycles(50);
        edges_over(64, ed);
        check(ed > 64.0 * 16 - 0.5 && ed < 64.0 * 16 + 0.5,
              $sformatf("seq: %0.2f edges over 64 REF cycles at FCW 16 (want 1024 +- 0.5)", ed));
    end else if (cas == "r10") begin
        // reaches 1.2 GHz only near the top of fine: f(0, 512) = 1.2 GHz / 1.05
        u_plant.build_curve(1.2e9 / 1.05, 4.0);
        cold_start(24, 400, took);
        $display("info: r10: band %0d, fine %0d, state %0d", band, fine, dut.state);
        check(took > 0 && took <= 250,
              $sformatf("r10: a DCO reaching the target only at the fine rail locks (after %0d cycles, band %0d, fine %0d)",
                        took, band, fine));
        if (took > 0) begin
          edges_over(64, ed);
          check(ed > 64.0 * 24 - 0.5 && ed < 64.0 * 24 + 0.5,
                $sformatf("r10: %0.2f edges over 64 REF cycles (want 1536 +- 0.5)", ed));
        end
        // cannot reach it: f(0, 1023) = 1.1 GHz
        wr(4'd1, 8'b0000_0101);
        u_plant.build_curve(1.1e9 / (1.0 + 511.0 * u_plant.kdco), 4.0);
        cold_start(24, 400, took);
        wait_cycles(20);
        rd(4'd3, d8);
        check(d8[7:4] == ST_CAL_FAIL && d8[2] && !lock,
              $sformatf("r10: a DCO short of the target at the rail ends in CAL_FAIL (state %0d, cal_fail %0d, lock %0d)",
                        d8[7:4], d8[2], lock));
    end else begin
      check(1'b0, {"unknown case ", cas});
    end
    check(u_plant.n_lines > 0 && u_plant.n_lines_bad == 0,
          $sformatf("%s: the code lines equal the decode of band and fine after every REF edge (%0d checks, %0d off)",
                    cas, u_plant.n_lines, u_plant.n_lines_bad));
    $display("loop %s: %0d passed, %0d failed", cas, n_pass, n_fail);
    $finish;
  end

endmodule
