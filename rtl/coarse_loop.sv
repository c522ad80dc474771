// coarse_loop: band tracking beside the fine loop.
//
// Tracking (in TRACK, track enable set, freeze clear): when the integrator
// leaves 307..716 LSB (30 to 70 % of the fine range) the band moves one step
// and the learned step of that band region is taken out of the integrator at
// the same edge, so the frequency barely moves:
//   integrator > 716: band - 1 (faster),  integrator -= step[region]
//   integrator < 307: band + 1 (slower),  integrator += step[region]
// At most one step every 32 cycles (hold-off, cleared by start so that the
// first step may come at once). band stays in 0..255.
//
// Learned steps: one per band region band[7:5] (8 regions, fine LSBs, 0..511),
// seeded by the STEP register (reset 100). The step between bands b and b+1
// belongs to the region of b, in both directions. 24 cycles after a step the
// integrator's settled change since just after the step is added to that
// region's step in the compensating direction (a step that was too small
// leaves the integrator still moving the way the step pushed it).
//
// Not built: the start-up binary search on band (8 steps, fine at mid-code,
// edge count over 4 REF cycles against 4 FCW). A written FCW sends the
// sequencer to IDLE, which holds the band; start loads the BAND preset.
// Not built either, and a rule for it: after a cold start the learned step of
// a region is only its seed, and a first step that the seed misses by 20 %
// of a large step can break lock. Before lock may be indicated, make one trial
// band step and return, and learn its size; seed each new region from its
// neighbour's value, scaled for the bank's known curve (with f = k/C a band
// step in fine LSBs, a fixed share of f, grows in proportion to f).
module coarse_loop
  import pll_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,          // loop closed
  input  logic       preset,       // start: band = preset, hold-off cleared
  input  logic [7:0] band_preset,
  input  logic       track,        // tracking allowed (TRACK, enable, no freeze)
  input  logic [9:0] integ,        // integrator, LSB
  input  logic       step_wr,
  input  logic [7:0] step_seed,
  output logic [7:0] band,
  output logic       adj_en,
  output logic       adj_up,
  output logic [9:0] adj_amt
);

  logic [7:0][9:0] step_q;       // learned step per region
  logic [4:0]      holdoff;      // 31 at the step edge, counting down
  logic            learning;     // a step's settled change is awaited
  logic [2:0]      learn_rgn;
  logic            learn_up;
  logic [9:0]      i_after;      // integrator just after the step

  logic       up_req, dn_req;
  logic [7:0] band_dn;
  logic [2:0] rgn;

  assign band_dn = band - 8'd1;
  assign up_req  = track && (holdoff == 5'd0) && (integ < WIN_LO) && (band != 8'd255);
  assign dn_req  = track && (holdoff == 5'd0) && (integ > WIN_HI) && (band != 8'd0);
  assign rgn     = up_req ? band[7:5] : band_dn[7:5];
  assign adj_en  = up_req || dn_req;
  assign adj_up  = up_req;
  assign adj_amt = step_q[rgn];

  // learned += settled change, in the compensating direction, clamped 0..511
  logic signed [11:0] chg, upd;
  assign chg = signed'({2'b00, integ}) - signed'({2'b00, i_after});
  assign upd = signed'({2'b00, step_q[learn_rgn]}) + (learn_up ? chg : -chg);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band      <= BAND_RST;
      step_q    <= {8{2'b00, STEP_RST}};
      holdoff   <= 5'd0;
      learning  <= 1'b0;
      learn_rgn <= 3'd0;
      learn_up  <= 1'b0;
      i_after   <= 10'd0;
    end else begin
      if (step_wr) begin
        step_q   <= {8{2'b00, step_seed}};
        learning <= 1'b0;
      end
      if (preset) begin
        band     <= band_preset;
        holdoff  <= 5'd0;
        learning <= 1'b0;
      end else if (!run) begin
        learning <= 1'b0;
      end else begin
        if (holdoff != 5'd0) holdoff <= holdoff - 5'd1;
        // the edge after the step sees the integrator just after it ...
        if (learning && holdoff == 5'd31) i_after <= integ;
        // ... and the 24th edge after it updates the region's step
        if (learning && holdoff == 5'd8 && !step_wr) begin
          if (upd < 0)         step_q[learn_rgn] <= 10'd0;
          else if (upd > 511)  step_q[learn_rgn] <= 10'd511;
          else                 step_q[learn_rgn] <= 10'(upd);
          learning <= 1'b0;
        end
        if (adj_en) begin
          band      <= up_req ? band + 8'd1 : band_dn;
          holdoff   <= 5'd31;
          learning  <= !step_wr;
          learn_rgn <= rgn;
          learn_up  <= up_req;
        end
      end
    end
  end

endmodule
