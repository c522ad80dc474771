// pll_pkg: constants shared by the loop logic of the clock generator.
//
// State codes of the sequencer (STATUS[6:4]). BIAS, SEARCH, ACQUIRE and
// CAL_FAIL have their codes reserved here; the sequencer does not enter them
// yet (see seq).
package pll_pkg;

  // Codes of states not built yet are unused for now.
  /* verilator lint_off UNUSEDPARAM */
  localparam logic [2:0] ST_RESET    = 3'd0;
  localparam logic [2:0] ST_IDLE     = 3'd1;
  localparam logic [2:0] ST_BIAS     = 3'd2;
  localparam logic [2:0] ST_SEARCH   = 3'd3;
  localparam logic [2:0] ST_ACQUIRE  = 3'd4;
  localparam logic [2:0] ST_TRACK    = 3'd5;
  localparam logic [2:0] ST_CAL_FAIL = 3'd6;
  /* verilator lint_on UNUSEDPARAM */

  // Phase error: signed, Q8 (1/256 DCO cycle), saturating at +-2048 cycles.
  localparam int EW = 20;

  // Register reset values.
  localparam logic [4:0]  FCW_RST   = 5'd24;   // 1.2 GHz
  localparam logic [11:0] NORM_RST  = 12'd187; // round(4096 * 38 ps / 833 ps), tt at FCW 24
  localparam logic [7:0]  STEP_RST  = 8'd100;  // band-step seed in fine LSBs
  localparam logic [7:0]  BAND_RST  = 8'd128;  // mid bank
  localparam logic [9:0]  FINE_RST  = 10'd512; // mid fine range
  localparam logic [3:0]  KP_SH_RST = 4'd4;    // Kp = 2^(7+4)/FCW LSB a cycle: alpha ~ 0.2
  localparam logic [3:0]  KI_SH_RST = 4'd4;    // Ki = Kp/16: zeta ~ 1 at alpha = 0.2

  // Coarse tracking window on the integrator, in fine LSBs (30 and 70 % of 0..1023).
  localparam logic [9:0] WIN_LO = 10'd307;
  localparam logic [9:0] WIN_HI = 10'd716;

  // round(2^16 / FCW) for FCW 12..24: Kp = RECIP << (7 + kp_shift) in 2^-24 LSB
  // per 1/256 cycle, so the loop gain Kp * Kdco is the same at every FCW.
  function automatic logic [12:0] recip(input logic [4:0] fcw);
    case (fcw)
      5'd12:   recip = 13'd5461;
      5'd13:   recip = 13'd5041;
      5'd14:   recip = 13'd4681;
      5'd15:   recip = 13'd4369;
      5'd16:   recip = 13'd4096;
      5'd17:   recip = 13'd3855;
      5'd18:   recip = 13'd3641;
      5'd19:   recip = 13'd3449;
      5'd20:   recip = 13'd3277;
      5'd21:   recip = 13'd3121;
      5'd22:   recip = 13'd2979;
      5'd23:   recip = 13'd2849;
      default: recip = 13'd2731;   // 24 (the register refuses anything outside 12..24)
    endcase
  endfunction

endpackage
