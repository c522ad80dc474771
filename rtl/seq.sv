// seq: loop sequencer (minimal).
//
// Built: RESET (while rst_n is low) -> IDLE at the first REF edge; start ->
// TRACK from the preset (BAND, FINE; the phase detector parks its lock point);
// the loop stays open for one more edge (settle) and the phase detector
// starts again there: the count read at the start edge was taken at the edge
// before, over a cycle at the old codes, so the first count at the preset
// codes is read one edge later;
// a valid FCW write -> IDLE from any state (IDLE holds band and fine). pd is
// CTRL.pd, passed on by the top.
//
// Not built: BIAS (wait for two consecutive non-zero one-cycle counts that
// agree within +-1, time-out to CAL_FAIL), SEARCH (binary search on band),
// ACQUIRE (2x gear, normalisation averaging) and CAL_FAIL (end band recounted
// with fine at its rail). Rule for BIAS: the count check may pass only 0.3 us
// (16 REF cycles) after pd falls, so that a DCO whose bias is still rising
// does not hand the search a slow first count (a wrong first bit that the
// binary search cannot undo). Their codes are reserved in pll_pkg, and the gear
// and the phase detector's init already take ACQUIRE. cal_fail reads 0.
module seq
  import pll_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       fcw_wr,
  input  logic       gear_ovr,
  output logic [2:0] state,
  output logic       preset,    // this edge loads the preset and enters TRACK
  output logic       restart,   // the phase detector starts again (preset and the edge after)
  output logic       run,       // loop closed
  output logic       gear2,     // 2x acquisition gear
  output logic       cal_fail
);

  logic settle;   // the edge after the preset: counts still span the old codes
  assign preset   = start && !fcw_wr;
  assign restart  = preset || settle;
  // the edge that takes a new FCW already holds the loop (IDLE follows)
  assign run      = ((state == ST_TRACK) || (state == ST_ACQUIRE)) && !fcw_wr && !settle;
  assign gear2    = (state == ST_ACQUIRE) && !gear_ovr;
  assign cal_fail = (state == ST_CAL_FAIL);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) settle <= 1'b0;
    else        settle <= preset;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)      state <= ST_RESET;
    else if (fcw_wr) state <= ST_IDLE;
    else if (start)  state <= ST_TRACK;
    else if (state == ST_RESET) state <= ST_IDLE;
  end

endmodule
