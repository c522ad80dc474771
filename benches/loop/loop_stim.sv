// loop_stim: the digital stimulus of the loop benches (a bench module, not IP).
// It drives REF's source (into the bench's kit clock buffer), the reset and the
// register port of the logic, in three phases:
//   burst  REF at 500 MHz while the preset is written through the register
//          port (the writes take one REF cycle each; at 50 MHz they would cost
//          eight transistor cycles). The CTRL write (start) puts the preset
//          codes on the DCO; two sampling edges later, before the loop closes,
//          the burst's last edge takes the CTRL write again, and REF stays high;
//   hold   REF held high (the TDC line is gated off) for hold_ps, while the
//          analog half settles at the preset codes;
//   refine (with +refineN, N passes) the DCO's frequency is taken from its
//          last 64 ckv edges, the FINE preset moved by the whole LSBs that
//          bring it to +f_target_khz, and the burst written again with it; REF
//          is then held high for hold2_ps while the DAC settles at the new
//          code. The first pass takes the table's fine gain (+kappa_ppb, 1e-9
//          of f per LSB); later passes take the secant of the last two codes
//          measured, since the DAC's local gain may differ from the table's
//          mean;
//   main   REF at 50 MHz: its first sampling edge is the second start's preset
//          (the same codes), so that the loop starts from fresh words; from REF
//          cycle step_k on, every edge comes step_ps later (the phase step); after
//          ncyc cycles or at stop_req, done rises tail_ps (half a cycle unless given)
//          after the last fall.
// With +align the first main rising edge is placed at the fraction align_milli
// / 1000 of a ckv period after a ckv rising edge, both as seen at their nodes:
// the DCO's period is taken from the last align_edges (at most 64) ckv edges,
// and the delay of REF's path (source, bridge, clock buffer) from the burst's
// edges.
// The writes come from regs.txt (one "addr data" pair a line, decimal), written
// by the bench; the last one is the CTRL write that starts the loop.
// The logic samples its register port on REF's rising edge, or on its falling
// edge when LOOP_LOGIC_NEGEDGE is defined; data change on the other edge.
`timescale 1ps/1ps
module loop_stim (
  input  logic       ref_seen,     // REF at the ref node, after the clock buffer
  input  logic       ckv_seen,     // ckv at the DCO's output
  input  logic       stop_req,     // end the main phase after this cycle
  output logic       refo,         // REF source
  output logic       rst_n,
  output logic       reg_we,
  output logic [3:0] reg_addr,
  output logic [7:0] reg_wdata,
  output integer     k,            // main-phase REF cycle (-1 before its first rising edge)
  output integer     edges_last,   // ckv rising edges in the last REF cycle, as seen
  output logic       main_phase,
  output logic       done,         // the run's end, for the simulator
  output logic       preset_phase  // 1 until the first burst has ended (the preset's codes are
                                   // then the logic's: loop_cosim's LOOP_PRESET_CODES)
);
  localparam integer MAXW = 32;
  integer t_rst = 3000, t_burst0 = 4000, burst_ps = 2000, hold_ps = 0;
  integer t_ref = 20000, ncyc = 10, step_k = 1000, step_ps = 0, align = 0, align_milli = 500, align_edges = 64;
  integer tail_ps = -1;
  integer refine = 0, f_target_khz = 1200000, kappa_ppb = 125000, hold2_ps = 0, fine_old, fine_new, pass;
  real    f_meas, f_prev, slope;
  integer nw, fd, r, a, d, i, n_burst, fl_i, fh_i, fl_addr = 5, fh_addr = 6;
  integer wa [0:MAXW-1];
  integer wd [0:MAXW-1];
  real    t_r0, t_now, per, d_ref, d_sum, shift;
  integer d_n;

`ifdef LOOP_LOGIC_NEGEDGE
  localparam logic SAMPLE_LEVEL = 1'b0;   // the level after a sampling edge
