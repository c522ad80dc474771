// behav_tdc_counter: behavioural stand-in for the TDC, retime and counter blocks,
// used only by the behavioural loop (make loop-behav). Same function as the
// transistor blocks of the architecture, Blocks, ports and budgets:
//   tap i (0..31) holds ckv as it was (i+1)*tau + t_off before REF rose,
//   true polarity; the taps and the sampled count are re-registered on REF's
//   falling edge; CKR = REF through a ckv rising-edge then a ckv falling-edge
//   flop; the count of ckv rising edges is sampled on CKR.
// tau comes from the +tau_psN plusarg (default 38 ps).
`timescale 1ps/1ps
module behav_tdc_counter (input ref_clk, input ckv, output reg [31:0] tdc_r, output reg [7:0] cnt_r);
  real tau = 38.0, t_off = 20.0;
  integer tau_arg;
  // the last 16 ckv edges: time and the level after the edge
  real    edge_t [0:15];
  reg     edge_v [0:15];
  integer head = 0, k;
  initial begin
    if ($value$plusargs("tau_ps%d", tau_arg)) tau = tau_arg;
    for (k = 0; k < 16; k = k + 1) begin edge_t[k] = -1.0e9; edge_v[k] = 1'b0; end
    tdc_r = 32'd0; cnt_r = 8'd0;
  end
  always @(ckv) begin
    head = (head + 1) % 16;
    edge_t[head] = $realtime;
    edge_v[head] = ckv;
  end
  // level of ckv at time t from the edge history
  function level_at(input real t);
    integer j, idx;
    begin
      level_at = edge_v[(head + 1) % 16];  // oldest known level
      for (j = 15; j >= 0; j = j - 1) begin
        idx = (head - j + 16) % 16;
        if (edge_t[idx] <= t) level_at = edge_v[idx];
      end
    end
  endfunction
  reg [31:0] s;
  integer i;
  always @(posedge ref_clk)
    for (i = 0; i < 32; i = i + 1) s[i] = level_at($realtime - (i + 1) * tau - t_off);
  // retime and counter
  reg [7:0] cnt = 8'd0, cnt_s = 8'd0;
  reg q1 = 1'b0, ckr = 1'b0;
  always @(posedge ckv) begin cnt <= cnt + 8'd1; q1 <= ref_clk; end
  always @(negedge ckv) ckr <= q1;
  always @(posedge ckr) cnt_s <= cnt;
  always @(negedge ref_clk) begin tdc_r <= s; cnt_r <= cnt_s; end
endmodule
