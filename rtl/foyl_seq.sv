// Foyl start-up sequencer and modes (reference domain).
module foyl_seq
  import foyl_pkg::*;
(
  input  logic                 ref_clk,
  input  logic                 ref_rst_n,
  // control from foyl_regs, synchronised to ref
  input  logic [1:0]           rate_r,
  input  logic                 standby_r,
  input  logic                 bypass_r,
  input  logic                 recal_r,      // recalibrate toggle
  input  logic [14:0]          ovr_r,
  input  logic                 lor_r,        // loss of reference (foyl_lor, pclk), synchronised
  // counts and lock
  output logic                 win_start,
  input  logic                 cnt_valid,
  input  logic [FCNT_BITS-1:0] count,
  output logic                 lock_en,
  input  logic                 locked,
  input  logic                 lol,
  input  logic                 slip_r,
  output logic                 slip_clr,
  // analog controls
  output logic                 pd,
  output logic                 preset,
  output logic                 en_cp,        // retimed on ref's falling edge
  output logic                 hold_ref,     // psdiv held while the analog is off or starting
  output logic                 div_hold,     // to foyl_align: hold psdiv; its fall asks a release
  input  logic                 held_r,       // foyl_align's psdiv hold, synchronised to ref
  output logic                 sel_tap,
  output logic [2:0]           band_o,
  output logic [3:0]           trim_o,
  output logic [1:0]           cpi_o,
  output logic [1:0]           s_o,
  output logic                 byp,
  output logic                 en_o,
  // status
  output logic [3:0]           state_o,
  output logic                 lock,
  output logic                 cal_fail,
  output logic                 lol_tgl,
  output logic                 slip_tgl
);
  typedef enum logic [3:0] {
    OFF = 4'd0, BIAS = 4'd1, PRESET = 4'd2, BAND = 4'd3, TAP_ALIGN = 4'd4, TAP_LOCK = 4'd5,
    TRIM = 4'd6, CLOSE_ALIGN = 4'd7, CLOSE = 4'd8, LOCKED = 4'd9, FAIL = 4'd10,
    LOR_WAIT = 4'd11, STANDBY = 4'd12
  } state_t;

  state_t st;
  logic [9:0] tmr;        // ref cycles in this step (T_RELOCK_MAX fits)
  logic [9:0] rtmr;       // ref cycles since a wake, ref return or slip began (15 us fallback)
  logic       fast;       // on a wake, ref-return or slip path: a failure falls back to full cal
  logic       do_band, do_trim;
  logic       band_ok, trim_ok;   // codes kept from the last lock
  logic       was_locked;         // LOR_WAIT entered from LOCKED
  logic [1:0] rate_cur;
  logic       recal_d;
  logic       hs;         // the alignment's hold was seen in the tap domain

  // overrides
  logic       band_en, trim_en, cpi_en, s_en;
  logic [2:0] band_ov;
  logic [3:0] trim_ov;
  logic [1:0] cpi_ov, s_ov;
  assign {s_en, s_ov, cpi_en, cpi_ov, trim_en, trim_ov, band_en, band_ov} = ovr_r;

  // ---- counting: W_SETTLE cycles, then a window of W from foyl_fcnt ----
  logic       cwait;       // 0 settling, 1 waiting for the window's end
  logic [2:0] ctmr;
  logic       cdone;       // one cycle: count holds this code's result
  assign cdone = cwait & cnt_valid;

  // ---- band search (step 2) ----
  logic [2:0] band_reg;
  logic [2:0] band_kept;   // the band of the last lock
  logic [2:0] cur;         // bisection result so far: highest band with count <= W
  logic [1:0] bidx;        // bit under test; 3 = bisection over
  logic       bcount;      // a band count is asked for
  logic [7:0] cnt_b [0:7];
  logic [7:0] has_b;

  // bisection: band 0 is the slowest, so a count at or below W keeps the probed bit
  logic [2:0] nc;
  assign nc = (count <= 8'(W)) ? band_reg : cur;
  // distance of cur's and cur+1's counts from W, for the nearer of the two
  logic [7:0] e0, e1;
  always_comb begin
    e0 = (cnt_b[cur] > 8'(W)) ? cnt_b[cur] - 8'(W) : 8'(W) - cnt_b[cur];
    e1 = (cur == 3'd7) ? 8'hff :
         ((cnt_b[cur + 1'b1] > 8'(W)) ? cnt_b[cur + 1'b1] - 8'(W) : 8'(W) - cnt_b[cur + 1'b1]);
  end

  // ---- trim rule (step 4, model/trim.py) ----
  logic [3:0]        trim_reg;
  logic [3:0]        trim_kept;    // the code of the last lock: where the next search starts
  logic [1:0]        tph;          // 0 outward search, 1 low edge, 2 high edge
  logic [4:0]        kidx;         // outward index: start, start-1, start+1, start-2, ...
  logic [3:0]        tstart, first, low;
  logic signed [5:0] t_in, t_out;
  logic [15:0]       seen, pass;
  logic              ttest;        // a code is being counted
  logic [3:0]        tcode;

  logic signed [5:0] ocand;        // outward candidate of kidx
  always_comb begin
    logic [4:0] d;
    d = (kidx + 5'd1) >> 1;
    ocand = kidx[0] ? $signed({2'b00, tstart}) - $signed({1'b0, d})
                    : $signed({2'b00, tstart}) + $signed({1'b0, d});
  end

  // the nearest code already seen failing below / above first (trim.py: a failure bounds it)
  logic signed [5:0] fail_below, fail_above;
  logic [3:0]        fref;
  assign fref = (tph == 2'd0) ? tcode : first;
  always_comb begin
    fail_below = -6'sd1;
    fail_above = 6'sd16;
    for (int c = 0; c < TRIM_CODES; c++) begin
      if (c < fref && seen[c] && !pass[c]) fail_below = 6'(c);
    end
    for (int c = TRIM_CODES - 1; c >= 0; c--) begin
      if (c > fref && seen[c] && !pass[c]) fail_above = 6'(c);
    end
  end

  logic signed [5:0] mid;
  logic signed [6:0] isum;
  logic [5:0]        span;
  assign isum = 7'(t_in) + 7'(t_out);
  assign mid  = 6'(isum >>> 1);   // floor, as Python's //
  assign span = (t_out > t_in) ? 6'(t_out - t_in) : 6'(t_in - t_out);

  // a code matches: fb count W +- 1 and no quadrant turn (S2)
  logic tmatch;
  assign tmatch = (count >= 8'(W - TRIM_TOL)) && (count <= 8'(W + TRIM_TOL)) && !slip_r;

  // ---- main state machine ----

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      st         <= OFF;
      tmr        <= '0;
      rtmr       <= '0;
      fast       <= 1'b0;
      do_band    <= 1'b1;
      do_trim    <= 1'b1;
      band_ok    <= 1'b0;
      trim_ok    <= 1'b0;
      was_locked <= 1'b0;
      rate_cur   <= 2'd2;
      recal_d    <= 1'b0;
      hs         <= 1'b0;
      cwait      <= 1'b0;
      ctmr       <= '0;
      win_start  <= 1'b0;
      band_reg   <= 3'd0;
      band_kept  <= 3'd0;
      cur        <= 3'd0;
      bidx       <= 2'd2;
      bcount     <= 1'b0;
      has_b      <= '0;
      for (int i = 0; i < 8; i++) cnt_b[i] <= '0;
      trim_reg   <= 4'(TRIM_MIDDLE);
      trim_kept  <= 4'(TRIM_MIDDLE);
      tph        <= '0;
      kidx       <= '0;
      tstart     <= 4'(TRIM_MIDDLE);
      first      <= '0;
      low        <= '0;
      t_in     <= '0;
      t_out    <= '0;
      seen       <= '0;
      pass       <= '0;
      ttest      <= 1'b0;
      tcode      <= '0;
      lol_tgl    <= 1'b0;
      slip_tgl   <= 1'b0;
    end else begin
      win_start <= 1'b0;
      recal_d   <= recal_r;
      tmr       <= (tmr == 10'h3ff) ? tmr : tmr + 1'b1;
      rtmr      <= (rtmr == 10'h3ff) ? rtmr : rtmr + 1'b1;

      // counting sub-machine: runs whenever a BAND or TRIM step has asked for a count
      if (((st == BAND && bcount) || (st == TRIM && ttest)) && !cwait) begin
        if (ctmr == 3'(W_SETTLE - 1)) begin
          win_start <= 1'b1;
          cwait     <= 1'b1;
        end
        ctmr <= ctmr + 1'b1;
      end

      if (lol && st == LOCKED) lol_tgl <= ~lol_tgl;
      if (st != TAP_ALIGN && st != CLOSE_ALIGN) hs <= 1'b0;   // each alignment sees its own hold
      if (st == FAIL) begin          // a failed calibration keeps no codes: a wake searches again
        band_ok <= 1'b0;
        trim_ok <= 1'b0;
      end

      // ---- mode changes first: standby, rate, recalibrate, lost reference ----
      // a rate write or recalibrate is never dropped: in standby the wake calibrates in full,
      // and in the bias wait (a wake's too) the step after it does
      if (standby_r && st != STANDBY) begin
        st <= STANDBY;                 // band and trim stay as the last lock left them
        if (recal_r != recal_d) band_ok <= 1'b0;   // written with standby (a rate waits a cycle)
      end else if (rate_r != rate_cur) begin
        rate_cur <= rate_r;            // a rate write: step 1's preset wait, then a full cal (R16)
        band_ok  <= 1'b0;
        if (st != STANDBY && st != OFF && st != BIAS) begin  // bias time is never cut short
          st <= PRESET; tmr <= '0; fast <= 1'b0; do_band <= 1'b1; do_trim <= 1'b1;
        end else if (st != STANDBY) begin
          fast <= 1'b0; do_band <= 1'b1; do_trim <= 1'b1;
        end
      end else if (recal_r != recal_d) begin
        band_ok <= 1'b0;
        if (st != STANDBY && st != OFF && st != BIAS) begin
          st <= PRESET; tmr <= '0; fast <= 1'b0; do_band <= 1'b1; do_trim <= 1'b1;
        end else if (st != STANDBY) begin
          fast <= 1'b0; do_band <= 1'b1; do_trim <= 1'b1;
        end
      end else if (lor_r && st != OFF && st != STANDBY && st != FAIL && st != LOR_WAIT) begin
        was_locked <= (st == LOCKED);
        st <= LOR_WAIT;
      end else if (fast && rtmr == 10'(T_RELOCK_MAX) && st != LOCKED && st != LOR_WAIT &&
                   st != STANDBY && st != FAIL) begin
        // wake, ref return or slip found no lock within 15 us: full calibration
        st <= PRESET; tmr <= '0; fast <= 1'b0; do_band <= 1'b1; do_trim <= 1'b1;
      end else begin
        case (st)
          OFF: begin
            st <= BIAS; tmr <= '0; fast <= 1'b0; do_band <= 1'b1; do_trim <= 1'b1;
          end
          STANDBY:
            if (!standby_r) begin
              st <= BIAS; tmr <= '0; rtmr <= '0;
              fast    <= band_ok && trim_ok;     // wake: steps 1, 3, 5 with the kept codes
              do_band <= !(band_ok && trim_ok);
              do_trim <= !(band_ok && trim_ok);
              band_reg <= band_kept;             // as the last lock left them, whatever
              trim_reg <= trim_kept;             // a search cut short by standby had tried
            end
          BIAS:
            if (tmr == 10'(T_BIAS - 1)) begin st <= PRESET; tmr <= '0; end
          PRESET:
            if (tmr == 10'(T_PRESET - 1)) begin
              tmr <= '0;
              if (do_band && !band_en) begin
                st <= BAND; cur <= '0; bidx <= 2'd2; band_reg <= 3'(BAND_MIDDLE); bcount <= 1'b1;
                has_b <= '0; cwait <= 1'b0; ctmr <= '0;
              end else st <= TAP_ALIGN;
            end
          BAND:
            if (cdone) begin
              cnt_b[band_reg] <= count;
              has_b[band_reg] <= 1'b1;
              cwait <= 1'b0; ctmr <= '0;
              if (bidx != 2'd3) begin
                cur <= nc;
                if (bidx != 2'd0) begin
                  bidx <= bidx - 1'b1;
                  band_reg <= nc | (3'd1 << (bidx - 1'b1));
                end else begin
                  bidx <= 2'd3;
                  bcount <= 1'b0;
                end
              end else bcount <= 1'b0;
            end else if (bidx == 2'd3 && !bcount) begin
              // the +1 count: cur and cur+1 both counted, then the nearer to W at vmid
              if (!has_b[cur]) begin
                band_reg <= cur; bcount <= 1'b1;
              end else if (cur != 3'd7 && !has_b[cur + 1'b1]) begin
                band_reg <= cur + 1'b1; bcount <= 1'b1;
              end else begin
                band_reg <= (e1 < e0) ? cur + 1'b1 : cur;
                st <= TAP_ALIGN; tmr <= '0;
              end
            end
          TAP_ALIGN, CLOSE_ALIGN: begin
            // psdiv held for T_ALIGN cycles, then released by foyl_align on the tap (S4); on to
            // the lock step the alignment is for
            if (held_r) hs <= 1'b1;
            if (tmr >= 10'(T_ALIGN) && hs && !held_r) begin
              if (st == TAP_ALIGN) st <= TAP_LOCK;
              else st <= CLOSE;
              tmr <= '0; hs <= 1'b0;
            end else if (tmr == 10'(T_RELOCK_MAX) && !fast) st <= FAIL;   // no tap clock
          end
          TAP_LOCK:
            if (tmr >= 10'(T_TAP_LOCK - 1) && locked) begin
              tmr <= '0;
              if (do_trim && !trim_en) begin
                st <= TRIM; tph <= 2'd0; kidx <= '0;
                tstart <= trim_ok ? trim_kept : 4'(TRIM_MIDDLE);
                seen <= '0; pass <= '0; ttest <= 1'b0; cwait <= 1'b0; ctmr <= '0;
              end else st <= CLOSE_ALIGN;
            end else if (tmr == 10'(T_RELOCK_MAX) && !fast) begin
              st <= FAIL;                        // no lock on the tap: no lock is claimed
            end
          TRIM:
            if (ttest) begin
              if (cdone) begin
                // one lock test done: record it and move the rule on
                ttest <= 1'b0; cwait <= 1'b0; ctmr <= '0;
                seen[tcode] <= 1'b1;
                pass[tcode] <= tmatch;
                if (tph == 2'd0) begin
                  if (tmatch) begin
                    first <= tcode; tph <= 2'd1;
                    t_in <= $signed({2'b00, tcode});
                    t_out <= fail_below;
                    low <= tcode;
                  end else kidx <= kidx + 1'b1;
                end else begin
                  if (tmatch) t_in <= $signed({2'b00, tcode});
                  else        t_out <= $signed({2'b00, tcode});
                end
              end
            end else if (tph == 2'd0) begin
              if (kidx > 5'd30) begin
                if (fast) begin st <= PRESET; tmr <= '0; fast <= 1'b0; do_band <= 1'b1; do_trim <= 1'b1; end
                else st <= FAIL;                 // no code matches: cal_fail, outputs gated
              end else if (ocand >= 0 && ocand < 6'sd16) begin
                tcode <= ocand[3:0]; trim_reg <= ocand[3:0]; ttest <= 1'b1;
              end else kidx <= kidx + 1'b1;
            end else if (span > 6'd1) begin
              // bisect to the edge; a code already tested costs no count
              if (seen[mid[3:0]]) begin
                if (pass[mid[3:0]]) t_in <= mid; else t_out <= mid;
              end else begin
                tcode <= mid[3:0]; trim_reg <= mid[3:0]; ttest <= 1'b1;
              end
            end else if (tph == 2'd1) begin
              low <= t_in[3:0];
              tph <= 2'd2;
              t_in <= $signed({2'b00, first});
              t_out <= fail_above;
            end else begin
              // centre of the matching run, rounded down
              trim_reg <= 4'((5'(low) + 5'(t_in[3:0])) >> 1);
              st <= CLOSE_ALIGN; tmr <= '0;
            end
          CLOSE:
            if (locked) begin
              st <= LOCKED; tmr <= '0; band_ok <= 1'b1; trim_ok <= 1'b1; fast <= 1'b0;
              trim_kept <= trim_reg;
              band_kept <= band_reg;
            end else if (tmr == 10'(T_RELOCK_MAX) && !fast) begin
              st <= FAIL;
            end
          LOCKED:
            // the slip detector restarts at lock: a turn while the loop settled is no slip
            if (slip_r && tmr >= 10'(T_SLIP_ARM)) begin
              // divider slip: steps 3-5 with the kept band, trim from the kept code (R10)
              slip_tgl <= ~slip_tgl;
              st <= TAP_ALIGN; tmr <= '0; rtmr <= '0;
              fast <= 1'b1; do_band <= 1'b0; do_trim <= 1'b1;
            end
          LOR_WAIT:
            if (!lor_r) begin
              tmr <= '0; rtmr <= '0;
              if (was_locked) begin
                st <= CLOSE_ALIGN; fast <= 1'b1; // re-close; full cal if no lock in 15 us
              end else begin
                // lost while starting: step 1's preset wait again, with the kept codes if any
                st <= PRESET;
                fast    <= band_ok && trim_ok;
                do_band <= !(band_ok && trim_ok);
                do_trim <= !(band_ok && trim_ok);
                if (band_ok && trim_ok) begin
                  band_reg <= band_kept;
                  trim_reg <= trim_kept;
                end
              end
            end
          FAIL: ;                                // left by recalibrate, a rate write or standby
          default: st <= OFF;
        endcase
      end
    end

  // ---- outputs, registered from the state ----
  logic en_cp_p;              // posedge decode, moved to the falling edge below
  logic [1:0] bsw;            // bypass switch: gate, switch, ungate
  logic       want_o;
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      pd        <= 1'b1;
      preset    <= 1'b0;
      sel_tap   <= 1'b0;
      en_cp_p   <= 1'b0;
      hold_ref  <= 1'b1;
      div_hold  <= 1'b1;
      lock_en   <= 1'b0;
      slip_clr  <= 1'b1;
      band_o    <= 3'd0;
      trim_o    <= 4'(TRIM_MIDDLE);
      cpi_o     <= 2'd1;
      s_o       <= 2'd2;
      byp       <= 1'b0;
      en_o      <= 1'b0;
      bsw       <= '0;
      want_o    <= 1'b0;
      lock      <= 1'b0;
      cal_fail  <= 1'b0;
    end else begin
      pd        <= (st == OFF) || (st == STANDBY);
      preset    <= (st == BIAS) || (st == PRESET) || (st == BAND) || (st == TAP_ALIGN);
      sel_tap   <= (st == BAND) || (st == TAP_ALIGN) || (st == TAP_LOCK);
      en_cp_p   <= (st == TAP_LOCK) || (st == CLOSE) || (st == LOCKED);
      hold_ref  <= (st == OFF) || (st == STANDBY) || (st == BIAS) || (st == PRESET);
      div_hold  <= (st == OFF) || (st == STANDBY) || (st == BIAS) || (st == PRESET) ||
                   ((st == TAP_ALIGN || st == CLOSE_ALIGN) && tmr < 10'(T_ALIGN));
      lock_en   <= (st == TAP_LOCK) || (st == CLOSE) || (st == LOCKED);
      // the slip detector is cleared in each alignment (S4) and at the end of each trim count's
      // settling, after the divider has pulled in to the new code
      slip_clr  <= (st == TAP_ALIGN) || (st == CLOSE_ALIGN) || (st == OFF) || (st == STANDBY) ||
                   (st == TRIM && ttest && !cwait && ctmr >= 3'(W_SETTLE - 3)) ||
                   (st == LOCKED && tmr < 10'd2);
      band_o    <= band_en ? band_ov : band_reg;
      trim_o    <= trim_en ? trim_ov : trim_reg;
      cpi_o     <= cpi_en ? cpi_ov : cp_i_code(s_en ? s_ov : rate_cur, band_en ? band_ov : band_reg);
      s_o       <= s_en ? s_ov : rate_cur;
      lock      <= (st == LOCKED) && locked;
      cal_fail  <= (st == FAIL);
      // outputs: gate, switch byp, ungate (R11); the PLL's clock only when locked
      want_o    <= bypass_r ? 1'b1 : ((st == LOCKED) && !standby_r);
      if (byp != bypass_r || bsw != 2'd0) begin
        en_o <= 1'b0;
        bsw  <= bsw + 1'b1;
        if (bsw == 2'd2) byp <= bypass_r;   // gated two ref cycles before the switch and two after
      end else begin
        en_o <= want_o;
      end
    end

  // en_cp rises on ref's falling edge, after psdiv's aligned release: the detector then pairs
  // each ref edge with the fb edge next to it
  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) en_cp <= 1'b0;
    else            en_cp <= en_cp_p;

  assign state_o = st;
endmodule