`else
  localparam logic SAMPLE_LEVEL = 1'b1;
`endif

  // ---- ckv edges as seen: the last 64, and a tally per REF cycle -----------
  real    ck_t [0:63];
  integer ck_n = 0, ck_tally = 0;
  always @(posedge ckv_seen) begin
    ck_t[ck_n % 64] = $realtime;
    ck_n = ck_n + 1;
    ck_tally = ck_tally + 1;
  end
  always @(posedge ref_seen) begin
    edges_last = ck_tally;
    ck_tally = 0;
  end

  // ---- delay of REF's path, from the burst ------------------------------------
  real t_src_rise;
  always @(posedge refo) t_src_rise = $realtime;
  always @(posedge ref_seen)
    if (!main_phase && rst_n && t_src_rise > 0) begin
      d_sum = d_sum + ($realtime - t_src_rise);
      d_n = d_n + 1;
    end

  // the burst: sampling edge i takes write i-1 (edge 0 is a spare), the last one the CTRL
  // write again; REF then stays high (the TDC line is gated off)
  task automatic burst;
    integer b;
    for (b = 0; b < n_burst; b = b + 1) begin
      present((b == n_burst - 1) ? nw - 1 : b - 1);
      #(burst_ps / 2) refo = SAMPLE_LEVEL;
      #(burst_ps / 2) refo = ~SAMPLE_LEVEL;
    end
    present(-1);
    refo = 1'b1;
    preset_phase = 1'b0;
  endtask

  task automatic present(input integer j);
    if (j >= 0 && j < nw) begin
      reg_we = 1'b1; reg_addr = wa[j][3:0]; reg_wdata = wd[j][7:0];
    end else begin
      reg_we = 1'b0; reg_addr = 4'd0; reg_wdata = 8'd0;
    end
  endtask


  initial begin
    void'($value$plusargs("t_burst0%d", t_burst0));
    void'($value$plusargs("burst_ps%d", burst_ps));
    void'($value$plusargs("hold_ps%d", hold_ps));
    void'($value$plusargs("refine%d", refine));
    void'($value$plusargs("f_target_khz%d", f_target_khz));
    void'($value$plusargs("kappa_ppb%d", kappa_ppb));
    void'($value$plusargs("hold2_ps%d", hold2_ps));
    void'($value$plusargs("fine_l_addr%d", fl_addr));
    void'($value$plusargs("fine_h_addr%d", fh_addr));
    void'($value$plusargs("t_ref%d", t_ref));
    void'($value$plusargs("ncyc%d", ncyc));
    void'($value$plusargs("step_k%d", step_k));
    void'($value$plusargs("step_ps%d", step_ps));
    void'($value$plusargs("align%d", align));
    void'($value$plusargs("align_milli%d", align_milli));
    void'($value$plusargs("align_edges%d", align_edges));
    void'($value$plusargs("tail_ps%d", tail_ps));
    if (tail_ps < 0) tail_ps = t_ref / 2;
    nw = 0;
    fd = $fopen("regs.txt", "r");
    if (fd == 0) begin
      $display("loop_stim: no regs.txt");
      $fatal(1);
    end
    while (nw < MAXW && $fscanf(fd, "%d %d\n", a, d) == 2) begin
      wa[nw] = a; wd[nw] = d; nw = nw + 1;
    end
    $fclose(fd);
    fl_i = -1; fh_i = -1;
    for (i = 0; i < nw; i = i + 1) begin
      if (wa[i] == fl_addr) fl_i = i;
      if (wa[i] == fh_addr) fh_i = i;
    end
    if (nw == 0) begin
      $display("loop_stim: regs.txt holds no write");
      $fatal(1);
    end
    n_burst = nw + 3;
    k = -1; edges_last = 0; main_phase = 1'b0; done = 1'b0; preset_phase = 1'b1; d_sum = 0.0; d_n = 0; t_src_rise = -1.0;
    // reset pulse from 100 ps: a fall at time 0 could come before the logic's
    // processes wait on it
    refo = ~SAMPLE_LEVEL; rst_n = 1'b1; present(-1);
    #100 rst_n = 1'b0;
    #(t_rst - 100) rst_n = 1'b1;
    #(t_burst0 - t_rst);
    burst();
    #(hold_ps);
    for (pass = 0; pass < refine; pass = pass + 1) begin
      if (ck_n < 65 || fl_i < 0 || fh_i < 0) begin
        $display("loop_stim: cannot refine (%0d ckv edges, FINE writes at %0d and %0d)", ck_n, fl_i, fh_i);
        $fatal(1);
      end
      f_meas = 63.0e12 / (ck_t[(ck_n - 1) % 64] - ck_t[ck_n % 64]);
      fine_new = wd[fl_i] + 256 * wd[fh_i];
      // f per LSB: the table's mean gain first, then the secant of the last two codes
      slope = kappa_ppb * 1.0e-9 * f_meas;
      if (pass > 0 && fine_new != fine_old && (f_meas - f_prev) / (fine_new - fine_old) > 0.0)
        slope = (f_meas - f_prev) / (fine_new - fine_old);
      fine_old = fine_new;
      f_prev = f_meas;
      fine_new = fine_old + $rtoi((f_target_khz * 1.0e3 - f_meas) / slope
                                  + ((f_target_khz * 1.0e3 > f_meas) ? 0.5 : -0.5));
      if (fine_new < 0) fine_new = 0;
      if (fine_new > 1023) fine_new = 1023;
      $display("loop_stim: refine %0d at %0.1f ps: %0.6f GHz at fine %0d, %0.1f kHz a LSB, fine %0d", pass,
               $realtime, f_meas * 1e-9, fine_old, slope * 1e-3, fine_new);
      wd[fl_i] = fine_new % 256;
      wd[fh_i] = fine_new / 256;
      burst();
      #(hold2_ps);
    end
    // main phase: place the first rising edge
    t_now = $realtime;
    d_ref = (d_n > 0) ? d_sum / d_n : 0.0;
    if (align_edges < 2 || align_edges > 64) begin
      $display("loop_stim: align_edges %0d outside 2..64", align_edges);
      $fatal(1);
    end
    if (align != 0 && ck_n > align_edges) begin
      per = (ck_t[(ck_n - 1) % 64] - ck_t[(ck_n - align_edges) % 64]) / (align_edges - 1.0);
      t_r0 = ck_t[(ck_n - 1) % 64] + per * (align_milli / 1000.0) - d_ref;
      while (t_r0 - t_ref / 2 < t_now + 200.0) t_r0 = t_r0 + per;
      $display("loop_stim: align at %0.1f ps, ckv period %0.3f ps, REF path %0.1f ps", t_r0, per, d_ref);
    end else begin
      t_r0 = t_now + t_ref / 2;
      if (align != 0) $display("loop_stim: no ckv edges to align to");
    end
    t_r0 = $rtoi(t_r0 + 0.5);          // whole ps: every event of the stimulus on the time grid
    main_phase = 1'b1;
    #(t_r0 - t_ref / 2 - $realtime) refo = 1'b0;
    #(t_ref / 2) begin refo = 1'b1; k = 0; end
    // the rising edge of cycle i at t_r0 + i t_ref (+ step_ps from step_k on)
    for (i = 1; i < ncyc && !stop_req; i = i + 1) begin
      shift = (i >= step_k) ? step_ps : 0.0;
      #(t_r0 + i * t_ref + shift - t_ref / 2 - $realtime) refo = 1'b0;
      #(t_ref / 2) begin refo = 1'b1; k = i; end
    end
    #(t_ref / 2) refo = 1'b0;
    #(tail_ps) done = 1'b1;
  end
endmodule
