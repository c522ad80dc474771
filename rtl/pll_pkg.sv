// pll_pkg: constants shared by the loop logic of the clock generator.
package pll_pkg;

  // Sequencer states (STATUS[7:4]); the codes are part of the register map.
  localparam logic [3:0] ST_RESET    = 4'd0;
  localparam logic [3:0] ST_IDLE     = 4'd1;
  localparam logic [3:0] ST_BIAS     = 4'd2;
  localparam logic [3:0] ST_NORM     = 4'd3;
  localparam logic [3:0] ST_SEARCH   = 4'd4;
  localparam logic [3:0] ST_FCAL     = 4'd5;
  localparam logic [3:0] ST_ACQUIRE  = 4'd6;
  localparam logic [3:0] ST_TRACK    = 4'd7;
  localparam logic [3:0] ST_CAL_FAIL = 4'd8;

  // Phase error e: signed, Q12 (1/4096 DCO cycle). e = 1/2 - eps - N with
  // |N| <= 126 cycles (phase_det stops N at about 118 and a step is at most
  // 8), so |e| < 2^19 and 20 bits hold it.
  localparam int EW = 20;

  // Register reset values.
  localparam logic [4:0]  FCW_RST  = 5'd24;    // 1.2 GHz
  localparam logic [7:0]  KF_RST   = 8'd131;   // 125 ppm of f per LSB in 2^-20 units
  localparam logic [15:0] NORM_RST = 16'd131;  // round(65536 * 40 ps / 20 ns)
  localparam logic [8:0]  STEP_RST = 9'd60;    // band step near 1.2 GHz in fine LSBs (DCO bench, tt)
  localparam logic [7:0]  BAND_RST = 8'd128;   // mid bank
  localparam logic [9:0]  FINE_RST = 10'd512;  // mid fine range

  // Coarse tracking window on the integrator, in fine LSBs (30 and 70 % of 0..1023).
  localparam logic [9:0] WIN_LO = 10'd307;
  localparam logic [9:0] WIN_HI = 10'd716;

  // Fine codes of the calibration points (25, 50 and 75 % of the range).
  localparam logic [9:0] FINE_LO  = 10'd256;
  localparam logic [9:0] FINE_MID = 10'd512;
  localparam logic [9:0] FINE_HI  = 10'd768;

  // Extra REF cycles waited after a code write, beyond the two discarded
  // words (40 ns). The DCO bench's code-step run (schematic, three corners)
  // settles to within one fine LSB 7.6 to 26 ns after a band write and 41 to
  // 47 ns after the calibration's 512-LSB fine write; the count window opens
  // at 40 ns, so its first cycle carries at most 7 ns of the last LSB, under
  // 0.05 LSB over an 8-cycle window: no extra cycle is waited. Raise it if a
  // DCO settles slower.
  localparam int SETTLE_EXTRA = 0;

  // DCO code lines: thermometer, bit k = (v > k)
  function automatic logic [14:0] therm15(input logic [3:0] v);
    logic [14:0] t;
    for (int k = 0; k < 15; k++) t[k] = (v > 4'(k));
    return t;
  endfunction
  function automatic logic [6:0] therm7(input logic [2:0] v);
    logic [6:0] t;
    for (int k = 0; k < 7; k++) t[k] = (v > 3'(k));
    return t;
  endfunction
  // bank lines of band n: {rows, columns}, active low
  function automatic logic [29:0] bank_lines(input logic [7:0] n);
    return ~{therm15(n[7:4]), therm15(n[3:0])};
  endfunction
  // fine DAC lines of code m: {rows, columns} of 63 cells of 16 LSB, four binary bits
  function automatic logic [17:0] dac_lines(input logic [9:0] m);
    return {therm7(m[9:7]), therm7(m[6:4]), m[3:0]};
  endfunction

endpackage
