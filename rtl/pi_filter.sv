// pi_filter: proportional-integral loop filter driving the fine code.
//
// With e = 1/2 - eps - N (phase_det) the proportional term splits into
// registers and the word (its edge and whole cycles, registered by
// phase_det's pipeline register):
//   P_k    = g Kp e_k = g Kp (1/2 - N_(k-1)) - g Kp eps_k - g Kp d_k
//          = [g kh - g Q_(k-1)]  - pos_k gk3 - half_k gkh - d_k gk1
//   Q_k    = Q_(k-1) + d_k k1 = Kp N_k (1x), kept exactly in a register
//   fine_k = sat(I_(k-1) + adj_k + P_k, 0, 1023)     (F12: 2^-12 LSB)
// The bracket is Kp psi, psi = e + eps = 1/2 - N, which only whole cycles
// change; it is kept as the register kq = g kh - g Q beside Q. The word's
// terms are a 5-bit tap position and a 4-bit signed cycle count times
// registers (loop_gain), each as radix-4 rows of register multiples; with
// I, kq and the coarse step that makes nine rows, summed in a carry-save
// tree of four levels into one carry chain. No generic multiplier is on the
// path. Q is kept in 1x units and scaled by g (x1 or x1.5); kq is formed at
// each edge with the gear and gkh that the next edge puts in place (gear_n,
// gkh_n), so it always agrees with the word's rows: a gear change then moves
// no state and puts no one-cycle step on fine (formed with the gear in place,
// kq lagged the rows by one edge at every change and stepped fine by
// (g' - g) Kp psi for a cycle: 9 LSB in the whole transistor loop at ss_hot, FCW 24).
//   I_k    = I_(k-1) + adj_k + Ki e_(k-1)           (clamped to 0..1023 LSB)
//   Ki e   = (Kp e)/32 = P/32 in TRACK (rho = 1/32); in ACQUIRE P = 1.5 Kp e
//            and Ki e = 2.25 Kp e/32 = 1.5 P/32
// P is recovered a cycle later as S - (I + adj) from two registers, so the
// integrator runs one cycle behind the proportional path (the architecture,
// Logic: the exact e may come a cycle after the proportional path).
// adj: the coarse loop's learned band step, taken off the integrator and the
// fine sum at the edge that steps the band (F12: step << 12).
// Open loop (SEARCH, FCAL, IDLE, CAL_FAIL): fine is written by the sequencer
// (set_fine) or held; the integrator is loaded by set_integ or the preset
// (start: fine = I = FINE preset), and held otherwise.
// The DAC's lines are registers decoded from the next fine code, so a write
// reaches the DCO on the edge that writes fine.
module pi_filter
  import pll_pkg::*;
