// Foyl logic top: sequencer, fb counter, lock and slip, loss of reference, registers.
module foyl_logic
  import foyl_pkg::*;
(
  input  logic        rst_n,     // asynchronous assert; released through a synchroniser a domain
  input  logic        pclk,      // APB clock, 100 MHz
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // from foyl_analog
  input  logic        ref_clk,   // 40 MHz reference
  input  logic        fb,
  input  logic        late,
  input  logic        miss,
  input  logic        q0,
  input  logic        q1,
  input  logic        tap_o,
  // to foyl_analog, in its port order
  output logic        pd,
  output logic        en_cp,
  output logic        preset,
  output logic        i0,
  output logic        i1,
  output logic        b0,
  output logic        b1,
  output logic        b2,
  output logic        t0,
  output logic        t1,
  output logic        t2,
  output logic        t3,
  output logic        sel_tap,
  output logic        s0,
  output logic        s1,
  output logic        rst_div,
  output logic        byp,
  output logic        en_o,
  // to the PHY
  output logic        lock
);
  logic ref_rst_n, fb_rst_n, tap_rst_n, p_rst_n;
  foyl_rstsync u_rs_ref (.clk(ref_clk), .rst_n(rst_n), .rst_n_o(ref_rst_n));
  foyl_rstsync u_rs_fb  (.clk(fb),      .rst_n(rst_n), .rst_n_o(fb_rst_n));
  foyl_rstsync u_rs_tap (.clk(tap_o),   .rst_n(rst_n), .rst_n_o(tap_rst_n));
  foyl_rstsync u_rs_p   (.clk(pclk),    .rst_n(rst_n), .rst_n_o(p_rst_n));

  // ---- registers (pclk) ----
  logic [1:0]  rate;
  logic        standby, bypass, recal_tgl, recal_ack;
  logic [14:0] ovr;
  logic        lor, lor_tgl;
  logic        lock_p, cal_fail_p, lol_tgl_p, slip_tgl_p;
  logic [2:0]  band_p;
  logic [3:0]  trim_p, state_p, seen_p;

  // ---- sequencer and its inputs (ref) ----
  logic [1:0]  rate_r;
  logic        standby_r, bypass_r, recal_r, lor_r;
  logic [14:0] ovr_r;
  logic        late_r, miss_r;
  // the registers' words cross whole; lor is one bit
  foyl_bus_sync #(.N(20), .INIT({2'd2, 18'd0})) u_s_ctl (.clk(ref_clk), .rst_n(ref_rst_n),
      .d({rate, standby, bypass, recal_tgl, ovr}), .q({rate_r, standby_r, bypass_r, recal_r, ovr_r}));
  foyl_sync #(.N(1)) u_s_lor (.clk(ref_clk), .rst_n(ref_rst_n), .d(lor), .q(lor_r));
  // the recalibrate toggle as the ref domain took it goes back to the registers, which send
  // the next request only then
  foyl_sync #(.N(1)) u_s_rack (.clk(pclk), .rst_n(p_rst_n), .d(recal_r), .q(recal_ack));
  // late is held by the detector until just after the next ref rise, so ref samples it whole
  foyl_sync #(.N(2)) u_s_pfd (.clk(ref_clk), .rst_n(ref_rst_n), .d({late, miss}), .q({late_r, miss_r}));

  logic                 win_start, cnt_valid, lock_en, locked, lol, slip_r, slip_clr;
  logic [FCNT_BITS-1:0] count;
  logic [3:0]           seen_r;
  logic                 pd_s, en_cp_s, en_o_s, lock_s, cal_fail_s, lol_tgl_s, slip_tgl_s;
  logic [2:0]           band_s;
  logic [3:0]           trim_s, state_s;
  logic [1:0]           cpi_s, s_s;
  logic                 ref_t, hold_ref, div_hold, held, held_r;

  foyl_fcnt u_fcnt (.fb(fb), .fb_rst_n(fb_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
                    .win_start(win_start), .cnt_valid(cnt_valid), .count(count));

  foyl_lock u_lock (.ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .tap_o(tap_o), .tap_rst_n(tap_rst_n),
                    .en(lock_en), .late_r(late_r), .miss_r(miss_r), .cnt_valid(cnt_valid),
                    .count(count), .q({q1, q0}), .slip_clr(slip_clr), .locked(locked), .lol(lol),
                    .slip_r(slip_r), .seen_r(seen_r));

  foyl_seq u_seq (.ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .rate_r(rate_r), .standby_r(standby_r),
                  .bypass_r(bypass_r), .recal_r(recal_r), .ovr_r(ovr_r), .lor_r(lor_r),
                  .win_start(win_start), .cnt_valid(cnt_valid), .count(count), .lock_en(lock_en),
                  .locked(locked), .lol(lol), .slip_r(slip_r), .slip_clr(slip_clr),
                  .pd(pd_s), .preset(preset), .en_cp(en_cp_s), .hold_ref(hold_ref),
                  .div_hold(div_hold), .held_r(held_r), .sel_tap(sel_tap),
                  .band_o(band_s), .trim_o(trim_s), .cpi_o(cpi_s), .s_o(s_s), .byp(byp),
                  .en_o(en_o_s), .state_o(state_s), .lock(lock_s), .cal_fail(cal_fail_s),
                  .lol_tgl(lol_tgl_s), .slip_tgl(slip_tgl_s));

  // ---- loss of reference (pclk): acts at once, with the ref domain stopped ----
  foyl_lor u_lor (.ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .pclk(pclk), .p_rst_n(p_rst_n),
                  .lor(lor), .lor_tgl(lor_tgl), .ref_t(ref_t));

  // ---- psdiv's release, timed on the tap (S4) ----
  foyl_align u_align (.tap_o(tap_o), .tap_rst_n(tap_rst_n), .ref_t(ref_t), .hold(div_hold),
                      .s(s_s), .held(held));
  foyl_sync #(.N(1), .INIT(1'b1)) u_s_held (.clk(ref_clk), .rst_n(ref_rst_n), .d(held), .q(held_r));
  // both flops: the ref domain's hold covers the analog off (no tap clock), the tap's the release
  assign rst_div = hold_ref | held;

  // both are flop outputs: the pump and the outputs go off as soon as pclk sees the ref gone
  assign pd    = pd_s;
  assign en_cp = en_cp_s & ~lor;
  assign en_o  = en_o_s & ~lor;
  assign lock  = lock_s & ~lor;
  assign {b2, b1, b0}     = band_s;
  assign {t3, t2, t1, t0} = trim_s;
  assign {i1, i0}         = cpi_s;
  assign {s1, s0}         = s_s;

  // ---- status into pclk: levels quasi-static, events as toggles ----
  foyl_bus_sync #(.N(17)) u_s_st (.clk(pclk), .rst_n(p_rst_n),
                                  .d({lock_s, cal_fail_s, band_s, trim_s, state_s, seen_r}),
                                  .q({lock_p, cal_fail_p, band_p, trim_p, state_p, seen_p}));
  foyl_sync #(.N(2)) u_s_ev (.clk(pclk), .rst_n(p_rst_n), .d({lol_tgl_s, slip_tgl_s}),
                             .q({lol_tgl_p, slip_tgl_p}));

  foyl_regs u_regs (.pclk(pclk), .p_rst_n(p_rst_n), .psel(psel), .penable(penable), .pwrite(pwrite),
                    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready),
                    .pslverr(pslverr), .rate(rate), .standby(standby), .bypass(bypass),
                    .recal_tgl(recal_tgl), .recal_ack(recal_ack), .ovr(ovr), .lock(lock_p & ~lor),
                    .cal_fail(cal_fail_p),
                    .band(band_p), .trim(trim_p), .state(state_p), .seen(seen_p), .lol_tgl(lol_tgl_p),
                    .slip_tgl(slip_tgl_p), .lor(lor), .lor_tgl(lor_tgl));
endmodule
