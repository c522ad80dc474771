// tdc_norm: the TDC stage delay over the DCO period, tau/T, in Q0.12.
//
// Built: tau/T is the NORM register (round(4096 tau/T), reset 187 for 38 ps
// at 833 ps), passed on as it stands; the register itself is the latch.
//
// Not built: the measured normalisation of the architecture (T/2 in stages as
// the mean of the rising-to-falling and falling-to-rising distances, averaged
// over acquisition only, frozen in lock and refreshed at each relock). Until
// it is, the value comes only from the register.
// Rule for it: at a low control word (FCW 12, ff_cold) the 32-tap window is
// too short to hold both edges at most phases, and near the lock point it holds
// neither pair, so the average must not be taken there: measure tau during the
// search, in a band fast enough that 1.5 T fits in 32 tau, with that band's
// edge count, scale it to the FCW, and freeze it before ACQUIRE.
module tdc_norm (
  input  logic [11:0] norm_reg,
  output logic [11:0] tau_t
);

  assign tau_t = norm_reg;

endmodule