(
  input  logic               clk,       // REF; registers on its falling edge
  input  logic               rst_n,
  input  logic               run,       // the word below ran the loop: fine from the sum
  input  logic               init,      // the word below initialised e (Q from 0)
  input  logic               preset,
  input  logic [9:0]         fine_preset,
  input  logic               set_fine,  // open-loop code write
  input  logic [9:0]         fine_set,
  input  logic               set_integ,
  input  logic [9:0]         integ_set,
  // constants (loop_gain)
  input  logic               gear_q,    // 1.5x gear of the g constants
  input  logic               gear_n,    // the gear from the next edge (kq is formed with it)
  input  logic [19:0]        gkh_n,     // gkh from the next edge
  input  logic [19:0]        k1,
  input  logic [21:0]        k1x3,
  input  logic [20:0]        gk1,
  input  logic signed [23:0] ngk1,
  input  logic signed [23:0] ngk1x3,
  input  logic [19:0]        gkh,
  input  logic signed [23:0] ngkh,
  input  logic signed [23:0] ngk3,
  input  logic signed [23:0] ngk3x3,
  // the last word, registered (phase_det's pipeline register)
  input  logic [4:0]         pos,
  input  logic               half,
  input  logic signed [3:0]  d_use,
  // coarse step (coarse_loop)
  input  logic               adj_en,
  input  logic               adj_up,    // band + 1 (slower): integrator up
  input  logic [8:0]         adj_amt,   // learned step, fine LSBs
  output logic [9:0]         fine,
  output logic [6:0]         dac_fr,    // the DAC's lines of fine
  output logic [6:0]         dac_fc,
  output logic [3:0]         dac_fl,
  output logic [9:0]         integ      // integrator, whole LSBs
);

  localparam int SW = 32;
  typedef logic [SW-1:0] row_t;
  localparam logic signed [SW-1:0] I_MAX = SW'(1023 << 12);

  logic [21:0]          i_q;    // integrator, F12, 0 .. 1023 << 12
  logic signed [29:0]   q_q;    // Kp N, F12 (|N| <= 126)
  logic signed [SW-1:0] s_q;    // last sum (I + adj + P)
  logic signed [SW-1:0] b_q;    // last I + adj
  logic                 g_q;    // gear of the last P
  logic                 run_q;  // the last edge closed the loop

  // ---- register part: I, adj and g (kh - Q) as three rows ----------------------------
  // kq = g kh - g Q is kept as a register beside Q (formed from Q's new value
  // and the constants at the edge that updates Q); at init Q is 0 and kq = g kh.
  logic signed [SW-1:0] kq_q, ra, ia;
  logic signed [29:0]   q_e;    // Q in use: 0 at init (N = 0)
  assign q_e  = init ? '0 : q_q;
  assign ra   = !adj_en ? SW'(0) :
                adj_up ? signed'(SW'({adj_amt, 12'h000})) : -signed'(SW'({adj_amt, 12'h000}));
  assign ia   = signed'(SW'(i_q)) + ra;

  // ---- the word's rows ------------------------------------------------------------
  function automatic row_t csa_s(input row_t a, input row_t b, input row_t c);
    csa_s = a ^ b ^ c;
  endfunction
  function automatic row_t csa_c(input row_t a, input row_t b, input row_t c);
    csa_c = ((a & b) | (a & c) | (b & c)) << 1;
  endfunction
  // -digit x k, digit 0..3, from the negative multiples
  function automatic row_t nsel(input logic [1:0] dgt, input logic signed [23:0] n1,
                                input logic signed [23:0] n3);
    case (dgt)
      2'd0:    nsel = '0;
      2'd1:    nsel = row_t'(SW'(n1));
      2'd2:    nsel = row_t'(SW'(n1)) << 1;
      default: nsel = row_t'(SW'(n3));
    endcase
  endfunction

  row_t ri, rk, rj, p0, p1, p2, ph, ma, mb;
  assign ri = row_t'(SW'(i_q));
  assign rk = init ? row_t'(SW'(gkh)) : row_t'(kq_q);
  assign rj = row_t'(ra);
  assign p0 = nsel(pos[1:0], ngk3, ngk3x3);
  assign p1 = nsel(pos[3:2], ngk3, ngk3x3) << 2;
  assign p2 = pos[4] ? (row_t'(SW'(ngk3)) << 4) : '0;
  assign ph = half ? row_t'(SW'(ngkh)) : '0;
  // -d x gk1, d = d[1:0] + 4 sd(d[3:2]), sd in -2..1
  logic [1:0] d_lo, d_hi;
  assign d_lo = d_use[1:0];
  assign d_hi = d_use[3:2];
  assign ma = nsel(d_lo, ngk1, ngk1x3);
  always_comb begin
    case (d_hi)
      2'b00:   mb = '0;
      2'b01:   mb = row_t'(SW'(ngk1)) << 2;           // sd  1: -4 gk1
      2'b10:   mb = row_t'(SW'(gk1)) << 3;            // sd -2: +8 gk1
      default: mb = row_t'(SW'(gk1)) << 2;            // sd -1: +4 gk1
    endcase
  end

  // nine rows, a Wallace tree of four levels (9 -> 6 -> 4 -> 3 -> 2)
  row_t s1, c1, s2, c2, s3, c3, s4, c4, s5, c5, s6, c6, s7, c7;
  assign s1 = csa_s(ri, rk, rj);  assign c1 = csa_c(ri, rk, rj);
  assign s2 = csa_s(p0, p1, p2);  assign c2 = csa_c(p0, p1, p2);
  assign s3 = csa_s(ph, ma, mb);  assign c3 = csa_c(ph, ma, mb);
  assign s4 = csa_s(s1, c1, s2);  assign c4 = csa_c(s1, c1, s2);
  assign s5 = csa_s(c2, s3, c3);  assign c5 = csa_c(c2, s3, c3);
  assign s6 = csa_s(s4, c4, s5);  assign c6 = csa_c(s4, c4, s5);
  assign s7 = csa_s(s6, c6, c5);  assign c7 = csa_c(s6, c6, c5);

  logic signed [SW-1:0] s;
  assign s = signed'(s7 + c7);

  // ---- Q = Kp N: d x k1 as two radix-4 rows -----------------------------------------
  logic signed [29:0] qa, qb, q_new;
  always_comb begin
    case (d_lo)
      2'd0:    qa = '0;
      2'd1:    qa = 30'(k1);
      2'd2:    qa = 30'(k1) << 1;
      default: qa = 30'(k1x3);
    endcase
    case (d_hi)
      2'b00:   qb = '0;
      2'b01:   qb = 30'(k1) << 2;
      2'b10:   qb = -(30'(k1) << 3);
      default: qb = -(30'(k1) << 2);
    endcase
  end
  assign q_new = q_e + qa + qb;
  // kq = g kh - g Q = gkh - Q - g' floor(Q/2) (g' = 1 in the 1.5x gear), as one
  // carry-save sum and one chain after Q's, exactly:
  //   2 kq = 2 gkh - 2 Q - g' (Q - Q[0]) = 2 gkh + 2 ~Q + 2 + g' (~Q + 1 + Q[0])
  // (2 floor(Q/2) = Q - Q[0], -Q = ~Q + 1), even, so kq is its half.
  localparam int KW = SW + 2;
  typedef logic [KW-1:0] krow_t;
  krow_t ka, kb, kc, kk, kys, kyc, kzs, kzc;
  logic signed [KW-1:0] kx;
  logic signed [SW-1:0] kq_new;
  assign ka  = krow_t'(gkh_n) << 1;
  assign kb  = ~krow_t'(signed'(q_new)) << 1;
  assign kc  = gear_n ? ~krow_t'(signed'(q_new)) : '0;
  assign kk  = !gear_n ? krow_t'(2) : q_new[0] ? krow_t'(4) : krow_t'(3);
  assign kys = ka ^ kb ^ kc;
  assign kyc = ((ka & kb) | (ka & kc) | (kb & kc)) << 1;
  assign kzs = kys ^ kyc ^ kk;
  assign kzc = ((kys & kyc) | (kys & kk) | (kyc & kk)) << 1;
  assign kx  = signed'(kzs + kzc);
  assign kq_new = SW'(kx >>> 1);

  // ---- integrator ------------------------------------------------------------------
  //   I_k = I + adj + inc,  inc = floor(g P / 32),  g P = P + floor(P/2) (1.5x) or P,
  //   P = S - B from the registers s_q and b_q (B = I + adj of the last word).
  // Written as P's subtraction, the gear's sum, the shift and the sum of
  // three, it is four carry chains in series (1.5 to 1.7 ns of setup slack at
  // ss_100C_1v60). With six more fraction bits it is one carry-save sum and
  // one chain, exactly:
  //   X = 64 (I + adj) + 2 P + g' (P - P[0]),   g' = 1 in the 1.5x gear, else 0
  //   floor(X / 64) = I + adj + floor((P + g' floor(P/2)) / 32)
  // (2 floor(P/2) = P - P[0]), with P = s_q + ~b_q + 1 and P[0] = s_q[0] ^ b_q[0],
  // so every row is a register or its complement, shifted.
  localparam int XW = SW + 8;
  typedef logic [XW-1:0] xrow_t;
  function automatic xrow_t xs(input logic signed [SW-1:0] v);   // sign-extended
    xs = xrow_t'(signed'(v));
  endfunction
  logic                 p0b;          // P[0]
  xrow_t                xi, xa, xs2, xb2, xgs, xgb, xk;
  xrow_t                y1, z1, y2, z2, y3, z3, y4, z4, y5, z5;
  logic signed [XW-1:0] x_sum;
  logic signed [SW-1:0] i_next;
  assign p0b  = s_q[0] ^ b_q[0];
  assign xi   = xrow_t'(i_q) << 6;
  assign xa   = xs(ra) << 6;
  assign xs2  = run_q ? xs(s_q) << 1 : '0;
  assign xb2  = run_q ? ~xs(b_q) << 1 : '0;
  assign xgs  = (run_q && g_q) ? xs(s_q) : '0;
  assign xgb  = (run_q && g_q) ? ~xs(b_q) : '0;
  // the +1s of the two complements (2 and g') and g' (-P[0])
  assign xk   = !run_q ? '0 : !g_q ? xrow_t'(2) : p0b ? xrow_t'(2) : xrow_t'(3);
  // seven rows: 7 -> 5 -> 4 -> 3 -> 2
  function automatic xrow_t xsum(input xrow_t a, input xrow_t b, input xrow_t c);
    xsum = a ^ b ^ c;
  endfunction
  function automatic xrow_t xcar(input xrow_t a, input xrow_t b, input xrow_t c);
    xcar = ((a & b) | (a & c) | (b & c)) << 1;
  endfunction
  assign y1 = xsum(xi, xa, xs2);   assign z1 = xcar(xi, xa, xs2);
  assign y2 = xsum(xb2, xgs, xgb); assign z2 = xcar(xb2, xgs, xgb);
  assign y3 = xsum(y1, z1, y2);    assign z3 = xcar(y1, z1, y2);
  assign y4 = xsum(z2, xk, y3);    assign z4 = xcar(z2, xk, y3);
  assign y5 = xsum(z3, y4, z4);    assign z5 = xcar(z3, y4, z4);
  assign x_sum  = signed'(y5 + z5);
  assign i_next = SW'(x_sum >>> 6);

  // next fine code and its DAC lines (decoded before the select, off the sum's path)
  localparam logic [17:0] LN_0 = dac_lines(10'd0);
  localparam logic [17:0] LN_1023 = dac_lines(10'd1023);
  logic [9:0]  fine_nx, fine_s;
  logic [17:0] lines_nx, ln_s, ln_p, ln_w;
  assign fine_s = s[21:12];
  assign ln_s   = dac_lines(fine_s);
  assign ln_p   = dac_lines(fine_preset);
  assign ln_w   = dac_lines(fine_set);
  always_comb begin
    if (preset) begin
      fine_nx = fine_preset;  lines_nx = ln_p;
    end else if (set_fine) begin
      fine_nx = fine_set;     lines_nx = ln_w;
    end else if (set_integ || !run) begin
      fine_nx = fine;         lines_nx = {dac_fr, dac_fc, dac_fl};
    end else if (s < 0) begin
      fine_nx = 10'd0;        lines_nx = LN_0;
    end else if (s > I_MAX) begin
      fine_nx = 10'd1023;     lines_nx = LN_1023;
    end else begin
      fine_nx = fine_s;       lines_nx = ln_s;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine                     <= FINE_RST;
      {dac_fr, dac_fc, dac_fl} <= dac_lines(FINE_RST);
    end else begin
      fine                     <= fine_nx;
      {dac_fr, dac_fc, dac_fl} <= lines_nx;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      i_q   <= 22'(FINE_RST) << 12;
      q_q   <= '0;
      kq_q  <= '0;
      s_q   <= '0;
      b_q   <= '0;
      g_q   <= 1'b0;
      run_q <= 1'b0;
    end else if (preset) begin
      i_q   <= 22'(fine_preset) << 12;
      q_q   <= '0;
      kq_q  <= signed'(SW'(gkh_n));
      run_q <= 1'b0;
    end else if (set_fine || set_integ) begin
      // the sequencer writes codes: the loop is open from this edge
      if (set_integ) i_q  <= 22'(integ_set) << 12;
      q_q   <= '0;
      kq_q  <= signed'(SW'(gkh_n));
      run_q <= 1'b0;
    end else begin
      run_q <= run;
      if (run) begin
        s_q <= s;
        b_q <= ia;
        g_q <= gear_q;
        q_q  <= q_new;
        kq_q <= kq_new;
        if (i_next < 0)            i_q <= '0;
        else if (i_next > I_MAX)   i_q <= 22'(I_MAX);
        else                       i_q <= 22'(i_next);
      end else begin
        q_q  <= '0;      // open: N is 0 when the loop next closes (init)
        kq_q <= signed'(SW'(gkh_n));
      end
    end
  end

  assign integ = i_q[21:12];

endmodule
