// regs: REF-synchronous register port of the loop logic.
//
// Map (reg_addr, 8-bit data):
//   0 FCW    [4:0] frequency control word 12..24 (reset 24). Any other written
//                  byte is refused: FCW, gains and loop are left as they were
//                  and STATUS.err is set. A valid write restarts the sequencer
//                  (state IDLE); the loop gains follow FCW and GAIN.
//   1 CTRL   [4] start (write 1: one-cycle pulse, preset then TRACK; reads 0)
//            [3] gear override (1 = 1x tracking gear always)
//            [2] track enable (coarse tracking; reset 1)
//            [1] freeze (stops coarse tracking; reset 0)
//            [0] pd (power-down of the analog blocks; reset 0)
//   2 GAIN   [7:4] kp_shift (reset 4), [3:0] ki_shift (reset 4)
//   3 STATUS read only: [6:4] state, [3] err, [2] cal_fail, [1] lol, [0] lock
//   4 BAND   write: band preset; read: band now driven
//   5 FINE   [7:0]  write: fine preset bits 7..0; read: fine now driven
//   6 FINE   [1:0]  write: fine preset bits 9..8; read: fine bits 9..8
//   7 NORM   [7:0]  tau/T in Q0.12 = round(4096 tau/T), bits 7..0
//   8 NORM   [3:0]  bits 11..8 (reset 187: 38 ps over 833 ps, tt at FCW 24)
//   9 STEP   band-step seed in fine LSBs, loaded into every region's learned
//            step when written (reset 100)
//   others read 0; writes to them are ignored.
//
// The port has no read strobe, so STATUS.err clears on a valid FCW write
// (not on a read).
//
// Pulses start, fcw_wr and step_wr are registered: a write at REF edge
// k raises them for one cycle, and the loop acts on them at edge k+1, when
// the written fields are already in place.
module regs
  import pll_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,
  // read-back
  input  logic [2:0]  state,
  input  logic        cal_fail,
  input  logic        lol,
  input  logic        lock,
  input  logic [7:0]  band,
  input  logic [9:0]  fine,
  // fields
  output logic [4:0]  fcw,
  output logic        fcw_wr,      // a valid FCW was written
  output logic        start,
  output logic        pd,
  output logic        freeze,
  output logic        track_en,
  output logic        gear_ovr,
  output logic [3:0]  kp_shift,
  output logic [3:0]  ki_shift,
  output logic [7:0]  band_preset,
  output logic [9:0]  fine_preset,
  output logic [11:0] norm,
  output logic [7:0]  step_seed,
  output logic        step_wr
);

  logic err;   // STATUS[3]: an FCW write was refused

  logic fcw_ok;
  assign fcw_ok = (wdata >= 8'd12) && (wdata <= 8'd24);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fcw         <= FCW_RST;
      fcw_wr      <= 1'b0;
      start       <= 1'b0;
      pd          <= 1'b0;
      freeze      <= 1'b0;
      track_en    <= 1'b1;
      gear_ovr    <= 1'b0;
      kp_shift    <= KP_SH_RST;
      ki_shift    <= KI_SH_RST;
      band_preset <= BAND_RST;
      fine_preset <= FINE_RST;
      norm        <= NORM_RST;
      step_seed   <= STEP_RST;
      step_wr     <= 1'b0;
      err         <= 1'b0;
    end else begin
      fcw_wr  <= 1'b0;
      start   <= 1'b0;
      step_wr <= 1'b0;
      if (we) begin
        case (addr)
          4'd0: if (fcw_ok) begin
                  fcw    <= wdata[4:0];
                  fcw_wr <= 1'b1;
                  err    <= 1'b0;
                end else begin
                  err    <= 1'b1;
                end
          4'd1: begin
                  start    <= wdata[4];
                  gear_ovr <= wdata[3];
                  track_en <= wdata[2];
                  freeze   <= wdata[1];
                  pd       <= wdata[0];
                end
          4'd2: begin
                  kp_shift <= wdata[7:4];
                  ki_shift <= wdata[3:0];
                end
          4'd4: band_preset       <= wdata;
          4'd5: fine_preset[7:0]  <= wdata;
          4'd6: fine_preset[9:8]  <= wdata[1:0];
          4'd7: norm[7:0]         <= wdata;
          4'd8: norm[11:8]        <= wdata[3:0];
          4'd9: begin
                  step_seed <= wdata;
                  step_wr   <= 1'b1;
                end
          default: ;
        endcase
      end
    end
  end

  // read-back fields as whole vectors (Icarus tracks part-selects in always_comb coarsely)
  logic [7:0] fine_lo, fine_hi, norm_lo, norm_hi;
  assign fine_lo = fine[7:0];
  assign fine_hi = {6'b000000, fine[9:8]};
  assign norm_lo = norm[7:0];
  assign norm_hi = {4'b0000, norm[11:8]};

  always_comb begin
    case (addr)
      4'd0:    rdata = {3'b000, fcw};
      4'd1:    rdata = {4'b0000, gear_ovr, track_en, freeze, pd};
      4'd2:    rdata = {kp_shift, ki_shift};
      4'd3:    rdata = {1'b0, state, err, cal_fail, lol, lock};
      4'd4:    rdata = band;
      4'd5:    rdata = fine_lo;
      4'd6:    rdata = fine_hi;
      4'd7:    rdata = norm_lo;
      4'd8:    rdata = norm_hi;
      4'd9:    rdata = step_seed;
      default: rdata = 8'h00;
    endcase
  end

endmodule
