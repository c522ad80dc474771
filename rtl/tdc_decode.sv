// tdc_decode: positions of the first rising and first falling ckv edge in the
// TDC word.
//
// tdc_r[i] is ckv's true polarity (i+1) stage delays before REF rose. Going up
// in i is going back in time, so a rising edge reads 1s then 0s and a falling
// edge 0s then 1s. The first rising edge is the first i with m[i] = 1 and
// m[i+1] = 0; its position is i+1 stages (1..31), and likewise for the first
// falling edge (0 then 1). An edge needs a tap on each side, so positions run
// 1..31 and 0 is never returned with a valid flag.
//
// m is the word after a three-tap majority: a single-bit bubble inside the
// word (one tap resolving against its neighbours) is removed, and a clean edge
// is not moved. The end taps are taken as they are. Half a DCO period is at
// least 14 stages at every corner (tau >= 29 ps, f <= 1.2 GHz), so no true run
// of one tap exists to be lost.
module tdc_decode (
  input  logic [31:0] tdc_r,
  output logic [4:0]  pos_rise,
  output logic        rise_ok,
  output logic [4:0]  pos_fall,
  output logic        fall_ok
);

  logic [31:0] m;

  assign m[0]  = tdc_r[0];
  assign m[31] = tdc_r[31];
  for (genvar i = 1; i < 31; i++) begin : g_maj
    assign m[i] = (tdc_r[i-1] & tdc_r[i]) | (tdc_r[i] & tdc_r[i+1]) | (tdc_r[i-1] & tdc_r[i+1]);
  end

  // Scan from the far end so that the smallest i (nearest REF) is kept.
  always_comb begin
    pos_rise = 5'd0;
    rise_ok  = 1'b0;
    pos_fall = 5'd0;
    fall_ok  = 1'b0;
    for (int i = 30; i >= 0; i--) begin
      if (m[i] && !m[i+1]) begin
        pos_rise = 5'(i + 1);
        rise_ok  = 1'b1;
      end
      if (!m[i] && m[i+1]) begin
        pos_fall = 5'(i + 1);
        fall_ok  = 1'b1;
      end
    end
  end

endmodule
