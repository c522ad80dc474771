// lock_det: lock and loss-of-lock indication.
//
//   lock: 16 consecutive cycles with |e| < max(1/8 cycle, 2 tau/T)
//         (Q8: max(32, NORM/8)), so the window stays above one TDC step
//         even at tau/T = 0.072; lock then holds until lol or the loop stops.
//   lol:  4 consecutive cycles with |e| > 1/4 cycle (64), or the fine code at
//         a rail (0 or 1023) for 64 consecutive cycles. lol is armed once lock
//         has been shown since the last start, is sticky until the next start,
//         and drops lock.
// Start clears both. e is the phase detector's registered error.
module lock_det
  import pll_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 run,
  input  logic                 clear,     // start
  input  logic signed [EW-1:0] e,
  input  logic [8:0]           two_tau,   // 2 tau/T in Q8 = NORM / 8
  input  logic [9:0]           fine,
  output logic                 lock,
  output logic                 lol
);

  logic [EW-1:0] mag;
  logic [8:0]    thr;
  logic          near, far, rail;
  logic [4:0]    near_cnt;   // to 16
  logic [2:0]    far_cnt;    // to 4
  logic [6:0]    rail_cnt;   // to 64
  logic          armed;

  assign mag  = e[EW-1] ? EW'(-e) : EW'(e);
  assign thr  = (two_tau > 9'd32) ? two_tau : 9'd32;
  assign near = mag < EW'(thr);
  assign far  = mag > EW'(64);
  assign rail = (fine == 10'd0) || (fine == 10'd1023);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock     <= 1'b0;
      lol      <= 1'b0;
      near_cnt <= 5'd0;
      far_cnt  <= 3'd0;
      rail_cnt <= 7'd0;
      armed    <= 1'b0;
    end else if (clear || !run) begin
      lock     <= 1'b0;
      near_cnt <= 5'd0;
      far_cnt  <= 3'd0;
      rail_cnt <= 7'd0;
      armed    <= 1'b0;
      if (clear) lol <= 1'b0;
    end else begin
      near_cnt <= near ? ((near_cnt == 5'd16) ? near_cnt : near_cnt + 5'd1) : 5'd0;
      far_cnt  <= far  ? ((far_cnt  == 3'd4)  ? far_cnt  : far_cnt  + 3'd1) : 3'd0;
      rail_cnt <= rail ? ((rail_cnt == 7'd64) ? rail_cnt : rail_cnt + 7'd1) : 7'd0;
      if (near && near_cnt == 5'd15 && !lol) begin
        lock  <= 1'b1;
        armed <= 1'b1;
      end
      if (armed && ((far && far_cnt == 3'd3) || (rail && rail_cnt == 7'd63))) begin
        lol  <= 1'b1;
        lock <= 1'b0;
      end
    end
  end

endmodule
