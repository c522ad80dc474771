// seq: the loop's sequencer: start-up, calibration and mode changes.
//
//   RESET -> IDLE (pd = 1 out of reset)
//   pd = 1 -> IDLE from any state: loop open, band and integrator held.
//   IDLE, pd falling -> BIAS: band 0, fine mid. The count check may pass only
//     16 REF cycles after pd fell (bias and DCO still rising, design review
//     case 1), then on two consecutive non-zero one-cycle counts within +-1;
//     no pass in 127 cycles -> CAL_FAIL.
//   NORM: 8 words in band 0 for tdc_norm (its division runs on during SEARCH).
//     If the window's first and last one-cycle counts differ by more than
//     one, the DCO is still starting (its frequency ramps) and the 8 words
//     are taken again, at most 3 more times.
//   SEARCH: binary search on band, fine mid. Bits 7..2 on 4-cycle counts
//     against 4 FCW (6 cycles a bit: the write, two discarded words, four
//     counted); bits 1 and 0 on the phase over 8 cycles, count plus the TDC
//     fraction, against 8 FCW (12 cycles: the last step is formed from
//     registers one edge after the last word and summed at the next, so the
//     decision is a sum and a compare of registers). A band too fast
//     keeps its bit (higher bands are slower). Ended at band 0 or 255, the
//     band is recounted with fine at the rail towards the target (1023 or
//     0): missing 4 FCW there by more than one count -> CAL_FAIL.
//   FCAL: the phase over 8 cycles (count plus fraction) at band b with fine
//     256 (P1) and 768 (P2), and at band b+1 (b even) or b-1 (b odd) with
//     fine 256 (P3):
//       KF   = 2^20 (df/f) / dfine = 2^20 (P2 - P1) / (512 (P1 + P2)/2)
//            = 4096 (P2 - P1) / (P1 + P2)                   -> GAIN register
//       step = 512 |P1 - P3| / (P2 - P1)   band step in fine LSBs (seeds the
//                                           learned steps, coarse_loop)
//       ft   = 256 + 512 (8 FCW - P1) / (P2 - P1)   fine code on target in b
//     The band step is taken at fine 256, in the lower part of the tracking
//     window where a step up lands (and the code in b + 1 below lies): the
//     fine DAC's segment errors make the step in LSBs differ by up to 18 %
//     between the window's two parts (model's bank: 105.8 LSB at 256 against
//     104.3 needed for a step up from 307 at ss_hot, -40 C; 113.6 at 768).
//     The step measured is one from an even band to the odd one above where
//     it can be (every step of the bank is one unit). So for an odd b it is
//     b - 1 to b, unless the code will be
//     written in b + 1 (ft < 512, i.e. 16 FCW < P1 + P2, known when P2 ends):
//     the code in b + 1 is ft + step and needs the step b to b + 1 itself
//     (127 to 128 at tt, FCW 14: the base step put the code 40 LSB off and
//     ACQUIRE took 60 cycles instead of 30).
//     The band of the two whose code lies nearer mid-range is taken (b + 1
//     when ft + step/2 < 512, with fine ft + step), and the integrator and
//     fine are loaded with that code. P2 <= P1 (no fine gain) -> CAL_FAIL.
//   ACQUIRE: after the code write two words are discarded (the first was
//     sampled before the write, the second spans it) and SETTLE_EXTRA more
//     cycles waited; then e is initialised from the next word and the loop
//     closes with the 1.5x gear (unless overridden; the override is taken at
//     ACQUIRE's entry) on whole-cycle counts. lock -> TRACK.
//   TRACK: wrapped phase step, 1x gear, coarse tracking. lol -> ACQUIRE with
//     the band kept and e initialised at the next edge (no code write, so no
//     discard).
//   A valid FCW write (SEARCH to CAL_FAIL: bias up) -> SEARCH. start (CTRL):
//     preset codes, then TRACK after the discards, from any state.
// Every code write (search, calibration, preset) is followed by the discards
// before a count window opens or the loop closes; the codes written here
// change by more than a band step, so the loop stays open meanwhile.
module seq
  import pll_pkg::*;
