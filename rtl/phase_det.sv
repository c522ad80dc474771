// phase_det: phase error of the DCO against the reference, in DCO cycles.
//
//   eps   = pos_rise * tau/T                     (fraction of a cycle since the
//                                                 last ckv rising edge)
//         = pos_fall * tau/T + 1/2               when no rising edge is in the window
//   dC    = (cnt_r - cnt_prev) mod 256
//   e    += FCW - dC - (eps - eps_prev)          (saturating at +-2048 cycles)
//
// The variable phase at REF is count + eps, so a fast DCO (dC > FCW) drives e
// negative. dC - FCW is taken in -128..127 (the window centred on FCW, so any
// count from FCW-128 to FCW+127 edges a cycle is read right), as the count
// less cnt_prev + FCW, which is kept instead of cnt_prev. On init (entering
// TRACK from the preset, or ACQUIRE later) e is set to 1/2 - eps, so that
// e = 0 parks the tracked rising edge half a DCO period from REF (tap ~
// min(T/tau, 32)/2), away from the TDC wrap where count and fraction hand
// over; cnt_prev and the edge are taken from the same word. With neither edge
// in the window (no ckv) the last edge stands.
//
// e is kept in Q12 (1/4096 cycle) with the fraction pos * tau/T exact, and
// handed on in Q8 (its top EW bits, floor). eps is not wrapped at one cycle:
// the first edge is the most recent one, so eps < 1 for a right tau/T, and
// for a tau/T a few % high eps just over 1 is nearer the truth than its wrap.
//
// The new error is due at the REF edge that reads the word, so it is one sum
// of rows through a carry-save tree of four levels and one carry chain:
// e, eps_prev (registers), -4096 dq, -2048 half and pos[j] * (-tau/T << j).
// The fine code needs the word sooner than e does (see pi_filter): this block
// hands on the registered e, the last word's edge, and this word's dq and
// edge (pos, half).
module phase_det
  import pll_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 run,      // loop closed: update e every cycle
  input  logic                 init,     // park the lock point from this word
  input  logic [4:0]           fcw,
  input  logic [11:0]          tau_t,    // Q0.12
  input  logic [31:0]          tdc_r,    // re-registered on REF falling edge
  input  logic [7:0]           cnt_r,
  output logic signed [EW-1:0] e,        // registered, saturated, Q8
  output logic signed [7:0]    dq,       // dC - FCW, this word
  output logic [4:0]           pos,      // edge used, stages
  output logic                 half,     // it is a falling edge: + 1/2 cycle
  output logic [4:0]           pos_prev, // the last word's edge
  output logic                 half_prev
);

  localparam int QW = EW + 4;            // e in Q12
  localparam int RW = QW + 2;            // row width of the sum
  typedef logic [RW-1:0] row_t;
  localparam logic signed [RW-1:0] E_MAX = RW'((1 << (QW - 1)) - 1);
  localparam logic signed [RW-1:0] E_MIN = RW'(-(1 << (QW - 1)));

  // ---- edge of this word --------------------------------------------------
  logic [4:0] pos_rise, pos_fall;
  logic       rise_ok, fall_ok;

  tdc_decode u_dec (
    .tdc_r   (tdc_r),
    .pos_rise(pos_rise),
    .rise_ok (rise_ok),
    .pos_fall(pos_fall),
    .fall_ok (fall_ok)
  );

  assign pos  = rise_ok ? pos_rise : fall_ok ? pos_fall : pos_prev;
  assign half = rise_ok ? 1'b0     : fall_ok ? 1'b1     : half_prev;

  // ---- the sum ----------------------------------------------------------------
  logic signed [QW-1:0] e12;       // error, Q12
  logic [7:0]           cnt_exp;   // cnt_prev + FCW: the count a locked DCO gives
  logic [17:0]          eps_prev;  // last word's fraction, Q12, up to 1.5 cycles
  row_t                 ntau;      // -tau/T
  row_t                 a0, a1, a2, a3;
  row_t                 pp [5];
  row_t                 s1, c1, s2, c2, s3, c3, s4, c4, s5, c5, s6, c6, s7, c7;
  logic signed [RW-1:0] e_next;

  // a 3:2 compressor row: a + b + c = sum + carry
  function automatic row_t csa_s(input row_t a, input row_t b, input row_t c);
    csa_s = a ^ b ^ c;
  endfunction
  function automatic row_t csa_c(input row_t a, input row_t b, input row_t c);
    csa_c = ((a & b) | (a & c) | (b & c)) << 1;
  endfunction

  assign dq       = signed'(cnt_r - cnt_exp);
  assign eps_prev = 18'(pos_prev * tau_t) + (half_prev ? 18'd2048 : 18'd0);
  assign ntau     = row_t'(-signed'(RW'(tau_t)));

  // init: e = 2048 - eps from this word alone
  assign a0 = init ? row_t'(2048) : row_t'(e12);
  assign a1 = init ? row_t'(0)    : row_t'(eps_prev);
  assign a2 = init ? row_t'(0)    : row_t'(-(RW'(dq) <<< 12));
  assign a3 = half ? row_t'(-2048) : row_t'(0);
  for (genvar j = 0; j < 5; j++) begin : g_pp
    assign pp[j] = pos[j] ? (ntau << j) : row_t'(0);
  end

  assign s1 = csa_s(a0, a1, a2);          assign c1 = csa_c(a0, a1, a2);
  assign s2 = csa_s(a3, pp[0], pp[1]);    assign c2 = csa_c(a3, pp[0], pp[1]);
  assign s3 = csa_s(pp[2], pp[3], pp[4]); assign c3 = csa_c(pp[2], pp[3], pp[4]);
  assign s4 = csa_s(s1, c1, s2);          assign c4 = csa_c(s1, c1, s2);
  assign s5 = csa_s(c2, s3, c3);          assign c5 = csa_c(c2, s3, c3);
  assign s6 = csa_s(s4, c4, s5);          assign c6 = csa_c(s4, c4, s5);
  assign s7 = csa_s(s6, c6, c5);          assign c7 = csa_c(s6, c6, c5);
  assign e_next = signed'(s7 + c7);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      e12       <= '0;
      pos_prev  <= 5'd0;
      half_prev <= 1'b0;
      cnt_exp   <= 8'd0;
    end else if (init || run) begin
      if (e_next > E_MAX)      e12 <= QW'(E_MAX);
      else if (e_next < E_MIN) e12 <= QW'(E_MIN);
      else                     e12 <= QW'(e_next);
      pos_prev  <= pos;
      half_prev <= half;
      cnt_exp   <= cnt_r + {3'b000, fcw};
    end
  end

  assign e = e12[QW-1:4];

endmodule
