// coarse_loop: the band register and the bank's lines, band tracking beside
// the fine loop, and the learned band steps.
//
// Band writes: the preset (start), the sequencer's search and calibration
// codes (set_band), and tracking. The bank's row and column lines are
// registers decoded from the next band, so a write reaches the DCO on the
// edge that writes band.
//
// Tracking (TRACK, track enable set, freeze clear): when the integrator leaves
// 307..716 LSB (30 to 70 % of the fine range) the band moves one step and the
// learned step of that band region is taken out of the integrator at the same
// edge, so the frequency barely moves:
//   integrator > 716: band - 1 (faster),  integrator -= step[region]
//   integrator < 307: band + 1 (slower),  integrator += step[region]
// At most one step every 32 cycles (hold-off). band stays in 0..255.
// The request is formed from registers at one edge and applied at the next
// (band step and the integrator's compensation together), so that the
// filter's sum sees a registered step amount: the integrator moves by one
// increment meanwhile, which the window does not feel.
//
// Learned steps: the step between bands b and b+1 (it belongs to b, in both
// directions) is the learned step of b's region band[7:5] (8 regions of 32
// bands, fine LSBs, 9 bits: 0..511, a band step is at most 0.25 of the
// 1024-LSB range with margin for a low fine gain). Every band step switches
// one unit of the bank, so the step follows the bank's curve (it grows with
// f) and differs between neighbours by one unit's mismatch. LEARN_N cycles after a step the integrator's settled change since
// just after the step is added to the region's step in the compensating
// direction (a step that was too small leaves the integrator still moving
// the way the step pushed it).
// LEARN_N: the loop's slow poles (alpha 0.10, rho 1/32) decay as
// exp(-k/20); at 64 cycles under 5 % of the step's error is left unlearned,
// while the temperature drift (0.025 LSB a cycle at 15 % in 1 ms) adds
// under 2 LSB.
//
// Seeding from the calibration's band-step measurement s_b at band b: the
// bank is f = k / C, C = C0 + band Cu, so one band step is
//   df/f = Cu / C,   in fine LSBs  s = (Cu / C) / Kfine   (Kfine = KF / 2^20)
// which grows in proportion to f. From s_b, C_b / Cu = 1 / (s_b Kfine), and at
// region r's centre band c_r = 32 r + 16
//   s_r = s_b C_b / C_r = s_b / (1 + (c_r - b) s_b Kfine)
//       = s_b 2^20 / (2^20 + (c_r - b) s_b KF)
// e.g. s_b = 60 LSB, KF 131 (125 ppm): 32 bands up, s = 48.4 (19 % less).
// Region(b) takes s_b itself; the others are divided one after the other
// (udiv, 12 cycles each with the registered product and denominator), neighbours of region(b) first, while the loop
// acquires. A STEP register write loads every region and stops the seeding.
module coarse_loop
  import pll_pkg::*;