(
  input  logic               clk,        // REF; registers on its falling edge
  input  logic               rst_n,
  input  logic               pd,
  input  logic               start,
  input  logic               fcw_wr,
  input  logic [4:0]         fcw,
  input  logic               gear_ovr,
  input  logic [7:0]         dc,         // edges counted over this word's REF cycle
  input  logic [16:0]        eps_q,      // the last word's fraction, Q12
  input  logic               norm_busy,
  input  logic               kp_ok,
  input  logic               lock,
  input  logic               lol_ev,
  output logic [3:0]         state,
  output logic               run,        // loop closed at this edge
  output logic               init,       // e initialised from this word
  output logic               wrap,       // TRACK: wrapped phase step
  output logic               ctrack,     // band tracking allowed: TRACK, or ACQUIRE after a lol
  output logic               gear,       // 1.5x gear
  output logic               cal_fail,
  output logic               nrm_clr,
  output logic               nrm_acc,
  output logic               set_band,
  output logic [7:0]         band_set,
  output logic               set_fine,
  output logic [9:0]         fine_set,
  output logic               set_integ,
  output logic               kf_cal_we,
  output logic [7:0]         kf_cal,
  output logic               seed_go,
  output logic [8:0]         seed_step,
  output logic [7:0]         seed_band
);

  localparam logic [5:0] D = 6'(2 + SETTLE_EXTRA);   // discarded words after a write

  logic [5:0]  cyc;        // edges since the last code write (saturates)
  logic [6:0]  bias_cnt;
  logic [7:0]  dc_prev;
  logic [7:0]  dc_first;   // NORM: the window's first count
  logic [1:0]  norm_rep;   // NORM windows taken again
  logic        ramp;
  logic [2:0]  sb;         // search bit
  logic [7:0]  band_res;   // search result so far
  logic        recount;
  logic [1:0]  fc;         // calibration point 0..2, 3: computing
  logic [7:0]  b_cal;
  logic [10:0] acc;        // edges counted in the window
  logic [7:0]  dc_q;       // the last word's count
  logic [16:0] eps1;       // the fraction of the word before it
  logic signed [17:0] s1, s2, s3, sref;   // the window's first steps and their median
  logic signed [24:0] accw; // 8 sref + the wrapped deviations from sref
  logic signed [24:0] p1, p2;
  logic        gear_l;
  logic        reacq;      // ACQUIRE entered from TRACK by a loss of lock
  logic        kf_rdy, ft_rdy, st_rdy, m3;

  // ---- window ------------------------------------------------------------------
  logic        frac, cnt_last, frac_last, win;
  logic [5:0]  n_win;
  logic [10:0] acc_tot;
  logic signed [24:0] ph;            // phase over the window, Q12 cycles
  logic [7:0]  trial, new_res;
  logic        fast4, fast8;

  assign frac      = (state == ST_FCAL) || (state == ST_SEARCH && !recount && sb < 3'd2);
  assign n_win     = frac ? 6'd8 : 6'd4;
  assign win       = (cyc > D) && (cyc <= D + n_win);
  assign cnt_last  = !frac && (cyc == D + 6'd4);
  assign frac_last = frac && (cyc == D + 6'd10);
  assign acc_tot   = acc + 11'(dc);
  // Phase over a window of 8 cycles from the per-cycle steps
  //   s_j = dC_j + eps_j - eps_(j-1)   (word j-1 to word j, Q12; from registers
  //                                     one edge after word j is read)
  //   P   = 8 s_ref + sum_j wrap(s_j - s_ref),  s_ref = median(s_1, s_2, s_3)
  // wrap into (-1/2, 1/2]. The plain sum, count + eps_end - eps_start, is one
  // cycle off whenever an end word's fraction sits within a TDC step of the
  // wrap and the count has already taken the edge that the word cannot show
  // (a rising edge inside the first stage): a 1 % error in an 8-cycle window
  // at FCW 12. A misread word moves two neighbouring steps by +1 and -1; the
  // median of three steps skips it and each step is taken within half a cycle
  // of the reference, so the window's ends are read right as well. The DCO
  // runs at fixed codes in the window, so the steps differ by about a TDC step.
  // Two misread words among the first four (a step's fraction near 1/2 puts
  // every other word near the wrap) move two of the three first steps by a
  // cycle the same way, and the median with them: P is then 8 cycles off.
  // A misread changes a word's phase by a whole cycle only, so the wrapped
  // deviations stay right and only the reference's whole cycle is in doubt.
  // The window's count settles it: sum(dC) = P - eps_end + eps_start lies
  // within 1.5 cycles of the true P, 8 cycles from either wrong value, so a
  // difference beyond 4 cycles moves P by 8 cycles towards the count. It is
  // decided at the edge of the last step's sum, against the sum without the
  // last step's deviation from sref (under half a cycle), and summed with it,
  // so that P is a register when the window ends.
  logic signed [17:0] st, med;
  logic [11:0]        sd_w;
  logic signed [12:0] wr_st;
  // x mod 1 cycle into (-2048, 2048] from its low 12 bits (Q12)
  function automatic logic signed [12:0] wrap12(input logic [11:0] x);
    wrap12 = (x > 12'd2048) ? signed'({1'b1, x}) : signed'({1'b0, x});
  endfunction
  function automatic logic signed [17:0] med3(input logic signed [17:0] a, input logic signed [17:0] b,
                                              input logic signed [17:0] c);
    logic signed [17:0] lo, hi;
    lo = (a < b) ? a : b;
    hi = (a < b) ? b : a;
    med3 = (c < lo) ? lo : (c > hi) ? hi : c;
  endfunction
  assign st    = signed'({2'b00, dc_q, 8'h00} << 4) + signed'(18'(eps_q)) - signed'(18'(eps1));
  assign med   = med3(s1, s2, st);
  assign sd_w  = 12'(st - sref);
  assign wr_st = wrap12(sd_w);
  logic signed [24:0] cdev, corr;      // the window's count less accw; the move, Q12
  assign cdev  = signed'({3'b000, acc, 11'h000} << 1) - accw;
  assign corr  = (cdev >  signed'(25'sd16384)) ?  signed'(25'sd32768) :
                 (cdev < -signed'(25'sd16384)) ? -signed'(25'sd32768) : '0;
  assign ph    = accw;
  assign fast4     = acc_tot > 11'({fcw, 2'b00});
  assign fast8     = ph > signed'({5'b00000, fcw, 3'b000, 12'h000});
  assign trial     = band_res | (8'd1 << sb);
  assign new_res   = (frac ? fast8 : fast4) ? trial : band_res;

  // ---- calibration arithmetic --------------------------------------------------------
  logic signed [24:0] dp, x_t;
  logic [24:0] p_sum;
  logic        p3_dn, p3_dn_now;   // P3 in band b - 1
  logic [20:0] dp_u;
  logic        kf_go, ft_go, st_go, kf_done, ft_done, st_done;
  logic        kf_busy, ft_busy, st_busy;
  logic [7:0]  kf_q;
  logic [9:0]  ft_q;
  logic [8:0]  st_q;
  logic        x_neg;
  logic [23:0] x_abs;
  logic signed [24:0] p3_in, d23;

  assign dp    = ph - p1;                       // P2 - P1 at the second point's decision
  assign p_sum = 25'(ph) + 25'(p1);
  assign x_t   = signed'({5'b00000, fcw, 3'b000, 12'h000}) - p1;
  assign x_neg = x_t[24];
  assign x_abs = x_neg ? 24'(-x_t) : 24'(x_t);
  assign dp_u  = 21'(p2 - p1);                  // held from the second point on
  assign p3_in = ph;
  assign d23   = p3_dn ? p3_in - p1 : p1 - p3_in;
  // P3 in b - 1: b odd, and the code stays in b (or b is 255)
  assign p3_dn_now = b_cal[0] && (!(p_sum > 25'({fcw, 16'h0000})) || (b_cal == 8'd255));

  udiv #(.NW(34), .DW(25), .QW(8)) u_kf (
    .clk(clk), .rst_n(rst_n), .go(kf_go), .num({9'd0, dp[20:0], 4'd0} << 8), .den(p_sum),
    .quo(kf_q), .busy(kf_busy), .done(kf_done)
  );
  udiv #(.NW(33), .DW(21), .QW(10)) u_ft (
    .clk(clk), .rst_n(rst_n), .go(ft_go), .num({x_abs, 9'd0}), .den(21'(dp)),
    .quo(ft_q), .busy(ft_busy), .done(ft_done)
  );
  udiv #(.NW(33), .DW(21), .QW(9)) u_st (
    .clk(clk), .rst_n(rst_n), .go(st_go), .num(d23[24] ? 33'd0 : {d23[23:0], 9'd0}), .den(dp_u),
    .quo(st_q), .busy(st_busy), .done(st_done)
  );

  logic [9:0]  ft_r;       // fine on target in band b
  logic [8:0]  st_r;
  logic        x_neg_r;
  logic [10:0] ft_b, ft_b1;
  logic        take_b1;
  assign ft_b    = x_neg_r ? ((ft_r > 10'd256) ? 11'd0 : 11'd256 - 11'(ft_r))
                           : 11'd256 + 11'(ft_r);
  assign ft_b1   = ft_b + 11'(st_r);
  assign take_b1 = m3 && (b_cal != 8'd255) && ((ft_b + 11'(st_r >> 1)) < 11'd512);

  logic calc_done;
  assign calc_done = (fc == 2'd3) && kf_rdy && ft_rdy && (st_rdy || !m3) && kp_ok &&
                     !kf_done && !kf_busy && !ft_busy && !st_busy;

  // ---- outputs ----------------------------------------------------------------------
  logic loop_st;
  assign loop_st  = (state == ST_ACQUIRE) || (state == ST_TRACK);
  assign run      = loop_st && (cyc > D) && !pd && !start && !fcw_wr;
  assign init     = run && (cyc == D + 6'd1);
  assign wrap     = (state == ST_TRACK);
  // after a lol the band is kept and the fine code is where tracking left it,
  // so a drift that goes on (the temperature) may need band steps before lock
  // returns; after the calibration's code write the loop acquires first
  assign ctrack   = wrap || ((state == ST_ACQUIRE) && reacq);
  assign gear     = (state == ST_ACQUIRE) && !gear_l;
  assign cal_fail = (state == ST_CAL_FAIL);
  assign nrm_acc  = (state == ST_NORM) && !pd && !start;
  assign ramp     = ((dc - dc_first + 8'd1) > 8'd2) && (norm_rep != 2'd3);
  assign kf_cal_we = kf_done;
  assign kf_cal    = kf_q;
  assign seed_step = st_r;
  assign seed_band = p3_dn ? b_cal - 8'd1 : b_cal;   // the lower band of the measured step

  // code writes of this edge
  always_comb begin
    set_band  = 1'b0;
    band_set  = 8'd0;
    set_fine  = 1'b0;
    fine_set  = FINE_MID;
    set_integ = 1'b0;
    nrm_clr   = 1'b0;
    seed_go   = 1'b0;
    kf_go     = 1'b0;
    ft_go     = 1'b0;
    st_go     = 1'b0;
    if (start || pd) begin
      // preset (pll_logic) or hold
    end else if (fcw_wr && state >= ST_SEARCH) begin
      set_band = 1'b1; band_set = 8'd128; set_fine = 1'b1; fine_set = FINE_MID;
    end else begin
      case (state)
        ST_IDLE: begin
          set_band = 1'b1; band_set = 8'd0; set_fine = 1'b1; fine_set = FINE_MID;
        end
        ST_BIAS: nrm_clr = 1'b1;
        ST_NORM:
          if (cyc == 6'd8) begin
            if (ramp) nrm_clr = 1'b1;
            else begin
              set_band = 1'b1; band_set = 8'd128; set_fine = 1'b1; fine_set = FINE_MID;
            end
          end
        ST_SEARCH:
          if (recount) begin
            if (cnt_last) begin
              set_band = 1'b1; band_set = b_cal; set_fine = 1'b1; fine_set = FINE_LO;
            end
          end else if (cnt_last || frac_last) begin
            if (sb != 3'd0) begin
              set_band = 1'b1; band_set = new_res | (8'd1 << (sb - 3'd1));
              set_fine = 1'b1; fine_set = FINE_MID;
            end else begin
              set_band = 1'b1; band_set = new_res; set_fine = 1'b1;
              fine_set = (new_res == 8'd0) ? 10'd1023 : (new_res == 8'd255) ? 10'd0 : FINE_LO;
            end
          end
        ST_FCAL:
          if (frac_last) begin
            case (fc)
              2'd0: begin set_fine = 1'b1; fine_set = FINE_HI; end
              2'd1: if (dp > 0) begin
                      kf_go = 1'b1; ft_go = 1'b1;
                      set_band = 1'b1; band_set = p3_dn_now ? b_cal - 8'd1 : b_cal + 8'd1; set_fine = 1'b1;
                      fine_set = FINE_LO;
                    end
              default: st_go = 1'b1;
            endcase
          end else if (calc_done) begin
            set_band  = 1'b1;
            band_set  = take_b1 ? b_cal + 8'd1 : b_cal;
            set_fine  = 1'b1;
            fine_set  = take_b1 ? ((ft_b1 > 11'd1023) ? 10'd1023 : 10'(ft_b1))
                                : ((ft_b  > 11'd1023) ? 10'd1023 : 10'(ft_b));
            set_integ = 1'b1;
            seed_go   = m3;
          end
        default: ;
      endcase
    end
  end

  // ---- state ------------------------------------------------------------------------
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= ST_RESET;
      cyc      <= 6'd0;
      bias_cnt <= 7'd0;
      dc_prev  <= 8'd0;
      dc_first <= 8'd0;
      norm_rep <= 2'd0;
      sb       <= 3'd7;
      band_res <= 8'd0;
      recount  <= 1'b0;
      fc       <= 2'd0;
      b_cal    <= 8'd0;
      acc      <= 11'd0;
      dc_q     <= 8'd0;
      eps1     <= 17'd0;
      s1       <= '0;
      s2       <= '0;
      s3       <= '0;
      sref     <= '0;
      accw     <= '0;
      p1       <= '0;
      p2       <= '0;
      gear_l   <= 1'b0;
      reacq    <= 1'b0;
      kf_rdy   <= 1'b0;
      ft_rdy   <= 1'b0;
      st_rdy   <= 1'b0;
      m3       <= 1'b0;
      ft_r     <= 10'd0;
      st_r     <= 9'd0;
      x_neg_r  <= 1'b0;
      p3_dn    <= 1'b0;
    end else begin
      dc_prev <= dc;
      if (cyc != 6'd63) cyc <= cyc + 6'd1;
      // window sums
      dc_q <= dc;
      eps1 <= eps_q;
      if (win) acc <= (cyc == D + 6'd1) ? 11'(dc) : acc_tot;
      // steps of the window: s_(D+1) at edge D+2 ... s_(D+8) at edge D+9
      if (cyc == D + 6'd2) s1 <= st;
      if (cyc == D + 6'd3) s2 <= st;
      if (cyc == D + 6'd4) begin
        sref <= med;
        s3   <= st;
      end
      if (cyc == D + 6'd5)
        accw <= (25'(sref) <<< 3) + 25'(wrap12(12'(s1 - sref))) + 25'(wrap12(12'(s2 - sref)))
              + 25'(wrap12(12'(s3 - sref))) + 25'(wr_st);
      if (cyc > D + 6'd5 && cyc <= D + 6'd8) accw <= accw + 25'(wr_st);
      if (cyc == D + 6'd9)                   accw <= accw + 25'(wr_st) + corr;
      // calibration results
      if (kf_done) kf_rdy <= 1'b1;
      if (ft_done) begin ft_rdy <= 1'b1; ft_r <= ft_q; end
      if (st_done) begin st_rdy <= 1'b1; st_r <= st_q; end

      if (start) begin
        state <= ST_TRACK;       // preset codes are loaded by this edge (pll_logic)
        cyc   <= 6'd1;
      end else if (pd) begin
        if (state != ST_IDLE) state <= ST_IDLE;
        cyc <= 6'd0;
      end else if (fcw_wr && state >= ST_SEARCH) begin
        state    <= ST_SEARCH;
        sb       <= 3'd7;
        band_res <= 8'd0;
        recount  <= 1'b0;
        cyc      <= 6'd1;
      end else begin
        case (state)
          ST_RESET: state <= ST_IDLE;
          ST_IDLE: begin
            state    <= ST_BIAS;
            bias_cnt <= 7'd1;
            cyc      <= 6'd1;
          end
          ST_BIAS: begin
            bias_cnt <= bias_cnt + 7'd1;
            if (bias_cnt >= 7'd16 && dc != 8'd0 && dc_prev != 8'd0 &&
                (dc - dc_prev + 8'd1) <= 8'd2) begin
              state    <= ST_NORM;
              cyc      <= 6'd1;
              norm_rep <= 2'd0;
            end else if (bias_cnt == 7'd127) begin
              state <= ST_CAL_FAIL;
            end
          end
          ST_NORM:
            if (cyc == 6'd1) dc_first <= dc;
            else if (cyc == 6'd8 && ramp) begin
              norm_rep <= norm_rep + 2'd1;
              cyc      <= 6'd1;
            end else if (cyc == 6'd8) begin
              state    <= ST_SEARCH;
              sb       <= 3'd7;
              band_res <= 8'd0;
              recount  <= 1'b0;
              cyc      <= 6'd1;
            end
          ST_SEARCH: begin
            // the fraction needs the measured tau/T: wait with the window shut
            if (frac && cyc == D && norm_busy) cyc <= cyc;
            if (recount) begin
              if (cnt_last) begin
                if ((b_cal == 8'd0   && acc_tot + 11'd1 < 11'({fcw, 2'b00})) ||
                    (b_cal == 8'd255 && acc_tot > 11'({fcw, 2'b00}) + 11'd1)) begin
                  state <= ST_CAL_FAIL;
                end else begin
                  state <= ST_FCAL;
                  fc    <= 2'd0;
                  cyc   <= 6'd1;
                end
              end
            end else if (cnt_last || frac_last) begin
              band_res <= new_res;
              cyc      <= 6'd1;
              if (sb != 3'd0) begin
                sb <= sb - 3'd1;
              end else begin
                b_cal <= new_res;
                if (new_res == 8'd0 || new_res == 8'd255) begin
                  recount <= 1'b1;
                end else begin
                  state <= ST_FCAL;
                  fc    <= 2'd0;
                end
              end
            end
          end
          ST_FCAL: begin
            if (fc == 2'd0 && cyc == 6'd1) begin
              kf_rdy <= 1'b0; ft_rdy <= 1'b0; st_rdy <= 1'b0; m3 <= 1'b0;
            end
            if (frac_last) begin
              cyc <= 6'd1;
              case (fc)
                2'd0: begin p1 <= ph; fc <= 2'd1; end
                2'd1: begin
                        p2      <= ph;
                        x_neg_r <= x_neg;
                        p3_dn   <= p3_dn_now;
                        if (dp <= 0) state <= ST_CAL_FAIL;
                        else begin
                          m3 <= 1'b1;
                          fc <= 2'd2;
                        end
                      end
                default: fc <= 2'd3;
              endcase
            end else if (calc_done) begin
              state  <= ST_ACQUIRE;
              cyc    <= 6'd1;
              gear_l <= gear_ovr;
              reacq  <= 1'b0;
            end
          end
          ST_ACQUIRE:
            if (lock) state <= ST_TRACK;
          ST_TRACK:
            if (lol_ev) begin
              state  <= ST_ACQUIRE;
              cyc    <= D + 6'd1;
              gear_l <= gear_ovr;
              reacq  <= 1'b1;
            end
          default: ;   // CAL_FAIL: left by pd, start or an FCW write
        endcase
      end
    end
  end

endmodule
