// loop_cosim: the logic as one ngspice d_cosim instance (Icarus, "ivlng"),
// with the bench's digital stimulus (loop_stim) beside it. A bench wrapper: it
// adds no logic to the IP. d_cosim fills the ports in order, each vector MSB
// first; Icarus passes no port wider than 32 bits, so the ports are
//   tdc  = tdc_r[31:0]      from the TDC's resolve rank
//   cnt  = cnt_r[7:0]
//   clk  = {ref, ckv, ckr}  as seen at their nodes (ckr only for the counter's stand-in)
//   dout = {band[7:0], fine[9:0], pd, lock, lol, reg_rdata[7:0]}   29 bits
//   aux  = {done, ref_src, cnt[7:0]}   the run's end; REF's source; the counter stand-in's output
//   lbank = {rb[14:0], cb[14:0]}, lfine = {fr[6:0], fc[6:0], fl[3:0]}   the DCO's code lines
// Variants (defines): LOOP_BEHAV_TDC puts the behavioural TDC, retime and
// counter inside (make loop-behav; tdc and cnt are then unused); LOOP_BEHAV_CNT
// puts the behavioural counter inside (the settling run).
// LOOP_PRESET_CODES (run B): until the preset's burst has ended, the analog half
// sees the preset's codes (+pre_bandN, +pre_fineN, pd low) instead of the logic's
// reset outputs, as it sees the preset's node voltages (.ic): the bench's preset,
// not the logic's. When the burst ends the logic must be driving those same codes
// with pd low (the CTRL write has put them on), or the run stops.
// The logic's outputs leave after the synthesised registers' clock-to-q
// (+logic_delay_psN); the co-simulation's own output delay is set to 1 ps.
// With +trace it writes one line a sampling edge of the main phase to
// loop_trace.txt in the working folder, 1 ps after the edge (the values that
// edge registered; pos, dq and the word as the edge read them):
//   t_ps k edges e_q8 fine band lock lol state pos dq cnt_r tdc_r(hex)
// k is the REF cycle of the last rising edge, edges the ckv rising edges in the
// REF cycle before it (both as seen by the bench); e_q8 the loop's phase error
// in 1/256 DCO cycle; pos and dq the edge position and count step (count less
// FCW) of the word read at that edge (LOOP_TRACE_WORD_AFTER: the logic registers
// them at the edge, so they are taken after it). The logic's hierarchical names are the
// PLL_TRACE_* macros, given by the bench (deck.build_vvp).
// With +hold_nN the main phase ends at a row with lock high after N consecutive rows
// from cycle +hold_fromK on with |e| under +hold_win_u16W (1/65536 cycle).
`timescale 1ps/1ps
module loop_cosim (input [31:0] tdc, input [7:0] cnt, input [2:0] clk, output [28:0] dout,
                   output [9:0] aux, output [29:0] lbank, output [17:0] lfine);
  wire        ref_seen = clk[2];
  wire        ckv_seen = clk[1];
  wire        ckr_seen = clk[0];
  wire        refo, rst_n, reg_we, main_phase, preset_phase, done;
  reg         stop_req = 1'b0;
  wire [3:0]  reg_addr;
  wire [7:0]  reg_wdata, reg_rdata, band, cnt_beh;
  wire [9:0]  fine;
  wire        pd, lock, lol;
  wire [14:0] bank_rb, bank_cb;
  wire [6:0]  dac_fr, dac_fc;
  wire [3:0]  dac_fl;
  wire [31:0] tdc_r;
  wire [7:0]  cnt_r;
  integer     k, edges_last;

  loop_stim u_stim (.ref_seen(ref_seen), .ckv_seen(ckv_seen), .stop_req(stop_req), .done(done),
                    .refo(refo), .rst_n(rst_n),
                    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .k(k),
                    .edges_last(edges_last), .main_phase(main_phase),
                    .preset_phase(preset_phase));

`ifdef LOOP_BEHAV_TDC
  behav_tdc_counter u_tdc (.ref_clk(ref_seen), .ckv(ckv_seen), .tdc_r(tdc_r), .cnt_r(cnt_r));
  assign cnt_beh = 8'd0;
`else
  assign tdc_r = tdc;
  assign cnt_r = cnt;
`ifdef LOOP_BEHAV_CNT
  behav_counter u_cnt (.ckv(ckv_seen), .ckr(ckr_seen), .cnt(cnt_beh));
