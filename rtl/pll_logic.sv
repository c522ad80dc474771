// pll_logic: the loop logic of the clock generator.
//
// Every register runs on REF's falling edge (REF inverted at its clock input)
// with an asynchronous active-low reset. The TDC's resolve rank registers
// tdc_r and cnt_r on REF's falling edge k+1/2 (the word sampled at the rising
// edge k); the logic reads that word at the falling edge k+1 1/2 and
// registers the new band code and the word's wrapped phase step there; one
// pipeline register later (k+2 1/2) the filter registers the new fine code:
// a loop delay of 3.0 cycles (sample at k, code from k+2 1/2), with
// rho = 1/32 keeping the phase margin (phase_det says why the register is
// there). The register port is sampled on the same falling edge. The DCO's
// code lines (bank_rb, bank_cb, dac_fr, dac_fc, dac_fl) and pd are registers,
// buffered to the DCO by kit cells outside this module; the lines are decoded
// from the next band and fine in front of their registers, so they change on
// the edge that writes band and fine. band and fine stay outputs (read-back).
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
  output logic [14:0] bank_rb,   // bank rows, active low
  output logic [14:0] bank_cb,   // bank columns, active low
  output logic [6:0]  dac_fr,    // fine DAC rows
  output logic [6:0]  dac_fc,    // fine DAC columns
  output logic [3:0]  dac_fl,    // fine DAC binary bits
  output logic        pd,
  output logic        lock,
  output logic        lol
);

  // registers
  logic [4:0]  fcw;
  logic        fcw_wr, freeze, track_en, gear_ovr, start, clear, step_wr;
  logic [7:0]  kf, band_preset;
  logic [9:0]  fine_preset;
  logic [15:0] norm, norm_meas;
  logic [8:0]  step_seed;
  logic        norm_meas_we, kf_cal_we;
  logic [7:0]  kf_cal;

  // sequencer
  logic [3:0]  state;
  logic        run, init, wrap, ctrack, gear, cal_fail, nrm_clr, nrm_acc;
  logic        set_band, set_fine, set_integ, seed_go;
  logic [7:0]  band_set, seed_band;
  logic [9:0]  fine_set;
  logic [8:0]  seed_step;

  // phase detector and filter
  logic [11:0]          tau_t;
  logic                 norm_busy;
  logic [4:0]           pos_q;
  logic                 half_q, run_q, init_q;
  logic signed [3:0]    d_q;
  logic [7:0]           dc;
  logic [16:0]          eps_cq;
  logic signed [EW-1:0] e;          // phase error, Q12 cycles
  logic                 kp_ok, gear_q, gear_n;
  logic [19:0]          gkh_n;
  logic [19:0]          k1, gkh;
  logic [21:0]          k1x3;
  logic [20:0]          gk1;
  logic signed [23:0]   ngk1, ngk1x3, ngkh, ngk3, ngk3x3;
  logic [9:0]           integ;
  logic                 adj_en, adj_up;
  logic [8:0]           adj_amt;
  logic                 e_ok, lol_ev;
  logic                 boost;      // 32 cycles after a band step

  regs u_regs (
    .clk         (\ref ),
    .rst_n       (rst_n),
    .we          (reg_we),
    .addr        (reg_addr),
    .wdata       (reg_wdata),
    .rdata       (reg_rdata),
    .state       (state),
    .cal_fail    (cal_fail),
    .lol         (lol),
    .lock        (lock),
    .band        (band),
    .fine        (fine),
    .kf_cal_we   (kf_cal_we),
    .kf_cal      (kf_cal),
    .norm_meas_we(norm_meas_we),
    .norm_meas   (norm_meas),
    .fcw         (fcw),
    .fcw_wr      (fcw_wr),
    .pd          (pd),
    .freeze      (freeze),
    .track_en    (track_en),
    .gear_ovr    (gear_ovr),
    .start       (start),
    .clear       (clear),
    .kf          (kf),
    .band_preset (band_preset),
    .fine_preset (fine_preset),
    .norm        (norm),
    .step_seed   (step_seed),
    .step_wr     (step_wr)
  );

  seq u_seq (
    .clk      (\ref ),
    .rst_n    (rst_n),
    .pd       (pd),
    .start    (start),
    .fcw_wr   (fcw_wr),
    .fcw      (fcw),
    .gear_ovr (gear_ovr),
    .dc       (dc),
    .eps_q    (eps_cq),
    .norm_busy(norm_busy),
    .kp_ok    (kp_ok),
    .lock     (lock),
    .lol_ev   (lol_ev),
    .state    (state),
    .run      (run),
    .init     (init),
    .wrap     (wrap),
    .ctrack   (ctrack),
    .gear     (gear),
    .cal_fail (cal_fail),
    .nrm_clr  (nrm_clr),
    .nrm_acc  (nrm_acc),
    .set_band (set_band),
    .band_set (band_set),
    .set_fine (set_fine),
    .fine_set (fine_set),
    .set_integ(set_integ),
    .kf_cal_we(kf_cal_we),
    .kf_cal   (kf_cal),
    .seed_go  (seed_go),
    .seed_step(seed_step),
    .seed_band(seed_band)
  );

  tdc_norm u_norm (
    .clk         (\ref ),
    .rst_n       (rst_n),
    .clr         (nrm_clr),
    .acc         (nrm_acc),
    .tdc_r       (tdc_r),
    .dc          (dc),
    .fcw         (fcw),
    .norm        (norm),
    .norm_meas   (norm_meas),
    .norm_meas_we(norm_meas_we),
    .busy        (norm_busy),
    .tau_t       (tau_t)
  );

  phase_det u_pd (
    .clk    (\ref ),
    .rst_n  (rst_n),
    .run    (run),
    .init   (init),
    .wrap   (wrap),
    .fcw    (fcw),
    .tau_t  (tau_t),
    .tdc_r  (tdc_r),
    .cnt_r  (cnt_r),
    .pos_q  (pos_q),
    .half_q (half_q),
    .d_q    (d_q),
    .run_q  (run_q),
    .init_q (init_q),
    .dc     (dc),
    .eps_cq (eps_cq),
    .e      (e)
  );

  loop_gain u_gain (
    .clk   (\ref ),
    .rst_n (rst_n),
    .kf    (kf),
    .fcw   (fcw),
    .tau_t (tau_t),
    // the 1.5x gear also for 32 cycles after a band step (unless overridden):
    // the learned step's error is taken up faster and the phase excursion
    // shrinks by about a third (the model's ramp at tt, FCW 24: a 2.6 MHz
    // residual then keeps lock)
    .gear  (gear || (boost && !gear_ovr)),
    .kp_ok (kp_ok),
    .gear_q(gear_q),
    .gear_n(gear_n),
    .gkh_n (gkh_n),
    .k1    (k1),
    .k1x3  (k1x3),
    .gk1   (gk1),
    .ngk1  (ngk1),
    .ngk1x3(ngk1x3),
    .gkh   (gkh),
    .ngkh  (ngkh),
    .ngk3  (ngk3),
    .ngk3x3(ngk3x3)
  );

  pi_filter u_pi (
    .clk        (\ref ),
    .rst_n      (rst_n),
    .run        (run_q),
    .init       (init_q),
    .preset     (start),
    .fine_preset(fine_preset),
    .set_fine   (set_fine),
    .fine_set   (fine_set),
    .set_integ  (set_integ),
    .integ_set  (fine_set),
    .gear_q     (gear_q),
    .gear_n     (gear_n),
    .gkh_n      (gkh_n),
    .k1         (k1),
    .k1x3       (k1x3),
    .gk1        (gk1),
    .ngk1       (ngk1),
    .ngk1x3     (ngk1x3),
    .gkh        (gkh),
    .ngkh       (ngkh),
    .ngk3       (ngk3),
    .ngk3x3     (ngk3x3),
    .pos        (pos_q),
    .half       (half_q),
    .d_use      (d_q),
    .adj_en     (adj_en),
    .adj_up     (adj_up),
    .adj_amt    (adj_amt),
    .fine       (fine),
    .dac_fr     (dac_fr),
    .dac_fc     (dac_fc),
    .dac_fl     (dac_fl),
    .integ      (integ)
  );

  coarse_loop u_coarse (
    .clk        (\ref ),
    .rst_n      (rst_n),
    .preset     (start),
    .band_preset(band_preset),
    .set_band   (set_band),
    .band_set   (band_set),
    .run        (run_q),
    .track      (run_q && ctrack && !init_q && track_en && !freeze),
    .integ      (integ),
    .step_wr    (step_wr),
    .step_seed  (step_seed),
    .seed_go    (seed_go),
    .seed_step  (seed_step),
    .seed_band  (seed_band),
    .kf         (kf),
    .band       (band),
    .bank_rb    (bank_rb),
    .bank_cb    (bank_cb),
    .adj_en     (adj_en),
    .adj_up     (adj_up),
    .adj_amt    (adj_amt),
    .boost      (boost)
  );

  // e holds a closed-loop error after an edge that ran the loop
  always_ff @(negedge \ref or negedge rst_n) begin
    if (!rst_n) e_ok <= 1'b0;
    else        e_ok <= run;
  end

  lock_det u_lock (
    .clk    (\ref ),
    .rst_n  (rst_n),
    .e_ok   (e_ok),
    .restart(init),
    .clear  (clear),
    .e      (e),
    .tau_t  (tau_t),
    .fine   (fine),
    .lock   (lock),
    .lol    (lol),
    .lol_ev (lol_ev)
  );

endmodule
