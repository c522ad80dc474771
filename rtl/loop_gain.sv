// loop_gain: the loop filter's constants, registers computed from KF, FCW,
// tau/T and the gear.
//
//   alpha = Kp Kfine FCW = 0.10, Kfine = KF / 2^20 (share of f per fine LSB)
//   Kp    = 0.10 x 2^20 / (KF FCW) fine LSB per cycle of phase error,
//           held in Q8.8: kp = round(0.10 x 2^28 / (KF FCW)) = 26843546 / (KF FCW)
//   e.g. KF 131 (125 ppm/LSB), FCW 24: kp = 8538, Kp = 33.4 LSB/cycle;
//        KF 92 (87.5 ppm), FCW 12: Kp = 95 LSB/cycle.
//   Ki    = Kp / 32 (rho = 1/32), taken by the filter as a shift
//   gear  in ACQUIRE: Kp x 1.5 (and Ki x 2.25, in the filter)
// kp is divided (udiv, 16 cycles) whenever KF or FCW differs from the pair
// it was computed from; kp_ok is low meanwhile. The word's constants, in
// 2^-12 fine LSB (F12) and signed as their rows enter the fine sum, follow
// kp and tau/T a cycle later and the gear two cycles later (g kp is
// registered first; gear_q names the gear of the set in place):
//   k1     = Kp x 1 cycle              = kp << 4  (1x: the filter's N term)
//   gk1    = g Kp x 1 cycle,  gkh = g Kp x 1/2 cycle
//   gk3    = g Kp x tau/T (one TDC stage) = (g kp x tau/T_Q12) >> 8
// and the 3x multiples that the radix-4 rows select. Only products of
// registers sit here, one multiply of two registers into a register; none is
// on the word's path to fine.
module loop_gain
  import pll_pkg::*;
(
  input  logic               clk,      // REF; registers on its falling edge
  input  logic               rst_n,
  input  logic [7:0]         kf,
  input  logic [4:0]         fcw,
  input  logic [11:0]        tau_t,    // Q0.12
  input  logic               gear,     // 1.5x gear (ACQUIRE, no override)
  output logic               kp_ok,    // kp is that of the KF and FCW in place
  output logic               gear_q,   // the gear of the g constants below
  output logic               gear_n,   // the gear of the set in place from the next edge
  output logic [19:0]        gkh_n,    // gkh of that set (the filter forms kq with it)
  output logic [19:0]        k1,       // 1x, F12 per cycle
  output logic [21:0]        k1x3,
  output logic [20:0]        gk1,      // F12 per cycle
  output logic signed [23:0] ngk1,     // -gk1
  output logic signed [23:0] ngk1x3,   // -3 gk1
  output logic [19:0]        gkh,      // F12 per half cycle
  output logic signed [23:0] ngkh,     // -gkh
  output logic signed [23:0] ngk3,     // -gk3, F12 per TDC stage
  output logic signed [23:0] ngk3x3    // -3 gk3
);

  localparam logic [24:0] KP_NUM = 25'd26843546;   // round(0.10 x 2^28)
  localparam logic [15:0] KP_RST = 16'(KP_NUM / (25'(KF_RST) * 25'(FCW_RST)));

  logic [7:0]  kf_u;
  logic [4:0]  fcw_u;
  logic        go, busy, done;
  logic [15:0] quo;
  logic [12:0] kf_fcw;
  logic [15:0] kp;       // Q8.8 LSB per cycle, 1x

  assign kf_fcw = kf * fcw;
  assign go     = !busy && !done && (kf != kf_u || fcw != fcw_u);
  assign kp_ok  = !busy && !done && (kf == kf_u) && (fcw == fcw_u);

  udiv #(.NW(25), .DW(13), .QW(16), .KEEP_DEN(1'b0)) u_div (   // a KF or FCW changed meanwhile divides again
    .clk(clk), .rst_n(rst_n), .go(go), .num(KP_NUM), .den(kf_fcw),
    .quo(quo), .busy(busy), .done(done)
  );

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kf_u  <= KF_RST;
      fcw_u <= FCW_RST;
      kp    <= KP_RST;
    end else begin
      if (go) begin
        kf_u  <= kf;
        fcw_u <= fcw;
      end
      if (done) kp <= quo;
    end
  end

  // ---- the word's constants -------------------------------------------------------
  logic [16:0] kpg;    // g kp, Q9.8, registered
  logic        gear_d; // the gear of kpg
  logic [28:0] k3w;    // g kp x tau/T, 2^-20 LSB per stage
  logic [20:0] gk3;
  assign k3w = kpg * tau_t;
  assign gk3 = 21'(k3w >> 8);
  // the set that the next edge puts in place, for registers formed one edge
  // ahead of their use (the filter's kq): wires from kpg and gear_d
  assign gear_n = gear_d;
  assign gkh_n  = 20'(kpg) << 3;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gear_q <= 1'b0;
      gear_d <= 1'b0;
      kpg    <= 17'(KP_RST);
      k1     <= 20'(KP_RST) << 4;
      k1x3   <= 22'(KP_RST) * 22'd48;
      gk1    <= 21'(KP_RST) << 4;
      ngk1   <= -(24'(KP_RST) << 4);
      ngk1x3 <= -(24'(KP_RST) * 24'd48);
      gkh    <= 20'(KP_RST) << 3;
      ngkh   <= -(24'(KP_RST) << 3);
      ngk3   <= '0;
      ngk3x3 <= '0;
    end else begin
      gear_d <= gear;
      kpg    <= gear ? 17'(kp) + 17'(kp >> 1) : 17'(kp);
      gear_q <= gear_d;
      k1     <= 20'(kp) << 4;
      k1x3   <= 22'(kp) * 22'd48;   // (1x constants: their kp may lead kpg by a cycle after a division)
      gk1    <= 21'(kpg) << 4;
      ngk1   <= -(24'(kpg) << 4);
      ngk1x3 <= -(24'(kpg) * 24'd48);
      gkh    <= 20'(kpg) << 3;
      ngkh   <= -(24'(kpg) << 3);
      ngk3   <= -24'(gk3);
      ngk3x3 <= -(24'(gk3) * 24'd3);
    end
  end

endmodule