`else
  assign cnt_beh = 8'd0;
`endif
`endif

  pll_logic u_logic (.\ref (ref_seen), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
                     .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .tdc_r(tdc_r),
                     .cnt_r(cnt_r), .band(band), .fine(fine), .bank_rb(bank_rb), .bank_cb(bank_cb),
                     .dac_fr(dac_fr), .dac_fc(dac_fc), .dac_fl(dac_fl), .pd(pd), .lock(lock), .lol(lol));

  integer logic_delay = 200;
  reg [28:0] dout_q;
  initial void'($value$plusargs("logic_delay_ps%d", logic_delay));
  reg [47:0] lines_q;
  always @(band, fine, pd, lock, lol, reg_rdata)
    dout_q <= #(logic_delay) {band, fine, pd, lock, lol, reg_rdata};
  always @(bank_rb, bank_cb, dac_fr, dac_fc, dac_fl)
    lines_q <= #(logic_delay) {bank_rb, bank_cb, dac_fr, dac_fc, dac_fl};
`ifdef LOOP_PRESET_CODES
  integer pre_band = 0, pre_fine = 512;
  initial begin
    void'($value$plusargs("pre_band%d", pre_band));
    void'($value$plusargs("pre_fine%d", pre_fine));
  end
  assign dout = preset_phase ? {pre_band[7:0], pre_fine[9:0], 1'b0, dout_q[9:0]} : dout_q;
  assign {lbank, lfine} = preset_phase ? {pll_pkg::bank_lines(pre_band[7:0]), pll_pkg::dac_lines(pre_fine[9:0])}
                                       : lines_q;
  always @(negedge preset_phase)
    if (dout_q[28:10] !== {pre_band[7:0], pre_fine[9:0], 1'b0}) begin
      $display("loop_cosim: fatal: at the preset's end the logic drives band %0d fine %0d pd %b, not band %0d fine %0d pd 0",
               dout_q[28:21], dout_q[20:11], dout_q[10], pre_band, pre_fine);
      $fatal(1);
    end
`else
  assign dout = dout_q;
  assign {lbank, lfine} = lines_q;
`endif
  assign aux  = {done, refo, cnt_beh};

  // the run's end: lock held
  integer hold_n = 0, hold_from = 0, hold_win = 0, held = 0, e_now;
  initial begin
    void'($value$plusargs("hold_n%d", hold_n));
    void'($value$plusargs("hold_from%d", hold_from));
    void'($value$plusargs("hold_win_u16%d", hold_win));
  end
  // the logic's clock edge
`ifdef LOOP_LOGIC_NEGEDGE
`define LOOP_LOGIC_EDGE negedge
`else
`define LOOP_LOGIC_EDGE posedge
`endif
  always @(`LOOP_LOGIC_EDGE ref_seen)
    if (main_phase && hold_n > 0 && k >= hold_from) begin
      #1;
      e_now = $signed(`PLL_TRACE_E);
      held = ((e_now < 0 ? -e_now : e_now) * 256 < hold_win) ? held + 1 : 0;
      if (held >= hold_n && lock) stop_req = 1'b1;
    end

  integer trace = 0, w_pos, w_dq;
  reg [7:0]  w_cnt;
  reg [31:0] w_tdc;
  initial begin
    if ($test$plusargs("trace")) trace = $fopen("loop_trace.txt", "w");
    forever #1000 ;  // 1 ns heartbeat: without a pending event the co-simulation stops taking inputs
  end
  always @(`LOOP_LOGIC_EDGE ref_seen)
    if (trace != 0 && main_phase) begin
      // the word and what the logic reads from it, as the edge takes them; then, 1 ps
      // later, what the edge registered
      w_cnt = cnt_r; w_tdc = tdc_r;
`ifndef LOOP_TRACE_WORD_AFTER
      w_pos = `PLL_TRACE_POS; w_dq = $signed(`PLL_TRACE_DQ);
`endif
      #1;
`ifdef LOOP_TRACE_WORD_AFTER
      w_pos = `PLL_TRACE_POS; w_dq = $signed(`PLL_TRACE_DQ);
`endif
      $fwrite(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %h\n", $time, k, edges_last,
              $signed(`PLL_TRACE_E), fine, band, lock, lol, `PLL_TRACE_STATE, w_pos, w_dq, w_cnt, w_tdc);
      $fflush(trace);
    end
endmodule
