// pll_logic: the loop logic of the clock generator, clocked by REF (rising
// edge), asynchronous active-low reset on every register.
//
// tdc_r and cnt_r were re-registered on REF's falling edge by the TDC block;
// the word sampled at REF edge k is read here at edge k+1, which also
// registers the new fine code (acting from k+1 to k+2). band, fine and pd are
// registers, buffered to the DCO by kit cells outside this module.
//
// The clock port is named ref as in the block diagram; ref is a SystemVerilog
// keyword, so it is written as the escaped identifier \ref here.
module pll_logic
  import pll_pkg::*;
(
  input  logic        \ref ,     // REF, 50 MHz (escaped: ref is a keyword)
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,
  input  logic [31:0] tdc_r,
  input  logic [7:0]  cnt_r,
  output logic [7:0]  band,
  output logic [9:0]  fine,
  output logic        pd,
  output logic        lock,
  output logic        lol
);

  logic [4:0]  fcw;
  logic        fcw_wr, start, freeze, track_en, gear_ovr, step_wr;
  logic [3:0]  kp_shift, ki_shift;
  logic [7:0]  band_preset, step_seed;
  logic [9:0]  fine_preset;
  logic [11:0] norm, tau_t;
  logic [2:0]  state;
  logic        preset, restart, run, gear2, cal_fail;

  logic signed [EW-1:0] e;
  logic [4:0]           pos_prev;
  logic                 half_prev;
  logic signed [7:0]    dq;
  logic [4:0]           pos;
  logic                 half;
  logic [9:0]           integ, adj_amt;
  logic                 adj_en, adj_up;

  regs u_regs (
    .clk        (\ref ),
    .rst_n      (rst_n),
    .we         (reg_we),
    .addr       (reg_addr),
    .wdata      (reg_wdata),
    .rdata      (reg_rdata),
    .state      (state),
    .cal_fail   (cal_fail),
    .lol        (lol),
    .lock       (lock),
    .band       (band),
    .fine       (fine),
    .fcw        (fcw),
    .fcw_wr     (fcw_wr),
    .start      (start),
    .pd         (pd),
    .freeze     (freeze),
    .track_en   (track_en),
    .gear_ovr   (gear_ovr),
    .kp_shift   (kp_shift),
    .ki_shift   (ki_shift),
    .band_preset(band_preset),
    .fine_preset(fine_preset),
    .norm       (norm),
    .step_seed  (step_seed),
    .step_wr    (step_wr)
  );

  seq u_seq (
    .clk     (\ref ),
    .rst_n   (rst_n),
    .start   (start),
    .fcw_wr  (fcw_wr),
    .gear_ovr(gear_ovr),
    .state   (state),
    .preset  (preset),
    .restart (restart),
    .run     (run),
    .gear2   (gear2),
    .cal_fail(cal_fail)
  );

  tdc_norm u_norm (
    .norm_reg(norm),
    .tau_t   (tau_t)
  );

  phase_det u_pd (
    .clk   (\ref ),
    .rst_n (rst_n),
    .run   (run),
    .init  (restart),
    .fcw   (fcw),
    .tau_t (tau_t),
    .tdc_r (tdc_r),
    .cnt_r (cnt_r),
    .e        (e),
    .dq       (dq),
    .pos      (pos),
    .half     (half),
    .pos_prev (pos_prev),
    .half_prev(half_prev)
  );

  pi_filter u_pi (
    .clk        (\ref ),
    .rst_n      (rst_n),
    .fcw        (fcw),
    .kp_shift   (kp_shift),
    .ki_shift   (ki_shift),
    .run        (run),
    .preset     (preset),
    .gear2      (gear2),
    .fine_preset(fine_preset),
    .tau_t      (tau_t),
    .e          (e),
    .pos_prev   (pos_prev),
    .half_prev  (half_prev),
    .dq         (dq),
    .pos        (pos),
    .half       (half),
    .adj_en     (adj_en),
    .adj_up     (adj_up),
    .adj_amt    (adj_amt),
    .fine       (fine),
    .integ      (integ)
  );

  coarse_loop u_coarse (
    .clk        (\ref ),
    .rst_n      (rst_n),
    .run        (run),
    .preset     (preset),
    .band_preset(band_preset),
    .track      (run && track_en && !freeze),
    .integ      (integ),
    .step_wr    (step_wr),
    .step_seed  (step_seed),
    .band       (band),
    .adj_en     (adj_en),
    .adj_up     (adj_up),
    .adj_amt    (adj_amt)
  );

  lock_det u_lock (
    .clk    (\ref ),
    .rst_n  (rst_n),
    .run    (run),
    .clear  (preset),
    .e      (e),
    .two_tau(tau_t[11:3]),
    .fine   (fine),
    .lock   (lock),
    .lol    (lol)
  );

endmodule