(
  input  logic        clk,          // REF; registers on its falling edge
  input  logic        rst_n,
  input  logic        preset,       // start: band = preset, hold-off cleared
  input  logic [7:0]  band_preset,
  input  logic        set_band,     // sequencer's code write
  input  logic [7:0]  band_set,
  input  logic        run,          // the filter closes the loop at this edge (learning runs)
  input  logic        track,        // tracking allowed (TRACK, enable, no freeze), from registers
  input  logic [9:0]  integ,        // integrator, LSB
  input  logic        step_wr,
  input  logic [8:0]  step_seed,
  input  logic        seed_go,      // calibration's band step is in
  input  logic [8:0]  seed_step,    // s_b, fine LSBs
  input  logic [7:0]  seed_band,    // b
  input  logic [7:0]  kf,
  output logic [7:0]  band,
  output logic [14:0] bank_rb,      // the bank's lines of band, active low
  output logic [14:0] bank_cb,
  output logic        adj_en,
  output logic        adj_up,
  output logic [8:0]  adj_amt,
  output logic        boost         // a band step was taken within 32 cycles
);

  localparam logic [6:0] LEARN_N = 7'd64;
  logic [8:0] step_q [8];        // learned step per region
  logic [4:0] holdoff;           // 31 at the step edge, counting down
  logic       learning;          // a step's settled change is awaited
  logic [6:0] learn_cnt;         // edges since the step
  logic [2:0] learn_rgn;
  logic       learn_up;
  logic [9:0] i_after;           // integrator just after the step

  logic       up_req, dn_req;
  logic [7:0] band_dn;
  logic [2:0] rgn;

  assign band_dn = band - 8'd1;
  logic       rq_en, rq_up;      // a step requested at the last edge
  logic [2:0] rq_rgn;
  logic [8:0] cand_u, cand_d;    // the step up and down for this band, registered
  logic [8:0] rq_amt;
  assign up_req  = track && !adj_en && (holdoff == 5'd0) && (integ < WIN_LO) && (band != 8'd255);
  assign dn_req  = track && !adj_en && (holdoff == 5'd0) && (integ > WIN_HI) && (band != 8'd0);
  assign rgn     = up_req ? band[7:5] : band_dn[7:5];   // region of the lower band
  // Both candidate steps, up (lower band: band) and down (band - 1), are
  // formed from the band and the learned registers alone and registered
  // (cand_*), and the window's compare selects one at the next edge. A
  // candidate is a cycle old: a step waits 32 cycles for the next and the
  // loop runs 3 cycles after a code write, so it is always the band's own; a
  // learned update lands a cycle later.
  // (a preset or a sequencer write at this edge takes band, fine and the
  // integrator with priority, so adj_en need not wait for them)
  assign adj_en  = rq_en && track;
  assign adj_up  = rq_up;
  assign adj_amt = rq_amt;
  assign boost   = (holdoff != 5'd0) || adj_en;

  // learned += settled change, in the compensating direction, clamped 0..511
  logic signed [11:0] chg, upd;
  assign chg  = signed'({2'b00, integ}) - signed'({2'b00, i_after});
  assign upd  = signed'({3'b000, step_q[learn_rgn]}) + (learn_up ? chg : -chg);

  // next band; the bank's lines are registered from it
  logic [7:0] band_nx;
  always_comb begin
    if (preset)              band_nx = band_preset;
    else if (set_band)       band_nx = band_set;
    else if (run && adj_en)  band_nx = rq_up ? band + 8'd1 : band_dn;
    else                     band_nx = band;
  end

  // ---- seeding --------------------------------------------------------------------
  logic        sd_busy, sd_wait;
  logic [3:0]  sd_k;             // 1..14: offsets +1, -1, +2, -2, ... from region(b)
  logic [8:0]  sd_s;
  logic [7:0]  sd_b;
  logic signed [4:0]  sd_off, sd_r;
  logic signed [9:0]  sd_dist;   // c_r - b
  logic [16:0]        sd_sk;     // s_b KF, registered
  logic [1:0]         sd_ph;     // 0, 1: s_b KF, then the denominator registered; 2: divide
  logic signed [27:0] sd_den, sd_den_q;   // registered: two products in front of the divider
  logic               sd_in, sd_go, sd_done, div_busy;
  logic [8:0]         sd_quo;

  assign sd_off  = sd_k[0] ? 5'(sd_k[3:1]) + 5'sd1 : -5'(sd_k[3:1]);
  assign sd_r    = signed'({2'b00, sd_b[7:5]}) + sd_off;
  assign sd_dist = signed'({sd_r, 5'd16}) - signed'({2'b00, sd_b});
  assign sd_den  = 28'sd1048576 + 28'(sd_dist) * signed'({11'd0, sd_sk});
  assign sd_in   = (sd_r >= 0) && (sd_r <= 7);
  logic [2:0] sd_ri;             // the region as an unsigned index
  assign sd_ri   = sd_r[2:0];
  assign sd_go   = sd_busy && !sd_wait && (sd_ph == 2'd2) && !div_busy;

  udiv #(.NW(29), .DW(26), .QW(9), .KEEP_DEN(1'b0)) u_div (   // sd_den_q stands while sd_k does
    .clk(clk), .rst_n(rst_n), .go(sd_go),
    .num({sd_s, 20'd0}),
    // a denominator under 2^19 (far below the measured band on a steep bank) saturates
    .den((sd_den_q < 28'sd524288) ? 26'd524288 : 26'(sd_den_q)),
    .quo(sd_quo), .busy(div_busy), .done(sd_done)
  );

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band      <= BAND_RST;
      {bank_rb, bank_cb} <= bank_lines(BAND_RST);
      for (int r = 0; r < 8; r++) step_q[r] <= STEP_RST;
      holdoff   <= 5'd0;
      learning  <= 1'b0;
      learn_cnt <= 7'd0;
      learn_rgn <= 3'd0;
      learn_up  <= 1'b0;
      i_after   <= 10'd0;
      sd_busy   <= 1'b0;
      sd_wait   <= 1'b0;
      sd_k      <= 4'd0;
      sd_s      <= 9'd0;
      sd_b      <= 8'd0;
      sd_ph     <= 2'd0;
      sd_den_q  <= '0;
      sd_sk     <= '0;
      rq_en     <= 1'b0;
      rq_up     <= 1'b0;
      rq_rgn    <= 3'd0;
      cand_u    <= STEP_RST;
      cand_d    <= STEP_RST;
      rq_amt    <= 9'd0;
    end else begin
      rq_en    <= (up_req || dn_req) && !preset && !set_band && !step_wr;
      rq_up    <= up_req;
      rq_rgn   <= rgn;
      cand_u   <= step_q[band[7:5]];
      cand_d   <= step_q[band_dn[7:5]];
      rq_amt   <= up_req ? cand_u : cand_d;
      sd_sk    <= sd_s * kf;
      sd_den_q <= sd_den;
      // seeding
      if (step_wr) begin
        for (int r = 0; r < 8; r++) step_q[r] <= step_seed;
        sd_busy <= 1'b0;
        sd_wait <= 1'b0;
      end else if (seed_go) begin
        step_q[seed_band[7:5]] <= seed_step;
        sd_s    <= seed_step;
        sd_b    <= seed_band;
        sd_k    <= 4'd1;
        sd_busy <= 1'b1;
        sd_wait <= 1'b0;
        sd_ph   <= 2'd0;
      end else if (sd_busy) begin
        if (sd_go) begin
          sd_wait <= 1'b1;
          sd_ph   <= 2'd0;
        end else if (sd_wait) begin
          if (sd_done) begin
            step_q[sd_ri] <= sd_quo;
            sd_wait <= 1'b0;
            sd_k    <= sd_k + 4'd1;
            if (sd_k == 4'd14) sd_busy <= 1'b0;
          end
        end else if (sd_in) begin    // the product, then the denominator, registered
          if (sd_ph != 2'd2) sd_ph <= sd_ph + 2'd1;
        end else begin               // region out of the bank: next offset
          sd_k <= sd_k + 4'd1;
          if (sd_k == 4'd14) sd_busy <= 1'b0;
        end
      end

      // band and tracking
      band    <= band_nx;
      {bank_rb, bank_cb} <= bank_lines(band_nx);
      if (preset || set_band) begin
        holdoff  <= 5'd0;
        learning <= 1'b0;
      end else if (!run) begin
        learning <= 1'b0;
      end else begin
        if (holdoff != 5'd0) holdoff <= holdoff - 5'd1;
        if (learning) learn_cnt <= learn_cnt + 7'd1;
        // the edge after the step sees the integrator just after it ...
        if (learning && learn_cnt == 7'd0) i_after <= integ;
        // ... and the LEARN_N-th edge after it updates the region's step
        if (learning && learn_cnt == LEARN_N - 7'd1 && !step_wr) begin
          if (upd < 0)         step_q[learn_rgn] <= 9'd0;
          else if (upd > 511)  step_q[learn_rgn] <= 9'd511;
          else                 step_q[learn_rgn] <= 9'(upd);
          learning <= 1'b0;
        end
        if (adj_en) begin
          holdoff   <= 5'd31;
          learning  <= !step_wr;
          learn_cnt <= 7'd0;
          learn_rgn <= rq_rgn;
          learn_up  <= rq_up;
        end
      end
    end
  end

endmodule
