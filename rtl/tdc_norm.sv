// tdc_norm: the TDC stage delay against the reference period, and tau/T for
// the loop.
//
// Measured in the NORM state, in band 0 (the fastest band: 1.5 DCO periods
// fit in the 32-tap window at every corner), over 8 words:
//   Ts   = S / nv      the DCO period in stages: in each word the edges
//                      alternate, rising and falling, so two edges an even
//                      number 2j of edges apart are j whole periods apart and
//                      the duty cancels (design review R8). From the first
//                      edge p0 (or the second, p1, when the word holds an even
//                      number n of edges) to the last, pL: pL - p0 over
//                      (n - 1)/2 periods, or pL - p1 over (n - 2)/2. S sums the
//                      distances and nv the periods over the words with three
//                      edges or more. Each distance is read to a stage at
//                      each end; spanning all the word's whole periods (2 to
//                      3 at every corner) rather than one cuts that error two
//                      to three times (a single period read 2.2 % high at duty
//                      46 % over 8 words)
//   T    = 8 T_ref / N8, N8 the edges counted over the same 8 REF cycles
//   NORM = 65536 tau / T_ref = 65536 T / (Ts T_ref) = 2^19 nv / (S N8)  (Q0.16)
// e.g. tau 40 ps, band 0 at 2.4 GHz, 3 periods a word: S = 8 x 31.2, nv = 24,
// N8 = 384, NORM = 131.
// The division takes 16 cycles after the 8th word (udiv), while the search
// runs on counts alone; the result is written to the NORM register, which a
// register write overrides until the next NORM state. Words of fewer than
// three edges are left out; with none, NORM keeps its value.
//
// tau/T for the loop = FCW x NORM in Q0.12, rounded, registered (it changes
// only when FCW or NORM does). 12 bits: tau/T < 1 (32 tau >= T/2 ... 1.5 T).
//
// The word is registered before its edges are decoded, and the decoded
// positions before they are summed: the three-edge decode (two lowest-set-bit
// clears in series) is off the loop's word-to-fine path and gets a cycle of
// its own.
module tdc_norm
  import pll_pkg::*;
(
  input  logic        clk,        // REF; registers on its falling edge
  input  logic        rst_n,
  input  logic        clr,        // clear the sums and the words in flight (before the first word)
  input  logic        acc,        // this edge's word belongs to the measurement
  input  logic [31:0] tdc_r,
  input  logic [7:0]  dc,         // edges counted over the word's REF cycle
  input  logic [4:0]  fcw,
  input  logic [15:0] norm,       // NORM in use (register)
  output logic [15:0] norm_meas,
  output logic        norm_meas_we,
  output logic        busy,       // a measurement or its division is under way
  output logic [11:0] tau_t       // tau/T, Q0.12
);

  // ---- stage 1: the word, registered ------------------------------------------
  logic [31:0] w_q;
  logic        a_q;

  // ---- stage 2: three edges of the registered word ------------------------------
  logic [31:0] m, emask, e1, e2;
  logic [4:0]  p0, p1, pl, ne;
  logic        ok3;

  assign m[0]  = w_q[0];
  assign m[31] = w_q[31];
  for (genvar i = 1; i < 31; i++) begin : g_maj
    assign m[i] = (w_q[i-1] & w_q[i]) | (w_q[i] & w_q[i+1]) | (w_q[i-1] & w_q[i+1]);
  end
  assign emask[0] = 1'b0;
  for (genvar j = 1; j < 32; j++) begin : g_edge
    assign emask[j] = m[j-1] ^ m[j];   // an edge between taps j-1 and j: position j
  end
  assign e1 = emask & (emask - 32'd1);   // the first edge cleared
  assign e2 = e1 & (e1 - 32'd1);         // the second cleared
  assign ok3 = (e2 != 32'd0);

  always_comb begin
    p0 = 5'd0;
    p1 = 5'd0;
    pl = 5'd0;
    ne = 5'd0;
    for (int j = 31; j >= 1; j--) begin
      if (emask[j]) p0 = 5'(j);
      if (e1[j])    p1 = 5'(j);
    end
    for (int j = 1; j <= 31; j++) begin
      if (emask[j]) pl = 5'(j);
      ne = ne + 5'(emask[j]);
    end
  end

  // ---- the positions, registered ----------------------------------------------------
  logic [4:0] t_q;        // pL - p0 or pL - p1
  logic [3:0] np_q;       // whole periods between them
  logic       ok_q, b_q;  // three edges; a word of the measurement
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      t_q  <= 5'd0;
      np_q <= 4'd0;
      ok_q <= 1'b0;
      b_q  <= 1'b0;
    end else begin
      t_q  <= ne[0] ? pl - p0 : pl - p1;
      np_q <= 4'((ne - 5'd1) >> 1);      // (n - 1)/2 or (n - 2)/2
      ok_q <= ok3;
      b_q  <= a_q && !clr;
    end
  end

  // ---- sums and division ------------------------------------------------------------
  logic [7:0]  s_sum;     // S <= 8 x 31
  logic [10:0] n8;        // N8 <= 8 x 255
  logic [6:0]  nv;        // periods summed (<= 8 x 15)
  logic [3:0]  nw;        // words taken
  logic        div_go, div_busy, div_done;
  logic [15:0] quo;
  logic [1:0]  done_d;    // the two edges after the result: NORM, then tau/T, in place

  udiv #(.NW(26), .DW(19), .QW(16), .KEEP_DEN(1'b0)) u_div (   // S and N8 stand until the next NORM
    .clk (clk), .rst_n(rst_n), .go(div_go),
    .num ({nv, 19'd0}), .den(19'(s_sum * n8)),
    .quo (quo), .busy(div_busy), .done(div_done)
  );

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      w_q    <= '0;
      a_q    <= 1'b0;
      s_sum  <= '0;
      n8     <= '0;
      nv     <= '0;
      nw     <= '0;
      div_go <= 1'b0;
      done_d <= 2'b00;
    end else begin
      div_go <= 1'b0;
      done_d <= {done_d[0], div_done};
      a_q    <= acc;
      if (acc) w_q <= tdc_r;
      if (clr) begin
        a_q   <= 1'b0;
        s_sum <= '0;
        n8    <= '0;
        nv    <= '0;
        nw    <= '0;
      end else begin
        if (acc) n8 <= n8 + 11'(dc);
        if (b_q) begin
          nw <= nw + 4'd1;
          if (ok_q) begin
            s_sum <= s_sum + 8'(t_q);
            nv    <= nv + 7'(np_q);
          end
          // the 8th word is in: divide (its sum lands at this same edge)
          if (nw == 4'd7) div_go <= 1'b1;
        end
      end
    end
  end

  assign busy         = acc || a_q || b_q || div_go || div_busy || div_done || (done_d != 2'b00);
  assign norm_meas    = quo;
  assign norm_meas_we = div_done && (nv != 7'd0) && (n8 != 11'd0);

  // ---- tau/T = FCW x NORM, Q0.16 -> Q0.12 ---------------------------------------------
  logic [20:0] fn;
  assign fn = fcw * norm;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)                 tau_t <= 12'(((21'(FCW_RST) * 21'(NORM_RST)) + 21'd8) >> 4);
    else if (fn > 21'd65519)    tau_t <= 12'd4095;
    else                        tau_t <= 12'((fn + 21'd8) >> 4);
  end

endmodule
