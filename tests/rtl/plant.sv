// plant: behavioural DCO, TDC and retime/counter around the loop logic, one
// update a REF half-cycle (real numbers, for the logic's closed-loop benches).
//
//   f       = f0[band] (1 + kdco (fine - 512)) (1 + drift) a(t)
//   f0[b]   = k / (C0 + b Cu): the bank's curve, band 0 fastest
//             (build_curve), or a table of given step pattern (build_bands)
//   a(t)    = 0 while pd = 1; after pd falls, 0 for t_dly, then
//             1 - exp(-(t - t_dly)/t_rise): the bias and ring starting up
//   codes   the DCO runs on the units and cells that the code lines switch
//             on (dco_units); the logic registers them on REF's falling edge,
//             the DCO takes them a clock-to-q later and settles exponentially
//             with t_set: over the rest of that half cycle the phase gains
//             f_new (T/2) + (f_old - f_new) t_set (1 - exp(-T/(2 t_set)))
//   lines   after each falling edge and at each rising edge the lines must
//             equal the decode of the band and fine registers (pll_pkg) and
//             set the same codes: mismatches counted in n_lines_bad
//   phi     DCO phase (cycles) at REF's rising edges, plus any phase kick
//   tdc[i]  = ckv at phi - (i+1) tau f: high while frac < duty (rising edge
//             at integer phase), so the word is quantised by tau
//   cnt     = floor(phi + handover) + 1 (mod 256): the count sampled on ckr
//             includes the first rising edge after REF; its boundary lies
//             handover cycles after the TDC's zero (the hand-over offset)
// tdc_r and cnt_r change on REF's falling edge, as the TDC's resolve rank
// re-registers them; the logic reads them at the next falling edge.
`timescale 1ns / 1ps
module plant
  import pll_pkg::*;
  import dco_units::*;
(
  input  logic        ref_clk,
  input  logic        pd,
  input  logic [7:0]  band,      // read-back, for the line check
  input  logic [9:0]  fine,
  input  logic [14:0] bank_rb,
  input  logic [14:0] bank_cb,
  input  logic [6:0]  dac_fr,
  input  logic [6:0]  dac_fc,
  input  logic [3:0]  dac_fl,
  output logic [31:0] tdc_r,
  output logic [7:0]  cnt_r
);

  real t_ref    = 20.0e-9;
  real tau      = 40.0e-12;   // TDC stage delay
  real kdco     = 1.25e-4;    // fine gain, share of f per LSB
  real duty     = 0.5;
  real drift    = 0.0;        // relative frequency drift (temperature)
  real kick     = 0.0;        // phase added at the next REF rising edge, cycles
  real handover = 0.0;        // count boundary after the TDC zero, cycles
  real t_set    = 1.0e-9;     // DCO settling after a code step
  real t_dly    = 60.0e-9;    // start-up: delay after pd falls
  real t_rise   = 80.0e-9;    //           and rise time constant
  real phi      = 0.0;        // DCO phase at the last REF rising edge, cycles
  real f_hz     = 0.0;        // frequency now (settled value)
  real f_old    = 0.0;        // before the last code change
  real t_on     = -1.0;       // time pd fell, s (-1: not yet)
  real unit_err = 0.06;       // largest unit error of pattern 2, share of a step
  real f0 [0:255];
  int  n_edges  = 0;          // rising edges of REF seen
  int  n_lines  = 0;          // line checks made
  int  n_lines_bad = 0;       // and failed

  logic [31:0] w;
  logic [7:0]  c;

  // The bank's curve: f0[b] = k / (C0 + b Cu) with f0[0] = f_top and
  // f0[255] = f_top / ratio.
  task automatic build_curve(input real f_top, input real ratio);
    real cu;
    cu = (ratio - 1.0) / 255.0;           // Cu / C0
    for (int b = 0; b < 256; b++) f0[b] = f_top / (1.0 + cu * b);
  endtask

  // A band table with f0[b_ref] = f_ref_hz, the step from band b to b+1
  // s (1 + w(b)) of f, w from one of three patterns:
  //   0  uniform (w = 0)
  //   1  sawtooth +-20 %: w = 0.2 u(b), u(b) = ((37 b + 11) mod 9 - 4)/4, so
  //      neighbouring steps differ by 5 % and by 40 % once every nine bands
  //   2  ring and thermometric bank: +20 % at band 0 falling to -20 % at
  //      band 255 (the relative step of a C-loaded ring shrinks as C grows),
  //      plus the error of the one unit that the step switches:
  //      unit_err ((97 b + 31) mod 13 - 6) / 6, 13 levels over +-unit_err in
  //      a scrambled order (no two neighbouring units alike)
  task automatic build_bands(input int b_ref, input real f_ref_hz, input real s, input int pattern);
    f0[b_ref] = f_ref_hz;
    for (int b = b_ref; b < 255; b++) f0[b+1] = f0[b] / (1.0 + s * (1.0 + w_of(b, pattern)));
    for (int b = b_ref; b > 0; b--)   f0[b-1] = f0[b] * (1.0 + s * (1.0 + w_of(b-1, pattern)));
  endtask

  function automatic real w_of(input int b, input int pattern);
    case (pattern)
      1:       w_of = 0.2 * ((((b * 37 + 11) % 9) - 4) / 4.0);
      2:       w_of = 0.2 * (128 - b) / 128.0 + unit_err * ((((b * 97 + 31) % 13) - 6) / 6.0);
      default: w_of = 0.0;
    endcase
  endfunction

  function automatic real freq(input logic [7:0] bd, input logic [9:0] fn);
    freq = f0[bd] * (1.0 + kdco * (real'(fn) - 512.0)) * (1.0 + drift);
  endfunction

  function automatic real frac(input real x);
    frac = x - $floor(x);
  endfunction

  // start-up factor at time t (s)
  function automatic real start_up(input real t);
    if (pd || t_on < 0.0 || t < t_on + t_dly) start_up = 0.0;
    else start_up = 1.0 - $exp(-(t - t_on - t_dly) / t_rise);
  endfunction

  // codes that the lines set, at each change of the lines
  int n_dco = 0, m_dco = 0;
  always @(bank_rb, bank_cb, dac_fr, dac_fc, dac_fl) begin
    n_dco = bank_units(bank_rb, bank_cb);
    m_dco = dac_lsb(dac_fr, dac_fc, dac_fl);
  end

  // the DCO's frequency at the code that the lines set, the start-up included
  function automatic real f_now(input real t);
    f_now = freq(8'(n_dco), 10'(m_dco)) * start_up(t);
  endfunction

  task automatic check_lines(input string when);
    bit ok;
    ok = ({bank_rb, bank_cb} === bank_lines(band)) && ({dac_fr, dac_fc, dac_fl} === dac_lines(fine)) &&
         (n_dco == int'(band)) && (m_dco == int'(fine));
    n_lines++;
    if (!ok) begin
      n_lines_bad++;
      if (n_lines_bad <= 5)
        $display("info: lines %s at %0t: band %0d fine %0d, lines set %0d %0d (rb %h cb %h fr %h fc %h fl %h)",
                 when, $realtime, band, fine, n_dco, m_dco, bank_rb, bank_cb, dac_fr, dac_fc, dac_fl);
    end
  endtask

  initial begin
    build_curve(2.0e9, 4.0);
    tdc_r = '0;
    cnt_r = '0;
    w     = '0;
    c     = '0;
  end

  always @(negedge pd) t_on = $realtime * 1.0e-9;
  always @(posedge pd) t_on = -1.0;

  // second half of the REF cycle: codes of the last falling edge, settling
  always @(posedge ref_clk) begin
    real th;
    th = t_ref / 2.0;
    if (n_edges > 0) check_lines("mid-cycle");
    phi = phi + f_hz * th + (f_old - f_hz) * t_set * (1.0 - $exp(-th / t_set)) + kick;
    kick = 0.0;
    f_old = f_hz;
    f_hz  = f_now($realtime * 1.0e-9);   // start-up moves f between code changes
    n_edges++;
    for (int i = 0; i < 32; i++)
      w[i] = (frac(phi - (i + 1) * tau * f_hz) < duty);
    c = 8'(longint'($floor(phi + handover)) + 1);
  end

  // first half: the codes in place since the last falling edge; then the
  // resolve rank and the new codes (a clock-to-q after the edge)
  always @(negedge ref_clk) begin
    phi   = phi + f_hz * t_ref / 2.0;
    tdc_r <= w;
    cnt_r <= c;
    #0.1;
    check_lines("after the edge");
    f_old = f_hz;
    f_hz  = f_now($realtime * 1.0e-9);
  end

endmodule
