// dco_units: the DCO's bank units and DAC cells that its code lines switch on.
package dco_units;

  // bank unit (r, c) at bit 16 r + c, (15, 15) absent:
  // on = row_r | (row_(r-1) & col_c), row_-1 = 1, row_15 = col_15 = 0
  function automatic logic [254:0] bank_on(input logic [14:0] rb, input logic [14:0] cb);
    logic [16:0]  rw;   // rw[r + 1] = row_r
    logic [15:0]  cl;
    logic [254:0] u;
    rw = {1'b0, ~rb, 1'b1};
    cl = {1'b0, ~cb};
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++)
        if (16 * r + c < 255) u[16 * r + c] = rw[r + 1] | (rw[r] & cl[c]);
    return u;
  endfunction

  // DAC cell (r, c) at bit 8 r + c, (7, 7) absent, 16 LSB each
  function automatic logic [62:0] dac_on(input logic [6:0] fr, input logic [6:0] fc);
    logic [8:0]  rw;
    logic [7:0]  cl;
    logic [62:0] u;
    rw = {1'b0, fr, 1'b1};
    cl = {1'b0, fc};
    for (int r = 0; r < 8; r++)
      for (int c = 0; c < 8; c++)
        if (8 * r + c < 63) u[8 * r + c] = rw[r + 1] | (rw[r] & cl[c]);
    return u;
  endfunction

  // the band and fine codes that the lines set (the expansion is held in a
  // variable: Icarus 13 miscounted $countones of a nested call after a delay)
  function automatic int bank_units(input logic [14:0] rb, input logic [14:0] cb);
    logic [254:0] on;
    on = bank_on(rb, cb);
    return $countones(on);
  endfunction
  function automatic int dac_lsb(input logic [6:0] fr, input logic [6:0] fc, input logic [3:0] fl);
    logic [62:0] on;
    on = dac_on(fr, fc);
    return 16 * $countones(on) + int'(fl);
  endfunction

endpackage
