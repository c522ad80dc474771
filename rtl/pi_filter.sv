// pi_filter: proportional-integral loop filter driving the fine code.
//
//   kp   = RECIP[FCW] << (7 + kp_shift)         RECIP = round(2^16/FCW), units
//                                                2^-24 LSB per 1/256 cycle
//   P    = e * kp / 2^24 = e * G / 2^17 (LSB)    G = RECIP << (kp_shift + g)
//   fine = sat(I / 2^16 + P, 0, 1023)
//   I   += e * ki / 2^24, ki = kp >> ki_shift   (I in 2^-16 LSB; x4 in gear)
//
// so Kp = 2^(7+kp_shift)/FCW LSB per cycle of error and Ki = Kp / 2^ki_shift:
// the fine step is a fixed share of f, so the loop gain and bandwidth do not
// move with FCW. At the reset shifts (4, 4) and a fine gain of 1e-4 of f per
// LSB, alpha = Kp * 1e-4 * FCW = 0.2 and rho = 1/16 (zeta ~ 1).
// Gear g: 2x (kp x2, ki x4) in ACQUIRE unless the override is set; 1x in TRACK.
// kp_shift + g is taken as at most 8 (alpha 3.2: far past stability already).
//
// The gains are constants held by the FCW and GAIN registers themselves
// (they change only when written); G and the fraction's scale tau/T G are
// registers that follow them, one and two cycles later.
//
// Half-cycle path. The word read at REF edge k+1 sets the fine code registered
// at that edge, so P is split by linearity into a part from registers and the
// word's parts, each scaled by a constant (one multiply deep):
//   e_k = e_(k-1) + eps_(k-1) - 256 dq - eps,   dq = dC - FCW,
//   eps = pos tau/T (+ 1/2 for a falling edge)
//   256 (base + P) = e G/2^9 + eps_prev G/2^9 + 256 base         (registers)
//                    - dq G/2 - pos (tau/T G)/2^13 - half G/4    (this word)
// base being the integrator's LSB part with this edge's band-step
// compensation, and eps G/2^9 = pos (tau/T G)/2^13 + half G/4. e*G is shared
// with the integrator; dq enters clipped to -1..1 (see below). e enters in Q8
// (the phase detector's Q12 error, floored) and the fractions unrounded: under
// 1/256 cycle apart.
//
// The integrator takes the registered error (one cycle later than P), so it
// is off the half-cycle path; on the linear loop with its code delay, at
// alpha 0.2 and rho 1/16, the extra cycle moves the phase margin from 55.0 to
// 54.5 degrees. It is clamped to 0..1023 LSB and never winds past a rail. The
// coarse loop's compensation is applied at the band-step edge.
// Preset (start) loads fine = FINE and I = FINE << 16.
module pi_filter
  import pll_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [4:0]           fcw,
  input  logic [3:0]           kp_shift,
  input  logic [3:0]           ki_shift,
  input  logic                 run,
  input  logic                 preset,
  input  logic                 gear2,
  input  logic [9:0]           fine_preset,
  input  logic [11:0]          tau_t,      // Q0.12
  input  logic signed [EW-1:0] e,          // registered error, Q8
  input  logic [4:0]           pos_prev,   // last word's edge position
  input  logic                 half_prev,  // last word's edge was falling
  input  logic signed [7:0]    dq,         // this word: dC - FCW
  input  logic [4:0]           pos,        // this word: edge position
  input  logic                 half,       // this word: falling edge
  input  logic                 adj_en,     // coarse step at this edge
  input  logic                 adj_up,     // 1: band+1 (slower), integrator up
  input  logic [9:0]           adj_amt,    // learned band step, fine LSBs
  output logic [9:0]           fine,
  output logic [9:0]           integ       // integrator in LSB (I >> 16)
);

  localparam int IW = 29;   // signed width of integrator arithmetic (I < 2^26)
  localparam logic signed [IW-1:0] I_MAX   = IW'(1023 << 16);
  localparam logic signed [IW-1:0] INC_LIM = IW'((1 << 27) - 1);
  // The fine sum, units 2^-8 LSB: the word's terms stay under 2^25.2 (dq
  // clipped to -1..1), so r saturated at +-2^26 leaves every clamp as it was.
  localparam int SW = 28;
  localparam logic signed [SW-1:0] R_LIM   = SW'(1 << 26);

  // ---- gains ----------------------------------------------------------------
  logic [12:0] kp_mant;   // RECIP[FCW]
  logic [3:0]  kp_sh;     // kp_shift
  logic [3:0]  ki_sh;     // ki_shift
  assign kp_mant = recip(fcw);
  assign kp_sh   = kp_shift;
  assign ki_sh   = ki_shift;

  logic [4:0]         sg;    // kp_shift + g, at most 8
  logic [20:0]        g_k;   // G = RECIP << sg, registered
  logic [19:0]        k3;    // tau/T * G / 2^13, registered
  logic [32:0]        ng;    // tau/T * G
  logic signed [21:0] g_s;   // G as a signed operand
  logic signed [20:0] g2_s;  // G / 2
  logic signed [19:0] g4_s;  // G / 4
  assign sg = ({1'b0, kp_sh} + {4'd0, gear2} > 5'd8) ? 5'd8 : {1'b0, kp_sh} + {4'd0, gear2};
  assign ng = tau_t * g_k;

  // G and k3 follow the gains, the gear and tau/T one and two cycles later,
  // so no product of constants sits in front of the word's path.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g_k <= 21'(recip(FCW_RST)) << KP_SH_RST;
      k3  <= 20'(((33'(NORM_RST) * 33'(recip(FCW_RST))) << KP_SH_RST) >> 13);
    end else begin
      g_k <= 21'(kp_mant) << sg;
      k3  <= 20'(ng >> 13);
    end
  end

  assign g_s  = signed'({1'b0, g_k});
  assign g2_s = signed'({1'b0, g_k[20:1]});
  assign g4_s = signed'({1'b0, g_k[20:2]});

  // ---- integrator with the coarse step --------------------------------------
  logic [25:0]          i_q;   // Q10.16, 0 .. 1023 << 16
  logic signed [IW-1:0] i_adj_w, i_adj, i_new_w, inc;
  logic signed [41:0]   eg;    // e * G
  logic signed [42:0]   inc_w;
  logic [4:0]           i_rsh; // 1 + ki_shift - g: 0..16

  assign eg    = e * g_s;
  assign i_rsh = 5'd1 + {1'b0, ki_sh} - {4'd0, gear2};
  assign inc_w = 43'(eg) >>> i_rsh;

  always_comb begin
    i_adj_w = signed'(IW'(i_q));
    if (adj_en) begin
      if (adj_up) i_adj_w = i_adj_w + signed'(IW'({adj_amt, 16'h0000}));
      else        i_adj_w = i_adj_w - signed'(IW'({adj_amt, 16'h0000}));
    end
    if (i_adj_w < 0)          i_adj = '0;
    else if (i_adj_w > I_MAX) i_adj = I_MAX;
    else                      i_adj = i_adj_w;

    if (inc_w > 43'(INC_LIM))       inc = INC_LIM;
    else if (inc_w < -43'(INC_LIM)) inc = -INC_LIM;
    else                            inc = IW'(inc_w);
    i_new_w = i_adj + inc;
  end

  // ---- proportional part and fine code, units 2^-8 LSB -------------------------
  logic signed [33:0]   t1_w;   // e G / 2^9 + eps_prev G / 2^9
  logic signed [SW-1:0] r;      // t1 + 256 base, saturated (registers only)
  logic signed [SW-1:0] s;

  logic [24:0] t3_prev;   // pos_prev * k3: < 2^25
  assign t3_prev = pos_prev * k3;
  assign t1_w    = 34'(eg >>> 9) + signed'(34'(t3_prev)) + (half_prev ? 34'(g4_s) : 34'(0));

  always_comb begin
    logic signed [34:0] r_w;
    r_w = 35'(t1_w) + 35'(signed'({1'b0, i_adj[25:16], 8'h00}));
    if (r_w > 35'(R_LIM))       r = R_LIM;
    else if (r_w < -35'(R_LIM)) r = -R_LIM;
    else                        r = SW'(r_w);
  end

  // The word's terms, one multiply deep, in one sum: the rows r, -t2, -t4 and
  // pos[j] * (-k3 << j) go through a carry-save tree of four levels and one
  // carry chain. dq enters P clipped to -1..1, which is all it takes in lock
  // and across the count hand-over at the TDC wrap; a count further off FCW
  // (over 4 % of f at FCW 24, 8 % at 12) gives a short kick this cycle, and e,
  // which keeps the whole count, brings the rest in through r a cycle later.
  typedef logic [SW-1:0] row_t;
  row_t nk3;                   // -k3
  row_t pp [5];                // pos[j] * (-k3 << j)
  row_t q1, q2;                // -t2 (dq), -t4 (falling edge)
  row_t s1, c1, s2, c2, s3, c3, s4, c4, s5, c5, s6, c6;

  // a 3:2 compressor row: a + b + c = sum + carry
  function automatic row_t csa_s(input row_t a, input row_t b, input row_t c);
    csa_s = a ^ b ^ c;
  endfunction
  function automatic row_t csa_c(input row_t a, input row_t b, input row_t c);
    csa_c = ((a & b) | (a & c) | (b & c)) << 1;
  endfunction

  assign nk3 = row_t'(-signed'(SW'(k3)));
  assign q1  = (dq == 8'sd0) ? row_t'(0) : dq[7] ? row_t'(SW'(g2_s)) : row_t'(-SW'(g2_s));
  assign q2  = half ? row_t'(-SW'(g4_s)) : row_t'(0);

  for (genvar j = 0; j < 5; j++) begin : g_pp
    assign pp[j] = pos[j] ? (nk3 << j) : row_t'(0);
  end
  assign s1 = csa_s(row_t'(r), q1, q2);   assign c1 = csa_c(row_t'(r), q1, q2);
  assign s2 = csa_s(pp[0], pp[1], pp[2]); assign c2 = csa_c(pp[0], pp[1], pp[2]);
  assign s3 = csa_s(s1, c1, s2);          assign c3 = csa_c(s1, c1, s2);
  assign s4 = csa_s(c2, pp[3], pp[4]);    assign c4 = csa_c(c2, pp[3], pp[4]);
  assign s5 = csa_s(s3, c3, s4);          assign c5 = csa_c(s3, c3, s4);
  assign s6 = csa_s(s5, c5, c4);          assign c6 = csa_c(s5, c5, c4);

  assign s = signed'(s6 + c6);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      i_q  <= {FINE_RST, 16'h0000};
      fine <= FINE_RST;
    end else if (preset) begin
      i_q  <= {fine_preset, 16'h0000};
      fine <= fine_preset;
    end else if (run) begin
      if (s < 0)                     fine <= 10'd0;
      else if (s >= SW'(1024 << 8))  fine <= 10'd1023;
      else                           fine <= s[17:8];
      if (i_new_w < 0)               i_q  <= '0;
      else if (i_new_w > I_MAX)      i_q  <= 26'(I_MAX);
      else                           i_q  <= 26'(i_new_w);
    end
  end

  assign integ = i_q[25:16];

endmodule
