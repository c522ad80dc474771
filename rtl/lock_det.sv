// lock_det: lock and loss-of-lock indication.
//
//   lock: 16 consecutive cycles with |e| < max(1/8 cycle, 3 tau/T), at most
//         7/32 cycle (Q12: 512 <= 3 tau_t <= 896). A settled loop's limit
//         cycle reads e up to 2.2 TDC steps (ss_hot); three steps hold it
//         with margin, and 7/32 stays below the loss threshold of 1/4.
//   lol:  once lock has been shown, 4 consecutive cycles with |e| > 1/4 cycle
//         (1024), or fine at a rail (0 or 1023) for 64 consecutive cycles.
//         It drops lock, pulses lol_ev (the sequencer goes back to ACQUIRE
//         with the band kept) and sets the sticky lol, which CTRL.clear
//         clears. Lock may return while the sticky lol stands.
// restart (the loop opened, or e initialised) clears the counts and lock.
// e_ok: e holds a closed-loop error (the last edge ran the loop).
module lock_det
  import pll_pkg::*;
(
  input  logic                 clk,       // REF; registers on its falling edge
  input  logic                 rst_n,
  input  logic                 e_ok,
  input  logic                 restart,
  input  logic                 clear,     // CTRL.clear: the sticky lol
  input  logic signed [EW-1:0] e,         // Q12
  input  logic [11:0]          tau_t,     // Q0.12
  input  logic [9:0]           fine,
  output logic                 lock,
  output logic                 lol,       // sticky
  output logic                 lol_ev     // one-cycle pulse at the loss
);

  logic [EW-1:0] mag;
  logic [13:0]   tau3;
  logic [13:0]   thr;
  logic          near, far, rail;
  logic [4:0]    near_cnt;   // to 16
  logic [2:0]    far_cnt;    // to 4
  logic [6:0]    rail_cnt;   // to 64
  logic          armed;

  assign mag  = e[EW-1] ? EW'(-e) : EW'(e);
  assign tau3 = {2'b00, tau_t} + {1'b0, tau_t, 1'b0};
  assign thr  = (tau3 < 14'd512) ? 14'd512 : (tau3 > 14'd896) ? 14'd896 : tau3;
  assign near = mag < EW'(thr);
  assign far  = mag > EW'(1024);
  assign rail = (fine == 10'd0) || (fine == 10'd1023);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock     <= 1'b0;
      lol      <= 1'b0;
      lol_ev   <= 1'b0;
      near_cnt <= 5'd0;
      far_cnt  <= 3'd0;
      rail_cnt <= 7'd0;
      armed    <= 1'b0;
    end else begin
      lol_ev <= 1'b0;
      if (clear) lol <= 1'b0;
      if (restart || !e_ok) begin
        lock     <= 1'b0;
        near_cnt <= 5'd0;
        far_cnt  <= 3'd0;
        rail_cnt <= 7'd0;
        armed    <= 1'b0;
      end else begin
        near_cnt <= near ? ((near_cnt == 5'd16) ? near_cnt : near_cnt + 5'd1) : 5'd0;
        far_cnt  <= far  ? ((far_cnt  == 3'd4)  ? far_cnt  : far_cnt  + 3'd1) : 3'd0;
        rail_cnt <= rail ? ((rail_cnt == 7'd64) ? rail_cnt : rail_cnt + 7'd1) : 7'd0;
        if (near && near_cnt == 5'd15) begin
          lock  <= 1'b1;
          armed <= 1'b1;
        end
        if (armed && ((far && far_cnt == 3'd3) || (rail && rail_cnt == 7'd63))) begin
          lol      <= 1'b1;
          lol_ev   <= 1'b1;
          lock     <= 1'b0;
          armed    <= 1'b0;
          near_cnt <= 5'd0;
        end
      end
    end
  end

endmodule
