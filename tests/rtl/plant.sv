// plant: behavioural DCO, TDC and counter around the loop logic, one update a
// REF edge (real numbers, for the logic's closed-loop benches).
//
//   f      = f0[band] * (1 + kdco * (fine - 512)) * (1 + drift)
//   f0[b+1] = f0[b] / (1 + s * (1 + w[b]))  (band 0 fastest; w: step pattern)
//   phi   += f * Tref at each REF rising edge (the codes registered at edge k
//            act from k to k+1), plus any phase kick (a REF step)
//   tdc[i] = ckv at phi - (i+1) tau f: high while frac < duty (rising edge at
//            integer phase), so the word is quantised by tau
//   cnt    = floor(phi) + 1 (mod 256): the count sampled on ckr includes the
//            first rising edge after REF
// tdc_r and cnt_r change on REF's falling edge, as the TDC's resolve rank
// re-registers them; the logic reads them at the next rising edge.
module plant (
  input  logic        ref_clk,
  input  logic [7:0]  band,
  input  logic [9:0]  fine,
  output logic [31:0] tdc_r,
  output logic [7:0]  cnt_r
);

  real t_ref   = 20.0e-9;
  real tau     = 38.0e-12;   // TDC stage delay
  real kdco    = 1.0e-4;     // fine gain, share of f per LSB
  real duty    = 0.5;
  real drift   = 0.0;        // relative frequency drift (temperature)
  real kick    = 0.0;        // phase added at the next REF edge, cycles
  real phi     = 0.0;        // DCO phase at the last REF edge, cycles
  real f_hz    = 1.2e9;      // frequency over the current REF period
  real carry7  = 0.10;       // step error at the bit-7 carry, pattern 2
  real f0 [0:255];

  logic [31:0] w;
  logic [7:0]  c;

  // Band table: f0[b_ref] = f_ref_hz, and the step from band b to b+1 is
  // s * (1 + w(b)) of f, with w from one of three patterns:
  //   0  uniform (w = 0)
  //   1  sawtooth +-20 %: w = 0.2 u(b), u(b) = ((37 b + 11) mod 9 - 4)/4, so
  //      neighbouring steps differ by 5 % and by 40 % once every nine bands
  //   2  ring and binary bank: +20 % at band 0 falling to -20 % at band 255
  //      (the relative step of a C-loaded ring shrinks as C grows), plus the
  //      carry error of binary weights: +10 % at the bit-7 carry, -6 % at bit
  //      6, +4 % at bit 5, +-2 % at the lower carries
  task automatic build_bands(input int b_ref, input real f_ref_hz, input real s, input int pattern);
    f0[b_ref] = f_ref_hz;
    for (int b = b_ref; b < 255; b++) f0[b+1] = f0[b] / (1.0 + s * (1.0 + w_of(b, pattern)));
    for (int b = b_ref; b > 0; b--)   f0[b-1] = f0[b] * (1.0 + s * (1.0 + w_of(b-1, pattern)));
  endtask

  function automatic real w_of(input int b, input int pattern);
    int t;   // trailing ones of b: the carry taken by the step b -> b+1
    t = 0;
    while (t < 8 && ((b >> t) & 1) == 1) t++;
    case (pattern)
      1:       w_of = 0.2 * ((((b * 37 + 11) % 9) - 4) / 4.0);
      2:       w_of = 0.2 * (128 - b) / 128.0
                      + ((t == 7) ? carry7 : (t == 6) ? -0.06 : (t == 5) ? 0.04 :
                         (t == 0) ? 0.0 : ((t % 2) ? 0.02 : -0.02));
      default: w_of = 0.0;
    endcase
  endfunction

  function automatic real freq(input logic [7:0] bd, input logic [9:0] fn);
    freq = f0[bd] * (1.0 + kdco * (real'(fn) - 512.0)) * (1.0 + drift);
  endfunction

  function automatic real frac(input real x);
    frac = x - $floor(x);
  endfunction

  initial begin
    build_bands(128, 1.2e9, 0.2 * 1024 * 1.0e-4, 0);
    tdc_r = '0;
    cnt_r = '0;
    w     = '0;
    c     = '0;
  end

  always @(posedge ref_clk) begin
    phi  = phi + f_hz * t_ref + kick;
    kick = 0.0;
    for (int i = 0; i < 32; i++)
      w[i] = (frac(phi - (i + 1) * tau * f_hz) < duty);
    c = 8'(longint'($floor(phi)) + 1);
  end

  always @(negedge ref_clk) begin
    tdc_r <= w;
    cnt_r <= c;
    f_hz  = freq(band, fine);
  end

endmodule
